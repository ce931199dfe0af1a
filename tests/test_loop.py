import pytest

from pll import loop


def figures(frequencies_mhz):
    return {f"f_mid_mhz_b{band}": value for band, value in enumerate(frequencies_mhz)}


def test_preset_band_nearest_720():
    band, _ = loop.preset_band(figures([1129, 935, 768, 650, 557, 489, 435, 393]))
    assert band == 2


def test_preset_band_either_order():
    below = figures([1100, 900, 715, 600, 500, 450, 400, 350])
    above = figures([1100, 900, 740, 600, 500, 450, 400, 350])
    assert loop.preset_band(below)[0] == 2
    assert loop.preset_band(above)[0] == 2
    near_below = figures([1100, 900, 800, 710, 500, 450, 400, 350])
    assert loop.preset_band(near_below)[0] == 3


def test_preset_band_missing_figure():
    with pytest.raises(ValueError):
        loop.preset_band(figures([1100, 900, 800]))


def test_preset_band_not_finite():
    with pytest.raises(ValueError):
        loop.preset_band(figures([1100, 900, float("nan"), 700, 600, 500, 400, 350]))
