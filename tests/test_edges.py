import numpy as np
import pytest

import stave.kit
from arc_runs import PS, deck_list, real_job
from stave import measure
from stave.characterize import ArcRun, Thresholds, edge_ends, measure_point, run_arcs
from stave.decks import spice_number
from stave.driver import read_driver
from stave.kit_liberty import kit_liberty_path, read_kit_liberty
from stave.netlist import parse_subcircuit, shift_parameter, shifted_netlist
from stave.raw import read_plots, read_raw
from stave.states import Arc


def corner_thresholds(kit, corner: str) -> Thresholds:
    return Thresholds.from_kit(read_kit_liberty(kit_liberty_path(kit.root, corner)).thresholds)


def run_of(kit, cell: str, arc: Arc, corner: str, slews, loads, shifts=None) -> ArcRun:
    text = stave.kit.subcircuit(kit, cell)
    return ArcRun(parse_subcircuit(text), shifted_netlist(text), arc, stave.kit.corner(corner), tuple(slews),
                  tuple(loads), shifts or {})


# SLOW CORNER

# With the settling window, these two inv_1 points at ss stopped 17 mV and 11 mV short
# of 1% of the rail; each edge now runs until its output has arrived
@pytest.mark.ngspice
def test_inverter_edges_arrive_at_the_slow_corner(kit, cache, tmp_path):
    limits = corner_thresholds(kit, "ss")
    arc = Arc("Y", "A", {}, "negative_unate")
    vdd = stave.kit.corner("ss").vdd
    for slew, load in ((0.0186e-9, 64.8e-15), (2.5074e-9, 300e-15)):
        run = run_of(kit, "sg13g2_inv_1", arc, "ss", [slew], [load])
        [entry], [error] = run_arcs([run], kit, tmp_path / "run", 1, limits, progress=False)
        assert error is None, error
        rise, fall = read_plots(entry / "point_0.raw")
        assert rise.vector("v(y)")[-1] == pytest.approx(0.0, abs=0.01 * vdd)
        assert fall.vector("v(y)")[-1] == pytest.approx(vdd, abs=0.01 * vdd)
        [end] = edge_ends(read_driver(), limits, [slew])
        values = measure_point(entry / "point_0.raw", arc, vdd, limits, end, slew, load)
        assert values["rise_transition"] > 0 and values["fall_transition"] > 0


# A SHIFT AFTER A SETTLED EDGE

MUX = "sg13g2_mux2_1"
MUX_ARC = Arc("X", "A0", {"A1": 0, "S": 0}, "positive_unate")
MUX_SLEW = 0.0186e-9
MUX_LOAD = 300e-15
SHIFT = 0.05
WAIT = 30e-9


# The rising edge first, then 30 ns for the output to settle and the falling edge,
# the case in which a window too short for the first edge moved the second
def history_deck(run: ArcRun, shift: float, step: float, stop: float) -> str:
    driver = read_driver()
    times = driver.scaled(MUX_SLEW)
    vdd = run.corner.vdd
    edge = [(time, vdd * share) for time, share in zip(times, driver.shares)]
    edge += [(WAIT + time, vdd * (1 - share)) for time, share in zip(times, driver.shares)]
    points = " ".join(f"{spice_number(time)} {spice_number(volts)}" for time, volts in edge)
    shifts = " ".join(f"{shift_parameter(device.name)}={spice_number(shift)}" for device in run.cell.pmos)
    return f"""* {MUX} A0 to X (A1=0, S=0), a settled rising edge and then the falling edge
.lib cornerMOSlv.lib {run.corner.models}
.include netlist.sp
.temp {spice_number(run.corner.temperature)}
.option reltol=1e-4
Vdd VDD 0 {spice_number(vdd)}
Vss VSS 0 0
Vin A0 0 PWL({points})
V_A1 A1 0 0
V_S S 0 0
X1 {" ".join(run.cell.ports)} {MUX} {shifts}
Cload X 0 {spice_number(MUX_LOAD)}
.control
set num_threads=1
set filetype=binary
save v(a0) v(x)
tran {spice_number(step)} {spice_number(stop)} 0 {spice_number(step)}
write history.raw v(a0) v(x)
quit 0
.endc
.end
"""


# A listed miss: net5 floats behind XP3 and XP4 while S = 0, and keeps for microseconds
# the charge that the rising edge left on it, where the operating point has it at its
# leakage balance (project:review:floating_node_history in signoff/pending)
@pytest.mark.xfail(strict=True, reason="mux2_1 net5 keeps the charge of the edge before for microseconds")
@pytest.mark.ngspice
def test_fall_shift_from_its_operating_point_matches_a_settled_history(kit, cache, tmp_path, ngspice):
    limits, driver = corner_thresholds(kit, "tt"), read_driver()
    vdd = stave.kit.corner("tt").vdd
    runs = [run_of(kit, MUX, MUX_ARC, "tt", [MUX_SLEW], [MUX_LOAD],
                   {device.name: shift for device in parse_subcircuit(stave.kit.subcircuit(kit, MUX)).pmos})
            for shift in (0.0, SHIFT)]
    entries, errors = run_arcs(runs, kit, tmp_path / "run", 2, limits, progress=False)
    assert errors == [None, None], errors
    [end] = edge_ends(driver, limits, [MUX_SLEW])
    own = [measure_point(entry / "point_0.raw", MUX_ARC, vdd, limits, end, MUX_SLEW, MUX_LOAD)["cell_fall"]
           for entry in entries]

    # Same largest step as the fall edge of STAVE's deck
    [step] = deck_list(real_job(kit, runs[0], limits, driver).deck, "fall_steps")
    fall_end = read_plots(entries[1] / "point_0.raw")[1].time[-1]
    history = []
    for shift, run in zip((0.0, SHIFT), runs):
        folder = tmp_path / f"history_{shift * 1e3:g}mV"
        ngspice(kit, folder, history_deck(run, shift, step, WAIT + fall_end), run.netlist)
        raw = read_raw(folder / "history.raw")
        time, pin, out = raw.time, raw.vector("v(a0)"), raw.vector("v(x)")
        assert np.interp(WAIT, time, out) == pytest.approx(vdd, abs=1e-3 * vdd)
        history.append(measure.delay(time, pin, out, vdd, "fall", "fall", WAIT, 50.0, 50.0))

    print(f"\ncell_fall shift at 50 mV: {(own[1] - own[0]) / PS:.4f} ps from its own operating point, "
          f"{(history[1] - history[0]) / PS:.4f} ps after a settled rise")
    assert own[1] - own[0] == pytest.approx(history[1] - history[0], abs=0.05 * PS)
