Interpolator bench: no operating point at one code
==================================================

In the first clean-clone CI run on the line with the 17 fF band 3 capacitor, the interpolator
bench at tt stopped in its INL run's first check (the top at band 0, code 22, 400 MHz). KLU
stopped it with 'Timestep too small', and on the default solver gmin stepping, source stepping
and the transient operating point all failed ("trouble with node sup_l"). The same deck outside
signoff failed on the default solver at codes 21 and 22, and found its operating point at codes
23 to 26 and 30, and on KLU at codes 23 and 24. With the previous line it found it at code 22.
No row of the interpolator bench at tt had a figure, so clkout_shift failed.

Fix
---

A deck that neither solver can start raises its own error, and a check run of the code search
that meets it moves one code on, once, since the search needs a delay near T rather than that
code. The skipped code does not use up one of the search's three runs: in the second clean-clone
CI run the first version of this fix spent one, the check at code 23 read D - T = -32.1 ps, and
the last run at code 18 ended 16.4 ps off T, over the one code step that the INL run allows. The
runs that give the figures still fail when neither solver starts them.
