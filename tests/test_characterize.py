import dataclasses
import re

import numpy as np
import pytest

from stave import measure, runner
from stave.characterize import (StepRule, TimingError, arc_job, edge_ends, grid_points, measure_point, probe_schedules,
                                run_arcs, schedules_from_probes, six_digits_up)
from stave.decks import spice_number
from stave.driver import read_driver
from stave.netlist import shift_parameter
from stave.raw import read_plots, read_raw
from stave.schedule import ScheduleError, edge_marks, window_of
from stave.states import Arc
from arc_runs import (NAND, NAND_ARC, VDD, arc_run, deck_files, deck_list, first_probe_jobs, real_job,
                      synthetic_plot, thresholds, write_plots)

PS = 1e-12
FASTEST = 18.6e-12
SLOWEST = 2.5074e-9
SMALLEST = 1e-15


# STEP RULE

@pytest.mark.parametrize("transition, step", [
    (5e-12, 0.05e-12), (4.99e-12, 0.05e-12), (5.01e-12, 0.0501e-12), (20e-12, 0.2e-12),
])
def test_fine_step_is_a_share_of_the_transition_above_its_floor(transition, step):
    assert StepRule(fraction=1 / 100, floor=0.05e-12).fine(transition) == pytest.approx(step, rel=1e-12, abs=0)


def test_backstop_is_ten_times_the_arrival_in_six_digits():
    assert StepRule(backstop=10.0).stop(1.23456789e-9) == pytest.approx(1.23457e-8, rel=1e-12, abs=0)


# The deck must never stop before the input edge is over, so its end is rounded up
@pytest.mark.parametrize("value, rounded", [
    (1.23456e-9, 1.23456e-9), (1.2345649e-9, 1.23457e-9), (1.2345651e-9, 1.23457e-9),
    (1.0000049e-9, 1.00001e-9), (9.9999949e-9, 1e-8), (9.9999951e-9, 1e-8),
])
def test_edge_end_is_rounded_up_to_six_digits(value, rounded):
    assert six_digits_up(value) == pytest.approx(rounded, rel=1e-12, abs=0)
    assert six_digits_up(value) >= value


# STEPS FROM A PROBE

# The nand2_2's inner net follows its output in these synthetic probes
def probe_plot(input_rises: bool, output_rises: bool, output_end: float, end: float) -> dict:
    plot = synthetic_plot(input_rises, output_rises, output_end, end)
    plot["v(x1.net1)"] = plot["v(y)"] / 2
    return plot


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_steps_follow_the_output_edge_that_each_input_edge_causes(tmp_path, kit, sense):
    # The rising input's output edge takes 0.6 x 40 = 24 ps from 20% to 80% and its
    # plot ends at 200 ps; the falling input's takes 0.6 x 100 = 60 ps and ends at 300 ps.
    # The fastest input edge lasts 82 ps, so the coarse step is the output fine step.
    negative = sense == "negative_unate"
    write_plots(tmp_path / "point_0.raw", [probe_plot(True, not negative, 90, 200),
                                           probe_plot(False, negative, 150, 300)])
    run = arc_run(kit, NAND, Arc("Y", "A", {"B": 1}, sense), (FASTEST,), (SMALLEST,))
    rule = StepRule(fraction=1 / 100, floor=0.05e-12, backstop=10.0)

    [schedule] = schedules_from_probes([tmp_path], run, thresholds(kit), read_driver(), rule)

    assert schedule.steps["rise"] == pytest.approx(0.24 * PS, rel=1e-9, abs=0)
    assert schedule.steps["fall"] == pytest.approx(0.6 * PS, rel=1e-9, abs=0)
    assert schedule.stops["rise"] == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert schedule.stops["fall"] == pytest.approx(3e-9, rel=1e-9, abs=0)

    # At the output's fine step throughout the edge keeps only the input edge's marks
    length = read_driver().length(FASTEST, *thresholds(kit).driver_span())
    for edge in ("rise", "fall"):
        assert schedule.windows[edge] == window_of([], schedule.stops[edge], edge_marks(length))


# Of two probes, the shorter output transition sets the step and the later arrival the backstop
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_probes_take_the_finer_step_and_the_later_backstop(tmp_path, kit, order):
    folders = [tmp_path / "first", tmp_path / "second"]
    plots = [[probe_plot(True, False, 90, 200), probe_plot(False, True, 150, 300)],
             [probe_plot(True, False, 110, 250), probe_plot(False, True, 130, 280)]]
    for folder, number in zip(folders, order):
        folder.mkdir()
        write_plots(folder / "point_0.raw", plots[number])
    run = arc_run(kit, NAND, NAND_ARC, (FASTEST,), (SMALLEST,))
    rule = StepRule(fraction=1 / 100, floor=0.05e-12, backstop=10.0)

    [schedule] = schedules_from_probes(folders, run, thresholds(kit), read_driver(), rule)

    assert schedule.steps["rise"] == pytest.approx(0.24 * PS, rel=1e-9, abs=0)
    assert schedule.steps["fall"] == pytest.approx(0.48 * PS, rel=1e-9, abs=0)
    assert schedule.stops["rise"] == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert schedule.stops["fall"] == pytest.approx(3e-9, rel=1e-9, abs=0)


def test_probe_point_of_the_wrong_sense_fails(tmp_path, kit):
    write_plots(tmp_path / "point_0.raw", [probe_plot(True, True, 90, 200),
                                           probe_plot(False, False, 150, 300)])
    run = arc_run(kit, NAND, NAND_ARC, (FASTEST,), (SMALLEST,))
    with pytest.raises(measure.MeasureError, match="rise edge at slew"):
        schedules_from_probes([tmp_path], run, thresholds(kit), read_driver(), StepRule())


def test_probe_without_an_inner_node_fails(tmp_path, kit):
    write_plots(tmp_path / "point_0.raw", [synthetic_plot(True, False, 90, 200),
                                           synthetic_plot(False, True, 150, 300)])
    run = arc_run(kit, NAND, NAND_ARC, (FASTEST,), (SMALLEST,))
    with pytest.raises(ScheduleError, match=r"rise edge at slew 0.0186 ns.*no vector 'v\(x1.net1\)'"):
        schedules_from_probes([tmp_path], run, thresholds(kit), read_driver(), StepRule())


def test_measured_point_by_hand(tmp_path, kit):
    # Input 50% at 50 ps; output 50% at 70 ps falling and 100 ps rising. The input
    # source carries 1 uA, drawn on the rising edge and returned on the falling one,
    # and the input passes its 20% and 80% points 60 ps apart, so the capacitance is
    # 1 uA x 60 ps / (0.6 x 1.2 V) = 83.3 aF on each edge
    write_plots(tmp_path / "point_0.raw", [synthetic_plot(True, False, 90, 200),
                                           synthetic_plot(False, True, 150, 300)])
    [end] = edge_ends(read_driver(), thresholds(kit), [FASTEST])
    values = measure_point(tmp_path / "point_0.raw", NAND_ARC, VDD, thresholds(kit), end, FASTEST, SMALLEST)
    assert values["cell_fall"] == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert values["cell_rise"] == pytest.approx(50 * PS, rel=1e-9, abs=0)
    assert values["fall_transition"] == pytest.approx(24 * PS, rel=1e-9, abs=0)
    assert values["rise_transition"] == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert values["capacitance_rise"] == pytest.approx(83.333e-18, rel=1e-4, abs=0)
    assert values["capacitance_fall"] == pytest.approx(83.333e-18, rel=1e-4, abs=0)
    assert (values["arrival_rise"], values["arrival_fall"]) == pytest.approx((200 * PS, 300 * PS), rel=1e-9)


def test_point_with_one_plot_fails(tmp_path, kit):
    write_plots(tmp_path / "point_0.raw", [synthetic_plot(True, False, 90, 200)])
    with pytest.raises(measure.MeasureError, match="holds 1 plots"):
        measure_point(tmp_path / "point_0.raw", NAND_ARC, VDD, thresholds(kit), 100 * PS, FASTEST, SMALLEST)


def test_point_stopped_before_its_input_edge_is_over_fails(tmp_path, kit):
    write_plots(tmp_path / "point_0.raw", [synthetic_plot(True, False, 90, 200),
                                           synthetic_plot(False, True, 150, 300)])
    with pytest.raises(measure.MeasureError, match="before its input edge is over"):
        measure_point(tmp_path / "point_0.raw", NAND_ARC, VDD, thresholds(kit), 250 * PS, FASTEST, SMALLEST)


def test_probe_schedules_follow_the_grid(kit):
    schedules = probe_schedules(read_driver(), thresholds(kit), (FASTEST, SLOWEST), (SMALLEST, 0.3e-12))
    points = grid_points((FASTEST, SLOWEST), (SMALLEST, 0.3e-12))
    assert len(schedules) == len(points) == 4
    # The step grows with the slew and with the load, and both edges share it
    steps = [schedule.steps["rise"] for schedule in schedules]
    assert steps[0] < steps[1] < steps[3] and steps[0] < steps[2] < steps[3]
    assert all(schedule.steps["rise"] == schedule.steps["fall"] for schedule in schedules)
    assert all(schedule.stops["rise"] > 10 * read_driver().length(slew)
               for schedule, (_, _, slew, _) in zip(schedules, points))


def test_schedules_of_another_grid_are_refused(kit):
    limits, driver = thresholds(kit), read_driver()
    run = arc_run(kit, NAND, NAND_ARC, [FASTEST, SLOWEST], [SMALLEST])
    schedules = probe_schedules(driver, limits, [FASTEST], [SMALLEST])
    with pytest.raises(TimingError, match="1 step schedules for 2 points"):
        arc_job(run.cell, run.netlist, run.arc, run.corner, run.corner.models, run.index_1, run.index_2, {},
                schedules, limits, driver)


# SLOW EDGE INTO THE SMALLEST LOAD

# Runs on after its output is at the rail: the stop conditions go, and with them
# the deck's refusal of a run that reaches its backstop
def unstopped(deck: str) -> str:
    deck, stops = re.subn(r"^ *stop when .*\n", "", deck, flags=re.MULTILINE)
    deck, checks = re.subn(r"^ *if final_k >= .*\n.*\n *quit 1\n *end\n", "", deck, flags=re.MULTILINE)
    assert (stops, checks) == (2, 2)
    return deck


@pytest.mark.ngspice
def test_slow_edge_into_the_smallest_load_ends_after_its_input_edge(kit, cache, tmp_path):
    limits, driver = thresholds(kit), read_driver()
    run = arc_run(kit, NAND, NAND_ARC, [SLOWEST], [SMALLEST])
    [entry], [error] = run_arcs([run], kit, tmp_path / "run", 2, limits, progress=False)
    assert error is None, error
    job = real_job(kit, run, limits, driver)
    assert runner.cached(job, kit) == entry
    [end] = edge_ends(driver, limits, [SLOWEST])

    for edge, raw in zip(("rise", "fall"), read_plots(entry / "point_0.raw")):
        first, last = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        pin = raw.vector("v(a)")
        assert (pin[0], pin[-1]) == pytest.approx((first, last), abs=1e-6), edge
        assert end <= raw.time[-1] < job.checks["stops"][edge][0], edge
    stopped = measure_point(entry / "point_0.raw", NAND_ARC, VDD, limits, end, SLOWEST, SMALLEST)

    again = dataclasses.replace(job, deck=unstopped(job.deck), kind="unstopped", checks={})
    [whole], [error] = runner.run_jobs([again], kit, tmp_path / "run", 1, progress=False)
    assert error is None, error
    for edge, raw in zip(("rise", "fall"), read_plots(whole / "point_0.raw")):
        assert raw.time[-1] == pytest.approx(job.checks["stops"][edge][0], rel=1e-6), edge
    full = measure_point(whole / "point_0.raw", NAND_ARC, VDD, limits, end, SLOWEST, SMALLEST)

    for edge in ("rise", "fall"):
        assert stopped[f"capacitance_{edge}"] == pytest.approx(full[f"capacitance_{edge}"], rel=0.01), edge


# AN EDGE THAT NEVER ARRIVES

@pytest.mark.ngspice
def test_edge_that_never_arrives_fails_its_point_and_leaves_nothing(kit, cache, tmp_path):
    # With B at 0, Y stays at VDD whatever A does, so the rising edge on A never pulls Y down
    limits, driver = thresholds(kit), read_driver()
    arc = Arc("Y", "A", {"B": 0}, "negative_unate")
    run = arc_run(kit, NAND, arc, [FASTEST], [SMALLEST])
    entries, errors = run_arcs([run], kit, tmp_path / "run", 2, limits, progress=False)

    assert entries == [None]
    [backstop] = [schedule.stops["rise"] for schedule in probe_schedules(driver, limits, [FASTEST], [SMALLEST])]
    found = re.search(r"probe Y_A_B0: ngspice exited 1; failed at point 0: rise edge at slew (\S+) s, "
                      r"load (\S+) F, output not at its rail by (\S+) s", errors[0])
    assert found, errors[0]
    assert [float(value) for value in found.groups()] == pytest.approx([FASTEST, SMALLEST, backstop], rel=1e-6)

    assert [runner.cached(job, kit) for job in first_probe_jobs(run, limits, driver)] == [None, None]
    assert not deck_files(cache)


# A SECOND SIMULATION AT ONE POINT

SLEW = 0.3294e-9
LOAD = 23.4e-15
SETTLE = 20e-9


# The falling edge first, from VDD, then 20 ns to settle and the rising edge on
# the same driver waveform
def history_deck(run, step: float, stop: float) -> str:
    driver = read_driver()
    times = driver.scaled(SLEW)
    edge = [(time, VDD * (1 - share)) for time, share in zip(times, driver.shares)]
    edge += [(SETTLE + time, VDD * share) for time, share in zip(times, driver.shares)]
    points = " ".join(f"{spice_number(time)} {spice_number(volts)}" for time, volts in edge)
    shifts = " ".join(f"{shift_parameter(device.name)}=0" for device in run.cell.pmos)
    return f"""* {NAND} A to Y (B=1), a settled falling edge and then the rising edge
.lib cornerMOSlv.lib {run.corner.models}
.include netlist.sp
.temp {spice_number(run.corner.temperature)}
.option reltol=1e-4
Vdd VDD 0 {spice_number(VDD)}
Vss VSS 0 0
Vin A 0 PWL({points})
V_B B 0 {spice_number(VDD)}
X1 {" ".join(run.cell.ports)} {NAND} {shifts}
Cload Y 0 {spice_number(LOAD)}
.control
set num_threads=1
set filetype=binary
save v(a) v(y) i(vin)
tran {spice_number(step)} {spice_number(stop)} 0 {spice_number(step)}
write history.raw v(a) v(y) i(vin)
quit 0
.endc
.end
"""


@pytest.mark.ngspice
def test_rise_from_its_operating_point_matches_a_settled_history(kit, cache, tmp_path, ngspice):
    limits, driver = thresholds(kit), read_driver()
    run = arc_run(kit, NAND, NAND_ARC, [SLEW], [LOAD])
    [entry], [error] = run_arcs([run], kit, tmp_path / "run", 2, limits, progress=False)
    assert error is None, error
    job = real_job(kit, run, limits, driver)
    assert runner.cached(job, kit) == entry
    [step] = deck_list(job.deck, "rise_steps")
    [end] = edge_ends(driver, limits, [SLEW])
    own = measure_point(entry / "point_0.raw", NAND_ARC, VDD, limits, end, SLEW, LOAD)

    rise_end = read_plots(entry / "point_0.raw")[0].time[-1]
    ngspice(kit, tmp_path / "history", history_deck(run, step, SETTLE + rise_end), run.netlist)
    raw = read_raw(tmp_path / "history" / "history.raw")
    time, pin, out = raw.time, raw.vector("v(a)"), raw.vector("v(y)")
    assert np.interp(SETTLE, time, out) == pytest.approx(VDD, abs=1e-3)

    cell_fall = measure.delay(time, pin, out, VDD, "rise", "fall", SETTLE, 50.0, 50.0)
    fall_transition = measure.transition(time, out, VDD, "fall", SETTLE, 20.0, 80.0)
    print(f"\ncell_fall {own['cell_fall'] / PS:.4f} ps from the operating point, {cell_fall / PS:.4f} ps after "
          f"the settled fall; fall_transition {own['fall_transition'] / PS:.4f} ps and {fall_transition / PS:.4f} ps")
    assert cell_fall == pytest.approx(own["cell_fall"], abs=0.05 * PS)
    assert fall_transition == pytest.approx(own["fall_transition"], abs=0.05 * PS)
