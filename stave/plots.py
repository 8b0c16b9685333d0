from pathlib import Path

import numpy as np

from stave.characterize import TABLES
from stave.files import save_figure


def _table_figure(record: dict, values, ylabel: str, title: str, path: Path, log_load: bool = False) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    arcs = record["arcs"]
    figure, axes = plt.subplots(len(arcs), len(TABLES), figsize=(4 * len(TABLES), 3.2 * len(arcs)),
                                squeeze=False)
    for row, arc in zip(axes, arcs):
        loads = np.asarray(arc["index_2"]) * 1e15
        slews = np.asarray(arc["index_1"]) * 1e12
        for axis, table in zip(row, TABLES):
            for slew, line in zip(slews, values(arc, table)):
                axis.plot(loads, line, marker=".", label=f"{slew:.0f} ps")
            when = f" when {arc['when']}" if arc["when"] else ""
            axis.set_title(f"{arc['related_pin']} to {arc['pin']}{when}, {table}", fontsize=9)
            axis.set_xlabel("load (fF)")
            axis.set_ylabel(ylabel)
            if log_load:
                axis.set_xscale("log")
            axis.grid(alpha=0.3)
        row[0].legend(title="input slew", fontsize=7)
    figure.suptitle(title)
    figure.tight_layout()
    return save_figure(figure, path)


def plot_cell(record: dict, shift: str, path: Path) -> Path:
    def values(arc, table):
        return np.asarray(arc["shifts"][shift][table]) * 1e12

    return _table_figure(record, values, "ps", f"{record['cell']} at {record['corner']}, {shift} mV", path)


def plot_shift(record: dict, aged: dict, path: Path, condition: str) -> Path:
    def values(arc, table):
        fresh = np.asarray(arc["shifts"]["0"][table])
        return (np.asarray(aged[arc["id"]][table]) - fresh) / fresh * 100

    return _table_figure(record, values, "aged - fresh (%)", f"{record['cell']} at {record['corner']}, {condition}",
                         path, log_load=True)
