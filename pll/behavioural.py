import re
import sys
from pathlib import Path

from pll import measure, spice

FOLDER = spice.ROOT / "benches" / "behavioural"
F_REF = 40e6
PHASE_STEP = 2e-9
ENABLE = 150e-9
SETTLE = 4e-6
WINDOW_CYCLES = 40


def included(deck):
    return [FOLDER / name for name in re.findall(r"(?im)^\.include\s+(\S+)", deck)]


def modelled(deck):
    """Names of the blocks that the stage's behavioural models stand in for."""
    names = set()
    for path in included(deck):
        if path.name.endswith("_model.sp"):
            names |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    return names


def without(text, names):
    """A netlist less the subcircuits named, at any depth of the file's top level."""
    kept, skipping, depth = [], False, 0
    for line in text.splitlines():
        opening = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if opening:
            if depth == 0:
                skipping = opening[1].lower() in names
            depth += 1
        if not skipping:
            kept.append(line)
        if re.match(r"(?i)\s*\.ends\b", line):
            depth -= 1
            if depth == 0:
                skipping = False
    if depth != 0:
        raise ValueError("the netlist's .subckt and .ends lines do not pair")
    return "\n".join(kept) + "\n"


def stage_body(deck, parameters):
    lines = []
    for line in deck.splitlines()[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            path = (FOLDER / match[1]).resolve()
            if path == (spice.ROOT / spice.CORE).resolve():
                path = spice.transient_core()
            line = f'.include "{path}"'
        if line.strip().lower() != ".end":
            lines.append(line)
    lines.append(".param " + " ".join(f"{name}={value:.6e}" for name, value in parameters.items()))
    return "\n".join(lines)


def run(stage):
    deck = (FOLDER / f"{stage}.sp").read_text()
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(spice._folder(None))
    cells = folder / "cells_behavioural.spice"
    cells.write_text(without(spice.netlist().read_text(), modelled(deck)))

    # a short run in CAL finds the first FB edge, and REF is then placed 2 ns ahead of it
    opening = spice.run(f"{stage}_open", stage_body(deck, {"tenable": ENABLE, "tstop": ENABLE + 80e-9}),
                        cells=cells)
    fb = measure.crossings(opening["time"], opening["v(fb)"], vdd / 2)
    fb = fb[fb > ENABLE + 6e-9]
    if not len(fb):
        raise RuntimeError("FB does not toggle after the loop closes")
    stop = ENABLE + SETTLE
    vectors = spice.run(stage, stage_body(deck, {"tenable": ENABLE, "tstop": stop, "tdelay": fb[0] - PHASE_STEP}),
                        cells=cells)

    t = vectors["time"]
    start = stop - WINDOW_CYCLES / F_REF
    decision = measure.lock_decision(measure.crossings(t, vectors["v(ref)"], vdd / 2),
                                     measure.crossings(t, vectors["v(fb)"], vdd / 2), start, stop)
    return {
        "locked": int(decision["locked"]),
        "error_pp_ps": decision["error_pp"] * 1e12,
        "static_phase_error_signed_ps": decision["error_mean"] * 1e12,
        "vcp_offset_mv": measure.mean_difference(t, vectors["v(xcore.vcp)"], vectors["v(xcore.vref)"], start, stop) * 1e3,
        "vreg_v": measure.mean_difference(t, vectors["v(xcore.vreg)"], 0.0, start, stop),
    }


def main(arguments):
    if len(arguments) != 1 or not (FOLDER / f"{arguments[0]}.sp").is_file():
        print("usage: python3 -m pll.behavioural STAGE (a deck of benches/behavioural)", file=sys.stderr)
        return 2
    for name, value in run(arguments[0]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
