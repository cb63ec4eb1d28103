.SUBCKT short_line A Y VDD VSS
MN0 Y A VSS
.ENDS
.SUBCKT bare_parameter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l
.ENDS
.SUBCKT bad_length A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=wide l=130.00n ng=1
.ENDS
.SUBCKT no_width A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 l=130.00n ng=1
.ENDS
.SUBCKT multiplied A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1
.ENDS
.SUBCKT empty A Y VDD VSS
.ENDS
.SUBCKT inverter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
