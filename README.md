# STAVE

STAVE writes Liberty timing for IHP sg13g2_stdcell cells from our own ngspice runs on the kit's transistor netlists, and grows it into NBTI-aged libraries. It is meant for sign-off engineers who will not trust an aged library that nobody simulated. Every table value comes from a deck in `decks/` that STAVE runs; no value of the kit's Liberty enters our libraries. The design is described in the architecture note that the project was started from, and the project's own table of its design review is in `doc/design_review.rst`.

Today STAVE characterises the specification's seven cells at the typical corner (tt, 1.20 V, 25 C): sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_a221oi_1 (`cells.txt`). It writes a fresh library, fits the ageing model to runs at five uniform pMOS shifts and at two shifts of each stress group alone, writes an aged library for one ageing condition (by default 10 years, static probability 0.58 and K = 30 mV, the corner `tt_10y_p058_k30`), and judges both libraries with direct ngspice runs at points the fit never saw. The tables hold for input slews up to 2.507 ns, the kit's last slew index, and for loads up to each output's max_capacitance. The libraries state no max_transition, so OpenSTA neither flags a slower edge nor limits it, and extrapolates the tables past 2.507 ns. A cell that misses its bound is left out of the library it missed in and stands in `signoff/pending` with its measured error. In the last full run, on the driver edge, six cells passed into the fresh library, and inv_1, nand2_2 and buf_8 into the aged one. a221oi_1 misses between grid points in both, on a grid whose study was stopped for its cost, o21ai_1 misses its total bound at one point between grid points of the aged library, and xnor2_1 and mux2_1 their shift bound at two each (`doc/full_run.md`). An 8-bit adder mapped onto the libraries and timed by OpenSTA agrees with transistor-level ngspice within 0.8% fresh and aged, and its aged-minus-fresh path shift within 1.74 ps of 40.75 ps (`doc/paths.md`). Paths whose nets carry several receivers on slow edges are timed short, as the section on pin capacitance below says. The CI sample is inv_1, nand2_2, o21ai_1 and buf_8. The slow and fast corners are not built yet and stand in `signoff/pending` with their reason.

## Commands

Two commands do all the set-up and the work, from the project's root:

| Command | What it does |
|---|---|
| `make` | Installs the package, runs the main job for the cells in `cells.txt` at tt (sim, fit, age and check) and merges the cells that passed the check, the fresh library into `build/lib/tt/` and the aged one into `build/lib/tt_10y_p058_k30/`. `signoff run signoff/stave.toml` then signs the two libraries off, and `make report` writes `build/report.md` with each cell's figures from signoff and from the check |
| `make test` | Installs the package, runs the unit tests, runs the CI sample flow (`sample_cells.txt`: inv_1, nand2_2, o21ai_1 and buf_8) with its check and the pending-list test of its verdicts, the tests that read the sample build, the capacitance check of the sample's fresh pins against the kit, the named-arc test, the path check on the sample libraries and then `signoff run signoff/sample.toml` |

`make` and `make test` install the package into a virtual environment in `build/venv`, made with the first `python3` on PATH, because Debian's own Python is externally managed and refuses `pip install`. The commands below run in that environment, so activate it first with `. build/venv/bin/activate`, which puts its `stave` and `python` ahead on PATH.

Both need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`. STAVE sets `PDK=ihp-sg13g2` for its own ngspice runs and refuses any other kit name. Raw files go to `$STAVE_CACHE` (default `~/.cache/stave`), never into the project tree. `.ci/run` sets a fresh cache outside the clone and calls `make test`.

The steps behind `make` are

    stave sim --cells cells.txt --dvt 0,5,20,35,50 [--corner tt] [--jobs N]
    stave fit --cells cells.txt [--corner tt]
    stave age --cells cells.txt --years 10 --prob 0.58 --k-mv 30
    stave check --cells cells.txt

- `stave sim` runs every arc at each uniform shift, and each stress group alone at 20 and 50 mV where an arc has more than one active group. It writes the measured tables to `build/sim/<corner>/<cell>.json`, the netlist that was simulated to `build/netlist/<corner>/<cell>.sp`, one fresh Liberty fragment per cell to `build/lib/<library>/cells/` and a plot of each cell's tables to `build/plots/<corner>/`. A progress bar counts the ngspice decks. A failed deck is reported with the point it stopped at and is never cached, so a rerun redoes only what is missing. A second run in a build folder that another run is using is refused, so give each run its own `--build`. Index lists come from `grids/<cell>.toml` where the between-point study wrote one, else from the kit, and `--grids DIR` reads them from another folder. The input edge is the driver waveform of `decks/driver.toml`, scaled by the index slew, and each edge runs from its own DC operating point until the input edge is over and the output is within 1% of its rail (`doc/driver_study.md`). Before its runs, each arc and grid is probed twice at 0 mV and twice with every pMOS at 50 mV, saving every node of the cell. The second probe of each shift resolves every node's transition, and the two together give each edge its step schedule. The fine step is 1/200 of a node's own 20% to 80% time. Where any node moves, marks on a source that drives nothing are spaced at four fine steps of the fastest node moving, from two of its own transitions before it leaves its starting value. Elsewhere the largest step is 1/100 of the input edge, where that is at least 40 output fine steps. Where it is not, the edge takes no marks but 24 spread over the input edge and runs at the output's fine step throughout (`doc/timestep_study.md`). A deck whose ngspice log holds an error, a warning or a refused list fails, even where ngspice exits 0, but for the notes of the operating point's gmin and source stepping, which ngspice follows with its next aid. The ngspice runs share the cores of the CPU affinity, by default one worker a core. Each deck takes a lock file of one core of its affinity in `stave-cores-<uid>` under the system's temporary folder, so stave runs started side by side, as signoff starts its fault copies, never run more decks at once than the cores they share.
- `stave fit` fits the alpha-power law with its input-slope term at every index point of every table. Where the law misses any simulated shift of a point by more than a quarter of the shift bound (2.5% of the shift or 0.125 ps, whichever is larger), that point takes a natural cubic spline in the shift through its runs instead, since some transition shifts rise and fall back more sharply than the law can follow. It prints, per table, the law's largest residual in ps and in percent, the points that ended on a bound, any point whose solver ran out of evaluations and the points that took the spline. It writes `build/fit/<corner>/<cell>.json` and a plot of the worst point of each table.
- `stave age` turns the condition into a shift per pMOS from the DC truth table and the pMOS graph, and writes the aged fragments, the aged netlists under `build/netlist/<aged corner>/` with those shifts in their sources, and the derate SDC `build/sdc/<aged library>.sdc`. The SDC gives each cell one late factor for arcs whose input rises and one for arcs whose input falls, since OpenSTA's `-rise` and `-fall` select a cell delay by its input edge. Each factor is the largest aged-to-fresh ratio, in a window of the first four slews and loads, of the delay table that such an input edge drives. An aged pin's capacitance is read between the two uniform runs that bracket the mean shift of the pMOS the pin gates. An arc with one active stress group takes the fitted model at that group's shift. An arc with several takes the model at their mean shift with each group's own correction for its distance from the mean, or, where a group lies more than 10 mV from the mean, the plain sum of the groups' own curves (`doc/ageing.md`). It prints the shift of every pMOS, the form each arc took and the derate factor of every cell with the whole-table largest ratio beside it. It never extrapolates past the simulated shifts. A cell that cannot be aged is named, left out and leaves no file of that condition behind, and the merge writes the other cells. `--plots` draws each cell's aged-minus-fresh shift into `build/plots/<aged corner>/`, which `make` asks for. The parsed kit Liberty is kept in `$STAVE_CACHE/kit_liberty/`, so a new condition costs seconds.
- `stave check` runs ngspice at points the fit never saw and compares them with what the libraries give. It judges the fit at the uniform shifts 1, 10, 15, 27 and 42 mV at every grid point, bilinear interpolation of the tables at 3 x 3 points per arc between the grid points at 0 and 10 mV, and every aged library under `build/age/` at its own per-pMOS shifts at the grid and off-grid points. The total error may be 5% of the simulated value or 2 ps, whichever is larger, and the aged-minus-fresh shift 10% of the simulated shift or 0.5 ps. It prints a histogram of each error kind and the ten worst points, writes `build/check/<library>/verdict.json`, `report.txt` and `histograms.png`, and exits with 1 when any point misses.
- The merge (`python -m stave.merge --verdict`) reads the verdict and leaves out every cell that failed, naming it and its worst error, and writes the other cells. `python -m stave.pending` then fails when a left-out cell has no row `project:check:<corner>/<cell>` in `signoff/pending`, or when such a row names a cell that passed.
- `--prob` takes one probability for every input (`0.58`) or one per pin (`A=0.3,B=0.7`). Each condition is a corner of its own, such as `tt_10y_p020_k10`, so a second condition never overwrites the first.

Bad input (an unknown cell, a garbled cells file, another kit, a missing PDK_ROOT, a probability outside 0 to 1) stops the run with one line before anything is written.

## The committed Liberty sample

`liberty/` holds sg13g2_inv_1 alone, fresh and aged at tt, as `make` and `make sample` write it into `build/liberty/`. signoff's rebuilt check compares each committed file with the one just built, so a change that moves inv_1's tables shows up in CI. After such a change, copy the two built files over the committed ones.

## The named arc and the planted faults

`make named-arc` simulates, fits and ages sg13g2_nand2_2 alone at 10 years, probability 0.2 and K = 10 mV in `build/named_arc`, on its own grid of every slew at the first and last load (`tests/cases/named_arc_grids/`), and runs `tests/test_named_arc.py`. The test compares STAVE's aged-minus-fresh cell_rise of A to Y at the largest load with a deck of its own (`tests/cases/nand2_2_named_arc.sp`) that places the two shift sources by hand and measures with `.meas`. The bound is 10% of the simulated shift or 0.5 ps. The figures of the last sample run are in `doc/ageing.md`. Four patches in `tests/faults/` plant a shift on the nMOS, a flipped sign, n = 1/4 and 1 - p for p, and signoff's fault runs check that each one moves the named arc past its bound. The flipped sign has a second entry, whose command `make path-shift` must find the adder's path shift outside its bound.

## The path check

`make paths` maps the 8-bit ripple adder of `tests/cases/adder/adder.v` onto the fresh library with Yosys and ABC (`synth/map.ys`), times it with OpenSTA (`sta/adder.tcl`) on the aged library, on the fresh library with the derate SDC and on the fresh library, and simulates the reported path at transistor level in ngspice over the side-input vectors that sensitise it. Each STA path delay must lie within 10% of its ngspice run, and the aged-minus-fresh path shift within 10% of the simulated one or 0.5 ps. The check also times the chain of `tests/cases/fanout_chain/chain.v`, six inv_1 whose five inner nets each drive the A inputs of six nand2_2 besides the next stage, from its input to its output for each input edge, at 0.05 ns with 20 fF and at 0.5 ns with 200 fF, in the same three timings and against its own transistor-level runs. A chain comparison outside its bound may stand in `signoff/pending` as `project:paths:fanout_chain/<edge>/<slew>/<load>/<timing>` with its figures. The check reports it as a listed miss, and fails on an unlisted miss and on a row whose comparison lies inside its bound. No comparison of the adder can be listed. The aged reference places its own shift sources from hand-worked stress probabilities, so it does not share a fault with STAVE's netlist writer. It writes `build/paths/report.md`, and `doc/paths.md` gives the design and the figures of the last runs. `make path-shift` builds the aged library of the adder's cells again from its runs and runs the check on it, as the flipped-sign fault's second entry. Every Yosys run, in the path check and in the tests, takes a fresh temporary folder of at most 30 characters under the system's temporary folder and removes it afterwards. Where TERM is unset, ABC wraps its echo of a longer script path, and Yosys then waits for that echo forever.

## Pin capacitance

Each input's rise_capacitance and fall_capacitance is the charge that its driver delivers between the input's own 20% and 80% crossings, divided by 0.6 Vdd, at the first slew and load of its arc's grid. A pin with several arcs takes their mean, and an aged pin is read between the uniform runs that bracket the mean shift of the pMOS it gates. We take the charge over this window because the charge that the receiver's output swing pulls through the gate after the upper crossing loads only the driver's tail. With it OpenSTA times the mapped adder within 0.8% of transistor-level ngspice, where the charge over the whole input swing timed it 17.5% slow (`doc/paths.md`).

On a slow edge into a lightly loaded receiver the window no longer holds. The receiver's output then swings while its input is still between the two crossings, and the charge that this swing pulls through the gate loads the driver's edge, which a value taken at the first slew leaves out. OpenSTA then times each driver's output slew short and every stage after it fast. Paths whose nets carry several receivers are therefore timed short. The fanout chain of the path check comes out up to 18.4% short (aged library, input fall at 0.05 ns), and its path shift up to 30% short, in the run that `doc/paths.md` names. A single value per pin and edge cannot follow the charge, which grows with the slew on the net, and none of the definitions that we measured on both cases held this chain and the adder within 10% in all three timings. The chain's misses stand in `signoff/pending` with their figures.

signoff compares a pin's capacitance as the charge over the whole swing, within a factor of 1.35. Both signoff configurations state our definition and its reason in `[models] differs`, so that signoff prints capacitance as not compared and leaves it to our own bound. `stave study driver --write` rewrites only the waveform of `[models]` and refuses a rewrite that would change any other key. We check the capacitance in two ways.

- `make capacitance`, a step of `make test` after the sample build, runs `python -m stave.capacitance`. It compares the rise_capacitance and fall_capacitance of every input pin of the sample's fresh library with the same attributes of the kit's tt Liberty and prints a table of every pin edge. A pin edge past the bound must stand in `signoff/pending` as `project:capacitance:<corner>/<cell>/<pin>/<edge>` with its figures. The check exits with 1 on a miss without its row and on a row whose pin edge is inside the bound. The bound is 10% of the kit's value, since the kit characterised its tables on another netlist with its own definition, and 10% still catches a factor of 2, a wrong pin or a charge taken over the wrong window.
- `tests/test_capacitance.py`, run by `make built`, compares the aged capacitance of inv_1 A and buf_8 A with a receiver deck of its own (`tests/cases/inv_1_receiver.sp` and `tests/cases/buf_8_receiver.sp`). The deck places a shift source on every pMOS gate of the kit's subcircuit at the shift of its hand-worked stress probability, drives A with the driver edge at the library's capacitance point and measures the charge between the 20% and 80% crossings with ngspice's `.meas`. The bound is 1%, under half the smallest fresh rise-to-fall gap of the two pins, so that a swapped rise and fall misses.

`python -m stave.capacitance --cells sample_cells.txt --corner tt` and `pytest -s -m built tests/test_capacitance.py` on the build of `make sample` at bfc9474 (2026-12-21) gave the figures below, as the error of our value against the kit's or the deck's. The check on the build of 29f08bc, on the step schedule, gave the same fresh figures to the third decimal.

| Pin | Fresh rise against the kit | Fresh fall against the kit | Aged rise against the deck | Aged fall against the deck |
|---|---|---|---|---|
| sg13g2_inv_1 A | -1.24% | -0.02% | -0.005% | -0.003% |
| sg13g2_nand2_2 A | **-15.35%, miss** | -5.83% | | |
| sg13g2_nand2_2 B | **-12.78%, miss** | -9.42% | | |
| sg13g2_o21ai_1 A1 | -7.32% | -6.40% | | |
| sg13g2_o21ai_1 A2 | **-10.58%, miss** | **-12.40%, miss** | | |
| sg13g2_o21ai_1 B1 | -9.36% | -2.11% | | |
| sg13g2_buf_8 A | **-15.42%, miss** | **-14.43%, miss** | -0.005% | -0.005% |

Six of the fourteen fresh pin edges miss the kit's bound and stand in `signoff/pending`. Every miss is our value below the kit's, which `project:review:capacitance_definition` holds open until the capacitance study decides between the definitions. The aged pins agree with the deck within 0.005%, and reading them between the uniform runs at 35 and 50 mV moves them by at most 0.003% from the deck at its own shifts.

## Studies

Three studies fix what every deck runs with, and four more measure the method. Their notes name the run that made each figure.

- `stave study driver --write` takes the output edge of sg13g2_inv_1 in a chain of like stages at a fanout of four, normalises it to a 20% to 80% time of 1, and keeps as few of its points as leave every delay and slew of the CI sample within 0.05 ps of a shape with four times finer chords. It writes `decks/driver.toml` and the `[models] waveform` of both signoff configurations (`doc/driver_study.md`).
- `stave study timestep` judges the step schedule at the four corners of every arc's grid. The value at 0 mV and the shifts at 1 and 50 mV must repeat within 0.05 ps when the fine step is halved, when the margin or the spacing of the marks is doubled, and on a plain run at the output's fine step throughout, and the second probe must give each output transition within 3% (`doc/timestep_study.md`).
- `stave study grid --write` measures the error of bilinear interpolation between index points. It adds index points where the fresh tables pass the bound of 5% or 2 ps, or the shift at 40 mV, every pMOS alike, passes 10% or 0.5 ps. The refined lists are committed in `grids/<cell>.toml` with the error behind every added point, and `stave sim` reads them in place of the kit's lists (`doc/grid_study.md`). `--no-shift-surface` leaves out the 40 mV lattice, which halves the runs. `--write-unfinished` writes the grid that the last round measured for a cell still outside the target, with its worst midpoints in the file's header, as sg13g2_a221oi_1's grid was written.
- `stave fit --dvt 0,5,20 --out build/study/spec_model` and `stave check --fit build/study/spec_model --dvt 1,10,15 --sets unseen` run the specification's own protocol, the plain alpha-power law on three shifts judged at three unseen ones (`doc/spec_model_study.md`).
- `stave study exponent tests/fixtures/torino-table3.csv` fits the time exponent n to Table 3 of the Torino paper. The model keeps n = 1/6 and nothing gates on the fit (`doc/torino_exponent.md`).
- `python studies/ramp_end.py` sweeps one transition shift across the end of the input edge, where it turned sharply on the straight ramp (`doc/grid_study.md`).
- `python studies/buf8_slow_rise.py` runs sg13g2_buf_8's rise at both ends of the slew axis at the shifts of probability 0.2 and 0.8, where the aged rise is faster than the fresh one at slow slews (`doc/full_run.md`).

## Tools the project needs

- ngspice 45 with the kit's OSDI models, OpenSTA (`sta`) and Yosys with its ABC, as installed on the machine. The path check and the tests that read the built libraries run OpenSTA and Yosys.
- Python 3.11 or later with its venv module, which Debian ships as python3-venv and `.ci/run` installs where it is missing. `make` installs numpy, scipy (the fit), liberty-parser, matplotlib, tqdm (the progress bar) and pytest into `build/venv` from `pyproject.toml`.
- `signoff`, the project's sign-off command. It simulates our libraries again and judges them. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. Rows named after a signoff configuration (`sample:`, `stave:`) are signoff's own items, and rows of the project's own start with `project:`. Where our definition of a quantity differs from signoff's, as for pin capacitance, the configuration says so in `[models] differs` and our own check takes the item, so no such item stands in the pending list.

The files `signoff/*.limits.toml` are exact copies of the specification's locked limits, made once with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.
