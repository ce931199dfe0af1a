import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from duty_comparator import OFFSET, DutyComparator, resolved
from feedback import (DUTY_EN, DUTY_FLAG_BIT, ENABLE, ERR_BIT, LOST_BIT, MANUAL, MON_FLAG_BIT, PERIOD_PS, START,
                      STATE, Feedback, TrimWatch, hold_in_reset, read_register, refused_write, table, wait_for,
                      write_register)

PERIOD_NS = PERIOD_PS / 1000
BITS = 7
DUTIES = (0.40, 0.45, 0.50, 0.55, 0.60)

# DUTY_LO = 58 and DUTY_HI = 70 hold 45.3 to 54.7 %
LOW, HIGH = 58, 70
ABOVE, BELOW, INSIDE = 0.56, 0.44, 0.50

LOCK_LIMIT = 1500
FAULT_LIMIT = 400


def timing(dut):
    """DUTY_START, the cycles of one bit and of one reading, from pll_ctrl's own constants."""
    start, settle = int(dut.DUTY_START.value), int(dut.DUTY_SETTLE.value)
    bit = settle + 2
    return start, settle, bit, 2 * BITS * bit


class Watch:
    """Follows the duty pins on every REF edge. With duty_enable low, duty_code and duty_swap must be 0.
    The first trial code must come DUTY_START cycles after duty_enable rises and each later change of the
    code or of SWAP one bit's cycles after the last. A reading is the edge on which SWAP returns low with
    duty_enable still high, and it must come one reading's cycles after the last or after the first trial
    code; DUTY and DUTY_FLAG may change only there."""

    def __init__(self, dut):
        self.dut = dut
        self.start, self.settle, self.bit, self.length = timing(dut)
        self.cycle = 0
        self.last = None
        self.enabled_at = None
        self.changed_at = None
        self.since = None
        self.readings = []
        self.aborts = []
        self.states = set()
        self.misses = []

    def miss(self, text):
        self.dut._log.error("cycle %d: %s", self.cycle, text)
        self.misses.append(text)

    def sample(self):
        names = ("duty_enable", "duty_code", "duty_swap", "duty_reading", "duty_flag", "clear_duty_flag", "state")
        return {name: resolved(getattr(self.dut, name)) for name in names}

    async def run(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            now = self.sample()
            if int(self.dut.rst_n.value) == 0 or None in now.values():
                if self.last is not None and self.last["duty_enable"]:
                    self.aborts.append(self.cycle)
                self.last = None
                self.enabled_at = self.changed_at = self.since = None
                continue
            if self.last is not None:
                self.step(self.last, now)
            self.last = now

    def step(self, last, now):
        pins = (now["duty_code"], now["duty_swap"])
        reading = last["duty_swap"] and not now["duty_swap"] and now["duty_enable"]
        if not now["duty_enable"]:
            if pins != (0, 0):
                self.miss(f"code {pins[0]} and SWAP {pins[1]} with duty_enable low")
            if last["duty_enable"]:
                self.aborts.append(self.cycle)
            self.enabled_at = self.changed_at = self.since = None
        elif not last["duty_enable"]:
            self.enabled_at = self.cycle
            if pins != (0, 0):
                self.miss("a trial code on the edge that raised duty_enable")
        elif pins != (last["duty_code"], last["duty_swap"]):
            if self.changed_at is None:
                if self.cycle - self.enabled_at != self.start:
                    self.miss(f"first trial code {self.cycle - self.enabled_at} cycles after duty_enable")
                self.since = self.cycle
            elif self.cycle - self.changed_at != self.bit:
                self.miss(f"code or SWAP changed {self.cycle - self.changed_at} cycles after the last change")
            self.changed_at = self.cycle
        if now["duty_enable"]:
            self.states.add(now["state"])

        if reading:
            if self.since is None or self.cycle - self.since != self.length:
                self.miss(f"a reading {self.cycle - (self.since or 0)} cycles after its first trial code, "
                          f"not {self.length}")
            self.since = self.cycle
            self.readings.append({"cycle": self.cycle, "value": now["duty_reading"], "flag": now["duty_flag"],
                                  "state": now["state"]})
        else:
            if now["duty_reading"] != last["duty_reading"]:
                self.miss(f"DUTY changed from {last['duty_reading']} to {now['duty_reading']} outside a reading")
            if now["duty_flag"] and not last["duty_flag"]:
                self.miss("DUTY_FLAG set outside a reading")
        if not now["duty_flag"] and last["duty_flag"] and not now["clear_duty_flag"]:
            self.miss("DUTY_FLAG cleared without a STATUS write")

    async def next_reading(self, limit=None):
        """The next reading, or None when none comes within limit cycles."""
        done = len(self.readings)
        limit = limit or self.start + self.length + 10
        found = await wait_for(self.dut, lambda: len(self.readings) > done, limit)
        return None if found is None else self.readings[done]


async def bring_up(dut, duty, offset=OFFSET, wrong_before_ns=None):
    hold_in_reset(dut)
    Clock(dut.ref_clk, 25, unit="ns", impl="gpi").start()
    comparator = DutyComparator(dut, duty, offset, wrong_before_ns)
    cocotb.start_soon(comparator.run())
    watch = Watch(dut)
    cocotb.start_soon(watch.run())
    cocotb.start_soon(TrimWatch(dut).run())
    await ClockCycles(dut.ref_clk, 4)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return comparator, watch


async def read_address(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.address.value = address
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    return int(dut.read_data.value)


async def duty_flag(dut):
    return int(bool(await read_register(dut, "STATUS") & DUTY_FLAG_BIT))


async def clean_reading(dut, comparator, watch, duty):
    """The first reading from a conversion that began after the averager moved to duty, with the flag
    cleared of the reading before it."""
    comparator.duty = duty
    if await watch.next_reading() is None:
        return None
    await write_register(dut, "STATUS", DUTY_FLAG_BIT)
    return await watch.next_reading()


def finish(watch):
    assert not watch.misses, f"{len(watch.misses)} misses, the first: {watch.misses[0]}"


def reading_error(reading, duty):
    return reading - 2 * 128 * duty


# readings over the accuracy row's duties, offset of either sign

@cocotb.test()
@cocotb.parametrize(duty=DUTIES, sign=(1, -1))
async def reading(dut, duty, sign):
    comparator, watch = await bring_up(dut, duty, sign * OFFSET)
    await write_register(dut, "CTRL", DUTY_EN)
    for number in range(2):
        found = await watch.next_reading()
        if found is None:
            watch.miss("no reading")
            break
        error = reading_error(found["value"], duty)
        dut._log.info("duty %.2f, offset %+.0f mV: DUTY %d, %+.2f LSB", duty, sign * OFFSET * 1e3, found["value"],
                      error)
        if abs(error) > 1:
            watch.miss(f"DUTY {found['value']} against {256 * duty:.1f}")
    register = await read_register(dut, "DUTY")
    if watch.readings and register != watch.readings[-1]["value"]:
        watch.miss(f"DUTY reads {register}, not {watch.readings[-1]['value']}")
    if found is not None and found["state"] != STATE["OFF"]:
        watch.miss("the loop left OFF")
    finish(watch)


# decisions taken before the code settled are wrong, and no reading may change

@cocotb.test()
@cocotb.parametrize(duty=DUTIES, sign=(1, -1))
async def unsettled_decisions(dut, duty, sign):
    """A reading with the wrong early decisions, then one with the comparator put right, which must agree."""
    _, settle, _, _ = timing(dut)
    comparator, watch = await bring_up(dut, duty, sign * OFFSET, wrong_before_ns=(settle - 0.5) * PERIOD_NS)
    await write_register(dut, "CTRL", DUTY_EN)
    wrong = await watch.next_reading()
    assert wrong is not None, "no reading"
    if not comparator.wrong:
        watch.miss("the comparator returned no wrong decision")
    comparator.wrong_before_ns = None
    right = await watch.next_reading()
    assert right is not None, "no reading after the comparator was put right"
    dut._log.info("duty %.2f, offset %+.0f mV: DUTY %d with %d wrong early decisions, %d without", duty,
                  sign * OFFSET * 1e3, wrong["value"], comparator.wrong, right["value"])
    if wrong["value"] != right["value"] or abs(reading_error(wrong["value"], duty)) > 1:
        watch.miss(f"DUTY {wrong['value']} with wrong early decisions, {right['value']} without")
    finish(watch)


# flag above, below and inside the range, and its clear

@cocotb.test()
async def flag(dut):
    comparator, watch = await bring_up(dut, INSIDE)
    await write_register(dut, "DUTY_LO", LOW)
    await write_register(dut, "DUTY_HI", HIGH)
    await write_register(dut, "CTRL", DUTY_EN)

    found = await clean_reading(dut, comparator, watch, INSIDE)
    if found is None or await duty_flag(dut):
        watch.miss(f"DUTY_FLAG raised at {INSIDE:.0%}, or no reading")

    for duty in (ABOVE, BELOW):
        found = await clean_reading(dut, comparator, watch, duty)
        if found is None or not await duty_flag(dut):
            watch.miss(f"DUTY_FLAG not raised at {duty:.0%}")

        # ERR and DUTY_FLAG each cleared alone, the other left set
        await write_register(dut, "DIV", 13)
        await write_register(dut, "STATUS", DUTY_FLAG_BIT)
        status = await read_register(dut, "STATUS")
        if status & DUTY_FLAG_BIT or not status & ERR_BIT:
            watch.miss(f"STATUS {status:#06x} after clearing DUTY_FLAG alone")
        await watch.next_reading()
        await write_register(dut, "STATUS", LOST_BIT | ERR_BIT | MON_FLAG_BIT)
        status = await read_register(dut, "STATUS")
        if not status & DUTY_FLAG_BIT or status & ERR_BIT:
            watch.miss(f"STATUS {status:#06x} after clearing ERR, LOST and MON_FLAG")
        await write_register(dut, "STATUS", DUTY_FLAG_BIT)

    comparator.duty = INSIDE
    await watch.next_reading()
    await write_register(dut, "STATUS", DUTY_FLAG_BIT)
    for _ in range(2):
        if await watch.next_reading() is None or await duty_flag(dut):
            watch.miss(f"DUTY_FLAG raised after the clear at {INSIDE:.0%}")
    finish(watch)


# refused range and read-only addresses

@cocotb.test()
async def refused_range(dut):
    await bring_up(dut, INSIDE)
    misses = []
    if (await read_register(dut, "DUTY_LO"), await read_register(dut, "DUTY_HI")) != (0, 127):
        misses.append("DUTY_LO and DUTY_HI not 0 and 127 after reset")
    attempts = (("DUTY_HI", HIGH, HIGH, False), ("DUTY_LO", LOW, LOW, False), ("DUTY_LO", HIGH + 1, LOW, True),
                ("DUTY_HI", LOW - 1, HIGH, True), ("DUTY_LO", HIGH, HIGH, False), ("DUTY_HI", HIGH - 1, HIGH, True),
                ("DUTY_LO", LOW, LOW, False), ("DUTY_HI", 0x80 | HIGH, HIGH, True),
                ("DUTY_LO", 0x8000 | LOW, LOW, True), ("DUTY_HI", 127, 127, False), ("DUTY", 0x55, 0, False))
    misses += [miss for attempt in attempts if (miss := await refused_write(dut, *attempt))]
    for address in range(11, 16):
        await write_register(dut, "CTRL", 0xFFF0)
        if await read_address(dut, address):
            misses.append(f"address {address} reads other than 0")
    assert not misses, "; ".join(misses)


# conversions broken by DUTY_EN low or reset

@cocotb.test()
@cocotb.parametrize(cause=("duty_en_low", "duty_en_toggled", "reset"))
async def broken_conversion(dut, cause):
    """A reading at 40 % raises the flag, which is then cleared, and the averager moves to 60 %. The
    conversion is broken inside its SWAP-high half, so a reading taken from it would show in DUTY and
    raise the flag again."""
    _, _, bit, length = timing(dut)
    comparator, watch = await bring_up(dut, DUTIES[0])
    await write_register(dut, "DUTY_LO", LOW)
    await write_register(dut, "DUTY_HI", HIGH)
    await write_register(dut, "CTRL", DUTY_EN)
    kept = await watch.next_reading()
    assert kept is not None, "no reading"
    await write_register(dut, "STATUS", DUTY_FLAG_BIT)
    comparator.duty = DUTIES[-1]
    await ClockCycles(dut.ref_clk, length // 2 + 3 * bit)
    assert int(dut.duty_swap.value) == 1, "the conversion is not in its SWAP-high half"

    broken = len(watch.readings), len(watch.aborts)
    if cause == "reset":
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 0
        await ClockCycles(dut.ref_clk, 3)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.ref_clk, 4)
        kept = {"value": 0}
    else:
        await write_register(dut, "CTRL", 0)
    pins = resolved(dut.duty_enable), resolved(dut.duty_code), resolved(dut.duty_swap)
    if pins != (0, 0, 0):
        watch.miss(f"duty_enable, code and SWAP {pins} after the break")
    if len(watch.aborts) != broken[1] + 1:
        watch.miss(f"{len(watch.aborts) - broken[1]} conversions broken, not one")

    if cause != "duty_en_toggled":
        await ClockCycles(dut.ref_clk, length)
    if len(watch.readings) != broken[0]:
        watch.miss("a reading from the broken conversion or with DUTY_EN low")
    if await read_register(dut, "DUTY") != kept["value"] or await duty_flag(dut):
        watch.miss("DUTY or DUTY_FLAG changed by the broken conversion")

    if cause == "reset":
        await write_register(dut, "DUTY_LO", LOW)
        await write_register(dut, "DUTY_HI", HIGH)
    await write_register(dut, "CTRL", DUTY_EN)
    found = await watch.next_reading()
    if found is None:
        watch.miss("no reading after DUTY_EN was set again")
    elif abs(reading_error(found["value"], DUTIES[-1])) > 1 or not found["flag"]:
        watch.miss(f"the first reading after the restart gave {found['value']}, flag {found['flag']}")
    finish(watch)


# conversions with the loop running, through LOCKED and FAULT

async def reading_in(comparator, watch, state, duty):
    """A reading in state from a conversion that began after the averager moved to duty."""
    comparator.duty = duty
    await watch.next_reading()
    found = await watch.next_reading()
    if found is None or found["state"] != STATE[state] or abs(reading_error(found["value"], duty)) > 1:
        watch.miss(f"reading in {state} {found}")


@cocotb.test()
async def loop_states(dut):
    """DUTY_EN is set with ENABLE and START, the loop locks at N = 16 on the tt band table, and FB is then
    stopped so that the loop ends in FAULT. Readings must go on unbroken through every state."""
    comparator, watch = await bring_up(dut, DUTIES[1])
    feedback = Feedback(dut, table("tt"))
    cocotb.start_soon(feedback.run())
    await write_register(dut, "DIV", 16)
    await write_register(dut, "CTRL", DUTY_EN)
    await ClockCycles(dut.ref_clk, 40)
    await write_register(dut, "CTRL", ENABLE | START | DUTY_EN)
    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["LOCKED"], LOCK_LIMIT)
    assert cycles is not None, f"no lock within {LOCK_LIMIT} cycles, states {feedback.history[-8:]}"
    await reading_in(comparator, watch, "LOCKED", DUTIES[3])

    feedback.stopped = True
    cycles = await wait_for(dut, lambda: int(dut.state.value) == STATE["FAULT"], FAULT_LIMIT)
    assert cycles is not None, f"no FAULT within {FAULT_LIMIT} cycles of FB stopping"
    await reading_in(comparator, watch, "FAULT", DUTIES[2])

    # a CTRL write that keeps DUTY_EN set leaves the conversion running
    await write_register(dut, "CTRL", ENABLE | MANUAL | DUTY_EN)
    await watch.next_reading()
    seen = {name for name, code in STATE.items() if code in watch.states}
    for name in ("OFF", "BIAS", "PRESET", "SEARCH", "LOCKING", "LOCKED", "FAULT"):
        if name not in seen:
            watch.miss(f"no conversion ran through {name}")
    if watch.aborts:
        watch.miss(f"{len(watch.aborts)} conversions broken with DUTY_EN set")
    dut._log.info("%d readings through %s", len(watch.readings), sorted(seen))
    finish(watch)
