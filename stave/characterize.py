import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from stave import measure
from stave.decks import render, spice_number
from stave.netlist import Subcircuit, shift_parameter
from stave.raw import read_raw
from stave.runner import RAW_DIR, Job
from stave.states import Arc

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Input edge starts after a short quiet time so the operating point settles first
EDGE_START = 50e-12


SETTLE_FILE = Path(__file__).resolve().parent.parent / "decks" / "settle.toml"


class TimingError(Exception):
    pass


# Each edge gets its ramp plus 200 ps and 12 kohm times the load to settle, or the
# cell's own time and resistance from decks/settle.toml. The reader refuses a point
# whose output is not within 1% of its rail by the next edge. The largest step is a
# fixed share of the shorter of the ramp and 12 kohm times the load, plus 200 ps,
# whatever the cell settles with, so that a longer settling time leaves the step as
# the time-step study fixed it.
@dataclass(frozen=True)
class Timing:
    settle_ohms: float = 12e3
    settle_floor: float = 200e-12
    step_fraction: float = 1 / 400
    step_floor: float = 0.5e-12
    step_ohms: float = 12e3
    step_window: float = 200e-12

    def period(self, slew: float, load: float) -> float:
        return six_digits(slew / 0.6 + self.settle_floor + self.settle_ohms * load)

    def step(self, slew: float, load: float) -> float:
        shortest = min(slew / 0.6, self.step_ohms * load) + self.step_window
        return max(self.step_floor, self.step_fraction * shortest)


SETTLE_KEYS = ("settle_ps", "settle_kohm", "needed_ps", "needed_kohm", "at")


def read_settle(path: Path = SETTLE_FILE) -> dict[str, tuple[float, float]]:
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"settling file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TimingError(f"{path}: {error}") from error
    found = {}
    for cell, entry in data.items():
        if not isinstance(entry, dict):
            raise TimingError(f"{path}: {cell} is not a table")
        if set(entry) != set(SETTLE_KEYS):
            raise TimingError(f"{path}: {cell} needs exactly {', '.join(SETTLE_KEYS)}")
        values = [entry[key] for key in SETTLE_KEYS[:4]]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise TimingError(f"{path}: {cell} {', '.join(SETTLE_KEYS[:4])} must be numbers")
        settle_ps, settle_kohm, needed_ps, needed_kohm = (float(value) for value in values)
        # A cell never settles for less than it was measured to need, nor for less than the rule's 200 ps
        if settle_ps < Timing().settle_floor * 1e12:
            raise TimingError(f"{path}: {cell} settles for less than the deck rule's 200 ps")
        if settle_ps < needed_ps or settle_kohm < needed_kohm or settle_kohm <= 0:
            raise TimingError(f"{path}: {cell} settles for less than its needed_ps and needed_kohm")
        found[cell] = (settle_ps * 1e-12, settle_kohm * 1e3)
    return found


def cell_timing(cell: str, timing: Timing = Timing(), path: Path = SETTLE_FILE) -> Timing:
    own = read_settle(path).get(cell)
    if own is None:
        return timing
    return replace(timing, settle_floor=own[0], settle_ohms=own[1])


# ngspice substitutes a vector into a command with six digits, so every per-point
# time is rounded to six digits before both the deck and the measurement use it.
def six_digits(value: float) -> float:
    return float(f"{value:.6g}")


def grid_points(index_1, index_2) -> list[tuple[int, int, float, float]]:
    return [(i, j, slew, load) for i, slew in enumerate(index_1) for j, load in enumerate(index_2)]


def arc_job(cell: Subcircuit, netlist: str, arc: Arc, corner, models: str, index_1, index_2,
            shifts: dict[str, float], timing: Timing = Timing()) -> Job:
    points = grid_points(index_1, index_2)
    periods = [timing.period(slew, load) for _, _, slew, load in points]
    steps = [timing.step(slew, load) for _, _, slew, load in points]
    stops = [six_digits(EDGE_START + 2 * period) for period in periods]
    side = "\n".join(
        f"V_{name} {name} 0 {spice_number(corner.vdd * value)}" for name, value in arc.side.items()
    )
    shift_text = " ".join(
        f"{shift_parameter(device.name)}={spice_number(shifts.get(device.name, 0.0))}" for device in cell.pmos
    )
    deck = render(
        "arc", arc=arc.id, cell=cell.name, corner=corner.name, models=models, netlist="netlist.sp",
        temperature=spice_number(corner.temperature), vdd=spice_number(corner.vdd),
        first_slew=spice_number(points[0][2]), first_load=spice_number(points[0][3]),
        first_period=spice_number(periods[0]), edge_start=spice_number(EDGE_START),
        pin=arc.related_pin, output=arc.pin, side_sources=side, ports=" ".join(cell.ports),
        shifts=shift_text,
        slews=" ".join(spice_number(p[2]) for p in points),
        loads=" ".join(spice_number(p[3]) for p in points),
        periods=" ".join(spice_number(value) for value in periods),
        steps=" ".join(spice_number(value) for value in steps),
        stops=" ".join(spice_number(value) for value in stops),
        raw_dir=RAW_DIR, points=len(points),
    )
    label = arc.id + "".join(f" {name}={value * 1e3:g}mV" for name, value in sorted(shifts.items()) if value)
    return Job("arc", cell.name, label, deck, netlist, raw_files=len(points),
               checks={"stops": stops, "input": f"v({arc.related_pin.lower()})", "vdd": corner.vdd})


# MEASUREMENT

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


def measure_point(path, arc: Arc, vdd: float, period: float, thresholds: Thresholds) -> dict[str, float]:
    raw = read_raw(path)
    time = raw.time
    vin = raw.vector(f"v({arc.related_pin.lower()})")
    vout = raw.vector(f"v({arc.pin.lower()})")
    current = raw.vector("i(vin)")
    rise_start = EDGE_START
    fall_start = EDGE_START + period
    positive = arc.timing_sense == "positive_unate"

    values = {}
    edges = (("rise", rise_start, fall_start), ("fall", fall_start, time[-1]))
    for in_dir, start, end in edges:
        out_dir = in_dir if positive else ("fall" if in_dir == "rise" else "rise")
        final = vdd if out_dir == "rise" else 0.0
        measure.settled(time, vout, vdd, final, end)
        in_pct = thresholds.input_rise if in_dir == "rise" else thresholds.input_fall
        out_pct = thresholds.output_rise if out_dir == "rise" else thresholds.output_fall
        lower = thresholds.slew_lower_rise if out_dir == "rise" else thresholds.slew_lower_fall
        upper = thresholds.slew_upper_rise if out_dir == "rise" else thresholds.slew_upper_fall
        values[f"cell_{out_dir}"] = measure.delay(time, vin, vout, vdd, in_dir, out_dir, start, in_pct, out_pct)
        values[f"{out_dir}_transition"] = measure.transition(time, vout, vdd, out_dir, start, lower, upper)
        # Charge the source delivers from this edge until the next; ngspice's i(vin) flows into its + node
        charge = measure.charge(time, current, start, end)
        values[f"charge_{in_dir}"] = -charge if in_dir == "rise" else charge
    return values


def measure_arc(entry, arc: Arc, index_1, index_2, vdd: float, thresholds: Thresholds,
                timing: Timing = Timing()) -> dict:
    tables = {name: np.zeros((len(index_1), len(index_2))) for name in TABLES}
    charges = {"rise": None, "fall": None}
    for number, (i, j, slew, load) in enumerate(grid_points(index_1, index_2)):
        path = entry / f"point_{number}.raw"
        try:
            values = measure_point(path, arc, vdd, timing.period(slew, load), thresholds)
        except measure.MeasureError as error:
            raise measure.MeasureError(
                f"{arc.id} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF: {error}"
            ) from error
        for name in TABLES:
            tables[name][i, j] = values[name]
        if number == 0:
            charges = {"rise": values["charge_rise"], "fall": values["charge_fall"]}
    return {"tables": tables, "capacitance": {edge: charge / vdd for edge, charge in charges.items()}}
