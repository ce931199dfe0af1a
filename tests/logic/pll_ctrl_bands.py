import itertools
import json
import os

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, ValueChange, with_timeout

from feedback import (ENABLE, PERIOD_PS, START, STATE, STATES, Feedback, hold_in_reset, table, trim_value, wait_for,
                      write_register)
from pll import model

# the band tables that the pytest running this module names, each a committed table with a scale and its N
TABLES = json.loads(os.environ.get("BAND_SEARCH_TABLES", "[]"))
WINDOWS = 4

# REACH counts its window half a count beyond 64 on the side it looks for, so that it always closes and the
# trim that follows is seen
REACH_HIGH, REACH_LOW = 64.5 / 64, 63.5 / 64

# the first FB edge of a window comes this share of an FB period after the window opens (the ceiling) or
# this share before a period has passed (the floor), so a count whose fraction lies closer to a whole
# number than this cannot fall both ways here and fails the test
EARLY = 0.002

PRESET_LIMIT = 400
SEARCH_LIMIT = 600
CLOSE_LIMIT = 500


class Still:
    def reference_cycle(self, **pins):
        return []


class SearchFeedback(Feedback):
    """FB at the present band's frequency at V_MID over N, with its phase set again as each window of
    the search opens, so that each window counts the ceiling or the floor of its band's count as
    ceilings[window] asks, and in REACH at REACH_HIGH or REACH_LOW of the target. The sampled loop and the
    pin reads are left out, because the search sees only the band's frequency and they would double the run."""

    def __init__(self, dut, band_table):
        super().__init__(dut, band_table)

        # any ratio hands every cycle's edges to _held
        self.held_ratio = 1.0
        self.held_when = lambda state, pins: True
        self.ceilings = (0,) * WINDOWS
        self.window = 0
        self.opens = []
        self.rises = []
        self.requested = 0
        self.loop = Still()
        self.band, self.divide = dut.band, dut.div
        self.request, self.start = dut.window_request, dut.measure_start

    def replace_table(self, band_table):
        self.table = band_table

    def pins(self):
        return {"pump_en": 0}

    def _held(self, now):
        band, n = int(self.band.value), int(self.divide.value)
        if int(self.dut.state.value) == STATE["REACH"]:
            frequency = n * model.F_REF * (REACH_HIGH if int(self.dut.p1.value) else REACH_LOW)
        else:
            frequency = self.table.f_hz[band, 1]
        period = 1e12 * n / frequency
        origin, index, previous = self.held_edges or (None, 1, None)
        if previous != period:
            origin = self.last_rise if self.last_rise is not None else now
            index = 1

        requested = int(self.request.value)
        if requested and not self.requested:
            self.rises.append(now)
        self.requested = requested

        # measure_start seen now opens the window two REF edges later
        if int(self.start.value) and int(self.dut.state.value) == STATE["SEARCH"]:
            opening = now + 2 * PERIOD_PS
            share = EARLY if self.ceilings[self.window] else 1 - EARLY
            first = opening + share * period
            steps = 0
            while first - (steps + 1) * period > max(now, (self.last_rise or now) + period / 2):
                steps += 1
            origin, index = first - steps * period, 0
            self.opens.append(opening)
            self.window += 1

        edges = []
        while origin + index * period < now + PERIOD_PS:
            if origin + index * period >= now:
                edges.append((origin + index * period - now) * 1e-12)
            index += 1
        self.held_edges = (origin, index, period)
        return edges


async def changed(dut, condition):
    while not condition(int(dut.state.value)):
        await ValueChange(dut.state)
        await ReadOnly()


async def search_once(dut, feedback, n, ceilings):
    """One search from PRESET with the given window phases: the state it leaves SEARCH for, the state
    that follows (CLOSE or FAULT), the band and T there, and T before the search."""
    feedback.ceilings, feedback.window = ceilings, 0
    feedback.opens, feedback.rises = [], []
    await write_register(dut, "DIV", n)
    before = trim_value(dut)
    await with_timeout(changed(dut, lambda state: state == STATE["SEARCH"]), PRESET_LIMIT * PERIOD_PS, "ps")
    await with_timeout(changed(dut, lambda state: state != STATE["SEARCH"]), SEARCH_LIMIT * PERIOD_PS, "ps")
    assert feedback.window == WINDOWS and feedback.rises == feedback.opens, \
        f"windows opened at {feedback.rises} ps, phases set for {feedback.opens} ps"
    left = STATES[int(dut.state.value)]
    ends = (STATE["CLOSE"], STATE["FAULT"])
    await with_timeout(changed(dut, lambda state: state in ends), CLOSE_LIMIT * PERIOD_PS, "ps")
    return {"state": left, "end": STATES[int(dut.state.value)], "band": int(dut.band.value),
            "trim": trim_value(dut), "trim_before": before}


@cocotb.test()
async def band_search_phases(dut):
    """Every named band table at its N, each window counting the floor or the ceiling."""
    assert TABLES, "no band tables named in $BAND_SEARCH_TABLES"
    hold_in_reset(dut)
    Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi").start()
    feedback = SearchFeedback(dut, table(TABLES[0]["name"]))
    cocotb.start_soon(feedback.run())
    await ClockCycles(dut.ref_clk, 4)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    await write_register(dut, "CTRL", ENABLE | START)
    assert await wait_for(dut, lambda: int(dut.state.value) == STATE["PRESET"], 100) is not None

    found = []
    for index, spec in enumerate(TABLES):
        feedback.replace_table(table(spec["name"]).scaled(spec["scale"]))
        for n in spec["divides"]:
            counts = model.window_counts(feedback.table.f_hz[:, 1], n * model.F_REF)
            fractions = counts - numpy.floor(counts)
            assert numpy.all((fractions >= EARLY) & (fractions <= 1 - EARLY)), \
                f"{spec}, N = {n}: count fractions {fractions} too near a whole count for the window phases"
            for ceilings in itertools.product((0, 1), repeat=WINDOWS):
                outcome = await search_once(dut, feedback, n, ceilings)
                found.append({"table": index, "n": n, "ceilings": list(ceilings), **outcome})

    with open(os.environ["BAND_SEARCH_RECORD"], "w") as file:
        json.dump(found, file, indent=1)
