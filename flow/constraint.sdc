# mbatspc_ctrl timing constraints; asap7 units are ps and fF

set ref_period 4000
set div_period 1080
set io_delay [expr {0.2 * $ref_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The ring's top at ff (8.3 GHz) divided by 9
create_clock -name div_out -period $div_period [get_ports div_out]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [get_ports {addr[*] wdata[*] write}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs [get_ports rst_n]]
set_input_delay $io_delay -clock ref_clk $data_inputs
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_load 4 [all_outputs]

# Crossings are bounded by a datapath delay of one div_out period instead of
# being cut by clock groups. A Gray bus must land within one capture cycle, or
# the synchroniser can take two codes at once. Hold is not checked because the
# two clocks have no phase relation.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_out]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_out]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks ref_clk]

# rst_n is asynchronous. Its release is retimed by the reset synchronisers, and
# the register file's flops hold their value unless write is high, so only a
# bound of one div_out period is kept, as for the crossings.
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set_max_delay $div_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
