import argparse
import math
import sys
from pathlib import Path

import numpy as np

from stave import kit as kitmod
from stave.characterize import EDGE_START, Timing, arc_job
from stave.raw import read_raw
from stave.runner import run_jobs
from stave.sim import SimError, grid, one_cell, uniform_shifts
from stave.states import arcs

SHIFTS_MV = (0.0, 50.0)
MARGIN = 1.25
BAND_PCT = 1.0

# A window long enough for the weakest stack, so that each point's settling time is read off its own waveform
PROBE = Timing(settle_ohms=60e3, settle_floor=2e-9)


# Time from the end of the input ramp until the output last leaves its 1% band before the next edge
def settling_times(entry: Path, arc, slews, loads, vdd: float) -> list[tuple[float, float, str, float]]:
    found = []
    number = 0
    for slew in slews:
        for load in loads:
            raw = read_raw(entry / f"point_{number}.raw")
            number += 1
            time, output = raw.time, raw.vector(f"v({arc.pin.lower()})")
            period = PROBE.period(slew, load)
            for start, end in ((EDGE_START, EDGE_START + period), (EDGE_START + period, time[-1])):
                inside = (time >= start) & (time <= end)
                window, values = time[inside], output[inside]
                rail = vdd if values[-1] > vdd / 2 else 0.0
                outside = np.nonzero(np.abs(values - rail) > BAND_PCT / 100 * vdd)[0]
                last = window[outside[-1]] if outside.size else start
                if outside.size and outside[-1] == len(values) - 1:
                    raise SimError(f"{arc.id} at {slew * 1e9:g} ns, {load * 1e15:g} fF does not settle "
                                   f"within the probe's own window")
                found.append((slew, load, "rise" if rail else "fall", last - start - slew / 0.6))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="settling time and resistance each cell needs at 0 and 50 mV")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/study/settling"))
    arguments = parser.parse_args(argv)

    for cell in arguments.cells:
        try:
            setup, logic = one_cell(cell, arguments.build / cell)
        except (kitmod.KitError, SimError) as error:
            print(f"settling: error: {error}", file=sys.stderr)
            return 1
        corner = setup.corner
        cell_arcs = arcs(logic.states)
        index_1, index_2 = grid(setup, cell, cell_arcs[0].related_pin, cell_arcs[0].pin)
        slews = [index_1[0], index_1[len(index_1) // 2], index_1[-1]]
        loads = [index_2[0], index_2[len(index_2) // 2], index_2[-1]]
        pmos = [device.name for device in logic.subcircuit.pmos]

        # SIMULATION
        plan = [(arc, shift) for arc in cell_arcs for shift in SHIFTS_MV]
        jobs = [arc_job(logic.subcircuit, logic.netlist, arc, corner, corner.models, slews, loads,
                        uniform_shifts(pmos, shift), PROBE) for arc, shift in plan]
        entries, errors = run_jobs(jobs, setup.kit, arguments.build / cell / "run", arguments.jobs, progress=False)
        if any(errors):
            print("settling: error: " + "; ".join(error for error in errors if error), file=sys.stderr)
            return 1

        # NEEDED TIME AND RESISTANCE
        # The resistance comes from the loads past the first, the time from what is left at each point
        times = []
        for (arc, shift), entry in zip(plan, entries):
            times += [(arc.id, shift, *point) for point in settling_times(entry, arc, slews, loads, corner.vdd)]
        floor = Timing().settle_floor
        ohms = max((need - floor) / load for _, _, _, load, _, need in times if load > loads[0])
        ohms = max(ohms, 0.0)
        time_needed = max(need - ohms * load for _, _, _, load, _, need in times)
        worst_ohms = max(times, key=lambda row: (row[5] - floor) / row[3] if row[3] > loads[0] else -math.inf)
        worst_time = max(times, key=lambda row: row[5] - ohms * row[3])
        rule = Timing()
        needed_ps = max(time_needed, floor) * 1e12
        print(f"[{cell}]")
        print(f"needed_ps = {needed_ps:.1f}")
        print(f"needed_kohm = {ohms / 1e3:.2f}")
        # The rule stays where it covers the need and is less than five times it
        if ohms <= rule.settle_ohms < 5 * ohms and needed_ps <= rule.settle_floor * 1e12 + 0.05:
            print("# the deck rule of 200 ps and 12 kohm serves this cell")
        else:
            settle_ps = 200.0 if needed_ps <= 200.05 else math.ceil(MARGIN * needed_ps / 50) * 50
            print(f"settle_ps = {settle_ps:g}")
            print(f"settle_kohm = {math.ceil(MARGIN * ohms / 1e3):g}")
        for label, row in (("resistance", worst_ohms), ("time", worst_time)):
            arc, shift, slew, load, edge, need = row
            print(f"# {label} set by {arc} {edge} at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF, {shift:g} mV: "
                  f"{need * 1e12:.1f} ps after the ramp")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
