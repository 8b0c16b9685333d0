import pytest

from stave import path_sim, sensitise, sta
from stave.age import Condition
from stave.paths import (
    LISTED_PREFIX, SENSITISED_PATHS, PathsError, against_listed, chain_comparisons, chain_key, chain_paths,
    delay_comparison, false_paths, first_sensitised, hand_shifts, sdf_agrees, shift_comparison, skipped_fields,
    slowest, worst,
)
from stave.pending import PendingError, Row, listed_rows


# BOUNDS

@pytest.mark.parametrize("sta_ps", [1100.0, 900.0])
def test_delay_passes_at_ten_percent(sta_ps):
    assert delay_comparison("aged library", sta_ps, 1000.0).passed


@pytest.mark.parametrize("sta_ps", [1100.01, 899.99])
def test_delay_fails_just_past_ten_percent(sta_ps):
    assert not delay_comparison("aged library", sta_ps, 1000.0).passed


def test_delay_against_a_run_that_is_not_a_time_fails():
    with pytest.raises(PathsError, match="not a positive time"):
        delay_comparison("aged library", 100.0, 0.0)


@pytest.mark.parametrize("sta_ps, passed", [(4.5, True), (4.51, False), (3.5, True), (3.49, False)])
def test_small_shift_takes_the_half_picosecond_floor(sta_ps, passed):
    comparison = shift_comparison("path shift", sta_ps, 4.0)
    assert comparison.bound_ps == 0.5
    assert comparison.passed is passed


@pytest.mark.parametrize("sta_ps, passed", [(33.0, True), (33.01, False), (27.0, True), (26.99, False)])
def test_large_shift_takes_ten_percent(sta_ps, passed):
    comparison = shift_comparison("path shift", sta_ps, 30.0)
    assert comparison.bound_ps == pytest.approx(3.0)
    assert comparison.passed is passed


def test_shift_of_the_wrong_sign_fails():
    assert not shift_comparison("path shift", -30.0, 30.0).passed


# WORST AND SLOWEST

def test_worst_is_the_largest_share_of_its_bound_in_either_order():
    small = delay_comparison("fresh library", 1050.0, 1000.0)
    large = shift_comparison("path shift", 31.0, 30.0)
    far = delay_comparison("aged library", 1090.0, 1000.0)
    assert worst([small, large, far]) is far
    assert worst([far, large, small]) is far


def test_worst_of_nothing_fails():
    with pytest.raises(PathsError):
        worst([])


def run(delay_ps, vector):
    return path_sim.PathRun("aged", vector, (100.0, 100.0 + delay_ps))


def test_slowest_vector_in_either_order():
    first, second = run(850.0, {"a[0]": 0}), run(851.5, {"a[0]": 1})
    assert slowest([first, second]) is second
    assert slowest([second, first]) is second


def test_slowest_of_nothing_fails():
    with pytest.raises(PathsError):
        slowest([])


# HAND SHIFTS OF THE CONDITION

STRESS = path_sim.HandStress(0.58, {"sg13g2_inv_1": {"XP0": 0.42}})


def test_hand_shifts_refuse_another_probability():
    with pytest.raises(PathsError, match="static probability 0.58"):
        hand_shifts(Condition(10, "0.2", 30), STRESS, ["sg13g2_inv_1"])


def test_hand_shifts_refuse_per_pin_probabilities():
    with pytest.raises(PathsError, match="static probability 0.58"):
        hand_shifts(Condition(10, "A=0.58", 30), STRESS, ["sg13g2_inv_1"])


def test_hand_shifts_refuse_a_cell_without_hand_stress():
    with pytest.raises(PathsError, match="sg13g2_nand2_2"):
        hand_shifts(Condition(10, "0.58", 30), STRESS, ["sg13g2_inv_1", "sg13g2_nand2_2"])


# SDF READ-BACK

def timed(pins, arrival_ps):
    points = tuple(sta.PathPoint(pin, edge, 0.0, None if "/" not in pin else "sg13g2_inv_1") for pin, edge in pins)
    return sta.TimedPath(pins[0][0], pins[-1][0], points, arrival_ps)


PINS = (("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("y", "fall"))


def test_sdf_read_back_within_its_rounding_passes():
    # Four points at 0.005 ps each allow 0.02 ps
    sdf_agrees(timed(PINS, 100.0), timed(PINS, 100.02))
    sdf_agrees(timed(PINS, 100.0), timed(PINS, 99.98))


def test_sdf_read_back_past_its_rounding_fails():
    with pytest.raises(PathsError, match="rounding"):
        sdf_agrees(timed(PINS, 100.0), timed(PINS, 100.021))


def test_sdf_read_back_of_another_path_fails():
    other = (("a", "fall"), ("_1_/A", "fall"), ("_1_/Y", "rise"), ("y", "rise"))
    with pytest.raises(PathsError, match="another path"):
        sdf_agrees(timed(PINS, 100.0), timed(other, 100.0))


# WORST PATH THAT SENSITISES

FALSE_PATH = (("a", "fall"), ("_1_/A", "fall"), ("_1_/Y", "rise"), ("y", "rise"))
TRUE_PATH = (("b", "rise"), ("_2_/A", "rise"), ("_2_/Y", "fall"), ("y", "fall"))
THIRD_PATH = (("b", "fall"), ("_2_/A", "fall"), ("_2_/Y", "rise"), ("y", "rise"))


class Sensitiser:
    def __init__(self, true_paths):
        self.true_paths = set(true_paths)
        self.asked = []

    def __call__(self, path):
        self.asked.append(path.pins_and_edges())
        if path.pins_and_edges() not in self.true_paths:
            raise sensitise.SensitisationError("no vector sensitises the path")
        return sensitise.Sensitisation(path.pins_and_edges(), ("a",), ({"a": 0, "b": 1},), 2, 1, True, 1)


def test_false_worst_path_gives_way_to_the_next():
    paths = [timed(FALSE_PATH, 1309.67), timed(TRUE_PATH, 1281.57)]
    choice = first_sensitised("aged library", paths, Sensitiser([TRUE_PATH]), 65536)
    assert choice.path is paths[1] and choice.rank == 2
    assert choice.worst is paths[0] and choice.skipped == (paths[0],)


def test_true_worst_path_is_taken_alone():
    paths = [timed(TRUE_PATH, 1309.67), timed(FALSE_PATH, 1281.57)]
    sensitiser = Sensitiser([TRUE_PATH, FALSE_PATH])
    choice = first_sensitised("aged library", paths, sensitiser, 65536)
    assert choice.path is paths[0] and choice.rank == 1 and choice.skipped == ()
    assert sensitiser.asked == [TRUE_PATH]


# A repeat of the false path over other conditional arcs is neither asked again nor
# counted against the limit
def test_repeated_pins_and_edges_are_tried_once():
    paths = [timed(FALSE_PATH, 1309.67), timed(FALSE_PATH, 1308.93), timed(TRUE_PATH, 1281.57)]
    sensitiser = Sensitiser([TRUE_PATH])
    choice = first_sensitised("aged library", paths, sensitiser, 65536, limit=2)
    assert choice.path is paths[2] and choice.rank == 2 and choice.skipped == (paths[0],)
    assert sensitiser.asked == [FALSE_PATH, TRUE_PATH]


def test_no_sensitised_path_within_the_limit_fails_naming_the_count():
    paths = [timed(FALSE_PATH, 1309.67), timed(THIRD_PATH, 1290.0), timed(TRUE_PATH, 1281.57)]
    sensitiser = Sensitiser([TRUE_PATH])
    with pytest.raises(PathsError, match="no sensitising vector in 65536 tried for any of the 2 worst paths"):
        first_sensitised("aged library", paths, sensitiser, 65536, limit=2)
    assert sensitiser.asked == [FALSE_PATH, THIRD_PATH]
    assert first_sensitised("aged library", paths, sensitiser, 65536, limit=3).rank == 3


def test_fewer_reported_paths_than_the_limit_all_false_fails():
    paths = [timed(FALSE_PATH, 1309.67), timed(THIRD_PATH, 1290.0)]
    with pytest.raises(PathsError, match="any of the 2 worst paths of STA, all that the 2 reported paths hold"):
        first_sensitised("aged library", paths, Sensitiser([]), 65536)
    assert SENSITISED_PATHS > 2


def test_no_reported_path_fails():
    with pytest.raises(PathsError, match="no path"):
        first_sensitised("aged library", [], Sensitiser([TRUE_PATH]), 65536)


def test_skipped_path_is_listed_in_summary_and_report():
    paths = [timed(FALSE_PATH, 1309.67), timed(TRUE_PATH, 1281.57)]
    choice = first_sensitised("aged library", paths, Sensitiser([TRUE_PATH]), 65536)
    skipped = skipped_fields(choice, 65536)
    assert skipped == [{"path": "a fall to y rise, 1 cells", "arrival_ps": 1309.67,
                        "reason": "no sensitising vector in 65536 tried"}]

    summary = {"paths": {
        "aged": {"path": "b rise to y fall, 1 cells", "sta_ps": 1281.57, "rank": 2,
                 "sta_worst": "a fall to y rise, 1 cells", "sta_worst_ps": 1309.67, "skipped": skipped},
        "fresh": {"path": "b rise to y fall, 1 cells", "sta_ps": 1250.0, "rank": 1,
                  "sta_worst": "b rise to y fall, 1 cells", "sta_worst_ps": 1250.0, "skipped": []},
    }}
    text = "\n".join(false_paths(summary))
    assert "STA's own worst path in the aged library, a fall to y rise, 1 cells at 1309.67 ps, is a false path" in text
    assert "path 2 of STA's list, b rise to y fall, 1 cells at 1281.57 ps" in text
    assert "| aged library | a fall to y rise, 1 cells | 1309.67 | no sensitising vector in 65536 tried |" in text
    assert "fresh library," not in text


def test_report_says_when_every_worst_path_sensitises():
    summary = {"paths": {"aged": {"rank": 1, "skipped": []}, "fresh": {"rank": 1, "skipped": []}}}
    assert false_paths(summary)[0] == "STA's own worst path sensitises in every timing."


# FANOUT CHAIN

CHAIN_RISE = (("in", "rise"), ("stage_1/A", "rise"), ("stage_1/Y", "fall"), ("out", "fall"))
CHAIN_FALL = (("in", "fall"), ("stage_1/A", "fall"), ("stage_1/Y", "rise"), ("out", "rise"))


@pytest.mark.parametrize("order", [1, -1])
def test_chain_paths_are_taken_by_start_edge_in_either_order(order):
    reported = [timed(CHAIN_RISE, 963.58), timed(CHAIN_FALL, 950.88), timed(CHAIN_RISE, 960.0)][::order]
    found = chain_paths("fresh library", reported, "in", "out")
    assert found["rise"].arrival_ps == 963.58 and found["fall"].arrival_ps == 950.88


def test_chain_without_a_path_for_one_edge_fails():
    with pytest.raises(PathsError, match="no path for a fall edge"):
        chain_paths("fresh library", [timed(CHAIN_RISE, 963.58)], "in", "out")


def test_chain_path_from_another_port_fails():
    other = (("a", "rise"), ("stage_1/A", "rise"), ("stage_1/Y", "fall"), ("out", "fall"))
    with pytest.raises(PathsError, match="from a to out, not from in to out"):
        chain_paths("fresh library", [timed(other, 900.0), timed(CHAIN_FALL, 950.88)], "in", "out")


def test_chain_with_two_paths_for_one_edge_fails():
    detour = (("in", "rise"), ("stage_2/A", "rise"), ("stage_2/Y", "fall"), ("out", "fall"))
    with pytest.raises(PathsError, match="two paths for a rise edge"):
        chain_paths("fresh library", [timed(CHAIN_RISE, 963.58), timed(detour, 900.0)], "in", "out")


# The derate SDC is judged on the aged run, and the shift is aged minus fresh on both
# sides, so unlike values tell a swapped run or a swapped sense apart
def test_chain_comparisons_pair_each_timing_with_its_run():
    found = chain_comparisons("chain", {"fresh": 963.58, "aged": 1001.0, "derate": 1010.0},
                              {"fresh": 1173.79, "aged": 1220.0})
    by_name = {comparison.name: comparison for comparison in found}
    assert by_name["chain: fresh library"].spice_ps == 1173.79
    assert by_name["chain: aged library"].spice_ps == 1220.0
    assert by_name["chain: fresh library with the derate SDC"].sta_ps == 1010.0
    assert by_name["chain: fresh library with the derate SDC"].spice_ps == 1220.0
    shift = by_name["chain: path shift"]
    assert shift.sta_ps == pytest.approx(37.42) and shift.spice_ps == pytest.approx(46.21)
    assert not by_name["chain: fresh library"].passed


# LISTED MISSES

def chain_summary(errors_ps: dict[str, float]) -> dict:
    items = []
    for timing, error in errors_ps.items():
        comparison = delay_comparison(timing, 1000.0 + error, 1000.0)
        items.append({"key": chain_key("fall", 0.05, 0.02, timing), "passed": comparison.passed})
    return {"comparisons": items}


def pending_rows(*keys, reason="-18.43% against a 10% bound"):
    return [Row(number, key, reason) for number, key in enumerate(keys, start=1)]


def test_chain_key_names_edge_point_and_timing():
    assert chain_key("fall", 0.05, 0.02, "aged") == "project:paths:fanout_chain/fall/0.05ns/0.02pF/aged"


def test_listed_miss_is_known_and_passes():
    summary = chain_summary({"aged": -184.3, "fresh": 50.0})
    rows = pending_rows(chain_key("fall", 0.05, 0.02, "aged"))
    unlisted, known, stale = against_listed(summary, listed_rows(rows, LISTED_PREFIX))
    assert (unlisted, stale) == ([], [])
    assert known == [chain_key("fall", 0.05, 0.02, "aged")]


# 10.1% is just past the bound and 9.9% just inside it
def test_unlisted_miss_just_past_the_bound_fails():
    summary = chain_summary({"aged": -101.0, "fresh": 99.0})
    unlisted, known, stale = against_listed(summary, listed_rows([], LISTED_PREFIX))
    assert unlisted == [chain_key("fall", 0.05, 0.02, "aged")] and known == [] and stale == []


def test_row_of_a_comparison_inside_its_bound_is_stale():
    rows = pending_rows(chain_key("fall", 0.05, 0.02, "fresh"))
    _, _, stale = against_listed(chain_summary({"fresh": 99.0}), listed_rows(rows, LISTED_PREFIX))
    assert stale == [f"line 1: {chain_key('fall', 0.05, 0.02, 'fresh')} is inside its bound now"]


def test_row_that_names_no_chain_comparison_is_stale():
    rows = pending_rows("project:paths:adder/aged")
    _, _, stale = against_listed(chain_summary({"aged": -184.3}), listed_rows(rows, LISTED_PREFIX))
    assert stale == ["line 1: project:paths:adder/aged names no comparison of the fanout chain"]


def test_repeated_or_bare_pending_row_fails():
    key = chain_key("fall", 0.05, 0.02, "aged")
    with pytest.raises(PendingError, match="repeats line 1"):
        listed_rows(pending_rows(key, key), LISTED_PREFIX)
    with pytest.raises(PendingError, match="gives no figures"):
        listed_rows(pending_rows(key, reason=""), LISTED_PREFIX)


def test_rows_of_other_checks_are_left_alone():
    rows = pending_rows("project:capacitance:tt/sg13g2_buf_8/A/rise", "project:check:tt/sg13g2_a221oi_1")
    assert listed_rows(rows, LISTED_PREFIX) == {}
