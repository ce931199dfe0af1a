import json
import math
import re

import pytest

from pll import bandtable, logic_bench, model

CORNERS = sorted(re.fullmatch(r"band_table_(\w+)\.csv", path.name).group(1)
                 for path in bandtable.CASES.glob("band_table_*.csv"))

# the tt table scaled so that an end band counts this at V_MID for one N: REACH over the whole trim range,
# with T held at 47 (band 0 at 30.5) and at 16 (band 7 at 200.5, and at 300.5, which saturates the count),
# and band 0 at 62.5, whose window closes at 63 and reaches at 62
REACH_COUNTS = ((0, 18, 50.5), (0, 18, 30.5), (0, 16, 62.5), (7, 16, 66.5), (7, 14, 100.5), (7, 14, 200.5),
                (7, 14, 300.5))

LEFT = {"TRIM": "close", "REACH": "reach", "FAULT": "fault"}


def reach_spec(band, n, count):
    counts = model.window_counts(bandtable.read(bandtable.path("tt")).f_hz[:, 1], n * model.F_REF)
    return {"name": "tt", "scale": count / counts[band], "divides": [n]}


TABLES = ([{"name": corner, "scale": 1.0, "divides": list(model.DIVIDES)} for corner in CORNERS]
          + [reach_spec(*reach) for reach in REACH_COUNTS])


def frequencies(spec):
    return bandtable.read(bandtable.path(spec["name"])).scaled(spec["scale"]).f_hz[:, 1]


def model_outcome(spec, n, ceilings):
    counts = model.window_counts(frequencies(spec), n * model.F_REF)
    return model.counted_search(lambda band, window: math.floor(counts[band]) + ceilings[window])


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    """pll_ctrl's search and trim in Icarus over every committed band table and N, and the REACH tables,
    with the floor or ceiling of each window."""
    folder = tmp_path_factory.mktemp("band_search")
    record = folder / "searches.json"
    cases = logic_bench.run_modules(folder, ("pll_ctrl_bands",), ("1ns", "1ps"),
                                    {"BAND_SEARCH_RECORD": str(record), "BAND_SEARCH_TABLES": json.dumps(TABLES)})
    assert cases and all(passed for _, passed in cases), f"cocotb cases {cases}, see {folder}"
    return json.loads(record.read_text())


def test_every_table_is_searched():
    assert len(CORNERS) >= 3 and {"tt", "ss_hot", "ff_cold"} <= set(CORNERS)


def test_reach_tables_cover_the_trim_range():
    trims = set()
    for spec in TABLES[len(CORNERS):]:
        n = spec["divides"][0]
        outcomes = model.trim_outcomes(frequencies(spec), n * model.F_REF)
        trims |= {value for _, value in outcomes}
        assert {how for _, how in model.search_outcomes(frequencies(spec), n * model.F_REF)} & {"reach"}
    assert {model.TRIM_BASE, model.TRIM_BASE + model.TRIM_CODES - 1} <= trims


def test_icarus_keeps_the_model_bands_and_trims(icarus):
    seen = {}
    for search in icarus:
        spec = TABLES[search["table"]]
        band, how, count = model_outcome(spec, search["n"], search["ceilings"])
        outcome = (search["band"], LEFT[search["state"]])
        assert outcome == (band, how), f"{search}: model {band, how, count}"
        if how == "fault":
            assert search["end"] == "FAULT" and search["trim"] == search["trim_before"], f"{search}"
        else:
            expected = model.trim(band, count)
            assert search["end"] == "CLOSE" and search["trim"] == expected, f"{search}: model T = {expected}"
        trims = seen.setdefault((search["table"], search["n"]), (set(), set()))
        trims[0].add(outcome)
        if how != "fault":
            trims[1].add((search["band"], search["trim"]))

    assert set(seen) == {(index, n) for index, spec in enumerate(TABLES) for n in spec["divides"]}
    for (index, n), (outcomes, trims) in seen.items():
        target = n * model.F_REF
        spec = TABLES[index]
        assert set(model.search_outcomes(frequencies(spec), target)) == outcomes, f"{spec}, N = {n}"
        assert set(model.trim_outcomes(frequencies(spec), target)) == trims, f"{spec}, N = {n}"
        if "fault" not in {how for _, how in outcomes}:
            assert set(model.kept_bands(frequencies(spec), target)) == {band for band, _ in outcomes}, \
                f"{spec}, N = {n}"
