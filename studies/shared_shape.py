import argparse
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from stave import kit as kitmod
from stave.characterize import ArcRun, Thresholds, measure_arc, run_arcs
from stave.sim import SimError, kit_grid, one_cell
from stave.states import arcs

CELL = "sg13g2_buf_8"
INPUT_PMOS = "XP0"
OUTPUT_PMOS = "XP1"
REFERENCE_MV = 35.0
FLOOR_PS = 0.05
SHIFT_BOUND = (0.10, 0.5)


def condition_shift(probability: float, years: float = 10.0, k_mv: float = 30.0) -> float:
    return k_mv * (probability * years) ** (1 / 6)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="shared-shape ageing case on sg13g2_buf_8 cell_rise")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/study/shared_shape"))
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)

    try:
        setup, logic = one_cell(CELL, arguments.build)
    except (kitmod.KitError, SimError) as error:
        print(f"shared_shape: error: {error}", file=sys.stderr)
        return 1
    corner = setup.corner
    cell, netlist = logic.subcircuit, logic.netlist
    arc = arcs(logic.states)[0]
    index_1, index_2 = (list(values) for values in kit_grid(setup, CELL, arc.related_pin, arc.pin))

    # Input pMOS is stressed while A = 0, the output pMOS while A = 1
    v_input = condition_shift(1 - 0.58)
    v_output = condition_shift(0.58)
    runs = {
        "fresh": {},
        "uniform_35": {INPUT_PMOS: 35.0, OUTPUT_PMOS: 35.0},
        "uniform_input": {INPUT_PMOS: v_input, OUTPUT_PMOS: v_input},
        "uniform_output": {INPUT_PMOS: v_output, OUTPUT_PMOS: v_output},
        "input_35": {INPUT_PMOS: 35.0},
        "output_35": {OUTPUT_PMOS: 35.0},
        "input_20": {INPUT_PMOS: 20.0},
        "input_50": {INPUT_PMOS: 50.0},
        "output_20": {OUTPUT_PMOS: 20.0},
        "output_50": {OUTPUT_PMOS: 50.0},
        "condition": {INPUT_PMOS: v_input, OUTPUT_PMOS: v_output},
    }
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    requests = [ArcRun(cell, netlist, arc, corner, tuple(index_1), tuple(index_2),
                       {device: mv * 1e-3 for device, mv in shifts.items()}) for shifts in runs.values()]
    entries, errors = run_arcs(requests, setup.kit, arguments.build / "run", arguments.jobs, thresholds)
    failed = [error for error in errors if error]
    if failed:
        print("shared_shape: error: " + "; ".join(failed), file=sys.stderr)
        return 1
    tables = {}
    for name, entry in zip(runs, entries):
        measured = measure_arc(entry, arc, index_1, index_2, corner.vdd, thresholds)
        tables[name] = {table: values * 1e12 for table, values in measured["tables"].items()}

    # PREDICTIONS
    rows = []
    for table in ("cell_rise", "rise_transition"):
        fresh = tables["fresh"][table]
        true_shift = tables["condition"][table] - fresh
        scale = tables["uniform_35"][table] - fresh
        small = np.abs(scale) < FLOOR_PS
        safe = np.where(small, 1.0, scale)
        shape_input = np.where(small, v_input / REFERENCE_MV, (tables["uniform_input"][table] - fresh) / safe)
        shape_output = np.where(small, v_output / REFERENCE_MV, (tables["uniform_output"][table] - fresh) / safe)
        shared = (tables["input_35"][table] - fresh) * shape_input + (tables["output_35"][table] - fresh) * shape_output
        own = (_through_zero(tables, table, "input", v_input) + _through_zero(tables, table, "output", v_output))
        bound = np.maximum(SHIFT_BOUND[0] * np.abs(true_shift), SHIFT_BOUND[1])
        for label, predicted in (("shared shape S(v)", shared), ("own shape per group", own)):
            error = predicted - true_shift
            worst = np.unravel_index(np.argmax(np.abs(error) - bound), error.shape)
            rows.append((table, label, int(np.sum(np.abs(error) > bound)), error.size,
                         float(error[worst]), float(bound[worst]), float(true_shift[worst]),
                         index_1[worst[0]] * 1e12, index_2[worst[1]] * 1e15))

    report = _report(rows, v_input, v_output)
    print(report)
    if arguments.report:
        arguments.report.write_text(report)
    return 0


def _through_zero(tables, table, group, shift_mv):
    fresh = tables["fresh"][table]
    low = tables[f"{group}_20"][table] - fresh
    high = tables[f"{group}_50"][table] - fresh
    # Quadratic through the origin and the responses at 20 and 50 mV
    b = (high / 50.0 - low / 20.0) / (50.0 - 20.0)
    a = low / 20.0 - b * 20.0
    return a * shift_mv + b * shift_mv ** 2


def _report(rows, v_input, v_output) -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    lines = [
        "# Shared shape against own shape on sg13g2_buf_8",
        "",
        f"Run: `python3 studies/shared_shape.py --report doc/shared_shape_study.md`, commit {commit}"
        f"{' with uncommitted changes' if dirty else ''}, {date.today().isoformat()}, tt, kit grid of the A to X arc.",
        "",
        f"Condition: 10 years, probability 0.58, K = 30 mV, so the input pMOS {INPUT_PMOS} carries "
        f"{v_input:.1f} mV and the output pMOS {OUTPUT_PMOS} {v_output:.1f} mV. The reference is a direct run "
        "with both shifts in place. The shift bound is 10% of the simulated shift or 0.5 ps.",
        "",
        "The shared shape scales each group's 35 mV response by the uniform response, as the ageing step "
        "was first planned. Uniform runs at the two shifts stand in for the fitted m(v). The own shape "
        "passes a quadratic through zero and each group's own runs at 20 and 50 mV.",
        "",
        "| Table | Prediction | Points past the bound | Worst error (ps) | Bound there (ps) | Simulated shift (ps) | Slew (ps) | Load (fF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for table, label, misses, count, error, bound, shift, slew, load in rows:
        lines.append(f"| {table} | {label} | {misses} of {count} | {error:+.3f} | {bound:.3f} | {shift:+.3f} | {slew:.1f} | {load:.1f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
