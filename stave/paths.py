import json
import subprocess
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from stave import kit as kitmod
from stave import path_sim
from stave import sensitise
from stave import sta
from stave.age import Condition, aged_corner, aged_library
from stave.driver import read_driver
from stave.files import write_atomic
from stave.pending import listed_rows, read_pending
from stave.sim import library_name
from stave.stress import parse_probabilities

PROJECT = Path(__file__).resolve().parent.parent
ADDER = PROJECT / "tests" / "cases" / "adder"
VERILOG = ADDER / "adder.v"
HAND_STRESS = ADDER / "stress.toml"
TOP = "adder"

# Six inv_1 whose inner nets each drive six nand2_2 besides the next stage, timed
# from its one input to its one output at two operating points, input slew (ns)
# and load on the output (pF)
CHAIN = PROJECT / "tests" / "cases" / "fanout_chain" / "chain.v"
CHAIN_TOP = "fanout_chain"
CHAIN_POINTS = ((0.05, 0.02), (0.5, 0.2))

PENDING = PROJECT / "signoff" / "pending"

# Operating point of the path, set alike in OpenSTA and in the deck
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.005

# Path bounds
DELAY_SHARE = 0.10
SHIFT_SHARE = 0.10
SHIFT_FLOOR_PS = 0.5

# OpenSTA lists each combination of conditional arcs as a path of its own. The
# worst path of the six-cell adder comes 81 times, so the report holds many more
# paths than the distinct pins and edges that go on to sensitisation
REPORTED_PATHS = 2000
SENSITISED_PATHS = 20

# A deck runs this long after its start edge, in units of STA's path delay, and at
# least STOP_FLOOR
STOP_SPAN = 2.0
STOP_FLOOR = 1e-9


class PathsError(Exception):
    pass


# COMPARISONS

@dataclass(frozen=True)
class Comparison:
    name: str
    sta_ps: float
    spice_ps: float
    bound_ps: float

    @property
    def error_ps(self) -> float:
        return self.sta_ps - self.spice_ps

    @property
    def error_pct(self) -> float:
        return 100 * self.error_ps / abs(self.spice_ps) if self.spice_ps else float("inf")

    @property
    def share(self) -> float:
        return abs(self.error_ps) / self.bound_ps

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.bound_ps


def delay_comparison(name: str, sta_ps: float, spice_ps: float) -> Comparison:
    if not spice_ps > 0:
        raise PathsError(f"{name}: simulated path delay {spice_ps} ps is not a positive time")
    return Comparison(name, sta_ps, spice_ps, DELAY_SHARE * spice_ps)


def shift_comparison(name: str, sta_ps: float, spice_ps: float) -> Comparison:
    return Comparison(name, sta_ps, spice_ps, max(SHIFT_SHARE * abs(spice_ps), SHIFT_FLOOR_PS))


def worst(comparisons: list[Comparison]) -> Comparison:
    if not comparisons:
        raise PathsError("no path comparison to judge")
    return max(comparisons, key=lambda comparison: comparison.share)


def slowest(runs: list[path_sim.PathRun]) -> path_sim.PathRun:
    if not runs:
        raise PathsError("no path run to take the reference from")
    return max(runs, key=lambda run: run.delay_ps)


# FLOW

# The SDF holds five decimals in ns, so each annotated delay may round by 0.005 ps
SDF_ROUNDING_PS = 0.005


def sdf_agrees(aged: sta.TimedPath, readback: sta.TimedPath) -> None:
    if readback.pins_and_edges() != aged.pins_and_edges():
        raise PathsError(f"with the SDF read back OpenSTA times another path, {describe(readback)}, "
                         f"than the aged library, {describe(aged)}")
    tolerance = SDF_ROUNDING_PS * len(aged.points)
    if abs(readback.arrival_ps - aged.arrival_ps) > tolerance:
        raise PathsError(f"with the SDF read back the path takes {readback.arrival_ps:.3f} ps against "
                         f"{aged.arrival_ps:.3f} ps from the aged library, more than {tolerance:.3f} ps of rounding")


@dataclass(frozen=True)
class Libraries:
    fresh: Path
    aged: Path
    derate_sdc: Path
    corner: str
    aged_corner: str


def libraries(build: Path, corner: kitmod.Corner, condition: Condition) -> Libraries:
    aged = aged_corner(corner.name, condition)
    found = Libraries(
        fresh=build / "lib" / corner.name / f"{library_name(corner)}.lib",
        aged=build / "lib" / aged / f"{aged_library(corner, condition)}.lib",
        derate_sdc=build / "sdc" / f"{aged_library(corner, condition)}.sdc",
        corner=corner.name, aged_corner=aged,
    )
    for path in (found.fresh, found.aged, found.derate_sdc):
        if not path.is_file():
            raise PathsError(f"{path} is missing: build the libraries and the derate SDC first")
    return found


def hand_shifts(condition: Condition, stress: path_sim.HandStress, cells) -> dict[str, dict[str, float]]:
    probabilities = parse_probabilities(condition.probabilities, ["A"])
    if abs(probabilities["A"] - stress.probability) > 1e-12 or "=" in condition.probabilities:
        raise PathsError(f"the hand stress of {HAND_STRESS.relative_to(PROJECT)} holds for static probability "
                         f"{stress.probability:g} on every input, not {condition.probabilities}")
    missing = sorted(set(cells) - set(stress.stress))
    if missing:
        raise PathsError(f"{HAND_STRESS.relative_to(PROJECT)} has no hand stress for {', '.join(missing)}")
    return stress.shifts(condition.years, condition.k_mv)


def design_of(netlist: sensitise.Netlist, name: str = TOP) -> path_sim.Design:
    instances = tuple(
        (instance.name, instance.cell, {pin: netlist.net(net) for pin, net in instance.pins.items()})
        for instance in netlist.instances.values()
    )
    return path_sim.Design(name, tuple(netlist.inputs), tuple(netlist.net(bit) for bit in netlist.outputs), instances)


# The nets the start edge crosses: the start port, each cell's output and the end port
def driven_points(path: sta.TimedPath) -> list[sta.PathPoint]:
    points = path.points
    return [points[0], *points[2:-1:2], points[-1]]


def stages_of(netlist: sensitise.Netlist, path: sta.TimedPath) -> list[path_sim.Stage]:
    stages = []
    for point in driven_points(path):
        if point.cell is None:
            net = netlist.net(point.pin)
        else:
            name, pin = point.pin.rsplit("/", 1)
            net = netlist.net(netlist.instances[name].pins[pin])
        stages.append(path_sim.Stage(net, point.edge))
    return stages


def describe(path: sta.TimedPath) -> str:
    first, last = path.points[0], path.points[-1]
    cells = sum(1 for point in path.points if point.cell is not None) // 2
    return f"{first.pin} {first.edge} to {last.pin} {last.edge}, {cells} cells"


TIMINGS = {"aged": "aged library", "fresh": "fresh library", "derate": "fresh library with the derate SDC"}


# WORST PATH THAT SENSITISES

@dataclass(frozen=True)
class Choice:
    path: sta.TimedPath
    result: sensitise.Sensitisation
    rank: int
    worst: sta.TimedPath
    skipped: tuple[sta.TimedPath, ...]


def first_sensitised(name: str, paths: list[sta.TimedPath], sensitiser, tried: int,
                     limit: int = SENSITISED_PATHS) -> Choice:
    candidates = sta.distinct_paths(paths)
    if not candidates:
        raise PathsError(f"{name}: STA reports no path")
    skipped = []
    for rank, path in enumerate(candidates[:limit], start=1):
        try:
            result = sensitiser(path)
        except sensitise.SensitisationError:
            skipped.append(path)
            continue
        return Choice(path, result, rank, candidates[0], tuple(skipped))
    held = "" if len(candidates) >= limit else f", all that the {len(paths)} reported paths hold"
    raise PathsError(f"{name}: no sensitising vector in {tried} tried for any of the {len(skipped)} worst paths "
                     f"of STA{held}, from {describe(candidates[0])} at {candidates[0].arrival_ps:.2f} ps "
                     f"to {describe(skipped[-1])} at {skipped[-1].arrival_ps:.2f} ps")


def skipped_fields(choice: Choice, tried: int) -> list[dict]:
    return [{"path": describe(path), "arrival_ps": path.arrival_ps,
             "reason": f"no sensitising vector in {tried} tried"} for path in choice.skipped]


@dataclass
class PathCase:
    name: str
    path: sta.TimedPath
    vectors: list[dict]
    tried: int
    found: int


def run(kit, corner: kitmod.Corner, condition: Condition, build: Path, jobs: int, progress: bool = True,
        pending: Path = PENDING) -> dict:
    listed = listed_rows(read_pending(pending), LISTED_PREFIX)
    found = libraries(build, corner, condition)
    out = build / "paths"
    out.mkdir(parents=True, exist_ok=True)

    # Mapping
    sta.map_with_each(VERILOG, [found.fresh, found.aged], out / "map_each")
    mapped = sta.map_design(VERILOG, found.fresh, [found.fresh, found.aged], out / "map")
    netlist = sensitise.read_netlist(mapped.read_text())
    functions = sensitise.read_functions(found.fresh.read_text())
    design = design_of(netlist)
    cells = sorted({instance.cell for instance in netlist.instances.values()})

    # Static timing
    def timed(name, liberty, **options):
        return sta.time_paths(liberty, mapped, INPUT_SLEW_NS, OUTPUT_LOAD_PF, out / "sta" / name, REPORTED_PATHS,
                              **options)

    reported = {
        "aged": timed("aged", found.aged, sdf_out=out / "sta" / "aged.sdf"),
        "fresh": timed("fresh", found.fresh),
        "derate": timed("derate", found.fresh, derate_sdc=found.derate_sdc),
    }
    aged_worst = sta.distinct_paths(reported["aged"])[0]
    readback = sta.read_back_sdf(found.aged, mapped, out / "sta" / "aged.sdf", out / "sta" / "readback")
    sdf_agrees(aged_worst, readback)

    # Sensitisation
    tried = len(sensitise.side_vectors(len(netlist.inputs) - 1, sensitise.LIMIT, sensitise.SEED)[0])
    results = {}

    def sensitiser(path):
        key = path.pins_and_edges()
        if key not in results:
            try:
                results[key] = sensitise.sensitise(netlist, functions, key)
            except sensitise.SensitisationError as error:
                results[key] = error
        if isinstance(results[key], sensitise.SensitisationError):
            raise results[key]
        return results[key]

    choices = {name: first_sensitised(TIMINGS[name], paths, sensitiser, tried) for name, paths in reported.items()}
    aged, fresh, derate = (choices[name].path for name in ("aged", "fresh", "derate"))
    same = sta.time_path(found.fresh, mapped, INPUT_SLEW_NS, OUTPUT_LOAD_PF, out / "sta" / "aged_path_fresh",
                         through=aged.pins_and_edges())

    cases = {}
    for name, choice in choices.items():
        if any(case.path.pins_and_edges() == choice.path.pins_and_edges() for case in cases.values()):
            continue
        cases[name] = PathCase(name, choice.path, list(choice.result.vectors), choice.result.tried,
                               choice.result.found)

    def case_of(path):
        return next(case for case in cases.values() if case.path.pins_and_edges() == path.pins_and_edges())

    # Transistor-level runs
    driver = read_driver()
    subcircuits = deck_subcircuits(kit, condition, cells)
    wanted = [(case_of(aged), "aged"), (case_of(aged), "fresh"), (case_of(fresh), "fresh"), (case_of(derate), "aged")]
    runs_needed = []
    for case, kind in wanted:
        if (case.name, kind) not in [(c.name, k) for c, k in runs_needed]:
            runs_needed.append((case, kind))

    jobs_list, stage_lists, keys = [], [], []
    for case, kind in runs_needed:
        stages = stages_of(netlist, case.path)
        stop = path_sim.QUIET + driver.length(INPUT_SLEW_NS * 1e-9) + max(STOP_FLOOR, STOP_SPAN * case.path.arrival_ps * 1e-12)
        for vector in case.vectors:
            jobs_list.append(path_sim.path_job(design, stages, vector, kind, subcircuits[kind], corner, driver,
                                               INPUT_SLEW_NS * 1e-9, OUTPUT_LOAD_PF * 1e-12, stop))
            stage_lists.append(stages)
            keys.append((case.name, kind, vector))
    crossings = path_sim.run_paths(jobs_list, stage_lists, kit, out / "run", jobs, corner.vdd, progress)
    runs: dict[tuple[str, str], list[path_sim.PathRun]] = {}
    for (case_name, kind, vector), values in zip(keys, crossings):
        runs.setdefault((case_name, kind), []).append(path_sim.PathRun(kind, vector, values))

    # Judgement
    aged_case = case_of(aged)
    aged_reference = slowest(runs[(aged_case.name, "aged")])
    fresh_same_vector = next(run for run in runs[(aged_case.name, "fresh")] if run.vector == aged_reference.vector)
    fresh_reference = slowest(runs[(case_of(fresh).name, "fresh")])
    derate_reference = slowest(runs[(case_of(derate).name, "aged")])

    comparisons = [
        delay_comparison("aged library", aged.arrival_ps, aged_reference.delay_ps),
        delay_comparison("fresh library", fresh.arrival_ps, fresh_reference.delay_ps),
        delay_comparison("fresh library, aged path", same.arrival_ps, fresh_same_vector.delay_ps),
        delay_comparison("fresh library with the derate SDC", derate.arrival_ps, derate_reference.delay_ps),
        shift_comparison("path shift", aged.arrival_ps - same.arrival_ps,
                         aged_reference.delay_ps - fresh_same_vector.delay_ps),
    ]
    summary = {
        "libraries": {"fresh": str(found.fresh), "aged": str(found.aged), "derate_sdc": str(found.derate_sdc)},
        "condition": condition.describe(),
        "input_slew_ns": INPUT_SLEW_NS, "output_load_pf": OUTPUT_LOAD_PF,
        "cells": {cell: sum(1 for instance in netlist.instances.values() if instance.cell == cell) for cell in cells},
        "path_limits": {"reported": REPORTED_PATHS, "sensitised": SENSITISED_PATHS},
        "paths": {name: {"path": describe(choice.path), "sta_ps": choice.path.arrival_ps, "rank": choice.rank,
                         "sta_worst": describe(choice.worst), "sta_worst_ps": choice.worst.arrival_ps,
                         "reported": len(reported[name]), "skipped": skipped_fields(choice, tried),
                         "tried": case_of(choice.path).tried, "found": case_of(choice.path).found,
                         "kept": len(case_of(choice.path).vectors)}
                  for name, choice in choices.items()},
        "sta_ps": {"aged": aged.arrival_ps, "fresh": fresh.arrival_ps, "derate": derate.arrival_ps,
                   "aged_path_fresh": same.arrival_ps, "aged_sta_worst": aged_worst.arrival_ps,
                   "sdf_readback": readback.arrival_ps},
        "comparisons": [_comparison_fields(comparison) for comparison in comparisons],
        "derate_gap_ps": derate.arrival_ps - aged.arrival_ps,
    }

    chain, chain_comparisons = run_chain(kit, corner, condition, found, out / "chain", jobs, progress)
    unlisted, known, stale = against_listed(chain, listed)
    summary["chain"] = chain
    summary["listed"] = {"known": known, "stale": stale, "pending": str(pending)}
    judged = comparisons + chain_comparisons
    summary["worst"] = {"name": worst(judged).name, "share_of_bound": worst(judged).share}
    summary["passed"] = all(comparison.passed for comparison in comparisons) and not unlisted and not stale
    write_atomic(out / "summary.json", json.dumps(summary, indent=2) + "\n")
    write_atomic(out / "report.md", report(summary, aged, runs, cases, aged_reference, fresh_same_vector))
    return summary


def deck_subcircuits(kit, condition: Condition, cells: list[str]) -> dict[str, dict[str, str]]:
    text = {cell: kitmod.subcircuit(kit, cell) for cell in cells}
    shifts = hand_shifts(condition, path_sim.read_hand_stress(HAND_STRESS), cells)
    return {
        "fresh": {cell: path_sim.shifted_subcircuit(text[cell], cell, {device: 0.0 for device in shifts[cell]})
                  for cell in cells},
        "aged": {cell: path_sim.shifted_subcircuit(text[cell], cell, shifts[cell]) for cell in cells},
    }


# FANOUT CHAIN

EDGES = ("rise", "fall")

# The chain's three timings: the library, any derate SDC, and the deck it is judged on
CHAIN_TIMINGS = {"fresh": ("fresh", False), "aged": ("aged", False), "derate": ("fresh", True)}


# One path a start edge, from the chain's one input to its one output
def chain_paths(name: str, paths: list[sta.TimedPath], start: str, end: str) -> dict[str, sta.TimedPath]:
    found = {}
    for path in sta.distinct_paths(paths):
        first, last = path.points[0], path.points[-1]
        if (first.pin, last.pin) != (start, end):
            raise PathsError(f"{name}: STA reports a path from {first.pin} to {last.pin}, not from {start} to {end}")
        if first.edge in found:
            raise PathsError(f"{name}: STA reports two paths for a {first.edge} edge at {start}")
        found[first.edge] = path
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise PathsError(f"{name}: STA reports no path for a {' or '.join(missing)} edge at {start}")
    return found


def chain_comparisons(label: str, sta_ps: dict[str, float], spice_ps: dict[str, float]) -> list[Comparison]:
    return [
        delay_comparison(f"{label}: {TIMINGS['fresh']}", sta_ps["fresh"], spice_ps["fresh"]),
        delay_comparison(f"{label}: {TIMINGS['aged']}", sta_ps["aged"], spice_ps["aged"]),
        delay_comparison(f"{label}: {TIMINGS['derate']}", sta_ps["derate"], spice_ps["aged"]),
        shift_comparison(f"{label}: path shift", sta_ps["aged"] - sta_ps["fresh"],
                         spice_ps["aged"] - spice_ps["fresh"]),
    ]


def run_chain(kit, corner: kitmod.Corner, condition: Condition, found: Libraries, out: Path, jobs: int,
              progress: bool = True) -> tuple[dict, list[Comparison]]:
    netlist = sensitise.read_netlist(CHAIN.read_text())
    if len(netlist.inputs) != 1 or len(netlist.outputs) != 1:
        raise PathsError(f"{CHAIN.relative_to(PROJECT)} must have one input and one output")
    start, end = netlist.inputs[0], netlist.net(netlist.outputs[0])
    design = design_of(netlist, CHAIN_TOP)
    cells = sorted({instance.cell for instance in netlist.instances.values()})
    subcircuits = deck_subcircuits(kit, condition, cells)
    driver = read_driver()
    liberties = {"fresh": found.fresh, "aged": found.aged}

    # Static timing
    timed, jobs_list, stage_lists, keys = [], [], [], []
    for number, (slew_ns, load_pf) in enumerate(CHAIN_POINTS):
        paths = {}
        for name, (library, derated) in CHAIN_TIMINGS.items():
            reported = sta.time_paths(liberties[library], CHAIN, slew_ns, load_pf,
                                      out / f"point_{number}" / "sta" / name, len(EDGES),
                                      derate_sdc=found.derate_sdc if derated else None)
            paths[name] = chain_paths(f"fanout chain, {TIMINGS[name]}", reported, start, end)
        for edge in EDGES:
            through = {path[edge].pins_and_edges() for path in paths.values()}
            if len(through) != 1:
                raise PathsError(f"fanout chain: the three timings of a {edge} edge at {start} take different paths")
            stages = stages_of(netlist, paths["fresh"][edge])
            longest = max(path[edge].arrival_ps for path in paths.values())
            stop = path_sim.QUIET + driver.length(slew_ns * 1e-9) + max(STOP_FLOOR, STOP_SPAN * longest * 1e-12)
            for kind in ("fresh", "aged"):
                jobs_list.append(path_sim.path_job(design, stages, {}, kind, subcircuits[kind], corner, driver,
                                                   slew_ns * 1e-9, load_pf * 1e-12, stop))
                stage_lists.append(stages)
                keys.append((number, edge, kind))
            timed.append((number, edge, {name: path[edge] for name, path in paths.items()}))

    # Transistor-level runs
    crossings = path_sim.run_paths(jobs_list, stage_lists, kit, out / "run", jobs, corner.vdd, progress)
    spice = {key: path_sim.PathRun(key[2], {}, values) for key, values in zip(keys, crossings)}

    # Judgement
    rows, comparisons = [], []
    for number, edge, paths in timed:
        slew_ns, load_pf = CHAIN_POINTS[number]
        sta_ps = {name: path.arrival_ps for name, path in paths.items()}
        spice_ps = {kind: spice[(number, edge, kind)].delay_ps for kind in ("fresh", "aged")}
        found_comparisons = chain_comparisons(f"fanout chain, input {edge} at {slew_ns:g} ns and {load_pf:g} pF",
                                              sta_ps, spice_ps)
        comparisons += found_comparisons
        fields = [{**_comparison_fields(comparison), "key": chain_key(edge, slew_ns, load_pf, timing)}
                  for comparison, timing in zip(found_comparisons, CHAIN_KEYS)]
        rows.append({"slew_ns": slew_ns, "load_pf": load_pf, "edge": edge, "sta_ps": sta_ps, "spice_ps": spice_ps,
                     "comparisons": fields})
    summary = {
        "netlist": str(CHAIN.relative_to(PROJECT)),
        "cells": {cell: sum(1 for instance in netlist.instances.values() if instance.cell == cell) for cell in cells},
        "rows": rows,
        "comparisons": [item for row in rows for item in row["comparisons"]],
    }
    return summary, comparisons


# LISTED MISSES

# A chain comparison outside its bound stands in the pending list under its key with
# its figures. A listed miss is reported and passes, an unlisted one fails, and so
# does a row whose comparison is inside the bound now or that names none. The
# adder's comparisons can never be listed.
LISTED_PREFIX = "project:paths:"
CHAIN_KEYS = ("fresh", "aged", "derate", "shift")


def chain_key(edge: str, slew_ns: float, load_pf: float, timing: str) -> str:
    return f"{LISTED_PREFIX}{CHAIN_TOP}/{edge}/{slew_ns:g}ns/{load_pf:g}pF/{timing}"


def against_listed(chain: dict, listed: dict) -> tuple[list[str], list[str], list[str]]:
    found = {item["key"]: item for item in chain["comparisons"]}
    for item in found.values():
        item["listed"] = item["key"] in listed
    unlisted = [key for key, item in found.items() if not item["passed"] and key not in listed]
    known = [key for key, item in found.items() if not item["passed"] and key in listed]
    stale = []
    for key, entry in listed.items():
        if key not in found:
            stale.append(f"line {entry.line}: {key} names no comparison of the fanout chain")
        elif found[key]["passed"]:
            stale.append(f"line {entry.line}: {key} is inside its bound now")
    return unlisted, known, stale


def _comparison_fields(comparison: Comparison) -> dict:
    return {"name": comparison.name, "sta_ps": comparison.sta_ps, "spice_ps": comparison.spice_ps,
            "error_ps": comparison.error_ps, "bound_ps": comparison.bound_ps, "passed": comparison.passed}


# REPORT

def _commit() -> str:
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=PROJECT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def report(summary, aged, runs, cases, aged_reference, fresh_same_vector) -> str:
    lines = [
        "# Path check",
        "",
        f"The 8-bit ripple adder of `tests/cases/adder/adder.v`, mapped by Yosys and ABC against the fresh library, "
        f"timed by OpenSTA at an input slew of {INPUT_SLEW_NS:g} ns and an output load of {OUTPUT_LOAD_PF:g} pF, "
        f"and simulated at transistor level by ngspice with the same input edge and loads. Ageing condition: "
        f"{summary['condition']}. Commit {_commit()}, {date.today().isoformat()}.",
        "",
        "| Cell | Instances |",
        "|---|---|",
        *(f"| {cell} | {count} |" for cell, count in summary["cells"].items()),
        "",
        "## Path delays",
        "",
        "| Timing | STA (ps) | ngspice (ps) | Error (ps) | Error | Bound (ps) | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in summary["comparisons"]:
        spice = item["spice_ps"]
        share = f"{100 * item['error_ps'] / abs(spice):+.2f}%" if spice else "n/a"
        lines.append(f"| {item['name']} | {item['sta_ps']:.2f} | {spice:.2f} | {item['error_ps']:+.2f} | {share} "
                     f"| {item['bound_ps']:.2f} | {'pass' if item['passed'] else 'FAIL'} |")
    lines += [
        "",
        f"The derate SDC times the path {summary['derate_gap_ps']:+.2f} ps "
        f"({100 * summary['derate_gap_ps'] / summary['sta_ps']['aged']:+.2f}%) from the aged library's full tables. "
        f"Its ngspice run is the aged deck on its own path.",
        "",
        f"The SDF written with the aged library reads back with no warning, and OpenSTA then times its worst path "
        f"at {summary['sta_ps']['sdf_readback']:.2f} ps against {summary['sta_ps']['aged_sta_worst']:.2f} ps "
        f"from the aged library.",
        "",
        "## Paths and vectors",
        "",
        "| Timing | Path | STA (ps) | Rank | Side vectors tried | Sensitising | Simulated |",
        "|---|---|---|---|---|---|---|",
        *(f"| {TIMINGS[name]} | {item['path']} | {item['sta_ps']:.2f} | {item['rank']} | {item['tried']} "
          f"| {item['found']} | {item['kept']} |" for name, item in summary["paths"].items()),
        "",
        f"Each timing takes the worst path that a vector sensitises, among the {SENSITISED_PATHS} worst paths of "
        f"distinct pins and edges in the list of up to {REPORTED_PATHS} worst paths that OpenSTA reports, each at "
        f"its slowest listing. The rank is the path's place in that list by arrival. Each sensitising vector holds "
        f"every side input of every cell on the path while the start edge changes each path net in its reported "
        f"direction. The slowest simulated vector is the reference, and the path shift subtracts the fresh run of "
        f"the aged reference's own vector.",
        "",
        *false_paths(summary),
        "## Aged path, stage by stage",
        "",
        "| Point | Edge | Cell | STA aged (ps) | ngspice aged (ps) | ngspice fresh (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for spice_index, point in enumerate(driven_points(aged)):
        aged_ps = aged_reference.crossings_ps[spice_index] - aged_reference.crossings_ps[0]
        fresh_ps = fresh_same_vector.crossings_ps[spice_index] - fresh_same_vector.crossings_ps[0]
        lines.append(f"| {point.pin} | {point.edge} | {point.cell or 'port'} | {point.arrival_ps:.2f} | "
                     f"{aged_ps:.2f} | {fresh_ps:.2f} |")
    lines += ["", *chain_report(summary["chain"], summary["listed"])]
    lines += ["", f"Worst comparison: {summary['worst']['name']}, {summary['worst']['share_of_bound']:.2f} of its bound.",
              "", f"Result: {'PASS' if summary['passed'] else 'FAIL'}", ""]
    return "\n".join(lines)


def chain_report(chain, listed) -> list[str]:
    cells = " and ".join(f"{count} {cell}" for cell, count in chain["cells"].items())
    lines = [
        "## Fanout chain",
        "",
        f"The chain of `{chain['netlist']}`, {cells}, timed by OpenSTA from its input to its output for each input "
        f"edge and simulated at transistor level with the same input edge and load. Each inner net carries the next "
        f"stage and six receivers.",
        "",
        "| Input edge | Slew (ns) | Load (pF) | Timing | STA (ps) | ngspice (ps) | Error (ps) | Error | Bound (ps) "
        "| Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in chain["rows"]:
        for item in row["comparisons"]:
            timing = item["name"].rsplit(": ", 1)[1]
            spice = item["spice_ps"]
            share = f"{100 * item['error_ps'] / abs(spice):+.2f}%" if spice else "n/a"
            result = "pass" if item["passed"] else "listed miss" if item.get("listed") else "FAIL"
            lines.append(f"| {row['edge']} | {row['slew_ns']:g} | {row['load_pf']:g} | {timing} | {item['sta_ps']:.2f} "
                         f"| {spice:.2f} | {item['error_ps']:+.2f} | {share} | {item['bound_ps']:.2f} | {result} |")
    if listed["known"]:
        lines += ["", f"{len(listed['known'])} comparisons outside their bound stand in `signoff/pending` under "
                      f"`{LISTED_PREFIX}`, each with its figures."]
    for line in listed["stale"]:
        lines += ["", f"Stale row in {listed['pending']}, {line}."]
    return lines


def false_paths(summary) -> list[str]:
    skipped = [(name, entry) for name, item in summary["paths"].items() for entry in item["skipped"]]
    if not skipped:
        return ["STA's own worst path sensitises in every timing.", ""]
    lines = ["## False paths", ""]
    for name, item in summary["paths"].items():
        if item["rank"] > 1:
            lines.append(f"STA's own worst path in the {TIMINGS[name]}, {item['sta_worst']} at "
                         f"{item['sta_worst_ps']:.2f} ps, is a false path. The {TIMINGS[name]} is compared on "
                         f"path {item['rank']} of STA's list, {item['path']} at {item['sta_ps']:.2f} ps, the "
                         f"worst that a vector sensitises.")
            lines.append("")
    lines += ["| Timing | Skipped path | STA (ps) | Reason |", "|---|---|---|---|"]
    lines += [f"| {TIMINGS[name]} | {entry['path']} | {entry['arrival_ps']:.2f} | {entry['reason']} |"
              for name, entry in skipped]
    return lines + [""]
