"""Interpolator code sweeps and their linearity: python3 benches/interp_sweep.py --corner tt slow."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from betdll import spice
from betdll.bench import run_bench
from betdll.corners import ROOT

DECK = ROOT / "benches" / "interp_tb.sp"
FIGURES = ["inl_ps", "dnl_ps", "step_ps", "fixed_delay_ps", "skew_error_ps", "power_mw"]


def linearity(delays):
    """INL against the least-squares line and DNL against its slope, in the units of delays."""
    delays = np.asarray(delays, dtype=float)
    codes = np.arange(len(delays))
    slope, intercept = np.polyfit(codes, delays, 1)
    inl = np.max(np.abs(delays - (slope * codes + intercept)))
    dnl = np.max(np.abs(np.diff(delays) - slope))
    return {"inl": inl, "dnl": dnl, "step": slope, "monotonic": bool(np.all(np.diff(delays) > 0))}


def deck_with(params):
    text = DECK.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        if count != 1:
            raise KeyError(name)
    return text


def sweep(corner, params=None):
    run_dir = ROOT / "build" / "bench" / "interp_sweep" / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "interp_point.sp"
    deck.write_text(deck_with(params or {}))
    log = run_bench(deck, corner, ["interp"], run_dir)
    figures = spice.measures(log, FIGURES)
    rise = [spice.measures(log, [f"delay_2{code}"])[f"delay_2{code}"] for code in range(8)]
    fall = [spice.measures(log, [f"fall_2{code}"])[f"fall_2{code}"] for code in range(8)]
    pairs = [spice.measures(log, [f"delay_{sel}0"])[f"delay_{sel}0"] for sel in range(8)]
    return figures, rise, fall, pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=["tt", "slow"])
    parser.add_argument("--period", help="tap period, e.g. 3.333n")
    parser.add_argument("--edge", help="tap edge time, e.g. 400p")
    args = parser.parse_args()
    params = {name: value for name, value in (("period", args.period), ("edge", args.edge)) if value}
    failed = False
    for corner in args.corner:
        try:
            figures, rise, fall, pairs = sweep(corner, params)
        except spice.SimulationError as error:
            print(error, file=sys.stderr)
            failed = True
            continue
        rising, falling = linearity(rise), linearity(fall)
        print(f"{corner}: rise " + " ".join(f"{value:.1f}" for value in rise))
        print(f"{corner}: fall " + " ".join(f"{value:.1f}" for value in fall))
        print(f"{corner}: pair " + " ".join(f"{value:.1f}" for value in pairs))
        print(f"{corner}: inl_ps = {rising['inl']:.2f}  dnl_ps = {rising['dnl']:.2f}  step_ps = {rising['step']:.2f}"
              f"  monotonic = {rising['monotonic']}")
        print(f"{corner}: fall_inl_ps = {falling['inl']:.2f}  fall_dnl_ps = {falling['dnl']:.2f}"
              f"  fall_monotonic = {falling['monotonic']}")
        print(f"{corner}: fixed_delay_ps = {figures['fixed_delay_ps']:.1f}  skew_error_ps = {figures['skew_error_ps']:.2f}"
              f"  power_mw = {figures['power_mw']:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
