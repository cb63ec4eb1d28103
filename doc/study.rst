Flip-flop study
===============

The study redoes the flip-flop comparison of Comparative study on low-power high-performance flip-flops in SG13G2, on the thesis's bench (Chapter 3) and with its metrics (Sections 1.2 and 1.7). The bench and the definition of each metric are in doc/characterisation.rst. The thesis's own figures come from another 0.13 um process and are context only.

So far the study compares dff_tgms_x1 and dff_tspc_x1 with the PDK's sg13g2_dfrbp_1. The sizing sweeps and their Pareto fronts come later.

Comparison with the PDK's flip-flop
-----------------------------------

Both cells are the netlists of ``signoff extract`` and sit on the same bench at the same corner. The RESET_B input of sg13g2_dfrbp_1 is tied to its supply and its Q_N output is left open. ``signoff run signoff/central.toml`` runs the comparison as its bench ``versus_kit`` at both CI corners and holds the ratios to the specification's stretch rows. The table gives that run's figures, printed by ``python -m ogee.study versus-kit``.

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
     - 171.9
     - 305.0
     - 272.3
   * - clock-to-output, falling Q (ps)
     - 174.4
     - 169.3
     - 279.0
     - 273.2
   * - setup, rising D (ps)
     - 26.7
     - 186.4
     - 53.2
     - 306.2
   * - setup, falling D (ps)
     - 52.9
     - 161.2
     - 97.0
     - 267.6
   * - hold, rising D (ps)
     - 59.6
     - 14.7
     - 95.1
     - 42.0
   * - hold, falling D (ps)
     - 56.9
     - -18.2
     - 100.9
     - -17.9
   * - total delay (ps)
     - 240.8
     - 358.3
     - 402.0
     - 579.4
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
     - 39.2

.. list-table::
   :header-rows: 1

   * - Ratio, dff_tgms_x1 over sg13g2_dfrbp_1
     - typ_1p20V_27C
     - slow_1p08V_125C
     - Stretch row
   * - total delay
     - 0.672
     - 0.694
     - at most 0.6
   * - energy per transition
     - 0.739
     - 0.748
     - at most 0.7

dff_tgms_x1 is faster than the PDK's flip-flop overall because its setup is short. Its clock-to-output is 9 % longer at typical and 12 % longer at slow. The PDK's flip-flop takes 186 ps of setup at typical by the 5 % rule. Both stretch rows are missed at both corners. Before the cell was redrawn in 24 sites with larger clock inverters, the same comparison with the bench's earlier time step of 20 ps gave total delay ratios of 0.765 and 0.793 and energy ratios of 0.756 and 0.767. doc/slice.rst gives the sizing of the internal clock.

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
     - 0.595
     - 0.589
   * - energy per transition over sg13g2_dfrbp_1
     - 0.479
     - 0.481

The stretch row tspc_delay_vs_kit asks for a total delay ratio of at most 0.5, and it is missed at both corners. dff_tspc_x1 takes 11 % less total delay than dff_tgms_x1 at typical and 35 % less energy per transition, because it has no internal clock inverters and its clock reaches only four transistors. Its clock-to-output is set by the falling Q, which runs through three stages after the clock edge. It is a dynamic cell, and doc/characterisation.rst gives the lowest clock rate at which it keeps its data.
