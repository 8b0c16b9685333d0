import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import stave.kit

PROJECT = Path(__file__).resolve().parent.parent


@pytest.fixture
def cache(tmp_path, monkeypatch) -> Path:
    folder = tmp_path / "cache"
    monkeypatch.setenv("STAVE_CACHE", str(folder))
    return folder


@pytest.fixture(scope="session")
def kit() -> stave.kit.Kit:
    return stave.kit.open_kit()


def run_stave(arguments, env: dict, cwd: Path) -> subprocess.CompletedProcess:
    # The subprocess imports stave from this checkout, whatever is installed
    env = dict(env)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PROJECT), env.get("PYTHONPATH")]))
    return subprocess.run(
        [sys.executable, "-m", "stave.cli", *map(str, arguments)],
        cwd=cwd, env=env, capture_output=True, text=True, timeout=300,
    )


@pytest.fixture
def stave_cli():
    return run_stave


def run_ngspice(kit: stave.kit.Kit, folder: Path, deck: str, netlist: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "netlist.sp").write_text(netlist)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300,
    )
    assert done.returncode == 0, f"ngspice exited {done.returncode}:\n{done.stdout[-3000:]}"
    return done.stdout


@pytest.fixture
def ngspice():
    return run_ngspice
