import time

import pytest

from stave import characterize
from stave.characterize import run_arcs
from stave.decks import spice_number
from stave.driver import read_driver
from stave.netlist import shift_parameter
from stave.raw import read_plots
from stave.states import arcs
from arc_runs import VDD, arc_run, real_schedules, thresholds
from test_stress import dc_states

CELL = "sg13g2_o21ai_1"
ARC = "Y_A1_A20_B11"
POINTS = (("largest load, fastest slew", 18.6e-12, 0.3e-12), ("smallest load, slowest slew", 2.5074e-9, 1e-15))


# One tran of the rising driver edge with the deck's largest step and marks, stopped
# where the deck's rise plot ended
def bare_deck(run, slew: float, load: float, step: float, marks, stop: float) -> str:
    driver = read_driver()
    edge = " ".join(f"{spice_number(time)} {spice_number(VDD * share)}"
                    for time, share in zip(driver.scaled(slew), driver.shares))
    sides = "\n".join(f"V_{name} {name} 0 {spice_number(VDD * value)}" for name, value in run.arc.side.items())
    shifts = " ".join(f"{shift_parameter(device.name)}=0" for device in run.cell.pmos)
    return f"""* {CELL} {run.arc.id}, one tran of the rising edge
.lib cornerMOSlv.lib {run.corner.models}
.include netlist.sp
.temp {spice_number(run.corner.temperature)}
.option reltol=1e-4
Vdd VDD 0 {spice_number(VDD)}
Vss VSS 0 0
Vin {run.arc.related_pin} 0 PWL({edge})
Vwindow window 0 PWL({" ".join(f"{spice_number(time)} {number % 2}" for number, time in enumerate(marks))})
Rwindow window 0 1meg
{sides}
X1 {" ".join(run.cell.ports)} {CELL} {shifts}
Cload {run.arc.pin} 0 {spice_number(load)}
.control
set num_threads=1
set filetype=binary
save v({run.arc.related_pin.lower()}) v({run.arc.pin.lower()}) i(vin)
tran {spice_number(step)} {spice_number(stop)} 0 {spice_number(step)}
write point.raw v({run.arc.related_pin.lower()}) v({run.arc.pin.lower()}) i(vin)
quit 0
.endc
.end
"""


@pytest.mark.benchmark
@pytest.mark.ngspice
def test_arc_point_cost(kit, cache, tmp_path, ngspice, monkeypatch):
    _, states = dc_states(kit, tmp_path / "states", CELL)
    [arc] = [arc for arc in arcs(states) if arc.id == ARC]
    limits, driver = thresholds(kit), read_driver()

    # run_arcs runs its two kinds of probe and then its real decks, each through one call of run_jobs
    spent = []
    run_jobs = characterize.run_jobs

    def timed(*arguments, **options):
        start = time.perf_counter()
        result = run_jobs(*arguments, **options)
        spent.append(time.perf_counter() - start)
        return result

    monkeypatch.setattr(characterize, "run_jobs", timed)

    print(f"\n{CELL} {arc.id}, one point a deck from an empty cache, 1 worker")
    for name, slew, load in POINTS:
        run = arc_run(kit, CELL, arc, [slew], [load])
        spent.clear()
        [entry], [error] = run_arcs([run], kit, tmp_path / "run", 1, limits, progress=False)
        assert error is None, error
        first_time, second_time, deck_time = spent
        probe_time = first_time + second_time

        [schedule] = real_schedules(kit, run, limits, driver)
        step, marks = schedule.steps["rise"], schedule.windows["rise"].times()
        rise_end = read_plots(entry / "point_0.raw")[0].time[-1]
        folder = tmp_path / f"bare_{slew:g}_{load:g}"
        start = time.perf_counter()
        ngspice(kit, folder, bare_deck(run, slew, load, step, marks, rise_end), run.netlist)
        bare_time = time.perf_counter() - start
        assert (folder / "point.raw").is_file()

        print(f"{name} ({slew * 1e12:g} ps, {load * 1e15:g} fF): step {step * 1e12:.4g} ps, rise plot ends at "
              f"{rise_end * 1e9:.4g} ns")
        print(f"  probes {probe_time:.3f} s (four decks), real deck {deck_time:.3f} s (two edges), "
              f"bare transient of the rising edge {bare_time:.3f} s")
        print(f"  probe / bare {probe_time / bare_time:.2f}, real deck / bare {deck_time / bare_time:.2f}, "
              f"both / bare {(probe_time + deck_time) / bare_time:.2f}")
