# Shared shape against own shape on sg13g2_buf_8

Run: `python3 studies/shared_shape.py --report doc/shared_shape_study.md`, commit 9b6e663, 2026-12-20, tt, kit grid of the A to X arc.

Condition: 10 years, probability 0.58, K = 30 mV, so the input pMOS XP0 carries 38.1 mV and the output pMOS XP1 40.2 mV. The reference is a direct run with both shifts in place. The shift bound is 10% of the simulated shift or 0.5 ps.

The shared shape scales each group's 35 mV response by the uniform response, as the ageing step was first planned. Uniform runs at the two shifts stand in for the fitted m(v). The own shape passes a quadratic through zero and each group's own runs at 20 and 50 mV.

| Table | Prediction | Points past the bound | Worst error (ps) | Bound there (ps) | Simulated shift (ps) | Slew (ps) | Load (fF) |
|---|---|---|---|---|---|---|---|
| cell_rise | shared shape S(v) | 3 of 49 | +2.117 | 1.031 | +10.311 | 2507.4 | 1440.0 |
| cell_rise | own shape per group | 0 of 49 | -0.051 | 0.500 | -1.360 | 640.8 | 1.0 |
| rise_transition | shared shape S(v) | 0 of 49 | +0.356 | 0.500 | +4.562 | 2507.4 | 187.2 |
| rise_transition | own shape per group | 0 of 49 | +0.386 | 0.500 | +4.562 | 2507.4 | 187.2 |
