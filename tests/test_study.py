import tomllib

import numpy as np
import pytest

from stave.characterize import Timing
from stave.check import bound
from stave.study import (Added, GridStudy, PointError, StepRow, StudyError, between_point_errors, grid_toml,
                         halved, lattice, refinement, worst, worst_step, write_grids)

PS = 1e-12
INDEX_1 = [0.0, 1.0, 2.0, 4.0]
INDEX_2 = [0.0, 1.0, 3.0]


def surface(function):
    return np.array([[function(x, y) for y in lattice(INDEX_2)] for x in lattice(INDEX_1)])


def point(simulated_ps, interpolated_ps, axis="index_2", interval=(0.001, 0.0468)):
    return PointError("B to Y (A=1)", "cell_fall", 0.2517, 0.0239, simulated_ps * PS, interpolated_ps * PS,
                      axis, interval)


def test_lattice_inserts_every_midpoint():
    assert lattice([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert len(lattice(range(7))) == 13


def test_reported_error_against_hand_calculation():
    # (142.6 - 156.6) / 156.6 = -8.940%, -14 ps, bound 5% of 156.6 ps = 7.83 ps
    error = point(156.6, 142.6)
    assert error.percent == pytest.approx(-8.940, abs=1e-3)
    assert error.error == pytest.approx(-14.0 * PS, rel=1e-9, abs=0)
    assert error.ratio == pytest.approx(14.0 / 7.83)


# TIME-STEP RULE

def step_row(shift_ps, shift_half_ps):
    return StepRow("sg13g2_inv_1", "A to Y", "slowest", 2.5074e-9, 0.3e-12, "rise_transition",
                   shift_ps * PS, shift_half_ps * PS)


@pytest.mark.parametrize("shift_half, passed", [(0.9499, True), (0.9501, False), (0.8501, True), (0.8499, False)])
def test_step_rule_is_five_hundredths_of_a_ps(shift_half, passed):
    assert step_row(0.9, shift_half).passed is passed


def test_worst_step_row_in_either_order():
    small, large = step_row(0.9, 0.91), step_row(0.9, 0.83)
    assert worst_step([small, large]) is large
    assert worst_step([large, small]) is large


def test_halved_timing_halves_the_step_where_the_floor_holds():
    timing = Timing(step_fraction=1 / 800)
    # 1 fF and 18.6 ps: (31 ps + 200 ps) / 800 is under the 0.5 ps floor
    assert timing.step(18.6e-12, 1e-15) == pytest.approx(0.5e-12, rel=1e-9, abs=0)
    assert halved(timing).step(18.6e-12, 1e-15) == pytest.approx(0.25e-12, rel=1e-9, abs=0)


# AXIS AND INTERVAL

def test_slew_curvature_refines_the_widest_slew_interval():
    # x squared bows 1 (times 10 ps) at the middle of 2 to 4 and 0.25 in the others
    errors = between_point_errors("A to Y", "cell_rise", INDEX_1, INDEX_2,
                                  surface(lambda x, y: (100 + 10 * x * x + 5 * y) * PS))
    assert set(refinement(errors, share=1.0)) == {("index_1", (2.0, 4.0))}
    # at slew 3, load 0: simulated 100 + 90 = 190 ps, table (140 + 260) / 2 = 200 ps
    top = worst(errors)
    assert (top.slew, top.load) == (3.0, 0.0)
    assert top.simulated == pytest.approx(190 * PS, rel=1e-9, abs=0)
    assert top.interpolated == pytest.approx(200 * PS)


def test_load_curvature_refines_the_widest_load_interval():
    errors = between_point_errors("A to Y", "cell_rise", INDEX_1, INDEX_2,
                                  surface(lambda x, y: (100 + 5 * x + 10 * y * y) * PS))
    assert set(refinement(errors, share=1.0)) == {("index_2", (1.0, 3.0))}


@pytest.mark.parametrize("slew_weight, load_weight, axis", [(2, 1, "index_1"), (1, 2, "index_2")])
def test_cell_centre_takes_the_axis_that_bends_more(slew_weight, load_weight, axis):
    values = [[(100 + slew_weight * x * x + load_weight * y * y) * PS for y in (0, 1, 2)] for x in (0, 1, 2)]
    errors = between_point_errors("A to Y", "cell_rise", [0.0, 2.0], [0.0, 2.0], values)
    centre = next(error for error in errors if error.slew == 1.0 and error.load == 1.0)
    assert centre.axis == axis
    assert centre.interval == (0.0, 2.0)


def test_worst_error_of_an_interval_wins_in_either_order():
    small, large = point(100, 104), point(100, 92)
    for errors in ([small, large], [large, small]):
        assert refinement(errors, share=0.5)[("index_2", (0.001, 0.0468))] is large
        assert worst(errors) is large


# BOUND

@pytest.mark.parametrize("simulated, interpolated, past", [
    (100, 105.01, True), (100, 104.99, False), (100, 94.99, True), (100, 95.01, False),
    (20, 22.01, True), (20, 21.99, False), (20, 17.99, True), (20, 18.01, False),
])
def test_bound_is_five_percent_or_two_ps(simulated, interpolated, past):
    error = point(simulated, interpolated)
    assert bound(simulated * PS, "total") == pytest.approx(max(0.05 * simulated, 2) * PS)
    assert (error.ratio > 1) is past
    assert bool(refinement([error], share=1.0)) is past


def test_default_target_is_the_bound():
    assert refinement([point(100, 104.99)]) == {}
    assert refinement([point(100, 105.01)])
    assert refinement([point(20, 21.99)]) == {}
    assert refinement([point(20, 22.01)])


def test_a_tighter_target_splits_earlier():
    assert refinement([point(100, 102.49)], share=0.5) == {}
    assert refinement([point(100, 102.51)], share=0.5)


# GARBLED INPUT

def test_lattice_of_the_wrong_shape_raises():
    with pytest.raises(StudyError, match="shape"):
        between_point_errors("A to Y", "cell_rise", INDEX_1, INDEX_2, np.ones((7, 4)))
    with pytest.raises(StudyError):
        worst([])


def test_unfinished_study_writes_no_grid(tmp_path):
    study = GridStudy("sg13g2_inv_1", [0.0186, 0.0966], [0.001, 0.0234], [0.0186, 0.0966], [0.001, 0.0234])
    study.added.append(Added("index_2", 0.0122, 1, point(156.6, 142.6)))
    with pytest.raises(StudyError, match="no grid written"):
        write_grids([study], "stave study grid --cells cells.txt --write", tmp_path)
    assert not list(tmp_path.iterdir())


def test_grid_file_reads_back():
    study = GridStudy("sg13g2_nand2_2", [0.0186, 0.0966], [0.001, 0.0239, 0.0468], [0.0186, 0.0966], [0.001, 0.0468])
    study.added.append(Added("index_2", 0.0239, 1, point(156.6, 142.6)))
    text = grid_toml(study, "stave study grid --cells cells.txt --write")
    assert text.startswith("# Generated by `stave study grid`")
    read = tomllib.loads(text)
    assert read["index_2_pf"] == [0.001, 0.0239, 0.0468]
    assert read["added"][0]["axis"] == "index_2_pf"
    assert read["added"][0]["interval"] == [0.001, 0.0468]
    assert read["added"][0]["percent"] == pytest.approx(-8.94)


# SHIFT SURFACE

def shift_point(simulated_ps, interpolated_ps):
    return PointError("A to Y", "rise_transition", 1.5741, 0.216, simulated_ps * PS, interpolated_ps * PS,
                      "index_2", (0.144, 0.288), "shift")


@pytest.mark.parametrize("simulated, interpolated, past", [
    (10, 11.01, True), (10, 10.99, False), (10, 8.99, True), (10, 9.01, False),
    (2, 2.51, True), (2, 2.49, False), (-2, -2.51, True), (-2, -1.51, False),
])
def test_shift_surface_takes_ten_percent_or_half_a_ps(simulated, interpolated, past):
    assert (shift_point(simulated, interpolated).ratio > 1) is past


def test_shift_surface_is_reported_and_not_refined():
    error = shift_point(3.65, 7.49)
    assert error.ratio > 1
    assert refinement([error]) == {}
    assert worst([point(100, 104), error]) is error
    assert worst([error, point(100, 104)]) is error


def test_shift_lattice_uses_the_shift_bound():
    # shift of x squared: 0.25 ps bow at the middle of 0 to 1 is inside 0.5 ps, 1 ps at 2 to 4 is not
    errors = between_point_errors("A to Y", "rise_transition", INDEX_1, INDEX_2,
                                  surface(lambda x, y: x * x * PS), kind="shift")
    assert all(error.kind == "shift" for error in errors)
    top = worst(errors)
    assert (top.slew, top.load) == (3.0, 0.0)
    assert top.error == pytest.approx(1.0 * PS)
    assert top.ratio == pytest.approx(1.0 / 0.9)
