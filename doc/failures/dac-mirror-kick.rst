DAC mirror gate kicked by large code steps
==========================================

A full-scale code step (0 to 255 or back) moves the shared cell gate ``vbn`` by
about 25 mV at tt, and the output is still 60 to 150 LSB away from its final
value 5 ns after the update. The error decays with the time constant of the
reference diode against the gate area of all cells (about 30 ns).

The cause is the channel charge of the drain-switched cells. An off cell's drain
falls to ground and the cell enters deep triode, so its gate holds more charge
than in saturation. That charge is taken from or returned to ``vbn`` whenever a
cell changes state. Single-code steps are not affected much, because at a major
transition the unit that turns on and the binary cells that turn off nearly
cancel.

Steering each cell to vdd through a PMOS dual of its switch network kept the
cells in saturation and cut the kick to 7.6 mV, at a cost of 37 devices (177 in
all). That variant was not kept.

The DAC now steers every cell between ibias and a dummy load through a pair of
NMOS switches under a cascode, so no cell ever turns off and its gate charge does
not change with the code. The kick on the cell gate is gone. A slower tail remains
after a full-scale step, with a time constant near 30 ns. It is most likely the
cascode bias, since the long cascode of the fixed part couples the 0.13 V swing of
ibias into vcas and the replica restores vcas slowly, but vcas was not probed. In the dac bench at tt the sink current is about 2.5 % short of its
final value a few periods after 0 to 255 and is not yet within a quarter of an LSB
at the end of the 100 ns hold (74 ns after 255 to 0). The line's delay itself takes
80 to 96 ns after such a step.
