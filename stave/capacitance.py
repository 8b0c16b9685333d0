import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from stave import kit as kitmod
from stave.files import read_text
from stave.kit_liberty import KitLibertyError, kit_liberty_path, library_units, parse_liberty, plain
from stave.pending import PendingError, listed_rows, read_pending
from stave.sim import SimError, library_name, read_cells

EDGES = ("rise", "fall")

# The kit characterised its tables on another netlist with its own definition of a
# pin's capacitance, so we allow 10% of its value. That still catches a factor of 2,
# a wrong pin or a charge taken over the wrong window.
KIT_BOUND = 0.10


class CapacitanceError(Exception):
    pass


# READING

# Every input pin of the named cells, with its rise_capacitance and
# fall_capacitance in farads
def read_pins(path: Path, cells, what: str) -> dict[tuple[str, str], dict[str, float]]:
    path = Path(path)
    text = read_text(path, what, CapacitanceError)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CapacitanceError(f"{what} {path} does not parse: {error}") from error
    try:
        unit = library_units(library)[1]
    except (KitLibertyError, ValueError) as error:
        raise CapacitanceError(f"{what} {path}: {error}") from error

    groups = {plain(group.args[0]): group for group in library.get_groups("cell") if group.args}
    found = {}
    for cell in cells:
        group = groups.get(cell)
        if group is None:
            raise CapacitanceError(f"{what} {path} holds no cell {cell}")
        inputs = [pin for pin in group.get_groups("pin") if plain(pin.get("direction", "")) == "input"]
        if not inputs:
            raise CapacitanceError(f"{what} {path}: {cell} has no input pin")
        for pin in inputs:
            for name in map(plain, pin.args):
                found[(cell, name)] = {edge: _capacitance(pin, f"{edge}_capacitance", unit,
                                                          f"{what} {path}: {cell} pin {name}")
                                       for edge in EDGES}
    return found


# liberty-parser splits a number with letters after it into the number and a unit,
# so the value is read back from its whole text, where such a suffix fails
def _capacitance(pin, key: str, unit: float, where: str) -> float:
    value = pin.get(key)
    if value is None:
        raise CapacitanceError(f"{where} has no {key}")
    text = str(value).strip().strip('"')
    try:
        number = float(text)
    except ValueError as error:
        raise CapacitanceError(f"{where}: {key} '{text}' is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise CapacitanceError(f"{where}: {key} {text} is not a positive capacitance")
    return number * unit


# COMPARISON

@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    edge: str
    ours: float
    reference: float
    bound: float

    @property
    def error(self) -> float:
        return self.ours / self.reference - 1

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound


# Each edge of our pin against the same edge of the reference, pin for pin
def compare(ours: dict, reference: dict, bound: float, what: str) -> list[Row]:
    missing = [f"{cell} {pin}" for cell, pin in reference if (cell, pin) not in ours]
    if missing:
        raise CapacitanceError(f"our library has no input pin {', '.join(missing)}, which the {what} has")
    extra = [f"{cell} {pin}" for cell, pin in ours if (cell, pin) not in reference]
    if extra:
        raise CapacitanceError(f"the {what} has no input pin {', '.join(extra)}, which our library has")
    return [Row(cell, pin, edge, ours[(cell, pin)][edge], reference[(cell, pin)][edge], bound)
            for cell, pin in ours for edge in EDGES]


def worst(rows: list[Row]) -> Row:
    if not rows:
        raise CapacitanceError("no pin to compare")
    return max(rows, key=lambda row: abs(row.error))


def format_rows(rows: list[Row], what: str) -> str:
    lines = [f"{'cell':<16} {'pin':<4} {'edge':<5} {'ours fF':>8} {what + ' fF':>10} {'error':>9} {'bound':>6}  result"]
    for row in rows:
        lines.append(f"{row.cell:<16} {row.pin:<4} {row.edge:<5} {row.ours * 1e15:8.4f} {row.reference * 1e15:10.4f} "
                     f"{100 * row.error:+8.3f}% {100 * row.bound:5.1f}%  {'pass' if row.passed else 'MISS'}")
    top = worst(rows)
    lines.append(f"worst: {top.cell} {top.pin} {top.edge}_capacitance {100 * top.error:+.3f}% against "
                 f"{100 * top.bound:g}%")
    return "\n".join(lines)


# PENDING ROWS

# A pin edge outside the bound stands in the pending list under this key with its
# figures. A listed miss is printed and passes, an unlisted one fails, and so does a
# row whose pin edge is now inside the bound.
PREFIX = "project:capacitance:"


def row_key(corner: str, row: Row) -> str:
    return f"{PREFIX}{corner}/{row.cell}/{row.pin}/{row.edge}"


def against_pending(rows: list[Row], pending, corner: str, cells) -> tuple[list[Row], list[Row], list[str]]:
    listed = listed_rows(pending, PREFIX)
    keys = {row_key(corner, row): row for row in rows}
    unlisted = [row for key, row in keys.items() if not row.passed and key not in listed]
    known = [row for key, row in keys.items() if not row.passed and key in listed]
    stale = []
    for key, entry in listed.items():
        row_corner, _, rest = key[len(PREFIX):].partition("/")
        if row_corner != corner or rest.split("/")[0] not in cells:
            continue
        if key not in keys:
            stale.append(f"line {entry.line}: {key} names no input pin edge of the library")
        elif keys[key].passed:
            stale.append(f"line {entry.line}: {key} is inside the bound now")
    return unlisted, known, stale


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="stave.capacitance",
        description="Compare the rise_capacitance and fall_capacitance of every input pin of the merged fresh "
                    "library with the kit's Liberty of the same corner.")
    parser.add_argument("--build", type=Path, default=Path(os.environ.get("STAVE_BUILD", "build")))
    parser.add_argument("--cells", type=Path, default=Path("sample_cells.txt"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit-liberty", type=Path, help="default: the kit's Liberty of the corner under PDK_ROOT")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                        help="pending list whose project:capacitance rows name the known misses")
    args = parser.parse_args(argv)

    try:
        kit = kitmod.open_kit()
        corner = kitmod.corner(args.corner)
        cells = read_cells(args.cells, kit)
        library = args.build / "lib" / corner.name / f"{library_name(corner)}.lib"
        kit_liberty = args.kit_liberty or kit_liberty_path(kit.root, corner.name)
        ours = read_pins(library, cells, "library")
        theirs = read_pins(kit_liberty, cells, "kit Liberty")
        rows = compare(ours, theirs, KIT_BOUND, "kit")
        unlisted, known, stale = against_pending(rows, read_pending(args.pending), corner.name, cells)
    except (CapacitanceError, kitmod.KitError, KitLibertyError, SimError, PendingError) as error:
        print(f"stave.capacitance: error: {error}", file=sys.stderr)
        return 1

    print(f"Pin capacitance of {library} against {kit_liberty}")
    print(format_rows(rows, "kit"))
    for row in known:
        print(f"stave.capacitance: listed miss {row_key(corner.name, row)}, {100 * row.error:+.3f}%")
    if unlisted:
        print(f"stave.capacitance: {len(unlisted)} of {len(rows)} pin edges lie outside {100 * KIT_BOUND:g}% of the "
              f"kit with no row in {args.pending}:", file=sys.stderr)
        for row in unlisted:
            print(f"{row_key(corner.name, row)}  ours {row.ours * 1e15:.4f} fF against the kit's "
                  f"{row.reference * 1e15:.4f} fF, {100 * row.error:+.2f}%", file=sys.stderr)
    for line in stale:
        print(f"stave.capacitance: remove the stale row at {args.pending} {line}", file=sys.stderr)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
