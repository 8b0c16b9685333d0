import math
import re

import numpy

from stave.driver import Driver, liberty_groups, read_driver
from stave.kit_liberty import (CONDITION_KEYS, DELAY_TABLES, THRESHOLD_KEYS,
                               UNIT_KEYS, KitLiberty)

INDENT = "  "
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FRESH_SHIFT = "0"


def number(value: float) -> str:
    return "%.6g" % value


def template_name(rows: int, columns: int) -> str:
    return f"delay_template_{rows}x{columns}"


# HEADER

def library_header(kit: KitLiberty, name: str, driver: Driver | None = None) -> str:
    if not NAME.fullmatch(name):
        raise ValueError(f"library name {name!r} is not a plain identifier")
    missing = [key for key in UNIT_KEYS if not kit.units.get(key)]
    if missing:
        raise ValueError(f"kit {kit.name} carries no {', '.join(missing)}")

    lines = [f"library ({name}) {{", "delay_model : table_lookup;"]

    # unit attributes
    for key in UNIT_KEYS:
        if key == "capacitive_load_unit":
            lines.append(f"{key} ({kit.units[key]});")
        else:
            lines.append(f'{key} : "{kit.units[key]}";')

    # thresholds and conditions
    for key in THRESHOLD_KEYS:
        lines.append(f"{key} : {number(kit.thresholds[key])};")
    for key in CONDITION_KEYS:
        lines.append(f"nom_{key} : {number(kit.nominal[key])};")
    lines.append(f"voltage_map (VDD, {number(kit.nominal['voltage'])});")
    lines.append("voltage_map (VSS, 0);")
    lines.append(f"operating_conditions ({kit.operating_conditions_name}) {{")
    for key in CONDITION_KEYS:
        lines.append(f"{INDENT}{key} : {number(kit.operating_conditions[key])};")
    lines.append("}")
    lines.append(
        f"default_operating_conditions : {kit.operating_conditions_name};")

    # input edge of every table
    span = (kit.thresholds["slew_lower_threshold_pct_rise"], kit.thresholds["slew_upper_threshold_pct_rise"])
    lines += liberty_groups(driver or read_driver(), kit_slew_span(kit), kit.time_unit_s, INDENT, span)

    return lines[0] + "\n" + "".join(f"{INDENT}{line}\n" for line in lines[1:])


# The first and last slew of the kit's own grids, whatever cells a run holds
def kit_slew_span(kit: KitLiberty) -> tuple[float, float]:
    slews = [value for cell in kit.cells.values() for index_1, _ in cell.grids.values() for value in index_1]
    if not slews:
        raise ValueError(f"kit {kit.name} gives no slew index")
    return min(slews), max(slews)


# CELL FRAGMENT

def fresh_tables(cell: dict) -> dict[str, dict[str, numpy.ndarray]]:
    tables = {}
    for arc in cell["arcs"]:
        shifts = arc.get("shifts", {})
        if FRESH_SHIFT not in shifts:
            raise ValueError(
                f"{cell['cell']} arc {arc['id']}: no {FRESH_SHIFT} mV tables")
        tables[arc["id"]] = {
            table: numpy.asarray(shifts[FRESH_SHIFT][table], dtype=float)
            for table in DELAY_TABLES if table in shifts[FRESH_SHIFT]}
    return tables


def cell_fragment(cell: dict, tables: dict[str, dict[str, numpy.ndarray]],
                  kit: KitLiberty) -> str:
    name = cell["cell"]
    time_unit = kit.time_unit_s
    load_unit = kit.capacitance_unit_f
    arcs_by_pin = {pin: [] for pin in cell["outputs"]}
    for arc in cell["arcs"]:
        if arc["pin"] not in arcs_by_pin:
            raise ValueError(f"{name} arc {arc['id']}: {arc['pin']} is not an output")
        if arc["related_pin"] not in cell["inputs"]:
            raise ValueError(
                f"{name} arc {arc['id']}: {arc['related_pin']} is not an input")
        arcs_by_pin[arc["pin"]].append(arc)

    lines = [f"cell ({name}) {{", f"{INDENT}area : {number(_finite(cell['area'], name, 'area'))};"]

    # power pins
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"{INDENT}pg_pin ({pin}) {{",
                  f"{INDENT * 2}voltage_name : {pin};",
                  f"{INDENT * 2}pg_type : {kind};",
                  f"{INDENT}}}"]

    # input pins
    for pin in cell["inputs"]:
        if pin not in cell.get("capacitance", {}):
            raise ValueError(f"{name} pin {pin}: no measured capacitance")
        measured = cell["capacitance"][pin]
        rise = _finite(measured.get("rise"), name, f"{pin} rise capacitance")
        fall = _finite(measured.get("fall"), name, f"{pin} fall capacitance")
        lines += [f"{INDENT}pin ({pin}) {{",
                  f"{INDENT * 2}direction : input;",
                  f"{INDENT * 2}related_power_pin : VDD;",
                  f"{INDENT * 2}related_ground_pin : VSS;",
                  f"{INDENT * 2}capacitance : {number((rise + fall) / 2 / load_unit)};",
                  f"{INDENT * 2}rise_capacitance : {number(rise / load_unit)};",
                  f"{INDENT * 2}fall_capacitance : {number(fall / load_unit)};",
                  f"{INDENT}}}"]

    # output pins
    for pin, arcs in arcs_by_pin.items():
        if not arcs:
            raise ValueError(f"{name} output {pin}: no timing arcs")
        if pin not in cell.get("functions", {}):
            raise ValueError(f"{name} output {pin}: no function")
        # Arcs of one output normally share the last load. Where a refined
        # grid differs we take the smallest, so no arc is read past its table.
        max_load = min(float(arc["index_2"][-1]) for arc in arcs)
        lines += [f"{INDENT}pin ({pin}) {{",
                  f"{INDENT * 2}direction : output;",
                  f"{INDENT * 2}related_power_pin : VDD;",
                  f"{INDENT * 2}related_ground_pin : VSS;",
                  f'{INDENT * 2}function : "{cell["functions"][pin]}";',
                  f"{INDENT * 2}max_capacitance : {number(max_load / load_unit)};"]
        for arc in arcs:
            lines += _timing_group(name, arc, tables, time_unit, load_unit)
        lines.append(f"{INDENT}}}")

    lines.append("}")
    return "\n".join(lines) + "\n"


def _timing_group(cell_name, arc, tables, time_unit, load_unit):
    label = f"{cell_name} arc {arc['id']}"
    if arc["id"] not in tables:
        raise ValueError(f"{label}: no tables")
    slews = _index(arc["index_1"], label, "index_1", time_unit)
    loads = _index(arc["index_2"], label, "index_2", load_unit)
    pad = INDENT * 3

    lines = [f"{INDENT * 2}timing () {{",
             f'{pad}related_pin : "{arc["related_pin"]}";',
             f"{pad}timing_sense : {arc['timing_sense']};",
             f"{pad}timing_type : {arc['timing_type']};"]
    for key in ("when", "sdf_cond"):
        if arc.get(key):
            lines.append(f'{pad}{key} : "{arc[key]}";')

    for table in DELAY_TABLES:
        if table not in tables[arc["id"]]:
            raise ValueError(f"{label}: no {table} table")
        values = numpy.asarray(tables[arc["id"]][table], dtype=float)
        if values.shape != (len(slews), len(loads)):
            raise ValueError(
                f"{label} {table}: shape {values.shape} does not match "
                f"index_1 x index_2 ({len(slews)}, {len(loads)})")
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{label} {table}: NaN or infinite value")
        rows = [", ".join(number(value / time_unit) for value in row)
                for row in values]
        lines += [f"{pad}{table} ({template_name(len(slews), len(loads))}) {{",
                  f'{pad}{INDENT}index_1 ("{_joined(slews, time_unit)}");',
                  f'{pad}{INDENT}index_2 ("{_joined(loads, load_unit)}");',
                  f"{pad}{INDENT}values ( \\"]
        lines += [f'{pad}{INDENT * 2}"{row}"' + (", \\" if i < len(rows) - 1 else " \\")
                  for i, row in enumerate(rows)]
        lines += [f"{pad}{INDENT});", f"{pad}}}"]

    lines.append(f"{INDENT * 2}}}")
    return lines


# CHECKS

def _finite(value, cell_name, what) -> float:
    if value is None:
        raise ValueError(f"{cell_name}: no {what}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{cell_name}: {what} is {value}")
    return value


def _index(values, label, key, unit) -> numpy.ndarray:
    index = numpy.asarray(values, dtype=float)
    if index.ndim != 1 or index.size == 0:
        raise ValueError(f"{label}: {key} is not a list of values")
    if not numpy.all(numpy.isfinite(index)):
        raise ValueError(f"{label}: {key} has a NaN or infinite value")
    # Six digits can merge two close points, so the printed list is checked
    printed = [float(number(value / unit)) for value in index]
    if numpy.any(numpy.diff(printed) <= 0):
        raise ValueError(f"{label}: {key} does not increase as printed")
    return index


def _joined(values, unit) -> str:
    return ", ".join(number(value / unit) for value in values)
