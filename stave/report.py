import argparse
import csv
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from stave import kit as kitmod
from stave.age import AgeError, library_of_aged_corner
from stave.files import read_text, write_atomic
from stave.merge import VerdictError, read_verdict
from stave.sim import library_name

ARC_KINDS = ("delay", "slew")
CHECK_KINDS = ("total", "shift")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class ReportError(Exception):
    pass


# SIGNOFF ARCS

@dataclass(frozen=True)
class ArcItem:
    name: str
    cell: str
    corner: str
    kind: str
    arc: str
    edge: str
    between: bool
    status: str
    table_ps: float
    ngspice_ps: float

    # Signed, against the ngspice value nearest the table where signoff gives a range
    @property
    def error_pct(self) -> float:
        return 100 * (self.table_ps - self.ngspice_ps) / self.ngspice_ps

    def where(self) -> str:
        return f"{self.kind} {self.arc} {self.edge}{' between grid points' if self.between else ''}"


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where} is {value!r}, not a finite number")
    return float(value)


def arc_item(item: dict, path: Path) -> ArcItem | None:
    if not isinstance(item, dict) or not isinstance(item.get("name"), str):
        raise ReportError(f"{path}: an item of checks.arcs has no name")
    name = item["name"]
    where = f"{path}: item {name}"
    if "table_ps" in item and "ngspice_ps" not in item:
        raise ReportError(f"{where} has table_ps but no ngspice_ps")
    parts = name.split("/")
    if len(parts) < 3 or parts[2] not in ARC_KINDS:
        return None
    if len(parts) not in (5, 6) or (len(parts) == 6 and parts[5] != "between") or not all(parts):
        raise ReportError(f"{where} is not named CELL/CORNER/delay|slew/ARC/EDGE[/between]")
    if "table_ps" not in item:
        raise ReportError(f"{where} has no table_ps")
    simulated = item["ngspice_ps"]
    if not isinstance(simulated, list) or not simulated:
        raise ReportError(f"{where}: ngspice_ps is {simulated!r}, not a list of values")
    values = [_number(value, f"{where}: ngspice_ps value") for value in simulated]
    if min(values) <= 0:
        raise ReportError(f"{where}: an ngspice_ps value of {min(values):g} is not a positive time")
    table = _number(item["table_ps"], f"{where}: table_ps")
    nearest = min(values, key=lambda value: (abs(table - value), value))
    return ArcItem(name, parts[0], parts[1], parts[2], parts[3], parts[4], len(parts) == 6,
                   str(item.get("status", "")), table, nearest)


def worst_arc(items: list[ArcItem]) -> ArcItem:
    return min(items, key=lambda item: (-abs(item.error_pct), item.name))


# SIGNOFF REPORT

@dataclass(frozen=True)
class Signoff:
    path: Path
    name: str
    version: str
    verdict: str
    figures: dict
    arcs: list[ArcItem]
    reference_notes: list[str]


def _json(path: Path, what: str):
    text = read_text(path, what, ReportError)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not JSON: {error}") from None


def read_signoff(folder: Path) -> Signoff:
    path = Path(folder) / "report.json"
    data = _json(path, "signoff report")
    if not isinstance(data, dict):
        raise ReportError(f"signoff report {path} is not a JSON object")
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"signoff report {path} has no figures object")
    checks = data.get("checks")
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError(f"signoff report {path} has no checks.arcs.items list")
    items = [found for found in (arc_item(item, path) for item in arcs["items"]) if found is not None]
    reference = checks.get("reference")
    notes = reference.get("notes", []) if isinstance(reference, dict) else []
    return Signoff(path, str(data.get("name", "")), str(data.get("version", "")), str(data.get("verdict", "")),
                   figures, items, [str(note) for note in notes] if isinstance(notes, list) else [])


def kit_figure(signoff: Signoff, corner: str) -> float | None:
    key = f"kit_median_error_{corner}_plain_pct"
    if key not in signoff.figures:
        return None
    return _number(signoff.figures[key], f"{signoff.path}: figure {key}")


# KIT REFERENCE

def kit_errors(path: Path) -> dict[str, list[float]]:
    text = read_text(path, "kit reference table", ReportError)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or tuple(name.strip() for name in header) != REFERENCE_COLUMNS:
        raise ReportError(f"{path}: the header is {header}, not {','.join(REFERENCE_COLUMNS)}")

    errors = {}
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if not row:
            continue
        if len(row) != len(REFERENCE_COLUMNS) or not row[0].strip():
            raise ReportError(f"{where}: {len(row)} fields, not {len(REFERENCE_COLUMNS)} with a cell name")
        try:
            own, kit = float(row[5]), float(row[6])
        except ValueError:
            raise ReportError(f"{where}: own_ps {row[5]!r} or kit_ps {row[6]!r} is not a number") from None
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
            raise ReportError(f"{where}: own_ps {own:g} and kit_ps {kit:g} give no relative error")
        # A negative kit delay would turn the error negative, so the share is taken of its size
        errors.setdefault(row[0].strip(), []).append(100 * abs(own - kit) / abs(kit))
    if not errors:
        raise ReportError(f"{path}: no rows")
    return errors


def median_of_all(errors: dict[str, list[float]]) -> float:
    return statistics.median(value for values in errors.values() for value in values)


# CHECK VERDICTS

@dataclass(frozen=True)
class CheckPoint:
    kind: str
    judged: str
    arc: str
    table: str
    slew_ns: float
    load_pf: float
    shift: str
    error_ps: float
    bound_ps: float

    @property
    def share(self) -> float:
        return abs(self.error_ps) / self.bound_ps

    def where(self) -> str:
        shift = self.shift if self.shift.startswith(self.judged) else f"{self.judged} {self.shift}"
        return f"{self.arc} {self.table}, {self.slew_ns:.4g} ns, {self.load_pf:.4g} pF, {shift}"


@dataclass(frozen=True)
class CheckCell:
    passed: bool
    summary: str
    worst_of_kind: dict[str, CheckPoint]


@dataclass(frozen=True)
class CheckVerdict:
    path: Path
    library: str
    corner: str
    command: str
    cells: dict[str, CheckCell]


def check_point(entry, cell: str, kind: str, where: str) -> CheckPoint:
    if not isinstance(entry, dict):
        raise ReportError(f"{where} is not an object")
    missing = [key for key in ("cell", "kind", "set", "arc", "table", "slew_ns", "load_pf", "shift", "error_ps",
                               "bound_ps") if key not in entry]
    if missing:
        raise ReportError(f"{where} has no {', '.join(missing)}")
    if entry["cell"] != cell:
        raise ReportError(f"{where}: cell is {entry['cell']!r}, not {cell}")
    if entry["kind"] != kind:
        raise ReportError(f"{where}: kind is {entry['kind']!r}, not {kind}")
    for key in ("set", "arc", "table", "shift"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise ReportError(f"{where}: {key} is {entry[key]!r}, not a name")
    bound = _number(entry["bound_ps"], f"{where}: bound_ps")
    if bound <= 0:
        raise ReportError(f"{where}: bound_ps {bound:g} is not positive")
    return CheckPoint(entry["kind"], entry["set"], entry["arc"], entry["table"],
                      _number(entry["slew_ns"], f"{where}: slew_ns"), _number(entry["load_pf"], f"{where}: load_pf"),
                      entry["shift"], _number(entry["error_ps"], f"{where}: error_ps"), bound)


def read_check(path: Path) -> CheckVerdict:
    path = Path(path)
    try:
        verdict = read_verdict(path)
    except VerdictError as error:
        raise ReportError(str(error)) from None
    data = _json(path, "verdict")
    cells = {}
    for cell, judged in verdict.cells.items():
        entry = data["cells"][cell]
        where = f"verdict {path}: cell {cell}"
        worst = entry.get("worst_of_kind")
        if not isinstance(worst, dict):
            raise ReportError(f"{where} has no worst_of_kind object")
        strangers = sorted(set(worst) - set(CHECK_KINDS))
        if strangers:
            raise ReportError(f"{where}: worst_of_kind names {', '.join(map(repr, strangers))}, "
                              "neither total nor shift")
        points = {kind: check_point(worst[kind], cell, kind, f"{where}: worst {kind} point")
                  for kind in CHECK_KINDS if kind in worst}
        cells[cell] = CheckCell(judged.passed, judged.summary, points)
    return CheckVerdict(path, verdict.library, verdict.corner, str(data.get("command", "")), cells)


def read_checks(folder: Path, corner: kitmod.Corner) -> list[CheckVerdict]:
    fresh = library_name(corner)
    verdicts = [read_check(Path(folder) / fresh / "verdict.json")]
    for library in sorted(Path(folder).glob(f"{fresh}_*")):
        if library.is_dir():
            verdicts.append(read_check(library / "verdict.json"))

    for number, verdict in enumerate(verdicts):
        expected = verdict.path.parent.name
        if number == 0:
            ok = verdict.corner == corner.name
        else:
            try:
                ok = library_of_aged_corner(corner, verdict.corner) == expected
            except AgeError:
                ok = False
        if not ok or verdict.library != expected:
            raise ReportError(f"verdict {verdict.path} judges {verdict.library} at {verdict.corner}, "
                              f"which is not the library of its folder {expected}")
    return verdicts


# TABLE

def _percent(value: float) -> str:
    return f"{value:.2f} %"


def _point_text(point: CheckPoint) -> str:
    return (f"{point.error_ps:+.3f} ps against {point.bound_ps:.3f} ps ({point.share:.2f} of the bound), "
            f"{point.where()}")


def _escape(text: str) -> str:
    return text.replace("|", "\\|")


@dataclass(frozen=True)
class Inputs:
    signoff: Signoff
    verdicts: list[CheckVerdict]
    kit: dict
    # corner -> (median over all rows, signoff's figure, row count, table path)
    medians: dict


def load(signoff_folder: Path, check_folder: Path, corner_name: str) -> Inputs:
    try:
        corner = kitmod.corner(corner_name)
    except kitmod.KitError as error:
        raise ReportError(str(error)) from None
    signoff = read_signoff(signoff_folder)
    verdicts = read_checks(check_folder, corner)
    judged = {verdict.corner: verdict for verdict in verdicts}

    # cells that signoff names against the verdicts
    for item in signoff.arcs:
        if item.corner != corner.name and not item.corner.startswith(f"{corner.name}_"):
            continue
        if item.corner not in judged:
            raise ReportError(f"{signoff.path}: item {item.name} is at corner {item.corner}, for which "
                              f"{check_folder} holds no verdict")
        if item.cell not in judged[item.corner].cells:
            raise ReportError(f"{signoff.path}: item {item.name} names {item.cell}, which verdict "
                              f"{judged[item.corner].path} does not judge")

    # kit reference tables
    kit = {}
    medians = {}
    for verdict in verdicts:
        figure = kit_figure(signoff, verdict.corner)
        if figure is None:
            if verdict.corner == corner.name:
                raise ReportError(f"{signoff.path}: no figure kit_median_error_{corner.name}_plain_pct "
                                  "for the fresh corner")
            continue
        path = Path(signoff_folder) / "models" / f"reference.{verdict.corner}.csv"
        errors = kit_errors(path)
        strangers = sorted(set(errors) - set(verdict.cells))
        if strangers:
            raise ReportError(f"{path}: names {', '.join(strangers)}, which verdict {verdict.path} does not judge")
        kit[verdict.corner] = errors
        medians[verdict.corner] = (median_of_all(errors), figure, sum(len(values) for values in errors.values()),
                                   path)
    return Inputs(signoff, verdicts, kit, medians)


def rows(inputs: Inputs) -> list[tuple[str, ...]]:
    fresh_corner = inputs.verdicts[0].corner
    arcs = {}
    for item in inputs.signoff.arcs:
        arcs.setdefault((item.cell, item.corner), []).append(item)
    order = {verdict.corner: number for number, verdict in enumerate(inputs.verdicts)}
    cells = sorted({(cell, verdict.corner) for verdict in inputs.verdicts for cell in verdict.cells},
                   key=lambda key: (key[0], order[key[1]]))
    found = []
    for cell, corner in cells:
        verdict = inputs.verdicts[order[corner]]
        judged = verdict.cells[cell]

        # kit median
        if corner not in inputs.kit:
            kit = "not compared by signoff"
        elif cell in inputs.kit[corner]:
            values = inputs.kit[corner][cell]
            kit = f"{_percent(statistics.median(values))} over {len(values)} rows"
        else:
            kit = f"no row in reference.{corner}.csv"

        # signoff arcs
        if (cell, corner) in arcs:
            top = worst_arc(arcs[(cell, corner)])
            status = f" ({top.status})" if top.status else ""
            signoff = (f"{top.error_pct:+.2f} %{status}, {top.where()}, table {top.table_ps:.1f} ps, "
                       f"ngspice {top.ngspice_ps:.1f} ps")
        elif judged.passed:
            signoff = f'not judged by signoff, though stave check passed it ("{judged.summary}")'
        else:
            signoff = f'not judged by signoff, as stave check left it out ("{judged.summary}")'

        # check points
        columns = []
        for kind in CHECK_KINDS:
            point = judged.worst_of_kind.get(kind)
            if point is not None:
                columns.append(_point_text(point))
            elif kind == "shift" and corner == fresh_corner:
                # stave check judges a fresh library on its total error alone
                columns.append("none, a fresh library has no shift")
            elif not judged.worst_of_kind:
                columns.append(judged.summary)
            else:
                columns.append(f"no {kind} point judged")
        found.append((cell, corner, kit, signoff, "pass" if judged.passed else "MISS", *columns))
    return found


def render(inputs: Inputs, command: str) -> str:
    signoff = inputs.signoff
    commands = sorted({verdict.command for verdict in inputs.verdicts if verdict.command})
    lines = [
        f"# STAVE run report, corner {inputs.verdicts[0].corner}",
        "",
        f"Written by `{command}`. It reads the signoff report {signoff.path} (run {signoff.name}, "
        f"signoff {signoff.version}, verdict {signoff.verdict}), the kit reference tables beside it and the "
        f"verdicts of stave check {', '.join(str(verdict.path) for verdict in inputs.verdicts)}"
        + (f", written by `{'`, `'.join(commands)}`." if commands else "."),
        "",
        "| Cell | Corner | Kit median error | signoff worst arc error | stave check | Worst total error "
        "| Worst shift error |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows(inputs):
        lines.append("| " + " | ".join(_escape(text) for text in row) + " |")
    lines += [
        "",
        "- The kit median error of a cell is the median over its rows of the reference table of "
        "|own_ps - kit_ps| / kit_ps.",
        "- signoff's arc error is (table_ps - ngspice_ps) / ngspice_ps of the item furthest off, "
        "against the ngspice value of the item nearest its table value, where signoff gives a range.",
        "- A check error is predicted minus simulated at the worst point of its kind over all the points stave "
        "check judged in the cell, as the verdict keeps it under worst_of_kind, with its bound and its share "
        "of the bound.",
        "",
        "Kit median error over all rows of a corner, computed here and as signoff gives it:",
        "",
    ]
    for verdict in inputs.verdicts:
        corner = verdict.corner
        if corner in inputs.medians:
            ours, figure, count, path = inputs.medians[corner]
            lines.append(f"- {corner}: {ours:.3f} % computed here over the {count} rows of {path}, and "
                         f"{figure:.3f} % in signoff's figure kit_median_error_{corner}_plain_pct.")
        else:
            notes = [note for note in signoff.reference_notes if corner in note]
            said = f" Its reference check notes that {notes[0]}." if notes else ""
            lines.append(f"- {corner}: signoff gives no figure kit_median_error_{corner}_plain_pct.{said}")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="stave.report",
        description="Write a markdown table of one run, per cell and corner: the kit median error, signoff's "
                    "worst arc error and the worst total and shift errors of stave check.")
    parser.add_argument("--signoff", required=True, type=Path, help="signoff run folder, which holds report.json")
    parser.add_argument("--check", required=True, type=Path, help="folder of the stave check verdicts")
    parser.add_argument("--corner", default="tt", help="fresh corner; its aged corners come along")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m stave.report", "--signoff", str(args.signoff), "--check", str(args.check),
                        "--corner", args.corner, "--out", str(args.out)])
    try:
        text = render(load(args.signoff, args.check, args.corner), command)
        write_atomic(args.out, text)
    except (ReportError, OSError) as error:
        print(f"stave.report: error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    print(f"stave.report: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
