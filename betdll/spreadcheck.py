"""Stage-to-stage spread of the line in band 1 at the search code, from one short run of the line bench's deck.

The line bench judges band_spread over every code of bands 1 and 2. This check holds band 1 at
code 16 from the operating point and compares the stages over the last cycles of the run, so
that a stage which switches other capacitors than the rest is seen in a few minutes of one core.
It exits non-zero when the spread exceeds the band_spread row's limit.
"""
import sys

import numpy as np

from betdll import linebench, measure, spice

BAND = 1
CODE = linebench.SEARCH_CODE
HOLD_UPDATES = 12
AVERAGE_CYCLES = 4


def settled_taps(t, values, vdd, period, stop, cycles=AVERAGE_CYCLES):
    """Mean delay of every tap behind tap0 over the last cycles of the record."""
    tap0, taps = linebench.edge_chains(linebench.rises_of(t, values, vdd)[:linebench.TAPS], period / 2)
    return linebench.window_mean(tap0, taps, stop - (cycles + 1.5) * period, stop, cycles)


def spread(taps):
    """Worst difference of one stage's delay from the mean stage delay, from the taps of one code."""
    return linebench.stage_spread({BAND: {"taps": [list(taps)]}}, bands=(BAND,))


def main():
    try:
        corner, vdd, run_dir, head, netlist = linebench.environment(folder="spreadcheck")
        period = linebench.PERIOD
        stop = 0.2e-9 + HOLD_UPDATES * linebench.UPDATE_PERIODS * period + period / 2
        deck = linebench.line_deck(head, netlist, vdd, period, [(0, BAND, CODE)], stop, "spread.txt")
        t, values = linebench.simulate(deck, run_dir, "spread")
        worst = spread(settled_taps(t, values, vdd, period, stop))
    except (spice.SimulationError, measure.MeasureError, linebench.LineBenchError) as error:
        print(f"spread check could not run: {error}", file=sys.stderr)
        return 2
    print(f"# {corner}: band {BAND}, code {CODE}, last {AVERAGE_CYCLES} cycles of {HOLD_UPDATES} updates")
    print(f"band1_code16_spread_ps = {worst * 1e12:.3f}")
    if worst > linebench.SPREAD_LIMIT:
        print(f"band spread of {worst * 1e12:.1f} ps exceeds {linebench.SPREAD_LIMIT * 1e12:.0f} ps: a stage switches "
              f"other capacitors than the rest")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
