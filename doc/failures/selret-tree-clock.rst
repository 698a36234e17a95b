selret: clock select through a transmission-gate tree was too slow
==================================================================

The first clock select was an inverter on every buffered tap, three levels
of transmission gates on sel with 5 fF on every node, and a clock gate that
chose between the two level-3 outputs by fine2 and held the clock high in
reset. In the unit testbench (selret and the strobe interpolator on
buffered ideal taps, tt, 533 MHz) the retiming clock rose 496 ps after the
tap that launched it: 115 ps in the tap's inverter, 59 to 69 ps in each
level and 186 ps in the clock gate, which drove eighteen latch gates. The
last select net settled 797 ps after that tap, against a window of 469 ps.

The tap is now picked in one stage. Each buffered tap drives the top device
of a three-high NMOS stack whose lower devices are the decoded enables, and
the selected stack pulls one of two pick nodes low against a weak pull-up.
A NAND of the two pick nodes gives the launch clock of bank B's slaves, and
the clocks of the masters and of bank A follow from it through inverters.
Each tap sees one stack gate whatever the select, and the strobe's own pair
never drives a pick node, so the load on the interpolator's taps does not
depend on the select. In the same testbench the launch clock rises 159 ps
after its tap.
