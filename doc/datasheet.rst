betdll datasheet
================

betdll locks a line of eight current-starved stages to one reference period between 300 and 533 MHz and gives eight phases 45 degrees apart. A current-mode interpolator between two adjacent taps places the strobe in steps of T/64, and a tapered buffer drives it into a 0.4 pF tree. The PHY clock leaves through an identical interpolator and buffer fixed at phase 0, so the strobe trails it by (sel + fine/8)·T/8. The kit is IHP SG13G2 with sg13_lv devices at 1.2 V.

This sheet describes the first closed loop. Every figure is from schematic simulation in ngspice and names its run. No block is drawn yet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - pin
     - dir
     - function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - ref_in
     - in
     - reference clock, CMOS levels, 300 to 533 MHz
   * - rst_n
     - in
     - asynchronous reset of the divider and controller, active low
   * - code[7:0], band[1:0]
     - in
     - bias DAC code and capacitor band, from the controller
   * - sel[2:0], fine[2:0]
     - in
     - strobe tap pair and fine step, from the controller
   * - q[8:1]
     - out
     - sampler decisions, 1 when the tap had risen at the sampling edge
   * - clk_upd
     - out
     - update clock, ref/4 at 50% duty, for the controller
   * - strobe
     - out
     - quarter-cycle strobe into a 0.4 pF tree
   * - clkout
     - out
     - PHY clock into a 0.4 pF tree

Operation
---------

The receiver output passes two identical gates. One feeds the line through a replica stage, so tap0 has a tap's edge. The other passes every fourth reference pulse, selected by div4's en4, through a second replica stage and a tap buffer to the eight samplers. Each sampler compares its buffered tap with vdd/2 on that edge. The controller registers q8 on the rising edge of clk_upd, 1.5 reference periods after the sampled edge, and counts it: a late vote (q8 = 0) in the up counter, an early vote in the down counter. A carry raises the code and a borrow lowers it. The DAC retimes the code on the falling edge of clk_upd and sinks I = Imin + code·Ilsb from the line's bias diode.

Acquisition runs at k = 2. Lock is declared when a carry and a borrow have both occurred within 32 updates, and k becomes 5. A balance beyond ±64 over 256 votes sets the sticky loss-of-lock flag and returns k to 2, after which the stored overflows cancel in one update and both counters and the lock history are cleared. In this release the loop starts from a preset band and code. Band search, the rail rule, the false-lock check, the monitor and the register block are not built.

Block figures
-------------

Each figure is from the block's own bench (benches/NAME_tb.sp, run by ``python3 -m betdll.bench``) on the schematic at 400 MHz, with ideal bench sources on the inputs where the text says so.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - slow
     - fast
   * - refrx delay, rise / fall
     - 111 / 119 ps
     - 155 / 164 ps
     - 84 / 88 ps
   * - refrx duty error
     - 0.30%
     - 0.34%
     - 0.14%
   * - gate delay
     - 141 ps
     - 209 ps
     - 97 ps
   * - outbuf 20 to 80% edge, near / far end of the tree
     - 82 / 97 ps
     - 116 / 127 ps
     - 56 / 76 ps
   * - DAC current at code 0 / 255
     - 101 / 194 uA
     - 82 / 153 uA
     - 128 / 245 uA
   * - DAC DNL at codes 1, 16, 128, 255
     - 0.04, -0.08, 0.09, -0.03 LSB
     - 0.09, -0.03, 0.42, -0.16 LSB
     - 0.04, -0.08, 0.09, -0.02 LSB
   * - sampler timing offset, q previously 1 / 0 (200 ps edge, ideal sources)
     - -3.1 / -26.2 ps
     - -1.4 / -39.7 ps
     - 1.5 ps / not run
   * - interp rising INL over eight fine codes (ideal taps)
     - 2.3 ps
     - 4.4 ps
     - 8.3 ps
   * - interp fixed delay
     - 647 ps
     - 961 ps
     - 428 ps

Line delay D from tap0 to tap8 at the DAC's 100 and 200 uA, from the line bench (benches/line_tb.sp, 100 ohm sources on line_in and clk_in, bench current sink on ibias), in ns:

.. list-table::
   :header-rows: 1

   * - band
     - tt 100 / 200 uA
     - slow 100 / 200 uA
     - fast 100 / 200 uA
   * - 0
     - 1.711 / 1.407
     - 2.254 / 1.948
     - 1.383 / 1.051
   * - 1
     - 2.042 / 1.661
     - 2.705 / 2.322
     - 1.639 / 1.229
   * - 2
     - 2.987 / 2.393
     - 3.988 / 3.400
     - 2.394 / 1.743
   * - 3
     - 3.316 / 2.645
     - 4.436 / 3.773
     - 2.646 / 1.921

The line does not yet reach 533 MHz at the slow corner or 300 MHz at the fast corner, and its bands do not overlap everywhere. Its span inside a band is 1.16 to 1.38, short of the planned 1.55 to 1.6. The cause and the ways out are in the failure notes.

Loop figures
------------

From the loop bench in its two-run form, outside signoff, on the schematics. The settling run is behavioural, with the line fitted to the transistor line at the corner. The other figures are from 96 transistor cycles started at the settling run's lock code, over the last 32.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - band, lock code
     - 1, 44
     - 400 MHz out of range
     - 3, 88
   * - behavioural lock time from +50 ps
     - 0.58 us
     - not run
     - 0.70 us
   * - static phase error (transistors)
     - 6.7 ps
     - not run
     - 0.15 ps
   * - strobe deterministic jitter, pk-pk (transistors)
     - 1.8 ps
     - not run
     - 2.1 ps
   * - strobe minus clkout minus T/4 (transistors)
     - 15.2 ps
     - not run
     - 14.0 ps
   * - analog power at 400 MHz (transistors)
     - 2.05 mW
     - not run
     - 2.57 mW

One whole transistor loop at tt (``make loop-full``, outside CI) locked at 165 ns and held gear 2^5 to 2.2 us, but settled with a static phase error of 38.3 ps (strobe jitter 7.3 ps pk-pk, quarter error 47.7 ps, power 2.05 mW, all over its last 256 cycles). The sampler's decision point sits about 38 ps late on the loop's edges. The two-run form starts its transistor run at a behavioural lock code that assumes no sampler offset, so its static phase error is not the loop's.

These are the jitter of noiseless runs, deterministic only. Random jitter and phase noise are not estimated yet.
