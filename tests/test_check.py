import json
import os
import re

import numpy as np
import pytest

from stave import kit as kitmod
from stave.characterize import TABLES
from stave.check import (OFF_GRID_MV, SETS, UNSEEN_MV, WORST_COUNT, CellInputs, CheckError, Judged, Point, Run,
                         cell_summary, compare, histogram, interpolated, judge, judged_groups, load_inputs,
                         middle_interval, off_grid_axis, off_grid_points, read_library_tables, shift_bound,
                         total_bound, verdict, worst)
from stave.files import write_atomic
from stave.kit_liberty import kit_liberty_path, read_kit_liberty
from stave.liberty import cell_fragment, library_header
from stave.sim import library_name
from test_liberty import inv_record, nand_record

INVERTER = "sg13g2_inv_1"
NAND = "sg13g2_nand2_2"
FRESH = library_name(kitmod.corner("tt"))
AGED = "tt_10y_p058_k30"
AGED_LIBRARY = f"{FRESH}_10y_p058_k30"
COMMAND = "stave check"


def point(simulated_ps, predicted_ps, kind="total", cell=INVERTER, judged="unseen", shift="10 mV",
          table="cell_rise", slew=1e-10, load=1e-14):
    return Point(cell, judged, kind, "Y_A", table, slew, load, shift, simulated_ps * 1e-12, predicted_ps * 1e-12)


@pytest.fixture(scope="module")
def liberty(kit):
    return read_kit_liberty(kit_liberty_path(kit.root, "tt"))


# BOUNDS

@pytest.mark.parametrize("bound, simulated, expected", [
    (total_bound, 150e-12, 7.5e-12),
    (total_bound, -150e-12, 7.5e-12),
    (total_bound, 20e-12, 2e-12),
    (total_bound, -20e-12, 2e-12),
    (total_bound, 0.0, 2e-12),
    (shift_bound, 15e-12, 1.5e-12),
    (shift_bound, -15e-12, 1.5e-12),
    (shift_bound, 2e-12, 0.5e-12),
    (shift_bound, -2e-12, 0.5e-12),
    (shift_bound, 0.0, 0.5e-12),
])
def test_bound_by_hand(bound, simulated, expected):
    assert bound(simulated) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("bound, simulated, expected", [
    # 5% of 40 ps is 2 ps
    (total_bound, 39e-12, 2e-12),
    (total_bound, 40e-12, 2e-12),
    (total_bound, 41e-12, 2.05e-12),
    (total_bound, -41e-12, 2.05e-12),
    # 10% of 5 ps is 0.5 ps
    (shift_bound, 4.9e-12, 0.5e-12),
    (shift_bound, 5e-12, 0.5e-12),
    (shift_bound, 5.1e-12, 0.51e-12),
    (shift_bound, -5.1e-12, 0.51e-12),
])
def test_share_meets_floor_at_the_crossover(bound, simulated, expected):
    assert bound(simulated) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind, simulated, predicted, passed", [
    # total share, 7.5 ps
    ("total", 150.0, 157.49, True),
    ("total", 150.0, 157.51, False),
    ("total", 150.0, 142.51, True),
    ("total", 150.0, 142.49, False),
    # total floor, 2 ps
    ("total", 20.0, 21.99, True),
    ("total", 20.0, 22.01, False),
    ("total", 20.0, 18.01, True),
    ("total", 20.0, 17.99, False),
    # shift share, 1.5 ps
    ("shift", 15.0, 16.49, True),
    ("shift", 15.0, 16.51, False),
    ("shift", 15.0, 13.51, True),
    ("shift", 15.0, 13.49, False),
    # shift floor, 0.5 ps
    ("shift", 2.0, 2.49, True),
    ("shift", 2.0, 2.51, False),
    ("shift", 2.0, 1.51, True),
    ("shift", 2.0, 1.49, False),
    # negative simulated values
    ("total", -150.0, -157.49, True),
    ("total", -150.0, -157.51, False),
    ("total", -20.0, -21.99, True),
    ("total", -20.0, -22.01, False),
    ("shift", -15.0, -13.51, True),
    ("shift", -15.0, -13.49, False),
    ("shift", -2.0, -2.49, True),
    ("shift", -2.0, -2.51, False),
])
def test_point_just_inside_and_just_past_its_bound(kind, simulated, predicted, passed):
    assert point(simulated, predicted, kind).passed is passed


@pytest.mark.parametrize("kind", ["total", "shift"])
@pytest.mark.parametrize("simulated", [0.0, 150e-12, -150e-12])
@pytest.mark.parametrize("sign", [1, -1])
def test_point_at_exactly_its_bound(kind, simulated, sign):
    bound = total_bound(simulated) if kind == "total" else shift_bound(simulated)
    at = Point(INVERTER, "unseen", kind, "Y_A", "cell_rise", 1e-10, 1e-14, "10 mV", simulated,
               simulated + sign * bound)
    past = Point(INVERTER, "unseen", kind, "Y_A", "cell_rise", 1e-10, 1e-14, "10 mV", simulated,
                 simulated + sign * bound * (1 + 1e-9))

    # 150 ps is one of the values whose sum with its bound subtracts back to the bound exactly
    assert abs(at.error) == at.bound
    assert at.passed
    assert not past.passed


def test_point_figures_by_hand():
    found = Point(INVERTER, "unseen", "total", "Y_A", "cell_fall", 4e-10, 1e-15, "27 mV", 50e-12, 53e-12)
    figures = found.as_dict()

    # 53 - 50 = +3 ps against max(5% of 50, 2) = 2.5 ps
    assert figures["error_ps"] == pytest.approx(3.0, abs=1e-9)
    assert figures["bound_ps"] == pytest.approx(2.5, abs=1e-9)
    assert figures["slew_ns"] == pytest.approx(0.4, rel=1e-12, abs=0)
    assert figures["load_pf"] == pytest.approx(0.001, rel=1e-12, abs=0)
    assert figures["passed"] is False
    assert found.ratio == pytest.approx(1.2, rel=1e-9, abs=0)
    assert found.where() == "Y_A cell_fall, 0.4 ns, 0.001 pF, 27 mV"


# WORST POINTS

def test_worst_by_share_of_the_bound_in_either_order():
    # 4.5 ps is 0.6 of a 7.5 ps bound, 1.6 ps is 0.8 of a 2 ps bound
    larger_in_ps = point(150.0, 154.5)
    larger_share = point(20.0, 21.6)

    assert worst([larger_in_ps, larger_share]) == [larger_share, larger_in_ps]
    assert worst([larger_share, larger_in_ps]) == [larger_share, larger_in_ps]


def test_worst_of_unequal_errors_in_either_order():
    small = point(20.0, 20.5)
    large = point(20.0, 18.8)

    assert worst([small, large]) == [large, small]
    assert worst([large, small]) == [large, small]


def test_worst_across_kinds_in_either_order():
    # 0.45 ps is 0.9 of a 0.5 ps shift bound, 1.6 ps is 0.8 of a 2 ps total bound
    shift = point(2.0, 2.45, kind="shift")
    total = point(20.0, 21.6)

    assert worst([total, shift]) == [shift, total]
    assert worst([shift, total]) == [shift, total]


def test_worst_count():
    points = [point(20.0, 20.0 + 0.1 * k) for k in range(12)]

    assert WORST_COUNT == 10
    assert worst(points) == points[:1:-1]
    assert worst(points, 3) == points[:8:-1]
    assert worst(points, 1) == [points[-1]]
    assert worst(points, 20) == points[::-1]
    assert worst([], 3) == []


def test_summary_names_the_worst_miss_in_either_order():
    passing = point(20.0, 21.0)
    # 3 ps is 1.5 of a 2 ps bound, 10 ps is 1.33 of a 7.5 ps bound
    worse = point(20.0, 23.0, table="cell_fall", slew=2.5e-10, load=3e-14, shift="27 mV")
    larger_in_ps = point(150.0, 160.0)
    expected = ("2 of 3 points miss; worst total error +3.00 ps against a 2.00 ps bound "
                "(Y_A cell_fall, 0.25 ns, 0.03 pF, 27 mV)")

    assert cell_summary([passing, worse, larger_in_ps]) == expected
    assert cell_summary([larger_in_ps, worse, passing]) == expected


def test_summary_of_a_passing_cell_names_the_worst_of_each_kind():
    points = [point(20.0, 21.0), point(20.0, 18.5), point(2.0, 2.1, kind="shift"), point(2.0, 1.6, kind="shift")]
    expected = ("worst total error -1.50 ps against a 2.00 ps bound, "
                "worst shift error -0.40 ps against a 0.50 ps bound")

    assert cell_summary(points) == expected
    assert cell_summary(points[::-1]) == expected


def test_summary_of_no_point_and_of_a_missing_cell():
    assert cell_summary([]) == "no point judged"
    assert cell_summary([point(20.0, 30.0)], "no aged fragment: stave age left the cell out") == \
        "no aged fragment: stave age left the cell out"


# COMPARE

SLEWS = [1e-10, 4e-10]
LOADS = [1e-15, 1e-14, 1e-13]
SIMULATED_PS = [[30.0, 40.0, 70.0], [50.0, 60.0, 90.0]]
PREDICTED_PS = [[31.0, 41.0, 72.0], [53.0, 59.0, 91.0]]
FRESH_SIMULATED_PS = [[25.0, 35.0, 64.0], [44.0, 54.0, 85.0]]
FRESH_PREDICTED_PS = [[26.0, 35.0, 65.0], [45.0, 55.0, 85.0]]


def seconds(table):
    return np.asarray(table) * 1e-12


def test_compare_total_and_shift_by_hand():
    points = compare(NAND, AGED, "Y_A_B1", "cell_rise", SLEWS, LOADS, AGED, seconds(SIMULATED_PS),
                     seconds(PREDICTED_PS), seconds(FRESH_SIMULATED_PS), seconds(FRESH_PREDICTED_PS))
    assert [found.kind for found in points] == ["total"] * 6 + ["shift"] * 6
    total, shift = (next(found for found in points if found.kind == kind and found.slew == 4e-10
                         and found.load == 1e-15) for kind in ("total", "shift"))

    # total at 0.4 ns, 0.001 pF: 53 - 50 = +3 ps against max(2.5, 2) = 2.5 ps
    assert total.simulated == pytest.approx(50e-12, rel=1e-12, abs=0)
    assert total.error == pytest.approx(3e-12, abs=1e-18)
    assert total.bound == pytest.approx(2.5e-12, rel=1e-12, abs=0)
    assert not total.passed

    # shift: simulated 50 - 44 = 6 ps, predicted 53 - 45 = 8 ps, error +2 ps against max(0.6, 0.5) = 0.6 ps
    assert shift.simulated == pytest.approx(6e-12, abs=1e-18)
    assert shift.predicted == pytest.approx(8e-12, abs=1e-18)
    assert shift.error == pytest.approx(2e-12, abs=1e-18)
    assert shift.bound == pytest.approx(0.6e-12, rel=1e-9, abs=0)
    assert not shift.passed

    # 0.1 ns, 0.1 pF: 72 - 70 = +2 ps against 3.5 ps, shift (72 - 65) - (70 - 64) = +1 ps against 0.6 ps
    corner = [found for found in points if found.slew == 1e-10 and found.load == 1e-13]
    assert [found.error for found in corner] == pytest.approx([2e-12, 1e-12], abs=1e-18)
    assert [found.passed for found in corner] == [True, False]
    assert all(found.cell == NAND and found.judged == AGED and found.arc == "Y_A_B1" for found in points)


def test_compare_without_fresh_tables_gives_totals_only():
    points = compare(INVERTER, "unseen", "Y_A", "cell_rise", SLEWS, LOADS, "10 mV", seconds(SIMULATED_PS),
                     seconds(PREDICTED_PS))
    assert [found.kind for found in points] == ["total"] * 6
    assert [(found.slew, found.load) for found in points] == [(s, c) for s in SLEWS for c in LOADS]


@pytest.mark.parametrize("simulated, predicted", [
    (np.asarray(SIMULATED_PS).T, PREDICTED_PS),
    (SIMULATED_PS, np.asarray(PREDICTED_PS).T),
    (SIMULATED_PS, [row[:2] for row in PREDICTED_PS]),
    (SIMULATED_PS[:1], PREDICTED_PS[:1]),
])
def test_compare_shape_mismatch_fails(simulated, predicted):
    with pytest.raises(CheckError, match="do not match 2 x 3 points"):
        compare(INVERTER, "unseen", "Y_A", "cell_rise", SLEWS, LOADS, "10 mV", seconds(simulated),
                seconds(predicted))


def test_compare_fresh_table_of_another_shape_fails():
    with pytest.raises(CheckError):
        compare(INVERTER, "unseen", "Y_A", "cell_rise", SLEWS, LOADS, "10 mV", seconds(SIMULATED_PS),
                seconds(PREDICTED_PS), seconds(FRESH_SIMULATED_PS[0]), seconds(FRESH_PREDICTED_PS))


# OFF-GRID POINTS

SQUARES_PF = [float(n * n) for n in range(1, 12)]


@pytest.mark.parametrize("count, middle, midpoints_pf", [
    # six intervals have two middles, the lower one is taken: sqrt(1 * 4), sqrt(9 * 16), sqrt(36 * 49)
    (7, 2, [2.0, 12.0, 42.0]),
    # sqrt(1 * 4), sqrt(16 * 25), sqrt(49 * 64)
    (8, 3, [2.0, 20.0, 56.0]),
    # sqrt(1 * 4), sqrt(25 * 36), sqrt(100 * 121)
    (11, 4, [2.0, 30.0, 110.0]),
    # one interval gives one point
    (2, 0, [2.0]),
    # sqrt(1 * 4), sqrt(4 * 9)
    (3, 0, [2.0, 6.0]),
])
def test_geometric_midpoints_by_hand(count, middle, midpoints_pf):
    axis = [value * 1e-12 for value in SQUARES_PF[:count]]
    assert middle_interval(axis) == middle
    assert off_grid_axis(axis) == pytest.approx([value * 1e-12 for value in midpoints_pf], rel=1e-12, abs=0)


@pytest.mark.parametrize("axis", [
    [1e-10, 3e-10, 2e-10],
    [1e-10, 2e-10, 2e-10],
    [4e-10, 2e-10, 1e-10],
    [0.0, 1e-10, 2e-10],
    [-1e-10, 1e-10, 2e-10],
    [1e-10],
    [],
])
def test_garbled_axis_fails(axis):
    with pytest.raises(CheckError, match="rise strictly"):
        off_grid_axis(axis)


def test_infinite_axis_fails():
    with pytest.raises(CheckError):
        off_grid_axis([1e-10, 2e-10, float("inf")])


def test_axis_holding_nan_fails():
    with pytest.raises(CheckError):
        off_grid_axis([1e-10, 2e-10, float("nan")])


# INTERPOLATION

INDEX_1 = [1e-9, 3e-9, 7e-9]
INDEX_2 = [2e-15, 6e-15, 10e-15]
# every cell and the whole table have four different corners
TABLE_PS = [
    [10.0, 14.0, 20.0],
    [13.0, 19.0, 28.0],
    [17.0, 25.0, 37.0],
]


def test_interpolated_off_the_grid_by_hand():
    found = interpolated(INDEX_1, INDEX_2, seconds(TABLE_PS), [2e-9, 6e-9], [3e-15, 9e-15])

    # 2 ns is dx = 0.5 in the first slew interval, 6 ns dx = 0.75 in the last
    # 3 fF is dy = 0.25 in the first load interval, 9 fF dy = 0.75 in the last
    # (2, 3): 0.5 * 0.75 * 10 + 0.5 * 0.75 * 13 + 0.5 * 0.25 * 19 + 0.5 * 0.25 * 14 = 12.75
    # (2, 9): 0.5 * 0.25 * 14 + 0.5 * 0.25 * 19 + 0.5 * 0.75 * 28 + 0.5 * 0.75 * 20 = 22.125
    # (6, 3): 0.25 * 0.75 * 13 + 0.75 * 0.75 * 17 + 0.75 * 0.25 * 25 + 0.25 * 0.25 * 19 = 17.875
    # (6, 9): 0.25 * 0.25 * 19 + 0.75 * 0.25 * 25 + 0.75 * 0.75 * 37 + 0.25 * 0.75 * 28 = 31.9375
    assert found.shape == (2, 2)
    assert found * 1e12 == pytest.approx(np.array([[12.75, 22.125], [17.875, 31.9375]]), abs=1e-9)


def test_interpolated_on_the_grid_gives_the_table():
    found = interpolated(INDEX_1, INDEX_2, seconds(TABLE_PS), INDEX_1, INDEX_2)
    assert found * 1e12 == pytest.approx(np.array(TABLE_PS), abs=1e-9)


@pytest.mark.parametrize("table", [
    [row[:2] for row in TABLE_PS],
    [[10.0, 14.0, 20.0], [13.0, float("nan"), 28.0], [17.0, 25.0, 37.0]],
])
def test_interpolated_garbled_table_fails(table):
    with pytest.raises(CheckError):
        interpolated(INDEX_1, INDEX_2, seconds(table), [2e-9], [3e-15])


# HISTOGRAM

LABELS = ["0.0-0.1", "0.1-0.2", "0.2-0.3", "0.3-0.4", "0.4-0.5", "0.5-0.6", "0.6-0.7", "0.7-0.8", "0.8-0.9",
          "0.9-1.0", "miss"]


def test_histogram_counts_by_hand():
    at_bound = Point(INVERTER, "unseen", "total", "Y_A", "cell_rise", 1e-10, 1e-14, "10 mV", 0.0, 2e-12)
    past_bound = Point(INVERTER, "unseen", "total", "Y_A", "cell_rise", 1e-10, 1e-14, "10 mV", 0.0,
                       2e-12 * (1 + 1e-9))
    points = [
        point(50.0, 50.0),
        point(20.0, 20.1),
        point(20.0, 19.5),
        point(20.0, 21.9),
        at_bound,
        past_bound,
        point(20.0, 23.0),
    ]

    # shares 0, 0.05, 0.25, 0.95, 1, just above 1 and 1.5
    lines = histogram(points)
    rows = [line.split() for line in lines]
    assert [row[0] for row in rows] == LABELS
    counts = dict((row[0], int(row[1])) for row in rows)
    assert counts == {**dict.fromkeys(LABELS, 0), "0.0-0.1": 2, "0.2-0.3": 1, "0.9-1.0": 2, "miss": 2}

    # bars scale to the fullest bin, 40 marks for two points
    bars = dict((row[0], row[2] if len(row) > 2 else "") for row in rows)
    assert bars["0.0-0.1"] == "#" * 40
    assert bars["0.2-0.3"] == "#" * 20
    assert bars["0.5-0.6"] == ""


def test_histogram_of_no_point():
    assert [int(line.split()[1]) for line in histogram([])] == [0] * len(LABELS)


# LIBERTY TABLES

def digit_tables(record):
    # nine significant digits, so that the six printed ones are what comes back
    tables = {}
    for number, arc in enumerate(record["arcs"]):
        grid = np.add.outer(3.21987654 * np.arange(len(arc["index_1"])), 1.23456789 * np.arange(len(arc["index_2"])))
        tables[arc["id"]] = {name: (12.3456789 + 100 * number + 20 * k + grid) * 1e-12
                             for k, name in enumerate(TABLES)}
    return tables


@pytest.fixture
def library(tmp_path, liberty):
    folder = tmp_path / "lib" / FRESH
    write_atomic(folder / "header.lib", library_header(liberty, FRESH))
    for record in (inv_record(), nand_record(liberty)):
        write_atomic(folder / "cells" / f"{record['cell']}.lib", cell_fragment(record, digit_tables(record), liberty))
    return folder


def test_tables_read_back_in_seconds(library, liberty):
    record = nand_record(liberty)
    written = digit_tables(record)

    read = read_library_tables(library / "header.lib", library / "cells" / f"{NAND}.lib")

    assert read.name == FRESH
    assert sorted(read.arcs) == [("Y", "A", "B"), ("Y", "B", "A")]

    # Six printed digits are off by at most half a unit of the sixth, 5e-6 of a value that starts with 1
    for arc in record["arcs"]:
        found = read.arcs[(arc["pin"], arc["related_pin"], arc["when"])]
        for name in TABLES:
            slews, loads, values = found[name]
            np.testing.assert_allclose(slews, arc["index_1"], rtol=5e-6, atol=0)
            np.testing.assert_allclose(loads, arc["index_2"], rtol=5e-6, atol=0)
            np.testing.assert_allclose(values, written[arc["id"]][name], rtol=5e-6, atol=0)

    # 12.3456789 ps is printed as 0.0123457 ns, 0.001 pF is 1 fF, the first kit slew is 18.6 ps
    slews, loads, values = read.arcs[("Y", "A", "B")]["cell_rise"]
    assert values[0, 0] == pytest.approx(1.23457e-11, rel=1e-12, abs=0)
    assert loads[0] == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert slews[0] == pytest.approx(1.86e-11, rel=1e-12, abs=0)


def test_single_input_cell_reads_with_an_empty_when(library):
    read = read_library_tables(library / "header.lib", library / "cells" / f"{INVERTER}.lib")
    assert list(read.arcs) == [("Y", "A", "")]
    assert read.arcs[("Y", "A", "")]["fall_transition"][2].shape == (3, 4)


def cut(text, other):
    return text[:len(text) // 2]


def without_fall_transition(text, other):
    return re.sub(r"\n *fall_transition \(.*?\n *\}", "", text, count=1, flags=re.S)


def two_cells(text, other):
    return text + other


def short_row(text, other):
    return re.sub(r'(values \( \\\n *)"[0-9.e+-]+, ', r'\1"', text, count=1)


def short_index(text, other):
    return re.sub(r'(index_1 \(")[0-9.e+-]+, ', r'\1', text, count=1)


GARBLED = {
    "cut in the middle": (cut, "does not parse as Liberty"),
    "no fall_transition": (without_fall_transition, r"\('Y', 'A', 'B'\) has no fall_transition"),
    "two cells": (two_cells, "holds 2 cell groups, not one"),
    "short index_1": (short_index, r"\('Y', 'A', 'B'\) cell_rise has \(7, 7\) values for 6 x 7 indices"),
    "short row": (short_row, r"\('Y', 'A', 'B'\) cell_rise is garbled"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_fragment_fails(case, library):
    change, message = GARBLED[case]
    fragment = library / "cells" / f"{NAND}.lib"
    text = fragment.read_text()
    changed = change(text, (library / "cells" / f"{INVERTER}.lib").read_text())
    assert changed != text
    fragment.write_text(changed)

    with pytest.raises(CheckError, match=message) as raised:
        read_library_tables(library / "header.lib", fragment)
    assert str(fragment) in str(raised.value)


@pytest.mark.parametrize("missing, message", [("cells/sg13g2_nand2_2.lib", "no cell fragment"),
                                              ("header.lib", "no library header")])
def test_missing_library_file_fails(library, missing, message):
    (library / missing).unlink()
    with pytest.raises(CheckError, match=message):
        read_library_tables(library / "header.lib", library / "cells" / f"{NAND}.lib")


# INPUTS

FIT_SHIFTS_MV = [0.0, 5.0, 20.0, 35.0, 50.0]


def json_record(record, pmos):
    for arc in record["arcs"]:
        arc["shifts"] = {shift: {name: np.asarray(table).tolist() for name, table in tables.items()}
                         for shift, tables in arc["shifts"].items()}
    return {**record, "pmos": pmos}


def literal_fit(record):
    arcs = []
    for arc in record["arcs"]:
        shape = (len(arc["index_1"]), len(arc["index_2"]))
        # Law points only; the knot values repeat d0, which the law does not read
        tables = {name: {"d0": arc["shifts"]["0"][name], "vt0": np.full(shape, 0.4).tolist(),
                         "alpha": np.full(shape, 1.3).tolist(), "kappa": np.full(shape, 0.1).tolist(),
                         "spline": np.zeros(shape, dtype=bool).tolist(), "knots_mv": FIT_SHIFTS_MV,
                         "knot_values": np.repeat(np.asarray(arc["shifts"]["0"][name], dtype=float)[..., None],
                                                  len(FIT_SHIFTS_MV), axis=2).tolist()}
                  for name in TABLES}
        arcs.append({"id": arc["id"], "index_1": arc["index_1"], "index_2": arc["index_2"], "tables": tables})
    return {"cell": record["cell"], "corner": record["corner"], "vdd": record["vdd"], "shifts_mv": FIT_SHIFTS_MV,
            "kappa_held": False, "arcs": arcs}


def write_json(path, content):
    write_atomic(path, content if isinstance(content, str) else json.dumps(content))


@pytest.fixture
def build(tmp_path, liberty):
    folder = tmp_path / "build"
    for record in (json_record(inv_record(), ["XP0"]), json_record(nand_record(liberty), ["XP0", "XP1"])):
        write_json(folder / "sim" / "tt" / f"{record['cell']}.json", record)
        write_json(folder / "fit" / "tt" / f"{record['cell']}.json", literal_fit(record))
    return folder


def summary(shifts_mv):
    return {"cell": INVERTER, "shifts_mv": shifts_mv}


def write_summary(build, content):
    write_json(build / "age" / AGED / f"{INVERTER}.json", content)


def read_inputs(build, cells=(INVERTER,), sets=SETS, unseen_mv=UNSEEN_MV):
    return load_inputs(build, "tt", list(cells), build / "fit", sets, unseen_mv, OFF_GRID_MV)


def test_inputs_load(build):
    write_summary(build, summary({"XP0": 38.1}))

    inputs = read_inputs(build)

    entry = inputs[INVERTER]
    assert entry.record["cell"] == INVERTER
    assert list(entry.arcs) == ["Y_A"]
    assert list(entry.fit["by_arc"]) == ["Y_A"]
    assert entry.aged == {AGED: {"XP0": 38.1}}


def stale_fit(build):
    path = build / "fit" / "tt" / f"{INVERTER}.json"
    fit = json.loads(path.read_text())
    fit["arcs"][0]["tables"]["cell_fall"]["d0"][1][2] *= 1.001
    write_json(path, fit)


def fit_before_the_spline(build):
    path = build / "fit" / "tt" / f"{INVERTER}.json"
    fit = json.loads(path.read_text())
    del fit["arcs"][0]["tables"]["rise_transition"]["knot_values"]
    write_json(path, fit)


def sim_record_without_fresh_tables(build):
    path = build / "sim" / "tt" / f"{INVERTER}.json"
    record = json.loads(path.read_text())
    record["arcs"][0]["shifts"] = {"5": record["arcs"][0]["shifts"]["0"]}
    write_json(path, record)


BROKEN = {
    "missing fit": (lambda build: (build / "fit" / "tt" / f"{INVERTER}.json").unlink(),
                    r"fit .*fit/tt/sg13g2_inv_1\.json: no such file"),
    "garbled fit": (lambda build: write_json(build / "fit" / "tt" / f"{INVERTER}.json", "{ not json"),
                    r"fit .*fit/tt/sg13g2_inv_1\.json: not valid JSON"),
    "stale fit": (stale_fit, r"sg13g2_inv_1\.json: Y_A cell_fall d0 differs from the sim record; run stave fit again"),
    "fit before the spline": (fit_before_the_spline,
                              r"sg13g2_inv_1\.json: Y_A rise_transition: the fit table has no knot_values"),
    "garbled sim record": (lambda build: write_json(build / "sim" / "tt" / f"{INVERTER}.json", "{ not json"),
                           r"sim record .*sim/tt/sg13g2_inv_1\.json: not valid JSON"),
    "sim record without fresh tables": (sim_record_without_fresh_tables,
                                        r"sim/tt/sg13g2_inv_1\.json: garbled sim record \(KeyError"),
    "other pMOS names": (lambda build: write_summary(build, summary({"XP7": 30.0})),
                         r"tt_10y_p058_k30/sg13g2_inv_1\.json: shifts name \['XP7'\], the cell has \['XP0'\]"),
    "no shifts in the summary": (lambda build: write_summary(build, {"cell": INVERTER}),
                                 r"tt_10y_p058_k30/sg13g2_inv_1\.json: no per-pMOS shifts_mv"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_fails(case, build):
    damage, message = BROKEN[case]
    damage(build)
    with pytest.raises(CheckError, match=message):
        read_inputs(build)


def test_unseen_shift_past_the_fit_fails(build):
    read_inputs(build, unseen_mv=(1.0, 50.0))
    with pytest.raises(CheckError, match=r"fitted up to 50 mV, so 50\.5 mV would be extrapolated"):
        read_inputs(build, unseen_mv=(1.0, 50.5))


def test_cell_without_an_ageing_summary_is_left_out(build):
    write_summary(build, summary({"XP0": 38.1}))

    inputs = read_inputs(build, cells=(INVERTER, NAND))

    assert inputs[INVERTER].aged == {AGED: {"XP0": 38.1}}
    assert inputs[NAND].aged == {AGED: None}


# FRESH LIBRARY OFF THE GRID

# The fresh library reads 2 ps above the sim record's 0 mV tables, so judging against the record would show
LIBRARY_OFFSET = 2e-12


def write_fresh_library(build, liberty):
    record = inv_record()
    tables = {arc["id"]: {name: np.asarray(arc["shifts"]["0"][name]) + LIBRARY_OFFSET for name in TABLES}
              for arc in record["arcs"]}
    folder = build / "lib" / FRESH
    write_atomic(folder / "header.lib", library_header(liberty, FRESH))
    write_atomic(folder / "cells" / f"{INVERTER}.lib", cell_fragment(record, tables, liberty))
    return folder


def judge_fresh_off_grid(build):
    inputs = load_inputs(build, "tt", [INVERTER], build / "fit", ("off_grid",), UNSEEN_MV, (0.0,))
    arc = inputs[INVERTER].record["arcs"][0]
    off = off_grid_points(arc)
    library = {name: interpolated(arc["index_1"], arc["index_2"],
                                  np.asarray(arc["shifts"]["0"][name]) + LIBRARY_OFFSET, *off)
               for name in TABLES}

    # Synthetic runs 1 ps below the library, and 2.5 ps below at the first cell_rise point, past its 2 ps floor
    runs = {name: table - 1e-12 for name, table in library.items()}
    runs["cell_rise"][0, 0] -= 1.5e-12
    measured = {Run(INVERTER, "Y_A", "0 mV off", *off): runs}

    points = judge(inputs, measured, ("off_grid",), UNSEEN_MV, (0.0,), build, "tt")[INVERTER]
    return points, library, off


def test_fresh_points_off_the_grid_are_judged_against_the_fresh_library(build, liberty):
    write_fresh_library(build, liberty)

    points, library, off = judge_fresh_off_grid(build)

    # two slew and three load midpoints of the 3 x 4 grid
    assert len(points) == 2 * 3 * len(TABLES)
    assert {(found.judged, found.kind, found.shift) for found in points} == {("off_grid", "total", "0 mV")}
    assert [found.predicted for found in points] == pytest.approx(
        np.concatenate([library[name].ravel() for name in TABLES]), rel=1e-12, abs=0)
    misses = [found for found in points if not found.passed]
    assert [(found.table, found.slew, found.load) for found in misses] == [("cell_rise", off[0][0], off[1][0])]
    assert misses[0].error == pytest.approx(2.5e-12, abs=1e-18)
    assert all(found.error == pytest.approx(1e-12, abs=1e-18) for found in points if found.passed)


@pytest.mark.parametrize("missing, message", [(f"cells/{INVERTER}.lib", "no cell fragment"),
                                              ("header.lib", "no library header")])
def test_fresh_points_off_the_grid_without_the_fresh_library_fail(build, liberty, missing, message):
    (write_fresh_library(build, liberty) / missing).unlink()
    with pytest.raises(CheckError, match=f"{message} .*lib/{FRESH}/"):
        judge_fresh_off_grid(build)


# VERDICTS

def cell_points(cell, miss=None):
    # One point a kind, set and shift, each 1 ps from 20 ps. The total of the named set and shift is 3 ps off.
    points = []
    for judged, shift in (("unseen", "10 mV"), ("off_grid", "0 mV"), ("off_grid", "10 mV"), (AGED, AGED),
                          (AGED, f"{AGED} off grid")):
        for kind in ("total",) if shift == "0 mV" else ("total", "shift"):
            error = 3.0 if (judged, shift) == miss and kind == "total" else 1.0
            points.append(point(20.0, 20.0 + error, kind=kind, cell=cell, judged=judged, shift=shift))
    return points


NAND_SHIFTS = {"XP0": 38.1, "XP1": 38.1}


def aged_inputs(nand_shifts=NAND_SHIFTS):
    return {INVERTER: CellInputs({}, None, {}, {AGED: {"XP0": 38.1}}),
            NAND: CellInputs({}, None, {}, {AGED: nand_shifts})}


def test_cell_with_a_miss_fails_while_the_other_passes():
    points = {INVERTER: cell_points(INVERTER), NAND: cell_points(NAND, miss=(AGED, AGED))}

    groups = judged_groups(points, aged_inputs(), SETS, "tt")

    assert [(group.name, group.corner, group.library) for group in groups] == [
        (FRESH, "tt", FRESH), (AGED_LIBRARY, AGED, AGED_LIBRARY)]
    fresh, aged = (verdict(group, COMMAND) for group in groups)
    assert fresh["passed"] is True
    assert aged["passed"] is False
    assert (aged["library"], aged["corner"], aged["command"]) == (AGED_LIBRARY, AGED, COMMAND)
    assert aged["cells"][INVERTER]["passed"] is True
    assert aged["cells"][NAND]["passed"] is False
    assert aged["cells"][NAND]["points"] == 8
    assert aged["cells"][NAND]["misses"] == 1
    assert aged["cells"][NAND]["summary"] == ("1 of 8 points miss; worst total error +3.00 ps against a 2.00 ps "
                                              "bound (Y_A cell_rise, 0.1 ns, 0.01 pF, tt_10y_p058_k30)")
    assert aged["cells"][NAND]["worst"][0]["error_ps"] == pytest.approx(3.0, abs=1e-9)


def test_cell_left_out_by_age_fails_the_aged_verdict():
    points = {INVERTER: cell_points(INVERTER), NAND: [p for p in cell_points(NAND) if p.judged != AGED]}

    groups = judged_groups(points, aged_inputs(nand_shifts=None), SETS, "tt")

    fresh, aged = (verdict(group, COMMAND) for group in groups)
    assert fresh["passed"] is True
    assert aged["passed"] is False
    assert aged["cells"][INVERTER]["passed"] is True
    assert aged["cells"][NAND]["passed"] is False
    assert aged["cells"][NAND]["summary"] == "no aged fragment: stave age left the cell out"
    assert not groups[1].passed


@pytest.mark.parametrize("miss, fresh_passes, aged_passes", [
    (("off_grid", "0 mV"), False, True),
    (("off_grid", "10 mV"), True, False),
    (("unseen", "10 mV"), True, False),
])
def test_fresh_verdict_holds_only_the_fresh_off_grid_points(miss, fresh_passes, aged_passes):
    points = {INVERTER: cell_points(INVERTER, miss=miss), NAND: cell_points(NAND)}

    groups = judged_groups(points, aged_inputs(), SETS, "tt")
    fresh, aged = (verdict(group, COMMAND) for group in groups)

    assert fresh["library"] == FRESH
    for cell in (INVERTER, NAND):
        assert [(p.judged, p.kind, p.shift) for p in groups[0].points[cell]] == [("off_grid", "total", "0 mV")]
        assert fresh["cells"][cell]["points"] == 1
        assert len(groups[1].points[cell]) == aged["cells"][cell]["points"] == 8
        assert all(p.shift != "0 mV" for p in groups[1].points[cell])
    assert fresh["cells"][INVERTER]["passed"] is fresh_passes
    assert aged["cells"][INVERTER]["passed"] is aged_passes
    assert fresh["passed"] is fresh_passes
    assert aged["passed"] is aged_passes


def test_model_group_without_an_aged_condition():
    points = {INVERTER: [p for p in cell_points(INVERTER) if p.judged == "unseen"]}
    inputs = {INVERTER: CellInputs({}, None, {})}

    groups = judged_groups(points, inputs, ["unseen"], "tt")

    assert [(group.name, group.library) for group in groups] == [("model_tt", None)]
    assert groups[0].passed


# A cell's worst point of each kind is kept, even when the three worst of all are of one kind
@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst last"])
def test_verdict_keeps_the_worst_point_of_each_kind(order):
    shifts = [point(10.0, 10.0 + error, kind="shift", judged="aged", shift="38 mV") for error in (0.70, 0.80, 0.90)]
    totals = [point(100.0, 100.0 + error, judged="aged", shift="38 mV") for error in (1.0, -3.0, 2.0)]
    group = Judged("aged", AGED, AGED_LIBRARY, {INVERTER: (shifts + totals)[::order]})

    entry = verdict(group, COMMAND)["cells"][INVERTER]

    assert [item["kind"] for item in entry["worst"]] == ["shift"] * 3
    assert entry["worst_of_kind"]["total"]["error_ps"] == pytest.approx(-3.0, abs=1e-9)
    assert entry["worst_of_kind"]["shift"]["error_ps"] == pytest.approx(0.90, abs=1e-9)


def test_cell_with_no_point_does_not_pass():
    judged = verdict(judged_groups({INVERTER: []}, {INVERTER: CellInputs({}, None, {})}, SETS, "tt")[0], COMMAND)
    assert judged["cells"][INVERTER] == {"passed": False, "points": 0, "misses": 0, "summary": "no point judged",
                                         "worst": [], "worst_of_kind": {}}
    assert judged["passed"] is False


# COMMAND LINE

@pytest.mark.parametrize("cells, message", [
    (None, "no simulated cell; run stave sim first"),
    ("sg13g2_inv_1\n", r"sim record build/sim/tt/sg13g2_inv_1\.json: no such file"),
])
def test_check_without_a_sim_record_fails_with_one_line(cells, message, cache, tmp_path, stave_cli):
    options = []
    if cells is not None:
        (tmp_path / "cells.txt").write_text(cells)
        options = ["--cells", "cells.txt"]

    done = stave_cli(["check", "--build", "build", "--jobs", "1", "--quiet", *options], dict(os.environ), tmp_path)

    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("stave: error: ")
    assert re.search(message, lines[0]), lines[0]
    assert done.stdout == ""
    assert not (tmp_path / "build" / "check").exists()


@pytest.mark.parametrize("options, message", [
    (["--sets", "nonsense"], "judged sets are unseen, off_grid, aged, not 'nonsense'"),
    (["--dvt", "0"], "unseen shifts must be distinct and above 0 mV"),
])
def test_check_refuses_bad_options(options, message, cache, tmp_path, stave_cli):
    done = stave_cli(["check", "--build", "build", *options], dict(os.environ), tmp_path)

    assert done.returncode == 2
    assert message in done.stderr.strip().splitlines()[-1]
    assert not (tmp_path / "build").exists()

