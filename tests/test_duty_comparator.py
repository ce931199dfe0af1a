import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import duty_comparator  # noqa: E402
from duty_comparator import DutyComparator, compare, settling, tap_voltage  # noqa: E402


class Signal:
    def __init__(self, text):
        self.value = text


def test_taps():
    assert tap_voltage(0) == 0.0
    assert tap_voltage(1) == pytest.approx(1 / 128 * 1.8)
    assert tap_voltage(64) == pytest.approx(0.9)
    assert tap_voltage(127) == pytest.approx(127 / 128 * 1.8)
    assert tap_voltage(64, vdd=1.71) == pytest.approx(0.855)
    assert duty_comparator.average(0.5) == pytest.approx((0.5 - duty_comparator.EDGE) * 1.8)


@pytest.mark.parametrize("code", [-1, 128])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(ValueError):
        tap_voltage(code)


def test_settling_after_one_and_three_time_constants():
    assert settling(0.0, 1.0, 10.0, tau_ns=10.0) == pytest.approx(1 - math.exp(-1))
    assert settling(1.0, 0.2, 30.0, tau_ns=10.0) == pytest.approx(0.2 + 0.8 * math.exp(-3))
    assert settling(0.3, 0.9, 0.0) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        settling(0.0, 1.0, -1.0)


def test_swap_exchanges_the_inputs():
    # averager above the tap, then below it, in both swap states and without offset
    assert compare(0.9, 0.8, swap=0, offset=0) == 1
    assert compare(0.8, 0.9, swap=0, offset=0) == 0
    assert compare(0.9, 0.8, swap=1, offset=0) == 0
    assert compare(0.8, 0.9, swap=1, offset=0) == 1


def test_offset_adds_to_the_positive_input():
    # 5 mV apart, so an 8 mV offset of either sign decides
    assert compare(0.900, 0.905, swap=0, offset=8e-3) == 1
    assert compare(0.905, 0.900, swap=0, offset=-8e-3) == 0
    assert compare(0.905, 0.900, swap=1, offset=8e-3) == 1
    assert compare(0.900, 0.905, swap=1, offset=-8e-3) == 0


def test_comparator_evaluates_the_tap_reached():
    comparator = DutyComparator(None, duty=0.5, offset=0.0)
    comparator.follow(64, 0, 0.0)
    target = tap_voltage(64)
    assert comparator.tap(10.0) == pytest.approx(target * (1 - math.exp(-10.0 / duty_comparator.TAU_NS)))

    # the averager at 0.892 V against a tap still far below it, then settled above it
    assert comparator.evaluate(1.0) == 1
    comparator.follow(65, 0, 100.0)
    assert comparator.evaluate(101.0) == 1
    assert comparator.evaluate(300.0) == 0


def test_comparator_is_wrong_only_before_the_settle():
    comparator = DutyComparator(None, duty=0.5, offset=0.0, wrong_before_ns=400.0)
    comparator.follow(66, 0, 0.0)
    assert comparator.evaluate(350.0) == 1
    assert comparator.evaluate(400.0) == 0
    assert comparator.wrong == 1

    # a change of SWAP alone restarts the count
    comparator.follow(66, 1, 1000.0)
    assert comparator.evaluate(1100.0) == 0
    assert comparator.evaluate(1400.0) == 1
    assert comparator.wrong == 2


def test_unknown_bits_are_not_a_value():
    assert duty_comparator.resolved(Signal("1000000")) == 64
    assert duty_comparator.resolved(Signal("0")) == 0
    assert duty_comparator.resolved(Signal("10x0000")) is None
    assert duty_comparator.resolved(Signal("z")) is None
    assert duty_comparator.resolved(Signal("")) is None
