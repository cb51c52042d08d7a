import json
import os
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from model.loop import Loop, Pins

# REGISTER MAP

CONTROL, DIVIDE, BAND, STATUS, COUNTS = 0x0, 0x1, 0x2, 0x3, 0x4
PUMP = 0x8

RUN, AUTO_SEARCH, RESTART, RELOCK, OPEN_LOOP = 0x01, 0x02, 0x04, 0x08, 0x10

STATES = {0: "idle", 1: "settle", 2: "wait", 3: "count", 4: "acquire", 5: "locked", 6: "track",
          7: "open", 8: "fail"}

OUTPUTS = ["enable", "settle", "preset", "band", "nsel", "icode", "pcode", "reg_rdata"]


# FIGURES SHARED WITH run.py

def record(name, value):
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    path = Path(path)
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = value
    path.write_text(json.dumps(figures, indent=1) + "\n")


def unknown(handle):
    return not handle.value.is_resolvable


# CLOSED LOOP

class Status:
    def __init__(self, word):
        self.word = word
        self.locked = bool(word & 1)
        self.loss = bool(word & 2)
        self.search_fail = bool(word & 4)
        self.nsel_invalid = bool(word & 8)
        self.band = (word >> 4) & 7
        self.state = STATES.get((word >> 8) & 15, "unknown")


class Bench:
    """The RTL and the loop model, advanced together one reference period at a time.

    The reference edges and the divider edges are driven from here, so every register
    access goes through cycle(), which drives the port at the falling edge of ref.
    """

    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.period = round(parameters.period_s * 1e12)      # ps
        self.pins = Pins(enable=False, settle=False, preset=True, band=0, nsel=4, icode=0, pcode=0)
        self.loop = Loop(parameters, self.pins)
        self.start = 0                                        # ps, rising edge of this period
        self.pending = []                                     # divider events (ps, level)
        self.last_rise = None
        self.request = None
        self.driven_address = STATUS
        self.rdata = 0
        self.status = Status(0)
        self.drops = 0
        self.cycles = 0
        self.unknown = set()                                  # outputs seen as X or Z
        self.strict = True                                    # an unknown output fails the case

    async def reset(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div.value = 0
        dut.rst_n.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        await Timer(self.period, unit="ps")
        dut.rst_n.value = 1
        await Timer(self.period, unit="ps")
        self.start = round(get_sim_time(unit="ps"))
        for _ in range(4):
            await self.cycle()

    # ONE REFERENCE PERIOD

    async def _until(self, when):
        now = round(get_sim_time(unit="ps"))
        if when > now:
            await Timer(when - now, unit="ps")

    def _apply(self, event):
        when, kind, value = event
        if kind == "div":
            self.dut.div.value = value
        elif kind == "ref":
            self.dut.ref_clk.value = value
        elif kind == "bus":
            address, data, write = value
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_write.value = write
            self.driven_address = address

    async def cycle(self):
        dut = self.dut
        start, end = self.start, self.start + self.period
        dropped = self.drops > 0
        if dropped:
            self.drops -= 1

        # edges left over at the period boundary go before the rising edge
        for event in [e for e in self.pending if e[0] <= start]:
            self.pending.remove(event)
            self._apply(event)
        if not dropped:
            dut.ref_clk.value = 1
        await ReadOnly()

        # RTL OUTPUTS INTO THE MODEL
        values = {}
        for name in OUTPUTS:
            handle = getattr(dut, name)
            if unknown(handle):
                self.unknown.add(name)
                values[name] = 0
            else:
                values[name] = int(handle.value)
        assert not (self.strict and self.unknown), f"unknown outputs {sorted(self.unknown)}"
        if not dropped:
            self.rdata = values["reg_rdata"]
            if self.driven_address == STATUS:
                self.status = Status(self.rdata)
        pins = self.pins
        pins.enable = bool(values["enable"])
        pins.settle = bool(values["settle"])
        pins.preset = bool(values["preset"])
        pins.band = values["band"]
        pins.nsel = values["nsel"]
        pins.icode = values["icode"]
        pins.pcode = values["pcode"]

        period_start = self.loop.s.time
        edges = self.loop.reference_cycle(reference=not dropped)

        half = None
        if self.loop.s.frequency > 0:
            half = round(0.5 * pins.ratio / self.loop.s.frequency * 1e12)
        rises = [start + max(1, round((edge - period_start) * 1e12)) for edge in edges]
        for index, rise in enumerate(rises):
            if self.last_rise is not None:
                for event in [e for e in self.pending if e[1] == "div" and e[0] >= rise]:
                    self.pending.remove(event)
                    self.pending.append(((self.last_rise + rise) // 2, "div", 0))
            width = half if half else self.period // 2
            if index + 1 < len(rises):
                width = min(width, (rises[index + 1] - rise) // 2)
            self.pending += [(rise, "div", 1), (rise + max(1, width), "div", 0)]
            self.last_rise = rise

        fall = start + self.period // 2
        events = [] if dropped else [(fall, "ref", 0)]
        events.append((fall, "bus", self.request or (STATUS, 0, 0)))
        self.request = None
        events += [e for e in self.pending if e[0] < end]
        self.pending = [e for e in self.pending if e[0] >= end]
        order = {"ref": 0, "bus": 1, "div": 2}
        for event in sorted(events, key=lambda e: (e[0], order[e[1]])):
            await self._until(event[0])
            self._apply(event)
        await self._until(end)
        self.start = end
        self.cycles += 1

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        """Cycles run until condition(status) holds, or None after limit cycles."""
        for count in range(limit):
            await self.cycle()
            if condition(self.status):
                return count + 1
        return None

    # REGISTER PORT

    async def write(self, address, data):
        self.request = (address, data, 1)
        await self.cycle()
        await self.cycle()

    async def read(self, address):
        self.request = (address, 0, 0)
        await self.cycle()
        await self.cycle()
        return self.rdata

    async def program(self, nsel=None, band=None):
        if nsel is not None:
            await self.write(DIVIDE, nsel)
        if band is not None:
            await self.write(BAND, band)

    def microseconds(self, cycles):
        return cycles * self.period * 1e-6
