import numpy
import pytest

from pll import plots

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_ring_log_table():
    sweep = plots.read_ring_log(CASES / "ring_run.log")
    assert sorted(sweep) == list(range(8))
    levels, f_mhz = sweep[2]
    assert levels == [0.846, 1.17, 1.44]
    assert f_mhz == [320.0, 770.0, 1160.0]
    assert sweep[0][1][2] == 1600.0 and sweep[7][1][0] == 160.0


def test_ring_log_missing_band(tmp_path):
    text = (CASES / "ring_run.log").read_text().replace("band_5 200 490 750 0.8\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError):
        plots.read_ring_log(tmp_path / "run.log")


def test_ring_log_garbled_level(tmp_path):
    text = (CASES / "ring_run.log").read_text().replace("vreg_mid_v = 1.17", "vreg_mid_v = 1.17 1.18")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError):
        plots.read_ring_log(tmp_path / "run.log")


def test_ring_log_missing_file(tmp_path):
    with pytest.raises(OSError):
        plots.read_ring_log(tmp_path / "absent.log")


def test_phase_error_track_sign_and_size():
    ref = numpy.arange(10) * 25e-9
    lagging = plots.phase_error_track(ref, ref + 30e-12)
    leading = plots.phase_error_track(ref, ref - 30e-12)
    assert numpy.allclose(lagging, 30e-12, atol=1e-15)
    assert numpy.allclose(leading, -30e-12, atol=1e-15)


def test_phase_error_track_wraps_half_period():
    ref = numpy.arange(10) * 25e-9
    error = plots.phase_error_track(ref, ref + 20e-9)
    assert numpy.allclose(error, -5e-9, atol=1e-15)


def test_phase_error_track_too_few_edges():
    with pytest.raises(ValueError):
        plots.phase_error_track([0.0], [1e-9])
