Loop at slow and fast: votes judged against a detector measured to 5 ps
=======================================================================

The clean-clone CI run of the release with the 500-cycle transistor run held lock at slow from
525 ns and at fast from 475 ns, yet loop.locked was 0 at both: 2 of 81 judged votes at slow and
4 of 124 votes and 1 of 10 corrections at fast had the wrong sign. Every wrong vote lay within
a few ps of the detector's zero, beyond the band that the bench judges from (3.56 ps at slow,
0.49 ps at fast).

Cause
-----

The judged band is the detector's offset plus its hysteresis. The loop bench takes both from the
committed model parameters, and the model bench measured the detector with a search that stops
at a 5 ps bracket, where the sampler bench stops at 1 ps. Each decision point is the middle of its
bracket, so the parameter file knew the zero only to 2.5 ps either way, and the bench judged
errors inside that uncertainty as if the zero were exact. The sampler bench's own figures in the
same CI run put the decision point at +4.05 ps with 0.49 ps of hysteresis at slow and at +1.80 ps
at fast, against the parameter files' +3.48 ps and +0.49 ps.

The wrong votes of the two runs (the runs of the same deck outside signoff, with every update
matched to the edge that its sampler saw) all fell inside the sampler bench's band: at slow
1.5 to 3.7 ps late read as early, with the zero at +4.05 ps; at fast 0.66 and 0.88 ps late read
as early, with the zero at +1.80 ps. The sampler decided as its bench says it does; the judge
was wrong.

Fix
---

The model bench measures the detector with the sampler bench's 1 ps bracket, the parameter files
record the bracket, and the loop bench judges beyond the offset plus the hysteresis plus half the
bracket, so a vote is judged only where the sampler's decision is known. Judged again with the
sampler bench's figures (5.04 ps at slow, 2.30 ps at fast), the same two runs give 0 of 78 and
0 of 112 wrong votes and 0 of 7 wrong corrections at each corner. The circuits are unchanged.
