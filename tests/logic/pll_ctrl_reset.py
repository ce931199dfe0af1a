import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from feedback import hold_in_reset
from pll_ctrl_cases import record

EDGES = 10
OUTPUTS = ("read_data", "en", "fast", "cal", "p0", "p1", "pump_en", "band", "div", "trim", "locked", "fault",
           "duty_enable", "duty_swap", "duty_code")


def unknown_bits(dut):
    return {name: sum(bit not in "01" for bit in str(getattr(dut, name).value)) for name in OUTPUTS}


# every flop starts unknown in Icarus, so this is run as the first thing in a fresh simulation
@cocotb.test()
async def unknown_outputs_after_reset(dut):
    record("unknown_outputs", -1)
    hold_in_reset(dut)
    Clock(dut.ref_clk, 25, unit="ns", impl="gpi").start(start_high=False)
    await ClockCycles(dut.ref_clk, 3)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1

    # the internal reset is held two more edges by its synchroniser, so the count runs past it
    worst = 0
    for edge in range(1, EDGES + 1):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        unknown = unknown_bits(dut)
        total = sum(unknown.values())
        if total:
            dut._log.info("unknown output bits at edge %d after release: %d %s", edge, total, unknown)
        worst = max(worst, total)
    record("unknown_outputs", worst)
    assert worst == 0, f"up to {worst} unknown output bits in the first {EDGES} edges after release"
