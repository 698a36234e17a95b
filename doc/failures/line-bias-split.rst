Split line bias still slower than half an update
================================================

The stages' p-side gates were taken off the DAC's node onto their own diode
(``xdq`` on ``pbias``), fed from ``nbias`` by the nmos mirror ``xmn``, so that
``ibias`` carries only ``xdp`` and ``xmp``. The DAC's dummy load is now held at
the voltage of ``ibias`` by a small amplifier, within 2.3 to 4.1 mV at codes 0
to 128 (operating points at tt). One-code steps of the DAC bench at tt on the
schematic line (band 1, 400 MHz, one_lock run from 15 to 16 and back unless
stated) gave:

=============================================  =================  ===================
line bias                                      worst settle (ns)  worst wrong way (%)
=============================================  =================  ===================
xmn at 4 times, 2 pF on pbias, 4 pF on nbias   6.66               15 (127 to 128)
xmn at 4 times, 1 pF on pbias, 2 pF on nbias   5.64               12
xmn at 4 times, no decoupling                  4.31               6
xmn at 8 times, no decoupling                  3.98               8
=============================================  =================  ===================

The first row covers every one-code run (31 to 32: 6.26 ns, 127 to 128:
5.60 ns). The slow step is always the rise of the current (15 to 16) on
falling edges, which follow ``pbias``, the last of the three nodes. Steps down
settle in 0.4 to 3.7 ns but overshoot by up to 64 %.

Both directions carry a kick of about a third of a step towards a longer delay
in the first period after the update. On a step down it adds to the step as
overshoot. On a step up it first holds the delay back, so the falling edge
launched about 1 ns after the update has moved only 21 % of the step, and the
band of a quarter is entered 3.98 ns after the update. Its cause was not
found. Half-size switches on the complement of each output switch, meant to
cancel the switches' gate charge on ``ibias``, took the step down to 0.36 ns
without overshoot but made the step up move 78 % of a step the wrong way, so
they were not kept.

Removing the decoupling was the largest gain, but the ripple of the stages'
switching then reached the tap spacing. On the extracted line without
decoupling the taps bench of the line's sign-off gave spacing errors of 18.6
and 15.8 ps in its first two mismatch samples at tt (first and last spacings
293.9 and 301.2 ps in the first), against 4.3 to 8.0 ps with the old bias and
a limit of 20 ps. The line therefore keeps about 1 pF on ``pbias`` and 2 pF on
``nbias``, with ``xmn`` at eight times the sink current. With these the line's
sign-off passes DRC and LVS, and its taps bench gives spacing errors of 6.3 to
13.3 ps over the ten mismatch samples at tt.

On the extracted line with this bias the DAC bench at tt (signoff sim, band 1,
400 MHz) gives a worst one-code settling of 4.68 ns (15 to 16, falling edges)
against 3.75 ns, and no step moving the wrong way by more than a quarter
(worst 0.95 %). The other steps take 4.67 ns (31 to 32), 4.14 ns (127 to
128), 3.93 ns (128 to 127), 3.39 ns (32 to 31) and 3.17 ns (16 to 15), with up
to 54 % overshoot on steps down. The row stays unmet, down from 18.3 ns.

The bias mirrors now draw 13 times the sink current where they drew twice
it, about 1 mW more at code 16 and 1.6 mW more at code 128 at tt.

Closing the row needs the kick of about a third of a step removed first. The
DAC's sink current, averaged over each reference period, falls below its
final value by 88 to 95 % of a step in the period after every step down, so
the DAC's switching and supply current at the update are the place to look.

At the other corners on the extracted line (DAC bench outside signoff) the
split bias settled in 6.26 ns at slow and 3.97 ns at fast, but at slow the
127 to 128 carry moved the line's rising edges 37% of a step the wrong way
first (10.8% with the old bias), against a quarter. The model bench's line
table at fast gave D(3, 0) = 4.02 ns (248.7 MHz) where the old bias gave
3.74 ns, which breaks the fast floor of 250 MHz: at code 0 and -40 C the
mirror from nbias gives the pmos side about 7% less current. The split bias
was therefore not kept; the line keeps its old bias.
