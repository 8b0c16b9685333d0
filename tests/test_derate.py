import numpy as np
import pytest

from stave.derate import DerateError, largest_ratio, sdc_text

SLEWS = [1e-11, 2e-11, 4e-11, 8e-11, 1.6e-10, 3.2e-10]
LOADS = [1e-15, 2e-15, 4e-15, 8e-15, 1.6e-14]


def arc(name):
    return {"id": name, "index_1": SLEWS, "index_2": LOADS}


def tables(rise_ratio=None, fall_ratio=None):
    fresh = np.full((len(SLEWS), len(LOADS)), 100e-12)
    aged_rise = fresh * 1.02
    aged_fall = fresh * 0.99
    for ratio, aged in ((rise_ratio, aged_rise), (fall_ratio, aged_fall)):
        if ratio:
            (i, j), value = ratio
            aged[i, j] = fresh[i, j] * value
    return ({"cell_rise": fresh, "cell_fall": fresh},
            {"cell_rise": aged_rise, "cell_fall": aged_fall})


# WINDOW AND ORDER

@pytest.mark.parametrize("first, second", [(1.05, 1.07), (1.07, 1.05)])
def test_largest_ratio_either_order(first, second):
    fresh_a, aged_a = tables(rise_ratio=((1, 2), first))
    fresh_b, aged_b = tables(fall_ratio=((2, 1), second))
    ratio = largest_ratio([arc("Y_A"), arc("Y_B")], {"Y_A": fresh_a, "Y_B": fresh_b},
                          {"Y_A": aged_a, "Y_B": aged_b}, (4, 4))
    assert ratio.value == pytest.approx(max(first, second))
    assert (ratio.arc, ratio.table) == (("Y_A", "cell_rise") if first > second else ("Y_B", "cell_fall"))


@pytest.mark.parametrize("entry", [(4, 0), (0, 4), (5, 4)])
def test_entries_outside_window_are_ignored(entry):
    fresh, aged = tables(rise_ratio=(entry, 1.6))
    inside = largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, (4, 4))
    whole = largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, None)
    assert inside.value == pytest.approx(1.02)
    assert whole.value == pytest.approx(1.6)
    assert (SLEWS.index(whole.slew), LOADS.index(whole.load)) == entry


def test_last_entry_inside_window_counts():
    fresh, aged = tables(rise_ratio=((3, 3), 1.3))
    assert largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, (4, 4)).value == pytest.approx(1.3)


def test_window_of_one_entry_takes_that_entry():
    fresh, aged = tables(rise_ratio=((0, 0), 1.3))
    ratio = largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, (1, 1))
    assert ratio.value == pytest.approx(1.3)
    assert (ratio.slew, ratio.load) == (SLEWS[0], LOADS[0])


def test_empty_window_fails():
    fresh, aged = tables()
    with pytest.raises(DerateError, match="empty"):
        largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, (0, 4))


@pytest.mark.parametrize("bad", [np.nan, 0.0])
def test_bad_fresh_table_fails(bad):
    fresh, aged = tables()
    fresh["cell_rise"] = fresh["cell_rise"].copy()
    fresh["cell_rise"][0, 0] = bad
    with pytest.raises(DerateError):
        largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, (4, 4))


def test_no_arc_fails():
    with pytest.raises(DerateError, match="no arc"):
        largest_ratio([], {}, {}, (4, 4))


# SDC

def test_sdc_names_window_and_whole_table():
    fresh, aged = tables(rise_ratio=((5, 4), 1.6))
    inside = largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, (4, 4))
    whole = largest_ratio([arc("Y_A")], {"Y_A": fresh}, {"Y_A": aged}, None)
    text = sdc_text("fresh_lib", "aged_lib", "10 years", {"sg13g2_inv_1": (inside, whole)})
    assert "set_timing_derate -cell_delay -late 1.0200 [get_lib_cells fresh_lib/sg13g2_inv_1]" in text
    assert "first 4 slew and the first 4 load indices" in text
    assert "whole table 1.6000" in text
