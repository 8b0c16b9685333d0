# Between-point study

OpenSTA reads a table between its index points by bilinear interpolation, and extends the nearest interval linearly outside them. The specification bounds the error of a library value at 5% of the simulated value or 2 ps, whichever is larger. We measure the between-point error on the fresh (0 mV) tables before any aged run and add index points where it is needed. The refined lists are committed as `grids/<cell>.toml`, which `stave sim` reads in place of the kit's lists, so the cache is filled once.

## Method

- The lattice of a grid is each index list with the arithmetic midpoint of every interval inserted, 13 x 13 for the kit's 7 x 7. One 0 mV run of each arc covers the whole lattice, in decks of seven slew rows.
- The grid points of that run form the table. `stave.interpolate.bilinear` gives the table's value at every other lattice point, and the error is the table value minus the simulated value.
- We aim for half the bound (2.5% or 1 ps, whichever is larger), so that points away from the midpoints keep a margin. Errors are ranked by the share of the bound they use.
- An edge midpoint lies on a grid line and so names the axis to refine. At a cell centre we compare how far the simulated value bows along each axis, against the mean of its two lattice neighbours on that axis, and refine the axis that bows more.
- Each round adds the midpoint of every interval that holds a midpoint past the target, records the worst error behind it, and reruns the lattice of the refined grid. All arcs of a cell share one grid. After six rounds a cell still past the target fails the command and no file is written.
- The runs use step fraction 1/400, which the time-step study fixes (`doc/timestep_study.md`).

## Results

Both cells needed points, and both converged in five lattice rounds to a 13 x 11 grid. Each table below gives the worst midpoint error per table on the kit grid and on the refined grid, with its place (slew, load), its share of the bound and its sign (table minus ngspice).

### sg13g2_inv_1

| Arc | Table | Kit grid: at | % | ps | of bound | Refined grid: at | % | ps | of bound |
|---|---|---|---|---|---|---|---|---|---|
| A to Y | cell_rise | 485.1 ps, 12.2 fF | -14.11 | -25.81 | 2.82 | 135.3 ps, 9.4 fF | -2.08 | -1.88 | 0.42 |
| A to Y | rise_transition | 485.1 ps, 12.2 fF | -11.72 | -17.23 | 2.34 | 135.3 ps, 17.8 fF | +2.18 | +1.89 | 0.44 |
| A to Y | cell_fall | 485.1 ps, 12.2 fF | -13.57 | -24.36 | 2.71 | 135.3 ps, 9.4 fF | -1.98 | -1.68 | 0.40 |
| A to Y | fall_transition | 485.1 ps, 12.2 fF | -11.62 | -14.99 | 2.32 | 135.3 ps, 17.8 fF | +2.38 | +1.62 | 0.48 |

| Round | Axis | Added | Interval | Called for by | At | % | ps |
|---|---|---|---|---|---|---|---|
| 1 | index_1 | 0.0576 ns | 0.0186 to 0.0966 | A to Y cell_rise | 57.6 ps, 1 fF | -7.79 | -2.48 |
| 1 | index_1 | 0.9519 ns | 0.6408 to 1.263 | A to Y cell_rise | 951.9 ps, 31.2 fF | -2.54 | -9.96 |
| 1 | index_1 | 1.8852 ns | 1.263 to 2.5074 | A to Y cell_rise | 1885.2 ps, 86.4 fF | -2.62 | -23.73 |
| 1 | index_2 | 0.0122 pF | 0.001 to 0.0234 | A to Y cell_rise | 485.1 ps, 12.2 fF | -14.11 | -25.81 |
| 2 | index_1 | 0.0381 ns | 0.0186 to 0.0576 | A to Y cell_rise | 38.1 ps, 1 fF | -4.16 | -1.11 |
| 2 | index_1 | 0.2517 ns | 0.174 to 0.3294 | A to Y cell_rise | 251.7 ps, 17.8 fF | -2.60 | -4.15 |
| 2 | index_1 | 0.4851 ns | 0.3294 to 0.6408 | A to Y cell_rise | 485.1 ps, 17.8 fF | -2.86 | -6.25 |
| 2 | index_2 | 0.0066 pF | 0.001 to 0.0122 | A to Y cell_rise | 485.1 ps, 6.6 fF | -9.47 | -13.03 |
| 3 | index_2 | 0.0038 pF | 0.001 to 0.0066 | A to Y cell_rise | 135.3 ps, 3.8 fF | -5.30 | -3.42 |
| 4 | index_2 | 0.0024 pF | 0.001 to 0.0038 | A to Y cell_rise | 135.3 ps, 2.4 fF | -2.97 | -1.66 |

### sg13g2_nand2_2

| Arc | Table | Kit grid: at | % | ps | of bound | Refined grid: at | % | ps | of bound |
|---|---|---|---|---|---|---|---|---|---|
| A to Y (B=1) | cell_rise | 1885.2 ps, 23.9 fF | -16.43 | -50.23 | 3.29 | 135.3 ps, 18.175 fF | -2.18 | -1.95 | 0.44 |
| A to Y (B=1) | rise_transition | 485.1 ps, 23.9 fF | -12.21 | -18.02 | 2.44 | 135.3 ps, 35.35 fF | +2.26 | +1.96 | 0.45 |
| A to Y (B=1) | cell_fall | 485.1 ps, 23.9 fF | -13.23 | -28.63 | 2.65 | 135.3 ps, 2.4312 fF | -1.70 | -0.99 | 0.34 |
| A to Y (B=1) | fall_transition | 951.9 ps, 23.9 fF | -11.63 | -27.10 | 2.33 | 135.3 ps, 35.35 fF | +1.88 | +2.12 | 0.38 |
| B to Y (A=1) | cell_rise | 1885.2 ps, 23.9 fF | -12.65 | -41.82 | 2.53 | 135.3 ps, 18.175 fF | -1.89 | -1.79 | 0.38 |
| B to Y (A=1) | rise_transition | 951.9 ps, 23.9 fF | -11.75 | -26.41 | 2.35 | 135.3 ps, 35.35 fF | +2.04 | +1.83 | 0.41 |
| B to Y (A=1) | cell_fall | 951.9 ps, 23.9 fF | -12.59 | -36.62 | 2.52 | 1574.1 ps, 35.35 fF | -1.60 | -7.00 | 0.32 |
| B to Y (A=1) | fall_transition | 1885.2 ps, 23.9 fF | -8.99 | -27.69 | 1.80 | 135.3 ps, 18.175 fF | +1.45 | +0.98 | 0.29 |

| Round | Axis | Added | Interval | Called for by | At | % | ps |
|---|---|---|---|---|---|---|---|
| 1 | index_1 | 0.0576 ns | 0.0186 to 0.0966 | B to Y (A=1) cell_rise | 57.6 ps, 1 fF | -6.85 | -2.45 |
| 1 | index_1 | 0.9519 ns | 0.6408 to 1.263 | A to Y (B=1) cell_rise | 951.9 ps, 62.4 fF | -2.58 | -10.10 |
| 1 | index_1 | 1.8852 ns | 1.263 to 2.5074 | A to Y (B=1) cell_rise | 1885.2 ps, 103.8 fF | -2.67 | -18.47 |
| 1 | index_2 | 0.0239 pF | 0.001 to 0.0468 | A to Y (B=1) cell_rise | 1885.2 ps, 23.9 fF | -16.43 | -50.23 |
| 2 | index_1 | 0.0381 ns | 0.0186 to 0.0576 | A to Y (B=1) cell_rise | 38.1 ps, 1 fF | -4.29 | -1.07 |
| 2 | index_1 | 0.2517 ns | 0.174 to 0.3294 | A to Y (B=1) cell_rise | 251.7 ps, 35.35 fF | -2.68 | -4.27 |
| 2 | index_1 | 0.4851 ns | 0.3294 to 0.6408 | A to Y (B=1) cell_rise | 485.1 ps, 35.35 fF | -2.96 | -6.45 |
| 2 | index_2 | 0.01245 pF | 0.001 to 0.0239 | A to Y (B=1) cell_rise | 2196.3 ps, 12.45 fF | -10.93 | -24.00 |
| 3 | index_2 | 0.006725 pF | 0.001 to 0.01245 | A to Y (B=1) cell_rise | 2196.3 ps, 6.725 fF | -6.74 | -10.48 |
| 4 | index_2 | 0.0038625 pF | 0.001 to 0.006725 | A to Y (B=1) cell_rise | 1574.1 ps, 3.8625 fF | -3.59 | -4.07 |

## Findings

- On the kit grid 46 of 480 midpoints of inv_1 and 81 of 960 of nand2_2 miss the bound. All of them lie in the first slew interval or the first load interval, and all but 7 are negative, so the kit grid is optimistic between points.
- The first load interval is the main cause. At slow slews the delay bends strongly in load below a few fF, and the lowest interval had to be halved four times, down to 1 to 2.4 fF for inv_1 and 1 to 3.86 fF for nand2_2.
- The first slew interval misses through the 2 ps floor (-2.5 ps at 57.6 ps and 1 fF). The other five slew points were added for the margin alone, with midpoints using 0.51 to 0.59 of the bound.
- The nand2_2 B to Y cell_fall point at 251.7 ps and 23.9 fF is -9.61% on the kit grid in our run (table 142.63 ps, ngspice 157.79 ps). On the refined grid it is a grid point on both axes.
- After refinement no midpoint of either cell uses more than 0.48 of the bound.

## Cost of the margin

A refined deck holds 13 x 11 = 143 points against the kit's 49, which makes every arc deck about 2.9 times longer. We ran the same study aiming for the bound itself (`--target 1`, not written to `grids/`) to size that choice.

| Cell | Target | Grid | Points a deck | Worst midpoint after refinement |
|---|---|---|---|---|
| sg13g2_inv_1 | half the bound | 13 x 11 | 143 | 0.48 of the bound |
| sg13g2_inv_1 | the bound | 8 x 10 | 80 | 0.75 of the bound (cell_rise, 1885.2 ps, 2.4 fF, -3.74%) |
| sg13g2_nand2_2 | half the bound | 13 x 11 | 143 | 0.45 of the bound |
| sg13g2_nand2_2 | the bound | 8 x 11 | 88 | 0.69 of the bound (A to Y cell_rise, 1885.2 ps, 2.43 fF, -3.46%) |

Aiming for the bound adds only the first slew midpoint (57.6 ps) and the lowest load points of the half-bound grids, three for inv_1 and four for nand2_2.

## Run

| Item | Value |
|---|---|
| Command | `stave study grid --cells cells.txt --fraction 1/400 --write` (run as `python3 -m stave.study grid --cells cells.txt --fraction 1/400 --write --jobs 6`) |
| Second command | `stave study grid --cells cells.txt --fraction 1/400 --target 1` |
| Commit | 894926d, with uncommitted changes to `stave/study.py`, `stave/cli.py` and `tests/test_study.py` |
| Date | 2026-12-20 |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |

The lattice decks first ran earlier the same day (11.5 minutes on four parallel ngspice runs for the half-bound study). The final commands read every deck back from `$STAVE_CACHE`, whose key covers the rendered deck, and printed the same figures.
