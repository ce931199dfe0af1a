import re
import sys
from pathlib import Path

import numpy

from pll import model

FACTORS = tuple(round(0.85 + 0.01 * step, 2) for step in range(36))
LIMIT_PCT = 5.0
USAGE = "usage: python3 -m pll.shifts CORNER=BLOCKS_LOG [CORNER=BLOCKS_LOG ...]"


def read_figures(path):
    """The 'name = number' lines of a blocks bench's command log; any other line with an equals sign
    fails, since a figure that can't be read must not be taken as absent."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "=" not in line or line.startswith(("row ", "#")):
            continue
        found = re.fullmatch(r"\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*", line, re.I)
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise ValueError(f"{path} line {number}: {line!r} holds no number") from None
    if "cpu_s" not in figures:
        raise ValueError(f"{path} holds no cpu_s, so the blocks bench did not end")
    return figures


def closes_everywhere(table, f_ref=model.F_REF):
    """True when the band search closes at every N, never reaching for an end band or failing."""
    for n in model.DIVIDES:
        hows = {how for _, how in model.search_outcomes(table.f_hz[:, 1], n * f_ref)}
        if hows != {"close"}:
            return False
    return True


def spreads(parameters, table, currents=None, factors=FACTORS):
    """(factor, lowest, highest) DR1 spread in % for every shift of the bands' frequencies and K_VCO by a
    common factor (K_VCO / f unchanged) that keeps every target inside bands 0 to 7, by the model's
    figures with the controller's band rule, with the trim where currents are given; and the factors
    whose lock points lie beyond the table's reach, which are left out."""
    found, beyond = [], []
    for factor in factors:
        shifted = table.scaled(factor)
        if not closes_everywhere(shifted, parameters.f_ref):
            continue
        try:
            result, _, _ = model.figures(parameters, shifted, lock_times=False, currents=currents)
        except ValueError:
            beyond.append(factor)
            continue
        found.append((factor, result["bandwidth_spread_low_pct"], result["bandwidth_spread_high_pct"]))
    if not found:
        raise ValueError(f"no shift keeps every target inside the bands at corner {table.corner}")
    return found, beyond


def summary(found, limit=LIMIT_PCT):
    """Shifts, shifts outside +-limit, and the lowest and highest spread over them."""
    lows = [low for _, low, _ in found]
    highs = [high for _, _, high in found]
    outside = sum(1 for _, low, high in found if low < -limit or high > limit)
    return {"shifts": len(found), "outside": outside, "low_pct": min(lows), "high_pct": max(highs)}


def corner_estimate(corner, figures):
    """summary of the spreads with and without the trim at one corner, from one blocks run: its loop
    parameters, the pump currents it measured at every trim, and its rings at V_MID and half a band step
    either side (the loop bench's own table), whose slope is K_VCO near V_MID where the loop locks."""
    from pll import loop

    parameters, table = loop.model_inputs(figures, corner)
    estimate = {}
    for kind, currents in (("trim", model.trim_currents(figures)), ("untrimmed", None)):
        found, beyond = spreads(parameters, table, currents)
        estimate[kind] = summary(found)
        estimate[kind]["beyond_reach"] = len(beyond)
    if estimate["trim"]["shifts"] + estimate["trim"]["beyond_reach"] != \
            estimate["untrimmed"]["shifts"] + estimate["untrimmed"]["beyond_reach"]:
        raise ValueError(f"the shifts with and without the trim differ at corner {corner}")
    return estimate


def main(arguments):
    pairs = [argument.split("=", 1) for argument in arguments]
    if not pairs or any(len(pair) != 2 or not pair[0] or not pair[1] for pair in pairs):
        print(USAGE, file=sys.stderr)
        return 2
    status = 0
    for corner, log in pairs:
        try:
            estimate = corner_estimate(corner, read_figures(log))
        except (ValueError, KeyError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
            continue
        for kind, values in estimate.items():
            for name, value in values.items():
                text = f"{value:.2f}" if isinstance(value, float) else f"{value}"
                print(f"{corner}.{kind}.{name} = {text}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
