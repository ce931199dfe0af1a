import math
from pathlib import Path

import numpy
import pytest

from pll import blocks

CASES = Path(__file__).parent / "cases"
REGULATOR = CASES / "stand_in_regulator.spice"


def signoff_environment(monkeypatch, folder, netlist=CASES / "stand_in_cells.spice", header=".param vdd=1.8\n"):
    path = folder / "header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path)
    return tmp_path


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        signoff_environment(monkeypatch, tmp_path_factory.mktemp("blocks"))
        return blocks.measure_all(regulator=REGULATOR)


def test_ring_frequency_and_gain_per_band(figures):
    v_ring = 1.17 * 500 / 501
    for band in range(8):
        expected = 1000 - 80 * band + (900 - 50 * band) * (v_ring - 1.17)
        assert figures[f"f_mid_mhz_b{band}"] == pytest.approx(expected, rel=2e-4)
        assert figures[f"kvco_mhz_per_v_b{band}"] == pytest.approx(900 - 50 * band, rel=1e-3)
    assert figures["ring_current_ma"] == pytest.approx(v_ring / 500 * 1e3, rel=1e-3)


def test_pump_currents_keep_their_direction(figures):
    assert figures["icp_up_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(38.0, rel=1e-3)


def test_opamp_gain_and_poles(figures):
    assert figures["opamp_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["opamp_pole1_hz"] == pytest.approx(1e3, rel=0.01)
    assert figures["opamp_pole2_hz"] == pytest.approx(100e6, rel=0.01)
    assert figures["opamp_ugf_mhz"] == pytest.approx(1.0, rel=0.01)


def test_filter_values(figures):
    assert figures["filter_r1_ohm"] == pytest.approx(10e3, rel=1e-3)
    assert figures["filter_c1_f"] == pytest.approx(0.5e-12, rel=1e-3)
    assert figures["filter_r2_ohm"] == pytest.approx(50e3, rel=1e-3)
    assert figures["filter_c2_f"] == pytest.approx(6e-12, rel=1e-3)


def test_missing_block_fails_loudly(stand_in, tmp_path, monkeypatch):
    text = (CASES / "stand_in_cells.spice").read_text()
    netlist = tmp_path / "without_ring.spice"
    netlist.write_text(text.replace(".subckt ring ", ".subckt ring_elsewhere "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(blocks.BlockFailure) as failure:
        blocks.measure_all(regulator=REGULATOR)
    assert [line.split(":")[0] for line in failure.value.failures] == ["ring", "opamp"]
    assert failure.value.figures["icp_up_ua"] == pytest.approx(40.0, rel=1e-3)
    assert not any(name.startswith("f_mid") for name in failure.value.figures)


def test_missing_regulator_fails_loudly(stand_in, tmp_path):
    with pytest.raises(blocks.BlockFailure, match="opamp"):
        blocks.measure_all(regulator=tmp_path / "absent.spice")


# response and fit helpers

def two_pole(frequency, gain=1000.0, first=1e3, second=100e6, sign=1.0):
    s = 1j * numpy.asarray(frequency)
    return sign * gain / ((1 + s / first) * (1 + s / second))


def test_open_loop_response_on_known_poles():
    frequency = numpy.logspace(0, 10, 201)
    response = blocks.open_loop_response(frequency, two_pole(frequency, first=2e3, second=50e6))
    assert response["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert response["pole1_hz"] == pytest.approx(2e3, rel=0.005)
    assert response["pole2_hz"] == pytest.approx(50e6, rel=0.005)
    assert response["ugf_hz"] == pytest.approx(2e6 * 0.9992, rel=0.005)


def test_open_loop_response_refuses_bad_responses():
    frequency = numpy.logspace(0, 10, 201)
    with pytest.raises(ValueError, match="non-inverting"):
        blocks.open_loop_response(frequency, two_pole(frequency, sign=-1.0))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency, two_pole(frequency, first=0.1))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency, two_pole(frequency, second=1e12))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency[:5], two_pole(frequency[:5]))
    with pytest.raises(ValueError):
        blocks.open_loop_response(frequency, numpy.full(201, math.nan))


@pytest.mark.parametrize("values", [(2e3, 2.5e-12, 4e3, 100e-12), (4e3, 100e-12, 2e3, 2.5e-12)])
def test_fit_filter_names_the_larger_capacitor_c2(values):
    frequency = numpy.logspace(3, 9, 121)
    fitted = blocks.fit_filter(frequency, blocks.filter_admittance(frequency, *values))
    assert fitted["r1"] == pytest.approx(2e3, rel=1e-4)
    assert fitted["c1"] == pytest.approx(2.5e-12, rel=1e-4)
    assert fitted["r2"] == pytest.approx(4e3, rel=1e-4)
    assert fitted["c2"] == pytest.approx(100e-12, rel=1e-4)


def test_fit_filter_refuses_another_network():
    frequency = numpy.logspace(3, 9, 121)
    single = blocks.filter_admittance(frequency, 2e3, 2.5e-12, 4e3, 100e-12) + 1 / 1e3
    with pytest.raises(ValueError):
        blocks.fit_filter(frequency, single)
    with pytest.raises(ValueError):
        blocks.fit_filter(frequency[:4], single[:4])


def test_opamp_output_net(tmp_path):
    assert blocks.opamp_output(REGULATOR) == "pass_gate"
    other = tmp_path / "regulator.spice"
    other.write_text(".subckt regulator VDD VSS VREF VCP VREG CAL P0 P1\nr1 VCP VREG 1k\n.ends\n")
    with pytest.raises(RuntimeError):
        blocks.opamp_output(other)
    with pytest.raises(RuntimeError):
        blocks.opamp_output(tmp_path / "absent.spice")
