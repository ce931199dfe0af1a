import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Magic's own merge (ext2spice merge) writes M=k with the first finger's w, ad and as. The kit's
# mismatch term then sees one finger's area (sqrt(k) too much delvto), and each junction becomes k
# times the first finger's, too large or too small wherever the end strips are not shared. Parallel
# fingers are therefore merged here as the schematic writes them, with w the total width, nf the
# finger count and each terminal's junction area and perimeter summed over its fingers.

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
FINGER_KEYS = ("ad", "pd", "as", "ps", "w", "l")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    values: dict


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"not a number: {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r} in {line!r}")
    return value


def _capacitance(text, line):
    found = re.fullmatch(r"(.*?)([fpn]?)", text, re.IGNORECASE)
    return _number(found.group(1), line) * SCALES[found.group(2).lower()]


def _format(value):
    return f"{round(value, 9):.10g}"


def _finger(line):
    tokens = line.split()
    nets = [token for token in tokens[1:] if "=" not in token]
    values = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            key = key.lower()
            if key in values:
                raise ValueError(f"{key} given twice in {line!r}")
            values[key] = _number(text, line)
    if len(nets) != 5 or any("=" in token for token in tokens[1:6]):
        raise ValueError(f"a transistor needs four nets and a model before its values: {line!r}")
    if set(values) != set(FINGER_KEYS):
        raise ValueError(f"a single finger holds exactly {', '.join(FINGER_KEYS)}: {line!r}")
    if values["w"] <= 0 or values["l"] <= 0 or min(values.values()) < 0:
        raise ValueError(f"a size is not positive: {line!r}")
    return Finger(tokens[0], *nets, values)


def _key(finger):
    return (finger.model, finger.gate, finger.body, frozenset((finger.drain, finger.source)),
            round(finger.values["w"], 6), round(finger.values["l"], 6))


def _merged(fingers):
    first = fingers[0]
    total = dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)
    for finger in fingers:
        # a finger drawn the other way round gives its drain values to the source side
        if finger.drain == first.drain:
            pairs = (("ad", "ad"), ("pd", "pd"), ("as", "as"), ("ps", "ps"))
        else:
            pairs = (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd"))
        for key, taken in pairs:
            total[key] += finger.values[taken]
    count = len(fingers)
    width = first.values["w"] * count
    return (f"{first.name} {first.drain} {first.gate} {first.source} {first.body} {first.model} "
            + " ".join(f"{key}={_format(total[key])}" for key in ("ad", "pd", "as", "ps"))
            + f" w={_format(width)} l={_format(first.values['l'])} nf={count}")


def _lines(text):
    lines = []
    for raw in text.splitlines():
        # Magic marks substrate capacitors with an inline comment ($ **FLOATING)
        line = re.split(r"\s\$", raw)[0].strip()
        if line.startswith("+"):
            if not lines or lines[-1].startswith(("*", ".")):
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Magic's flat netlist of one cell with its parallel fingers merged; returns (netlist, fingers, devices)."""
    lines = _lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1:
        raise ValueError(f"expected one .subckt and one .ends, found {len(header)} and {len(ends)}")

    body = []
    capacitors = []
    groups = {}
    inside = False
    done = False
    for line in lines:
        lowered = line.lower()
        if not line or line.startswith("*"):
            continue
        if lowered.startswith(".subckt"):
            inside = True
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise ValueError(".ends before .subckt")
            inside, done = False, True
            continue
        if not inside or done:
            raise ValueError(f"line outside the subcircuit: {line!r}")
        kind = line[0].upper()
        if kind == "C":
            tokens = line.split()
            if len(tokens) != 4:
                raise ValueError(f"a capacitor needs two nets and a value: {line!r}")
            # Magic writes couplings below its resolution as 0, which carry no capacitance
            value = _capacitance(tokens[3], line)
            if value != 0:
                capacitors.append((*sorted(tokens[1:3]), value, tokens[3]))
        elif kind == "X" and MOS.search(line):
            finger = _finger(line)
            key = _key(finger)
            if key not in groups:
                groups[key] = []
                body.append(key)
            groups[key].append(finger)
        elif kind == "X":
            if len([token for token in line.split() if "=" not in token]) < 3:
                raise ValueError(f"a device needs a name, nets and a model: {line!r}")
            body.append(line)
        else:
            raise ValueError(f"not a line of Magic's extracted netlist: {line!r}")
    if not groups:
        raise ValueError("the netlist holds no transistor")

    written = []
    for item in body:
        if isinstance(item, tuple):
            fingers = groups[item]
            written.append(_merged(fingers) if len(fingers) > 1 else _single(fingers[0]))
        else:
            written.append(item)

    # Magic writes the capacitors in a different order, and so under other names, on every extraction,
    # and ngspice's figures then move slightly with the order: they are written sorted and renumbered
    for number, (first, second, _, text) in enumerate(sorted(capacitors)):
        written.append(f"C{number} {first} {second} {text}")
    fingers = sum(len(group) for group in groups.values())
    netlist = "\n".join([header[0], *written, ends[0]]) + "\n"
    return netlist, fingers, len(groups)


def _single(finger):
    return (f"{finger.name} {finger.drain} {finger.gate} {finger.source} {finger.body} {finger.model} "
            + " ".join(f"{key}={_format(finger.values[key])}" for key in FINGER_KEYS))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m pll.fingers MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, output = Path(arguments[0]), Path(arguments[1])
    try:
        netlist, fingers, devices = merge(source.read_text())
    except (OSError, ValueError) as error:
        print(f"finger merge failed: {error}", file=sys.stderr)
        return 1
    title = f"* {source.name} with parallel fingers merged: {fingers} fingers in {devices} transistors\n"
    output.write_text(title + netlist)
    print(f"{output}: {fingers} fingers in {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
