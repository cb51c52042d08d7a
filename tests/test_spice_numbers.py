import pytest

from nasrel import spice


@pytest.mark.parametrize("text, value", [
    ("2p", 2e-12),
    ("500f", 5e-13),
    ("1e-12", 1e-12),
    ("1E-12", 1e-12),
    ("0.5n", 5e-10),
    (".5n", 5e-10),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("1m", 1e-3),
    ("1M", 1e-3),
    ("2P", 2e-12),
    ("3u", 3e-6),
    ("10k", 1e4),
    ("1g", 1e9),
    ("1t", 1e12),
    ("-40", -40.0),
    ("+0.7", 0.7),
    ("3.125e+08", 3.125e8),
    ("1e3k", 1e6),
    ("16", 16.0),
])
def test_spice_numbers(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


def test_plain_numbers_read_exactly_as_float():
    for text in ("0.15e-15", "312500000.0", "0.665", "-40", "0.020"):
        assert spice.number(text) == float(text)


# a unit after the scale is refused, since ngspice would drop it or read it as a scale
@pytest.mark.parametrize("text", ["", "p", "2pp", "abc", "1e", "1e-", "nan", "inf", "-inf", "1e999", "2ps", "1s",
                                  "1mil", "1 p", " 2p", "2p ", "1.2.3", "0x10", "--1", "1_000", "\u0661", None])
def test_garbled_numbers_raise(text):
    with pytest.raises(spice.SimulationError):
        spice.number(text)


HEADER = """* corner tt
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale = 1.0
.param cwire=0.15e-15
.param fref=312.5meg
.param mismatch_seeds=16
"""


def header_corner(tmp_path, monkeypatch, text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(text)
    netlist.write_text("")
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                       ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(key, str(value))
    return spice.Corner.from_environment()


def test_corner_header_values(tmp_path, monkeypatch):
    corner = header_corner(tmp_path, monkeypatch, HEADER)
    assert (corner.vdd, corner.temp, corner.rscale, corner.cscale) == (0.7, 25.0, 1.0, 1.0)
    assert corner.cwire == 0.15e-15
    assert corner.fref == pytest.approx(312.5e6, rel=1e-12)
    assert spice.header_param(corner, "mismatch_seeds") == 16.0


@pytest.mark.parametrize("old, new, message", [
    (".param vdd=0.7", ".param vdd=0.7v", "vdd"),
    (".param vdd=0.7", ".param vdd={supply}", "vdd"),
    (".param vdd=0.7", "", "sets no vdd"),
    (".temp 25", ".temp hot", ".temp"),
])
def test_corner_header_refuses_garbled_values(tmp_path, monkeypatch, old, new, message):
    with pytest.raises(spice.SimulationError, match=message):
        header_corner(tmp_path, monkeypatch, HEADER.replace(old, new))
