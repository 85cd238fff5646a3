Method
======

hungflop measures the resolution time constant tau and the window T_w of a flip-flop by sweeping the offset between its data and clock edges in ngspice, and fits both constants by two methods from the same points.

Netlists
--------

A sky130 cell is simulated on its extracted layout: ``hungflop extract`` extracts it from the kit's Magic view (sky130A tech file, ``ext2spice cthresh 0``, so every wiring capacitance is kept) into ``netlists/sky130/CELL.spice`` in the kit's port order, with a first line naming the generator. The extractions are committed, and sign-off's configuration names the same files, so both sides simulate the same netlist; CI extracts them again into ``build/netlists/sky130/`` and sign-off compares the two. sky130_fd_sc_hd__dfxtp_1's extraction adds 11.5 fF of wiring capacitance in all. With ``--netlist plain`` a sky130 cell runs on the kit's own SPICE netlist instead, which has none; its results go under ``sky130-plain`` and never replace the extracted ones. The other kits have only their own netlists.

asap7's cells are BSIM-CMG FinFETs, which ngspice 45 runs only as the kit's compiled OSDI device (``models/osdi/bsimcmg.osdi``, module ``bsimcmg_va``) with the TT card ``models/ngspice/7nm_TT.pm``, whose ``.model`` lines name that device. The deck loads it itself with ``pre_osdi`` in a control block ahead of the card, so that it reruns by hand with ``ngspice -b`` alone; the path goes bare, since ngspice takes quotes around it as part of the file name. Run by hand on the kit's ``asap7sc7p5t_28_R.sp``, a transistor with the prefix M stops with "incorrect model type" and one with ``W=`` with "unknown parameter (w)"; with the prefix N, without ``W=`` and with ``nfin`` kept, it runs. The compiled device ignores the card's version, coremod, capmod and nseg, with a warning each. The kit's netlist holds each cell's parasitic extraction (wiring resistors and capacitors in subcircuits of their own, coupling capacitors down to 1e-19 F), 7.4 MB for the library, whose reading alone costs a session 0.8 s. The deck writer therefore copies the cell and the subcircuits it calls, its transistors rewritten so, into ``build/netlists/asap7/CELL.sp``, with a first line naming the generator; nothing of the kit enters the repository. A kit netlist without the cell, a card that declares one of the cell's models as anything but the OSDI device, and a compiled model that does not hold the device each fail before any simulation, naming the file.

The operating point of DFFHQNx1_ASAP7_75t_R with its inverter and load does not converge (gmin stepping, source stepping and the transient operating point all fail), while INVx1_ASAP7_75t_R's alone does. The preambles start with ``uic``, as on every kit, and the points, which start from the recorded state with every recorded net held by ``.ic``, converge at every level (Bench). The same three instances run 0.5 ns from ``uic`` in 0.67 s with the model load, at a largest step of 1 ps and the default tolerances (528 time points).

Bench
-----

``decks/metastability.sp`` holds the cell under test and, as its load, the data pin of a second instance, as the mapped two-stage synchronizer loads it. Clock and data are straight ramps whose time between the kit's slew thresholds (20 and 80 percent for sky130) is the kit's middle clock-slew index, 0.1225 ns for sky130_fd_sc_hd__dfxtp_1. The offset is the data's 50 percent crossing minus the clock's.

A flop with QN alone, DFFHQNx1_ASAP7_75t_R, is loaded as the mapped synchronizer loads it: the kit inverter INVx1_ASAP7_75t_R on QN, driving the second instance's D (design review, finding 9). The watched output q is QN mirrored about the supply, vdd − v(QN), from a Norton drive that loads nothing, so every rule below that is written for Q reads QN: q crosses 90 percent where QN crosses 10, and q's final value is the stored one. The state then holds q, QN, the inverter's output, the load's QN and the inner nets of the three instances, 385 nets. asap7's clock and data ramps run 50 ps, from the kit's middle slew index of 40 ps between 10 and 90 percent.

Every point starts from a settled state that its session recorded, not from power-up. At the start of a session a preamble for each data edge whose points it runs, started from zero with ``uic``, ramps the supply up over 50 ps, lets the master follow the old data, stores it with a first clock edge and keeps the clock idle for 400 ps and a ramp after its return. The voltages at its end of every net of both instances (the output, the load's output and the inner nets of each subcircuit, 24 on sky130_fd_sc_hd__dfxtp_1) are that edge's state, printed as ``state`` records. The bench holds an ``.ic`` line for each of those nets whose value is a deck parameter; before each point the session sets them from the record with ``alterparam`` and runs the point without ``uic``, so that ngspice's operating point holds the recorded nets and solves the devices' internal nodes. With ``uic`` those start at 0 V, and sky130's body nodes then stopped the transient at its first step. A preamble's own operating point is not computed: with the clock low the slave's loop has no input, and the operating point lands on its metastable state.

A point begins with the supply up, the clock idle and the data at its stored value. The normal points' data edge lies at the early end of pass 0's window (350 ps before the clock on sky130), with its ramp starting 50 ps after the point's start, so the edge under test comes 502 ps in. The preamble runs at level 4 whatever its session's points use, so every point of every session of a cell and corner starts from one state; the 6 significant digits that ``$&`` passes to ``alterparam`` are enough for it. A session fails on a state record that misses one of the bench's nets, gives them out of order or twice, lies a supply or more beyond a rail (a stack node that is off while the clock idles can be pumped past the rail by the clock's coupling: 2.25 V of 1.8 V on the plain netlist), or holds the output other than at the stored value.

Two inner nets of each instance are the middle nodes of transistor stacks that are off while the clock is low (``a_592_47#`` and ``a_975_413#`` of the extraction), and they drift by leakage for nanoseconds. With the preamble's idle time made 1.24 and 3.74 ns longer, the normal clock-to-Q with data rising grew by 0.14 and 0.23 ps and with data falling by 0.005 and 0.011 ps (both normal points of the extraction at level 4, run by hand at commit 5739fa8, 2026-12-21).

The clock-to-Q, setup, hold and timed-path benches start the same way. Each session runs its first point's stimulus from power-up with ``uic`` up to the start of the first edge it measures: clock edge B for the clock-to-Q tables and the timed path (edge A has stored 0 and the data has risen 1 ns before), and the earliest move of the data under test for setup and hold (edge A has stored the old value and the data has moved to the level edge B captures). Every point then runs its stimulus moved earlier by that time, so that the edges before it lie before zero, from the recorded state of the cell's output and inner nets (both instances' in the timed path's design point). The recorded state is the settled state of the cell, which the loads and slews of the later points do not change; a state whose output is not at the stored value fails the session.

Clock, data and supply are Norton sources: a current beside a resistor of 1 ohm (0.01 ohm for the supply). With voltage sources, ngspice 45 stops with a step too small on the source's branch current at reltol 1e-10 and below. The drop across the resistor is the load current times 1 ohm, a few microvolts. The currents are behavioural sources that compute the ramps from ``time``, not pwl sources: after each pwl breakpoint ngspice cuts the step to a tenth and restarts at first order, and on the kit's plain netlist, whose nodes carry no wiring capacitance, the Newton iterations at those steps did not converge at level 4 ("timestep too small", reported on node vdd, at 1.11 and 1.31 ns, the corners of the clock ramp). The extraction's 90 capacitors had kept it converging.

Level 5 tightens reltol, abstol and gmin one decade past level 4 and keeps vntol at 1e-13 V. With vntol at 1e-14 V, the plain netlist's normal points stopped with a step too small during the first clock edges of a bench started from power-up; run by hand with one setting of level 5 at a time taken back to level 4, they converged with vntol or reltol eased and failed with abstol or gmin eased, and with vntol at 5e-14 V both converged. Without wiring capacitance the devices' own charges alone set each node, and near ground, where vntol rather than reltol bounds the Newton step, they did not settle to 1e-14 V. ``bench_levels::normal_points_converge_at_every_level_on_both_netlists`` runs both normal points at levels 0 to 5 on both sky130 netlists, and ``bench_levels::normal_points_of_the_ihp_flop_converge_at_every_level`` on sg13g2_dfrbp_1 (RESET_B held inactive, Q_N on a net of its own in both instances), ``bench_levels::normal_points_of_the_asap7_flop_converge_at_every_level`` on DFFHQNx1_ASAP7_75t_R, and ``bench_levels::open_gate_points_of_both_latches_converge_at_every_level`` the open-gate points of sky130_fd_sc_hd__dlxtp_1 on both netlists and of sg13g2_dlhq_1; all converge.

The output is watched after the edge under test for the corner list's ``observe_ps`` (1.5 ns for sky130) through pass 2. The session then sizes its watch from its own first tau: the deepest resolution times of passes 0 and 2 give tau_first = (r_2 − r_0) / (2 ln 10), and from pass 3 on the transient ends 28 tau_first after the later normal completion, rounded up to a whole picosecond, since tran receives its end through ngspice's six-digit ``$&``, and never before the corner list's watch ends. The first passes lie where r against ln distance still bends, so tau_first is below the fitted tau (0.63 to 0.84 of it on sky130_fd_sc_hd__dfxtp_1, on both netlists), and 28 of them give the deep passes at least 16 fitted taus while that share stays above 0.57; at a slow corner the watch grows with tau. On sg13g2_dfrbp_1 the share came out 0.37 to 0.48, since pass 1 found nothing deeper than pass 0; 28 such taus censored the deep passes, so the corner list's watch is the floor of the sized one, and on that cell it holds the deep passes (first taus 29.2 and 22.2 ps, watch 2,175 ps on both edges). A point of passes 0 to 2 that ends unresolved fails the session, as does a first tau that is not positive.

A point records the output's final value and its completion: the last crossing of 90 percent of the supply after the edge when it ends high, of 10 percent when it ends low. An output that never leaves that band after the edge is quiet and resolves at r = 0. An output that leaves it without reaching half the supply, a glitch, has a completion but no clock-to-Q. An output still between 10 and 90 percent when the transient ends is unresolved, a censored point. The resolution time is r = completion − normal completion of the same final value, where the normal completions come from data 350 ps ahead of the clock (the early end of pass 0's window), by the same rule.

A latch takes the same bench with its gate as the clock; the edge under test is the gate's fall, its closing edge. Its preamble opens the gate once the supply is up and keeps it open, so the latch passes the old value and idles transparent, and every point starts from that state, its gate open from before zero and falling at the edge under test. The load's gate is the clock's complement, a Norton drive like the others: the synchronizer's second latch, enabled through the kit inverter, closes half a period after the first. Data far ahead of the closing edge passes the open latch before the edge, so a latch's normal completion of each final value is built from two measurements: the closing edge less the setup time that the setup table of that data edge gives at the bench's data and clock slews (interpolated bilinearly, as timing reads the table), plus the completion delay from the data's 50 percent crossing, measured in a point with the gate held open and the data at the early end of pass 0's window, the condition of the data-to-output table. Taken at a point placed at the setup time instead, the completion would count the setup's push-out a second time, since timing subtracts the table's delay. The 50 percent delay of the open-gate point is recorded beside it. The setup tables therefore run first: ``hungflop run`` runs them before the search, and the search takes them from the cache, as ``hungflop deck`` does.

Search
------

Each data edge is searched in a session of its own, the two side by side; a session loads the models once and loops inside its control block. Pass 0 lays 24 offsets over 500 ps; each later pass lays 12 over a window ten times narrower, centred on the first change of final value, down to a window of 5e-17 s in pass 7. Pass k runs at accuracy level min(k, 4). Level k sets reltol 1e-6 × 10^−k, abstol 1e-15 × 10^−k, gmin 1e-15 × 10^−k and vntol 1e-9 × 10^−min(k, 4), with a largest step of 1 ps.

asap7's pass 0 spans 100 ps about −20 ps (the corner list), so its pass 7 spans 1e-17 s, and its vntol stays at 1e-9 V at every level (``search::vntol_floor``). Newton's iterations on its cells grow steeply below that; the first 300 ps of a preamble of DFFHQNx1_ASAP7_75t_R at level 4, run by hand with vntol alone changed:

.. list-table::
   :header-rows: 1

   * - vntol
     - seconds
     - time points, accepted and rejected
     - Newton iterations
   * - 1e-9 V
     - 2.7
     - 998 and 52
     - 4,282
   * - 5e-10 V
     - 3.9
     - 998 and 59
     - 6,098
   * - 3e-10 V
     - 5.5
     - 1,013 and 65
     - 8,183
   * - 1e-10 V
     - 22.7
     - 1,473 and 283
     - 36,136

At level 0, vntol at 1e-11 V took 21.7 s where 1e-9 V took 0.5 s, while reltol, abstol or gmin two decades tighter cost at most 1.1 s. A Newton error of 1e-9 V over the data's slope (0.7 V in 50 ps) moves an offset by 7e-20 s, three decades inside pass 7's window.

The tolerance check searches the two deepest fitted passes of each edge again one level tighter, in two point sessions an edge side by side: the first on its old centre, the second centred on the first one's new bracket, since the balance point itself moves by about 1e-16 s from one level to the next. Method one is fitted again with those passes in place of the searched ones, and its tau must move less than 2 percent. When it moves more, the deeper pass of the pair is taken to be below the numerical floor and the next pair is checked, once; since method one fits both edges at once, that second attempt checks both edges, an unchanged pair's points taken from the first. A second attempt whose pair again holds a pass below the floor is a miss. A rerun that ngspice cannot finish is a miss too, named with its run folder and the log's error; the cell leaves the library.

The data time is the netlist sum of a base time, one correction per pass and the offset within the pass, because ngspice passes ``$&`` values with 6 significant digits; hungflop forms each offset from the same 6-digit strings that ``alterparam`` received.

The search runs all eight passes; the numerical-floor rules are applied to the recorded passes afterwards, and passes below the floor are kept in the record and left out of both fits. A pass is below the floor when it and the pass above it each lengthen the deepest resolution time by less than half of tau·ln 10, when its own slope of r against ln distance on either side of the balance point departs by more than a quarter from that side's median slope in the passes above it (each side alone, since a latch's two sides rise with slopes 7 to 28 percent apart; a side with fewer than three resolved points in a pass has no slope there and is left to the other rules: beside a silent side, a bracket near the edge of the window leaves one or two, as on pass 6 of sg13g2_dfrbp_1's rising edge), or when its bracket, searched again one level tighter in the tolerance check, moves by more than a quarter of its window (``fit::BRACKET_SHIFT``) and its points there, each measured from that level's own balance point, depart from the searched r at the same distance by more than the unseen-offset bound. Within one level the deep passes agree with each other, so only a change of level shows the last: on sky130_fd_sc_hd__dfxtp_1 pass 6 moved by 0 and 1/6 of its window and pass 7 by 1/3 and 2. A tighter level may also move the whole curve: on sg13g2_dfrbp_1's rising edge pass 6 moved by half its window and pass 7 by the same 2.1e-16 s, while r at equal distances from each level's own balance point agreed within 1 ps, so pass 6 still resolves its offsets. Both levels' balance points are taken from the deepest pass searched again, and points within 10 of its bracket widths are not compared, so that pass is judged by its shift alone (``fit::reruns``). When the tolerance check's deeper pass falls below the floor this way, the next pair up is checked; a point already simulated at that level is taken from the first attempt. Where the shallower pass searched again holds no change of final value, every point on one side, the tighter level's balance point lies outside its window: that attempt refits nothing, the pass and those deeper lie below the floor, and the next pair up is checked (on DFFHQNx1_ASAP7_75t_R both edges' pass 6, whose window is 1e-16 s, lost its bracket at level 5); on the last attempt it is a miss.

A censored point is never taken for the floor: a pass holding one has an unknown depth, so neither the lengthening nor the scatter rule judges it, and it stays out of the first tau of the fitted range. A fitted censored point whose bound lies below the end that the resolved points give fails the session: the watch was too short.

Fits
----

Both methods fit the same range, from 4 tau (a first line through the deepest half of the passes) to the deepest resolution time every active side reaches. The range first started at 2 tau; on sky130_fd_sc_hd__dfxtp_1 the output's curve still bends there (local slope 54 to 63 ps from r = 150 to 300 ps against 65 to 70 ps beyond), and from 2 or 3 tau the line missed unseen offsets near the start by up to 16 ps. Beside a silent side the range ends no deeper than the active side's points at least 10 bracket widths from the balance point: the balance point is the midpoint of the deepest bracket and may sit half a bracket width off, an error that two active sides cancel and one does not. On sky130_fd_sc_hd__dfxtp_1 only the early side of each data edge, where the new value is captured, shows at the output: on the late side Q keeps its old value while the master resolves, so that side's window at the output is zero.

Method one counts, at eight resolution times spread over the range, the width of offsets still unresolved, each point standing for its grid cell less what deeper passes cover, with the outermost unresolved point on each side counting only its part inside the boundary interpolated in r against ln distance. A line through ln W against r gives tau and T_w. Method two draws 6 × 10^4 offsets over the window whose interpolated resolution times lie in the range, histograms them in 25 bins, and takes tau from the slope of the log counts and T_w from a line through ln window against r at the swept points. The Liberty file carries method one.

Tables
------

Clock-to-Q, transition, setup and hold tables and pin capacitances come from ``src/tables/`` (one file a concern: the kit's tables, delay tables, constraint bisection, capacitance, grid refinement) and its decks, on the kit's own index grids, with a midpoint added wherever interpolation between simulated points misses a simulated midpoint by more than 5 percent or 2 ps. Setup and hold are bisected to 0.5 ps or 1 percent: a separation passes when the output stores the right value and its clock-to-Q is at most a kit's factor times its value at a long separation. The factor is chosen once for each kit; for sky130 it is 1.15, the one that brings both setup and hold of sky130_fd_sc_hd__dfxtp_1 nearest the kit's tables (at 1.10 setup lay a median 15.9 percent from the kit's; at 1.20 hold lay 17.4 percent off). The rest of the gap is at the 1.5 ns clock slew, where our clock-to-Q tables too sit 26 to 31 ps from the kit's: the clock's trip point differs, not the setup definition.

A flop with an active-low clear and an inverted output (sg13g2_dfrbp_1) holds the clear high in every bench but its own, and loads the inverted output as the output, each at the table's load; both outputs are timed in the same transients, and the inverted output's tables follow its own sense. The clear arc is timed from the clear's fall in each of the four states of clock and data, every one from a stored 1, in one transient a grid point, and each output's delay and transition tables take the largest of the four, each on its own: on sg13g2_dfrbp_1 the output falls slowest with the clock low, and where two states' delays nearly tie their transitions can differ by 40 percent, so the transition of the slowest state alone jumps from one grid point to the next. The output's arc is written as ``clear`` and the inverted output's as ``preset``, as the kit writes them. Recovery and removal are bisected like setup and hold, with the clear as the pin under test and the data held high. Recovery passes when edge B, after the release, stores the 1 within the kit's factor of its clock-to-Q at a long separation. Removal passes when the cleared output stays low: it ends within 10 percent of the supply of ground and never rises past it, so edge B, before the release, stored nothing.

A flop with QN alone (DFFHQNx1_ASAP7_75t_R) is timed on QN, which carries the table's load: edge B's capture of a 1 is QN's fall and edge C's capture of a 0 its rise, and setup and hold read QN's final level as the inverse of the value stored. Its ``ff`` group keeps QN's state, as the kit's own Liberty writes the cell, ``ff ("IQN", "IQNN")`` with ``next_state : "!D"``, and QN's function is IQN; the writer fails on an output whose function names no state variable of its cell. The kit's indexes of INVx1_ASAP7_75t_R are in the flow's gzipped INVBUF Liberty of the corner, which is read through ``zcat``; a missing ``zcat``, a file it cannot read and a cell that two of a corner's files hold each fail, naming the file.

A latch's tables are timed against its gate. Gate-to-output (``rising_edge``, the opening edge) takes the clock-to-Q stimulus with the gate as the clock: pulse A stores 0, the data rises while the latch is closed, and the preamble records the closed latch with the data already at its new value, so that each point's opening edge B moves the output; the transparent state a latch idles in before its closing edge could not start such a point. Data-to-output (``combinational``, ``positive_unate``, index_1 the data slew, index_2 the load) holds the gate high and starts from the operating point, with the data rising and falling. Setup and hold (``setup_falling`` and ``hold_falling``, index_1 the data slew, index_2 the gate slew) are bisected against the closing edge's 50 percent point with the flop's stop rule and the kit's factor, from a preamble that opens the gate and records the open latch at the stored level. Setup moves the data to the value to store k quanta before the closing edge and times the output from that data edge; hold brings the value to store while the latch is open, takes it away k quanta after the closing edge, and times the output from the first move, so a glitch past half the supply fails the separation through its later crossing. The latch group names its state variables as the kit's Liberty does: IQ and IQ_N on sky130, IQ and IQN on ihp-sg13g2.

Timing and MTBF
---------------

``designs/sync2.v`` is the two-flop synchronizer: the asynchronous input ``async_in`` into the register ``first``, whose output wire ``first`` feeds ``second`` (the mapped instances are named ``first_reg`` and ``second_reg`` after the wires they drive). A flip-flop whose written ``ff`` group has a ``clear`` or a ``preset`` takes ``designs/sync2_reset.v`` instead, the same two stages with an active-low asynchronous reset ``reset_n`` that clears both. ``sta/map.tcl`` maps the design with Yosys onto the written library with every cell but the one under test and the kit's inverter marked dont_use (``dfflibmap``), and fails when a cell of Yosys's own remains. ABC refuses a library whose only combinational cell is an inverter, so an inverter that ``dfflibmap`` places is mapped onto the kit's by a techmap rule instead. On a flop with ``clear : "!RESET_B"`` and both Q and Q_N, such as sg13g2_dfrbp_1, ``dfflibmap`` (Yosys 0.69) takes Q, ties ``reset_n`` straight to both RESET_B pins, places no inverter, and leaves each Q_N on a wire of its own that nothing reads. Yosys's own ``rename -wire`` looks at a cell's first output only, which there can be that Q_N wire, so the script names each instance after the one wire of the design that it drives. ``sta/synchronizer.tcl`` reads the library and the mapped netlist into OpenSTA, creates the clock with the given period and the bench's clock slew, holds the reset inactive with ``set_case_analysis 1`` (its clear arcs and its recovery and removal checks then leave the analysis), refuses any other input, and reports the path from ``first_reg``'s clock pin to ``second_reg``'s data pin with ``report_checks -digits 6``. Its setup slack is the resolution time t = period − t_co − t_su; ``src/sta.rs`` reads it, with the report's lines, in the library's time unit, and fails naming the report when the slack line or any part of the path is missing or a line of the path does not parse, and naming the log when OpenSTA warned: a warning can change what is timed, as a timing type it does not know drops the setup arc.

On a flop with QN alone, ``dfflibmap`` places an inverter after each QN, which the techmap rule maps onto the kit's, so wire ``first`` is driven by the inverter ``first_inv`` and the path runs through QN and that inverter to the second stage's D: t = period − t_co − t_inv − t_su, every term a line of the report. ``src/sta.rs`` fails on a path whose rows' delays do not add up to its arrival or its required time, so no line of the path is lost.

A latch has no arc from its closing edge, so its synchronizer is timed otherwise. ``designs/latch2.v`` holds two latches, ``first`` transparent while the clock is high and ``second`` while it is low, so that the second closes half a period after the first. ``sta/map.tcl`` maps it as it maps the flops: Yosys 0.69's ``dfflibmap`` places the cell under test for both latches and an inverter on the second one's enable, which the techmap rule turns into the kit's. ``src/sta/latch.rs`` fails unless the mapped netlist holds the two latches and the inverter alone, the first taking ``async_in`` and enabled by the clock, the second taking ``first`` and enabled on the same pin through the inverter.

``sta/latch_synchronizer.tcl`` propagates the clock, so that the inverter's delays reach the second latch's enable, and gives the clock port and ``async_in`` the bench's clock slew, the middle clock-slew index of the kit's GATE-to-Q table (a propagated clock ignores ``set_clock_transition``). The first latch's setup time t_su,1 comes from OpenSTA itself: the margin of its setup check at the first latch's data pin, for each data edge, with both pins at that slew, which OpenSTA interpolates in the written setup_falling table. The input delay of each edge is half the period less that margin, so the data arrives at the first latch's setup time before its closing edge, the latest data that still passes normally. The script reports that check for each edge and the path from the first latch's data pin to the second latch's, with ``report_checks -digits 6``.

Data that reaches an open latch borrows time, and OpenSTA prints time-borrowing lines under each latch check. ``src/sta/latch.rs`` reads every line of both checks of each edge with nom, fails naming the report on a line it does not know, a missing line or a missing section, and computes the resolution time after the first latch closes term by term:

    t = period/2 + t_inv − t_su,2 − (t_DQ − t_su,1)

.. list-table::
   :header-rows: 1

   * - Term
     - Report lines
   * - period/2
     - the second latch's nominal pulse width
   * - t_inv
     - the second latch's clock network delay (the inverter's delay to its opening edge) and the clock latency difference (its closing edge's less its opening edge's); OpenSTA omits the latter when it is zero
   * - t_su,2
     - the second check's library setup time
   * - t_DQ
     - the rows from the first latch's data pin to the second latch's
   * - t_su,1
     - the first check's library setup time

The parser holds t to the margin that the time-borrowing lines give, max time borrow less actual time borrow plus the slack: the slack is zero while the second latch borrows within its limit, positive when the data arrives before it opens and negative when it arrives after its closing edge less its setup time. It also holds each row to the row before it, each max time borrow to its pulse width and latency difference less its setup time, the arrival to the first latch's setup time before its closing edge, and the second latch's opening edge to the first's closing one, each within the rounding of the printed values it takes. The lesser t of the two data edges is the synchronizer's. The first latch holds the state in its own loop from its closing edge to the end of t, so a latch's MTBF counts all of t at its tau, and the MTBF report prints each term with its lines. ``timing::the_latch_resolution_time_by_hand`` adds the terms by hand on a committed report of a made-up library with round numbers (``tests/cases/liberty/latch.lib``). After OpenSTA 3.1.0 has reported the check at the first latch's data pin, it finds no path from that pin, so the script reports the paths from the first latch first.

``hungflop mtbf`` takes tau and T_w from the written Liberty (method one) and method two's from the cached run, and computes

    ln MTBF = t/tau − ln T_w − ln f_c − ln f_d

as a logarithm throughout, since t/tau reaches thousands for fast cells at slow clocks and e^x overflows past 709. f_d is the number of data transitions per second; a data input toggling at frequency f has f_d = 2f. N synchronizers have MTBF/N. Each cell's verdict against the required MTBF is that of its worst corner present. The report prints t with the OpenSTA lines it came from.

The formula holds while the master holds the state for the whole of t. A flip-flop's master reopens at the falling clock edge, and from there the slave's own loop resolves what is left, with its own tau. The exponent is then to be split at that edge:

    ln MTBF = t_m/tau_m + t_s/tau_s − ln T_w − ln f_c − ln f_d

with t_m the part of t before the falling edge, t_s the rest, tau_m the master's tau that the bench measures, and tau_s the slave's. When tau_s equals tau_m this is the formula above; a slave slower than its master makes the single-tau MTBF too long, by a factor that grows with t_s. tau_s is to be measured with the clock low by a handoff bench, the metastability bench with the clock falling while the master is still unresolved and fitted beyond the handoff, and written into the Liberty beside tau; that bench is to get the master's proofs. None of this is built yet: the split formula is coded (``mtbf::ln_mtbf_split``, tested with unequal taus in both orders) but unused, and until tau_s is measured the report counts all of t at the master's tau and says so. ``hungflop:review:slave_tau`` stands in ``signoff/pending``.

Direct count
------------

``hungflop prove mtbf`` counts unresolved offsets directly and turns the count into an MTBF of its own. On each data edge a uniform grid of 121 offsets is laid at the step h that makes the measured fit's predicted count 100 at the first deadline, over the unresolved interval there with a tenth of it to spare on each side, and shifted half a step from the fitted offset nearest the interval's centre; the deeper passes' offsets, far denser than h near the balance point, fall where they fall, and the report prints the least distance from a grid offset to any fitted one. The deadlines are where the predicted count is 100, 50 and 25: the first at the start of the fitted range, the others tau·ln 2 and tau·ln 4 later, all inside the range. Each offset runs at its pass's level and with its pass's watch, as the unseen offsets do. A shorter watch hides points: while the master resolves, Q rests at its old value, so a point on the capturing side still unresolved when the transient ends looks like a quiet point of the silent side. Watched only 20 ps past the last deadline, the grid counted 7 to 30 percent too few (``hungflop prove mtbf`` on the working tree before that change, 2026-12-21), and a point more than two steps before the balance point that keeps its old value now fails the count. At each deadline the mean count n of the two edges and the step h give 1/(f_c · f_d · n · h), which must lie within 5 percent plus 2 counts of the MTBF that the MTBF code reports from the written Liberty for the same t; f_c = 1 GHz and f_d = 10^8 per second cancel when the code is right, and a fault in how it takes them does not.

Timed path
----------

``hungflop prove path`` simulates the mapped synchronizer in ngspice (``decks/synchronizer.sp``, with the drives, options and measurements of the clock-to-Q bench), wired as the mapped netlist: the design's reset is held at the supply for the whole point, and an output pin that the netlist leaves unconnected or on a wire nothing else touches (Q_N where Yosys took Q) gets a net of its own, which the recorded state includes after the first stage's output. It compares the arrival at ``second_reg``'s data pin, 50 percent output after 50 percent clock, with OpenSTA's, for each output edge. At the design point, the bench's clock slew with the second stage's data pin as the only load, each edge must be within 10 percent. At one grid point of the tables, the middle clock-slew index and the first load index from the middle up that exceeds the data pin's capacitance, each edge must be within 1 ps: OpenSTA gets ``set_load`` on wire ``first`` so that the load with the data pin is the index value, and ngspice runs the first stage alone into a capacitor of that value, where the table is exact. With the second stage's pin and a capacitor beside it instead, the rising edge missed by 2.24 ps: the pin's Liberty capacitance is its charge over a full swing (1.83 fF), while up to the output's 50 percent crossing it loads the first stage like 1.47 fF rising and 1.51 fF falling (matched against plain capacitors in ngspice runs of the design point, 2026-12-21). Where a flop has QN alone, the kit inverter after the first stage's QN drives wire ``first``: the deck holds it between the stages, the recorded state holds the net between QN and the inverter after wire ``first``, and at the grid point the first stage and that inverter run alone into the capacitor, whose value is a load index of the inverter's table. There no table is exact: QN's load is the inverter's input and the inverter's input slew is QN's transition, both off the grids.

Plots
-----

``hungflop run`` writes three SVG plots for each flip-flop into ``build/plots/PLACE/CORNER/CELL/``: ln window against resolution time with both methods' points and fitted lines (``window.svg``), method two's histogram of resolution times with its tau line (``histogram.svg``), and the residuals of both methods (``residuals.svg``). ``doc/window.svg`` is the first of these for sky130_fd_sc_hd__dfxtp_1 at nominal, generated by ``hungflop run --sample ci`` and copied unchanged; its first line names the generator.

Proofs
------

.. list-table::
   :header-rows: 1

   * - Proof
     - Measured by
     - Bound
   * - tolerance
     - the two deepest fitted passes searched again one level tighter, method one fitted again
     - tau moves under 2 percent
   * - unseen offsets
     - 8 offsets an edge midway between grid points, simulated at their pass's level
     - within 5 percent or 2 ps
   * - second simulation
     - a plain deck with one literal data time at two offsets of the deepest fitted pass
     - tau within 5 percent
   * - setup against the kit
     - median over the setup rows of sign-off's reference table
     - 10 percent (extracted netlist), 25 percent (plain netlist)
   * - direct count
     - 121 offsets an edge on a uniform grid, counted at three deadlines, against the MTBF from the written Liberty
     - 5 percent plus 2 counts at each deadline
   * - timed path
     - the mapped synchronizer in ngspice against OpenSTA's arrival at the second stage
     - 10 percent at the design point; 1 ps at one grid point, each edge

The tolerance check and the unseen offsets run in ``hungflop run`` with the fits; a cell and corner that misses either bound, or whose check cannot run, is left out of the library, named with its miss, and the run exits 1. The tolerance check's bound and its second attempt are those of Search. The unseen offsets lie midway between neighbouring grid points of a fitted pass, on a side active at the output, at predicted depths spread evenly over the fitted range, and never on a grid point of any pass; each is simulated at its pass's accuracy level and with its pass's watch. In the run, method one predicts r = tau·ln(a/d) there, with d the offset's distance from the balance point and a the window at r = 0 of its side of its data edge (the report's edge window at r = 0). The prediction must lie within 5 percent of the simulated r or within 2 ps of it, whichever is wider, and fewer than 16 offsets in all is a miss, as is an offset that gives no resolution time to judge: unresolved when its pass's watch ends, quiet, or on the wrong side of the balance point. The setup median is the median relative error of our setup against the kit's over the setup rows, within 10 percent for sky130's extractions and 25 percent for the other kits' plain netlists. It reads the table of the kit's CI configuration for the CI sample (``build/signoff/ci-ihp-sg13g2/models/reference.nominal.csv`` for ihp-sg13g2) and of the kit's whole-library configuration otherwise; sign-off checks the library of each kit's default netlist only, so sky130's plain netlist has no setup median. Each proof judges every chosen cell, or kit and corner, even when an earlier one's inputs are missing, and then fails naming each that could not run. The direct count's and the timed path's bounds are set out in their sections. ``hungflop prove`` fails when a bound is missed, and also when ``signoff/pending`` holds a row for one of its proofs, since an accuracy gate may not stand on the list of open items.

``hungflop prove unseen`` and ``hungflop prove mtbf`` judge the written model: they take tau and T_w from the cell's ``metastability_tau`` and ``metastability_window`` in ``build/lib/PLACE/CORNER.lib``, scaled by the library's ``time_unit``, not from the fit held in memory, so that a unit fault between the fit and the file fails them. A missing library, cell or attribute, or a value that does not parse, fails the proof naming the file. At an unseen offset the window that the offset stands for is delta = distance·T_w/a_side, in which a written T_w would cancel against the side's coefficient a_side; the prediction tau·ln(T_w·s/distance) therefore takes the written T_w times the side's share s = a_side/T_w of method one's fit to the cached runs, and a factor k in the written window moves every prediction by tau·ln k. ``hungflop run`` checks the same offsets against its fit before it writes the library, and a unit test holds the written tau and T_w to method one's record to the ten digits written.

Results
-------

sky130_fd_sc_hd__dfxtp_1 at the nominal corner (tt, 1.80 V, 25 C). The extracted figures come from ``hungflop run --sample ci`` in ``.ci/run`` on a clean clone of commit 9662c97, 2026-12-21, on 2 cores (``taskset -c 0,1`` on an 8-core machine); the plain ones from ``hungflop run --cell sky130_fd_sc_hd__dfxtp_1 --corner nominal --netlist plain`` at commit 8e229b7, the same day, on 4 of the 8 cores.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tau, method one
     - tau, method two
     - T_w, method one
     - T_w, method two
     - Fitted range
   * - extracted
     - 67.04 ps
     - 65.80 ps
     - 7.304 ps
     - 7.447 ps
     - 260 to 628 ps
   * - plain
     - 41.97 ps
     - 41.54 ps
     - 5.541 ps
     - 5.587 ps
     - 159 to 294 ps

On the extraction, method one's window at r = 0 is 7.81 ps on the rising data edge and 6.77 ps on the falling one, all on the side that captures the new value. One level tighter, pass 7's bracket moved by 1/3 of its window on the rising edge and by 1.58 windows on the falling one, so pass 7 of both edges lies below the floor, and the tolerance check's second attempt, with passes 5 and 6 of both edges one level tighter, moved tau by 0.631 percent. All 16 unseen offsets lie within their bound, the worst at 64 percent of it.

Recorded state against power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same cell and corner on the bench that started every transient from power-up (``hungflop run --sample ci`` at commit c5775f6, 2026-12-21, on 8 cores; its figures equal those of the ``.ci/run`` of commit aa363c2, from which its seconds a point come) and on the recorded-state start (the ``.ci/run`` above):

.. list-table::
   :header-rows: 1

   * - Figure
     - From power-up
     - From the recorded state
   * - normal clock-to-Q, data rising
     - 321.165 ps
     - 321.328 ps
   * - normal clock-to-Q, data falling
     - 333.950 ps
     - 333.961 ps
   * - tau, method one
     - 66.953 ps
     - 67.044 ps
   * - tau, method two
     - 65.566 ps
     - 65.804 ps
   * - T_w, method one
     - 7.327 ps
     - 7.304 ps
   * - T_w, method two
     - 7.314 ps
     - 7.447 ps
   * - fitted range
     - 273.4 to 629.4 ps
     - 259.8 to 628.0 ps
   * - passes below the floor
     - falling edge's pass 7
     - pass 7 of both edges
   * - tolerance check
     - 0.165 percent (rising edge's passes 6 and 7, falling edge's 5 and 6)
     - 0.631 percent (passes 5 and 6 of both edges)
   * - worst unseen offset, share of its bound
     - 61 percent
     - 64 percent
   * - setup against the kit, median
     - 9.87 percent
     - 9.87 percent
   * - seconds a point at levels 0, 1, 2, 3, 4 and 5
     - 1.7, 2.3, 3.0, 5.4, 7.4, 11.9
     - 2.2, 2.1, 2.8, 4.0, 5.3, 6.3

The normal clock-to-Q with data rising grew by 0.16 ps: two stack nodes of each instance drift by leakage while the clock is low (Bench), and the two starts leave them a different time since the clock's fall. Method one's tau and T_w moved by 0.14 and 0.32 percent. One level tighter the rising edge's pass 7 moved by 1/3 of its window, where from power-up it moved by exactly the bound and stayed, so the tolerance check's second attempt took passes 5 and 6 of both edges; the range starts at 4 taus of a first line through the deepest half of the fitted passes, which moved with them. Method two's T_w moved by 1.8 percent with its range; the library carries method one. A point at level 4 costs 5.3 s where it cost 7.4: the power-up and the first clock cycle are gone, and the transient ends 0.76 ns earlier. Level 5 costs 6.3 s where it cost 11.9, with vntol at 1e-13 V in place of 1e-14 V. Level 0 grew, since each session now runs one or two preambles at level 4 whose seconds are shared among its points; the seconds are those of one session each, with sessions sharing the two cores. The setup tables lie as far from the kit's as before. The table sessions gained less: a clock-to-Q point costs about 0.9 s before and after, most of it outside the transient, and a setup or hold session about 15 percent less.

On the plain netlist tau is 0.63 of the extraction's, whose wiring capacitance loads the loop (see Netlists). Both normal points converge at every level 0 to 5, and the tolerance check, with the rising edge's passes 5 and 6 and the falling edge's 4 and 5 at level 5, moved tau by 0.033 percent. The rising edge's pass 7 and the falling edge's passes 6 and 7 lie below the floor: their slopes of r against ln distance depart by more than a quarter from the median of the passes above (the rising edge's pass 6, with two points on the side that captures, has no slope and is left to the other rules, which pass it). The range therefore ends at 294 ps, and only 7 of the 16 unseen offsets the proof needs could be placed in it, each within its bound; the cell misses that proof on this netlist, and the run writes no plain library. The floor is the simulator's at level 4: with the same decks run by hand with passes 5 to 7 at level 5, passes 6 and 7 of both edges lie on the line (slopes 44.4 and 38.7 ps rising, 41.2 and 33.2 ps falling, against medians of 44.7 and 41.2 ps), and no pass is marked (``fit::recorded::the_plain_netlists_deep_passes_straighten_one_level_tighter``, on the recorded sessions in ``tests/cases/sessions/``). The search stops at level 4; the plain study stands in ``signoff/pending`` with these figures.

sg13g2_dfrbp_1 at ihp-sg13g2's nominal corner (tt, 1.20 V, 25 C), on the kit's plain netlist: ``hungflop run --kit ihp-sg13g2 --sample ci`` at commit 4d06c7a with the kit's flop and inverter marked as the sample in ``config/cells.txt`` (not committed), 2026-12-21; the search, tolerance and table sessions came from the cache of that day's earlier runs, whose decks are unchanged, and the unseen offsets were simulated. The proofs, the sign-off and the MTBF below ran on that library the same day.

.. list-table::
   :header-rows: 1

   * - Figure
     - sg13g2_dfrbp_1
   * - tau, methods one and two
     - 61.19 and 60.79 ps
   * - T_w, methods one and two
     - 13.96 and 14.08 ps
   * - fitted range
     - 241.1 to 611.2 ps
   * - normal clock-to-Q, data rising and falling
     - 281.41 and 259.87 ps
   * - passes below the floor
     - the 7th of each edge
   * - tolerance check
     - 0.301 percent (second attempt: passes 5 and 6 of both edges)
   * - unseen offsets
     - 16 of 16 within their bound, the worst at 23 percent of it
   * - second simulation (a plain deck at two offsets of pass 5)
     - 63.18 ps, 3.26 percent above method one
   * - seconds a point at levels 0 to 4
     - 1.9, 1.8, 2.2, 2.6, 4.4
   * - ``signoff run signoff/ci-ihp-sg13g2.toml``
     - SIGNOFF PASS; median error against the kit's tables 2.83 percent in delays and slews, 1.95 percent in constraints
   * - ``hungflop prove setup``
     - 1.45 percent over 32 rows (bound 25)
   * - ``hungflop prove path``, design point
     - 1.894 and 1.539 ps off OpenSTA (bounds 28.2 and 25.9 ps)
   * - ``hungflop prove path``, grid point of 39 fF
     - 0.000 and 0.005 ps off OpenSTA (bound 1 ps)
   * - ``hungflop mtbf --clock 100MHz --data-rate 1e7 --synchronizers 1000 --required 10y``
     - t = 9649.875 ps from OpenSTA, 7.01e53 years
   * - ``hungflop prove mtbf``
     - counted over reported MTBF 1.022, 1.005 and 1.005 at t = 241.1, 283.5 and 325.9 ps (allowed 0.07, 0.09 and 0.13 off 1); 242 points, 15.1 CPU minutes

Only the early side of each data edge shows at the output, as on sky130. One level tighter, the rising edge's pass 6 bracket moved by half its window and pass 7's by the same 2.1e-16 s, while r at equal distances from each level's own balance point stayed within 0.03 of the unseen-offset bound: the whole curve moved, and pass 6 stays fitted. Pass 7, the deepest pass searched again, has nothing deeper to place its balance point at either level and lies below the floor. Under the earlier rule, which took every bracket shift past a quarter of the window for the floor, passes 6 and 7 of the rising edge lay below it, the range ended at 474.0 ps, 3.5 taus past its start, and held only 13 of the 16 unseen offsets the proof needs, so the cell was left out of the library (tau 60.98 and 60.44 ps, T_w 14.27 and 14.18 ps, tolerance 0.417 percent, from the same sessions at commit 8e229b7). The plain deck's tau is a local slope between two points of pass 5, as on sky130 (``tests/second_simulation.rs``); it was run by hand with ``prove::second_simulation`` and has no test, since CI does not run the kit. A first version of the tables loaded Q_N as Q in every point, and the timed path found Q 10.0 ps slower at 39 fF than the synchronizer, which leaves Q_N open, makes it; each output is now timed with the other unloaded. The tables of both cells cost 40.0 CPU minutes (the user and system time of a run at commit d35a654 with the search cached): the clear arc's two loads, 364 grid points of four states each, about 40 percent of it, the clock-to-Q grid's two loads a quarter, the six constraint tables the rest.

Cost of ``.ci/run`` on 2 cores, before (clean clone of commit aa363c2) and after (clean clone of commit 9a54f9c) the recorded-state start, and at commit 1ab258b with the ihp-sg13g2 benches, the latches and the Norton table supplies, all on 2026-12-21 with ``taskset -c 0,1`` on an 8-core machine and an empty HOME:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU minutes, from power-up
     - CPU minutes, from the recorded state
     - CPU minutes, commit 1ab258b
     - Budget
   * - build
     - 2.5
     - 2.6
     - 3.1
     - 8, with the tests
   * - characterization of the sample
     - 32.0 (1062 s wall)
     - 26.4 (851 s wall)
     - 34.2 (1102 s wall)
     - 25, with the direct count and timed path
   * - direct count and timed path
     - 15.9
     - 8.6
     - 9.5
     -
   * - tests
     - 3.3
     - 8.5
     - 15.0
     -
   * - sign-off, the loop-length fault's characterization of dfxtp_1 most of it
     - 34.8
     - 23.6
     - 31.4
     - 17
   * - whole run
     - 88.5 (2869 s wall)
     - 69.7 (2247 s wall)
     - 93.2 (2997 s wall)
     - 100, of which 44 for the other two kits' samples and 6 of margin

The budget gives each part of CI its share of 100 CPU minutes, so that CI ends within 60 minutes on 2 cores with all three kits. The sky130 sample misses its share: at commit 1ab258b 43.7 CPU minutes for its characterization, direct count and timed path against 25, and 31.4 for sign-off against 17 (``hungflop:ci:sky130_sample_cpu``). Its figures did not change, but its characterization and sign-off grew by 7.8 CPU minutes each against commit 9a54f9c. The table benches' Norton supplies are one cause; the other six cores of the machine were simulating during that run, and the two were not told apart. The tests grew by the open-gate points of both latches at every level, beside the normal points of sg13g2_dfrbp_1 and the test that runs the other test files again. No ihp-sg13g2 or asap7 part runs in CI yet. A clock-to-Q table point spends most of its 0.9 s outside its transient; loading sky130's models takes about 6.5 s of a session (``ngspice -b`` of a deck with ten 10 ps transients, 6.8 s in all, 2026-12-21).

The faulted netlist of ``tests/faults/dfxtp_loop_length.patch`` (the master loop's forward inverter at twice its channel length), characterized by the fault's build in sign-off's copy of the project (the ``.ci/run`` above), gave tau 122.31 ps and T_w 8.944 ps by method one over 482.6 to 700.2 ps, with the rising edge's passes 5 to 7 and the falling edge's pass 7 below the floor. An unseen offset on the falling edge's late side never left its final band, and only 10 of the 16 could be simulated, so the cell left the library, which then held sky130_fd_sc_hd__inv_1 alone, and sign-off's rebuilt check found it changed.

Latches
~~~~~~~

sky130_fd_sc_hd__dlxtp_1 (extracted) and sg13g2_dlhq_1 (the kit's netlist) at nominal, from ``hungflop run --cell CELL --corner nominal --jobs 2`` (with ``--kit ihp-sg13g2`` for the second) on a clean clone of commit a0b41cb, 2026-12-21, one after the other on 2 of the machine's cores; both ran again at commit bf89e36 the same day, with the floor rule of ``fit::reruns``, and gave the same figures. The normal completions are given after the closing edge's 50 percent crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130_fd_sc_hd__dlxtp_1
     - sg13g2_dlhq_1
   * - gate and data slew of the bench
     - 0.1225 ns
     - 0.3294 ns
   * - setup at those slews, data rising and falling
     - 195.51 and 26.76 ps
     - 153.71 and 35.23 ps
   * - D-to-Q with the gate open, 50 percent, rising and falling
     - 351.20 and 266.73 ps
     - 253.45 and 229.72 ps
   * - D-to-Q completion with the gate open, rising and falling
     - 390.52 and 282.78 ps
     - 273.03 and 243.64 ps
   * - normal completion, high and low
     - 195.01 and 256.02 ps
     - 119.32 and 208.41 ps
   * - tau, method one and two
     - 60.87 and 60.21 ps
     - 56.81 and 56.78 ps
   * - T_w, method one and two
     - 17.62 and 17.47 ps
     - 14.82 and 14.78 ps
   * - fitted range
     - 234 to 757 ps
     - 213 to 572 ps
   * - passes below the floor
     - pass 7 of both edges
     - rising edge's pass 7, falling edge's 6 and 7
   * - tolerance check
     - 0.573 percent (passes 5 and 6 of both edges)
     - 0.203 percent (rising edge's passes 5 and 6, falling edge's 4 and 5)
   * - unseen offsets within their bound
     - 12 of 16
     - 14 of 16
   * - seconds a search point at levels 0, 1, 2, 3, 4 and 5
     - 1.0, 1.1, 1.4, 1.9, 3.1, 5.2
     - 1.4, 1.8, 2.5, 3.0, 4.0, 6.0
   * - wall time of the run
     - 598 s
     - 680 s

Both sides of a latch's balance point show at the output, since Q follows the storage node: on the late side it moves toward the new value before it returns. On both cells the late side's r rises against ln distance more steeply than the early side's, by 7 to 28 percent in each of passes 3 to 6 where both sides hold three points or more (the rising edge of sg13g2_dlhq_1: 51 to 52 ps early, 62 to 65 ps late). Neither the load's gate nor the data ramp sets it: with the load's gate held low, and with a 20 ps data ramp in place of 549 ps, passes 3 and 4 of that edge kept 51 to 52 ps early and 61 to 65 ps late (its search deck of commit c7a4ee4 run through pass 5 with either change, 2026-12-21). Method one fits one tau to both sides, so the late sides' unseen offsets miss where the range is long: on sky130_fd_sc_hd__dlxtp_1 one late offset at the range's start lies 20.6 ps under its prediction and three deep ones on the falling edge's late side 37.5 to 54.8 ps over theirs (1.3 to 1.7 bounds); on sg13g2_dlhq_1, whose range ends shallower, only two offsets at its start miss (1.1 and 1.9 bounds, one late). Both cells leave the library, and the bench's figures stand as they are (``hungflop:review:latch_sides``). Method two, which fits the swept points of both sides, agrees with method one's tau within 1.1 percent on both.

The tables' cost in the same runs, in seconds of each session over its grid points: the setup sessions ran first, two side by side, and the others beside the search, all on the 2 cores. A setup or hold point is a bisection, a delay point one transient.

.. list-table::
   :header-rows: 1

   * - Table
     - Grid points
     - sky130_fd_sc_hd__dlxtp_1, s a point
     - sg13g2_dlhq_1, s a point
   * - gate-to-Q
     - 169, 7 × 7 and the midpoints
     - 0.83
     - 0.72, 26 points run again with a longer settle
   * - D-to-Q
     - 169
     - 0.67
     - 0.57, 26 points run again
   * - setup, both data edges
     - 18 (sky130), 32 (ihp-sg13g2)
     - 8.7 (0.60 a run)
     - 4.7 (0.31 a run)
   * - hold, both data edges
     - 18, 32
     - 11.0 (0.75 a run)
     - 5.5 (0.36 a run)
   * - pin capacitance
     - 2 pins
     - 9.0
     - 1.0

No delay grid needed a midpoint added: the worst midpoint of either latch lies within its bound.

asap7
~~~~~

DFFHQNx1_ASAP7_75t_R at asap7's nominal corner (tt, 0.70 V, 25 C): both search sessions, the tolerance check and the unseen offsets of ``hungflop run``'s own functions (``run::search_both`` and ``run::measure``), called by a probe program that is not committed, at commit 960a22f (largest step 0.1 ps), 2026-12-21, on 2 of the machine's cores; ``prove::second_simulation`` on the same cache. ``hungflop run --kit asap7 --cell DFFHQNx1_ASAP7_75t_R --corner nominal --jobs 2`` at commit 6f4feed, with the same sessions from the cache and its tables (below), gives the same figures and leaves the cell out of the library on its unseen offsets.

.. list-table::
   :header-rows: 1

   * - Figure
     - DFFHQNx1_ASAP7_75t_R
   * - normal clock-to-QN, data rising and falling, level 4
     - 56.01 and 56.76 ps
   * - first tau, data rising and falling
     - 9.15 and 7.30 ps
   * - watch from pass 3 on
     - to 546 ps on both edges
   * - tau, methods one and two
     - 13.46 and 12.97 ps
   * - T_w, methods one and two
     - 0.954 and 0.924 ps
   * - fitted range
     - 58.4 to 106.1 ps
   * - passes below the floor
     - 6 and 7 of both edges
   * - tolerance check
     - 1.594 percent (second attempt: passes 4 and 5 of both edges)
   * - unseen offsets
     - 15 placed of the 16 needed, 13 within their bound; two on the late sides miss by 2.7 and 2.5 bounds
   * - second simulation (a plain deck at two offsets of pass 5)
     - 13.27 ps, 1.48 percent under method one
   * - seconds a point at levels 0 to 5
     - 8.1, 8.1, 8.6, 9.3, 9.5, 10.6

tau is about 13.5 ps, not the few picoseconds first expected; the deepest fitted points lie 106 ps, 8 taus, past the normal completion, and the watch holds 36 taus. One level tighter, pass 6 of both edges held no change of final value (all twelve points captured the new value), so the balance point at level 5 lies more than half of that pass's 1e-16 s window from level 4's: passes 6 and 7 lie below the floor, and the check's second attempt took passes 4 and 5. Unlike on the other kits, the late side shows at QN, with a window at r = 0 about a fifteenth of the early side's, and its r rises more steeply than the early side's; method one's single tau misses two of its offsets (simulated 60.3 against 68.3 ps at 4.2e-16 s on the rising edge, 99.2 against 87.0 ps at 8.3e-17 s on the falling one), as on the latches (``hungflop:review:latch_sides``). The cell misses the unseen-offset proof, is left out of the library, and stands in ``signoff/pending`` with these figures.

The step was chosen on the falling edge's pass 5 of a first search at 1 ps, whose tolerance check lost that pass's bracket one level tighter; its offsets run by hand from its search deck with the step and the level changed (completion in ps from the point's start):

.. list-table::
   :header-rows: 1

   * - offset from pass 4's centre
     - level 4, 1 ps
     - level 4, 0.1 ps
     - level 5, 1 ps
     - level 5, 0.1 ps
   * - −2.5e-15 s
     - 301.18
     - 302.86
     - 302.24
     - 302.27
   * - −2.0e-15 s
     - 307.69
     - 310.58
     - 309.50
     - 309.55
   * - −1.5e-15 s
     - 321.39
     - 332.29
     - 327.35
     - 327.56
   * - −1.25e-15 s
     - 353.53
     - never left the old 1
     - 300.16, back to the old 1
     - 299.31, back to the old 1

At 1 ps the level-4 balance point lies 2.5e-16 s later than at 0.1 ps, where levels 4 and 5 agree on that bracket; a quarter of pass 5's window. asap7's largest step is therefore 0.1 ps (``search::step``), which makes a search point cost 8 to 11 s of a core at every level, against 1.3 to 5.7 s at 1 ps: the search and its check took 40 CPU minutes, twice the share the budget gives the kit's whole sample with its sign-off (``hungflop:ci:asap7_sample_cpu``). At 0.1 ps the normal clock-to-QN moved by at most 0.001 ps at any level, and ``bench_levels::normal_points_of_the_asap7_flop_converge_at_every_level`` took 174 s on 2 cores, 5.7 CPU minutes, most of it the two level-4 preambles of each of its six sessions.

The table benches of asap7 take the search's tolerances (ngspice's defaults) but not its 0.1 ps step, which places a balance point to 1e-17 s; a table point times a resolved output. Without a ceiling, the pace's step of a fifteenth of the guessed transition grows past 15 ps at 46.08 fF, and there clock-to-QN came out late. Clock-to-QN of DFFHQNx1_ASAP7_75t_R at the largest load index, from the clock-to-Q bench of commit 496e262 run with each largest step set by hand (2026-12-21):

.. list-table::
   :header-rows: 1

   * - clock slew, QN edge
     - 0.1 ps
     - 1 ps
     - 3 ps
     - 15.9 ps
   * - 5 ps, rise
     - 240.44 ps
     - 240.42 ps
     - 240.30 ps
     - 241.24 ps
   * - 320 ps, rise
     - 288.83 ps
     - 288.84 ps
     - 288.89 ps
     - 290.52 ps
   * - 320 ps, fall
     - 265.67 ps
     - 265.67 ps
     - 265.68 ps
     - 266.19 ps

asap7's table step is therefore at most 3 ps (``tables::Pace``); the five points took 345 s at 0.1 ps and 4 s at 3 ps. The setup and hold bisections start 0.2 ns plus both ramps from the clock edge, where sky130 and ihp-sg13g2 start 1 ns out: the kit's own setup and hold tables of the cell lie within 50 ps of the clock, and at 1 ns most of each run idled before the data edge (the rising setup table's first 9 points took 3.5 minutes at 1 ns, its first 16 took 1.9 minutes at 0.2 ns, and the first three points' brackets overlap).

The tables of both cells, from the run above, whose table sessions ran first on their own at commit 496e262 with the same decks (``tables::characterize``, 2026-12-21, on 2 of the machine's cores); no delay grid needed a midpoint added (the worst midpoint lies at 0.22 of its bound) and no point ran again:

.. list-table::
   :header-rows: 1

   * - Figure
     - DFFHQNx1_ASAP7_75t_R
     - INVx1_ASAP7_75t_R
   * - CPU time of the tables (user and system)
     - 74.3 minutes (2,348 s wall)
     - 9.0 s
   * - setup and hold, both data edges, 49 points each
     - 864 to 1,107 s a table (about 13 runs a point)
     -
   * - delay grid, 169 points in 4 sessions
     - 142 to 175 s a session
     - under 6 s in all
   * - pin capacitance
     - CLK 0.470 fF, D 0.555 fF (20 and 25 s)
     - A 0.615 fF
   * - clock-to-QN at 5 ps and 0.72 fF, QN rising and falling
     - 48.90 and 48.14 ps
     -
   * - setup at 5 ps data and clock slews, data rising and falling
     - 9.05 and 0.80 ps
     -

With the cell left out, the written library ``build/lib/asap7/nominal.lib`` holds the inverter alone, and ``hungflop prove path`` has no flop to time there. Its mapping and timed path were run on a scratch copy of the project whose library holds both cells as the run characterized them (the flop's tables and method one's tau and T_w, written by a probe that is not committed): ``dfflibmap`` (Yosys 0.69) placed an inverter after each QN, the techmap rule mapped both onto INVx1_ASAP7_75t_R (``first_inv`` and ``second_inv``), and the flops kept Yosys's names ``_2_`` and ``_3_``, since each drives a wire of Yosys's own. At the design point OpenSTA's path reads 57.582 ps clock-to-QN, 10.173 ps through the inverter and 4.046 ps setup, t = 928.198 ps at 1 GHz (``tests/cases/sta/qn_inverter.txt``). ``hungflop prove path --kit asap7 --cell DFFHQNx1_ASAP7_75t_R --corner nominal`` on that copy (commit 6f4feed, 2026-12-21), arrivals at the second stage's data pin after the clock, at 40 ps clock slew:

.. list-table::
   :header-rows: 1

   * - Point
     - Load
     - Edge
     - ngspice
     - OpenSTA
     - Bound
   * - design
     - 0.555 fF (the data pin)
     - rise
     - 64.809 ps
     - 67.755 ps
     - 6.481 ps
   * - design
     - 0.555 fF (the data pin)
     - fall
     - 64.629 ps
     - 67.173 ps
     - 6.463 ps
   * - grid
     - 5.76 fF
     - rise
     - 87.564 ps
     - 89.319 ps
     - 1 ps
   * - grid
     - 5.76 fF
     - fall
     - 84.278 ps
     - 85.474 ps
     - 1 ps

The grid point misses its bound: QN's load there is the inverter's 0.615 fF, below the first load index, and the inverter's input slew is QN's transition, so both tables are read off their grid points. The design point's ngspice run, both flops and both inverters at a largest step of 0.385 ps, took 16 minutes of one core, where the grid point's, the first stage and its inverter at 2.12 ps, took 4 s.

``signoff run signoff/ci-asap7.toml`` on that scratch library, in a clone of commit 5ee2950 (2026-12-21, outside CI): liberty, logic, arcs (23 of 23) and reference passed, with a median error of 3.70 percent in delays and slews against the kit's tables and 25.0 percent in constraints (not judged by sign-off); the tau-in-ns fault was caught, its writer test failing under the patch; rebuilt failed, since the committed sample ``lib/ci/asap7/nominal.lib`` holds the inverter alone; verdict SIGNOFF FAIL. ``hungflop prove setup`` could not judge the flop: the kit's setup table holds an entry of 0 ps, which has no relative error, and its entries near zero (−0.8 to 3.3 ps where ours lie 0.8 to 3.4 ps from them) give relative errors of tens of percent from a few picoseconds.

Direct count and timed path
---------------------------

From ``.ci/run`` on a clean clone of commit 9662c97, 2026-12-21, on 2 cores. The direct count (``hungflop prove mtbf``) laid its rising-edge grid at a step of 1.6211e-15 s and its falling-edge grid at 1.4070e-15 s, against tau 67.0440 ps and T_w 7.3037 ps from the written Liberty, at f_c = 1 GHz and f_d = 10^8 per second:

.. list-table::
   :header-rows: 1

   * - Deadline
     - Unresolved, rising
     - Unresolved, falling
     - MTBF counted
     - MTBF reported
     - Counted over reported
     - Allowed
   * - 259.746 ps
     - 91
     - 111
     - 6.59e-5 s
     - 6.59e-5 s
     - 1.0010
     - ±0.0700
   * - 306.217 ps
     - 46
     - 55
     - 1.32e-4 s
     - 1.32e-4 s
     - 1.0017
     - ±0.0899
   * - 352.689 ps
     - 23
     - 27
     - 2.66e-4 s
     - 2.64e-4 s
     - 0.9925
     - ±0.1298

The timed path (``hungflop prove path``), arrivals at the second stage's data pin after the clock:

.. list-table::
   :header-rows: 1

   * - Point
     - Clock slew
     - Load
     - Edge
     - ngspice
     - OpenSTA
     - Bound
   * - design
     - 122.474 ps
     - 1.8281 fF (the data pin)
     - rise
     - 321.392 ps
     - 324.191 ps
     - 32.139 ps
   * - design
     - 122.474 ps
     - 1.8281 fF (the data pin)
     - fall
     - 333.771 ps
     - 335.285 ps
     - 33.377 ps
   * - grid
     - 122.474 ps
     - 9.0016 fF
     - rise
     - 379.520 ps
     - 379.520 ps
     - 1 ps
   * - grid
     - 122.474 ps
     - 9.0016 fF
     - fall
     - 366.266 ps
     - 366.266 ps
     - 1 ps

With cell_rise and cell_fall swapped in a copy of the library, the design point still passes (13.96 and −9.60 ps, inside 10 percent), and the grid point misses by 13.24 ps on each edge (``tests/timing.rs``, run at commit 2f768e0).

In the run at 9662c97 sign-off's last line was ``SIGNOFF PASS ci-sky130: 7 passed; not applicable: spec, goals``. Its fault check caught both planted faults: with f_d halved, the reported MTBF came out 1.98 to 2.00 times the counted one at each deadline, and ``hungflop prove mtbf`` failed; with the loop's inverter at twice its length, the rebuilt check found the library changed (the cell had left it, as above).

MTBF
----

``hungflop mtbf --clock F --data-rate 1e8 --synchronizers 1000 --required 10y`` at commit 9662c97, 2026-12-21, on the written library (method one's tau and T_w; t is OpenSTA's setup slack at the bench's clock slew):

.. list-table::
   :header-rows: 1

   * - Clock
     - t
     - MTBF of one
     - MTBF of 1,000
     - Verdict at nominal against 10 years
   * - 5 GHz
     - −225.39 ps
     - none: the path fails setup
     - none
     - fail
   * - 1 GHz
     - 574.61 ps
     - 7.22e-3 s
     - 7.22e-6 s
     - fail
   * - 500 MHz
     - 1574.61 ps
     - 4.34e4 s
     - 43.4 s
     - fail
   * - 200 MHz
     - 4574.61 ps
     - 2.94e24 s
     - 2.94e21 s
     - pass
   * - 100 MHz
     - 9574.61 ps
     - 1.44e57 s
     - 1.44e54 s
     - pass

These are the nominal corner's verdicts. The worst corner sets a cell's verdict, and cold-low-supply and hot-slow are not characterized yet, so sky130_fd_sc_hd__dfxtp_1 has no verdict.

A negative t means the path from the first stage to the second fails setup: there is no resolution time, the report gives no MTBF and the verdict is a fail. A t of zero is a resolution time of zero, with MTBF 1/(T_w · f_c · f_d). Each t here is longer than half the period, so the master reopens at the falling clock edge before t ends and the slave resolves the rest; with the slave's own tau not yet measured, these figures count all of t at the master's tau, and the report says so (``hungflop:review:slave_tau``).
