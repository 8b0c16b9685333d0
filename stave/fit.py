import json
import math
import multiprocessing
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from stave.bounds import shift_bound
from stave.characterize import TABLES
from stave.files import save_figure, write_atomic


class FitError(Exception):
    pass


# MODEL

# Vt0's upper bound is Vdd less this headroom, so Vdd - Vt0 - v stays positive for any shift below it
VT0_HEADROOM = 0.15
BOUNDS = {"vt0": (0.0, None), "alpha": (-5.0, 5.0), "kappa": (-2.0, 2.0)}
START = {"vt0": 0.35, "alpha": 1.3, "kappa": 0.0}

# A free parameter within this share of its range from a bound counts as on it
ON_BOUND_SHARE = 1e-3

# The simulated data leave a long flat valley in (Vt0, alpha, kappa). At scipy's default
# tolerances the solver stops part way along it, so whether a point ends on a bound would
# depend on where it gave up. We run it to the constrained minimum instead.
TOLERANCE = 1e-14
MAX_EVALUATIONS = 10000

# A point takes the spline where the law misses any simulated shift by more than this share of the shift bound
SPLINE_SHARE = 0.25
SPLINE_FIELDS = ("spline", "knots_mv", "knot_values")

# Volts to millivolts and back may round a shift just past a knot
KNOT_ROUNDING_MV = 1e-9


def bounds(vdd: float) -> dict[str, tuple[float, float]]:
    resolved = dict(BOUNDS)
    resolved["vt0"] = (BOUNDS["vt0"][0], vdd - VT0_HEADROOM)
    return resolved


def model(v, d0, vt0, alpha, kappa, slew, vdd):
    v, d0, vt0, alpha, kappa, slew = (np.asarray(value, dtype=float) for value in (v, d0, vt0, alpha, kappa, slew))
    drive = vdd - vt0
    return d0 * (drive / (drive - v)) ** alpha + kappa * (slew / 0.6) * v / vdd


@dataclass(frozen=True)
class PointFit:
    vt0: float
    alpha: float
    kappa: float
    # Signed model - simulated at the shift where its magnitude is largest
    residual_s: float
    # Signed (model - simulated) / d0 in percent, largest magnitude
    residual_pct: float
    on_bound: bool
    converged: bool = True
    spline: bool = False


def fit_point(shifts_v, values, d0: float, slew: float, vdd: float, hold_kappa: bool) -> PointFit:
    shifts = np.asarray(shifts_v, dtype=float)
    simulated = np.asarray(values, dtype=float)
    names = ("vt0", "alpha") if hold_kappa else ("vt0", "alpha", "kappa")
    if shifts.shape != simulated.shape or shifts.ndim != 1:
        raise FitError(f"{shifts.size} shifts but {simulated.size} values")
    if len(shifts) < len(names):
        raise FitError(f"{len(shifts)} non-zero shift(s) cannot fix {len(names)} parameters")
    if not (np.all(np.isfinite(simulated)) and math.isfinite(d0) and d0 > 0):
        raise FitError("values must be finite and d0 positive")

    limits = bounds(vdd)
    if limits["vt0"][1] <= START["vt0"]:
        raise FitError(f"Vdd {vdd:g} V leaves no room above the Vt0 start of {START['vt0']:g} V")
    if np.any(shifts >= VT0_HEADROOM) or np.any(shifts == 0):
        raise FitError(f"shifts must be non-zero and below {VT0_HEADROOM * 1e3:g} mV")

    # Residuals are taken relative to d0, since a slow-ramp delay can cross zero
    # as the shift grows and a residual relative to it would blow up
    linear = slew / 0.6 * shifts / vdd / d0
    target = simulated / d0

    def split(x):
        return x[0], x[1], (0.0 if hold_kappa else x[2])

    def residuals(x):
        vt0, alpha, kappa = split(x)
        drive = vdd - vt0
        return (drive / (drive - shifts)) ** alpha + kappa * linear - target

    def jacobian(x):
        vt0, alpha, _ = split(x)
        drive = vdd - vt0
        ratio = drive / (drive - shifts)
        first = ratio ** alpha
        matrix = np.empty((len(shifts), len(names)))
        matrix[:, 0] = first * alpha * shifts / (drive * (drive - shifts))
        matrix[:, 1] = first * np.log(ratio)
        if not hold_kappa:
            matrix[:, 2] = linear
        return matrix

    lower = [limits[name][0] for name in names]
    upper = [limits[name][1] for name in names]
    result = least_squares(residuals, [START[name] for name in names], jac=jacobian, bounds=(lower, upper),
                           method="trf", ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE,
                           max_nfev=MAX_EVALUATIONS)
    # A fit that runs out of evaluations keeps its best point, and its residual is reported
    # with it; only improper input stops the run
    if result.status < 0:
        raise FitError(f"least_squares refused the problem: {result.message}")

    vt0, alpha, kappa = (float(value) for value in split(result.x))
    relative = residuals(result.x)
    absolute = relative * d0
    on_bound = any(
        min(value - low, high - value) <= ON_BOUND_SHARE * (high - low)
        for value, low, high in zip(result.x, lower, upper)
    )
    spline = any(abs(miss) > SPLINE_SHARE * shift_bound(value - d0) for miss, value in zip(absolute, simulated))
    return PointFit(vt0, alpha, kappa, float(absolute[np.argmax(np.abs(absolute))]),
                    float(100 * relative[np.argmax(np.abs(relative))]), bool(on_bound), result.status > 0,
                    bool(spline))


def _spline_fields(table_fit: dict, d0: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    missing = [key for key in SPLINE_FIELDS if key not in table_fit]
    if missing:
        raise FitError(f"the fit table has no {', '.join(missing)}; it was written before the spline, "
                       "run stave fit again")
    try:
        spline = np.asarray(table_fit["spline"])
        knots = np.asarray(table_fit["knots_mv"], dtype=float)
        values = np.asarray(table_fit["knot_values"], dtype=float)
    except (TypeError, ValueError):
        raise FitError("the fit table's spline, knots_mv or knot_values is not a regular table of numbers") from None
    if spline.dtype != bool or spline.shape != d0.shape:
        raise FitError(f"spline must be a table of true and false of shape {d0.shape}, "
                       f"not {spline.dtype} of shape {spline.shape}")
    if knots.ndim != 1 or len(knots) < 3 or not np.all(np.isfinite(knots)):
        raise FitError(f"knots_mv must list three or more finite shifts, not {knots.tolist()}")
    if knots[0] != 0 or np.any(np.diff(knots) <= 0):
        raise FitError(f"knots_mv must rise strictly from 0 mV, not {knots.tolist()}")
    if values.shape != (*d0.shape, len(knots)):
        raise FitError(f"knot_values has shape {values.shape} but {d0.shape} points at {len(knots)} knots "
                       f"need {(*d0.shape, len(knots))}")
    if not np.all(np.isfinite(values)):
        i, j, k = (int(n) for n in np.argwhere(~np.isfinite(values))[0])
        raise FitError(f"knot_values[{i}][{j}] at {knots[k]:g} mV is {values[i, j, k]:g}, not a finite time")
    if not np.array_equal(values[..., 0], d0):
        raise FitError("knot_values at 0 mV differ from d0")
    return spline, knots, values


def predict(table_fit: dict, index_1, v_volts: float, vdd: float) -> np.ndarray:
    missing = [key for key in ("d0", "vt0", "alpha", "kappa") if key not in table_fit]
    if missing:
        raise FitError(f"the fit table has no {', '.join(missing)}")
    d0, vt0, alpha, kappa = (np.asarray(table_fit[key], dtype=float) for key in ("d0", "vt0", "alpha", "kappa"))
    slews = np.asarray(index_1, dtype=float)
    if d0.ndim != 2 or d0.shape[0] != len(slews) or not d0.shape == vt0.shape == alpha.shape == kappa.shape:
        raise FitError(f"fit tables of shape {d0.shape} do not match {len(slews)} slews")
    spline, knots, values = _spline_fields(table_fit, d0)

    # No form is carried past the simulated shifts, the law included
    millivolts = float(v_volts) * 1e3
    if not knots[0] - KNOT_ROUNDING_MV <= millivolts <= knots[-1] + KNOT_ROUNDING_MV:
        raise FitError(f"a shift of {millivolts:g} mV lies outside the fitted {knots[0]:g} to {knots[-1]:g} mV; "
                       "it would be extrapolated")

    law = model(v_volts, d0, vt0, alpha, kappa, slews[:, None], vdd)
    if not spline.any():
        return law
    curve = CubicSpline(knots, values, axis=2, bc_type="natural")(min(max(millivolts, knots[0]), knots[-1]))
    return np.where(spline, curve, law)


# RECORDS

@dataclass(frozen=True)
class _Arc:
    id: str
    index_1: list[float]
    index_2: list[float]
    tables: dict[float, dict[str, np.ndarray]]


def _shift_keys(shifts: dict, where: str) -> dict[float, str]:
    keys = {}
    for key in shifts:
        try:
            value = float(key)
        except ValueError:
            raise FitError(f"{where}: shift key '{key}' is not a number of millivolts") from None
        if not 0 <= value < VT0_HEADROOM * 1e3:
            raise FitError(f"{where}: shift key '{key}' lies outside 0 to {VT0_HEADROOM * 1e3:g} mV")
        if value in keys:
            raise FitError(f"{where}: shift {value:g} mV appears twice")
        keys[value] = key
    if 0.0 not in keys:
        raise FitError(f"{where}: no 0 mV shift, so there is no d0")
    return keys


def _index(arc: dict, name: str, where: str) -> list[float]:
    values = arc.get(name)
    if not isinstance(values, list) or not values:
        raise FitError(f"{where}: {name} is missing or empty")
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise FitError(f"{where}: {name} holds a value that is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in numbers):
        raise FitError(f"{where}: {name} values must be finite and positive")
    return numbers


def _table(shift, name: str, shape: tuple[int, int], where: str, positive: bool = True) -> np.ndarray:
    if not isinstance(shift, dict) or name not in shift:
        raise FitError(f"{where}: no {name} table")
    try:
        table = np.array(shift[name], dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where}: {name} is not a table of numbers") from None
    if table.shape != shape:
        raise FitError(f"{where}: {name} has shape {table.shape} but the index lists give {shape}")
    bad = ~np.isfinite(table) | ((table <= 0) if positive else False)
    if bad.any():
        i, j = (int(k) for k in np.argwhere(bad)[0])
        kind = "finite positive" if positive else "finite"
        raise FitError(f"{where}: {name}[{i}][{j}] = {table[i, j]:g} s is not a {kind} time")
    return table


def _vdd(record: dict) -> float:
    try:
        vdd = float(record["vdd"])
    except KeyError:
        raise FitError("the record has no vdd") from None
    except (TypeError, ValueError):
        raise FitError(f"vdd {record['vdd']!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= VT0_HEADROOM:
        raise FitError(f"vdd {vdd:g} V is not above the {VT0_HEADROOM:g} V headroom")
    return vdd


def _selected(available: dict[float, str], shifts_mv, where: str) -> list[float]:
    if shifts_mv is None:
        return sorted(available)
    chosen = sorted(float(value) for value in shifts_mv)
    if len(set(chosen)) != len(chosen):
        raise FitError(f"{where}: the chosen shifts repeat a value")
    if 0.0 not in chosen:
        raise FitError(f"{where}: the chosen shifts must include 0 mV")
    missing = [value for value in chosen if value not in available]
    if missing:
        listed = ", ".join(f"{value:g}" for value in sorted(available))
        raise FitError(f"{where}: shift(s) {', '.join(f'{value:g}' for value in missing)} mV "
                       f"not simulated (have {listed})")
    return chosen


# Every shift is checked, fitted or not, since the plot shows them all
def _checked(record, shifts_mv) -> tuple[float, list[float], list[_Arc]]:
    if not isinstance(record, dict):
        raise FitError("the record is not a JSON object")
    for key in ("cell", "corner", "arcs"):
        if key not in record:
            raise FitError(f"the record has no {key}")
    vdd = _vdd(record)
    if not isinstance(record["arcs"], list) or not record["arcs"]:
        raise FitError(f"{record['cell']}: the record holds no arc")

    arcs = []
    chosen = None
    for number, arc in enumerate(record["arcs"]):
        if not isinstance(arc, dict) or "id" not in arc or not isinstance(arc.get("shifts"), dict):
            raise FitError(f"{record['cell']} arc {number}: no id or no shifts")
        where = f"{record['cell']} {arc['id']}"
        index_1 = _index(arc, "index_1", where)
        index_2 = _index(arc, "index_2", where)
        keys = _shift_keys(arc["shifts"], where)
        shape = (len(index_1), len(index_2))
        # A shifted delay may cross zero at a slow ramp; fresh values and transitions may not
        tables = {value: {name: _table(arc["shifts"][key], name, shape, f"{where} {key} mV",
                                       positive=value == 0 or name.endswith("transition"))
                          for name in TABLES}
                  for value, key in keys.items()}
        arc_chosen = _selected(keys, shifts_mv, where)
        if chosen is not None and arc_chosen != chosen:
            raise FitError(f"{where}: simulated at other shifts than the first arc")
        chosen = arc_chosen
        arcs.append(_Arc(arc["id"], index_1, index_2, tables))

    nonzero = [value for value in chosen if value != 0]
    if len(nonzero) < 2:
        raise FitError(f"{record['cell']}: the fit needs at least two non-zero shifts, has {len(nonzero)}")
    return vdd, chosen, arcs


def _points(arcs: list[_Arc]) -> int:
    return sum(len(arc.index_1) * len(arc.index_2) * len(TABLES) for arc in arcs)


def fit_record(record: dict, shifts_mv: list[float] | None = None,
               advance: Callable[[int], object] | None = None) -> dict:
    vdd, chosen, arcs = _checked(record, shifts_mv)
    return _fit(record, vdd, chosen, arcs, advance)


def _fit_table(task) -> dict:
    cell, arc, name, chosen, vdd, hold_kappa = task
    nonzero = [value for value in chosen if value != 0]
    shifts_v = np.array(nonzero) * 1e-3
    d0 = arc.tables[0.0][name]
    fields = {key: np.zeros(d0.shape) for key in ("vt0", "alpha", "kappa", "residual_s", "residual_pct")}
    flags = {key: np.zeros(d0.shape, dtype=bool) for key in ("on_bound", "converged", "spline")}
    knot_values = np.stack([arc.tables[value][name] for value in chosen], axis=-1)
    for i, slew in enumerate(arc.index_1):
        for j in range(len(arc.index_2)):
            try:
                point = fit_point(shifts_v, knot_values[i, j, 1:], float(d0[i, j]), slew, vdd, hold_kappa)
            except FitError as error:
                raise FitError(f"{cell} {arc.id} {name}[{i}][{j}]: {error}") from error
            for key in fields:
                fields[key][i, j] = getattr(point, key)
            for key in flags:
                flags[key][i, j] = getattr(point, key)
    return {"d0": d0.tolist(), **{key: table.tolist() for key, table in fields.items()},
            **{key: table.tolist() for key, table in flags.items()},
            "knots_mv": list(chosen), "knot_values": knot_values.tolist()}


def _fit(record: dict, vdd: float, chosen: list[float], arcs: list[_Arc], advance, jobs: int = 1) -> dict:
    hold_kappa = len([value for value in chosen if value != 0]) < 3
    tasks = [(record["cell"], arc, name, chosen, vdd, hold_kappa) for arc in arcs for name in TABLES]

    # Tables are fitted side by side, one process a core, in a fixed order
    results = []
    if jobs > 1 and len(tasks) > 1:
        with multiprocessing.get_context("fork").Pool(min(jobs, len(tasks))) as pool:
            for task, result in zip(tasks, pool.imap(_fit_table, tasks)):
                results.append(result)
                if advance is not None:
                    advance(task[1].tables[0.0][task[2]].size)
    else:
        for task in tasks:
            results.append(_fit_table(task))
            if advance is not None:
                advance(task[1].tables[0.0][task[2]].size)

    fitted = []
    for number, arc in enumerate(arcs):
        tables = dict(zip(TABLES, results[number * len(TABLES):(number + 1) * len(TABLES)]))
        fitted.append({"id": arc.id, "index_1": arc.index_1, "index_2": arc.index_2, "tables": tables})
    return {"cell": record["cell"], "corner": record["corner"], "vdd": vdd, "shifts_mv": chosen,
            "kappa_held": hold_kappa, "arcs": fitted}


# CELLS

def read_record(path: Path) -> dict:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file; run the step that writes it first") from None
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FitError(f"{path}: not valid JSON (not UTF-8 text)") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not valid JSON ({error})") from None


def simulated_cells(build: Path, corner: str) -> list[str]:
    folder = Path(build) / "sim" / corner
    cells = sorted(path.stem for path in folder.glob("*.json"))
    if not cells:
        raise FitError(f"{folder}: no simulated cell; run stave sim first")
    return cells


def fit_cells(build: Path, corner: str, cells: list[str] | None, shifts_mv=None, out: Path | None = None,
              progress: bool = False, jobs: int = 1) -> list[Path]:
    from tqdm import tqdm

    sim = Path(build) / "sim" / corner
    paths = [sim / f"{cell}.json" for cell in (simulated_cells(build, corner) if cells is None else cells)]

    # Every file is read and checked before the first fit starts
    loaded = []
    for path in paths:
        record = read_record(path)
        try:
            checked = _checked(record, shifts_mv)
        except FitError as error:
            raise FitError(f"{path}: {error}") from None
        if record["cell"] != path.stem or record["corner"] != corner:
            raise FitError(f"{path}: holds {record['cell']} at {record['corner']}, not {path.stem} at {corner}")
        loaded.append((path, record, checked))

    # A study fit written elsewhere keeps its plots beside it, so it never replaces the production ones
    fit_folder = (Path(out) if out is not None else Path(build) / "fit") / corner
    plot_folder = Path(build) / "plots" / corner if out is None else fit_folder
    fit_folder.mkdir(parents=True, exist_ok=True)
    written = []
    total = sum(_points(arcs) for _, _, (_, _, arcs) in loaded)
    with tqdm(total=total, desc="fit", unit="point", disable=not progress) as bar:
        for path, record, (vdd, chosen, arcs) in loaded:
            try:
                fit = _fit(record, vdd, chosen, arcs, bar.update, jobs)
            except FitError as error:
                raise FitError(f"{path}: {error}") from error
            target = fit_folder / f"{fit['cell']}.json"
            write_atomic(target, json.dumps(fit, indent=1) + "\n")
            plot_fit(record, fit, plot_folder / f"{fit['cell']}_fit.png")
            written.append(target)
    return written



# REPORT

def _worst(table_fit: dict, key: str) -> tuple[float, int, int]:
    values = np.asarray(table_fit[key], dtype=float)
    i, j = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    return float(values[i, j]), int(i), int(j)


def _count(table_fit: dict, key: str) -> str:
    if key not in table_fit:
        raise FitError(f"the fit table has no {key}; run stave fit again")
    flags = np.asarray(table_fit[key])
    if flags.dtype != bool:
        raise FitError(f"{key} is not a table of true and false")
    return f"{int(flags.sum())} of {flags.size}"


# Each residual is signed, model minus simulated, and picked by its magnitude. The residuals
# are the law's at every point, spline or not.
def report(fits: list[dict]) -> str:
    header = ("cell", "arc", "table", "residual ps", "slew ns", "load pF", "residual %", "slew ns", "load pF",
              "on bound", "unconverged", "spline")
    rows = []
    for fit in fits:
        for arc in fit["arcs"]:
            for name in TABLES:
                table_fit = arc["tables"][name]
                seconds, i_s, j_s = _worst(table_fit, "residual_s")
                percent, i_p, j_p = _worst(table_fit, "residual_pct")
                flags = np.asarray(table_fit["on_bound"], dtype=bool)
                rows.append((
                    fit["cell"], arc["id"], name,
                    f"{seconds * 1e12:+.3f}", f"{arc['index_1'][i_s] * 1e9:.4g}", f"{arc['index_2'][j_s] * 1e12:.4g}",
                    f"{percent:+.3f}", f"{arc['index_1'][i_p] * 1e9:.4g}", f"{arc['index_2'][j_p] * 1e12:.4g}",
                    f"{int(flags.sum())} of {flags.size}",
                    f"{int(np.size(flags) - np.sum(table_fit['converged']))}",
                    _count(table_fit, "spline"),
                ))
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    lines = ["  ".join(text.ljust(width) if k < 3 else text.rjust(width)
                       for k, (text, width) in enumerate(zip(row, widths))).rstrip()
             for row in [header, *rows]]
    return "\n".join(lines) + "\n"


# PLOTS

def plot_fit(record: dict, fit: dict, path: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd = fit["vdd"]
    fitted = set(fit["shifts_mv"])
    sims = {arc["id"]: arc for arc in record["arcs"]}
    figure, axes = plt.subplots(1, len(TABLES), figsize=(4 * len(TABLES), 3.4), squeeze=False)
    for axis, name in zip(axes[0], TABLES):
        # Worst point of this table over every arc, by relative residual
        worst = max(fit["arcs"], key=lambda arc: abs(_worst(arc["tables"][name], "residual_pct")[0]))
        table_fit = worst["tables"][name]
        percent, i, j = _worst(table_fit, "residual_pct")
        slew = worst["index_1"][i]
        load = worst["index_2"][j]

        simulated = sorted((float(key), values[name][i][j]) for key, values in sims[worst["id"]]["shifts"].items())
        used = [(shift, value) for shift, value in simulated if shift in fitted]
        unused = [(shift, value) for shift, value in simulated if shift not in fitted]
        span = np.linspace(0.0, max(shift for shift, _ in simulated), 200)
        curve = model(span * 1e-3, table_fit["d0"][i][j], table_fit["vt0"][i][j], table_fit["alpha"][i][j],
                      table_fit["kappa"][i][j], slew, vdd)

        # The law is drawn dashed where the point took the spline, since the library does not use it there
        taken = bool(table_fit["spline"][i][j])
        axis.plot(span, curve * 1e12, "--" if taken else "-", color="tab:blue", label="law")
        if taken:
            knots = np.asarray(table_fit["knots_mv"], dtype=float)
            knot_span = np.linspace(knots[0], knots[-1], 200)
            spline = CubicSpline(knots, table_fit["knot_values"][i][j], bc_type="natural")(knot_span)
            axis.plot(knot_span, spline * 1e12, color="tab:green", label="spline")
        axis.plot([s for s, _ in used], [v * 1e12 for _, v in used], "o", color="tab:orange", label="fitted run")
        if unused:
            axis.plot([s for s, _ in unused], [v * 1e12 for _, v in unused], "o", mfc="none", color="tab:red",
                      label="run not fitted")
        bound = ", on a bound" if table_fit["on_bound"][i][j] else ""
        form = ", spline" if taken else ""
        axis.set_title(f"{worst['id']} {name}\n{slew * 1e9:.4g} ns, {load * 1e12:.4g} pF, "
                       f"law residual {percent:+.3g}%{bound}{form}", fontsize=9)
        axis.set_xlabel("uniform pMOS shift (mV)")
        axis.set_ylabel("ps")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    held = ", kappa held at 0" if fit["kappa_held"] else ""
    figure.suptitle(f"{fit['cell']} at {fit['corner']}, fit on {', '.join(f'{s:g}' for s in fit['shifts_mv'])} mV"
                    f"{held}")
    figure.tight_layout()
    return save_figure(figure, path)
