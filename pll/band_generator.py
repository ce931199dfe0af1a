import os
import re
import sys
from pathlib import Path

import numpy

from pll import blocks
from pll.bandtable import BANDS, ROOT, BandTable, write


def ring_log(text):
    """Band frequencies (Hz, shape (8, 3)), the three preset levels and the ring current at V_MID from
    the ring bench's log."""
    frequencies = {}
    for match in re.finditer(r"^\s*band_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        try:
            frequencies[int(match[1])] = [float(match[index]) * 1e6 for index in (2, 3, 4)]
        except ValueError:
            raise ValueError(f"band line does not parse: {match[0].strip()!r}") from None
    if sorted(frequencies) != list(range(BANDS)):
        raise ValueError(f"ring log holds bands {sorted(frequencies)}, not 0 to {BANDS - 1}")
    levels = {}
    for name in ("vreg_low_v", "vreg_mid_v", "vreg_high_v", "i_ring_mid_ma"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"ring log lacks {name}")
        try:
            levels[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{name} does not parse: {found[-1]!r}") from None
    return numpy.array([frequencies[band] for band in range(BANDS)]), levels


def ring_run(folder):
    """Corner, VDD, ring log and deck header of a ring run folder made by signoff sim."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/ring/*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder} holds {len(logs)} ring logs, not one")
    log = logs[0]
    corner = log.parent.name
    deck = (log.parent / "run.sp").read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", deck, re.M | re.I)
    if not match:
        raise ValueError(f"{log.parent / 'run.sp'} does not set vdd")
    if ".include cells.spice" not in deck:
        raise ValueError(f"{log.parent / 'run.sp'} does not include its cells")
    header = deck[:deck.index(".include cells.spice")]
    return {"corner": corner, "vdd": float(match[1]), "log": log, "header": header,
            "cells": log.parent / "cells.spice"}


def preset_time_constant(run, folder, ring_current):
    """tau_preset_s from a preset transient on the same models and cells as the ring run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(run["header"])
    os.environ["SIGNOFF_HEADER"] = str(header)

    # the ring run carries no pump, which loads the bias in the preset deck, so the project's cell is added
    cells = Path(run["cells"]).read_text()
    if not re.search(r"^\.subckt\s+pump\b", cells, re.M | re.I):
        cells += "\n" + (ROOT / "spice" / "pump.spice").read_text()
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    return blocks.preset_figures(run["vdd"], folder, ring_current)["tau_preset_us"] * 1e-6


def generate(run_folder, output, tau_preset_s=None, config="signoff/pll.toml"):
    run = ring_run(run_folder)
    f_hz, levels = ring_log(run["log"].read_text())
    if tau_preset_s is None:
        tau_preset_s = preset_time_constant(run, Path(run_folder) / "preset", levels["i_ring_mid_ma"] * 1e-3)
        how = ("a V_MID to V_HIGH preset transient (pll.blocks.preset_figures) run by the generator on the ring "
               "run's models and cells with spice/regulator.spice and spice/pump.spice")
    else:
        how = "given on the command line"
    table = BandTable(corner=run["corner"], vdd=run["vdd"], v_low=levels["vreg_low_v"], v_mid=levels["vreg_mid_v"],
                      v_high=levels["vreg_high_v"], f_hz=f_hz, tau_preset_s=tau_preset_s)
    origin = (f"python3 -m pll.band_generator {run_folder} {output} from {run['log']} "
              f"(signoff sim {config} ring --corner {run['corner']} --out {run_folder}); "
              f"tau_preset_s from {how}")
    write(table, output, origin)
    return table


def main(arguments):
    config = "signoff/pll.toml"
    if arguments[:1] == ["--config"] and len(arguments) > 1:
        config, arguments = arguments[1], arguments[2:]
    if len(arguments) not in (2, 3):
        print("usage: python3 -m pll.band_generator [--config CONFIG] RING_RUN_FOLDER OUTPUT.csv [TAU_PRESET_S]", file=sys.stderr)
        return 2
    try:
        table = generate(arguments[0], arguments[1], float(arguments[2]) if len(arguments) == 3 else None, config)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"band table failed: {error}", file=sys.stderr)
        return 1
    print(f"corner = {table.corner}")
    print(f"tau_preset_us = {table.tau_preset_s * 1e6:.4g}")
    for band in range(BANDS):
        print(f"band_{band} = " + " ".join(f"{value / 1e6:.1f}" for value in table.f_hz[band]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
