import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stave import kit as kitmod
from stave.age import library_of_aged_corner
from stave.bounds import shift_bound, total_bound
from stave.characterize import TABLES, ArcRun, Thresholds, TimingError, measure_arc, run_arcs
from stave.files import save_figure, write_atomic
from stave.fit import FitError, predict, read_record
from stave.interpolate import TableError, bilinear
from stave.kit_liberty import KitLiberty
from stave.measure import MeasureError
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.raw import RawError
from stave.sim import library_name, uniform_shifts
from stave.states import Arc

# JUDGED SETS
UNSEEN_MV = (1.0, 10.0, 15.0, 27.0, 42.0)
OFF_GRID_MV = (0.0, 10.0)
SETS = ("unseen", "off_grid", "aged")
WORST_COUNT = 10

# Histogram bins of |error| / bound; the last bin holds every miss
BIN_WIDTH = 0.1


class CheckError(Exception):
    pass


def bound(simulated: float, kind: str) -> float:
    return total_bound(simulated) if kind == "total" else shift_bound(simulated)


# POINTS

@dataclass(frozen=True)
class Point:
    cell: str
    judged: str
    kind: str
    arc: str
    table: str
    slew: float
    load: float
    shift: str
    simulated: float
    predicted: float

    @property
    def error(self) -> float:
        return self.predicted - self.simulated

    @property
    def bound(self) -> float:
        return bound(self.simulated, self.kind)

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.bound

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound

    @property
    def place(self) -> str:
        return "off grid" if self.judged == "off_grid" or self.shift.endswith("off grid") else "grid"

    def where(self) -> str:
        return (f"{self.arc} {self.table}, {self.slew * 1e9:.4g} ns, {self.load * 1e12:.4g} pF, "
                f"{self.shift}")

    def as_dict(self) -> dict:
        return {"cell": self.cell, "set": self.judged, "kind": self.kind, "arc": self.arc, "table": self.table,
                "slew_ns": self.slew * 1e9, "load_pf": self.load * 1e12, "shift": self.shift,
                "simulated_ps": self.simulated * 1e12, "predicted_ps": self.predicted * 1e12,
                "error_ps": self.error * 1e12, "bound_ps": self.bound * 1e12, "passed": self.passed}


def _order(point: Point):
    return (-point.ratio, -abs(point.error), point.cell, point.judged, point.kind, point.arc, point.table,
            point.slew, point.load, point.shift)


def worst(points: list[Point], count: int = WORST_COUNT) -> list[Point]:
    return sorted(points, key=_order)[:count]


def compare(cell: str, judged: str, arc: str, table: str, slews, loads, shift: str, simulated, predicted,
            fresh_simulated=None, fresh_predicted=None) -> list[Point]:
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if simulated.shape != (len(slews), len(loads)) or predicted.shape != simulated.shape:
        raise CheckError(f"{cell} {arc} {table} at {shift}: simulated {simulated.shape} and predicted "
                         f"{predicted.shape} tables do not match {len(slews)} x {len(loads)} points")
    points = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            points.append(Point(cell, judged, "total", arc, table, slew, load, shift,
                                float(simulated[i, j]), float(predicted[i, j])))
    if fresh_simulated is None:
        return points
    fresh_simulated = np.asarray(fresh_simulated, dtype=float)
    fresh_predicted = np.asarray(fresh_predicted, dtype=float)
    if fresh_simulated.shape != simulated.shape or fresh_predicted.shape != simulated.shape:
        raise CheckError(f"{cell} {arc} {table} at {shift}: fresh tables {fresh_simulated.shape} and "
                         f"{fresh_predicted.shape} do not match {len(slews)} x {len(loads)} points")
    simulated_shift = simulated - fresh_simulated
    predicted_shift = predicted - fresh_predicted
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            points.append(Point(cell, judged, "shift", arc, table, slew, load, shift,
                                float(simulated_shift[i, j]), float(predicted_shift[i, j])))
    return points


# OFF-GRID POINTS

def middle_interval(axis) -> int:
    return (len(axis) - 2) // 2


def off_grid_axis(axis) -> list[float]:
    values = [float(value) for value in axis]
    if (len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values)
            or any(upper <= lower for lower, upper in zip(values, values[1:]))):
        raise CheckError(f"index list {values} needs two or more positive values that rise strictly")
    intervals = sorted({0, middle_interval(values), len(values) - 2})
    return [math.sqrt(values[k] * values[k + 1]) for k in intervals]


def interpolated(index_1, index_2, table, slews, loads) -> np.ndarray:
    try:
        return np.array([[bilinear(index_1, index_2, table, slew, load) for load in loads] for slew in slews])
    except TableError as error:
        raise CheckError(str(error)) from error


# LIBERTY TABLES

@dataclass(frozen=True)
class LibraryTables:
    name: str
    # (pin, related_pin, when) -> table -> (index_1 s, index_2 s, values s)
    arcs: dict


def read_library_tables(header: Path, fragment: Path) -> LibraryTables:
    from liberty.parser import parse_liberty

    from stave.kit_liberty import KitLibertyError, library_units, plain

    texts = []
    for path, what in ((header, "library header"), (fragment, "cell fragment")):
        if not Path(path).is_file():
            raise CheckError(f"no {what} {path}")
        try:
            texts.append(Path(path).read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"cannot read {what} {path}: {error}") from error
    try:
        library = parse_liberty(texts[0] + texts[1] + "}\n")
    except Exception as error:
        raise CheckError(f"{fragment}: does not parse as Liberty with {header}: {error}") from error
    try:
        time_unit, load_unit = library_units(library)
    except (KitLibertyError, ValueError) as error:
        raise CheckError(f"{header}: {error}") from error

    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise CheckError(f"{fragment}: holds {len(cells)} cell groups, not one")
    arcs = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (plain(pin.args[0]), plain(timing.get("related_pin", "")), plain(timing.get("when", "")))
            tables = {}
            for group in timing.groups:
                if group.group_name not in TABLES:
                    continue
                try:
                    slews = group.get_array("index_1").ravel() * time_unit
                    loads = group.get_array("index_2").ravel() * load_unit
                    values = group.get_array("values") * time_unit
                except Exception as error:
                    raise CheckError(f"{fragment}: {key} {group.group_name} is garbled: {error}") from error
                if values.shape != (len(slews), len(loads)):
                    raise CheckError(f"{fragment}: {key} {group.group_name} has {values.shape} values for "
                                     f"{len(slews)} x {len(loads)} indices")
                tables[group.group_name] = (slews, loads, values)
            missing = [name for name in TABLES if name not in tables]
            if missing:
                raise CheckError(f"{fragment}: {key} has no {', '.join(missing)}")
            arcs[key] = tables
    return LibraryTables(plain(library.args[0]), arcs)


def library_arc(tables: LibraryTables, arc: dict, where: Path) -> dict:
    key = (arc["pin"], arc["related_pin"], arc.get("when", ""))
    if key not in tables.arcs:
        raise CheckError(f"{where}: no timing group for {arc['related_pin']} to {arc['pin']}"
                         f"{' when ' + arc['when'] if arc.get('when') else ''}")
    found = tables.arcs[key]
    for name in TABLES:
        slews, loads, _ = found[name]
        if not (np.allclose(slews, arc["index_1"], rtol=1e-5) and np.allclose(loads, arc["index_2"], rtol=1e-5)):
            raise CheckError(f"{where}: {arc['id']} {name} has other index lists than the sim record")
    return found


# INPUTS

@dataclass
class CellInputs:
    record: dict
    fit: dict | None
    arcs: dict
    # aged corner -> summary, or None where stave age left the cell out
    aged: dict = field(default_factory=dict)


def _read(path: Path, what: str) -> dict:
    try:
        data = read_record(path)
    except FitError as error:
        raise CheckError(f"{what} {error}") from None
    if not isinstance(data, dict):
        raise CheckError(f"{what} {path}: not a JSON object")
    return data


def _arcs(record: dict, path: Path) -> dict:
    arcs = {}
    try:
        for arc in record["arcs"]:
            arcs[arc["id"]] = Arc(arc["pin"], arc["related_pin"], dict(arc["side"]), arc["timing_sense"])
            for name in ("index_1", "index_2"):
                if not arc[name] or not all(value > 0 for value in arc[name]):
                    raise CheckError(f"{path}: {arc['id']} {name} must hold positive values")
            for name in TABLES:
                np.asarray(arc["shifts"]["0"][name], dtype=float).reshape(len(arc["index_1"]), len(arc["index_2"]))
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: garbled sim record ({type(error).__name__}: {error})") from None
    if not arcs:
        raise CheckError(f"{path}: the sim record holds no arc")
    return arcs


def _fit_arcs(fit: dict, record: dict, path: Path) -> dict:
    try:
        fitted = {arc["id"]: arc for arc in fit["arcs"]}
        shifts = [float(value) for value in fit["shifts_mv"]]
        if fit["cell"] != record["cell"] or float(fit["vdd"]) != float(record["vdd"]):
            raise CheckError(f"{path}: fits {fit['cell']} at {fit['vdd']} V, not {record['cell']} "
                             f"at {record['vdd']} V")
        for arc in record["arcs"]:
            if arc["id"] not in fitted:
                raise CheckError(f"{path}: no fit of arc {arc['id']}")
            for name in TABLES:
                table = fitted[arc["id"]]["tables"][name]
                # A fit whose d0 is not the 0 mV run was made from another simulation
                if not np.array_equal(np.asarray(table["d0"], dtype=float),
                                      np.asarray(arc["shifts"]["0"][name], dtype=float)):
                    raise CheckError(f"{path}: {arc['id']} {name} d0 differs from the sim record; "
                                     "run stave fit again")
                for key in ("vt0", "alpha", "kappa"):
                    values = np.asarray(table[key], dtype=float)
                    if values.shape != (len(arc["index_1"]), len(arc["index_2"])) or not np.all(np.isfinite(values)):
                        raise CheckError(f"{path}: {arc['id']} {name} {key} is not a finite table of the grid")
                try:
                    predict(table, arc["index_1"], 0.0, float(record["vdd"]))
                except FitError as error:
                    raise CheckError(f"{path}: {arc['id']} {name}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: garbled fit ({type(error).__name__}: {error})") from None
    if not shifts or min(shifts) != 0:
        raise CheckError(f"{path}: fitted shifts {shifts} do not start at 0 mV")
    return fitted


def aged_corners(build: Path, corner: str) -> list[str]:
    folder = Path(build) / "age"
    return sorted(path.name for path in folder.glob(f"{corner}_*") if path.is_dir())


def load_inputs(build: Path, corner: str, cells: list[str], fit_folder: Path, sets, unseen_mv, off_grid_mv) -> dict:
    inputs = {}
    conditions = aged_corners(build, corner) if "aged" in sets else []
    for cell in cells:
        sim_path = Path(build) / "sim" / corner / f"{cell}.json"
        record = _read(sim_path, "sim record")
        if record.get("cell") != cell or record.get("corner") != corner:
            raise CheckError(f"{sim_path}: holds {record.get('cell')} at {record.get('corner')}")
        arcs = _arcs(record, sim_path)
        fit = None
        if "unseen" in sets or "off_grid" in sets:
            fit_path = Path(fit_folder) / corner / f"{cell}.json"
            fit = _read(fit_path, "fit")
            fitted = _fit_arcs(fit, record, fit_path)
            largest = max(float(value) for value in fit["shifts_mv"])
            judged = (list(unseen_mv) if "unseen" in sets else []) + (list(off_grid_mv) if "off_grid" in sets else [])
            beyond = [value for value in judged if value > largest]
            if beyond:
                raise CheckError(f"{fit_path}: fitted up to {largest:g} mV, so {beyond[0]:g} mV would be "
                                 "extrapolated")
            fit = {**fit, "by_arc": fitted}
        entry = CellInputs(record, fit, arcs)
        for aged in conditions:
            summary_path = Path(build) / "age" / aged / f"{cell}.json"
            if not summary_path.is_file():
                entry.aged[aged] = None
                continue
            summary = _read(summary_path, "ageing summary")
            try:
                shifts = {name: float(value) for name, value in summary["shifts_mv"].items()}
            except (KeyError, TypeError, ValueError, AttributeError):
                raise CheckError(f"{summary_path}: no per-pMOS shifts_mv") from None
            if sorted(shifts) != sorted(record["pmos"]):
                raise CheckError(f"{summary_path}: shifts name {sorted(shifts)}, the cell has {record['pmos']}")
            entry.aged[aged] = shifts
        inputs[cell] = entry
    return inputs


# RUNS

@dataclass(frozen=True)
class Run:
    cell: str
    arc: str
    label: str
    slews: tuple
    loads: tuple


def off_grid_points(arc: dict) -> tuple[tuple, tuple]:
    return tuple(off_grid_axis(arc["index_1"])), tuple(off_grid_axis(arc["index_2"]))


def plan_runs(inputs: dict, sets, unseen_mv, off_grid_mv) -> list[tuple[Run, dict]]:
    runs = []
    for cell, entry in inputs.items():
        pmos = entry.record["pmos"]
        for arc in entry.record["arcs"]:
            grid = (tuple(arc["index_1"]), tuple(arc["index_2"]))
            off = off_grid_points(arc)
            if "unseen" in sets:
                for shift in unseen_mv:
                    runs.append((Run(cell, arc["id"], f"{shift:g} mV", *grid), uniform_shifts(pmos, shift)))
            if _needs_off_grid(entry, sets):
                shifts = off_grid_mv if "off_grid" in sets else (0.0,)
                for shift in shifts:
                    runs.append((Run(cell, arc["id"], f"{shift:g} mV off", *off), uniform_shifts(pmos, shift)))
            for aged, millivolts in entry.aged.items():
                if millivolts is None:
                    continue
                volts = {name: value * 1e-3 for name, value in millivolts.items()}
                runs.append((Run(cell, arc["id"], aged, *grid), volts))
                runs.append((Run(cell, arc["id"], f"{aged} off", *off), volts))
    return runs


# The aged set compares shifts off the grid with the 0 mV off-grid run
def _needs_off_grid(entry: CellInputs, sets) -> bool:
    return "off_grid" in sets or any(entry.aged.values())


def simulate(kit: kitmod.Kit, corner: kitmod.Corner, liberty: KitLiberty, inputs: dict, runs, build: Path,
             workers: int, progress: bool) -> dict[Run, dict]:
    subcircuits = {}
    for cell in inputs:
        text = kitmod.subcircuit(kit, cell)
        subcircuits[cell] = (parse_subcircuit(text), shifted_netlist(text))
    thresholds = Thresholds.from_kit(liberty.thresholds)
    requests = []
    for run, shifts in runs:
        subcircuit, netlist = subcircuits[run.cell]
        arc = inputs[run.cell].arcs[run.arc]
        requests.append(ArcRun(subcircuit, netlist, arc, corner, tuple(run.slews), tuple(run.loads), shifts))
    try:
        entries, errors = run_arcs(requests, kit, Path(build) / "run", workers, thresholds, progress)
    except TimingError as error:
        raise CheckError(str(error)) from error
    failed = [error for error in errors if error]
    if failed:
        raise CheckError(f"{len(failed)} check deck(s) failed:\n  " + "\n  ".join(failed))

    measured = {}
    for (run, _), entry in zip(runs, entries):
        arc = inputs[run.cell].arcs[run.arc]
        try:
            result = measure_arc(entry, arc, list(run.slews), list(run.loads), corner.vdd, thresholds)
        except (MeasureError, RawError) as error:
            raise CheckError(f"{run.cell} {run.arc} at {run.label}: {error}") from error
        measured[run] = result["tables"]
    return measured


# JUDGEMENT

def judge(inputs: dict, measured: dict, sets, unseen_mv, off_grid_mv, build: Path, corner: str) -> dict:
    points = {}
    fresh_library = library_name(kitmod.corner(corner))
    for cell, entry in inputs.items():
        found = points.setdefault(cell, [])
        record = entry.record
        vdd = float(record["vdd"])
        fresh_tables = None
        if _needs_off_grid(entry, sets):
            fresh_tables = read_library_tables(
                Path(build) / "lib" / fresh_library / "header.lib",
                Path(build) / "lib" / fresh_library / "cells" / f"{cell}.lib")
        aged_tables = {}
        for aged, millivolts in entry.aged.items():
            if millivolts is not None:
                folder = Path(build) / "lib" / library_of_aged_corner(kitmod.corner(corner), aged)
                aged_tables[aged] = (read_library_tables(folder / "header.lib", folder / "cells" / f"{cell}.lib"),
                                     folder)

        for arc in record["arcs"]:
            grid = (tuple(arc["index_1"]), tuple(arc["index_2"]))
            off = off_grid_points(arc)
            fresh = {name: np.asarray(arc["shifts"]["0"][name], dtype=float) for name in TABLES}

            # unseen uniform shifts against m(v)
            if "unseen" in sets:
                fitted = entry.fit["by_arc"][arc["id"]]
                for shift in unseen_mv:
                    run = measured[Run(cell, arc["id"], f"{shift:g} mV", *grid)]
                    for name in TABLES:
                        model = predict(fitted["tables"][name], arc["index_1"], shift * 1e-3, vdd)
                        found += compare(cell, "unseen", arc["id"], name, *grid, f"{shift:g} mV", run[name], model,
                                         fresh[name], fresh[name])

            # off the grid against bilinear interpolation
            fresh_library_arc = None
            if fresh_tables is not None:
                fresh_library_arc = library_arc(fresh_tables, arc, Path(build) / "lib" / fresh_library)
            off_fresh = None
            if _needs_off_grid(entry, sets):
                off_fresh = measured[Run(cell, arc["id"], "0 mV off", *off)]
            if "off_grid" in sets:
                fitted = entry.fit["by_arc"][arc["id"]]
                for shift in off_grid_mv:
                    run = measured[Run(cell, arc["id"], f"{shift:g} mV off", *off)]
                    for name in TABLES:
                        if shift == 0:
                            slews, loads, values = fresh_library_arc[name]
                            found += compare(cell, "off_grid", arc["id"], name, *off, "0 mV", run[name],
                                             interpolated(slews, loads, values, *off))
                            continue
                        model = predict(fitted["tables"][name], arc["index_1"], shift * 1e-3, vdd)
                        found += compare(cell, "off_grid", arc["id"], name, *off, f"{shift:g} mV", run[name],
                                         interpolated(*grid, model, *off), off_fresh[name],
                                         interpolated(*grid, fresh[name], *off))

            # each aged library at its own shifts
            for aged, (tables, folder) in aged_tables.items():
                aged_arc = library_arc(tables, arc, folder)
                on_grid = measured[Run(cell, arc["id"], aged, *grid)]
                off_grid = measured[Run(cell, arc["id"], f"{aged} off", *off)]
                for name in TABLES:
                    _, _, table = aged_arc[name]
                    slews, loads, fresh_values = fresh_library_arc[name]
                    found += compare(cell, aged, arc["id"], name, *grid, aged, on_grid[name], table,
                                     fresh[name], fresh_values)
                    found += compare(cell, aged, arc["id"], name, *off, f"{aged} off grid", off_grid[name],
                                     interpolated(slews, loads, table, *off), off_fresh[name],
                                     interpolated(slews, loads, fresh_values, *off))
    return points


# VERDICTS

@dataclass
class Judged:
    name: str
    corner: str
    library: str | None
    points: dict[str, list[Point]]
    missing: dict[str, str] = field(default_factory=dict)

    # A cell with no judged point has not passed
    def cell_passed(self, cell: str) -> bool:
        found = self.points[cell]
        return cell not in self.missing and bool(found) and all(point.passed for point in found)

    @property
    def passed(self) -> bool:
        return all(self.cell_passed(cell) for cell in self.points)


def judged_groups(points: dict[str, list[Point]], inputs: dict, sets, corner: str) -> list[Judged]:
    fresh = library_name(kitmod.corner(corner))
    groups = []
    if "off_grid" in sets:
        groups.append(Judged(fresh, corner, fresh, {
            cell: [p for p in found if p.judged == "off_grid" and p.shift == "0 mV"] for cell, found in points.items()}))
    model = {cell: [p for p in found if p.judged == "unseen" or (p.judged == "off_grid" and p.shift != "0 mV")]
             for cell, found in points.items()}
    conditions = sorted({aged for entry in inputs.values() for aged in entry.aged})
    for aged in conditions:
        library = library_of_aged_corner(kitmod.corner(corner), aged)
        group = Judged(library, aged, library,
                       {cell: model[cell] + [p for p in points[cell] if p.judged == aged] for cell in points})
        for cell, entry in inputs.items():
            if entry.aged.get(aged) is None:
                group.missing[cell] = "no aged fragment: stave age left the cell out"
        groups.append(group)
    if not conditions and any(model.values()):
        groups.append(Judged(f"model_{corner}", corner, None, model))
    return groups


def cell_summary(points: list[Point], missing: str | None = None) -> str:
    if missing is not None:
        return missing
    if not points:
        return "no point judged"
    misses = [point for point in points if not point.passed]
    if misses:
        first = worst(misses, 1)[0]
        return (f"{len(misses)} of {len(points)} points miss; worst {first.kind} error {first.error * 1e12:+.2f} ps "
                f"against a {first.bound * 1e12:.2f} ps bound ({first.where()})")
    parts = []
    for kind in ("total", "shift"):
        chosen = [point for point in points if point.kind == kind]
        if chosen:
            first = worst(chosen, 1)[0]
            parts.append(f"worst {kind} error {first.error * 1e12:+.2f} ps against a {first.bound * 1e12:.2f} ps bound")
    return ", ".join(parts)


def verdict(group: Judged, command: str) -> dict:
    cells = {}
    for cell, points in group.points.items():
        missing = group.missing.get(cell)
        cells[cell] = {
            "passed": group.cell_passed(cell),
            "points": len(points),
            "misses": sum(not point.passed for point in points),
            "summary": cell_summary(points, missing),
            "worst": [point.as_dict() for point in worst(points, 3)],
            "worst_of_kind": {kind: worst(chosen, 1)[0].as_dict()
                              for kind in ("total", "shift")
                              if (chosen := [point for point in points if point.kind == kind])},
        }
    return {"library": group.library, "corner": group.corner, "command": command,
            "passed": all(entry["passed"] for entry in cells.values()), "cells": cells}


# REPORTS

def histogram(points: list[Point], width: int = 40) -> list[str]:
    edges = [round(k * BIN_WIDTH, 10) for k in range(int(round(1 / BIN_WIDTH)) + 1)]
    counts = [0] * len(edges)
    for point in points:
        ratio = point.ratio
        if not point.passed:
            counts[-1] += 1
        else:
            counts[min(int(ratio / BIN_WIDTH), len(edges) - 2)] += 1
    largest = max(counts) or 1
    labels = [f"{low:.1f}-{high:.1f}" for low, high in zip(edges, edges[1:])] + ["miss"]
    return [f"  {label:>7}  {count:>6}  {'#' * math.ceil(width * count / largest) if count else ''}".rstrip()
            for label, count in zip(labels, counts)]


def kinds(points: list[Point]) -> list[tuple[str, str]]:
    order = {name: number for number, name in enumerate(("unseen", "off_grid"))}
    found = {(point.judged, point.kind) for point in points}
    return sorted(found, key=lambda key: (order.get(key[0], 2), key[0], key[1] != "total"))


def worst_table(points: list[Point], count: int = WORST_COUNT) -> list[str]:
    header = ("cell", "set", "arc", "table", "slew ns", "load pF", "shift", "sim ps", "predicted ps", "error ps",
              "bound ps", "")
    rows = [(p.cell, f"{p.judged} {p.kind}", p.arc, p.table, f"{p.slew * 1e9:.4g}", f"{p.load * 1e12:.4g}",
             p.shift, f"{p.simulated * 1e12:.3f}", f"{p.predicted * 1e12:.3f}", f"{p.error * 1e12:+.3f}",
             f"{p.bound * 1e12:.3f}", "" if p.passed else "MISS") for p in worst(points, count)]
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    return ["  ".join(text.ljust(width) if k < 4 or k == 6 else text.rjust(width)
                      for k, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in [header, *rows]]


def cell_table(group: Judged) -> list[str]:
    header = ("cell", "set", "place", "kind", "points", "misses", "error ps", "bound ps", "share", "at")
    rows = []
    for cell, found in group.points.items():
        for judged, kind in kinds(found):
            for place in ("grid", "off grid"):
                chosen = [p for p in found if p.judged == judged and p.kind == kind and p.place == place]
                if not chosen:
                    continue
                top = worst(chosen, 1)[0]
                rows.append((cell, judged, place, kind, str(len(chosen)), str(sum(not p.passed for p in chosen)),
                             f"{top.error * 1e12:+.3f}", f"{top.bound * 1e12:.3f}", f"{top.ratio:.2f}", top.where()))
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    return ["  " + "  ".join(text.ljust(width) if k < 4 or k == 9 else text.rjust(width)
                             for k, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in [header, *rows]]


def report(group: Judged) -> str:
    every = [point for found in group.points.values() for point in found]
    lines = [f"{group.name}: {'PASS' if group.passed else 'MISS'}, {len(every)} points"]
    for judged, kind in kinds(every):
        chosen = [point for point in every if point.judged == judged and point.kind == kind]
        lines.append(f"{judged} {kind} error as a share of its bound ({len(chosen)} points)")
        lines += histogram(chosen)
    lines.append(f"worst {min(WORST_COUNT, len(every))} points")
    lines += worst_table(every)
    lines.append("worst point per cell and error kind")
    lines += cell_table(group)
    lines.append("per cell")
    for cell, found in group.points.items():
        missing = group.missing.get(cell)
        state = "pass" if group.cell_passed(cell) else "MISS"
        lines.append(f"  {cell:<18} {state:<4}  {cell_summary(found, missing)}")
    return "\n".join(lines) + "\n"


def plot_histograms(group: Judged, path: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    every = [point for found in group.points.values() for point in found]
    found_kinds = kinds(every)
    figure, axes = plt.subplots(1, max(1, len(found_kinds)), figsize=(3.6 * max(1, len(found_kinds)), 3.2),
                                squeeze=False)
    for axis, (judged, kind) in zip(axes[0], found_kinds):
        chosen = [point for point in every if point.judged == judged and point.kind == kind]
        signed = [point.error / point.bound for point in chosen]
        axis.hist(signed, bins=np.linspace(-1.5, 1.5, 31), color="tab:blue")
        for edge in (-1, 1):
            axis.axvline(edge, color="tab:red", linestyle="--", linewidth=1)
        misses = sum(not point.passed for point in chosen)
        axis.set_title(f"{judged} {kind}\n{len(chosen)} points, {misses} miss", fontsize=9)
        axis.set_xlabel("error / bound")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("points")
    figure.suptitle(group.name, fontsize=10)
    figure.tight_layout()
    return save_figure(figure, path)


# COMMAND

def check(kit: kitmod.Kit, corner: kitmod.Corner, liberty: KitLiberty, cells: list[str], build: Path,
          fit_folder: Path, out: Path, sets, unseen_mv, off_grid_mv, workers: int, progress: bool, command: str,
          log=print) -> list[Judged]:
    if ("off_grid" in sets or "aged" in sets) and 0 not in off_grid_mv:
        raise CheckError("the off-grid shifts must include 0 mV, the fresh reference")
    inputs = load_inputs(build, corner.name, cells, fit_folder, sets, unseen_mv, off_grid_mv)
    runs = plan_runs(inputs, sets, unseen_mv, off_grid_mv)
    log(f"checking {len(cells)} cell(s) at {corner.name}: {len(runs)} deck(s)")
    measured = simulate(kit, corner, liberty, inputs, runs, build, workers, progress)
    points = judge(inputs, measured, sets, unseen_mv, off_grid_mv, build, corner.name)
    groups = judged_groups(points, inputs, sets, corner.name)
    for group in groups:
        folder = Path(out) / group.name
        folder.mkdir(parents=True, exist_ok=True)
        text = report(group)
        write_atomic(folder / "report.txt", text)
        plot_histograms(group, folder / "histograms.png")
        if group.library is not None:
            write_atomic(folder / "verdict.json", json.dumps(verdict(group, command), indent=1) + "\n")
        log(text)
    return groups
