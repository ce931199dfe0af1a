import math

import numpy
import pytest

from pll import loop, ripple

F_OUT = 720e6


def clock(amplitude, tone_hz=1e6, phase=0.3, offset=0.0, noise=0.0, span=2e-6, start=3e-6):
    """Rising edges of a clock whose edges are moved by amplitude sin(2 pi tone_hz t + phase), with a
    frequency offset and white edge noise."""
    count = numpy.arange(int(span * F_OUT) + 1)
    ideal = start + count / (F_OUT * (1 + offset))
    moved = ideal + amplitude * numpy.sin(2 * math.pi * tone_hz * ideal + phase)
    if noise:
        moved = moved + numpy.random.default_rng(7).normal(0, noise, len(moved))
    return moved


def test_known_tone_is_recovered():
    figures = ripple.tie_figures(clock(12e-12), 3e-6, 5e-6, 1e6)
    assert figures["tie_tone_pp_ps"] == pytest.approx(24.0, rel=0.01)
    assert figures["tie_edges"] == 1440


def test_tone_phase_follows_a_later_start():
    early = ripple.tie_figures(clock(12e-12, phase=0.0), 3e-6, 5e-6, 1e6)["tie_tone_phase_deg"]
    late = ripple.tie_figures(clock(12e-12, phase=1.0), 3e-6, 5e-6, 1e6)["tie_tone_phase_deg"]
    assert (late - early) % 360 == pytest.approx(math.degrees(1.0), abs=1.0)


def test_frequency_offset_leaves_no_error():
    times, error = ripple.time_interval_error(clock(0.0, offset=2e-4), 3e-6, 5e-6)
    assert numpy.ptp(error) < 1e-15
    figures = ripple.tie_figures(clock(12e-12, offset=2e-4), 3e-6, 5e-6, 1e6)
    assert figures["tie_tone_pp_ps"] == pytest.approx(24.0, rel=0.01)


def test_tone_under_edge_noise_and_line_removed_swing():
    figures = ripple.tie_figures(clock(12e-12, noise=3e-12), 3e-6, 5e-6, 1e6)
    assert figures["tie_tone_pp_ps"] == pytest.approx(24.0, rel=0.03)

    # over many periods of a faster tone the line takes almost nothing, so the swing is the tone's
    figures = ripple.tie_figures(clock(12e-12, tone_hz=10.25e6), 3e-6, 5e-6, 10.25e6)
    assert figures["tie_pp_ps"] == pytest.approx(24.0, rel=0.02)


def test_half_the_amplitude_reads_half():
    full = ripple.tie_figures(clock(12e-12), 3e-6, 5e-6, 1e6)["tie_tone_pp_ps"]
    half = ripple.tie_figures(clock(6e-12), 3e-6, 5e-6, 1e6)["tie_tone_pp_ps"]
    assert half / full == pytest.approx(0.5, rel=0.01)


def test_short_missing_or_garbled_edges_fail():
    edges = clock(12e-12)
    with pytest.raises(ValueError):
        ripple.tie_figures(edges[:10], 3e-6, 5e-6, 1e6)
    with pytest.raises(ValueError):
        ripple.tie_figures(numpy.delete(edges, 700), 3e-6, 5e-6, 1e6)
    garbled = edges.copy()
    garbled[300] = math.nan
    with pytest.raises(ValueError):
        ripple.tie_figures(garbled, 3e-6, 5e-6, 1e6)
    with pytest.raises(ValueError):
        ripple.tie_figures(edges[::-1], 3e-6, 5e-6, 1e6)
    with pytest.raises(ValueError):
        ripple.tie_figures("edges", 3e-6, 5e-6, 1e6)


def test_window_shorter_than_the_tone_fails():
    with pytest.raises(ValueError):
        ripple.tie_figures(clock(12e-12), 3e-6, 3.5e-6, 1e6)
    with pytest.raises(ValueError):
        ripple.tie_figures(clock(12e-12), 5e-6, 3e-6, 1e6)


def test_loop_deck_has_a_steady_supply_unless_asked():
    assert loop.supply_source() == "Vsupply supply 0 {vdd}"
    plain = loop.deck(2, 1e-9, 4e-6)
    assert "Vsupply supply 0 {vdd}\n" in plain
    rippled = loop.deck(2, 1e-9, 4e-6, ripple=(20e-3, 1e6, 0.5e-6))
    assert "Vsupply supply 0 sin({vdd} 0.02 1e+06 5.000000e-07)" in rippled
    assert rippled.replace("sin({vdd} 0.02 1e+06 5.000000e-07)", "{vdd}") == plain
