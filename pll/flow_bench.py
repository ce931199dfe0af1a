import json
import math
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
RESULTS = Path("work") / "results" / "sky130hd" / "pll_ctrl" / "base"
LOGS = Path("work") / "logs" / "sky130hd" / "pll_ctrl" / "base"

# the longest period is REF's 25 ns, so a slack beyond this is in the wrong unit or nothing was timed
SLACK_LIMIT_NS = 100.0

# a slack in seconds read as ns lands below this
SLACK_FLOOR_NS = 1e-6

USAGE = "usage: python3 -m pll.flow_bench [--read RUN_FOLDER]"


class BenchError(Exception):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None


def slack_ns(value, name):
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number) or abs(number) > SLACK_LIMIT_NS:
        raise BenchError(f"{name} of {value} ns is out of range: wrong unit, or no path was timed")
    if number != 0.0 and abs(number) < SLACK_FLOOR_NS:
        raise BenchError(f"{name} of {value} ns looks like seconds")
    return number


def slack_report(text, corner):
    """Setup and hold slack in ns from the report that flow/slack.tcl writes for one corner."""
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] in fields:
            raise BenchError(f"slack report line {number} cannot be read: {line!r}")
        fields[words[0]] = words[1]
    expected = {"corner", "liberty", "time_unit", "setup_slack", "hold_slack"}
    if set(fields) != expected:
        raise BenchError(f"slack report holds {sorted(fields)}, not {sorted(expected)}")
    if fields["corner"] != corner:
        raise BenchError(f"slack report is for corner {fields['corner']}, not {corner}")
    if fields["time_unit"] != "ns":
        raise BenchError(f"slack report is in {fields['time_unit']}, not ns")
    return (slack_ns(fields["setup_slack"], f"{corner} setup slack"),
            slack_ns(fields["hold_slack"], f"{corner} hold slack"))


def route_violations(metrics):
    """Violations left after detailed routing, from the flow's 5_2_route.json."""
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"the routing metrics hold no violation count ({value!r})")
    return value


def design_figures(metrics):
    """Standard cells, their area, the die area and the utilisation after routing, from 6_report.json."""
    keys = {
        "cell_count": "finish__design__instance__count__stdcell",
        "core_area_um2": "finish__design__instance__area__stdcell",
        "die_area_um2": "finish__design__die__area",
        "utilisation_pct": "finish__design__instance__utilization__stdcell",
    }
    found = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BenchError(f"the final metrics hold no {key} ({value!r})")
        found[name] = value
    if found["cell_count"] != int(found["cell_count"]):
        raise BenchError(f"cell count {found['cell_count']} is not whole")
    if found["utilisation_pct"] > 1 or found["core_area_um2"] > found["die_area_um2"]:
        raise BenchError("the cell area exceeds the die")
    found["cell_count"] = int(found["cell_count"])
    found["utilisation_pct"] = 100.0 * found["utilisation_pct"]
    return found


def read_run(folder):
    folder = Path(folder)
    figures = {"route_violations": route_violations(read_json(folder / LOGS / "5_2_route.json"))}
    for corner in CORNERS:
        setup, hold = slack_report(read_text(folder / f"slack_{corner}.rpt"), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures.update(design_figures(read_json(folder / LOGS / "6_report.json")))
    return figures


def run_flow(folder):
    try:
        done = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{SCRIPT} did not start: {error}") from None
    sys.stderr.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{SCRIPT.name} exited with {done.returncode}")


def show(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def keep_reports(run, target):
    target.mkdir(parents=True, exist_ok=True)
    for path in [run / f"slack_{corner}.rpt" for corner in CORNERS] + [run / LOGS / "5_2_route.json",
                                                                        run / LOGS / "6_report.json"]:
        if path.exists():
            shutil.copy(path, target / path.name)


def main(arguments):
    if arguments and (len(arguments) != 2 or arguments[0] != "--read"):
        print(USAGE, file=sys.stderr)
        return 2

    if arguments:
        try:
            show(read_run(arguments[1]))
        except BenchError as error:
            print(f"flow bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    # a fresh folder outside the repository for each run, so that runs never share one
    base = Path(os.environ.get("TMPDIR") or "/tmp")
    run = Path(tempfile.mkdtemp(prefix="pll_ctrl_flow_", dir=base))
    print(f"flow run folder: {run}", file=sys.stderr)
    start = time.monotonic()
    try:
        run_flow(run)
        figures = read_run(run)
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    finally:
        if os.environ.get("SIGNOFF_DIR"):
            keep_reports(run, Path(os.environ["SIGNOFF_DIR"]))

    show(figures)
    print(f"flow_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
