import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from stave.files import save_figure
from stave.stress import EXPONENT

COLUMN = re.compile(r"p(\d+(?:\.\d*)?|\.\d+)")
FIRST_YEAR = 1
LEAST_YEARS = 3

# Noise-free synthetic tables have a zero-cost point, and the solver runs to it
TOLERANCE = 1e-14
MAX_EVALUATIONS = 10000

# An n within this distance of 0 or 1 counts as on its bound
ON_BOUND = 1e-3


class ExponentError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    labels: tuple[str, ...]
    probabilities: tuple[float, ...]
    years: np.ndarray
    frequencies_mhz: np.ndarray


@dataclass(frozen=True)
class ColumnFit:
    label: str
    probability: float
    a: float
    n: float
    # Signed (A t^n - g) / g at the point where its magnitude is largest
    residual: float
    points: int
    on_bound: bool


@dataclass(frozen=True)
class PooledFit:
    n: float
    a: tuple[float, ...]
    residual: float
    points: int
    on_bound: bool


# READER

def read_table(path) -> Table:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExponentError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ExponentError(f"{path}: cannot read: {error}") from None

    header = None
    header_line = 0
    years = []
    rows = []
    last_line = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("#"):
            continue
        if not stripped:
            raise ExponentError(f"{path}:{number}: blank line")
        cells = [cell.strip() for cell in stripped.split(",")]
        if header is None:
            header = _header(cells, stripped, path, number)
            header_line = number
            continue
        if len(cells) != len(header) + 1:
            raise ExponentError(f"{path}:{number}: {len(cells)} cells, the header has {len(header) + 1}")

        year = _number(cells[0], "year", path, number)
        if year < 0 or year != int(year):
            raise ExponentError(f"{path}:{number}: year '{cells[0]}' is not a whole number of years")
        year = int(year)
        if not years and year != 0:
            raise ExponentError(f"{path}:{number}: the first row is year {year}, and the fit needs a year 0 row")
        if years and year <= years[-1]:
            raise ExponentError(f"{path}:{number}: year {year} does not follow year {years[-1]}")

        frequencies = []
        for label, cell in zip(header, cells[1:]):
            value = _number(cell, label, path, number)
            if value <= 0:
                raise ExponentError(f"{path}:{number}: frequency {cell} MHz in {label} is not positive")
            if rows and value >= rows[0][len(frequencies)]:
                raise ExponentError(
                    f"{path}:{number}: frequency {cell} MHz in {label} at year {year} is not below "
                    f"its year 0 value, so there is no delay growth to fit"
                )
            frequencies.append(value)
        years.append(year)
        rows.append(frequencies)
        last_line = number

    if header is None:
        raise ExponentError(f"{path}: no header line")
    if not rows:
        raise ExponentError(f"{path}:{header_line}: no data rows after the header")
    later = len(years) - 1
    if later < LEAST_YEARS:
        raise ExponentError(
            f"{path}:{last_line}: {later} year(s) after year 0, and the fit needs at least {LEAST_YEARS}"
        )
    return Table(path, tuple(header), tuple(float(COLUMN.fullmatch(label).group(1)) for label in header),
                 np.array(years, dtype=float), np.array(rows, dtype=float))


def _header(cells, line: str, path: Path, number: int) -> list[str]:
    wanted = f"{path}:{number}: header '{line}' is not 'year' followed by probability columns such as p0.0"
    if len(cells) < 2 or cells[0] != "year":
        raise ExponentError(wanted)
    seen = {}
    for label in cells[1:]:
        match = COLUMN.fullmatch(label)
        if match is None or float(match.group(1)) > 1:
            raise ExponentError(wanted)
        probability = float(match.group(1))
        if probability in seen:
            raise ExponentError(f"{path}:{number}: columns {seen[probability]} and {label} give the same probability")
        seen[probability] = label
    return cells[1:]


def _number(cell: str, column: str, path: Path, number: int) -> float:
    try:
        value = float(cell)
    except ValueError:
        raise ExponentError(f"{path}:{number}: '{cell}' in {column} is not a number") from None
    if not math.isfinite(value):
        raise ExponentError(f"{path}:{number}: '{cell}' in {column} is not a finite number")
    return value


# DELAY GROWTH

# Delay is the reciprocal of frequency, so f(0) / f(t) - 1 is the relative delay growth
def growth(table: Table) -> tuple[np.ndarray, np.ndarray]:
    later = table.years >= FIRST_YEAR
    fresh = table.frequencies_mhz[0]
    return table.years[later], fresh / table.frequencies_mhz[later] - 1


def largest(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ExponentError("no residuals to pick the largest from")
    return float(values.flat[np.argmax(np.abs(values))])


# FIT

def fit_columns(table: Table) -> list[ColumnFit]:
    years, grown = growth(table)
    fits = []
    for index, (label, probability) in enumerate(zip(table.labels, table.probabilities)):
        n, (a,), residuals = _solve(years, grown[:, [index]], f"{table.path}: column {label}")
        fits.append(ColumnFit(label, probability, a, n, largest(residuals), residuals.size, _on_bound(n)))
    return fits


def fit_pooled(table: Table) -> PooledFit:
    years, grown = growth(table)
    n, a, residuals = _solve(years, grown, f"{table.path}: pooled fit")
    return PooledFit(n, a, largest(residuals), residuals.size, _on_bound(n))


# One n for all columns and one A per column, on residuals relative to the growth
def _solve(years, grown, where: str) -> tuple[float, tuple[float, ...], np.ndarray]:
    t = np.asarray(years, dtype=float)[:, None]
    g = np.asarray(grown, dtype=float)
    log_t = np.log(t)
    columns = g.shape[1]

    def residuals(x):
        return (x[1:] * t ** x[0] / g - 1).ravel()

    def jacobian(x):
        power = t ** x[0] / g
        matrix = np.zeros((g.size, 1 + columns))
        matrix[:, 0] = (x[1:] * power * log_t).ravel()
        for column in range(columns):
            part = np.zeros_like(g)
            part[:, column] = power[:, column]
            matrix[:, 1 + column] = part.ravel()
        return matrix

    start = np.concatenate([[EXPONENT], np.exp(np.mean(np.log(g) - EXPONENT * log_t, axis=0))])
    lower = np.zeros(1 + columns)
    upper = np.concatenate([[1.0], np.full(columns, np.inf)])
    result = least_squares(residuals, start, jac=jacobian, bounds=(lower, upper), method="trf",
                           ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, max_nfev=MAX_EVALUATIONS)
    if result.status <= 0:
        raise ExponentError(f"{where}: the fit did not converge: {result.message}")
    return float(result.x[0]), tuple(float(value) for value in result.x[1:]), residuals(result.x)


def _on_bound(n: float) -> bool:
    return n <= ON_BOUND or n >= 1 - ON_BOUND


# REPORT

def report(path) -> str:
    table = read_table(path)
    columns = fit_columns(table)
    pooled = fit_pooled(table)
    years, _ = growth(table)

    lines = [
        f"NBTI time exponent from {table.path}",
        f"g(t) = f(0) / f(t) - 1 fitted to A t^n over years {years[0]:g} to {years[-1]:g}, "
        f"{columns[0].points} points a column",
        "",
        f"{'probability':>11}  {'A':>9}  {'n':>8}  {'largest residual (%)':>20}  {'pooled A':>9}",
    ]
    for column, shared in zip(columns, pooled.a):
        mark = "*" if column.on_bound else " "
        lines.append(f"{column.label[1:]:>11}  {column.a:>9.5f}  {column.n:>8.5f}{mark}"
                     f" {100 * column.residual:>+20.2f}  {shared:>9.5f}")
    lines.append("")
    mark = " *" if pooled.on_bound else ""
    lines.append(f"pooled n {pooled.n:.5f}{mark}, one A per column, largest residual "
                 f"{100 * pooled.residual:+.2f} % over {pooled.points} points")
    lines.append(f"model n  1/6 = {EXPONENT:.5f}, fixed in stave.stress and not changed by this fit")
    if pooled.on_bound or any(column.on_bound for column in columns):
        lines.append("* n lies on its bound of 0 or 1")
    return "\n".join(lines)


# PLOT

def plot(path, out_png) -> Path:
    table = read_table(path)
    columns = fit_columns(table)
    years, grown = growth(table)
    out_png = Path(out_png)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter

    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    dense = np.geomspace(years[0], years[-1], 200)
    for index, column in enumerate(columns):
        points = axis.plot(years, 100 * grown[:, index], "o", markersize=4,
                           label=f"p = {column.probability:g}, n = {column.n:.3f}")
        axis.plot(dense, 100 * column.a * dense ** column.n, "-", color=points[0].get_color())
    axis.set_xscale("log")
    axis.set_yscale("log")
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_formatter(FormatStrFormatter("%g"))
        scale.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("years")
    axis.set_ylabel("delay growth f(0) / f(t) - 1 (%)")
    axis.set_title(f"A t^n fitted per column, {table.path.name}", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(title="static probability", fontsize=8)
    figure.tight_layout()

    try:
        return save_figure(figure, out_png)
    except OSError as error:
        raise ExponentError(f"{out_png}: cannot write the plot: {error.strerror or error}") from None


# COMMAND

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="stave.exponent",
                                     description="Fit the NBTI time exponent n to Table 3 of the Torino paper")
    parser.add_argument("table", type=Path, help="CSV of maximum frequency in MHz, year against probability")
    parser.add_argument("--plot", type=Path, metavar="PNG", help="also draw g(t) and the fitted curves")
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.table))
        if arguments.plot is not None:
            print(f"wrote {plot(arguments.table, arguments.plot)}")
    except ExponentError as error:
        print(f"stave.exponent: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
