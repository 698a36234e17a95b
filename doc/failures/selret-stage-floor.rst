selret: four gates after the tap do not fit a quarter period at slow
====================================================================

A move down across a tap, and a move from fine 7 to 6, must settle between
the fall of the old pair's last tap and the rise of the new pair's first
tap, a quarter period after it (469 ps at 533 MHz). The retiming launches on
the rising edge of the tap that coincides with the start of that window, so
the whole path from that tap to the last select net has to fit inside it.

The path was shortened in three steps, each measured in the unit testbench
(selret, the strobe interpolator and its output buffer on tap buffers driven
by ideal taps, slow, 533 MHz, moves 28 to 27, 28, 29, 30, 31, 32 and 31):

- The two pick nodes, the three-high stacks and the NAND3 were replaced by
  one pick node with two-high stacks on a one-hot enable, and the slaves'
  PMOS were moved from launch_b to pick. They now open 160 ps after the tap
  instead of 364 ps, and launch still comes 270 ps after it.
- Bank B's masters then received the decoder's word too late. At slow the
  word took 1.3 to 1.6 ns from bank A's clock, and next0_b fell 120 to 450
  ps after the launching tap, while the master was still open, so the
  select moved at a time set by the decoder. Bank A now loads on the
  masters' own clock, and bank A and the decoder are twice as wide. The
  word reaches the masters' outputs about 100 ps before the launching tap.
- Drivers and slave gates were resized for their loads, and the
  interpolator's select complements were widened.

The last select net then settled 601 ps after the launching tap (sel2_b,
against 688 ps before), and the worst setup went from -244 to -161 ps. The
tap rises to pick in 160 ps, pick to launch in 110 ps, launch to the hold
nodes in 70 to 110 ps, the select drivers take 100 to 140 ps and the
interpolator's complement inverters 50 to 100 ps more. At slow each of these
gates costs about one fanout-of-four delay, so a path of four gates from the
tap to a select net already uses the whole window.

In the interpolator bench on the assembled top at slow, the margin runs gave:

=======  =========  ========  ==============================
f        setup      hold      strobe periods off by > T/64
=======  =========  ========  ==============================
300      189.1 ps   492.6 ps  0
533      -165.9 ps  429.6 ps  4
=======  =========  ========  ==============================

Before the change the same runs gave a hold of -924 ps at 533 MHz, because
the late select crossed after the new pair's first tap had risen, and 5
periods off.
The 400 MHz run of the same bench gave an INL of 10.4 ps and a clkout shift
of 3.2 ps. In the unit testbench at 533 MHz the worst setup is -7 ps at tt
and 153 ps at fast, with at least 209 ps of hold.

Two variants were tried and dropped. Complements made by a second slave and
driver in selret settled no earlier (sel0_b 604 ps), because a rising hold
node still passes the slave's PMOS on a slowly falling pick, and they would
change the interpolator's ports, which other benches instantiate. Slaves
with an NMOS pass gate alone, clocked by launch only, left the rising hold
nodes near 0.6 V at slow, so fine2 and fine2_b were both high and the strobe
stopped.

Not fixed. A quarter period at slow leaves room for about four gates after
the tap, which is what the path has now. A wider window needs a different
select scheme, for example trees that take their selects in Gray code, so
that each tree switches while its own two taps are low.
