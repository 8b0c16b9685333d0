import time

import pytest

import stave.kit
from stave import runner
from stave.characterize import EDGE_START, Timing, arc_job
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.states import Arc

SLEWS = [18.6e-12, 0.15e-9, 0.3e-9]
LOADS = [1e-15, 5e-15, 20e-15]


def bare_deck(slew: float, load: float) -> str:
    timing = Timing()
    period = timing.period(slew, load)
    step = timing.step(slew, load)
    rise = EDGE_START
    fall = rise + period
    ramp = slew / 0.6
    return f"""* nand2_2 Y_A_B1 first point, one tran
.lib cornerMOSlv.lib mos_tt
.include netlist.sp
.temp 25
.option reltol=1e-4
Vdd VDD 0 1.2
Vss VSS 0 0
Vin A 0 PWL(0 0 {rise:.9g} 0 {rise + ramp:.9g} 1.2 {fall:.9g} 1.2 {fall + ramp:.9g} 0)
V_B B 0 1.2
X1 Y A B VDD VSS sg13g2_nand2_2 dvt_XP0=0 dvt_XP1=0
Cload Y 0 {load:.9g}
.control
set num_threads=1
set filetype=binary
save v(A) v(Y) i(vin)
tran {step:.9g} {rise + 2 * period:.9g} 0 {step:.9g}
write point.raw v(A) v(Y) i(vin)
quit 0
.endc
.end
"""


@pytest.mark.benchmark
@pytest.mark.ngspice
def test_arc_point_cost(kit, cache, tmp_path, ngspice):
    text = stave.kit.subcircuit(kit, "sg13g2_nand2_2")
    netlist = shifted_netlist(text)
    corner = stave.kit.corner("tt")
    arc = Arc("Y", "A", {"B": 1}, "negative_unate")
    job = arc_job(parse_subcircuit(text), netlist, arc, corner, corner.models, SLEWS, LOADS, {})
    points = len(SLEWS) * len(LOADS)

    start = time.perf_counter()
    entries, errors = runner.run_jobs([job], kit, tmp_path / "run", workers=1, progress=False)
    deck_time = time.perf_counter() - start
    assert errors == [None]

    start = time.perf_counter()
    ngspice(kit, tmp_path / "bare", bare_deck(SLEWS[0], LOADS[0]), netlist)
    bare_time = time.perf_counter() - start
    assert (tmp_path / "bare" / "point.raw").is_file()

    start = time.perf_counter()
    again, errors = runner.run_jobs([job], kit, tmp_path / "run", workers=1, progress=False)
    cached_time = time.perf_counter() - start
    assert errors == [None] and again == entries

    print(f"\nnand2_2 Y_A_B1, {points} points in one deck: {deck_time:.3f} s, {deck_time / points:.3f} s a point")
    print(f"bare ngspice run of the first point: {bare_time:.3f} s")
    print(f"fully cached rerun: {cached_time * 1e3:.1f} ms")
