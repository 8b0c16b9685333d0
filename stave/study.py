import datetime
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from stave import kit as kitmod
from stave.characterize import EDGES, TABLES, ArcRun, Thresholds, measure_arc, output_edge, refine_entries, run_arcs
from stave.check import bound
from stave.decks import render, spice_number
from stave.driver import (DRIVER_FILE, Driver, DriverError, edge_times, mean_shape, read_driver,
                          resample_to_tolerance, sample_shares, signoff_waveform)
from stave.files import read_text, write_atomic
from stave.interpolate import bilinear
from stave.measure import MeasureError, transition
from stave.netlist import Subcircuit
from stave.raw import RawError, read_plots, read_raw
from stave.runner import RAW_DIR, Job, run_jobs
from stave.schedule import StepRule
from stave.sim import PROJECT, Setup, cell_logic, kit_grid, uniform_shifts
from stave.states import Arc
from stave.states import arcs as find_arcs

# TIME-STEP RULE
# The value at 0 mV and its shifts at 1 and 50 mV must each repeat within 0.05 ps
# when the fine step is halved, when the margin or the spacing of the marks is
# doubled, and on a plain run at the output's fine step throughout; and every value
# when the driver waveform is resampled finer
STEP_SHIFTS_MV = (1.0, 50.0)
REPEAT_RULE = 0.05e-12
STEP_VARIANTS = (("fine step halved", StepRule.halved), ("margin doubled", StepRule.wider_margin),
                 ("spacing doubled", StepRule.wider_spacing), ("fixed step", StepRule.fixed))
# The second probe must give each output transition within this share of the run's
PROBE_RESOLUTION = 0.03

# BETWEEN-POINT SURFACES
# The shift surface is taken at 40 mV with every pMOS alike, near the largest
# group shift of the specification's condition
SHIFT_SURFACE_MV = 40.0
# A refined axis longer than this is named in the report with its cost
AXIS_POINTS_NOTED = 12
# Refinement stops only when every midpoint is within this share of the bound
TARGET = 1.0
# Lattice decks are split by slew rows so that more of them run side by side
ROWS_PER_DECK = 7

UNITS = {"index_1": "ns", "index_2": "pf"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class CellArcs:
    name: str
    subcircuit: Subcircuit
    netlist: str
    arcs: tuple[Arc, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


def arc_label(arc: Arc) -> str:
    side = " ".join(f"{name}={value}" for name, value in arc.side.items())
    return f"{arc.related_pin} to {arc.pin}" + (f" ({side})" if side else "")


def cell_arcs(setup: Setup, workers: int, progress: bool = True) -> list[CellArcs]:
    logic = cell_logic(setup, workers, progress)

    found = []
    for cell in setup.cells:
        arcs = tuple(find_arcs(logic[cell].states))
        if not arcs:
            raise StudyError(f"{cell}: the truth table gives no arc")
        grids = {kit_grid(setup, cell, arc.related_pin, arc.pin) for arc in arcs}
        # One refined grid serves every arc of a cell, so the arcs must start from one grid
        if len(grids) != 1:
            raise StudyError(f"{cell}: the kit gives its arcs {len(grids)} different grids")
        index_1, index_2 = grids.pop()
        found.append(CellArcs(cell, logic[cell].subcircuit, logic[cell].netlist, arcs, index_1, index_2))
    return found


def _raise(errors) -> None:
    failed = [error for error in errors if error]
    if failed:
        raise StudyError(f"{len(failed)} deck(s) failed:\n  " + "\n  ".join(failed))


def _uniform(cell: CellArcs, millivolts: float) -> dict[str, float]:
    return uniform_shifts([device.name for device in cell.subcircuit.pmos], millivolts)


def _measure(entry, arc: Arc, index_1, index_2, setup: Setup) -> dict:
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    try:
        return measure_arc(entry, arc, index_1, index_2, setup.corner.vdd, thresholds)["tables"]
    except (MeasureError, RawError) as error:
        raise StudyError(f"{arc.id}: {error}") from error


# TIME-STEP STUDY

# A quantity at one entry, and again under a variant of the step rule or with the
# finer waveform
@dataclass(frozen=True)
class RepeatRow:
    cell: str
    arc: str
    entry: str
    slew: float
    load: float
    table: str
    quantity: str
    value: float
    repeat: float
    variant: str = "fine step halved"

    @property
    def difference(self) -> float:
        return self.repeat - self.value

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= REPEAT_RULE


def worst_repeat(rows: list[RepeatRow]) -> RepeatRow:
    if not rows:
        raise StudyError("no repeated value to rank")
    return max(rows, key=lambda row: abs(row.difference))


# Entries by their position on both axes: the four corners of each grid
STUDY_ENTRIES = (("fast slew, small load", 0, 0), ("fast slew, large load", 0, -1),
                 ("slow slew, small load", -1, 0), ("slow slew, large load", -1, -1))


# The four corners of a grid are the four points of one small deck
def grid_corners(cell: CellArcs) -> tuple[tuple[float, float], tuple[float, float]]:
    return (cell.index_1[0], cell.index_1[-1]), (cell.index_2[0], cell.index_2[-1])


# Steps an edge at one entry, the rule's and the fixed step's, and the second probe's
# output transition against the rule's own at 0 mV
@dataclass(frozen=True)
class EdgeCost:
    cell: str
    arc: str
    entry: str
    edge: str
    steps: int
    fixed_steps: int
    probe_transition: float
    transition: float

    @property
    def resolution(self) -> float:
        return self.probe_transition / self.transition - 1


@dataclass
class StepStudy:
    fraction: float
    rows: list
    costs: list

    @property
    def passed(self) -> bool:
        return all(row.passed for row in self.rows) and all(abs(cost.resolution) <= PROBE_RESOLUTION
                                                            for cost in self.costs)


def timestep_study(setup: Setup, cells: list[CellArcs], rule: StepRule, workers: int,
                   progress: bool = True) -> StepStudy:
    corner = setup.corner
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    plan = []
    for cell in cells:
        slews, loads = grid_corners(cell)
        for arc in cell.arcs:
            for shift in (0.0, *STEP_SHIFTS_MV):
                plan.append((cell, arc, slews, loads, shift,
                             ArcRun(cell.subcircuit, cell.netlist, arc, corner, slews, loads, _uniform(cell, shift))))

    names = ["rule", *(name for name, _ in STEP_VARIANTS)]
    values, steps = {}, {}
    for name, step_rule in zip(names, (rule, *(variant(rule) for _, variant in STEP_VARIANTS))):
        entries, errors = run_arcs([item[-1] for item in plan], setup.kit, setup.build / "run", workers, thresholds,
                                   progress, step_rule)
        _raise(errors)
        for (cell, arc, slews, loads, shift, _), entry in zip(plan, entries):
            values[(cell.name, arc.id, name, shift)] = _measure(entry, arc, slews, loads, setup)
            if shift == 0.0:
                steps[(cell.name, arc.id, name)] = edge_steps(entry, len(slews) * len(loads))

    rows, costs = [], []
    for cell in cells:
        slews, loads = grid_corners(cell)
        for arc in cell.arcs:
            probes = _probe_values(setup, cell, arc, slews, loads, thresholds, rule)
            for entry, i, j in STUDY_ENTRIES:
                point = (i % 2) * 2 + (j % 2)
                for edge_number, edge in enumerate(EDGES):
                    table = f"{output_edge(arc, edge)}_transition"
                    costs.append(EdgeCost(cell.name, arc_label(arc), entry, edge,
                                          steps[(cell.name, arc.id, "rule")][point][edge_number],
                                          steps[(cell.name, arc.id, "fixed step")][point][edge_number],
                                          float(probes[table][i, j]),
                                          float(values[(cell.name, arc.id, "rule", 0.0)][table][i, j])))
                for table in TABLES:
                    def value(name, shift):
                        return float(values[(cell.name, arc.id, name, shift)][table][i, j])
                    for variant, _ in STEP_VARIANTS:
                        rows.append(RepeatRow(cell.name, arc_label(arc), entry, cell.index_1[i], cell.index_2[j],
                                              table, "value", value("rule", 0.0), value(variant, 0.0), variant))
                        for shift in STEP_SHIFTS_MV:
                            rows.append(RepeatRow(cell.name, arc_label(arc), entry, cell.index_1[i],
                                                  cell.index_2[j], table, f"shift at {shift:g} mV",
                                                  value("rule", shift) - value("rule", 0.0),
                                                  value(variant, shift) - value(variant, 0.0), variant))
    return StepStudy(rule.fraction, rows, costs)


# Accepted time points of the rising and the falling edge of each point
def edge_steps(entry: Path, points: int) -> list[tuple[int, int]]:
    found = []
    for number in range(points):
        plots = read_plots(Path(entry) / f"point_{number}.raw")
        if len(plots) != len(EDGES):
            raise StudyError(f"{entry} point {number} holds {len(plots)} plots, not one for each input edge")
        found.append(tuple(len(plot.time) for plot in plots))
    return found


# The 0 mV second probe that set the rule's schedule, read back from the cache
def _probe_values(setup: Setup, cell: CellArcs, arc: Arc, slews, loads, thresholds, rule: StepRule) -> dict:
    run = ArcRun(cell.subcircuit, cell.netlist, arc, setup.corner, slews, loads, {})
    entry = refine_entries(run, setup.kit, thresholds, read_driver())[0]
    if entry is None:
        raise StudyError(f"{cell.name} {arc.id}: the second probe at 0 mV is not in the cache")
    return _measure(entry, arc, slews, loads, setup)


def fix_step(setup: Setup, cells: list[CellArcs], fraction: float, attempts: int, workers: int,
             progress: bool = True) -> tuple[float | None, list[StepStudy]]:
    tried = []
    for _ in range(attempts):
        result = timestep_study(setup, cells, replace(StepRule(), fraction=fraction), workers, progress)
        tried.append(result)
        if result.passed:
            return fraction, tried
        fraction /= 2
    return None, tried


def step_report(result: StepStudy) -> str:
    rows, fraction = result.rows, result.fraction
    lines = []
    for cell in dict.fromkeys(row.cell for row in rows):
        own = [row for row in rows if row.cell == cell]
        lines += [f"#### {cell}, step fraction 1/{1 / fraction:g}", ""]
        lines.append("| Arc | Entry | Table | Quantity | Variant | Rule (ps) | Variant (ps) | Difference (ps) |")
        lines.append("|---|---|---|---|---|---|---|---|")
        # Only the largest difference of each arc, entry and quantity is printed
        kept = {}
        for row in own:
            key = (row.arc, row.entry, row.quantity)
            if key not in kept or abs(row.difference) > abs(kept[key].difference):
                kept[key] = row
        for row in kept.values():
            where = f"{row.entry} ({row.slew * 1e12:.4g} ps, {row.load * 1e15:.4g} fF)"
            lines.append(
                f"| {row.arc} | {where} | {row.table} | {row.quantity} | {row.variant} | {row.value * 1e12:.4f} "
                f"| {row.repeat * 1e12:.4f} | {row.difference * 1e12:+.4f}{'' if row.passed else ' (misses)'} |"
            )
        lines.append("")

    lines += ["| Variant | Largest difference (ps) | Where |", "|---|---|---|"]
    for variant, _ in STEP_VARIANTS:
        worst = worst_repeat([row for row in rows if row.variant == variant])
        lines.append(f"| {variant} | {worst.difference * 1e12:+.4f} | {worst.cell} {worst.arc} {worst.entry} "
                     f"{worst.table} {worst.quantity} |")
    lines.append("")

    lines += ["| Entry | Steps an edge, rule (mean / most) | Fixed step (mean / most) | Probe transition, "
              "largest error |", "|---|---|---|---|"]
    for entry, _, _ in STUDY_ENTRIES:
        own = [cost for cost in result.costs if cost.entry == entry]
        if not own:
            continue
        rule_steps = [cost.steps for cost in own]
        fixed_steps = [cost.fixed_steps for cost in own]
        resolution = max(own, key=lambda cost: abs(cost.resolution))
        lines.append(f"| {entry} | {np.mean(rule_steps):.0f} / {max(rule_steps)} | {np.mean(fixed_steps):.0f} / "
                     f"{max(fixed_steps)} | {100 * resolution.resolution:+.2f}% ({resolution.cell} "
                     f"{resolution.arc} {resolution.edge}) |")
    lines.append("")

    worst = worst_repeat(rows)
    resolution = max(result.costs, key=lambda cost: abs(cost.resolution))
    lines.append(
        f"Largest difference {worst.difference * 1e12:+.4f} ps ({worst.cell} {worst.arc} {worst.entry} "
        f"{worst.table} {worst.quantity}, {worst.variant}), rule {REPEAT_RULE * 1e12:g} ps; largest probe "
        f"transition error {100 * resolution.resolution:+.2f}%, rule {100 * PROBE_RESOLUTION:g}%: "
        f"{'holds' if result.passed else 'fails'}."
    )
    return "\n".join(lines)


# DRIVER WAVEFORM STUDY
DRIVER_CELL = "sg13g2_inv_1"
DRIVER_STAGES = 3
DRIVER_FANOUT = 4
DRIVER_STEP = 0.05e-12
# Every resampled shape is judged against one with twice its middle shares
DRIVER_TOLERANCE = 1.5625e-5
DRIVER_ATTEMPTS = 4
DENSE_INTERVALS = 2000
@dataclass
class DriverStudy:
    rise: float
    fall: float
    difference: float
    difference_share: float
    dense: Driver
    tried: list = field(default_factory=list)
    shape: Driver | None = None
    tolerance: float | None = None


# A chain of like stages after a straight ramp; the last stage's output is the edge.
# Each stage output drives the next stage and side loads up to the fanout, the last
# one side loads only, and each side load drives a full fanout of sinks.
def driver_stages(cell: str, stages: int = DRIVER_STAGES, fanout: int = DRIVER_FANOUT) -> tuple[str, str]:
    lines = []
    node = "in"
    for stage in range(1, stages + 1):
        lines.append(f"Xstage_{stage} stage_{stage} {node} VDD VSS {cell}")
        node = f"stage_{stage}"
    for stage in range(1, stages + 1):
        sides = fanout if stage == stages else fanout - 1
        for side in range(1, sides + 1):
            lines.append(f"Xside_{stage}_{side} side_{stage}_{side} stage_{stage} VDD VSS {cell}")
            lines += [f"Xsink_{stage}_{side}_{sink} sink_{stage}_{side}_{sink} side_{stage}_{side} VDD VSS {cell}"
                      for sink in range(1, fanout + 1)]
    return "\n".join(lines), node


def driver_job(kit, corner) -> tuple[Job, str]:
    text = kitmod.subcircuit(kit, DRIVER_CELL)
    stages, edge = driver_stages(DRIVER_CELL)
    deck = render("driver", cell=DRIVER_CELL, corner=corner.name, models=corner.models, netlist="netlist.sp",
                  temperature=spice_number(corner.temperature), vdd=spice_number(corner.vdd), stages=stages,
                  edge=edge, ramp_start="50p", ramp_end="100p", fall_start="2n", fall_end="2.05n",
                  step=spice_number(DRIVER_STEP), stop="4n", raw_dir=RAW_DIR)
    return Job("driver", DRIVER_CELL, f"{DRIVER_STAGES} stages at a fanout of {DRIVER_FANOUT}", deck, text,
               raw_files=1), edge


def measured_driver(entry: Path, edge: str, vdd: float) -> DriverStudy:
    try:
        raw = read_raw(entry / "point_0.raw")
        time, volts = raw.time, raw.vector(f"v({edge})")
    except RawError as error:
        raise StudyError(f"driver deck: {error}") from error
    shares = sample_shares(DENSE_INTERVALS)[1:-1]
    first = time < 2e-9
    edges = {}
    try:
        for part in (first, ~first):
            rising = volts[part][-1] > vdd / 2
            edges["rise" if rising else "fall"] = (
                edge_times(time[part], volts[part], vdd, rising, shares),
                transition(time[part], volts[part], vdd, "rise" if rising else "fall", 0.0))
        if set(edges) != {"rise", "fall"}:
            raise StudyError("the driver deck's two edges do not rise and fall")
        gaps = np.abs(edges["rise"][0] - edges["fall"][0])
        dense = mean_shape(edges["rise"][0], edges["fall"][0], shares)
    except (DriverError, MeasureError) as error:
        raise StudyError(f"driver deck: {error}") from error
    return DriverStudy(edges["rise"][1], edges["fall"][1], float(gaps.max()), float(shares[int(gaps.argmax())]),
                       dense)


def resampling_rows(setup: Setup, cells: list[CellArcs], coarse: Driver, fine: Driver, workers: int,
                    progress: bool) -> list[RepeatRow]:
    thresholds = Thresholds.from_kit(setup.liberty.thresholds)
    plan = []
    for cell in cells:
        slews, loads = grid_corners(cell)
        for arc in cell.arcs:
            plan.append((cell, arc, slews, loads,
                         ArcRun(cell.subcircuit, cell.netlist, arc, setup.corner, slews, loads, {})))
    values = []
    for shape in (coarse, fine):
        entries, errors = run_arcs([item[-1] for item in plan], setup.kit, setup.build / "run", workers, thresholds,
                                   progress, driver=shape)
        _raise(errors)
        values.append([measure_arc(entry, arc, slews, loads, setup.corner.vdd, thresholds, shape)["tables"]
                       for (_, arc, slews, loads, _), entry in zip(plan, entries)])
    rows = []
    for number, (cell, arc, slews, loads, _) in enumerate(plan):
        for entry, i, j in STUDY_ENTRIES:
            for table in TABLES:
                rows.append(RepeatRow(cell.name, arc_label(arc), entry, cell.index_1[i], cell.index_2[j], table,
                                      "value", float(values[0][number][table][i, j]),
                                      float(values[1][number][table][i, j]), "finer waveform"))
    return rows


def driver_study(setup: Setup, cells: list[CellArcs], tolerance: float, workers: int,
                 progress: bool = True) -> DriverStudy:
    job, edge = driver_job(setup.kit, setup.corner)
    entries, errors = run_jobs([job], setup.kit, setup.build / "run", 1, progress, "driver deck")
    _raise(errors)
    result = measured_driver(entries[0], edge, setup.corner.vdd)
    for _ in range(DRIVER_ATTEMPTS):
        coarse = resample_to_tolerance(result.dense, tolerance)
        fine = resample_to_tolerance(result.dense, tolerance / 4)
        rows = resampling_rows(setup, cells, coarse, fine, workers, progress)
        result.tried.append((tolerance, len(coarse.times), len(fine.times), rows))
        if all(row.passed for row in rows):
            result.shape, result.tolerance = coarse, tolerance
            break
        tolerance /= 4
    return result


def driver_report(result: DriverStudy) -> str:
    lines = [f"Edge taken: rise {result.rise * 1e12:.2f} ps and fall {result.fall * 1e12:.2f} ps from 20% to 80%.",
             f"Normalised rise and fall differ by up to {result.difference:.3f} of the 20% to 80% time, "
             f"at {100 * result.difference_share:g}% of the swing.", ""]
    for tolerance, count, finer, rows in result.tried:
        worst = worst_repeat(rows)
        lines.append(f"Chord tolerance {tolerance:g} of the swing ({count} points) against {tolerance / 4:g} "
                     f"({finer} points): "
                     f"largest move {worst.difference * 1e12:+.4f} ps ({worst.cell} {worst.arc} {worst.entry} "
                     f"{worst.table}), rule {REPEAT_RULE * 1e12:g} ps: {'holds' if worst.passed else 'fails'}.")
    return "\n".join(lines)


def driver_toml(result: DriverStudy, command: str, commit: str, date: str) -> str:
    shape = result.shape
    worst = worst_repeat(result.tried[-1][-1])
    return "\n".join([
        f"# Generated by `{command}` on {commit}, {date}; rerun it to change this file.",
        f"# The output edge of {DRIVER_CELL} in a chain of like stages at a fanout of {DRIVER_FANOUT}, the mean of",
        "# its rising and falling edge, with time in units of its 20% to 80% time. A falling",
        "# input takes the mirror image, 1 - share, on the same times.",
        f"times = [{', '.join(f'{value:.9g}' for value in shape.times)}]",
        f"shares = [{', '.join(f'{value:.9g}' for value in shape.shares)}]",
        "",
        "[run]",
        f'command = "{command}"',
        f'commit = "{commit}"',
        f'date = "{date}"',
        f"rise_ps = {result.rise * 1e12:.3f}",
        f"fall_ps = {result.fall * 1e12:.3f}",
        f"rise_fall_difference = {result.difference:.4f}",
        f"rise_fall_difference_share = {result.difference_share:g}",
        f"tolerance = {result.tolerance:g}",
        f"resampling_ps = {worst.difference * 1e12:+.4f}",
    ]) + "\n"


# The signoff configurations carry the same points as their [models] waveform
SIGNOFF_CONFIGURATIONS = ("signoff/sample.toml", "signoff/stave.toml")
SIGNOFF_WAVEFORM = re.compile(r"^waveform = \[.*?^\]$", re.MULTILINE | re.DOTALL)


# Only the waveform block is replaced, as text, so that comments and every other key
# of the file stay as they were. The rewritten file must read back as the old one
# with the new waveform and nothing else changed.
def rewrite_waveform(text: str, driver: Driver, name: str) -> str:
    if len(SIGNOFF_WAVEFORM.findall(text)) != 1:
        raise StudyError(f"{name} needs one [models] waveform block of one point a line to rewrite")
    try:
        old = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{name} is garbled: {error}") from error
    rewritten = SIGNOFF_WAVEFORM.sub(lambda _: signoff_waveform(driver), text)
    try:
        new = tomllib.loads(rewritten)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{name}: the rewritten waveform does not read back: {error}") from error
    models = new.get("models", {})
    expected = np.column_stack([driver.times, driver.shares])
    try:
        points = np.asarray(models.get("waveform"), dtype=float)
    except (TypeError, ValueError):
        points = None
    if points is None or points.shape != expected.shape or not np.allclose(points, expected, rtol=1e-8, atol=0):
        raise StudyError(f"{name}: the rewritten [models] waveform does not read back as the new edge")
    kept = {**new, "models": {key: value for key, value in models.items() if key != "waveform"}}
    before = {**old, "models": {key: value for key, value in old.get("models", {}).items() if key != "waveform"}}
    if kept != before:
        raise StudyError(f"{name}: rewriting the waveform would change another key of the file")
    return rewritten


def write_driver(result: DriverStudy, command: str, path: Path = DRIVER_FILE, project: Path = PROJECT) -> list[str]:
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=project, capture_output=True, text=True)
    commit = done.stdout.strip() if done.returncode == 0 else "outside git"
    configurations = {}
    for name in SIGNOFF_CONFIGURATIONS:
        text = read_text(project / name, "signoff configuration", StudyError)
        configurations[name] = rewrite_waveform(text, result.shape, name)
    write_atomic(path, driver_toml(result, command, commit, datetime.date.today().isoformat()))
    read_driver(path)
    for name, text in configurations.items():
        write_atomic(project / name, text)
    return [f"wrote {path.relative_to(project)}", *(f"wrote the [models] waveform of {name}" for name in configurations)]


# BETWEEN-POINT STUDY

@dataclass(frozen=True)
class PointError:
    arc: str
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float
    axis: str
    interval: tuple[float, float]
    kind: str = "total"

    @property
    def error(self) -> float:
        return self.interpolated - self.simulated

    @property
    def percent(self) -> float:
        return 100 * self.error / abs(self.simulated) if self.simulated else math.inf

    @property
    def ratio(self) -> float:
        return abs(self.error) / bound(self.simulated, self.kind)


def lattice(index) -> list[float]:
    values = list(index)
    points = [values[0]]
    for lower, upper in zip(values, values[1:]):
        points += [_midpoint(lower, upper), upper]
    return points


def _midpoint(lower: float, upper: float) -> float:
    # Twelve digits, so that the refined lists read back from TOML render the same decks
    return float(f"{(lower + upper) / 2:.12g}")


def between_point_errors(arc: str, table: str, index_1, index_2, values, kind: str = "total") -> list[PointError]:
    values = np.asarray(values, dtype=float)
    lattice_1, lattice_2 = lattice(index_1), lattice(index_2)
    if values.shape != (len(lattice_1), len(lattice_2)):
        raise StudyError(f"{arc} {table}: lattice values have shape {values.shape}, "
                         f"expected ({len(lattice_1)}, {len(lattice_2)})")
    grid_values = values[::2, ::2]

    errors = []
    for i, slew in enumerate(lattice_1):
        for j, load in enumerate(lattice_2):
            if i % 2 == 0 and j % 2 == 0:
                continue
            simulated = values[i, j]

            # Curvature along each axis on which the point is a midpoint, from
            # simulated values only; the larger one names the axis to refine
            bends = {}
            if i % 2:
                bends["index_1"] = abs(simulated - (values[i - 1, j] + values[i + 1, j]) / 2)
            if j % 2:
                bends["index_2"] = abs(simulated - (values[i, j - 1] + values[i, j + 1]) / 2)
            axis = max(bends, key=lambda name: (bends[name], name == "index_1"))
            position = i if axis == "index_1" else j
            index = index_1 if axis == "index_1" else index_2
            interval = (index[position // 2], index[position // 2 + 1])

            interpolated = bilinear(index_1, index_2, grid_values, slew, load)
            errors.append(PointError(arc, table, slew, load, float(simulated), interpolated, axis, interval, kind))
    return errors


def worst(errors: list[PointError]) -> PointError:
    if not errors:
        raise StudyError("no between-point error to rank")
    return max(errors, key=lambda error: (error.ratio, abs(error.error)))


def refinement(errors: list[PointError], share: float = TARGET) -> dict[tuple[str, tuple[float, float]], PointError]:
    chosen = {}
    for error in errors:
        if error.ratio <= share:
            continue
        key = (error.axis, error.interval)
        if key not in chosen or worst([chosen[key], error]) is error:
            chosen[key] = error
    return dict(sorted(chosen.items()))


@dataclass(frozen=True)
class Added:
    axis: str
    value: float
    round: int
    cause: PointError


@dataclass
class GridStudy:
    cell: str
    index_1: list[float]
    index_2: list[float]
    kit_index_1: list[float]
    kit_index_2: list[float]
    rounds: list[list[PointError]] = field(default_factory=list)
    added: list[Added] = field(default_factory=list)
    done: bool = False


def grid_study(setup: Setup, cells: list[CellArcs], rounds: int, workers: int,
               progress: bool = True, log=None, target: float = TARGET,
               shift_mv: float | None = SHIFT_SURFACE_MV) -> list[GridStudy]:
    time_unit = setup.liberty.time_unit_s
    load_unit = setup.liberty.capacitance_unit_f
    studies = {}
    for cell in cells:
        index_1 = [float(f"{value / time_unit:.12g}") for value in cell.index_1]
        index_2 = [float(f"{value / load_unit:.12g}") for value in cell.index_2]
        studies[cell.name] = GridStudy(cell.name, index_1, index_2, list(index_1), list(index_2))

    for number in range(1, rounds + 1):
        active = [cell for cell in cells if not studies[cell.name].done]
        if not active:
            break
        plan = []
        for cell in active:
            study = studies[cell.name]
            slews = [value * time_unit for value in lattice(study.index_1)]
            loads = [value * load_unit for value in lattice(study.index_2)]
            for arc in cell.arcs:
                for start in range(0, len(slews), ROWS_PER_DECK):
                    rows = slews[start:start + ROWS_PER_DECK]
                    for shift in (0.0,) if shift_mv is None else (0.0, shift_mv):
                        run = ArcRun(cell.subcircuit, cell.netlist, arc, setup.corner, tuple(rows), tuple(loads),
                                     _uniform(cell, shift))
                        plan.append((cell, arc, shift, rows, loads, run))
        thresholds = Thresholds.from_kit(setup.liberty.thresholds)
        entries, errors = run_arcs([item[-1] for item in plan], setup.kit, setup.build / "run", workers, thresholds,
                                   progress)
        _raise(errors)

        measured = {}
        for (cell, arc, shift, rows, loads, _), entry in zip(plan, entries):
            chunk = _measure(entry, arc, rows, loads, setup)
            measured.setdefault((cell.name, arc.id, shift), []).append(chunk)
        found = {cell.name: [] for cell in active}
        for cell in active:
            study = studies[cell.name]
            for arc in cell.arcs:
                for table in TABLES:
                    fresh = np.concatenate([chunk[table] for chunk in measured[(cell.name, arc.id, 0.0)]])
                    found[cell.name] += between_point_errors(arc_label(arc), table, study.index_1, study.index_2,
                                                             fresh)
                    if shift_mv is None:
                        continue
                    shifted = np.concatenate([chunk[table] for chunk in measured[(cell.name, arc.id, shift_mv)]])
                    found[cell.name] += between_point_errors(arc_label(arc), table, study.index_1, study.index_2,
                                                             shifted - fresh, kind="shift")
        for cell in active:
            study = studies[cell.name]
            study.rounds.append(found[cell.name])
            additions = refinement(found[cell.name], target)
            if log:
                log(round_line(study, number, additions))
            if not additions:
                study.done = True
                continue
            if number == rounds:
                continue
            for (axis, (lower, upper)), cause in additions.items():
                value = _midpoint(lower, upper)
                study.added.append(Added(axis, value, number, cause))
                index = study.index_1 if axis == "index_1" else study.index_2
                index.append(value)
                index.sort()
    return list(studies.values())


def round_line(study: GridStudy, number: int, additions: dict) -> str:
    text = f"round {number} {study.cell}: {len(study.index_1)} x {len(study.index_2)} grid"
    for kind in ("total", "shift"):
        found = [error for error in study.rounds[-1] if error.kind == kind]
        if found:
            top = worst(found)
            text += (f", worst {top.arc} {_surface(top)} at {_where(top)} {top.percent:+.2f}% "
                     f"{top.error * 1e12:+.2f} ps ({top.ratio:.2f} of the bound)")
    for (axis, interval), cause in additions.items():
        text += (f"\n  split {axis} {interval[0]:g} to {interval[1]:g} for {cause.arc} {_surface(cause)} at "
                 f"{_where(cause)} {cause.percent:+.2f}% {cause.error * 1e12:+.2f} ps ({cause.ratio:.2f})")
    return text


def worst_by_table(errors: list[PointError]) -> dict[tuple[str, str, str], PointError]:
    grouped = {}
    for error in errors:
        grouped.setdefault((error.arc, error.table, error.kind), []).append(error)
    return {key: worst(group) for key, group in grouped.items()}


def _surface(error: PointError) -> str:
    return error.table if error.kind == "total" else f"{error.table} shift"


def _where(error: PointError) -> str:
    return f"{error.slew * 1e3:.5g} ps, {error.load * 1e3:.5g} fF"


def _error_text(error: PointError) -> str:
    return f"{error.percent:+.2f} | {error.error * 1e12:+.2f} | {error.ratio:.2f}"


def grid_report(study: GridStudy) -> str:
    lines = [f"#### {study.cell}", ""]
    first, last = worst_by_table(study.rounds[0]), worst_by_table(study.rounds[-1])
    lines.append("| Arc | Surface | Kit grid: at | % | ps | of bound | Refined grid: at | % | ps | of bound |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    for key, before in first.items():
        after = last[key]
        lines.append(f"| {key[0]} | {_surface(before)} | {_where(before)} | {_error_text(before)} "
                     f"| {_where(after)} | {_error_text(after)} |")
    lines.append("")
    if study.added:
        lines.append("| Round | Axis | Added | Interval | Called for by | At | % | ps |")
        lines.append("|---|---|---|---|---|---|---|---|")
        for added in study.added:
            cause = added.cause
            unit = "ns" if added.axis == "index_1" else "pF"
            lines.append(
                f"| {added.round} | {added.axis} | {added.value:g} {unit} | {cause.interval[0]:g} to {cause.interval[1]:g} "
                f"| {cause.arc} {_surface(cause)} | {_where(cause)} | {cause.percent:+.2f} | {cause.error * 1e12:+.2f} |"
            )
    else:
        lines.append("No point added.")
    lines.append("")
    rounds = len(study.rounds)
    state = "every midpoint within the target" if study.done else "midpoints still outside the target"
    lines.append(f"{rounds} lattice round(s), {len(study.index_1)} x {len(study.index_2)} grid, {state}.")
    long_axes = [f"{axis} has {len(index)} points" for axis, index in (("index_1", study.index_1),
                                                                        ("index_2", study.index_2))
                 if len(index) > AXIS_POINTS_NOTED]
    if long_axes:
        points = len(study.index_1) * len(study.index_2)
        kit = len(study.kit_index_1) * len(study.kit_index_2)
        lines.append(f"Past {AXIS_POINTS_NOTED} points on an axis: {' and '.join(long_axes)}, so each deck of "
                     f"the cell runs {points} points, {points / kit:.2f} times the kit grid's {kit}.")
    return "\n".join(lines)


def grid_toml(study: GridStudy, command: str) -> str:
    lines = [f"# Generated by `stave study grid` ({command}); rerun it to change this file."]
    if not study.done and study.rounds:
        lines += _unfinished_lines(study)
    lines += [
        f"index_1_ns = [{', '.join(_number(value) for value in study.index_1)}]",
        f"index_2_pf = [{', '.join(_number(value) for value in study.index_2)}]",
    ]
    for added in study.added:
        cause = added.cause
        lines += [
            "",
            "[[added]]",
            f'axis = "{added.axis}_{UNITS[added.axis]}"',
            f"value = {_number(added.value)}",
            f"interval = [{_number(cause.interval[0])}, {_number(cause.interval[1])}]",
            f"round = {added.round}",
            f'arc = "{cause.arc}"',
            f'table = "{cause.table}"',
            f'surface = "{cause.kind}"',
            f"slew_ns = {_number(cause.slew)}",
            f"load_pf = {_number(cause.load)}",
            f"percent = {cause.percent:.2f}",
            f"ps = {cause.error * 1e12:.2f}",
        ]
    return "\n".join(lines) + "\n"


# A grid still outside the target names the worst midpoint of each surface in
# its last round, the round that measured this very grid
def _unfinished_lines(study: GridStudy) -> list[str]:
    lines = [f"# Still outside the target after {len(study.rounds)} round(s); this is the grid the last round measured."]
    for kind in ("total", "shift"):
        found = [error for error in study.rounds[-1] if error.kind == kind]
        if found:
            top = worst(found)
            lines.append(f"# Worst {kind} midpoint: {top.arc} {_surface(top)} at {_where(top)}, "
                         f"{top.percent:+.2f}% {top.error * 1e12:+.2f} ps, {top.ratio:.2f} of the bound.")
    return lines


def _number(value: float) -> str:
    text = f"{value:.12g}"
    return text if any(mark in text for mark in ".e") else f"{text}.0"


def write_grids(studies: list[GridStudy], command: str, folder: Path = PROJECT / "grids",
                unfinished_too: bool = False) -> list[str]:
    unfinished = [study.cell for study in studies if not study.done]
    if unfinished and not unfinished_too:
        raise StudyError(f"no grid written: {', '.join(unfinished)} still outside the target")
    done = []
    for study in studies:
        path = folder / f"{study.cell}.toml"
        if study.added:
            path.write_text(grid_toml(study, command))
            done.append(f"wrote grids/{path.name}")
        elif path.is_file():
            path.unlink()
            done.append(f"removed grids/{path.name}: the kit grid holds the bound")
    return done


if __name__ == "__main__":
    from stave.cli import main

    sys.exit(main(["study", *sys.argv[1:]]))
