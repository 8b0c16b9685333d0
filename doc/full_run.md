# Full run at tt

`make` runs the cells of `cells.txt` through sim, fit, age and check at the typical corner and merges the cells that passed into the fresh library `stave_sg13g2_tt_1p20V_25C` and the aged library `stave_sg13g2_tt_1p20V_25C_10y_p058_k30` (10 years, static probability 0.58 at every input, K = 30 mV). `signoff run signoff/stave.toml` then simulates both libraries again, and `make report` puts signoff's figures and those of `stave check` side by side in `build/report.md`. This note gives the figures of the last such run. It was made on the straight input ramp with each cell's settling window, before the decks took the driver edge (`doc/driver_study.md`), and has not been made again since.

## Cells

| Cell | Arcs | Grid | Settling | Fresh library | Aged library |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 8 x 10 | rule | in | in |
| sg13g2_nand2_2 | 2 | 8 x 11 | rule | in | left out |
| sg13g2_o21ai_1 | 5 | 8 x 10 | 34 kohm | in | left out |
| sg13g2_buf_8 | 1 | 7 x 8 | 2 kohm | in | in |
| sg13g2_xnor2_1 | 4 | 8 x 9 | 29 kohm | in | left out |
| sg13g2_mux2_1 | 6 | 7 x 10 | 24 kohm | in | left out |

sg13g2_a221oi_1 is not in `cells.txt`. Its 21 arcs need the longest settling of the seven cells (`doc/settling_study.md`), and its first between-point round was stopped for its cost, so it keeps the kit grid and stands in `signoff/pending` until a run of its own.

## Figures

Errors are table minus ngspice. The check columns give the error, its bound and the share of the bound used.

| Cell | Kit median error, tt | signoff worst arc, tt | signoff worst arc, aged | check worst total, tt | check worst total, aged | check worst shift, aged |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 5.94% | -2.40%, slew A-Y fall between points | -2.46%, slew A-Y rise between points | -4.77 of 6.21 ps (0.77) | -5.33 of 6.04 ps (0.88) | -1.11 of 1.14 ps (0.97) |
| sg13g2_nand2_2 | 5.97% | -2.79%, delay B-Y rise between points | left out | -3.10 of 4.43 ps (0.70) | +1.32 of 2.00 ps (0.66) | +1.11 of 0.50 ps (2.22), miss |
| sg13g2_o21ai_1 | 4.44% | -3.90%, slew B1-Y (A1=1 A2=0) rise | left out | +1.59 of 2.00 ps (0.80) | -5.14 of 5.83 ps (0.88) | -1.10 of 0.91 ps (1.21), miss |
| sg13g2_buf_8 | 5.62% | -1.81%, delay A-X fall between points | -1.06%, delay A-X fall between points | -4.57 of 6.27 ps (0.73) | -4.67 of 6.36 ps (0.73) | +0.39 of 0.50 ps (0.77) |
| sg13g2_xnor2_1 | 1.58% | -2.69%, delay B-Y (A=1) fall between points | left out | -8.81 of 11.33 ps (0.78) | -9.39 of 10.31 ps (0.91) | -1.18 of 0.80 ps (1.48), miss |
| sg13g2_mux2_1 | 1.85% | -3.26%, slew A1-X (A0=0 S=1) fall between points | left out | -1.95 of 4.24 ps (0.46) | -1.45 of 2.90 ps (0.50) | +1.30 of 0.50 ps (2.61), miss |

Over all 5680 rows of the fresh library the kit median error is 2.85%, the same figure signoff gives as `kit_median_error_tt_plain_pct`. signoff passes every one of its 182 arc items.

- The kit median error is the median over the cell's rows of signoff's reference table of |ours - kit| / kit, at tt only, since the kit has no aged tables.
- signoff's worst arc error is the table value minus the slowest side state's ngspice value at the item furthest off, over the grid and between-point items of its arcs check.
- The check errors are the worst of each kind over every point that `stave check` judged in the cell: unseen shifts, off-grid points and the aged condition for the aged library, the 0 mV off-grid points for the fresh one. The bounds are 5% or 2 ps on the total and 10% or 0.5 ps on the shift.

nand2_2, o21ai_1 and xnor2_1 miss by their shift between grid points, where the transition and delay shifts turn sharply as the output's far threshold nears the end of the input ramp (`doc/grid_study.md`, the shift surface). mux2_1 misses on the grid itself. Its fall_transition shift at 2.507 ns and 1 fF is +1.30 ps off at the condition and -0.62 ps off at the unseen 15 mV, so the fitted model does not follow that entry's shift. Each left-out cell stands in `signoff/pending` under `project:check:<corner>/<cell>` with its measured error, and under signoff's own `stave:liberty:<cell>/<corner>/present`.

## Derate factors

The derate SDC gives each cell the largest aged-to-fresh delay ratio inside the window of the first four slews and loads, and `stave age` reports the whole-table ratio beside it.

| Cell | Derate | Whole table | Where the whole-table ratio lies |
|---|---|---|---|
| sg13g2_inv_1 | 1.1630 | 1.7437 | Y_A cell_rise, 2.507 ns, 1 fF |
| sg13g2_nand2_2 | 1.1756 | 2.1579 | Y_A_B1 cell_rise, 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | 1.1266 | 1.4170 | Y_B1_A10_A21 cell_rise, 2.507 ns, 1 fF |
| sg13g2_buf_8 | 1.1037 | 1.2678 | X_A cell_fall, 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | 1.1099 | 1.3606 | Y_A_B0 cell_rise, 2.507 ns, 1 fF |
| sg13g2_mux2_1 | 1.0991 | 1.2542 | X_S_A01_A10 cell_rise, 2.507 ns, 1 fF |

The SDC is written for every cell aged, including those the check then leaves out of the aged library.

## buf_8 at slow slews

At the fast end of the slew axis buf_8's rise ages as expected, and more at probability 0.8 than at 0.2, since the output pMOS XP1 is stressed while A = 1. At the slow end the aged rise is faster than the fresh one at both probabilities. The input pMOS XP0 fights the input nMOS less on a slow rising A, so the inner node falls sooner, and that gain outweighs the slower XP1. `python3 studies/buf8_slow_rise.py` runs the two ends directly with the shifts of both probabilities.

| Slew (ns) | Load (fF) | Fresh cell_rise (ps) | Shift at p = 0.8 (ps) | Shift at p = 0.2 (ps) |
|---|---|---|---|---|
| 0.0186 | 1 | 44.37 | +1.329 | +1.054 |
| 0.0186 | 187.2 | 114.73 | +7.491 | +5.853 |
| 2.507 | 1 | 332.03 | -27.180 | -37.448 |
| 2.507 | 187.2 | 458.30 | -20.904 | -31.848 |

The table comes from `python3 studies/buf8_slow_rise.py` as committed with this note, 2026-12-20, with buf_8's own settling. The specification's order (less ageing at 0.2) holds at every entry, and `tests/test_built.py` tests it on the CI sample. An aged buf_8 can thus be faster than a fresh one, which matters wherever a hold check takes the aged library as the slow one.

## CI sample

The CI sample is inv_1, nand2_2, o21ai_1 and buf_8 on the driver edge. Its grids hold 80, 88, 80 and 72 points a deck. The sample sim runs 65 decks (o21ai_1 41 of them, with its group runs) and its check 81.

| Run | Cores | Wall time | Of which |
|---|---|---|---|
| `.ci/run` on a fresh clone of c4d7a72, nothing else running | 8 | 28 min 51 s | unit tests 2 min 50 s, probes 10 s, sample sim 65 decks 7 min 31 s, sample check 81 decks 7 min 16 s, the four faults 4 min 54 s |
| `.ci/run` on a fresh clone of cc7d082, `taskset -c 6,7`, nothing else running | 2 | 83 min 18 s | unit tests 3 min 4 s, probes 31 s, sample sim 65 decks 33 min 35 s, sample check 81 decks 28 min 0 s, the four faults 7 min 11 s |
| `.ci/run` on a fresh clone of 040d67f, `taskset -c 4-7` while a study ran on other cores, stopped by a pending row that named a cell that then passed | 4 | 34 min 26 s up to the stop | sample sim 65 decks 14 min 42 s |
| `.ci/run` on a fresh clone of b53407a, on the straight ramp with inv_1, nand2_2 and buf_8, `taskset -c 6,7` while `make` ran on all eight cores | 2 | 20 min 55 s | unit tests 1 min 54 s, sample sim 24 decks 7 min 40 s, sample check 36 decks 4 min 38 s, the four faults 3 min 9 s |
| `.ci/run` on a fresh clone of 600e0b2, on the straight ramp with the same three cells, nothing else running | 8 | 10 min 25 s | unit tests 1 min 37 s, sample sim 24 decks 1 min 24 s, sample check 36 decks 1 min 41 s, the four faults 3 min 2 s |

Both runs on the driver edge ended in SIGNOFF OPEN with o21ai_1's aged library as the one open item, and exit status 0. The eight-core run used 135 core-minutes, against the architecture's budget of about 60 for the sample flow and 100 for CI as a whole on two cores, and the two-core run took 83 minutes against the 60-minute limit. That miss stands in `signoff/pending` as `project:budget:ci_two_cores`.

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
| Commands | `make JOBS=8`, `signoff run signoff/stave.toml`, `make report` |
| Commit | the code, grids and settling as committed in 88da557 |
| Date | 2026-12-20 |
| Machine | 8 cores, `STAVE_CACHE` shared with the studies of the same day |
| Wall time | 24 min 39 s for the last `make`, which ran mux2_1 again on its refined grid and took every other deck from the cache |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |
| signoff | 1.6c, SIGNOFF OPEN, with every open item in `signoff/pending` |

The six cells came through in four passes of `make JOBS=8`, each reusing the cache of the ones before. The first was stopped during sim to lower buf_8's settling and the second to raise mux2_1's (`doc/settling_study.md`). The third ran to the end in 31 min 30 s, with the CI run above on two of the cores for its last 14 minutes. The fourth ran mux2_1 again on its refined grid. Decks that a pass did not change came from the cache.
