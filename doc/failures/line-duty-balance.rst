Line duty: one threshold cannot balance every band and corner
=============================================================

The line bench now prints the high time lost from tap0 to tap8 (line.duty_loss_ps) at 400 and
533 MHz, at the measured codes (0, 16, 48, 128, 255) whose delay lies in the capture range, T to
1.5 T, of each band. On this release's extracted line, run outside signoff before any change
(the 533 MHz points held five updates instead of the committed eight), the worst figures were
+372.7 ps at tt (533 MHz, band 0, code 0), +253.9 ps at slow (533 MHz, band 0, code 0) and
-483.4 ps at fast (400 MHz, band 3, code 0); a positive figure is high time lost, a negative one
high time gained. Band 0 loses high time at every corner; band 3 at low codes gains it at fast.

Cause
-----

A stage's rising output follows mid's fall, which xsn starves, and its falling output follows
mid's rise, which xsp starves. Two things part them.

- Charge on the switch nodes. When the input falls, xip joins vp, which sat at vdd, to mid, and
  vp's charge runs mid up ahead of xsp's current; the n side does the same from vn at vss, but vp
  carries xsp's 32 um of drain and overlap against xsn's 16 um. At tt, band 0, code 16 (a run of
  the line deck that saved tap3, the fourth stage's mid and tap4), the input-to-mid delay was
  200.7 ps on the fall of mid and 146.0 ps on its rise, and mid-to-output 123.4 and 139.4 ps: 38.7
  ps of high time lost in the stage. The difference shrinks as the current grows (33.3 ps at code
  128) and does not grow with the band's capacitance (7.5 and 22.6 ps in band 3 at codes 16 and 128).
- Unequal currents. At mid = vdd/2 the n starver carries more than the p starver: I_n/I_p is 1.062,
  1.021 and 1.011 at tt at codes 0, 128 and 255, 1.009 to 1.044 at slow, and 1.125, 1.068 and 1.041
  at fast (operating points of the schematic stage, DAC and bias mirrors). xmp copies ibias 1.6 to
  3.6% high at fast, and xsn works at a larger drain voltage than its diode xdn. The faster fall of
  mid gains high time in proportion to the capacitance on mid, so it shows in band 3 at low codes
  and most at fast.

Attempts
--------

Each was run at tt outside signoff on the extracted line, with the change made in the extracted
netlist unless stated. The first three rows come from the line bench's deck in bands 0 and 3, each
code held three updates at 400 MHz; the others from the whole line bench.

========================================================  ==========================================================
change                                                    result
========================================================  ==========================================================
2, 5 and 10 fF from each vn to vss                        band 0 at code 16 from +339 to +310, +254 and +172 ps at
                                                          400 MHz; the effect falls at high codes (-64 ps at code
                                                          128 for 10 fF)
xop 1.4 times as wide (threshold up)                      moves every band the same way, band 3 1.4 to 2.4 times
                                                          as far as band 0 (codes 128 to 0)
xsp, xdp and xmp at half width                            band 0 within +98 ps at 400 MHz, but on the drawn change
                                                          the DAC lost its headroom at slow (span 1.92, the 127 to
                                                          128 step of the current -0.02 uA, the wrong sign; DAC
                                                          bench), and the line bench stopped at fast (band 2 still
                                                          moving at the end of its first hold)
5 to 12 fF on vn with xop 1.2 to 1.45 times               the line bench stopped: band 3's delay at code 0 fell
                                                          below that at code 16, so the DAC no longer moves the
                                                          line monotonically
xop 1.3 times                                             worst +161.9 ps at tt (533 MHz, band 0, code 0) and
                                                          -150.5 ps (400 MHz, band 3, code 16); -229.6 ps at slow
                                                          (533 MHz, band 3, code 255); at fast the line bench
                                                          stopped in band 3, where a stage into tap7 took over
                                                          half a period
xop 1.45 times                                            -530.2 ps at tt (400 MHz, band 3, code 0)
xsp 1.1 times (p current up about 10%)                    the line bench stopped at tt (a stage into tap8 took over
                                                          half a period); with xop 1.3 times as well, +396.8 ps at
                                                          tt (533 MHz, band 0), worse than the unchanged stage
========================================================  ==========================================================

None was kept; the stage is unchanged. A higher threshold helps band 0 and hurts band 3 at low
codes, and a lower one the reverse, because the charge sharing is independent of the band while
the current error scales with the band's capacitance. The repair needs the two causes removed
separately: equal currents at the stage's own drain voltages (a mirror whose diode sees the
starver's drain voltage, or cascoded starvers), and a stage whose rising and falling outputs each
pass one n-starved and one p-starved transition (two starved inverters a stage), so that the
charge on the switch nodes cancels. Neither was built or simulated.
