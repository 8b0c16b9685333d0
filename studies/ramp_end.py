import argparse
import sys
from pathlib import Path

import numpy as np

from stave import kit as kitmod
from stave.characterize import ArcRun, Thresholds, edge_ends, measure_arc, run_arcs
from stave.driver import read_driver
from stave.measure import crossing
from stave.raw import read_plots
from stave.sim import SimError, one_cell, uniform_shifts
from stave.states import arcs

CELL = "sg13g2_nand2_2"
ARC = "Y_A_B1"
SLEW = 1.5741e-9
LOADS = np.linspace(100e-15, 340e-15, 25)
SHIFT_MV = 50.0


# The falling input edge is the second plot of a point, and the output then rises
# through its 80% threshold
def crossing_after_edge_end(entry: Path, number: int, end: float, vdd: float, upper_pct: float) -> float:
    raw = read_plots(entry / f"point_{number}.raw")[1]
    far = crossing(raw.time, raw.vector("v(y)"), vdd * upper_pct / 100, "rise")
    return far - end


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="rise_transition shift of nand2_2 A to Y across the end of the input edge")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/study/ramp_end"))
    arguments = parser.parse_args(argv)

    try:
        setup, logic = one_cell(CELL, arguments.build)
    except (kitmod.KitError, SimError) as error:
        print(f"ramp_end: error: {error}", file=sys.stderr)
        return 1
    corner = setup.corner
    arc = next(found for found in arcs(logic.states) if found.id == ARC)
    loads = [float(load) for load in LOADS]

    # SIMULATION
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    shifts = ({}, uniform_shifts([device.name for device in logic.subcircuit.pmos], SHIFT_MV))
    runs = [ArcRun(logic.subcircuit, logic.netlist, arc, corner, (SLEW,), tuple(loads), shift) for shift in shifts]
    entries, errors = run_arcs(runs, setup.kit, arguments.build / "run", arguments.jobs, thresholds, progress=False)
    if any(errors):
        print("ramp_end: error: " + "; ".join(error for error in errors if error), file=sys.stderr)
        return 1

    # MEASUREMENT
    fresh, shifted = (measure_arc(entry, arc, [SLEW], loads, corner.vdd, thresholds)["tables"] for entry in entries)
    [end] = edge_ends(read_driver(), thresholds, [SLEW])
    print(f"{CELL} {ARC} at {SLEW * 1e9:.4g} ns on the driver edge, every pMOS shifted by {SHIFT_MV:g} mV")
    print(f"{'load fF':>8}  {'rise_transition ps':>18}  {'shift ps':>8}  {'80% after edge end ps':>21}")
    for number, load in enumerate(loads):
        late = crossing_after_edge_end(entries[0], number, end, corner.vdd, thresholds.slew_upper_rise)
        value = fresh["rise_transition"][0, number]
        shift = shifted["rise_transition"][0, number] - value
        print(f"{load * 1e15:>8.1f}  {value * 1e12:>18.2f}  {shift * 1e12:>8.3f}  {late * 1e12:>21.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
