import json
import math
import os
import sys
from pathlib import Path

from pll.logic_bench import BenchError, cpu_seconds, run_modules

ROOT = Path(__file__).resolve().parent.parent
MODULE = "pll_ctrl_monitor"
DIVIDES = (14, 15, 16, 17, 18)
WINDOW = 1024

# femtosecond precision keeps FB's period within 1e-7 of the ratio asked for
TIMESCALE = ("1ns", "1fs")


def expected_counts(ref_period, fb_period):
    """The counts a window of 1024 REF periods can hold with FB of a fixed period: floor and ceil of
    1024 f_FB / f_REF."""
    if ref_period <= 0 or fb_period <= 0:
        raise BenchError(f"periods {ref_period} and {fb_period} must be positive")
    x = WINDOW * ref_period / fb_period
    return {math.floor(x), math.ceil(x)}


def flag_values(values, name):
    """The flag recorded for each N, which must be there for every N and be 0 or 1."""
    recorded = values.get(name)
    if not isinstance(recorded, dict):
        raise BenchError(f"no {name} was recorded")
    flags = {}
    for n in DIVIDES:
        flag = recorded.get(str(n))
        if flag not in (0, 1) or isinstance(flag, bool):
            raise BenchError(f"{name} for N = {n} is {flag!r}")
        flags[n] = flag
    return flags


def figures(figures_file):
    """flag_above and flag_below are 1 only when the flag was raised at every N, flag_inside is 1 when it was
    raised at any N, and windows is the number of windows whose count was checked."""
    try:
        values = json.loads(Path(figures_file).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"monitor figures {figures_file} cannot be read: {error}") from None
    if not isinstance(values, dict):
        raise BenchError(f"monitor figures {figures_file} hold no table")
    above = flag_values(values, "flag_above")
    below = flag_values(values, "flag_below")
    inside = flag_values(values, "flag_inside")
    windows = values.get("windows")
    if not isinstance(windows, dict) or not all(isinstance(count, int) for count in windows.values()):
        raise BenchError(f"window counts {windows!r} are garbled")
    return {
        "flag_above": int(all(above.values())),
        "flag_below": int(all(below.values())),
        "flag_inside": int(any(inside.values())),
        "windows": sum(windows.values()),
    }


def simulate(folder, figures_file):
    return run_modules(folder, [MODULE], TIMESCALE, {"MONITOR_FIGURES": str(figures_file)})


def main(arguments):
    if arguments:
        print("usage: python3 -m pll.monitor_bench", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "monitor" / "bench").resolve()
    os.environ.pop("COCOTB_TEST_FILTER", None)
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.json"
    if figures_file.exists():
        figures_file.unlink()

    try:
        found = simulate(folder, figures_file)
        values = figures(figures_file)
    except BenchError as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for name, passed in found:
        print(f"case {name}: {'pass' if passed else 'FAIL'}", file=sys.stderr)

    print(f"flag_above = {values['flag_above']}")
    print(f"flag_below = {values['flag_below']}")
    print(f"flag_inside = {values['flag_inside']}")
    print(f"failures = {sum(not passed for _, passed in found)}")
    print(f"windows = {values['windows']}")
    print(f"cases = {len(found)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
