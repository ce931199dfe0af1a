import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from pll import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


@pytest.mark.parametrize("name", ["rc_step.raw", "rc_step_ascii.raw"])
def test_rc_step_transient(rc_step, name):
    vectors = rawfile.read(rc_step / name, plot=0)
    t = vectors["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(6e-9)
    assert numpy.all(numpy.diff(t) > 0)
    out = numpy.interp(2e-9, t, vectors["v(out)"])
    assert out == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert numpy.interp(5e-9, t, vectors["v(out)"]) == pytest.approx(1 - math.exp(-4), abs=0.01)
    assert vectors["i(vsup)"] == pytest.approx(numpy.full(len(t), -1.8e-3))
    assert vectors["vsup#branch"] is vectors["i(vsup)"]


@pytest.mark.parametrize("name", ["rc_step.raw", "rc_step_ascii.raw"])
def test_rc_step_last_plot_is_the_sweep(rc_step, name):
    vectors = rawfile.read(rc_step / name)
    assert vectors["v(vdd)"] == pytest.approx([0.0, 0.6, 1.2, 1.8])
    assert vectors["i(vsup)"] == pytest.approx([0.0, -0.6e-3, -1.2e-3, -1.8e-3])
    assert rawfile.read(rc_step / name, plot=1)["v(vdd)"] == pytest.approx(vectors["v(vdd)"])


def test_binary_and_ascii_agree(rc_step):
    binary = rawfile.read(rc_step / "rc_step.raw", plot=0)
    ascii = rawfile.read(rc_step / "rc_step_ascii.raw", plot=0)
    assert binary.keys() == ascii.keys()
    for name in binary:
        assert binary[name] == pytest.approx(ascii[name], rel=1e-12, abs=1e-18)


def test_hand_written_file():
    transient = rawfile.read(CASES / "two_plots_raw.txt", plot=0)
    assert transient["time"] == pytest.approx([0.0, 1e-9, 2e-9, 4e-9])
    assert transient["v(out)"] == pytest.approx([0.0, 0.25, 0.5, 1.0])
    assert transient["vsup#branch"] == pytest.approx([-1e-3, -2e-3, -3e-3, -4e-3])
    ac = rawfile.read(CASES / "two_plots_raw.txt")
    assert ac["frequency"].dtype == float
    assert ac["frequency"] == pytest.approx([1e3, 1e6])
    assert ac["v(out)"] == pytest.approx([1.0 - 0.5j, 0.2 + 0.3j])
    with pytest.raises(ValueError):
        rawfile.read(CASES / "two_plots_raw.txt", plot=2)


@pytest.mark.parametrize("name, keep", [
    ("rc_step.raw", 0.999), ("rc_step.raw", 0.5), ("rc_step.raw", 0.02),
    ("rc_step_ascii.raw", 0.98), ("rc_step_ascii.raw", 0.5),
])
def test_truncated_copy_is_refused(rc_step, tmp_path, name, keep):
    data = (rc_step / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(ValueError):
        rawfile.read(cut)


def test_truncated_hand_written_file_is_refused(tmp_path):
    lines = (CASES / "two_plots_raw.txt").read_text().splitlines(keepends=True)
    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[:20]))
    with pytest.raises(ValueError):
        rawfile.read(cut)


@pytest.mark.parametrize("text", [
    "",
    "not a raw file\n",
    "Title: x\nPlotname: y\nFlags: real\nNo. Variables: two\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n",
    "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n",
    "Title: x\nFlags: spectral\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n",
    "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\tone\n",
    "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n 5\t2\n",
])
def test_garbled_file_is_refused(tmp_path, text):
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        rawfile.read(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        rawfile.read(tmp_path / "absent.raw")
