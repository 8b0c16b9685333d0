import os
from pathlib import Path

import pytest

import stave.kit
from named_arc import (AGED_LIBRARY, FRESH_LIBRARY, NamedArcError, Point, compare, format_rows,
                       fragment_path, measured_delay, named_subcircuit, read_cell_rise, run_points)

PROJECT = Path(__file__).resolve().parent.parent

# AGEING CONDITION
YEARS = 10
PROBABILITY = 0.2
K_MV = 10.0
EXPONENT = 1 / 6

# Both pMOS of nand2_2 have their source at VDD, so each is stressed whenever its own
# gate input is 0, which has probability 1 - p
STRESS = 1 - PROBABILITY
DVT_MV = K_MV * (STRESS * YEARS) ** EXPONENT


def build_folder() -> Path:
    return Path(os.environ.get("NAMED_ARC_BUILD", PROJECT / "build" / "named_arc"))


# NAMED ARC

@pytest.mark.named_arc
@pytest.mark.ngspice
def test_named_arc_shift_matches_ngspice(kit, tmp_path):
    assert DVT_MV == pytest.approx(14.142, abs=5e-4)

    build = build_folder()
    fresh = read_cell_rise(fragment_path(build, FRESH_LIBRARY))
    aged = read_cell_rise(fragment_path(build, AGED_LIBRARY))
    assert (aged.index_1, aged.index_2) == (fresh.index_1, fresh.index_2), \
        "named arc: the aged cell_rise grid differs from the fresh one"
    load_pf = fresh.index_2[-1]
    stave_ps = [(aged_ns - fresh_ns) * 1e3 for aged_ns, fresh_ns in zip(aged.column(-1), fresh.column(-1))]

    dvt = DVT_MV * 1e-3
    points = [Point(slew * 1e-9, load_pf * 1e-12, shift, shift) for slew in fresh.index_1 for shift in (0.0, dvt)]
    delays = run_points(kit, tmp_path, points)
    spice_ps = [(aged_delay - fresh_delay) * 1e12 for fresh_delay, aged_delay in zip(delays[::2], delays[1::2])]

    rows = compare(stave_ps, spice_ps)
    table = format_rows(fresh.index_1, rows)
    print(f"\nsg13g2_nand2_2 A to Y cell_rise (B=1) at {load_pf:g} pF, dVt {DVT_MV:.3f} mV\n{table}")
    assert all(row.passed for row in rows), f"named arc: shift outside the bound\n{table}"


# BOUND

@pytest.mark.parametrize("stave_ps, spice_ps, passed", [
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
    (-21.99, -20.0, True), (-22.01, -20.0, False), (-18.01, -20.0, True), (-17.99, -20.0, False),
    (20.0, -20.0, False), (-20.0, 20.0, False),
    (3.49, 3.0, True), (3.51, 3.0, False), (2.51, 3.0, True), (2.49, 3.0, False),
    (-3.49, -3.0, True), (-3.51, -3.0, False), (-2.51, -3.0, True), (-2.49, -3.0, False),
    (0.49, 0.0, True), (-0.51, 0.0, False),
])
def test_bound_at_its_limits(stave_ps, spice_ps, passed):
    [row] = compare([stave_ps], [spice_ps])
    assert row.passed is passed


@pytest.mark.parametrize("spice_ps, bound_ps", [(4.0, 0.5), (6.0, 0.6), (-6.0, 0.6), (-4.0, 0.5)])
def test_bound_is_the_greater_of_relative_and_floor(spice_ps, bound_ps):
    [row] = compare([spice_ps], [spice_ps])
    assert row.bound_ps == pytest.approx(bound_ps)


@pytest.mark.parametrize("stave_ps, expected", [
    ([25.0, 40.0], [True, False]),
    ([40.0, 25.0], [False, True]),
])
def test_each_row_is_judged_on_its_own(stave_ps, expected):
    rows = compare(stave_ps, [25.0, 25.0])
    assert [row.passed for row in rows] == expected


@pytest.mark.parametrize("stave_ps, spice_ps", [
    ([1.0, 2.0], [1.0]), ([], []), ([float("nan")], [1.0]), ([1.0], [float("inf")]),
])
def test_bound_refuses_bad_shift_lists(stave_ps, spice_ps):
    with pytest.raises(NamedArcError):
        compare(stave_ps, spice_ps)


# FRAGMENT READER

FRAGMENT = """cell (sg13g2_nand2_2) {
  area : 10.8864;
  pin (Y) {
    direction : output;
    function : "!B|!A";
    timing () {
      related_pin : "B";
      when : "A";
      cell_rise (delay_template_2x3) {
        index_1 ("0.0186, 2.5074");
        index_2 ("0.001, 0.0468, 0.6");
        values ( \\
          "9.1, 9.2, 9.3", \\
          "9.4, 9.5, 9.6" \\
        );
      }
    }
    timing () {
      related_pin : "A";
      timing_sense : negative_unate;
      when : "B";
      cell_fall (delay_template_2x3) {
        index_1 ("0.0186, 2.5074");
        index_2 ("0.001, 0.0468, 0.6");
        values ( \\
          "8.1, 8.2, 8.3", \\
          "8.4, 8.5, 8.6" \\
        );
      }
      cell_rise (delay_template_2x3) {
        index_1 ("0.0186, 2.5074");
        index_2 ("0.001, 0.0468, 0.6");
        values ( \\
          "0.018196, 0.0829658, 0.844418", \\
          "0.069235, 0.497813, 1.92406" \\
        );
      }
    }
  }
}
"""


def write_fragment(folder: Path, text: str) -> Path:
    path = folder / "sg13g2_nand2_2.lib"
    path.write_text(text)
    return path


def test_reader_picks_the_a_when_b_cell_rise(tmp_path):
    table = read_cell_rise(write_fragment(tmp_path, FRAGMENT))
    assert table.index_1 == [0.0186, 2.5074]
    assert table.index_2 == [0.001, 0.0468, 0.6]
    assert table.column(-1) == [0.844418, 1.92406]


def test_reader_refuses_a_missing_fragment(tmp_path):
    with pytest.raises(NamedArcError, match="does not exist"):
        read_cell_rise(tmp_path / "sg13g2_nand2_2.lib")


@pytest.mark.parametrize("old, new, message", [
    ('related_pin : "A";', 'related_pin : "C";', "found 0"),
    ('"0.069235, 0.497813, 1.92406"', '"0.069235, 0.497813"', "rows of 3 and 2 numbers"),
    ('"0.069235, 0.497813, 1.92406"', '"0.069235, 0.49x813, 1.92406"', "not a list of numbers"),
    ('"0.069235, 0.497813, 1.92406"', '"0.069235, 0.497813, nan"', "not finite"),
    ('"0.018196, 0.0829658, 0.844418", \\\n', '', "1 rows of 3"),
    ('index_2 ("0.001, 0.0468, 0.6");\n        values ( \\\n          "0.0', 'values ( \\\n          "0.0',
     "expected one index_2"),
    ('index_1 ("0.0186, 2.5074");\n        index_2 ("0.001, 0.0468, 0.6");\n        values ( \\\n          "0.0',
     'index_1 ("2.5074, 0.0186");\n        index_2 ("0.001, 0.0468, 0.6");\n        values ( \\\n          "0.0',
     "rise strictly"),
    ('"0.069235, 0.497813, 1.92406" \\\n        );\n      }\n    }\n  }\n}\n', '"0.069235, 0.497813, 1.92406"',
     "closing brace"),
])
def test_reader_refuses_a_garbled_fragment(tmp_path, old, new, message):
    assert FRAGMENT.count(old) == 1
    with pytest.raises(NamedArcError, match=message):
        read_cell_rise(write_fragment(tmp_path, FRAGMENT.replace(old, new)))


def test_reader_refuses_two_matching_groups(tmp_path):
    start = FRAGMENT.index('    timing () {\n      related_pin : "A"')
    end = FRAGMENT.index("  }\n}\n")
    doubled = FRAGMENT[:end] + FRAGMENT[start:end] + FRAGMENT[end:]
    with pytest.raises(NamedArcError, match="found 2"):
        read_cell_rise(write_fragment(tmp_path, doubled))


# SUBCIRCUIT EDIT

def test_each_pmos_gate_gets_its_own_port(kit):
    original = stave.kit.subcircuit(kit, "sg13g2_nand2_2").splitlines()
    named = named_subcircuit("\n".join(original)).splitlines()
    assert named[0] == ".subckt named_nand2_2 Y A B VDD VSS GA GB"
    devices = {line.split()[0]: line.split() for line in named[1:-1]}
    kit_devices = {line.split()[0]: line.split() for line in original[1:-1]}
    assert devices["XP0"][2] == "GA" and devices["XP1"][2] == "GB"
    assert devices["XN0"] == kit_devices["XN0"] and devices["XN1"] == kit_devices["XN1"]
    for name in ("XP0", "XP1"):
        assert devices[name][:2] + devices[name][3:] == kit_devices[name][:2] + kit_devices[name][3:]


NAND = """.subckt sg13g2_nand2_2 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n
XN1 net1 B VSS VSS sg13_lv_nmos w=1.44u l=130.00n
XN0 Y A net1 VSS sg13_lv_nmos w=1.44u l=130.00n
.ends
"""


@pytest.mark.parametrize("old, new, message", [
    ("XP0 Y A VDD", "XP0 Y B VDD", "XP0 gate is on B"),
    ("XP1 Y B VDD", "XP2 Y B VDD", "XP2 has no named gate port"),
    ("XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n\n", "", "XP0 not found"),
    ("Y A B VDD VSS\n", "Y B A VDD VSS\n", "expected Y A B VDD VSS"),
    ("sg13_lv_nmos w=1.44u l=130.00n\n.ends", "sg13_hv_nmos w=1.44u l=130.00n\n.ends", "model sg13_hv_nmos"),
    (".ends\n", "", "one .subckt"),
])
def test_edit_refuses_an_unexpected_netlist(old, new, message):
    assert NAND.count(old) == 1
    with pytest.raises(NamedArcError, match=message):
        named_subcircuit(NAND.replace(old, new))


# MEASUREMENT

LOG = """  Measurements for Transient Analysis

delay               =  8.444838e-10 targ=  9.599838e-10 trig=  1.155000e-10

ngspice-45 done
"""

FAILED_LOG = """  Measurements for Transient Analysis


Error: measure  delay  trig(TARG) : out of interval
 .meas tran delay trig v(a) val=0.6 fall=1 targ v(y) val=2 rise=1 failed!

ngspice-45 done
"""


def test_measured_delay_is_read():
    assert measured_delay(LOG) == pytest.approx(8.444838e-10, rel=1e-9, abs=0)


@pytest.mark.parametrize("log, message", [
    (FAILED_LOG, "failed"),
    ("ngspice-45 done\n", "found 0"),
    (LOG + LOG, "found 2"),
    (LOG.replace("8.444838e-10", "-8.444838e-10"), "not a positive time"),
    (LOG.replace("8.444838e-10", "8.44x838e-10"), "not a number"),
])
def test_measured_delay_refuses_a_missing_or_failed_measurement(log, message):
    with pytest.raises(NamedArcError, match=message):
        measured_delay(log)
