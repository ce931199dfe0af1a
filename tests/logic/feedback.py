from dataclasses import replace

from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from pll import bandtable, model

PERIOD_PS = 25000

STATES = ("OFF", "BIAS", "PRESET", "SEARCH", "REACH", "CLOSE", "LOCKING", "LOCKED", "FAULT", "TRIM")
STATE = {name: code for code, name in enumerate(STATES)}

ADDRESS = {"CTRL": 0, "DIV": 1, "BAND": 2, "STATUS": 3, "MON_LO": 4, "MON_HI": 5, "MON_COUNT": 6, "DUTY_LO": 7,
           "DUTY_HI": 8, "DUTY": 9, "ICP": 10}
ENABLE, START, MANUAL, DUTY_EN = 1, 2, 4, 8
LOCKED_BIT, LOST_BIT, NOBAND_BIT, NOFB_BIT, ERR_BIT, MON_FLAG_BIT, NOLOCK_BIT, DUTY_FLAG_BIT = (
    1 << bit for bit in range(4, 12))
GOOD_COUNTS = range(63, 66)
ICP_MANUAL_EN = 1 << 15

# the pump current at T = 32
PUMP_UNIT_A = 40e-6

PINS = ("en", "fast", "cal", "p0", "p1", "pump_en", "band")


def table(corner):
    return bandtable.read(bandtable.path(corner))


def trim_value(dut):
    """T from the trim pins, which carry T - 16."""
    return int(dut.trim.value) + model.TRIM_BASE


class Feedback:
    """FB from the sampled loop model: each REF period the controller's pins go into
    SampledLoop.reference_cycle and the FB rising edges it returns are driven with 50 % duty. Both pump
    currents follow the trim pins, 40 uA T / 32.
    With held_ratio set, FB runs at exactly that fraction of REF instead whenever held_when(state, pins)
    holds, by default while PUMP_EN is high."""

    def __init__(self, dut, band_table):
        self.dut = dut
        self.parameters = model.LoopParameters.nominal(band_table)
        self.loop = model.SampledLoop(self.parameters, band_table)
        self.table = band_table
        self.stopped = False
        self.cycle = 0
        self.state = STATE["OFF"]
        self.history = []
        self.pump_cycles = 0
        self.events = []
        self.last_rise = None
        self.fb_period = PERIOD_PS
        self.held_ratio = None
        self.held_when = lambda state, pins: pins["pump_en"]
        self.held_edges = None
        self.windows = []
        self.locking_entries = 0
        self.trim = None
        self.fourth_counts = []

    def replace_table(self, band_table):
        """A new plant with the same V_REG, as when the ring's frequencies move under the loop."""
        self.parameters = model.LoopParameters.nominal(band_table)
        self.loop = model.SampledLoop(self.parameters, band_table, v_reg=self.loop.v_reg)
        self.table = band_table
        self.trim = None

    def set_pump(self, trim):
        if trim != self.trim:
            current = PUMP_UNIT_A * trim / model.TRIM_UNIT
            self.loop.parameters = replace(self.parameters, icp_up=current, icp_dn=current)
            self.trim = trim

    def pins(self):
        values = {name: int(getattr(self.dut, name).value) for name in PINS}
        values["n"] = int(self.dut.div.value)
        return values

    def _schedule(self, rise, now):
        rise = max(rise, now + 1)

        # a pending fall at or after this rise would swallow it, so it moves to the midpoint
        if self.events and self.events[-1][1] == 0 and self.events[-1][0] >= rise:
            self.events[-1] = (max((self.last_rise + rise) // 2, now + 1), 0)
            if self.events[-1][0] >= rise:
                rise = self.events[-1][0] + 1
        if self.last_rise is not None:
            self.fb_period = min(rise - self.last_rise, 40 * PERIOD_PS)
        self.events.append((rise, 1))
        self.events.append((rise + max(self.fb_period // 2, 1), 0))
        self.last_rise = rise

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = get_sim_time("ps")
            self.cycle += 1
            state = int(dut.state.value)
            if state != self.state:
                self.history.append((self.cycle, STATES[state] if state < len(STATES) else state))
                if state == STATE["LOCKING"]:
                    self.windows = []
                    if self.state == STATE["CLOSE"]:
                        self.locking_entries += 1
                self.state = state

            # counts of the windows completed since LOCKING was last entered, and of each search's fourth
            if int(dut.measure_done.value) and state == STATE["LOCKING"]:
                self.windows.append(int(dut.measure_count.value))
            if int(dut.measure_done.value) and state == STATE["SEARCH"] and int(dut.step.value) == 3:
                self.fourth_counts.append(int(dut.measure_count.value))

            self.set_pump(trim_value(dut))
            pins = self.pins()
            if pins["pump_en"]:
                self.pump_cycles += 1

            edges = self.loop.reference_cycle(**pins)
            if self.held_ratio is not None and self.held_when(state, pins):
                edges = self._held(now)
            else:
                self.held_edges = None
            if not self.stopped:
                for edge in edges:
                    self._schedule(now + round(edge * 1e12), now)

            end = now + PERIOD_PS
            while self.events and self.events[0][0] < end:
                time, level = self.events.pop(0)
                await Timer(max(time - get_sim_time("ps"), 1), unit="ps")
                dut.fb.value = level

    def _held(self, now):
        """Edge times at exactly held_ratio of REF, counted from one origin so that rounding does not drift."""
        period = PERIOD_PS / self.held_ratio
        if self.held_edges is None:
            origin = self.last_rise if self.last_rise is not None else now
            self.held_edges = (origin, 1)
        origin, index = self.held_edges
        edges = []
        while origin + index * period < now + PERIOD_PS:
            edges.append((origin + index * period - now) * 1e-12)
            index += 1
        self.held_edges = (origin, index)
        return edges

    def visited(self, name):
        return any(state == name for _, state in self.history)


class TrimWatch:
    """Follows the trim pins on every REF edge. They may change only on an edge that leaves TRIM or OFF,
    with PUMP_EN low before and after it, and one edge in OFF leaves T at 32. Reset is exempt. A miss
    raises at once, which fails the running case."""

    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.last = None
        self.changes = []

    def miss(self, text):
        raise AssertionError(f"trim watch, cycle {self.cycle}: {text}")

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            if str(dut.rst_n.value) != "1":
                self.last = None
                continue
            names = ("trim", "pump_en", "state")
            values = {name: str(getattr(dut, name).value) for name in names}
            if any(bit not in "01" for text in values.values() for bit in text):
                self.miss(f"unknown bits in {values}")
            now = {name: int(text, 2) for name, text in values.items()}
            now["trim"] += model.TRIM_BASE
            last, self.last = self.last, now
            if last is None:
                continue
            if now["trim"] != last["trim"]:
                if last["pump_en"] or now["pump_en"]:
                    self.miss(f"T moved from {last['trim']} to {now['trim']} with PUMP_EN high")
                if last["state"] not in (STATE["TRIM"], STATE["OFF"]):
                    self.miss(f"T moved from {last['trim']} to {now['trim']} in state {last['state']}")
                self.changes.append((self.cycle, last["state"], now["trim"]))
            if last["state"] == STATE["OFF"] and now["trim"] != 32:
                self.miss(f"T = {now['trim']} after an edge in OFF")


def hold_in_reset(dut):
    """Reset asserted and every other input of pll_ctrl but ref_clk driven low."""
    for name in ("rst_n", "fb", "address", "write_data", "write", "duty_compare"):
        getattr(dut, name).value = 0


async def write_register(dut, name, value):
    await FallingEdge(dut.ref_clk)
    dut.address.value = ADDRESS[name]
    dut.write_data.value = value
    dut.write.value = 1
    await FallingEdge(dut.ref_clk)
    dut.write.value = 0


async def read_register(dut, name):
    await FallingEdge(dut.ref_clk)
    dut.address.value = ADDRESS[name]
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    return int(dut.read_data.value)


async def refused_write(dut, name, value, kept, refused):
    """Writes value to name and returns a miss, or None when the register then reads kept and ERR is set
    exactly when refused. ERR is cleared afterwards."""
    await write_register(dut, name, value)
    read = await read_register(dut, name)
    error = bool(await read_register(dut, "STATUS") & ERR_BIT)
    await write_register(dut, "STATUS", ERR_BIT)
    if read != kept or error != refused:
        return f"{name} = {value}: reads {read}, ERR {int(error)}"
    return None


async def wait_for(dut, condition, limit):
    """Cycles until condition() holds after a REF edge, or None after limit cycles."""
    for cycle in range(1, limit + 1):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if condition():
            return cycle
    return None
