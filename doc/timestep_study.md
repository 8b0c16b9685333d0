# Time-step study

Every edge of an arc deck runs with a step schedule that follows the cell's activity, and `reltol=1e-4`. The schedule fine-steps only where some node of the cell moves, and takes a coarse step elsewhere. Every shift of a point runs with the same schedule, so a shift is the difference of two runs with the same steps.

## The schedule

- **Probes.** Before its runs, each arc and grid is probed four times, saving every node of the cell: twice at 0 mV and twice with every pMOS at 50 mV, the top of the simulated range. The first probe of each shift takes a step of a fortieth of the input edge plus 12 kohm times the load. Its coarse picture places the fine region of the second probe, which takes twenty steps a transition and so resolves each node's transition. The schedule is the finer of the two second probes at every time, since a shift moves an edge in time.
- **Fine step.** A node's fine step is 1/200 of its own 20% to 80% time, or of the time that its present slope would take over that span, whichever is longer. So a node that creeps towards its rail after its edge asks for no fine step.
- **Marks.** Wherever some node has left its starting value by 1% of Vdd, or will within two of its own transitions, marks on a PWL source that drives nothing are spaced at four fine steps of the fastest node moving at that time. ngspice steps onto each mark and shortens its step after it, so the marks set the step there. The 24 marks that spread evenly over the input edge join the same source, and no two marks lie closer than a quarter of the spacing around them.
- **Coarse step.** Elsewhere the largest step is 1/100 of the input edge, where that is at least 40 output fine steps. At slow outputs, and at fast edges into large loads, the edge takes no marks but the input edge's and runs at the output's own fine step throughout, as before.
- **Checks.** A deck fails a point whose marks do not end where its window ends, and a deck whose ngspice log holds an error or a warning fails whatever ngspice returned, but for the notes of the operating point's stepping aids. ngspice refuses a list of more than 998 values with a warning and goes on, so the deck builds each long list of marks in parts of 400.

The edge keeps the output's fine step at slow outputs because every mark cuts ngspice's order of integration to one for a step. Where the steps between marks are not held short by the truncation error, as at a slow output, marks at four fine steps read less closely than a plain step of one.

## The accuracy rule

At the four corners of every arc's grid, with every side state, three quantities must each repeat within 0.05 ps:

- the value at 0 mV,
- the shift d(1 mV) - d(0),
- the shift d(50 mV) - d(0).

They are judged for all four tables under four variants of the schedule.

| Variant | What changes |
|---|---|
| fine step halved | 1/400 of each node's transition, with the rule's choice of coarse step, so that a plain run halves its step |
| margin doubled | marks from four transitions before a node moves |
| spacing doubled | marks at eight fine steps |
| fixed step | no marks but the input edge's, and the output's fine step throughout, the rule before this one, which the schedule itself takes where its coarse step is the output's fine step |

The second probe's output transition must also lie within 3% of the run's at 0 mV.

## Results

`stave study timestep` holds the rule at 1/200 for all seven cells of `cells.txt`, 40 arcs and 7,680 comparisons. The largest move is +0.0346 ps, 0.69 of the rule, and the second probe reads every output transition within 0.12%.

| Variant | Largest move (ps) | Where |
|---|---|---|
| fine step halved | -0.0310 | a221oi_1 C1 to Y (A1=1 A2=0 B1=0 B2=1) rise_transition value, slow slew and large load |
| margin doubled | +0.0119 | a221oi_1 C1 to Y (A1=1 A2=0 B1=1 B2=0) rise_transition shift at 1 mV, slow slew and small load |
| spacing doubled | +0.0346 | a221oi_1 B1 to Y (A1=1 A2=0 B2=1 C1=0) rise_transition value, slow slew and small load |
| fixed step | +0.0158 | a221oi_1 A1 to Y (A2=1 B1=0 B2=1 C1=0) cell_fall value, slow slew and small load |

| Entry | Quantity | Largest move (ps) | Where |
|---|---|---|---|
| fast slew, small load | value | +0.0008 | a221oi_1 C1 to Y (A1=1 A2=0 B1=0 B2=0) rise_transition, fine step halved |
| fast slew, small load | shift at 50 mV | -0.0012 | the same entry |
| fast slew, large load | value | -0.0272 | mux2_1 S to X (A0=0 A1=1) cell_rise, fine step halved |
| fast slew, large load | shift at 1 mV | +0.0165 | a221oi_1 B1 to Y (A1=1 A2=0 B2=1 C1=0) rise_transition, fine step halved |
| slow slew, small load | value | +0.0346 | a221oi_1 B1 to Y (A1=1 A2=0 B2=1 C1=0) rise_transition, spacing doubled |
| slow slew, small load | shift at 1 mV | +0.0309 | a221oi_1 B1 to Y (A1=0 A2=1 B2=1 C1=0) rise_transition, spacing doubled |
| slow slew, small load | shift at 50 mV | -0.0274 | a221oi_1 A1 to Y (A2=1 B1=0 B2=0 C1=0) rise_transition, spacing doubled |
| slow slew, large load | value | -0.0310 | a221oi_1 C1 to Y (A1=0 A2=1 B1=1 B2=0) rise_transition, fine step halved |
| slow slew, large load | shift at 50 mV | +0.0231 | the same entry |

| Cell | Largest move (ps) | Where |
|---|---|---|
| sg13g2_inv_1 | +0.0314 | A to Y rise_transition value, slow slew and small load, spacing doubled |
| sg13g2_nand2_2 | +0.0237 | A to Y (B=1) rise_transition value, slow slew and small load, spacing doubled |
| sg13g2_o21ai_1 | +0.0314 | B1 to Y (A1=0 A2=1) rise_transition value, slow slew and small load, spacing doubled |
| sg13g2_buf_8 | -0.0089 | A to X cell_rise value, slow slew and small load, spacing doubled |
| sg13g2_xnor2_1 | -0.0183 | B to Y (A=0) rise_transition value, slow slew and large load, fine step halved |
| sg13g2_mux2_1 | -0.0272 | S to X (A0=0 A1=1) cell_rise value, fast slew and large load, fine step halved |
| sg13g2_a221oi_1 | +0.0346 | B1 to Y (A1=1 A2=0 B2=1 C1=0) rise_transition value, slow slew and small load, spacing doubled |

The fixed step of the rule before this one held the old rule on six cells and one variant: halving it moved nothing by more than -0.0242 ps over 912 comparisons (o21ai_1 A1 to Y (A2=0 B1=1) rise_transition at the slow slew and large load, on 53c48f3, 2026-12-20).

Steps an edge at the four corners, rule against the fixed step, over all 40 arcs at 0 mV:

| Entry | Schedule, mean / most | Fixed step, mean / most |
|---|---|---|
| fast slew, small load | 1,043 / 1,807 | 1,043 / 1,807 |
| fast slew, large load | 619 / 650 | 619 / 650 |
| slow slew, small load | 1,680 / 3,586 | 14,644 / 93,918 |
| slow slew, large load | 1,308 / 2,526 | 1,308 / 2,526 |

- The schedule pays where the output moves in tens of picoseconds inside an 11 ns input edge. The slow slew into the small load takes nearly a ninth of the fixed step's steps on average and a 26th at the most.
- At the other three corners the coarse step is the output's fine step, and the edge runs as it did before.

## Cases that shaped the rule

We ran these cases while building the schedule, with scripts outside the project on the development tree of 2026-12-21. They are not committed, and the figures below are theirs.

- **A window from the 0 mV probe alone.** sg13g2_mux2_1 S to X (A0=1 A1=0) at 2.5074 ns and 1 fF: its 50 mV rise_transition read 24.51 to 25.75 ps with marks placed from the 0 mV probe alone, against 24.169 ps on a fixed step of 1/400, because at 50 mV the output rises 110 ps later. Halving the fine step of such a window cannot show it, since both runs miss the same motion; the fixed-step variant does. The probes at 50 mV close it: 24.171 ps.
- **A window beside an input mark.** The same cell's A0 to X (A1=0 S=0) at the slow slew and small load stopped with "timestep too small" at 1.38029 ns, where a window mark fell 1e-21 s from the input edge's fourth mark on another source. The marks now share one source, and none lies closer than a quarter of the spacing around it.
- **Marks at a slow output.** On nand2_2 A to Y (B=1) at 2.5074 ns and 300 fF, marks at four fine steps with a coarse step of 1/100 of the edge read the delay 0.054 ps short of a fixed step of 1/400, and doubling their spacing moved the transition by 0.17 ps. With the output's fine step as the coarse step there, the point runs as before.
- **A window about the output alone.** The plan's fourth review showed that a window of ten output transitions about the output's 50% crossing read mux2_1 S to X (A0=1 A1=0) at 2.507 ns and 1 fF 0.62 ps short, since the inner node Sb falls over 17 output transitions before the output moves. The schedule follows every node, and `tests/test_schedule_cases.py` holds this point and buf_8 A to X at the same point against a run at half the fine step throughout.

## Cost of a deck point

We timed each point of an arc deck against the physical floor, one bare ngspice transient of the same edge, with `studies/edge_cost.py`. It runs every arc of the CI sample at the four corners of its grid at 0 mV, nine arcs of sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1 and sg13g2_buf_8. "Today" is the deck of bfc9474, at the output's fine step throughout with 24 marks over the input edge, and "after" is the step schedule.

- Each arc's deck of the four corners first runs once, probes included, to fill the cache. Only then is anything timed, one ngspice at a time on one core.
- A point's time is ngspice's own clock from the start of the point's pass through the deck's loop to the end of its falling edge. We run the cached main deck again with `rusage cputime` at both places and `rusage time` after each `tran`, so that model loading and the probes stay out, and the rerun must take the cached deck's steps exactly. ngspice-45 prints both as elapsed wall time, and `reset` clears the analysis time.
- The bare transient loads the same models and netlist, drives the same behavioural driver source, puts the deck's marks on a literal PWL source that drives nothing and runs one `tran` of one edge with the deck's largest step, up to where the deck's edge stopped. Its time is the same clock around that `tran`, and a point's bare time is the sum of its two edges.
- Every deck ran once in each of 7 rounds and each point keeps its least time. Steps and seconds are means over a cell's arcs.

| Cell | Corner | Steps an edge today | after | Seconds a point today | after | In tran after | Bare transients (s) | Ratio |
|---|---|---|---|---|---|---|---|---|
| inv_1 | fastest slew, smallest load | 1,402 | 1,399 | 0.220 | 0.166 | 0.150 | 0.148 | 1.12 |
| inv_1 | fastest slew, largest load | 626 | 606 | 0.105 | 0.091 | 0.075 | 0.065 | 1.40 |
| inv_1 | slowest slew, smallest load | 9,286 | 1,195 | 1.255 | 0.208 | 0.138 | 0.127 | 1.64 |
| inv_1 | slowest slew, largest load | 1,462 | 1,458 | 0.174 | 0.169 | 0.152 | 0.146 | 1.16 |
| nand2_2 | fastest slew, smallest load | 1,192 | 1,188 | 0.320 | 0.250 | 0.226 | 0.262 | 0.95 |
| nand2_2 | fastest slew, largest load | 637 | 618 | 0.189 | 0.165 | 0.139 | 0.139 | 1.19 |
| nand2_2 | slowest slew, smallest load | 9,466 | 1,404 | 1.887 | 0.367 | 0.282 | 0.307 | 1.20 |
| nand2_2 | slowest slew, largest load | 1,234 | 1,230 | 0.316 | 0.312 | 0.273 | 0.228 | 1.37 |
| o21ai_1 | fastest slew, smallest load | 928 | 916 | 0.380 | 0.348 | 0.305 | 0.303 | 1.15 |
| o21ai_1 | fastest slew, largest load | 642 | 622 | 0.251 | 0.248 | 0.210 | 0.223 | 1.11 |
| o21ai_1 | slowest slew, smallest load | 8,120 | 1,393 | 2.278 | 0.577 | 0.466 | 0.414 | 1.39 |
| o21ai_1 | slowest slew, largest load | 1,105 | 1,104 | 0.384 | 0.398 | 0.351 | 0.353 | 1.13 |
| buf_8 | fastest slew, smallest load | 1,623 | 1,606 | 0.388 | 0.400 | 0.374 | 0.412 | 0.97 |
| buf_8 | fastest slew, largest load | 622 | 612 | 0.193 | 0.166 | 0.144 | 0.161 | 1.03 |
| buf_8 | slowest slew, smallest load | 27,862 | 2,036 | 5.256 | 0.575 | 0.439 | 0.544 | 1.06 |
| buf_8 | slowest slew, largest load | 2,206 | 2,214 | 0.594 | 0.429 | 0.401 | 0.443 | 0.97 |

| Every point of every arc | Today | After | Bare transients after |
|---|---|---|---|
| Steps | 248,244 | 80,376 | 80,228 |
| Seconds | 30.07 | 12.25 | 10.38 |
| Seconds in tran | 28.76 | 10.38 | |

- The schedule takes 6 to 14 times fewer steps at the slowest slew into the smallest load, and a third of today's steps over these points, which take 12.25 s against 30.07 s. Every corner stays within 2,214 steps an edge.
- At the other three corners the steps are today's within 3%, since the input edge's hundredth is shorter than 40 output fine steps there and the edge runs at the output's fine step as before.
- Over these points a deck point's two trans cost what the bare transients cost, 10.38 s for each with the same steps within 0.2%. At a single corner the whole point takes 0.95 to 1.64 times the bare transients' time. Both sides were timed while other work ran on other cores, and ngspice's clock runs on while a job shares the core, so single corners carry that noise. Today's decks took 30.07 s here and 26.11 s in an earlier run of the same script.
- The rest of a point is the control block, 1.87 s or 15% of these points. One run of the inv_1 deck on 29f08bc with `rusage cputime` after every block showed that most of it is the loop that builds each edge's marks from the deck's lists, which grows with the window's segments, and the rest mostly the `reset` before each edge. At the slowest slew and the smallest load its window held 75 segments and 251 marks. Here the control block takes 0.070 s of that point's 0.208 s, half the time of its trans. That point, at 1.64, is the one corner past the 1.5 times the bare transient that the architecture aims at.

The four corners are not where the CI sample's points lie. By the rule's test on the sample's own 0 mV transition tables, from the sample build of the two-core `.ci/run` on 2897203, 331 of its 1660 edges have an input edge whose hundredth reaches 40 output fine steps. The other 80% run at the output's fine step throughout, as before, so the sample's decks gain far less than its slowest corners (`doc/full_run.md`).

The run was `python studies/edge_cost.py --before CHECKOUT --before-cache CACHE --core 5 --jobs 2 --rounds 7` under `taskset -c 4,5`, with CHECKOUT a checkout of bfc9474 and a cache of its own for each side, on 19d0014, 2026-12-21, beside a grid study round of xnor2_1 on cores 1 to 3. The earlier run of today's decks was the same command with `--rounds 15` on 29f08bc, the same day.

## Cost of a study round and of the seven cells

The schedule saves steps only at edges whose input edge's hundredth reaches 40 output fine steps. By that test on each cell's 0 mV transition tables from the seven cells' sim below, 1038 of the 5764 edges qualify, and the others run at the output's fine step throughout as before. `python studies/coarse_edges.py build/sim/tt/*.json` counts them. It applies the rule to the sim record's transition, since the record does not keep the probe's.

| Cell | Edges | With a coarse step |
|---|---|---|
| sg13g2_inv_1 | 200 | 46 (23%) |
| sg13g2_nand2_2 | 400 | 83 (21%) |
| sg13g2_o21ai_1 | 900 | 132 (15%) |
| sg13g2_buf_8 | 160 | 70 (44%) |
| sg13g2_xnor2_1 | 576 | 110 (19%) |
| sg13g2_mux2_1 | 840 | 315 (38%) |
| sg13g2_a221oi_1 | 2688 | 282 (10%) |

So the whole runs gain much less than the slowest corners above.

| Run | Before | After |
|---|---|---|
| One round of the grid study on the shift for sg13g2_xnor2_1, `stave study grid --cells <xnor2_1> --rounds 1 --jobs 3 --quiet` under `taskset -c 1-3`, each from an empty cache | 724 s on bfc9474 | 724 s on 19d0014 |
| `make sim CELLS=cells.txt JOBS=8` for the seven cells from an empty cache, 432 decks | no such run; a221oi_1 alone took 66 min for 251 decks on five workers beside other runs (`doc/full_run.md`) | 65 min 45 s on eight workers, 8.8 core-hours: probes 2 min 4 s, their refinement 4 min 45 s, decks 55 min 9 s |

Both grid study rounds judged the same 7 x 7 grid, asked for the same three splits and found the same worst midpoints within 0.01 ps. The round before ran beside the edge cost timing on cores 4 and 5, and the round after with the machine otherwise idle. The seven cells' sim ran on 19d0014 with nothing else on the machine, all on 2026-12-21. Against the architecture's goal of under 2 core-hours for all of a corner's decks, the sim alone takes 8.8, which `project:budget:seven_cells` in `signoff/pending` keeps.

## Run

| Item | Value |
|---|---|
| Command | `stave study timestep --cells cells.txt --attempts 1 --jobs 5` |
| Commit | 7101a8c |
| Date | 2026-12-21 |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |
| Time | 9 min 43 s on six cores, beside the unit tests on two others, from an empty cache |
