import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from pll import measure, model, rawfile, spice

START_HZ = 10e3
STOP_HZ = 20e6
SPOT_HZ = 1e6
SWEEP = "dec 20 1k 100meg"
SWEEP_HZ = numpy.logspace(3, 8, 101)
REGULATOR = "spice/regulator.spice"
RING_NODES = ("n1", "n2", "n3")
WORKERS = 2

KICKS = 36
KICK_SPACING = 3
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
SETTLING_CYCLES = 8
PERIOD_CYCLES = 14
STEPS_PER_CYCLE = 200
FROZEN_POINTS = 24

EDGE_REF_PERIODS = 2.6
EDGE_POINTS = 3
EDGE_DELAY_MAX = 1e-9
EDGE_WHITE_HZ = 1e9
PFD = "spice/pfd.spice"
DIVIDER = "spice/divider.spice"

RIPPLE_V = 20e-3
PATH_STEP = 0.01
PATH_CYCLES = 72
PATH_MEASURED = 20
RIPPLE_START_HZ = 100e3
RIPPLE_STOP_HZ = 10e6
RIPPLE_SPOT_HZ = 1e6
SUPPLY_PATHS = ("regulator", "shifter", "divider", "pfd", "pump", "driver")
FEEDBACK_CLOCK_START = 2e-9
FEEDBACK_AFTER = 1.5e-9
FEEDBACK_ALIGNED = 1e-9

SOURCES = ("ring", "opamp", "regulator", "vref", "filter", "pump", "iref", "pfd", "divider", "shifter", "driver")
SUPPLY_GROUPS = {"xbias": "vref", "xregulator.xamp": "opamp", "xregulator": "regulator", "xfilter": "filter",
                 "xpump": "pump"}
PUMP_GROUPS = {"xpump": "pump", "xbias": "iref"}
COMPONENTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
              ".rg", ".rs", "_1overf", "_thermal")

# each path starts at the node that triggers it; the coupling node xvco.x is held but is no path node
EDGE_PATHS = {
    "shifter": ("xvco.n3", "xvco.rout", "xvco.y", "clk"),
    "driver": ("clk", "xdriver.d1", "xdriver.d2", "xdriver.d3", "pad"),
    "divider": ("clk", "xdivider.prescale_first_b", "xdivider.prescale_first", "xdivider.count_clock_b",
                "xdivider.count_clock", "xdivider.count_first_b", "xdivider.count_first", "xdivider.feedback_b",
                "fb"),
    "pfd_ref": ("ref", "xpfd.up_qb", "xpfd.up_q", "xpfd.up_inverted", "xpfd.up_matched", "up"),
    "pfd_fb": ("fb", "xpfd.dn_qb", "xpfd.dn_q", "xpfd.dn_inverted", "xpfd.dn_matched", "dn"),
}
EDGE_FLOPS = ("xdivider.xprescale_first", "xdivider.xprescale_second", "xdivider.xprescale_third",
              "xdivider.xcount_first", "xdivider.xcount_second", "xpfd.xreference", "xpfd.xfeedback")
EDGE_HELD = (
    "ref", "clk", "fb", "pad", "up", "upb", "dn", "dnb", "vref", "iref", "ibuf",
    *(f"xvco.{node}" for node in ("n1", "n2", "n3", "d1", "d2", "rout", "x", "y")),
    *(f"xdriver.{node}" for node in ("d1", "d2", "d3")),
    *(f"xdivider.{node}" for node in (
        "prescale_first", "prescale_first_b", "prescale_second", "prescale_second_b", "prescale_third",
        "prescale_third_b", "prescale_next", "swallow", "swallow_two", "swallow_one", "count_clock_b", "count_clock",
        "count_first", "count_first_b", "count_second", "count_second_b", "count_next", "four_b", "feedback_b")),
    *(f"xpfd.{node}" for node in (
        "up_q", "up_qb", "dn_q", "dn_qb", "up_inverted", "up_matched", "upb_first", "upb_second", "dn_inverted",
        "dn_matched", "dnb_first", "dnb_second", "enable_b", "reset_early", "reset_late", "reset_n")),
    *(f"{flop}.{node}" for flop in EDGE_FLOPS for node in ("front", "middle")),
)


class NoiseFailure(RuntimeError):
    pass


# spectra and integration

def integrate_power_law(frequency, density, start=START_HZ, stop=STOP_HZ):
    """Integral of a one-sided density from start to stop, exact for a power law between points."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or density.shape != frequency.shape:
        raise ValueError("spectrum is missing or does not match its frequencies")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise ValueError("spectrum holds NaN or infinity")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("spectrum frequencies are not positive and increasing")
    if numpy.any(density <= 0):
        raise ValueError("spectrum holds a density that is not positive")
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or stop <= start:
        raise ValueError(f"{start:.4g} to {stop:.4g} Hz is not inside the spectrum's "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    inside = (frequency > start) & (frequency < stop)
    points = numpy.concatenate(([start], frequency[inside], [stop]))
    values = numpy.exp(numpy.interp(numpy.log(points), numpy.log(frequency), numpy.log(density)))
    slope = numpy.diff(numpy.log(values)) / numpy.diff(numpy.log(points))
    ratio = points[1:] / points[:-1]
    total = 0.0
    for f1, s1, a, r in zip(points[:-1], values[:-1], slope, ratio):
        if abs(a + 1) < 1e-9:
            total += s1 * f1 * math.log(r)
        else:
            total += s1 * f1 * (r ** (a + 1) - 1) / (a + 1)
    return total


def jitter_ps(frequency, phase_density, f_out, start=START_HZ, stop=STOP_HZ):
    """RMS jitter in ps of a one-sided phase density S_phi (rad^2/Hz) at the carrier f_out."""
    if not f_out > 0:
        raise ValueError(f"carrier {f_out} Hz is not positive")
    return math.sqrt(integrate_power_law(frequency, phase_density, start, stop)) / (2 * math.pi * f_out) * 1e12


def dbc_per_hz(phase_density):
    """Single-sideband L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * numpy.log10(numpy.asarray(phase_density, dtype=float) / 2)


# loop shaping

def shaped(frequency, loop_gain, kvco_hz_per_v, n, icp, *, vco=None, supply=None, pump=None):
    """Output phase densities of each kind of source with the loop closed.

    vco is free-running phase (rad^2/Hz), high-passed by 1/(1+T). supply is V_REG noise with the loop
    opened at the pump (V^2/Hz), through 2 pi K_VCO / s and 1/(1+T). pump is current into V_CP
    (A^2/Hz), through 2 pi N / I_CP and T/(1+T).
    """
    frequency = numpy.asarray(frequency, dtype=float)
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not numpy.all(numpy.isfinite(loop_gain)):
        raise ValueError("loop gain is missing or does not match its frequencies")
    error = numpy.abs(1 / (1 + loop_gain)) ** 2
    closed = numpy.abs(loop_gain / (1 + loop_gain)) ** 2
    result = {}
    gains = ((vco, error), (supply, (kvco_hz_per_v / frequency) ** 2 * error),
             (pump, (2 * math.pi * n / icp) ** 2 * closed))
    for sources, gain in gains:
        for name, density in (sources or {}).items():
            result[name] = result.get(name, 0) + numpy.asarray(density, dtype=float) * gain
    return result


# impulse sensitivity

def kick_times(period):
    """Start of each charge kick; the kicks walk through the cycle a KICKS-th of a period apart."""
    step = (KICK_SPACING + 1 / KICKS) * period
    return SETTLING_CYCLES * period + step * numpy.arange(KICKS)


def impulse_sensitivity(t, kicked, reference, kicks, charge, width=KICK_WIDTH):
    """Phase shift per unit charge (rad/C) of each kick, and the kick's place in the cycle (0 to 1)
    after the reference node's rising mid-level crossing.

    Each shift is read from the crossings of both directions in the window ending just before the
    next kick, against the unkicked copy that ran in the same transient.
    """
    t = numpy.asarray(t, dtype=float)
    kicked = numpy.asarray(kicked, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if t.ndim != 1 or len(t) < 100 or kicked.shape != t.shape or reference.shape != t.shape:
        raise ValueError("ISF record is missing or its vectors differ in length")
    if not (numpy.all(numpy.isfinite(kicked)) and numpy.all(numpy.isfinite(reference))) or numpy.any(numpy.diff(t) < 0):
        raise ValueError("ISF record is garbled")
    kicks = numpy.asarray(kicks, dtype=float)
    if len(kicks) < 4 or numpy.any(numpy.diff(kicks) <= 0):
        raise ValueError("kick times are missing or not increasing")
    if not charge:
        raise ValueError("kick charge is zero")
    late = t >= kicks[0] / 2
    level = (reference[late].max() + reference[late].min()) / 2
    rising = measure.crossings(t, reference, level)
    if len(rising) < 4:
        raise ValueError("the reference node does not oscillate")
    steady = rising[rising > kicks[0]]
    if len(steady) < 4:
        raise ValueError("the reference node does not oscillate through the kicks")
    period = float((steady[-1] - steady[0]) / (len(steady) - 1))
    spacing = numpy.diff(kicks).min()
    if spacing < 2 * period:
        raise ValueError(f"kicks {spacing * 1e9:.3f} ns apart leave no settled window at {period * 1e9:.3f} ns")
    if kicks[-1] + spacing > t[-1]:
        raise ValueError("the record ends before the last kick's window")

    def lag(start, stop):
        """Mean delay of the kicked node behind the reference inside [start, stop]."""
        delays = []
        for direction in (True, False):
            own = measure.crossings(t, kicked, level, direction)
            other = measure.crossings(t, reference, level, direction)
            other = other[(other > start) & (other < stop)]
            if len(own) == 0:
                break
            for edge in other:
                nearest = own[numpy.argmin(numpy.abs(own - edge))]
                if abs(nearest - edge) > period / 4:
                    raise ValueError(f"the kicked node slipped {abs(nearest - edge) * 1e12:.0f} ps from the reference")
                delays.append(nearest - edge)
        if len(delays) < 2:
            raise ValueError(f"fewer than two crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        return float(numpy.mean(delays))

    ends = numpy.concatenate((kicks, [kicks[-1] + spacing]))
    lags = numpy.array([lag(end - spacing + 1.4 * period, end - 0.05 * period) for end in ends])
    shifts = -2 * math.pi * numpy.diff(lags) / period

    centres = kicks + width / 2
    before = numpy.searchsorted(rising, centres) - 1
    if numpy.any(before < 0):
        raise ValueError("a kick comes before the first rising crossing")
    phases = ((centres - rising[before]) / period) % 1.0
    return {"phase": phases, "gamma": shifts / charge, "period": period, "level": level}


def periodic_interp(x, phases, values):
    """Linear interpolation of samples of a function of period 1."""
    order = numpy.argsort(phases)
    phases = numpy.asarray(phases, dtype=float)[order]
    values = numpy.asarray(values, dtype=float)[order]
    wrapped = numpy.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    extended = numpy.concatenate((values[-1:], values, values[:1]))
    return numpy.interp(numpy.asarray(x, dtype=float) % 1.0, wrapped, extended)


def isf_moments(phases, gamma):
    """Mean and rms of a sampled periodic function, by the trapezoid rule over one period."""
    grid = numpy.linspace(0, 1, 2049)[:-1]
    values = periodic_interp(grid, phases, gamma)
    return float(values.mean()), float(numpy.sqrt(numpy.mean(values ** 2)))


# device noise from ngspice

def device_spectra(vectors):
    """Output noise density (V^2/Hz) of each device and its flicker part, keyed by instance path."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseFailure("noise plot lacks frequency or onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names if not name.endswith(COMPONENTS)]
    if not totals:
        raise NoiseFailure("noise plot holds no device contributions")
    devices = {}
    for name in totals:
        flicker = vectors.get(name + ".1overf", vectors.get(name + "_1overf"))
        total = numpy.asarray(vectors[name], dtype=float) ** 2
        flicker = numpy.zeros_like(total) if flicker is None else numpy.asarray(flicker, dtype=float) ** 2
        path = name.split(".", 1)[1] if name.startswith("onoise.") else name.split("_", 1)[1]
        kind, _, rest = path.partition(".")
        path = rest if len(kind) == 1 and rest else path
        devices[path] = (total, numpy.minimum(flicker, total))
    summed = sum(total for total, _ in devices.values())
    reported = numpy.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if not numpy.all(numpy.isfinite(reported)) or numpy.any(reported <= 0):
        raise NoiseFailure("onoise_spectrum holds values that are not positive and finite")
    if numpy.max(numpy.abs(summed / reported - 1)) > 0.02:
        raise NoiseFailure("device contributions do not add up to onoise_spectrum")
    return devices


def grouped(devices, groups):
    """Sum the device densities by the longest matching instance prefix."""
    prefixes = sorted(groups, key=len, reverse=True)
    result = {}
    for path, (total, _) in devices.items():
        group = next((groups[prefix] for prefix in prefixes if path.startswith(prefix + ".")), None)
        if group is None:
            raise NoiseFailure(f"noise contribution from {path} belongs to no source")
        result[group] = result.get(group, 0) + total
    return result


def on_grid(frequency, vectors, grid=SWEEP_HZ):
    frequency = numpy.asarray(frequency, dtype=float)
    if len(frequency) != len(grid) or numpy.max(numpy.abs(frequency / grid - 1)) > 1e-6:
        raise NoiseFailure("noise sweep does not match the analysis frequencies")
    return vectors


# ring

def bands(band):
    return [(band >> bit) & 1 for bit in range(3)]


def period_deck(vdd, band, v_reg, period):
    """The oscillator cell alone, long enough to settle and time a few cycles."""
    step = period / (STEPS_PER_CYCLE / 2)
    lines = [f"vdd vdd 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))]
    lines += [f"vsup sup 0 {v_reg:.6g}",
              "rsup sup vreg 1",
              "xvco vdd vreg 0 vdd b0 b1 b2 clk vco",
              ".ic v(xvco.n1)=0",
              ".options klu",
              f".tran {step:.4e} {PERIOD_CYCLES * period:.6e} 0 {step:.4e}",
              ".save v(xvco.n1)"]
    return "\n".join(lines) + "\n"


def ring_period(vdd, band, v_reg, estimate, folder, tag):
    """Period of the free-running ring, from the rising crossings of its second half."""
    vectors = spice.run(f"noise_period_{tag}", period_deck(vdd, band, v_reg, estimate), folder)
    t, node = vectors["time"], vectors["v(xvco.n1)"]
    late = t > t[-1] / 2
    rising = measure.crossings(t, node, (node[late].max() + node[late].min()) / 2)
    rising = rising[rising > t[-1] / 2]
    if len(rising) < 3:
        raise NoiseFailure(f"the ring at band {band} and {v_reg:.3f} V does not oscillate")
    return float((rising[-1] - rising[0]) / (len(rising) - 1))


def isf_deck(vdd, band, v_reg, period):
    """A kicked oscillator cell and its unkicked copy on the same V_REG. The kicks take the ring nodes in
    turn, so each node gets every third kick and a third of the phases of the cycle."""
    kicks = kick_times(period)
    lines = [f"vdd vdd 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))]
    for copy in ("kicked", "reference"):
        lines += [f"vsup_{copy} sup_{copy} 0 {v_reg:.6g}",
                  f"rsup_{copy} sup_{copy} vreg_{copy} 1",
                  f"xvco_{copy} vdd vreg_{copy} 0 vdd b0 b1 b2 clk_{copy} vco"]
    lines += [""]
    for place, node in enumerate(RING_NODES):
        points = ["0", "0"]
        for start in kicks[place::len(RING_NODES)]:
            points += [f"{start:.6e}", "0", f"{start + KICK_WIDTH / 2:.6e}",
                       f"{2 * KICK_CHARGE / KICK_WIDTH:.6e}", f"{start + KICK_WIDTH:.6e}", "0"]
        lines.append(f"ikick_{node} 0 xvco_kicked.{node} pwl({' '.join(points)})")
    stop = kicks[-1] + (KICK_SPACING + 1.5) * period
    step = period / STEPS_PER_CYCLE
    lines += [
        "* n1 starts low so that neither ring can rest at its metastable dc point",
        ".ic v(xvco_kicked.n1)=0 v(xvco_reference.n1)=0",
        ".options klu",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".save v(xvco_kicked.n1) " + " ".join(f"v(xvco_reference.{node})" for node in RING_NODES)
        + " i(vsup_reference)",
    ]
    return "\n".join(lines) + "\n", kicks


def frozen_deck(vdd, band, v_reg, points, frequency, name):
    """The ring with its three nodes held at each point of the cycle. For every node, a .noise of the
    current into it and an .ac of its admittance at the oscillation frequency are written to
    name_pK_NODE.raw."""
    lines = [f"vdd vdd 0 {vdd}", f"vreg vreg 0 {v_reg:.6g}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))]
    lines += ["xvco vdd vreg 0 vdd b0 b1 b2 clk vco", "vnoise probe 0 dc 0 ac 1"]
    for place, node in enumerate(RING_NODES):
        lines += [f"vhold_{node} held_{node} 0 dc {points[0][place]:.6g} ac 0",
                  f"vsense_{node} xvco.{node} held_{node} 0",
                  f"hsense_{node} sense_{node} 0 vsense_{node} 1"]
    # every plot is destroyed once written, because ngspice slows with each plot it keeps
    lines += ["", ".control", "set filetype=binary", "set appendwrite"]
    analyses = 0
    for index, voltages in enumerate(points):
        lines += [f"alter vhold_{node} dc = {voltage:.6g}" for node, voltage in zip(RING_NODES, voltages)]
        for node in RING_NODES:
            raw = f"{name}_p{index}_{node}.raw"
            lines += [
                *(["destroy all"] if analyses else []),
                f"noise v(sense_{node}) vnoise {SWEEP} 1",
                "setplot noise1",
                f"write {raw}",
                f"alter vhold_{node} acmag = 1",
                f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                f"write {raw} v(sense_{node})",
                f"alter vhold_{node} acmag = 0",
            ]
            analyses += 1
    lines += [f"write {name}.raw", ".endc"]
    return "\n".join(lines) + "\n"


def node_noise(plots, frequency, sense="sense"):
    """Per point and device: flicker density on the sweep (A^2/Hz) and white density at the
    oscillation frequency, plus n1's capacitance at that frequency (F)."""
    flicker, white, capacitance = [], [], []
    names = None
    for spectrum, ac in plots:
        devices = device_spectra(spectrum)
        on_grid(spectrum["frequency"], devices)
        if names is None:
            names = sorted(devices)
        elif sorted(devices) != names:
            raise NoiseFailure("frozen points report different devices")
        flicker.append([devices[name][1] for name in names])
        level = []
        for name in names:
            total, flick = devices[name]
            high = numpy.exp(numpy.interp(math.log(frequency), numpy.log(SWEEP_HZ),
                                           numpy.log(numpy.maximum(total, 1e-300))))
            level.append(max(high - flick[-1] * SWEEP_HZ[-1] / frequency, 0.0))
        white.append(level)
        admittance = numpy.asarray(ac.get(f"v({sense})", []), dtype=complex)
        if admittance.shape != (1,) or not numpy.isfinite(admittance[0]):
            raise NoiseFailure(f"ac plot of a frozen point lacks v({sense})")
        capacitance.append(abs(admittance[0].imag) / (2 * math.pi * frequency))
    return numpy.array(flicker), numpy.array(white), float(numpy.mean(capacitance)), names


def ring_phase_density(gamma_points, flicker, white, frequency=SWEEP_HZ):
    """Free-running phase density (rad^2/Hz) from one ring node's ISF at the frozen points (rad/C) and
    the noise of the devices into that node.

    White noise folds with the mean of Gamma^2 S; flicker rises with the square of the mean of
    Gamma sqrt(S), taken device by device because the devices' noise is uncorrelated.
    """
    gamma_points = numpy.asarray(gamma_points, dtype=float)
    flicker = numpy.asarray(flicker, dtype=float)
    white = numpy.asarray(white, dtype=float)
    if flicker.ndim != 3 or flicker.shape[0] != len(gamma_points) or white.shape != flicker.shape[:2]:
        raise ValueError("ISF points and device densities do not match")
    omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
    white_part = numpy.sum(numpy.mean(gamma_points[:, None] ** 2 * white, axis=0))
    flicker_part = numpy.sum(numpy.mean(gamma_points[:, None, None] * numpy.sqrt(flicker), axis=0) ** 2, axis=0)
    return (white_part + flicker_part) / omega ** 2


def ring_noise(vdd, band, v_reg, f_out, folder, tag):
    """ISF transient and frozen-point .noise of the ring at one lock point, node by node."""
    period = ring_period(vdd, band, v_reg, 1 / f_out, folder, tag)
    deck, kicks = isf_deck(vdd, band, v_reg, period)
    vectors = spice.run(f"noise_isf_{tag}", deck, folder)
    t = vectors["time"]
    if t[-1] < kicks[-1] + KICK_SPACING * period:
        raise NoiseFailure("the ISF transient ended early")
    reference = vectors["v(xvco_reference.n1)"]
    first = impulse_sensitivity(t, vectors["v(xvco_kicked.n1)"], reference, kicks, KICK_CHARGE)
    isfs = {node: {"phase": first["phase"][place::len(RING_NODES)], "gamma": first["gamma"][place::len(RING_NODES)]}
            for place, node in enumerate(RING_NODES)}

    # one cycle of the reference copy, from its last complete rising crossing of n1
    rising = measure.crossings(t, reference, first["level"])
    start = rising[rising < t[-1] - 1.1 * first["period"]][-1]
    phases = numpy.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = start + phases * first["period"]
    held = [numpy.interp(times, t, vectors[f"v(xvco_reference.{node})"]) for node in RING_NODES]
    points = list(zip(*held))
    late = t > kicks[0]
    current = -measure.mean_difference(t, vectors["i(vsup_reference)"], 0.0, t[-1] - 20 * first["period"], t[-1])

    frequency = 1 / first["period"]
    name = f"noise_ring_{tag}"
    raws = {node: [run_folder(folder) / f"{name}_p{index}_{node}.raw" for index in range(FROZEN_POINTS)]
            for node in RING_NODES}
    for raw in sum(raws.values(), []):
        raw.unlink(missing_ok=True)
    spice.run(name, frozen_deck(vdd, band, v_reg, points, frequency, name), folder)

    density = numpy.zeros(len(SWEEP_HZ))
    nodes = {}
    for node in RING_NODES:
        plots = [(rawfile.read(raw, 0), rawfile.read(raw, 1)) for raw in raws[node]]
        flicker, white, capacitance, _ = node_noise(plots, frequency, f"sense_{node}")
        isf = isfs[node]
        gamma_points = periodic_interp(phases, isf["phase"], isf["gamma"])
        own = ring_phase_density(gamma_points, flicker, white)
        density = density + own
        voltage = vectors[f"v(xvco_reference.{node})"][late]
        charge = capacitance * float(voltage.max() - voltage.min())
        mean, rms = isf_moments(isf["phase"], isf["gamma"])
        nodes[node] = {"density": own, "gamma_dc": mean * charge, "gamma_rms": rms * charge, "q_max": charge,
                       "isf": isf}
    return {"density": density, "frequency": frequency, "current": current, "nodes": nodes}


# regulator, bias, filter and pump

def supply_deck(vdd, v_reg, current, conductance, raw, trim=spice.TRIM_NOMINAL):
    """Bias, pump (off), regulator and filter with the ring as its large-signal current and small-signal
    conductance. A servo through 1 MH holds V_REG at the lock point at dc and is open at the sweep.
    The .noise of V_REG is followed by V_REG/VDD from an .ac, in the same raw file."""
    return "\n".join([
        f"vdd vdd 0 dc {vdd} ac 1",
        f"ven en 0 {vdd}",
        "vfast fast 0 0",
        "vcal cal 0 0",
        "vp0 p0 0 0",
        "vp1 p1 0 0",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        *spice.trim_lines(trim, vdd),
        "xbias vdd 0 en fast vref iref ibuf bias",
        "xpump vdd 0 dn dnb up upb iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump",
        "xregulator vdd 0 vref vcp vreg cal p0 p1 vdd regulator",
        "xfilter vcp vreg 0 loop_filter",
        "cwvreg vreg 0 1p $ wire estimate of pll_core",
        f"gring vreg 0 cur='{current:.6g} + {conductance:.6g} * (v(vreg) - {v_reg:.6g})'",
        f"bservo servo 0 v = v(vref) + v(vreg) - {v_reg:.6g}",
        "lservo servo vcp 1meg",
        "vnoise probe 0 dc 0 ac 1",
        "",
        ".control",
        "set filetype=binary",
        "op",
        "let vreg_held = v(vreg)",
        "print vreg_held",
        f"noise v(vreg) vnoise {SWEEP} 1",
        "setplot noise1",
        "set appendwrite",
        f"write {raw}",
        f"ac {SWEEP}",
        f"write {raw} v(vreg) v(vdd)",
        ".endc",
    ]) + "\n"


def pump_deck(vdd, raw, trim=spice.TRIM_NOMINAL):
    """Bias and pump with UP and DN both on, V_CP held at V_REF; the output is the current into V_CP."""
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vfast fast 0 0",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        *spice.trim_lines(trim, vdd),
        "xbias vdd 0 en fast vref iref ibuf bias",
        "xpump vdd 0 up upb dn dnb iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump",
        "ehold held 0 vref 0 1",
        "vsense vcp held 0",
        "hsense sense 0 vsense 1",
        "vnoise probe 0 dc 0 ac 1",
        "",
        ".control",
        "set filetype=binary",
        f"noise v(sense) vnoise {SWEEP} 1",
        "setplot noise1",
        f"write {raw}",
        ".endc",
    ]) + "\n"


def supply_noise(vdd, v_reg, current, conductance, folder, tag):
    name = f"noise_supply_{tag}"
    raw = run_folder(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    output = spice.run_text(name, supply_deck(vdd, v_reg, current, conductance, raw.name), folder,
                            includes=[REGULATOR])
    held = spice.printed(output).get("vreg_held")
    if held is None or abs(held - v_reg) > 0.01:
        raise NoiseFailure(f"the supply noise bench holds V_REG at {held} V, not {v_reg:.4f} V")
    vectors = rawfile.read(raw, 0)
    devices = on_grid(vectors["frequency"], device_spectra(vectors))
    ac = rawfile.read(raw, 1)
    on_grid(ac["frequency"], ac)
    rejection = numpy.asarray(ac["v(vreg)"], dtype=complex) / numpy.asarray(ac["v(vdd)"], dtype=complex)
    if not numpy.all(numpy.isfinite(rejection)):
        raise NoiseFailure("V_REG/VDD holds NaN or infinity")
    return grouped(devices, SUPPLY_GROUPS), rejection


def pump_noise(vdd, duty, folder, trim=spice.TRIM_NOMINAL):
    """Current noise into V_CP while both sources are on at trim T, weighted by their share of the period:
    the white part by the duty and the flicker part by its square, which is what reaches baseband."""
    raw = run_folder(folder) / "noise_pump.raw"
    raw.unlink(missing_ok=True)
    spice.run_text("noise_pump", pump_deck(vdd, raw.name, trim), folder)
    vectors = rawfile.read(raw)
    devices = on_grid(vectors["frequency"], device_spectra(vectors))
    weighted = {path: (duty * (total - flick) + duty ** 2 * flick, flick) for path, (total, flick) in devices.items()}
    return grouped(weighted, PUMP_GROUPS)


# digital edges

def edge_deck(vdd, band, v_reg, n, f_ref, trim=spice.TRIM_NOMINAL):
    """The oscillator cell at a lock point driving the divider at N and the pad driver, and the divider
    driving the PFD against REF, with the pump and bias behind the PFD, loaded as in pll_core."""
    divide = [(n >> bit) & 1 for bit in range(5)]
    period = 1 / f_ref
    step = period / n / STEPS_PER_CYCLE
    lines = [
        "* the supplies ramp from zero, because the divider's flops leave the operating point unsolvable",
        f"vdd vdd 0 pwl(0 0 1n {vdd})",
        f"vsup sup 0 pwl(0 0 1n {v_reg:.6g})",
        "rsup sup vreg 1",
        *(f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))),
        *(f"vn{bit} n{bit} 0 {vdd if level else 0}" for bit, level in enumerate(divide)),
        f"ven en 0 {vdd}",
        "vfast fast 0 0",
        f"vref_clock ref_source 0 pulse(0 {vdd} {period / 2:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref ref_source ref 50",
        "ikick 0 xvco.n1 pulse(0 300u 1.5n 50p 50p 200p 1)",
        *edge_circuit(vdd, trim),
        ".options method=trap klu rshunt=1e12",
        f".tran {step:.4e} {EDGE_REF_PERIODS * period:.6e} 0 {step:.4e}",
        ".save " + " ".join(f"v({node})" for node in EDGE_HELD),
    ]
    return "\n".join(lines) + "\n"


def edge_circuit(vdd, trim, bias=True):
    return [
        *spice.trim_lines(trim, vdd),
        "xvco vdd vreg 0 vdd b0 b1 b2 clk vco",
        "xdivider vdd 0 clk n0 n1 n2 n3 n4 fb divider",
        "xdriver vdd 0 clk pad driver",
        "cpad pad 0 1p",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        *(["xbias vdd 0 en fast vref iref ibuf bias"] if bias else []),
        "xpump vdd 0 dn dnb up upb iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump",
        "ehold vcp 0 vref 0 1",
        "cwclk clk 0 10f $ wire estimate of pll_core",
        "cwfb fb 0 6f $ wire estimate of pll_core",
        "cwout pad 0 10f $ wire estimate of pll_core",
        *(f"cw{node} {node} 0 6f $ wire estimate of pll_core" for node in ("up", "upb", "dn", "dnb")),
    ]


def edge_chain(t, vectors, path, rising, stop):
    """Crossing time, slope and window start of each node of a path, walked back from the last node's
    last crossing in the given direction before stop."""
    crossings = []
    bound = stop
    for index, node in enumerate(reversed(path)):
        values = numpy.asarray(vectors[f"v({node})"], dtype=float)
        late = t > t[-1] / 2
        level = (values[late].max() + values[late].min()) / 2
        if values[late].max() - values[late].min() < 0.2:
            raise NoiseFailure(f"{node} does not switch")
        directions = [rising] if index == 0 else [True, False]
        found = [time for direction in directions
                 for time in measure.crossings(t, values, level, direction) if time < bound]
        if not found:
            raise NoiseFailure(f"{node} does not cross {level:.3f} V before {bound * 1e9:.3f} ns")
        time = max(found)
        if index and bound - time > EDGE_DELAY_MAX:
            raise NoiseFailure(f"{node} leads {path[-index]} by {(bound - time) * 1e12:.0f} ps")
        at = numpy.searchsorted(t, time)
        slope = (values[at] - values[at - 1]) / (t[at] - t[at - 1])
        swing = values[late].max() - values[late].min()
        crossings.append({"node": node, "time": float(time), "slope": float(slope), "swing": float(swing)})
        bound = time
    crossings.reverse()
    chain = []
    for previous, current in zip(crossings[:-1], crossings[1:]):
        ramp = current["swing"] / abs(current["slope"])
        current["start"] = min(previous["time"], current["time"] - ramp / 2)
        chain.append(current)
    return chain


def edge_chains(t, vectors, n, f_ref):
    """Every measured edge: the shifter and driver on both edges, the divider and PFD on rising ones."""
    stop = t[-1] - EDGE_DELAY_MAX
    feedback = measure.crossings(t, vectors["v(fb)"], vectors["v(fb)"].max() / 2)
    clock = measure.crossings(t, vectors["v(clk)"], vectors["v(clk)"].max() / 2)
    if not numpy.any(feedback > t[-1] / 2) or len(clock) < 2 * n:
        raise NoiseFailure("the divider gives no feedback edge in the second half of the edge transient")
    clock_period = float(numpy.median(numpy.diff(clock)))
    if len(feedback) >= 2 and abs(numpy.diff(feedback)[-1] / (n * clock_period) - 1) > 0.02:
        raise NoiseFailure(f"the divider does not divide by {n}")
    chains = {}
    for stage in ("shifter", "driver"):
        for rising in (True, False):
            chains[(stage, rising)] = edge_chain(t, vectors, EDGE_PATHS[stage], rising, stop)
    for stage in ("divider", "pfd_ref", "pfd_fb"):
        chains[(stage, True)] = edge_chain(t, vectors, EDGE_PATHS[stage], True, stop)
    return chains


def frozen_edge_deck(vdd, band, v_reg, n, states, senses, name, trim=spice.TRIM_NOMINAL):
    """The edge circuit with every held node at its transient voltage at each frozen state; for each
    (state, node) in senses a .noise of the current into the node at EDGE_WHITE_HZ, and after the last
    state of a node an .ac of its admittance, in name_eK.raw for the K-th node."""
    divide = [(n >> bit) & 1 for bit in range(5)]
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vsup sup 0 {v_reg:.6g}",
        "rsup sup vreg 1",
        *(f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))),
        *(f"vn{bit} n{bit} 0 {vdd if level else 0}" for bit, level in enumerate(divide)),
        f"ven en 0 {vdd}",
        "vfast fast 0 0",
        "vnoise probe 0 dc 0 ac 1",
        "* the bias block is left out and its outputs are held, because its start-up makes every operating",
        "* point of this deck need gmin stepping",
        *edge_circuit(vdd, trim, bias=False),
    ]
    for index, node in enumerate(EDGE_HELD):
        lines += [f"vhold{index} held{index} 0 dc {states[0][index]:.6g} ac 0",
                  f"vsense{index} {node} held{index} 0",
                  f"hsense{index} sense{index} 0 vsense{index} 1"]
    # a .noise at a single frequency makes no integrated plot, so the spectrum stays the current plot, and
    # every plot is destroyed once written, because ngspice slows with each plot it keeps
    lines += ["", ".control", "set filetype=binary", "set appendwrite"]
    for number, (node, frozen) in enumerate(senses):
        index = EDGE_HELD.index(node)
        raw = f"{name}_e{number}.raw"
        if number:
            lines.append("destroy all")
        for state in frozen:
            lines += [f"alter vhold{place} dc = {voltage:.6g}" for place, voltage in enumerate(states[state])]
            lines += [f"noise v(sense{index}) vnoise lin 1 {EDGE_WHITE_HZ:.6g} {EDGE_WHITE_HZ:.6g} 1",
                      f"write {raw}"]
        lines += [f"alter vhold{index} acmag = 1",
                  f"ac lin 1 {EDGE_WHITE_HZ:.6g} {EDGE_WHITE_HZ:.6g}",
                  f"write {raw} v(sense{index})",
                  f"alter vhold{index} acmag = 0"]
    lines += [f"write {name}.raw", ".endc"]
    return "\n".join(lines) + "\n"


def white_current(vectors):
    """White part (A^2/Hz) of the current noise into a held node at the single frequency of the plot."""
    devices = device_spectra(vectors)
    white = sum(total - flicker for total, flicker in devices.values())
    white = numpy.asarray(white, dtype=float)
    if white.shape != (1,) or not white[0] > 0:
        raise NoiseFailure("a frozen edge gives no white noise")
    return float(white[0])


def node_capacitance(vectors, sense, frequency=EDGE_WHITE_HZ):
    admittance = numpy.asarray(vectors.get(f"v({sense})", []), dtype=complex)
    if admittance.shape != (1,) or not numpy.isfinite(admittance[0]) or admittance[0].imag == 0:
        raise NoiseFailure(f"ac plot of a frozen edge lacks v({sense})")
    return abs(admittance[0].imag) / (2 * math.pi * frequency)


def edge_variance(times, white, capacitance, slope):
    """Timing variance (s^2) of one node's crossing: the white current noise (one-sided, A^2/Hz) at the
    given times, integrated from the window start to the crossing and divided by the charging current
    C dV/dt at the crossing."""
    times = numpy.asarray(times, dtype=float)
    white = numpy.asarray(white, dtype=float)
    if times.ndim != 1 or len(times) < 2 or white.shape != times.shape or numpy.any(numpy.diff(times) < 0):
        raise ValueError("edge window and noise densities do not match")
    if not (numpy.all(numpy.isfinite(white)) and numpy.all(white >= 0)):
        raise ValueError("edge noise density is negative or not finite")
    current = capacitance * slope
    if not (math.isfinite(current) and current != 0):
        raise ValueError(f"charging current {current} A of an edge is not usable")
    charge = numpy.sum((white[1:] + white[:-1]) / 2 * numpy.diff(times)) / 2
    return float(charge / current ** 2)


def edge_noise(vdd, band, v_reg, n, f_ref, folder, tag):
    """Timing variance (s^2) of each stage's edge at one lock point: rise and fall for the shifter and
    driver, the CLK to FB edge for the divider, and REF to UP with FB to DN for the PFD."""
    vectors = spice.run(f"noise_edges_{tag}", edge_deck(vdd, band, v_reg, n, f_ref), folder,
                        includes=[PFD, DIVIDER])
    t = numpy.asarray(vectors["time"], dtype=float)
    if t[-1] < EDGE_REF_PERIODS / f_ref * 0.999:
        raise NoiseFailure("the edge transient ended early")
    chains = edge_chains(t, vectors, n, f_ref)

    states, senses, owners = [], [], []
    for key, chain in chains.items():
        for crossing in chain:
            times = numpy.linspace(crossing["start"], crossing["time"], EDGE_POINTS)
            first = len(states)
            states += [[float(numpy.interp(time, t, vectors[f"v({node})"])) for node in EDGE_HELD] for time in times]
            senses.append((crossing["node"], list(range(first, len(states)))))
            owners.append((key, crossing, times))

    name = f"noise_edges_frozen_{tag}"
    raws = [run_folder(folder) / f"{name}_e{number}.raw" for number in range(len(senses))]
    for raw in raws:
        raw.unlink(missing_ok=True)
    spice.run(name, frozen_edge_deck(vdd, band, v_reg, n, states, senses, name), folder, includes=[PFD, DIVIDER])

    variances = {key: 0.0 for key in chains}
    for raw, (key, crossing, times) in zip(raws, owners):
        white = [white_current(rawfile.read(raw, point)) for point in range(EDGE_POINTS)]
        sense = f"sense{EDGE_HELD.index(crossing['node'])}"
        capacitance = node_capacitance(rawfile.read(raw, EDGE_POINTS), sense)
        variances[key] += edge_variance(times, white, capacitance, crossing["slope"])
    return {
        "shifter_rise": variances[("shifter", True)], "shifter_fall": variances[("shifter", False)],
        "driver_rise": variances[("driver", True)], "driver_fall": variances[("driver", False)],
        "divider": variances[("divider", True)],
        "pfd": variances[("pfd_ref", True)] + variances[("pfd_fb", True)],
    }


def edge_densities(frequency, loop_gain, n, f_ref, variances):
    """Output phase densities (rad^2/Hz) of the edge jitter of each stage, white from edge to edge.

    The PFD and divider act once a reference period and reach the output through N T/(1+T). The driver
    adds both its edges straight to the output. The shifter does the same and also feeds the divider,
    so its rising edge is taken again as an edge inside the loop.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not numpy.all(numpy.isfinite(loop_gain)):
        raise ValueError("loop gain is missing or does not match its frequencies")
    missing = {"pfd", "divider", "shifter_rise", "shifter_fall", "driver_rise", "driver_fall"} - set(variances)
    if missing:
        raise ValueError(f"no edge variance for {', '.join(sorted(missing))}")
    if any(not (math.isfinite(value) and value >= 0) for value in variances.values()):
        raise ValueError("an edge variance is negative or not finite")
    f_out = n * f_ref
    omega = 2 * math.pi * f_out
    closed = numpy.abs(loop_gain / (1 + loop_gain)) ** 2
    inside = omega ** 2 * 2 / f_ref * closed
    straight = numpy.full(len(frequency), omega ** 2 / f_out)
    return {
        "pfd": variances["pfd"] * inside,
        "divider": variances["divider"] * inside,
        "shifter": (variances["shifter_rise"] + variances["shifter_fall"]) / 2 * straight
                   + variances["shifter_rise"] * inside,
        "driver": (variances["driver_rise"] + variances["driver_fall"]) / 2 * straight,
    }


# supply ripple

def output_path_deck(vdd, band, v_reg, period):
    """Two oscillator cells on the same V_REG, one on VDD a step low and one a step high. Each level
    shifter drives its pad driver into 1 pF and two toggling flops, which stand for the prescaler's
    clock load."""
    lines = [f"vdd vdd 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))]
    saved = []
    for name, level in (("low", vdd * (1 - PATH_STEP)), ("high", vdd * (1 + PATH_STEP))):
        lines += [
            f"vsup_{name} sup_{name} 0 {v_reg:.6g}",
            f"rsup_{name} sup_{name} vreg_{name} 1",
            f"vdd_{name} vdd_{name} 0 {level:.6g}",
            f"xvco_{name} vdd_{name} vreg_{name} 0 vdd_{name} b0 b1 b2 clk_{name} vco",
            f"xdriver_{name} vdd_{name} 0 clk_{name} pad_{name} driver",
            f"cpad_{name} pad_{name} 0 1p",
            *(f"xflop{index}_{name} vdd_{name} 0 clk_{name} qb{index}_{name} q{index}_{name} qb{index}_{name} "
              f"vdd_{name} tspc_dff" for index in (1, 2)),
        ]
        saved += [f"v(xvco_{name}.rout)", f"v(clk_{name})", f"v(pad_{name})"]
    step = period / (STEPS_PER_CYCLE / 2)
    lines += [".ic v(xvco_low.n1)=0 v(xvco_high.n1)=0", ".options klu",
              f".tran {step:.4e} {PATH_CYCLES * period:.6e} 0 {step:.4e}",
              ".save " + " ".join(saved)]
    return "\n".join(lines) + "\n"


def edge_delay(t, early, late, level_early, level_late, start):
    """Mean time of late's rising crossings after early's nearest ones, from start on."""
    first = measure.crossings(t, early, level_early)
    second = measure.crossings(t, late, level_late)
    first = first[first >= start]
    if len(first) < 4 or len(second) < 4:
        raise NoiseFailure("the output path does not toggle in the measured window")
    delays = []
    for edge in first:
        nearest = second[numpy.argmin(numpy.abs(second - edge))]
        delays.append(nearest - edge)
    delays = numpy.array(delays)
    if numpy.ptp(delays) > 0.1 * numpy.median(numpy.diff(first)):
        raise NoiseFailure("the output path does not follow the ring edge for edge")
    return float(delays.mean())


def path_sensitivity(vdd, band, v_reg, period, folder, tag):
    """Delay of the level shifter and of the driver per volt of VDD (s/V)."""
    vectors = spice.run(f"noise_path_{tag}", output_path_deck(vdd, band, v_reg, period), folder)
    t = vectors["time"]
    if t[-1] < PATH_CYCLES * period * 0.999:
        raise NoiseFailure("the output path transient ended early")
    start = t[-1] - PATH_MEASURED * period
    delays = {}
    for name, level in (("low", vdd * (1 - PATH_STEP)), ("high", vdd * (1 + PATH_STEP))):
        ring = vectors[f"v(xvco_{name}.rout)"]
        delays[name] = [edge_delay(t, ring, vectors[f"v({node}_{name})"], v_reg / 2, level / 2, start)
                        for node in ("clk", "pad")]
    step = 2 * PATH_STEP * vdd
    shifter = (delays["high"][0] - delays["low"][0]) / step
    total = (delays["high"][1] - delays["low"][1]) / step
    return shifter, total - shifter


def feedback_path_deck(vdd, v_ref, n, f_ref, ref_delay, stop, placing=False, trim=spice.TRIM_NOMINAL):
    """Two copies of the divider, PFD, pump and bias, one on VDD a step low and one a step high, each
    divider clocked at N times f_ref by a source that swings to its own VDD. REF, common to both, swings
    to the nominal VDD as in the loop deck, and V_CP is held at V_REF. For placing, one divider alone
    on the nominal VDD and no REF."""
    divide = [(n >> bit) & 1 for bit in range(5)]
    period = 1 / f_ref
    clock = period / n
    lines = [] if placing else [
        f"vref_clock ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref ref_source ref 50",
        "vfast fast 0 0",
        f"vhold held 0 {v_ref:.6g}",
    ]
    saved = [] if placing else ["v(ref)"]
    copies = (("nominal", vdd),) if placing else (("low", vdd * (1 - PATH_STEP)), ("high", vdd * (1 + PATH_STEP)))
    for name, level in copies:
        lines += [
            "* the supply ramps from zero, because the divider's flops leave the operating point unsolvable",
            f"vdd_{name} vdd_{name} 0 pwl(0 0 1n {level:.6g})",
            f"vclk_{name} clk_{name} 0 pulse(0 {level:.6g} {FEEDBACK_CLOCK_START:.3e} 50p 50p "
            f"{clock / 2 - 50e-12:.6e} {clock:.6e})",
            *(f"vn{bit}_{name} n{bit}_{name} 0 {level if bit_level else 0:.6g}" for bit, bit_level in enumerate(divide)),
            f"xdivider_{name} vdd_{name} 0 clk_{name} n0_{name} n1_{name} n2_{name} n3_{name} n4_{name} fb_{name} divider",
            f"cwclk_{name} clk_{name} 0 10f $ wire estimate of pll_core",
            f"cwfb_{name} fb_{name} 0 6f $ wire estimate of pll_core",
        ]
        saved.append(f"v(fb_{name})")
        if placing:
            continue
        lines += [
            f"xpfd_{name} vdd_{name} 0 ref fb_{name} vdd_{name} up_{name} upb_{name} dn_{name} dnb_{name} pfd",
            f"xbias_{name} vdd_{name} 0 vdd_{name} fast vref_{name} iref_{name} ibuf_{name} bias",
            *spice.trim_lines(trim, f"{level:.6g}", f"trim{{bit}}_{name}"),
            f"xpump_{name} vdd_{name} 0 dn_{name} dnb_{name} up_{name} upb_{name} iref_{name} ibuf_{name} held held "
            f"trim0_{name} trim1_{name} trim2_{name} trim3_{name} trim4_{name} pump",
            *(f"cw{node}_{name} {node}_{name} 0 6f $ wire estimate of pll_core" for node in ("up", "upb", "dn", "dnb")),
        ]
        saved += [f"v(up_{name})", f"v(dn_{name})"]
    step = clock / (STEPS_PER_CYCLE / 2)
    lines += [".options method=trap klu rshunt=1e12",
              f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              ".save " + " ".join(saved)]
    return "\n".join(lines) + "\n"


def rising_near(t, values, level, time, span):
    edges = measure.crossings(t, values, level)
    edges = edges[numpy.abs(edges - time) < span]
    if len(edges) != 1:
        raise NoiseFailure(f"{len(edges)} rising edges where one was expected in the feedback path")
    return float(edges[0])


def feedback_sensitivity(vdd, v_ref, n, f_ref, folder, tag):
    """Delay of FB behind REF per volt of VDD (s/V) through the divider, and through the PFD's two
    paths as the difference of its FB-to-DN and REF-to-UP delays.

    A run of the divider alone finds its first FB edge, and the second run puts REF's edges on it, so
    that UP and DN carry only the reset width, as in lock. The comparison one period later is measured."""
    period = 1 / f_ref
    placing = spice.run(f"noise_feedback_{tag}_place",
                        feedback_path_deck(vdd, v_ref, n, f_ref, 0.0, FEEDBACK_CLOCK_START + 1.2 * period,
                                           placing=True), folder, includes=[DIVIDER])
    t = placing["time"]
    edges = measure.crossings(t, placing["v(fb_nominal)"], vdd / 2)
    edges = edges[edges > FEEDBACK_CLOCK_START + 1e-9]
    if not len(edges):
        raise NoiseFailure("the divider gives no feedback edge in the placing run")
    first = float(edges[0])

    # REF's source crosses VDD/2 halfway up its 100 ps edge
    measured = first + period
    stop = measured + FEEDBACK_AFTER
    vectors = spice.run(f"noise_feedback_{tag}", feedback_path_deck(vdd, v_ref, n, f_ref, first % period - 50e-12,
                                                                     stop), folder, includes=[PFD, DIVIDER])
    if vectors["time"][-1] < stop * 0.999:
        raise NoiseFailure("the feedback path transient ended early")
    return feedback_delays(vectors, vdd, measured)


def feedback_delays(vectors, vdd, measured):
    """The divider's and the PFD's shares from the REF edge nearest measured and each copy's FB, UP and
    DN edges after it. A delay common to both PFD paths cancels."""
    t = vectors["time"]
    reference = rising_near(t, vectors["v(ref)"], vdd / 2, measured, FEEDBACK_ALIGNED)
    found = {}
    for name, level in (("low", vdd * (1 - PATH_STEP)), ("high", vdd * (1 + PATH_STEP))):
        delays = {node: rising_near(t, vectors[f"v({node}_{name})"], level / 2, reference, FEEDBACK_ALIGNED)
                  - reference for node in ("fb", "up", "dn")}
        found[name] = {"divider": delays["fb"], "pfd": delays["dn"] - delays["fb"] - delays["up"]}
    step = 2 * PATH_STEP * vdd
    return {path: (found["high"][path] - found["low"][path]) / step for path in ("divider", "pfd")}


def pump_current_deck(vdd, v_ref, trim=spice.TRIM_NOMINAL):
    """Bias and pump on VDD a step low and a step high, each with UP alone on and with DN alone on,
    V_CP held at V_REF through a sense source; an operating point."""
    lines = ["vfast fast 0 0", f"vhold held 0 {v_ref:.6g}"]
    names = []
    for name, level in (("low", vdd * (1 - PATH_STEP)), ("high", vdd * (1 + PATH_STEP))):
        lines.append(f"vdd_{name} vdd_{name} 0 {level:.6g}")
        lines += spice.trim_lines(trim, f"{level:.6g}", f"trim{{bit}}_{name}")
        for side, up in (("source", True), ("sink", False)):
            copy = f"{name}_{side}"
            on, off = f"vdd_{name}", "0"
            lines += [
                f"xbias_{copy} vdd_{name} 0 vdd_{name} fast vref_{copy} iref_{copy} ibuf_{copy} bias",
                f"xpump_{copy} vdd_{name} 0 {on if up else off} {off if up else on} {off if up else on} "
                f"{on if up else off} iref_{copy} ibuf_{copy} held vcp_{copy} "
                f"trim0_{name} trim1_{name} trim2_{name} trim3_{name} trim4_{name} pump",
                f"vsense_{copy} vcp_{copy} held 0",
            ]
            names.append(copy)
    lines += [".control", "op", *(f"let current_{copy} = i(vsense_{copy})" for copy in names),
              *(f"print current_{copy}" for copy in names), ".endc"]
    return "\n".join(lines) + "\n"


def pump_sensitivity(vdd, v_ref, reset_width, folder, tag, trim=spice.TRIM_NOMINAL):
    """The move per volt of VDD (s/V) of the static phase error (I_up - I_dn) w / I_dn that the pump's
    two currents set at trim T, as a delay of FB: an error that the loop holds FB late by counts negative."""
    output = spice.run_text(f"noise_pump_supply_{tag}", pump_current_deck(vdd, v_ref, trim), folder)
    return pump_error_move(spice.printed(output), vdd, reset_width)


def pump_error_move(printed, vdd, reset_width):
    errors = {}
    for name in ("low", "high"):
        source = printed.get(f"current_{name}_source")
        sink = printed.get(f"current_{name}_sink")
        if source is None or sink is None:
            raise NoiseFailure(f"the pump supply bench printed no current at the {name} supply")
        sink = -sink
        if not (source > 0 and sink > 0):
            raise NoiseFailure(f"the pump gives {source * 1e6:.2f} uA up and {sink * 1e6:.2f} uA down "
                               f"at the {name} supply")
        errors[name] = (source - sink) * reset_width / sink
    return -(errors["high"] - errors["low"]) / (2 * PATH_STEP * vdd)


def supply_paths(frequency, rejection, loop_gain, kvco_hz_per_v, f_out, delays, amplitude=RIPPLE_V):
    """Output phase (rad) at the pad from a sinusoidal VDD ripple of the given amplitude, for each path.

    delays holds each stage's delay per volt of VDD (s/V): shifter and driver, and divider, pfd and pump
    as a delay of FB. V_REG ripple and the level shifter's delay act inside the loop and see 1/(1+T). A
    delay of FB is passed to the output by T/(1+T), with the sign that a late FB speeds the ring. The
    pad driver is outside the loop."""
    frequency = numpy.asarray(frequency, dtype=float)
    rejection = numpy.asarray(rejection, dtype=complex)
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    if rejection.shape != frequency.shape or loop_gain.shape != frequency.shape:
        raise ValueError("ripple transfer and loop gain do not match their frequencies")
    missing = set(SUPPLY_PATHS) - {"regulator"} - set(delays)
    if missing:
        raise ValueError(f"no supply sensitivity of {', '.join(sorted(missing))}")
    omega_out = 2 * math.pi * f_out
    error = 1 / (1 + loop_gain)
    follow = loop_gain / (1 + loop_gain)
    return {
        "regulator": kvco_hz_per_v / (1j * frequency) * rejection * amplitude * error,
        "shifter": -omega_out * delays["shifter"] * amplitude * error,
        "divider": omega_out * delays["divider"] * amplitude * follow,
        "pfd": omega_out * delays["pfd"] * amplitude * follow,
        "pump": omega_out * delays["pump"] * amplitude * follow,
        "driver": numpy.full(frequency.shape, -omega_out * delays["driver"] * amplitude, dtype=complex),
    }


def peak_to_peak_ps(phase, f_out):
    return 2 * numpy.abs(phase) / (2 * math.pi * f_out) * 1e12


def supply_jitter(frequency, paths, f_out, start=RIPPLE_START_HZ, stop=RIPPLE_STOP_HZ):
    """Peak-to-peak output jitter (ps) of all paths together, worst over start to stop."""
    frequency = numpy.asarray(frequency, dtype=float)
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    total = sum(paths.values())
    if inside.sum() < 2 or not numpy.all(numpy.isfinite(total[inside])):
        raise ValueError(f"the sweep does not cover {start:.3g} to {stop:.3g} Hz")
    return float(numpy.max(peak_to_peak_ps(total[inside], f_out)))


def supply_spot(frequency, paths, f_out, spot=RIPPLE_SPOT_HZ):
    """Peak-to-peak output jitter (ps) at one ripple frequency of the sweep, of all paths together
    ("total") and of each path alone."""
    frequency = numpy.asarray(frequency, dtype=float)
    index = int(numpy.argmin(numpy.abs(numpy.log(frequency / spot))))
    if abs(frequency[index] / spot - 1) > 1e-6:
        raise ValueError(f"the sweep holds no point at {spot:.4g} Hz")
    found = {name: float(peak_to_peak_ps(phase[index], f_out)) for name, phase in paths.items()}
    found["total"] = float(peak_to_peak_ps(sum(phase[index] for phase in paths.values()), f_out))
    return found


# corner figures

def run_folder(folder):
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RuntimeError("$SIGNOFF_DIR is not set and no folder was given")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def lock_point_noise(vdd, parameters, point, folder):
    """The ring's free-running noise, V_REG's noise and its rejection at one lock point (n, band, v_reg,
    kvco); the pump's trim does not enter them."""
    n, band, v_reg, kvco = point
    f_out = n * parameters.f_ref
    tag = f"n{n}"
    ring = ring_noise(vdd, band, v_reg, f_out, folder, tag)
    conductance = ring["current"] * (1 / v_reg + kvco / ring["frequency"])
    supply, rejection = supply_noise(vdd, v_reg, ring["current"], conductance, folder, tag)
    return ring, supply, rejection


def figures(vdd, parameters, lock_points, folder, currents=None):
    """Model estimate of random jitter from 10 kHz to 20 MHz at each lock point; the worst is returned.

    A lock point is (n, band, v_reg, kvco) or (n, band, v_reg, kvco, T) with the pump trim T, whose pump
    currents come from currents ({T: (I_UP, I_DN)}) and whose pump noise is simulated at that trim."""
    if not lock_points:
        raise ValueError("no lock points to estimate")
    points = [tuple(point) if len(point) == 5 else (*point, None) for point in lock_points]
    if any(len(point) != 5 for point in points):
        raise ValueError("a lock point is neither (n, band, v_reg, kvco) nor (n, band, v_reg, kvco, T)")
    folder = run_folder(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    duty = parameters.reset_width_s * parameters.f_ref
    if not 0 < duty < 0.1:
        raise ValueError(f"pump duty {duty} from the reset width is not plausible")

    fastest = max(points, key=lambda point: point[0])
    fastest_trim = spice.TRIM_NOMINAL if fastest[4] is None else fastest[4]

    # a second band or trim at one N, where the search can give either, is named by its band and trim
    names = []
    for index, (n, band, _, _, trim) in enumerate(points):
        earlier = [other for other in points[:index] if other[0] == n]
        name = f"n{n}"
        if earlier:
            name += f"_b{band}"
            if any(other[1] == band for other in earlier):
                name += f"_t{trim}"
        names.append(name)

    # the ring and V_REG noise of a band's lock point serve every trim there
    places = {}
    for point, name in zip(points, names):
        places.setdefault(point[:4], name)
    trims = sorted({spice.TRIM_NOMINAL if point[4] is None else point[4] for point in points})

    # each job has its own folder, because every run rewrites its folder's .spiceinit
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edge_job = pool.submit(edge_noise, vdd, fastest[1], fastest[2], fastest[0], parameters.f_ref,
                               folder / "noise_edges", f"n{fastest[0]}")
        pump_jobs = {trim: pool.submit(pump_noise, vdd, duty,
                                       folder / ("noise_pump" if trim == spice.TRIM_NOMINAL else f"noise_pump_t{trim}"),
                                       trim)
                     for trim in trims}
        path_job = pool.submit(path_sensitivity, vdd, fastest[1], fastest[2], 1 / (fastest[0] * parameters.f_ref),
                               folder / "noise_path", f"n{fastest[0]}")
        feedback_job = pool.submit(feedback_sensitivity, vdd, parameters.v_ref, fastest[0], parameters.f_ref,
                                   folder / "noise_feedback", f"n{fastest[0]}")
        pump_supply_job = pool.submit(pump_sensitivity, vdd, parameters.v_ref, parameters.reset_width_s,
                                      folder / "noise_pump_supply", "lock", fastest_trim)
        jobs = {place: pool.submit(lock_point_noise, vdd, parameters, place, folder / f"noise_{name}")
                for place, name in places.items()}
        pumps = {trim: job.result() for trim, job in pump_jobs.items()}
        shifter, driver = path_job.result()
        delays = {"shifter": shifter, "driver": driver, **feedback_job.result(), "pump": pump_supply_job.result()}
        edges = edge_job.result()
        measured = {place: job.result() for place, job in jobs.items()}

    rows = []
    for point in points:
        n, band, v_reg, kvco, trim = point
        ring, supply, rejection = measured[point[:4]]
        own = parameters if trim is None else model.trimmed(parameters, currents, trim)
        pump = pumps[spice.TRIM_NOMINAL if trim is None else trim]
        f_out = n * parameters.f_ref
        loop_gain = model.open_loop_gain(SWEEP_HZ, own, kvco, n)
        combined = shaped(SWEEP_HZ, loop_gain, kvco, n, own.icp_lock, vco={"ring": ring["density"]},
                          supply=supply, pump=pump)
        combined.update(edge_densities(SWEEP_HZ, loop_gain, n, parameters.f_ref, edges))
        missing = set(SOURCES) - set(combined)
        if missing:
            raise NoiseFailure(f"no noise from {', '.join(sorted(missing))} at N = {n}")
        total = sum(combined.values())
        paths = supply_paths(SWEEP_HZ, rejection, loop_gain, kvco, f_out, delays)
        rows.append({
            "n": n, "band": band, "trim": trim, "v_reg": v_reg, "kvco": kvco, "f_out": f_out, "loop_gain": loop_gain,
            "icp": own.icp_lock, "ring": ring, "densities": combined,
            "total": total, "jitter": jitter_ps(SWEEP_HZ, total, f_out),
            "sources": {name: jitter_ps(SWEEP_HZ, density, f_out) for name, density in combined.items()},
            "supply_pp": supply_jitter(SWEEP_HZ, paths, f_out),
            "supply_spot": supply_spot(SWEEP_HZ, paths, f_out),
        })

    worst = worst_row(rows)
    write_curves(folder / f"phase_noise_{corner}.csv", worst)
    result = {
        "random_jitter_ps": worst["jitter"],
        "phase_noise_dbc_1mhz": float(numpy.interp(math.log(SPOT_HZ), numpy.log(SWEEP_HZ), dbc_per_hz(worst["total"]))),
        "noise_worst_n": worst["n"],
        "noise_worst_band": worst["band"],
    }
    if worst["trim"] is not None:
        result["noise_worst_trim"] = worst["trim"]
    for name in SOURCES:
        result[f"jitter_{name}_ps"] = worst["sources"][name]
    ring = worst["ring"]
    result["ring_pn_free_dbc_1mhz"] = float(numpy.interp(math.log(SPOT_HZ), numpy.log(SWEEP_HZ),
                                                         dbc_per_hz(ring["density"])))
    for node, own in ring["nodes"].items():
        result[f"isf_gamma_rms_{node}"] = own["gamma_rms"]
        result[f"isf_gamma_dc_{node}"] = own["gamma_dc"]
        alone = shaped(SWEEP_HZ, worst["loop_gain"], worst["kvco"], worst["n"], worst["icp"],
                       vco={node: own["density"]})
        result[f"jitter_ring_{node}_ps"] = jitter_ps(SWEEP_HZ, alone[node], worst["f_out"])
    for name, variance in edges.items():
        result[f"edge_{name}_fs"] = math.sqrt(variance) * 1e15
    for name, row in zip(names, rows):
        result[f"random_jitter_{name}_ps"] = row["jitter"]
    result["supply_jitter_pp_ps"] = max(row["supply_pp"] for row in rows)
    spot = worst_spot(rows)
    result["supply_jitter_1mhz_pp_ps"] = spot["supply_spot"]["total"]
    result["supply_jitter_1mhz_n"] = spot["n"]
    for name in SUPPLY_PATHS:
        result[f"supply_jitter_1mhz_{name}_pp_ps"] = spot["supply_spot"][name]
    for name, row in zip(names, rows):
        result[f"supply_jitter_1mhz_{name}_pp_ps"] = row["supply_spot"]["total"]
    for name, delay in delays.items():
        result[f"{name}_delay_ps_per_v"] = delay * 1e12
    return result


def worst_row(rows):
    """The lock point with the largest integrated jitter."""
    if not rows:
        raise ValueError("no lock points were estimated")
    return max(rows, key=lambda row: row["jitter"])


def worst_spot(rows):
    """The lock point with the largest supply jitter at RIPPLE_SPOT_HZ."""
    if not rows:
        raise ValueError("no lock points were estimated")
    return max(rows, key=lambda row: row["supply_spot"]["total"])


def write_curves(path, row):
    names = list(row["densities"])
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by pll.noise.figures: model estimate of L(f) in dBc/Hz at N = {row['n']}, "
                     f"band {row['band']}, V_REG {row['v_reg']:.4f} V\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *names, "total"])
        for index, frequency in enumerate(SWEEP_HZ):
            writer.writerow([f"{frequency:.6g}"] + [f"{dbc_per_hz(row['densities'][name][index]):.3f}" for name in names]
                            + [f"{dbc_per_hz(row['total'][index]):.3f}"])


def read_curves(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    rows = list(csv.reader(lines))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or "total" not in rows[0]:
        raise ValueError(f"{path} is not a phase-noise table")
    try:
        values = numpy.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if values.shape[1] != len(rows[0]):
        raise ValueError(f"{path} has rows of the wrong length")
    return {name: values[:, column] for column, name in enumerate(rows[0])}


def plot(table, image, title=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    curves = read_curves(table)
    frequency = curves.pop("frequency_hz")
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    colours = pyplot.get_cmap("tab20").colors
    for index, (name, values) in enumerate(curves.items()):
        if name == "total":
            axes.semilogx(frequency, values, "k--", label=name, linewidth=1.8)
        else:
            axes.semilogx(frequency, values, label=name, linewidth=1.2, color=colours[2 * index % 20 + index // 10])
    axes.axvspan(START_HZ, STOP_HZ, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title or "output phase noise, model estimate")
    axes.set_ylim(max(min(curves["total"].min(), axes.get_ylim()[1]) - 60, -200), curves["total"].max() + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(image, dpi=120)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) not in (3, 4) or arguments[0] != "plot":
        print("usage: python3 -m pll.noise plot TABLE.csv IMAGE.png [TITLE]", file=sys.stderr)
        return 2
    try:
        plot(arguments[1], arguments[2], arguments[3] if len(arguments) == 4 else None)
    except ValueError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
