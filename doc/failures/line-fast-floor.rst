Line: band 3 reaches 250 MHz at fast
====================================

Band search must fail at 250 MHz on the fast corner, so D(3, 0) there must stay under 4 ns. The
line bench took the line's lowest reference from its 400 MHz band run alone, where D(3, 0) at fast
read 3.731 ns (268 MHz), and the model's band 3 table came from the same run. Run with a 250 MHz
reference, the extracted line at fast read D(3, 0) = 4.037 ns, 1/D = 247.7 MHz, so band 3's retry
at code 0 reads the acceptance word and the transistors would lock where the logic bench's model
raised band_err.

Cause
-----

At low codes band 3's delay depends on the reference period. With a 400 MHz reference D(3, 0) is
about 1.5 T, and each edge enters the line before band 3's slow falling edge has settled, so the
line reads about 300 ps shorter than with a 250 MHz reference. The 22 fF band 3 capacitor was sized on the 400 MHz figure.

Fix
---

The line bench runs band 3 at 250 MHz at the fast corner as a run of its own (the floor run) and
prints line.f_floor_mhz from it, and the parameter file keeps that run's table for the logic
bench's 250 MHz case. Band 3's capacitor is now 3.3 by 3.3 um (about 17 fF).

Band 3 at code 0 on the extracted line with the band-3 capacitor changed in the extracted
netlist (one band run each, outside signoff):

==================  ==============  ==============  ==============
band 3 capacitor    fast, 250 MHz   tt, 400 MHz     slow, 400 MHz
==================  ==============  ==============  ==============
3.78 um (22 fF)     4.037 ns        4.098 ns        3.852 ns
3.3 um (17 fF)      3.864 ns        3.936 ns        3.695 ns
3.0 um (14 fF)      3.764 ns        3.835 ns        3.604 ns
==================  ==============  ==============  ==============

The 3.78 um row at tt and slow is from the clean-clone CI run of the previous release. 3.3 um was
kept: it leaves 136 ps under 4 ns at fast, and at tt and slow band 3 still reaches 254 and 271 MHz.
At 125 C on typical transistors at 1.2 V, where the line already misses 300 MHz, D(3, 0) with a
300 MHz reference fell from 2.964 to 2.830 ns (the lowest reference reached rose from 337 to
353 MHz), 4.5% (band run of the line bench on the extracted line before and after the change,
outside signoff).
