import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import noise, response
from model.codes import CODES
from model.parameters import Parameters
from nasrel import sensitivity
from nasrel.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "noise_table.txt"      # written by noise_table.sp beside it

PERIOD = 200e-12
TAPS = 8
KICKS = 32
SPACING = 1.5 * PERIOD + PERIOD / KICKS
FIRST_KICK = 6 * PERIOD + PERIOD / 64     # every kick lands 1/64 or 3/64 of a cycle from the nearest crossing
CHARGE = 0.5e-15
AMPLITUDE = 1e13                          # rad/C, so a kick moves the phase by 5 mrad at most
OFFSET = 0.7                              # rad
TAIL = 0.3                                # share of each jump that arrives with the slow tail
TAU = PERIOD / 5


# SYNTHETIC RING

def sine(phase, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * np.asarray(phase) + OFFSET)


def ring(kicks, jump, stop, tail=TAIL, tau=TAU):
    """Crossings of every tap and edge, and the phase (cycles) and jump (rad) of every kick.

    The ring's phase is t / PERIOD cycles plus the jumps. Each jump is jump(x) for the phase x just before its
    kick, and a share tail of it arrives with time constant tau.
    """
    kicks = np.asarray(kicks, dtype=float)
    phases = np.zeros(kicks.size)
    jumps = np.zeros(kicks.size)

    def moved(time):
        age = np.subtract.outer(np.atleast_1d(time), kicks)
        settled = np.where(age >= 0, 1 - tail * np.exp(-np.maximum(age, 0) / tau), 0.0)
        return settled @ jumps / (2 * np.pi)

    for index, time in enumerate(kicks):
        phases[index] = (time / PERIOD + moved(time)[0]) % 1.0
        jumps[index] = jump(phases[index])

    edges = []
    levels = np.arange(int(stop / PERIOD) + 2, dtype=float)
    for tap in range(TAPS):
        for half in (0.0, 0.5):
            level = levels + tap / TAPS + half
            time = level * PERIOD
            for _ in range(8):
                time = (level - moved(time)) * PERIOD
            edges.append(time[time < stop])
    if kicks.size:
        nearest = min(np.abs(np.subtract.outer(edge, kicks)).min() for edge in edges)
        assert nearest > 1e-12, "a synthetic crossing lies within 1 ps of a kick"
    return edges, phases, jumps


def kicked_runs(jump, tail=TAIL):
    """Reference and kicked crossings of the 32-kick run, its kicks, and the phases and jumps of the kicks."""
    kicks = FIRST_KICK + SPACING * np.arange(KICKS)
    stop = kicks[-1] + SPACING + PERIOD
    reference, _, _ = ring([], None, stop)
    kicked, phases, jumps = ring(kicks, jump, stop, tail=tail)
    return reference, kicked, kicks, phases, jumps


# KICK SOURCES

# Every pytest.approx here has abs=0, because its default absolute tolerance of 1e-12 would pass any error in
# coulombs, seconds or V^2/Hz.

def test_kick_sources_push_their_charge_into_the_node():
    lines = sensitivity.kick_sources("ring0", "xico.ring0", [1e-9, 1.5e-9], 0.5e-15, 2e-12)
    assert len(lines) == 2
    for line, start in zip(lines, (1e-9, 1.5e-9)):
        match = re.fullmatch(r"(\S+) (\S+) (\S+) pwl\((.*)\)", line)
        assert match and match.group(2) == "0" and match.group(3) == "xico.ring0"
        values = np.array(match.group(4).split(), dtype=float)
        time, current = values[0::2], values[1::2]
        assert np.trapezoid(current, time) == pytest.approx(0.5e-15, rel=1e-5, abs=0)
        assert time[1] == pytest.approx(start, rel=1e-6, abs=0)
        assert time[-1] - time[1] == pytest.approx(2e-12, rel=1e-4, abs=0)
    assert lines[0].split()[0] != lines[1].split()[0]


# IMPULSE SENSITIVITY

def test_sine_sensitivity_read_back():
    reference, kicked, kicks, truth, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    phases, values, period = sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert len(phases) == KICKS and np.all(np.diff(phases) > 0)
    assert phases == pytest.approx(np.sort(truth), abs=1e-4)
    assert np.abs(values - sine(phases)).max() < 0.01 * AMPLITUDE


def test_sine_sensitivity_of_opposite_sign():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: -sine(phase) * CHARGE)
    phases, values, _ = sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)
    assert np.abs(values + sine(phases)).max() < 0.01 * AMPLITUDE


def test_delaying_kicks_are_negative():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: -AMPLITUDE / 4 * CHARGE)
    after = kicks[-1] + PERIOD
    for before, moved in zip(reference, kicked):
        count = min(len(before), len(moved))
        late = before[:count] > after
        assert np.all(moved[:count][late] > before[:count][late])
    _, values, _ = sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)
    assert values == pytest.approx(np.full(KICKS, -AMPLITUDE / 4), rel=0.01, abs=0)


def test_half_the_jump_in_the_tail():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE, tail=0.5)
    phases, values, _ = sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)
    assert np.abs(values - sine(phases)).max() < 0.01 * AMPLITUDE


def test_last_crossing_missing_is_paired():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    shortened = [edges[:-1] for edges in kicked]
    full = sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)
    short = sensitivity.impulse_sensitivity(reference, shortened, kicked[0], kicks, SPACING, CHARGE)
    assert short[1] == pytest.approx(full[1], rel=1e-9, abs=0)


@pytest.mark.parametrize("index", [0, 20])
def test_crossing_missing_inside_the_run_raises(index):
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    kicked[3] = np.delete(kicked[3], index)
    with pytest.raises(MeasurementError, match="not paired"):
        sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)


def test_swapped_edges_raise():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    kicked[2], kicked[3] = kicked[3], kicked[2]
    with pytest.raises(MeasurementError):
        sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)


def test_too_few_crossings_raise():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    kicked[5] = kicked[5][:len(kicked[5]) // 2]
    with pytest.raises(MeasurementError, match="cannot be paired"):
        sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)


@pytest.mark.parametrize("order", ["swapped", "reversed", "single"])
def test_kicks_out_of_order_raise(order):
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    kicks = {"swapped": kicks[[0, 2, 1, *range(3, KICKS)]], "reversed": kicks[::-1], "single": kicks[:1]}[order]
    with pytest.raises(MeasurementError, match="time order"):
        sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, SPACING, CHARGE)


def test_kicks_too_close_raise():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    with pytest.raises(MeasurementError, match="no window"):
        sensitivity.impulse_sensitivity(reference, kicked, kicked[0], kicks, 1.2 * PERIOD, CHARGE)


def test_no_crossings_before_the_first_kick_raise():
    reference, kicked, kicks, _, _ = kicked_runs(lambda phase: sine(phase) * CHARGE)
    zero = kicked[0][kicked[0] > kicks[0] - 1.5 * PERIOD]
    with pytest.raises(MeasurementError, match="before the first kick"):
        sensitivity.impulse_sensitivity(reference, kicked, zero, kicks, SPACING, CHARGE)


# SINGLE KICK

def single_run(scale, growth=1.0):
    """One kick of scale * CHARGE at phase 11/32, whose jump is growth times the linear one."""
    kick = 6 * PERIOD + 11 / 32 * PERIOD
    stop = kick + 8 * PERIOD
    reference, _, _ = ring([], None, stop, tau=PERIOD / 2)
    kicked, phases, _ = ring([kick], lambda phase: growth * scale * sine(phase) * CHARGE, stop, tau=PERIOD / 2)
    end = stop - 5e-12
    return reference, kicked, kick, end, phases[0]


def read_single(scale, charge, growth=1.0):
    reference, kicked, kick, end, _ = single_run(scale, growth)
    return sensitivity.single_kick(reference, kicked, kicked[0], kick, end - 3 * PERIOD, end, charge)


def test_single_kick_read_back():
    _, _, _, _, truth = single_run(1)
    phase, value = read_single(1, CHARGE)
    assert phase == pytest.approx(truth, abs=1e-4)
    assert truth == pytest.approx(11 / 32, abs=1e-9)
    assert value == pytest.approx(sine(truth), rel=1e-3, abs=0)


def test_doubled_charge_doubles_the_shift():
    single = read_single(1, CHARGE)[1]
    assert read_single(2, CHARGE)[1] == pytest.approx(2 * single, rel=1e-3, abs=0)
    assert read_single(2, 2 * CHARGE)[1] == pytest.approx(single, rel=1e-3, abs=0)


def test_doubled_kick_departure():
    single = read_single(1, CHARGE)[1]
    doubled = read_single(2, 2 * CHARGE, growth=1.05)[1]
    assert doubled / single - 1 == pytest.approx(0.05, abs=1e-3)


# KICK SIZING

NODE_CAPACITANCE = 12e-15
PROBE = 0.2e-15
PROBE_WIDTH = 2e-12
PROBE_STARTS = np.array([1.2e-9, 1.55e-9, 1.9e-9, 2.25e-9])


def probe_runs(capacitance=NODE_CAPACITANCE, charge=PROBE, starts=PROBE_STARTS):
    """A node swinging with the ring, and the same node with each probe's charge over capacitance added along
    its triangle."""
    time = np.arange(0, 2.5e-9, 1e-12)
    time = np.unique(np.concatenate([time, starts, starts + PROBE_WIDTH / 2, starts + PROBE_WIDTH]))
    swing = 0.2 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    added = np.zeros_like(time)
    for start in starts:
        age = np.clip((time - start) / PROBE_WIDTH, 0, 1)
        added += charge / capacitance * np.where(age < 0.5, 2 * age ** 2, 1 - 2 * (1 - age) ** 2)
    return (time, swing), (time, swing + added)


def test_known_capacitance_read_back():
    reference, probed = probe_runs()
    read = sensitivity.node_capacitance(reference, probed, PROBE_STARTS, PROBE_WIDTH, PROBE)
    assert read == pytest.approx(NODE_CAPACITANCE, rel=1e-3, abs=0)


def test_capacitance_scales_with_the_probe():
    reference, probed = probe_runs(capacitance=3e-15, charge=0.5e-15)
    assert sensitivity.node_capacitance(reference, probed, PROBE_STARTS, PROBE_WIDTH, 0.5e-15) == \
        pytest.approx(3e-15, rel=1e-3, abs=0)


def test_known_capacitance_gives_known_kick():
    assert sensitivity.kick_charge(NODE_CAPACITANCE, 0.665, 0.01) == pytest.approx(79.8e-18, rel=1e-9, abs=0)
    assert sensitivity.kick_charge(50e-15, 0.7, 0.02) == pytest.approx(0.7e-15, rel=1e-9, abs=0)


def test_probe_runs_swapped_raise():
    reference, probed = probe_runs()
    with pytest.raises(MeasurementError, match="did not raise"):
        sensitivity.node_capacitance(probed, reference, PROBE_STARTS, PROBE_WIDTH, PROBE)


def test_probe_outside_the_run_raises():
    reference, probed = probe_runs()
    with pytest.raises(MeasurementError, match="does not hold"):
        sensitivity.node_capacitance(reference, probed, [2.6e-9], PROBE_WIDTH, PROBE)


def test_probe_that_missed_its_node_raises():
    reference, _ = probe_runs()
    with pytest.raises(MeasurementError, match="did not raise"):
        sensitivity.node_capacitance(reference, reference, PROBE_STARTS, PROBE_WIDTH, PROBE)


@pytest.mark.parametrize("change", ["nan", "short", "order"])
def test_garbled_probe_run_raises(change):
    reference, (time, value) = probe_runs()
    time, value = time.copy(), value.copy()
    if change == "nan":
        value[len(value) // 2] = np.nan
    elif change == "short":
        value = value[:-1]
    else:
        time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasurementError):
        sensitivity.node_capacitance(reference, (time, value), PROBE_STARTS, PROBE_WIDTH, PROBE)


@pytest.mark.parametrize("charge", [0.0, -PROBE, np.nan])
def test_probe_of_no_charge_raises(charge):
    reference, probed = probe_runs()
    with pytest.raises(MeasurementError):
        sensitivity.node_capacitance(reference, probed, PROBE_STARTS, PROBE_WIDTH, charge)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, np.nan, np.inf])
def test_kick_for_a_garbled_capacitance_raises(capacitance):
    with pytest.raises(MeasurementError):
        sensitivity.kick_charge(capacitance, 0.665, 0.01)


@pytest.mark.parametrize("vdd, fraction", [(0.0, 0.01), (0.665, 0.0), (0.665, 0.5), (np.nan, 0.01)])
def test_kick_for_a_garbled_fraction_raises(vdd, fraction):
    with pytest.raises(MeasurementError):
        sensitivity.kick_charge(10e-15, vdd, fraction)


# PHASE OF A KICK AND PERIODIC SAMPLES

def test_phase_of_counts_from_the_last_rising_crossing():
    zero = np.array([0.0, 200e-12, 400e-12])
    assert sensitivity.phase_of(450e-12, zero, PERIOD) == pytest.approx(0.25)
    assert sensitivity.phase_of(250e-12, zero, PERIOD) == pytest.approx(0.25)
    assert sensitivity.phase_of(390e-12, zero, PERIOD) == pytest.approx(0.95)
    with pytest.raises(MeasurementError):
        sensitivity.phase_of(-1e-12, zero, PERIOD)


def test_periodic_wraps_over_the_cycle():
    phases = np.array([0.75, 0.05, 0.25, 0.55])
    values = np.array([4.0, 1.0, 2.0, 3.0])
    assert sensitivity.periodic(phases, values, [0.15, 0.65, 0.9, 1.15]) == pytest.approx([1.5, 3.5, 2.5, 1.5])
    assert sensitivity.periodic(phases, values, 0.0) == pytest.approx(1.5)


# RING NOISE SOURCES

def test_cyclostationary_constant_weight():
    points, frequencies = 8, 5
    result = noise.cyclostationary(np.full(points, 3e13), np.full(points, 2e-24), np.zeros((points, frequencies)))
    assert result == pytest.approx(np.full(frequencies, 9e26 * 2e-24), rel=1e-12, abs=0)


def test_cyclostationary_opposite_halves_cancel_flicker_only():
    weight = np.array([3e13] * 4 + [-3e13] * 4)
    flicker = np.full((8, 3), 1e-22) * np.array([100.0, 10.0, 1.0])
    result = noise.cyclostationary(weight, np.full(8, 2e-24), flicker)
    assert result == pytest.approx(np.full(3, 9e26 * 2e-24), rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_cyclostationary_unequal_points(order):
    weight = np.array([1.0, 3.0])[::order]
    white = np.array([2.0, 5.0])[::order]
    flicker = np.array([[4.0, 16.0], [9.0, 1.0]])[::order]
    # white (1 * 2 + 9 * 5) / 2 = 23.5; flicker ((1 * 2 + 3 * 3) / 2)^2 = 30.25 and ((1 * 4 + 3 * 1) / 2)^2 = 12.25
    assert noise.cyclostationary(weight, white, flicker) == pytest.approx([53.75, 35.75], rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_cyclostationary_unequal_flicker_is_not_cancelled(order):
    weight = np.array([2.0, -2.0])[::order]
    flicker = np.array([[1.0], [4.0]])[::order]
    # ((2 * 1 - 2 * 2) / 2)^2 = 1, white 4 * 3 = 12
    assert noise.cyclostationary(weight, np.full(2, 3.0), flicker) == pytest.approx([13.0], rel=1e-12, abs=0)


def test_stationary_constant_weight():
    density = np.array([1e-20, 1e-21, 1e-22])
    result = noise.stationary(np.full(16, -4e13), density, 1e-22)
    assert result == pytest.approx(16e26 * density, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_stationary_unequal_weight(order):
    # mean 2 and mean square 5, so 4 * density + (5 - 4) * white
    result = noise.stationary(np.array([1.0, 3.0])[::order], np.array([10.0, 20.0]), 7.0)
    assert result == pytest.approx([47.0, 87.0], rel=1e-12, abs=0)


# FREE-RUNNING RING

RATE = 7895.6835     # rad^2/s^2/Hz, which puts a 5 GHz carrier at -100 dBc/Hz at 1 MHz


def test_white_frequency_noise_falls_20_db_a_decade():
    frequencies = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    timing = noise.timing_from_rate(np.full(5, RATE), frequencies, 5e9)
    dbc = noise.phase_dbc(timing, 5e9)
    assert dbc == pytest.approx([-60.0, -80.0, -100.0, -120.0, -140.0], abs=1e-4)
    assert timing[2] == pytest.approx(2.02642e-31, rel=1e-5, abs=0)


def test_white_frequency_noise_integral():
    frequencies = noise.grid()
    timing = noise.timing_from_rate(np.full(frequencies.size, RATE), frequencies, 5e9)
    closed = RATE / (2 * math.pi) ** 2 * (1 / 1e4 - 1 / 1e8) / (2 * math.pi * 5e9) ** 2
    assert noise.integrate(frequencies, timing) == pytest.approx(closed, rel=0.005, abs=0)
    assert math.sqrt(noise.integrate(frequencies, timing)) == pytest.approx(4.5014e-12, rel=0.005, abs=0)
    inner = RATE / (2 * math.pi) ** 2 * (1 / 1e5 - 1 / 1e7) / (2 * math.pi * 5e9) ** 2
    assert noise.integrate(frequencies, timing, 1e5, 1e7) == pytest.approx(inner, rel=0.005, abs=0)


def test_grid_and_integration_band():
    frequencies = noise.grid()
    assert frequencies.size == 401
    assert frequencies[0] == pytest.approx(1e4) and frequencies[-1] == pytest.approx(1e8)
    assert frequencies[100] == pytest.approx(1e5)
    with pytest.raises(ValueError):
        noise.integrate(frequencies[1:], np.ones(400))
    with pytest.raises(ValueError):
        noise.integrate(frequencies[:-1], np.ones(400))


def test_log_interpolate_power_law():
    frequencies = np.array([1e3, 1e5, 1e7])
    density = 1e-10 / frequencies
    at = np.array([3e3, 1e4, 2.5e6])
    assert noise.log_interpolate(frequencies, density, at) == pytest.approx(1e-10 / at, rel=1e-9, abs=0)


# DETECTOR SIDE

def test_pump_timing_hand_numbers():
    # white 1e-24 * 60e-12 * 3.2e-9 / (10e-6)^2 = 1.92e-33; flicker 1e-22 * (60e-12 / 10e-6)^2 = 3.6e-33
    assert noise.pump_timing(1e-24, 0.0, 60e-12, 10e-6, 3.2e-9) == pytest.approx(1.92e-33, rel=1e-9, abs=0)
    result = noise.pump_timing(1e-24, np.array([1e-22, 0.0]), 60e-12, 10e-6, 3.2e-9)
    assert result == pytest.approx([5.52e-33, 1.92e-33], rel=1e-9, abs=0)


def test_reset_timing_hand_number():
    # 2 * k * 300.15 K * 250 fF / (50 uA)^2 * 3.2 ns
    assert noise.reset_timing(27.0, 250e-15, 50e-6, 3.2e-9) == pytest.approx(2.65217e-33, rel=1e-5, abs=0)
    assert noise.reset_timing(27.0, 500e-15, 50e-6, 3.2e-9) == pytest.approx(2 * 2.65217e-33, rel=1e-5, abs=0)


# LOOP SHAPING

@pytest.fixture(scope="module")
def tt():
    return Parameters.load(CASES / "model_tt.json")


def test_transfers_add_to_one(tt):
    frequencies = np.logspace(3, math.log10(tt.fref_hz / 2), 300)
    for _, band, vint in response.lock_points(tt):
        icode, pcode = CODES[band]
        shaping = noise.transfers(tt, band, vint, icode, pcode, frequencies)
        total = shaping["ring"] + shaping["integral"] + shaping["proportional"]
        assert np.abs(total - 1).max() < 1e-9
        a, b, _ = response.loop_gains(tt, band, vint, icode, pcode)
        closed = response.closed_loop(tt, a, b, frequencies, vint)
        assert np.abs(shaping["integral"] + shaping["proportional"] - closed).max() < 1e-9


def test_ring_transfer_vanishes_inside_the_loop(tt):
    for _, band, vint in response.lock_points(tt):
        icode, pcode = CODES[band]
        ring_transfer = np.abs(noise.transfers(tt, band, vint, icode, pcode, [1e3, 1e4, tt.fref_hz / 2])["ring"])
        assert ring_transfer[1] < 1e-4
        assert ring_transfer[0] / ring_transfer[1] == pytest.approx(0.01, rel=0.02, abs=0)
        assert ring_transfer[2] == pytest.approx(1.0, abs=0.1)


# NOISE TABLES

def test_noise_table_of_a_real_run():
    table = sensitivity.noise_table(TABLE)
    assert table["time"] == pytest.approx(np.logspace(3, 9, 13), rel=1e-9, abs=0)
    assert table["onoise_spectrum"][0] == pytest.approx(4.4788898957e-07, rel=1e-9, abs=0)

    shares = sensitivity.device_densities(table)
    assert set(shares) == {"nn1", "r1"}
    assert shares["nn1"][0] == pytest.approx(4.4756006002e-07 ** 2, rel=1e-9, abs=0)
    assert shares["r1"] == pytest.approx(np.full(13, 1.7162157572e-08 ** 2), rel=1e-4, abs=0)
    assert shares["nn1"] + shares["r1"] == pytest.approx(table["onoise_spectrum"] ** 2, rel=1e-3, abs=0)


def rewrite(tmp_path, keep=None, change=None):
    """The real table with only the columns in keep, and change applied to its text."""
    lines = TABLE.read_text().splitlines()
    names = lines[0].split()
    columns = [index for index, name in enumerate(names) if keep is None or name in keep]
    text = "\n".join(" ".join(line.split()[index] for index in columns) for line in lines) + "\n"
    path = tmp_path / "noise.txt"
    path.write_text(change(text) if change else text)
    return path


def test_missing_noise_table_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        sensitivity.noise_table(tmp_path / "noise.txt")


def test_noise_table_without_spectrum_raises(tmp_path):
    path = rewrite(tmp_path, keep={"frequency", "onoise_nn1", "onoise_nn1_1overf", "onoise_r1", "onoise_r1_thermal"})
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        sensitivity.noise_table(path)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("1.7162157572e-08", "1.7162157572e-0.8", 1),
    lambda text: text.replace("4.4788898957e-07", "nan", 1),
    lambda text: text.rsplit(" ", 2)[0] + "\n",
    lambda text: text.splitlines()[0] + "\n" + text.splitlines()[1] + "\n",
    lambda text: "",
    lambda text: text.replace("frequency", "time", 1),
])
def test_garbled_noise_table_raises(tmp_path, change):
    with pytest.raises(MeasurementError):
        sensitivity.noise_table(rewrite(tmp_path, change=change))


@pytest.mark.parametrize("keep", [
    {"frequency", "onoise_nn1", "onoise_nn1_1overf", "onoise_nn1_id", "onoise_spectrum"},
    {"frequency", "onoise_r1", "onoise_r1_thermal", "onoise_spectrum"},
])
def test_shares_short_of_the_spectrum_raise(tmp_path, keep):
    table = sensitivity.noise_table(rewrite(tmp_path, keep=keep))
    with pytest.raises(MeasurementError, match="do not add up"):
        sensitivity.device_densities(table)


def test_doubled_share_raises():
    table = sensitivity.noise_table(TABLE)
    table["onoise_r1"] = 2 * table["onoise_r1"]
    with pytest.raises(MeasurementError, match="do not add up"):
        sensitivity.device_densities(table)


def test_table_without_element_shares_raises(tmp_path):
    table = sensitivity.noise_table(rewrite(tmp_path, keep={"frequency", "onoise_spectrum"}))
    with pytest.raises(MeasurementError, match="pts_per_summary"):
        sensitivity.device_densities(table)
