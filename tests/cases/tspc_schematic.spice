* dff_tspc_x1 and div2 at schematic level, the tests' own copy of cells/dff_tspc_x1.cdl and
* cells/div2.cdl, written with sed -E 's/^M/X/' because the kit's MOS devices are subcircuits.
* It is not rewritten when the cells change.

.SUBCKT dff_tspc_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* first stage, x follows D inverted while CLK is low
XP1 p1 D VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XP2 x CLK p1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XN1 x D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* second stage, y precharged while CLK is low and evaluated while it is high
XP3 y CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XN2 y x n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XN3 n3 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* third stage, qn driven while CLK is high
XP4 qn y VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XN4 qn CLK n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XN5 n4 y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter
XNO Q qn VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
XPO Q qn VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
.ENDS

.SUBCKT div2 CLK Q QB VDD VSS
*.PININFO CLK:I Q:O QB:O VDD:B VSS:B
* TSPC core of dff_tspc_x1 with qn fed back to the first stage
XP1 p1 qn VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XP2 x CLK p1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XN1 x qn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XP3 y CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XN2 y x n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XN3 n3 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XP4 qn y VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XN4 qn CLK n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XN5 n4 y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* buffers, q1 and Q follow the state and q2 and QB its complement
XNA q1 qn VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
XPA q1 qn VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
XNB q2 q1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XPB q2 q1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XNQB QB q1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
XPQB QB q1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
XNQ Q q2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
XPQ Q q2 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
