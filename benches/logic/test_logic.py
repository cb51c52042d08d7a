import cocotb
from cocotb.triggers import Timer

import cases
from cases import bottom, load_parameters, target, top
from harness import (AUTO_SEARCH, CONTROL, COUNTS, DIVIDE, OPEN_LOOP, OUTPUTS, RELOCK, RUN, STATUS, Bench, record,
                     unknown)

COLD_START_LIMIT = 1250       # cycles, 4 us
RELOCK_LIMIT = 1500
HOLD = 4096
TWO_TIMEOUTS = 1632           # cycles from run to search_fail through two failed acquisitions
SEARCH_LIMIT = 450            # cycles, the bias wait and five counts take 392


def reaches(parameters, band, nsel):
    return bottom(parameters, band) <= target(parameters, nsel) <= top(parameters, band)


async def started(dut, parameters, nsel, control=RUN | AUTO_SEARCH | RELOCK, band=None):
    bench = Bench(dut, parameters)
    await bench.reset()
    await bench.program(nsel=nsel, band=band)
    await bench.write(CONTROL, control)
    return bench


async def cold_start(dut, nsel):
    parameters = load_parameters()
    bench = await started(dut, parameters, nsel)
    cycles = await bench.run_until(lambda status: status.locked or status.search_fail, COLD_START_LIMIT)
    status = bench.status
    assert cycles is not None, f"no lock within {COLD_START_LIMIT} cycles, state {status.state}"
    assert status.locked and not status.search_fail, f"state {status.state}"

    assert reaches(parameters, status.band, nsel), f"band {status.band} does not reach the target in the window"

    await bench.run(300)
    assert bench.status.locked and not bench.status.loss, "lock not held for 300 cycles"
    microseconds = bench.microseconds(cycles)
    dut._log.info("N = %d locked in band %d after %.2f us", 8 + 2 * nsel, status.band, microseconds)
    record(f"cold_start_n{8 + 2 * nsel}_us", round(microseconds, 3))
    return bench


async def lose_lock(bench):
    """Drop three reference edges and wait for the loss to be flagged."""
    bench.drops = 3
    cycles = await bench.run_until(lambda status: status.loss and not status.locked, 64)
    assert cycles is not None, "loss of lock not flagged after three dropped reference edges"


# RESET

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is known while reset is held and after it is released."""
    bad = set()
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    bad |= {name for name in OUTPUTS if unknown(getattr(dut, name))}

    bench = Bench(dut, load_parameters())
    bench.strict = False
    await bench.reset()
    await bench.run(8)
    bad |= bench.unknown

    record("unknown_outputs", len(bad))
    assert not bad, f"unknown after reset: {sorted(bad)}"
    assert bench.status.state == "idle" and not bench.pins.enable


# COLD START

@cocotb.test()
async def cold_start_n8(dut):
    await cold_start(dut, 0)


@cocotb.test()
async def cold_start_n12(dut):
    await cold_start(dut, 2)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 4)


# TARGETS OUTSIDE AND BETWEEN BANDS

@cocotb.test()
async def beyond_band_7(dut):
    """A target 1% above the top of band 7 ends in search_fail without a lock."""
    bench = await started(dut, cases.beyond_band_7(load_parameters(), 4, 0.01), 4)
    seen = set()
    cycles = await bench.run_until(lambda status: seen.add(status.state) or status.search_fail, 4000)
    assert "locked" not in seen, "lock declared on an unreachable target"
    assert cycles is not None, f"search_fail not set, state {bench.status.state}"
    await bench.run(100)
    assert bench.status.state == "fail" and bench.pins.preset, f"state {bench.status.state}"
    attempts = (await bench.read(COUNTS) >> 12) & 3
    assert attempts == 2 or "acquire" not in seen, f"{attempts} failed attempts counted"
    dut._log.info("search_fail after %.2f us, states %s", bench.microseconds(cycles), sorted(seen))


@cocotb.test()
async def far_beyond_band_7(dut):
    """A target 10% above the top of band 7 is refused by the count, before any acquisition."""
    bench = await started(dut, cases.beyond_band_7(load_parameters(), 4, 0.10), 4)
    seen = set()
    cycles = await bench.run_until(lambda status: seen.add(status.state) or status.search_fail, 1000)
    assert cycles is not None, f"search_fail not set, state {bench.status.state}"
    assert "acquire" not in seen, "acquisition started on a count outside the fine range"
    await bench.run(20)
    assert bench.status.state == "fail", f"state {bench.status.state}"


@cocotb.test()
async def between_band_centres(dut):
    """A target midway between the centres of bands 4 and 5 locks in one of them."""
    bench = await started(dut, cases.between_bands(load_parameters(), 4, 4), 4)
    cycles = await bench.run_until(lambda status: status.locked or status.search_fail, COLD_START_LIMIT)
    status = bench.status
    assert cycles is not None and status.locked, f"no lock, state {status.state}"
    assert status.band in (4, 5), f"band {status.band}"
    dut._log.info("locked in band %d after %.2f us", status.band, bench.microseconds(cycles))
    record("between_bands_us", round(bench.microseconds(cycles), 3))


@cocotb.test()
async def wide_band_step(dut):
    """A target midway between the centres of bands 0 and 1 at N = 8 locks in one of them.

    The band step is widest there, so both counts lie more than FINE_RANGE (5) from 64; the search takes the
    nearer band because the two counts lie either side of 64."""
    parameters = cases.between_bands(load_parameters(), 0, 0)
    goal = cases.target(parameters, 0)
    nearest = min(abs(64 * cases.centre(parameters, band) / goal - 64) for band in (0, 1))
    assert nearest > 5, f"the nearer band centre is only {nearest:.1f} counts from 64: the case tests nothing"
    bench = await started(dut, parameters, 0)
    cycles = await bench.run_until(lambda status: status.locked or status.search_fail, COLD_START_LIMIT)
    status = bench.status
    assert cycles is not None and status.locked, f"no lock, state {status.state}"
    assert status.band in (0, 1), f"band {status.band}"
    dut._log.info("locked in band %d after %.2f us, %.1f counts from 64", status.band,
                  bench.microseconds(cycles), nearest)
    record("wide_band_step_us", round(bench.microseconds(cycles), 3))


# END BAND LIMITS
# The counts are placed half a count inside or one and a half counts beyond a limit, so the count's own error of
# one edge either way cannot carry them across it.

async def refused_at_once(dut, parameters, nsel):
    bench = await started(dut, parameters, nsel)
    seen = set()
    cycles = await bench.run_until(lambda status: seen.add(status.state) or status.search_fail, SEARCH_LIMIT)
    assert cycles is not None, f"search_fail not set within {SEARCH_LIMIT} cycles, state {bench.status.state}"
    assert "acquire" not in seen, "acquisition started on a count beyond the end band's reach"
    await bench.run(20)
    assert bench.status.state == "fail" and bench.pins.preset, f"state {bench.status.state}"
    return bench, cycles


async def locks_in(dut, parameters, nsel, band):
    bench = await started(dut, parameters, nsel)
    cycles = await bench.run_until(lambda status: status.locked or status.search_fail, COLD_START_LIMIT)
    status = bench.status
    assert cycles is not None and status.locked, f"no lock, state {status.state}"
    assert status.band == band, f"band {status.band}"
    await bench.run(300)
    assert bench.status.locked and not bench.status.loss, "lock not held for 300 cycles"
    return bench, cycles


@cocotb.test()
async def band0_inside_reach(dut):
    """A target below the centre of band 0, half a count inside the low end limit, is accepted and locks at N = 8."""
    limit = int(dut.sequencer.LOW_END_RANGE.value)
    parameters = cases.counting(load_parameters(), 0, 0, 64 + limit - 0.5)
    assert reaches(parameters, 0, 0), "band 0 of the model cannot reach the target: the case tests nothing"
    bench, cycles = await locks_in(dut, parameters, 0, 0)
    dut._log.info("count %.1f locked in band 0 after %.2f us", 64 + limit - 0.5, bench.microseconds(cycles))
    record("band0_inside_reach_us", round(bench.microseconds(cycles), 3))


@cocotb.test()
async def band0_beyond_reach(dut):
    """A target one and a half counts beyond the low end limit is refused by the count."""
    limit = int(dut.sequencer.LOW_END_RANGE.value)
    parameters = cases.railed(cases.counting(load_parameters(), 0, 0, 64 + limit + 1.5))
    bench, cycles = await refused_at_once(dut, parameters, 0)
    dut._log.info("count %.1f refused after %d cycles", 64 + limit + 1.5, cycles)


@cocotb.test()
async def band7_inside_reach(dut):
    """A target above the centre of band 7, half a count inside the high end limit, is accepted and locks at N = 16."""
    limit = int(dut.sequencer.HIGH_END_RANGE.value)
    parameters = cases.counting(load_parameters(), 4, 7, 64 - limit + 0.5)
    assert reaches(parameters, 7, 4), "band 7 of the model cannot reach the target: the case tests nothing"
    bench, cycles = await locks_in(dut, parameters, 4, 7)
    dut._log.info("count %.1f locked in band 7 after %.2f us", 64 - limit + 0.5, bench.microseconds(cycles))
    record("band7_inside_reach_us", round(bench.microseconds(cycles), 3))


@cocotb.test()
async def band7_beyond_reach(dut):
    """A target one and a half counts beyond the high end limit ends in search_fail without an acquisition."""
    limit = int(dut.sequencer.HIGH_END_RANGE.value)
    count = 64 - limit - 1.5
    bench, cycles = await refused_at_once(dut, cases.railed(cases.counting(load_parameters(), 4, 7, count)), 4)
    last = (await bench.read(COUNTS)) & 0x1ff
    assert abs(last - count) < 1, f"band 7 counted {last}, not {count}"
    assert cycles < TWO_TIMEOUTS // 4, f"search_fail after {cycles} cycles"
    dut._log.info("count %d refused after %d cycles (%.2f us)", last, cycles, bench.microseconds(cycles))
    record("band7_refusal_cycles", cycles)


# LOSS OF LOCK

@cocotb.test()
async def loss_and_relock(dut):
    bench = await cold_start(dut, 4)
    await lose_lock(bench)
    cycles = await bench.run_until(lambda status: status.locked or status.search_fail, RELOCK_LIMIT)
    assert cycles is not None and bench.status.locked, f"no relock, state {bench.status.state}"
    assert bench.status.loss, "sticky loss cleared by the relock"
    dut._log.info("relocked after %.2f us", bench.microseconds(cycles))
    record("relock_us", round(bench.microseconds(cycles), 3))


@cocotb.test()
async def three_separated_losses(dut):
    """Losses more than 4096 locked cycles apart all recover."""
    bench = await cold_start(dut, 4)
    for loss in range(3):
        await bench.run(HOLD + 100)
        assert bench.status.locked, f"lock dropped before loss {loss + 1}"
        counts = await bench.read(COUNTS)
        assert counts >> 12 == 0, f"attempt and loss counts {counts >> 12:#x} not cleared after {HOLD} cycles"
        await lose_lock(bench)
        cycles = await bench.run_until(lambda status: status.locked or status.search_fail, RELOCK_LIMIT)
        assert cycles is not None and bench.status.locked, f"no relock after loss {loss + 1}"
    assert not bench.status.search_fail


@cocotb.test()
async def two_close_losses(dut):
    """A second loss within 4096 cycles of lock ends in search_fail."""
    bench = await cold_start(dut, 4)
    await lose_lock(bench)
    cycles = await bench.run_until(lambda status: status.locked, RELOCK_LIMIT)
    assert cycles is not None, "no relock after the first loss"
    await bench.run(500)
    bench.drops = 3
    cycles = await bench.run_until(lambda status: status.search_fail, 64)
    assert cycles is not None, f"search_fail not set, state {bench.status.state}"
    await bench.run(20)
    assert bench.status.state == "fail", f"state {bench.status.state}"
    losses = await bench.read(COUNTS) >> 14
    assert losses == 2, f"{losses} losses counted"


# REGISTERS AND MODES

@cocotb.test()
async def invalid_nsel(dut):
    """Codes 5 to 7 are refused and flagged while the loop stays locked at N = 16."""
    bench = await cold_start(dut, 4)
    for code in (5, 6, 7):
        await bench.write(DIVIDE, code)
        for _ in range(8):
            await bench.cycle()
            assert int(dut.nsel.value) == 4, f"nsel output {int(dut.nsel.value)} after writing {code}"
        assert await bench.read(DIVIDE) == 4
        status = await bench.read(STATUS)
        assert status & 8, f"code {code} not flagged"
    await bench.run(100)
    assert bench.status.locked and not bench.status.loss


@cocotb.test()
async def manual_band(dut):
    """Manual band 5 at N = 16 locks without a search."""
    bench = await started(dut, load_parameters(), 4, control=RUN | RELOCK, band=5)
    seen = set()
    cycles = await bench.run_until(lambda status: seen.add(status.state) or status.locked, COLD_START_LIMIT)
    assert cycles is not None, f"no lock, state {bench.status.state}"
    assert "count" not in seen and bench.status.band == 5


@cocotb.test()
async def manual_band_beyond_reach(dut):
    """Manual band 7 with the target 1% above its top rails the loop, which slips without ever reading locked."""
    bench = await started(dut, cases.beyond_band_7(load_parameters(), 4, 0.01), 4, control=RUN | RELOCK, band=7)
    seen = set()
    cycles = await bench.run_until(lambda status: seen.add(status.state) or status.search_fail, 4000)
    assert "locked" not in seen, "lock declared on an unreachable target"
    assert cycles is not None, f"search_fail not set, state {bench.status.state}"
    assert "count" not in seen and "acquire" in seen, f"states {sorted(seen)}"
    attempts = (await bench.read(COUNTS) >> 12) & 3
    assert attempts == 2, f"{attempts} failed attempts counted"
    dut._log.info("search_fail after %.2f us, states %s", bench.microseconds(cycles), sorted(seen))


@cocotb.test()
async def open_loop(dut):
    """Open loop mode searches, then keeps preset and never declares lock."""
    parameters = load_parameters()
    bench = await started(dut, parameters, 4, control=RUN | AUTO_SEARCH | OPEN_LOOP)
    cycles = await bench.run_until(lambda status: status.state == "open", 600)
    assert cycles is not None, f"state {bench.status.state}"
    for _ in range(400):
        await bench.cycle()
        assert bench.pins.preset and not bench.status.locked
    assert reaches(parameters, bench.status.band, 4), f"band {bench.status.band}"
