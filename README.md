# betdll

betdll is an eight-phase delay-locked loop for 300 to 533 MHz. It gives the clock and the quarter-cycle strobe of a DDR-class DRAM PHY, in IHP SG13G2 on sg13_lv devices at 1.2 V (1.14 to 1.26 V, -40 to 125 C). Its loop is the K-counter of the classic all-digital PLL: a sense-amplifier sampler votes early or late on the last tap every fourth reference edge, and split up and down counters of modulus 2^k step an 8-bit bias DAC. A carry raises the code (more current, less delay), a borrow lowers it, and a carry and a borrow in the same update cancel. The modulus shifts from 2^2 while acquiring to 2^5 in lock.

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

The figures of the specification's rows, at each corner, are those of `signoff run signoff/betdll.toml` and are recorded in doc/datasheet.rst with the run that made each. The benches that hold the delay line simulate its extracted netlist; the other blocks are schematics. `signoff run signoff/dline.toml` signs off the drawn line alone (DRC, LVS, extraction and its tap_spacing row). signoff/pending lists every row that is not met or not built, with its reason.

In short, in the clean-clone CI run of this release the extracted line reaches 300 and 533 MHz with overlapping bands at every corner (D(3, 0) from 3.70 to 4.10 ns, D(0, 255) at most 1.69 ns, least overlap 75.4%), its taps are spaced within 14.4 ps of T/8 under mismatch at tt (ten samples), the sampler's decision point lies within 4.1 ps of its clock at every corner, and the interpolator's INL at slow is 10.4 ps on the product's top, where clkout moves by at most 3.7 ps over the strobe selects. On the model, fitted at each corner to the block benches, the loop locks at 300 MHz within 2.2 to 4.2 us from reset, locks from reset at every point from 300 to 533 MHz, and its strobe wanders 2.4 to 4.0 ps peak to peak. The controller's twelve specification cases and ten review cases pass in the logic bench, and the controller's flow closes timing at both of its corners. The whole transistor loop, from D = T + 50 ps on the top, declares lock within 445 to 525 ns at every corner and holds it for the rest of its 500 cycles with every judged vote of the right sign, at a static error of 2.7 to 10.9 ps and a strobe jitter of 5.9 to 14.8 ps peak to peak; the z-domain model's settling agrees within 8.9 and 12.1% at tt and slow but not at fast (81.6%, row pending). The line's bias settles a one-code step in 19 to 20 ns, not within half an update. The strobe select's retiming does not settle a move down across a tap within a quarter period at 533 MHz at tt and slow, so select_margin stands pending after three attempts; the walk through all 64 strobe positions found no glitch at tt outside CI.

The clean-clone CI run of this release took 114 minutes (6838 s) of wall time on 8 cores, over the 75 that the plan aims at and inside CI's 120 (row ci_time pending): about 6 minutes for the packages, the tests and the line's own sign-off, 104 minutes (6240 s) for the benches and 4 minutes for the faults. The loop bench at fast, with its 500-cycle transistor run, was the longest run (97 minutes); the interpolator's rows lead the project's rows, so its tt run started 42 minutes into the bench phase, against 55 in the run before. CI's faults run short checks of their own at tt (the patched detector with the model's lock sweep on the committed line, and one line transient in band 1), and the full reruns run only with --release. The interpolator bench's walk through the 64 strobe positions (2592 CPU seconds at tt alone) and the word-margin bench (about 55 CPU minutes at tt) are left out of CI for time.

Each bench runs one ngspice process at a time. The CPU seconds that each bench printed as cpu_s in that run, with eight runs at once:

| bench | tt | slow | fast |
|---|---|---|---|
| interpolator (without the walk) | 3470 | 2363 | 2689 |
| loop (two-run form, 500 transistor cycles) | 5361 | 4930 | 5793 |
| model | 2247 | 1938 | 2337 |
| line | 1856 | 1597 | 1968 |
| DAC | 1174 | 1078 | 1094 |
| sampler | 664 | 746 | 677 |
| taps, each of ten samples | 168 to 249 | | |
| detector, each of ten samples | 123 to 247 | 83 to 275 | |
| flow (no corners) | 490 | | |
| logic (no corners) | 16 | | |

## Loop run time

The closed transistor loop, with the strobe retiming in the top, costs 6.8 to 8.3 s of CPU per reference cycle at T/200 steps on KLU (500-cycle runs at tt, slow and fast outside signoff, three or four simulations at once), about 10% less than on the default solver. The loop decks and their preset decks run on KLU, and a deck whose transient KLU stops with 'Timestep too small' runs once more on the default solver; at slow KLU also finds the operating point of the top where the default solver's gmin and source stepping fail. Every loop deck sets xtrtol = 7, and d_cosim's output delay is two maximum time steps (25 ps at 400 MHz), so no output change makes ngspice retake a step behind Icarus's time. The loop bench runs the specification's two-run form at every corner:

1. The settling run. The line, divider and sampler are behavioural (benches/behavioural/line_model.sv), fitted to the corner's committed model parameters (tests/cases/model-params, written by `make params` from the line bench's band runs, the sampler bench's detector search and the model bench's divider run, and held to the line and sampler benches' own measurements by their drift rows in the same CI run) and to the DAC's one-code settling, which the bench measures itself. The real controller RTL closes the loop in d_cosim from the code that gives D = T + 50 ps, through gear 2^2 to 2^5, and must hold 2^5 for 600 cycles with no loss of lock.
2. The transistor run. The whole transistor loop starts from preset node voltages at the code that gives D = T + 50 ps on the assembled top (measured there over 32 cycles and corrected once by the table's slope), with the controller in d_cosim, and runs 500 reference cycles: the walk at gear 2^2, a clean false-lock block, the shift to 2^5 and the rest in lock. loop.locked needs the settling run locked and the transistor run's lock held for at least 256 cycles to the end, with the clk_upd edges 4T apart, every en4 pulse holding exactly one rising edge of tap0's sampler buffer, and every vote and correction judged of the right sign. A vote is judged on tapg8 - clks at the sampler's own pins for the edge it sampled, where that error lies beyond the detector's offset plus hysteresis plus half the 1 ps bracket to which the sampler bench finds each decision point. The update log keeps the whole word q8 to q1. The rows' figures (static phase error, strobe jitter, power) are printed under their names from the last 256 cycles of a run in lock, and otherwise as run_NAME_last256. For model agreement the z-domain model settles a step from the code that gives D = T + 50 ps on its own line table, as the transistors do on the top, and both counts use the review's measure (R5).

Runs of the bench's deck outside signoff on this release's circuits (extracted line, 500 cycles, the same deck as the bench's transistor run), with their votes and corrections judged by this release's bench against the sampler's offset, hysteresis and half its 1 ps search bracket:

| corner | lock declared | judged beyond | judged votes wrong | corrections wrong | static error | strobe jitter | power | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 445 ns | 3.47 ps | 0 of 79 | 0 of 5 | 6.8 ps | 9.7 ps | 3.86 mW | 3755 s |
| slow | 525 ns | 5.04 ps | 0 of 78 | 0 of 7 | 10.9 ps | 5.9 ps | 3.67 mW | 3417 s |
| fast | 475 ns | 2.30 ps | 0 of 112 | 0 of 7 | 2.7 ps | 14.8 ps | 4.35 mW | 4135 s |

All three held gear 2^5 from the lock to the end of the run, and the behavioural settling runs locked at 490, 520 and 490 ns and held, so loop.locked is 1 at every corner. The earlier judge took the detector from parameter files that had measured it to a 5 ps bracket and counted a few votes within a few ps of the detector's zero as wrong at slow and fast (failure note "Loop at slow and fast: votes judged against a detector measured to 5 ps"). Before q5 and q6 sampled the inverted tap, the tt run restarted band search at 445 ns on a harmonic flag (failure note "Loop at tt: q5 read low on a tap that fell 104 ps after the clock").

`make loop-full` runs the whole transistor loop (gear 2^5 held for 600 cycles, at most 900 cycles) at one corner. It was not run on this release's circuits (about two hours of one core a corner); the 500-cycle runs above stand for it.

## Use

| command | what it does |
|---|---|
| `make layout` | build/gds/dline.gds and build/gds/stage.gds from layout/dline.py |
| `make extract` | the extracted line and stage in build/extracted, for runs outside signoff |
| `make line`, `taps`, `dac`, `sampler`, `interp`, `model` | one bench through `signoff sim` at `CORNER` (default tt) |
| `make logic`, `make reset` | the cocotb logic bench and the Icarus reset test |
| `flow/run.sh` | the kit's stock OpenROAD flow on the controller, in build/flow/work; the flow bench (`python3 -m betdll.flowbench`) runs it and reads its reports |
| `make params` | tests/cases/model-params/CORNER.json from the line bench's band runs, the sampler bench's detector search and the model bench's divider run at each corner, read by the model, loop, logic, detector and interpolator benches (about 30 CPU minutes a corner, the three corners side by side); rerun it after any change to the netlists or measuring code that it hashes (a unit test fails until then) |
| `make loop` | the two-run loop bench at `CORNER`, writing doc/lock_transient.png |
| `make loop-full` | the whole transistor loop at `CORNER` |
| `make wordmargin` | the word-margin bench at `CORNER`: each lock and acceptance bit's margin at the top's sampler pins at every lock point of 300, 400 and 533 MHz (about 55 CPU minutes at tt, not part of CI) |
| `make tuning` | doc/tuning_curves.png from the line bench on the extracted line at the three corners |
| `make doc/layout.png` | the picture of the drawn line |
| `make tables` | gm/ID and FO4 tables at the three corners, from which the blocks are sized |
| `make test` | the project's pytest suite (measurement code, model, RTL testbenches, synthesis) |
| `make check` | the tests, the layout, then `signoff run signoff/dline.toml` and `signoff run signoff/betdll.toml` |

The test command is `make check`; .ci/run installs the Python packages of requirements.txt and runs it.

## Tools

betdll needs ngspice 45 with the OSDI PSP103 models of the kit, Icarus Verilog 13 with its ngspice d_cosim library, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) for the controller's flow, Python 3.11 with numpy, scipy, matplotlib, pytest, cocotb, gdstk and the klayout module, and the IHP SG13G2 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine, which judges the project against the locked limits in signoff/betdll.limits.toml and the drawn line against signoff/dline.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

## Documents

- doc/datasheet.rst: pins, operation, registers and figures.
- doc/design_review.rst: the review findings and what covers each.
- doc/failures/: each design failure met on the way, with its cause and fix.
- rtl/README.rst: the controller, its ports and registers.
