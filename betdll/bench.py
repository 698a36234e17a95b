"""Run a block bench deck at one corner: python3 -m betdll.bench DECK --corner tt --cells a b."""
import argparse
import sys
from pathlib import Path

from betdll import spice
from betdll.corners import ROOT


def run_bench(deck, corner, cells, run_dir=None):
    deck = Path(deck)
    run_dir = Path(run_dir or ROOT / "build" / "bench" / deck.stem / corner)
    spice.prepare(run_dir)
    spice.corner_files(run_dir, corner, cells)
    return spice.run(deck.read_text(), run_dir, deck.stem)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=[])
    parser.add_argument("--dir")
    args = parser.parse_args()
    try:
        log = run_bench(args.deck, args.corner, args.cells, args.dir)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if "=" in line and not line.lstrip().startswith(("*", "Reference")):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
