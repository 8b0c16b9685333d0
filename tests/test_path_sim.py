import json
import math
import os
from pathlib import Path

import pytest

import stave.kit
from stave import path_sim
from stave.driver import read_driver
from stave.path_sim import Design, PathSimError, Stage

PROJECT = Path(__file__).resolve().parent.parent

INVERTER = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
"""


# HAND SHIFTS

def test_hand_shift_of_an_input_driven_pmos():
    # 30 mV * (0.42 * 10)^(1/6) = 30 * 4.2^(1/6) = 30 * 1.270208 = 38.106 mV
    stress = path_sim.HandStress(0.58, {"sg13g2_inv_1": {"XP0": 0.42}})
    assert stress.shifts(10, 30)["sg13g2_inv_1"]["XP0"] == pytest.approx(0.0381062, abs=1e-7)


def test_hand_stress_file_covers_the_cells_with_values_in_range():
    stress = path_sim.read_hand_stress(PROJECT / "tests" / "cases" / "adder" / "stress.toml")
    assert stress.probability == 0.58
    assert stress.stress["sg13g2_buf_8"] == {"XP0": 0.42, "XP1": 0.58}
    assert stress.stress["sg13g2_a221oi_1"]["XP2"] == pytest.approx(0.42 * (1 - 0.58 ** 2) ** 2)


@pytest.mark.parametrize("text, says", [
    ("[sg13g2_inv_1]\nXP0 = 0.42\n", "'probability'"),
    ("probability = 0.58\n[sg13g2_inv_1]\nXP0 = 1.2\n", "must lie in [0, 1]"),
    ("probability = 0.58\n[sg13g2_inv_1\n", "stress.toml"),
])
def test_garbled_hand_stress_fails(tmp_path, text, says):
    path = tmp_path / "stress.toml"
    path.write_text(text)
    with pytest.raises(PathSimError, match=says.replace("[", r"\[").replace("]", r"\]")):
        path_sim.read_hand_stress(path)


def test_missing_hand_stress_fails(tmp_path):
    with pytest.raises(PathSimError):
        path_sim.read_hand_stress(tmp_path / "none.toml")


# SUBCIRCUIT EDIT

def test_shift_source_holds_the_gate_above_its_net():
    text = path_sim.shifted_subcircuit(INVERTER, "sg13g2_inv_1", {"XP0": 0.038})
    lines = text.splitlines()
    assert "VAGE_XP0 age_XP0 A 0.038" in lines
    assert any(line.startswith("XP0 Y age_XP0 VDD VDD sg13_lv_pmos") for line in lines)
    assert any(line.startswith("XN0 Y A VSS VSS sg13_lv_nmos") for line in lines)


def test_pmos_without_a_hand_shift_fails():
    with pytest.raises(PathSimError, match="XP0 has no hand shift"):
        path_sim.shifted_subcircuit(INVERTER, "sg13g2_inv_1", {})


def test_hand_shift_of_a_pmos_the_cell_lacks_fails():
    with pytest.raises(PathSimError, match="XP7"):
        path_sim.shifted_subcircuit(INVERTER, "sg13g2_inv_1", {"XP0": 0.0, "XP7": 0.01})


def test_text_that_is_not_one_subcircuit_fails():
    with pytest.raises(PathSimError):
        path_sim.shifted_subcircuit(INVERTER.replace(".ends", ""), "sg13g2_inv_1", {"XP0": 0.0})


# MEASUREMENT

STAGES = [Stage("a", "rise"), Stage("y", "fall")]


def test_read_run_takes_the_crossings_in_ps():
    log = "STAVE stage 0 1.9e-10 0 1.2\nSTAVE stage 1 2.3e-10 1.2 0.001\n"
    assert path_sim.read_run(log, STAGES, 1.2, "run") == pytest.approx((190.0, 230.0))


@pytest.mark.parametrize("log, says", [
    ("STAVE stage 0 1.9e-10 0 1.2\n", "no measurement of path net y"),
    ("STAVE stage 0 1.9e-10 0 1.2\nSTAVE stage 1 failed 1.2 0\n", "did not cross"),
    ("STAVE stage 0 1.9e-10 0 1.2\nSTAVE stage 1 2.3e-10 1.2 \n", "did not cross or settle"),
    ("STAVE stage 0 1.9e-10 0 1.2\nSTAVE stage 1 2.3e-10 1.2 0.3\n", "not fall from rail to rail"),
    ("STAVE stage 0 1.9e-10 0 1.2\nSTAVE stage 1 1.8e-10 1.2 0\n", "out of order"),
    ("", "no measurement of path net a"),
])
def test_garbled_or_missing_measurement_fails(log, says):
    with pytest.raises(PathSimError, match=says):
        path_sim.read_run(log, STAGES, 1.2, "run")


def test_vector_must_give_every_side_input(kit):
    design = Design("two", ("a", "b"), ("y",), (("_1_", "sg13g2_nand2_2", {"A": "a", "B": "b", "Y": "y"}),))
    subcircuits = {"sg13g2_nand2_2": stave.kit.subcircuit(kit, "sg13g2_nand2_2")}
    with pytest.raises(PathSimError, match="no value for input b"):
        path_sim.path_job(design, STAGES, {}, "fresh", subcircuits, stave.kit.corner("tt"), read_driver(),
                          1e-10, 5e-15, 1e-9)


def test_only_a_net_that_one_pin_touches_is_held_open(kit):
    design = Design("fanout", ("a",), ("y",), (
        ("_1_", "sg13g2_inv_1", {"A": "a", "Y": "n1"}),
        ("_2_", "sg13g2_inv_1", {"A": "n1", "Y": "y"}),
        ("_3_", "sg13g2_nand2_2", {"A": "n1", "B": "1'b1", "Y": "dangling"}),
    ))
    assert path_sim.open_nets(design) == ["dangling"]
    subcircuits = {cell: stave.kit.subcircuit(kit, cell) for cell in ("sg13g2_inv_1", "sg13g2_nand2_2")}
    stages = [Stage("a", "rise"), Stage("n1", "fall"), Stage("y", "rise")]
    job = path_sim.path_job(design, stages, {}, "fresh", subcircuits, stave.kit.corner("tt"), read_driver(),
                            1e-10, 5e-15, 1e-9)
    assert "R_n_dangling n_dangling 0 1e+09" in job.deck.splitlines()
    assert not any(line.startswith(("R_n_n1", "R_n_y", "R_n_a ")) for line in job.deck.splitlines())


# SECOND SIMULATION
# One inverter driving the output load, run as a path deck, against the cell's own
# characterisation runs of the sample build at one grid point, fresh and with the
# one pMOS at 35 mV. The two decks share the driver edge, thresholds and load, and
# differ in their step and the way the edge is written.

@pytest.fixture(scope="module")
def inverter_record() -> dict:
    folder = Path(os.environ.get("STAVE_BUILD", PROJECT / "build"))
    path = folder / "sim" / "tt" / "sg13g2_inv_1.json"
    assert path.is_file(), f"{path} is missing; run make sample first"
    return json.loads(path.read_text())


@pytest.mark.built
@pytest.mark.ngspice
def test_path_deck_agrees_with_the_characterisation_runs(kit, cache, tmp_path, inverter_record):
    arc = inverter_record["arcs"][0]
    row, column = 2, 2
    slew, load = arc["index_1"][row], arc["index_2"][column]
    design = Design("inverter", ("a",), ("y",), (("_1_", "sg13g2_inv_1", {"A": "a", "Y": "y"}),))
    text = stave.kit.subcircuit(kit, "sg13g2_inv_1")
    corner = stave.kit.corner("tt")
    jobs, stage_lists = [], []
    for shift in (0.0, 0.035):
        subcircuits = {"sg13g2_inv_1": path_sim.shifted_subcircuit(text, "sg13g2_inv_1", {"XP0": shift})}
        for stages in ([Stage("a", "rise"), Stage("y", "fall")], [Stage("a", "fall"), Stage("y", "rise")]):
            jobs.append(path_sim.path_job(design, stages, {}, f"{shift}", subcircuits, corner, read_driver(),
                                          slew, load, 2e-9))
            stage_lists.append(stages)
    crossings = path_sim.run_paths(jobs, stage_lists, kit, tmp_path / "run", 2, corner.vdd, progress=False)
    delays = [(values[-1] - values[0]) * 1e-12 for values in crossings]
    expected = [arc["shifts"][shift][table][row][column]
                for shift in ("0", "35") for table in ("cell_fall", "cell_rise")]
    for found, wanted in zip(delays, expected):
        assert found == pytest.approx(wanted, rel=0.01)
    for edge in (0, 1):
        shift = (delays[2 + edge] - delays[edge]) * 1e12
        wanted = (expected[2 + edge] - expected[edge]) * 1e12
        assert math.isclose(shift, wanted, abs_tol=max(0.1 * abs(wanted), 0.5)), (shift, wanted)
