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
     - 33
     - 15.84
     - 59.88
     - 22

The area is the one that ``signoff run signoff/central.toml`` reports (``dff_tgms_x1.area_um2``).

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
     - 0.48
     - clock
   * - dff_tgms_x1
     - D
     - Metal2
     - 3.36
     - signal
   * - dff_tgms_x1
     - Q
     - Metal2
     - 15.36
     - signal
   * - every cell
     - VDD, VSS
     - Metal1
     - rails
     - power, ground

dff_tgms_x1 takes Metal2 tracks at x = 0.96, 2.40, 4.32, 5.76, 8.64, 10.08, 11.52 and 13.44 um for its own straps. Its LEF covers them with OBS, and the tiler keeps its Metal2 runs off them.

Abstracts
---------

``ogee/lef.py`` writes each LEF abstract from the drawn layout. A pin is the merged pin shape under a port's label. All other metal is covered by OBS. Each signal pin carries the antenna figures of its net. The gate area is the sum of width times length of the gates that the pin drives, from the schematic. The diffusion area is the Activ of the drains and sources on the pin's net, less the gates, measured on the devices that Magic generated.

dff_tgms_x1
-----------

The cell is the transmission-gate master-slave flip-flop of Comparative study on low-power high-performance flip-flops (Section 2.1), with two internal clock inverters and an output inverter. It stores on the rising edge of CLK. Its devices stand in eleven columns of 1.44 um, one NMOS under one PMOS, in the order clock inverter, clock inverter, input gate and feedback gate of the master, feedback and forward inverter of the master, and the same four columns for the slave, then the output inverter. The inverted clock cn runs on the lowest Metal1 track of the middle band and the buffered clock cp on the highest. A transmission gate whose NMOS takes cp reaches its two clocks by two poly paths that pass side by side. Nets that join an NMOS and a PMOS cross the band on Metal2 straps, on the tracks between columns.

The sizes are parameters of ``layout/dff_tgms.py``. The thesis's transistor names (Appendix A, Table 3) are used in the schematic. The copy of the thesis at hand has no figures, so the assignment of names to positions is the project's reading of the table's size ratios. N1 and P1 are the input transmission gates, N2 and P2 the forward inverters, N3 and P3 the feedback inverters and N4 and P4 the feedback transmission gates.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS w (um)
     - PMOS w (um)
   * - N1, P1, input transmission gates
     - 0.42
     - 0.64
   * - N2, P2, forward inverters
     - 0.42
     - 0.64
   * - N3, P3, feedback inverters
     - 0.15
     - 0.22
   * - N4, P4, feedback transmission gates
     - 0.15
     - 0.22
   * - NC, PC, each clock inverter
     - 0.30
     - 0.46
   * - NO, PO, output inverter
     - 0.74
     - 1.12

Every length is 0.13 um. A sizing whose devices would reach the middle band's tracks is refused by ``check_fit``, which allows up to 0.42 um of NMOS and 0.65 um of PMOS in the inner columns and up to 0.86 um and 1.22 um in the output inverter. Only the sizing above has been through DRC and LVS so far.
