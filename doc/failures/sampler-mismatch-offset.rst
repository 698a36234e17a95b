Sampler: decision offset under mismatch from the pin inverters
==============================================================

The detector bench's ten mismatch samples put a standard deviation of
14.0 ps at tt and 22.6 ps at slow on the sampler's decision point, against
a loop budget of about 4 ps for it. The sampler then had 0.3/0.6 um pin
inverters driving the second inverter and the tail-clock inverter (3.6 um
of gate), 1 um input pairs and 1 um latch nmos.

A 30 mV gate shift on one device at a time, on the sampler bench's deck at
slow with the seven neighbours lumped, moved the decision point by 0.54
ps/mV for the pin nmos, 0.35 for the pmos of the second inverter, 0.21 for
the signal device of a pair and 0.24 for a latch nmos; every other device
moved it by less than 0.05 ps/mV. Weighted by the kit's threshold mismatch
the pin nmos alone gave 10.5 ps on each side. On a rising pin it pulls dn
down while the tap-buffer edge is still slow, so its drive sets the delay
and a 20 mV threshold shift changes it by a large fraction.

A trial sampler skewed the pin inverter, 1.6 um nmos against 0.4 um pmos,
since only the rising edge decides, and made the pair, latch and tail twice
as wide. A
first try that also weakened the tail-clock inverter left the tail off until
di and ci had risen, so some samples never changed their decision over
120 ps of skew. Input pairs of 2/0.26 um were ten times as sensitive as
2/0.13 um ones, for the same reason. The trial's tail-clock inverter has a
4 um pmos, so the tail is on before di and ci rise, which lowered the pair's
and the latch's sensitivity to 0.17 and 0.21 ps/mV.

On the sampler bench's deck with mismatch on the sampler alone, the seven
neighbours and the tap buffer's dummy lumped at the new pin size, and the
decision point searched to 1 ps after a low decision, the standard deviation
is 5.1 ps at slow (ten samples) and 3.7 ps at tt (eight samples). The old
sampler gave 11.1 ps at slow over four samples of the same deck with its own
dummies.

Each pin of the trial presents a 1.6 um nmos and a 0.4 um pmos instead of
0.3 and 0.6 um, so the dummies that copy a pin in the sampler bench and the
top must follow. On the bench's deck with the seven real neighbours on the clock
buffer and the tap buffer's dummy resized, the decision point without
mismatch is 9.1 ps at slow, 6.0 ps at tt and 4.2 ps at fast with the second
stages lumped as fixed gates, and 8.6 ps at slow and 6.0 ps at tt with
switching second stages in the dummy. The old sampler gave 4.05, 2.90 and
1.76 ps there. The larger pins make the real neighbours load the clock buffer
more than the dummy loads the tap buffer, and a second stage that switches
does not take it back, so the cause lies further in (the tail and precharge
nodes of the neighbours). Its peak supply current on the clock edge was also about three times the
old one (0.93 against 0.33 mA at slow, 1.74 against 0.69 mA at fast), on a
supply whose quarter-rate dip already sets the strobe's jitter at fast.

The trial was not kept, since it misses the 5 ps offset row at slow and tt,
and the sampler keeps its old sizes. These runs were made on the top as it
was before the samplers were clocked from tap0's own path.
