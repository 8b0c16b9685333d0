import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from typing import NamedTuple
from pathlib import Path
from string import Template

from stave.files import read_text, write_atomic

PROJECT = Path(__file__).resolve().parent.parent
MAP_SCRIPT = PROJECT / "synth" / "map.ys"
STA_SCRIPT = PROJECT / "sta" / "adder.tcl"
ADDER = PROJECT / "tests" / "cases" / "adder" / "adder.v"
TOP = "adder"
EDGES = {"^": "rise", "v": "fall"}


class MappingError(Exception):
    pass


class StaError(Exception):
    pass


class StaReportError(StaError):
    pass


@dataclass(frozen=True)
class PathPoint:
    pin: str
    edge: str
    arrival_ps: float
    cell: str | None


@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    points: tuple[PathPoint, ...]
    arrival_ps: float

    def pins_and_edges(self) -> tuple[tuple[str, str], ...]:
        return tuple((point.pin, point.edge) for point in self.points)

    def cells(self) -> tuple[str, ...]:
        return tuple(point.cell for point in self.points[2:-1:2])


# LIBERTY AND NETLIST CELLS

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\S+?)\s*\(", re.MULTILINE)
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*$", re.MULTILINE)


def liberty_cells(liberty: Path, error_type: type[Exception] = MappingError) -> set[str]:
    cells = set(CELL_GROUP.findall(read_text(liberty, "Liberty library", error_type)))
    if not cells:
        raise error_type(f"no cell group in {liberty}")
    return cells


def netlist_cells(netlist: Path, error_type: type[Exception] = MappingError) -> dict[str, str]:
    text = read_text(netlist, "mapped netlist", error_type)
    return {instance: cell for cell, instance in INSTANCE.findall(text) if cell != "module"}


def netlist_top(netlist: Path) -> str:
    modules = MODULE.findall(read_text(netlist, "netlist", StaError))
    if len(modules) != 1:
        raise StaError(f"{netlist} holds {len(modules)} modules, one expected")
    return modules[0]


# MAPPING

def map_design(verilog: Path, mapping_liberty: Path, timed_liberties: list[Path], folder: Path) -> Path:
    verilog, mapping_liberty, folder = Path(verilog).resolve(), Path(mapping_liberty).resolve(), Path(folder)
    if not verilog.is_file():
        raise MappingError(f"missing Verilog {verilog}")

    # Dont-use list
    available = liberty_cells(mapping_liberty)
    timed = {Path(path): liberty_cells(path) for path in timed_liberties}
    if not timed:
        raise MappingError("no timed library given")
    dont_use = sorted(cell for cell in available if any(cell not in cells for cells in timed.values()))
    if len(dont_use) == len(available):
        raise MappingError(f"no cell of {mapping_liberty.name} is in every timed library")

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}_mapped.v"
    netlist.unlink(missing_ok=True)
    try:
        script = Template(read_text(MAP_SCRIPT, "Yosys script", MappingError)).substitute(
            verilog=verilog, liberty=mapping_liberty, top=TOP, netlist=netlist.resolve(),
            dont_use=" ".join(f"-dont_use {cell}" for cell in dont_use))
    except (KeyError, ValueError) as error:
        raise MappingError(f"{MAP_SCRIPT.name} needs field {error}") from error
    write_atomic(folder / "map.ys", script)

    log = folder / "yosys.log"
    run = run_yosys(["-q", "-l", log.name, "-s", "map.ys"], folder)
    text = log.read_text() if log.is_file() else ""
    errors = [line for line in (text + run.stderr).splitlines() if "ERROR" in line]
    if run.returncode != 0 or errors:
        reason = errors[0] if errors else (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise MappingError(f"yosys exited {run.returncode} mapping {verilog.name} with {mapping_liberty.name}: "
                           f"{reason} (log {log})")

    instances = netlist_cells(netlist)
    if not instances:
        raise MappingError(f"{netlist} holds no cell")
    for path, cells in timed.items():
        missing = sorted(set(instances.values()) - cells)
        if missing:
            raise MappingError(f"{netlist} uses {', '.join(missing)}, missing from timed library {path}")
    return netlist


# YOSYS RUNS

# ABC echoes "source <TMPDIR>/yosys-abc-XXXXXX/abc.script" back to Yosys, and where
# TERM is unset its readline wraps an echo past 80 columns, so the word "source"
# never arrives and Yosys waits for it forever. Here a TMPDIR of 35 characters
# passed and one of 40 hung, so every run takes a fresh folder of at most 30.
LONGEST_TEMPORARY = 30


# mkdtemp adds eight characters to its prefix
def short_temporary_folder() -> Path:
    for base in dict.fromkeys([tempfile.gettempdir(), "/tmp"]):
        if len(os.path.join(base, "ys")) + 8 > LONGEST_TEMPORARY or not os.access(base, os.W_OK | os.X_OK):
            continue
        folder = Path(tempfile.mkdtemp(prefix="ys", dir=base))
        if len(str(folder)) <= LONGEST_TEMPORARY:
            return folder
        shutil.rmtree(folder, ignore_errors=True)
    raise MappingError(f"no writable temporary folder gives a path of {LONGEST_TEMPORARY} characters or fewer, "
                       f"which ABC needs; set TMPDIR to a short folder such as /tmp")


# ABC also caches each converted library under TMPDIR by path and modification time
# alone, so a folder of its own for every run keeps a library rebuilt in place from
# being read stale
def run_yosys(arguments: list[str], folder: Path) -> subprocess.CompletedProcess:
    temporary = short_temporary_folder()
    try:
        return subprocess.run(["yosys", *arguments], cwd=folder, env=dict(os.environ, TMPDIR=str(temporary)),
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MappingError("yosys is not on PATH") from error
    finally:
        shutil.rmtree(temporary, ignore_errors=True)


def map_with_each(verilog: Path, liberties: list[Path], folder: Path) -> dict[Path, Path]:
    stems = [Path(path).stem for path in liberties]
    if len(set(stems)) != len(stems):
        raise MappingError(f"two libraries share a name: {', '.join(stems)}")
    netlists = {}
    for liberty in map(Path, liberties):
        try:
            netlists[liberty] = map_design(verilog, liberty, [liberty], Path(folder) / liberty.stem)
        except MappingError as error:
            raise MappingError(f"Yosys cannot map {Path(verilog).name} with {liberty} alone: {error}") from error
    return netlists


# TIMING
# Each run keeps its log, and any SDF it writes, in its own folder

def time_path(liberty: Path, netlist: Path, input_slew_ns: float, output_load_pf: float, folder: Path,
              derate_sdc: Path | None = None, sdf_out: Path | None = None,
              through: tuple[tuple[str, str], ...] | None = None) -> TimedPath:
    settings = _timing(liberty, netlist, input_slew_ns, output_load_pf, derate_sdc, sdf_out)
    if through is not None:
        through = tuple(tuple(point) for point in through)
        settings["STA_THROUGH"] = through_list(through)

    path = parse_report(run_sta(settings, folder))
    if through is not None and path.pins_and_edges() != through:
        raise StaError(f"the path timed through {len(through)} points in {Path(liberty).name} is not the one asked "
                       f"for: {_first_difference(through, path.pins_and_edges())}")
    _check_sdf(sdf_out)
    return path


def time_paths(liberty: Path, netlist: Path, input_slew_ns: float, output_load_pf: float, folder: Path,
               count: int, derate_sdc: Path | None = None, sdf_out: Path | None = None) -> list[TimedPath]:
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise StaError(f"path count {count!r} is not a whole number of at least 1")
    settings = _timing(liberty, netlist, input_slew_ns, output_load_pf, derate_sdc, sdf_out)
    settings["STA_PATH_COUNT"] = str(count)

    paths = parse_reports(run_sta(settings, folder))
    if len(paths) > count:
        raise StaError(f"sta reported {len(paths)} paths, more than the {count} asked for")
    _check_sdf(sdf_out)
    return paths


# OpenSTA lists a path once for each combination of conditional arcs along it.
# Each set of pins and edges is kept at its slowest listing, worst first
def distinct_paths(paths: list[TimedPath]) -> list[TimedPath]:
    found = {}
    for path in paths:
        key = path.pins_and_edges()
        if key not in found or path.arrival_ps > found[key].arrival_ps:
            found[key] = path
    return sorted(found.values(), key=lambda path: -path.arrival_ps)


def _timing(liberty, netlist, input_slew_ns, output_load_pf, derate_sdc, sdf_out) -> dict[str, str]:
    settings = _design(liberty, netlist)
    settings["STA_INPUT_SLEW_NS"] = _quantity(input_slew_ns, "input slew")
    settings["STA_OUTPUT_LOAD_PF"] = _quantity(output_load_pf, "output load")
    if derate_sdc is not None:
        settings["STA_DERATE_SDC"] = _existing(derate_sdc, "derate SDC")
    if sdf_out is not None:
        sdf_out = Path(sdf_out).resolve()
        sdf_out.unlink(missing_ok=True)
        settings["STA_SDF_OUT"] = str(sdf_out)
    return settings


def _check_sdf(sdf_out: Path | None) -> None:
    if sdf_out is not None and not (Path(sdf_out).is_file() and Path(sdf_out).stat().st_size):
        raise StaError(f"sta wrote no SDF to {Path(sdf_out).resolve()}")


# The read-back is timed at zero input slew and zero load, where the library gives
# other delays, so any arc that the SDF leaves unannotated moves the path
def read_back_sdf(liberty: Path, netlist: Path, sdf: Path, folder: Path) -> TimedPath:
    settings = _design(liberty, netlist)
    settings.update(STA_INPUT_SLEW_NS="0", STA_OUTPUT_LOAD_PF="0", STA_SDF_IN=_existing(sdf, "SDF"))
    return parse_report(run_sta(settings, folder))


def through_list(points: tuple[tuple[str, str], ...]) -> str:
    if len(points) < 2:
        raise StaError("a path to retime needs a start port and an end port")
    for index, (pin, edge) in enumerate(points):
        if edge not in ("rise", "fall"):
            raise StaError(f"edge {edge!r} of {pin} is neither rise nor fall")
        if not pin or re.search(r'[\s{}"\\]', pin):
            raise StaError(f"pin name {pin!r} cannot be passed to sta")
        port = index in (0, len(points) - 1)
        if port == ("/" in pin):
            raise StaError(f"{pin} should be {'a port' if port else 'a cell pin'} at point {index}")
    return " ".join(f"{pin} {edge}" for pin, edge in points)


def run_sta(settings: dict[str, str], folder: Path) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # STA_ settings of the caller's environment are dropped, since the script would
    # read them unseen
    environment = {key: value for key, value in os.environ.items() if not key.startswith("STA_")}
    environment.update(settings)
    command = ["sta", "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)]
    try:
        run = subprocess.run(command, cwd=folder, env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise StaError("sta is not on PATH") from error

    log = folder / "sta.log"
    header = [f"# {key}={value}" for key, value in sorted(settings.items())] + ["# " + " ".join(command)]
    write_atomic(log, "\n".join(header) + "\n" + run.stdout)
    flagged = [line.strip() for line in run.stdout.splitlines() if "Error" in line or "Warning" in line]
    if run.returncode != 0:
        reason = (flagged or run.stdout.strip().splitlines() or ["no output"])[0 if flagged else -1]
        raise StaError(f"sta exited {run.returncode}: {reason} (log {log})")
    if flagged:
        raise StaError(f"sta reported {flagged[0]!r} (log {log})")
    return run.stdout


def _design(liberty: Path, netlist: Path) -> dict[str, str]:
    return {"STA_LIBERTY": _existing(liberty, "Liberty library"), "STA_NETLIST": _existing(netlist, "netlist"),
            "STA_TOP": netlist_top(netlist)}


def _existing(path: Path, what: str) -> str:
    path = Path(path)
    if not path.is_file():
        raise StaError(f"missing {what} {path}")
    return str(path.resolve())


def _quantity(value: float, what: str) -> str:
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise StaError(f"{what} {value!r} is not a finite value of zero or more")
    return f"{value:.9g}"


def _first_difference(wanted, found) -> str:
    for index, (a, b) in enumerate(zip(wanted, found)):
        if a != b:
            return f"point {index} is {b[0]} {b[1]}, not {a[0]} {a[1]}"
    return f"{len(found)} points, not {len(wanted)}"


# REPORT

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s*(?:{NUMBER}\s+)*({NUMBER})\s+({NUMBER})\s+(\S.*?)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
PREAMBLE = re.compile(r"^(clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)"
                      r"|input external delay)$")
POINT = re.compile(r"^(\S+) \(([^()\s]+)\)$")


class Row(NamedTuple):
    line: int
    pin: str
    edge: str
    time_ns: float
    cell: str | None
    kind: str


def parse_report(text: str | None) -> TimedPath:
    lines, starts = _report_lines(text)
    if len(starts) > 1:
        raise StaReportError(f"{len(starts)} paths in the STA report, one expected")
    return _parse_path(lines, starts[0], len(lines))


def parse_reports(text: str | None) -> list[TimedPath]:
    lines, starts = _report_lines(text)
    paths = [_parse_path(lines, start, stop) for start, stop in zip(starts, [*starts[1:], len(lines)])]
    _check_order(paths)
    return paths


def _report_lines(text: str | None) -> tuple[list[str], list[int]]:
    if text is None or not text.strip():
        raise StaReportError("the STA report is missing or empty")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")]
    if not starts:
        found = " (sta found no paths)" if "No paths found" in text else ""
        raise StaReportError(f"no path in the STA report{found}")
    return lines, starts


def _parse_path(lines: list[str], start: int, stop: int) -> TimedPath:
    startpoint = lines[start].split()[1] if len(lines[start].split()) > 1 else ""
    endpoint, table = "", None
    for index in range(start + 1, stop):
        if lines[index].startswith("Endpoint:") and len(lines[index].split()) > 1:
            endpoint = lines[index].split()[1]
        words = lines[index].split()
        if "Delay" in words and "Time" in words and "Description" in words:
            table = index + 2
            break
    if not startpoint or not endpoint or table is None or table > stop \
            or not set(lines[table - 1].strip()) <= {"-"}:
        raise StaReportError(f"the STA report's path at line {start + 1} has no start point, end point or "
                             f"path table")

    points, previous, arrival = [], 0.0, None
    for number, line in enumerate(lines[table:stop], start=table + 1):
        found = ARRIVAL.match(line)
        if found:
            arrival = found.group(1)
            break
        row = ROW.match(line)
        if not row:
            raise StaReportError(f"cannot parse line {number} of the STA report: {line.strip()!r}")
        delay, time, rest = row.groups()
        if not _adds_up(previous, delay, time):
            raise StaReportError(f"line {number}: time {time} is not the previous time {previous:.6g} "
                                 f"plus delay {delay}")
        previous = float(time)

        mark, description = (rest[0], rest[2:].strip()) if len(rest) > 2 and rest[1] == " " else (None, rest)
        if mark is not None and mark not in EDGES:
            raise StaReportError(f"line {number}: edge {mark!r} is neither rise (^) nor fall (v)")
        if PREAMBLE.match(description):
            if points:
                raise StaReportError(f"line {number}: {description!r} inside the path")
            continue
        point = POINT.match(description)
        if not point:
            if "/" in description.split()[0] and "(" not in description:
                raise StaReportError(f"line {number}: cell pin {description.split()[0]} without its cell")
            raise StaReportError(f"cannot parse line {number} of the STA report: {line.strip()!r}")
        if mark is None:
            raise StaReportError(f"line {number}: {description} has no edge")
        pin, kind = point.groups()
        if kind in ("in", "out"):
            if "/" in pin:
                raise StaReportError(f"line {number}: cell pin {pin} without its cell")
            cell = None
        else:
            if "/" not in pin:
                raise StaReportError(f"line {number}: port {pin} given a cell {kind}")
            cell = kind
        points.append(Row(number, pin, EDGES[mark], float(time), cell, kind))

    if arrival is None:
        raise StaReportError(f"the STA report's path at line {start + 1} ends before its data arrival time")
    if not points:
        raise StaReportError(f"the STA report's path at line {start + 1} has no point")
    if not _adds_up(previous, "0." + "0" * _decimals(arrival), arrival):
        raise StaReportError(f"data arrival time {arrival} is not the last point's time {previous:.6g}")
    _check_structure(points, startpoint, endpoint)
    return TimedPath(startpoint, endpoint,
                     tuple(PathPoint(row.pin, row.edge, _ps(row.time_ns), row.cell) for row in points),
                     _ps(float(arrival)))


# OpenSTA sorts paths by slack with a fuzzy comparison, and its reports of the
# adder put paths up to 0.12 ps out of order. We accept disorder up to ten times
# that and choose among paths by their own arrival, so this check only refuses a
# report that was not sorted at all
ORDER_TOLERANCE_PS = 1.2


def _check_order(paths: list[TimedPath]) -> None:
    fastest = 0
    for index, path in enumerate(paths):
        if round(path.arrival_ps - paths[fastest].arrival_ps, 6) > ORDER_TOLERANCE_PS:
            raise StaReportError(f"the STA report is not in order of arrival: path {index + 1}, {path.startpoint} "
                                 f"to {path.endpoint}, takes {path.arrival_ps:.2f} ps, more than the "
                                 f"{paths[fastest].arrival_ps:.2f} ps of path {fastest + 1} before it")
        if path.arrival_ps < paths[fastest].arrival_ps:
            fastest = index


# Printed times and delays are each rounded, so a sum may be off by one and a half
# units of the last printed digit
def _adds_up(previous: float, delay: str, time: str) -> bool:
    unit = 10.0 ** -min(_decimals(delay), _decimals(time))
    return abs(float(time) - previous - float(delay)) <= 1.5 * unit * (1 + 1e-9)


def _decimals(number: str) -> int:
    return len(number.partition(".")[2])


def _ps(time_ns: float) -> float:
    return round(time_ns * 1000.0, 6)


def _check_structure(points: list[Row], startpoint: str, endpoint: str) -> None:
    first, last = points[0], points[-1]
    if first.kind != "in" or last.kind != "out":
        raise StaReportError("the path does not run from an input port to an output port")
    if first.pin != startpoint or last.pin != endpoint:
        raise StaReportError(f"the path runs from {first.pin} to {last.pin}, "
                             f"but the report names {startpoint} and {endpoint}")
    inner = points[1:-1]
    if len(inner) % 2:
        raise StaReportError("a cell on the path lacks its input or its output pin")
    for into, out in zip(inner[::2], inner[1::2]):
        if into.pin.rpartition("/")[0] != out.pin.rpartition("/")[0] or into.cell != out.cell or into.pin == out.pin:
            raise StaReportError(f"line {into.line}: {into.pin} and {out.pin} are not the input and output "
                                 f"of one cell")


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="stave.sta",
        description="Map the adder against the fresh library with every cell missing from the aged one "
                    "left out, time it with the aged library and write the report of its worst paths.")
    parser.add_argument("--fresh", required=True, type=Path, help="fresh Liberty library (the mapping library)")
    parser.add_argument("--aged", required=True, type=Path, help="aged Liberty library")
    parser.add_argument("--slew-ns", required=True, type=float, help="input transition, 20%% to 80%%")
    parser.add_argument("--load-pf", required=True, type=float, help="load on every output")
    parser.add_argument("--paths", type=int, default=1, help="number of worst paths to report (default 1)")
    parser.add_argument("--folder", type=Path, default=Path("build/paths/report_aged"))
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        netlist = map_design(ADDER, args.fresh, [args.fresh, args.aged], args.folder / "map")
        if args.paths == 1:
            paths = [time_path(args.aged, netlist, args.slew_ns, args.load_pf, args.folder / "aged")]
        else:
            paths = time_paths(args.aged, netlist, args.slew_ns, args.load_pf, args.folder / "aged", args.paths)
        version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    except (MappingError, StaError) as error:
        print(f"stave.sta: error: {error}", file=sys.stderr)
        return 2
    log = (args.folder / "aged" / "sta.log").read_text()
    report = log[log.index("Startpoint:"):].rstrip() + "\n"
    command = " ".join(["python -m stave.sta", *(argv if argv is not None else sys.argv[1:])])
    write_atomic(args.out, f"# Written by {command} with sta/adder.tcl, OpenSTA {version}, "
                           f"{datetime.date.today().isoformat()}\n{report}")
    for path in paths:
        print(f"stave.sta: {path.startpoint} to {path.endpoint}, {len(path.cells())} cells, "
              f"{path.arrival_ps:.2f} ps")
    print(f"stave.sta: report in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
