* dff_tgms_x1 holding its data with the clock stopped for 1 ms, and dff_tspc_x1 failing to

* Each pair of copies captures a value, then its clock stops high or low for
* 1 ms while D moves to the other value just after the hold time, so that
* every storage node keeps the value against a driven input. dff_tspc_x1
* stores on floating nodes and is the bench's negative control.
vsupply vdd 0 {vdd}

* stopped high, holding 1 and 0
vclk1 clk1 0 pwl(0 0 1n 0 1.05n {vdd})
vd1 d1 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xhigh1 d1 clk1 qhigh1 vdd 0 dff_tgms_x1
xtspc_high1 d1 clk1 thigh1 vdd 0 dff_tspc_x1
vclk0 clk0 0 pwl(0 0 1n 0 1.05n {vdd})
vd0 d0 0 pwl(0 0 1.5n 0 1.55n {vdd})
xhigh0 d0 clk0 qhigh0 vdd 0 dff_tgms_x1
xtspc_high0 d0 clk0 thigh0 vdd 0 dff_tspc_x1

* stopped low, holding 1 and 0
vclk2 clk2 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
vd2 d2 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
xlow1 d2 clk2 qlow1 vdd 0 dff_tgms_x1
xtspc_low1 d2 clk2 tlow1 vdd 0 dff_tspc_x1
vclk3 clk3 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
vd3 d3 0 pwl(0 0 2.5n 0 2.55n {vdd})
xlow0 d3 clk3 qlow0 vdd 0 dff_tgms_x1
xtspc_low0 d3 clk3 tlow0 vdd 0 dff_tspc_x1

.tran 1n 1.0025m 0 10u

.control
run
let half = v(vdd)[0] / 2
meas tran high1 find v(qhigh1) at=1.0025m
meas tran high0 find v(qhigh0) at=1.0025m
meas tran low1 find v(qlow1) at=1.0025m
meas tran low0 find v(qlow0) at=1.0025m
let lost = (high1 lt half) + (high0 gt half) + (low1 lt half) + (low0 gt half)
echo "dff_tgms_x1_lost_bits = $&lost"
meas tran thigh1 find v(thigh1) at=1.0025m
meas tran thigh0 find v(thigh0) at=1.0025m
meas tran tlow1 find v(tlow1) at=1.0025m
meas tran tlow0 find v(tlow0) at=1.0025m
let tlost = (thigh1 lt half) + (thigh0 gt half) + (tlow1 lt half) + (tlow0 gt half)
echo "dff_tspc_x1_lost_bits = $&tlost"
.endc
.end
