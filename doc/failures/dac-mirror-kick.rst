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
not change with the code. The kick on the cell gate is gone. What remains after a
full-scale step is a tail in the cascode bias: the long cascode of the fixed part
couples the 0.13 V swing of ibias into vcas, which recovers through the replica in
about 30 ns. On the assembled line at tt the sink current is 2.5 % short of its
final value one period after 0 to 255 and takes about 90 ns to come within a
quarter of an LSB, which is shorter than the line's own settling after such a step.
