import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"

sys.path.insert(0, str(ROOT / "doc"))

import wire_loads  # noqa: E402
from wire_loads import ResultsError  # noqa: E402


@pytest.fixture
def project():
    return wire_loads.read_configuration(CASES / "config.toml")


def table(project, values_file="values.csv"):
    values = wire_loads.read_values(CASES / values_file, project)
    found = {}
    for entry in wire_loads.entries(project, values, ["osc", "loop"], ["tt", "slow"]):
        found[entry.row.name, entry.corner] = entry
    return found


def write_run(tmp_path, values_file="values.csv", status="1"):
    run = tmp_path / "wires"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values_file, run / "spec" / "values.csv")
    (tmp_path / "wires.status").write_text(status + "\n")
    (tmp_path / "wires.commit").write_text("abc1234\n")
    return run


def generate(run, out, causes="causes.toml"):
    return wire_loads.main([str(run), "--config", str(CASES / "config.toml"), "--causes", str(CASES / causes),
                            "--out", str(out)])


# CONFIGURATION

def test_included_rows_come_first(project):
    assert [row.name for row in project.rows] == ["range_high", "lock_tt", "lock", "jitter_stretch", "phase_spacing",
                                                  "logic_bench", "gm_linearity"]
    assert project.corners == ["tt", "slow"]


def test_benches_without_corners_are_not_swept(project):
    assert wire_loads.swept_benches(project) == ["osc", "loop"]


def test_project_configuration_reads():
    project = wire_loads.read_configuration(ROOT / "signoff" / "nasrel.toml")
    assert "logic" not in wire_loads.swept_benches(project)
    assert {"loop", "ico", "model"} <= set(wire_loads.swept_benches(project))
    assert project.rows[0].name == "range_low"
    assert project.corners == ["tt", "slow", "fast"]
    assert all(wire == wire_loads.LOADS[0] for wire in project.wires.values())


# MARGINS AND CHANGE

@pytest.mark.parametrize("values_file", ["values.csv", "values_reversed.csv"])
def test_min_row_takes_lowest_point(project, values_file):
    entry = table(project, values_file)["range_high", "tt"]
    first, second = entry.figures
    assert (first.value, first.point) == (6.2, "temp=125")
    assert first.margin == pytest.approx(1.2)
    assert (second.value, second.point) == (6.05, "temp=125")
    assert second.margin == pytest.approx(1.05)
    assert entry.change == pytest.approx(-0.15)


@pytest.mark.parametrize("values_file", ["values.csv", "values_reversed.csv"])
def test_max_row_takes_highest_point(project, values_file):
    found = table(project, values_file)
    tt = found["gm_linearity", "tt"]
    assert [figure.value for figure in tt.figures] == [22.0, 21.5]
    assert [figure.margin for figure in tt.figures] == pytest.approx([8.0, 8.5])
    assert tt.change == pytest.approx(-0.5)
    slow = found["gm_linearity", "slow"]
    assert [(figure.value, figure.point) for figure in slow.figures] == [(24.0, "temp=-40"), (25.0, "temp=-40")]


def test_max_row_missed_at_doubled_wires(project):
    entry = table(project)["lock", "tt"]
    assert [figure.margin for figure in entry.figures] == pytest.approx([8.0, -1.5])
    assert entry.change == pytest.approx(9.5)
    assert entry.fails_doubled()
    assert wire_loads.status_text(entry) == "fails at doubled wires"


def test_min_row_missed_at_doubled_wires(project):
    entry = table(project)["range_high", "slow"]
    assert entry.figures[1].margin == pytest.approx(-0.1)
    assert entry.fails_doubled()


def test_met_row(project):
    entry = table(project)["lock", "slow"]
    assert not entry.fails_doubled()
    assert wire_loads.status_text(entry) == "met at both"


def test_row_only_at_its_corners(project):
    found = table(project)
    assert ("lock_tt", "tt") in found
    assert ("lock_tt", "slow") not in found
    assert [figure.value for figure in found["lock_tt", "tt"].figures] == [12.0, 21.5]


def test_stretch_row_is_marked(project):
    entry = table(project)["jitter_stretch", "slow"]
    assert entry.fails_doubled()
    assert wire_loads.status_text(entry) == "fails at doubled wires (stretch)"


def test_rows_without_a_run(project):
    found = table(project)
    assert found["phase_spacing", "tt"].absent == "no bench named spacing in the configuration"
    assert found["phase_spacing", "tt"].rerun
    assert not found["logic_bench", "tt"].rerun
    assert "no corners" in wire_loads.status_text(found["logic_bench", "tt"])


# MISSING FIGURES

def test_missing_figure_is_not_measured(project):
    entry = table(project, "values_missing.csv")["lock", "slow"]
    assert entry.figures[1].value is None
    assert entry.unmeasured() == [1]
    assert entry.change is None
    assert wire_loads.status_text(entry) == "not measured at 0.3 fF"


def test_missing_point_is_not_measured(project):
    entry = table(project, "values_missing.csv")["range_high", "slow"]
    second = entry.figures[1]
    assert (second.value, second.missing) == (5.2, ["temp=125"])
    assert not second.measured
    assert entry.unmeasured() == [1]
    assert "met" not in wire_loads.status_text(entry)


def test_bench_not_in_sweep_is_not_measured(project):
    values = wire_loads.read_values(CASES / "values.csv", project)
    entries = wire_loads.entries(project, values, ["osc"], ["tt"])
    lock = [entry for entry in entries if entry.row.name == "lock"]
    assert [entry.absent for entry in lock] == ["not run in this sweep"] * 2


# GARBLED INPUTS

@pytest.mark.parametrize("values_file", sorted(path.name for path in (CASES / "garbled").iterdir()))
def test_garbled_values_fail(project, values_file):
    with pytest.raises(ResultsError):
        wire_loads.read_values(CASES / "garbled" / values_file, project)


def test_missing_values_file_fails(project, tmp_path):
    with pytest.raises(ResultsError):
        wire_loads.read_values(tmp_path / "values.csv", project)


@pytest.mark.parametrize("status", ["2", "137", "", "exit"])
def test_unfinished_signoff_run_fails(tmp_path, status):
    run = write_run(tmp_path, status=status)
    out = tmp_path / "wire_loads.rst"
    assert generate(run, out) == 1
    assert not out.exists()


def test_unknown_cause_fails(tmp_path):
    run = write_run(tmp_path)
    out = tmp_path / "wire_loads.rst"
    assert generate(run, out, causes="causes_unknown.toml") == 1
    assert not out.exists()


def test_corner_with_other_wire_load_fails(tmp_path):
    run = write_run(tmp_path)
    out = tmp_path / "wire_loads.rst"
    assert wire_loads.main([str(run), "--config", str(CASES / "config_other_wire.toml"), "--out", str(out)]) == 1
    assert not out.exists()


def test_garbled_run_writes_nothing(tmp_path):
    run = write_run(tmp_path, values_file="garbled/unknown_row.csv")
    out = tmp_path / "wire_loads.rst"
    assert generate(run, out) == 1
    assert not out.exists()


# REPORT

def test_report(tmp_path):
    run = write_run(tmp_path)
    out = tmp_path / "wire_loads.rst"
    assert generate(run, out) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by doc/wire_loads.py")
    assert str(run) in first and "abc1234" in first
    misses = text.split("Rows that fail at doubled wires")[1].split("Rows not measured")[0]
    assert ("- range_high at slow at temp=125: 4.9 GHz against at least 5 GHz, margin -0.1. "
            "Cause: cause not yet written") in misses
    assert ("- lock at tt: 21.5 ps against at most 20 ps, margin -1.5. "
            "Cause: A cause written for this test.") in misses
    assert "- jitter_stretch (stretch) at slow: 3.2 ps rms" in misses
    assert "lock at slow" not in misses
    unmeasured = text.split("Rows not measured")[1].split("All rows")[0]
    assert "- phase_spacing at tt: no bench named spacing in the configuration" in unmeasured
    assert "logic_bench" not in unmeasured
    assert "exited with status 1" in text


def test_report_lists_missing_figures(tmp_path):
    run = write_run(tmp_path, values_file="values_missing.csv")
    out = tmp_path / "wire_loads.rst"
    assert generate(run, out) == 0
    unmeasured = out.read_text().split("Rows not measured")[1].split("All rows")[0]
    assert "- lock at slow: not measured at 0.3 fF" in unmeasured
    assert "- range_high at slow: not measured at 0.3 fF" in unmeasured


def test_missing_figure_takes_its_cause(tmp_path):
    run = write_run(tmp_path, values_file="values_missing.csv")
    out = tmp_path / "wire_loads.rst"
    assert generate(run, out, causes="causes_missing.toml") == 0
    unmeasured = out.read_text().split("Rows not measured")[1].split("All rows")[0]
    assert ("- lock at slow: not measured at 0.3 fF. Cause: A cause of a missing figure, written for this test."
            in unmeasured)
    assert "- range_high at slow: not measured at 0.3 fF\n" in unmeasured
