import itertools
import os
import re
from pathlib import Path

import numpy as np
import pytest

from stave.sensitise import (
    FunctionError, LibraryError, NetlistError, SensitisationError, compile_function, read_functions, read_netlist,
    sensitise, side_vectors, simulate, spread,
)
from stave.sta import run_yosys

PROJECT = Path(__file__).resolve().parent.parent
CASES = PROJECT / "tests" / "cases" / "sensitise"
ADDER = PROJECT / "tests" / "cases" / "adder" / "adder.v"
FRESH = "stave_sg13g2_tt_1p20V_25C"
AGED_CORNER = "tt_10y_p058_k30"

THREE_GATES_RISE = [
    ("a", "rise"), ("g1/A", "rise"), ("g1/Y", "fall"), ("g2/A0", "fall"), ("g2/X", "fall"),
    ("g3/A", "fall"), ("g3/Y", "rise"), ("y", "rise"),
]


@pytest.fixture(scope="module")
def cells():
    return read_functions((CASES / "cells.lib").read_text())


def case(name: str):
    return read_netlist((CASES / f"{name}.v").read_text())


def with_end_edge(path, edge):
    return path[:-2] + [(path[-2][0], edge), (path[-1][0], edge)]


# HAND-WORKED PATHS

# g1 = nand2(a, b) passes a only with b = 1, since b = 0 holds n1 at 1. g2 = mux2
# passes A0 = n1 only with S = d = 0 and holds for either value of A1 = c. g3 =
# xor2(n2, e) passes n2 for either e and inverts it when e = 1. With a rising, n1
# and n2 fall, so y rises only with e = 1 and falls only with e = 0. Each end edge
# is sensitised by b = 1, d = 0 and its e with c free, two of the 16 side vectors.
@pytest.mark.parametrize("end_edge, e", [("rise", 1), ("fall", 0)])
def test_three_gate_path_is_sensitised_by_the_hand_worked_vectors(cells, end_edge, e):
    result = sensitise(case("three_gates"), cells, with_end_edge(THREE_GATES_RISE, end_edge))

    expected = {(0, 1, c, 0, e) for c in (0, 1)}
    assert {tuple(vector.values()) for vector in result.vectors} == expected
    assert all(list(vector) == ["a", "b", "c", "d", "e"] for vector in result.vectors)
    assert (result.tried, result.found, result.exhaustive) == (16, 2, True)
    assert result.side_inputs == ("b", "c", "d", "e")


# Turning every edge of the path over keeps its side vectors, b = 1, d = 0 and
# e = 0 for a falling y after a rising a, and puts a at 1 before its edge
def test_falling_start_turns_every_edge_over(cells):
    flipped = {"rise": "fall", "fall": "rise"}
    path = [(pin, flipped[edge]) for pin, edge in with_end_edge(THREE_GATES_RISE, "fall")]
    result = sensitise(case("three_gates"), cells, path)
    assert {tuple(vector.values()) for vector in result.vectors} == {(1, 1, c, 0, 0) for c in (0, 1)}


# g2 = nand2(a, !a) stays at 1 whatever a does, so the path from a through g2
# never moves, for either value of b
def test_masked_path_raises_and_says_how_many_vectors_were_tried(cells):
    path = [("a", "rise"), ("g2/A", "rise"), ("g2/Y", "fall"), ("g3/A", "fall"), ("g3/Y", "rise"), ("y", "rise")]
    with pytest.raises(SensitisationError, match=r"no vector sensitises .* every one of the 2 side vectors"):
        sensitise(case("masked"), cells, path)


# FUNCTION GRAMMAR

def truth_table(text: str, variables: str) -> str:
    rows = np.array(list(itertools.product([False, True], repeat=len(variables))), dtype=bool)
    values = {name: rows[:, column] for column, name in enumerate(variables)}
    result = np.broadcast_to(compile_function(text)(values), (len(rows),))
    return "".join(str(int(value)) for value in result)


# Rows count up in binary with the first variable most significant
@pytest.mark.parametrize("text, variables, table", [
    ("!A", "A", "10"),
    ("A'", "A", "10"),
    ("(A)", "A", "01"),
    ("0", "A", "00"),
    ("1", "A", "11"),
    ("A&B", "AB", "0001"),
    ("A*B", "AB", "0001"),
    ("A B", "AB", "0001"),
    ("A|B", "AB", "0111"),
    ("A+B", "AB", "0111"),
    ("A^B", "AB", "0110"),
])
def test_each_operator_spelling_gives_its_truth_table(text, variables, table):
    assert truth_table(text, variables) == table


# Liberty Reference Manual (R-2020.09), pin group, function simple attribute: the
# operators go left to right with inversion first, then XOR, then AND, then OR.
# Each table differs from the one the other grouping would give.
@pytest.mark.parametrize("text, variables, table", [
    ("A|B&C", "ABC", "00011111"),
    ("A+B*C", "ABC", "00011111"),
    ("A B+C", "ABC", "01010111"),
    ("A&B^C", "ABC", "00000110"),
    ("A+B^C", "ABC", "01101111"),
    ("!A&B", "AB", "0100"),
    ("A B'", "AB", "0010"),
    ("!(A|B)^C", "ABC", "10010101"),
    ("!A'", "A", "01"),
    ("A^B^C", "ABC", "01101001"),
])
def test_precedence_follows_the_liberty_manual(text, variables, table):
    assert truth_table(text, variables) == table


@pytest.mark.parametrize("text", ["", "A &", "(A|B", "A)", "A $ B", "10", "!"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        compile_function(text)


def test_library_gives_inputs_outputs_and_functions(cells):
    assert cells.inputs["mux2"] == ("A0", "A1", "S")
    assert cells.outputs["holder"] == ("Y",)
    assert "Y" not in cells.functions["holder"]
    assert truth_table(cells.functions["mux2"]["X"].text, ["A0", "A1", "S"]) == "00011011"


@pytest.mark.parametrize("text", [
    "",
    "library (broken) { cell (inv) { pin (A) { direction : input; } ",
    'library (broken) { cell (inv) { pin (Y) { direction : output; function : "A &"; } } }',
    'library (broken) { cell (inv) { pin (Y) { function : "A"; } } }',
])
def test_missing_or_garbled_library_raises(text):
    with pytest.raises(LibraryError):
        read_functions(text)


# COUNT LIMIT

# 2^4 = 16 side vectors of the three-gate netlist: a limit of 16 takes them all,
# one less draws 15
def test_limit_just_below_every_side_vector_draws(cells):
    path = with_end_edge(THREE_GATES_RISE, "rise")
    every = sensitise(case("three_gates"), cells, path, limit=16)
    drawn = sensitise(case("three_gates"), cells, path, limit=15)
    assert (every.tried, every.exhaustive) == (16, True)
    assert (drawn.tried, drawn.exhaustive) == (15, False)


def test_exhaustive_vectors_count_in_binary_with_the_first_side_input_highest():
    vectors, exhaustive = side_vectors(2, 4, seed=1)
    assert exhaustive
    assert vectors.astype(int).tolist() == [[0, 0], [0, 1], [1, 0], [1, 1]]


def test_limit_draws_exactly_limit_distinct_vectors_from_a_fixed_seed(cells):
    netlist = case("wide")
    path = [("a", "rise"), ("g1/A", "rise"), ("g1/Y", "fall"), ("y", "fall")]
    first = sensitise(netlist, cells, path, limit=1000, seed=7)
    again = sensitise(netlist, cells, path, limit=1000, seed=7)
    other = sensitise(netlist, cells, path, limit=1000, seed=8)

    assert (first.tried, first.found, first.exhaustive) == (1000, 1000, False)
    assert len(first.vectors) == 8
    assert first.vectors == again.vectors
    assert first.vectors != other.vectors

    drawn, exhaustive = side_vectors(20, 1000, seed=7)
    assert not exhaustive and len(drawn) == 1000
    assert len(np.unique(drawn, axis=0)) == 1000
    assert np.array_equal(drawn, side_vectors(20, 1000, seed=7)[0])


@pytest.mark.parametrize("count, keep, expected", [
    (10, 3, [1, 5, 8]),
    (3, 8, [0, 1, 2]),
    (8, 8, list(range(8))),
    (9, 8, [0, 1, 2, 3, 5, 6, 7, 8]),
    (5, 1, [2]),
])
def test_kept_vectors_are_spread_over_those_found(count, keep, expected):
    assert spread(count, keep).tolist() == expected


# NETLIST READER

def test_reader_takes_yosys_declarations_escaped_names_and_concatenations():
    netlist = case("wide")
    assert netlist.inputs == ("a",) + tuple(f"side[{index}]" for index in range(19, -1, -1))
    assert netlist.outputs == ("y",) + tuple(f"copy[{index}]" for index in range(19, -1, -1))
    assert netlist.instances["g1"].pins == {"A": "a", "Y": "stage[0].out"}
    assert netlist.net("y") == "stage[0].out"
    copies = [netlist.net(f"copy[{index}]") for index in (19, 10, 9, 0)]
    assert copies == ["side[19]", "side[10]", "side[9]", "side[0]"]


def test_constant_pins_are_tied(cells):
    text = (CASES / "three_gates.v").read_text().replace(".B(b)", ".B(1'b1)")
    values = simulate(read_netlist(text), cells, {bit: np.array([0, 1]) for bit in "abcde"})
    assert values["n1"].tolist() == [True, False]


THREE_GATES_TEXT = (CASES / "three_gates.v").read_text()
SECOND_MODULE = "endmodule\nmodule other(x);\n  input x;\nendmodule\n"


@pytest.mark.parametrize("old, new, message", [
    ("    .B(b),\n", "    .B(b,\n", "line 13: expected ')'"),
    ("endmodule\n", "  always y = a;\nendmodule\n", "line 27: unsupported statement 'always'"),
    ("endmodule\n", SECOND_MODULE, "line 28: a second module"),
    ("    .B(e),", "    .B(f),", "line 24: net f is not declared"),
    ("endmodule\n", "  assign n1 = b;\nendmodule\n",
     "line 11: net n1 is driven twice, by g1/Y and by the assign on line 27"),
    ("endmodule\n", "  assign y = {b, c};\nendmodule\n", "line 27: assign of 2 bits to 1 bits"),
    ("    .B(b),", "    .B(n2),", "line 11: combinational loop through g1, g2"),
    ("  xor2 g3", "  xor3 g3", "line 22: cell xor3 of g3 is not in the library"),
    ("    .S(d),", "    .T(d),", "line 16: cell mux2 has no pin T"),
    ("    .S(d),\n", "", "line 16: input pin S of g2 is not connected"),
    ("  input e;\n", "  input e;\n  input e;\n", "line 8: e is declared twice"),
])
def test_garbled_netlist_raises_with_its_line(cells, old, new, message):
    text = THREE_GATES_TEXT.replace(old, new, 1)
    assert text != THREE_GATES_TEXT
    with pytest.raises(NetlistError, match=re.escape(message)):
        netlist = read_netlist(text)
        simulate(netlist, cells, {bit: np.zeros(1) for bit in netlist.inputs})


def test_output_without_a_function_raises(cells):
    text = THREE_GATES_TEXT.replace("  xor2 g3 (\n    .A(n2),\n    .B(e),", "  holder g3 (\n    .A(n2),")
    with pytest.raises(NetlistError, match="line 22: output pin Y of cell holder has no function"):
        sensitise(read_netlist(text), cells, THREE_GATES_RISE)


@pytest.mark.parametrize("text", ["", "// nothing here\n", "module m(a);\n  input a;\n"])
def test_missing_netlist_raises(text):
    with pytest.raises(NetlistError):
        read_netlist(text)


# PATH CHECKS

def replaced(index: int, point: tuple[str, str]) -> list[tuple[str, str]]:
    path = list(THREE_GATES_RISE)
    path[index] = point
    return path


@pytest.mark.parametrize("path, message", [
    (replaced(3, ("g9/A0", "fall")), r"point 4 \(g9/A0, fall\): instance g9 is not in the netlist"),
    (THREE_GATES_RISE[:3] + THREE_GATES_RISE[5:], r"point 4 \(g3/A, fall\): its net n2 is not the net n1 of point 3"),
    (replaced(2, ("g1/Y", "rise")), r"point 4 \(g2/A0, fall\): point 3 gives its net the edge rise"),
    (replaced(0, ("n1", "rise")), r"point 1 \(n1, rise\): n1 is not an input port"),
    (replaced(7, ("n2", "rise")), r"point 8 \(n2, rise\): n2 is not an output port"),
    (replaced(5, ("g3/A", "low")), r"point 6 \(g3/A, low\): the edge must be rise or fall"),
    (replaced(4, ("g1/Y", "fall")), r"point 5 \(g1/Y, fall\): expected an output pin of g2"),
    (replaced(3, ("g2/S", "fall")), r"point 4 \(g2/S, fall\): its net d is not the net n1 of point 3"),
    (THREE_GATES_RISE[:-2] + [("y", "rise")], r"point 7 \(y, rise\): expected an output pin of g3"),
    ([("a", "rise")], "a path needs a start port and an end port"),
])
def test_bad_path_names_its_first_bad_point(cells, path, message):
    with pytest.raises(SensitisationError, match=message):
        sensitise(case("three_gates"), cells, path)


# MAPPED ADDER

def mapped_adder(folder: Path, build: Path) -> tuple:
    fresh = build / "lib" / "tt" / f"{FRESH}.lib"
    aged = build / "lib" / AGED_CORNER / f"{FRESH}_10y_p058_k30.lib"
    for path in (fresh, aged):
        assert path.is_file(), f"{path} is missing; run make sample first"
    library = read_functions(fresh.read_text())
    dont_use = sorted(set(library.functions) - set(read_functions(aged.read_text()).functions))
    script = "\n".join([
        f"read_verilog {ADDER}",
        "synth -top adder -flatten",
        f"abc -liberty {fresh} " + " ".join(f"-dont_use {cell}" for cell in dont_use),
        "opt_clean -purge",
        "rename -enumerate",
        f"write_verilog -noattr -noexpr {folder / 'adder_mapped.v'}",
    ])
    (folder / "map.ys").write_text(script + "\n")
    done = run_yosys(["-q", "-s", "map.ys"], folder)
    assert done.returncode == 0, f"yosys exited {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return read_netlist((folder / "adder_mapped.v").read_text()), library


def sense(library, cell: str, pin: str) -> str:
    output, = library.outputs[cell]
    others = [other for other in library.inputs[cell] if other != pin]
    rows = np.array(list(itertools.product([False, True], repeat=len(others))), dtype=bool)
    values = {other: rows[:, column] for column, other in enumerate(others)}
    low = library.functions[cell][output]({**values, pin: np.zeros(len(rows), dtype=bool)})
    high = library.functions[cell][output]({**values, pin: np.ones(len(rows), dtype=bool)})
    if np.all(high >= low):
        return "positive"
    assert np.all(high <= low), f"{cell} is not unate in {pin}"
    return "negative"


# Every structural path from start to end, each pin's edge following the arc's
# sense from the library function
def structural_paths(netlist, library, start: str, end: str, edge: str) -> list:
    flipped = {"rise": "fall", "fall": "rise"}
    found = []

    def walk(net, edge, points):
        if netlist.net(end) == net:
            found.append(points + [(end, edge)])
        for instance in netlist.instances.values():
            for pin in library.inputs[instance.cell]:
                if netlist.net(instance.pins[pin]) != net:
                    continue
                output, = library.outputs[instance.cell]
                out_edge = edge if sense(library, instance.cell, pin) == "positive" else flipped[edge]
                walk(netlist.net(instance.pins[output]), out_edge,
                     points + [(f"{instance.name}/{pin}", edge), (f"{instance.name}/{output}", out_edge)])

    walk(start, edge, [(start, edge)])
    return found


# The carry out of stage i follows its carry in exactly when that stage
# propagates, a[i] != b[i]; with a[i] = b[i] the stage generates or kills and
# its carry out holds. A rising carry_in therefore reaches carry_out only if
# every one of the eight stages propagates: 2^8 = 256 of the 65,536 side vectors.
@pytest.mark.built
def test_adder_carry_path_is_sensitised_exactly_when_every_stage_propagates(tmp_path):
    assert ADDER.is_file(), f"{ADDER} is missing"
    build = Path(os.environ.get("STAVE_BUILD", PROJECT / "build"))
    netlist, library = mapped_adder(tmp_path, build)

    # the mapped netlist adds
    index = np.arange(1 << 17)
    values = {bit: (index >> column) & 1 for column, bit in enumerate(netlist.inputs)}
    nets = simulate(netlist, library, values)
    a = sum(values[f"a[{bit}]"] << bit for bit in range(8))
    b = sum(values[f"b[{bit}]"] << bit for bit in range(8))
    total = sum(nets[netlist.net(f"sum[{bit}]")].astype(int) << bit for bit in range(8))
    total += nets[netlist.net("carry_out")].astype(int) << 8
    assert np.array_equal(total, a + b + values["carry_in"])

    # the carry chain
    paths = structural_paths(netlist, library, "carry_in", "carry_out", "rise")
    longest = max(len(path) for path in paths)
    chain = [path for path in paths if len(path) == longest]
    assert len(chain) == 1, f"{len(chain)} structural paths of {longest} points from carry_in to carry_out"
    result = sensitise(netlist, library, chain[0], keep=1 << 16)

    expected = {tuple(a_bits) + tuple(1 - bit for bit in a_bits) + (0,)
                for a_bits in itertools.product([0, 1], repeat=8)}
    order = [f"a[{bit}]" for bit in range(8)] + [f"b[{bit}]" for bit in range(8)] + ["carry_in"]
    assert {tuple(vector[bit] for bit in order) for vector in result.vectors} == expected
    assert (result.tried, result.found, result.exhaustive) == (65536, 256, True)
    assert chain[0][-1] == ("carry_out", "rise")
