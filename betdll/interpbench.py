"""Interpolator linearity on the line's buffered taps: python3 -m betdll.interpbench [--corner slow]."""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from betdll import measure, spice
from betdll.corners import ROOT, corners

CELLS = ["gate", "dline", "tapbuf", "dac", "interp", "outbuf"]
HIERARCHY = []
PERIOD = 2.5e-9
START = 0.2e-9
EDGE = 80e-12
TAPS = 9
BAND = 1
CURRENT_RANGE = (20e-6, 600e-6)
FIRST_CURRENTS = (60e-6, 150e-6)
DELAY_TOLERANCE = 0.004
MAX_CALIBRATIONS = 6
CALIBRATION_CYCLES = 36
SETTLE_EDGES = 28
WARMUP_CYCLES = 30
CODE_CYCLES = 2
SEL = 2
LOW_MARGIN = 0.1
SWITCH_GUARD = 150e-12
STEPS_PER_CYCLE = 200
CODES = [(SEL, fine) for fine in range(8)] + [(SEL + 1, 0)]
SEL_PINS = ["sel2", "sel1", "sel0"]
FINE_PINS = ["fine2", "fine1", "fine0"]
LINE_PROBES = ["tap0", "tap8"] + [f"tap{index}_i" for index in range(1, TAPS)]


class InterpBenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def includes(head, netlist):
    lines = [f".include {head}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in HIERARCHY]
    return "\n".join(lines)


def tap_loads():
    """Each tap drives a sampler buffer and one buffer for each interpolator."""
    lines = []
    for node in [f"tap{index}" for index in range(TAPS)] + ["clk_rep"]:
        lines.append(f"xsb_{node} vdd 0 {node} {node}_s tapbuf")
        lines.append(f"xib_{node} vdd 0 {node} {node}_i tapbuf")
        lines.append(f"xcb_{node} vdd 0 {node} {node}_c tapbuf")
    return "\n".join(lines)


def line(head, netlist, vdd, current, cycles, extra="", probes=LINE_PROBES, sources="", data="line.txt"):
    stop = START + cycles * PERIOD
    high = PERIOD / 2 - EDGE
    step = PERIOD / STEPS_PER_CYCLE
    band = bits(BAND, 2)
    return f"""interpolator on the line's taps
{includes(head, netlist)}

vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n

vref_src ref_src 0 pulse(0 {vdd} {START:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {PERIOD:.6g})
rref ref_src ref 100
vband1 band1_src 0 {band[0] * vdd}
rband1 band1_src band1 100
vband0 band0_src 0 {band[1] * vdd}
rband0 band0_src band0 100
{sources}

* bias sink in place of the dac
iline ibias 0 {current:.6g}

* decoupling of the top
xdecap1 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u
xdecap2 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u

xgate_line vdd 0 ref vdd line_in gate
xgate_clk vdd 0 ref vdd clk_in gate
xline vdd 0 line_in clk_in {' '.join(f'tap{index}' for index in range(TAPS))} clk_rep ibias band0 band1 dline
{tap_loads()}
{extra}

.option method=trap
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data} {' '.join(f'v({node})' for node in probes)}
.endc
.end
"""


def line_delay(time, tap0, tap8, vdd, skip=SETTLE_EDGES, spread=0.004):
    """Mean tap0 to tap8 delay of the edges launched after the first few."""
    first = measure.crossings(time, tap0, vdd / 2, "rise")
    last = measure.crossings(time, tap8, vdd / 2, "rise")
    count = min(first.size, last.size)
    if count <= skip + 1:
        raise InterpBenchError(f"{count} edges through the line, need more than {skip + 1}")
    delays = last[skip:count] - first[skip:count]
    if np.ptp(delays) > spread * np.mean(delays):
        raise InterpBenchError(f"line delay not settled: {np.ptp(delays) * 1e12:.1f} ps spread")
    return float(np.mean(delays))


def next_current(points, target):
    """Current for the target delay from a fit of D = a + b / I to the two nearest points."""
    points = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if len(points) < 2:
        raise InterpBenchError("two calibration points are needed")
    (i1, d1), (i2, d2) = points
    if i1 == i2 or d1 == d2:
        raise InterpBenchError("calibration points do not separate")
    slope = (d1 - d2) / (1 / i1 - 1 / i2)
    if slope <= 0:
        raise InterpBenchError("line delay does not fall with current")
    intercept = d1 - slope / i1
    if target <= intercept:
        return CURRENT_RANGE[1]
    return float(np.clip(slope / (target - intercept), *CURRENT_RANGE))


def calibrate(run_dir, head, netlist, vdd):
    """Bias current at which the line delay equals the period, and the tap waveforms there."""
    points = []
    currents = list(FIRST_CURRENTS)
    for count in range(MAX_CALIBRATIONS):
        current = currents.pop(0) if currents else next_current(points, PERIOD)
        name = f"calibrate{count}"
        spice.run(line(head, netlist, vdd, current, CALIBRATION_CYCLES), run_dir, name)
        time, values = spice.read_wrdata(Path(run_dir) / "line.txt")

        # away from T the bias settles more slowly, and only a rough delay is needed there
        delay = line_delay(time, values[:, 0], values[:, 1], vdd, spread=0.02)
        points.append((current, delay))
        if abs(delay - PERIOD) <= DELAY_TOLERANCE * PERIOD:
            return current, delay, time, values
        if current in CURRENT_RANGE and not currents:
            edge = "highest" if current == CURRENT_RANGE[1] else "lowest"
            raise InterpBenchError(f"band {BAND} does not reach D = T at the {edge} bias current")
    raise InterpBenchError(f"line delay not within {DELAY_TOLERANCE:.1%} of T after {MAX_CALIBRATIONS} runs")


def low_window(time, waves, vdd, start, stop):
    """Phase in the period, from the reference edge, at the middle of the longest stretch where every wave is low."""
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise InterpBenchError("no samples in the window for the select switch")
    low = np.all(waves[inside] < LOW_MARGIN * vdd, axis=1)
    phase = np.mod(time[inside] - START, PERIOD)
    order = np.argsort(phase)
    bins = np.zeros(STEPS_PER_CYCLE // 2, dtype=bool)
    index = (phase[order] / PERIOD * bins.size).astype(int)
    high = np.zeros(bins.size, dtype=bool)
    np.logical_or.at(high, index, ~low[order])
    covered = np.zeros(bins.size, dtype=bool)
    covered[index] = True
    free = covered & ~high
    if not np.any(free):
        raise InterpBenchError("the selected taps are never low together")

    # longest run of free bins, the period wrapping round
    doubled = np.concatenate([free, free])
    best, best_end, run = 0, 0, 0
    for position, value in enumerate(doubled):
        run = run + 1 if value else 0
        if run > best:
            best, best_end = run, position
    best = min(best, bins.size)
    width = best / bins.size * PERIOD
    if width < 2 * SWITCH_GUARD + EDGE:
        raise InterpBenchError(f"the selected taps are low together for {width * 1e12:.0f} ps only")
    middle = (best_end - best / 2 + 0.5) / bins.size * PERIOD
    return float(np.mod(middle, PERIOD))


def code_sources(vdd, codes, switch_times):
    lines = []
    for pins, field in ((SEL_PINS, 0), (FINE_PINS, 1)):
        for index, pin in enumerate(pins):
            levels = [bits(code[field], 3)[index] for code in codes]
            points = [(0.0, levels[0] * vdd)]
            for previous, level, time in zip(levels, levels[1:], switch_times):
                if level != previous:
                    points += [(time - EDGE / 2, previous * vdd), (time + EDGE / 2, level * vdd)]
            text = " ".join(f"{time * 1e12:.3f}p {value:.6g}" for time, value in points)
            lines.append(f"v_{pin} {pin}_src 0 pwl({text})")
            lines.append(f"r_{pin} {pin}_src {pin} 100")
    return "\n".join(lines)


def interpolators():
    """Strobe and clkout interpolators, each on its own tap buffers.

    The trees hang a different set of internal nodes on each tap as sel changes, so a shared
    buffer would move the clkout edge with the strobe select.
    """
    strobe = " ".join(f"tap{index}_i" for index in range(1, TAPS))
    clock = " ".join(f"tap{index}_c" for index in range(1, TAPS))
    return f"""xint_strobe vdd 0 {strobe} {' '.join(SEL_PINS)} {' '.join(FINE_PINS)} pi_strobe interp
xint_clk vdd 0 {clock} 0 0 0 0 0 0 pi_clk interp
xob_strobe vdd 0 pi_strobe strobe outbuf
xob_clk vdd 0 pi_clk clkout outbuf
cs_near strobe 0 0.1p
rs_tree strobe strobe_far 100
cs_far strobe_far 0 0.3p
cc_near clkout 0 0.1p
rc_tree clkout clkout_far 100
cc_far clkout_far 0 0.3p"""


def switch_schedule(time, values, vdd, codes=CODES):
    """Times at which each code after the first is applied, with both tap pairs low."""
    tap_wave = {index: values[:, 1 + index] for index in range(1, TAPS)}
    start = time[-1] - 4 * PERIOD
    times = []
    cycle = WARMUP_CYCLES + CODE_CYCLES
    for previous, code in zip(codes, codes[1:]):
        involved = sorted({tap for sel in (previous[0], code[0]) for tap in (sel, sel + 1)})
        columns = np.column_stack([tap_wave[8 if tap in (0, 8) else tap] for tap in involved])
        phase = low_window(time, columns, vdd, start, time[-1])
        times.append(START + (cycle - 1) * PERIOD + phase)
        cycle += CODE_CYCLES
    return times, START + cycle * PERIOD


def tap_spacing(time, values, vdd, sel=SEL):
    """Mean delay from the buffered tap sel to the next one, from the calibration run."""
    early = measure.crossings(time, values[:, 1 + sel], vdd / 2, "rise")
    late = measure.crossings(time, values[:, 2 + sel], vdd / 2, "rise")
    pairs = [later[0] - edge for edge in early[2:] for later in [late[late > edge]] if later.size]
    if not pairs:
        raise InterpBenchError(f"no edge of tap{sel + 1} after tap{sel}")
    return float(np.mean(pairs))


def paired_skews(strobe, clock, boundaries):
    """Strobe minus the clkout edge before it, for the last strobe edge before each boundary."""
    skews = []
    for begin, end in boundaries:
        inside = strobe[(strobe >= begin) & (strobe < end)]
        if inside.size == 0:
            raise InterpBenchError(f"no strobe edge between {begin:.4g} and {end:.4g} s")
        edge = inside[-1]
        before = clock[clock < edge]
        if before.size == 0 or edge - before[-1] >= PERIOD:
            raise InterpBenchError(f"no clkout edge within a period before the strobe edge at {edge:.4g} s")
        skews.append(edge - before[-1])
    return np.array(skews)


def linearity(skews, codes=CODES):
    """INL over the nine points and the fine range against the step to the next tap."""
    skews = np.asarray(skews, dtype=float)
    if skews.shape != (len(codes),) or not np.all(np.isfinite(skews)):
        raise InterpBenchError(f"expected {len(codes)} finite skews, got {skews!r}")
    position = np.arange(len(codes), dtype=float)
    slope, intercept = np.polyfit(position, skews, 1)
    inl = float(np.max(np.abs(skews - slope * position - intercept)))
    fine_slope = np.polyfit(position[:8], skews[:8], 1)[0]
    spacing = skews[8] - skews[0]
    steps = np.diff(skews)
    return {
        "inl": inl,
        "fine_range": 8 * fine_slope,
        "spacing": spacing,
        "fine_range_error": abs(8 * fine_slope - spacing),
        "dnl": float(np.max(np.abs(steps - slope))),
        "monotonic": bool(np.all(steps > 0)),
    }


def measure_interp(run_dir, head, netlist, vdd):
    run_dir = spice.prepare(run_dir)
    current, calibrated, time_line, values_line = calibrate(run_dir, head, netlist, vdd)
    switch_times, stop = switch_schedule(time_line, values_line, vdd)
    cycles = int(round((stop - START) / PERIOD)) + 1
    probes = ["tap0", "tap8", "strobe_far", "clkout_far"]
    deck = line(head, netlist, vdd, current, cycles, interpolators(), probes,
                code_sources(vdd, CODES, switch_times), "interp.txt")
    spice.run(deck, run_dir, "interp")
    spacing = tap_spacing(time_line, values_line, vdd)
    time, values = spice.read_wrdata(Path(run_dir) / "interp.txt")
    delay = line_delay(time, values[:, 0], values[:, 1], vdd)

    ends = switch_times + [START + cycles * PERIOD]
    begins = [START] + switch_times
    boundaries = [(begin + PERIOD, end) for begin, end in zip(begins, ends)]
    figures = {"current": current, "delay": delay, "line_spacing": spacing}
    for edge in ("rise", "fall"):
        strobe = measure.crossings(time, values[:, 2], vdd / 2, edge)
        clock = measure.crossings(time, values[:, 3], vdd / 2, edge)
        skews = paired_skews(strobe, clock, boundaries)
        figures[edge] = dict(linearity(skews), skews=skews)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "slow"))
    parser.add_argument("--dir")
    args = parser.parse_args()
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sampler" / f"interp_{args.corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    try:
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, args.corner, CELLS)
        figures = measure_interp(run_dir, head, netlist, vdd)
    except (spice.SimulationError, InterpBenchError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    rise, fall = figures["rise"], figures["fall"]
    print(f"inl_ps = {rise['inl'] * 1e12:.2f}")
    print(f"inl_fall_ps = {fall['inl'] * 1e12:.2f}")
    print(f"fine_range_error_ps = {rise['fine_range_error'] * 1e12:.2f}")
    print(f"fine_range_ps = {rise['fine_range'] * 1e12:.2f}")
    print(f"tap_spacing_ps = {rise['spacing'] * 1e12:.2f}")
    print(f"line_spacing_ps = {figures['line_spacing'] * 1e12:.2f}")
    print(f"dnl_ps = {rise['dnl'] * 1e12:.2f}")
    print(f"monotonic = {int(rise['monotonic'])}")
    print(f"line_delay_ps = {figures['delay'] * 1e12:.1f}")
    print(f"bias_ua = {figures['current'] * 1e6:.1f}")
    for edge, figures_of in (("rise", rise), ("fall", fall)):
        for index, value in enumerate(figures_of["skews"]):
            print(f"{edge}_skew{index}_ps = {value * 1e12:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
