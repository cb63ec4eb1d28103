Characterisation
================

OGEE writes its Liberty from its own ngspice runs on the netlist that ``signoff extract`` gives for each cell (``build/extracted/CELL.spice``, extracted with ``parasitics = "rc"``). That is the netlist which ``signoff run`` simulates again in its arcs check, so the two agree to within the check's tolerance. ``make`` runs ``python -m ogee.characterise signoff/central.toml --library ogee_central`` after the extraction and writes ``build/lib/ogee_central_CORNER.lib``. The committed ``lib/`` holds the same files, and signoff's rebuilt check holds the two together. ``make publish`` copies a new characterisation into ``lib/`` and rewrites the specify blocks of the Verilog models from it. ``ogee/characterise.py`` holds what every kind of cell shares, the timeline of input edges, the decks, the constraint searches, the operating points and the Liberty writer's common groups. Each kind of cell has a module of its own, ``ogee/flip_flop.py``, ``ogee/divider.py``, ``ogee/gate.py`` for combinational cells and ``ogee/latch_select.py`` for mux2_ser, which plans its runs, collects their figures and writes its Liberty groups, and ``ogee/registry.py`` gives the kind of every cell.

Corners and conditions
----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
   * - typ_1p20V_27C
     - tt
     - 1.2 V
     - 27 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C

The corners come from the configuration's locked limits file, and the model sections are the ones that ``signoff`` loads (``mos_tt`` or ``mos_ss`` for the MOS devices, typical resistors and capacitors). A run whose netlists hold only MOS devices reads only the model files of those devices, which leaves its figures as they are and saves about a tenth of a second of start-up. Delays are taken at 50 % of the supply and slews from 20 % to 80 %, the PDK's thresholds. Every input edge is a straight ramp, whose full swing lasts the slew divided by 0.6.

Tables
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Table
     - Size
     - Index
   * - delay, output slew, output energy
     - 7 x 7
     - input slew 10, 20, 40, 80, 160, 320 and 640 ps, by load 1, 2, 5, 10, 20, 50 and 100 fF
   * - input pin energy
     - 7
     - input slew as above
   * - setup and hold
     - 3 x 3
     - data slew 10, 80 and 640 ps, by clock slew 10, 80 and 640 ps
   * - minimum pulse width
     - 3
     - clock slew 10, 80 and 640 ps

One transient for each clock slew carries a copy of the cell for each load, each copy with its own supply source. Only the two measured clock edges take the slew of the table. The edges that set the state up are 10 ps ramps. A measured edge has a window of the ramp plus 2 ns, and the output must lie within 5 % of its rail at the end of the window, or the run fails.

The delay, slew and energy transients take a largest time step of 5 ps, and every other run 20 ps. Against a characterisation at 2 ps steps, which ``--step 2p`` runs, dff_tgms_x1's figures at 5 ps lie within 0.8 ps. At 20 ps its output transitions at the smallest loads came out up to 16 % long, and on div2 a rising Q into 2 fF read 26 ps where signoff's arcs check found 17 ps, so the tables no longer run at 20 ps. The constraint searches stay at 20 ps, which puts one hold time of dff_tgms_x1 4.3 ps short of the 2 ps run. A characterisation at 5 ps throughout took 391 s for dff_tgms_x1 alone on two cores, more than the three cells now take together at the mixed steps (section "Workers and run time"). The pending row miss:characterise:time_step stands for the short hold, which ``tests/test_characterise.py`` measures at the table's slowest slews.

Each constraint point is found by bisection on one copy loaded with 5 fF. One ngspice process runs the whole bisection, moving the data or clock edge for each trial without parsing the circuit again. The bisection runs until the bracket is under 1 ps, and the Liberty figure is the passing end. The run first checks that the bracket's passing end passes, and stops with an error where it does not. The failing end runs only where every halving passed, because a failing trial already shows that the bracket holds the boundary, and the run stops with an error where that end passes too. A pulse-width search has a floor, the narrowest pulse that still reaches the rail, which often passes. It runs its failing end first and skips the halving where that end passes.

Setup and hold criterion
------------------------

Setup time is the time from the data edge to the capturing clock edge, both at 50 %, at which clock-to-output has risen by 5 % over its value with early data. This is the first definition of Comparative study on low-power high-performance flip-flops, Section 1.2.2, which the thesis uses throughout. Early data ends its ramp 0.2 ns before the clock's ramp starts.

Hold time is the time from the capturing clock edge to a later data edge, both at 50 %, at which clock-to-output has risen by 5 % over its value with late data. Late data starts its ramp 0.2 ns after the clock's ramp ends. The output must also end at the captured value, so a data edge that gets through the latch fails the trial however fast the output first moved.

Each table entry is characterised for a rising and a falling data edge, and Liberty keeps the two as rise and fall constraints. A negative value means that the data may arrive after the clock edge (setup) or change before it (hold).

The criterion is fixed once for every cell. The one exception is the hold of D0 of mux2_ser against the CK edge that deselects it, whose criterion is an output glitch limit, given under Serialiser slice below.

signoff's arcs check, run by ``signoff run signoff/central.toml``, simulates each setup and hold of dff_tgms_x1 at one grid point at both corners. It found that the cell works at the written value and is disturbed 30 % short of it, for both data edges, so the check agrees with this criterion on dff_tgms_x1.

Minimum pulse width
-------------------

The minimum high and low pulse widths of CLK are found with the same 5 % rule. A clock pulse of the trial width, measured at 50 %, must let new data through with clock-to-output within 5 % of its value after a wide pulse, and the output must end at the new value. Both data values are run and the larger width is written. A pulse is never narrower than one full ramp plus 1 ps, so that it reaches the rail. At a clock slew of 640 ps that floor sets the figure, as it does in the PDK's own tables.

Energy, capacitance and leakage
-------------------------------

Energies are taken from the supply of each copy over the window of an event, less the cell's mean leakage over the window. The energy of a rising output also has the load's C x VDD^2 taken off, so that what Liberty gives is internal energy. The clock pin's internal power is the energy of a clock edge that leaves the output as it is, the mean over stored 0 and 1. The output's internal power is the energy of a clock edge that switches the output less that clock-only energy, because a power tool adds the clock pin's energy to every clock edge. The data pin's internal power is given for each clock level, with a ``when`` condition. While CLK is high the master latch is shut and D's edge moves only the diffusion of its transmission gate. A rising D then returns a little charge to the supply, so that entry is slightly negative.

Pin capacitance is the charge that the input's source delivers over an edge, divided by the supply, measured at an 80 ps slew. The rise and fall capacitances are the larger over the states measured. For D that is the state with CLK low, where D drives the master through its open transmission gate. With CLK high D sees only the gate's diffusion, about a quarter of that.

A transient leads one copy of the cell into each of the eight states of CLK, D and the stored value. Its mean supply current from 20 ns to 30 ns is the standing draw of the running cell, which the energies above leave out. Liberty's leakage is the DC operating point of each state, with the inputs held at their levels and every net of the cell set near its level at the end of that transient by ``.nodeset``. The figure is the power that all sources deliver there. ``cell_leakage_power`` is the mean over the states. In a static cell the two figures agree. In a dynamic cell the operating point is where the floating nodes come to rest once the clock stops, which may be the other level or a point between the rails, so it can lie far above the draw of the running cell. signoff's arcs check finds the same operating points, and it compares only the states in which the operating point keeps the stored value.

Divider
-------

div2 has no data input, so it has no setup or hold. Every copy in every run starts in state 0, with ``.ic`` setting its qn to VDD, and is clocked through two full cycles before any measured edge. qn floats while CLK is low, and in a running divider the precharge of y lifts it above VDD before each edge that takes Q up, so the first edge after ``.ic`` is not one that the divider repeats. One transient for each clock slew carries a copy for each load, with both outputs of a copy loaded alike. After the two cycles, which run at the measured slew in the same windows, the next rising edge takes Q up and QB down and the one after it the reverse, which gives the delay and slew tables of both outputs. Each rising edge switches both outputs, so its internal energy is written half on each output's table and the clock's rising entry is zero. The clock's falling edge moves neither output, and its energy is the clock pin's falling entry. The pin capacitance of CLK is the charge of its source over each edge of the least load's copy.

The minimum pulse widths come from a bisection on two copies, one toggling up from state 0 and one down from state 1, each clocked through two full cycles of fast edges first. A trial passes where both copies toggle, with clock-to-output within 5 % of its value after a wide pulse. The leakage states are CLK low or high with each state, reached by the rising edges that lead to it.

``python -m ogee.running`` checks the tables against a divider that runs from time zero. It clocks the extracted div2 at a period of 2 ns and 50 % duty, and measures every output's delay and slew at the third and fourth rising edges, at 10 ps and 1 fF and at 80 ps and 10 fF, with both outputs loaded alike. Each must lie within 5 % of the committed table's value or 2 ps, whichever is larger, at both CI corners. ``tests/test_div2.py`` runs it in CI. On commit dc9c57e every entry lay within 0.7 ps of its table. signoff's arcs check starts div2 from its ``start`` state. In ``signoff run signoff/central.toml`` on the same commit, its ngspice delay of a rising Q at the points it chose lay 14 ps (typical) and 19 ps (slow) below the table, within its 5 %.

Combinational cells
-------------------

A combinational cell such as prbs_xor is given by its Liberty function, from which the characteriser finds every arc. It reads the function with Liberty's order of operators, ! before ^, ^ before & and & before |, as OpenSTA does. An input has an arc in each side state, the levels of the other inputs, in which its edge moves the output. The arc is positive unate where a rising input raises the output and negative unate where it lowers it. An input with both senses, such as A and B of prbs_xor, gets one timing group for each sense, with a ``when`` that holds in exactly its side states. An input with one sense gets one timing group with no ``when``. Where a group covers more than one side state, each table entry is the delay of the slowest of them, with the slew of that same state, because signoff's arcs check compares a delay with the slowest side state that its ``when`` allows. START of prbs_xor raises Y with A and B both low or both high, and its tables take the slower.

.. list-table::
   :header-rows: 1

   * - Arc of prbs_xor
     - Sense
     - ``when``
     - Side states
   * - A to Y
     - positive unate
     - ``!B&!START``
     - B low
   * - A to Y
     - negative unate
     - ``B&!START``
     - B high
   * - B to Y
     - positive unate
     - ``!A&!START``
     - A low
   * - B to Y
     - negative unate
     - ``A&!START``
     - A high
   * - START to Y
     - positive unate
     - none
     - A and B both low or both high

One transient for each input slew carries a copy of the cell for each load, each copy with its own supply and input sources. In it each input rises and falls in every side state of each of its arcs. The edges that set a side state up are 10 ps ramps, and one that moves the output waits as long as a measured edge, so that the largest load has settled before the next. The output must lie within 5 % of its rail both when a measured edge's window opens and when it ends, or the run fails. The window after a measured edge of prbs_xor is the ramp plus 4 ns for A and B and plus 7 ns for START, where a flip-flop's is the ramp plus 2 ns. At slow_1p08V_125C the two stages from A or B take about 3 ns to settle into 100 fF, and the small holder that START switches takes longer.

The output's internal power is given for each timing group, with the same ``when``, as the mean energy over the group's side states. The edges of an input that leave the output as it is run in a second transient on one copy at the least load. Their mean energy over those side states is the input pin's internal power, with a ``when`` for the states in which the output stays (START for A and B, and A and B unequal for START), so that a power tool does not add it to an edge that moves the output. The states of one pin differ by more than a factor of 2, so one state's energy can differ from the mean by that much. A group for each state was tried and is not used, as doc/design_review.rst gives under finding P3. Pin capacitance is the largest charge over swing of the input's rising or falling edges in any state, at an 80 ps slew. The cell has no storage, so its leakage in each of the eight input states is the DC operating point alone, and the mean over the states is the standing draw that the energies leave out.

Serialiser slice
----------------

mux2_ser has a latch on D1 and a select on CK, and its Liberty describes both. A ``latch`` group with ``enable : "!CK"`` and ``data_in : "D1"`` holds the latch state IQ, and the function of Y is ``(CK&IQ) | (!CK&D0)``.

.. list-table::
   :header-rows: 1

   * - Group
     - Pin
     - Related pin
     - Type
     - Measured
   * - delay
     - Y
     - CK
     - ``rising_edge``
     - Y from D0 to the latch, with D0 and D1 unequal
   * - delay
     - Y
     - CK
     - ``falling_edge``
     - Y from the latch to D0, the slower of D1 low and high
   * - delay
     - Y
     - D0
     - positive unate, ``when : "!CK"``
     - Y following D0, the slower of D1 low and high
   * - constraint
     - D1
     - CK
     - ``setup_rising``, ``hold_rising``
     - the 5 % rule on the delay from CK to Y at the edge that closes the latch
   * - constraint
     - D0
     - CK
     - ``setup_falling``
     - the 5 % rule on the delay from CK to Y at the edge that selects D0
   * - constraint
     - D0
     - CK
     - ``hold_rising``
     - the glitch limit below, at the edge that deselects D0
   * - pulse width
     - CK
     - CK
     - ``min_pulse_width``, low only
     - the 5 % rule on the delay from CK to Y after a low pulse that loads D1 into the latch

Y has no arc from D1, because the latch is transparent only while Y shows D0. The latch reaches Y through the arc from the rising edge of CK, which closes it.

The delay, slew and energy transients follow those of the combinational cells. One transient for each input slew carries a copy for each load, and in it CK rises and falls and D0 rises and falls in every state that moves Y. The edges that set a state up are 10 ps ramps, and a level that the latch must hold is loaded while CK is low, before CK rises. The setup and hold of D1 are those of a flip-flop at the rising edge of CK, with D0 held at the level that makes Y move at that edge. The setup of D0 before the falling edge of CK uses the same 5 % rule, with the latch holding the other level. signoff does not simulate it, so ``test_setup_of_d0_against_a_sweep`` in ``tests/test_serialiser.py`` sweeps a rising D0 in 4 ps steps across the written figure at typ_1p20V_27C, at 80 ps on D0 and CK and a 2 ps time step, and reads where the delay from CK to Y crosses 1.05 times its value with early data. Its run found -28.6 ps, as Liberty gives, and the test allows 5 ps.

A high pulse of CK loses no stored data, because the latch is shut while CK is high, so only the low pulse, which must load D1 into the latch, has a minimum width in Liberty. A high phase shorter than the delay from CK to Y does cut D1's bit short on Y, which the speed figures below bound.

The internal power of CK is the mean energy of its edges that leave Y as it is, with D0, D1 and the latch at one level, for each edge of CK. Y rises on both edges of CK, so the internal power of Y related to CK is the mean of the two edges, each less the clock pin's own energy for that edge. D0's edges while CK is high leave Y, and their mean energy is D0's internal power with ``when : "CK"``. D1's edges leave Y in both phases, and its internal power has one group for each, with ``when : "!CK"`` and ``when : "CK"``. The leakage has twelve states, the four of D0 and D1 with CK low, where the latch follows D1, and the eight of D0, D1 and the latch with CK high, where Y shows the latch, so that every ``when`` reads pins only.

Hold of D0
~~~~~~~~~~

D0 has no latch, and the element that drives it launches its next value on the rising edge of CK, which deselects D0. The hold of D0 is the least time from that edge to D0's edge, both at 50 %, for which Y stays within 10 % of the supply of its rail from the earliest trial edge of D0 to the end of the run. The latch holds the level that D0 leaves, so Y must not move at all. This is the one exception to the 5 % rule, because Y at that edge shows the latch and not D0, and a late D0 changes no delay. The limit is the one within which signoff's logic check counts an output as settled.

Each entry is found by bisection on one copy, for a rising and a falling D0. The copy is loaded with 1 fF, the least load of the delay tables, and not with the 5 fF of the other constraints, because a lighter load lets Y glitch further. At the table's point of 80 ps on D0 and CK, the characterisation at 1 fF put the hold 2.6 to 7.2 ps later than one at 5 fF (doc/design_review.rst, finding M2). The run's reference is Y's excursion at the latest trial edge, which must itself pass. A negative hold means that D0 may change before the rising edge of CK, because d0b and the select gate's node s take time to follow D0 while the gate that cn drives closes.

The glitch searches run at a largest time step of 2 ps. At 20 ps the peak of a glitch some 50 ps wide falls between time points, and the hold came out up to 1.9 ps early against a run at 1 ps, enough to let Y 16 mV past the limit at the written hold.

signoff simulates a setup or hold only where the function of Y gives different results for the two orders of the data and clock edges, and for D0 it does not, so signoff's arcs check notes both constraints of D0 as not simulated. ``python -m ogee.serialiser hold`` checks the hold of D0 instead. At each CI corner it runs the extracted cell into 1 fF with D0 moving at the hold of the committed Liberty, at 80 ps slews on D0 and CK, then 2 ps before it, and again 30 % short of it, that is earlier by 30 % of the hold's size, for a rising and a falling D0. It fails unless Y stays within the limit at the hold and passes it both 2 ps before and 30 % short. The run 2 ps before the hold fails a hold that was written later than it need be. ``tests/test_serialiser.py`` runs the bench in CI, and its run on the cell as drawn printed these excursions of Y from its rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - D0
     - Hold
     - Excursion at the hold
     - 2 ps before
     - 30 % short
     - Excursion there
     - Limit
   * - typ_1p20V_27C
     - rise
     - -58.6 ps
     - 112.4 mV
     - 156.8 mV
     - -76.2 ps
     - 711.4 mV
     - 120 mV
   * - typ_1p20V_27C
     - fall
     - -108.1 ps
     - 116.3 mV
     - 131.2 mV
     - -140.5 ps
     - 723.1 mV
     - 120 mV
   * - slow_1p08V_125C
     - rise
     - -85.9 ps
     - 103.1 mV
     - 127.9 mV
     - -111.7 ps
     - 587.0 mV
     - 108 mV
   * - slow_1p08V_125C
     - fall
     - -151.7 ps
     - 105.1 mV
     - 118.3 mV
     - -197.2 ps
     - 710.1 mV
     - 108 mV

The excursion at the hold lies just inside the limit by construction, because the written figure is the passing end of a bisection to 1 ps.

``python -m ogee.serialiser pair`` compares the bench with a second simulation at one point, at typ_1p20V_27C for a rising D0. The extracted dff_tgms_x1 drives D0 of the extracted mux2_ser, and mux2_ser's CK comes later than the flip-flop's clock by a delay that puts D0 15 % short of the hold that Liberty gives at Q's own slew. In the run on the cell as drawn the flip-flop's clock-to-output was 210.1 ps, mux2_ser's CK came 259.3 ps after the flip-flop's, D0 crossed 50 % 49.2 ps before CK with a 40.1 ps slew, and Y moved 147.6 mV from its rail into 1 fF. The bench, with a straight ramp of that slew, gives the same excursion with D0 4.6 ps later, because Q's edge is slower than a ramp near its top. The comparison passes where the pair's excursion lies between the bench's with D0 10 ps earlier and 10 ps later, 650.1 mV and 59.1 mV. The same runs with twice or half the shift, against the falling edge of CK or with a falling D0 lie outside that range, 1196.8 mV or more, 15.4 mV or less, 1200 mV and 28.1 mV or less, so an error of that kind in the bench would fail the comparison.

Speed
~~~~~

``python -m ogee.serialiser speed`` drives CK with 80 ps edges into two loads, 10 fF and the demonstrator's own load. That is the load of the last mux2_ser, whose Y drives the D pins of the two flip-flops of the deserialiser's 1:2 stage and about 30 um of Metal2, 2 x 5.96 fF from dff_tgms_x1's Liberty and 3 fF of wire, 14.9 fF in all. Its run on the cell as drawn printed these delays and 20 % to 80 % slews of Y. At 10 fF they equal the Liberty's entries at 80 ps and 10 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - CK rise, Y rise
     - CK rise, Y fall
     - CK fall, Y rise
     - CK fall, Y fall
     - Slew of Y
   * - typ_1p20V_27C
     - 10 fF
     - 135.8 ps
     - 179.1 ps
     - 172.4 ps
     - 153.1 ps
     - 44.5 to 49.0 ps
   * - typ_1p20V_27C
     - 14.9 fF
     - 145.1 ps
     - 188.8 ps
     - 181.6 ps
     - 162.5 ps
     - 53.4 to 56.7 ps
   * - slow_1p08V_125C
     - 10 fF
     - 202.1 ps
     - 271.3 ps
     - 259.6 ps
     - 227.7 ps
     - 70.3 to 78.2 ps
   * - slow_1p08V_125C
     - 14.9 fF
     - 216.7 ps
     - 286.9 ps
     - 274.1 ps
     - 242.9 ps
     - 83.9 to 90.7 ps

The same command finds the highest half-rate clock at which Y still comes within 10 % of the supply of each rail in every half period. D0 is held high and D1 low, so Y is the inverse of CK and changes every half period, into the demonstrator's load. The clock has a 50 % duty cycle, and each edge is an 80 ps edge or a quarter of the period, whichever is shorter. After eight cycles to settle, three cycles are judged, and ten halvings of the period between 100 ps and 2 ns find the limit. The highest half-rate clock is 2.03 GHz at slow_1p08V_125C, where Y's falling side sets the limit, and 3.39 GHz at typ_1p20V_27C (``python -m ogee.serialiser speed --corner typ_1p20V_27C --rate-corner typ_1p20V_27C``). The bench's runs are in ``build/serialiser/speed/CORNER/rate``. These are the limits of the path from CK to Y with D0 and D1 still. The stated rate of 4 Gb/s needs 2 GHz, and at slow_1p08V_125C it also needs D0 launched within half a period less D0's setup, which dff_tgms_x1 does not do there (doc/design_review.rst, finding M1).

A second simulation gives the rate from single pulses. After a rest, one high or one low pulse of CK, with the same edges, must take Y within 10 % of the supply of the rail it moves to, and the wider of the narrowest high and low pulses is the half period. ``test_the_highest_half_rate_clock_agrees_with_single_pulses`` in ``tests/test_serialiser.py`` holds the two rates within 15 % of each other at slow_1p08V_125C. Its run printed 2.03 GHz periodic and 1.94 GHz from pulses of 257.8 ps high and 240.2 ps low.

Study bench
-----------

The flip-flop study and the comparison with the PDK's sg13g2_dfrbp_1 use the bench of Comparative study on low-power high-performance flip-flops (Chapter 3, Figure 29), built by ``ogee/study.py`` around the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Value
   * - minimum inverter
     - NMOS 0.15 um and PMOS 0.40 um, l = 0.13 um, the thesis's minimum inverter (Appendix A)
   * - clock driver
     - an inverter of 4 minimum inverters (Appendix A, Table 3, state 1)
   * - data driver
     - an inverter of 2 minimum inverters
   * - load on Q
     - the inputs of 4 minimum inverters, their outputs open, on a supply that is not counted
   * - driver inputs
     - straight ramps of 50 ps from 20 % to 80 %
   * - clock
     - 1 GHz, 50 % duty
   * - energy counted
     - VDD times the charge from the cell's supply and both drivers' supplies

Each cycle begins with the clock driver's falling edge, the data driver's edge follows 0.1 ns later, and the rising edge comes at half the period. The data runs in segments: toggling every cycle, held at 0, held at 1, and the pattern 0011 repeated. Each segment's first cycles let the one before it settle, and only whole cycles of its repeating pattern are measured. At the slow corner an output edge runs past the end of its cycle, and this way its tail is still counted in its own segment. Q must reach its level before the next rising edge, or the run fails.

The bench, its setup and hold searches and the internal clock probe take a largest time step of 5 ps. On dff_tgms_x1 at typ_1p20V_27C every figure then lies within 0.7 ps of a run at 1 ps steps. At 20 ps, the characteriser's step, the hold of a falling D came out 6.6 ps short and the clock slew 5.5 ps long. The three runs are ``python -m ogee.study measure --cell dff_tgms_x1 --netlist build/extracted/dff_tgms_x1.spice --corner-limits signoff/central.limits.toml --corner typ_1p20V_27C`` with ``--step 1p``, with ``--step 20p`` and without the option.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Metric
     - Definition
   * - clock-to-output
     - from CLK at the pin to Q, both at 50 %, the larger of a rising and a falling Q (Section 1.2.1)
   * - setup, hold
     - the criterion above, with the data driver's edge moved by bisection and the time read at the pins, the larger of a rising and a falling D (Sections 1.2.2 and 1.2.3)
   * - total delay
     - clock-to-output plus setup
   * - energy per transition
     - the mean energy of a cycle in the toggling segment, where every cycle changes the output
   * - clock energy
     - the mean energy of a cycle with data held, the mean of the 0 and 1 segments
   * - energy at activity 0.25
     - the mean energy of a cycle over the repeated pattern 0011

Activity counts data transitions against the clock's own, two a cycle, as in Section 1.7, so the pattern 0011 is activity 0.25. A run fails unless energy at activity 0.25 lies within 5 % of the mean of clock energy and energy per transition. The figures of a rising and a falling output cycle are also printed. Each single cycle also holds the tail of the edge before it, so only their mean is exact.

Checks of the bench
~~~~~~~~~~~~~~~~~~~

``tests/test_study.py`` holds each kind of figure that the bench reports to a second calculation at one point, at typ_1p20V_27C.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Compared with
   * - energy
     - C x VDD^2 a cycle for an inverter of 8 minimum inverters driving 100 fF, within 10 % (1.048 times)
   * - clock-to-output
     - dff_tgms_x1 driven by ideal ramps of the bench's clock slew at the pin into the same load, within 5 % for each edge (rise 188.0 ps on the bench, 185.7 ps with ramps, fall 174.4 ps and 172.6 ps)
   * - setup and hold
     - a sweep of nine data edges 4 ps apart across the figure, read where clock-to-output crosses 1.05 times its early or late value, within 2 ps, for setup of both data edges and hold of a rising D
   * - energy at activity 0.25
     - the mean of clock energy and energy per transition, within 5 % (within 0.01 % on dff_tgms_x1)
   * - internal clock delays and edges
     - a stand-in whose cn and cp are CLK delayed by ideal lines of 30 and 20 ps and inverted, within 0.5 ps, the edges against the CLK pin's slew of the same edge in the same run

The rising and falling clock-to-output differ by 8 % and the two setups by 26 ps, so a swapped edge or sense fails these tests.

Stopped clock
-------------

The bench ``stopped_clock`` (``benches/stopped_clock.sp``) holds the specification rows tgms_stopped_clock and tspc_stopped_clock_control. Four copies of dff_tgms_x1 each capture a value, 1 or 0, and then have their clock stopped for 1 ms, two of them high and two low. D moves to the other value 0.5 ns after the last clock edge, past the hold time, so that every storage node holds its value against a driven input. A copy whose Q ends the 1 ms on the wrong side of VDD / 2 counts as a lost bit. Four copies of dff_tspc_x1 take the same inputs. They are the bench's negative control, which must lose data at 125 C and shows that the bench can fail. ``signoff run signoff/central.toml`` found no lost bit of dff_tgms_x1 at either CI corner, and three of dff_tspc_x1's four at 125 C at both. The one that holds is the clock held low with 0 captured, where qn floats high and its net current turns back before the trip point.

``tests/test_benches.py`` runs the same deck on two stand-in cells, one whose Q follows D and one whose Q is held low, in both places of the deck, and requires four and two lost bits from them. It also runs both drawn cells at slow_1p08V_125C and requires none lost by dff_tgms_x1 and at least one by dff_tspc_x1.

Dynamic cells
-------------

dff_tspc_x1 and div2 store on floating nodes. Each carries ``dont_use : true`` in Liberty, so that a synthesis flow that reads the library never maps an ordinary register onto it, and a netlist uses it only by name. ``ogee/storage.py`` gives the storage of every planned cell, and ``tests/test_storage.py`` reads each committed Liberty and fails where a cell with dynamic storage lacks ``dont_use``, where the table does not know a cell, or where the file is missing or cannot be read.

Retention
~~~~~~~~~

``ogee/retention.py`` finds how long each cell keeps its data with the clock stopped, at the temperature of the run. The bench ``retention`` runs it at 125 C at both process corners of CI, through the ``at`` key of the rows tspc_min_clock and div2_min_clock, because ss leaks least.

Each case captures a value and then holds the clock high or low. In dff_tspc_x1 D moves to the other value 0.5 ns after the capturing edge, past the hold time, so that every node that can float does float. Each case is also run with D held, and the figures without the flip are printed beside the others. div2's own qn moves right after each edge, so its data history needs no flip. Retention is judged by Q. It is the time from the 50 % point of the clock edge that begins the held phase to Q crossing VDD / 2. A case that keeps Q for 1 ms holds. The transients take a time step within 1 % of the time since the held phase began.

Each floating node is also worked out by integrating C dV / I_net(V) from its stored level to its trip point. I_net is the node's net current in a DC sweep of a source that forces it, with the clock and D at their held levels and the case's other floating nodes held at theirs. C is measured on the extracted netlist as the charging current of a 20 ns ramp of the same source, less the DC current at the same voltage, over the ramp's slope. The trip point is the voltage at which the output of the stage that the node drives crosses VDD / 2 in the same sweep. Where that output floats too, as y does while x floats with the clock high, it is held instead, and the node trips where the charge that it has drawn from the output reaches the output's charge between its level and its own trip point. A node whose net current turns back before the trip point holds.

The shortest retention of a cell is the shortest transient over its cases. On the node that sets it, the transient and the integral must agree within a factor of 2, or the bench fails. The lowest clock rate is 1 / (2 x shortest retention), for a clock of 50 % duty whose phases each last half the period. A transient at 1.25 times that rate, with the same data history, must then keep every bit of dff_tspc_x1 and keep div2 dividing, or the bench fails.

.. list-table::
   :header-rows: 1

   * - Cell, corner at 125 C
     - shortest retention (us)
     - case and node
     - transient over integral
     - lowest clock (MHz)
     - lowest clock with D held (MHz)
   * - dff_tspc_x1, tt 1.2 V
     - 0.443
     - clock high, 1 captured, x
     - 1.50
     - 1.13
     - 0.158
   * - dff_tspc_x1, ss 1.08 V
     - 3.06
     - clock high, 1 captured, x
     - 1.53
     - 0.164
     - 0.0277
   * - div2, tt 1.2 V
     - 2.76
     - clock high, state 0, y
     - 1.19
     - 0.181
     -
   * - div2, ss 1.08 V
     - 14.0
     - clock high, state 0, y
     - 1.14
     - 0.0357
     -

The figures are those of ``python -m ogee.retention measure --cell CELL --netlist build/extracted/CELL.spice --corner-limits signoff/central.limits.toml --corner CORNER --temp 125``, which prints every case and node, on the cells as drawn. The bench of ``signoff run signoff/central.toml`` printed the same lowest clocks. The flip of D shortens dff_tspc_x1's retention seven times at tt and six times at ss. With D held, the shortest case is the clock held low with 1 captured, where qn floats low. With the flip, x floats low and leaks up through P2 until N2 discharges y.

In div2 with the clock held high in state 1, the integral on x gives 0.30 us at tt, but the transient keeps Q for the whole 1 ms. As x rises, y falls towards its trip point and qn rises a little, and qn on N1's gate pulls x back down. The loop then rests with y at about 0.66 V, between the rails, and the cell keeps its state while its stages draw current. The operating point of that state draws 8.2 uW at typ_1p20V_27C in Liberty.

Datasheet
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - lowest clock at 125 C
     - at
     - clock to stop
   * - dff_tspc_x1
     - 1.13 MHz
     - tt 1.2 V
     - neither, the data is lost
   * - div2
     - 0.181 MHz
     - tt 1.2 V
     - low

Both cells lose their data when the clock stops for longer than their retention. A stopped div2 draws far less with its clock held low, 28 nW at typ_1p20V_27C against 8.2 uW held high, by the leakage of its Liberty. The ff corner leaks more and is run by ``make corners``, which is not built yet.

Workers and run time
--------------------

Every run is one ngspice process with one thread, in a folder of its own under ``build/characterise/CELL/CORNER``. The pool holds one worker for each core that ``nproc`` counts. A run that crashes, prints an error or a warning, or leaves a figure unprinted fails the characterisation. A bisection is allowed only the failed measures of its own trials.

The characterisation of the five cells at both CI corners took 1277 s under ``taskset -c 0,1`` in a clean-clone run of ``.ci/run`` (``make lib``) on commit 7b23106, against the budget of 25 minutes, and 1324 s in such a run on commit c6770ea before the savings below. Each flip-flop takes 63 runs at each corner and div2 14, and each adds one operating-point run at each corner. prbs_xor takes 15 runs at each corner, its operating point and two transients for each input slew, and its seven transients of edges that move the output, with their long windows, take most of its time. mux2_ser takes 93 runs at each corner and its operating point. In a run of ``make lib`` on six workers, where the time of each run was read from its folder, its seven transients of edges that move Y took 42 % of its run time and its 36 glitch searches at a 2 ps step 36 %.

div2's two running cycles lengthen its transients. In the clean-clone run of ``.ci/run`` on commit 87138dd under ``taskset -c 0,1``, the characterisation took 1470 s, within the budget, and an earlier such run on commit 8accbe0 on the same machine took 2056 s. Timed at the same time, each in a clone of its own under ``taskset -c`` on two cores of its own, the five cells took 1555 s on commit 210da7f and 1610 s on commit 6166e90, and div2's runs took 200 and 345 s of run time.

Three savings leave every figure as it was. A pulse-width search whose narrowest pulse already passes skips its halving, a bisection runs its failing end only where no halving failed, and a run reads only the model files of its devices. The machine's spread between runs is large, so the three cells before prbs_xor were timed on commit 288cc09 and on commit 5c0f299 at the same time, each in a clean clone under ``taskset -c`` on two cores of its own. Two such pairs gave 353 and 311 s, and 321 and 277 s, some 13 % less. In the second run on 5c0f299, the 42 delay transients took 48 % of the run time of the three cells, the 144 setup and hold searches 32 %, the 48 pulse-width searches 8 %, div2's 12 toggle searches 6 % and the remaining runs 6 %. The delay transients run at 5 ps with windows set by the largest load, and every point of them counts.

Three further savings were tried and not taken. The KLU solver took a quarter off a delay transient and gave the same figures there, but it found the matrix of other delay transients and of the leakage runs singular. Running the two largest loads in a transient of their own at 20 ps moved internal energies at 50 and 100 fF by up to 28 % and some slews by 1.3 %, past the 1 % that ``rebuilt`` allows. Searching the pulse width for one data value only would need the other never to be the larger, and the stored searches show D low the larger for some pulses and D high for others, in dff_tgms_x1's low pulse, dff_tspc_x1's high pulse and mux2_ser's low pulse. In the two pulses where one value was never the larger, dff_tgms_x1's high pulse and dff_tspc_x1's low pulse, the searches left out would take less run time than a test that showed it at both CI corners.
