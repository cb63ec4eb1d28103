* Stand-ins for the flip-flops of the stopped-clock bench in its own test. Each has
* the cell's ports and a known way of holding data.

* holds nothing: Q follows D through a resistor
.subckt follows_data D CLK Q VDD VSS
r1 D Q 1k
.ends

* holds 0 whatever was captured
.subckt stuck_low D CLK Q VDD VSS
r1 Q VSS 1k
.ends
