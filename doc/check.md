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

Both cells pass the fresh library and the model. nand2_2 misses the aged library at three off-grid points, all on transition shifts, so the merge leaves it out of `stave_sg13g2_tt_1p20V_25C_10y_p058_k30` and it stands in `signoff/pending`.

| Cell | Set | Place | Worst total error (ps) | Bound (ps) | Worst shift error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | unseen shifts | grid | +0.014 | 2.000 | -0.183 | 0.500 |
| sg13g2_inv_1 | 0 mV | off grid | -4.770 | 6.215 | | |
| sg13g2_inv_1 | 10 mV | off grid | -4.894 | 6.974 | +0.737 | 0.861 |
| sg13g2_inv_1 | tt_10y_p058_k30 | grid | +0.191 | 56.224 | +0.192 | 0.535 |
| sg13g2_inv_1 | tt_10y_p058_k30 | off grid | -5.325 | 6.041 | -1.106 | 1.137 |
| sg13g2_nand2_2 | unseen shifts | grid | -0.017 | 2.000 | -0.183 | 0.500 |
| sg13g2_nand2_2 | 0 mV | off grid | -3.096 | 4.428 | | |
| sg13g2_nand2_2 | 10 mV | off grid | +1.298 | 2.000 | +0.704 | 0.858 |
| sg13g2_nand2_2 | tt_10y_p058_k30 | grid | -0.025 | 2.000 | +0.185 | 0.500 |
| sg13g2_nand2_2 | tt_10y_p058_k30 | off grid | +1.321 | 2.000 | **+1.108** | **0.500** |

Each figure is the worst of its row by share of its bound, so the total and the shift of one row may come from different points. The three misses are

| Arc | Table | Slew (ns) | Load (pF) | Simulated shift (ps) | Library shift (ps) | Error (ps) |
|---|---|---|---|---|---|---|
| A to Y (B=1) | rise_transition | 0.2394 | 0.03344 | 0.381 | 1.489 | +1.108 |
| B to Y (A=1) | rise_transition | 0.2394 | 0.03344 | 0.745 | 1.748 | +1.003 |
| A to Y (B=1) | fall_transition | 1.780 | 0.4648 | 0.749 | 1.271 | +0.521 |

The model is not at fault there. At the grid points of the same condition the worst shift error of nand2_2 is 0.185 ps. The misses come from the shape of the shift between grid points, which bilinear interpolation cannot follow. Runs at half and a quarter of the time step moved the first point's simulated shift by less than 0.003 ps.

## Why transition shifts bend between points

The input is a straight ramp whose slope stops at once. Where the output's far slew threshold is crossed near the end of the ramp, the transition and its shift turn sharply along a line of the slew and load plane. `python3 studies/ramp_end.py`, run at 7f4695e, sweeps nand2_2 A to Y at 1.574 ns and 50 mV. The rise_transition shift falls from 7.49 ps at 100 fF to 3.65 ps at 210 fF, where the 80% crossing comes 91 ps before the ramp ends, and from 250 fF on, where it comes after, the shift climbs by 0.21 to 0.24 ps per fF to 28.16 ps at 340 fF.

A turn this sharp only about halves its interpolation error for each halving of the interval, where a smooth bend would quarter it. `stave study grid` now measures the shift surface at 50 mV on its lattice beside the fresh surface and reports it, but refines only on the fresh surface. In the grid study run of `doc/grid_study.md` the shift surface misses its bound between the points of the committed grids, as that note gives in figures. The finding stands in `signoff/pending` as `project:grid:shift_surface`.

## The run

| Item | Value |
|---|---|
| Command | `stave check` on the sample build of `make sample` (`sample_cells.txt`, tt, condition 10 years, p = 0.58, K = 30 mV) |
| Decks | 27: 15 at the unseen shifts, 6 off-grid at 0 and 10 mV, 6 at the condition |
| Commit | 7f4695e |
| Date | 2026-12-20 |
| Wall time | 2 min 28 s on 6 workers for the first run of the check's 27 decks, on 56ee18e with the check's code not yet committed; later runs at 7f4695e read the same decks from the cache and gave the same figures |
