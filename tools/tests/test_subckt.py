"""Tests of subcircuit flattening and gate splitting on small netlists with known answers."""

import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

from subckt import NetlistError, flatten, nets, read, split_gates, stacked, write  # noqa: E402

HIERARCHICAL = """
* two-level amplifier, as xschem writes it
.subckt amp vdd vss inp inn outp outn vcmfb gn
xcore vdd vss inp inn outp outn vcmfb gn core
XCL outp vss cparasitic C=5f
.ends

.subckt core vdd vss a b op on cm g
XM0 tail bias vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
XM1 yn a tail vdd sg13_hv_pmos w=40u l=1u ng=4 m=1
XM2 yp b tail vdd sg13_hv_pmos w=40u l=1u ng=4 m=1
XM3 on g yn vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1
XM4 op g yp vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1
XM5 on gb xn vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XM6 op gb xp vss sg13_hv_nmos w=20u l=0.45u
+ ng=2 m=1
XM7 xn cm vss vss sg13_hv_nmos w=20u l=3u ng=2 m=1
XM8 xp cm vss vss sg13_hv_nmos w=20u l=3u ng=2 m=1
XM9 g g vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends core
"""

FLAT = """
.subckt amp vdd vss inp inn outp outn vcmfb gn
X0 xcore_tail xcore_bias vdd vdd sg13_hv_pmos w=10u l=1u
X1 xcore_yn inp xcore_tail vdd sg13_hv_pmos w=20u l=1u
X2 xcore_tail inp xcore_yn vdd sg13_hv_pmos w=20u l=1u
X3 xcore_yp inn xcore_tail vdd sg13_hv_pmos w=40u l=1u
X4 outn gn xcore_yn vdd sg13_hv_pmos w=20u l=0.4u
X5 outp gn xcore_yp vdd sg13_hv_pmos w=20u l=0.4u
X6 outn xcore_gb xcore_xn vss sg13_hv_nmos w=20u l=0.45u
X7 outp xcore_gb xcore_xp vss sg13_hv_nmos w=20u l=0.45u
X8 xcore_xn vcmfb vss vss sg13_hv_nmos w=10u l=3u
X9 vss vcmfb xcore_xn vss sg13_hv_nmos w=10u l=3u
X10 xcore_xp vcmfb vss vss sg13_hv_nmos w=20u l=3u
X11 gn gn vss vss sg13_hv_nmos w=1u l=1u
C0 outp vss 2.1f
C1 vcmfb outn 0.3f
.ends amp
"""


def test_hierarchical_flattens_with_path_names():
    print("flattening a two-level netlist")
    flat = flatten(read(HIERARCHICAL), "amp")
    names = [element.name for element in flat.elements]
    assert len(names) == 11
    assert "Xxcore_XM6" in names
    assert {"xcore_tail", "xcore_yn", "xcore_xp", "vcmfb", "gn"} <= nets(flat)
    device = next(element for element in flat.elements if element.name == "Xxcore_XM6")
    assert device.nodes == ["outp", "xcore_gb", "xcore_xp", "vss"]
    assert "ng=2" in device.values


def test_hierarchical_split_moves_only_cascode_gates():
    print("splitting gn at the PMOS cascodes")
    flat = flatten(read(HIERARCHICAL), "amp")
    moved = split_gates(flat, "gn", ["outp", "outn"], "gn_gate")
    assert moved == ["Xxcore_XM3", "Xxcore_XM4"]
    bias = next(element for element in flat.elements if element.name == "Xxcore_XM9")
    assert bias.nodes[1] == "gn"
    text = write(flat, "amp_probe", flat.ports + ["gn_gate"])
    assert text.splitlines()[0].endswith("vcmfb gn gn_gate")
    assert "Xxcore_XM3 outn gn_gate xcore_yn vdd sg13_hv_pmos" in text


def test_hierarchical_stack_by_connection():
    print("finding the stacked devices")
    found = stacked(flatten(read(HIERARCHICAL), "amp"), "vdd", "vss", ["outp", "outn"], ["inp", "inn"])
    assert [device.name for device in found["tail source"]] == ["Xxcore_XM0"]
    assert [device.name for device in found["nmos source"]] == ["Xxcore_XM7", "Xxcore_XM8"]
    assert len(found["pmos cascode"]) == len(found["nmos cascode"]) == 2


def test_flat_split_fingers_and_swapped_terminals():
    print("splitting vcmfb on a flat netlist with split fingers")
    flat = flatten(read(FLAT), "amp")
    moved = split_gates(flat, "vcmfb", ["xcore_xp", "xcore_xn"], "vcmfb_gate")
    assert moved == ["X8", "X9", "X10"]
    capacitor = next(element for element in flat.elements if element.name == "C1")
    assert capacitor.nodes == ["vcmfb", "outn"]
    found = stacked(flat, "vdd", "vss", ["outp", "outn"], ["inp", "inn"])
    assert [device.name for device in found["pair"]] == ["X1", "X2", "X3"]
    assert [device.name for device in found["nmos source"]] == ["X8", "X9", "X10"]


def test_missing_net_fails():
    print("asking for a net that is not there")
    flat = flatten(read(FLAT), "amp")
    with pytest.raises(NetlistError, match="no net gnp"):
        split_gates(flat, "gnp", ["outp", "outn"], "gnp_gate")
    with pytest.raises(NetlistError, match="no MOS gate"):
        split_gates(flat, "vcmfb", ["outp"], "vcmfb_gate")
    with pytest.raises(NetlistError, match="no .subckt ota"):
        flatten(read(FLAT), "ota")


@pytest.mark.parametrize("line", [
    "XM1 yn a",
    "XM1 yn a tail vdd sg13_hv_pmos w=40u l=",
    "C0 outp 2.1f",
    "C0 outp vss 2.1ff{",
    "K1 outp outn 0.5",
])
def test_garbled_line_fails(line):
    print(f"reading a garbled line: {line}")
    with pytest.raises(NetlistError):
        read(HIERARCHICAL.replace("XM9 g g vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1", line))


def test_unterminated_subcircuit_fails():
    print("reading a subcircuit with no .ends")
    with pytest.raises(NetlistError, match="no .ends"):
        read(HIERARCHICAL.replace(".ends core", ""))
