# STAVE

STAVE writes Liberty timing for IHP sg13g2_stdcell cells from our own ngspice runs on the kit's transistor netlists, and grows it into NBTI-aged libraries. It is meant for sign-off engineers who will not trust an aged library that nobody simulated. Every table value comes from a deck in `decks/` that STAVE runs; no value of the kit's Liberty enters our libraries. The design is described in the architecture note that the project was started from, and the project's own table of its design review is in `doc/design_review.rst`.

Today STAVE characterises sg13g2_inv_1 and sg13g2_nand2_2 at the typical corner (tt, 1.20 V, 25 C) and writes a fresh library. Ageing, the check at unseen points, the other five cells, the other corners and the path check are not built yet. Each stands in `signoff/pending` with its reason.

## Commands

Two commands do all the set-up and the work, from the project's root:

| Command | What it does |
|---|---|
| `make` | Installs the package, runs the main job for the cells in `cells.txt` at tt and merges the library into `build/lib/tt/` |
| `make test` | Installs the package, runs the unit tests, runs the CI sample flow (`sample_cells.txt`) and then `signoff run signoff/sample.toml` |

Both need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`. STAVE sets `PDK=ihp-sg13g2` for its own ngspice runs and refuses any other kit name. Raw files go to `$STAVE_CACHE` (default `~/.cache/stave`), never into the project tree. `.ci/run` sets a fresh cache outside the clone and calls `make test`.

The single step behind `make` is

    stave sim --cells cells.txt [--corner tt] [--jobs N]

which writes the measured tables to `build/sim/<corner>/<cell>.json`, the netlist that was simulated to `build/netlist/<corner>/<cell>.sp`, one Liberty fragment per cell to `build/lib/<library>/cells/` and a plot of each cell's tables to `build/plots/<corner>/`. A progress bar counts the ngspice decks. A failed deck is reported with the point it stopped at and is never cached, so a rerun redoes only what is missing. Bad input (an unknown cell, a garbled cells file, another kit, a missing PDK_ROOT) stops the run with one line before anything is written.

## Grids and steps

Two studies fix what every deck runs with. Their notes name the run that made each figure.

- `stave study timestep` fixes the largest time step so that the shift d(1 mV) - d(0) repeats within 0.05 ps when the step is halved (`doc/timestep_study.md`).
- `stave study grid --write` measures the error of bilinear interpolation between index points on the fresh tables and adds index points where it passes the specification's bound of 5% or 2 ps. The refined lists are committed in `grids/<cell>.toml` with the error behind every added point, and `stave sim` reads them in place of the kit's lists (`doc/grid_study.md`).

## Tools the project needs

- ngspice 45 with the kit's OSDI models, OpenSTA (`sta`) and Yosys, as installed on the machine.
- Python 3.11 with numpy, scipy, liberty-parser, matplotlib, tqdm (the progress bar) and pytest, installed by `make` from `pyproject.toml`.
- `signoff`, the project's sign-off command. It simulates our libraries again and judges them. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The files `signoff/*.limits.toml` are exact copies of the specification's locked limits, made once with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.
