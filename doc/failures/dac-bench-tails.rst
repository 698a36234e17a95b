DAC bench statics corrupted by settling tails
=============================================

The first bench stepped through all codes in one transient and averaged each code
30 ns after its update. The slow tail left by the large steps between the listed
codes (16 to 127 and back) made the statics wrong by tens of LSB and showed false
non-monotonic steps. The statics are now taken from operating points, and each
code step is a separate transient that starts from a settled operating point.
