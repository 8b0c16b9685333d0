import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stave.age import Condition, aged_tables, cell_shifts

PROJECT = Path(__file__).resolve().parent.parent
FRESH = "stave_sg13g2_tt_1p20V_25C"
AGED_CORNER = "tt_10y_p058_k30"
AGED = f"{FRESH}_10y_p058_k30"

pytestmark = pytest.mark.built


@pytest.fixture(scope="module")
def build() -> Path:
    folder = Path(os.environ.get("STAVE_BUILD", PROJECT / "build"))
    assert (folder / "sim" / "tt").is_dir(), f"{folder} holds no sample flow; run make sample first"
    return folder


def read(path: Path) -> dict:
    assert path.is_file(), f"{path} is missing"
    return json.loads(path.read_text())


# ORDER OF AGEING

# Both pMOS of nand2_2 are driven by the inputs, so a low probability of 1 stresses
# them more: at 0.2 each carries 30 mV * 8 ** (1/6) = 42.4 mV, at 0.8 only 33.7 mV
def rise_ageing(build: Path, cell: str) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    record = read(build / "sim" / "tt" / f"{cell}.json")
    fit = read(build / "fit" / "tt" / f"{cell}.json")
    low = aged_tables(record, fit, cell_shifts(record, Condition(10, "0.2", 30)))
    high = aged_tables(record, fit, cell_shifts(record, Condition(10, "0.8", 30)))
    found = {}
    for arc in record["arcs"]:
        fresh = np.asarray(arc["shifts"]["0"]["cell_rise"])
        found[arc["id"]] = (low[arc["id"]]["cell_rise"] - fresh, high[arc["id"]]["cell_rise"] - fresh)
    return found


def test_nand2_rise_arcs_age_more_at_low_probability(build):
    for arc, (low, high) in rise_ageing(build, "sg13g2_nand2_2").items():
        assert np.all(high > 0), f"{arc}: a rise entry does not age at probability 0.8"
        assert np.all(low > high), f"{arc}: a rise entry ages less at 0.2 than at 0.8"


# XP0 is gated by A and stressed while A = 0, XP1 by the inverted node net1 and
# stressed while A = 1. At 0.2 XP0 carries 30 mV * 8 ** (1/6) = 42.4 mV and XP1
# 30 mV * 2 ** (1/6) = 33.7 mV, at 0.8 the two shifts swap. Only the order is
# asserted: at slow input slews the aged rise is faster than the fresh one at both
# probabilities, because the weaker XP0 lets net1 fall sooner.
def test_buf8_rise_arcs_age_less_at_low_probability(build):
    for arc, (low, high) in rise_ageing(build, "sg13g2_buf_8").items():
        assert np.all(low < high), f"{arc}: a rise entry ages more at 0.2 than at 0.8"


# DERATE SDC

def test_opensta_reads_derate_sdc(build, tmp_path):
    sta = shutil.which("sta")
    assert sta is not None, "sta is not on PATH"
    fresh = build / "lib" / "tt" / f"{FRESH}.lib"
    aged = build / "lib" / AGED_CORNER / f"{AGED}.lib"
    sdc = build / "sdc" / f"{AGED}.sdc"
    for path in (fresh, aged, sdc):
        assert path.is_file(), f"{path} is missing"
    netlist = tmp_path / "top.v"
    netlist.write_text(
        "module top (a, b, y);\n  input a, b;\n  output y;\n  wire n;\n"
        "  sg13g2_inv_1 u0 (.A(a), .Y(n));\n"
        "  sg13g2_nand2_2 u1 (.A(n), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "derate.tcl"
    script.write_text(
        f"read_liberty {fresh}\nread_liberty {aged}\n"
        f"read_verilog {netlist}\nlink_design top\n"
        "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_outputs]\n"
        "set_input_delay 0 [all_inputs]\nset_output_delay 0 [all_outputs]\n"
        "report_checks -unconstrained -digits 4 -format end\n"
        f"read_sdc {sdc}\n"
        "report_checks -unconstrained -digits 4 -format end\n"
        "puts done\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert output.rstrip().endswith("done"), output
