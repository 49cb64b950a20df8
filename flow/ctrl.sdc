# ctrl.sdc: the phase controller, timed at the slow and fast stdcell corners
current_design ctrl

# 13.56 MHz carrier from clkrec
set clk_period 73.75
create_clock -name clk -period $clk_period [get_ports clk]

# Both edges are used as the circuit uses them: EN_P, S_OVP, forced passive and the reset
# synchroniser at the rising edge, the hold code at the falling edge, so paths
# between the two get half a period. We keep the default 50 % waveform, since
# every such path is a few gates long and far inside any likely duty cycle.

# 5 % derate, applied by OpenSTA at both corners
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# analog sources
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# The regulation comparators settle well before the edge that samples them,
# so VFB1 and VFB2 are taken as settled half a period less 5 ns after either edge.
set vfb_delay [expr {$clk_period / 2.0 - 5.0}]
set_input_delay -clock clk $vfb_delay [get_ports {vfb1 vfb2}]
set_input_delay -clock clk -clock_fall -add_delay $vfb_delay [get_ports {vfb1 vfb2}]

# RSTN is asynchronous (synchronised inside) and TM1/TM0 are static.
set_false_path -from [get_ports {rstn tm1 tm0}]

# sg13g2_buf_4 and sg13g2_buf_1 inputs on VDC2 (ip/ctrl_io.spice), fast corner, rounded up
set_load 0.004 [get_ports {en_p s_ovp fp_req}]
set_load 0.0025 [get_ports {hold4 hold3 hold2 hold1 hold0 test}]

# The switch drivers act on each output within the half period after the edge
# that launches it, so it must settle within a quarter period. Nothing latches
# them, so there is no hold requirement.
set out_delay [expr {$clk_period * 0.75}]
set_output_delay -clock clk -max $out_delay [get_ports {en_p s_ovp fp_req}]
set_output_delay -clock clk -clock_fall -max $out_delay [get_ports {hold4 hold3 hold2 hold1 hold0}]

# TEST shows VFB1 or VFB2 to the tester as a level, not at a CLK edge.
set_false_path -to [get_ports test]
