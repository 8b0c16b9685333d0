import re

import pytest

import stave.kit
from stave.netlist import NetlistError, parse_subcircuit, shifted_netlist

CELLS = ["sg13g2_nand2_2", "sg13g2_inv_1"]


def body(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def defaults(text: str) -> dict[str, float]:
    header = body(text)[0]
    return {word.split("=")[0]: float(word.split("=")[1]) for word in header if "=" in word}


# SHIFTED NETLIST OF KIT CELLS

@pytest.mark.parametrize("cell", CELLS)
def test_every_pmos_gate_sits_behind_its_own_source(kit, cell):
    original = body(stave.kit.subcircuit(kit, cell))
    shifted = body(shifted_netlist(stave.kit.subcircuit(kit, cell)))

    pmos = [words[0] for words in original[1:-1] if words[5] == "sg13_lv_pmos"]
    expected = [original[0] + [f"dvt_{device}=0" for device in pmos]]
    for words in original[1:-1]:
        if words[5] == "sg13_lv_pmos":
            device, gate = words[0], words[2]
            expected.append(f"VSH_{device} {gate}__{device} {gate} {{dvt_{device}}}".split())
            expected.append(words[:2] + [f"{gate}__{device}"] + words[3:])
        else:
            expected.append(words)
    expected.append(original[-1])

    assert sorted(shifted[0]) == sorted(expected[0])
    assert shifted[1:] == expected[1:]


def test_nand2_2_sources_by_hand(kit):
    shifted = shifted_netlist(stave.kit.subcircuit(kit, "sg13g2_nand2_2"))
    sources = [line for line in shifted.splitlines() if line.startswith("VSH_")]
    assert sources == ["VSH_XP1 B__XP1 B {dvt_XP1}", "VSH_XP0 A__XP0 A {dvt_XP0}"]
    assert re.search(r"^XN0 Y A net1 VSS sg13_lv_nmos ", shifted, re.M)
    assert re.search(r"^XN1 net1 B VSS VSS sg13_lv_nmos ", shifted, re.M)
    assert defaults(shifted) == {"dvt_XP0": 0.0, "dvt_XP1": 0.0}


def test_given_shift_is_the_default(kit):
    text = stave.kit.subcircuit(kit, "sg13g2_nand2_2")
    assert defaults(shifted_netlist(text, {"XP0": 0.035})) == {"dvt_XP0": 0.035, "dvt_XP1": 0.0}
    assert defaults(shifted_netlist(text, {"XP0": 0.001, "XP1": 0.05})) == {"dvt_XP0": 0.001, "dvt_XP1": 0.05}


# POLARITY IN NGSPICE

@pytest.mark.ngspice
def test_gate_node_sits_dvt_above_the_driving_net(kit, ngspice, tmp_path):
    deck = """* inv_1 gate node at dvt 50 mV
.lib cornerMOSlv.lib mos_tt
.include netlist.sp
Vdd VDD 0 1.2
Vss VSS 0 0
VA A 0 0
X1 Y A VDD VSS sg13g2_inv_1 dvt_XP0=0.05
.control
set num_threads=1
op
let gate = v(x1.a__xp0)
let output = v(y)
echo "GATE $&gate OUTPUT $&output"
quit 0
.endc
.end
"""
    log = ngspice(kit, tmp_path, deck, shifted_netlist(stave.kit.subcircuit(kit, "sg13g2_inv_1")))
    gate, output = map(float, re.search(r"GATE (\S+) OUTPUT (\S+)", log).groups())
    assert gate == pytest.approx(0.05, abs=1e-6)
    assert output == pytest.approx(1.2, abs=0.01)


# GARBLED INPUT

INV = """.subckt inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
"""


@pytest.mark.parametrize("text", [
    "",
    "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n",
    INV.replace(".ends\n", ""),
    INV.replace("sg13_lv_nmos", "sg13_hv_nmos"),
    INV.replace("sg13_lv_pmos", "pmos_typical"),
    INV.replace("XN0 Y A VSS VSS sg13_lv_nmos", "RN0 Y A 1k"),
], ids=["empty", "no subckt line", "no ends", "hv nmos", "unknown pmos", "resistor"])
def test_garbled_subcircuit_is_refused(text):
    with pytest.raises(NetlistError):
        shifted_netlist(text)


def test_a_device_of_another_kind_is_named_with_its_cell():
    with pytest.raises(NetlistError) as refused:
        shifted_netlist(INV.replace("sg13_lv_pmos", "sg13_hv_pmos"))
    assert str(refused.value) == "inv: device XP0 has model sg13_hv_pmos, not a low-voltage MOSFET"


@pytest.mark.parametrize("shifts", [{"XP7": 0.01}, {"XN0": 0.01}, {"XP0": 0.01, "xp0": 0.01}])
def test_shift_for_a_missing_pmos_is_refused(shifts):
    assert parse_subcircuit(INV).pmos[0].name == "XP0"
    with pytest.raises(NetlistError, match="no pMOS named"):
        shifted_netlist(INV, shifts)
