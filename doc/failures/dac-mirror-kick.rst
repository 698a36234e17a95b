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
all), which is still far from one LSB. That variant was not kept. A real fix
needs a low-impedance cell gate (a buffered bias), which costs power. Until then,
large code jumps (band changes) settle over about 100 ns.
