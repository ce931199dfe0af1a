import math
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy

from pll import measure, spice
from pll.pushing import SWITCH_START, switch_nodes

F_REF = 40e6
PERIOD = 1 / F_REF
N_LOCK = 18
TARGET_HZ = N_LOCK * F_REF
BANDS = 8
MID_FRACTION = 0.65
TRANSISTOR_INCLUDES = ("spice/pfd.spice", "spice/divider.spice", "spice/regulator.spice", "spice/pll_core.spice")
BEHAVIOURAL_INCLUDES = ("spice/pfd.spice", "benches/behavioural/divider_model.sp", "spice/regulator.spice",
                        "spice/pll_core.spice", "benches/behavioural/vco_model.sp")
MODELLED = {"vco"}
RING_OFFSET_LIMIT = 0.05

CLOSE_TIME = 60e-9
PHASE_STEP = 2e-9
WINDOW_CYCLES = 40
MAX_STEP = 28e-12
SAVED = ("v(ref)", "v(fb)", "v(xcore.vcp)", "v(xcore.vref)", "v(xcore.vreg)", "v(clk_out)", "i(vsupply)")
IN_LOCK = ("static_phase_error_ps", "static_phase_error_signed_ps", "vcp_offset_mv", "ref_spur_dbc", "power_mw",
           "duty_pct")

# The method of each corner is part of the design. The behavioural settling run costs as much CPU as the
# transistor run at ss_hot and ff_cold (the level shifter, the driver and the rest of the loop still run
# at 720 MHz on transistors), and its divider's time quantization puts 10 to 20 ps outliers into the
# phase error, so every corner runs on transistors and no corner uses the two runs. A settling run
# longer than CYCLE_LIMIT fails rather than switching method.
TWO_RUN = frozenset()
CYCLE_LIMIT = 200

# ten transistor cycles started in lock, once with FB late and once with FB early by TEN_STEP
TEN_CYCLES = 10
TEN_STEP = 500e-12
TEN_OPENING = 150e-9
TEN_SETTLE = 100e-9

# the ring offset from the last 40 ns of the CAL run, 29 cycles at 720 MHz
OFFSET_WINDOW = 40e-9

# a REF phase step after the in-lock window, small enough that V_CP's excursion stays within the
# op-amp's linear range; the run prints that excursion
STEP_DELAY = 200e-12

# a run with VDD ripple goes on this many reference cycles past its in-lock window, in place of the step
RIPPLE_CYCLES = 40


class Unsettled(RuntimeError):
    pass


def preset_band(blocks_figures):
    """The band that the band search keeps for 720 MHz from the bands' frequencies at V_MID. Where a
    near tie lets it keep either of two, the usual one is run, because a second transistor loop would
    double the bench."""
    from pll import model

    frequencies = []
    for band in range(BANDS):
        key = f"f_mid_mhz_b{band}"
        if key not in blocks_figures:
            raise ValueError(f"blocks figures lack {key}")
        frequencies.append(float(blocks_figures[key]) * 1e6)
    frequencies = numpy.array(frequencies)
    if not numpy.all(numpy.isfinite(frequencies)):
        raise ValueError("a band frequency at V_MID is not finite")
    return int(model.kept_bands(frequencies, TARGET_HZ)[0]), frequencies


def loop_inputs(blocks_figures):
    """Preset band, its trim, the bands' frequencies at V_MID, and model_inputs with the pump currents
    that the blocks bench measured at that trim."""
    from pll import model

    band, frequencies = preset_band(blocks_figures)
    trim = model.usual_trim(frequencies, TARGET_HZ, band)
    parameters, table = model_inputs(blocks_figures)
    parameters = model.trimmed(parameters, model.trim_currents(blocks_figures), trim)
    return band, trim, frequencies, parameters, table


def method(corner):
    return "two_run" if corner in TWO_RUN else "transistor"


def _control(name, level):
    return f"R{name} {'high' if level else 'low'} {name} 1k"


def reference_source(ref_delay, stop, step=None):
    """REF's source: a pulse train from ref_delay, or with step = (time, delay) the same edges as a
    piecewise-linear source in which every rising edge after time comes delay later."""
    if step is None:
        return [f"Vclock ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"]
    time, delay = step
    points = ["0 0"]
    for index in range(int(math.ceil((stop - ref_delay) / PERIOD)) + 1):
        edge = ref_delay + index * PERIOD
        edge += delay if edge > time else 0.0
        points += [f"{edge:.9e} 0", f"{edge + 100e-12:.9e} {{vdd}}", f"{edge + PERIOD / 2:.9e} {{vdd}}",
                   f"{edge + PERIOD / 2 + 100e-12:.9e} 0"]
    rows = [" ".join(points[first:first + 8]) for first in range(0, len(points), 8)]
    return ["Vclock ref_source 0 pwl(" + rows[0], *(f"+ {row}" for row in rows[1:]), "+ )"]


def supply_source(ripple=None):
    if ripple is None:
        return "Vsupply supply 0 {vdd}"
    amplitude, frequency, start = ripple
    return f"Vsupply supply 0 sin({{vdd}} {amplitude:.6g} {frequency:.6g} {start:.6e})"


def deck(band, ref_delay, stop, close=CLOSE_TIME, behavioural=None, start=None, step=None, plates=None,
         ripple=None, trim=spice.TRIM_NOMINAL):
    """Loop deck around pll_core at N = 18 in the given band.

    behavioural holds the oscillator model's parameters (fvco0, kvco) for a settling run with the
    behavioural ring and divider. start holds V_REG and V_CP for a run started in lock, with CAL low
    throughout and the pump enabled at close. step = (time, delay) moves every REF edge after time
    later by delay. plates is the level (V) at which the band capacitors on open switches start.
    ripple = (amplitude, frequency, start) adds a sinusoid to VDD from start on.
    """
    code = [(band >> bit) & 1 for bit in range(3)]
    divide = [(N_LOCK >> bit) & 1 for bit in range(5)]
    cal_level = "0" if start else "{vdd}"
    lines = [
        "* supply and reference",
        supply_source(ripple),
        "Rsupply supply vdd 0.1",
        *reference_source(ref_delay, stop, step),
        "Rclock ref_source ref 50",
        "",
        "* logic levels through 1 kohm",
        "Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        f"Vcal cal_source 0 pwl(0 {cal_level} {close:.6e} {cal_level} {close + 100e-12:.6e} 0)",
        f"Vpump pump_source 0 pwl(0 0 {close:.6e} 0 {close + 100e-12:.6e} {{vdd}})",
        "Rcal cal_source cal 1k",
        "Rpump pump_source pump_en 1k",
        _control("en", 1),
        _control("fast", 0),
        _control("p0", 0),
        _control("p1", 0),
    ]
    lines += [_control(f"b{bit}", level) for bit, level in enumerate(code)]
    lines += [_control(f"n{bit}", level) for bit, level in enumerate(divide)]
    lines += spice.trim_lines(trim, "{vdd}")
    lines += [
        "",
        "* the duty monitor disabled, its output tied low as the transient core holds its averager alone",
        "Xcore vdd 0 ref en fast cal p0 p1 pump_en b0 b1 b2 n0 n1 n2 n3 n4 clk_out fb low low low low low low low low low low "
        "trim0 trim1 trim2 trim3 trim4 pll_core",
        "Cpad clk_out 0 1p",
        "",
    ]
    if behavioural:
        lines += [
            "* oscillator and divider models fitted to the blocks bench at this corner",
            ".param " + " ".join(f"{name}={value:.6e}" for name, value in behavioural.items()),
            f".param vmid={{{MID_FRACTION}*vdd}} nratio={N_LOCK} count0=0",
        ]
    else:
        lines += [
            "* the ring rests at its metastable dc point and would start from numerical noise, at a time that",
            "* changes from run to run, so a short pulse starts it at 1 ns; an .ic on the same node stops the",
            "* operating point converging",
            ".nodeset v(xcore.xvco.n1)=0",
            "Ikick 0 xcore.xvco.n1 pulse(0 300u 1n 50p 50p 200p 1)",
        ]
        floating = switch_nodes(band)
        if floating and plates is not None:
            lines += [
                "* a band capacitor on an open switch is pumped up through the switch for microseconds after",
                "* the ring starts, which drifts the ring as the loop settles; in the chip the band has run",
                "* through the search and the preset wait, so each such plate starts where the pumping stops",
                ".ic " + " ".join(f"v({node})={plates:.6g}" for node in floating),
            ]
    if start:
        lines += [
            "* the filter capacitors hold the lock point, V_CP - V_REG, from the settling run",
            f".ic v(xcore.vreg)={start['v_reg']:.6e} v(xcore.vcp)={start['v_cp']:.6e}",
            f".nodeset v(xcore.vref)={start['v_ref']:.6e}",
        ]
    else:
        lines.append(".nodeset v(xcore.vref)={vdd/2} v(xcore.vcp)={vdd/2} v(xcore.vreg)={0.65*vdd}")
    lines += [
        "",
        "* the operating point fails at ff and -40 C without a shunt, and ngspice's transient fallback then",
        "* starts the bias filter from zero; 1 tohm on every node is far below any leakage that matters",
        ".options method=trap klu rshunt=1e12",
        f".tran 20p {stop:.6e} 0 {MAX_STEP:.3e}",
        ".save " + " ".join(SAVED),
    ]
    return "\n".join(lines)


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _edges(vectors, name, vdd):
    return measure.crossings(vectors["time"], vectors[name], vdd / 2)


def _first_feedback_edge(vectors, vdd, after):
    edges = _edges(vectors, "v(fb)", vdd)
    edges = edges[edges > after]
    if not len(edges):
        raise RuntimeError("FB does not toggle before the loop closes; the ring or the divider is not running")
    return float(edges[0])


def _ended(vectors, stop):
    """A raw file of a stopped run still holds its vectors, so the run must reach its stop time."""
    end = float(vectors["time"][-1])
    if end < stop * (1 - 1e-9):
        raise RuntimeError(f"the run ended at {end * 1e6:.4f} us, before its stop time {stop * 1e6:.4f} us")


def figures(vectors, vdd, stop, end=None):
    """Lock over the 40 reference cycles up to stop, and the in-lock figures only when the run locked;
    the run itself must reach end (stop when not given)."""
    _ended(vectors, stop if end is None else end)
    t = vectors["time"]
    start = stop - WINDOW_CYCLES * PERIOD
    ref_edges = _edges(vectors, "v(ref)", vdd)
    fb_edges = _edges(vectors, "v(fb)", vdd)
    decision = measure.lock_decision(ref_edges, fb_edges, start, stop)
    result = {
        "locked": int(decision["locked"]),
        "ref_count": decision["ref_count"],
        "fb_count": decision["fb_count"],
        "error_pp_ps": decision["error_pp"] * 1e12,
        "error_mean_ps": decision["error_mean"] * 1e12,
        "vreg_v": measure.mean_difference(t, vectors["v(xcore.vreg)"], 0.0, start, stop),
        "f_out_mhz": measure.frequency(t, vectors["v(clk_out)"], vdd / 2, start, stop) / 1e6,
    }
    if not decision["locked"]:
        return result

    out_edges = _edges(vectors, "v(clk_out)", vdd)
    result.update({
        "static_phase_error_ps": abs(decision["error_mean"]) * 1e12,
        "static_phase_error_signed_ps": decision["error_mean"] * 1e12,
        "vcp_offset_mv": abs(measure.mean_difference(t, vectors["v(xcore.vcp)"], vectors["v(xcore.vref)"],
                                                     start, stop)) * 1e3,
        "ref_spur_dbc": measure.reference_spur_dbc(out_edges, F_REF, start, stop),
        "power_mw": measure.average_power(t, vectors["i(vsupply)"], vdd, start, stop) * 1e3,
        "duty_pct": measure.duty_cycle(t, vectors["v(clk_out)"], vdd / 2, start, stop) * 100,
    })
    return result


def phase_errors(ref_edges, fb_edges, close, stop, reset_width=0.0):
    """The PFD's comparisons from the first REF edge after the close to the last REF edge by stop,
    FB edge minus REF edge, and the edges that the PFD lost as cycle slips.

    Edges are paired by count from the close, as the tristate PFD pairs them, so the error may run
    past half a period during acquisition up to the PFD's range of a full period either way.
    """
    from pll import model

    ref_edges = measure._edges(ref_edges, "REF edges", 2)
    fb_edges = measure._edges(fb_edges, "FB edges", 1)
    ref_edges = ref_edges[(ref_edges > close) & (ref_edges <= stop)]
    if len(ref_edges) < 2:
        raise ValueError("fewer than two REF edges after the close")

    # an FB edge a period past the last REF edge would wait for a REF edge that is not in the list
    fb_edges = fb_edges[(fb_edges > close) & (fb_edges <= ref_edges[-1] + PERIOD)]
    errors, slips = model.pfd_errors(ref_edges, fb_edges, reset_width)
    if len(errors) < 2:
        raise ValueError(f"the PFD makes {len(errors)} comparisons after the close")
    return errors, slips


def cycle_errors(ref_edges, fb_edges, close, stop, reset_width=0.0):
    return phase_errors(ref_edges, fb_edges, close, stop, reset_width)[0]


def model_error_pct(transistor, model):
    """RMS of the model's per-cycle phase error less the transistor run's, in % of the transistor RMS."""
    transistor = measure._vector(transistor, "transistor phase error", 2)
    model = measure._vector(model, "model phase error", 2)
    if len(transistor) != len(model):
        raise ValueError(f"{len(model)} model cycles against {len(transistor)} transistor cycles")
    scale = math.sqrt(float(numpy.mean(transistor ** 2)))
    if scale == 0:
        raise ValueError("the transistor phase error is zero in every cycle")
    return 100 * math.sqrt(float(numpy.mean((model - transistor) ** 2))) / scale


def model_inputs(blocks_figures, corner_name=None):
    """Small-signal loop parameters from this run's blocks figures, and a band table over V_MID and half
    a band step either side from the same run's rings, which holds the whole settling of a loop that
    starts at V_MID; the table is named for corner_name, or for the signoff corner without one."""
    from pll import bandtable, model

    parameters = model.parameters_from_blocks(blocks_figures, pulse=False)
    levels = ("low", "mid", "high")
    try:
        supplies = [float(numpy.mean([blocks_figures[f"ring_{name}_v_b{band}"] for band in range(BANDS)]))
                    for name in levels]
        frequencies = [[float(blocks_figures[f"ring_{name}_f_mhz_b{band}"]) * 1e6 for name in levels]
                       for band in range(BANDS)]
    except KeyError as missing:
        raise ValueError(f"blocks figures lack {missing.args[0]}") from None
    table = bandtable.BandTable(corner=corner_name or spice.corner()["name"], vdd=parameters.vdd, v_low=supplies[0],
                                v_mid=supplies[1], v_high=supplies[2], f_hz=numpy.array(frequencies),
                                tau_preset_s=parameters.tau_preset_s)
    return parameters, table


def large_signal(parameters, blocks_figures, band, trim=spice.TRIM_NOMINAL):
    """The loop parameters with the area run's figures, for the comparison over the acquisition; the
    area run must have used the loop's band and pump trim."""
    from pll import blocks

    if blocks_figures.get("area_band") != band:
        raise ValueError(f"the area run used band {blocks_figures.get('area_band')}, not the loop's band {band}")
    if blocks_figures.get("area_trim") != trim:
        raise ValueError(f"the area run used trim {blocks_figures.get('area_trim')}, not the loop's trim {trim}")
    return replace(parameters, **blocks.area_tables(blocks_figures))


def moved(table, offset):
    """The band table with its levels moved by offset volts."""
    from pll import bandtable

    return bandtable.BandTable(corner=table.corner, vdd=table.vdd, v_low=table.v_low + offset,
                               v_mid=table.v_mid + offset, v_high=table.v_high + offset, f_hz=table.f_hz,
                               tau_preset_s=table.tau_preset_s)


def ring_offset(vectors, vdd, table, band):
    """V_REG that the ring needs in pll_core beyond what the ring bench gives for the same frequency,
    from the last OFFSET_WINDOW of the CAL run, where the regulator holds the preset and the ring, the
    level shifter, the driver and the divider run as in the chip."""
    t = vectors["time"]
    stop = float(t[-1])
    start = stop - OFFSET_WINDOW
    frequency = measure.frequency(t, vectors["v(clk_out)"], vdd / 2, start, stop)
    supply = measure.mean_difference(t, vectors["v(xcore.vreg)"], 0.0, start, stop)
    expected = table.voltage(band, frequency)
    if expected is None:
        raise ValueError(f"band {band} does not reach {frequency / 1e6:.1f} MHz within the ring table")
    offset = supply - expected
    if abs(offset) > RING_OFFSET_LIMIT:
        raise ValueError(f"the ring in pll_core runs {offset * 1e3:+.1f} mV away from the ring bench")
    return offset, frequency, supply


def run_cycles(parameters, table, band, v_reg0, phase_error0):
    """Reference cycles of a settling run: the model's settling time, the cycle at which its last 40
    cycles first meet the lock criterion, plus a 40-cycle window over which the run is judged."""
    from pll import model

    settling = model.settling_cycles(parameters, table, n=N_LOCK, band=band, v_reg0=v_reg0,
                                     phase_error0_s=phase_error0)
    if not (isinstance(settling, (int, numpy.integer)) and settling > 0):
        raise Unsettled(f"the model gives no settling time ({settling!r})")
    return int(settling) + WINDOW_CYCLES, int(settling)


def lock_level(table, band):
    """The table's V_REG for 720 MHz in the band."""
    v_lock = table.voltage(band, TARGET_HZ)
    if v_lock is None:
        raise ValueError(f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz within the ring table")
    return v_lock


def step_cycles(parameters, table, band):
    """Reference cycles after the REF phase step: the model's settling time from its own lock point."""
    from pll import model

    return int(model.settling_cycles(parameters, table, n=N_LOCK, band=band, v_reg0=lock_level(table, band),
                                     phase_error0_s=-STEP_DELAY))


def model_agreement(parameters, table, band, trajectory, v_reg0, slips=0):
    """model_error_pct of the sampled model started from the transistor run's own V_REG and first
    phase error. Both sides count cycle slips, and a different count leaves no comparison."""
    from pll import model

    simulated = model.simulate(parameters, table, n=N_LOCK, band=band, v_reg0=v_reg0,
                               phase_error0_s=float(trajectory[0]), cycles=len(trajectory))
    if simulated["slips"] != slips:
        raise ValueError(f"the model slips {simulated['slips']} cycles against the transistor run's {slips}")
    return model_error_pct(trajectory, numpy.asarray(simulated["phase_error_s"], dtype=float))


def step_agreement(parameters, table, band, deviation):
    """model_error_pct on the response to the REF phase step. Each side starts in its own lock, with
    filter and regulator at rest and the ring at 720 MHz, and each error is taken from its own static
    phase error, so deviation is the transistor run's error less its error in the window before the step.
    """
    from pll import model

    deviation = measure._vector(deviation, "phase step response", 2)
    v_lock = lock_level(table, band)
    cycles = len(deviation)
    resting = model.simulate(parameters, table, n=N_LOCK, band=band, v_reg0=v_lock, phase_error0_s=0.0,
                             cycles=cycles)["phase_error_s"]
    static = float(numpy.mean(resting[-WINDOW_CYCLES:]))
    stepped = model.simulate(parameters, table, n=N_LOCK, band=band, v_reg0=v_lock,
                             phase_error0_s=float(deviation[0]) + static, cycles=cycles)
    if stepped["slips"]:
        raise ValueError(f"the model slips {stepped['slips']} cycles on a step of {deviation[0] * 1e12:.0f} ps")
    response = numpy.asarray(stepped["phase_error_s"], dtype=float) - static
    return {"model_error_pct": model_error_pct(deviation, response), "model_static_ps": static * 1e12}


def _simulate(name, text, includes, cells=None):
    includes = tuple(spice.transient_core() if name == spice.CORE else name for name in includes)
    return spice.run(name, text, includes=includes, cells=cells)


def _value_at(vectors, name, time):
    return float(numpy.interp(time, vectors["time"], vectors[name]))


def _peak(vectors, start, stop):
    """Largest |V_CP - V_REF| in [start, stop] (mV)."""
    t = vectors["time"]
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"no time points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(numpy.max(numpy.abs(vectors["v(xcore.vcp)"][inside] - vectors["v(xcore.vref)"][inside]))) * 1e3


def step_figures(vectors, vdd, parameters, table, band, result, window_stop, stop):
    """The REF phase step after the in-lock window: the transistor response against the model's, and
    the V_CP excursion that the step drives, beside the largest one in lock before it."""
    found = {"step_ps": STEP_DELAY * 1e12,
             "lock_vcp_peak_mv": _peak(vectors, window_stop - WINDOW_CYCLES * PERIOD, window_stop),
             "step_vcp_peak_mv": _peak(vectors, window_stop, stop)}
    if not result["locked"]:
        raise ValueError("the run is not in lock before the REF phase step")
    errors, slips = phase_errors(_edges(vectors, "v(ref)", vdd), _edges(vectors, "v(fb)", vdd), window_stop,
                                 stop - PERIOD / 2, parameters.reset_width_s)
    if slips:
        raise ValueError(f"the transistor loop slips {slips} cycles after the REF phase step")
    deviation = errors - result["static_phase_error_signed_ps"] * 1e-12
    found["step_first_ps"] = float(deviation[0]) * 1e12
    found["step_rms_ps"] = math.sqrt(float(numpy.mean(deviation ** 2))) * 1e12
    found["step_compared_cycles"] = len(deviation)
    found["step_lock_offset_mv"] = (result["vreg_v"] - lock_level(table, band)) * 1e3
    found.update(step_agreement(parameters, table, band, deviation))
    return found


def settling_run(corner, band, blocks_figures, parameters, table, behavioural=None, ripple=None,
                 trim=spice.TRIM_NOMINAL):
    """The loop from the preset with FB 2 ns behind REF, for the model's settling time and the window,
    then a REF phase step of STEP_DELAY and the model's settling time from that step. A run with ripple
    on VDD (see deck) has no phase step and goes on for RIPPLE_CYCLES after the window."""
    vdd = corner["vdd"]
    if behavioural:
        includes, cells, prefix = BEHAVIOURAL_INCLUDES, behavioural_cells(), "behavioural"
    else:
        includes, cells, prefix = TRANSISTOR_INCLUDES, None, "ripple" if ripple else "loop"

    # The preset is the regulator's own CAL mode, so the loop starts from a true dc point at V_MID.
    # A run that stays in CAL finds the FB edges and the ring's offset from the ring bench. The loop
    # then closes 1 ns before REF and REF comes 2 ns before an FB edge, so that no FB edge reaches the
    # PFD ahead of the first REF edge.
    plates = SWITCH_START * MID_FRACTION * vdd
    opening = _simulate(f"{prefix}_open", deck(band, 0.0, CLOSE_TIME + 2 * PERIOD, close=CLOSE_TIME + 3 * PERIOD,
                                                behavioural=behavioural, plates=plates, trim=trim), includes, cells)
    feedback = _first_feedback_edge(opening, vdd, CLOSE_TIME + PHASE_STEP + 1e-9)
    close = feedback - PHASE_STEP - 1e-9
    ref_delay = (feedback - PHASE_STEP) % PERIOD
    v_reg0 = _value_at(opening, "v(xcore.vreg)", close)
    result = {}
    if not behavioural:
        offset, frequency, supply = ring_offset(opening, vdd, table, band)
        table = moved(table, offset)
        result = {"ring_offset_mv": offset * 1e3, "cal_ring_f_mhz": frequency / 1e6, "cal_vreg_v": supply}

    cycles, settling = run_cycles(parameters, table, band, v_reg0, PHASE_STEP)
    if not behavioural and cycles > CYCLE_LIMIT:
        raise Unsettled(f"the transistor settling run needs {cycles} reference cycles at {corner['name']}, "
                        f"more than the design's {CYCLE_LIMIT}")
    if behavioural:
        after = 0
    else:
        after = RIPPLE_CYCLES if ripple else step_cycles(parameters, table, band)

    # the deck prints the stop time to 7 digits, so the run must be judged to that same rounded time
    window_stop = close + cycles * PERIOD
    stop = float(f"{close + (cycles + after) * PERIOD:.6e}")
    name = f"{prefix}_{corner['name']}"
    step = None if behavioural or ripple else (window_stop, STEP_DELAY)
    vectors = _simulate(name, deck(band, ref_delay, stop, close, behavioural=behavioural, step=step,
                                   plates=plates, ripple=ripple, trim=trim), includes, cells)
    result.update(figures(vectors, vdd, window_stop, stop))
    result.update({
        "model_settling_cycles": settling,
        "run_cycles": cycles,
        "step_cycles": after,
        "sim_us": stop * 1e6,
        "settled_us": (window_stop - close) * 1e6,
        "vreg_close_v": _value_at(vectors, "v(xcore.vreg)", close),
    })

    # a comparison that cannot be made leaves its figure unprinted, so its row fails
    try:
        trajectory, slips = phase_errors(_edges(vectors, "v(ref)", vdd), _edges(vectors, "v(fb)", vdd), close,
                                         window_stop - PERIOD / 2, parameters.reset_width_s)
        result["phase_error_initial_ps"] = float(trajectory[0]) * 1e12
        result["phase_error_peak_ns"] = float(trajectory[numpy.argmax(numpy.abs(trajectory))]) * 1e9
        result["cycle_slips"] = slips
        result["model_error_acquisition_linear_pct"] = model_agreement(parameters, table, band, trajectory,
                                                                       result["vreg_close_v"], slips)
        if not ripple:
            result["model_error_acquisition_pct"] = model_agreement(large_signal(parameters, blocks_figures, band, trim),
                                                                    table, band, trajectory, result["vreg_close_v"],
                                                                    slips)
    except (RuntimeError, ValueError) as error:
        print(f"loop failed: model agreement on the acquisition: {error}", file=sys.stderr)
    if step:
        try:
            result.update(step_figures(vectors, vdd, parameters, table, band, result, window_stop, stop))
        except (RuntimeError, ValueError) as error:
            print(f"loop failed: model agreement on the phase step: {error}", file=sys.stderr)

    end = window_stop - PERIOD / 2
    state = {"v_reg": _value_at(vectors, "v(xcore.vreg)", end), "v_cp": _value_at(vectors, "v(xcore.vcp)", end),
             "v_ref": _value_at(vectors, "v(xcore.vref)", end)}
    return result, vectors, close, state


def behavioural_cells():
    """The corner's leaf cells less those that the oscillator model stands in for."""
    from pll import behavioural

    folder = Path(spice._folder(None))
    cells = folder / "cells_loop_behavioural.spice"
    cells.write_text(behavioural.without(spice.netlist().read_text(), MODELLED))
    return cells


def oscillator_model(blocks_figures):
    """fvco0 at V_MID and K_VCO of a line through the ring's measured lock point at N = 18 with its
    measured gain there, so that the model locks at the transistor ring's own V_REG."""
    try:
        v_lock = float(blocks_figures[f"lock_vreg_v_n{N_LOCK}"])
        gain = float(blocks_figures[f"kvco_mhz_per_v_n{N_LOCK}"]) * 1e6
    except KeyError as missing:
        raise ValueError(f"blocks figures lack {missing.args[0]}") from None
    v_mid = MID_FRACTION * spice.corner()["vdd"]
    values = {"fvco0": TARGET_HZ + gain * (v_mid - v_lock), "kvco": gain}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"the lock point at N = {N_LOCK} gives no usable oscillator model")
    return values


def ten_cycle_check(late, early, vdd):
    """Count and correction of the two ten-cycle transistor runs, FB late and FB early by TEN_STEP.

    Each run must pair one FB edge with each of its ten REF edges. Half the difference of the two
    runs' phase errors removes what they share (static error, any frequency offset of the start), so
    it starts near TEN_STEP and must shrink, and V_REG must end higher in the run whose FB was late.
    """
    counts, errors, moves = [], [], []
    for run in (late, early):
        vectors, close = run
        ref_edges = _edges(vectors, "v(ref)", vdd)
        fb_edges = _edges(vectors, "v(fb)", vdd)
        ref_edges = ref_edges[ref_edges > close][:TEN_CYCLES]
        if len(ref_edges) < TEN_CYCLES:
            raise RuntimeError(f"the ten-cycle run holds {len(ref_edges)} REF edges after the close")
        decision = measure.lock_decision(ref_edges, fb_edges, ref_edges[0] - PERIOD / 4,
                                         ref_edges[-1] + PERIOD / 4, pp_limit=math.inf, mean_limit=math.inf)
        counts.append(decision["fb_count"])
        found, slips = phase_errors(ref_edges, fb_edges, close, ref_edges[-1] + PERIOD / 2)
        if slips or len(found) < TEN_CYCLES:
            raise ValueError(f"the ten-cycle run's FB edges give {len(found)} comparisons and {slips} slips")
        errors.append(found)
        t = vectors["time"]
        v_reg = vectors["v(xcore.vreg)"]
        moves.append(measure.mean_difference(t, v_reg, 0.0, ref_edges[-2], ref_edges[-1])
                     - measure.mean_difference(t, v_reg, 0.0, close - PERIOD / 2, close))
    difference = (errors[0][:TEN_CYCLES] - errors[1][:TEN_CYCLES]) / 2
    result = {
        "ten_cycle_fb_count": min(counts),
        "ten_cycle_error_first_ps": float(difference[0]) * 1e12,
        "ten_cycle_error_last_ps": float(difference[-1]) * 1e12,
        "ten_cycle_vreg_mv": (moves[0] - moves[1]) / 2 * 1e3,
    }
    result["ten_cycle_ok"] = int(counts[0] == counts[1] == TEN_CYCLES and 0 <= difference[-1] < difference[0]
                                 and moves[0] > moves[1])
    return result


def ten_cycle_runs(corner, band, state, trim=spice.TRIM_NOMINAL):
    """Ten reference cycles on transistors alone, started in lock from the settling run's final state."""
    vdd = corner["vdd"]
    name = corner["name"]
    plates = SWITCH_START * state["v_reg"]
    opening = _simulate(f"ten_open_{name}", deck(band, 0.0, TEN_OPENING, close=TEN_OPENING + PERIOD, start=state,
                                                 plates=plates, trim=trim),
                        TRANSISTOR_INCLUDES)
    feedback = _first_feedback_edge(opening, vdd, TEN_SETTLE + PHASE_STEP)
    runs = []
    for label, step in (("late", TEN_STEP), ("early", -TEN_STEP)):
        close = feedback - step - 1e-9
        ref_delay = (feedback - step) % PERIOD
        stop = float(f"{close + (TEN_CYCLES + 0.5) * PERIOD:.6e}")
        vectors = _simulate(f"ten_{label}_{name}", deck(band, ref_delay, stop, close, start=state, plates=plates,
                                                        trim=trim),
                            TRANSISTOR_INCLUDES)
        _ended(vectors, stop)
        runs.append((vectors, close))
    return ten_cycle_check(*runs, vdd)


def run(blocks_figures):
    """The loop at 720 MHz from the preset band at this corner, by the corner's method."""
    corner = spice.corner()
    band, trim, frequencies, parameters, table = loop_inputs(blocks_figures)
    cpu = _cpu()
    result = {"preset_band": band, "preset_f_mhz": frequencies[band] / 1e6, "trim": trim,
              "trim_icp_up_ua": parameters.icp_up * 1e6, "trim_icp_dn_ua": parameters.icp_dn * 1e6}

    if method(corner["name"]) == "transistor":
        result["two_run"] = 0
        settled, vectors, close, _ = settling_run(corner, band, blocks_figures, parameters, table, trim=trim)
        result.update(settled)
    else:
        result["two_run"] = 1
        settled, vectors, close, state = settling_run(corner, band, blocks_figures, parameters, table,
                                                      behavioural=oscillator_model(blocks_figures), trim=trim)
        result["settling_cpu_s"] = _cpu() - cpu
        try:
            checked = ten_cycle_runs(corner, band, state, trim)
        except (RuntimeError, ValueError) as error:
            print(f"loop failed: ten transistor cycles: {error}", file=sys.stderr)
            checked = {"ten_cycle_ok": 0}
        locked = settled["locked"] and checked["ten_cycle_ok"]
        result.update(settled)
        result.update(checked)
        result["settling_locked"] = settled["locked"]
        result["locked"] = int(locked)

        # the behavioural oscillator's supply current is a resistor, so its power is no figure
        result.pop("power_mw", None)
        if not locked:
            for name in IN_LOCK:
                result.pop(name, None)
    result["loop_cpu_s"] = _cpu() - cpu

    plot_folder = os.environ.get("PLL_PLOT_DIR")
    if plot_folder:
        from pll import plots
        prefix = "behavioural" if result["two_run"] else "loop"
        raw = Path(os.environ["SIGNOFF_DIR"]) / f"{prefix}_{corner['name']}.raw"
        plots.lock(raw, Path(plot_folder) / f"lock_{corner['name']}.png", vdd=corner["vdd"], close=close)
    return result
