# Full run at tt

`make` runs the cells of `cells.txt` through sim, fit, age and check at the typical corner and merges the cells that passed into the fresh library `stave_sg13g2_tt_1p20V_25C` and the aged library `stave_sg13g2_tt_1p20V_25C_10y_p058_k30` (10 years, static probability 0.58 at every input, K = 30 mV). This note gives the figures of the last such run, on the driver edge, with the spline and the mean-shift form of several groups, and with the grids of the four CI sample cells refined on the shift. The seventh cell, sg13g2_a221oi_1, ran through the same steps in a build of its own, `make CELLS=grids/unfinished_cells.txt BUILD=<folder> JOBS=5 check` on abf782f, 2026-12-21, in 1 h 50 min on five workers beside other runs (sim 66 min for 251 decks, check 31 min for 189).

## Cells

| Cell | Arcs | Grid | Points on the spline | Fresh library | Aged library |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 10 x 10 | 0 of 400 | in | in |
| sg13g2_nand2_2 | 2 | 10 x 10 | 0 of 800 | in | in |
| sg13g2_o21ai_1 | 5 | 10 x 9 | 0 of 1800 | in | left out |
| sg13g2_buf_8 | 1 | 8 x 10 | 0 of 320 | in | in |
| sg13g2_xnor2_1 | 4 | 8 x 9 | 0 of 1152 | in | left out |
| sg13g2_mux2_1 | 6 | 7 x 10 | 10 of 1680 | in | left out |
| sg13g2_a221oi_1 | 21 | 8 x 8 | 0 of 5376 | left out | left out |

The grids of xnor2_1 and mux2_1 are still the ones refined on the fresh surface alone on the straight ramp (`doc/grid_study.md`). mux2_1's ten spline points are fall_transition at slow slews and light loads of A0 to X (A1=0 S=0) and A1 to X (A0=0 S=1), where the shift rises to about 2 ps at 20 mV and falls back below zero at 50 mV. sg13g2_a221oi_1 keeps the 8 x 8 grid of its unfinished study, and all 21 of its arcs take the mean-shift form, with XP2 at 33.238 mV (stress probability 0.185), XP1 and XP4 at 35.589 mV and XP0 and XP3 at 38.106 mV, no group farther than 3.02 mV from its mean.

## Figures

Errors are table minus ngspice, or predicted minus simulated for the check. The check columns give the worst point of each kind by share of its bound, over every point `stave check` judged in the cell: the 0 mV off-grid points for the fresh library, and the unseen shifts, the 10 mV off-grid points and the condition for the aged one.

| Cell | Kit median error, tt | check worst total, tt | check worst total, aged | check worst shift, aged |
|---|---|---|---|---|
| sg13g2_inv_1 | 3.58% | -2.69 of 4.08 ps (0.66) | -2.92 of 4.10 ps (0.71) | -0.25 of 0.50 ps (0.51) |
| sg13g2_nand2_2 | 2.94% | -2.84 of 3.64 ps (0.78) | -2.91 of 3.87 ps (0.75) | -0.41 of 0.50 ps (0.82) |
| sg13g2_o21ai_1 | 3.57% | -4.47 of 5.15 ps (0.87) | **-6.83 of 6.62 ps (1.03), miss** | -0.39 of 0.50 ps (0.77) |
| sg13g2_buf_8 | 6.32% | -2.79 of 3.20 ps (0.87) | -2.80 of 3.22 ps (0.87) | -0.34 of 0.50 ps (0.68) |
| sg13g2_xnor2_1 | 1.33% | -8.36 of 11.09 ps (0.75) | -8.97 of 10.18 ps (0.88) | **-1.07 of 0.74 ps (1.45), miss** |
| sg13g2_mux2_1 | 1.52% | -2.52 of 4.55 ps (0.55) | -2.67 of 4.52 ps (0.59) | **-0.75 of 0.50 ps (1.50), miss** |
| sg13g2_a221oi_1 | not in the library | **-3.33 of 2.11 ps (1.58), miss** | **-15.81 of 8.84 ps (1.79), miss** | **-0.64 of 0.50 ps (1.29), miss** |

`signoff run signoff/stave.toml` after `make` with all seven cells in `cells.txt` ends in SIGNOFF OPEN (f39ea8c, 2026-12-21). That `make JOBS=4` found every deck in the cache and took 12 min on four workers, beside a CI run on the other four. Its arcs check passes 198 of its 200 items. The two open ones are the aged capacitance of inv_1 A and buf_8 A, where signoff's charge over the whole input swing is 1.362 and 1.358 times our slew-window value against its factor of 1.35, and they stood in `signoff/pending` as rows starting with `tool:` (`doc/paths.md`). Both signoff configurations have since stated our definition in `[models] differs`, so signoff no longer compares pin capacitance, the two rows are gone and `make capacitance` holds every pin of the CI sample to our own bound (README). Its liberty check is open only on listed items: a221oi_1 in both libraries, the three cells left out of the aged library, and the ss and ff corners. Over the library's 6152 rows the kit median error is 2.315%, signoff's `kit_median_error_tt_plain_pct`. The worst fresh arc errors of xnor2_1 and mux2_1 are -1.48% (B to Y rise delay, between points) and -1.77% (A0 to X rise delay, between points), from the run on 0ca3aae, since the capacitance change moved no table. The figures of the four sample cells above come from signoff's run in `.ci/run` on 4c5d7f1, with the worst arc error per cell and corner in `doc/ageing.md`. `make report` puts both sets of figures beside the check's in `build/report.md`.

a221oi_1 misses between grid points in both libraries, on the grid that its study left unfinished. Its worst fresh point is C1 to Y (A1=0 A2=1 B1=0 B2=1) cell_fall at the geometric midpoint of the first slew and load intervals, 42.39 ps and 3.49 fF, -3.33 ps against 2.11 ps, where the study's third round had asked for 57.6 ps and 6.6 fF. Its worst aged point is the same arc's cell_fall at 2.174 ns and 3.49 fF, -15.81 ps against 8.84 ps. Every grid point and every unseen shift passes, so the fit holds and the grid does not.

o21ai_1 misses at one off-grid point of the condition, B1 to Y (A1=1 A2=1) cell_fall at 2.174 ns and 2.569 fF, through interpolation of a fall that ageing shortens by 35 ps (`doc/check.md`). Every one of its grid points and shifts passes, and so does the arc B1 to Y (A1=1 A2=0) that missed with the plain sum. xnor2_1 and mux2_1 miss by their shift between grid points, two points each, on the grids that are not yet refined on the shift: xnor2_1 A to Y (B=0) cell_fall at 1.78 ns and 30.21 fF, and mux2_1 A1 to X (A0=0 S=1) fall_transition at 1.78 ns and 1.95 fF. At every grid point both pass, and mux2_1's fall_transition at 2.507 ns and 1 fF, which missed by +1.30 ps on the straight ramp, is now within 0.112 ps, the worst of all its grid points, since its turning shift takes the spline. Each left-out cell stands in `signoff/pending` under `project:check:<corner>/<cell>` with its measured error, and under signoff's own `stave:liberty:<cell>/<corner>/present`.

## Forms and derate factors

At the condition every multi-group arc of the seven cells takes the mean-shift form. The groups lie within 3.42 mV of their mean (xnor2_1 A to Y (B=0) and B to Y (A=0)), so no arc reaches the 10 mV switch.

| Cell | Input rise | Whole table | Input fall | Whole table |
|---|---|---|---|---|
| sg13g2_inv_1 | 1.0042 | 1.0042 | 1.1624 | 1.7007 |
| sg13g2_nand2_2 | 1.0041 | 1.0041 | 1.1737 | 2.0514 |
| sg13g2_o21ai_1 | 1.0026 | 1.0026 | 1.1287 | 1.4039 |
| sg13g2_buf_8 | 1.0477 | 1.0862 | 1.1072 | 1.2595 |
| sg13g2_xnor2_1 | 1.0516 | 1.0773 | 1.1192 | 1.3499 |
| sg13g2_mux2_1 | 1.0549 | 1.0846 | 1.1074 | 1.2428 |
| sg13g2_a221oi_1 | 1.0009 | 1.0009 | 1.1417 | 1.4031 |

The table gives the derate SDC's two factors per cell, each the largest aged-to-fresh delay ratio inside the window of the first four slews and loads of the table that the input edge drives, and the whole-table ratio that `stave age` reports beside each. They come from `make` on 41b575b, 2026-12-21, on the sim and fit records of the run above, and the a221oi_1 row from its own build on abf782f. The SDC is written for every cell aged, including those the check then leaves out of the aged library.

## A new condition

A new condition costs `stave age` and nothing else before the check. On the six cells `stave age --prob 0.3` took 1.69 s with the kit header read from its cache and no plots. The check's decks of that condition alone (`stave check --sets aged --jobs 8`, 38 probes and 57 decks from an empty deck cache) took 10 min 55 s, so ageing a condition costs 0.0026 of simulating it directly. That check found the same three cells missing at the same points as at 0.58. An earlier run of the same pair on the four sample cells gave 1.95 s against 5 min 37 s on three workers, a ratio of 0.0058. Both ran on the sim and fit records of this run with the code of 4c5d7f1, on 2026-12-21.

## buf_8 at slow slews, on the straight ramp

At the fast end of the slew axis buf_8's rise ages as expected, and more at probability 0.8 than at 0.2, since the output pMOS XP1 is stressed while A = 1. At the slow end the aged rise is faster than the fresh one at both probabilities. The input pMOS XP0 fights the input nMOS less on a slow rising A, so the inner node falls sooner, and that gain outweighs the slower XP1. `python3 studies/buf8_slow_rise.py` runs the two ends directly with the shifts of both probabilities.

| Slew (ns) | Load (fF) | Fresh cell_rise (ps) | Shift at p = 0.8 (ps) | Shift at p = 0.2 (ps) |
|---|---|---|---|---|
| 0.0186 | 1 | 44.37 | +1.329 | +1.054 |
| 0.0186 | 187.2 | 114.73 | +7.491 | +5.853 |
| 2.507 | 1 | 332.03 | -27.180 | -37.448 |
| 2.507 | 187.2 | 458.30 | -20.904 | -31.848 |

The table comes from `python3 studies/buf8_slow_rise.py` as committed with the earlier full run, 2026-12-20, on the straight ramp with buf_8's own settling, and was not run again on the driver edge. The specification's order (less ageing at 0.2) holds at every entry, and `tests/test_built.py` tests it on the CI sample. An aged buf_8 can thus be faster than a fresh one, which matters wherever a hold check takes the aged library as the slow one.

## CI sample

The CI sample is inv_1, nand2_2, o21ai_1 and buf_8 on the driver edge. On the grids refined on the shift they hold 100, 100, 90 and 80 points a deck, 92.5 on average, against 80, 88, 80 and 72 before. The sample sim runs 65 decks (o21ai_1 41 of them, with its group runs) and its check 81.

| Run | Cores | Wall time | Of which |
|---|---|---|---|
| `.ci/run` on a fresh clone of 2897203, on the step schedule, `taskset -c 0,1`, nothing else running | 2 | 90 min 30 s | unit tests 6 min 49 s, probes and their refinement 4 min 1 s, sample sim 65 decks 22 min 42 s, fit 4 min 47 s, sample check 81 decks 18 min 5 s, path check 16 decks 4 min 44 s, the five faults 23 min 54 s |
| `.ci/run` on a fresh clone of f9427ed, on the step schedule, nothing else running | 8 | 37 min 35 s | unit tests 6 min 5 s, probes and their refinement 1 min 5 s, sample sim 65 decks 6 min 39 s, fit 2 min 22 s, sample check 81 decks 6 min 0 s, path check 16 decks 1 min 29 s, the five faults 10 min 49 s |
| `.ci/run` on a fresh clone of 4c5d7f1, on the grids refined on the shift, while a check of xnor2_1 and mux2_1 ran on five workers | 8 | 44 min 43 s | unit tests 3 min 39 s |
| `.ci/run` on a fresh clone of c4d7a72, nothing else running | 8 | 28 min 51 s | unit tests 2 min 50 s, probes 10 s, sample sim 65 decks 7 min 31 s, sample check 81 decks 7 min 16 s, the four faults 4 min 54 s |
| `.ci/run` on a fresh clone of cc7d082, `taskset -c 6,7`, nothing else running | 2 | 83 min 18 s | unit tests 3 min 4 s, probes 31 s, sample sim 65 decks 33 min 35 s, sample check 81 decks 28 min 0 s, the four faults 7 min 11 s |
| `.ci/run` on a fresh clone of 040d67f, `taskset -c 4-7` while a study ran on other cores, stopped by a pending row that named a cell that then passed | 4 | 34 min 26 s up to the stop | sample sim 65 decks 14 min 42 s |
| `.ci/run` on a fresh clone of b53407a, on the straight ramp with inv_1, nand2_2 and buf_8, `taskset -c 6,7` while `make` ran on all eight cores | 2 | 20 min 55 s | unit tests 1 min 54 s, sample sim 24 decks 7 min 40 s, sample check 36 decks 4 min 38 s, the four faults 3 min 9 s |
| `.ci/run` on a fresh clone of 600e0b2, on the straight ramp with the same three cells, nothing else running | 8 | 10 min 25 s | unit tests 1 min 37 s, sample sim 24 decks 1 min 24 s, sample check 36 decks 1 min 41 s, the four faults 3 min 2 s |

Every run on the driver edge ended in SIGNOFF OPEN with o21ai_1's aged library as the one open item, and exit status 0. The two runs on the step schedule were made on 2026-12-21 with an empty HOME, CI=true and TERM unset. Against cc7d082 on two cores the schedule cuts the sample sim's decks from 33 min 35 s to 22 min 42 s and the check's from 28 min 0 s to 18 min 5 s, but its probes add 4 min 1 s. The five faults took 4430 s on bfc9474 (`signoff run signoff/sample.toml --only faults` under `taskset -c 6,7`, 2026-12-21, with other work on the machine's other cores) and 1434 s in the two-core run above. The path check, the flipped-sign fault's second entry on `make path-shift` and further tests have joined CI since cc7d082. Before the schedule, the eight-core run on c4d7a72 used 135 core-minutes against the architecture's budget of about 60 for the sample flow and 100 for CI as a whole on two cores, and the two-core run on cc7d082 took 83 minutes. The two-core run on the step schedule still misses the 60-minute limit, and `project:budget:ci_two_cores` in `signoff/pending` gives its steps.

| Cell | Kit median error, straight ramp (full run above) | Kit median error, driver edge (CI sample) |
|---|---|---|
| sg13g2_inv_1 | 5.94% | 3.81% over 320 rows |
| sg13g2_nand2_2 | 5.97% | 2.94% over 704 rows |
| sg13g2_o21ai_1 | 4.44% | 4.33% over 1600 rows |
| sg13g2_buf_8 | 5.62% | 5.56% over 288 rows |

Over all 2912 rows of the sample the kit median error is 3.94% on the driver edge, signoff's `kit_median_error_tt_plain_pct` of the eight-core run. signoff passes all 115 of its arc items there.

## Run

| Item | Value |
|---|---|
| Commands | `make CELLS=sample_cells.txt JOBS=4`, and beside it `make CELLS=<xnor2_1 and mux2_1> JOBS=4 BUILD=<own folder>` whose check ran as `stave check --jobs 5` after its sim, fit and age; then `make JOBS=3 CELLS=cells.txt age` and `make JOBS=8 lib verdicts` with every deck from the shared cache |
| Commit | fcd9c31 for the sample cells and de0dcbe for xnor2_1 and mux2_1, which differ only in the sample cells' grids, with the code unchanged to 4c5d7f1 |
| Date | 2026-12-21 |
| Machine | 8 cores, one `STAVE_CACHE` shared by all runs, with `.ci/run` on 4c5d7f1 and a design review beside them for part of the time |
| Wall time | 53 min 11 s for the sample cells on four workers; about 2 h 4 min for the sim, fit and age of xnor2_1 and mux2_1 on four workers and 54 min 28 s for their check on five, both the condition of 0.58 and mux2_1 at S = 0; 7 min 2 s for the six cells' fit and age from the cache |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |
| signoff | 1.6c, `signoff run signoff/stave.toml` on 51e1e34 after the last `make`, SIGNOFF OPEN with every open item in `signoff/pending` |
