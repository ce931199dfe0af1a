import json

import pytest

from pll import monitor_bench
from pll.logic_bench import BenchError

REF = 25_000_000


def write_figures(path, above=None, below=None, inside=None, windows=None):
    values = {
        "flag_above": {str(n): 1 for n in monitor_bench.DIVIDES},
        "flag_below": {str(n): 1 for n in monitor_bench.DIVIDES},
        "flag_inside": {str(n): 0 for n in monitor_bench.DIVIDES},
        "windows": {"range_14": 11, "div_write": 3},
    }
    for name, changes in (("flag_above", above), ("flag_below", below), ("flag_inside", inside)):
        values[name].update({str(n): flag for n, flag in (changes or {}).items()})
    if windows is not None:
        values["windows"] = windows
    path.write_text(json.dumps(values))
    return path


def test_counts_of_a_known_ratio():
    assert monitor_bench.expected_counts(REF, REF) == {1024}
    assert monitor_bench.expected_counts(REF, REF * 1024 / 1027.5) == {1027, 1028}
    assert monitor_bench.expected_counts(REF, REF * 1024 / 1009.8) == {1009, 1010}
    assert monitor_bench.expected_counts(REF, REF / 2) == {2048}
    assert monitor_bench.expected_counts(REF * 1024 / 1027.5, REF) == {1020, 1021}


def test_bad_periods_fail():
    with pytest.raises(BenchError):
        monitor_bench.expected_counts(REF, 0)
    with pytest.raises(BenchError):
        monitor_bench.expected_counts(-REF, REF)


def test_flags_of_a_correct_monitor(tmp_path):
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json"))
    assert values == {"flag_above": 1, "flag_below": 1, "flag_inside": 0, "windows": 14}


@pytest.mark.parametrize("n", [14, 18])
def test_one_n_without_the_flag_clears_it(tmp_path, n):
    assert monitor_bench.figures(write_figures(tmp_path / "figures.json", above={n: 0}))["flag_above"] == 0
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json", below={n: 0}))
    assert values["flag_below"] == 0 and values["flag_above"] == 1


@pytest.mark.parametrize("n", [14, 18])
def test_one_n_with_the_flag_inside_raises_it(tmp_path, n):
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json", inside={n: 1}))
    assert values["flag_inside"] == 1 and values["flag_above"] == 1 and values["flag_below"] == 1


def test_missing_n_fails(tmp_path):
    path = write_figures(tmp_path / "figures.json")
    values = json.loads(path.read_text())
    del values["flag_inside"]["16"]
    path.write_text(json.dumps(values))
    with pytest.raises(BenchError):
        monitor_bench.figures(path)
    del values["flag_above"]
    path.write_text(json.dumps(values))
    with pytest.raises(BenchError):
        monitor_bench.figures(path)


@pytest.mark.parametrize("flag", [2, -1, "1", True, None])
def test_garbled_flag_fails(tmp_path, flag):
    with pytest.raises(BenchError):
        monitor_bench.figures(write_figures(tmp_path / "figures.json", inside={15: flag}))


def test_missing_or_garbled_figures_fail(tmp_path):
    path = tmp_path / "figures.json"
    with pytest.raises(BenchError):
        monitor_bench.figures(path)
    path.write_text('{"flag_above": {"14": 1')
    with pytest.raises(BenchError):
        monitor_bench.figures(path)
    path.write_text("[1, 1, 0]")
    with pytest.raises(BenchError):
        monitor_bench.figures(path)
    with pytest.raises(BenchError):
        monitor_bench.figures(write_figures(path, windows={"range_14": "11"}))
    values = json.loads(write_figures(path).read_text())
    del values["windows"]
    path.write_text(json.dumps(values))
    with pytest.raises(BenchError):
        monitor_bench.figures(path)


def test_bench_that_cannot_simulate_exits_non_zero(tmp_path, monkeypatch, capsys):
    def broken(folder, figures_file):
        raise BenchError("pll_ctrl_monitor did not run")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(monitor_bench, "simulate", broken)
    assert monitor_bench.main([]) == 1
    output = capsys.readouterr()
    assert "flag_" not in output.out and "failures" not in output.out and "did not run" in output.err


def test_bench_without_figures_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(monitor_bench, "simulate", lambda folder, figures_file: [("refused_range", True)])
    assert monitor_bench.main([]) == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_prints_flags_and_failed_cases(tmp_path, monkeypatch, capsys):
    def simulated(folder, figures_file):
        write_figures(figures_file, inside={17: 1})
        return [("monitor_range/n=17", False), ("refused_range", True), ("reset_mid_window", False)]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(monitor_bench, "simulate", simulated)
    assert monitor_bench.main([]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert values["flag_above"] == "1" and values["flag_below"] == "1"
    assert values["flag_inside"] == "1"
    assert values["failures"] == "2"
    assert values["windows"] == "14"
