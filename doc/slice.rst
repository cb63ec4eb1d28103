Slice template
==============

Every row cell of OGEE is a slice of one template, written once in ``ogee/template.py`` and drawn by ``Canvas.template`` in ``ogee/draw.py``. The values marked as measured come from the PDK's standard cells (``sg13g2_stdcell.lef`` and ``sg13g2_stdcell.gds``), so that a slice abuts the PDK's cells and sits in their rows. The test ``tests/test_template.py`` reads the same values back from the PDK's GDS and LEF. Layer numbers are read from the PDK's KLayout layer properties by ``ogee/kit.py`` and are never typed into the code.

Properties
----------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Property
     - Value
     - Reason
   * - Height
     - 9 tracks of 0.42 um, 3.78 um
     - The height of the PDK's CoreSite, so slices share rows with the PDK's cells.
   * - Width
     - a whole number of 0.48 um sites, per cell below
     - CoreSite is 0.48 um wide. A width that is not a whole number of sites is refused when the cell is built.
   * - VDD and VSS
     - Metal1, 0.44 um wide, centred on the top and bottom edges, full width (measured)
     - Rails of the same width and position join the PDK's rails by abutment. Each rail is a pin of datatype 2 with its label on datatype 25.
   * - NWell
     - x from -0.24 to W + 0.24, y from 1.75 to 4.17 (measured)
     - The overhang merges the wells of neighbours and of the flipped row above into one well.
   * - pSD
     - PMOS band from y 1.76 to 3.60, tap strip from y -0.18 to 0.18, both 0.07 um past each side (measured)
     - The band covers every PMOS and its gate ends. The strip turns the substrate tap into p+ and is shared with the flipped row below.
   * - Taps
     - Activ across the full width under each rail, from y -0.15 to 0.15 under VSS and from 3.63 to 3.93 under VDD, with a contact in the middle of every site (measured)
     - A substrate tap and an n-well tap in every slice keep each slice within the latch-up rules on its own, whatever its neighbours are.
   * - Metal1
     - cell wiring and the rails
     - The band between the device rows carries four horizontal tracks for each cell's own wiring.
   * - Metal2
     - vertical, on tracks x = k x 0.48 um with k from 1 to n - 1
     - The Metal2 pitch and offset of the PDK's tech LEF. Signal pins are stubs on these tracks, and a cell's own Metal2 straps keep to them as well, so that a router on this grid loses only whole tracks over a slice. A Metal2 shape that is not 0.2 um wide and centred on a track is refused when the cell is built. The OpenROAD platform's own track script lays Metal2 at a 0.42 um pitch instead, so a routed block of OGEE cells gives its own track file on the tech LEF's grid.
   * - Pin stubs
     - each signal pin spans at least y 0.69 to 3.09
     - A via2 on any of the six Metal3 tracks lands on every pin with its Metal2 end cover.
   * - Metal3
     - horizontal, tracks at y = k x 0.42 um with k from 2 to 7, drawn only by the tiler
     - The PDK's Metal3 pitch. Tracks 0 and 1 and 8 and 9 fall into the keep-out. The clock runs on track 7 (y 2.94 um), so one straight Metal3 run with a via2 on each CLK pin clocks a row.
   * - Metal4
     - one vertical bias track at x = 0.48 um from the left edge of a column of slices, drawn only by the tiler
     - No row cell draws Metal4. The bias track is the first Metal4 track of the column, so the block's power grid knows where to leave out its via stacks.
   * - Keep-out
     - no Metal2, Metal3 or Metal4 within 0.43 um of the top or bottom edge, nor within 0.105 um of a side
     - The power grid stands via stacks with 2.2 by 0.44 um pads on Metal2 to Metal5 on the rails wherever a TopMetal1 strap crosses. The side margin is half the Metal2 spacing, so that neighbours never meet. A shape in the keep-out is refused when the cell is built.
   * - Metal5 and up
     - free
     - They carry the block's power grid.

Devices
-------

Every MOS device comes from Magic's generators (``sg13g2::sg13_lv_nmos`` and ``sg13g2::sg13_lv_pmos``) through ``ogee/magic.py``, which makes all devices of a build in one batch session. Each device is renamed as soon as it is made, to a name built from all its parameters, because Magic's own names are hashes that can collide. Vias to Metal2 are off on every terminal (``viasrc``, ``viadrn`` and ``viagate`` at 0), because the generator's default puts a 0.71 um Metal2 pad on each terminal and would block the pin tracks. Gate contacts are off too (``topc`` and ``botc`` at 0). The layout source draws each gate contact where its wiring needs it. Magic's port labels are dropped when a device is placed.

A device is placed by its Activ. NMOS devices start at y 0.48 um, which keeps every NMOS gate 0.30 um from the tap strip's pSD (rule pSD.j). PMOS devices end at y 3.28 um, which keeps the generator's pSD below the n-well tap. Magic takes the width per finger, while the schematics give the total width. ``Device`` takes the total and divides it by the number of fingers.

Shared diffusion
~~~~~~~~~~~~~~~~

Neighbours that share a net share their diffusion. ``Canvas.strip`` in ``ogee/draw.py`` places a row of devices from left to right on one Activ strip, each overlapping the one before it on the contact column that they share. A series stack is two devices whose facing columns carry the node between them, and parallel devices are a device of more fingers or two devices that meet on a common source. Each device of a strip is a ``Part`` with its schematic name and the net of each of its contact columns. The strip refuses a pair whose facing columns carry different nets, and names the cell, both devices and both nets. It also refuses an NMOS beside a PMOS, and a pair whose facing columns are not the same shapes, because two generated columns that differ would leave a notch of Activ, a half-covered contact or a second contact over the first. Two devices of different widths therefore meet only at 0.30 um or less, where every column that Magic draws is 0.30 um tall. The build then holds every drawn device to the schematic. Its name must be a transistor's, its kind, size and fingers the same, and its contact columns must carry the transistor's drain and source in turn. Contact columns are 0.51 um apart across a gate, and 0.57 um for devices under 0.3 um.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Transistors
   * - dff_tgms_x1
     - 24
     - 11.52
     - 43.55
     - 22
   * - dff_tspc_x1
     - 12
     - 5.76
     - 21.77
     - 11
   * - div2
     - 19
     - 9.12
     - 34.47
     - 17
   * - prbs_xor
     - 18
     - 8.64
     - 32.66
     - 14
   * - mux2_ser
     - 23
     - 11.04
     - 41.73
     - 18

The area is the one that ``signoff run signoff/central.toml`` reports (``CELL.area_um2``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Layer
     - Track x (um)
     - Use
   * - dff_tgms_x1
     - CLK
     - Metal2
     - 1.44
     - clock
   * - dff_tgms_x1
     - D
     - Metal2
     - 2.40
     - signal
   * - dff_tgms_x1
     - Q
     - Metal2
     - 10.56
     - signal
   * - dff_tspc_x1
     - CLK
     - Metal2
     - 0.96
     - clock
   * - dff_tspc_x1
     - D
     - Metal2
     - 1.44
     - signal
   * - dff_tspc_x1
     - Q
     - Metal2
     - 4.80
     - signal
   * - div2
     - CLK
     - Metal2
     - 0.96
     - clock
   * - div2
     - QB
     - Metal2
     - 7.20
     - signal
   * - div2
     - Q
     - Metal2
     - 8.16
     - signal
   * - prbs_xor
     - B
     - Metal2
     - 2.88
     - signal
   * - prbs_xor
     - A
     - Metal2
     - 4.80
     - signal
   * - prbs_xor
     - Y
     - Metal2
     - 5.76
     - signal
   * - prbs_xor
     - START
     - Metal2
     - 8.16
     - signal
   * - mux2_ser
     - CK
     - Metal2
     - 0.96
     - clock
   * - mux2_ser
     - D1
     - Metal2
     - 1.44
     - signal
   * - mux2_ser
     - Y
     - Metal2
     - 8.16
     - signal
   * - mux2_ser
     - D0
     - Metal2
     - 10.08
     - signal
   * - every cell
     - VDD, VSS
     - Metal1
     - rails
     - power, ground

dff_tgms_x1 takes Metal2 tracks at x = 3.36, 4.32, 6.24, 7.20 and 8.16 um for its own straps. dff_tspc_x1 takes Metal2 tracks at x = 0.48, 2.88 and 3.36 um, div2 takes Metal2 tracks at x = 0.48, 2.88, 3.36, 4.80 and 6.24 um, prbs_xor takes the Metal2 track at x = 1.44 um, and mux2_ser takes Metal2 tracks at x = 1.92, 2.88, 4.80, 5.76, 6.24, 6.72 and 9.12 um. Each LEF covers its straps with OBS, and the tiler keeps its Metal2 runs off them.

Abstracts
---------

``ogee/lef.py`` writes each LEF abstract from the drawn layout. A pin is the merged pin shape under a port's label. All other metal is covered by OBS. Each signal pin carries the antenna figures of its net. The gate area is the sum of width times length of the gates that the pin drives, from the schematic. The diffusion area is measured on the drawn cell. Each piece of device Activ between gates counts once, a shared column included, on the net that its strip gives its contacts.

dff_tgms_x1
-----------

The cell is the transmission-gate master-slave flip-flop of Comparative study on low-power high-performance flip-flops (Section 2.1), with two internal clock inverters and an output inverter. It stores on the rising edge of CLK. The thesis's transistor names (Appendix A, Table 3) are used in the schematic. The copy of the thesis at hand has no figures, so the assignment of names to positions is the project's reading of the table's size ratios. N1 and P1 are the input transmission gates, N2 and P2 the forward inverters, N3 and P3 the feedback inverters and N4 and P4 the feedback transmission gates.

Drawing
~~~~~~~

The devices stand in eight strips, each an NMOS strip under a PMOS strip of the same nets. From the left they are the two clock inverters on a shared rail column, the master's input gate, its feedback gate, its feedback inverter and its forward inverter, then the slave's input gate, its feedback gate with its feedback inverter on the shared node sx, and the slave's forward inverter with the two-finger output inverter on a shared rail column. The first gate of each strip sits where the gaps between strips hold the side paths of the crossed gates, and where the three contact columns that Metal2 lands on (D, sx and Q) lie within 0.03 um of a Metal2 track.

The inverted clock cn runs on the lowest Metal1 track of the middle band and the buffered clock cp on the highest. cp leaves its inverter on the third track and climbs to the highest before the first transmission gate. A transmission gate whose NMOS takes cp reaches its two clocks by two poly paths that pass side by side. Two gates join their rows in poly, so that no Metal2 is needed for those nets. The gate of the second clock inverter carries cn from the NMOS strip to the PMOS strip, and the gate of the slave's feedback inverter does the same for s2. The five nets m1, mx, m2, s1 and sx cross the band on Metal2, against eight straps in the earlier drawing of 33 sites.

The sizes are parameters of ``layout/dff_tgms.py``. The slave's forward inverter shares its rail column with the output inverter, so it takes the width of one output finger, and the layout source refuses other sizes. A sizing whose fingers would reach the middle band's tracks is refused too, which allows up to 0.42 um of NMOS and 0.65 um of PMOS per finger.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS w (um)
     - PMOS w (um)
   * - NC, PC, each clock inverter
     - 0.42
     - 0.64
   * - N1, P1, input transmission gates
     - 0.42
     - 0.64
   * - N2, P2, the master's forward inverter
     - 0.42
     - 0.64
   * - N2, P2, the slave's forward inverter
     - 0.37
     - 0.56
   * - N3, P3, feedback inverters
     - 0.15
     - 0.22
   * - N4, P4, feedback transmission gates
     - 0.15
     - 0.22
   * - NO, PO, output inverter, two fingers
     - 0.74
     - 1.12

Every length is 0.13 um.

Internal clock
~~~~~~~~~~~~~~

The two clock inverters drive all eight transmission gates, so the skew between cn and cp sets how long both latches' input gates are half on. The wiring of cn and cp loads the inverters as well as the gates do, so they were sized on the extracted cell and not on the schematic. Each point below was drawn at its sizes, extracted by ``signoff extract`` and run on the study bench at typ_1p20V_27C by ``python -m ogee.resize dff_tgms_x1 nc=WIDTH pc=WIDTH --clock cn cp --dir build/resize/NAME``. The two clock inverters share a rail column, so they take one size. Delays run from 50 % to 50 % and edges from 20 % to 80 %, from CLK at the pin, for a rising CLK. cn falls and cp rises on that edge.

.. list-table::
   :header-rows: 1

   * - Clock inverters, NMOS / PMOS (um)
     - CLK to cn (ps)
     - cn to cp (ps)
     - cn edge (ps)
     - cp edge (ps)
     - clock-to-output (ps)
     - setup (ps)
     - hold (ps)
     - total delay (ps)
     - energy per transition (fJ)
   * - 0.30 / 0.46
     - 49.0
     - 67.7
     - 49.1
     - 49.6
     - 213.8
     - 46.1
     - 75.2
     - 259.9
     - 47.7
   * - 0.36 / 0.55
     - 45.0
     - 59.2
     - 43.7
     - 43.3
     - 199.1
     - 49.8
     - 65.7
     - 248.8
     - 48.6
   * - 0.42 / 0.64
     - 42.0
     - 52.8
     - 39.5
     - 38.5
     - 188.0
     - 52.9
     - 59.6
     - 240.8
     - 49.5

A larger clock inverter shortens clock-to-output more than it lengthens setup, so total delay falls by 19 ps over the range, while energy per transition rises by 1.8 fJ. The largest size that the band allows, 0.42 / 0.64, gives the least total delay. Its 49.5 fJ stays under the 50.9 fJ of the drawing of 33 sites at the clock sizes of 0.30 / 0.46 (``signoff run signoff/central.toml``, bench versus_kit, before this drawing), so the cell takes it. On the falling CLK edge, the same run gives 45.0 ps from CLK to cn and 55.4 ps from cn to cp, with edges of 49.8 ps on cn and 36.7 ps on cp. The hold time is the larger of the two data edges, 59.6 ps for a rising D and 56.9 ps for a falling D. At the same clock sizes a smaller output inverter of 0.60 / 0.90 saves 0.8 fJ per transition and adds 0.2 ps of total delay (``python -m ogee.resize dff_tgms_x1 no=0.60 po=0.90 n2s=0.30 p2s=0.45 --dir build/resize/c42o60``). It would also weaken the cell's drive into the larger loads of its Liberty tables, so the output keeps 0.74 / 1.12. The command runs signoff's LVS match as part of the extraction, but no DRC.

``python -m ogee.study clock`` prints the internal clock of any extracted netlist, and ``tests/test_study.py`` holds it to a stand-in whose clock nodes are CLK delayed by ideal lines of 30 and 20 ps.

dff_tspc_x1
-----------

The cell is the 9T true single-phase-clock flip-flop of Comparative study on low-power high-performance flip-flops (Section 2.4), with an output inverter, and it stores on the rising edge of CLK. The thesis's names (Appendix A, Table 9) are used in the schematic. The first stage (P1, P2 and N1) passes D inverted to x while CLK is low. The second stage precharges y through P3 while CLK is low and pulls it low through N2 and N3 while CLK is high if x is high. The third stage drives qn from y while CLK is high, through P4 and through N4 in series with N5. The output inverter NO and PO turns qn into Q, so that Q is driven in both clock phases. P2, the clocked device of the first stage, sits next to x. When D moves while CLK is high, P1 then shares no charge with x.

The cell is dynamic. qn floats while CLK is low, and x and y float while CLK is high, so the cell loses its data if the clock stops. Its Liberty carries ``dont_use : true``, and doc/characterisation.rst gives its lowest clock rate.

Drawing
~~~~~~~

The devices stand in two strips in each row. The first holds the first two stages, with P2, P1 and P3 over N1, N3 and N2. D and the clock reach P1 and N1, and P3 and N3, on common gates, while P2 and N2 have gates of their own in one row. The second strip holds the third stage and the output inverter on shared rail columns, with P4 over N5 on a common gate and N4 alone. The three series nodes p1, n3 and n4 are shared columns that carry no wire.

The nets x, y and qn each have a column in both rows, one gate apart. The column of one row runs along its row in Metal1 to a Metal2 strap, which takes the other row's column and a track of the band. The middle band has three Metal1 tracks, A at y 1.17 um for x and y, B at 1.54 um for D and qn, and C at 1.91 um for the clock. They lie 0.37 um apart, because a via on one track needs the spacing of rule M1.b to the next. A gate contact's poly keeps 0.12 um from the Activ beside it, which allows up to 0.42 um of NMOS and 1.10 um of PMOS per finger.

Sizes
~~~~~

The sizes are parameters of ``layout/dff_tspc.py``. A shared column needs one width on both sides, so P1, P2 and P3 take one width, as do N1, N2 and N3, and N4, N5 and P4 take the width of one finger of the output inverter. The layout source refuses other sizes.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS w (um)
     - PMOS w (um)
   * - N1, P1, P2, first stage
     - 0.42
     - 0.80
   * - N2, N3, P3, second stage
     - 0.42
     - 0.80
   * - N4, N5, P4, third stage
     - 0.42
     - 0.80
   * - NO, PO, output inverter, two fingers
     - 0.84
     - 1.60

Every length is 0.13 um. The sizes were chosen on the extracted cell, because the wiring of x, y and qn loads the stages as much as their gates do. The first point below is the thesis's state 6 mapped onto the rules of the shared columns. Each point was drawn at its sizes, extracted and run on the study bench at typ_1p20V_27C by ``python -m ogee.resize dff_tspc_x1 NAME=WIDTH ... --dir build/resize/NAME``. .. list-table::
   :header-rows: 1

   * - First stage and P3, NMOS / PMOS (um)
     - N2, N3 (um)
     - Third stage and output finger, NMOS / PMOS (um)
     - clock-to-output (ps)
     - setup (ps)
     - total delay (ps)
     - energy per transition (fJ)
   * - 0.30 / 0.55
     - 0.30
     - 0.37 / 0.56
     - 160.3
     - 78.7
     - 239.0
     - 28.3
   * - 0.30 / 0.80
     - 0.30
     - 0.37 / 0.56
     - 164.8
     - 67.1
     - 231.9
     - 29.7
   * - 0.37 / 0.55
     - 0.37
     - 0.37 / 0.56
     - 151.3
     - 81.6
     - 233.0
     - 28.8
   * - 0.37 / 0.80
     - 0.37
     - 0.37 / 0.56
     - 155.1
     - 69.4
     - 224.5
     - 30.1
   * - 0.42 / 0.80
     - 0.42
     - 0.42 / 0.64
     - 147.0
     - 72.2
     - 219.2
     - 31.5
   * - 0.42 / 0.80
     - 0.42
     - 0.42 / 0.80
     - 141.3
     - 71.9
     - 213.2
     - 32.1
   * - 0.42 / 1.00
     - 0.42
     - 0.42 / 0.64
     - 149.3
     - 66.2
     - 215.6
     - 32.5
   * - 0.42 / 1.00
     - 0.42
     - 0.42 / 0.80
     - 144.6
     - 66.8
     - 211.4
     - 33.3

The wider first stage charges x sooner and shortens setup, the wider N2 and N3 discharge y sooner, and the wider P4 charges qn sooner, which shortens clock-to-output. Each step costs energy, and the last ones gain 2 to 4 ps for about 1 fJ each. The cell takes the sixth point, 213.2 ps and 32.1 fJ, where a further 1.8 ps would cost 1.2 fJ. The first four points were drawn with track A at 1.12 um, which holds NMOS to 0.37 um per finger, and the fifth with tracks B and C 0.02 and 0.03 um lower than now. The last three are on the final tracks, so the sixth is the cell as drawn. At slow_1p08V_125C, ``python -m ogee.study measure`` gives it 341.0 ps and 25.9 fJ.

div2
----

div2 is the TSPC core of dff_tspc_x1 with qn on the first stage's gate, so that every rising edge of CLK inverts the state. A buffer chain drives Q and QB into the demonstrator's word-clock net of 45 fF. The core's inverter on qn (NA and PA) makes q1, which follows the state. q1 drives QB through NQB and PQB, and drives q2 through NB and PB, and q2 drives Q through NQ and PQ. Q therefore follows the state one inverter later than QB follows its complement. The cell has no reset. It starts in state 0, with qn high, Q low and QB high, which signoff's ``start`` key gives for the logic check, the characteriser sets by ``.ic`` and the Verilog model sets as its initial value. Its Liberty carries ``dont_use : true``.

The drawing is that of dff_tspc_x1 with the first stage's gate on qn's track and a third strip in each row for NB, NQB and NQ on shared rail columns. q1 reaches the gates of NB and NQB on track C beyond the clock's end, and q2 reaches NQ on track B beyond qn's end. The devices of the third strip are 0.74 um NMOS and 1.12 um PMOS per finger, so no wire of track A crosses it.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS w (um)
     - PMOS w (um)
   * - the TSPC core
     - as dff_tspc_x1
     - as dff_tspc_x1
   * - NA, PA, inverter on qn, two fingers
     - 0.84
     - 1.60
   * - NB, PB, one finger
     - 0.74
     - 1.12
   * - NQB, PQB and NQ, PQ, output inverters, two fingers each
     - 1.48
     - 2.24

The output inverters are sized so that the 20 % to 80 % edges on Q and QB stay under 200 ps into 45 fF at slow_1p08V_125C, with each output reaching both rails, when div2 divides a 2 GHz clock. A single inverter from qn to Q was tried on the schematic first, and its edges were slower, because the inverter's gate then slowed qn itself. ``tests/test_div2.py`` holds the extracted cell to that limit at both CI corners, and its run (``pytest -s tests/test_div2.py``) printed these edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q rise (ps)
     - Q fall (ps)
     - QB rise (ps)
     - QB fall (ps)
     - Q after QB (ps)
   * - typ_1p20V_27C
     - 100
     - 78
     - 102
     - 81
     - 29 to 43
   * - slow_1p08V_125C
     - 154
     - 128
     - 157
     - 132
     - 50 to 67

prbs_xor
--------

prbs_xor is the feedback slice of the demonstrator's PRBS generator, with Y = (A xor B) or START. MN1, MN2, MP1 and MP2 make n = A nor B. The output stage pulls Y low through MNA and MNB in series or through MNN, all three over the footer MNF, whose gate is sb = not START, and pulls Y high through MPN over MPA and MPB in parallel. MNS and MPS make sb. While START is low, MNF conducts and Y = A xor B. While START is high, MNF is off and MPH holds Y high, whatever A and B are.

Topology
~~~~~~~~

The cell keeps the PDK's XOR form, in which a NOR gate makes n from A and B and a second stage makes Y = not (A and B or n), and it folds START into that second stage. A footer MNF, driven by sb, the inverse of START, stands under both pull-down branches, and a PMOS holder MPH pulls Y up while START is asserted. A and B therefore reach Y through at most two stages, as in sg13g2_xor2_1, and the footer, which is on whenever START is low, costs one series device and no stage. START itself is held for two word clocks or more, so the slower path through the holder costs nothing in operation.

The load that the demonstrator gives each slice is the D pin of one dff_tgms_x1 and its own wire, 6.0 fF from the Liberty and 3 fF taken for about 30 um of Metal2. ``tests/test_prbs_xor.py`` drives three forms at the cell's widths into that load, with 80 ps input edges, and holds the chosen form to be the fastest. Its run (``pytest -s tests/test_prbs_xor.py``) printed these worst delays from A or B to Y.

.. list-table::
   :header-rows: 1

   * - Form
     - typ_1p20V_27C (ps)
     - slow_1p08V_125C (ps)
   * - one footer under both branches (chosen)
     - 147.1
     - 216.0
   * - a footer of half the width under each branch
     - 147.4
     - 222.7
   * - the XOR, then a NOR with START and an inverter
     - 212.7
     - 324.7

A footer under each branch would spare the drawing the node m that joins both branches, and it is as fast at typical, but at slow_1p08V_125C each branch then pulls through its half-width footer alone and the worst edge is 6.7 ps later. The XOR followed by a NOR and an inverter adds two stages to every edge of A and B.

Drawing
~~~~~~~

The devices stand in six strips. The NOR stands in both rows at the left edge, with A and B on common gates, and its NMOS has n at both ends. The PMOS half of the output stage (MPB, MPA and MPN) stands over an empty stretch of the NMOS row, and the NMOS half (MNB, MNA, MNN and the two fingers of MNF) under an empty stretch of the PMOS row. MPH and MPS share a VDD column over MNF, and MNS stands alone at the right edge. The node m joins three columns of the NMOS half and j two columns of the PMOS half, each on a Metal1 line next to its own row. Between a 0.74 um NMOS row and a 1.12 um PMOS row the band holds only two Metal1 lines, so with the halves one over the other these two lines would leave no room for the gates' contacts.

The band has no fixed tracks. Each net keeps one Metal1 line, and the lines step between the stretches in an order that lets none cross another.

.. list-table::
   :header-rows: 1

   * - Stretch
     - Metal1 lines, y (um)
   * - over the NOR
     - n 1.41, A 1.75
   * - under the PMOS half
     - n 1.00, A 1.63, j 1.97
   * - over the NMOS half
     - m 1.41, n 1.75, A 2.55, Y 3.00
   * - over MNF and MNS
     - m 1.41, sb 1.75, START 2.13

A is contacted on the NOR's common gate and runs to the gates of MPA and MNA, which reach its line from above and below. B has no Metal1 line. The common gate of MN2 and MP2 reaches MPB through poly below the PMOS row, and MNB through poly that runs low through the empty stretch of the NMOS row, where B's pin has its contact. The NOR's two NMOS n columns are joined over its VSS column. Its right NMOS n column and its PMOS n column are jogged to a Metal2 strap at x = 1.44 um, and the n line runs to the gates of MPN and MNN. The two gates of MNF are joined in poly, the first continues as MPH's gate, and a contact there puts sb on its line to the sb columns of MPS and MNS. START runs in poly from MPS's gate to MNS's gate, and its pin is contacted over MNS. The Y pin stands over the column between MNA and MNN, and the Y line joins MPN's and MPH's Y columns.

A and n keep apart wherever the band allows. A falling edge on A couples into n while the NOR's series pull-up raises it, so their coupling capacitance counts on the slowest edge, where Y falls after A or B falls with the other input low. Over the NOR, where the 1.30 um PMOS leaves room for only two lines, they stay 0.18 um apart. The drawing was settled with scratch testbenches on earlier drawings, which are not kept, so no figure of them is given here.

Sizes
~~~~~

The sizes are parameters of ``layout/prbs_xor.py``, which refuses sizes that would break a shared column or reach a line of the band.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS w (um)
     - PMOS w (um)
   * - MN1, MN2, MP1, MP2, the NOR
     - 0.74
     - 1.30
   * - MNA, MNB, MNN, MPA, MPB, MPN
     - 0.74
     - 1.12
   * - MNF, footer, two fingers
     - 1.48
     -
   * - MPH
     -
     - 0.42
   * - MNS, MPS, the START inverter
     - 0.30
     - 0.42

Every length is 0.13 um. MP1 and MP2 are wider than the 1.00 um of the PDK's XOR, because the wiring of n loads the NOR's series pull-up. doc/study.rst compares the extracted cell with sg13g2_xor2_1 on the study bench.

mux2_ser
--------

mux2_ser is the 2:1 serialiser slice. Y follows D0 while CK is low, and while CK is high it shows D1 as a retiming latch held it at the rising edge of CK. The latch is a transmission-gate latch like the master of dff_tgms_x1. MN1_L and MP1_L pass D1 onto l1 while CK is low, MN2_L and MP2_L make l2, and the weak inverter MN3_L and MP3_L closes the loop through MN4_L and MP4_L while CK is high. MN1_D and MP1_D make d0b from D0. Two transmission gates select onto s, MN1_S and MP1_S from d0b while CK is low and MN2_S and MP2_S from l2 while CK is high, and the output inverter MNO and MPO drives Y from s. MNC and MPC make cn, the inverse of CK.

.. list-table::
   :header-rows: 1

   * - CK
     - Latch
     - Y
   * - low
     - transparent, follows D1
     - D0
   * - high
     - holds the level D1 had at the rising edge of CK
     - the latch

Each input is therefore selected in the phase after the one in which it may change. D1 passes the latch while D0 is selected, and the latch has closed before D1 is selected, so D1 may change at any time except around the rising edge of CK. D0 is selected only while CK is low.

Phases in the demonstrator
~~~~~~~~~~~~~~~~~~~~~~~~~~

The element that drives D0 launches its data on the rising edge of CK, the edge that deselects D0. The new value then settles while Y shows the latch, and it must be there by D0's setup before the falling edge of CK, which selects it. It must also not change before D0's hold after that rising edge, the constraint of doc/characterisation.rst that the launching element meets by its own clock-to-output. The element that drives D1 may launch on either edge, as long as its data meets D1's setup before the next rising edge of CK, which closes the latch, and its hold after it. Every select constraint is thus one-sided. D0 has half a period from the rising edge that launches it to the falling edge that selects it, so the launching element's clock-to-output and D0's setup must fit in half a period. D1, launched on a rising edge, has a whole period until the next rising edge closes the latch, and half a period where it is launched on a falling edge. At slow_1p08V_125C and 4 Gb/s, dff_tgms_x1 does not launch D0 in time, as finding M1 of doc/design_review.rst shows, and the demonstrator chooses the element that drives D0 from its timing run.

Clock
~~~~~

Each transmission gate takes CK itself on one device and cn on the other, so the cell has one clock inverter and no buffered clock. At an edge of CK the devices that CK drives switch at once and those that cn drives one inverter later. A buffered clock from a second inverter, as dff_tgms_x1 has, would add that inverter's delay to every edge from CK to Y and to D0's hold. The CK pin carries the gates of the inverter and of four transmission-gate devices.

Drawing
~~~~~~~

The devices stand in six strips, each an NMOS strip under a PMOS strip of the same nets. From the left they are the clock inverter, the latch's input gate, its feedback gate with its feedback inverter on the shared node lx, the two-finger forward inverter, the two select gates on the shared node s, and the four-finger output inverter with the two-finger D0 inverter on a shared rail column. The forward inverter stands alone, because its fingers are narrower than the select gates and a shared column needs one width. Six strips at the closest spacing that the rules allow need 10.32 um. The output strip stands 0.36 um further right, so that both Y columns lie 0.03 um from a Metal2 track, and the cell takes 23 sites.

CK runs on the lowest Metal1 track of the band and cn on the highest, on the four tracks of dff_tgms_x1, which ``layout/mux2_ser.py`` takes from ``layout/dff_tgms.py``. cn joins its two rows left of the clock inverter's gate. The input gate's NMOS takes cn and its PMOS takes CK, so it reaches its tracks by the crossed poly paths of dff_tgms_x1. In the select strip the gate of MP1_S drops into the band and runs across to the CK contact of MN2_S, and the gate of MN1_S climbs to cn in the gap on its right. l1 runs on the second track from the strap between the input and feedback gates to the forward inverter. l2 runs on the third track from the feedback inverter's gate to the straps over the forward inverter's middle column and the outer column of MN2_S. s runs on the second track to the output inverter, and D0 on the same track to the D0 inverter. Y has a strap over each of its two columns, and the two straps join on the highest track, right of the end of cn. d0b joins its NMOS columns on the lowest track and its PMOS columns on the third, which the D0 inverter's PMOS column reaches across the cn track. Each strap over a contact column lies within 0.09 um of the column, which keeps the via's Metal1 at least 0.18 um from the pad across the next gate.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS w (um)
     - PMOS w (um)
   * - MNC, MPC, the clock inverter
     - 0.42
     - 0.64
   * - MN1_L, MP1_L, the latch's input gate
     - 0.42
     - 0.64
   * - MN2_L, MP2_L, the forward inverter, two fingers
     - 0.74
     - 1.12
   * - MN3_L, MP3_L, MN4_L, MP4_L, the feedback
     - 0.15
     - 0.22
   * - MN1_D, MP1_D, the D0 inverter, two fingers
     - 0.74
     - 1.12
   * - MN1_S, MP1_S, MN2_S, MP2_S, the select gates
     - 0.42
     - 0.64
   * - MNO, MPO, the output inverter, four fingers
     - 1.48
     - 2.24

Every length is 0.13 um. The two inverters that drive the select gates are twice the width of the latch's input gate, because s, which they charge through a select gate, carries the output inverter's gates and the diffusion of both select gates. In a scratch sweep of these widths on the schematic, which is not kept, wider inverters shortened the slowest edge from CK to Y at slow_1p08V_125C and wider select gates did not, because their diffusion loads s too. The output inverter has four fingers because with two, in a drawing of 20 sites, ``python -m ogee.serialiser speed`` found that Y reached both rails within 10 % into the demonstrator's load only up to a half-rate clock of 1.90 GHz at slow_1p08V_125C, short of the 2 GHz of the stated rate. doc/characterisation.rst gives the figure of the cell as drawn.

Central routed block
--------------------

The central block places and routes every central cell beside the PDK's cells in the OpenROAD flow scripts, on the PDK's platform, as a library user would. Its schematic, ``block/central/central.cdl``, holds the demonstrator of doc/demonstrator.rst and a spare dff_tspc_x1, which the demonstrator leaves out, with its input and output on block ports. ``make netlists`` writes the block's netlist, ``block/central/central.v``, from it and the demonstrator's schematic, with the demonstrator's instances laid in flat under their own names. The phases of the retiming stages are the demonstrator's to choose from its own timing run.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Use
   * - clk_p, clk_n
     - input
     - the half-rate clock pair
   * - start
     - input
     - START of the four prbs_xor, which fills the generator with ones
   * - serial
     - output
     - the 4:1 serialiser's output, which also feeds the deserialiser
   * - word[3:0]
     - output
     - the deserialised word, word[0] the oldest bit
   * - spare_d, spare_clk, spare_q
     - input, input, output
     - D, CLK and Q of the spare dff_tspc_x1

``make block`` runs the flow into build/block/central with the settings in ``block/central/config.mk``. The netlist skips synthesis, which would remove the spare cell. The project's LEF, GDS and Liberty join the platform's through ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, because the platform drops ADDITIONAL_LIBS. The die is 160 um square, with the core's edges on the site grid and the row pitch. Fill is sg13g2_fill_1 and sg13g2_fill_2 only, never the platform's decap cells. The flow's own folder is only read.

``block/central/hold.tcl`` holds every instance of a central cell with set_dont_touch from the floorplan, so that no repair step resizes or removes one. The platform's global_connect skips held instances, so the script joins the supplies before the hold. ``block/central/release.tcl`` ends the hold at the start of the clock tree step, whose first command stops on the clock pin of a held flip-flop. The two clock receivers stay held to the end, because the clock tree step would otherwise replace each by clones beside its sinks. After the release the flow's timing repair buffers some nets and adds hold buffers. The routed block holds as many instances of each central cell as the netlist (``tests/test_block.py``). The flow's settings fix the placement density and the variant, so that the caller's environment does not move them.

``block/central/tracks.tcl`` takes the platform's track script, leaves out its Metal2 line and lays Metal2 on the tech LEF's pitch and offset, 0.48 um from 0, where every pin of a central cell stands. The platform lays Metal2 at 0.42 um. Two runs of the flow on commit 30617ff, one after the other under ``taskset -c 4-7`` with two threads, compared the two grids.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Metal2 grid
     - Violations after each pass of the detailed router
     - Pin access (s)
     - Detailed routing step (s)
     - Vertical Metal2 pieces off the 0.48 um grid
   * - 0.48 um, block/central/tracks.tcl
     - 4, 0
     - 9
     - 12.8
     - 0 of 103
   * - 0.42 um, the platform's script
     - 37, 2, 3, 0
     - 11
     - 13.4
     - 99 of 118

Both blocks route with no violation. The run on the 0.48 um grid, ``make block`` with the cells' build, took 77 s, and the flow alone on the 0.42 um grid 77 s. An earlier pair of runs on commit 4f8a5a3, before the demonstrator's deserialiser took its present order and before the constraints left out the paths from D0 through Y, gave 10, 1, 0 and 49, 12, 3, 0 violations. ``signoff run signoff/central.toml`` judges the block's DRC and LVS through its [routed] table, and ``tests/test_block.py`` holds the Metal2 tracks of the routed block to the tech LEF.

The block is timed with a half-rate clock of 2 ns, four times the demonstrator's period, and the word clock is a generated clock on div2's output. ``python -m ogee.block`` times the routed netlist in OpenSTA with the project's Liberty and the PDK's at each CI corner. The wire parasitics are the flow's one extraction, used at both corners, and the PDK's typical Liberty is at 25 C. The timing run reads the PDK's own Liberty, revision 0.1.4, where the flow's repairs read the platform's copy, revision 0.1.3. The run refuses a block in which check_setup finds an unclocked register or an unconstrained endpoint. The constraints leave out the paths from D0 of a mux2_ser through Y, as the demonstrator's do (doc/demonstrator.rst, section "Timing"). On commit dc9c57e it gave these slacks.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Half-rate period (ns)
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - typ_1p20V_27C
     - 2.0
     - 0.625
     - 0.039
   * - slow_1p08V_125C
     - 2.0
     - 0.416
     - 0.075

At slow_1p08V_125C the worst setup path runs from the falling edge of hclk through the last mux2_ser's CK to Y onto the port serial, which the constraints time against clk_p. The demonstrator's rate of 4 Gb/s is judged by its own timing run.
