from pathlib import Path

import numpy as np

from stave.characterize import TABLES


def plot_cell(record: dict, shift: str, path: Path) -> Path:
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
            values = np.asarray(arc["shifts"][shift][table]) * 1e12
            for slew, line in zip(slews, values):
                axis.plot(loads, line, marker=".", label=f"{slew:.0f} ps")
            when = f" when {arc['when']}" if arc["when"] else ""
            axis.set_title(f"{arc['related_pin']} to {arc['pin']}{when}, {table}", fontsize=9)
            axis.set_xlabel("load (fF)")
            axis.set_ylabel("ps")
            axis.grid(alpha=0.3)
        row[0].legend(title="input slew", fontsize=7)
    figure.suptitle(f"{record['cell']} at {record['corner']}, {shift} mV")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
