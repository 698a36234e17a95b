Delay line: range and band overlap
==================================

The line misses its range targets on the schematic. Band 0 at the top DAC current
takes 1.95 ns at the slow corner (target 1.49 ns), band 3 at the bottom current
takes 2.65 ns at the fast corner (target 2.9 ns to 3.25 ns), and the delay span
inside a band is 1.16 to 1.38 against a target of 1.55 to 1.6. With so small a span
the bands cannot overlap everywhere, and the band capacitors were chosen so that
400 MHz falls inside a band at every corner (band 1 slow, band 2 typical, band 3
fast) rather than for overlap.

The cause is the stage itself under a corner-independent bias current. The stage
with its starving devices fully on already takes about 127 ps at the typical
corner with the tap load (next stage, tap buffer, two interpolator inputs, wire),
and its share of the delay scales with the corner by 1.85 (fast to slow), while
the starved share does not move. Heavier starving raises the span but pushes band
0 further out at the slow corner; lighter starving does the reverse.

The fix needs a change outside the stage: a DAC range of three to four between
code 0 and code 255, or a DAC current that falls at the slow corner and rises at
the fast corner, or a lighter tap load.
