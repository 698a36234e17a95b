Drawn stage slower than its wire estimate
=========================================

The first drawn stage, extracted alone and put into the line in place of the schematic stage,
slowed band 0 by about a third (line bench, tt: D(0, 0) 2.95 ns against 2.14 ns, D(0, 255) 1.58
against 1.17 ns) but band 3 by only 12 to 14% (D(3, 0) 4.40 against 3.91 ns at tt). band0_capture
fell to 508 MHz at tt, under its 533 MHz, and at fast the bench stopped on a lost edge in band 3.

The schematic carried 5 fF of wire on the starved node. Extraction gave it 20 fF, a third of it to
the band bits and the output, and each capacitor plate net another 7 to 10 fF. A capacitor that
is not selected is shorted across by its p switches, so its plate's wiring hangs on the starved
node in every band below its own. In band 0 all three plate nets load it, which is why band 0
slowed most and the band steps shrank.

The starved node's wiring is set by the stage's plan (starving devices on the left, switches and
capacitors on the right, one Metal2 track for each net), so the circuit took up the difference:
the DAC's fixed part went from 128 to 141 unit fingers, which raises the current at code 0 by
10% and at full scale by 3%. On the whole extracted line the line bench then gave D(0, 0) of 2.65,
2.45 and 2.68 ns and D(3, 0) of 4.02, 3.77 and 3.66 ns at tt, slow and fast, inside every range
row, with D(3, 0) at fast inside the 3.45 to 3.9 ns that the plan allows.
