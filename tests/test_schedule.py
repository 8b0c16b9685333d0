import dataclasses
import math

import numpy as np
import pytest

import stave.kit
from stave import runner
from stave.characterize import Schedule, arc_job
from stave.decks import spice_number
from stave.driver import read_driver
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.raw import read_plots
from stave.schedule import (SHORTEST, ScheduleError, StepRule, Window, cell_nodes, edge_marks, empty_window, finest,
                            merged, probe_segments, range_minimum, wanted_spacing, window_from_times, window_of)
from stave.states import Arc
from arc_runs import thresholds

PS = 1e-12
VDD = 1.2
INF = math.inf

# Spacings and window times reach the deck in six digits
ROUNDING = 1e-5


# SYNTHETIC PROBES

# A probe sampled every 5 ps, and its nodes straight between the given corners in ps
def probe_time(end: int) -> np.ndarray:
    return np.arange(0, end + 1, 5) * PS


def interval_starts(time) -> np.ndarray:
    return np.arange(time.size - 1) * 5


def node(time, corners, volts) -> np.ndarray:
    return np.interp(time, np.asarray(corners) * PS, volts)


def ramp(time, start, length, height=VDD) -> np.ndarray:
    return node(time, [start, start + length], [0.0, height])


# STEP RULE

@pytest.mark.parametrize("transition, step", [
    (9.99e-12, 0.05e-12), (10e-12, 0.05e-12), (10.01e-12, 0.05005e-12), (20e-12, 0.1e-12),
])
def test_fine_step_is_a_two_hundredth_of_the_transition_above_its_floor(transition, step):
    assert StepRule().fine(transition) == pytest.approx(step, rel=1e-12, abs=0)


# At a 100 ps output the fine step is 0.5 ps, so the edge's hundredth takes over
# from 2000 ps, forty fine steps. Below 10 ps the floor of 0.05 ps sets the ratio.
@pytest.mark.parametrize("output, edge, step", [
    (100, 2001, 20.01), (100, 1999, 0.5), (99.9, 2000, 20.0), (100.1, 2000, 0.5005),
    (8, 201, 2.01), (8, 199, 0.05),
    (100, 2345.6789, 23.4568), (123.45678, 1000, 0.617284),
])
def test_coarse_step_is_the_edge_hundredth_from_forty_output_fine_steps(output, edge, step):
    assert StepRule().coarse(output * PS, edge * PS) == pytest.approx(step * PS, rel=1e-12, abs=0)


# An edge takes a window of marks exactly where its coarse step is the edge's hundredth
@pytest.mark.parametrize("output, edge, windowed", [(100, 2001, True), (100, 1999, False), (100, 2000, True)])
def test_edge_takes_a_window_only_where_the_coarse_step_is_the_edge_hundredth(output, edge, windowed):
    assert StepRule().windowed(output * PS, edge * PS) is windowed
    assert StepRule().fixed().windowed(output * PS, edge * PS) is False


def test_backstop_is_ten_times_the_arrival_in_six_digits():
    assert StepRule().stop(1.23456789e-9) == pytest.approx(1.23457e-8, rel=1e-12, abs=0)


# VARIANTS

BASE = StepRule(fraction=1 / 100, spacing=3.0, margin=1.5, coarse_share=1 / 50, coarse_ratio=30.0,
                floor=0.1e-12, backstop=8.0)


@pytest.mark.parametrize("variant, changed", [
    ("halved", {"fraction": 1 / 200, "floor": 0.05e-12, "coarse_ratio": 60.0}),
    ("wider_margin", {"margin": 3.0}),
    ("wider_spacing", {"spacing": 6.0}),
    ("fixed", {"spacing": INF, "coarse_ratio": INF}),
])
def test_each_variant_changes_only_its_own_fields(variant, changed):
    before = dataclasses.asdict(BASE)
    after = dataclasses.asdict(getattr(BASE, variant)())
    assert {name: value for name, value in after.items() if value != before[name]} == changed


# At a 100 ps output a 3000 ps edge takes its hundredth, which the halved rule keeps,
# and a 1000 ps edge the output's fine step of 0.5 ps, which the halved rule halves
@pytest.mark.parametrize("edge, halved", [(3000, 30), (1000, 0.25)])
def test_halved_rule_keeps_the_choice_of_coarse_step(edge, halved):
    rule = StepRule()
    assert rule.halved().coarse(100 * PS, edge * PS) == pytest.approx(halved * PS, rel=1e-12, abs=0)


def test_fixed_rule_gives_no_marks_where_the_rule_gives_some():
    time = probe_time(500)
    nodes = {"v(y)": ramp(time, 100, 40)}
    stop = 1e-9

    rule = StepRule()
    coarse = rule.coarse(24 * PS, 1000 * PS)
    window = window_of(probe_segments(time, nodes, VDD, rule, coarse), stop)
    assert coarse == pytest.approx(10 * PS, rel=1e-12)
    assert window.start == pytest.approx(50 * PS, rel=1e-12)
    assert window.spacings == pytest.approx((0.48 * PS,), rel=1e-12)
    assert window.counts == (198,)

    fixed = rule.fixed()
    coarse = fixed.coarse(24 * PS, 1000 * PS)
    assert coarse == pytest.approx(0.12 * PS, rel=1e-12)
    assert window_of(probe_segments(time, nodes, VDD, fixed, coarse), stop) == empty_window(stop)


# RANGE MINIMUM

@pytest.mark.parametrize("size", [1, 2, 3, 16, 17, 100])
def test_range_minimum_matches_a_brute_force_minimum(size):
    generator = np.random.default_rng(size)
    values = generator.normal(size=size)
    first = generator.integers(0, size, 500)
    last = first + 1 + generator.integers(0, size - first)

    found = range_minimum(values, first, last)

    assert found.tolist() == [values[start:end].min() for start, end in zip(first, last)]


@pytest.mark.parametrize("first, last", [(3, 3), (4, 3), (5, 9), (-1, 2)])
def test_range_minimum_refuses_an_empty_range_or_one_outside_its_values(first, last):
    with pytest.raises(ScheduleError, match="empty or outside"):
        range_minimum(np.arange(8.0), np.array([0, first]), np.array([8, last]))


# WANTED SPACING

# A 40 ps ramp from 100 ps takes 24 ps from 20% to 80%, so it asks for 4 x 24 ps / 200
# = 0.48 ps from 48 ps before it starts, which the interval from 50 ps reaches. The
# interval that starts where the ramp ends still touches it.
def test_ramp_asks_for_its_spacing_from_its_margin_before_it_to_its_end():
    time = probe_time(500)
    starts = interval_starts(time)

    wanted = wanted_spacing(time, {"v(y)": ramp(time, 100, 40)}, VDD, StepRule())

    expected = np.where((starts >= 50) & (starts <= 140), 0.48 * PS, INF)
    np.testing.assert_allclose(wanted, expected, rtol=1e-9)


def test_pad_widens_the_region_on_both_sides():
    time = probe_time(500)
    starts = interval_starts(time)

    wanted = wanted_spacing(time, {"v(y)": ramp(time, 100, 40)}, VDD, StepRule(), pad=18 * PS)

    expected = np.where((starts >= 30) & (starts <= 155), 0.48 * PS, INF)
    np.testing.assert_allclose(wanted, expected, rtol=1e-9)


# 1% of 1.2 V is 12 mV. Just past it, the ramp's slope would take 40 ps x 0.72 V /
# 12.1 mV over 0.6 VDD, which sets the spacing far above its fine step.
def test_node_within_one_percent_of_vdd_asks_for_nothing():
    time = probe_time(500)
    starts = interval_starts(time)

    still = wanted_spacing(time, {"v(y)": ramp(time, 100, 40, 0.0119)}, VDD, StepRule())
    moving = wanted_spacing(time, {"v(y)": ramp(time, 100, 40, 0.0121)}, VDD, StepRule())

    assert np.all(still == INF)
    expected = np.where((starts >= 50) & (starts <= 140), 4 / 200 * 40 * PS * 0.72 / 0.0121, INF)
    np.testing.assert_allclose(moving, expected, rtol=1e-9)


# The 200 ps ramp takes 120 ps from 20% to 80% and asks for 2.4 ps from 240 ps
# before it, so from the start of the probe
@pytest.mark.parametrize("names", [("v(y)", "v(x1.net1)"), ("v(x1.net1)", "v(y)")])
def test_faster_of_two_nodes_sets_the_spacing_where_both_move(names):
    time = probe_time(500)
    starts = interval_starts(time)
    fast, slow = names

    wanted = wanted_spacing(time, {fast: ramp(time, 100, 40), slow: ramp(time, 100, 200)}, VDD, StepRule())

    expected = np.where((starts >= 50) & (starts <= 140), 0.48 * PS, np.where(starts <= 300, 2.4 * PS, INF))
    np.testing.assert_allclose(wanted, expected, rtol=1e-9)


# The node jumps to 0.6 V in 10 ps and creeps on to 1.2 V over 1000 ps. It passes 20%
# at 104 ps and 80% at 710 ps, so its fine step is 606 ps / 200 = 3.03 ps, and during
# the jump the spacing is 4 x 3.03 ps = 12.12 ps. During the creep, its slope would
# take 1200 ps over 0.6 VDD, and the spacing is 4 x 1200 ps / 200 = 24 ps.
def test_slow_creep_after_a_fast_step_asks_for_coarser_spacing():
    time = probe_time(1500)
    starts = interval_starts(time)

    wanted = wanted_spacing(time, {"v(y)": node(time, [100, 110, 1110], [0.0, 0.6, 1.2])}, VDD, StepRule())

    expected = np.where(starts <= 110, 12.12 * PS, np.where(starts <= 1110, 24 * PS, INF))
    np.testing.assert_allclose(wanted, expected, rtol=1e-9)


def garbled_probe(fault: str):
    time = probe_time(500)
    volts = ramp(time, 100, 40)
    if fault == "repeated time":
        time[40] = time[39]
    elif fault == "short node":
        volts = volts[:-1]
    else:
        volts[60] = np.nan
    return time, {"v(y)": volts}


@pytest.mark.parametrize("fault, message", [
    ("repeated time", "must rise strictly"), ("short node", "v\\(y\\) does not follow"),
    ("not a number", "v\\(y\\) does not follow"),
])
def test_garbled_probe_is_refused(fault, message):
    time, nodes = garbled_probe(fault)
    with pytest.raises(ScheduleError, match=message):
        wanted_spacing(time, nodes, VDD, StepRule())


# SEGMENTS
# Times and spacings in these cases are plain numbers in ps, which the functions
# take as they are

@pytest.mark.parametrize("pieces, segments", [
    ([(0, 1, 1.0), (1, 2, 1.5)], [(0, 2, 1.0)]),
    ([(0, 1, 1.0), (1, 2, 1.51)], [(0, 1, 1.0), (1, 2, 1.51)]),
    ([(0, 1, 1.0), (1, 2, 0.99)], [(0, 1, 1.0), (1, 2, 0.99)]),
    ([(0, 1, 1.0), (1.5, 2, 1.0)], [(0, 1, 1.0), (1.5, 2, 1.0)]),
    ([(0, 1, 1.0), (1, 2, 1.4), (2, 3, 1.6)], [(0, 2, 1.0), (2, 3, 1.6)]),
    ([(0, 1, 5.0), (1, 2, 4.99), (2, 2, 1.0)], [(1, 2, 4.99)]),
])
def test_merged_joins_an_interval_up_to_one_and_a_half_times_its_segment(pieces, segments):
    assert merged(pieces, 5.0) == segments


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_finest_takes_the_finer_spacing_in_either_order(order):
    lists = [[(10, 30, 2.0), (30, 50, 6.0)], [(20, 40, 1.0)]]
    assert finest([lists[number] for number in order], 5.0) == [(10, 20, 2.0), (20, 40, 1.0)]


@pytest.mark.parametrize("segments, window", [
    ([(10, 20.5, 1.0), (20.5, 40, 4.0)], Window(10.0, (1.0, 4.0), (11, 5))),
    ([(10, 32, 4.0), (32, 40, 1.0)], Window(10.0, (4.0, 2.0, 1.0), (5, 1, 8))),
    ([(10, 12.5, 1.0), (20, 30, 4.0)], Window(10.0, (1.0, 7.0, 4.0), (3, 1, 3))),
    ([(10, 20, 1.0), (20.000003, 30, 4.0)], Window(10.0, (1.0, 4.0), (10, 3))),
    ([(10, 20, 1.0), (20.000005, 30, 4.0)], Window(10.0, (1.0, 4.0), (10, 3))),
    ([(10, 20, 1.0), (20.999, 30, 4.0)], Window(10.0, (1.0, 4.0), (10, 3))),
    ([(10, 20, 1.0), (21.001, 30, 4.0)], Window(10.0, (1.0, 1.001, 4.0), (10, 1, 3))),
    ([(10, 32.5, 4.0), (32.5, 40, 1.0)], Window(10.0, (4.0, 2.5, 1.0), (5, 1, 8))),
    ([(10, 30.5, 4.0), (30.5, 40, 1.0)], Window(10.0, (4.0, 2.25, 1.0), (4, 2, 10))),
])
def test_window_overruns_into_coarser_segments_only(segments, window):
    assert window_of(segments, 1000.0) == window


# Every mark interval that reaches into a segment is no longer than its spacing, and
# the marks run from the start of the first segment to the end of the last
def check_window(segments, window: Window) -> None:
    assert min(window.counts) >= 1, f"counts {window.counts}"
    times = window.times()
    lengths = np.diff(times)
    assert np.all(lengths > 0)
    slack = ROUNDING * segments[-1][1]
    for start, end, spacing in segments:
        assert times[0] <= start + slack and times[-1] >= end - slack, (start, end)
        reaching = (times[:-1] < end - slack) & (times[1:] > start + slack)
        assert np.all(lengths[reaching] <= spacing * (1 + ROUNDING)), (start, end, spacing)


def test_window_of_no_segment_is_one_interval_to_the_backstop():
    assert window_of([], 1000.0) == empty_window(1000.0) == Window(0.0, (1000.0,), (1,))


def test_window_never_overruns_past_a_short_coarse_segment_into_a_finer_one():
    segments = [(0, 10.5, 1.0), (10.5, 10.7, 4.0), (10.7, 20, 0.5)]
    check_window(segments, window_of(segments, 1000.0))


# RANDOM SEGMENT LISTS

# Runs of adjoining segments in seconds, spacings from 0.03 ps to 5 ps, with gaps
def random_segments(generator) -> list:
    segments = []
    at = generator.uniform(0, 100) * PS
    for _ in range(generator.integers(1, 7)):
        if generator.random() < 0.3:
            at += generator.uniform(0.1, 20) * PS
        length = generator.uniform(0.05, 30) * PS
        segments.append((at, at + length, 10 ** generator.uniform(-1.5, 0.7) * PS))
        at += length
    return segments


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_window_follows_every_segment_of_random_lists(seed):
    generator = np.random.default_rng(seed)
    for number in range(300):
        segments = random_segments(generator)
        try:
            check_window(segments, window_of(segments, 1e-9))
        except AssertionError as error:
            raise AssertionError(f"list {number}: {segments}: {error}") from error


# MARKS IN THE DECK

def test_window_times_follow_its_segments():
    window = Window(40 * PS, (2 * PS, 5 * PS), (5, 3))
    assert window.marks == 8
    assert window.end == pytest.approx(65 * PS, rel=1e-12)
    np.testing.assert_allclose(window.times(), np.array([40, 42, 44, 46, 48, 50, 55, 60, 65]) * PS, rtol=1e-12)


INVERTER = "sg13g2_inv_1"
INVERTER_ARC = Arc("Y", "A", {}, "negative_unate")


# The input edge's own corners keep the falling run's steps at 2 ps or less over
# these marks, so a mark that leaked into that run would show as a time point on the mark
# itself and not as a closer spacing of points
@pytest.mark.ngspice
def test_deck_steps_onto_the_marks_of_its_own_edge_only(kit, cache, tmp_path):
    text = stave.kit.subcircuit(kit, INVERTER)
    corner = stave.kit.corner("tt")
    rise = Window(40 * PS, (2 * PS, 5 * PS), (5, 3))
    stop = 2e-9
    schedule = Schedule({"rise": 10 * PS, "fall": 10 * PS}, {"rise": stop, "fall": stop},
                        {"rise": rise, "fall": empty_window(stop)})
    job = arc_job(parse_subcircuit(text), shifted_netlist(text), INVERTER_ARC, corner, corner.models, (18.6 * PS,),
                  (1e-15,), {}, [schedule], thresholds(kit), read_driver())

    [entry], [error] = runner.run_jobs([job], kit, tmp_path / "run", 1, progress=False)

    assert error is None, error
    rising, falling = read_plots(entry / "point_0.raw")
    marks = rise.times()
    assert rising.time[-1] > marks[-1] and falling.time[-1] > marks[-1]
    assert [float(np.min(np.abs(rising.time - mark))) < 1e-18 for mark in marks] == [True] * marks.size
    assert [float(np.min(np.abs(falling.time - mark))) < 1e-18 for mark in marks] == [False] * marks.size


# 1,200 marks in three windows of 400 intervals, each a value of its own, give a list
# of spacings past the 8,000 characters that one line of the control block holds
@pytest.mark.ngspice
def test_deck_builds_a_long_list_of_spacings_whole(kit, cache, tmp_path):
    text = stave.kit.subcircuit(kit, INVERTER)
    corner = stave.kit.corner("tt")
    stop = 2e-9
    windows = [Window(5 * PS, tuple((0.05 + 2e-5 * (k + 400 * number)) * PS for k in range(400)), (1,) * 400)
               for number in range(3)]
    schedules = [Schedule({"rise": 10 * PS, "fall": 10 * PS}, {"rise": stop, "fall": stop},
                          {"rise": window, "fall": empty_window(stop)}) for window in windows]
    job = arc_job(parse_subcircuit(text), shifted_netlist(text), INVERTER_ARC, corner, corner.models,
                  (18.6 * PS,), (1e-15, 2e-15, 3e-15), {}, schedules, thresholds(kit), read_driver())
    assert len(" ".join(spice_number(spacing) for window in windows for spacing in window.spacings)) > 8000

    [entry], [error] = runner.run_jobs([job], kit, tmp_path / "run", 1, progress=False)

    assert error is None, error
    for number, window in enumerate(windows):
        rising = read_plots(entry / f"point_{number}.raw")[0]
        marks = window.times()
        assert all(float(np.min(np.abs(rising.time - mark))) < 1e-18 for mark in marks), number


# A window whose stated end disagrees with its marks stands for a list that ngspice
# dropped or garbled, and the deck fails the point
@pytest.mark.ngspice
def test_marks_that_end_elsewhere_fail_the_point(kit, cache, tmp_path, monkeypatch):
    text = stave.kit.subcircuit(kit, INVERTER)
    corner = stave.kit.corner("tt")
    stop = 2e-9
    rise = Window(40 * PS, (2 * PS,), (5,))
    schedule = Schedule({"rise": 10 * PS, "fall": 10 * PS}, {"rise": stop, "fall": stop},
                        {"rise": rise, "fall": empty_window(stop)})
    monkeypatch.setattr(Window, "end", property(lambda window: window.start + 1.01 * sum(
        spacing * count for spacing, count in zip(window.spacings, window.counts))))
    job = arc_job(parse_subcircuit(text), shifted_netlist(text), INVERTER_ARC, corner, corner.models, (18.6 * PS,),
                  (1e-15,), {}, [schedule], thresholds(kit), read_driver())

    [entry], [error] = runner.run_jobs([job], kit, tmp_path / "run", 1, progress=False)

    assert entry is None
    assert "failed at point 0: rise edge at slew 1.86E-11 s, load 1E-15 F, marks end at 5E-11 s" in error


# CELL NODES

def test_nand2_nodes_are_its_output_and_inner_net(kit):
    cell = parse_subcircuit(stave.kit.subcircuit(kit, "sg13g2_nand2_2"))
    assert cell_nodes(cell, Arc("Y", "A", {"B": 1}, "negative_unate")) == ["v(y)", "v(x1.net1)"]


def test_mux2_nodes_are_its_output_and_inner_nets_in_device_order(kit):
    cell = parse_subcircuit(stave.kit.subcircuit(kit, "sg13g2_mux2_1"))
    assert cell_nodes(cell, Arc("X", "A0", {"A1": 0, "S": 0}, "positive_unate")) == [
        "v(x)", "v(x1.net4)", "v(x1.net6)", "v(x1.net5)", "v(x1.sb)", "v(x1.net3)", "v(x1.net1)"]


@pytest.mark.parametrize("pin", ["A", "Z"])
def test_arc_whose_output_drives_no_device_is_refused(kit, pin):
    cell = parse_subcircuit(stave.kit.subcircuit(kit, "sg13g2_nand2_2"))
    with pytest.raises(ScheduleError, match=f"arc output {pin} drives no device terminal"):
        cell_nodes(cell, Arc(pin, "B", {}, "negative_unate"))


# MARKS OF THE INPUT EDGE

# The edge's end takes no mark, since the deck's stop condition puts a time point there
def test_edge_marks_spread_evenly_over_the_input_edge():
    assert edge_marks(24.0) == pytest.approx([float(k) for k in range(24)], rel=1e-12)


# Marks at 0 to 23 ps join a window of 0.5 ps marks from 10 to 12 ps, except the three
# that a window mark sits on or beside
def test_edge_marks_join_the_window_except_beside_its_marks():
    window = window_of([(10.1, 12.1, 0.5)], 1000.0, edge_marks(24.0))
    times = window.times()
    assert list(np.round(times[:10], 6)) == [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    assert list(np.round(times[10:16], 6)) == [10.1, 10.6, 11.1, 11.6, 12.1, 13]
    assert times[-1] == pytest.approx(23.0, rel=1e-12)


# The probe that stopped a mux2_1 run had a segment start on a sample of its own at an
# input mark, and the mark that the window then put 1e-21 s beside it cut ngspice's
# step below its least
@pytest.mark.parametrize("offset", [0.0, 1e-21, -1e-21, 1e-15])
def test_window_beside_an_input_mark_leaves_no_short_interval(offset):
    length = 11.0424e-9
    marks = edge_marks(length)
    start = marks[3] + offset
    segments = [(start, start + 200 * PS, 1.27 * PS), (start + 200 * PS, start + 1000 * PS, 5.9 * PS)]
    window = window_of(segments, 1e-7, marks)
    intervals = np.diff(window.times())
    assert intervals.min() >= SHORTEST * 1.27 * PS * (1 - 1e-5)


def test_coinciding_marks_are_refused():
    with pytest.raises(ScheduleError, match="coincide"):
        window_from_times([0.0, 1.0, 1.0, 2.0], 100.0)


def test_one_mark_is_an_empty_window():
    assert window_from_times([5.0], 100.0) == empty_window(100.0)
