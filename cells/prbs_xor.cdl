.SUBCKT prbs_xor A B START Y VDD VSS
*.PININFO A:I B:I START:I Y:O VDD:B VSS:B
* START inverter
MNS sb START VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS sb START VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* n = A nor B
MN1 n A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 r A VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP2 n B r VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
* Y = not ((A and B or n) and sb), the footer MNF on for START low and MPH holding Y high for START high
MNA Y A k VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB k B m VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNN Y n m VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNF m sb VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MPA j A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB j B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPN Y n j VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPH Y sb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS
