import hashlib
import json
import os
import subprocess
import sys

import pytest

from stave import kit_liberty
from stave.kit_liberty import header_cache_path, kit_liberty_path, read_kit_liberty
from conftest import PROJECT
from test_liberty import SMALL_KIT


def fresh_read(path):
    kit_liberty._read_cached.cache_clear()
    return read_kit_liberty(path)


def refuse_parsing(monkeypatch):
    def parse(text):
        raise AssertionError("the kit Liberty was parsed again")

    monkeypatch.setattr(kit_liberty, "parse_liberty", parse)


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_KIT)
    return path


# SECOND READ

def test_second_read_takes_the_header_from_the_cache(kit, cache, monkeypatch):
    path = kit_liberty_path(kit.root, "tt")
    parsed = fresh_read(path)
    entry = header_cache_path(path.read_bytes())
    assert entry.is_file() and entry.is_relative_to(cache)

    refuse_parsing(monkeypatch)
    assert fresh_read(path) == parsed


def test_second_process_does_not_parse(kit, cache, capfd):
    path = kit_liberty_path(kit.root, "ff")
    parsed = fresh_read(path)
    script = (
        "import sys\n"
        "from stave import kit_liberty\n"
        "def parse(text):\n"
        "    raise AssertionError('the kit Liberty was parsed again')\n"
        "kit_liberty.parse_liberty = parse\n"
        f"header = kit_liberty.read_kit_liberty({str(path)!r})\n"
        "print(header.name, len(header.cells), header.nominal['voltage'])\n"
    )
    env = dict(os.environ, PYTHONPATH=str(PROJECT))
    done = subprocess.run([sys.executable, "-c", script], env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout.split() == [parsed.name, str(len(parsed.cells)), "1.32"]


def test_changed_liberty_is_parsed_again(small, cache):
    first = fresh_read(small)
    small.write_text(SMALL_KIT.replace("input_threshold_pct_rise : 40;", "input_threshold_pct_rise : 41;"))
    second = fresh_read(small)
    assert (first.thresholds["input_threshold_pct_rise"], second.thresholds["input_threshold_pct_rise"]) == (40, 41)


# DAMAGED ENTRIES

def other_liberty_entry(entry, small):
    other = small.with_name("other.lib")
    other.write_text(SMALL_KIT.replace("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.6;"))
    fresh_read(other)
    entry.write_bytes(header_cache_path(other.read_bytes()).read_bytes())


def missing_field(entry, small):
    body = json.loads(entry.read_bytes().partition(b"\n")[2])
    del body["header"]["cells"][0]["grids"]
    text = json.dumps(body).encode()
    entry.write_bytes(hashlib.sha256(text).hexdigest().encode() + b"\n" + text)


DAMAGE = {
    "empty": (lambda entry, small: entry.write_bytes(b""), "checksum"),
    "truncated": (lambda entry, small: entry.write_bytes(entry.read_bytes()[:-40]), "checksum"),
    "one digit changed": (lambda entry, small: entry.write_bytes(entry.read_bytes().replace(b"0.5", b"0.6")),
                          "checksum"),
    "not text": (lambda entry, small: entry.write_bytes(bytes(range(256))), "checksum"),
    "another Liberty's entry": (other_liberty_entry, "another Liberty file"),
    "a field missing": (missing_field, "does not hold a kit header"),
}


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_entry_is_parsed_again_and_rewritten(small, cache, monkeypatch, capsys, case):
    parsed = fresh_read(small)
    entry = header_cache_path(small.read_bytes())
    damage, reason = DAMAGE[case]
    before = entry.read_bytes()
    damage(entry, small)
    assert entry.read_bytes() != before
    capsys.readouterr()

    assert fresh_read(small) == parsed
    stderr = capsys.readouterr().err
    assert f"kit Liberty cache entry {entry} is unreadable" in stderr and reason in stderr
    assert "parsing" in stderr and "rewriting it" in stderr

    refuse_parsing(monkeypatch)
    assert fresh_read(small) == parsed
    assert capsys.readouterr().err == ""


def test_entry_that_cannot_be_read_or_written_does_not_stop_the_run(small, cache, capsys):
    parsed = fresh_read(small)
    entry = header_cache_path(small.read_bytes())
    entry.unlink()
    entry.mkdir()
    capsys.readouterr()

    assert fresh_read(small) == parsed
    stderr = capsys.readouterr().err
    assert f"kit Liberty cache entry {entry} is unreadable" in stderr
    assert f"cannot write kit Liberty cache entry {entry}" in stderr
    assert not [path for path in entry.parent.iterdir() if path.name.startswith(".")]


def test_liberty_that_does_not_parse_leaves_no_entry(tmp_path, cache):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  time_unit : \"1ns\";\n  cell (x) {\n")
    with pytest.raises(kit_liberty.KitLibertyError, match="garbled.lib"):
        fresh_read(path)
    assert not header_cache_path(path.read_bytes()).exists()
