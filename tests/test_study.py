import tomllib
from pathlib import Path

import numpy as np
import pytest

from stave.check import bound
from stave.driver import driver_from, read_driver
from stave.study import (Added, DriverStudy, GridStudy, PointError, RepeatRow, StudyError,
                         between_point_errors, driver_stages, driver_toml, grid_report, grid_toml, lattice,
                         measured_driver, refinement, rewrite_waveform, worst, worst_repeat, write_driver,
                         write_grids)
from arc_runs import write_plots

PROJECT = Path(__file__).resolve().parent.parent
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

def step_row(value_ps, value_half_ps, quantity="shift at 1 mV"):
    return RepeatRow("sg13g2_inv_1", "A to Y", "slow slew, large load", 2.5074e-9, 0.3e-12, "rise_transition",
                   quantity, value_ps * PS, value_half_ps * PS)


@pytest.mark.parametrize("quantity", ["value", "shift at 1 mV", "shift at 50 mV"])
@pytest.mark.parametrize("half, passed", [(0.9499, True), (0.9501, False), (0.8501, True), (0.8499, False)])
def test_step_rule_is_five_hundredths_of_a_ps(quantity, half, passed):
    assert step_row(0.9, half, quantity).passed is passed


def test_worst_step_row_in_either_order():
    small, large = step_row(0.9, 0.91), step_row(0.9, 0.83)
    assert worst_repeat([small, large]) is large
    assert worst_repeat([large, small]) is large


# DRIVER WAVEFORM

def test_stages_load_every_node_at_a_fanout_of_four():
    text, edge = driver_stages("sg13g2_inv_1", 3, 4)
    lines = [line.split() for line in text.splitlines()]
    assert edge == "stage_3"
    assert all(words[3:] == ["VDD", "VSS", "sg13g2_inv_1"] for words in lines)
    # 3 stages, 3 + 3 + 4 side loads and 4 sinks on each side load
    assert len(lines) == 3 + 10 + 40
    driven = {}
    for words in lines:
        driven[words[2]] = driven.get(words[2], 0) + 1
    assert driven.pop("in") == 1
    assert set(driven.values()) == {4}
    assert len(driven) == 3 + 10


def test_driver_edge_measured_by_hand(tmp_path):
    # Straight edges, rising from 100 ps to 200 ps and falling from 2100 ps to 2250 ps,
    # take 60 ps and 90 ps from 20% to 80%, and both give the straight shape
    time = np.arange(0, 4001) * 1e-12
    rise = np.clip((time - 100e-12) / 100e-12, 0, 1)
    fall = np.clip((time - 2100e-12) / 150e-12, 0, 1)
    write_plots(tmp_path / "point_0.raw", [{"time": time, "v(stage_3)": 1.2 * (rise - fall)}])
    found = measured_driver(tmp_path, "stage_3", 1.2)
    assert (found.rise, found.fall) == pytest.approx((60e-12, 90e-12), rel=1e-9)
    assert found.difference == pytest.approx(0, abs=1e-9)
    assert found.dense.times == pytest.approx([share / 0.6 for share in found.dense.shares], abs=1e-9)


def test_driver_deck_without_both_edges_fails(tmp_path):
    time = np.arange(0, 4001) * 1e-12
    rise = np.clip((time - 100e-12) / 100e-12, 0, 1)
    write_plots(tmp_path / "point_0.raw", [{"time": time, "v(stage_3)": 1.2 * rise}])
    with pytest.raises(StudyError, match="driver deck"):
        measured_driver(tmp_path, "stage_3", 1.2)


def resample_row(value_ps, dense_ps):
    return RepeatRow("sg13g2_inv_1", "A to Y", "slow slew, large load", 2.5074e-9, 0.3e-12, "cell_fall", "value",
                     value_ps * PS, dense_ps * PS)


@pytest.mark.parametrize("dense, passed", [(0.9499, True), (0.9501, False), (0.8501, True), (0.8499, False)])
def test_resampling_rule_is_five_hundredths_of_a_ps(dense, passed):
    assert resample_row(0.9, dense).passed is passed


def test_worst_resampling_row_in_either_order():
    small, large = resample_row(0.9, 0.91), resample_row(0.9, 0.83)
    assert worst_repeat([small, large]) is large
    assert worst_repeat([large, small]) is large
    with pytest.raises(StudyError):
        worst_repeat([])


def test_driver_file_reads_back():
    shape = read_driver()
    result = DriverStudy(60e-12, 90e-12, 0.01, 0.5, shape, [(1e-5, 40, 80, [resample_row(0.9, 0.91)])], shape, 1e-5)
    text = driver_toml(result, "stave study driver --cells cells.txt --write", "outside git", "not dated")
    assert text.startswith("# Generated by `stave study driver --cells cells.txt --write` on outside git")
    read = tomllib.loads(text)
    assert driver_from(read["times"], read["shares"]) == shape
    assert read["run"]["tolerance"] == 1e-5
    assert read["run"]["resampling_ps"] == pytest.approx(0.01)


# SIGNOFF WAVEFORM

# A straight edge reaches share s at s / 0.6 of its 20% to 80% time
STRAIGHT = driver_from([0, 1 / 3, 5 / 6, 4 / 3, 5 / 3], [0, 0.2, 0.5, 0.8, 1])

CONFIGURATION = """include = "signoff/sample.limits.toml"

[[corner]]
name = "tt"
lib = ["build/lib/tt/*.lib"]

[models]
differs = {capacitance = "taken between the input's 20% and 80% crossings"}

# The driver edge of decks/driver.toml
waveform = [
    [0, 0], [0.5, 0.3], [1.0, 0.7], [1.5, 1],
]
no_liberty = "kept after the waveform"

[[fault]]
patch = "tests/faults/nmos_shift.patch"
command = "make named-arc"
says = "named arc: shift outside the bound"
"""


def driver_project(tmp_path, configuration: str) -> Path:
    for name in ("sample.toml", "stave.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text(configuration)
    return tmp_path


def straight_study() -> DriverStudy:
    return DriverStudy(60e-12, 90e-12, 0.01, 0.5, STRAIGHT, [(1e-5, 40, 80, [resample_row(0.9, 0.91)])],
                       STRAIGHT, 1e-5)


def test_waveform_writer_keeps_every_other_key_of_models(tmp_path):
    project = driver_project(tmp_path, CONFIGURATION)
    lines = write_driver(straight_study(), "stave study driver --write", project / "decks" / "driver.toml", project)
    assert lines[1:] == ["wrote the [models] waveform of signoff/sample.toml",
                         "wrote the [models] waveform of signoff/stave.toml"]
    for name in ("sample.toml", "stave.toml"):
        text = (project / "signoff" / name).read_text()
        read = tomllib.loads(text)
        assert read["models"]["differs"] == {"capacitance": "taken between the input's 20% and 80% crossings"}
        assert read["models"]["no_liberty"] == "kept after the waveform"
        assert np.asarray(read["models"]["waveform"]).ravel() == pytest.approx(
            [0, 0, 1 / 3, 0.2, 5 / 6, 0.5, 4 / 3, 0.8, 5 / 3, 1], rel=1e-8)
        assert read["fault"][0]["says"] == "named arc: shift outside the bound"
        assert "# The driver edge of decks/driver.toml\nwaveform = [\n" in text


def test_waveform_writer_refuses_a_rewrite_that_eats_another_key(tmp_path):
    # A waveform on one line lets the block run on to the closing bracket of the
    # list below it, which would swallow the differs key and the corner
    garbled = CONFIGURATION.replace("waveform = [\n    [0, 0], [0.5, 0.3], [1.0, 0.7], [1.5, 1],\n]",
                                    "waveform = [[0, 0], [0.5, 0.3], [1.0, 0.7], [1.5, 1]]")
    garbled += '\n[[corner]]\nname = "tt_10y_p058_k30"\nlib = [\n    "build/lib/tt_10y_p058_k30/*.lib",\n]\n'
    garbled = garbled.replace('no_liberty = "kept after the waveform"\n', "")
    project = driver_project(tmp_path, garbled)
    path = project / "decks" / "driver.toml"
    with pytest.raises(StudyError, match="signoff/sample.toml"):
        write_driver(straight_study(), "stave study driver --write", path, project)
    assert not path.exists()
    assert (project / "signoff" / "sample.toml").read_text() == garbled


def test_waveform_writer_needs_a_waveform_block(tmp_path):
    project = driver_project(tmp_path, CONFIGURATION.replace("waveform", "edge"))
    with pytest.raises(StudyError, match="needs one \\[models\\] waveform block"):
        write_driver(straight_study(), "stave study driver --write", project / "decks" / "driver.toml", project)


def test_waveform_writer_refuses_a_garbled_or_missing_configuration(tmp_path):
    project = driver_project(tmp_path, CONFIGURATION.replace('name = "tt"', 'name = "tt'))
    path = project / "decks" / "driver.toml"
    with pytest.raises(StudyError, match="signoff/sample.toml is garbled"):
        write_driver(straight_study(), "stave study driver --write", path, project)
    (project / "signoff" / "sample.toml").unlink()
    with pytest.raises(StudyError, match="missing signoff configuration"):
        write_driver(straight_study(), "stave study driver --write", path, project)
    assert not path.exists()


@pytest.mark.parametrize("name", ["signoff/sample.toml", "signoff/stave.toml"])
def test_committed_configuration_rewrites_to_itself(name):
    text = (PROJECT / name).read_text()
    assert rewrite_waveform(text, read_driver(), name) == text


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


def test_shift_surface_is_refined_past_its_bound_and_not_inside():
    error = shift_point(3.65, 7.49)
    assert error.ratio > 1
    assert list(refinement([error]).values()) == [error]
    assert refinement([shift_point(2, 2.49)]) == {}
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


def _grid(points_1: int) -> GridStudy:
    index_1 = [0.01 * (k + 1) for k in range(points_1)]
    study = GridStudy("sg13g2_inv_1", index_1, [0.001, 0.01], index_1[:7], [0.001, 0.01], done=True)
    study.rounds.append([point(100, 101)])
    return study


def test_an_axis_past_twelve_points_is_named_with_its_cost():
    assert "Past 12 points" not in grid_report(_grid(12))
    note = grid_report(_grid(13)).splitlines()[-1]
    assert note == ("Past 12 points on an axis: index_1 has 13 points, so each deck of the cell runs 26 points, "
                    "1.86 times the kit grid's 14.")


def test_unfinished_grid_is_written_on_request_with_its_worst_midpoints(tmp_path):
    study = GridStudy("sg13g2_inv_1", [0.0186, 0.0966], [0.001, 0.0122, 0.0234], [0.0186, 0.0966], [0.001, 0.0234])
    study.added.append(Added("index_2", 0.0122, 1, point(156.6, 142.6)))
    study.rounds.append([point(156.6, 142.6), point(100.0, 101.0)])
    [line] = write_grids([study], "stave study grid --cells cells.txt --write-unfinished", tmp_path,
                         unfinished_too=True)
    assert line == "wrote grids/sg13g2_inv_1.toml"
    text = (tmp_path / "sg13g2_inv_1.toml").read_text()
    assert "# Still outside the target after 1 round(s)" in text
    assert ("# Worst total midpoint: B to Y (A=1) cell_fall at 251.7 ps, 23.9 fF, -8.94% -14.00 ps, "
            "1.79 of the bound.") in text
    assert tomllib.loads(text)["index_2_pf"] == [0.001, 0.0122, 0.0234]
