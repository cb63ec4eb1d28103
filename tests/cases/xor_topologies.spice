* Three ways to build Y = (A xor B) or START, at one set of widths, for the
* topology comparison in tests/test_prbs_xor.py. Widths are in um.

* the chosen form: the PDK's XOR form with one footer on sb under both
* pull-down branches and a small holder from VDD to Y
.subckt shared_footer A B START Y VDD VSS
XMNS sb START VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPS sb START VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 r A VDD VDD sg13_lv_pmos w=1.30u l=0.13u
XMP2 n B r VDD sg13_lv_pmos w=1.30u l=0.13u
XMNA Y A k VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB k B m VSS sg13_lv_nmos w=0.74u l=0.13u
XMNN Y n m VSS sg13_lv_nmos w=0.74u l=0.13u
XMNF m sb VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XMPA j A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPB j B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPN Y n j VDD sg13_lv_pmos w=1.12u l=0.13u
XMPH Y sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

* a footer of its own under each pull-down branch
.subckt split_footer A B START Y VDD VSS
XMNS sb START VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPS sb START VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 r A VDD VDD sg13_lv_pmos w=1.30u l=0.13u
XMP2 n B r VDD sg13_lv_pmos w=1.30u l=0.13u
XMNA Y A k VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB k B m1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMNF1 m1 sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNN Y n m2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMNF2 m2 sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPA j A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPB j B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPN Y n j VDD sg13_lv_pmos w=1.12u l=0.13u
XMPH Y sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

* the XOR alone, then a NOR with START and an inverter
.subckt xor_then_or A B START Y VDD VSS
XMN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 r A VDD VDD sg13_lv_pmos w=1.30u l=0.13u
XMP2 n B r VDD sg13_lv_pmos w=1.30u l=0.13u
XMNA x A k VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB k B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNN x n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPA j A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPB j B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPN x n j VDD sg13_lv_pmos w=1.12u l=0.13u
XMNO yb x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNS yb START VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPS s START VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPO yb x s VDD sg13_lv_pmos w=1.12u l=0.13u
XMNY Y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPY Y yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
