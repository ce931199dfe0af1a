import math
import re

import numpy
from scipy import optimize

from pll import measure, spice

BANDS = 8
MID_FRACTION = 0.65
HALF_STEP = 0.05
RING_STOP = 30e-9
SETTLING_EDGES = 3
REGULATOR = "spice/regulator.spice"


class BlockFailure(RuntimeError):
    """Raised by measure_all when any block could not be measured; figures holds the rest."""

    def __init__(self, figures, failures):
        super().__init__("; ".join(failures))
        self.figures = figures
        self.failures = failures


def ring_deck(v_reg, vdd):
    """Eight rings, one per band, each on its own V_REG source through 1 ohm, loaded as in pll_core."""
    lines = [f"vdd vdd 0 {vdd}", f"vhigh band_high 0 {vdd}"]
    saved = []
    for band in range(BANDS):
        bits = [(band >> bit) & 1 for bit in range(3)]
        lines += [
            "",
            f"* band {band}",
            f"vsup{band} sup{band} 0 {v_reg:.6g}",
            f"rsup{band} sup{band} vreg{band} 1",
            *(f"rb{bit}_{band} b{bit}_{band} {'band_high' if level else '0'} 1k" for bit, level in enumerate(bits)),
            f"xring{band} vreg{band} 0 b0_{band} b1_{band} b2_{band} out{band} ring",
            f"xshifter{band} vdd 0 out{band} clk{band} level_shifter",
            f"xdriver{band} vdd 0 clk{band} pad{band} driver",
            f"cpad{band} pad{band} 0 1p",
            "* out starts low so that the ring cannot rest at its metastable dc point",
            f".ic v(out{band})=0",
        ]
        saved += [f"v(out{band})", f"v(vreg{band})", f"i(vsup{band})"]
    lines += ["", f".tran 5p {RING_STOP:.3g} 0 10p", ".save " + " ".join(saved)]
    return "\n".join(lines) + "\n"


def ring_figures(vdd, folder=None):
    """Frequency at V_MID and K_VCO from half a band step (5 % of V_MID) either side, for every band."""
    v_mid = MID_FRACTION * vdd
    levels = {"low": v_mid * (1 - HALF_STEP), "mid": v_mid, "high": v_mid * (1 + HALF_STEP)}
    frequency, supply, current = {}, {}, {}
    for name, v_reg in levels.items():
        vectors = spice.run(f"ring_{name}", ring_deck(v_reg, vdd), folder)
        t = vectors["time"]
        stop = t[-1]
        for band in range(BANDS):
            output = vectors[f"v(out{band})"]

            # the first cycles after the release from .ic run up to 2 % short, so skip them
            edges = measure.crossings(t, output, v_reg / 2)
            if len(edges) < SETTLING_EDGES + 3:
                raise ValueError(f"band {band} ring gives {len(edges)} rising edges in {stop * 1e9:.0f} ns at {v_reg:.3f} V")
            start = edges[SETTLING_EDGES]

            ring_supply = measure.mean_difference(t, vectors[f"v(vreg{band})"], 0.0, start, stop)
            frequency[name, band] = measure.frequency(t, output, ring_supply / 2, start, stop)
            supply[name, band] = ring_supply
            current[name, band] = -measure.mean_difference(t, vectors[f"i(vsup{band})"], 0.0, start, stop)

    figures = {}
    for band in range(BANDS):
        slope = (frequency["high", band] - frequency["low", band]) / (supply["high", band] - supply["low", band])
        figures[f"f_mid_mhz_b{band}"] = float(frequency["mid", band] / 1e6)
        figures[f"kvco_mhz_per_v_b{band}"] = float(slope / 1e6)
    figures["ring_current_ma"] = float(max(current["mid", band] for band in range(BANDS)) * 1e3)
    return figures


def pump_deck(vdd):
    """Bias and pump with V_CP held at the bias's own V_REF, then UP alone and DN alone."""
    high, low = f"{vdd}", "0"

    def steps(*pairs):
        points = []
        for time, level in pairs:
            points += [f"{time:.6g}", level]
        return "pwl(" + " ".join(points) + ")"

    def pulse(start, stop):
        return steps((0, low), (start, low), (start + 100e-12, high), (stop, high), (stop + 100e-12, low))

    def pulse_bar(start, stop):
        return steps((0, high), (start, high), (start + 100e-12, low), (stop, low), (stop + 100e-12, high))

    return "\n".join([
        f"vdd vdd 0 {vdd}",
        f"ven en_source 0 {steps((0, low), (100e-9, low), (100.1e-9, high))}",
        "ren en_source en 50",
        f"vfast fast_source 0 {steps((0, high), (1e-6, high), (1.0001e-6, low))}",
        "rfast fast_source fast 50",
        "xbias vdd 0 en fast vref iref ibuf bias",
        "",
        f"vup up_source 0 {pulse(1.5e-6, 2e-6)}",
        f"vupb upb_source 0 {pulse_bar(1.5e-6, 2e-6)}",
        f"vdn dn_source 0 {pulse(2e-6, 2.5e-6)}",
        f"vdnb dnb_source 0 {pulse_bar(2e-6, 2.5e-6)}",
        "rup up_source up 50",
        "rupb upb_source upb 50",
        "rdn dn_source dn 50",
        "rdnb dnb_source dnb 50",
        "xpump vdd 0 up upb dn dnb iref ibuf vref vcp pump",
        f"vhold vcp 0 {vdd / 2}",
        "",
        ".save v(vref) v(vcp) i(vhold)",
        "",
        "* the first run finds the settled V_REF, and the second holds V_CP there",
        ".control",
        "set filetype=binary",
        "tran 1n 1.4u",
        "let vref_settled = v(vref)[length(v(vref)) - 1]",
        "alter vhold dc = $&vref_settled",
        "tran 1n 2.5u",
        "write pump.raw",
        ".endc",
    ]) + "\n"


def pump_figures(vdd, folder=None):
    """I_CP sourced into V_CP with UP on and sunk from it with DN on, V_CP at V_REF."""
    vectors = spice.run("pump", pump_deck(vdd), folder)
    t = vectors["time"]
    for start, stop in ((1.8e-6, 2e-6), (2.3e-6, 2.5e-6)):
        offset = measure.mean_difference(t, vectors["v(vcp)"], vectors["v(vref)"], start, stop)
        if abs(offset) > 5e-3:
            raise ValueError(f"V_CP sits {offset * 1e3:.1f} mV from V_REF while the pump is measured")
    up = measure.mean_difference(t, vectors["i(vhold)"], 0.0, 1.8e-6, 2e-6)
    down = -measure.mean_difference(t, vectors["i(vhold)"], 0.0, 2.3e-6, 2.5e-6)
    return {"icp_up_ua": float(up * 1e6), "icp_dn_ua": float(down * 1e6)}


def opamp_output(regulator):
    """The net inside the regulator that the op-amp's OUT drives (the pass device's gate)."""
    try:
        text = open(regulator).read()
    except OSError as error:
        raise RuntimeError(f"cannot read {regulator}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1].lower() == "opamp":
                if len(nodes) != 6:
                    raise RuntimeError(f"the op-amp instance in {regulator} has {len(nodes) - 1} ports, not 5")
                return nodes[4].lower()
    raise RuntimeError(f"{regulator} holds no op-amp instance")


def opamp_deck(vdd, load_ohm, gate):
    """The regulator opened at V_CP: AC into V_CP, a DC servo from V_REG holds V_REG at V_MID."""
    v_ref = vdd / 2
    ratio = MID_FRACTION / 0.5 - 1
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        f"vref vref 0 {v_ref}",
        "vcal cal 0 0",
        "vp0 p0 0 0",
        "vp1 p1 0 0",
        "xregulator vdd 0 vref vcp vreg cal p0 p1 regulator",
        "",
        "* ring as a resistor drawing the largest band current at V_MID, plus the V_REG wire",
        f"rring vreg 0 {load_ohm:.6g}",
        "cring vreg 0 0.5p",
        "",
        "* dc servo through 1 MH sets V_CP so that V_REG sits at V_MID; 1 F brings in the ac",
        f"rservo_top vreg servo {ratio * 100e3:.6g}",
        "rservo_bottom servo 0 100k",
        "lservo servo vcp 1meg",
        "vstimulus stimulus 0 dc 0 ac 1",
        "cstimulus stimulus vcp 1",
        "",
        ".ac dec 20 1 10g",
        f".save v(vcp) v(vreg) v(xregulator.{gate})",
    ]) + "\n"


def open_loop_response(frequency, gain):
    """Gain, unity-gain frequency and the two poles of an open-loop response that falls from a flat start.

    The first pole is the -3 dB point and the second is where the phase reaches -135 degrees.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if len(frequency) < 10 or len(gain) != len(frequency) or not numpy.all(numpy.isfinite(gain)):
        raise ValueError("open-loop response is missing or garbled")
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 45:
        raise ValueError(f"open-loop phase starts at {phase[0]:.0f} degrees; INP does not act as the non-inverting input")
    if magnitude[0] <= 1:
        raise ValueError("open-loop gain starts below one")
    if magnitude[1] < magnitude[0] * 0.99:
        raise ValueError("the sweep starts above the first pole")

    def first_crossing(values, level):
        below = numpy.flatnonzero(values < level)
        if len(below) == 0 or below[0] == 0:
            raise ValueError(f"the response never falls below {level:.4g} within the sweep")
        index = below[0]
        share = (values[index - 1] - level) / (values[index - 1] - values[index])
        return 10 ** (numpy.log10(frequency[index - 1]) + share * numpy.log10(frequency[index] / frequency[index - 1]))

    decibels = 20 * numpy.log10(magnitude)
    return {
        "gain_db": float(decibels[0]),
        "ugf_hz": float(first_crossing(decibels, 0.0)),
        "pole1_hz": float(first_crossing(decibels, decibels[0] - 20 * math.log10(math.sqrt(2)))),
        "pole2_hz": float(first_crossing(phase, -135.0)),
    }


def opamp_figures(vdd, ring_current, folder=None, regulator=REGULATOR):
    """Open-loop gain from V_CP to the pass device's gate, with the regulator's own load on the op-amp."""
    if not ring_current > 0:
        raise ValueError("the op-amp load needs the ring's current")
    gate = opamp_output(spice.ROOT / regulator)
    load = MID_FRACTION * vdd / ring_current
    vectors = spice.run("opamp", opamp_deck(vdd, load, gate), folder, includes=[regulator])
    response = open_loop_response(vectors["frequency"], vectors[f"v(xregulator.{gate})"] / vectors["v(vcp)"])
    return {
        "opamp_gain_db": response["gain_db"],
        "opamp_ugf_mhz": response["ugf_hz"] / 1e6,
        "opamp_pole1_hz": response["pole1_hz"],
        "opamp_pole2_hz": response["pole2_hz"],
    }


FILTER_DECK = """\
vdrive vcp 0 dc 0 ac 1
vreturn vreg 0 0
xfilter vcp vreg 0 loop_filter
.ac dec 20 1k 1g
.save v(vcp) i(vreturn)
"""


def filter_admittance(frequency, r1, c1, r2, c2):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return s * c2 / (1 + s * r2 * c2) + s * c1 / (1 + s * r1 * c1)


def fit_filter(frequency, admittance, tolerance=0.05):
    """R1, C1, R2, C2 of two series RC branches in parallel; the branch with the larger capacitor is R2-C2."""
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if len(frequency) < 8 or len(admittance) != len(frequency) or not numpy.all(numpy.isfinite(admittance)):
        raise ValueError("filter admittance is missing or garbled")

    # linear start: Y (1 + b1 s + b2 s^2) = a1 s + a2 s^2, with s scaled to 1 MHz
    scale = 2 * math.pi * 1e6
    s = 2j * math.pi * frequency / scale
    weight = 1 / numpy.abs(admittance)
    columns = numpy.column_stack((s, s ** 2, -s * admittance, -s ** 2 * admittance)) * weight[:, None]
    target = admittance * weight
    rows = numpy.vstack((columns.real, columns.imag))
    (a1, a2, b1, b2), *_ = numpy.linalg.lstsq(rows, numpy.concatenate((target.real, target.imag)), rcond=None)
    roots = numpy.roots([b2, b1, 1])
    if numpy.any(numpy.abs(roots.imag) > 1e-9 * numpy.abs(roots.real)) or numpy.any(roots.real >= 0):
        raise ValueError("filter admittance does not fit two series RC branches")
    taus = numpy.sort(-1 / roots.real)
    capacitance_a = (a2 - a1 * taus[0]) / (taus[1] - taus[0])
    capacitance_b = a1 - capacitance_a
    if not (capacitance_a > 0 and capacitance_b > 0):
        raise ValueError("filter admittance does not fit two series RC branches")
    start = numpy.log([taus[0] / capacitance_a, capacitance_a / scale, taus[1] / capacitance_b, capacitance_b / scale])

    def residual(logs):
        model = filter_admittance(frequency, *numpy.exp(logs))
        error = (model - admittance) / numpy.abs(admittance)
        return numpy.concatenate((error.real, error.imag))

    fitted = optimize.least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst_error = numpy.max(numpy.abs(residual(fitted.x)))
    if worst_error > tolerance:
        raise ValueError(f"filter admittance departs {worst_error:.1%} from two series RC branches")
    first, second = numpy.exp(fitted.x).reshape(2, 2)
    (r1, c1), (r2, c2) = sorted((tuple(first), tuple(second)), key=lambda branch: branch[1])
    return {"r1": float(r1), "c1": float(c1), "r2": float(r2), "c2": float(c2)}


def filter_figures(folder=None):
    """R1, C1, R2 and C2 fitted to the loop_filter cell's admittance from V_CP to V_REG."""
    vectors = spice.run("loop_filter", FILTER_DECK, folder)
    values = fit_filter(vectors["frequency"], vectors["i(vreturn)"] / vectors["v(vcp)"])
    return {"filter_r1_ohm": values["r1"], "filter_c1_f": values["c1"],
            "filter_r2_ohm": values["r2"], "filter_c2_f": values["c2"]}


def measure_all(folder=None, regulator=None):
    """Every block figure at the current corner; raises BlockFailure naming each block that failed."""
    vdd = spice.corner()["vdd"]
    regulator = regulator or REGULATOR
    figures, failures = {}, []

    def attempt(name, step, *arguments):
        try:
            figures.update(step(*arguments))
        except (RuntimeError, ValueError) as error:
            failures.append(f"{name}: {error}")
        except KeyError as error:
            failures.append(f"{name}: no vector {error} in the results")

    attempt("ring", ring_figures, vdd, folder)
    attempt("pump", pump_figures, vdd, folder)
    attempt("opamp", opamp_figures, vdd, figures.get("ring_current_ma", math.nan) * 1e-3, folder, regulator)
    attempt("loop_filter", filter_figures, folder)
    if failures:
        raise BlockFailure(figures, failures)
    return figures
