import math

import numpy
import pytest

from pll import pumpbench

PERIOD = pumpbench.PERIOD


def pulse_train(cycles, source, sink, source_width, sink_width, start=5e-9, step=1e-12):
    """A pump current with one source pulse and one sink pulse a cycle, both starting at start."""
    t = numpy.arange(0, cycles * PERIOD + step / 2, step)
    phase = numpy.mod(t, PERIOD)
    current = numpy.where((phase >= start) & (phase < start + source_width), source, 0.0)
    current -= numpy.where((phase >= start) & (phase < start + sink_width), sink, 0.0)
    return t, current


# charge per cycle

def test_cycle_charge_of_known_pulses():
    t, current = pulse_train(3, 40e-6, 40e-6, 300e-12, 250e-12)
    charges = pumpbench.cycle_charges(t, current, PERIOD * numpy.arange(4))
    assert charges == pytest.approx([2e-15] * 3, abs=0, rel=0.05)


def test_cycle_charge_doubles_with_width():
    t, current = pulse_train(2, 40e-6, 40e-6, 350e-12, 250e-12)
    charges = pumpbench.cycle_charges(t, current, PERIOD * numpy.arange(3))
    assert charges == pytest.approx([4e-15] * 2, abs=0, rel=0.05)


def test_cycle_charge_sign_follows_current():
    t, current = pulse_train(2, 40e-6, 40e-6, 250e-12, 300e-12)
    charges = pumpbench.cycle_charges(t, current, PERIOD * numpy.arange(3))
    assert charges == pytest.approx([-2e-15] * 2, abs=0, rel=0.05)


def test_cycle_charge_outside_data():
    t, current = pulse_train(2, 40e-6, 40e-6, 250e-12, 250e-12)
    with pytest.raises(ValueError):
        pumpbench.cycle_charges(t, current, [0.0, PERIOD, 3 * PERIOD])


def test_cycle_charge_garbled_current():
    t, current = pulse_train(2, 40e-6, 40e-6, 250e-12, 250e-12)
    current[100] = math.nan
    with pytest.raises(ValueError):
        pumpbench.cycle_charges(t, current, [0.0, PERIOD])
    with pytest.raises(ValueError):
        pumpbench.cycle_charges(t, current[:-5], [0.0, PERIOD])


# pump currents from the phase steps

def test_pump_currents_known():
    source, sink = pumpbench.pump_currents(0.5e-15, 0.5e-15 - 41e-6 * 5e-9, 0.5e-15 + 39e-6 * 5e-9, 5e-9)
    assert source == pytest.approx(39e-6, abs=0, rel=1e-6)
    assert sink == pytest.approx(41e-6, abs=0, rel=1e-6)
    assert pumpbench.mismatch_pct(source, sink) == pytest.approx(-5.0, abs=0, rel=1e-6)
    assert pumpbench.mismatch_pct(sink, source) == pytest.approx(5.0, abs=0, rel=1e-6)


def test_pump_currents_swapped_steps_fail():
    with pytest.raises(ValueError):
        pumpbench.pump_currents(0.0, 200e-15, -200e-15, 5e-9)


def test_pump_currents_garbled():
    with pytest.raises(ValueError):
        pumpbench.pump_currents(math.nan, -200e-15, 200e-15, 5e-9)
    with pytest.raises(ValueError):
        pumpbench.pump_currents(0.0, -200e-15, 200e-15, 0.0)


# static phase error

def test_static_phase_error_known_and_signed():
    assert pumpbench.static_phase_error(0.4e-15, 39e-6, 40e-6) == pytest.approx(10e-12, abs=0, rel=1e-9)
    assert pumpbench.static_phase_error(-0.39e-15, 39e-6, 40e-6) == pytest.approx(-10e-12, abs=0, rel=1e-9)
    assert pumpbench.static_phase_error(0.8e-15, 39e-6, 40e-6) == pytest.approx(20e-12, abs=0, rel=1e-9)


def test_static_phase_error_bad_current():
    with pytest.raises(ValueError):
        pumpbench.static_phase_error(0.4e-15, 40e-6, 0.0)
    with pytest.raises(ValueError):
        pumpbench.static_phase_error(math.inf, 40e-6, 40e-6)


def test_charge_from_drift_known_and_signed():
    # 1 mV per microsecond on 200 pF at 40 MHz is 5 fC a cycle, and a rising V_REG means charge out of V_CP
    assert pumpbench.charge_from_drift(1e3, 200e-12) == pytest.approx(-5e-15, abs=0, rel=1e-9)
    assert pumpbench.charge_from_drift(-2e3, 200e-12) == pytest.approx(10e-15, abs=0, rel=1e-9)
    with pytest.raises(ValueError):
        pumpbench.charge_from_drift(1e3, 0.0)
    with pytest.raises(ValueError):
        pumpbench.charge_from_drift(math.nan, 200e-12)


# reset pulses

def test_pulse_widths_known():
    t = numpy.arange(0, 50e-9, 1e-12)
    phase = numpy.mod(t, PERIOD)
    v = numpy.where((phase > 5e-9) & (phase < 5.25e-9), 1.8, 0.0)
    assert pumpbench.pulse_widths(t, v, 0.9, 0, 49e-9) == pytest.approx([250e-12] * 2, abs=2e-12)


def test_pulse_widths_none():
    t = numpy.arange(0, 50e-9, 1e-12)
    with pytest.raises(ValueError):
        pumpbench.pulse_widths(t, numpy.zeros(len(t)), 0.9, 0, 49e-9)


# whole figures from synthetic vectors

def synthetic(source=39.6e-6, sink=40.4e-6, width=250e-12, offset=-1e-3, vdd=1.8, step=2e-12):
    shifts = pumpbench.feedback_shifts()
    edges = pumpbench.reference_edges(len(shifts))
    t = numpy.arange(0, edges[-1] + PERIOD / 2 + step / 2, step)
    current = numpy.zeros(len(t))
    up = numpy.zeros(len(t))
    down = numpy.zeros(len(t))
    for edge, shift in zip(edges, shifts):
        # PFD: UP from REF, DN from FB, both reset width after the later one
        end = max(edge, edge + shift) + width
        up_on = (t >= edge) & (t < end)
        down_on = (t >= edge + shift) & (t < end)
        up[up_on] = vdd
        down[down_on] = vdd
        current += numpy.where(down_on, source, 0.0) - numpy.where(up_on, sink, 0.0)
    vref = numpy.full(len(t), vdd / 2)
    return {
        "time": t, "i(vsense)": current, "v(up)": up, "v(dn)": down, "v(vref)": vref,
        "v(vcp)": vref + offset, "v(vreg)": numpy.full(len(t), 1.17),
        "v(clk)": 0.9 + 0.9 * numpy.sin(2 * math.pi * 560e6 * t),
    }


def test_figures_synthetic():
    result = pumpbench.figures(synthetic(), 1.8, 1.169)
    assert result["icp_source_ua"] == pytest.approx(39.6, abs=0, rel=1e-3)
    assert result["icp_sink_ua"] == pytest.approx(40.4, abs=0, rel=1e-3)
    assert result["mismatch_signed_pct"] == pytest.approx(-2.0, abs=0, rel=0.01)
    assert result["mismatch_pct"] == pytest.approx(2.0, abs=0, rel=0.01)

    # net charge (39.6 - 40.4) uA x 250 ps = -0.2 fC, taken back by the source: FB early by 5.05 ps
    assert result["net_charge_fc"] == pytest.approx(-0.2, abs=0, rel=0.02)
    assert result["spe_mismatch_signed_ps"] == pytest.approx(-0.2e-15 / 39.6e-6 * 1e12, abs=0, rel=0.02)
    assert result["spe_mismatch_ps"] == pytest.approx(abs(result["spe_mismatch_signed_ps"]))
    assert result["reset_up_ps"] == pytest.approx(250, abs=3)
    assert result["vcp_offset_mv"] == pytest.approx(1.0, abs=0, rel=1e-6)
    assert result["vcp_offset_signed_mv"] == pytest.approx(-1.0, abs=0, rel=1e-6)
    assert result["f_ring_mhz"] == pytest.approx(560, abs=0, rel=1e-3)

    # equal widths, so the current mismatch gives the whole error
    assert result["spe_current_ps"] == pytest.approx(result["spe_mismatch_signed_ps"], abs=0, rel=0.02)
    assert abs(result["spe_timing_ps"]) < 0.1


def test_figures_swapped_currents_swap_signs():
    result = pumpbench.figures(synthetic(source=40.4e-6, sink=39.6e-6, offset=2e-3), 1.8, 1.172)
    assert result["mismatch_signed_pct"] == pytest.approx(2.0, abs=0, rel=0.01)
    assert result["spe_mismatch_signed_ps"] == pytest.approx(0.2e-15 / 39.6e-6 * 1e12, abs=0, rel=0.02)
    assert result["vcp_offset_mv"] == pytest.approx(2.0, abs=0, rel=1e-6)


def test_figures_double_width_doubles_error():
    narrow = pumpbench.figures(synthetic(width=200e-12), 1.8, 1.169)
    wide = pumpbench.figures(synthetic(width=400e-12), 1.8, 1.169)
    assert wide["spe_mismatch_ps"] == pytest.approx(2 * narrow["spe_mismatch_ps"], abs=0, rel=0.02)


def test_figures_missing_vector():
    vectors = synthetic()
    del vectors["i(vsense)"]
    with pytest.raises(KeyError):
        pumpbench.figures(vectors, 1.8, 1.169)


def test_figures_truncated_run():
    vectors = synthetic()
    keep = len(vectors["time"]) // 2
    with pytest.raises(ValueError):
        pumpbench.figures({name: values[:keep] for name, values in vectors.items()}, 1.8, 1.169)


def test_figures_dead_pump():
    vectors = synthetic()
    vectors["i(vsense)"] = numpy.zeros(len(vectors["time"]))
    with pytest.raises(ValueError):
        pumpbench.figures(vectors, 1.8, 1.169)


def test_deck_opens_loop_and_crosses_pump():
    text = pumpbench.deck(4, 1.1719, 1.8)
    assert "Xpump vdd 0 dn dnb up upb iref ibuf vref vcp_pump trim0 trim1 trim2 trim3 trim4 pump" in text
    assert "Vtrim4 trim4_source 0 {vdd}" in text and "Vtrim0 trim0_source 0 0" in text
    assert "Rref ref_source ref 50" in text and "Rfb fb_source fb 50" in text
    assert "Rb2 high b2 1k" in text and "Rb0 0 b0 1k" in text
    assert ".param vreg_start=1.171900" in text
    assert "XCdivider clk 0 sky130_fd_pr__cap_mim_m3_1" in text


def test_deck_sets_the_trim_it_is_given():
    text = pumpbench.deck(4, 1.1719, 1.8, trim=47)
    assert all(f"Vtrim{bit} trim{bit}_source 0 {{vdd}}" in text for bit in range(5))
    text = pumpbench.deck(4, 1.1719, 1.8, trim=16)
    assert all(f"Vtrim{bit} trim{bit}_source 0 0" in text for bit in range(5))


def test_feedback_steps_late_then_early():
    shifts = pumpbench.feedback_shifts()
    late = shifts.index(pumpbench.PHASE_STEP)
    assert shifts[late + 1] == -pumpbench.PHASE_STEP
    assert shifts[-pumpbench.WINDOW_CYCLES:] == [0.0] * pumpbench.WINDOW_CYCLES


def test_lock_point_unknown_corner():
    with pytest.raises(ValueError):
        pumpbench.lock_point("nokit_corner")


def test_figures_regulator_lost_the_filter_charge():
    vectors = synthetic()
    vectors["v(vreg)"] = numpy.full(len(vectors["time"]), 1.69)
    with pytest.raises(ValueError, match="did not take over"):
        pumpbench.figures(vectors, 1.8, 1.169)


def test_figures_vcp_still_moving():
    vectors = synthetic()
    t = vectors["time"]
    shifts = pumpbench.feedback_shifts()
    start = pumpbench.reference_edges(len(shifts))[-pumpbench.WINDOW_CYCLES] - PERIOD / 2
    vectors["v(vcp)"] = vectors["v(vref)"] + 1e-3 + 0.6e-3 * numpy.clip(t - start, 0, None) / PERIOD
    with pytest.raises(ValueError, match="inside the window"):
        pumpbench.figures(vectors, 1.8, 1.1672)


def test_figures_failed_operating_point():
    vectors = synthetic()
    vectors["v(vref)"] = numpy.full(len(vectors["time"]), 0.017)
    vectors["v(vcp)"] = vectors["v(vref)"] - 1e-3
    with pytest.raises(ValueError, match="operating point"):
        pumpbench.figures(vectors, 1.8, 1.169)


def test_lock_point_from_committed_table():
    from pll import bandtable

    table = bandtable.read(bandtable.path("tt"))
    band, v_reg, trim = pumpbench.lock_point("tt")
    assert table.frequency(band, v_reg) == pytest.approx(560e6, abs=0, rel=1e-6)
    # band 3 counts 68.8 at V_MID, so the trim is round(8 x 256 / 68 or 69) = 30
    assert (band, trim) == (3, 30)
