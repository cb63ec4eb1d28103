# The block is timed with a half-rate clock of 2 ns, four times the
# demonstrator's 500 ps. The demonstrator's own timing run judges its rate.
set period 2.0

create_clock -name clk_p -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk_p]
create_clock -name clk_n -period $period -waveform [list [expr {$period / 2}] $period] [get_ports clk_n]

# div2 toggles on the rising edge of hclk, which is the falling edge of
# clk_n, so the word clock rises on edges 2 and 6 of clk_n. OpenSTA did not
# return from its first timing command when -master_clock was left out.
create_generated_clock -name wclk -source [get_pins divider/CLK] -master_clock clk_n -edges {2 4 6} \
  [get_pins divider/Q]
create_clock -name spare_clk -period $period [get_ports spare_clk]
set_clock_uncertainty 0.02 [all_clocks]

# ports
set_input_delay 0 -clock wclk [get_ports start]
set_input_delay 0 -clock spare_clk [get_ports spare_d]
set_output_delay 0 -clock clk_p [get_ports serial]
set_output_delay 0 -clock wclk [get_ports word*]
set_output_delay 0 -clock spare_clk [get_ports spare_q]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.005 [all_outputs]

# D0 of mux2_ser reaches Y only while CK is low, and D0's setup to the
# falling CK and the arc from CK to Y time that launch. A path from D0
# through Y would time data that Y does not show, so none is timed.
set_false_path -through [get_pins {first_a/D0 first_b/D0 last/D0}] -through [get_pins {first_a/Y first_b/Y last/Y}]
