Loop bench: the load of the preset counted as a correction
==========================================================

Every transistor run of the loop bench judged one correction of the wrong sign: 1 of 7 at tt and at
fast in the last release's sign-off run, and 1 of 4 in a 64-cycle run at tt on this release. The
cause was in the bench, not in the loop. The update log holds the controller's own code, which is
the reset code 255 for the first two updates while the DAC is held at the preset code, and the step
from 255 to the preset (16 at tt) was taken as a step down against a line 50 ps late.

A step now counts as a correction only between two updates in the closed loop (state 3). The same
tt run then judged 3 of 3 corrections right and 15 of 15 votes right. The slow corner's 5 wrong
votes of 47 in the last release were votes, not steps, and are not explained by this.
