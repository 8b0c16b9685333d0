Design review table
===================

This is the project's own table of the design review of STAVE. The first
review found twelve faults in the plan, each with a failing case. A second
review of the plan and the specification added three cases, a third
worked cases through a proposed change to the between-point study, and a
fourth through the settling time of each cell. The plan's own third review
(findings 16 to 22) replaced the straight ramp and the settling window by
the driver edge and changed the fit and the ageing of several groups, and
a review of each change followed. For each
we give the case in short, its severity, what the design does about it, and
the test or run that now covers it. A row whose part is not built yet says so, and its
test comes with that part. Every such part also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 27

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The default condition needs 38.1 mV and 40.2 mV, twice the largest
       fit shift of 20 mV, and the alpha-power law alone cannot follow the
       near-linear growth of slow-ramp delays (nand2_2 rise at 2.5 ns and
       1 fF grows by 61% at 20 mV).
     - high
     - The model gains the signed input-slope term, the shift grid is 0, 5,
       20, 35 and 50 mV, and ``stave age`` refuses any shift past the grid.
     - ``make`` runs ``stave sim --dvt 0,5,20,35,50`` and ``stave fit``.
       ``tests/test_fit.py`` recovers known alpha, Vt0 and kappa, holds
       kappa at 0 with 0, 5 and 20 mV, and tests each bound just past and
       just inside. ``tests/test_age.py`` refuses a shift just past 50 mV,
       naming the transistor, and accepts one just inside. ``stave check``
       judges the fit at 1, 10, 15, 27 and 42 mV on the sample with no
       miss, and the plain law fitted on 0, 5 and 20 mV misses at nand2_2's
       2.5 ns, 1 fF cell_rise point (``doc/check.md``,
       ``doc/spec_model_study.md``).
   * - 2
     - A derate factor taken over the whole table is set by the 2.5 ns,
       1 fF entry (about 1.6 for nand2_2) and makes mapped paths 35% to 90%
       too slow.
     - high
     - The factor is the largest ratio inside a derate window, which the
       SDC states, with the whole-table ratio reported beside it.
     - ``tests/test_derate.py``: the largest ratio whichever order unequal
       ratios come in, entries outside the window ignored, the last entry
       inside it counted. ``tests/test_built.py`` has OpenSTA read the SDC
       with both sample libraries, with no warning.
   * - 3
     - One aged netlist folder for every condition lets a library be signed
       off against the netlists of another condition.
     - high
     - Each aged library is a corner named after its condition with its own
       ``build/netlist/<corner>/`` folder.
     - ``tests/test_age.py``: two conditions aged one after the other keep
       their own fragments, netlists and SDC, and each corner of
       ``signoff/sample.toml`` reads its own library folder and, through
       ``{corner}``, its own netlists.
   * - 4
     - A point that fails inside a deck's loop while the last point succeeds
       was cached for good.
     - medium
     - The deck tests ``$sim_status`` and the final time after each ``tran``
       and quits 1. The runner renames the staging folder into the cache
       only after the reader has parsed every raw file, found its time axis
       complete and its input on both rails.
     - ``tests/test_cache.py``: a deck whose second point fails leaves no
       entry and no staging folder, and the error names that point.
   * - 5
     - The cache key did not hold the model files, so edited models or
       another PDK_ROOT reused stale raw files.
     - medium
     - The key hashes the rendered deck, the netlist, the ``.spiceinit``,
       the resolved PDK_ROOT, cornerMOSlv.lib and every file it includes,
       the OSDI binaries that ``.spiceinit`` loads and the ngspice version.
     - ``tests/test_cache.py``: an edited model file and another PDK_ROOT
       with equal content each change the key.
   * - 6
     - Counting stress from the gate alone gives xnor2_1 XP3 0.42 instead of
       0.176 and overstates a221oi_1 XP2 by 15%.
     - medium
     - A pMOS is stressed when its gate is 0 and conducting pMOS join its
       source to VDD. Shift parameters are per transistor. The kit's
       netlists do not order drain and source by potential, so we take the
       source as whichever channel terminal conducting pMOS join to VDD.
       mux2_1 XP2 and XP4 and o21ai_1 XP1 are stressed under some vectors
       only through the terminal the netlist calls the drain.
     - ``tests/test_stress.py``: the stressing vectors of inv_1, nand2_2,
       buf_8, mux2_1 (XP5 among them), xnor2_1 (XP3), a221oi_1 (XP2) and
       o21ai_1 from DC runs against a reading of each netlist, and the
       probabilities 0.42, 0.185 and 0.176 at p = 0.58. The counts of arcs,
       pMOS and stress groups of all seven cells against the architecture's
       table, and ``tests/test_states.py`` holds the truth tables, gate
       nodes, arcs and ``when`` of all seven, written out by hand.
   * - 7
     - One missed point of one cell made ``make`` stop before any library
       was written, and the adder could not be linked.
     - medium
     - The merge runs whatever the check returned and leaves out only the
       cells whose verdict failed. The adder maps with every missing cell
       marked dont_use.
     - Built but for the adder. ``stave age`` leaves out a cell it cannot
       age and removes that cell's older files of the condition
       (``tests/test_age.py``). ``make`` runs ``stave check`` whatever it
       returns, and ``stave.merge --verdict`` leaves out each cell whose
       verdict failed, names it and writes the others
       (``tests/test_merge.py``, with each of two cells failing in turn).
       ``stave.pending`` fails CI when a left-out cell has no row or a row
       names a cell that passed (``tests/test_merge.py``, ``make sample``).
       The sample run leaves nand2_2 out of the aged library this way.
       ``make paths`` maps the adder with every cell that the aged library
       lacks marked dont_use (``tests/test_sta.py`` removes a cell from a
       copy of a timed library and finds it on the list and out of the
       netlist).
   * - 8
     - A step rule on the delay allowed 1 ps of noise on a shift whose bound
       is 0.5 ps.
     - medium
     - Every shift of a point runs with the same fixed largest step and
       reltol 1e-4, and a study shows that d(1 mV) - d(0) repeats within
       0.05 ps when the step is halved.
     - ``doc/timestep_study.md``, run by ``stave study timestep``.
   * - 9
     - Along an inverting path rise and fall ageing nearly cancel, so a
       library with no ageing or a flipped sign still lands within 10% of
       the path delay.
     - medium
     - The aged-minus-fresh path delay is compared with ngspice's on the
       same vector within 10% or 0.5 ps, and the flipped-sign patch has a
       fault entry on that comparison.
     - ``make paths`` in CI on the sample libraries (``doc/paths.md``).
       The flipped-sign patch's second ``[[fault]]`` entry runs
       ``make path-shift``, which must print ``path check: path shift
       outside the bound``. ``tests/test_paths.py`` takes each bound just
       past its limit and the worst and slowest whichever order unequal
       values come in.
   * - 10
     - The kit's first load interval is too coarse for 5% between points
       (nand2_2 rise at 1.78 ns and 6.84 fF misses by 10%).
     - medium
     - The between-point study runs on the fresh tables before any aged
       run, and the refined index lists are committed in ``grids/`` with
       the error behind every added point.
     - ``doc/grid_study.md`` and ``grids/``, run by ``stave study grid``,
       signoff's between-point items of the arcs check, and the off-grid
       points of ``stave check``. o21ai_1, buf_8, xnor2_1 and mux2_1 have
       grids of their own from the same study, and a221oi_1 keeps the kit's
       until its run. The same study measures the 50 mV shift
       between the points, which the grids do not hold, and that miss stands
       in ``signoff/pending`` as ``project:grid:shift_surface``.
   * - 11
     - Three corners take about 7 core-hours, more than one issue on two
       cores.
     - medium
     - The full build is planned on 8 cores, one corner per issue, with
       sensitivity runs skipped where a group stays off.
     - The ss and ff corners stand in ``signoff/pending``. The stacked
       cells cost more than planned, since they need longer settling windows
       (``doc/settling_study.md``) while the step stays tied to the input
       ramp. a221oi_1 waits for a run of its own and o21ai_1 stays out of
       the CI sample, each with its row in ``signoff/pending``.
   * - 12
     - Raw files under ``build/`` were copied into every fault copy, 14 GB
       for four faults.
     - medium
     - The cache lives in ``$STAVE_CACHE`` outside the tree, which CI sets
       and exports, and decks save only the vectors that are measured.
     - ``tests/test_cache.py``: no raw file appears in the project tree
       after a run, and the raw files are in the cache entry.

Second review
-------------

The second review read the plan and the specification and simulated nothing.
We ran the shortest simulation that could show case 1. Cases 2 and 3 concern
the path check, which was not built then, so their rules were set here
for it. The path check now follows them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 28

   * - #
     - Case
     - What we found
     - Rule for the part
   * - 1
     - In sg13g2_buf_8 cell_rise the input pMOS group advances the output
       and the output pMOS group delays it. Scaling each group's 35 mV
       response by one shared shape S(v) taken from the uniform response
       goes wrong where the two nearly cancel.
     - The case held. At the locked condition the shared shape missed the
       direct run at 3 of 49 cell_rise points, worst by 2.1 ps against a
       1.0 ps bound, while a shape of each group's own passed at every
       point (``python3 studies/shared_shape.py`` on commit 9b6e663,
       2026-12-20, in ``doc/shared_shape_study.md``).
     - Ageing gives every active stress group its own response curve, from
       runs of that group alone at 20 and 50 mV and a quadratic through
       zero, instead of one shape for all groups. Built: ``stave sim`` runs
       the groups alone (``tests/test_sim.py`` on buf_8) and ``stave age``
       adds their curves (``tests/test_age.py`` on synthetic tables).
       ``stave check`` judges buf_8's aged library at the condition's own
       group shifts in the CI sample, where its worst shift error is
       +0.39 ps against 0.50 ps on the grid and -1.30 ps against 1.76 ps
       off it (``make sample`` on b53407a, 2026-12-20).
   * - 2
     - The path reference instantiates the aged netlists that STAVE's own
       writer made, so a flipped shift sign moves the reference and the
       tables alike and the path-shift gate still passes.
     - The case held for the plan as written, since both sides read the
       same writer.
     - The aged path deck (``stave/path_sim.py``) takes the kit's own
       subcircuits and places a source on every pMOS gate itself, with
       K (s t)^(1/6) from the stress probabilities s that
       ``tests/cases/adder/stress.toml`` gives by hand. It imports neither
       the netlist writer nor the stress code. ``tests/test_path_sim.py``
       runs the deck on one inverter against the cell's own sim runs at
       0 and 35 mV, and the fault entry of case 9 plants the flipped
       sign. The bound stays 10% or 0.5 ps.
   * - 3
     - STA reports the worst path of each library, and nothing makes the
       aged and the fresh worst path the same path, so their difference can
       subtract two different paths.
     - The case held for the plan as written.
     - The path shift is the aged worst path minus the same pins and edges
       timed in the fresh library through OpenSTA's ``-rise_through`` and
       ``-fall_through``, and ``stave.sta`` fails when the retimed path
       is not exactly the one asked for (``tests/test_sta.py``).

Third review, of the between-point change
-----------------------------------------

``stave check`` found nand2_2's aged transition shifts missing their bound
between grid points (``doc/check.md``). The change proposed for it was to
have the between-point study also judge the shift at 50 mV, every pMOS
alike, and split any interval whose midpoint misses the shift bound. A
reviewer with no part in the change worked cases through it with our own
decks and stave's own lattice and refinement code, on the working tree at
56ee18e, 2026-12-20, at most two workers. Its scripts and logs were kept
outside the project and are not committed, so the figures below are the
review's and were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 26

   * - #
     - Case
     - Severity
     - Fix proposed
     - What we did
   * - 1
     - The uniform 50 mV surface hides one group's bend in a multi-group
       arc. buf_8 cell_fall at 2.5074 ns and 94.1 fF with only the output
       pMOS shifted (44.0 mV) misses by -1.845 ps against a -2.828 ps
       shift, 3.69 of the bound, where the uniform surface uses 0.22 of it.
       Opposing groups inflate the 10% bound or cancel the shift.
     - high
     - Run the lattice per active group at 20 and 50 mV and take the worst
       share over the box of group shifts.
     - Not adopted, since the study no longer refines on the shift.
       buf_8's own study added 94.1 fF to its grid for the fresh cell_fall,
       and ``stave check`` passes its aged library at every grid and
       off-grid point of the condition.
   * - 2
     - For one group the share of the bound peaks below 50 mV, because the
       bound turns to 10% of a growing shift. inv_1 rise_transition at
       2.5074 ns and 240 fF uses 1.78 of it at 10 mV, 1.05 at the
       condition's 38.1 mV and 0.87 at 50 mV. The sample's aged library
       misses there, at a point the check does not judge.
     - high
     - Add a 20 mV lattice and sweep a v + b v^2 over 1 to 50 mV.
     - Listed. The 38.1 mV miss of inv_1 stands in the row
       ``project:grid:shift_surface`` with the figures of the study's own
       50 mV run.
   * - 3
     - The rise_transition turn makes the grid grow about elevenfold in
       three rounds: 8 x 10 and 8 x 11 become 20 x 21 and 23 x 22, 868 and
       961 points a deck against the 49 to 63 of the budget, while the
       worst share falls only from 13.7 to 3.3. A refined load list changes
       every deck's cache key, so each round runs the last lattice again.
     - high
     - Cache per point or per fixed row, cap the grid at a stated count,
       and list what is still past the bound.
     - The study measures and reports the 50 mV shift surface and refines
       on the fresh tables only (``tests/test_study.py``). The misses are
       listed, not refined away.
   * - 4
     - A target of 1.0 at arithmetic midpoints leaves no margin: off those
       midpoints the error runs 1.1 to 1.5 times higher, and the check's
       geometric points up to 10% higher.
     - medium
     - A shift target of about 0.8, or judging the geometric points too.
     - Open with finding 3.
   * - 5
     - The turn moves with the corner. At ss nand2_2's worst shift point
       moves from 288 fF to 172.8 fF, and inv_1 cannot be measured at all:
       at 0 mV on the committed grid the points at 0.0186 ns and 64.8 fF and
       at 2.5074 ns and 300 fF stop as not settled, since 12 kohm times the
       load is too short a settling time at ss.
     - medium
     - Run the study at every corner, and make the settling time depend on
       the corner first.
     - Listed as ``project:review:ss_settling`` for the ss corner's issue.
       Both inv_1 points stop as not settled in our own single-point
       decks too (stave's arc deck at ss on 391c20a, 2026-12-20).

While running two of its own processes in one build folder, the reviewer
found that each run's worker folders overwrote the other's raw links, and
that the runner committed a cache entry holding another deck's raw files.
``run_jobs`` now refuses a second run in a run folder that is in use, and
a cache entry is committed only when it holds no file that its own points
did not write (``tests/test_cache.py``).

Fourth review, of the settling change
-------------------------------------

The settling window that this review judged has since been replaced by the
driver edge (findings 16 and 18 below), and ``decks/settle.toml``,
``studies/settling.py`` and its note are gone.

The between-point study of sg13g2_o21ai_1 stopped on a point whose output
had not come within 1% of its rail before the next edge. The change made for
it gives each cell that needs it its own settling time and resistance in
``decks/settle.toml``, measured by ``studies/settling.py``
(``doc/settling_study.md``), and keeps the largest step as the time-step
study fixed it. A reviewer with no part in the change worked cases through
it with stave's own arc deck on 4754f95, 2026-12-20, at most two workers.
Its scripts and logs were kept outside the project and are not committed,
so the figures below are the review's and were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 26

   * - #
     - Case
     - Severity
     - Finding
     - What we did
   * - 1
     - Points between the probe's slews and loads, the check's off-grid
       points, every arc and not only the worst, and the largest load at
       the slowest slew, at 50 mV.
     - none
     - Every point settled. The largest share of the window used was 0.79
       (o21ai_1), 0.78 (xnor2_1), 0.76 (a221oi_1), 0.92 (mux2_1) and 0.89
       (inv_1).
     - Nothing to change.
   * - 2
     - The time floor at 1 and 4.84 fF at 42 and 50 mV.
     - none
     - Every point settled, at most 0.75 of the window (a221oi_1 at 1 fF).
     - Nothing to change.
   * - 3
     - A longer window moves a value although the 1% test passes. In a
       positive arc the first edge is a rise, and its tail of 4 to 7 mV
       moves the falling second edge. mux2_1 X_A0_A10_S0 cell_fall at
       0.0186 ns and 300 fF gives a 50 mV shift of 6.81 ps against 9.48 ps
       in a window four times as long, -2.67 ps against a 0.95 ps bound.
       ``stave check`` uses the same window and cannot see it.
     - high
     - At 14 kohm the error is -0.99 ps and at 24 kohm -0.03 ps. xnor2_1's
       positive arcs at 29 kohm move by 0.01 ps at most. buf_8 at 2 kohm
       moves by -0.33 ps at 2400 fF, inside its 0.5 ps bound.
     - mux2_1 settles with 24 kohm, before its full run. The remedy for
       every cell, a value test in the settling study or each edge started
       from its own operating point, stands in ``signoff/pending`` as
       ``project:review:settling_values``.
   * - 4
     - The same for the second edge. a221oi_1's fresh cell_rise moves by
       +1.0 to +2.2 ps when the window doubles, from charge left in the
       stack's internal nodes, while its shift moves by 0.14 to 0.27 ps.
     - medium
     - o21ai_1 moves by 0.38 ps at most, inv_1 and xnor2_1 by 0.05 ps.
     - Listed with case 3. a221oi_1 is not built yet.
   * - 5
     - The probe shifts every pMOS alike, but aged arcs shift their groups
       apart.
     - low
     - Group corners of mux2_1 need 1.2 ps more than the uniform shift at
       the point that sets its need, out of 3523 ps. Single-stage stacks
       settle slowest with every pMOS shifted.
     - Listed with case 3.
   * - 6
     - The settings hold at tt only. At ss every listed cell stops as not
       settled, 15.9 to 77 mV from its rail against a 10.8 mV limit.
     - medium
     - The file has no corner key, so the slow corner fails loudly rather
       than quietly.
     - Added to ``project:review:ss_settling``, which comes with the ss
       corner.
   * - 7
     - The committed file disagreed with what the script printed: 14 kohm
       for inv_1 and mux2_1, and 300 ps for o21ai_1 and xnor2_1.
     - low
     - The script rounded a time that is the floor by construction, and
       listed every cell whose need plus a quarter passes 12 kohm.
     - The script now prints a setting only where the rule falls short of
       the need or is five times it, and keeps 200 ps where the need is
       the floor. Rerun from its cache, it prints the file's settings for
       every cell but mux2_1, which case 3 sets.
   * - 8
     - The step.
     - none
     - The rendered decks keep the same step lists at every setting.
     - Nothing to change.

Findings 16 to 22 of the plan's third review
--------------------------------------------

The plan's third review traced the first full run's misses to the straight
input ramp, the form of the fit and the settling window. Findings 16 and 18
to 21 concern the decks, and findings 17 and 22 the fit and the ageing of
several groups. All seven are built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 27

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The straight ramp puts a sharp turn into every transition and shift
       table where the output's far threshold is crossed as the ramp ends.
       nand2_2 A to Y at 1.574 ns and 50 mV: linear interpolation at 230 fF
       is 2.2 ps off against a 0.5 ps floor.
     - high
     - Every deck drives its input with the driver waveform, the
       normalised output edge of sg13g2_inv_1 at a fanout of four, stated
       in every Liberty header as ``normalized_driver_waveform`` and given
       to signoff as ``[models] waveform``.
     - ``doc/driver_study.md`` (``stave study driver``).
       ``python studies/ramp_end.py`` on both edges: 2.21 ps on the ramp,
       0.24 ps on the driver edge (``doc/grid_study.md``).
       ``tests/test_driver.py`` checks the slew of the scaled edge in both
       directions, off the shape and off a real deck's input, and that the
       deck file, the Liberty group and both signoff configurations hold
       the same points. The grid study refines on the shift at 40 mV
       beside the fresh tables, and the four cells of the CI sample
       converged within the bound on both surfaces
       (``doc/grid_study.md``). xnor2_1 and mux2_1 were stopped after two
       rounds for their cost and stay in ``project:grid:shift_surface``.
   * - 17
     - The alpha-power law is monotonic in the shift and cannot follow a
       shift that turns (mux2_1 A0 to X, A1 = 0, S = 0, fall_transition at
       2.507 ns and 1 fF, +2.08 ps at 20 mV and -0.61 ps at 50 mV), and the
       plain sum of the group curves drops the groups' interaction at the
       full shift (0.89 ps off against 0.5 ps there).
     - high
     - A point whose law misses a simulated shift by more than a quarter
       of the shift bound takes a natural cubic spline through its runs.
       An arc whose active groups lie within 10 mV of their mean takes the
       uniform fit at the mean with each group's own correction.
     - ``tests/test_fit.py``: the spline just past a quarter of the bound
       and not just inside, on the 0.125 ps floor and on the 2.5% side, a
       law point that keeps the law, and the spline between knots against
       a hand solution of its tridiagonal system. ``tests/test_age.py``:
       the diagonal gives m(v) exactly for two and three groups, two groups
       about their mean against a hand calculation, and the refusals.
       The full run (``doc/full_run.md``): mux2_1's fall_transition at
       2.507 ns and 1 fF, which missed by +1.30 ps, takes the spline and
       passes at every grid point, and o21ai_1 B1 to Y (A1=1 A2=0), which
       the plain sum missed by -1.23 ps, passes with the mean-shift form.
       ``tests/cases/mux2_1_turning_shift.json`` holds mux2_1's turning
       points for the fit's test.
   * - 18
     - The settling window made weak cells cost hours (o21ai_1 at 34 kohm)
       and was too short at ss (inv_1 11.5 mV short of 1% of its rail).
     - high
     - Each input edge is its own transient from its own DC operating
       point, with the side inputs at the arc's state, ended when the
       output has arrived. There is no window.
     - ``tests/test_characterize.py``: the rise edge of nand2_2 from its
       operating point and the same edge after a settled fall agree to
       0.0001 ps (0.3294 ns, 23.4 fF). ``tests/test_edges.py``: the two
       inv_1 points at ss that did not settle now arrive within 1% of the
       rail, which closes ``project:review:ss_settling``. The row
       ``project:review:settling_values`` goes with the window. The same
       comparison on mux2_1 X_A0_A10_S0 found that an internal node, net5,
       keeps the charge of the edge before for microseconds, so a falling
       edge 30 ns after a rising one shifts by 0.74 ps less at 50 mV than
       one from the operating point. It is a listed miss,
       ``project:review:floating_node_history``.
   * - 19
     - Stopping on the output alone ends a slow edge into a small load with
       the input at two thirds of its swing, so the cache's rail test fails
       and the input charge is cut short.
     - high
     - The stop needs the end of the input edge and the output within 1%
       of its rail together, and the input charge integrates over the whole
       input edge. A backstop in simulated time fails an edge that never
       arrives, naming its slew, load and edge.
     - ``tests/test_characterize.py``: nand2_2 at 2.5074 ns and 1 fF ends
       after its input edge, with the input on both rails, and its input
       charge agrees within 1% with a run that is not stopped early. An
       edge that cannot arrive (nand2_2 with B = 0) fails its point with
       slew, load and edge and leaves no cache entry.
       ``tests/test_cache.py`` tests each rule of the runner's check of a
       finished point just inside and just past its limit.
   * - 20
     - A step study at the fastest and slowest entries misses where the
       input edge and the output transition disagree (mux2_1 at 2.507 ns
       and 1 fF read its rise_transition 5.8 ps long).
     - high
     - The largest step is 1/200 of each edge's output transition at 0 mV,
       from a probe run of the arc, and 24 marks spread over the input edge
       give the edge its own steps. The study judges all four grid corners
       of every arc on the value and on the 1 mV and 50 mV shifts.
     - ``doc/timestep_study.md`` (``stave study timestep``): 912
       comparisons over the six built cells, the largest move 0.024 ps.
       Without the marks the same rule missed by 0.108 ps at a fast slew
       and large load. The row ``project:timestep:new_cells`` goes.
   * - 21
     - The budgets still counted the old grids.
     - medium
     - The CI sample is held to 100 points a deck on average and now holds
       inv_1, nand2_2, o21ai_1 and buf_8.
     - The sample's grids hold 80, 88, 80 and 72 points a deck. ``.ci/run``
       took 28 min 51 s on eight cores and 83 min 18 s on two
       (``doc/full_run.md``), over the 60-minute limit. The miss stands in
       ``signoff/pending`` as ``project:budget:ci_two_cores``.
   * - 22
     - The mean-shift form gives a group far below the others the
       interaction of the full shift. At ``--prob S=0`` mux2_1's XP4 is at
       0 mV and the others near 41 mV, and the mean-shift form is 0.62 ps
       off against 0.58 ps where the plain sum is 0.11 ps off.
     - low
     - An arc with any active group farther than 10 mV from the mean takes
       the plain sum of the own curves, and ``stave age`` prints the form
       each arc took.
     - ``tests/test_age.py``: the form switches just past 10 mV from the
       mean and not just inside, with the far group above or below the
       mean and first or last, and the printed form is the one taken.
       ``doc/check.md`` runs mux2_1 at ``--prob A0=0.58,A1=0.58,S=0``.
       The arcs with XP3 at 0 mV take the plain sum and miss by up to
       +1.44 ps against 0.50 ps, which stands in ``signoff/pending`` as
       ``project:ageing:mux2_1_prob_s0``.

Review of the driver-edge change
--------------------------------

A reviewer with no part in the change worked cases through the driver edge
as committed in 5ead81e (a 340-corner PWL source and a step of 1/400), with
STAVE's own decks in clones of 5ead81e and of b95bf0f, at most two workers,
2026-12-20. Its scripts were kept outside the project and are not
committed, so the figures below are the review's and were not run again
here. It found the probe's output transition within 0.999 to 1.041 of the
real run's on seven full grids, no point moved by more than 0.0038 ps when
the step was halved at mid-grid and off-grid points, no 50 mV run arriving
later than 1.066 times its probe against a backstop of ten, no output level
crossed twice on those grids, and the deck, both signoff configurations and
the Liberty header holding the same 340 points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 26

   * - #
     - Case
     - Severity
     - Finding
     - What we did
   * - 1
     - Full grids at 0 mV cost 2.3 to 6.4 times as much as on the straight
       ramp (buf_8 185 s against 28.8 s a deck). 40% to 60% of all time
       points come after the output has arrived, while the input finishes
       its 4.4-slew edge at the output's fine step.
     - high
     - The CI sample would take about three hours on two cores. The
       review proposed stopping every point but the capacitance point once
       the output has arrived and the input has passed 80%.
     - The input is now a behavioural source with 24 step marks, which
       removes the cost of the 340 corners (about 1,500 steps an edge), and
       the step is 1/200, as the study on this deck shows. The early stop
       was not adopted, since finding 19 requires each edge to run until
       its input edge is over. The CI sample's time is in
       ``doc/full_run.md``, and what is over the budget stands in
       ``signoff/pending``.
   * - 2
     - No committed study backed the step of 1/400, and the project's own
       study held at 1/200.
     - medium
     - At 1/200 the sample's nine arcs held with a largest move of
       0.0247 ps.
     - The step is 1/200 and ``doc/timestep_study.md`` gives the study on
       the committed deck, over all six built cells.
   * - 3
     - The input charge ends with the input edge, while internal nodes of
       buffered and stacked cells still move. At the first grid point
       mux2_1 A0 reads 11.9% (rise) and 18.4% (fall) below the charge of a
       run integrated to 2 ns, buf_8 A 3.2% and 8.8%, o21ai_1 up to 8.5%,
       and rise and fall differ where the settled charges agree.
     - medium
     - signoff's factor of 1.35 on pin capacitance does not see it. The
       review proposed integrating until the input current has died away.
     - Kept as the architecture defines it, the charge over the whole
       input edge, and listed as
       ``project:review:input_capacitance_window`` with the review's
       figures.
   * - 4
     - The mean of the rising and falling edge matches neither. On nand2_2
       A to Y at 2.507 ns and 600 fF cell_rise is 2.5% longer on the mean
       edge than on the falling edge that drives it, and its 50 mV shift
       10.1% larger. The mean keeps two flat steps near 95% and 98.6% where
       the real edges turn back by up to 1.5% of the swing.
     - low
     - No check fails, since the library, the check and signoff all use
       the same edge, but the choice of edge moves slow-slew shifts by
       about the shift bound. The bend the flat steps leave is soft (0.59
       ps against 10.6 ps between 360 and 600 fF at 1.263 ns).
     - Stated in ``doc/driver_study.md`` with the review's table. The shape
       is unchanged.


Review of the spline and the mean-shift form
--------------------------------------------

A reviewer with no part in the change worked cases through the spline of
fcf2d3e and the forms of several groups of f475b07, with STAVE's own fit,
age and check on the sim records of a CI sample build made on the driver
edge at cc7d082, and with single points run through ``run_arcs``, at most
two workers, 2026-12-21. Its scripts and logs were kept outside the project
and are not committed, so the figures below are the review's and were not
run again here. It found the plain sum's miss on o21ai_1 closed by the
mean-shift form (-0.047 ps against 0.641 ps at 1.263 ns and 1 fF, where the
plain sum was -1.233 ps), the spline within 0.054 ps of direct runs at ten
unseen shifts on five mux2_1 fall_transition points whose law missed by up
to 2.58 times the bound, no overshoot of the spline where those shifts turn,
and the refusals past 50 mV as specified.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 26

   * - #
     - Case
     - Severity
     - Finding
     - What we did
   * - 1
     - In o21ai_1 Y_B1_A11_A20 the gate of XP0 stays at 1, so the arc has
       no curve for it, yet XP0 alone at 44 mV moves rise_transition by
       +1.99 ps at 2.507 ns and 1 fF. In mux2_1 X_A0_A10_S0, XP3 moves
       fall_transition by +1.27 ps the same way. With XP0 left at 0 mV the
       aged library misses by +2.23 ps against 0.82 ps (mean shift) and by
       -2.11 ps against 0.50 ps (plain sum).
     - high
     - Activity by gate state alone misses a pMOS that sets a floating
       node's charge before the edge. The review proposed one run per arc
       with all gate-inactive pMOS at 50 mV, and a group of its own for any
       that moves an entry past a quarter of the bound. With XP0 as a third
       group the mean-shift form passed at all eight conditions it ran.
     - Not built. It changes the runs of every stacked cell and the
       budgets, so it stands in ``signoff/pending`` as
       ``project:review:inactive_pmos`` with these figures. The
       specification's own condition keeps XP0 within 1.3 mV of the other
       groups, and the check judges it there.
   * - 2
     - Between ``--prob A1=0,A2=0,B1=0.97`` and ``0.98`` the farthest
       group of o21ai_1 Y_B1_A11_A20 crosses 10 mV from the mean, and the
       aged rise_transition at 2.507 ns and 1 fF falls by 1.95 ps where
       the simulated one falls by 0.42 ps. The switch alone moves it by
       1.48 ps, 2.97 times the bound.
     - high
     - The jump comes with finding 1, since XP0 stays at 44 mV there while
       the mean is 34 mV. In 30 of 31 arc and condition pairs on o21ai_1
       and buf_8 the mean-shift form was at least as close as the plain
       sum. The review proposed dropping the switch once finding 1's groups
       are in, or blending the two forms over a band.
     - The switch is kept as the architecture states it for finding 22.
       The jump stands in ``signoff/pending`` as
       ``project:review:form_switch``, to be decided with finding 1.
   * - 3
     - o21ai_1 at the specification's condition still missed off the grid
       in the last slew interval on the cc7d082 grid (cell_fall at 1.78 ns
       and 30.21 fF, -0.974 ps against 0.828 ps).
     - medium
     - Neither form causes it. The grid study refined on the shift added
       1.8852 ns to o21ai_1's grid (fcd9c31), which the review did not run.
     - The sample on the grids of fcd9c31 (``doc/check.md``) passes at
       1.78 ns, which is now inside the refined grid. o21ai_1 still misses
       one point, B1 to Y (A1=1 A2=1) cell_fall at the geometric midpoint
       of the new last slew interval, 2.174 ns and 2.569 fF, by -6.83 ps
       against 6.62 ps. It stands in ``signoff/pending`` under
       ``project:check:``.
   * - 4
     - No point of the CI sample takes the spline (largest law residual
       0.041 ps against the 0.125 ps floor of the rule), so CI runs the
       spline only on synthetic data.
     - low
     - mux2_1 is the cell whose shifts turn. The review proposed a
       committed case of mux2_1 runs at unseen shifts that a test fits.
     - ``python studies/turning_shift.py`` runs mux2_1 A0 to X at three
       slow slews and three light loads at the fit's and the check's
       shifts into ``tests/cases/mux2_1_turning_shift.json``.
       ``tests/test_fit.py`` fits it in CI: 5 of the 9 fall_transition
       points take the spline, and every point meets the five unseen runs
       within 0.23 of the shift bound, where the law alone misses by up to
       2.58 times.
   * - 5
     - The rule that picks the spline never measures the spline, whose
       residual at the knots is zero by construction.
     - low
     - The check judges every point at five unseen shifts, whichever form
       it took, and would catch an overshoot between knots. The review
       proposed reporting a leave-one-out miss of each spline point.
     - Not built. The check at the unseen shifts stands in for it.
   * - 6
     - The architecture calls the law monotonic in the shift. With the
       signed input-slope term it can turn once, as buf_8 cell_rise does
       at 1.263 ns and 312 fF, and the law follows that within 0.04 ps.
     - low
     - Wording only.
     - Our notes now say that the law bends at most once and that some
       transition shifts turn more sharply than it can follow. The
       architecture note, from which the project started, is not changed here.

Review of the path check, the slew-window capacitance and the input-edge derate
-------------------------------------------------------------------------------

The path check's first runs failed, and each failure changed the model:
the pin capacitance is now the input charge between the input's own 20%
and 80% crossings, the aged library reads each pin's capacitance at the
shift of the pMOS it gates, and the derate SDC gives each cell one factor
per input edge (``doc/paths.md``). A reviewer with no part in these
changes worked cases through them at 8834707, on copies of the build and
with its own ngspice, OpenSTA and Python runs on at most two workers,
2026-12-21. It did not run signoff, ``make test`` or CI. Its scripts and
logs were kept outside the project and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 28

   * - #
     - Finding and case
     - Severity
     - What we found
     - What the design does
   * - 1
     - A worst path that no vector sensitises stops the whole check. On
       the six-cell library with nothing dont_use, ABC maps the adder to
       16 inv_1, 8 nand2_2, 16 xnor2_1 and 8 o21ai_1, and STA's two worst
       paths (1309.67 and 1304.49 ps) are false through an o21ai_1. The
       first true path is the third, at 1272.42 ps.
     - high
     - The case holds for any library whose aged corner holds o21ai_1
       and xnor2_1. On the present libraries all three timings report the
       same true path.
     - ``stave paths`` asks OpenSTA for up to 2000 paths of each timing,
       keeps the distinct ones, takes the worst among the first 20 that
       a vector sensitises, and names every false path it passed over in
       its report (``tests/test_paths.py``, with a stub sensitiser). On
       the review's case it passes over the two false paths and compares
       on a[0] rising to carry_out rising at 1281.57 ps, the true third
       path, which ``-unique_paths_to_endpoint`` had hidden behind the
       false path's pins.
   * - 2
     - The 20% to 80% capacitance fits neither the driver's delay nor its
       output slew. Over 144 receiver runs the delay-true capacitance is
       the receiver's charge up to the driver's 50% crossing within
       0.046 fF. Ours puts the driver delay between -1.8% and +7.6% and
       its output slew between -37.5% and +4.3%, and on the adder the
       rise stages are 6.5% short and the fall stages 3.1% long, so the
       path agrees by cancellation. inv_1 into buf_8 is 5.3% short.
     - high
     - The case holds. The whole-edge value it replaced put the driver
       delay between +5.0% and +23.7%.
     - Listed in ``signoff/pending`` as
       ``project:review:capacitance_definition`` until a study over every
       pin judged on delay and slew is built. The path case is the fanout
       chain below.
   * - 3
     - signoff compares each pin with its charge over the whole swing
       within a factor of 1.35, and a delay-true value would fail it.
     - medium
     - Our run of ``signoff run signoff/stave.toml`` on the six-cell
       build of 41b575b failed the aged inv_1 A at 1.362 and the aged
       buf_8 A at 1.358, and passed every fresh pin.
     - Two rows starting with ``tool:`` in ``signoff/pending`` name the
       two items, and the path check stands in for inv_1.
   * - 4
     - The path shift judges the pin capacitance and the slew chain as
       much as the ageing tables. A 3% change of pin capacitance moved it
       by 13.4 ps against a 4.08 ps bound, and 22 stages at the arc
       check's 0.5 ps floor add up to 11 ps.
     - medium
     - The case holds. One nand2_2 stage run alone reproduces the tables'
       shift within 0.07 ps at the edge the tables were made with.
     - ``doc/paths.md`` says so. The report gives each stage's aged STA
       arrival beside the aged and fresh ngspice arrivals.
   * - 5
     - The derate window counts grid indices, so it ends at 0.3294 ns and
       94.1 fF for buf_8. On six buf_8 at 800 fF a net the rising derate
       is 3.0% below the aged run and the falling one 6.0% above.
     - medium
     - The case holds. A window by value, slews up to 0.174 ns and every
       load, gives +0.5% and +4.0% and leaves inv_1 and nand2_2 as they
       are.
     - Listed as ``project:review:derate_window_by_index``.
   * - 6
     - The SDC does not tell its user that it is late only and where its
       factors hold.
     - medium
     - Aged arcs that speed up reach 0.98 of fresh in the window and 0.91
       in buf_8's whole table, so a min-delay check on the derated fresh
       library is optimistic.
     - The SDC's header says that it is late only and that min-delay
       checks take the aged library, and ``doc/ageing.md`` gives the
       figures.
   * - 7
     - The eight simulated vectors give one delay within 0.02 ps, since
       they differ only in side inputs far from the path.
     - low
     - The case holds.
     - Not changed. The runs cost about 45 s each and are cached.
   * - 8
     - ``make path-shift`` rebuilt buf_8, which the adder never uses.
     - low
     - The fault copy ran 18 new decks in 14 min 35 s on two workers.
     - Not changed. Without buf_8, ABC failed to map the adder on a
       library of inv_1 and nand2_2 alone (``.ci/run`` on 9489765), so
       ``tests/cases/adder/cells.txt`` keeps the three cells of the
       sample's aged library.
   * - 9
     - Texts still described the whole-edge capacitance.
     - low
     - The pending row ``project:review:input_capacitance_window`` and
       the captured parser fixture ``tests/cases/adder/report_aged.txt``
       were written with it.
     - The row is gone and the architecture note is not changed here. The
       fixture stays as the parser's input, with the command that wrote
       it in its first line, and its timing is no figure of ours.

The reviewer also found nothing to change in the deck's fixed 1 ps step
(a 0.5 or 0.25 ps step moved the path shift by 0.000 ps), in its side
inputs and loads against STA's, and in the flipped-sign fault, which
``make path-shift`` catches with STA's shift at -33.73 ps against
+40.75 ps while the aged delay alone stays inside its 10% bound.

Repairs after the fourth review's CI run
----------------------------------------

The fourth review ran ``.ci/run`` on a clean clone of bfc9474 and drew its
own mutants. Its findings were repaired without a change to the method.
Each row gives the case, its cause, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 28

   * - #
     - Case and cause
     - Severity
     - Fix
     - Covered by
   * - 1
     - Yosys stalls in ``tests/test_sta.py``, the built tests and
       ``make paths``. ABC echoes ``source <TMPDIR>/yosys-abc-XXXXXX/abc.script``
       back to Yosys, and where TERM is unset its readline wraps an echo
       past 80 columns, so the word ``source`` never arrives and Yosys waits
       for it forever. ``stave.sta.map_design`` gave Yosys
       ``TMPDIR=<work folder>/tmp``, so the echo grew with the work folder.
       With TERM unset, a TMPDIR of 35 characters passed here and one of 40
       hung, and every work folder from 40 to 200 characters hung.
     - high
     - Every Yosys run, in ``stave.sta`` and in the tests that run Yosys
       themselves, takes a fresh folder of at most 30 characters under the
       system's temporary folder (``/tmp`` where that one is longer) and
       removes it afterwards. A folder per run still keeps ABC's library
       cache from reading a library rebuilt in place. No short folder
       available is an error that says to set TMPDIR.
     - ``tests/test_sta.py::test_no_work_folder_length_stalls_yosys`` maps
       the adder from work folders of every length from 40 to 200
       characters, each in a child process without TERM that is ended after
       two minutes. The unchanged code stalled at all 161 lengths and the
       repaired code at none. Two more tests give the folder's length, its
       removal and the error.
   * - 2
     - Two rows starting with ``tool:`` held the aged capacitance of inv_1
       A and buf_8 A open, although signoff can serve a definition of our
       own through ``[models] differs``.
     - medium
     - Both signoff configurations state the definition and its reason in
       ``differs``, and ``stave study driver --write`` refuses a rewrite
       that would change any key of ``[models]`` but the waveform. The two
       rows are gone.
     - ``stave.capacitance`` compares every input pin of the CI sample
       with the kit's Liberty within 10%, and its misses stand in
       ``signoff/pending`` as ``project:capacitance`` rows, which the check
       holds to. ``tests/test_capacitance.py`` compares the aged inv_1 A
       and buf_8 A with a receiver deck of its own within 1%.
   * - 3
     - Every planted fault ran on one worker. signoff runs its fault
       commands side by side, each holding one of its cores, with
       OMP_NUM_THREADS=1, and GNU nproc honours that variable, so
       ``JOBS ?= $(shell nproc)`` gave each fault ``--jobs 1``.
     - high
     - The Makefile and the command's default take the cores of the CPU
       affinity. Each deck takes the lock file of one core of its affinity
       under the system's temporary folder, so the fault copies never run
       more decks at once than the cores they share.
     - ``tests/test_cache.py`` tests the count against a one-core
       OMP_NUM_THREADS, a third deck that waits while both of two cores are
       taken, and a run on another core that does not wait.
   * - 4
     - Seven mutants of the review's draw survived the unit tests.
     - medium
     - Five change a result, a refusal or an error, and each now has a
       test that fails on it. Two change only a plot's sampling or size.
     - The tests in ``tests/test_check.py``, ``tests/test_fit.py`` and
       ``tests/test_measure.py`` were each run on a copy with its mutant
       applied, and failed. The two plot mutants stand in
       ``signoff/pending`` as ``project:mutants`` rows.

Review of the step schedule
---------------------------

The step schedule replaced the fixed step of every edge. A reviewer with no
part in the change worked cases through it on a frozen copy of 5044627, with
its own ngspice runs on at most two workers, 2026-12-21: all 40 arcs of the
seven cells on a sub-grid of four slews and four loads against a plain run
at the output's fine step, single points against a run at half that step,
patched copies for the flipped-sign and nMOS faults, and the core locks and
the pool under ``taskset``. It did not run ``make``, signoff or the
time-step study. Its scripts and logs were kept outside the project and are
not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 28

   * - #
     - Finding and case
     - Severity
     - What we found
     - What the design does
   * - 1
     - ngspice refuses a ``compose`` of more than 998 values with a
       message and goes on. The lists of mark spacings of a whole grid held
       1,054 to 4,623 values, so every mark was lost, the deck still exited
       0 and its tables were cached. On the sub-grid 59 of 640 points
       differed from the plain run by more than 0.05 ps, all in such decks,
       the worst mux2_1 A1 to X (A0=1 S=1) fall_transition at 2.5074 ns and
       1 fF by +62.49 ps. inv_1's full grid read 24 of 100 points wrong.
     - high
     - The case holds. We had met it from the other side: a sample build
       on dd2611a, whose deck is that of 5044627, read buf_8's transitions
       at the slowest slew 2.4 ps off,
       where a control line of about 37,000 characters was dropped.
     - The deck builds each long list in parts of 400 values and fails a
       point whose marks do not end where its window ends (29f08bc), and a
       deck whose log holds an error or a warning fails (7101a8c).
       ``tests/test_schedule.py`` runs a deck whose spacings take more than
       8,000 characters and one whose marks end elsewhere, and
       ``tests/test_cache.py`` a log with each kind of line.
   * - 2
     - Where the coarse step falls back to the output's fine step, marks
       were still laid for inner nodes that move faster than the output.
       mux2_1 S to X (A0=1 A1=0) at 0.6408 ns and 300 fF took 2,139 and
       2,432 steps an edge against 749 and 740 on the plain run, and 138 of
       1,024 edges of the sub-grid cost more than the plain run.
     - low
     - Both forms agree with the run at half the step within 0.032 ps.
     - Such an edge takes no window, as the architecture says: only the 24
       marks of the input edge at the output's fine step throughout.
       ``tests/test_characterize.py`` checks it on a synthetic probe, and
       the time-step study's plain variant judges it at every corner.
   * - 3
     - The core locks were named by count inside the cache. Two runs with
       disjoint affinities and one cache never ran a deck at the same time
       (0 of 552 samples), and clearing the cache under a running deck let a
       second run take its lock at once.
     - medium
     - The case holds. On one CI runner with one affinity it did no harm.
     - Each lock is named after a core of the affinity, in a folder of the
       machine's temporary folder that no cache holds. A test runs a deck
       on another core past a held lock.
   * - 4
     - A pool worker killed during a deck left the run waiting forever,
       since ``multiprocessing.Pool`` drops the lost task and its new worker
       waits for a slot that never comes back.
     - medium
     - The case holds, as a wait of over 93 s after ngspice had ended.
     - The pool is a ``ProcessPoolExecutor``, and a worker that dies fails
       every deck that had not finished, with a message. A test kills its
       own worker.
   * - 5
     - The last mark of the input edge lay 1e-18 to 6e-18 s from the time
       point that the deck's stop condition sets at the edge's end, and 494
       of 2,048 edges took steps under 1e-17 s there.
     - low
     - No run failed of it.
     - The edge's end takes no mark.

The reviewer found the rule within 0.015 ps of the run at half the step
in every deck that kept its marks, at ss and ff too, at an off-grid point
under uniform, single-group and aged shifts, and in the fault copies with a
flipped sign and with the shift on the nMOS. The named-arc test's own
ngspice runs take no core lock, which it read in the code and did not run.

The fanout chain
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 40

   * - #
     - Case
     - Severity
     - What the design does
   * - 1
     - Six inv_1 whose nets each carry six nand2_2 are timed up to 18.4%
       short, since slow edges pull receiver charge inside the capacitance
       window.
     - high
     - The chain is in the path check, its misses listed in
       ``signoff/pending``.
