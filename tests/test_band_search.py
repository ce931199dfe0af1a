import json
import math
import re

import pytest

from pll import bandtable, logic_bench, model

CORNERS = sorted(re.fullmatch(r"band_table_(\w+)\.csv", path.name).group(1)
                 for path in bandtable.CASES.glob("band_table_*.csv"))
HOW = {"CLOSE": "close", "REACH": "reach", "FAULT": "fault"}


def model_outcome(table, n, ceilings):
    counts = model.window_counts(table.f_hz[:, 1], n * model.F_REF)
    return model.search(lambda band, window: math.floor(counts[band]) + ceilings[window])


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    """pll_ctrl's search in Icarus over every committed band table, N and floor or ceiling of each window."""
    folder = tmp_path_factory.mktemp("band_search")
    record = folder / "searches.json"
    cases = logic_bench.run_modules(folder, ("pll_ctrl_bands",), ("1ns", "1ps"),
                                    {"BAND_SEARCH_RECORD": str(record), "BAND_SEARCH_CORNERS": ",".join(CORNERS)})
    assert cases and all(passed for _, passed in cases), f"cocotb cases {cases}, see {folder}"
    return json.loads(record.read_text())


def test_every_table_is_searched():
    assert len(CORNERS) >= 3 and {"tt", "ss_hot", "ff_cold"} <= set(CORNERS)


def test_icarus_keeps_the_model_bands(icarus):
    seen = {}
    for search in icarus:
        table = bandtable.read(bandtable.path(search["corner"]))
        outcome = (search["band"], HOW[search["state"]])
        expected = model_outcome(table, search["n"], search["ceilings"])
        assert outcome == expected, f"{search}: model {expected}"
        seen.setdefault((search["corner"], search["n"]), set()).add(outcome)

    assert set(seen) == {(corner, n) for corner in CORNERS for n in model.DIVIDES}
    for (corner, n), outcomes in seen.items():
        table = bandtable.read(bandtable.path(corner))
        assert set(model.search_outcomes(table.f_hz[:, 1], n * model.F_REF)) == outcomes, f"{corner}, N = {n}"
        assert set(model.select_band(table, n * model.F_REF)) == {band for band, _ in outcomes}, f"{corner}, N = {n}"
