"""Tap spacing of the delay line alone, loaded as in the top and biased by a bench current sink."""
import re
import sys

import numpy as np

from betdll import linebench, measure, spice
from betdll.corners import ROOT
from betdll.linebench import CLOCK_TIE, EDGE, PERIOD, SUPPLY, TAP_LINE, TAPS, TAPS_EDGE, sampler_pins

CELLS = ["gate", "tapbuf", "interp", "dline"]
LOADS = ["gate", "tapbuf", "interp"]
TAP_NODES = [f"tap{index}" for index in range(TAPS)]

# the dac's sink current at codes 16 and 255 on the line's diode, from the dac bench of the
# 128-finger fixed part at each corner; they bound the search and set the band rule's current
BIAS_RANGE = {
    "tt": (70.3e-6, 172.5e-6),
    "slow": (91.5e-6, 216.2e-6),
    "fast": (61.2e-6, 151.5e-6),
}
# at T/50 the crossings jumped by up to 4 ps between nearly equal biases and the worst spacing
# read 1.2 ps low at tt. T/100 agrees with T/250 within 0.05 ps
STEPS_PER_CYCLE = 100
SECANT_STEPS = 4
SECANT_TOLERANCE = 1e-12
DELAY_TOLERANCE = 2e-12
STROBE_SELECT = 2


class DlineBenchError(ValueError):
    pass


# deck

def defined(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", netlist_text, re.IGNORECASE | re.MULTILINE) is not None


def missing_blocks(netlist_text):
    """Schematics of the top's loads that the bench includes itself when the netlist lacks them.

    The line itself must come with the netlist, extracted, so that a missing line fails the run
    rather than simulating its schematic.
    """
    if not defined(netlist_text, "dline"):
        raise DlineBenchError("the netlist holds no dline")
    return [name for name in LOADS if not defined(netlist_text, name)]


def includes(head, netlist, netlist_text):
    lines = [f".include {head}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in missing_blocks(netlist_text)]
    return "\n".join(lines)


def loads():
    """Tap buffers, sampler gates and pins, and both interpolators on their own buffers, wired as in the top."""
    lines = []
    for index in range(TAPS):
        lines.append(f"xtb{index} vdd 0 tap{index} tapb{index} tapbuf")
        lines.append(f"xti{index} vdd 0 tap{index} tapi{index} tapbuf")
        lines.append(f"xtk{index} vdd 0 tap{index} tapk{index} tapbuf")
    lines.append("xgate_clk vdd 0 tapb0 vdd clks gate")
    lines += [f"xgate{index} vdd 0 tapb{index} vdd tapg{index} gate" for index in range(1, TAPS)]
    lines += [sampler_pins(f"tapg{index}") for index in range(1, TAPS)]
    lines.append(sampler_pins("clks"))

    taps = " ".join(f"tapi{index}" for index in range(1, TAPS))
    clock_taps = " ".join(f"tapk{index}" for index in range(1, TAPS))
    select = " ".join("vdd" if (STROBE_SELECT >> bit) & 1 else "0" for bit in (2, 1, 0))
    lines.append(f"xint_strobe vdd 0 {taps} {select} 0 0 0 pi_strobe interp")
    lines.append(f"xint_clk vdd 0 {clock_taps} 0 0 0 0 0 0 pi_clk interp")
    return "\n".join(lines)


def point(vdd, period, stop, track=True):
    """One transient at the present band and bias, leaving dline and the tap offsets in the const plot."""
    step = period / STEPS_PER_CYCLE
    lines = ["setplot const", "alter isink dc = $&bias", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    lines += [f"meas tran t{index} when v(tap{index})={vdd / 2} rise={TAPS_EDGE}" for index in range(TAPS)]
    lines.append("let dline = t8 - t0")
    lines += [f"let o{index} = t{index} - t0" for index in range(TAPS)]

    # every tran opens a new plot, so values cross to the const plot as strings
    lines.append("set now = $&dline")
    lines += [f"set now_o{index} = $&o{index}" for index in range(TAPS)]
    lines += ["setplot const", "let dline = $now"]
    if track:
        lines.append(f"if abs(dline - {period}) < best_error")
        lines += ["  " + line for line in keep(period)]
        lines.append("end")
    return "\n".join(lines)


def keep(period):
    lines = [
        f"let best_error = abs(dline - {period})",
        "let best_band = band",
        "let best_bias = bias",
        "let best_d = dline",
    ]
    lines += [f"set best_o{index} = $now_o{index}" for index in range(TAPS)]
    return lines


def bench_deck(head, netlist, netlist_text, vdd, bias_range, period=PERIOD, stop=None):
    """Band search, then a secant on D against 1 / bias in the chosen band, all in one run.

    The mismatch of a sample holds only within one ngspice run. The band is the first whose
    delay at the search current exceeds the period, as in the controller's band search.
    """
    search, full = bias_range
    if not 0 < search < full:
        raise DlineBenchError(f"bias range {search:.4g} to {full:.4g} A is not increasing")
    if stop is None:
        stop = 0.2e-9 + (TAPS_EDGE + 1) * period + 4e-9
    high = period / 2 - EDGE
    kept = "\n".join(keep(period))
    measured = point(vdd, period, stop)
    untracked = point(vdd, period, stop, track=False)
    return f"""tap spacing of the line alone at D = T
{includes(head, netlist, netlist_text)}

{SUPPLY.format(vdd=vdd)}

vref_src ref_src 0 pulse(0 {vdd} 0.2n {EDGE:.6g} {EDGE:.6g} {high:.6g} {period:.6g})
rref ref_src ref 100
v_band0 band0_src 0 0
r_band0 band0_src band0 100
v_band1 band1_src 0 0
r_band1 band1_src band1 100
isink ibias 0 dc {search:.6g}

xgate_line vdd 0 ref vdd line_in gate
{CLOCK_TIE}
xline vdd 0 line_in clk_in {' '.join(TAP_NODES)} clk_rep ibias band0 band1 dline
{loads()}

.option method=trap
.control
set num_threads=1

* band search
let band = 0
let found = 0
let bias = {search:.6g}
while band < 4
  let high_bit = floor(band / 2)
  let low_bit = band - 2 * high_bit
  alter v_band0 dc = $&low_bit * {vdd}
  alter v_band1 dc = $&high_bit * {vdd}
{untracked}
  echo "search band $&band bias $&bias d $&dline"
  if dline > {period}
    let found = 1
    break
  end
  let band = band + 1
end
if found = 0
  echo "search failed: no band exceeds the period"
  quit
end
{kept}
let slow_bias = bias
let slow_d = dline

* full current
let bias = {full:.6g}
{measured}
echo "bound band $&band bias $&bias d $&dline"
if dline > {period}
  echo "search failed: the band stays above the period at full current"
  quit
end
let fast_bias = bias
let fast_d = dline

* secant steps
* when one end moves twice running, the other end's error is halved, or the curve of D
* against 1 / bias keeps every step on the slow side
let pass = 0
let last_side = 0
while pass < {SECANT_STEPS}
  if best_error > {SECANT_TOLERANCE}
    let slow_x = 1 / slow_bias
    let fast_x = 1 / fast_bias
    let target_x = slow_x + ({period} - slow_d) * (fast_x - slow_x) / (fast_d - slow_d)
    let bias = 1 / target_x
{measured}
    echo "secant band $&band bias $&bias d $&dline"
    if dline > {period}
      let slow_bias = bias
      let slow_d = dline
      if last_side = 1
        let fast_d = {period} + (fast_d - {period}) / 2
      end
      let last_side = 1
    else
      let fast_bias = bias
      let fast_d = dline
      if last_side = -1
        let slow_d = {period} + (slow_d - {period}) / 2
      end
      let last_side = -1
    end
  end
  let pass = pass + 1
end

echo "final band $&best_band bias $&best_bias d $&best_d"
echo "taps {' '.join(f'$best_o{index}' for index in range(TAPS))}"
.endc
.end
"""


# results

FINAL = re.compile(r"^final band (\S+) bias (\S+) d (\S+)\s*$", re.MULTILINE)


def read_final(log):
    """Band, bias current, delay and the nine tap offsets of the chosen point."""
    failed = re.search(r"^search failed.*$", log, re.MULTILINE)
    if failed:
        raise DlineBenchError(failed.group(0))
    finals = FINAL.findall(log)
    taps = TAP_LINE.findall(log)
    if len(finals) != 1 or len(taps) != 1:
        raise DlineBenchError("no single final point in the log")
    try:
        band, bias, delay = (float(value) for value in finals[0])
        offsets = np.array([float(value) for value in taps[0].split()])
    except ValueError:
        raise DlineBenchError(f"garbled final point {finals[0]!r} {taps[0]!r}") from None
    if not np.all(np.isfinite(offsets)) or not all(np.isfinite((band, bias, delay))):
        raise DlineBenchError("the final point holds NaN or inf")
    if band != int(band) or not 0 <= band <= 3:
        raise DlineBenchError(f"band {band} is not one of 0 to 3")
    if bias <= 0:
        raise DlineBenchError(f"bias {bias} A is not a sink current")
    if offsets[0] != 0:
        raise DlineBenchError(f"tap0 offset {offsets[0]} is not zero")
    if abs(delay - (offsets[-1] - offsets[0])) > 0.5e-12:
        raise DlineBenchError("the final delay does not match its taps")
    return int(band), bias, delay, offsets


def spacing_figures(rises, period=PERIOD):
    """Adjacent tap spacings and their worst distance from T/8."""
    rises = np.asarray(rises, dtype=float)
    return np.diff(rises), measure.worst_spacing_error(rises, period)


def run_taps(run_dir, head, netlist, vdd, bias_range, period=PERIOD):
    text = open(netlist).read()
    log = spice.run(bench_deck(head, netlist, text, vdd, bias_range, period), run_dir, "dtaps")
    band, bias, delay, rises = read_final(log)
    if abs(delay - period) > DELAY_TOLERANCE:
        raise DlineBenchError(f"the bias search ended {1e12 * (delay - period):.2f} ps from the period")
    return band, bias, delay, rises


def main():
    try:
        corner, vdd, run_dir, head, netlist = linebench.environment(CELLS, "dline")
        if corner not in BIAS_RANGE:
            raise DlineBenchError(f"no bias range for corner {corner}")
        band, bias, delay, rises = run_taps(run_dir, head, netlist, vdd, BIAS_RANGE[corner])
        spacings, error = spacing_figures(rises)
    except (OSError, spice.SimulationError, measure.MeasureError, DlineBenchError) as error:
        print(f"dline taps bench failed: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"bias_ua = {bias * 1e6:.3f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print("spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in spacings))
    print(f"spacing_error_ps = {error * 1e12:.3f}")
    print(f"cpu_s = {linebench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
