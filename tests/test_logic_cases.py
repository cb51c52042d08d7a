import sys
from pathlib import Path

import pytest

from model.parameters import Band, Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from cases import beyond_band_7, between_bands, bottom, centre, scaled, target, top  # noqa: E402


@pytest.fixture
def parameters():
    bands = [Band(vint_v=[0.2, 0.45], frequency_hz=[(2.0 + 0.5 * band) * 1e9, (2.8 + 0.5 * band) * 1e9],
                  kico_hz_per_a=3e12) for band in range(8)]
    return Parameters(corner="tt", fref_hz=312.5e6, vdd_v=0.7, window_v=(0.2, 0.45), vref_v=0.325, vrefp_v=0.325,
                      icode_unit_a=1e-6, pcode_unit_a=5e-6, ci_f=4e-12, cp_f=250e-15, reset_width_s=56e-12,
                      gmp_vint_v=[0.2, 0.45], gmp_a_per_v=[0.33e-3, 0.33e-3], gmi_vint_v=[0.2, 0.45], gmi_current_a=[0, 0.25e-3], bands=bands,
                      pole_vint_v=[0.2, 0.45], pole_hz=[10e9, 10e9], divider_delay_s=65e-12, source="test_logic_cases")


def test_scaled_leaves_the_original(parameters):
    result = scaled(parameters, 1.1)
    assert top(result, 3) == pytest.approx(1.1 * top(parameters, 3))
    assert parameters.bands[3].frequency_hz == [3.5e9, 4.3e9]


def test_beyond_band_7_places_the_target(parameters):
    result = beyond_band_7(parameters, 4, 0.01)
    assert 1.01 * top(result, 7) == pytest.approx(target(parameters, 4))


def test_railed_ring_stays_in_its_band(parameters):
    result = beyond_band_7(parameters, 4, 0.01)
    highest = top(result, 7)
    assert result.frequency(7, 0.7, result.vrefp_v) == pytest.approx(highest)
    assert result.frequency(7, 0.45, result.vrefp_v + 0.5) == pytest.approx(highest)
    assert result.frequency(7, 0.0, result.vrefp_v) == pytest.approx(bottom(result, 7))
    inside = result.frequency(7, 0.3, result.vrefp_v)
    assert bottom(result, 7) < inside < highest


def test_between_bands_places_the_target(parameters):
    result = between_bands(parameters, 4, 4)
    assert 0.5 * (centre(result, 4) + centre(result, 5)) == pytest.approx(target(parameters, 4))
