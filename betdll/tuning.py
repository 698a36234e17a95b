"""Generates doc/tuning_curves.png: line delay against DAC code for each band at tt, slow and fast."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from betdll import linebench, spice  # noqa: E402
from betdll.corners import ROOT, corners  # noqa: E402

CORNERS = ("tt", "slow", "fast")
OUTPUT = ROOT / "doc" / "tuning_curves.png"


def measure(corner):
    run_dir = spice.prepare(ROOT / "build" / "line" / "tuning" / corner)
    head, netlist = spice.corner_files(run_dir, corner, linebench.CELLS)
    vdd = corners()[corner]["vdd"]
    return corner, linebench.table(run_dir, head, netlist, vdd, linebench.PERIOD)


def plot(results, path):
    figure, axes = plt.subplots(1, len(results), figsize=(4.2 * len(results), 4.2), sharey=True)
    for axis, (corner, tables) in zip(axes, results):
        for band, row in sorted(tables.items()):
            axis.plot(row["codes"], row["delay"] * 1e9, marker="o", markersize=3, label=f"band {band}")
        for frequency in (linebench.F_HIGH, linebench.F_LOW):
            axis.axhline(1e9 / frequency, color="grey", linestyle="--", linewidth=0.8)
            axis.text(255, 1e9 / frequency, f"{frequency / 1e6:.0f} MHz", ha="right", va="bottom", fontsize=8)
        axis.set_title(f"{corner}, extracted line")
        axis.set_xlabel("DAC code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("D, tap0 to tap8 (ns)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(measure, args.corner))
    except (spice.SimulationError, linebench.LineBenchError, ValueError) as error:
        print(f"tuning curves failed: {error}", file=sys.stderr)
        return 1
    for corner, tables in results:
        for band, row in sorted(tables.items()):
            print(f"{corner} band {band}: " + " ".join(f"{value * 1e9:.3f}" for value in row["delay"]))
    plot(results, Path(args.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
