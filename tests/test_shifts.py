import pytest

from pll import bandtable, model, shifts


def write_log(path, figures, end=True):
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines.append("row phase_margin, met on the schematic: 60 deg (at least 50) at tt")
    if end:
        lines.append("cpu_s = 12.5")
    path.write_text("\n".join(lines) + "\n")
    return path


def linear_currents(scale=1.0):
    return {value: (40e-6 * value / 32 * scale, 40e-6 * value / 32 * scale) for value in range(16, 48)}


def test_read_figures_takes_names_and_numbers(tmp_path):
    log = write_log(tmp_path / "command.log", {"icp_up_ua": 40.1, "vdd_v": 1.8})
    assert shifts.read_figures(log) == {"icp_up_ua": 40.1, "vdd_v": 1.8, "cpu_s": 12.5}


@pytest.mark.parametrize("text", ["icp_up_ua = 40.1\n", "icp_up_ua = forty\ncpu_s = 1\n"])
def test_read_figures_refuses_an_unfinished_or_garbled_log(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        shifts.read_figures(log)


def test_read_figures_refuses_a_missing_log(tmp_path):
    with pytest.raises(ValueError):
        shifts.read_figures(tmp_path / "absent.log")


def test_a_shift_that_sends_a_target_past_band_0_is_left_out():
    table = bandtable.read(bandtable.path("tt"))
    assert shifts.closes_everywhere(table)
    assert not shifts.closes_everywhere(table.scaled(0.5))


def test_trim_narrows_the_spread_over_the_shifts():
    table = bandtable.read(bandtable.path("tt"))
    parameters = model.LoopParameters.nominal(table)
    trimmed = shifts.summary(shifts.spreads(parameters, table, linear_currents())[0])
    plain = shifts.summary(shifts.spreads(parameters, table)[0])
    assert trimmed["shifts"] == plain["shifts"] == len(shifts.FACTORS)
    assert plain["outside"] > trimmed["outside"]
    assert plain["low_pct"] < -5 < trimmed["low_pct"]


def test_summary_counts_either_side_in_both_orders():
    found = [(0.9, -6.0, 1.0), (1.0, -1.0, 1.0), (1.1, -2.0, 7.0)]
    for order in (found, found[::-1]):
        assert shifts.summary(order) == {"shifts": 3, "outside": 2, "low_pct": -6.0, "high_pct": 7.0}


def test_main_needs_corner_and_log(capsys):
    assert shifts.main([]) == 2
    assert shifts.main(["tt"]) == 2
    assert shifts.main(["tt=/no/such/log"]) == 1
