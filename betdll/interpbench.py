"""Strobe and clkout interpolators on the assembled top: python3 -m betdll.interpbench [--corner slow]."""
import argparse
import hashlib
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from betdll import linebench, measure, oplog, spice
from betdll.corners import ROOT, corners

CELLS = ["refrx", "gate", "div4", "dline", "stage", "tapbuf", "dac", "sampler", "interp", "outbuf", "selret"]
TOP = ROOT / "circuits" / "betdll.sp"
INTERP = ROOT / "circuits" / "interp.sp"
STROBE_INTERP = "xint_strobe"

FREQUENCY = 400e6
MARGIN_FREQUENCIES = (300e6, 533e6)
WALK_CORNERS = ("tt",)

START = 1e-9
RESET = 2.5e-9
EDGE = 80e-12
PIN_EDGE = 50e-12
STEPS_PER_CYCLE = 200
MARGIN_STEPS_PER_CYCLE = 100

POSITIONS = 64
UPDATE_PERIODS = 4
# pin changes come 4T + 5T/64 apart, so over 64 steps they fall at 64 different phases of the taps
PHASE_STEPS = 5
SETTLE_TIME = 35e-9
# the line still creeps by a few ps 35 ns after the operating point at the low codes, which the clkout
# row would read as movement, so the 400 MHz runs wait longer
STROBE_SETTLE_TIME = 60e-9
CHANGE_PHASE = 0.35

# band search's code, and the x = 1 / (code + offset) in which the line is nearly straight
SEARCH_CODE = 16
CODE_OFFSET = linebench.CODE_OFFSET
INL_TOLERANCE_CODES = 1
MARGIN_TOLERANCE_CODES = 2
CHECK_CYCLES = 26
CHECK_WINDOW = 8
MAX_RUNS = 3

INL_START = 16
INL_POINTS = 9
INL_PATH = [INL_START + step for step in range(1, INL_POINTS)]
CLOCK_PATH = [24, 32, 40, 48, 56, 0, 8, 16]
WALK_START = 0
WALK_PATH = [(WALK_START + step) % POSITIONS for step in range(1, POSITIONS + 1)]
MARGIN_START = 28
MARGIN_PATH = [27, 28, 29, 30, 31, 32, 31]
QUARTER_POSITION = 16

CODE_PINS = [f"code{bit}" for bit in range(7, -1, -1)]
BAND_PINS = ["band1", "band0"]
POS_PINS = [f"pos{bit}" for bit in range(5, -1, -1)]
SELECT_PORTS = ["sel2", "sel1", "sel0", "fine2", "fine1", "fine0"]
TAP_PORTS = [f"tap{index}" for index in range(1, 9)]


class InterpBenchError(RuntimeError):
    pass


class OperatingPointError(spice.SimulationError):
    """Neither solver found the top's operating point for a deck."""


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def gray(position):
    return position ^ (position >> 1)


def select_of(position):
    """(sel, fine) of a strobe position 8 sel + fine."""
    if not 0 <= position < POSITIONS:
        raise InterpBenchError(f"position {position} is outside 0 to {POSITIONS - 1}")
    return position // 8, position % 8


def tap_pair(sel):
    """The interpolator's inputs (tap1 to tap8) that carry the early and late tap of a select; tap0 is tap8."""
    if not 0 <= sel < 8:
        raise InterpBenchError(f"sel {sel} is outside 0 to 7")
    return (8 if sel == 0 else sel, sel + 1)


def position_step(old, new):
    """Signed step between two positions on the circle of 64, which must be neighbours or equal."""
    step = (new - old + POSITIONS // 2) % POSITIONS - POSITIONS // 2
    if abs(step) > 1:
        raise InterpBenchError(f"positions {old} and {new} are not neighbours")
    return step


# the top's netlist

def statements(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InterpBenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and body statements of a subcircuit."""
    lines = statements(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0] == ".ends":
                    return fields[2:], body
                body.append(inner)
            raise InterpBenchError(f"subckt {name} has no .ends")
    raise InterpBenchError(f"no subckt {name}")


def read_top(top_text, interp_text):
    """Ports of the top and the nets of its strobe interpolator: tap inputs, select pins, select complements."""
    ports, body = subckt(top_text, "betdll")
    needed = ["vdd", "vss", "ref_in", "rst_n", "strobe", "clkout"] + CODE_PINS + BAND_PINS + POS_PINS
    missing = [pin for pin in needed if pin not in ports]
    if missing:
        raise InterpBenchError(f"betdll has no port {', '.join(missing)}")
    if len(set(ports)) != len(ports):
        raise InterpBenchError("betdll lists a port twice")

    interp_ports, interp_body = subckt(interp_text, "interp")
    instances = [line.split() for line in body if line.split()[0] == STROBE_INTERP]
    if len(instances) != 1:
        raise InterpBenchError(f"betdll holds {len(instances)} instances named {STROBE_INTERP}")
    nets = instances[0][1:-1]
    if instances[0][-1] != "interp" or len(nets) != len(interp_ports):
        raise InterpBenchError(f"{STROBE_INTERP} does not match the ports of interp")
    pins = dict(zip(interp_ports, nets))
    for port in TAP_PORTS + SELECT_PORTS:
        if port not in pins:
            raise InterpBenchError(f"interp has no port {port}")

    nodes = {field for line in interp_body for field in line.split()[1:]}
    complements = [f"{port}_b" for port in SELECT_PORTS if f"{port}_b" in nodes]
    if not complements:
        raise InterpBenchError("interp holds no select complement")
    return {
        "ports": ports,
        "taps": [pins[port] for port in TAP_PORTS],
        "selects": [pins[port] for port in SELECT_PORTS],
        "complements": complements,
    }


def select_probes(top):
    inside = [f"v(xdut.{net})" for net in top["selects"]]
    return inside + [f"v(xdut.{STROBE_INTERP}.{node})" for node in top["complements"]]


def tap_probes(top):
    return [f"v(xdut.{net})" for net in top["taps"]]


# deck

def pwl(levels, times, vdd):
    """Source value of a logic pin that takes levels[i] from times[i] on (times[0] is 0)."""
    if len(set(levels)) == 1:
        return f"{levels[0] * vdd:.6g}"
    points = [(0.0, levels[0] * vdd)]
    for previous, level, start in zip(levels, levels[1:], times[1:]):
        if level != previous:
            points += [(start, previous * vdd), (start + PIN_EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def bus_sources(pins, values, times, vdd):
    lines = []
    for index, pin in enumerate(pins):
        levels = [bits(value, len(pins))[index] for value in values]
        lines.append(f"v_{pin} {pin}_src 0 {pwl(levels, times, vdd)}")
        lines.append(f"r_{pin} {pin}_src {pin} 100")
    return lines


KLU_OPTION = ".option method=trap klu"
PLAIN_OPTION = ".option method=trap"
GEAR_OPTION = ".option method=gear"


def deck(title, head, netlist, top, vdd, period, inputs, probes, stop, steps_per_cycle, data):
    """The top with its supply, reference, reset, driven pins and output trees."""
    high = period / 2 - EDGE
    step = period / steps_per_cycle
    ports = " ".join("0" if port == "vss" else port for port in top["ports"])
    saved = " ".join(probes)
    return f"""{title}
.include {head}
.include {netlist}
.include {TOP}

vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n
vref_src ref_src 0 pulse(0 {vdd} {START:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {period:.6g})
rref ref_src ref_in 100
vrst rst_src 0 pwl(0 0 {RESET:.6g} 0 {RESET + PIN_EDGE:.6g} {vdd})
rrst rst_src rst_n 100
{chr(10).join(inputs)}

xdut {ports} betdll
cs_near strobe 0 0.1p
rs_tree strobe strobe_far 100
cs_far strobe_far 0 0.3p
cc_near clkout 0 0.1p
rc_tree clkout clkout_far 100
cc_far clkout_far 0 0.3p

{KLU_OPTION}
.save {saved}
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data} {saved}
.endc
.end
"""


def stepping_warnings_only(log):
    """True when the log's only failure text is singular-pivot warnings ahead of a completed operating-point stepping."""
    if not oplog.STEPPING_COMPLETED.search(log) or oplog.SINGULAR.search(log) is None:
        return False
    return spice.FAILURES.search(oplog.stepping_cleared(log)) is None


def klu_run(text, run_dir, name):
    """Run a deck as spice.run does, passing KLU's warnings while it steps towards the operating point.

    KLU has no absolute pivot tolerance and reports singular pivots in the first Newton attempt and
    on the way through gmin or source stepping, where the default solver stays quiet. A stepping that
    completes ends in a converged point, so those lines alone do not fail the run; a singular matrix
    after it, in the transient, still does.
    """
    try:
        spice.run(text, run_dir, name, timeout=4 * 3600)
    except spice.SimulationError as error:
        log_path = Path(run_dir) / f"{name}.log"
        if "ngspice exit" in str(error) or not log_path.exists() or not stepping_warnings_only(log_path.read_text()):
            raise


def timestep_stop(run_dir, name):
    """True when a run's log shows that ngspice stopped on 'Timestep too small'."""
    log_path = Path(run_dir) / f"{name}.log"
    return log_path.exists() and "Timestep too small" in log_path.read_text()


def run_deck(text, run_dir, name):
    """A deck on KLU, once more on the default solver if KLU stops it with 'Timestep too small', and
    once more with Gear's integration if the default solver stops it so in the transient too.

    KLU halves the top's CPU time, but each solver fails some decks of the top that the other runs
    through, mostly at the operating point: at tt KLU stopped the search at 11.9 ns and failed the
    operating point of the INL and check runs, where the default solver's gmin and source stepping
    failed the margin run at 533 MHz (code 130). So every deck tries KLU first. The trapezoidal rule
    of both can stop the transient at the supply's inductor node (sup_l): the margin run at 300 MHz at
    fast stopped there at 118.7 ns on both solvers and ran to its end with Gear's rule on the default
    solver (655 s of CPU, outside signoff). Only a deck that all three stop fails.
    """
    try:
        klu_run(text, run_dir, name)
        return
    except spice.SimulationError:
        if not timestep_stop(run_dir, name):
            raise
    print(f"# {name}: KLU stopped the run, this run once more on the default solver")
    try:
        spice.run(text.replace(KLU_OPTION, PLAIN_OPTION), run_dir, name, timeout=4 * 3600)
        return
    except spice.SimulationError as error:
        log = Path(run_dir) / f"{name}.log"
        if log.exists() and "operating point could not be simulated" in log.read_text():
            raise OperatingPointError(f"{name}: no operating point on either solver, see {log}") from None
        if not timestep_stop(run_dir, name):
            raise error
    print(f"# {name}: the default solver stopped the run too, this run once more with Gear's integration")
    spice.run(text.replace(KLU_OPTION, GEAR_OPTION), run_dir, name, timeout=4 * 3600)


def simulate(text, run_dir, name, probes):
    run_deck(text, run_dir, name)
    time, values = spice.read_wrdata(Path(run_dir) / f"{name}.txt")
    if values.shape[1] != len(probes):
        raise InterpBenchError(f"{name}: {values.shape[1]} columns in the data, expected {len(probes)}")
    return time, {probe: values[:, index] for index, probe in enumerate(probes)}


def edges(time, wave, vdd, edge):
    return measure.crossings(time, wave, vdd / 2, edge)


# lock point

def table_delay(entry, code):
    """Delay of a band's committed table at a code, straight in x = 1 / (code + offset) between measured codes."""
    codes = np.asarray(entry["codes"], dtype=float)
    delays = np.asarray(entry["delay"], dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.shape != delays.shape:
        raise InterpBenchError(f"line table: codes {codes.shape} and delays {delays.shape} do not pair")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise InterpBenchError("line table: a delay is missing or not positive")
    if not codes.min() <= code <= codes.max():
        raise InterpBenchError(f"line table: code {code} lies outside the measured {codes.min():.0f} to {codes.max():.0f}")
    order = np.argsort(code_x(codes))
    return float(np.interp(code_x(code), code_x(codes)[order], delays[order]))


def committed_line(corner, folder=None):
    """The corner's committed line table, every band, as {band: {"codes": [...], "delay": [...]}}.

    The table is the model bench's measurement of the line with every tap loaded as in the top (make
    params), held to a fresh measurement by the model bench's drift rows in the same CI run; a missing,
    garbled or stale file fails the bench. The runs at the lock code then correct the code on the top itself.
    """
    from betdll import params

    try:
        table = params.line_table(params.load(corner, folder))
    except params.ParamsError as error:
        raise InterpBenchError(f"model parameters: {error}") from None
    if sorted(table) != list(linebench.BANDS):
        raise InterpBenchError(f"line table: bands {sorted(table)}, expected {list(linebench.BANDS)}")
    for entry in table.values():
        table_delay(entry, SEARCH_CODE)
    return table


def lock_band(delay16, period):
    """Band search's choice: the first band whose delay at code 16 exceeds T."""
    for band in sorted(delay16):
        if not np.isfinite(delay16[band]) or delay16[band] <= 0:
            raise InterpBenchError(f"band {band}: no delay at code {SEARCH_CODE}")
        if delay16[band] > period:
            return band
    raise spice.LineOutOfRange(f"no band is longer than T = {period * 1e9:.3f} ns at code {SEARCH_CODE}")


def code_x(code):
    return 1 / (np.asarray(code, dtype=float) + CODE_OFFSET)


def lock_point(table, period):
    """Band, code and the delay of one code step there for D = T, from the table straight in x between codes."""
    band = lock_band({band: table_delay(entry, SEARCH_CODE) for band, entry in table.items()}, period)
    entry = table[band]
    delays = np.array([table_delay(entry, code) for code in range(256)])
    if not np.all(np.diff(delays) < 0):
        raise InterpBenchError(f"band {band}: the table's delay does not fall with code")
    if period < delays[-1]:
        raise spice.LineOutOfRange(f"band {band} reaches T = {period * 1e9:.3f} ns at no code")
    code = int(np.argmin(np.abs(delays - period)))
    if code <= SEARCH_CODE:
        raise spice.LineOutOfRange(f"band {band} reaches T = {period * 1e9:.3f} ns only at code {code}")
    upper = min(code + 1, 255)
    return band, code, float(delays[code - 1] - delays[upper]) / (upper - code + 1)


def line_delay(time, tap0, tap8, vdd, period, begin):
    """Mean tap8 - tap0 of the edges launched after begin."""
    launched = edges(time, tap0, vdd, "rise")
    errors = measure.phase_errors(launched, edges(time, tap8, vdd, "rise"), period)
    launched = launched[:errors.size]
    kept = errors[launched >= begin]
    if kept.size < 4:
        raise InterpBenchError(f"{kept.size} line edges after {begin * 1e9:.1f} ns, need 4")
    return period + float(np.mean(kept))


# strobe runs

def change_times(period, count, settle=SETTLE_TIME):
    """Pin changes after the settling time, 4T + 5T/64 apart, and the end of the last hold."""
    hold = UPDATE_PERIODS * period + PHASE_STEPS * period / POSITIONS
    first = START + math.ceil(settle / period) * period + CHANGE_PHASE * period
    times = first + hold * np.arange(count)
    return times, float(times[-1] + hold)


def strobe_run(run_dir, name, head, netlist, top, vdd, period, band, code, start, path, probes, steps_per_cycle,
               settle=SETTLE_TIME):
    """The top at one band and code with the strobe position stepped along path from start."""
    changes, stop = change_times(period, len(path), settle)
    inputs = bus_sources(CODE_PINS, [code], [0.0], vdd) + bus_sources(BAND_PINS, [band], [0.0], vdd)
    inputs += bus_sources(POS_PINS, [gray(position) for position in [start] + list(path)], [0.0] + list(changes), vdd)
    text = deck(f"strobe positions {start} then {' '.join(map(str, path))}", head, netlist, top, vdd, period,
                inputs, probes, stop, steps_per_cycle, f"{name}.txt")
    time, waves = simulate(text, run_dir, name, probes)
    return time, waves, changes, stop


def holds(changes, stop, period):
    """(begin, end) of the hold at each position, the first from a period before the first change."""
    bounds = [changes[0] - UPDATE_PERIODS * period] + list(changes) + [stop]
    return list(zip(bounds, bounds[1:]))


def paired_skews(strobe, clock, boundaries, period):
    """Strobe minus the clkout edge before it, for the last strobe edge before each boundary."""
    skews = []
    for begin, end in boundaries:
        inside = strobe[(strobe >= begin) & (strobe < end)]
        if inside.size == 0:
            raise InterpBenchError(f"no strobe edge between {begin:.4g} and {end:.4g} s")
        edge = inside[-1]
        before = clock[clock < edge]
        if before.size == 0 or edge - before[-1] >= period:
            raise InterpBenchError(f"no clkout edge within a period before the strobe edge at {edge:.4g} s")
        skews.append(edge - before[-1])
    return np.array(skews)


def linearity(skews, points=INL_POINTS):
    """INL against the line through the end points, the fine range against the step to the next tap."""
    skews = np.asarray(skews, dtype=float)
    if skews.shape != (points,) or not np.all(np.isfinite(skews)):
        raise InterpBenchError(f"expected {points} finite skews, got {skews!r}")
    position = np.arange(points, dtype=float)
    slope = (skews[-1] - skews[0]) / (points - 1)
    inl = float(np.max(np.abs(skews - skews[0] - slope * position)))
    fit_slope, fit_intercept = np.polyfit(position, skews, 1)
    inl_fit = float(np.max(np.abs(skews - fit_slope * position - fit_intercept)))
    fine_slope = np.polyfit(position[:-1], skews[:-1], 1)[0]
    spacing = skews[-1] - skews[0]
    steps = np.diff(skews)
    return {
        "inl": inl,
        "inl_fit": inl_fit,
        "fine_range": (points - 1) * fine_slope,
        "spacing": spacing,
        "fine_range_error": abs((points - 1) * fine_slope - spacing),
        "dnl": float(np.max(np.abs(steps - slope))),
        "monotonic": bool(np.all(steps > 0)),
    }


def clock_offsets(clock, reference, windows, period):
    """Mean of each clkout edge minus the reference edge before it, over the edges in each window."""
    clock = measure._times("clock", clock)
    reference = measure._times("reference", reference)
    means = []
    for begin, end in windows:
        inside = clock[(clock >= begin) & (clock < end)]
        if inside.size == 0:
            raise InterpBenchError(f"no clkout edge between {begin:.4g} and {end:.4g} s")
        index = np.searchsorted(reference, inside) - 1
        if np.any(index < 0):
            raise InterpBenchError(f"no reference edge before the clkout edge at {inside[0]:.4g} s")
        offsets = inside - reference[index]
        if np.any(offsets >= period) or np.ptp(offsets) > period / 2:
            raise InterpBenchError(f"clkout edges between {begin:.4g} and {end:.4g} s do not pair with the reference")
        means.append(float(np.mean(offsets)))
    return np.array(means)


def clkout_shift(offsets):
    """Largest difference of clkout's mean position between selects."""
    offsets = measure._series("offsets", offsets, 2)
    return float(np.ptp(offsets))


def select_windows(changes, stop, period, start, path, selects=range(8), settle=1):
    """Window of the clkout edges at each strobe select with fine 0, from a period after its change.

    A select held more than once is taken at its last hold, where the line has settled longest.
    """
    positions = [start] + list(path)
    spans = holds(changes, stop, period)
    windows = {}
    for position, (begin, end) in zip(positions, spans):
        sel, fine = select_of(position)
        if fine == 0 and sel in selects:
            windows[sel] = (begin + settle * period, end)
    missing = [sel for sel in selects if sel not in windows]
    if missing:
        raise InterpBenchError(f"the strobe never holds select {missing} at fine 0")
    return [windows[sel] for sel in selects]


def high_times(rises, falls, begin, end):
    """High time of every pulse that rises in [begin, end)."""
    rises = measure._times("rises", rises)
    falls = measure._times("falls", falls)
    inside = rises[(rises >= begin) & (rises < end)]
    if inside.size == 0:
        raise InterpBenchError(f"no rising edge between {begin:.4g} and {end:.4g} s")
    partner = np.searchsorted(falls, inside, side="right")
    if np.any(partner >= falls.size):
        raise InterpBenchError("a pulse has no falling edge")
    following = np.searchsorted(rises, inside, side="right")
    closing = falls[partner]
    if np.any((following < rises.size) & (closing > rises[np.minimum(following, rises.size - 1)])):
        raise InterpBenchError("a pulse has no falling edge before the next rising edge")
    return closing - inside


def quarter_error(strobe, clock, begin, end, position, period):
    """Mean of each strobe edge in [begin, end) minus the clkout edge before it and position T/64."""
    strobe = measure._times("strobe", strobe)
    clock = measure._times("clock", clock)
    inside = strobe[(strobe >= begin) & (strobe < end)]
    if inside.size == 0:
        raise InterpBenchError(f"no strobe edge between {begin:.4g} and {end:.4g} s")
    index = np.searchsorted(clock, inside) - 1
    if np.any(index < 0) or np.any(inside - clock[np.maximum(index, 0)] >= period):
        raise InterpBenchError("a strobe edge has no clkout edge within a period before it")
    return float(np.mean(inside - clock[index] - position * period / POSITIONS))


# retiming

def tap_state_edges(rises, falls, time):
    """Last rise and last fall at or before time; either may be None."""
    rise = rises[rises <= time]
    fall = falls[falls <= time]
    return (rise[-1] if rise.size else None), (fall[-1] if fall.size else None)


def low_begin(rises, falls, time):
    """Start of the low phase around time, or the end of the high phase if the tap is high then."""
    rise, fall = tap_state_edges(rises, falls, time)
    if rise is None and fall is None:
        raise InterpBenchError(f"a tap has no edge before {time:.4g} s")
    if fall is not None and (rise is None or fall > rise):
        return fall
    later = falls[falls > time]
    if later.size == 0:
        raise InterpBenchError(f"a tap that is high at {time:.4g} s never falls")
    return later[0]


def low_end(rises, falls, time):
    """End of the low phase around time, or the start of the high phase if the tap is high then."""
    rise, fall = tap_state_edges(rises, falls, time)
    if rise is None and fall is None:
        raise InterpBenchError(f"a tap has no edge before {time:.4g} s")
    if fall is not None and (rise is None or fall > rise):
        later = rises[rises > time]
        if later.size == 0:
            raise InterpBenchError(f"a tap that is low at {time:.4g} s never rises")
        return later[0]
    return rise


def move_margins(crossings, old, new, rises, falls):
    """Setup and hold of one select change against the taps at the strobe interpolator's inputs.

    Hold is the first select-net crossing after the last fall of the old and new pairs' taps, setup
    the first rise of the new pair's taps after the last crossing. A crossing while a tap is high
    gives a negative margin.
    """
    crossings = measure._series("crossings", crossings)
    old_pair, new_pair = tap_pair(select_of(old)[0]), tap_pair(select_of(new)[0])
    for tap in set(old_pair) | set(new_pair):
        if tap not in rises or tap not in falls:
            raise InterpBenchError(f"no edges of tap input {tap}")
    first, last = crossings.min(), crossings.max()
    fallen = max(low_begin(rises[tap], falls[tap], first) for tap in set(old_pair) | set(new_pair))
    risen = min(low_end(rises[tap], falls[tap], last) for tap in new_pair)
    return risen - last, first - fallen


def select_margins(select_crossings, spans, moves, rises, falls):
    """Setup and hold of each move, with the crossings of every select net inside the move's span."""
    if len(spans) != len(moves):
        raise InterpBenchError(f"{len(spans)} spans for {len(moves)} moves")
    merged = np.sort(np.concatenate([np.asarray(times, dtype=float) for times in select_crossings]))
    setups, hold_margins = [], []
    for (begin, end), (old, new) in zip(spans, moves):
        inside = merged[(merged >= begin) & (merged < end)]
        if inside.size == 0:
            raise InterpBenchError(f"no select net moved between {begin:.4g} and {end:.4g} s ({old} to {new})")
        setup, hold = move_margins(inside, old, new, rises, falls)
        setups.append(setup)
        hold_margins.append(hold)
    return np.array(setups), np.array(hold_margins)


def net_crossings(time, wave, vdd):
    """Every crossing of vdd/2 in either direction; a net that never crosses gives none."""
    times = []
    for edge in ("rise", "fall"):
        try:
            times.append(edges(time, wave, vdd, edge))
        except measure.MeasureError:
            if not np.all(np.isfinite(wave)):
                raise
    return np.sort(np.concatenate(times)) if times else np.array([])


def retiming(time, waves, top, vdd, changes, stop, start, path):
    """Setup and hold of every move of a run, from its select nets and tap inputs."""
    crossings = [net_crossings(time, waves[probe], vdd) for probe in select_probes(top)]
    rises, falls = {}, {}
    for index, probe in enumerate(tap_probes(top), start=1):
        rises[index] = edges(time, waves[probe], vdd, "rise")
        falls[index] = edges(time, waves[probe], vdd, "fall")
    spans = list(zip(changes, list(changes[1:]) + [stop]))
    moves = list(zip([start] + list(path[:-1]), path))
    return select_margins(crossings, spans, moves, rises, falls)


# glitches

def glitch_count(strobe, changes, steps, stop, period):
    """Strobe periods off T by more than T/64 beyond the commanded step, and the periods checked.

    Each period is counted in the interval between pin changes in which its closing edge falls.
    An interval's commanded step (+-T/64 or 0) goes to its period nearest that step, every other
    period of the interval is held to T.
    """
    strobe = measure._times("strobe", strobe, 3)
    changes = measure._times("changes", changes)
    if len(steps) != changes.size:
        raise InterpBenchError(f"{len(steps)} steps for {changes.size} changes")
    periods = np.diff(strobe)
    closing = strobe[1:]
    bounds = list(changes) + [stop]
    unit = period / POSITIONS
    bad = checked = 0
    for step, begin, end in zip(steps, bounds, bounds[1:]):
        if step not in (-1, 0, 1):
            raise InterpBenchError(f"step {step} is not one position")
        errors = periods[(closing >= begin) & (closing < end)] - period
        if errors.size == 0:
            raise InterpBenchError(f"no strobe period ends between {begin:.4g} and {end:.4g} s")
        commanded = np.zeros(errors.size)
        if step:
            commanded[np.argmin(np.abs(errors - step * unit))] = step * unit
        bad += int(np.sum(np.abs(errors - commanded) > unit))
        checked += errors.size
    return bad, checked


def walk_shift(strobe, clock, before, after, period):
    """Movement of the strobe against clkout from its last edge before `before` to its last before `after`.

    Each end is taken as the strobe edge minus the clkout edge before it, and every period that the
    strobe lost against clkout adds T, so 64 steps up give one period.
    """
    strobe = measure._times("strobe", strobe, 2)
    clock = measure._times("clock", clock, 2)
    first = np.searchsorted(strobe, before) - 1
    last = np.searchsorted(strobe, after) - 1
    if first < 0 or last <= first:
        raise InterpBenchError("no strobe edges around the walk")
    first_clock = np.searchsorted(clock, strobe[first]) - 1
    last_clock = np.searchsorted(clock, strobe[last]) - 1
    if first_clock < 0:
        raise InterpBenchError("no clkout edge before the walk")
    skews = strobe[[first, last]] - clock[[first_clock, last_clock]]
    if np.any(skews >= period):
        raise InterpBenchError("a strobe edge has no clkout edge within a period before it")
    lost = (last_clock - first_clock) - (last - first)
    return float(skews[1] - skews[0] + lost * period)


# measurement

def checked_delay(delay, period, code_step, codes, name):
    """The run's line delay, which must lie within the given number of code steps of T."""
    if abs(delay - period) > codes * code_step:
        raise InterpBenchError(f"{name}: D - T = {(delay - period) * 1e12:.1f} ps, over {codes} code steps "
                               f"of {code_step * 1e12:.1f} ps")
    return delay


def corrected(code, delay, period, code_step):
    """Code moved by the delay error over one code step; a long line needs a higher code."""
    return int(np.clip(code + round((delay - period) / code_step), 0, 255))


def secant_code(points, period):
    """Code for D = T on the line through the two measured (code, D) points nearest T, and one code step there.

    The line is taken as straight in x = 1 / (code + offset) between the points, as in table_delay.
    """
    if len({code for code, _ in points}) < 2:
        raise InterpBenchError("two codes are needed for a secant")
    nearest = sorted({code: delay for code, delay in points}.items(), key=lambda point: abs(point[1] - period))[:2]
    (code1, delay1), (code2, delay2) = nearest
    x1, x2 = 1 / (code1 + CODE_OFFSET), 1 / (code2 + CODE_OFFSET)
    slope = (delay1 - delay2) / (x1 - x2)
    if not slope > 0:
        raise InterpBenchError(f"line delay does not fall from code {min(code1, code2)} to {max(code1, code2)}")
    exact = 1 / (x1 + (period - delay1) / slope) - CODE_OFFSET
    code = int(np.clip(round(exact), 0, 255))
    return code, slope / (code + CODE_OFFSET) ** 2


def delay_run(run_dir, name, head, netlist, top, vdd, period, band, code, position):
    """Line delay of the top at one band and code, over the last cycles of a short run from the operating point."""
    inputs = bus_sources(CODE_PINS, [code], [0.0], vdd) + bus_sources(BAND_PINS, [band], [0.0], vdd)
    inputs += bus_sources(POS_PINS, [gray(position)], [0.0], vdd)
    probes = ["v(xdut.tap0)", "v(xdut.tap8)"]
    stop = START + CHECK_CYCLES * period
    text = deck(f"line of the top at band {band} and code {code}", head, netlist, top, vdd, period, inputs, probes,
                stop, STEPS_PER_CYCLE, f"{name}.txt")
    time, waves = simulate(text, run_dir, name, probes)
    return line_delay(time, waves[probes[0]], waves[probes[1]], vdd, period, stop - CHECK_WINDOW * period)


def at_lock(run, found, period, tolerance, name, check=None, attempts=MAX_RUNS):
    """A run at the lock code, moved while its D misses T: by the table's code step after one run,
    along the secant of the runs' own delays after two.

    The table's delays are not mixed into the secant, since they come from the line bench's deck and
    not from the top. With check, short runs of the line find the code and the run itself goes once, at the
    code they end on.
    """
    band, code, code_step = lock_point(found, period)
    points = []
    trial = check or run
    outcomes = {}
    skipped = 0
    while len(points) < attempts:
        # a check that finds no operating point moves one code on, once, without using up an
        # attempt: the search needs a delay near T, not that code, and both solvers have failed
        # the top's operating point at single codes
        try:
            outcome = trial(band, code)
        except OperatingPointError:
            if check is None or skipped:
                raise
            skipped += 1
            print(f"# {name}: no operating point at code {code}, next at code {code + 1}")
            code += 1
            continue
        outcomes[code] = outcome
        delay = outcome if check else outcome["delay"]
        points.append((code, delay))
        if abs(delay - period) <= tolerance * code_step or len(points) == attempts:
            break
        if len(points) == 1:
            moved = corrected(code, delay, period, code_step)
        else:
            moved, code_step = secant_code(points, period)
        if moved == code:
            break
        print(f"# {name}: D - T = {(delay - period) * 1e12:.1f} ps at code {code}, next at code {moved}")
        code = moved
    result = run(band, code) if check else outcomes[code]
    checked_delay(result["delay"], period, code_step, tolerance, name)
    result.update(band=band, code=code, code_step=code_step)
    return result


def settled_window(positions, spans, position, period):
    """Edges at a position with its select loaded: the whole first hold if the run starts there, else
    the last period and a half of its last hold.

    The retiming loads a new select two to three periods after the pins change, and the first edge
    after that is late, so only the end of a later hold is settled.
    """
    held = [index for index, value in enumerate(positions) if value == position]
    if not held:
        raise InterpBenchError(f"the strobe never holds position {position}")
    if held[0] == 0:
        return spans[0]
    begin, end = spans[held[-1]]
    return max(begin, end - 1.5 * period), end


def strobe_figures(time, waves, vdd, period, changes, stop, start, path, top):
    strobe_rise = edges(time, waves["v(strobe_far)"], vdd, "rise")
    strobe_fall = edges(time, waves["v(strobe_far)"], vdd, "fall")
    clock_rise = edges(time, waves["v(clkout_far)"], vdd, "rise")
    clock_fall = edges(time, waves["v(clkout_far)"], vdd, "fall")
    tap0 = edges(time, waves["v(xdut.tap0)"], vdd, "rise")
    positions = [start] + list(path)
    spans = holds(changes, stop, period)

    sequence = list(range(INL_START, INL_START + INL_POINTS))
    firsts = [index for index in range(len(positions)) if positions[index:index + INL_POINTS] == sequence]
    if not firsts:
        raise InterpBenchError("the run does not step through the INL positions one by one")
    inl_spans = spans[firsts[-1]:firsts[-1] + INL_POINTS]
    out = {}
    for edge, strobe, clock in (("rise", strobe_rise, clock_rise), ("fall", strobe_fall, clock_fall)):
        skews = paired_skews(strobe, clock, inl_spans, period)
        out[edge] = dict(linearity(skews), skews=skews)

    windows = select_windows(changes, stop, period, start, path)
    offsets = clock_offsets(clock_rise, tap0, windows, period)
    out["clkout_offsets"] = offsets
    out["clkout_shift"] = clkout_shift(offsets)
    tap8 = edges(time, waves["v(xdut.tap8)"], vdd, "rise")
    out["clkout_shift_tap8"] = clkout_shift(clock_offsets(clock_rise, tap8, windows, period))

    begin, end = settled_window(positions, spans, QUARTER_POSITION, period)
    out["duty"] = 100 * float(np.mean(high_times(strobe_rise, strobe_fall, begin, end))) / period

    # falls count from the first pulse that rises inside the hold, not the one still open at its start
    risen = strobe_rise[strobe_rise >= begin]
    if risen.size == 0:
        raise InterpBenchError(f"no strobe edge after {begin:.4g} s")
    out["fall_quarter"] = quarter_error(strobe_fall, clock_fall, risen[0], end, QUARTER_POSITION, period)
    out["rise_quarter"] = quarter_error(strobe_rise, clock_rise, begin, end, QUARTER_POSITION, period)
    out["delay"] = line_delay(time, waves["v(xdut.tap0)"], waves["v(xdut.tap8)"], vdd, period, changes[0] - 8 * period)
    return out


def inl_run(run_dir, head, netlist, top, vdd, found, walk):
    """400 MHz at the lock code: INL, clkout over the selects, duty; with walk, all 64 steps and glitches."""
    period = 1 / FREQUENCY
    start, path = (WALK_START, WALK_PATH) if walk else (INL_START, CLOCK_PATH + INL_PATH)
    probes = ["v(xdut.tap0)", "v(xdut.tap8)", "v(strobe_far)", "v(clkout_far)"]
    if walk:
        probes += tap_probes(top) + select_probes(top)
    name = "walk" if walk else "inl"

    def run(band, code):
        time, waves, changes, stop = strobe_run(run_dir, name, head, netlist, top, vdd, period, band, code, start,
                                                path, probes, STEPS_PER_CYCLE, STROBE_SETTLE_TIME)
        out = strobe_figures(time, waves, vdd, period, changes, stop, start, path, top)
        if walk:
            strobe = edges(time, waves["v(strobe_far)"], vdd, "rise")
            clock = edges(time, waves["v(clkout_far)"], vdd, "rise")
            moves = list(zip([start] + path[:-1], path))
            steps = [position_step(old, new) for old, new in moves]
            out["glitches"], out["glitch_cycles"] = glitch_count(strobe, changes, steps, stop, period)
            out["walk_shift"] = walk_shift(strobe, clock, changes[0], stop, period)
            out["setup"], out["hold"] = retiming(time, waves, top, vdd, changes, stop, start, path)
        return out

    def check(band, code):
        return delay_run(run_dir, "check", head, netlist, top, vdd, period, band, code, start)

    return at_lock(run, found, period, INL_TOLERANCE_CODES, name, check)


def margin_run(run_dir, head, netlist, top, vdd, found, frequency):
    """Setup and hold of the retiming over the margin path at one frequency."""
    period = 1 / frequency
    probes = ["v(xdut.tap0)", "v(xdut.tap8)", "v(strobe_far)"] + tap_probes(top) + select_probes(top)
    name = f"margin{frequency / 1e6:.0f}"

    def run(band, code):
        time, waves, changes, stop = strobe_run(run_dir, name, head, netlist, top, vdd, period, band, code,
                                                MARGIN_START, MARGIN_PATH, probes, MARGIN_STEPS_PER_CYCLE)
        setup, hold = retiming(time, waves, top, vdd, changes, stop, MARGIN_START, MARGIN_PATH)
        strobe = edges(time, waves["v(strobe_far)"], vdd, "rise")
        moves = list(zip([MARGIN_START] + MARGIN_PATH[:-1], MARGIN_PATH))
        glitches, cycles = glitch_count(strobe, changes, [position_step(*move) for move in moves], stop, period)
        delay = line_delay(time, waves["v(xdut.tap0)"], waves["v(xdut.tap8)"], vdd, period, changes[0] - 8 * period)
        return {"setup": setup, "hold": hold, "glitches": glitches, "glitch_cycles": cycles, "delay": delay}

    return at_lock(run, found, period, MARGIN_TOLERANCE_CODES, name)


BENCH_ERRORS = (spice.SimulationError, spice.LineOutOfRange, InterpBenchError, measure.MeasureError,
                linebench.LineBenchError, OSError)


def worst_margin(margins):
    """Least setup or hold over the moves of every frequency."""
    values = [value for result in margins.values() for part in ("setup", "hold")
              for value in measure._series(part, result[part])]
    if not values:
        raise InterpBenchError("no margin was measured")
    return min(values)


def print_lock(label, result, period):
    print(f"band_{label} = {result['band']}")
    print(f"code_{label} = {result['code']}")
    print(f"delay_error_{label}_ps = {(result['delay'] - period) * 1e12:.1f}")
    print(f"code_step_{label}_ps = {result['code_step'] * 1e12:.2f}")


def print_line(table, corner):
    print(f"# line from the committed model parameters of {corner} (the model bench's table at 400 MHz), which "
          f"sets the first code of each run: delay at code {SEARCH_CODE} and 255 in each band")
    for band, entry in sorted(table.items()):
        for code in (SEARCH_CODE, 255):
            print(f"table_d_b{band}_c{code}_ns = {table_delay(entry, code) * 1e9:.4f}")


def print_margins(margins):
    ps = 1e12
    print(f"# {', '.join(f'margin{frequency / 1e6:.0f}' for frequency in margins)} runs (T/{MARGIN_STEPS_PER_CYCLE}): "
          f"strobe positions {MARGIN_START} then {' '.join(map(str, MARGIN_PATH))}, one step an update")
    # the row needs every frequency; a run that failed leaves only its parts
    if len(margins) == len(MARGIN_FREQUENCIES):
        print(f"select_margin_ps = {worst_margin(margins) * ps:.1f}")
    for frequency, result in margins.items():
        mhz = f"{frequency / 1e6:.0f}"
        print(f"select_setup_{mhz}_ps = {np.min(result['setup']) * ps:.1f}")
        print(f"select_hold_{mhz}_ps = {np.min(result['hold']) * ps:.1f}")
        print(f"margin_glitches_{mhz} = {result['glitches']}")
        print_lock(mhz, result, 1 / frequency)


def print_strobe(strobe, walk):
    ps = 1e12
    if walk:
        print(f"# walk run at 400 MHz (T/{STEPS_PER_CYCLE}): strobe positions {WALK_START} to 63 and back to "
              f"{WALK_START}, one step each 4T + {PHASE_STEPS}T/64")
    else:
        print(f"# inl run at 400 MHz (T/{STEPS_PER_CYCLE}): strobe positions {INL_START}, then every select at "
              f"fine 0 ({' '.join(map(str, CLOCK_PATH))}) in steps of one tap, then {INL_START + 1} to "
              f"{INL_START + INL_POINTS - 1} one step each, changes 4T + {PHASE_STEPS}T/64 apart")
    rise, fall = strobe["rise"], strobe["fall"]
    print(f"inl_ps = {rise['inl'] * ps:.2f}")
    print(f"fall_inl_ps = {fall['inl'] * ps:.2f}")
    print(f"fine_range_error_ps = {rise['fine_range_error'] * ps:.2f}")
    print(f"clkout_shift_ps = {strobe['clkout_shift'] * ps:.2f}")
    print("# clkout_shift_tap8_ps takes clkout against tap8, the tap it is made from, so the line's own drift drops out")
    print(f"clkout_shift_tap8_ps = {strobe['clkout_shift_tap8'] * ps:.2f}")
    if walk:
        print(f"select_glitches = {strobe['glitches']}")
        print(f"select_glitch_cycles = {strobe['glitch_cycles']}")
        print(f"walk_period_error_ps = {(strobe['walk_shift'] - 1 / FREQUENCY) * ps:.2f}")
        print(f"select_setup_walk_ps = {np.min(strobe['setup']) * ps:.1f}")
        print(f"select_hold_walk_ps = {np.min(strobe['hold']) * ps:.1f}")
    print(f"strobe_duty_pct = {strobe['duty']:.2f}")
    print(f"strobe_fall_quarter_error_ps = {strobe['fall_quarter'] * ps:.1f}")
    print(f"strobe_rise_quarter_error_ps = {strobe['rise_quarter'] * ps:.1f}")
    print("# inl_fit_ps is against the best-fit line, the definition of earlier releases")
    print(f"inl_fit_ps = {rise['inl_fit'] * ps:.2f}")
    print(f"fall_inl_fit_ps = {fall['inl_fit'] * ps:.2f}")
    print(f"fine_range_ps = {rise['fine_range'] * ps:.2f}")
    print(f"tap_spacing_ps = {rise['spacing'] * ps:.2f}")
    print(f"dnl_ps = {rise['dnl'] * ps:.2f}")
    print(f"monotonic = {int(rise['monotonic'] and fall['monotonic'])}")
    for sel, offset in enumerate(strobe["clkout_offsets"]):
        print(f"clkout_offset_sel{sel}_ps = {offset * ps:.2f}")
    for edge in ("rise", "fall"):
        for index, value in enumerate(strobe[edge]["skews"]):
            print(f"{edge}_skew{index}_ps = {value * ps:.1f}")
    print_lock("400", strobe, 1 / FREQUENCY)


def measure_interp(corner, run_dir, head, netlist, vdd, walk, margin_frequencies=MARGIN_FREQUENCIES):
    """Margin runs and the 400 MHz run from the committed line table, each printed as it ends; the failures, if any, as text."""
    run_dir = spice.prepare(run_dir)
    top = read_top(TOP.read_text(), INTERP.read_text())
    sources = [TOP, INTERP, ROOT / "circuits" / "selret.sp"]
    print("# circuits: " + ", ".join(f"{path.name} {hashlib.sha1(path.read_bytes()).hexdigest()[:10]}" for path in sources))
    found = committed_line(corner)
    print_line(found, corner)
    failures = []
    margins = {}
    for frequency in margin_frequencies:
        try:
            margins[frequency] = margin_run(run_dir, head, netlist, top, vdd, found, frequency)
        except BENCH_ERRORS as error:
            failures.append(f"margin run at {frequency / 1e6:.0f} MHz: {error}")
    if margins:
        print_margins(margins)
    try:
        print_strobe(inl_run(run_dir, head, netlist, top, vdd, found, walk), walk)
    except BENCH_ERRORS as error:
        failures.append(f"{'walk' if walk else 'inl'} run: {error}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "slow"))
    parser.add_argument("--dir")
    parser.add_argument("--walk", action=argparse.BooleanOptionalAction, default=None,
                        help="step the strobe through all 64 positions (default at tt only)")
    parser.add_argument("--no-margins", action="store_true", help="leave out the margin runs and their row")
    args = parser.parse_args(argv)
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "interp" / args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    walk = args.corner in WALK_CORNERS if args.walk is None else args.walk
    try:
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, args.corner, CELLS)
        failures = measure_interp(args.corner, run_dir, head, netlist, vdd, walk, () if args.no_margins else MARGIN_FREQUENCIES)
    except BENCH_ERRORS as error:
        failures = [str(error)]
    print(f"cpu_s = {linebench.cpu_seconds():.1f}")
    for failure in failures:
        print(f"interpolator bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
