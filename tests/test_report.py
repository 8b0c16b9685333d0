import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stave import kit as kitmod
from stave import report as report_module
from stave.report import ReportError, arc_item, check_point, kit_errors, median_of_all, worst_arc
from stave.sim import library_name

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases" / "report"
INVERTER = "sg13g2_inv_1"
NAND = "sg13g2_nand2_2"
FRESH = library_name(kitmod.corner("tt"))
AGED = "tt_10y_p058_k30"
AGED_LIBRARY = f"{FRESH}_10y_p058_k30"
NAND_SUMMARY = ("3 of 8736 points miss; worst shift error +1.11 ps against a 0.50 ps bound "
                "(Y_A_B1 rise_transition, 0.2394 ns, 0.03344 pF, tt_10y_p058_k30 off grid)")


def arc(name, table_ps, ngspice_ps, status="pass"):
    return {"name": name, "status": status, "text": "", "gate": True, "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def point(kind, error_ps, bound_ps, table="cell_rise", judged="off_grid", shift="0 mV", arc_id="Y_A", cell=INVERTER):
    return {"cell": cell, "set": judged, "kind": kind, "arc": arc_id, "table": table, "slew_ns": 1.78,
            "load_pf": 0.00195, "shift": shift, "simulated_ps": 100.0, "predicted_ps": 100.0 + error_ps,
            "error_ps": error_ps, "bound_ps": bound_ps, "passed": abs(error_ps) <= bound_ps}


def cell_entry(passed, summary, worst, worst_of_kind, points=100):
    return {"passed": passed, "points": points, "misses": sum(not entry["passed"] for entry in worst),
            "summary": summary, "worst": worst, "worst_of_kind": worst_of_kind}


# SIGNOFF ARC ERROR

@pytest.mark.parametrize("ngspice", [[95.0, 100.0], [100.0, 95.0]])
def test_arc_error_by_hand_against_the_nearest_end_of_a_range(ngspice):
    # 110 ps in the table against 95 to 100 ps, nearest 100 ps: (110 - 100) / 100 = +10 %
    item = arc_item(arc("sg13g2_nand2_2/tt/delay/A-Y@B/rise", 110.0, ngspice), Path("report.json"))
    assert item.ngspice_ps == 100.0
    assert item.error_pct == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("ngspice", [[38.76, 40.93], [40.93, 38.76]])
def test_table_below_a_range_takes_its_lower_end(ngspice):
    # 37.5 ps against 38.76 to 40.93 ps: (37.5 - 38.76) / 38.76 = -3.25 %
    item = arc_item(arc("sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall/between", 37.5, ngspice), Path("report.json"))
    assert item.ngspice_ps == 38.76
    assert item.error_pct == pytest.approx(-3.2508, abs=1e-4)


def test_arc_item_name_parts():
    item = arc_item(arc("sg13g2_inv_1/tt_10y_p058_k30/slew/A-Y/fall/between", 90.0, [100.0]), Path("r.json"))
    assert (item.cell, item.corner, item.kind, item.arc, item.edge, item.between) == (
        INVERTER, AGED, "slew", "A-Y", "fall", True)
    assert item.error_pct == pytest.approx(-10.0, abs=1e-9)


def test_capacitance_item_is_not_an_arc():
    entry = {"name": "sg13g2_inv_1/tt/capacitance/A", "status": "pass", "text": "capacitance is 3.749 fF"}
    assert arc_item(entry, Path("r.json")) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_arc_in_both_orders(reverse):
    # +3 % and -5 %: the larger size wins whatever its sign or place
    items = [arc_item(arc("sg13g2_inv_1/tt/delay/A-Y/rise", 103.0, [100.0]), Path("r.json")),
             arc_item(arc("sg13g2_inv_1/tt/delay/A-Y/fall", 95.0, [100.0]), Path("r.json"))]
    if reverse:
        items.reverse()
    top = worst_arc(items)
    assert top.edge == "fall"
    assert top.error_pct == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("entry, message", [
    ({"name": "sg13g2_inv_1/tt/delay/A-Y/rise", "table_ps": 100.0}, "has table_ps but no ngspice_ps"),
    ({"name": "sg13g2_inv_1/tt/capacitance/A", "table_ps": 3.7}, "has table_ps but no ngspice_ps"),
    ({"name": "sg13g2_inv_1/tt/delay/A-Y/rise", "ngspice_ps": [100.0]}, "has no table_ps"),
    (arc("sg13g2_inv_1/tt/delay/A-Y/rise", 100.0, []), "not a list of values"),
    (arc("sg13g2_inv_1/tt/delay/A-Y/rise", 100.0, [100.0, None]), "not a finite number"),
    (arc("sg13g2_inv_1/tt/delay/A-Y/rise", "100", [100.0]), "not a finite number"),
    (arc("sg13g2_inv_1/tt/delay/A-Y", 100.0, [100.0]), "is not named"),
    (arc("sg13g2_inv_1/tt/delay/A-Y/rise/middle", 100.0, [100.0]), "is not named"),
])
def test_garbled_arc_item_fails(entry, message):
    with pytest.raises(ReportError, match=message):
        arc_item(entry, Path("r.json"))


# KIT MEDIAN

def test_kit_median_of_three_rows_by_hand(tmp_path):
    # |105 - 100| / 100 = 5 %, |45 - 50| / 50 = 10 %, |202 - 200| / 200 = 1 %, so the median is 5 %
    path = tmp_path / "reference.tt.csv"
    shutil.copy(CASES / "reference.tt.csv", path)
    errors = kit_errors(path)
    assert errors[INVERTER] == pytest.approx([5.0, 10.0, 1.0], abs=1e-12)
    assert report_module.statistics.median(errors[INVERTER]) == pytest.approx(5.0, abs=1e-12)


def test_kit_median_over_all_rows_of_the_committed_case():
    # Rows give 5, 10, 1, 10 and 2.5 %: sorted 1, 2.5, 5, 10, 10, median 5 %.
    # The mean of the two cell medians would be 5.625 % and the own_ps denominator 4.76 %.
    errors = kit_errors(CASES / "reference.tt.csv")
    assert errors[NAND] == pytest.approx([10.0, 2.5], abs=1e-12)
    assert median_of_all(errors) == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "empty kit reference table"),
    ("cell,arc,table,own_ps,kit_ps\nsg13g2_inv_1,A-Y,cell_rise,1,1\n", "the header is"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "no rows"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,1.0\n",
     r":2: 6 fields"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,abc,1\n",
     r":2: own_ps 'abc'"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,1,0\n",
     "give no relative error"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,nan,1\n",
     "give no relative error"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message) as error:
        kit_errors(path)
    assert str(path) in str(error.value)


# WORST CHECK POINT

def test_check_point_share_by_hand():
    # |-1.2| / 0.8 = 1.5 of the bound
    found = check_point(point("total", -1.2, 0.8), INVERTER, "total", "here")
    assert found.share == pytest.approx(1.5, abs=1e-12)
    assert (found.error_ps, found.bound_ps, found.table) == (-1.2, 0.8, "cell_rise")


@pytest.mark.parametrize("entry, kind, message", [
    ([], "total", "here is not an object"),
    ({key: value for key, value in point("total", 1.0, 2.0).items() if key != "error_ps"}, "total",
     "here has no error_ps"),
    ({key: value for key, value in point("total", 1.0, 2.0).items() if key != "cell"}, "total", "here has no cell"),
    (point("total", 1.0, 2.0, cell=NAND), "total", f"cell is '{NAND}', not {INVERTER}"),
    (point("shift", 1.0, 2.0), "total", "kind is 'shift', not total"),
    (point("total", 1.0, 2.0), "shift", "kind is 'total', not shift"),
    (point("total", 1.0, 2.0, table=""), "total", "table is '', not a name"),
    (point("total", 1.0, 0.0), "total", "bound_ps 0 is not positive"),
    ({**point("total", 1.0, 2.0), "error_ps": "1.0"}, "total", "error_ps is '1.0', not a finite number"),
    ({**point("total", 1.0, 2.0), "slew_ns": None}, "total", "slew_ns is None, not a finite number"),
])
def test_garbled_check_point_fails(entry, kind, message):
    with pytest.raises(ReportError, match=message):
        check_point(entry, INVERTER, kind, "here")


# WHOLE REPORT

def signoff_report(items=None, figures=None) -> dict:
    if items is None:
        items = [
            {"name": "sg13g2_inv_1/tt/capacitance/A", "status": "pass", "text": "capacitance is 3.749 fF"},
            arc("sg13g2_inv_1/tt/delay/A-Y/rise", 103.0, [99.0, 100.0]),
            arc("sg13g2_inv_1/tt/slew/A-Y/fall/between", 96.0, [100.0]),
            arc("sg13g2_inv_1/tt_10y_p058_k30/delay/A-Y/rise", 99.0, [100.0]),
            arc("sg13g2_inv_1/tt_10y_p058_k30/delay/A-Y/fall", 107.0, [100.0], "fail"),
            arc("sg13g2_nand2_2/tt/delay/A-Y@B/rise", 101.0, [100.0]),
        ]
    if figures is None:
        figures = {"kit_median_error_tt_plain_pct": 5.0}
    return {"version": "1.6c", "name": "stave", "verdict": "OPEN", "figures": figures,
            "checks": {"arcs": {"status": "pass", "items": items},
                       "reference": {"status": "pass", "items": [], "notes": [
                           f"corner {AGED} was not compared: NBTI-aged tables, which the kit has no tables for"]}}}


def fresh_verdict() -> dict:
    inverter_total = point("total", -4.77, 6.21, "cell_fall")
    nand_total = point("total", -3.1, 4.43, arc_id="Y_A_B1", cell=NAND)
    return {"library": FRESH, "corner": "tt", "command": "stave check", "passed": True, "cells": {
        INVERTER: cell_entry(True, "worst total error -4.77 ps against a 6.21 ps bound",
                             [inverter_total, point("total", -2.1, 3.3)], {"total": inverter_total}, 36),
        NAND: cell_entry(True, "worst total error -3.10 ps against a 4.43 ps bound", [nand_total],
                         {"total": nand_total}, 72),
    }}


def aged_verdict() -> dict:
    aged = {"judged": AGED, "shift": f"{AGED} off grid"}
    inverter = {"cell": INVERTER, **aged}
    nand = {"cell": NAND, **aged}
    inverter_shift = point("shift", -1.1, 1.2, **inverter)
    inverter_total = point("total", -5.0, 6.0, "cell_fall", **inverter)
    nand_shift = point("shift", 1.108, 0.5, "rise_transition", arc_id="Y_A_B1", **nand)
    # The three worst NAND points are shifts, so its worst total is only in worst_of_kind
    nand_total = point("total", -0.96, 1.2, "cell_fall", arc_id="Y_B_A1", **nand)
    return {"library": AGED_LIBRARY, "corner": AGED, "command": "stave check", "passed": False, "cells": {
        INVERTER: cell_entry(True, "worst total error -5.00 ps against a 6.00 ps bound, "
                                   "worst shift error -1.10 ps against a 1.20 ps bound",
                             [inverter_shift, point("shift", 0.45, 0.5, "fall_transition", **inverter),
                              inverter_total],
                             {"total": inverter_total, "shift": inverter_shift}, 3984),
        NAND: cell_entry(False, NAND_SUMMARY,
                         [nand_shift, point("shift", 1.0, 0.5, "rise_transition", arc_id="Y_B_A1", **nand),
                          point("shift", 0.52, 0.5, "fall_transition", arc_id="Y_A_B1", **nand)],
                         {"total": nand_total, "shift": nand_shift}, 8736),
    }}


@pytest.fixture
def run(tmp_path):
    signoff = tmp_path / "signoff" / "stave"
    check = tmp_path / "check"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps(signoff_report(), indent=1))
    shutil.copy(CASES / "reference.tt.csv", signoff / "models" / "reference.tt.csv")
    for library, verdict in ((FRESH, fresh_verdict()), (AGED_LIBRARY, aged_verdict())):
        (check / library).mkdir(parents=True)
        (check / library / "verdict.json").write_text(json.dumps(verdict, indent=1))
    return signoff, check, tmp_path / "report.md"


def report_main(run, capsys, corner="tt"):
    signoff, check, out = run
    status = report_module.main(["--signoff", str(signoff), "--check", str(check), "--corner", corner,
                                 "--out", str(out)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table_rows(text: str) -> dict:
    found = {}
    for line in text.splitlines():
        if line.startswith("| sg13g2_"):
            columns = [column.strip() for column in line.strip("|").split(" | ")]
            found[(columns[0], columns[1])] = columns[2:]
    return found


def test_report_of_a_run(run, capsys):
    status, out, err = report_main(run, capsys)
    assert status == 0, err
    text = run[2].read_text()
    assert out == text
    rows = table_rows(text)
    assert list(rows) == [(INVERTER, "tt"), (INVERTER, AGED), (NAND, "tt"), (NAND, AGED)]

    kit, signoff, passed, total, shift = rows[(INVERTER, "tt")]
    assert kit == "5.00 % over 3 rows"
    # The rise delay is +3 % from 100 ps, the slower side state, and the fall slew -4 %
    assert signoff.startswith("-4.00 % (pass), slew A-Y fall between grid points, table 96.0 ps, ngspice 100.0 ps")
    assert passed == "pass"
    assert total.startswith("-4.770 ps against 6.210 ps (0.77 of the bound), Y_A cell_fall")
    assert shift == "none, a fresh library has no shift"

    kit, signoff, passed, total, shift = rows[(INVERTER, AGED)]
    assert kit == "not compared by signoff"
    assert signoff.startswith("+7.00 % (fail), delay A-Y fall")
    assert total.startswith("-5.000 ps against 6.000 ps (0.83 of the bound)")
    # -1.1 ps of a 1.2 ps bound is 0.92, and 0.45 ps of a 0.5 ps bound only 0.90
    assert shift.startswith("-1.100 ps against 1.200 ps (0.92 of the bound)")

    kit, signoff, passed, total, shift = rows[(NAND, "tt")]
    assert kit == "6.25 % over 2 rows"
    assert signoff.startswith("+1.00 % (pass), delay A-Y@B rise")
    assert shift == "none, a fresh library has no shift"

    kit, signoff, passed, total, shift = rows[(NAND, AGED)]
    assert signoff == f'not judged by signoff, as stave check left it out ("{NAND_SUMMARY}")'
    assert passed == "MISS"
    # 0.96 / 1.2 = 0.80
    assert total == (f"-0.960 ps against 1.200 ps (0.80 of the bound), Y_B_A1 cell_fall, 1.78 ns, 0.00195 pF, "
                     f"{AGED} off grid")
    # 1.108 / 0.5 = 2.216
    assert shift.startswith("+1.108 ps against 0.500 ps (2.22 of the bound), Y_A_B1 rise_transition")
    assert "not among" not in text

    assert ("- tt: 5.000 % computed here over the 5 rows of" in text
            and "5.000 % in signoff's figure kit_median_error_tt_plain_pct." in text)
    assert f"- {AGED}: signoff gives no figure kit_median_error_{AGED}_plain_pct." in text


def write_aged(run, data):
    (run[1] / AGED_LIBRARY / "verdict.json").write_text(json.dumps(data, indent=1))


@pytest.mark.parametrize("kinds", [("total", "shift"), ("shift", "total")])
def test_worst_total_behind_three_worst_shift_points(run, capsys, kinds):
    data = aged_verdict()
    entry = data["cells"][NAND]
    assert [point["kind"] for point in entry["worst"]] == ["shift"] * 3
    entry["worst_of_kind"] = {kind: entry["worst_of_kind"][kind] for kind in kinds}
    write_aged(run, data)
    status, out, err = report_main(run, capsys)
    assert status == 0, err
    total, shift = table_rows(out)[(NAND, AGED)][3:]
    assert total.startswith("-0.960 ps against 1.200 ps (0.80 of the bound), Y_B_A1 cell_fall")
    assert shift.startswith("+1.108 ps against 0.500 ps (2.22 of the bound), Y_A_B1 rise_transition")


@pytest.mark.parametrize("kinds", [("total", "shift"), ("shift", "total")])
def test_each_kind_is_taken_by_its_name(run, capsys, kinds):
    # A shift of 0.9 of its bound against a total of 0.5, written in both orders
    data = aged_verdict()
    shift = point("shift", 0.45, 0.5, "fall_transition", cell=INVERTER)
    total = point("total", 3.0, 6.0, "cell_rise", cell=INVERTER)
    data["cells"][INVERTER]["worst_of_kind"] = {kind: {"total": total, "shift": shift}[kind] for kind in kinds}
    write_aged(run, data)
    status, out, err = report_main(run, capsys)
    assert status == 0, err
    total_text, shift_text = table_rows(out)[(INVERTER, AGED)][3:]
    assert total_text.startswith("+3.000 ps against 6.000 ps (0.50 of the bound), Y_A cell_rise")
    assert shift_text.startswith("+0.450 ps against 0.500 ps (0.90 of the bound), Y_A fall_transition")


@pytest.mark.parametrize("absent, present", [("total", "shift"), ("shift", "total")])
def test_kind_absent_from_an_aged_verdict(run, capsys, absent, present):
    data = aged_verdict()
    del data["cells"][INVERTER]["worst_of_kind"][absent]
    write_aged(run, data)
    status, out, err = report_main(run, capsys)
    assert status == 0, err
    columns = dict(zip(("total", "shift"), table_rows(out)[(INVERTER, AGED)][3:]))
    assert columns[absent] == f"no {absent} point judged"
    assert " ps against " in columns[present]


def test_cell_without_judged_points_shows_its_summary(run, capsys):
    data = aged_verdict()
    data["cells"][INVERTER].update(passed=False, points=0, misses=0, worst=[], worst_of_kind={},
                                   summary="no aged fragment: stave age left the cell out")
    write_aged(run, data)
    status, out, err = report_main(run, capsys)
    assert status == 0, err
    _, _, passed, total, shift = table_rows(out)[(INVERTER, AGED)]
    assert passed == "MISS"
    assert total == shift == "no aged fragment: stave age left the cell out"


def test_report_as_a_module(run):
    signoff, check, out = run
    env = dict(os.environ, PYTHONPATH=str(PROJECT))
    done = subprocess.run([sys.executable, "-m", "stave.report", "--signoff", str(signoff), "--check", str(check),
                           "--out", str(out)], env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout == out.read_text()


# BAD INPUT

def fails(run, capsys, name: str, corner="tt"):
    status, out, err = report_main(run, capsys, corner)
    assert status == 2
    assert out == ""
    assert err.startswith("stave.report: error: ") and err.count("\n") == 1
    assert name in err
    assert not run[2].exists()
    return err


def test_missing_signoff_report_fails(run, capsys):
    (run[0] / "report.json").unlink()
    assert "missing signoff report" in fails(run, capsys, str(run[0] / "report.json"))


def test_garbled_signoff_report_fails(run, capsys):
    (run[0] / "report.json").write_text('{"figures": {')
    assert "is not JSON" in fails(run, capsys, str(run[0] / "report.json"))


def test_signoff_report_without_arcs_fails(run, capsys):
    data = signoff_report()
    del data["checks"]["arcs"]
    (run[0] / "report.json").write_text(json.dumps(data))
    assert "no checks.arcs.items" in fails(run, capsys, str(run[0] / "report.json"))


def test_item_without_ngspice_values_fails(run, capsys):
    items = signoff_report()["checks"]["arcs"]["items"]
    del items[1]["ngspice_ps"]
    (run[0] / "report.json").write_text(json.dumps(signoff_report(items)))
    assert "has table_ps but no ngspice_ps" in fails(run, capsys, str(run[0] / "report.json"))


def test_missing_figure_of_the_fresh_corner_fails(run, capsys):
    (run[0] / "report.json").write_text(json.dumps(signoff_report(figures={})))
    assert "kit_median_error_tt_plain_pct" in fails(run, capsys, str(run[0] / "report.json"))


def test_missing_reference_table_fails(run, capsys):
    (run[0] / "models" / "reference.tt.csv").unlink()
    assert "missing kit reference table" in fails(run, capsys, str(run[0] / "models" / "reference.tt.csv"))


def test_garbled_reference_table_stops_the_report(run, capsys):
    path = run[0] / "models" / "reference.tt.csv"
    path.write_text(path.read_text() + "sg13g2_inv_1,A-Y,combinational,cell_rise,0 1,12.0\n")
    fails(run, capsys, f"{path}:7")


def test_verdict_without_cells_fails(run, capsys):
    path = run[1] / AGED_LIBRARY / "verdict.json"
    data = aged_verdict()
    del data["cells"]
    path.write_text(json.dumps(data))
    assert "has no cells" in fails(run, capsys, str(path))


def test_missing_fresh_verdict_fails(run, capsys):
    path = run[1] / FRESH / "verdict.json"
    path.unlink()
    assert "missing verdict" in fails(run, capsys, str(path))


def test_garbled_verdict_fails(run, capsys):
    path = run[1] / FRESH / "verdict.json"
    path.write_text(path.read_text()[:-20])
    assert "is not JSON" in fails(run, capsys, str(path))


def test_verdict_point_without_bound_fails(run, capsys):
    path = run[1] / AGED_LIBRARY / "verdict.json"
    data = aged_verdict()
    del data["cells"][NAND]["worst_of_kind"]["total"]["bound_ps"]
    path.write_text(json.dumps(data))
    assert f"cell {NAND}: worst total point has no bound_ps" in fails(run, capsys, str(path))


@pytest.mark.parametrize("library, verdict_of", [(FRESH, fresh_verdict), (AGED_LIBRARY, aged_verdict)])
def test_verdict_without_worst_of_kind_fails(run, capsys, library, verdict_of):
    path = run[1] / library / "verdict.json"
    data = verdict_of()
    del data["cells"][NAND]["worst_of_kind"]
    path.write_text(json.dumps(data))
    assert f"cell {NAND} has no worst_of_kind object" in fails(run, capsys, str(path))


def test_verdict_with_worst_of_kind_not_an_object_fails(run, capsys):
    path = run[1] / FRESH / "verdict.json"
    data = fresh_verdict()
    data["cells"][INVERTER]["worst_of_kind"] = data["cells"][INVERTER]["worst"]
    path.write_text(json.dumps(data))
    assert f"cell {INVERTER} has no worst_of_kind object" in fails(run, capsys, str(path))


def test_verdict_with_another_kind_fails(run, capsys):
    path = run[1] / AGED_LIBRARY / "verdict.json"
    data = aged_verdict()
    data["cells"][INVERTER]["worst_of_kind"]["delay"] = point("delay", 1.0, 2.0)
    path.write_text(json.dumps(data))
    assert "worst_of_kind names 'delay', neither total nor shift" in fails(run, capsys, str(path))


def test_verdict_point_under_the_wrong_kind_fails(run, capsys):
    path = run[1] / AGED_LIBRARY / "verdict.json"
    data = aged_verdict()
    entry = data["cells"][NAND]["worst_of_kind"]
    entry["total"], entry["shift"] = entry["shift"], entry["total"]
    path.write_text(json.dumps(data))
    assert "worst total point: kind is 'shift', not total" in fails(run, capsys, str(path))


def test_signoff_corner_without_verdict_fails(run, capsys):
    shutil.rmtree(run[1] / AGED_LIBRARY)
    assert f"at corner {AGED}" in fails(run, capsys, str(run[0] / "report.json"))


def test_signoff_cell_the_check_did_not_judge_fails(run, capsys):
    items = signoff_report()["checks"]["arcs"]["items"]
    items.append(arc("sg13g2_buf_1/tt/delay/A-X/rise", 100.0, [100.0]))
    (run[0] / "report.json").write_text(json.dumps(signoff_report(items)))
    assert "names sg13g2_buf_1" in fails(run, capsys, str(run[0] / "report.json"))


def test_verdict_in_the_folder_of_another_library_fails(run, capsys):
    path = run[1] / AGED_LIBRARY / "verdict.json"
    data = aged_verdict()
    data["corner"] = "tt_10y_p020_k10"
    data["library"] = f"{FRESH}_10y_p020_k10"
    path.write_text(json.dumps(data))
    assert "not the library of its folder" in fails(run, capsys, str(path))


def test_unknown_corner_fails(run, capsys):
    assert "unknown corner" in fails(run, capsys, "nocorner", corner="nocorner")
