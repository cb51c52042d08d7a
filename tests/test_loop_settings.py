import importlib.util
import tomllib
from pathlib import Path

import pytest

from nasrel import mismatch, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load("loop_bench", ROOT / "benches" / "loop.py")


@pytest.fixture(scope="module")
def mismatch_bench():
    return load("mismatch_bench", ROOT / "benches" / "mismatch.py")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=0.15e-15\n"
                      ".param fref=312.5e6\n.param mismatch_sigma_v=0.020\n.param mismatch_seeds=16\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "mismatch_cells.spice").read_text())
    run = tmp_path / "run"
    run.mkdir()
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", run),
                       ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(key, str(value))
    monkeypatch.delenv("NASREL_SEED", raising=False)
    return spice.Corner.from_environment()


class Reached(Exception):
    pass


@pytest.fixture
def stopped(bench, monkeypatch):
    """Stops main at its first simulation and keeps the corner it was handed."""
    seen = []

    def settle_bias(corner):
        seen.append(corner)
        raise Reached

    monkeypatch.setattr(bench.blocks, "settle_bias", settle_bias)
    return seen


# NASREL_STEP

@pytest.mark.parametrize("text, step", [("2p", 2e-12), ("500f", 5e-13), ("1e-12", 1e-12), ("1E-12", 1e-12),
                                        ("0.5n", 5e-10), ("1p", 1e-12)])
def test_step_in_seconds(bench, text, step):
    assert bench.step_seconds(text) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "2pp", "abc", "1e", "nan", "2ps", "0", "0p", "-1p", "-2e-12"])
def test_garbled_step_raises_naming_the_variable(bench, text):
    with pytest.raises(spice.SimulationError, match="NASREL_STEP"):
        bench.step_seconds(text)


@pytest.mark.parametrize("text, hours", [("2p", 3), ("1p", 6), ("1e-12", 6), ("500f", 12), ("4p", 1.5)])
def test_case_timeout_scales_with_the_step(bench, text, hours):
    assert bench.case_timeout(text) == pytest.approx(hours * 3600, rel=1e-12)


def test_main_refuses_a_garbled_step_before_any_run(bench, corner, stopped, monkeypatch):
    monkeypatch.setattr(bench, "MAX_STEP", "2pp")
    with pytest.raises(spice.SimulationError, match="NASREL_STEP"):
        bench.main("loop")
    assert not stopped


# NASREL_SEED

@pytest.mark.parametrize("text, seed", [("1", 1), ("13", 13), ("16", 16), ("013", 13)])
def test_seed_number(bench, text, seed):
    assert bench.seed_number(text, 16.0) == seed


@pytest.mark.parametrize("text", ["", "0", "-1", "17", "1.5", "13.0", "abc", " 13", "+13", "1e1"])
def test_bad_seed_raises_naming_the_variable(bench, text):
    with pytest.raises(spice.SimulationError, match="NASREL_SEED"):
        bench.seed_number(text, 16.0)


@pytest.mark.parametrize("count", [0.0, 2.5, -3.0])
def test_seed_against_a_bad_seed_count(bench, count):
    with pytest.raises(spice.SimulationError, match="mismatch_seeds"):
        bench.seed_number("1", count)


def test_seeded_netlist_is_the_mismatch_bench_draw(bench, mismatch_bench, corner):
    local = bench.seeded(corner, 13)
    theirs = mismatch_bench.seed_corner(corner, 13, 0.020)
    assert local.netlist.parent == corner.folder
    assert local.folder == corner.folder
    assert local.netlist.read_text() == theirs.netlist.read_text()
    assert local.netlist.read_text() == mismatch.mismatched(corner.netlist.read_text(), 13, 0.020)[0]
    assert local.netlist.read_text() != bench.seeded(corner, 12).netlist.read_text()


@pytest.mark.parametrize("stage", ["loop", "model"])
def test_main_runs_the_seed_netlist(bench, corner, stopped, monkeypatch, capsys, stage):
    monkeypatch.setenv("NASREL_SEED", "13")
    with pytest.raises(Reached):
        bench.main(stage)
    assert "seed = 13" in capsys.readouterr().out.splitlines()
    assert stopped[0].netlist == corner.folder / "cells_seed13.spice"
    assert "delvtrand=" in stopped[0].netlist.read_text()


def test_main_without_a_seed_runs_the_corner_netlist(bench, corner, stopped, capsys):
    with pytest.raises(Reached):
        bench.main("loop")
    assert stopped[0].netlist == corner.netlist
    assert "seed =" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["0", "17", "x", ""])
def test_main_refuses_a_bad_seed_before_any_run(bench, corner, stopped, monkeypatch, text):
    monkeypatch.setenv("NASREL_SEED", text)
    with pytest.raises(spice.SimulationError, match="NASREL_SEED"):
        bench.main("loop")
    assert not stopped


def test_loop_and_mismatch_benches_get_the_same_cells():
    # a seed's draw follows the netlist's order, so both benches must be handed the same netlist
    config = tomllib.loads((ROOT / "signoff" / "nasrel.toml").read_text())
    cells = {bench["name"]: bench.get("cell") for bench in config["bench"]}
    assert cells["loop"] == cells["mismatch"]
