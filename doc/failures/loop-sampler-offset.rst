Whole loop: static phase error of 38 ps at tt
=============================================

The whole transistor loop at tt (preset at T + 50 ps, 880 cycles at T/200) declared lock at 165 ns and held gear 2^5, but it dithered between codes 31 and 33 with the line 33 to 44 ps slow, a static phase error of 38.3 ps over its last 256 cycles. The tap and clock buffers differ by 0.8 ps and the two replica stages by 0.6 ps at tt, so the offset is in the sampler's decision, which sits about 38 ps late on the loop's real edges.

The sampler's block bench had already shown the decision point moving with the input edge rate (+20 ps at 80 ps edges against -3 ps at 200 ps) and by 23 ps with the previous decision, because the StrongARM was built without the reset devices of its stack nodes. The two-run form hid the fault: its behavioural sampler has no offset, so the transistor run started at the code where the line is on time and ended, 96 cycles later, still voting early at gear 2^5.

The fix needs both parts: the full StrongARM precharge with a sampler bench on the tap buffer's real edge that measures the decision point after long runs of equal decisions, and a sampler offset measured at the corner in the behavioural settling run. Neither is made in this release, and the static phase error row stays open.
