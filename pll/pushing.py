import math
import os
import resource
import sys
from pathlib import Path

import numpy

from pll import measure, spice

F_REF = 40e6
DIVIDES = (14, 18)
RIPPLE_FRACTION = 0.01
SUPPLY_OHM = 0.1
LEVEL_OHM = "1k"
LEAST_RIPPLE = 1e-4
STEPS_PER_CYCLE = 50
SETTLE_TIME = 150e-9
HOLD_TIME = (80e-9, 120e-9)
LEAST_WINDOW = 400e-9
LONGEST_WINDOW = 2e-6
LEAST_PERIODS = 0.2
END_MARGIN = 10e-9
HALF_PERIOD = 0.45
SWITCH_START = 0.5
LEAST_FB_PERIODS = 4
FREQUENCY_TOLERANCE = 0.02
LIMIT = 0.05
INCLUDES = ("spice/pfd.spice", "spice/divider.spice", "spice/regulator.spice", "spice/pll_core.spice")
SAVED = ("v(vdd)", "v(xcore.xvco.rout)", "v(clk_out)", "v(fb)", "v(xcore.vreg)", "v(xcore.vcp)", "v(xcore.vref)")
POINTS_FILE = "pushing_points.npz"


class PushingFailure(RuntimeError):
    """Raised when a run can't give a pushing figure; figures holds what was measured before."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# measurement

def span_frequencies(edges, cycles=1):
    """Mean frequency over each run of whole cycles between rising edges, with the run's start and end."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < cycles + 2 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError(f"span frequencies need at least {cycles + 2} finite edges")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges are not in increasing order")
    return edges[:-cycles], edges[cycles:], cycles / (edges[cycles:] - edges[:-cycles])


def _basis(first, last, frequency, middle, span, order):
    """Offset, drift powers, cosine and sine, each averaged over [first, last], or taken at first where last is None."""
    omega = 2 * math.pi * frequency
    start = (first - middle) / span
    if last is None:
        columns = [start ** power for power in range(order + 1)]
        return numpy.column_stack(columns + [numpy.cos(omega * first), numpy.sin(omega * first)])
    width = last - first
    end = (last - middle) / span
    columns = [(end ** (power + 1) - start ** (power + 1)) / ((power + 1) * (end - start)) for power in range(order + 1)]
    return numpy.column_stack(columns + [(numpy.sin(omega * last) - numpy.sin(omega * first)) / (omega * width),
                                         (numpy.cos(omega * first) - numpy.cos(omega * last)) / (omega * width)])


def fundamental(times, values, frequency, weights=None, ends=None, order=1, run=1):
    """Offset, drift, amplitude and phase of the component at a known frequency.

    The least-squares model is a polynomial of the given order in (t - t_mid) plus amplitude
    cos(2 pi f t + phase), so a settling tail and a slow drift stay out of the amplitude. With ends,
    each value is the mean of the model from times to ends, as a frequency measured over whole
    cycles is. The samples must span a fifth of a period of the frequency or more, and order 0 is
    the only one that a span shorter than nearly half a period can tell from the sinusoid.
    amplitude_err is the standard error of the amplitude from the residual, for samples that
    overlap in runs of the given length.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    frequency = float(frequency)
    if times.ndim != 1 or values.shape != times.shape or len(times) < 8:
        raise ValueError("the fit needs at least 8 samples of matching times and values")
    if ends is not None:
        ends = numpy.asarray(ends, dtype=float)
        if ends.shape != times.shape or not numpy.all(ends > times):
            raise ValueError("each span must end after it starts")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise ValueError("the fit's samples hold NaN or infinity")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"fit frequency {frequency} is not positive")
    if order not in (0, 1, 2):
        raise ValueError(f"drift order {order} is not 0, 1 or 2")
    latest = times.max() if ends is None else ends.max()
    span = latest - times.min()
    if span * frequency < LEAST_PERIODS:
        raise ValueError(f"{span * 1e9:.0f} ns holds less than {LEAST_PERIODS} of a period at {frequency:.4g} Hz")
    if order and span * frequency < HALF_PERIOD:
        raise ValueError(f"a drift of order {order} can't be told from {span * frequency:.2f} of a period")

    middle = (latest + times.min()) / 2
    basis = _basis(times, ends, frequency, middle, span, order)
    target = values
    if weights is not None:
        root = numpy.sqrt(numpy.asarray(weights, dtype=float))
        basis, target = basis * root[:, None], values * root
    solution, *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    offset, cosine, sine = solution[0], solution[-2], solution[-1]
    drift = solution[1] if order else 0.0
    amplitude = math.hypot(cosine, sine)
    covariance = _covariance(basis, target - basis @ solution, run)[-2:, -2:]
    if amplitude > 0:
        gradient = numpy.array([cosine, sine]) / amplitude
        error = math.sqrt(max(float(gradient @ covariance @ gradient), 0.0))
    else:
        error = math.sqrt(max(float(numpy.trace(covariance)) / 2, 0.0))
    return {"offset": float(offset), "drift": float(drift / span), "amplitude": float(amplitude),
            "phase": float(math.atan2(-sine, cosine)), "amplitude_err": error}


def _covariance(basis, residual, run=1):
    """Covariance of a least-squares solution from its residual.

    Samples taken over overlapping runs of cycles share edges, so for run > 1 the residual's
    products up to two runs apart enter with Bartlett weights (Newey and West), and the degrees of
    freedom are counted in whole runs.
    """
    count, width = basis.shape
    independent = count / run
    if independent <= width:
        raise ValueError(f"{count} samples in runs of {run} leave no residual for {width} terms")
    inverse = numpy.linalg.inv(basis.T @ basis)
    if run == 1:
        return inverse * float(residual @ residual) / (count - width)
    scores = basis * residual[:, None]
    meat = scores.T @ scores
    lags = 2 * run
    for lag in range(1, min(lags, count - 1) + 1):
        product = scores[lag:].T @ scores[:-lag]
        meat += (1 - lag / (lags + 1)) * (product + product.T)
    return inverse @ meat @ inverse * independent / (independent - width)


def _time_weights(t):
    """Trapezoid weights, so that the simulator's crowded points at each edge count for their time only."""
    steps = numpy.diff(t)
    return numpy.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2


def pushing(edges, t, vdd, ripple_hz, start, stop, cycles=1):
    """Frequency change in % per % of VDD from rising edges and the supply waveform over [start, stop].

    The frequency is taken over runs of the given number of cycles, so a pattern that repeats
    every N cycles (the divider's load and supply current) averages out of each. Returns the ratio
    of the fundamentals at ripple_hz (%/%) with its standard error, the mean frequency and the
    phase of the frequency deviation against VDD in degrees (0 when the frequency rises with VDD).
    """
    t = numpy.asarray(t, dtype=float)
    vdd = numpy.asarray(vdd, dtype=float)
    if t.ndim != 1 or vdd.shape != t.shape or len(t) < 8 or not numpy.all(numpy.isfinite(vdd)):
        raise ValueError("supply waveform is missing or garbled")
    slack = 1e-6 * (stop - start)
    if not (start < stop) or start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window [{start}, {stop}] is outside the supply waveform")
    first, last, frequencies = span_frequencies(edges, cycles)
    inside = (first >= start) & (last <= stop)
    if inside.sum() < 8:
        raise ValueError(f"only {int(inside.sum())} runs of {cycles} cycles inside [{start}, {stop}]")
    # a curved drift needs the second order wherever a whole period tells it from the ripple, and a
    # window shorter than half a period has to rest on a start state that doesn't drift
    periods = (stop - start) * ripple_hz
    order = 2 if periods > 1 - 1e-6 else 1 if periods >= HALF_PERIOD else 0
    clock = fundamental(first[inside], frequencies[inside], ripple_hz, ends=last[inside], order=order, run=cycles)

    span = (t >= start) & (t <= stop)
    supply = fundamental(t[span], vdd[span], ripple_hz, weights=_time_weights(t[span]), order=min(order, 1))
    if not (supply["offset"] > 0 and supply["amplitude"] > LEAST_RIPPLE * supply["offset"]):
        raise ValueError("the supply carries no ripple at the fit frequency")
    deviation = clock["amplitude"] / clock["offset"]
    ripple = supply["amplitude"] / supply["offset"]
    ratio = deviation / ripple
    error = math.hypot(clock["amplitude_err"] / clock["offset"], ratio * supply["amplitude_err"] / supply["offset"])
    phase = math.degrees(clock["phase"] - supply["phase"])
    phase = (phase + 180) % 360 - 180
    return {"pct_per_pct": ratio, "pct_per_pct_err": error / ripple, "f_hz": clock["offset"], "phase_deg": phase,
            "vdd_ripple_fraction": ripple}


def divide_counts(clock_edges, fb_edges, start, stop):
    """Clock cycles in each FB period that starts and ends inside [start, stop].

    Each FB period is counted between points half a clock period away from the clock edge that
    launched its FB edge, so that a few picoseconds of delay modulation can't move an edge across
    a boundary.
    """
    clock = measure._edges(clock_edges, "clock edges", 3)
    fb = measure._edges(fb_edges, "FB edges", 2)
    fb = fb[(fb >= start) & (fb <= stop) & (fb > clock[0])]
    if len(fb) < 2:
        raise ValueError(f"only {len(fb)} FB edges inside [{start}, {stop}]")
    period = numpy.median(numpy.diff(clock))
    lag = numpy.median(fb - clock[numpy.searchsorted(clock, fb) - 1])
    boundaries = fb - lag + period / 2
    return numpy.diff(numpy.searchsorted(clock, boundaries))


def gain_ratio(point, vdd):
    """K_VCO VDD / f of a lock point (n, band, v_reg, kvco)."""
    n, _, _, kvco = point
    return kvco * vdd / (n * F_REF)


def steepest(points, vdd):
    """The lock point with the largest K_VCO VDD / f, the first of a tie."""
    if not points:
        raise ValueError("no lock points to choose from")
    ratios = [gain_ratio(point, vdd) for point in points]
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise ValueError(f"K_VCO VDD / f of {ratios} is not positive and finite")
    _, index = measure.worst(ratios, "max")
    return points[index]


def ripple_frequency(environment=None):
    """The ripple frequency that signoff passes in $SIGNOFF_RIPPLE_HZ."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_RIPPLE_HZ")
    if text is None:
        raise RuntimeError("$SIGNOFF_RIPPLE_HZ is not set; the row's at = { ripple_hz } sets it")
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"$SIGNOFF_RIPPLE_HZ = {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise RuntimeError(f"$SIGNOFF_RIPPLE_HZ = {text!r} is not a positive frequency")
    return value


def window(ripple_hz):
    """The fit's window after the settling time: whole ripple periods and at least LEAST_WINDOW.

    A period longer than LONGEST_WINDOW is fitted over the least part of it that the fit accepts,
    without a drift term, because a whole period at 100 kHz costs about an hour of CPU. The runs
    of cycles at each end start and stop up to a clock cycle inside the window, so it holds
    END_MARGIN more.
    """
    period = 1 / ripple_hz
    if period > LONGEST_WINDOW:
        return SETTLE_TIME, SETTLE_TIME + LEAST_PERIODS * period + END_MARGIN
    return SETTLE_TIME, SETTLE_TIME + max(1, math.ceil(LEAST_WINDOW / period - 1e-9)) * period


# lock points

def lock_points(corner_name):
    """(n, band, v_reg, kvco) for each N and every band that the controller can keep there, with the V_REG
    where it makes N x F_REF; the usual band comes first."""
    from pll import bandtable, model

    table = bandtable.read(bandtable.path(corner_name))
    if table.corner != corner_name:
        raise ValueError(f"the band table for {corner_name} names corner {table.corner}")
    parameters = model.LoopParameters.nominal(table)
    points = []
    for n in DIVIDES:
        for band, v_reg, kvco in model.lock_points(parameters, table, n):
            points.append((n, int(band), float(v_reg), float(kvco)))
    return points


def lock_trim(corner_name, n, band):
    """The pump trim that the search sets with band at N over most FB phases; the pump is off in this
    bench, so the trim moves only the current that the dump buffer takes."""
    from pll import bandtable, model

    table = bandtable.read(bandtable.path(corner_name))
    return model.usual_trim(table.f_hz[:, 1], n * F_REF, band)


# bench

def _level(name, high):
    return f"R{name} {'vdd' if high else '0'} {name} {LEVEL_OHM}"


def switch_nodes(band):
    """The ring's band-capacitor bottom plates that the band leaves on open switches."""
    return [f"xcore.xvco.s{stage}{bit}" for bit in range(3) if not (band >> bit) & 1 for stage in (1, 2, 3)]


def deck(n, band, v_reg, v_cp, vdd, ripple_hz, stop, max_step, ripple=RIPPLE_FRACTION, trim=spice.TRIM_NOMINAL):
    """pll_core with PUMP_EN low and V_REG held by the integrator, on a VDD with 1 % ripple."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    divide = [(n >> bit) & 1 for bit in range(5)]
    floating = " ".join(f"v({node})={SWITCH_START * v_reg:.6g}" for node in switch_nodes(band))
    rippled = f"dc {vdd} sin({vdd} {ripple * vdd:.6g} {ripple_hz:.6g} 0 0 0)"
    lines = [
        "* supply with its ripple",
        f"Vsupply supply 0 {rippled}",
        f"Rsupply supply vdd {SUPPLY_OHM:g}",
        "",
        "* controller outputs and the stopped reference, each through 1 kohm from the rippled vdd",
        _level("ref", 0),
        _level("en", 1),
        _level("fast", 0),
        _level("cal", 0),
        _level("p0", 0),
        _level("p1", 0),
        _level("pump_en", 0),
    ]
    lines += [_level(f"b{bit}", level) for bit, level in enumerate(bits)]
    lines += [_level(f"n{bit}", level) for bit, level in enumerate(divide)]
    lines += ["* the trim bits from sources that ripple as vdd does", *spice.trim_lines(trim, rippled)]
    lines += [
        "",
        "* the duty monitor disabled, its output tied low as the transient core holds its averager alone",
        "Xcore vdd 0 ref en fast cal p0 p1 pump_en b0 b1 b2 n0 n1 n2 n3 n4 clk_out fb 0 0 0 0 0 0 0 0 0 0 "
        "trim0 trim1 trim2 trim3 trim4 pll_core",
        "Cpad clk_out 0 1p",
        "",
        "* the filter starts charged to the lock point with V_CP where the op-amp holds it, and the",
        "* idle pump leaves the integrator holding it there",
        f".ic v(xcore.vreg)={v_reg:.6g} v(xcore.vcp)={v_cp:.6g} v(xcore.xfilter.nz)={v_cp:.6g} "
        f"v(xcore.xfilter.np)={v_cp:.6g}",
        "",
        "* a band capacitor on an open switch swings below VSS and pumps its bottom plate up through the",
        "* switch for microseconds, which moves the frequency by 0.1 % or more, so each such plate",
        "* starts near where the pumping stops",
        *([f".ic {floating}"] if floating else []),
        "",
        "* the ring would rest at its metastable point, so a short pulse starts it at 1 ns",
        "Ikick 0 xcore.xvco.n1 pulse(0 300u 1n 50p 50p 200p 1)",
        "",
        "* without a shunt the operating point fails at ff and -40 C and the bias comes up unstarted;",
        "* 1 tohm on every node leaks under 1 pa into V_CP, a drift that the fit takes out",
        ".options method=trap klu rshunt=1e12",
        f".tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}",
        ".save " + " ".join(SAVED),
    ]
    return "\n".join(lines)


def snapshot(folder):
    """Copies of the included netlists in the run folder, so that every simulation of a run sees the same ones."""
    kept = Path(folder) / "netlists"
    kept.mkdir(parents=True, exist_ok=True)
    copies = []
    for name in INCLUDES:
        copy = kept / Path(name).name
        source = spice.transient_core(folder) if name == spice.CORE else spice.ROOT / name
        copy.write_text(Path(source).read_text())
        copies.append(copy.resolve())
    return copies


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_point(vectors, n, vdd, ripple_hz, start, stop):
    """Pushing at the ring's output and at the pad, the mean V_REG and the divider's count, from one run."""
    t = vectors["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    v_reg = measure.mean_difference(t, vectors["v(xcore.vreg)"], 0.0, start, stop)
    ring_edges = measure.crossings(t, vectors["v(xcore.xvco.rout)"], v_reg / 2)
    pad_edges = measure.crossings(t, vectors["v(clk_out)"], vdd / 2)
    fb_edges = measure.crossings(t, vectors["v(fb)"], vdd / 2)
    counts = divide_counts(ring_edges, fb_edges, start, stop)
    ring = pushing(ring_edges, t, vectors["v(vdd)"], ripple_hz, start, stop, cycles=n)
    pad = pushing(pad_edges, t, vectors["v(vdd)"], ripple_hz, start, stop, cycles=n)
    thinned = numpy.unique(numpy.append(numpy.arange(0, len(t), max(1, len(t) // 4000)), len(t) - 1))
    return {"ring": ring, "pad": pad, "v_reg": v_reg, "counts": counts, "ring_edges": ring_edges,
            "pad_edges": pad_edges, "fb_edges": fb_edges,
            "vdd_time": t[thinned], "vdd": vectors["v(vdd)"][thinned]}


def run(folder=None):
    corner = spice.corner()
    vdd = corner["vdd"]
    ripple_hz = ripple_frequency()
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
    figures = {"ripple_hz": ripple_hz}
    cpu = _cpu()

    # one lock point, the one with the largest K_VCO VDD / f (DR6), over every band the controller can keep
    points = lock_points(corner["name"])
    for index, point in enumerate(points):
        other = any(earlier[0] == point[0] for earlier in points[:index])
        figures[f"kvco_vdd_over_f_n{point[0]}" + (f"_b{point[1]}" if other else "")] = gain_ratio(point, vdd)
    n, band, v_reg, _ = steepest(points, vdd)
    target = n * F_REF
    trim = lock_trim(corner["name"], n, band)
    figures["n"] = n
    figures["band"] = band
    figures["trim"] = trim
    figures["vreg_set_v"] = v_reg

    start, stop = window(ripple_hz)
    includes = snapshot(folder)
    max_step = 1 / target / STEPS_PER_CYCLE

    # V_CP must start where the op-amp holds it (V_REF plus its offset), or the filter's
    # R2 C2 tail moves V_REG for the first microsecond; a short run without ripple finds it
    held = spice.run(f"pushing_n{n}_hold", deck(n, band, v_reg, vdd / 2, vdd, ripple_hz, HOLD_TIME[1], max_step,
                                                 ripple=0.0, trim=trim), folder, includes=includes)
    v_cp = measure.mean_difference(held["time"], held["v(xcore.vcp)"], 0.0, *HOLD_TIME)
    figures["vcp_set_v"] = v_cp

    vectors = spice.run(f"pushing_n{n}", deck(n, band, v_reg, v_cp, vdd, ripple_hz, stop, max_step, trim=trim),
                        folder, includes=includes)
    point = measure_point(vectors, n, vdd, ripple_hz, start, stop)
    figures["vreg_v"] = point["v_reg"]
    figures["f_mhz"] = point["ring"]["f_hz"] / 1e6
    figures["f_error_pct"] = 100 * (point["ring"]["f_hz"] / target - 1)
    figures["vdd_ripple_pct"] = 100 * point["ring"]["vdd_ripple_fraction"]
    figures["phase_deg"] = point["ring"]["phase_deg"]
    figures["phase_pad_deg"] = point["pad"]["phase_deg"]
    figures["fb_periods"] = len(point["counts"])
    figures["fb_cycles_min"] = int(point["counts"].min())
    figures["fb_cycles_max"] = int(point["counts"].max())
    numpy.savez(folder / POINTS_FILE, corner=corner["name"], ripple_hz=ripple_hz, start=start, stop=stop,
                divides=numpy.array([n]), **{f"{name}_n{n}": point[name] for name in
                                             ("ring_edges", "pad_edges", "fb_edges", "vdd_time", "vdd")})
    figures["cpu_s"] = _cpu() - cpu

    failures = []
    if len(point["counts"]) < LEAST_FB_PERIODS or numpy.any(point["counts"] != n):
        failures.append(f"the divider set to N = {n} gave FB periods of {int(point['counts'].min())} to "
                        f"{int(point['counts'].max())} cycles over {len(point['counts'])} periods")
    if abs(point["ring"]["f_hz"] / target - 1) > FREQUENCY_TOLERANCE:
        failures.append(f"N = {n} runs at {point['ring']['f_hz'] / 1e6:.1f} MHz, more than "
                        f"{100 * FREQUENCY_TOLERANCE:.0f} % from {target / 1e6:.0f} MHz")
    if failures:
        raise PushingFailure("; ".join(failures), figures)
    figures["pushing_pct_per_pct"] = point["ring"]["pct_per_pct"]
    figures["pushing_pct_per_pct_err"] = point["ring"]["pct_per_pct_err"]
    figures["pushing_pad_pct_per_pct"] = point["pad"]["pct_per_pct"]
    figures["pushing_pad_pct_per_pct_err"] = point["pad"]["pct_per_pct_err"]
    return figures


def plot(folder, out):
    """Frequency deviation at the ring and at the pad for each N of a run, against the limit's share of VDD."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        data = numpy.load(Path(folder) / POINTS_FILE)
    except OSError as error:
        raise ValueError(f"cannot read {Path(folder) / POINTS_FILE}: {error}") from None
    ripple_hz, start, stop = float(data["ripple_hz"]), float(data["start"]), float(data["stop"])
    divides = [int(n) for n in data["divides"]]
    figure, axes = pyplot.subplots(len(divides), 1, sharex=True, figsize=(6, 2.4 * len(divides)), dpi=90,
                                   squeeze=False)
    for axis, n in zip(axes[:, 0], divides):
        t, vdd = data[f"vdd_time_n{n}"], data[f"vdd_n{n}"]
        stop = min(stop, t[-1])
        inside = (t >= start) & (t <= stop)
        periods = (stop - start) * ripple_hz
        supply = fundamental(t[inside], vdd[inside], ripple_hz, weights=_time_weights(t[inside]),
                             order=1 if periods >= HALF_PERIOD else 0)
        axis.plot(t[inside] * 1e6, LIMIT * 100 * (vdd[inside] / supply["offset"] - 1), color="0.6", lw=0.8,
                  label=f"{LIMIT} x VDD deviation")
        for name, colour in (("ring", "C0"), ("pad", "C1")):
            first, last, frequencies = span_frequencies(data[f"{name}_edges_n{n}"], n)
            kept = (first >= start) & (last <= stop)
            mean = numpy.mean(frequencies[kept])
            result = pushing(data[f"{name}_edges_n{n}"], t, vdd, ripple_hz, start, stop, cycles=n)
            axis.plot((first[kept] + last[kept]) / 2 * 1e6, 100 * (frequencies[kept] / mean - 1), color=colour,
                      lw=0.8, label=f"{name}, {result['pct_per_pct']:.4f} %/%")
        axis.set_ylabel(f"N = {n}, df/f (%)")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("time (us)")
    axes[0, 0].set_title(f"supply pushing, {data['corner']}, {ripple_hz / 1e6:g} MHz ripple of 1 %", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def show(figures):
    for name, value in figures.items():
        if isinstance(value, (int, numpy.integer)) and not isinstance(value, bool):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def main(arguments):
    if arguments[:1] == ["plot"] and len(arguments) == 3:
        try:
            plot(arguments[1], arguments[2])
        except (KeyError, ValueError) as error:
            print(f"pushing plot failed: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments:
        print("usage: python3 -m pll.pushing [plot RUN_FOLDER PNG]", file=sys.stderr)
        return 2
    try:
        show(run())
    except PushingFailure as failure:
        show(failure.figures)
        print(f"pushing failed: {failure}", file=sys.stderr)
        return 1
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pushing failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
