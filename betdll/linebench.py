"""Delay line bench: delay against band and code, settling, high time lost along the line, and tap spacing under mismatch."""
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from betdll import blocks, measure, params, spice
from betdll.corners import ROOT, corners

CELLS = ["gate", "dline", "tapbuf", "dac"]
HIERARCHY = []
CODES = (0, 16, 48, 96, 160, 255)
BANDS = (0, 1, 2, 3)
TAPS = 9
UPDATE_PERIODS = 4
STEPS_PER_CYCLE = 50
EDGE = 80e-12

PERIOD = 2.5e-9
F_LOW, F_HIGH = 300e6, 533e6
SETTLE_PERIOD = 1 / F_HIGH

# band search must fail at 250 MHz on the fast corner. Band 3's delay at low codes grows with the
# reference period (its slow falling edge has not settled when the next edge enters at 400 MHz),
# so the floor is read from band 3 run at 250 MHz itself
FLOOR_PERIOD = 4e-9
FLOOR_BAND = 3
FLOOR_CORNERS = ("fast",)

FIRST_UPDATES = 4
SEGMENT_UPDATES = 3
AVERAGE_CYCLES = 3
SETTLE_HOLD_UPDATES = 12
STEP_UPDATES = 3
SEARCH_CODE = 16
STEP_CODE = 20
# code 0 to 255 in three steps: in one jump the line's delay falls by up to 1.5 ns within a few ns
# at slow in band 3, and the falling edge of a 400 MHz pulse catches up with its rising edge
LINE_SEGMENTS = ((0, 4), (48, 3), (128, 3), (255, 6))
LINE_HOLD_UPDATES = 8

TAPS_EDGE = 8
CODE_OFFSET = 283
SPREAD_BANDS = (1, 2)
SPREAD_LIMIT = 20e-12

# duty run at 533 MHz: each band and code held 8 updates, and the high times read over the last
# AVERAGE_CYCLES periods of the hold. after a jump of 80 codes the loss still moved 17 ps an update
# at the fifth update, and was within 2 ps of its end value from the sixth on after a band switch
DUTY_HOLD_UPDATES = 8

CODE_PINS = [f"code{bit}" for bit in range(7, -1, -1)]

# package and the top's 20 pF of gate decoupling
SUPPLY = """vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n
xdecap1 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u
xdecap2 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u"""
PROBES = [f"tap{index}" for index in range(TAPS)] + ["clks", "tapg8"]


class LineBenchError(ValueError):
    pass


# deck

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def includes(head, netlist):
    lines = [f".include {head}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in HIERARCHY]
    return "\n".join(lines)


def pwl(levels, times, vdd, edge=50e-12):
    """PWL text for a logic level that holds levels[i] from times[i] on."""
    points = [(0.0, levels[0] * vdd)]
    for previous, level, start in zip(levels, levels[1:], times[1:]):
        if level != previous:
            points.append((start, previous * vdd))
            points.append((start + edge, level * vdd))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def sampler_pins(node):
    """Eight sampler pins on a sampler gate, first inverters real and their gates lumped.

    A data gate carries one sampler's tap input and seven clock-pin dummies, and the clock gate
    carries the clock inputs of all eight samplers, so each sees eight pins. The 1.5 fF on the pin
    stands for the Miller charge that the lumped gates lack, as on the top's data gates.
    """
    return "\n".join([
        f"xpin_{node}_p1 {node}_pin {node} vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u",
        f"xpin_{node}_n1 {node}_pin {node} 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u",
        f"xpin_{node}_p2 vdd {node}_pin vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u",
        f"xpin_{node}_n2 0 {node}_pin 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u",
        f"xpin_{node}_w {node}_pin 0 cparasitic c=40f",
        f"xpin_{node}_c {node} 0 cparasitic c=1.5f",
    ])


# the drawn line keeps its second replica stage; the top holds its input low through this device
CLOCK_TIE = "xtie_clk clk_in vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u"


def tap_loads():
    """Every tap drives three tap buffers (sampler, strobe, clkout), as in the top.

    Each sampler buffer drives a gate held on and eight pins. tap0's gate output stands for clks
    and tap8's for tapg8, the sampler pins that the clock skew compares.
    """
    lines = []
    for index in range(TAPS):
        node = f"tap{index}"
        pin = "clks" if index == 0 else f"tapg{index}"
        lines.append(f"xsb_{node} vdd 0 {node} {node}_s tapbuf")
        lines.append(f"xsg_{node} vdd 0 {node}_s vdd {pin} gate")
        lines.append(sampler_pins(pin))
        lines.append(f"xib_{node} vdd 0 {node} {node}_i tapbuf")
        lines.append(f"xkb_{node} vdd 0 {node} {node}_k tapbuf")
    return "\n".join(lines)


def line_deck(head, netlist, vdd, period, schedule, stop, data="line.txt"):
    """A running line whose band and code follow schedule, a list of (update, band, code)."""
    update = UPDATE_PERIODS * period
    start = 0.2e-9
    times = [start + count * update + 0.1e-9 for count, _, _ in schedule]
    times[0] = 0.0
    bands = [band for _, band, _ in schedule]
    codes = [code for _, _, code in schedule]
    sources = []
    for index, pin in enumerate(CODE_PINS):
        levels = [bits(code, 8)[index] for code in codes]
        sources.append(f"v_{pin} {pin}_src 0 {pwl(levels, times, vdd)}")
        sources.append(f"r_{pin} {pin}_src {pin} 100")
    for bit, pin in ((0, "band0"), (1, "band1")):
        levels = [(band >> bit) & 1 for band in bands]
        sources.append(f"v_{pin} {pin}_src 0 {pwl(levels, times, vdd)}")
        sources.append(f"r_{pin} {pin}_src {pin} 100")
    high = period / 2 - EDGE
    step = period / STEPS_PER_CYCLE
    return f"""line delay against band and code
{includes(head, netlist)}

{SUPPLY.format(vdd=vdd)}

vref_src ref_src 0 pulse(0 {vdd} {start:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {period:.6g})
rref ref_src ref 100
vupd_src upd_src 0 pulse(0 {vdd} {start:.6g} {EDGE:.6g} {EDGE:.6g} {update / 2 - EDGE:.6g} {update:.6g})
rupd upd_src clk_upd 100
{chr(10).join(sources)}

xgate_line vdd 0 ref vdd line_in gate
{CLOCK_TIE}
xdac vdd 0 {' '.join(CODE_PINS)} clk_upd ibias dac
xline vdd 0 line_in clk_in {' '.join(f'tap{index}' for index in range(TAPS))} clk_rep ibias band0 band1 dline
{tap_loads()}

.option method=trap
.save {' '.join(f'v({node})' for node in PROBES)}
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data} {' '.join(f'v({node})' for node in PROBES)}
.endc
.end
"""


# edge lists

def edge_chains(tap_rises, max_stage):
    """tap0 rise times and the delay of every later tap behind it, one row an edge.

    Each tap's rise is paired with the first rise of the next tap after it, which holds while
    every stage is faster than max_stage (half the period or less). Edges whose chain runs off
    the end of the record are dropped.
    """
    if len(tap_rises) != TAPS:
        raise LineBenchError(f"edge_chains: {len(tap_rises)} taps, need {TAPS}")
    max_stage = measure._positive("max_stage", max_stage)
    rises = [measure._times(f"tap{index}", tap_rises[index]) for index in range(TAPS)]
    position = rises[0]
    offsets = np.zeros((position.size, TAPS - 1))
    valid = np.ones(position.size, dtype=bool)
    for index in range(1, TAPS):
        partner = np.searchsorted(rises[index], position, side="right")
        inside = partner < rises[index].size
        valid &= inside
        later = np.where(valid, rises[index][np.minimum(partner, rises[index].size - 1)], position)
        stage = later - position
        if np.any(stage[valid] > max_stage):
            raise LineBenchError(f"edge_chains: a stage into tap{index} takes over {max_stage:.3g} s")
        position = later
        offsets[:, index - 1] = stage
    if not np.any(valid):
        raise LineBenchError("edge_chains: no edge reaches tap8")
    return rises[0][valid], np.cumsum(offsets[valid], axis=1)


def window_mean(starts, values, begin, end, minimum):
    """Mean of the rows of values whose tap0 rise lies in [begin, end)."""
    inside = (starts >= begin) & (starts < end)
    if np.count_nonzero(inside) < minimum:
        raise LineBenchError(f"window {begin:.4g} to {end:.4g} s holds {np.count_nonzero(inside)} edges, need {minimum}")
    return values[inside].mean(axis=0)


def path_delay(source_rises, pin_rises, name):
    """Mean delay from each source rise to the nearest pin rise."""
    source = measure._times(f"{name} source rises", source_rises)
    pin = measure._times(f"{name} pin rises", pin_rises, 2)
    index = np.clip(np.searchsorted(pin, source), 1, pin.size - 1)
    before, after = pin[index - 1], pin[index]
    nearest = np.where(np.abs(before - source) <= np.abs(after - source), before, after)
    return float(np.mean(nearest - source))


def skew(rises):
    """Clock path (tap0 to clks) less data path (tap8 to tapg8), from rise lists in PROBES order.

    The model places the clock at tap0 plus this skew against the taps, as seen at the sampler pins.
    """
    if len(rises) != len(PROBES):
        raise LineBenchError(f"skew: {len(rises)} rise lists, need {len(PROBES)}")
    return (path_delay(rises[0], rises[PROBES.index("clks")], "clock")
            - path_delay(rises[TAPS - 1], rises[PROBES.index("tapg8")], "data"))


def settle_time(starts, delays, change, tolerance, tail):
    """Time from change until every later delay lies within tolerance of the mean of the last tail."""
    starts = measure._times("starts", starts)
    delays = measure._series("delays", delays)
    measure._same_length(("starts", starts), ("delays", delays))
    tolerance = measure._positive("tolerance", tolerance)
    after = starts >= change
    if np.count_nonzero(after) < tail + 1:
        raise LineBenchError(f"settle_time: {np.count_nonzero(after)} edges after the change, need {tail + 1}")
    times, values = starts[after], delays[after]
    final = values[-tail:].mean()
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size and outside[-1] >= values.size - tail:
        raise LineBenchError("settle_time: the line is still moving at the end of the hold")
    if not outside.size:
        return 0.0
    return float(times[outside[-1] + 1] - change)


def update_mean(starts, delays, width=UPDATE_PERIODS):
    """Mean of each run of width consecutive edges, stamped with the last edge of the run.

    The DAC's latch clock and the clock path ripple the delay from edge to edge within an
    update, and the loop samples once an update, so settling is judged on this mean.
    """
    starts = measure._times("starts", starts)
    delays = measure._series("delays", delays)
    measure._same_length(("starts", starts), ("delays", delays))
    if starts.size < width:
        raise LineBenchError(f"update_mean: {starts.size} edges, need {width}")
    kernel = np.ones(width) / width
    return starts[width - 1:], np.convolve(delays, kernel, mode="valid")


def high_times(t, values, vdd, begin, end):
    """Mean high time of each probe over its pulses that rise in [begin, end).

    Each rise is paired with the first fall after it, which must come before the probe's next
    rise; a window without a whole pulse on some probe raises.
    """
    begin, end = measure._scalar("begin", begin), measure._scalar("end", end)
    if end <= begin:
        raise LineBenchError(f"high_times: window {begin:.4g} to {end:.4g} s is empty")
    highs = []
    for index in range(values.shape[1]):
        rises = measure.crossings(t, values[:, index], vdd / 2, "rise")
        falls = measure.crossings(t, values[:, index], vdd / 2, "fall")
        widths = []
        for number, rise in enumerate(rises):
            if not begin <= rise < end:
                continue
            later = falls[falls > rise]
            following = rises[number + 1] if number + 1 < rises.size else np.inf
            if later.size and later[0] < following:
                widths.append(later[0] - rise)
        if not widths:
            raise LineBenchError(f"high_times: probe {index} has no whole pulse from {begin:.4g} to {end:.4g} s")
        highs.append(float(np.mean(widths)))
    return np.array(highs)


def duty_loss(t, values, vdd, begin, end):
    """High time lost from tap0 to tap8 (tap0's mean high time less tap8's) over a window.

    Positive when tap8's pulses are shorter; the mean over the window stands for each pulse,
    since the line holds its band and code through it.
    """
    highs = high_times(t, values[:, :TAPS], vdd, begin, end)
    return float(highs[0] - highs[TAPS - 1])


def in_range(codes, delays, short=1 / F_HIGH, long=1 / F_LOW):
    """The codes whose delay lies inside the line's range of periods, [short, long]."""
    codes = measure._series("codes", codes)
    delays = measure._series("delays", delays)
    measure._same_length(("codes", codes), ("delays", delays))
    return [int(code) for code, delay in zip(codes, delays) if short <= delay <= long]


def capture_codes(codes, delays, period):
    """The codes whose delay lies in the capture range at a period, T to 1.5 T, where the loop works."""
    period = measure._positive("period", period)
    return in_range(codes, delays, period, 1.5 * period)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = measure._series("values", values)
    return float(values[np.argmax(np.abs(values))])


# runs

def simulate(deck, run_dir, name):
    spice.run(deck, run_dir, name)
    t, values = spice.read_wrdata(Path(run_dir) / f"{name}.txt")
    if values.shape[1] != len(PROBES):
        raise LineBenchError(f"{name}: {values.shape[1]} probes in the data, expected {len(PROBES)}")
    return t, values


def rises_of(t, values, vdd):
    return [measure.crossings(t, values[:, index], vdd / 2, "rise") for index in range(values.shape[1])]


def characterise(run_dir, head, netlist, vdd, period, band, codes=CODES):
    """Settled delay and taps of one band at each code, from one run that steps the DAC code.

    Run it at 400 MHz or below. At 533 MHz band 3 at low codes is longer than 1.5 periods, the
    clock's high time can close up along the line and lose edges, which edge_chains reports.
    """
    codes = tuple(int(code) for code in codes)
    if not codes or any(not 0 <= code <= 255 for code in codes):
        raise LineBenchError(f"codes {codes} must lie in 0 to 255")
    if band not in BANDS:
        raise LineBenchError(f"band {band} is not one of {BANDS}")
    starts = [0] + [FIRST_UPDATES + index * SEGMENT_UPDATES for index in range(1, len(codes))]
    schedule = [(update, band, code) for update, code in zip(starts, codes)]
    update = UPDATE_PERIODS * period
    ends = starts[1:] + [starts[-1] + SEGMENT_UPDATES]
    stop = 0.2e-9 + ends[-1] * update + period / 2

    name = f"line_b{band}"
    t, values = simulate(line_deck(head, netlist, vdd, period, schedule, stop, f"{name}.txt"), run_dir, name)
    rises = rises_of(t, values, vdd)
    tap0, taps = edge_chains(rises[:TAPS], period / 2)

    delay, rows, drift = [], [], []
    for end in ends:
        finish = 0.2e-9 + end * update
        last = window_mean(tap0, taps, finish - AVERAGE_CYCLES * period, finish, AVERAGE_CYCLES - 1)
        before = window_mean(tap0, taps, finish - 2 * AVERAGE_CYCLES * period, finish - AVERAGE_CYCLES * period,
                             AVERAGE_CYCLES - 1)
        rows.append(np.concatenate(([0.0], last)))
        delay.append(last[-1])
        drift.append(last[-1] - before[-1])
    return {
        "codes": np.array(codes),
        "delay": np.array(delay),
        "taps": np.array(rows)[:, 1:],
        "clock_skew": skew(rises),
        "drift": np.array(drift),
    }


def table(run_dir, head, netlist, vdd, period, codes=CODES):
    return {band: characterise(run_dir, head, netlist, vdd, period, band, codes) for band in BANDS}


def settle_schedule():
    """Reset at band 0 and code 255, the jump to code 16, then each band switch at code 16.

    Each hold ends with a few updates at code 20, which give the size of one code step.
    """
    schedule = [(0, 0, 255)]
    events = []
    update = FIRST_UPDATES
    for band in BANDS:
        events.append((update, band))
        schedule.append((update, band, SEARCH_CODE))
        update += SETTLE_HOLD_UPDATES
        schedule.append((update, band, STEP_CODE))
        update += STEP_UPDATES
    return schedule, events, update


def settle_updates(run_dir, head, netlist, vdd):
    """Updates at 533 MHz until the line is within one code step of its final delay, worst event.

    The run itself is at 400 MHz. At 533 MHz band 3 at code 16 is near two periods long at
    fast, and the high time drifts along the line until pulses merge.
    """
    period = PERIOD
    update = UPDATE_PERIODS * period
    schedule, events, end = settle_schedule()
    stop = 0.2e-9 + end * update + period / 2
    t, values = simulate(line_deck(head, netlist, vdd, period, schedule, stop, "settle.txt"), run_dir, "settle")
    tap0, taps = edge_chains(rises_of(t, values, vdd)[:TAPS], period / 2)
    delays = taps[:, -1]

    worst = 0.0
    for count, band in events:
        change = 0.2e-9 + count * update
        hold_end = change + SETTLE_HOLD_UPDATES * update
        step_end = hold_end + STEP_UPDATES * update
        at_search = window_mean(tap0, delays[:, None], hold_end - AVERAGE_CYCLES * period, hold_end, AVERAGE_CYCLES - 1)[0]
        at_step = window_mean(tap0, delays[:, None], step_end - AVERAGE_CYCLES * period, step_end, AVERAGE_CYCLES - 1)[0]
        tolerance = abs(at_search - at_step) / (STEP_CODE - SEARCH_CODE)
        if tolerance <= 0:
            raise LineBenchError(f"band {band}: no delay step between codes {SEARCH_CODE} and {STEP_CODE}")
        inside = tap0 < hold_end
        starts, means = update_mean(tap0[inside], delays[inside])
        elapsed = settle_time(starts, means, change, tolerance, AVERAGE_CYCLES)
        worst = max(worst, math.ceil(elapsed / (UPDATE_PERIODS * SETTLE_PERIOD) - 1e-9))
    return float(worst)


def band_run(run_dir, head, netlist, vdd, band, period=PERIOD):
    """One band: its search step, its settling, and its delay at codes 16, 0 and 255.

    The run starts where band search comes from (code 255 in band 0, else code 16 in the band
    below), switches to code 16 in this band and holds, then steps to code 0 and up to code 255
    through codes 48 and 128.
    The bias takes about 5 ns to follow a code step, so each code is held for several updates
    and the small step comes first. The settling is counted in updates at 533 MHz. The run
    itself is at 400 MHz because band 3 at code 0 is longer than 1.5 periods at 533 MHz.
    The floor run passes a period of its own.
    """
    update = UPDATE_PERIODS * period
    before = (0, 255) if band == 0 else (band - 1, SEARCH_CODE)
    schedule = [(0, *before), (FIRST_UPDATES, band, SEARCH_CODE)]
    count = FIRST_UPDATES + LINE_HOLD_UPDATES
    ends = [count]
    for code, updates in LINE_SEGMENTS:
        schedule.append((count, band, code))
        count += updates
        ends.append(count)
    stop = 0.2e-9 + count * update + period / 2

    name = f"band{band}" if period == PERIOD else f"band{band}_{round(1e-6 / period)}mhz"
    t, values = simulate(line_deck(head, netlist, vdd, period, schedule, stop, f"{name}.txt"), run_dir, name)
    return band_figures(t, values, vdd, band, ends, period)


def band_schedule_ends():
    ends = [FIRST_UPDATES + LINE_HOLD_UPDATES]
    for _, updates in LINE_SEGMENTS:
        ends.append(ends[-1] + updates)
    return ends


def band_figures(t, values, vdd, band, ends=None, period=PERIOD):
    update = UPDATE_PERIODS * period
    ends = ends or band_schedule_ends()
    rises = rises_of(t, values, vdd)
    tap0, taps = edge_chains(rises[:TAPS], period / 2)

    codes = (SEARCH_CODE,) + tuple(code for code, _ in LINE_SEGMENTS)
    rows, losses, drift = {}, {}, []
    for code, end in zip(codes, ends):
        finish = 0.2e-9 + end * update
        last = window_mean(tap0, taps, finish - AVERAGE_CYCLES * period, finish, AVERAGE_CYCLES - 1)
        earlier = window_mean(tap0, taps, finish - 2 * AVERAGE_CYCLES * period, finish - AVERAGE_CYCLES * period,
                              AVERAGE_CYCLES - 1)
        rows[code] = last
        losses[code] = duty_loss(t, values, vdd, finish - AVERAGE_CYCLES * period, finish)
        drift.append(last[-1] - earlier[-1])
    order = sorted(rows)
    row = {
        "codes": np.array(order),
        "delay": np.array([rows[code][-1] for code in order]),
        "taps": np.array([rows[code] for code in order]),
        "duty_loss": np.array([losses[code] for code in order]),
        "clock_skew": skew(rises),
        "drift": np.array(drift),
    }

    change = 0.2e-9 + FIRST_UPDATES * update
    hold_end = 0.2e-9 + ends[0] * update
    tolerance = (rows[0][-1] - rows[SEARCH_CODE][-1]) / SEARCH_CODE
    if tolerance <= 0:
        raise LineBenchError(f"band {band}: delay does not fall from code 0 to code {SEARCH_CODE}")
    inside = tap0 < hold_end
    starts, means = update_mean(tap0[inside], taps[inside, -1])
    elapsed = settle_time(starts, means, change, tolerance, AVERAGE_CYCLES)
    row["settle_updates"] = float(math.ceil(elapsed / (UPDATE_PERIODS * SETTLE_PERIOD) - 1e-9))
    return row


def duty_schedule(points):
    """(update, band, code) for (band, code) points held in turn, and the update at which each hold ends."""
    if not points:
        raise LineBenchError("duty run: no band and code to hold")
    schedule, ends = [], []
    for index, (band, code) in enumerate(points):
        schedule.append((index * DUTY_HOLD_UPDATES, band, code))
        ends.append((index + 1) * DUTY_HOLD_UPDATES)
    return schedule, ends


def duty_run(run_dir, head, netlist, vdd, tables, period=1 / F_HIGH):
    """High time lost from tap0 to tap8 at one period, at every measured code in the capture range of each band.

    The codes come from the 400 MHz band runs; each is held in turn in one run at this period.
    Returns a list of (band, code, loss).
    """
    points = [(band, code) for band in sorted(tables)
              for code in capture_codes(tables[band]["codes"], tables[band]["delay"], period)]
    schedule, ends = duty_schedule(points)
    update = UPDATE_PERIODS * period
    stop = 0.2e-9 + ends[-1] * update + period / 2
    name = f"duty{round(1e-6 / period)}"
    t, values = simulate(line_deck(head, netlist, vdd, period, schedule, stop, f"{name}.txt"), run_dir, name)
    result = []
    for (band, code), end in zip(points, ends):
        finish = 0.2e-9 + end * update
        result.append((band, code, duty_loss(t, values, vdd, finish - AVERAGE_CYCLES * period, finish)))
    return result


def duty_at_period(tables, period=PERIOD):
    """(band, code, loss) from the band runs at the codes in the capture range of a period.

    The band runs hold codes 48 and 128 three updates after a jump of 48 or 80 codes, so their
    figures at 400 MHz may still carry part of the step; codes 0, 16 and 255 are held four to
    eight updates.
    """
    result = []
    for band in sorted(tables):
        row = tables[band]
        codes = [int(code) for code in row["codes"]]
        for code in capture_codes(row["codes"], row["delay"], period):
            result.append((band, code, float(row["duty_loss"][codes.index(code)])))
    return result


# figures

def band_overlap(tables):
    """Least of (Dmax(b) - Dmin(b+1)) / (Dmax(b) - Dmin(b)) over adjacent bands."""
    bands = sorted(tables)
    if len(bands) < 2:
        raise LineBenchError("band_overlap: needs two bands")
    result = []
    for low, high in zip(bands, bands[1:]):
        d_low = measure._series(f"band {low}", tables[low]["delay"], 2)
        d_high = measure._series(f"band {high}", tables[high]["delay"], 2)
        span = d_low.max() - d_low.min()
        if span <= 0:
            raise LineBenchError(f"band {low}: no span")
        result.append((d_low.max() - d_high.min()) / span)
    return min(result)


def code_step(tables, short=1 / F_HIGH, long=1 / F_LOW):
    """Largest delay change for one code between measured codes whose delays reach [short, long]."""
    worst = None
    for band, row in tables.items():
        codes = measure._series(f"band {band} codes", row["codes"], 2)
        delay = measure._series(f"band {band} delay", row["delay"], 2)
        measure._same_length(("codes", codes), ("delay", delay))
        if np.any(np.diff(codes) <= 0):
            raise LineBenchError(f"band {band}: codes are not increasing")
        for index in range(codes.size - 1):
            low, high = sorted((delay[index], delay[index + 1]))
            if high < short or low > long:
                continue
            step = abs(delay[index] - delay[index + 1]) / (codes[index + 1] - codes[index])
            worst = step if worst is None else max(worst, step)
    if worst is None:
        raise LineBenchError("code_step: no measured delay lies between the two periods")
    return worst


def stage_spread(tables, bands=SPREAD_BANDS):
    """Worst difference of one stage's delay from the mean stage delay, over the given bands and codes."""
    worst = 0.0
    for band in bands:
        taps = np.asarray(tables[band]["taps"], dtype=float)
        if taps.ndim != 2 or taps.shape[1] != TAPS - 1 or not np.all(np.isfinite(taps)):
            raise LineBenchError(f"band {band}: taps of shape {taps.shape}, need codes x {TAPS - 1}")
        stages = np.diff(np.hstack((np.zeros((taps.shape[0], 1)), taps)), axis=1)
        if np.any(stages <= 0):
            raise LineBenchError(f"band {band}: taps out of order")
        worst = max(worst, np.abs(stages - stages.mean(axis=1, keepdims=True)).max())
    return worst


def delay_at(row, code):
    codes = list(int(c) for c in row["codes"])
    if code not in codes:
        raise LineBenchError(f"code {code} was not measured")
    return float(row["delay"][codes.index(code)])


def duty_figures(at_400, at_533):
    """Worst high time lost from tap0 to tap8 at 400 and 533 MHz (largest magnitude, with its sign)."""
    figures = {}
    for name, points in (("duty_loss_400_ps", at_400), ("duty_loss_533_ps", at_533)):
        if not points:
            raise LineBenchError(f"{name}: no code lies in the capture range")
        figures[name] = 1e12 * worst_signed([loss for _, _, loss in points])
    figures["duty_loss_ps"] = worst_signed([figures["duty_loss_400_ps"], figures["duty_loss_533_ps"]])
    return figures


def floor_run(run_dir, head, netlist, vdd):
    """Band 3's table with a 250 MHz reference, as {3: table}."""
    return {FLOOR_BAND: band_run(run_dir, head, netlist, vdd, FLOOR_BAND, FLOOR_PERIOD)}


def floor_figure(floor):
    """1/D(3, 0) in MHz from the floor run's table."""
    if FLOOR_BAND not in floor:
        raise LineBenchError(f"floor run: no band {FLOOR_BAND}")
    return 1e-6 / delay_at(floor[FLOOR_BAND], 0)


def line_figures(tables, settle):
    d_fast = delay_at(tables[0], 255)
    d_band0 = delay_at(tables[0], 0)
    d_slow = delay_at(tables[3], 0)
    return {
        "f_high_mhz": 1e-6 / d_fast,
        "f_low_mhz": 1e-6 / d_slow,
        "f_capture_mhz": 1.5e-6 / d_band0,
        "band_overlap_pct": 100 * band_overlap(tables),
        "code_step_ps": 1e12 * code_step(tables),
        "settle_updates": settle,
        "band_spread_ps": 1e12 * stage_spread(tables),
    }


# taps under mismatch

def taps_deck(head, netlist, vdd, period, stop):
    """One run that picks the band by the band search's rule and then the code for D = T.

    The mismatch of a sample holds only within one ngspice run, so the search and the final
    measurement all run in the control block of one deck. The code is found by two secant steps
    on D against 1 / (code + CODE_OFFSET), which is nearly linear for a starved line.
    """
    high = period / 2 - EDGE
    step = period / STEPS_PER_CYCLE
    sources = [f"v_{pin} {pin}_src 0 0\nr_{pin} {pin}_src {pin} 100" for pin in CODE_PINS + ["band0", "band1"]]
    setters = []
    for index, pin in enumerate(CODE_PINS):
        weight = 2 ** (7 - index)
        setters.append(f"let bit = floor(rest / {weight})")
        setters.append(f"let rest = rest - bit * {weight}")
        setters.append(f"alter v_{pin} dc = $&bit * {vdd}")
    def point(final=False):
        lines = ["setplot const", "let rest = code"] + setters + [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
        lines += [f"meas tran t{index} when v(tap{index})={vdd / 2} rise={TAPS_EDGE}" for index in range(TAPS)]
        lines.append("let dline = t8 - t0")
        if final:
            lines += [f"let o{index} = t{index} - t0" for index in range(TAPS)]
            lines.append("echo \"taps " + " ".join(f"$&o{index}" for index in range(TAPS)) + "\"")
        # every tran opens a new plot, so the search state is kept in the const plot
        lines += ["set now = $&dline", "setplot const", "let dline = $now"]
        return "\n".join(lines)

    return f"""tap spacing at D = T
{includes(head, netlist)}

{SUPPLY.format(vdd=vdd)}

vref_src ref_src 0 pulse(0 {vdd} 0.2n {EDGE:.6g} {EDGE:.6g} {high:.6g} {period:.6g})
rref ref_src ref 100
vupd upd_src 0 0
rupd upd_src clk_upd 100
{chr(10).join(sources)}

xgate_line vdd 0 ref vdd line_in gate
{CLOCK_TIE}
xdac vdd 0 {' '.join(CODE_PINS)} clk_upd ibias dac
xline vdd 0 line_in clk_in {' '.join(f'tap{index}' for index in range(TAPS))} clk_rep ibias band0 band1 dline
{tap_loads()}

.option method=trap
.control
set num_threads=1

* band search
let band = 0
let found = 0
let code = {SEARCH_CODE}
while band < 4
  let high_bit = floor(band / 2)
  let low_bit = band - 2 * high_bit
  alter v_band0 dc = $&low_bit * {vdd}
  alter v_band1 dc = $&high_bit * {vdd}
{point()}
  echo "search band $&band code $&code d $&dline"
  if dline > {period}
    let found = 1
    break
  end
  let band = band + 1
end
if found = 0
  echo "search failed"
  quit
end
let slow_code = code
let slow_d = dline

* fastest code of the band
let code = 255
{point()}
echo "bound band $&band code $&code d $&dline"
if dline > {period}
  echo "search failed"
  quit
end
let fast_code = code
let fast_d = dline

* secant steps
let pass = 0
while pass < 2
  if fast_code - slow_code > 1
    let slow_x = 1 / (slow_code + {CODE_OFFSET})
    let fast_x = 1 / (fast_code + {CODE_OFFSET})
    let target_x = slow_x + ({period} - slow_d) * (fast_x - slow_x) / (fast_d - slow_d)
    let code = floor(1 / target_x - {CODE_OFFSET} + 0.5)
    if code < slow_code + 1
      let code = slow_code + 1
    end
    if code > fast_code - 1
      let code = fast_code - 1
    end
{point()}
    echo "secant band $&band code $&code d $&dline"
    if dline > {period}
      let slow_code = code
      let slow_d = dline
    else
      let fast_code = code
      let fast_d = dline
    end
  end
  let pass = pass + 1
end

* final point at the nearer code
let code = fast_code
if abs(slow_d - {period}) < abs(fast_d - {period})
  let code = slow_code
end
{point(True)}
echo "final band $&band code $&code d $&dline"
.endc
.end
"""


FINAL = re.compile(r"^final band (\S+) code (\S+) d (\S+)\s*$", re.MULTILINE)
TAP_LINE = re.compile(r"^taps((?:\s+\S+){9})\s*$", re.MULTILINE)


def read_taps(log):
    """Band, code and the nine tap rise times of the final point of a taps run."""
    finals = FINAL.findall(log)
    taps = TAP_LINE.findall(log)
    if len(finals) != 1 or len(taps) != 1:
        raise LineBenchError("taps run: no single final point in the log")
    try:
        band, code, delay = (float(value) for value in finals[0])
        rises = np.array([float(value) for value in taps[0].split()])
    except ValueError:
        raise LineBenchError(f"taps run: garbled final point {finals[0]!r}") from None
    if band != int(band) or code != int(code):
        raise LineBenchError(f"taps run: band {band} or code {code} is not whole")
    return int(band), int(code), delay, rises


def spacing_run(run_dir, head, netlist, vdd, period=PERIOD):
    stop = 0.2e-9 + (TAPS_EDGE + 1) * period + 4e-9
    log = spice.run(taps_deck(head, netlist, vdd, period, stop), run_dir, "taps")
    band, code, delay, rises = read_taps(log)
    if abs(delay - (rises[-1] - rises[0])) > 0.5e-12:
        raise LineBenchError("taps run: the final delay does not match its taps")
    return band, code, delay, rises


# command benches

def environment(cells=CELLS, folder="line"):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[corner]["vdd"]))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / folder / corner)).resolve()
    spice.prepare(run_dir)
    head, netlist = spice.corner_files(run_dir, corner, cells)
    return corner, vdd, run_dir, head, netlist


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def line_main():
    corner, vdd, run_dir, head, netlist = environment()
    reference = params.load(corner, fresh=False)
    tables = {band: band_run(run_dir, head, netlist, vdd, band) for band in BANDS}
    settle = max(row["settle_updates"] for row in tables.values())
    figures = line_figures(tables, settle)
    at_400 = duty_at_period(tables)
    at_533 = duty_run(run_dir, head, netlist, vdd, tables)
    figures.update(duty_figures(at_400, at_533))
    floor = floor_run(run_dir, head, netlist, vdd) if corner in FLOOR_CORNERS else {}
    if floor:
        figures["f_floor_mhz"] = floor_figure(floor)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for frequency, points in ((400, at_400), (533, at_533)):
        for band, code, loss in points:
            print(f"duty_loss_{frequency}_b{band}_c{code}_ps = {loss * 1e12:.2f}")
    for band, row in tables.items():
        for code, delay in zip(row["codes"], row["delay"]):
            print(f"d_b{band}_c{code}_ns = {delay * 1e9:.4f}")
        print(f"span_b{band} = {row['delay'].max() / row['delay'].min():.4f}")
        print(f"settle_b{band}_updates = {row['settle_updates']:g}")
    for band, row in floor.items():
        for code, delay in zip(row["codes"], row["delay"]):
            print(f"d_floor_b{band}_c{code}_ns = {delay * 1e9:.4f}")
    print(f"drift_ps = {1e12 * max(np.abs(row['drift']).max() for row in tables.values()):.2f}")
    print(f"clock_skew_ps = {1e12 * np.mean([row['clock_skew'] for row in tables.values()]):.3f}")
    measured = {"line": tables, "settle_updates": settle}
    if floor:
        measured["floor_line"] = floor
    print("\n".join(blocks.drift_lines(corner, measured, reference)))
    print(f"cpu_s = {cpu_seconds():.1f}")


def taps_main():
    corner, vdd, run_dir, head, netlist = environment()
    band, code, delay, rises = spacing_run(run_dir, head, netlist, vdd)
    error = measure.worst_spacing_error(rises, PERIOD)
    spacing = np.diff(rises)
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print("spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in spacing))
    print(f"spacing_error_ps = {error * 1e12:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def spread_check():
    """Stage-to-stage spread in bands 1 and 2 against the band_spread row's limit; non-zero when it is exceeded."""
    corner, vdd, run_dir, head, netlist = environment()
    tables = {band: band_run(run_dir, head, netlist, vdd, band) for band in SPREAD_BANDS}
    spread = stage_spread(tables)
    print(f"band_spread_ps = {spread * 1e12:.3f}")
    if spread > SPREAD_LIMIT:
        print(f"band spread of {spread * 1e12:.1f} ps exceeds {SPREAD_LIMIT * 1e12:.0f} ps: a stage switches "
              f"other capacitors than the rest")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 1 if spread > SPREAD_LIMIT else 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--taps", action="store_true")
    parser.add_argument("--spread-check", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.spread_check:
            return spread_check()
        taps_main() if args.taps else line_main()
    except (spice.SimulationError, measure.MeasureError, LineBenchError, params.ParamsError,
            blocks.DriftError) as error:
        print(f"line bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
