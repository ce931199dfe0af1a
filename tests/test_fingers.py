from pathlib import Path

import pytest

from pll import fingers

CASES = Path(__file__).parent / "cases"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        if line.startswith("X") and "fet" in line:
            tokens = line.split()
            values = dict(token.split("=") for token in tokens[6:])
            found.append((tokens[1:6], {key: float(value) for key, value in values.items()}))
    return found


def terminal(device, net):
    """Junction area and perimeter on one net of a merged device."""
    (drain, _, source, _, _), values = device
    if drain == net:
        return values["ad"], values["pd"]
    assert source == net
    return values["as"], values["ps"]


def wrap(*lines):
    return "\n".join([".subckt cell a b g vb", *lines, ".ends"]) + "\n"


GOOD = f"X1 a g b vb {NFET} ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3"


def test_stage_merges_to_the_schematic_devices():
    netlist, count, merged = fingers.merge((CASES / "vco_stage3_fingers.spice").read_text())
    assert (count, merged) == (12, 2)
    found = devices(netlist)
    pmos = next(device for device in found if device[0][4] == PFET)
    nmos = next(device for device in found if device[0][4] == NFET)

    # spice/vco.spice: XMP3 w=44 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9, XMN3 w=16 nf=4 ad=2.32 as=3.48
    assert pmos[1]["w"] == pytest.approx(44) and pmos[1]["nf"] == 8 and pmos[1]["l"] == pytest.approx(0.35)
    assert terminal(pmos, "n1") == pytest.approx((6.38, 46.32))
    assert terminal(pmos, "VREG") == pytest.approx((7.975, 57.9))
    assert nmos[1]["w"] == pytest.approx(16) and nmos[1]["nf"] == 4 and nmos[1]["l"] == pytest.approx(0.3)
    assert terminal(nmos, "n1") == pytest.approx((2.32, 17.16))
    assert terminal(nmos, "VSS") == pytest.approx((3.48, 25.74))
    assert "m=" not in netlist.lower()

    capacitors = [line for line in netlist.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 VREG n1 9.82987f", "C1 VSS n1 19.0758f", "C2 n1 n3 3.07506f"]
    assert netlist.splitlines()[0] == ".subckt stage3 VREG VSS n3 n1"
    assert netlist.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("order", [1, -1])
def test_a_reversed_finger_gives_its_areas_to_the_right_net(order):
    forward = f"X1 a g b vb {PFET} ad=1 pd=10 as=2 ps=20 w=3 l=0.35"
    reverse = f"X2 b g a vb {PFET} ad=4 pd=40 as=8 ps=80 w=3 l=0.35"
    netlist, count, merged = fingers.merge(wrap(*[forward, reverse][::order]))
    assert (count, merged) == (2, 1)
    [device] = devices(netlist)
    assert device[0][0] == ("a" if order == 1 else "b")
    assert terminal(device, "a") == pytest.approx((9, 90))
    assert terminal(device, "b") == pytest.approx((6, 60))
    assert device[1]["w"] == pytest.approx(6) and device[1]["nf"] == 2


@pytest.mark.parametrize("other", [
    f"X2 a g b vb {PFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.35",
    f"X2 a g b vb {PFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.5",
    f"X2 a b b vb {PFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.35",
    f"X2 a g b b {PFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.35",
    f"X2 a g vb vb {PFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.35",
    "X2 a g b vb sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.35",
])
def test_fingers_that_differ_stay_apart(other):
    first = f"X1 a g b vb {PFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.35"
    netlist, count, merged = fingers.merge(wrap(first, other))
    assert (count, merged) == (2, 2)
    assert "nf=" not in netlist


def test_other_devices_pass_unchanged():
    lines = ["X1 a b sky130_fd_pr__cap_mim_m3_1 l=6.7 w=6.7", "X2 a b vb sky130_fd_pr__res_high_po_0p35 l=270",
             f"X3 a g b vb {NFET} ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3", "C1 a b 0.5f $ **FLOATING", "C2 a vb 0"]
    netlist, _, _ = fingers.merge("* title\n" + wrap(*lines))
    body = netlist.splitlines()[1:-1]
    assert body == lines[:3] + ["C0 a b 0.5f"]


def test_capacitors_come_out_in_one_order_whatever_magic_wrote():
    capacitors = ["C0 b a 0.002p", "C1 a g 0.5f", "C2 g vb 0.00125p", "C3 a b 1f", "C4 a vb 1.5f"]
    renamed = [f"C{9 - number} {line.split(' ', 1)[1]}" for number, line in enumerate(capacitors)]
    first, _, _ = fingers.merge(wrap(GOOD, *capacitors))
    second, _, _ = fingers.merge(wrap(*reversed(renamed), GOOD))
    assert first == second

    # 0.002p is 2 fF, so it follows the 1 fF coupling on the same nets
    written = [line for line in first.splitlines() if line.startswith("C")]
    assert written == ["C0 a b 1f", "C1 a b 0.002p", "C2 a g 0.5f", "C3 a vb 1.5f", "C4 g vb 0.00125p"]
    assert first.splitlines()[1] == GOOD




@pytest.mark.parametrize("broken", [
    "",
    GOOD,
    ".subckt cell a b g vb\n" + GOOD + "\n",
    wrap(GOOD.replace(" ad=0.58", "")),
    wrap(GOOD.replace("w=4", "w=four")),
    wrap(GOOD.replace("w=4", "w=nan")),
    wrap(GOOD.replace("w=4", "w=0")),
    wrap(GOOD + " M=2"),
    wrap(GOOD + " nf=2"),
    wrap(GOOD + " w=4"),
    wrap(GOOD.replace(" vb ", " ")),
    wrap(GOOD, "R1 a b 10"),
    wrap(GOOD, "C1 a b"),
    wrap(GOOD, "C1 a b ten"),
    wrap(GOOD, "C1 a b 1x"),
    wrap(GOOD, "C1 a b p"),
    wrap("C1 a b 1f"),
    wrap("+ w=4", GOOD),
    wrap(GOOD) + GOOD + "\n",
    wrap(GOOD) + wrap(GOOD),
])
def test_a_garbled_netlist_is_refused(broken):
    with pytest.raises(ValueError):
        fingers.merge(broken)


def test_main_writes_the_merged_netlist_and_fails_on_garbage(tmp_path):
    output = tmp_path / "merged.spice"
    assert fingers.main([str(CASES / "vco_stage3_fingers.spice"), str(output)]) == 0
    text = output.read_text()
    assert text.startswith("*") and "12 fingers in 2 transistors" in text.splitlines()[0]
    assert len(devices(text)) == 2

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(wrap(GOOD.replace("l=0.3", "l=")))
    assert fingers.main([str(garbled), str(tmp_path / "none.spice")]) == 1
    assert not (tmp_path / "none.spice").exists()
    assert fingers.main([str(tmp_path / "missing.spice"), str(output)]) == 1
    assert fingers.main([str(garbled)]) == 2
