import re
from pathlib import Path

import numpy as np

import stave.kit
from stave import runner
from stave.characterize import (PROBE_SHIFTS, ArcRun, StepRule, Thresholds, arc_job, probe_job, probe_schedules,
                                schedules_from_probes)
from stave.schedule import REFINE
from stave.driver import Driver
from stave.kit_liberty import HEADER_FOLDER, kit_liberty_path, read_kit_liberty
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.states import Arc

NAND = "sg13g2_nand2_2"
NAND_ARC = Arc("Y", "A", {"B": 1}, "negative_unate")
VDD = 1.2
PS = 1e-12


def thresholds(kit: stave.kit.Kit) -> Thresholds:
    return Thresholds.from_kit(read_kit_liberty(kit_liberty_path(kit.root, "tt")).thresholds)


def arc_run(kit: stave.kit.Kit, cell: str, arc: Arc, index_1, index_2, shifts=None) -> ArcRun:
    text = stave.kit.subcircuit(kit, cell)
    return ArcRun(parse_subcircuit(text), shifted_netlist(text), arc, stave.kit.corner("tt"), tuple(index_1),
                  tuple(index_2), shifts or {})


def first_probe_jobs(run: ArcRun, limits: Thresholds, driver: Driver) -> list[runner.Job]:
    schedules = probe_schedules(driver, limits, run.index_1, run.index_2)
    return [probe_job(run, schedules, limits, driver, "probe", shift) for shift in PROBE_SHIFTS]


def cached_entries(kit: stave.kit.Kit, jobs: list[runner.Job]) -> list[Path]:
    entries = [runner.cached(job, kit) for job in jobs]
    assert all(entries), "a probe of this run is not in the cache"
    return entries


# The schedules that run_arcs took from its probes, rebuilt from the probes' cache entries
def real_schedules(kit: stave.kit.Kit, run: ArcRun, limits: Thresholds, driver: Driver) -> list:
    first = probe_schedules(driver, limits, run.index_1, run.index_2)
    refined = [schedules_from_probes([entry], run, limits, driver, REFINE, [first])
               for entry in cached_entries(kit, first_probe_jobs(run, limits, driver))]
    second = [probe_job(run, schedules, limits, driver, "refine", shift)
              for schedules, shift in zip(refined, PROBE_SHIFTS)]
    return schedules_from_probes(cached_entries(kit, second), run, limits, driver, StepRule())


# The deck that run_arcs ran after the probes
def real_job(kit: stave.kit.Kit, run: ArcRun, limits: Thresholds, driver: Driver) -> runner.Job:
    return arc_job(run.cell, run.netlist, run.arc, run.corner, run.corner.models, run.index_1, run.index_2,
                   run.shifts, real_schedules(kit, run, limits, driver), limits, driver)


# Per-point values of one list of a rendered arc deck, such as rise_steps
def deck_list(deck: str, name: str) -> list[float]:
    found = re.findall(rf"^compose {name} values (.*) 0$", deck, re.MULTILINE)
    assert len(found) == 1, f"the deck has no single list {name}"
    return [float(value) for value in found[0].split()]


# SYNTHETIC RAW FILES

# Binary ngspice plots, one after the other as the arc deck appends them
def write_plots(path, plots) -> None:
    blob = b""
    for vectors in plots:
        names = list(vectors)
        header = ["Title: synthetic point", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
        header += [f"\t{number}\t{name}\t{_kind(name)}" for number, name in enumerate(names)]
        header.append("Binary:")
        data = np.column_stack([vectors[name] for name in names]).astype("<f8")
        blob += ("\n".join(header) + "\n").encode() + data.tobytes()
    path.write_bytes(blob)


def _kind(name: str) -> str:
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") else "voltage"


# A synthetic point in ps: the input edge runs from 0 to 100 ps, and the output
# edge that it causes runs from 50 ps to `output_end` ps, straight between rails
def synthetic_plot(input_rises: bool, output_rises: bool, output_end: float, end: float) -> dict:
    time = np.linspace(0, end, int(end) + 1)
    ramp = np.clip(time / 100, 0, 1)
    output = np.clip((time - 50) / (output_end - 50), 0, 1)
    return {"time": time * PS,
            "v(a)": VDD * (ramp if input_rises else 1 - ramp),
            "v(y)": VDD * (output if output_rises else 1 - output),
            "i(vin)": np.full(time.shape, -1e-6 if input_rises else 1e-6)}


# The kit header entry is not a deck's, and the first reader of the kit in a process writes it
def deck_files(cache: Path) -> list[Path]:
    return [path for path in cache.rglob("*") if (path.is_file() or path.name.startswith("."))
            and path.relative_to(cache).parts[0] != HEADER_FOLDER]
