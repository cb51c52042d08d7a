import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from nasrel import mismatch
from nasrel.measure import crossings, spacing_errors, worst
from nasrel.spice import SimulationError
from nasrel.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).resolve().parents[1] / "benches" / "spacing.py"
PERIOD = 200e-12
PHASES = 8


def load_bench():
    spec = importlib.util.spec_from_file_location("spacing_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# EIGHT PHASES

def phase_edges(offsets=None, cycles=10, start=1.013e-9):
    """Rising edges of eight phases, phase k at k / 8 of a period plus its offset (s)."""
    offsets = np.zeros(PHASES) if offsets is None else np.asarray(offsets, dtype=float)
    base = start + PERIOD * np.arange(cycles)
    return [base + PERIOD * k / PHASES + offsets[k] for k in range(PHASES)]


def square_wave(delay, duration=3e-9, step=1e-12, rise=12e-12):
    time = np.arange(0.0, duration, step)
    phase = np.mod(time - delay + rise / 2, PERIOD)
    value = np.clip(np.minimum(phase, PERIOD / 2 + rise - phase) / rise, 0.0, 1.0) * 0.7
    return time, value


def test_even_phases_read_zero():
    assert spacing_errors(phase_edges()) == pytest.approx(np.zeros(PHASES), abs=1e-18)


def test_one_late_phase_reads_plus_and_minus():
    errors = spacing_errors(phase_edges([0, 0, 0, 3e-12, 0, 0, 0, 0]))
    expected = np.zeros(PHASES)
    expected[2], expected[3] = 3e-12, -3e-12
    assert errors == pytest.approx(expected, abs=1e-18)
    assert np.max(np.abs(errors)) == pytest.approx(3e-12)


def test_late_phase_zero_wraps_to_last_spacing():
    errors = spacing_errors(phase_edges([2e-12, 0, 0, 0, 0, 0, 0, 0]))
    expected = np.zeros(PHASES)
    expected[0], expected[7] = -2e-12, 2e-12
    assert errors == pytest.approx(expected, abs=1e-18)


def test_spacing_through_crossings_of_sampled_clocks():
    delays = [PERIOD * k / PHASES for k in range(PHASES)]
    delays[5] -= 4e-12
    edges = []
    for delay in delays:
        time, value = square_wave(delay)
        rises = crossings(time, value, 0.35, "rise")
        edges.append(rises[rises >= 1e-9])
    errors = spacing_errors(edges)
    assert errors[4] == pytest.approx(-4e-12, abs=0.05e-12)
    assert errors[5] == pytest.approx(4e-12, abs=0.05e-12)
    assert np.max(np.abs(np.delete(errors, [4, 5]))) < 0.05e-12


def test_edges_outside_phase_zero_cycles_are_left_out():
    edges = phase_edges([0, 1e-12, 0, 0, 0, 0, 0, 0])
    edges[3] = np.concatenate([[edges[3][0] - PERIOD], edges[3], [edges[3][-1] + PERIOD]])
    errors = spacing_errors(edges)
    assert errors[0] == pytest.approx(1e-12, abs=1e-18)
    assert errors[1] == pytest.approx(-1e-12, abs=1e-18)


@pytest.mark.parametrize("first, second", [(2, 3), (0, 7), (1, 6)])
def test_swapped_phases_raise(first, second):
    edges = phase_edges()
    edges[first], edges[second] = edges[second], edges[first]
    with pytest.raises(MeasurementError):
        spacing_errors(edges)


@pytest.mark.parametrize("small, large", [(2, 5), (5, 2)])
def test_largest_error_found_in_either_order(small, large):
    offsets = np.zeros(PHASES)
    offsets[small], offsets[large] = 1e-12, -3e-12
    errors = spacing_errors(phase_edges(offsets))
    assert np.max(np.abs(errors)) == pytest.approx(3e-12)
    assert int(np.argmax(np.abs(errors))) in (large - 1, large)


def test_worst_over_seeds_in_either_order():
    quiet = spacing_errors(phase_edges([0, 0.5e-12, 0, 0, 0, 0, 0, 0]))
    loud = spacing_errors(phase_edges([0, 0, 0, 0, 0, 0, -4e-12, 0]))
    for order in ([1, 2], [2, 1]):
        runs = {}
        for seed in order:
            for index, error in enumerate(quiet if seed == 1 else loud):
                runs[(seed, index)] = {"error_ps": error * 1e12}
        value, (seed, index) = worst(runs, "error_ps", absolute=True)
        assert abs(value) == pytest.approx(4.0)
        assert seed == 2 and index in (5, 6)


def test_missing_edge_raises():
    edges = phase_edges()
    edges[4] = np.delete(edges[4], 5)
    with pytest.raises(MeasurementError):
        spacing_errors(edges)


def test_extra_edge_raises():
    edges = phase_edges()
    edges[6] = np.sort(np.append(edges[6], edges[6][3] + 0.3 * PERIOD))
    with pytest.raises(MeasurementError):
        spacing_errors(edges)


@pytest.mark.parametrize(
    "garble",
    [
        lambda edges: edges[:1],
        lambda edges: [edges[0][:1]] + edges[1:],
        lambda edges: edges[:3] + [np.array([])] + edges[4:],
        lambda edges: edges[:2] + [np.where(np.arange(10) == 4, np.nan, edges[2])] + edges[3:],
        lambda edges: edges[:5] + [edges[5][::-1]] + edges[6:],
    ],
    ids=["one phase", "one phase-zero edge", "empty phase", "nan edge", "edges not in time order"],
)
def test_garbled_edges_raise(garble):
    with pytest.raises(MeasurementError):
        spacing_errors(garble(phase_edges()))


# BENCH READING

def write_core_table(path, drop=None):
    """A core.txt as the core deck writes it, phase k at k / 8 of a period."""
    names = ["v(ictl)", "i(Vsense_dac)", "i(Vsense_gm)", "i(Vdd)"] + [f"v(ring{k})" for k in range(PHASES)] + \
        [f"v(ph{k})" for k in range(PHASES)]
    names = [name for name in names if name != drop]
    time = np.arange(0.0, 3e-9, 2e-12)
    columns = {"v(ictl)": np.full(time.size, 0.3), "i(Vsense_dac)": np.full(time.size, 1e-3),
               "i(Vsense_gm)": np.full(time.size, 0.25e-3), "i(Vdd)": np.full(time.size, -5e-3)}
    for k in range(PHASES):
        value = square_wave(PERIOD * k / PHASES, step=2e-12)[1]
        columns[f"v(ring{k})"] = value
        columns[f"v(ph{k})"] = value
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in [t] + [columns[name][index] for name in names])
              for index, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def test_bench_reads_a_core_table(tmp_path):
    bench = load_bench()
    write_core_table(tmp_path / "core.txt")
    corner = type("Corner", (), {"vdd": 0.7})()
    run = bench.spacing(bench.reading(tmp_path, corner, 5, 0.3), corner)
    assert run.frequency == pytest.approx(1 / PERIOD, rel=1e-4)
    assert run.dac == pytest.approx(1e-3) and run.gm == pytest.approx(0.25e-3)
    assert run.errors == pytest.approx(np.zeros(PHASES), abs=0.05e-12)


@pytest.mark.parametrize("drop", ["v(ph3)", "i(Vsense_gm)"])
def test_bench_refuses_a_table_without_a_column(tmp_path, drop):
    bench = load_bench()
    write_core_table(tmp_path / "core.txt", drop=drop)
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(MeasurementError):
        bench.spacing(bench.reading(tmp_path, corner, 5, 0.3), corner)


def test_bench_refuses_a_missing_table(tmp_path):
    bench = load_bench()
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(MeasurementError):
        bench.reading(tmp_path, corner, 5, 0.3)


# NEXT LOCK POINT

def nominal(bench):
    """Band DAC of 0.2 mA plus 0.1 mA a band, transconductor of 1 mA/V over a 0.2 to 0.45 V window, 4 GHz/mA."""
    return bench.Nominal(target=5e9, band=5, vint=0.325, window=(0.2, 0.45), kico=4e12,
                         gm_fit=np.array([0.0, 1e-3, 0.0]), dac_base=0.2e-3, dac_step=0.1e-3)


def run(bench, band, vint, frequency, dac, gm):
    return bench.Run(band, vint, frequency, dac, gm, 0.7, None, Path("."))


def test_slow_seed_moves_up_inside_its_band():
    bench = load_bench()
    model = nominal(bench)
    band, vint = bench.next_point(model, [run(bench, 5, 0.325, 4.9e9, 0.7e-3, 0.325e-3)])
    assert band == 5
    assert vint == pytest.approx(0.325 + 0.1e9 / 4e12 / 1e-3, abs=1e-4)


def test_weak_dac_takes_a_higher_band():
    bench = load_bench()
    model = nominal(bench)
    band, vint = bench.next_point(model, [run(bench, 5, 0.325, 4.0e9, 0.525e-3, 0.325e-3)])
    assert band == 7
    assert 0.2 <= vint <= 0.45


def test_band_is_kept_once_chosen():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 5, 0.325, 4.94e9, 0.7e-3, 0.325e-3), run(bench, 4, 0.43, 4.96e9, 0.6e-3, 0.43e-3)]
    band, vint = bench.next_point(model, runs)
    assert band == 4
    assert vint == pytest.approx(0.44, abs=1e-4)


def test_measured_dac_of_a_band_is_used():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 4, 0.3, 4.6e9, 0.52e-3, 0.3e-3), run(bench, 5, 0.3, 5.8e9, 0.7e-3, 0.3e-3)]
    assert bench.next_point(model, runs) == (4, pytest.approx(0.36, abs=1e-4))


def test_dead_dac_goes_to_the_top_of_band_7():
    bench = load_bench()
    model = nominal(bench)
    assert bench.next_point(model, [run(bench, 5, 0.325, 1.3e9, 1e-9, 0.325e-3)]) == (7, 0.45)


def test_dead_dac_stays_at_the_top_of_band_7():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 6, 0.25, 1.2e9, 16.3e-6, 0.2e-3), run(bench, 7, 0.45, 1.9e9, 16.2e-6, 0.34e-3)]
    assert bench.next_point(model, runs) == (7, 0.45)


def test_far_too_fast_seed_goes_to_the_bottom_of_band_0():
    bench = load_bench()
    model = nominal(bench)
    assert bench.next_point(model, [run(bench, 5, 0.325, 30e9, 7.0e-3, 0.325e-3)]) == (0, 0.2)


def test_current_between_bands_takes_the_nearest_window_end():
    bench = load_bench()
    model = nominal(bench)
    assert bench.next_point(model, [run(bench, 5, 0.325, 9e9, 3.0e-3, 0.325e-3)]) == (3, 0.2)


# MISMATCH NETLIST

def delvtrand(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_device_gets_an_offset_in_netlist_order():
    netlist = (CASES / "mismatch_cells.spice").read_text()
    text, offsets = mismatch.mismatched(netlist, 7, 0.02)
    assert len(offsets) == 4
    assert delvtrand(text) == pytest.approx(offsets, rel=1e-6)
    draws = np.random.default_rng(7).standard_normal(4)
    fins = [2, 8, 32, 32]
    assert offsets == pytest.approx([d * 0.02 * math.sqrt(2 / n) for d, n in zip(draws, fins)])
    assert "Cw_out out 0 {cwire}" in text


def test_draw_depends_only_on_the_seed():
    netlist = (CASES / "mismatch_cells.spice").read_text()
    assert mismatch.mismatched(netlist, 3, 0.02) == mismatch.mismatched(netlist, 3, 0.02)
    assert mismatch.mismatched(netlist, 3, 0.02)[1] != mismatch.mismatched(netlist, 4, 0.02)[1]


def test_sigma_scales_with_fins():
    lines = [".subckt many vdd vss a"]
    lines += [f"Nsmall{k} a a vss vss nmos_lvt l=20n nfin=2" for k in range(3000)]
    lines += [f"Nlarge{k} a a vss vss nmos_lvt l=20n nfin=8" for k in range(3000)]
    lines += [".ends many"]
    _, offsets = mismatch.mismatched("\n".join(lines), 1, 0.02)
    assert np.std(offsets[:3000]) == pytest.approx(0.02, rel=0.05)
    assert np.std(offsets[3000:]) == pytest.approx(0.01, rel=0.05)


def test_copies_get_their_own_offsets():
    netlist = (CASES / "mismatch_cells.spice").read_text()
    text, offsets = mismatch.mismatched(netlist, 5, 0.02, {"inverter": 3})
    assert len(offsets) == 3 * 2 + 2
    for copy in range(3):
        assert f".subckt inverter_{copy} vdd vss in out" in text
        assert f".ends inverter_{copy}" in text
    assert not re.search(r"^\.subckt inverter\s", text, re.MULTILINE)
    assert len(set(offsets[:6])) == 6


def test_deck_instances_are_numbered():
    deck = "Xa vdd 0 in0 out0 inverter\nXb vdd 0 in1 out1 inverter\nXc vdd 0 out1 out2 chain\n"
    assert mismatch.instance_counts(deck, ["inverter", "chain"]) == {"inverter": 2, "chain": 1}
    numbered, count = mismatch.separate_instances(deck, "inverter")
    assert count == 2
    assert numbered.splitlines()[:2] == ["Xa vdd 0 in0 out0 inverter_0", "Xb vdd 0 in1 out1 inverter_1"]
    with pytest.raises(SimulationError):
        mismatch.separate_instances(deck, "buffer")


@pytest.mark.parametrize(
    "netlist, copies",
    [
        (".subckt a vdd vss x\nN1 x x vss vss nmos_lvt l=20n\n.ends a\n", None),
        (".subckt a vdd vss x\nN1 x x vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends a\n", None),
        (".subckt a vdd vss x\nN1 x x vss vss nmos_lvt l=20n nfin=2\n", None),
        (".subckt a vdd vss x\nC1 x 0 1f\n.ends a\n", None),
        (".subckt a vdd vss x\nN1 x x vss vss nmos_lvt l=20n nfin=2\n.ends a\n", {"buffer": 2}),
        (".subckt a vdd vss x\nN1 x x vss vss nmos_lvt l=20n nfin=2\n.ends a\n"
         ".subckt b vdd vss x\nXa vdd vss x a\n.ends b\n", {"a": 2}),
    ],
    ids=["no fins", "offset already set", "no ends", "no device", "copied cell absent", "copied cell used inside"],
)
def test_bad_netlists_raise(netlist, copies):
    with pytest.raises(SimulationError):
        mismatch.mismatched(netlist, 1, 0.02, copies)


# SEEDS THAT MISS THE TARGET

def test_seed_at_the_top_of_band_7_is_out_of_range():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 5, 0.325, 4.1e9, 0.5e-3, 0.325e-3), run(bench, 7, 0.45, 4.6e9, 0.8e-3, 0.45e-3)]
    reason, out_of_range = bench.missed(runs[-1], runs, model)
    assert out_of_range
    assert "reaches only 4.600 GHz" in reason


def test_seed_at_the_bottom_of_band_0_is_out_of_range():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 0, 0.2, 5.3e9, 0.2e-3, 0.2e-3)]
    reason, out_of_range = bench.missed(runs[-1], runs, model)
    assert out_of_range
    assert "band 0 at the window bottom" in reason


@pytest.mark.parametrize("band, vint, frequency", [(7, 0.40, 4.6e9), (6, 0.45, 4.6e9), (7, 0.45, 5.3e9)])
def test_seed_inside_the_range_is_not_out_of_range(band, vint, frequency):
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, band, vint, frequency, 0.8e-3, vint * 1e-3)]
    reason, out_of_range = bench.missed(runs[-1], runs, model)
    assert not out_of_range
    assert "after 1 runs" in reason


# RANGE UNDER MISMATCH

RANGE_ENDS = {1: (5.20e9, 2.30e9), 2: (5.05e9, 2.45e9), 3: (5.31e9, 2.21e9), 4: (5.12e9, 2.38e9)}


@pytest.mark.parametrize("order", [1, -1])
def test_range_takes_the_lowest_top_and_the_highest_bottom(order):
    bench = load_bench()
    ends = dict(list(RANGE_ENDS.items())[::order])
    (high, high_seed), (low, low_seed) = bench.mismatch_range(ends, range(1, 5))
    assert (high, high_seed) == (5.05e9, 2)
    assert (low, low_seed) == (2.45e9, 2)


def test_range_ends_come_from_different_seeds():
    bench = load_bench()
    ends = {1: (5.20e9, 2.48e9), 2: (5.02e9, 2.30e9)}
    assert bench.mismatch_range(ends, [1, 2]) == ((5.02e9, 2), (2.48e9, 1))


@pytest.mark.parametrize("ends", [
    {1: (5.2e9, 2.3e9)},                          # seed 2 has no runs
    {1: (5.2e9, 2.3e9), 2: (float("nan"), 2.3e9)},
    {1: (5.2e9, 2.3e9), 2: (2.3e9, 5.2e9)},        # top and bottom swapped
    {1: (5.2e9, 2.3e9), 2: (5.2e9, 0.0)},
])
def test_range_refuses_missing_or_garbled_ends(ends):
    bench = load_bench()
    with pytest.raises(MeasurementError):
        bench.mismatch_range(ends, [1, 2])


def test_current_sigma_of_two_seeds():
    bench = load_bench()
    assert bench.current_sigma_pct([0.96, 1.04]) == pytest.approx(100 * 0.04 * math.sqrt(2), rel=1e-9)


def test_current_sigma_of_equal_seeds_is_zero():
    bench = load_bench()
    assert bench.current_sigma_pct([1.02] * 16) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("gains", [[], [1.0], [1.0, float("nan")], [1.0, -0.2], [1.0, 0.0]])
def test_current_sigma_refuses_too_few_or_bad_shares(gains):
    bench = load_bench()
    with pytest.raises(MeasurementError):
        bench.current_sigma_pct(gains)


def test_range_ends_reuse_a_relock_run_at_the_top_of_band_7(monkeypatch):
    bench = load_bench()
    model = nominal(bench)
    calls = []

    def simulate(corner, band, vint, seed, attempt):
        calls.append((band, vint, attempt))
        return run(bench, band, vint, 2.2e9, 0.2e-3, 0.2e-3)

    monkeypatch.setattr(bench, "simulate", simulate)
    top = run(bench, 7, 0.45, 4.98e9, 0.9e-3, 0.45e-3)
    ends = bench.range_ends(None, model, 4, [run(bench, 5, 0.325, 4.6e9, 0.7e-3, 0.325e-3), top])
    assert ends[0] is top
    assert calls == [(0, 0.2, "bottom")]
    assert ends[1].band == 0 and ends[1].vint == 0.2


def test_window_ends_of_bands_either_side_of_a_gap():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 4, 0.2148, 5.052e9, 0.8e-3, 0.2e-3), run(bench, 3, 0.403, 4.947e9, 0.6e-3, 0.4e-3),
            run(bench, 4, 0.2143, 5.051e9, 0.8e-3, 0.2e-3)]
    assert bench.window_ends(model, runs) == [(4, 0.2), (3, 0.45)]


def test_window_end_already_run_is_left_out():
    bench = load_bench()
    model = nominal(bench)
    runs = [run(bench, 7, 0.45, 4.9e9, 1e-3, 0.45e-3)]
    assert bench.window_ends(model, runs) == []
