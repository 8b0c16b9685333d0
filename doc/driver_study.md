# Driver waveform study

Every arc deck drives its input with one edge shape, the driver waveform in `decks/driver.toml`, scaled so that its 20% to 80% time is the index slew. A falling input takes the mirror image, 1 - share, on the same times. The Liberty header states the same points as a `normalized_driver_waveform`, and both signoff configurations give them as `[models] waveform`, so that signoff drives its own runs with our edge. `stave study driver --write` writes all three.

## What we ran

- The edge is taken from sg13g2_inv_1 at tt in a chain of three like stages after a 50 ps straight ramp (`decks/driver.sp`). Each stage output drives a fanout of four, the next stage and three side loads, and the last stage drives four side loads. Every side load drives four sinks of its own, so that it switches as slowly as a loaded gate and its Miller charge reaches the node as it would in a design. The deck runs one rising and one falling input with a fixed 0.05 ps step.
- The output of the third stage is read at 1963 shares of the swing, every 0.0005 from 1% to 99%. Below 50% each share is read at its last crossing before the 50% point and above 50% at its first crossing after it, which steps over the Miller kick at the start of the edge.
- Each edge is normalised to its own 20% to 80% time and centred on its 50% point. The shape is the mean of the two, taken straight from 1% to 0 and from 99% to 1 along its first and last interval.
- The committed shape keeps the fewest points of that measured shape for which no point left out lies further than a chord tolerance from the line that replaces it. The 20%, 50% and 80% points are always kept, so the 20% to 80% time stays exactly 1.
- A tolerance holds when the CI sample (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_buf_8) gives every delay and slew within 0.05 ps on that shape and on one with a four times finer tolerance, at the four corners of each arc's grid at 0 mV.

## Results

The third stage's rising output takes 66.38 ps and its falling output 56.73 ps from 20% to 80%. Normalised, they agree within 0.06 of the 20% to 80% time between 1% and 80% of the swing. Above 80% they part, by up to 0.825 at 97.8%, because the rising edge stalls near 95% while its four side loads switch.

| Share of the swing | Rising edge | Falling edge | Committed shape |
|---|---|---|---|
| 0.01 | -0.812 | -0.912 | -0.862 |
| 0.05 | -0.689 | -0.783 | -0.736 |
| 0.2 | -0.419 | -0.478 | -0.449 |
| 0.5 | 0 | 0 | 0 |
| 0.8 | +0.581 | +0.522 | +0.551 |
| 0.9 | +1.218 | +0.859 | +1.038 |
| 0.95 | +1.660 | +1.396 | +1.528 |
| 0.97 | +2.468 | +1.653 | +2.061 |
| 0.99 | +2.913 | +3.254 | +3.083 |

Times are in units of each edge's 20% to 80% time, from its 50% point. The whole committed edge lasts 4.40 of them, against 1.67 for a straight ramp of the same slew, so a 2.5074 ns input edge takes 11.0 ns.

| Chord tolerance (share of the swing) | Points | Against | Largest move (ps) | Where | Rule |
|---|---|---|---|---|---|
| 1.5625e-5 | 166 | 3.90625e-6, 340 points | -0.0517 | sg13g2_o21ai_1 A2 to Y (A1=0 B1=1) cell_rise, 2507.4 ps, 300 fF | misses |
| 3.90625e-6 | 340 | 9.765625e-7, 740 points | -0.0112 | sg13g2_o21ai_1 B1 to Y (A1=0 A2=1) cell_fall, 2507.4 ps, 300 fF | holds |

The committed shape has 340 points at a tolerance of 3.9e-6 of the swing, 4.7 uV at tt.

- Every move past a few hundredths of a picosecond lies at the slowest slew and the largest load, where the output follows the input's own tail. There a voltage error of the edge turns into time through a slope of at most 0.29 mV/ps, so 20 uV moves a delay by about 0.07 ps.
- The decks evaluate the shape in a behavioural source at every time step (`doc/timestep_study.md`). The same study on decks with a PWL source of the shape's corners chose the same 340 points, with moves of -0.0632 and -0.0169 ps.
- Before settling on chords, the same study resampled the shape at even steps of share and at even steps of time, on the working tree of 3a3e40b. Even shares moved that o21ai_1 cell_rise by 46 ps between 15 and 25 points, since they leave the stalled tail near 95% almost empty. Even times still moved it by 0.07 ps between 260 and 516 points. Chords reach the rule with the fewest points.
- The rising and the falling edge differ most in the last 10% of the swing. We use the mean for both directions, as signoff's waveform holds one shape.

## What the choice of edge moves

The library, `stave check` and signoff all drive with this one edge, so no check depends on the choice. The tables do. The design review of this change (`doc/design_review.rst`) ran sg13g2_nand2_2 A to Y (B=1) on the mean edge and on the edge of its own direction, a falling input for cell_rise and rise_transition and a rising one for cell_fall and fall_transition.

| Table, slew, load | Mean edge (ps) | Own edge (ps) | Difference | 50 mV shift, mean and own (ps) |
|---|---|---|---|---|
| cell_rise, 0.6408 ns, 216 fF | 654.86 | 633.31 | +3.4% | 76.63 and 70.50 |
| cell_rise, 2.507 ns, 600 fF | 2056.09 | 2005.51 | +2.5% | 254.02 and 230.66 |
| rise_transition, 2.507 ns, 216 fF | 958.02 | 935.62 | +2.4% | 53.16 and 38.68 |
| rise_transition, 2.507 ns, 600 fF | 1767.17 | 1676.35 | +5.4% | 138.82 and 124.88 |
| cell_fall, 2.507 ns, 600 fF | 2512.47 | 2565.84 | -2.1% | -3.97 and -4.04 |
| fall_transition, 2.507 ns, 600 fF | 2166.32 | 2253.29 | -3.9% | 1.61 and 1.60 |

At 1 fF and 46.8 fF the values agree within 6 ps. At slow slews into large loads the choice of edge moves the aged shift by about the check's 10% shift bound. The mean also keeps two flat steps, near 95% and 98.6% of the swing, where the real edges turn back by up to 1.5% of the swing as the fanout's Miller charge arrives. They bend the shift surface only softly.

## Run

| Item | Value |
|---|---|
| Command | `stave study driver --cells sample_cells.txt --tolerance 1.5625e-05`, then `stave study driver --cells sample_cells.txt --tolerance 3.90625e-06 --write` |
| Commit | 53c48f3 with the behavioural source and the marks of the next commit in the working tree |
| Date | 2026-12-20 |
| Step | 1/200 of each output's 20% to 80% time (`doc/timestep_study.md`) |
| Simulator and kit | ngspice-45, ihp-sg13g2 at `$PDK_ROOT`, corner tt, 2 workers |
| Time | 4 min 59 s for the two attempts, the driver deck from the cache |

The PWL-deck figures come from the same commands on the working tree of 3a3e40b with the study code of 5ead81e and a step of 1/400.
