# dll_ctrl constraints, ctl_clk at its fastest (100 MHz from 800 MHz)
current_design dll_ctrl

set period 10.0
create_clock -name ctl_clk -period $period [get_ports ctl_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ctl_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ctl_clk]

# Drivers and loads
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports ctl_clk]
set_load 0.02 [all_outputs]
# fine reaches five coderegs and tap_sel runs along all five segments, route included
set_load 0.03 [get_ports {fine[*]}]
set_load 0.05 [get_ports {tap_sel[*]}]

# Register bus and reset from the host side
set host_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ctl_clk -max [expr {0.3 * $period}] $host_inputs
set_input_delay -clock ctl_clk -min 0.5 $host_inputs

# The detector word is loaded one input cycle after the ctl_clk rise, an eighth
# of its period. The 0.5 ns either way covers the divider and detector paths.
set_input_delay -clock ctl_clk -max [expr {0.125 * $period + 0.5}] [get_ports {word[*]}]
set_input_delay -clock ctl_clk -min [expr {0.125 * $period - 0.5}] [get_ports {word[*]}]

# harm comes from segment 2's sampler on the input clock and enters through a
# two-flop synchroniser, so it has no timing relation to ctl_clk
set_false_path -from [get_ports {harm[*]}]

set other_outputs [get_ports {reg_rdata[*] tap_sel[*] iref_en trim_i[*] trim_tc[*] locked out_of_range}]
set_output_delay -clock ctl_clk -max [expr {0.3 * $period}] $other_outputs
set_output_delay -clock ctl_clk -min 0.0 $other_outputs

# codereg takes the fine codes on the falling edge, so fine and slave_fine must
# settle within half a period. The 0.5 ns covers its setup and the route.
set code_outputs [get_ports {fine[*] slave_fine[*]}]
set_output_delay -clock ctl_clk -clock_fall -max 0.5 $code_outputs
set_output_delay -clock ctl_clk -clock_fall -min 0.0 $code_outputs

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
