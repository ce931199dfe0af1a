import sys
import types

import pytest

import pll
from pll import bench, blocks
from test_blocks import CASES, DIVIDER, PFD, PRESET_REGULATOR, design_filter_netlist, signoff_environment


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path, netlist=design_filter_netlist(tmp_path))
    monkeypatch.setattr(blocks, "REGULATOR", str(PRESET_REGULATOR))
    monkeypatch.setattr(blocks, "PFD", str(PFD))
    monkeypatch.setattr(blocks, "DIVIDER", str(DIVIDER))
    return tmp_path


def fake_noise(monkeypatch, figures):
    calls = []
    module = types.ModuleType("pll.noise")

    def measure(vdd, parameters, lock_points, folder, currents):
        calls.append(lock_points)
        assert set(currents) == set(range(16, 48))
        return figures(vdd, parameters, lock_points)

    module.figures = measure
    monkeypatch.setitem(sys.modules, "pll.noise", module)
    monkeypatch.setattr(pll, "noise", module, raising=False)
    return calls


def fake_loop(monkeypatch, run):
    module = types.ModuleType("pll.loop")
    module.run = run
    monkeypatch.setitem(sys.modules, "pll.loop", module)
    monkeypatch.setattr(pll, "loop", module, raising=False)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_blocks_prints_figures_and_cpu_time(stand_in, monkeypatch, capsys):
    calls = fake_noise(monkeypatch, lambda vdd, parameters, points: {"random_jitter_ps": 12.5})
    assert bench.main(["blocks"]) == 0
    values = printed(capsys.readouterr().out)
    assert float(values["icp_dn_ua"]) == pytest.approx(38.0, rel=1e-3)
    assert float(values["kvco_mhz_per_v_b7"]) == pytest.approx(550.0, rel=1e-3)
    assert float(values["random_jitter_ps"]) == 12.5
    assert float(values["phase_margin_deg"]) > 0
    # the stand-in bands run 1000 - 80 band MHz, so N = 14 (68.6 and 59.4 counts) and N = 18 (67.6 and 60.4)
    # each lie within a count of a tie
    assert [point[:2] for point in dict.fromkeys(point[:2] for point in calls[0])] == [
        (14, 5), (14, 6), (15, 5), (16, 4), (17, 4), (18, 3), (18, 4)]
    assert all(point[4] in range(16, 48) for point in calls[0])
    assert values["lock_band_other_n14"] == "6" and values["lock_band_other_n18"] == "4"
    assert float(values["cpu_s"]) > 0


def test_noise_failure_fails_the_blocks_bench(stand_in, monkeypatch, capsys):
    def broken(vdd, parameters, points):
        raise ValueError("no impulse sensitivity")

    fake_noise(monkeypatch, broken)
    assert bench.main(["blocks"]) == 1
    captured = capsys.readouterr()
    assert "noise: no impulse sensitivity" in captured.err
    assert "random_jitter_ps" not in captured.out
    assert "phase_margin_deg" in captured.out


def test_loop_runs_on_fresh_block_figures(stand_in, monkeypatch, capsys):
    seen = []

    def run(figures):
        seen.append(figures)
        return {"locked": True, "static_phase_error_ps": 12.5}

    fake_loop(monkeypatch, run)
    fake_noise(monkeypatch, lambda vdd, parameters, points: pytest.fail("the loop bench ran the noise figures"))
    assert bench.main(["loop"]) == 0
    values = printed(capsys.readouterr().out)
    assert values["locked"] == "1"
    assert float(values["static_phase_error_ps"]) == 12.5
    assert seen[0]["icp_up_ua"] == pytest.approx(40.0, rel=1e-3)


def test_loop_failure_exits_non_zero(stand_in, monkeypatch, capsys):
    def run(figures):
        raise RuntimeError("FB does not toggle")

    fake_loop(monkeypatch, run)
    assert bench.main(["loop"]) == 1
    assert "FB does not toggle" in capsys.readouterr().err


def test_block_failure_exits_non_zero(stand_in, monkeypatch, capsys):
    text = (CASES / "stand_in_cells.spice").read_text()
    netlist = stand_in / "without_pump.spice"
    netlist.write_text(text.replace(".subckt pump ", ".subckt pump_elsewhere "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    fake_loop(monkeypatch, lambda figures: pytest.fail("the loop ran on incomplete figures"))
    assert bench.main(["loop"]) == 1
    captured = capsys.readouterr()
    assert "pump" in captured.err
    assert "icp_up_ua" not in captured.out
    assert "f_mid_mhz_b0" in captured.out


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["blocks"]) == 1
    assert bench.main(["other"]) == 2
