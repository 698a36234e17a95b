# betdll

betdll is an eight-phase delay-locked loop for 300 to 533 MHz. It gives the clock and the quarter-cycle strobe of a DDR-class DRAM PHY, in IHP SG13G2 on sg13_lv devices at 1.2 V (1.14 to 1.26 V, -40 to 125 C), though its range rows, met at the typical, slow and fast corners, fail at crossings of process and temperature (Results). Its loop is the K-counter of the classic all-digital PLL: a sense-amplifier sampler votes early or late on the last tap every fourth reference edge, and split up and down counters of modulus 2^k step an 8-bit bias DAC. A carry raises the code (more current, less delay), a borrow lowers it, and a carry and a borrow in the same update cancel. The modulus shifts from 2^2 while acquiring to 2^5 in lock.

Every analog block is a transistor schematic, and the delay line is also drawn: layout/dline.py draws it with gdstk around the kit's PCells, and every bench that holds the line simulates its extracted netlist. The controller is synthesisable SystemVerilog with its start-up sequencer, band search, false-lock check, monitor and register block, and runs in Icarus inside ngspice through d_cosim. A sampled z-domain model takes its parameters from the block benches of each corner.

## Block diagram

```
ref_in ─► refrx ─┬─► gate (en=1) ─► replica stage ─► tap0 ─► stage1 ─► tap1 ─► … ─► stage8 ─► tap8 ─► dummy stage
                 │                                   │                ▲ ibias, band[1:0]
   tap0 ─► tapbuf ─► div4 (falling edges) ─► en4, clk_upd             │
   tap0 ─► tapbuf ─► gate (en=en4) ─► clks                            │
   tap1…tap8 ─► tapbuf ─► gate (en=1) ─► sampler ×8 (clks) ─► q[8:1] ─► betdll_ctrl (clk_upd) ─► code[7:0], band ─► dac
   tap1…tap8 ─► tapbuf ─► interp (sel, fine) ─► outbuf ─► strobe                 pos[5:0] (Gray) ─┐
                  └──────► selret (tap clock) ─► sel, fine ◄──────────────────────────────────────┘
   tap1…tap8 ─► tapbuf ─► interp (0, 0) ─► outbuf ─► clkout
   betdll_ctrl ◄─► registers (clk_reg, 100 MHz)
```

| block | file | content |
|---|---|---|
| refrx | circuits/refrx.sp | two inverters, the first switching at vdd/2 |
| gate | circuits/gate.sp | NAND2 and inverter: always on ahead of the line and in each sampler data path, gated by en4 in the sampler clock's path |
| div4 | circuits/div4.sp | two-bit Johnson counter on tap0's falling edges, en4 and clk_upd |
| stage | circuits/stage.sp | one starved inverter and a plain output inverter, three band capacitors on the starved node in thermometer steps, every unselected capacitor shorted across |
| tapbuf | circuits/tapbuf.sp | two inverters; three on every tap, tap0 included: one towards the samplers (the sampler clock for tap0), one towards the strobe interpolator and one towards the clkout interpolator (the divider's clock for tap0) |
| dline | circuits/dline.sp, layout/dline.py | eight stages, two replica stages (the second held static by the top), two dummy stages, bias mirrors with decoupling, band-bit buffers; drawn, 288 by 53 um |
| dac | circuits/dac.sp | constant-gm reference with start-up, 15 thermometer and 4 binary cascoded cells steered between ibias and a dummy, each with its own latch on clk_upd |
| sampler | circuits/sampler.sp | StrongARM with two input pairs (tap against vref, clock against vref) and equal buffer chains on tap and clock, buffered latch nodes, NOR SR latch |
| interp | circuits/interp.sp | pair select and eight current units split 8 - f to f on one integrating node, squared by an inverter |
| selret | circuits/selret.sp | retiming of the Gray-coded strobe position onto a clock from the strobe's own tap buffers, so that sel and fine change only while the old and new taps are low |
| outbuf | circuits/outbuf.sp | four inverters into the 0.4 pF tree |
| top | circuits/betdll.sp | wiring, tap buffers, the sampler gates with their pin dummies, the vdd/2 sampler reference and 20 pF of MOS decoupling |
| controller | rtl/ | sequencer, band search, K-counter, gear and lock, false-lock check, monitor, register block (rtl/README.rst) |
| model | betdll/model.py | sampled z-domain model of the loop at the update rate |

## Results

Every row of the specification and of the project, with the figures of the clean-clone CI run of this release (`.ci/run`, which runs `signoff run signoff/betdll.toml`; line, taps, DAC, interpolator, model and loop benches on the extracted line, the other blocks as schematics, model rows from the z-domain model). A pending row stands in signoff/pending with its reason and attempts.

| row | limit | tt | slow | fast | status |
| --- | --- | --- | --- | --- | --- |
| line_covers_533 | ≥ 533 MHz | 668 | 596 | 708 | met at tt, slow and fast; fails at the crossings (d) |
| line_covers_300 | ≤ 300 MHz | 255 | 271 | 270 | met at tt, slow and fast; fails at the crossings (d) |
| band0_capture | ≥ 533 MHz | 556 | 601 | 550 | met at tt, slow and fast; band 0 does not capture near 533 MHz at -40 C on typical transistors (d) |
| band_overlap | ≥ 10 % | 83.21 % | 75.89 % | 85.00 % | met |
| line_fast_floor | ≥ 250 MHz |  |  | 260 | met |
| tap_spacing | ≤ 20 ps | 15.51 ps |  |  | met |
| interp_inl | ≤ 20 ps |  | 10.37 ps |  | met |
| lock_typical | ≥ 1 | 1 |  |  | met |
| lock_every_corner | ≥ 1 | 1 | 1 | 1 | met |
| static_phase_error | ≤ 25 ps | 1.36 ps | 3.10 ps | 3.58 ps | met |
| strobe_dj | ≤ 15 ps | 4.69 ps | 4.09 ps | 4.47 ps | met |
| analog_power | ≤ 6 mW | 3.95 mW |  |  | met |
| model_agreement | ≤ 20 % | 7.5 % | 17.6 % | 32.8 % | pending |
| ripple_jitter | ≤ 25 ps, stretch | not built |  |  | pending |
| strobe_wander | ≤ 8 ps | 2.52 ps | 1.95 ps | 2.53 ps | met |
| lock_time | ≤ 25 us | 2.20 us | 3.43 us | 3.85 us | met |
| lock_sweep | ≤ 0 | 0 | 0 | 0 | met |
| logic_bench | ≤ 0 | 0 |  |  | met |
| logic_bench_cases | ≥ 12 | 12 |  |  | met |
| reset_unknowns | ≤ 0 | 0 |  |  | met |
| reset_coverage | ≥ 16 | 538 |  |  | met |
| flow_routed | ≤ 0 | 0 |  |  | met |
| flow_setup_slow | ≥ 0 ns | 0.90 ns |  |  | met |
| flow_hold_slow | ≥ 0 ns | 0.33 ns |  |  | met |
| flow_setup_fast | ≥ 0 ns | 3.95 ns |  |  | met |
| flow_hold_fast | ≥ 0 ns | 0.11 ns |  |  | met |
| flow_derate | ≥ 5 % | 5 % |  |  | met |
| clkout_shift (project) | ≤ 5 ps | 0.52 ps | 3.02 ps | 0.95 ps | met |
| select_margin (project) | ≥ 20 ps | 0.5 ps | -164.3 ps | 160.8 ps | pending |
| select_glitches (project) | ≤ 0 | not run in CI (b) |  |  | pending |
| kdrop_relock (project) | ≤ 0 | 0 |  |  | met |
| kdrop_coverage (project) | ≥ 5 | 8 |  |  | met |
| line_settle (project) | ≤ 24 | 9 | 10 | 9 | met |
| band_spread (project) | ≤ 20 ps | 4.86 ps | 3.67 ps | 7.25 ps | met |
| dac_wrong_way (project) | ≤ 0 | 0 | 0 | 0 | met |
| dac_settle (project) | ≤ 3.75 ns | 18.71 ns | 20.03 ns | 19.20 ns | pending |
| params_drift_codes (project) | ≤ 0.25 | 0 | 0 | 0 | met |
| params_drift_ps (project) | ≤ 1 ps | 0.00 ps | 0.00 ps | 0.00 ps | met |
| line_params_drift_codes (project) | ≤ 0.25 | 0 | 0 | 0 | met |
| line_params_drift_ps (project) | ≤ 1 ps | 0 ps | 0 ps | 0 ps | met |
| sampler_params_drift_ps (project) | ≤ 1 ps | 0 ps | 0 ps | 0 ps | met |
| sampler_offset (project) | ≤ 5 ps | 1.09 ps | 1.18 ps | 0.70 ps | met |
| sampler_hysteresis (project) | ≤ 5 ps | 0.01 ps | 0.08 ps | 0.01 ps | met |
| sampler_sign (project) | ≥ 1 | 1 | 1 | 1 | met |
| detector_zero (project) | -20 to 20 ps | 31.2 ps | 47.0 ps | 19.9 ps | pending |

(b) The walk through the 64 strobe positions is left out of CI for time (signoff/pending).

(d) The line fails at crossings of process and temperature that the three corners do not take in, since they pair slow transistors with 125 C and fast ones with -40 C. It does not reach 300 MHz at 125 C on typical and fast transistors, nor 533 MHz at -40 C on slow transistors, and band search does not capture near 533 MHz at -40 C on typical transistors, so the loop does not lock at those ends of the range there (row crossings in signoff/pending).

The samplers are clocked from tap0's own path, so the two replica stages no longer enter the detector's zero, and the systematic part of the zero is near 0.6 ps. The sampler's own offset spread (standard deviation 9.8, 15.3 and 6.0 ps at tt, slow and fast) still sets it, and detector_zero is pending with three attempts. The model agrees with the transistors within 7.5 and 17.6% at tt and slow but not at fast (32.8%), where the transistors settled in 64 cycles and the model in 85 (row model_agreement pending). The line's bias still settles a one-code step in 19 to 20 ns, and the strobe select's retiming still misses its window at 533 MHz on the slow corner.

The clean-clone CI run of this release took 98 minutes (5866 s) of wall time on 8 cores, inside the project's 100 and over its aim of 75 (row ci_time pending). The loop bench at slow, with its 576-cycle transistor run, was the longest run. Each bench runs one ngspice process at a time. The CPU seconds that each bench printed as cpu_s in that run, with up to eight runs at once:

| bench | tt | slow | fast |
|---|---|---|---|
| loop (two-run form, 500 transistor cycles, 576 at slow) | 4283 | 4695 | 4613 |
| interpolator (without the walk) | 2901 | 2331 | 3715 (a) |
| line | 1564 | 1215 | 2174 |
| DAC | 838 | 809 | 846 |
| sampler | 590 | 601 | 577 |
| model | 437 | 372 | 467 |
| taps, each of ten samples | 126 to 208 | | |
| detector, each of ten samples | 121 to 230 | 98 to 204 | 100 to 276 |
| flow (no corners) | 447 | | |
| logic (no corners) | 12 | | |

(a) The first margin run at 300 MHz stopped with 'Timestep too small' on KLU and again on the default solver, and ran to its end with Gear's integration on the default solver (betdll/interpbench.py, run_deck).

## Loop run time

The closed transistor loop, with the strobe retiming in the top, costs 7.8, 7.3 and 8.5 s of CPU per reference cycle at T/200 steps on KLU at tt, slow and fast (the transistor runs of this release's clean-clone CI run, with up to eight runs at once), about 10% less than on the default solver. The loop decks and their preset decks run on KLU, and a deck whose transient KLU stops with 'Timestep too small' runs once more on the default solver; at slow KLU also finds the operating point of the top where the default solver's gmin and source stepping fail. Every loop deck sets xtrtol = 7, and d_cosim's output delay is two maximum time steps (25 ps at 400 MHz), so no output change makes ngspice retake a step behind Icarus's time. The loop bench runs the specification's two-run form at every corner:

1. The settling run. The line, divider and sampler are behavioural (benches/behavioural/line_model.sv), fitted to the corner's committed model parameters (tests/cases/model-params, written by `make params` from the line bench's band runs, the sampler bench's detector search and the model bench's divider run, and held to the line and sampler benches' own measurements by their drift rows in the same CI run) and to the DAC's one-code settling, which the bench measures itself. The real controller RTL closes the loop in d_cosim from the code that gives D = T + 50 ps, through gear 2^2 to 2^5, and must hold 2^5 for 600 cycles with no loss of lock.
2. The transistor run. The whole transistor loop starts from preset node voltages at the code that gives D = T + 50 ps on the assembled top (measured there over 32 cycles and corrected once by the table's slope), with the controller in d_cosim, and runs 500 reference cycles (576 at slow, where the walk from the preset is longest): the walk at gear 2^2, a clean false-lock block, the shift to 2^5 and the rest in lock. loop.locked needs the settling run locked and the transistor run's lock held for at least 256 cycles to the end, with the clk_upd edges 4T apart, every en4 pulse holding exactly one rising edge of tap0's sampler buffer, and every vote and correction judged of the right sign. A vote is judged on tapg8 - clks at the sampler's own pins for the edge it sampled, where that error lies beyond the detector's offset plus hysteresis plus half the 1 ps bracket to which the sampler bench finds each decision point. The update log keeps the whole word q8 to q1. The rows' figures (static phase error, strobe jitter, power) are printed under their names from the last 256 cycles of a run in lock, and otherwise as run_NAME_last256. For model agreement the z-domain model settles a step from the code that gives D = T + 50 ps on its own line table, as the transistors do on the top, and both counts use the review's measure (R5).

The transistor runs of the clean-clone CI run of this release (extracted line, 500 cycles, 576 at slow), with their votes and corrections judged against the sampler's offset, hysteresis and half its 1 ps search bracket:

| corner | lock declared | judged beyond | judged votes wrong | corrections wrong | static error | strobe jitter | power | CPU a cycle |
|---|---|---|---|---|---|---|---|---|
| tt | 446 ns | 1.60 ps | 0 of 116 | 0 of 8 | 1.36 ps | 4.69 ps | 3.95 mW | 7.76 s |
| slow | 646 ns | 1.76 ps | 0 of 98 | 0 of 11 | 3.10 ps | 4.09 ps | 3.75 mW | 7.27 s |
| fast | 406 ns | 1.20 ps | 0 of 116 | 0 of 6 | 3.58 ps | 4.47 ps | 4.43 mW | 8.47 s |

The behavioural settling runs locked at 490, 610 and 490 ns at tt, slow and fast and held. Every judged vote and correction had the right sign, and the transistor runs settled in 80, 153 and 64 cycles against the model's 86, 126 and 85.

`make loop-full` runs the whole transistor loop (gear 2^5 held for 600 cycles, at most 900 cycles) at one corner. It was not run on this release's circuits (about two hours of one core a corner); the transistor runs above stand for it.

## Use

| command | what it does |
|---|---|
| `make layout` | build/gds/dline.gds and build/gds/stage.gds from layout/dline.py |
| `make widespace` | the kit's wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) on the drawn line's merged metal, slots inside one polygon included, which the kit's deck that signoff runs leaves unmarked (`python3 -m betdll.widespace GDS CELL`; exit 1 on a marker) |
| `make extract` | the extracted line and stage in build/extracted, for runs outside signoff |
| `make line`, `taps`, `dac`, `sampler`, `interp`, `model` | one bench through `signoff sim` at `CORNER` (default tt) |
| `make logic`, `make reset` | the cocotb logic bench and the Icarus reset test |
| `flow/run.sh` | the kit's stock OpenROAD flow on the controller, in build/flow/work; the flow bench (`python3 -m betdll.flowbench`) runs it and reads its reports |
| `make params` | tests/cases/model-params/CORNER.json from the line bench's band runs (and its floor run, band 3 at 250 MHz, at fast), the sampler bench's detector search and the model bench's divider run at each corner, read by the model, loop, logic, detector and interpolator benches (about 30 CPU minutes a corner, the three corners side by side); rerun it after any change to the netlists or measuring code that it hashes (a unit test fails until then) |
| `make loop` | the two-run loop bench at `CORNER`, writing doc/lock_transient.png |
| `make loop-full` | the whole transistor loop at `CORNER` |
| `make wordmargin` | the word-margin bench at `CORNER`: each lock and acceptance bit's margin at the top's sampler pins at every lock point of 300, 400 and 533 MHz (about 55 CPU minutes at tt, not part of CI) |
| `make tuning` | doc/tuning_curves.png from the line bench on the extracted line at the three corners |
| `make doc/layout.png` | the picture of the drawn line |
| `make tables` | gm/ID and FO4 tables at the three corners, from which the blocks are sized |
| `make test` | the project's pytest suite (measurement code, model, RTL testbenches, synthesis) |
| `make check` | the tests, the layout and its wide-line space check, then `signoff run signoff/dline.toml` and `signoff run signoff/betdll.toml` |

The test command is `make check`; .ci/run installs the Python packages of requirements.txt and runs it.

## Tools

betdll needs ngspice 45 with the OSDI PSP103 models of the kit, Icarus Verilog 13 with its ngspice d_cosim library, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) for the controller's flow, Python 3.11 with numpy, scipy, matplotlib, pytest, cocotb, gdstk and the klayout module, and the IHP SG13G2 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine, which judges the project against the locked limits in signoff/betdll.limits.toml and the drawn line against signoff/dline.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

## Documents

- doc/datasheet.rst: pins, operation, registers and figures.
- doc/design_review.rst: the review findings and what covers each.
- doc/failures/: each design failure met on the way, with its cause and fix.
- rtl/README.rst: the controller, its ports and registers.
