import tomllib

import numpy as np
import pytest
from liberty.parser import parse_liberty

from stave import measure
from stave.characterize import run_arcs
from stave.driver import (DRIVER_FILE, Driver, DriverError, driver_from, edge_times, liberty_groups, mean_shape,
                          read_driver, resample_to_tolerance, sample_shares)
from stave.kit_liberty import kit_liberty_path, read_kit_liberty
from stave.liberty import library_header
from stave.raw import read_plots
from arc_runs import NAND, NAND_ARC, VDD, arc_run, thresholds

PROJECT = DRIVER_FILE.parent.parent
FASTEST = 18.6e-12
SLOWEST = 2.5074e-9
PS = 1e-12


def edge(driver: Driver, slew: float, direction: str) -> tuple[np.ndarray, np.ndarray]:
    shares = np.asarray(driver.shares)
    return driver.scaled(slew), shares if direction == "rise" else 1 - shares


# SCALED EDGE

@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("slew", [FASTEST, SLOWEST])
def test_scaled_edge_takes_the_slew_from_20_to_80_percent(slew, direction):
    time, share = edge(read_driver(), slew, direction)
    found = measure.transition(time, share, 1.0, direction, 0.0, 20.0, 80.0)
    assert found == pytest.approx(slew, rel=1e-3, abs=0)


def test_length_is_the_last_scaled_time():
    driver = read_driver()
    assert driver.length(SLOWEST) == driver.scaled(SLOWEST)[-1]
    assert driver.length(SLOWEST) / driver.length(FASTEST) == pytest.approx(SLOWEST / FASTEST, rel=1e-12)


@pytest.mark.ngspice
def test_arc_deck_input_takes_the_slew_from_20_to_80_percent(kit, cache, tmp_path):
    run = arc_run(kit, NAND, NAND_ARC, [FASTEST, SLOWEST], [1e-15])
    [entry], [error] = run_arcs([run], kit, tmp_path / "run", 2, thresholds(kit), progress=False)
    assert error is None, error
    driver = read_driver()
    for number, slew in enumerate((FASTEST, SLOWEST)):
        rise, fall = read_plots(entry / f"point_{number}.raw")
        for direction, raw in (("rise", rise), ("fall", fall)):
            found = measure.transition(raw.time, raw.vector("v(a)"), VDD, direction, 0.0, 20.0, 80.0)
            assert found == pytest.approx(slew, rel=1e-3, abs=0), (slew, direction)

            # The falling edge is 1 - share on the same times, not the rising edge turned round.
            # The deck's source evaluates the shape at every time step it takes.
            time, share = edge(driver, slew, direction)
            expected = np.interp(raw.time, time, share)
            assert raw.vector("v(a)") == pytest.approx(VDD * expected, abs=1e-5 * VDD), (slew, direction)


# READING THE WAVEFORM

def driver_text(times, shares) -> str:
    return f"times = [{', '.join(repr(float(value)) for value in times)}]\n" \
           f"shares = [{', '.join(repr(float(value)) for value in shares)}]\n"


def lists():
    driver = read_driver()
    return list(driver.times), list(driver.shares)


def test_read_driver_of_its_own_text(tmp_path):
    times, shares = lists()
    path = tmp_path / "driver.toml"
    path.write_text(driver_text(times, shares))
    assert read_driver(path) == read_driver()


def test_missing_driver_file_fails(tmp_path):
    with pytest.raises(DriverError, match="missing driver waveform .*absent.toml"):
        read_driver(tmp_path / "absent.toml")


def test_garbled_driver_file_fails(tmp_path):
    path = tmp_path / "driver.toml"
    path.write_text(driver_text(*lists())[:-3])
    with pytest.raises(DriverError, match="driver.toml is garbled"):
        read_driver(path)


# Each case is just past its limit: a repeated value, a first or last share off by 1e-9
@pytest.mark.parametrize("which, index, change, message", [
    ("times", 5, lambda values: values[4], "rise strictly"),
    ("times", -1, lambda values: values[-2], "rise strictly"),
    ("shares", 5, lambda values: values[4], "rise strictly"),
    ("shares", 1, lambda values: values[2], "rise strictly"),
    ("shares", 0, lambda values: 1e-9, "start at time 0 and share 0"),
    ("shares", -1, lambda values: 1 - 1e-9, "end at share 1"),
    ("times", 0, lambda values: 1e-9, "start at time 0"),
])
def test_unfit_shape_fails(tmp_path, which, index, change, message):
    times, shares = lists()
    values = times if which == "times" else shares
    values[index] = change(values)
    path = tmp_path / "driver.toml"
    path.write_text(driver_text(times, shares))
    with pytest.raises(DriverError, match=message):
        read_driver(path)


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-6, True), (1 + 1.1e-6, False),
                                           (1 - 0.9e-6, True), (1 - 1.1e-6, False)])
def test_20_to_80_percent_time_must_be_one(tmp_path, scale, passes):
    times, shares = lists()
    path = tmp_path / "driver.toml"
    path.write_text(driver_text([time * scale for time in times], shares))
    if passes:
        read_driver(path)
    else:
        with pytest.raises(DriverError, match="20% to 80% time is .*, not 1"):
            read_driver(path)


@pytest.mark.parametrize("times, shares, message", [
    ([0.0, 1.0], [0.0, 1.0], "at least three"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 0.8, 1.0], "3 times but 4 shares"),
    ([0.0, 1.0, float("nan")], [0.0, 0.5, 1.0], "not a finite number"),
    ([0.0, 1.0, True], [0.0, 0.5, 1.0], "not a finite number"),
    ("0 1 2", [0.0, 0.5, 1.0], "must be a list"),
    (None, [0.0, 0.5, 1.0], "must be a list"),
])
def test_garbled_lists_fail(times, shares, message):
    with pytest.raises(DriverError, match=message):
        driver_from(times, shares)


# SHAPE OF A MEASURED EDGE

# A rising edge in ps, straight from 40 ps (share 0) to 140 ps (share 1), so that
# share s is reached at 40 + 100 s, the 50% point at 90 ps and the 20% to 80% time
# is 60 ps. Before it a 2% bump and a 5% Miller dip below the rail cross the 1%
# level twice, and after it a ring to 105% and back to 98% crosses 99% twice.
KNOTS = [(0, 0.0), (10, 0.02), (20, 0.0), (30, -0.05), (40, 0.0), (140, 1.0), (145, 1.05), (155, 0.98),
         (165, 1.0), (200, 1.0)]
SHARES = [0.01, 0.03, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9, 0.97, 0.99]


def synthetic_edge(rising: bool) -> tuple[np.ndarray, np.ndarray]:
    time = np.arange(0, 201) * 1.0
    share = np.interp(time, *zip(*KNOTS))
    return time * PS, VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_times_of_a_miller_kicked_edge(rising):
    time, volts = synthetic_edge(rising)
    found = edge_times(time, volts, VDD, rising, SHARES)
    expected = [(100 * share - 50) / 60 for share in SHARES]
    assert found == pytest.approx(expected, abs=1e-9)


def test_edge_times_needs_the_20_and_80_percent_shares():
    time, volts = synthetic_edge(True)
    with pytest.raises(DriverError, match="20% and 80%"):
        edge_times(time, volts, VDD, True, [0.01, 0.5, 0.8, 0.99])


def test_edge_that_never_reaches_a_share_fails():
    time, volts = synthetic_edge(True)
    with pytest.raises(DriverError, match="never reaches 50%"):
        edge_times(time, 0.4 * volts, VDD, True, SHARES)


def test_mean_shape_of_two_unequal_edges():
    # Rise and fall bend by equal and opposite amounts about the straight edge, so
    # their mean is the straight edge, whose 0% to 100% time is 1 / 0.6
    rise = [(100 * share - 50) / 60 + 0.1 * share * (1 - share) for share in SHARES]
    fall = [(100 * share - 50) / 60 - 0.1 * share * (1 - share) for share in SHARES]
    for first, second in ((rise, fall), (fall, rise)):
        shape = mean_shape(np.array(first), np.array(second), SHARES)
        assert shape.shares == (0.0, *SHARES, 1.0)
        assert shape.times == pytest.approx([share / 0.6 for share in shape.shares], abs=1e-9)


def test_mean_shape_needs_the_tails():
    values = np.array([(100 * share - 50) / 60 for share in SHARES[1:]])
    with pytest.raises(DriverError, match="from 0.01 to 0.99"):
        mean_shape(values, values, SHARES[1:])


# RESAMPLING

def test_sample_shares():
    assert sample_shares(10) == pytest.approx([0, 0.01, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.99, 1],
                                              abs=1e-15)
    # 0.2 and 0.8 join quarters, so that the measured edge keeps its 20% to 80% time
    assert sample_shares(4) == pytest.approx([0, 0.01, 0.2, 0.25, 0.5, 0.75, 0.8, 0.99, 1], abs=1e-15)


@pytest.mark.parametrize("tolerance", [1e-3, 1e-4, 1e-5])
def test_resampled_driver_keeps_its_slew_and_tolerance(tolerance):
    driver = read_driver()
    shape = resample_to_tolerance(driver, tolerance)
    assert set(shape.times) <= set(driver.times)
    for share in (0.2, 0.5, 0.8):
        assert share in shape.shares
    assert shape.time_at(0.8) - shape.time_at(0.2) == pytest.approx(driver.time_at(0.8) - driver.time_at(0.2), rel=1e-12)
    assert shape.times[-1] == driver.times[-1]
    # No point of the finer shape lies further than the tolerance from the coarse one
    dropped = np.interp(driver.times, shape.times, shape.shares) - np.asarray(driver.shares)
    assert np.max(np.abs(dropped)) <= tolerance * (1 + 1e-9)


def test_finer_tolerance_keeps_more_points():
    driver = read_driver()
    counts = [len(resample_to_tolerance(driver, tolerance).times) for tolerance in (1e-2, 1e-3, 1e-4)]
    assert counts[0] < counts[1] < counts[2] <= len(driver.times)


def test_resampling_needs_the_slew_marks():
    shape = driver_from([0, 1 / 3, 5 / 6, 4 / 3, 5 / 3], [0, 0.2, 0.5, 0.8, 1])
    assert resample_to_tolerance(shape, 1e-3).shares == shape.shares
    missing = driver_from([0, 1 / 3, 0.9, 4 / 3, 5 / 3], [0, 0.2, 0.55, 0.8, 1])
    with pytest.raises(DriverError, match="20%, 50% and 80%"):
        resample_to_tolerance(missing, 1e-3)


# LIBERTY

def test_liberty_groups_by_hand():
    # A straight edge reaches share s at s / 0.6 of its slew
    straight = driver_from([0, 1 / 3, 5 / 6, 4 / 3, 5 / 3], [0, 0.2, 0.5, 0.8, 1])
    lines = liberty_groups(straight, (FASTEST, SLOWEST), 1e-9, "  ")
    assert "\n".join(lines) == """lu_table_template (driver_waveform_template) {
  variable_1 : input_net_transition;
  variable_2 : normalized_voltage;
  index_1 ("0.0186, 2.5074");
  index_2 ("0, 0.2, 0.5, 0.8, 1");
}
normalized_driver_waveform (driver_waveform_template) {
  index_1 ("0.0186, 2.5074");
  index_2 ("0, 0.2, 0.5, 0.8, 1");
  values ( \\
    "0, 0.0062, 0.0155, 0.0248, 0.031", \\
    "0, 0.8358, 2.0895, 3.3432, 4.179" \\
  );
}"""


# ONE WAVEFORM EVERYWHERE

def waveform_points(path) -> list[list[float]]:
    return tomllib.loads(path.read_text())["models"]["waveform"]


@pytest.mark.parametrize("name", ["sample.toml", "stave.toml"])
def test_signoff_configuration_holds_the_deck_waveform(name):
    driver = read_driver()
    points = waveform_points(PROJECT / "signoff" / name)
    assert [share for _, share in points] == pytest.approx(driver.shares, rel=1e-5, abs=0)
    assert [time for time, _ in points] == pytest.approx(driver.times, rel=1e-5, abs=0)


def test_library_header_holds_the_deck_waveform(kit):
    driver = read_driver()
    liberty = read_kit_liberty(kit_liberty_path(kit.root, "tt"))
    library = parse_liberty(library_header(liberty, "stave_test_tt") + "}\n")
    [group] = library.get_groups("normalized_driver_waveform")
    slews = group.get_array("index_1").ravel()
    # The rows are at the kit's first and last index slew, in ns
    assert list(slews) == pytest.approx([FASTEST / 1e-9, SLOWEST / 1e-9], rel=1e-9, abs=0)
    assert list(group.get_array("index_2").ravel()) == pytest.approx(driver.shares, rel=1e-5, abs=0)
    rows = group.get_array("values")
    assert rows.shape == (2, len(driver.times))
    for slew, row in zip(slews, rows):
        assert list(row / slew) == pytest.approx(driver.times, rel=1e-5, abs=0)
