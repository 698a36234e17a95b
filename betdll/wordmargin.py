"""Lock and acceptance words at the top's sampler pins: python3 -m betdll.wordmargin [--corner tt]."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from betdll import interpbench, linebench, measure, spice
from betdll.corners import ROOT, corners
from betdll.interpbench import InterpBenchError

# level each word bit expects at the sampling edge when D = T
WORD_BITS = {1: 0, 2: 0, 3: 0, 5: 1, 6: 1}
FREQUENCIES = (300e6, 400e6, 533e6)

STEPS_PER_CYCLE = 100
SETTLE_TIME = interpbench.SETTLE_TIME
SAMPLES = 4
TOLERANCE_CODES = interpbench.INL_TOLERANCE_CODES


class WordMarginError(RuntimeError):
    pass


# measure

def tap_edges(rises, falls):
    """Rise and fall times of one tap merged in order, each with its new level; they must alternate."""
    rises = measure._times("rises", rises)
    falls = measure._times("falls", falls)
    times = np.concatenate([rises, falls])
    levels = np.concatenate([np.ones(rises.size, dtype=int), np.zeros(falls.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    if np.any(np.diff(times) <= 0) or np.any(np.diff(levels) == 0):
        raise WordMarginError("a tap's rises and falls do not alternate")
    return times, levels


def bit_margin(sample, times, levels, expected):
    """Signed time from one sampling edge to the tap's nearest edge, negative if the tap holds the wrong level."""
    if expected not in (0, 1):
        raise WordMarginError(f"expected level {expected!r} is neither 0 nor 1")
    sample = measure._scalar("sampling edge", sample)
    after = int(np.searchsorted(times, sample, side="left"))
    if after == 0 or after == times.size:
        raise WordMarginError(f"the tap has no edge on both sides of the sampling edge at {sample:.4g} s")
    distance = min(sample - times[after - 1], times[after] - sample)
    return distance if levels[after - 1] == expected else -distance


def word_margins(samples, taps, expected=WORD_BITS):
    """Worst signed margin of each word bit over the sampling edges; taps maps a bit to (rises, falls)."""
    samples = measure._times("sampling edges", samples)
    missing = [bit for bit in expected if bit not in taps]
    if missing:
        raise WordMarginError(f"no edges of tap {', '.join(map(str, missing))}")
    margins = {}
    for bit, level in expected.items():
        times, levels = tap_edges(*taps[bit])
        margins[bit] = min(bit_margin(sample, times, levels, level) for sample in samples)
    return margins


def word_margin(points):
    """Least margin over every bit of every point."""
    values = [value for margins in points for value in margins.values()]
    if not values:
        raise WordMarginError("no margin was measured")
    return min(values)


# the top's samplers

def sampler_pins(top_text, bits=WORD_BITS):
    """Data and clock nets of the sampler that drives each word bit q<i>.

    A bit taken from a sampler's complement output samples an inverted tap; its data net is then
    the inverter's input, the gated tap, so the margin leaves out the inverter's delay.
    """
    _, body = interpbench.subckt(top_text, "betdll")
    drivers = {}
    for line in body:
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv_pmos"):
            drivers[fields[1]] = fields[2]
    pins = {}
    for line in body:
        fields = line.split()
        if fields[-1] != "sampler":
            continue
        data, _, clock, output, complement = fields[3:8]
        if output.startswith("q") and output[1:].isdigit():
            pins[int(output[1:])] = (data, clock)
        elif complement.startswith("q") and complement[1:].isdigit():
            if data not in drivers:
                raise WordMarginError(f"no inverter drives {data}, the pin of q{complement[1:]}")
            pins[int(complement[1:])] = (drivers[data], clock)
    missing = [bit for bit in bits if bit not in pins]
    if missing:
        raise WordMarginError(f"no sampler drives q{', q'.join(map(str, missing))}")
    clocks = {pins[bit][1] for bit in bits}
    if len(clocks) != 1:
        raise WordMarginError(f"the word's samplers run on {len(clocks)} clocks")
    return {bit: pins[bit][0] for bit in bits}, clocks.pop()


# runs

def stop_time(period, settle=SETTLE_TIME, samples=SAMPLES):
    """Start of the measured window and the end of the run; the window holds samples sampling edges."""
    begin = interpbench.START + np.ceil(settle / period) * period
    return float(begin), float(begin + (samples * interpbench.UPDATE_PERIODS + 1) * period)


def point_run(run_dir, name, head, netlist, top, data_nets, clock_net, vdd, period, band, code):
    """Line delay and word margins of the top held at one band and code."""
    begin, stop = stop_time(period)
    inputs = interpbench.bus_sources(interpbench.CODE_PINS, [code], [0.0], vdd)
    inputs += interpbench.bus_sources(interpbench.BAND_PINS, [band], [0.0], vdd)
    inputs += interpbench.bus_sources(interpbench.POS_PINS, [0], [0.0], vdd)
    clock = f"v(xdut.{clock_net})"
    taps = {bit: f"v(xdut.{net})" for bit, net in data_nets.items()}
    probes = ["v(xdut.tap0)", "v(xdut.tap8)", clock] + list(taps.values())
    text = interpbench.deck(f"word margin at band {band} and code {code}", head, netlist, top, vdd, period, inputs,
                            probes, stop, STEPS_PER_CYCLE, f"{name}.txt")
    time, waves = interpbench.simulate(text, run_dir, name, probes)

    samples = interpbench.edges(time, waves[clock], vdd, "rise")
    samples = samples[(samples >= begin) & (samples < stop - period)]
    if samples.size < SAMPLES:
        raise WordMarginError(f"{name}: {samples.size} sampling edges after {begin * 1e9:.1f} ns, need {SAMPLES}")
    edges = {bit: tuple(interpbench.edges(time, waves[probe], vdd, edge) for edge in ("rise", "fall"))
             for bit, probe in taps.items()}
    delay = interpbench.line_delay(time, waves["v(xdut.tap0)"], waves["v(xdut.tap8)"], vdd, period, begin)
    return {"delay": delay, "margins": word_margins(samples, edges), "samples": samples.size}


def lock_bands(table, period):
    """Bands whose committed table reaches D = T above the band search's code."""
    reached = []
    for band, entry in sorted(table.items()):
        try:
            interpbench.lock_point({band: entry}, period)
        except spice.LineOutOfRange:
            continue
        reached.append(band)
    return reached


def measure_points(corner, run_dir, head, netlist, vdd, frequencies, band=None, code=None):
    """Each point's result as it ends, printed; the failures as text."""
    top_text = interpbench.TOP.read_text()
    top = interpbench.read_top(top_text, interpbench.INTERP.read_text())
    data_nets, clock_net = sampler_pins(top_text)
    table = None if code is not None else interpbench.committed_line(corner)
    results, failures = [], []
    for frequency in frequencies:
        period = 1 / frequency
        mhz = f"{frequency / 1e6:.0f}"
        if code is not None:
            points = [band]
        else:
            points = lock_bands(table, period) if band is None else [band]
            print(f"# {mhz} MHz: bands reaching D = T in the committed table of {corner}: "
                  f"{' '.join(map(str, points)) or 'none'}")
            if not points:
                failures.append(f"{mhz} MHz: no band reaches D = T")
        for point_band in points:
            name = f"word{mhz}_b{point_band}"

            def run(run_band, run_code, name=name, period=period):
                return point_run(run_dir, name, head, netlist, top, data_nets, clock_net, vdd, period,
                                 run_band, run_code)

            try:
                if code is not None:
                    result = dict(run(point_band, code), band=point_band, code=code)
                else:
                    result = interpbench.at_lock(run, {point_band: table[point_band]}, period, TOLERANCE_CODES, name)
            except (WordMarginError,) + interpbench.BENCH_ERRORS as error:
                failures.append(f"{name}: {error}")
                continue
            result["frequency"] = frequency
            print_point(result)
            results.append(result)
    return results, failures


def print_point(result):
    ps = 1e12
    mhz = f"{result['frequency'] / 1e6:.0f}"
    bits = ", ".join(f"q{bit} {value * ps:.1f}" for bit, value in result["margins"].items())
    error = (result["delay"] - 1 / result["frequency"]) * ps
    print(f"# band {result['band']}, code {result['code']}, {mhz} MHz, D - T {error:.1f} ps, "
          f"{result['samples']} sampling edges, margins {bits} ps")
    print(f"word_margin_{mhz}_b{result['band']}_ps = {min(result['margins'].values()) * ps:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--frequency", type=float, help="one frequency in Hz instead of 300, 400 and 533 MHz")
    parser.add_argument("--band", type=int, choices=linebench.BANDS, help="this band's lock point only")
    parser.add_argument("--code", type=int, help="this code instead of the lock point; needs --band")
    args = parser.parse_args(argv)
    if args.code is not None and (args.band is None or not 0 <= args.code <= 255):
        parser.error("--code needs --band and lies in 0 to 255")
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "wordmargin" / args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    frequencies = FREQUENCIES if args.frequency is None else (args.frequency,)
    print(f"# sampling edges: {SAMPLES} rises of clks after {SETTLE_TIME * 1e9:.0f} ns at T/{STEPS_PER_CYCLE}, "
          f"expected q1 q2 q3 q5 q6 = 0 0 0 1 1")
    try:
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, args.corner, interpbench.CELLS)
        results, failures = measure_points(args.corner, run_dir, head, netlist, vdd, frequencies, args.band, args.code)
    except (WordMarginError,) + interpbench.BENCH_ERRORS as error:
        results, failures = [], [str(error)]
    # the row's figure needs every lock point of the three frequencies
    whole = args.frequency is None and args.band is None and args.code is None
    if results and not failures:
        name = "word_margin_ps" if whole else "word_margin_partial_ps"
        print(f"{name} = {word_margin([result['margins'] for result in results]) * 1e12:.1f}")
    print(f"cpu_s = {linebench.cpu_seconds():.1f}")
    for failure in failures:
        print(f"word-margin bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
