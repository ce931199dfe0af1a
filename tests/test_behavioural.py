import pytest

from pll import behavioural

NETLIST = """* cells
.subckt ring VREG VSS B0 B1 B2 OUT
XM1 OUT VREG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3
.ends
.subckt bias VDD VSS EN FAST VREF IREF IBUF
R1 VDD VREF 1k
.ends
.subckt driver VDD VSS IN OUT
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_without_drops_only_named_cells():
    kept = behavioural.without(NETLIST, {"ring", "driver"})
    assert ".subckt bias" in kept and "R1 VDD VREF 1k" in kept
    assert "ring" not in kept.lower().replace("* cells", "") and "XM2" not in kept


def test_without_keeps_all_when_none_named():
    assert behavioural.without(NETLIST, set()).strip() == NETLIST.strip()


def test_without_unpaired_ends():
    with pytest.raises(ValueError):
        behavioural.without(NETLIST + ".subckt broken A B\n", set())


def test_modelled_names_of_stage():
    deck = (behavioural.FOLDER / "loop_swap_vco.sp").read_text()
    names = behavioural.modelled(deck)
    assert {"pfd", "regulator", "divider", "driver"} <= names
    assert "vco" not in names and "bias" not in names and "pump" not in names
