import json
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pll_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
TOP = "pll_ctrl"
MODULES = ("pll_ctrl_reset", "pll_ctrl_cases", "pll_ctrl_trim", "pll_ctrl_duty")
NO_BAND_CASES = ("no_band_slow", "no_band_fast", "no_band_gap")

# ABC says this of every design that yosys maps, because yosys hands it the logic between flops only
HARMLESS = ("ABC: Warning: The network is combinational",)


class BenchError(Exception):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def cases(results_file):
    """(name, passed) for every test case in a cocotb results file."""
    try:
        tree = ElementTree.parse(results_file)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"results {results_file} cannot be read: {error}") from None
    found = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results {results_file} hold a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        found.append((name, not (failed or skipped)))
    if not found:
        raise BenchError(f"results {results_file} hold no test case")
    return found


def yosys_report(text):
    """Cell count and the warnings that matter from a yosys synthesis log."""
    counts = re.findall(r"^\s*(\d+)\s+cells\s*$", text, re.M)
    if not counts or "End of script" not in text:
        raise BenchError("the yosys log holds no cell count or does not end")
    warnings = [line.strip() for line in text.splitlines()
                if re.search(r"warning", line, re.I) and not line.strip().startswith(HARMLESS)
                and not re.search(r"\b0 warnings\b", line)]
    return int(counts[-1]), warnings


def synthesise(folder):
    script = f"read_slang {RTL}; synth -top {TOP}; stat"
    try:
        done = subprocess.run(["yosys", "-p", script], cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"yosys did not run: {error}") from None
    (folder / "yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"yosys exited with {done.returncode}, see {folder / 'yosys.log'}")
    return yosys_report(done.stdout)


def run_modules(folder, modules, timescale, environment):
    """Builds pll_ctrl in Icarus and runs each cocotb module; the cases of every module, in order."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, timescale=timescale,
                     build_args=["-Wall"], always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus build failed: {error}, see {folder / 'build.log'}") from None

    found = []
    for module in modules:
        results = folder / f"{module}.xml"
        if results.exists():
            results.unlink()
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                        results_xml=str(results), timescale=timescale, log_file=folder / f"{module}.log", seed=1,
                        extra_env=environment)
        except (RuntimeError, SystemExit) as error:
            raise BenchError(f"{module} did not run: {error}, see {folder / (module + '.log')}") from None
        found += cases(results)
    return found


def simulate(folder, figures_file):
    return run_modules(folder, MODULES, ("1ns", "1ps"), {"LOGIC_FIGURES": str(figures_file)})


def figures(figures_file):
    try:
        values = json.loads(Path(figures_file).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"case figures {figures_file} cannot be read: {error}") from None
    unknown = values.get("unknown_outputs")
    if not isinstance(unknown, int) or unknown < 0:
        raise BenchError(f"the reset test left no count of unknown outputs ({unknown!r})")
    detected = all(values.get(name) == 1 for name in NO_BAND_CASES)
    return int(detected), unknown


def main(arguments):
    if arguments:
        print("usage: python3 -m pll.logic_bench", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    os.environ.pop("COCOTB_TEST_FILTER", None)
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.json"
    if figures_file.exists():
        figures_file.unlink()

    failures = 0
    try:
        cells, warnings = synthesise(folder)
        for line in warnings:
            print(f"yosys: {line}", file=sys.stderr)
        if warnings:
            failures += 1
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        cells = None
        failures += 1

    try:
        found = simulate(folder, figures_file)
        fault_detected, unknown_outputs = figures(figures_file)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for name, passed in found:
        print(f"case {name}: {'pass' if passed else 'FAIL'}", file=sys.stderr)
    failures += sum(not passed for _, passed in found)

    print(f"failures = {failures}")
    print(f"fault_detected = {fault_detected}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cases = {len(found)}")
    if cells is not None:
        print(f"yosys_cells = {cells}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
