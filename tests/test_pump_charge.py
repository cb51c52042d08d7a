import numpy as np
import pytest

from nasrel.measure import cycle_charges, settled_charge
from nasrel.waveform import MeasurementError

PERIOD = 3.2e-9
UNIT = 2.5e-6           # A, integral current of a small code


# SYNTHETIC PUMP CURRENT

def pulse(time, start, width, rise=4e-12):
    """Unit pulse with linear edges, whose area is exactly its width."""
    on = np.clip((time - start + rise / 2) / rise, 0.0, 1.0)
    off = np.clip((time - start - width + rise / 2) / rise, 0.0, 1.0)
    return on - off


def pump_current(cycles=4, up=60e-12, dn=52e-12, leakage=1e-9, step=1e-12):
    """Up and dn pulses a quarter period into every cycle, with a steady leakage; the known charge a cycle."""
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    current = np.full_like(time, leakage)
    for cycle in range(cycles):
        edge = (cycle + 0.25) * PERIOD
        current += UNIT * pulse(time, edge, up) - UNIT * pulse(time, edge + 2e-12, dn)
    return time, current, UNIT * (up - dn) + leakage * PERIOD


def test_known_charge_per_cycle():
    time, current, expected = pump_current()
    charges = cycle_charges(time, current, PERIOD, 0.0, 4)
    assert expected == pytest.approx(20.0e-18 + 3.2e-18, abs=1e-21)
    assert charges == pytest.approx([expected] * 4, rel=1e-3, abs=0)


def test_doubled_current_doubles_the_charge():
    time, current, expected = pump_current()
    charges = cycle_charges(time, 2 * current, PERIOD, 0.0, 4)
    assert charges[-1] == pytest.approx(2 * expected, rel=1e-3, abs=0)
    assert charges[-1] != pytest.approx(expected, rel=0.2, abs=0)


def test_swapped_pulses_swap_the_sign():
    time, current, _ = pump_current(up=52e-12, dn=60e-12, leakage=0.0)
    charges = cycle_charges(time, current, PERIOD, 0.0, 4)
    assert charges[-1] == pytest.approx(-20e-18, rel=1e-3, abs=0)


def test_window_off_the_pulses_keeps_the_charge():
    time, current, expected = pump_current(cycles=5)
    charges = cycle_charges(time, current, PERIOD, 0.6 * PERIOD, 4)
    assert charges == pytest.approx([expected] * 4, rel=1e-3, abs=0)


def test_settled_charge_mean_of_the_last_two():
    assert settled_charge([40e-18, 21e-18, 20e-18], 2e-18) == pytest.approx(20.5e-18, abs=1e-21)


def test_settled_charge_refuses_a_moving_charge():
    with pytest.raises(MeasurementError, match="still moves"):
        settled_charge([20e-18, 30e-18], 2e-18)
    with pytest.raises(MeasurementError, match="still moves"):
        settled_charge([30e-18, 20e-18], 2e-18)


def test_settled_charge_needs_two_cycles():
    with pytest.raises(MeasurementError):
        settled_charge([20e-18], 2e-18)


@pytest.mark.parametrize("case", ["empty", "short", "nan", "unsorted", "beyond", "shape", "sparse"])
def test_bad_records_fail(case):
    time, current, _ = pump_current()
    start, cycles = 0.0, 4
    if case == "empty":
        time, current = np.array([]), np.array([])
    elif case == "short":
        time, current = time[:1], current[:1]
    elif case == "nan":
        current[len(current) // 2] = np.nan
    elif case == "unsorted":
        time[[10, 11]] = time[[11, 10]]
    elif case == "beyond":
        cycles = 5
    elif case == "shape":
        current = current[:-1]
    elif case == "sparse":
        time, current = time[::400], current[::400]
    with pytest.raises(MeasurementError):
        cycle_charges(time, current, PERIOD, start, cycles)


def test_shunt_line_is_found_once_in_the_static_deck():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import blocks
    text = (blocks.BENCHES / "static_charge.sp").read_text()
    stripped, count = blocks.SHUNT_LINE.subn("", text)
    assert count == 1
    assert "rshunt" not in stripped.lower().replace("* ", "")
    assert blocks.SHUNT_LINE.subn("", "* deck\n.options method=trap rshunt=1e9\n.end\n")[1] == 1
    assert blocks.SHUNT_LINE.subn("", "* deck\n.option method=trap\n.end\n")[1] == 0
