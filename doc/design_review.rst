Design review findings
======================

This table follows the findings raised against the first plan of ubiety-pi and the cases of a
second reading of the plan. Each row gives the case that fails, how much it matters, what we
changed, and the test or run that keeps it fixed. A row whose part is not built yet names the
part that will bring its test; those parts stand in ``signoff/pending`` under ``plan:`` keys.

Severity is *high* where a wrong figure would reach a user's timing without any check failing,
*medium* where a check would fail or stop for the wrong reason, and *low* where only cost or
clarity suffers.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - OpenSTA 3.1.0 applies a pi read from ``*R_NET`` to the rising output edge only. With
       INVx8_ASAP7_75t_SL into 200 um of M2 the falling arc sees the bare pin load and no wire,
       and nothing is printed.
     - high
     - The reduced SPEF is written as a small ``*D_NET`` and ``*R_NET`` is not used.
     - Not built yet. The SPEF writer (``plan:export/spef``) brings a test that reads the file
       into ``sta`` and requires the pi model in ``report_dcalc`` on both edges.
   * - 2
     - The pi of O'Brien and Savarino names the far capacitance C2, while SPEF's
       ``*C2_R1_C1`` puts C2 at the driver. Copying the names across more than doubles Ceff.
     - high
     - Code and documents say C_near, R_pi and C_far only.
     - Not built yet. The nets part (``plan:nets/pi``) brings a uniform-line test that expects
       C/6 at the driver in ``sta``'s printed pi.
   * - 3
     - The path check replayed ``sta``'s own wire model, because ``write_path_spice`` turns a
       reduced net into a pi and a VCVS. It also stops on the kit's ``PM_`` subcircuits and
       writes no temperature.
     - high
     - Paths are exported from a session holding the full tree, with stub cells that are then
       replaced by the prepared kit cells, and ``.temp`` is added. Reduced SPEF and SDF are
       read in sessions of their own.
     - Not built yet. The path correlation (``plan:sta/path-spef``) brings a test on the
       exported deck's resistors and temperature, and the ``*C_UNIT`` fault.
   * - 4
     - A pending row on an accuracy figure turns FAIL into OPEN, which exits 0.
     - high
     - No accuracy item may stand on the pending list, and CI fails if one does.
     - ``ubiety-pi pending`` runs in ``make test``; ``tests/test_pending.py`` plants accuracy
       rows and expects the check to fail.
   * - 5
     - One internal gate net cannot stand for every arc of XOR2xp5 or the FAx1 sum. With
       XOR2xp5 A to Y and B = 1 the internal NOR net stays low while A moves.
     - high
     - The driver model is fitted per arc, on the output-stage gate net that toggles under that
       side state, and an arc whose gate swings less than 90 % of VDD is refused.
     - ``tests/test_drivers.py`` chooses A with B = 1 and the internal net with B = 0, from
       levels that the test derives from the cell's function and from simulated levels, and
       refuses a gate that swings short of 90 % of VDD.
   * - 6
     - Cutting the D4 connection coefficients at a threshold let quadrature noise choose the
       stencil length.
     - medium
     - The stencil length comes from the support of the scaling function's autocorrelation,
       seven coefficients for four vanishing moments, and values beyond it must lie below the
       quadrature's error estimate.
     - ``tests/test_coefficients.py`` holds the sum rule within 1e-6, the support length (seven
       values, and the values computed beyond it below the error estimate), and b(1) against a
       second quadrature and against the autocorrelation's two-scale relation.
   * - 7
     - A three-moment pi cannot meet 5 % or 2 ps at the driver pin of a resistively shielded
       net. INVx8 into 200 um of M2 gives 6.3 ps on the tree and 8.6 ps on the pi.
     - medium
     - Timing is judged at each load pin against the cell driving the full tree. The Ceff
       iteration is judged against the cell driving the same pi, and pi against tree at the
       driver pin is reported apart. Slew uses its own Ceff.
     - Not built yet. The nets part (``plan:nets/load-pin``) adds the 200 um M2 case.
   * - 8
     - Characterisation was undercounted. Six drivers have 42 sensitised arcs per corner, and
       full 7x7 grids at three corners cost about 313 core-minutes.
     - medium
     - ``make run`` builds and commits the full library. CI rebuilds a fixed sample,
       INVx8_ASAP7_75t_SL and XOR2xp5_ASAP7_75t_L at every corner, and ``[[rebuilt]]``
       compares it with the committed one. Grids grow only where a midpoint check asks for it.
     - ``make test`` prints the wall and core time of each stage. The README gives the measured
       cost of ``make run`` (552 core-minutes for six cells from an empty transient cache).
       See ``reports/liberty.md``.
   * - 9
     - A fixed 600 ps window misses the output of INVx8 at SS with a 320 ps input and
       368.64 fF, whose 10 % crossing lies near 700 ps.
     - high
     - The stop time is sized per point from the kit's delay and slew, and a run missing a
       crossing is repeated once with twice the window before it fails.
     - ``tests/test_runner.py`` runs that point on both edges and requires every figure from
       the first window.
   * - 10
     - MRTD step counts were too low. 500 cells on 200 um of M2 need a step near 2 fs and about
       a million steps.
     - low
     - The cell count follows accuracy against the ladder, the window follows the RC response,
       and cost is counted as steps times the measured cost of a step.
     - ``scripts/benchmark_lines.py`` prints cells, steps, step size and run time per case for
       MRTD, FDTD and the converged ladder. The cell counts in ``tests/cases/buses/`` come from
       the case generator's doubling series against the ladder.
   * - 11
     - An L-section ladder did not converge within five doublings.
     - medium
     - The ladder uses symmetric pi segments, which converge at second order on an RC line, and
       reports a Richardson estimate. Runs are cached by deck text. On the paper's line the
       changes fall by about 2.2 to 2.7 per doubling, because the ramp's corners travel as wave
       fronts, so the report also gives the estimate at the ratio the changes show.
     - The ``lines`` bench prints each case's convergence, and ``reports/lines.md`` tabulates it.
       ``tests/test_ladder.py`` checks the doubling rule on planted changes and second-order
       convergence on an RC line.
   * - 12
     - A coupling sign flip planted in the C matrix could only crash at the build-time check,
       and a crash is no catch.
     - medium
     - The check stays. The fault is planted after it, in the coupling term of the update, so
       the run ends with a wrong victim peak.
     - ``tests/test_lines.py`` tests the check on a flipped and an unsymmetric matrix. The
       ``coupling_sign`` ``[[fault]]`` flips the sign in the inverse C matrix of the update. The
       Courant bound is worked out from the matrices as the update uses them, so the faulted run
       stays stable and ends 585 mV off on the paper case.
   * - 13
     - ngspice 45 exits 0 when a ``.meas`` inside a ``.control`` block fails, and reports it on
       stderr only.
     - high
     - The runner reads both streams on every run, requires every expected figure and never
       supplies a default.
     - ``tests/test_runner.py`` runs decks with an impossible measure, a missing figure and a
       syntax error, and each raises ``SimulationError``.
   * - 14
     - ngspice's CPL model diverges on the paper's line with a timestep error near 0.5 ns, so
       it cannot be the second simulation of the paper case.
     - medium
     - The second method is the exact even and odd mode solution in the frequency domain,
       returned to time by FFT.
     - The ``lines`` bench prints ``paper_ladder_modal_mv`` and fails when the ladder and the
       modal solution part by more than 0.5 mV. ``tests/test_modal.py`` holds the modal solution
       to a 640-segment ladder within 0.015 mV.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - An accuracy row scored over the published cases only can never fail. A 1 mm path that
       misses by 14 % would leave the set and the row would pass on the rest.
     - high
     - Each accuracy row is scored over a fixed, committed case list for every cell and corner
       in the library. A missing or failing case fails the row. Only a cell, arc or corner may
       be left out, and it then stands in ``signoff/pending`` by name with its error.
     - Not built yet. The rule is written into each accuracy part's row in
       ``signoff/pending``, and each bench brings its committed case list.
   * - 16
     - A reduced SPEF that hangs every load from the pi's inner node needs a negative branch
       resistor for a load near the driver. With 1 fF at the driver pin and a 1 kOhm branch to
       20 fF, the near load would need about -20 kOhm, and clamping it to zero times that load
       about 20 ps late. A read-back row on the pi alone does not see it.
     - high
     - The reduced tree keeps the sinks' branch points, with positive elements only, and
       matches both the pi and each load's Elmore delay. The read-back row holds every load's
       Elmore delay as well.
     - Not built yet. The SPEF writer and read-back (``plan:export/spef``,
       ``plan:export/spef-readback``) carry the rule.
   * - 17
     - The delay of coupled lines switching together is neither judged against the cell nor
       passed to ``sta``. An out-phase delay 20 % off could pass every row, because the quiet
       victim's peak depends mostly on its holding driver.
     - high
     - A row holds in-phase and out-phase 50 % delay to the transistor-level bus within 5 % or
       2 ps, and the two are written as the minimum and maximum SDF ``INTERCONNECT`` delays.
     - Not built yet. The crosstalk part (``plan:xtalk/bus-delay``) brings the row and the SDF
       export.
   * - 18
     - Minimum and maximum delays that end at the victim's far end leave the next cell timed
       with the quiet far-end slew. On a 200 um bus at ss the far-end slew ranges from about
       270 ps in phase to 600 ps out of phase, so a load cell gains or loses tens of
       picoseconds that no row sees, and a long path still passes 10 %.
     - high
     - Every cell driven from a victim's load pin gets an ``IOPATH`` triple at the three
       far-end slews. Bus paths run through that load stage, against our own transistor-level
       deck of the bus with the aggressor switching.
     - Not built yet. The SDF writer (``plan:export/sdf``) writes the triples, and the timed
       path rows (``plan:sta/path-sdf``) time the bus paths through the load stage.
   * - 19
     - A read-back ratio whose reference is zero or a small difference of large terms cannot
       be judged in percent. A load on the driver pin has an Elmore delay of zero in both
       tools, and C_near comes from y1 - y2^2/y3, which amplifies a small moment error.
     - medium
     - C_near, C_far and the total are judged as a share of the net's total capacitance, each
       load's Elmore delay against the largest on its net, and R_pi against itself. The
       section count is chosen on these figures with a quarter of the bound to spare.
     - Not built yet. The SPEF read-back (``plan:export/spef-readback``) brings unit tests on
       a load at the driver pin and on 20 um of M2 into 10 fF.
   * - 20
     - Sections cut at fixed fractions of an edge never land on the nodes of a coarse tree, so
       the error of splitting a dropped node's capacitance shrinks only slowly and a doubling
       rule can run out of sections before it meets the bound.
     - medium
     - Every cut lies on an original node, so keeping every node reproduces the tree exactly
       and the doubling always ends.
     - Not built yet. The SPEF writer (``plan:export/spef``) brings unit tests on lines of 3,
       7 and 10 segments and on a three-sink tree.
   * - 21
     - A row that holds the worst error in percent, or in picoseconds, against "5 % or 2 ps,
       whichever is larger" fails when both of its cases pass: 1.5 ps on an 8.6 ps stage is
       17 %, and 150 ps on a 3.4 ns bus is 4.4 %.
     - medium
     - Each case's error is divided by its own allowance, max(5 % of the reference, 2 ps),
       and the bench prints the worst of these shares with its case. The row holds it at 1.
     - Not built yet. The Ceff, load-pin and bus-delay benches (``plan:nets/ceff-driver-pin``,
       ``plan:nets/load-pin``, ``plan:xtalk/bus-delay``) bring a unit test with those two cases
       in both orders. The Liberty report already ranks arcs by this share.
   * - 22
     - The CI budget counted the sample characterisation only. Transistor-level buses, solver
       runs and fault copies for every row at three corners add tens of core-minutes.
     - medium
     - Each bench adds its measured cost to the README's budget when it lands, each fault
       names the one row it must fail, and bus lengths are chosen to fit. Every listed case is
       judged in CI.
     - ``.ci/run`` prints each stage's time. The lines bench's cost is in the README.
