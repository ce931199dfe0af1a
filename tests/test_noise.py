import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from pll import model, noise, rawfile

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# integration

def test_flat_phase_noise_gives_its_rms_jitter():
    frequency = numpy.logspace(3, 8, 51)
    density = numpy.full(len(frequency), 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2e-10 * (20e6 - 10e3)) / (2 * math.pi * 700e6) * 1e12
    assert expected == pytest.approx(14.377, abs=1e-3)
    assert noise.jitter_ps(frequency, density, 700e6) == pytest.approx(expected, rel=1e-9)
    assert noise.dbc_per_hz(density[:1])[0] == pytest.approx(-100.0)


def test_power_law_integral_is_exact_on_a_coarse_grid():
    frequency = numpy.array([1e3, 1e5, 1e7, 1e8])
    density = 1e-2 / frequency ** 2
    expected = 1e-2 * (1 / 10e3 - 1 / 20e6)
    assert noise.integrate_power_law(frequency, density) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e5, 1e8], [1e-10, math.nan, 1e-10]),
    ([1e3, 1e5, 1e8], [1e-10, -1e-10, 1e-10]),
    ([1e3, 1e8, 1e5], [1e-10, 1e-10, 1e-10]),
    ([1e5, 1e6, 1e8], [1e-10, 1e-10, 1e-10]),
    ([1e3, 1e8], [1e-10]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate_power_law(frequency, density)


# impulse sensitivity

def sinusoidal_record(gamma, charge=5e-15, period=1.4e-9):
    kicks = noise.kick_times(period)
    t = numpy.arange(0, kicks[-1] + (noise.KICK_SPACING + 1.5) * period, period / 400)
    centres = kicks + noise.KICK_WIDTH / 2
    phase = numpy.zeros(len(t))
    for centre in centres:
        phase[t >= centre] += gamma((centre / period) % 1.0) * charge
    reference = numpy.sin(2 * math.pi * t / period)
    kicked = numpy.sin(2 * math.pi * t / period + phase)
    return t, kicked, reference, kicks, charge


@pytest.mark.parametrize("sign", [1, -1])
def test_isf_of_a_known_sinusoid(sign):
    def gamma(x):
        return 1e12 * (0.2 + sign * math.cos(2 * math.pi * x - 0.5))

    t, kicked, reference, kicks, charge = sinusoidal_record(gamma)
    found = noise.impulse_sensitivity(t, kicked, reference, kicks, charge)
    assert found["period"] == pytest.approx(1.4e-9, rel=1e-6)
    expected = numpy.array([gamma(x) for x in found["phase"]])
    assert numpy.sort(found["phase"])[[0, -1]] == pytest.approx([0.0036, 35 / 36 + 0.0036], abs=2e-3)
    assert found["gamma"] == pytest.approx(expected, abs=5e-3 * 1e12)
    mean, rms = noise.isf_moments(found["phase"], found["gamma"])
    assert mean == pytest.approx(0.2e12, rel=0.02)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5) * 1e12, rel=0.01)


def test_isf_record_without_oscillation_fails():
    t, kicked, reference, kicks, charge = sinusoidal_record(lambda x: 1e12)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(t, kicked, numpy.zeros(len(t)), kicks, charge)


def test_isf_record_cut_short_fails():
    t, kicked, reference, kicks, charge = sinusoidal_record(lambda x: 1e12)
    short = t < kicks[-1]
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(t[short], kicked[short], reference[short], kicks, charge)


def test_isf_record_with_nan_fails():
    t, kicked, reference, kicks, charge = sinusoidal_record(lambda x: 1e12)
    kicked[len(t) // 2] = math.nan
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(t, kicked, reference, kicks, charge)


# ring phase noise from the ISF

def test_white_noise_folds_with_gamma_squared():
    points = 8
    gamma = numpy.full(points, 2e12)
    white = numpy.full((points, 1), 1e-22)
    flicker = numpy.zeros((points, 1, 3))
    frequency = numpy.array([1e4, 1e5, 1e6])
    density = noise.ring_phase_density(gamma, flicker, white, frequency)
    assert density == pytest.approx(4e24 * 1e-22 / (2 * math.pi * frequency) ** 2, rel=1e-12)


def test_flicker_needs_a_dc_part_of_the_isf():
    points = 16
    x = numpy.arange(points) / points
    frequency = numpy.array([1e4, 1e6])
    flicker = numpy.tile(1e-16 / frequency, (points, 1, 1))
    white = numpy.zeros((points, 1))
    balanced = noise.ring_phase_density(1e12 * numpy.cos(2 * math.pi * x), flicker, white, frequency)
    offset = noise.ring_phase_density(1e12 * (0.5 + numpy.cos(2 * math.pi * x)), flicker, white, frequency)
    assert balanced == pytest.approx([0, 0], abs=1e-30)
    assert offset == pytest.approx(0.25e24 * 1e-16 / frequency / (2 * math.pi * frequency) ** 2, rel=1e-9)


def test_kicks_take_the_three_nodes_in_turn():
    period = 1.4e-9
    deck, kicks = noise.isf_deck(1.8, 2, 1.17, period)
    sources = {line.split()[2]: line for line in deck.splitlines() if line.startswith("ikick_")}
    assert sorted(sources) == ["xvco_kicked.n1", "xvco_kicked.n2", "xvco_kicked.n3"]
    for place, node in enumerate(noise.RING_NODES):
        words = sources[f"xvco_kicked.{node}"].split("pwl(")[1].rstrip(")").split()
        starts = [float(word) for word in words[2::6]]
        assert len(starts) == noise.KICKS // 3
        assert starts == pytest.approx(list(kicks[place::3]), rel=1e-6)


def test_each_node_folds_its_own_devices_through_its_own_isf():
    points = 8
    white = numpy.full((points, 1), 1e-22)
    flicker = numpy.zeros((points, 1, 1))
    frequency = numpy.array([1e6])
    first = noise.ring_phase_density(numpy.full(points, 1e12), flicker, white, frequency)
    second = noise.ring_phase_density(numpy.full(points, 2e12), flicker, 3 * white, frequency)
    assert second == pytest.approx(12 * first, rel=1e-12)


# loop shaping

@pytest.fixture
def loop():
    parameters = model.LoopParameters(
        f_ref=40e6, icp_up=40e-6, icp_dn=40e-6, r1=2e3, c1=4e-12, r2=2e3, c2=200e-12, opamp_gain=660.0,
        opamp_pole1_hz=77e3, opamp_pole2_hz=60e6, reset_width_s=300e-12, tau_preset_s=1.8e-6, vdd=1.8,
        v_ref=0.9, v_low=0.846, v_mid=1.17, v_high=1.44, v_reg_max=1.55)
    frequency = numpy.array([10e3, 20e6])
    return frequency, model.open_loop_gain(frequency, parameters, 1.4e9, 18)


def test_vco_noise_passes_above_the_bandwidth_and_not_below(loop):
    frequency, gain = loop
    out = noise.shaped(frequency, gain, 1.4e9, 18, 40e-6, vco={"ring": numpy.ones(2)})["ring"]
    assert out[0] < 1e-6
    assert out[1] == pytest.approx(1.0, rel=0.05)


def test_supply_noise_reaches_the_phase_through_kvco(loop):
    frequency, gain = loop
    out = noise.shaped(frequency, gain, 1.4e9, 18, 40e-6, supply={"opamp": numpy.full(2, 1e-15)})["opamp"]
    assert out[1] == pytest.approx((1.4e9 / 20e6) ** 2 * 1e-15, rel=0.05)
    assert out[0] < 1e-3 * (1.4e9 / 10e3) ** 2 * 1e-15


def test_pump_noise_passes_below_the_bandwidth_and_not_above(loop):
    frequency, gain = loop
    out = noise.shaped(frequency, gain, 1.4e9, 18, 40e-6, pump={"pump": numpy.full(2, 1e-24)})["pump"]
    assert out[0] == pytest.approx((2 * math.pi * 18 / 40e-6) ** 2 * 1e-24, rel=1e-3)
    assert out[1] < 5e-3 * out[0]


def test_a_source_at_two_places_adds(loop):
    frequency, gain = loop
    out = noise.shaped(frequency, gain, 1.4e9, 18, 40e-6, supply={"pump": numpy.full(2, 1e-15)},
                       pump={"pump": numpy.full(2, 1e-24)})
    alone = noise.shaped(frequency, gain, 1.4e9, 18, 40e-6, pump={"pump": numpy.full(2, 1e-24)})
    assert numpy.all(out["pump"] > alone["pump"])


def test_loop_gain_of_the_wrong_length_fails(loop):
    frequency, gain = loop
    with pytest.raises(ValueError):
        noise.shaped(frequency, gain[:1], 1.4e9, 18, 40e-6, vco={"ring": numpy.ones(2)})


# worst lock point

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_lock_point_in_both_orders(order):
    rows = [{"n": 14, "jitter": 9.0}, {"n": 16, "jitter": 12.5}, {"n": 18, "jitter": 11.0}]
    assert noise.worst_row([rows[index] for index in order])["n"] == 16


def test_no_lock_points_fail():
    with pytest.raises(ValueError):
        noise.worst_row([])


# device noise from ngspice

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_divider")
    shutil.copy(CASES / "noise_divider.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "noise_divider.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "noise_divider.raw"


def test_divider_resistors_give_their_thermal_noise(divider):
    devices = noise.device_spectra(rawfile.read(divider))
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    top, top_flicker = devices["xtop.r1"]
    bottom, _ = devices["xbottom.r1"]
    assert top == pytest.approx(numpy.full(len(top), four_kt * 1e3 * 0.75 ** 2), rel=1e-3)
    assert bottom == pytest.approx(numpy.full(len(bottom), four_kt * 3e3 * 0.25 ** 2), rel=1e-3)
    assert numpy.all(top_flicker == 0)
    groups = noise.grouped(devices, {"xtop": "upper", "xbottom": "lower"})
    assert groups["upper"][0] == pytest.approx(3 * groups["lower"][0], rel=1e-6)


def test_device_outside_every_group_fails(divider):
    devices = noise.device_spectra(rawfile.read(divider))
    with pytest.raises(noise.NoiseFailure):
        noise.grouped(devices, {"xtop": "upper"})


def test_noise_plot_without_total_fails(divider):
    vectors = rawfile.read(divider)
    del vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseFailure):
        noise.device_spectra(vectors)


def test_noise_plot_missing_a_device_fails(divider):
    vectors = rawfile.read(divider)
    for name in [name for name in vectors if name.startswith("onoise_r.xtop")]:
        del vectors[name]
    with pytest.raises(noise.NoiseFailure):
        noise.device_spectra(vectors)


def test_noise_plot_on_another_sweep_fails(divider):
    vectors = rawfile.read(divider)
    with pytest.raises(noise.NoiseFailure):
        noise.on_grid(vectors["frequency"], noise.device_spectra(vectors))


def test_truncated_noise_raw_fails(divider, tmp_path):
    text = divider.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(ValueError):
        rawfile.read(cut)


# digital edges

def ramp_record(rising_output=False):
    """A trigger ramp crossing at 1 ns and an inverting output crossing at 1.05 ns, 1.8 V in 50 ps."""
    t = numpy.arange(0, 4e-9, 1e-12)
    slope = 1.8 / 50e-12

    def ramp(centre, sign):
        return numpy.clip(0.9 + sign * slope * (t - centre), 0, 1.8)

    trigger = ramp(1e-9, 1) - ramp(3e-9, 1) + 0.0
    output = 1.8 - ramp(1.05e-9, 1) + ramp(3.05e-9, 1)
    vectors = {"v(trigger)": trigger, "v(output)": output}
    return t, vectors, slope


def test_edge_chain_finds_the_inverting_edge_and_its_slope():
    t, vectors, slope = ramp_record()
    (falling,) = noise.edge_chain(t, vectors, ("trigger", "output"), False, 2.5e-9)
    assert falling["time"] == pytest.approx(1.05e-9, abs=1e-13)
    assert falling["slope"] == pytest.approx(-slope, rel=1e-6)
    assert falling["start"] == pytest.approx(1.0e-9, abs=1e-13)
    (rising,) = noise.edge_chain(t, vectors, ("trigger", "output"), True, 3.9e-9)
    assert rising["time"] == pytest.approx(3.05e-9, abs=1e-13)
    assert rising["slope"] == pytest.approx(slope, rel=1e-6)


def test_edge_missing_from_the_window_fails():
    t, vectors, _ = ramp_record()
    with pytest.raises(noise.NoiseFailure):
        noise.edge_chain(t, vectors, ("trigger", "output"), True, 2.5e-9)


def test_edge_far_behind_its_trigger_fails():
    t = numpy.arange(0, 4e-9, 1e-12)
    slope = 1.8 / 50e-12
    vectors = {"v(trigger)": numpy.clip(0.9 + slope * (t - 2.1e-9), 0, 1.8),
               "v(output)": numpy.clip(0.9 - slope * (t - 3.25e-9), 0, 1.8)}
    with pytest.raises(noise.NoiseFailure, match="leads"):
        noise.edge_chain(t, vectors, ("trigger", "output"), False, 3.9e-9)
    vectors["v(output)"] = numpy.clip(0.9 - slope * (t - 2.95e-9), 0, 1.8)
    (falling,) = noise.edge_chain(t, vectors, ("trigger", "output"), False, 3.9e-9)
    assert falling["start"] == pytest.approx(2.1e-9, abs=1e-13)


def test_ramp_with_known_noise_gives_its_jitter():
    # 1e-23 A^2/Hz for 50 ps into 10 fF at 36 V/ns: (1e-23 * 50e-12 / 2) / (10e-15 * 3.6e10)^2
    expected = 1e-23 * 50e-12 / 2 / (10e-15 * 3.6e10) ** 2
    times = numpy.linspace(1.0e-9, 1.05e-9, 3)
    white = numpy.full(3, 1e-23)
    assert noise.edge_variance(times, white, 10e-15, 3.6e10) == pytest.approx(expected, rel=1e-12)
    assert noise.edge_variance(times, white, 10e-15, -3.6e10) == pytest.approx(expected, rel=1e-12)
    assert math.sqrt(expected) * 1e15 == pytest.approx(43.92, abs=0.01)
    rising = noise.edge_variance(times, numpy.array([0, 1e-23, 2e-23]), 10e-15, 3.6e10)
    assert rising == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("times, white, slope", [
    ([1e-9, 1.05e-9], [1e-23, math.nan], 3.6e10),
    ([1e-9, 1.05e-9], [1e-23, -1e-23], 3.6e10),
    ([1.05e-9, 1e-9], [1e-23, 1e-23], 3.6e10),
    ([1e-9, 1.05e-9], [1e-23], 3.6e10),
    ([1e-9, 1.05e-9], [1e-23, 1e-23], 0.0),
])
def test_bad_edge_fails(times, white, slope):
    with pytest.raises(ValueError):
        noise.edge_variance(times, white, 10e-15, slope)


def edge_set(**changed):
    variances = {"pfd": 0.0, "divider": 0.0, "shifter_rise": 0.0, "shifter_fall": 0.0, "driver_rise": 0.0,
                 "driver_fall": 0.0}
    variances.update(changed)
    return variances


def test_driver_edges_reach_the_output_straight(loop):
    frequency, loop_gain = loop
    densities = noise.edge_densities(frequency, loop_gain, 18, 40e6, edge_set(driver_rise=1e-24, driver_fall=1e-24))
    assert densities["driver"] == pytest.approx((2 * math.pi * 720e6) ** 2 * 1e-24 / 720e6, rel=1e-12)
    spectrum = numpy.logspace(3, 8, 51)
    flat = numpy.full(len(spectrum), densities["driver"][0])
    assert noise.jitter_ps(spectrum, flat, 720e6) == pytest.approx(math.sqrt((20e6 - 10e3) / 720e6), rel=1e-9)


def test_pfd_edges_pass_below_the_bandwidth_times_n(loop):
    frequency, loop_gain = loop
    densities = noise.edge_densities(frequency, loop_gain, 18, 40e6, edge_set(pfd=1e-24, divider=4e-24))
    inside = (2 * math.pi * 720e6) ** 2 * 2 * 1e-24 / 40e6
    assert densities["pfd"][0] == pytest.approx(inside, rel=0.02)
    assert densities["pfd"][1] < 0.01 * inside
    assert densities["divider"] == pytest.approx(4 * densities["pfd"], rel=1e-12)
    assert densities["driver"] == pytest.approx([0, 0], abs=0)


def test_shifter_edges_count_straight_and_inside_the_loop(loop):
    frequency, loop_gain = loop
    densities = noise.edge_densities(frequency, loop_gain, 18, 40e6, edge_set(shifter_rise=1e-24))
    straight = (2 * math.pi * 720e6) ** 2 * 0.5e-24 / 720e6
    inside = (2 * math.pi * 720e6) ** 2 * 2 * 1e-24 / 40e6
    assert densities["shifter"][0] == pytest.approx(straight + inside, rel=0.02)
    assert densities["shifter"][1] == pytest.approx(straight, rel=0.02)


def test_missing_or_negative_edge_variance_fails(loop):
    frequency, loop_gain = loop
    variances = edge_set()
    del variances["divider"]
    with pytest.raises(ValueError):
        noise.edge_densities(frequency, loop_gain, 18, 40e6, variances)
    with pytest.raises(ValueError):
        noise.edge_densities(frequency, loop_gain, 18, 40e6, edge_set(pfd=-1e-24))


@pytest.fixture(scope="module")
def held_resistor(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_held")
    shutil.copy(CASES / "noise_held.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "noise_held.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "noise_held.raw"


def test_held_node_reads_the_current_noise_and_capacitance(held_resistor):
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    assert noise.white_current(rawfile.read(held_resistor, 0)) == pytest.approx(four_kt / 10e3, rel=1e-3)
    capacitance = noise.node_capacitance(rawfile.read(held_resistor, 1), "sense", 1e9)
    assert capacitance == pytest.approx(20e-15, rel=1e-3)


def test_garbled_edge_noise_fails(held_resistor):
    vectors = rawfile.read(held_resistor, 0)
    del vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseFailure):
        noise.white_current(vectors)
    with pytest.raises(noise.NoiseFailure):
        noise.node_capacitance(rawfile.read(held_resistor, 0), "sense", 1e9)
    with pytest.raises(noise.NoiseFailure):
        noise.node_capacitance(rawfile.read(held_resistor, 1), "other", 1e9)


# curves

def test_curves_round_trip_and_garbled_table_fails(tmp_path):
    frequency = noise.SWEEP_HZ
    row = {"n": 18, "band": 2, "v_reg": 1.13, "densities": {"ring": numpy.full(len(frequency), 2e-10)},
           "total": numpy.full(len(frequency), 2e-9)}
    path = tmp_path / "curves.csv"
    noise.write_curves(path, row)
    curves = noise.read_curves(path)
    assert curves["ring"] == pytest.approx(numpy.full(len(frequency), -100.0), abs=1e-3)
    assert curves["total"][0] == pytest.approx(-90.0, abs=1e-3)
    path.write_text(path.read_text().replace("-100.000", "x", 1))
    with pytest.raises(ValueError):
        noise.read_curves(path)


# supply ripple

NO_DELAYS = {"shifter": 0.0, "driver": 0.0, "divider": 0.0, "pfd": 0.0, "pump": 0.0}


def ripple_paths(frequency, rejection=None, gain=None, **delays):
    zero = numpy.zeros(len(frequency), dtype=complex)
    return noise.supply_paths(frequency, zero if rejection is None else rejection, zero if gain is None else gain,
                              1.4e9, 720e6, {**NO_DELAYS, **delays})


def test_driver_delay_alone_gives_twice_its_swing():
    frequency = numpy.logspace(5, 7, 41)
    paths = ripple_paths(frequency, driver=-200e-12)
    assert noise.supply_jitter(frequency, paths, 720e6) == pytest.approx(2 * 200e-12 * 20e-3 * 1e12, rel=1e-9)


def test_regulated_ripple_is_worst_at_the_lowest_frequency_without_a_loop():
    frequency = numpy.logspace(5, 7, 41)
    paths = ripple_paths(frequency, rejection=numpy.full(len(frequency), 0.01, dtype=complex))
    expected = 2 * 1.4e9 * 0.01 * 20e-3 / 100e3 / (2 * math.pi * 720e6) * 1e12
    assert noise.supply_jitter(frequency, paths, 720e6) == pytest.approx(expected, rel=1e-9)


def test_shifter_inside_the_loop_is_corrected_and_the_driver_is_not():
    frequency = numpy.array([1e5, 1e7])
    gain = numpy.full(2, 1e3, dtype=complex)
    shifter = noise.supply_jitter(frequency, ripple_paths(frequency, gain=gain, shifter=-200e-12), 720e6)
    driver = noise.supply_jitter(frequency, ripple_paths(frequency, gain=gain, driver=-200e-12), 720e6)
    assert driver == pytest.approx(8.0, rel=1e-9)
    assert shifter < 0.01 * driver


def test_feedback_delays_pass_inside_the_bandwidth_and_not_beyond():
    frequency = numpy.array([1e5, 1e7])
    for path in ("divider", "pfd", "pump"):
        inside = ripple_paths(frequency, gain=numpy.full(2, 1e3, dtype=complex), **{path: -400e-12})
        beyond = ripple_paths(frequency, gain=numpy.full(2, 1e-3, dtype=complex), **{path: -400e-12})
        assert noise.supply_jitter(frequency, inside, 720e6) == pytest.approx(16.0, rel=2e-3)
        assert noise.supply_jitter(frequency, beyond, 720e6) == pytest.approx(0.016, rel=2e-3)


def test_a_late_fb_moves_the_pad_as_an_early_driver():
    # the loop advances the ring by a divider delay, which a driver delay of the same size takes back
    frequency = numpy.array([1e5, 1e7])
    gain = numpy.full(2, 1e6, dtype=complex)
    both = ripple_paths(frequency, gain=gain, divider=-400e-12, driver=-400e-12)
    opposed = ripple_paths(frequency, gain=gain, divider=-400e-12, driver=400e-12)
    assert noise.supply_jitter(frequency, both, 720e6) < 1e-3
    assert noise.supply_jitter(frequency, opposed, 720e6) == pytest.approx(32.0, rel=1e-4)


def test_spot_figure_names_each_path_and_their_sum():
    frequency = noise.SWEEP_HZ
    paths = ripple_paths(frequency, gain=numpy.full(len(frequency), 1e6, dtype=complex), divider=-400e-12,
                         driver=-100e-12)
    spot = noise.supply_spot(frequency, paths, 720e6)
    assert spot["divider"] == pytest.approx(16.0, rel=1e-4)
    assert spot["driver"] == pytest.approx(4.0, rel=1e-9)
    assert spot["total"] == pytest.approx(12.0, rel=1e-4)
    assert spot["regulator"] == 0.0
    with pytest.raises(ValueError):
        noise.supply_spot(numpy.logspace(5, 7, 7) * 1.1, {"driver": numpy.ones(7)}, 720e6)


def test_missing_path_sensitivity_fails():
    frequency = numpy.logspace(5, 7, 5)
    zero = numpy.zeros(5, dtype=complex)
    with pytest.raises(ValueError):
        noise.supply_paths(frequency, zero, zero, 1.4e9, 720e6, {"shifter": 0.0, "driver": 0.0})


def test_worst_spot_is_taken_in_either_order():
    rows = [{"n": 14, "supply_spot": {"total": 30.0}}, {"n": 18, "supply_spot": {"total": 41.0}}]
    assert noise.worst_spot(rows)["n"] == 18
    assert noise.worst_spot(rows[::-1])["n"] == 18
    with pytest.raises(ValueError):
        noise.worst_spot([])


def test_ripple_sweep_outside_its_range_fails():
    frequency = numpy.logspace(3, 4, 11)
    with pytest.raises(ValueError):
        noise.supply_jitter(frequency, ripple_paths(frequency, driver=1e-12), 720e6)


def feedback_record(fb_move, up_move, dn_move, vdd=1.8):
    """REF at 20 ns and each copy's FB, UP and DN rising ramps, moved by the given s/V times the step."""
    t = numpy.linspace(0, 40e-9, 40001)

    def ramp(at, level):
        return numpy.clip((t - at) / 100e-12 + 0.5, 0, 1) * level

    vectors = {"time": t, "v(ref)": ramp(20e-9, vdd)}
    for name, sign in (("low", -1), ("high", 1)):
        level = vdd * (1 + sign * noise.PATH_STEP)
        change = sign * noise.PATH_STEP * vdd
        fb = 20e-9 + 10e-12 + fb_move * change
        vectors[f"v(fb_{name})"] = ramp(fb, level)
        vectors[f"v(up_{name})"] = ramp(20e-9 + 150e-12 + up_move * change, level)
        vectors[f"v(dn_{name})"] = ramp(fb + 150e-12 + dn_move * change, level)
    return vectors


def test_feedback_shares_from_known_edges():
    found = noise.feedback_delays(feedback_record(-400e-12, -100e-12, -300e-12), 1.8, 20e-9)
    assert found["divider"] == pytest.approx(-400e-12, rel=0.02)
    assert found["pfd"] == pytest.approx(-200e-12, rel=0.02)


def test_a_delay_common_to_both_pfd_paths_cancels():
    found = noise.feedback_delays(feedback_record(0.0, -250e-12, -250e-12), 1.8, 20e-9)
    assert abs(found["pfd"]) < 2e-12
    assert abs(found["divider"]) < 2e-12


def test_feedback_record_without_an_edge_fails():
    vectors = feedback_record(-400e-12, -100e-12, -300e-12)
    vectors["v(dn_high)"] = numpy.zeros(len(vectors["time"]))
    with pytest.raises(noise.NoiseFailure):
        noise.feedback_delays(vectors, 1.8, 20e-9)
    with pytest.raises(KeyError):
        noise.feedback_delays({"time": vectors["time"], "v(ref)": vectors["v(ref)"]}, 1.8, 20e-9)


def pump_currents(source_low, sink_low, source_high, sink_high):
    return {"current_low_source": source_low, "current_low_sink": -sink_low,
            "current_high_source": source_high, "current_high_sink": -sink_high}


def test_pump_currents_that_scale_together_move_nothing():
    printed = pump_currents(39.6e-6, 40.0e-6, 40.392e-6, 40.8e-6)
    assert abs(noise.pump_error_move(printed, 1.8, 250e-12)) < 1e-16


def test_a_source_that_rises_with_vdd_holds_fb_later():
    # (I_up - I_dn) w / I_dn goes from 0 to 1 % of 250 ps over 36 mV, so the FB delay moves by -69.4 ps/V
    printed = pump_currents(40e-6, 40e-6, 40.4e-6, 40e-6)
    assert noise.pump_error_move(printed, 1.8, 250e-12) == pytest.approx(-2.5e-12 / 0.036, rel=1e-9)
    printed = pump_currents(40.4e-6, 40e-6, 40e-6, 40e-6)
    assert noise.pump_error_move(printed, 1.8, 250e-12) == pytest.approx(2.5e-12 / 0.036, rel=1e-9)


def test_pump_currents_missing_or_of_the_wrong_sign_fail():
    printed = pump_currents(40e-6, 40e-6, 40.4e-6, 40e-6)
    del printed["current_high_sink"]
    with pytest.raises(noise.NoiseFailure):
        noise.pump_error_move(printed, 1.8, 250e-12)
    with pytest.raises(noise.NoiseFailure):
        noise.pump_error_move(pump_currents(40e-6, -40e-6, 40e-6, 40e-6), 1.8, 250e-12)


def test_figures_need_lock_points_and_a_reset_width(tmp_path):
    parameters = model.LoopParameters(
        f_ref=40e6, icp_up=40e-6, icp_dn=40e-6, r1=2e3, c1=4e-12, r2=2e3, c2=200e-12, opamp_gain=660.0,
        opamp_pole1_hz=77e3, opamp_pole2_hz=60e6, reset_width_s=0.0, tau_preset_s=1.8e-6, vdd=1.8,
        v_ref=0.9, v_low=0.846, v_mid=1.17, v_high=1.44, v_reg_max=1.55)
    with pytest.raises(ValueError):
        noise.figures(1.8, parameters, [], tmp_path)
    with pytest.raises(ValueError):
        noise.figures(1.8, parameters, [(18, 2, 1.13, 1.4e9)], tmp_path)


def stubbed_noise(monkeypatch, pump_calls):
    """noise.figures' simulations replaced by flat spectra: ring, V_REG and edge noise the same at every
    point, and pump current noise of 1e-22 A^2/Hz at every trim, recorded by trim."""
    flat = numpy.ones(len(noise.SWEEP_HZ))

    def lock_point_noise(vdd, parameters, place, folder):
        ring = {"density": 1e-12 * flat, "nodes": {}, "current": 1e-3, "frequency": place[0] * 40e6}
        return ring, {"opamp": 1e-18 * flat}, 1e-3 * flat.astype(complex)

    def pump_noise(vdd, duty, folder, trim=32):
        pump_calls.append(trim)
        return {"pump": 1e-22 * flat}

    edges = {name: 1e-26 for name in ("pfd", "divider", "shifter_rise", "shifter_fall", "driver_rise", "driver_fall")}
    monkeypatch.setattr(noise, "lock_point_noise", lock_point_noise)
    monkeypatch.setattr(noise, "pump_noise", pump_noise)
    monkeypatch.setattr(noise, "edge_noise", lambda *args: edges)
    monkeypatch.setattr(noise, "path_sensitivity", lambda *args: (1e-12, 1e-12))
    monkeypatch.setattr(noise, "feedback_sensitivity", lambda *args: {"divider": 1e-12, "pfd": 1e-12})
    monkeypatch.setattr(noise, "pump_sensitivity", lambda *args: 1e-12)
    monkeypatch.setattr(noise, "write_curves", lambda *args: None)
    monkeypatch.setattr(noise, "SOURCES", ("ring", "opamp", "pump", "pfd", "divider", "shifter", "driver"))


def test_figures_take_each_trims_current_and_pump_noise(monkeypatch, tmp_path):
    parameters = model.LoopParameters(
        f_ref=40e6, icp_up=40e-6, icp_dn=40e-6, r1=2e3, c1=4e-12, r2=2e3, c2=200e-12, opamp_gain=660.0,
        opamp_pole1_hz=77e3, opamp_pole2_hz=60e6, reset_width_s=250e-12, tau_preset_s=1.8e-6, vdd=1.8,
        v_ref=0.9, v_low=0.846, v_mid=1.17, v_high=1.44, v_reg_max=1.55)
    currents = {trim: (40e-6 * trim / 32, 40e-6 * trim / 32) for trim in range(16, 48)}
    points = [(14, 3, 1.13, 1.4e9, 30), (14, 3, 1.13, 1.4e9, 31), (14, 4, 1.2, 1.3e9, 34), (18, 2, 1.17, 1.4e9, 33)]
    calls = []
    stubbed_noise(monkeypatch, calls)
    result = noise.figures(1.8, parameters, points, tmp_path, currents)
    assert sorted(calls) == [30, 31, 33, 34]
    for name in ("n14", "n14_b3_t31", "n14_b4", "n18"):
        assert f"random_jitter_{name}_ps" in result

    # a larger pump current lowers the pump's share, as (2 pi N / I_CP)^2 says
    assert result["random_jitter_n14_b3_t31_ps"] != result["random_jitter_n14_ps"]
    low = noise.figures(1.8, parameters, [(14, 3, 1.13, 1.4e9, 16)], tmp_path, currents)
    high = noise.figures(1.8, parameters, [(14, 3, 1.13, 1.4e9, 47)], tmp_path, currents)
    assert high["jitter_pump_ps"] < low["jitter_pump_ps"]
    assert high["noise_worst_trim"] == 47

    # a trim without a measured current fails
    with pytest.raises(ValueError):
        noise.figures(1.8, parameters, [(14, 3, 1.13, 1.4e9, 30)], tmp_path, {32: (40e-6, 40e-6)})
