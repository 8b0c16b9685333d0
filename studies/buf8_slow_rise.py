import argparse
import sys
from pathlib import Path

from stave import kit as kitmod
from stave.characterize import ArcRun, Thresholds, measure_arc, run_arcs
from stave.sim import SimError, one_cell
from stave.states import arcs

CELL = "sg13g2_buf_8"
SLEWS = [0.0186e-9, 2.5074e-9]
LOADS = [1e-15, 187.2e-15]

# Shifts of 10 years at K = 30 mV: 42.43 mV where the stress probability is 0.8,
# 33.67 mV where it is 0.2. XP0 is stressed while A = 0, XP1 while A = 1.
CONDITIONS = {
    "0.8": {"XP0": 0.03367, "XP1": 0.04243},
    "0.2": {"XP0": 0.04243, "XP1": 0.03367},
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="buf_8 cell_rise shift at fast and slow input slews")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/study/buf8_slow_rise"))
    arguments = parser.parse_args(argv)

    try:
        setup, logic = one_cell(CELL, arguments.build)
    except (kitmod.KitError, SimError) as error:
        print(f"buf8_slow_rise: error: {error}", file=sys.stderr)
        return 1
    corner = setup.corner
    [arc] = arcs(logic.states)

    # SIMULATION
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    shifts = [{}] + list(CONDITIONS.values())
    runs = [ArcRun(logic.subcircuit, logic.netlist, arc, corner, tuple(SLEWS), tuple(LOADS), shift) for shift in shifts]
    entries, errors = run_arcs(runs, setup.kit, arguments.build / "run", arguments.jobs, thresholds, progress=False)
    if any(errors):
        print("buf8_slow_rise: error: " + "; ".join(error for error in errors if error), file=sys.stderr)
        return 1

    # MEASUREMENT
    fresh, *aged = (measure_arc(entry, arc, SLEWS, LOADS, corner.vdd, thresholds)["tables"]["cell_rise"]
                    for entry in entries)
    print(f"{CELL} {arc.id} cell_rise, shift at each input probability")
    heading = f"{'slew ns':>8}  {'load fF':>8}  {'fresh ps':>9}"
    print(heading + "".join(f"  {'p ' + name + ' ps':>9}" for name in CONDITIONS))
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            row = f"{slew * 1e9:>8.4g}  {load * 1e15:>8.4g}  {fresh[i, j] * 1e12:>9.2f}"
            row += "".join(f"  {(table[i, j] - fresh[i, j]) * 1e12:>+9.3f}" for table in aged)
            print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
