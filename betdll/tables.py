"""gm/ID and delay tables swept in ngspice, for sizing the blocks."""
import argparse
import csv
from pathlib import Path

import numpy as np

from betdll import spice
from betdll.corners import ROOT

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0]
DEVICE = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
PARAMS = ["gm", "ids", "cgg", "gds", "vth"]


def junction(width_um):
    """Drain and source areas and perimeters for a single-finger device."""
    ext = 0.34
    return f"as={width_um * ext:.4g}p ad={width_um * ext:.4g}p ps={2 * (width_um + ext):.4g}u pd={2 * (width_um + ext):.4g}u"


def gmid_deck(kind, length, head):
    sign = 1 if kind == "n" else -1
    inst = "n.xm.n" + DEVICE[kind]
    saves = " ".join(f"@{inst}[{p}]" for p in PARAMS)
    return f"""gm over id sweep
.include {head}
vg g 0 0
vd d 0 {sign * 0.6}
xm d g 0 0 {DEVICE[kind]} w=1u l={length}u {junction(1.0)}
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata gmid.txt {saves}
.endc
.end
"""


def fo4_deck(head, vdd):
    return f"""fo4 inverter delay
.include {head}
.subckt inv vdd vss a y wn=1 wp=2
xp y a vdd vdd sg13_lv_pmos w={{wp*1u}} l=0.13u
xn y a vss vss sg13_lv_nmos w={{wn*1u}} l=0.13u
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 80p 80p 1.2n 2.5n)
x1 vdd 0 in a inv
x2 vdd 0 a b inv wn=4 wp=8
x3 vdd 0 b c inv wn=16 wp=32
x4 vdd 0 c d inv wn=64 wp=128
.option method=trap
.control
set num_threads=1
tran 2p 5n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1
.endc
.end
"""


def sweep(corner, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    run_dir = out_dir / "runs" / corner
    spice.prepare(run_dir)
    head, _ = spice.corner_files(run_dir, corner)
    for kind in "np":
        for length in LENGTHS_UM:
            spice.run(gmid_deck(kind, length, head), run_dir, f"gmid_{kind}_{length}")
            data = np.loadtxt(run_dir / "gmid.txt")
            vgs = np.abs(data[:, 0])
            cols = {p: np.abs(data[:, 1 + 2 * i]) for i, p in enumerate(PARAMS)}
            path = out_dir / f"gmid_{corner}_{kind}_l{length}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["vgs", "id_per_um", "gm_over_id", "ft_ghz", "gm_over_gds", "vth"])
                for row in range(len(vgs)):
                    ids = cols["ids"][row]
                    if ids <= 0:
                        continue
                    writer.writerow([
                        f"{vgs[row]:.3f}", f"{ids:.4e}", f"{cols['gm'][row] / ids:.3f}",
                        f"{cols['gm'][row] / (2 * np.pi * max(cols['cgg'][row], 1e-20)) / 1e9:.2f}",
                        f"{cols['gm'][row] / max(cols['gds'][row], 1e-15):.1f}", f"{cols['vth'][row]:.4f}",
                    ])
    from betdll.corners import corners
    vdd = corners()[corner]["vdd"]
    log = spice.run(fo4_deck(head, vdd), run_dir, "fo4")
    delays = spice.measures(log, ["tphl", "tplh"])
    with open(out_dir / f"fo4_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tphl_ps", "tplh_ps"])
        writer.writerow([f"{delays['tphl'] * 1e12:.2f}", f"{delays['tplh'] * 1e12:.2f}"])


def load(kind, length=0.13, corner="tt", folder=ROOT / "build" / "tables"):
    """One gm/ID table as numpy columns keyed by the csv header."""
    with open(Path(folder) / f"gmid_{corner}_{kind}_l{length}.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def at(data, column, vgs):
    return float(np.interp(vgs, data["vgs"], data[column]))


def cgg_per_um(data, vgs):
    gm = at(data, "gm_over_id", vgs) * at(data, "id_per_um", vgs)
    return gm / (2 * np.pi * at(data, "ft_ghz", vgs) * 1e9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()
    sweep(args.corner, args.out)


if __name__ == "__main__":
    main()
