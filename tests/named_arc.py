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

TESTS = Path(__file__).resolve().parent
DECK = TESTS / "cases" / "nand2_2_named_arc.sp"

CELL = "sg13g2_nand2_2"
NAMED_CELL = "named_nand2_2"
FRESH_LIBRARY = "stave_sg13g2_tt_1p20V_25C"
AGED_LIBRARY = "stave_sg13g2_tt_1p20V_25C_10y_p020_k10"

VDD = 1.2
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5

# The falling edge on A starts at its operating point with A at VDD, after a short
# quiet time that leaves the start of the edge clear of time zero
FALL_START = 100e-12

# Fixed largest step. On the kit's nand2_2 grid at 0.6 pF, halving it to 0.25 ps moved
# no shift by more than 0.001 ps.
STEP = 0.5e-12

RELATIVE_BOUND = 0.10
FLOOR_PS = 0.5

# Each pMOS gate gets its own port, joined in the deck to its driving net by a shift source
GATES = {"XP0": ("A", "GA"), "XP1": ("B", "GB")}


class NamedArcError(Exception):
    pass


# SUBCIRCUIT EDIT

def named_subcircuit(text: str) -> str:
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    header = lines[0].split() if lines else []
    if header[:2] != [".subckt", CELL] or lines[-1].split()[0].lower() != ".ends":
        raise NamedArcError(f"kit text is not one .subckt {CELL} ... .ends block")
    if header[2:] != ["Y", "A", "B", "VDD", "VSS"]:
        raise NamedArcError(f"{CELL} has ports {' '.join(header[2:])}, expected Y A B VDD VSS")

    out = [" ".join([".subckt", NAMED_CELL, *header[2:], "GA", "GB"])]
    moved = set()
    for line in lines[1:-1]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            raise NamedArcError(f"{CELL}: unexpected line '{line}'")
        name, gate, model = words[0], words[2], words[5]
        if model == "sg13_lv_pmos":
            if name not in GATES:
                raise NamedArcError(f"{CELL}: pMOS {name} has no named gate port")
            net, port = GATES[name]
            if gate != net:
                raise NamedArcError(f"{CELL}: {name} gate is on {gate}, expected {net}")
            words[2] = port
            moved.add(name)
        elif model != "sg13_lv_nmos":
            raise NamedArcError(f"{CELL}: device {name} has model {model}")
        out.append(" ".join(words))
    if moved != set(GATES):
        raise NamedArcError(f"{CELL}: pMOS {', '.join(sorted(set(GATES) - moved))} not found")
    out.append(".ends")
    return "\n".join(out) + "\n"


# DECK

@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    dvt_a: float
    dvt_b: float

    @property
    def folder_name(self) -> str:
        return f"slew{self.slew * 1e12:.1f}ps_a{self.dvt_a * 1e3:.3f}mV_b{self.dvt_b * 1e3:.3f}mV"


# The driver waveform of decks/driver.toml, scaled so that its 20% to 80% time is the
# slew and mirrored to fall from VDD
def falling_edge(slew: float) -> str:
    driver = read_driver()
    times = driver.scaled(slew)
    return " ".join(f"{number(FALL_START + time)} {number(VDD * (1 - share))}"
                    for time, share in zip(times, driver.shares))


def deck(point: Point, subcircuit_file: str, step: float = STEP) -> str:
    edge = read_driver().scaled(point.slew)[-1]

    # Y gets 200 ps plus 12 kohm times the load after the edge to cross its threshold
    stop = FALL_START + edge + 200e-12 + 12e3 * point.load
    return Template(DECK.read_text()).substitute(
        subcircuit=subcircuit_file, vdd=number(VDD), slew=number(point.slew), load=number(point.load),
        edge=f"0 {number(VDD)} {falling_edge(point.slew)}", dvt_a=number(point.dvt_a), dvt_b=number(point.dvt_b),
        step=number(step), stop=number(stop),
        input_threshold=number(VDD * INPUT_THRESHOLD), output_threshold=number(VDD * OUTPUT_THRESHOLD),
    )


def number(value: float) -> str:
    return f"{value:.9g}"


def run_point(kit, folder: Path, point: Point, subcircuit: str, step: float = STEP) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "named_nand2_2.sp").write_text(subcircuit)
    (folder / "deck.sp").write_text(deck(point, "named_nand2_2.sp", step))
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise NamedArcError(f"ngspice exited {done.returncode} in {folder} (log in ngspice.log)")
    return measured_delay(done.stdout, folder)


def run_points(kit, root: Path, points: list[Point], step: float = STEP, workers: int = 2) -> list[float]:
    text = named_subcircuit(stave.kit.subcircuit(kit, CELL))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_point, kit, root / point.folder_name, point, text, step) for point in points]
        return [job.result() for job in jobs]


# MEASUREMENT

MEASURE = re.compile(r"^\s*delay\s*=\s*(\S+)\s+targ\s*=", re.I | re.M)
FAILED = re.compile(r"^.*\b(?:measure|\.meas\w*)\s+(?:tran\s+)?delay\b.*$", re.I | re.M)


def measured_delay(log: str, where="log") -> float:
    failed = FAILED.findall(log)
    if failed:
        raise NamedArcError(f"{where}: .meas delay failed: " + " / ".join(line.strip() for line in failed))
    found = MEASURE.findall(log)
    if len(found) != 1:
        raise NamedArcError(f"{where}: expected one .meas delay result, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise NamedArcError(f"{where}: .meas delay '{found[0]}' is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise NamedArcError(f"{where}: .meas delay {value} is not a positive time")
    return value


# LIBERTY FRAGMENT

@dataclass(frozen=True)
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def column(self, j: int) -> list[float]:
        return [row[j] for row in self.values]


def fragment_path(build: Path, library: str) -> Path:
    return build / "lib" / library / "cells" / f"{CELL}.lib"


def _strip(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ")


def _groups(text: str, name: str) -> list[str]:
    bodies = []
    for match in re.finditer(rf"\b{name}\s*\([^)]*\)\s*{{", text):
        depth, start = 1, match.end()
        for position in range(start, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    bodies.append(text[start:position])
                    break
        else:
            raise NamedArcError(f"{name} group has no closing brace")
    return bodies


def _attribute(body: str, name: str) -> str | None:
    top = _top_level(body)
    found = re.findall(rf"\b{name}\s*:\s*([^;]*);", top)
    if len(found) > 1:
        raise NamedArcError(f"attribute {name} appears {len(found)} times in one group")
    return found[0].strip().strip('"') if found else None


def _top_level(body: str) -> str:
    out, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            out.append(character)
    return "".join(out)


def _numbers(text: str, what: str) -> list[float]:
    words = [word.strip() for word in text.split(",")]
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise NamedArcError(f"{what}: '{text.strip()}' is not a list of numbers") from error
    if not all(math.isfinite(value) for value in values):
        raise NamedArcError(f"{what}: '{text.strip()}' holds a value that is not finite")
    return values


def _table(body: str, where: str) -> Table:
    top = _top_level(body)
    indexes = {}
    for name in ("index_1", "index_2"):
        found = re.findall(rf"\b{name}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", top)
        if len(found) != 1:
            raise NamedArcError(f"{where}: expected one {name}, found {len(found)}")
        axis = _numbers(found[0], f"{where} {name}")
        if any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise NamedArcError(f"{where}: {name} must be positive and rise strictly")
        indexes[name] = axis
    found = re.findall(r"\bvalues\s*\(((?:\s*\"[^\"]*\"\s*,?)+)\s*\)\s*;", top)
    if len(found) != 1:
        raise NamedArcError(f"{where}: expected one values table, found {len(found)}")
    rows = [_numbers(row, f"{where} values") for row in re.findall(r"\"([^\"]*)\"", found[0])]
    if len(rows) != len(indexes["index_1"]) or any(len(row) != len(indexes["index_2"]) for row in rows):
        shape = " and ".join(str(len(row)) for row in rows)
        raise NamedArcError(
            f"{where}: values have {len(rows)} rows of {shape} numbers, expected "
            f"{len(indexes['index_1'])} rows of {len(indexes['index_2'])}"
        )
    return Table(indexes["index_1"], indexes["index_2"], rows)


def read_cell_rise(path: Path, related_pin: str = "A", when: str = "B") -> Table:
    if not path.is_file():
        raise NamedArcError(f"Liberty fragment {path} does not exist")
    text = _strip(path.read_text())
    cells = _groups(text, "cell")
    if len(cells) != 1:
        raise NamedArcError(f"{path}: expected one cell group, found {len(cells)}")
    matches = [
        body for body in _groups(cells[0], "timing")
        if _attribute(body, "related_pin") == related_pin and _attribute(body, "when") == when
    ]
    where = f"{path}: timing related_pin {related_pin} when {when}"
    if len(matches) != 1:
        raise NamedArcError(f"{where}: expected one group, found {len(matches)}")
    tables = _groups(matches[0], "cell_rise")
    if len(tables) != 1:
        raise NamedArcError(f"{where}: expected one cell_rise, found {len(tables)}")
    return _table(tables[0], f"{where} cell_rise")


# BOUND

@dataclass(frozen=True)
class Row:
    stave_ps: float
    spice_ps: float
    bound_ps: float

    @property
    def passed(self) -> bool:
        return abs(self.stave_ps - self.spice_ps) <= self.bound_ps


def compare(stave_shifts_ps: list[float], spice_shifts_ps: list[float]) -> list[Row]:
    if len(stave_shifts_ps) != len(spice_shifts_ps) or not stave_shifts_ps:
        raise NamedArcError(f"{len(stave_shifts_ps)} STAVE shifts against {len(spice_shifts_ps)} ngspice shifts")
    rows = []
    for stave, spice in zip(stave_shifts_ps, spice_shifts_ps):
        if not (math.isfinite(stave) and math.isfinite(spice)):
            raise NamedArcError(f"shift {stave} ps against {spice} ps is not finite")
        rows.append(Row(stave, spice, max(RELATIVE_BOUND * abs(spice), FLOOR_PS)))
    return rows


def format_rows(slews_ns: list[float], rows: list[Row]) -> str:
    lines = [f"{'slew ns':>9} {'STAVE ps':>10} {'ngspice ps':>11} {'bound ps':>9}  result"]
    for slew, row in zip(slews_ns, rows):
        verdict = "pass" if row.passed else "MISS"
        lines.append(f"{slew:9.4f} {row.stave_ps:10.3f} {row.spice_ps:11.3f} {row.bound_ps:9.3f}  {verdict}")
    return "\n".join(lines)
