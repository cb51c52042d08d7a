import math
import re

import numpy as np

from nasrel.spice import SimulationError

FINS = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)


def joined_lines(text):
    """Netlist lines with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SimulationError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_counts(deck, cells):
    """How many X lines of the deck instantiate each of cells."""
    counts = dict.fromkeys(cells, 0)
    for line in joined_lines(deck):
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX" and fields[-1].lower() in counts:
            counts[fields[-1].lower()] += 1
    return counts


def separate_instances(deck, cell):
    """The deck with its instances of cell numbered in order (cell_0, cell_1, ...), and how many there are."""
    lines = []
    count = 0
    for line in joined_lines(deck):
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX" and fields[-1].lower() == cell.lower():
            line = " ".join(fields[:-1] + [f"{cell}_{count}"])
            count += 1
        lines.append(line)
    if count == 0:
        raise SimulationError(f"the deck has no instance of {cell}")
    return "\n".join(lines) + "\n", count


def subcircuits(lines):
    """The netlist as a list of (name, lines) with name None for lines outside any subcircuit."""
    parts = []
    inside = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if inside is not None:
                raise SimulationError(f"subcircuit {fields[1]} opens inside {inside[0]}")
            inside = (fields[1].lower(), [line])
        elif keyword == ".ends":
            if inside is None:
                raise SimulationError("an .ends line closes no subcircuit")
            inside[1].append(line)
            parts.append(inside)
            inside = None
        elif inside is not None:
            inside[1].append(line)
        else:
            parts.append((None, [line]))
    if inside is not None:
        raise SimulationError(f"subcircuit {inside[0]} has no .ends line")
    return parts


def offset_line(line, rng, sigma):
    """A device line with its delvtrand drawn, and the value."""
    body, _, comment = line.partition("$")
    if re.search(r"\bdelvtrand\s*=", body, re.IGNORECASE):
        raise SimulationError(f"{line.split()[0]} already has a delvtrand")
    fins = FINS.search(body)
    if not fins or int(fins.group(1)) < 1:
        raise SimulationError(f"{line.split()[0]} gives no fin count")
    value = rng.standard_normal() * sigma * math.sqrt(2 / int(fins.group(1)))
    line = f"{body.rstrip()} delvtrand={value:.6e}"
    return (f"{line}  ${comment}" if comment else line), value


def mismatched(netlist, seed, sigma, copies=None):
    """The netlist with a threshold offset on every device, and the offsets in the order drawn.

    The offsets are drawn from the seed in netlist order, with sigma for a two-fin device. A cell named in copies is
    written as that many subcircuits (cell_0, cell_1, ...) in its place, each with its own offsets, because every
    instance of one subcircuit would otherwise share them.
    """
    copies = {name.lower(): count for name, count in (copies or {}).items()}
    rng = np.random.default_rng(seed)
    parts = subcircuits(joined_lines(netlist))
    missing = sorted(set(copies) - {name for name, _ in parts})
    if missing:
        raise SimulationError(f"the netlist has no subcircuit {', '.join(missing)}")
    for name, block in parts:
        for line in block:
            fields = line.split("$")[0].split()
            if fields and fields[0][0] in "xX" and fields[-1].lower() in copies:
                raise SimulationError(f"{fields[0]} in {name} uses {fields[-1]}, which is written as copies")

    lines = []
    offsets = []
    for name, block in parts:
        for copy in range(copies.get(name, 1)):
            for index, line in enumerate(block):
                if name in copies and index == 0:
                    fields = line.split()
                    line = " ".join([fields[0], f"{fields[1]}_{copy}", *fields[2:]])
                elif name in copies and index == len(block) - 1 and len(line.split()) > 1:
                    line = f".ends {name}_{copy}"
                elif line.lstrip()[:1] in ("N", "n"):
                    line, value = offset_line(line, rng, sigma)
                    offsets.append(value)
                lines.append(line)
    if not offsets:
        raise SimulationError("the netlist has no device to offset")
    return "\n".join(lines) + "\n", offsets
