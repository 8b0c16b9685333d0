import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from stave import kit as kitmod
from stave.characterize import ArcRun, Thresholds, run_arcs
from stave.decks import DeckError, spice_number
from stave.raw import RawError, read_plots
from stave.runner import LOG, RAW_DIR
from stave.sim import PROJECT, SimError, grid, one_cell, read_cells
from stave.states import arcs

CORNERS = ("fastest slew, smallest load", "fastest slew, largest load", "slowest slew, smallest load",
           "slowest slew, largest load")
EDGES = ("rise", "fall")

# ngspice-45 prints both as wall time. The first call of `rusage cputime` only
# starts its clock.
ELAPSED = re.compile(r"^elapsed time since last call \(seconds\) = ([0-9.]+)", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)", re.MULTILINE)

TIMED = """\
A point's time is ngspice's own elapsed time (rusage cputime) from the start of its pass of the
arc deck's point loop to the end of its falling edge, on the cached main deck run again with
those rusage lines added, so that model loading and the probes are left out. Its trans are the
two tran analyses inside it (rusage time). A bare transient's time is the same clock over its
one tran, and the rising and the falling edge are summed. Every deck ran once in each of
{rounds} rounds, and each point keeps its least time. Steps and seconds are means over the
cell's arcs, and the ratio is the deck points' time over the bare transients' time.
"""


class CostError(Exception):
    pass


# TIMED DECKS

# The arc deck with ngspice's own clock read at the start and the end of every pass
# of its point loop, and its analysis time read after every tran
def timed_deck(deck: str) -> str:
    deck, starts = re.subn(r"^(while k < \d+\n)", r"\1  rusage cputime\n", deck, flags=re.MULTILINE)
    deck, ends = re.subn(r"^(  let k = k \+ 1\n)", "  echo \"COST point $&k\"\n  rusage cputime\n\\1", deck,
                         flags=re.MULTILINE)
    deck, trans = re.subn(r"^(  tran .*\n)", "\\1  echo \"COST tran\"\n  rusage time\n", deck, flags=re.MULTILINE)
    if (starts, ends, trans) != (1, 1, 2):
        raise CostError("the arc deck has no single point loop with a rising and a falling tran")
    return deck


def following(log: str, marker: str, pattern: re.Pattern) -> list[float]:
    values = []
    for part in log.split(marker)[1:]:
        found = pattern.search(part)
        if not found:
            raise CostError(f"no ngspice time follows '{marker}'")
        values.append(float(found.group(1)))
    return values


def run_ngspice(kit, folder: Path, deck: str, netlist: str, core: int) -> str:
    if folder.exists():
        shutil.rmtree(folder)
    (folder / RAW_DIR).mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "netlist.sp").write_text(netlist)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "deck.sp"], cwd=folder,
                          env=kit.environment(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / LOG).write_text(done.stdout)
    if done.returncode:
        raise CostError(f"ngspice exited {done.returncode} in {folder}")
    return done.stdout


def edge_steps(folder: Path, points: int) -> list[list[int]]:
    steps = []
    for number in range(points):
        plots = read_plots(folder / f"point_{number}.raw")
        if len(plots) != len(EDGES):
            raise CostError(f"{folder}: point {number} holds {len(plots)} plots, not a rising and a falling edge")
        steps.append([len(plot.time) for plot in plots])
    return steps


# One run of the timed deck: each point's time and its trans' time. The timed deck
# must repeat the cached deck's steps exactly.
def deck_times(kit, deck: str, netlist: str, steps: list, folder: Path, core: int) -> tuple[list, list]:
    log = run_ngspice(kit, folder, deck, netlist, core)
    if edge_steps(folder / RAW_DIR, len(steps)) != steps:
        raise CostError(f"the timed deck in {folder} took other steps than its cache entry")
    seconds = following(log, "COST point", ELAPSED)
    trans = following(log, "COST tran", ANALYSIS)
    if len(seconds) != len(steps) or len(trans) != 2 * len(steps):
        raise CostError(f"the timed deck in {folder} reports {len(seconds)} points and {len(trans)} trans, "
                        f"not {len(steps)} and {2 * len(steps)}")
    return seconds, [trans[2 * k] + trans[2 * k + 1] for k in range(len(steps))]


# BARE TRANSIENT

# One tran of one edge on the deck's own netlist, driver source and marks, with the
# deck's largest step and stopped where the deck's edge stopped. The marks are
# literal PWL corners.
def bare_deck(deck: str, slew: float, load: float, vdd: float, rises: bool, window, step: float,
              stop: float) -> str:
    head, control = deck.split("\n.control\n")
    title, *lines = head.splitlines()
    head = "\n".join([f"{title}, bare {'rising' if rises else 'falling'} edge"]
                     + [line for line in lines if line.strip() and not line.startswith("*")])
    saved = re.search(r"^  save (.*)$", control, re.MULTILINE)
    head, params = re.subn(r"^\.param .*$", f".param vdd={spice_number(vdd)} slew={spice_number(slew)} "
                           f"load={spice_number(load)} vfrom={spice_number(0.0 if rises else vdd)} "
                           f"vto={spice_number(vdd if rises else 0.0)}", head, flags=re.MULTILINE)
    corners = " ".join(f"{time:.12g} {number % 2}" for number, time in enumerate(window.times()))
    head, windows = re.subn(r"^(Vwindow \S+ \S+) PWL\(.*\)$", rf"\1 PWL({corners})", head, flags=re.MULTILINE)
    if saved is None or params != 1 or windows != 1:
        raise CostError("the arc deck has no saved vectors, or no single parameter line and mark source")
    return f"""{head}
.control
set num_threads=1
save {saved.group(1)}
rusage cputime
tran {spice_number(step)} {stop:.12g} 0 {spice_number(step)}
echo "COST tran"
rusage cputime
quit 0
.endc
.end
"""


# The schedule of the cached deck, rebuilt from its second probes, must render that
# very deck again
def bare_decks(kit, run: ArcRun, entry: Path, thresholds: Thresholds) -> list[list[str]]:
    from stave.characterize import arc_job, grid_points, refine_entries, schedules_from_probes
    from stave.driver import read_driver
    from stave.schedule import StepRule, six_digits

    driver = read_driver()
    probes = refine_entries(run, kit, thresholds, driver)
    if None in probes:
        raise CostError(f"{run.cell.name} {run.arc.id}: a second probe is not in the cache")
    schedules = schedules_from_probes(probes, run, thresholds, driver, StepRule())
    deck = (entry / "deck.sp").read_text()
    job = arc_job(run.cell, run.netlist, run.arc, run.corner, run.corner.models, run.index_1, run.index_2,
                  run.shifts, schedules, thresholds, driver)
    if job.deck != deck:
        raise CostError(f"{run.cell.name} {run.arc.id}: the schedule rebuilt from the probes gives another deck")
    decks = []
    for number, (_, _, slew, load) in enumerate(grid_points(run.index_1, run.index_2)):
        schedule = schedules[number]
        decks.append([bare_deck(deck, six_digits(slew), six_digits(load), run.corner.vdd, edge == "rise",
                                schedule.windows[edge], schedule.steps[edge], float(plot.time[-1]))
                      for edge, plot in zip(EDGES, read_plots(entry / f"point_{number}.raw"))])
    return decks


def bare_time(kit, deck: str, netlist: str, folder: Path, core: int) -> tuple[float, int]:
    log = run_ngspice(kit, folder, deck, netlist, core)
    seconds, rows = following(log, "COST tran", ELAPSED), DATA_ROWS.findall(log)
    if len(seconds) != 1 or len(rows) != 1:
        raise CostError(f"the bare transient in {folder} reports no single time and step count")
    return seconds[0], int(rows[0])


# ONE SIDE

@dataclass
class ArcTiming:
    kit: kitmod.Kit
    run: ArcRun
    deck: str
    steps: list
    bare_decks: list
    times: list = field(default_factory=list)
    trans: list = field(default_factory=list)
    bare_times: list = field(default_factory=list)
    bare_steps: list = field(default_factory=list)

    def result(self) -> dict:
        points = []
        for k, steps in enumerate(self.steps):
            point = {"steps": steps, "seconds": min(times[k] for times in self.times),
                     "analysis": min(trans[k] for trans in self.trans)}
            if self.bare_decks:
                point.update(bare_seconds=min(times[k] for times in self.bare_times), bare_steps=self.bare_steps[k])
            points.append(point)
        return {"slews": list(self.run.index_1), "loads": list(self.run.index_2), "points": points}


# Every arc of every cell at the four corners of its grid, at 0 mV. The cache is
# filled first, probes included, and only then is any deck timed, one at a time.
# Each round times every deck once, and a point keeps its least time of all rounds.
def measure_side(cells: list[str], build: Path, jobs: int, core: int, rounds: int, bare: bool) -> dict:
    timings = []
    for cell in cells:
        setup, logic = one_cell(cell, build / "setup" / cell)
        thresholds = Thresholds.from_kit(setup.liberty.thresholds)
        runs = []
        for arc in arcs(logic.states):
            index_1, index_2 = grid(setup, cell, arc.related_pin, arc.pin)
            runs.append(ArcRun(logic.subcircuit, logic.netlist, arc, setup.corner, (index_1[0], index_1[-1]),
                               (index_2[0], index_2[-1]), {}))
        entries, errors = run_arcs(runs, setup.kit, build / "run", jobs, thresholds, progress=False)
        failed = [error for error in errors if error]
        if failed:
            raise CostError("; ".join(failed))
        timings += [ArcTiming(setup.kit, run, timed_deck((entry / "deck.sp").read_text()),
                              edge_steps(entry, len(CORNERS)),
                              bare_decks(setup.kit, run, entry, thresholds) if bare else [])
                    for run, entry in zip(runs, entries)]

    for _ in range(rounds):
        for timing in timings:
            run = timing.run
            folder = build / "timed" / run.cell.name / run.arc.id
            seconds, trans = deck_times(timing.kit, timing.deck, run.netlist, timing.steps, folder / "deck", core)
            timing.times.append(seconds)
            timing.trans.append(trans)
            if bare:
                found = [[bare_time(timing.kit, deck, run.netlist, folder / f"bare_{number}_{edge}", core)
                          for edge, deck in zip(EDGES, decks)] for number, decks in enumerate(timing.bare_decks)]
                timing.bare_times.append([sum(seconds for seconds, _ in point) for point in found])
                timing.bare_steps = [[rows for _, rows in point] for point in found]

    results = {}
    for timing in timings:
        results.setdefault(timing.run.cell.name, {})[timing.run.arc.id] = timing.result()
    return results


def before_side(checkout: Path, cache: Path, arguments) -> dict:
    env = dict(os.environ, PYTHONPATH=str(checkout), STAVE_CACHE=str(cache))
    command = [sys.executable, str(Path(__file__).resolve()), "--side", "before", "--cells", str(arguments.cells),
               "--core", str(arguments.core), "--jobs", str(arguments.jobs), "--rounds", str(arguments.rounds)]
    done = subprocess.run(command, cwd=checkout, env=env, stdout=subprocess.PIPE, text=True)
    if done.returncode:
        raise CostError(f"the run on {checkout} failed")
    return json.loads(done.stdout.strip().splitlines()[-1])


# TABLES

def mean(values) -> float:
    values = list(values)
    return sum(values) / len(values)


def tables(before: dict, after: dict) -> str:
    lines = ["| Cell | Corner | Steps an edge today | after | Seconds a point today | after | In tran after "
             "| Bare transients (s) | Ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, found in after.items():
        for number, corner in enumerate(CORNERS):
            today = [arc["points"][number] for arc in before[cell].values()]
            now = [arc["points"][number] for arc in found.values()]
            deck, bare = sum(point["seconds"] for point in now), sum(point["bare_seconds"] for point in now)
            lines.append(f"| {cell.removeprefix('sg13g2_')} | {corner} "
                         f"| {mean(step for point in today for step in point['steps']):,.0f} "
                         f"| {mean(step for point in now for step in point['steps']):,.0f} "
                         f"| {mean(point['seconds'] for point in today):.3f} | {deck / len(now):.3f} "
                         f"| {mean(point['analysis'] for point in now):.3f} | {bare / len(now):.3f} "
                         f"| {deck / bare:.2f} |")

    def total(side: dict, key: str) -> float:
        return sum(sum(point[key]) if isinstance(point[key], list) else point[key]
                   for cell in side.values() for arc in cell.values() for point in arc["points"])

    lines += ["", "| Every point of every arc | Today | After | Bare transients after |", "|---|---|---|---|",
              f"| Steps | {total(before, 'steps'):,.0f} | {total(after, 'steps'):,.0f} "
              f"| {total(after, 'bare_steps'):,.0f} |",
              f"| Seconds | {total(before, 'seconds'):.2f} | {total(after, 'seconds'):.2f} "
              f"| {total(after, 'bare_seconds'):.2f} |",
              f"| Seconds in tran | {total(before, 'analysis'):.2f} | {total(after, 'analysis'):.2f} | |"]
    return "\n".join(lines)


def check_grids(before: dict, after: dict) -> None:
    for cell, found in after.items():
        for arc_id, arc in found.items():
            earlier = before.get(cell, {}).get(arc_id)
            if earlier is None or (earlier["slews"], earlier["loads"]) != (arc["slews"], arc["loads"]):
                raise CostError(f"{cell} {arc_id}: the earlier checkout has another arc or grid")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="cost of an arc deck point against a bare ngspice transient")
    parser.add_argument("--before", type=Path, help="checkout of the earlier commit")
    parser.add_argument("--before-cache", type=Path, help="STAVE_CACHE of the earlier checkout's runs")
    parser.add_argument("--cells", type=Path, default=PROJECT / "sample_cells.txt")
    parser.add_argument("--core", type=int, required=True, help="the one core that every timed ngspice runs on")
    parser.add_argument("--jobs", type=int, default=2, help="workers that fill the cache before any timing")
    parser.add_argument("--rounds", type=int, default=15, help="timings of each deck; a point keeps its least")
    parser.add_argument("--side", choices=("before", "after"), default="after", help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory() as scratch:
            build = Path(scratch)
            kit = kitmod.open_kit()
            cells = read_cells(arguments.cells, kit)
            if arguments.side == "before":
                print(json.dumps(measure_side(cells, build, arguments.jobs, arguments.core, arguments.rounds,
                                              bare=False)))
                return 0
            if arguments.before is None or arguments.before_cache is None:
                raise CostError("--before and --before-cache name the earlier checkout and its cache")
            after = measure_side(cells, build, arguments.jobs, arguments.core, arguments.rounds, bare=True)
            before = before_side(arguments.before.resolve(), arguments.before_cache.resolve(), arguments)
            check_grids(before, after)
    except (kitmod.KitError, SimError, CostError, RawError, DeckError) as error:
        print(f"edge_cost: error: {error}", file=sys.stderr)
        return 1

    print(f"Every arc of {', '.join(cells)} at the four corners of its grid, at 0 mV, on core {arguments.core}.")
    print(TIMED.format(rounds=arguments.rounds))
    print(tables(before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main())
