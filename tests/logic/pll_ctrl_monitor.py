import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from feedback import (ENABLE, ERR_BIT, LOST_BIT, MANUAL, MON_FLAG_BIT, NOFB_BIT, NOLOCK_BIT, START, STATE, STATES,
                      hold_in_reset, read_register, refused_write, wait_for, write_register)
from pll.monitor_bench import DIVIDES, OFF_PERCENT, WINDOW, rising_edges

REF_PERIOD_FS = 25_000_000
LOW, HIGH = 1020, 1028
BAND = 3

# BIAS, PRESET, TRIM, CLOSE and four lock-detector windows take about 630 cycles
LOCK_LIMIT = 1000
INSIDE_WINDOWS = 4


def gap_cycles(period_fs):
    """Cycles beyond 1024 between back-to-back reads. With FB near REF they are 5 to 7: one cycle raises the
    next request, the acknowledge falls three FB edges after the request does, and the read follows on the
    third REF edge after that. A slower FB stretches those three edges to up to 3 FB periods, so the widest
    gap grows to 4 + floor(3 T_FB / T_REF)."""
    return range(5, max(7, 4 + math.floor(3 * (period_fs or REF_PERIOD_FS) / REF_PERIOD_FS)) + 1)


# a stalled handshake is given up on its 64th cycle
STALL_CYCLES = 64

# the first window opens two cycles after CLOSE and is read about 1030 cycles later
FIRST_READ_LIMIT = 2 * WINDOW

MONITOR_IDLE, MONITOR_ARM, MONITOR_OPEN, MONITOR_CLOSE = range(4)
RUNNING_STATES = {STATE[name] for name in ("CLOSE", "LOCKING", "LOCKED", "FAULT")}
OUTPUTS = ("read_data", "en", "fast", "cal", "p0", "p1", "pump_en", "band", "div", "trim", "locked", "fault",
           "duty_enable", "duty_swap", "duty_code")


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
    edge and the clock restarts low, so no edge is lost or added. Every period is kept in segments, so
    the edges of any window can be counted afterwards."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.period_fs = None
        self.changed_fs = 0
        self.segments = []

    async def _halt(self):
        if self.clock is not None:
            await FallingEdge(self.dut.fb)
            self.clock.stop()
            self.clock = None

    async def set_count(self, x):
        """FB with 1024 f_FB / f_REF = x, on a period of an even number of femtoseconds."""
        period = 2 * round(WINDOW * REF_PERIOD_FS / x / 2)
        await self._halt()
        self.clock = Clock(self.dut.fb, period, unit="fs", impl="gpi")
        self.clock.start(start_high=False)
        self.period_fs = period
        self.changed_fs = get_sim_time("fs")
        self.segments.append((self.changed_fs, period))
        self.dut._log.info("FB at 1024 f_FB / f_REF = %.5f", WINDOW * REF_PERIOD_FS / period)

    async def stop(self):
        """FB held low from its next falling edge."""
        await self._halt()
        self.period_fs = None
        self.changed_fs = get_sim_time("fs")
        self.segments.append((self.changed_fs, None))
        self.dut._log.info("FB stopped")

    @property
    def running(self):
        return self.clock is not None


class Watch:
    """Follows the monitor on every REF edge. Each read must come from a request of exactly 1024 cycles
    whose count equals FB's rising edges while the request was high, must set MON_FLAG when outside the
    range and leave it alone inside, and back-to-back reads must be spaced as the timing table gives. A
    stall must come only with FB stopped and must set MON_FLAG and clear MON_COUNT. A window may be dropped
    only by a DIV write or ENABLE low, and the monitor must leave IDLE whenever the sequencer is in CLOSE,
    LOCKING, LOCKED or FAULT."""

    # signals read on every edge, while arming or closing, and while closing
    EVERY = ("monitor", "monitor_request", "monitor_count", "monitor_flag", "state", "enable")
    HANDSHAKE = ("monitor_timer", "monitor_ack_seen", "monitor_ack_sync")
    RANGE = ("monitor_low", "monitor_high")

    def __init__(self, dut, clock):
        self.dut = dut
        self.clock = clock
        self.handles = {name: getattr(dut, name) for name in self.EVERY + self.HANDSHAKE + self.RANGE
                        + ("div_accepted", "clear_flag")}
        self.cycle = 0
        self.last = None
        self.window = None
        self.previous = None
        self.updates = []
        self.stalls = []
        self.drops = []
        self.misses = []
        self.checked = 0

    def miss(self, text):
        self.dut._log.error("cycle %d: %s", self.cycle, text)
        self.misses.append(text)

    def read(self, name):
        return int(self.handles[name].value)

    def sample(self):
        values = {name: self.read(name) for name in self.EVERY}
        if values["monitor"] in (MONITOR_ARM, MONITOR_CLOSE):
            values.update((name, self.read(name)) for name in self.HANDSHAKE)
        if values["monitor"] == MONITOR_CLOSE:
            values.update((name, self.read(name)) for name in self.RANGE)
        return values

    async def run(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            if int(self.dut.rst_n.value) == 0:
                self.last = self.window = self.previous = None
                continue
            now = self.sample()
            if self.last is not None:
                self.step(self.last, now)
            self.last = now

    def step(self, last, now):
        is_read = (last["monitor"] == MONITOR_CLOSE and now["monitor"] == MONITOR_ARM and last["monitor_ack_seen"]
                and not last["monitor_ack_sync"])
        stall = (not is_read and last["monitor"] in (MONITOR_ARM, MONITOR_CLOSE) and now["monitor"] == MONITOR_ARM
                 and last["monitor_timer"] == STALL_CYCLES - 1)
        drop = last["monitor"] != MONITOR_IDLE and now["monitor"] == MONITOR_IDLE
        outside = is_read and not last["monitor_low"] <= now["monitor_count"] <= last["monitor_high"]

        if last["monitor"] == MONITOR_IDLE:
            due = last["state"] in RUNNING_STATES and last["enable"] and not self.read("div_accepted")
            if due and now["monitor"] == MONITOR_IDLE:
                self.miss(f"no window armed in {STATES[last['state']]}")
            elif not due and now["monitor"] != MONITOR_IDLE:
                self.miss(f"a window armed in {STATES[last['state']]}")

        if is_read:
            self.update(now)
        elif stall:
            self.stall(last, now)
        elif drop:
            if last["enable"] and not self.read("div_accepted"):
                self.miss("a window dropped with ENABLE high and no DIV write")
            self.drops.append(self.cycle)
            self.window = self.previous = None
        elif now["monitor_count"] != last["monitor_count"]:
            self.miss(f"MON_COUNT changed from {last['monitor_count']} to {now['monitor_count']} outside a read")

        expected_flag = (last["monitor_flag"] and not self.read("clear_flag")) or outside or stall
        if now["monitor_flag"] != expected_flag:
            self.miss(f"MON_FLAG {now['monitor_flag']} where {int(expected_flag)} was due")

        fs = get_sim_time("fs")
        if now["monitor_request"] and not last["monitor_request"]:
            self.window = {"start_cycle": self.cycle, "start_fs": fs, "start_state": STATES[now["state"]],
                           "states": {STATES[now["state"]]}, "length": None, "end_fs": None}
        elif self.window is not None:
            self.window["states"].add(STATES[now["state"]])
            if not now["monitor_request"] and last["monitor_request"]:
                self.window["length"] = self.cycle - self.window["start_cycle"]
                self.window["end_fs"] = fs

    def update(self, now):
        count = now["monitor_count"]
        window = self.window
        self.window = None
        if window is None or window["end_fs"] is None:
            self.miss(f"MON_COUNT {count} read without a complete window")
            return
        update = dict(window, count=count, cycle=self.cycle, flag=now["monitor_flag"])
        if window["length"] != WINDOW:
            self.miss(f"window of {window['length']} cycles, not {WINDOW}")
        inside, closed = rising_edges(self.clock.segments, window["start_fs"], window["end_fs"])
        self.checked += 1
        if not inside <= count <= closed:
            self.miss(f"MON_COUNT {count}, expected {inside}" + ("" if inside == closed else f" to {closed}"))
        gap = None if self.previous is None else self.cycle - self.previous["cycle"] - WINDOW
        if gap is not None and gap not in gap_cycles(self.clock.period_fs):
            self.miss(f"updates {WINDOW} + {gap} cycles apart")
        spacing = "first of its run" if gap is None else f"{WINDOW + gap} cycles after the last"
        self.dut._log.info("MON_COUNT %d from a window of %s cycles from %s through %s, %s", count, window["length"],
                           window["start_state"], "/".join(sorted(window["states"])), spacing)
        self.previous = update
        self.updates.append(update)

    def stall(self, last, now):
        if self.clock.running:
            self.miss("a handshake stalled with FB running")
        if now["monitor_count"] != 0:
            self.miss(f"MON_COUNT {now['monitor_count']} after a stall")
        phase = "arm" if last["monitor"] == MONITOR_ARM else "close"
        self.dut._log.info("handshake stalled while %s", "arming" if phase == "arm" else "closing")
        self.stalls.append({"cycle": self.cycle, "phase": phase, "window": self.window})
        self.window = self.previous = None

    async def next_update(self, limit=WINDOW + 200):
        """The next update, or None when none comes within limit cycles."""
        done = len(self.updates)
        found = await wait_for(self.dut, lambda: len(self.updates) > done, limit)
        return None if found is None else self.updates[done]

    async def next_stall(self, limit):
        """Cycles to the next stall, or None when none comes within limit cycles."""
        done = len(self.stalls)
        return await wait_for(self.dut, lambda: len(self.stalls) > done, limit)


async def bring_up(dut, x, phase_ns=0):
    """REF, and FB at x unless x is None, which leaves FB low from time zero."""
    hold_in_reset(dut)
    Clock(dut.ref_clk, 25, unit="ns", impl="gpi").start()
    if phase_ns:
        await Timer(phase_ns, unit="ns")
    clock = FeedbackClock(dut)
    if x is not None:
        await clock.set_count(x)
    watch = Watch(dut, clock)
    cocotb.start_soon(watch.run())
    await ClockCycles(dut.ref_clk, 4)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return clock, watch


async def start_manual(dut, n, low=LOW, high=HIGH):
    """MANUAL start with a fixed band, so the sequencer goes through PRESET to CLOSE and LOCKING on the bench's FB."""
    await write_register(dut, "DIV", n)
    await write_register(dut, "MON_HI", high)
    await write_register(dut, "MON_LO", low)
    await write_register(dut, "BAND", BAND)
    await write_register(dut, "CTRL", ENABLE | START | MANUAL)


async def start_locked(dut, n, low=LOW, high=HIGH):
    await start_manual(dut, n, low, high)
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
            if update["states"] != {"LOCKED"}:
                watch.miss(f"an inside window ran through {sorted(update['states'])}, not LOCKED alone")
            if await flag(dut):
                raised = 1
                watch.miss(f"MON_FLAG raised by a count of {update['count']} inside {LOW} to {HIGH}")
                await clear_flag(dut)
    record("flag_inside", n, raised)

    if int(dut.state.value) != STATE["LOCKED"]:
        watch.miss("the sequencer left LOCKED")
    finish(watch, f"range_{n}")


# FB off frequency from the start: windows in LOCKING, through the retries and in FAULT

@cocotb.test()
@cocotb.parametrize(case=tuple(OFF_PERCENT))
async def off_frequency(dut, case):
    """FB 5 % or 30 % off never locks, so the sequencer retries from PRESET and ends in FAULT_NOLOCK after
    about 2200 cycles. The first window opens in LOCKING and the second runs into FAULT, and each must
    set MON_FLAG."""
    record("flag_off", case, 0)
    clock, watch = await bring_up(dut, WINDOW * (1 + OFF_PERCENT[case] / 100))
    await start_manual(dut, 16)
    updates = []
    flags = []
    for _ in range(2):
        update = await watch.next_update(FIRST_READ_LIMIT)
        if update is None:
            watch.miss("no MON_COUNT update")
            break
        updates.append(update)
        flags.append(await flag(dut))
        if not flags[-1]:
            watch.miss(f"MON_FLAG not raised by a count of {update['count']} through "
                       f"{'/'.join(sorted(update['states']))}")
        await clear_flag(dut)

    in_locking = bool(updates) and updates[0]["start_state"] == "LOCKING"
    if not in_locking:
        watch.miss("the first window did not open in LOCKING")
    into_fault = len(updates) == 2 and "FAULT" in updates[1]["states"]
    if not into_fault:
        watch.miss("the second window did not run into FAULT")
    if any("LOCKED" in update["states"] for update in updates):
        watch.miss("the sequencer reached LOCKED")
    if not await read_register(dut, "STATUS") & NOLOCK_BIT:
        watch.miss("FAULT_NOLOCK not raised")
    record("flag_off", case, int(len(flags) == 2 and all(flags) and in_locking and into_fault))
    finish(watch, case)


# FB stopped inside a window of a locked loop, or never started

@cocotb.test()
async def stopped_in_lock(dut):
    """FB stops 400 cycles into a window, so the acknowledge stays high: the close handshake stalls
    64 cycles after the window, and every arming after it stalls again."""
    record("flag_stopped", "stopped_in_lock", 0)
    clock, watch = await bring_up(dut, HIGH - 0.5)
    await start_locked(dut, 16)
    assert await watch.next_update() is not None, "no window completed"
    await clear_flag(dut)
    await ClockCycles(dut.ref_clk, 400)
    assert int(dut.monitor.value) == MONITOR_OPEN, "no window open"

    await clock.stop()
    raised = []
    cycles = await watch.next_stall(WINDOW - 400 + STALL_CYCLES + 10)
    if cycles is None or watch.stalls[-1]["phase"] != "close":
        watch.miss("no stall in the close handshake")
    raised.append(await flag(dut))
    if await read_register(dut, "MON_COUNT") != 0:
        watch.miss("MON_COUNT not cleared by the stall")

    await clear_flag(dut)
    cycles = await watch.next_stall(STALL_CYCLES + 4)
    if cycles is None or watch.stalls[-1]["phase"] != "arm":
        watch.miss("no stall while arming after the first")
    raised.append(await flag(dut))
    if not all(raised):
        watch.miss(f"MON_FLAG after the stalls {raised}")

    status = await read_register(dut, "STATUS")
    if status & 0xF != STATE["FAULT"] or not status & NOFB_BIT:
        watch.miss(f"STATUS {status:#06x} without FAULT and FAULT_NOFB")
    record("flag_stopped", "stopped_in_lock", int(len(raised) == 2 and all(raised) and len(watch.stalls) >= 2))
    finish(watch, "stopped_in_lock")


@cocotb.test()
async def stopped_from_start(dut):
    """With no FB edge at all the acknowledge never rises: the first window, opened in LOCKING, stalls
    in its close handshake, and so does the next one."""
    record("flag_stopped", "stopped_from_start", 0)
    clock, watch = await bring_up(dut, None)
    await start_manual(dut, 16)
    raised = []
    for limit in (LOCK_LIMIT + WINDOW + STALL_CYCLES, WINDOW + STALL_CYCLES + 10):
        cycles = await watch.next_stall(limit)
        stall = watch.stalls[-1] if watch.stalls else None
        if cycles is None or stall["phase"] != "close":
            watch.miss("no stall in the close handshake")
            break
        if stall["window"] is None or stall["window"]["length"] != WINDOW:
            watch.miss("a stall without a complete window before it")
        raised.append(await flag(dut))
        if await read_register(dut, "MON_COUNT") != 0:
            watch.miss("MON_COUNT not 0 after the stall")
        await clear_flag(dut)

    first = watch.stalls[0]["window"] if watch.stalls else None
    if first is None or first["start_state"] != "LOCKING":
        watch.miss("the first window did not open in LOCKING")
    if not all(raised):
        watch.miss(f"MON_FLAG after the stalls {raised}")
    if watch.updates:
        watch.miss("MON_COUNT read with FB stopped")
    record("flag_stopped", "stopped_from_start", int(len(raised) == 2 and all(raised)))
    finish(watch, "stopped_from_start")


# windows broken by a DIV write or ENABLE low

@cocotb.test()
@cocotb.parametrize(cause=("div_write", "handshake", "enable_low"))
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

    broken = watch.cycle
    drops = len(watch.drops)
    after = len(watch.updates)
    if cause in ("div_write", "handshake"):
        await write_register(dut, "DIV", 17)
    else:
        await write_register(dut, "CTRL", 0)
        await ClockCycles(dut.ref_clk, 20)
        await write_register(dut, "CTRL", ENABLE | START | MANUAL)
    if len(watch.drops) != drops + 1:
        watch.miss(f"{len(watch.drops) - drops} windows dropped, not one")
    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["LOCKED"], LOCK_LIMIT)
    assert cycles is not None, f"no relock within {LOCK_LIMIT} cycles"
    if any(update["start_cycle"] < broken for update in watch.updates[after:]):
        watch.miss("MON_COUNT updated from the broken window")
    if await read_register(dut, "MON_COUNT") != last["count"]:
        watch.miss("MON_COUNT lost the last complete window's count")
    if await flag(dut):
        watch.miss("MON_FLAG raised by the broken window")

    for _ in range(2):
        if await watch.next_update() is None:
            watch.miss("windows did not resume after the restart")
    if await flag(dut):
        watch.miss("MON_FLAG raised after relock")
    finish(watch, cause)


# a window that spans a loss of lock is read, not dropped

@cocotb.test()
async def lock_lost(dut):
    """FB at 67/64 until the lock detector drops LOCKED, then back half a count under MON_HI. The window
    that spans it goes on through LOCKING, counts the fast stretch above MON_HI and sets MON_FLAG and
    LOST, and the windows after the relock are inside and leave the flag clear."""
    inside = HIGH - 0.5
    clock, watch = await bring_up(dut, inside)
    await start_locked(dut, 16)
    assert await watch.next_update() is not None, "no window completed"
    await clear_flag(dut)
    await ClockCycles(dut.ref_clk, 400)
    assert int(dut.monitor.value) == MONITOR_OPEN and watch.window is not None, "no window open"
    spanning = watch.window["start_cycle"]

    await clock.set_count(1072)
    left = await wait_for(dut, lambda: int(dut.state.value) != STATE["LOCKED"], 200)
    assert left is not None, "the lock held with FB 4.7 % fast"
    await clock.set_count(inside)

    update = await watch.next_update()
    if update is None or update["start_cycle"] != spanning:
        watch.miss("the window that spans the loss of lock was not read")
    else:
        if not {"LOCKED", "LOCKING"} <= update["states"]:
            watch.miss(f"the spanning window ran through {sorted(update['states'])}")
        if update["count"] <= HIGH:
            watch.miss(f"the spanning window counted {update['count']}, not above {HIGH}")
        if not await flag(dut):
            watch.miss("MON_FLAG not raised by the spanning window")
    if not await read_register(dut, "STATUS") & LOST_BIT:
        watch.miss("LOST not set")

    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["LOCKED"], LOCK_LIMIT)
    assert cycles is not None, f"no relock within {LOCK_LIMIT} cycles"
    await clear_flag(dut)
    for _ in range(2):
        update = await clean_update(dut, watch, clock)
        if update is not None and await flag(dut):
            watch.miss(f"MON_FLAG raised by a count of {update['count']} after the relock")
    finish(watch, "lock_lost")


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
    attempts = (("MON_HI", HIGH, HIGH, False), ("MON_LO", LOW, LOW, False), ("MON_LO", HIGH + 1, LOW, True),
                ("MON_HI", LOW - 1, HIGH, True), ("MON_LO", HIGH, HIGH, False), ("MON_HI", HIGH - 1, HIGH, True),
                ("MON_HI", HIGH, HIGH, False), ("MON_COUNT", 0x1234, 0, False))
    misses = [miss for attempt in attempts if (miss := await refused_write(dut, *attempt))]
    assert not misses, "; ".join(misses)
