import numpy as np
import pytest

from stave.characterize import TABLES
from stave.plots import plot_cell


def test_plot_is_written_for_each_arc_and_table(tmp_path):
    table = (np.arange(6).reshape(2, 3) + 1) * 1e-11
    arc = {
        "related_pin": "A", "pin": "Y", "when": "B",
        "index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14, 1e-13],
        "shifts": {"0": {name: table.tolist() for name in TABLES}},
    }
    record = {"cell": "sg13g2_nand2_2", "corner": "tt", "arcs": [arc, dict(arc, related_pin="B", when="A")]}
    path = plot_cell(record, "0", tmp_path / "plots" / "cell.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_shift_is_refused(tmp_path):
    record = {"cell": "sg13g2_inv_1", "corner": "tt", "arcs": [{
        "related_pin": "A", "pin": "Y", "when": "", "index_1": [1e-11], "index_2": [1e-15], "shifts": {}}]}
    with pytest.raises(KeyError):
        plot_cell(record, "0", tmp_path / "cell.png")
    assert not (tmp_path / "cell.png").exists()
