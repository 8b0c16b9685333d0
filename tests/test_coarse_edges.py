import importlib.util
import json
from pathlib import Path

import pytest

from stave.driver import read_driver
from stave.schedule import StepRule

SCRIPT = Path(__file__).resolve().parent.parent / "studies" / "coarse_edges.py"
spec = importlib.util.spec_from_file_location("coarse_edges", SCRIPT)
coarse_edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coarse_edges)


# A one-point arc whose 0 mV transition sits at the given share of the largest
# transition that still takes a coarse step
def record(share_rise: float, share_fall: float, slew: float = 1e-9) -> dict:
    rule, driver = StepRule(), read_driver()
    largest = rule.coarse_share * driver.length(slew) / (rule.coarse_ratio * rule.fraction)
    return {"cell": "sg13g2_inv_1",
            "arcs": [{"id": "Y_A", "index_1": [slew], "index_2": [1e-15],
                      "shifts": {"0": {"rise_transition": [[share_rise * largest]],
                                       "fall_transition": [[share_fall * largest]]}}}]}


def test_edge_at_the_limit_is_coarse_and_just_past_it_is_not():
    assert coarse_edges.count_edges(record(0.999, 1.001), StepRule(), read_driver()) == (2, 1)
    assert coarse_edges.count_edges(record(1.001, 0.999), StepRule(), read_driver()) == (2, 1)


def test_hand_count_of_the_limit():
    # 4.40390779 slews of input edge, its hundredth against 40 fine steps of 1/200
    assert record(1.0, 1.0)["arcs"][0]["shifts"]["0"]["rise_transition"][0][0] == pytest.approx(
        0.01 * 4.40390779e-9 * 200 / 40, rel=1e-6)


def test_missing_table_fails():
    garbled = record(0.5, 0.5)
    del garbled["arcs"][0]["shifts"]["0"]["fall_transition"]
    with pytest.raises(coarse_edges.EdgesError, match="fall_transition"):
        coarse_edges.count_edges(garbled, StepRule(), read_driver())


@pytest.mark.parametrize("text", ["{}", "[]", "{\"arcs\": "])
def test_garbled_record_fails(tmp_path, capsys, text):
    path = tmp_path / "cell.json"
    path.write_text(text)
    assert coarse_edges.main([str(path)]) == 1
    assert "coarse_edges:" in capsys.readouterr().err
