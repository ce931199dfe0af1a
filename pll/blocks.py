import math
import re
import resource
from dataclasses import replace

import numpy
from scipy import optimize

from pll import bandtable, measure, model, spice

BANDS = 8
MID_FRACTION = 0.65
HALF_STEP = 0.05
LOCK_STEP = 0.01
RING_STOP = 30e-9
# the slow bands at V_LOW give too few edges in RING_STOP and run again for longer from the period they
# showed (band 7 near 57 MHz at ss and -40 C needs about 120 ns)
PRESET_LOW_RERUNS = 3
SETTLING_EDGES = 3
MEASURED_EDGES = 3
REGULATOR = "spice/regulator.spice"
PFD = "spice/pfd.spice"
PRESET_STEP = 20e-9
PRESET_STOP = 14e-6
CORE = "spice/pll_core.spice"
DIVIDER = "spice/divider.spice"
PULSE_CLOSE = 60e-9
PULSE_MAX_STEP = 28e-12
PULSE_VREF_TOLERANCE = 0.025
TRIMS = tuple(range(model.TRIM_BASE, model.TRIM_BASE + model.TRIM_CODES))
# half the bias block's 10 uA; an unstarted bias gives nanoamperes
PUMP_IREF_LEAST = 5e-6
AREA_WIDTHS_S = (0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9)
AREA_CLOSE = 60e-9
AREA_DELAY = 1e-9
AREA_SETTLE = 6
AREA_QUIET = 2
AREA_SHIFTS = 64


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class BlockFailure(RuntimeError):
    """Raised by measure_all when any block could not be measured; figures holds the rest."""

    def __init__(self, figures, failures):
        super().__init__("; ".join(failures))
        self.figures = figures
        self.failures = failures


def ring_deck(entries, vdd, stop=RING_STOP):
    """One ring per (band, V_REG) entry, each on its own V_REG source through 1 ohm, loaded as in pll_core."""
    lines = [f"vdd vdd 0 {vdd}", f"vhigh band_high 0 {vdd}"]
    saved = []
    for index, (band, v_reg) in enumerate(entries):
        bits = [(band >> bit) & 1 for bit in range(3)]
        lines += [
            "",
            f"* ring {index}, band {band}",
            f"vsup{index} sup{index} 0 {v_reg:.6g}",
            f"rsup{index} sup{index} vreg{index} 1",
            *(f"rb{bit}_{index} b{bit}_{index} {'band_high' if level else '0'} 1k" for bit, level in enumerate(bits)),
            f"xvco{index} vdd vreg{index} 0 vdd b0_{index} b1_{index} b2_{index} clk{index} vco",
            f"xdriver{index} vdd 0 clk{index} pad{index} driver",
            f"cpad{index} pad{index} 0 1p",
            "* n1 starts low so that the ring cannot rest at its metastable dc point",
            f".ic v(xvco{index}.n1)=0",
        ]
        saved += [f"v(xvco{index}.rout)", f"v(vreg{index})", f"i(vsup{index})"]
    lines += ["", ".options klu", f".tran 5p {stop:.3g} 0 10p", ".save " + " ".join(saved)]
    return "\n".join(lines) + "\n"


def ring_run(name, entries, vdd, folder=None, stop=RING_STOP, reruns=0):
    """Frequency, mean supply and current of every ring of one deck. A ring with too few edges is run
    again, alone with the other short ones, up to reruns times, each time for long enough to give its
    edges at the period it showed (twice as long where it showed no period)."""
    results = [None] * len(entries)
    waiting, attempt = list(range(len(entries))), 0
    while True:
        deck = name if attempt == 0 else f"{name}_longer{attempt}"
        vectors = spice.run(deck, ring_deck([entries[index] for index in waiting], vdd, stop), folder)
        t = vectors["time"]
        end = t[-1]
        short, stops = [], []
        for position, index in enumerate(waiting):
            band, v_reg = entries[index]
            # the ring's own output, because the level shifter's self-bias drifts for tens of ns after the start
            output = vectors[f"v(xvco{position}.rout)"]

            # the first cycles after the release from .ic run up to 2 % short, so skip them
            edges = measure.crossings(t, output, v_reg / 2)
            if len(edges) < SETTLING_EDGES + MEASURED_EDGES:
                if attempt == reruns:
                    raise ValueError(f"band {band} ring gives {len(edges)} rising edges in {end * 1e9:.0f} ns "
                                     f"at {v_reg:.3f} V")
                short.append(index)
                stops.append(ring_stop(edges, end))
                continue
            start = edges[SETTLING_EDGES]
            supply = measure.mean_difference(t, vectors[f"v(vreg{position})"], 0.0, start, end)
            current = -measure.mean_difference(t, vectors[f"i(vsup{position})"], 0.0, start, end)
            results[index] = {"frequency": measure.frequency(t, output, supply / 2, start, end), "supply": supply,
                              "current": current}
        if not short:
            return results
        waiting, stop, attempt = short, max(stops), attempt + 1


def ring_stop(edges, stop):
    """The stop time of a run again for a ring that gave these rising edges in a run to stop: the
    edges ring_run needs and one more, projected from its last period, or twice stop without one."""
    if len(edges) < 2:
        return 2 * stop
    period = edges[-1] - edges[-2]
    needed = SETTLING_EDGES + MEASURED_EDGES + 1
    return max(float(edges[-1] + (needed - len(edges) + 0.5) * period), stop + period)


def ring_figures(vdd, folder=None):
    """Frequency at V_MID and K_VCO from half a band step (5 % of V_MID) either side, for every band."""
    v_mid = MID_FRACTION * vdd
    levels = {"low": v_mid * (1 - HALF_STEP), "mid": v_mid, "high": v_mid * (1 + HALF_STEP)}
    runs = {name: ring_run(f"ring_{name}", [(band, v_reg) for band in range(BANDS)], vdd, folder)
            for name, v_reg in levels.items()}

    figures = {}
    for band in range(BANDS):
        low, mid, high = (runs[name][band] for name in ("low", "mid", "high"))
        slope = (high["frequency"] - low["frequency"]) / (high["supply"] - low["supply"])
        figures[f"f_mid_mhz_b{band}"] = float(mid["frequency"] / 1e6)
        figures[f"kvco_mhz_per_v_b{band}"] = float(slope / 1e6)
        for name in ("low", "mid", "high"):
            figures[f"ring_{name}_f_mhz_b{band}"] = float(runs[name][band]["frequency"] / 1e6)
            figures[f"ring_{name}_v_b{band}"] = float(runs[name][band]["supply"])
    figures["ring_current_ma"] = float(max(run["current"] for run in runs["mid"]) * 1e3)
    return figures


def ring_table(figures, vdd, tau_preset_s, folder=None):
    """A band table at the preset levels V_LOW, V_MID and V_HIGH of this run, as the committed tables
    hold, so that the model can close the loop from a REACH preset; V_MID comes from ring_figures."""
    low = ring_run("ring_preset_low", [(band, figures["vreg_low_v"]) for band in range(BANDS)], vdd, folder,
                   reruns=PRESET_LOW_RERUNS)
    high = ring_run("ring_preset_high", [(band, figures["vreg_high_v"]) for band in range(BANDS)], vdd, folder)
    frequencies = [[low[band]["frequency"], figures[f"ring_mid_f_mhz_b{band}"] * 1e6, high[band]["frequency"]]
                   for band in range(BANDS)]
    levels = [float(numpy.mean([run["supply"] for run in low])),
              float(numpy.mean([figures[f"ring_mid_v_b{band}"] for band in range(BANDS)])),
              float(numpy.mean([run["supply"] for run in high]))]
    return bandtable.BandTable(corner=spice.corner()["name"], vdd=vdd, v_low=levels[0], v_mid=levels[1],
                               v_high=levels[2], f_hz=numpy.array(frequencies), tau_preset_s=tau_preset_s)


def lock_figures(vdd, parameters, table, folder=None):
    """For each N, every band the search can keep at V_MID and K_VCO measured with rings at the lock
    V_REG plus and minus LOCK_STEP; all rings of one level share a deck. The usual band's figures carry
    the plain names, and another band's carry its number."""
    points = {}
    for n in model.DIVIDES:
        points[n] = model.lock_points(parameters, table, n)
        if len(points[n]) > 2:
            raise ValueError(f"the search can keep bands {[point[0] for point in points[n]]} at N = {n}, "
                             f"more than the two that the figures name")
    keys = [(n, point) for n in model.DIVIDES for point in points[n]]
    runs = {}
    for name, sign in (("below", -1), ("above", 1)):
        entries = [(point[0], point[1] + sign * LOCK_STEP) for _, point in keys]
        runs[name] = ring_run(f"ring_lock_{name}", entries, vdd, folder)

    figures, measured = {}, {n: [] for n in model.DIVIDES}
    for index, (n, point) in enumerate(keys):
        band = point[0]
        below, above = runs["below"][index], runs["above"][index]
        gain = (above["frequency"] - below["frequency"]) / (above["supply"] - below["supply"])
        if not gain > 0:
            raise ValueError(f"the band {band} ring does not speed up with V_REG at N = {n}")
        middle = (above["supply"] + below["supply"]) / 2
        target = n * parameters.f_ref
        v_lock = middle + (target - (above["frequency"] + below["frequency"]) / 2) / gain
        measured[n].append((band, float(v_lock), float(gain)))
        suffix = "" if band == points[n][0][0] else f"_b{band}"
        if suffix:
            figures[f"lock_band_other_n{n}"] = int(band)
        else:
            figures[f"lock_band_n{n}"] = int(band)
        figures[f"lock_vreg_v_n{n}{suffix}"] = float(v_lock)
        figures[f"kvco_mhz_per_v_n{n}{suffix}"] = float(gain / 1e6)
    figures["lock_ring_current_ma"] = float(max(run["current"] for name in runs for run in runs[name]) * 1e3)
    return figures, measured


def pump_deck(vdd, trims=TRIMS):
    """Bias and pump with V_CP held at the bias's own V_REF, then UP alone and DN alone at each trim T,
    an operating point each, every one printed with V_REF and the bias's IREF."""
    lines = [
        f"vdd vdd 0 {vdd}",
        f"ven en_source 0 {vdd}",
        "ren en_source en 50",
        "vfast fast_source 0 0",
        "rfast fast_source fast 50",
        "xbias vdd 0 en fast vref iref_source ibuf bias",
        "viref iref_source iref 0",
        "",
        f"vup up_source 0 {vdd}",
        "vupb upb_source 0 0",
        "vdn dn_source 0 0",
        f"vdnb dnb_source 0 {vdd}",
        "rup up_source up 50",
        "rupb upb_source upb 50",
        "rdn dn_source dn 50",
        "rdnb dnb_source dnb 50",
        *spice.trim_lines(trims[0], vdd),
        "xpump vdd 0 up upb dn dnb iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump",
        f"vhold vcp 0 {vdd / 2}",
        "",
        "* the first operating point finds V_REF, and V_CP is held there from then on",
        ".control",
        "op",
        "let vref_held = v(vref)",
        "alter vhold dc = $&vref_held",
    ]
    # every value is kept as a variable and printed at the end, because each operating point makes a new
    # plot and its notes on stderr would land inside a line printed between the analyses
    names = []
    for trim in trims:
        lines += [f"alter vtrim{bit} dc = {vdd if high else 0}" for bit, high in enumerate(model.trim_code(trim))]
        for side, up in (("up", True), ("dn", False)):
            lines += [f"alter vup dc = {vdd if up else 0}", f"alter vupb dc = {0 if up else vdd}",
                      f"alter vdn dc = {0 if up else vdd}", f"alter vdnb dc = {vdd if up else 0}", "op"]
            for name, value in (("icp", "i(vhold)" if up else "-i(vhold)"), ("vref", "v(vref)"), ("vcp", "v(vcp)"),
                                ("iref", "i(viref)")):
                names.append(f"{name}_{side}_t{trim}")
                lines += [f"let probe = {value}", f'set {names[-1]} = "$&probe"']
    lines += [f'echo "{name} = ${name}"' for name in names]
    return "\n".join(lines + [".endc"]) + "\n"


def trim_figures(up, down):
    """Linearity of the trim from I_CP up and down (A) at every T of TRIMS: the worst step against the
    mean step and the worst distance from the line through the end codes, both in LSB of that mean
    step, and the largest and smallest steps in % of the current at the nominal T, each the worst of
    the two directions."""
    figures = {"trim_dnl_lsb": 0.0, "trim_inl_lsb": 0.0, "trim_step_max_pct": -math.inf, "trim_step_min_pct": math.inf}
    nominal = TRIMS.index(spice.TRIM_NOMINAL)
    for name, currents in (("up", up), ("down", down)):
        currents = numpy.asarray(currents, dtype=float)
        if currents.shape != (len(TRIMS),) or not numpy.all(numpy.isfinite(currents)) or numpy.any(currents <= 0):
            raise ValueError(f"I_CP {name} is not {len(TRIMS)} positive currents, one for each trim")
        mean = (currents[-1] - currents[0]) / (len(TRIMS) - 1)
        if not mean > 0:
            raise ValueError(f"I_CP {name} does not rise from T = {TRIMS[0]} to {TRIMS[-1]}")
        steps = numpy.diff(currents)
        line = currents[0] + mean * numpy.arange(len(TRIMS))
        figures["trim_dnl_lsb"] = max(figures["trim_dnl_lsb"], float(numpy.max(numpy.abs(steps / mean - 1))))
        figures["trim_inl_lsb"] = max(figures["trim_inl_lsb"], float(numpy.max(numpy.abs(currents - line)) / mean))
        figures["trim_step_max_pct"] = max(figures["trim_step_max_pct"], float(steps.max() / currents[nominal]) * 100)
        figures["trim_step_min_pct"] = min(figures["trim_step_min_pct"], float(steps.min() / currents[nominal]) * 100)
    return figures


def pump_figures(vdd, folder=None):
    """I_CP sourced into V_CP with UP on and sunk from it with DN on, V_CP at V_REF, at every trim T; the
    plain names hold the nominal T."""
    values = spice.printed(spice.run_text("pump", pump_deck(vdd), folder))
    figures, currents = {}, {"up": [], "dn": []}
    for trim in TRIMS:
        for side in ("up", "dn"):
            names = [f"{name}_{side}_t{trim}" for name in ("icp", "vref", "vcp", "iref")]
            missing = [name for name in names if name not in values]
            if missing:
                raise ValueError(f"the pump deck printed no {', '.join(missing)}")
            current, v_ref, v_cp, i_ref = (values[name] for name in names)
            if not i_ref > PUMP_IREF_LEAST:
                raise ValueError(f"the bias gives IREF = {i_ref * 1e6:.3g} uA at T = {trim} ({side}); it did not start")
            if not abs(v_ref / vdd - 0.5) < PULSE_VREF_TOLERANCE or abs(v_cp - v_ref) > 1e-3:
                raise ValueError(f"V_CP = {v_cp:.4f} V and V_REF = {v_ref:.4f} V at T = {trim} ({side}); V_CP is "
                                 "not held at a settled V_REF")
            currents[side].append(current)
            figures[f"icp_{side}_ua_t{trim}"] = current * 1e6
    figures["icp_up_ua"] = figures[f"icp_up_ua_t{spice.TRIM_NOMINAL}"]
    figures["icp_dn_ua"] = figures[f"icp_dn_ua_t{spice.TRIM_NOMINAL}"]
    figures.update(trim_figures(currents["up"], currents["dn"]))
    return figures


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
                if len(nodes) != 7:
                    raise RuntimeError(f"the op-amp instance in {regulator} has {len(nodes) - 1} ports, not 6")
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
        "xregulator vdd 0 vref vcp vreg cal p0 p1 vdd regulator",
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

    # the pass device inverts, so V_REG falls as V_CP rises
    forward = open_loop_response(vectors["frequency"], -vectors["v(vreg)"] / vectors["v(vcp)"])
    return {
        "opamp_gain_db": response["gain_db"],
        "opamp_ugf_mhz": response["ugf_hz"] / 1e6,
        "opamp_pole1_hz": response["pole1_hz"],
        "opamp_pole2_hz": response["pole2_hz"],
        "regulator_gain_db": forward["gain_db"],
        "regulator_ugf_mhz": forward["ugf_hz"] / 1e6,
        "regulator_pole1_hz": forward["pole1_hz"],
        "regulator_pole2_hz": forward["pole2_hz"],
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


def preset_deck(vdd, load_ohm, trim=spice.TRIM_NOMINAL):
    """The regulator in CAL stepped from V_MID to V_HIGH, beside static copies at V_LOW and V_HIGH and a
    copy with V_CP held at ground for the dropout ceiling; each drives the filter and a ring equivalent."""
    high = f"{vdd}"
    step = f"pwl(0 0 {PRESET_STEP:.6g} 0 {PRESET_STEP + 100e-12:.6g} {high})"
    lines = [
        f"vdd vdd 0 {vdd}",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "vfast fast_source 0 0",
        "rfast fast_source fast 1k",
        "xbias vdd 0 en fast vref iref ibuf bias",
        f"vhigh logic_high 0 {vdd}",
        "* an idle pump loads iref and ibuf as in pll_core",
        *spice.trim_lines(trim, vdd),
        "xpump vdd 0 0 logic_high 0 logic_high iref ibuf vref vcp_pump trim0 trim1 trim2 trim3 trim4 pump",
        f"vpump vcp_pump 0 {vdd / 2}",
        f"vstep step_source 0 {step}",
    ]
    copies = (("step", "logic_high", "0", "step_source"), ("low", "logic_high", "logic_high", "0"),
              ("high", "logic_high", "0", "logic_high"))
    for name, cal, p0, p1 in copies:
        lines += [
            "",
            f"rcal_{name} {cal} cal_{name} 50",
            f"rp0_{name} {p0} p0_{name} 50",
            f"rp1_{name} {p1} p1_{name} 50",
            f"xreg_{name} vdd 0 vref vcp_{name} vreg_{name} cal_{name} p0_{name} p1_{name} vdd regulator",
            f"xfilter_{name} vcp_{name} vreg_{name} 0 loop_filter",
            f"rring_{name} vreg_{name} 0 {load_ohm:.6g}",
        ]
    lines += [
        "",
        "* dropout: V_CP at ground turns the pass device fully on; twice the V_MID ring current stands",
        "* in for the ring near the ceiling",
        "xreg_drop vdd 0 vref 0 vreg_drop 0 0 0 vdd regulator",
        f"idrop vreg_drop 0 {2 * MID_FRACTION * vdd / load_ohm:.6g}",
        "",
        ".options klu",
        f".tran 10n {PRESET_STOP:.6g} 0 10n",
        ".save v(vref) v(vreg_step) v(vreg_low) v(vreg_high) v(vreg_drop)",
    ]
    return "\n".join(lines) + "\n"


def preset_time_constant(t, v, start, final):
    """Time constant of the tail of a step response: a straight-line fit of log |final - v| from
    60 % down to 3 % of the step still to go."""
    t, v = numpy.asarray(t, dtype=float), numpy.asarray(v, dtype=float)
    if len(t) < 10 or len(v) != len(t) or not numpy.all(numpy.isfinite(v)):
        raise ValueError("preset transient is missing or garbled")
    initial = float(numpy.interp(start, t, v))
    size = final - initial
    if abs(size) < 1e-3:
        raise ValueError(f"the preset step is only {size * 1e3:.2f} mV")
    remaining = (final - v) / size
    window = (t > start) & (remaining < 0.6) & (remaining > 0.03)
    if numpy.count_nonzero(window) < 5:
        raise ValueError("V_REG does not settle from 60 % to 3 % of the preset step within the run")
    after = numpy.flatnonzero(window)
    if numpy.any(remaining[after[-1]:] > 0.03 * 1.5):
        raise ValueError("V_REG leaves the preset again")
    slope, _ = numpy.polyfit(t[window], numpy.log(remaining[window]), 1)
    if not slope < 0:
        raise ValueError("V_REG does not approach the preset")
    return -1 / slope


def preset_figures(vdd, folder=None, ring_current=1.3e-3, regulator=REGULATOR):
    """Preset levels, the preset time constant, V_REF and the dropout ceiling."""
    if not ring_current > 0:
        raise ValueError("the preset load needs the ring's current")
    load = MID_FRACTION * vdd / ring_current
    vectors = spice.run("preset", preset_deck(vdd, load), folder, includes=[regulator])
    t = vectors["time"]
    before = t < PRESET_STEP
    if numpy.count_nonzero(before) < 1:
        raise ValueError("the preset run holds no point before the step")
    levels = {name: float(vectors[f"v(vreg_{name})"][0]) for name in ("low", "high")}
    levels["mid"] = float(vectors["v(vreg_step)"][0])
    tau = preset_time_constant(t, vectors["v(vreg_step)"], PRESET_STEP, levels["high"])
    return {"vreg_low_v": levels["low"], "vreg_mid_v": levels["mid"], "vreg_high_v": levels["high"],
            "tau_preset_us": tau * 1e6, "vref_v": float(vectors["v(vref)"][0]),
            "vreg_max_v": float(numpy.min(vectors["v(vreg_drop)"])), "vdd_v": float(vdd)}


def pfd_deck(vdd, trim=spice.TRIM_NOMINAL):
    """REF and FB in phase through 50 ohm with 100 ps edges, the PFD driving the pump's switch gates
    crossed as in pll_core, V_CP held at V_REF's nominal level."""
    period = 1 / model.F_REF
    clock = f"pulse(0 {vdd} 2n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        f"vref_clock ref_source 0 {clock}",
        f"vfb_clock fb_source 0 {clock}",
        "rref ref_source ref 50",
        "rfb fb_source fb 50",
        f"ven en_source 0 {vdd}",
        "ren en_source en 50",
        "vfast fast_source 0 0",
        "rfast fast_source fast 1k",
        "xbias vdd 0 en fast vref iref ibuf bias",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        *spice.trim_lines(trim, vdd),
        "xpump vdd 0 dn dnb up upb iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump",
        f"vhold vcp 0 {vdd / 2}",
        "",
        ".options klu",
        f".tran 5p {2e-9 + 2 * period:.6g} 0 10p",
        ".save v(up) v(dn)",
    ]) + "\n"


def reset_width(t, up, dn, level, start):
    """Overlap of the first UP and DN pulses after start, from rising to falling crossings."""
    times = []
    for name, signal in (("UP", up), ("DN", dn)):
        rises = measure.crossings(t, signal, level)
        falls = measure.crossings(t, signal, level, rising=False)
        rises = rises[rises > start]
        if not len(rises):
            raise ValueError(f"{name} does not pulse after {start * 1e9:.1f} ns")
        falls = falls[falls > rises[0]]
        if not len(falls):
            raise ValueError(f"{name} does not fall after its pulse")
        times.append((rises[0], falls[0]))
    width = min(times[0][1], times[1][1]) - max(times[0][0], times[1][0])
    if not 0 < width < 2e-9:
        raise ValueError(f"UP and DN overlap by {width * 1e12:.0f} ps; they do not pulse together")
    return float(width)


def pfd_figures(vdd, folder=None, pfd=PFD):
    """The PFD's reset width with REF and FB in phase, loaded by the pump's switch gates."""
    vectors = spice.run("pfd_reset", pfd_deck(vdd), folder, includes=[pfd])
    # the second cycle, after the bias and the flops have settled from the operating point
    start = 2e-9 + 1 / model.F_REF - 1e-9
    width = reset_width(vectors["time"], vectors["v(up)"], vectors["v(dn)"], vdd / 2, start)
    return {"pfd_reset_ps": width * 1e12}


def pulse_core(core):
    """pll_core renamed pulse_core with the divider's output cut from FB, so that the testbench drives
    the PFD's FB input while the divider still loads the ring as in the chip."""
    try:
        text = open(core).read()
    except OSError as error:
        raise RuntimeError(f"cannot read {core}: {error}") from None
    lines, cut, named = [], 0, 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "pll_core":
            line = line.replace(words[1], "pulse_core", 1)
            named += 1
        elif words and words[0].lower().startswith("x") and words[-1].lower() == "divider":
            if words[-2].lower() != "fb":
                raise RuntimeError(f"the divider in {core} drives {words[-2]}, not FB")
            line = " ".join(words[:-2] + ["fb_divided", words[-1]])
            cut += 1
        lines.append(line)
    if named != 1 or cut != 1:
        raise RuntimeError(f"{core} holds {named} pll_core definitions and {cut} divider instances, not one of each")
    return "\n".join(lines) + "\n"


def pulse_deck(vdd, band, offsets, first_edge, trim=spice.TRIM_NOMINAL):
    """pll_core with FB from the testbench: the CAL preset at V_MID until PULSE_CLOSE, then one REF edge a
    period with FB rising offsets[k] after the k-th (positive when FB is late). FB falls with REF, so a
    detector that also compares falling edges sees the same error."""
    period = 1 / model.F_REF
    code = [(band >> bit) & 1 for bit in range(3)]
    divide = [(max(model.DIVIDES) >> bit) & 1 for bit in range(5)]
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        rise = first_edge + index * period + offset
        fall = first_edge + index * period + period / 2
        points += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + 100e-12:.6e} 0"]
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]

    def control(name, level):
        return f"r{name} {'high' if level else 'low'} {name} 1k"

    lines = [
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.1",
        f"vref_clock ref_source 0 pulse(0 {vdd} {first_edge:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref ref_source ref 50",
        "vfb_clock fb_source 0 pwl(" + rows[0],
        *(f"+ {row}" for row in rows[1:]),
        "+ )",
        "rfb fb_source fb 50",
        "",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        f"vcal cal_source 0 pwl(0 {vdd} {PULSE_CLOSE:.6e} {vdd} {PULSE_CLOSE + 100e-12:.6e} 0)",
        f"vpump pump_source 0 pwl(0 0 {PULSE_CLOSE:.6e} 0 {PULSE_CLOSE + 100e-12:.6e} {vdd})",
        "rcal cal_source cal 1k",
        "rpump pump_source pump_en 1k",
        control("en", 1),
        control("fast", 0),
        control("p0", 0),
        control("p1", 0),
        *(control(f"b{bit}", level) for bit, level in enumerate(code)),
        *(control(f"n{bit}", level) for bit, level in enumerate(divide)),
        *spice.trim_lines(trim, vdd),
        "",
        "* the duty monitor disabled, its output tied low as the transient core holds its averager alone",
        "xcore vdd 0 ref en fast cal p0 p1 pump_en b0 b1 b2 n0 n1 n2 n3 n4 clk_out fb low low low low low low low low low low "
        "trim0 trim1 trim2 trim3 trim4 pulse_core",
        "cpad clk_out 0 1p",
        "",
        "* a short pulse starts the ring at 1 ns, as in the loop deck",
        ".nodeset v(xcore.xvco.n1)=0",
        "ikick 0 xcore.xvco.n1 pulse(0 300u 1n 50p 50p 200p 1)",
        f".nodeset v(xcore.vref)={vdd / 2} v(xcore.vcp)={vdd / 2} v(xcore.vreg)={MID_FRACTION * vdd}",
        "",
        ".options method=trap klu rshunt=1e12",
        f".tran 20p {first_edge + (len(offsets) + 0.5) * period:.6e} 0 {PULSE_MAX_STEP:.3e}",
        ".save v(xcore.vreg) v(xcore.vcp) v(xcore.vref) v(xcore.clk)",
    ]
    return "\n".join(lines) + "\n"


def pulse_figures(vdd, figures, folder=None, regulator=REGULATOR, pfd=PFD, divider=DIVIDER, core=CORE):
    """Proportional resistance of the pump, filter and regulator on trains of pump pulses, FB late and
    early by each of model.PULSE_OFFSETS_S, at the band nearest 720 MHz at V_MID."""
    target = max(model.DIVIDES) * model.F_REF
    band = int(numpy.argmin([abs(figures[f"f_mid_mhz_b{index}"] * 1e6 - target) for index in range(BANDS)]))
    capacitance = figures["filter_c1_f"] + figures["filter_c2_f"]
    folder = spice._folder(folder)
    cell = folder / "pulse_core.spice"
    cell.write_text(pulse_core(spice.transient_core(folder) if core == CORE else spice.ROOT / core))
    offsets = model.pulse_sequence()
    first_edge = PULSE_CLOSE + 1e-9
    vectors = spice.run("pulse", pulse_deck(vdd, band, offsets, first_edge), folder,
                        includes=[pfd, divider, regulator, cell])
    t = vectors["time"]
    v_ref = float(vectors["v(xcore.vref)"][0])
    if not abs(v_ref / vdd - 0.5) < PULSE_VREF_TOLERANCE:
        raise ValueError(f"V_REF starts the pulse run at {v_ref:.4f} V, not {vdd / 2:.3f} V within "
                         f"{PULSE_VREF_TOLERANCE * vdd * 1e3:.0f} mV; the operating point failed")
    period = 1 / model.F_REF
    if t[-1] < first_edge + (len(offsets) + 0.5) * period * (1 - 1e-9):
        raise RuntimeError(f"the pulse run ended at {t[-1] * 1e9:.1f} ns")

    # windows centred on the REF edges, which cross half the supply 50 ps after their start
    centres = first_edge + 50e-12 + period * numpy.arange(len(offsets))
    means = [measure.mean_difference(t, vectors["v(xcore.vreg)"], 0.0, centre - period / 2, centre + period / 2)
             for centre in centres]

    # the ring under its own regulator, over the periods in phase after the first train
    quiet = [index for index, offset in enumerate(offsets) if offset == 0 and index >= model.PULSE_QUIET]
    frequencies = [measure.frequency(t, vectors["v(xcore.clk)"], vdd / 2, centres[index] - period / 2,
                                     centres[index] + period / 2) for index in quiet]
    found = {"pulse_band": band, "pulse_ring_f_mhz": float(numpy.mean(frequencies)) / 1e6,
             "pulse_ring_v": float(numpy.mean([means[index] for index in quiet]))}
    steps = model.pulse_steps(means, offsets)
    for offset, resistance in model.pulse_resistances(means, offsets, capacitance).items():
        side = "late" if offset > 0 else "early"
        found[model.pulse_name("pulse_rp_ohm", side, abs(offset))] = resistance
        found[model.pulse_name("pulse_step_mv", side, abs(offset))] = steps[offset] * 1e3
    return found


def area_name(side, width):
    return f"vcp_area_mv_ns_{side}_{width * 1e12:.0f}ps"


def area_sequence(widths=AREA_WIDTHS_S):
    """FB minus REF of each reference period of the area run: AREA_SETTLE periods in phase, then one
    period with FB late and AREA_QUIET in phase, and one with FB early and AREA_QUIET in phase, for each
    width."""
    sequence = [0.0] * AREA_SETTLE
    for width in widths:
        for sign in (1, -1):
            sequence += [sign * width] + [0.0] * AREA_QUIET
    return sequence


def area_deck(vdd, band, offsets, reset_width, trim=spice.TRIM_NOMINAL):
    """Bias, pump, regulator, filter and the ring in the band, wired and loaded as in pll_core, in the CAL
    preset at V_MID until AREA_CLOSE. The pump's switches are then driven as the crossed PFD drives them,
    one REF edge a period from AREA_DELAY after the close with FB offsets[k] after the k-th: a late FB
    holds the sink on from REF and the source from FB, both until the reset width after the later edge."""
    period = 1 / model.F_REF
    edge = 100e-12
    if not edge < reset_width < period / 10:
        raise ValueError(f"reset width {reset_width!r} s is not between the 100 ps edges and a tenth of the period")
    first = AREA_CLOSE + AREA_DELAY
    stop = first + (len(offsets) - 0.5) * period
    spans = {"sink": [], "source": []}
    for index, offset in enumerate(offsets):
        reference = first + index * period
        feedback = reference + offset
        end = max(reference, feedback) + reset_width
        spans["sink"].append((reference, end))
        spans["source"].append((feedback, end))

    def wave(times, high, low):
        points = [f"0 {low}"]
        for rise, fall in times:
            points += [f"{rise:.6e} {low}", f"{rise + edge:.6e} {high}", f"{fall:.6e} {high}", f"{fall + edge:.6e} {low}"]
        rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
        return ["pwl(" + rows[0], *(f"+ {row}" for row in rows[1:]), "+ )"]

    code = [(band >> bit) & 1 for bit in range(3)]
    lines = [
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.1",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        f"vcal cal_source 0 pwl(0 {vdd} {AREA_CLOSE:.6e} {vdd} {AREA_CLOSE + edge:.6e} 0)",
        "rcal cal_source cal 1k",
        "ren high en 1k",
        "rfast low fast 1k",
        "rp0 low p0 1k",
        "rp1 low p1 1k",
        *(f"rb{bit} {'high' if level else 'low'} b{bit} 1k" for bit, level in enumerate(code)),
        "",
        "* the pump's switch gates as the PFD's outputs drive them, through 50 ohm",
    ]
    for name, times in spans.items():
        for suffix, high, low in (("", vdd, 0), ("_bar", 0, vdd)):
            head, *rest = wave(times, high, low)
            lines += [f"v{name}{suffix} {name}{suffix}_source 0 {head}", *rest,
                      f"r{name}{suffix} {name}{suffix}_source {name}{suffix} 50"]
    lines += [
        "",
        "xbias vdd 0 en fast vref iref ibuf bias",
        *spice.trim_lines(trim, vdd),
        "xpump vdd 0 source source_bar sink sink_bar iref ibuf vref vcp trim0 trim1 trim2 trim3 trim4 pump",
        "xregulator vdd 0 vref vcp vreg cal p0 p1 en regulator",
        "xfilter vcp vreg 0 loop_filter",
        "xvco vdd vreg 0 en b0 b1 b2 clk vco",
        "xdriver vdd 0 clk clk_out driver",
        "cpad clk_out 0 1p",
        "",
        "* pll_core's wire estimates on the nets that this run holds",
        "cwvref vref 0 10f",
        "cwiref iref 0 8f",
        "cwibuf ibuf 0 8f",
        "cwvcp vcp 0 10f",
        "cwvreg vreg 0 1p",
        "cwclk clk 0 10f",
        "",
        "* a short pulse starts the ring at 1 ns, as in the loop deck",
        ".nodeset v(xvco.n1)=0",
        "ikick 0 xvco.n1 pulse(0 300u 1n 50p 50p 200p 1)",
        f".nodeset v(vref)={vdd / 2} v(vcp)={vdd / 2} v(vreg)={MID_FRACTION * vdd}",
        "",
        ".options method=trap klu rshunt=1e12",
        f".tran 20p {stop:.6e} 0 {PULSE_MAX_STEP:.3e}",
        ".save v(vcp) v(vref) v(vreg)",
    ]
    return "\n".join(lines) + "\n"


def _averaged_integral(t, excursion, ring_period, period):
    """integral(begin, end) of the excursion, averaged over AREA_SHIFTS positions of the window spread
    over one ring period before it; with fixed, only the end moves."""
    t, (excursion,) = measure._waveform(t, excursion)
    if not (math.isfinite(ring_period) and 0 < ring_period < period):
        raise ValueError(f"ring period {ring_period!r} s is not inside one reference period")
    cumulative = numpy.concatenate(([0.0], numpy.cumsum((excursion[1:] + excursion[:-1]) / 2 * numpy.diff(t))))
    shifts = (numpy.arange(AREA_SHIFTS) + 0.5) / AREA_SHIFTS * ring_period

    def integral(begin, end, fixed=False):
        if begin - ring_period < t[0] or end > t[-1] * (1 + 1e-9):
            raise ValueError(f"the window from {begin * 1e9:.1f} to {end * 1e9:.1f} ns lies outside the run")
        starts = numpy.interp(begin if fixed else begin - shifts, t, cumulative)
        return float(numpy.mean(numpy.interp(end - shifts, t, cumulative) - starts))

    return integral


def pulse_areas(t, excursion, offsets, first, ring_period, period=1 / model.F_REF):
    """{offset: area} of V_CP - V_REF (V s) that each period out of phase leaves, REF edges from first:
    the integral over the period centred on its REF edge and the AREA_QUIET after it, less the mean of
    the period before, which is in phase as they are.

    The free-running ring puts a ripple of a few millivolts on V_CP at its own frequency, and a window
    that cuts it at an arbitrary phase leaves up to a millivolt nanosecond. Every integral is therefore
    averaged over AREA_SHIFTS positions of its window spread over one ring period.
    """
    integral = _averaged_integral(t, excursion, ring_period, period)
    offsets = list(offsets)
    found = {}
    for index, offset in enumerate(offsets):
        if offset == 0:
            continue
        span = offsets[index - 1:index + AREA_QUIET + 1]
        if index < 1 or len(span) < AREA_QUIET + 2 or any(span[:1] + span[2:]):
            raise ValueError(f"the period at {offset * 1e9:+g} ns is not between periods in phase")
        if offset in found:
            raise ValueError(f"the offset {offset * 1e9:+g} ns appears twice")
        begin = first + (index - 0.5) * period
        end = begin + (AREA_QUIET + 1) * period
        rest = integral(begin - period, begin) / period
        found[offset] = integral(begin, end) - rest * (end - begin)
    if not found:
        raise ValueError("the area run holds no period out of phase")
    return found


def release_area(t, excursion, offsets, close, first, ring_period, period=1 / model.F_REF):
    """Area of V_CP - V_REF (V s) that the fall of CAL at close leaves: the integral from close to the
    last period in phase before the first period out of phase, less the mean of that last period. Its
    start is not averaged over the ring's ripple, because V_CP sits on the preset tap before it, so the
    window is half a ring period shorter on average."""
    settle = next((index for index, offset in enumerate(offsets) if offset), 0)
    if settle < 2 or not close < first:
        raise ValueError(f"the area run holds {settle} periods in phase after the close, fewer than two")
    integral = _averaged_integral(t, excursion, ring_period, period)
    begin = first + (settle - 1.5) * period
    rest = integral(begin, begin + period) / period
    return integral(close, begin, fixed=True) - rest * (begin - ring_period / 2 - close)


def area_figures(vdd, figures, folder=None, regulator=REGULATOR):
    """Area of V_CP - V_REF that one comparison with FB late or early by each of AREA_WIDTHS_S leaves
    beyond the comparisons in phase, and the area that the fall of CAL leaves, in the band that the
    search keeps for 720 MHz at V_MID. The linear forward path holds V_CP at V_REF but for
    (V_MID - V_REG) / A0, so V_REG carries these areas beyond the model's linear filter."""
    target = max(model.DIVIDES) * model.F_REF
    try:
        frequencies = [float(figures[f"f_mid_mhz_b{band}"]) * 1e6 for band in range(BANDS)]
        reset_width = float(figures["pfd_reset_ps"]) * 1e-12
    except KeyError as missing:
        raise ValueError(f"the area run needs the figure {missing.args[0]}") from None
    band = int(model.kept_bands(frequencies, target)[0])
    trim = model.usual_trim(frequencies, target, band)
    offsets = area_sequence()
    first = AREA_CLOSE + AREA_DELAY
    period = 1 / model.F_REF
    vectors = spice.run("area", area_deck(vdd, band, offsets, reset_width, trim), folder, includes=[regulator])
    t = vectors["time"]
    stop = first + (len(offsets) - 0.5) * period
    if t[-1] < stop * (1 - 1e-9):
        raise RuntimeError(f"the area run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    v_ref = float(vectors["v(vref)"][0])
    if not abs(v_ref / vdd - 0.5) < PULSE_VREF_TOLERANCE:
        raise ValueError(f"V_REF starts the area run at {v_ref:.4f} V, not {vdd / 2:.3f} V within "
                         f"{PULSE_VREF_TOLERANCE * vdd * 1e3:.0f} mV; the operating point failed")
    excursion = vectors["v(vcp)"] - vectors["v(vref)"]
    areas = pulse_areas(t, excursion, offsets, first, 1 / frequencies[band])
    found = {"area_band": band, "area_trim": trim,
             "vcp_area_mv_ns_release": release_area(t, excursion, offsets, AREA_CLOSE, first, 1 / frequencies[band]) * 1e12}
    for offset, area in areas.items():
        found[area_name("late" if offset > 0 else "early", abs(offset))] = area * 1e12
    return found


def area_tables(figures, widths=AREA_WIDTHS_S):
    """The LoopParameters fields of the area run's figures."""
    if "vcp_area_mv_ns_release" not in figures:
        raise ValueError("blocks figures lack vcp_area_mv_ns_release")
    tables = {"vcp_area_widths_s": tuple(widths), "vcp_area_release_vs": float(figures["vcp_area_mv_ns_release"]) * 1e-12}
    for side in ("late", "early"):
        names = [area_name(side, width) for width in widths]
        absent = [name for name in names if name not in figures]
        if absent:
            raise ValueError(f"blocks figures lack {', '.join(absent)}")
        tables[f"vcp_area_{side}_vs"] = tuple(float(figures[name]) * 1e-12 for name in names)
    return tables


def model_figures(figures, folder=None):
    """Lock points and the loop model's figures over N = 14 to 18, each band at every trim that pll_ctrl
    can set there with the pump currents measured at that trim; the untrimmed pump's spread and
    bandwidths are printed beside them."""
    vdd = figures["vdd_v"]
    parameters = model.parameters_from_blocks(figures)
    currents = model.trim_currents(figures)
    table = ring_table(figures, vdd, parameters.tau_preset_s, folder)
    found, measured = lock_figures(vdd, parameters, table, folder)
    results, _, rows = model.figures(parameters, table, kvco_at_lock=measured, currents=currents)
    found.update(results)
    found.update(row_figures(rows))
    for n in model.DIVIDES:
        found[f"lock_trim_n{n}"] = model.usual_trim(table.f_hz[:, 1], n * parameters.f_ref, found[f"lock_band_n{n}"])

    untrimmed, _, plain_rows = model.figures(parameters, table, kvco_at_lock=measured, lock_times=False)
    for name in ("bandwidth_spread_low_pct", "bandwidth_spread_high_pct", "bandwidth_min_mhz", "bandwidth_max_mhz",
                 "phase_margin_deg"):
        found[f"untrimmed_{name}"] = untrimmed[name]
    found.update({f"untrimmed_{name}": value for name, value in row_figures(plain_rows).items()})
    return found


def row_figures(rows):
    """Bandwidth and phase margin of every (N, band, trim) row of model.figures, named by all three."""
    found = {}
    for (n, band, trim), row in rows.items():
        suffix = f"_n{n}_b{band}" + ("" if trim is None else f"_t{trim}")
        found[f"bandwidth_mhz{suffix}"] = row["bandwidth_mhz"]
        found[f"phase_margin_deg{suffix}"] = row["phase_margin_deg"]
    return found


def lock_settings(figures):
    """(n, band, v_reg, kvco, T) at every lock point of the printed figures and every trim that the search
    can set in its band, from the bands' frequencies at V_MID; the usual band and trim first."""
    frequencies = [float(figures[f"f_mid_mhz_b{band}"]) * 1e6 for band in range(BANDS)]
    settings = []
    for n in model.DIVIDES:
        points = [(int(figures[f"lock_band_n{n}"]), figures[f"lock_vreg_v_n{n}"], figures[f"kvco_mhz_per_v_n{n}"] * 1e6)]
        if f"lock_band_other_n{n}" in figures:
            band = int(figures[f"lock_band_other_n{n}"])
            points.append((band, figures[f"lock_vreg_v_n{n}_b{band}"], figures[f"kvco_mhz_per_v_n{n}_b{band}"] * 1e6))
        outcomes = model.trim_outcomes(frequencies, n * model.F_REF)
        for band, v_reg, kvco in points:
            shares = {trim: share for (kept, trim), share in outcomes.items() if kept == band}
            if not shares:
                raise ValueError(f"the band search never keeps band {band} at N = {n}")
            for trim in sorted(shares, key=lambda trim: (-shares[trim], trim)):
                settings.append((n, band, v_reg, kvco, trim))
    return settings


def margin_figures(folder=None, regulator=REGULATOR):
    """Phase margin and bandwidth over N = 14 to 18 from the pump current, the op-amp's and the filter's
    ac and the ring's K_VCO at the lock points that the committed band table of this corner gives; the
    short form of the blocks bench's model figures, without the noise, pulse and preset runs."""
    corner = spice.corner()
    vdd = corner["vdd"]
    table = bandtable.read(bandtable.path(corner["name"]))
    if table.corner != corner["name"]:
        raise ValueError(f"the band table for {corner['name']} names corner {table.corner}")
    nominal = model.LoopParameters.nominal(table)
    figures, measured = lock_figures(vdd, nominal, table, folder)
    figures.update(pump_figures(vdd, folder))
    figures.update(opamp_figures(vdd, figures["lock_ring_current_ma"] * 1e-3, folder, regulator))
    figures.update(filter_figures(folder))
    parameters = replace(nominal, **{field: float(figures[name]) * scale for field, (name, scale)
                                     in model.FIGURES.items() if name in figures},
                         opamp_gain=10 ** (figures["regulator_gain_db"] / 20))
    results, _, rows = model.figures(parameters, table, kvco_at_lock=measured, lock_times=False,
                                     currents=model.trim_currents(figures))
    figures.update(results)
    figures.update(row_figures(rows))
    return figures


def noise_figures(figures, folder=None):
    """Random jitter and phase noise from pll/noise.py at this run's lock points; nothing where that
    module is absent."""
    try:
        from pll import noise
    except ModuleNotFoundError as error:
        if error.name != "pll.noise":
            raise
        return {}
    parameters = model.parameters_from_blocks(figures)
    return noise.figures(figures["vdd_v"], parameters, lock_settings(figures), folder, model.trim_currents(figures))


def measure_all(folder=None, regulator=None, noise=True, pfd=None, divider=None, loop=False, areas=False):
    """Every block figure at the current corner, then the loop model's figures from them; raises
    BlockFailure naming each block that failed. With loop, only the small-signal figures that the loop
    bench's model takes, and with areas also the area run of its large-signal path: no pulse trains,
    lock points, model figures or noise."""
    vdd = spice.corner()["vdd"]
    regulator = regulator or REGULATOR
    figures, failures = {}, []

    def attempt(name, step, *arguments, **keywords):
        start = _cpu()
        try:
            figures.update(step(*arguments, **keywords))
            figures[f"cpu_{name}_s"] = round(_cpu() - start, 1)
        except (RuntimeError, ValueError) as error:
            failures.append(f"{name}: {error}")
        except KeyError as error:
            failures.append(f"{name}: no vector or figure {error}")

    attempt("ring", ring_figures, vdd, folder)
    ring_current = figures.get("ring_current_ma", math.nan) * 1e-3
    attempt("pump", pump_figures, vdd, folder)
    attempt("opamp", opamp_figures, vdd, ring_current, folder, regulator)
    attempt("loop_filter", filter_figures, folder)
    attempt("preset", preset_figures, vdd, folder, ring_current, regulator)
    attempt("pfd", pfd_figures, vdd, folder, pfd or PFD)
    if failures:
        raise BlockFailure(figures, failures)
    if loop:
        if areas:
            attempt("area", area_figures, vdd, dict(figures), folder, regulator)
        if failures:
            raise BlockFailure(figures, failures)
        return figures
    attempt("pulse", pulse_figures, vdd, dict(figures), folder, regulator, pfd or PFD, divider or DIVIDER)
    if failures:
        raise BlockFailure(figures, failures)
    attempt("model", model_figures, dict(figures), folder)
    if noise and not failures:
        attempt("noise", noise_figures, dict(figures), folder)
    if failures:
        raise BlockFailure(figures, failures)
    return figures
