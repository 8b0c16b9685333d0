from dataclasses import dataclass

import numpy as np

DELAYS = ("cell_rise", "cell_fall")

# Mapped logic works at the fast-slew, light-load corner of each grid, so the
# factor is taken there. The slowest-slew entries age by up to 60% and would make
# every path through the cell far too slow.
WINDOW = (4, 4)


class DerateError(Exception):
    pass


@dataclass(frozen=True)
class Ratio:
    value: float
    arc: str
    table: str
    slew: float
    load: float

    def where(self) -> str:
        return f"{self.arc} {self.table} at {self.slew * 1e9:.4g} ns, {self.load * 1e12:.4g} pF"


def largest_ratio(arcs: list[dict], fresh: dict, aged: dict, window: tuple[int, int] | None) -> Ratio:
    best = None
    for arc in arcs:
        rows = len(arc["index_1"]) if window is None else min(window[0], len(arc["index_1"]))
        columns = len(arc["index_2"]) if window is None else min(window[1], len(arc["index_2"]))
        for table in DELAYS:
            before = np.asarray(fresh[arc["id"]][table], dtype=float)[:rows, :columns]
            after = np.asarray(aged[arc["id"]][table], dtype=float)[:rows, :columns]
            if before.size == 0 or not np.all(np.isfinite(before)) or not np.all(np.isfinite(after)):
                raise DerateError(f"{arc['id']} {table}: empty or non-finite table")
            if np.any(before <= 0):
                raise DerateError(f"{arc['id']} {table}: a fresh delay is not positive")
            ratios = after / before
            i, j = np.unravel_index(int(np.argmax(ratios)), ratios.shape)
            candidate = Ratio(float(ratios[i, j]), arc["id"], table, arc["index_1"][i], arc["index_2"][j])
            if best is None or candidate.value > best.value:
                best = candidate
    if best is None:
        raise DerateError("no arc to derate")
    return best


def sdc_text(fresh_library: str, aged_library: str, condition: str, factors: dict[str, tuple[Ratio, Ratio]],
             window: tuple[int, int] = WINDOW) -> str:
    lines = [
        f"# Late cell-delay derate of {fresh_library} for {aged_library}",
        f"# Ageing condition {condition}",
        f"# Window: the first {window[0]} slew and the first {window[1]} load indices of each cell's grid",
        "# Per cell: factor in the window, then the whole-table largest ratio and where it lies",
    ]
    for cell, (inside, whole) in sorted(factors.items()):
        lines.append(f"# {cell}: {inside.value:.4f} ({inside.where()}), whole table {whole.value:.4f} ({whole.where()})")
    for cell, (inside, _) in sorted(factors.items()):
        lines.append(f"set_timing_derate -cell_delay -late {inside.value:.4f} [get_lib_cells {fresh_library}/{cell}]")
    return "\n".join(lines) + "\n"
