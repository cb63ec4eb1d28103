Demonstrator
============

The demonstrator is a serial link built from the central cells. A PRBS7 generator makes four bits for each word clock, a 4:1 serialiser puts them on one line at twice the half-rate clock, and a 1:4 deserialiser in loopback turns the line back into words. Its schematic, ``demo/demonstrator.cdl``, is written by hand. ``make netlists`` writes ``demo/demonstrator.v`` from it with ``python -m ogee.netlist``, and writes the central routed block's netlist from the same schematic and ``block/central/central.cdl``, so that the structure is written once. Both Verilog files are committed and say that they are generated.

This document covers the netlist, its model, the Icarus loopback and the OpenSTA timing. The tiled layout and the ngspice loopback bench come later.

Structure
---------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Cells
   * - Clock receivers
     - two sg13g2_inv_4 from the PDK, receive_p giving hclk from clk_n and receive_n giving hclk_b from clk_p
   * - Word clock
     - div2 on hclk, whose Q is the word clock wclk
   * - PRBS7 generator, x^7 + x^6 + 1
     - seven dff_tgms_x1 (lfsr0 to lfsr6) on wclk and four prbs_xor whose START pins are tied together
   * - 4:1 serialiser
     - two mux2_ser on wclk, two retiming dff_tgms_x1 on hclk and one mux2_ser on hclk
   * - 1:2 stage
     - two dff_tgms_x1 sampling the line, one on each half-rate edge, and one more on each edge that keeps the bit before
   * - Retiming latch
     - sg13g2_dlhq_1 from the PDK, open while hclk is low
   * - 2:4 stage
     - four dff_tgms_x1 on wclk

The PDK's cells serve where no central cell does. The word of a state is q[3], q[4], q[5] and q[6] in serial order, and the generator's next state is q[4], q[5], q[6] followed by q[1] xor q[0], q[2] xor q[1], q[3] xor q[2] and q[4] xor q[3], each ORed with START. The serial stream then obeys s[n] = s[n - 6] xor s[n - 7].

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Use
   * - clk_p, clk_n
     - input
     - the half-rate clock pair, 2 GHz at 4 Gb/s
   * - start
     - input
     - START of the four prbs_xor, which sets every LFSR flip-flop to 1 when held for two word clocks or more
   * - serial
     - output
     - the serial line, which also feeds the deserialiser
   * - word[3:0]
     - output
     - the deserialised word, word[0] the oldest bit

Clock phases
------------

The last mux2_ser shows D0 while hclk is low and the D1 latched at hclk's rising edge while hclk is high, so each phase of the half-rate clock carries one bit. The serial rate is twice the half-rate clock.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Element
     - Clock and edge
     - Role
   * - lfsr0 to lfsr6, first_a, first_b
     - wclk, rising
     - a new word each word clock, shown by the first stage D0 while wclk is low and the latched D1 while it is high
   * - retime_a, retime_b
     - hclk, rising
     - the first stage's outputs moved onto the half-rate clock
   * - last
     - hclk, both levels
     - retime_b's bit while hclk is low, retime_a's while it is high
   * - sample_even, delay_even
     - hclk, rising
     - the bit shown while hclk was low, and the one before it
   * - sample_odd, delay_odd
     - hclk, falling
     - the bit shown while hclk was high, and the one before it
   * - retime_even
     - open while hclk is low
     - passes sample_even's bit on from hclk's falling edge (design-review row R2)
   * - capture0 to capture3
     - wclk, rising
     - delay_odd, delay_even, sample_odd and retime_even, four bits in serial order

Seed, model and error counter
-----------------------------

``demo/seed`` holds one line of seven 0s and 1s, the start state of lfsr0 to lfsr6 in that order. It feeds the Icarus bench's deposit at time zero and the model, and later the ngspice run's ``.ic``. A missing, empty or garbled seed is refused, and so is a seed of all zeros, which the polynomial never leaves (design-review row R11). ``ogee/demo.py`` holds the reader, the model of the generator and its words, the reader of the simulator's waveform and the error counter.

The counter samples the deserialised word 500 ps after each rising edge of wclk, half a word after the capture flip-flops move. It compares the word sampled after edge i with bits 4i - 5 to 4i - 2 of the model's stream, bit 0 being the first bit of the start state's word. This latency of five bits holds at the delays of the Verilog models. Bit n is on the line in the phase of the half-rate clock that starts 500 + 250n ps after the clock starts, and at edge i, which comes 506 + 1000i ps after it, delay_odd, delay_even, sample_odd and retime_even hold bits 4i - 5 to 4i - 2. The word clock's edge comes 6 ps after hclk's falling edge there, and capture1 and capture3 take bits that changed 16 to 24 ps before it, so the structure holds this latency only in a narrow window of delays (section "Margin"). The counter leaves out the first eight words, counts every bit after them, and counts a sample that holds x or z as four errors. It fails unless the expected stream holds 64 ones in every 127 bits and at least 254 bits were compared, the specification's count.

A run that START starts is compared from the word after START's last word-clock edge, since the state before it is zero or unknown.

Icarus loopback
---------------

``python -m ogee.icarus`` writes the Verilog from the schematic into its folder, compiles it with ``demo/bench.v``, the central cells' Verilog models and the PDK's, and runs three simulations at 4 Gb/s. The central cells' delays are the specify blocks that ``make`` writes from the typical Liberty. The PDK's Verilog models give their cells no delay. Icarus does not run timing checks. The clock starts 2 ns after time zero, so that the deposited state settles through the feedback slices first.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Run
     - Start
     - Errors
     - Bits compared
   * - seed
     - the seed deposited into the LFSR, START low throughout
     - 0
     - 448
   * - zeros
     - every LFSR flip-flop deposited at 0, then START high for three words, rising and falling mid-word
     - 0
     - 440
   * - x
     - the LFSR left at x, then START as in the zeros run
     - 0
     - 440

The figures come from ``make demo`` on commit 2f5739c, and ``signoff run signoff/demonstrator.toml`` judges the first as its row icarus_errors on the schematic. The zeros and x runs show in Icarus what design-review rows S1 and S2 ask for, a start from all zeros and from any state by START alone. The bench drives clk_p, clk_n and START directly.

Margin
------

The count holds only near the models' own delays. In a copy of the bench that records every net, at the half-rate phase of 250 ps, the word clock's edge comes 19 ps after hclk's falling edge, where retime_even passes the bit that capture3 takes, and 29 to 37 ps after the bit that capture1 takes changes. On commit dc9c57e, ``ogee.icarus.bench`` run at half-rate phases from 200 to 300 ps in steps of 5 ps counted 0 errors in all three runs from 225 to 265 ps and 54 to 60 from 270 ps. The same bench on copies of the models with div2's delays 20 ps shorter, or dff_tgms_x1's 30 ps longer, also counted 54 to 60, where 18 ps and 25 ps still gave 0 (doc/design_review.rst, finding F1). The PDK's Verilog models give the latch and the receivers no delay, and the latch's real delay of some 160 ps makes capture3 take the older bit. ``test_the_loopback_keeps_its_count_with_the_half_rate_phase_moved_by_a_tenth`` in ``tests/test_icarus.py`` runs the phases of 225 and 275 ps and fails at the second, and the pending row ``miss:demonstrator:icarus_margin`` stands for it.

Timing
------

``python -m ogee.timing`` writes the same Verilog and times it in OpenSTA with the project's Liberty and the PDK's at each CI corner, using the constraints in ``demo/demonstrator.sdc``. The half-rate clock is 500 ps, wclk is a generated clock on div2's output, and every clock is propagated through the receivers and div2. The constraints take the clock pair as driven through sg13g2_inv_4 and START through sg13g2_buf_4, and START and the words as changing half a word after wclk's edge at div2's output, which comes 325 to 526 ps after the edge at the port. The run refuses a netlist in which check_setup finds an unclocked register or an unconstrained endpoint. The netlist has no wires yet, so each net's load is its pins alone.

D0 of a mux2_ser reaches Y only while CK is low. Its setup to the falling CK and the arc from CK to Y time that launch, so the constraints set no path from D0 through Y. The loopback's sampling paths run from hclk through the last mux2_ser's CK to Y into the sample flip-flops (design-review row R3), and D0's hold to the rising CK of each mux2_ser is timed as a check of its own (row S3).

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Corner
     - Worst setup slack (ps)
     - Worst hold slack (ps)
     - Highest serial rate at which setup closes (Gb/s)
   * - typ_1p20V_27C
     - 5.3
     - -176.6
     - 4.04
   * - slow_1p08V_125C
     - -309.0
     - -297.7
     - 2.47

The figures come from ``make demo`` on commit dc9c57e. The hold slack does not change with the clock's period, so no rate closes both checks at either corner, and the highest rate at which setup alone closes is no working rate. The worst setup path at slow_1p08V_125C runs from wclk's rising edge through div2 (469 ps) and first_a's CK to Y (285 ps) into retime_a, one half-rate period after the launching edge at the port, the crossing from the word clock to the half-rate clock of design-review row R1. The worst hold path at both corners runs from delay_even on hclk's rising edge into capture1, whose word clock comes 325 ps (typical) to 526 ps (slow) after the same edge through div2, the deserialiser's crossing of row R2.

The 2:4 stage relies on capture1 and capture3 taking bits launched by the same hclk edge that makes the word clock's edge, which OpenSTA times as a hold against that edge and a setup against the next. The constraints do not state that intent, so the hold slacks above are the price of the present order of capture, and capture3's hold from the latch, which OpenSTA passes by 21 ps at typ_1p20V_27C, is where the real latch takes the older bit (finding F2).

A test compares the delays of one reported path with the Liberty tables at the path's slews and loads, within 1 %. On the worst setup path at slow_1p08V_125C, div2's clock-to-output reads 468.9 ps in the report and 468.8 ps by hand, and first_a's arc from CK rising to Y falling 284.9 ps in the report and 285.1 ps by interpolation in the table, where the table for Y rising gives 215.2 ps (``tests/test_timing.py``). The PDK's receivers in the clock's path and the setup time are not compared.

What waits
----------

The demonstrator fails its loopback rows on transistors. In an ngspice transient of the schematic with every cell extracted, the words count errors at typ_1p20V_27C, slow_1p08V_125C and ff 1.32 V -40 C, because capture3 takes the older bit through the latch's delay (row R2), and at slow_1p08V_125C the serial line fails as well (row R1).

The loopback bench that judges those rows, the tiled layout and the ngspice run from all zeros are not built yet. They stand on signoff/pending with the slack rows and the narrow margin of the Icarus count. Closing the crossings of rows R1 and R2 needs a change of the design, which is a later issue's.
