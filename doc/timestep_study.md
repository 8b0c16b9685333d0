# Time-step study

Every edge of an arc deck runs with a fixed largest step and `reltol=1e-4`. The step follows the edge's own time scale, the input edge and the output transition together, in two parts.

- The output transition sets the largest step. A coarse probe run of each arc and grid at 0 mV first measures the 20% to 80% time of the output edge that each input edge causes at each point. The largest step of that edge is a share of it, the step fraction, and never less than 0.05 ps. Every shift of a point runs with the same step, since the probe is always at 0 mV.
- The input edge sets its own steps. The deck spreads 24 marks evenly in time over the input edge on a PWL source that drives nothing. ngspice steps onto each mark and shortens its step after it, so a fast input edge into a large load is resolved without a fine step over the nanoseconds that its output takes.

The input itself is a behavioural source that evaluates the driver waveform at every time step. A PWL source with the waveform's 340 corners would cut the step at each of them and cost about 1,500 steps an edge whatever the output did.

The accuracy rule is that, when the largest step is halved, three quantities each repeat within 0.05 ps:

- the value at 0 mV,
- the shift d(1 mV) - d(0),
- the shift d(50 mV) - d(0).

It is judged for all four tables of every arc at the four corners of its grid, since a rule can hold at the fastest and the slowest entries and fail where the input edge and the output transition disagree (third design review, finding 20). The study starts at a fraction and halves it until the rule holds.

## Results

On the committed driver edge, 1/200 holds the rule for sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_buf_8, sg13g2_xnor2_1 and sg13g2_mux2_1, 19 arcs and 912 comparisons. The largest move is -0.0242 ps, 0.48 of the rule.

| Entry | Quantity | Largest move from 1/200 to 1/400 (ps) | Where |
|---|---|---|---|
| fast slew, small load | value | -0.0005 | o21ai_1 A2 to Y (A1=0 B1=1) rise_transition, 18.6 ps, 1 fF |
| fast slew, small load | shift at 1 mV | +0.0003 | o21ai_1 A2 to Y (A1=0 B1=1) rise_transition |
| fast slew, small load | shift at 50 mV | +0.0004 | o21ai_1 A2 to Y (A1=0 B1=1) rise_transition |
| fast slew, large load | value | -0.0225 | mux2_1 S to X (A0=0 A1=1) cell_rise, 18.6 ps, 300 fF |
| fast slew, large load | shift at 1 mV | -0.0063 | o21ai_1 A2 to Y (A1=0 B1=1) rise_transition |
| fast slew, large load | shift at 50 mV | -0.0064 | xnor2_1 A to Y (B=1) cell_fall |
| slow slew, small load | value | -0.0030 | o21ai_1 B1 to Y (A1=1 A2=0) rise_transition, 2507 ps, 1 fF |
| slow slew, small load | shift at 1 mV | -0.0016 | o21ai_1 A1 to Y (A2=0 B1=1) rise_transition |
| slow slew, small load | shift at 50 mV | -0.0015 | xnor2_1 B to Y (A=0) cell_rise |
| slow slew, large load | value | -0.0242 | o21ai_1 A1 to Y (A2=0 B1=1) rise_transition, 2507 ps, 300 fF |
| slow slew, large load | shift at 1 mV | -0.0094 | o21ai_1 B1 to Y (A1=1 A2=0) rise_transition |
| slow slew, large load | shift at 50 mV | +0.0173 | o21ai_1 A1 to Y (A2=0 B1=1) rise_transition |

| Cell | Largest move (ps) | Where |
|---|---|---|
| sg13g2_inv_1 | -0.0098 | A to Y rise_transition value, slow slew and large load |
| sg13g2_nand2_2 | -0.0172 | B to Y (A=1) rise_transition value, slow slew and large load |
| sg13g2_o21ai_1 | -0.0242 | A1 to Y (A2=0 B1=1) rise_transition value, slow slew and large load |
| sg13g2_buf_8 | -0.0070 | A to X cell_rise value, slow slew and large load |
| sg13g2_xnor2_1 | -0.0173 | A to Y (B=0) fall_transition value, slow slew and large load |
| sg13g2_mux2_1 | -0.0225 | S to X (A0=0 A1=1) cell_rise value, fast slew and large load |

- The values move most at the large loads, where the step is largest. The shifts move by less.
- The small loads hardly move at all. Their output transitions are short, so the step there is already far below what the rule needs.
- The marks matter. The same study on three of the cells without them, where only the output transition set the step, missed the rule at 1/200 by -0.108 ps on o21ai_1 A2 to Y cell_rise shift at 50 mV at the fast slew and large load, where the 82 ps input edge then took only a few steps.
- A rule that let a quarter of the slew set the step where it is longer than the output transition missed by -0.138 ps on mux2_1 S to X rise_transition at the slow slew and small load, where the buffered output moves in tens of picoseconds inside an 11 ns input edge.
- The step fraction depends on the driver shape and the marks. A change of either needs this study again.

## Cost

The step sets most of a deck's cost. At the slowest slew and the smallest load the output of a buffered cell moves in tens of picoseconds while the input edge lasts 11 ns, so such a point takes tens of thousands of steps an edge at 1/200. Other points take one to three thousand. `doc/full_run.md` gives the CI sample's time.

`python studies/edge_cost.py --before CHECKOUT` runs one point of sg13g2_o21ai_1 A1 to Y (A2=0 B1=1) a deck, from an empty cache on one worker, on this deck and on the straight-ramp deck of an earlier checkout, each against one bare ngspice transient of its own rising edge with the same step. The straight-ramp deck ran both edges in one transient with o21ai_1's 34 kohm settling window. The new deck's time holds its probe and both edges.

| Point | Straight ramp (s) | Against its bare edge | Driver edge (s) | Against its bare edge |
|---|---|---|---|---|
| 18.6 ps, 300 fF | 3.881 | 1.45 | 0.694 | 1.69 |
| 2.5074 ns, 1 fF | 3.743 | 1.79 | 3.085 | 1.92 |

The largest load costs 0.22 times the smallest on the driver edge, within the architecture's three times, and 1.04 times on the straight ramp. The run was on 040d67f against a checkout of b95bf0f, 2026-12-20, on one core while CI ran on four others.

## Run

| Item | Value |
|---|---|
| Command | `stave study timestep --cells CELLS --fraction 1/200 --attempts 2 --jobs 5`, CELLS naming the six cells above |
| Commit | 53c48f3 with the behavioural source and the marks of the next commit in the working tree |
| Date | 2026-12-20 |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt |
