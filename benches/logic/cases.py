import copy
import dataclasses
import os
from pathlib import Path

from model.parameters import Parameters

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


def load_parameters():
    return Parameters.load(os.environ.get("NASREL_MODEL_PARAMETERS", DEFAULT_PARAMETERS))


def target(parameters, nsel):
    return (8 + 2 * nsel) * parameters.fref_hz


# BAND FREQUENCIES

def centre(parameters, band):
    """Ring frequency of a band with preset holding vint at vref."""
    return parameters.frequency(band, parameters.vref_v, parameters.vrefp_v)


def bottom(parameters, band):
    return parameters.frequency(band, parameters.window_v[0], parameters.vrefp_v)


def top(parameters, band):
    return parameters.frequency(band, parameters.window_v[1], parameters.vrefp_v)


# CASE PARAMETER SETS

def scaled(parameters, factor):
    """The same parameters with every band's frequency table multiplied by factor."""
    result = copy.deepcopy(parameters)
    for table in result.bands:
        table.frequency_hz = [frequency * factor for frequency in table.frequency_hz]
    return result


class Railed(Parameters):
    """Ring frequency held inside the span of its band table.

    The model extrapolates a band beyond the vint window and adds the proportional
    voltage without limit, so a loop aimed past the top of band 7 would still lock.
    """

    def frequency(self, band, vint, vprop):
        table = self.bands[band]
        value = super().frequency(band, vint, vprop)
        return min(max(value, min(table.frequency_hz)), max(table.frequency_hz))


def railed(parameters):
    values = {item.name: getattr(parameters, item.name) for item in dataclasses.fields(parameters)}
    return Railed(**copy.deepcopy(values))


def beyond_band_7(parameters, nsel, margin):
    """Bands scaled so that the target lies margin (0.01 for 1%) above the top of band 7."""
    return railed(scaled(parameters, target(parameters, nsel) / ((1 + margin) * top(parameters, 7))))


def between_bands(parameters, nsel, band):
    """Bands scaled so that the target lies midway between the centres of band and band + 1."""
    middle = 0.5 * (centre(parameters, band) + centre(parameters, band + 1))
    return scaled(parameters, target(parameters, nsel) / middle)


def search_count(parameters, nsel, band):
    """The band search's count of a band at the target, before rounding."""
    return 64 * centre(parameters, band) / target(parameters, nsel)


def counting(parameters, nsel, band, count):
    """Bands scaled so that band counts count (before rounding) at the target."""
    return scaled(parameters, count / search_count(parameters, nsel, band))
