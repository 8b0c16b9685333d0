import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stave.files import read_text

DRIVER_FILE = Path(__file__).resolve().parent.parent / "decks" / "driver.toml"

# The shape is normalised on these shares of the swing
LOWER = 0.2
UPPER = 0.8

# Tails of the measured edge are cut where they come this close to a rail
TAIL = 0.01


class DriverError(Exception):
    pass


# WAVEFORM

@dataclass(frozen=True)
class Driver:
    times: tuple[float, ...]
    shares: tuple[float, ...]

    def time_at(self, share: float) -> float:
        return float(np.interp(share, self.shares, self.times))

    # A rising edge whose lower-to-upper threshold time is the slew; a falling edge
    # takes the mirror image, 1 - share, on the same times
    def scaled(self, slew: float, lower_pct: float = 100 * LOWER, upper_pct: float = 100 * UPPER) -> np.ndarray:
        span = self.time_at(upper_pct / 100) - self.time_at(lower_pct / 100)
        if not span > 0:
            raise DriverError(f"the driver waveform does not rise between {lower_pct:g}% and {upper_pct:g}%")
        return np.asarray(self.times) * slew / span

    def length(self, slew: float, lower_pct: float = 100 * LOWER, upper_pct: float = 100 * UPPER) -> float:
        return float(self.scaled(slew, lower_pct, upper_pct)[-1])

    # The arguments of a behavioural source's pwl() in the deck's own parameter slew,
    # four points to a continuation line. Time is held at the last point, since pwl()
    # would go on along its last segment past it.
    def pwl(self, lower_pct: float = 100 * LOWER, upper_pct: float = 100 * UPPER) -> str:
        unit = self.scaled(1.0, lower_pct, upper_pct)
        points = [f"{time:.12g}, {share:.12g}" for time, share in zip(unit, self.shares)]
        lines = [", ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
        return f"min(time/{{slew}}, {unit[-1]:.12g}),\n+ " + ",\n+ ".join(lines)


def read_driver(path: Path = DRIVER_FILE) -> Driver:
    path = Path(path)
    text = read_text(path, "driver waveform", DriverError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DriverError(f"driver waveform {path} is garbled: {error}") from error
    return driver_from(data.get("times"), data.get("shares"), str(path))


def driver_from(times, shares, where: str = "driver waveform") -> Driver:
    for name, values in (("times", times), ("shares", shares)):
        if not isinstance(values, list) or len(values) < 3:
            raise DriverError(f"{where}: {name} must be a list of at least three numbers")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in values):
            raise DriverError(f"{where}: {name} holds a value that is not a finite number")
    if len(times) != len(shares):
        raise DriverError(f"{where}: {len(times)} times but {len(shares)} shares")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(shares) <= 0):
        raise DriverError(f"{where}: times and shares must both rise strictly")
    if times[0] != 0 or shares[0] != 0 or shares[-1] != 1:
        raise DriverError(f"{where}: the edge must start at time 0 and share 0 and end at share 1")
    driver = Driver(tuple(float(value) for value in times), tuple(float(value) for value in shares))
    span = driver.time_at(UPPER) - driver.time_at(LOWER)
    if abs(span - 1) > 1e-6:
        raise DriverError(f"{where}: the 20% to 80% time is {span:.9g}, not 1")
    return driver


# SHAPE OF A MEASURED EDGE

# Times at which a measured edge first reaches each share on its way, in units of its
# own 20% to 80% time and from its 50% crossing. The Miller kick at the start of an
# inverter's edge overshoots the rail, so a share below one half is read at its last
# crossing before the 50% point and one above at its first crossing after it.
def edge_times(time, volts, vdd: float, rising: bool, shares) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    share = np.asarray(volts, dtype=float) / vdd
    if not rising:
        share = 1 - share
    middle = _crossing(time, share, 0.5, last=False)
    split = int(np.searchsorted(time, middle)) - 1
    found = []
    for level in shares:
        if level < 0.5:
            found.append(_crossing(time[:split + 2], share[:split + 2], level, last=True))
        else:
            found.append(_crossing(time[split:], share[split:], level, last=False))
    found = np.asarray(found)
    span = np.interp(UPPER, shares, found) - np.interp(LOWER, shares, found)
    if LOWER not in shares or UPPER not in shares or not span > 0:
        raise DriverError("the measured edge needs the 20% and 80% shares and must rise between them")
    return (found - middle) / span


def _crossing(time, share, level: float, last: bool) -> float:
    index = np.flatnonzero((share[:-1] < level) & (share[1:] >= level))
    if not index.size:
        raise DriverError(f"the measured edge never reaches {100 * level:g}% of the swing")
    k = index[-1] if last else index[0]
    fraction = (level - share[k]) / (share[k + 1] - share[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


# One shape from the rising and the falling edge: the mean time at each share, the
# tails taken to the rails along their last interval, and time 0 at share 0
def mean_shape(rise: np.ndarray, fall: np.ndarray, shares) -> Driver:
    shares = np.asarray(shares, dtype=float)
    if shares[0] != TAIL or shares[-1] != 1 - TAIL:
        raise DriverError(f"the measured shares must run from {TAIL:g} to {1 - TAIL:g}")
    mean = (np.asarray(rise) + np.asarray(fall)) / 2
    first = mean[0] - (mean[1] - mean[0]) * shares[0] / (shares[1] - shares[0])
    last = mean[-1] + (mean[-1] - mean[-2]) * (1 - shares[-1]) / (shares[-1] - shares[-2])
    times = np.concatenate(([first], mean, [last])) - first
    span = np.interp(UPPER, shares, mean) - np.interp(LOWER, shares, mean)
    return driver_from(list(times / span), [0.0, *shares, 1.0], "mean driver shape")


# Shares at which a measured edge is read: steps of 1/intervals between the tails
def sample_shares(intervals: int) -> list[float]:
    steps = [k / intervals for k in range(1, intervals) if TAIL <= k / intervals <= 1 - TAIL]
    needed = sorted({TAIL, *steps, LOWER, 0.5, UPPER, 1 - TAIL})
    return [0.0, *needed, 1.0]


# A resampled shape keeps the fewest points of the measured one for which no point
# left out lies further than the tolerance, as a share of the swing, from the chord
# that replaces it. The 20%, 50% and 80% points are always kept, so that the 20% to
# 80% time stays exactly 1.
def resample_to_tolerance(driver: Driver, tolerance: float) -> Driver:
    times, shares = np.asarray(driver.times), np.asarray(driver.shares)
    fixed = {int(np.argmin(np.abs(shares - share))) for share in (LOWER, 0.5, UPPER)}
    if any(shares[index] not in (LOWER, 0.5, UPPER) for index in fixed):
        raise DriverError("the measured shape needs points at 20%, 50% and 80% of the swing")
    kept = [0]
    while kept[-1] < len(times) - 1:
        start = kept[-1]
        end = start + 1
        while end + 1 < len(times) and end not in fixed and _chord_error(times, shares, start, end + 1) <= tolerance:
            end += 1
        kept.append(end)
    return driver_from([float(times[k]) for k in kept], [float(shares[k]) for k in kept], "resampled driver shape")


def _chord_error(times, shares, start: int, end: int) -> float:
    inside = slice(start + 1, end)
    chord = np.interp(times[inside], [times[start], times[end]], [shares[start], shares[end]])
    return float(np.max(np.abs(shares[inside] - chord))) if end > start + 1 else 0.0


# SIGNOFF

# The [models] waveform of a signoff configuration, four points to a line
def signoff_waveform(driver: Driver) -> str:
    points = [f"[{time:.9g}, {share:.9g}]" for time, share in zip(driver.times, driver.shares)]
    lines = [", ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "waveform = [\n    " + ",\n    ".join(lines) + ",\n]"


# LIBERTY

TEMPLATE = "driver_waveform_template"


# The scaled times are linear in the slew, so rows at the first and last index slew
# interpolate exactly to any slew between them
def liberty_groups(driver: Driver, slews, time_unit: float, indent: str = "  ",
                   span: tuple[float, float] = (100 * LOWER, 100 * UPPER)) -> list[str]:
    rows = [driver.scaled(slew, *span) / time_unit for slew in slews]
    shares = ", ".join(_number(share) for share in driver.shares)
    index_1 = ", ".join(_number(slew / time_unit) for slew in slews)
    values = [", ".join(_number(time) for time in row) for row in rows]
    lines = [f"lu_table_template ({TEMPLATE}) {{",
             f"{indent}variable_1 : input_net_transition;",
             f"{indent}variable_2 : normalized_voltage;",
             f'{indent}index_1 ("{index_1}");',
             f'{indent}index_2 ("{shares}");',
             "}",
             f"normalized_driver_waveform ({TEMPLATE}) {{",
             f'{indent}index_1 ("{index_1}");',
             f'{indent}index_2 ("{shares}");',
             f"{indent}values ( \\"]
    lines += [f'{indent * 2}"{row}"' + (", \\" if k < len(values) - 1 else " \\") for k, row in enumerate(values)]
    lines += [f"{indent});", "}"]
    return lines


def _number(value: float) -> str:
    return "%.6g" % value
