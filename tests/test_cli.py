import os

import pytest

# BAD INPUT

CASES = {
    "unknown cell": ("sg13g2_nothing_1\n", [], {}, "sg13g2_nothing_1"),
    "garbled line": ("sg13g2_inv_1\ninv 1 !!\n", [], {}, "'inv 1 !!'"),
    "empty file": ("", [], {}, "names no cell"),
    "missing file": (None, [], {}, "cells.txt does not exist"),
    "unknown kit": ("sg13g2_inv_1\n", ["--kit", "nokit"], {}, "nokit"),
    "no PDK_ROOT": ("sg13g2_inv_1\n", [], {"PDK_ROOT": None}, "PDK_ROOT is not set"),
    "empty PDK_ROOT": ("sg13g2_inv_1\n", [], {"PDK_ROOT": "empty_pdk"}, "empty_pdk has no"),
    "unknown corner": ("sg13g2_inv_1\n", ["--corner", "xx"], {}, "corner 'xx'"),
}


@pytest.mark.parametrize("case", CASES)
def test_bad_input_fails_cleanly_and_writes_nothing(case, cache, tmp_path, stave_cli):
    cells, options, changes, named = CASES[case]
    project = tmp_path / "project"
    project.mkdir()
    made = set()
    if cells is not None:
        (project / "cells.txt").write_text(cells)
        made.add("cells.txt")
    env = dict(os.environ)
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            (project / value).mkdir()
            made.add(value)
            env[name] = str(project / value)

    done = stave_cli(["sim", "--cells", "cells.txt", "--build", project / "build", *options], env, project)

    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert named in lines[0]
    assert done.stdout == ""
    assert not (project / "build").exists()
    assert not cache.exists() or not any(cache.rglob("*"))
    assert {path.name for path in project.iterdir()} == made
