from pathlib import Path
from types import SimpleNamespace

import pytest

from nasrel import spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECKS = sorted(BENCHES.glob("*.sp"))


def named_nets(lines):
    """Nets named by element lines, and nets that carry a {cwire} load."""
    nets, loaded = [], set()
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        if kind == "N":
            nets += fields[1:5]
        elif kind == "X":
            nets += [field for field in fields[1:-1] if "=" not in field]
        else:
            nets += fields[1:3]
        if kind == "C" and fields[2] == "0" and fields[3] == "{cwire}":
            loaded.add(fields[1].lower())
    return {net.lower() for net in nets} - {"0"}, loaded


def blocks(path):
    """The deck's top-level lines, and each subcircuit's ports and lines, without the title and control section."""
    lines = path.read_text().splitlines()
    if not lines[0].startswith("."):
        lines = lines[1:]
    top, subcircuits, current, control = [], [], None, False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            current = ({port.lower() for port in line.split()[2:]}, [])
            subcircuits.append(current)
        elif word == ".ends":
            current = None
        elif current:
            current[1].append(line)
        else:
            top.append(line)
    return top, subcircuits


@pytest.mark.parametrize("path", DECKS, ids=[path.name for path in DECKS])
def test_every_net_has_a_wire_load(path):
    top, subcircuits = blocks(path)
    nets, loaded = named_nets(top)
    assert sorted(nets - loaded) == []
    for ports, lines in subcircuits:
        nets, loaded = named_nets(lines)
        assert sorted(nets - ports - loaded) == []


def corner(tmp_path):
    return SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_plain_deck_sets_parameters_and_includes(tmp_path):
    (tmp_path / "driver.sp").write_text(".subckt driver a b\n.ends driver\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include driver.sp\n.include state.inc\n.param band=0\n.param stop={4/fref}\n"
                    "V1 1 0 {band}\n.end\n")
    lines = spice.plain_deck(deck, corner(tmp_path), {"band": 5, "stop": "1.360000e-08"}).splitlines()
    assert lines[:3] == ["* bench", f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert f".include {(tmp_path / 'driver.sp').resolve()}" in lines
    assert ".include state.inc" in lines
    assert ".param band=5" in lines and ".param stop=1.360000e-08" in lines


def test_plain_deck_fails_on_a_missing_parameter(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.param band=0\n.end\n")
    with pytest.raises(spice.SimulationError, match="vint"):
        spice.plain_deck(deck, corner(tmp_path), {"band": 1, "vint": 0.3})


@pytest.mark.parametrize("name", ["bias_settle", "pumps", "detector", "divider", "transconductor", "pole", "core"])
def test_bench_decks_have_a_title_and_a_done_line(name):
    text = (BENCHES / f"{name}.sp").read_text()
    assert text.startswith("* ")
    assert f"echo {name} run done" in text
