import math

from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

# duty block as pll_ctrl sees it, from the duty bench (schematic): the widest code split of the tt mismatch
# samples (5 steps, codes 67 and 62 at 50 %), the tap's settling at ss_hot (250 ns to a quarter step of a
# half-scale step), and the pad's mean below its crossing duty (0.41 to 0.57 points)
VDD = 1.8
OFFSET = 35e-3
TAU_NS = 45.0
EDGE = 0.0045
OUTPUT_DELAY_NS = 2.0
STEPS = 128


def tap_voltage(code, vdd=VDD):
    """The DAC's tap for code 0 to 127, code/128 of VDD."""
    if not 0 <= code < STEPS:
        raise ValueError(f"DAC code {code} outside 0 to {STEPS - 1}")
    return code / STEPS * vdd


def settling(start, target, elapsed_ns, tau_ns=TAU_NS):
    """An exponential step from start toward target after elapsed_ns."""
    if elapsed_ns < 0:
        raise ValueError(f"negative settling time {elapsed_ns} ns")
    return target + (start - target) * math.exp(-elapsed_ns / tau_ns)


def average(duty, vdd=VDD):
    """The averager's output for a pad clock of duty at its vdd/2 crossings."""
    return (duty - EDGE) * vdd


def compare(average, tap, swap, offset=OFFSET):
    """OUT of the comparator: the positive input is the averager with SWAP low and the tap with SWAP high."""
    positive, negative = (tap, average) if swap else (average, tap)
    return int(positive + offset > negative)


class DutyComparator:
    """Averager, DAC and comparator driven from pll_ctrl's duty pins. The tap moves exponentially from
    where it was whenever duty_code changes, the comparator evaluates at every REF fall on the tap reached
    at that instant, and OUT follows OUTPUT_DELAY_NS later. With wrong_before_ns set, an evaluation that
    begins less than that long after the last change of duty_code or duty_swap returns the wrong answer."""

    def __init__(self, dut, duty, offset=OFFSET, wrong_before_ns=None):
        self.dut = dut
        self.duty = duty
        self.offset = offset
        self.wrong_before_ns = wrong_before_ns
        self.code = 0
        self.swap = 0
        self.start = 0.0
        self.moved_ns = 0.0
        self.applied_ns = 0.0
        self.evaluations = 0
        self.wrong = 0

    def tap(self, now_ns):
        return settling(self.start, tap_voltage(self.code), now_ns - self.moved_ns)

    def follow(self, code, swap, now_ns):
        if code != self.code:
            self.start = self.tap(now_ns)
            self.moved_ns = now_ns
        if (code, swap) != (self.code, self.swap):
            self.applied_ns = now_ns
        self.code, self.swap = code, swap

    def evaluate(self, now_ns):
        out = compare(average(self.duty), self.tap(now_ns), self.swap, self.offset)
        self.evaluations += 1
        if self.wrong_before_ns is not None and now_ns - self.applied_ns < self.wrong_before_ns:
            self.wrong += 1
            out ^= 1
        return out

    async def run(self):
        dut = self.dut
        dut.duty_compare.value = 0
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = get_sim_time("ns")
            enabled = resolved(dut.duty_enable) == 1
            code, swap = resolved(dut.duty_code), resolved(dut.duty_swap)
            if enabled and code is not None and swap is not None:
                self.follow(code, swap, now)
            else:
                self.follow(0, 0, now)
            await FallingEdge(dut.ref_clk)
            out = self.evaluate(get_sim_time("ns")) if enabled else 0
            await Timer(OUTPUT_DELAY_NS, unit="ns")
            dut.duty_compare.value = out


def resolved(signal):
    """A signal's value as an integer, or None while any bit is X or Z."""
    text = str(signal.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None
