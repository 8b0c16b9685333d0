from __future__ import annotations

import numpy as np

__all__ = ["MeasureError", "crossing", "delay", "transition", "charge",
           "settled"]


class MeasureError(Exception):
    pass


def _waveform(t, v, what: str = "v") -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasureError(f"{what} is complex; measurements need a real "
                           f"waveform")
    v = v.astype(float, copy=False)
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"t and {what} must be 1-D arrays of one length "
                           f"(got shapes {t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError(f"need at least two samples (got {t.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"t or {what} holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not non-decreasing")
    return t, v


def _crossing(t: np.ndarray, v: np.ndarray, level: float, direction: str,
              after: float) -> float:
    level = float(level)
    after = float(after)
    if direction == "rise":
        ks = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "fall":
        ks = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', "
                           f"not {direction!r}")
    if ks.size:
        # Brackets ending before `after` cannot hold a crossing at or after it.
        ks = ks[t[ks + 1] >= after]
    if ks.size:
        v0, v1 = v[ks], v[ks + 1]
        t0, t1 = t[ks], t[ks + 1]
        frac = (level - v0) / (v1 - v0)          # v1 != v0 by construction
        tc = t0 + frac * (t1 - t0)
        # A sample on the level is exact, not subject to rounding.
        tc = np.where(v1 == level, t1, tc)
        ok = np.flatnonzero(tc >= after)
        if ok.size:
            return float(tc[ok[0]])
    raise MeasureError(
        f"no {direction} crossing of level {level:.6g} V at or after "
        f"t = {after:.6g} s (waveform spans {v.min():.6g} to {v.max():.6g} "
        f"over {t[0]:.6g} to {t[-1]:.6g} s)")


def crossing(t, v, level, direction, after=0.0) -> float:
    t, v = _waveform(t, v)
    return _crossing(t, v, level, direction, after)


def _check_vdd(vdd) -> float:
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0.0:
        raise MeasureError(f"vdd must be positive (got {vdd})")
    return vdd


def _check_pct(name: str, pct) -> float:
    pct = float(pct)
    if not 0.0 < pct < 100.0:
        raise MeasureError(f"{name} must lie strictly between 0 and 100 "
                           f"(got {pct})")
    return pct


def delay(t, vin, vout, vdd, in_dir, out_dir, after, in_pct=50.0,
          out_pct=50.0) -> float:
    vdd = _check_vdd(vdd)
    in_pct = _check_pct("in_pct", in_pct)
    out_pct = _check_pct("out_pct", out_pct)
    t, vin = _waveform(t, vin, "vin")
    _, vout = _waveform(t, vout, "vout")
    t_in = _crossing(t, vin, vdd * in_pct / 100.0, in_dir, after)
    t_out = _crossing(t, vout, vdd * out_pct / 100.0, out_dir, after)
    return t_out - t_in


def transition(t, v, vdd, direction, after, lower_pct=20.0,
               upper_pct=80.0) -> float:
    vdd = _check_vdd(vdd)
    lower_pct = _check_pct("lower_pct", lower_pct)
    upper_pct = _check_pct("upper_pct", upper_pct)
    if lower_pct >= upper_pct:
        raise MeasureError(f"lower_pct ({lower_pct}) must be below "
                           f"upper_pct ({upper_pct})")
    t, v = _waveform(t, v)
    lo = vdd * lower_pct / 100.0
    hi = vdd * upper_pct / 100.0
    if direction == "rise":
        first = _crossing(t, v, lo, "rise", after)
        second = _crossing(t, v, hi, "rise", first)
    elif direction == "fall":
        first = _crossing(t, v, hi, "fall", after)
        second = _crossing(t, v, lo, "fall", first)
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', "
                           f"not {direction!r}")
    return second - first


def charge(t, i, start, stop) -> float:
    t, i = _waveform(t, i, "i")
    start = float(start)
    stop = float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasureError(f"charge window [{start}, {stop}] is not finite")
    if stop <= start:
        raise MeasureError(f"charge window stop {stop:.6g} s is not after "
                           f"start {start:.6g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"charge window [{start:.6g}, {stop:.6g}] s lies "
                           f"outside the waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    a = int(np.searchsorted(t, start, side="right"))
    b = int(np.searchsorted(t, stop, side="left"))
    tt = np.concatenate(([start], t[a:b], [stop]))
    ii = np.concatenate(([np.interp(start, t, i)], i[a:b],
                         [np.interp(stop, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def settled(t, v, vdd, level, at, tolerance_pct=1.0) -> None:
    vdd = _check_vdd(vdd)
    t, v = _waveform(t, v)
    at = float(at)
    tol = float(tolerance_pct)
    if not (np.isfinite(tol) and tol > 0.0):
        raise MeasureError(f"tolerance_pct must be positive (got {tol})")
    if not (np.isfinite(at) and t[0] <= at <= t[-1]):
        raise MeasureError(f"settle time {at:.6g} s lies outside the "
                           f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    value = float(np.interp(at, t, v))
    if abs(value - float(level)) > tol * vdd / 100.0:
        raise MeasureError(
            f"not settled: v({at:.6g} s) = {value:.6g} V, expected "
            f"{float(level):.6g} V within {tol:g}% of vdd "
            f"({tol * vdd / 100:.3g} V)")
