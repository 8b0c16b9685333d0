import argparse
import os
import sys
from pathlib import Path

from stave.kit import KIT_NAME, KitError
from stave.kit_liberty import KitLibertyError
from stave.sim import SimError, prepare, simulate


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


def _jobs(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("--jobs must be at least 1")
    return value


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="stave", description="NBTI-aged Liberty for sg13g2_stdcell")
    commands = top.add_subparsers(dest="command", required=True)

    sim = commands.add_parser("sim", help="simulate every arc of the listed cells")
    sim.add_argument("--cells", type=Path, required=True, help="file with one cell name a line")
    sim.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
    sim.add_argument("--kit", default=KIT_NAME, help=f"process kit (default {KIT_NAME})")
    sim.add_argument("--dvt", type=_shifts, default=[0.0], help="uniform pMOS shifts in mV, e.g. 0,5,20")
    sim.add_argument("--jobs", type=_jobs, default=os.cpu_count() or 1, help="parallel ngspice runs")
    sim.add_argument("--build", type=Path, default=Path("build"), help="output folder (default build)")
    sim.add_argument("--quiet", action="store_true", help="no progress bar")
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "sim":
            setup = prepare(arguments.kit, arguments.corner, arguments.cells, arguments.build)
            written = simulate(setup, arguments.dvt, arguments.jobs, progress=not arguments.quiet)
            for path in written:
                print(f"wrote {path}")
    except (KitError, KitLibertyError, SimError) as error:
        print(f"stave: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
