import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from stave import kit as kitmod
from stave.characterize import ArcRun, Thresholds, run_arcs
from stave.decks import spice_number
from stave.driver import read_driver
from stave.raw import read_plots
from stave.sim import SimError, one_cell
from stave.states import arcs

CELL = "sg13g2_o21ai_1"
ARC = "Y_A1_A20_B11"
POINTS = {"largest load, fastest slew": (18.6e-12, 300e-15), "smallest load, slowest slew": (2.5074e-9, 1e-15)}

# The earlier deck, run from a checkout of an earlier commit: one point, both edges
# of its straight ramp in one tran with the cell's settling window, and one bare tran
# of the rising ramp alone over one window
BEFORE = r"""
import json, sys, time, tempfile, subprocess, shutil
from pathlib import Path
from stave.characterize import arc_job, cell_timing, EDGE_START
from stave.runner import run_jobs
from stave.sim import one_cell
from stave.states import arcs
cell, arc_id, slew, load, folder = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), Path(sys.argv[5])
setup, logic = one_cell(cell, folder / "setup")
arc = next(found for found in arcs(logic.states) if found.id == arc_id)
timing = cell_timing(cell)
job = arc_job(logic.subcircuit, logic.netlist, arc, setup.corner, setup.corner.models, [slew], [load], {}, timing)
start = time.perf_counter()
entries, errors = run_jobs([job], setup.kit, folder / "run", 1, progress=False)
deck = time.perf_counter() - start
assert errors == [None], errors
period, step = timing.period(slew, load), timing.step(slew, load)
bare = f'''* bare
.lib cornerMOSlv.lib mos_tt
.include netlist.sp
.temp 25
.option reltol=1e-4
Vdd VDD 0 1.2
Vss VSS 0 0
Vin {arc.related_pin} 0 PWL(0 0 {EDGE_START} 0 {EDGE_START + slew / 0.6} 1.2)
{chr(10).join(f"V_{name} {name} 0 {1.2 * value}" for name, value in arc.side.items())}
X1 {" ".join(logic.subcircuit.ports)} {cell}
Cload {arc.pin} 0 {load}
.control
set num_threads=1
tran {step} {EDGE_START + period} 0 {step}
quit 0
.endc
.end
'''
work = folder / "bare"
work.mkdir(parents=True, exist_ok=True)
shutil.copy(setup.kit.spiceinit, work / ".spiceinit")
(work / "netlist.sp").write_text(logic.netlist)
(work / "deck.sp").write_text(bare)
start = time.perf_counter()
done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=setup.kit.environment(), capture_output=True)
assert done.returncode == 0
print(json.dumps({"deck": deck, "bare": time.perf_counter() - start, "step": step}))
"""


def bare_deck(logic, arc, corner, slew: float, load: float, step: float, stop: float) -> str:
    driver = read_driver()
    edge = " ".join(f"{spice_number(time)} {spice_number(corner.vdd * share)}"
                    for time, share in zip(driver.scaled(slew), driver.shares))
    side = "\n".join(f"V_{name} {name} 0 {spice_number(corner.vdd * value)}" for name, value in arc.side.items())
    return f"""* bare rising edge of {CELL} {ARC}
.lib cornerMOSlv.lib {corner.models}
.include netlist.sp
.temp {spice_number(corner.temperature)}
.option reltol=1e-4
Vdd VDD 0 {spice_number(corner.vdd)}
Vss VSS 0 0
Vin {arc.related_pin} 0 PWL({edge})
{side}
X1 {" ".join(logic.subcircuit.ports)} {CELL}
Cload {arc.pin} 0 {spice_number(load)}
.control
set num_threads=1
tran {spice_number(step)} {spice_number(stop)} 0 {spice_number(step)}
quit 0
.endc
.end
"""


def after(setup, logic, arc, slew: float, load: float, folder: Path) -> dict:
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    run = ArcRun(logic.subcircuit, logic.netlist, arc, setup.corner, (slew,), (load,), {})
    os.environ["STAVE_CACHE"] = str(folder / "cache")
    start = time.perf_counter()
    [entry], [error] = run_arcs([run], setup.kit, folder / "run", 1, thresholds, progress=False)
    deck = time.perf_counter() - start
    if error:
        raise SimError(error)
    deck_text = (entry / "deck.sp").read_text()
    step = float(next(line for line in deck_text.splitlines() if line.startswith("compose rise_steps")).split()[3])
    stop = read_plots(entry / "point_0.raw")[0].time[-1]

    work = folder / "bare"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_bytes(setup.kit.spiceinit.read_bytes())
    (work / "netlist.sp").write_text(logic.netlist)
    (work / "deck.sp").write_text(bare_deck(logic, arc, setup.corner, slew, load, step, stop))
    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=setup.kit.environment(), capture_output=True)
    bare = time.perf_counter() - start
    if done.returncode:
        raise SimError(f"bare deck failed in {work}")
    return {"deck": deck, "bare": bare, "step": step}


def before(checkout: Path, slew: float, load: float, folder: Path) -> dict:
    env = dict(os.environ, PYTHONPATH=str(checkout), STAVE_CACHE=str(folder / "cache"))
    done = subprocess.run([sys.executable, "-c", BEFORE, CELL, ARC, repr(slew), repr(load), str(folder)],
                          cwd=checkout, env=env, capture_output=True, text=True)
    if done.returncode:
        raise SimError(f"the earlier deck failed: {done.stderr.strip().splitlines()[-1]}")
    return json.loads(done.stdout.strip().splitlines()[-1])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"cost per point of {CELL} {ARC} against a bare transient")
    parser.add_argument("--before", type=Path, help="checkout of an earlier commit to run its deck too")
    arguments = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory() as scratch:
            setup, logic = one_cell(CELL, Path(scratch) / "setup")
            arc = next(found for found in arcs(logic.states) if found.id == ARC)
            print(f"{CELL} {ARC}, one point a deck from an empty cache, one worker")
            print(f"{'point':<28} {'deck':>6} {'s':>8} {'bare s':>8} {'ratio':>6} {'step ps':>8}")
            for name, (slew, load) in POINTS.items():
                runs = [("after", after(setup, logic, arc, slew, load, Path(scratch) / f"after_{slew}_{load}"))]
                if arguments.before:
                    runs.insert(0, ("before", before(arguments.before.resolve(), slew, load,
                                                     Path(scratch) / f"before_{slew}_{load}")))
                for label, result in runs:
                    print(f"{name:<28} {label:>6} {result['deck']:>8.3f} {result['bare']:>8.3f} "
                          f"{result['deck'] / result['bare']:>6.2f} {result['step'] * 1e12:>8.4g}")
    except (kitmod.KitError, SimError) as error:
        print(f"edge_cost: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
