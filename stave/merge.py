import argparse
import json
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from stave.files import read_text

INDENT = "  "
GENERATED = "/* Written by stave.merge from STAVE's own ngspice runs. Run make to write it again. */"
LIBRARY_NAME = re.compile(r'library\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{')
PLAIN_NAME = re.compile(r"[A-Za-z0-9_]+")
CELL_NAME = re.compile(r'cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{')
TEMPLATE_USE = re.compile(r"delay_template_(\d+)x(\d+)")
TABLE = re.compile(
    r"\(\s*delay_template_(\d+)x(\d+)\s*\)\s*\{\s*"
    r'index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
    r'index_2\s*\(\s*"([^"]*)"\s*\)\s*;')


class MergeError(Exception):
    pass


class VerdictError(MergeError):
    pass


@dataclass(frozen=True)
class CellVerdict:
    passed: bool
    summary: str


@dataclass(frozen=True)
class Verdict:
    path: Path
    library: str
    corner: str
    passed: bool
    cells: dict


# VERDICT

def read_verdict(path: Path) -> Verdict:
    path = Path(path)
    text = read_text(path, "verdict", VerdictError)
    try:
        data = json.loads(text, object_pairs_hook=_refuse_duplicates)
    except _DuplicateKey as error:
        raise VerdictError(f"verdict {path} is garbled: {error}") from error
    except ValueError as error:
        raise VerdictError(f"verdict {path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise VerdictError(f"verdict {path} is not a JSON object")
    missing = [key for key in ("library", "corner", "passed", "cells") if key not in data]
    if missing:
        raise VerdictError(f"verdict {path} has no {', '.join(missing)}")
    for key in ("library", "corner"):
        if not isinstance(data[key], str) or not PLAIN_NAME.fullmatch(data[key]):
            raise VerdictError(f"verdict {path}: {key} {data[key]!r} is not a plain name")
    if not isinstance(data["passed"], bool):
        raise VerdictError(f"verdict {path}: passed is {data['passed']!r}, not true or false")
    if not isinstance(data["cells"], dict):
        raise VerdictError(f"verdict {path}: cells is not an object")

    cells = {}
    for name, entry in data["cells"].items():
        where = f"verdict {path}: cell {name!r}"
        if not PLAIN_NAME.fullmatch(name):
            raise VerdictError(f"{where} is not a plain name")
        if not isinstance(entry, dict) or "passed" not in entry or "summary" not in entry:
            raise VerdictError(f"{where} needs passed and summary")
        if not isinstance(entry["passed"], bool):
            raise VerdictError(f"{where}: passed is {entry['passed']!r}, not true or false")
        summary = entry["summary"]
        if not isinstance(summary, str) or not summary.strip() or "\n" in summary:
            raise VerdictError(f"{where}: summary is not one line of text")
        cells[name] = CellVerdict(entry["passed"], summary.strip())

    failed = [name for name, cell in cells.items() if not cell.passed]
    if data["passed"] and failed:
        raise VerdictError(f"verdict {path} says passed, but {', '.join(failed)} failed")
    return Verdict(path, data["library"], data["corner"], data["passed"], cells)


class _DuplicateKey(Exception):
    pass


# Refuse a key given twice. Python's JSON reader would keep the last one and hide a cell judged twice.
def _refuse_duplicates(pairs) -> dict:
    result = {}
    for key, value in pairs:
        if key in result:
            raise _DuplicateKey(f"key {key!r} appears twice")
        result[key] = value
    return result


# MERGE

def merge(header: Path, fragments: list[Path], out: Path,
          verdict: Path | None = None) -> list[tuple[str, str, str]]:
    out = Path(out)
    try:
        judged = read_verdict(verdict) if verdict is not None else None
        text, left_out = _library_text(Path(header), [Path(path) for path in fragments], judged)
    except MergeError:
        # Remove an older library so that a failed merge is never timed
        out.unlink(missing_ok=True)
        raise

    temporary = tempfile.NamedTemporaryFile(
        "w", dir=out.parent, prefix=f".{out.name}.", suffix=".tmp", delete=False)
    try:
        with temporary:
            temporary.write(text)
            temporary.flush()
            os.fsync(temporary.fileno())
        os.replace(temporary.name, out)
    except BaseException:
        Path(temporary.name).unlink(missing_ok=True)
        raise
    return left_out


def _library_text(header: Path, fragments: list[Path],
                  verdict: Verdict | None) -> tuple[str, list[tuple[str, str, str]]]:
    header_text = read_text(header, "header", MergeError)
    if not header_text.lstrip().startswith("library ("):
        raise MergeError(f"header {header} does not start with 'library ('")
    if verdict is not None:
        library = LIBRARY_NAME.match(header_text.lstrip())
        if library is None:
            raise MergeError(f"header {header} does not name its library in 'library (NAME) {{'")
        if verdict.library != library.group(1):
            raise MergeError(
                f"verdict {verdict.path} judges library {verdict.library}, "
                f"but header {header} is library {library.group(1)}")
    if _depth(header_text) != 1:
        raise MergeError(
            f"header {header} must leave exactly the library group open")
    if not fragments:
        raise MergeError("no cell fragments given")

    # read each fragment
    bodies = []
    owner = {}
    for path in fragments:
        body = read_text(path, "fragment", MergeError)
        match = CELL_NAME.match(body.lstrip())
        if match is None:
            raise MergeError(f"fragment {path} does not start with 'cell ('")
        name = match.group(1)
        if name in owner:
            raise MergeError(
                f"cell {name} appears in two fragments: {owner[name]} and {path}")
        if _depth(body) != 0:
            raise MergeError(f"fragment {path} has unbalanced braces")
        owner[name] = path
        bodies.append((name, path, body.strip("\n")))

    # cells the check failed
    left_out = []
    if verdict is not None:
        unjudged = [name for name, _, _ in bodies if name not in verdict.cells]
        if unjudged:
            raise MergeError(
                f"verdict {verdict.path} does not judge {', '.join(unjudged)}")
        left_out = [(name, verdict.library, verdict.cells[name].summary)
                    for name, _, _ in bodies if not verdict.cells[name].passed]
        bodies = [item for item in bodies if verdict.cells[item[0]].passed]
        if not bodies:
            raise MergeError(
                f"verdict {verdict.path} fails every cell given "
                f"({', '.join(name for name, _, _ in left_out)}), so no library is written")

    # one template per size
    templates = {}
    for _, path, body in bodies:
        for match in TABLE.finditer(body):
            size = (int(match.group(1)), int(match.group(2)))
            if size in templates:
                continue
            slews = _split(match.group(3))
            loads = _split(match.group(4))
            if (len(slews), len(loads)) != size:
                raise MergeError(
                    f"fragment {path}: a delay_template_{size[0]}x{size[1]} "
                    f"table has {len(slews)} x {len(loads)} indices")
            templates[size] = (match.group(3), match.group(4))
        for match in TEMPLATE_USE.finditer(body):
            size = (int(match.group(1)), int(match.group(2)))
            if size not in templates:
                raise MergeError(
                    f"fragment {path}: delay_template_{size[0]}x{size[1]} "
                    f"is used without inline index_1 and index_2")

    # assemble the library
    lines = [GENERATED, header_text.rstrip("\n")]
    for (rows, columns), (slews, loads) in sorted(templates.items()):
        lines += [f"{INDENT}lu_table_template (delay_template_{rows}x{columns}) {{",
                  f"{INDENT * 2}variable_1 : input_net_transition;",
                  f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
                  f'{INDENT * 2}index_1 ("{slews}");',
                  f'{INDENT * 2}index_2 ("{loads}");',
                  f"{INDENT}}}"]
    for _, _, body in bodies:
        lines += [INDENT + line if line else line for line in body.split("\n")]
    lines.append("}")
    return "\n".join(lines) + "\n", left_out


# TEXT HELPERS

def _depth(text: str) -> int:
    # Braces inside quoted strings do not count
    unquoted = re.sub(r'"[^"]*"', "", text)
    return unquoted.count("{") - unquoted.count("}")


def _split(text: str) -> list[float]:
    try:
        return [float(value) for value in text.split(",")]
    except ValueError as error:
        raise MergeError(f"index list {text!r} is not numeric") from error


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="stave.merge",
        description="Join a Liberty header and cell fragments into one library.")
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--present", action="store_true",
                        help="merge the fragments that exist and name the cells left out")
    parser.add_argument("--verdict", type=Path,
                        help="verdict.json of stave check; cells it failed are left out")
    parser.add_argument("fragments", nargs="*", type=Path)
    args = parser.parse_args(argv)
    fragments = args.fragments
    if args.present:
        fragments = [path for path in args.fragments if path.is_file()]
        for path in args.fragments:
            if not path.is_file():
                print(f"stave.merge: {path.stem} left out of {args.out.name}: no fragment {path}", file=sys.stderr)
    try:
        left_out = merge(args.header, fragments, args.out, args.verdict)
    except (MergeError, OSError) as error:
        print(f"stave.merge: error: {error}", file=sys.stderr)
        return 2
    for cell, library, summary in left_out:
        print(f"stave.merge: {cell} left out of {library}: {summary}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
