* The central routed block: the demonstrator and a spare of each central cell
* that it leaves out, with every output on a block port. Written by hand;
* ogee.netlist writes block/central/central.v from it and demo/demonstrator.cdl.
.SUBCKT central clk_p clk_n start spare_d spare_clk serial word[0] word[1] word[2] word[3] spare_q VDD VSS
Xdemo clk_p clk_n start serial word[0] word[1] word[2] word[3] VDD VSS demonstrator
Xspare_tspc spare_d spare_clk spare_q VDD VSS dff_tspc_x1
.ENDS
