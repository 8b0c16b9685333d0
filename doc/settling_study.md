# Settling study

Each arc deck drives one rising and one falling input edge per point. Every edge gets its ramp (slew / 0.6) plus 200 ps plus 12 kohm times the load before the next edge starts, and the reader refuses a point whose output is not within 1% of its rail by then. That rule served sg13g2_inv_1 and sg13g2_nand2_2. The cells with pMOS stacks need longer, and the between-point study of sg13g2_o21ai_1 stopped on its first lattice round at 0.0186 ns and 12.2 fF, where the A1 arc's output stood at 1.159 V with every pMOS at 50 mV.

We keep the rule for every cell that it serves, and give the others their own settling time and resistance in `decks/settle.toml`. A cell is listed where the rule falls short of its need, where the rule is five times its need or more, so that the window costs far more than it buys, or where a longer window still moves a measured shift. The largest time step is left as it was, a share of the shorter of the ramp and 12 kohm times the load plus 200 ps, so that the step the time-step study fixed stays the same whatever window a cell settles in. `stave sim` writes the cell's settling into its record, and `stave check` settles its own decks the same way.

## Method

`python3 studies/settling.py CELL...` runs every arc of a cell at 0 and 50 mV, every pMOS alike, at the first, middle and last slew and load of the cell's grid, with a window long enough for the weakest stack (2 ns plus 60 kohm times the load). At each point and edge it reads how long after the end of the input ramp the output last leaves its 1% band.

- The needed resistance is the largest (time - 200 ps) / load over the points past the first load.
- The needed time is then the largest time left over at any point once that resistance times the load is taken off, and never less than the rule's 200 ps.
- A listed cell's setting adds a quarter to the need and rounds up to the next kohm, and to the next 50 ps where the need passes 200 ps.

Rise at 50 mV sets every listed need, since a shifted pMOS stack charges the output most slowly at the largest load.

## Results

| Cell | Needed resistance (kohm) | Needed time (ps) | Set by | Setting |
|---|---|---|---|---|
| sg13g2_inv_1 | 10.73 | 200 | Y_A rise, 0.0186 ns, 300 fF, 50 mV | rule |
| sg13g2_nand2_2 | 6.54 | 200 | Y_B_A1 fall, 0.0186 ns, 600 fF, 0 mV | rule |
| sg13g2_o21ai_1 | 26.77 | 200 | Y_A1_A20_B11 rise, 0.0186 ns, 300 fF, 50 mV | 200 ps, 34 kohm |
| sg13g2_buf_8 | 1.35 | 200 | X_A rise, 0.0186 ns, 2400 fF, 50 mV | 200 ps, 2 kohm |
| sg13g2_xnor2_1 | 22.57 | 200 | Y_A_B0 rise, 0.0186 ns, 300 fF, 50 mV | 200 ps, 29 kohm |
| sg13g2_mux2_1 | 11.08 | 200 | X_S_A01_A10 rise, 0.0186 ns, 300 fF, 50 mV | 200 ps, 24 kohm, set by its shift |
| sg13g2_a221oi_1 | 35.31 | 264.4 | Y_A2_A11_B11_B20_C10 rise, 0.0186 ns, 64.8 fF (resistance) and 1 fF (time), 50 mV | 350 ps, 45 kohm |

- o21ai_1 and xnor2_1 charge their output through two pMOS in series, and a221oi_1 through three. Their needs are two to three times the rule.
- a221oi_1 also needs more than 200 ps at 1 fF, where the internal nodes of its stack hold more charge than the load.
- inv_1 stays on the rule with 12% to spare at its worst point, a corner of the grid that the probe ran. Points inside the grid need less.
- buf_8 needs a ninth of the rule. At its last load of 2.4 pF the rule would give it 29 ns to settle at the step of its fastest slew, so it settles with 2 kohm.
- The design review found that settling within 1% does not mean a value has stopped moving. In a positive arc the first edge is a rise, and the few mV it has left move the falling second edge. mux2_1 X_A0_A10_S0 cell_fall at 0.0186 ns and 300 fF shifts by 6.81 ps at 50 mV on the rule against 9.48 ps in a window four times as long, and by 0.03 ps less at 24 kohm, which mux2_1 now settles with. buf_8 at 2 kohm moves that shift by -0.33 ps at 2400 fF, inside its 0.5 ps bound. The study does not yet test values this way, and the gap stands in `signoff/pending` as `project:review:settling_values` (`doc/design_review.rst`, fourth review).

## Cost

A longer window costs simulated time at the large loads. At 300 fF o21ai_1 now waits 10.4 ns after each ramp instead of 3.8 ns, and a221oi_1 13.85 ns. The step does not change, so the run time of a point grows with its window.

## Run

| Item | Value |
|---|---|
| Command | `python3 studies/settling.py sg13g2_inv_1 sg13g2_nand2_2 sg13g2_o21ai_1 sg13g2_buf_8 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_a221oi_1 --jobs 8` |
| Commit | the study code and the settling rule as committed in 4754f95 |
| Date | 2026-12-20, 9 minutes on 8 workers |
| Settings as printed | by the script as committed in b53407a, rerun from the cache of the same runs with `--jobs 1` |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |
