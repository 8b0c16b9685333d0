import itertools

import pytest

import stave.kit
from stave import runner
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.states import Arc, States, arcs, parse_states, states_job
from stave.stress import (
    EXPONENT, StressError, active_groups, cell_probabilities, condition_name, parse_probabilities,
    stress_groups, stress_probability, stressing_vectors, threshold_shift,
)
from test_states import NAND

P = 0.58
Q = 1 - P


def dc_states(kit, folder, cell):
    text = stave.kit.subcircuit(kit, cell)
    subcircuit = parse_subcircuit(text)
    corner = stave.kit.corner("tt")
    job = states_job(subcircuit, shifted_netlist(text), corner, corner.models)
    entry = runner.run_job(job, kit, folder)
    return subcircuit, parse_states(subcircuit, (entry / runner.LOG).read_text(), corner.vdd)


# STRESSING VECTORS BY HAND
# Vectors list the inputs in port order. Each entry was worked out by reading the
# kit netlist: the gate must be 0 and a conducting pMOS path must reach a channel
# terminal from VDD. The delta is the hand sum at p = 0.58 (P for a 1, Q for a 0).

HAND = {
    "sg13g2_inv_1": {
        "inputs": ("A",),
        # XP0 Y A VDD: source on VDD, stressed when A = 0
        "stressing": {"XP0": {(0,)}},
        "delta": {"XP0": Q},
        "groups": [("XP0",)],
    },
    "sg13g2_nand2_2": {
        "inputs": ("A", "B"),
        # Parallel pull-up, both sources on VDD, each stressed by its own input at 0
        "stressing": {
            "XP0": {(0, 0), (0, 1)},
            "XP1": {(0, 0), (1, 0)},
        },
        "delta": {"XP0": Q, "XP1": Q},
        "groups": [("XP0",), ("XP1",)],
    },
    "sg13g2_buf_8": {
        "inputs": ("A",),
        # XP0 net1 A VDD is the input inverter, stressed at A = 0.
        # XP1 X net1 VDD has its gate on net1 = !A, so it is stressed at A = 1.
        "stressing": {"XP0": {(0,)}, "XP1": {(1,)}},
        "delta": {"XP0": Q, "XP1": P},
        "groups": [("XP0",), ("XP1",)],
    },
    "sg13g2_mux2_1": {
        "inputs": ("A0", "A1", "S"),
        # XP0 Sb S VDD and XP1 net4 S VDD sit on VDD, stressed at S = 0.
        # XP3 net5 Sb VDD sits on VDD with gate Sb = !S, stressed at S = 1.
        # XP2 net6 A0 net4 reaches VDD through net4 and XP1 (S = 0), or through its
        # drain net6 and XP4, XP3 (A1 = 0, S = 1). At A0 = 0, A1 = 1, S = 1 net4 floats
        # and net6 is pulled low, so it is not stressed.
        # XP4 net6 A1 net5 reaches VDD through net5 and XP3 (S = 1), or through net6
        # and XP2, XP1 (A0 = 0, S = 0).
        # XP5 X net6 VDD sits on VDD with gate net6 = !X, stressed while X = 1.
        "stressing": {
            "XP0": {(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 0)},
            "XP1": {(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 0)},
            "XP2": {(0, 0, 0), (0, 1, 0), (0, 0, 1)},
            "XP3": {(0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 1)},
            "XP4": {(0, 0, 0), (0, 0, 1), (1, 0, 1)},
            "XP5": {(1, 0, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1)},
        },
        "delta": {
            "XP0": Q,
            "XP1": Q,
            "XP2": Q * (Q + P * Q),
            "XP3": P,
            "XP4": Q * (P + Q * Q),
            "XP5": Q * P + P * P,
        },
        "groups": [("XP0", "XP1"), ("XP2",), ("XP3",), ("XP4",), ("XP5",)],
    },
    "sg13g2_xnor2_1": {
        "inputs": ("A", "B"),
        # XP0 net1 A VDD and XP2 net4 A VDD sit on VDD, stressed at A = 0.
        # XP1 net1 B VDD sits on VDD, stressed at B = 0.
        # XP3 Y B net4 reaches VDD through net4 and XP2 (A = 0). The other way, Y and
        # XP4, needs net1 = 0, which needs B = 1. At A = 1, B = 0 net4 floats and Y is
        # low, so only A = B = 0 stresses it.
        # XP4 Y net1 VDD sits on VDD with gate net1 = !(A & B), stressed at A = B = 1.
        "stressing": {
            "XP0": {(0, 0), (0, 1)},
            "XP1": {(0, 0), (1, 0)},
            "XP2": {(0, 0), (0, 1)},
            "XP3": {(0, 0)},
            "XP4": {(1, 1)},
        },
        "delta": {"XP0": Q, "XP1": Q, "XP2": Q, "XP3": Q * Q, "XP4": P * P},
        "groups": [("XP0", "XP2"), ("XP1",), ("XP3",), ("XP4",)],
    },
    "sg13g2_a221oi_1": {
        "inputs": ("A1", "A2", "B1", "B2", "C1"),
        # XP0 net1 A1 VDD and XP3 net1 A2 VDD sit on VDD, stressed by their own input.
        # XP1 net3 B1 net1 and XP4 net3 B2 net1 reach VDD through net1 when A1 or A2
        # is 0. Their other end net3 leads on only to the other B device or to Y,
        # and Y has no pMOS of its own to VDD.
        # XP2 Y C1 net3 reaches VDD only through the B and A stacks: C1 = 0 with
        # B1 or B2 at 0 and A1 or A2 at 0.
        "stressing": {
            "XP0": {
                (0, 0, 0, 0, 0), (0, 0, 0, 0, 1), (0, 0, 0, 1, 0), (0, 0, 0, 1, 1),
                (0, 0, 1, 0, 0), (0, 0, 1, 0, 1), (0, 0, 1, 1, 0), (0, 0, 1, 1, 1),
                (0, 1, 0, 0, 0), (0, 1, 0, 0, 1), (0, 1, 0, 1, 0), (0, 1, 0, 1, 1),
                (0, 1, 1, 0, 0), (0, 1, 1, 0, 1), (0, 1, 1, 1, 0), (0, 1, 1, 1, 1),
            },
            "XP3": {
                (0, 0, 0, 0, 0), (0, 0, 0, 0, 1), (0, 0, 0, 1, 0), (0, 0, 0, 1, 1),
                (0, 0, 1, 0, 0), (0, 0, 1, 0, 1), (0, 0, 1, 1, 0), (0, 0, 1, 1, 1),
                (1, 0, 0, 0, 0), (1, 0, 0, 0, 1), (1, 0, 0, 1, 0), (1, 0, 0, 1, 1),
                (1, 0, 1, 0, 0), (1, 0, 1, 0, 1), (1, 0, 1, 1, 0), (1, 0, 1, 1, 1),
            },
            "XP1": {
                (0, 0, 0, 0, 0), (0, 0, 0, 0, 1), (0, 0, 0, 1, 0), (0, 0, 0, 1, 1),
                (0, 1, 0, 0, 0), (0, 1, 0, 0, 1), (0, 1, 0, 1, 0), (0, 1, 0, 1, 1),
                (1, 0, 0, 0, 0), (1, 0, 0, 0, 1), (1, 0, 0, 1, 0), (1, 0, 0, 1, 1),
            },
            "XP4": {
                (0, 0, 0, 0, 0), (0, 0, 0, 0, 1), (0, 0, 1, 0, 0), (0, 0, 1, 0, 1),
                (0, 1, 0, 0, 0), (0, 1, 0, 0, 1), (0, 1, 1, 0, 0), (0, 1, 1, 0, 1),
                (1, 0, 0, 0, 0), (1, 0, 0, 0, 1), (1, 0, 1, 0, 0), (1, 0, 1, 0, 1),
            },
            "XP2": {
                (0, 0, 0, 0, 0), (0, 0, 0, 1, 0), (0, 0, 1, 0, 0),
                (0, 1, 0, 0, 0), (0, 1, 0, 1, 0), (0, 1, 1, 0, 0),
                (1, 0, 0, 0, 0), (1, 0, 0, 1, 0), (1, 0, 1, 0, 0),
            },
        },
        "delta": {
            "XP0": Q,
            "XP3": Q,
            "XP1": Q * (1 - P * P),
            "XP4": Q * (1 - P * P),
            "XP2": Q * (1 - P * P) ** 2,
        },
        "groups": [("XP0",), ("XP1",), ("XP2",), ("XP3",), ("XP4",)],
    },
    "sg13g2_o21ai_1": {
        "inputs": ("A1", "A2", "B1"),
        # XP0 net14 A1 VDD and XP2 Y B1 VDD sit on VDD. XP1 Y A2 net14 reaches VDD
        # through net14 and XP0 (A1 = 0) or through its drain Y and XP2 (B1 = 0).
        "stressing": {
            "XP0": {(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)},
            "XP1": {(0, 0, 0), (0, 0, 1), (1, 0, 0)},
            "XP2": {(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 0)},
        },
        "delta": {"XP0": Q, "XP1": Q * (1 - P * P), "XP2": Q},
        "groups": [("XP0",), ("XP1",), ("XP2",)],
    },
}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(HAND))
def test_stressing_vectors_match_the_hand_reading(kit, cache, tmp_path, cell):
    expected = HAND[cell]
    subcircuit, states = dc_states(kit, tmp_path / "run", cell)
    assert states.inputs == expected["inputs"]
    found = stressing_vectors(subcircuit, states)
    assert found == {name: frozenset(vectors) for name, vectors in expected["stressing"].items()}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(HAND))
def test_stress_probabilities_match_the_hand_sums(kit, cache, tmp_path, cell):
    expected = HAND[cell]
    subcircuit, states = dc_states(kit, tmp_path / "run", cell)
    probabilities = parse_probabilities("0.58", states.inputs)
    found = {
        name: stress_probability(vectors, states.inputs, probabilities)
        for name, vectors in stressing_vectors(subcircuit, states).items()
    }
    assert found == pytest.approx(expected["delta"], abs=1e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(HAND))
def test_stress_groups_match_the_hand_reading(kit, cache, tmp_path, cell):
    subcircuit, states = dc_states(kit, tmp_path / "run", cell)
    assert stress_groups(stressing_vectors(subcircuit, states)) == HAND[cell]["groups"]


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, arc_count, pmos_count, group_count", [
    ("sg13g2_inv_1", 1, 1, 1),
    ("sg13g2_nand2_2", 2, 2, 2),
    ("sg13g2_o21ai_1", 5, 3, 3),
    ("sg13g2_a221oi_1", 21, 5, 5),
    ("sg13g2_mux2_1", 6, 6, 5),
    ("sg13g2_xnor2_1", 4, 5, 4),
    ("sg13g2_buf_8", 1, 2, 2),
])
def test_architecture_table_of_cells_and_arcs(kit, cache, tmp_path, cell, arc_count, pmos_count, group_count):
    subcircuit, states = dc_states(kit, tmp_path / "run", cell)
    assert len(arcs(states)) == arc_count
    assert len(subcircuit.pmos) == pmos_count
    assert len(stress_groups(stressing_vectors(subcircuit, states))) == group_count


# The architecture quotes a221oi_1 XP0 and XP3 at 0.42 and XP2 at 0.185, and
# xnor2_1 XP3 at about 0.176, all at p = 0.58
@pytest.mark.ngspice
@pytest.mark.parametrize("cell, device, quoted", [
    ("sg13g2_a221oi_1", "XP0", 0.42),
    ("sg13g2_a221oi_1", "XP3", 0.42),
    ("sg13g2_a221oi_1", "XP2", 0.185),
    ("sg13g2_xnor2_1", "XP3", 0.176),
])
def test_architecture_probabilities(kit, cache, tmp_path, cell, device, quoted):
    subcircuit, states = dc_states(kit, tmp_path / "run", cell)
    vectors = stressing_vectors(subcircuit, states)[device]
    delta = stress_probability(vectors, states.inputs, parse_probabilities("0.58", states.inputs))
    assert round(delta, 3) == quoted


def test_hand_sums_of_the_stacks():
    # a221oi_1 XP2: 0.42 * (1 - 0.58^2)^2 = 0.42 * 0.6636^2 = 0.42 * 0.44036 = 0.18495
    assert Q * (1 - P * P) ** 2 == pytest.approx(0.184953, abs=1e-6)
    # xnor2_1 XP3: 0.42^2 = 0.1764
    assert Q * Q == pytest.approx(0.1764, abs=1e-12)
    # mux2_1 XP2: 0.42 * (0.42 + 0.58 * 0.42) = 0.42 * 0.6636 = 0.278712
    assert HAND["sg13g2_mux2_1"]["delta"]["XP2"] == pytest.approx(0.278712, abs=1e-9)
    # mux2_1 XP4: 0.42 * (0.58 + 0.42^2) = 0.42 * 0.7564 = 0.317688
    assert HAND["sg13g2_mux2_1"]["delta"]["XP4"] == pytest.approx(0.317688, abs=1e-9)


# ACTIVE GROUPS

@pytest.mark.ngspice
@pytest.mark.parametrize("cell, expected", [
    # Each nand2_2 arc holds the other input at 1, so only the switching pMOS is on
    ("sg13g2_nand2_2", {"Y_A_B1": [("XP0",)], "Y_B_A1": [("XP1",)]}),
    # A = 0 turns XP0 on and A = 1 turns XP1 on
    ("sg13g2_buf_8", {"X_A": [("XP0",), ("XP1",)]}),
    # Sb stays at 1 while S = 0, so XP3 is off in both A0 arcs
    ("sg13g2_mux2_1", {
        "X_A0_A10_S0": [("XP0", "XP1"), ("XP2",), ("XP4",), ("XP5",)],
        "X_A0_A11_S0": [("XP0", "XP1"), ("XP2",), ("XP5",)],
    }),
    # net1 is 1 unless A = B = 1, so XP4 is on only in the arcs that reach A = B = 1.
    # XP3 counts in Y_B_A1 by its gate at B = 0, though net4 floats there.
    ("sg13g2_xnor2_1", {
        "Y_A_B0": [("XP0", "XP2"), ("XP1",), ("XP3",)],
        "Y_A_B1": [("XP0", "XP2"), ("XP4",)],
        "Y_B_A0": [("XP0", "XP2"), ("XP1",), ("XP3",)],
        "Y_B_A1": [("XP1",), ("XP3",), ("XP4",)],
    }),
])
def test_active_groups(kit, cache, tmp_path, cell, expected):
    subcircuit, states = dc_states(kit, tmp_path / "run", cell)
    groups = stress_groups(stressing_vectors(subcircuit, states))
    found = {arc.id: active_groups(arc, states, groups) for arc in arcs(states) if arc.id in expected}
    assert found == expected


def test_active_groups_refuse_an_arc_with_a_missing_side_pin():
    states = nand_states()
    arc = Arc("Y", "A", {}, "negative_unate")
    with pytest.raises(StressError, match="side pins"):
        active_groups(arc, states, [("XP0",), ("XP1",)])


def test_active_groups_refuse_an_unknown_device():
    states = nand_states()
    arc = Arc("Y", "A", {"B": 1}, "negative_unate")
    with pytest.raises(StressError, match="XP9"):
        active_groups(arc, states, [("XP0",), ("XP9",)])


# GRAPH ON SYNTHETIC NETLISTS

NOR = """.subckt nor Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B net1 VDD sg13_lv_pmos w=1u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
XN1 Y B VSS VSS sg13_lv_nmos w=1u l=130n
.ends
"""

# Same pull-up with drain and source named the other way round
NOR_SWAPPED = """.subckt nor Y A B VDD VSS
XP0 VDD A net1 VDD sg13_lv_pmos w=1u l=130n
XP1 net1 B Y VDD sg13_lv_pmos w=1u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
XN1 Y B VSS VSS sg13_lv_nmos w=1u l=130n
.ends
"""


def nand_states() -> States:
    table = {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    gates = {vector: {"XP0": vector[0], "XP1": vector[1]} for vector in table}
    return States(("A", "B"), "Y", table, gates)


def nor_states() -> States:
    table = {vector: int(not any(vector)) for vector in itertools.product((0, 1), repeat=2)}
    gates = {vector: {"XP0": vector[0], "XP1": vector[1]} for vector in table}
    return States(("A", "B"), "Y", table, gates)


@pytest.mark.parametrize("text", [NOR, NOR_SWAPPED], ids=["as drawn", "swapped"])
def test_stack_stress_does_not_depend_on_terminal_names(text):
    found = stressing_vectors(parse_subcircuit(text), nor_states())
    # XP1 reaches VDD through XP0 only while A = 0
    assert found == {"XP0": frozenset({(0, 0), (0, 1)}), "XP1": frozenset({(0, 0)})}


def test_missing_gate_value_is_an_error():
    states = nand_states()
    states.gates[(1, 0)] = {"XP1": 0}
    with pytest.raises(StressError, match=r"XP0 under A=1 B=0"):
        stressing_vectors(parse_subcircuit(NAND), states)


def test_missing_vector_is_an_error():
    states = nand_states()
    del states.gates[(1, 1)]
    with pytest.raises(StressError, match=r"A=1 B=1"):
        stressing_vectors(parse_subcircuit(NAND), states)


def test_states_of_other_inputs_are_refused():
    states = States(("B", "A"), "Y", nand_states().table, nand_states().gates)
    with pytest.raises(StressError, match="inputs"):
        stressing_vectors(parse_subcircuit(NAND), states)


# GROUPS

def test_groups_do_not_depend_on_input_order():
    first = {"XP2": frozenset({(0,)}), "XP0": frozenset({(0,)}), "XP1": frozenset({(1,)})}
    second = dict(reversed(list(first.items())))
    assert stress_groups(first) == stress_groups(second) == [("XP0", "XP2"), ("XP1",)]


# PROBABILITIES

@pytest.mark.parametrize("text, expected", [
    ("0", 0.0), ("0.001", 0.001), ("0.58", 0.58), ("0.999", 0.999), ("1", 1.0), (" 1e-3 ", 0.001),
])
def test_one_probability_for_every_pin(text, expected):
    assert parse_probabilities(text, ["A", "B"]) == {"A": expected, "B": expected}


def test_probability_per_pin():
    assert parse_probabilities("A=0.3, B = 0.7", ["A", "B"]) == {"A": 0.3, "B": 0.7}
    assert parse_probabilities("B=0,A=1", ["A", "B"]) == {"A": 1.0, "B": 0.0}


@pytest.mark.parametrize("text, message", [
    ("-0.001", "outside 0 to 1"),
    ("1.001", "outside 0 to 1"),
    ("A=0.3,B=1.001", "pin B: probability 1.001 is outside"),
    ("A=-0.001,B=0.7", "pin A: probability -0.001 is outside"),
    ("", "empty"),
    ("  ", "empty"),
    ("abc", "not a number"),
    ("0,58", "not a number"),
    ("0.5.8", "not a number"),
    ("nan", "not a number"),
    ("inf", "not a number"),
    ("1_0", "not a number"),
    ("A=0.3;B=0.7", "not a number"),
    ("A=0.3 B=0.7", "not a number"),
    ("A=,B=0.7", "not a number"),
    ("A=0.3,,B=0.7", "PIN=PROBABILITY"),
    ("A=0.3,B=0.7,", "PIN=PROBABILITY"),
    ("=0.3,B=0.7", "PIN=PROBABILITY"),
    ("A=0.3,C=0.7", "no input pin named C"),
    ("A=0.3", "no probability for pin B"),
    ("A=0.3,A=0.4,B=0.7", "pin A is given twice"),
])
def test_bad_probabilities_are_refused(text, message):
    with pytest.raises(StressError, match=message):
        parse_probabilities(text, ["A", "B"])


def test_cell_probabilities_take_this_cells_pins():
    run = parse_probabilities("A=0.3,B=0.7,S=0.5", ["A", "B", "S"])
    assert cell_probabilities(run, "sg13g2_nand2_2", ("A", "B")) == {"A": 0.3, "B": 0.7}
    with pytest.raises(StressError, match="sg13g2_mux2_1: no probability for input A0, A1"):
        cell_probabilities(run, "sg13g2_mux2_1", ("A0", "A1", "S"))


@pytest.mark.parametrize("value", [-0.001, 1.001, float("nan"), "0.5", True])
def test_cell_probabilities_refuse_bad_values(value):
    with pytest.raises(StressError, match="input B"):
        cell_probabilities({"A": 0.5, "B": value}, "sg13g2_nand2_2", ("A", "B"))


def test_stress_probability_by_hand():
    # nand2_2 XP1 at A = 0.3, B = 0.7: (1 - 0.3)(1 - 0.7) + 0.3 (1 - 0.7) = 0.21 + 0.09 = 0.3
    assert stress_probability({(0, 0), (1, 0)}, ("A", "B"), {"A": 0.3, "B": 0.7}) == pytest.approx(0.3)
    # xnor2_1 XP3 at the same values: 0.7 * 0.3 = 0.21
    assert stress_probability({(0, 0)}, ("A", "B"), {"A": 0.3, "B": 0.7}) == pytest.approx(0.21)
    # Probability 0 stresses a pMOS driven by an input all the time
    assert stress_probability({(0, 0), (0, 1)}, ("A", "B"), {"A": 0.0, "B": 0.0}) == 1.0
    assert stress_probability(set(), ("A", "B"), {"A": 0.5, "B": 0.5}) == 0.0


@pytest.mark.parametrize("vectors, probabilities, message", [
    ({(0,)}, {"A": 0.5, "B": 0.5}, "does not assign"),
    ({(0, 2)}, {"A": 0.5, "B": 0.5}, "does not assign"),
    ({(0, 0)}, {"A": 0.5}, "no probability for input B"),
])
def test_stress_probability_refuses_bad_input(vectors, probabilities, message):
    with pytest.raises(StressError, match=message):
        stress_probability(vectors, ("A", "B"), probabilities)


# THRESHOLD SHIFT

def test_threshold_shift_by_hand():
    assert EXPONENT == 1 / 6
    # K = 10 mV, delta = 0.8, 10 years: 0.8 * 10 = 8, 8^(1/6) = 2^(1/2) = 1.41421,
    # 10 * 1.41421 = 14.142 mV
    assert threshold_shift(10, 0.8, 10) == pytest.approx(14.1421, abs=1e-4)
    # K = 30 mV, delta = 0.42, 10 years: 4.2^(1/6) = exp(ln 4.2 / 6) = exp(0.23918) = 1.27022,
    # 30 * 1.27022 = 38.107 mV
    assert threshold_shift(30, 0.42, 10) == pytest.approx(38.107, abs=1e-3)
    # With n = 1/4 the first case gives 10 * 8^(1/4) = 10 * 1.68179 = 16.818 mV
    assert threshold_shift(10, 0.8, 10, exponent=0.25) == pytest.approx(16.818, abs=1e-3)


@pytest.mark.parametrize("k_mv, delta, years, expected", [
    (0.0, 0.5, 10, 0.0), (10, 0.0, 10, 0.0), (10, 1.0, 1, 10.0), (10, 0.5, 0.0, 0.0),
])
def test_threshold_shift_at_its_limits(k_mv, delta, years, expected):
    assert threshold_shift(k_mv, delta, years) == expected


@pytest.mark.parametrize("k_mv, delta, years, message", [
    (-1e-9, 0.5, 10, "K = .* is negative"),
    (10, 0.5, -1e-9, "years is negative"),
    (10, -1e-9, 10, "outside 0 to 1"),
    (10, 1 + 1e-9, 10, "outside 0 to 1"),
    (float("nan"), 0.5, 10, "not a finite number"),
    (10, 0.5, float("inf"), "not a finite number"),
    (10, "0.5", 10, "not a finite number"),
])
def test_threshold_shift_refuses_bad_input(k_mv, delta, years, message):
    with pytest.raises(StressError, match=message):
        threshold_shift(k_mv, delta, years)


# CONDITION NAMES

@pytest.mark.parametrize("years, probabilities, k_mv, expected", [
    (10, "0.58", 30, "10y_p058_k30"),
    (10, "0.2", 10, "10y_p020_k10"),
    (10.0, 0.58, 30.0, "10y_p058_k30"),
    (2.5, "0.58", 30, "2p5y_p058_k30"),
    (10, "0.58", 12.5, "10y_p058_k12p5"),
    (0.5, "0", 0, "0p5y_p000_k0"),
    (10, "1", 30, "10y_p100_k30"),
    (10, "A=0.3,B=0.7", 30, "10y_pA030_B070_k30"),
    (10, {"B": 0.7, "A": 0.3}, 30, "10y_pA030_B070_k30"),
    (10, "A1=0.3,A2=0.7", 30, "10y_pA1030_A2070_k30"),
    (10, {"A": 0.58, "B": 0.58}, 30, "10y_p058_k30"),
])
def test_condition_names(years, probabilities, k_mv, expected):
    assert condition_name(years, probabilities, k_mv) == expected


@pytest.mark.parametrize("probabilities", ["0.585", "0.5801", {"A": 0.3, "B": 0.705}])
def test_probability_between_hundredths_cannot_name_a_condition(probabilities):
    # 0.585 would otherwise share p058 or p059 with a different condition
    with pytest.raises(StressError, match="hundredths"):
        condition_name(10, probabilities, 30)


def test_close_conditions_get_different_names():
    names = {
        condition_name(10, "0.58", 30), condition_name(10, "0.59", 30),
        condition_name(10.5, "0.58", 30), condition_name(1.05, "0.58", 30),
        condition_name(10, "0.58", 1.5), condition_name(10, "0.58", 15),
        condition_name(10, "A=0.58,B=0.59", 30), condition_name(10, "A=0.59,B=0.58", 30),
    }
    assert len(names) == 8


@pytest.mark.parametrize("years, probabilities, k_mv, message", [
    (-1, "0.58", 30, "years is negative"),
    (10, "0.58", -1, "negative"),
    (10, "1.01", 30, "outside 0 to 1"),
    (10, 1.01, 30, "outside 0 to 1"),
    (10, "A=0.3,A=0.4", 30, "given twice"),
    (10, {}, 30, "no input probabilities"),
    (10, {"A_1": 0.3}, 30, "cannot be written"),
    (10, "garbled", 30, "not a number"),
])
def test_bad_conditions_are_refused(years, probabilities, k_mv, message):
    with pytest.raises(StressError, match=message):
        condition_name(years, probabilities, k_mv)
