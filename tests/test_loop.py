import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from pll import loop, rawfile

CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("loop_raw", CASES / "loop_raw.py")
loop_raw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_raw)

STOP = loop_raw.FIRST + (loop_raw.CYCLES - 1) * loop_raw.PERIOD + 5e-9


def figures(frequencies_mhz):
    return {f"f_mid_mhz_b{band}": value for band, value in enumerate(frequencies_mhz)}


def test_preset_band_nearest_720():
    band, _ = loop.preset_band(figures([1129, 935, 768, 650, 557, 489, 435, 393]))
    assert band == 2


def test_preset_band_either_order():
    below = figures([1100, 900, 715, 600, 500, 450, 400, 350])
    above = figures([1100, 900, 740, 600, 500, 450, 400, 350])
    assert loop.preset_band(below)[0] == 2
    assert loop.preset_band(above)[0] == 2
    near_below = figures([1100, 900, 800, 710, 500, 450, 400, 350])
    assert loop.preset_band(near_below)[0] == 3


def test_preset_band_missing_figure():
    with pytest.raises(ValueError):
        loop.preset_band(figures([1100, 900, 800]))


def test_preset_band_not_finite():
    with pytest.raises(ValueError):
        loop.preset_band(figures([1100, 900, float("nan"), 700, 600, 500, 400, 350]))


# lock figures

def test_unlocked_run_prints_no_lock_figures():
    vectors = rawfile.read(CASES / "loop_unlocked_raw.txt")
    result = loop.figures(vectors, loop_raw.VDD, STOP)
    assert result["locked"] == 0
    assert result["ref_count"] == result["fb_count"] == 40
    assert result["error_pp_ps"] == pytest.approx(78, abs=0.5)
    for name in loop.IN_LOCK:
        assert name not in result


def test_locked_run_prints_lock_figures():
    errors = 30e-12 + 5e-12 * (-1) ** numpy.arange(loop_raw.CYCLES)
    result = loop.figures(loop_raw.vectors(errors), loop_raw.VDD, STOP)
    assert result["locked"] == 1
    assert result["error_pp_ps"] == pytest.approx(10, abs=0.01)
    assert result["static_phase_error_ps"] == pytest.approx(30, abs=0.3)
    assert result["static_phase_error_signed_ps"] == pytest.approx(30, abs=0.3)
    assert result["vcp_offset_mv"] == pytest.approx(2, rel=1e-3)
    assert result["power_mw"] == pytest.approx(9, rel=1e-3)
    assert result["f_out_mhz"] == pytest.approx(120, rel=1e-4)
    assert result["duty_pct"] == pytest.approx(50, abs=0.1)

    # 10 ps of time error at 40 MHz on 120 MHz: 20 log10(pi 120 MHz 10 ps)
    assert result["ref_spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 120e6 * 10e-12), abs=0.2)


def test_leading_feedback_gives_signed_error():
    errors = -40e-12 + 2e-12 * (-1) ** numpy.arange(loop_raw.CYCLES)
    result = loop.figures(loop_raw.vectors(errors), loop_raw.VDD, STOP)
    assert result["static_phase_error_signed_ps"] == pytest.approx(-40, abs=0.3)
    assert result["static_phase_error_ps"] == pytest.approx(40, abs=0.3)


def test_run_stopped_early_fails():
    vectors = rawfile.read(CASES / "loop_unlocked_raw.txt")
    with pytest.raises(RuntimeError, match="before its stop"):
        loop.figures(vectors, loop_raw.VDD, STOP + 50e-9)


# per-cycle phase error and model agreement

def test_cycle_errors_follow_each_reference_edge():
    ref = 10e-9 + 25e-9 * numpy.arange(12)
    errors = numpy.linspace(2e-9, -0.5e-9, 12)
    found = loop.cycle_errors(ref, ref + errors, close=9e-9, stop=ref[-1] + 1e-9)
    assert found == pytest.approx(errors, abs=1e-15)
    later = loop.cycle_errors(ref, ref + errors, close=ref[4] - 1e-9, stop=ref[-1] + 1e-9)
    assert later == pytest.approx(errors[4:], abs=1e-15)


def test_cycle_errors_past_half_a_period():
    ref = 10e-9 + 25e-9 * numpy.arange(60)
    errors = 2e-9 + 20e-9 * numpy.sin(2 * numpy.pi * numpy.arange(60) / 40)
    found, slips = loop.phase_errors(ref, ref + errors, close=9e-9, stop=ref[-1] + 1e-9, reset_width=240e-12)
    assert slips == 0
    assert found == pytest.approx(errors, abs=1e-15)
    assert found.max() > 20e-9 and found.min() < -17e-9


def test_cycle_errors_count_a_slip():
    ref = 10e-9 + 25e-9 * numpy.arange(12)

    # a lost FB edge leaves REF 6 waiting behind REF 5, so REF 5 meets FB 6 a period late
    fb = numpy.delete(ref + 1e-9, 5)
    found, slips = loop.phase_errors(ref, fb, close=9e-9, stop=ref[-1] + 1e-9)
    assert slips == 1
    assert found == pytest.approx(numpy.array([1, 1, 1, 1, 1, 26, 1, 1, 1, 1, 1]) * 1e-9, abs=1e-15)

    # an extra FB edge while DN waits is lost the other way
    fb = numpy.sort(numpy.append(ref - 3e-9, ref[5] - 13e-9))
    found, slips = loop.phase_errors(ref, fb, close=5e-9, stop=ref[-1] + 1e-9)
    assert slips == 1
    assert found[5] == pytest.approx(-13e-9, abs=1e-15)
    assert numpy.delete(found, 5) == pytest.approx(numpy.full(11, -3e-9), abs=1e-15)

    with pytest.raises(ValueError):
        loop.cycle_errors(ref, [], close=9e-9, stop=ref[-1] + 1e-9)
    with pytest.raises(ValueError):
        loop.cycle_errors(ref[:1], ref[:1] + 1e-9, close=9e-9, stop=ref[-1] + 1e-9)


def test_model_error_known_values():
    trajectory = 2e-9 * numpy.exp(-numpy.arange(100) / 20.0) * numpy.cos(numpy.arange(100) / 7.0)
    assert loop.model_error_pct(trajectory, trajectory) == 0
    assert loop.model_error_pct(trajectory, 2 * trajectory) == pytest.approx(100)
    assert loop.model_error_pct(2 * trajectory, trajectory) == pytest.approx(50)
    assert loop.model_error_pct(trajectory, -trajectory) == pytest.approx(200)


@pytest.mark.parametrize("transistor, model", [
    (numpy.ones(50), numpy.ones(49)),
    (numpy.ones(50), numpy.concatenate((numpy.ones(49), [math.nan]))),
    (numpy.zeros(50), numpy.ones(50)),
    ([], []),
    ("garbled", "garbled"),
])
def test_model_error_refuses_bad_inputs(transistor, model):
    with pytest.raises(ValueError):
        loop.model_error_pct(transistor, model)


def test_run_length_from_model(monkeypatch):
    from pll import model
    monkeypatch.setattr(model, "settling_cycles", lambda *arguments, **keywords: 80)
    assert loop.run_cycles(None, None, 2, 1.17, 2e-9) == (80 + loop.WINDOW_CYCLES, 80)
    monkeypatch.setattr(model, "settling_cycles", lambda *arguments, **keywords: None)
    with pytest.raises(loop.Unsettled):
        loop.run_cycles(None, None, 2, 1.17, 2e-9)


def test_method_fixed_by_corner(monkeypatch):
    assert {loop.method(name) for name in ("tt", "ss_hot", "ff_cold")} == {"transistor"}
    monkeypatch.setattr(loop, "TWO_RUN", frozenset({"ff_cold"}))
    assert loop.method("ff_cold") == "two_run"
    assert loop.method("tt") == "transistor"


# decks

def test_transistor_deck_kicks_the_ring():
    text = loop.deck(2, 3e-9, 1e-6, close=170e-9)
    assert "Ikick 0 xcore.xvco.n1" in text
    assert "Rb0 low b0" in text and "Rb1 high b1" in text and "Rb2 low b2" in text
    assert "Rn1 high n1" in text and "Rn4 high n4" in text and "Rn0 low n0" in text
    assert "pwl(0 {vdd} 1.700000e-07 {vdd} 1.701000e-07 0)" in text


def test_deck_drives_the_trim():
    text = loop.deck(2, 3e-9, 1e-6, close=170e-9)
    assert "Vtrim4 trim4_source 0 {vdd}" in text and "Vtrim3 trim3_source 0 0" in text
    assert "low low low low low low low low low low trim0 trim1 trim2 trim3 trim4 pll_core" in text
    text = loop.deck(2, 3e-9, 1e-6, close=170e-9, trim=47)
    assert all(f"Vtrim{bit} trim{bit}_source 0 {{vdd}}" in text for bit in range(5))


def test_behavioural_deck_sets_the_oscillator():
    text = loop.deck(1, 3e-9, 1e-6, behavioural={"fvco0": 665e6, "kvco": 1.3e9})
    assert "xvco.n1" not in text
    assert "fvco0=6.650000e+08" in text and "kvco=1.300000e+09" in text
    assert "nratio=18" in text


def test_deck_started_in_lock_holds_cal_low():
    text = loop.deck(2, 3e-9, 400e-9, close=80e-9, start={"v_reg": 1.13, "v_cp": 0.901, "v_ref": 0.9})
    assert ".ic v(xcore.vreg)=1.130000e+00 v(xcore.vcp)=9.010000e-01" in text
    assert "Vcal cal_source 0 pwl(0 0 8.000000e-08 0" in text


# ten transistor cycles

def ten_cycle_run(errors, v_reg_end, close=39e-9):
    ref = 40e-9 + 25e-9 * numpy.arange(12)
    t = numpy.linspace(0, ref[-1] + 12e-9, 4000)
    level = numpy.interp(t, [0, close, ref[-1]], [1.1, 1.1, v_reg_end])

    def wave(edges):
        return loop_raw.triangle(t, edges, 25e-9)

    errors = numpy.concatenate((errors, numpy.zeros(12 - len(errors))))
    run = {"time": t, "v(ref)": wave(ref), "v(fb)": wave(ref + errors), "v(xcore.vreg)": level}
    return run, close


def test_ten_cycles_right_count_and_sign():
    shrinking = 500e-12 * numpy.exp(-numpy.arange(10) / 6.0)
    late = ten_cycle_run(shrinking + 20e-12, 1.104)
    early = ten_cycle_run(-shrinking + 20e-12, 1.096)
    result = loop.ten_cycle_check(late, early, loop_raw.VDD)
    assert result["ten_cycle_ok"] == 1
    assert result["ten_cycle_fb_count"] == 10
    assert result["ten_cycle_error_first_ps"] == pytest.approx(500, abs=0.5)
    assert result["ten_cycle_error_last_ps"] == pytest.approx(500 * math.exp(-1.5), abs=0.5)
    assert result["ten_cycle_vreg_mv"] > 0


def test_ten_cycles_wrong_sign_fails():
    shrinking = 500e-12 * numpy.exp(-numpy.arange(10) / 6.0)
    swapped = loop.ten_cycle_check(ten_cycle_run(shrinking, 1.096), ten_cycle_run(-shrinking, 1.104), loop_raw.VDD)
    assert swapped["ten_cycle_ok"] == 0
    growing = 500e-12 * numpy.exp(numpy.arange(10) / 6.0)
    diverging = loop.ten_cycle_check(ten_cycle_run(growing, 1.104), ten_cycle_run(-growing, 1.096), loop_raw.VDD)
    assert diverging["ten_cycle_ok"] == 0


def test_ten_cycles_missing_edge_fails():
    shrinking = 500e-12 * numpy.exp(-numpy.arange(10) / 6.0)
    late, close = ten_cycle_run(shrinking, 1.104)
    t = late["time"]
    late["v(fb)"] = numpy.where((t > 135e-9) & (t < 155e-9), 0.0, late["v(fb)"])
    with pytest.raises(ValueError, match="FB edges"):
        loop.ten_cycle_check((late, close), ten_cycle_run(-shrinking, 1.096), loop_raw.VDD)


def test_oscillator_model_through_the_lock_point(monkeypatch):
    for name, value in (("CORNER", "ss_hot"), ("PROCESS", "ss"), ("VDD", "1.71"), ("TEMP", "105")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    values = loop.oscillator_model({"lock_vreg_v_n18": 1.16, "kvco_mhz_per_v_n18": 1300.0})
    v_mid = 0.65 * 1.71
    assert values["kvco"] == pytest.approx(1.3e9)
    assert values["fvco0"] + values["kvco"] * (1.16 - v_mid) == pytest.approx(720e6)
    assert values["fvco0"] < 720e6
    with pytest.raises(ValueError):
        loop.oscillator_model({"lock_vreg_v_n18": 1.16})
    with pytest.raises(ValueError):
        loop.oscillator_model({"lock_vreg_v_n18": 1.16, "kvco_mhz_per_v_n18": -5.0})


def ring_figures(scale=1.0):
    values = {}
    for band in range(8):
        middle = 1100.0 * 0.82 ** band * scale
        for name, factor, supply in (("low", 0.9, 1.11), ("mid", 1.0, 1.17), ("high", 1.1, 1.23)):
            values[f"ring_{name}_f_mhz_b{band}"] = middle * factor
            values[f"ring_{name}_v_b{band}"] = supply
    values.update(pulse_band=2, pulse_ring_f_mhz=1100.0 * 0.82 ** 2, pulse_ring_v=1.17)
    return values


def test_model_table_from_the_run_rings(monkeypatch):
    from types import SimpleNamespace
    from pll import model
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(model, "parameters_from_blocks",
                        lambda figures, pulse=True: SimpleNamespace(vdd=1.8, tau_preset_s=1e-6, pulse=pulse))
    parameters, table = loop.model_inputs(ring_figures())
    assert parameters.pulse is False
    assert (table.v_low, table.v_mid, table.v_high) == pytest.approx((1.11, 1.17, 1.23), abs=1e-9)
    assert table.frequency(2, 1.17) == pytest.approx(1100e6 * 0.82 ** 2)
    assert table.frequency(2, 1.23) == pytest.approx(1.1 * 1100e6 * 0.82 ** 2)
    broken = ring_figures()
    del broken["ring_high_v_b5"]
    with pytest.raises(ValueError, match="ring_high_v_b5"):
        loop.model_inputs(broken)


def cal_run(frequency, v_reg, stop=110e-9):
    """The CAL run's clock at frequency and V_REG at v_reg, as triangle waves crossing half VDD."""
    t = numpy.linspace(0.0, stop, 20001)
    edges = numpy.arange(1e-9, stop, 1 / frequency)
    return {"time": t, "v(clk_out)": loop_raw.triangle(t, edges, 1 / frequency),
            "v(xcore.vreg)": numpy.full_like(t, v_reg)}


def ring_table(scale=1.0):
    from pll import bandtable
    f_hz = [[1100e6 * 0.82 ** band * factor * scale for factor in (0.9, 1.0, 1.1)] for band in range(8)]
    return bandtable.BandTable(corner="tt", vdd=1.8, v_low=1.11, v_mid=1.17, v_high=1.23, f_hz=f_hz,
                               tau_preset_s=1e-6)


def test_ring_offset_from_the_cal_run():
    table = ring_table()
    frequency = 1100e6 * 0.82 ** 2

    # the ring in pll_core makes the bench's V_MID frequency only at 4 mV more
    offset, found, supply = loop.ring_offset(cal_run(frequency, 1.174), 1.8, table, 2)
    assert offset == pytest.approx(0.004, abs=2e-5)
    assert found == pytest.approx(frequency, rel=1e-4)
    assert supply == pytest.approx(1.174)
    assert loop.moved(table, offset).frequency(2, 1.174) == pytest.approx(frequency, rel=1e-4)

    # a slower ring at the same supply needs more V_REG, so the table moves up, and a faster one down
    slope = 0.1 * frequency / 0.06
    slow, _, _ = loop.ring_offset(cal_run(0.99 * frequency, 1.17), 1.8, table, 2)
    fast, _, _ = loop.ring_offset(cal_run(1.01 * frequency, 1.17), 1.8, table, 2)
    assert slow == pytest.approx(0.01 * frequency / slope, rel=0.05)
    assert fast == pytest.approx(-0.01 * frequency / slope, rel=0.05)


def test_ring_offset_refuses_a_broken_cal_run():
    table = ring_table()
    frequency = 1100e6 * 0.82 ** 2
    with pytest.raises(ValueError, match="away from the ring bench"):
        loop.ring_offset(cal_run(frequency, 1.30), 1.8, table, 2)
    with pytest.raises(ValueError):
        loop.ring_offset(cal_run(frequency, math.nan), 1.8, table, 2)
    silent = cal_run(frequency, 1.17)
    silent["v(clk_out)"] = numpy.zeros_like(silent["time"])
    with pytest.raises(ValueError):
        loop.ring_offset(silent, 1.8, table, 2)


def test_reference_step_moves_only_later_edges():
    plain = loop.reference_source(3e-9, 200e-9)
    assert len(plain) == 1 and "pulse(0 {vdd} 3.000000e-09" in plain[0]
    lines = loop.reference_source(3e-9, 200e-9, step=(80e-9, 200e-12))
    values = " ".join(line.replace("Vclock ref_source 0 pwl(", "").lstrip("+ ").rstrip(")") for line in lines)
    rises = numpy.array([float(word) for index, word in enumerate(values.split()) if index % 8 == 2])
    expected = 3e-9 + 25e-9 * numpy.arange(len(rises))
    expected[expected > 80e-9] += 200e-12
    assert len(rises) >= 8
    assert rises == pytest.approx(expected, abs=1e-15)
    assert rises[-1] >= 200e-9 - 25e-9


def test_step_agreement_known_answers():
    from pll import bandtable, model
    table = bandtable.read(bandtable.path("tt"))
    parameters = model.LoopParameters.nominal(table)
    band = model.lock_point(parameters, table, 18)[0]
    v_lock = loop.lock_level(table, band)
    response = model.simulate(parameters, table, n=18, band=band, v_reg0=v_lock, phase_error0_s=-200e-12,
                              cycles=60)["phase_error_s"]

    # the model's own response agrees with itself; its pump is matched, so it holds no static error
    own = loop.step_agreement(parameters, table, band, response)
    assert own["model_error_pct"] < 1
    assert abs(own["model_static_ps"]) < 0.5

    # a transistor response that decays twice as slowly, and one that corrects the wrong way, do not
    slower = numpy.concatenate(([response[0]], numpy.repeat(response[1:30], 2)))[:60]
    assert loop.step_agreement(parameters, table, band, slower)["model_error_pct"] > 20
    wrong = numpy.concatenate(([response[0]], 2 * response[0] - response[1:]))
    assert loop.step_agreement(parameters, table, band, wrong)["model_error_pct"] > 80

    # the first error sets the model's step, so a response of the other sign agrees too
    assert loop.step_agreement(parameters, table, band, -response)["model_error_pct"] < 1
    with pytest.raises(ValueError):
        loop.step_agreement(parameters, table, band, response[:1])
    with pytest.raises(ValueError):
        loop.step_agreement(parameters, table, band, numpy.full(60, math.nan))


def test_large_signal_takes_the_area_run_of_the_loops_band():
    from pll import blocks, model
    parameters = model.LoopParameters.nominal(ring_table())
    figures = {blocks.area_name(side, width): (-20.0 if side == "late" else -35.0) * (index + 1)
               for index, width in enumerate(blocks.AREA_WIDTHS_S) for side in ("late", "early")}
    figures.update(area_band=5, area_trim=33, vcp_area_mv_ns_release=150.0)
    large = loop.large_signal(parameters, figures, 5, 33)
    assert large.vcp_area_release_vs == pytest.approx(150e-12)
    assert large.vcp_area_widths_s == blocks.AREA_WIDTHS_S
    assert large.vcp_area_late_vs[2] == pytest.approx(-60e-12) and large.vcp_area_early_vs[2] == pytest.approx(-105e-12)
    assert model.small_signal(large) == parameters
    with pytest.raises(ValueError, match="band 5, not the loop's band 4"):
        loop.large_signal(parameters, figures, 4, 33)
    with pytest.raises(ValueError, match="trim 33, not the loop's trim 32"):
        loop.large_signal(parameters, figures, 5, 32)
    del figures["vcp_area_mv_ns_late_8000ps"]
    with pytest.raises(ValueError, match="vcp_area_mv_ns_late_8000ps"):
        loop.large_signal(parameters, figures, 5, 33)
