import argparse
import json
import sys
from pathlib import Path

from stave import age as agemod
from stave import check as checkmod
from stave import exponent
from stave import paths as pathsmod
from stave import study
from stave.characterize import TimingError
from stave.driver import DriverError
from stave import kit as kitmod
from stave.fit import FitError, fit_cells, simulated_cells
from stave.fit import report as fit_report
from stave.kit import KIT_NAME, KitError
from stave.kit_liberty import KitLibertyError, kit_liberty_path, read_kit_liberty
from stave.decks import DeckError
from stave.netlist import NetlistError
from stave.path_sim import PathSimError
from stave.pending import PendingError
from stave.runner import RunError, core_count
from stave.schedule import ScheduleError, StepRule
from stave.sensitise import FunctionError, LibraryError, SensitisationError
from stave.sensitise import NetlistError as GateNetlistError
from stave.sta import MappingError, StaError
from stave.sim import SimError, library_name, prepare, read_cells, simulate
from stave.states import StateError
from stave.stress import StressError


def _shifts(text: str) -> list[float]:
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of millivolts") from None
    if any(value < 0 for value in values) or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError("shifts must be distinct and not negative")
    if 0 not in values:
        raise argparse.ArgumentTypeError("the shifts must include 0 mV, the fresh tables")
    return values


def _unseen(text: str) -> list[float]:
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of millivolts") from None
    if any(not value > 0 for value in values) or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError("unseen shifts must be distinct and above 0 mV")
    return values


def _sets(text: str) -> list[str]:
    names = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [name for name in names if name not in checkmod.SETS]
    if not names or unknown:
        raise argparse.ArgumentTypeError(f"judged sets are {', '.join(checkmod.SETS)}, not '{text}'")
    return names


def _fraction(text: str) -> float:
    try:
        value = float(text.split("/")[0]) / float(text.split("/")[1]) if "/" in text else float(text)
    except (ValueError, ZeroDivisionError, IndexError):
        raise argparse.ArgumentTypeError(f"'{text}' is not a step fraction such as 1/200") from None
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError("the step fraction must lie between 0 and 1")
    return value


def _share(text: str) -> float:
    value = float(text)
    if not 0 < value <= 1:
        raise argparse.ArgumentTypeError("the target must lie above 0 and at most 1")
    return value


def _number(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


def _positive(text: str) -> float:
    value = _number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError("the value must be above 0")
    return value


def _not_negative(text: str) -> float:
    value = _number(text)
    if value < 0:
        raise argparse.ArgumentTypeError("the value must not be negative")
    return value


def _window(text: str) -> tuple[int, int]:
    try:
        slews, loads = (int(word) for word in text.lower().split("x"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a window such as 4x4") from None
    if slews < 1 or loads < 1:
        raise argparse.ArgumentTypeError("the window needs at least one slew and one load index")
    return slews, loads


def _count(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("the count must be at least 1")
    return value


GRID_ROUNDS = 6


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="stave", description="NBTI-aged Liberty for sg13g2_stdcell")
    commands = top.add_subparsers(dest="command", required=True)

    sim = commands.add_parser("sim", help="simulate every arc of the listed cells")
    sim.add_argument("--cells", type=Path, required=True, help="file with one cell name a line")
    sim.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
    sim.add_argument("--kit", default=KIT_NAME, help=f"process kit (default {KIT_NAME})")
    sim.add_argument("--dvt", type=_shifts, default=[0.0], help="uniform pMOS shifts in mV, e.g. 0,5,20")
    sim.add_argument("--jobs", type=_count, default=core_count(), help="parallel ngspice runs")
    sim.add_argument("--build", type=Path, default=Path("build"), help="output folder (default build)")
    sim.add_argument("--quiet", action="store_true", help="no progress bar")
    sim.add_argument("--grids", type=Path, help="folder of <cell>.toml index lists (default the project's grids/)")

    fit = commands.add_parser("fit", help="fit the alpha-power law with the input-slope term to the simulated shifts")
    fit.add_argument("--cells", type=Path, help="file with one cell name a line (default every simulated cell)")
    fit.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
    fit.add_argument("--dvt", type=_shifts, help="fit on these simulated shifts only, e.g. 0,5,20")
    fit.add_argument("--out", type=Path, help="write <corner>/<cell>.json and plots here, for a study "
                     "(default BUILD/fit)")
    fit.add_argument("--jobs", type=_count, default=core_count(), help="tables fitted side by side")
    fit.add_argument("--build", type=Path, default=Path("build"), help="output folder (default build)")
    fit.add_argument("--quiet", action="store_true", help="no progress bar")

    for name, text in (("age", "aged fragments, netlists and derate SDC for one ageing condition"),
                       ("condition", "print the aged corner and library names of a condition"),
                       ("paths", "time the adder with OpenSTA on the fresh and aged libraries and judge it against "
                                 "transistor-level ngspice")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--years", type=_positive, required=True, help="stress time in years")
        command.add_argument("--prob", required=True, help="static probability of 1, e.g. 0.58 or A=0.3,B=0.7")
        command.add_argument("--k-mv", type=_not_negative, required=True,
                             help="shift after one year of DC stress, in mV")
        command.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
        if name == "age":
            command.add_argument("--cells", type=Path, help="file with one cell name a line "
                                 "(default every simulated cell)")
            command.add_argument("--kit", default=KIT_NAME, help=f"process kit (default {KIT_NAME})")
            command.add_argument("--window", type=_window, default=agemod.WINDOW,
                                 help="derate window, first slew x load indices (default 4x4)")
            command.add_argument("--build", type=Path, default=Path("build"), help="output folder (default build)")
            command.add_argument("--plots", action="store_true",
                                 help="draw each cell's aged-minus-fresh shift of every table, in percent of the fresh "
                                      "value against load at each slew, into BUILD/plots/<aged corner>/<cell>.png "
                                      "(default no plot)")

        if name == "paths":
            command.add_argument("--kit", default=KIT_NAME, help=f"process kit (default {KIT_NAME})")
            command.add_argument("--jobs", type=_count, default=core_count(), help="parallel ngspice runs")
            command.add_argument("--build", type=Path, default=Path("build"),
                                 help="folder holding the libraries; the report goes to BUILD/paths (default build)")
            command.add_argument("--quiet", action="store_true", help="no progress bar")
            command.add_argument("--pending", type=Path, default=pathsmod.PENDING,
                                 help="pending list whose project:paths rows name the known misses of the fanout "
                                      "chain (default signoff/pending)")

    judge = commands.add_parser("check", help="judge the fit and the libraries at points the fit never saw")
    judge.add_argument("--cells", type=Path, help="file with one cell name a line (default every simulated cell)")
    judge.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
    judge.add_argument("--kit", default=KIT_NAME, help=f"process kit (default {KIT_NAME})")
    judge.add_argument("--dvt", type=_unseen, default=list(checkmod.UNSEEN_MV),
                       help="unseen uniform shifts in mV (default 1,10,15,27,42)")
    judge.add_argument("--off-grid-dvt", type=_shifts, default=list(checkmod.OFF_GRID_MV),
                       help="uniform shifts of the off-grid points in mV (default 0,10)")
    judge.add_argument("--sets", type=_sets, default=list(checkmod.SETS),
                       help="judged sets, any of unseen,off_grid,aged (default all)")
    judge.add_argument("--fit", type=Path, help="folder holding <corner>/<cell>.json fits (default BUILD/fit)")
    judge.add_argument("--out", type=Path, help="folder for reports and verdicts (default BUILD/check)")
    judge.add_argument("--jobs", type=_count, default=core_count(), help="parallel ngspice runs")
    judge.add_argument("--build", type=Path, default=Path("build"), help="output folder (default build)")
    judge.add_argument("--quiet", action="store_true", help="no progress bar")

    studies = commands.add_parser("study", help="time-step and between-point studies")
    kinds = studies.add_subparsers(dest="study", required=True)
    timestep = kinds.add_parser("timestep", help="values and shifts at the step fraction and at half of it")
    grid = kinds.add_parser("grid", help="bilinear error at the midpoints of the grid, with refinement")
    driver = kinds.add_parser("driver", help="the driver waveform from a chain of sg13g2_inv_1 at a fanout of four")
    for kind in (timestep, grid, driver):
        kind.add_argument("--cells", type=Path, required=True, help="file with one cell name a line")
        kind.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
        kind.add_argument("--kit", default=KIT_NAME, help=f"process kit (default {KIT_NAME})")
        kind.add_argument("--jobs", type=_count, default=core_count(), help="parallel ngspice runs")
        kind.add_argument("--build", type=Path, default=Path("build"), help="output folder (default build)")
        kind.add_argument("--quiet", action="store_true", help="no progress bar")
    torino = kinds.add_parser("exponent", help="fit the NBTI time exponent n to a table of frequency against years")
    torino.add_argument("table", type=Path, help="CSV of maximum frequency in MHz, year against probability")
    torino.add_argument("--plot", type=Path, help="PNG of the delay growth and the fitted curves")
    timestep.add_argument("--fraction", type=_fraction, default=StepRule().fraction,
                          help="largest step as a share of the output's 20%% to 80%% time (default the current rule)")
    timestep.add_argument("--attempts", type=_count, default=3, help="halvings of the fraction to try (default 3)")
    driver.add_argument("--tolerance", type=_positive, default=study.DRIVER_TOLERANCE,
                        help=f"first chord tolerance of the resampled shape, as a share of the swing "
                             f"(default {study.DRIVER_TOLERANCE:g})")
    driver.add_argument("--write", action="store_true", help="write decks/driver.toml")
    grid.add_argument("--rounds", type=_count, default=GRID_ROUNDS, help=f"lattice rounds at most (default {GRID_ROUNDS})")
    grid.add_argument("--no-shift-surface", action="store_true",
                      help=f"leave out the lattice at {study.SHIFT_SURFACE_MV:g} mV and refine on the fresh tables alone")
    grid.add_argument("--target", type=_share, default=study.TARGET,
                      help=f"largest midpoint error as a share of the bound (default {study.TARGET:g})")
    grid.add_argument("--write", action="store_true", help="write grids/<cell>.toml for each refined cell")
    grid.add_argument("--write-unfinished", action="store_true",
                      help="also write the grid that the last round measured for a cell still outside the target, "
                           "with its worst midpoints in the file's header; the command still exits 1")
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "sim":
            setup = prepare(arguments.kit, arguments.corner, arguments.cells, arguments.build, arguments.grids)
            written = simulate(setup, arguments.dvt, arguments.jobs, progress=not arguments.quiet)
            for path in written:
                print(f"wrote {path}")
        elif arguments.command == "fit":
            return _fit(arguments)
        elif arguments.command == "age":
            return _age(arguments)
        elif arguments.command == "check":
            return _check(arguments)
        elif arguments.command == "condition":
            condition = agemod.Condition(arguments.years, arguments.prob, arguments.k_mv)
            corner = kitmod.corner(arguments.corner)
            print(agemod.aged_corner(corner.name, condition), agemod.aged_library(corner, condition))
        elif arguments.command == "study":
            return _study(arguments)
        elif arguments.command == "paths":
            return _paths(arguments)
    except (KitError, KitLibertyError, SimError, StateError, NetlistError, DeckError, study.StudyError,
            FitError, StressError, agemod.AgeError, checkmod.CheckError, exponent.ExponentError, RunError,
            TimingError, ScheduleError, DriverError, pathsmod.PathsError, PathSimError, StaError, MappingError,
            SensitisationError, GateNetlistError, FunctionError, LibraryError, PendingError) as error:
        print(f"stave: error: {error}", file=sys.stderr)
        return 1
    return 0


def _paths(arguments) -> int:
    kit = kitmod.open_kit(arguments.kit)
    corner = kitmod.corner(arguments.corner)
    condition = agemod.Condition(arguments.years, arguments.prob, arguments.k_mv)
    summary = pathsmod.run(kit, corner, condition, arguments.build, arguments.jobs, progress=not arguments.quiet,
                           pending=arguments.pending)
    judged = summary["comparisons"] + summary["chain"]["comparisons"]
    for item in judged:
        verdict = "pass" if item["passed"] else "outside the bound"
        print(f"{item['name']}: STA {item['sta_ps']:.2f} ps, ngspice {item['spice_ps']:.2f} ps, "
              f"error {item['error_ps']:+.2f} ps against {item['bound_ps']:.2f} ps, {verdict}")
    print(f"derate SDC against the aged library's tables: {summary['derate_gap_ps']:+.2f} ps")
    print(f"worst comparison: {summary['worst']['name']}, {summary['worst']['share_of_bound']:.2f} of its bound")
    print(f"wrote {arguments.build / 'paths' / 'report.md'}")
    failed = [item["name"] for item in judged if not item["passed"] and not item.get("listed")]
    for key in summary["listed"]["known"]:
        print(f"path check: listed miss {key}")
    for name in failed:
        print(f"path check: {name} outside the bound")
    for line in summary["listed"]["stale"]:
        print(f"path check: remove the stale row at {summary['listed']['pending']} {line}")
    return 1 if failed or summary["listed"]["stale"] else 0


def _simulated_cells(arguments, kit) -> list[str]:
    if arguments.cells is not None:
        return read_cells(arguments.cells, kit)
    return simulated_cells(arguments.build, arguments.corner)


def _fit(arguments) -> int:
    cells = None
    if arguments.cells is not None:
        cells = read_cells(arguments.cells, kitmod.open_kit())
    written = fit_cells(arguments.build, arguments.corner, cells, arguments.dvt, out=arguments.out,
                        progress=not arguments.quiet, jobs=arguments.jobs)
    fits = [json.loads(path.read_text()) for path in written]
    print(fit_report(fits))
    for path in written:
        print(f"wrote {path}")
    return 0


def _age(arguments) -> int:
    kit = kitmod.open_kit(arguments.kit)
    corner = kitmod.corner(arguments.corner)
    cells = _simulated_cells(arguments, kit)
    condition = agemod.Condition(arguments.years, arguments.prob, arguments.k_mv)
    liberty = read_kit_liberty(kit_liberty_path(kit.root, corner.name))
    print(f"ageing {len(cells)} cell(s) at {corner.name} for {condition.describe()}")
    results = agemod.age_cells(kit, corner, liberty, cells, condition, arguments.build, arguments.window,
                               arguments.plots)
    print(agemod.report(results))
    library = agemod.aged_library(corner, condition)
    print(f"wrote {arguments.build / 'lib' / library}, "
          f"{arguments.build / 'netlist' / agemod.aged_corner(corner.name, condition)} and "
          f"{arguments.build / 'sdc' / (library + '.sdc')} (derates {library_name(corner)})")
    if arguments.plots and any(result.error is None for result in results):
        print(f"wrote the shift plots to {arguments.build / 'plots' / agemod.aged_corner(corner.name, condition)}")
    return 1 if any(result.error for result in results) else 0


def _check_command(arguments) -> str:
    words = ["stave", "check"]
    if arguments.cells is not None:
        words += ["--cells", str(arguments.cells)]
    if arguments.corner != "tt":
        words += ["--corner", arguments.corner]
    if arguments.dvt != list(checkmod.UNSEEN_MV):
        words += ["--dvt", ",".join(f"{value:g}" for value in arguments.dvt)]
    if arguments.off_grid_dvt != list(checkmod.OFF_GRID_MV):
        words += ["--off-grid-dvt", ",".join(f"{value:g}" for value in arguments.off_grid_dvt)]
    if arguments.sets != list(checkmod.SETS):
        words += ["--sets", ",".join(arguments.sets)]
    if arguments.fit is not None:
        words += ["--fit", str(arguments.fit)]
    return " ".join(words)


def _check(arguments) -> int:
    kit = kitmod.open_kit(arguments.kit)
    corner = kitmod.corner(arguments.corner)
    cells = _simulated_cells(arguments, kit)
    liberty = read_kit_liberty(kit_liberty_path(kit.root, corner.name))
    groups = checkmod.check(kit, corner, liberty, cells, arguments.build,
                            arguments.fit if arguments.fit is not None else arguments.build / "fit",
                            arguments.out if arguments.out is not None else arguments.build / "check",
                            arguments.sets, arguments.dvt, arguments.off_grid_dvt, arguments.jobs,
                            not arguments.quiet, _check_command(arguments))
    missed = [group.name for group in groups if not group.passed]
    if missed:
        print(f"stave check: points outside their bounds in {', '.join(missed)}")
        return 1
    print(f"stave check: every point of {', '.join(group.name for group in groups)} within its bound")
    return 0


def _study_command(arguments) -> str:
    # Folders and job counts stay out, as the command is written into committed files
    words = ["stave", "study", arguments.study, "--cells", str(arguments.cells)]
    if arguments.corner != "tt":
        words += ["--corner", arguments.corner]
    if arguments.study == "timestep" and arguments.fraction != StepRule().fraction:
        words += ["--fraction", f"1/{1 / arguments.fraction:g}"]
    if arguments.study == "driver" and arguments.tolerance != study.DRIVER_TOLERANCE:
        words += ["--tolerance", f"{arguments.tolerance:g}"]
    if arguments.study == "driver" and arguments.write:
        words.append("--write")
    if arguments.study == "grid" and arguments.target != study.TARGET:
        words += ["--target", f"{arguments.target:g}"]
    if arguments.study == "grid" and arguments.no_shift_surface:
        words.append("--no-shift-surface")
    if arguments.study == "grid" and arguments.rounds != GRID_ROUNDS:
        words += ["--rounds", str(arguments.rounds)]
    if arguments.study == "grid" and arguments.write:
        words.append("--write")
    if arguments.study == "grid" and arguments.write_unfinished:
        words.append("--write-unfinished")
    return " ".join(words)


def _study(arguments) -> int:
    if arguments.study == "exponent":
        print(exponent.report(arguments.table))
        if arguments.plot is not None:
            print(f"wrote {exponent.plot(arguments.table, arguments.plot)}")
        return 0

    setup = prepare(arguments.kit, arguments.corner, arguments.cells, arguments.build)
    progress = not arguments.quiet
    cells = study.cell_arcs(setup, arguments.jobs, progress)
    command = _study_command(arguments)
    print(f"{command}\n")

    if arguments.study == "timestep":
        fixed, tried = study.fix_step(setup, cells, arguments.fraction, arguments.attempts, arguments.jobs, progress)
        for result in tried:
            print(study.step_report(result) + "\n")
        if fixed is None:
            print(f"no step fraction down to 1/{1 / tried[-1].fraction:g} holds the rule")
            return 1
        print(f"step fraction 1/{1 / fixed:g} holds the rule")
        return 0

    if arguments.study == "driver":
        result = study.driver_study(setup, cells, arguments.tolerance, arguments.jobs, progress)
        print(study.driver_report(result))
        if result.shape is None:
            print("no resampled shape holds the rule; decks/driver.toml not written")
            return 1
        if arguments.write:
            for line in study.write_driver(result, command):
                print(line)
        return 0

    results = study.grid_study(setup, cells, arguments.rounds,
                               arguments.jobs, progress, log=lambda text: print(text, flush=True),
                               target=arguments.target,
                               shift_mv=None if arguments.no_shift_surface else study.SHIFT_SURFACE_MV)
    for result in results:
        print(study.grid_report(result) + "\n")
    missed = [result.cell for result in results if not result.done]
    if missed and not arguments.write_unfinished:
        print(f"still outside the target after {arguments.rounds} round(s): {', '.join(missed)}; no grid written")
        return 1
    if arguments.write or arguments.write_unfinished:
        for line in study.write_grids(results, command, unfinished_too=arguments.write_unfinished):
            print(line)
    if missed:
        print(f"still outside the target after {arguments.rounds} round(s): {', '.join(missed)}; "
              f"the grid of the last round is written with its worst midpoints")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
