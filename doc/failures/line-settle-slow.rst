Line settling measurement at the slow corner
============================================

At the slow corner ``linebench.settle_updates`` stops with "the line is still moving at the end of the hold". It steps the line from code 255 in band 0 to code 16, then through each band switch at code 16, holding each for 10 updates at 533 MHz and asking for the delay to come within one code step of its final value before the hold ends. The model bench and the loop bench take their settling from it, so both stop at slow (sign-off run on a clean clone). The line bench's own figure, from its per-band runs at 400 MHz, is 10 updates at slow.

The cause is not settled. The line's bias takes several updates to follow a large step at slow, where the DAC current is 29% higher than at tt, and a 10-update hold leaves too little tail to decide that the delay has stopped moving. The measurement needs a longer hold, or the bias needs the faster decoupling that the DAC bench's settling asks for. Neither was done in this release.

With the third line design the settling run completes at slow (11 updates in the model bench's
first run on that design). The run is now made at 400 MHz (see the note on merging pulses), with
its time counted in updates at 533 MHz.
