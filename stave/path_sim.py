import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from stave import kit as kitmod
from stave import runner
from stave.decks import render, spice_number
from stave.driver import Driver
from stave.files import read_text

# The reference's own ageing law. It is written here again rather than imported,
# so that a fault in STAVE's stress code or netlist writer cannot move the reference.
REFERENCE_EXPONENT = 1 / 6

THRESHOLD = 0.5

# The start edge begins after this quiet time, clear of the operating point
QUIET = 100e-12

# Fixed largest step of every path run, fresh and aged alike, so that their
# difference carries no step noise of its own
STEP = 1e-12

# A path net has settled when it lies within this share of the supply of its rail
SETTLED = 0.05


class PathSimError(Exception):
    pass


# HAND SHIFTS

@dataclass(frozen=True)
class HandStress:
    probability: float
    stress: dict[str, dict[str, float]]

    def shifts(self, years: float, k_mv: float) -> dict[str, dict[str, float]]:
        return {
            cell: {device: k_mv * 1e-3 * (share * years) ** REFERENCE_EXPONENT for device, share in devices.items()}
            for cell, devices in self.stress.items()
        }


def read_hand_stress(path: Path) -> HandStress:
    text = read_text(Path(path), "hand stress file", PathSimError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PathSimError(f"{path}: {error}") from error
    probability = data.pop("probability", None)
    if not isinstance(probability, float) or not 0 < probability < 1:
        raise PathSimError(f"{path}: 'probability' must be a number between 0 and 1")
    stress = {}
    for cell, devices in data.items():
        if not isinstance(devices, dict) or not devices:
            raise PathSimError(f"{path}: [{cell}] must list its pMOS with their stress probabilities")
        for device, share in devices.items():
            if not isinstance(share, (int, float)) or not 0 <= share <= 1:
                raise PathSimError(f"{path}: {cell} {device} stress probability must lie in [0, 1]")
        stress[cell] = {device: float(share) for device, share in devices.items()}
    return HandStress(probability, stress)


# SUBCIRCUITS

# Each pMOS gate moves to a node of its own, held dvt above the net that drives it,
# so that its |Vt| grows by dvt. The fresh deck keeps the sources at 0 V, so both
# decks solve the same circuit.
def shifted_subcircuit(text: str, cell: str, shifts: dict[str, float]) -> str:
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or lines[0].split()[:2] != [".subckt", cell] or lines[-1].split()[0].lower() != ".ends":
        raise PathSimError(f"kit text of {cell} is not one .subckt ... .ends block")
    out = [lines[0]]
    placed = set()
    for line in lines[1:-1]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            raise PathSimError(f"{cell}: unexpected line '{line}'")
        name, gate, model = words[0], words[2], words[5]
        if model == "sg13_lv_pmos":
            if name not in shifts:
                raise PathSimError(f"{cell}: pMOS {name} has no hand shift")
            node = f"age_{name}"
            out.append(f"VAGE_{name} {node} {gate} {spice_number(shifts[name])}")
            words[2] = node
            placed.add(name)
        elif model != "sg13_lv_nmos":
            raise PathSimError(f"{cell}: device {name} has model {model}")
        out.append(" ".join(words))
    missing = sorted(set(shifts) - placed)
    if missing:
        raise PathSimError(f"{cell}: hand shifts name pMOS {', '.join(missing)} that the cell does not hold")
    out.append(".ends")
    return "\n".join(out) + "\n"


def ports(text: str) -> list[str]:
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise PathSimError("subcircuit text has no .subckt line")


# DECK

@dataclass(frozen=True)
class Stage:
    net: str
    edge: str


@dataclass(frozen=True)
class Design:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    instances: tuple[tuple[str, str, dict], ...]


def node(net: str) -> str:
    if net in ("1'b0", "1'b1"):
        return {"1'b0": "VSS", "1'b1": "VDD"}[net]
    return "n_" + re.sub(r"[^A-Za-z0-9]", "_", net)


# A cell output that drives nothing has no DC path in ngspice's first operating-point
# iteration, which then warns of a singular matrix, and 1 TOhm still left it singular.
# Each such net is held to ground through 1 GOhm, which draws 1.2 nA at VDD.
OPEN_NET_OHMS = 1e9


def open_nets(design: Design) -> list[str]:
    touched = {}
    for _, _, pins in design.instances:
        for net in pins.values():
            touched[net] = touched.get(net, 0) + 1
    ports = {*design.inputs, *design.outputs, "1'b0", "1'b1"}
    return sorted(net for net, count in touched.items() if count == 1 and net not in ports)


def start_edge(driver: Driver, slew: float, vdd: float, edge: str) -> str:
    times = driver.scaled(slew)
    shares = driver.shares if edge == "rise" else [1 - share for share in driver.shares]
    points = [(0.0, shares[0] * vdd)] + [(QUIET + time, share * vdd) for time, share in zip(times, shares)]
    return " ".join(f"{spice_number(time)} {spice_number(volts)}" for time, volts in points)


def path_job(design: Design, stages: list[Stage], vector: dict[str, int], kind: str, subcircuits: dict[str, str],
             corner: kitmod.Corner, driver: Driver, slew: float, load: float, stop: float) -> runner.Job:
    start = stages[0]
    nodes = {}
    for net in (*design.inputs, *design.outputs, *(net for _, _, pins in design.instances for net in pins.values())):
        nodes.setdefault(net, node(net))
    if len(set(nodes.values())) != len(nodes):
        raise PathSimError(f"{design.name}: two nets share one SPICE node name")

    sides = []
    for net in design.inputs:
        if net == start.net:
            continue
        if net not in vector:
            raise PathSimError(f"{design.name}: the vector gives no value for input {net}")
        level = spice_number(corner.vdd) if vector[net] else "0"
        sides.append(f"V_{nodes[net]} {nodes[net]} 0 {level}")

    instances = []
    for name, cell, pins in design.instances:
        order = ports(subcircuits[cell])
        try:
            connections = [("VDD" if port == "VDD" else "VSS" if port == "VSS" else nodes[pins[port]]) for port in order]
        except KeyError as error:
            raise PathSimError(f"{design.name}: instance {name} of {cell} leaves port {error} open") from error
        instances.append(f"X{node(name)[2:]} {' '.join(connections)} {cell}")

    loads = [f"C_{nodes[net]} {nodes[net]} 0 {spice_number(load)}" for net in design.outputs]
    loads += [f"R_{nodes[net]} {nodes[net]} 0 {spice_number(OPEN_NET_OHMS)}" for net in open_nets(design)]

    saved = " ".join(f"v({nodes[stage.net]})" for stage in stages)
    measures = []
    for index, stage in enumerate(stages):
        level = spice_number(THRESHOLD * corner.vdd)
        sense = "RISE" if stage.edge == "rise" else "FALL"
        measures += [
            f"meas tran cross_{index} WHEN v({nodes[stage.net]})={level} {sense}=LAST",
            f"meas tran first_{index} FIND v({nodes[stage.net]}) AT={spice_number(QUIET / 2)}",
            f"meas tran last_{index} FIND v({nodes[stage.net]}) AT={spice_number(stop - STEP)}",
            f'echo "STAVE stage {index} $&cross_{index} $&first_{index} $&last_{index}"',
        ]

    label = "".join(str(vector[net]) for net in design.inputs if net != start.net)
    deck = render(
        "path", design=design.name, transistors=kind, corner=corner.name, vector=label, models=corner.models,
        temperature=spice_number(corner.temperature), vdd=spice_number(corner.vdd), start=nodes[start.net],
        edge=start_edge(driver, slew, corner.vdd, start.edge), side_sources="\n".join(sides),
        instances="\n".join(instances), loads="\n".join(loads), saved=saved, step=spice_number(STEP),
        stop=spice_number(stop), measures="\n".join(measures),
    )
    netlist = "".join(subcircuits[cell] for cell in sorted({cell for _, cell, _ in design.instances}))
    return runner.Job(kind="path", cell=design.name, label=f"{kind} {start.net} {start.edge} {label}",
                      deck=deck, netlist=netlist)


# MEASUREMENT

STAGE = re.compile(r"^STAVE stage (\d+)(.*)$", re.M)


@dataclass(frozen=True)
class PathRun:
    kind: str
    vector: dict
    crossings_ps: tuple[float, ...]

    @property
    def delay_ps(self) -> float:
        return self.crossings_ps[-1] - self.crossings_ps[0]


def read_run(log: str, stages: list[Stage], vdd: float, where: str) -> tuple[float, ...]:
    found = {int(index): values.split() for index, values in STAGE.findall(log)}
    crossings = []
    for index, stage in enumerate(stages):
        if index not in found:
            raise PathSimError(f"{where}: no measurement of path net {stage.net}")
        try:
            cross, first, last = (float(value) for value in found[index])
        except ValueError:
            raise PathSimError(f"{where}: path net {stage.net} did not cross or settle "
                               f"({' '.join(found[index])})") from None
        if not all(math.isfinite(value) for value in (cross, first, last)):
            raise PathSimError(f"{where}: path net {stage.net} has a non-finite measurement")
        low, high = (0.0, vdd) if stage.edge == "rise" else (vdd, 0.0)
        if abs(first - low) > SETTLED * vdd or abs(last - high) > SETTLED * vdd:
            raise PathSimError(f"{where}: path net {stage.net} runs from {first:.3f} V to {last:.3f} V, "
                               f"not {stage.edge} from rail to rail")
        crossings.append(cross * 1e12)
    if any(later < earlier for earlier, later in zip(crossings, crossings[1:])):
        raise PathSimError(f"{where}: path nets cross out of order")
    return tuple(crossings)


def run_paths(jobs: list[runner.Job], stages_of: list[list[Stage]], kit: kitmod.Kit, run_root: Path, workers: int,
              vdd: float, progress: bool = True) -> list[tuple[float, ...]]:
    entries, errors = runner.run_jobs(jobs, kit, run_root, workers, progress, what="path decks")
    failed = [error for error in errors if error]
    if failed:
        raise PathSimError("; ".join(failed))
    return [
        read_run((entry / runner.LOG).read_text(), stages, vdd, job.title)
        for job, entry, stages in zip(jobs, entries, stages_of)
    ]
