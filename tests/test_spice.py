from pathlib import Path

import pytest

from pll import spice
from test_blocks import signoff_environment

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path, netlist=CASES / "divider_stub.spice", header="")
    return tmp_path


DIVIDER = """
vtop top 0 1.8
xdivider top mid 0 divider_stub
.op
"""


def test_run_returns_vectors(signoff):
    vectors = spice.run("divider", DIVIDER)
    assert vectors["v(mid)"] == pytest.approx([1.35])
    assert vectors["i(vtop)"] == pytest.approx([-0.45e-3])
    deck = (signoff / "run" / "divider.sp").read_text().splitlines()
    assert deck[0] == "divider"
    assert (signoff / "run" / "divider.raw").is_file()


def test_run_with_own_control_and_includes(signoff, tmp_path):
    extra = tmp_path / "load.spice"
    extra.write_text(".subckt load_stub a b\nr1 a b 3k\n.ends\n")
    body = DIVIDER + "xload mid 0 load_stub\n.control\nrun\nwrite loaded.raw\n.endc\n"
    vectors = spice.run("loaded", body, folder=tmp_path / "elsewhere", includes=[extra])
    assert vectors["v(mid)"] == pytest.approx([1.8 * 1.5 / 2.5])


def test_run_text_and_printed(signoff):
    body = DIVIDER + ".control\nop\nprint v(mid)\necho mid_v = $&v(mid)\n.endc\n"
    text = spice.run_text("printed", body)
    assert spice.printed(text)["mid_v"] == pytest.approx(1.35)


@pytest.mark.parametrize("body", [
    "vtop top 0 1.8\nxdivider top mid 0 no_such_cell\n.op\n",
    "vtop top 0 1.8\nxdivider top mid divider_stub\n.op\n",
    "vtop top 0 1.8\nm1 top top 0 0 no_such_model w=1 l=1\n.op\n",
    DIVIDER + ".control\nrun\nwrite broken.raw v(nowhere)\n.endc\n",
    "vtop top 0 pulse(0 1 0 1p 1p 1p 2p)\nc1 top 0 1p ic=1\nd1 top 0 no_model\n.tran 1p 1n\n",
])
def test_run_raises_on_ngspice_error(signoff, body):
    with pytest.raises(RuntimeError):
        spice.run("broken", body)


def test_run_raises_on_timeout(signoff):
    body = "vtop top 0 sin(0 1 1g)\nxdivider top mid 0 divider_stub\n.tran 1p 1m\n"
    with pytest.raises(RuntimeError, match="more than"):
        spice.run("slow", body, timeout=1)


def test_missing_environment_raises(signoff, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        spice.header()
    with pytest.raises(RuntimeError):
        spice.run("divider", DIVIDER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(RuntimeError, match="absent"):
        spice.netlist()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(RuntimeError):
        spice.run_text("divider", DIVIDER)


def test_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert spice.corner() == {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 105.0}
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(RuntimeError):
        spice.corner()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(RuntimeError):
        spice.corner()


def test_timeout_is_only_a_guard():
    # the transistor loop takes up to about 30 minutes of CPU a corner on a loaded machine
    assert spice.TIMEOUT_S >= 4 * 1800


def test_command_prints_figures_and_cpu(capsys):
    assert spice.command("pll.example", "example bench", lambda: {"band": 3, "supply_ua": 0.0281742}, [],
                         (ValueError,)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["band = 3", "supply_ua = 0.0281742"]
    assert lines[2].startswith("cpu_s = ") and float(lines[2].split("=")[1]) >= 0


def test_command_fails_on_a_listed_error(capsys):
    def broken():
        raise ValueError("ngspice printed no supply_low_ua")

    assert spice.command("pll.example", "example bench", broken, [], (ValueError,)) == 1
    captured = capsys.readouterr()
    assert "example bench failed: ValueError: ngspice printed no supply_low_ua" in captured.err
    assert captured.out.startswith("cpu_s = ")
    with pytest.raises(KeyError):
        spice.command("pll.example", "example bench", lambda: {}["missing"], [], (ValueError,))
    assert spice.command("pll.example", "example bench", broken, ["extra"], (ValueError,)) == 2
    assert "usage: python3 -m pll.example" in capsys.readouterr().err


def test_transient_core_keeps_only_the_monitor_averager(tmp_path, monkeypatch):
    path = spice.transient_core(tmp_path)
    text = path.read_text()
    original = (spice.ROOT / spice.CORE).read_text()
    assert "Xduty_averager VSS CLK_OUT duty_average duty_averager" in text
    assert " duty\n" in original and " duty\n" not in text
    assert len(text.splitlines()) == len(original.splitlines()) + 1


def test_transient_core_refuses_a_core_without_one_monitor(tmp_path, monkeypatch):
    original = (spice.ROOT / spice.CORE).read_text()
    line = next(line for line in original.splitlines() if line.lower().startswith("xduty "))
    for text in (original.replace(line, ""), original.replace(line, line + "\n" + line)):
        root = tmp_path / f"root{len(text)}"
        (root / "spice").mkdir(parents=True)
        (root / spice.CORE).write_text(text)
        monkeypatch.setattr(spice, "ROOT", root)
        with pytest.raises(ValueError, match="duty monitors"):
            spice.transient_core(tmp_path)


def test_trim_lines_at_the_nominal_trim():
    lines = spice.trim_lines(32, 1.8)
    assert "Vtrim4 trim4_source 0 1.8" in lines and "Rtrim4 trim4_source trim4 1k noisy=0" in lines
    assert all(f"Vtrim{bit} trim{bit}_source 0 0" in lines for bit in range(4))
    assert len(lines) == 10


@pytest.mark.parametrize("value, high", [(16, []), (17, [0]), (18, [1]), (24, [3]), (47, [0, 1, 2, 3, 4])])
def test_trim_lines_set_each_bit_in_order(value, high):
    lines = spice.trim_lines(value, "{vdd}", "t{bit}_low")
    for bit in range(5):
        assert f"Vt{bit}_low t{bit}_low_source 0 {'{vdd}' if bit in high else 0}" in lines
        assert f"Rt{bit}_low t{bit}_low_source t{bit}_low 1k noisy=0" in lines


@pytest.mark.parametrize("value", [15, 48, 32.5])
def test_trim_lines_refuse_a_trim_out_of_range(value):
    with pytest.raises(ValueError):
        spice.trim_lines(value, 1.8)
