# betdll

betdll is an eight-phase delay-locked loop for 300 to 533 MHz. It gives the clock and the quarter-cycle strobe of a DDR-class DRAM PHY, in IHP SG13G2 on sg13_lv devices at 1.2 V (1.14 to 1.26 V, -40 to 125 C). Its loop is the K-counter of the classic all-digital PLL: a sense-amplifier sampler votes early or late on the last tap every fourth reference edge, and split up and down counters of modulus 2^k step an 8-bit bias DAC. A carry raises the code (more current, less delay), a borrow lowers it, and a carry and a borrow in the same update cancel. The modulus shifts from 2^2 while acquiring to 2^5 in lock.

This release is the first closed loop. Every analog block is a transistor schematic, and the controller is synthesisable SystemVerilog that runs in Icarus inside ngspice through d_cosim. Nothing is drawn yet.

## Block diagram

```
ref_in ─► refrx ─┬─► gate (en=1)   ─► replica stage ─► tap0 ─► stage1 ─► tap1 ─► … ─► stage8 ─► tap8 ─► dummy stage
                 ├─► gate (en=en4) ─► replica stage ─► tapbuf ─► clks         ▲ ibias, band[1:0]
                 └─► div4 ─► en4, clk_upd                                     │
   tap1…tap8 ─► tapbuf ─► sampler ×8 (clks) ─► q[8:1] ─► betdll_ctrl (clk_upd) ─► code[7:0], band ─► dac
   tap1…tap8 ─► interp (sel, fine) ─► outbuf ─► strobe        tap8, tap1 ─► interp (0, 0) ─► outbuf ─► clkout
```

| block | file | content |
|---|---|---|
| refrx | circuits/refrx.sp | two inverters, the first switching at vdd/2 |
| gate | circuits/gate.sp | NAND2 and inverter, one for the line and one for the sampler clock |
| div4 | circuits/div4.sp | two-bit Johnson counter on falling edges, en4 and clk_upd |
| stage | circuits/stage.sp | two current-starved inverters with two switched cap_cmim band loads on each node |
| tapbuf | circuits/tapbuf.sp | two inverters on every tap and on the sampler clock |
| dline | circuits/dline.sp | eight stages, two replica stages, a dummy stage, bias mirrors and band-bit buffers |
| dac | circuits/dac.sp | 8-bit current DAC from an rppd reference, 15 thermometer units and 4 binary cells, retimed on the falling edge of clk_upd |
| sampler | circuits/sampler.sp | StrongARM latch and NAND SR latch |
| interp | circuits/interp.sp | transmission-gate pair select and binary-weighted current units on one integrating node |
| outbuf | circuits/outbuf.sp | four inverters into the 0.4 pF tree |
| top | circuits/betdll.sp | wiring, the vdd/2 sampler reference and 20 pF of MOS decoupling |
| controller | rtl/ | K-counter, code and band registers, lock detection and gear, preset entry (rtl/README.rst) |

## Results

Every figure below is from schematic simulation in ngspice, except where the model is named. The run that made each figure is given beside it. signoff/pending lists every row of the specification that is not met or not built, with its reason.

Loop figures come from the loop bench in its two-run form (`python3 -m betdll.loopbench --two-run`, the command that signoff runs), run outside signoff at each corner on this release's schematics. The settling figures are from its behavioural run; every other loop figure is from its transistor run of 96 cycles, measured over the last 32 (the specification's rows name the last 256 cycles of a whole run, which the two-run form cannot give).

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| loop.locked | 1 | 1 | 0 | 1 | two-run loop bench: behavioural settling locked at gear 2^5 and held 600 cycles, and the transistor run showed counts and corrections of the right sign |
| lock time from +50 ps, behavioural | none | 0.58 us | not run | 0.70 us | settling run (model of the line fitted to the transistor line) |
| cycles to settle within 10 ps, behavioural | none | 170 | not run | 218 | settling run |
| static phase error | 25 ps | 6.7 ps | not run | 0.15 ps | transistor run, schematic |
| strobe deterministic jitter | 15 ps pk-pk | 1.8 ps | not run | 2.1 ps | transistor run, schematic |
| quarter error, strobe minus clkout minus T/4 | none | 15.2 ps | not run | 14.0 ps | transistor run, schematic |
| analog power at 400 MHz | 6 mW (tt) | 2.05 mW | not run | 2.57 mW | transistor run, schematic, both 0.4 pF trees |
| transistor run CPU, 96 cycles at T/200 | none | 645 s | not run | 680 s | transistor run |

At the slow corner the assembled line is too slow for 400 MHz: its fastest delay, band 0 at code 255, is 2.571 ns against the 2.55 ns that the preset needs (and the 2.5 ns of lock), so the bench prints locked = 0 and nothing else. The line bench already shows the cause (a span of 1.16 to 1.38 in a band and no margin at the slow end), and the DAC's current falls by 20% at that corner.

Block figures (refrx, gate, div4, outbuf, DAC, sampler, interpolator, line) are in doc/datasheet.rst, each from its own block bench. The line bench shows the line missing its range targets: D(0, 200 uA) = 1.95 ns at the slow corner against 1.49 ns, D(3, 100 uA) = 2.65 ns at the fast corner against 2.9 to 3.25 ns, and gaps between bands. The specification's line, taps, interp, model, ripple, logic, reset and flow benches are not built, so their rows stand in signoff/pending.

## Loop run time

The closed transistor loop holds 767 MOS devices and costs about 6.7 s of CPU per reference cycle at T/200 steps (645 s for the 96 cycles of the transistor run at tt). The specification's whole run of about 880 cycles would therefore take about 100 minutes a corner, over the 30 minutes that the specification allows, so the loop bench uses the specification's two-run form at every corner:

1. The settling run. The line, divider and sampler are behavioural (benches/behavioural/line_model.sv), with the line's delay against code fitted to transistor runs of the assembled top at that corner (three codes in the band nearest T + 50 ps, 48 cycles each). The real controller RTL closes the loop in d_cosim, from the code that gives D = T + 50 ps, through gear 2^2 to 2^5 and 600 more cycles.
2. The transistor run. The whole transistor loop with the controller in d_cosim starts from the settling run's lock code and runs 96 reference cycles at T/200. The first 64 let the bias lines and band capacitors settle. The run must show counters that follow every vote, votes of the right sign wherever the line is more than 25 ps off, and at least one code correction, every one of the right sign. The static phase error, strobe jitter, quarter error and power are taken over its last 32 cycles.

`make loop-full` runs the whole transistor loop of the specification (preset at D = T + 50 ps, gear 2^2 to 2^5, 600 cycles in lock) at one corner. One whole run at tt was made outside CI on this release's schematics, taking about 100 minutes. Its figures, from the run's own waveforms:

| figure | limit | whole transistor run, tt |
|---|---|---|
| loop.locked | 1 | 1 (gear 2^5 from 165 ns, held to 2.2 us) |
| static phase error, last 256 cycles | 25 ps | 38.3 ps, missed |
| strobe deterministic jitter, last 256 cycles | 15 ps pk-pk | 7.3 ps |
| quarter error | none | 47.7 ps |
| analog power | 6 mW | 2.05 mW |
| votes of the wrong sign with the line more than 25 ps off | 0 | 134 |

The whole run locks and dithers between codes 31 and 33 with the line about 38 ps slow, so the sampler's decision point sits about 38 ps late in the loop (the block bench, on ideal edges, found it moving with the input edge rate and by 23 ps with the previous decision). The two-run form cannot show this: its behavioural sampler has no offset, so its settling run ends at the code where the line is on time (44), and its 96 transistor cycles from there end with the loop still walking down at gear 2^5. Its static phase error (6.7 ps at tt) is therefore not the loop's, and the whole run's 38.3 ps stands. The waveform is doc/lock_transient_transistor.png.

## Use

| command | what it does |
|---|---|
| `make loop` | the two-run loop at the typical corner, printing its figures and writing doc/lock_transient.png, the behavioural settling run's code, gear and phase error (about 25 minutes) |
| `make loop-full` | the whole transistor loop at one corner (`CORNER=tt`), about two hours |
| `make behavioural` | the behavioural settling run alone |
| `make tables` | gm/ID and FO4 tables at the three corners, from which the blocks are sized |
| `make test` | the project's pytest suite (measurement code, RTL testbenches, synthesis) |
| `make check` | the tests, then `signoff run signoff/betdll.toml` |

The test command is `make check`; .ci/run installs the Python packages of requirements.txt and runs it.

## Tools

betdll needs ngspice 45 with the OSDI PSP103 models of the kit, Icarus Verilog 13 with its ngspice d_cosim library, Yosys with read_slang, Python 3.11, and the IHP SG13G2 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine, which judges the project against the locked limits in signoff/betdll.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

## Documents

- doc/datasheet.rst: ports, operation and figures.
- doc/design_review.rst: the plan's review findings and what covers each.
- doc/failures/: each design failure met on the way, with its cause and fix.
- rtl/README.rst: the controller.
