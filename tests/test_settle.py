import pytest

from stave.characterize import SETTLE_FILE, Timing, TimingError, cell_timing, read_settle

ENTRY = 'settle_ps = {ps}\nsettle_kohm = {kohm}\nneeded_ps = 160.0\nneeded_kohm = 26.8\nat = "Y_A1 rise"\n'


def settle_file(tmp_path, text: str):
    path = tmp_path / "settle.toml"
    path.write_text(text)
    return path


# PERIOD AND STEP

def test_own_settling_time_by_hand(tmp_path):
    path = settle_file(tmp_path, "[sg13g2_o21ai_1]\n" + ENTRY.format(ps=250.0, kohm=40.0))
    timing = cell_timing("sg13g2_o21ai_1", path=path)
    # 0.3 ns / 0.6 + 250 ps + 40 kohm * 0.1 pF = 0.5 + 0.25 + 4.0 ns
    assert timing.period(0.3e-9, 0.1e-12) == pytest.approx(4.75e-9, rel=1e-12, abs=0)
    # The rule gives 0.5 + 0.2 + 1.2 ns
    assert Timing().period(0.3e-9, 0.1e-12) == pytest.approx(1.9e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, load", [(0.0186e-9, 1e-15), (0.3e-9, 0.1e-12), (2.5074e-9, 0.6e-12)])
def test_own_settling_time_leaves_the_step(tmp_path, slew, load):
    path = settle_file(tmp_path, "[sg13g2_o21ai_1]\n" + ENTRY.format(ps=250.0, kohm=40.0))
    assert cell_timing("sg13g2_o21ai_1", path=path).step(slew, load) == Timing().step(slew, load)


def test_step_by_hand():
    # min(0.3 ns / 0.6, 12 kohm * 10 fF) + 200 ps = 320 ps, a 400th of it
    assert Timing().step(0.3e-9, 10e-15) == pytest.approx(0.8e-12, rel=1e-12, abs=0)


def test_cell_without_an_entry_keeps_the_rule(tmp_path):
    path = settle_file(tmp_path, "[sg13g2_o21ai_1]\n" + ENTRY.format(ps=250.0, kohm=40.0))
    assert cell_timing("sg13g2_inv_1", path=path) == Timing()


def test_committed_file_reads():
    assert isinstance(read_settle(SETTLE_FILE), dict)


# LIMITS

@pytest.mark.parametrize("ps, kohm, accepted", [
    (200.0, 26.8, True),
    (199.9, 26.8, False),
    (200.0, 26.79, False),
    (160.0, 30.0, False),
])
def test_settling_never_below_the_rule_or_the_need(tmp_path, ps, kohm, accepted):
    path = settle_file(tmp_path, "[sg13g2_o21ai_1]\n" + ENTRY.format(ps=ps, kohm=kohm))
    if accepted:
        assert read_settle(path)["sg13g2_o21ai_1"] == pytest.approx((ps * 1e-12, kohm * 1e3), rel=1e-12, abs=0)
    else:
        with pytest.raises(TimingError, match="settles for less"):
            read_settle(path)


# A strong cell settles for less than the rule where it was measured to need less
def test_strong_cell_settles_below_the_rule(tmp_path):
    text = "[sg13g2_buf_8]\n" + ENTRY.format(ps=200.0, kohm=2.0).replace("needed_kohm = 26.8", "needed_kohm = 1.35")
    assert read_settle(settle_file(tmp_path, text))["sg13g2_buf_8"] == pytest.approx((200e-12, 2e3), rel=1e-12, abs=0)


def test_needed_time_above_the_setting_fails(tmp_path):
    text = "[sg13g2_o21ai_1]\n" + ENTRY.format(ps=250.0, kohm=40.0).replace("needed_ps = 160.0", "needed_ps = 250.1")
    with pytest.raises(TimingError, match="needed_ps"):
        read_settle(settle_file(tmp_path, text))


# BAD FILES

@pytest.mark.parametrize("text, message", [
    ("[sg13g2_o21ai_1\n", "settle.toml"),
    ("sg13g2_o21ai_1 = 40\n", "is not a table"),
    ("[sg13g2_o21ai_1]\nsettle_kohm = 40.0\n", "needs exactly"),
    ("[sg13g2_o21ai_1]\n" + ENTRY.format(ps=250.0, kohm=40.0) + "extra = 1\n", "needs exactly"),
    ("[sg13g2_o21ai_1]\n" + ENTRY.format(ps=250.0, kohm='"40"'), "must be numbers"),
    ("[sg13g2_o21ai_1]\n" + ENTRY.format(ps="true", kohm=40.0), "must be numbers"),
])
def test_garbled_settling_file_fails(tmp_path, text, message):
    with pytest.raises(TimingError, match=message):
        read_settle(settle_file(tmp_path, text))


def test_missing_settling_file_fails(tmp_path):
    with pytest.raises(TimingError, match="does not exist"):
        cell_timing("sg13g2_o21ai_1", path=tmp_path / "none.toml")
