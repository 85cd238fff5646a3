Design review
=============

The design was reviewed twice before it was built: once for ordinary operation, limits and budgets, and once more for cases in the timing and cache design. Each finding below has its fix, or the reason there is none, and the test or run that covers it; a part that is not built yet stands in ``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With f_d halved in the MTBF code, a direct count compared with T_w·e^(−r/tau) never sees f_d, so the planted fault passes.
     - high
     - ``prove mtbf`` turns the direct count into an MTBF of its own, 1/(f_c·f_d·n·h), and compares MTBFs; a unit test holds the formula to a hand value.
     - ``hungflop prove mtbf``; the fault ``data_rate_halved`` in ``signoff/ci-sky130.toml``, which must fail it; ``mtbf::tests::hand_value``, ``mtbf::tests::data_frequency_counted_as_rate_halves_the_mtbf``, ``direct::tests::an_ideal_cell_counts_what_its_fit_predicts``
   * - 2
     - A latch's normal point with data far ahead passes through the open latch, so it has no clock-to-Q after the closing edge and T_w is undefined.
     - high
     - A latch's normal point puts the data at its setup time before the closing edge and takes the D-to-Q completion.
     - ``search::tests::a_latch_normal_is_the_closing_edge_less_the_setup_plus_the_open_latchs_completion_delay``; ``decks::latch_decks_put_data_gate_and_state_where_the_design_says``
   * - 3
     - Resolution time measured from the 50 percent clock-to-Q lets the output slew into r, so every point has r > 0 and T_w grows by about 2.4.
     - high
     - r is the completion (last crossing of 90 or 10 percent) minus the normal completion of the same final value; both fits start at r = 2 tau.
     - ``search::tests::point_far_from_balance_has_zero_resolution_time``; the fit range tests in ``src/fit``
   * - 4
     - Accuracy levels rising a decade a pass reach reltol 1e-14 and vntol below one ulp of the supply.
     - high
     - Levels capped at 4 (reltol 1e-10) in the search and 5 (1e-11) in the tolerance rerun. ngspice fails with a step too small on a voltage source's branch current below reltol 1e-9, so the bench drives clock, data and supply through Norton sources, with which every level converges.
     - the dfxtp_1 session, which records its points per level
   * - 5
     - Bare counts of 12 points a pass leave W(r) a median 20 percent off.
     - high
     - The outermost unresolved point on each side counts only its width inside the boundary, placed by interpolating r against ln|offset − balance|.
     - ``fit::count`` tests on synthetic exponential sessions at fixed-seed balance positions
   * - 6
     - CI time near the limit with the search to 1e-18 s and the fault's rebuild last.
     - high
     - 108 points a data edge; each data edge searched in a session of its own, side by side; measured rates in the budget.
     - CI's wall time at each landing
   * - 7
     - The channel-length fault patches the committed netlist, whose text differs from a fresh extraction, so the rebuilt check fails on text alone.
     - medium
     - The fault's build reruns ``hungflop run`` without extracting, and names only the Liberty sample's rebuilt item.
     - the fault ``dfxtp_loop_length`` in ``signoff/ci-sky130.toml``: the master loop's forward inverter at twice its channel length, ``fails = "rebuilt:lib/ci/sky130/nominal.lib"``
   * - 8
     - A bench ramp sized 20 to 80 percent on a kit whose Liberty uses 10 and 90 shifts the edge against STA's.
     - medium
     - Ramps are sized by the kit's own slew thresholds, and the clock slew is the kit's middle index.
     - ``search::tests::bench_ramp_meets_the_slew_between_thresholds``
   * - 9
     - A cell with only QN gets an inverter between the stages from Yosys, so the bench's load and t were wrong.
     - medium
     - The bench loads the output as the mapped netlist does: QN through the kit inverter into the second instance's D, with QN watched.
     - ``search::tests::a_flop_with_qn_alone_drives_the_kit_inverter_into_its_load``, ``bench_levels::normal_points_of_the_asap7_flop_converge_at_every_level``; t through the inverter: ``sta::tests::t_of_a_flop_with_qn_alone_is_the_period_less_clock_to_qn_the_inverter_and_setup`` and ``path::tests::the_kit_inverter_after_qn_lies_on_the_path``
   * - 10
     - cell_rise and cell_fall swapped stay inside the 10 percent path bound.
     - medium
     - The timed-path proof also compares each edge at a grid point within 1 ps, with the first stage alone driving a capacitor of the index value, where the table is exact.
     - ``hungflop prove path``; ``tests/timing.rs``: ``a_swapped_rise_and_fall_fails_the_timed_path``
   * - 11
     - ``$&vector`` substitution keeps 6 digits, so an absolute data time cannot place an offset finer than 1e-15 s.
     - high
     - The data time is the netlist sum of per-pass corrections and the offset within the pass; offsets are formed in double precision from the same 6-digit strings that alterparam received.
     - ``search::tests::records_make_a_session``; the plain-deck test ``tests/second_simulation.rs``
   * - 12
     - A level-4 point of sg13g2_dfrbp_1 costs about 7 s, breaking CI's budget.
     - high
     - Each kit's budget uses its measured cost.
     - measured from the recorded state: 1.9, 1.8, 2.2, 2.6 and 4.4 s a point at levels 0 to 4 (doc/method.rst, Results); the kit's sample costs more than its share and is not in CI yet (``hungflop:config:signoff/ci-ihp-sg13g2.toml``)

Found while building
--------------------

Each of these came from the first sessions of sky130_fd_sc_hd__dfxtp_1 at nominal, and changed the method.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Fix
     - Covered by
   * - ngspice stops with a step too small on a voltage source's branch current at reltol 1e-10 and below.
     - Norton drives for clock, data and supply.
     - the dfxtp_1 sessions, which run every level
   * - On each data edge only the side that captures the new value shows at Q; on the other Q keeps its old value while the master resolves, so that side's window at the output is zero and the fits failed on it.
     - A side with no point resolving after r = 0 is silent: no window, no coefficient, no unseen offsets.
     - ``fit`` tests with silent late sides
   * - With 0.9 ns watched after the edge, passes 5 to 7 ended unresolved; tau is about 67 ps, and the deepest passes need about 1 ns.
     - 1.5 ns watched for sky130 (``observe_ps`` in the corner list).
     - the dfxtp_1 session: one unresolved point in 192
   * - Pass 7 (offsets within 2.5e-17 s of balance) still lengthens r, but its slope of r against ln distance scatters (110 and 242 ps against about 70 above it), which the lengthening rule does not see.
     - A pass whose own slope departs by more than a quarter from the median of the passes above it is below the numerical floor.
     - ``fit::tests::slope_scatter_just_past_a_quarter_in_both_directions``
   * - One level tighter, the balance point moves by about 1e-16 s, more than pass 7's window, so the rerun of the two deepest passes on their old grids lost its bracket.
     - The tolerance check searches the two deepest fitted passes again one level tighter, the second centred on the first's new bracket, and fits method one again with them in place. A tau from the two passes alone scattered by 8 to 24 percent between levels, far more than the 2 percent it must resolve.
     - the dfxtp_1 tolerance check
   * - From 2 or 3 tau the fitted line missed unseen offsets at r = 143, 175 and 221 ps by 9 to 16 ps: the output's curve still bends there.
     - The fitted range starts at 4 tau; the line then serves the depths a synchronizer is timed at. On synthetic sessions T_w then misses its 2 percent at one of eight positions (doc/tests.rst).
     - ``hungflop prove unseen``
   * - Magic writes coupling capacitors in hash order, so two extractions differ in text and the rebuilt check fails.
     - ``hungflop extract`` sorts and renumbers the capacitors.
     - ``extract::tests::capacitor_order_does_not_matter``; sign-off's rebuilt check
   * - The operating point at level 4 and above warns that gmin and source stepping failed, then finishes by its transient method; the log scan voided such runs.
     - Those warnings are benign when the transient operating point then finishes, once for each.
     - ``ngspice::tests::stepping_warnings_count_only_without_recovery``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - #
     - Case
     - State
     - Fix or rule
   * - 1
     - A flip-flop's MTBF divides all of t by the master's tau, though the master reopens at the falling clock edge and the slave must resolve the rest.
     - not built yet (``hungflop:review:slave_tau``)
     - The MTBF of a flip-flop splits the exponent at the falling edge: master time over the master's tau, then slave time over the slave's tau, measured with the clock low.
   * - 2
     - A latch's normal completion is taken at its setup point, 10 percent later than the D-to-Q delay OpenSTA subtracts, so MTBF reads about 4 times long.
     - fixed
     - A latch's normal completion is the closing edge minus t_su plus the D-to-Q completion with data well before closing, the condition of the Liberty D-to-Q table; t_su is the setup table's at the bench's slews (doc/method.rst, Bench).
   * - 3
     - Latches and the slow corners could ship without their proofs, since CI proves only the nominal sample.
     - fixed for the proofs built so far
     - ``hungflop run`` computes the tolerance check and the unseen offsets for every sequential cell and corner it characterizes, and leaves a cell that misses out of the library, naming it with its error; a release runs ``hungflop prove --sample all``.
   * - 4
     - The cache key held the model entry file only, so an edited included parameter file returned old tau and T_w.
     - fixed
     - The key holds every file reached through ``.include`` and ``.lib`` from the entry file; ``cache::model_tests::a_changed_included_model_file_misses``. Compiled device models join the key when the kits that load them are wired up.

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - #
     - Case
     - State
     - Fix, and what covers it
   * - 13
     - At 100 MHz half of a sky130 flop's MTBF exponent rests on the slave's tau, which the direct count, taken with the clock held high, never sees; the Liberty carries no slave tau, and a hand value with equal taus cannot catch swapped master and slave times.
     - not built yet (``hungflop:review:slave_tau``)
     - The slave's tau is written beside tau; the handoff bench gets its own tolerance check, unseen offsets and direct count with the clock falling where the report splits the exponent; the hand calculation uses unequal taus in both orders.
   * - 14
     - Measured costs ran at twice the estimate: the sky130 sample alone took 47 CPU minutes, and three kits with every proof and fault would need hours on the 2 cores a CI machine may have.
     - budget printed; the sample's 30 CPU minutes not met (``hungflop:ci:sky130_sample_cpu``)
     - CI is budgeted in CPU minutes, 100 in all; ``.ci/run`` prints the CPU minutes of each step and of the whole run, and each issue that adds to CI reports them. The tolerance check runs in two sessions an edge instead of six and takes a point placed again from the earlier attempt; the sample's characterization took 32.0 CPU minutes in ``.ci/run`` on 2 cores at commit aa363c2, and the whole run 88.5 with the direct count, the timed path and the loop-length fault's rebuild. With every point started from a recorded state (doc/method.rst, Bench) they took 26.4 and 69.7 at commit 9662c97.
   * - 15
     - The bench stopped at level 4 on both normal points of the kit's plain dfxtp_1 netlist ("timestep too small" on node vdd), so a plain run gave no tau.
     - fixed
     - The drives are behavioural sources without breakpoints and the transient starts from zero with the supply ramping up (doc/method.rst, Bench). Level 5 keeps vntol at 1e-13 V. ``bench_levels::normal_points_converge_at_every_level_on_both_netlists`` runs both normal points at levels 0 to 5 on both sky130 netlists, and all converge.
   * - 16
     - At a slow corner, points beyond about 5 tau end censored with 1.5 ns watched; their r stops growing, the lengthening rule takes them for the numerical floor, and the fit quietly covers 4 to 5 tau.
     - fixed
     - Each session sizes its watch from its own first tau after pass 2 (doc/method.rst, Bench); a pass holding a censored point is never taken for the floor, and the fitted range fails rather than stop short at a censored bound: ``fit::recorded::censored_passes_are_not_the_floor``, ``fit::recorded::censored_watch_inside_the_range_fails``, ``fit::tests::censored_bound_just_past_the_range_end``.
   * - 17
     - A fast cell at a slow clock has an MTBF exponent in the thousands, past the 709 at which e^x overflows a double, so every corner reports infinity.
     - fixed
     - MTBF is computed, compared and printed as its natural logarithm and shown as a power of ten: ``mtbf::tests::exponent_of_3300``.

Third review: the recorded-state start, level 5, the written model's proofs, CI's split
-----------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - #
     - Case
     - State
     - Fix, and what covers it
   * - 18
     - A watch of 16 taus sized from pass 0 alone would censor passes 6 and 7: pass 0 lies where r against ln distance still bends, so its tau is well below the fitted one.
     - fixed before the review
     - The watch rule is the one the session runs (doc/method.rst, Bench): a first tau from passes 0 and 2, and from pass 3 a watch of 28 first taus past the later normal completion. Every run's report prints each edge's watch and first tau; ``fit::recorded::censored_watch_inside_the_range_fails`` fails a range that a censored bound cuts short.
   * - 19
     - The planted fault that writes tau in ns whatever the library's time unit changes no byte of a sky130 library, whose unit is 1 ns, so it can be caught only on asap7.
     - not built yet (``hungflop:fault:tau_in_ns``)
     - The fault's entry belongs to asap7's CI configuration, with a writer test under asap7's 1 ps header; it comes with the asap7 kit.
   * - 20
     - Bare ``hungflop prove`` runs the direct count for every sample cell: 242 points a cell for the ihp-sg13g2 and asap7 flops, more than CI's budget holds.
     - fixed
     - ``.ci/run`` runs ``prove mtbf --kit sky130 --sample ci`` and prints that the other kits' direct counts run in the release runs only; ``prove unseen``, ``prove path`` and ``prove setup`` run on the whole sample.
   * - 21
     - ``prove unseen`` predicted with delta = distance·T_w/a_side, in which a written T_w cancels: a writer that scaled the window would pass it.
     - fixed
     - ``prove unseen`` and ``prove mtbf`` read tau and T_w from the written Liberty in its time unit, and the prediction takes the written T_w times the side's recorded share of the fit (doc/method.rst, Proofs); on copies of the Liberty, ``written_model::a_doubled_window_fails_the_unseen_offsets`` and ``written_model::tau_scaled_by_a_thousand_fails_the_unseen_offsets``; ``written_model::the_written_tau_and_window_are_method_one_record_to_the_digits_written`` holds the written values to method one's.
   * - 22
     - A latch idles transparent before its closing edge, so a state recorded there cannot start its GATE-to-Q tables, whose edge is the opening one.
     - fixed
     - Each bench records the state its own stimulus starts from; for a latch's opening-edge tables that is the closed latch with the data at its new value (doc/method.rst, Tables; ``decks::latch_decks_put_data_gate_and_state_where_the_design_says``).
