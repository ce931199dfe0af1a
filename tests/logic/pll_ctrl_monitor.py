import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from feedback import (ENABLE, ERR_BIT, LOST_BIT, MANUAL, MON_FLAG_BIT, START, STATE, read_register, wait_for,
                      write_register)
from pll.monitor_bench import DIVIDES, WINDOW, expected_counts

REF_PERIOD_FS = 25_000_000
LOW, HIGH = 1020, 1028
BAND = 3

# BIAS, PRESET, CLOSE and four lock-detector windows take about 610 cycles
LOCK_LIMIT = 1000
INSIDE_WINDOWS = 4

# reads come 1024 + 5 to 7 cycles apart: one cycle raises the next request, the acknowledge falls three FB edges after
# the request does, and the read follows on the third REF edge after that
GAP_CYCLES = range(5, 8)

MONITOR_IDLE, MONITOR_OPEN, MONITOR_CLOSE = range(3)
OUTPUTS = ("read_data", "en", "fast", "cal", "p0", "p1", "pump_en", "band", "div", "locked", "fault")


def record(group, key, value):
    """Figures for the bench, kept beside the results file."""
    path = os.environ.get("MONITOR_FIGURES")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as file:
            figures = json.load(file)
    figures.setdefault(group, {})[str(key)] = value
    with open(path, "w") as file:
        json.dump(figures, file, indent=1, sort_keys=True)


class FeedbackClock:
    """FB driven straight from the bench at a set ratio to REF. A new period takes effect at a falling
    edge and the clock restarts low, so no edge is lost or added."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.period_fs = None
        self.changed_fs = 0

    async def set_count(self, x):
        """FB with 1024 f_FB / f_REF = x, on a period of an even number of femtoseconds."""
        period = 2 * round(WINDOW * REF_PERIOD_FS / x / 2)
        if self.clock is not None:
            await FallingEdge(self.dut.fb)
            self.clock.stop()
        self.clock = Clock(self.dut.fb, period, unit="fs", impl="gpi")
        self.clock.start(start_high=False)
        self.period_fs = period
        self.changed_fs = get_sim_time("fs")
        self.dut._log.info("FB at 1024 f_FB / f_REF = %.5f", WINDOW * REF_PERIOD_FS / period)


class Watch:
    """Follows the monitor on every REF edge and checks each MON_COUNT update: a request of exactly
    1024 cycles, the sequencer in LOCKED from the request to the read, the count against FB's period,
    and the spacing of back-to-back updates."""

    def __init__(self, dut, clock):
        self.dut = dut
        self.clock = clock
        self.cycle = 0
        self.request = 0
        self.monitor = MONITOR_IDLE
        self.state = STATE["OFF"]
        self.count = 0
        self.window = None
        self.previous = None
        self.updates = []
        self.misses = []
        self.checked = 0

    def miss(self, text):
        self.dut._log.error("cycle %d: %s", self.cycle, text)
        self.misses.append(text)

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            if int(dut.rst_n.value) == 0:
                self.request, self.monitor, self.state, self.count = 0, MONITOR_IDLE, STATE["OFF"], 0
                self.window = self.previous = None
                continue
            now = get_sim_time("fs")
            request = int(dut.monitor_request.value)
            monitor = int(dut.monitor.value)
            count = int(dut.monitor_count.value)
            state = int(dut.state.value)

            # a handshake that ends with the sequencer in LOCKED is a read, any other ending drops the window
            if self.monitor == MONITOR_CLOSE and monitor == MONITOR_IDLE and self.state == STATE["LOCKED"]:
                self.update(count)
            elif count != self.count:
                self.miss(f"MON_COUNT changed from {self.count} to {count} outside a read")

            if request and not self.request:
                self.window = {"start_cycle": self.cycle, "start_fs": now, "locked": state == STATE["LOCKED"],
                               "length": None, "period_fs": self.clock.period_fs, "clean": self.clock.changed_fs <= now}
            elif self.window is not None:
                self.window["locked"] &= state == STATE["LOCKED"]
                if not request and self.request:
                    self.window["length"] = self.cycle - self.window["start_cycle"]
                    self.window["clean"] &= self.clock.changed_fs <= self.window["start_fs"]
            # a stay outside LOCKED ends the run of back-to-back windows
            if state != STATE["LOCKED"]:
                self.previous = None

            self.request, self.monitor, self.state, self.count = request, monitor, state, count

    def update(self, count):
        window = self.window
        self.window = None
        if window is None:
            self.miss(f"MON_COUNT {count} read without a window")
            return
        update = dict(window, count=count, cycle=self.cycle)
        if not window["locked"]:
            self.miss(f"MON_COUNT {count} read from a window that left LOCKED")
        if window["length"] != WINDOW:
            self.miss(f"window of {window['length']} cycles, not {WINDOW}")
        if window["clean"]:
            self.checked += 1
            allowed = expected_counts(REF_PERIOD_FS, window["period_fs"])
            if count not in allowed:
                self.miss(f"MON_COUNT {count}, expected one of {sorted(allowed)}")
        gap = None if self.previous is None else self.cycle - self.previous["cycle"] - WINDOW
        if gap is not None and gap not in GAP_CYCLES:
            self.miss(f"updates {WINDOW} + {gap} cycles apart")
        spacing = "first of its run" if gap is None else f"{WINDOW + gap} cycles after the last"
        self.dut._log.info("MON_COUNT %d from a window of %s cycles, %s", count, window["length"], spacing)
        self.previous = update
        self.updates.append(update)

    async def next_update(self, limit=WINDOW + 200):
        """The next update, or None when none comes within limit cycles."""
        done = len(self.updates)
        found = await wait_for(self.dut, lambda: len(self.updates) > done, limit)
        return None if found is None else self.updates[done]


async def bring_up(dut, x, phase_ns=0):
    dut.rst_n.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.write.value = 0
    dut.fb.value = 0
    Clock(dut.ref_clk, 25, unit="ns", impl="gpi").start()
    if phase_ns:
        await Timer(phase_ns, unit="ns")
    clock = FeedbackClock(dut)
    await clock.set_count(x)
    watch = Watch(dut, clock)
    cocotb.start_soon(watch.run())
    await ClockCycles(dut.ref_clk, 4)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return clock, watch


async def start_locked(dut, n, low=LOW, high=HIGH):
    """MANUAL start with a fixed band, so the sequencer goes through PRESET and LOCKING to LOCKED on the bench's FB."""
    await write_register(dut, "DIV", n)
    await write_register(dut, "MON_HI", high)
    await write_register(dut, "MON_LO", low)
    await write_register(dut, "BAND", BAND)
    await write_register(dut, "CTRL", ENABLE | START | MANUAL)
    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["LOCKED"], LOCK_LIMIT)
    assert cycles is not None, f"no lock within {LOCK_LIMIT} cycles"


async def flag(dut):
    return int(bool(await read_register(dut, "STATUS") & MON_FLAG_BIT))


async def clear_flag(dut):
    await write_register(dut, "STATUS", MON_FLAG_BIT)


async def clean_update(dut, watch, clock):
    """The first update from a window that started after FB's last change. The flag is cleared after
    each update before it, so it then shows that window alone."""
    while True:
        update = await watch.next_update()
        if update is None:
            watch.miss("no MON_COUNT update within a window and its handshake")
            return None
        if update["start_fs"] >= clock.changed_fs:
            return update
        await clear_flag(dut)


async def switch(dut, clock, x):
    """A new FB period, and the flag cleared of what the old one raised."""
    await clock.set_count(x)
    await clear_flag(dut)


def finish(watch, test):
    record("windows", test, watch.checked)
    assert not watch.misses, f"{len(watch.misses)} misses, the first: {watch.misses[0]}"


# flag above, below and inside the range at every N

@cocotb.test()
@cocotb.parametrize(n=DIVIDES)
async def monitor_range(dut, n):
    above, below = 1.01 * HIGH, 0.99 * LOW
    clock, watch = await bring_up(dut, above, phase_ns=3.1 * (n - 13))
    await start_locked(dut, n)

    update = await clean_update(dut, watch, clock)
    raised = await flag(dut)
    record("flag_above", n, raised if update else 0)
    if not raised:
        watch.miss("MON_FLAG not raised 1 % above the range")
    if update and update["count"] != await read_register(dut, "MON_COUNT"):
        watch.miss("MON_COUNT reads back other than the count")
    if raised:
        await write_register(dut, "STATUS", LOST_BIT | ERR_BIT)
        if not await flag(dut):
            watch.miss("MON_FLAG cleared by a STATUS write without bit 9")
        await clear_flag(dut)
        if await flag(dut):
            watch.miss("MON_FLAG not cleared by writing bit 9")

    await switch(dut, clock, below)
    update = await clean_update(dut, watch, clock)
    raised = await flag(dut) if update else 0
    record("flag_below", n, raised)
    if not raised:
        watch.miss("MON_FLAG not raised 1 % below the range")

    raised = 0
    for x in (LOW + 0.5, HIGH - 0.5):
        await switch(dut, clock, x)
        for _ in range(INSIDE_WINDOWS):
            update = await clean_update(dut, watch, clock)
            if update is None:
                raised = 1
                break
            if await flag(dut):
                raised = 1
                watch.miss(f"MON_FLAG raised by a count of {update['count']} inside {LOW} to {HIGH}")
                await clear_flag(dut)
    record("flag_inside", n, raised)

    if int(dut.state.value) != STATE["LOCKED"]:
        watch.miss("the sequencer left LOCKED")
    finish(watch, f"range_{n}")


# windows broken by a DIV write, ENABLE low or a loss of lock

@cocotb.test()
@cocotb.parametrize(cause=("div_write", "handshake", "enable_low", "lock_lost"))
async def broken_window(dut, cause):
    """The broken window would count 1027 or 1028, and the last complete one, with FB switched
    halfway, 1025 or 1026, so a read of the broken window shows in MON_COUNT."""
    inside = HIGH - 0.5
    clock, watch = await bring_up(dut, LOW + 3.3)
    await start_locked(dut, 16)
    assert await watch.next_update() is not None, "no window completed"
    await ClockCycles(dut.ref_clk, WINDOW // 2)
    await clock.set_count(inside)
    last = await watch.next_update()
    assert last is not None, "no window completed after the switch"

    if cause == "handshake":
        closing = await wait_for(dut, lambda: int(dut.monitor.value) == MONITOR_CLOSE, WINDOW + 100)
        assert closing is not None, "no window reached its handshake"
    else:
        await ClockCycles(dut.ref_clk, 400)
        assert int(dut.monitor.value) == MONITOR_OPEN, "no window open"

    updates = len(watch.updates)
    if cause in ("div_write", "handshake"):
        await write_register(dut, "DIV", 17)
    elif cause == "enable_low":
        await write_register(dut, "CTRL", 0)
        await ClockCycles(dut.ref_clk, 20)
        await write_register(dut, "CTRL", ENABLE | START | MANUAL)
    else:
        # 67 counts in 64 make a bad window, and FB comes back at once so that LOCKED returns inside the broken window
        await clock.set_count(1072)
        left = await wait_for(dut, lambda: int(dut.state.value) != STATE["LOCKED"], 200)
        assert left is not None, "the lock held with FB 4.7 % fast"
        await clock.set_count(inside)
    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["LOCKED"], LOCK_LIMIT)
    assert cycles is not None, f"no relock within {LOCK_LIMIT} cycles"
    if len(watch.updates) > updates:
        watch.miss("MON_COUNT updated from the broken window")
    if await read_register(dut, "MON_COUNT") != last["count"]:
        watch.miss("MON_COUNT lost the last complete window's count")
    if await flag(dut):
        watch.miss("MON_FLAG raised by the broken window")

    for _ in range(2):
        if await watch.next_update() is None:
            watch.miss("windows did not resume after relock")
    if await flag(dut):
        watch.miss("MON_FLAG raised after relock")
    finish(watch, cause)


# reset in mid-window

def unknown_bits(dut):
    return sum(bit not in "01" for name in OUTPUTS for bit in str(getattr(dut, name).value))


@cocotb.test()
async def reset_mid_window(dut):
    clock, watch = await bring_up(dut, 1.01 * HIGH)
    await start_locked(dut, 15)
    assert await watch.next_update() is not None, "no window completed"
    assert await flag(dut), "MON_FLAG not raised above the range"
    await ClockCycles(dut.ref_clk, 300)

    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await ClockCycles(dut.ref_clk, 10)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    unknown = 0
    for _ in range(10):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        unknown = max(unknown, unknown_bits(dut))
    if unknown:
        watch.miss(f"{unknown} unknown output bits after reset")
    values = {name: await read_register(dut, name) for name in ("MON_LO", "MON_HI", "MON_COUNT")}
    if values != {"MON_LO": 0, "MON_HI": 0xFFFF, "MON_COUNT": 0}:
        watch.miss(f"registers after reset {values}")
    if await flag(dut):
        watch.miss("MON_FLAG set after reset")

    # the reset range can never raise the flag, even 1 % above the programmed one
    await write_register(dut, "DIV", 15)
    await write_register(dut, "CTRL", ENABLE | START | MANUAL)
    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["LOCKED"], LOCK_LIMIT)
    assert cycles is not None, f"no relock within {LOCK_LIMIT} cycles"
    if await watch.next_update() is None:
        watch.miss("no window after reset")
    if await flag(dut):
        watch.miss("MON_FLAG raised with the reset range")
    finish(watch, "reset")


# refused range

@cocotb.test()
async def refused_range(dut):
    await bring_up(dut, 1024.3)
    misses = []

    async def attempt(name, value, kept, refused):
        await write_register(dut, name, value)
        read = await read_register(dut, name)
        error = bool(await read_register(dut, "STATUS") & ERR_BIT)
        if read != kept or error != refused:
            misses.append(f"{name} = {value}: reads {read}, ERR {int(error)}")
        await write_register(dut, "STATUS", ERR_BIT)

    await attempt("MON_HI", HIGH, HIGH, False)
    await attempt("MON_LO", LOW, LOW, False)
    await attempt("MON_LO", HIGH + 1, LOW, True)
    await attempt("MON_HI", LOW - 1, HIGH, True)
    await attempt("MON_LO", HIGH, HIGH, False)
    await attempt("MON_HI", HIGH - 1, HIGH, True)
    await attempt("MON_HI", HIGH, HIGH, False)
    await attempt("MON_COUNT", 0x1234, 0, False)
    assert not misses, "; ".join(misses)
