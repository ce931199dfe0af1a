import math
from pathlib import Path

import numpy
import pytest

from pll import pushing

CASES = Path(__file__).parent / "cases"
F_CLOCK = 700e6
VDD = 1.8


def fm_edges(deviation, ripple_hz, stop, drift=0.0, settle=0.0, curve=0.0):
    """Rising edges of a clock whose frequency is F_CLOCK (1 + deviation sin(2 pi f t)) plus a drift, a curve and a tail."""
    t = numpy.linspace(0, stop, int(stop * F_CLOCK * 40))
    angle = 2 * math.pi * ripple_hz * t
    cycles = (F_CLOCK * t - F_CLOCK * deviation * (numpy.cos(angle) - 1) / (2 * math.pi * ripple_hz)
              + F_CLOCK * drift * t ** 2 / 2 + F_CLOCK * curve * t ** 3 / 3 + settle * F_CLOCK * 50e-9 * (1 - numpy.exp(-t / 50e-9)))
    return numpy.interp(numpy.arange(1, math.floor(cycles[-1])), cycles, t)


def supply(ripple_hz, stop, fraction=0.01, points=20000):
    t = numpy.linspace(0, stop, points)
    return t, VDD * (1 + fraction * numpy.sin(2 * math.pi * ripple_hz * t))


# pushing from edges

def test_known_fm_gives_its_pushing():
    edges = fm_edges(5e-4, 5e6, 700e-9)
    t, vdd = supply(5e6, 700e-9)
    result = pushing.pushing(edges, t, vdd, 5e6, 300e-9, 700e-9)
    assert result["pct_per_pct"] == pytest.approx(0.05, rel=0.01)
    assert result["f_hz"] == pytest.approx(F_CLOCK, rel=1e-4)
    assert result["phase_deg"] == pytest.approx(0, abs=2)
    assert result["vdd_ripple_fraction"] == pytest.approx(0.01, rel=1e-3)


def test_twice_the_deviation_gives_twice_the_figure():
    t, vdd = supply(1e6, 1.3e-6)
    once = pushing.pushing(fm_edges(3e-4, 1e6, 1.3e-6), t, vdd, 1e6, 300e-9, 1.3e-6)
    twice = pushing.pushing(fm_edges(6e-4, 1e6, 1.3e-6), t, vdd, 1e6, 300e-9, 1.3e-6)
    assert once["pct_per_pct"] == pytest.approx(0.03, rel=0.01)
    assert twice["pct_per_pct"] == pytest.approx(0.06, rel=0.01)


def test_twice_the_ripple_halves_the_figure():
    edges = fm_edges(5e-4, 5e6, 700e-9)
    t, vdd = supply(5e6, 700e-9, fraction=0.02)
    assert pushing.pushing(edges, t, vdd, 5e6, 300e-9, 700e-9)["pct_per_pct"] == pytest.approx(0.025, rel=0.01)


def test_swapped_sign_keeps_the_size_and_turns_the_phase():
    edges = fm_edges(-5e-4, 5e6, 700e-9)
    t, vdd = supply(5e6, 700e-9)
    result = pushing.pushing(edges, t, vdd, 5e6, 300e-9, 700e-9)
    assert result["pct_per_pct"] == pytest.approx(0.05, rel=0.01)
    assert abs(result["phase_deg"]) == pytest.approx(180, abs=2)


def test_drift_and_settling_stay_out_of_the_figure():
    edges = fm_edges(5e-4, 5e6, 700e-9, drift=2e-4 / 1e-6, settle=2e-3)
    t, vdd = supply(5e6, 700e-9)
    assert pushing.pushing(edges, t, vdd, 5e6, 300e-9, 700e-9)["pct_per_pct"] == pytest.approx(0.05, rel=0.02)


def test_crowded_supply_points_count_for_their_time():
    t, vdd = supply(5e6, 700e-9, points=4000)
    crowded = numpy.linspace(400e-9, 410e-9, 20000)
    t = numpy.sort(numpy.concatenate((t, crowded)))
    vdd = VDD * (1 + 0.01 * numpy.sin(2 * math.pi * 5e6 * t)) + 0.02 * ((t > 400e-9) & (t < 410e-9))
    result = pushing.pushing(fm_edges(5e-4, 5e6, 700e-9), t, vdd, 5e6, 300e-9, 700e-9)
    assert result["vdd_ripple_fraction"] == pytest.approx(0.01, rel=0.1)


def test_half_a_period_at_100_khz_with_drift():
    start, stop = 150e-9, 5.15e-6
    edges = fm_edges(4e-4, 1e5, stop, drift=-1e-5 / 1e-6, settle=2e-3)
    t, vdd = supply(1e5, stop, points=50000)
    assert pushing.pushing(edges, t, vdd, 1e5, start, stop, cycles=18)["pct_per_pct"] == \
        pytest.approx(0.04, rel=0.02)


def test_shortest_window_at_100_khz_without_drift():
    start, stop = pushing.window(1e5)
    edges = fm_edges(4e-4, 1e5, stop)
    t, vdd = supply(1e5, stop, points=30000)
    result = pushing.pushing(edges, t, vdd, 1e5, start, stop, cycles=18)
    assert result["pct_per_pct"] == pytest.approx(0.04, rel=0.02)
    assert result["phase_deg"] == pytest.approx(0, abs=3)


def test_shortest_window_keeps_the_sign():
    start, stop = pushing.window(1e5)
    edges = fm_edges(-1e-4, 1e5, stop)
    t, vdd = supply(1e5, stop, points=30000)
    result = pushing.pushing(edges, t, vdd, 1e5, start, stop, cycles=14)
    assert result["pct_per_pct"] == pytest.approx(0.01, rel=0.02)
    assert abs(result["phase_deg"]) == pytest.approx(180, abs=3)


def test_drift_term_over_a_fifth_of_a_period_fails():
    times = numpy.linspace(0, 2.01e-6, 200)
    values = 1 + 1e-4 * numpy.sin(2 * math.pi * 1e5 * times)
    assert pushing.fundamental(times, values, 1e5, order=0)["amplitude"] == pytest.approx(1e-4, rel=1e-6)
    with pytest.raises(ValueError):
        pushing.fundamental(times, values, 1e5, order=1)


def test_curved_drift_over_a_whole_period():
    edges = fm_edges(1e-4, 1e6, 1.15e-6, drift=-4e-4 / 1e-6, curve=5e-4 / 1e-12)
    t, vdd = supply(1e6, 1.15e-6)
    result = pushing.pushing(edges, t, vdd, 1e6, 150e-9, 1.15e-6, cycles=18)
    assert result["pct_per_pct"] == pytest.approx(0.01, rel=0.03)


def test_pattern_of_n_cycles_averages_out():
    edges = fm_edges(5e-4, 5e6, 700e-9)
    pattern = 1.5e-12 * numpy.sin(2 * math.pi * numpy.arange(len(edges)) / 18) ** 2
    t, vdd = supply(5e6, 700e-9)
    result = pushing.pushing(edges + pattern, t, vdd, 5e6, 150e-9, 550e-9, cycles=18)
    assert result["pct_per_pct"] == pytest.approx(0.05, rel=0.01)


def test_fundamental_at_a_known_frequency():
    times = numpy.linspace(0, 2e-6, 500)
    values = 3 + 0.5 * (times - 1e-6) / 1e-6 + 0.2 * numpy.cos(2 * math.pi * 1e6 * times + 0.7)
    fit = pushing.fundamental(times, values, 1e6)
    assert fit["offset"] == pytest.approx(3, rel=1e-6)
    assert fit["drift"] == pytest.approx(0.5e6, rel=1e-6)
    assert fit["amplitude"] == pytest.approx(0.2, rel=1e-6)
    assert fit["phase"] == pytest.approx(0.7, abs=1e-6)


# fit's standard error

def noisy_sinusoid(sigma, seed=1, count=2000):
    times = numpy.linspace(0, 2e-6, count)
    rng = numpy.random.default_rng(seed)
    return times, 1 + 1e-3 * numpy.cos(2 * math.pi * 1e6 * times + 0.3) + sigma * rng.standard_normal(count)


def test_standard_error_of_white_noise():
    times, values = noisy_sinusoid(1e-4)
    fit = pushing.fundamental(times, values, 1e6, order=0)
    assert fit["amplitude_err"] == pytest.approx(1e-4 * math.sqrt(2 / len(times)), rel=0.1)
    assert fit["amplitude"] == pytest.approx(1e-3, abs=4 * fit["amplitude_err"])


def test_standard_error_scales_with_the_noise():
    once = pushing.fundamental(*noisy_sinusoid(1e-4), 1e6, order=0)["amplitude_err"]
    twice = pushing.fundamental(*noisy_sinusoid(2e-4), 1e6, order=0)["amplitude_err"]
    fewer = pushing.fundamental(*noisy_sinusoid(1e-4, count=500), 1e6, order=0)["amplitude_err"]
    assert twice / once == pytest.approx(2, rel=0.01)
    assert fewer / once == pytest.approx(2, rel=0.15)


def test_standard_error_matches_the_scatter_of_repeated_fits():
    fits = [pushing.fundamental(*noisy_sinusoid(1e-4, seed=seed, count=400), 1e6, order=1) for seed in range(200)]
    scatter = numpy.std([fit["amplitude"] for fit in fits])
    assert numpy.mean([fit["amplitude_err"] for fit in fits]) == pytest.approx(scatter, rel=0.2)


def test_standard_error_of_a_clean_signal_is_nil():
    times = numpy.linspace(0, 2e-6, 500)
    fit = pushing.fundamental(times, 1 + 1e-3 * numpy.sin(2 * math.pi * 1e6 * times), 1e6)
    assert fit["amplitude_err"] < 1e-12


def jittered_pushing(ripple_hz, stop, n, period_jitter, seed):
    """Pushing of a clock whose periods carry white noise, as a wandering step pattern gives."""
    rng = numpy.random.default_rng(seed)
    edges = fm_edges(2e-4, ripple_hz, stop)
    edges = edges + numpy.cumsum(period_jitter * rng.standard_normal(len(edges)))
    t, vdd = supply(ripple_hz, stop)
    return pushing.pushing(edges, t, vdd, ripple_hz, pushing.SETTLE_TIME, stop, cycles=n)


def test_pushing_error_of_overlapping_spans_matches_their_scatter():
    for ripple_hz, n in ((5e6, 14), (1e5, 18)):
        stop = pushing.window(ripple_hz)[1]
        results = [jittered_pushing(ripple_hz, stop, n, 50e-15, seed) for seed in range(40)]
        scatter = numpy.std([result["pct_per_pct"] for result in results])
        assert numpy.mean([result["pct_per_pct_err"] for result in results]) == pytest.approx(scatter, rel=0.35)


def test_pushing_error_doubles_with_the_jitter():
    stop = pushing.window(5e6)[1]
    once = jittered_pushing(5e6, stop, 14, 50e-15, 3)["pct_per_pct_err"]
    twice = jittered_pushing(5e6, stop, 14, 100e-15, 3)["pct_per_pct_err"]
    assert twice / once == pytest.approx(2, rel=0.05)


# lock point

def point(n, ratio, vdd=VDD):
    return n, 3, 1.2, ratio * n * pushing.F_REF / vdd


def test_steepest_lock_point_in_either_order():
    for first, second in ((3.1, 3.3), (3.3, 3.1)):
        points = [point(14, first), point(18, second)]
        chosen = 18 if second > first else 14
        assert pushing.steepest(points, VDD)[0] == chosen
        assert pushing.steepest(points[::-1], VDD)[0] == chosen


def test_steepest_weighs_k_vco_by_frequency():
    points = [(14, 4, 1.2, 1.3e9), (18, 2, 1.2, 1.6e9)]
    assert pushing.gain_ratio(points[0], VDD) == pytest.approx(1.3e9 * VDD / 560e6)
    assert pushing.steepest(points, VDD)[0] == 14


def test_steepest_of_nothing_or_garbled_fails():
    with pytest.raises(ValueError):
        pushing.steepest([], VDD)
    for bad in (math.nan, -1e9, 0.0):
        with pytest.raises(ValueError):
            pushing.steepest([point(14, 3.1), (18, 2, 1.2, bad)], VDD)


def test_committed_band_tables_pick_the_steeper_point():
    for corner, vdd in (("tt", 1.8), ("ss_hot", 1.71), ("ff_cold", 1.89)):
        points = pushing.lock_points(corner)
        chosen = pushing.steepest(points, vdd)
        assert pushing.gain_ratio(chosen, vdd) == max(pushing.gain_ratio(each, vdd) for each in points)


# missing or garbled inputs

def test_too_few_edges_fail():
    t, vdd = supply(5e6, 700e-9)
    with pytest.raises(ValueError):
        pushing.pushing([], t, vdd, 5e6, 300e-9, 700e-9)
    with pytest.raises(ValueError):
        pushing.pushing([1e-9, 2e-9], t, vdd, 5e6, 300e-9, 700e-9)


def test_unsorted_or_nan_edges_fail():
    edges = fm_edges(5e-4, 5e6, 700e-9)
    t, vdd = supply(5e6, 700e-9)
    with pytest.raises(ValueError):
        pushing.pushing(edges[::-1], t, vdd, 5e6, 300e-9, 700e-9)
    edges[100] = math.nan
    with pytest.raises(ValueError):
        pushing.pushing(edges, t, vdd, 5e6, 300e-9, 700e-9)


def test_garbled_supply_fails():
    edges = fm_edges(5e-4, 5e6, 700e-9)
    t, vdd = supply(5e6, 700e-9)
    with pytest.raises(ValueError):
        pushing.pushing(edges, t, vdd[:-1], 5e6, 300e-9, 700e-9)
    vdd[50] = math.inf
    with pytest.raises(ValueError):
        pushing.pushing(edges, t, vdd, 5e6, 300e-9, 700e-9)


def test_flat_supply_fails():
    t, _ = supply(5e6, 700e-9)
    with pytest.raises(ValueError):
        pushing.pushing(fm_edges(5e-4, 5e6, 700e-9), t, numpy.full(len(t), VDD), 5e6, 300e-9, 700e-9)


def test_window_shorter_than_a_fifth_of_a_period_fails():
    t, vdd = supply(1e5, 2e-6)
    with pytest.raises(ValueError):
        pushing.pushing(fm_edges(5e-4, 1e5, 2e-6), t, vdd, 1e5, 300e-9, 2e-6)


def test_window_outside_the_run_fails():
    t, vdd = supply(5e6, 700e-9)
    with pytest.raises(ValueError):
        pushing.pushing(fm_edges(5e-4, 5e6, 700e-9), t, vdd, 5e6, 300e-9, 900e-9)


def test_ripple_frequency_from_the_environment():
    assert pushing.ripple_frequency({"SIGNOFF_RIPPLE_HZ": "5e6"}) == 5e6
    for text in (None, "", "five", "-1e6", "nan", "0"):
        environment = {} if text is None else {"SIGNOFF_RIPPLE_HZ": text}
        with pytest.raises(RuntimeError):
            pushing.ripple_frequency(environment)


def test_window_holds_whole_periods():
    assert pushing.window(5e6) == pytest.approx((150e-9, 550e-9))
    assert pushing.window(1e6) == pytest.approx((150e-9, 1.15e-6))
    assert pushing.window(2e5) == pytest.approx((150e-9, 1.16e-6))
    assert pushing.window(1e5) == pytest.approx((150e-9, 2.16e-6))


def test_shortest_window_holds_a_fifth_of_a_period_at_both_ends():
    start, stop = pushing.window(1e5)
    for n, clock in ((14, 560e6), (18, 720e6)):
        edges = numpy.arange(1, int(stop * clock) + 2) / clock
        first, last, _ = pushing.span_frequencies(edges, n)
        inside = (first >= start) & (last <= stop)
        assert (last[inside].max() - first[inside].min()) * 1e5 >= pushing.LEAST_PERIODS
    t, vdd = supply(1e5, stop, points=30000)
    with pytest.raises(ValueError):
        pushing.pushing(fm_edges(4e-4, 1e5, stop), t, vdd, 1e5, start, stop - 2 * pushing.END_MARGIN, cycles=18)


# divider's count

def divided(n, periods, lag, period=1 / F_CLOCK, pattern=None):
    """Clock edges and FB edges lag after every n-th clock edge, or after the cycles of pattern in turn."""
    pattern = [n] * periods if pattern is None else list(pattern)
    clock = 5e-9 + period * numpy.arange(sum(pattern) + 2 * n)
    starts = numpy.concatenate(([0], numpy.cumsum(pattern)))
    return clock, clock[starts] + lag


def test_count_of_a_divider_by_n():
    for n in (14, 18):
        clock, fb = divided(n, 20, 300e-12)
        counts = pushing.divide_counts(clock, fb, 0, 1)
        assert len(counts) == 20 and numpy.all(counts == n)


def test_count_tells_14_from_18():
    clock, fb = divided(14, 20, 300e-12)
    assert numpy.all(pushing.divide_counts(clock, fb, 0, 1) == 14)
    assert not numpy.any(pushing.divide_counts(clock, fb, 0, 1) == 18)


def test_count_finds_one_long_period_in_either_place():
    for pattern in ([18] * 5 + [19] + [18] * 5, [18] * 5 + [17] + [18] * 5):
        clock, fb = divided(18, 0, 300e-12, pattern=pattern)
        counts = pushing.divide_counts(clock, fb, 0, 1)
        assert list(counts) == pattern


def test_count_holds_when_fb_lands_next_to_a_clock_edge():
    period = 1 / F_CLOCK
    for lag in (2e-12, period - 2e-12):
        clock, fb = divided(14, 12, lag)
        fb = fb + 4e-12 * numpy.sin(numpy.arange(len(fb)))
        assert numpy.all(pushing.divide_counts(clock, fb, 0, 1) == 14)


def test_count_keeps_to_the_window():
    clock, fb = divided(14, 20, 300e-12)
    counts = pushing.divide_counts(clock, fb, fb[5] - 1e-12, fb[15] + 1e-12)
    assert len(counts) == 10


def test_count_without_fb_fails():
    clock, fb = divided(14, 20, 300e-12)
    for bad in ([], fb[:1], [fb[3], fb[2]], [fb[2], math.nan]):
        with pytest.raises(ValueError):
            pushing.divide_counts(clock, numpy.array(bad), 0, 1)
    with pytest.raises(ValueError):
        pushing.divide_counts(clock, fb, 1, 2)


def run_vectors(n, stuck=False):
    """A run at 560 MHz whose FB toggles every n / 2 ring cycles, or rests low."""
    start, stop = pushing.window(5e6)
    t = numpy.linspace(0, stop, int(stop * 560e6 * 60))
    phase = 560e6 * t
    ring = 1.2 * numpy.clip(0.5 + 4 * numpy.sin(2 * math.pi * phase), 0, 1)
    fb = numpy.zeros_like(t) if stuck else VDD * (numpy.floor(phase - 0.3) % n < n / 2)
    return {"time": t, "v(xcore.vreg)": numpy.full_like(t, 1.2), "v(xcore.xvco.rout)": ring,
            "v(clk_out)": VDD * ring / 1.2, "v(fb)": fb,
            "v(vdd)": VDD * (1 + 0.01 * numpy.sin(2 * math.pi * 5e6 * t))}


def test_run_counts_the_divider():
    start, stop = pushing.window(5e6)
    point = pushing.measure_point(run_vectors(14), 14, VDD, 5e6, start, stop)
    assert len(point["counts"]) >= 14 and numpy.all(point["counts"] == 14)
    assert point["ring"]["pct_per_pct"] < 1e-3
    point = pushing.measure_point(run_vectors(18), 18, VDD, 5e6, start, stop)
    assert numpy.all(point["counts"] == 18)


def test_run_with_fb_at_rest_fails():
    start, stop = pushing.window(5e6)
    with pytest.raises(ValueError):
        pushing.measure_point(run_vectors(14, stuck=True), 14, VDD, 5e6, start, stop)


# lock points and the plot

def test_lock_points_from_the_band_table():
    points = pushing.lock_points("tt")
    # N = 14 lies within a count of a tie between bands 3 and 4 at tt
    assert [point[:2] for point in points] == [(14, 3), (14, 4), (18, 2)]
    for n, band, v_reg, kvco in points:
        assert 0 <= band <= 7
        assert 0.8 < v_reg < 1.6
        assert kvco > 0


def test_lock_points_of_an_unknown_corner_fail():
    with pytest.raises(ValueError):
        pushing.lock_points("nokit")


def test_plot_of_a_run(tmp_path):
    start, stop = pushing.window(5e6)
    t, vdd = supply(5e6, stop, points=4000)
    edges = fm_edges(5e-4, 5e6, stop)
    numpy.savez(tmp_path / pushing.POINTS_FILE, corner="tt", ripple_hz=5e6, start=start, stop=stop,
                divides=numpy.array([14, 18]), **{f"{name}_n{n}": value for n in (14, 18) for name, value in
                                                  (("ring_edges", edges), ("pad_edges", edges), ("vdd_time", t),
                                                   ("vdd", vdd))})
    pushing.plot(tmp_path, tmp_path / "pushing_tt.png")
    assert (tmp_path / "pushing_tt.png").stat().st_size > 1000


def test_snapshot_keeps_the_included_netlists(tmp_path):
    copies = pushing.snapshot(tmp_path)
    assert [copy.name for copy in copies] == [Path(name).name for name in pushing.INCLUDES]
    for copy, name in zip(copies, pushing.INCLUDES):
        assert copy.is_absolute()
        source = (Path(__file__).parent.parent / name).read_text()
        if name == "spice/pll_core.spice":
            assert "Xduty_averager VSS CLK_OUT duty_average duty_averager" in copy.read_text()
            assert " duty\n" in source and " duty\n" not in copy.read_text()
        else:
            assert copy.read_text() == source


def test_plot_without_a_run_fails(tmp_path):
    with pytest.raises(ValueError):
        pushing.plot(tmp_path, tmp_path / "pushing_tt.png")


# deck

def test_deck_opens_the_loop_on_a_rippled_supply():
    text = pushing.deck(18, 2, 1.13, 0.9007, 1.8, 5e6, 700e-9, 27.8e-12)
    assert "sin(1.8 0.018 5e+06 0 0 0)" in text
    assert "Rsupply supply vdd 0.1" in text
    for line in ("Ren vdd en 1k", "Rpump_en 0 pump_en 1k", "Rcal 0 cal 1k", "Rb0 0 b0 1k", "Rb1 vdd b1 1k",
                 "Rb2 0 b2 1k", "Rn1 vdd n1 1k", "Rn4 vdd n4 1k", "Rn0 0 n0 1k"):
        assert line in text
    assert "v(xcore.vreg)=1.13 v(xcore.vcp)=0.9007 v(xcore.xfilter.nz)=0.9007" in text
    assert "sin(1.8 0 5e+06 0 0 0)" in pushing.deck(18, 2, 1.13, 0.9007, 1.8, 5e6, 700e-9, 27.8e-12, ripple=0)
    assert ".tran 2.78e-11 7e-07 0 2.78e-11" in text


def test_deck_drives_the_trim_from_the_rippled_supply():
    text = pushing.deck(18, 2, 1.13, 0.9007, 1.8, 5e6, 700e-9, 27.8e-12)
    assert "Vtrim4 trim4_source 0 dc 1.8 sin(1.8 0.018 5e+06 0 0 0)" in text
    assert all(f"Vtrim{bit} trim{bit}_source 0 0" in text for bit in range(4))
    assert "0 0 0 0 0 0 0 0 0 0 trim0 trim1 trim2 trim3 trim4 pll_core" in text
    text = pushing.deck(18, 2, 1.13, 0.9007, 1.8, 5e6, 700e-9, 27.8e-12, trim=17)
    assert "Vtrim0 trim0_source 0 dc 1.8 sin(1.8 0.018 5e+06 0 0 0)" in text and "Vtrim4 trim4_source 0 0" in text


def test_deck_keeps_the_whole_divider():
    text = pushing.deck(18, 2, 1.13, 0.9007, 1.8, 5e6, 700e-9, 27.8e-12)
    assert ".subckt" not in text.lower()
    assert "spice/divider.spice" in pushing.INCLUDES
    assert "v(fb)" in pushing.SAVED


def test_open_band_switches_start_at_half_v_reg():
    assert pushing.switch_nodes(7) == []
    assert pushing.switch_nodes(6) == ["xcore.xvco.s10", "xcore.xvco.s20", "xcore.xvco.s30"]
    assert pushing.switch_nodes(1) == ["xcore.xvco.s11", "xcore.xvco.s21", "xcore.xvco.s31",
                                       "xcore.xvco.s12", "xcore.xvco.s22", "xcore.xvco.s32"]
    assert len(pushing.switch_nodes(0)) == 9
    text = pushing.deck(18, 5, 1.2, 0.94, 1.89, 5e6, 700e-9, 27.8e-12)
    assert ".ic v(xcore.xvco.s11)=0.6 v(xcore.xvco.s21)=0.6 v(xcore.xvco.s31)=0.6\n" in text
    assert "xvco.s10" not in text and "xvco.s12" not in text
    assert "xvco.s" not in pushing.deck(14, 7, 1.19, 0.94, 1.89, 5e6, 700e-9, 35.7e-12)
