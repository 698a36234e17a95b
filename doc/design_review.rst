Design review findings
======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan, each working concrete cases through it. The table keeps each finding that held, with its fix and the test or run that covers it. A covering test that belongs to a part not built yet is named as such, and that part stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The extraction allowance was applied to the fastest delay only, so an extracted D(0, 0) at the slow corner lies beyond 1.5 T at 533 MHz, band 0 reads early, and band search fails or locks at 3T. At the fast corner an extracted D(3, 0) over 4 ns lets 250 MHz lock.
     - blocking
     - Range targets hold on the extracted line at both ends of every band. Schematic targets are the extracted ones divided by the measured slowdown (20% assumed until the first extraction).
     - Rows band0_capture, line_covers_533, line_covers_300 and line_fast_floor (line bench, not built yet), lock_sweep (model, not built yet), logic bench cases at 533 MHz slow and 250 MHz fast (not built yet).
   * - R2
     - Accepting on tap8 low and tap4 high also holds for 3T < D < 3.5T, so band search can accept a band that locks at 3T.
     - blocking
     - Band search accepts on (q1, q2, q4, q8) = (0, 0, 1, 0), true only for T < D < 1.5T when D < 8T.
     - Unit test of the acceptance rule over D/T from 0 to 8, with the band search (not built yet).
   * - R3
     - Lost at 420 MHz in band 2 and back at 300 MHz, every vote is early, the code rails at 0 at k = 2, no carry comes and lock is never declared.
     - major
     - The rail rule (64 updates at a rail with votes pushing outward) acts in every closed-loop state and restarts band search. A returning reference restarts from reset.
     - Logic bench review case, lost at 420 MHz and back at 300 MHz (sequencer and logic bench not built yet).
   * - R4
     - At D = 2T taps 2 and 6 sit on reference edges, so a few ps of offset decide them and the harmonic check can pass with the strobe at T/2.
     - major
     - In lock the check requires (q2, q6) = (0, 1) and (q3, q5) = (0, 1), true together only for 0.8T < D < 1.33T.
     - Logic bench review cases at 2T and 3T and a unit test of the check over D/T (false-lock check not built yet).
   * - R5
     - With 13 ps of systematic offset, e never stays within 10 ps of zero, so the settling time of the transistor loop is undefined and the model agreement cannot be computed.
     - blocking
     - e = tap8 - tap0 - T in both model and transistors, offsets act only in the model's vote, and settling counts the cycles until abs(e - mean) stays within 10 ps for good, the mean being the run's own over its last 256 cycles.
     - Unit tests of the settling measure on known trajectories (tests of the measurement code). Row model_agreement waits for the model.
   * - R6
     - FORCE written while locked reaches the code register bits on different clk_upd edges, so about 2% of writes load a mixed word for one update and move the strobe by about 111 ps. gear_hold split across the counters breaks the cancellation.
     - major
     - enable, force and gear_hold pass two-flop synchronisers. FORCE, k_acq and k_lock cross by toggle handshake into shadow registers loaded on one clk_upd edge.
     - Logic bench review case with FORCE and gear_hold written at random phase, and the flow's crossing check (register block not built yet).
   * - R7
     - The strobe carries about 0.65 ns of fixed delay that the loop never sees, spread about 0.35 ns over corners, so it sits a quarter cycle after no clock that the PHY has.
     - major
     - The PHY clock leaves through a second interpolator fixed at phase 0 and an identical output buffer and tree, so the strobe trails it by (sel + fine/8) T/8.
     - Loop bench figure quarter_error_ps (strobe minus clkout minus T/4), built in the first loop.
   * - R8
     - Stage 1 driven by a gate's fast edge is about 16 ps short of the other spacings, and starving devices at twice minimum length give a stage sigma of about 5.6 ps, so most 10-sample runs exceed 20 ps.
     - blocking
     - A replica starved stage behind each gate, identical buffers on every tap and on the sampler clock, starving devices 0.5 to 1 um long sized for sigma(dI/I) of 1% or less.
     - Row tap_spacing (taps bench, not built yet). The replica stages and tap buffers are in the first schematic.
   * - R9
     - The code step at the slow end of a band is about 9 ps at 300 MHz, not 8, so the dither terms of the static error and jitter budgets were low.
     - minor
     - The step is budgeted from the stage's fixed share, and the static and jitter splits were recomputed (17.8 ps and 13.3 ps).
     - Line bench code-step figure (not built yet), rows static_phase_error and strobe_dj (loop bench).
   * - C1
     - Band search accepts a band whose code 0 barely reaches T (D(b, 0) = 2.51 ns at 400 MHz). A drift that makes the line 1% faster leaves the code at 0 with early votes, the rail rule restarts band search, and the live clock sweeps through other bands.
     - major
     - Band search tests each band at code 16 (about 4% margin) and closes the loop from that code. If no band passes, band 3 is tested at code 0 before band_err is raised.
     - Logic bench case with a drift after lock (band search not built yet).
   * - C2
     - After loss of lock at k = 5 with the down counter at 17, the drop to k = 2 borrows at once, the up counter carries within 4 updates, and lock is declared again with over 70 ps of error.
     - major
     - On each drop to k_acq the stored overflows act once in that update and cancel, then both counters and the lock detector's history are cleared. Events count towards lock only after that update.
     - RTL testbench case of the k drop with the down counter at 17 (controller tests).
   * - C3
     - strobe_sel and strobe_fine reach the running interpolator straight from the register clock, so a write between the rising edges of tap2 and tap3 can give the strobe two rising edges in one cycle, and skew between bits can select an unrelated tap.
     - major
     - Both fields pass the shadow handshake, move at most one tap per update, and load into the interpolator only while the old and new taps are both low.
     - Logic bench case that writes the fields while running (register block and select timing not built yet).

Review of the first loop
------------------------

The first closed loop was read at review as a designer would read it: netlists, benches, measurement code, sign-off configuration, pending list and the waveforms of a clean-clone run. Block benches were rerun at single corners and the cost of the loop run was measured.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The transistor run of the two-run form started at the behavioural lock code, within 6.7 ps of T at tt, and judged votes only beyond 25 ps, so no vote or correction was judged and a sampler of inverted sign still passed.
     - blocking
     - The transistor run starts from preset voltages at the code that gives D = T + 50 ps on the transistor line and settles through the gear shift. A vote or correction is judged where the error exceeds the sampler bench's offset plus hysteresis at the corner, and the run fails with no judged vote or correction.
     - Loop bench at every corner. Unit tests in which the votes of a run are inverted and in which nothing is judged, both of which the check fails.
   * - L2
     - The count check compared the controller's counters with the votes that the controller logged, the RTL against itself. The divider was never checked, so a divide-by-8 passed.
     - major
     - The transistor run's clk_upd edges must come 4T apart, and every en4 pulse must hold exactly one reference edge, both read from the transistor waveform.
     - Loop bench at every corner. Unit tests with a divide-by-8 and with en4 pulses that hold two edges or none.
   * - L3
     - The behavioural run declared lock when the gear reached 2^5, with no hold time and no loss-of-lock check, so a log reaching 2^5 in its last updates printed locked = 1.
     - major
     - One lock rule for both runs: 2^5 reached, then held with no loss of lock for 600 cycles (settling run) or 256 cycles (transistor run) to the end of the record.
     - Unit tests of the rule on logs that lock late, drop the gear or raise loss of lock.
   * - L4
     - static_phase_error_ps and strobe_dj_ps were printed under the rows' names from the last 32 cycles of a 96-cycle transistor run, started at a code found with a sampler of zero offset and constants never taken from a bench. The whole loop at tt settled at 38.3 ps while the two-run bench printed 6.7 ps.
     - blocking
     - The rows' figures come only from the last 256 cycles of a transistor run in lock. The settling run's behavioural line takes its delay table, clock skew, decision points, sign and DAC settling from the benches that the same script runs at the corner. Figures of the settling run print under names of their own.
     - Loop bench at every corner, signoff rows static_phase_error and strobe_dj.
   * - L5
     - The datasheet gave every figure as schematic while its lock times came from the behavioural run, and the README's table showed 6.7 ps beside the limit while the whole run's 38.3 ps stood below it.
     - major
     - Every figure names its run and says model, behavioural, schematic or extracted, and a claim says exactly what the code checks.
     - Reading the README and datasheet against the benches.
   * - L6
     - The line's whole range was a delay ratio of about 2.3 at each corner where the rows need about 3.6. Most of the stage delay was unstarved, the starving devices' drain capacitance fed the virtual rails, the DAC span was 1.9, two additive band bits gave uneven steps, and the supply-tracking DAC reference widened the corner spread from 1.67 to 2.0.
     - blocking
     - A stage whose delay the starving current sets, with switch devices wide enough that the starving devices, not they, set the current at slow; a DAC span of 3 (128 fixed fingers of 383); less rail capacitance at the same matching area; thermometer band steps of about 1.2 decoded from the two band bits; and a constant-gm bias reference that does not track the supply. The line bench meets every range row at tt, slow and fast on the schematic.
     - Line bench at every corner (range, capture, overlap and code-step rows), doc/tuning_curves.png, ripple bench.
   * - L7
     - The sampler decided 35 to 57 ps late on real edges, and its decision depended on the previous one by 7 to 19 ps, because the latch's aperture was compensated on the data side alone and the SR latch loaded the latch nodes by its own state.
     - blocking
     - A symmetric sense-amplifier flop, its aperture matched on the clock and data paths, the latch nodes isolated by equal-load buffers, and equal clock and data slews.
     - Sampler bench at every corner on tap-buffer edges with both previous decisions (project rows offset_ps and hysteresis_ps), whole-loop static error.
   * - L8
     - A one-code DAC step moved the line 2 to 4 times the step for about 25 ns, sometimes the wrong way first, because the major carry was make-before-break onto a high-impedance node and the line's bias lines had no decoupling. The band switches left unselected plates swinging.
     - major
     - Break-before-make at the major carry, a decoupled low-impedance line bias, band switches that hold every plate at a defined voltage, and band search waiting for the measured settling.
     - DAC bench on the line at every corner (project rows on wrong-way steps and settling), line bench settle_updates, strobe jitter in the loop bench.
   * - L9
     - The whole transistor loop costs 3.3 to 3.5 s of CPU a cycle, about 50 minutes a corner, over the 30 minutes that CI allows a corner.
     - major
     - The two-run form of L1 and L4 in CI, with preset voltages and a transistor run capped at 192 cycles, because the grown top costs 4 to 8 s of CPU a cycle here and the whole sign-off run must fit CI's time. The rows that need 256 cycles in lock stand pending. The whole loop stays a make target, to be run at every corner once per release and recorded.
     - Loop bench CPU seconds printed. ``make loop-full`` at tt was started on this release's circuits; its result, and which corners were not run, are in the README (pending whole_loop).
   * - L10
     - The line bench stood 6 fF in for the interpolators and was 26 to 33% faster than the assembled top. The interpolators loaded the two taps that they selected, so the delay moved 10 ps between selects and the first spacing was 32 ps short.
     - blocking
     - Every tap, tap0 included, is buffered before the interpolators, so no stage's load depends on the strobe select, and every bench loads the taps with their real next stages.
     - Line and taps benches on the assembled line with the real tap loads.

Review of the plan for the controller, model and corners
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Band search waited 4 updates after the jump from code 255 while the line needs about 150 ns to settle, so at the slow corner band 0 still read the code-255 delay and search ended in band_err.
     - blocking
     - The line bench measures the settling after the jump and after a band switch in updates at 533 MHz. Band search waits 24 updates, and a project row holds the measured settling at 24 or fewer. The model applies the same settling.
     - Line bench settle_updates (project row), model bench lock_sweep, logic bench lock at 533 MHz on the slow model.
   * - P2
     - A band switch wired to the other band bit changes bands 1 and 2 only, so no range row can catch it.
     - blocking
     - The fault is aimed at the spacing of taps in the band where 400 MHz falls at tt.
     - Fault band_bit, caught by the project row band_spread (line bench, stage-to-stage spread in bands 1 and 2). The patch swaps the bits in the schematic and in the drawn line alike, so LVS still matches and the extracted line carries the fault; by hand at tt its spread check read 56 ps against 20 ps.
   * - P3
     - A divide-by-8 doubles the update period, but lock from reset at 300 MHz takes 3 to 11 us, so lock_time stays under 25 us and the fault is not caught.
     - blocking
     - The circuit fault that moves a model row is the sampler's inputs swapped, which gives sign -1 and runs the model to a rail. The divide-by-8 stays a unit test of the loop bench's 4T check.
     - Fault swapped_inputs_sign on the project row sampler_sign, and a model test in which a detector of sign -1 runs to a rail and fails lock. The same patch against lock_sweep stands pending while lock_sweep fails on the clean design. The divide-by-8 is a unit test of update_check.
   * - P4
     - The drawn line's configuration needed a limits file of its own.
     - blocking
     - A locked limits file for the drawn line (kind analog, three corners, tap_spacing on the block alone).
     - signoff/dline.toml, which includes that file unchanged: DRC, LVS and extraction of the drawn line, its taps bench on the extracted line alone, and the band_cap fault (a floating capacitor plate, caught by LVS).
   * - P5
     - D(3, 0) at the fast corner must land in 3.45 to 3.9 ns extracted, about 6% of room, so an error of a few percent in the assumed extraction slowdown reopens the line, loop and model rows.
     - major
     - Band 3's step is set on its own by a separate capacitor step, and the layout first draws and extracts one stage to measure each band's slowdown before the whole line is drawn.
     - The first drawn stage slowed band 0 by about 1.5 and band 3 by 1.2 against the bare schematic, which moved band 0's capture under 533 MHz at tt. The DAC's fixed part was raised to 141 fingers rather than the band steps changed, and the line bench on the extracted line meets every range row at the three corners, with D(3, 0) at fast 3.66 ns (datasheet, Line).

Review of the drawn line and the corners
----------------------------------------

The release with the drawn line was read at review as a designer would read it: every netlist, the controller RTL, the model, the benches with the waveforms of a clean-clone run, the sign-off configurations and the pending list. The extracted line's characterisation, the model on cases it was not fitted to and the RTL on replayed update words were rerun, a short transistor trial tried the line's bias network, and the loop's transient settings were compared on 40 cycles of the tt loop deck.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - No transistor run had held lock at any corner. At tt the loop reached k = 5 at code 14 in band 0, and the false-lock check then read a harmonic at D = T, because about 40 ps of high time is lost a stage at the low end of band 0 and tap5's pulse no longer covers the sampling edge.
     - blocking
     - Hold the line's duty so that the lock word keeps its margin at the worst band, code and corner, and run the transistor loop from D = T + 50 ps through k = 2, the shift and 256 cycles in lock at every corner, logging every q bit.
     - The transistor run of the loop bench now goes from D = T + 50 ps through gear 2^2, a clean false-lock block, the shift and 500 cycles in all at every corner, with the whole word in its update log. Outside signoff on this release it held lock at tt, slow and fast (README, Loop run time). The word log showed the cause of the harmonic restart at tt: q5 read 0 with tapb5 falling 104.5 ps after clks at the pins, because the sampler holds a falling tap as high only when it falls about 100 ps after the clock (failure note "Loop at tt: q5 read low on a tap that fell 104 ps after the clock"). q5 and q6 now sample the inverted tap. The line duty itself is still unbalanced (row line_duty).
   * - E2
     - A clean-clone CI took 108 of its 120 minutes, because benches started several ngspice processes inside a run that signoff gives one core, the loop benches spent about an hour in block measurements, the logic bench measured all three corners, and the swapped-inputs fault reran the model bench at every corner.
     - blocking
     - One ngspice process at a time in each bench run, short block measurements, a committed parameter file for the logic bench with project rows that hold the model bench's own measurement to it, and each bench's CPU seconds printed.
     - Every bench runs one ngspice at a time. The logic, loop and interpolator benches read the committed files of tests/cases/model-params (unit test on their hash), which the model bench's drift rows params_drift_codes and params_drift_ps hold to its own measurement in the same run, so the loop bench measures only the DAC's settling itself besides its transistor run of 500 cycles. The faults of CI run short checks of their own at tt (the swapped-inputs fault measures the patched detector and runs the model's lock sweep on the committed line, divider and settling; the band-bit fault runs one line transient in band 1); the model bench's rerun at every corner and the line's spread over every band run only with --release. The README gives the CPU of each bench and the wall time of the clean-clone run. The loop deck's cost with eight runs at once was not measured on its own.
   * - E3
     - The transistor loop cost 7.7 s of CPU a cycle at T/200 on a loaded machine, while ngspice's truncation factor was lowered to 1 for the XSPICE devices.
     - major
     - xtrtol = 7 at T/200 in every loop run, and no coarser step for any figure.
     - The loop deck sets ``.option xtrtol=7`` at T/200 (unit test on the deck), and the loop and preset decks run on KLU with a retry on the default solver (unit tests of the retry).
   * - E4
     - The tt loop run printed three Icarus time-reversal messages, each on an update whose code changed, because d_cosim's output delay of 1 ps was shorter than the retaken time step.
     - major
     - d_cosim's output delay larger than the largest time step (two maximum steps).
     - The loop and settling decks set the delay to two maximum steps, and both decks are checked when written; a unit test fails a deck whose delay lies within its step.
   * - E5
     - At slow 5 of 47 judged votes and 1 of 7 corrections had the wrong sign, and 1 of 7 corrections at fast, because each vote was judged on tap8 - tap0 - T while the sampler compares the buffered tap8 with the buffered clk_rep.
     - major
     - Judge each vote on the crossing times at the sampler's own inputs, and find the cause of any vote still wrong.
     - The loop bench saves tapb8 and clks and judges each vote and correction on tapb8 - clks for the edge that the vote sampled (unit tests on a known answer, both signs, swapped inputs and a missing edge). The votes still wrong at slow and fast in the 500-cycle runs (2 of 81 at slow, 4 of 124 and a correction at fast) were explained: the judge took the detector from parameter files that the model bench had measured to a 5 ps bracket, and every wrong vote lay inside the sampler bench's own 1 ps band (zero at +4.05 ps at slow, +1.80 ps at fast). The model bench now measures the detector to 1 ps, the files record the bracket, and a vote is judged beyond the offset plus hysteresis plus half the bracket (unit tests); judged so, the same runs have no wrong vote or correction at any corner (failure note "Loop at slow and fast: votes judged against a detector measured to 5 ps"). The sampler's decisions themselves were right.
   * - E6
     - Lock was declared on q8's carries and borrows alone, so a release at D = 2T reported lock for 16 updates before the false-lock check acted, and a loop held at a false point restarted band search without end.
     - blocking
     - Declare lock only after a clean false-lock block, and go to band_err after three harmonic or rail restarts without a held lock.
     - After the carry and borrow condition the controller stays at k_acq and takes one block of 16 samples of the false-lock word. A block with no miss declares lock and moves to k_lock, 8 or more misses raise harmonic and restart band search, and 1 to 7 misses declare nothing. The third harmonic or rail restart since the last declared lock (or reset, or a restart) goes to band_err. The model's controller follows the same rules. The controller testbench checks each rule, and the logic bench's review cases review_release_2t_no_lock (a preset and a FORCE release at 2T at 533 MHz, tt, which on the earlier RTL reported 16 locked updates at up to 1898 ps of error) and review_false_point_band_err (a line held just below the balance point past 1.5 T, which on the earlier RTL restarted 32 times with 512 locked updates and never raised band_err) pass. The harmonic cases at 2T and 3T now read the error on the last update before band search, since a harmonic release no longer reports lock.
   * - E7
     - FORCE and CTRL.force written on consecutive register clocks crossed together and the first forced update loaded the stale shadow; LIMITS.lor accepted 1 to 3; the strobe stepped sel before fine, so (2, 7) to (3, 0) passed (3, 7).
     - major
     - force inside the shadow word, lor below 8 clamped, and the strobe position 8·sel + fine moved by one step an update.
     - The strobe position now moves one step of T/64 an update in Gray code (controller testbench: one Gray bit and one step an update, and (2, 7) to (3, 0) in one step that never passes (3, 7)). force now travels in the shadow word with FORCE: the logic bench's review case review_force_fresh_shadow writes FORCE twice and CTRL.force on consecutive register clocks, and on the last release's RTL it missed (trials 0 and 2 loaded the first FORCE's code for four updates). A lor limit of 1 to 7 is clamped to 8: tb_regs checks the clamp, and the review case review_lor_limit_1_at_300 writes a limit of 1 in lock at 300 MHz, which on the last release's RTL set lor and moved the sequencer out of its state within 2 us. Both cases pass on this release's RTL.
   * - E8
     - The line's bias settles a one-code step in about 18 ns against 3.75 ns, since the twelve starving pmos gates hang on the DAC's node.
     - blocking
     - A bias whose slowest node is light, the stages' p-side gates on their own diode fed from nbias, and the DAC's dummy branch held at ibias's voltage.
     - Tried, not kept: pbias on its own diode fed from nbias (xmn at eight times the sink current, 1 pF on pbias, 2 pF on nbias) and the dummy load held at ibias by an amplifier gave 4.68, 6.26 and 3.97 ns at tt, slow and fast (DAC bench, extracted line), down from 17 to 19 ns, but the 127 to 128 carry moved 37% of a step the wrong way at slow and D(3, 0) at fast grew to 4.02 ns, past the fast floor. The DAC bench now also steps 15 to 16. Row dac_settle stays pending.
   * - E9
     - clkout moved by up to 37 ps when the strobe select changed, because both interpolators shared one bank of tap buffers, and the interpolator bench measured a variant with separate buffers and an ideal bias sink.
     - major
     - The clkout interpolator on its own tap buffers in the top, and every bench on the product's circuits.
     - The top gives every tap and clk_rep three buffers (sampler, strobe, clkout), and the interpolator bench instantiates the top with its real DAC. Project row clkout_shift (5 ps, every corner).
   * - E10
     - sel and fine drove the interpolator's tree directly, so a change while tap(sel) was high and tap(sel + 1) low gave the strobe two edges in one cycle.
     - major
     - Retime the select word onto the taps where the old and new pairs are both low, with a transistor check.
     - circuits/selret.sp retimes the Gray-coded position from the controller onto a clock from the strobe's own tap buffers. Project rows select_margin (20 ps, every corner, at 300 and 533 MHz) and select_glitches (0 at tt, all 64 positions in lock). select_margin fails at 533 MHz (a move down across a tap does not settle within its quarter period) after three recorded attempts (the first retiming, the one-hot pick retiming of this release, and a study of interpolator trees that take their select in Gray code, failure notes titled "selret: ..."), best -163.9 ps at slow; select_glitches was 0 over the 260 strobe periods of the walk at tt outside signoff (interpolator bench with --walk) but is not run in CI for time; both stand pending.
   * - E11
     - Falling edges are not locked: the high time shrinks by 19 ps a stage in band 3 and about 40 ps a stage at the low end of band 0 at tt, and the strobe's falling edge sits about 109 ps from its quarter position.
     - major
     - The loop and interpolator benches print the strobe's duty and falling-edge quarter error, the model takes each tap's duty from the line bench, and the false-lock word keeps its margin at the worst duty.
     - The interpolator and loop benches print strobe_duty_pct and strobe_fall_quarter_error_ps, and the line bench prints line.duty_loss_ps, the worst high time lost from tap0 to tap8 at 400 and 533 MHz over the measured codes in each band's capture range (unit tests on synthetic pulses). Its causes were traced to the charge on the p switch node and an n starving current 1 to 12.5% above the p one; three attempts to balance the stage failed (failure note "Line duty: one threshold cannot balance every band and corner"), and the stage is unchanged. The model's duty is not covered.
   * - E12
     - Under 24 mV peak to peak of 50 MHz ripple the strobe moves 61 ps peak to peak against an ideal clock, mostly in the interpolator, the output buffer and the tap buffers.
     - major
     - Starve the interpolator's units from the line's bias, and measure the rest in the ripple bench.
     - Not covered yet (ripple bench, stretch row).
   * - E13
     - The model's line table was read three updates after each code change with 26 to 83 ps of drift left, and the logic bench ran with settle_updates = 0.
     - major
     - Read the table settled, fit the model's lag to the DAC bench's step response, and use each corner's settle_updates in the logic bench.
     - The logic bench now takes each corner's settle_updates from the committed parameter file. The settled table and the fitted lag are not covered yet: at the top's preset code the table still reads 37 to 45 ps longer than the top (the loop bench prints table_offset_at_preset_ps). model_agreement now starts the model from the code that gives D = T + 50 ps on its own table, as the transistors start on the top; it gave 8.9%, 12.1% and 81.6% at tt, slow and fast on the 500-cycle runs, the fast miss from a 4-cycle pattern of 8.4 ps in the transistor line's delay that the model lacks (row pending).
   * - E14
     - The static error under mismatch was never simulated, though the replica stages and the sampler are estimated at about 16 ps (3 sigma) on top of 2 to 4 ps of systematic offset.
     - minor
     - A detector bench with 10 mismatch samples printing the detector's zero, a project row of 20 ps.
     - Detector bench (betdll.detectorbench) and row detector_zero: 10 mismatch samples at tt and slow, mean plus and minus 3 sigma within 20 ps. In a clean-clone CI run of this release's circuits the tt samples ran from -12.0 to +37.5 ps (|mean| + 3 s of 57.4 ps), and two slow samples found no bracket in 10 tests; with 16 tests all ten slow samples bracketed, from -19.2 to +60.2 ps, 89.8 ps of mean plus 3 s (signoff sim outside CI). The row is pending, and the device areas that set it are not yet changed.
   * - E15
     - Size comments were wrong or missing, and several told the design's history.
     - minor
     - One short reason beside each device, and the history in doc/failures.
     - Every device and wire estimate of circuits/tapbuf.sp, betdll.sp, interp.sp, outbuf.sp, selret.sp, stage.sp, dline.sp and dac.sp carries a short reason (comments only; the parameter hash reads the netlists without their comments). The wrong comments that the review lists (the decoupling's settling, the tap buffer's size, xsn's length, xcn's capacitance) are corrected, and the history that stood in stage.sp and dline.sp is in doc/failures.
   * - E16
     - The datasheet's DAC table and the interpolator's fast column came from the last release's line, and the analog power had no current figure.
     - minor
     - Every figure rerun on this release and naming its run.
     - The interpolator table (tt on this release's circuits, slow on an earlier retiming) and the power at tt (3.69 mW over the last 64 cycles of the tt loop bench's transistor run) are from this release's runs outside signoff (datasheet). The fast interpolator column and the DAC table are not covered yet.

Review of the plan for the repair
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - A word margin taken from the line bench's high times and the sampler bench's offset passes at the point that failed in the loop (tt, 400 MHz, band 0, code 14), because about 90 ps is lost in the receiver, tap buffers and sampler pins.
     - blocking
     - Measure each word bit's margin at the sampler pins in the top driven through the receiver, and test the measure where it must give no margin.
     - The word-margin bench (betdll/wordmargin.py, unit tests on synthetic edges) measures q1, q2, q3, q5 and q6 at the sampler pins of the top driven through refrx. Outside signoff its worst margin over the lock points of 300, 400 and 533 MHz is 94.3, 211.6 and 97.1 ps at tt, slow and fast, each at 533 MHz in band 0 on q5. The case where it must give no margin is a miss: at 400 MHz, band 0, code 14 it gives +137.2 ps, since on this release's top that code is 73 ps above D = T, and a run that saved the sampler outputs read the expected word there. The bench is not in CI for time (word_margin on the pending list).
   * - Q2
     - The acceptance word's lower edge is tap4's falling edge, which at fast and 300 MHz leaves no margin once the receiver's duty error is counted.
     - blocking
     - Accept on (q1, q2, q5, q8) = (0, 0, 1, 0), whose lower edge lies on tap5.
     - Built in the controller (betdll_words) and the model. tb_words sweeps D/T from 0 to 8 and checks that a word whose tap4 pulse was missed is still accepted; the model's unit tests check the same word. No transistor band search has run with it.
   * - Q3
     - A transistor run through k = 2, the shift, a clean false-lock block and 256 cycles in lock needs about 450 cycles, 45 to 75 minutes a corner, so CI within 60 minutes is not reachable as planned.
     - major
     - Measure the final deck's cost with eight runs at once first, hold CI within 75 minutes, run the loop benches first and in parallel, and record the time.
     - Measured: the 500-cycle transistor run costs 6.8 to 8.3 CPU seconds a cycle with three or four runs at once, about an hour of one core a corner, so CI cannot hold 75 minutes with it (row ci_time). The README records the clean-clone time.
   * - Q4
     - A relative parameter drift of 3% is 75 ps of delay at 400 MHz and meaningless for offsets of a few ps, and a parameter file made before the line changes goes stale.
     - major
     - Absolute tolerances (a quarter of a code step, 1 ps) and a hash of the netlists and bench code in the file, checked by a unit test.
     - Project rows params_drift_codes (0.25) and params_drift_ps (1 ps) in the model bench, and tests/test_params.py on the hash.
   * - Q5
     - A select retiming checked at tt alone can pass while its capture fails at slow or at 533 MHz, and a split capture at the wrap from (s, 7) to (s + 1, 0) gives (s + 1, 7), which a count of double edges misses.
     - major
     - Print the retiming's setup and hold margin at every corner at 300 and 533 MHz, Gray-code the 64-step position, and count every strobe period that is off T by more than one fine step.
     - Row select_margin at every corner and both frequencies, the controller's Gray-coded strobe_pos, and row select_glitches, which counts every period off by more than T/64 beyond the commanded step.

Review of the loop in lock
--------------------------

The release in which the transistor loop first held lock at every corner was read as a designer would at a review, with a clean-clone CI run beside it, and a few cases were run on the model and on pieces of the loop deck.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The loop locks where the sampler decides, so the detector's zero adds straight to the static phase error. The detector bench gave \|mean\| + 3s of 57.4 ps at tt and 89.8 ps at slow against 20 ps, with the sampler's decision offset at a standard deviation of 14.0 and 22.6 ps, the two replica stages at 4.0 and 6.5 ps and the buffers at 3.7 and 4.6 ps.
     - blocking
     - The samplers are clocked from tap0's own path (tap0's buffer through the en4 gate), and every data tap passes the same gate held on, so the replica pair drops out of the zero. The sampler is sized for a decision offset of about 4 ps standard deviation at slow.
     - Row detector_zero at tt, slow and fast (10 samples each), pending. The clock from tap0's own path is built, and the detector bench prints each sample's sampler, gate and buffer parts. The sampler is not resized: two sizings with larger pin inverters lowered its spread but raised its nominal offset over the 5 ps row and its clock-edge current (failure notes on the sampler's pin inverters), since the gate cell's output inverter drives eight larger pins slowly. The figures of the clean-clone CI run are in the datasheet and the pending list.
   * - G2
     - A 4-cycle pattern in the line's delay from the samplers' quarter-rate load on the bench's 1 Ω supply sets strobe_dj at fast (14.84 ps against 15) and model agreement at fast (81.6%).
     - blocking
     - A second supply pin for the line, one stated supply model in every bench, and rows on the last tap's and the strobe's 4-cycle patterns.
     - Not built yet (model_agreement on the pending list).
   * - G3
     - A false-lock trial block with 1 to 7 misses only cleared the trial, and the next lock event started another, so a marginal lock word kept the loop unlocked for ever with no flag and no restart.
     - major
     - A trial block with any miss fails, and two failed trials in a row raise harmonic, so the restart path and its limit of three apply. The model's controller follows the RTL.
     - Logic bench review case review_marginal_q5_band_err (q5 read low once in every 16 updates at tt, 400 MHz: harmonic within two blocks in each loop, band_err after the third restart), which misses on the RTL before the fix (232 trial blocks in 40 us, no flag). tb_ctrl and tb_seq check one failed trial, two in a row, a clean trial clearing the count and the band_err path, and the model is compared with the RTL with injected misses.
   * - G4
     - The rows' window is the last 256 of 500 cycles, while at fast the transistors settled only at cycle 445, and the specification's transistor run is 600 cycles.
     - major
     - The bench prints the settling cycle and fails a window that starts before it, and `make loop-full` is recorded at every corner once a release.
     - Not built yet (whole_loop on the pending list).
   * - G5
     - strobe_dj is the TIE of rising edges only, and the strobe's duty follows the line's duty loss.
     - major
     - Both edges of the strobe and of clkout from rising taps, through a second interpolator and an edge combiner.
     - Not built yet (line_duty on the pending list).
   * - G6
     - select_margin's window has no quiet time for a move down across a tap at slow and 533 MHz.
     - major
     - A phase rotator whose selects move from clk_upd flops only, so that no tap clocks a select.
     - Not built yet (select_margin and select_glitches on the pending list).
   * - G7
     - The clean-clone CI run took 114 of its 120 minutes, and the model bench measured again what the sampler and line benches measure, about 30 CPU minutes a corner.
     - blocking
     - The model bench runs on the committed parameter file, and the line and sampler benches hold that file to their own measurement by drift rows in the same run. The other cuts (lock codes from short runs, a guarded fallback, shared code under the benches, the longest runs first) follow.
     - The model bench runs on the committed parameter file after a short measurement of its own (three line points, the divider, the sampler's sign), about 5 to 8 CPU minutes a corner against 32 to 39 before, and prints model.params_drift_codes and model.params_drift_ps from it. Rows line_params_drift_codes, line_params_drift_ps and sampler_params_drift_ps hold the file to the line and sampler benches. The swapped-inputs fault's short check still fails the lock sweep through the measured sign. The rest of the fix is not built yet (ci_time on the pending list).
   * - G8
     - The clkout taps carry three-high dummy stacks while the retiming now has two-high stacks.
     - minor
     - Dummies as the retiming's stacks are, or none once the retiming goes.
     - Not built yet.
   * - G9
     - The line's code step is 11.7 to 13.4 ps against the plan's 9 ps, and the loop dithers over two or three codes in lock.
     - major
     - DAC steps shaped for a nearly even delay step, with a project row of 9 ps on code_step_ps.
     - Not built yet.

Review of the plan for the fourth repair
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A 600-cycle transistor run at fast takes about 116 minutes of one core, past CI's limit.
     - blocking
     - CI keeps its 500-cycle run with a window after settling, and `make loop-full` is the specification's whole run, recorded at every corner.
     - Not built yet (whole_loop on the pending list).
   * - S2
     - Rotators in place of the interpolators would raise the top's CPU a cycle, and a CI walk one unit an update needs at least 144 updates a corner.
     - major
     - The top's CPU a cycle may not rise, and CI's walk crosses each tap up and back from a preset.
     - Not built yet.
   * - S3
     - With the en4 gate only on the clock, taps 1 to 7 would reach the samplers one gate earlier than the clock, and the clock gate drives eight pins while a twin would drive one.
     - major
     - The always-on gate sits in every data path, each loaded as the clock gate with the pin dummies behind it, and the word margins are recorded at tt, slow and fast.
     - Built: every data tap passes a gate held on, loaded like the clock gate by one sampler pin and seven lumped pin dummies, with 1.5 fF on each data pin for the Miller charge that the dummies lack (failure note on the clock gate and the data gates). The word-margin bench outside signoff, on the top before that capacitor, gave worst margins of 108.1, 219.1 and 101.9 ps at tt, slow and fast (the 300 MHz band 3 point at fast did not simulate). word_margin stays on the pending list, as the bench is not in CI.
   * - S4
     - A level-sensitive edge combiner overlaps where a tap stays high longer than T/2.
     - major
     - An edge-triggered combiner, and both duty rows at the 300 and 533 MHz lock points.
     - Not built yet.
   * - S5
     - With the line on its own supply, the samplers still share vdd with the strobe path.
     - major
     - loop.strobe_pattern_ps beside pattern_ps, each a project row of 2 ps.
     - Not built yet.

Findings on the released line
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Band 3's delay grows with the reference period, so at fast a 250 MHz reference read D(3, 0) = 4.04 ns and would lock.
     - major
     - A floor run at 250 MHz, and a 17 fF band 3 capacitor.
     - Row line_fast_floor (line.f_floor_mhz).
   * - F2
     - The corners pair slow transistors with 125 C and fast ones with -40 C, so no bench showed the line missing its range at 125 C on typical and fast transistors and at -40 C on slow and typical ones.
     - blocking
     - None yet.
     - Row crossings, pending.
