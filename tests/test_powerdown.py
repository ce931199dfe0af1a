import math
from pathlib import Path

import pytest

from pll import powerdown

CASES = Path(__file__).parent / "cases"
CORE = CASES / "powerdown_core.spice"
BLOCKS = ["bias", "pfd", "pump", "opamp", "regulator", "vco", "divider", "driver"]


def signoff_environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def printed(low, high, parts=None):
    """Values as the deck prints them, with the blocks splitting each total evenly unless given."""
    values = {}
    for level, total in (("low", low), ("high", high)):
        values.update({f"supply_{level}_ua": total, f"vreg_{level}_v": 0.1, f"clk_{level}_v": 0.0})
        share = parts or {block: total / len(BLOCKS) for block in BLOCKS}
        values.update({f"{block}_{level}_ua": share[block] for block in BLOCKS})
    return values


# the split copy of the core

def test_split_core_gives_each_block_its_supply():
    body, blocks = powerdown.split_core(CORE.read_text())
    assert blocks == BLOCKS
    assert "vsupply_bias vdd supply_bias 0" in body
    assert "xbias_split supply_bias 0 en split_vref bias_stub" in body
    assert "xregulator_split supply_regulator 0 split_vref split_vreg en supply_opamp regulator_split" in body
    assert "xpfd_split supply_pfd 0 ref pfd_stub" in body
    assert "cwvreg_split split_vreg 0 1p" in body


def test_split_regulator_moves_only_the_opamp():
    text = powerdown.split_regulator(CORE.read_text())
    assert text.splitlines()[0] == ".subckt regulator_split VDD VSS VREF VREG EN VDD_AMP"
    assert "XAMP VDD_AMP VSS VREF VREG EN opamp" in text
    assert "rpass VDD VREG 1meg" in text


def test_garbled_core_fails():
    text = CORE.read_text()
    with pytest.raises(ValueError):
        powerdown.split_core(text.replace(".subckt pll_core", ".subckt pll_elsewhere"))
    with pytest.raises(ValueError):
        powerdown.split_core(text.replace("Xregulator VDD VSS VREF VREG EN regulator",
                                          "Xregulator VDD VSS VREF VREG EN other"))
    with pytest.raises(ValueError):
        powerdown.split_core(text.replace("Cwvreg VREG VSS 1p", "Lwvreg VREG VSS 1n"))
    with pytest.raises(ValueError):
        powerdown.split_core(text.replace("Cwvreg VREG VSS 1p", "Cwvreg VREG VDD 1p"))
    with pytest.raises(ValueError):
        powerdown.deck(text.replace(" PUMP_EN ", " "), CORE.read_text(), 1.8)


def test_regulator_without_one_opamp_fails():
    text = CORE.read_text()
    with pytest.raises(ValueError):
        powerdown.split_regulator(text.replace("XAMP VDD VSS VREF VREG EN opamp\n", ""))
    with pytest.raises(ValueError):
        powerdown.split_regulator(text.replace("XAMP VDD VSS VREF VREG EN opamp\n",
                                               "XAMP VDD VSS VREF VREG EN opamp\nXAMP VDD VSS VREF VREG EN opamp\n"))
    with pytest.raises(ValueError):
        powerdown.split_regulator(text.replace("XAMP VDD VSS", "XAMP VSS VDD"))


# figures from the printed values

def test_figures_take_the_larger_ref_level_in_both_orders():
    found = powerdown.figures(printed(2.0, 5.0), BLOCKS)
    assert found["supply_ua"] == 5.0 and found["ref_high"] == 1
    found = powerdown.figures(printed(5.0, 2.0), BLOCKS)
    assert found["supply_ua"] == 5.0 and found["ref_high"] == 0
    assert found["supply_ref_low_ua"] == 5.0 and found["supply_ref_high_ua"] == 2.0
    assert found["bias_ua"] == pytest.approx(5.0 / len(BLOCKS))


def test_figures_refuse_a_copy_that_does_not_add_up():
    parts = {block: 0.5 for block in BLOCKS}
    with pytest.raises(ValueError):
        powerdown.figures(printed(8.0, 8.0, parts), BLOCKS)


def test_figures_refuse_missing_and_garbled_values():
    values = printed(2.0, 5.0)
    del values["opamp_high_ua"]
    with pytest.raises(ValueError):
        powerdown.figures(values, BLOCKS)
    values = printed(2.0, 5.0)
    values["supply_low_ua"] = math.nan
    with pytest.raises(ValueError):
        powerdown.figures(values, BLOCKS)


# the bench on a core of known currents

def test_known_core_currents(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path)
    found = powerdown.run(core=CORE, regulator=CORE, includes=())
    assert found["ref_high"] == 1
    assert found["supply_ua"] == pytest.approx(8.0, rel=1e-3)
    assert found["supply_ref_low_ua"] == pytest.approx(6.2, rel=1e-3)
    expected = {"bias": 1.0, "pfd": 1.8, "pump": 0.5, "opamp": 3.0, "regulator": 0.9, "vco": 0.5,
                "divider": 0.2, "driver": 0.1}
    for block, current in expected.items():
        assert found[f"{block}_ua"] == pytest.approx(current, rel=1e-3), block
    assert found["vreg_v"] == pytest.approx(0.9, rel=1e-3)


def test_failed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(powerdown, "CORE", str(tmp_path / "absent.spice"))
    assert powerdown.main([]) == 1
    assert "powerdown bench failed" in capsys.readouterr().err
