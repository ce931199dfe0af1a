import json
import os
import sys
from pathlib import Path

from pll.logic_bench import BenchError, cpu_seconds, run_modules

ROOT = Path(__file__).resolve().parent.parent
MODULE = "pll_ctrl_monitor"
DIVIDES = (14, 15, 16, 17, 18)
WINDOW = 1024

# FB off by these percentages from the start, so the sequencer never reaches LOCKED
OFF_PERCENT = {"fast_5": 5, "slow_5": -5, "fast_30": 30, "slow_30": -30}
OFF_CASES = tuple(OFF_PERCENT)
STOPPED_CASES = ("stopped_in_lock", "stopped_from_start")

# femtosecond precision keeps FB's period within 1e-7 of the ratio asked for
TIMESCALE = ("1ns", "1fs")


def rising_edges(segments, start, end):
    """FB rising edges between start and end (integers, fs) from the bench's clock segments, each (begin, period)
    in time order with period None for a stopped FB. A segment starts low at begin and rises half a period later.
    Returns the edges strictly inside and the edges with both ends included, so that an edge falling exactly on an
    end may count either way."""
    if end < start:
        raise BenchError(f"window from {start} to {end} ends before it starts")
    inside = closed = 0
    for index, (begin, period) in enumerate(segments):
        if index and begin < segments[index - 1][0]:
            raise BenchError(f"FB segment at {begin} comes before the one at {segments[index - 1][0]}")
        if period is None:
            continue
        if period <= 0 or period % 2:
            raise BenchError(f"FB period {period} must be positive and even")
        first = begin + period // 2
        last = segments[index + 1][0] - 1 if index + 1 < len(segments) else end
        inside += _edges(first, period, max(start + 1, first), min(end - 1, last))
        closed += _edges(first, period, max(start, first), min(end, last))
    return inside, closed


def _edges(first, period, low, high):
    if high < low:
        return 0
    return max(0, (high - first) // period - -((low - first) // -period) + 1)


def flag_values(values, name, keys):
    """The flag recorded for each key, which must be there for every key and be 0 or 1."""
    recorded = values.get(name)
    if not isinstance(recorded, dict):
        raise BenchError(f"no {name} was recorded")
    flags = {}
    for key in keys:
        flag = recorded.get(str(key))
        if flag not in (0, 1) or isinstance(flag, bool):
            raise BenchError(f"{name} for {key} is {flag!r}")
        flags[key] = flag
    return flags


def figures(figures_file):
    """flag_above and flag_below are 1 only when the flag was raised at every N, flag_inside is 1 when it was
    raised at any N, flag_off and flag_stopped are 1 only when every off-frequency or stopped-FB case raised it,
    and windows is the number of windows whose count was checked."""
    try:
        values = json.loads(Path(figures_file).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"monitor figures {figures_file} cannot be read: {error}") from None
    if not isinstance(values, dict):
        raise BenchError(f"monitor figures {figures_file} hold no table")
    above = flag_values(values, "flag_above", DIVIDES)
    below = flag_values(values, "flag_below", DIVIDES)
    inside = flag_values(values, "flag_inside", DIVIDES)
    off = flag_values(values, "flag_off", OFF_CASES)
    stopped = flag_values(values, "flag_stopped", STOPPED_CASES)
    windows = values.get("windows")
    if not isinstance(windows, dict) or not all(isinstance(count, int) for count in windows.values()):
        raise BenchError(f"window counts {windows!r} are garbled")
    return {
        "flag_above": int(all(above.values())),
        "flag_below": int(all(below.values())),
        "flag_inside": int(any(inside.values())),
        "flag_off": int(all(off.values())),
        "flag_stopped": int(all(stopped.values())),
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
    print(f"flag_off = {values['flag_off']}")
    print(f"flag_stopped = {values['flag_stopped']}")
    print(f"failures = {sum(not passed for _, passed in found)}")
    print(f"windows = {values['windows']}")
    print(f"cases = {len(found)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
