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
