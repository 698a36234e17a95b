Line bias too slow for a one-code step
======================================

A one-code DAC step takes 17.9 ns at tt to settle on the line to a quarter of the step, against
the 3.75 ns of half an update at 533 MHz (DAC bench, tt, on the line with the DAC span of 3). An
AC current injection at ibias at code 128 gave gm of 0.72 mS for the pmos diode and 0.98 mS for
the nmos diode, and time constants of 6.3 ns on ibias and 8.6 ns on nbias. Without the MOS
decoupling ibias still has 3.5 ns, because the gates of the eleven starving pmos devices, in
triode most of the cycle, add about 2.6 pF. The DAC's own sink current takes 2.5 to 2.9 ns to
settle, which leaves under 1 ns of the budget to the line.

Three attempts shortened the mirrors from 0.5 to 0.25 um (the nmos copy at twice the current,
the stages' ratio kept at 2.13) and varied the decoupling, one-code runs of the DAC bench:

==========================  ======  =================  ================
decoupling ibias / nbias    corner  worst settle (ns)  worst wrong way
==========================  ======  =================  ================
none                        slow    4.0 to 4.35 *      68 % (127-128)
0.5 pF / 1 pF               slow    5.73               45.8 %
0.5 pF / 2 pF               slow    6.46               36.5 %
2 pF / 2 pF                 slow    8.38               25.2 %
2 pF / 4 pF                 tt      9.28               8.6 %
==========================  ======  =================  ================

\* on the carry steps; one falling-edge step read as never settled (see below).

The faster the bias, the more of the DAC's own carry glitch reaches the line: at slow the sink
current moves 31.7 % of a step the wrong way for one period on 127 to 128, and the decoupling that
keeps the line's wrong-way move under a quarter leaves a time constant of 3 to 4 ns and a
settling of 8 to 9 ns. With 0.25 um mirrors the operating point failed to converge at tt at code
127 and in the slow current deck, and the line bench stopped at fast, so none of the attempts was
kept. The row stays unmet. Closing it needs a DAC whose carry does not disturb its sink current,
and then a bias network with less gate capacitance on ibias.

Without decoupling, at fast and tt, one falling-edge step read as never settled (49.96 ns, the
whole hold) while the other steps settled in 0.7 to 3.1 ns. The last edge that the settling
measure takes before the next update is still in flight when that update lands, which would
explain it. This was not confirmed, and the measure has not been changed.
