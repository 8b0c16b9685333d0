import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

from stave.netlist import Subcircuit
from stave.states import Arc

# A node is moving once it has left its starting value by this share of the swing
BAND = 0.01

# The 20% to 80% share of the swing, by which a node's slope becomes a transition time
SLOPE_SPAN = 0.6

# A probe interval joins the segment of marks before it while its spacing lies
# between that segment's spacing and this factor above it
MERGE = 1.5


class ScheduleError(Exception):
    pass


# STEP RULE

# Each edge runs with a largest step, the coarse step, and with marks on a source
# that drives nothing wherever some node of the cell moves faster than the coarse
# step can follow. ngspice steps onto each mark and shortens its step after it, so
# the marks set the step there. A node's fine step is a share of its own 20% to 80%
# time, or of the time that its present slope would take over that span, whichever
# is longer. Marks are spaced at a few fine steps of the fastest node moving at the
# time, and start a margin of each node's own transitions before it moves.
#
# The coarse step is a share of the input edge where that is at least coarse_ratio
# output fine steps. Elsewhere, at slow outputs and at fast edges into large loads,
# marks would save little and ngspice's order cut at each mark would cost accuracy,
# so the edge takes no window and runs at the output's own fine step, as a plain
# fixed-step run does.
@dataclass(frozen=True)
class StepRule:
    fraction: float = 1 / 200
    spacing: float = 4.0
    margin: float = 2.0
    coarse_share: float = 1 / 100
    coarse_ratio: float = 40.0
    floor: float = 0.05e-12
    backstop: float = 10.0

    def fine(self, transition: float) -> float:
        return max(self.floor, self.fraction * transition)

    def windowed(self, output_transition: float, edge_length: float) -> bool:
        return self.coarse_share * edge_length >= self.coarse_ratio * self.fine(output_transition)

    def coarse(self, output_transition: float, edge_length: float) -> float:
        if self.windowed(output_transition, edge_length):
            return six_digits(self.coarse_share * edge_length)
        return six_digits(self.fine(output_transition))

    def stop(self, arrival: float) -> float:
        return six_digits(self.backstop * arrival)

    # The variants that the time-step study judges the rule against. The halved rule
    # keeps the rule's choice of coarse step, so that it halves the step where the rule
    # runs at the output's fine step throughout and only the marks elsewhere.
    def halved(self) -> "StepRule":
        return replace(self, fraction=self.fraction / 2, floor=self.floor / 2,
                       coarse_ratio=2 * self.coarse_ratio)

    def wider_margin(self) -> "StepRule":
        return replace(self, margin=2 * self.margin)

    def wider_spacing(self) -> "StepRule":
        return replace(self, spacing=2 * self.spacing)

    # The plain run that the rule replaces: the output's fine step throughout, no marks
    def fixed(self) -> "StepRule":
        return replace(self, spacing=math.inf, coarse_ratio=math.inf)


# The second probe resolves every node's transition to within a few percent, from
# the first probe's coarse picture: twenty steps a transition, marks at every fine
# step, and the coarse step no longer than the first probe's own
REFINE = StepRule(fraction=1 / 20, spacing=1.0, margin=2.0, coarse_ratio=1.0)


# ngspice substitutes a vector into a command with six digits, so every per-point
# time is rounded to six digits before both the deck and the measurement use it
def six_digits(value: float) -> float:
    return float(f"{value:.6g}")


# NODES

# Every net of the cell whose motion can move the arc: the outputs and the inner
# nets, as ngspice names them in the raw file. The switching input is the driver's,
# and the side inputs and rails stay put.
def cell_nodes(cell: Subcircuit, arc: Arc) -> list[str]:
    nets = []
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source):
            if net not in ("VDD", "VSS") and net not in nets:
                nets.append(net)
    outputs = [net for net in nets if net in cell.outputs]
    inner = [net for net in nets if net not in cell.ports]
    if arc.pin not in outputs:
        raise ScheduleError(f"{cell.name}: arc output {arc.pin} drives no device terminal")
    return [f"v({net.lower()})" for net in outputs] + [f"v(x1.{net.lower()})" for net in inner]


# WINDOW

# The marks of one edge: from start, counts[i] intervals of spacings[i] each, one
# segment after the other
@dataclass(frozen=True)
class Window:
    start: float
    spacings: tuple[float, ...]
    counts: tuple[int, ...]

    @property
    def marks(self) -> int:
        return sum(self.counts)

    @property
    def end(self) -> float:
        return self.start + sum(spacing * count for spacing, count in zip(self.spacings, self.counts))

    # The deck builds the same times from the same numbers
    def times(self) -> np.ndarray:
        steps = np.concatenate([[0.0]] + [np.full(count, spacing) for spacing, count in zip(self.spacings,
                                                                                           self.counts)])
        return self.start + np.cumsum(steps)


# An edge that needs no mark still gets one interval, since a PWL source needs two
# corners. It runs from 0 to the backstop, where it costs no step.
def empty_window(stop: float) -> Window:
    return Window(0.0, (stop,), (1,))


def node_transition(time: np.ndarray, volts: np.ndarray) -> float:
    excursion = np.abs(volts - volts[0])
    peak = int(np.argmax(excursion))
    rising = excursion[:peak + 1]
    lower, upper = (_first_crossing(time, rising, share * excursion[peak]) for share in (0.2, 0.8))
    return upper - lower


def _first_crossing(time, values, level) -> float:
    found = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if not found.size:
        return float(time[0])
    k = found[0]
    return float(time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))


# The spacing that each probe interval asks for: the least over every moving node of
# its spacing anywhere from pad before the interval to its margin (and pad) after it
def wanted_spacing(time, nodes, vdd: float, rule: StepRule, pad: float = 0.0) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ScheduleError("a probe's time axis must rise strictly over two samples or more")
    widths = np.diff(time)
    wanted = np.full(widths.size, np.inf)
    for name, volts in nodes.items():
        volts = np.asarray(volts, dtype=float)
        if volts.shape != time.shape or not np.all(np.isfinite(volts)):
            raise ScheduleError(f"node {name} does not follow the probe's time axis")
        if np.max(np.abs(volts - volts[0])) <= BAND * vdd:
            continue
        transition = node_transition(time, volts)
        if not transition > 0:
            raise ScheduleError(f"node {name} moves but has no transition time")
        slope = np.abs(np.diff(volts)) / widths
        with np.errstate(divide="ignore"):
            own = np.where(slope > 0, SLOPE_SPAN * vdd / slope, np.inf)
        spacing = rule.spacing * np.maximum(rule.fine(transition), rule.fraction * own)
        first = np.searchsorted(time[1:], time[:-1] - pad, side="left")
        last = np.searchsorted(time[:-1], time[1:] + rule.margin * transition + pad, side="right")
        wanted = np.minimum(wanted, range_minimum(spacing, first, np.maximum(last, np.arange(1, widths.size + 1))))
    return wanted


# Least of values[first[i]:last[i]] for every i, from a table of minima over runs of
# powers of two
def range_minimum(values: np.ndarray, first: np.ndarray, last: np.ndarray) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    first, last = np.asarray(first), np.asarray(last)
    if np.any(first < 0) or np.any(last > values.size) or np.any(last <= first):
        raise ScheduleError("a range to take the least of is empty or outside its values")
    tables = [values]
    while 2 ** len(tables) <= values.size:
        half = 2 ** (len(tables) - 1)
        tables.append(np.minimum(tables[-1][:-half], tables[-1][half:]))
    level = np.floor(np.log2(last - first)).astype(int)
    found = np.empty(first.size)
    for k in np.unique(level):
        at = level == k
        found[at] = np.minimum(tables[k][first[at]], tables[k][last[at] - 2 ** k])
    return found


# The spacing that one probe asks for, as segments (start, end, spacing) wherever it
# lies below the coarse step. ngspice may write one time twice where it stops, and
# the later sample is kept.
def probe_segments(time, nodes, vdd: float, rule: StepRule, coarse: float, pad: float = 0.0) -> list:
    time = np.asarray(time, dtype=float)
    kept = np.append(time[1:] != time[:-1], True)
    time = time[kept]
    nodes = {name: np.asarray(volts, dtype=float)[kept] if np.shape(volts) == kept.shape else volts
             for name, volts in nodes.items()}
    wanted = wanted_spacing(time, nodes, vdd, rule, pad)
    return merged(zip(time[:-1], time[1:], wanted), coarse)


def merged(pieces, coarse: float) -> list:
    segments = []
    for start, end, spacing in pieces:
        if not spacing < coarse or not end > start:
            continue
        if segments and segments[-1][1] == start and segments[-1][2] <= spacing <= segments[-1][2] * MERGE:
            segments[-1] = (segments[-1][0], end, segments[-1][2])
        else:
            segments.append((start, end, spacing))
    return segments


# The finer of several probes' spacings at every time, so that one schedule follows
# the cell at each shift that was probed
def finest(segment_lists, coarse: float) -> list:
    times = sorted({time for segments in segment_lists for start, end, _ in segments for time in (start, end)})
    pieces = []
    for start, end in zip(times[:-1], times[1:]):
        middle = (start + end) / 2
        spacing = min((spacing for segments in segment_lists for first, last, spacing in segments
                       if first <= middle < last), default=np.inf)
        pieces.append((start, end, spacing))
    return merged(pieces, coarse)


# No two marks may lie closer than this share of the spacing around them. ngspice cuts
# its step after a mark to a tenth of the distance to the next one, and two marks
# that nearly coincide stop it with a time step too small.
SHORTEST = 0.25

# Marks run from the first segment's start at the spacing of the segment that holds
# them. They may run past a segment's end into coarser ones, never into a finer one,
# and stop at its start instead. Where the last interval before it would be short, it
# and the whole one before share the distance, and where nothing is left the finer
# segment starts early. A gap between segments is one interval, or none where it is
# short and the segment after it starts early.
def segment_marks(segments) -> list[float]:
    times = [segments[0][0]]
    number = 0
    while number < len(segments):
        reached = times[-1]
        first, end, spacing = segments[number]
        if end - reached <= 1e-6 * spacing:
            number += 1
            continue
        if first - reached >= SHORTEST * spacing:
            times.append(first)
            continue
        finer = next((later for later in range(number + 1, len(segments)) if segments[later][2] < spacing), None)
        limit = segments[finer][0] if finer is not None else math.inf
        count = math.ceil((end - reached) / spacing - 1e-9)
        if reached + count * spacing <= limit + 1e-6 * spacing:
            times.extend(reached + spacing * k for k in range(1, count + 1))
            number += 1
            continue
        whole = math.floor((limit - reached) / spacing + 1e-9)
        rest = limit - reached - whole * spacing
        if rest >= SHORTEST * spacing or (not whole and rest >= SHORTEST * segments[finer][2]):
            times.extend(reached + spacing * k for k in range(1, whole + 1))
            if rest > 1e-6 * spacing:
                times.append(limit)
        elif whole:
            times.extend(reached + spacing * k for k in range(1, whole))
            times.extend([(times[-1] + limit) / 2, limit])
        number = finer
    return times


# The input edge's own marks join the window's, except where a window mark lies
# closer than SHORTEST of the spacing there
def with_edge_marks(times, edge_marks) -> list[float]:
    times = sorted(times)
    kept = []
    for mark in edge_marks:
        at = bisect.bisect_left(times, mark)
        before = times[at - 1] if at else None
        after = times[at] if at < len(times) else None
        if before is None and after is None:
            kept.append(mark)
            continue
        if before is not None and after is not None:
            local = after - before
        elif len(times) > 1:
            local = times[1] - times[0] if before is None else times[-1] - times[-2]
        else:
            local = abs(mark - times[0])
        nearest = min(abs(mark - other) for other in (before, after) if other is not None)
        if nearest > 0 and nearest >= SHORTEST * local:
            kept.append(mark)
    return sorted(times + kept)


# The window of marks at these times, each interval rounded to six digits as the deck
# takes it, runs of equal intervals as one segment
def window_from_times(times, stop: float) -> Window:
    if len(times) < 2:
        return empty_window(stop)
    spacings, counts = [], []
    for interval in np.diff(np.asarray(times, dtype=float)):
        interval = six_digits(float(interval))
        if not interval > 0:
            raise ScheduleError("two marks of a window coincide")
        if spacings and spacings[-1] == interval:
            counts[-1] += 1
        else:
            spacings.append(interval)
            counts.append(1)
    return Window(six_digits(times[0]), tuple(spacings), tuple(counts))


# Marks of the input edge, evenly over it, as the deck spread them before it had
# windows. The edge's end takes none, since the deck's stop condition puts a time
# point there already, and a mark beside it would force a run of tiny steps.
EDGE_MARKS = 24


def edge_marks(length: float) -> list[float]:
    return [length * k / EDGE_MARKS for k in range(EDGE_MARKS)]


def window_of(segments, stop: float, edge: list[float] = ()) -> Window:
    times = segment_marks(segments) if segments else []
    return window_from_times(with_edge_marks(times, edge), stop)
