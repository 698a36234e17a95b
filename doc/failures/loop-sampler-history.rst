Whole loop: static phase error of 38 ps at tt
=============================================

The whole transistor loop at tt (preset at T + 50 ps, 880 cycles at T/200) declared lock at 165 ns and held gear 2^5, but over its last 256 cycles the line was 33 to 44 ps slow (static phase error 38.3 ps) while the sampler kept voting early. 134 votes disagreed with a line error of more than 25 ps. The tap and clock buffers differ by 0.8 ps and the two replica stages by 0.6 ps at tt, so the offset is in the sampler's decision.

The sampler was built without the two reset devices of the StrongARM's stack nodes, and its block bench showed the decision point moving by 23 ps at tt (38 ps at slow) with the previous decision. In the loop the votes stay equal for hundreds of updates, and the offset grows beyond that. The transistor run of the two-run form started at the right code and voted both ways, so it settled within 3 ps and did not show the fault.

The fix is the full StrongARM precharge (both stack nodes reset with the latch nodes) and a sampler bench that measures the decision point after long runs of equal decisions. It is not made in this release, and the static phase error row stays open.
