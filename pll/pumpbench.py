import math
import sys

import numpy

from pll import measure, spice

F_REF = 40e6
N_LOCK = 14
PERIOD = 1 / F_REF
EDGE = 100e-12
FIRST_EDGE = 15e-9
SETTLE_CYCLES = 2
RECOVER_CYCLES = 1
WINDOW_CYCLES = 6
PHASE_STEP = 5e-9
HELD_V = 10e-3
SETTLED_V = 1e-3
MAX_STEP = 30e-12
INCLUDES = ("spice/pfd.spice", "spice/regulator.spice")
VREF_TOLERANCE = 0.025
SAVED = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vcp)", "v(vref)", "v(vreg)", "v(clk)", "i(vsense)")


def feedback_shifts():
    """FB edge time minus REF edge time for every reference cycle of the run.

    After the start-up cycles, one cycle with FB late and one with FB early measure the two pump
    currents; the run then returns to REF and FB in phase for the recovery and the window.
    """
    shifts = [0.0] * SETTLE_CYCLES + [PHASE_STEP, -PHASE_STEP]
    return shifts + [0.0] * (RECOVER_CYCLES + WINDOW_CYCLES)


def reference_edges(count):
    return FIRST_EDGE + PERIOD * numpy.arange(count)


def clock_pwl(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd:.6g}",
                   f"{edge + PERIOD / 2:.6e} {vdd:.6g}", f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def _level(name, high):
    return f"R{name} {'high' if high else '0'} {name} 1k"


def deck(band, v_reg, vdd, shifts=None, trim=spice.TRIM_NOMINAL):
    """Bias, PFD, pump, regulator and filter with the ring in its band and its loads, opened at the
    oscillator: REF and FB come from 50 ohm sources and V_REG starts at the lock point."""
    shifts = feedback_shifts() if shifts is None else list(shifts)
    edges = reference_edges(len(shifts))
    stop = edges[-1] + PERIOD / 2
    code = [(band >> bit) & 1 for bit in range(3)]
    lines = [
        f".param vreg_start={v_reg:.6f} vcp_start={vdd / 2:.6f}",
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 0.1",
        "Vhigh high 0 {vdd}",
        "",
        "* pll_core's control inputs in lock",
        _level("en", 1), _level("fast", 0), _level("cal", 0), _level("p0", 0), _level("p1", 0), _level("pump_en", 1),
        *(_level(f"b{bit}", level) for bit, level in enumerate(code)),
        *spice.trim_lines(trim, "{vdd}"),
        "",
        "* reference and feedback clocks",
        f"Vref ref_source 0 {clock_pwl(edges, vdd)}",
        "Rref ref_source ref 50",
        f"Vfb fb_source 0 {clock_pwl(edges + numpy.array(shifts), vdd)}",
        "Rfb fb_source fb 50",
        "",
        "* blocks as in pll_core, up and dn crossed at the pump",
        "Xbias vdd 0 en fast vref iref ibuf bias",
        "Xpfd vdd 0 ref fb pump_en up upb dn dnb pfd",
        "Xpump vdd 0 dn dnb up upb iref ibuf vref vcp_pump trim0 trim1 trim2 trim3 trim4 pump",
        "Vsense vcp_pump vcp 0",
        "Xregulator vdd 0 vref vcp vreg cal p0 p1 vdd regulator",
        "Xfilter vcp vreg 0 loop_filter",
        "Xvco vdd vreg 0 vdd b0 b1 b2 clk vco",
        "Xdriver vdd 0 clk clk_out driver",
        "",
        "* the divider's tspc flops leave the operating point unsolvable in some mismatch samples, and",
        "* nothing of the divider reaches V_REG past the level shifter, so its clock load stands in",
        "XCdivider clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22 ff, the divider's clock load at 560 mhz",
        "Cpad clk_out 0 1p",
        "",
        "* wire estimates of pll_core",
        "Cwvref vref 0 10f", "Cwiref iref 0 8f", "Cwibuf ibuf 0 8f",
        "Cwup up 0 6f", "Cwupb upb 0 6f", "Cwdn dn 0 6f", "Cwdnb dnb 0 6f",
        "Cwvcp vcp 0 10f", "Cwvreg vreg 0 1p", "Cwclk clk 0 10f",
        "Cwout clk_out 0 10f",
        *(f"Cwtrim{bit} trim{bit} 0 8f" for bit in range(5)),
        "",
        "* the filter starts charged to the lock point with V_CP at V_REF, and one ring node low so",
        "* that the ring starts at once",
        ".ic v(vreg)={vreg_start} v(vcp)={vcp_start} v(xfilter.nz)={vcp_start} v(xfilter.np)={vcp_start} v(xvco.n1)=0",
        "* the default trtol left about 0.3 fC of numerical scatter in each cycle's charge at the 30 ps",
        "* cap, more than the net charge itself; trtol=1 brings it to about 0.1 fC at tt",
        ".options method=trap trtol=1 klu",
        ".save " + " ".join(SAVED),
        "",
        "* a first short run finds the settled V_REF, and the real run starts the filter there; a plain",
        "* operating point is no guide, because V_CP floats in it",
        ".control",
        "set filetype=binary",
        f"tran {EDGE / 10:.3e} {EDGE / 5:.3e}",
        "let vref_start = v(vref)[0]",
        "alterparam vcp_start = $&vref_start",
        "reset",
        f"tran {MAX_STEP / 2:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "write pump.raw",
        "rusage all",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# measurement

def cycle_charges(t, current, boundaries):
    """Charge of a current between consecutive boundary times (C), one value per interval."""
    t, (current,) = measure._waveform(t, current)
    boundaries = measure._edges(boundaries, "cycle boundaries", 2)
    if boundaries[0] < t[0] or boundaries[-1] > t[-1]:
        raise ValueError(f"cycles [{boundaries[0]}, {boundaries[-1]}] reach outside the data [{t[0]}, {t[-1]}]")
    charge = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(t) * (current[1:] + current[:-1]) / 2)))
    return numpy.diff(numpy.interp(boundaries, t, charge))


def pump_currents(charge_in_phase, charge_late, charge_early, shift):
    """Source and sink currents of the pump from the net charge per cycle with FB in phase, late and
    early by shift.

    FB late lengthens the PFD's UP pulse, which drives the pump's sink (the integrator inverts), so
    the late cycle loses sink current times shift and the early cycle gains source current times shift.
    """
    values = [float(value) for value in (charge_in_phase, charge_late, charge_early, shift)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a pump charge or the phase step is not finite")
    charge_in_phase, charge_late, charge_early, shift = values
    if shift <= 0:
        raise ValueError(f"phase step {shift} s is not positive")
    source = (charge_early - charge_in_phase) / shift
    sink = (charge_in_phase - charge_late) / shift
    if source <= 0 or sink <= 0:
        raise ValueError(f"pump currents {source:.3g} A and {sink:.3g} A are not both positive; "
                         "the phase steps or the pump's crossing are wrong")
    return source, sink


def mismatch_pct(source, sink):
    """(source - sink) / I_CP in %, with I_CP the mean of the two."""
    if not (source > 0 and sink > 0):
        raise ValueError(f"pump currents {source} and {sink} are not both positive")
    return 100 * (source - sink) / ((source + sink) / 2)


def static_phase_error(charge, source, sink):
    """FB edge minus REF edge (s) at which the loop cancels a net charge per cycle into V_CP.

    Charge into V_CP lowers V_REG, so the loop settles with FB late, where the longer UP pulse takes
    the same charge back through the sink; charge out of V_CP settles with FB early, on the source.
    """
    charge, source, sink = float(charge), float(source), float(sink)
    if not math.isfinite(charge):
        raise ValueError("net charge is not finite")
    for name, current in (("source", source), ("sink", sink)):
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"pump {name} current {current} A is not positive")
    return charge / (sink if charge > 0 else source)


def charge_from_drift(slope, capacitance, f_ref=F_REF):
    """Net charge per reference cycle into V_CP from V_REG's drift (V/s) through the filter capacitance."""
    slope, capacitance, f_ref = float(slope), float(capacitance), float(f_ref)
    if not math.isfinite(slope):
        raise ValueError("V_REG drift is not finite")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ValueError(f"filter capacitance {capacitance} F is not positive")
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"reference frequency {f_ref} Hz is not positive")
    return -capacitance * slope / f_ref


def pulse_widths(t, v, level, start, stop):
    """Widths of the high pulses that start and end inside [start, stop]."""
    t, (v,) = measure._waveform(t, v)
    start, stop = measure._window(start, stop, t[0], t[-1])
    rises = measure.crossings(t, v, level, rising=True)
    falls = measure.crossings(t, v, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    widths = []
    for rise in rises:
        after = falls[(falls > rise) & (falls <= stop)]
        if len(after):
            widths.append(after[0] - rise)
    if not widths:
        raise ValueError(f"no whole pulse crosses {level} V in [{start}, {stop}]")
    return numpy.array(widths)


def figures(vectors, vdd, v_reg_start, shifts=None):
    """The bench's figures from its vectors; raises ValueError for a run that did not settle."""
    shifts = feedback_shifts() if shifts is None else list(shifts)
    t = vectors["time"]
    v_ref = float(vectors["v(vref)"][0])
    if not abs(v_ref / vdd - 0.5) < VREF_TOLERANCE:
        raise ValueError(f"V_REF starts at {v_ref:.4f} V; the operating point failed")
    edges = reference_edges(len(shifts))
    boundaries = numpy.append(edges - PERIOD / 2, edges[-1] + PERIOD / 2)
    charges = cycle_charges(t, vectors["i(vsense)"], boundaries)

    late = shifts.index(PHASE_STEP)
    early = shifts.index(-PHASE_STEP)
    window = slice(len(shifts) - WINDOW_CYCLES, len(shifts))
    charge = float(numpy.mean(charges[window]))
    source, sink = pump_currents(charge, charges[late], charges[early], PHASE_STEP)
    error = static_phase_error(charge, source, sink)

    start, stop = boundaries[window.start], boundaries[-1]
    offset = measure.mean_difference(t, vectors["v(vcp)"], vectors["v(vref)"], start, stop)
    v_reg = measure.mean_difference(t, vectors["v(vreg)"], 0.0, start, stop)

    # the filter holds its charge, so V_REG must have moved with V_CP and no further
    if abs(v_reg - v_reg_start - offset) > HELD_V:
        raise ValueError(f"V_REG settled at {v_reg:.4f} V from {v_reg_start:.4f} V while V_CP moved "
                         f"{offset * 1e3:.1f} mV; the regulator did not take over the filter's charge")
    middle = boundaries[window.start + WINDOW_CYCLES // 2]
    first_half = measure.mean_difference(t, vectors["v(vcp)"], vectors["v(vref)"], start, middle)
    second_half = measure.mean_difference(t, vectors["v(vcp)"], vectors["v(vref)"], middle, stop)
    if abs(second_half - first_half) > SETTLED_V:
        raise ValueError(f"V_CP - V_REF moves from {first_half * 1e3:.2f} to {second_half * 1e3:.2f} mV "
                         "inside the window")

    up = pulse_widths(t, vectors["v(up)"], vdd / 2, start, stop)
    down = pulse_widths(t, vectors["v(dn)"], vdd / 2, start, stop)

    # the part of the error that the current mismatch gives with the mean reset width; the rest comes
    # from unequal UP and DN widths and the switches' own timing
    width = (numpy.mean(up) + numpy.mean(down)) / 2
    current_part = static_phase_error((source - sink) * width, source, sink)
    return {
        "vcp_offset_mv": abs(offset) * 1e3,
        "vcp_offset_signed_mv": offset * 1e3,
        "icp_source_ua": source * 1e6,
        "icp_sink_ua": sink * 1e6,
        "mismatch_pct": abs(mismatch_pct(source, sink)),
        "mismatch_signed_pct": mismatch_pct(source, sink),
        "net_charge_fc": charge * 1e15,
        "net_charge_spread_fc": float(numpy.ptp(charges[window])) * 1e15,
        "spe_mismatch_ps": abs(error) * 1e12,
        "spe_mismatch_signed_ps": error * 1e12,
        "spe_current_ps": current_part * 1e12,
        "spe_timing_ps": (error - current_part) * 1e12,
        "reset_up_ps": float(numpy.mean(up)) * 1e12,
        "reset_dn_ps": float(numpy.mean(down)) * 1e12,
        "vreg_v": v_reg,
        "f_ring_mhz": measure.frequency(t, vectors["v(clk)"], vdd / 2, start, stop) / 1e6,
    }



def lock_point(corner_name):
    """Band, V_REG and pump trim of the 560 MHz lock point from the corner's committed band table, in the
    band and at the trim that the search sets over most FB phases; the pump sees the band only through
    the ring's load, so a near tie does not earn a second set of samples."""
    from pll import bandtable, model

    table = bandtable.read(bandtable.path(corner_name))
    parameters = model.LoopParameters.nominal(table)
    band, v_reg, _ = model.lock_point(parameters, table, N_LOCK)
    trim = model.usual_trim(table.f_hz[:, 1], N_LOCK * parameters.f_ref, band)
    return band, v_reg, trim


def run(folder=None):
    corner = spice.corner()
    band, v_reg, trim = lock_point(corner["name"])
    vectors = spice.run("pump", deck(band, v_reg, corner["vdd"], trim=trim), folder, includes=INCLUDES)
    result = {"band": band, "vreg_target_v": v_reg, "trim": trim}
    result.update(figures(vectors, corner["vdd"], v_reg))
    return result


def main(arguments):
    return spice.command("pll.pumpbench", "pump bench", run, arguments, (RuntimeError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
