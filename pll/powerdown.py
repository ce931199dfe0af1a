import re
import sys

from pll import spice

CORE = "spice/pll_core.spice"
REGULATOR = "spice/regulator.spice"
INCLUDES = ("spice/pfd.spice", "spice/divider.spice", CORE)
CONTROLS = ("en", "fast", "cal", "p0", "p1", "pump_en", "b0", "b1", "b2", "n0", "n1", "n2", "n3", "n4",
            "duty_en", "swap", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "trim0", "trim1", "trim2", "trim3", "trim4")
BALANCE_UA = 0.05


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt(text, name):
    """The body lines of subcircuit name in a SPICE text, continuations joined."""
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", _joined(text), re.I | re.M | re.S)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found[1].split(), [line for line in found[2].splitlines() if line.strip()]


def split_regulator(text):
    """The regulator as regulator_split, with the op-amp on its own supply port VDD_AMP."""
    ports, lines = subckt(text, "regulator")
    body = []
    amplifiers = 0
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower() == "xamp":
            if words[-1].lower() != "opamp" or words[1] != "VDD":
                raise ValueError(f"the op-amp instance does not parse: {line}")
            words[1] = "VDD_AMP"
            line = " ".join(words)
            amplifiers += 1
        body.append(line)
    if amplifiers != 1:
        raise ValueError(f"the regulator holds {amplifiers} op-amp instances named XAMP, not one")
    return "\n".join([".subckt regulator_split " + " ".join(ports + ["VDD_AMP"])] + body + [".ends"])


def split_core(text):
    """pll_core's own lines at the top level with each block on its own supply source from vdd, and the
    blocks in order. Control inputs are shared with the whole core; every other net gets the prefix
    split_, so that the copy stays apart from the core."""
    ports, lines = subckt(text, "pll_core")
    if [port.upper() for port in ports[:2]] != ["VDD", "VSS"]:
        raise ValueError(f"pll_core's ports start {ports[:2]}, not VDD VSS")
    shared = set(CONTROLS) | {"ref"}

    def net(name, supply):
        if name.upper() == "VDD":
            if supply is None:
                raise ValueError("a wire load of pll_core is tied to VDD")
            return supply
        if name.upper() == "VSS":
            return "0"
        return name.lower() if name.lower() in shared else f"split_{name.lower()}"

    blocks, body = [], []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            values = [word for word in words[1:] if "=" in word]
            block, cell = name[1:], nets.pop().lower()
            supply = f"supply_{block}"
            mapped = [net(node, supply) for node in nets]
            if cell == "regulator":
                cell = "regulator_split"
                mapped.append("supply_opamp")
                body.append("vsupply_opamp vdd supply_opamp 0")
                blocks.append("opamp")
            if supply in mapped:
                blocks.append(block)
                body.append(f"vsupply_{block} vdd {supply} 0")
            body.append(" ".join([f"x{block}_split"] + mapped + values + [cell]))
        elif name.startswith("c") and len(words) == 4:
            body.append(" ".join([f"{name}_split", net(words[1], None), net(words[2], None), words[3]]))
        else:
            raise ValueError(f"pll_core line {words[0]} is neither an instance nor a wire load")
    if "supply_opamp" not in " ".join(body):
        raise ValueError("pll_core holds no regulator")
    return body, blocks


def deck(core_text, regulator_text, vdd):
    """pll_core with every control low on its own supply source, and its split copy beside it, solved
    at an operating point with REF low and again with REF high."""
    ports, _ = subckt(core_text, "pll_core")
    names = [port.lower() for port in ports]
    missing = [name for name in CONTROLS + ("ref",) if name not in names]
    if missing:
        raise ValueError(f"pll_core has no port {', '.join(missing)}")
    split, blocks = split_core(core_text)
    nodes = ["core_supply" if name == "vdd" else "0" if name == "vss" else name for name in names]
    lines = [
        f"vdd vdd 0 {vdd:.6g}",
        *(f"v{name} {name} 0 0" for name in CONTROLS),
        "vreference ref 0 0",
        "",
        "* the whole core",
        "vcore vdd core_supply 0",
        " ".join(["xcore"] + nodes + ["pll_core"]),
        "",
        "* the same blocks, each on its own supply",
        split_regulator(regulator_text),
        *split,
        "",
        ".control",
    ]
    for level, value in (("low", 0.0), ("high", vdd)):
        lines += [
            f"alter vreference dc={value:.6g}",
            "op",
            f"let supply_{level}_ua = 1e6 * i(vcore)",
            f"let vreg_{level}_v = v(xcore.vreg)",
            f"let clk_{level}_v = v(xcore.clk)",
            f"let split_vreg_{level}_v = v(split_vreg)",
            f"let split_clk_{level}_v = v(split_clk)",
            *(f"let {block}_{level}_ua = 1e6 * i(vsupply_{block})" for block in blocks),
            f"print supply_{level}_ua vreg_{level}_v clk_{level}_v split_vreg_{level}_v split_clk_{level}_v",
            "print " + " ".join(f"{block}_{level}_ua" for block in blocks),
        ]
    return "\n".join(lines + [".endc"]), blocks


def figures(values, blocks):
    """The figures at the REF level that draws more, with the split copy's blocks as its breakdown;
    raises ValueError for a missing value or a copy that does not add up to the core."""
    result = {}
    for level in ("low", "high"):
        names = [f"supply_{level}_ua", f"vreg_{level}_v", f"clk_{level}_v"]
        names += [f"{block}_{level}_ua" for block in blocks]
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"ngspice printed no {', '.join(missing)}")
        total = values[f"supply_{level}_ua"]
        parts = sum(values[f"{block}_{level}_ua"] for block in blocks)
        if not abs(parts - total) <= max(BALANCE_UA, 0.01 * abs(total)):
            raise ValueError(f"with REF {level} the blocks draw {parts:.4g} uA and the core {total:.4g} uA; "
                             "the copy settled in another state")
        result[f"supply_ref_{level}_ua"] = total
    level = "low" if result["supply_ref_low_ua"] >= result["supply_ref_high_ua"] else "high"
    result["ref_high"] = int(level == "high")
    result["supply_ua"] = values[f"supply_{level}_ua"]
    result.update({f"{block}_ua": values[f"{block}_{level}_ua"] for block in blocks})
    result["vreg_v"] = values[f"vreg_{level}_v"]
    result["clk_v"] = values[f"clk_{level}_v"]
    return result



def run(folder=None, core=CORE, regulator=REGULATOR, includes=INCLUDES):
    corner = spice.corner()
    core_text = (spice.ROOT / core).read_text()
    regulator_text = (spice.ROOT / regulator).read_text()
    body, blocks = deck(core_text, regulator_text, corner["vdd"])
    text = spice.run_text("powerdown", body, folder, includes=(regulator,) + tuple(includes))
    return figures(spice.printed(text), blocks)


def main(arguments):
    return spice.command("pll.powerdown", "powerdown bench", run, arguments, (RuntimeError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
