selret: words loaded while the Gray decoder was still settling
==============================================================

Bank B must load either the old or the new position, but early versions of
the retiming loaded words that were neither. All cases were seen in the unit
testbench (selret and the strobe interpolator on buffered ideal taps,
533 MHz), and all came from the decoder between bank A and bank B settling
after bank B's masters had closed.

- With bank A as latches open while the clock was high, the decoder had only
  the low phase. At tt the move from 3 to 4 loaded 7 for one period.
- With bank A as flops but a ripple decoder whose transmission-gate outputs
  wrote the masters directly, every stage had to overturn a master keeper
  through two gates in series and settled only after the master had closed.
  At tt the move from 8 to 7 passed through 0, 4 and 6, one bit a period.
- With each ripple stage restored by two inverters, the five stages still
  took 1.8 ns from bank A's clock to the last bit at tt, and the move from 8
  to 7 loaded 4 for one period.
- A three-level decoder with 0.3 um devices was correct at tt, but at slow
  the first level started 600 ps after bank A's clock and the last bits
  reached the masters after they had closed.

Bank A is now a flop on a clock two gates after the masters' clock, the
decoder has three levels, each restored by inverters, and its devices and
bank A's are 0.8 um NMOS and 1.6 um PMOS, with bank A's clock drivers
doubled. No wrong word was seen afterwards in the unit testbench at tt and
slow over 18 moves each, nor in the runs of the assembled top.
