Design review
=============

This page is onpole's own table of the faults that the plan's design review found
(Design review of the onpole architecture), and of what onpole does about each one. The
design itself is described in onpole architecture.

The design review numbers its rows 1 to 33, and this table keeps the same numbers. Rows 1
to 13 come from three reviews of the plan, one for each kind of failure (ordinary
operation, limits and errors, and the budgets), and rows 14 to 17 from checks made while
the plan was fixed. Rows 18 to 21 come from a review of the changed plan. Rows 22 to 27
come from a review of the plan by reading, with no simulation, and the plan now holds
their fixes. Rows 28 to 33 come from a review of the plan after those fixes, with small
exact RC calculations and ngspice runs on the kit netlists.

The figures of rows 22 and 27 come from the NumPy check outside the product code that
``.venv/bin/python tools/review_cases.py`` runs. Every branch of both nets is a single RC
driven from the driving point, so the check writes the exact moments and waveforms in
closed form, and tests/test_review_cases.py checks the figures that the two rows quote.
It reproduces every figure of the design review's two rows except one. The design review
gives a dip of -0.22 V at the 60 ps load for a 50 ps ramp, while the check finds -0.125 V
and reaches -0.22 V only with a 28 ps ramp, so row 22 quotes the check. Row 32 quotes
the characterisation times of onpole architecture, section Budgets. The other figures are
the design review's own. The parts that will carry the review's nets as test cases are not
built yet.

Read a row from left to right. The failing case says what would go wrong without the fix.
The severity is the one that the design review gave. The fix column names the code in
onpole that holds the fix. For a part that is not built yet, it names the part's row in
signoff/pending and gives the rule that the part will follow. The last column names the
pytest test or the run that covers the row. A test marked "to be added" does not exist
yet. Where a later row changes an earlier fix, the later row stands, and the earlier row
points to it.

Today onpole holds kit access, the ngspice runner, the cell reader, CSM characterisation
of inv_1, nand2_1, nand3_2, a21oi_1 and the two-stage cells mux2i_1, xnor2_1, clkbuf_4
and buf_8 at tt_025C_1v80, playback of the model into lumped loads, the Liberty writer and a Yosys
mapping test, and CI runs ``signoff run`` on the
written Liberty. It also holds the wire model (S2P with its delay table and the paper's
closed-form noise, PRIMA, and the choice between them), the SPEF reader and writer, the
generated test nets and their classes, the ``onpole wire`` and ``onpole study wire``
commands, the wire gate, the three deliberate faults, and the stage calculation
with its transistor-level truth (``onpole stage``) and the stage error budget study
(``onpole study budget``). SDF, the comparison with OpenSTA,
the stage, noise and path gates, timed paths, XSPICE playback and the
other two corners are not built yet. You run the tests
with ``.venv/bin/pytest`` and the sign-off with ``signoff run signoff/onpole.toml``.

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
     - Fixed. ``driving_point`` in onpole/wire/s2p.py chooses the order first from the
       two Hankel determinants, each divided by its larger term, against
       ``ORDER_TOLERANCE`` (1e-9). Order zero is a capacitor, order one the exact pi load
       with a one-pole transfer, and only order two uses the S2P form. Row 27 changes the
       test for order zero.
     - tests/test_s2p.py::test_row_1_lone_capacitor_and_single_resistor, the order test
       just either side of its tolerance (``test_order_by_first_determinant``,
       ``test_order_by_second_determinant``), with 2001 one-resistor nets in the first
       of these. The nets of tests/cases/nets/degenerate.spef
       come out as order zero and order one in ``onpole wire``.
   * - 2
     - Two of the three deliberate faults end in a crash, which signoff does not count as
       a catch. The pole fit shifted to m0 to m3 gives a positive pole on every net, and
       the transposed nand3_2 current table never reaches the 20 % and 80 % thresholds.
     - severe
     - A playback point whose output does not reach its thresholds within the step count,
       leaves the table grid or is rejected at the smallest step is a failed item with its
       last output voltage and a reason, never an exception (``play_batch`` in
       onpole/csm/playback.py). ``onpole liberty`` leaves a cell with failed points out of
       the file, and fails when that cell is not listed in signoff/pending. An unstable
       pole fit is a failed result that carries a1, a2 and the pole values
       (``driving_point`` in onpole/wire/s2p.py). The [[fault]] entries
       poles_from_m0_to_m3 and residue_from_driving_point run tests/test_reference_nets.py,
       which fails on the pole and moment values. The [[fault]] entry
       current_table_transposed replays the stored models with ``onpole liberty``, which
       fails on the stalled points and their last voltages (inv_1 stalls at 468 of the
       1058 points of its first refinement pass and stops at 0.3730 V at 4.26 fF). Every
       affected cell has stalled points and is left out, so signoff's arcs check, which
       the architecture names as the catcher, never sees a wrong delay. That part is
       listed as ``project:fault:current_table_transposed``.
     - tests/test_playback.py::test_step_limit_fails_the_point and
       test_output_that_settles_short_fails (a playback that stalls short of its
       thresholds is a failed item with its last voltage), and
       tests/test_s2p.py::test_moments_shifted_to_y0_give_an_unstable_failure. signoff's
       faults check plants both wire faults in ``signoff run``.
   * - 3
     - The paper's closed-form noise misses on ordinary coupled lines, because the
       aggressor's admittance leaves out the victim line's own mode. On two 1 mm met1
       lines with 40 % coupling and a 150 ohm holder the peak is 10 to 24 % high.
     - severe
     - The product's noise figure comes from a two-port PRIMA reduction with three block
       moments (``reduce`` in onpole/wire/prima.py), and the closed form stays as the
       paper's column. The wire study on the validation nets (``onpole study wire``, run by
       ``make test``) found the closed form up to 105 % high against ngspice, and PRIMA
       within 0.19 %, on the coupled pairs at 20 and 200 ps with holders of 300 ohm and
       3 kohm. The victim driver's CSM holder is not built yet
       (``project:noise:held_victim_csm``).
     - tests/test_prima.py::test_two_port_block_moments and
       ``test_victim_peak_against_full_network``, and the wire gate in ``make study``.
   * - 4
     - A linear victim holder misses the noise bound. An a21oi_1 held low has a chord
       conductance of 0.73 of its slope at 0.4 V, and its peak comes out 10.7 to 12.4 %
       above the linear prediction.
     - severe
     - The current tables reach 0.6 V beyond each rail (``voltage_axis`` in
       onpole/csm/characterise.py), because xnor2_1's own output overshoots to 2.32 V. A playback state that leaves the grid is a failed
       item with its value. Integrating the victim driver's CSM current with its input
       held is not built yet. Listed as ``project:noise:held_victim_csm``. Row 30 widens
       the victim's holding-state tables to 1.0 V beyond each rail.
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
       the pin's rise or fall capacitance. The stage calculation loads each receiver with
       that capacitance for the arriving edge (``receiver_caps`` in onpole/stage.py).
     - tests/test_characterise.py::test_pin_capacitance_matches_the_ac_charge compares
       the charge over swing of inv_1 pin A, rising edge, with the AC tables C11 and C12
       integrated along the DC transfer curve, within 3 %. In the test run these gave
       2.056 fF and 2.050 fF. This covers the measurement. signoff's arcs check compares
       the pin capacitance by charge over swing in ``signoff run``.
   * - 6
     - Yosys cannot map a design onto the six named cells, because ABC finds no inverter
       and no two-input NAND.
     - serious
     - inv_1 and nand2_1 are characterised and written beside the named cells, as
       [[cell]] entries of signoff/onpole.toml. ``onpole/mapping.py`` maps a 4-bit
       comparator onto every written Liberty with ``abc -liberty`` and proves the netlist
       equivalent to its source in Yosys. A library without an inverter or a two-input
       NAND is a failed mapping with that reason. A cell that mapping needs and that
       misses is left out and listed as a miss.
     - tests/test_mapping.py, including a library of inv_1 alone, which must fail. The
       cells pass the liberty check of ``signoff run``, where Yosys reads the file, and
       its logic and arcs checks.
   * - 7
     - A glitch input crosses 50 % three times. A first-crossing delay jumps from 43.5 ps
       to 115.8 ps when a one-pole stand-in changes by 4 %.
     - severe
     - Not built yet. Row 29 replaces the rule of this row, as it replaces those of rows
       20 and 24. Listed as ``project:stage:delay_from_input_instant``.
     - As row 29.
   * - 8
     - If a net class can be dropped from the claim list, the stage gate passes while
       OpenSTA times the dropped arcs with its own calculator, which is -27 to +37 % off
       on such nets. Timed paths then mix calculators silently.
     - serious
     - Not built yet. Listed as ``project:gates:untimed_paths``. No net class is dropped.
       A path through a listed miss is printed as untimed with its name, and a gated path
       on which OpenSTA reports an unannotated arc fails. Rows 23 and 33 set how a wire
       miss is charged and how a net's class is found.
     - Path gate with report_annotated_delay, to be added with the part.
   * - 9
     - 3D current tables on a fine grid cost hours. One 181-point slice of the xnor2_1
       output stage takes 13 s, so six 181^3 tables take about 120 min on 2 cores.
     - severe
     - 2D current tables use 61 x 61 points (``dc_current``), and tables with modelled
       internal nodes 45^3 points (``dc_current_node`` and ``dc_local``), all in
       onpole/csm/characterise.py. The architecture's 41 points became 45 when the
       tables were widened to 0.6 V beyond each rail for xnor2_1's overshoot, because
       41 points then missed the slice test's bound (0.056 %). Row 21 sets which nodes
       are modelled.
     - tests/test_model.py::test_smooth_function_within_limits (a 61 x 61 table off the
       grid and in the last interval), test_cubic_value_and_slope and
       test_tricubic_value_and_slopes (the 3D table off the grid and in the last
       interval). tests/test_node_tables.py::test_node_table_matches_a_finer_slice
       compares the 45^3 node current table of nand3_2 pin C (node a_277_47#) with a
       181 x 181 ngspice slice halfway between two node-axis points, against a bound of
       0.05 % of the slice's largest current. On the 45-point grid with the 0.6 V margin
       the worst differences were 0.047 % for I_out, at 2.38 V on the output beyond the
       rail, and 0.002 % for I_node.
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
     - Each arc's Liberty tables start from a 12 x 12 geometric grid from 10 ps and 0.5 fF
       up to a range set for each cell (``grid`` in onpole/liberty.py). The axes then gain
       the midpoint of every interval whose played midpoint departs from linear
       interpolation by more than 40 % of the bound, and one point inside each grid cell
       that refinement never played is held to half the bound (``play_cell``). At
       tt_025C_1v80 the tables have 12 x 12 to 17 x 15 points, and the worst such point
       departs by 40 % of the bound. Playback integrates every point of a batch at once,
       with an implicit trapezoidal step vectorised over points (``play_batch`` in
       onpole/csm/playback.py). ``onpole liberty`` plays the cells in a pool of workers
       and prints the number of waveforms and the time.
     - tests/test_liberty.py::test_grid_spans_the_kit_range and test_grid_is_geometric check
       the start grid, and ``test_midpoint_marks_its_interval``,
       ``test_centre_marks_the_interval_whose_edges_depart_more``,
       ``test_refinement_grows_coarse_axes_until_midpoints_hold`` and
       ``test_between_points_judged_against_the_unseen_share`` check the refinement.
       tests/test_liberty_between_points.py holds the written tables within half the bound
       of the playback at four points where the 12 x 12 grid missed against ngspice.
       tests/test_playback.py::test_linear_cell_matches_closed_form,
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
     - The wire study and ``onpole stage --truth`` write their ngspice results to
       build/truth as small JSON files and read them back on the next run. The stage,
       noise and path gates that will read them are not built yet
       (``project:truth:stored_results``). The validation set keeps a fixed size of about
       300 stages (row 32). The two wire faults run a pytest file that needs no truth.
     - ``signoff run`` with the [[fault]] entries, once they exist.
   * - 13
     - The stage error budget of 2 + 1.5 + 1.5 % equals the 5 % bound and leaves nothing
       for the integrator and the truth's own measurement.
     - serious
     - The budget is 1.5 % for the driver, 1.5 % for the load, 1 % for the receiver and
       1 % for integration and measurement, with a truth step of at most 1 ps. ``onpole
       study budget`` measures each share on the development stages (the chapter Stage
       error budget). The receiver share exceeds its line and is listed as
       ``project:budget:receiver_share``.
     - ``tests/test_budget.py``, ``make budget`` in CI, and the stage gate once it exists.
   * - 14
     - The paper's residue matching, with m0* and m1* and no direct term, fails away from
       the far end. A load with a true delay of 0.04 ps got 26 to 32 ps, and met1 branches
       came out 13 to 22 % fast.
     - severe
     - ``transfer_two_two`` in onpole/wire/s2p.py gives each load a direct term and two
       residues that match m0*, m1* and m2*, and ``onpole wire`` prints its ramp delay
       beside the paper's [1/2] form, its table and Elmore. On the row's tree
       (``slow_li1_tree`` in tests/cases/nets/review.spef) ``onpole wire
       tests/cases/nets/review.spef --ramp 20ps`` gives the near load 0.07 ps in the [2/2]
       form and 17.7 ps in the [1/2] form, with receiver pins at tt_025C_1v80. The stage
       waveforms through the [2/2] transfer are not built yet and are listed as
       ``project:wire:two_two_pade``.
     - tests/test_s2p.py::test_direct_term_on_near_load and
       ``test_forms_match_their_moments``. In the wire study on the validation trees
       (``onpole study wire``) the paper's S2P reached -37.4 % against ngspice and the
       product -2.02 %.
   * - 15
     - The fix of row 10 was too coarse, and the plan's capacitance model was wrong. On
       nand3_2 constant capacitances missed by 5.7 ps, a Miller term from C12 by 24.6 ps,
       and an 11-point grid passed only by the 2 ps floor.
     - severe
     - Capacitance tables use 29 points a voltage axis, and 23 points an axis where a node
       is modelled, so that each lies on the 45-point node current grid. In a development
       comparison on the table grid, 11 points left the nand3_2 B arc 3.9 ps off in
       transition at 1.5 ns into 0.5 fF, and 21 points brought it to 0.7 ps. ``C21 = dQ_out/dV_in`` comes from
       the output current with the input port driven (``capacitance`` in
       onpole/csm/characterise.py), and playback uses it as the Miller term
       (``Batch.rate`` in onpole/csm/playback.py). The two-stage cells are one
       coupled system: the first stage's output is a modelled node with the
       one-node tables, whose capacitance matrix holds the second stage's feedback term,
       and playback solves the 2 x 2 matrix at every step (``NodeBatch.rate``).
       Characterisation refuses an arc that switches an internal stage output that is not
       modelled. mux2i_1 and xnor2_1 are built the same way. Where an arc moves the first
       stage's output and has stack nodes too, every node is modelled with node-local
       terms (row 21), and a first-stage output that the switching input drives is
       modelled even where a side input ties it to a rail.
     - The grid and the C21 term rest on the planning measurement in onpole architecture,
       section Current-source model. signoff's arcs check judges the written cells against
       ngspice. tests/test_cells.py::test_buf_8_has_two_stages finds the two stages of
       buf_8. tests/test_playback.py::test_miller_cell_matches_closed_form plays a cell
       whose C21 and C12 differ against a closed form with C21 as the Miller term, and
       tests/test_characterise.py::test_miller_term_is_dq_out_by_dv_in finds C21 unlike
       C12 on inv_1. tests/test_two_stage.py solves the buffers' two rates by hand at two
       points and compares their tables off the grid with fresh ngspice points.
   * - 16
     - The two-branch load of a short net can hold a femtosecond branch. On 30 um of met1
       a 2.5 fs branch made one buf_8 stage take 44,766 solver evaluations and 9.5 s.
     - serious
     - A branch whose time constant is below 0.1 of the stage's reference step is merged
       into the driving point's capacitance (``MERGE_SHARE`` in onpole/stage.py).
     - tests/test_stage.py::test_fast_branch_merge_on_a_31_um_met1_net and
       ``test_merge_limit``.
   * - 17
     - Scalar integration makes the calculator barely faster than the simulator it
       replaces, at 0.25 to 0.6 s a stage in SciPy against 1.2 to 2.8 s for ngspice.
     - serious
     - Liberty playback already steps all points of a cell together in NumPy, with an
       implicit trapezoidal step and analytic table derivatives (``play_batch``). The stage
       integrator (``integrate`` in onpole/stage.py) steps many stages together in NumPy
       with a TR-BDF2 step and Newton iterations on the driver's states. It is not yet as
       cheap as the fix asks: ``tools/benchmark_stage.py`` measured 390 ms a stage on the
       42 development stages in one batch, against 3.18 s for each ngspice run
       (``project:budget:stage_cost``).
     - ``.venv/bin/python tools/benchmark_stage.py``, and
       tests/test_stage.py::test_a_batch_gives_each_stage_its_own_result.
   * - 18
     - The [2/2] transfer fails on stars with very different branches. On a star of 1 mm
       met1, 60 um li1 and 200 um li1 with a 20 ps ramp, the 200 um load is 15.7 % late
       and crosses 20 % three times, and the met1 load dips to -0.59 V.
     - severe
     - Fixed as row 28 states, which replaces the m3* check of this row with a model
       choice by delay. A net that the model choice rejects is reduced by PRIMA with six
       states (onpole/wire/prima.py). A wrong-sign pole stays a failed item and never
       falls back to PRIMA.
     - The star and the all-met1 star of 1500, 800 and 400 um are ``mixed_star`` and
       ``met1_star`` in tests/cases/nets/review.spef. ``onpole wire
       tests/cases/nets/review.spef --ramp 10ps`` sends both to PRIMA, and
       tests/test_prima.py::test_delay_against_full_network holds the six-state PRIMA
       delay of both within 0.5 % of the full network's.
   * - 19
     - The claim rule charged a wire-model miss to the driver. One tree miss would take
       buf_8 and clkbuf_4 out of a Liberty that signoff passes and fail CI for good.
     - severe
     - Today Liberty membership depends on each cell's own tables only. ``onpole liberty``
       writes every cell whose playback completed, less the cells that signoff/pending
       lists as ``onpole:liberty:CELL/CORNER/present`` (onpole/cli.py). A cell whose
       playback has a failed point is left out, and the command fails when that cell is
       not listed. signoff's liberty check, in which OpenSTA and Yosys read the file, and
       its arcs check then judge the written cells. A cell that fails the arcs check is
       left out by listing it, with the error that build/signoff/onpole/report.json gives
       as its reason. Earlier builds also compared every table entry with ngspice inside
       ``onpole liberty`` and had pytest tests in which OpenSTA and Yosys read the file.
       Both were removed because signoff's checks make them. Because a listed cell is not
       written, nothing judges it again, so a listed cell that would now pass shows only
       when its row is removed. Comparing the misses with the pending list in CI is not
       built yet. Listed as ``project:gates:miss_list_in_ci``. Row 31 extends removal to
       a driver miss from any gate, and rows 23 and 33 set how a wire miss is charged.
     - tests/test_liberty.py::test_left_out_reads_pending_rows,
       test_left_out_without_pending_file_raises and
       test_left_out_refuses_a_row_without_a_reason read the pending list, and
       test_membership_follows_the_playback decides which played cells are written.
       ``signoff run`` fails on a pending row under which nothing fails. In signoff's
       report of the .ci/run on a clean clone after the table ranges came to be read from
       the kit's Liberty, 89 of 89 arcs items and 3 of 3 logic items passed for inv_1,
       nand3_2 and a21oi_1, the liberty check passed for the three cells, and the
       reference check gave a median error against the kit's tables of 8.97 % (bound
       25 %). The worst arcs items were 3.70 ps for inv_1 (0.19 of the bound, a fall slew
       between points), 2.81 ps for nand3_2 (0.34, a rise slew between points) and
       0.57 ps for a21oi_1 (0.27, a fall delay between points). The committed sample
       lib/tt_025C_1v80/ holds the same three cells, and signoff's rebuilt check compares
       it with the build.
   * - 20
     - The last-crossing rule jumps on a glitch after the edge. A bump that reaches
       0.92 V in the truth and 0.88 V in the model moves the last crossing by about
       300 ps.
     - serious
     - Not built yet. Row 29 replaces this rule. Listed as
       ``project:stage:delay_from_input_instant``.
     - As row 29.
   * - 21
     - Modelling an internal node because a validation case missed tunes the model on
       the validation set, and two modelled nand3_2 stack nodes would make 4D tables of
       about 19 min an arc.
     - serious
     - The nodes to model are chosen from the netlist by a fixed rule. Every internal node
       is modelled that the side inputs do not tie to a rail, that the output or a
       switching transistor reaches through transistors held on, and that drives gates or
       joins the output through transistors not held off (``modelled_nodes`` in
       onpole/cells.py). An internal stage output that the arc leaves at a rail counts as
       a side input, unless the switching input drives its stage (``driven_outputs``).
       Where node-local tables cannot hold an arc that moves a stage output, the arc
       models that output alone (``arc_nodes``). An arc with one such node keeps the 45^3 current and 23^3
       capacitance tables over (V_in, V_node, V_out) (``NodeBatch`` in
       onpole/csm/playback.py). An arc with two or more has node-local tables
       (``LocalBatch``). Each state, a node or the output, has its current on a 45^3 grid
       and its capacitances on a 23^3 grid over the three modelled voltages on its own
       transistors, with the other nodes held (``local_terms`` in onpole/cells.py,
       ``dc_local`` and ``capacitance_local`` in onpole/csm/characterise.py). This loses
       nothing against one table over every modelled voltage, because a node's current
       and charge depend only on its own transistors' terminals. The two nand3_2 nodes
       therefore need no 4D table. A state whose transistors see more than three
       modelled voltages is split into terms, each over the voltages of a group of its
       transistors joined by free nodes, and characterised in a deck where the other
       transistors see a copy of the node. A group that alone sees more than three is
       refused with NetlistError. The budget of an arc with one node is one 45^3 DC set
       (45 nested DC sweeps) and one 23^3 AC set with three drives (36,501 AC points).
       An arc with several nodes takes one such DC set and one such AC set a term. In development comparisons on the table grid, the earlier single-node and
       quasi-static models missed. With one node, nand3_2 arc C left the table grid at a
       10 ps input into the smallest loads and missed by 4.4 ps at 1.5 ns into 0.5 fF.
       With one node for each edge, a21oi_1 arc A2 missed by up to 7.5 ps, and played
       quasi-static, a21oi_1 B1 with A1=1 A2=0 missed by 12.2 ps. The validation set is
       not built yet, and row 32 sets how it is renewed after a model change. Listed as
       ``project:gates:fresh_validation_seeds``.
     - The ``onpole liberty`` run on this machine before the CI run modelled a_277_47# and
       a_27_47# for nand3_2 arc C, a_113_297# and a_199_47# for a21oi_1 arc A2, and
       a_199_47# for a21oi_1 B1 with A1=1 A2=0. That earlier build still compared every
       table entry with ngspice on the 12 x 12 grid, and found none over the bound.
       signoff's arcs check judges the cells today (figures in row 19).
       tests/test_cells.py::test_modelled_nodes_of_kit_cells,
       test_modelled_nodes_cover_every_a21oi_b1_arc, test_one_free_node_is_modelled,
       test_local_terms_of_kit_cells, test_xnor_output_splits_between_its_two_stacks,
       test_free_node_joins_its_transistors_into_one_term,
       test_local_terms_refuse_a_free_cluster_of_four_voltages,
       test_two_free_branch_nodes_split_the_output and test_driven_stage_outputs check the
       rule. tests/test_characterise.py::test_node_local_table_follows_its_axes checks a
       node-local table against ngspice operating points, and
       test_split_currents_sum_to_the_whole_target and
       test_split_capacitances_sum_to_the_whole_target check that the terms of xnor2_1's
       split output add up to the whole output in ngspice.
       tests/test_non_unate.py::test_split_term_off_the_grid compares a term of xnor2_1
       and of mux2i_1 with fresh ngspice points off the grid.
       tests/test_model.py::test_local_arc_round_trips, test_split_arc_round_trips,
       test_local_arc_with_garbled_variables_fails,
       test_split_arc_with_garbled_targets_fails and
       test_local_arc_with_wrong_table_shape_fails check the model file.
       tests/test_playback.py::test_node_arcs_match_closed_form plays one-node and
       two-node arcs, and a two-node arc whose output is split, against the closed form of
       the linear cell, and test_local_arc_without_rest_point_fails checks a missing rest
       point. tests/test_light_stages.py holds the light-load development stages of the
       arcs of xnor2_1 and mux2i_1 that missed with quasi-static stack nodes to the bound.
   * - 22
     - The m3* check divides each load's m3* difference by the largest m3* magnitude on
       the net. On a star of 4 kohm with 100 fF, 1.2 kohm with 50 fF and 200 ohm with
       50 fF it keeps S2P, although the 60 ps load's predicted m3* is 3.7 times the true
       one and its 20 to 80 % step slew comes out 45 ps against 83 ps. With a 50 ps ramp
       that load dips to -0.125 V (a dip of -0.22 V needs a 28 ps ramp). The step delay
       is 3 % off at the 60 ps load and 100 % off at the 10 ps load.
     - serious
     - Fixed as row 28 states, which replaces the m3* check with a model choice by
       delay. This row's fix divided each load's
       difference by its own m3* magnitude with an absolute floor. With that divisor the
       star goes to PRIMA for any floor below 5.8e7 ps^3, nearly the net's largest m3*
       magnitude (tools/review_cases.py), but row 28 shows that no floor separates good
       loads from misses in general. The star stays a test case of the model choice.
     - As row 28.
   * - 23
     - Wire misses excluded by validation net name protect no user net. Five star nets
       missing at 8 % are listed by name, the gate passes, and a user's star nets of the
       same shape get SDF with the same error.
     - serious
     - The wire gate (``judge`` in onpole/wire/study.py) charges a wire miss to its net
       class, which ``classify`` computes from any SPEF net by the generator's rule
       (row 33), and fails unless signoff/pending lists every class that misses and no
       class that passes. Leaving every net of a listed class out of the SDF is not built
       yet, since no SDF is written (``project:gates:wire_miss_by_net_class``). A wire miss
       never removes a driver arc (row 31).
     - tests/test_study.py::test_unlisted_miss_fails_and_prints_its_row,
       ``test_listed_class_that_now_passes_fails`` and ``test_garbled_pending_row_fails``.
   * - 24
     - A last-crossing delay pairs unrelated edges when the driver filters a glitch after
       the edge. An output crossing at 200 ps less an input crossing at 440 ps gives a
       delay of -240 ps for a 100 ps stage. The truth does the same, so the gate agrees,
       and where the crossing counts differ the main edge is not gated at all.
     - serious
     - Not built yet. Row 29 replaces this row's rule, which paired the output edge with
       the last input crossing before it. Listed as
       ``project:stage:delay_from_input_instant``.
     - As row 29.
   * - 25
     - The stage, noise and path gates judge only one corner. A model that holds lumped
       loads at ss_100C_1v60 but misses on resistive nets ships its SDF, and running
       every gate at three corners would add 30 min.
     - serious
     - Not built yet. Listed as ``project:gates:every_corner``. The fixed validation set
       of about 300 stages is split over the three corners so that each corner holds
       every cell and net class, and CI characterises at each corner the driver models
       that those cases need. A corner's SDF stays pending until its gates run. Row 32
       limits ss and ff to a named sample of cells until characterisation meets its
       budget.
     - Gates at every corner, to be added with the part. Only tt_025C_1v80 is
       characterised today. The other two corners are listed as
       ``onpole:liberty:ss_100C_1v60/present`` and ``onpole:liberty:ff_n40C_1v95/present``.
   * - 26
     - The plan allowed a wider accuracy bound, up to twice the specification, for a
       class of arcs with a measured reason, so an 8 % mux2i_1 select arc would be
       written and not listed.
     - severe
     - Fixed. onpole does not use it. The bound is the specification's, and a missed arc
       or cell is left out and listed with its measured error.
     - signoff/onpole.toml sets no ``wider`` key under ``[models]``, which
       tests/test_signoff_config.py::test_no_bound_is_widened checks.
   * - 27
     - The order test cannot tell a series RC net with no driver-node capacitor (1 kohm
       with 50 fF at the load) from a lone capacitor. Both Hankel determinants are exactly
       zero, and the normalised ratio is 0 here and 0/0 for a lone capacitor, so the net
       reads as order zero and loses its 34.7 ps wire delay.
     - serious
     - Fixed. ``driving_point`` in onpole/wire/s2p.py makes a net order zero only when y2
       is zero against y1 times the net's largest RC product (``rc_max`` of
       onpole/wire/moments.py). When y2 is nonzero and a determinant vanishes, the net is
       of order one, and its pi load has zero near capacitance.
     - tests/test_s2p.py::test_row_27_resistor_without_driver_capacitor and
       ``test_order_zero_by_y2`` just either side of the limit.
       tests/test_wire_command.py::test_one_kilohm_step_against_hand_values runs
       ``onpole wire`` on the net ``kilohm_50ff`` of tests/cases/nets/degenerate.spef and
       finds order one and a 34.66 ps step delay, 1 kohm times 50 fF times ln 2.
   * - 28
     - The m3* check cannot tell whether a load's [2/2] waveform is right, because a near
       load's predicted m3* is about ``|m1*| tau1 tau2`` whatever its delay. On a 0.5 mm
       met1 line (446 ohm, 86 fF) with a 60 um li1 branch (4.3 kohm, 9 fF plus 2 fF),
       the li1 load has a relative m3* difference of 0.22 and a [2/2] delay of -1.5 ps
       against a true 21.1 ps at a 10 ps ramp. Over 150 loads the misses start at a
       difference of 527 ps^3 while good loads reach 7.4e4 ps^3, so no tolerance and
       floor separate them.
     - serious
     - ``choose`` in onpole/wire/metrics.py compares each load's [2/2] ramp delay and
       slew, at the given driving-point ramp, with the six-state PRIMA model of the same
       net. It keeps S2P only where every load agrees within 1.5 %, or 0.6 ps near the
       2 ps floor. Otherwise the product's delay is PRIMA's. The m3* values are reported
       columns and decide nothing. ``onpole study wire`` counts the nets sent to PRIMA per net
       class. This replaces the checks of rows 18 and 22. The stage calculation will use
       the same choice at the stage's own driving-point slew (``project:stage``).
     - tests/test_model_choice.py::test_review_nets_at_a_10_ps_ramp finds PRIMA on this
       net (``line_li1_branch``) and on the star of row 22 (``lumped_star``), and
       ``test_agreement_limits_in_both_orders`` holds the choice just either side of both
       limits.
   * - 29
     - Pairing the output edge with the input crossing that precedes it jumps when the
       output moves past an input crossing. With an input that rises at 100 ps, dips
       below 50 % at 140 ps and comes back at 170 ps, an a21oi_1 output crossing at
       169 ps gives a delay of 69 ps and one at 171 ps gives 1 ps, a 68 ps miss from
       waveforms 2 ps apart.
     - serious
     - ``measure`` in onpole/waveform.py, which onpole's stage and the truth both use.
       The delay runs from one input instant, fixed by the input waveform alone, to the
       main output edge. The input instant is the 50 % crossing of the input's main transition. For a
       generated waveform that is the ramp that carries the edge. For a user's waveform
       it is the first 50 % crossing in the direction that leads to the output's final
       level, unless the user gives the instant. The main output edge is the first 50 %
       output crossing after that instant in the direction of the final level, after
       which the output reaches the far slew threshold before it crosses 50 % again. The
       delay is always computed and gated with its own bound. Glitch bumps before and
       after the edge are separate results, to be judged against the noise bound by the
       stage gate (``project:gates:validation``). This replaces the rules of rows 7, 20
       and 24. A stage whose output edge comes before the input instant has no main edge
       under this rule and fails its measurement (``project:stage:negative_delay``).
     - tests/test_waveform.py::test_dip_just_after_the_edge (69 and 71 ps),
       ``test_glitch_after_the_edge_that_the_driver_filters`` (100 ps) and
       ``test_glitch_before_the_edge``, each in both edge directions. ``make stages`` runs
       glitch inputs against ngspice.
   * - 30
     - The 0.5 V margin of the current tables is too small for a held victim at ff. Two
       1 mm met1 lines with 69 fF of coupling and a buf_8 aggressor driven by a 20 ps
       ramp lift an a21oi_1 victim's output to 2.276 V at tt and to 2.467 V at
       ff_n40C_1v95, past the grid edge at 2.45 V, so the case fails for good. These
       figures come from the design review's ngspice runs on the kit netlists.
     - serious
     - Not built yet. Listed as ``project:noise:holding_state_tables``. The victim's
       holding-state tables reach 1.0 V beyond each rail, or the worst excursion of the
       coupled set plus 0.2 V where that is larger. The tables of a driven arc keep the
       0.5 V margin of row 4. A state that leaves the grid stays a failed item with its
       value.
     - The ff_n40C_1v95 case as a test of the noise calculation, to be added with the
       part. It also needs buf_8 (``project:driver:two_stage_cells``) and the
       ff_n40C_1v95 corner (``onpole:liberty:ff_n40C_1v95/present``).
   * - 31
     - Liberty membership by signoff's arcs check alone keeps an arc whose model misses.
       An xnor2_1 arc that the stage gate finds missing at ss with a resistive-tail
       input, while the clean-ramp arcs check passes, stays in the Liberty and its
       IOPATH in the SDF.
     - serious
     - Not built yet. Listed as ``project:liberty:driver_miss_removes_arc``. A driver
       miss from any gate removes that arc with its side state at that corner from the
       Liberty and from the SDF IOPATH, and the arc is listed with its measured error. A
       wire miss removes only interconnect. Today ``onpole liberty`` leaves out a whole
       cell, as row 19 describes. This changes the fix of row 19.
     - Removal tests for an arc with a stage-gate miss, to be added with the gates.
   * - 32
     - The validation set only grows while CI has no slack. The budget rows summed to
       56 of 60 min before case generation, report_dcalc, mapping and the gates, and each
       fresh seed range after a model change adds 3 to 10 min on 2 cores. Characterising
       one cell on 2 cores takes 170 s for nand3_2 and 156 s for a21oi_1, so eight cells
       at three corners would take about 45 min alone.
     - serious
     - Not built yet. The validation set keeps a fixed size of about 300 stages. After a
       model change a fresh seed range replaces the cases that passed, which move to the
       development set, and the failing cases stay in as listed misses. Listed as
       ``project:gates:fresh_validation_seeds``. Characterisation must reach 6 min a
       corner for the eight cells on 2 cores. Until it does, CI characterises every cell
       at tt and a named sample at ss and ff, and the validation cases at ss and ff use
       only that sample. Listed as ``project:budget:characterisation_per_corner``. Today
       CI characterises inv_1, nand3_2 and a21oi_1 at tt_025C_1v80 only.
     - The .ci/run on a clean clone pinned to 2 cores with taskset characterised inv_1,
       nand3_2 and a21oi_1 at tt_025C_1v80 in 299 s, so the three single-stage cells
       alone take 5.0 of the 6 min, and the budget is unmet. Tests of the fixed
       validation size are to be added with the case generator.
   * - 33
     - The generator's net classes do not cover every user net. A 200 um met2 net with
       two loads fits no class, a tree with an li1 run fits two, and a real SPEF with
       coupling on every net would fall wholly into the coupled class. No run confirmed
       this.
     - minor
     - ``classify`` in onpole/wire/classes.py gives every SPEF net exactly one class in
       the order coupled, star, tree, resistive, long and short, and tools/make_cases.py
       writes only nets that come back as the class they were made for. ``spans`` and
       ``outside`` find a net outside the feature ranges of its class's validation nets.
       The SDF writer and the stage report do not use them yet, which is listed as
       ``project:gates:net_class_rule``. A real SPEF with coupling on every net still
       falls mostly into the coupled class, where ``outside`` reports it.
     - tests/test_classes.py::test_net_of_no_generated_shape_gets_one_class,
       ``test_net_fitting_two_shapes_takes_the_first_in_priority``,
       ``test_row_33_net_lies_outside_the_validation_set`` and
       ``test_generated_nets_come_back_as_their_class``.
