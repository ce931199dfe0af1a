import json
import shutil
from pathlib import Path

import pytest

from pll import flow_bench

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def make_run(folder, slow="flow_slack_slow.rpt", fast="flow_slack_fast_negative.rpt"):
    logs = folder / flow_bench.LOGS
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    (folder / "slack_slow.rpt").write_text(case(slow).replace("corner fast", "corner slow"))
    (folder / "slack_fast.rpt").write_text(case(fast).replace("corner slow", "corner fast"))
    return folder


def test_slack_known_answer():
    assert flow_bench.slack_report(case("flow_slack_slow.rpt"), "slow") == (3.0294, 0.1559)


def test_negative_slack_stays_negative():
    setup, hold = flow_bench.slack_report(case("flow_slack_fast_negative.rpt"), "fast")
    assert setup == -0.0412
    assert hold == 0.1088


def test_slack_in_seconds_fails():
    with pytest.raises(flow_bench.BenchError, match="seconds"):
        flow_bench.slack_report(case("flow_slack_seconds.rpt"), "slow")


def test_slack_a_factor_of_1e9_out_fails():
    text = case("flow_slack_slow.rpt").replace("3.0294", "3.0294e9")
    with pytest.raises(flow_bench.BenchError, match="out of range"):
        flow_bench.slack_report(text, "slow")


def test_slack_in_another_unit_fails():
    text = case("flow_slack_slow.rpt").replace("time_unit ns", "time_unit ps")
    with pytest.raises(flow_bench.BenchError, match="not ns"):
        flow_bench.slack_report(text, "slow")


def test_nothing_timed_fails():
    text = case("flow_slack_slow.rpt").replace("3.0294", "1e+30")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.slack_report(text, "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow_bench.BenchError, match="corner"):
        flow_bench.slack_report(case("flow_slack_slow.rpt"), "fast")


def test_garbled_slack_report_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.slack_report(case("flow_slack_garbled.rpt"), "slow")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.slack_report("", "slow")
    text = case("flow_slack_slow.rpt").replace("hold_slack 0.1559", "hold_slack nan")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.slack_report(text, "slow")


def test_route_violations():
    metrics = json.loads(case("flow_route.json"))
    assert flow_bench.route_violations(metrics) == 0
    metrics["detailedroute__route__drc_errors"] = 7
    assert flow_bench.route_violations(metrics) == 7


def test_route_without_the_final_count_fails():
    metrics = json.loads(case("flow_route.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(metrics)
    metrics["detailedroute__route__drc_errors"] = "0"
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(metrics)


def test_design_figures_known_answer():
    found = flow_bench.design_figures(json.loads(case("flow_report.json")))
    assert found["cell_count"] == 1056
    assert found["core_area_um2"] == pytest.approx(7977.65)
    assert found["die_area_um2"] == pytest.approx(22712)
    assert found["utilisation_pct"] == pytest.approx(36.669)


def test_design_figures_missing_or_swapped_fail():
    metrics = json.loads(case("flow_report.json"))
    del metrics["finish__design__instance__area__stdcell"]
    with pytest.raises(flow_bench.BenchError):
        flow_bench.design_figures(metrics)
    metrics = json.loads(case("flow_report.json"))
    metrics["finish__design__instance__area__stdcell"], metrics["finish__design__die__area"] = (
        metrics["finish__design__die__area"], metrics["finish__design__instance__area__stdcell"])
    with pytest.raises(flow_bench.BenchError):
        flow_bench.design_figures(metrics)


def test_whole_run_folder(tmp_path):
    figures = flow_bench.read_run(make_run(tmp_path))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_slow_ns"] == 3.0294
    assert figures["hold_slack_slow_ns"] == 0.1559
    assert figures["setup_slack_fast_ns"] == -0.0412
    assert figures["hold_slack_fast_ns"] == 0.1088
    assert figures["cell_count"] == 1056


def test_corners_are_not_swapped(tmp_path):
    figures = flow_bench.read_run(make_run(tmp_path, slow="flow_slack_fast_negative.rpt", fast="flow_slack_slow.rpt"))
    assert figures["setup_slack_slow_ns"] == -0.0412
    assert figures["setup_slack_fast_ns"] == 3.0294


def test_missing_report_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "slack_fast.rpt").unlink()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_run(folder)


def test_garbled_metrics_fail(tmp_path):
    folder = make_run(tmp_path)
    route = folder / flow_bench.LOGS / "5_2_route.json"
    route.write_text(route.read_text()[:60])
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_run(folder)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow_bench, "SCRIPT", script)
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.main([]) == 1
    printed = capsys.readouterr().out
    assert "slack" not in printed and "route_violations" not in printed


def test_read_mode(tmp_path, capsys):
    assert flow_bench.main(["--read", str(make_run(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_fast_ns = -0.0412" in printed
    assert "route_violations = 0" in printed
    assert flow_bench.main(["--read", str(tmp_path / "none")]) == 1
