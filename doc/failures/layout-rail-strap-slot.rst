Layout: slots between rail straps
=================================

Where two neighbouring n devices of a stage both have their rail-side bar on vss (xn1a, xn1b, xn2
and xn3b), the straps that join those bars to the rail stand 0.2 um apart: the device gap of
0.7 um less the bars' two overhangs of 0.25 um. Each strap is 1.31 um wide and they run side by
side for 2.0 to 3.0 um, so each gap is a slot under the 0.22 um that Metal1 needs beside a line
over 0.3 um wide over a run of more than 1 um (M1.e in the IHP SG13G2 layout rules, section 5.16).
That makes three slots a stage and 36 in the line.

Cause
-----

The straps were drawn against M1.b's 0.18 um alone. The kit's KLayout deck checks M1.e as the
space between the metal and its wide part, and that form marks no slot inside one merged polygon,
so the sign-off command's DRC, which runs that deck, passes the line with the slots in it.

Fix
---

layout/dline.py joins neighbouring straps of one rail across a gap under 0.22 um, up to the lower
of their two bars, so the straps of a rail form one plate. The project's own check,
``python3 -m betdll.widespace GDS CELL`` (in ``make check``), measures M1.e, M1.f, Mn.e and Mn.f on
the merged metal with slots counted; on the line it finds no marker, and the fault rail_straps of
the line's sign-off configuration plants the open straps again and must give it 36 markers. The
join changes the extracted line's wiring capacitance by under 0.02 fF a net (nbias to vss, the
largest, 87.49 fF); the parameter files that ``make params`` rebuilt on the joined layout differ
from those of the open straps by at most 4.7 ps in any delay, tap, drift or duty figure.
