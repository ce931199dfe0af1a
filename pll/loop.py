import math
import os
import resource
import sys
from pathlib import Path

import numpy

from pll import measure, spice

F_REF = 40e6
N_LOCK = 18
TARGET_HZ = N_LOCK * F_REF
BANDS = 8
INCLUDES = ("spice/pfd.spice", "spice/divider.spice", "spice/regulator.spice", "spice/pll_core.spice")

CLOSE_TIME = 150e-9
PHASE_STEP = 2e-9
SETTLE_TIME = 3.6e-6
WINDOW_CYCLES = 40
MAX_STEP = 28e-12
SAVED = ("v(ref)", "v(fb)", "v(xcore.vcp)", "v(xcore.vref)", "v(xcore.vreg)", "v(clk_out)", "i(vsupply)")


def preset_band(blocks_figures):
    """The band whose frequency at V_MID is nearest the 720 MHz target, as the band search leaves it."""
    frequencies = []
    for band in range(BANDS):
        key = f"f_mid_mhz_b{band}"
        if key not in blocks_figures:
            raise ValueError(f"blocks figures lack {key}")
        frequencies.append(float(blocks_figures[key]) * 1e6)
    frequencies = numpy.array(frequencies)
    if not numpy.all(numpy.isfinite(frequencies)):
        raise ValueError("a band frequency at V_MID is not finite")
    return int(numpy.argmin(numpy.abs(frequencies - TARGET_HZ))), frequencies


def _control(name, level):
    return f"R{name} {'high' if level else 'low'} {name} 1k"


def deck(band, ref_delay, stop, close=CLOSE_TIME):
    """Transistor loop deck around pll_core at N = 18 in the given band."""
    code = [(band >> bit) & 1 for bit in range(3)]
    divide = [(N_LOCK >> bit) & 1 for bit in range(5)]
    period = 1 / F_REF
    lines = [
        "* supply and reference",
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 0.1",
        f"Vclock ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "Rclock ref_source ref 50",
        "",
        "* logic levels through 1 kohm",
        "Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        f"Vcal cal_source 0 pwl(0 {{vdd}} {close:.6e} {{vdd}} {close + 100e-12:.6e} 0)",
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
    lines += [
        "",
        "Xcore vdd 0 ref en fast cal p0 p1 pump_en b0 b1 b2 n0 n1 n2 n3 n4 clk_out fb pll_core",
        "Cpad clk_out 0 1p",
        "",
        "* the ring rests at its metastable dc point and would start from numerical noise, at a time that",
        "* changes from run to run, so a short pulse starts it at 1 ns; an .ic on the same node stops the",
        "* operating point converging",
        ".nodeset v(xcore.xring.n1)=0 v(xcore.vref)={vdd/2} v(xcore.vcp)={vdd/2} v(xcore.vreg)={0.65*vdd}",
        "Ikick 0 xcore.xring.n1 pulse(0 300u 1n 50p 50p 200p 1)",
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
        raise RuntimeError("FB does not toggle in the preset; the ring or the divider is not running")
    return float(edges[0])


def figures(vectors, vdd, stop):
    """Lock and the loop's figures over the last 40 reference cycles of a run."""
    t = vectors["time"]
    start = stop - WINDOW_CYCLES / F_REF
    ref_edges = _edges(vectors, "v(ref)", vdd)
    fb_edges = _edges(vectors, "v(fb)", vdd)
    decision = measure.lock_decision(ref_edges, fb_edges, start, stop)
    result = {
        "locked": int(decision["locked"]),
        "ref_count": decision["ref_count"],
        "fb_count": decision["fb_count"],
        "error_pp_ps": decision["error_pp"] * 1e12,
        "static_phase_error_ps": abs(decision["error_mean"]) * 1e12,
        "static_phase_error_signed_ps": decision["error_mean"] * 1e12,
        "vcp_offset_mv": abs(measure.mean_difference(t, vectors["v(xcore.vcp)"], vectors["v(xcore.vref)"],
                                                     start, stop)) * 1e3,
        "vreg_v": measure.mean_difference(t, vectors["v(xcore.vreg)"], 0.0, start, stop),
        "power_mw": measure.average_power(t, vectors["i(vsupply)"], vdd, start, stop) * 1e3,
    }
    out_edges = _edges(vectors, "v(clk_out)", vdd)
    result["f_out_mhz"] = measure.frequency(t, vectors["v(clk_out)"], vdd / 2, start, stop) / 1e6
    result["ref_spur_dbc"] = measure.reference_spur_dbc(out_edges, F_REF, start, stop)
    return result


def run(blocks_figures):
    """The transistor loop at 720 MHz from the preset band, settled over 3.6 us after the loop closes."""
    corner = spice.corner()
    vdd = corner["vdd"]
    band, frequencies = preset_band(blocks_figures)
    cpu = _cpu()

    # The preset is the regulator's own CAL mode, so the loop starts from a true dc point at V_MID.
    # A run that stays in CAL finds the FB edges. The loop then closes 1 ns before REF and REF comes
    # 2 ns before an FB edge, so that no FB edge reaches the PFD ahead of the first REF edge.
    opening = spice.run("loop_open", deck(band, 0.0, CLOSE_TIME + 2 / F_REF, close=CLOSE_TIME + 3 / F_REF), includes=INCLUDES)
    feedback = _first_feedback_edge(opening, vdd, CLOSE_TIME + PHASE_STEP + 1e-9)
    close = feedback - PHASE_STEP - 1e-9
    ref_delay = (feedback - PHASE_STEP) % (1 / F_REF)

    # the deck prints the stop time to 7 digits, so the window must end at that same rounded time
    stop = float(f"{close + SETTLE_TIME:.6e}")
    vectors = spice.run(f"loop_{corner['name']}", deck(band, ref_delay, stop, close), includes=INCLUDES)
    result = {"preset_band": band, "preset_f_mhz": frequencies[band] / 1e6}
    result.update(figures(vectors, vdd, stop))
    result["sim_us"] = stop * 1e6
    result["loop_cpu_s"] = _cpu() - cpu

    plot_folder = os.environ.get("PLL_PLOT_DIR")
    if plot_folder:
        from pll import plots
        raw = Path(os.environ["SIGNOFF_DIR"]) / f"loop_{corner['name']}.raw"
        plots.lock(raw, Path(plot_folder) / f"lock_{corner['name']}.png", vdd=vdd, close=close)
    return result


def open_loop(frequency, icp, kvco, ratio, r1, c1, r2, c2, sample=1 / F_REF):
    """T(j 2 pi f) of the charge-pump loop with the filter between V_CP and V_REG, with half a
    reference period of delay for the sampling."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    zero_branch = r2 + 1 / (s * c2)
    ripple_branch = r1 + 1 / (s * c1)
    impedance = zero_branch * ripple_branch / (zero_branch + ripple_branch)
    return icp * kvco * impedance / (ratio * s) * numpy.exp(-s * sample / 2)


def margins(icp, kvco, ratio, r1, c1, r2, c2):
    """Unity-gain frequency, phase margin, closed-loop -3 dB bandwidth and peaking."""
    frequency = numpy.logspace(3, 8, 50001)
    gain = open_loop(frequency, icp, kvco, ratio, r1, c1, r2, c2)
    unity = int(numpy.argmax(numpy.abs(gain) < 1))
    closed = numpy.abs(gain / (1 + gain))
    corner = int(numpy.argmax(closed < 1 / math.sqrt(2)))
    return {"unity_mhz": frequency[unity] / 1e6,
            "phase_margin_deg": 180 + math.degrees(numpy.angle(gain[unity])),
            "bandwidth_mhz": frequency[corner] / 1e6,
            "peaking_db": 20 * math.log10(closed.max())}


def main(arguments):
    if arguments[:1] != ["design"] or len(arguments) > 2:
        print("usage: python3 -m pll.loop design [KVCO_MHZ_PER_V]", file=sys.stderr)
        return 2
    kvco = float(arguments[1]) * 1e6 if len(arguments) == 2 else 1416e6
    values = dict(icp=40e-6, r1=2.0e3, c1=4e-12, r2=2.0e3, c2=200e-12)
    for scale in (0.8, 1.0, 1.2):
        result = margins(kvco=kvco * scale, ratio=N_LOCK, **values)
        print(f"kvco = {kvco * scale / 1e6:.0f} MHz/V: " + ", ".join(f"{k} = {v:.3g}" for k, v in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
