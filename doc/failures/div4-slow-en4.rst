div4: en4 opened late
====================

The first counter decoded en4 with a NOR of q1 and q2 and drove clk_upd straight from the slave NOR of flop 2. At tt and 400 MHz en4 rose 580 ps after the falling edge of ref, which left too little of the half period at 550 MHz on the slow corner. The rising edge of en4 came through the heavily loaded clk_upd node and then the series PMOS of the NOR, and the keepers (0.15/1.0 um) added about 4 fF of gate on every latch node.

clk_upd is now buffered by an inverter from q2, which also feeds master 1, and en4 is a NAND of q1 and q2 followed by an inverter, with the reset state moved to q1 = 0, q2 = 1 so that both outputs stay low in reset. The keepers were shortened to 0.5 um and the latch devices widened to keep a writer to keeper current ratio above 3. On the slow corner at 550 MHz en4 now opens 402 ps before the passed edge and closes 334 ps before the next one.
