import os
from pathlib import Path

import pytest

import stave.kit
from receiver import (RECEIVERS, Point, ReceiverError, capacitance_point, measured_capacitance,
                      receiver_subcircuit, run_points)
from stave.capacitance import KIT_BOUND, CapacitanceError, Row, compare, format_rows, main, read_pins, worst

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "capacitance"
FEMTO = 1e-15

# The aged library value and the receiver deck take the same definition, so they
# should agree far closer than the kit does. The bound is 1%, under half the smallest
# fresh rise-to-fall gap of the two pins (2.20% for buf_8 A and 2.41% for inv_1 A in
# the sample build of bfc9474), so a swapped rise and fall misses even where the two
# simulations differ by the whole bound the other way.
AGED_BOUND = 0.01


def pins(**values) -> dict:
    return {tuple(key.split("__")): {"rise": rise * FEMTO, "fall": fall * FEMTO}
            for key, (rise, fall) in values.items()}


# BOUNDS

@pytest.mark.parametrize("bound, ours, passed", [
    (KIT_BOUND, 1.0999, True), (KIT_BOUND, 1.1001, False), (KIT_BOUND, 0.9001, True), (KIT_BOUND, 0.8999, False),
    (AGED_BOUND, 1.0099, True), (AGED_BOUND, 1.0101, False), (AGED_BOUND, 0.9901, True), (AGED_BOUND, 0.9899, False),
])
def test_bound_at_its_limits(bound, ours, passed):
    [rise, fall] = compare(pins(cell__A=(ours, 1.0)), pins(cell__A=(1.0, 1.0)), bound, "kit")
    assert rise.passed is passed
    assert fall.passed


def test_kit_bound_catches_a_factor_of_two_and_the_whole_swing():
    # inv_1 A over the whole input swing measured 3.75 fF against 2.88 fF in its window
    rows = compare(pins(cell__A=(2.0, 3.75)), pins(cell__A=(1.0, 2.88)), KIT_BOUND, "kit")
    assert [row.passed for row in rows] == [False, False]


def test_each_edge_is_judged_against_its_own_edge():
    [rise, fall] = compare(pins(cell__A=(3.1, 2.9)), pins(cell__A=(2.9, 3.1)), AGED_BOUND, "receiver deck")
    assert (rise.error, fall.error) == pytest.approx((3.1 / 2.9 - 1, 2.9 / 3.1 - 1))
    assert not rise.passed and not fall.passed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_is_the_largest_error_in_any_order(order):
    rows = [Row("a", "A", "rise", 1.03, 1.0, 0.1), Row("b", "B", "fall", 0.93, 1.0, 0.1),
            Row("c", "C", "rise", 1.05, 1.0, 0.1)]
    assert worst([rows[k] for k in order]) is rows[1]
    with pytest.raises(CapacitanceError, match="no pin"):
        worst([])


# READING

def test_library_pins_read_in_farads():
    found = read_pins(CASES / "library_tt.lib", ["sg13g2_inv_1", "sg13g2_nand2_2"], "library")
    assert list(found) == [("sg13g2_inv_1", "A"), ("sg13g2_nand2_2", "A"), ("sg13g2_nand2_2", "B")]
    assert found[("sg13g2_nand2_2", "B")] == pytest.approx({"rise": 6.0 * FEMTO, "fall": 5.7 * FEMTO})


def test_table_against_hand_calculation():
    rows = compare(read_pins(CASES / "library_tt.lib", ["sg13g2_inv_1", "sg13g2_nand2_2"], "library"),
                   read_pins(CASES / "kit_tt.lib", ["sg13g2_inv_1", "sg13g2_nand2_2"], "kit Liberty"),
                   KIT_BOUND, "kit")
    # 3.2 / 3.1, 3.0 / 2.9, 5.9 / 6.2, 5.7 / 5.8, 6.0 / 6.3 and 5.7 / 5.7
    assert [round(100 * row.error, 2) for row in rows] == [3.23, 3.45, -4.84, -1.72, -4.76, 0.0]
    lines = format_rows(rows, "kit").splitlines()
    assert lines[1].split() == ["sg13g2_inv_1", "A", "rise", "3.2000", "3.1000", "+3.226%", "10.0%", "pass"]
    assert lines[-1] == "worst: sg13g2_nand2_2 A rise_capacitance -4.839% against 10%"


def test_missing_library_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="missing library .*nothing.lib"):
        read_pins(tmp_path / "nothing.lib", ["sg13g2_inv_1"], "library")


def test_missing_cell_fails():
    with pytest.raises(CapacitanceError, match="holds no cell sg13g2_buf_8"):
        read_pins(CASES / "library_tt.lib", ["sg13g2_inv_1", "sg13g2_buf_8"], "library")


def test_missing_pin_fails_either_way(tmp_path):
    text = (CASES / "library_tt.lib").read_text()
    start = text.index("    pin (B) {")
    path = tmp_path / "no_b.lib"
    path.write_text(text[:start] + text[text.index("    pin (Y)", start):])
    ours = read_pins(path, ["sg13g2_nand2_2"], "library")
    kit = read_pins(CASES / "kit_tt.lib", ["sg13g2_nand2_2"], "kit Liberty")
    with pytest.raises(CapacitanceError, match="our library has no input pin sg13g2_nand2_2 B"):
        compare(ours, kit, KIT_BOUND, "kit")
    with pytest.raises(CapacitanceError, match="the kit has no input pin sg13g2_nand2_2 B"):
        compare(kit, ours, KIT_BOUND, "kit")


@pytest.mark.parametrize("old, new, message", [
    ("rise_capacitance : 0.0032;", "rise_capacitance : 0.0032x;", "rise_capacitance '0.0032x' is not a number"),
    ("fall_capacitance : 0.003;", "fall_capacitance : -0.003;", "fall_capacitance -0.003 is not a positive"),
    ("rise_capacitance : 0.0032;", "", "sg13g2_inv_1 pin A has no rise_capacitance"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pv);", "unit"),
    ("cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1) {{", "does not parse"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    text = (CASES / "library_tt.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CapacitanceError, match=message):
        read_pins(path, ["sg13g2_inv_1"], "library")


# COMMAND LINE

def case_build(tmp_path, text: str) -> Path:
    library = tmp_path / "build" / "lib" / "tt" / "stave_sg13g2_tt_1p20V_25C.lib"
    library.parent.mkdir(parents=True)
    library.write_text(text)
    return tmp_path / "build"


def run_main(build: Path, pending: str = "") -> int:
    listing = build.parent / "pending"
    listing.write_text(pending)
    return main(["--build", str(build), "--cells", str(CASES / "cells.txt"),
                 "--kit-liberty", str(CASES / "kit_tt.lib"), "--pending", str(listing)])


def test_command_passes_inside_the_bound(tmp_path, capsys):
    assert run_main(case_build(tmp_path, (CASES / "library_tt.lib").read_text())) == 0
    out = capsys.readouterr().out
    assert len([line for line in out.splitlines() if line.endswith("pass")]) == 6


# 6.3 fF against the kit's 5.7 fF is 10.53% above it, just past the bound
def test_command_fails_on_a_pin_past_the_bound(tmp_path, capsys):
    text = (CASES / "library_tt.lib").read_text()
    text = text.replace("rise_capacitance : 0.006;\n      fall_capacitance : 0.0057;",
                        "rise_capacitance : 0.006;\n      fall_capacitance : 0.0063;")
    assert run_main(case_build(tmp_path, text)) == 1
    captured = capsys.readouterr()
    assert "sg13g2_nand2_2   B    fall    6.3000     5.7000  +10.526%  10.0%  MISS" in captured.out
    assert "1 of 6 pin edges lie outside 10% of the kit with no row" in captured.err
    assert "project:capacitance:tt/sg13g2_nand2_2/B/fall  ours 6.3000 fF" in captured.err


# PENDING ROWS

PAST_BOUND = ("rise_capacitance : 0.006;\n      fall_capacitance : 0.0057;",
              "rise_capacitance : 0.006;\n      fall_capacitance : 0.0063;")
ROW = "project:capacitance:tt/sg13g2_nand2_2/B/fall  6.3 fF against 5.7 fF, +10.53%\n"


def test_listed_miss_passes_and_is_printed(tmp_path, capsys):
    text = (CASES / "library_tt.lib").read_text().replace(*PAST_BOUND)
    assert run_main(case_build(tmp_path, text), ROW) == 0
    assert "listed miss project:capacitance:tt/sg13g2_nand2_2/B/fall, +10.526%" in capsys.readouterr().out


def test_row_of_a_pin_inside_the_bound_fails(tmp_path, capsys):
    assert run_main(case_build(tmp_path, (CASES / "library_tt.lib").read_text()), ROW) == 1
    assert "tt/sg13g2_nand2_2/B/fall is inside the bound now" in capsys.readouterr().err


def test_row_of_an_unknown_pin_fails(tmp_path, capsys):
    text = (CASES / "library_tt.lib").read_text().replace(*PAST_BOUND)
    rows = ROW + "project:capacitance:tt/sg13g2_nand2_2/C/fall  no such pin\n"
    assert run_main(case_build(tmp_path, text), rows) == 1
    assert "sg13g2_nand2_2/C/fall names no input pin edge" in capsys.readouterr().err


def test_row_of_another_corner_or_cell_is_left_alone(tmp_path):
    rows = ("project:capacitance:ss/sg13g2_nand2_2/B/fall  another corner\n"
            "project:capacitance:tt/sg13g2_a221oi_1/A1/rise  a cell outside this sample\n")
    assert run_main(case_build(tmp_path, (CASES / "library_tt.lib").read_text()), rows) == 0


@pytest.mark.parametrize("rows, message", [
    (ROW + ROW, "repeats line 1"),
    ("project:capacitance:tt/sg13g2_nand2_2/B/fall\n", "gives no figures"),
])
def test_garbled_pending_rows_fail(tmp_path, capsys, rows, message):
    text = (CASES / "library_tt.lib").read_text().replace(*PAST_BOUND)
    assert run_main(case_build(tmp_path, text), rows) == 1
    assert message in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, capsys):
    build = case_build(tmp_path, (CASES / "library_tt.lib").read_text())
    assert main(["--build", str(build), "--cells", str(CASES / "cells.txt"), "--kit-liberty",
                 str(CASES / "kit_tt.lib"), "--pending", str(tmp_path / "none")]) == 1
    assert "missing pending list" in capsys.readouterr().err


def test_command_fails_without_its_library(tmp_path, capsys):
    assert run_main(tmp_path / "build") == 1
    assert "stave.capacitance: error: missing library" in capsys.readouterr().err


# RECEIVER DECK

LOG = """charge_start        =  1.084395e-10
charge_stop         =  1.270395e-10
charge              =  {charge} from=  1.08439e-10 to=  1.27040e-10
"""


def test_receiver_capacitance_by_hand():
    # 2.16 fC over 0.6 * 1.2 V is 3 fF, drawn out of A's source on a rising edge
    assert measured_capacitance(LOG.format(charge="-2.16e-15"), "rise") == pytest.approx(3.0 * FEMTO)
    assert measured_capacitance(LOG.format(charge="2.16e-15"), "fall") == pytest.approx(3.0 * FEMTO)


@pytest.mark.parametrize("log, message", [
    (LOG.format(charge="2.16e-15"), "wrong sign"),
    (LOG.format(charge="-2.1x6e-15"), "is not a number"),
    (LOG.format(charge="-2.16e-15").splitlines()[0], "no .meas result for charge_stop, charge"),
    (LOG.format(charge="-2.16e-15") + "Error: measure charge_stop: out of interval\n", "ngspice reports"),
    (LOG.format(charge="-2.16e-15").replace("1.270395e-10", "1.0e-10"), "before its first"),
])
def test_garbled_receiver_log_fails(log, message):
    with pytest.raises(ReceiverError, match=message):
        measured_capacitance(log, "rise")


def test_receiver_subcircuits_bring_out_each_pmos_gate(kit):
    inv = receiver_subcircuit(RECEIVERS["sg13g2_inv_1"], stave.kit.subcircuit(kit, "sg13g2_inv_1"))
    assert inv.splitlines()[0] == ".subckt receiver_inv_1 Y A VDD VSS G_XP0"
    buf = receiver_subcircuit(RECEIVERS["sg13g2_buf_8"], stave.kit.subcircuit(kit, "sg13g2_buf_8"))
    assert buf.splitlines()[0] == ".subckt receiver_buf_8 X A VDD VSS net1 G_XP0 G_XP1"
    assert [line.split()[2] for line in buf.splitlines() if "sg13_lv_pmos" in line] == ["G_XP1", "G_XP0"]


def test_receiver_refuses_a_pmos_on_another_gate(kit):
    text = stave.kit.subcircuit(kit, "sg13g2_buf_8").replace("XP1 X net1", "XP1 X A")
    with pytest.raises(ReceiverError, match="XP1 gate is on A, expected net1"):
        receiver_subcircuit(RECEIVERS["sg13g2_buf_8"], text)


# AGED PINS AGAINST THE RECEIVER DECK

YEARS = 10
PROBABILITY = 0.58
K_MV = 30.0
EXPONENT = 1 / 6

# XP0 of inv_1 and of buf_8 has its source at VDD and its gate on A, so it is
# stressed while A = 0, with probability 1 - 0.58 = 0.42. XP1 of buf_8 has its
# source at VDD and its gate on net1, which XP0 and XN0 drive to the inverse of A,
# so it is stressed while A = 1, with probability 0.58.
STRESS = {"sg13g2_inv_1": {"XP0": 1 - PROBABILITY},
          "sg13g2_buf_8": {"XP0": 1 - PROBABILITY, "XP1": PROBABILITY}}

# The aged library reads A between its uniform runs at these shifts
BRACKET_MV = (35.0, 50.0)

AGED_CORNER = "tt_10y_p058_k30"
AGED_LIBRARY = "stave_sg13g2_tt_1p20V_25C_10y_p058_k30"


def shift_mv(stress: float) -> float:
    return K_MV * (stress * YEARS) ** EXPONENT


@pytest.mark.built
@pytest.mark.ngspice
def test_aged_capacitance_matches_a_receiver_deck(kit, tmp_path):
    assert shift_mv(0.42) == pytest.approx(38.106, abs=5e-4)
    assert shift_mv(0.58) == pytest.approx(40.212, abs=5e-4)

    build = Path(os.environ.get("STAVE_BUILD", PROJECT / "build"))
    library = build / "lib" / AGED_CORNER / f"{AGED_LIBRARY}.lib"
    cells = list(STRESS)
    ours = read_pins(library, cells, "aged library")
    assert list(ours) == [(cell, "A") for cell in cells]

    # Own shifts, then every pMOS alike at the two bracketing runs
    points = []
    for cell, stress in STRESS.items():
        slew, load = capacitance_point(library, cell, "A")
        sets = [{device: shift_mv(share) * 1e-3 for device, share in stress.items()}]
        sets += [{device: millivolts * 1e-3 for device in stress} for millivolts in BRACKET_MV]
        points += [Point(cell, edge, slew, load, tuple(shifts.items())) for shifts in sets for edge in ("rise", "fall")]
    values = iter(run_points(kit, tmp_path, points))
    measured = {cell: {label: {edge: next(values) for edge in ("rise", "fall")} for label in ("own", *BRACKET_MV)}
                for cell in STRESS}

    deck = {(cell, "A"): measured[cell]["own"] for cell in cells}
    rows = compare(ours, deck, AGED_BOUND, "receiver deck")
    table = format_rows(rows, "deck")

    # The library's reading between the uniform runs at the shift of XP0, the pMOS
    # that A gates, taken again on the deck
    low, high = BRACKET_MV
    lines = [f"{'cell':<16} {'edge':<5} {'35 mV fF':>9} {'50 mV fF':>9} {'between fF':>11} {'own fF':>8} "
             f"{'difference':>10}"]
    for cell in cells:
        weight = (shift_mv(STRESS[cell]["XP0"]) - low) / (high - low)
        for edge in ("rise", "fall"):
            runs = measured[cell]
            between = runs[low][edge] + weight * (runs[high][edge] - runs[low][edge])
            lines.append(f"{cell:<16} {edge:<5} {runs[low][edge] / FEMTO:9.4f} {runs[high][edge] / FEMTO:9.4f} "
                         f"{between / FEMTO:11.4f} {runs['own'][edge] / FEMTO:8.4f} "
                         f"{100 * (between / runs['own'][edge] - 1):+9.3f}%")
    print(f"\nAged pin capacitance of {library} against the receiver deck at its own shifts\n{table}\n"
          "Receiver deck with every pMOS at the bracketing uniform shifts, read between them as the library does\n"
          + "\n".join(lines))

    assert all(row.passed for row in rows), f"aged capacitance: pin outside the bound\n{table}"
    swapped = compare({key: {"rise": value["fall"], "fall": value["rise"]} for key, value in ours.items()},
                      deck, AGED_BOUND, "receiver deck")
    assert not any(row.passed for row in swapped), f"aged capacitance: the bound would not catch a swap\n{table}"
