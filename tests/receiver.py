import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import stave.kit
from stave.driver import read_driver
from stave.kit_liberty import library_units, parse_liberty, plain

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
LOWER = 0.2
UPPER = 0.8

# The edge starts after a quiet time that leaves it clear of time zero, and the run
# goes on past its end only long enough for the last sample to follow it
START = 100e-12
AFTER = 50e-12

# Fixed largest step, the floor of STAVE's own step rule
STEP = 0.05e-12


class ReceiverError(Exception):
    pass


# Each pMOS gate gets its own port G_<device>, which the deck joins to the gate's net
# through a shift source. An inner net that drives a pMOS gate becomes a port as well.
@dataclass(frozen=True)
class Receiver:
    cell: str
    ports: tuple[str, ...]
    gates: dict[str, str]
    deck: str

    @property
    def name(self) -> str:
        return "receiver_" + self.cell.removeprefix("sg13g2_")

    @property
    def inner_nets(self) -> list[str]:
        return [net for net in dict.fromkeys(self.gates.values()) if net not in self.ports]


RECEIVERS = {
    "sg13g2_inv_1": Receiver("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), {"XP0": "A"}, "inv_1_receiver.sp"),
    "sg13g2_buf_8": Receiver("sg13g2_buf_8", ("X", "A", "VDD", "VSS"), {"XP0": "A", "XP1": "net1"},
                             "buf_8_receiver.sp"),
}


# SUBCIRCUIT EDIT

def receiver_subcircuit(receiver: Receiver, text: str) -> str:
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    header = lines[0].split() if lines else []
    if header[:2] != [".subckt", receiver.cell] or lines[-1].split()[0].lower() != ".ends":
        raise ReceiverError(f"kit text is not one .subckt {receiver.cell} ... .ends block")
    if tuple(header[2:]) != receiver.ports:
        raise ReceiverError(f"{receiver.cell} has ports {' '.join(header[2:])}, expected {' '.join(receiver.ports)}")

    gate_ports = [f"G_{device}" for device in receiver.gates]
    out = [" ".join([".subckt", receiver.name, *receiver.ports, *receiver.inner_nets, *gate_ports])]
    moved = set()
    for line in lines[1:-1]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            raise ReceiverError(f"{receiver.cell}: unexpected line '{line}'")
        name, gate, model = words[0], words[2], words[5]
        if model == "sg13_lv_pmos":
            if name not in receiver.gates:
                raise ReceiverError(f"{receiver.cell}: pMOS {name} has no shift source in the deck")
            if gate != receiver.gates[name]:
                raise ReceiverError(f"{receiver.cell}: {name} gate is on {gate}, expected {receiver.gates[name]}")
            words[2] = f"G_{name}"
            moved.add(name)
        elif model != "sg13_lv_nmos":
            raise ReceiverError(f"{receiver.cell}: device {name} has model {model}")
        out.append(" ".join(words))
    if moved != set(receiver.gates):
        raise ReceiverError(f"{receiver.cell}: pMOS {', '.join(sorted(set(receiver.gates) - moved))} not found")
    out.append(".ends")
    return "\n".join(out) + "\n"


# DECK

@dataclass(frozen=True)
class Point:
    cell: str
    edge: str
    slew: float
    load: float
    shifts: tuple[tuple[str, float], ...]

    @property
    def folder_name(self) -> str:
        shifts = "_".join(f"{device}{volts * 1e3:.3f}mV" for device, volts in self.shifts)
        return f"{self.cell}_{self.edge}_{shifts}"


# The driver waveform of decks/driver.toml, its 20% to 80% time scaled to the slew,
# from 0 up to VDD or mirrored from VDD down to 0
def driver_edge(edge: str, slew: float) -> str:
    driver = read_driver()
    times = driver.scaled(slew, 100 * LOWER, 100 * UPPER)
    shares = driver.shares if edge == "rise" else [1 - share for share in driver.shares]
    start = 0.0 if edge == "rise" else VDD
    return f"0 {number(start)} " + " ".join(f"{number(START + time)} {number(VDD * share)}"
                                            for time, share in zip(times, shares))


def deck(point: Point, subcircuit_file: str) -> str:
    receiver = RECEIVERS[point.cell]
    shifts = dict(point.shifts)
    if set(shifts) != set(receiver.gates):
        raise ReceiverError(f"{point.cell}: shifts for {', '.join(sorted(shifts))}, "
                            f"expected {', '.join(sorted(receiver.gates))}")
    length = read_driver().length(point.slew, 100 * LOWER, 100 * UPPER)

    # The charge runs from the first slew threshold that the edge crosses to the other
    first, last = (LOWER, UPPER) if point.edge == "rise" else (UPPER, LOWER)
    return Template((CASES / receiver.deck).read_text()).substitute(
        subcircuit=subcircuit_file, vdd=number(VDD), slew=number(point.slew), load=number(point.load),
        edge=driver_edge(point.edge, point.slew), direction=point.edge,
        first=number(first * VDD), last=number(last * VDD), step=number(STEP),
        stop=number(START + length + AFTER),
        **{f"dvt_{device.lower()}": number(volts) for device, volts in shifts.items()},
    )


def number(value: float) -> str:
    return f"{value:.9g}"


def run_point(kit, folder: Path, point: Point, subcircuit: str) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "receiver.sp").write_text(subcircuit)
    (folder / "deck.sp").write_text(deck(point, "receiver.sp"))
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600,
    )
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ReceiverError(f"ngspice exited {done.returncode} in {folder} (log in ngspice.log)")
    return measured_capacitance(done.stdout, point.edge, folder)


def run_points(kit, root: Path, points: list[Point], workers: int = 2) -> list[float]:
    texts = {cell: receiver_subcircuit(RECEIVERS[cell], stave.kit.subcircuit(kit, cell))
             for cell in {point.cell for point in points}}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_point, kit, root / point.folder_name, point, texts[point.cell]) for point in points]
        return [job.result() for job in jobs]


# MEASUREMENT

RESULT = re.compile(r"^\s*(charge_start|charge_stop|charge)\s*=\s*(\S+)", re.I | re.M)
FAILED = re.compile(r"^.*\b(?:error|failed)\b.*$", re.I | re.M)


# ngspice's i(va) flows into its + node, A, so a rising input draws a negative charge
def measured_capacitance(log: str, edge: str, where="log") -> float:
    failed = FAILED.findall(log)
    if failed:
        raise ReceiverError(f"{where}: ngspice reports " + " / ".join(line.strip() for line in failed))
    found = {}
    for name, text in RESULT.findall(log):
        name = name.lower()
        if name in found:
            raise ReceiverError(f"{where}: .meas {name} appears twice")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise ReceiverError(f"{where}: .meas {name} '{text}' is not a number") from error
    missing = [name for name in ("charge_start", "charge_stop", "charge") if name not in found]
    if missing:
        raise ReceiverError(f"{where}: no .meas result for {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise ReceiverError(f"{where}: a .meas result is not finite")
    if not found["charge_stop"] > found["charge_start"]:
        raise ReceiverError(f"{where}: the {edge} edge crosses its last threshold before its first")
    charge = -found["charge"] if edge == "rise" else found["charge"]
    capacitance = charge / ((UPPER - LOWER) * VDD)
    if not capacitance > 0:
        raise ReceiverError(f"{where}: the {edge} edge drew {found['charge']:g} C, the wrong sign for its edge")
    return capacitance


# CAPACITANCE POINT

# The first slew and load of every delay table of the timing groups from the pin,
# where stave sim measures the pin's capacitance
def capacitance_point(path: Path, cell: str, pin: str) -> tuple[float, float]:
    library = parse_liberty(Path(path).read_text())
    time_unit, load_unit = library_units(library)
    [group] = [group for group in library.get_groups("cell") if group.args and plain(group.args[0]) == cell]
    found = set()
    for output in group.get_groups("pin"):
        for timing in output.get_groups("timing"):
            if plain(timing.get("related_pin", "")) != pin:
                continue
            for table in timing.groups:
                if table.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    found.add((float(table.get_array("index_1").ravel()[0]),
                               float(table.get_array("index_2").ravel()[0])))
    if len(found) != 1:
        raise ReceiverError(f"{path}: {cell} has {len(found)} first grid points from pin {pin}, not one")
    slew, load = found.pop()
    return slew * time_unit, load * load_unit
