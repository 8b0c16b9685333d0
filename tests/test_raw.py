import math
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from stave.measure import crossing
from stave.raw import Raw, RawError, read_plots, read_raw

CASES = Path(__file__).parent / "cases"


def run_deck(deck: str, workdir: Path, out: str) -> Path:
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    shutil.copy(CASES / deck, workdir / deck)
    proc = subprocess.run([exe, "-b", deck], cwd=workdir, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, f"ngspice failed on {deck}:\n{proc.stderr}"
    path = workdir / out
    assert path.is_file(), f"ngspice wrote no {out} for {deck}"
    return path


@pytest.fixture(scope="module")
def pwl_raw(tmp_path_factory) -> Path:
    return run_deck("raw_pwl.sp", tmp_path_factory.mktemp("pwl"), "out.raw")


@pytest.fixture(scope="module")
def ac_raw(tmp_path_factory) -> Path:
    return run_deck("raw_rc_ac.sp", tmp_path_factory.mktemp("ac"), "ac.raw")


def edited(src: Path, dst: Path, old: bytes, new: bytes) -> Path:
    blob = src.read_bytes()
    head = blob.index(b"Binary:\n") + len(b"Binary:\n")
    assert blob[:head].count(old) == 1, old
    dst.write_bytes(blob[:head].replace(old, new) + blob[head:])
    return dst


def test_pwl_vectors_and_crossings(pwl_raw):
    raw = read_raw(pwl_raw)
    assert isinstance(raw, Raw)
    assert raw.plotname == "Transient Analysis"
    assert raw.flags == "real"
    assert raw.variables == [("time", "time"), ("v(a)", "voltage"),
                             ("i(v1)", "current")]
    assert raw.data.shape == (3, raw.points) and raw.data.dtype == np.float64
    assert raw.points > 3000  # max step 1 ps over 6 ns
    t, va, iv = raw.time, raw.vector("V(A)"), raw.vector("i(v1)")
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9, abs=1e-15)
    assert np.all(np.diff(t) > 0)
    # The PWL corners, then the divider: i(v1) flows into v1's + terminal.
    assert np.interp(3e-9, t, va) == pytest.approx(1.2, abs=1e-12)
    np.testing.assert_allclose(iv, -va / 2e3, rtol=0, atol=1e-12)
    assert crossing(t, va, 0.6, "rise") == pytest.approx(1.5e-9, abs=1e-15)
    assert crossing(t, va, 0.6, "fall") == pytest.approx(4.5e-9, abs=1e-15)
    assert crossing(t, va, 0.3, "rise") == pytest.approx(1.25e-9, abs=1e-15)


def test_pwl_reads_fast(pwl_raw):
    best = math.inf
    for _ in range(20):
        t0 = time.perf_counter()
        read_raw(pwl_raw)
        best = min(best, time.perf_counter() - t0)
    assert best < 0.010, f"read_raw took {best * 1e3:.2f} ms"


def test_missing_vector_and_file(pwl_raw, tmp_path):
    raw = read_raw(pwl_raw)
    with pytest.raises(RawError, match=r"v\(zz\).*") as exc:
        raw.vector("v(zz)")
    assert str(pwl_raw) in str(exc.value)
    missing = tmp_path / "nothere.raw"
    with pytest.raises(RawError, match="not found") as exc:
        read_raw(missing)
    assert str(missing) in str(exc.value)


def test_no_time_vector(ac_raw):
    with pytest.raises(RawError, match="time"):
        read_raw(ac_raw).time


@pytest.mark.parametrize("cut", [1, 8, 1000])
def test_truncated(pwl_raw, tmp_path, cut):
    bad = tmp_path / "cut.raw"
    bad.write_bytes(pwl_raw.read_bytes()[:-cut])
    with pytest.raises(RawError, match="truncated") as exc:
        read_raw(bad)
    assert str(bad) in str(exc.value)


def test_truncated_header(pwl_raw, tmp_path):
    blob = pwl_raw.read_bytes()
    bad = tmp_path / "head.raw"
    bad.write_bytes(blob[:blob.index(b"Variables:")])
    with pytest.raises(RawError, match="truncated") as exc:
        read_raw(bad)
    assert str(bad) in str(exc.value)


@pytest.mark.parametrize("old,new,match", [
    (b"No. Points:", b"No. Pints:", "cannot be parsed"),
    (b"Plotname: Transient", b"Plotname  Transient", "cannot be parsed"),
    (b"\t1\tv(a)\tvoltage", b"\tx\tv(a)\tvoltage", "variable index"),
    (b"No. Variables: 3", b"No. Variables: 4", "No. Variables"),
    (b"Flags: real", b"Flags: reel", "Flags"),
    (b"Flags: real", b"Flags: real double", "Flags"),
    (b"Flags: real", b"Flags: real complex", "Flags"),
    (b"Binary:", b"Values:", "ASCII"),
])
def test_bad_header(pwl_raw, tmp_path, old, new, match):
    bad = edited(pwl_raw, tmp_path / "bad.raw", old, new)
    with pytest.raises(RawError, match=match) as exc:
        read_raw(bad)
    assert str(bad) in str(exc.value)


def test_padded_flags_accepted(pwl_raw, tmp_path):
    ref = read_raw(pwl_raw)
    for flags in (b"Flags: real padded", b"Flags: real unpadded"):
        ok = edited(pwl_raw, tmp_path / "flags.raw", b"Flags: real", flags)
        np.testing.assert_array_equal(read_raw(ok).data, ref.data)


def test_several_plots(pwl_raw, ac_raw, tmp_path):
    first, second = pwl_raw.read_bytes(), ac_raw.read_bytes()
    both = tmp_path / "both.raw"
    both.write_bytes(first + second)
    raw = read_raw(both)
    assert raw.plotname == "Transient Analysis"
    np.testing.assert_array_equal(raw.data, read_raw(pwl_raw).data)
    # First plot short of 8 bytes: the reader must not eat the next header.
    bad = tmp_path / "short_first.raw"
    bad.write_bytes(first[:-8] + second)
    with pytest.raises(RawError, match="incomplete") as exc:
        read_raw(bad)
    assert str(bad) in str(exc.value)


def test_plots_in_the_order_written(pwl_raw, ac_raw, tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes(ac_raw.read_bytes() + pwl_raw.read_bytes())
    first, second = read_plots(both)
    assert (first.plotname, second.plotname) == ("AC Analysis", "Transient Analysis")
    np.testing.assert_array_equal(first.data, read_raw(ac_raw).data)
    np.testing.assert_array_equal(second.data, read_raw(pwl_raw).data)
    assert [plot.plotname for plot in read_plots(pwl_raw)] == ["Transient Analysis"]


@pytest.mark.parametrize("cut", [1, 8, 1000])
def test_truncated_second_plot(pwl_raw, tmp_path, cut):
    blob = pwl_raw.read_bytes()
    bad = tmp_path / "cut.raw"
    bad.write_bytes(blob + blob[:-cut])
    with pytest.raises(RawError, match="plot 2: truncated") as exc:
        read_plots(bad)
    assert str(bad) in str(exc.value)
    # The first plot alone is whole
    assert read_raw(bad).points == read_raw(pwl_raw).points


def test_second_plot_cut_in_its_header(pwl_raw, tmp_path):
    blob = pwl_raw.read_bytes()
    bad = tmp_path / "head.raw"
    bad.write_bytes(blob + blob[:blob.index(b"Variables:")])
    with pytest.raises(RawError, match="plot 2: .*truncated"):
        read_plots(bad)


def test_empty_file_has_no_plot(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty or truncated"):
        read_plots(empty)
    with pytest.raises(RawError, match="not found"):
        read_plots(tmp_path / "nothere.raw")


def test_complex_ac(ac_raw):
    raw = read_raw(ac_raw)
    assert raw.plotname == "AC Analysis"
    assert raw.flags == "complex"
    assert raw.variables == [("frequency", "frequency"), ("v(out)", "voltage")]
    assert raw.data.dtype == np.complex128 and raw.data.shape == (2, 41)
    f = raw.vector("frequency")
    assert np.all(f.imag == 0)
    k = int(np.argmin(abs(f.real - 1e5)))
    assert f[k].real == pytest.approx(1e5, rel=1e-9)
    # By hand at 100 kHz: w R C = 2 pi 1e5 * 1e3 * 1e-9 = 0.62832,
    # |H| = 1 / sqrt(1 + 0.62832^2) = 0.84673, phase = -atan(0.62832).
    h = raw.vector("v(out)")[k]
    assert abs(h) == pytest.approx(0.84673, abs=1e-5)
    wrc = 2 * math.pi * 1e5 * 1e3 * 1e-9
    assert abs(h) == pytest.approx(1 / math.hypot(1, wrc), rel=1e-6)
    assert np.angle(h) == pytest.approx(-math.atan(wrc), abs=1e-6)
