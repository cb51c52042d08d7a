import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model.parameters import Band, Parameters
from nasrel import spice
from nasrel.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).resolve().parents[1] / "benches" / "mismatch.py"
GRID = np.arange(0.19, 0.46 + 1e-9, 0.0025)   # the transconductor deck's vint sweep at tt


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("mismatch_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def curved(vint):
    """A transconductor current like the tt one: 0.19 to 0.54 mA over the sweep, gm rising with vint."""
    return 0.188e-3 + 1.27e-3 * (vint - 0.19) + 0.6e-3 * (vint - 0.19) ** 2


def shifted(vint, current, shift):
    """A sampled curve moved by shift along vint, its first points carried on by its first slope."""
    slope = (current[1] - current[0]) / (vint[1] - vint[0])
    return np.where(vint - shift < vint[0], current[0] + slope * (vint - shift - vint[0]),
                    np.interp(vint - shift, vint, current))


def pumps(bench, scale=1.0, difference=0.0):
    """Pump deck currents at every code pair: code times 1 uA (integral) and 5 uA (proportional), with the
    integral up above dn by `difference` times the code."""
    runs = {}
    for icode, pcode in bench.PUMP_CODES:
        runs[(icode, pcode)] = {
            "integral_up": scale * icode * 1e-6 + 0.5 * difference * icode,
            "integral_dn": scale * icode * 1e-6 - 0.5 * difference * icode,
            "proportional_up": scale * pcode * 5e-6,
            "proportional_dn": scale * pcode * 5e-6,
        }
    return runs


def static_runs(charges):
    """Static charge deck results keyed (point, icode), from {icode: [bottom, centre, top]} in coulombs."""
    return {(point, code): {"charge": charge, "analysis": 40.0, "folder": None}
            for code, row in charges.items() for point, charge in enumerate(row)}


def table(charges):
    """A static charge table (a row a code from 1 to 15) from {icode: [bottom, centre, top]}."""
    return [charges.get(code) for code in range(1, 16)]


# SIGMAS

def test_relative_sigma_is_the_sample_sigma_over_the_mean(bench):
    # population sigma would read 40.8%
    assert bench.relative_sigma_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0, rel=1e-12)
    assert bench.relative_sigma_pct([0.9e-6, 1.1e-6]) == pytest.approx(100 * math.sqrt(0.02), rel=1e-12)


def test_sigma_of_signed_values(bench):
    assert bench.sigma([-1.0, 1.0]) == pytest.approx(math.sqrt(2), rel=1e-12)
    assert bench.sigma([3.0, 3.0, 3.0]) == 0.0


def test_difference_sign(bench):
    assert bench.difference_pct(1.1e-6, 0.9e-6) == pytest.approx(20.0)
    assert bench.difference_pct(0.9e-6, 1.1e-6) == pytest.approx(-20.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, 0.0], [2.0, -1.0]])
def test_relative_sigma_refuses_bad_values(bench, values):
    with pytest.raises(MeasurementError):
        bench.relative_sigma_pct(values)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("inf")]])
def test_sigma_refuses_bad_values(bench, values):
    with pytest.raises(MeasurementError):
        bench.sigma(values)


@pytest.mark.parametrize("up, dn", [(0.0, 1e-6), (1e-6, -1e-9), (float("nan"), 1e-6)])
def test_difference_refuses_a_dead_pump(bench, up, dn):
    with pytest.raises(MeasurementError):
        bench.difference_pct(up, dn)


# WORST OVER THE SEEDS

@pytest.mark.parametrize("order", [1, -1])
def test_extreme_over_seeds_in_both_orders(bench, order):
    figures = dict(list({3: {"bandwidth": 12.0}, 7: {"bandwidth": 4.5}, 9: {"bandwidth": 21.0}}.items())[::order])
    assert bench.extreme(figures, "bandwidth") == (21.0, 9)
    assert bench.extreme(figures, "bandwidth", lowest=True) == (4.5, 7)


@pytest.mark.parametrize("figures", [{}, {1: {"other": 1.0}}, {1: {"bandwidth": 3.0}, 2: {"bandwidth": float("nan")}}])
def test_extreme_refuses_missing_figures(bench, figures):
    with pytest.raises(MeasurementError):
        bench.extreme(figures, "bandwidth")


# BAND TABLE THROUGH THE SEED'S TRANSCONDUCTOR

BAND = Band(vint_v=[0.2, 0.325, 0.45], frequency_hz=[3.0e9, 3.6e9, 4.3e9], kico_hz_per_a=3.8e12)
GM = 1.3e-3     # A/V of the straight test curve


def straight(vint):
    return 0.19e-3 + GM * (vint - 0.19)


@pytest.mark.parametrize("shift", [0.0071, -0.0081])
def test_shifted_curve_moves_the_table_by_the_shift(bench, shift):
    """A seed curve that is the nominal one shifted by `shift` along vint needs `shift` more vint for the same
    current. The sweep's ends are added at the nominal table's frequency for their current."""
    moved = bench.remap_band(BAND, GRID, straight(GRID), GRID, straight(GRID - shift))
    assert moved.vint_v == pytest.approx([0.19] + [v + shift for v in BAND.vint_v] + [0.46], abs=1e-12)
    assert moved.frequency_hz[1:4] == pytest.approx(BAND.frequency_hz, rel=1e-12)
    # both ends lie beyond the table, so the band's gain carries them: 0.19 V gives the current of 0.19 - shift
    assert moved.frequency_hz[0] == pytest.approx(3.0e9 - 3.8e12 * GM * (0.2 - 0.19 + shift), rel=1e-12)
    assert moved.frequency_hz[-1] == pytest.approx(4.3e9 + 3.8e12 * GM * (0.46 - shift - 0.45), rel=1e-12)
    assert moved.kico_hz_per_a == BAND.kico_hz_per_a


@pytest.mark.parametrize("steps", [3, -2])
def test_curved_shift_by_whole_sweep_steps(bench, steps):
    shift = 0.0025 * steps
    moved = bench.remap_band(BAND, GRID, curved(GRID), GRID, curved(GRID - shift))
    assert moved.vint_v[1:4] == pytest.approx([v + shift for v in BAND.vint_v], abs=1e-9)
    assert moved.frequency_hz[1:4] == pytest.approx(BAND.frequency_hz, rel=1e-12)


def test_point_beyond_the_sweep_gives_way_to_the_end(bench):
    """Shifted by 30 mV, the top point would need 0.48 V. The sweep's top, 0.46 V, gives the current of 0.43 V,
    inside the nominal table between its middle and top points."""
    moved = bench.remap_band(BAND, GRID, straight(GRID), GRID, straight(GRID - 0.03))
    assert moved.vint_v == pytest.approx([0.19, 0.23, 0.355, 0.46], abs=1e-12)
    assert moved.frequency_hz[-1] == pytest.approx(3.6e9 + 0.7e9 * (0.43 - 0.325) / 0.125, rel=1e-12)
    assert moved.frequency_hz[0] == pytest.approx(3.0e9 - 3.8e12 * GM * 0.04, rel=1e-12)


def test_model_frequency_follows_the_shift(bench):
    """The model's ring frequency at vint + shift with the seed's table is the nominal one at vint."""
    shift = 0.006
    nominal = Parameters.load(CASES / "model_tt.json")
    vint = np.asarray(nominal.gmi_vint_v)
    current = np.asarray(nominal.gmi_current_a)
    seed = bench.remap_band(nominal.bands[3], vint, current, vint, shifted(vint, current, shift))
    moved = dataclasses.replace(nominal, bands=[nominal.bands[0]] * 3 + [seed])
    for point in (0.21, 0.3, 0.44):
        assert moved.frequency(3, point + shift, nominal.vrefp_v) == pytest.approx(
            nominal.frequency(3, point, nominal.vrefp_v), rel=2e-3)


def test_stronger_seed_needs_less_vint(bench):
    """A seed with 10% more gm reaches the centre's current at the centre and the others nearer to it."""
    nominal = 0.2e-3 + 1.3e-3 * (GRID - 0.325)
    seed = 0.2e-3 + 1.43e-3 * (GRID - 0.325)
    moved = bench.remap_band(BAND, GRID, nominal, GRID, seed)
    assert moved.vint_v[1:4] == pytest.approx([0.325 - 0.125 / 1.1, 0.325, 0.325 + 0.125 / 1.1], abs=1e-12)


def test_same_curve_keeps_the_table(bench):
    moved = bench.remap_band(BAND, GRID, curved(GRID), GRID, curved(GRID))
    assert moved.vint_v[1:4] == pytest.approx(BAND.vint_v, abs=1e-12)
    assert moved.frequency_hz[1:4] == pytest.approx(BAND.frequency_hz, rel=1e-12)


def test_empty_band_stays_empty(bench):
    empty = Band(vint_v=[], frequency_hz=[], kico_hz_per_a=0.0)
    assert bench.remap_band(empty, GRID, curved(GRID), GRID, curved(GRID)) == empty


def test_remap_refuses_bad_curves(bench):
    good = curved(GRID)
    bent = good.copy()
    bent[50] = bent[48]
    with pytest.raises(MeasurementError, match="does not rise"):
        bench.remap_band(BAND, GRID, good, GRID, bent)
    with pytest.raises(MeasurementError, match="does not rise"):
        bench.remap_band(BAND, GRID, good, GRID, good[::-1])
    with pytest.raises(MeasurementError, match="does not rise"):
        bench.remap_band(BAND, GRID, bent, GRID, good)
    with pytest.raises(MeasurementError):
        bench.remap_band(BAND, GRID, good, [], [])
    with pytest.raises(MeasurementError):
        bench.remap_band(BAND, GRID, good, GRID, good[:-1])
    with pytest.raises(MeasurementError, match="NaN"):
        bench.remap_band(BAND, GRID, good, GRID, np.where(GRID > 0.3, np.nan, good))
    with pytest.raises(MeasurementError, match="beyond"):
        bench.remap_band(BAND, GRID[10:], good[10:], GRID, good)


# STATIC CHARGE

def test_static_table_from_the_runs(bench):
    runs = static_runs({1: [-327e-18, -360e-18, -394e-18], 2: [-300e-18, -310e-18, -320e-18]})
    charges = bench.static_table(runs, "seed 3", codes=[1, 2])
    assert charges[0] == [-327e-18, -360e-18, -394e-18]
    assert charges[1] == [-300e-18, -310e-18, -320e-18]
    assert charges[2:] == [None] * 13
    assert len(charges) == 15


def test_static_table_at_the_codes_in_use(bench):
    runs = static_runs({code: [code * 1e-18] * 3 for code in bench.INTEGRAL_CODES})
    charges = bench.static_table(runs, "seed 1")
    assert [code for code, row in enumerate(charges, start=1) if row is not None] == bench.INTEGRAL_CODES


@pytest.mark.parametrize("point, code", [(0, 1), (1, 2), (2, 2)])
def test_static_table_refuses_a_missing_run(bench, point, code):
    runs = static_runs({1: [1e-18] * 3, 2: [2e-18] * 3})
    del runs[(point, code)]
    with pytest.raises(MeasurementError, match=f"seed 4: no static charge run at the window "
                                                f"{bench.STATIC_POINTS[point]}, icode {code}"):
        bench.static_table(runs, "seed 4", codes=[1, 2])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "-3.3e-18 C", [1e-18]])
def test_static_table_refuses_a_garbled_charge(bench, value):
    runs = static_runs({1: [1e-18] * 3, 2: [2e-18] * 3})
    runs[(1, 2)]["charge"] = value
    with pytest.raises(MeasurementError, match="centre, icode 2"):
        bench.static_table(runs, "seed 2", codes=[1, 2])
    del runs[(1, 2)]["charge"]
    with pytest.raises(MeasurementError, match="centre, icode 2"):
        bench.static_table(runs, "seed 2", codes=[1, 2])


def test_static_vints_take_the_seed_vref(bench):
    assert bench.static_vints((0.2, 0.45), {"vref": 0.331}) == [0.2, 0.331, 0.45]
    for vref in (0.2, 0.19, 0.47, float("nan")):
        with pytest.raises(MeasurementError, match="outside the window"):
            bench.static_vints((0.2, 0.45), {"vref": vref})


NOMINAL_STATIC = table({1: [-9.5e-18, -3.3e-18, -1.4e-18], 2: [-4.6e-18, 5.6e-18, 13.2e-18]})


def test_static_spread_known_answers(bench):
    # bottom at icode 1: 100, 200 and 300 aC give a sample sigma of 100 aC (81.6 aC with n)
    tables = {1: table({1: [100e-18, 10e-18, 0.0], 2: [1e-18, 0.0, 0.0]}),
              2: table({1: [200e-18, -10e-18, 0.0], 2: [-1e-18, 0.0, 0.0]}),
              3: table({1: [300e-18, 0.0, 0.0], 2: [0.0, 0.0, 0.0]})}
    spread = bench.static_spread(NOMINAL_STATIC, tables, codes=[1, 2])
    assert set(spread) == {(code, point) for code in (1, 2) for point in range(3)}
    assert spread[(1, 0)]["sigma"] == pytest.approx(100e-18, rel=1e-12)
    assert spread[(1, 0)]["nominal"] == -9.5e-18
    assert spread[(1, 0)]["bound"] == pytest.approx(9.5e-18 + 300e-18, rel=1e-12)
    assert spread[(1, 1)]["sigma"] == pytest.approx(10e-18, rel=1e-12)
    assert spread[(1, 1)]["bound"] == pytest.approx(3.3e-18 + 30e-18, rel=1e-12)
    assert spread[(2, 0)]["sigma"] == pytest.approx(1e-18, rel=1e-12)
    assert spread[(2, 0)]["bound"] == pytest.approx(4.6e-18 + 3e-18, rel=1e-12)
    # seeds that agree leave the nominal's magnitude alone
    assert spread[(2, 2)]["sigma"] == 0.0
    assert spread[(2, 2)]["bound"] == pytest.approx(13.2e-18, rel=1e-12)


def test_static_spread_takes_the_nominal_magnitude(bench):
    tables = {seed: table({1: [charge] * 3}) for seed, charge in ((1, -1e-18), (2, 1e-18))}
    for sign in (1, -1):
        nominal = table({1: [sign * 5e-18] * 3})
        spread = bench.static_spread(nominal, tables, codes=[1])
        assert spread[(1, 1)]["bound"] == pytest.approx(5e-18 + 3 * math.sqrt(2) * 1e-18, rel=1e-12)


UNEQUAL_SEEDS = {4: table({1: [-394e-18, -360e-18, -327e-18], 2: [-200e-18, -180e-18, -150e-18]}),
                 9: table({1: [510e-18, 480e-18, 450e-18], 2: [260e-18, 250e-18, 240e-18]}),
                 12: table({1: [20e-18, -724e-18, 5e-18], 2: [10e-18, -360e-18, 0.0]}),
                 15: table({1: [-3e-18, 2e-18, 1e-18], 2: [0.0, 1e-18, 2e-18]})}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_static_charge_in_both_orders(bench, order):
    tables = dict(list(UNEQUAL_SEEDS.items())[::order])
    spread = bench.static_spread(NOMINAL_STATIC, tables, codes=[1, 2])
    code, point = bench.worst_static(dict(list(spread.items())[::order]))
    assert (code, point) == (1, 1)
    centre = [-360e-18, 480e-18, -724e-18, 2e-18]
    assert spread[(1, 1)]["sigma"] == pytest.approx(np.std(centre, ddof=1), rel=1e-12)
    assert spread[(1, 1)]["bound"] == pytest.approx(3.3e-18 + 3 * np.std(centre, ddof=1), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_static_charge_tie_goes_to_the_lowest_code(bench, order):
    rows = {(2, 0): {"nominal": 1e-18, "sigma": 1e-18, "bound": 4e-18},
            (1, 2): {"nominal": -4e-18, "sigma": 0.0, "bound": 4e-18},
            (1, 0): {"nominal": 0.0, "sigma": 1e-18, "bound": 3e-18}}
    assert bench.worst_static(dict(list(rows.items())[::order])) == (1, 2)


def test_worst_static_charge_refuses_nothing_and_nan(bench):
    with pytest.raises(MeasurementError):
        bench.worst_static({})
    with pytest.raises(MeasurementError):
        bench.worst_static({(1, 0): {"nominal": 0.0, "sigma": float("nan"), "bound": float("nan")}})


def test_static_spread_refuses_a_missing_seed_row(bench):
    tables = dict(UNEQUAL_SEEDS)
    tables[9] = table({1: [510e-18, 480e-18, 450e-18]})
    with pytest.raises(MeasurementError, match="seed 9 has no static charge row at icode 2"):
        bench.static_spread(NOMINAL_STATIC, tables, codes=[1, 2])
    tables[9] = table({1: [510e-18, 480e-18], 2: [0.0] * 3})
    with pytest.raises(MeasurementError, match="seed 9 has no static charge row at icode 1"):
        bench.static_spread(NOMINAL_STATIC, tables, codes=[1, 2])
    with pytest.raises(MeasurementError):
        bench.static_spread(NOMINAL_STATIC, {}, codes=[1, 2])
    with pytest.raises(MeasurementError):
        bench.static_spread(NOMINAL_STATIC, {4: UNEQUAL_SEEDS[4]}, codes=[1, 2])


def test_static_spread_refuses_nan_and_a_missing_nominal(bench):
    tables = dict(UNEQUAL_SEEDS)
    tables[12] = table({1: [20e-18, float("nan"), 5e-18], 2: [0.0] * 3})
    with pytest.raises(MeasurementError, match="seed 12 at the window centre, icode 1"):
        bench.static_spread(NOMINAL_STATIC, tables, codes=[1, 2])
    with pytest.raises(MeasurementError, match="nominal blocks give no static charge row at icode 2"):
        bench.static_spread(table({1: [0.0] * 3}), UNEQUAL_SEEDS, codes=[1, 2])
    with pytest.raises(MeasurementError, match="nominal at the window top, icode 1"):
        bench.static_spread(table({1: [0.0, 0.0, float("nan")], 2: [0.0] * 3}), UNEQUAL_SEEDS, codes=[1, 2])


def test_shunt_option_in_a_deck(bench):
    assert bench.shunt_option("* deck\n.option method=trap\n.option rshunt=1e9\n.tran 1p 8n\n") == "1e9"
    assert bench.shunt_option(".OPTIONS gmin=1e-15 RSHUNT = 2e10\n") == "2e10"
    assert bench.shunt_option("* .option rshunt=1e9 was taken out\n.option method=trap\n") is None


# SEED RUNS

def fake_runs(bench, monkeypatch, calls, fail=None):
    """blocks' runs replaced by recorders; `fail` names a static charge run (point, icode) that fails."""
    def static_charge(corner, bias, vint, vprop, icode, cycles):
        assert cycles == bench.SEED_STATIC_CYCLES
        calls.append((corner, bias["seed"], round(vint, 6), vprop, icode))
        if fail is not None and (round(vint, 6), icode) == fail:
            raise spice.SimulationError(f"static charge at vint {vint:.4f} V, icode {icode}: the charge still moves")
        return {"charge": -1e-15 * vint - 1e-18 * icode, "analysis": 45.0, "folder": None}

    monkeypatch.setattr(bench.blocks, "settle_bias", lambda corner: {"seed": corner, "analysis": 5.0})
    monkeypatch.setattr(bench.blocks, "transconductor",
                        lambda corner, vints: {"vref": 0.331, "vrefp": 0.329, "analysis": 10.0})
    monkeypatch.setattr(bench.blocks, "pump_currents",
                        lambda corner, bias, icode, pcode, cycles: {"currents": {}, "analysis": 30.0})
    monkeypatch.setattr(bench.blocks, "static_charge", static_charge)


def test_seed_tasks_run_the_seed_static_charge(bench, monkeypatch):
    calls = []
    fake_runs(bench, monkeypatch, calls)
    vints = [0.2, 0.2625, 0.325, 0.3875, 0.45]
    tasks = bench.seed_tasks("corner of seed 7", 7, vints)
    results = bench.blocks.schedule(tasks, 2)
    expected = {("corner of seed 7", "corner of seed 7", vint, 0.329, code)
                for vint in (0.2, 0.331, 0.45) for code in bench.INTEGRAL_CODES}
    assert set(calls) == expected and len(calls) == len(expected)
    for code in bench.INTEGRAL_CODES:
        for point, vint in enumerate((0.2, 0.331, 0.45)):
            assert results[(7, "static", point, code)]["charge"] == pytest.approx(-1e-15 * vint - 1e-18 * code)
    assert bench.task_seconds(results, [7]) == {"bias": 5.0, "transconductor": 10.0,
                                                "pumps": 30.0 * len(bench.PUMP_CODES),
                                                "static charge": 45.0 * 3 * len(bench.INTEGRAL_CODES)}


def test_a_failed_static_charge_run_fails_the_seeds(bench, monkeypatch):
    fake_runs(bench, monkeypatch, [], fail=(0.45, bench.INTEGRAL_CODES[-1]))
    tasks = bench.seed_tasks("corner of seed 2", 2, [0.2, 0.325, 0.45])
    with pytest.raises(spice.SimulationError, match="seed 2: static charge at vint 0.4500 V, icode 2: the charge "
                                                    "still moves"):
        bench.blocks.schedule(tasks, 2)


def test_a_seed_outside_the_window_fails_by_name(bench, monkeypatch):
    fake_runs(bench, monkeypatch, [])
    monkeypatch.setattr(bench.blocks, "transconductor",
                        lambda corner, vints: {"vref": 0.47, "vrefp": 0.47, "analysis": 10.0})
    tasks = bench.seed_tasks("corner of seed 11", 11, [0.2, 0.325, 0.45])
    with pytest.raises(MeasurementError, match="seed 11: vref 0.47 V lies outside the window"):
        bench.blocks.schedule(tasks, 2)


# PUMP UNITS AND SEED PARAMETERS

def test_pump_units_from_the_unit_codes(bench):
    runs = pumps(bench, difference=0.2e-6)
    units = bench.pump_units(runs[bench.UNIT_CODES])
    assert units["integral"] == pytest.approx(1e-6, rel=1e-12)
    assert units["proportional"] == pytest.approx(5e-6, rel=1e-12)


def test_seed_parameters(bench):
    nominal = Parameters.load(CASES / "model_tt.json")
    vint = np.asarray(nominal.gmi_vint_v)
    current = np.asarray(nominal.gmi_current_a)
    step = vint[1] - vint[0]
    gm = {"vint": vint, "current": shifted(vint, current, 2 * step), "gmp": [4e-4] * 5, "vref": 0.33,
          "vrefp": 0.331}
    charges = {code: [(-394 + code) * 1e-18, (-360 + code) * 1e-18, (-327 + code) * 1e-18]
               for code in bench.INTEGRAL_CODES}
    seed = bench.seed_parameters(nominal, pumps(bench, scale=1.5, difference=0.1e-6), gm,
                                 static_runs(charges), 5)
    assert seed.icode_unit_a == pytest.approx(1.5e-6, rel=1e-12)
    assert seed.pcode_unit_a == pytest.approx(7.5e-6, rel=1e-12)
    assert (seed.vref_v, seed.vrefp_v, seed.gmp_a_per_v) == (0.33, 0.331, [4e-4] * 5)
    for band, moved in zip(nominal.bands, seed.bands):
        assert moved.vint_v[1:-1] == pytest.approx([v + 2 * step for v in band.vint_v], abs=1e-9)

    # the seed's own runs, at the window ends and its own vref, with nothing of the nominal table
    assert seed.static_vint_v == [nominal.window_v[0], 0.33, nominal.window_v[1]]
    assert seed.static_charge_c == table(charges)
    assert seed.static_charge(1, 0.33) == pytest.approx(-359e-18, abs=1e-24)
    assert nominal.static_charge(1, 0.33) == pytest.approx(-3.3e-18, abs=0.1e-18)
    assert nominal.icode_unit_a != seed.icode_unit_a   # the nominal is left as it was
    assert nominal.static_charge_c[0][1] == pytest.approx(-3.36e-18, abs=0.01e-18)


def test_seed_parameters_refuse_a_seed_without_static_charge(bench):
    nominal = Parameters.load(CASES / "model_tt.json")
    gm = {"vint": nominal.gmi_vint_v, "current": nominal.gmi_current_a, "gmp": [4e-4] * 5, "vref": 0.33,
          "vrefp": 0.33}
    runs = static_runs({code: [0.0] * 3 for code in bench.INTEGRAL_CODES})
    del runs[(2, bench.INTEGRAL_CODES[0])]
    with pytest.raises(MeasurementError, match="seed 6: no static charge run at the window top"):
        bench.seed_parameters(nominal, pumps(bench), gm, runs, 6)
    runs = static_runs({code: [0.0] * 3 for code in bench.INTEGRAL_CODES})
    runs[(0, bench.INTEGRAL_CODES[-1])]["charge"] = float("nan")
    with pytest.raises(MeasurementError, match="seed 6 at the window bottom"):
        bench.seed_parameters(nominal, pumps(bench), gm, runs, 6)


@pytest.mark.parametrize("source", ["integral_dn", "proportional_up"])
def test_seed_parameters_refuse_a_seed_without_current(bench, source):
    nominal = Parameters.load(CASES / "model_tt.json")
    gm = {"vint": nominal.gmi_vint_v, "current": nominal.gmi_current_a, "gmp": [4e-4] * 5, "vref": 0.33,
          "vrefp": 0.33}
    static = static_runs({code: [0.0] * 3 for code in bench.INTEGRAL_CODES})
    dead = pumps(bench)
    dead[bench.SMALLEST_CODES][source] = 0.0
    with pytest.raises(MeasurementError, match="gave 0.0"):
        bench.seed_parameters(nominal, dead, gm, static, 1)
    missing = pumps(bench)
    del missing[bench.UNIT_CODES]
    with pytest.raises(MeasurementError, match="no pump run"):
        bench.seed_parameters(nominal, missing, gm, static, 1)


# MODEL FIGURES

@pytest.mark.parametrize("order", [1, -1])
def test_model_figures_pick_worst_rows(bench, monkeypatch, order):
    rows = [{"band": 0, "end": "low", "bandwidth": 3.5e6, "peaking": 0.4},
            {"band": 3, "end": "high", "bandwidth": 14e6, "peaking": 2.1},
            {"band": 4, "end": "high", "bandwidth": 26e6, "peaking": 1.1}][::order]
    steps = [{"ratio": ratio, "band": 0, "offset": offset} for ratio, offset in
             zip((8, 10, 12, 14, 16), (9e-12, 31e-12, 2e-12, 4e-12, 5e-12))][::order]
    statics = [{"ratio": 8, "band": 0, "offset": -24e-12, "drift": 0.01e-12},
               {"ratio": 12, "band": 2, "offset": 13e-12, "drift": -0.02e-12}][::order]
    monkeypatch.setattr(bench.response, "every_band", lambda p, codes: rows)
    monkeypatch.setattr(bench.response, "every_lock_point", lambda p, codes, step, cycles, measured: steps)
    monkeypatch.setattr(bench.response, "every_static_offset", lambda p, codes, cycles, measured: statics)
    figures, where = bench.model_figures(None)
    assert figures == pytest.approx({"bandwidth_min_mhz": 3.5, "bandwidth_max_mhz": 26.0, "peaking_db": 2.1,
                                     "settle_error_ps": 31.0, "static_offset_ps": 24.0})
    assert where["bandwidth_min_mhz"] == "band 0 low"
    assert where["settle_error_ps"] == "N = 10 band 0"
    assert where["static_offset_ps"] == "N = 8 band 0"

    # a static offset that still moves is left unmeasured, never taken as it stands
    moving = [dict(statics[0], drift=0.3e-12)] + statics[1:]
    monkeypatch.setattr(bench.response, "every_static_offset", lambda p, codes, cycles, measured: moving)
    figures, where = bench.model_figures(None)
    assert figures["static_offset_ps"] is None
    assert "still moves" in where["static_offset_ps"]

    # an N that no band reaches, or no band in the range, fails
    monkeypatch.setattr(bench.response, "every_lock_point", lambda p, codes, step, cycles, measured: steps[1:])
    with pytest.raises(spice.SimulationError):
        bench.model_figures(None)
    monkeypatch.setattr(bench.response, "every_band", lambda p, codes: [])
    with pytest.raises(spice.SimulationError):
        bench.model_figures(None)


def test_model_errors_fail_the_bench(bench, monkeypatch):
    def refuse(p, codes):
        raise ValueError("band 2 does not reach 3.7500 GHz in the window")
    monkeypatch.setattr(bench.response, "every_band", refuse)
    with pytest.raises(spice.SimulationError, match="band 2"):
        bench.model_figures(None)
