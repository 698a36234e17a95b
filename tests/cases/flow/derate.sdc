current_design betdll_ctrl
create_clock -name clk_upd -period 7.5050 [get_ports {clk_upd}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_delay\
    -ignore_clock_latency\
    -from [get_clocks {clk_reg}]\
    -to [list [get_cells {from_registers.meta[0]$_DFF_PN0_}]] 7.5050
