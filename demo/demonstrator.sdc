# The half-rate clock is 0.5 ns at 4 Gb/s. The timing run sets another
# period before reading this file when it looks for the highest rate.
if {![info exists half_rate_period]} {
  set half_rate_period 0.5
}
set period $half_rate_period

create_clock -name clk_p -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk_p]
create_clock -name clk_n -period $period -waveform [list [expr {$period / 2}] $period] [get_ports clk_n]

# div2 toggles on the rising edge of hclk, the falling edge of clk_n, so the
# word clock rises on edges 2 and 6 of clk_n. OpenSTA did not return from its
# first timing command when -master_clock was left out.
create_generated_clock -name wclk -source [get_pins divider/CLK] -master_clock clk_n -edges {2 4 6} \
  [get_pins divider/Q]
set_propagated_clock [all_clocks]

# the bench drives the clock pair through sg13g2_inv_4 and START through sg13g2_buf_4
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports {clk_p clk_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports start]

# START changes mid-word, half a word clock after its rising edge, and the
# bench samples the words half a word clock after it as well
set_input_delay $period -clock wclk [get_ports start]
set_output_delay $period -clock wclk [get_ports {word[*]}]
set_load 0.005 [get_ports {serial word[*]}]

# The serial line has no clocked receiver outside the demonstrator, whose
# own loopback times it. The output delay only names its clock.
set_output_delay 0 -clock clk_p [get_ports serial]
set_false_path -to [get_ports serial]

# D0 of mux2_ser reaches Y only while CK is low, and D0's setup to the
# falling CK and the arc from CK to Y time that launch. A path from D0
# through Y would time data that Y does not show, so none is timed.
set_false_path -through [get_pins {first_a/D0 first_b/D0 last/D0}] -through [get_pins {first_a/Y first_b/Y last/Y}]
