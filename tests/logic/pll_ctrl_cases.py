import json
import math
import os
from dataclasses import replace

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from feedback import (ENABLE, ERR_BIT, GOOD_COUNTS, LOCKED_BIT, LOST_BIT, MANUAL, NOBAND_BIT, NOFB_BIT, NOLOCK_BIT,
                      START, STATE, Feedback, TrimWatch, hold_in_reset, read_register, table, trim_value, wait_for,
                      write_register)
from pll import bandtable, model

CORNERS = ("tt", "ss_hot", "ff_cold")

# every committed band table, the three corners' and the crossings'
CROSSINGS = {path.stem.removeprefix("band_table_") for path in bandtable.CASES.glob("band_table_*.csv")} - set(CORNERS)
TABLES = CORNERS + tuple(sorted(CROSSINGS))

DIVIDES = (14, 15, 16, 17, 18)

# START to LOCKED takes about 985 cycles, and about 1390 through REACH
LOCK_LIMIT = 1500
HOLD_CYCLES = 400
RELOCK_LIMIT = 1500
STALL_LIMIT = 256
LOCK_WINDOWS = 4
ATTEMPTS = 4


def record(name, value):
    """Figures for the bench, kept beside the results file."""
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as file:
            figures = json.load(file)
    figures[name] = value
    with open(path, "w") as file:
        json.dump(figures, file, indent=1)


async def bring_up(dut, band_table, n, manual_band=None, start=True):
    hold_in_reset(dut)
    Clock(dut.ref_clk, 25, unit="ns", impl="gpi").start()
    feedback = Feedback(dut, band_table)
    cocotb.start_soon(feedback.run())
    feedback.watch = TrimWatch(dut)
    cocotb.start_soon(feedback.watch.run())
    await ClockCycles(dut.ref_clk, 4)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)

    await write_register(dut, "DIV", n)
    if start and manual_band is None:
        await write_register(dut, "CTRL", ENABLE | START)
    elif start:
        await write_register(dut, "BAND", manual_band)
        await write_register(dut, "CTRL", ENABLE | START | MANUAL)
    return feedback


def state(dut):
    return int(dut.state.value)


def lock_window(counts):
    """Number of the window that completes the first run of four good ones, or None."""
    run = 0
    for number, count in enumerate(counts, 1):
        run = run + 1 if count in GOOD_COUNTS else 0
        if run == LOCK_WINDOWS:
            return number
    return None


async def lock(dut, feedback, n, limit=LOCK_LIMIT, what="lock", trim="search"):
    """Waits for LOCKED and checks the band against those the model's search can keep, V_REG against
    that band's lock point, and T against model.trim_outcomes after a search (trim "search") or against
    the value given."""
    start = feedback.cycle
    cycles = await wait_for(dut, lambda: state(dut) == STATE["LOCKED"], limit)
    assert cycles is not None, f"{what}: no lock within {limit} cycles, states {feedback.history[-12:]}"
    windows = list(feedback.windows)
    assert lock_window(windows) == len(windows), f"{what}: LOCKED after the windows {windows} in LOCKING"
    kept = int(dut.band.value)
    bands = model.select_band(feedback.table, n * model.F_REF)
    assert kept in bands, f"{what}: locked in band {kept}, the search keeps {bands}"
    band, v_reg, _ = model.lock_point(feedback.parameters, feedback.table, n, kept)
    assert int(dut.div.value) == n
    assert int(dut.locked.value) == 1
    assert abs(feedback.loop.v_reg - v_reg) < 5e-3, \
        f"{what}: V_REG {feedback.loop.v_reg:.4f} V, lock point {v_reg:.4f} V"
    value = trim_value(dut)
    if trim == "search":
        outcomes = model.trim_outcomes(feedback.table.f_hz[:, 1], n * model.F_REF)
        assert (kept, value) in outcomes, f"{what}: band {kept} with T = {value}, the model gives {sorted(outcomes)}"
    elif trim is not None:
        assert value == trim, f"{what}: T = {value}, not {trim}"
    dut._log.info("%s: N = %d locked in band %d of %s with T = %d after %d cycles, V_REG %.4f V", what, n, band,
                  bands, value, feedback.cycle - start, feedback.loop.v_reg)
    return feedback.cycle - start


async def hold(dut, feedback, cycles=HOLD_CYCLES):
    """LOCKED holds and LOST stays clear for several more windows."""
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert state(dut) == STATE["LOCKED"], f"lock dropped, states {feedback.history[-6:]}"
    status = await read_register(dut, "STATUS")
    assert status & LOCKED_BIT and not status & LOST_BIT, f"STATUS {status:#06x}"


async def until_state(dut, name, limit, extra=lambda: True):
    cycles = await wait_for(dut, lambda: state(dut) == STATE[name] and extra(), limit)
    assert cycles is not None, f"{name} not reached within {limit} cycles"


# lock at every N with every corner's band table

def reach_expected(band_table, n):
    """Whether the search must go through REACH (band 7 counting 66 or more, or band 0 counting 62 or
    less, at V_MID), or None where the counts can fall either way with FB's phase."""
    hows = {how for _, how in model.search_outcomes(band_table.f_hz[:, 1], n * model.F_REF)}
    return None if len(hows) > 1 else hows == {"reach"}

@cocotb.test()
@cocotb.parametrize(corner=TABLES, n=DIVIDES)
async def lock_every_n(dut, corner, n):
    band_table = table(corner)
    feedback = await bring_up(dut, band_table, n)
    await lock(dut, feedback, n)
    expected = reach_expected(band_table, n)
    if expected is not None:
        assert feedback.visited("REACH") == expected, f"REACH {'not ' * expected}taken, states {feedback.history}"
    await hold(dut, feedback)
    status = await read_register(dut, "BAND")
    assert (status >> 4) & 7 == int(dut.band.value), f"BAND_FOUND {(status >> 4) & 7}"
    icp = await read_register(dut, "ICP")
    assert icp == 32 << 8 | trim_value(dut), f"ICP {icp:#06x} with T = {trim_value(dut)} on the pins"
    # T = 32 leaves the pins as they were
    changes = feedback.watch.changes
    assert len(changes) <= 1 and all(where == STATE["TRIM"] for _, where, _ in changes), f"T changes {changes}"


# end bands through REACH

def scaled_beyond(band_table, n, end, margin):
    """The table scaled so that the target lies margin beyond band 0 (end 0) or band 7 (end 7) at V_MID."""
    target = n * model.F_REF
    return band_table.scaled(target * (1 + margin if end == 7 else 1 - margin) / band_table.f_hz[end, 1])


async def reach_case(dut, band_table, n, end):
    """Lock through REACH, with T from the end band's count in the fourth window at V_MID."""
    feedback = await bring_up(dut, band_table, n)
    await lock(dut, feedback, n, limit=LOCK_LIMIT, what=f"band {end} through REACH")
    assert feedback.visited("REACH"), f"REACH not visited, states {feedback.history}"
    assert int(dut.band.value) == end
    count = feedback.fourth_counts[-1]
    assert trim_value(dut) == model.trim(end, count), f"T = {trim_value(dut)} after a fourth count of {count}"
    dut._log.info("REACH from band %d counting %d at V_MID: T = %d", end, count, trim_value(dut))
    await hold(dut, feedback)


@cocotb.test()
async def reach_ff_cold_560(dut):
    """N = 14 at ff_cold, where band 7 is the slowest: REACH exactly when band 7 counts outside 63 to 65."""
    band_table = table("ff_cold")
    feedback = await bring_up(dut, band_table, 14)
    await lock(dut, feedback, 14, what="ff_cold at 560 MHz")
    assert int(dut.band.value) == 7
    expected = reach_expected(band_table, 14)
    if expected is not None:
        assert feedback.visited("REACH") == expected, f"REACH {'not ' * expected}taken, states {feedback.history}"
    await hold(dut, feedback)


def reach_table():
    """ff_cold scaled so that band 7 counts 69 at V_MID for N = 14, where REACH is certain."""
    return scaled_beyond(table("ff_cold"), 14, 7, 69 / 64 - 1)


@cocotb.test()
async def reach_beyond_band_7(dut):
    await reach_case(dut, scaled_beyond(table("tt"), 16, 7, 0.03), 16, 7)


@cocotb.test()
async def reach_beyond_band_0(dut):
    await reach_case(dut, scaled_beyond(table("tt"), 16, 0, 0.03), 16, 0)


@cocotb.test()
@cocotb.parametrize(count=(65, 66))
async def reach_rule_band_7(dut, count):
    """FB held at exactly count/64 of REF while the search counts band 7 (ff_cold scaled so that band 7
    counts 65.3 for N = 15): 65 closes the loop at V_MID, 66 goes through REACH."""
    feedback = await bring_up(dut, scaled_beyond(table("ff_cold"), 15, 7, 0.02), 15)
    feedback.held_ratio = count / 64
    feedback.held_when = lambda state, pins: state == STATE["SEARCH"] and pins["band"] == 7
    await lock(dut, feedback, 15, what=f"band 7 counting {count}")
    assert feedback.visited("REACH") == (count > max(GOOD_COUNTS)), f"states {feedback.history}"
    await hold(dut, feedback)


# no band reaches the target

async def no_band_case(dut, band_table, n, figure):
    record(figure, 0)
    feedback = await bring_up(dut, band_table, n)
    cycles = await wait_for(dut, lambda: int(dut.fault.value) == 1, LOCK_LIMIT)
    assert cycles is not None, f"no fault within {LOCK_LIMIT} cycles, states {feedback.history}"
    await ClockCycles(dut.ref_clk, 200)
    status = await read_register(dut, "STATUS")
    closed = feedback.pump_cycles > 0 or feedback.visited("CLOSE") or feedback.visited("LOCKING")
    raised = bool(status & NOBAND_BIT) and not status & NOFB_BIT and status & 15 == STATE["FAULT"]
    record(figure, int(raised and not closed))
    assert raised, f"STATUS {status:#06x}, states {feedback.history}"
    assert not closed, f"the loop was closed, states {feedback.history}"
    assert int(dut.cal.value) == 1 and int(dut.pump_en.value) == 0
    assert trim_value(dut) == 32 and not feedback.watch.changes, f"T = {trim_value(dut)} in FAULT without a trim"


@cocotb.test()
async def no_band_slow(dut):
    base = table("tt")
    n = 18
    await no_band_case(dut, base.scaled(0.9 * n * model.F_REF / base.f_hz[0, 2]), n, "no_band_slow")


@cocotb.test()
async def no_band_fast(dut):
    base = table("tt")
    n = 14
    await no_band_case(dut, base.scaled(1.1 * n * model.F_REF / base.f_hz[7, 0]), n, "no_band_fast")


@cocotb.test()
async def no_band_gap(dut):
    """Bands 3 and 4 lie a factor of 2 apart around the target at V_MID, so the kept band is 19 counts off."""
    base = table("tt")
    n = 16
    target = n * model.F_REF
    frequencies = base.f_hz.copy()
    frequencies[:4] *= math.sqrt(2) * target / base.f_hz[3, 1]
    frequencies[4:] *= target / math.sqrt(2) / base.f_hz[4, 1]
    await no_band_case(dut, replace(base, f_hz=frequencies), n, "no_band_gap")


# FB stopped

async def stall_case(dut, feedback, lost):
    """Stops FB and checks FAULT_NOFB within 256 cycles of the handshake that stalls, and LOST
    set only where the stall ends a lock."""
    feedback.stopped = True
    closed = await wait_for(dut, lambda: int(dut.window_request.value) == 0, 100)
    assert closed is not None, "the window never closed"
    cycles = await wait_for(dut, lambda: int(dut.fault.value) == 1, 2 * STALL_LIMIT)
    assert cycles is not None, f"no fault within {2 * STALL_LIMIT} cycles of the stalled handshake"
    assert cycles <= STALL_LIMIT, f"fault {cycles} cycles after the stalled handshake"
    status = await read_register(dut, "STATUS")
    assert status & NOFB_BIT and not status & NOBAND_BIT, f"STATUS {status:#06x}"
    assert status & 15 == STATE["FAULT"]
    assert bool(status & LOST_BIT) == lost, f"STATUS {status:#06x}, LOST expected {int(lost)}"
    assert int(dut.pump_en.value) == 0
    dut._log.info("FAULT_NOFB %d cycles after the handshake stalled", cycles)


@cocotb.test()
async def fb_stopped_in_search(dut):
    feedback = await bring_up(dut, table("tt"), 16)
    await until_state(dut, "SEARCH", LOCK_LIMIT, lambda: int(dut.step.value) == 1 and int(dut.window_request.value))
    await ClockCycles(dut.ref_clk, 20)
    await stall_case(dut, feedback, lost=False)


@cocotb.test()
async def fb_stopped_in_lock(dut):
    feedback = await bring_up(dut, table("tt"), 16)
    await lock(dut, feedback, 16)
    await wait_for(dut, lambda: int(dut.window_request.value) == 1, 100)
    await ClockCycles(dut.ref_clk, 10)
    await stall_case(dut, feedback, lost=True)


@cocotb.test()
async def fb_stopped_before_window(dut):
    """FB stops inside a LOCKED window and a DIV write aborts it, so the acknowledge stays high and
    the next search window times out in its arm phase."""
    feedback = await bring_up(dut, table("tt"), 16)
    await lock(dut, feedback, 16)
    await wait_for(dut, lambda: int(dut.window_request.value) == 1, 100)
    await ClockCycles(dut.ref_clk, 10)
    feedback.stopped = True
    await ClockCycles(dut.ref_clk, 10)
    await write_register(dut, "DIV", 17)
    assert state(dut) == STATE["PRESET"]
    await until_state(dut, "SEARCH", 300)
    armed = await wait_for(dut, lambda: int(dut.window.value) == 1, 100)
    assert armed is not None, "the search never armed a window"
    cycles = await wait_for(dut, lambda: int(dut.fault.value) == 1 or int(dut.window_request.value) == 1,
                            2 * STALL_LIMIT)
    assert int(dut.window_request.value) == 0, "a window opened with FB stopped"
    assert cycles is not None, f"no fault within {2 * STALL_LIMIT} cycles of arming"
    assert cycles <= STALL_LIMIT, f"fault {cycles} cycles after arming"
    status = await read_register(dut, "STATUS")
    assert status & NOFB_BIT and not status & NOBAND_BIT and not status & LOST_BIT, f"STATUS {status:#06x}"
    assert status & 15 == STATE["FAULT"] and int(dut.pump_en.value) == 0
    dut._log.info("FAULT_NOFB %d cycles after the window armed", cycles)


# DIV writes

async def restart_check(dut, feedback, n):
    """A valid DIV write: PRESET at the next edge, then a new search and lock at the new N."""
    before = state(dut)
    await write_register(dut, "DIV", n)
    assert state(dut) == STATE["PRESET"], f"state {state(dut)} after the write, was {before}"
    await lock(dut, feedback, n, limit=RELOCK_LIMIT, what=f"relock after DIV write in state {before}")
    await hold(dut, feedback)


@cocotb.test()
@cocotb.parametrize(step=(0, 1, 2, 3))
async def div_write_in_search(dut, step):
    feedback = await bring_up(dut, table("tt"), 16)
    await until_state(dut, "SEARCH", LOCK_LIMIT,
                      lambda: int(dut.step.value) == step and int(dut.window_request.value))
    await ClockCycles(dut.ref_clk, 30)
    await restart_check(dut, feedback, 15 if step % 2 else 17)


@cocotb.test()
async def div_write_in_reach(dut):
    feedback = await bring_up(dut, reach_table(), 14)
    await until_state(dut, "REACH", LOCK_LIMIT)
    await ClockCycles(dut.ref_clk, 100)
    await restart_check(dut, feedback, 17)


@cocotb.test()
async def div_write_locked_ss_hot(dut):
    feedback = await bring_up(dut, table("ss_hot"), 14)
    await lock(dut, feedback, 14)
    await restart_check(dut, feedback, 18)


@cocotb.test()
async def div_write_other_states(dut):
    """PRESET, CLOSE, LOCKING and FAULT restart; OFF and BIAS keep N for the next start."""
    feedback = await bring_up(dut, table("tt"), 16)
    await until_state(dut, "PRESET", 200, lambda: int(dut.timer.value) == 100)
    await write_register(dut, "DIV", 15)
    assert state(dut) == STATE["PRESET"] and int(dut.timer.value) < 3, "PRESET did not start again"

    await until_state(dut, "CLOSE", LOCK_LIMIT)
    await FallingEdge(dut.ref_clk)
    dut.address.value = 1
    dut.write_data.value = 17
    dut.write.value = 1
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert state(dut) == STATE["PRESET"], f"state {state(dut)} after a write in CLOSE"
    await FallingEdge(dut.ref_clk)
    dut.write.value = 0

    await until_state(dut, "LOCKING", LOCK_LIMIT)
    await ClockCycles(dut.ref_clk, 40)
    await restart_check(dut, feedback, 18)

    await write_register(dut, "CTRL", 0)
    await ClockCycles(dut.ref_clk, 4)
    await write_register(dut, "DIV", 14)
    assert state(dut) == STATE["OFF"] and int(dut.en.value) == 0
    await write_register(dut, "CTRL", ENABLE | START)
    await until_state(dut, "BIAS", 10)
    await write_register(dut, "DIV", 16)
    assert state(dut) == STATE["BIAS"]
    await lock(dut, feedback, 16)


@cocotb.test()
async def div_write_in_fault(dut):
    band_table = table("tt")
    feedback = await bring_up(dut, band_table.scaled(0.9 * 18 * model.F_REF / band_table.f_hz[0, 2]), 18)
    await until_state(dut, "FAULT", LOCK_LIMIT)
    feedback.replace_table(band_table)
    await write_register(dut, "DIV", 17)
    assert state(dut) == STATE["PRESET"]
    await lock(dut, feedback, 17, what="lock after a DIV write in FAULT")
    status = await read_register(dut, "STATUS")
    assert not status & (NOBAND_BIT | NOFB_BIT), f"STATUS {status:#06x}"


@cocotb.test()
async def bad_div_values(dut):
    feedback = await bring_up(dut, table("tt"), 17)
    await lock(dut, feedback, 17)
    for value in (13, 19, 0, 31, 0x0030, 0x8010):
        await write_register(dut, "DIV", value)
        assert int(dut.div.value) == 17, f"DIV output {int(dut.div.value)} after writing {value}"
        assert await read_register(dut, "DIV") == 17
        status = await read_register(dut, "STATUS")
        assert status & ERR_BIT, f"ERR clear after writing {value}"
        assert state(dut) == STATE["LOCKED"], f"state {state(dut)} after writing {value}"
        await write_register(dut, "STATUS", ERR_BIT)
        assert not await read_register(dut, "STATUS") & ERR_BIT, "ERR not cleared"
    await hold(dut, feedback)


# lasting loss of lock

@cocotb.test()
async def lasting_loss(dut):
    band_table = table("tt")
    n = 16
    feedback = await bring_up(dut, band_table, n)
    await lock(dut, feedback, n)
    band = int(dut.band.value)

    # the locked band falls 5 % short of the target even at the top of V_REG's range
    top = min(feedback.parameters.v_reg_max, 1.05 * band_table.v_high)
    feedback.replace_table(band_table.scaled(0.95 * n * model.F_REF / band_table.frequency(band, top)))
    lost = await wait_for(dut, lambda: int(dut.lost.value) == 1, 200)
    assert lost is not None, "LOST not set"
    assert state(dut) != STATE["LOCKED"]
    await until_state(dut, "PRESET", 400)
    await lock(dut, feedback, n, limit=RELOCK_LIMIT, what="relock after loss")
    assert int(dut.band.value) != band
    status = await read_register(dut, "STATUS")
    assert status & LOST_BIT and status & LOCKED_BIT, f"STATUS {status:#06x}"
    await write_register(dut, "STATUS", LOST_BIT)
    assert not await read_register(dut, "STATUS") & LOST_BIT, "LOST not cleared"


# EN low and reset in mid-sequence

OUTPUTS_OFF = ("en", "fast", "cal", "p0", "p1", "pump_en", "band", "locked")


def all_off(dut):
    return all(int(getattr(dut, name).value) == 0 for name in OUTPUTS_OFF)


@cocotb.test()
async def enable_low_mid_sequence(dut):
    feedback = await bring_up(dut, table("ss_hot"), 17)
    await until_state(dut, "SEARCH", LOCK_LIMIT, lambda: int(dut.step.value) == 2)
    await write_register(dut, "CTRL", 0)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert all_off(dut), "outputs not off with ENABLE low"

    # enable alone does not start
    await write_register(dut, "CTRL", ENABLE)
    for _ in range(300):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert all_off(dut), "outputs moved without START"
    await write_register(dut, "CTRL", ENABLE | START)
    await lock(dut, feedback, 17, what="lock after ENABLE low")
    await hold(dut, feedback)


@cocotb.test()
async def reset_mid_sequence(dut):
    feedback = await bring_up(dut, reach_table(), 14)
    await until_state(dut, "REACH", LOCK_LIMIT)
    await ClockCycles(dut.ref_clk, 50)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await ReadOnly()
    assert all_off(dut), "outputs not off in reset"
    await ClockCycles(dut.ref_clk, 20)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(300):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert all_off(dut), "outputs moved after reset without ENABLE and START"
    assert int(dut.div.value) == 18, "DIV not back at its reset value"
    await write_register(dut, "DIV", 15)
    await write_register(dut, "CTRL", ENABLE | START)
    await lock(dut, feedback, 15, what="lock after reset")
    await hold(dut, feedback)


# manual band

@cocotb.test()
async def manual_band(dut):
    band_table = table("tt")
    band, _, _ = model.lock_point(model.LoopParameters.nominal(band_table), band_table, 16)
    feedback = await bring_up(dut, band_table, 16, manual_band=band)
    await lock(dut, feedback, 16, what="manual band", trim=model.manual_trim(band))
    assert not feedback.visited("SEARCH")
    await hold(dut, feedback)


# lock detector thresholds

async def held_ratio_case(dut, ratio):
    feedback = await bring_up(dut, table("tt"), 16)
    feedback.held_ratio = ratio / 64
    await until_state(dut, "LOCKING", LOCK_LIMIT)
    return feedback


@cocotb.test()
@cocotb.parametrize(ratio=(62, 66))
async def lock_detector_bad_ratio(dut, ratio):
    """FB held 2 counts off in LOCKING never locks and returns to PRESET after exactly 4 bad windows."""
    feedback = await held_ratio_case(dut, ratio)
    await until_state(dut, "PRESET", 8 * 80)
    assert not feedback.visited("LOCKED"), f"locked at {ratio}/64, states {feedback.history}"
    assert feedback.windows == [ratio] * 4, f"windows {feedback.windows} before PRESET"


@cocotb.test()
@cocotb.parametrize(ratio=(63, 65))
async def lock_detector_good_ratio(dut, ratio):
    """FB held 1 count off in LOCKING locks after exactly 4 good windows."""
    feedback = await held_ratio_case(dut, ratio)
    await until_state(dut, "LOCKED", 8 * 80)
    assert feedback.windows == [ratio] * 4, f"windows {feedback.windows} before LOCKED"
    assert int(dut.locked.value) == 1
    status = await read_register(dut, "STATUS")
    assert status & LOCKED_BIT and not status & LOST_BIT, f"STATUS {status:#06x}"


# a band that never locks

@cocotb.test()
async def manual_band_no_lock(dut):
    """Band 7 falls short of N = 18 at tt, so the fourth failed LOCKING attempt raises FAULT_NOLOCK."""
    feedback = await bring_up(dut, table("tt"), 18, manual_band=7)
    limit = 64 + ATTEMPTS * 700
    cycles = await wait_for(dut, lambda: int(dut.fault.value) == 1, limit)
    assert cycles is not None, f"no fault within {limit} cycles, states {feedback.history[-12:]}"
    await ClockCycles(dut.ref_clk, 4)
    status = await read_register(dut, "STATUS")
    assert status & NOLOCK_BIT and not status & (NOBAND_BIT | NOFB_BIT), f"STATUS {status:#06x}"
    assert status & 15 == STATE["FAULT"]
    assert int(dut.cal.value) == 1 and int(dut.pump_en.value) == 0
    assert feedback.locking_entries == ATTEMPTS, f"{feedback.locking_entries} LOCKING attempts"
    assert not feedback.visited("LOCKED")

    await write_register(dut, "DIV", 18)
    assert state(dut) == STATE["PRESET"]
    status = await read_register(dut, "STATUS")
    assert not status & NOLOCK_BIT and int(dut.fault.value) == 0, f"STATUS {status:#06x} after a DIV write"


@cocotb.test()
async def search_band_no_lock(dut):
    """Bands 3 and 4 count 90 and 50 at N = 16, so the search keeps band 4 (14 counts off). Bands 4 to 7
    are made nearly flat in V_REG, so band 4 stays about 18 % short at the top of V_REG and every new
    search keeps it again until FAULT_NOLOCK."""
    base = table("tt")
    n = 16
    target = n * model.F_REF
    frequencies = base.f_hz.copy()
    frequencies[:4] *= 90 / 64 * target / base.f_hz[3, 1]
    flat = numpy.array([0.95, 1.0, 1.03]) * 50 / 64 * target
    frequencies[4:] = [flat * 0.85 ** step for step in range(4)]
    feedback = await bring_up(dut, replace(base, f_hz=frequencies), n)
    limit = 64 + ATTEMPTS * 1000
    cycles = await wait_for(dut, lambda: int(dut.fault.value) == 1, limit)
    assert cycles is not None, f"no fault within {limit} cycles, states {feedback.history[-12:]}"
    await ClockCycles(dut.ref_clk, 4)
    status = await read_register(dut, "STATUS")
    assert status & NOLOCK_BIT and not status & (NOBAND_BIT | NOFB_BIT), f"STATUS {status:#06x}"
    assert status & 15 == STATE["FAULT"] and int(dut.pump_en.value) == 0
    assert feedback.locking_entries == ATTEMPTS, f"{feedback.locking_entries} LOCKING attempts"
    assert (await read_register(dut, "BAND") >> 4) & 7 == 4
