import dataclasses
import math
from dataclasses import dataclass, field

from model.parameters import Parameters


@dataclass
class Pins:
    enable: bool = True
    settle: bool = False
    preset: bool = False
    band: int = 0
    nsel: int = 4
    icode: int = 5
    pcode: int = 14

    @property
    def ratio(self):
        # codes 5 to 7 divide by 16 in the counter
        return 8 + 2 * self.nsel if self.nsel <= 4 else 16


@dataclass
class State:
    time: float = 0.0             # s
    phase: float = 0.0            # ring cycles since the start
    frequency: float = 0.0        # Hz, the ring's frequency now, lagging its target through the signal-path pole
    vint: float = 0.0             # V
    caps: list = field(default_factory=lambda: [0.0, 0.0])   # V across each Cp
    sampling: int = 0             # the Cp that the proportional pump charges
    up_since: float = None        # s, set time of up, None while low
    dn_since: float = None
    next_divider_phase: float = 0.0
    pending_divider: list = field(default_factory=list)      # divider edges on their way through the delay


class Loop:
    """Edge-by-edge model of the loop: detector, both pumps, the sample-reset swap, the ring and the divider.

    Between events the ring's frequency relaxes exponentially to the value that vint and the held Cp set, so its
    phase is integrated exactly. Pump charge is applied when the detector resets.
    """

    def __init__(self, parameters: Parameters, pins: Pins, vint=None, phase_error=0.0):
        self.p = parameters
        self.pins = pins
        vint = parameters.vref_v if vint is None else vint
        self.s = State(vint=vint)
        self.s.frequency = self.target()
        # The first comparison is the reference edge at offset against a divider edge phase_error later. The ring
        # reaches that edge the divider's delay earlier, before t = 0 where the delay is the longer, and then the
        # edge starts on its way through the divider.
        self.offset = max(0.0, -phase_error)
        edge = self.offset + phase_error
        crossing = edge - parameters.divider_delay_s
        self.s.next_divider_phase = crossing * self.s.frequency
        if crossing < 0 and pins.enable:
            self.s.pending_divider.append(edge)
            self.s.next_divider_phase += pins.ratio
        self.reference_edges = []
        self.reference_phases = []   # ring cycles at each reference edge
        self.divider_edges = []

    # RING

    def held(self):
        return self.s.caps[1 - self.s.sampling]

    def target(self):
        if not self.pins.enable:
            return 0.0
        return self.p.frequency(self.pins.band, self.s.vint, self.p.vrefp_v + self.held())

    def _phase_after(self, dt):
        tau = 1 / (2 * math.pi * self.p.pole(self.s.vint))
        goal = self.target()
        return goal * dt + (self.s.frequency - goal) * tau * (1 - math.exp(-dt / tau))

    def _advance(self, until):
        dt = until - self.s.time
        if dt <= 0:
            return
        tau = 1 / (2 * math.pi * self.p.pole(self.s.vint))
        goal = self.target()
        self.s.phase += self._phase_after(dt)
        self.s.frequency = goal + (self.s.frequency - goal) * math.exp(-dt / tau)
        self.s.time = until

    def _next_crossing(self, limit):
        """Time at which the ring's phase reaches the next divider edge, or None before limit."""
        need = self.s.next_divider_phase - self.s.phase
        if need <= 0:
            return self.s.time
        if self._phase_after(limit - self.s.time) < need:
            return None
        low, high = 0.0, limit - self.s.time
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._phase_after(middle) < need:
                low = middle
            else:
                high = middle
        return self.s.time + high

    # DETECTOR AND PUMPS

    def _reset_detector(self):
        up = self.s.time - self.s.up_since
        dn = self.s.time - self.s.dn_since
        net = up - dn
        if self.pins.preset:
            self.s.up_since = self.s.dn_since = None
            return
        charge = self.pins.icode * self.p.icode_unit_a * net + self.p.static_charge(self.pins.icode, self.s.vint)
        self.s.vint += charge / self.p.ci_f
        self.s.vint = min(max(self.s.vint, self.p.window_v[0]), self.p.window_v[1])
        self.s.caps[self.s.sampling] += self.pins.pcode * self.p.pcode_unit_a * net / self.p.cp_f
        self.s.up_since = self.s.dn_since = None

    def _swap(self):
        self.s.sampling = 1 - self.s.sampling
        self.s.caps[self.s.sampling] = 0.0

    # ONE REFERENCE PERIOD

    def reference_cycle(self, reference=True):
        """Run one reference period and return the divider edges in it.

        With reference false the period has no reference edges, as when the reference drops a pulse, so neither the
        detector nor the swap sees a clock.
        """
        period = self.p.period_s
        start = self.s.time
        events = [(start + self.offset, "ref_rise"), (start + self.offset + period / 2, "ref_fall")] if reference \
            else []
        end = start + period
        edges = []
        reset_at = None
        while True:
            crossing = self._next_crossing(end) if self.pins.enable else None
            candidates = [(t, name) for t, name in events]
            if crossing is not None:
                candidates.append((crossing, "ring"))
            candidates += [(t, "divider") for t in self.s.pending_divider]
            if reset_at is not None:
                candidates.append((reset_at, "reset"))
            candidates = [c for c in candidates if c[0] < end]
            if not candidates:
                break
            when, name = min(candidates)
            self._advance(when)
            if name == "ref_rise":
                events.remove((when, name))
                self.reference_edges.append(when)
                self.reference_phases.append(self.s.phase)
                if self.s.up_since is None:
                    self.s.up_since = when
            elif name == "ref_fall":
                events.remove((when, name))
                self._swap()
            elif name == "ring":
                self.s.next_divider_phase += self.pins.ratio
                self.s.pending_divider.append(when + self.p.divider_delay_s)
            elif name == "divider":
                self.s.pending_divider.remove(when)
                edges.append(when)
                self.divider_edges.append(when)
                if self.s.dn_since is None:
                    self.s.dn_since = when
            elif name == "reset":
                reset_at = None
                self._reset_detector()
            if self.pins.preset:
                self.s.vint = self.p.vref_v
                self.s.caps = [0.0, 0.0]
            if reset_at is None and self.s.up_since is not None and self.s.dn_since is not None:
                reset_at = self.s.time + self.p.reset_width_s
        self._advance(end)
        return edges


def phase_step_response(parameters, pins, vint, step, cycles):
    """Divider minus reference offsets (s) of a run whose first comparison has the divider `step` late."""
    loop = Loop(parameters, pins, vint=vint, phase_error=step)
    for _ in range(cycles):
        loop.reference_cycle()
    return comparison_offsets(loop.reference_edges, loop.divider_edges)


def settling(parameters, pins, vint, step, cycles, measured):
    """A phase-step run read as the loop bench reads the transistors: the largest offset (s) over the last
    `measured` comparisons, and the ring's mean frequency over the same reference periods, as a fraction off
    N times fref."""
    loop = Loop(parameters, pins, vint=vint, phase_error=step)
    for _ in range(cycles):
        loop.reference_cycle()
    offsets = comparison_offsets(loop.reference_edges, loop.divider_edges)
    if len(offsets) < measured or len(loop.reference_edges) < measured + 1:
        raise ValueError(f"{len(offsets)} comparisons, {measured} needed")
    span = loop.reference_edges[-1] - loop.reference_edges[-measured - 1]
    cycles_run = loop.reference_phases[-1] - loop.reference_phases[-measured - 1]
    frequency = cycles_run / span
    return max(abs(offset) for offset in offsets[-measured:]), frequency / (pins.ratio * parameters.fref_hz) - 1


def static_offset(parameters, pins, vint, cycles, measured):
    """Mean offset (s) over the last `measured` comparisons of a run that starts in lock with the first comparison
    aligned, and how far that mean moved over the `measured` comparisons before them."""
    loop = Loop(parameters, pins, vint=vint)
    for _ in range(cycles):
        loop.reference_cycle()
    offsets = comparison_offsets(loop.reference_edges, loop.divider_edges)
    if len(offsets) < 2 * measured:
        raise ValueError(f"{len(offsets)} comparisons, {2 * measured} needed")
    last = sum(offsets[-measured:]) / measured
    before = sum(offsets[-2 * measured:-measured]) / measured
    return last, last - before


def frequency_step_response(parameters, pins, vint, step, cycles):
    """Divider minus reference offsets (s) of a run that starts in lock at vint, with the first comparison aligned,
    while the reference runs faster by the fraction `step` than the frequency at which vint locks."""
    stepped = dataclasses.replace(parameters, fref_hz=parameters.fref_hz * (1 + step))
    loop = Loop(stepped, pins, vint=vint)
    for _ in range(cycles):
        loop.reference_cycle()
    return comparison_offsets(loop.reference_edges, loop.divider_edges)


def lock_vint(parameters, band, frequency):
    """vint at which the band runs at the given frequency with vprop at vrefp, inside the window."""
    table = parameters.bands[band]
    low, high = parameters.window_v
    if not parameters.frequency(band, low, parameters.vrefp_v) <= frequency <= \
            parameters.frequency(band, high, parameters.vrefp_v):
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz in the window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if parameters.frequency(band, middle, parameters.vrefp_v) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def comparison_offsets(reference_edges, divider_edges):
    """Divider minus reference time at each comparison: the nearest divider edge to every reference edge."""
    offsets = []
    for edge in reference_edges:
        if divider_edges:
            offsets.append(min(divider_edges, key=lambda d: abs(d - edge)) - edge)
    return offsets
