.SUBCKT div2 CLK Q QB VDD VSS
*.PININFO CLK:I Q:O QB:O VDD:B VSS:B
* TSPC core of dff_tspc_x1 with qn fed back to the first stage
MP1 p1 qn VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 x CLK p1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 x qn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 y CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN2 y x n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 n3 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 qn y VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN4 qn CLK n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 n4 y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* buffers, q1 and Q follow the state and q2 and QB its complement
MNA q1 qn VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
MPA q1 qn VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
MNB q2 q1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB q2 q1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNQB QB q1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MPQB QB q1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MNQ Q q2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MPQ Q q2 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
