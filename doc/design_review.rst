Design review findings
======================

These tables follow the findings raised against the first plan of ubiety-pi, the cases of a
second reading of the plan, and the findings and cases raised on the driver models and the line
solvers after the models' first landing. Each row gives the case that fails, how much it
matters, what we changed, and the test or run that keeps it fixed. A row whose part is not built
yet names the part that will bring its test; those parts stand in ``signoff/pending`` under
``plan:`` keys. Driver arcs left out of the committed models, and the cells and corners where the
alpha-power law misses, stand there under ``drivers:`` keys.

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
     - The bench ``xtalk`` scores both of its rows over ``tests/cases/xtalk/cases.list``, every
       cell of the library at every corner. ``test_a_case_missing_from_the_run_fails`` and
       ``test_a_case_whose_run_failed_fails`` in ``tests/test_xtalk_bench.py`` plant each. The
       other accuracy parts carry the rule in their rows of ``signoff/pending`` until they land.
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
     - The row ``xtalk_delay`` holds MRTD's in-phase and out-phase delays with the fitted
       drivers to the kit cells on the ngspice ladder, on every case of
       ``tests/cases/xtalk/cases.list`` at every corner. Writing them to the SDF waits for the
       export (``plan:export/sdf-coupled``).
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
     - ``test_shares_of_both_cases_pass_in_either_order`` and
       ``test_a_case_past_two_ps_sets_the_worst_in_either_order`` in ``tests/test_xtalk_bench.py``
       run those two cases, and 2.1 ps off 8.6 ps, through the bench's worst in both orders. The
       Ceff and load-pin benches (``plan:nets/ceff-driver-pin``, ``plan:nets/load-pin``) bring
       the same test. The Liberty report already ranks arcs by this share.
   * - 22
     - The CI budget counted the sample characterisation only. Transistor-level buses, solver
       runs and fault copies for every row at three corners add tens of core-minutes.
     - medium
     - Each bench adds its measured cost to the README's budget when it lands, each fault
       names the one row it must fail, and bus lengths are chosen to fit. Every listed case is
       judged in CI.
     - ``.ci/run`` prints each stage's time. The costs of the lines and xtalk benches are in
       the README, and ``reports/xtalk.md`` gives the xtalk bench's per corner.

Findings on the driver models and the solvers
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - The first landing drove the output stage of a multi-stage cell with a straight gate ramp
       measured once per input slew. MAJx2_ASAP7_75t_SL B to Y at 320 ps into 11.52 fF gave a
       slew of 53.46 ps against the cell's 43.21 ps, 4.74 of the bound. Recorded at each point's
       own load, the internal waveform lets the printed law pass every MAJx2 and BUFx4 point
       (0.81 and 0.73). Recorded at the middle load, BUFx4 goes from 1.47 to 2.61 of the bound at
       its smallest load, because the internal net follows the output through C_m.
     - medium
     - Each arc's model is the chain of stages from the input pin to the output, integrated as
       one system of node equations.
     - The lumped-load check of ``make drivers`` runs the first landing and the chain forms side
       by side on every arc. ``reports/drivers.md``, written at 684f380, gives 1527 of the 2268
       points within the bound for the first landing and 2107 for the written chain.
       ``test_buffer_matches_its_ngspice_deck`` in ``tests/test_driver_chain.py`` and
       ``test_table_chain_matches_its_behavioural_netlist`` in ``tests/test_driver_stages.py``
       hold the chain to its own behavioural ngspice deck.
   * - 29
     - The printed law turns on hard at threshold and gets the stage's DC transfer wrong, which
       sets the output edge at slow slews. INVx8_ASAP7_75t_SL at 320 ps into 5.76 fF has a
       transfer 23 % shallower than the cell's and a slew of 81.47 ps against 68.92 ps, 3.64 of
       the bound. The transfer of AOI22xp5_ASAP7_75t_R is too steep, 4 to 12 mV of gate span
       against 22 to 26 mV, and it misses by 4.86. A threshold lowered by the drain voltage
       fitted to zero on all 48 devices.
     - medium
     - The smooth form replaces the overdrive by n phi_t ln(1 + exp((Vg - Vt) / (n phi_t))),
       fitted per device, and the printed form is fitted beside it. In the review's study this
       brought INVx8_ASAP7_75t_SL to 2.38 and AOI22xp5_ASAP7_75t_R to 2.28 of the bound. Row 36
       later took both forms out of the written models, and both are still reported.
     - ``test_smooth_meets_printed_well_above_threshold``,
       ``test_smooth_conducts_below_threshold`` and
       ``test_subthreshold_current_falls_by_e_to_the_alpha_per_n_phi_t`` in
       ``tests/test_driver_laws.py`` test the smooth form, and
       ``test_smooth_fit_recovers_parameters_on_the_rails`` in ``tests/test_driver_fit.py`` fits
       it to a synthetic sweep. ``reports/drivers.md`` gives both forms' lumped-load shares per
       arc.
   * - 30
     - An internal node of a chain must carry the next stage's input capacitance once. On
       BUFx4_ASAP7_75t_L at tt the output stage's input is 1.07 fF, 0.54 fF of it the tie C_m to
       the output and 0.54 fF to the rails, against 0.075 fF of drain. Without the rail part the
       rise at 320 ps into 2.88 fF is 28.06 ps against 38.58 ps (5.26 of the bound), and with
       C_m counted twice it is 47.36 ps (4.39). Either way 14 of 18 points miss. On
       XOR2xp5_ASAP7_75t_L with B = 0 the model is 16 to 23 % fast if the output device gated by
       A is held at its initial level.
     - medium
     - Each net's own capacitance is measured in the cell with its neighbours held, so an
       internal net keeps the next stage's gate-to-rail part, and each tie to a neighbour stands
       as an entry of its own. A device gated by another net that toggles under the arc is held
       at that net's final level, which the review's runs put within 2 % and 3 % of the cell.
     - ``test_buffer_internal_net_takes_the_output_stage_input_capacitance`` in
       ``tests/test_driver_stages.py`` holds net 4 of BUFx4_ASAP7_75t_L to the AC run within
       10 %, which either error exceeds, and
       ``test_xor_a_to_y_takes_one_stage_with_b_high_and_two_with_b_low`` requires A to be held
       in the output stage with B low. ``reports/drivers.md`` gives the BUFx4_ASAP7_75t_L chain
       0.52 of the bound at tt, its worst at 320 ps into 2.88 fF, with all 18 points within. No
       test compares the held level with the initial one.
   * - 31
     - A left-out arc could not be told from one whose trace or fit had failed, and either took
       its cases out of other rows without a word. With INVx8_ASAP7_75t_SL left out at tt, every
       out-phase INVx8 bus case, its SDF maximum and its timed path would leave their rows, and
       a crash of the tracer would do the same.
     - high
     - ``drivers/<corner>.json`` lists every arc of every cell as written or left out, a
       left-out arc with its miss. The reader raises on a left-out arc, naming its miss, and on
       an arc that the file does not list. Each left-out arc stands in ``signoff/pending`` with
       its figures, and a case that needs it is left out with it and named there.
     - ``test_left_out_arc_raises_with_its_miss`` and ``test_unlisted_arc_raises`` in
       ``tests/test_driver_stages.py`` cover the reader.
       ``test_pending_rows_name_each_left_out_arc_and_the_law`` and
       ``test_committed_pending_rows_follow_the_committed_models`` in
       ``tests/test_driver_committed.py`` hold the ``drivers:`` rows to the model files. The bus
       cases take written arcs only, and ``test_a_left_out_arc_leaves_the_case_out_with_its_miss``
       in ``tests/test_xtalk_drivers.py`` requires the bench's reader to raise with the miss,
       which fails the case. The Ceff part (``plan:nets/ceff-driver-pin``) brings the rule there.
   * - 32
     - A gate over the points that chose the written arcs cannot fail, and a bench per cell
       cannot see a sample left empty. Reverting to the printed law drops INVx8_ASAP7_75t_SL at
       every corner while XOR2xp5_ASAP7_75t_L keeps each corner non-empty, and CI stays green.
     - high
     - The gate is a second set of eight points per written arc, at the geometric means between
       the grid's first, middle and last slew and load, on both edges. A second row per sample
       cell holds at 0 the count of arcs neither written nor named in ``signoff/pending``. A
       sample cell with no written arc prints no gate figure, so its row fails.
     - The rows ``invx8_driver_gate``, ``invx8_unlisted_arcs``, ``xor2xp5_driver_gate`` and
       ``xor2xp5_unlisted_arcs`` of ``signoff/ubiety.toml`` hold both figures for each sample
       cell. ``tests/test_driver_gate.py`` tests the gate points
       (``test_gate_points_lie_between_the_choice_points``), an arc at 0.99 and at 1.01 of the
       bound (``test_arc_with_every_point_at_099_is_written``,
       ``test_arc_with_one_point_at_101_is_left_out``), the worst of two arcs in both orders
       (``test_gate_worst_is_the_larger_of_two_arcs``) and the unlisted count
       (``test_unlisted_counts_arcs_neither_written_nor_named``).
       ``test_cell_with_no_written_arc_prints_no_worst_share`` in ``tests/test_gate_bench.py``
       requires the bench to fail.
   * - 33
     - Fitting all six cells in CI for the crosstalk and Ceff benches costs the measured 60
       core-minutes with the printed law on one stage, which brings CI to 65 - 6 + 60 = 119 of its
       120 core-minutes before any bus runs.
     - low
     - The written models are committed like the Liberty. CI refits the sample cells and
       compares them with the committed sample, and pytest spreads over every core.
     - ``test_refit_just_past_the_tolerance_fails_and_just_inside_passes``,
       ``test_rebuilt_sample_equal_to_the_committed_one_passes`` and
       ``test_committed_sample_is_the_sample_of_the_committed_models`` in
       ``tests/test_driver_committed.py`` cover the comparison. ``.ci/run`` prints each stage's
       time, and the README's CI budget gives the driver sample and pytest stages.
   * - 34
     - The victim's peak time was taken at the extremal sample, so it carried the run's time
       step. On the paper case FDTD's 1.18 ps step puts it 0.16 ps late, and the ladder's 0.67 ps
       print step gives 171.90 ps for 171.76 ps.
     - medium
     - The peak is taken at the vertex of the parabola through the extremal sample and its two
       neighbours, and a peak on the first or last sample of the window fails.
     - ``test_victim_peak_is_the_vertex_between_samples`` in ``tests/test_lines.py`` samples a
       parabola whose vertex lies between samples, with the larger neighbour on either side and
       a peak of either sign. ``test_vertex_of_unequally_spaced_samples``,
       ``test_vertex_without_a_middle_extremum_fails`` and
       ``test_victim_peak_at_the_window_edge_fails`` cover uneven spacing and the refusals.
   * - 35
     - MRTD as printed converges only at first order on these lines. The paper case's
       out-phase delay is off by -3.54, -1.75 and -0.87 ps at 13, 26 and 52 cells. Its end rows
       lose 0.064 dz C of charge at DC, and the unscaled first current row of Equation 26 reads
       a straight gradient 9.5 % high. FDTD at 13 cells is within 0.05 mV and 0.04 ps of a
       640-segment ladder.
     - low
     - None to the scheme, since the specification asks for MRTD as printed. The lines report
       puts both solvers side by side with their cells, steps and run times.
     - ``reports/lines.md`` from the ``lines`` bench at 684f380 gives the 26-cell MRTD figure
       above on the paper case, and FDTD at 13 cells in 0.29 s of run time against MRTD's
       1.24 s. ``test_every_update_row_differentiates_a_straight_profile`` in
       ``tests/test_lines.py`` holds the first current row at the printed weights. No test or
       report gives MRTD's order of convergence.
   * - 36
     - No form of the alpha-power law meets the bound near the switching point, where the net
       current must be right to about 1 % of the on-current. On INVx8_ASAP7_75t_SL at 320 ps the
       smooth law fitted on the I-V sweep and the DC transfer together, with a weight fixed
       beforehand, gives 1.68, 0.97 and 1.97 of the bound at tt, ss and ff, and 1.13, 1.11 and
       1.30 on a denser sweep. Its error on held-back points is 4 to 8 %. The stage's own DC
       currents with the same C_m and C_d give 0.41, 0.33 and 0.51, every point within.
     - medium
     - The written model takes each stage's current from its own DC sweep as an interpolating
       table, the current-source form. The law is fitted to the same sweep and reported beside
       the table in every comparison, as the paper's driver.
     - ``reports/drivers.md`` from ``make drivers`` at 684f380 gives the INVx8_ASAP7_75t_SL
       chain 0.30, 0.21 and 0.39 of the bound at tt, ss and ff, with both laws' shares beside
       it. The rows ``invx8_driver_gate`` and ``xor2xp5_driver_gate`` of
       ``signoff/ubiety.toml`` hold the sample's gate points at 1, and
       ``test_every_committed_written_arc_holds_its_gate_and_review_points`` in
       ``tests/test_driver_committed.py`` holds every committed arc to its gate.

Cases from the reading of the current-source form
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - A table swept from rail to rail has no current past a rail. In an INVx8_ASAP7_75t_SL bus
       at tt, with the victim held high and the aggressor rising, the cell's near end reaches
       733 mV and falls back, while with the table clamped at its edge the victim goes to
       1.00 V and stays there. At Vg = 0 and Vout = 0.73 V the cell sinks 91 uA and the clamped
       table about none. A cubic grid interpolator raises instead.
     - high
     - The output, and an internal gate, are swept from about 0.3 V below ground to 0.3 V above
       VDD, and an evaluation outside the swept box raises with its excursion.
     - ``test_outside_the_table_is_refused``, ``test_edges_are_inside_and_a_microvolt_past_is_not``
       and ``test_the_example_excursion`` in ``tests/test_driver_table.py``, and
       ``test_current_outside_its_box_stops_the_run_with_node_and_time`` in
       ``tests/test_driver_chain.py``, cover the refusal.
       ``test_table_model_follows_the_cell_past_each_rail_and_back`` in
       ``tests/test_driver_stages.py`` runs INVx8_ASAP7_75t_SL into a lumped load past the
       rail it starts from, against the cell. The bench ``xtalk`` holds the victim in both
       functional scenarios, aggressor rising and falling, on every bus case against the kit
       cells, and ``reports/xtalk.md`` gives the peaks.
   * - 38
     - The alpha-power law that the specification names was held to nothing. With the law at
       1.97 of the bound on INVx8_ASAP7_75t_SL at ff, every row stayed green and the miss stood
       on no list, and a planted bug that doubles K_s would change reported figures only.
     - medium
     - The law takes the same lumped-load check as the table, and each cell and corner where it
       misses stands in ``signoff/pending``. The README states the substitution as a deviation.
       Both forms of the law are run once against a behavioural ngspice netlist on both edges.
     - The law's columns in ``reports/drivers.md`` at 684f380 give its check.
       ``test_pending_rows_name_each_left_out_arc_and_the_law``,
       ``test_law_within_the_bound_gets_no_row`` and
       ``test_committed_pending_rows_follow_the_committed_models`` in
       ``tests/test_driver_committed.py`` hold the ``drivers:law/`` rows of ``signoff/pending`` to
       the model files.
       ``test_law_matches_its_own_behavioural_netlist`` in ``tests/test_driver_stages.py`` runs
       both forms on both edges and requires a doubled K_s to miss.
   * - 39
     - Running the law and the table everywhere doubles the line benches and their fault
       copies. With 65 of 90 core-minutes already spent, every solver case and fault copy run
       twice adds about 42 core-minutes, and a spline call per step adds 13 to 61 us to an MRTD
       step of 25 us.
     - low
     - CI runs the current-source form only, and so will the fault copies once the solvers take
       the driver models. ``make run`` runs the law and commits its figures. The table is
       evaluated from bicubic coefficients computed once. The line solvers are to evaluate both
       drivers in one call and add its cost per step to the budget.
     - The drivers stage of ``make test`` runs ``ubiety-pi drivers --forms table``, and
       ``test_drivers_refuse_forms_without_the_written_one`` in ``tests/test_cli.py`` refuses a
       list of forms without the table. The README's CI budget gives that stage's time.
       ``test_single_points_take_the_same_polynomials_as_arrays`` in
       ``tests/test_driver_table.py`` covers the single-point path that an integrator calls at
       every step. The near end of the solvers reads every stage of both drivers, in every
       scenario and every case on the bus, from one bank of tables in one call a Newton step
       (``ubiety_pi/lines/drivers.py``). CI runs the tables only, and ``make xtalk`` runs MRTD
       with both laws beside them. The README gives the bench's cost.
   * - 40
     - Stage tables committed at the sweep's resolution are bulk results. At 71 by 141 points
       each of the 57 tables of a corner is about 190 kB as JSON, 11 MB a corner.
     - low
     - The committed table is the coarsest grid within 0.1 % of the on-current on the held-back
       lines, and the fine sweep stays in ``build/`` as its check. A grid of 19 by 23 points gave
       0.019 % in the review, about 8 kB a table.
     - ``test_coarsest_is_the_smallest_grid_within_the_limit``,
       ``test_limit_at_the_error_found_asks_for_more_points`` and
       ``test_limit_no_grid_meets_is_refused`` in ``tests/test_driver_table.py`` test the choice
       of grid. ``reports/drivers.md`` prints each cell's grid sizes and worst held-back error at
       every corner, and the committed ``drivers/<corner>.json`` files hold 257 to 351 kB each.
   * - 41
     - Points held back at random leave no grid for a tensor spline. A smoothing spline on 4,762
       of 6,319 points missed the rest by 5.1 % of the on-current with no warning, and a grid
       spline with one NaN returns NaN everywhere.
     - high
     - Whole grid lines are held back, every fourth on each axis, an interpolating spline with
       no smoothing is built on the rest, and a table with a non-finite entry is refused.
     - ``test_cubic_is_reproduced_off_the_grid``, in the first, an inner and the last interval
       of each axis, ``test_grid_points_give_the_samples``,
       ``test_smooth_function_between_grid_lines``, ``test_ladder_and_spread`` and
       ``test_non_finite_sample_is_refused`` in ``tests/test_driver_table.py`` cover the spline
       and the refusal.

Points between the gate's
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 53
     - XOR2xp5_ASAP7_75t_L B to Y, A high, at ss passed its 26 points and missed slew by 1.06
       at 68 ps into 0.576 fF.
     - high
     - Review points join the choice points of their cell and corner's written arcs.
     - ``test_every_committed_written_arc_holds_its_gate_and_review_points``
