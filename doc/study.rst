Flip-flop study
===============

The study redoes the flip-flop comparison of Comparative study on low-power high-performance flip-flops in SG13G2, on the thesis's bench (Chapter 3) and with its metrics (Sections 1.2 and 1.7). The bench and the definition of each metric are in doc/characterisation.rst. The thesis's own figures come from another 0.13 um process and are context only.

So far the study compares dff_tgms_x1 with the PDK's sg13g2_dfrbp_1. The sizing sweeps and their Pareto fronts come later.

Comparison with the PDK's flip-flop
-----------------------------------

Both cells are the netlists of ``signoff extract`` and sit on the same bench at the same corner. The RESET_B input of sg13g2_dfrbp_1 is tied to its supply and its Q_N output is left open. ``signoff run signoff/central.toml`` runs the comparison as its bench ``versus_kit`` at both CI corners and holds the two ratios to the specification's stretch rows. The table gives that run's figures, printed by ``python -m ogee.study versus-kit``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - dff_tgms_x1, typ_1p20V_27C
     - sg13g2_dfrbp_1, typ_1p20V_27C
     - dff_tgms_x1, slow_1p08V_125C
     - sg13g2_dfrbp_1, slow_1p08V_125C
   * - clock-to-output, rising Q (ps)
     - 227.8
     - 174.3
     - 372.7
     - 273.7
   * - clock-to-output, falling Q (ps)
     - 199.1
     - 172.5
     - 317.3
     - 275.2
   * - setup, rising D (ps)
     - 12.6
     - 182.7
     - 25.4
     - 304.4
   * - setup, falling D (ps)
     - 45.2
     - 158.4
     - 86.9
     - 266.0
   * - hold, rising D (ps)
     - 76.9
     - 9.8
     - 131.4
     - 40.2
   * - hold, falling D (ps)
     - 68.0
     - -17.6
     - 132.8
     - -17.3
   * - total delay (ps)
     - 273.0
     - 357.0
     - 459.6
     - 579.6
   * - energy per transition (fJ)
     - 50.9
     - 67.3
     - 41.3
     - 53.8
   * - clock energy (fJ)
     - 26.1
     - 30.2
     - 21.2
     - 24.3
   * - energy at activity 0.25 (fJ)
     - 38.5
     - 48.8
     - 31.2
     - 39.1

.. list-table::
   :header-rows: 1

   * - Ratio, dff_tgms_x1 over sg13g2_dfrbp_1
     - typ_1p20V_27C
     - slow_1p08V_125C
     - Stretch row
   * - total delay
     - 0.765
     - 0.793
     - at most 0.6
   * - energy per transition
     - 0.756
     - 0.767
     - at most 0.7

dff_tgms_x1 is faster than the PDK's flip-flop overall because its setup is short. Its clock-to-output is 31 % longer at typical and 35 % longer at slow. The PDK's flip-flop takes 183 ps of setup at typical by the 5 % rule. Both stretch rows are missed at both corners. The issue "Shared diffusion and a sharper internal clock: dff_tgms_x1 in 24 sites" resizes the internal clock for the least total delay.
