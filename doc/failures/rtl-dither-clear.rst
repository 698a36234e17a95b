Controller: dither_excess set again after a clear
=================================================

In the register testbench (behavioural, Icarus) the gear was raised from
k = 2 to k = 5 with alternating votes and dither_excess was cleared at once.
Two windows later CARRIES and BORROWS read 256 each, yet dither_excess read 1.

The flag is compared on ``clk_reg`` with the last completed window. At the
clear, CARRIES still held 2048 from the last window at k = 2, above the
limit of 1024, so the flag was set again on the next register clock.

The behaviour is kept, because the flag must report any window above the
limit. The testbench clears the flag after a whole window at k = 5 has
completed, and the reference manual states the rule.
