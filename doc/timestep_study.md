# Time-step study

Every shift of a point runs with the same fixed largest step, which `Timing` sets as a share (the step fraction) of the shorter of two times at that point: the input ramp plus 200 ps, and 12 kohm times the load plus 200 ps. The deck also sets `reltol=1e-4`. The accuracy rule is on the shift and not on the delay:

- d(1 mV) - d(0) of each of the four tables must move by at most 0.05 ps when the largest step is halved.
- It is judged at each cell's slowest entry (last slew, last load) and fastest entry (first slew, first load).

## What we ran

For sg13g2_inv_1 and sg13g2_nand2_2 at tt (mos_tt, 1.20 V, 25 C), every arc ran at uniform shifts of 0 and 1 mV, once at step fraction f and once at f/2. The halved run also halves the 0.5 ps step floor, so that the step really halves wherever the floor would hold it. The study starts at the current fraction and halves it until the rule holds, for at most three fractions.

A deck with a single point fails in ngspice, because `compose` turns a single value into a scalar that `slews[k]` cannot index. Each deck of the study therefore covers the four corners of the grid, and we read the slowest and the fastest entries from it.

| Entry | Slew | Load (inv_1, nand2_2) | Step at 1/200, 1/400, 1/800 (inv_1) | Step at 1/200, 1/400, 1/800 (nand2_2) |
|---|---|---|---|---|
| slowest | 2507.4 ps | 300 fF, 600 fF | 19, 9.5, 4.75 ps | 21.9, 10.9, 5.47 ps |
| fastest | 18.6 ps | 1 fF, 1 fF | 1.06, 0.53, 0.265 ps | 1.06, 0.53, 0.265 ps |

## Results

Each column gives d(1 mV) - d(0) in ps at one step fraction, and the last two columns give how far it moves when the step is halved. The 1/400 column is the same run in both attempts: it is f/2 of the first and f of the second, and the cache served it once.

### sg13g2_inv_1

| Arc | Entry | Table | 1/200 (ps) | 1/400 (ps) | 1/800 (ps) | 1/200 to 1/400 (ps) | 1/400 to 1/800 (ps) |
|---|---|---|---|---|---|---|---|
| A to Y | slowest | cell_rise | 3.4140 | 3.4054 | 3.4080 | -0.0087 | +0.0026 |
| A to Y | slowest | rise_transition | 0.9110 | 0.9112 | 0.9237 | +0.0002 | +0.0125 |
| A to Y | slowest | cell_fall | -0.0604 | -0.0604 | -0.0602 | +0.0000 | +0.0001 |
| A to Y | slowest | fall_transition | 0.0609 | 0.0602 | 0.0607 | -0.0007 | +0.0006 |
| A to Y | fastest | cell_rise | 0.0310 | 0.0302 | 0.0306 | -0.0008 | +0.0004 |
| A to Y | fastest | rise_transition | 0.0125 | 0.0109 | 0.0109 | -0.0016 | +0.0000 |
| A to Y | fastest | cell_fall | 0.0014 | 0.0015 | 0.0015 | +0.0000 | +0.0000 |
| A to Y | fastest | fall_transition | -0.0011 | -0.0009 | -0.0009 | +0.0001 | +0.0000 |

### sg13g2_nand2_2

| Arc | Entry | Table | 1/200 (ps) | 1/400 (ps) | 1/800 (ps) | 1/200 to 1/400 (ps) | 1/400 to 1/800 (ps) |
|---|---|---|---|---|---|---|---|
| A to Y (B=1) | slowest | cell_rise | 3.4260 | 3.4159 | 3.4180 | -0.0101 | +0.0021 |
| A to Y (B=1) | slowest | rise_transition | 0.8568 | 0.9261 | 0.9178 | +0.0693 | -0.0082 |
| A to Y (B=1) | slowest | cell_fall | -0.0824 | -0.0823 | -0.0823 | +0.0001 | +0.0000 |
| A to Y (B=1) | slowest | fall_transition | 0.0422 | 0.0419 | 0.0420 | -0.0003 | +0.0001 |
| A to Y (B=1) | fastest | cell_rise | 0.0284 | 0.0274 | 0.0274 | -0.0010 | +0.0000 |
| A to Y (B=1) | fastest | rise_transition | 0.0098 | 0.0086 | 0.0078 | -0.0011 | -0.0008 |
| A to Y (B=1) | fastest | cell_fall | 0.0023 | 0.0023 | 0.0023 | -0.0000 | +0.0000 |
| A to Y (B=1) | fastest | fall_transition | -0.0010 | -0.0011 | -0.0010 | -0.0001 | +0.0001 |
| B to Y (A=1) | slowest | cell_rise | 3.4097 | 3.4197 | 3.4179 | +0.0099 | -0.0018 |
| B to Y (A=1) | slowest | rise_transition | 0.9391 | 0.9203 | 0.9286 | -0.0189 | +0.0084 |
| B to Y (A=1) | slowest | cell_fall | -0.0700 | -0.0699 | -0.0700 | +0.0001 | -0.0001 |
| B to Y (A=1) | slowest | fall_transition | 0.0259 | 0.0250 | 0.0246 | -0.0009 | -0.0004 |
| B to Y (A=1) | fastest | cell_rise | 0.0372 | 0.0372 | 0.0372 | -0.0000 | +0.0000 |
| B to Y (A=1) | fastest | rise_transition | 0.0217 | 0.0251 | 0.0235 | +0.0034 | -0.0016 |
| B to Y (A=1) | fastest | cell_fall | 0.0020 | 0.0019 | 0.0019 | -0.0000 | -0.0000 |
| B to Y (A=1) | fastest | fall_transition | -0.0010 | -0.0011 | -0.0011 | -0.0001 | -0.0000 |

## Verdict

- At 1/200 the rule fails once. The slowest-entry rise_transition shift of nand2_2 A to Y moves by 0.069 ps when the step is halved to 10.9 ps.
- At 1/400 the rule holds for every arc, entry and table of both cells. The largest move is 0.0125 ps (inv_1 slowest rise_transition), a quarter of the limit.
- The step fraction is fixed at 1/400. At this fraction the 0.5 ps floor never holds, because the shorter time is over 200 ps at every point of the grid.
- The delay shifts themselves move by at most 0.011 ps at either fraction. Only the slow rise transitions, whose 20% and 80% crossings are read between samples on a slow edge, need the finer step.

## Run

| Item | Value |
|---|---|
| Command | `stave study timestep --cells cells.txt --jobs 6` |
| Commit | 54defdb |
| Date | 2026-12-20 |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |

The same command on 894926d, before the decks gained their spare list entry, printed the same figures to the last digit shown.
