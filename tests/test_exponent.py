import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import stave.exponent
from stave.exponent import (ExponentError, fit_columns, fit_pooled, growth, largest, main, plot, read_table,
                            report)

PROJECT = Path(__file__).resolve().parent.parent
FIXTURE = PROJECT / "tests" / "fixtures" / "torino-table3.csv"
FRESH_MHZ = 200.0
YEARS = range(11)


# SYNTHETIC TABLES

def write_table(path: Path, columns: dict, years=YEARS, fresh=FRESH_MHZ) -> Path:
    lines = ["# synthetic f(t) = f(0) / (1 + A t^n), one column per probability",
             "year," + ",".join(columns)]
    for year in years:
        values = [fresh / (1 + a * year ** n) for a, n in columns.values()]
        lines.append(f"{year}," + ",".join(repr(value) for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_text(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "torino.csv"
    path.write_text(text)
    return path


GOOD_ROWS = "0,200,200\n1,190,195\n2,185,192\n3,181,190\n"


# READER

def test_reader_finds_years_and_columns(tmp_path):
    table = read_table(write_table(tmp_path / "t.csv", {"p0.0": (0.1, 0.2), "p0.5": (0.05, 0.2)}))
    assert table.labels == ("p0.0", "p0.5")
    assert table.probabilities == (0.0, 0.5)
    assert table.years.tolist() == list(range(11))
    assert table.frequencies_mhz.shape == (11, 2)


def test_committed_fixture_reads_and_fits_inside_the_bounds():
    table = read_table(FIXTURE)
    assert len(table.years) == 11
    assert len(table.labels) == 5
    for column in fit_columns(table):
        assert 0 < column.n < 1
    assert 0 < fit_pooled(table).n < 1


def test_missing_file(tmp_path):
    with pytest.raises(ExponentError, match=r"absent\.csv: no such file"):
        read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("header", [
    "years,p0.0,p0.2",
    "year",
    "year,q0.2,p0.4",
    "year,p1.5,p0.4",
    "year,p0.2,",
    "p0.0,p0.2,year",
])
def test_bad_header(tmp_path, header):
    path = write_text(tmp_path, f"# comment\n{header}\n{GOOD_ROWS}")
    with pytest.raises(ExponentError, match=r"torino\.csv:2: header .* is not 'year' followed by probability"):
        read_table(path)


def test_header_with_the_same_probability_twice(tmp_path):
    path = write_text(tmp_path, f"year,p0.2,p0.20\n{GOOD_ROWS}")
    with pytest.raises(ExponentError, match=r"torino\.csv:1: columns p0\.2 and p0\.20 give the same probability"):
        read_table(path)


@pytest.mark.parametrize("cell", ["abc", "", "1.2.3", "nan", "inf"])
def test_non_numeric_cell(tmp_path, cell):
    path = write_text(tmp_path, f"year,p0.0,p0.2\n0,200,200\n1,190,195\n2,{cell},192\n3,181,190\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:4: .* in p0\.0 is not a"):
        read_table(path)


def test_non_numeric_year(tmp_path):
    path = write_text(tmp_path, "year,p0.0\n0,200\none,190\n2,185\n3,181\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:3: 'one' in year is not a number"):
        read_table(path)


@pytest.mark.parametrize("row, count", [("2,185", 2), ("2,185,192,180", 4)])
def test_ragged_row(tmp_path, row, count):
    path = write_text(tmp_path, f"year,p0.0,p0.2\n0,200,200\n1,190,195\n{row}\n3,181,190\n")
    with pytest.raises(ExponentError, match=rf"torino\.csv:4: {count} cells, the header has 3"):
        read_table(path)


def test_missing_year_0(tmp_path):
    path = write_text(tmp_path, "year,p0.0\n1,190\n2,185\n3,181\n4,178\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:2: the first row is year 1, and the fit needs a year 0"):
        read_table(path)


@pytest.mark.parametrize("value", ["0", "0.0", "-5"])
def test_non_positive_frequency(tmp_path, value):
    path = write_text(tmp_path, f"year,p0.0,p0.2\n0,200,200\n1,190,195\n2,185,{value}\n3,181,190\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:4: frequency .* MHz in p0\.2 is not positive"):
        read_table(path)


def test_zero_fresh_frequency(tmp_path):
    path = write_text(tmp_path, "year,p0.0\n0,0\n1,190\n2,185\n3,181\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:2: frequency 0 MHz in p0\.0 is not positive"):
        read_table(path)


@pytest.mark.parametrize("years, line, message", [
    ((0, 1, 1, 2), 4, "year 1 does not follow year 1"),
    ((0, 2, 1, 3), 4, "year 1 does not follow year 2"),
    ((0, 1, 2.5, 3), 4, "year '2.5' is not a whole number of years"),
    ((0, 1, -2, 3), 4, "year '-2' is not a whole number of years"),
])
def test_years_out_of_order_or_not_whole(tmp_path, years, line, message):
    rows = "".join(f"{year},{200 - 5 * index}\n" for index, year in enumerate(years))
    path = write_text(tmp_path, f"year,p0.0\n{rows}")
    with pytest.raises(ExponentError, match=rf"torino\.csv:{line}: {message}"):
        read_table(path)


def test_blank_line(tmp_path):
    path = write_text(tmp_path, "year,p0.0\n0,200\n\n1,190\n2,185\n3,181\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:3: blank line"):
        read_table(path)


def test_no_header(tmp_path):
    path = write_text(tmp_path, "# only a comment\n")
    with pytest.raises(ExponentError, match=r"torino\.csv: no header line"):
        read_table(path)


def test_no_rows(tmp_path):
    path = write_text(tmp_path, "# comment\nyear,p0.0\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:2: no data rows after the header"):
        read_table(path)


# Three years after year 0 fix A and n with one point to spare, two do not
def test_two_years_after_year_0_fail(tmp_path):
    path = write_text(tmp_path, "year,p0.0\n0,200\n1,190\n2,185\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:4: 2 year\(s\) after year 0, and the fit needs at least 3"):
        read_table(path)


def test_three_years_after_year_0_pass(tmp_path):
    table = read_table(write_text(tmp_path, "year,p0.0\n0,200\n1,190\n2,185\n3,181\n"))
    assert len(table.years) == 4


def test_frequency_equal_to_year_0_fails(tmp_path):
    path = write_text(tmp_path, "year,p0.0,p0.2\n0,200,200\n1,190,195\n2,185,200\n3,181,190\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:4: frequency 200 MHz in p0\.2 at year 2 is not below"):
        read_table(path)


def test_frequency_just_below_year_0_passes(tmp_path):
    table = read_table(write_text(tmp_path, "year,p0.0,p0.2\n0,200,200\n1,190,195\n2,185,199.99\n3,181,190\n"))
    assert table.frequencies_mhz[2, 1] == 199.99


# DELAY GROWTH

# f(0) = 200 MHz and f(1) = 160 MHz: delay grows by 200 / 160 - 1 = 0.25,
# where the frequency loss 1 - 160 / 200 would be 0.20
def test_growth_by_hand(tmp_path):
    years, grown = growth(read_table(write_text(tmp_path, "year,p0.0\n0,200\n1,160\n2,150\n3,125\n")))
    assert years.tolist() == [1, 2, 3]
    assert grown[:, 0].tolist() == pytest.approx([0.25, 1 / 3, 0.6], abs=1e-15)


@pytest.mark.parametrize("values, expected", [
    ([0.01, -0.03, 0.02], -0.03),
    ([0.02, -0.03, 0.01], -0.03),
    ([-0.01, 0.03, -0.02], 0.03),
    ([-0.02, 0.03, -0.01], 0.03),
    ([0.04, -0.01], 0.04),
    ([-0.01, 0.04], 0.04),
])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ExponentError, match="no residuals"):
        largest([])


# FIT

# Noise-free data from A t^n have a zero-cost point, and the solver runs to 1e-14
@pytest.mark.parametrize("n", [0.2, 1 / 6])
def test_fit_gives_back_n_and_a(tmp_path, n):
    amplitudes = {"p0.0": 0.12, "p0.2": 0.09, "p0.4": 0.07, "p0.6": 0.05, "p0.8": 0.03}
    table = read_table(write_table(tmp_path / "t.csv", {label: (a, n) for label, a in amplitudes.items()}))

    columns = fit_columns(table)
    assert [column.label for column in columns] == list(amplitudes)
    for column, a in zip(columns, amplitudes.values()):
        assert column.n == pytest.approx(n, abs=1e-6)
        assert column.a == pytest.approx(a, abs=1e-6)
        assert abs(column.residual) < 1e-6
        assert column.points == 10
        assert not column.on_bound

    pooled = fit_pooled(table)
    assert pooled.n == pytest.approx(n, abs=1e-6)
    assert pooled.a == pytest.approx(tuple(amplitudes.values()), abs=1e-6)
    assert abs(pooled.residual) < 1e-6
    assert pooled.points == 50


# g = 0.1 sqrt(t): A = 0.1 and n = 0.5 by hand, so f(4) = 200 / 1.2 MHz
def test_fit_by_hand_on_three_years(tmp_path):
    path = write_text(tmp_path, f"year,p0.3\n0,200\n1,{200 / 1.1!r}\n4,{200 / 1.2!r}\n9,{200 / 1.3!r}\n")
    (column,) = fit_columns(read_table(path))
    assert (column.a, column.n) == pytest.approx((0.1, 0.5), abs=1e-9)
    assert column.probability == 0.3


def test_pooled_n_differs_from_a_column_n(tmp_path):
    columns = {"p0.0": (0.12, 0.2), "p0.5": (0.06, 1 / 6), "p0.9": (0.02, 0.3)}
    table = read_table(write_table(tmp_path / "t.csv", columns))

    fits = fit_columns(table)
    for fit, (a, n) in zip(fits, columns.values()):
        assert fit.n == pytest.approx(n, abs=1e-6)
        assert fit.a == pytest.approx(a, abs=1e-6)

    pooled = fit_pooled(table)
    assert 1 / 6 < pooled.n < 0.3
    for fit in fits:
        assert abs(pooled.n - fit.n) > 1e-3
    assert abs(pooled.residual) > 1e-3


# The reported residual is (A t^n - g) / g, signed, at the point where it is largest
def test_pooled_residual_is_model_less_data_over_data(tmp_path):
    columns = {"p0.0": (0.12, 0.2), "p0.9": (0.02, 0.3)}
    table = read_table(write_table(tmp_path / "t.csv", columns))
    pooled = fit_pooled(table)
    years, grown = growth(table)
    relative = np.array(pooled.a)[None, :] * years[:, None] ** pooled.n / grown - 1
    worst = np.unravel_index(np.argmax(np.abs(relative)), relative.shape)
    assert pooled.residual == pytest.approx(relative[worst], rel=1e-12)
    assert abs(pooled.residual) > 1e-3


@pytest.mark.parametrize("n, on_bound", [(0.9995, True), (0.9985, False)])
def test_n_near_its_upper_bound(tmp_path, n, on_bound):
    (column,) = fit_columns(read_table(write_table(tmp_path / "t.csv", {"p0.0": (0.01, n)})))
    assert column.n == pytest.approx(n, abs=1e-6)
    assert column.on_bound is on_bound


def test_n_beyond_its_bound_stops_at_1(tmp_path):
    path = write_table(tmp_path / "t.csv", {"p0.0": (0.01, 1.5)})
    (column,) = fit_columns(read_table(path))
    assert column.n == pytest.approx(1.0, abs=1e-9)
    assert column.on_bound
    assert "* n lies on its bound of 0 or 1" in report(path)


def test_fit_that_runs_out_of_evaluations_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stave.exponent, "MAX_EVALUATIONS", 1)
    table = read_table(write_table(tmp_path / "t.csv", {"p0.0": (0.1, 0.2)}))
    with pytest.raises(ExponentError, match=r"t\.csv: column p0\.0: the fit did not converge"):
        fit_columns(table)


# REPORT AND PLOT

def test_report_lists_each_column_and_the_pooled_and_model_n(tmp_path):
    path = write_table(tmp_path / "t.csv", {"p0.0": (0.12, 0.2), "p0.5": (0.06, 1 / 6), "p0.9": (0.02, 0.3)})
    text = report(path)
    pooled = fit_pooled(read_table(path))
    rows = [line.split() for line in text.splitlines() if line.strip().startswith(("0.0 ", "0.5 ", "0.9 "))]
    assert [row[0] for row in rows] == ["0.0", "0.5", "0.9"]
    assert [float(row[2]) for row in rows] == pytest.approx([0.2, 1 / 6, 0.3], abs=1e-5)
    assert [float(row[1]) for row in rows] == pytest.approx([0.12, 0.06, 0.02], abs=1e-5)
    assert [float(row[4]) for row in rows] == pytest.approx(pooled.a, abs=1e-5)
    assert f"pooled n {pooled.n:.5f}, one A per column, largest residual {100 * pooled.residual:+.2f} %" in text
    assert "over 30 points" in text
    assert "model n  1/6 = 0.16667" in text
    assert "on its bound" not in text


# g = 0.1 t^0.2 + 0.02 t is no power law, so the column's own fit leaves a residual
def test_report_residual_is_in_percent(tmp_path):
    rows = "".join(f"{year},{FRESH_MHZ / (1 + 0.1 * year ** 0.2 + 0.02 * year)!r}\n" for year in YEARS)
    path = write_text(tmp_path, f"year,p0.4\n{rows}")
    (column,) = fit_columns(read_table(path))
    pooled = fit_pooled(read_table(path))
    assert abs(column.residual) > 0.01
    (row,) = [line.split() for line in report(path).splitlines() if line.strip().startswith("0.4 ")]
    assert row[3] == f"{100 * column.residual:+.2f}"
    assert f"largest residual {100 * pooled.residual:+.2f} %" in report(path)


def test_plot_writes_a_png_and_no_partial_file(tmp_path):
    path = write_table(tmp_path / "t.csv", {"p0.0": (0.12, 0.2), "p0.5": (0.06, 1 / 6)})
    out = plot(path, tmp_path / "plots" / "exponent.png")
    assert out == tmp_path / "plots" / "exponent.png"
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(item.name for item in out.parent.iterdir()) == ["exponent.png"]


def test_plot_into_a_file_fails(tmp_path):
    path = write_table(tmp_path / "t.csv", {"p0.0": (0.12, 0.2)})
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder")
    with pytest.raises(ExponentError, match=r"exponent\.png: cannot write the plot"):
        plot(path, blocker / "exponent.png")


def test_plot_of_a_garbled_table_fails(tmp_path):
    path = write_text(tmp_path, "year,p0.0\n0,200\n1,abc\n2,185\n3,181\n")
    with pytest.raises(ExponentError, match=r"torino\.csv:3:"):
        plot(path, tmp_path / "exponent.png")
    assert not (tmp_path / "exponent.png").exists()


# COMMAND

def test_main_prints_the_report_and_writes_the_plot(tmp_path, capsys):
    path = write_table(tmp_path / "t.csv", {"p0.0": (0.12, 0.2)})
    out = tmp_path / "exponent.png"
    assert main([str(path), "--plot", str(out)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith(f"NBTI time exponent from {path}")
    assert f"wrote {out}" in printed
    assert out.is_file()


def test_main_fails_with_one_line_on_a_garbled_table(tmp_path, capsys):
    path = write_text(tmp_path, "year,p0.0\n0,200\n1,190,1\n2,185\n3,181\n")
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"stave.exponent: error: {path}:3: 3 cells, the header has 2\n"


def test_module_runs_on_the_fixture(tmp_path):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PROJECT), env.get("PYTHONPATH")]))
    done = subprocess.run([sys.executable, "-m", "stave.exponent", str(FIXTURE)], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "pooled n" in done.stdout


def test_module_fails_on_a_missing_file(tmp_path):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PROJECT), env.get("PYTHONPATH")]))
    done = subprocess.run([sys.executable, "-m", "stave.exponent", "absent.csv"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stderr == "stave.exponent: error: absent.csv: no such file\n"
