Controller: a marginal lock word held the loop in acquisition
=============================================================

In a logic bench case (Icarus under cocotb, tt model at 400 MHz) q5 was read
low in one update of every 16, as a lock word whose q5 sits at its edge would
be. Band search accepted a band, and the loop then stayed in state 3 for the
whole 40 us of the case. It ran 232 false-lock blocks in acquisition with one
miss each and raised no lock, harmonic or band_err (STATUS 0x2300).

A block in acquisition with 1 to 7 misses only ended the trial. The lock
condition still held, so the next update started another block, and only a
block with 8 misses raised harmonic. The restart count therefore never
advanced and nothing told the PHY that lock would not come.

A block in acquisition with any miss is now a failed trial, and a second
failed trial in a row raises harmonic through the existing restart path, so
the third such restart raises band_err. The sequencer holds a count of failed
trials, which a clean trial clears, as do leaving the loop state, a preset
entry and force. Updates without a block between two failed trials do not
clear it. With this rule the same case ends in band_err at 4.29 us after
three closed loops of two blocks each. The model's controller follows the
same rule.
