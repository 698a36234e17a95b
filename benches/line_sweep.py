"""Delay of the line over bands, DAC currents and corners, and its taps at 400 MHz."""
import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from betdll import spice
from betdll.bench import run_bench
from betdll.corners import ROOT

DECK = ROOT / "benches" / "line_tb.sp"
OUT = ROOT / "build" / "line"
CELLS = ["stage", "tapbuf", "dline"]
IMIN, IMAX = 100e-6, 200e-6
PERIOD = 2.5e-9
NAMES = ["d", "iline", "vbias", "skew", "slew"] + [f"s{i}" for i in range(1, 9)]


def deck_text(band, isink, period=PERIOD, tstop=11.5e-9):
    text = DECK.read_text()
    params = f".param band0={band & 1} band1={band >> 1} isink={isink:.6g} period={period:.6g} edge=3 tstop={tstop:.6g}"
    return re.sub(r"^\.param band0=.*$", params, text, count=1, flags=re.MULTILINE)


def point(corner, band, isink, period=PERIOD):
    OUT.mkdir(parents=True, exist_ok=True)
    name = f"line_{corner}_b{band}_{isink * 1e6:.0f}u"
    deck = OUT / "decks" / f"{name}.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(deck_text(band, isink, period))
    log = run_bench(deck, corner, CELLS, OUT / "runs" / name)
    return spice.measures(log, NAMES)


def overlaps(rows):
    delay = {(row["band"], row["isink_ua"]): row["delay_ns"] for row in rows}
    lo, hi = IMAX * 1e6, IMIN * 1e6
    result = []
    for band in range(3):
        top, bottom, next_bottom = delay[band, hi], delay[band, lo], delay[band + 1, lo]
        result.append((top - next_bottom) / (top - bottom))
    return result


def sweep(corner):
    rows = []
    for band in range(4):
        for isink in (IMIN, IMAX):
            m = point(corner, band, isink)
            rows.append({
                "band": band, "isink_ua": round(isink * 1e6), "delay_ns": round(m["d"] * 1e9, 4),
                "line_ma": round(m["iline"] * 1e3, 4), "ibias_v": round(m["vbias"], 4),
            })
            print(corner, rows[-1], flush=True)
    with open(OUT / f"table_{corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for band, value in enumerate(overlaps(rows)):
        print(f"{corner} overlap band {band}-{band + 1} = {value * 100:.1f} %")
    return rows


def lock_point(rows, period=PERIOD):
    """Band and DAC current that give D = period, taking D as linear in 1/I inside a band."""
    for band in (1, 2, 0, 3):
        fast = next(r["delay_ns"] for r in rows if r["band"] == band and r["isink_ua"] == IMAX * 1e6)
        slow = next(r["delay_ns"] for r in rows if r["band"] == band and r["isink_ua"] == IMIN * 1e6)
        target = period * 1e9
        if fast <= target <= slow:
            # D = a + b / I through both ends
            b = (slow - fast) / (1 / IMIN - 1 / IMAX)
            a = fast - b / IMAX
            return band, b / (target - a)
    raise ValueError("no band reaches the period")


def taps(corner="tt"):
    rows = list(csv.DictReader(open(OUT / f"table_{corner}.csv")))
    rows = [{key: float(value) for key, value in row.items()} for row in rows]
    band, isink = lock_point(rows)
    m = point(corner, int(band), isink)
    spacing = [m[f"s{i}"] * 1e12 for i in range(1, 9)]
    print(f"{corner} 400 MHz: band = {int(band)}, isink = {isink * 1e6:.1f} uA, D = {m['d'] * 1e9:.4f} ns")
    print("tap spacing ps = " + " ".join(f"{value:.1f}" for value in spacing))
    print(f"worst spacing error ps = {max(abs(value - PERIOD * 1e12 / 8) for value in spacing):.1f}")
    print(f"line current ma = {m['iline'] * 1e3:.4f} (dac sink {isink * 1e3:.4f})")
    print(f"tap0 to clk_rep ps = {m['skew'] * 1e12:.2f}, tap8 slew 20-80 ps = {m['slew'] * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--taps", action="store_true", help="only the 400 MHz tap run at tt from an existing table")
    args = parser.parse_args()
    if not args.taps:
        for corner in args.corner:
            sweep(corner)
    if args.taps or "tt" in args.corner:
        taps("tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
