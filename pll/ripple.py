import math

import numpy

from pll import measure

AMPLITUDE = 20e-3
FREQUENCY = 1e6
START = 0.5e-6
WINDOW = 2e-6
LEAST_EDGES = 16


class RippleFailure(RuntimeError):
    pass


def time_interval_error(edges, start, stop):
    """Edge times inside [start, stop] and their time-interval error against a line fitted over the
    edge count, so that a constant frequency offset leaves no error."""
    edges = measure._edges(edges, "clock edges", 2)
    start, stop = measure._window(start, stop)
    times = edges[(edges >= start) & (edges <= stop)]
    if len(times) < LEAST_EDGES:
        raise ValueError(f"{len(times)} clock edges in the window, fewer than {LEAST_EDGES}")
    periods = numpy.diff(times)
    typical = numpy.median(periods)
    if numpy.any(periods < 0.5 * typical) or numpy.any(periods > 1.5 * typical):
        raise ValueError("the clock misses or doubles an edge in the window")
    count = numpy.arange(len(times), dtype=float)
    slope, offset = numpy.polyfit(count, times, 1)
    return times, times - (offset + slope * count)


def tone(times, error, frequency):
    """Amplitude (s) and phase (rad, of a cosine) of the error at frequency, fitted together with a
    line; the window must hold at least one whole period."""
    times = measure._vector(times, "edge times", LEAST_EDGES)
    error = measure._vector(error, "time-interval error", LEAST_EDGES)
    if len(times) != len(error):
        raise ValueError(f"{len(error)} errors for {len(times)} edges")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not positive")
    if (times[-1] - times[0]) * frequency < 1:
        raise ValueError("the window holds less than one period of the tone")
    middle = (times[0] + times[-1]) / 2
    angle = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.ones_like(times), times - middle, numpy.cos(angle), numpy.sin(angle)])
    solution, *_ = numpy.linalg.lstsq(basis, error, rcond=None)
    return float(math.hypot(solution[2], solution[3])), float(math.atan2(-solution[3], solution[2]))


def tie_figures(edges, start, stop, frequency):
    """Peak-to-peak time-interval error with the line removed, and twice the fitted tone, in ps."""
    times, error = time_interval_error(edges, start, stop)
    amplitude, phase = tone(times, error, frequency)
    return {"tie_pp_ps": float(numpy.ptp(error)) * 1e12, "tie_tone_pp_ps": 2 * amplitude * 1e12,
            "tie_tone_phase_deg": math.degrees(phase), "tie_edges": len(times)}


def run(blocks_figures):
    """The transistor loop at N = 18 from the preset band, as the loop bench runs it, with a sinusoid on
    VDD from START on and no phase step; the pad's error over the last WINDOW of the run."""
    from pll import loop, spice

    corner = spice.corner()
    band, trim, _, parameters, table = loop.loop_inputs(blocks_figures)
    result = {"preset_band": band, "trim": trim, "ripple_mv": AMPLITUDE * 1e3, "ripple_hz": FREQUENCY}
    settled, vectors, close, _ = loop.settling_run(corner, band, blocks_figures, parameters, table,
                                                   ripple=(AMPLITUDE, FREQUENCY, START), trim=trim)
    result.update(settled)
    stop = settled["sim_us"] * 1e-6
    start = stop - WINDOW
    if start < START + 1e-6:
        raise RippleFailure(f"the window starts {(start - START) * 1e6:.2f} us after the ripple, under 1 us")
    result["tie_start_us"] = start * 1e6
    result["tie_stop_us"] = stop * 1e6
    edges = measure.crossings(vectors["time"], vectors["v(clk_out)"], corner["vdd"] / 2)
    result.update(tie_figures(edges, start, stop, FREQUENCY))
    return result

