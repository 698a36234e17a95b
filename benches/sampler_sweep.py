"""Flip point, resolution and kickback of the sampler: python3 benches/sampler_sweep.py --corner tt."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from betdll import spice
from betdll.bench import run_bench
from betdll.corners import ROOT

DECK = ROOT / "benches" / "sampler_tb.sp"
FIGURES = ["offset_ps", "decision", "sa_ps", "clk_q_ps", "kick_vref_mv", "kick_d_mv", "power_uw", "clk_rise_ps"]


def deck_with(params):
    text = DECK.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise KeyError(name)
    return text


def run_point(corner, params, cells=("sampler",)):
    run_dir = ROOT / "build" / "bench" / "sampler_sweep" / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "sampler_point.sp"
    deck.write_text(deck_with(params))
    log = run_bench(deck, corner, list(cells), run_dir)
    return spice.measures(log, FIGURES)


def flip_point(corner, prime, tr_d="80p", low=-100.0, high=300.0, resolution=0.5, cells=("sampler",)):
    """Bisect the tap skew between a 1 decision (low) and a 0 decision (high)."""
    def point(skew):
        return run_point(corner, {"skew": f"{skew:.4f}p", "prime": prime, "tr_d": tr_d}, cells)

    ones, zeros = point(low), point(high)
    if ones["decision"] != 1 or zeros["decision"] != 0:
        raise RuntimeError(f"skews {low} and {high} ps do not bracket the flip")
    history = [ones, zeros]
    while high - low > resolution:
        middle = 0.5 * (low + high)
        figures = point(middle)
        history.append(figures)
        if figures["decision"] == 1:
            low, ones = middle, figures
        else:
            high, zeros = middle, figures
    return ones, zeros, history


def regeneration(history, flip, span=30.0):
    """Fit sa = a - tau*ln|offset - flip| and return tau and the window that resolves in 1 ns."""
    near = [h for h in history if 0 < abs(h["offset_ps"] - flip) < span]
    if len(near) < 3:
        return math.nan, math.nan
    x = np.log([abs(h["offset_ps"] - flip) for h in near])
    y = np.array([h["sa_ps"] for h in near])
    slope, intercept = np.polyfit(x, y, 1)
    tau = -slope
    if tau <= 0:
        return math.nan, math.nan
    return tau, 2 * math.exp((intercept - 1000.0) / tau)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--prime", type=int, default=1)
    parser.add_argument("--tr-d", default="200p")
    parser.add_argument("--low", type=float, default=-100.0)
    parser.add_argument("--high", type=float, default=200.0)
    parser.add_argument("--kick", action="store_true", help="hold d at vdd/2 and report kickback")
    args = parser.parse_args()
    if args.kick:
        figures = run_point(args.corner, {"d_low": "{vdd/2}", "d_high": "{vdd/2}"})
        print(f"kick_d_mv = {figures['kick_d_mv']:.2f}")
        print(f"kick_vref_mv = {figures['kick_vref_mv']:.2f}")
        return 0
    ones, zeros, history = flip_point(args.corner, args.prime, args.tr_d, args.low, args.high)
    flip = 0.5 * (ones["offset_ps"] + zeros["offset_ps"])
    tau, window = regeneration(history, flip)
    toggled = zeros if args.prime == 1 else ones
    print(f"timing_offset_ps = {flip:.2f}")
    print(f"flip_bracket_ps = {zeros['offset_ps'] - ones['offset_ps']:.2f}")
    print(f"sa_at_flip_ps = {max(ones['sa_ps'], zeros['sa_ps']):.1f}")
    print(f"clk_q_at_flip_ps = {toggled['clk_q_ps']:.1f}")
    print(f"tau_ps = {tau:.1f}")
    print(f"window_1ns_ps = {window:.3g}")
    print(f"clk_rise_ps = {ones['clk_rise_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
