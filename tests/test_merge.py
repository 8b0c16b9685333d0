import json
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from stave import merge as merge_module
from stave import pending as pending_module
from stave.files import read_text
from stave.merge import MergeError, VerdictError, merge, read_verdict
from stave.pending import read_pending

REPOSITORY = Path(__file__).resolve().parents[1]
FRESH = "stave_sg13g2_tt_1p20V_25C"
AGED = "stave_sg13g2_tt_1p20V_25C_10y_p058_k30"
AGED_CORNER = "tt_10y_p058_k30"
NAND_SUMMARY = ("3 of 1624 points miss; worst shift error +0.81 ps against a 0.50 ps bound "
                "(A-Y@B cell_rise, 2.51 ns, 0.18 pF, 27 mV)")
INV_SUMMARY = ("worst total error -0.41 ps against a 2.00 ps bound, "
               "worst shift error +0.12 ps against a 0.50 ps bound")

VERDICT_TEXT = f"""{{
  "library": "{AGED}",
  "corner": "{AGED_CORNER}",
  "passed": false,
  "cells": {{
    "sg13g2_inv_1": {{"passed": true, "points": 812, "misses": 0,
                     "summary": "{INV_SUMMARY}"}},
    "sg13g2_nand2_2": {{"passed": false, "points": 1624, "misses": 3,
                       "summary": "{NAND_SUMMARY}"}}
  }}
}}
"""

HEADER = """library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
"""

# INV_1 on a 2 x 2 grid, NAND2_2 and BUF_1 on 3 x 3
FRAGMENTS = {
    "sg13g2_inv_1": """cell (sg13g2_inv_1) {
  area : 5.4432;
  pin (A) {
    direction : input;
    capacitance : 0.003;
  }
  pin (Y) {
    direction : output;
    function : "!A";
    timing () {
      related_pin : "A";
      cell_rise (delay_template_2x2) {
        index_1 ("0.02, 0.3");
        index_2 ("0.001, 0.02");
        values ("0.011, 0.012", "0.021, 0.022");
      }
    }
  }
}
""",
    "sg13g2_nand2_2": """cell (sg13g2_nand2_2) {
  area : 10.8864;
  pin (A) {
    direction : input;
    capacitance : 0.0057;
  }
  pin (B) {
    direction : input;
    capacitance : 0.0061;
  }
  pin (Y) {
    direction : output;
    function : "!(A&B)";
    timing () {
      related_pin : "A";
      cell_rise (delay_template_3x3) {
        index_1 ("0.02, 0.3, 2.5");
        index_2 ("0.001, 0.02, 0.2");
        values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
      }
    }
  }
}
""",
    "sg13g2_buf_1": """cell (sg13g2_buf_1) {
  area : 7.2576;
  pin (A) {
    direction : input;
    capacitance : 0.0032;
  }
  pin (X) {
    direction : output;
    function : "A";
    timing () {
      related_pin : "A";
      cell_rise (delay_template_3x3) {
        index_1 ("0.02, 0.3, 2.5");
        index_2 ("0.001, 0.02, 0.2");
        values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
      }
    }
  }
}
""",
}


def verdict_data(library, corner, cells):
    entries = {name: {"passed": passed, "points": 812, "misses": 0 if passed else 3,
                      "summary": INV_SUMMARY if passed else NAND_SUMMARY}
               for name, passed in cells.items()}
    return {"library": library, "corner": corner, "passed": all(cells.values()), "cells": entries}


def write_verdict(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2))
    return path


# FIXTURES

@pytest.fixture
def build(tmp_path):
    header = tmp_path / "header.lib"
    header.write_text(HEADER.format(name=AGED))
    fragments = {}
    for name, text in FRAGMENTS.items():
        fragments[name] = tmp_path / "cells" / f"{name}.lib"
        fragments[name].parent.mkdir(exist_ok=True)
        fragments[name].write_text(text)
    out = tmp_path / "lib" / f"{AGED}.lib"
    out.parent.mkdir()
    return header, fragments, out


def merge_run(header, out, fragments, verdict=None, present=False):
    command = [sys.executable, "-m", "stave.merge", "--header", str(header), "--out", str(out)]
    if verdict is not None:
        command += ["--verdict", str(verdict)]
    if present:
        command.append("--present")
    return subprocess.run(command + [str(path) for path in fragments],
                          cwd=REPOSITORY, capture_output=True, text=True)


def cell_names(path):
    library = parse_liberty(path.read_text())
    return [str(group.args[0]).strip('"') for group in library.get_groups("cell")]


# VERDICT FILE

def test_read_verdict_of_the_fixed_format(tmp_path):
    path = tmp_path / "verdict.json"
    path.write_text(VERDICT_TEXT)
    verdict = read_verdict(path)
    assert (verdict.library, verdict.corner, verdict.passed) == (AGED, AGED_CORNER, False)
    assert verdict.cells["sg13g2_inv_1"].passed is True
    assert verdict.cells["sg13g2_nand2_2"].passed is False
    assert verdict.cells["sg13g2_nand2_2"].summary == NAND_SUMMARY


GARBLED = {
    "not JSON": "library: stave",
    "truncated": VERDICT_TEXT[:len(VERDICT_TEXT) // 2],
    "empty": "",
    "a list": "[]",
    "no library": {"corner": AGED_CORNER, "passed": True, "cells": {}},
    "no corner": {"library": AGED, "passed": True, "cells": {}},
    "no passed": {"library": AGED, "corner": AGED_CORNER, "cells": {}},
    "no cells": {"library": AGED, "corner": AGED_CORNER, "passed": True},
    "passed as text": {"library": AGED, "corner": AGED_CORNER, "passed": "false", "cells": {}},
    "passed as number": {"library": AGED, "corner": AGED_CORNER, "passed": 0, "cells": {}},
    "cells as list": {"library": AGED, "corner": AGED_CORNER, "passed": True, "cells": []},
    "cell without passed": {"library": AGED, "corner": AGED_CORNER, "passed": False,
                            "cells": {"sg13g2_inv_1": {"summary": INV_SUMMARY}}},
    "cell without summary": {"library": AGED, "corner": AGED_CORNER, "passed": False,
                             "cells": {"sg13g2_inv_1": {"passed": False}}},
    "cell passed as text": {"library": AGED, "corner": AGED_CORNER, "passed": False,
                            "cells": {"sg13g2_inv_1": {"passed": "yes", "summary": INV_SUMMARY}}},
    "empty summary": {"library": AGED, "corner": AGED_CORNER, "passed": False,
                      "cells": {"sg13g2_inv_1": {"passed": False, "summary": " "}}},
    "passed with a failed cell": {"library": AGED, "corner": AGED_CORNER, "passed": True,
                                  "cells": {"sg13g2_inv_1": {"passed": False, "summary": NAND_SUMMARY}}},
    "corner with a space": {"library": AGED, "corner": "tt 10y", "passed": True, "cells": {}},
    "cell judged twice": VERDICT_TEXT.replace('"sg13g2_nand2_2"', '"sg13g2_inv_1"'),
}


@pytest.mark.parametrize("content", GARBLED.values(), ids=GARBLED.keys())
def test_read_verdict_refuses_garbled(tmp_path, content):
    path = tmp_path / "verdict.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    with pytest.raises(VerdictError):
        read_verdict(path)


def test_read_verdict_refuses_missing(tmp_path):
    with pytest.raises(VerdictError, match="missing verdict"):
        read_verdict(tmp_path / "verdict.json")


# MERGE WITH A VERDICT

@pytest.mark.parametrize("failed, kept", [("sg13g2_nand2_2", "sg13g2_inv_1"),
                                          ("sg13g2_inv_1", "sg13g2_nand2_2")])
def test_failed_cell_left_out(build, tmp_path, failed, kept):
    header, fragments, out = build
    verdict = write_verdict(tmp_path / "verdict.json",
                            verdict_data(AGED, AGED_CORNER, {failed: False, kept: True}))
    run = merge_run(header, out, [fragments["sg13g2_inv_1"], fragments["sg13g2_nand2_2"]], verdict)
    assert run.returncode == 0, run.stderr
    assert run.stderr.splitlines() == [f"stave.merge: {failed} left out of {AGED}: {NAND_SUMMARY}"]
    assert cell_names(out) == [kept]


def test_left_out_cell_takes_its_template_along(build, tmp_path):
    header, fragments, out = build
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": True, "sg13g2_nand2_2": False}))
    left_out = merge(header, [fragments["sg13g2_inv_1"], fragments["sg13g2_nand2_2"]], out, verdict)
    assert left_out == [("sg13g2_nand2_2", AGED, NAND_SUMMARY)]
    text = out.read_text()
    assert "lu_table_template (delay_template_2x2)" in text
    assert "delay_template_3x3" not in text


def test_all_cells_passed(build, tmp_path):
    header, fragments, out = build
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": True, "sg13g2_nand2_2": True}))
    run = merge_run(header, out, [fragments["sg13g2_inv_1"], fragments["sg13g2_nand2_2"]], verdict)
    assert run.returncode == 0 and run.stderr == ""
    assert cell_names(out) == ["sg13g2_inv_1", "sg13g2_nand2_2"]


def test_merge_without_verdict_is_unchanged(build):
    header, fragments, out = build
    assert merge(header, [fragments["sg13g2_nand2_2"], fragments["sg13g2_inv_1"]], out) == []
    assert cell_names(out) == ["sg13g2_nand2_2", "sg13g2_inv_1"]


def test_cell_missing_from_verdict_fails(build, tmp_path):
    header, fragments, out = build
    out.write_text("library (stale) {\n}\n")
    verdict = write_verdict(tmp_path / "verdict.json",
                            verdict_data(AGED, AGED_CORNER, {"sg13g2_inv_1": True}))
    run = merge_run(header, out, [fragments["sg13g2_inv_1"], fragments["sg13g2_nand2_2"]], verdict)
    assert run.returncode == 2
    assert "does not judge sg13g2_nand2_2" in run.stderr
    assert not out.exists()


def test_verdict_of_another_library_fails(build, tmp_path):
    header, fragments, out = build
    out.write_text("library (stale) {\n}\n")
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        FRESH, "tt", {"sg13g2_inv_1": True, "sg13g2_nand2_2": True}))
    run = merge_run(header, out, [fragments["sg13g2_inv_1"], fragments["sg13g2_nand2_2"]], verdict)
    assert run.returncode == 2
    assert f"judges library {FRESH}" in run.stderr and f"is library {AGED}" in run.stderr
    assert not out.exists()


def test_missing_verdict_fails(build, tmp_path):
    header, fragments, out = build
    out.write_text("library (stale) {\n}\n")
    run = merge_run(header, out, [fragments["sg13g2_inv_1"]], tmp_path / "absent.json")
    assert run.returncode == 2 and "missing verdict" in run.stderr
    assert not out.exists()


@pytest.mark.parametrize("content", [GARBLED["not JSON"], GARBLED["cell without summary"]],
                         ids=["not JSON", "cell without summary"])
def test_garbled_verdict_fails(build, tmp_path, content):
    header, fragments, out = build
    out.write_text("library (stale) {\n}\n")
    verdict = tmp_path / "verdict.json"
    verdict.write_text(content if isinstance(content, str) else json.dumps(content))
    run = merge_run(header, out, [fragments["sg13g2_inv_1"]], verdict)
    assert run.returncode == 2 and f"verdict {verdict}" in run.stderr
    assert not out.exists()


def test_all_cells_left_out_fails(build, tmp_path):
    header, fragments, out = build
    out.write_text("library (stale) {\n}\n")
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": False, "sg13g2_nand2_2": False}))
    run = merge_run(header, out, [fragments["sg13g2_inv_1"], fragments["sg13g2_nand2_2"]], verdict)
    assert run.returncode == 2
    assert "fails every cell given (sg13g2_inv_1, sg13g2_nand2_2)" in run.stderr
    assert not out.exists()


def test_present_with_verdict(build, tmp_path):
    header, fragments, out = build
    fragments["sg13g2_nand2_2"].unlink()
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": True, "sg13g2_nand2_2": True, "sg13g2_buf_1": False}))
    run = merge_run(header, out, [fragments["sg13g2_nand2_2"], fragments["sg13g2_inv_1"],
                                  fragments["sg13g2_buf_1"]], verdict, present=True)
    assert run.returncode == 0, run.stderr
    assert run.stderr.splitlines() == [
        f"stave.merge: sg13g2_nand2_2 left out of {out.name}: no fragment {fragments['sg13g2_nand2_2']}",
        f"stave.merge: sg13g2_buf_1 left out of {AGED}: {NAND_SUMMARY}"]
    assert cell_names(out) == ["sg13g2_inv_1"]


def test_present_with_verdict_and_no_passing_fragment_fails(build, tmp_path):
    header, fragments, out = build
    fragments["sg13g2_nand2_2"].unlink()
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": False, "sg13g2_nand2_2": True}))
    run = merge_run(header, out, [fragments["sg13g2_nand2_2"], fragments["sg13g2_inv_1"]],
                    verdict, present=True)
    assert run.returncode == 2 and "fails every cell given (sg13g2_inv_1)" in run.stderr
    assert not out.exists()


def test_merge_verdict_error_is_a_merge_error(build, tmp_path):
    header, fragments, out = build
    with pytest.raises(MergeError, match="missing verdict"):
        merge(header, [fragments["sg13g2_inv_1"]], out, tmp_path / "absent.json")


def test_merge_command_line_prints_left_out_cells(build, tmp_path, capsys):
    header, fragments, out = build
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": True, "sg13g2_nand2_2": False}))
    status = merge_module.main(["--header", str(header), "--out", str(out), "--verdict", str(verdict),
                                str(fragments["sg13g2_inv_1"]), str(fragments["sg13g2_nand2_2"])])
    assert status == 0
    assert capsys.readouterr().err == f"stave.merge: sg13g2_nand2_2 left out of {AGED}: {NAND_SUMMARY}\n"


# PENDING LIST

PENDING_OTHERS = """project:cells:sg13g2_o21ai_1  not characterised yet
# rows of stave check

project:features:check  stave check is not built yet
project:checks:tt/sg13g2_inv_1  a key that only looks like a check row
"""


def pending_file(path, rows, others=PENDING_OTHERS):
    path.write_text(others + "".join(f"{row}\n" for row in rows))
    return path


@pytest.fixture
def verdicts(tmp_path):
    fresh = write_verdict(tmp_path / "check" / FRESH / "verdict.json", verdict_data(
        FRESH, "tt", {"sg13g2_inv_1": True, "sg13g2_nand2_2": False}))
    aged = write_verdict(tmp_path / "check" / AGED / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": False, "sg13g2_nand2_2": True}))
    return fresh, aged


def pending_main(pending, verdict_paths, capsys):
    status = pending_module.main(["--pending", str(pending)] + [str(path) for path in verdict_paths])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_failed_cell_with_its_row_passes(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}"])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 0, err
    assert out == f"stave.pending: read 1 verdict and 1 left-out cell, each with its row in {pending}\n"


def test_failed_cell_without_its_row_fails(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", [])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 1
    assert f"project:check:tt/sg13g2_nand2_2  left out of {FRESH}: {NAND_SUMMARY}" in err.splitlines()


def test_row_without_reason_fails(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", ["project:check:tt/sg13g2_nand2_2   "])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 1
    assert f"project:check:tt/sg13g2_nand2_2  left out of {FRESH}: {NAND_SUMMARY}" in err.splitlines()


def test_stale_row_of_a_passed_cell_fails(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}",
                                                  "project:check:tt/sg13g2_inv_1  missed once"])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 1
    assert f"{pending}:7: project:check:tt/sg13g2_inv_1 (sg13g2_inv_1 passed in {FRESH})" in err.splitlines()
    assert "nand2_2" not in err


def test_row_for_a_corner_no_verdict_names_is_left_alone(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}",
                                                  "project:check:nokit/sg13g2_nand2_2  missed"])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 0, err
    assert "project:check:nokit/sg13g2_nand2_2 names a cell that no given verdict judged" in out


def test_row_for_a_cell_no_verdict_judged_is_left_alone(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}",
                                                  "project:check:tt/sg13g2_a221oi_1  missed"])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 0, err
    assert "project:check:tt/sg13g2_a221oi_1 names a cell that no given verdict judged" in out


def test_repeated_row_fails(tmp_path, verdicts, capsys):
    row = f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}"
    pending = pending_file(tmp_path / "pending", [row, row])
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 1 and "repeats line 6" in err


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["fresh first", "aged first"])
def test_two_verdicts_with_their_rows_pass(tmp_path, verdicts, capsys, order):
    pending = pending_file(tmp_path / "pending", [
        f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}",
        f"project:check:{AGED_CORNER}/sg13g2_inv_1  {NAND_SUMMARY}"])
    status, out, err = pending_main(pending, [verdicts[index] for index in order], capsys)
    assert status == 0, err
    assert "read 2 verdicts and 2 left-out cells" in out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["fresh first", "aged first"])
def test_two_verdicts_with_swapped_rows_fail(tmp_path, verdicts, capsys, order):
    pending = pending_file(tmp_path / "pending", [
        f"project:check:tt/sg13g2_inv_1  {NAND_SUMMARY}",
        f"project:check:{AGED_CORNER}/sg13g2_nand2_2  {NAND_SUMMARY}"])
    status, out, err = pending_main(pending, [verdicts[index] for index in order], capsys)
    assert status == 1
    lines = err.splitlines()
    assert f"project:check:tt/sg13g2_nand2_2  left out of {FRESH}: {NAND_SUMMARY}" in lines
    assert f"project:check:{AGED_CORNER}/sg13g2_inv_1  left out of {AGED}: {NAND_SUMMARY}" in lines
    assert f"{pending}:6: project:check:tt/sg13g2_inv_1 (sg13g2_inv_1 passed in {FRESH})" in lines
    assert (f"{pending}:7: project:check:{AGED_CORNER}/sg13g2_nand2_2 "
            f"(sg13g2_nand2_2 passed in {AGED})") in lines


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["fresh first", "aged first"])
def test_two_verdicts_with_one_row_missing_fail(tmp_path, verdicts, capsys, order):
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}"])
    status, out, err = pending_main(pending, [verdicts[index] for index in order], capsys)
    assert status == 1
    assert err.splitlines()[1:] == [f"project:check:{AGED_CORNER}/sg13g2_inv_1  left out of {AGED}: {NAND_SUMMARY}"]


def test_two_verdicts_of_one_corner_fail(tmp_path, verdicts, capsys):
    again = write_verdict(tmp_path / "again.json", verdict_data(
        "stave_other", "tt", {"sg13g2_inv_1": True}))
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}"])
    status, out, err = pending_main(pending, [verdicts[0], again], capsys)
    assert status == 2 and "both judge corner tt" in err


def test_other_rows_are_left_alone(tmp_path, capsys):
    verdict = write_verdict(tmp_path / "verdict.json", verdict_data(
        AGED, AGED_CORNER, {"sg13g2_inv_1": True, "sg13g2_nand2_2": True}))
    pending = pending_file(tmp_path / "pending", [
        "project:corners:tt_10y_p058_k30  the aged typical corner is not built yet",
        "project:review:same_path  comes with the path check"])
    status, out, err = pending_main(pending, [verdict], capsys)
    assert status == 0, err
    assert out == f"stave.pending: read 1 verdict and 0 left-out cells, each with its row in {pending}\n"


@pytest.mark.parametrize("content", [
    b"project:check:tt/sg13g2_nand2_2  caf\xe9 au lait\n",
    b"  project:check:tt/sg13g2_nand2_2  an indented row\n",
    b"project:check:tt_sg13g2_nand2_2  no corner\n",
    b"project:check:tt/sg13g2_nand2_2/A  too many parts\n",
], ids=["not UTF-8", "indented", "no slash", "two slashes"])
def test_garbled_pending_fails(tmp_path, verdicts, capsys, content):
    pending = tmp_path / "pending"
    pending.write_bytes(content)
    status, out, err = pending_main(pending, verdicts[:1], capsys)
    assert status == 2 and f"{pending}" in err and out == ""


def test_missing_pending_fails(tmp_path, verdicts, capsys):
    status, out, err = pending_main(tmp_path / "absent", verdicts[:1], capsys)
    assert status == 2 and "missing pending list" in err


@pytest.mark.parametrize("content", [GARBLED["truncated"], GARBLED["passed as text"]],
                         ids=["truncated", "passed as text"])
def test_garbled_verdict_fails_the_pending_check(tmp_path, verdicts, capsys, content):
    verdict = tmp_path / "verdict.json"
    verdict.write_text(content if isinstance(content, str) else json.dumps(content))
    pending = pending_file(tmp_path / "pending", [f"project:check:tt/sg13g2_nand2_2  {NAND_SUMMARY}"])
    status, out, err = pending_main(pending, [verdicts[0], verdict], capsys)
    assert status == 2 and f"verdict {verdict}" in err


def test_missing_verdict_fails_the_pending_check(tmp_path, verdicts, capsys):
    pending = pending_file(tmp_path / "pending", [])
    status, out, err = pending_main(pending, [tmp_path / "absent.json"], capsys)
    assert status == 2 and "missing verdict" in err


def test_pending_check_needs_a_verdict(tmp_path):
    pending = pending_file(tmp_path / "pending", [])
    run = subprocess.run([sys.executable, "-m", "stave.pending", "--pending", str(pending)],
                         cwd=REPOSITORY, capture_output=True, text=True)
    assert run.returncode == 2 and "VERDICT" in run.stderr


def test_pending_command_line(tmp_path, verdicts):
    pending = pending_file(tmp_path / "pending", [])
    run = subprocess.run([sys.executable, "-m", "stave.pending", "--pending", str(pending),
                          str(verdicts[1])], cwd=REPOSITORY, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"project:check:{AGED_CORNER}/sg13g2_inv_1  left out of {AGED}: {NAND_SUMMARY}" in run.stderr


def test_project_pending_list_reads():
    path = REPOSITORY / "signoff" / "pending"
    rows = read_pending(path)
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    assert len(rows) == len(lines)
    assert all(row.reason for row in rows)


# SHARED READER

class OwnError(Exception):
    pass


@pytest.mark.parametrize("content, message", [
    (None, "missing header"), (b"", "empty header"), (b"  \n", "empty header"), (b"\xff\xfe", "cannot read header"),
])
def test_read_text_raises_the_callers_error(tmp_path, content, message):
    path = tmp_path / "header.lib"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(OwnError, match=message):
        read_text(path, "header", OwnError)


def test_read_text_returns_the_text(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text("library (x) {\n")
    assert read_text(path, "header", OwnError) == "library (x) {\n"
