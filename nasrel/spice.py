"""ngspice runs for the command benches."""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path


class SimulationError(RuntimeError):
    pass


# Words that ngspice prints when a run went wrong but still exits 0
FAILURE_PATTERNS = [
    r"\baborted\b",
    r"timestep too small",
    r"\berror\b",
    r"no such vector",
    r"simulation interrupted",
    r"could not find",
    r"unknown subckt",
]


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE | re.ASCII)


def number(text):
    """A SPICE number (2p, 500f, 1e-12, 1meg) as a float.

    Letters after the scale, such as a unit (2ps), are refused. ngspice ignores them, and a unit that is also a
    scale letter reads as that scale (1F is 1e-15, 1M is 1e-3).
    """
    match = NUMBER.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    if not math.isfinite(value):
        raise SimulationError(f"{text!r} is not a finite number")
    return value


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    cwire: float
    fref: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench."""
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        text = header.read_text()
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=_header_value(text, "vdd"),
            temp=_header_temp(text),
            rscale=_header_value(text, "rscale"),
            cscale=_header_value(text, "cscale"),
            cwire=_header_value(text, "cwire"),
            fref=_header_value(text, "fref"),
            header=header,
            netlist=netlist,
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )


def _header_value(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"the corner header sets no {name}")
    try:
        return number(match.group(1))
    except SimulationError as error:
        raise SimulationError(f"the corner header's {name}: {error}") from None


def header_param(corner, name):
    """A .param value of the corner's header that the Corner does not carry (mismatch_sigma_v, for example)."""
    return _header_value(corner.header.read_text(), name)


def _header_temp(text):
    match = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise SimulationError("the corner header sets no .temp")
    try:
        return number(match.group(1))
    except SimulationError as error:
        raise SimulationError(f"the corner header's .temp: {error}") from None


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"{osdi} does not exist")
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return folder


def plain_deck(path, corner, values=None):
    """The run copy of a plain deck: named .param values set, the corner included after the title line.

    Every name must have its own `.param name=...` line in the deck. A relative .include of a file beside the deck
    is given its whole path, since the copy runs in another folder; any other relative .include is left for the run
    folder (bias_state.inc, which the bench writes there).
    """
    path = Path(path)
    title, *lines = path.read_text().splitlines()
    values = {name.lower(): value for name, value in (values or {}).items()}
    found = set()
    for index, line in enumerate(lines):
        match = re.match(r"\.param\s+(\w+)\s*=\s*\S+\s*$", line, re.IGNORECASE)
        if match and match.group(1).lower() in values:
            name = match.group(1).lower()
            if name in found:
                raise SimulationError(f"{path.name} sets .param {name} twice")
            lines[index] = f".param {match.group(1)}={values[name]}"
            found.add(name)
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute() and (path.parent / match.group(1)).is_file():
            lines[index] = f".include {(path.parent / match.group(1)).resolve()}"
    missing = sorted(set(values) - found)
    if missing:
        raise SimulationError(f"{path.name} has no .param line for {', '.join(missing)}")
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", *lines]) + "\n"


OP_FAILED = "operating point could not be simulated"


def run(deck, name, folder, timeout=3600, expect=(), retries=()):
    """Run one deck in folder and return its log; expect lists words the log must hold.

    retries lists other versions of the deck as (label, deck). While the operating point fails, the next is run; the
    bench that writes a deck knows which other starts are worth a try (oscillator.op_retries for decks with the
    ICO). Each failed try's log is kept, the first's as {name}_nodeset.log and the others' under their labels. Any
    other failure is raised at once.
    """
    folder = prepare(folder)
    texts = [("nodeset", deck), *retries]
    log = folder / f"{name}.log"
    for number, (label, text) in enumerate(texts):
        try:
            result = _run_once(text, name, folder, timeout, expect)
        except SimulationError:
            if number == len(texts) - 1 or not log.is_file() or OP_FAILED not in log.read_text():
                raise
            log.rename(folder / f"{name}_{label}.log")
            continue
        if number:
            print(f"note: {folder.name}/{name}: operating point solved on the {label} try", file=sys.stderr)
        return result


def _run_once(deck, name, folder, timeout, expect):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, text, re.IGNORECASE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    for word in expect:
        if word not in text:
            raise SimulationError(f"{name}: '{word}' missing from {log}")
    return text


def run_all(jobs, workers=2):
    """Run jobs (the arguments of run, as a tuple), at most `workers` ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def measures(text):
    """The `name = value` lines of a log, last value of each name."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text,
                             re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
