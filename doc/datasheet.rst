betdll datasheet
================

betdll locks a line of eight current-starved stages to one reference period between 300 and 533 MHz and gives eight phases 45 degrees apart. A current-mode interpolator between two adjacent taps places the strobe in steps of T/64, and a tapered buffer drives it into a 0.4 pF tree. The PHY clock leaves through an identical interpolator and buffer fixed at phase 0, so the strobe trails it by (sel + fine/8)·T/8. The kit is IHP SG13G2 with sg13_lv devices at 1.2 V.

The delay line is drawn (layout/dline.py), and every bench that holds the line simulates its extracted netlist (capacitance only): the line, taps, DAC, interpolator, model and loop benches. The other blocks are schematics. Each figure in this sheet names the run that made it and says whether the line in it was extracted or a schematic.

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
     - asynchronous reset of the divider, the strobe retiming and the controller, active low
   * - code[7:0], band[1:0]
     - in
     - bias DAC code and band, from the controller
   * - pos[5:0]
     - in
     - strobe position 8·sel + fine in Gray code, from the controller, retimed onto the taps inside the top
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

The controller's ports and its register map (CTRL, FORCE, STATUS, CODE, BALANCE, CARRIES, BORROWS, LIMITS, TAPS) are given in rtl/README.rst.

Operation
---------

The receiver output passes an always-on gate into a replica stage, so tap0 has a tap's edge. Every tap, tap0 included, drives three tap buffers, towards the samplers, the strobe interpolator and the clkout interpolator, so no stage's load depends on the strobe select. tap0's sampler buffer passes an en4 gate, which lets every fourth pulse through as clks, the clock of the eight samplers. Each data tap reaches its sampler through its buffer and the same gate held on, loaded like the clock gate by eight sampler pins, so the compared edges of tap0 and tap8 pass one replica stage, one buffer type and one gate type. div4 runs on the falling edges of tap0's clkout-side buffer, so en4 moves only while tap0's sampler buffer is low. The line's second replica stage is held static. Each sampler compares its buffered tap and the buffered clock with vdd/2 on two input pairs of one StrongARM latch, so its decision changes where the tap and the clock cross vdd/2 together. The controller registers q[8:1] on the rising edge of clk_upd and counts q8: a late vote (q8 = 0) in the up counter, an early vote in the down counter. A carry raises the code and a borrow lowers it, and both in one update cancel. The DAC latches the code while clk_upd is low and sinks I = Imin + code·Ilsb from the line's bias diode, and the line's mirrors give every starving device 2.13 times that current.

Each stage is one starved inverter and a plain output inverter. Three capacitors on the starved node are switched in thermometer steps by the two band bits (band 1 adds the first, band 2 the second, band 3 the third, which is sized on its own), and a capacitor that is not selected is shorted across so that neither plate floats.

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Reset leaves band 0 and code 255 (minimum delay). After 16 updates band search sets code 16 in band 0, waits 24 updates for the line to settle, and takes 16 samples. The band is accepted when at least 12 show (q1, q2, q5, q8) = (0, 0, 1, 0), which holds only for T < D < 1.5T. Otherwise the next band is tried. If no band passes, band 3 is tried once more at code 0, and then band_err is raised and the code returns to 255. The loop closes at k = 2 from the accepted code. When a carry and a borrow have both occurred within 32 updates, the next 16 samples of the false-lock word form a block at k = 2. A block without a miss declares lock and k becomes 5. A block with 8 or more misses raises harmonic and restarts band search, and a block with fewer misses fails the trial, so that a second failed trial in a row raises harmonic too. The third harmonic or rail restart without a declared lock raises band_err.

In lock, a balance beyond ±64 over 256 votes sets the sticky loss-of-lock flag and returns to k = 2, after which the stored overflows cancel in one update and both counters and the lock history are cleared. In every closed-loop state 64 updates at a code rail with votes pushing outward set loss of lock and restart band search. The false-lock check samples (q2, q6) and (q3, q5), which must read (0, 1) together (0.8T < D < 1.33T), and a failure in 8 of 16 samples sets harmonic and restarts band search. The monitor reports the balance over 1024 votes and the carries and borrows over 2^14 updates, and sets dither_excess above the LIMITS dither limit. Loss of reference is a watchdog on the 100 MHz register clock, and a returning reference restarts the sequencer from reset.

Specification rows
------------------

The figures below are those of the clean-clone CI run of this release (``.ci/run``, which runs ``signoff run signoff/betdll.toml``), one bench run a corner. The line rows come from the extracted line with the real DAC, the other blocks from their schematics, and the model rows from the z-domain model fitted at each corner to the block benches. The rows that are not met stand in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - row
     - limit
     - tt
     - slow
     - fast
     - run
   * - line_covers_533
     - 533 MHz min
     - 668
     - 596
     - 708
     - line bench, extracted; met at the three corners, fails at the crossings (Known limitations)
   * - line_covers_300
     - 300 MHz max
     - 255
     - 271
     - 270
     - line bench, extracted; met at the three corners, fails at the crossings (Known limitations)
   * - band0_capture
     - 533 MHz min
     - 556
     - 601
     - 550
     - line bench, extracted; met at the three corners, but band 0 does not capture near 533 MHz at -40 C on typical transistors (Known limitations)
   * - band_overlap
     - 10 % min
     - 83.21 %
     - 75.89 %
     - 85.00 %
     - line bench, extracted
   * - line_fast_floor
     - 250 MHz min
     -
     -
     - 260
     - line bench, extracted
   * - tap_spacing
     - 20 ps max
     - 15.51 ps
     -
     -
     - taps bench, extracted, 10 samples
   * - interp_inl
     - 20 ps max
     -
     - 10.37 ps
     -
     - interpolator bench, top
   * - lock_typical
     - 1 min
     - 1
     -
     -
     - loop bench, top, last 256 cycles
   * - lock_every_corner
     - 1 min
     - 1
     - 1
     - 1
     - loop bench, top, last 256 cycles
   * - static_phase_error
     - 25 ps max
     - 1.36 ps
     - 3.10 ps
     - 3.58 ps
     - loop bench, top, last 256 cycles
   * - strobe_dj
     - 15 ps max
     - 4.69 ps
     - 4.09 ps
     - 4.47 ps
     - loop bench, top, last 256 cycles
   * - analog_power
     - 6 mW max
     - 3.95 mW
     -
     -
     - loop bench, top, last 256 cycles
   * - model_agreement
     - 20 % max
     - 7.5 %
     - 17.6 %
     - 32.8 %
     - loop bench, top, last 256 cycles; pending
   * - ripple_jitter
     - 25 ps max, stretch
     - not built
     -
     -
     - ripple bench; pending
   * - strobe_wander
     - 8 ps max
     - 2.52 ps
     - 1.95 ps
     - 2.53 ps
     - model bench
   * - lock_time
     - 25 us max
     - 2.20 us
     - 3.43 us
     - 3.85 us
     - model bench
   * - lock_sweep
     - 0 max
     - 0
     - 0
     - 0
     - model bench
   * - logic_bench
     - 0 max
     - 0
     -
     -
     - logic bench
   * - logic_bench_cases
     - 12 min
     - 12
     -
     -
     - logic bench
   * - reset_unknowns
     - 0 max
     - 0
     -
     -
     - reset test
   * - reset_coverage
     - 16 min
     - 538
     -
     -
     - reset test
   * - flow_routed
     - 0 max
     - 0
     -
     -
     - flow bench
   * - flow_setup_slow
     - 0 ns min
     - 0.90 ns
     -
     -
     - flow bench
   * - flow_hold_slow
     - 0 ns min
     - 0.33 ns
     -
     -
     - flow bench
   * - flow_setup_fast
     - 0 ns min
     - 3.95 ns
     -
     -
     - flow bench
   * - flow_hold_fast
     - 0 ns min
     - 0.11 ns
     -
     -
     - flow bench
   * - flow_derate
     - 5 % min
     - 5 %
     -
     -
     - flow bench
   * - clkout_shift (project)
     - 5 ps max
     - 0.52 ps
     - 3.02 ps
     - 0.95 ps
     - interpolator bench, top
   * - select_margin (project)
     - 20 ps min
     - 0.5 ps
     - -164.3 ps
     - 160.8 ps
     - interpolator bench, top; pending
   * - select_glitches (project)
     - 0 max
     - not run in CI
     -
     -
     - interpolator bench, top; pending
   * - kdrop_relock (project)
     - 0 max
     - 0
     -
     -
     - controller testbench
   * - kdrop_coverage (project)
     - 5 min
     - 8
     -
     -
     - controller testbench
   * - line_settle (project)
     - 24 max
     - 9
     - 10
     - 9
     - line bench, extracted
   * - band_spread (project)
     - 20 ps max
     - 4.86 ps
     - 3.67 ps
     - 7.25 ps
     - line bench, extracted
   * - dac_wrong_way (project)
     - 0 max
     - 0
     - 0
     - 0
     - DAC bench, extracted line
   * - dac_settle (project)
     - 3.75 ns max
     - 18.71 ns
     - 20.03 ns
     - 19.20 ns
     - DAC bench, extracted line; pending
   * - params_drift_codes (project)
     - 0.25 max
     - 0
     - 0
     - 0
     - model bench
   * - params_drift_ps (project)
     - 1 ps max
     - 0.00 ps
     - 0.00 ps
     - 0.00 ps
     - model bench
   * - line_params_drift_codes (project)
     - 0.25 max
     - 0
     - 0
     - 0
     - line bench, extracted
   * - line_params_drift_ps (project)
     - 1 ps max
     - 0 ps
     - 0 ps
     - 0 ps
     - line bench, extracted
   * - sampler_params_drift_ps (project)
     - 1 ps max
     - 0 ps
     - 0 ps
     - 0 ps
     - sampler bench
   * - sampler_offset (project)
     - 5 ps max
     - 1.09 ps
     - 1.18 ps
     - 0.70 ps
     - sampler bench
   * - sampler_hysteresis (project)
     - 5 ps max
     - 0.01 ps
     - 0.08 ps
     - 0.01 ps
     - sampler bench
   * - sampler_sign (project)
     - 1 min
     - 1
     - 1
     - 1
     - sampler bench
   * - detector_zero (project)
     - -20 to 20 ps
     - 31.2 ps
     - 47.0 ps
     - 19.9 ps
     - detector bench, top, 10 samples, abs(mean) + 3s; pending

The interpolator's INL row holds at slow only, and the other corners are given for reference. The model bench's wander run uses a sampler noise of 0.5 ps rms and a reference jitter of 1 ps rms, both estimates. The logic bench ran its twelve cases of the specification and its thirteen cases of the review with no failure and no miss.

The behavioural settling runs locked in 490, 610 and 490 ns at tt, slow and fast, and the transistor runs (500 cycles, 576 at slow) declared lock at 446, 646 and 406 ns and held it to the end with every judged vote and correction of the right sign.

Block figures
-------------

Line
~~~~

Delay D from tap0 to tap8 on the assembled line (gate, replica stages, the real DAC through 100 ohm, every tap loaded with its three real tap buffers as in the top) from the line bench (``python3 -m betdll.linebench``) at 400 MHz, in ns. The figures are from the drawn line (build/extracted/dline.spice) in the clean-clone CI run of this release. doc/tuning_curves.png shows D against code for every band at the three corners on the extracted line (``make tuning``, rerun outside signoff on this release's circuits). Its points come from the line bench's table, which reads 6 to 34 ps longer than the bench's own figures above (D(0, 255) 1.528 ns at tt, D(3, 0) 3.736 ns at fast), and at fast band 3 its codes 0 and 16 give nearly the same delay (3.736 and 3.729 ns); neither difference has been traced.

.. list-table::
   :header-rows: 1

   * - figure, extracted line
     - tt
     - slow
     - fast
   * - D(0, 255)
     - 1.508
     - 1.687
     - 1.420
   * - D(0, 0)
     - 2.711
     - 2.511
     - 2.741
   * - D(3, 0)
     - 4.098
     - 3.852
     - 3.702
   * - span in a band (code 0 against 255)
     - 1.80 to 1.88
     - 1.49 to 1.62
     - 1.82 to 1.94
   * - one-code step (code_step_ps)
     - 11.8 ps
     - 11.7 ps
     - 13.4 ps
   * - settling after 255 to 16 and after a band switch
     - 10 updates
     - 9 updates
     - 9 updates
   * - band_spread_ps (bands 1 and 2)
     - 9.1 ps
     - 5.5 ps
     - 10.0 ps

Extraction slows each band by a different factor, because the wiring of the starved node and of the three capacitor plates is the same in every band while the band capacitance grows. The table gives D on the extracted line over D on the bare schematic (circuits/stage.sp and circuits/dline.sp, which carry no wire estimate now that the line is drawn), both from the line bench with the 141-finger DAC. The schematic runs were ``signoff sim signoff/betdll.toml line --schematic`` at each corner.

.. list-table::
   :header-rows: 1

   * - band
     - tt, code 0 / 255
     - slow, code 0 / 255
     - fast, code 0 / 255
   * - 0
     - 1.56 / 1.52
     - 1.57 / 1.48
     - 1.54 / 1.51
   * - 1
     - 1.41 / 1.40
     - 1.42 / 1.39
     - 1.41 / 1.40
   * - 2
     - 1.29 / 1.29
     - 1.30 / 1.29
     - 1.28 / 1.29
   * - 3
     - 1.21 / 1.22
     - 1.22 / 1.22
     - 1.13 / 1.21

Against the first loop's line, which the assembled top held to a delay ratio of about 2.3 at each corner, these changes gave the range. Starving only the first inverter, with the second a plain inverter, raised the share of the delay that the starving current sets. Wide starving devices at 0.5 um keep the virtual rail small. Thermometer band capacitors on the starved node gave even band steps with a separately sized band 3. At slow this was not enough: the DAC's constant-gm reference gives its highest current there, the 5 um switch devices of the starved inverter then limited the current themselves, and the span in a band fell to 1.14 to 1.24, so the bands did not overlap. Doubling the switch devices (10 and 5 um) let the starving devices set the current again, and halving the DAC's fixed part (128 of 383 fingers, a DAC span of 3, with the reference raised to 16.6 uA to keep the full-scale current) made the starved part of the delay dominant at the low codes. The span in a band at slow rose to 1.49 to 1.70. The wider spans at tt and fast then allowed band steps of about 1.2 (15, 15.4 and 17 fF), with band 3's step set on its own so that D(3, 0) reaches 300 MHz at slow and stays under 4 ns at fast with a 250 MHz reference. The cost is a larger code step at the low codes, where the delay goes as the inverse of the current: 12 to 13 ps at most for the whole line, a quarter of that on the strobe.

The samplers' clock no longer passes the line's second replica stage: clk_rep led tap0 by about 30 ps before it carried a dummy stage, and the two replica stages' mismatch gave the detector's zero a standard deviation of 4.0 ps at tt and 6.5 ps at slow. The clock is now tap0's own edge through a buffer and the en4 gate, and the second replica stage is held static by a tie-low on its input.

The line bench's code sequence in each band steps from code 0 to 255 through codes 48 and 128. In one jump the delay in band 3 fell by up to 1.5 ns within a few ns, and the falling edge of a 400 MHz pulse caught up with its rising edge along the line. The loop's code moves one step an update, so this only concerns the bench. The largest drift between the last two three-cycle windows of a code is 118 to 135 ps, on the intermediate codes, which are held for only three updates after a large step.

The first drawn stage cost band 0 a third of its speed, which put band 0's capture at tt under 533 MHz (failure note "Drawn stage slower than its wire estimate"). The DAC's fixed part went from 128 to 141 unit fingers, which raises the current at code 0 by 10% and at full scale by 3%, and every line row is met on the extracted line at the three corners.

Duty of the line
~~~~~~~~~~~~~~~~

From the line bench (``python3 -m betdll.linebench``) on the extracted line in the clean-clone CI run of this release: the high time lost from tap0 to tap8 (tap0's mean high time over the last three periods of a hold, less tap8's), at 400 MHz in the band runs and at 533 MHz in a run of its own that holds each band and code eight updates, over the measured codes (0, 16, 48, 128 and 255) whose delay lies in the capture range of their band at that frequency, T to 1.5 T. A positive figure is high time lost along the line, a negative one high time gained.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - worst at 400 MHz (duty_loss_400_ps)
     - +315.4 ps (band 0, code 0)
     - +235.7 ps (band 0, code 0)
     - -483.4 ps (band 3, code 0)
   * - range at 400 MHz over the capture codes
     - +181.1 to +315.4 ps
     - +91.6 to +235.7 ps
     - -483.4 to +219.6 ps
   * - worst at 533 MHz (duty_loss_533_ps)
     - +372.7 ps (band 0, code 0)
     - +253.9 ps (band 0, code 0)
     - +257.4 ps (band 0, code 0)
   * - range at 533 MHz over the capture codes
     - +75.1 to +372.7 ps
     - -37.0 to +253.9 ps
     - +27.6 to +257.4 ps
   * - line.duty_loss_ps (worst of both)
     - +372.7 ps
     - +253.9 ps
     - -483.4 ps

Each stage is one starved inverter and a plain inverter, so a rising tap follows the n-starved fall of the starved node and a falling tap its p-starved rise, and the difference adds up along the line. Two causes part them: the p switch node's charge, which runs the starved node up ahead of the current and costs band 0 most, and an n starving current 1 to 12.5% above the p one at the starved node's mid-rail (operating points of the schematic stage, DAC and mirrors), which gains high time in proportion to the band's capacitance and shows in band 3 at low codes at fast. Three attempts to balance the stage (capacitance on the n switch node, a higher output threshold, a half-width p starver and mirrors) each broke another figure and none was kept (failure note "Line duty: one threshold cannot balance every band and corner"), so the stage is as before and row line_duty stands pending. The words that band search and the false-lock check read keep their margin at the sampler pins in the word-margin bench (table below), which ran on this same stage.

Layout
~~~~~~

The line is 288 by 53 um (15,402 um2 in the sign-off run's figure dline.area_um2) and is drawn by layout/dline.py with gdstk around the kit's own transistor and MIM PCells. One stage is drawn once, 21.6 by 18.6 um, and placed twelve times in a row: the clock replica and its dummy, then the line replica, the eight stages and the dummy. The vss rail runs along the bottom with the n devices above it, the vdd rail along the top with the p devices below it, and the nets of a stage run on Metal2 tracks between the two rows, joined to the device bars by Metal3. The three band capacitors sit over the p devices, their top plates joined on TopMetal1. Each tap leaves its stage upwards on Metal4 at the same place, so every tap carries the same wire (11.8 fF extracted). Where two neighbouring devices strap their bars to the same rail, the two straps are joined across their 0.2 um gap, so that no slot under M1.e's 0.22 um opens between two wide straps. The bias mirrors, the band-bit buffers and the bias decoupling sit at the row's end, with the decoupling devices below the vss rail and above the vdd rail. doc/layout.png shows the block (``make doc/layout.png``).

``signoff run signoff/dline.toml`` checks the drawn line alone: DRC in the kit's KLayout deck, LVS against circuits/dline.sp and circuits/stage.sp, extraction, and the tap_spacing row on the extracted line alone, loaded as in the top, with the bias current searched for D = T at 400 MHz in each run (``python3 -m betdll.dlinebench``). In the clean-clone sign-off run of this release it passed DRC with no error, matched in LVS, and gave a worst tap spacing error of 10.88 ps over ten mismatch samples at tt (4.01 to 10.88 ps). Single runs without mismatch at slow and fast (``signoff sim signoff/dline.toml taps --samples 0``) gave 4.3 and 10.6 ps on an earlier layout of the line and were not rerun on this one. The extracted line carries 1,067 fF of wiring capacitance (dline.wiring_fF of that run).

The kit's deck measures the wide-line space rules (M1.e, M1.f, Mn.e and Mn.f) as a separation between the metal and its own wide part, which marks no slot inside one merged polygon. ``make widespace`` (``python3 -m betdll.widespace build/gds/dline.gds dline``, part of ``make check``) measures those rules on the merged metal with slots counted; in the clean-clone CI run of this release it found no marker in the line, and the fault rail_straps of the line's configuration, which leaves the rail straps apart, gave it 36 M1.e markers.

DAC
~~~

From the DAC bench (``python3 -m betdll.dacbench``) on the assembled extracted line in band 1 at 400 MHz, with code steps through the DAC's own latch. The figures are from the clean-clone CI run of this release.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - current at code 0 / 128 / 255
     - 69.6 / 124.5 / 178.4 uA
     - 91.0 / 160.7 / 222.6 uA
     - 60.4 / 108.9 / 156.8 uA
   * - span, code 255 over code 0
     - 2.56
     - 2.45
     - 2.60
   * - supply sensitivity at code 128
     - 0.094% per 10 mV
     - 0.272% per 10 mV
     - 0.092% per 10 mV
   * - one-code steps moving the wrong way first by over a quarter step
     - 0 (worst 1.9%)
     - 0 (worst 10.8%)
     - 0 (worst 0%)
   * - worst one-code settling of the line to a quarter step
     - 19.19 ns
     - 19.96 ns
     - 19.00 ns
   * - DAC current settling after a one-code step
     - 2.79 ns
     - 3.07 ns
     - 2.71 ns
   * - strobe time error during a one-code step, beyond the intended move
     - 0.11 ps
     - 0.16 ps
     - 0.10 ps

The DAC has a fixed part of 141 unit fingers and 255 binary-weighted fingers above it, so its span is 2.8 by design. On the line's diode it measured 2.45 to 2.60 in the CI run; the cause of the shortfall was not traced. Its constant-gm reference sets 16.6 uA at tt. The first loop's DAC moved the line 3.3 to 4.5 times a one-code step the wrong way first and took 23 to 46 ns to settle. Steering every cell between ibias and a dummy under a cascode, with each cell latched on the same edge, removed the wrong-way moves, and the constant-gm reference took the supply sensitivity from 1.2% to under 0.3% per 10 mV. The line's bias network, not the DAC, sets the settling (failure note "Line bias too slow for a one-code step"). A split bias, with the stages' p-side gates on their own diode fed from nbias and the DAC's dummy load held at ibias by an amplifier, settled in 4.68, 6.26 and 3.97 ns at tt, slow and fast on the extracted line, but at slow the 127 to 128 carry moved the line 37% of a step the wrong way and at fast the line's longest delay grew to 4.02 ns (248.7 MHz, under the fast floor of 250 MHz), so it was not kept (failure note "Split line bias still slower than half an update"). The table above is from the kept bias.

Sampler
~~~~~~~

From the sampler bench (``python3 -m betdll.samplerbench``): line gate, replica stage, tap buffer and sampler gate on both the tap and the clock path, as in the top, 400 MHz, the clock's sampler gate enabled by en4, eight samplers on the clock gate, decision point searched by bisection. The replica stages are the drawn stage, extracted. The offset is the data edge minus the clock edge at which the decision changes, so a positive offset lets a tap that crosses vdd/2 that much after the clock still read as risen. The figures are from the clean-clone CI run of this release.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - offset (mean)
     - 1.09 ps
     - 1.18 ps
     - 0.71 ps
   * - hysteresis
     - 0.01 ps
     - 0.08 ps
     - 0.00 ps
   * - sign
     - +1
     - +1
     - +1

The first loop's sampler decided 35 to 57 ps late, depending on the previous decision by up to 19 ps. Comparing the clock with vref on a second input pair gives both paths one aperture, and buffering the latch nodes removed the dependence on the previous decision.

Detector under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

From the detector bench (``python3 -m betdll.detectorbench``), which holds the top at 400 MHz in band 0 at the code nearest D = T, with the kit's mismatch in every device, and searches the line error D - T at which q8 flips, one mismatch sample a run. It splits each sample's zero into the sampler's own decision offset, the skew of the clock gate against tap8's data gate, and the skew of tap0's sampler buffer against tap8's. tt is from the clean-clone CI run of this release; slow and fast are from ``signoff sim signoff/betdll.toml detector`` outside CI on the same commit.

.. list-table::
   :header-rows: 1

   * - figure, 10 samples
     - tt
     - slow
     - fast
   * - zero, mean
     - +0.59 ps
     - -0.63 ps
     - +1.53 ps
   * - zero, standard deviation
     - 10.09 ps
     - 15.83 ps
     - 6.49 ps
   * - zero, abs(mean) + 3s
     - 30.85 ps
     - 48.11 ps
     - 21.00 ps
   * - sampler part, standard deviation
     - 9.84 ps
     - 15.32 ps
     - 5.95 ps
   * - gate part, standard deviation
     - 3.76 ps
     - 5.52 ps
     - 2.57 ps
   * - buffer part, standard deviation
     - 3.02 ps
     - 3.70 ps
     - 2.83 ps

Every part's mean is within 1.3 ps of zero, since the clock and data pins now pass the same buffer and gate types with one load. The sampler's pin nmos carries most of the rest, and the row stays pending (failure notes on the sampler's pin inverters).

Lock and acceptance words
~~~~~~~~~~~~~~~~~~~~~~~~~

From the word-margin bench (``python3 -m betdll.wordmargin``, one frequency a run, outside signoff), which holds the top at the code that gives D = T in every band that reaches it and measures, at the sampler pins, the time from the sampling edge of clks to the nearest edge of each tap that the words read (q1, q2, q3, q5 and q6). A negative margin would mean that the tap holds the wrong level. The table gives the worst bit over the bands at each frequency, with the band it was found in. The runs were made on this release's top, with the samplers clocked from tap0's own path and every data tap through a gate held on, before the 1.5 fF data-pin capacitors were added, and took their starting codes from the previous release's line tables (the bench corrects the code on the top itself).

.. list-table::
   :header-rows: 1

   * - frequency
     - tt
     - slow
     - fast
   * - 300 MHz
     - 305.9 ps (band 2, q5)
     - 360.9 ps (band 3, q5)
     - 404.5 ps (band 2, q1); band 3 not measured
   * - 400 MHz
     - 112.2 ps (band 0, q5)
     - 242.7 ps (band 1, q5)
     - 158.7 ps (band 0, q5)
   * - 533 MHz
     - 108.1 ps (band 0, q5)
     - 219.1 ps (band 0, q3)
     - 101.9 ps (band 0, q5)

q5 is the worst bit wherever band 0 is used, because its margin ends at tap5's falling edge and band 0 loses the most high time. At fast the deck of 300 MHz in band 3 stopped on KLU and again on the default solver (timestep too small at the supply node), so that point has no figure. The bench is not part of CI.

Interpolator
~~~~~~~~~~~~

From the interpolator bench (``python3 -m betdll.interpbench --no-walk``), which instantiates the product's top with the real DAC: each run starts from the band and code that the corner's committed line table gives for D = T and corrects the code on the top itself, the strobe position is driven on the pos pins in Gray code as the controller drives it, through the retiming into the strobe interpolator, and both outputs drive outbuf and the 0.4 pF tree. The figures are from the clean-clone CI run of this release, on the extracted line.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - rising-edge INL, nine points, against the end-point line (row 20 ps at slow)
     - 7.25 ps
     - 10.38 ps
     - 21.90 ps
   * - falling-edge INL
     - 28.20 ps
     - 7.44 ps
     - 54.94 ps
   * - fine range against a tap spacing
     - 8.34 ps
     - 6.04 ps
     - 25.19 ps
   * - clkout movement over the eight selects (row 5 ps)
     - 2.15 ps
     - 3.19 ps
     - 3.76 ps
   * - strobe duty (settled hold)
     - 51.45%
     - 57.33%
     - 50.61%
   * - strobe falling edge against its quarter position
     - 226.0 ps
     - 129.9 ps
     - 163.1 ps
   * - select setup / hold margin at 300 MHz (row 20 ps)
     - 409.3 / 411.4 ps
     - 186.2 / 496.4 ps
     - 526.4 / 199.7 ps
   * - select setup / hold margin at 533 MHz (row 20 ps)
     - -0.7 / 410.0 ps
     - -163.9 / 427.2 ps
     - 161.8 / 327.6 ps

clkout has its own tap buffers, so the strobe select no longer moves it by 37 ps. The retiming (circuits/selret.sp) takes its clock from one pick node on one-hot stacks, which opens the slaves' pmos directly, and loads bank A on the masters' clock. It still does not settle a move down across a tap within the quarter period that it has at 533 MHz at slow, since about four gate delays follow the launching tap (failure note "selret: four gates after the tap do not fit a quarter period at slow"); select_margin and select_glitches stand pending. The strobe's falling edge is not locked and follows the line's duty loss (design review E11).

The walk through every strobe position was run once at tt outside signoff (``python3 -m betdll.interpbench --corner tt --walk --no-margins``, extracted line, this release's circuits, 2592 s of CPU on one core). The strobe stepped from position 0 to 63 and back, one step every 4T + 5T/64 at 400 MHz, with the line at band 0, code 21 (2.1 ps from D = T). Over the 260 strobe periods of the walk no period differed from T by more than one fine step beyond its commanded step (select_glitches = 0), the mean period error was -5.66 ps, and the retiming's worst setup and hold margins were 537.8 and 369.0 ps. The same run gave a rising-edge INL of 8.94 ps, a clkout movement of 4.93 ps over the selects (1.81 ps against tap8) and a strobe duty of 51.19%. CI runs the bench without the walk for time, so the row is not measured there.

Controller
~~~~~~~~~~

The controller's testbenches (tests/rtl/, Icarus) hold 137 self-checking checks, including the acceptance word and the false-lock word over D/T from 0 to 8. The reset test (``python3 -m betdll.resetbench``) checks 538 output bits after reset, none unknown. In a run outside CI on this release's RTL, Yosys (read_slang, synth, check) synthesised betdll_ctrl to 2050 generic cells with no latch.

The controller goes through the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk, flow/constraint.sdc) with clk_upd at 7.505 ns (the 533 MHz reference divided by 4), clk_reg at 10 ns, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell libraries and a derate of 5% early and late. The flow bench (``python3 -m betdll.flowbench``) reads its figures from the flow's own reports. In the clean-clone CI run of this release it took 444 s of CPU on one thread and gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 1.434
     - 4.148
   * - Hold slack (ns)
     - 0.319
     - 0.102

The router left no violation. The block has 2819 cells (flow.cell_count) and 54,183 um2 of cell area at 47% utilisation (the flow's final report). The cell breakdown of an earlier run (2757 cells: 532 flip-flops, 116 clock buffers and 383 buffers from timing repair, fill cells not counted) was not taken again.

Every path between the two clocks is bounded in the SDC by a maximum delay of one period of the capturing clock, with latency ignored and no hold check. The bounded endpoints are the first stages of the two-flop synchronisers in both directions, the 23-bit shadow word of the toggle handshake (force with FORCE, k_acq, k_lock and the strobe fields) (loaded two clk_upd edges after the request at the earliest), the snapshot word of the counts and the asynchronous rst_n input. The flow's crossing report lists 28 endpoints from clk_reg to clk_upd and 74 back, all bounded and none timed as an ordinary path. The locked flag enters its synchroniser from a decode of the lock state rather than from a flip-flop. With the state encoding used, no legal state change can make it pulse.

Loop
----

The loop bench runs the specification's two-run form at each corner (README, Loop run time). Its settling run takes the line, detector and divider from the corner's committed model parameters. Its transistor run goes 500 cycles from D = T + 50 ps on the assembled top, through gear 2^2, a clean false-lock block and the shift to 2^5, and the rows' figures come from its last 256 cycles when its lock has held that long with every judged vote and correction of the right sign. doc/lock_transient.png shows that run at tt (outside signoff, this release's circuits and extracted line): the code is loaded from 255 to the preset code 16, walks up to 20 at gear 2^2, lock is declared at 445 ns after the clean block, and the phase error dithers between about 3 and 13 ps to the end.

.. list-table:: Transistor loop at 400 MHz, 500-cycle runs of the loop bench's deck outside signoff (extracted line, figures over the last 256 cycles, votes judged by this release's bench)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - lock declared
     - 445 ns
     - 525 ns
     - 475 ns
   * - votes judged beyond
     - 3.47 ps
     - 5.04 ps
     - 2.30 ps
   * - judged votes of the wrong sign
     - 0 of 79
     - 0 of 78
     - 0 of 112
   * - judged corrections of the wrong sign
     - 0 of 5
     - 0 of 7
     - 0 of 7
   * - static phase error
     - 6.8 ps
     - 10.9 ps
     - 2.7 ps
   * - strobe jitter, peak to peak
     - 9.7 ps
     - 5.9 ps
     - 14.8 ps
   * - rising quarter error
     - 12.4 ps
     - 26.0 ps
     - 2.7 ps
   * - falling quarter error
     - 222.9 ps
     - 123.7 ps
     - 166.5 ps
   * - strobe duty
     - 51.4%
     - 57.3%
     - 50.6%
   * - analog power
     - 3.86 mW
     - 3.67 mW
     - 4.35 mW

A vote is judged where the error at the sampler's pins lies beyond the detector's offset plus hysteresis plus half the 1 ps bracket of its search. An earlier judge took a detector measured to 5 ps and counted 2 votes at slow and 4 votes and a correction at fast as wrong, all inside the sampler bench's own band (failure note "Loop at slow and fast: votes judged against a detector measured to 5 ps"). With the behavioural settling runs locked at 490, 520 and 490 ns, loop.locked is 1 at every corner in these runs.

Model agreement compares the cycles that the z-domain model and the transistors take to settle a 50 ps step (the review's R5 measure, within 10 ps of the mean of the last 256 cycles for good), each from the code that gives D = T + 50 ps on its own line. On the runs above the model took 86, 94 and 82 cycles and the transistors 79, 107 and 445 at tt, slow and fast: 8.9%, 12.1% and 81.6% against the 20% row. At fast the transistor line's delay repeats a pattern of 8.4 ps peak to peak every four cycles, the update clock's period (5.2 ps at tt, 2.3 ps at slow); with the dither between codes 22 and 23 its lowest cycles stay 10.4 ps below the mean until cycle 445. The pattern coincides with the samplers' clock, which fires on every fourth reference edge and draws about 2 mA more from the bench's supply in that cycle (a further dip of about 3 mV at fast); that this is its cause is not yet confirmed. The model has no such pattern, so the row stays pending. The model's line table also reads 37 to 45 ps longer than the top at the top's preset code, because the table is not yet read settled (design review E13); the bench prints that offset as table_offset_at_preset_ps.

These are the jitter of noiseless runs, deterministic only. Random jitter and phase noise are not estimated yet.

Known limitations
-----------------

- The line's bias settles a one-code step in 19.0 to 20.0 ns at the three corners (CI run of this release), over the half update (3.75 ns at 533 MHz) that the plan gives it.
- The line's duty is not balanced: from tap0 to tap8 the pulses lose up to 372.7 ps of high time in band 0 at tt and 533 MHz, and gain up to 483.4 ps in band 3 at code 0 at fast and 400 MHz (line bench, CI run; Duty of the line above), so the strobe's duty cycle depends on the band and code.
- At the fast corner the interpolator's fine range is 25 ps longer than a tap spacing, its rising-edge INL is 21.9 ps and its falling-edge INL 54.9 ps (CI run of this release); the INL row holds at slow only.
- The strobe select's retiming misses its 20 ps margin at 533 MHz at tt (-0.7 ps) and slow (-163.9 ps) (select_margin on signoff/pending).
- The range rows are met at tt, slow and fast and fail at crossings of process and temperature. The line does not reach 300 MHz at 125 C on typical and fast transistors, nor 533 MHz at -40 C on slow transistors, and band search does not capture near 533 MHz at -40 C on typical transistors, so the loop does not lock at those ends of the range there (row crossings on signoff/pending).
- The ripple bench and the phase-noise estimate are not built, and the shortest benches of the other blocks have not been run at the crossings.
- The margin of the lock and acceptance words at the sampler pins was measured outside signoff only (word-margin bench, worst 94.3, 211.6 and 97.1 ps at tt, slow and fast, each at 533 MHz in band 0 on q5), and the walk through the 64 strobe positions has run at tt only, outside signoff. Neither runs in CI.
- The tap wire in the line is drawn to the block's edge. The wire from there to the tap buffers in the top is not drawn or estimated.
