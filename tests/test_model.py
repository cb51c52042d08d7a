import importlib.util
import json
import math
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import response
from model.loop import Pins, frequency_step_response, lock_vint, phase_step_response, settling, static_offset
from model.parameters import Band, Parameters
from nasrel import spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
STEP = 2e-12
GOOD_LOG = "failures = 0\ncold_start_n8_us = 9.5\ncold_start_n12_us = 14.25\ncold_start_n16_us = 11.0\n"


def parameters(**changes):
    """Band 0 runs 4 to 6 GHz over the window, so a 5 GHz lock sits at vint = vref."""
    values = dict(corner="tt", fref_hz=312.5e6, vdd_v=0.7, window_v=(0.1, 0.6), vref_v=0.35, vrefp_v=0.35,
                  icode_unit_a=1.5e-6, pcode_unit_a=2e-6, ci_f=1e-12, cp_f=100e-15, reset_width_s=5e-12,
                  gmp_vint_v=[0.1, 0.6], gmp_a_per_v=[1e-4, 1e-4], gmi_vint_v=[0.1, 0.6], gmi_current_a=[0.0, 5e-5],
                  bands=[Band([0.1, 0.6], [4e9, 6e9], 2e13)], pole_vint_v=[0.1, 0.6], pole_hz=[1e9, 1e9],
                  divider_delay_s=0.0,
                  source="test_model")
    values.update(changes)
    return Parameters(**values)


def delay(p):
    return 1 / (2 * math.pi * p.pole(p.vref_v)) / p.period_s


def polynomial_gain(p, a, b, frequencies):
    """|H| from H = N / D, with G multiplied out over z (z - 1)."""
    d = delay(p)
    c0 = b * (1 - d) + a * (0.5 - d)
    c1 = a * (0.5 + d)
    numerator = [c0, b - c0 + c1, -c1]
    denominator = np.polyadd([1, -2, 1, 0], numerator)
    z = np.exp(2j * np.pi * np.asarray(frequencies) / p.fref_hz)
    return np.abs(np.polyval(numerator, z) / np.polyval(denominator, z))


def continuous(a, b, period):
    """-3 dB bandwidth (Hz) and peaking (dB) of the charge-pump loop H(s) = (2 zeta wn s + wn^2) / (s^2 + ...)."""
    wn = math.sqrt(b) / period
    zeta = a / period / (2 * wn)
    k = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(k + math.sqrt(k ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)   # (w / wn)^2 at the peak
    peaking = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
    return bandwidth, peaking


def linear_step(a, b, d, step, cycles, drift=0.0):
    """Comparison errors of the sampled loop, e[k+1] = e[k] - correction + drift, from e[0] = step.

    drift is how much later the divider falls each cycle with no correction: a reference period shorter than the
    ring's divided period by drift."""
    errors, previous, total = [step], 0.0, 0.0
    for _ in range(cycles - 1):
        error = errors[-1]
        correction = b * (1 - d) * error + b * total + a * (0.5 - d) * error + a * (0.5 + d) * previous
        total += error
        previous = error
        errors.append(error - correction + drift)
    return np.array(errors)


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LOOP RESPONSE

def test_bandwidth_and_peaking_of_a_fast_loop():
    p = parameters()
    a, b = 0.36, 0.019
    bandwidth, peaking = response.bandwidth_and_peaking(p, a, b, p.vref_v)

    grid = np.linspace(1e4, p.fref_hz / 2, 1000001)
    gain = 20 * np.log10(polynomial_gain(p, a, b, grid))
    sampled = response.closed_loop(p, a, b, grid[::50000], p.vref_v)
    assert 20 * np.log10(np.abs(sampled)) == pytest.approx(gain[::50000])
    assert bandwidth == pytest.approx(grid[np.flatnonzero(gain < -3.0)[0]], rel=1e-3)
    assert peaking == pytest.approx(gain.max(), abs=0.02)
    assert 1.0 < peaking < 3.0


def test_pole_read_at_vint():
    # a wide loop, so a 200 MHz pole (a quarter of a reference period) adds about 0.2 dB of peaking
    a, b = 0.2, 0.02
    steady = parameters(pole_hz=[2e8, 2e8])
    moving = parameters(pole_hz=[2e8, 1e15])
    assert moving.pole(0.35) == pytest.approx(0.5 * (2e8 + 1e15))
    low = response.bandwidth_and_peaking(moving, a, b, 0.1)
    assert low == pytest.approx(response.bandwidth_and_peaking(steady, a, b, 0.1))
    assert response.bandwidth_and_peaking(moving, a, b, 0.6)[1] < low[1] - 0.1


def test_type_one_bandwidth():
    # The error of a fref / (2 pi) grows about as a, so 0.8 % at a = 0.01.
    p = parameters(pole_hz=[1e15, 1e15])
    a = 0.01
    bandwidth, peaking = response.bandwidth_and_peaking(p, a, 0.0, p.vref_v)
    assert bandwidth == pytest.approx(a * p.fref_hz / (2 * math.pi), rel=0.02)
    assert peaking == 0.0


@pytest.mark.parametrize("a, b", [(0.005, 1.25e-5), (0.01, 2e-5)])   # zeta 0.71 and 1.12
def test_continuous_limit(a, b):
    # The sampled loop departs from H(s) by about the bandwidth over fref, 1 % here.
    p = parameters()
    expected_bandwidth, expected_peaking = continuous(a, b, p.period_s)
    bandwidth, peaking = response.bandwidth_and_peaking(p, a, b, p.vref_v)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)

    doubled = response.bandwidth_and_peaking(p, 2 * a, b, p.vref_v)[0]
    assert doubled > 1.2 * expected_bandwidth


# EDGE-BY-EDGE MODEL

@pytest.mark.parametrize("step", [STEP, -STEP])
def test_phase_step_follows_linear_model(step):
    p = parameters()
    vint = lock_vint(p, 0, 5e9)
    a, b, _ = response.loop_gains(p, 0, vint, 5, 14)
    offsets = phase_step_response(p, Pins(band=0, nsel=4, icode=5, pcode=14), vint, step, 40)
    expected = linear_step(a, b, delay(p), step, 40)
    # 0.2 % of the step, so dropping the pole's delay (1.9 %) is caught
    assert np.abs(np.array(offsets) - expected).max() < 0.002 * abs(step)
    assert abs(offsets[-1]) < 0.05 * abs(step)


@pytest.mark.parametrize("step", [2e-3, -2e-3])
def test_frequency_step_follows_linear_model(step):
    p = parameters()
    vint = lock_vint(p, 0, 5e9)
    a, b, _ = response.loop_gains(p, 0, vint, 5, 14)
    offsets = phase_step_response(p, Pins(band=0, nsel=4, icode=5, pcode=14), vint, 0.0, 3)
    assert np.abs(offsets).max() < 1e-15
    offsets = frequency_step_response(p, Pins(band=0, nsel=4, icode=5, pcode=14), vint, step, 60)
    drift = p.period_s * step / (1 + step)
    expected = linear_step(a, b, delay(p), 0.0, 60, drift)
    peak = np.abs(expected).max()
    assert peak > 2 * abs(drift)
    assert np.abs(np.array(offsets) - expected).max() < 0.01 * peak
    # the integral path takes up a frequency step: no standing phase error
    assert abs(offsets[-1]) < 0.05 * peak


def test_swapped_pump_sign_diverges():
    p = parameters(icode_unit_a=-1.5e-6, pcode_unit_a=-2e-6)
    vint = lock_vint(p, 0, 5e9)
    offsets = phase_step_response(p, Pins(band=0, nsel=4, icode=5, pcode=14), vint, STEP, 12)
    assert offsets[0] == pytest.approx(STEP)
    assert np.all(np.diff(offsets) > 0)
    assert offsets[-1] > 10 * STEP


# LOCK VINT

def test_lock_vint_inside_and_outside_the_band():
    p = parameters(bands=[Band([0.1, 0.6], [4e9, 6e9], 2e13), Band([0.1, 0.35, 0.6], [4.6e9, 5.0e9, 5.2e9], 2e13)])
    assert lock_vint(p, 0, 5.1e9) == pytest.approx(0.375, abs=1e-9)
    assert lock_vint(p, 1, 5.1e9) == pytest.approx(0.475, abs=1e-9)
    assert lock_vint(p, 1, 4.8e9) == pytest.approx(0.225, abs=1e-9)
    assert lock_vint(p, 1, 5.2e9) == pytest.approx(0.6, abs=1e-9)
    for frequency in (4.5e9, 5.3e9):
        with pytest.raises(ValueError, match="band 1"):
            lock_vint(p, 1, frequency)


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    p = parameters(divider_delay_s=35e-12)
    p.save(tmp_path / "parameters.json")
    loaded = Parameters.load(tmp_path / "parameters.json")
    assert loaded == p
    assert isinstance(loaded.window_v, tuple) and isinstance(loaded.bands[0], Band)


def without(name):
    return lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != name})


@pytest.mark.parametrize("damage, error", [
    (lambda text: text[: len(text) // 2], json.JSONDecodeError),
    (without("ci_f"), TypeError),
    (without("bands"), KeyError),
    (lambda text: json.dumps({**json.loads(text), "cz_f": 1e-12}), TypeError),
    (None, FileNotFoundError),
])
def test_damaged_parameters_raise(tmp_path, damage, error):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    if damage:
        path.write_text(damage(path.read_text()))
    else:
        path.unlink()
    with pytest.raises(error):
        Parameters.load(path)


# BANDS IN THE OUTPUT RANGE

def test_every_band_inside_output_range():
    bands = [Band([0.1, 0.6], [5.2e9, 6.0e9], 2e13),     # above 5 GHz
             Band([0.1, 0.6], [2.0e9, 3.0e9], 2e13),     # crosses 2.5 GHz
             Band([0.1, 0.6], [4.5e9, 5.5e9], 2e13),     # crosses 5 GHz
             Band([0.1, 0.6], [1.5e9, 2.2e9], 2e13)]     # below 2.5 GHz
    p = parameters(bands=bands)
    rows = response.every_band(p, {band: (5, 14) for band in range(4)})
    found = [(row["band"], row["end"]) for row in rows]
    assert found == [(1, "low"), (1, "high"), (2, "low"), (2, "high")]
    assert [row["frequency"] for row in rows] == pytest.approx([2.5e9, 3.0e9, 4.5e9, 5.0e9], rel=1e-9)
    assert rows[0]["vint"] == pytest.approx(0.35, abs=1e-9)
    assert rows[3]["vint"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_model_figures_pick_worst_rows(bench, monkeypatch, order):
    rows = [{"band": 0, "end": "low", "frequency": 2.5e9, "bandwidth": 12e6, "peaking": 1.6},
            {"band": 3, "end": "high", "frequency": 4e9, "bandwidth": 14e6, "peaking": 0.9},
            {"band": 7, "end": "high", "frequency": 5e9, "bandwidth": 18e6, "peaking": 1.1}][::order]
    steps = [{"ratio": 8, "band": 0, "vint": 0.3, "offset": 9e-12, "frequency_error": 20e-6},
             {"ratio": 10, "band": 1, "vint": 0.3, "offset": 2e-12, "frequency_error": 1e-6},
             {"ratio": 12, "band": 2, "vint": 0.4, "offset": 14e-12, "frequency_error": -60e-6},
             {"ratio": 14, "band": 3, "vint": 0.3, "offset": 2e-12, "frequency_error": 1e-6},
             {"ratio": 16, "band": 5, "vint": 0.3, "offset": 4e-12, "frequency_error": 45e-6}][::order]
    monkeypatch.setattr(bench.response, "every_band", lambda p, codes: rows)
    monkeypatch.setattr(bench.response, "every_lock_point", lambda p, codes, step, cycles, measured: steps)
    statics = [{"ratio": 8, "band": 0, "vint": 0.3, "offset": -4.5e-12, "drift": 0.01e-12},
               {"ratio": 12, "band": 2, "vint": 0.4, "offset": 3e-12, "drift": -0.02e-12}][::order]
    monkeypatch.setattr(bench.response, "every_static_offset", lambda p, codes, cycles, measured: statics)
    carrying = SimpleNamespace(static_charge_c=[[1e-18] * 3] * 15)
    figures = bench.model_figures(carrying)
    assert figures == pytest.approx({"static_offset_ps": 4.5, "peaking_db": 1.6, "bandwidth_min_mhz": 12.0,
                                     "bandwidth_max_mhz": 18.0, "settle_error_ps": 14.0,
                                     "settle_frequency_ppm": 60.0})

    # a settled offset that still moves, or parameters without the static charge, fail
    moving = [dict(statics[0], drift=0.3e-12)]
    monkeypatch.setattr(bench.response, "every_static_offset", lambda p, codes, cycles, measured: moving)
    with pytest.raises(spice.SimulationError, match="still moves"):
        bench.model_figures(carrying)
    monkeypatch.setattr(bench.response, "every_static_offset", lambda p, codes, cycles, measured: statics)
    with pytest.raises(spice.SimulationError, match="static charge"):
        bench.model_figures(SimpleNamespace(static_charge_c=None))

    # an N that no band reaches is a failure, not a row left out
    monkeypatch.setattr(bench.response, "every_lock_point", lambda p, codes, step, cycles, measured: steps[1:])
    with pytest.raises(spice.SimulationError):
        bench.model_figures(carrying)

    monkeypatch.setattr(bench.response, "every_band", lambda p, codes: [])
    with pytest.raises(spice.SimulationError):
        bench.model_figures(carrying)


# PHASE STEP AT EVERY LOCK POINT

def test_settling_reads_an_open_loop_frequency_error():
    """With both pumps off the ring keeps the 1000 ppm it starts with, and the divider gains 3.2 ps a cycle."""
    p = parameters()
    vint = lock_vint(p, 0, 5e9 * 1.001)
    offset, error = settling(p, Pins(band=0, nsel=4, icode=0, pcode=0), vint, 0.0, 40, 16)
    assert error == pytest.approx(1e-3, rel=1e-6)
    assert offset == pytest.approx(39 * 3.2e-9 * (1 - 1 / 1.001), rel=1e-3)


def test_settling_of_a_locked_loop_and_of_a_step():
    p = parameters()
    pins = Pins(band=0, nsel=4, icode=5, pcode=14)
    offset, error = settling(p, pins, lock_vint(p, 0, 5e9), 0.0, 40, 16)
    assert offset < 0.1e-12 and abs(error) < 1e-6
    late, _ = settling(p, pins, lock_vint(p, 0, 5e9), 150e-12, 12, 4)
    early, _ = settling(p, pins, lock_vint(p, 0, 5e9), 150e-12, 40, 16)
    assert late > early > 0
    with pytest.raises(ValueError):
        settling(p, pins, lock_vint(p, 0, 5e9), 150e-12, 10, 16)


def test_lock_points_take_every_band_that_reaches_each_ratio():
    bands = [Band([0.1, 0.6], [5.2e9, 6.0e9], 2e13),     # above 5 GHz
             Band([0.1, 0.6], [2.0e9, 3.0e9], 2e13),     # N = 8
             Band([0.1, 0.6], [4.5e9, 5.5e9], 2e13),     # N = 16 only: 4.375 GHz is below it
             Band([0.1, 0.6], [2.4e9, 3.2e9], 2e13)]     # N = 8 and 10
    p = parameters(bands=bands)
    found = [(ratio, band) for ratio, band, _ in response.lock_points(p)]
    assert found == [(8, 1), (8, 3), (10, 3), (16, 2)]
    for ratio, band, vint in response.lock_points(p):
        assert p.frequency(band, vint, p.vrefp_v) == pytest.approx(ratio * 312.5e6, rel=1e-9)


# COLD-START FIGURES

def test_measures_of_short_logs():
    assert spice.measures("lock_us = 1.5e-3") == {"lock_us": 1.5e-3}
    assert spice.measures("Lock_US = 2\n  lock_us = -3E1 \n") == {"lock_us": -30.0}
    for garbled in ("lock_us = nan", "lock_us = 12 us", "lock_us = 1e", "lock_us: 4"):
        assert spice.measures(garbled) == {}


def run_cold_start(bench, monkeypatch, tmp_path, log, returncode=0):
    def logic_run(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout=log, stderr="")

    monkeypatch.setattr(bench.subprocess, "run", logic_run)
    return bench.cold_start(SimpleNamespace(folder=tmp_path), parameters())


@pytest.mark.parametrize("times", [(9.5, 14.25, 11.0), (16.75, 9.5, 14.25), (11.0, 9.5, 16.75)])
def test_cold_start_takes_slowest_lock(bench, monkeypatch, tmp_path, times):
    log = "failures = 0\n" + "".join(f"cold_start_n{n}_us = {t}\n" for n, t in zip((8, 12, 16), times))
    assert run_cold_start(bench, monkeypatch, tmp_path, log) == max(times)
    assert Parameters.load(tmp_path / "cold_start" / "parameters.json") == parameters()


@pytest.mark.parametrize("log, returncode", [
    (GOOD_LOG.replace("cold_start_n16_us = 11.0\n", ""), 0),
    (GOOD_LOG.replace("11.0", "nan"), 0),
    (GOOD_LOG.replace("11.0", "11 us"), 0),
    (GOOD_LOG.replace("failures = 0\n", ""), 0),
    (GOOD_LOG.replace("failures = 0", "failures = 1"), 0),
    (GOOD_LOG, 1),
])
def test_cold_start_fails_on_bad_log(bench, monkeypatch, tmp_path, log, returncode):
    with pytest.raises(spice.SimulationError):
        run_cold_start(bench, monkeypatch, tmp_path, log, returncode)


def test_cold_start_fails_on_malformed_number(bench, monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        run_cold_start(bench, monkeypatch, tmp_path, GOOD_LOG.replace("11.0", "1.2.3"))


# STATIC CHARGE

def test_static_charge_interpolates_over_vint_per_code():
    p = parameters(static_vint_v=[0.1, 0.35, 0.6], static_charge_c=[[10e-18, 20e-18, 40e-18]] + [[0.0] * 3] * 14)
    assert p.static_charge(1, 0.225) == pytest.approx(15e-18, abs=1e-22)
    assert p.static_charge(1, 0.5) == pytest.approx(32e-18, abs=1e-22)
    assert p.static_charge(2, 0.5) == 0.0
    assert p.static_charge(0, 0.5) == 0.0
    with pytest.raises(ValueError):
        p.static_charge(16, 0.35)


@pytest.mark.parametrize("charge", [20e-18, -8e-18])
def test_static_offset_is_the_charge_over_the_integral_current(charge):
    """A fixed charge a comparison settles where the dn pulse outlasts up by charge / current, so the divider
    leads for a positive charge."""
    icode = 2
    p = parameters(static_vint_v=[0.1, 0.6], static_charge_c=[[charge] * 2] * 15)
    pins = Pins(band=0, nsel=4, icode=icode, pcode=14)
    offset, drift = static_offset(p, pins, lock_vint(p, 0, 5e9), 600, 16)
    assert offset == pytest.approx(-charge / (icode * p.icode_unit_a), rel=0.02)
    assert abs(drift) < 0.01e-12

    # the same run without the charge stays in lock
    plain = parameters()
    offset, _ = static_offset(plain, pins, lock_vint(plain, 0, 5e9), 600, 16)
    assert abs(offset) < 0.01e-12
