import math
import re
from collections.abc import Mapping
from decimal import Decimal

from stave.netlist import Subcircuit
from stave.states import Arc, States

SUPPLY = "VDD"
EXPONENT = 1 / 6

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
PIN = re.compile(r"[A-Za-z][A-Za-z0-9]*")


class StressError(Exception):
    pass


# STRESSING VECTORS

def stressing_vectors(cell: Subcircuit, states: States) -> dict[str, frozenset[tuple]]:
    if tuple(states.inputs) != tuple(cell.inputs):
        raise StressError(f"{cell.name}: states cover inputs {states.inputs}, the netlist has {cell.inputs}")
    names = [device.name for device in cell.pmos]
    found = {name: set() for name in names}
    for vector in sorted(states.table):
        gates = states.gates.get(vector)
        if gates is None:
            raise StressError(f"{cell.name}: no gate-node values under {_assignment(states.inputs, vector)}")
        missing = [name for name in names if name not in gates]
        if missing:
            raise StressError(
                f"{cell.name}: no gate-node value for {', '.join(missing)} under {_assignment(states.inputs, vector)}"
            )
        for device in cell.pmos:
            if gates[device.name] != 0:
                continue
            conducting = [other for other in cell.pmos if other.name != device.name and gates[other.name] == 0]
            powered = _reached_from_supply(conducting)
            # A stack pMOS can be fed from either end. mux2_1 XP2 reaches VDD through its
            # drain net6 when S = 1 and A1 = 0, and the kit does not order drain and source
            # by potential, so the whole channel sits at VDD whichever terminal gets there.
            if device.drain in powered or device.source in powered:
                found[device.name].add(vector)
    return {name: frozenset(vectors) for name, vectors in found.items()}


def _reached_from_supply(devices) -> set[str]:
    reached = {SUPPLY}
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain, device.source}
            if ends & reached and not ends <= reached:
                reached |= ends
                grown = True
    return reached


def _assignment(inputs, vector) -> str:
    return " ".join(f"{name}={value}" for name, value in zip(inputs, vector))


# STRESS GROUPS

def stress_groups(stressing: Mapping[str, frozenset]) -> list[tuple[str, ...]]:
    by_condition: dict[frozenset, list[str]] = {}
    for name, vectors in stressing.items():
        by_condition.setdefault(frozenset(vectors), []).append(name)
    return sorted(tuple(sorted(names)) for names in by_condition.values())


def active_groups(arc: Arc, states: States, groups) -> list[tuple[str, ...]]:
    expected = set(states.inputs) - {arc.related_pin}
    if arc.related_pin not in states.inputs or set(arc.side) != expected:
        raise StressError(
            f"arc {arc.id}: related pin and side pins must be the inputs {', '.join(states.inputs)}"
        )
    vectors = [tuple({**arc.side, arc.related_pin: level}[name] for name in states.inputs) for level in (0, 1)]
    active = []
    for group in groups:
        for vector in vectors:
            gates = states.gates.get(vector, {})
            unknown = [name for name in group if name not in gates]
            if unknown:
                raise StressError(
                    f"arc {arc.id}: no gate-node value for {', '.join(unknown)} under "
                    f"{_assignment(states.inputs, vector)}"
                )
        if any(states.gates[vector][name] == 0 for vector in vectors for name in group):
            active.append(tuple(group))
    return active


# INPUT PROBABILITIES

def _probability(text: str, where: str) -> float:
    word = text.strip()
    if not NUMBER.fullmatch(word):
        raise StressError(f"{where}: '{text}' is not a number")
    value = float(word)
    _check_range(value, where)
    return value


def _check_range(value, where: str) -> None:
    if not _finite(value):
        raise StressError(f"{where}: {value!r} is not a probability")
    if not 0.0 <= value <= 1.0:
        raise StressError(f"{where}: probability {value:g} is outside 0 to 1")


def _split(text: str) -> float | dict[str, float]:
    if not isinstance(text, str) or not text.strip():
        raise StressError("--prob is empty: give one probability such as 0.58 or per pin such as A=0.3,B=0.7")
    if "=" not in text:
        return _probability(text, "--prob")
    found: dict[str, float] = {}
    for item in text.split(","):
        pin, equals, value = item.partition("=")
        pin = pin.strip()
        if not equals or not PIN.fullmatch(pin):
            raise StressError(f"--prob {text}: '{item.strip()}' is not of the form PIN=PROBABILITY")
        if pin in found:
            raise StressError(f"--prob {text}: pin {pin} is given twice")
        found[pin] = _probability(value, f"--prob {text}: pin {pin}")
    return found


def parse_probabilities(text: str, pins) -> dict[str, float]:
    pins = list(pins)
    given = _split(text)
    if isinstance(given, float):
        return {pin: given for pin in pins}
    unknown = [pin for pin in given if pin not in pins]
    if unknown:
        raise StressError(f"--prob {text}: no input pin named {', '.join(unknown)} (pins are {', '.join(pins)})")
    missing = [pin for pin in pins if pin not in given]
    if missing:
        raise StressError(f"--prob {text}: no probability for pin {', '.join(missing)}")
    return {pin: given[pin] for pin in pins}


# Per-pin probabilities name the pins of every cell of a run, so pins of other
# cells are passed over here and only a missing pin of this cell is an error.
def cell_probabilities(probabilities: Mapping[str, float], cell: str, inputs) -> dict[str, float]:
    missing = [pin for pin in inputs if pin not in probabilities]
    if missing:
        raise StressError(f"{cell}: no probability for input {', '.join(missing)}")
    for pin in inputs:
        _check_range(probabilities[pin], f"{cell}: input {pin}")
    return {pin: float(probabilities[pin]) for pin in inputs}


def stress_probability(vectors, inputs, probabilities: Mapping[str, float]) -> float:
    inputs = tuple(inputs)
    ones = cell_probabilities(probabilities, "stress probability", inputs)
    total = 0.0
    for vector in vectors:
        if len(vector) != len(inputs) or any(bit not in (0, 1) for bit in vector):
            raise StressError(f"vector {vector} does not assign 0 or 1 to each of {', '.join(inputs)}")
        product = 1.0
        for pin, bit in zip(inputs, vector):
            product *= ones[pin] if bit else 1.0 - ones[pin]
        total += product
    # The vectors are distinct events, so a sum past 1 is rounding only
    return min(total, 1.0)


# THRESHOLD SHIFT

def threshold_shift(k_mv: float, delta: float, years: float, exponent: float = EXPONENT) -> float:
    _check_age(years, k_mv)
    for label, value in (("stress probability", delta), ("exponent", exponent)):
        if not _finite(value):
            raise StressError(f"{label} {value!r} is not a finite number")
    if not 0.0 <= delta <= 1.0:
        raise StressError(f"stress probability {delta:g} is outside 0 to 1")
    if exponent <= 0:
        raise StressError(f"time exponent {exponent:g} must be positive")
    return k_mv * (delta * years) ** exponent


def _check_age(years: float, k_mv: float) -> None:
    for label, value in (("K", k_mv), ("years", years)):
        if not _finite(value):
            raise StressError(f"{label} {value!r} is not a finite number")
    if k_mv < 0:
        raise StressError(f"K = {k_mv:g} mV is negative")
    if years < 0:
        raise StressError(f"age {years:g} years is negative")


def _finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# CONDITION NAMES

# Per-pin probabilities are written as pin and three digits, sorted by pin and
# joined by underscores, so A=0.3,B=0.7 becomes pA030_B070. Equal values at every
# pin are the uniform condition and take its name.
def condition_name(years: float, probabilities: str | float | Mapping[str, float], k_mv: float) -> str:
    _check_age(years, k_mv)
    if isinstance(probabilities, str):
        given = _split(probabilities)
    elif isinstance(probabilities, Mapping):
        given = dict(probabilities)
    else:
        _check_range(probabilities, "condition")
        given = float(probabilities)
    if isinstance(given, dict):
        if not given:
            raise StressError("condition has no input probabilities")
        for pin, value in given.items():
            if not isinstance(pin, str) or not PIN.fullmatch(pin):
                raise StressError(f"pin name {pin!r} cannot be written into a condition name")
            _check_range(value, f"pin {pin}")
        values = set(given.values())
        if len(values) == 1:
            given = values.pop()
    if isinstance(given, dict):
        probability = "_".join(f"{pin}{_hundredths(given[pin])}" for pin in sorted(given))
    else:
        probability = _hundredths(given)
    return f"{_decimal(years)}y_p{probability}_k{_decimal(k_mv)}"


def _hundredths(value: float) -> str:
    scaled = Decimal(repr(float(value))) * 100
    if scaled != scaled.to_integral_value():
        raise StressError(
            f"probability {value!r} is not a whole number of hundredths, so it cannot name a condition"
        )
    return f"{int(scaled):03d}"


# Every float has its own shortest repr, so two values never share a name
def _decimal(value: float) -> str:
    text = format(Decimal(repr(float(value))), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text.replace(".", "p")
