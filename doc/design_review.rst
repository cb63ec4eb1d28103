Design review
=============

This document is the project's own table of design-review findings.
Each row gives the failing case, its severity, the fix, and the test or run that covers it.
Rows R1 to R13 come from the plan's design review, whose figures were taken from short pre-layout ngspice runs on the kit's models and serve as worked examples rather than as the project's own figures.

Findings of the plan's design review
------------------------------------

The column "Covered by" gives the state at the landing of the issue "dff_tspc_x1 and div2, drawn compact, with their retention at 125 C", row R5 the state at the landing of the issue "mux2_ser: the 2:1 serialiser slice with its retiming latch and its D0 hold", rows R6 and R7 the state at the landing of the issue "The central routed block: every central cell placed and routed by OpenROAD beside the kit's cells", and rows R1 to R3 and R11 the state at the landing of the issue "Documents: the demonstrator's loopback rows read as unmeasured, but the demonstrator already fails them on transistors".
A row whose test is not built yet names the issue and the step that will build it.
Steps are numbered as in the plan's section "Order of work".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the crossing from the word clock to the half-rate clock, the first-stage outputs move 197 to 287 ps after the half-rate rise at typical and 299 to 452 ps after it at slow 125 C.
       No single retiming edge therefore works at both corners.
       An unbuffered TSPC divider drives the 45 fF word-clock net to only 0.28 V at slow.
     - high
     - div2 has a buffered output stage sized for the word-clock net.
       OpenSTA times the demonstrator with the project's Liberty at every corner, with a generated clock on div2, and that run chooses each retiming phase.
       A specification row requires its setup and hold slack to be zero or more.
     - The drive of div2: ``tests/test_div2.py`` runs the extracted div2 dividing a 2 GHz clock into 45 fF on each output at both CI corners and requires each output to reach both rails with 20 % to 80 % edges under 200 ps.
       At slow_1p08V_125C Q's edges are 154 ps rising and 128 ps falling.
       The demonstrator's timing bench (``python -m ogee.timing``, row setup_slack of ``signoff run signoff/demonstrator.toml``) times the crossing with a generated clock on div2 and finds it open at 4 Gb/s at slow_1p08V_125C into retime_a (doc/demonstrator.rst, section "Timing").
       The rows stand on signoff/pending with their figures, and the change that closes them is a later issue's.
       On transistors the serial line fails at slow_1p08V_125C, in an ngspice transient of the schematic with every cell extracted.
   * - R2
     - The word-clock stage of the deserialiser samples stream A while it changes.
       At typical and fast the sample falls within 12 ps of a change of A, and at slow it falls between A's two edges.
     - high
     - A latch on the opposite phase retimes stream A before the word-clock stage.
       Its phase is chosen by the same timing run as in R1.
     - Not closed.
       retime_even, a latch of the PDK open while hclk is low, stands before the word-clock stage, but the Icarus loopback counts 0 errors with or without it, and its real delay makes capture3 take the older bit (finding F2 below).
       The timing run finds the word-clock stage's hold open into capture1 at both CI corners, under the row hold_slack (doc/demonstrator.rst, section "Timing").
       The change that closes it is a later issue's.
       On transistors capture3 takes the older bit at typ_1p20V_27C, slow_1p08V_125C and ff 1.32 V -40 C, in an ngspice transient of the schematic with every cell extracted.
   * - R3
     - The loopback sampling phase had not been designed.
       When samples are taken on the edges that switch the last mux2_ser, the captured bit moves by one unit interval between the two CI corners, and a counter with a fixed latency fails at one of them.
     - medium
     - The loopback path is a timed path of the demonstrator's timing run, through the select-to-output arcs of mux2_ser, with a slack row of its own.
       The clock phase of the deserialiser is stated.
     - In part.
       doc/demonstrator.rst states the phase of each sampling flip-flop, and the timing run times the paths from hclk through the last mux2_ser's CK to Y into them, which ``test_the_demonstrator_is_timed_at_the_stated_rate`` in ``tests/test_timing.py`` finds in the report.
       On commit 2f5739c the path into sample_odd has 0.03 ns of setup slack at typ_1p20V_27C and -0.12 ns at slow_1p08V_125C, under the row setup_slack.
       The error count at both CI corners waits for the ngspice loopback.
   * - R4
     - Characterisation as first planned, with 7 x 7 constraint tables and transients carrying many copies, would take about 10 hours on 2 cores.
       A single transient with 40 copies took 25.8 s.
     - high
     - Delay, slew and energy tables remain 7 x 7, with one transient per input slew that carries every load.
       Setup and hold tables are 3 x 3, and each point is found by bisection on one copy.
       The whole characterisation has a budget of 25 minutes on 2 cores, measured with ``taskset -c 0,1``.
       A fault that patches a layout rebuilds only its own cell.
     - In part.
       ``ogee/characterise.py`` runs one transient per clock slew with a copy for each load, and finds each point of the 3 x 3 setup and hold tables by bisection on one copy inside one ngspice process (``tests/test_characterise.py``, ``tests/test_spice.py``).
       The characterisation of dff_tgms_x1 at both CI corners took 136 to 248 s under ``taskset -c 0,1`` in clean-clone runs of ``.ci/run``, as doc/characterisation.rst records.
       Seven sequential cells of that cost would take 16 to 29 minutes, so the budget is at risk, though the combinational and analog cells cost far less.
       The budget for the whole kit is measured again as the cells land.
       No layout fault is planted yet, so the rebuild of a single cell is not exercised.
   * - R5
     - 5 Gb/s fails at slow 1.08 V 125 C.
       The last stage has 200 ps per half-rate phase, and the flip-flop clock-to-output there is 248 to 312 ps into a fan-out of four.
       Selecting an input in the following phase instead fails at fast -40 C.
     - high
     - Each mux2_ser input is selected only in the phase after its flip-flop has settled, so every select constraint is one-sided.
       The stated rate is 4 Gb/s at every corner, which gives 250 ps per phase.
       5 Gb/s at every corner and 8 Gb/s at typical are stretch rows.
     - Partly built.
       mux2_ser shows D0 while CK is low and D1, through a latch that closes at the rising edge of CK, while CK is high, so D0 is selected in the phase after the rising edge that launches it and D1 after the edge that closes the latch.
       Its Liberty writes D0's setup before the falling edge of CK and its hold after the rising edge, half a period apart, and D1's setup and hold at the rising edge (``tests/test_characterise.py``, ``tests/test_verilog.py``), and signoff's logic and arcs checks pass on the cell at both CI corners.
       doc/slice.rst gives the phases that the demonstrator must use.
       ``python -m ogee.serialiser speed`` gives the highest half-rate clock at which Y reaches both rails at slow_1p08V_125C with its inputs still, which doc/characterisation.rst records.
       With dff_tgms_x1 launching D0, D0 misses its setup at 4 Gb/s at slow_1p08V_125C, as finding M1 below shows, so the launch of D0 is still to be chosen.
       The demonstrator rows at every corner come with the demonstrator in steps 6 and 8.
   * - R6
     - The routed block loses cells.
       Yosys and the flow's dead-logic removal delete a spare instance whose outputs are unloaded, and endcap has no output and is never placed.
       The five-corner configuration had no routed block at all.
     - medium
     - Every output of a spare instance is wired to a block port, and the project's tap-cell script places endcap.
       One full block serves every library configuration.
     - In part.
       The central block wires the outputs of its spare dff_tspc_x1 to block ports and holds every central instance until the clock tree step.
       ``signoff run signoff/central.toml --only routed`` on commit 4f8a5a3 found every row cell in the routed block as now drawn, and ``test_the_block_keeps_every_central_instance_and_no_decap`` in ``tests/test_block.py`` counts the instances.
       endcap is not drawn yet (``unbuilt:cell:endcap``), and the full block comes with step 8.
   * - R7
     - Wherever a TopMetal1 strap crosses a rail, the block's power grid drops a via stack with 2.2 x 0.44 um pads on Metal2 to Metal5.
       A Metal2 pin that ends 0.105 um from the cell edge, or a Metal4 line across the rail, overlaps such a pad.
       The router, its checker and DRC all stay silent about it.
     - medium
     - No row cell draws Metal2, Metal3 or Metal4 within 0.43 um of its top or bottom edge.
       The Metal4 bias track is drawn only by the demonstrator's tiler, and only over a column where no via stack stands.
     - In part.
       The build refuses a shape drawn into the keep-out (``keepout_faults`` in ``ogee/template.py``, tested by ``tests/test_template.py``).
       In the central block the platform's power grid stands its via stacks on the rails of every central cell, and ``signoff run signoff/central.toml --only routed`` on commit 4f8a5a3 found no DRC violation and 598 devices matching in LVS.
       The Metal4 bias track comes with the demonstrator's tiler.
   * - R8
     - The negative control for retention fails on a correct TSPC.
       At typical 27 C its QN = 0 node holds for 113 us, longer than the 100 us bench, and at -40 C it never loses data.
       Where the two off devices nearly balance, C x dV / I_leak predicts 12 us for a node that never flips.
       The cross-check then fails a correct cell, and the planted 27 C fault cannot count as caught.
     - high
     - The clock is stopped for 1 ms, and the negative control runs at 125 C only.
       Retention is also found by integrating C dV / I_net(V), with I_net from a DC sweep of the node's net current.
       A node whose net current changes sign before the next stage's trip point is reported as holding.
       On the node with the shortest retention the transient and the integral agree within a factor of 2.
     - The stopped clock lasts 1 ms and the row tspc_stopped_clock_control runs at 125 C only.
       ``ogee/retention.py`` finds retention by transient and by the integral, and the bench ``retention`` fails unless the two agree within a factor of 2 on the node that sets the figure (1.50 and 1.53 for dff_tspc_x1 at tt and ss, 1.19 and 1.14 for div2).
       ``tests/test_retention.py`` takes the band just past 2 on either side, two nodes in both orders, a node whose net current turns before its trip point, and a missing or garbled DC sweep.
       The planted fault ``retention_from_27C`` makes the bench run at 27 C, and ``test_retention_figure_uses_the_rows_temperature`` catches it against the integral at 125 C.
   * - R9
     - The 125 C retention figure came from the corner that leaks least.
       At ss 1.08 V the leakage is 13 times lower than at tt and 97 times lower than at ff 1.32 V, so the datasheet would print 40 kHz where a fast die needs 1.33 MHz.
     - medium
     - Retention rows run at 125 C at every process corner, with tt and ss in CI and ff under ``make corners``.
       The datasheet prints the worst figure together with its corner.
     - The rows tspc_min_clock and div2_min_clock run at 125 C at both CI corners through their ``at`` key, and doc/characterisation.rst prints the worst figure with its corner, tt for both cells.
       The ff corner waits for ``make corners``.
   * - R10
     - ``make corners`` ran no demonstrator, so nothing showed error-free operation at -40 C, where hold margins are smallest.
     - medium
     - A five-corner demonstrator configuration runs under ``make corners``.
     - Not built yet.
       The five-corner demonstrator comes with the demonstrator in steps 6 and 8, for which no issue is filed yet.
   * - R11
     - The LFSR seed was set only by .ic, which Icarus lacks, so div2 and the LFSR stay at x there.
       A missing or zero seed passed unnoticed, because all zeros is a fixed point of x^7 + x^6 + 1 and the model emits zeros as well.
     - medium
     - One seed file feeds the ngspice .ic, an Icarus deposit at time zero and the Python model, and a missing, garbled or zero seed is refused.
       The error counter fails unless the expected stream holds 64 ones in every 127 bits.
       The start state of div2 is set in .ic, in signoff's start key and in its Verilog model.
     - In part.
       ``demo/seed`` feeds the Icarus deposit and the model, and ``tests/test_demo.py`` refuses a missing, empty, garbled, short, long, two-line and zero seed, and holds the counter to 64 ones in every 127 bits.
       div2 starts in state 0 in its Verilog model.
       The ngspice .ic comes with the loopback.
   * - R12
     - A locked folder without a pending file counts as an empty locked list.
       The open rows of the first landing would then be refused, and CI would stop.
     - medium
     - signoff/pending is locked with the open rows of each stage and renewed as rows close.
     - The lock check of ``signoff run signoff/central.toml`` (item lock/pending), which ``make check`` runs in CI.
   * - R13
     - Energy at activity 0.25 could mean a toggle every second cycle or every fourth cycle.
       The two readings differ by 17 %, which a factor-of-2 check does not catch.
     - low
     - Activity is counted against the clock's own activity, as in Comparative study on low-power high-performance flip-flops, Section 1.7.
       The data pattern is 0011, and the result must agree with the mean of clock energy and energy per transition within 5 %.
     - ``ogee/study.py`` measures energy at activity 0.25 over the repeated pattern 0011 and refuses a run where it lies more than 5 % from the mean of clock energy and energy per transition (``metrics.activity_check``).
       ``tests/test_metrics.py`` takes cases just past 5 % on both sides, and ``tests/test_study.py`` runs dff_tgms_x1 on the bench, where the gap is under 0.01 %.

Cases from the second review
----------------------------

The four cases below come from the issue "Cases from a second review of the plan", where they were found by reading the plan and the specification.
The severity is the project's own judgement, and the rule adopted is the fix that the issue suggests.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Case
     - Severity
     - Rule adopted
     - Status
   * - 1
     - No cell has a reset, and the seed is loaded only by the ngspice .ic, the Icarus deposit and the Python model.
       On silicon the seven alike LFSR flip-flops may all power up at 0, which is a fixed point, so the serial output never changes until power is cycled.
       Every loopback, Icarus and timing run still passes, because each starts from a legal state that the circuit cannot reach by itself.
     - high
     - A start input forces a 1 into one LFSR bit through an OR gate.
       A loopback run begins with every LFSR bit at 0 and is started by that input alone.
     - Partly built.
       prbs_xor carries the start input on every feedback slice, as row S2 below has it, instead of an OR gate on one bit.
       The run from all zeros comes with the demonstrator, and the pending row ``unbuilt:case:prbs_zero_start`` stands for it.
   * - 2
     - In Liberty dff_tspc_x1 looks like a plain rising-edge D flip-flop, as dff_tgms_x1 does, and with nine transistors it is likely the smallest.
       A flip-flop mapper in a user's OpenROAD flow may then choose it for ordinary registers behind a clock gate, and those registers lose their data when the clock is gated off for 1 ms at 125 C.
       Timing, DRC, LVS and logic simulation all pass, and the project's routed block does not show it because it instantiates its cells by name.
     - high
     - Every cell with dynamic storage carries ``dont_use : true`` in Liberty, so it is used only where a netlist names it.
       Its datasheet states its minimum clock rate.
     - Built.
       dff_tspc_x1 and div2 carry ``dont_use : true``.
       ``tests/test_storage.py`` reads each committed Liberty and fails where a cell that ``ogee/storage.py`` lists as dynamic lacks it, and passes dff_tgms_x1 without it.
       doc/characterisation.rst gives each cell's lowest clock rate at 125 C.
   * - 3
     - In the 9T TSPC with D = 1 captured and the clock stopped high, a bench that holds D at 1 keeps node A driven low, and the floating node B lasts long.
       If D falls after the edge, A floats as well and leaks upwards through the clocked PMOS.
       At 125 C, 0.2 V on A raises B's discharge current about 100 times, so B falls and Q flips while the sign-change rule reports a hold.
       The stated minimum clock is then too low, and the transient at 1.25 times that rate misses it if D changes only while the clock is low.
     - high
     - The retention and minimum-clock transients switch D to the opposite value just after the hold time and let all nodes float together.
       Retention is judged by Q.
       Both data values and both clock phases are run.
     - Built.
       The retention transients of dff_tspc_x1 move D to the other value 0.5 ns after the capturing edge, in both clock phases and for both data values, judge retention by Q, and confirm the lowest rate with the same history.
       ``test_flipping_d_does_not_give_the_longer_retention`` in ``tests/test_retention.py`` requires the flip to give no longer a retention than a run without it.
       On the drawn cell at tt 125 C the flip takes the lowest clock from 0.158 to 1.13 MHz.
   * - 4
     - D0 of mux2_ser has no latch and must hold until the select has moved away, yet the plan checks only setup.
       If a routed block's flip-flop clock arrives 100 ps before the mux's and clock-to-output is 60 ps, the next D0 arrives 40 ps before the select moves, and the last 40 ps of a 250 ps bit can carry the wrong value.
       Liberty has no check for this, so hold slack passes, and the loopback samples away from the end of the bit and passes too while the link sees a smaller eye.
     - medium
     - The hold of D0 of mux2_ser is characterised against the CK edge that deselects it, with a limit on the output glitch.
       It is written in Liberty as a hold constraint and included in the hold_slack run.
     - Built for the cell.
       The hold of D0 against the rising edge of CK is characterised with a limit of 10 % of the supply on Y's excursion and written as ``hold_rising`` on D0, which OpenSTA reads as a hold check.
       Row S3 below gives the tests.
       The demonstrator's hold run comes with the demonstrator.

The renewed lock lets signoff/pending take a row ``unbuilt:case:NAME`` for each case whose part is not built.
Case 1 keeps its row, since the demonstrator does not exist yet. Case 4 dropped its row with the landing of mux2_ser.

Rows S1 to S3 of the plan's second review
-----------------------------------------

The plan's change after the first landing had a review of its own, whose rows S1 to S3 are restated here in the project's terms.
The reviewer worked the cases with a Python model of the generator of four bits per word clock and one OpenROAD floorplan.
The column "Covered by" gives the state at the landing of the issue "mux2_ser: the 2:1 serialiser slice with its retiming latch and its D0 hold".

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - S1
     - The run from all zeros cannot be set up while one seed file feeds the ngspice .ic, the Icarus deposit and the model and refuses zero.
       That run is then refused, or it starts from a DC solution that nobody stated, and Icarus keeps the seven flip-flops at x, which an OR on one bit never clears.
     - high
     - The run from all zeros has a start state of its own, which may be zero.
       Every other run keeps refusing a zero seed, and each of the three paths has its own test.
     - In part.
       The Icarus bench's zeros run deposits 0 into every LFSR flip-flop in place of the seed and counts 0 errors in 440 bits after START on commit 2f5739c, and ``test_a_zero_seed_is_refused_before_any_run`` in ``tests/test_icarus.py`` keeps the seed run refusing zero.
       The ngspice run from all zeros and the rows start_errors and start_bits wait for the loopback, under the pending row ``unbuilt:case:prbs_zero_start``.
   * - S2
     - With START ORed into one new bit only, one to four sampled START words leave four different states, 22, 50, 119 and 123 bits into the sequence.
       The word-clock edge that samples the bench's START edge moves with div2's delay from corner to corner, so the stream runs shifted at one CI corner, where the counter of fixed latency finds 64 errors in 127 bits.
     - high
     - Every feedback slice has the START input, Y = (A xor B) or START, and START is held for two word clocks or more.
       All seven flip-flops are then 1 whatever the count and whether they started at zero or at x.
       START's edges sit mid-word with a stated margin.
     - Built for the cell.
       The logic check of ``signoff run signoff/central.toml`` drives the extracted prbs_xor through 21 input steps at typ_1p20V_27C and at slow_1p08V_125C and finds Y as its Verilog model and its Liberty function, ``(A^B)|START``, give it.
       ``tests/test_prbs_start.py`` builds the LFSR of seven flip-flop models and four prbs_xor models in Icarus, starts it from all x and from all zeros, and finds all ones after two, three and four START words, and a different state after one.
       In the demonstrator the Icarus bench holds START high for three words with its edges mid-word, and its runs from all zeros and from x count 0 errors in 440 bits each on commit 2f5739c.
       The start rows at both CI corners wait for the ngspice loopback.
   * - S3
     - Nothing checks the hold of D0 of mux2_ser.
       ``signoff`` simulates a setup or hold only where the Liberty function differs between the two orders of events, and for D0 it does not.
       The 5 % rule on clock-to-output cannot serve either, because the output at the deselecting edge carries the latch.
       A hold off by a factor of 2, or taken on the wrong edge, would pass CI and feed the demonstrator's hold slack.
     - medium
     - The D0 hold has its own criterion, a limit on the output glitch, the one exception to the 5 % rule.
       An own bench moves D0 at the written hold and 30 % short of it for both data values, with a case just past the limit, and compares one point with a second simulation of the driving flip-flop and mux2_ser together.
     - Built.
       ``test_d0_holds_at_its_written_hold_and_glitches_30_percent_short`` in ``tests/test_serialiser.py`` runs the extracted mux2_ser with D0 at the hold of the committed Liberty and 30 % short of it, for both data edges at both CI corners, and fails unless Y stays within the limit at the hold and passes it short of it.
       The unit tests in the same file take a point 1 mV past the limit and one 1 mV inside it, and a 30 %-short point within the limit.
       ``test_the_bench_agrees_with_the_flip_flop_driving_d0`` runs the extracted dff_tgms_x1 driving D0 of mux2_ser, with mux2_ser's CK delayed so that D0 moves 15 % short of the hold, and compares Y's excursion with the bench's at the same shift and slew.
       The same test fails where the bench would still agree at twice or half the shift, at the falling edge of CK or with the other data edge.

Findings on the slice template as built
---------------------------------------

The slice template as built departs from the plan in one way. Each cell also uses Metal2 for its own straps across the band between the device rows, on the same 0.48 um tracks as its pins and covered by OBS. One reviewer who had no part in the work was given the plan's template, routed-block and tiler requirements, the issue "Slice template, Magic device driver and dff_tgms_x1 through sign-off in CI" and the change. Findings 1 and 3 rest on commands the reviewer ran, among them a 16-cell OpenROAD placement and route on the PDK's platform that closed with no violation. Findings 2, 4 and 5 come from reading.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The OpenROAD platform's track script lays Metal2 at a 0.42 um pitch and Metal3 at 0.48 um, where the PDK's tech LEF gives 0.48 um and 0.42 um.
       Over dff_tgms_x1, the 11 Metal2 shapes on the 0.48 um grid then leave 18 to 21 of the 37 or 38 router tracks unusable, where the template's grid loses 11 of 32.
       The small block still routed, so the loss is capacity rather than a fault.
     - medium
     - The routed blocks give their own track file on the tech LEF's grid.
       doc/slice.rst no longer claims whole-track loss for the platform's grid.
     - Fixed.
       ``block/central/tracks.tcl`` lays Metal2 on the tech LEF's grid, and ``test_metal2_tracks_stand_on_the_tech_lef_grid`` in ``tests/test_block.py`` reads the tracks of the routed block.
       doc/slice.rst, section "Central routed block", compares the two grids in two runs of the flow on commit 4f8a5a3.
       Metal3 keeps the platform's 0.48 um, on which the central block routed with no violation.
   * - T2
     - The plan lets the tiler wire data on the template's Metal2 tracks, but the tracks that a cell's own straps take were not published.
       A tiler run on x = 0.96 um over dff_tgms_x1 would short a data net to the inverted clock cn.
     - medium
     - doc/slice.rst lists the tracks that each cell's straps take.
       The tiler refuses a Metal2 run on a track under a cell's OBS.
     - The list is held to the committed LEF's OBS by ``tests/test_lef.py`` (``test_strap_tracks_in_slice_document``).
       The tiler's refusal is not built yet and comes with the demonstrator in step 6.
   * - T3
     - The LEF carried no antenna figures, while the PDK's cells give them.
       OpenROAD's antenna check and repair would then never count a long route to CLK, whose gates have 0.0988 um2, and sign-off does not check antennas either.
     - medium
     - The LEF writer gives ANTENNAGATEAREA on each pin that drives gates and ANTENNADIFFAREA on each pin that reaches diffusion.
     - Fixed.
       ``tests/test_antenna.py`` holds the figures of CLK, D and Q to hand calculations, and ``tests/test_strip.py`` holds the drawn diffusion of a shared contact column and of a two-finger device's middle column to theirs.
       An antenna check of a routed block with a long clock route comes with the routed block in step 5.
   * - T4
     - The plan asks for the Metal4 bias track at a fixed x, but doc/slice.rst let the tiler take any Metal4 track, so the power grid could not know where to leave out its via stacks.
     - low
     - The bias track stands at x = 0.48 um from the left edge of a column.
     - Not built yet.
       The tiler and the grid that must keep clear of the track come with the demonstrator in step 6.
   * - T5
     - The keep-out and track checks saw only the shapes that the layout source drew, not those inside the placed devices, and the track check took any width.
       A device that came with Metal2, or a 0.6 um strap on a track, would have passed.
     - low
     - The build checks the merged Metal2 to Metal4 of the whole cell, devices included, and refuses a Metal2 shape that is not 0.2 um wide and centred on a track.
     - Fixed.
       ``tests/test_template.py`` (``test_finish_sees_device_metal`` and ``test_strap_width_limits``).

Findings on shared diffusion and the redrawn dff_tgms_x1
--------------------------------------------------------

One reviewer who had no part in the work was given the requirements of the issue "Shared diffusion and a sharper internal clock: dff_tgms_x1 in 24 sites" and the change. Findings D1 to D3 rest on commands the reviewer ran: a build with one strip's nets relabelled, the study bench at a 2 ps step, and a strip of an NMOS beside a PMOS through the kit's DRC. Finding D4 comes from the LEF and from reading, and D5 from reading the tests. The reviewer also ran the drawn checks, a via2 and Metal3 test of every pin beside a mirrored copy of the cell, and an OpenROAD route of six chained instances in four orientations on Metal2 tracks of 0.48 um, which closed with no violation.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The nets of each strip's devices are typed in the layout source, and the LEF's antenna areas came from them alone.
       With the s2 column of the slave's forward inverter labelled Q, the GDS was unchanged and LVS would pass, but Q's diffusion area went from 0.3534 to 0.6696 um2.
     - medium
     - The build holds every drawn device to the schematic's transistor of the same name: kind, size and fingers, and contact columns that carry its drain and source in turn.
     - Fixed.
       ``tests/test_strip.py`` (``test_mislabelled_contact_refused``, ``test_fingers_that_do_not_alternate_refused``, ``test_size_other_than_the_schematic_refused``, ``test_undrawn_and_unknown_transistors_refused``), and every ``make``, which builds dff_tgms_x1 through the check.
   * - D2
     - The study bench took the characteriser's largest time step of 20 ps.
       On dff_tgms_x1 at typ_1p20V_27C, a 2 ps step put the hold of a falling D at 56.9 ps against 50.3 ps, and the clock slew at 19.4 ps against 24.8 ps, more than the differences that doc/slice.rst reasoned from.
     - medium
     - The bench, its searches and the internal clock probe take 5 ps, which keeps every figure within 0.7 ps of a 1 ps step, and the documents were run again at it.
       The characteriser keeps 20 ps, because at 5 ps it took 391 s against 136 to 248 s, and it puts a hold time 4.3 ps short.
     - Fixed for the study bench: the runs that doc/characterisation.rst names.
       Open for the characteriser: the pending row ``miss:characterise:time_step`` and ``tests/test_characterise.py`` (``test_hold_at_the_characteriser_step_against_2_ps``), which fails while the row stands.
   * - D3
     - A strip accepted an NMOS beside a PMOS of the same column shapes, which the kit's DRC then refused for its well and implant rules.
     - low
     - The strip refuses two devices of different kinds.
     - Fixed.
       ``tests/test_strip.py`` (``test_nmos_and_pmos_refused``).
   * - D4
     - doc/slice.rst said that the D, sx and Q columns fall on Metal2 tracks, but sx lies 0.03 um off its track, and that different widths meet only under 0.3 um, where a 0.15 and a 0.30 um device also meet.
     - low
     - Both sentences now say what the drawing does.
     - Fixed in doc/slice.rst; no test reads them.
   * - D5
     - The test of the internal clock probe checked only a rising CLK, and ``ogee.resize`` runs no DRC on the drawings that it extracts.
     - low
     - The test holds the edges of both CLK edges to the pin's slew of the same edge. doc/slice.rst states that the command runs signoff's LVS match and no DRC.
     - ``tests/test_study.py`` (``test_internal_clock_by_hand``).

Findings on dff_tspc_x1, div2 and their retention
-------------------------------------------------

One reviewer who had no part in the work was given the requirements of the issue "dff_tspc_x1 and div2, drawn compact, with their retention at 125 C" and the change. All four findings rest on commands the reviewer ran. For E1 and E3 the reviewer ran the retention bench at the kit's ff, sf and fs models at 125 C from a limits file of its own, corners that CI does not run. The reviewer also found the 5 ps step of the delay tables within 0.4 ps of a 1 ps step, div2's edges into 45 fF as doc/slice.rst gives them, and the dont_use test, both planted faults and the stopped-clock control working.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the clock held high in state 1, div2's x leaks up and y comes to rest at about 0.68 V, just above its trip point, 0.33 us after the edge at tt 125 C.
       Q keeps its level, so the bench counts the case as holding, but the next phase starts from those levels.
       At sf 1.2 V 125 C the bench's rate of 0.495 MHz then fails its own confirming transient at 1.25 times that rate, and clocked runs put the lowest rate between 0.62 and 0.8 MHz.
     - medium
     - None in this issue.
       Where the lowest rate is too low, the confirming transient fails the bench, so no figure passes that the cell cannot keep.
       At the CI corners the confirming transient keeps every bit, and the reviewer's runs kept every bit over 16 cycles.
       A search of the rate with the confirming deck, or a stronger N1, belongs with the five-corner configurations.
     - The confirming transient of the bench ``retention``.
   * - E2
     - Where the stage that a node drives never crosses half the supply in the node's DC sweep, the bench stopped with an error, although the node then holds.
       At fs 1.08 V 125 C this stopped the bench on dff_tspc_x1, whose x held Q at 0 V for the whole 1 ms.
     - medium
     - Such a node holds.
     - Fixed.
       ``tests/test_retention.py`` (``test_trip_point_where_the_next_stage_crosses_half_the_supply`` and ``test_a_node_whose_next_stage_never_turns_over_holds``, each just short of half the supply and just past it).
   * - E3
     - The integral on div2's x with the clock held high in state 1 holds y at its level, which keeps qn, the gate of N1, at 0 V.
       The cell's own loop from qn to N1 is then missing, and the integral gives 0.30 us at tt 125 C where the transient holds for 1 ms.
       Only the case that sets the figure is compared, so this passes at the CI corners.
       At fs 1.08 V 125 C this case sets the figure, and a ratio of 5.95 fails the bench on a cell that works.
     - medium
     - None in this issue.
       The bench fails rather than printing a figure that the integral does not bear out, and doc/characterisation.rst describes the case.
       A sweep of x with qn solved belongs with the five-corner configurations.
     - The factor-of-2 check of the bench ``retention``.
   * - E4
     - Liberty's leakage of a dynamic cell is the operating point of each state, which can lose the state.
       The states that differ only in Q then carry one figure, the typ_1p20V_27C figures exceed those of slow_1p08V_125C, and div2 gives 8.19 uW with the clock high, where the running cell draws 0.4 to 83 nA.
     - medium
     - None.
       signoff's arcs check finds the same operating points and compares each state in which the operating point keeps Q.
       A figure taken at the stored levels would differ from the one that the check finds there.
       doc/characterisation.rst says what the figure is, and the energies leave out the running cell's standing draw instead.
     - signoff's arcs check in the states that keep Q.

Findings on prbs_xor and the combinational arcs
-----------------------------------------------

One reviewer who had no part in the work was given the requirements of the issue "prbs_xor: the PRBS feedback slice and its start, with combinational Liberty" and the change, and worked in a clone of its own. Each finding rests on a command the reviewer ran. The reviewer also ran ngspice on the extracted cell around START's edges and found Y back at its rail within 3 ns in every case, with its deepest dip 86 mV at typ_1p20V_27C, where START is high and a move of A or B joins Y to a floating node of the pull-down. The made-up cells that the reviewer put through the characteriser's arc finder, a three-input XOR, a multiplexer, an AOI, a majority gate and an XNOR with a start input, all got the right senses, ``when`` conditions and idle states.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The characteriser and the Verilog writer bound & before ^, but Liberty binds ^ before &.
       OpenSTA reads ``A^B&C`` as ``(A^B)*C``, which is 0 at A = 1, B = 1, C = 0, where the characteriser gave 1.
       A cell whose function mixes the two without brackets would have had arcs, senses and ``when`` conditions of another function, with no error.
       prbs_xor's ``(A^B)|START`` has its brackets and was not affected.
     - medium
     - Both now bind ! before ^, ^ before & and & before |.
     - Fixed.
       ``tests/test_characterise.py`` (``test_evaluate_follows_liberty_precedence``) and ``tests/test_verilog.py`` (``test_when_becomes_a_verilog_condition``) hold ``A^B&C``, ``A&B^C`` and ``A|B&C``.
   * - P2
     - signoff's arcs check found START's tables a little fast in the state with A and B high.
       At slow_1p08V_125C it gave 663.5 ps for a falling Y where the table gives 656.1 ps, and a rising Y's edge of 175.8 ps where the table gives 163.4 ps.
       The characteriser's own runs found those figures as the slower of the two side states, so the pick is right.
       The reviewer's reading, which was not tested, is that nodes which float in that state keep the level that the edges before them left, which differs between the two runs.
     - low
     - None.
       Every item lies within the check's tolerance, and START is held for two word clocks or more in the demonstrator, so its delay is never on a timed path.
     - signoff's arcs check of prbs_xor at both CI corners.
   * - P3
     - The input pins' internal power with START high is the mean of two side states that differ by more than a factor of 2.
       At typ_1p20V_27C a rising A took -0.76 fJ with B low and -5.01 fJ with B high, and a falling A 14.30 and 5.22 fJ, so a power tool is off by up to 2.2 times in each state.
     - low
     - None.
       A group for each side state was tried, and signoff's arcs check then failed B with A and START high, where the group gave -0.97 fJ for a rise and a fall together and ngspice 1.88 fJ at typ_1p20V_27C, and -0.76 against 1.41 fJ at slow_1p08V_125C.
       The likely cause, which was not tested, is that with START high the pull-down's nodes float, so each state's figure depends on the levels that earlier edges left on them, which differ between the characteriser's sequence and the check's.
       The mean stays, and doc/characterisation.rst states the spread.
     - signoff's energy items of prbs_xor, which compare the mean with the spread of the states.

Findings on mux2_ser and the serialiser characterisation
--------------------------------------------------------

One reviewer who had no part in the work was given the requirements of the issue "mux2_ser: the 2:1 serialiser slice with its retiming latch and its D0 hold", the plan's rows R5, S3 and second-review case 4, and the change, and worked in a clone of its own. M4 and M6 rest on reading, and the other findings on commands the reviewer ran. The reviewer also ran OpenSTA on the committed Liberty and found D0's setup checked at the falling edge of CK, its hold at the rising edge and D1's setup and hold at the rising edge, with Y launched from both edges of CK. signoff's logic, arcs, liberty and faults checks passed on mux2_ser in the reviewer's clone, the benches gave the figures of doc/characterisation.rst again, and Icarus put the serial stream of two flip-flop models and mux2_ser in the right order.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With dff_tgms_x1 launching D0 and D1 on mux2_ser's own CK at slow_1p08V_125C, D0 crossed 50 % 43 to 78 ps after the falling edge of CK that selects it.
       At a 492 ps period Y reached only 0.684 V on a bit of D0 = 1, and the bit failed up to a period of 570 ps and passed at 600 ps.
       OpenSTA on the slow Liberty gave D0's setup a slack of -0.07 ns at a 0.5 ns period.
       The speed figure of 2.03 GHz holds D0 and D1 still, and the documents read as if the stated rate were met.
     - medium
     - The cell keeps its phases, which R5 asks for.
       doc/slice.rst states D0's budget of half a period for the launching element's clock-to-output and D0's setup, and doc/characterisation.rst that 2.03 GHz is the limit from CK to Y with still data.
       The launch of D0 is the demonstrator's to choose from its timing run, as the plan has it, and row R5 stays partly built until then.
     - The demonstrator's timing and loopback rows at both CI corners, with the demonstrator.
   * - M2
     - The glitch searches of D0's hold loaded Y with 5 fF, and a lighter load glitches further.
       At the written hold Y moved 161 to 172 mV into 1 fF at both corners, past the limits of 120 and 108 mV, so the hold was 3 to 6 ps early for the tables' least load.
     - medium
     - The glitch searches and the benches load Y with 1 fF, the tables' least load.
       At the point of 80 ps on D0 and CK this put the hold 2.6 to 7.2 ps later than at 5 fF.
     - Fixed.
       ``test_d0_holds_at_its_written_hold_and_glitches_30_percent_short`` runs the bench at 1 fF at both CI corners.
   * - M3
     - The bench could not see a hold written later than it need be.
       With every entry of D0's hold scaled by 0.78, Y moved 16 to 36 mV at the hold and still passed the limit 30 % short, so the bench passed.
     - low
     - The bench also runs D0 2 ps before the hold, where Y must pass the limit.
       The written hold is the passing end of a bisection to 1 ps, and Y's excursion grows by some 20 mV a picosecond there.
     - Fixed.
       The same test, and ``test_judge_fails_where_just_before_the_hold_stays_within_the_limit``.
   * - M4
     - The specify block of mux2_ser held negative limits in a lone ``$setup`` and ``$hold``, which Verilog allows only in ``$setuphold`` and ``$recrem``.
       Icarus ignores every timing check, but another simulator may refuse the model or set the limits to zero.
     - low
     - A lone check whose figure is negative is left out of the specify block, with a comment line that names it, and stays in Liberty.
     - Fixed.
       ``test_specify_of_a_latch_cell_takes_each_edge_source_from_its_function`` in ``tests/test_verilog.py``.
   * - M5
     - At the 20 ps step of the constraint searches, the setup of D1 came out up to 1.9 ps short of a run at 2 ps, 109.4 against 111.3 ps at typ_1p20V_27C, and the hold of a falling D1 1.3 ps short.
     - low
     - None in this change.
       The pending row ``miss:characterise:time_step`` now names mux2_ser too.
     - The pending row.
   * - M6
     - doc/characterisation.rst said that a high pulse of CK loses nothing.
       That holds for the stored data, but a high phase shorter than the delay from CK to Y cuts D1's bit short on Y, and Liberty gives no high pulse width.
     - low
     - The document now says so, and points to the speed figures.
     - This document and doc/characterisation.rst.

Findings on the characteriser by cell kind
------------------------------------------

One reviewer who had no part in the work was given the requirements of the issue "Repairs before prbs_xor: the characteriser by cell kind and cheaper, one extraction for the kit comparison, and thirteen untested behaviours" and the change from commit 85b44fa to commit 5c0f299. The reviewer rebuilt Liberty from the stored run outputs with the code before and after the split, reran six searches of mux2_ser and one delay transient of prbs_xor with the new decks, timed four decks of dff_tgms_x1 before and after, applied 23 mutations to a copy of the thirteen new tests, and ran a netlist with a thick-oxide device through a deck that left its model file out. Findings Q1 and Q2 rest on those runs and on counting the elements of the stored netlists, and Q3 to Q5 on reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The comparison with the PDK's cells took whatever netlist of sg13g2_dfrbp_1 or sg13g2_xor2_1 lay in build/extracted.
       A netlist left from before the change to wire resistance, with capacitors only, would have been compared with RC-extracted cells without a word, as it was in a working tree where ``make extract`` had not run again.
     - medium
     - The bench stops where the cells' netlist and a PDK cell's netlist differ in wire resistance.
       A test holds signoff/kit_cells.toml to the two PDK cells and to central.toml's parasitics setting.
     - Fixed.
       ``test_a_kit_netlist_extracted_otherwise_is_refused`` and ``test_kit_cells_are_extracted_like_the_central_cells`` in ``tests/test_study.py``.
   * - Q2
     - The savings then committed fell well short of the issue's aim of two thirds of the time.
       The deck timings gave some 12 to 18 %, and the second named saving, one data value for the pulse-width search, does not hold for every pulse.
     - medium
     - The clean-clone timings of doc/characterisation.rst, section "Workers and run time", measure the three cells before and after side by side, and give the share of each kind of run.
       The closing note of the issue gives why the remaining savings were not taken.
     - doc/characterisation.rst.
   * - Q3
     - doc/characterisation.rst still said that a bisection checks both ends of its bracket before the halving, and that every run loads the model sections that signoff loads.
     - low
     - Both passages now say what the runs do.
     - This document and doc/characterisation.rst.
   * - Q4
     - The deck writer chose the model files from the cell's own netlist only.
       The pair bench of mux2_ser includes the netlist of dff_tgms_x1 through its body, and a device there with a model file of its own would have been left without it.
       ngspice then stops with an unknown subcircuit, so the failure would be loud.
     - low
     - A deck takes further netlists, includes them and reads their devices too, and the pair bench passes the flip-flop's netlist that way.
     - Fixed.
       ``test_a_deck_reads_the_model_files_of_every_netlist_it_includes`` in ``tests/test_characterise.py``.
   * - Q5
     - doc/study.rst gave the new ratios as the figures of a ``signoff run`` without naming the run.
     - low
     - The document names the clean-clone run of ``.ci/run`` on commit c6770ea, whose bench ``versus_kit`` printed them.
     - doc/study.rst.

Findings on the central routed block
------------------------------------

One reviewer who had no part in the work was given the requirements of the issue "The central routed block: every central cell placed and routed by OpenROAD beside the kit's cells" and the change of commits 4f8a5a3 and ff53c4b. The reviewer ran the flow again on both track grids, timed the block with planted constraints, ran the block's netlist and the routed netlist in Icarus with a START of its own, ran ``signoff run --only routed`` in a clean clone and set PLACE_DENSITY in the flow's environment. B1 to B3 and B5 rest on those runs, and B4 on reading the tests and the flow's logs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With the word clock taken out of the block's constraints, the timing run still gave the slacks that doc/slice.rst printed, while the LFSR, the first stage and the 2:4 stage were untimed.
       A run that timed no path at all would have given a slack of 1e39 ns and passed.
     - medium
     - The timing runs of the block and of the demonstrator run check_setup, whose warning on an unclocked register or an unconstrained endpoint fails them, and a slack of 1e30 ns or more is refused.
       The demonstrator's constraints now give the words an output delay and the serial port a clock.
     - Fixed.
       ``test_a_timing_run_that_leaves_a_part_untimed_or_breaks_fails`` and ``test_a_slack_where_no_path_was_timed_is_refused`` in ``tests/test_block.py``, and ``test_a_demonstrator_with_an_unclocked_stage_fails_its_timing`` in ``tests/test_timing.py``.
   * - B2
     - No test held the timing run to failing on a warning, an error or a non-zero exit of OpenSTA.
     - low
     - Tests plant a port that does not exist and a command that does not exist in a copy of the block's constraints.
     - Fixed.
       The first test named in B1.
   * - B3
     - The flow's repairs read the platform's copy of the PDK's Liberty, revision 0.1.3, and the timing run reads the PDK's own, revision 0.1.4.
       Timed with the platform's copy, the block's slacks came out 5 to 8 ps larger.
     - low
     - doc/slice.rst states both revisions.
       The timing run keeps the PDK's own Liberty, which the issue names.
     - doc/slice.rst, section "Central routed block".
   * - B4
     - doc/slice.rst said that the flow leaves every central instance as it is, where the test counts the instances of each cell.
       The resizer may swap the pins of a cell after the release, which the count would not see.
       In the reviewer's run every central instance kept its cell and its nets apart from the clock tree's leaves and two hold buffers.
     - low
     - The document now says what the test counts.
     - doc/slice.rst.
   * - B5
     - A placement density or a flow variant in the caller's environment reached the flow, and a variant would move the results away from the folder that the timing run and signoff read.
     - low
     - ``block/central/config.mk`` sets the platform's density of 0.65 and the variant base.
     - The flow's settings.

Findings on the demonstrator
----------------------------

One reviewer who had no part in the work was given the requirements of the issue "The demonstrator's netlist, its PRBS7 model, the Icarus loopback and the OpenSTA timing at 4 Gb/s" and the change of commits 2f5739c and 30617ff. The reviewer ran the Icarus bench on copies of the project with cell delays, the half-rate phase and the PDK's models changed, scored the saved waveforms at every latency and offset, ran the timing bench with extra reports, and fed the netlist writer wrong schematics. F1 to F5 and F7 rest on those runs, and F6 and F8 on reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The Icarus loopback's 0 errors rest on a coincidence of delays.
       The word clock's edge comes 6 ps after hclk's falling edge, and capture1 and capture3 take bits that change 16 to 24 ps before it.
       div2 10 ps faster, dff_tgms_x1 20 ps slower or a half-rate phase from 260 ps give 53 to 60 errors in 448 bits, and no latency or offset then gives 0.
     - high
     - None in this change, which the issue leaves to a later one.
       doc/demonstrator.rst says that the latency holds only at the models' delays and gives the window.
     - ``test_the_loopback_keeps_its_count_with_the_half_rate_phase_moved_by_a_tenth`` in ``tests/test_icarus.py``, which fails at 275 ps and stands as the pending row ``miss:demonstrator:icarus_margin``.
   * - F2
     - The constraints do not state that capture1 and capture3 take bits launched by the edge that makes the word clock's edge.
       OpenSTA times capture1 as a hold against that edge, which the design relies on breaking, and passes capture3's hold from the latch by 35 ps at typ_1p20V_27C, where the latch's delay of 163 ps makes the flip-flop take the older bit.
       The hold rows were put to R1 where they belong to the deserialiser's crossing of R2.
     - high
     - The hold row's pending reason and doc/demonstrator.rst now name R2 and say what the slacks mean.
       The stage's redesign, with its intended edges stated in the constraints, is a later issue's.
     - The pending rows ``demonstrator:spec:hold_slack*`` and ``miss:demonstrator:icarus_margin``.
   * - F3
     - Icarus runs the PDK's latch and inverters with no delay and the central cells with one delay each, from the tables at 80 ps and 10 fF, less exact than the margins that the count depends on.
     - medium
     - None in this change.
       An SDF from OpenSTA annotated onto the bench would give each cell its load's delay, and would count the errors of F2.
     - The pending row of F1.
   * - F4
     - The netlist writer wrote without complaint a net with two drivers, a net read and driven by nothing, a bus with a gap in its indexes, a bus with inputs and outputs and a port named twice.
     - medium
     - Each is refused.
     - Fixed.
       ``test_a_structure_with_a_net_wired_wrong_is_refused`` and ``test_buses_take_their_own_index_range`` in ``tests/test_netlist.py``.
   * - F5
     - The hand calculation compared one arc of 285 ps out of an arrival of 1285 ps, at a tolerance of 3 %, where the arc of the other edge lies 4 % away.
     - low
     - The report expands the clock's path, and the test compares div2's clock-to-output and first_a's arc, both within 1 %.
       The PDK's receivers and the setup time are not compared.
     - Fixed.
       ``test_the_worst_setup_path_at_slow_agrees_with_the_liberty_tables`` in ``tests/test_timing.py``.
   * - F6
     - doc/demonstrator.rst put retime_a's capture half a half-rate period after its launch, where it is a whole one, and said that the bench drives the clock pair through inverters, which only the constraints assume.
     - low
     - Both sentences are mended.
     - doc/demonstrator.rst.
   * - F7
     - START's input delay counts from the word clock at div2's output, which comes 310 to 500 ps after the edge at the port, so START's margin to the word clock differs by corner.
       Its hold slack stays 598 ps, and nothing fails.
     - low
     - doc/demonstrator.rst says from where the delay counts.
     - doc/demonstrator.rst.
   * - F8
     - The count's least number of bits was written into the bench, not read from the specification's row bits_counted, and no test held the count at that row's figure.
     - low
     - The bench reads the row, and a test compares 252 and 256 bits with its 254, since a count goes by words of four bits.
     - Fixed.
       ``test_the_count_takes_the_rows_least_bits_and_fails_one_word_short`` in ``tests/test_icarus.py``.

Findings filed as issues
------------------------

Each row below was filed as an issue against work that had landed, and names the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - div2's Liberty took rising Q and falling QB at the first edge after ``.ic``, 13 ps (typical) to 26 ps (slow) before a running divider's.
     - medium
     - Two full clock cycles precede every measured edge.
     - ``tests/test_div2.py``.
