Loop benches: controller never reset
====================================

The first closed-loop runs held the controller's code, band and k unknown, and the DAC saw the bridges' undefined level. The controller's reset is asynchronous on the falling edge of rst_n, and the bench held rst_n low from time zero, so no falling edge ever reached it. div4 keeps clk_upd low in reset, so no clock edge reached it either.

Both loop benches now start with rst_n high, pull it low at 0.5 ns and release it at 4 ns. The transistor divider sees the same pulse.
