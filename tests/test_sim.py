import pytest

import stave.kit
from stave.netlist import shifted_netlist
from stave.sim import SENSITIVITY_MV, CellLogic, SimError, arc_runs, grid, kit_grid, prepare
from stave.states import arcs
from stave.stress import active_groups
from test_stress import dc_states

SHIFTS_MV = [0.0, 5.0, 20.0, 35.0, 50.0]


def plan(kit, folder, cell):
    subcircuit, states = dc_states(kit, folder, cell)
    logic = CellLogic(subcircuit, shifted_netlist(stave.kit.subcircuit(kit, cell)), states)
    return {arc.id: arc_runs(logic, active_groups(arc, states, logic.groups), SHIFTS_MV) for arc in arcs(states)}


@pytest.mark.ngspice
def test_single_group_arcs_run_the_uniform_shifts_only(kit, cache, tmp_path):
    runs = plan(kit, tmp_path, "sg13g2_nand2_2")
    assert sorted(runs) == ["Y_A_B1", "Y_B_A1"]
    for uniform in runs.values():
        assert [(group, shift) for group, shift, _ in uniform] == [(None, shift) for shift in SHIFTS_MV]
        assert all(shifts == {"XP0": shift * 1e-3, "XP1": shift * 1e-3} for _, shift, shifts in uniform)


@pytest.mark.ngspice
def test_buf_8_runs_each_group_alone(kit, cache, tmp_path):
    [runs] = plan(kit, tmp_path, "sg13g2_buf_8").values()
    alone = [(group, shift, shifts) for group, shift, shifts in runs if group is not None]
    # Input pMOS XP0 and output pMOS XP1 are both active, each alone at 20 and 50 mV
    assert [(group, shift) for group, shift, _ in alone] == [
        ("XP0", SENSITIVITY_MV[0]), ("XP0", SENSITIVITY_MV[1]), ("XP1", SENSITIVITY_MV[0]), ("XP1", SENSITIVITY_MV[1])]
    assert [shifts for _, _, shifts in alone] == [{"XP0": 0.02}, {"XP0": 0.05}, {"XP1": 0.02}, {"XP1": 0.05}]
    assert len(runs) == len(SHIFTS_MV) + 4


# GRID LISTS

def nand_setup(tmp_path, grids=None):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_nand2_2\n")
    return prepare(stave.kit.KIT_NAME, "tt", cells, tmp_path / "build", grids)


def test_grids_folder_replaces_the_kit_lists(tmp_path):
    folder = tmp_path / "grids"
    folder.mkdir()
    (folder / "sg13g2_nand2_2.toml").write_text("index_1_ns = [0.02, 2.5]\nindex_2_pf = [0.001, 0.05, 0.6]\n")
    index_1, index_2 = grid(nand_setup(tmp_path, folder), "sg13g2_nand2_2", "A", "Y")
    assert index_1 == pytest.approx([0.02e-9, 2.5e-9], rel=1e-12, abs=0)
    assert index_2 == pytest.approx([1e-15, 50e-15, 600e-15], rel=1e-12, abs=0)


def test_cell_without_a_grid_file_keeps_the_kit_lists(tmp_path):
    folder = tmp_path / "grids"
    folder.mkdir()
    setup = nand_setup(tmp_path, folder)
    kit_lists = tuple(list(values) for values in kit_grid(setup, "sg13g2_nand2_2", "A", "Y"))
    assert grid(setup, "sg13g2_nand2_2", "A", "Y") == kit_lists


@pytest.mark.parametrize("text, message", [
    ("index_1_ns = [0.02, 2.5\n", "sg13g2_nand2_2.toml"),
    ("index_1_ns = [2.5, 0.02]\n", "rise strictly"),
    ("index_2_pf = [0.001, 0.001]\n", "rise strictly"),
    ("index_2_pf = [0, 0.6]\n", "positive"),
])
def test_garbled_grid_file_fails(tmp_path, text, message):
    folder = tmp_path / "grids"
    folder.mkdir()
    (folder / "sg13g2_nand2_2.toml").write_text(text)
    with pytest.raises(SimError, match=message):
        grid(nand_setup(tmp_path, folder), "sg13g2_nand2_2", "A", "Y")


def test_missing_grids_folder_fails(tmp_path):
    with pytest.raises(SimError, match="grids folder .* does not exist"):
        nand_setup(tmp_path, tmp_path / "nowhere")
