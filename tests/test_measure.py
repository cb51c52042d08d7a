import math
from pathlib import Path

import numpy as np
import pytest

from nasrel.measure import (crossings, edge_offsets, frequency_error_ppm, mean_power_mw, phase_error_ps, pulse_width,
                            search_reach, spur_dbc, worst)
from nasrel.waveform import MeasurementError, read_table

FREF = 312.5e6
FCLOCK = 16 * FREF
CASES = Path(__file__).parent / "cases"


# SYNTHETIC CLOCKS

def modulated_edges(frequency, amplitude, duration, phase=0.0, start=0.0):
    """Rising edges t = k / frequency + amplitude * sin(2 pi FREF t + phase)."""
    ideal = start + np.arange(int(duration * frequency)) / frequency
    edges = ideal.copy()
    for _ in range(6):
        edges = ideal + amplitude * np.sin(2 * np.pi * FREF * edges + phase)
    return edges


def modulated_sine(frequency, amplitude, duration, step=1e-12):
    time = np.arange(0.0, duration, step)
    value = np.sin(2 * np.pi * frequency * (time - amplitude * np.sin(2 * np.pi * FREF * time)))
    return time, value


def square_wave(period, duty, delay, duration, step=1e-12, rise=20e-12):
    """0.7 V clock with linear edges, rising edges centred at delay + k * period."""
    time = np.arange(0.0, duration, step)
    phase = np.mod(time - delay + rise / 2, period)
    high = duty * period
    value = np.clip(np.minimum(phase, high + rise - phase) / rise, 0.0, 1.0) * 0.7
    return time, value


def expected_spur(frequency, amplitude):
    return 20 * math.log10(math.pi * frequency * amplitude)


def write_table(path, names, rows):
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + "".join(f"{value: .10e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# REFERENCE SPUR

@pytest.mark.parametrize("amplitude", [0.1e-12, 1e-12])
def test_spur_of_modulated_edges(amplitude):
    edges = modulated_edges(FCLOCK, amplitude, 40 / FREF)
    assert spur_dbc(edges, FREF, 32) == pytest.approx(expected_spur(FCLOCK, amplitude), abs=0.5)


def test_spur_of_sampled_sine_through_crossings():
    time, value = modulated_sine(FCLOCK, 1e-12, 20 / FREF)
    edges = crossings(time, value, 0.0, "rise")
    assert spur_dbc(edges, FREF, 16) == pytest.approx(expected_spur(FCLOCK, 1e-12), abs=0.5)


def test_spur_doubles_by_six_db():
    single = spur_dbc(modulated_edges(FCLOCK, 0.5e-12, 20 / FREF), FREF, 16)
    double = spur_dbc(modulated_edges(FCLOCK, 1e-12, 20 / FREF), FREF, 16)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_at_other_ratio_and_phase():
    frequency = 8 * FREF
    edges = modulated_edges(frequency, 2e-12, 12 / FREF, phase=1.1, start=0.37e-9)
    assert spur_dbc(edges, FREF, 8) == pytest.approx(expected_spur(frequency, 2e-12), abs=0.5)


def test_spur_uses_only_end_of_record():
    settling = modulated_edges(1.1 * FCLOCK, 30e-12, 20 / FREF)
    locked = modulated_edges(FCLOCK, 0.3e-12, 16 / FREF, start=settling[-1] + 1 / FCLOCK)
    edges = np.concatenate([settling, locked])
    assert spur_dbc(edges, FREF, 15) == pytest.approx(expected_spur(FCLOCK, 0.3e-12), abs=0.5)


def test_spur_window_too_short_raises():
    edges = modulated_edges(FCLOCK, 1e-12, 10 / FREF)
    with pytest.raises(MeasurementError):
        spur_dbc(edges, FREF, 3)
    with pytest.raises(MeasurementError):
        spur_dbc(edges, FREF, 12)


# CROSSINGS

def test_crossings_of_ngspice_pulse():
    table = read_table(CASES / "ngspice_rc.txt", ["v(ref_in)"])
    rise = crossings(table["time"], table["v(ref_in)"], 0.35, "rise")
    fall = crossings(table["time"], table["v(ref_in)"], 0.35, "fall")
    assert rise == pytest.approx([25e-12, 225e-12], abs=1e-15)
    assert fall == pytest.approx([125e-12, 325e-12], abs=1e-15)


def test_crossings_interpolate():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.4, 0.1, 0.0])
    assert crossings(time, value, 0.3, "rise") == pytest.approx([0.75e-9])
    assert crossings(time, value, 0.3, "fall") == pytest.approx([1e-9 + 1e-9 / 3])


def test_crossings_absent_raises():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        crossings(time, np.full(11, 0.2), 0.35, "rise")
    with pytest.raises(ValueError):
        crossings(time, np.linspace(0.0, 0.7, 11), 0.35, "up")


# DETECTOR PULSES

def detector_output(starts, widths, duration=2e-9, step=1e-12, rise=10e-12):
    time = np.arange(0.0, duration, step)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value = np.maximum(value, np.clip(np.minimum(time - start + rise / 2, start + width + rise / 2 - time) / rise,
                                          0.0, 1.0) * 0.7)
    return time, value


def test_pulse_width_of_first_pulse_after_start():
    time, value = detector_output([0.2e-9, 0.9e-9], [60e-12, 150e-12])
    assert pulse_width(time, value, 0.35, 0.5e-9) == pytest.approx(150e-12, abs=0.5e-12)
    assert pulse_width(time, value, 0.35, 0.1e-9) == pytest.approx(60e-12, abs=0.5e-12)


def test_pulse_width_missing_or_unended_raises():
    time, value = detector_output([0.2e-9], [60e-12])
    with pytest.raises(MeasurementError):
        pulse_width(time, value, 0.35, 0.5e-9)
    time, value = detector_output([1.9e-9], [0.5e-9])
    with pytest.raises(MeasurementError):
        pulse_width(time, value, 0.35, 1.0e-9)


# PHASE ERROR

def reference_and_divider(delay, cycles=24, reference_delay=0.3e-9):
    period = 1 / FREF
    time, reference = square_wave(period, 0.5, reference_delay, cycles * period)
    _, divider = square_wave(period, 0.25, reference_delay + delay, cycles * period)
    return crossings(time, reference, 0.35, "rise"), crossings(time, divider, 0.35, "rise")


def test_lagging_divider_gives_positive_offset():
    reference, divider = reference_and_divider(10e-12)
    assert edge_offsets(reference, divider) == pytest.approx(np.full(23, 10e-12), abs=1e-15)
    assert phase_error_ps(reference, divider) == pytest.approx(10.0, abs=0.01)


def test_leading_divider_gives_negative_offset():
    reference, divider = reference_and_divider(-7e-12)
    offsets = edge_offsets(reference, divider)
    assert offsets == pytest.approx(np.full(offsets.size, -7e-12), abs=1e-15)
    assert phase_error_ps(reference, divider) == pytest.approx(7.0, abs=0.01)


def test_reference_edges_past_last_divider_edge_are_dropped():
    reference = np.arange(30) / FREF
    divider = reference[:25] + 10e-12
    offsets = edge_offsets(reference, divider)
    assert offsets.size == 24
    assert offsets == pytest.approx(np.full(24, 10e-12), abs=1e-18)


def test_phase_error_covers_last_cycles_only():
    reference = np.arange(40) / FREF
    divider = reference.copy()
    divider[:23] += 300e-12
    divider[24:] += np.linspace(-3e-12, 4e-12, 16)
    divider[23] -= 15e-12
    assert phase_error_ps(reference, divider, cycles=17) == pytest.approx(15.0)
    assert phase_error_ps(reference, divider, cycles=16) == pytest.approx(4.0)


def test_phase_error_needs_enough_partners():
    reference = np.arange(20) / FREF
    with pytest.raises(MeasurementError):
        phase_error_ps(reference, reference[:10] + 5e-12)


# FREQUENCY ERROR

@pytest.mark.parametrize("error_ppm", [100.0, -100.0, 3.0])
def test_frequency_error_is_signed(error_ppm):
    reference = 0.2e-9 + np.arange(40) / FREF
    oscillator = 0.05e-9 + np.arange(700) / (FCLOCK * (1 + error_ppm * 1e-6))
    assert frequency_error_ppm(oscillator, reference, 16, FREF) == pytest.approx(error_ppm, abs=1.0)


def test_frequency_error_from_sampled_sine():
    time, value = modulated_sine(FCLOCK * (1 + 100e-6), 0.0, 20 / FREF)
    oscillator = crossings(time, value, 0.0, "rise")
    reference = np.arange(21) / FREF
    assert frequency_error_ppm(oscillator, reference, 16, FREF) == pytest.approx(100.0, abs=1.0)


def test_frequency_error_needs_enough_reference_edges():
    oscillator = np.arange(400) / FCLOCK
    with pytest.raises(MeasurementError):
        frequency_error_ppm(oscillator, np.arange(16) / FREF, 16, FREF)


# SUPPLY POWER

def test_power_of_ngspice_supply_is_positive():
    table = read_table(CASES / "ngspice_rc.txt", ["i(vdd_source)"])
    assert np.all(table["i(vdd_source)"] < 0)
    power = mean_power_mw(table["time"], table["i(vdd_source)"], 0.7, 50e-12, 350e-12)
    assert power == pytest.approx(0.049, rel=1e-9)


def test_power_window_is_interpolated():
    time = np.linspace(0.0, 10e-9, 11)
    current = -(1e-3 + 1e-3 * time / 10e-9)
    assert mean_power_mw(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(1.05, rel=1e-9)


def test_power_window_outside_record_raises():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        mean_power_mw(time, np.full(11, -1e-3), 0.7, 5e-9, 12e-9)


# BAND SEARCH REACH

def test_search_reach_known_band():
    # 2.0 GHz at vref, 1.6 to 2.2 GHz over the window: 64 * (2.0 / 1.6 - 1) = 16 and 64 * (1 - 2.0 / 2.2) = 5.82
    above, below = search_reach(2.0e9, 1.6e9, 2.2e9)
    assert above == pytest.approx(16.0, abs=1e-9)
    assert below == pytest.approx(5.8182, abs=1e-4)


def test_search_reach_follows_the_target():
    above, below = search_reach(2.0e9, 1.6e9, 2.2e9, target=128)
    assert above == pytest.approx(32.0, abs=1e-9)
    assert below == pytest.approx(11.6364, abs=1e-4)


@pytest.mark.parametrize("centre, bottom, top", [(2.0e9, 2.2e9, 1.6e9), (1.5e9, 1.6e9, 2.2e9), (2.3e9, 1.6e9, 2.2e9)],
                         ids=["ends swapped", "centre below", "centre above"])
def test_search_reach_refuses_a_centre_outside_the_band(centre, bottom, top):
    with pytest.raises(MeasurementError):
        search_reach(centre, bottom, top)


@pytest.mark.parametrize("centre, bottom, top", [(None, 1.6e9, 2.2e9), (2.0e9, float("nan"), 2.2e9), (2.0e9, 0.0, 2.2e9)],
                         ids=["missing", "nan", "zero"])
def test_search_reach_refuses_a_missing_value(centre, bottom, top):
    with pytest.raises(MeasurementError):
        search_reach(centre, bottom, top)


# WORST RUN

def test_worst_picks_largest_in_either_order():
    runs = {"tt": {"lock_ps": 4.0}, "slow": {"lock_ps": 9.5}, "fast": {"lock_ps": 2.0}}
    assert worst(runs, "lock_ps") == (9.5, "slow")
    assert worst(dict(reversed(list(runs.items()))), "lock_ps") == (9.5, "slow")
    assert worst([{"ppm": 3.0}, {"ppm": 7.0}], "ppm") == (7.0, 1)
    assert worst([{"ppm": 7.0}, {"ppm": 3.0}], "ppm") == (7.0, 0)


def test_worst_by_magnitude_keeps_sign():
    runs = [{"ppm": 20.0}, {"ppm": -60.0}, {"ppm": 45.0}]
    assert worst(runs, "ppm", absolute=True) == (-60.0, 1)
    assert worst(runs, "ppm") == (45.0, 2)


def test_worst_missing_figure_raises():
    with pytest.raises(MeasurementError):
        worst({"tt": {"lock_ps": 4.0}, "slow": {}}, "lock_ps")
    with pytest.raises(MeasurementError):
        worst([], "lock_ps")


# TABLE READING

def test_read_ngspice_table():
    table = read_table(CASES / "ngspice_rc.txt", ["V(DIV)", "v(ref_in)"])
    assert set(table) == {"time", "V(DIV)", "v(ref_in)"}
    assert table["time"][0] == 0.0 and table["time"][-1] == pytest.approx(400e-12)
    assert table["v(ref_in)"].max() == pytest.approx(0.7)
    assert 0.0 < table["V(DIV)"].max() < 0.7


def test_read_table_without_single_scale(tmp_path):
    rows = [[0.0, 0.1, 0.0, 0.5], [1e-12, 0.2, 1e-12, 0.6], [2e-12, 0.3, 2e-12, 0.7]]
    path = write_table(tmp_path / "split.txt", ["time", "v(a)", "time", "v(b)"], rows)
    table = read_table(path, ["v(a)", "v(b)"])
    assert table["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert table["v(b)"] == pytest.approx([0.5, 0.6, 0.7])


GOOD_ROWS = [[0.0, 0.1, -1e-3], [1e-12, 0.2, -1e-3], [2e-12, 0.3, -1e-3]]
NAMES = ["time", "v(div)", "i(vdd_source)"]


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", ["v(div)"])


def test_read_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(div)"])
    path.write_text(" time              v(div)           \n")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(div)"])


def test_read_missing_column_raises(tmp_path):
    path = write_table(tmp_path / "table.txt", NAMES, GOOD_ROWS)
    with pytest.raises(MeasurementError):
        read_table(path, ["v(div)", "v(ph0)"])


def test_read_without_names_raises(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(write_table(tmp_path / "table.txt", NAMES, GOOD_ROWS).read_text().split("\n", 1)[1])
    with pytest.raises(MeasurementError):
        read_table(path, ["v(div)"])


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("2.0000000000e-01", "2.0000000000e-O1"),
        lambda text: text.rsplit("-1.0000000000e-03", 1)[0] + "\n",
        lambda text: text.replace("2.0000000000e-01", "nan"),
        lambda text: text.replace("1.0000000000e-12", "3.0000000000e-12"),
        lambda text: text + " 9.0e-13  0.4  -1e-3\n",
    ],
    ids=["non-numeric", "short row", "nan", "time not increasing", "appended run"],
)
def test_read_garbled_table_raises(tmp_path, garble):
    path = write_table(tmp_path / "table.txt", NAMES, GOOD_ROWS)
    path.write_text(garble(path.read_text()))
    with pytest.raises(MeasurementError):
        read_table(path, ["v(div)", "i(vdd_source)"])
