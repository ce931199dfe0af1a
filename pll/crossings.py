import argparse
import csv
import json
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CROSSINGS = ("ss_cold", "ff_hot", "ss_lowrc", "ff_highrc")
CORNERS = ("tt", "ss_hot", "ff_cold")
BENCHES = ("bias", "tspc", "pfd", "divider", "chargepump", "opamp", "regulator", "ring", "vco_output", "driver",
           "blocks", "pump", "pushing")
BENCH_INPUTS = ("spice/", "benches/", "pll/", "layout/", "signoff/")
STATUS_FILE = "crossing.json"
CONSOLE_FILE = "console.log"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
ITEM = re.compile(rf"(\w+)=(none|{NUMBER})(?:\.\.({NUMBER}))?")
LOG_FIGURE = re.compile(rf"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*({NUMBER})(?=\s|$)", re.M)


# runs

def git(*arguments, root=ROOT):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def source_state(root=ROOT):
    """The commit of the project that a run starts from, and the files that differ from it in the clone."""
    base = None
    if git("rev-parse", "--verify", "--quiet", "@{upstream}", root=root):
        base = git("merge-base", "HEAD", "@{upstream}", root=root)
    base = base or git("rev-parse", "HEAD", root=root) or "unknown"
    changed = git("diff", "--name-only", base, "--", ".", ":!build", root=root) if base != "unknown" else None
    untracked = git("ls-files", "--others", "--exclude-standard", root=root)
    files = sorted(set((changed or "").split()) | set((untracked or "").split()))
    return base[:12], files


def sim_command(config, bench, corner, folder, at=()):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    for setting in at:
        command += ["--at", setting]
    if bench == "pump":
        # mismatch samples belong to tt, so the crossing runs the nominal pump alone
        command += ["--samples", "0"]
    return command


def run_one(config, bench, corner, record, at=()):
    folder = record / f"{bench}_{corner}"
    console = record / f"{bench}_{corner}.{CONSOLE_FILE}"
    commit, changed = source_state()
    command = sim_command(config, bench, corner, folder, at)
    start = time.time()
    with open(console, "w") as stream:
        try:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            stream.write(f"{error}\n")
            status = 127

    # signoff empties the run folder first, so the console and status go in afterwards
    folder.mkdir(parents=True, exist_ok=True)
    console.replace(folder / CONSOLE_FILE)
    (folder / STATUS_FILE).write_text(json.dumps({
        "bench": bench, "corner": corner, "command": " ".join(command), "exit_status": status,
        "commit": commit, "changed": changed, "minutes": round((time.time() - start) / 60, 1)}, indent=1) + "\n")
    print(f"{bench} {corner}: exit {status}", flush=True)
    return status


def run(config, benches, corners, record, jobs, at=()):
    record.mkdir(parents=True, exist_ok=True)
    pairs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        statuses = list(pool.map(lambda pair: run_one(config, pair[0], pair[1], record, at), pairs))
    return sum(status != 0 for status in statuses)


# configuration rows

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()
    samples: int = 0
    stretch: bool = False

    def applies(self, corner):
        return not self.corners or corner in self.corners

    def worst(self, values):
        """The value that comes closest to failing this row, or past it furthest."""
        values = list(values)
        if self.high is not None and self.low is None:
            return max(values)
        if self.low is not None and self.high is None:
            return min(values)
        middle = (self.low + self.high) / 2
        return max(values, key=lambda value: abs(value - middle))

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            text = f"at least {self.low:g}"
        else:
            text = f"at most {self.high:g}"
        text += f" {self.unit}" if self.unit else ""
        if self.corners:
            text += f", {', '.join(self.corners)} only"
        if self.stretch:
            text += ", stretch"
        return text


def config_tables(path, root=ROOT):
    """The parsed configuration and every file that it includes, in order."""
    pending = [Path(path)]
    while pending:
        data = tomllib.loads((root / pending.pop(0)).read_text())
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        yield data


def read_config(path, root=ROOT):
    """Rows and corners of a configuration and every file it includes."""
    rows, corners = [], {}
    for data in config_tables(path, root):
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(name=spec["name"], bench=bench, figure=figure, low=spec.get("min"), high=spec.get("max"),
                            unit=spec.get("unit", ""), corners=tuple(spec.get("corners", ())),
                            samples=spec.get("samples", 0), stretch=bool(spec.get("stretch"))))
    return rows, corners


def layout_cells(path, root=ROOT):
    return [cell["name"] for data in config_tables(path, root) for cell in data.get("cell", []) if "layout" in cell]


# run records

def read_values(path):
    """{(row, where): value} of a spec/values.csv written by signoff."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path} line {number} holds {len(line)} fields, not {len(VALUES_HEADER)}")
        try:
            values[(line[0], line[1])] = float(line[2])
        except ValueError:
            raise ValueError(f"{path} line {number} holds the value {line[2]!r}") from None
    return values


def read_log(text):
    """{figure: (least, greatest)} of every "name = number" line of a bench's own log."""
    figures = {}
    for match in LOG_FIGURE.finditer(text):
        value = float(match[2])
        least, greatest = figures.get(match[1], (value, value))
        figures[match[1]] = (min(least, value), max(greatest, value))
    return figures


def agrees(console, log):
    return all(math.isclose(a, b, rel_tol=2e-4, abs_tol=1e-15) for a, b in zip(console, log))


def read_console(text, bench, corner, logs=lambda suffix: None):
    """Printed figures {suffix: {figure: (least, greatest)}} and row verdicts {(row, where): verdict} of the
    console of one signoff sim run. A figure printed as none has no value (NaN), and any other line, a
    verdict line that does not parse among them, is an error. The console lists a long run's first figures
    only ("and 14 more"), so the rest are read from the bench's own log, given by logs(suffix), after the
    listed ones are checked against it."""
    printed, verdicts = {}, {}
    head = re.compile(rf"{re.escape(bench)} {re.escape(corner)}((?: \w+=\S+)*): (.*)")
    verdict = re.compile(r"row (\w+), (met|missed) on the [\w ]+: .*? at (\w+(?: \w+=[^\s;]+)*)(?:; .*)?")
    for line in text.splitlines():
        if not line.strip() or line.startswith("Not a sign-off."):
            continue
        match = verdict.fullmatch(line)
        if match:
            verdicts[(match[1], match[3])] = match[2]
            continue
        if line.startswith("row "):
            raise ValueError(f"unparsed verdict line {line.strip()[:160]!r}")
        match = head.fullmatch(line)
        if not match:
            raise ValueError(f"unexpected line {line.strip()[:160]!r}")
        suffix, items = match[1], match[2]
        more = re.fullmatch(r"(.*) and (\d+) more", items)
        if more:
            items, more = more[1], int(more[2])
        figures = {}
        for index, item in enumerate(items.split(", ")):
            parsed = ITEM.fullmatch(item.strip())
            if not parsed and index == 0:
                raise ValueError(f"signoff reports: {match[2][:240]}")
            if not parsed:
                raise ValueError(f"unparsed figure {item.strip()[:80]!r}")
            if parsed[2] == "none":
                figures[parsed[1]] = (math.nan, math.nan)
                continue
            first = float(parsed[2])
            last = float(parsed[3]) if parsed[3] is not None else first
            figures[parsed[1]] = (min(first, last), max(first, last))

        log = logs(suffix)
        if log is None and more:
            raise ValueError(f"{bench} {corner}{suffix} lists {more} more figures and its log is missing")
        if log is not None:
            logged = read_log(log)
            for name, span in figures.items():
                if not math.isnan(span[0]) and (name not in logged or not agrees(span, logged[name])):
                    raise ValueError(f"{name} of {bench} {corner}{suffix} differs between the console and the log")
            rest = {name: span for name, span in logged.items() if name not in figures}
            if len(rest) != (more or 0):
                raise ValueError(f"{bench} {corner}{suffix} lists {more or 0} more figures, its log {len(rest)}")
            figures.update(rest)
        printed[suffix] = figures
    return printed, verdicts


def log_reader(folder, bench, corner):
    """logs(suffix) for read_console: the run.log of a deck or the command.log of a command bench."""
    def logs(suffix):
        where = re.sub(r"[ =]", "_", corner + suffix)
        for name in ("run.log", "command.log"):
            path = Path(folder) / "spec" / bench / where / name
            if path.is_file():
                return path.read_text(errors="replace")
        return None
    return logs


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    status: int = None
    commit: str = ""
    changed: list = field(default_factory=list)
    minutes: float = None
    options: str = ""
    schematic: str = ""
    printed: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    failure: str = ""


def read_run(record, bench, corner):
    """One crossing run. signoff sim exits 1 when a row is missed, so exit status 1 is a clean run only where
    the console holds nothing but the figures and the row verdicts, and at least one verdict is missed."""
    folder = Path(record) / f"{bench}_{corner}"
    run = Run(bench, corner, folder)
    status_file = folder / STATUS_FILE
    if not status_file.is_file():
        run.failure = "not run"
        return run
    try:
        status = json.loads(status_file.read_text())
        run.status = int(status["exit_status"])
        run.commit = str(status["commit"])
        run.changed = list(status.get("changed", []))
        run.minutes = status.get("minutes")
        run.options = status.get("command", "").partition(" -j 1")[2].strip()
    except (ValueError, KeyError, TypeError) as error:
        run.failure = f"unreadable {STATUS_FILE} ({error})"
        return run
    console = folder / CONSOLE_FILE
    if not console.is_file():
        run.failure = f"no {CONSOLE_FILE}"
        return run
    text = console.read_text()
    match = re.search(r"Schematic of (.*?); runs in", text)
    run.schematic = match[1] if match else ""
    if run.status not in (0, 1):
        run.failure = f"exit status {run.status}"
        return run
    try:
        run.printed, run.verdicts = read_console(text, bench, corner, log_reader(folder, bench, corner))
        run.values = read_values(folder / "spec" / "values.csv")
    except ValueError as error:
        run.failure = str(error)
        log = log_reader(folder, bench, corner)("") or ""
        stops = [line.strip() for line in log.splitlines() if re.match(r"\w+ (bench )?failed: ", line.strip())]
        if stops:
            run.failure += f" ({stops[-1]})"
        return run
    if run.status == 1 and "missed" not in run.verdicts.values():
        run.failure = f"exit status {run.status}"
    elif not any(figure for figures in run.printed.values() for figure in figures):
        run.failure = "printed no figure"
    return run


# marks

def judge(run, rows, suffix):
    """(mark, rows missed) of a figure of a run, from signoff's verdicts on the rows that bound it
    at the run's corner: missed where any verdict is missed, met where every row has a met verdict, and no
    mark ("") where a row has no verdict."""
    rows = [row for row in rows if row.applies(run.corner)]
    if not rows:
        return "not judged", []
    if run.failure:
        return "failed", []
    verdicts = {row.name: run.verdicts.get((row.name, run.corner + suffix)) for row in rows}
    missed = [name for name, verdict in verdicts.items() if verdict == "missed"]
    if missed:
        return "missed", missed
    if all(verdict == "met" for verdict in verdicts.values()):
        return "met", []
    return "", []


def ci_value(values, rows, corner, suffix):
    """The worst value, over samples, of the first row that holds one at a corner in the CI run."""
    pattern = re.compile(rf"{re.escape(corner)}(?: sample \d+)?{re.escape(suffix)}")
    for row in rows:
        found = [value for (name, where), value in values.items() if name == row.name and pattern.fullmatch(where)]
        if found:
            return row.worst(found)
    return None


@dataclass
class Reference:
    """A sign-off run folder (build/signoff/NAME): its row values and the logs of its bench runs."""
    folder: Path
    values: dict

    @classmethod
    def read(cls, folder):
        folder = Path(folder)
        return cls(folder, read_values(folder / "spec" / "values.csv"))

    def text(self, bench, corner, figure, suffix, rows):
        if rows:
            return number(ci_value(self.values, rows, corner, suffix))
        log = log_reader(self.folder, bench, corner)(suffix)
        span = read_log(log).get(figure) if log is not None else None
        return span_text(span) if span else ""


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def span_text(span):
    if math.isnan(span[0]):
        return "none"
    least, greatest = number(span[0]), number(span[1])
    return least if least == greatest else f"{least} to {greatest}"


def cell(run, figure, suffix):
    if run.failure:
        return "not run" if run.failure == "not run" else "failed"
    span = run.printed.get(suffix, {}).get(figure)
    return "no figure" if span is None else span_text(span)


def bench_table(bench, runs, rows, reference):
    """Markdown lines of one bench's table, and (row, run, figure, suffix) for every miss."""
    names = []
    for run in runs:
        for suffix, figures in run.printed.items():
            names += [(figure, suffix) for figure in figures if (figure, suffix) not in names]
    own_rows = [row for row in rows if row.bench == bench]
    for row in own_rows:
        if not any(figure == row.figure for figure, _ in names):
            names.append((row.figure, ""))

    head = ["Figure"] + [run.corner for run in runs]
    if reference is not None:
        head += [f"{corner} (CI)" for corner in CORNERS]
    head += ["Limit"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    misses = []
    for figure, suffix in names:
        bounding = [row for row in own_rows if row.figure == figure]
        line = [figure + (f" ({suffix.strip()})" if suffix else "")]
        for run in runs:
            text = cell(run, figure, suffix)
            if bounding:
                mark, missed = judge(run, bounding, suffix)
                misses += [(name, run, figure, suffix) for name in missed]
                if mark == "missed":
                    text += " **missed**"
                elif mark and text not in ("failed", "not run", "no figure"):
                    text += f" {mark}"
            line.append(text)
        if reference is not None:
            line += [reference.text(bench, corner, figure, suffix, bounding) for corner in CORNERS]
        line.append(", ".join(f"{row.limit()} ({row.name})" for row in bounding))
        lines.append("| " + " | ".join(line) + " |")
    return lines, misses


def corner_table(corners, names):
    lines = ["| Crossing | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res')}, cap {corner.get('cap')}"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def run_table(runs):
    lines = ["| Bench | Crossing | Run folder | Options | Exit status | Commit | Minutes | Schematic cells |",
             "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        status = "not run" if run.failure == "not run" else "" if run.status is None else str(run.status)
        minutes = "" if run.minutes is None else f"{run.minutes:g}"
        lines.append(f"| {run.bench} | {run.corner} | {run.folder} | {run.options} | {status} | {run.commit} | {minutes} | "
                     f"{run.schematic} |")
    return lines


def document(record, config, benches, crossings, ci_path=None, root=ROOT, command=None):
    rows, corners = read_config(config, root)
    layouts = layout_cells(config, root)
    missing = [name for name in crossings if name not in corners]
    if missing:
        raise ValueError(f"{config} holds no corner {', '.join(missing)}")
    reference = Reference.read(ci_path) if ci_path else None
    runs = {bench: [read_run(record, bench, corner) for corner in crossings] for bench in benches}
    commits = sorted({run.commit for bench_runs in runs.values() for run in bench_runs if run.commit},
                     key=lambda commit: int(git("log", "-1", "--format=%ct", commit, root=root) or 0))
    changed = sorted({name for bench_runs in runs.values() for run in bench_runs for name in run.changed})
    failed = [run for bench_runs in runs.values() for run in bench_runs if run.failure]

    command = command or f"python3 -m pll.crossings doc {record} OUTPUT --config {config}" + \
        (f" --ci {ci_path}" if ci_path else "")
    lines = [f"Generated by `make crossings` ({command}) from the run folders {record}/BENCH_CROSSING "
             f"at commit{'s' if len(commits) != 1 else ''} {', '.join(commits) or 'none'}.", "",
             "# Crossings", "",
             "The crossing corners pair the process corners with the temperatures, supplies and passives that "
             "the three sign-off corners (tt, ss_hot, ff_cold) leave out. Two cross temperature and supply against "
             "the process, and two set the resistors and capacitors against the transistors. "
             f"{config} defines them and includes the sign-off configuration, so every bench and row below is the "
             "sign-off's own. " + (f"Cells with a layout in the configuration ({', '.join(layouts)}) are simulated "
             "from their extracted layout and every other cell from its schematic, as the last column of the run "
             "table lists." if layouts else "Every cell is simulated from its schematic."), ""]
    lines += corner_table(corners, crossings) + [""]
    lines += ["## Reading the tables", "",
              "Each bench has one table with every figure it printed at the crossings. A figure that a run "
              "printed more than once is given as its least and greatest value. Where a row of the configuration "
              "bounds a figure, its limit is given, and the mark comes from the row verdicts that signoff sim "
              "printed for the run. A figure is marked missed where a verdict is missed, and met where every row "
              "that bounds it has a met verdict. A figure that no verdict covers is left unmarked, for example one "
              "whose row holds mismatch samples, because a crossing runs without samples. A run that failed, or "
              "printed nothing, is marked failed. Rows limited to named corners are not judged at the crossings."]
    if reference is not None:
        lines += ["", f"The CI columns hold the last clean-clone CI run ({ci_path}). A figure that a row bounds "
                      "is the row's value in its spec/values.csv, the worst over samples where the row has them. "
                      "Any other figure is read from that bench's own log at the corner, so a bench that CI runs "
                      "only with mismatch samples, or not at all, has none."]
    lines += [""]

    all_misses = []
    for bench in benches:
        table, misses = bench_table(bench, runs[bench], rows, reference)
        all_misses += misses
        lines += [f"## {bench}", ""] + table + [""]

    misses = sorted({(name, run.bench, run.corner, figure + suffix, cell(run, figure, suffix))
                     for name, run, figure, suffix in all_misses},
                    key=lambda miss: (benches.index(miss[1]), crossings.index(miss[2]), miss[0]))
    lines += ["## Misses", ""]
    if misses:
        lines += ["| Row | Bench | Crossing | Figure | Value | Limit |", "|---|---|---|---|---|---|"]
        for name, bench, corner, figure, value in misses:
            row = next(row for row in rows if row.name == name)
            lines.append(f"| {name} | {bench} | {corner} | {figure} | {value.replace(' **missed**', '')} | {row.limit()} |")
    else:
        lines += ["No row is missed by a run that ended cleanly."]
    lines += ["", "## Failed runs", ""]
    if failed:
        lines += ["| Bench | Crossing | Reason |", "|---|---|---|"]
        lines += [f"| {run.bench} | {run.corner} | {run.failure} |" for run in failed]
    else:
        lines += ["Every run ended cleanly."]
    lines += ["", "## Runs", "",
              f"Each run is `signoff sim {config} BENCH --corner CROSSING --out {record}/BENCH_CROSSING -j 1`, "
              "and the Options column of the run table lists what a run added. The pump and pushing benches read the band table of their crossing "
              "(tests/cases/band_table_CROSSING.csv), which python3 -m pll.band_generator makes from the ring run at "
              "that crossing.", ""]
    for earlier, later in zip(commits, commits[1:]):
        between = git("diff", "--name-only", earlier, later, root=root)
        if between is None:
            lines += [f"- The commits {earlier} and {later} are not in this clone."]
            continue
        inputs = [name for name in between.split() if name.startswith(BENCH_INPUTS) and name != "signoff/pending"]
        lines += [f"- From {earlier} to {later} the benches' inputs changed in {', '.join(inputs)}." if inputs else
                  f"- From {earlier} to {later} no input of a bench changed."]
    inputs = [name for name in changed if name.startswith("tests/cases/band_table_") or
              not name.startswith(("tests/", "doc/"))]
    if inputs:
        lines += ["", f"Besides its tests, the clone that made the runs differed from its commit in {', '.join(inputs)}."]
    lines += [""] + run_table([run for bench in benches for run in runs[bench]])
    return "\n".join(lines) + "\n", len(failed), len(misses)


def corner_list(text):
    return [name for name in re.split(r"[,\s]+", text) if name]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m pll.crossings")
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run")
    runner.add_argument("record", type=Path)
    runner.add_argument("benches", nargs="+")
    runner.add_argument("--corners", default=",".join(CROSSINGS))
    runner.add_argument("--config", default=CONFIG)
    runner.add_argument("--jobs", type=int, default=3)
    runner.add_argument("--at", action="append", default=[], help="NAME=VALUES, passed to signoff sim")
    writer = commands.add_parser("doc")
    writer.add_argument("record", type=Path)
    writer.add_argument("output", type=Path)
    writer.add_argument("--benches", default=",".join(BENCHES))
    writer.add_argument("--corners", default=",".join(CROSSINGS))
    writer.add_argument("--config", default=CONFIG)
    writer.add_argument("--ci", type=Path)
    options = parser.parse_args(arguments)

    if options.action == "run":
        failed = run(options.config, options.benches, corner_list(options.corners), options.record, options.jobs,
                     options.at)
        print(f"{failed} crossing runs failed")
        return 0

    try:
        text, failed, missed = document(options.record, options.config, corner_list(options.benches),
                                        corner_list(options.corners), options.ci,
                                        command="python3 -m pll.crossings " + shlex.join(arguments))
    except (OSError, ValueError, KeyError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"{options.output}: {failed} runs failed, {missed} rows missed at a crossing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
