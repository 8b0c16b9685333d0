import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

INDENT = "  "
CELL_NAME = re.compile(r'cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{')
TEMPLATE_USE = re.compile(r"delay_template_(\d+)x(\d+)")
TABLE = re.compile(
    r"\(\s*delay_template_(\d+)x(\d+)\s*\)\s*\{\s*"
    r'index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
    r'index_2\s*\(\s*"([^"]*)"\s*\)\s*;')


class MergeError(Exception):
    pass


# MERGE

def merge(header: Path, fragments: list[Path], out: Path) -> None:
    out = Path(out)
    try:
        text = _library_text(Path(header), [Path(path) for path in fragments])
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


def _library_text(header: Path, fragments: list[Path]) -> str:
    header_text = _read(header, "header")
    if not header_text.lstrip().startswith("library ("):
        raise MergeError(f"header {header} does not start with 'library ('")
    if _depth(header_text) != 1:
        raise MergeError(
            f"header {header} must leave exactly the library group open")
    if not fragments:
        raise MergeError("no cell fragments given")

    # read each fragment
    bodies = []
    owner = {}
    for path in fragments:
        body = _read(path, "fragment")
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
        bodies.append(body.strip("\n"))

    # one template per size
    templates = {}
    for path, body in zip(fragments, bodies):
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
    lines = [header_text.rstrip("\n")]
    for (rows, columns), (slews, loads) in sorted(templates.items()):
        lines += [f"{INDENT}lu_table_template (delay_template_{rows}x{columns}) {{",
                  f"{INDENT * 2}variable_1 : input_net_transition;",
                  f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
                  f'{INDENT * 2}index_1 ("{slews}");',
                  f'{INDENT * 2}index_2 ("{loads}");',
                  f"{INDENT}}}"]
    for body in bodies:
        lines += [INDENT + line if line else line for line in body.split("\n")]
    lines.append("}")
    return "\n".join(lines) + "\n"


# TEXT HELPERS

def _read(path: Path, what: str) -> str:
    if not path.is_file():
        raise MergeError(f"missing {what} {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"cannot read {what} {path}: {error}") from error
    if not text.strip():
        raise MergeError(f"empty {what} {path}")
    return text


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
    parser.add_argument("fragments", nargs="*", type=Path)
    args = parser.parse_args(argv)
    fragments = args.fragments
    if args.present:
        fragments = [path for path in args.fragments if path.is_file()]
        for path in args.fragments:
            if not path.is_file():
                print(f"stave.merge: {path.stem} left out of {args.out.name}: no fragment {path}", file=sys.stderr)
    try:
        merge(args.header, fragments, args.out)
    except (MergeError, OSError) as error:
        print(f"stave.merge: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
