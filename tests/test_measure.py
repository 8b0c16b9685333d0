import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stave.measure import (MeasureError, charge, crossing, delay, settled,
                           transition)
from stave.raw import read_raw

CASES = Path(__file__).parent / "cases"
NS = 1e-9
TOL = 1e-15  # 1 fs: the waveforms are piecewise linear, so only rounding
# pytest.approx adds abs=1e-12 unless told otherwise, which would swamp
# charges of a few fC: every charge check below passes abs=0.


def pwl(t, corners):
    ct, cv = zip(*corners)
    return np.interp(t, ct, cv)


# A 10 ps grid over 8 ns; every PWL corner below lies on it.
T = np.linspace(0.0, 8 * NS, 801)
# Input: rises 1-2 ns (1 ns ramp), falls 5-7 ns (2 ns ramp).
VIN = pwl(T, [(0, 0), (1 * NS, 0), (2 * NS, 1.2), (5 * NS, 1.2), (7 * NS, 0)])
# Output: falls 1.6-2.4 ns (0.8 ns ramp), rises 5.2-6.2 ns (1 ns ramp), so
# the rise reaches 50% at 5.7 ns, before the input's fall does at 6.0 ns.
VOUT = pwl(T, [(0, 1.2), (1.6 * NS, 1.2), (2.4 * NS, 0), (5.2 * NS, 0),
               (6.2 * NS, 1.2)])


# --- crossing -------------------------------------------------------------

def test_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert crossing(t, v, 0.25, "rise") == pytest.approx(0.25, abs=1e-15)
    assert crossing(t, v, 0.25, "fall") == pytest.approx(1.75, abs=1e-15)
    # `after` inside the bracketing interval, before the crossing: taken.
    assert crossing(t, v, 0.5, "rise", after=0.4) == pytest.approx(0.5)
    assert crossing(t, v, 0.5, "rise", after=0.5) == pytest.approx(0.5)
    # ...and past it: the rising crossing is gone.
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, "rise", after=0.51)


def test_crossing_just_short_and_just_past_the_peak():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    hair = 1e-9
    got = crossing(t, v, 1.0 - hair, "rise")
    assert got == pytest.approx(1.0 - hair, abs=1e-15)
    with pytest.raises(MeasureError, match="rise"):
        crossing(t, v, 1.0 + hair, "rise")
    with pytest.raises(MeasureError, match="fall"):
        crossing(t, v, -hair, "fall")


def test_crossing_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    # Touches the level and turns back: reaching it counts as a crossing.
    assert crossing(t, np.array([0.0, 0.5, 0.0, 0.0]), 0.5, "rise") == 1.0
    assert crossing(t, np.array([1.0, 0.5, 1.0, 1.0]), 0.5, "fall") == 1.0
    # Lands on the level, stays, then goes on: the first sample on it.
    assert crossing(t, np.array([0.0, 0.5, 0.5, 1.0]), 0.5, "rise") == 1.0
    # Starting on the level is not a crossing: nothing was beyond it before.
    with pytest.raises(MeasureError):
        crossing(t, np.array([0.5, 1.0, 1.0, 1.0]), 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing(t, np.array([0.5, 0.0, 0.0, 0.0]), 0.5, "fall")


def test_crossing_direction_rule():
    # VOUT falls through 0.6 V first (2 ns): a rising search skips it.
    # VIN rises through it first (1.5 ns): a falling search skips that.
    assert crossing(T, VOUT, 0.6, "rise") == pytest.approx(5.7 * NS, abs=TOL)
    assert crossing(T, VOUT, 0.6, "fall") == pytest.approx(2.0 * NS, abs=TOL)
    assert crossing(T, VIN, 0.6, "fall") == pytest.approx(6.0 * NS, abs=TOL)
    with pytest.raises(MeasureError):
        crossing(T, VIN, 0.6, "rise", after=3 * NS)


def test_crossing_missing_raises_with_context():
    with pytest.raises(MeasureError) as exc:
        crossing(T, VIN, 0.6, "rise", after=3e-9)
    msg = str(exc.value)
    assert "0.6" in msg and "rise" in msg and "3e-09" in msg
    with pytest.raises(MeasureError, match="direction"):
        crossing(T, VIN, 0.6, "up")


@pytest.mark.parametrize("v", [[0.2, 0.9, 0.4], [0.9, 0.2, 0.4]],
                         ids=["least first", "greatest first"])
def test_crossing_missing_names_the_span(v):
    with pytest.raises(MeasureError) as exc:
        crossing(np.array([0.0, 1.0, 2.0]), np.array(v), 1.0, "rise")
    assert "(waveform spans 0.2 to 0.9 over 0 to 2 s)" in str(exc.value)


def test_crossing_rejects_garbled_input():
    with pytest.raises(MeasureError):
        crossing(T, VIN[:-1], 0.6, "rise")
    bad = VIN.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        crossing(T, bad, 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing(T[::-1], VIN, 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing(np.array([0.0]), np.array([0.0]), 0.6, "rise")


# --- delay and transition -----------------------------------------------

def test_delay_rise_in_fall_out():
    # in 50% at 1.5 ns, out 50% at 2.0 ns
    d = delay(T, VIN, VOUT, 1.2, "rise", "fall", after=0.5 * NS)
    assert d == pytest.approx(0.5 * NS, abs=TOL)
    # in 30% at 1.3 ns, out 70% (falling) at 1.84 ns
    d = delay(T, VIN, VOUT, 1.2, "rise", "fall", 0.5 * NS, in_pct=30,
              out_pct=70)
    assert d == pytest.approx(0.54 * NS, abs=TOL)


def test_delay_negative():
    # in falls through 50% at 6.0 ns, out already rose through it at 5.7 ns
    d = delay(T, VIN, VOUT, 1.2, "fall", "rise", after=4 * NS)
    assert d == pytest.approx(-0.3 * NS, abs=TOL)


def test_delay_missing_edge_raises():
    with pytest.raises(MeasureError):
        delay(T, VIN, VOUT, 1.2, "rise", "fall", after=6.5 * NS)
    with pytest.raises(MeasureError):  # input edge missing, output present
        delay(T, VIN, VOUT, 1.2, "rise", "rise", after=3 * NS)


def test_transition_both_edges():
    # VOUT fall, 0.8 ns ramp: 80% at 1.76 ns, 20% at 2.24 ns
    assert transition(T, VOUT, 1.2, "fall", 0.5 * NS) == pytest.approx(
        0.48 * NS, abs=TOL)
    # VOUT rise, 1 ns ramp: 0.6 ns (a swapped edge would give 0.48 ns)
    assert transition(T, VOUT, 1.2, "rise", 0.5 * NS) == pytest.approx(
        0.6 * NS, abs=TOL)
    # VIN fall, 2 ns ramp, 10% to 90%: 1.6 ns
    assert transition(T, VIN, 1.2, "fall", 3 * NS, lower_pct=10,
                      upper_pct=90) == pytest.approx(1.6 * NS, abs=TOL)
    assert transition(T, VIN, 1.2, "rise", 0) == pytest.approx(0.6 * NS,
                                                               abs=TOL)


def test_transition_second_crossing_follows_first():
    # Starts mid-swing and rises through 80% (0.5 ns) with no 20% crossing
    # before it; the measured edge is the later full one, 3-4 ns: 0.6 ns.
    v = pwl(T, [(0, 0.6), (1 * NS, 1.2), (2 * NS, 0), (3 * NS, 0),
                (4 * NS, 1.2)])
    assert transition(T, v, 1.2, "rise", 0) == pytest.approx(0.6 * NS,
                                                             abs=TOL)
    w = 1.2 - v  # the same on a falling edge
    assert transition(T, w, 1.2, "fall", 0) == pytest.approx(0.6 * NS,
                                                             abs=TOL)


def test_transition_incomplete_edge_raises():
    # An edge that stops at 70% of vdd has no 80% crossing.
    v = pwl(T, [(0, 0), (1 * NS, 0), (2 * NS, 0.84)])
    with pytest.raises(MeasureError, match="0.96"):
        transition(T, v, 1.2, "rise", 0)
    with pytest.raises(MeasureError):
        transition(T, VIN, 1.2, "rise", 0, lower_pct=80, upper_pct=20)


# --- charge ---------------------------------------------------------------

def test_charge_constant_current():
    t = np.array([0.0, 0.3, 1.1, 4.0, 7.5, 10.0]) * NS
    i = np.full(t.shape, 2e-3)
    q = charge(t, i, 1.234 * NS, 7.89 * NS)
    assert q == pytest.approx(2e-3 * 6.656 * NS, rel=1e-12, abs=0)


def test_charge_triangle():
    # 0 -> 1 mA over 0-1 ns, back to 0 at 2 ns: area 1 pC
    t = np.array([0.0, 0.5, 1.0, 1.5, 2.0]) * NS
    i = np.array([0.0, 0.5, 1.0, 0.5, 0.0]) * 1e-3

    def q(start, stop):
        return charge(t, i, start * NS, stop * NS)

    assert q(0, 2) == pytest.approx(1e-12, rel=1e-12, abs=0)
    # off-sample ends: minus two corner triangles of 0.5 * 0.25 ns * 0.25 mA
    assert q(0.25, 1.75) == pytest.approx(1e-12 - 2 * 3.125e-14, rel=1e-12,
                                          abs=0)
    # both ends inside one interval: 1 mA/ns * (0.3^2 - 0.1^2) ns^2 / 2
    assert q(0.1, 0.3) == pytest.approx(4e-14, rel=1e-12, abs=0)
    # the rising half only, start off-sample: (1 - 0.25^2) / 2 pC
    assert q(0.25, 1.0) == pytest.approx(4.6875e-13, rel=1e-12, abs=0)
    # the peak inside the window, both ends off-sample, in mA and ns:
    # 0.5 * (0.8 + 1.0) * 0.2 + 0.5 * (1.0 + 0.7) * 0.3 = 0.435 pC
    assert q(0.8, 1.3) == pytest.approx(4.35e-13, rel=1e-12, abs=0)


def test_charge_window_errors():
    t = np.array([0.0, 1.0, 2.0]) * NS
    i = np.ones(3)
    for start, stop in [(-0.1 * NS, 1 * NS), (0, 2.1 * NS), (1 * NS, 1 * NS),
                        (1.5 * NS, 0.5 * NS)]:
        with pytest.raises(MeasureError):
            charge(t, i, start, stop)


def test_capacitance_from_ngspice(tmp_path):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    shutil.copy(CASES / "raw_capacitor.sp", tmp_path)
    proc = subprocess.run([exe, "-b", "raw_capacitor.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    raw = read_raw(tmp_path / "cap.raw")
    t, i = raw.time, raw.vector("i(v1)")
    # i(v1) flows into v1's + terminal: the rising edge (1-1.1 ns) gives a
    # negative integral, -C * 1.2 V; the falling edge (3-3.1 ns) a positive.
    q_rise = charge(t, i, 0.5 * NS, 2.0 * NS)
    q_fall = charge(t, i, 2.5 * NS, 3.9 * NS)
    assert q_rise < 0 < q_fall
    assert -q_rise / 1.2 == pytest.approx(10e-15, rel=0.01, abs=0)
    assert q_fall / 1.2 == pytest.approx(10e-15, rel=0.01, abs=0)


# --- settled --------------------------------------------------------------

def test_settled():
    settled(T, VOUT, 1.2, 0.0, 4 * NS)           # low long before 5.2 ns
    settled(T, VIN, 1.2, 1.2, 2.0 * NS)          # exactly at the corner
    with pytest.raises(MeasureError, match="not settled"):
        settled(T, VOUT, 1.2, 0.0, 2.38 * NS)    # 0.03 V left: 2.5% of vdd
    settled(T, VOUT, 1.2, 0.0, 2.38 * NS, tolerance_pct=3.0)
    with pytest.raises(MeasureError, match="not settled"):
        settled(T, VOUT, 1.2, 1.2, 4 * NS)       # wrong rail
    with pytest.raises(MeasureError, match="outside"):
        settled(T, VOUT, 1.2, 0.0, 9 * NS)
