import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from stave.kit_liberty import (KitLibertyError, kit_liberty_path,
                               read_kit_liberty)
from stave.liberty import cell_fragment, fresh_tables, library_header
from stave.merge import MergeError, main, merge
from stave.sta import run_yosys

REPOSITORY = Path(__file__).resolve().parents[1]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LIBRARY = "stave_test_tt"

# smaller grid, second template
INV_SLEWS = [2e-11, 3e-10, 2.5e-9]
INV_LOADS = [1e-15, 2e-14, 8e-14, 2e-13]


# FIXTURES

@pytest.fixture(scope="module")
def pdk_root():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"])


@pytest.fixture(scope="module")
def kit(pdk_root):
    return read_kit_liberty(kit_liberty_path(pdk_root, "tt"))


def synthetic_tables(arc_number, rows, columns):
    # Each entry is 1 + 1000 arc + 100 table + 10 row + column ps, so no two are equal
    grid = numpy.add.outer(10 * numpy.arange(rows), numpy.arange(columns))
    return {table: (1 + 1000 * arc_number + 100 * number + grid) * 1e-12
            for number, table in enumerate(TABLES)}


def inv_record():
    return {
        "cell": "sg13g2_inv_1", "corner": "tt", "vdd": 1.2, "temperature": 25.0,
        "area": 5.4432,
        "inputs": ["A"], "outputs": ["Y"],
        "functions": {"Y": "!A"},
        "capacitance": {"A": {"rise": 3.1e-15, "fall": 2.9e-15}},
        "arcs": [
            {"id": "Y_A", "pin": "Y", "related_pin": "A", "side": {},
             "timing_sense": "negative_unate", "timing_type": "combinational",
             "index_1": INV_SLEWS, "index_2": INV_LOADS,
             "shifts": {"0": synthetic_tables(0, 3, 4)}},
        ],
    }


def nand_record(kit):
    slews, loads = kit.cells["sg13g2_nand2_2"].grids[("A", "Y")]
    arcs = []
    for number, (pin, side) in enumerate((("A", "B"), ("B", "A"))):
        arcs.append({
            "id": f"Y_{pin}_{side}1", "pin": "Y", "related_pin": pin,
            "side": {side: 1}, "when": side, "sdf_cond": f"{side} == 1'b1",
            "timing_sense": "negative_unate", "timing_type": "combinational",
            "index_1": list(slews), "index_2": list(loads),
            "shifts": {"0": synthetic_tables(number, len(slews), len(loads))}})
    return {
        "cell": "sg13g2_nand2_2", "corner": "tt", "vdd": 1.2, "temperature": 25.0,
        "area": 10.8864,
        "inputs": ["A", "B"], "outputs": ["Y"],
        "functions": {"Y": "!(A&B)"},
        "capacitance": {"A": {"rise": 5.7e-15, "fall": 5.5e-15},
                        "B": {"rise": 1.23456789e-15, "fall": 6.1e-15}},
        "arcs": arcs,
    }


@pytest.fixture(scope="module")
def merged(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    header = folder / "header.lib"
    header.write_text(library_header(kit, LIBRARY))
    fragments = []
    for record in (inv_record(), nand_record(kit)):
        path = folder / f"{record['cell']}.lib"
        path.write_text(cell_fragment(record, fresh_tables(record), kit))
        fragments.append(path)
    out = folder / f"{LIBRARY}.lib"
    command = [sys.executable, "-m", "stave.merge", "--header", str(header),
               "--out", str(out)] + [str(path) for path in fragments]
    run = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH"
    return path


def timing_tables(library, cell, related_pin):
    pin = library.get_groups("cell", cell)[0].get_groups("pin", "Y")[0]
    groups = [group for group in pin.get_groups("timing")
              if str(group["related_pin"]).strip('"') == related_pin]
    assert len(groups) == 1
    return {table: groups[0].get_groups(table)[0] for table in TABLES}


# READING THE KIT

def test_kit_units_and_thresholds(kit):
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert kit.time_unit_s == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert kit.capacitance_unit_f == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert kit.voltage_unit_v == pytest.approx(1.0)
    for edge in ("rise", "fall"):
        assert kit.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert kit.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert kit.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20
        assert kit.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80
    assert kit.thresholds["slew_derate_from_library"] == 1
    assert kit.nominal == {"process": 1.0, "temperature": 25.0, "voltage": 1.2}
    assert kit.operating_conditions == kit.nominal
    assert kit.operating_conditions_name == kit.name


def test_kit_nand2_grid(kit):
    cell = kit.cells["sg13g2_nand2_2"]
    assert cell.pins == {"A": "input", "B": "input", "Y": "output"}
    assert "Y" in cell.functions
    slews, loads = cell.grids[("A", "Y")]
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(1.86e-11, rel=1e-9, abs=0)
    assert slews[-1] == pytest.approx(2.5074e-9, rel=1e-9, abs=0)
    # cell's own last load
    assert loads[-1] == pytest.approx(6e-13, rel=1e-9, abs=0)
    assert cell.grids[("B", "Y")] == cell.grids[("A", "Y")]


def test_kit_slow_and_fast_corners(pdk_root):
    slow = read_kit_liberty(kit_liberty_path(pdk_root, "ss"))
    fast = read_kit_liberty(kit_liberty_path(pdk_root, "ff"))
    assert slow.nominal == {"process": 1.0, "temperature": 125.0, "voltage": 1.08}
    assert fast.nominal == {"process": 1.0, "temperature": -40.0, "voltage": 1.32}


def test_kit_wrong_corner(pdk_root):
    with pytest.raises(KitLibertyError, match="nokit"):
        kit_liberty_path(pdk_root, "nokit")


def test_kit_missing_file(tmp_path):
    path = kit_liberty_path(tmp_path, "tt")
    with pytest.raises(KitLibertyError, match="no such"):
        read_kit_liberty(path)


def test_kit_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  time_unit : \"1ns\";\n  cell (x) {\n")
    with pytest.raises(KitLibertyError, match="garbled.lib"):
        read_kit_liberty(path)


SMALL_KIT = """library (small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  capacitive_load_unit (1,ff);
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 15;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 85;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 30;
  nom_voltage : 1100;
  operating_conditions (small_op) {
    process : 1;
    temperature : 30;
    voltage : 1100;
  }
  default_operating_conditions : small_op;
  lu_table_template (t2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (inv) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t2x3) {
          index_1 ("10, 200");
          index_2 ("0.5, 4, 30");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (t2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""


def test_kit_units_are_read_not_assumed(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_KIT)
    small = read_kit_liberty(path)
    assert small.time_unit_s == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert small.capacitance_unit_f == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert small.voltage_unit_v == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert small.thresholds["input_threshold_pct_rise"] == 40
    assert small.thresholds["slew_upper_threshold_pct_fall"] == 85
    assert small.units["capacitive_load_unit"] == "1,ff"
    # rise and fall grids differ
    assert small.cells["inv"].mixed_grids == {("A", "Y")}
    assert ("A", "Y") not in small.cells["inv"].grids


def test_kit_inline_grid_in_small_units(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_KIT.replace(
        "cell_fall (t2x3) {",
        'cell_fall (t2x3) {\n index_1 ("10, 200");\n index_2 ("0.5, 4, 30");'))
    slews, loads = read_kit_liberty(path).cells["inv"].grids[("A", "Y")]
    assert slews == pytest.approx((1e-11, 2e-10), rel=1e-12, abs=0)
    assert loads == pytest.approx((5e-16, 4e-15, 3e-14), rel=1e-12, abs=0)


@pytest.mark.parametrize("attribute", [
    "time_unit", "capacitive_load_unit", "voltage_unit",
    "slew_lower_threshold_pct_fall", "nom_voltage"])
def test_kit_missing_header_attribute(tmp_path, attribute):
    text = "\n".join(line for line in SMALL_KIT.splitlines()
                     if not line.strip().startswith(attribute))
    path = tmp_path / "small.lib"
    path.write_text(text)
    with pytest.raises(KitLibertyError, match=attribute):
        read_kit_liberty(path)


# WRITTEN LIBRARY

def test_header_content(kit):
    header = library_header(kit, LIBRARY)
    assert header.startswith(f"library ({LIBRARY}) {{\n")
    assert header.count("{") == header.count("}") + 1
    assert "voltage_map (VDD, 1.2);" in header
    assert "voltage_map (VSS, 0);" in header
    assert "capacitive_load_unit (1,pf);" in header
    assert 'time_unit : "1ns";' in header
    assert f"operating_conditions ({kit.operating_conditions_name})" in header
    assert f"default_operating_conditions : {kit.operating_conditions_name};" in header
    # the driver waveform's template is the header's only one
    assert header.count("lu_table_template") == 1
    assert "lu_table_template (driver_waveform_template) {" in header
    assert header.count("normalized_driver_waveform (driver_waveform_template) {") == 1
    for word in ("wire_load", "comment", "date", "revision"):
        assert word not in header


def test_tables_read_back(kit, merged):
    library = parse_liberty(merged.read_text())
    records = {"sg13g2_inv_1": inv_record(), "sg13g2_nand2_2": nand_record(kit)}
    for name, record in records.items():
        for arc in record["arcs"]:
            groups = timing_tables(library, name, arc["related_pin"])
            for table in TABLES:
                expected = arc["shifts"]["0"][table] / 1e-9
                assert groups[table].get_array("values") == pytest.approx(expected, rel=1e-6)
                assert groups[table].get_array("index_1").ravel() == pytest.approx(
                    numpy.array(arc["index_1"]) / 1e-9, rel=1e-6)
                assert groups[table].get_array("index_2").ravel() == pytest.approx(
                    numpy.array(arc["index_2"]) / 1e-12, rel=1e-6)

    # By hand, arc 1 (B) cell_fall at row 1 and column 2 is 1 + 1000 + 200 + 10 + 2 = 1213 ps
    fall = timing_tables(library, "sg13g2_nand2_2", "B")["cell_fall"]
    rise = timing_tables(library, "sg13g2_nand2_2", "B")["cell_rise"]
    assert fall.get_array("values")[1][2] == pytest.approx(1.213, rel=1e-9)
    assert rise.get_array("values")[1][2] == pytest.approx(1.013, rel=1e-9)


def test_capacitance_read_back(merged):
    library = parse_liberty(merged.read_text())
    cell = library.get_groups("cell", "sg13g2_nand2_2")[0]
    pin_a = cell.get_groups("pin", "A")[0]
    pin_b = cell.get_groups("pin", "B")[0]
    assert pin_a["rise_capacitance"] == pytest.approx(0.0057, rel=1e-9)
    assert pin_a["fall_capacitance"] == pytest.approx(0.0055, rel=1e-9)
    assert pin_a["capacitance"] == pytest.approx(0.0056, rel=1e-9)
    # six significant digits
    assert pin_b["rise_capacitance"] == pytest.approx(0.00123457, rel=1e-9)
    assert cell.get_groups("pin", "Y")[0]["max_capacitance"] == pytest.approx(0.6)
    inv = library.get_groups("cell", "sg13g2_inv_1")[0]
    assert inv.get_groups("pin", "Y")[0]["max_capacitance"] == pytest.approx(0.2)


def test_merged_templates(merged):
    library = parse_liberty(merged.read_text())
    names = sorted(group.args[0] for group in library.get_groups("lu_table_template"))
    assert names == ["delay_template_3x4", "delay_template_7x7", "driver_waveform_template"]
    assert not library.get_groups("wire_load")
    text = merged.read_text()
    inverter = text[text.index("cell (sg13g2_inv_1)"):text.index("cell (sg13g2_nand2_2)")]
    assert "when" not in inverter and "sdf_cond" not in inverter


def test_single_input_cell_with_empty_when(kit):
    record = inv_record()
    record["arcs"][0].update(when="", sdf_cond="")
    text = cell_fragment(record, fresh_tables(record), kit)
    assert "when" not in text and "sdf_cond" not in text


# OTHER READERS

# OpenSTA runs the script and must print no warning or error
def opensta(folder, text: str) -> str:
    script = folder / "read.tcl"
    script.write_text(text)
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines()
                if "warning" in line.lower() or "error" in line.lower()], output
    return output


def test_opensta_reads_library(merged, tmp_path):
    output = opensta(tmp_path, f"read_liberty {merged}\n"
                               f"report_lib_cell {LIBRARY}/sg13g2_nand2_2\n"
                               f"puts \"cells [llength [get_lib_cells {LIBRARY}/*]]\"\n"
                               "puts done\n")
    assert "cells 2" in output
    assert "when B" in output and "when A" in output
    assert output.rstrip().endswith("done")


def test_opensta_delay_at_grid_point(merged, kit, tmp_path):
    slews, loads = kit.cells["sg13g2_nand2_2"].grids[("A", "Y")]
    netlist = tmp_path / "top.v"
    netlist.write_text(
        "module top (a, b, y);\n  input a, b;\n  output y;\n"
        "  sg13g2_nand2_2 u0 (.A(a), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(
        f"read_liberty {merged}\nread_verilog {netlist}\nlink_design top\n"
        f"set_input_transition {slews[1] / 1e-9:.6g} [get_ports a]\n"
        f"set_load {loads[2] / 1e-12:.6g} [get_ports y]\n"
        "report_dcalc -from u0/A -to u0/Y -digits 6\n")
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    # Arc 0 at row 1 and column 2 has cell_fall 213 ps and cell_rise 13 ps
    sections = output.split("A v -> Y ^")
    assert len(sections) == 2 and "A ^ -> Y v" in sections[0], output
    fall = re.findall(r"^Delay = ([0-9.eE+-]+)", sections[0], re.MULTILINE)
    rise = re.findall(r"^Delay = ([0-9.eE+-]+)", sections[1], re.MULTILINE)
    assert [float(value) for value in fall] == [pytest.approx(0.213)]
    assert [float(value) for value in rise] == [pytest.approx(0.013)]


def test_yosys_reads_library(merged):
    run = run_yosys(["-p", f"read_liberty -lib {merged}"], merged.parent)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "ERROR" not in output and "warning" not in output.lower(), output
    assert "Imported 2 cell types" in output


# The header's driver waveform read alone, in a library of one cell
@pytest.fixture(scope="module")
def one_cell(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_cell")
    header = folder / "header.lib"
    header.write_text(library_header(kit, LIBRARY))
    record = inv_record()
    fragment = folder / "sg13g2_inv_1.lib"
    fragment.write_text(cell_fragment(record, fresh_tables(record), kit))
    out = folder / f"{LIBRARY}.lib"
    merge(header, [fragment], out)
    assert "normalized_driver_waveform (driver_waveform_template)" in out.read_text()
    return out


def test_opensta_reads_the_driver_waveform_quietly(one_cell, tmp_path):
    output = opensta(tmp_path, f"read_liberty {one_cell}\n"
                               f"report_lib_cell {LIBRARY}/sg13g2_inv_1\n"
                               "puts done\n")
    assert "sg13g2_inv_1" in output
    assert output.rstrip().endswith("done")


def test_yosys_reads_the_driver_waveform_quietly(one_cell):
    run = run_yosys(["-p", f"read_liberty -lib {one_cell}"], one_cell.parent)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "error" not in output.lower() and "warning" not in output.lower(), output
    assert "Imported 1 cell types" in output


# FRAGMENT ERRORS

def broken(kit, change):
    record = nand_record(kit)
    tables = fresh_tables(record)
    change(record, tables)
    return record, tables


@pytest.mark.parametrize("change, message", [
    (lambda record, tables: tables["Y_A_B1"].update(
        cell_fall=tables["Y_A_B1"]["cell_fall"][:, :-1]), "shape"),
    (lambda record, tables: tables["Y_A_B1"].update(
        cell_rise=tables["Y_A_B1"]["cell_rise"].T[:-1]), "shape"),
    (lambda record, tables: tables["Y_B_A1"]["rise_transition"].__setitem__(
        (6, 6), numpy.nan), "NaN"),
    (lambda record, tables: tables["Y_B_A1"]["fall_transition"].__setitem__(
        (0, 0), numpy.inf), "infinite"),
    (lambda record, tables: tables["Y_A_B1"].pop("fall_transition"), "no fall_transition"),
    (lambda record, tables: tables.pop("Y_B_A1"), "no tables"),
    (lambda record, tables: record["arcs"][0]["index_2"].reverse(), "increase"),
    (lambda record, tables: record["capacitance"].pop("B"), "capacitance"),
    (lambda record, tables: record["capacitance"]["A"].__setitem__(
        "fall", float("nan")), "fall capacitance"),
])
def test_fragment_refuses(kit, change, message):
    record, tables = broken(kit, change)
    with pytest.raises(ValueError, match=message):
        cell_fragment(record, tables, kit)


def test_fragment_refuses_merged_printed_index(kit):
    record = inv_record()
    record["arcs"][0]["index_2"] = [1e-15, 2.0000001e-14, 2.0000002e-14, 2e-13]
    with pytest.raises(ValueError, match="increase"):
        cell_fragment(record, fresh_tables(record), kit)


def test_fresh_tables_need_zero_shift():
    record = inv_record()
    record["arcs"][0]["shifts"] = {"5": record["arcs"][0]["shifts"]["0"]}
    with pytest.raises(ValueError, match="no 0 mV"):
        fresh_tables(record)


@pytest.mark.parametrize("first, second", [(6e-13, 5e-13), (5e-13, 6e-13)])
def test_max_capacitance_takes_smallest_last_load(kit, first, second):
    record = nand_record(kit)
    record["arcs"][0]["index_2"][-1] = first
    record["arcs"][1]["index_2"][-1] = second
    text = cell_fragment(record, fresh_tables(record), kit)
    assert "max_capacitance : 0.5;" in text


# MERGE ERRORS

@pytest.fixture
def parts(kit, tmp_path):
    header = tmp_path / "header.lib"
    header.write_text(library_header(kit, LIBRARY))
    record = inv_record()
    fragment = tmp_path / "inv.lib"
    fragment.write_text(cell_fragment(record, fresh_tables(record), kit))
    return header, fragment, tmp_path / "out.lib"


def test_merge_missing_fragment(parts):
    header, fragment, out = parts
    with pytest.raises(MergeError, match="missing fragment .*absent.lib"):
        merge(header, [fragment, fragment.with_name("absent.lib")], out)
    assert not out.exists()


def merge_command(header, out, fragments, present):
    command = [sys.executable, "-m", "stave.merge", "--header", str(header), "--out", str(out)]
    return subprocess.run(command + (["--present"] if present else []) + [str(path) for path in fragments],
                          cwd=REPOSITORY, capture_output=True, text=True)


def test_merge_present_leaves_out_a_missing_cell(parts):
    header, fragment, out = parts
    run = merge_command(header, out, [fragment.with_name("sg13g2_nand2_2.lib"), fragment], present=True)
    assert run.returncode == 0, run.stderr
    assert "sg13g2_nand2_2 left out of out.lib" in run.stderr
    assert "cell (sg13g2_inv_1)" in out.read_text()
    assert "sg13g2_nand2_2" not in out.read_text()


def test_merge_present_with_no_fragment_fails(parts):
    header, fragment, out = parts
    out.write_text("library (stale) {\n}\n")
    run = merge_command(header, out, [fragment.with_name("absent.lib")], present=True)
    assert run.returncode == 2 and "no cell fragments" in run.stderr
    assert not out.exists()


def test_merge_without_present_refuses_a_missing_cell(parts):
    header, fragment, out = parts
    run = merge_command(header, out, [fragment.with_name("absent.lib"), fragment], present=False)
    assert run.returncode == 2 and "missing fragment" in run.stderr


def test_merge_empty_fragment(parts):
    header, fragment, out = parts
    empty = fragment.with_name("empty.lib")
    empty.write_text("\n")
    with pytest.raises(MergeError, match="empty fragment"):
        merge(header, [fragment, empty], out)
    assert not out.exists()


def test_merge_duplicate_cell(parts):
    header, fragment, out = parts
    copy_path = fragment.with_name("again.lib")
    copy_path.write_text(fragment.read_text())
    with pytest.raises(MergeError, match="sg13g2_inv_1 appears in two fragments"):
        merge(header, [fragment, copy_path], out)
    assert not out.exists()


def test_merge_not_a_cell(parts):
    header, fragment, out = parts
    other = fragment.with_name("other.lib")
    other.write_text("pin (A) {\n}\n")
    with pytest.raises(MergeError, match="does not start with 'cell \\('"):
        merge(header, [other], out)
    assert not out.exists()


def test_merge_truncated_fragment(parts):
    header, fragment, out = parts
    text = fragment.read_text()
    fragment.write_text(text[:len(text) // 2])
    with pytest.raises(MergeError, match="unbalanced"):
        merge(header, [fragment], out)
    assert not out.exists()


def test_merge_removes_stale_library(parts):
    header, fragment, out = parts
    merge(header, [fragment], out)
    assert out.read_text().rstrip().endswith("}")
    fragment.write_text("")
    with pytest.raises(MergeError):
        merge(header, [fragment], out)
    assert not out.exists()
    assert not list(out.parent.glob(".out.lib.*"))


def test_merge_command_line_error(parts, capsys):
    header, fragment, out = parts
    status = main(["--header", str(header), "--out", str(out),
                   str(fragment), str(fragment.with_name("absent.lib"))])
    assert status == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert "absent.lib" in error
    assert not out.exists()


def test_merge_keeps_fragment_order(parts, kit):
    header, fragment, out = parts
    record = nand_record(kit)
    nand = fragment.with_name("nand.lib")
    nand.write_text(cell_fragment(record, fresh_tables(record), kit))
    merge(header, [nand, fragment], out)
    text = out.read_text()
    assert text.index("cell (sg13g2_nand2_2)") < text.index("cell (sg13g2_inv_1)")
