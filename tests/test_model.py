import math
from dataclasses import replace

import numpy
import pytest
from scipy import integrate

from pll import model
from pll.bandtable import BandTable

PERIOD = 25e-9


def linear_table(f_mid=720e6, gain=1000e6, v_mid=1.17, step=0.85, tau=1.6e-6):
    """Eight bands with f = f_mid step^band + gain step^band (V_REG - V_MID), exactly linear."""
    levels = numpy.array([0.85, v_mid, 1.44])
    rows = [[f_mid * step ** band + gain * step ** band * (level - v_mid) for level in levels] for band in range(8)]
    return BandTable(corner="tt", vdd=1.8, v_low=levels[0], v_mid=levels[1], v_high=levels[2],
                     f_hz=numpy.array(rows), tau_preset_s=tau)


def ideal(table, **changes):
    """A loop that is second order: C1 negligible, a forward gain far above the loop's."""
    values = dict(icp_up=40e-6, icp_dn=40e-6, r1=1e3, c1=1e-16, opamp_gain=1e7, opamp_pole1_hz=100.0,
                  opamp_pole2_hz=1e10, reset_width_s=0.0)
    values.update(changes)
    return replace(model.LoopParameters.nominal(table), **values)


def second_order(parameters, kvco, n):
    gain = parameters.icp_up * kvco / n
    natural = math.sqrt(gain / parameters.c2)
    damping = gain * parameters.r2 / (2 * natural)
    return natural, damping


def test_no_pump_current_holds_the_phase():
    table = linear_table()
    parameters = ideal(table, icp_up=0.0, icp_dn=0.0)
    v_lock = table.voltage(0, 18 * 40e6)
    run = model.simulate(parameters, table, n=18, band=0, v_reg0=v_lock, phase_error0_s=300e-12, cycles=200)
    assert numpy.all(run["fb_count"] == 1)
    assert numpy.allclose(run["phase_error_s"], 300e-12, atol=0.01e-12)
    assert numpy.allclose(run["v_reg"], v_lock, atol=1e-9)


@pytest.mark.parametrize("start", [400e-12, -400e-12])
def test_phase_step_follows_second_order_response(start):
    table = linear_table(gain=150e6)
    v_lock = table.voltage(0, 18 * 40e6)
    parameters = ideal(table, r2=6.4e3, c2=200e-12)
    natural, damping = second_order(parameters, table.gain(0, v_lock), 18)
    assert 0.7 < damping < 0.9 and 1e6 < natural < 2e6

    run = model.simulate(parameters, table, n=18, band=0, v_reg0=v_lock, phase_error0_s=start, cycles=400)
    t = numpy.arange(400) * PERIOD
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = start * numpy.exp(-damping * natural * t) * (
        numpy.cos(damped * t) - damping / math.sqrt(1 - damping ** 2) * numpy.sin(damped * t))
    assert numpy.max(numpy.abs(run["phase_error_s"] - expected)) < 0.04 * abs(start)

    # the undershoot is there and of the right size
    assert numpy.min(run["phase_error_s"] * numpy.sign(start)) == pytest.approx(
        numpy.min(expected * numpy.sign(start)), abs=0.02 * abs(start))


def test_late_feedback_raises_the_frequency():
    table = linear_table()
    parameters = model.LoopParameters.nominal(table)
    v_lock = table.voltage(0, 18 * 40e6)
    late = model.simulate(parameters, table, n=18, band=0, v_reg0=v_lock, phase_error0_s=1e-9, cycles=3)
    early = model.simulate(parameters, table, n=18, band=0, v_reg0=v_lock, phase_error0_s=-1e-9, cycles=3)
    assert late["v_reg"][0] > v_lock + 1e-4
    assert early["v_reg"][0] < v_lock - 1e-4
    assert late["phase_error_s"][1] < 1e-9
    assert early["phase_error_s"][1] > -1e-9


def test_pump_mismatch_leaves_the_reset_width_offset():
    table = linear_table()
    parameters = replace(model.LoopParameters.nominal(table), icp_up=42e-6, icp_dn=40e-6, reset_width_s=250e-12)
    v_lock = table.voltage(0, 18 * 40e6)
    run = model.simulate(parameters, table, n=18, band=0, v_reg0=v_lock, phase_error0_s=0.0, cycles=1500)
    assert run["phase_error_s"][-1] == pytest.approx(2e-6 * 250e-12 / 40e-6, rel=0.02)
    swapped = replace(parameters, icp_up=40e-6, icp_dn=42e-6)
    run = model.simulate(swapped, table, n=18, band=0, v_reg0=v_lock, phase_error0_s=0.0, cycles=1500)
    assert run["phase_error_s"][-1] == pytest.approx(-2e-6 * 250e-12 / 40e-6, rel=0.02)


def test_exact_step_matches_fine_integration():
    table = linear_table()
    parameters = model.LoopParameters.nominal(table)
    loop_filter = model.Filter(parameters)
    start = loop_filter.equilibrium(1.1) + numpy.array([0.02, -0.01, 1e-5, 2e-5])
    pulse, current = 1.3e-9, -40e-6

    def derivative(t, state):
        x = state[:4]
        drive = current if t < pulse else 0.0
        return numpy.concatenate((loop_filter.a @ x + loop_filter.g * drive + loop_filter.h, [loop_filter.v_reg(x)]))

    fine = integrate.solve_ivp(derivative, (0, PERIOD), numpy.concatenate((start, [0.0])), method="Radau",
                               rtol=1e-10, atol=1e-14, max_step=PERIOD / 20000, first_step=1e-15)
    x, integral = loop_filter.step(start, current, pulse)
    x, rest = loop_filter.step(x, 0.0, PERIOD - pulse)
    assert loop_filter.v_reg(x) == pytest.approx(loop_filter.v_reg(fine.y[:4, -1]), abs=2e-6)
    assert numpy.allclose(x[:2], fine.y[:2, -1], atol=2e-6)
    assert integral + rest == pytest.approx(fine.y[4, -1], rel=1e-6)


def test_preset_hold_and_enable():
    table = linear_table(tau=1e-6)
    parameters = model.LoopParameters.nominal(table)
    loop = model.SampledLoop(parameters, table, v_reg=0.0)
    for _ in range(40):
        loop.reference_cycle(en=1, fast=0, cal=1, p0=0, p1=0, pump_en=0, band=0, n=18)
    assert loop.v_reg == pytest.approx(table.v_mid * (1 - math.exp(-1.0)), rel=1e-9)

    loop.reference_cycle(en=1, fast=0, cal=1, p0=0, p1=1, pump_en=0, band=0, n=18)
    assert loop.v_reg > table.v_mid * (1 - math.exp(-1.0))
    for _ in range(400):
        loop.reference_cycle(en=1, fast=0, cal=1, p0=1, p1=0, pump_en=0, band=0, n=18)
    assert loop.v_reg == pytest.approx(table.v_low, abs=3e-5)

    # held V_REG: FB at exactly N ring cycles
    held = loop.v_reg
    frequency = table.frequency(0, held)
    edges = []
    for index in range(20):
        edges += [index * PERIOD + edge for edge in loop.reference_cycle(en=1, fast=0, cal=0, p0=0, p1=0,
                                                                         pump_en=0, band=0, n=18)]
    assert numpy.allclose(numpy.diff(edges), 18 / frequency, rtol=1e-9)
    assert loop.v_reg == pytest.approx(held, abs=1e-9)

    assert loop.reference_cycle(en=0, fast=0, cal=1, p0=0, p1=0, pump_en=0, band=0, n=18) == []
    assert loop.v_reg == 0.0
    with pytest.raises(ValueError):
        loop.reference_cycle(en=1, fast=0, cal=1, p0=1, p1=1, pump_en=0, band=0, n=18)
    with pytest.raises(ValueError):
        loop.reference_cycle(en=1, fast=0, cal=0, p0=0, p1=0, pump_en=1, band=8, n=18)


def test_closed_loop_locks_from_v_mid_and_counts_cycles():
    table = linear_table()
    parameters = model.LoopParameters.nominal(table)
    band, v_lock, _ = model.lock_point(parameters, table, 16)
    cycles = model.settling_cycles(parameters, table, n=16, band=band, v_reg0=table.v_mid, phase_error0_s=0.0)
    run = model.simulate(parameters, table, n=16, band=band, v_reg0=table.v_mid, phase_error0_s=0.0, cycles=cycles)
    assert model.lock_index(run["phase_error_s"], run["fb_count"]) == cycles
    assert run["v_reg"][-1] == pytest.approx(v_lock, abs=1e-3)
    assert 40 <= cycles < 1000


def end_band_table(band, count, n=14):
    """linear_table with the end band counting count in a 64-cycle window at V_MID for N = n."""
    frequency = count / 64 * n * model.F_REF
    return linear_table(f_mid=frequency / 0.85 ** band, gain=1000e6 / 0.85 ** band)


@pytest.mark.parametrize("band, count, levels", [
    (7, 69.0, ["v_low"]), (7, 64.5, ["v_mid"]), (7, 65.5, ["v_mid", "v_low"]),
    (0, 61.0, ["v_high"]), (0, 63.5, ["v_mid"]), (0, 62.5, ["v_mid", "v_high"])])
def test_close_levels_follow_the_reach_rule(band, count, levels):
    table = end_band_table(band, count)
    parameters = model.LoopParameters.nominal(table)
    assert model.lock_point(parameters, table, 14)[0] == band
    assert model.close_levels(parameters, table, 14) == [getattr(parameters, level) for level in levels]


def test_lock_time_from_the_reach_preset():
    table = end_band_table(7, 69.0)
    parameters = model.LoopParameters.nominal(table)
    from_low = max(model.settling_cycles(parameters, table, n=14, band=7, v_reg0=parameters.v_low, phase_error0_s=phase)
                   for phase in model.CLOSE_PHASES_S)
    from_mid = max(model.settling_cycles(parameters, table, n=14, band=7, v_reg0=parameters.v_mid, phase_error0_s=phase)
                   for phase in model.CLOSE_PHASES_S)
    assert from_low > from_mid
    assert model.lock_time(parameters, table, 14) == pytest.approx(from_low * PERIOD)


@pytest.mark.parametrize("slow", ["v_mid", "v_low"])
def test_lock_time_keeps_the_slower_start(monkeypatch, slow):
    table = end_band_table(7, 65.5)
    parameters = model.LoopParameters.nominal(table)
    slow_level = getattr(parameters, slow)

    def settling(*args, v_reg0, phase_error0_s, **keywords):
        return 300 if v_reg0 == slow_level else 100 + phase_error0_s * 1e9

    monkeypatch.setattr(model, "settling_cycles", settling)
    assert model.lock_time(parameters, table, 14) == pytest.approx(300 * PERIOD)


def test_lock_time_refuses_an_n_outside_the_range():
    table = end_band_table(7, 69.0)
    with pytest.raises(ValueError):
        model.lock_time(model.LoopParameters.nominal(table), table, 13)


def test_lock_time_refuses_a_table_short_of_the_reach_preset():
    table = end_band_table(7, 69.0)
    parameters = model.LoopParameters.nominal(table)
    narrow = replace(table, v_low=1.10, v_high=1.24)
    with pytest.raises(ValueError, match="REACH"):
        model.lock_time(replace(parameters, v_low=0.85), narrow, 14)


def test_lock_index_either_order():
    quiet = numpy.zeros(60)
    noisy = numpy.where(numpy.arange(60) % 2, 25e-12, -25e-12)
    counts = numpy.ones(60, dtype=int)
    assert model.lock_index(numpy.concatenate((noisy, quiet)), numpy.ones(120, dtype=int)) == 100
    assert model.lock_index(numpy.concatenate((quiet, noisy)), numpy.ones(120, dtype=int)) == 40
    assert model.lock_index(noisy, counts) is None
    assert model.lock_index(quiet + 150e-12, counts) is None
    missing = counts.copy()
    missing[50] = 0
    assert model.lock_index(quiet, missing) == 40
    assert model.lock_index(quiet[:50], missing[:50]) == 40
    with pytest.raises(ValueError):
        model.lock_index(quiet, counts[:10])


def test_band_selection_keeps_the_nearer_neighbour():
    table = linear_table(f_mid=1000e6, step=0.85)
    frequencies = table.f_hz[:, 1]
    assert model.select_band(table, frequencies[3] * 0.99) == (3,)
    assert model.select_band(table, frequencies[3] * 0.95) == (3,)
    assert model.select_band(table, frequencies[4] * 1.03) == (4,)
    assert model.select_band(table, frequencies[0] * 1.2) == (0,)
    assert model.select_band(table, frequencies[7] * 0.5) == (7,)
    with pytest.raises(ValueError):
        model.lock_point(model.LoopParameters.nominal(table), table.scaled(3.0), 14)


def counted(counts, seen=None):
    """A window count that is the band's own whole count, noting the bands in the order counted."""
    def count(band, window):
        if seen is not None:
            seen.append(band)
        return counts[band]
    return count


def around(band, fast, slow):
    """Whole counts for bands 0 to 7, with band counting fast, band + 1 slow and the rest 12 apart beyond."""
    return [fast + 12 * (band - other) if other <= band else slow - 12 * (other - band - 1) for other in range(8)]


def test_search_steps_through_the_binary_code_then_counts_the_code_again():
    seen = []
    assert model.search(counted(around(3, 68, 59), seen)) == (3, "close")
    assert seen == [4, 2, 3, 3]
    seen = []
    assert model.search(counted(around(5, 66, 55), seen)) == (5, "close")
    assert seen == [4, 6, 5, 5]
    seen = []
    assert model.search(counted(around(0, 64, 50), seen)) == (0, "close")
    assert seen == [4, 2, 1, 0]


@pytest.mark.parametrize("fast, slow, kept", [
    (69, 59, 3), (68, 60, 3),   # 5 against 5 and 4 against 4: a tie keeps the faster band
    (69, 60, 4), (68, 59, 3),   # 5 against 4 and 4 against 5
    (65, 50, 3), (75, 63, 4)])
def test_slower_band_only_when_strictly_nearer(fast, slow, kept):
    assert model.search(counted(around(3, fast, slow))) == (kept, "close")


def test_a_tie_keeps_the_faster_band_at_every_pair():
    for band in range(7):
        assert model.search(counted(around(band, 70, 58))) == (band, "close")
        assert model.search(counted(around(band, 70, 59))) == (band + 1, "close")


def test_search_counts_that_change_between_windows():
    # band 3 counts 64 in its binary step and 63 in the fourth window, beside band 4's 54
    counts = {3: iter([64, 63])}

    def count(band, window):
        return next(counts[band]) if band in counts else around(3, 64, 54)[band]

    assert model.search(count) == (3, "close")


@pytest.mark.parametrize("end, count, how", [(7, 65, "close"), (7, 66, "reach"), (0, 63, "close"), (0, 62, "reach")])
def test_end_bands_reach_outside_63_to_65(end, count, how):
    counts = [count - 12 * band for band in range(8)] if end == 0 else [count + 12 * (7 - band) for band in range(8)]
    assert model.search(counted(counts)) == (end, how)


def test_a_kept_band_beyond_16_counts_is_a_fault():
    assert model.search(counted(around(3, 90, 40))) == (4, "fault")
    assert model.search(counted(around(3, 80, 40))) == (3, "close")
    table = linear_table(f_mid=1000e6, step=0.5)
    with pytest.raises(ValueError, match="FAULT"):
        model.select_band(table, table.f_hz[3, 1] * 0.75)


def test_counts_saturate_at_255():
    assert model.search(counted([400] * 7 + [66])) == (7, "reach")
    assert model.search(counted([400] * 7 + [64])) == (7, "close")


def tied_table(fast, slow, n=14):
    """linear_table with bands 3 and 4 counting fast and slow at V_MID for N = n."""
    target = n * model.F_REF
    frequencies = [target * (fast / 64) * (fast / slow) ** (3 - band) for band in range(8)]
    table = linear_table()
    return replace(table, f_hz=table.f_hz / table.f_hz[:, 1:2] * numpy.array(frequencies)[:, None])


def test_near_tie_returns_both_bands_with_their_shares():
    # 68.9 and 59.2 counts, as at tt and N = 14: band 4 only where they fall as 69 and 60
    outcomes = model.search_outcomes(tied_table(68.9, 59.2).f_hz[:, 1], 14 * model.F_REF)
    assert outcomes.keys() == {(3, "close"), (4, "close")}
    assert outcomes[(4, "close")] == pytest.approx(0.9 * 0.2, abs=1e-9)
    assert sum(outcomes.values()) == pytest.approx(1.0)
    assert model.select_band(tied_table(68.9, 59.2), 14 * model.F_REF) == (3, 4)

    # the same tie the other way round: band 4 usual where both counts mostly round up
    assert model.select_band(tied_table(68.1, 59.9), 14 * model.F_REF) == (3, 4)
    assert model.select_band(tied_table(68.2, 59.95), 14 * model.F_REF) == (3, 4)
    assert model.select_band(tied_table(68.05, 59.95), 14 * model.F_REF) == (3, 4)
    assert model.select_band(tied_table(68.95, 59.95), 14 * model.F_REF) == (4, 3)


def test_counts_a_full_count_from_a_tie_give_one_band():
    assert model.select_band(tied_table(67.9, 58.2), 14 * model.F_REF) == (3,)
    assert model.select_band(tied_table(69.5, 60.6), 14 * model.F_REF) == (4,)
    assert model.select_band(tied_table(68.0, 60.0), 14 * model.F_REF) == (3,)
    assert model.select_band(tied_table(69.0, 60.0), 14 * model.F_REF) == (4,)


def test_continuous_nearness_is_not_the_rule():
    # band 4 is nearer in frequency (4.8 against 4.9 counts), yet the counts keep band 3 unless they fall as 69, 60
    table = tied_table(68.9, 59.2)
    frequencies = table.f_hz[:, 1]
    target = 14 * model.F_REF
    assert abs(frequencies[4] - target) < abs(frequencies[3] - target)
    assert model.select_band(table, target)[0] == 3


def test_committed_tt_table_keeps_band_3_or_4_at_n_14():
    from pll import bandtable
    table = bandtable.read(bandtable.path("tt"))
    assert model.select_band(table, 14 * model.F_REF) == (3, 4)
    assert [point[0] for point in model.lock_points(model.LoopParameters.nominal(table), table, 14)] == [3, 4]
    assert model.lock_point(model.LoopParameters.nominal(table), table, 14)[0] == 3
    assert model.lock_point(model.LoopParameters.nominal(table), table, 14, band=4)[0] == 4


@pytest.mark.parametrize("frequencies", [[700e6] * 7, [700e6] * 7 + [math.nan], [700e6] * 7 + [-1.0], []])
def test_garbled_band_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        model.search_outcomes(frequencies, 560e6)


def test_lock_point_solves_the_band_curve():
    table = linear_table(f_mid=700e6, step=0.9)
    parameters = model.LoopParameters.nominal(table)
    band, v_reg, gain = model.lock_point(parameters, table, 18)
    assert band == 0
    assert table.frequency(band, v_reg) == pytest.approx(720e6, rel=1e-9)
    assert gain == pytest.approx(1000e6, rel=1e-6)
    with pytest.raises(ValueError):
        model.lock_point(parameters, table, 19)


def test_margins_of_a_second_order_loop():
    table = linear_table()
    parameters = ideal(table, r2=2e3, c2=200e-12)
    kvco, n = 1400e6, 18
    natural, damping = second_order(parameters, kvco, n)
    result = model.loop_figures(model.open_loop_gain(model.SWEEP, replace(parameters, f_ref=40e12), kvco, n),
                                model.SWEEP)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    assert result["bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.003)
    unity = result["unity_mhz"] * 2e6 * math.pi
    assert result["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(unity * 2e3 * 200e-12)), abs=0.1)

    # the half-period sampling delay takes 180 f_u T degrees
    delayed = model.loop_figures(model.open_loop_gain(model.SWEEP, parameters, kvco, n), model.SWEEP)
    lost = result["phase_margin_deg"] - delayed["phase_margin_deg"]
    assert lost == pytest.approx(180 * delayed["unity_mhz"] * 1e6 * PERIOD, rel=0.1)


def test_design_margins_match_the_filter_table():
    result = model.margins(icp=40e-6, kvco=1416e6, ratio=18, r1=2e3, c1=4e-12, r2=2e3, c2=200e-12)
    assert result["unity_mhz"] == pytest.approx(1.05, abs=0.01)
    assert result["phase_margin_deg"] == pytest.approx(61.6, abs=0.2)
    assert result["bandwidth_mhz"] == pytest.approx(1.53, abs=0.01)


def test_figures_take_the_worst_over_n():
    table = linear_table()
    parameters = model.LoopParameters.nominal(table)
    points = {n: [(0, 1.17, 1000e6 * (1 + 0.1 * (n - 14)))] for n in model.DIVIDES}
    result, _, rows = model.figures(parameters, table, kvco_at_lock=points, lock_times=False)
    assert result["bandwidth_min_mhz"] == pytest.approx(rows[(14, 0, None)]["bandwidth_mhz"])
    assert result["bandwidth_max_mhz"] == pytest.approx(rows[(18, 0, None)]["bandwidth_mhz"])
    assert (result["bandwidth_min_n"], result["bandwidth_max_n"]) == (14, 18)
    reversed_points = {n: points[32 - n] for n in model.DIVIDES}
    result, _, rows = model.figures(parameters, table, kvco_at_lock=reversed_points, lock_times=False)
    assert result["bandwidth_min_mhz"] == pytest.approx(rows[(18, 0, None)]["bandwidth_mhz"])
    assert result["phase_margin_deg"] == min(row["phase_margin_deg"] for row in rows.values())


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_band_at_a_tie(order):
    table = linear_table()
    parameters = model.LoopParameters.nominal(table)
    points = {n: [(2, 1.17, 1000e6)] for n in model.DIVIDES}
    points[14] = [(3, 1.17, 1000e6), (4, 1.17, 1200e6)][::order]
    points[18] = [(2, 1.17, 800e6), (1, 1.17, 1000e6)][::order]
    result, _, rows = model.figures(parameters, table, kvco_at_lock=points, lock_times=False)
    bandwidth = {key[:2]: row["bandwidth_mhz"] for key, row in rows.items()}
    assert len(rows) == 7
    assert result["bandwidth_max_mhz"] == pytest.approx(bandwidth[(14, 4)])
    assert (result["bandwidth_max_n"], result["bandwidth_max_band"]) == (14, 4)
    assert (result["bandwidth_min_n"], result["bandwidth_min_band"]) == (18, 2)

    # the DR1 spread at the pair farthest from equal: N = 18 in band 2 against N = 14 in band 4
    spread = 100 * (bandwidth[(18, 2)] / bandwidth[(14, 4)] - 1)
    assert spread < -20
    assert result["bandwidth_spread_pct"] == pytest.approx(spread)
    assert (result["bandwidth_spread_band_n14"], result["bandwidth_spread_band_n18"]) == (4, 2)
    assert result["bandwidth_spread_low_pct"] == pytest.approx(spread)
    assert result["bandwidth_spread_high_pct"] == pytest.approx(100 * (bandwidth[(18, 1)] / bandwidth[(14, 3)] - 1))
    assert result["bandwidth_n14_mhz"] == pytest.approx(bandwidth[(14, 4)])
    assert result["bandwidth_n18_mhz"] == pytest.approx(bandwidth[(18, 2)])


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_larger_excess_either_side(order):
    table = linear_table()
    parameters = model.LoopParameters.nominal(table)
    points = {n: [(2, 1.17, 1000e6)] for n in model.DIVIDES}
    points[14] = [(3, 1.17, 700e6), (4, 1.17, 900e6)][::order]
    points[18] = [(2, 1.17, 1100e6)]
    result, _, rows = model.figures(parameters, table, kvco_at_lock=points, lock_times=False)
    spreads = {band: 100 * (rows[(18, 2, None)]["bandwidth_mhz"] / rows[(14, band, None)]["bandwidth_mhz"] - 1) for band in (3, 4)}
    assert spreads[3] > abs(spreads[4]) > 0
    assert result["bandwidth_spread_pct"] == pytest.approx(spreads[3])
    assert result["bandwidth_spread_band_n14"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_at_the_slower_band(monkeypatch, order):
    table = tied_table(68.9, 59.2)
    parameters = model.LoopParameters.nominal(table)
    slow_band = 4 if order == 1 else 3

    def settling(*args, band, **keywords):
        return 500 if band == slow_band else 200

    monkeypatch.setattr(model, "settling_cycles", settling)
    result, points, _ = model.figures(parameters, table)
    assert [point[0] for point in points[14]] == [3, 4]
    assert result["lock_time_us"] == pytest.approx(500 * PERIOD * 1e6)
    assert (result["lock_time_n"], result["lock_time_band"]) == (14, slow_band)


@pytest.mark.parametrize("change", [dict(r2=-2e3), dict(c2=float("nan")), dict(icp_up=-1e-6), dict(v_high=1.9),
                                    dict(opamp_pole2_hz=10.0), dict(reset_width_s=5e-9), dict(opamp_gain=0.5)])
def test_bad_parameter_fails(change):
    with pytest.raises(ValueError):
        replace(model.LoopParameters.nominal(linear_table()), **change)


def test_parameters_from_blocks():
    figures = {"icp_up_ua": 41.0, "icp_dn_ua": 39.0, "filter_r1_ohm": 2e3, "filter_c1_f": 4e-12,
               "filter_r2_ohm": 2e3, "filter_c2_f": 200e-12, "regulator_gain_db": 60.0, "regulator_pole1_hz": 1e3,
               "regulator_pole2_hz": 50e6, "pfd_reset_ps": 250.0, "tau_preset_us": 1.6, "vdd_v": 1.8,
               "vref_v": 0.9, "vreg_low_v": 0.85, "vreg_mid_v": 1.17, "vreg_high_v": 1.44, "vreg_max_v": 1.6}
    for index, offset in enumerate(model.PULSE_OFFSETS_S):
        figures[model.pulse_name("pulse_rp_ohm", "late", offset)] = 2000.0 + index
        figures[model.pulse_name("pulse_rp_ohm", "early", offset)] = 1900.0 - index
    parameters = model.parameters_from_blocks(figures)
    assert parameters.pulse_offsets_s == model.PULSE_OFFSETS_S
    assert parameters.pulse_rp_late_ohm == (2000.0, 2001.0, 2002.0)
    assert parameters.pulse_rp_early_ohm == (1900.0, 1899.0, 1898.0)
    assert parameters.icp_up == pytest.approx(41e-6)
    assert parameters.icp_lock == pytest.approx(39e-6)
    assert parameters.opamp_gain == pytest.approx(1000.0)
    assert parameters.reset_width_s == pytest.approx(250e-12)
    assert parameters.tau_preset_s == pytest.approx(1.6e-6)
    del figures["pfd_reset_ps"]
    with pytest.raises(ValueError, match="pfd_reset_ps"):
        model.parameters_from_blocks(figures)
    figures["pfd_reset_ps"] = 250.0
    del figures["pulse_rp_ohm_early_3ns"]
    with pytest.raises(ValueError, match="pulse_rp_ohm_early_3ns"):
        model.parameters_from_blocks(figures)
    figures["pulse_rp_ohm_early_3ns"] = float("nan")
    with pytest.raises(ValueError, match="pulse_rp_early_ohm"):
        model.parameters_from_blocks(figures)


# pulse trains

def filter_resistance(parameters):
    total = parameters.c1 + parameters.c2
    return (parameters.r2 * parameters.c2 ** 2 + parameters.r1 * parameters.c1 ** 2) / total ** 2


def test_pulse_resistance_of_steady_trains():
    sequence = model.pulse_sequence()
    means, level = [], 1.17
    for index, offset in enumerate(sequence):
        if offset == 0:
            means.append(level)
            continue
        first = sequence.index(offset)
        step = 0.2e-3 * offset / 1e-9
        means.append(level + step * (index - first + 0.5 - offset / (2 * PERIOD)) + step * 2000.0 * 204e-12 / PERIOD)
        if index + 1 == len(sequence) or sequence[index + 1] != offset:
            level += step * model.PULSE_TRAIN
    found = model.pulse_resistances(means, sequence, 204e-12)
    assert sorted(found) == sorted({offset for offset in sequence if offset})
    assert list(found.values()) == pytest.approx([2000.0] * 6, rel=1e-9)
    assert model.pulse_steps(means, sequence)[-3e-9] == pytest.approx(-0.6e-3, rel=1e-9)


@pytest.mark.parametrize("r1, r2, tolerance", [(2e3, 2e3, 0.02), (1e3, 3e3, 0.05)])
def test_pulse_resistance_of_the_bare_filter(r1, r2, tolerance):
    parameters = ideal(linear_table(), r1=r1, r2=r2, c1=4e-12)
    sequence = model.pulse_sequence()
    means = model.linear_pulse_means(parameters, sequence)
    found = model.pulse_resistances(means, sequence, parameters.c1 + parameters.c2)
    for offset, resistance in found.items():
        assert resistance == pytest.approx(filter_resistance(parameters), rel=tolerance)
    steps = model.pulse_steps(means, sequence)
    for offset, step in steps.items():
        assert step == pytest.approx(40e-6 * offset / (parameters.c1 + parameters.c2), rel=tolerance)


def test_pulse_resistance_refuses_bad_trains():
    parameters = ideal(linear_table())
    sequence = model.pulse_sequence()
    means = numpy.array(model.linear_pulse_means(parameters, sequence))
    with pytest.raises(ValueError, match="must raise"):
        model.pulse_resistances(2 * means[0] - means, sequence, 204e-12)
    garbled = means.copy()
    garbled[20] = math.nan
    with pytest.raises(ValueError, match="garbled"):
        model.pulse_resistances(garbled, sequence, 204e-12)
    with pytest.raises(ValueError, match="garbled"):
        model.pulse_resistances(means[:-1], sequence, 204e-12)
    with pytest.raises(ValueError, match="no train"):
        model.pulse_resistances(means, [0.0] * len(means), 204e-12)
    with pytest.raises(ValueError, match="capacitance"):
        model.pulse_resistances(means, sequence, 0.0)


def measured_pulses(parameters, late_extra=0.0, early_extra=0.0):
    """Pulse tables as the bench would give them for a regulator that adds a fixed resistance on one side."""
    sequence = model.pulse_sequence()
    linear = model.pulse_resistances(model.linear_pulse_means(parameters, sequence), sequence,
                                     parameters.c1 + parameters.c2)
    offsets = model.PULSE_OFFSETS_S
    return replace(parameters, pulse_offsets_s=offsets,
                   pulse_rp_late_ohm=tuple(linear[offset] + late_extra for offset in offsets),
                   pulse_rp_early_ohm=tuple(linear[-offset] + early_extra for offset in offsets))


@pytest.mark.parametrize("error", [2e-9, -2e-9, 8e-9])
def test_pulse_kick_adds_the_excess_area(error):
    table = linear_table()
    parameters = measured_pulses(model.LoopParameters.nominal(table), late_extra=600.0)
    loop = model.SampledLoop(parameters, table, v_reg=1.15)
    loop.band = 0
    loop._pulse_kick(error)
    expected = 600.0 * 40e-6 * error * table.gain(0, 1.15) if error > 0 else 0.0
    assert loop.cycles == pytest.approx(expected, rel=1e-6, abs=1e-9)

    # between the bench's offsets the excess falls linearly to none at zero error
    loop.cycles = 0.0
    loop._pulse_kick(0.5e-9)
    assert loop.cycles == pytest.approx(300.0 * 40e-6 * 0.5e-9 * table.gain(0, 1.15), rel=1e-6)


def test_pulse_tables_move_only_the_trajectory():
    table = linear_table()
    plain = model.LoopParameters.nominal(table)
    v_lock = table.voltage(0, 18 * 40e6)
    start = dict(n=18, band=0, v_reg0=v_lock, phase_error0_s=3e-9, cycles=60)
    linear = measured_pulses(plain)
    assert numpy.allclose(model.simulate(linear, table, **start)["phase_error_s"],
                          model.simulate(plain, table, **start)["phase_error_s"], atol=1e-15)

    # a regulator with more proportional gain on late pulses corrects a late FB faster
    strong = measured_pulses(plain, late_extra=600.0)
    assert model.simulate(strong, table, **start)["phase_error_s"][1] < \
        model.simulate(plain, table, **start)["phase_error_s"][1] - 20e-12
    assert model.loop_margins(strong, 1.4e9, 18) == model.loop_margins(plain, 1.4e9, 18)
    assert numpy.array_equal(model.simulate(model.small_signal(strong), table, **start)["phase_error_s"],
                             model.simulate(plain, table, **start)["phase_error_s"])


@pytest.mark.parametrize("change", [dict(pulse_offsets_s=(1e-9,)), dict(pulse_rp_late_ohm=(1.0, 2.0, -3.0)),
                                    dict(pulse_offsets_s=(3e-9, 1e-9, 6e-9)), dict(pulse_rp_early_ohm=[1.0, 2.0, 3.0])])
def test_bad_pulse_tables_fail(change):
    tables = dict(pulse_offsets_s=(1e-9, 3e-9, 6e-9), pulse_rp_late_ohm=(1.0, 2.0, 3.0),
                  pulse_rp_early_ohm=(1.0, 2.0, 3.0))
    tables.update(change)
    with pytest.raises(ValueError):
        replace(model.LoopParameters.nominal(linear_table()), **tables)


# areas of V_CP - V_REF

AREAS = dict(vcp_area_widths_s=(0.5e-9, 1e-9, 4e-9), vcp_area_late_vs=(-10e-12, -30e-12, -80e-12),
             vcp_area_early_vs=(-4e-12, -50e-12, -120e-12))


@pytest.mark.parametrize("error, area", [(1e-9, -30e-12), (-1e-9, -50e-12), (2.5e-9, -55e-12), (-2.5e-9, -85e-12),
                                         (9e-9, -80e-12), (-9e-9, -120e-12), (0.25e-9, -2.5e-12),
                                         (-0.25e-9, -1e-12), (0.0, 0.0)])
def test_area_kick_adds_the_measured_area(error, area):
    table = linear_table()
    parameters = replace(model.LoopParameters.nominal(table), **AREAS)
    loop = model.SampledLoop(parameters, table, v_reg=1.15)
    loop.band = 0
    loop._area_kick(error)
    assert loop.cycles == pytest.approx(table.gain(0, 1.15) * area, rel=1e-9, abs=1e-15)


def test_area_kick_needs_the_band_and_the_tables():
    table = linear_table()
    loop = model.SampledLoop(replace(model.LoopParameters.nominal(table), **AREAS), table, v_reg=1.15)
    loop._area_kick(2e-9)
    assert loop.cycles == 0.0
    plain = model.SampledLoop(model.LoopParameters.nominal(table), table, v_reg=1.15)
    plain.band = 0
    plain._area_kick(2e-9)
    assert plain.cycles == 0.0


def test_area_tables_move_only_the_trajectory():
    table = linear_table()
    plain = model.LoopParameters.nominal(table)
    v_lock = table.voltage(0, 18 * 40e6)
    start = dict(n=18, band=0, v_reg0=v_lock, phase_error0_s=3e-9, cycles=60)
    areas = replace(plain, **AREAS)

    # a negative area lowers V_REG, so the late FB is corrected more slowly
    assert model.simulate(areas, table, **start)["phase_error_s"][1] > \
        model.simulate(plain, table, **start)["phase_error_s"][1] + 20e-12
    assert model.loop_margins(areas, 1.4e9, 18) == model.loop_margins(plain, 1.4e9, 18)
    assert numpy.array_equal(model.simulate(model.small_signal(areas), table, **start)["phase_error_s"],
                             model.simulate(plain, table, **start)["phase_error_s"])


def test_release_area_goes_to_the_first_comparison():
    table = linear_table()
    plain = model.LoopParameters.nominal(table)
    released = replace(plain, vcp_area_release_vs=60e-12)
    v_lock = table.voltage(0, 18 * 40e6)
    start = dict(n=18, band=0, v_reg0=v_lock, phase_error0_s=2e-9, cycles=4)
    before = model.simulate(plain, table, **start)["phase_error_s"]
    after = model.simulate(released, table, **start)["phase_error_s"]

    # 60 pV s at the first comparison lets the ring count K A more cycles before the second FB edge
    assert after[0] == before[0]
    assert before[1] - after[1] == pytest.approx(table.gain(0, v_lock) * 60e-12 / (18 * 40e6), rel=0.02)
    assert model.small_signal(released) == plain

    # CAL's fall holds the area for the next comparison, once
    loop = model.SampledLoop(released, table, v_reg=v_lock)
    loop.reference_cycle(en=1, fast=0, cal=1, p0=0, p1=0, pump_en=0, band=0, n=18)
    assert loop._release == 0.0
    loop.reference_cycle(en=1, fast=0, cal=0, p0=0, p1=0, pump_en=0, band=0, n=18)
    assert loop._release == 60e-12
    loop.cycles = 0.0
    loop._area_kick(1e-9)
    assert loop.cycles == pytest.approx(table.gain(0, loop.v_reg) * 60e-12, rel=1e-9)
    loop._area_kick(1e-9)
    assert loop.cycles == pytest.approx(table.gain(0, loop.v_reg) * 60e-12, rel=1e-9)


@pytest.mark.parametrize("change", [dict(vcp_area_widths_s=(1e-9, 4e-9)), dict(vcp_area_widths_s=(1e-9, 0.5e-9, 4e-9)),
                                    dict(vcp_area_widths_s=(0.0, 1e-9, 4e-9)),
                                    dict(vcp_area_widths_s=(0.5e-9, 1e-9, 30e-9)),
                                    dict(vcp_area_late_vs=(-10e-12, float("nan"), -80e-12)),
                                    dict(vcp_area_early_vs=[-4e-12, -50e-12, -120e-12]),
                                    dict(vcp_area_late_vs=(-10e-12, -30e-12, -50e-9)),
                                    dict(vcp_area_early_vs=(-4e-12, "-50e-12", -120e-12)),
                                    dict(pulse_offsets_s=(1e-9,), pulse_rp_late_ohm=(1.0,), pulse_rp_early_ohm=(1.0,)),
                                    dict(vcp_area_release_vs=float("nan")), dict(vcp_area_release_vs=80e-9),
                                    dict(vcp_area_release_vs=None)])
def test_bad_area_tables_fail(change):
    tables = dict(AREAS)
    tables.update(change)
    with pytest.raises(ValueError):
        replace(model.LoopParameters.nominal(linear_table()), **tables)


def test_design_command(capsys):
    assert model.main(["design", "1350"]) == 0
    assert "phase_margin_deg" in capsys.readouterr().out
    assert model.main(["other"]) == 2
    assert model.main(["design", "fast"]) == 2


# phase error at the PFD

def test_pfd_errors_pair_edges_by_count():
    ref = PERIOD * numpy.arange(60)
    errors = 2e-9 + 20e-9 * numpy.sin(2 * numpy.pi * numpy.arange(60) / 40)
    found, slips = model.pfd_errors(ref, ref + errors, reset_width=240e-12)
    assert slips == 0
    assert found == pytest.approx(errors, abs=1e-15)

    found, slips = model.pfd_errors(ref[:8], numpy.delete(ref[:8] + 1e-9, 3))
    assert slips == 1
    assert found == pytest.approx(numpy.array([1, 1, 1, 26, 1, 1, 1]) * 1e-9, abs=1e-15)

    # an FB edge inside the reset is lost as well
    found, slips = model.pfd_errors([0.0, PERIOD], [1e-9, 1.1e-9, PERIOD + 2e-9], reset_width=240e-12)
    assert slips == 1
    assert found == pytest.approx([1e-9, 2e-9], abs=1e-15)


def _pfd_record(parameters, table, n, band, v_reg0, phase_error0_s, cycles):
    loop = model.SampledLoop(parameters, table, v_reg=v_reg0)
    loop.x = loop.filter.equilibrium(v_reg0)
    loop.cal = False
    loop.cycles = n - loop._frequency(band, v_reg0)[0] * phase_error0_s
    for _ in range(cycles):
        loop.reference_cycle(en=1, fast=0, cal=0, p0=0, p1=0, pump_en=1, band=band, n=n)
    return numpy.array(loop.errors)


def test_simulate_follows_the_pfd_past_half_a_period():
    table = linear_table()
    parameters = replace(model.LoopParameters.nominal(table), icp_up=20e-6, icp_dn=20e-6)
    v_fast = table.voltage(0, 18 * 40e6) + 0.05
    run = model.simulate(parameters, table, n=18, band=0, v_reg0=v_fast, phase_error0_s=2e-9, cycles=300)
    errors = run["phase_error_s"]
    assert run["slips"] == 0
    assert errors.min() < -PERIOD / 2
    assert numpy.abs(numpy.diff(errors)).max() < PERIOD / 4
    assert abs(errors[-1]) < 100e-12
    record = _pfd_record(parameters, table, 18, 0, v_fast, 2e-9, 300)
    assert errors == pytest.approx(record[:300], abs=1e-15)


def test_simulate_counts_slips_as_the_pfd_loses_edges():
    table = linear_table()
    parameters = replace(model.LoopParameters.nominal(table), icp_up=10e-6, icp_dn=10e-6)
    v_fast = table.voltage(0, 18 * 40e6) + 0.1
    run = model.simulate(parameters, table, n=18, band=0, v_reg0=v_fast, phase_error0_s=2e-9, cycles=400)
    assert run["slips"] == 8
    assert numpy.all(numpy.abs(run["phase_error_s"]) < PERIOD)
    record = _pfd_record(parameters, table, 18, 0, v_fast, 2e-9, 400)
    assert run["phase_error_s"] == pytest.approx(record[:400], abs=1e-15)


def test_trim_follows_the_count():
    # band 3 weighs 256/8 = 32 steps: 64 counts keep 40 uA, 48 counts ask for 64 x 32 / 48 = 42.7
    assert model.trim(3, 64) == 32
    assert model.trim(3, 48) == 43
    assert model.trim(3, 80) == 26
    # band 0's weight of 35.5 steps gives more current than band 7's 31.5 at one count
    assert model.trim(0, 64) == 36
    assert model.trim(7, 64) == 32
    assert model.trim(0, 60) > model.trim(7, 60)


def test_trim_is_held_to_the_code_range():
    assert model.trim(0, 20) == 47
    assert model.trim(7, 200) == 16
    assert model.manual_trim(2) == model.trim(2, 64)


@pytest.mark.parametrize("band, count", [(8, 64), (-1, 64), (3, 0), (3, 256), (3, 64.0), (3, None)])
def test_trim_refuses_a_band_or_count_it_cannot_hold(band, count):
    with pytest.raises(ValueError):
        model.trim(band, count)


def test_trim_code_bits():
    assert model.trim_code(16) == (0, 0, 0, 0, 0)
    assert model.trim_code(32) == (0, 0, 0, 0, 1)
    assert model.trim_code(17) == (1, 0, 0, 0, 0)
    assert model.trim_code(47) == (1, 1, 1, 1, 1)
    for value in (15, 48, None):
        with pytest.raises(ValueError):
            model.trim_code(value)


def test_counted_search_names_the_kept_count():
    # band 3 counts 70 and band 4 counts 60: band 4 is strictly nearer 64 and is kept with its own count
    counts = {0: 120, 1: 100, 2: 85, 3: 70, 4: 60, 5: 52, 6: 46, 7: 41}
    assert model.counted_search(lambda band, window: counts[band]) == (4, "close", 60)
    counts[4] = 57
    assert model.counted_search(lambda band, window: counts[band]) == (3, "close", 70)


def test_trim_outcomes_follow_the_count_phases():
    # band 3 at 64.5 counts: the fourth window counts 64 or 65, both close in band 3 at T = 32
    frequencies = [640e6 * 64.5 / 64 * 1.17 ** (3 - band) for band in range(8)]
    assert model.trim_outcomes(frequencies, 640e6) == pytest.approx({(3, 32): 1.0})
    # band 3 at 56.5 counts against band 2 at 66.1: band 2 kept, counting 66 or 67
    frequencies = [640e6 * 56.5 / 64 * 1.17 ** (3 - band) for band in range(8)]
    outcomes = model.trim_outcomes(frequencies, 640e6)
    assert outcomes == pytest.approx({(2, 32): 0.895, (2, 31): 0.105})


def linear_currents(scale=1.0):
    return {value: (40e-6 * value / 32 * scale, 40e-6 * value / 32 * scale) for value in range(16, 48)}


def test_trim_currents_read_every_code():
    figures = {f"icp_{side}_ua_t{value}": 40 * value / 32 for value in range(16, 48) for side in ("up", "dn")}
    currents = model.trim_currents(figures)
    assert currents[16] == pytest.approx((20e-6, 20e-6))
    assert currents[47] == pytest.approx((58.75e-6, 58.75e-6))
    figures["icp_dn_ua_t30"] = 0.0
    with pytest.raises(ValueError):
        model.trim_currents(figures)
    del figures["icp_up_ua_t47"]
    with pytest.raises(ValueError):
        model.trim_currents(figures)


def test_figures_judge_each_band_at_its_trims():
    from pll import bandtable
    table = bandtable.read(bandtable.path("tt"))
    parameters = model.LoopParameters.nominal(table)
    result, _, rows = model.figures(parameters, table, lock_times=False, currents=linear_currents())
    for n in model.DIVIDES:
        expected = set(model.trim_outcomes(table.f_hz[:, 1], n * parameters.f_ref))
        assert {key[1:] for key in rows if key[0] == n} == expected
    untrimmed, _, _ = model.figures(parameters, table, lock_times=False)
    assert untrimmed["bandwidth_spread_low_pct"] < -5
    assert abs(result["bandwidth_spread_low_pct"]) < abs(untrimmed["bandwidth_spread_low_pct"])
    assert abs(result["bandwidth_spread_high_pct"]) < 5


def test_figures_take_the_measured_current_at_the_trim():
    from pll import bandtable
    table = bandtable.read(bandtable.path("ss_hot"))
    parameters = model.LoopParameters.nominal(table)
    currents = linear_currents()
    base, _, rows = model.figures(parameters, table, lock_times=False, currents=currents)
    (n, band, value), = [key for key in rows if key[0] == 14]
    currents[value] = (2 * currents[value][0], 2 * currents[value][1])
    doubled, _, doubled_rows = model.figures(parameters, table, lock_times=False, currents=currents)
    assert doubled_rows[(n, band, value)]["bandwidth_mhz"] > 1.5 * rows[(n, band, value)]["bandwidth_mhz"]
    assert doubled["bandwidth_spread_low_pct"] < base["bandwidth_spread_low_pct"] - 20
    assert doubled["bandwidth_spread_trim_n14"] == value
