import functools
import hashlib
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from stave.runner import cache_root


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
        content = Path(path).read_bytes()
    except OSError as error:
        raise KitLibertyError(f"{path}: cannot read: {error}") from error
    entry = header_cache_path(content)
    try:
        return _load_entry(entry, content)
    except FileNotFoundError:
        pass
    except _GarbledEntry as error:
        print(f"stave: kit Liberty cache entry {entry} is unreadable ({error}); "
              f"parsing {path} again and rewriting it", file=sys.stderr)
    liberty = _parse(path, content)
    try:
        _write_entry(entry, content, liberty)
    except OSError as error:
        print(f"stave: cannot write kit Liberty cache entry {entry} ({error}); "
              "going on without it", file=sys.stderr)
    return liberty


# Importing the parser alone takes half a second, so it is loaded only when the
# cache has no header
def parse_liberty(text: str):
    from liberty.parser import parse_liberty as parse

    return parse(text)


def _parse(path: str, content: bytes) -> KitLiberty:
    try:
        text = content.decode()
    except UnicodeDecodeError as error:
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


# HEADER CACHE

# Parsing the kit Liberty takes seconds, so each process reads the parsed header
# back from the cache. Raise the format when KitLiberty or KitCell changes.
HEADER_FORMAT = 1
HEADER_FOLDER = "kit_liberty"


class _GarbledEntry(Exception):
    pass


def header_cache_path(content: bytes) -> Path:
    digest = hashlib.sha256(f"stave kit Liberty header {HEADER_FORMAT}\n".encode())
    digest.update(content)
    return cache_root() / HEADER_FOLDER / f"{digest.hexdigest()}.json"


# The entry is the SHA-256 of its body on one line, then the body, so that a
# damaged entry is found before any of it is used
def _write_entry(entry: Path, content: bytes, liberty: KitLiberty) -> None:
    body = json.dumps({"format": HEADER_FORMAT, "liberty_sha256": hashlib.sha256(content).hexdigest(),
                       "header": _header_fields(liberty)}, separators=(",", ":")).encode()
    entry.parent.mkdir(parents=True, exist_ok=True)
    partial = entry.with_name(f".{entry.name}.{os.getpid()}")
    try:
        partial.write_bytes(hashlib.sha256(body).hexdigest().encode() + b"\n" + body)
        partial.replace(entry)
    finally:
        partial.unlink(missing_ok=True)


def _load_entry(entry: Path, content: bytes) -> KitLiberty:
    try:
        data = entry.read_bytes()
    except FileNotFoundError:
        raise
    except OSError as error:
        raise _GarbledEntry(f"cannot read: {error.strerror or error}") from None
    digest, _, body = data.partition(b"\n")
    if not body or digest != hashlib.sha256(body).hexdigest().encode():
        raise _GarbledEntry("its checksum does not match its body")
    try:
        fields = json.loads(body)
        if fields["format"] != HEADER_FORMAT or fields["liberty_sha256"] != hashlib.sha256(content).hexdigest():
            raise _GarbledEntry("it was written for another format or another Liberty file")
        return _header_from_fields(fields["header"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise _GarbledEntry(f"its body does not hold a kit header: {error!r}") from None


def _header_fields(liberty: KitLiberty) -> dict:
    return {
        "name": liberty.name,
        "time_unit_s": liberty.time_unit_s,
        "capacitance_unit_f": liberty.capacitance_unit_f,
        "voltage_unit_v": liberty.voltage_unit_v,
        "thresholds": liberty.thresholds,
        "nominal": liberty.nominal,
        "operating_conditions": liberty.operating_conditions,
        "operating_conditions_name": liberty.operating_conditions_name,
        "units": liberty.units,
        "cells": [{
            "name": cell.name,
            "pins": cell.pins,
            "functions": cell.functions,
            "grids": [[related, pin, list(slews), list(loads)]
                      for (related, pin), (slews, loads) in cell.grids.items()],
            "mixed_grids": sorted([related, pin] for related, pin in cell.mixed_grids),
        } for cell in liberty.cells.values()],
    }


def _header_from_fields(fields: dict) -> KitLiberty:
    cells = {}
    for cell in fields["cells"]:
        grids = {}
        for related, pin, slews, loads in cell["grids"]:
            grids[(_text(related), _text(pin))] = (_numbers(slews), _numbers(loads))
        mixed = frozenset((_text(related), _text(pin)) for related, pin in cell["mixed_grids"])
        name = _text(cell["name"])
        cells[name] = KitCell(name=name, pins=_texts(cell["pins"]), functions=_texts(cell["functions"]),
                              grids=grids, mixed_grids=mixed)
    return KitLiberty(
        name=_text(fields["name"]),
        time_unit_s=_number_field(fields["time_unit_s"]),
        capacitance_unit_f=_number_field(fields["capacitance_unit_f"]),
        voltage_unit_v=_number_field(fields["voltage_unit_v"]),
        thresholds=_number_map(fields["thresholds"], THRESHOLD_KEYS),
        nominal=_number_map(fields["nominal"], CONDITION_KEYS),
        operating_conditions=_number_map(fields["operating_conditions"], CONDITION_KEYS),
        operating_conditions_name=_text(fields["operating_conditions_name"]),
        cells=cells,
        units=_texts(fields["units"]),
    )


def _text(value) -> str:
    if not isinstance(value, str):
        raise TypeError(f"{value!r} is not text")
    return value


def _texts(values: dict) -> dict[str, str]:
    return {_text(key): _text(value) for key, value in values.items()}


def _number_field(value) -> float:
    if not isinstance(value, float):
        raise TypeError(f"{value!r} is not a number")
    return value


def _numbers(values: list) -> tuple[float, ...]:
    return tuple(_number_field(value) for value in values)


def _number_map(values: dict, keys) -> dict[str, float]:
    if sorted(values) != sorted(keys):
        raise KeyError(f"keys {sorted(values)}, expected {sorted(keys)}")
    return {_text(key): _number_field(value) for key, value in values.items()}
