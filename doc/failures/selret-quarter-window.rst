selret: select path longer than a quarter period at 533 MHz
============================================================

The retiming launches a move on the rising edge of tap(sel - 3), or of
tap(sel - 2) when fine is 7, which is where the taps of the old and new pair
have just fallen. A move down across a tap, from (s, 0) to (s - 1, 7), and a
move from fine 7 to 6 must then settle before tap(s - 1) or tap(s) rises a
quarter period later, 469 ps at 533 MHz. In the assembled top with static
code and band near lock (D within 10 ps of T), the last select net settled
after that edge at tt and at the slow corner:

=========  ======  ==========================  =========================
corner     f       down across, setup          fine 7 to 6, setup
=========  ======  ==========================  =========================
tt         533     -65 ps                      84 ps
slow       533     -247 ps, one strobe edge    -85 ps
                   lost
fast       533     110 ps                      193 ps
=========  ======  ==========================  =========================

At slow the up move across a tap, from (3, 7) to (4, 0), settled only 16 ps
before the new pair and after the old pair's first tap had risen, and moved
one strobe edge by 174 ps.

The path from the launching tap to the last select net has five stages: the
pick stack, the launch NAND, the slave transmission gate, the select driver
and the interpolator's complement inverter. In the move from 32 to 31 at tt
and 533 MHz they took 186 ps to the launch clock, 133 to 225 ps more to the
select nets and 76 ps more to sel2_b, 487 ps in all, while tapi3 rose 423 ps
after tapi1. Rising hold nodes pass the slave's PMOS, which opens one
inverter after the NMOS, and sel0 and its complement carry about 60 fF each.

Not fixed. Fine moves below fine 7 have three eighths of a period and pass
at every corner, and at 300 MHz every move passes at every corner, with 111
ps of setup at the least (slow, move down across a tap). A wider window
needs either an interpolator whose trees take their select in Gray code, so
that a move across a tap changes one tree bit and the early and late trees
can switch in separate windows, or a launch that moves earlier with the
clock frequency.
