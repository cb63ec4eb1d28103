.SUBCKT dff_tgms_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* internal clock inverters
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPC1 cn CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNC2 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPC2 cp cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* master latch, transparent while CLK is low
MN1_M m1 cn D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1_M m1 cp D VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2_M m2 m1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2_M m2 m1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3_M mx m2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP3_M mx m2 VDD VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
MN4_M m1 cp mx VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP4_M m1 cn mx VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
* slave latch, transparent while CLK is high
MN1_S s1 cp m2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1_S s1 cn m2 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2_S s2 s1 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP2_S s2 s1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN3_S sx s2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP3_S sx s2 VDD VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
MN4_S s1 cn sx VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP4_S s1 cp sx VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
* output inverter
MNO Q s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MPO Q s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
.ENDS
