import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from stave import age as agemod
from stave import kit as kitmod
from stave.age import AgeError, Condition, aged_tables, age_cells, cell_shifts
from stave.characterize import TABLES
from stave.fit import fit_record, model
from stave.kit_liberty import kit_liberty_path, read_kit_liberty

PROJECT = Path(__file__).resolve().parent.parent
SLEWS = [2e-11, 1e-10, 5e-10]
LOADS = [1e-15, 1e-14, 1e-13, 4e-13]
SHIFTS_MV = (0, 5, 20, 35, 50)
VDD = 1.2


# SYNTHETIC RECORDS

def table(base_ps, shift_mv, vt0=0.4, alpha=1.3, kappa=0.1):
    slews = np.asarray(SLEWS)[:, None]
    loads = np.asarray(LOADS)[None, :]
    d0 = base_ps * 1e-12 * (1 + slews / 1e-10) * (1 + loads / 1e-14)
    return model(shift_mv * 1e-3, d0, vt0, alpha, kappa, slews + 0 * loads, VDD)


def nand_record(multi_group=False):
    arcs = []
    for number, (pin, side, group) in enumerate((("A", "B", "XP0"), ("B", "A", "XP1"))):
        shifts = {f"{shift:g}": {name: table(20 + 10 * number + 3 * k, shift).tolist()
                                 for k, name in enumerate(TABLES)} for shift in SHIFTS_MV}
        arc = {"id": f"Y_{pin}_{side}1", "pin": "Y", "related_pin": pin, "side": {side: 1},
               "when": side, "sdf_cond": f"({side} == 1'b1)", "timing_sense": "negative_unate",
               "timing_type": "combinational", "index_1": SLEWS, "index_2": LOADS,
               "active_groups": [group], "shifts": shifts, "groups": {}}
        arcs.append(arc)
    record = {
        "cell": "sg13g2_nand2_2", "corner": "tt", "vdd": VDD, "temperature": 25.0, "area": 7.2576,
        "inputs": ["A", "B"], "outputs": ["Y"], "functions": {"Y": "!(A&B)"}, "pmos": ["XP1", "XP0"],
        "stressing": {"XP0": ["00", "01"], "XP1": ["00", "10"]}, "groups": [["XP0"], ["XP1"]],
        "capacitance": {"A": {"rise": 5e-15, "fall": 5e-15}, "B": {"rise": 5e-15, "fall": 5e-15}},
        "arcs": arcs,
    }
    if multi_group:
        arc = arcs[0]
        arc["active_groups"] = ["XP0", "XP1"]
        fresh = {name: np.asarray(arc["shifts"]["0"][name]) for name in TABLES}
        # XP0 adds 0.4 ps/mV + 0.002 ps/mV^2, XP1 takes off 0.1 ps/mV - 0.001 ps/mV^2
        for group, a, b in (("XP0", 0.4e-12, 0.002e-12), ("XP1", -0.1e-12, 0.001e-12)):
            arc["groups"][group] = {f"{v:g}": {name: (fresh[name] + a * v + b * v * v).tolist() for name in TABLES}
                                    for v in (20.0, 50.0)}
    return record


def write_build(build: Path, record: dict) -> None:
    for folder, content in (("sim", record), ("fit", fit_record(record))):
        path = build / folder / "tt" / f"{record['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content))


@pytest.fixture(scope="module")
def kit():
    return kitmod.open_kit()


@pytest.fixture(scope="module")
def liberty(kit):
    return read_kit_liberty(kit_liberty_path(kit.root, "tt"))


# SHIFTS

def test_threshold_shift_by_hand():
    # XP0 is stressed whenever A = 0: delta = 1 - 0.2 = 0.8
    # dVt = 10 mV * (0.8 * 10) ** (1/6) = 10 * 8 ** (1/6) = 10 * 2 ** 0.5 = 14.142 mV
    shifts = cell_shifts(nand_record(), Condition(10, "0.2", 10))
    assert shifts["XP0"].delta == pytest.approx(0.8)
    assert shifts["XP0"].millivolts == pytest.approx(14.1421, abs=1e-4)
    assert shifts["XP1"].millivolts == pytest.approx(14.1421, abs=1e-4)


def test_per_pin_probabilities():
    shifts = cell_shifts(nand_record(), Condition(10, "A=0.3,B=0.7", 10))
    assert shifts["XP0"].delta == pytest.approx(0.7)
    assert shifts["XP1"].delta == pytest.approx(0.3)


def k_for(millivolts, delta=0.8, years=10):
    return millivolts / (delta * years) ** (1 / 6)


def test_refusal_just_past_the_grid():
    record = nand_record()
    shifts = cell_shifts(record, Condition(10, "0.2", k_for(50.001)))
    with pytest.raises(AgeError, match=r"XP\d would shift by 50\.001 mV, past the largest simulated uniform shift of 50 mV"):
        aged_tables(record, fit_record(record), shifts)


def test_acceptance_just_inside_the_grid():
    record = nand_record()
    shifts = cell_shifts(record, Condition(10, "0.2", k_for(49.999)))
    aged = aged_tables(record, fit_record(record), shifts)
    expected = table(20, 49.999)
    assert aged["Y_A_B1"]["cell_rise"] == pytest.approx(expected, rel=1e-6, abs=0)


def test_refusal_past_a_sensitivity_run():
    record = nand_record(multi_group=True)
    record["arcs"][0]["groups"]["XP1"] = {key: value for key, value in record["arcs"][0]["groups"]["XP1"].items()}
    record["arcs"][0]["groups"]["XP1"]["40"] = record["arcs"][0]["groups"]["XP1"].pop("50")
    shifts = cell_shifts(record, Condition(10, "0.2", k_for(45)))
    with pytest.raises(AgeError, match="XP1 would shift by 45.000 mV, past the largest simulated XP1 sensitivity"):
        aged_tables(record, fit_record(record), shifts)


# SUPERPOSITION

def test_group_curves_add():
    record = nand_record(multi_group=True)
    shifts = cell_shifts(record, Condition(10, "0.2", 10))
    aged = aged_tables(record, fit_record(record), shifts)
    v = 14.142135623730951
    fresh = np.asarray(record["arcs"][0]["shifts"]["0"]["cell_rise"])
    # 0.4 v + 0.002 v^2 - 0.1 v + 0.001 v^2 = 0.3 v + 0.003 v^2 = 4.2426 + 0.6 = 4.8426 ps
    assert (aged["Y_A_B1"]["cell_rise"] - fresh) * 1e12 == pytest.approx(np.full(fresh.shape, 4.8426), abs=1e-4)
    assert 0.3 * v + 0.003 * v * v == pytest.approx(4.8426, abs=1e-4)


def test_unequal_shifts_in_one_group_fail():
    record = nand_record(multi_group=True)
    record["arcs"][0]["active_groups"] = ["XP0+XP1", "XP1"]
    shifts = cell_shifts(record, Condition(10, "A=0.3,B=0.7", 10))
    with pytest.raises(AgeError, match="unequal shifts"):
        aged_tables(record, fit_record(record), shifts)


def test_missing_sensitivity_run_fails():
    record = nand_record(multi_group=True)
    del record["arcs"][0]["groups"]["XP1"]["50"]
    shifts = cell_shifts(record, Condition(10, "0.2", 10))
    with pytest.raises(AgeError, match="group XP1 needs two sensitivity runs"):
        aged_tables(record, fit_record(record), shifts)


# WRITING

def test_failed_cell_is_left_out(kit, liberty, tmp_path):
    write_build(tmp_path, nand_record())
    inverter = tmp_path / "sim" / "tt" / "sg13g2_inv_1.json"
    inverter.write_text("{ not json")
    condition = Condition(10, "0.58", 30)
    corner = kitmod.corner("tt")
    results = age_cells(kit, corner, liberty, ["sg13g2_inv_1", "sg13g2_nand2_2"], condition, tmp_path)
    errors = {result.cell: result.error for result in results}
    assert errors["sg13g2_nand2_2"] is None
    assert "sg13g2_inv_1" in errors["sg13g2_inv_1"] and "not valid JSON" in errors["sg13g2_inv_1"]
    library = tmp_path / "lib" / "stave_sg13g2_tt_1p20V_25C_10y_p058_k30" / "cells"
    assert (library / "sg13g2_nand2_2.lib").is_file()
    assert not (library / "sg13g2_inv_1.lib").exists()
    report = agemod.report(results)
    assert "left out of the aged library" in report and "sg13g2_inv_1" in report


def test_failed_cell_removes_its_older_files(kit, liberty, tmp_path):
    write_build(tmp_path, nand_record())
    condition = Condition(10, "0.58", 30)
    corner = kitmod.corner("tt")
    age_cells(kit, corner, liberty, ["sg13g2_nand2_2"], condition, tmp_path)
    fragment = tmp_path / "lib" / "stave_sg13g2_tt_1p20V_25C_10y_p058_k30" / "cells" / "sg13g2_nand2_2.lib"
    netlist = tmp_path / "netlist" / "tt_10y_p058_k30" / "sg13g2_nand2_2.sp"
    assert fragment.is_file() and netlist.is_file()
    (tmp_path / "fit" / "tt" / "sg13g2_nand2_2.json").unlink()
    results = age_cells(kit, corner, liberty, ["sg13g2_nand2_2"], condition, tmp_path)
    assert re.search(r"fit \S*/fit/tt/sg13g2_nand2_2\.json: no such file", results[0].error)
    assert not fragment.exists() and not netlist.exists()


def test_two_conditions_keep_their_own_files(kit, liberty, tmp_path):
    write_build(tmp_path, nand_record())
    corner = kitmod.corner("tt")
    first, second = Condition(10, "0.58", 30), Condition(10, "0.2", 10)
    age_cells(kit, corner, liberty, ["sg13g2_nand2_2"], first, tmp_path)
    first_netlist = tmp_path / "netlist" / "tt_10y_p058_k30" / "sg13g2_nand2_2.sp"
    first_fragment = tmp_path / "lib" / "stave_sg13g2_tt_1p20V_25C_10y_p058_k30" / "cells" / "sg13g2_nand2_2.lib"
    before = first_netlist.read_text(), first_fragment.read_text()
    age_cells(kit, corner, liberty, ["sg13g2_nand2_2"], second, tmp_path)
    second_netlist = tmp_path / "netlist" / "tt_10y_p020_k10" / "sg13g2_nand2_2.sp"
    assert (first_netlist.read_text(), first_fragment.read_text()) == before
    # 30 mV * (0.42 * 10) ** (1/6) = 38.11 mV and 10 mV * (0.8 * 10) ** (1/6) = 14.14 mV
    assert "dvt_XP0=0.0381" in before[0]
    assert "dvt_XP0=0.0141" in second_netlist.read_text()
    for sdc in ("stave_sg13g2_tt_1p20V_25C_10y_p058_k30.sdc", "stave_sg13g2_tt_1p20V_25C_10y_p020_k10.sdc"):
        assert (tmp_path / "sdc" / sdc).is_file()


def test_each_signoff_corner_reads_its_own_folders():
    config = tomllib.loads((PROJECT / "signoff" / "sample.toml").read_text())
    limits = tomllib.loads((PROJECT / "signoff" / "sample.limits.toml").read_text())
    assert {corner["name"] for corner in config["corner"]} == {corner["name"] for corner in limits["corner"]}
    for corner in config["corner"]:
        assert corner["lib"] == [f"build/lib/{corner['name']}/*.lib"]
    assert config["library"]["netlist"] == "build/netlist/{corner}/{cell}.sp"
