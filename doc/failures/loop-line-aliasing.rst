Loop bench: line delay aliased by one period
============================================

The first characterisation at the slow and fast corners ranked band 3 nearest 400 MHz at the slow corner, where the line bench puts band 3 near 4.1 ns. The delay was taken as tap8 minus the tap0 rise that launched it, with the launching rise found as the first tap8 rise past tap0 + T/2. That pairing is right only inside the capture range (T/2 < D < 3T/2), so a 4.1 ns line read as 1.6 ns.

The characterisation now sums the delays of four segments (tap0, tap2, tap4, tap6, tap8), each shorter than a period up to D = 2T, and pairs each segment with the first rise after its start.
