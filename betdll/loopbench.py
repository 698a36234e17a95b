"""Closed transistor loop at one corner: committed block parameters, preset, settling run, transistor run, figures."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from betdll import measure, spice
from betdll.corners import ROOT, corners

CELLS = ["refrx", "gate", "div4", "dline", "stage", "tapbuf", "dac", "sampler", "interp", "outbuf", "selret"]
HIERARCHY = ["circuits/betdll.sp"]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
COSIM = ROOT / "benches" / "loop" / "cosim.sv"

FREQUENCY = 400e6
PHASE_STEP = 50e-12
WINDOW = 256
SETTLING_HOLD = 600
TRANSISTOR_HOLD = 256
FULL_HOLD = 600
SETTLING_CYCLES = 1400
CYCLE_CAP = 900
# the transistor run of the two-run form, capped by count: from D = T + 50 ps through gear 2^2, the
# clean false-lock block and the shift to 2^5, then TRANSISTOR_HOLD cycles in lock
TRANSISTOR_CYCLES = 500
# at slow the preset lies in band 1 near code 32, where one code moves the line by about 5 ps, so the
# walk of 50 ps at 2^2 takes about ten codes (160 cycles) and lock came at cycle 262 of a 500-cycle
# run, 238 cycles before its end; the other corners declared lock near cycle 190
TRANSISTOR_CYCLES_AT = {"slow": 576}
PRESET_CYCLES = 32
PRESET_TOLERANCE = 10e-12
STEPS_PER_CYCLE = 200
PRESET_STEPS_PER_CYCLE = 100
K_LOCK = 5
COSIM_DELAY_STEPS = 2

CODE_PINS = [f"code{bit}" for bit in range(7, -1, -1)]
BAND_PINS = ["band1", "band0"]
POS_PINS = [f"pos{bit}" for bit in range(5, -1, -1)]
Q_PINS = [f"q{bit}" for bit in range(8, 0, -1)]
PROBES = ["v(xdut.tap0)", "v(xdut.tap8)", "v(strobe_far)", "v(clkout_far)", "v(vdd)", "i(vsup)",
          "v(clk_upd)", "v(xdut.tapb0)", "v(xdut.en4)", "v(xdut.clks)", "v(xdut.tapg8)"]
UPDATE_FIELDS = 11
LOOP_STATE = 3
ROW_FIGURES = ("static_phase_error_ps", "strobe_dj_ps", "quarter_error_ps", "analog_power_mw")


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
+ {' '.join(POS_PINS)} {' '.join(Q_PINS)} clk_upd strobe clkout betdll
cs_near strobe 0 0.1p
rs_tree strobe strobe_far 100
cs_far strobe_far 0 0.3p
cc_near clkout 0 0.1p
rc_tree clkout clkout_far 100
cc_far clkout_far 0 0.3p
"""


def gray(value):
    return value ^ (value >> 1)


def static_inputs(vdd, band, code, sel, fine):
    """Code, band and the strobe position 8 sel + fine (Gray-coded at the pins) from sources through 100 ohm."""
    lines = []
    for pins, value in ((CODE_PINS, code), (BAND_PINS, band), (POS_PINS, gray(8 * sel + fine))):
        for pin, level in zip(pins, bits(value, len(pins))):
            lines.append(f"v_{pin} {pin}_src 0 {vdd * level}")
            lines.append(f"r_{pin} {pin}_src {pin} 100")
    return "\n".join(lines)


# blocks at the corner

def committed_blocks(corner, folder=None):
    """Line table (every band), detector, divider and settling of the corner from its committed parameter file.

    The file is the model bench's own block measurement at the corner (make params), and the model
    bench's drift rows hold it to a fresh measurement in the same CI run; a missing, garbled or stale
    file fails the bench.
    """
    from betdll import params

    try:
        data = params.load(corner, folder)
        return {"table": params.line_table(data), "detector": dict(data["detector"]),
                "timing": dict(data["divider"]), "settle_updates": data["settle_updates"]}
    except params.ParamsError as error:
        raise spice.SimulationError(f"model parameters: {error}") from None


def dac_settle(corner, run_dir, band, code):
    """Settling of the line after a one-code step near the preset code, from the DAC bench's step run in the preset band.

    The settling run moves the code by one step at a time around the preset code, so it takes the
    DAC bench's one-code run nearest that code; the DAC bench itself judges every one-code run
    against dac_settle.
    """
    from betdll import dacbench

    settle = dacbench.one_code_settle(corner, run_dir, band, names=[dacbench.nearest_one_code_run(code)])
    if not np.isfinite(settle) or settle < 0:
        raise spice.SimulationError(f"dac bench gave no settling time ({settle!r})")
    return settle


def interpolated(entry):
    """Delay at every code 0 to 255 from a band's measured codes, interpolated as the model does.

    The delay goes as the inverse of the current, so a straight line between measured codes
    reads it long; the model's monotonic cubic is used so that the preset lies where the model
    puts it. Codes beyond the measured ones take the nearest measured delay.
    """
    from scipy.interpolate import PchipInterpolator

    codes = np.asarray(entry["codes"], dtype=float)
    delays = np.asarray(entry["delay"], dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.shape != delays.shape:
        raise spice.SimulationError(f"line table: codes {codes.shape} and delays {delays.shape} do not pair")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise spice.SimulationError("line table: a delay is missing or not positive")
    order = np.argsort(codes)
    if np.any(np.diff(codes[order]) <= 0):
        raise spice.SimulationError(f"line table: code measured twice in {codes}")
    grid = np.clip(np.arange(256), codes[order][0], codes[order][-1])
    return PchipInterpolator(codes[order], delays[order])(grid)


def preset_point(table, period, step=PHASE_STEP):
    """Band and code whose line delay is closest to T + step, in the first band that holds both T and T + step.

    The band search would settle in the lowest band whose delay at code 16 exceeds T, so the preset
    looks from band 0 up. A line that holds the target in no band raises LineOutOfRange.
    """
    target = period + step
    for band in sorted(table):
        delays = interpolated(table[band])
        if delays.min() <= period and target <= delays.max():
            code = int(np.argmin(np.abs(delays - target)))
            return band, code, delays
    spans = {band: (float(interpolated(entry).min()), float(interpolated(entry).max())) for band, entry in table.items()}
    raise spice.LineOutOfRange(f"no band holds T = {period * 1e9:.3f} ns and T + {step * 1e12:.0f} ps; "
                               f"band spans in ns: { {b: (round(lo * 1e9, 3), round(hi * 1e9, 3)) for b, (lo, hi) in spans.items()} }")


def detector_resolution(detector):
    """Error beyond which a vote is judged: the detector's offset plus its hysteresis, plus half its bracket.

    The sampler bench finds each decision point as the middle of a bracket (detector["resolution"]
    wide), so the point itself is known only to half a bracket either way. A vote on an error inside
    that band can be of either sign without the sampler being wrong.
    """
    offset = detector.get("offset")
    hysteresis = detector.get("hysteresis")
    bracket = detector.get("resolution")
    for name, value in (("offset", offset), ("hysteresis", hysteresis), ("resolution", bracket)):
        if value is None or not np.isfinite(value):
            raise spice.SimulationError(f"sampler bench gave no {name}")
    if bracket <= 0:
        raise spice.SimulationError(f"sampler bench gave a bracket of {bracket!r}")
    return abs(offset) + abs(hysteresis) + bracket / 2


# preset voltages

def preset_deck(head, netlist, vdd, period, band, code, sel=2, fine=0, cycles=PRESET_CYCLES):
    step = period / PRESET_STEPS_PER_CYCLE
    probes = ["v(xdut.tap0)", "v(xdut.tap8)"]
    return f"""line at the preset band and code, ending in its node voltages
{includes(head, netlist)}
{common(vdd, period, 2e-9)}
{static_inputs(vdd, band, code, sel, fine)}
.option method=trap
.save {' '.join(probes)}
.control
set num_threads=1
tran {step:.4g} {cycles * period:.6g} 0 {step:.4g}
wrdata preset.txt {' '.join(probes)}
wrnodev settle.ic
.endc
.end
"""


def keep_dut_nodes(text):
    """The .ic lines of nodes inside the loop; ports, sources and the supply are left to the run."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".ic v(xdut.")]
    if not lines:
        raise spice.SimulationError("preset run wrote no node voltages inside the loop")
    return "\n".join(lines)


def preset_voltages(run_dir, head, netlist, vdd, period, band, code):
    """Node voltages after PRESET_CYCLES at the preset, and the line delay over its last 16 cycles."""
    solve(preset_deck(head, netlist, vdd, period, band, code), run_dir, "preset")
    t, values = spice.read_wrdata(run_dir / "preset.txt")
    tap0 = measure.crossings(t, values[:, 0], vdd / 2, "rise")
    tap8 = measure.crossings(t, values[:, 1], vdd / 2, "rise")
    errors = measure.phase_errors(tap0, tap8, period)
    delay = period + float(np.mean(errors[-16:]))
    return keep_dut_nodes((run_dir / "settle.ic").read_text()), delay


# transistor run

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


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as 25p, 1.25e-11 or 3meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise spice.SimulationError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def check_cosim_delay(deck):
    """d_cosim's output delay must exceed the deck's largest time step.

    With a shorter delay ngspice retakes the step just after each output change, and when its
    truncation check shortens the retake the step ends before the co-simulator's time.
    """
    delays = re.findall(r"^\.model\s+\S+\s+d_cosim\b.*?\bdelay=(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    steps = re.findall(r"^\s*tran\s+\S+\s+\S+\s+\S+\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if not delays:
        raise spice.SimulationError("deck has no d_cosim model with a delay")
    if not steps:
        raise spice.SimulationError("deck has no tran with a maximum step")
    largest = max(spice_number(step) for step in steps)
    shortest = min(spice_number(delay) for delay in delays)
    if not shortest > largest:
        raise spice.SimulationError(f"d_cosim delay {shortest:.3g} s does not exceed the largest step {largest:.3g} s")
    return shortest, largest


def loop_deck(head, netlist, vdd, period, cycles, initial=""):
    stop = cycles * period
    step = period / STEPS_PER_CYCLE
    delay = COSIM_DELAY_STEPS * step
    inputs = ["clk_upd", "rst_n"] + Q_PINS
    outputs = CODE_PINS + BAND_PINS + POS_PINS
    digital_in = " ".join(f"{pin}_d" for pin in inputs)
    digital_out = " ".join(f"{pin}_d" for pin in outputs)
    deck = f"""closed loop with the controller in d_cosim
{includes(head, netlist)}
{common(vdd, period, 4e-9)}
a_sense [{' '.join(inputs)}] [{digital_in}] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
a_ctrl [{digital_in}] [{digital_out}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={delay:.4g}
a_drive [{digital_out}] [{' '.join(outputs)}] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
{initial}
.option method=trap xtrtol=7
.save {' '.join(PROBES)}
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata wave.txt {' '.join(PROBES)}
.endc
.end
"""
    check_cosim_delay(deck)
    return deck


def read_updates(path):
    """Update log of the controller: time code band k locked lol carry borrow q8 state word, time in s.

    The last field is the whole sampled word q8 to q1 in binary, read into an integer (q8 its top bit).
    """
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != UPDATE_FIELDS or not re.fullmatch(r"[01]{8}", fields[-1]):
            raise spice.SimulationError(f"garbled update line: {line!r}")
        try:
            rows.append([float(fields[0]) * 1e-12] + [int(x) for x in fields[1:-1]] + [int(fields[-1], 2)])
        except ValueError:
            raise spice.SimulationError(f"garbled update line: {line!r}") from None
    if not rows:
        raise spice.SimulationError("controller wrote no updates")
    return np.array(rows)


def lock_held(times, gears, lols, hold_cycles, period, stop, k_lock=K_LOCK):
    """Lock by one rule for every run: gear k_lock reached, then held to the end with no loss of lock.

    The hold must last at least hold_cycles reference periods from the first update at k_lock to the
    end of the record (stop). Returns (locked, time of the first update at k_lock or nan).
    """
    times = measure._times("times", times)
    gears = measure._series("gears", gears)
    lols = measure._series("lols", lols)
    measure._same_length(("times", times), ("gears", gears), ("lols", lols))
    period = measure._positive("period", period)
    stop = measure._scalar("stop", stop)
    if hold_cycles <= 0:
        raise measure.MeasureError(f"hold_cycles: {hold_cycles} must be positive")

    reached = np.flatnonzero(gears == k_lock)
    if reached.size == 0:
        return 0, float("nan")
    first = reached[0]
    held = bool(np.all(gears[first:] == k_lock) and not np.any(lols[first:]))
    long_enough = stop - times[first] >= hold_cycles * period
    return int(held and long_enough), float(times[first])


def update_check(ref_rises, clk_upd_rises, en4_rises, en4_falls, period, ratio=4):
    """Divider check on the transistor waveform: updates ratio*T apart and one gated edge in each en4.

    ref_rises are the rises that en4 gates into clks (tapb0 in the top). Returns (bad_intervals,
    bad_windows, intervals, windows): the clk_upd intervals further than T/4 from ratio*T, and the
    en4 pulses that do not hold exactly one of those rises.
    """
    ref = measure._times("ref_rises", ref_rises, 2)
    updates = measure._times("clk_upd_rises", clk_upd_rises, 3)
    rises = measure._times("en4_rises", en4_rises, 1)
    falls = measure._times("en4_falls", en4_falls, 1)
    period = measure._positive("period", period)

    intervals = np.diff(updates)
    bad_intervals = int(np.sum(np.abs(intervals - ratio * period) > period / 4))

    # pair each en4 rise with the first fall after it; a pulse cut by the record's end is left out
    partner = np.searchsorted(falls, rises, side="right")
    paired = partner < falls.size
    starts, ends = rises[paired], falls[partner[paired]]
    if starts.size == 0:
        raise measure.MeasureError("update_check: no whole en4 pulse")
    inside = np.searchsorted(ref, ends) - np.searchsorted(ref, starts)
    bad_windows = int(np.sum(inside != 1))
    return bad_intervals, bad_windows, int(intervals.size), int(starts.size)


def window_duty_pct(rises, falls, period, window, start):
    """Duty of the last window pulses, judged only on pulses that rise within two periods of start.

    The strobe can hold one long pulse while the select settles from the preset, well before the
    rows' window, so the check for a missing edge looks at the window's own pulses.
    """
    rises = measure._times("rises", rises)
    return measure.duty_pct(rises[rises >= start - 2 * period], falls, period, window)


def pin_errors(tap0_rises, tap8_rises, tapg8_rises, clks_rises, period):
    """Error at the sampler's own inputs for every tap0 rise that phase_errors pairs: tapg8 - clks.

    The tap8 rise launched by each tap0 rise is paired as phase_errors pairs it; its edge at the
    sampler pin is the first tapg8 rise after it (buffer and gate), and the clock edge that the
    sampler compares it with is the clks rise nearest that edge. A pair without both edges within
    T/2 is nan, so it is not judged.
    """
    tap0 = measure._times("tap0_rises", tap0_rises)
    tap8 = measure._times("tap8_rises", tap8_rises)
    tapg8 = measure._times("tapg8_rises", tapg8_rises)
    clks = measure._times("clks_rises", clks_rises)
    period = measure._positive("period", period)

    partner = np.searchsorted(tap8, tap0 + period / 2, side="right")
    launched = tap8[partner[partner < tap8.size]]
    if launched.size == 0:
        raise measure.MeasureError("pin_errors: no tap0 rise has a tap8 partner")
    errors = np.full(launched.size, np.nan)
    after = np.searchsorted(tapg8, launched, side="left")
    for index, (edge, buffered) in enumerate(zip(launched, after)):
        if buffered >= tapg8.size or tapg8[buffered] - edge > period / 2:
            continue
        data = tapg8[buffered]
        nearest = np.argmin(np.abs(clks - data))
        if abs(clks[nearest] - data) <= period / 2:
            errors[index] = data - clks[nearest]
    return errors


def vote_check(tap0, errors, updates, period, resolution):
    """Votes and code steps of a transistor run against the line's own error.

    errors holds the error of the edge launched by each tap0 rise, taken at the sampler's own inputs
    (pin_errors) in the transistor run. Each registered vote is matched with the tap8 edge that its
    sampler saw: the launching tap0 rise is the last one at least two periods before the update. A vote or a step is judged where the
    error lies beyond the resolution (the detector's offset plus hysteresis at the corner). A late
    line (e > 0) must give a late vote (q8 = 0) and a code step up, an early line the reverse. Only
    a step between two updates in the closed loop is a correction: the log shows the controller's
    reset code before it loads the preset, which the DAC never sees.
    Returns (sign_errors, judged_votes, steps, wrong_steps, judged_steps).
    """
    resolution = measure._positive("resolution", resolution)
    launched_error = []
    for time_update in updates[:, 0]:
        launched = np.nonzero(tap0[:len(errors)] <= time_update - 2.0 * period)[0]
        launched_error.append(errors[launched[-1]] if len(launched) else np.nan)
    launched_error = np.array(launched_error)

    sign_errors = judged_votes = wrong_steps = steps = judged_steps = 0
    for row in range(1, len(updates)):
        e, vote = launched_error[row], updates[row, 8]
        if np.isfinite(e) and abs(e) > resolution:
            judged_votes += 1
            if (e > 0) != (vote == 0):
                sign_errors += 1
        step = updates[row, 1] - updates[row - 1, 1]
        closed = updates[row, 9] == LOOP_STATE and updates[row - 1, 9] == LOOP_STATE
        if step and closed and updates[row, 2] == updates[row - 1, 2]:
            steps += 1
            # the step comes from the vote of this update and the ones before it at the running modulus
            recent = launched_error[max(0, row - 3):row + 1]
            recent = recent[np.isfinite(recent)]
            if len(recent) and abs(recent.mean()) > resolution:
                judged_steps += 1
                if (recent.mean() > 0) != (step > 0):
                    wrong_steps += 1
    return sign_errors, judged_votes, steps, wrong_steps, judged_steps


PLAIN_OPTION = ".option method=trap"
KLU_OPTION = ".option method=trap klu"


def solve(deck, run_dir, name):
    """A deck of the top on KLU, and once more on the default solver if KLU stops its transient.

    KLU takes about half the default solver's CPU on the top, and on the top at slow it finds the
    operating point where the default solver's gmin and source stepping fail. Its singular-pivot
    warnings while it steps to the operating point are passed (interpbench.klu_run); a 'Timestep
    too small' is retried on the default solver, and any other failure stands.
    """
    from betdll import interpbench

    if deck.count(PLAIN_OPTION) != 1:
        raise spice.SimulationError(f"{name}: deck does not set its options on one '{PLAIN_OPTION}' line")
    try:
        interpbench.klu_run(deck.replace(PLAIN_OPTION, KLU_OPTION), run_dir, name)
    except spice.SimulationError:
        log_path = Path(run_dir) / f"{name}.log"
        if not log_path.exists() or "Timestep too small" not in log_path.read_text():
            raise
        print(f"# {name}: KLU stopped the transient, run again on the default solver")
        spice.run(deck, run_dir, name, timeout=6 * 3600)


def simulate(deck, run_dir, name):
    """Run a deck and return the CPU seconds that its ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    solve(deck, run_dir, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def transistor_figures(run_dir, vdd, period, hold, resolution, window=WINDOW):
    t, values = spice.read_wrdata(run_dir / "wave.txt")
    updates = read_updates(run_dir / "updates.txt")
    rise = {name: measure.crossings(t, values[:, index], vdd / 2, "rise")
            for index, name in enumerate(["tap0", "tap8", "strobe", "clkout"])}
    fall = {name: measure.crossings(t, values[:, index], vdd / 2, "fall")
            for index, name in ((2, "strobe"), (3, "clkout"))}
    rise["clk_upd"] = measure.crossings(t, values[:, 6], vdd / 2, "rise")
    rise["tapb0"] = measure.crossings(t, values[:, 7], vdd / 2, "rise")
    en4_rises = measure.crossings(t, values[:, 8], vdd / 2, "rise")
    en4_falls = measure.crossings(t, values[:, 8], vdd / 2, "fall")
    rise["clks"] = measure.crossings(t, values[:, 9], vdd / 2, "rise")
    rise["tapg8"] = measure.crossings(t, values[:, 10], vdd / 2, "rise")
    errors = measure.phase_errors(rise["tap0"], rise["tap8"], period)
    at_pins = pin_errors(rise["tap0"], rise["tap8"], rise["tapg8"], rise["clks"], period)
    stop = t[-1]

    locked, lock_time = lock_held(updates[:, 0], updates[:, 3], updates[:, 5], hold, period, stop)
    bad_intervals, bad_windows, _, _ = update_check(rise["tapb0"], rise["clk_upd"], en4_rises, en4_falls, period)
    sign_errors, judged_votes, steps, wrong_steps, judged_steps = vote_check(
        rise["tap0"], at_pins, updates, period, resolution)
    window_start = stop - window * period
    out = {
        "locked": locked,
        "lock_time_ns": lock_time * 1e9,
        "static_phase_error_ps": measure.static_phase_error(errors, window) * 1e12,
        "sampler_pin_error_ps": float(np.nanmean(at_pins[-window:])) * 1e12,
        "strobe_dj_ps": measure.tie_pkpk(rise["strobe"], period, window) * 1e12,
        "quarter_error_ps": abs(measure.quarter_error(rise["strobe"], rise["clkout"], period, window)) * 1e12,
        "strobe_fall_quarter_error_ps": measure.quarter_error(fall["strobe"], fall["clkout"], period, window) * 1e12,
        "strobe_duty_pct": window_duty_pct(rise["strobe"], fall["strobe"], period, window, window_start),
        "analog_power_mw": measure.average_power(t, values[:, 4], -values[:, 5], window_start, stop) * 1e3,
        "update_interval_errors": bad_intervals,
        "en4_window_errors": bad_windows,
        "vote_sign_errors": sign_errors,
        "judged_votes": judged_votes,
        "corrections": steps,
        "wrong_corrections": wrong_steps,
        "judged_corrections": judged_steps,
    }
    return out, (rise["tap0"], errors, updates)


def corrected_code(code, delay, target, delays):
    """Code expected to give the target on the assembled top, from one measured delay and the table's slope."""
    low, high = max(code - 8, 0), min(code + 8, 255)
    slope = (delays[high] - delays[low]) / (high - low)
    if not slope < 0:
        raise spice.SimulationError(f"line table is not falling with code near {code}")
    return int(np.clip(round(code + (target - delay) / slope), 0, 255))


def preset(run_dir, head, netlist, vdd, period, band, code, delays, step=PHASE_STEP, tolerance=PRESET_TOLERANCE):
    """Preset voltages at the code that gives D = T + step on the assembled top.

    The line bench's table predicts the code; the top's own delay at it is measured, and where it
    misses by more than the tolerance the code is moved by the table's slope and measured once more.
    """
    target = period + step
    initial, delay = preset_voltages(run_dir, head, netlist, vdd, period, band, code)
    if abs(delay - target) > tolerance:
        moved = corrected_code(code, delay, target, delays)
        if moved != code:
            code = moved
            initial, delay = preset_voltages(run_dir, head, netlist, vdd, period, band, code)
    return code, initial, delay


def transistor_run(run_dir, head, netlist, vdd, period, band, code, cycles, hold, resolution, delays, window=WINDOW):
    """Transistor loop from preset voltages near D = T + 50 ps, controller in d_cosim, figures over its end."""
    run_dir = spice.prepare(run_dir)
    code, initial, preset_delay = preset(run_dir, head, netlist, vdd, period, band, code, delays)
    compile_rtl(run_dir, band, code)
    cpu = simulate(loop_deck(head, netlist, vdd, period, cycles, initial), run_dir, "loop")
    out, trace = transistor_figures(run_dir, vdd, period, hold, resolution, window)
    out["transistor_preset_code"] = code
    out["preset_error_ps"] = (preset_delay - period) * 1e12
    # the line table's delay at that code against the top's own: the model's line offset
    out["table_offset_at_preset_ps"] = (delays[code] - preset_delay) * 1e12
    out["cycles"] = cycles
    out["transistor_cpu_s"] = cpu
    out["transistor_cpu_s_per_cycle"] = cpu / cycles
    return out, trace


def transistor_verdict(out):
    """Lock of the transistor run: held at k_lock, dividers right, judged votes and steps of the right sign."""
    return int(out["locked"] == 1 and transistor_checks(out) == 1)


def transistor_checks(out):
    """The short transistor run of the two-run form: dividers right, judged votes and steps of the right sign."""
    return int(out["update_interval_errors"] == 0
               and out["en4_window_errors"] == 0
               and out["judged_votes"] > 0
               and out["vote_sign_errors"] == 0
               and out["judged_corrections"] > 0
               and out["wrong_corrections"] == 0)


def model_settling(blocks, settle, period, band, code, cycles):
    """Cycles the model takes to settle (R5's measure) from a preset code, and its first phase error."""
    from betdll import model

    timing = blocks["timing"]
    params = model.params_for_corner(blocks["table"], blocks["detector"], timing["div_ratio"], settle,
                                     duty_error=timing["duty_error"], latency=timing["latency"])
    _, errors = model.phase_step_run(params, period, band, code, cycles)
    return measure.settle_cycles(errors, 10e-12, WINDOW), float(errors[0])


def run(corner, run_dir, whole=False):
    """The loop at one corner: the two-run form, or with whole=True the whole transistor run alone."""
    from betdll import behavioural

    vdd = corners()[corner]["vdd"]
    period = 1 / FREQUENCY
    run_dir = spice.prepare(run_dir)
    head, netlist = spice.corner_files(run_dir, corner, CELLS)
    blocks = committed_blocks(corner)
    band, code, delays = preset_point(blocks["table"], period)
    resolution = detector_resolution(blocks["detector"])
    out = {"preset_band": band, "preset_code": code, "judged_beyond_ps": resolution * 1e12}

    if whole:
        hold = FULL_HOLD
        cycles = CYCLE_CAP
        settle_locked = 1
    else:
        blocks["dac_settle"] = dac_settle(corner, run_dir / "blocks" / "dac", band, code)
        out["dac_settle_run_ns"] = blocks["dac_settle"] * 1e9
        settle, _ = behavioural.run(run_dir / "settling", vdd, period, band, code, delays, blocks, SETTLING_CYCLES)
        settle_locked, settle_lock_time = lock_held(settle["update_times"], settle["gears"], settle["lols"],
                                                    SETTLING_HOLD, period, settle["stop"])
        out.update({
            "settling_locked": settle_locked,
            "settling_lock_time_ns": settle_lock_time * 1e9,
            "settling_static_phase_error_ps": settle["static_phase_error_ps"],
            "settling_settle_cycles": settle["settle_cycles"],
        })
        hold = TRANSISTOR_HOLD
        cycles = TRANSISTOR_CYCLES_AT.get(corner, TRANSISTOR_CYCLES)

    window = WINDOW
    figures, trace = transistor_run(run_dir / "transistor", head, netlist, vdd, period, band, code, cycles,
                                    hold, resolution, delays, window)
    transistor_locked = transistor_verdict(figures)
    figures["transistor_locked"] = transistor_locked
    figures["transistor_checks"] = transistor_checks(figures)
    figures["locked"] = int(settle_locked == 1 and transistor_locked == 1)
    out.update(row_names(figures, window))

    tap0, errors, updates = trace
    if not (figures["locked"] == 1 and window == WINDOW):
        return out, trace
    try:
        transistor_settle = measure.settle_cycles(errors, 10e-12, WINDOW)
        # each side takes a 50 ps step on its own line: the transistors from the code that gives
        # D = T + 50 ps on the assembled top, the model from the code that gives it on its table
        model_settle, model_start = model_settling(blocks, blocks["settle_updates"], period, band, code, len(errors))
        out["transistor_settle_cycles"] = transistor_settle
        out["model_settle_cycles"] = model_settle
        out["model_start_error_ps"] = model_start * 1e12
        out["model_settle_error_pct"] = measure.settle_error_pct(model_settle, max(transistor_settle, 1))
    except measure.MeasureError as error:
        print(f"# settling comparison not made: {error}")
    return out, trace


def row_names(figures, window):
    """The rows' names only for figures over the last 256 cycles of a run in lock; others are renamed."""
    if figures["locked"] == 1 and window == WINDOW:
        return dict(figures)
    renamed = {}
    for name, value in figures.items():
        renamed[f"run_{name}_last{window}" if name in ROW_FIGURES else name] = value
    return renamed


def report(corner, out, whole):
    form = "whole transistor run" if whole else "two-run form"
    print(f"# loop at {corner}, {form}: settling_* figures from the behavioural run; every other figure "
          f"from the transistor run of {out.get('cycles', 0)} cycles. The rows' figures are printed under "
          f"their names only from the last {WINDOW} cycles of a transistor run in lock; run_*_lastN figures "
          f"are over the last N cycles of a run that was not")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--two-run", action="store_true")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot")
    args = parser.parse_args()
    whole = not args.two_run
    run_dir = Path(args.dir or ROOT / "build" / "loop" / args.corner)
    try:
        out, (tap0, errors, updates) = run(args.corner, run_dir, whole)
    except spice.LineOutOfRange as error:
        print(f"# {error}")
        print("locked = 0")
        return 0
    except (spice.SimulationError, ValueError, subprocess.TimeoutExpired, ImportError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        return 1
    report(args.corner, out, whole)
    if args.plot:
        # a relative path lands in the run folder, so that the corners of one sign-off run keep a plot each
        from betdll import plots
        launched = tap0[:len(errors)]
        keep = launched > updates[min(2, len(updates) - 1), 0]
        try:
            plots.lock_transient(run_dir / args.plot, updates[:, 0], updates[:, 1], updates[:, 3], launched[keep],
                                 errors[keep])
        except (OSError, ValueError) as error:
            print(f"# lock transient plot not written: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
