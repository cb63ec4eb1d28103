* Stand-ins for dff_tgms_x1 in the stopped-clock bench's own test. Each has
* the cell's ports and a known way of holding data.

* holds nothing: Q follows D through a resistor
.subckt follows_data D CLK Q VDD VSS
r1 D Q 1k
.ends

* holds 0 whatever was captured
.subckt stuck_low D CLK Q VDD VSS
r1 Q VSS 1k
.ends
