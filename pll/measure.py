import math

import numpy


def _vector(values, name, least=1):
    try:
        vector = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if vector.ndim != 1 or len(vector) < least:
        raise ValueError(f"{name} needs at least {least} values in one dimension")
    if not numpy.all(numpy.isfinite(vector)):
        raise ValueError(f"{name} holds NaN or infinity")
    return vector


def _edges(values, name, least=1):
    edges = _vector(values, name, least)
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError(f"{name} are not in increasing order")
    return edges


def _waveform(t, *signals):
    t = _vector(t, "time", 2)
    if numpy.any(numpy.diff(t) < 0):
        raise ValueError("time is not sorted")
    if t[-1] <= t[0]:
        raise ValueError("time does not advance")
    vectors = []
    for index, signal in enumerate(signals):
        if numpy.ndim(signal) == 0:
            signal = numpy.full(len(t), signal, dtype=float)
        vector = _vector(signal, f"signal {index}", 2)
        if len(vector) != len(t):
            raise ValueError(f"signal {index} has {len(vector)} points for {len(t)} time points")
        vectors.append(vector)
    return t, vectors


def _window(start, stop, first=None, last=None):
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if first is not None:
        slack = 1e-9 * (stop - start)
        if start < first - slack or stop > last + slack:
            raise ValueError(f"window [{start}, {stop}] is outside the data [{first}, {last}]")
    return start, stop


def _mean_over(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, t, y)], y[inside], [numpy.interp(stop, t, y)]))
    return numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2 / (stop - start)


def crossings(t, v, level, rising=True):
    """Linearly interpolated times at which v passes level in one direction."""
    t, (v,) = _waveform(t, v)
    if not math.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    before, after = v[:-1] - level, v[1:] - level
    if rising:
        index = numpy.flatnonzero((before < 0) & (after >= 0))
    else:
        index = numpy.flatnonzero((before > 0) & (after <= 0))
    share = before[index] / (before[index] - after[index])
    return t[index] + share * (t[index + 1] - t[index])


def _rises(t, v, level, start, stop):
    t, (v,) = _waveform(t, v)
    start, stop = _window(start, stop, t[0], t[-1])
    edges = crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise ValueError(f"fewer than two rising crossings of {level} in [{start}, {stop}]")
    return edges


def frequency(t, v, level, start, stop):
    """Mean frequency over the whole cycles between rising crossings inside [start, stop]."""
    edges = _rises(t, v, level, start, stop)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, start, stop):
    """High time over period, summed over the whole cycles between rising crossings of level in [start, stop]."""
    rises = _rises(t, v, level, start, stop)
    falls = crossings(t, v, level, rising=False)
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling crossings of {level} between rises at {first:.6g} and {second:.6g} s")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


def edge_times(t, v, low, high, start, stop):
    """Mean low-to-high rise time and high-to-low fall time of the whole edges inside [start, stop]."""
    t, (v,) = _waveform(t, v)
    start, stop = _window(start, stop, t[0], t[-1])
    if not low < high:
        raise ValueError(f"levels {low} and {high} are not in order")
    result = []
    for rising, first, last in ((True, low, high), (False, high, low)):
        begins = crossings(t, v, first, rising)
        ends = crossings(t, v, last, rising)
        begins = begins[(begins >= start) & (begins <= stop)]
        spans = []
        for begin in begins:
            later = ends[ends > begin]
            if len(later) and later[0] <= stop:
                spans.append(later[0] - begin)
        if not spans:
            raise ValueError(f"no whole {'rising' if rising else 'falling'} edge in [{start}, {stop}]")
        result.append(float(numpy.mean(spans)))
    return tuple(result)


def _pairing(ref_edges, fb_edges):
    """For each FB edge, the index of its nearest REF edge (-1 beyond half a period of all) and its error."""
    after = numpy.searchsorted(ref_edges, fb_edges).clip(1, len(ref_edges) - 1)
    before = after - 1
    nearest = numpy.where(fb_edges - ref_edges[before] <= ref_edges[after] - fb_edges, before, after)
    period = numpy.median(numpy.diff(ref_edges))
    error = fb_edges - ref_edges[nearest]
    nearest[numpy.abs(error) >= period / 2] = -1
    return nearest, error, period


def phase_errors(ref_edges, fb_edges):
    """FB edge time minus its nearest REF edge time, for each paired REF edge (positive: FB lags)."""
    ref_edges = _edges(ref_edges, "REF edges", 2)
    fb_edges = _edges(fb_edges, "FB edges", 1)
    if abs(len(ref_edges) - len(fb_edges)) > 1:
        raise ValueError(f"{len(ref_edges)} REF edges against {len(fb_edges)} FB edges")
    nearest, error, period = _pairing(ref_edges, fb_edges)
    if numpy.any(numpy.abs(numpy.abs(error) - period / 2) < 0.05 * period):
        raise ValueError("an FB edge lies about halfway between two REF edges")
    paired = nearest[nearest >= 0]
    if len(paired) != len(numpy.unique(paired)):
        raise ValueError("two FB edges pair with one REF edge")
    if len(paired) < len(fb_edges) - 1 or len(paired) == 0 or paired[-1] - paired[0] + 1 != len(paired):
        raise ValueError("a REF edge between paired edges has no FB edge")
    return error[nearest >= 0]


def lock_decision(ref_edges, fb_edges, start, stop, pp_limit=20e-12, mean_limit=100e-12):
    """Lock inside [start, stop]: one FB edge for each REF edge, steady and small phase error.

    Each FB edge is counted with its nearest REF edge, so a pair split by the window's edge still
    counts once. An FB with no edges at all gives locked False rather than an error.
    """
    ref_edges = _edges(ref_edges, "REF edges", 2)
    fb_edges = _edges(fb_edges, "FB edges") if len(fb_edges) else numpy.zeros(0)
    start, stop = _window(start, stop)
    inside = numpy.flatnonzero((ref_edges >= start) & (ref_edges <= stop))
    if len(inside) < 2:
        raise ValueError(f"fewer than two REF edges in [{start}, {stop}]")

    nearest, error, _ = _pairing(ref_edges, fb_edges)
    counts = numpy.bincount(nearest[nearest >= 0], minlength=len(ref_edges))[inside]
    single = inside[counts == 1]
    errors = numpy.array([error[nearest == index][0] for index in single])
    error_pp = float(numpy.ptp(errors)) if len(errors) else math.nan
    error_mean = float(numpy.mean(errors)) if len(errors) else math.nan
    locked = bool(numpy.all(counts == 1) and error_pp < pp_limit and abs(error_mean) <= mean_limit)
    return {"locked": locked, "ref_count": int(len(inside)), "fb_count": int(counts.sum()),
            "error_pp": error_pp, "error_mean": error_mean}


def mean_difference(t, a, b, start, stop):
    """Time-weighted mean of a - b over [start, stop]."""
    t, (a, b) = _waveform(t, a, b)
    start, stop = _window(start, stop, t[0], t[-1])
    return float(_mean_over(t, a - b, start, stop))


def reference_spur_dbc(out_edges, f_ref, start, stop):
    """Reference spur of a clock from its rising edges, as the sideband of the edges' sinusoidal error.

    spur = 20 log10(phi / 2), phi = 2 pi f_out A, A = amplitude of the time-interval error at f_ref.
    """
    edges = _edges(out_edges, "output edges", 2)
    f_ref = float(f_ref)
    if not math.isfinite(f_ref) or f_ref <= 0:
        raise ValueError(f"reference frequency {f_ref} is not positive")
    start, stop = _window(start, stop)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 8 or (edges[-1] - edges[0]) * f_ref < 1:
        raise ValueError(f"[{start}, {stop}] holds less than one reference cycle of edges")

    # fit line and sinusoid together, so a window of partial cycles leaves no slope in the tie
    count = numpy.arange(len(edges), dtype=float)
    angle = 2 * math.pi * f_ref * (edges - edges[0])
    basis = numpy.column_stack((numpy.ones(len(edges)), count, numpy.cos(angle), numpy.sin(angle)))
    (_, period, cosine, sine), *_ = numpy.linalg.lstsq(basis, edges - edges[0], rcond=None)
    if 2 * f_ref >= 1 / period:
        raise ValueError("reference frequency is above half the clock frequency")
    amplitude = math.hypot(cosine, sine)
    if amplitude == 0:
        return -math.inf
    phi = 2 * math.pi * amplitude / period
    return 20 * math.log10(phi / 2)


def average_power(t, current, volts, start, stop):
    """Power delivered by a supply source over [start, stop], from its ngspice branch current."""
    t, (current, volts) = _waveform(t, current, volts)
    start, stop = _window(start, stop, t[0], t[-1])

    # ngspice's branch current flows into the source's positive node, so a delivering source reads negative
    power = -float(_mean_over(t, volts * current, start, stop))
    if power <= 0:
        raise ValueError(f"the supply absorbs {-power:.3g} W on average; check the current's sign")
    return power


def worst(values, kind="max"):
    """The worst value and its index: the largest for kind 'max', the smallest for 'min'."""
    values = _vector(values, "values")
    if kind == "max":
        index = int(numpy.argmax(values))
    elif kind == "min":
        index = int(numpy.argmin(values))
    else:
        raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
    return float(values[index]), index


def band_overlap(f_low_per_band, f_high_per_band):
    """Least overlap of adjacent bands, band 0 fastest: f_high[k + 1] - f_low[k]."""
    low = _vector(f_low_per_band, "f_low", 2)
    high = _vector(f_high_per_band, "f_high", 2)
    if len(low) != len(high):
        raise ValueError(f"{len(low)} low frequencies for {len(high)} high ones")
    if numpy.any(low >= high):
        raise ValueError("a band's low frequency is not below its high frequency")
    if numpy.any(numpy.diff(low + high) >= 0):
        raise ValueError("bands are not ordered from fastest to slowest")
    return float(numpy.min(high[1:] - low[:-1]))
