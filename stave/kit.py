import hashlib
import os
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0),
}


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def ngspice_dir(self) -> Path:
        return self.root / self.name / "libs.tech" / "ngspice"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    @property
    def models_dir(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def stdcell_dir(self) -> Path:
        return self.root / self.name / "libs.ref" / "sg13g2_stdcell"

    @property
    def spice(self) -> Path:
        return self.stdcell_dir / "spice" / "sg13g2_stdcell.spice"

    @property
    def lef(self) -> Path:
        return self.stdcell_dir / "lef" / "sg13g2_stdcell.lef"

    def environment(self) -> dict[str, str]:
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root)
        env["PDK"] = self.name
        return env


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}': STAVE knows {', '.join(CORNERS)}")
    return CORNERS[name]


def open_kit(name: str = KIT_NAME, environ=None) -> Kit:
    environ = os.environ if environ is None else environ
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported: STAVE characterises {KIT_NAME} only")
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Kit(Path(root).resolve(), name)
    for path in (kit.spiceinit, kit.spice, kit.lef, kit.models_dir / "cornerMOSlv.lib"):
        if not path.is_file():
            raise KitError(f"PDK_ROOT={root} has no {path.relative_to(kit.root)}")
    return kit


# SUBCIRCUITS

@lru_cache(maxsize=4)
def _subcircuits(path: Path) -> dict[str, str]:
    found: dict[str, str] = {}
    name = None
    lines: list[str] = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[name] = "\n".join(lines) + "\n"
                name = None
    return found


def subcircuit(kit: Kit, cell: str) -> str:
    cells = _subcircuits(kit.spice)
    if cell not in cells:
        raise KitError(f"cell '{cell}' is not in the kit's sg13g2_stdcell SPICE netlist")
    return cells[cell]


def cell_names(kit: Kit) -> set[str]:
    return set(_subcircuits(kit.spice))


# AREA FROM LEF

@lru_cache(maxsize=4)
def _lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    sizes = {}
    macro = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[macro] = (float(words[1]), float(words[3]))
            macro = None
    return sizes


def area(kit: Kit, cell: str) -> float:
    sizes = _lef_sizes(kit.lef)
    if cell not in sizes:
        raise KitError(f"cell '{cell}' has no SIZE in the kit LEF")
    width, height = sizes[cell]
    return round(width * height, 6)


# CACHE KEY INPUTS

def _referenced_files(line: str) -> str | None:
    words = line.replace("'", " ").replace('"', " ").split()
    if len(words) == 2 and words[0].lower() in (".include", ".inc"):
        return words[1]
    if len(words) == 3 and words[0].lower() == ".lib":
        return words[1]
    return None


def model_files(kit: Kit) -> list[Path]:
    seen: list[Path] = []
    pending = [kit.models_dir / "cornerMOSlv.lib"]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise KitError(f"model file {path.name} named by the kit's model library is missing")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            name = _referenced_files(line)
            if name:
                pending.append(path.parent / name)
    return sorted(seen)


def osdi_files(kit: Kit) -> list[Path]:
    found = []
    for line in kit.spiceinit.read_text().splitlines():
        words = line.split()
        if words and words[0] == "osdi":
            raw = words[1].strip("'\"")
            raw = raw.replace("$PDK_ROOT", str(kit.root)).replace("$PDK", kit.name)
            path = Path(raw)
            if not path.is_file():
                raise KitError(f"OSDI binary {path.name} named by the kit's .spiceinit is missing")
            found.append(path)
    return found


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise KitError("ngspice is not on PATH") from error
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise KitError("ngspice -v printed no version line")


@lru_cache(maxsize=4)
def kit_digest(kit: Kit) -> str:
    digest = hashlib.sha256()
    digest.update(str(kit.root).encode())
    digest.update(ngspice_version().encode())
    for path in model_files(kit) + osdi_files(kit):
        digest.update(path.name.encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()
