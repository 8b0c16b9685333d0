import dataclasses
import os
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

import pytest

import stave
import stave.kit
from stave import runner
from stave.characterize import arc_job, edge_ends, probe_schedules, six_digits
from stave.driver import read_driver
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.states import Arc
from arc_runs import PS, VDD, deck_files, synthetic_plot, thresholds, write_plots

JOB = runner.Job("states", "sg13g2_inv_1", "states", "* deck\n", "* netlist\n")
INVERTER_ARC = Arc("Y", "A", {}, "negative_unate")
SLEWS = [18.6e-12, 0.1e-9]
LOADS = [1e-15, 5e-15]


def fake_kit(real: stave.kit.Kit, root: Path, copied: str = "") -> stave.kit.Kit:
    # Symlinks to the real kit, except one model file copied for editing
    kit_folder = root / real.name
    models = kit_folder / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (kit_folder / "libs.ref").symlink_to(real.root / real.name / "libs.ref")
    (models.parent / ".spiceinit").symlink_to(real.spiceinit)
    (models.parent / "osdi").symlink_to(real.ngspice_dir / "osdi")
    for path in real.models_dir.iterdir():
        if path.name == copied:
            shutil.copy(path, models / path.name)
        else:
            (models / path.name).symlink_to(path)
    return stave.kit.open_kit(environ={"PDK_ROOT": str(root)})


def key(kit: stave.kit.Kit) -> str:
    stave.kit.kit_digest.cache_clear()
    return runner.job_key(JOB, kit)


# The probe's steps and backstops serve here, since these tests run the deck and not its values
def inverter_job(kit, index_1, index_2, shift=0.0) -> runner.Job:
    text = stave.kit.subcircuit(kit, "sg13g2_inv_1")
    corner = stave.kit.corner("tt")
    driver, limits = read_driver(), thresholds(kit)
    return arc_job(parse_subcircuit(text), shifted_netlist(text), INVERTER_ARC, corner, corner.models,
                   index_1, index_2, {"XP0": shift}, probe_schedules(driver, limits, index_1, index_2), limits, driver)


# CACHE KEY

@pytest.mark.parametrize("copied", ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"])
def test_key_follows_model_file_content(kit, tmp_path, copied):
    fake = fake_kit(kit, tmp_path / "pdk", copied)
    assert fake.models_dir / copied in stave.kit.model_files(fake)
    before = key(fake)
    assert key(fake) == before

    edited = fake.models_dir / copied
    edited.write_text(edited.read_text() + "* one more comment line\n")
    assert key(fake) != before


def test_key_follows_pdk_root(kit, tmp_path):
    first = fake_kit(kit, tmp_path / "first")
    second = fake_kit(kit, tmp_path / "second")
    assert len({key(kit), key(first), key(second)}) == 3


# FAILED POINT

@pytest.mark.ngspice
def test_point_whose_edge_end_needs_more_than_six_digits_completes(kit, cache, tmp_path):
    # ngspice substitutes six digits, so the deck's edge end is rounded up, never down
    driver = read_driver()
    length = driver.length(0.1e-9)
    assert six_digits(length) != length
    [end] = edge_ends(driver, thresholds(kit), [0.1e-9])
    assert end >= length and end == six_digits(end)

    job = inverter_job(kit, [18.6e-12, 0.1e-9], [1e-15, 20e-15])
    entry = runner.run_job(job, kit, tmp_path / "run")
    assert len(list(entry.glob("point_*.raw"))) == 4


@pytest.mark.ngspice
def test_failed_point_leaves_nothing(kit, cache, tmp_path):
    job = inverter_job(kit, [18.6e-12, 0.1e-9, 0.2e-9], [1e-15])
    # A zero time step makes ngspice refuse the second point's rising edge only
    deck = re.sub(r"(compose rise_steps values \S+) \S+", r"\1 0", job.deck)
    assert deck != job.deck
    broken = dataclasses.replace(job, deck=deck)

    with pytest.raises(runner.RunError, match="point 1"):
        runner.run_job(broken, kit, tmp_path / "run")

    assert not runner.entry_path(runner.job_key(broken, kit)).exists()
    assert not deck_files(cache)


# RESUME

def count_ngspice(monkeypatch, tally: Path) -> None:
    real_run = subprocess.run

    # The pool forks after the patch, so workers count through a file
    def counting(command, *arguments, **options):
        if isinstance(command, list) and command[:2] == ["ngspice", "-b"]:
            with tally.open("a") as out:
                out.write(" ".join(command) + "\n")
        return real_run(command, *arguments, **options)

    monkeypatch.setattr(runner.subprocess, "run", counting)


def runs(tally: Path) -> int:
    return len(tally.read_text().splitlines()) if tally.exists() else 0


@pytest.mark.ngspice
def test_rerun_redoes_only_the_missing_entry(kit, cache, tmp_path, monkeypatch):
    jobs = [inverter_job(kit, SLEWS, LOADS, shift) for shift in (0.0, 0.02)]
    tally = tmp_path / "ngspice_runs"
    count_ngspice(monkeypatch, tally)

    entries, errors = runner.run_jobs(jobs, kit, tmp_path / "run", workers=1, progress=False)
    assert errors == [None, None]
    assert runs(tally) == 2

    # As if the run had stopped before committing the second deck
    shutil.rmtree(entries[1])
    tally.unlink()
    again, errors = runner.run_jobs(jobs, kit, tmp_path / "run", workers=1, progress=False)
    assert errors == [None, None]
    assert runs(tally) == 1
    assert again == entries
    assert all(entry.is_dir() for entry in again)


# RAW FILES OUTSIDE THE TREE

@pytest.mark.ngspice
def test_raw_files_stay_in_the_cache(kit, cache, tmp_path):
    project = Path(stave.__file__).resolve().parent.parent
    entries, errors = runner.run_jobs([inverter_job(kit, SLEWS, LOADS)], kit, tmp_path / "run",
                                      workers=1, progress=False)
    assert errors == [None]
    assert sorted(path.name for path in entries[0].glob("*.raw")) == [f"point_{n}.raw" for n in range(4)]
    assert entries[0].is_relative_to(cache.resolve())
    assert not list(project.rglob("*.raw"))
    assert not list((tmp_path / "run").rglob("*.raw"))


# SHARED CACHE

@pytest.mark.ngspice
def test_deck_committed_first_by_another_process_is_taken(kit, cache, tmp_path, monkeypatch):
    job = inverter_job(kit, [18.6e-12], [1e-15])
    entry = runner.entry_path(runner.job_key(job, kit))
    validate = runner._validate

    def other_process_wins(job, staging):
        validate(job, staging)
        shutil.copytree(staging, entry)

    monkeypatch.setattr(runner, "_validate", other_process_wins)
    assert runner.run_job(job, kit, tmp_path / "run") == entry
    assert list(entry.parent.glob(".*")) == []


def test_staging_of_a_dead_process_is_removed(cache):
    finished = subprocess.Popen(["true"])
    finished.wait()
    dead = runner.cache_root() / "ab" / f".abc.{finished.pid}"
    living = runner.cache_root() / "ab" / ".abd.1"
    for folder in (dead, living):
        folder.mkdir(parents=True)
        (folder / "point_0.raw").write_text("")
    assert runner.remove_stale_staging() == [dead]
    assert not dead.exists() and living.exists()


@pytest.mark.ngspice
def test_cache_path_with_capitals(kit, tmp_path, monkeypatch):
    # ngspice lowercases the paths in its control block
    monkeypatch.setenv("STAVE_CACHE", str(tmp_path / "Stave.Cache"))
    job = inverter_job(kit, [18.6e-12], [1e-15])
    entry = runner.run_job(job, kit, tmp_path / "Run")
    assert entry.is_relative_to(tmp_path / "Stave.Cache")
    assert (entry / "point_0.raw").is_file()
    assert not (tmp_path / "Run" / runner.RAW_DIR).exists()


# SHARED RUN FOLDER

def test_second_run_in_one_run_folder_is_refused(kit, cache, tmp_path):
    import fcntl

    run_root = tmp_path / "run"
    run_root.mkdir()
    with open(run_root / ".lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(runner.RunError, match="in use by another stave run"):
            runner.run_jobs([inverter_job(kit, [18.6e-12], [1e-15])], kit, run_root, 1, progress=False)
    assert not list(cache.rglob("*.raw"))


@pytest.mark.ngspice
def test_a_file_no_point_writes_stops_the_commit(kit, cache, tmp_path, monkeypatch):
    job = inverter_job(kit, [18.6e-12], [1e-15])
    validate = runner._validate

    # Another deck writing through the same raw link leaves its point files behind
    def intruder(job, staging):
        (staging / "point_7.raw").write_bytes((staging / "point_0.raw").read_bytes())
        validate(job, staging)

    monkeypatch.setattr(runner, "_validate", intruder)
    with pytest.raises(runner.RunError, match="point_7.raw"):
        runner.run_job(job, kit, tmp_path / "run")
    assert not runner.entry_path(runner.job_key(job, kit)).exists()


# CHECKS OF EACH POINT
# A synthetic nand2_2 A to Y point: the rising input's plot ends at 200 ps with Y at
# 0, the falling input's at 300 ps with Y at VDD

def point_job(ends=200 * PS, stops=(2000 * PS, 3000 * PS)) -> runner.Job:
    checks = {"ends": [ends], "stops": {"rise": [stops[0]], "fall": [stops[1]]}, "input": "v(a)",
              "output": "v(y)", "finals": {"rise": 0.0, "fall": VDD}, "vdd": VDD, "arrival": 0.01}
    return runner.Job("arc", "sg13g2_nand2_2", "Y_A_B1", "* deck\n", "* netlist\n", raw_files=1, checks=checks)


def point_folder(folder: Path, plots=None) -> Path:
    folder.mkdir()
    for name in (runner.LOG, "deck.sp"):
        (folder / name).write_text("")
    if plots is None:
        plots = [synthetic_plot(True, False, 90, 200), synthetic_plot(False, True, 150, 300)]
    write_plots(folder / "point_0.raw", plots)
    return folder


def test_finished_point_passes(tmp_path):
    runner._validate(point_job(), point_folder(tmp_path / "entry"))


@pytest.mark.parametrize("ends, passes", [(200 * PS, True), (200 * PS * (1 + 1e-9), False)])
def test_point_must_end_after_its_input_edge(tmp_path, ends, passes):
    folder = point_folder(tmp_path / "entry")
    if passes:
        runner._validate(point_job(ends=ends), folder)
    else:
        with pytest.raises(runner.RunError, match="point 0 rise edge ends at .* before its input edge is over"):
            runner._validate(point_job(ends=ends), folder)


@pytest.mark.parametrize("stops, edge", [((200 * PS, 3000 * PS), "rise"), ((2000 * PS, 300 * PS), "fall")])
def test_point_that_ran_to_its_backstop_fails(tmp_path, stops, edge):
    folder = point_folder(tmp_path / "entry")
    with pytest.raises(runner.RunError, match=f"point 0 {edge} edge ran to its backstop"):
        runner._validate(point_job(stops=stops), folder)
    # Just past the backstop's rounding the same run passes
    runner._validate(point_job(stops=tuple(stop * (1 + 2e-6) for stop in stops)), folder)


def plots_with(edge: str, vector: str, position: int, value: float):
    plots = [synthetic_plot(True, False, 90, 200), synthetic_plot(False, True, 150, 300)]
    plot = plots[0 if edge == "rise" else 1]
    plot[vector] = plot[vector].copy()
    plot[vector][position] = value
    return plots


@pytest.mark.parametrize("edge, position, rail", [("rise", 0, 0.0), ("rise", -1, VDD), ("fall", 0, VDD),
                                                  ("fall", -1, 0.0)])
@pytest.mark.parametrize("miss, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_input_must_run_from_rail_to_rail(tmp_path, edge, position, rail, miss, passes):
    value = rail - miss * VDD if rail else miss * VDD
    folder = point_folder(tmp_path / "entry", plots_with(edge, "v(a)", position, value))
    if passes:
        runner._validate(point_job(), folder)
    else:
        with pytest.raises(runner.RunError, match=f"point 0 {edge} edge: input does not run from rail to rail"):
            runner._validate(point_job(), folder)


@pytest.mark.parametrize("edge, rail", [("rise", 0.0), ("fall", VDD)])
@pytest.mark.parametrize("miss, passes", [(0.009, True), (0.011, False)])
def test_output_must_end_within_one_percent_of_its_rail(tmp_path, edge, rail, miss, passes):
    last = rail - miss * VDD if rail else miss * VDD
    folder = point_folder(tmp_path / "entry", plots_with(edge, "v(y)", -1, last))
    if passes:
        runner._validate(point_job(), folder)
    else:
        with pytest.raises(runner.RunError, match=f"point 0 {edge} edge: output ends .* not at its rail"):
            runner._validate(point_job(), folder)


def test_point_with_one_edge_fails(tmp_path):
    folder = point_folder(tmp_path / "entry", [synthetic_plot(True, False, 90, 200)])
    with pytest.raises(runner.RunError, match="point 0 holds 1 plots"):
        runner._validate(point_job(), folder)


def test_garbled_point_fails(tmp_path):
    folder = point_folder(tmp_path / "entry")
    blob = (folder / "point_0.raw").read_bytes()
    (folder / "point_0.raw").write_bytes(blob[:-8])
    with pytest.raises(runner.RawError, match="plot 2: truncated"):
        runner._validate(point_job(), folder)
    (folder / "point_0.raw").unlink()
    with pytest.raises(runner.RawError, match="not found"):
        runner._validate(point_job(), folder)


# CORES

def test_core_count_follows_the_affinity_not_omp(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 3, 5})
    assert runner.core_count() == 3


# Each lock is taken through its own open file, so two locks of one process
# exclude each other as those of two processes do
def test_deck_waits_while_every_core_is_taken(tmp_path, monkeypatch):
    monkeypatch.setattr(runner.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {2, 5})
    first, second = runner.core_lock(0), runner.core_lock(0)
    first.__enter__()
    second.__enter__()
    started, finished = threading.Event(), threading.Event()

    def third():
        started.set()
        with runner.core_lock(1):
            finished.set()

    waiting = threading.Thread(target=third)
    waiting.start()
    started.wait()
    assert not finished.wait(0.5), "a third deck ran while both cores were taken"
    second.__exit__(None, None, None)
    assert finished.wait(30), "the third deck never took the core that was given back"
    waiting.join()
    first.__exit__(None, None, None)
    assert sorted(path.name for path in runner.cores_folder().iterdir()) == ["core2", "core5"]


# Runs on other cores take other locks, whatever cache they share
def test_runs_on_other_cores_do_not_wait(tmp_path, monkeypatch):
    monkeypatch.setattr(runner.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0})
    held = runner.core_lock(0)
    held.__enter__()
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {5})
    finished = threading.Event()

    def other():
        with runner.core_lock(0):
            finished.set()

    threading.Thread(target=other).start()
    assert finished.wait(30), "a run on core 5 waited for the lock of core 0"
    held.__exit__(None, None, None)


# A worker that dies fails the decks that had not finished instead of leaving the
# run to wait for them
def test_killed_worker_fails_its_deck(kit, cache, tmp_path, monkeypatch):
    def dying(job, kit, workdir):
        os.kill(os.getpid(), signal.SIGKILL)

    monkeypatch.setattr(runner, "run_job", dying)
    entries, errors = runner.run_jobs([JOB], kit, tmp_path / "run", 1, progress=False)
    assert entries == [None]
    assert errors[0] == f"{JOB.title}: a worker of the pool ended before the deck was done"


def run_with_log_line(kit, tmp_path, monkeypatch, line):
    real_run = subprocess.run

    def appended(*arguments, **options):
        done = real_run(*arguments, **options)
        return subprocess.CompletedProcess(done.args, 0, done.stdout + line + "\n")

    monkeypatch.setattr(runner.subprocess, "run", appended)
    job = runner.Job("states", "sg13g2_inv_1", "states", "* deck\n.control\nquit 0\n.endc\n.end\n", "* netlist\n")
    return runner.run_jobs([job], kit, tmp_path / "run", 1, progress=False)


# An error or a warning in ngspice's log fails the deck, even where ngspice exits 0
@pytest.mark.parametrize("line", ["Error: RHS \"length(spacings)\" invalid",
                                  "Warning from checkvalid: vector spacings is not available or has zero length.",
                                  "compose: too many args.",
                                  "Warning: singular matrix:  check nodes x1.net1 and x1.net1"])
def test_deck_whose_log_flags_a_line_fails(kit, cache, tmp_path, monkeypatch, line):
    entries, errors = run_with_log_line(kit, tmp_path, monkeypatch, line)
    assert entries == [None]
    assert f"ngspice reported {line!r}" in errors[0]
    assert not deck_files(cache)


# The operating point's stepping aids note their own failure and go on with the next
@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                                  "Warning: source stepping failed"])
def test_stepping_notes_of_the_operating_point_pass(kit, cache, tmp_path, monkeypatch, line):
    entries, errors = run_with_log_line(kit, tmp_path, monkeypatch, line)
    assert errors == [None]
