Delay line: wide single-finger starving devices
================================================

The first sizing sweeps of the stage drew the starving devices as single fingers
of 32 um to 48 um. The PSP model of the kit gives far too little current for such
a finger: a 48 um by 0.5 um PMOS at 0.655 V gate drive carried 42 uA as one finger
and 343 uA as eight fingers of 6 um, against 7.3 uA/um for narrow devices. The
stage looked strongly starved and its delay span was wrong by a large factor.

Every wide device in the line is now split into fingers of at most 4 um, and the
sizing script derives the finger count from that limit.
