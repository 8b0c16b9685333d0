import copy
import json
from pathlib import Path

import numpy as np
import pytest

from stave.bounds import shift_bound
from stave.characterize import TABLES
from stave.fit import (BOUNDS, START, FitError, fit_cells, fit_point, fit_record, model, plot_fit, predict,
                        read_record, report)

VDD = 1.2
SHIFTS_V = np.array([5.0, 20.0, 35.0, 50.0]) * 1e-3
UNSEEN_V = np.array([10.0, 42.0]) * 1e-3


# SYNTHETIC RECORDS

def synthetic_record(cell="sg13g2_nand2_2", shifts=(0, 5, 20, 35, 50), vt0=0.40, alpha=1.6, kappa=0.3):
    index_1 = [2e-11, 5e-10, 2.5e-9]
    index_2 = [1e-15, 5e-14]
    slews = np.array(index_1)[:, None]
    d0 = 20e-12 + 0.3 * slews + 2e3 * np.array(index_2)[None, :]
    tables = {f"{shift:g}": {name: model(shift * 1e-3, d0, vt0, alpha, kappa, slews, VDD).tolist() for name in TABLES}
              for shift in shifts}
    arc = {"id": "Y_A_B1", "index_1": index_1, "index_2": index_2, "shifts": tables,
           "groups": {"XP0": {"20": tables["20"]}}}
    return {"cell": cell, "corner": "tt", "vdd": VDD, "arcs": [arc, dict(arc, id="Y_B_A1")]}


def write_sim(build, record):
    folder = build / "sim" / record["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record['cell']}.json"
    path.write_text(json.dumps(record))
    return path


# MODEL

def test_model_by_hand_at_20_mV():
    # d0 = 50 ps, Vt0 = 0.40 V, alpha = 2, kappa = 0.5, slew = 0.3 ns, Vdd = 1.20 V, v = 0.020 V
    # first term: 50 ps * (0.80 / 0.78) ** 2 = 50 ps * 0.6400 / 0.6084 = 52.596976 ps
    # slope term: tT = 0.3 ns / 0.6 = 0.5 ns, so 0.5 * 500 ps * 0.020 / 1.20 = 4.166667 ps
    by_hand = 50 * 0.64 / 0.6084 + 0.5 * 500 * 0.020 / 1.20
    assert by_hand == pytest.approx(56.763642, abs=1e-6)
    assert model(0.020, 50e-12, 0.40, 2.0, 0.5, 0.3e-9, 1.20) * 1e12 == pytest.approx(by_hand, rel=1e-12)


def test_start_lies_inside_the_bounds():
    for name, (low, high) in BOUNDS.items():
        assert low < START[name] and (high is None or START[name] < high)


# RECOVERY

# Noise-free data from the model itself have a zero-cost point at the generating
# parameters, and the solver runs to 1e-14, so both the parameters and the
# predictions at shifts it never saw come back to rounding.
@pytest.mark.parametrize("d0, vt0, alpha, kappa, slew", [
    (50e-12, 0.40, 1.6, 0.3, 0.5e-9),
    (70e-12, 0.30, 1.2, 0.8, 2.5e-9),
    (180e-12, 0.45, 1.4, -0.5, 2.5e-9),
])
def test_known_parameters_are_recovered(d0, vt0, alpha, kappa, slew):
    values = model(SHIFTS_V, d0, vt0, alpha, kappa, slew, VDD)
    point = fit_point(SHIFTS_V, values, d0, slew, VDD, hold_kappa=False)
    assert (point.vt0, point.alpha, point.kappa) == pytest.approx((vt0, alpha, kappa), abs=1e-6)
    assert abs(point.residual_pct) < 1e-9
    predicted = model(UNSEEN_V, d0, point.vt0, point.alpha, point.kappa, slew, VDD)
    assert predicted == pytest.approx(model(UNSEEN_V, d0, vt0, alpha, kappa, slew, VDD), rel=1e-9, abs=0)


# A change of 0.001 ps, a fiftieth of the time-step rule, moves Vt0 by a tenth of a
# volt or more while the response stays put. Only the response is identifiable from
# simulated data, and the parameters are not.
def test_parameters_move_but_the_response_holds():
    d0, vt0, alpha, kappa, slew = 70e-12, 0.30, 1.2, 0.8, 2.5e-9
    values = model(SHIFTS_V, d0, vt0, alpha, kappa, slew, VDD) + 1e-15 * np.array([1, -1, 1, -1])
    point = fit_point(SHIFTS_V, values, d0, slew, VDD, hold_kappa=False)
    assert abs(point.vt0 - vt0) > 0.1
    predicted = model(UNSEEN_V, d0, point.vt0, point.alpha, point.kappa, slew, VDD)
    assert np.max(np.abs(predicted - model(UNSEEN_V, d0, vt0, alpha, kappa, slew, VDD))) < 2e-15


def test_kappa_is_held_with_the_specification_shifts():
    record = synthetic_record(kappa=0.0)
    held = fit_record(record, [0, 5, 20])
    assert held["kappa_held"] and held["shifts_mv"] == [0, 5, 20]
    for arc in held["arcs"]:
        for table in arc["tables"].values():
            assert np.all(np.array(table["kappa"]) == 0)
            assert np.max(np.abs(table["residual_pct"])) < 1e-9
    assert not fit_record(record)["kappa_held"]


@pytest.mark.parametrize("sign", [1, -1])
def test_point_residual_is_the_largest_in_magnitude(sign):
    shifts = SHIFTS_V[:3]
    values = model(shifts, 60e-12, 0.35, 1.3, 0.0, 0.5e-9, VDD) + sign * np.array([0.5, -1.0, 0.5]) * 1e-12
    point = fit_point(shifts, values, 60e-12, 0.5e-9, VDD, hold_kappa=True)
    residuals = model(shifts, 60e-12, point.vt0, point.alpha, 0.0, 0.5e-9, VDD) - values
    largest = residuals[np.argmax(np.abs(residuals))]
    assert np.sum(np.abs(residuals) > 0.99 * abs(largest)) == 1
    assert point.residual_s == pytest.approx(largest, rel=1e-9, abs=0)
    relative = 100 * residuals / 60e-12
    assert point.residual_pct == pytest.approx(relative[np.argmax(np.abs(relative))], rel=1e-9)


# BOUNDS

@pytest.mark.parametrize("hold, vt0, alpha, kappa, d0, expected", [
    (True, 1.10, 1.3, 0.0, 60e-12, True),
    (True, 1.04, 1.3, 0.0, 60e-12, False),
    (True, -0.10, 1.3, 0.0, 60e-12, True),
    # Listed miss (signoff/pending project:tests:fit_recovery_near_vt0_zero): near Vt0 = 0 the two-shift fit
    # stops on gtol with Vt0 1.7e-6 V and alpha 1.9e-6 away from the generating values
    pytest.param(True, 0.01, 1.3, 0.0, 60e-12, False,
                 marks=pytest.mark.xfail(strict=True, reason="parameter recovery near Vt0 = 0, listed in signoff/pending")),
    (True, 0.35, 5.5, 0.0, 60e-12, True),
    (True, 0.35, 4.9, 0.0, 60e-12, False),
    (True, 0.35, -5.5, 0.0, 60e-12, True),
    (True, 0.35, -4.9, 0.0, 60e-12, False),
    (False, 0.35, 1.3, 2.3, 300e-12, True),
    (False, 0.35, 1.3, 1.9, 300e-12, False),
    (False, 0.35, 3.0, -2.2, 400e-12, True),
    (False, 0.35, 3.0, -1.9, 400e-12, False),
])
def test_on_bound_just_past_and_just_inside(hold, vt0, alpha, kappa, d0, expected):
    shifts = SHIFTS_V[:2] if hold else SHIFTS_V
    values = model(shifts, d0, vt0, alpha, kappa, 0.5e-9, VDD)
    point = fit_point(shifts, values, d0, 0.5e-9, VDD, hold_kappa=hold)
    assert point.on_bound is expected
    if not expected:
        assert (point.vt0, point.alpha, point.kappa) == pytest.approx((vt0, alpha, kappa), abs=1e-6)


# GARBLED INPUT

def _no_zero(record):
    del record["arcs"][1]["shifts"]["0"]


def _missing_row(record):
    record["arcs"][0]["shifts"]["20"]["cell_fall"].pop()


def _short_row(record):
    record["arcs"][0]["shifts"]["20"]["cell_fall"][1].pop()


def _value(replacement):
    def change(record):
        record["arcs"][1]["shifts"]["35"]["rise_transition"][2][1] = replacement
    return change


def _key(record):
    record["arcs"][0]["shifts"]["5mV"] = record["arcs"][0]["shifts"].pop("5")


def _no_arc(record):
    record["arcs"] = []


@pytest.mark.parametrize("garble, words", [
    (_no_zero, "no 0 mV shift"),
    (_missing_row, "has shape (2, 2) but the index lists give (3, 2)"),
    (_short_row, "not a table of numbers"),
    (_value(float("nan")), "not a finite positive time"),
    (_value(float("inf")), "not a finite positive time"),
    (_value(0.0), "not a finite positive time"),
    (_value(-3e-12), "not a finite positive time"),
    (_key, "'5mV' is not a number"),
    (_no_arc, "sg13g2_nand2_2: the record holds no arc"),
])
def test_garbled_record_fails_naming_the_file(tmp_path, garble, words):
    record = synthetic_record()
    garble(record)
    path = write_sim(tmp_path, record)
    with pytest.raises(FitError) as caught:
        fit_cells(tmp_path, "tt", ["sg13g2_nand2_2"])
    message = str(caught.value)
    assert str(path) in message and words in message and "\n" not in message
    assert not (tmp_path / "fit").exists()


@pytest.mark.parametrize("shift, value, words", [
    ("20", -3e-12, None),
    ("20", float("nan"), "cell_rise[0][1] = nan s is not a finite time"),
    ("0", -3e-12, "cell_rise[0][1] = -3e-12 s is not a finite positive time"),
])
def test_shifted_delay_may_cross_zero(shift, value, words):
    record = synthetic_record()
    record["arcs"][0]["shifts"][shift]["cell_rise"][0][1] = value
    if words is None:
        fit = fit_record(record)
        assert np.isfinite(fit["arcs"][0]["tables"]["cell_rise"]["residual_s"][0][1])
    else:
        with pytest.raises(FitError) as caught:
            fit_record(record)
        assert words in str(caught.value)


def test_fit_out_of_evaluations_is_kept_and_counted(monkeypatch):
    values = model(SHIFTS_V, 300e-12, 0.35, 1.3, 0.4, 0.5e-9, VDD)
    monkeypatch.setattr("stave.fit.MAX_EVALUATIONS", 1)
    point = fit_point(SHIFTS_V, values, 300e-12, 0.5e-9, VDD, hold_kappa=False)
    assert point.converged is False
    residuals = model(SHIFTS_V, 300e-12, point.vt0, point.alpha, point.kappa, 0.5e-9, VDD) - values
    assert point.residual_s == pytest.approx(residuals[np.argmax(np.abs(residuals))], rel=1e-9, abs=0)
    monkeypatch.setattr("stave.fit.MAX_EVALUATIONS", 10000)
    assert fit_point(SHIFTS_V, values, 300e-12, 0.5e-9, VDD, hold_kappa=False).converged is True


@pytest.mark.parametrize("stem, corner, words", [
    ("sg13g2_inv_1", "tt", "holds sg13g2_nand2_2 at tt, not sg13g2_inv_1 at tt"),
    ("sg13g2_nand2_2", "ss", "holds sg13g2_nand2_2 at ss, not sg13g2_nand2_2 at tt"),
], ids=["other cell at the same corner", "same cell at another corner"])
def test_record_of_another_cell_or_corner_fails(tmp_path, stem, corner, words):
    path = tmp_path / "sim" / "tt" / f"{stem}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(dict(synthetic_record(), corner=corner)))
    with pytest.raises(FitError) as caught:
        fit_cells(tmp_path, "tt", [stem])
    assert str(caught.value) == f"{path}: {words}"
    assert not (tmp_path / "fit").exists()


def test_missing_file_and_bad_json_fail(tmp_path):
    with pytest.raises(FitError, match="no simulated cell"):
        fit_cells(tmp_path, "tt", None)
    with pytest.raises(FitError, match="sg13g2_inv_1.json: no such file"):
        fit_cells(tmp_path, "tt", ["sg13g2_inv_1"])
    path = write_sim(tmp_path, synthetic_record())
    path.write_text(path.read_text()[:-40])
    with pytest.raises(FitError, match="sg13g2_nand2_2.json: not valid JSON"):
        fit_cells(tmp_path, "tt", None)


@pytest.mark.parametrize("shifts, words", [
    ([5, 20, 35], "must include 0 mV"),
    ([0, 10, 20], "10 mV not simulated"),
    ([0, 20], "at least two non-zero shifts"),
])
def test_shift_subset_is_checked(shifts, words):
    with pytest.raises(FitError, match=words):
        fit_record(synthetic_record(), shifts)


# SAMPLE

# Cut from build/sim/tt/sg13g2_inv_1.json of the sample run at 0, 5, 20, 35 and 50 mV:
# arc Y_A at the first and last slew and the first and sixth load, in ps.
SAMPLE_INDEX_1 = [1.86e-11, 2.5074e-09]
SAMPLE_INDEX_2 = [1e-15, 3.9e-14]
SAMPLE_PS = {
    "0": {"cell_rise": [[19.4024, 125.7437], [103.2037, 673.0013]],
          "rise_transition": [[10.9373, 162.5736], [225.386, 607.5593]],
          "cell_fall": [[18.0535, 102.7743], [144.5585, 679.4589]],
          "fall_transition": [[8.1988, 120.6432], [220.5284, 550.1163]]},
    "5": {"cell_rise": [[19.5561, 127.0187], [113.1336, 687.4509]],
          "rise_transition": [[10.9901, 164.0744], [225.8331, 609.5001]],
          "cell_fall": [[18.0609, 102.7699], [137.8942, 676.9559]],
          "fall_transition": [[8.1941, 120.6418], [220.7667, 551.6277]]},
    "20": {"cell_rise": [[20.0287, 130.9912], [143.1716, 731.264]],
           "rise_transition": [[11.1826, 168.7621], [227.3178, 615.2898]],
           "cell_fall": [[18.0835, 102.7564], [118.0493, 669.8188]],
           "fall_transition": [[8.1797, 120.6377], [221.6348, 556.1962]]},
    "35": {"cell_rise": [[20.5223, 135.1992], [173.6028, 775.7708]],
           "rise_transition": [[11.439, 173.7437], [229.0201, 620.9889]],
           "cell_fall": [[18.1065, 102.7427], [98.4446, 663.242]],
           "fall_transition": [[8.1651, 120.6336], [222.7372, 560.7775]]},
    "50": {"cell_rise": [[21.0379, 139.6623], [204.4561, 820.9624]],
           "rise_transition": [[11.7723, 179.0453], [230.9431, 626.5432]],
           "cell_fall": [[18.1299, 102.7285], [79.1061, 657.2208]],
           "fall_transition": [[8.1503, 120.6295], [224.0818, 565.3219]]},
}


def sample_record():
    shifts = {shift: {name: (np.array(rows) * 1e-12).tolist() for name, rows in tables.items()}
              for shift, tables in SAMPLE_PS.items()}
    arc = {"id": "Y_A", "index_1": SAMPLE_INDEX_1, "index_2": SAMPLE_INDEX_2, "shifts": shifts}
    return {"cell": "sg13g2_inv_1", "corner": "tt", "vdd": VDD, "arcs": [arc]}


def within_shift_bound(predicted, simulated, fresh):
    shift = simulated - fresh
    return np.abs(predicted - simulated) <= np.maximum(0.1 * np.abs(shift), 0.5e-12)


def test_fit_cells_writes_fit_plot_and_report(tmp_path):
    write_sim(tmp_path, sample_record())
    write_sim(tmp_path, synthetic_record())
    written = fit_cells(tmp_path, "tt", None)
    assert written == [tmp_path / "fit" / "tt" / f"{cell}.json" for cell in ("sg13g2_inv_1", "sg13g2_nand2_2")]
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_2"):
        assert (tmp_path / "plots" / "tt" / f"{cell}_fit.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not list((tmp_path / "fit" / "tt").glob(".*"))

    fits = [read_record(path) for path in written]
    text = report(fits)
    rows = [line.split()[:3] for line in text.splitlines()[1:]]
    assert rows == [[fit["cell"], arc["id"], name] for fit in fits for arc in fit["arcs"] for name in TABLES]

    # Each fitted run is met within the check's shift bound
    arc = fits[0]["arcs"][0]
    for name in TABLES:
        fresh = np.array(SAMPLE_PS["0"][name]) * 1e-12
        for shift in (5, 20, 35, 50):
            simulated = np.array(SAMPLE_PS[str(shift)][name]) * 1e-12
            predicted = predict(arc["tables"][name], arc["index_1"], shift * 1e-3, VDD)
            assert within_shift_bound(predicted, simulated, fresh).all(), (name, shift)


def test_sample_run_left_out_is_predicted(tmp_path):
    fit = fit_record(sample_record(), [0, 5, 20, 50])
    arc = fit["arcs"][0]
    for name in TABLES:
        fresh = np.array(SAMPLE_PS["0"][name]) * 1e-12
        simulated = np.array(SAMPLE_PS["35"][name]) * 1e-12
        predicted = predict(arc["tables"][name], arc["index_1"], 0.035, VDD)
        assert within_shift_bound(predicted, simulated, fresh).all(), name


# SPLINE

def bumped(params, size):
    d0, vt0, alpha, kappa, slew = params
    values = model(SHIFTS_V, d0, vt0, alpha, kappa, slew, VDD)
    values[0] += size
    point = fit_point(SHIFTS_V, values, d0, slew, VDD, hold_kappa=False)
    misses = model(SHIFTS_V, d0, point.vt0, point.alpha, point.kappa, slew, VDD) - values
    quarters = np.maximum(0.025 * np.abs(values - d0), 0.125e-12)
    return point, np.abs(misses) / quarters, quarters


# The law takes up part of any bump, so the bump at 5 mV is scaled until the law's own
# residual lands at the wanted share of a quarter of the shift bound
def landed(params, share):
    size = 0.2e-12
    for _ in range(10):
        point, shares, quarters = bumped(params, size)
        if abs(shares.max() - share) < 0.002:
            return point, shares, quarters
        size *= share / shares.max()
    raise AssertionError(f"the bump never brought the residual to {share} of the quarter bound")


# The simulated shift at 5 mV is 0.30 ps on the floor and 14.8 ps on the share side
@pytest.mark.parametrize("params, quarter", [
    ((20e-12, 0.40, 1.3, 0.0, 2e-11), 0.125e-12),
    ((70e-12, 0.30, 1.2, 0.8, 2.5e-9), 0.369e-12),
], ids=["floor", "share"])
@pytest.mark.parametrize("share, expected", [(1.01, True), (0.99, False)], ids=["past", "inside"])
def test_spline_just_past_a_quarter_of_the_shift_bound(params, quarter, share, expected):
    point, shares, quarters = landed(params, share)
    assert np.argmax(shares) == 0
    assert quarters[0] == pytest.approx(quarter, rel=2e-3)
    assert point.spline is expected


def test_points_on_the_law_keep_the_law():
    fit = fit_record(synthetic_record())
    arc = fit["arcs"][0]
    for name in TABLES:
        table = arc["tables"][name]
        assert not np.any(table["spline"])
        law = model(0.027, table["d0"], table["vt0"], table["alpha"], table["kappa"],
                    np.array(arc["index_1"])[:, None], VDD)
        assert np.array_equal(predict(table, arc["index_1"], 0.027, VDD), law)


# The mux2_1 kind of shift: up by 2.08 ps at 20 mV, below d0 at 50 mV
BUMP_PS = [0.0, 0.6, 2.08, 1.2, -0.61]
BUMPED = ("Y_A_B1", "fall_transition", 2, 0)


def mixed_record():
    record = json.loads(json.dumps(synthetic_record()))
    arc_id, name, i, j = BUMPED
    arc = next(arc for arc in record["arcs"] if arc["id"] == arc_id)
    d0 = arc["shifts"]["0"][name][i][j]
    for shift, bump in zip(("0", "5", "20", "35", "50"), BUMP_PS):
        arc["shifts"][shift][name][i][j] = d0 + bump * 1e-12
    return record


@pytest.fixture(scope="module")
def mixed_fit():
    return fit_record(mixed_record())


def bumped_table(fit):
    arc_id, name, _, _ = BUMPED
    arc = next(arc for arc in fit["arcs"] if arc["id"] == arc_id)
    return arc, arc["tables"][name]


# Second derivatives M from the tridiagonal system of a natural spline, M = 0 at both ends
def natural_spline_by_hand(knots, values, v):
    knots, values = np.asarray(knots, dtype=float), np.asarray(values, dtype=float)
    h = np.diff(knots)
    inner = len(knots) - 2
    matrix = np.zeros((inner, inner))
    right = np.zeros(inner)
    for row in range(inner):
        k = row + 1
        matrix[row, row] = 2 * (h[k - 1] + h[k])
        if row > 0:
            matrix[row, row - 1] = h[k - 1]
        if row < inner - 1:
            matrix[row, row + 1] = h[k]
        right[row] = 6 * ((values[k + 1] - values[k]) / h[k] - (values[k] - values[k - 1]) / h[k - 1])
    m = np.concatenate([[0.0], np.linalg.solve(matrix, right), [0.0]])

    k = min(np.searchsorted(knots, v, side="right") - 1, len(h) - 1)
    left, right_side = knots[k + 1] - v, v - knots[k]
    return ((m[k] * left ** 3 + m[k + 1] * right_side ** 3) / (6 * h[k])
            + (values[k] / h[k] - m[k] * h[k] / 6) * left + (values[k + 1] / h[k] - m[k + 1] * h[k] / 6) * right_side)


def test_spline_point_meets_every_run(mixed_fit):
    arc, table = bumped_table(mixed_fit)
    _, _, i, j = BUMPED
    assert table["spline"][i][j] is True
    assert table["knots_mv"] == [0.0, 5.0, 20.0, 35.0, 50.0]
    for shift, bump in zip(table["knots_mv"], BUMP_PS):
        predicted = predict(table, arc["index_1"], shift * 1e-3, VDD)[i, j]
        assert predicted == pytest.approx(table["d0"][i][j] + bump * 1e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("millivolts", [10.0, 42.0], ids=["second interval", "last interval"])
def test_spline_between_knots_by_hand(mixed_fit, millivolts):
    arc, table = bumped_table(mixed_fit)
    _, _, i, j = BUMPED
    by_hand = natural_spline_by_hand(table["knots_mv"], np.array(BUMP_PS), millivolts)
    predicted = predict(table, arc["index_1"], millivolts * 1e-3, VDD)[i, j]
    assert (predicted - table["d0"][i][j]) * 1e12 == pytest.approx(by_hand, abs=1e-9)


def test_plotted_spline_runs_from_the_first_knot_to_the_last(tmp_path, monkeypatch, mixed_fit):
    import matplotlib.pyplot as plt

    drawn = []
    monkeypatch.setattr("stave.fit.save_figure", lambda figure, path: drawn.append(figure) or path)
    plot_fit(mixed_record(), mixed_fit, tmp_path / "fit.png")
    (figure,) = drawn
    lines = [(axis.get_title(), line) for axis in figure.axes for line in axis.get_lines()
             if line.get_label() == "spline"]
    plt.close(figure)

    # Only the bumped point took the spline, and it is the worst of its table
    _, table = bumped_table(mixed_fit)
    _, _, i, j = BUMPED
    ((title, line),) = lines
    assert title.startswith("Y_A_B1 fall_transition") and title.endswith(", spline")
    shifts, picoseconds = line.get_xydata().T
    assert (shifts[0], shifts[-1]) == (0.0, 50.0)
    d0 = table["d0"][i][j] * 1e12
    assert (picoseconds[0], picoseconds[-1]) == pytest.approx((d0, d0 + BUMP_PS[-1]), rel=1e-12, abs=0)


def test_mixed_table_predicts_each_point_by_its_form(mixed_fit):
    arc, table = bumped_table(mixed_fit)
    _, _, i, j = BUMPED
    spline = np.array(table["spline"])
    assert spline.sum() == 1 and spline[i, j]
    predicted = predict(table, arc["index_1"], 0.042, VDD)
    law = model(0.042, table["d0"], table["vt0"], table["alpha"], table["kappa"], np.array(arc["index_1"])[:, None], VDD)
    assert np.array_equal(predicted[~spline], law[~spline])
    by_hand = natural_spline_by_hand(table["knots_mv"], np.array(BUMP_PS), 42.0)
    assert (predicted[i, j] - table["d0"][i][j]) * 1e12 == pytest.approx(by_hand, abs=1e-9)
    assert abs(predicted[i, j] - law[i, j]) > 0.2e-12


@pytest.mark.parametrize("name", ["fall_transition", "cell_rise"], ids=["mixed", "law only"])
@pytest.mark.parametrize("v_volts, refused", [
    (-1e-3, True), (-1e-9, True), (0.0, False), (0.05, False), (0.05 + 1e-9, True), (0.0505, True),
])
def test_predict_refuses_shifts_outside_the_knots(mixed_fit, name, v_volts, refused):
    arc = next(arc for arc in mixed_fit["arcs"] if arc["id"] == BUMPED[0])
    if not refused:
        assert np.all(np.isfinite(predict(arc["tables"][name], arc["index_1"], v_volts, VDD)))
        return
    with pytest.raises(FitError, match=r"outside the fitted 0 to 50 mV; it would be extrapolated"):
        predict(arc["tables"][name], arc["index_1"], v_volts, VDD)


def _set(key, value):
    def change(table):
        table[key] = value
    return change


def _knot_value(i, j, k, value):
    def change(table):
        table["knot_values"][i][j][k] = value
    return change


@pytest.mark.parametrize("garble, words", [
    (lambda table: table.pop("spline"), "the fit table has no spline; it was written before the spline"),
    (lambda table: table.pop("knots_mv"), "the fit table has no knots_mv"),
    (lambda table: table.pop("knot_values"), "the fit table has no knot_values"),
    (_set("spline", [[False, False]] * 2), "spline must be a table of true and false of shape (3, 2)"),
    (_set("spline", [[0, 1]] * 3), "spline must be a table of true and false"),
    (_set("knots_mv", [0.0, 20.0, 5.0, 35.0, 50.0]), "knots_mv must rise strictly from 0 mV"),
    (_set("knots_mv", [5.0, 20.0, 35.0, 50.0, 65.0]), "knots_mv must rise strictly from 0 mV"),
    (_set("knots_mv", [0.0, 5.0, float("nan"), 35.0, 50.0]), "knots_mv must list three or more finite shifts"),
    (_set("knots_mv", [0.0, 5.0, 20.0, 35.0]), "knot_values has shape (3, 2, 5) but (3, 2) points at 4 knots"),
    (lambda table: table["knot_values"][2].pop(), "not a regular table of numbers"),
    (_knot_value(1, 0, 3, float("inf")), "knot_values[1][0] at 35 mV is inf, not a finite time"),
    (_knot_value(0, 1, 0, 1e-12), "knot_values at 0 mV differ from d0"),
])
def test_garbled_spline_fields_fail(mixed_fit, garble, words):
    arc, table = bumped_table(mixed_fit)
    table = copy.deepcopy(table)
    garble(table)
    with pytest.raises(FitError) as caught:
        predict(table, arc["index_1"], 0.027, VDD)
    assert words in str(caught.value)


# REPORT

@pytest.mark.parametrize("seconds, percent, expected", [
    ([[1e-12, -3e-12]], [[0.5, -0.2]], ["-3.000", "0.1", "0.002", "+0.500", "0.1", "0.001"]),
    ([[-3e-12, 1e-12]], [[-0.2, 0.5]], ["-3.000", "0.1", "0.001", "+0.500", "0.1", "0.002"]),
    ([[-1e-12, 3e-12]], [[0.2, -0.5]], ["+3.000", "0.1", "0.002", "-0.500", "0.1", "0.002"]),
])
def test_report_picks_the_largest_magnitude(seconds, percent, expected):
    table = {"residual_s": seconds, "residual_pct": percent, "on_bound": [[True, False]],
             "converged": [[True, False]], "spline": [[False, False]]}
    fit = {"cell": "sg13g2_inv_1", "arcs": [{"id": "Y_A", "index_1": [1e-10], "index_2": [1e-15, 2e-15],
                                              "tables": {name: table for name in TABLES}}]}
    words = report([fit]).splitlines()[1].split()
    assert words[3:] == expected + ["1", "of", "2", "1", "0", "of", "2"]


def test_report_counts_spline_points_per_table(tmp_path):
    write_sim(tmp_path, mixed_record())
    written = fit_cells(tmp_path, "tt", None)
    assert (tmp_path / "plots" / "tt" / "sg13g2_nand2_2_fit.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    lines = report([read_record(path) for path in written]).splitlines()
    assert lines[0].split()[-1] == "spline"
    counts = {tuple(line.split()[1:3]): line.split()[-3:] for line in lines[1:]}
    assert counts.pop(BUMPED[:2]) == ["1", "of", "6"]
    assert len(counts) == 2 * len(TABLES) - 1
    assert all(count == ["0", "of", "6"] for count in counts.values())


# TURNING SHIFT OF MUX2_1

TURNING = Path(__file__).parent / "cases" / "mux2_1_turning_shift.json"


def test_turning_shifts_of_mux2_1_take_the_spline_and_meet_the_unseen_runs():
    case = json.loads(TURNING.read_text())
    record = {"cell": case["cell"], "corner": "tt", "vdd": case["vdd"],
              "arcs": [{"id": case["arc"], "index_1": case["index_1"], "index_2": case["index_2"],
                        "shifts": case["shifts"]}]}
    fit = fit_record(record, case["fit_mv"])
    tables = fit["arcs"][0]["tables"]
    assert np.asarray(tables["fall_transition"]["spline"])[2, 0]

    # Every point meets the unseen runs within the shift bound, and the law alone would not
    law_misses = 0
    for name in TABLES:
        table = tables[name]
        fresh = np.asarray(case["shifts"]["0"][name])
        law = {key: np.asarray(table[key]) for key in ("d0", "vt0", "alpha", "kappa")}
        slews = np.asarray(case["index_1"])[:, None]
        for shift in case["unseen_mv"]:
            simulated = np.asarray(case["shifts"][f"{shift:g}"][name]) - fresh
            predicted = predict(table, case["index_1"], shift * 1e-3, case["vdd"]) - fresh
            bounds = np.vectorize(shift_bound)(simulated)
            assert np.all(np.abs(predicted - simulated) <= bounds), (name, shift)
            by_law = model(shift * 1e-3, law["d0"], law["vt0"], law["alpha"], law["kappa"], slews, case["vdd"]) - fresh
            law_misses += int(np.sum(np.abs(by_law - simulated) > bounds))
    assert law_misses > 0
