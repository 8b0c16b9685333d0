import argparse
import json
import sys
from pathlib import Path

from stave.driver import read_driver
from stave.schedule import StepRule

TRANSITIONS = ("rise_transition", "fall_transition")


class EdgesError(Exception):
    pass


# The step rule's own test of each edge, on the measured 0 mV transition of the
# sim record in place of the probe's, which the record does not keep
def count_edges(record: dict, rule: StepRule, driver) -> tuple[int, int]:
    edges = coarse = 0
    if not isinstance(record.get("arcs"), list):
        raise EdgesError(f"{record.get('cell', '?')}: no list of arcs")
    for arc in record["arcs"]:
        try:
            tables = arc["shifts"]["0"]
            for name in TRANSITIONS:
                for i, slew in enumerate(arc["index_1"]):
                    for j, _ in enumerate(arc["index_2"]):
                        edges += 1
                        coarse += rule.windowed(tables[name][i][j], driver.length(slew))
        except (KeyError, IndexError, TypeError) as error:
            raise EdgesError(f"{record.get('cell', '?')} arc {arc.get('id', '?')}: no 0 mV {error} table") from error
    return edges, coarse


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Count the edges of each sim record that the step rule gives "
                                                 "a coarse step, by its test on the 0 mV output transition")
    parser.add_argument("records", nargs="+", type=Path, metavar="RECORD", help="build/sim/<corner>/<cell>.json")
    arguments = parser.parse_args(argv)

    rule, driver = StepRule(), read_driver()
    total_edges = total_coarse = 0
    print("| Cell | Edges | With a coarse step |\n|---|---|---|")
    try:
        for path in arguments.records:
            record = json.loads(path.read_text())
            if not isinstance(record, dict):
                raise EdgesError(f"{path}: not a sim record")
            edges, coarse = count_edges(record, rule, driver)
            if not edges:
                raise EdgesError(f"{path}: no transition table")
            print(f"| {record['cell']} | {edges} | {coarse} ({100 * coarse / edges:.0f}%) |")
            total_edges, total_coarse = total_edges + edges, total_coarse + coarse
    except (OSError, ValueError, KeyError, EdgesError) as error:
        print(f"coarse_edges: {path}: {error}", file=sys.stderr)
        return 1
    print(f"| all | {total_edges} | {total_coarse} ({100 * total_coarse / total_edges:.0f}%) |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
