import subprocess
from pathlib import Path

import pytest

from pll import spice

ROOT = Path(__file__).parent.parent
STAND_IN = (Path(__file__).parent / "cases" / "stand_in_pump.spice").read_text()
DUMP = "bdump dump VSS v = v(VREF) + 0.5m + 3m * v(UP) / 1.8 - 2m * v(DN) / 1.8"


def run_deck(tmp_path, cells):
    (tmp_path / "cells.spice").write_text(cells)
    title, body = (ROOT / "benches" / "chargepump.sp").read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.8\n.include cells.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    return spice.printed(result.stdout)


def test_dump_offsets_known(tmp_path):
    figures = run_deck(tmp_path, STAND_IN)
    assert figures["dump_offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["dump_offset_high_mv"] == pytest.approx(4.5, abs=0.01)
    assert figures["dump_offset_low_mv"] == pytest.approx(-2.5, abs=0.01)


def test_dump_offsets_with_up_and_dn_swapped(tmp_path):
    swapped = STAND_IN.replace(DUMP, "bdump dump VSS v = v(VREF) + 0.5m - 2m * v(UP) / 1.8 + 3m * v(DN) / 1.8")
    figures = run_deck(tmp_path, swapped)
    assert figures["dump_offset_high_mv"] == pytest.approx(4.5, abs=0.01)
    assert figures["dump_offset_low_mv"] == pytest.approx(-2.5, abs=0.01)


def test_dump_node_that_follows_vcp(tmp_path):
    figures = run_deck(tmp_path, STAND_IN.replace(DUMP + " + 3.3333333m * (v(VCP) - v(VREF))",
                                                  "bdump dump VSS v = v(VCP)"))
    assert figures["dump_offset_high_mv"] == pytest.approx(300, abs=1)
    assert figures["dump_offset_low_mv"] == pytest.approx(-300, abs=1)


def test_missing_dump_node_leaves_no_figure(tmp_path):
    missing = STAND_IN.replace("bdump dump", "bdump spill").replace("rdump dump", "rdump spill")
    figures = run_deck(tmp_path, missing)
    assert figures["icp_up_ua"] == pytest.approx(40, rel=0.01)
    for name in ("dump_offset_mv", "dump_offset_high_mv", "dump_offset_low_mv"):
        assert name not in figures


@pytest.mark.parametrize("current", ["20n", "-20n"], ids=["dips", "rises"])
def test_vref_move_during_up_pulses(tmp_path, current):
    kick = f"rdump dump VSS 1meg\nbref VREF VSS i = {current} * v(UP) / 1.8"
    figures = run_deck(tmp_path, STAND_IN.replace("rdump dump VSS 1meg", kick))
    assert figures["vref_move_mv"] == pytest.approx(1.0, abs=0.02)


def test_vref_still_without_a_load(tmp_path):
    assert run_deck(tmp_path, STAND_IN)["vref_move_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("sign, high, low", [("+", 6.5, -2.5), ("-", 4.5, -4.5)], ids=["t47 higher", "t47 lower"])
def test_dump_offsets_judged_at_the_worse_trim(tmp_path, sign, high, low):
    figures = run_deck(tmp_path, STAND_IN.replace(DUMP, f"{DUMP} {sign} 2m * v(T0) / 1.8"))
    assert figures["dump_offset_high_t32_mv"] == pytest.approx(4.5, abs=0.01)
    assert figures["dump_offset_low_t32_mv"] == pytest.approx(-2.5, abs=0.01)
    assert figures["dump_offset_high_t47_mv"] == pytest.approx(4.5 + float(f"{sign}2"), abs=0.01)
    assert figures["dump_offset_low_t47_mv"] == pytest.approx(-2.5 + float(f"{sign}2"), abs=0.01)
    assert figures["dump_offset_high_mv"] == pytest.approx(high, abs=0.01)
    assert figures["dump_offset_low_mv"] == pytest.approx(low, abs=0.01)


def test_currents_at_both_trims(tmp_path):
    figures = run_deck(tmp_path, STAND_IN)
    assert figures["icp_up_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["icp_up_t47_ua"] == pytest.approx(58.75, rel=1e-3)
    assert figures["icp_dn_06_t47_ua"] == pytest.approx(58.75, rel=1e-3)


def test_vref_move_judged_at_the_worse_trim(tmp_path):
    kick = "rdump dump VSS 1meg\nbref VREF VSS i = 20n * v(UP) / 1.8 * (1 + v(T0) / 1.8)"
    figures = run_deck(tmp_path, STAND_IN.replace("rdump dump VSS 1meg", kick))
    assert figures["vref_move_t32_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["vref_move_t47_mv"] == pytest.approx(2.0, abs=0.04)
    assert figures["vref_move_mv"] == pytest.approx(2.0, abs=0.04)
