import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATING = ("bench", "behavioural", "blocks", "loop", "loop-corners", "supply-ripple", "tuning", "band-tables",
              "pushing", "phase-noise", "signoff", "crossings", "dr1-shifts")


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The Makefile and the layout step's inputs, without build/."""
    tree = tmp_path_factory.mktemp("clean")
    shutil.copy(ROOT / "Makefile", tree)
    shutil.copytree(ROOT / "layout", tree / "layout")
    (tree / "pll").mkdir()
    shutil.copy(ROOT / "pll" / "fingers.py", tree / "pll")
    return tree


def dry_run(tree, target):
    done = subprocess.run(["make", "-n", "-C", str(tree), target], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PDK_ROOT": "/pdk"})
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.mark.parametrize("target", SIMULATING)
def test_simulating_target_draws_and_extracts_the_oscillator_first(clean_tree, target):
    lines = dry_run(clean_tree, target).splitlines()
    draw = [index for index, line in enumerate(lines) if "layout/vco.tcl" in line]
    extract = [index for index, line in enumerate(lines) if "pll.fingers" in line]
    simulate = [index for index, line in enumerate(lines) if "signoff" in line or "pll.crossings" in line]
    assert draw and extract and simulate, lines
    assert draw[0] < extract[0] < simulate[0]


def test_built_extraction_is_not_redrawn(clean_tree, tmp_path):
    tree = tmp_path / "built"
    shutil.copytree(clean_tree, tree)
    layout = tree / "build" / "layout"
    layout.mkdir(parents=True)
    (layout / "vco.gds").write_text("gds\n")
    (layout / "vco_merged.spice").write_text("* merged\n")
    assert "layout/vco.tcl" not in dry_run(tree, "loop")
