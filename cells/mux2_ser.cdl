.SUBCKT mux2_ser D0 D1 CK Y VDD VSS
*.PININFO D0:I D1:I CK:I Y:O VDD:B VSS:B
* clock inverter
MNC cn CK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPC cn CK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* retiming latch on D1, transparent while CK is low
MN1_L l1 cn D1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1_L l1 CK D1 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2_L l2 l1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MP2_L l2 l1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MN3_L lx l2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP3_L lx l2 VDD VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
MN4_L l1 CK lx VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP4_L l1 cn lx VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
* D0 inverter
MN1_D d0b D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MP1_D d0b D0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* select, d0b while CK is low and l2 while CK is high
MN1_S s cn d0b VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1_S s CK d0b VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2_S s CK l2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2_S s cn l2 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MNO Y s VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=4
MPO Y s VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=4
.ENDS
