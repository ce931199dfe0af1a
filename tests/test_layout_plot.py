import json
import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "plot.py"

# a 40 x 152 um block with met1, met5 and a met1 pin label
BLOCK = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 40, 152))
top.shapes(layout.layer(72, 20)).insert(db.DBox(5, 5, 10, 150))
top.shapes(layout.layer(68, 5)).insert(db.DText("CLK", 1, 1))
layout.write(sys.argv[1])
"""

READ = """
import json
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import plot
layout = db.Layout()
layout.read(sys.argv[2])
box = layout.top_cell().dbbox()
print(json.dumps({"drawn": [entry[0] for entry in plot.drawn(layout)],
                  "cell": plot.drawing_unit(box, False), "routed": plot.drawing_unit(box, True),
                  "ruler": [plot.ruler_length(size) for size in (1.0, 2.0, 0.2)]}))
"""


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "$PYTHON_EXE, the Python with the KLayout module, is not set"
    return python


def run(*arguments):
    done = subprocess.run([klayout_python(), *map(str, arguments)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return done.stdout


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    path = tmp_path_factory.mktemp("plot") / "block.gds"
    run("-c", BLOCK, path)
    return path


def test_legend_and_sizes_follow_the_drawing(block):
    found = json.loads(run("-c", READ, SCRIPT.parent, block))
    assert found["drawn"] == ["met1", "met5"]
    assert found["cell"] == 1.0
    assert found["routed"] == pytest.approx(2.0)
    assert found["ruler"] == [20.0, 40.0, 10.0]


@pytest.mark.parametrize("options, size", [([], (1200, 760)), (["--routed"], (1000, 800))])
def test_plot_of_either_kind(block, tmp_path, options, size):
    png = tmp_path / "block.png"
    run(SCRIPT, block, png, *options)
    assert png_size(png) == size


def test_missing_layout_fails(tmp_path):
    done = subprocess.run([klayout_python(), str(SCRIPT), str(tmp_path / "absent.gds"), str(tmp_path / "out.png")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert not (tmp_path / "out.png").exists()
