Controller: register writes lost after reset
============================================

In the first run of the new controller testbench (behavioural, Icarus) a
write of CTRL with enable low had no effect, and the sequencer left state 0
after 16 updates. The write was issued on the first ``clk_reg`` cycle after
``rst_n`` rose.

The register block leaves reset through its two-flop reset synchroniser on
the second rising edge of ``clk_reg`` after ``rst_n`` rises. A write sampled
before that edge is ignored.

The testbenches wait for the register domain to leave reset before the
first write. A bench that writes registers must wait at least two
``clk_reg`` cycles after releasing ``rst_n``.
