Flip-flop study
===============

The study redoes the flip-flop comparison of Comparative study on low-power high-performance flip-flops in SG13G2, on the thesis's bench (Chapter 3) and with its metrics (Sections 1.2 and 1.7). The bench and the definition of each metric are in doc/characterisation.rst. The thesis's own figures come from another 0.13 um process and are context only.

So far the study compares dff_tgms_x1 and dff_tspc_x1 with the PDK's sg13g2_dfrbp_1, and prbs_xor with the PDK's sg13g2_xor2_1. The sizing sweeps and their Pareto fronts come later.

Comparison with the PDK's flip-flop
-----------------------------------

Both cells are the netlists of ``signoff extract`` with wire resistance, the project's cells from signoff/central.toml and the PDK's from signoff/kit_cells.toml, and sit on the same bench at the same corner. The bench stops where one netlist carries wire resistance and the other does not. The RESET_B input of sg13g2_dfrbp_1 is tied to its supply and its Q_N output is left open. ``signoff run signoff/central.toml`` runs the comparison as its bench ``versus_kit`` at both CI corners and holds the ratios to the specification's stretch rows. The tables give the figures that this bench printed in the clean-clone run of ``.ci/run`` on commit c6770ea.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - dff_tgms_x1, typ_1p20V_27C
     - sg13g2_dfrbp_1, typ_1p20V_27C
     - dff_tgms_x1, slow_1p08V_125C
     - sg13g2_dfrbp_1, slow_1p08V_125C
   * - clock-to-output, rising Q (ps)
     - 188.0
     - 173.4
     - 305.0
     - 274.0
   * - clock-to-output, falling Q (ps)
     - 174.4
     - 171.0
     - 279.0
     - 274.9
   * - setup, rising D (ps)
     - 26.7
     - 186.4
     - 53.2
     - 309.4
   * - setup, falling D (ps)
     - 52.9
     - 161.8
     - 97.0
     - 268.7
   * - hold, rising D (ps)
     - 59.6
     - 14.7
     - 95.1
     - 42.0
   * - hold, falling D (ps)
     - 56.9
     - -18.2
     - 100.9
     - -18.8
   * - total delay (ps)
     - 240.8
     - 359.8
     - 402.0
     - 584.3
   * - energy per transition (fJ)
     - 49.5
     - 66.9
     - 40.3
     - 53.9
   * - clock energy (fJ)
     - 26.7
     - 30.1
     - 21.7
     - 24.4
   * - energy at activity 0.25 (fJ)
     - 38.1
     - 48.5
     - 31.0
     - 39.1

.. list-table::
   :header-rows: 1

   * - Ratio, dff_tgms_x1 over sg13g2_dfrbp_1
     - typ_1p20V_27C
     - slow_1p08V_125C
     - Stretch row
   * - total delay
     - 0.669
     - 0.688
     - at most 0.6
   * - energy per transition
     - 0.740
     - 0.749
     - at most 0.7

dff_tgms_x1 is faster than the PDK's flip-flop overall because its setup is short. Its clock-to-output is 8 % longer at typical and 11 % longer at slow. The PDK's flip-flop takes 186 ps of setup at typical by the 5 % rule. Both stretch rows are missed at both corners. Before the cell was redrawn in 24 sites with larger clock inverters, the same comparison with the bench's earlier time step of 20 ps gave total delay ratios of 0.765 and 0.793 and energy ratios of 0.756 and 0.767. doc/slice.rst gives the sizing of the internal clock.

dff_tspc_x1
~~~~~~~~~~~

The same run gives dff_tspc_x1 beside the PDK's flip-flop, whose figures are those of the table above.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure, dff_tspc_x1
     - typ_1p20V_27C
     - slow_1p08V_125C
   * - clock-to-output, rising Q (ps)
     - 112.0
     - 184.6
   * - clock-to-output, falling Q (ps)
     - 141.3
     - 227.2
   * - setup, rising D (ps)
     - 35.3
     - 61.6
   * - setup, falling D (ps)
     - 71.9
     - 113.9
   * - hold, rising D (ps)
     - 60.4
     - 102.5
   * - hold, falling D (ps)
     - -41.8
     - -67.9
   * - total delay (ps)
     - 213.2
     - 341.0
   * - energy per transition (fJ)
     - 32.1
     - 25.9
   * - clock energy (fJ)
     - 15.5
     - 12.5
   * - energy at activity 0.25 (fJ)
     - 23.9
     - 19.3
   * - total delay over sg13g2_dfrbp_1
     - 0.593
     - 0.584
   * - energy per transition over sg13g2_dfrbp_1
     - 0.480
     - 0.481

The stretch row tspc_delay_vs_kit asks for a total delay ratio of at most 0.5, and it is missed at both corners. dff_tspc_x1 takes 11 % less total delay than dff_tgms_x1 at typical and 35 % less energy per transition, because it has no internal clock inverters and its clock reaches only four transistors. Its clock-to-output is set by the falling Q, which runs through three stages after the clock edge. It is a dynamic cell, and doc/characterisation.rst gives the lowest clock rate at which it keeps its data.

prbs_xor against the PDK's XOR
------------------------------

The same bench ``versus_kit`` runs prbs_xor, with START tied low, beside sg13g2_xor2_1, both extracted by ``signoff extract``. A and B are each driven by the bench's data inverter and Y carries four of its load inverters. The inputs step through all four states and back, one input edge per 1 ns cycle, so that each input moves the output both ways at both levels of the other input once in eight cycles. The sequence runs twice and the second pass is measured. The delay is the largest of the eight, from the input pin at 50 % to Y at 50 %. The energy per output transition is the energy that the cell's supply and both drivers' supplies deliver over the eight cycles, divided by the eight output transitions, with leakage left in as on the flip-flop bench. The area is that of each cell's LEF. The table gives the figures that the bench ``versus_kit`` printed in the same run of ``.ci/run`` on commit c6770ea.

.. list-table::
   :header-rows: 1

   * - Figure
     - prbs_xor, typ_1p20V_27C
     - sg13g2_xor2_1, typ_1p20V_27C
     - prbs_xor, slow_1p08V_125C
     - sg13g2_xor2_1, slow_1p08V_125C
   * - delay into four inverters (ps)
     - 129.1
     - 103.9
     - 211.1
     - 168.2
   * - energy per output transition (fJ)
     - 16.6
     - 13.1
     - 13.3
     - 10.4
   * - area (um2)
     - 32.66
     - 14.52
     - 32.66
     - 14.52

prbs_xor takes 1.24 times the delay of sg13g2_xor2_1 at typical and 1.25 times at slow, 1.27 and 1.28 times its energy, and 2.25 times its area. The slowest edge of both cells is a falling A with B low, where Y falls after the NOR stage raises n. The footer stands in series with every falling edge of Y, and the holder adds diffusion on Y. The NOR's devices are wider than the PDK's, 0.74 and 1.30 um against 0.55 and 1.00 um, which puts more capacitance on A and B and slows the bench's drivers, and the START inverter, the footer and the holder take the cell to 18 sites against 8. In the demonstrator each slice lies on a path from one LFSR flip-flop to the next, which has one word-clock period, 1 ns at 4 Gb/s.
