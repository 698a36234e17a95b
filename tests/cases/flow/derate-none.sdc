current_design betdll_ctrl
create_clock -name clk_upd -period 7.5050 [get_ports {clk_upd}]
