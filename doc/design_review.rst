Design review
=============

This page is onpole's own table of the faults that reviews found in the plan, and of
what onpole does about each one. The rows give, in the project's own words, the findings
of the plan's design review (Design review of the onpole architecture) and of a second
review of the plan. The design itself is described in onpole architecture.

Read a row from left to right. The failing case says what would go wrong without the fix.
The severity is the one that the review gave. The fix column names the code in onpole
that holds the fix. For a part that is not built yet, it names the part's row in
signoff/pending and gives the rule that the part will follow. The last column names the
pytest test or the run that covers the row. A test marked "to be added" does not exist
yet. Where a later row changes an earlier fix, the later row stands, and the
earlier row points to it.

Today onpole holds kit access, the ngspice runner, the cell reader, CSM characterisation,
playback of the model into lumped loads and the Liberty writer. The wire model, the stage
calculation, SDF, the comparison with OpenSTA, the accuracy gates, the deliberate faults,
XSPICE playback and two-stage cells are not built yet. You run the tests with
``.venv/bin/pytest`` and the sign-off with ``signoff run signoff/onpole.toml``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 36 24

   * - No.
     - Failing case
     - Severity
     - Fix in onpole, or the reason for none
     - Test or run that covers it
   * - 1
     - A net with fewer than two poles breaks the Padé step. On a single resistor
       ``y2 y4 - y3^2`` is exactly zero, so ``a2`` is roundoff and gives a positive pole or
       a division by zero, and a lone capacitor gives 0/0.
     - severe
     - Not built yet. Listed in signoff/pending as ``project:wire:order_from_hankel``.
       The order is chosen first from the two Hankel determinants, each divided by its
       larger term. Order zero is a capacitor, order one the exact pi load with a one-pole
       transfer, and only order two uses the S2P form. Case 27 changes the test for order
       zero.
     - Order tests on one-resistor nets and a lone capacitor, to be added with the wire
       model.
   * - 2
     - Two of the three deliberate faults end in a crash, which signoff does not count as
       a catch. The pole fit shifted to m0 to m3 gives a positive pole on every net, and
       the transposed nand3_2 current table never reaches the 20 % and 80 % thresholds.
     - severe
     - A playback point whose output does not reach its thresholds within the step count,
       leaves the table grid or is rejected at the smallest step is a failed item with its
       last output voltage and a reason, never an exception (``play_batch`` in
       onpole/csm/playback.py). ``onpole liberty`` leaves a cell with failed points out of
       the file. The pole fit and the [[fault]] entries are not built yet. Listed as
       ``project:fault:poles_from_m0_to_m3``, ``project:fault:current_table_transposed`` and ``project:fault:residue_from_driving_point``. Each fault will name the check that fails on a
       value (onpole architecture, section Deliberate faults).
     - tests/test_playback.py::test_step_limit_fails_the_point and
       test_output_that_settles_short_fails (a playback that stalls short of its
       thresholds is a failed item with its last voltage). The faults run in
       ``signoff run`` once their entries exist.
   * - 3
     - The paper's closed-form noise misses on ordinary coupled lines, because the
       aggressor's admittance leaves out the victim line's own mode. On two 1 mm met1
       lines with 40 % coupling and a 150 ohm holder the peak is 10 to 24 % high.
     - severe
     - Not built yet. Listed as ``project:noise:prima_two_port``. The gated noise figure
       comes from a two-port PRIMA reduction with three block moments. The closed form
       stays as the paper's column (onpole architecture, section S2P wire model).
     - Coupled cases in the noise gate, to be added with the part.
   * - 4
     - A linear victim holder misses the noise bound. An a21oi_1 held low has a chord
       conductance of 0.73 of its slope at 0.4 V, and its peak comes out 10.7 to 12.4 %
       above the linear prediction.
     - severe
     - The current tables already reach 0.5 V beyond each rail (``voltage_axis`` in
       onpole/csm/characterise.py). A playback state that leaves the grid is a failed
       item with its value. Integrating the victim driver's CSM current with its input
       held is not built yet. Listed as ``project:noise:held_victim_csm``.
     - tests/test_model.py::test_point_past_edge_raises and
       test_one_point_past_edge_in_array_raises (a table refuses a point off its grid).
       tests/test_playback.py::test_state_leaving_the_grid_fails (a playback state that
       leaves the grid is a failed item with its last voltage).
   * - 5
     - A small-signal input capacitance leaves out the Miller charge. On clkbuf_4 the
       charge over swing gives 1.71 fF against 0.94 fF to ground, and nand3_2 receiver
       loads came out 1.2 to 3.7 fF low, 2 to 6 % of the stage delay.
     - serious
     - Pin capacitance is the charge over swing at the pin for each edge, in a transient
       with the output switching into 5 fF (``pin_charge`` in
       onpole/csm/characterise.py). The largest value over the side states is written as
       the pin's rise or fall capacitance. Receiver loads in the stage calculation are not
       built yet. Listed as ``project:stage:receiver_charge_over_swing``.
     - tests/test_characterise.py::test_pin_capacitance_matches_the_ac_charge compares
       the charge over swing of inv_1 pin A, rising edge, with the AC tables C11 and C12
       integrated along the DC transfer curve, within 3 %. In the test run these gave
       2.056 fF and 2.050 fF. This covers the measurement. signoff's arcs check compares
       the pin capacitance by charge over swing in ``signoff run``.
   * - 6
     - Yosys cannot map a design onto the six named cells, because ABC finds no inverter
       and no two-input NAND.
     - serious
     - inv_1, nand3_2 and a21oi_1 are characterised and written. nand2_1 and the mapping
       of a small design are not built yet. Listed as
       ``project:cell:sky130_fd_sc_hd__nand2_1`` and ``project:liberty:mapping_cells``. A
       cell that mapping needs and that misses is left out and listed as a miss.
     - The three cells pass the liberty check of ``signoff run``, where Yosys reads the
       file, and its logic and arcs checks (figures in row 19). A Yosys mapping test is to
       be added.
   * - 7
     - A glitch input crosses 50 % three times. A first-crossing delay jumps from 43.5 ps
       to 115.8 ps when a one-pole stand-in changes by 4 %.
     - severe
     - Not built yet. Row 20 and case 24 replace the rule of this row. Listed as
       ``project:stage:delay_from_causing_crossing``.
     - As case 24.
   * - 8
     - If a net class can be dropped from the claim list, the stage gate passes while
       OpenSTA times the dropped arcs with its own calculator, which is -27 to +37 % off
       on such nets. Timed paths then mix calculators silently.
     - serious
     - Not built yet. Listed as ``project:gates:untimed_paths``. No net class is dropped.
       A path through a listed miss is printed as untimed with its name, and a gated path
       on which OpenSTA reports an unannotated arc fails. Case 23 sets how a wire miss is
       charged.
     - Path gate with report_annotated_delay, to be added with the part.
   * - 9
     - 3D current tables on a fine grid cost hours. One 181-point slice of the xnor2_1
       output stage takes 13 s, so six 181^3 tables take about 120 min on 2 cores.
     - severe
     - 2D current tables use 61 x 61 points (``dc_current``), and tables with modelled
       internal nodes 41^3 points (``dc_current_node`` and ``dc_local``), all in
       onpole/csm/characterise.py. Row 21 sets which nodes are modelled.
     - tests/test_model.py::test_smooth_function_within_limits (a 61 x 61 table off the
       grid and in the last interval), test_cubic_value_and_slope and
       test_tricubic_value_and_slopes (the 3D table off the grid and in the last
       interval). tests/test_node_tables.py::test_node_table_matches_a_finer_slice
       compares the 41^3 node current table of nand3_2 pin C (node a_277_47#) with a
       181 x 181 ngspice slice halfway between two node-axis points, against a bound of
       0.05 % of the slice's largest current. In the run that wrote the test the worst
       differences were 0.008 % for I_out and 0.002 % for I_node.
   * - 10
     - Capacitance tables on the current grid cost hours and memory. An AC point costs
       about 5 ms, and 400 kept plots held 300 MB, which at 181^2 points would be 22 GB a
       worker.
     - severe
     - Row 15 sets the grid, which is 29 points a voltage axis in 2D and 21 in 3D
       (``CAPACITANCE_POINTS`` and ``NODE_CAPACITANCE_POINTS``). Each AC plot is destroyed
       right after it is written to the raw file, to keep a worker's ngspice memory flat
       (``capacitance``, ``capacitance_node`` and ``capacitance_local`` in
       onpole/csm/characterise.py).
     - tests/test_ngspice.py::test_appended_plots (plots appended to one raw file are
       read back in order). Tests to be added for a worker's memory over a capacitance
       sweep and for the 3D grid against a 29-point slice.
   * - 11
     - The kit's 7-point slew axis leaves 9.2 % between its points, and a scalar BDF
       integration took 0.2 s, so a 12 x 12 playback of 40 transitions would take 10 to
       86 min on 2 cores.
     - serious
     - Liberty tables use 12 x 12 geometric grids from 10 ps and 0.5 fF up to a range set
       for each cell (``grid`` in onpole/liberty.py). Playback integrates every point of a
       cell's tables at once, with an implicit trapezoidal step vectorised over points
       (``play_batch`` in onpole/csm/playback.py). ``onpole liberty`` prints the number of waveforms and the time.
     - tests/test_liberty.py::test_grid_covers_kit_range and test_grid_is_geometric check
       the grid. tests/test_playback.py::test_linear_cell_matches_closed_form,
       test_miller_cell_matches_closed_form and test_derated_slew_matches_closed_form
       compare the playback delay with a closed-form hand calculation.
       tools/benchmark_playback.py prints the cost a waveform. In its run on this machine
       on one core, with ``VOLTAGE_STEP`` 10 mV and ``RAMP_STEPS`` 150 in
       onpole/csm/playback.py, the median of three runs was 4.0 ms a waveform for inv_1,
       10.7 ms for nand3_2 and 9.3 ms for a21oi_1, under the bound of 20 ms. The costliest
       arc, nand3_2 C with two modelled nodes, took about 20 ms a waveform on its own,
       table set-up included. A run with about 7 times finer steps changed delays and
       transitions by at most 32 fs. signoff's arcs check judges each table at a grid
       point and between points.
   * - 12
     - The three deliberate faults replay the truth runs on the clean and the faulted
       copy (3 x 2 x 10 min), and one truth point per claim needs about 300 runs, not 150.
     - serious
     - Not built yet. Listed as ``project:truth:stored_results``. Truth results are
       written to build/truth, and the gate commands read them and recompute only onpole's
       side. The validation set is about 300 stages.
     - ``signoff run`` with the [[fault]] entries, once they exist.
   * - 13
     - The stage error budget of 2 + 1.5 + 1.5 % equals the 5 % bound and leaves nothing
       for the integrator and the truth's own measurement.
     - serious
     - Not built yet. Listed as ``project:stage:error_budget``. The budget is 1.5 % for
       the driver, 1.5 % for the load, 1 % for the receiver and 1 % for integration and
       measurement, with a truth step of at most 1 ps.
     - Stage gate, to be added with the part.
   * - 14
     - The paper's residue matching, with m0* and m1* and no direct term, fails away from
       the far end. A load with a true delay of 0.04 ps got 26 to 32 ps, and met1 branches
       came out 13 to 22 % fast.
     - severe
     - Not built yet. Listed as ``project:wire:two_two_pade``. Waveforms use the [2/2]
       partial Padé at each load, with a direct term and two residues that match m0*, m1*
       and m2*. The paper's [1/2] form, its table and its noise formula stay as the
       paper's metric.
     - Wire study against ngspice on the linear net, to be added with the part.
   * - 15
     - The fix of row 10 was too coarse, and the plan's capacitance model was wrong. On
       nand3_2 constant capacitances missed by 5.7 ps, a Miller term from C12 by 24.6 ps,
       and an 11-point grid passed only by the 2 ps floor.
     - severe
     - Capacitance tables use 29 points a voltage axis, and 21 points an axis where a node
       is modelled. In a development comparison on the table grid, 11 points left the
       nand3_2 B arc 3.9 ps off in transition at 1.5 ns into 0.5 fF, and 21 points brought
       it to 0.7 ps. ``C21 = dQ_out/dV_in`` comes from
       the output current with the input port driven (``capacitance`` in
       onpole/csm/characterise.py), and playback uses it as the Miller term
       (``Batch.rate`` in onpole/csm/playback.py). Two-stage cells are not built yet, and
       characterisation stops on a cell with more than one stage. Listed as
       ``project:driver:two_stage_cells``.
     - The grid and the C21 term rest on the planning measurement in onpole architecture,
       section Current-source model. signoff's arcs check judges the written cells against
       ngspice. tests/test_cells.py::test_buf_8_has_two_stages finds the two stages of
       buf_8. tests/test_playback.py::test_miller_cell_matches_closed_form plays a cell
       whose C21 and C12 differ against a closed form with C21 as the Miller term, and
       tests/test_characterise.py::test_miller_term_is_dq_out_by_dv_in finds C21 unlike
       C12 on inv_1.
   * - 16
     - The two-branch load of a short net can hold a femtosecond branch. On 30 um of met1
       a 2.5 fs branch made one buf_8 stage take 44,766 solver evaluations and 9.5 s.
     - serious
     - Not built yet. Listed as ``project:wire:fast_branch_merge``. A branch faster than
       a stated fraction of the integration step is merged into the driver node's
       capacitance, which leaves the exact pi load.
     - Short-net stage tests, to be added with the part.
   * - 17
     - Scalar integration makes the calculator barely faster than the simulator it
       replaces, at 0.25 to 0.6 s a stage in SciPy against 1.2 to 2.8 s for ngspice.
     - serious
     - Liberty playback already steps all points of a cell together in NumPy, with an
       implicit trapezoidal step and analytic table derivatives (``play_batch``). The stage
       integrator is not built yet. Listed as ``project:stage:batched_integration``. It
       will step stages in NumPy batches with a fixed implicit step.
     - Benchmark of the cost per stage, to be added with the part.
   * - 18
     - The [2/2] transfer fails on stars with very different branches. On a star of 1 mm
       met1, 60 um li1 and 200 um li1 with a 20 ps ramp, the 200 um load is 15.7 % late
       and crosses 20 % three times, and the met1 load dips to -0.59 V.
     - severe
     - Not built yet. Listed as ``project:wire:m3_check_per_load``. A net keeps the S2P
       load only if the m3* that the [2/2] model predicts at every load is within 1 % of
       the path-traced m3*, measured as case 22 sets. Otherwise PRIMA reduces the net with
       six states. A wrong-sign pole stays a failed item.
     - Wire tests with the star of case 22, to be added with the part.
   * - 19
     - The claim rule charged a wire-model miss to the driver. One tree miss would take
       buf_8 and clkbuf_4 out of a Liberty that signoff passes and fail CI for good.
     - severe
     - Liberty membership depends on each cell's own tables only. ``onpole liberty``
       compares every entry of every played table with ngspice on the same 12 x 12 grid
       (onpole/csm/verify.py), against the specification's arcs bound read from
       signoff/onpole.limits.toml. It leaves out a cell with any entry over the bound or
       any failed point, and fails when such a cell is not listed in signoff/pending as
       ``onpole:liberty:CELL/CORNER/present`` or when a listed cell passes
       (onpole/cli.py). signoff's arcs check then judges the written cells, so a cell stays
       in the Liberty only when the full-grid comparison and signoff both pass. Charging
       a miss to the smallest part and comparing the misses with the pending list in CI
       are not built yet.
       Listed as ``project:gates:miss_list_in_ci``. Case 23 sets how a wire miss is
       charged.
     - tests/test_liberty.py::test_left_out_reads_pending_rows,
       test_left_out_without_pending_file_raises and
       test_membership_follows_the_check_and_the_list read the pending list and decide
       membership. tests/test_verify.py checks the full-grid comparison just either side
       of the bound, the worst entry in any order, failed points and reference runs, and
       garbled limits. ``signoff run`` fails on a pending row under
       which nothing fails. In signoff's run on the written Liberty of inv_1, nand3_2 and
       a21oi_1, 89 of 89 arcs items and 3 of 3 logic items passed, the liberty check
       passed for the three cells, and the reference check gave a median error against
       the kit's tables of 9.73 % (bound 25 %). The worst arcs items were 3.39 ps for
       inv_1 (0.17 of the bound, a slew between points), 2.90 ps for nand3_2 (0.35) and
       0.56 ps for a21oi_1 (0.27). The committed sample lib/tt_025C_1v80/ holds the same
       three cells, and signoff's rebuilt check compares it with the build.
   * - 20
     - The last-crossing rule jumps on a glitch after the edge. A bump that reaches
       0.92 V in the truth and 0.88 V in the model moves the last crossing by about
       300 ps.
     - serious
     - Not built yet. Case 24 replaces this rule. Listed as
       ``project:stage:delay_from_causing_crossing``.
     - As case 24.
   * - 21
     - Modelling an internal node because a validation case missed tunes the model on
       the validation set, and two modelled nand3_2 stack nodes would make 4D tables of
       about 19 min an arc.
     - serious
     - The nodes to model are chosen from the netlist by a fixed rule. Every internal node
       is modelled that the side inputs do not tie to a rail and that the output or a
       switching transistor reaches through transistors held on (``modelled_nodes`` in
       onpole/cells.py). An arc with one such node keeps the 41^3 current and 21^3
       capacitance tables over (V_in, V_node, V_out) (``NodeBatch`` in
       onpole/csm/playback.py). An arc with two or more has node-local tables
       (``LocalBatch``). Each state, a node or the output, has its current on a 41^3 grid
       and its capacitances on a 21^3 grid over the three modelled voltages on its own
       transistors, with the other nodes held (``local_variables`` in onpole/cells.py,
       ``dc_local`` and ``capacitance_local`` in onpole/csm/characterise.py). This loses
       nothing against one table over every modelled voltage, because a node's current
       and charge depend only on its own transistors' terminals. The two nand3_2 nodes
       therefore need no 4D table. A node whose current depends on more than three
       modelled voltages is refused with NetlistError. The budget of an arc with one node
       is one 41^3 DC set (41 nested DC sweeps) and one 21^3 AC set with three drives
       (27,783 AC points). An arc with n nodes takes n + 1 such DC sets and n + 1 such AC
       sets. In development comparisons on the table grid, the earlier single-node and
       quasi-static models missed. With one node, nand3_2 arc C left the table grid at a
       10 ps input into the smallest loads and missed by 4.4 ps at 1.5 ns into 0.5 fF.
       With one node for each edge, a21oi_1 arc A2 missed by up to 7.5 ps, and played
       quasi-static, a21oi_1 B1 with A1=1 A2=0 missed by 12.2 ps. The validation set, with
       a fresh seed range after each model change, is not built yet. Listed as
       ``project:gates:fresh_validation_seeds``.
     - The ``onpole liberty`` run on this machine before the CI run modelled a_277_47# and
       a_27_47# for nand3_2 arc C, a_113_297# and a_199_47# for a21oi_1 arc A2, and
       a_199_47# for a21oi_1 B1 with A1=1 A2=0. Its comparison of every table entry with
       ngspice on the 12 x 12 grid found no entry over the bound. The worst entry was 0.14
       of the bound for inv_1, 0.31 for nand3_2 and 0.74 for a21oi_1 (B1 with A1=0 A2=1,
       rise transition at 39.22 ps into 0.5 fF, 33.69 ps against 32.22 ps).
       tests/test_cells.py::test_modelled_nodes_of_kit_cells,
       test_modelled_nodes_cover_every_a21oi_b1_arc, test_one_free_node_is_modelled,
       test_local_variables_of_kit_cells, test_local_variables_refuse_four_voltages and
       test_two_free_branch_nodes_give_four_voltages check the rule.
       tests/test_characterise.py::test_node_local_table_follows_its_axes checks a
       node-local table against ngspice operating points.
       tests/test_model.py::test_local_arc_round_trips,
       test_local_arc_with_garbled_variables_fails and
       test_local_arc_with_wrong_table_shape_fails check the model file.
       tests/test_playback.py::test_node_arcs_match_closed_form plays one-node and
       two-node arcs against the closed form of the linear cell, and
       test_local_arc_without_rest_point_fails checks a missing rest point.

Second review of the plan
-------------------------

A second review of the plan raised six further cases, numbered on from the table above.
Each is resolved as fixed, already handled, not built yet, still open (and listed), or
wrong. The figures of cases 22 and 27 come from a short NumPy check outside the product
code, which solved each RC net exactly by its modes. The S2P part will carry both nets as
test cases.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 48

   * - No.
     - Failing case
     - Resolution
     - Rule and test
   * - 22
     - The m3* check divides each load's m3* difference by the largest m3* magnitude on
       the net. On a star of 4 kohm with 100 fF, 1.2 kohm with 50 fF and 200 ohm with
       50 fF it keeps S2P, although the 60 ps load's predicted m3* is 3.7 times the true
       one and its 20 to 80 % step slew comes out 45 ps against 83 ps. With a 50 ps ramp
       that load dips to -0.125 V (a dip of -0.22 V needs a 28 ps ramp). The step delay
       is 3 % off at the 60 ps load and 100 % off at the 10 ps load.
     - not built yet
     - The S2P part will divide by each load's own m3* magnitude with an absolute floor,
       and send the net to PRIMA if any load fails. With that divisor the check sends this
       star to PRIMA for every floor tried. The star goes in as a test case. Listed as
       ``project:wire:m3_check_per_load``.
   * - 23
     - Wire misses excluded by validation net name protect no user net.
     - not built yet
     - A wire miss will be charged to a net class defined by properties that the SDF
       writer computes from any SPEF net. Every net of that class is left out of the SDF
       until all its validation cases pass. Listed as
       ``project:gates:wire_miss_by_net_class``.
   * - 24
     - A last-crossing delay pairs unrelated edges when the driver filters a glitch after
       the edge. An output crossing at 200 ps less an input crossing at 440 ps gives a
       delay of -240 ps instead of 100 ps.
     - not built yet
     - The stage delay will be measured from the input crossing that caused the main
       output edge, and always gated with its bound. Glitch bumps are judged separately.
       This replaces the rules of rows 7 and 20. Listed as
       ``project:stage:delay_from_causing_crossing``.
   * - 25
     - The stage, noise and path gates judge only one corner within the budget.
     - not built yet
     - The fixed validation cases will be spread over all three corners, and a corner's
       SDF stays pending until its gates run. Listed as ``project:gates:every_corner``.
   * - 26
     - The plan allows a wider accuracy bound, up to twice the specification, for a class
       of arcs with a measured reason.
     - fixed
     - onpole does not use it. The bound is the specification's, and a missed arc or cell
       is left out and listed with its measured error. signoff/onpole.toml sets no
       ``wider`` key under ``[models]``, which
       tests/test_signoff_config.py::test_no_bound_is_widened checks.
   * - 27
     - The order test cannot tell a series RC net with no driver-node capacitor (1 kohm
       with 50 fF at the load) from a lone capacitor. Both Hankel determinants are exactly
       zero, and the normalised ratio is 0 here and 0/0 for a lone capacitor, so the net
       reads as order zero and loses its 34.7 ps wire delay.
     - not built yet
     - Order zero only when y2 is zero. When y2 is nonzero and both determinants vanish,
       the net is order one, and its pi load has zero near capacitance. The check found
       that pi load exact for this net. The net goes into the order tests. Listed as
       ``project:wire:order_one_without_near_cap``.
