# The specification's model at its own shifts

The specification fits the alpha-power law alone, d(v) = d0 ((Vdd - Vt0) / (Vdd - Vt0 - v))^alpha, to runs at 0, 5 and 20 mV and judges it at 1, 10 and 15 mV. STAVE's production model adds the input-slope term and fits five shifts up to 50 mV. We ran the specification's protocol on both sample cells to see where the plain law holds and where it misses.

## Method

- `stave fit --dvt 0,5,20` fits the plain law at every index point of every table. With two non-zero shifts kappa is held at 0, so the fit is the specification's model exactly.
- `stave check --sets unseen --dvt 1,10,15` runs ngspice at the three unseen uniform shifts at every grid point and compares with the fitted law. The bounds are those of the check, 5% or 2 ps on the total and 10% or 0.5 ps on the aged-minus-fresh shift.
- The same 0, 5 and 20 mV runs feed the production fit, so the study adds only the decks at 1, 10 and 15 mV.

## Results

One point of 6,144 misses. It is the slow-ramp, light-load corner of nand2_2's A to Y cell_rise, the case that design review item 1 describes. There the delay grows nearly linearly with the shift, which the convex law cannot follow, and the fit ends on its bounds.

| Cell | Shift | Worst total error (ps) | Bound (ps) | Worst shift error (ps) | Bound (ps) | At |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 mV | -0.324 | 5.259 | -0.324 | 0.500 | A to Y cell_rise, 2.507 ns, 1 fF |
| sg13g2_inv_1 | 10 mV | -1.774 | 6.155 | -1.774 | 1.990 | same |
| sg13g2_inv_1 | 15 mV | -1.298 | 6.656 | -1.298 | 2.991 | same |
| sg13g2_nand2_2 | 1 mV | -0.490 | 3.566 | -0.490 | 0.500 | A to Y (B=1) cell_rise, 2.507 ns, 1 fF |
| sg13g2_nand2_2 | 10 mV | -2.776 | 4.506 | **-2.776** | **2.088** | same |
| sg13g2_nand2_2 | 15 mV | -2.090 | 5.029 | -2.090 | 3.135 | same |

- The law holds at every transition table and at every point with an input slew up to 1.263 ns. The worst point away from the slowest slew row is nand2_2 A to Y cell_rise at 1.263 ns and 1 fF, -0.81 ps at 10 mV against a 1.12 ps bound.
- Its one miss is in the slowest slew row, and the worst point of each cell at each shift sits at the lightest load of that row. At 10 mV the model gives 18.10 ps of shift where ngspice gives 20.88 ps, 13% short.
- At 1 mV nand2_2 uses 98% of the 0.5 ps floor and inv_1 65%.
- The fit ends on a bound at 45 of 80 inv_1 points and at 41 to 76 of 88 nand2_2 points per table, so its parameters carry no physical meaning at those points. Only the predicted delays are judged.

The production model (input-slope term, 0 to 50 mV) judged at 1, 10, 15, 27 and 42 mV on the same cells has its worst shift error at -0.183 ps against 0.5 ps, in `doc/check.md`.

## The run

| Item | Value |
|---|---|
| Commands | `stave fit --dvt 0,5,20 --out build/study/spec_model`, then `stave check --fit build/study/spec_model --dvt 1,10,15 --sets unseen --out build/study/spec_model/check`, and the same check with `--dvt 1`, `--dvt 10` and `--dvt 15` alone for the rows of the table |
| Cells | sg13g2_inv_1 and sg13g2_nand2_2 (`sample_cells.txt`), tt, grids from `grids/` |
| Commit | 7f4695e |
| Date | 2026-12-20 |
| Output | `build/study/spec_model/check/model_tt/report.txt` and `histograms.png`, not committed |
