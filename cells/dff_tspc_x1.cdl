.SUBCKT dff_tspc_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* first stage, x follows D inverted while CLK is low
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 x CLK p1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 x D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* second stage, y precharged while CLK is low and evaluated while it is high
MP3 y CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN2 y x n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 n3 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* third stage, qn driven while CLK is high
MP4 qn y VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN4 qn CLK n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 n4 y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MNO Q qn VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
MPO Q qn VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
.ENDS
