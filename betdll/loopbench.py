"""Closed transistor loop at one corner: line characterisation, preset, d_cosim run, figures."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from betdll import measure, spice
from betdll.corners import ROOT, corners

CELLS = ["refrx", "gate", "div4", "stage", "tapbuf", "dac", "sampler", "interp", "outbuf"]
HIERARCHY = ["circuits/dline.sp", "circuits/betdll.sp"]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
COSIM = ROOT / "benches" / "loop" / "cosim.sv"

FREQUENCY = 400e6
PHASE_STEP = 50e-12
LOCKED_CYCLES = 600
WINDOW = 256
CYCLES = 880
BAND_CYCLES = 10
CHAR_CYCLES = 48
CHAR_AVERAGE = 6
CHAR_STEPS_PER_CYCLE = 100
STEPS_PER_CYCLE = 200

CODE_PINS = [f"code{bit}" for bit in range(7, -1, -1)]
BAND_PINS = ["band1", "band0"]
SEL_PINS = ["sel2", "sel1", "sel0"]
FINE_PINS = ["fine2", "fine1", "fine0"]
Q_PINS = [f"q{bit}" for bit in range(8, 0, -1)]
LINE_PROBES = [f"v(xdut.tap{index})" for index in (0, 2, 4, 6, 8)]
PROBES = ["v(xdut.tap0)", "v(xdut.tap8)", "v(strobe_far)", "v(clkout_far)", "v(vdd)", "i(vsup)"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def includes(head, netlist):
    lines = [f".include {head}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in HIERARCHY]
    return "\n".join(lines)


def common(vdd, period, t_reset):
    high = period / 2 - 80e-12
    return f"""
vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n
vref_src ref_src 0 pulse(0 {vdd} 1n 80p 80p {high:.6g} {period:.6g})
rref ref_src ref_in 100
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {t_reset:.6g} 0 {t_reset + 100e-12:.6g} {vdd})
rrst rst_src rst_n 100
xdut vdd 0 ref_in rst_n {' '.join(CODE_PINS)} {' '.join(BAND_PINS)}
+ {' '.join(SEL_PINS)} {' '.join(FINE_PINS)} {' '.join(Q_PINS)} clk_upd strobe clkout betdll
cs_near strobe 0 0.1p
rs_tree strobe strobe_far 100
cs_far strobe_far 0 0.3p
cc_near clkout 0 0.1p
rc_tree clkout clkout_far 100
cc_far clkout_far 0 0.3p
"""


def static_inputs(vdd, band, code, sel, fine):
    lines = []
    for pins, value in ((CODE_PINS, code), (BAND_PINS, band), (SEL_PINS, sel), (FINE_PINS, fine)):
        for pin, level in zip(pins, bits(value, len(pins))):
            lines.append(f"v_{pin} {pin}_src 0 {vdd * level}")
            lines.append(f"r_{pin} {pin}_src {pin} 100")
    return "\n".join(lines)


def characterise_deck(head, netlist, vdd, period, band, code, cycles=CHAR_CYCLES):
    stop = cycles * period
    step = period / CHAR_STEPS_PER_CYCLE
    return f"""line delay at one band and code
{includes(head, netlist)}
{common(vdd, period, 2e-9)}
{static_inputs(vdd, band, code, 2, 0)}
.option method=trap
.save {' '.join(LINE_PROBES)}
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata line.txt {' '.join(LINE_PROBES)}
.endc
.end
"""


def line_delay(run_dir, head, netlist, vdd, period, band, code, cycles=CHAR_CYCLES):
    """Delay tap0 to tap8, averaged over the last cycles of a run at a fixed band and code.

    The band capacitors' floating bottom plates and the bias lines take about 150 ns to settle
    from the operating point, so a short run only ranks the bands.
    """
    deck = characterise_deck(head, netlist, vdd, period, band, code, cycles)
    spice.run(deck, run_dir, f"line_b{band}_c{code}_{cycles}")
    t, values = spice.read_wrdata(run_dir / "line.txt")
    rises = [measure.crossings(t, values[:, index], vdd / 2, "rise") for index in range(values.shape[1])]
    return measure.chain_delay(rises, CHAR_AVERAGE)


def preset(run_dir, head, netlist, vdd, period):
    """Band and code whose delay is closest to T + 50 ps, from a three-point fit of D(code).

    Short runs rank the bands at code 128. Where the chosen band's fit does not reach the target,
    the next band towards it is fitted, once for each band at most.
    """
    target = period + PHASE_STEP
    middle = {band: line_delay(run_dir, head, netlist, vdd, period, band, 128, BAND_CYCLES) for band in range(4)}
    band = min(middle, key=lambda b: abs(middle[b] - target))
    codes = np.arange(256)
    tried = set()
    while band not in tried and 0 <= band <= 3:
        tried.add(band)
        table = {code: line_delay(run_dir, head, netlist, vdd, period, band, code) for code in (0, 128, 255)}
        fitted = fit_delay(table, codes)
        if fitted.min() <= target <= fitted.max():
            code = int(codes[np.argmin(np.abs(fitted - target))])
            return band, code, table, middle
        band += 1 if target > fitted.max() else -1
    raise spice.LineOutOfRange(f"no band reaches T + 50 ps = {target * 1e9:.3f} ns; last band fitted: {table}")


def fit_delay(table, codes):
    """D(c) = a + b / (c + c0) through three measured points (the current rises linearly with code)."""
    (c1, d1), (c2, d2), (c3, d3) = sorted(table.items())
    offsets = np.linspace(1.0, 5000.0, 50000)
    ratio = (1 / (c1 + offsets) - 1 / (c2 + offsets)) / (1 / (c2 + offsets) - 1 / (c3 + offsets))
    c0 = offsets[np.argmin(np.abs(ratio - (d1 - d2) / (d2 - d3)))]
    b = (d1 - d3) / (1 / (c1 + c0) - 1 / (c3 + c0))
    a = d1 - b / (c1 + c0)
    return a + b / (codes + c0)


def compile_rtl(run_dir, band, code, sel=2, fine=0):
    vvp = run_dir / "ctrl.vvp"
    command = [
        "iverilog", "-g2012", "-o", str(vvp), "-s", "betdll_cosim",
        f"-Pbetdll_cosim.PRESET_BAND={band}", f"-Pbetdll_cosim.PRESET_CODE={code}",
        f"-Pbetdll_cosim.STROBE_SEL={sel}", f"-Pbetdll_cosim.STROBE_FINE={fine}",
        str(COSIM), *map(str, RTL),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise spice.SimulationError("iverilog: " + result.stdout + result.stderr)
    return vvp


def loop_deck(head, netlist, vdd, period, cycles=CYCLES):
    stop = cycles * period
    step = period / STEPS_PER_CYCLE
    inputs = ["clk_upd", "rst_n"] + Q_PINS
    outputs = CODE_PINS + BAND_PINS + SEL_PINS + FINE_PINS
    digital_in = " ".join(f"{pin}_d" for pin in inputs)
    digital_out = " ".join(f"{pin}_d" for pin in outputs)
    return f"""closed loop with the controller in d_cosim
{includes(head, netlist)}
{common(vdd, period, 4e-9)}
a_sense [{' '.join(inputs)}] [{digital_in}] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
a_ctrl [{digital_in}] [{digital_out}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p
a_drive [{digital_out}] [{' '.join(outputs)}] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
.option method=trap
.save {' '.join(PROBES)}
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata wave.txt {' '.join(PROBES)}
.endc
.end
"""


def read_updates(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 11:
            raise spice.SimulationError(f"garbled update line: {line!r}")
        try:
            rows.append([float(fields[0]) * 1e-12] + [int(x) for x in fields[1:]])
        except ValueError:
            raise spice.SimulationError(f"garbled update line: {line!r}") from None
    if not rows:
        raise spice.SimulationError("controller wrote no updates")
    return np.array(rows)


def figures(run_dir, vdd, period, window=WINDOW, locked_cycles=LOCKED_CYCLES):
    t, values = spice.read_wrdata(run_dir / "wave.txt")
    updates = read_updates(run_dir / "updates.txt")
    tap0 = measure.crossings(t, values[:, 0], vdd / 2, "rise")
    tap8 = measure.crossings(t, values[:, 1], vdd / 2, "rise")
    strobe = measure.crossings(t, values[:, 2], vdd / 2, "rise")
    clkout = measure.crossings(t, values[:, 3], vdd / 2, "rise")
    errors = measure.phase_errors(tap0, tap8, period)
    stop = t[-1]
    gear = updates[:, 3]
    lol = updates[:, 5]
    shifted = np.nonzero(gear == 5)[0]
    locked = 0
    lock_time = float("nan")
    if len(shifted):
        first = shifted[0]
        lock_time = updates[first, 0]
        held = np.all(gear[first:] == 5) and not np.any(lol[first:])
        locked = int(held and stop - lock_time >= locked_cycles * period)
    window_start = stop - window * period
    out = {
        "locked": locked,
        "lock_time_ns": lock_time * 1e9,
        "static_phase_error_ps": measure.static_phase_error(errors, window) * 1e12,
        "strobe_dj_ps": measure.tie_pkpk(strobe, period, window) * 1e12,
        "quarter_error_ps": abs(measure.quarter_error(strobe, clkout, period, window)) * 1e12,
        "analog_power_mw": measure.average_power(t, values[:, 4], -values[:, 5], window_start, stop) * 1e3,
    }
    return out, (t, tap0, errors, updates)


def vote_check(tap0, errors, updates, period, resolution=25e-12):
    """Votes and code steps of a transistor run against the line's own error.

    Each registered vote is matched with the tap8 edge that its sampler saw. The sample is taken
    about 1.6 periods before the update, on an edge launched one period earlier, so the launching
    tap0 rise is the last one at least two periods before the update. Beyond the resolution a late
    line (e > 0) must give a late vote (q8 = 0) and a code step must go up, and an early one the
    reverse. Counters must follow the votes at the running modulus.
    """
    launched_error = []
    for time_update in updates[:, 0]:
        launched = np.nonzero(tap0[:len(errors)] <= time_update - 2.0 * period)[0]
        launched_error.append(errors[launched[-1]] if len(launched) else np.nan)
    launched_error = np.array(launched_error)

    sign_errors = 0
    count_errors = 0
    wrong_steps = 0
    steps = 0
    for row in range(1, len(updates)):
        e, vote = launched_error[row], updates[row, 8]
        if abs(e) > resolution and (e > 0) != (vote == 0):
            sign_errors += 1
        if updates[row, 3] == updates[row - 1, 3]:
            modulus = 1 << int(updates[row, 3])
            up = updates[row - 1, 9] + (vote == 0)
            down = updates[row - 1, 10] + (vote == 1)
            if (up % modulus, down % modulus) != (updates[row, 9], updates[row, 10]):
                count_errors += 1
        step = updates[row, 1] - updates[row - 1, 1]
        if step:
            steps += 1
            # the step comes from the vote of this update and the three before it
            recent = launched_error[max(0, row - 3):row + 1]
            recent = recent[np.isfinite(recent)]
            if len(recent) and abs(recent.mean()) > resolution and (recent.mean() > 0) != (step > 0):
                wrong_steps += 1
    return sign_errors, count_errors, steps, wrong_steps


def simulate(deck, run_dir, name):
    """Run a deck and return the CPU seconds that its ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, run_dir, name, timeout=6 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run(corner, run_dir):
    """The whole transistor loop: preset at T + 50 ps, gear 2^2 to 2^5, 600 cycles in lock."""
    vdd = corners()[corner]["vdd"]
    period = 1 / FREQUENCY
    run_dir = spice.prepare(run_dir)
    head, netlist = spice.corner_files(run_dir, corner, CELLS)
    band, code, table, middle = preset(run_dir, head, netlist, vdd, period)
    compile_rtl(run_dir, band, code)
    cpu = simulate(loop_deck(head, netlist, vdd, period), run_dir, "loop")
    out, trace = figures(run_dir, vdd, period)
    out["preset_band"] = band
    out["preset_code"] = code
    out["loop_cpu_s"] = cpu
    try:
        out["settle_cycles"] = measure.settle_cycles(trace[2], 10e-12, WINDOW)
    except ValueError:
        out["settle_cycles"] = float("nan")
    print(f"# whole transistor loop at {corner}, every figure from this one run")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return out, trace


RUN_B_CYCLES = 96
RUN_B_SKIP = 64


def run_two(corner, run_dir):
    """Two-run form: behavioural settling run, then transistors started at its lock code."""
    from betdll import behavioural

    conditions = corners()[corner]
    vdd = conditions["vdd"]
    period = 1 / FREQUENCY
    run_dir = spice.prepare(run_dir)
    settle, (tap0_b, errors_b, updates_b) = behavioural.run(corner, run_dir / "settling")
    tail = updates_b[updates_b[:, 0] >= updates_b[-1, 0] - WINDOW * period]
    codes, counts = np.unique(tail[:, 1].astype(int), return_counts=True)
    lock_code = int(codes[np.argmax(counts)])
    band = int(settle["preset_band"])

    head, netlist = spice.corner_files(run_dir, corner, CELLS)
    compile_rtl(run_dir, band, lock_code)
    cpu = simulate(loop_deck(head, netlist, vdd, period, RUN_B_CYCLES), run_dir, "transistor_run")
    window = RUN_B_CYCLES - RUN_B_SKIP
    short, (t, tap0, errors, updates) = figures(run_dir, vdd, period, window, 0)
    sign_errors, count_errors, steps, wrong_steps = vote_check(tap0, errors, updates, period)
    right_sign = steps > 0 and wrong_steps == 0 and sign_errors == 0
    out = {
        "locked": int(settle["locked"] == 1 and right_sign and count_errors == 0),
        "settling_locked": settle["locked"],
        "settling_lock_time_ns": settle["lock_time_ns"],
        "settling_static_phase_error_ps": settle["static_phase_error_ps"],
        "settle_cycles": settle["settle_cycles"],
        "lock_code": lock_code,
        "transistor_vote_sign_errors": sign_errors,
        "transistor_count_errors": count_errors,
        "transistor_corrections": steps,
        "transistor_wrong_corrections": wrong_steps,
        "static_phase_error_ps": short["static_phase_error_ps"],
        "strobe_dj_ps": short["strobe_dj_ps"],
        "quarter_error_ps": short["quarter_error_ps"],
        "analog_power_mw": short["analog_power_mw"],
        "transistor_cpu_s": cpu,
    }
    print(f"# two-run form at {corner}: settling figures from the behavioural run fitted to this corner's "
          f"transistor line; the others from {RUN_B_CYCLES} transistor cycles started at code {lock_code}, "
          f"measured over their last {window}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return out, (tap0_b, errors_b, updates_b)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--two-run", action="store_true")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot")
    args = parser.parse_args()
    run_dir = Path(args.dir or ROOT / "build" / "loop" / args.corner)
    try:
        if args.two_run:
            out, (tap0, errors, updates) = run_two(args.corner, run_dir)
        else:
            out, (t, tap0, errors, updates) = run(args.corner, run_dir)
    except spice.LineOutOfRange as error:
        print(f"# {error}")
        print("locked = 0")
        return 0
    except (spice.SimulationError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        return 1
    if args.plot:
        from betdll import plots
        # edges launched before the preset reached the line are left out
        launched = tap0[:len(errors)]
        keep = launched > updates[min(2, len(updates) - 1), 0]
        plots.lock_transient(args.plot, updates[:, 0], updates[:, 1], updates[:, 3],
                             launched[keep], errors[keep])
    return 0


if __name__ == "__main__":
    sys.exit(main())
