import numpy
import pytest

from pll import duty, measure

VDD = 1.8
PERIOD = 1 / 720e6


def trapezoid(high_fraction, rise, fall, periods=12, points=24000):
    """A clock whose vdd/2 crossings give high_fraction, with linear edges of rise and fall seconds."""
    t = numpy.linspace(0, periods * PERIOD, points * periods // 12 + 1)
    phase = t % PERIOD
    high = high_fraction * PERIOD
    v = numpy.interp(phase, [0, rise / 2, high - fall / 2, high + fall / 2, PERIOD - rise / 2, PERIOD],
                     [VDD / 2, VDD, VDD, 0, 0, VDD / 2])
    return t, v


def test_duty_cycle_of_a_known_clock():
    t, v = trapezoid(0.4, 120e-12, 60e-12)
    assert measure.duty_cycle(t, v, VDD / 2, PERIOD, 11 * PERIOD) == pytest.approx(0.4, abs=1e-4)
    assert measure.duty_cycle(t, VDD - v, VDD / 2, PERIOD, 11 * PERIOD) == pytest.approx(0.6, abs=1e-4)


def test_duty_cycle_refuses_short_or_garbled_input():
    t, v = trapezoid(0.5, 100e-12, 100e-12)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, VDD / 2, 2.2 * PERIOD, 2.8 * PERIOD)
    v[500] = numpy.nan
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, VDD / 2, PERIOD, 11 * PERIOD)


def test_edge_times_keep_rise_and_fall_apart():
    t, v = trapezoid(0.5, 100e-12, 50e-12)
    rise, fall = measure.edge_times(t, v, 0.1 * VDD, 0.9 * VDD, PERIOD, 11 * PERIOD)
    assert rise == pytest.approx(80e-12, rel=0.01)
    assert fall == pytest.approx(40e-12, rel=0.01)
    with pytest.raises(ValueError):
        measure.edge_times(t, v, 0.9 * VDD, 0.1 * VDD, PERIOD, 11 * PERIOD)


def test_reading_and_flag_follow_the_register_rule():
    assert duty.reading(65, 63) == 130
    assert duty.reading(63, 65) == 130
    assert duty.reading(127, 127) == 255
    assert duty.flagged(2 * duty.DUTY_LO) == 0
    assert duty.flagged(2 * duty.DUTY_LO - 1) == 1
    assert duty.flagged(2 * duty.DUTY_HI) == 0
    assert duty.flagged(2 * duty.DUTY_HI + 1) == 1


def test_trip_finds_the_highest_code_below_the_input_from_either_side():
    def decision(code):
        return code < 64.3

    assert duty.trip(decision, 60) == 64
    assert duty.trip(decision, 70) == 64
    assert duty.trip(lambda code: True, 120) == 127
    assert duty.trip(lambda code: False, 3) == 0


def test_trip_halves_the_range_far_from_the_input():
    calls = []

    def decision(code):
        calls.append(code)
        return code < 100.5

    assert duty.trip(decision, 10) == 100
    assert len(calls) < duty.SEARCH_STEPS + 10
    assert duty.trip(lambda code: code < 3.5, 120) == 3


class FakeSession:
    def __init__(self, text):
        self.text = text
        self.commands = []

    def run(self, commands):
        self.commands += commands
        return self.text


def made(out, plus, minus):
    return f"decision_v = {out}\nplus_side_v = {plus}\nminus_side_v = {minus}\n"


def test_decide_undoes_the_swap_and_waits_for_a_decision():
    high = FakeSession(made(1.79, 1.8, 0.0))
    assert duty.decide(high, VDD, 64, 0) is True
    assert duty.decide(high, VDD, 64, 1) is False
    assert "alter vd6 dc=1.8" in high.commands
    assert duty.decide(FakeSession(made(0.01, 0.0, 1.79)), VDD, 64, 1) is True
    late = FakeSession("")
    texts = [made(0.0, 0.0, 0.0), made(1.79, 1.8, 0.0)]
    late.run = lambda commands: texts.pop(0)
    assert duty.decide(late, VDD, 64, 0) is True
    with pytest.raises(ValueError, match="not decided"):
        duty.decide(FakeSession(made(0.0, 0.1, 0.1)), VDD, 64, 0)


def test_decide_refuses_a_garbled_decision():
    for text in (made(0.0, 1.8, 0.0), made(0.9, 1.8, 0.0), made(1.8, 1.8, 1.8), "decision_v = 1.8\n"):
        with pytest.raises(ValueError):
            duty.decide(FakeSession(text), VDD, 64, 0)


def settle_vectors(lag):
    t, v = trapezoid(0.45, 100e-12, 80e-12, periods=24, points=48000)
    stop = t[-1]
    mean = measure.mean_difference(t, v, 0.0, stop - 20 * PERIOD, stop)
    average = numpy.full(len(t), mean - lag)
    return {"time": t, "v(pad_d0)": v, "v(average_d0)": average, "v(xaverager_d0.mid)": average}, stop


def test_settled_reads_duty_and_refuses_a_lagging_averager():
    vectors, stop = settle_vectors(0.0)
    state = duty.settled(vectors, "d0", VDD, 720e6, stop)
    assert state["duty"] == pytest.approx(0.45, abs=1e-4)
    assert state["rise_ps"] == pytest.approx(80, rel=0.01)
    assert state["fall_ps"] == pytest.approx(64, rel=0.01)
    assert state["ripple_pct"] == pytest.approx(0.0, abs=1e-9)
    lagging, stop = settle_vectors(0.001 * VDD)
    with pytest.raises(ValueError):
        duty.settled(lagging, "d0", VDD, 720e6, stop)
    del vectors["v(pad_d0)"]
    with pytest.raises(ValueError):
        duty.settled(vectors, "d0", VDD, 720e6, stop)


def settle_run(down_tau, up_tau, end=500e-9):
    t = numpy.linspace(0, end, 5001)
    final = numpy.full(len(t), 0.9)
    after = numpy.clip(t - 5e-9, 0, None)
    down = 0.9 + 0.88 * numpy.exp(-after / down_tau)
    up = 0.9 - 0.9 * numpy.exp(-after / up_tau)
    return {"time": t, "v(xdown.tap)": down, "v(xup.tap)": up, "v(xfinal.tap)": final}


def test_settle_time_takes_the_slower_step_and_refuses_an_unsettled_tap():
    quarter = 1.8 / 512
    slow = 40e-9 * numpy.log(0.88 / quarter)
    assert duty.settle_time(settle_run(40e-9, 20e-9), 1.8) == pytest.approx(slow * 1e9, abs=0.2)
    assert duty.settle_time(settle_run(20e-9, 40e-9), 1.8) == pytest.approx(40e-9 * numpy.log(0.9 / quarter) * 1e9,
                                                                          abs=0.2)
    assert duty.settle_time(settle_run(1e-12, 1e-12), 1.8) == pytest.approx(0.0, abs=0.2)
    with pytest.raises(ValueError):
        duty.settle_time(settle_run(200e-9, 20e-9), 1.8)
    vectors = settle_run(40e-9, 20e-9)
    del vectors["v(xfinal.tap)"]
    with pytest.raises(ValueError):
        duty.settle_time(vectors, 1.8)


def test_source_sets_the_width_from_the_duty():
    line = duty.source("in", "clk", VDD, 0.4, 720e6)[0]
    width = float(line.split()[-2].replace(")", ""))
    assert width + duty.EDGE_S == pytest.approx(0.4 / 720e6, rel=1e-5)
    with pytest.raises(ValueError):
        duty.source("in", "clk", VDD, 0.05, 720e6)
