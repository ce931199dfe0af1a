import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from pll import model, rawfile

ROOT = Path(__file__).resolve().parent.parent

# a guard against a hung ngspice, far above the CPU time of any run on a loaded machine; no run is
# shortened to fit it and no figure depends on it
TIMEOUT_S = 3 * 3600

_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|doanalyses|"
    r"no such vector|could not find a valid modelname|is not available or has zero length|no such command|"
    r"unable to find definition of model|too (few|many) parameters for subcircuit|^\s*undefined parameter|"
    r"could not find include file|unknown subckt",
    re.I | re.M)


def _path(variable):
    value = os.environ.get(variable)
    if not value:
        raise RuntimeError(f"${variable} is not set; run through signoff or set it by hand")
    path = Path(value)
    if not path.is_file():
        raise RuntimeError(f"${variable} names {path}, which is not a file")
    return path


def header():
    return _path("SIGNOFF_HEADER")


def netlist():
    return _path("SIGNOFF_NETLIST")


def corner():
    """The corner that signoff runs: name, process, vdd and temp."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise RuntimeError(f"${missing.args[0]} is not set; run through signoff") from None
    except ValueError as error:
        raise RuntimeError(f"corner variables do not parse: {error}") from None


def _folder(folder):
    if folder is None:
        value = os.environ.get("SIGNOFF_DIR")
        if not value:
            raise RuntimeError("$SIGNOFF_DIR is not set and no folder was given")
        folder = value
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _simulate(name, text, folder, timeout):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran {name} for more than {timeout} s") from None
    except OSError as error:
        raise RuntimeError(f"cannot start ngspice: {error}") from None
    log.write_text(done.stdout)
    found = [line.strip() for line in done.stdout.splitlines() if _ERROR.search(line)]
    if found or done.returncode != 0:
        shown = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {name}: {shown} (see {log})")
    return done.stdout


def _deck(name, body, includes, cells=None):
    lines = [f"{name}", f'.include "{header()}"', f'.include "{cells or netlist()}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    return lines + [body.strip()]


def run(name, body, folder=None, includes=(), timeout=TIMEOUT_S, cells=None):
    """Run a deck and return the vectors of its raw file name.raw.

    A body without a .control block gets one that runs it and writes name.raw; a body with its own
    must write name.raw itself (binary, the default). cells replaces $SIGNOFF_NETLIST by a file made
    from it.
    """
    folder = _folder(folder)
    lines = _deck(name, body, includes, cells)
    if not re.search(r"^\s*\.control\b", body, re.I | re.M):
        lines += [".control", "set filetype=binary", "run", f"write {name}.raw", ".endc"]
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    _simulate(name, "\n".join(lines + [".end"]) + "\n", folder, timeout)
    return rawfile.read(raw)


def run_text(name, body, folder=None, includes=(), timeout=TIMEOUT_S):
    """Run a deck that prints its own results and return ngspice's output."""
    folder = _folder(folder)
    return _simulate(name, "\n".join(_deck(name, body, includes) + [".end"]) + "\n", folder, timeout)


def printed(text):
    """Values of the lines 'name = number' in ngspice's output, by lower-case name (the last one wins)."""
    values = {}
    for match in re.finditer(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.I | re.M):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values


CORE = "spice/pll_core.spice"
TRIM_NOMINAL = 32


def trim_lines(value, high, node="trim{bit}"):
    """Sources that drive the pump's five trim nodes (node with its bit number, T0 first) to the bits of
    T, each level through 1 kohm as the decks drive pll_core's control inputs. high is the high level's
    source value: a number, a parameter such as "{vdd}" or a whole specification such as a rippled
    supply's. Each bit has its own source, so that a deck can alter the code, and the resistors, which
    stand for pll_ctrl's outputs, are left out of a .noise analysis's sources."""
    level = f"{high:.6g}" if isinstance(high, (int, float)) else str(high)
    lines = []
    for bit, set_high in enumerate(model.trim_code(value)):
        name = node.format(bit=bit)
        lines += [f"V{name} {name}_source 0 {level if set_high else 0}", f"R{name} {name}_source {name} 1k noisy=0"]
    return lines


def transient_core(folder=None):
    """pll_core as the transient loop decks include it, written into the run folder. The duty monitor,
    disabled there, stands as its averager, the only part of it on the pad, because its 573 idle
    transistors would otherwise be evaluated at every time step of the loop."""
    folder = _folder(folder)
    lines = (ROOT / CORE).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"(?i)xduty\s", line)]
    if len(found) != 1:
        raise ValueError(f"pll_core holds {len(found)} duty monitors, not one")
    words = lines[found[0]].split("$")[0].split()
    if len(words) != 16 or words[-1].lower() != "duty":
        raise ValueError(f"the duty monitor's instance does not parse: {lines[found[0]]}")
    lines[found[0]:found[0] + 1] = [
        f"Xduty_averager {words[2]} {words[4]} duty_average duty_averager",
        f"Cduty_average duty_average {words[2]} 8f $ the swap selector, the comparator's gate and the route"]
    path = folder / "pll_core_transient.spice"
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def command(module, label, run, arguments, errors):
    """main() of a command bench that signoff runs at its corner: run()'s figures and cpu_s printed,
    exit 1 with the error on stderr when run() raises one of errors, 2 on arguments."""
    if arguments:
        print(f"usage: python3 -m {module} (run by signoff, which sets the corner)", file=sys.stderr)
        return 2
    try:
        result = run()
    except errors as error:
        print(f"{label} failed: {type(error).__name__}: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0
