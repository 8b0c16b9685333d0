import contextlib
import fcntl
import hashlib
import multiprocessing
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from stave import kit as kitmod
from stave.raw import RawError, read_plots

# ngspice lowercases the paths in its control block, so decks write raw files
# through a link in the run folder rather than to the cache's own path
RAW_DIR = "raw"
LOG = "ngspice.log"
# Any error or warning of ngspice fails a deck, and so does a refused compose, but
# for the notes of the operating point's stepping aids, which ngspice follows with
# another aid and turns into an error if every aid fails
FLAGGED = re.compile(r"error|too many args|warning(?!: (dynamic |true )?gmin stepping failed|: source stepping failed)",
                     re.IGNORECASE)


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    kind: str
    cell: str
    label: str
    deck: str
    netlist: str
    raw_files: int = 0
    checks: dict = field(default_factory=dict)

    @property
    def title(self) -> str:
        return f"{self.cell} {self.kind} {self.label}"


# CACHE

def cache_root() -> Path:
    configured = os.environ.get("STAVE_CACHE")
    root = Path(configured) if configured else Path.home() / ".cache" / "stave"
    return root.expanduser().resolve()


def job_key(job: Job, kit: kitmod.Kit) -> str:
    digest = hashlib.sha256()
    for part in (job.kind, job.deck, job.netlist, kit.spiceinit.read_text(), kitmod.kit_digest(kit)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def entry_path(key: str) -> Path:
    return cache_root() / key[:2] / key


def cached(job: Job, kit: kitmod.Kit) -> Path | None:
    entry = entry_path(job_key(job, kit))
    return entry if entry.is_dir() else None


# ONE DECK

def _validate(job: Job, folder: Path) -> None:
    expected = {f"point_{index}.raw" for index in range(job.raw_files)} | {LOG, "deck.sp"}
    unexpected = sorted(path.name for path in folder.iterdir() if path.name not in expected)
    if unexpected:
        raise RunError(f"{job.title}: the run left files no point of this deck writes: {', '.join(unexpected)}")
    for index in range(job.raw_files):
        plots = read_plots(folder / f"point_{index}.raw")
        if "finals" in job.checks:
            _validate_edges(job, index, plots)


# Each point holds a rising and a falling input edge. Each must have ended after its
# input edge was over, with the input on both rails and the output at its own rail,
# and before its backstop.
def _validate_edges(job: Job, index: int, plots) -> None:
    checks = job.checks
    vdd = checks["vdd"]
    if len(plots) != 2:
        raise RunError(f"{job.title}: point {index} holds {len(plots)} plots, not a rising and a falling edge")
    for edge, raw in zip(("rise", "fall"), plots):
        where = f"{job.title}: point {index} {edge} edge"
        time = raw.time
        if time[-1] < checks["ends"][index]:
            raise RunError(f"{where} ends at {time[-1]:.4g} s, before its input edge is over")
        if time[-1] >= checks["stops"][edge][index] * (1 - 1e-6):
            raise RunError(f"{where} ran to its backstop at {time[-1]:.4g} s")
        pin = raw.vector(checks["input"])
        first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        if abs(pin[0] - first) > 1e-3 * vdd or abs(pin[-1] - last) > 1e-3 * vdd:
            raise RunError(f"{where}: input does not run from rail to rail")
        out = raw.vector(checks["output"])
        if abs(out[-1] - checks["finals"][edge]) > checks["arrival"] * vdd:
            raise RunError(f"{where}: output ends {out[-1]:.4g} V, not at its rail")


def run_job(job: Job, kit: kitmod.Kit, workdir: Path) -> Path:
    key = job_key(job, kit)
    entry = entry_path(key)
    if entry.is_dir():
        return entry

    entry.parent.mkdir(parents=True, exist_ok=True)
    staging = entry.parent / f".{key}.{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        for stale in workdir.iterdir():
            if stale.is_file():
                stale.unlink()
        shutil.copy(kit.spiceinit, workdir / ".spiceinit")
        (workdir / "netlist.sp").write_text(job.netlist)
        (workdir / "deck.sp").write_text(job.deck)
        link = workdir / RAW_DIR
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(staging, target_is_directory=True)
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=workdir, env=kit.environment(),
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        (workdir / LOG).write_text(done.stdout)
        if done.returncode != 0:
            raise RunError(f"{job.title}: ngspice exited {done.returncode}; {_failure(done.stdout)}"
                           f" (log in {workdir / LOG})")
        # ngspice goes on past an error of its control block, such as a list that it
        # refused, and may still exit 0 with wrong results
        flagged = [line.strip() for line in done.stdout.splitlines() if FLAGGED.search(line)]
        if flagged:
            raise RunError(f"{job.title}: ngspice reported {flagged[0]!r} (log in {workdir / LOG})")
        (staging / LOG).write_text(done.stdout)
        (staging / "deck.sp").write_text(job.deck)
        _validate(job, staging)
        try:
            staging.rename(entry)
        except OSError:
            # Another process that shares the cache committed the same deck first
            if not entry.is_dir():
                raise
    except (RawError, OSError) as error:
        raise RunError(f"{job.title}: {error}") from error
    finally:
        shutil.rmtree(staging, ignore_errors=True)
        if (workdir / RAW_DIR).is_symlink():
            (workdir / RAW_DIR).unlink()
    return entry


def _failure(log: str) -> str:
    failed = re.findall(r"STAVE failed .*", log)
    if failed:
        return failed[-1].replace("STAVE failed ", "failed at ")
    points = re.findall(r"STAVE point (\d+)", log)
    errors = [line.strip() for line in log.splitlines() if line.lower().startswith("error")]
    where = f"last point started {points[-1]}" if points else "before the first point"
    return f"{where}; {errors[0] if errors else 'no error line'}"


# CORES

# The cores that this process may run on. nproc is not used, since it honours
# OMP_NUM_THREADS, which signoff sets to 1 for every fault command.
def core_count() -> int:
    return len(os.sched_getaffinity(0))


# Runs on one machine share its cores. Each deck first takes the lock file of one
# core of its affinity, in a folder of the machine's temporary folder, so that stave
# runs started side by side, as signoff starts its fault copies, never run more decks
# at once than the cores they share. A worker that finds every lock taken waits on
# the one of its own slot.
def cores_folder() -> Path:
    return Path(tempfile.gettempdir()) / f"stave-cores-{os.getuid()}"


@contextlib.contextmanager
def core_lock(slot: int):
    folder = cores_folder()
    folder.mkdir(parents=True, exist_ok=True)
    cores = sorted(os.sched_getaffinity(0))
    order = [cores[(slot + k) % len(cores)] for k in range(len(cores))]
    for core in order:
        handle = open(folder / f"core{core}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            break
        except BlockingIOError:
            handle.close()
    else:
        handle = open(folder / f"core{order[0]}", "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
    try:
        yield
    finally:
        handle.close()


# POOL

_worker_folder: Path | None = None
_worker_slot = 0


def _start_worker(slots, run_root: str) -> None:
    global _worker_folder, _worker_slot
    _worker_slot = slots.get()
    _worker_folder = Path(run_root) / f"worker{_worker_slot}"


def _work(item):
    index, job, kit = item
    try:
        with core_lock(_worker_slot):
            return index, run_job(job, kit, _worker_folder), None
    except RunError as error:
        return index, None, str(error)


def remove_stale_staging() -> list[Path]:
    removed = []
    root = cache_root()
    if not root.is_dir():
        return removed
    for staging in root.glob("??/.*.*"):
        pid = staging.name.rsplit(".", 1)[-1]
        if pid.isdigit() and not _alive(int(pid)):
            shutil.rmtree(staging, ignore_errors=True)
            removed.append(staging)
    return removed


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def run_jobs(jobs: list[Job], kit: kitmod.Kit, run_root: Path, workers: int, progress: bool = True,
             what: str = "ngspice decks"):
    entries: list[Path | None] = [None] * len(jobs)
    errors: list[str | None] = [None] * len(jobs)
    todo = []
    for index, job in enumerate(jobs):
        entry = cached(job, kit)
        if entry:
            entries[index] = entry
        else:
            todo.append((index, job, kit))
    if not todo:
        return entries, errors

    # Worker folders are named by slot, so two runs in one folder would write
    # into each other's raw links; the second run is refused instead
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    lock = open(run_root / ".lock", "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        lock.close()
        raise RunError(f"{run_root} is in use by another stave run; give each run its own --build") from None

    try:
        return _run_pool(todo, entries, errors, run_root, workers, progress, what)
    finally:
        lock.close()


def _run_pool(todo, entries, errors, run_root: Path, workers: int, progress: bool, what: str):
    from tqdm import tqdm

    remove_stale_staging()

    bar = tqdm(total=len(todo), desc=what, unit="deck", disable=not progress)
    workers = max(1, min(workers, len(todo)))
    context = multiprocessing.get_context("fork")
    slots = context.Queue()
    for slot in range(workers):
        slots.put(slot)

    # A worker that dies, killed or out of memory, breaks the pool, and every deck
    # that had not finished fails with a message rather than waiting forever
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                             initargs=(slots, str(run_root))) as pool:
        waiting = {pool.submit(_work, item): item for item in todo}
        for future in as_completed(waiting):
            try:
                index, entry, error = future.result()
            except BrokenProcessPool:
                index, job = waiting[future][0], waiting[future][1]
                entry, error = None, f"{job.title}: a worker of the pool ended before the deck was done"
            entries[index], errors[index] = entry, error
            bar.update()
            if error:
                bar.write(f"error: {error}")
    bar.close()
    return entries, errors
