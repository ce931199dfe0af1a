import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from feedback import (ENABLE, ERR_BIT, ICP_MANUAL_EN, MANUAL, NOFB_BIT, START, STATE, read_register, refused_write,
                      table, trim_value, wait_for, write_register)
from pll import model
from pll_ctrl_cases import LOCK_LIMIT, bring_up, hold, lock, until_state

# MANUAL_T = 32 and T in use 32
ICP_RESET = 32 << 8 | 32


def icp(enable, manual, in_use):
    return (ICP_MANUAL_EN if enable else 0) | manual << 8 | in_use


def changes_since(feedback, cycle):
    return [(state, value) for when, state, value in feedback.watch.changes if when > cycle]


async def trim_timing(dut):
    """Follows one TRIM from its first edge to CLOSE: it must last TRIM_CYCLES with CAL high and PUMP_EN low,
    and the pins may move only on the edge that ends cycle TRIM_APPLY. Returns T after it."""
    cycles, apply = int(dut.TRIM_CYCLES.value), int(dut.TRIM_APPLY.value)
    assert await wait_for(dut, lambda: int(dut.state.value) == STATE["TRIM"], LOCK_LIMIT) is not None, "no TRIM"
    before = trim_value(dut)
    for edge in range(1, cycles + 1):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        state = int(dut.state.value)
        if edge < cycles:
            assert state == STATE["TRIM"], f"TRIM left after {edge} cycles for state {state}"
            assert int(dut.cal.value) == 1 and int(dut.pump_en.value) == 0, f"CAL or PUMP_EN in TRIM, edge {edge}"
        if edge != apply + 1:
            assert trim_value(dut) == before, f"T moved from {before} to {trim_value(dut)} on TRIM edge {edge}"
        before = trim_value(dut)
    assert int(dut.state.value) == STATE["CLOSE"], f"state {int(dut.state.value)} after {cycles} cycles of TRIM"
    assert int(dut.pump_en.value) == 0 and int(dut.cal.value) == 0
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.state.value) == STATE["LOCKING"] and int(dut.pump_en.value) == 1
    return trim_value(dut)


@cocotb.test()
async def manual_trim_override(dut):
    """tt at N = 16 keeps band 3 at 60 or 61 counts (T = 34). MANUAL_T = 40 with the enable takes over at
    the next search and the loop locks with it, and with the enable cleared the next search computes T again.
    Neither ICP write moves the pins."""
    feedback = await bring_up(dut, table("tt"), 16)
    await lock(dut, feedback, 16)
    computed = trim_value(dut)

    await write_register(dut, "ICP", icp(True, 40, 0))
    await ClockCycles(dut.ref_clk, 100)
    assert trim_value(dut) == computed, "an ICP write moved the pins while locked"
    assert await read_register(dut, "ICP") == icp(True, 40, computed)

    written = feedback.watch.cycle
    await write_register(dut, "DIV", 16)
    assert await trim_timing(dut) == 40
    await lock(dut, feedback, 16, what="lock with MANUAL_T", trim=40)
    assert changes_since(feedback, written) == [(STATE["TRIM"], 40)], f"changes {feedback.watch.changes}"
    await hold(dut, feedback)
    assert await read_register(dut, "ICP") == icp(True, 40, 40)

    await write_register(dut, "ICP", icp(False, 40, 0))
    await ClockCycles(dut.ref_clk, 100)
    assert trim_value(dut) == 40, "clearing the enable moved the pins while locked"
    assert await read_register(dut, "ICP") == icp(False, 40, 40)

    written = feedback.watch.cycle
    await write_register(dut, "DIV", 16)
    await lock(dut, feedback, 16, what="lock after MANUAL_T is disabled")
    assert trim_value(dut) == computed
    assert changes_since(feedback, written) == [(STATE["TRIM"], computed)], f"changes {feedback.watch.changes}"
    await hold(dut, feedback)


@cocotb.test()
async def refused_manual_trim(dut):
    """MANUAL_T outside 16 to 47 is refused with ERR and both fields kept, in OFF and while locked."""
    feedback = await bring_up(dut, table("tt"), 16, start=False)
    assert await read_register(dut, "ICP") == ICP_RESET, "ICP after reset"

    misses = []
    for value, kept, refused in ((icp(True, 45, 0), icp(True, 45, 32), False),
                                 (15 << 8, icp(True, 45, 32), True),
                                 (icp(True, 48, 0), icp(True, 45, 32), True),
                                 (63 << 8, icp(True, 45, 32), True),
                                 (icp(True, 0, 0), icp(True, 45, 32), True),
                                 (16 << 8, icp(False, 16, 32), False),
                                 (0xFFFF & ~(63 << 8) | 47 << 8, icp(True, 47, 32), False),
                                 (icp(False, 32, 0), ICP_RESET, False)):
        misses.append(await refused_write(dut, "ICP", value, kept, refused))
    assert trim_value(dut) == 32, "an ICP write moved the pins in OFF"

    await write_register(dut, "CTRL", ENABLE | START)
    await lock(dut, feedback, 16)
    computed = trim_value(dut)
    for value in (15, 48, 63, 0):
        misses.append(await refused_write(dut, "ICP", icp(True, value, 0), icp(False, 32, computed), True))
    assert int(dut.state.value) == STATE["LOCKED"] and trim_value(dut) == computed
    misses = [miss for miss in misses if miss]
    assert not misses, "; ".join(misses)
    await hold(dut, feedback)


@cocotb.test()
async def div_write_recomputes(dut):
    """ss_hot keeps band 1 at N = 14 (T = 31) and at N = 16 (T = 35 or 36), and band 0 at N = 18 (T = 35
    or 36). Each DIV write while locked moves the pins once, in TRIM."""
    feedback = await bring_up(dut, table("ss_hot"), 14)
    await lock(dut, feedback, 14)
    values = [trim_value(dut)]
    for n in (16, 18):
        written = feedback.watch.cycle
        await write_register(dut, "DIV", n)
        assert int(dut.state.value) == STATE["PRESET"] and int(dut.pump_en.value) == 0
        await lock(dut, feedback, n, what=f"relock at N = {n}")
        values.append(trim_value(dut))
        assert changes_since(feedback, written) == [(STATE["TRIM"], values[-1])], \
            f"changes {feedback.watch.changes} after the write of N = {n}"
        await hold(dut, feedback, 100)
    dut._log.info("T at N = 14, 16 and 18: %s", values)
    assert values[0] != values[1], "the write of N = 16 did not change T"


@cocotb.test()
async def manual_start_trim(dut):
    """A MANUAL start in each band sets the band's own trim, model.manual_trim, and with the ICP enable set,
    MANUAL_T instead. ENABLE low returns T to 32 one edge after OFF is entered."""
    feedback = await bring_up(dut, table("tt"), 16, start=False)
    for band in range(model.BANDS):
        await write_register(dut, "BAND", band)
        await write_register(dut, "CTRL", ENABLE | START | MANUAL)
        value = await trim_timing(dut)
        assert value == model.manual_trim(band), f"band {band}: T = {value}, not {model.manual_trim(band)}"
        assert (await read_register(dut, "ICP")) & 63 == value
        await write_register(dut, "CTRL", 0)
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(dut.state.value) == STATE["OFF"] and trim_value(dut) == value, "T moved on entering OFF"
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert trim_value(dut) == 32, f"T = {trim_value(dut)} in OFF"

    await write_register(dut, "ICP", icp(True, 20, 0))
    await write_register(dut, "BAND", 3)
    await write_register(dut, "CTRL", ENABLE | START | MANUAL)
    assert await trim_timing(dut) == 20
    band, _, _ = model.lock_point(feedback.parameters, feedback.table, 16)
    assert band == 3
    await lock(dut, feedback, 16, what="manual band with MANUAL_T = 20", trim=20)


@cocotb.test()
async def fault_keeps_trim(dut):
    """FB stopped in LOCKED ends in FAULT_NOFB with the locked T kept on the pins and in ICP, and a DIV write
    then trims again for the new search."""
    feedback = await bring_up(dut, table("tt"), 16)
    await lock(dut, feedback, 16)
    kept = trim_value(dut)
    feedback.stopped = True
    await until_state(dut, "FAULT", 600)
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert trim_value(dut) == kept, f"T moved to {trim_value(dut)} in FAULT"
    status = await read_register(dut, "STATUS")
    assert status & NOFB_BIT and status & 15 == STATE["FAULT"], f"STATUS {status:#06x}"
    assert await read_register(dut, "ICP") == icp(False, 32, kept)

    feedback.stopped = False
    await write_register(dut, "DIV", 17)
    await lock(dut, feedback, 17, what="lock after FAULT")
    status = await read_register(dut, "STATUS")
    assert not status & (NOFB_BIT | ERR_BIT), f"STATUS {status:#06x}"
