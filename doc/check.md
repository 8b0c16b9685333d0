# stave check

`stave check` runs ngspice at points that the fit never saw and compares each result with what our libraries would give there. Its verdict decides which cells the merge writes.

## What is judged

| Set | Shifts | Points | Compared with |
|---|---|---|---|
| Unseen shifts | 1, 10, 15, 27 and 42 mV, every pMOS alike | every grid point | the fitted model m(v) |
| Off the grid | 0 and 10 mV, every pMOS alike | 3 x 3 per arc | bilinear interpolation of the 0 mV library, or of m(10 mV) at the grid points |
| Aged condition | each aged library's own per-pMOS shifts, read from `build/age/<aged corner>/` | every grid point and the same 3 x 3 points | the aged library as written, read back from its Liberty fragment |

- The off-grid points are the geometric midpoints of the first, the middle and the last interval of each axis. For an axis of n points the middle interval is number (n - 2) // 2, counted from 0.
- Each point is judged on its total error, predicted minus simulated, and, where a fresh value exists, on its aged-minus-fresh shift against the simulated shift at the same point.
- The total may miss by 5% of the simulated value or 2 ps, whichever is larger. The shift may miss by 10% of the simulated shift or 0.5 ps, whichever is larger. A point exactly on its bound passes.
- The runs use the decks, time step and cache of `stave sim`. The 0 mV grid values come from the sim record, so the check adds only the shifted and off-grid decks.

## Verdicts and the merge

- The fresh library's verdict holds the 0 mV off-grid points. Each aged library's verdict holds the unseen shifts, the 10 mV off-grid points and its own condition, since all three stand behind its tables.
- A cell passes a library when every one of its points is within its bound. A cell that `stave age` left out fails the aged verdict.
- `build/check/<library>/verdict.json` gives each cell's verdict, its point and miss counts, a one-line summary and its three worst points. `report.txt` holds the printed report and `histograms.png` the signed error over its bound for each set and kind.
- `python3 -m stave.merge --verdict` leaves out every cell whose verdict failed and names it with its summary. `python3 -m stave.pending` fails until each left-out cell has the row `project:check:<corner>/<cell>` in `signoff/pending`, and fails on a row for a cell that passed.

## The sample

Every cell of the CI sample passes the fresh library and the model at the unseen shifts. inv_1, nand2_2 and buf_8 pass the aged library. o21ai_1 misses it at one of its 22320 points, so the merge leaves it out of `stave_sg13g2_tt_1p20V_25C_10y_p058_k30` and it stands in `signoff/pending`.

| Cell | Set | Place | Worst total error (ps) | Bound (ps) | Worst shift error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | unseen shifts | grid | -0.007 | 2.000 | +0.014 | 0.500 |
| sg13g2_inv_1 | 0 mV | off grid | -2.689 | 4.084 |  |  |
| sg13g2_inv_1 | 10 mV | off grid | -2.727 | 4.253 | -0.124 | 0.500 |
| sg13g2_inv_1 | tt_10y_p058_k30 | grid | -0.006 | 2.000 | -0.015 | 0.967 |
| sg13g2_inv_1 | tt_10y_p058_k30 | off grid | -2.919 | 4.096 | -0.254 | 0.500 |
| sg13g2_nand2_2 | unseen shifts | grid | -0.006 | 2.000 | +0.016 | 0.500 |
| sg13g2_nand2_2 | 0 mV | off grid | -2.842 | 3.637 |  |  |
| sg13g2_nand2_2 | 10 mV | off grid | -2.908 | 3.868 | -0.145 | 0.500 |
| sg13g2_nand2_2 | tt_10y_p058_k30 | grid | -0.007 | 2.000 | -0.012 | 0.500 |
| sg13g2_nand2_2 | tt_10y_p058_k30 | off grid | -3.111 | 4.532 | -0.409 | 0.500 |
| sg13g2_o21ai_1 | unseen shifts | grid | +0.030 | 5.322 | +0.035 | 0.500 |
| sg13g2_o21ai_1 | 0 mV | off grid | -4.475 | 5.154 |  |  |
| sg13g2_o21ai_1 | 10 mV | off grid | -4.564 | 5.099 | -0.120 | 0.503 |
| sg13g2_o21ai_1 | tt_10y_p058_k30 | grid | -0.022 | 2.636 | -0.041 | 0.547 |
| sg13g2_o21ai_1 | tt_10y_p058_k30 | off grid | **-6.825** | **6.619** | -0.386 | 0.500 |
| sg13g2_buf_8 | unseen shifts | grid | +0.002 | 2.208 | -0.005 | 0.500 |
| sg13g2_buf_8 | 0 mV | off grid | -2.791 | 3.198 |  |  |
| sg13g2_buf_8 | 10 mV | off grid | -2.803 | 3.217 | -0.150 | 0.500 |
| sg13g2_buf_8 | tt_10y_p058_k30 | grid | -0.002 | 2.000 | -0.003 | 0.500 |
| sg13g2_buf_8 | tt_10y_p058_k30 | off grid | -2.831 | 3.276 | -0.338 | 0.500 |

Each figure is the worst of its row by share of its bound, so the total and the shift of one row may come from different points. The one miss is B1 to Y (A1=1 A2=1) cell_fall at 2.174 ns and 2.569 fF, the geometric midpoint of the last slew interval and the first load interval, where the aged library reads 125.56 ps against 132.39 ps simulated. The same point reads -6.28 ps at 0 mV, 0.75 of its bound. Ageing shortens this fall by 35 ps, which shrinks the 5% bound more than the interpolation error, so the miss comes from the grid and not from the model. Every grid point and every shift of the cell passes.

On the grids of the straight ramp the sample's misses were shifts between grid points (nand2_2 +1.108 ps against 0.500 ps) and the plain sum of o21ai_1's groups (-1.233 ps against 0.641 ps at 1.263 ns and 1 fF). Both are gone on the grids refined on the shift and with the mean-shift form. The largest aged shift error off the grid is now nand2_2's -0.409 ps against 0.500 ps.

## mux2_1 at --prob S=0

`stave age --cells <mux2_1> --prob A0=0.58,A1=0.58,S=0 --k-mv 30` ages mux2_1 with S held at 0. XP3, whose gate Sb then stays at 1, takes 0 mV, XP0 and XP1 take 44.034 mV, and the others 33.0 to 40.2 mV. The two arcs under S = 0 take the mean-shift form (farthest group 5.9 and 3.3 mV from the mean), since XP3 is not active in them, and the four arcs where XP3 is active take the plain sum. `stave check` then judged that condition at every grid point and the 3 x 3 off-grid points of each arc.

| Arc | Form | Worst shift error (ps) | Bound (ps) | At |
|---|---|---|---|---|
| A1 to X (A0=0 S=1) | plain sum | +1.444 | 0.500 | fall_transition, 2.507 ns, 1 fF |
| A0 to X (A1=0 S=0) | mean shift | +0.983 | 0.827 | fall_transition, 2.507 ns, 3.8 fF |

12 of its 1896 points miss. The ten worst are fall_transition of these two arcs at slews of 0.64 ns and above into loads up to 12.2 fF, where the shift turns. The plain sum misses by more than the mean-shift form here, unlike the case that led to the switch. The miss stays listed in `signoff/pending` as `project:ageing:mux2_1_prob_s0`, and the design review of the form (`doc/design_review.rst`) traces such misses to a pMOS whose gate stays at 1 and that has no curve of its own. The run was the check of xnor2_1 and mux2_1 in `doc/full_run.md`, on de0dcbe, 2026-12-21.

## The run

| Item | Value |
|---|---|
| Command | `make CELLS=sample_cells.txt JOBS=4`, whose check is `stave check --cells sample_cells.txt --corner tt --jobs 4` on the condition 10 years, p = 0.58, K = 30 mV |
| Decks | 81 for the check: the unseen shifts, the off-grid points at 0 and 10 mV and the condition |
| Commit | fcd9c31 |
| Date | 2026-12-21 |
| Wall time | 53 min 11 s for the whole `make` on four workers, with a run of xnor2_1 and mux2_1 on the other four |
