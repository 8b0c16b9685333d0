import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


class KitLibertyError(Exception):
    pass


# KIT NAMES

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
CORNER_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C",
    "ss": "sg13g2_stdcell_slow_1p08V_125C",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C",
}

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
CONDITION_KEYS = ("process", "temperature", "voltage")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class KitCell:
    name: str
    pins: dict[str, str]
    functions: dict[str, str]
    grids: dict[tuple[str, str], tuple[tuple[float, ...], tuple[float, ...]]]
    # Arcs whose rise and fall tables sit on different grids (the kit's
    # three-state cells). They are kept out of grids so that no caller
    # picks one of the two by accident.
    mixed_grids: frozenset[tuple[str, str]] = frozenset()


@dataclass(frozen=True)
class KitLiberty:
    name: str
    time_unit_s: float
    capacitance_unit_f: float
    voltage_unit_v: float
    thresholds: dict[str, float]
    nominal: dict[str, float]
    operating_conditions: dict[str, float]
    operating_conditions_name: str
    cells: dict[str, KitCell]
    # kit unit text
    units: dict[str, str] = field(default_factory=dict)


# PATHS

def kit_liberty_path(pdk_root: Path, corner: str) -> Path:
    if corner not in CORNER_LIBERTY:
        known = ", ".join(CORNER_LIBERTY)
        raise KitLibertyError(f"unknown corner {corner!r} (known: {known})")
    stem = CORNER_LIBERTY[corner]
    return Path(pdk_root) / KIT / "libs.ref" / LIBRARY / "lib" / f"{stem}.lib"


# READING

def read_kit_liberty(path) -> KitLiberty:
    resolved = Path(path).resolve()
    if not resolved.is_file():
        raise KitLibertyError(f"{path}: no such Liberty file")
    stat = resolved.stat()
    return _read_cached(str(resolved), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=None)
def _read_cached(path: str, mtime_ns: int, size: int) -> KitLiberty:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitLibertyError(f"{path}: cannot read: {error}") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitLibertyError(f"{path}: cannot parse: {error}") from error
    try:
        return _kit_from_library(library)
    except KitLibertyError as error:
        raise KitLibertyError(f"{path}: {error}") from error


def _kit_from_library(library) -> KitLiberty:
    if library.group_name != "library" or not library.args:
        raise KitLibertyError("top group is not a named library")

    # read the units
    units = {key: _unit_text(library, key) for key in UNIT_KEYS}
    time_unit_s, capacitance_unit_f = library_units(library)
    voltage_unit_v = _scale(units["voltage_unit"], "v")

    # thresholds and conditions
    thresholds = {key: _number(library, key) for key in THRESHOLD_KEYS}
    nominal = {key: _number(library, f"nom_{key}") for key in CONDITION_KEYS}
    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise KitLibertyError(
            f"expected one operating_conditions group, found {len(groups)}")
    conditions = groups[0]
    if not conditions.args:
        raise KitLibertyError("operating_conditions group has no name")
    operating = {key: _number(conditions, key) for key in CONDITION_KEYS}

    # cell groups
    templates = {plain(group.args[0]): group
                 for group in library.get_groups("lu_table_template")
                 if group.args}
    cells = {}
    for group in library.get_groups("cell"):
        cell = _read_cell(group, templates, time_unit_s, capacitance_unit_f)
        cells[cell.name] = cell

    return KitLiberty(
        name=plain(library.args[0]),
        time_unit_s=time_unit_s,
        capacitance_unit_f=capacitance_unit_f,
        voltage_unit_v=voltage_unit_v,
        thresholds=thresholds,
        nominal=nominal,
        operating_conditions=operating,
        operating_conditions_name=plain(conditions.args[0]),
        cells=cells,
        units=units,
    )


def library_units(library) -> tuple[float, float]:
    time_unit_s = _scale(_unit_text(library, "time_unit"), "s")
    count, prefix = _unit_text(library, "capacitive_load_unit").split(",")
    return time_unit_s, float(count) * _scale(f"1{prefix}", "f")


def _read_cell(group, templates, time_unit_s, capacitance_unit_f) -> KitCell:
    name = plain(group.args[0])
    pins = {}
    functions = {}
    found = {}
    for pin in group.get_groups("pin"):
        direction = pin.get("direction")
        if direction is None:
            raise KitLibertyError(f"cell {name}: pin {pin.args} has no direction")
        function = pin.get("function")
        for pin_name in map(plain, pin.args):
            pins[pin_name] = plain(direction)
            if function is not None:
                functions[pin_name] = plain(function)
            for timing in pin.get_groups("timing"):
                grids = {_table_grid(table, templates, name)
                         for table in timing.groups
                         if table.group_name in DELAY_TABLES}
                if not grids:
                    continue
                for related in plain(timing.get("related_pin", "")).split():
                    found.setdefault((related, pin_name), set()).update(grids)

    grids = {}
    mixed = set()
    for key, options in found.items():
        if len(options) > 1:
            mixed.add(key)
            continue
        slews, loads = options.pop()
        grids[key] = (tuple(value * time_unit_s for value in slews),
                      tuple(value * capacitance_unit_f for value in loads))
    return KitCell(name=name, pins=pins, functions=functions, grids=grids,
                   mixed_grids=frozenset(mixed))


def _table_grid(table, templates, cell_name):
    template_name = plain(table.args[0]) if table.args else ""
    template = templates.get(template_name)
    if template is None:
        raise KitLibertyError(
            f"cell {cell_name}: {table.group_name} uses unknown template "
            f"{template_name!r}")
    variables = (plain(template.get("variable_1", "")),
                 plain(template.get("variable_2", "")))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise KitLibertyError(
            f"cell {cell_name}: template {template_name} has variables "
            f"{variables}, expected ({SLEW_VARIABLE}, {LOAD_VARIABLE})")

    # A table without inline indices uses its template's
    axes = []
    for key in ("index_1", "index_2"):
        source = table if key in table else template
        if key not in source:
            raise KitLibertyError(
                f"cell {cell_name}: {table.group_name} has no {key}")
        axes.append(tuple(float(value) for value in source.get_array(key).ravel()))
    return tuple(axes)


# ATTRIBUTE HELPERS

def plain(value) -> str:
    text = getattr(value, "value", value)
    return str(text).strip().strip('"')


def _unit_text(library, key) -> str:
    value = library.get(key)
    if value is None:
        raise KitLibertyError(f"missing {key}")
    if isinstance(value, list):
        if len(value) != 2:
            raise KitLibertyError(f"{key} has {len(value)} fields, expected 2")
        return f"{plain(value[0])},{plain(value[1])}"
    return plain(value)


def _scale(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]*)\s*", text)
    if match is None or not match.group(2).lower().endswith(base):
        raise KitLibertyError(f"unit {text!r} is not a unit of {base}")
    prefix = match.group(2)[:-len(base)].lower()
    if prefix not in PREFIX:
        raise KitLibertyError(f"unit {text!r} has unknown prefix {prefix!r}")
    return float(match.group(1)) * PREFIX[prefix]


def _number(group, key) -> float:
    value = group.get(key)
    if value is None:
        raise KitLibertyError(f"missing {key}")
    try:
        return float(plain(value))
    except ValueError as error:
        raise KitLibertyError(f"{key} is not a number: {value}") from error
