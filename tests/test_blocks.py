import math
from pathlib import Path

import numpy
import pytest

from pll import blocks, spice

CASES = Path(__file__).parent / "cases"
REGULATOR = CASES / "stand_in_regulator.spice"
PRESET_REGULATOR = CASES / "stand_in_preset_regulator.spice"
PFD = CASES / "stand_in_pfd.spice"
DIVIDER = CASES / "stand_in_divider.spice"
FILTER = {"r2 VCP zero 50k": "r2 VCP zero 2k", "c2 zero VREG 6p": "c2 zero VREG 200p",
          "r1 VCP ripple 10k": "r1 VCP ripple 2k", "c1 ripple VREG 0.5p": "c1 ripple VREG 4p"}


def design_filter_netlist(folder):
    """The stand-in cells with the design's filter values, so that the model's loop is a real one."""
    text = (CASES / "stand_in_cells.spice").read_text()
    for old, new in FILTER.items():
        assert old in text
        text = text.replace(old, new)
    path = folder / "stand_in_design_filter.spice"
    path.write_text(text)
    return path


def signoff_environment(monkeypatch, folder, netlist=CASES / "stand_in_cells.spice", header=".param vdd=1.8\n"):
    path = folder / "header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path)
    return tmp_path


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    with pytest.MonkeyPatch.context() as monkeypatch:
        signoff_environment(monkeypatch, folder, netlist=design_filter_netlist(folder))
        return blocks.measure_all(regulator=PRESET_REGULATOR, pfd=PFD, divider=DIVIDER, noise=False)


def test_ring_frequency_and_gain_per_band(figures):
    v_ring = 1.17 * 500 / 501
    for band in range(8):
        expected = 1000 - 80 * band + (900 - 50 * band) * (v_ring - 1.17)
        assert figures[f"f_mid_mhz_b{band}"] == pytest.approx(expected, rel=2e-4)
        assert figures[f"kvco_mhz_per_v_b{band}"] == pytest.approx(900 - 50 * band, rel=1e-3)
    assert figures["ring_current_ma"] == pytest.approx(v_ring / 500 * 1e3, rel=1e-3)


def test_pump_currents_keep_their_direction(figures):
    assert figures["icp_up_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(38.0, rel=1e-3)


def test_pump_currents_follow_the_trim(figures):
    for trim in (16, 17, 31, 32, 47):
        assert figures[f"icp_up_ua_t{trim}"] == pytest.approx(40.0 * trim / 32, rel=1e-3)
        assert figures[f"icp_dn_ua_t{trim}"] == pytest.approx(38.0 * trim / 32, rel=1e-3)
    assert figures["trim_dnl_lsb"] == pytest.approx(0, abs=0.01)
    assert figures["trim_inl_lsb"] == pytest.approx(0, abs=0.01)
    assert figures["trim_step_max_pct"] == pytest.approx(3.125, rel=1e-3)
    assert figures["trim_step_min_pct"] == pytest.approx(3.125, rel=1e-3)


def test_opamp_gain_and_poles(figures):
    assert figures["opamp_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["opamp_pole1_hz"] == pytest.approx(1e3, rel=0.01)
    assert figures["opamp_pole2_hz"] == pytest.approx(100e6, rel=0.01)
    assert figures["opamp_ugf_mhz"] == pytest.approx(1.0, rel=0.01)


def test_forward_gain_through_the_pass_device(figures):
    # 1000 from the op-amp, 5 ms into the ring load in parallel with the servo divider
    load = 1 / (1 / (blocks.MID_FRACTION * 1.8 / (figures["ring_current_ma"] * 1e-3)) + 1 / 135e3)
    assert figures["regulator_gain_db"] == pytest.approx(20 * math.log10(1000 * 5e-3 * load), abs=0.1)
    assert figures["regulator_pole1_hz"] == pytest.approx(1e3, rel=0.02)
    assert 30e6 < figures["regulator_pole2_hz"] < 100e6


def test_filter_values(figures):
    assert figures["filter_r1_ohm"] == pytest.approx(2e3, rel=1e-3)
    assert figures["filter_c1_f"] == pytest.approx(4e-12, rel=1e-3)
    assert figures["filter_r2_ohm"] == pytest.approx(2e3, rel=1e-3)
    assert figures["filter_c2_f"] == pytest.approx(200e-12, rel=1e-3)


def test_presets_and_time_constant(figures):
    assert figures["vreg_low_v"] == pytest.approx(0.47 * 1.8, rel=2e-3)
    assert figures["vreg_mid_v"] == pytest.approx(0.65 * 1.8, rel=2e-3)
    assert figures["vreg_high_v"] == pytest.approx(0.80 * 1.8, rel=2e-3)
    assert figures["tau_preset_us"] == pytest.approx(1.0, rel=0.02)
    assert figures["vref_v"] == pytest.approx(0.9, rel=1e-3)
    assert figures["vreg_max_v"] == pytest.approx(1.6, abs=0.02)
    assert figures["vdd_v"] == 1.8


def test_reset_width(figures):
    assert figures["pfd_reset_ps"] == pytest.approx(200 * math.log(2), rel=0.25)


def test_lock_points_from_the_band_search(figures):
    # at 1.17 V the stand-in bands run 1000 - 80 band MHz with 900 - 50 band MHz/V
    bands = {14: 5, 15: 5, 16: 4, 17: 4, 18: 3}
    for n, band in bands.items():
        assert figures[f"lock_band_n{n}"] == band
        target = n * 40.0
        expected = 1.17 + (target - (1000 - 80 * band)) / (900 - 50 * band)
        assert figures[f"lock_vreg_v_n{n}"] == pytest.approx(expected, abs=2e-3)
        assert figures[f"kvco_mhz_per_v_n{n}"] == pytest.approx(900 - 50 * band, rel=2e-3)


def test_model_rows_are_printed(figures):
    for name in ("phase_margin_deg", "bandwidth_min_mhz", "bandwidth_max_mhz", "bandwidth_n14_mhz",
                 "bandwidth_n18_mhz", "lock_time_us"):
        assert math.isfinite(figures[name])
    assert figures["bandwidth_min_mhz"] <= min(figures["bandwidth_n14_mhz"], figures["bandwidth_n18_mhz"])
    assert "random_jitter_ps" not in figures


def test_pulse_trains_on_the_stand_ins(figures):
    assert figures["pulse_band"] == 3
    for offset in (1, 3, 6):
        assert figures[f"pulse_step_mv_late_{offset}ns"] > 0
        assert figures[f"pulse_step_mv_early_{offset}ns"] < 0
        assert figures[f"pulse_rp_ohm_late_{offset}ns"] > 0
        assert figures[f"pulse_rp_ohm_early_{offset}ns"] > 0
    assert figures["pulse_step_mv_late_6ns"] > 4 * figures["pulse_step_mv_late_1ns"]

    # band 3 of the stand-in ring runs at 760 MHz + 750 MHz/V (V_REG - 1.17 V); its phase is f(t) t and
    # not an integral, so the drift of V_REG over the run moves the count and only the range is checked
    expected = 760 + 750 * (figures["pulse_ring_v"] - 1.17)
    assert figures["pulse_ring_f_mhz"] == pytest.approx(expected, rel=0.05)


def test_pulse_core_cuts_only_the_divider_from_fb(tmp_path):
    text = blocks.pulse_core(blocks.spice.ROOT / blocks.CORE)
    assert text.lower().startswith(".subckt pulse_core ")
    divider = [line for line in text.splitlines() if line.split() and line.split()[-1].lower() == "divider"]
    assert len(divider) == 1 and divider[0].split()[-2] == "fb_divided"
    pfd = [line for line in text.splitlines() if line.split() and line.split()[-1].lower() == "pfd"]
    assert pfd[0].split()[4] == "FB"

    core = tmp_path / "core.spice"
    core.write_text(text.replace("fb_divided", "elsewhere").replace("pulse_core", "pll_core"))
    with pytest.raises(RuntimeError, match="drives elsewhere"):
        blocks.pulse_core(core)
    core.write_text("\n".join(line for line in text.splitlines() if "divider" not in line))
    with pytest.raises(RuntimeError, match="0 divider"):
        blocks.pulse_core(core)


def test_pulse_deck_holds_the_sequence():
    offsets = [0.0, 2e-9, -3e-9]
    deck = blocks.pulse_deck(1.8, 5, offsets, 61e-9)
    points = " ".join(line.lstrip("+") for line in deck.splitlines() if "vfb_clock" in line or line.startswith("+"))
    times = [float(word) for word in points.replace("pwl(", " ").replace(")", " ").split()[3:]][0::2]
    rises, falls = times[1::4], times[3::4]
    assert rises == pytest.approx([61e-9 + index * 25e-9 + offset for index, offset in enumerate(offsets)], abs=1e-15)
    assert falls == pytest.approx([73.5e-9 + index * 25e-9 for index in range(3)], abs=1e-15)
    assert "rb0 high b0 1k" in deck and "rb1 low b1 1k" in deck and "rb2 high b2 1k" in deck
    assert "rn1 high n1 1k" in deck and "rn4 high n4 1k" in deck and "rn0 low n0 1k" in deck


def test_pump_deck_steps_every_trim():
    deck = blocks.pump_deck(1.8)
    for trim in blocks.TRIMS:
        assert f'echo "icp_up_t{trim} = $icp_up_t{trim}"' in deck and f'echo "icp_dn_t{trim} = $icp_dn_t{trim}"' in deck
    lines = deck.splitlines()
    steps = [index for index, line in enumerate(lines) if line.startswith("alter vtrim0 ")]
    assert len(steps) == 32
    for trim, index in zip(blocks.TRIMS, steps):
        levels = [float(lines[index + bit].split()[-1]) for bit in range(5)]
        assert [int(level > 0.9) for level in levels] == [(trim - 16) >> bit & 1 for bit in range(5)]


def test_pump_refuses_a_bias_that_did_not_start(tmp_path, monkeypatch):
    text = (CASES / "stand_in_cells.spice").read_text()
    assert "bref VDD IREF i={v(EN,VSS) > 0.9 ? 10u : 0}" in text
    netlist = tmp_path / "unstarted.spice"
    netlist.write_text(text.replace("bref VDD IREF i={v(EN,VSS) > 0.9 ? 10u : 0}", "bref VDD IREF i=10n"))
    signoff_environment(monkeypatch, tmp_path, netlist=netlist)
    with pytest.raises(ValueError, match="did not start"):
        blocks.pump_figures(1.8)


def test_pump_refuses_a_missing_value(stand_in, monkeypatch):
    printed = spice.run_text

    def without_one(name, body, folder=None, includes=()):
        return printed(name, body, folder, includes).replace("icp_dn_t40 =", "icp_dn_t40 :")

    monkeypatch.setattr(spice, "run_text", without_one)
    with pytest.raises(ValueError, match="icp_dn_t40"):
        blocks.pump_figures(1.8)


def ideal_trim(scale=1.0):
    return scale * 1.25e-6 * numpy.arange(16, 48)


def test_trim_figures_of_a_straight_trim():
    found = blocks.trim_figures(ideal_trim(), ideal_trim(0.95))
    assert found == pytest.approx({"trim_dnl_lsb": 0, "trim_inl_lsb": 0, "trim_step_max_pct": 3.125,
                                   "trim_step_min_pct": 3.125}, abs=1e-9)


def test_trim_figures_each_against_its_own_nominal_current():
    # a factor of 2 between the directions leaves every figure where it was
    found = blocks.trim_figures(ideal_trim(), ideal_trim(2))
    assert found["trim_step_max_pct"] == pytest.approx(3.125)
    assert found["trim_dnl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("doubled", ["up", "down"])
def test_trim_figures_find_a_long_step_in_either_direction(doubled):
    long = ideal_trim()
    long[20:] += 1.25e-6
    up, down = (long, ideal_trim()) if doubled == "up" else (ideal_trim(), long)
    found = blocks.trim_figures(up, down)
    mean = 32 / 31
    assert found["trim_dnl_lsb"] == pytest.approx(2 / mean - 1)
    assert found["trim_step_max_pct"] == pytest.approx(100 * 2.5e-6 / long[16])
    assert found["trim_step_min_pct"] == pytest.approx(100 * 1.25e-6 / long[16])
    # the line through the end codes rises 32/31 unit steps a code, and T = 35 lies 19/31 of a step below it
    assert found["trim_inl_lsb"] == pytest.approx(19 / 32)


@pytest.mark.parametrize("bowed", ["up", "down"])
def test_trim_figures_of_a_bowed_trim(bowed):
    trim = numpy.arange(16, 48)
    bow = ideal_trim() + 1e-9 * (trim - 16) * (47 - trim)
    up, down = (bow, ideal_trim()) if bowed == "up" else (ideal_trim(), bow)
    found = blocks.trim_figures(up, down)
    assert found["trim_inl_lsb"] == pytest.approx(240e-9 / 1.25e-6)
    assert found["trim_step_max_pct"] == pytest.approx(100 * (1.25e-6 + 30e-9) / bow[16])


@pytest.mark.parametrize("up, down", [
    (ideal_trim()[::-1], ideal_trim()),
    (ideal_trim(), -ideal_trim()),
    (ideal_trim()[:-1], ideal_trim()),
    (numpy.where(numpy.arange(32) == 5, numpy.nan, ideal_trim()), ideal_trim()),
    (ideal_trim(), numpy.full(32, 40e-6)),
], ids=["falling", "negative", "short", "nan", "flat"])
def test_trim_figures_refuse_a_broken_trim(up, down):
    with pytest.raises(ValueError):
        blocks.trim_figures(up, down)


def test_missing_block_fails_loudly(stand_in, tmp_path, monkeypatch):
    text = (CASES / "stand_in_cells.spice").read_text()
    netlist = tmp_path / "without_vco.spice"
    netlist.write_text(text.replace(".subckt vco ", ".subckt vco_elsewhere "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(blocks.BlockFailure) as failure:
        blocks.measure_all(regulator=PRESET_REGULATOR, pfd=PFD, noise=False)
    assert [line.split(":")[0] for line in failure.value.failures] == ["ring", "opamp", "preset"]
    assert failure.value.figures["icp_up_ua"] == pytest.approx(40.0, rel=1e-3)
    assert not any(name.startswith("f_mid") for name in failure.value.figures)
    assert "phase_margin_deg" not in failure.value.figures


def test_missing_regulator_fails_loudly(stand_in, tmp_path):
    with pytest.raises(blocks.BlockFailure, match="opamp"):
        blocks.measure_all(regulator=tmp_path / "absent.spice", pfd=PFD, noise=False)


def test_regulator_without_presets_fails(stand_in):
    with pytest.raises(blocks.BlockFailure, match="preset"):
        blocks.measure_all(regulator=REGULATOR, pfd=PFD, noise=False)


# preset, reset and lock-point helpers

def test_preset_time_constant_of_an_exponential():
    t = numpy.linspace(0, 14e-6, 1401)
    start, final, tau = 20e-9, 1.44, 1.7e-6
    v = numpy.where(t < start, 1.17, final + (1.17 - final) * numpy.exp(-(t - start) / tau))
    assert blocks.preset_time_constant(t, v, start, final) == pytest.approx(tau, rel=1e-3)
    falling = numpy.where(t < start, 1.44, 0.85 + (1.44 - 0.85) * numpy.exp(-(t - start) / tau))
    assert blocks.preset_time_constant(t, falling, start, 0.85) == pytest.approx(tau, rel=1e-3)


def test_preset_time_constant_refuses_bad_runs():
    t = numpy.linspace(0, 14e-6, 1401)
    with pytest.raises(ValueError):
        blocks.preset_time_constant(t, numpy.full(len(t), 1.17), 20e-9, 1.44)
    slow = 1.44 + (1.17 - 1.44) * numpy.exp(-t / 50e-6)
    with pytest.raises(ValueError):
        blocks.preset_time_constant(t, slow, 0.0, 1.44)
    with pytest.raises(ValueError):
        blocks.preset_time_constant(t[:5], slow[:5], 0.0, 1.44)
    with pytest.raises(ValueError):
        blocks.preset_time_constant(t, numpy.full(len(t), math.nan), 0.0, 1.44)


def pulse(t, rise, fall, edge=50e-12):
    return 1.8 * numpy.clip(numpy.minimum((t - rise) / edge, (fall - t) / edge) + 0.5, 0, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_reset_width_is_the_overlap_either_order(order):
    t = numpy.linspace(0, 10e-9, 100001)
    first, second = pulse(t, 2e-9, 2.30e-9), pulse(t, 2.05e-9, 2.32e-9)
    up, dn = (first, second) if order == 0 else (second, first)
    assert blocks.reset_width(t, up, dn, 0.9, 1e-9) == pytest.approx(250e-12, rel=1e-3)


def test_reset_width_refuses_missing_pulses():
    t = numpy.linspace(0, 10e-9, 10001)
    with pytest.raises(ValueError, match="DN"):
        blocks.reset_width(t, pulse(t, 2e-9, 2.3e-9), numpy.zeros(len(t)), 0.9, 1e-9)
    with pytest.raises(ValueError):
        blocks.reset_width(t, pulse(t, 2e-9, 2.3e-9), pulse(t, 5e-9, 5.3e-9), 0.9, 1e-9)


# response and fit helpers

def two_pole(frequency, gain=1000.0, first=1e3, second=100e6, sign=1.0):
    s = 1j * numpy.asarray(frequency)
    return sign * gain / ((1 + s / first) * (1 + s / second))


def test_open_loop_response_on_known_poles():
    frequency = numpy.logspace(0, 10, 201)
    response = blocks.open_loop_response(frequency, two_pole(frequency, first=2e3, second=50e6))
    assert response["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert response["pole1_hz"] == pytest.approx(2e3, rel=0.005)
    assert response["pole2_hz"] == pytest.approx(50e6, rel=0.005)
    assert response["ugf_hz"] == pytest.approx(2e6 * 0.9992, rel=0.005)


def test_open_loop_response_refuses_bad_responses():
    frequency = numpy.logspace(0, 10, 201)
    with pytest.raises(ValueError, match="non-inverting"):
        blocks.open_loop_response(frequency, two_pole(frequency, sign=-1.0))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency, two_pole(frequency, first=0.1))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency, two_pole(frequency, second=1e12))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency[:5], two_pole(frequency[:5]))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency, numpy.full(201, math.nan))


@pytest.mark.parametrize("values", [(2e3, 2.5e-12, 4e3, 100e-12), (4e3, 100e-12, 2e3, 2.5e-12)])
def test_fit_filter_names_the_larger_capacitor_c2(values):
    frequency = numpy.logspace(3, 9, 121)
    fitted = blocks.fit_filter(frequency, blocks.filter_admittance(frequency, *values))
    assert fitted["r1"] == pytest.approx(2e3, rel=1e-4)
    assert fitted["c1"] == pytest.approx(2.5e-12, rel=1e-4)
    assert fitted["r2"] == pytest.approx(4e3, rel=1e-4)
    assert fitted["c2"] == pytest.approx(100e-12, rel=1e-4)


def test_fit_filter_refuses_another_network():
    frequency = numpy.logspace(3, 9, 121)
    single = blocks.filter_admittance(frequency, 2e3, 2.5e-12, 4e3, 100e-12) + 1 / 1e3
    with pytest.raises(ValueError):
        blocks.fit_filter(frequency, single)
    with pytest.raises(ValueError):
        blocks.fit_filter(frequency[:4], single[:4])


def test_opamp_output_net(tmp_path):
    assert blocks.opamp_output(REGULATOR) == "pass_gate"
    other = tmp_path / "regulator.spice"
    other.write_text(".subckt regulator VDD VSS VREF VCP VREG CAL P0 P1\nr1 VCP VREG 1k\n.ends\n")
    with pytest.raises(RuntimeError):
        blocks.opamp_output(other)
    with pytest.raises(RuntimeError):
        blocks.opamp_output(tmp_path / "absent.spice")


# margins bench

def margin_netlist(folder, r2):
    text = design_filter_netlist(folder).read_text().replace("r2 VCP zero 2k", f"r2 VCP zero {r2}")
    path = folder / f"stand_in_margins_{r2}.spice"
    path.write_text(text)
    return path


def test_margins_from_the_committed_table(tmp_path, monkeypatch):
    from pll import bandtable, model
    signoff_environment(monkeypatch, tmp_path, netlist=margin_netlist(tmp_path, "2k"))
    found = blocks.margin_figures(regulator=PRESET_REGULATOR)
    table = bandtable.read(bandtable.path("tt"))
    for n in model.DIVIDES:
        band = model.lock_point(model.LoopParameters.nominal(table), table, n)[0]
        assert found[f"lock_band_n{n}"] == band
        assert found[f"kvco_mhz_per_v_n{n}"] == pytest.approx(900 - 50 * band, rel=2e-3)
    assert found["icp_up_ua"] == pytest.approx(40, rel=0.02) and found["icp_dn_ua"] == pytest.approx(38, rel=0.02)
    assert found["filter_r2_ohm"] == pytest.approx(2000, rel=1e-3)
    assert found["bandwidth_min_mhz"] <= found["bandwidth_max_mhz"]
    assert found["phase_margin_deg"] > 0

    # twice R2 nearly doubles the bandwidth
    (tmp_path / "doubled").mkdir()
    signoff_environment(monkeypatch, tmp_path / "doubled", netlist=margin_netlist(tmp_path, "4k"))
    doubled = blocks.margin_figures(regulator=PRESET_REGULATOR)
    assert doubled["filter_r2_ohm"] == pytest.approx(4000, rel=1e-3)
    assert 1.6 < doubled["bandwidth_max_mhz"] / found["bandwidth_max_mhz"] < 2.2


def test_margins_refuse_another_corners_table(tmp_path, monkeypatch):
    from pll import bandtable
    signoff_environment(monkeypatch, tmp_path)
    table = bandtable.read(bandtable.path("tt"))
    monkeypatch.setattr(bandtable, "read", lambda path: bandtable.BandTable(
        corner="ss_hot", vdd=table.vdd, v_low=table.v_low, v_mid=table.v_mid, v_high=table.v_high,
        f_hz=table.f_hz, tau_preset_s=table.tau_preset_s))
    with pytest.raises(ValueError, match="names corner ss_hot"):
        blocks.margin_figures(regulator=PRESET_REGULATOR)

# preset rings at V_LOW

def stand_in_supply(frequency_mhz, band):
    """The source level that runs a stand-in band at frequency_mhz behind the deck's 1 ohm."""
    v_ring = 1.17 + (frequency_mhz - (1000 - 80 * band)) / (900 - 50 * band)
    return v_ring * 501 / 500


def test_slow_ring_runs_again_for_its_edges(stand_in):
    entries = [(7, stand_in_supply(30.0, 7)), (0, 1.17)]
    once = blocks.ring_run("ring_once", entries[1:], 1.8, stop=130e-9)
    slow, fast = blocks.ring_run("ring_preset_low", entries, 1.8, stop=130e-9,
                                 reruns=blocks.PRESET_LOW_RERUNS)
    assert slow["frequency"] == pytest.approx(30e6, rel=1e-3)
    assert fast["frequency"] == pytest.approx(once[0]["frequency"], rel=1e-9)
    assert fast["frequency"] == pytest.approx((1000 + 900 * (1.17 * 500 / 501 - 1.17)) * 1e6, rel=2e-4)

    # 30 MHz gives edges near 0, 33, 67 and 100 ns in 130 ns, so the slow ring alone runs again to
    # 3.5 periods past its last edge, which gives the seven that leave three periods after settling
    folder = stand_in / "run"
    deck = (folder / "ring_preset_low_longer1.sp").read_text()
    assert "xvco0 " in deck and "xvco1 " not in deck
    stop = [float(line.split()[2]) for line in deck.splitlines() if line.startswith(".tran")]
    assert stop == [pytest.approx(100e-9 + 3.5 / 30e6, rel=5e-3)]
    assert not (folder / "ring_preset_low_longer2.sp").exists()


def test_slow_ring_without_reruns_fails(stand_in):
    with pytest.raises(ValueError, match="band 7 ring gives 4 rising edges in 130 ns"):
        blocks.ring_run("ring_preset_low", [(7, stand_in_supply(30.0, 7))], 1.8, stop=130e-9)


def test_ring_without_edges_fails_after_its_reruns(stand_in):
    with pytest.raises(ValueError, match="band 7 ring gives 0 rising edges in 520 ns"):
        blocks.ring_run("ring_preset_low", [(7, 0.0)], 1.8, stop=130e-9, reruns=2)


def test_ring_stop_from_the_last_period():
    edges = numpy.array([10e-9, 21e-9, 31e-9])
    assert blocks.ring_stop(edges, 35e-9) == pytest.approx(31e-9 + 4.5 * 10e-9)
    assert blocks.ring_stop(edges[:1], 35e-9) == pytest.approx(70e-9)
    assert blocks.ring_stop(edges[:0], 35e-9) == pytest.approx(70e-9)


# pulse run start

@pytest.mark.parametrize("bottom, v_ref", [("15.6k", 0.243), ("88k", 0.843)])
def test_pulse_run_refuses_a_wrong_vref_at_its_start(tmp_path, monkeypatch, bottom, v_ref):
    text = (CASES / "stand_in_cells.spice").read_text()
    assert "rbottom VREF VSS 100k" in text
    netlist = tmp_path / "low_vref.spice"
    netlist.write_text(text.replace("rbottom VREF VSS 100k", f"rbottom VREF VSS {bottom}"))
    signoff_environment(monkeypatch, tmp_path, netlist=netlist)
    figures = {f"f_mid_mhz_b{band}": 1000.0 - 80 * band for band in range(8)}
    figures.update(filter_c1_f=4e-12, filter_c2_f=200e-12)
    with pytest.raises(ValueError, match="V_REF starts the pulse run at .* within 45 mV") as failure:
        blocks.pulse_figures(1.8, figures, regulator=PRESET_REGULATOR, pfd=PFD, divider=DIVIDER)
    assert float(str(failure.value).split()[6]) == pytest.approx(v_ref, abs=2e-3)


def printed_lock_figures(table):
    from pll import model

    figures = {f"f_mid_mhz_b{band}": table.f_hz[band, 1] / 1e6 for band in range(8)}
    parameters = model.LoopParameters.nominal(table)
    for n in model.DIVIDES:
        for index, (band, v_reg, kvco) in enumerate(model.lock_points(parameters, table, n)):
            suffix = "" if index == 0 else f"_b{band}"
            figures[f"lock_band_n{n}" if index == 0 else f"lock_band_other_n{n}"] = band
            figures[f"lock_vreg_v_n{n}{suffix}"] = v_reg
            figures[f"kvco_mhz_per_v_n{n}{suffix}"] = kvco / 1e6
    return figures


def test_lock_settings_name_every_trim_of_every_kept_band():
    from pll import bandtable, model

    table = bandtable.read(bandtable.path("tt"))
    settings = blocks.lock_settings(printed_lock_figures(table))
    at_14 = [(band, trim) for n, band, _, _, trim in settings if n == 14]
    # band 3 over most phases at T = 30, band 4 at T = 34
    assert at_14 == [(3, 30), (4, 34)]
    at_17 = [(band, trim) for n, band, _, _, trim in settings if n == 17]
    assert at_17 == [(2, 31), (2, 32)]
    for n in model.DIVIDES:
        expected = set(model.trim_outcomes(table.f_hz[:, 1], n * model.F_REF))
        assert {(band, trim) for m, band, _, _, trim in settings if m == n} == expected


def test_lock_settings_refuse_a_band_the_search_never_keeps():
    from pll import bandtable

    figures = printed_lock_figures(bandtable.read(bandtable.path("tt")))
    figures["lock_band_n18"] = 7
    with pytest.raises(ValueError):
        blocks.lock_settings(figures)


def test_row_figures_name_band_and_trim():
    rows = {(14, 3, 30): {"bandwidth_mhz": 1.5, "phase_margin_deg": 60.0},
            (18, 2, None): {"bandwidth_mhz": 1.4, "phase_margin_deg": 61.0}}
    assert blocks.row_figures(rows) == {"bandwidth_mhz_n14_b3_t30": 1.5, "phase_margin_deg_n14_b3_t30": 60.0,
                                        "bandwidth_mhz_n18_b2": 1.4, "phase_margin_deg_n18_b2": 61.0}


# area run

def switch_edges(deck, name):
    """(rise, fall) times of one switch gate's PWL in a deck."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"v{name} "))
    words = lines[start].split("pwl(", 1)[1].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line.lstrip("+").replace(")", " ").split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    rises = [times[index - 1] for index in range(1, len(times)) if levels[index] > levels[index - 1]]
    falls = [times[index - 1] for index in range(1, len(times)) if levels[index] < levels[index - 1]]
    return rises, falls


def test_area_sequence_keeps_each_pulse_between_periods_in_phase():
    sequence = blocks.area_sequence((1e-9, 3e-9))
    settle, quiet = blocks.AREA_SETTLE, blocks.AREA_QUIET
    assert sequence == [0.0] * settle + [1e-9] + [0.0] * quiet + [-1e-9] + [0.0] * quiet + [3e-9] + [0.0] * quiet \
        + [-3e-9] + [0.0] * quiet


def test_area_deck_drives_the_switches_as_the_pfd():
    offsets, reset, first = [0.0, 2e-9, 0.0, -3e-9, 0.0], 0.2e-9, blocks.AREA_CLOSE + blocks.AREA_DELAY
    deck = blocks.area_deck(1.8, 6, offsets, reset)
    references = [first + index * 25e-9 for index in range(5)]
    sink, source = switch_edges(deck, "sink"), switch_edges(deck, "source")

    # REF sets the sink and FB the source, both clear the reset width after the later edge
    assert sink[0] == pytest.approx(references, abs=1e-15)
    assert source[0] == pytest.approx([edge + offset for edge, offset in zip(references, offsets)], abs=1e-15)
    ends = [max(edge, edge + offset) + reset for edge, offset in zip(references, offsets)]
    assert sink[1] == pytest.approx(ends, abs=1e-15) and source[1] == pytest.approx(ends, abs=1e-15)
    assert switch_edges(deck, "sink_bar")[1] == pytest.approx(references, abs=1e-15)
    assert "xpump vdd 0 source source_bar sink sink_bar iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump" in deck
    # T = 32 sets only the top trim bit, and another trim moves the bits
    assert "Vtrim4 trim4_source 0 1.8" in deck and "Vtrim0 trim0_source 0 0" in deck
    assert "Vtrim0 trim0_source 0 1.8" in blocks.area_deck(1.8, 6, offsets, reset, trim=33)
    assert "rb0 low b0 1k" in deck and "rb1 high b1 1k" in deck and "rb2 high b2 1k" in deck
    with pytest.raises(ValueError, match="reset width"):
        blocks.area_deck(1.8, 6, offsets, 50e-12)


def area_excursion(offsets, first, areas, ring_period):
    """V_CP - V_REF of an area run: -3 mV at rest, a 3 mV ripple at the ring's frequency, and after each
    period out of phase a decay of 3 ns whose area is areas[offset]."""
    t = numpy.arange(0.0, first + (len(offsets) - 0.5) * 25e-9 + 10e-12, 5e-12)
    excursion = -3e-3 + 3e-3 * numpy.sin(2 * math.pi * t / ring_period + 0.4)
    for index, offset in enumerate(offsets):
        if offset:
            start = first + index * 25e-9
            after = t >= start
            excursion[after] += areas[offset] / 3e-9 * numpy.exp(-(t[after] - start) / 3e-9)
    return t, excursion


def test_pulse_areas_of_known_decays():
    offsets = blocks.area_sequence((0.5e-9, 2e-9))
    areas = {0.5e-9: -8e-12, -0.5e-9: -14e-12, 2e-9: -45e-12, -2e-9: 30e-12}
    first, ring = blocks.AREA_CLOSE + blocks.AREA_DELAY, 1 / 688.5e6
    found = blocks.pulse_areas(*area_excursion(offsets, first, areas, ring), offsets, first, ring)
    assert sorted(found) == sorted(areas)
    for offset, area in areas.items():
        assert found[offset] == pytest.approx(area, abs=0.1e-12)


def test_pulse_areas_refuse_bad_runs():
    offsets = blocks.area_sequence((1e-9,))
    first, ring = blocks.AREA_CLOSE + blocks.AREA_DELAY, 1 / 688.5e6
    t, excursion = area_excursion(offsets, first, {1e-9: -20e-12, -1e-9: -20e-12}, ring)
    garbled = excursion.copy()
    garbled[5000] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        blocks.pulse_areas(t, garbled, offsets, first, ring)
    with pytest.raises(ValueError, match="outside the run"):
        blocks.pulse_areas(t[:-2000], excursion[:-2000], offsets, first, ring)
    with pytest.raises(ValueError, match="between periods in phase"):
        blocks.pulse_areas(t, excursion, [0.0, 1e-9, -1e-9, 0.0, 0.0], first, ring)
    with pytest.raises(ValueError, match="appears twice"):
        blocks.pulse_areas(t, excursion, [0.0, 1e-9, 0.0, 0.0, 1e-9, 0.0, 0.0], first, ring)
    with pytest.raises(ValueError, match="no period out of phase"):
        blocks.pulse_areas(t, excursion, [0.0] * 5, first, ring)
    with pytest.raises(ValueError, match="ring period"):
        blocks.pulse_areas(t, excursion, offsets, first, 30e-9)


def test_release_area_of_a_known_decay():
    offsets = blocks.area_sequence((1e-9,))
    close, first, ring = blocks.AREA_CLOSE, blocks.AREA_CLOSE + blocks.AREA_DELAY, 1 / 688.5e6
    t, excursion = area_excursion(offsets, first, {1e-9: -20e-12, -1e-9: -30e-12}, ring)

    # V_CP sits 20 mV low on the preset tap, and after the close it decays by 10 ns to its rest
    cal = t < close
    excursion[cal] -= 20e-3
    excursion[~cal] += 12e-3 * numpy.exp(-(t[~cal] - close) / 10e-9)
    found = blocks.release_area(t, excursion, offsets, close, first, ring)

    # the window's start is not averaged over the ripple, which leaves up to 3 mV Tr / 2 pi
    assert found == pytest.approx(120e-12, abs=0.8e-12)
    with pytest.raises(ValueError, match="fewer than two"):
        blocks.release_area(t, excursion, [0.0, 1e-9] + offsets[2:], close, first, ring)
    garbled = excursion.copy()
    garbled[100] = math.inf
    with pytest.raises(ValueError, match="infinity"):
        blocks.release_area(t, garbled, offsets, close, first, ring)


def test_area_tables_from_the_figures():
    figures = {blocks.area_name(side, width): (-10.0 if side == "late" else 5.0) * (index + 1)
               for index, width in enumerate(blocks.AREA_WIDTHS_S) for side in ("late", "early")}
    assert blocks.area_name("late", 0.5e-9) == "vcp_area_mv_ns_late_500ps"
    with pytest.raises(ValueError, match="vcp_area_mv_ns_release"):
        blocks.area_tables(figures)
    figures["vcp_area_mv_ns_release"] = 120.0
    tables = blocks.area_tables(figures)
    assert tables["vcp_area_release_vs"] == pytest.approx(120e-12, rel=1e-12)
    assert tables["vcp_area_widths_s"] == blocks.AREA_WIDTHS_S
    assert tables["vcp_area_late_vs"] == pytest.approx([-10e-12 * (index + 1) for index in range(5)], rel=1e-12)
    assert tables["vcp_area_early_vs"] == pytest.approx([5e-12 * (index + 1) for index in range(5)], rel=1e-12)
    del figures["vcp_area_mv_ns_early_2000ps"]
    with pytest.raises(ValueError, match="vcp_area_mv_ns_early_2000ps"):
        blocks.area_tables(figures)


def test_area_run_on_the_stand_ins(figures, tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path, netlist=design_filter_netlist(tmp_path))
    found = blocks.area_figures(1.8, figures, regulator=PRESET_REGULATOR)
    assert found["area_band"] == figures["pulse_band"] == 3
    assert found["area_trim"] in range(16, 48)
    names = [blocks.area_name(side, width) for width in blocks.AREA_WIDTHS_S for side in ("late", "early")]
    assert sorted(name for name in found if name not in ("area_band", "area_trim", "vcp_area_mv_ns_release")) == sorted(names)
    assert math.isfinite(found["vcp_area_mv_ns_release"])
    assert all(math.isfinite(found[name]) for name in names)

    # the stand-in regulator is linear and slower than the window, so each area follows the pulse's
    # charge: V_CP sags after a late FB (the pump sinks) and rises after an early one
    for side, sign in (("late", -1), ("early", 1)):
        areas = [found[blocks.area_name(side, width)] for width in (2e-9, 4e-9, 8e-9)]
        assert sign * areas[0] > 10
        assert areas[1] / areas[0] == pytest.approx(2, rel=0.05)
        assert areas[2] / areas[1] == pytest.approx(2, rel=0.05)
    missing = {name: value for name, value in figures.items() if name != "pfd_reset_ps"}
    with pytest.raises(ValueError, match="pfd_reset_ps"):
        blocks.area_figures(1.8, missing, regulator=PRESET_REGULATOR)
