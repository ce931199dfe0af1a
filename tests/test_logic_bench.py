import pytest

from pll import logic_bench

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="pll_ctrl_cases" tests="3">
<testcase classname="pll_ctrl_cases" name="lock_every_n/corner=tt/n=14" time="0.4"></testcase>
<testcase classname="pll_ctrl_cases" name="no_band_slow" time="0.3"><failure message="no fault">trace</failure></testcase>
<testcase classname="pll_ctrl_cases" name="bad_div_values" time="0.2"></testcase>
</testsuite></testsuites>
"""

YOSYS = """Build succeeded: 0 errors, 0 warnings
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
3. Printing statistics.
      734 cells
End of script. Logfile hash: 0, time: 1.1s
"""


def test_counts_the_failed_case(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    found = logic_bench.cases(results)
    assert [name for name, passed in found if not passed] == ["no_band_slow"]
    assert len(found) == 3


def test_an_error_counts_as_a_failure(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS.replace('<failure message="no fault">trace</failure>', "")
                       .replace('time="0.2"></testcase>', 'time="0.2"><error message="crash"/></testcase>'))
    assert [name for name, passed in logic_bench.cases(results) if not passed] == ["bad_div_values"]


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.cases(tmp_path / "results.xml")


def test_garbled_or_empty_results_fail(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS[:300])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.cases(results)
    results.write_text("<testsuites><testsuite name='pll_ctrl_cases' tests='0'/></testsuites>")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.cases(results)


def test_yosys_cells_and_warnings():
    assert logic_bench.yosys_report(YOSYS) == (734, [])
    cells, warnings = logic_bench.yosys_report(YOSYS.replace("3. Printing", "Warning: wire '\\band' is assigned in a block.\n3. Printing"))
    assert cells == 734 and len(warnings) == 1


def test_yosys_log_without_statistics_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.yosys_report(YOSYS.replace("      734 cells\n", ""))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.yosys_report(YOSYS.replace("End of script", "ERROR"))


def test_fault_needs_every_no_band_case(tmp_path):
    figures = tmp_path / "figures.json"
    figures.write_text('{"unknown_outputs": 0, "no_band_slow": 1, "no_band_fast": 1, "no_band_gap": 1}')
    assert logic_bench.figures(figures) == (1, 0)
    figures.write_text('{"unknown_outputs": 3, "no_band_slow": 1, "no_band_fast": 1, "no_band_gap": 0}')
    assert logic_bench.figures(figures) == (0, 3)
    figures.write_text('{"unknown_outputs": 0, "no_band_slow": 0, "no_band_fast": 1, "no_band_gap": 1}')
    assert logic_bench.figures(figures) == (0, 0)
    figures.write_text('{"unknown_outputs": 0, "no_band_slow": 1, "no_band_fast": 1}')
    assert logic_bench.figures(figures) == (0, 0)


def test_missing_reset_count_fails(tmp_path):
    figures = tmp_path / "figures.json"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(figures)
    figures.write_text('{"unknown_outputs": -1, "no_band_slow": 1, "no_band_fast": 1, "no_band_gap": 1}')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(figures)


def test_bench_that_cannot_simulate_exits_non_zero(tmp_path, monkeypatch, capsys):
    def broken(folder, figures_file):
        raise logic_bench.BenchError("pll_ctrl_cases did not run")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "synthesise", lambda folder: (734, []))
    monkeypatch.setattr(logic_bench, "simulate", broken)
    assert logic_bench.main([]) == 1
    output = capsys.readouterr()
    assert "failures" not in output.out and "did not run" in output.err


def test_bench_counts_cases_and_a_yosys_warning(tmp_path, monkeypatch, capsys):
    def simulated(folder, figures_file):
        figures_file.write_text('{"unknown_outputs": 0, "no_band_slow": 1, "no_band_fast": 1, "no_band_gap": 1}')
        return [("lock_every_n/corner=tt/n=14", True), ("no_band_fast", False)]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "synthesise", lambda folder: (734, ["Warning: latch inferred"]))
    monkeypatch.setattr(logic_bench, "simulate", simulated)
    assert logic_bench.main([]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert values["failures"] == "2"
    assert values["fault_detected"] == "1"
    assert values["unknown_outputs"] == "0"
