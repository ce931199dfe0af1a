import math

import numpy
import pytest

from pll import measure

F_OUT = 720e6
F_REF = 40e6


def square(frequency, delay=0.0, stop=40e-9, step=1e-12, edge=50e-12, high=1.8):
    """Trapezoidal clock whose rising edges pass high/2 at delay + k / frequency."""
    t = numpy.arange(0, stop, step)
    phase = ((t - delay + edge / 2) * frequency) % 1.0
    rise = edge * frequency
    half = 0.5
    v = numpy.select([phase < rise, phase < half, phase < half + rise],
                     [phase / rise, 1.0, 1.0 - (phase - half) / rise], 0.0)
    return t, high * v


def clock_edges(frequency, delay, count):
    return delay + numpy.arange(count) / frequency


# crossings

def test_crossings_rising_and_falling():
    t, v = square(F_OUT, delay=100e-12)
    rising = measure.crossings(t, v, 0.9)
    falling = measure.crossings(t, v, 0.9, rising=False)
    expected = 100e-12 + numpy.arange(len(rising)) / F_OUT
    assert numpy.allclose(rising, expected, atol=1e-15)
    assert numpy.allclose(falling[:5], expected[:5] + 0.5 / F_OUT, atol=1e-15)


def test_crossings_interpolates_between_samples():
    t = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    v = numpy.array([0.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75e-9])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ("abc", "def"),
])
def test_crossings_refuses_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


# frequency

def test_frequency_of_720_mhz_clock():
    t, v = square(F_OUT)
    assert measure.frequency(t, v, 0.9, 5e-9, 35e-9) == pytest.approx(F_OUT, rel=1e-6)
    t, v = square(F_OUT / 2)
    assert measure.frequency(t, v, 0.9, 5e-9, 35e-9) == pytest.approx(F_OUT / 2, rel=1e-6)


def test_frequency_refuses_empty_window():
    t, v = square(F_OUT)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 50e-9, 60e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 20e-9, 10e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 10e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 5.0, 5e-9, 35e-9)


# phase errors

def test_phase_error_sign_from_waveforms():
    t, ref = square(F_OUT)
    _, fb = square(F_OUT, delay=30e-12)
    ref_edges = measure.crossings(t, ref, 0.9)
    fb_edges = measure.crossings(t, fb, 0.9)
    assert measure.phase_errors(ref_edges, fb_edges) == pytest.approx(numpy.full(len(ref_edges), 30e-12), abs=1e-15)
    assert measure.phase_errors(fb_edges, ref_edges) == pytest.approx(numpy.full(len(ref_edges), -30e-12), abs=1e-15)


def test_phase_errors_with_one_edge_more():
    ref = clock_edges(F_REF, 0.0, 10)
    fb = clock_edges(F_REF, 1e-9, 9)
    errors = measure.phase_errors(ref, fb)
    assert len(errors) == 9
    assert errors == pytest.approx(numpy.full(9, 1e-9))
    assert measure.phase_errors(ref[1:], clock_edges(F_REF, -1e-9, 10)) == pytest.approx(numpy.full(9, -1e-9))


def test_phase_errors_refuses_counts_and_ambiguity():
    ref = clock_edges(F_REF, 0.0, 10)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref[:8] + 1e-9)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, numpy.sort(numpy.append(ref[:9] + 1e-9, ref[4] + 2e-9)))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref + 12.4e-9)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, numpy.delete(ref, 5) + 1e-9)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])
    with pytest.raises(ValueError):
        measure.phase_errors(ref[::-1], ref)


# lock decision

def test_lock_decision_locked():
    ref = clock_edges(F_REF, 0.0, 40)
    fb = ref + 30e-12 + 5e-12 * numpy.sin(numpy.arange(40))
    decision = measure.lock_decision(ref, fb, 0.2e-6, 0.8e-6)
    assert decision["locked"]
    assert decision["ref_count"] == decision["fb_count"] == 25
    assert decision["error_mean"] == pytest.approx(30e-12, abs=2e-12)
    assert decision["error_pp"] < 10.5e-12


def test_lock_decision_counts_a_pair_split_by_the_window_once():
    ref = clock_edges(F_REF, 0.0, 40)
    fb = ref + 30e-12
    decision = measure.lock_decision(ref, fb, 0.2e-6 + 10e-12, 0.8e-6 + 10e-12)
    assert decision["locked"]
    assert decision["ref_count"] == decision["fb_count"] == 24


@pytest.mark.parametrize("fb_shift, reason", [
    (lambda ref: ref + 30e-12 + 25e-12 * (numpy.arange(len(ref)) % 2), "pp"),
    (lambda ref: ref + 150e-12, "mean"),
    (lambda ref: ref - 150e-12, "mean"),
    (lambda ref: clock_edges(F_REF * 1.05, 0.0, 43), "count"),
    (lambda ref: numpy.delete(ref, 20) + 30e-12, "count"),
    (lambda ref: [], "count"),
])
def test_lock_decision_unlocked(fb_shift, reason):
    ref = clock_edges(F_REF, 0.0, 40)
    decision = measure.lock_decision(ref, fb_shift(ref), 0.2e-6, 0.8e-6)
    assert not decision["locked"]
    if reason == "count":
        assert decision["fb_count"] != decision["ref_count"]
    else:
        assert decision["fb_count"] == decision["ref_count"]


def test_lock_decision_limits_are_the_arguments():
    ref = clock_edges(F_REF, 0.0, 40)
    fb = ref + 150e-12
    assert measure.lock_decision(ref, fb, 0.2e-6, 0.8e-6, mean_limit=200e-12)["locked"]
    jittery = ref + 30e-12 + 25e-12 * (numpy.arange(40) % 2)
    assert measure.lock_decision(ref, jittery, 0.2e-6, 0.8e-6, pp_limit=30e-12)["locked"]
    assert not measure.lock_decision(ref, ref + 30e-12, 0.2e-6, 0.8e-6, mean_limit=20e-12)["locked"]


def test_lock_decision_refuses_bad_input():
    ref = clock_edges(F_REF, 0.0, 40)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, 2e-6, 3e-6)
    with pytest.raises(ValueError):
        measure.lock_decision([], ref, 0.2e-6, 0.8e-6)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, numpy.append(ref[:5], math.nan), 0.2e-6, 0.8e-6)


# mean difference

def test_mean_difference_of_sine_and_offset():
    t = numpy.linspace(0, 1e-6, 4001)
    a = 0.95 + 0.1 * numpy.sin(2 * math.pi * 4e6 * t)
    b = numpy.full_like(t, 0.9)
    assert measure.mean_difference(t, a, b, 0, 1e-6) == pytest.approx(0.05, abs=1e-6)
    assert measure.mean_difference(t, b, a, 0.25e-6, 0.75e-6) == pytest.approx(-0.05, abs=1e-6)


def test_mean_difference_weights_by_time():
    t = numpy.array([0.0, 1e-9, 1.0001e-9, 4e-9])
    a = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert measure.mean_difference(t, a, 0.0, 0.0, 4e-9) == pytest.approx(0.75, rel=1e-3)
    assert measure.mean_difference(t, a, 0.0, 2e-9, 4e-9) == pytest.approx(1.0)


def test_mean_difference_refuses_bad_window():
    t = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.mean_difference(t, t, t, 1e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.mean_difference(t, t, t[:5], 0, 1e-6)


# reference spur

def spur_edges(amplitude, f_tie=F_REF, f_out=F_OUT, count=1500):
    ideal = clock_edges(f_out, 3e-9, count)
    return ideal + amplitude * numpy.sin(2 * math.pi * f_tie * ideal + 0.7)


def test_reference_spur_of_1_ps_tie():
    expected = 20 * math.log10(2 * math.pi * F_OUT * 1e-12 / 2)
    assert expected == pytest.approx(-52.91, abs=0.01)
    edges = spur_edges(1e-12)
    assert measure.reference_spur_dbc(edges, F_REF, 0.1e-6, 1.9e-6) == pytest.approx(expected, abs=0.01)
    assert measure.reference_spur_dbc(spur_edges(2e-12), F_REF, 0.1e-6, 1.9e-6) == pytest.approx(expected + 6.02, abs=0.01)


def test_reference_spur_with_partial_cycles_and_offset_frequency():
    edges = spur_edges(1e-12, f_out=F_OUT * 1.003)
    expected = 20 * math.log10(2 * math.pi * F_OUT * 1.003 * 1e-12 / 2)
    assert measure.reference_spur_dbc(edges, F_REF, 0.1137e-6, 1.7e-6) == pytest.approx(expected, abs=0.02)


def test_reference_spur_ignores_other_tones():
    edges = spur_edges(1e-12, f_tie=13e6)
    assert measure.reference_spur_dbc(edges, F_REF, 0.1e-6, 1.9e-6) < -90


def test_reference_spur_refuses_short_window():
    edges = spur_edges(1e-12)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, F_REF, 0.1e-6, 0.11e-6)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, -F_REF, 0.1e-6, 1.9e-6)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges[::-1], F_REF, 0.1e-6, 1.9e-6)


# power

def test_average_power_of_delivering_supply():
    t = numpy.linspace(0, 100e-9, 10001)
    current = -5e-3 + 2e-3 * numpy.sin(2 * math.pi * 720e6 * t)
    assert measure.average_power(t, current, 1.8, 0, 100e-9) == pytest.approx(9e-3, rel=1e-3)
    volts = numpy.full_like(t, 1.8)
    assert measure.average_power(t, current, volts, 0, 100e-9) == pytest.approx(9e-3, rel=1e-3)


def test_average_power_weights_by_time():
    t = numpy.array([0.0, 10e-9, 10.001e-9, 40e-9])
    current = numpy.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.average_power(t, current, 1.8, 0, 40e-9) == pytest.approx(1.8 * 2.5e-3, rel=1e-3)


def test_average_power_refuses_absorbing_supply():
    t = numpy.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.average_power(t, numpy.full_like(t, 5e-3), 1.8, 0, 100e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, numpy.full_like(t, -5e-3), 1.8, 50e-9, 200e-9)


# worst

def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0, 2.0]) == (3.0, 0)
    assert measure.worst([2.0, 1.0, 3.0]) == (3.0, 2)
    assert measure.worst([3.0, 1.0, 2.0], "min") == (1.0, 1)
    assert measure.worst([1.0, 3.0, 2.0][::-1], "min") == (1.0, 2)


@pytest.mark.parametrize("values, kind", [([], "max"), ([1.0, math.nan], "max"), ([1.0, 2.0], "worst")])
def test_worst_refuses_bad_input(values, kind):
    with pytest.raises(ValueError):
        measure.worst(values, kind)


# band overlap

def test_band_overlap_least_pair_in_both_places():
    low = numpy.array([900.0, 800.0, 700.0, 600.0])
    high = numpy.array([1100.0, 950.0, 830.0, 720.0])
    assert measure.band_overlap(low, high) == pytest.approx(20.0)
    high_last = numpy.array([1100.0, 960.0, 850.0, 705.0])
    assert measure.band_overlap(low, high_last) == pytest.approx(5.0)
    gap = numpy.array([1100.0, 890.0, 830.0, 720.0])
    assert measure.band_overlap(low, gap) == pytest.approx(-10.0)


def test_band_overlap_refuses_bad_bands():
    low = numpy.array([900.0, 800.0, 700.0])
    high = numpy.array([1100.0, 950.0, 830.0])
    with pytest.raises(ValueError):
        measure.band_overlap(low[::-1], high[::-1])
    with pytest.raises(ValueError):
        measure.band_overlap(high, low)
    with pytest.raises(ValueError):
        measure.band_overlap(low, high[:2])
    with pytest.raises(ValueError):
        measure.band_overlap([900.0], [1000.0])
