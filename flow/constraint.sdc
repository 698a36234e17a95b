current_design betdll_ctrl

# clocks
set upd_period 7.505
set reg_period 10.0
create_clock -name clk_upd -period $upd_period [get_ports clk_upd]
create_clock -name clk_reg -period $reg_period [get_ports clk_reg]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# ports
set upd_inputs [get_ports {q[*] preset_valid preset_band[*] preset_code[*]}]
set reg_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set upd_outputs [get_ports {code[*] band[*] strobe_pos[*] locked k[*] carry borrow state[*]}]
set reg_outputs [get_ports {reg_rdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max [expr {0.2 * $upd_period}] -clock clk_upd $upd_inputs
set_input_delay -min 0.0 -clock clk_upd $upd_inputs
set_input_delay -max [expr {0.2 * $reg_period}] -clock clk_reg $reg_inputs
set_input_delay -min 0.0 -clock clk_reg $reg_inputs
set_output_delay -max [expr {0.2 * $upd_period}] -clock clk_upd $upd_outputs
set_output_delay -min 0.0 -clock clk_upd $upd_outputs
set_output_delay -max [expr {0.2 * $reg_period}] -clock clk_reg $reg_outputs
set_output_delay -min 0.0 -clock clk_reg $reg_outputs

# rst_n is asserted at any time and released through each domain's two-flop reset synchroniser,
# so it is bounded to one update period with no hold check
set_max_delay $upd_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# clk_reg to clk_upd
# the first stage of the synchroniser of enable, gear_hold and the restart, shadow and snapshot toggles
# may go metastable, so its input is bounded to one update period and has no hold check
set_max_delay $upd_period -ignore_clock_latency -from [get_clocks clk_reg] -to [get_cells {from_registers.meta*}]
set_false_path -hold -from [get_clocks clk_reg] -to [get_cells {from_registers.meta*}]
# the shadow word (force, FORCE, k_acq, k_lock and the strobe fields) is held from its request
# toggle until the acknowledge returns, and is loaded two clk_upd edges after the request at the
# earliest, so one update period bounds it
set_max_delay $upd_period -ignore_clock_latency -from [get_cells {registers.config_hold*}] -to [get_clocks clk_upd]
set_false_path -hold -from [get_cells {registers.config_hold*}] -to [get_clocks clk_upd]

# clk_upd to clk_reg
# the first stage of the synchroniser of the flag, heartbeat, locked and acknowledge bits may go metastable,
# so its input is bounded to one register period and has no hold check
set_max_delay $reg_period -ignore_clock_latency -from [get_clocks clk_upd] -to [get_cells {registers.from_loop.meta*}]
set_false_path -hold -from [get_clocks clk_upd] -to [get_cells {registers.from_loop.meta*}]
# the snapshot word is held from its acknowledge toggle until the next request, and is loaded two
# clk_reg edges after the acknowledge at the earliest, so one register period bounds it
set_max_delay $reg_period -ignore_clock_latency -from [get_cells {snapshot_hold*}] -to [get_clocks clk_reg]
set_false_path -hold -from [get_cells {snapshot_hold*}] -to [get_clocks clk_reg]
