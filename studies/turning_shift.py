import argparse
import json
import subprocess
import sys
from datetime import date
from pathlib import Path

from stave import kit as kitmod
from stave.characterize import TABLES, ArcRun, Thresholds, measure_arc, run_arcs
from stave.sim import SimError, one_cell, uniform_shifts
from stave.states import arcs

CELL = "sg13g2_mux2_1"
ARC = "X_A0_A10_S0"
SLEWS = (0.6408e-9, 1.263e-9, 2.5074e-9)
LOADS = (1e-15, 3.8e-15, 6.6e-15)
FIT_MV = (0.0, 5.0, 20.0, 35.0, 50.0)
UNSEEN_MV = (1.0, 10.0, 15.0, 27.0, 42.0)
CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mux2_1_turning_shift.json"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="mux2_1 A0 to X at slow slews and light loads, at the fit's "
                                                 "shifts and the check's unseen shifts, every pMOS alike")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/study/turning_shift"))
    arguments = parser.parse_args(argv)

    try:
        setup, logic = one_cell(CELL, arguments.build)
    except (kitmod.KitError, SimError) as error:
        print(f"turning_shift: error: {error}", file=sys.stderr)
        return 1
    arc = next(found for found in arcs(logic.states) if found.id == ARC)
    shifts = sorted(FIT_MV + UNSEEN_MV)

    # SIMULATION
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    devices = [device.name for device in logic.subcircuit.pmos]
    runs = [ArcRun(logic.subcircuit, logic.netlist, arc, setup.corner, SLEWS, LOADS, uniform_shifts(devices, shift))
            for shift in shifts]
    entries, errors = run_arcs(runs, setup.kit, arguments.build / "run", arguments.jobs, thresholds, progress=False)
    if any(errors):
        print("turning_shift: error: " + "; ".join(error for error in errors if error), file=sys.stderr)
        return 1

    # CASE FILE
    tables = {}
    for shift, entry in zip(shifts, entries):
        measured = measure_arc(entry, arc, list(SLEWS), list(LOADS), setup.corner.vdd, thresholds)["tables"]
        tables[f"{shift:g}"] = {name: measured[name].tolist() for name in TABLES}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    case = {
        "generated": f"python studies/turning_shift.py on {commit}, {date.today().isoformat()}; rerun it to change "
                     "this file",
        "cell": CELL, "arc": ARC, "vdd": setup.corner.vdd, "index_1": list(SLEWS), "index_2": list(LOADS),
        "fit_mv": list(FIT_MV), "unseen_mv": list(UNSEEN_MV), "shifts": tables,
    }
    CASE.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {CASE.relative_to(CASE.parent.parent.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
