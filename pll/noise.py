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
STAGES = 3
WORKERS = 2

KICKS = 32
KICK_SPACING = 3
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
SETTLING_CYCLES = 8
PERIOD_CYCLES = 14
STEPS_PER_CYCLE = 200
FROZEN_POINTS = 24

RIPPLE_V = 20e-3
PATH_STEP = 0.01
PATH_CYCLES = 72
PATH_MEASURED = 20
RIPPLE_START_HZ = 100e3
RIPPLE_STOP_HZ = 10e6

SOURCES = ("ring", "opamp", "regulator", "vref", "filter", "pump", "iref")
SUPPLY_GROUPS = {"xbias": "vref", "xregulator.xamp": "opamp", "xregulator": "regulator", "xfilter": "filter",
                 "xpump": "pump"}
PUMP_GROUPS = {"xpump": "pump", "xbias": "iref"}
COMPONENTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
              ".rg", ".rs", "_1overf", "_thermal")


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
              "xvco vdd vreg 0 b0 b1 b2 clk vco",
              ".ic v(xvco.n1)=0",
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
    """A kicked oscillator cell and its unkicked copy on the same V_REG."""
    kicks = kick_times(period)
    points = ["0", "0"]
    for start in kicks:
        points += [f"{start:.6e}", "0", f"{start + KICK_WIDTH / 2:.6e}", f"{2 * KICK_CHARGE / KICK_WIDTH:.6e}",
                   f"{start + KICK_WIDTH:.6e}", "0"]
    stop = kicks[-1] + (KICK_SPACING + 1.5) * period
    step = period / STEPS_PER_CYCLE
    lines = [f"vdd vdd 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))]
    for copy in ("kicked", "reference"):
        lines += [f"vsup_{copy} sup_{copy} 0 {v_reg:.6g}",
                  f"rsup_{copy} sup_{copy} vreg_{copy} 1",
                  f"xvco_{copy} vdd vreg_{copy} 0 b0 b1 b2 clk_{copy} vco"]
    lines += [
        "",
        "* the kicks go into n1 of one copy only",
        f"ikick 0 xvco_kicked.n1 pwl({' '.join(points)})",
        "* n1 starts low so that neither ring can rest at its metastable dc point",
        ".ic v(xvco_kicked.n1)=0 v(xvco_reference.n1)=0",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".save v(xvco_kicked.n1) v(xvco_reference.n1) v(xvco_reference.n2) v(xvco_reference.n3) "
        "i(vsup_reference)",
    ]
    return "\n".join(lines) + "\n", kicks


def frozen_deck(vdd, band, v_reg, points, frequency, name):
    """The ring with its three nodes held at each point of the cycle; .noise of the current into n1
    and an .ac of n1's admittance at the oscillation frequency, both written to name_pK.raw."""
    lines = [f"vdd vdd 0 {vdd}", f"vreg vreg 0 {v_reg:.6g}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bands(band))]
    first = points[0]
    lines += [
        "xvco vdd vreg 0 b0 b1 b2 clk vco",
        f"vhold1 held1 0 dc {first[0]:.6g} ac 1",
        "vsense xvco.n1 held1 0",
        f"vhold2 xvco.n2 0 {first[1]:.6g}",
        f"vhold3 xvco.n3 0 {first[2]:.6g}",
        "hsense sense 0 vsense 1",
        "",
        ".control",
        "set filetype=binary",
        "set appendwrite",
    ]
    for index, (v1, v2, v3) in enumerate(points):
        lines += [
            f"alter vhold1 dc = {v1:.6g}",
            f"alter vhold2 dc = {v2:.6g}",
            f"alter vhold3 dc = {v3:.6g}",
            f"noise v(sense) vhold1 {SWEEP} 1",
            f"setplot noise{2 * index + 1}",
            f"write {name}_p{index}.raw",
            f"ac lin 1 {frequency:.6g} {frequency:.6g}",
            f"write {name}_p{index}.raw",
        ]
    lines += [f"write {name}.raw", ".endc"]
    return "\n".join(lines) + "\n"


def node_noise(plots, frequency):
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
        admittance = numpy.asarray(ac.get("v(sense)", []), dtype=complex)
        if admittance.shape != (1,) or not numpy.isfinite(admittance[0]):
            raise NoiseFailure("ac plot of a frozen point lacks v(sense)")
        capacitance.append(abs(admittance[0].imag) / (2 * math.pi * frequency))
    return numpy.array(flicker), numpy.array(white), float(numpy.mean(capacitance)), names


def ring_phase_density(gamma_points, flicker, white, frequency=SWEEP_HZ, stages=STAGES):
    """Free-running phase density (rad^2/Hz) of a ring from its ISF at the frozen points (rad/C).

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
    return stages * (white_part + flicker_part) / omega ** 2


def ring_noise(vdd, band, v_reg, f_out, folder, tag):
    """ISF transient and frozen-point .noise of the ring at one lock point."""
    period = ring_period(vdd, band, v_reg, 1 / f_out, folder, tag)
    deck, kicks = isf_deck(vdd, band, v_reg, period)
    vectors = spice.run(f"noise_isf_{tag}", deck, folder)
    t = vectors["time"]
    if t[-1] < kicks[-1] + KICK_SPACING * period:
        raise NoiseFailure("the ISF transient ended early")
    isf = impulse_sensitivity(t, vectors["v(xvco_kicked.n1)"], vectors["v(xvco_reference.n1)"], kicks,
                              KICK_CHARGE)

    # one cycle of the reference copy, from its last complete rising crossing
    reference = vectors["v(xvco_reference.n1)"]
    rising = measure.crossings(t, reference, isf["level"])
    start = rising[rising < t[-1] - 1.1 * isf["period"]][-1]
    phases = numpy.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = start + phases * isf["period"]
    nodes = [numpy.interp(times, t, vectors[f"v(xvco_reference.{node})"]) for node in ("n1", "n2", "n3")]
    points = list(zip(*nodes))
    late = t > kicks[0]
    swing = float(reference[late].max() - reference[late].min())
    current = -measure.mean_difference(t, vectors["i(vsup_reference)"], 0.0, t[-1] - 20 * isf["period"], t[-1])

    frequency = 1 / isf["period"]
    name = f"noise_ring_{tag}"
    raws = [run_folder(folder) / f"{name}_p{index}.raw" for index in range(FROZEN_POINTS)]
    for raw in raws:
        raw.unlink(missing_ok=True)
    spice.run(name, frozen_deck(vdd, band, v_reg, points, frequency, name), folder)
    plots = [(rawfile.read(raw, 0), rawfile.read(raw, 1)) for raw in raws]
    flicker, white, capacitance, _ = node_noise(plots, frequency)

    gamma_points = periodic_interp(phases, isf["phase"], isf["gamma"])
    density = ring_phase_density(gamma_points, flicker, white)
    charge = capacitance * swing
    mean, rms = isf_moments(isf["phase"], isf["gamma"])
    return {"density": density, "frequency": frequency, "current": current, "gamma_dc": mean * charge,
            "gamma_rms": rms * charge, "q_max": charge, "isf": isf}


# regulator, bias, filter and pump

def supply_deck(vdd, v_reg, current, conductance, raw):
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
        "xbias vdd 0 en fast vref iref ibuf bias",
        "xpump vdd 0 dn dnb up upb iref ibuf vref vcp pump",
        "xregulator vdd 0 vref vcp vreg cal p0 p1 regulator",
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


def pump_deck(vdd, raw):
    """Bias and pump with UP and DN both on, V_CP held at V_REF; the output is the current into V_CP."""
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vfast fast 0 0",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "xbias vdd 0 en fast vref iref ibuf bias",
        "xpump vdd 0 up upb dn dnb iref ibuf vref vcp pump",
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


def pump_noise(vdd, duty, folder):
    """Current noise into V_CP while both sources are on, weighted by their share of the period:
    the white part by the duty and the flicker part by its square, which is what reaches baseband."""
    raw = run_folder(folder) / "noise_pump.raw"
    raw.unlink(missing_ok=True)
    spice.run_text("noise_pump", pump_deck(vdd, raw.name), folder)
    vectors = rawfile.read(raw)
    devices = on_grid(vectors["frequency"], device_spectra(vectors))
    weighted = {path: (duty * (total - flick) + duty ** 2 * flick, flick) for path, (total, flick) in devices.items()}
    return grouped(weighted, PUMP_GROUPS)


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
            f"xvco_{name} vdd_{name} vreg_{name} 0 b0 b1 b2 clk_{name} vco",
            f"xdriver_{name} vdd_{name} 0 clk_{name} pad_{name} driver",
            f"cpad_{name} pad_{name} 0 1p",
            *(f"xflop{index}_{name} vdd_{name} 0 clk_{name} qb{index}_{name} q{index}_{name} qb{index}_{name} "
              f"vdd_{name} tspc_dff" for index in (1, 2)),
        ]
        saved += [f"v(xvco_{name}.rout)", f"v(clk_{name})", f"v(pad_{name})"]
    step = period / (STEPS_PER_CYCLE / 2)
    lines += [".ic v(xvco_low.n1)=0 v(xvco_high.n1)=0", f".tran {step:.4e} {PATH_CYCLES * period:.6e} 0 {step:.4e}",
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


def supply_jitter(frequency, rejection, loop_gain, kvco_hz_per_v, f_out, shifter_s_per_v, driver_s_per_v,
                  amplitude=RIPPLE_V, start=RIPPLE_START_HZ, stop=RIPPLE_STOP_HZ):
    """Peak-to-peak output jitter (ps) for a sinusoidal VDD ripple of the given amplitude, worst over
    start to stop. V_REG ripple and the level shifter's delay act inside the loop, so they see
    1/(1+T); the pad driver follows the divider's tap and is not corrected."""
    frequency = numpy.asarray(frequency, dtype=float)
    rejection = numpy.asarray(rejection, dtype=complex)
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    if rejection.shape != frequency.shape or loop_gain.shape != frequency.shape:
        raise ValueError("ripple transfer and loop gain do not match their frequencies")
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if inside.sum() < 2 or not numpy.all(numpy.isfinite(rejection[inside])):
        raise ValueError(f"the sweep does not cover {start:.3g} to {stop:.3g} Hz")
    omega_out = 2 * math.pi * f_out
    f = frequency[inside]
    regulated = kvco_hz_per_v / (1j * f) * rejection[inside] * amplitude
    shifted = -omega_out * shifter_s_per_v * amplitude
    phase = (regulated + shifted) / (1 + loop_gain[inside]) - omega_out * driver_s_per_v * amplitude
    return float(numpy.max(2 * numpy.abs(phase) / omega_out) * 1e12)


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
    """Every source's output phase density at one lock point (n, band, v_reg, kvco)."""
    n, band, v_reg, kvco = point
    f_out = n * parameters.f_ref
    tag = f"n{n}"
    ring = ring_noise(vdd, band, v_reg, f_out, folder, tag)
    conductance = ring["current"] * (1 / v_reg + kvco / ring["frequency"])
    supply, rejection = supply_noise(vdd, v_reg, ring["current"], conductance, folder, tag)
    return ring, supply, rejection


def figures(vdd, parameters, lock_points, folder):
    """Model estimate of random jitter from 10 kHz to 20 MHz at each lock point; the worst is returned."""
    if not lock_points:
        raise ValueError("no lock points to estimate")
    folder = run_folder(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    duty = parameters.reset_width_s * parameters.f_ref
    if not 0 < duty < 0.1:
        raise ValueError(f"pump duty {duty} from the reset width is not plausible")

    fastest = max(lock_points, key=lambda point: point[0])

    # each job has its own folder, because every run rewrites its folder's .spiceinit
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pump_job = pool.submit(pump_noise, vdd, duty, folder / "noise_pump")
        path_job = pool.submit(path_sensitivity, vdd, fastest[1], fastest[2], 1 / (fastest[0] * parameters.f_ref),
                               folder / "noise_path", f"n{fastest[0]}")
        jobs = [pool.submit(lock_point_noise, vdd, parameters, tuple(point), folder / f"noise_n{point[0]}")
                for point in lock_points]
        pump = pump_job.result()
        shifter, driver = path_job.result()
        measured = [job.result() for job in jobs]

    rows = []
    for point, (ring, supply, rejection) in zip(lock_points, measured):
        n, band, v_reg, kvco = point
        f_out = n * parameters.f_ref
        loop_gain = model.open_loop_gain(SWEEP_HZ, parameters, kvco, n)
        combined = shaped(SWEEP_HZ, loop_gain, kvco, n, parameters.icp_lock, vco={"ring": ring["density"]},
                          supply=supply, pump=pump)
        missing = set(SOURCES) - set(combined)
        if missing:
            raise NoiseFailure(f"no noise from {', '.join(sorted(missing))} at N = {n}")
        total = sum(combined.values())
        rows.append({
            "n": n, "band": band, "v_reg": v_reg, "f_out": f_out, "ring": ring, "densities": combined,
            "total": total, "jitter": jitter_ps(SWEEP_HZ, total, f_out),
            "sources": {name: jitter_ps(SWEEP_HZ, density, f_out) for name, density in combined.items()},
            "supply_pp": supply_jitter(SWEEP_HZ, rejection, loop_gain, kvco, f_out, shifter, driver),
        })

    worst = worst_row(rows)
    write_curves(folder / f"phase_noise_{corner}.csv", worst)
    result = {
        "random_jitter_ps": worst["jitter"],
        "phase_noise_dbc_1mhz": float(numpy.interp(math.log(SPOT_HZ), numpy.log(SWEEP_HZ), dbc_per_hz(worst["total"]))),
        "noise_worst_n": worst["n"],
    }
    for name in SOURCES:
        result[f"jitter_{name}_ps"] = worst["sources"][name]
    ring = worst["ring"]
    result["ring_pn_free_dbc_1mhz"] = float(numpy.interp(math.log(SPOT_HZ), numpy.log(SWEEP_HZ),
                                                         dbc_per_hz(ring["density"])))
    result["isf_gamma_rms"] = ring["gamma_rms"]
    result["isf_gamma_dc"] = ring["gamma_dc"]
    for row in rows:
        result[f"random_jitter_n{row['n']}_ps"] = row["jitter"]
    result["supply_jitter_pp_ps"] = max(row["supply_pp"] for row in rows)
    result["shifter_delay_ps_per_v"] = shifter * 1e12
    result["driver_delay_ps_per_v"] = driver * 1e12
    return result


def worst_row(rows):
    """The lock point with the largest integrated jitter."""
    if not rows:
        raise ValueError("no lock points were estimated")
    return max(rows, key=lambda row: row["jitter"])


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
    for name, values in curves.items():
        if name == "total":
            axes.semilogx(frequency, values, "k--", label=name, linewidth=1.8)
        else:
            axes.semilogx(frequency, values, label=name, linewidth=1.2)
    axes.axvspan(START_HZ, STOP_HZ, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title or "output phase noise, model estimate")
    axes.set_ylim(max(min(curves["total"].min(), axes.get_ylim()[1]) - 60, -200), curves["total"].max() + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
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
