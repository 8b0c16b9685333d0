import pytest

import stave.kit
from stave.netlist import shifted_netlist
from stave.sim import SENSITIVITY_MV, CellLogic, arc_runs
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
