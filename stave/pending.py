import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from stave.merge import Verdict, VerdictError, read_verdict

PREFIX = "project:check:"
CHECK_KEY = re.compile(r"project:check:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str


# PENDING LIST

def read_pending(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"missing pending list {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"cannot read pending list {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        line = line.rstrip("\r")
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if line[0].isspace():
            raise PendingError(f"{path}:{number}: a row must start with its key, not with white space")
        parts = line.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        if key.startswith(PREFIX) and not CHECK_KEY.fullmatch(key):
            raise PendingError(f"{path}:{number}: key {key} does not name <corner>/<cell> after {PREFIX}")
        rows.append(Row(number, key, reason))
    return rows


# Rows under one prefix, each a listed miss of its own check with its figures
def listed_rows(rows: list[Row], prefix: str) -> dict[str, Row]:
    listed = {}
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        if row.key in listed:
            raise PendingError(f"pending row {row.key} at line {row.line} repeats line {listed[row.key].line}")
        if not row.reason:
            raise PendingError(f"pending row {row.key} at line {row.line} gives no figures")
        listed[row.key] = row
    return listed


# ROWS AGAINST VERDICTS

def judge(verdicts: list[Verdict], rows: list[Row], pending: Path) -> tuple[list[str], list[str], list[str]]:
    corners = {}
    judged = {}
    failed = {}
    for verdict in verdicts:
        if verdict.corner in corners:
            raise PendingError(
                f"verdicts {corners[verdict.corner]} and {verdict.path} both judge corner {verdict.corner}")
        corners[verdict.corner] = verdict.path
        for cell, entry in verdict.cells.items():
            judged[(verdict.corner, cell)] = verdict.library
            if not entry.passed:
                failed[(verdict.corner, cell)] = (verdict.library, entry.summary)

    # stale rows
    stale = []
    unjudged = []
    seen = {}
    for row in rows:
        if not row.key.startswith(PREFIX):
            continue
        where = f"{pending}:{row.line}: {row.key}"
        if row.key in seen:
            stale.append(f"{where} repeats line {seen[row.key].line}")
            continue
        seen[row.key] = row
        corner, cell = CHECK_KEY.fullmatch(row.key).groups()
        if (corner, cell) in failed:
            continue
        # The CI sample and the full build share one list, so a row for a cell that
        # these verdicts did not judge is left for the build that does
        if (corner, cell) in judged:
            stale.append(f"{where} ({cell} passed in {judged[(corner, cell)]})")
        else:
            unjudged.append(f"{where}")

    # missing rows
    missing = []
    for (corner, cell), (library, summary) in sorted(failed.items()):
        key = f"{PREFIX}{corner}/{cell}"
        if key not in seen or not seen[key].reason:
            missing.append(f"{key}  left out of {library}: {summary}")
    return missing, stale, unjudged


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="stave.pending",
        description="Check that every cell left out by stave check has its row in the pending list, "
                    "and that no project:check row is stale.")
    parser.add_argument("--pending", required=True, type=Path)
    parser.add_argument("verdicts", nargs="+", type=Path, metavar="VERDICT")
    args = parser.parse_args(argv)

    try:
        verdicts = [read_verdict(path) for path in args.verdicts]
        rows = read_pending(args.pending)
        missing, stale, unjudged = judge(verdicts, rows, args.pending)
    except (VerdictError, PendingError) as error:
        print(f"stave.pending: error: {error}", file=sys.stderr)
        return 2

    for line in unjudged:
        print(f"stave.pending: note: {line} names a cell that no given verdict judged; left as it is")
    if missing:
        print(f"stave.pending: write these rows into {args.pending} for the cells left out", file=sys.stderr)
        for line in missing:
            print(line, file=sys.stderr)
    if stale:
        print(f"stave.pending: remove these stale rows from {args.pending}", file=sys.stderr)
        for line in stale:
            print(line, file=sys.stderr)
    if missing or stale:
        return 1

    left_out = sum(not entry.passed for verdict in verdicts for entry in verdict.cells.values())
    print(f"stave.pending: read {_count(len(verdicts), 'verdict')} and "
          f"{_count(left_out, 'left-out cell')}, each with its row in {args.pending}")
    return 0


def _count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


if __name__ == "__main__":
    sys.exit(main())
