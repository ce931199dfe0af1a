import os
import re
import subprocess
import sys

import numpy

from pll import measure, rawfile, spice

DUTIES = (0.40, 0.50, 0.60)
FLAG_DUTIES = {"below": 0.44, "inside": 0.50, "above": 0.56}
DUTY_LO, DUTY_HI = 58, 70
F_PAD = 720e6
F_RIPPLE = 560e6
EDGE_S = 100e-12
SETTLE_PERIODS = 500
WINDOW_PERIODS = 20
SETTLED_PCT = 0.02
DECISION_NS = 5.0
DECISION_LATE_NS = 13.0
SEARCH_STEPS = 8
DUTY_SETTLE_CYCLES = 14
DUTY_EDGE = 1
REF_PERIOD_NS = 25.0
SETTLE_RUN_NS = 500.0
STEP_NS = 5.0
DONE = "@@done@@"


def source(name, node, vdd, duty, frequency):
    """A pulse of known duty at its vdd/2 crossings, with equal edges, through 50 ohm as the oscillator cell's output."""
    period = 1.0 / frequency
    width = duty * period - EDGE_S
    if width <= 0 or width + 2 * EDGE_S >= period:
        raise ValueError(f"a duty of {duty} does not fit a period of {period:.4g} s with {EDGE_S:.3g} s edges")
    return [f"v{name} {name}_source 0 pulse(0 {vdd:.6g} 0 {EDGE_S:.6g} {EDGE_S:.6g} {width:.6g} {period:.6g})",
            f"r{name} {name}_source {node} 50"]


def code_bits(code):
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0 to 127")
    return [(code >> bit) & 1 for bit in range(7)]


def reading(code_low, code_high):
    """DUTY as pll_ctrl writes it, in 1/256 of the period: the two codes' sum, one to centre the two floors,
    and DUTY_EDGE for the pad's mean lying below its crossing duty, held at 255."""
    return min(code_low + code_high + 1 + DUTY_EDGE, 255)


def flagged(duty_register, low=DUTY_LO, high=DUTY_HI):
    """pll_ctrl's rule: DUTY outside 2 DUTY_LO to 2 DUTY_HI."""
    return int(duty_register < 2 * low or duty_register > 2 * high)


def settle_deck(vdd, duties):
    """Driver into 1 pF and the block's averager, one copy for each duty at 720 MHz and one at 560 MHz and 50 %."""
    stop = SETTLE_PERIODS / F_PAD
    start = stop - (WINDOW_PERIODS + 1) / F_RIPPLE
    lines = [f"vdd vdd 0 {vdd:.6g}"]
    copies = [(f"d{index}", duty, F_PAD) for index, duty in enumerate(duties)] + [("ripple", 0.5, F_RIPPLE)]
    for name, duty, frequency in copies:
        lines += source(f"in_{name}", f"clk_{name}", vdd, duty, frequency)
        lines += [f"xdriver_{name} vdd 0 clk_{name} pad_{name} driver",
                  f"cpad_{name} pad_{name} 0 1p",
                  f"xaverager_{name} 0 pad_{name} average_{name} duty_averager",
                  f"* the swap selector's junctions, the comparator's gate and the route",
                  f"cload_{name} average_{name} 0 8f",
                  f".ic v(xaverager_{name}.mid)={duty * vdd:.6g} v(average_{name})={duty * vdd:.6g}"]
    lines += [".options method=trap klu", ".control", "set filetype=binary",
              f"tran 10p {stop:.12g} {start:.12g} 10p", "write settle.raw", ".endc"]
    return "\n".join(lines), copies, (start, stop)


def settled(vectors, name, vdd, frequency, stop):
    """True duty at the pad, the averager's mean, ripple and end state over the last whole cycles."""
    t = vectors.get("time")
    pad, average = vectors.get(f"v(pad_{name})"), vectors.get(f"v(average_{name})")
    middle = vectors.get(f"v(xaverager_{name}.mid)")
    if t is None or pad is None or average is None or middle is None:
        raise ValueError(f"the settling run holds no pad, average or mid of {name}")
    t = numpy.real(t)
    period = 1.0 / frequency
    start = stop - WINDOW_PERIODS * period
    stop = min(stop, t[-1])
    if t[0] > start + 1e-12:
        raise ValueError(f"the settling run starts at {t[0]:.6g} s, after the window of {name}")
    start = max(start, t[0])
    pad, average, middle = numpy.real(pad), numpy.real(average), numpy.real(middle)
    inside = t >= start
    pad_mean = measure.mean_difference(t, pad, 0.0, start, stop)
    average_mean = measure.mean_difference(t, average, 0.0, start, stop)
    lag = 100 * (pad_mean - average_mean) / vdd
    if abs(lag) > SETTLED_PCT:
        raise ValueError(f"the averager of {name} lags the pad's mean by {lag:.4f} % of vdd, not settled")
    rise, fall = measure.edge_times(t, pad, 0.1 * vdd, 0.9 * vdd, start, stop)
    return {"duty": measure.duty_cycle(t, pad, vdd / 2, start, stop),
            "average": average_mean, "pad_mean": pad_mean,
            "ripple_pct": 100 * float(numpy.ptp(average[inside])) / vdd,
            "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
            "ic_mid": float(middle[-1]), "ic_average": float(average[-1])}


def decision_deck(vdd, duty, state):
    """The block whole on the pad with the averager at its settled state; REF falls at 1 ns, so the first
    decision is out by DECISION_NS, and the next full REF cycle is 1 to 26 ns."""
    lines = [f"vdd vdd 0 {vdd:.6g}", f"vblock block_supply 0 {vdd:.6g}", f"ven en 0 {vdd:.6g}", "vswap swap 0 0",
             f"vreference reference 0 pulse({vdd:.6g} 0 1n 100p 100p 12.4n {REF_PERIOD_NS}n)",
             *(f"vd{bit} d{bit} 0 0" for bit in range(7))]
    lines += source("in", "clk", vdd, duty, F_PAD)
    lines += ["xdriver vdd 0 clk pad driver",
              "cpad pad 0 1p",
              "xduty block_supply 0 en pad swap d0 d1 d2 d3 d4 d5 d6 reference out duty",
              f".ic v(xduty.xavg.mid)={state['ic_mid']:.9g} v(xduty.average)={state['ic_average']:.9g}",
              ".options method=trap klu"]
    return "\n".join(lines)


class Session:
    """ngspice in pipe mode on one deck, so that each decision costs a transient and not a model load."""

    def __init__(self, name, body, folder, includes=()):
        self.folder = spice._folder(folder)
        text = "\n".join(spice._deck(name, body, includes) + [".end"]) + "\n"
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        (self.folder / ".spiceinit").write_text("\n".join(spice._INIT) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        self.log = open(self.folder / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        except OSError as error:
            self.log.close()
            raise RuntimeError(f"cannot start ngspice: {error}") from None
        self.name = name
        self.run(["echo loaded"])

    def run(self, commands):
        self.process.stdin.write("\n".join(commands) + f"\necho {DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise RuntimeError(f"ngspice ended in {self.name} (see {self.log.name})")
            if line.strip() == DONE:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        found = [line.strip() for line in lines if spice._ERROR.search(line)]
        if found:
            raise RuntimeError(f"ngspice failed in {self.name}: {'; '.join(found[:3])} (see {self.log.name})")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def decision(values, vdd):
    """OUT's level once the comparator has decided and the latch has followed, None before; the latch holds
    the last decision until then, so OUT alone cannot tell a slow decision from a made one."""
    missing = [name for name in ("decision_v", "plus_side_v", "minus_side_v") if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} printed")
    plus, minus = values["plus_side_v"] / vdd, values["minus_side_v"] / vdd
    if plus < 0.8 and minus < 0.8:
        return None
    if not ((plus > 0.8 and minus < 0.2) or (minus > 0.8 and plus < 0.2)):
        raise ValueError(f"both sides of the comparator moved ({plus:.2f} and {minus:.2f} of vdd)")
    out = values["decision_v"] / vdd
    if 0.2 < out < 0.8 or (out > 0.5) != (plus > 0.5):
        return None
    return out > 0.5


def decide(session, vdd, code, swap):
    """True when the comparator finds the averager above the tap of code. A decision not out at
    DECISION_NS is run again up to DECISION_LATE_NS, just before REF rises and pll_ctrl samples it."""
    commands = [f"alter vd{bit} dc={value * vdd:.6g}" for bit, value in enumerate(code_bits(code))]
    commands.append(f"alter vswap dc={swap * vdd:.6g}")
    for stop in (DECISION_NS, DECISION_LATE_NS):
        commands += [f"tran 20p {stop}n 0 20p", "let decision_v = v(out)[length(v(out)) - 1]",
                     "let plus_side_v = v(xduty.xcmp.xb)[length(v(out)) - 1]",
                     "let minus_side_v = v(xduty.xcmp.yb)[length(v(out)) - 1]",
                     "print decision_v plus_side_v minus_side_v", "destroy all"]
        above = decision(spice.printed(session.run(commands)), vdd)
        if above is not None:
            return above != bool(swap)
        commands = []
    raise ValueError(f"the comparator and its latch have not decided {DECISION_LATE_NS} ns into a decision at "
                     f"code {code}, swap {swap}")


def trip(decision, start):
    """The code the SAR ends on, the highest with the averager above its tap. A walk from start finds it in
    a few decisions; one that walks SEARCH_STEPS codes without a change halves the rest of the range."""
    code = min(max(start, 0), 127)
    above = decision(code)
    for _ in range(SEARCH_STEPS):
        following = code + (1 if above else -1)
        if not 0 <= following <= 127:
            return code
        if decision(following) != above:
            return code if above else following
        code = following
    low, high = (code, 127) if above else (0, code)
    if not above and not decision(0):
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if decision(middle):
            low = middle
        else:
            high = middle
    return high if decision(high) else low


def supply(session, vdd):
    """Mean current of the enabled block over a whole REF cycle, comparator clocked."""
    commands = [f"tran 20p {REF_PERIOD_NS + 2}n 0 20p",
                f"meas tran block_current avg i(vblock) from=1n to={REF_PERIOD_NS + 1}n",
                "let supply_ua = -1e6 * block_current", "print supply_ua", "destroy all"]
    values = spice.printed(session.run(commands))
    if "supply_ua" not in values:
        raise ValueError("no supply current printed")
    return values["supply_ua"]


def settle_time_deck(vdd):
    """The block with the pad at vdd/2: code 127 to 64 at STEP_NS in one copy, 0 to 64 in another, and a
    third held at 64 as the final value."""
    lines = [f"vdd vdd 0 {vdd:.6g}", f"ven en 0 {vdd:.6g}", f"vclk clk 0 {vdd / 2:.6g}", "vswap swap 0 0",
             f"vreference reference 0 {vdd:.6g}",
             f"vfalling falling 0 pwl(0 {vdd:.6g} {STEP_NS}n {vdd:.6g} {STEP_NS + 0.1}n 0)",
             f"vrising rising 0 pwl(0 0 {STEP_NS}n 0 {STEP_NS + 0.1}n {vdd:.6g})",
             f"vhigh high 0 {vdd:.6g}", "vlow low 0 0",
             "xdown vdd 0 en clk swap falling falling falling falling falling falling high reference out_down duty",
             "xup vdd 0 en clk swap low low low low low low rising reference out_up duty",
             "xfinal vdd 0 en clk swap low low low low low low high reference out_final duty",
             ".options method=trap klu", ".control", "set filetype=binary",
             f"tran 0.1n {SETTLE_RUN_NS}n",
             "write settle_time.raw v(xdown.tap) v(xup.tap) v(xfinal.tap)", ".endc"]
    return "\n".join(lines)


def settle_time(vectors, vdd):
    """Time from the code step until both taps stay within a quarter step (vdd/512) of the held one."""
    names = ("time", "v(xdown.tap)", "v(xup.tap)", "v(xfinal.tap)")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"the settling run holds no {', '.join(missing)}")
    t = numpy.real(vectors["time"])
    final = numpy.real(vectors["v(xfinal.tap)"])
    quarter = vdd / 512
    worst = STEP_NS * 1e-9
    for name in ("v(xdown.tap)", "v(xup.tap)"):
        error = numpy.abs(numpy.real(vectors[name]) - final)
        if error[-1] >= quarter:
            raise ValueError(f"{name} is {error[-1] * 1e3:.2f} mV from its final value after {SETTLE_RUN_NS} ns")
        outside = numpy.flatnonzero(error >= quarter)
        if len(outside):
            worst = max(worst, t[outside[-1] + 1])
    if t[-1] < SETTLE_RUN_NS * 1e-9 * (1 - 1e-6):
        raise ValueError(f"the settling run ends at {t[-1]:.4g} s")
    return 1e9 * worst - STEP_NS


def sample_run():
    return os.environ.get("SIGNOFF_SEED", "0") not in ("", "0")


def run(folder=None):
    corner = spice.corner()
    vdd = corner["vdd"]
    sample = sample_run()
    duties = list(DUTIES) if sample else sorted(set(DUTIES) | set(FLAG_DUTIES.values()))
    body, copies, (_, stop) = settle_deck(vdd, duties)
    spice.run_text("settle", body, folder)
    vectors = rawfile.read(spice._folder(folder) / "settle.raw")
    states = {name: settled(vectors, name, vdd, frequency, stop) for name, _, frequency in copies}

    result = {}
    errors = {}
    readings = {}
    current = None
    for index, duty in enumerate(duties):
        state = states[f"d{index}"]
        session = Session(f"decisions_{round(100 * duty)}", decision_deck(vdd, duty, state), folder)
        try:
            start = int(128 * state["average"] / vdd)
            codes = [trip(lambda code: decide(session, vdd, code, swap), start) for swap in (0, 1)]
            if duty == 0.5 and not sample:
                current = supply(session, vdd)
        finally:
            session.close()
        readings[duty] = reading(*codes)
        errors[duty] = 100 * (readings[duty] / 256 - state["duty"])
        label = round(100 * duty)
        result[f"pad_duty_{label}_pct"] = 100 * state["duty"]
        result[f"average_{label}_pct"] = 100 * state["average"] / vdd
        result[f"code_low_{label}"] = codes[0]
        result[f"code_high_{label}"] = codes[1]
        result[f"error_{label}_pct"] = errors[duty]

    worst = max(DUTIES, key=lambda duty: abs(errors[duty]))
    result["error_pct"] = abs(errors[worst])
    result["error_worst_duty_pct"] = round(100 * worst)
    if not sample:
        for case, duty in FLAG_DUTIES.items():
            result[f"flag_{case}"] = flagged(readings[duty])
        result["supply_ua"] = current
        ripple = states["ripple"]
        result["ripple_pct"] = ripple["ripple_pct"]
        reference = states[f"d{duties.index(0.5)}"]
        result["rise_ps"] = reference["rise_ps"]
        result["fall_ps"] = reference["fall_ps"]
        spice.run_text("settle_time", settle_time_deck(vdd), folder)
        result["settle_ns"] = settle_time(rawfile.read(spice._folder(folder) / "settle_time.raw"), vdd)
        result["settle_budget_ns"] = (DUTY_SETTLE_CYCLES - 0.5) * REF_PERIOD_NS
    return result


def main(arguments):
    return spice.command("pll.duty", "duty bench", run, arguments, (RuntimeError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
