# Ageing of the sample cells

This note describes how STAVE turns an ageing condition into aged tables, and gives the figures of the sample run. The sample is sg13g2_inv_1 and sg13g2_nand2_2 at tt, aged for 10 years at static probability 0.58 and K = 30 mV (corner `tt_10y_p058_k30`).

## How a condition becomes a table

- `stave sim --dvt 0,5,20,35,50` runs every arc with every pMOS shifted by the same amount. Where an arc has more than one active stress group, each group also runs alone at 20 and 50 mV.
- `stave fit` fits d(v) = d0 ((Vdd - Vt0) / (Vdd - Vt0 - v))^alpha + kappa tT v / Vdd at every index point of every table, with d0 held at the 0 mV value. The residuals are taken relative to d0 rather than to the shifted value, because a slow-ramp delay may cross zero as the shift grows. A point whose solver runs out of evaluations keeps its best fit and is counted in the report.
- The law bends at most once, and some transition shifts rise and fall back more sharply than it can follow. Where the law misses any of a point's simulated shifts by more than a quarter of the shift bound, that is 2.5% of the simulated shift or 0.125 ps, whichever is larger, the point takes a natural cubic spline in v through its five runs instead. We call the result m(v) in either form. It is never evaluated outside 0 to 50 mV.
- `stave age` reads the stressing vectors of each pMOS from the sim record. A pMOS is stressed when its gate node is 0 and conducting pMOS join one of its channel terminals to VDD. We take either terminal because the kit's netlists do not order drain and source by potential. Its stress probability is the sum over those vectors, and its shift is K (delta t)^(1/6).
- The aged value of an arc depends on how many stress groups are active in it, as the table below gives. R_g(v) = a_g v + b_g v^2 is the group's own curve, solved per entry from its 20 and 50 mV runs with the other groups at 0, and vbar is the mean of the active groups' shifts.

| Active groups | Form | Aged value |
|---|---|---|
| one | uniform fit | m(v) at the group's shift |
| several, each within 10 mV of vbar | mean shift | m(vbar) + sum over g of (R_g(v_g) - R_g(vbar)) |
| several, one farther than 10 mV from vbar | plain sum | d0 + sum over g of R_g(v_g) |

- On the diagonal, where every group carries the same shift, the mean-shift form is m(v) itself, which holds every interaction between the groups. Off it, only the few millivolts by which the groups differ go through their own curves. Each own curve was measured with the other groups at 0, so where one group sits far below the others, as mux2_1's XP4 does at `--prob S=0`, the plain sum is the closer of the two.
- `stave age` prints the form of every arc with vbar and the farthest group's distance from it, and writes the same into `build/age/<aged corner>/<cell>.json`. It refuses any group shift past its group runs' 50 mV and any vbar past the uniform runs' 50 mV, naming the transistors.
- The aged fragment keeps the input capacitance of the 0 mV run. We do not simulate capacitance at the aged shifts, and signoff compares it with its own charge measurement on the aged netlist.
- The derate SDC takes, per cell, the largest aged-to-fresh delay ratio over the first four slew and the first four load indices. It states that window and the whole-table largest ratio in its comments.

## Figures of the sample run

All figures below come from `.ci/run` on a clean clone of commit 85d8d5c (2026-12-20), which runs `make test`. The named-arc rows come from `tests/test_named_arc.py` run on that clone's `build/named_arc` with `-s`.

Largest fit residual per cell, over all arcs and the four tables:

| Cell | Largest residual | Where | Points on a bound | Unconverged |
|---|---|---|---|---|
| sg13g2_inv_1 | +0.181 ps (+0.016%) | rise_transition, 2.507 ns, 0.18 pF | 184 of 320 | 0 |
| sg13g2_nand2_2 | +0.174 ps (+0.016%) | rise_transition, 2.507 ns, 0.36 pF | 407 of 704 | 0 |

The parameters lie along a flat valley, so a point on a bound says nothing about the quality of its fit. Only the residual and the check at unseen shifts judge it.

Shifts and derate factors at 10 years, probability 0.58, K = 30 mV:

| Cell | pMOS | Stress probability | Shift (mV) | Derate factor in the window | Whole-table largest ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | XP0 | 0.42 | 38.106 | 1.1630 (cell_rise, 0.174 ns, 1 fF) | 1.7437 (cell_rise, 2.507 ns, 1 fF) |
| sg13g2_nand2_2 | XP0, XP1 | 0.42 | 38.106 | 1.1756 (A to Y cell_rise, 0.174 ns, 1 fF) | 2.1579 (A to Y cell_rise, 2.507 ns, 1 fF) |

Signoff's arcs check on the sample (`signoff run signoff/sample.toml`, 54 of 54 items passed, SIGNOFF PASS):

| Corner | Worst error in % | Largest error in ps |
|---|---|---|
| tt | -2.79% (nand2_2 B to Y cell_rise, between points at 951.9 ps and 35.35 fF) | -12.45 ps (nand2_2 B to Y cell_fall, between points at 1885 ps and 62.4 fF) |
| tt_10y_p058_k30 | -2.64% (nand2_2 B to Y cell_fall, between points at 951.9 ps and 35.35 fF) | -29.25 ps, -2.31% (nand2_2 A to Y cell_rise, between points at 1885 ps and 288 fF) |

## The named arc

The named-arc test ages sg13g2_nand2_2 at 10 years, probability 0.2 and K = 10 mV, where both pMOS shift by 14.142 mV. It compares STAVE's aged-minus-fresh A to Y cell_rise at 0.6 pF with a deck of its own that places both shift sources by hand. The deck's largest step is 0.5 ps. When the test was written, the deck was run at every slew with steps of 1, 0.5 and 0.25 ps on the working tree before 85d8d5c, and going from 0.5 to 0.25 ps moved no shift by more than 0.001 ps. CI does not repeat that run.

| Slew (ns) | STAVE (ps) | ngspice (ps) | Bound (ps) |
|---|---|---|---|
| 0.0186 | 25.346 | 25.346 | 2.535 |
| 0.0576 | 25.639 | 25.641 | 2.564 |
| 0.0966 | 25.933 | 25.935 | 2.594 |
| 0.174 | 26.517 | 26.518 | 2.652 |
| 0.3294 | 27.681 | 27.685 | 2.769 |
| 0.6408 | 30.020 | 30.019 | 3.002 |
| 1.263 | 34.710 | 34.717 | 3.472 |
| 2.5074 | 48.390 | 48.388 | 4.839 |

Each planted fault moves every row past its bound. The table gives STAVE's shift at the fastest and the slowest slew, from signoff's fault logs of the same run.

| Patch | 0.0186 ns | 2.5074 ns |
|---|---|---|
| `nmos_shift` | 0.046 ps | 0.980 ps |
| `flipped_sign` | -23.175 ps | -48.280 ps |
| `exponent_quarter` | 30.301 ps | 57.560 ps |
| `probability_complement` | 20.001 ps | 38.400 ps |

## Not covered yet

- No multi-group arc is in the sample. The per-group curves are tested on synthetic tables and the group runs are planned for sg13g2_buf_8, but no aged multi-group table has been judged against ngspice.
- `stave check` does not exist yet, so nothing judges the fit at shifts it never saw except signoff's aged corner and the named arc.
