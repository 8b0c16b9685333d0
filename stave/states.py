import itertools
import re
from dataclasses import dataclass

from stave.decks import render, spice_number
from stave.netlist import Subcircuit
from stave.runner import Job

RAIL_BAND = 0.10


class StateError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    side: dict
    timing_sense: str

    @property
    def id(self) -> str:
        return "_".join([self.pin, self.related_pin] + [f"{name}{value}" for name, value in self.side.items()])

    @property
    def when(self) -> str:
        return "&".join(name if value else f"!{name}" for name, value in self.side.items())

    @property
    def sdf_cond(self) -> str:
        if not self.side:
            return ""
        terms = " && ".join(f"{name} == 1'b{value}" for name, value in self.side.items())
        return f"({terms})"


@dataclass(frozen=True)
class States:
    inputs: tuple[str, ...]
    output: str
    table: dict
    gates: dict

    def value(self, vector: dict) -> int:
        return self.table[tuple(vector[name] for name in self.inputs)]


def vectors(inputs) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=len(inputs)))


def probes(cell: Subcircuit) -> list[str]:
    nets = [cell.outputs[0]]
    for device in cell.pmos:
        if device.gate not in nets:
            nets.append(device.gate)
    return nets


def states_job(cell: Subcircuit, netlist: str, corner, kit_models: str) -> Job:
    if len(cell.outputs) != 1:
        raise StateError(f"{cell.name}: STAVE handles cells with one output, found {cell.outputs}")
    inputs = cell.inputs
    table = vectors(inputs)
    nets = probes(cell)

    sources = []
    levels = []
    alters = []
    for pin in inputs:
        position = inputs.index(pin)
        sources.append(f".param level_{pin}=0\nV_{pin} {pin} 0 {{level_{pin}}}")
        values = " ".join(spice_number(corner.vdd * vector[position]) for vector in table)
        levels.append(f"compose levels_{pin} values {values}")
        alters.append(f"  let level_k = levels_{pin}[k]\n  alterparam level_{pin} = $&level_k")
    probe_lines = []
    for index, net in enumerate(nets):
        node = net if net in cell.ports else f"x1.{net}"
        probe_lines.append(f"  let probe_{index} = v({node})")
    values = " ".join(f"$&probe_{index}" for index in range(len(nets)))
    probe_lines.append(f'  echo "STAVE vector $&k {values}"')

    deck = render(
        "states", cell=cell.name, corner=corner.name, models=kit_models, netlist="netlist.sp",
        temperature=spice_number(corner.temperature), vdd=spice_number(corner.vdd),
        input_sources="\n".join(sources), ports=" ".join(cell.ports),
        input_levels="\n".join(levels), vector_count=len(table),
        alterparams="\n".join(alters), probes="\n".join(probe_lines),
    )
    return Job("states", cell.name, "states", deck, netlist, checks={"nets": nets})


def parse_states(cell: Subcircuit, log: str, vdd: float) -> States:
    inputs = cell.inputs
    nets = probes(cell)
    table = vectors(inputs)
    found = {}
    for line in log.splitlines():
        match = re.match(r"STAVE vector (\d+) (.*)$", line.strip())
        if not match:
            continue
        try:
            values = [float(word) for word in match.group(2).split()]
        except ValueError:
            raise StateError(f"{cell.name}: vector line '{line.strip()}' holds a value that is not a number") from None
        if len(values) != len(nets):
            raise StateError(f"{cell.name}: vector line '{line.strip()}' has {len(values)} values, expected {len(nets)}")
        found[int(float(match.group(1)))] = values
    if sorted(found) != list(range(len(table))):
        raise StateError(f"{cell.name}: the states deck reported vectors {sorted(found)}, expected {len(table)}")

    outputs = {}
    gates = {}
    for index, vector in enumerate(table):
        logic = {}
        for net, volts in zip(nets, found[index]):
            logic[net] = _logic(cell.name, net, vector, inputs, volts, vdd)
        outputs[vector] = logic[nets[0]]
        gates[vector] = {device.name: logic[device.gate] for device in cell.pmos}
    return States(inputs, nets[0], outputs, gates)


def _logic(cell: str, net: str, vector, inputs, volts: float, vdd: float) -> int:
    if abs(volts) <= RAIL_BAND * vdd:
        return 0
    if abs(volts - vdd) <= RAIL_BAND * vdd:
        return 1
    assignment = " ".join(f"{name}={value}" for name, value in zip(inputs, vector))
    raise StateError(f"{cell}: net {net} sits at {volts:.3f} V under {assignment}, outside 10% of a rail")


# ARCS

def arcs(states: States) -> list[Arc]:
    found = []
    for pin in states.inputs:
        others = [name for name in states.inputs if name != pin]
        for side_values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, side_values))
            low = states.value({**side, pin: 0})
            high = states.value({**side, pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.append(Arc(states.output, pin, side, sense))
    return found


# FUNCTION

def function(states: States) -> str:
    ones = [vector for vector, value in states.table.items() if value]
    zeros = [vector for vector, value in states.table.items() if not value]
    if not ones:
        return "0"
    if not zeros:
        return "1"
    direct = _sum_of_products(states.inputs, ones)
    inverted = f"!({_sum_of_products(states.inputs, zeros)})"
    return direct if len(direct) <= len(inverted) else inverted


def _sum_of_products(names, minterms) -> str:
    cover = _cover(len(names), set(minterms))
    terms = []
    for implicant in cover:
        literals = [name if bit == 1 else f"!{name}" for name, bit in zip(names, implicant) if bit is not None]
        terms.append("&".join(literals) if literals else "1")
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)


def _cover(width: int, minterms: set) -> list:
    implicants = {tuple(term) for term in minterms}
    primes = set()
    while implicants:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(implicants, key=str), 2):
            differ = [i for i in range(width) if first[i] != second[i]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= implicants - used
        implicants = merged

    def covers(implicant, minterm):
        return all(bit is None or bit == value for bit, value in zip(implicant, minterm))

    chosen = []
    left = set(minterms)
    for prime in sorted(primes, key=lambda term: (sum(bit is not None for bit in term), str(term))):
        hits = [minterm for minterm in left if covers(prime, minterm)]
        essential = any(sum(covers(other, minterm) for other in primes) == 1 for minterm in hits)
        if essential:
            chosen.append(prime)
            left -= set(hits)
    while left:
        best = max(sorted(primes, key=str), key=lambda term: sum(covers(term, minterm) for minterm in left))
        chosen.append(best)
        left -= {minterm for minterm in left if covers(best, minterm)}
    return sorted(chosen, key=lambda term: [(-1 if bit is None else bit) for bit in term])
