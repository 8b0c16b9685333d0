import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import stave.sta
from stave.sta import (ADDER, MappingError, PathPoint, StaError, StaReportError, distinct_paths, liberty_cells,
                       map_design, map_with_each, netlist_cells, parse_report, parse_reports, read_back_sdf,
                       through_list, time_path, time_paths)

PROJECT = Path(__file__).resolve().parent.parent
CASES = PROJECT / "tests" / "cases" / "adder"
REPORT = CASES / "report_aged.txt"
TWO_PATHS = CASES / "report_two_paths.txt"
SAMPLE_FRESH = PROJECT / "liberty" / "sg13g2_inv_1.tt.lib"
SAMPLE_AGED = PROJECT / "liberty" / "sg13g2_inv_1.tt_10y_p058_k30.lib"
FRESH = "stave_sg13g2_tt_1p20V_25C"
AGED_CORNER = "tt_10y_p058_k30"
AGED = f"{FRESH}_10y_p058_k30"
SLEW_NS = 0.05
LOAD_PF = 0.005


def captured() -> str:
    return REPORT.read_text()


def replaced(old: str, new: str) -> str:
    text = captured()
    assert text.count(old) == 1, f"{old!r} is not once in {REPORT}"
    return text.replace(old, new)


# REPORT PARSER

# Figures as printed in the captured report
def test_parses_captured_aged_report():
    path = parse_report(captured())
    assert (path.startpoint, path.endpoint) == ("b[0]", "sum[7]")
    assert path.arrival_ps == pytest.approx(1298.32, abs=1e-9)
    assert len(path.points) == 2 + 2 * 22
    assert path.points[0] == PathPoint("b[0]", "rise", 0.0, None)
    assert path.points[2].pin == "_88_/Y" and path.points[2].edge == "fall"
    assert path.points[2].arrival_ps == pytest.approx(65.02, abs=1e-9)
    assert path.points[2].cell == "sg13g2_inv_1"
    assert path.points[-2].pin == "_170_/Y" and path.points[-2].edge == "rise"
    assert path.pins_and_edges()[-1] == ("sum[7]", "rise")
    assert path.cells().count("sg13g2_inv_1") == 4 and path.cells().count("sg13g2_nand2_2") == 18


def test_parser_reads_an_added_slew_column():
    text = captured().replace("     Delay       Time   Description",
                              "      Slew      Delay       Time   Description")
    text = re.sub(r"^( +\d+\.\d+ +\d+\.\d+ [v^] )", r"   0.03000\1", text, flags=re.MULTILINE)
    assert parse_report(text) == parse_report(captured())


@pytest.mark.parametrize("text", ["", None, "   \n", "No paths found.\n"])
def test_missing_report_fails(text):
    with pytest.raises(StaReportError):
        parse_report(text)


def test_garbled_line_fails():
    with pytest.raises(StaReportError, match="cannot parse line"):
        parse_report(replaced("   0.05831    0.17117 v _102_/Y (sg13g2_nand2_2)", "   0.05831    0.171#17 v _102_/Y"))


def test_truncated_report_fails():
    text = captured()
    with pytest.raises(StaReportError):
        parse_report(text[:text.index("_135_/Y")])


def test_report_cut_after_the_table_header_fails():
    text = captured()
    with pytest.raises(StaReportError, match="ends before"):
        parse_report(text[:text.index("   0.00000    0.00000   clock virtual")])


def test_two_paths_fail():
    with pytest.raises(StaReportError, match="2 paths"):
        parse_report(captured() + "\n" + captured())


# Printed numbers carry 5 decimals, so a time may differ from the sum by 1.5e-5;
# _102_/Y's printed time is the printed sum exactly
def test_time_one_unit_off_passes_and_two_units_off_fails():
    assert parse_report(replaced("0.17117 v _102_/Y", "0.17118 v _102_/Y")).arrival_ps == pytest.approx(1298.32)
    with pytest.raises(StaReportError, match="previous time"):
        parse_report(replaced("0.17117 v _102_/Y", "0.17119 v _102_/Y"))
    with pytest.raises(StaReportError, match="previous time"):
        parse_report(replaced("0.17117 v _102_/Y", "0.17115 v _102_/Y"))


def test_delay_that_does_not_add_up_fails():
    with pytest.raises(StaReportError, match="previous time"):
        parse_report(replaced("   0.05831    0.17117 v _102_/Y", "   0.06031    0.17117 v _102_/Y"))


def test_arrival_other_than_last_point_fails():
    with pytest.raises(StaReportError, match="data arrival time"):
        parse_report(replaced("              1.29832   data arrival time",
                              "              1.29932   data arrival time"))


def test_edge_neither_rise_nor_fall_fails():
    with pytest.raises(StaReportError, match="neither rise"):
        parse_report(replaced("0.06502 v _88_/Y", "0.06502 x _88_/Y"))


def test_point_without_edge_fails():
    with pytest.raises(StaReportError, match="no edge"):
        parse_report(replaced("0.06502 v _88_/Y", "0.06502   _88_/Y"))


def test_cell_pin_without_its_cell_fails():
    with pytest.raises(StaReportError, match="without its cell"):
        parse_report(replaced("v _88_/Y (sg13g2_inv_1)", "v _88_/Y"))
    with pytest.raises(StaReportError, match="without its cell"):
        parse_report(replaced("v _88_/Y (sg13g2_inv_1)", "v _88_/Y (out)"))


def test_report_without_input_pins_fails():
    with pytest.raises(StaReportError, match="input or its output pin"):
        parse_report(replaced("   0.00000    0.06502 v _101_/B (sg13g2_nand2_2)\n", ""))


# REPORT OF SEVERAL PATHS
# The two-path report is the six-cell fresh library timing itself. Both paths run
# through the same pins and edges, over other conditional arcs of o21ai_1 _58_

def two_paths() -> list[str]:
    text = TWO_PATHS.read_text()
    second = text.index("Startpoint:", text.index("Startpoint:") + 1)
    return [text[:second], text[second:]]


# The aged report's path, b[0] to sum[7], with its last stage made to end at arrival_ns
def aged_ending_at(arrival_ns: float) -> str:
    delay = arrival_ns - 1.29832
    return replaced("   0.00000    1.29832 ^ sum[7] (out)\n              1.29832   data arrival time",
                    f"   {delay:.5f}    {arrival_ns:.5f} ^ sum[7] (out)\n              {arrival_ns:.5f}   "
                    f"data arrival time")


def test_parses_captured_two_path_report():
    paths = parse_reports(TWO_PATHS.read_text())
    assert [path.arrival_ps for path in paths] == pytest.approx([1309.67, 1308.93], abs=1e-9)
    assert all((path.startpoint, path.endpoint) == ("a[0]", "carry_out") for path in paths)
    assert paths[0].pins_and_edges()[0] == ("a[0]", "fall") and paths[0].pins_and_edges()[-1] == ("carry_out", "rise")
    assert paths[0].pins_and_edges() == paths[1].pins_and_edges()
    assert paths[0].points[-2].arrival_ps != paths[1].points[-2].arrival_ps
    assert paths[0].cells().count("sg13g2_o21ai_1") == 8 and len(paths[0].cells()) == 16
    assert distinct_paths(paths) == [paths[0]]


def test_single_path_report_reads_as_one_of_several():
    assert parse_reports(captured()) == [parse_report(captured())]


def test_one_path_parser_refuses_two():
    with pytest.raises(StaReportError, match="2 paths"):
        parse_report(TWO_PATHS.read_text())


def test_second_path_slower_than_the_first_fails():
    first, second = two_paths()
    with pytest.raises(StaReportError, match="not in order of arrival: path 2, a\\[0\\] to carry_out"):
        parse_reports(captured() + first)


# Each set of pins and edges stands at its slowest listing, in either order
def test_distinct_paths_keep_the_slowest_listing_worst_first():
    first, second = two_paths()
    for text in (first + second + captured(), second + first + captured()):
        assert [path.arrival_ps for path in distinct_paths(parse_reports(text))] == \
            pytest.approx([1309.67, 1298.32], abs=1e-9)
    assert [path.arrival_ps for path in distinct_paths(parse_reports(second + captured()))] == \
        pytest.approx([1308.93, 1298.32], abs=1e-9)


def test_later_path_within_the_sort_tolerance_passes_and_just_past_fails():
    first, _ = two_paths()
    assert parse_reports(first + aged_ending_at(1.31087))[-1].arrival_ps == pytest.approx(1310.87)
    with pytest.raises(StaReportError, match="not in order of arrival"):
        parse_reports(first + aged_ending_at(1.31088))


def test_garbled_second_path_fails():
    first, second = two_paths()
    garbled = second.replace("   0.06583    0.76794 ^ _58_/Y (sg13g2_o21ai_1)", "   0.06583    0.767#94 ^ _58_/Y")
    assert garbled != second
    with pytest.raises(StaReportError, match="cannot parse line"):
        parse_reports(first + garbled)


def test_truncated_second_path_fails():
    first, second = two_paths()
    with pytest.raises(StaReportError, match="ends before its data arrival time"):
        parse_reports(first + second[:second.index("   0.06583    0.76794")])
    with pytest.raises(StaReportError, match="no start point"):
        parse_reports(first + second[:second.index("Path Group")])


@pytest.mark.parametrize("text", ["", None, "   \n", "No paths found.\n"])
def test_missing_report_of_several_fails(text):
    with pytest.raises(StaReportError):
        parse_reports(text)


# PATH TO RETIME

def test_through_list_is_pin_and_edge_pairs():
    assert through_list((("a[3]", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("y", "fall"))) == \
        "a[3] rise _1_/A rise _1_/Y fall y fall"


@pytest.mark.parametrize("points", [
    (("a", "rise"),),
    (("a", "rise"), ("_1_/A", "up"), ("_1_/Y", "fall"), ("y", "fall")),
    (("a", "rise"), ("n", "rise"), ("y", "fall")),
    (("_1_/A", "rise"), ("_1_/Y", "fall"), ("y", "fall")),
    (("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("y z", "fall")),
])
def test_bad_path_to_retime_fails(points):
    with pytest.raises(StaError):
        through_list(points)


# TIMING ON THE COMMITTED INV_1 SAMPLE

@pytest.fixture
def chain(tmp_path) -> Path:
    netlist = tmp_path / "chain.v"
    netlist.write_text("module chain (a, y);\n  input a;\n  output y;\n  wire _2_;\n"
                       "  sg13g2_inv_1 _0_ (.A(a), .Y(_2_));\n  sg13g2_inv_1 _1_ (.A(_2_), .Y(y));\nendmodule\n")
    return netlist


def test_inverter_chain_times_and_retimes(chain, tmp_path):
    aged = time_path(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "aged", sdf_out=tmp_path / "chain.sdf")
    assert [pin for pin, _ in aged.pins_and_edges()] == ["a", "_0_/A", "_0_/Y", "_1_/A", "_1_/Y", "y"]
    edges = [edge for _, edge in aged.pins_and_edges()]
    assert edges[0] == edges[1] != edges[2] == edges[3] != edges[4] == edges[5]
    assert (tmp_path / "aged" / "sta.log").is_file()

    fresh = time_path(SAMPLE_FRESH, chain, SLEW_NS, LOAD_PF, tmp_path / "fresh", through=aged.pins_and_edges())
    assert fresh.pins_and_edges() == aged.pins_and_edges()
    assert 0 < fresh.arrival_ps < aged.arrival_ps

    back = read_back_sdf(SAMPLE_AGED, chain, tmp_path / "chain.sdf", tmp_path / "back")
    assert back.pins_and_edges() == aged.pins_and_edges()
    assert back.arrival_ps == pytest.approx(aged.arrival_ps, abs=0.02)


# The chain has two paths, a rising and a falling one
def test_inverter_chain_reports_its_paths_worst_first(chain, tmp_path):
    paths = time_paths(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "several", 5)
    assert len(paths) == 2
    assert {path.points[0].edge for path in paths} == {"rise", "fall"}
    assert paths[0].arrival_ps >= paths[1].arrival_ps
    assert paths[0] == time_path(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "worst")
    assert time_paths(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "one", 1) == paths[:1]


def test_more_paths_than_asked_for_fail(chain, tmp_path, monkeypatch):
    monkeypatch.setattr(stave.sta, "run_sta", lambda settings, folder: TWO_PATHS.read_text())
    assert len(time_paths(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "two", 2)) == 2
    with pytest.raises(StaError, match="2 paths, more than the 1 asked for"):
        time_paths(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "one", 1)


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_path_count_other_than_a_whole_number_fails(chain, tmp_path, count):
    with pytest.raises(StaError, match="path count"):
        time_paths(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "run", count)


def test_read_back_without_sdf_delays_moves_the_path(chain, tmp_path):
    aged = time_path(SAMPLE_AGED, chain, SLEW_NS, LOAD_PF, tmp_path / "aged")
    bare = time_path(SAMPLE_AGED, chain, 0, 0, tmp_path / "bare")
    assert abs(bare.arrival_ps - aged.arrival_ps) > 1.0


def test_path_that_does_not_exist_fails(chain, tmp_path):
    inverting = (("a", "rise"), ("_0_/A", "rise"), ("_0_/Y", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"),
                 ("y", "fall"))
    with pytest.raises(StaError, match="no path"):
        time_path(SAMPLE_FRESH, chain, SLEW_NS, LOAD_PF, tmp_path / "run", through=inverting)


def test_unknown_pin_fails_on_the_warning(chain, tmp_path):
    unknown = (("a", "rise"), ("_7_/A", "rise"), ("_7_/Y", "fall"), ("y", "fall"))
    with pytest.raises(StaError, match="Warning"):
        time_path(SAMPLE_FRESH, chain, SLEW_NS, LOAD_PF, tmp_path / "run", through=unknown)


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "other.v"
    netlist.write_text("module other (a, y);\n  input a;\n  output y;\n  nokit_inv _0_ (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(StaError):
        time_path(SAMPLE_FRESH, netlist, SLEW_NS, LOAD_PF, tmp_path / "run")


def test_missing_inputs_fail(chain, tmp_path):
    with pytest.raises(StaError, match="missing"):
        time_path(tmp_path / "none.lib", chain, SLEW_NS, LOAD_PF, tmp_path / "run")
    with pytest.raises(StaError, match="missing"):
        read_back_sdf(SAMPLE_AGED, chain, tmp_path / "none.sdf", tmp_path / "run")
    with pytest.raises(StaError, match="finite"):
        time_path(SAMPLE_FRESH, chain, float("nan"), LOAD_PF, tmp_path / "run")


def test_inherited_settings_do_not_reach_sta(chain, tmp_path, monkeypatch):
    monkeypatch.setenv("STA_DERATE_SDC", str(tmp_path / "none.sdc"))
    time_path(SAMPLE_FRESH, chain, SLEW_NS, LOAD_PF, tmp_path / "run")


# MAPPING FAILURES

def test_inverter_alone_cannot_map_the_adder(tmp_path):
    with pytest.raises(MappingError, match="sg13g2_inv_1.tt.lib"):
        map_with_each(ADDER, [SAMPLE_FRESH], tmp_path)


# Each mapping runs in a child process without TERM, as under CI, where ABC's echo
# wraps. A mapping takes under a second here, so a child still running after two
# minutes has stalled, and it is ended by its own process group.
WORK_FOLDER_LENGTHS = range(40, 201)
STALL_SECONDS = 120
MAP_ALONE = """
import sys
from pathlib import Path
from stave.sta import ADDER, MappingError, map_with_each
try:
    map_with_each(ADDER, [Path(sys.argv[1])], Path(sys.argv[2]))
except MappingError as error:
    print(error)
    sys.exit(3)
"""


def map_in_child(folder: Path) -> str:
    environment = {key: value for key, value in os.environ.items() if key != "TERM"}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PROJECT), environment.get("PYTHONPATH")]))
    child = subprocess.Popen([sys.executable, "-c", MAP_ALONE, str(SAMPLE_FRESH), str(folder)], env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = child.communicate(timeout=STALL_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(child.pid, signal.SIGKILL)
        child.communicate()
        return "stalled"
    return "refused" if child.returncode == 3 and "sg13g2_inv_1.tt.lib" in output else output.strip()[-300:]


def test_no_work_folder_length_stalls_yosys():
    base = Path(tempfile.mkdtemp(prefix="len"))
    try:
        folders = [base / ("w" * (length - len(str(base)) - 1)) for length in WORK_FOLDER_LENGTHS]
        assert [len(str(folder)) for folder in folders] == list(WORK_FOLDER_LENGTHS)
        with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            outcomes = dict(zip(WORK_FOLDER_LENGTHS, pool.map(map_in_child, folders)))
    finally:
        shutil.rmtree(base, ignore_errors=True)
    wrong = {length: outcome for length, outcome in outcomes.items() if outcome != "refused"}
    assert not wrong, f"{len(wrong)} of {len(outcomes)} work folder lengths went wrong: {wrong}"


def test_yosys_temporary_folder_is_short_and_removed(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("t" * 60)))
    (tmp_path / ("t" * 60)).mkdir()
    tempfile.tempdir = None
    try:
        folder = stave.sta.short_temporary_folder()
    finally:
        tempfile.tempdir = None
    assert len(str(folder)) <= stave.sta.LONGEST_TEMPORARY
    folder.rmdir()

    seen = []
    monkeypatch.setattr(stave.sta, "short_temporary_folder", lambda: seen.append(Path(tempfile.mkdtemp())) or seen[-1])
    run = stave.sta.run_yosys(["-q", "-p", "help"], tmp_path)
    assert run.returncode == 0 and seen and not seen[0].exists()


def test_no_short_temporary_folder_fails(monkeypatch):
    monkeypatch.setattr(stave.sta.tempfile, "gettempdir", lambda: "/" + "t" * 60)
    monkeypatch.setattr(stave.sta.os, "access", lambda path, mode: False)
    with pytest.raises(MappingError, match="set TMPDIR to a short folder"):
        stave.sta.short_temporary_folder()


def test_garbled_verilog_fails(tmp_path):
    verilog = tmp_path / "adder.v"
    verilog.write_text(ADDER.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(MappingError, match="ERROR"):
        map_design(verilog, SAMPLE_FRESH, [SAMPLE_FRESH], tmp_path / "map")


def test_no_cell_in_every_timed_library_fails(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text("library (other) {\n  cell (sg13g2_nand2_2) {\n  }\n}\n")
    with pytest.raises(MappingError, match="no cell"):
        map_design(ADDER, SAMPLE_FRESH, [other], tmp_path / "map")


# BUILT LIBRARIES

@pytest.fixture(scope="module")
def libraries() -> dict[str, Path]:
    folder = Path(os.environ.get("STAVE_BUILD", PROJECT / "build"))
    found = {"fresh": folder / "lib" / "tt" / f"{FRESH}.lib",
             "aged": folder / "lib" / AGED_CORNER / f"{AGED}.lib",
             "sdc": folder / "sdc" / f"{AGED}.sdc"}
    for path in found.values():
        assert path.is_file(), f"{path} is missing; run make sample first"
    return found


@pytest.fixture(scope="module")
def mapped(libraries, tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("map")
    return map_design(ADDER, libraries["fresh"], [libraries["fresh"], libraries["aged"]], folder)


@pytest.fixture(scope="module")
def timed(libraries, mapped, tmp_path_factory) -> dict:
    folder = tmp_path_factory.mktemp("sta")
    sdf = folder / "aged.sdf"
    aged = time_path(libraries["aged"], mapped, SLEW_NS, LOAD_PF, folder / "aged", sdf_out=sdf)
    fresh = time_path(libraries["fresh"], mapped, SLEW_NS, LOAD_PF, folder / "fresh")
    return {
        "aged": aged,
        "fresh": fresh,
        "derate": time_path(libraries["fresh"], mapped, SLEW_NS, LOAD_PF, folder / "derate",
                            derate_sdc=libraries["sdc"]),
        "derate_fresh_path": time_path(libraries["fresh"], mapped, SLEW_NS, LOAD_PF, folder / "derate_fresh_path",
                                       derate_sdc=libraries["sdc"], through=fresh.pins_and_edges()),
        "fresh_aged_path": time_path(libraries["fresh"], mapped, SLEW_NS, LOAD_PF, folder / "fresh_aged_path",
                                     through=aged.pins_and_edges()),
        "back": read_back_sdf(libraries["aged"], mapped, sdf, folder / "back"),
    }


def strip_cell(liberty: Path, cell: str, out: Path) -> Path:
    text = liberty.read_text()
    start = text.index(f"cell ({cell})")
    depth, end = 0, text.index("{", start)
    for end in range(end, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    out.write_text(text[:start] + text[end + 1:])
    return out


@pytest.mark.built
def test_each_library_maps_the_adder_alone(libraries, tmp_path):
    netlists = map_with_each(ADDER, [libraries["fresh"], libraries["aged"]], tmp_path)
    for liberty, netlist in netlists.items():
        assert set(netlist_cells(netlist).values()) <= liberty_cells(liberty)


@pytest.mark.built
def test_mapped_netlist_keeps_port_bits_and_enumerated_names(libraries, mapped):
    text = mapped.read_text()
    assert "\\" not in text.split("*/", 1)[1]
    assert all(re.fullmatch(r"_\d+_", instance) for instance in netlist_cells(mapped))
    assert set(netlist_cells(mapped).values()) <= liberty_cells(libraries["aged"])


# The timed copy drops the cell that the fresh library alone places most, so the
# mapping would place it but for its dont_use. inv_1 and nand2_2 are kept, since
# together they map any logic
@pytest.mark.built
def test_cell_missing_from_a_timed_library_is_dont_use(libraries, tmp_path):
    netlist = map_design(ADDER, libraries["fresh"], [libraries["fresh"]], tmp_path / "alone")
    alone = list(netlist_cells(netlist).values())
    counts = {cell: alone.count(cell) for cell in set(alone) - {"sg13g2_inv_1", "sg13g2_nand2_2"}}
    assert counts, "the fresh library alone maps the adder with inv_1 and nand2_2 only"
    dropped = max(sorted(counts), key=counts.get)
    timed = strip_cell(libraries["fresh"], dropped, tmp_path / f"without_{dropped}.lib")
    assert dropped not in liberty_cells(timed)

    netlist = map_design(ADDER, libraries["fresh"], [libraries["fresh"], timed], tmp_path / "map")
    assert dropped not in netlist_cells(netlist).values()
    assert f"-dont_use {dropped}" in (tmp_path / "map" / "map.ys").read_text()


# A copy of the script without its dont_use list stands for a mapping that ignores it
@pytest.mark.built
def test_mapped_cell_missing_from_a_timed_library_fails(libraries, tmp_path, monkeypatch):
    script = tmp_path / "map.ys"
    script.write_text(stave.sta.MAP_SCRIPT.read_text().replace("${dont_use}", ""))
    monkeypatch.setattr(stave.sta, "MAP_SCRIPT", script)
    with pytest.raises(MappingError, match="missing from timed library"):
        map_design(ADDER, libraries["fresh"], [libraries["fresh"], libraries["aged"]], tmp_path / "map")


@pytest.mark.built
def test_three_timings_report_full_paths(timed):
    for name in ("aged", "fresh", "derate"):
        path = timed[name]
        assert path.points[0].cell is None and path.points[-1].cell is None
        assert len(path.cells()) >= 8, f"{name}: {path.startpoint} to {path.endpoint} crosses fewer than eight cells"


@pytest.mark.built
def test_derate_makes_fresh_path_slower(timed):
    assert timed["derate"].arrival_ps > timed["fresh"].arrival_ps
    assert timed["derate_fresh_path"].arrival_ps > timed["fresh"].arrival_ps


# Each cell delay on the fresh worst path, times the SDC's factor of its cell and
# input edge, gives the derated delay. A doubled, missing or swapped factor shows
# at every cell, since each cell's rise and fall factors differ by several percent.
@pytest.mark.built
def test_derate_scales_each_cell_delay_by_its_input_edge_factor(libraries, timed):
    lines = re.findall(r"^set_timing_derate -cell_delay -late -(rise|fall) (\S+) \[get_lib_cells [^/]+/(\S+)\]$",
                       libraries["sdc"].read_text(), flags=re.MULTILINE)
    assert lines, f"{libraries['sdc']} has no -rise or -fall derate line"
    factors = {(cell, edge): float(value) for edge, value, cell in lines}
    assert len(factors) == len(lines)
    fresh, derate = timed["fresh"].points, timed["derate_fresh_path"].points
    assert [(point.pin, point.edge) for point in derate] == [(point.pin, point.edge) for point in fresh]
    for index in range(2, len(fresh) - 1, 2):
        plain = fresh[index].arrival_ps - fresh[index - 1].arrival_ps
        scaled = derate[index].arrival_ps - derate[index - 1].arrival_ps
        factor = factors[(fresh[index].cell, fresh[index - 1].edge)]
        assert scaled == pytest.approx(plain * factor, abs=0.04), f"{fresh[index - 1].pin} {fresh[index - 1].edge}"


@pytest.mark.built
def test_aged_worst_path_retimed_in_fresh_library(timed):
    aged, again = timed["aged"], timed["fresh_aged_path"]
    assert again.pins_and_edges() == aged.pins_and_edges()
    assert again.arrival_ps < aged.arrival_ps
    assert again.arrival_ps <= timed["fresh"].arrival_ps


@pytest.mark.built
def test_sdf_reads_back_as_the_aged_path(timed):
    aged, back = timed["aged"], timed["back"]
    assert back.pins_and_edges() == aged.pins_and_edges()
    assert back.arrival_ps == pytest.approx(aged.arrival_ps, abs=0.005 * len(aged.cells()) + 0.01)
