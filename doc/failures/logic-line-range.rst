Logic bench: no lock at 300 MHz on the measured models
======================================================

The first logic bench run on measured models (line tables and detectors at tt, slow and fast, from the schematic line and sampler of that run) failed four of its twelve specification cases and missed one review case. The controller passed every case on the stand-in line of the model tests, so the failures come from the models.

.. list-table::
   :header-rows: 1

   * - case
     - result
     - cause in the model
   * - lock at 300 MHz, tt, slow and fast
     - band_err (STATUS 0x2604)
     - D(3, 0) is 3.256, 3.281 and 3.041 ns, under the 3.333 ns period, so no band shows the acceptance word
   * - lock at 400 MHz, slow
     - lol, band search again (STATUS 0x2102)
     - D(2, 16) is 2.460 ns, under the period, so band 3 is accepted at 3.192 ns and rails at code 255 (2.659 ns) before it reaches 2.5 ns
   * - review: lost at 420 MHz, back at 300 MHz (fast)
     - lor set, then band_err
     - as the 300 MHz case

The detector offsets were under 0.2 ps at every corner in the same run, so the lock points sit at the clock skew of the line (-10 to -22 ps). The model bench, run later through signoff at tt on the same line (D(3, 0) = 3.256 ns), printed lock_failures = 1 at 300 MHz and no lock_time_us or wander_ps, because both need a lock at 300 MHz. The line's range and band overlap are the line bench's rows, and the cases stay in as failures until the line reaches them.
