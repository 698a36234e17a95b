"""Bias DAC on the assembled line at one corner: currents, supply sensitivity and code steps."""
import argparse
import hashlib
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from betdll import spice
from betdll.corners import ROOT, corners
from betdll.measure import MeasureError, crossings

CELLS = ["gate", "dline", "tapbuf", "dac"]
LINE = ROOT / "circuits" / "dline.sp"

FREQUENCY = 400e6
STEPS_PER_CYCLE = 100
UPDATE_CYCLES = 4
BAND = 1
TAPS = 9
STROBE_TAP = 2
CODE_PINS = [f"code{bit}" for bit in range(7, -1, -1)]

# the controller's code lands 0.5 ns after clk_upd rises and the dac latch passes it when clk_upd falls
CLOCK_RISE = 1.5e-9
CODE_DELAY = 0.5e-9
CODE_EDGE = 50e-12

# runs of (code, updates held, measured as), each from the operating point at its first code;
# the line drifts for about 100 ns after its operating point and after any large code jump.
# one_lock steps where the loop locks at tt, with about 0.6 of code 128's current
RUNS = {
    "one_lock": [(15, 12, None), (16, 5, "one"), (15, 5, "one")],
    "one_low": [(31, 12, None), (32, 5, "one"), (31, 5, "one")],
    "one_carry": [(127, 12, None), (128, 5, "one"), (127, 5, "one")],
    "full": [(0, 12, None), (255, 10, "full"), (0, 10, "full")],
}
QUARTER = 0.25
FULL_CODES = 255
FULL_SCALE_CHECK = 5e-9
LEVEL_UPDATES = 2
TAIL = 5e-9
SUPPLY_STEP = 0.01


def line_ports(path=LINE):
    """Port names of the dline subcircuit, continuation lines included."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+dline\s+(.*(?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimulationError(f"{path}: no .subckt dline")
    return match.group(1).replace("\n+", " ").split()


def line_instance(ports, band):
    """dline instance with its ports bound by name; band bits are the ports b0, b1 and so on."""
    fixed = {"vdd": "vdd", "vss": "0", "line_in": "line_in", "clk_in": "clk_in", "clk_rep": "clk_rep",
             "ibias": "ibias_line"}
    fixed.update({f"tap{index}": f"tap{index}" for index in range(TAPS)})
    nodes = []
    for port in ports:
        bit = re.fullmatch(r"b(\d+)", port)
        if port in fixed:
            nodes.append(fixed[port])
        elif bit:
            nodes.append(f"band{bit.group(1)}")
        else:
            raise spice.SimulationError(f"dline port {port} has no connection in the dac bench")
    missing = set(fixed) - set(ports)
    if missing:
        raise spice.SimulationError(f"dline lacks ports {sorted(missing)}")
    bits = sorted(int(port[1:]) for port in ports if re.fullmatch(r"b\d+", port))
    return "xline " + " ".join(nodes) + " dline", bits


def includes(head, netlist, line):
    if Path(line).resolve() == Path(netlist).resolve():
        return f".include {head}\n.include {netlist}"
    return f".include {head}\n.include {netlist}\n.include {line}"


def line_file(run_dir, netlist, line_source):
    """The file that defines dline: the netlist when it holds the drawn line, else a copy of line_source.

    The copy keeps every run of the corner on the same line, even if its file changes meanwhile.
    """
    if Path(line_source) == LINE and re.search(r"^\.subckt\s+dline\s", Path(netlist).read_text(),
                                                re.MULTILINE | re.IGNORECASE):
        return Path(netlist)
    line = run_dir / "dline.sp"
    shutil.copy(line_source, line)
    return line


def circuit(vdd, band, band_bits, code_sources, ports):
    """Supply, reference, gates, line with loaded taps and the dac; code sources are supplied."""
    period = 1 / FREQUENCY
    high = period / 2 - 80e-12
    clock_period = UPDATE_CYCLES * period
    band_lines = "\n".join(f"v_band{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in band_bits)
    loads = "\n".join(
        f"xtb{index} vdd 0 tap{index} q{index} tapbuf\nci{index} tap{index} 0 6f\ncq{index} q{index} 0 5f"
        for index in range(1, TAPS)
    )
    return f"""
vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n
* the top's 20 pF of decoupling, so the update edges meet the supply they have there
xdecap1 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u
xdecap2 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u
vref_src ref_src 0 pulse(0 {vdd} 1n 80p 80p {high:.6g} {period:.6g})
rref ref_src ref_in 100
vclk_src clk_src 0 pulse(0 {vdd} {CLOCK_RISE:.6g} 80p 80p {clock_period / 2 - 80e-12:.6g} {clock_period:.6g})
rclk clk_src clk_upd 100
xgl vdd 0 ref_in vdd line_in gate
xgc vdd 0 ref_in 0 clk_in gate
{band_lines}
{line_instance(ports, band)[0]}
{loads}
{code_sources}
vsense ibias_line ibias 0
xdac vdd 0 {' '.join(CODE_PINS)} clk_upd ibias dac
"""


def static_codes(vdd, code):
    return "\n".join(
        f"v_{pin} {pin}_src 0 {vdd * ((code >> (7 - index)) & 1)}\nr_{pin} {pin}_src {pin} 100"
        for index, pin in enumerate(CODE_PINS)
    )


def op_deck(head, netlist, line, vdd, band, band_bits):
    """Operating points at codes 0, 128 and 255, and at 128 with vdd 10 mV either side."""
    cases = [("i_code0", 0, vdd), ("i_code128", 128, vdd), ("i_code255", 255, vdd),
             ("i_low", 128, vdd - SUPPLY_STEP), ("i_high", 128, vdd + SUPPLY_STEP)]
    control = []
    for name, code, supply in cases:
        control.append(f"alter vsup dc = {supply}")
        for index, pin in enumerate(CODE_PINS):
            control.append(f"alter v_{pin} dc = {vdd * ((code >> (7 - index)) & 1)}")
        control += ["op", f"let {name} = i(vsense)", f"print {name}"]
    body = "\n".join(control)
    return f"""dac currents on the line
{includes(head, netlist, line)}
{circuit(vdd, band, band_bits, static_codes(vdd, 0), line_ports(line))}
.control
set num_threads=1
{body}
.endc
.end
""", [name for name, _, _ in cases]


def schedule_times(schedule):
    """Code change times, update times (clk_upd falls) and end of hold for each schedule entry."""
    clock_period = UPDATE_CYCLES / FREQUENCY
    rows = []
    update = 0
    for code, held, kind in schedule:
        change = CLOCK_RISE + update * clock_period + CODE_DELAY
        passed = CLOCK_RISE + update * clock_period + clock_period / 2
        rows.append((code, kind, change, passed, passed + held * clock_period))
        update += held
    return rows


def pwl_codes(vdd, rows):
    lines = []
    for index, pin in enumerate(CODE_PINS):
        level = lambda code: vdd * ((code >> (7 - index)) & 1)
        points = [(0.0, level(rows[0][0]))]
        for previous, row in zip(rows, rows[1:]):
            points += [(row[2], level(previous[0])), (row[2] + CODE_EDGE, level(row[0]))]
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines.append(f"v_{pin} {pin}_src 0 pwl({text})\nr_{pin} {pin}_src {pin} 100")
    return "\n".join(lines)


def tran_deck(head, netlist, line, vdd, band, band_bits, rows, name):
    period = 1 / FREQUENCY
    step = period / STEPS_PER_CYCLE
    # edges launched just before the end of the last hold need time to reach tap8
    stop = rows[-1][4] + TAIL
    probes = ["v(ref_in)", "v(clk_upd)", "i(vsense)"] + [f"v(tap{index})" for index in range(TAPS)]
    return f"""dac code steps on the line
{includes(head, netlist, line)}
{circuit(vdd, band, band_bits, pwl_codes(vdd, rows), line_ports(line))}
.option method=trap
.save {' '.join(probes)}
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {name}.txt {' '.join(probes)}
.endc
.end
""", probes


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need a series of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return array


def edge_chain(rises):
    """Follow every edge of the first node down the chain: its time stamp (mid-flight) and delay.

    Each hop takes the first rise of the next node after the current one, so the chain may be
    longer than a period as long as every hop is shorter.
    """
    if len(rises) < 2:
        raise MeasureError("edge_chain: needs at least two nodes")
    start = _array("rises[0]", rises[0])
    current = start.copy()
    alive = np.ones(start.size, dtype=bool)
    for index, node in enumerate(rises[1:], 1):
        node = _array(f"rises[{index}]", node)
        if np.any(np.diff(node) <= 0):
            raise MeasureError(f"rises[{index}]: not increasing")
        partner = np.searchsorted(node, current, side="right")
        alive &= partner < node.size
        current = np.where(alive, node[np.minimum(partner, node.size - 1)], np.nan)
    if not np.any(alive):
        raise MeasureError("edge_chain: no edge reaches the last node")
    start, end = start[alive], current[alive]
    return (start + end) / 2, end - start


def _levels(time, values, t_update, t_end, window, period=None, phases=1):
    """Start and final levels of a step, one for each phase of the update cycle.

    Samples `period` apart are given phases 0 to phases - 1 in turn, counted from the first
    sample of the start window, so that a disturbance repeating on every update is part of
    both levels and drops out of the error.
    """
    time = _array("time", time, 2)
    values = _array("values", values, 2)
    if time.size != values.size:
        raise MeasureError("time and values differ in length")
    if not (window > 0 and t_update - window >= time[0] and t_update < t_end - window):
        raise MeasureError("step window outside the record")
    if time[-1] < t_end - window / 2:
        raise MeasureError("record ends before the step has been held")
    before_mask = (time >= t_update - window) & (time < t_update)
    final_mask = (time >= t_end - window) & (time < t_end)
    after_mask = (time >= t_update) & (time < t_end)
    if before_mask.sum() < 2 or final_mask.sum() < 2:
        raise MeasureError("too few samples before the step or at its end")
    if phases > 1:
        first = time[before_mask][0]
        phase = np.floor((time - first) / period + 0.5).astype(int) % phases
    else:
        phase = np.zeros(time.size, dtype=int)
    for mask in (before_mask, final_mask):
        if np.bincount(phase[mask], minlength=phases).min() == 0:
            raise MeasureError("a phase of the update cycle has no sample before the step or at its end")
    before = np.array([values[before_mask & (phase == k)].mean() for k in range(phases)])
    final = np.array([values[final_mask & (phase == k)].mean() for k in range(phases)])
    return time, values, before[phase], final[phase], before_mask, after_mask


def step_response(time, values, t_update, t_end, window, tolerance=QUARTER, period=None, phases=1):
    """Figures of one step of a sampled trace, from the update at t_update to t_end.

    The start and final levels are means over `window` before the update and before t_end, taken
    for each phase of the update cycle when phases > 1. Returns the step, the wrong-way excursion
    and the overshoot as fractions of the step, the ripple of the final levels over the phases,
    the time after the update at which the trace enters the tolerance band for good
    (interpolated) and whether it did so before the last sample. A trace still outside the band
    at its last sample gets the whole hold as its settling time, a lower bound.
    """
    time, values, before, final, before_mask, after_mask = _levels(
        time, values, t_update, t_end, window, period, phases)
    step = float(np.mean(final[after_mask] - before[after_mask]))
    if step == 0:
        raise MeasureError("the step is zero")
    moved = (values[after_mask] - before[after_mask]) / step
    wrong_way = max(0.0, -moved.min())
    overshoot = max(0.0, ((values[after_mask] - final[after_mask]) / step).max())
    ripple = float(np.ptp(final))

    # the last sample before the update is outside the band by construction
    last_before = np.flatnonzero(before_mask)[-1]
    span = np.concatenate(([last_before], np.flatnonzero(after_mask)))
    error = np.abs(values[span] - final[span])
    band = tolerance * abs(step)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        raise MeasureError("the start value lies inside the tolerance band")
    last = outside[-1]
    settled = last < span.size - 1
    if settled:
        t0, t1 = time[span[last]], time[span[last + 1]]
        e0, e1 = error[last], error[last + 1]
        entered = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    else:
        entered = t_end
    return dict(step=step, wrong_way=wrong_way, overshoot=overshoot, ripple=ripple,
                settle=max(0.0, entered - t_update), settled=settled)


def excursion(time, values, t_update, t_end, window, period=None, phases=1):
    """Largest distance of the trace after the update outside the interval between start and final."""
    time, values, before, final, _, after_mask = _levels(time, values, t_update, t_end, window, period, phases)
    after = values[after_mask]
    low = np.minimum(before, final)[after_mask]
    high = np.maximum(before, final)[after_mask]
    return float(max(0.0, (after - high).max(), (low - after).max()))


def error_at(time, values, t_update, t_end, window, delay):
    """Distance from the final level, as a fraction of the step, `delay` after the update."""
    time, values, before, final, _, _ = _levels(time, values, t_update, t_end, window)
    if not t_update + delay < t_end:
        raise MeasureError("error_at: the time lies beyond the hold")
    return abs(float(np.interp(t_update + delay, time, values)) - final[0]) / abs(final[0] - before[0])


def cycle_means(time, values, start, period, count):
    """Mean of a waveform over `count` whole periods from `start`, by the trapezoid rule."""
    time = _array("time", time, 2)
    values = _array("values", values, 2)
    if time.size != values.size:
        raise MeasureError("time and values differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    edges = start + period * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("cycles outside the record")
    means = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time > low) & (time < high)
        grid = np.concatenate(([low], time[inside], [high]))
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / period)
    return edges[:-1] + period / 2, np.array(means)


def wrong_way_count(items, limit=QUARTER):
    """Number of steps that move the wrong way by more than limit on either edge."""
    if not items:
        raise MeasureError("no steps to count")
    return len({item["name"] for item in items if item["wrong_way"] > limit})


def worst(items, key):
    """Item with the largest value of key; raises on an empty list."""
    if not items:
        raise MeasureError("no steps to compare")
    return max(items, key=lambda item: item[key])


def analyse(t, values, vdd, rows):
    """Step figures from the transient columns (ref_in, clk_upd, i(vsense), tap0 to tap8)."""
    period = 1 / FREQUENCY
    rises = [crossings(t, values[:, 3 + index], vdd / 2, "rise") for index in range(TAPS)]
    falls = [crossings(t, values[:, 3 + index], vdd / 2, "fall") for index in range(TAPS)]
    ref = crossings(t, values[:, 0], vdd / 2, "rise")
    clock_falls = crossings(t, values[:, 1], vdd / 2, "fall")
    traces = {"rise": edge_chain(rises), "fall": edge_chain(falls)}
    strobe = edge_chain([ref] + rises[:STROBE_TAP + 1])

    # the line's own switching ripples the sink current every period, so it is averaged per period
    cycles = int((t[-1] - ref[0]) / period) - 1
    current = cycle_means(t, values[:, 2], ref[0], period, cycles)

    window = LEVEL_UPDATES * UPDATE_CYCLES * period
    cycle = dict(period=period, phases=UPDATE_CYCLES)
    one, full = [], []
    for code_from, (code, kind, change, passed, end) in zip([r[0] for r in rows], rows[1:]):
        if kind is None:
            continue
        # the update is the clk_upd fall that passes the new code
        nearest = clock_falls[np.argmin(np.abs(clock_falls - passed))]
        if abs(nearest - passed) > period / 4:
            raise MeasureError(f"no clk_upd fall near {passed * 1e9:.2f} ns")
        # full-scale steps settle to a quarter of the mean one-code step
        tolerance = QUARTER if kind == "one" else QUARTER / FULL_CODES
        if kind == "one":
            glitch = excursion(strobe[0], strobe[1], nearest, end, window, **cycle)
        for edge, (stamp, delay) in traces.items():
            figures = step_response(stamp, delay, nearest, end, window, tolerance, **cycle)
            figures.update(name=f"{code_from}_{code}", edge=edge, start=nearest, end=end)
            if kind == "one":
                figures["strobe"] = glitch
                one.append(figures)
            else:
                figures["error_5ns"] = error_at(stamp, delay, nearest, end, window, FULL_SCALE_CHECK) * FULL_CODES
                full.append(figures)
        sink = step_response(current[0], current[1], nearest, end, window, tolerance, **cycle)
        sink.update(name=f"{code_from}_{code}", edge="current")
        (one if kind == "one" else full).append(sink)
    return one, full


def simulate(deck, run_dir, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, run_dir, name, timeout=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def step_runs(run_dir, head, netlist, line, vdd, band, band_bits, runs):
    one, full, cpu = [], [], 0.0
    for name, schedule in runs.items():
        rows = schedule_times(schedule)
        deck, probes = tran_deck(head, netlist, line, vdd, band, band_bits, rows, name)
        _, cpu_run = simulate(deck, run_dir, name)
        cpu += cpu_run
        t, values = spice.read_wrdata(run_dir / f"{name}.txt")
        if values.shape[1] != len(probes):
            raise spice.SimulationError(f"{name}.txt has {values.shape[1]} columns, expected {len(probes)}")
        run_one, run_full = analyse(t, values, vdd, rows)
        one += run_one
        full += run_full
    return one, full, cpu


def nearest_one_code_run(code):
    """The one-code run whose step lies nearest a code (15 to 16, 31 to 32 or 127 to 128)."""
    if not 0 <= code <= FULL_CODES or code != int(code):
        raise ValueError(f"code {code!r} is not a DAC code")
    ones = {name: [step for step, _, kind in schedule] for name, schedule in RUNS.items() if name.startswith("one")}
    return min(ones, key=lambda name: min(abs(code - step) for step in ones[name]))


def one_code_settle(corner, run_dir, band, line_source=LINE, names=None):
    """Worst settling of the line delay after a one-code step, in s.

    Every one-code run (15 to 16, 31 to 32 and 127 to 128, both ways) by default, or the runs named.
    """
    vdd = corners()[corner]["vdd"]
    run_dir = spice.prepare(run_dir)
    head, netlist = spice.corner_files(run_dir, corner, CELLS)
    line = line_file(run_dir, netlist, line_source)
    _, band_bits = line_instance(line_ports(line), band)
    if band >> len(band_bits):
        raise spice.SimulationError(f"band {band} needs more than {len(band_bits)} band bits")
    runs = {name: schedule for name, schedule in RUNS.items() if name.startswith("one")}
    if names is not None:
        unknown = sorted(set(names) - set(runs))
        if unknown or not names:
            raise ValueError(f"one-code runs {unknown or 'none'} are not among {sorted(runs)}")
        runs = {name: runs[name] for name in names}
    one, _, _ = step_runs(run_dir, head, netlist, line, vdd, band, band_bits, runs)
    return worst([item for item in one if item["edge"] != "current"], "settle")["settle"]


def run(corner, run_dir, band=BAND, netlist_override=None, line_source=LINE):
    vdd = corners()[corner]["vdd"]
    run_dir = spice.prepare(run_dir)
    head, netlist = spice.corner_files(run_dir, corner, CELLS)
    if netlist_override:
        netlist = Path(netlist_override).resolve()

    line = line_file(run_dir, netlist, line_source)
    _, band_bits = line_instance(line_ports(line), band)
    if band >> len(band_bits):
        raise spice.SimulationError(f"band {band} needs more than {len(band_bits)} band bits")

    deck, names = op_deck(head, netlist, line, vdd, band, band_bits)
    log, cpu_op = simulate(deck, run_dir, "currents")
    current = spice.measures(log, names)
    for name, value in current.items():
        if not value > 0:
            raise spice.SimulationError(f"{name} = {value}: the dac sinks no current from the line")

    one, full, cpu = step_runs(run_dir, head, netlist, line, vdd, band, band_bits, RUNS)
    cpu += cpu_op

    line_one = [item for item in one if item["edge"] != "current"]
    line_full = [item for item in full if item["edge"] != "current"]
    sink_one = [item for item in one if item["edge"] == "current"]
    sink_full = [item for item in full if item["edge"] == "current"]
    out = {
        "band": band,
        "i_min_ua": current["i_code0"] * 1e6,
        "i_mid_ua": current["i_code128"] * 1e6,
        "i_max_ua": current["i_code255"] * 1e6,
        "span": current["i_code255"] / current["i_code0"],
        "supply_sensitivity_pct_per_10mv":
            abs(current["i_high"] - current["i_low"]) / 2 / current["i_code128"] * 100,
        "step_wrong_way": wrong_way_count(line_one),
        "step_wrong_way_pct": worst(line_one, "wrong_way")["wrong_way"] * 100,
        "step_overshoot_pct": worst(line_one, "overshoot")["overshoot"] * 100,
        "settle_ns": worst(line_one, "settle")["settle"] * 1e9,
        "settled": int(all(item["settled"] for item in line_one)),
        "full_scale_settle_ns": worst(line_full, "settle")["settle"] * 1e9,
        "full_scale_settled": int(all(item["settled"] for item in line_full)),
        "full_scale_error_5ns_lsb": worst(line_full, "error_5ns")["error_5ns"],
        "strobe_glitch_ps": worst(line_one, "strobe")["strobe"] * 1e12,
        "update_ripple_ps": worst(line_one, "ripple")["ripple"] * 1e12,
        "sink_settle_ns": worst(sink_one, "settle")["settle"] * 1e9,
        "sink_overshoot_pct": worst(sink_one, "overshoot")["overshoot"] * 100,
        "sink_wrong_way_pct": worst(sink_one, "wrong_way")["wrong_way"] * 100,
        "sink_full_scale_settle_ns": worst(sink_full, "settle")["settle"] * 1e9,
    }
    for item in one + full:
        key = f"{item['name']}_{item['edge']}"
        unit, scale = ("ua", 1e6) if item["edge"] == "current" else ("ps", 1e12)
        out[f"step_{key}_{unit}"] = item["step"] * scale
        out[f"settle_{key}_ns"] = item["settle"] * 1e9
        out[f"overshoot_{key}_pct"] = item["overshoot"] * 100
        out[f"wrong_way_{key}_pct"] = item["wrong_way"] * 100
    out["dac_cpu_s"] = cpu
    return out, hashlib.md5(line.read_bytes()).hexdigest()[:8]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--netlist", help="cells netlist in place of the one built from circuits/ (outside signoff)")
    parser.add_argument("--line", default=str(LINE), help="dline file in place of circuits/dline.sp (outside signoff)")
    args = parser.parse_args()
    run_dir = Path(args.dir or ROOT / "build" / "dac" / args.corner)
    try:
        out, line_digest = run(args.corner, run_dir, args.band, args.netlist, args.line)
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# dac on the assembled line at {args.corner}, band {args.band}, {FREQUENCY / 1e6:.0f} MHz reference; "
          f"line delay from tap0 to tap8 on rising and falling edges, strobe at tap{STROBE_TAP}; "
          f"dline.sp md5 {line_digest}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sum(os.times()[:4]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
