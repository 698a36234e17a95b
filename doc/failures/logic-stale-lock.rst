Logic bench: STATUS.locked stays set while the reference is lost
================================================================

In the review case of a reference lost at 420 MHz (fast model) and returning at 300 MHz, the bench declared lock 0.03 us after the reference came back, with the line 2176 ps away from the period, and the case failed. STATUS read 0x5401 in lock and 0x5421 after the reference stopped, so lor was set but locked still read 1.

The locked bit crosses to ``clk_reg`` through a two-flop synchroniser that samples the ``clk_upd`` side. When ``clk_upd`` stops, that side holds its last value, and the live bit keeps showing the lock that was lost. It clears only after the reference returns and the sequencer restarts.

The bench now waits until the sequencer has left lock (state 0, 1 or 2 in its update log) before it looks for the new lock, and the case passes on the stand-in line of the model tests. Software that reads STATUS must treat locked as stale while lor is set. Clearing the live bit while lor is set would be a change to the register block, which is not made here.
