# Path check

The libraries are meant for timing whole paths, so we time two. An 8-bit ripple adder is mapped onto the fresh library, timed by OpenSTA on the fresh and aged libraries, and simulated at transistor level by ngspice along the very path that OpenSTA reports. A chain of inverters whose nets each carry six more receivers is timed and simulated the same way. `make paths` runs both on the libraries of `build/` and writes `build/paths/report.md` and `build/paths/summary.json`.

## Design

- `tests/cases/adder/adder.v` is a chain of eight full adders. `synth/map.ys` maps it with Yosys and ABC against the fresh library, with every cell that the aged library lacks marked dont_use, so that both libraries link the same netlist. Before that, the adder is mapped once with each library alone, so a library that Yosys cannot map from fails here.
- `sta/adder.tcl` times the mapped netlist with a virtual clock and zero external delays, an input transition of 0.1 ns on every input and a load of 0.005 pF on every output. It runs four times: with the aged library, which also writes SDF, with the fresh library and the derate SDC, with the fresh library, and with the fresh library along the aged worst path, pin by pin and edge by edge, through `-rise_from`, `-fall_through` and their like. The SDF is read back in a fifth run at zero slew and load, where any delay missing from it would move the path, and it must give the aged path again within its rounding.
- `stave/sensitise.py` evaluates the Liberty functions of the mapped cells over all 65,536 vectors of the sixteen side inputs at once. A vector sensitises the path when the start edge changes every path net in its reported direction while every other input pin of every cell on the path holds its value. At most eight such vectors, spread over those found, go on to ngspice, and a path that no vector sensitises fails the check.
- `decks/path.sp` instantiates every cell of the mapped netlist from the kit's own subcircuits, drives the start input with the driver edge of `decks/driver.toml` at 0.1 ns, holds the side inputs at their rails and loads every output with 0.005 pF. It measures the last crossing of every path net at 50% and checks that each net went from rail to rail. The aged deck puts a source in series with every pMOS gate, as the writer does, but with values of its own. They are `K * (s * years)^(1/6)` with the stress probability `s` of each pMOS read from `tests/cases/adder/stress.toml`, where it was worked out by hand from the kit netlists. The fresh deck is the same circuit with those sources at 0 V. A fault in STAVE's stress code or netlist writer therefore moves the tables and leaves the reference where it was.
- STA's worst path can be false. OpenSTA reports up to 2000 paths of each timing, since it lists a path once for every combination of conditional arcs along it, and the check takes the worst distinct path among the first 20 that a vector sensitises. The report names every false path passed over, so that a sign-off engineer sees when STA's own worst path could never occur. On the present libraries STA's worst path is true in all three timings. With o21ai_1 and xnor2_1 in the mapping, the two worst paths run false through an o21ai_1 and the check compares on the third.
- The slowest simulated vector is the reference. The report names the worst comparison as a share of its bound. The path shift is the aged worst path in the aged library minus the same pins and edges in the fresh library, against the aged reference minus the fresh run of the same vector.

- `tests/cases/fanout_chain/chain.v` is six inv_1 in a chain whose five inner nets each also drive the A inputs of six nand2_2, with B tied high and Y open. OpenSTA times it from `in` to `out` for each input edge, at 0.05 ns with 20 fF on `out` and at 0.5 ns with 200 fF, in the aged library, the fresh library and the fresh library with the derate SDC. Its decks are those of the adder with the chain's cells and the same hand shifts, one run for each point, edge and kind, since the chain has no side input. Each open nand2_2 output is held to ground through 1 GOhm, because ngspice found no DC path at such a node in its first operating-point iteration and warned of a singular matrix.

Every STA path delay must lie within 10% of its ngspice run, and the STA path shift within 10% of the simulated shift or 0.5 ps. The four delays are the aged library, the fresh library, the fresh library along the aged path, and the fresh library with the derate SDC, whose ngspice run is the aged deck on its own path. The chain's three delays meet the fresh and the aged run of the same edge and point, the derate SDC the aged one, and its path shift is the aged library minus the fresh library against the aged run minus the fresh run. A chain comparison outside its bound may stand in `signoff/pending` as a listed miss (README, the path check), while a miss of the adder always fails.

## Results

### Adder

The figures come from `stave paths --years 10 --prob 0.58 --k-mv 30 --jobs 3` on the six-cell build of `make` at 41b575b, 2026-12-21, 4 min 36 s on three workers. The same command on the seven-cell build of f39ea8c, whose libraries hold the same cells, gave the same figures from the cached decks after the derate SDC had lost its line for a221oi_1, which the fresh library does not hold and on which OpenSTA warned. The aged library there holds inv_1, nand2_2 and buf_8, so o21ai_1, xnor2_1 and mux2_1 were dont_use and the adder mapped to 40 inv_1 and 56 nand2_2. All three timings report the same worst path, b[0] rising to sum[7] rising through 4 inv_1 and 18 nand2_2. 128 of the 65,536 side vectors sensitise it, as a[0] = 0, carry_in = 1, a[i] unlike b[i] for bits 1 to 6 and a[7] = b[7] predict, and eight of them ran at transistor level.

| Timing | STA (ps) | ngspice (ps) | Error | Bound (ps) |
|---|---|---|---|---|
| aged library | 1098.62 | 1092.75 | +5.87 ps, +0.54% | 109.27 |
| fresh library | 1059.61 | 1052.00 | +7.61 ps, +0.72% | 105.20 |
| fresh library, aged path | 1059.61 | 1052.00 | +7.61 ps, +0.72% | 105.20 |
| fresh library with the derate SDC | 1144.79 | 1092.75 | +52.04 ps, +4.76% | 109.27 |
| path shift | +39.01 | +40.75 | -1.74 ps | 4.08 |

The derate SDC times the path 46.17 ps (4.20%) above the aged library's full tables, which is the price of one factor per cell and input edge. The SDF read back gives 1098.65 ps.

### Fanout chain

The chain's figures come from `make paths JOBS=4` at f5494fe on the CI sample build of `make sample JOBS=8` at 5cf8186, 2026-12-22, whose libraries hold inv_1 and nand2_2 fresh and aged. The adder gave the five figures of the table above on the same build. Each cell gives the error of STA against ngspice, and the figures in bold lie outside their bound and stand in `signoff/pending`.

| Input edge | Slew, load | Fresh library | Aged library | Derate SDC | Path shift |
|---|---|---|---|---|---|
| rise | 0.05 ns, 20 fF | **-15.89%** (950.88 against 1130.49 ps) | **-16.36%** | **-12.36%** | **-27.95%** (33.13 against 45.98 ps) |
| fall | 0.05 ns, 20 fF | **-17.87%** (963.58 against 1173.24 ps) | **-18.42%** | **-14.93%** | **-30.26%** (38.24 against 54.83 ps) |
| rise | 0.5 ns, 200 fF | -8.52% (1696.98 against 1855.11 ps) | -8.79% | -3.73% | **-14.39%** (75.12 against 87.75 ps) |
| fall | 0.5 ns, 200 fF | **-10.83%** (1613.68 against 1809.59 ps) | **-11.32%** | -8.65% | **-22.79%** (60.38 against 78.20 ps) |

The chain is timed short at every point. OpenSTA's `report_checks -fields slew` on the fresh library gives the inner nets slews of 0.14 to 0.16 ns, and on such a slow edge each nand2_2 receiver's output swings while its input is still between its 20% and 80% crossings, so the receiver draws charge inside the window that its pin capacitance leaves out (README, pin capacitance). OpenSTA then gives each driver too short an output slew and times the next stage with too fast an input edge. The adder's nets run at 24 to 57 ps in the same report, where the receiver's output swings mostly after the window, and the adder agrees within 0.8%.

## Findings on the way

The first runs of the check failed, and each failure led to a change of the model rather than of the check.

| Run | Aged STA error | Fresh STA error | Derate error | Path shift, STA against ngspice |
|---|---|---|---|---|
| Pin capacitance over the whole input edge, one derate factor per cell | +18.81% | +17.48% | +32.54% | +62.41 against +40.75 ps |
| Pin capacitance over the input's 20% to 80% window | +1.77% | +0.72% | +13.62% | +52.43 against +40.75 ps |
| Aged pin capacitance and a derate factor per input edge | +0.54% | +0.72% | +4.76% | +39.01 against +40.75 ps |

- Every stage came out about 15% slow in OpenSTA while the tables themselves agreed with ngspice, so the loads were too large. The charge over the whole input edge counts what the receiver's output swing pulls through its gate after the input's upper threshold, which loads the driver's tail and not its delay. inv_1 A measured 3.75 fF that way and 2.88 fF (rise) and 2.82 fF (fall) between the input's 20% and 80% crossings. The capacitance is now taken over that window (`stave/characterize.py`).
- The aged path then grew by 0.5 ps a stage more in OpenSTA than in ngspice. A single nand2_2 B to Y at the stage's own slew and load shifts by 4.13 ps in ngspice against 4.17 ps in the tables, so the excess came from the receivers. An aged pMOS draws less gate charge, inv_1 A 2.844 and 2.734 fF at 38.1 mV, and the aged library now reads each pin's capacitance at the shift of the pMOS it gates.
- With one factor per cell the derated path was 13.6% above the aged run, since the rise arcs of these inverting cells age by up to 17% in the window and the fall arcs by 0.4%. OpenSTA's `-rise` and `-fall` select a cell delay by its input edge, so the SDC now carries one factor per cell and input edge.

The first two rows ran `stave paths` on the six-cell build with the path-check code that 494a82d then committed, first with the whole-edge capacitance of 0ca3aae and then with the slew-window capacitance of b2879c6, on 2026-12-21. The last row is the table above.

## The flipped-sign fault

`make path-shift` builds the fresh and aged libraries of the three cells of the sample's aged library (`tests/cases/adder/cells.txt`) again from sim to age in `build/path_shift`, with no check between, and runs the path check on it. It shares the sample's decks through the cache, so on a clean tree it reruns nothing. It is the command of the flipped-sign patch's second `[[fault]]` entry in `signoff/sample.toml`. With the patch the tables age the wrong way, while the reference keeps its own shifts, and the check prints `path check: path shift outside the bound`.

With the patch applied to a clone of abf782f, `make JOBS=3 path-shift` timed the aged path at 1025.88 ps against 1092.75 ps in ngspice, -6.1% and so inside the 10% delay bound, while its path shift came out -33.73 ps against +40.75 ps, and the command failed on the shift alone. The whole command took 23 minutes on three workers beside other runs. The adder never uses buf_8, but the cell stays in the list, since ABC fails to map on a library of inv_1 and nand2_2 alone (`.ci/run` on 9489765, where the fault's clean run stopped on it).
