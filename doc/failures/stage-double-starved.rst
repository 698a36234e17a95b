Stage: two starved inverters at high current
============================================

With both inverters of the stage starved, the band span was good at low
current but fell as the current was raised to reach the delay targets. On the
assembled line at tt, band 0, with the starving devices scaled with the mirror
ratio:

=====  =================  =================  ====
ratio  D(0, 255)          D(0, 0)            span
=====  =================  =================  ====
1      2.30 ns            3.45 ns            1.50
1.5    1.80 ns            2.77 ns            1.54
3      1.04 to 1.13 ns    1.40 to 1.60 ns    1.34 to 1.42
4      0.89 ns            1.10 ns            1.24
=====  =================  =================  ====

The stage must reach about 0.9 ns for the line at tt, band 0, code 255. At
that speed the second inverter's starving devices add their rail charge and
drain capacitance to the tap, which already carries two tap buffers, the next
stage and 10 fF of wire, and the tap edge is no longer set by the current.

The stage now starves the first inverter only, and the band capacitors sit on
its output (mid). The second inverter is a plain inverter sized for a threshold
near vdd/2, so the tap edge is sharp and the rising and falling delays match.
