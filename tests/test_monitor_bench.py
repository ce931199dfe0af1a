import json

import pytest

from pll import monitor_bench
from pll.logic_bench import BenchError

REF = 25_000_000


def write_figures(path, above=None, below=None, inside=None, off=None, stopped=None, windows=None):
    values = {
        "flag_above": {str(n): 1 for n in monitor_bench.DIVIDES},
        "flag_below": {str(n): 1 for n in monitor_bench.DIVIDES},
        "flag_inside": {str(n): 0 for n in monitor_bench.DIVIDES},
        "flag_off": {case: 1 for case in monitor_bench.OFF_CASES},
        "flag_stopped": {case: 1 for case in monitor_bench.STOPPED_CASES},
        "windows": {"range_14": 11, "div_write": 3},
    }
    for name, changes in (("flag_above", above), ("flag_below", below), ("flag_inside", inside),
                          ("flag_off", off), ("flag_stopped", stopped)):
        values[name].update({str(n): flag for n, flag in (changes or {}).items()})
    if windows is not None:
        values["windows"] = windows
    path.write_text(json.dumps(values))
    return path


def test_edges_of_a_steady_clock():
    # rises at 5, 15, ..., 95
    assert monitor_bench.rising_edges([(0, 10)], 0, 100) == (10, 10)
    assert monitor_bench.rising_edges([(0, 10)], 5, 95) == (8, 10)
    assert monitor_bench.rising_edges([(0, 10)], 6, 94) == (8, 8)
    assert monitor_bench.rising_edges([(0, 10)], 0, 4) == (0, 0)


def test_edges_of_a_window_at_the_bench_ratio():
    period = 2 * round(1024 * REF / 1027.5 / 2)
    inside, closed = monitor_bench.rising_edges([(3_100_000, period)], 10 * REF, 1034 * REF)
    assert inside == closed and inside in (1027, 1028)
    inside, closed = monitor_bench.rising_edges([(0, REF // 2)], 10 * REF, 1034 * REF)
    assert (inside, closed) == (2048, 2048)


def test_edges_across_a_change_and_a_stop():
    # 5, 15, 25, 35 in the first period, 50, 70, 90 in the second, none once stopped
    segments = [(0, 10), (40, 20), (100, None)]
    assert monitor_bench.rising_edges(segments, 0, 200) == (7, 7)
    assert monitor_bench.rising_edges(segments, 30, 60) == (2, 2)
    assert monitor_bench.rising_edges(segments, 100, 200) == (0, 0)
    assert monitor_bench.rising_edges([(0, 10), (40, 20)], 40, 200) == (8, 8)
    assert monitor_bench.rising_edges([], 0, 10**9) == (0, 0)


@pytest.mark.parametrize("segments, start, end", [
    ([(0, 0)], 0, 100),
    ([(0, 11)], 0, 100),
    ([(0, -10)], 0, 100),
    ([(50, 10), (0, 10)], 0, 100),
    ([(0, 10)], 100, 0),
])
def test_bad_segments_fail(segments, start, end):
    with pytest.raises(BenchError):
        monitor_bench.rising_edges(segments, start, end)


def test_flags_of_a_correct_monitor(tmp_path):
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json"))
    assert values == {"flag_above": 1, "flag_below": 1, "flag_inside": 0, "flag_off": 1, "flag_stopped": 1,
                      "windows": 14}


@pytest.mark.parametrize("n", [14, 18])
def test_one_n_without_the_flag_clears_it(tmp_path, n):
    assert monitor_bench.figures(write_figures(tmp_path / "figures.json", above={n: 0}))["flag_above"] == 0
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json", below={n: 0}))
    assert values["flag_below"] == 0 and values["flag_above"] == 1


@pytest.mark.parametrize("case", ["fast_5", "slow_30"])
def test_one_off_frequency_case_without_the_flag_clears_it(tmp_path, case):
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json", off={case: 0}))
    assert values["flag_off"] == 0 and values["flag_stopped"] == 1


@pytest.mark.parametrize("case", ["stopped_in_lock", "stopped_from_start"])
def test_one_stopped_case_without_the_flag_clears_it(tmp_path, case):
    values = monitor_bench.figures(write_figures(tmp_path / "figures.json", stopped={case: 0}))
    assert values["flag_stopped"] == 0 and values["flag_off"] == 1


@pytest.mark.parametrize("name, case", [("flag_off", "slow_5"), ("flag_stopped", "stopped_in_lock")])
def test_missing_case_fails(tmp_path, name, case):
    path = write_figures(tmp_path / "figures.json")
    values = json.loads(path.read_text())
    del values[name][case]
    path.write_text(json.dumps(values))
    with pytest.raises(BenchError):
        monitor_bench.figures(path)
    del values[name]
    path.write_text(json.dumps(values))
    with pytest.raises(BenchError):
        monitor_bench.figures(path)


@pytest.mark.parametrize("flag", [2, True, "0"])
def test_garbled_case_flag_fails(tmp_path, flag):
    with pytest.raises(BenchError):
        monitor_bench.figures(write_figures(tmp_path / "figures.json", off={"fast_30": flag}))
    with pytest.raises(BenchError):
        monitor_bench.figures(write_figures(tmp_path / "figures.json", stopped={"stopped_from_start": flag}))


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
        write_figures(figures_file, inside={17: 1}, stopped={"stopped_in_lock": 0})
        return [("monitor_range/n=17", False), ("refused_range", True), ("reset_mid_window", False)]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(monitor_bench, "simulate", simulated)
    assert monitor_bench.main([]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert values["flag_above"] == "1" and values["flag_below"] == "1"
    assert values["flag_inside"] == "1"
    assert values["flag_off"] == "1" and values["flag_stopped"] == "0"
    assert values["failures"] == "2"
    assert values["windows"] == "14"
