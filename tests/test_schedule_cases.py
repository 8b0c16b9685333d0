import pytest

from stave.characterize import TABLES, StepRule, measure_arc, run_arcs
from stave.raw import read_plots
from stave.sim import uniform_shifts
from stave.states import arcs
from stave.study import REPEAT_RULE
from arc_runs import VDD, arc_run, thresholds
from test_stress import dc_states

PS = 1e-12
SLEW = 2.5074e-9
LOAD = 1e-15
SHIFTS_MV = (0.0, 50.0)
WORKERS = 2

# Each edge under the rule must take at most this share of the steps of a plain run
# at the output's fine step throughout. Both cases took 4% to 7% of them.
STEP_SHARE = 1 / 4


# ONE POINT UNDER A RULE

def run_point(kit, folder, cell: str, arc, rule: StepRule, shifts_mv) -> list:
    pmos = [device.name for device in arc_run(kit, cell, arc, [SLEW], [LOAD]).cell.pmos]
    runs = [arc_run(kit, cell, arc, [SLEW], [LOAD], uniform_shifts(pmos, shift)) for shift in shifts_mv]
    entries, errors = run_arcs(runs, kit, folder, WORKERS, thresholds(kit), progress=False, rule=rule)
    assert errors == [None] * len(runs), errors
    return entries


def tables(kit, arc, entry) -> dict[str, float]:
    measured = measure_arc(entry, arc, [SLEW], [LOAD], VDD, thresholds(kit))
    return {name: float(measured["tables"][name][0, 0]) for name in TABLES}


def edge_steps(entry) -> list[int]:
    return [len(plot.time) for plot in read_plots(entry / "point_0.raw")]


# CASES

# The mux2_1's inner net Sb falls over many output transitions before X moves, so a
# window around the output alone read the delay 0.62 ps short
CASES = [
    pytest.param("sg13g2_mux2_1", "X_S_A01_A10", id="mux2_1 S to X (A0=1 A1=0)"),
    pytest.param("sg13g2_buf_8", "X_A", id="buf_8 A to X"),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, arc_id", CASES)
def test_rule_repeats_a_plain_run_at_half_the_step(kit, cache, tmp_path, cell, arc_id):
    _, states = dc_states(kit, tmp_path / "states", cell)
    [arc] = [arc for arc in arcs(states) if arc.id == arc_id]

    ruled = run_point(kit, tmp_path / "rule", cell, arc, StepRule(), SHIFTS_MV)
    halved = run_point(kit, tmp_path / "halved", cell, arc, StepRule().fixed().halved(), SHIFTS_MV)
    [plain] = run_point(kit, tmp_path / "plain", cell, arc, StepRule().fixed(), SHIFTS_MV[:1])

    ruled_values = [tables(kit, arc, entry) for entry in ruled]
    halved_values = [tables(kit, arc, entry) for entry in halved]
    misses = []
    print(f"\n{cell} {arc_id} at {SLEW * 1e9:g} ns, {LOAD * 1e15:g} fF, rule against the halved plain run")
    for name in TABLES:
        value = ruled_values[0][name] - halved_values[0][name]
        shift = (ruled_values[1][name] - ruled_values[0][name]) - (halved_values[1][name] - halved_values[0][name])
        print(f"  {name} {ruled_values[0][name] / PS:.4f} ps, value {value / PS:+.4f} ps, "
              f"shift at 50 mV {shift / PS:+.4f} ps")
        for quantity, difference in (("value", value), ("shift at 50 mV", shift)):
            if abs(difference) > REPEAT_RULE:
                misses.append(f"{name} {quantity} {difference / PS:+.4f} ps")

    plain_steps = edge_steps(plain)
    print(f"  steps of the rising and falling edge {plain_steps} on the plain run at 0 mV")
    for shift, entry in zip(SHIFTS_MV, ruled):
        steps = edge_steps(entry)
        print(f"  steps of the rising and falling edge {steps} under the rule at {shift:g} mV")
        for edge, own, fixed in zip(("rise", "fall"), steps, plain_steps):
            if own > STEP_SHARE * fixed:
                misses.append(f"{edge} edge at {shift:g} mV takes {own} steps, the plain run {fixed}")

    assert not misses, "; ".join(misses)
