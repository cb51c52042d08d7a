import json
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np


@dataclass
class Band:
    vint_v: list            # control voltage points, rising
    frequency_hz: list      # ring frequency at each point, vprop at vrefp
    kico_hz_per_a: float    # incremental gain of the ring at this band


@dataclass
class Parameters:
    corner: str
    fref_hz: float
    vdd_v: float
    window_v: tuple         # vint window, low and high
    vref_v: float
    vrefp_v: float
    icode_unit_a: float     # integral pump current of one code step
    pcode_unit_a: float     # proportional pump current of one code step
    ci_f: float
    cp_f: float
    reset_width_s: float    # shortest up and dn pulse of the detector
    gmp_vint_v: list        # vint points of the proportional transconductance, rising
    gmp_a_per_v: list       # proportional transconductance at each point, vprop at vrefp
    gmi_vint_v: list        # transconductor output current against vint, vprop at vrefp
    gmi_current_a: list
    bands: list
    pole_vint_v: list       # vint points of the signal-path pole, rising
    pole_hz: list           # first pole of the path from vint and vprop to the ring at each point
    divider_delay_s: float
    source: str             # the run that measured these values
    static_vint_v: list = None      # vint points of the static charge, rising
    static_charge_c: list = None    # net charge into Ci a comparison at zero phase error, a row a code from 1
                                    # (None where not measured)

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    def frequency(self, band, vint, vprop):
        """Ring frequency for a band, vint and the held proportional voltage.

        vint is held to the window, because the benches characterise nothing outside it.
        """
        table = self.bands[band]
        vint = min(max(vint, self.window_v[0]), self.window_v[1])
        base = np.interp(vint, table.vint_v, table.frequency_hz)
        return float(base + table.kico_hz_per_a * self.gmp(vint) * (vprop - self.vrefp_v))

    def pole(self, vint):
        """First pole (Hz) of the signal path at vint; the transconductor's loop sets it, and it moves with vint."""
        return float(np.interp(vint, self.pole_vint_v, self.pole_hz))

    def gmi(self, vint):
        """Integral transconductance (A/V) at vint."""
        slope = np.gradient(np.asarray(self.gmi_current_a), np.asarray(self.gmi_vint_v))
        return float(np.interp(vint, self.gmi_vint_v, slope))

    def kvco_integral(self, band, vint):
        """Hz per volt of vint at this band, from the band's tuning table."""
        table = self.bands[band]
        slope = np.gradient(np.asarray(table.frequency_hz), np.asarray(table.vint_v))
        return float(np.interp(vint, table.vint_v, slope))

    def gmp(self, vint):
        """Proportional transconductance (A/V) at vint: the transconductor's feedback divides it by the integral
        input devices' gm, which moves with vint."""
        return float(np.interp(vint, self.gmp_vint_v, self.gmp_a_per_v))

    def kvco_proportional(self, band, vint):
        return self.bands[band].kico_hz_per_a * self.gmp(vint)

    def static_charge(self, icode, vint):
        """Charge (C) that reaches Ci beyond the pump's nominal charge at each comparison, at this code and vint.

        A file without the static charge table carries none, and code 0 has its mirrors off, so it carries none.
        """
        if not self.static_charge_c or icode == 0:
            return 0.0
        if not 1 <= icode <= len(self.static_charge_c) or self.static_charge_c[icode - 1] is None:
            raise ValueError(f"no static charge measured at icode {icode}")
        return float(np.interp(vint, self.static_vint_v, self.static_charge_c[icode - 1]))

    def save(self, path):
        data = asdict(self)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["bands"] = [Band(**band) for band in data["bands"]]
        data["window_v"] = tuple(data["window_v"])
        return cls(**data)
