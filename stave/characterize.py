from dataclasses import dataclass

import numpy as np

from stave import measure
from stave.decks import render, spice_number
from stave.driver import Driver, read_driver
from stave.netlist import Subcircuit, shift_parameter
from stave.raw import RawError, read_plots
from stave.runner import RAW_DIR, Job, cached, run_jobs
from stave.schedule import (REFINE, ScheduleError, StepRule, cell_nodes, edge_marks, finest, probe_segments,
                            six_digits, window_of)
from stave.states import Arc

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = ("rise", "fall")

# An edge has arrived when its output is this close to the rail, as a share of the swing
ARRIVAL = 0.01

# PROBES
# Every arc and grid is first run twice at 0 mV and twice with every pMOS at 50 mV,
# the top of the simulated range, saving every node of the cell, only to learn when
# each node moves and how fast. The first probe's step follows the input edge plus
# 12 kohm times the load, and its backstop allows 50 kohm. Its coarse picture places
# the fine region of the second probe, which resolves each node's transition. The
# second probes at both shifts set the schedule of every run of the point, since a
# shift moves the edge in time.
PROBE_FRACTION = 1 / 40
PROBE_OHMS = 12e3
PROBE_BACKSTOP_OHMS = 50e3
PROBE_BACKSTOP_SHARE = 40
PROBE_BACKSTOP_FLOOR = 2e-9
PROBE_KINDS = ("probe", "refine")
PROBE_SHIFTS = (0.0, 50e-3)


class TimingError(Exception):
    pass


# The end of the input edge is rounded up, so that the deck never stops before it
def six_digits_up(value: float) -> float:
    rounded = six_digits(value)
    return rounded if rounded >= value else six_digits(value * (1 + 5e-6))


def grid_points(index_1, index_2) -> list[tuple[int, int, float, float]]:
    return [(i, j, slew, load) for i, slew in enumerate(index_1) for j, load in enumerate(index_2)]


def output_edge(arc: Arc, input_edge: str) -> str:
    if arc.timing_sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


# THRESHOLDS

@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float

    @classmethod
    def from_kit(cls, values: dict) -> "Thresholds":
        return cls(
            values["input_threshold_pct_rise"], values["input_threshold_pct_fall"],
            values["output_threshold_pct_rise"], values["output_threshold_pct_fall"],
            values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"],
            values["slew_lower_threshold_pct_fall"], values["slew_upper_threshold_pct_fall"],
        )

    # One deck waveform serves both edges, the falling one as the mirror image, so
    # the falling thresholds must mirror the rising ones
    def driver_span(self) -> tuple[float, float]:
        if (self.slew_lower_rise, self.slew_upper_rise) != (self.slew_lower_fall, self.slew_upper_fall):
            raise TimingError("the kit's rising and falling slew thresholds differ; the driver edge needs them equal")
        return self.slew_lower_rise, self.slew_upper_rise


# DECKS

# The largest step, the backstop and the marks of each edge of one point
@dataclass(frozen=True)
class Schedule:
    steps: dict
    stops: dict
    windows: dict


def edge_ends(driver: Driver, thresholds: Thresholds, slews) -> list[float]:
    span = thresholds.driver_span()
    return [six_digits_up(driver.length(six_digits(slew), *span)) for slew in slews]


def probe_schedules(driver: Driver, thresholds: Thresholds, index_1, index_2) -> list[Schedule]:
    span = thresholds.driver_span()
    schedules = []
    for _, _, slew, load in grid_points(index_1, index_2):
        length = driver.length(slew, *span)
        step = six_digits(PROBE_FRACTION * (length + PROBE_OHMS * load))
        stop = six_digits(PROBE_BACKSTOP_SHARE * (length + PROBE_BACKSTOP_OHMS * load) + PROBE_BACKSTOP_FLOOR)
        schedules.append(Schedule({edge: step for edge in EDGES}, {edge: stop for edge in EDGES},
                                  {edge: window_of([], stop, edge_marks(length)) for edge in EDGES}))
    return schedules


def arc_job(cell: Subcircuit, netlist: str, arc: Arc, corner, models: str, index_1, index_2,
            shifts: dict[str, float], schedules: list[Schedule], thresholds: Thresholds, driver: Driver,
            kind: str = "arc") -> Job:
    points = grid_points(index_1, index_2)
    if len(schedules) != len(points):
        raise TimingError(f"{arc.id}: {len(schedules)} step schedules for {len(points)} points")
    ends = edge_ends(driver, thresholds, [slew for _, _, slew, _ in points])
    side = "\n".join(
        f"V_{name} {name} 0 {spice_number(corner.vdd * value)}" for name, value in arc.side.items()
    )
    shift_text = " ".join(
        f"{shift_parameter(device.name)}={spice_number(shifts.get(device.name, 0.0))}" for device in cell.pmos
    )
    arrives = {edge: _arrives(output_edge(arc, edge), corner.vdd) for edge in EDGES}
    lists = {f"{edge}_{what}": " ".join(spice_number(getattr(schedule, what)[edge]) for schedule in schedules)
             for edge in EDGES for what in ("steps", "stops")}
    lists.update(_window_lists(schedules))
    saved = [f"v({arc.related_pin.lower()})", f"v({arc.pin.lower()})", "i(vin)"]
    if kind in PROBE_KINDS:
        saved += [node for node in cell_nodes(cell, arc) if node not in saved]
    deck = render(
        "arc", arc=arc.id, cell=cell.name, corner=corner.name, models=models, netlist="netlist.sp",
        temperature=spice_number(corner.temperature), vdd=spice_number(corner.vdd),
        first_slew=spice_number(six_digits(points[0][2])), first_load=spice_number(six_digits(points[0][3])),
        edge=driver.pwl(*thresholds.driver_span()),
        pin=arc.related_pin, output=arc.pin, side_sources=side, ports=" ".join(cell.ports),
        shifts=shift_text, rise_arrives=arrives["rise"], fall_arrives=arrives["fall"],
        slews=" ".join(spice_number(six_digits(p[2])) for p in points),
        loads=" ".join(spice_number(six_digits(p[3])) for p in points),
        ends=" ".join(spice_number(value) for value in ends),
        raw_dir=RAW_DIR, points=len(points), saved=" ".join(saved), **lists,
    )
    label = arc.id + "".join(f" {name}={value * 1e3:g}mV" for name, value in sorted(shifts.items()) if value)
    finals = {edge: corner.vdd if output_edge(arc, edge) == "rise" else 0.0 for edge in EDGES}
    return Job(kind, cell.name, label, deck, netlist, raw_files=len(points),
               checks={"ends": ends, "stops": {edge: [schedule.stops[edge] for schedule in schedules] for edge in EDGES},
                       "input": f"v({arc.related_pin.lower()})", "output": f"v({arc.pin.lower()})",
                       "finals": finals, "vdd": corner.vdd, "arrival": ARRIVAL})


# Every segment of every edge and point in three flat lists, and per point and edge
# where its segments start in them, how many there are, the window's start and its
# number of marks
def _window_lists(schedules: list[Schedule]) -> dict[str, str]:
    spacings, counts, offsets = [], [], []
    lists = {}
    for edge in EDGES:
        firsts, segments, starts, marks = [], [], [], []
        for schedule in schedules:
            window = schedule.windows[edge]
            firsts.append(len(spacings))
            segments.append(len(window.spacings))
            starts.append(window.start)
            marks.append(window.marks)
            before = 0
            for spacing, count in zip(window.spacings, window.counts):
                spacings.append(spacing)
                counts.append(count)
                offsets.append(before)
                before += count
        lists[f"{edge}_firsts"] = " ".join(str(value) for value in firsts)
        lists[f"{edge}_segments"] = " ".join(str(value) for value in segments)
        lists[f"{edge}_window_starts"] = " ".join(spice_number(value) for value in starts)
        lists[f"{edge}_marks"] = " ".join(str(value) for value in marks)
        lists[f"{edge}_window_ends"] = " ".join(spice_number(schedule.windows[edge].end) for schedule in schedules)
    lists["window_lists"] = "\n".join([long_list("spacings", [spice_number(value) for value in spacings]),
                                       long_list("counts", [str(value) for value in counts]),
                                       long_list("offsets", [str(value) for value in offsets])])
    lists["segments"] = str(len(spacings))
    return lists


# ngspice's control block reads a line of at most about 8,000 characters and drops a
# longer compose with no more than a warning, so a long list is built in parts of
# LIST_PART values. The list ends in a spare value, as the composed ones do.
LIST_PART = 400


def long_list(name: str, values: list[str]) -> str:
    lines = [f"let {name} = vector({len(values) + 1})"]
    for start in range(0, len(values), LIST_PART):
        part = values[start:start + LIST_PART]
        lines += [f"compose part values {' '.join(part)} 0", f"let part_start = {start}", "let part_k = 0",
                  f"while part_k < {len(part)}", f"  let {name}[part_start + part_k] = part[part_k]",
                  "  let part_k = part_k + 1", "end"]
    return "\n".join(lines)


def _arrives(direction: str, vdd: float) -> str:
    if direction == "rise":
        return f"> {spice_number((1 - ARRIVAL) * vdd)}"
    return f"< {spice_number(ARRIVAL * vdd)}"


# RUNS

@dataclass(frozen=True)
class ArcRun:
    cell: Subcircuit
    netlist: str
    arc: Arc
    corner: object
    index_1: tuple
    index_2: tuple
    shifts: dict

    @property
    def grid_key(self) -> tuple:
        return (self.cell.name, self.arc.id, self.corner.name, tuple(self.index_1), tuple(self.index_2))


# The probes first, two of each kind per arc and grid, then every requested run with
# the schedule that its second probes give. A run whose probe failed fails with the
# probe's error.
def run_arcs(runs: list[ArcRun], kit, run_root, workers: int, thresholds: Thresholds, progress: bool = True,
             rule: StepRule = StepRule(), driver: Driver | None = None):
    driver = driver or read_driver()
    grids = {}
    for run in runs:
        grids.setdefault(run.grid_key, run)
    keys = list(grids)

    first = {key: probe_schedules(driver, thresholds, grids[key].index_1, grids[key].index_2) for key in keys}
    probed = {key: [first[key]] * len(PROBE_SHIFTS) for key in keys}
    learned = {}
    for kind, stage_rule, padded in (("probe", REFINE, True), ("refine", rule, False)):
        waiting = [key for key in keys if key not in learned]
        jobs = [probe_job(grids[key], probed[key][number], thresholds, driver, kind, shift)
                for key in waiting for number, shift in enumerate(PROBE_SHIFTS)]
        entries, errors = run_jobs(jobs, kit, run_root, workers, progress, f"{kind} decks")
        for position, key in enumerate(waiting):
            found = slice(position * len(PROBE_SHIFTS), (position + 1) * len(PROBE_SHIFTS))
            failed = [error for error in errors[found] if error]
            if failed:
                learned[key] = failed[0]
                continue
            run = grids[key]
            try:
                if padded:
                    probed[key] = [schedules_from_probes([entry], run, thresholds, driver, stage_rule, [schedules])
                                   for entry, schedules in zip(entries[found], probed[key])]
                else:
                    learned[key] = schedules_from_probes(entries[found], run, thresholds, driver, stage_rule)
            except (measure.MeasureError, RawError, ScheduleError, TimingError) as failure:
                learned[key] = f"{run.cell.name} {kind} {run.arc.id}: {failure}"

    jobs, where = [], []
    results = [None] * len(runs)
    failures = [None] * len(runs)
    for number, run in enumerate(runs):
        schedules = learned[run.grid_key]
        if isinstance(schedules, str):
            failures[number] = schedules
            continue
        jobs.append(arc_job(run.cell, run.netlist, run.arc, run.corner, run.corner.models, run.index_1,
                            run.index_2, run.shifts, schedules, thresholds, driver))
        where.append(number)
    entries, errors = run_jobs(jobs, kit, run_root, workers, progress)
    for number, entry, error in zip(where, entries, errors):
        results[number], failures[number] = entry, error
    return results, failures


def probe_job(run: ArcRun, schedules: list[Schedule], thresholds: Thresholds, driver: Driver, kind: str,
              shift: float) -> Job:
    shifts = {device.name: shift for device in run.cell.pmos} if shift else {}
    return arc_job(run.cell, run.netlist, run.arc, run.corner, run.corner.models, run.index_1, run.index_2, shifts,
                   schedules, thresholds, driver, kind)


# The cache entries of the second probes of a run, at each probe shift, or None for
# one that has not run. Both probes are found again from the first ones.
def refine_entries(run: ArcRun, kit, thresholds: Thresholds, driver: Driver) -> list:
    first = probe_schedules(driver, thresholds, run.index_1, run.index_2)
    found = []
    for shift in PROBE_SHIFTS:
        entry = cached(probe_job(run, first, thresholds, driver, "probe", shift), kit)
        if entry is not None:
            refined = schedules_from_probes([entry], run, thresholds, driver, REFINE, [first])
            entry = cached(probe_job(run, refined, thresholds, driver, "refine", shift), kit)
        found.append(entry)
    return found


# The schedule of each point and edge from probes of the same grid. Where the probes
# ran with schedules of their own, as the first probes do, their picture is coarse:
# each node's fine region is padded by that probe's own step on both sides, and the
# coarse step never grows past it.
def schedules_from_probes(entries, run: ArcRun, thresholds: Thresholds, driver: Driver, rule: StepRule,
                          probed: list[list[Schedule]] | None = None) -> list[Schedule]:
    arc, vdd = run.arc, run.corner.vdd
    ends = edge_ends(driver, thresholds, run.index_1)
    span = thresholds.driver_span()
    nodes = cell_nodes(run.cell, arc)
    schedules = []
    for number, (i, _, slew, load) in enumerate(grid_points(run.index_1, run.index_2)):
        where = f"slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        length = driver.length(slew, *span)
        seen = []
        for entry in entries:
            path = entry / f"point_{number}.raw"
            seen.append((measure_point(path, arc, vdd, thresholds, ends[i], slew, load), read_plots(path)))
        steps, stops, windows = {}, {}, {}
        for position, edge in enumerate(EDGES):
            pads = [schedules[number].steps[edge] for schedules in probed] if probed else [0.0] * len(entries)
            transition = min(values[f"{output_edge(arc, edge)}_transition"] for values, _ in seen)
            coarse = rule.coarse(transition, length)
            if probed:
                coarse = min(coarse, *pads)
            stops[edge] = max(rule.stop(values[f"arrival_{edge}"]) for values, _ in seen)
            try:
                segments = [probe_segments(plots[position].time, {node: plots[position].vector(node)
                                                                  for node in nodes}, vdd, rule, coarse, pad)
                            for (_, plots), pad in zip(seen, pads)]
            except (RawError, ScheduleError) as error:
                raise ScheduleError(f"{edge} edge at {where}: {error}") from error
            steps[edge] = coarse
            fine_region = finest(segments, coarse) if rule.windowed(transition, length) else []
            windows[edge] = window_of(fine_region, stops[edge], edge_marks(length))
        schedules.append(Schedule(steps, stops, windows))
    return schedules


# MEASUREMENT

def measure_point(path, arc: Arc, vdd: float, thresholds: Thresholds, edge_end: float,
                  slew: float = 0.0, load: float = 0.0) -> dict[str, float]:
    plots = read_plots(path)
    if len(plots) != len(EDGES):
        raise measure.MeasureError(f"{path} holds {len(plots)} plots, not one for each input edge")
    values = {}
    for in_dir, raw in zip(EDGES, plots):
        where = f"{in_dir} edge at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        try:
            time = raw.time
            vin = raw.vector(f"v({arc.related_pin.lower()})")
            vout = raw.vector(f"v({arc.pin.lower()})")
            current = raw.vector("i(vin)")
        except RawError as error:
            raise measure.MeasureError(f"{where}: {error}") from error
        out_dir = output_edge(arc, in_dir)
        try:
            if time[-1] < edge_end:
                raise measure.MeasureError(f"the plot ends at {time[-1]:.6g} s, before its input edge is over "
                                           f"at {edge_end:.6g} s")
            measure.settled(time, vout, vdd, vdd if out_dir == "rise" else 0.0, time[-1], 100 * ARRIVAL)
            in_pct = thresholds.input_rise if in_dir == "rise" else thresholds.input_fall
            out_pct = thresholds.output_rise if out_dir == "rise" else thresholds.output_fall
            lower = thresholds.slew_lower_rise if out_dir == "rise" else thresholds.slew_lower_fall
            upper = thresholds.slew_upper_rise if out_dir == "rise" else thresholds.slew_upper_fall
            values[f"cell_{out_dir}"] = measure.delay(time, vin, vout, vdd, in_dir, out_dir, 0.0, in_pct, out_pct)
            values[f"{out_dir}_transition"] = measure.transition(time, vout, vdd, out_dir, 0.0, lower, upper)

            # Input charge between the input's own slew thresholds, where the
            # driver of the pin sees it. The charge the output's swing pulls
            # through the gate after the upper threshold would load the driver's
            # tail only, and counted in, it made every mapped stage 15% slow.
            first = thresholds.slew_lower_rise if in_dir == "rise" else thresholds.slew_lower_fall
            last = thresholds.slew_upper_rise if in_dir == "rise" else thresholds.slew_upper_fall
            shares = (first / 100, last / 100) if in_dir == "rise" else (1 - first / 100, 1 - last / 100)
            start, stop = (measure.crossing(time, vin, share * vdd, in_dir) for share in shares)
            # ngspice's i(vin) flows into its + node
            charge = measure.charge(time, current, start, stop)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from error
        swing = (last - first) / 100 * vdd
        values[f"capacitance_{in_dir}"] = (-charge if in_dir == "rise" else charge) / swing
        values[f"arrival_{in_dir}"] = float(time[-1])
    return values


def measure_arc(entry, arc: Arc, index_1, index_2, vdd: float, thresholds: Thresholds,
                driver: Driver | None = None) -> dict:
    driver = driver or read_driver()
    ends = edge_ends(driver, thresholds, index_1)
    tables = {name: np.zeros((len(index_1), len(index_2))) for name in TABLES}
    capacitance = {"rise": None, "fall": None}
    for number, (i, j, slew, load) in enumerate(grid_points(index_1, index_2)):
        try:
            values = measure_point(entry / f"point_{number}.raw", arc, vdd, thresholds, ends[i], slew, load)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{arc.id}: {error}") from error
        for name in TABLES:
            tables[name][i, j] = values[name]
        if number == 0:
            capacitance = {edge: values[f"capacitance_{edge}"] for edge in EDGES}
    return {"tables": tables, "capacitance": capacitance}

