"""Delay line sizing: starving devices, mirrors, band capacitors and junction areas."""
import csv
import math
from pathlib import Path

from betdll.corners import ROOT

TABLES = ROOT / "build" / "tables"

# kit mismatch (one sigma, per sqrt(um2)): threshold in V*um, current factor in 1*um
AVT = {"n": 3.9e-3, "p": 2.2e-3}
ABETA = {"n": 0.005, "p": 0.0033}

CMIM_AREA = 1.5e-15  # F/um2
CMIM_PERIMETER = 40e-18  # F/um
FINGER_MAX_UM = 4.0
Z1, Z2 = 0.34, 0.38

STARVE_L_UM = {"n": 0.5, "p": 0.5}
INV1 = {"n": 2.5, "p": 5.0}
INV2 = {"n": 2.5, "p": 5.5}
STARVE = {"n": 16.0, "p": 32.0}
DIODE_P_UM = 15.0
MIRROR_P_UM = 15.0
DIODE_N_UM = 7.5
DECAP_UM = {"p": (80.0, 2.0), "n": (160.0, 2.0)}
SWITCH_UM = 1.0
SHORT_UM = 0.5
BAND_CAP_FF = {"c1": 20.0, "c2": 20.5, "c3": 35.0}
IMIN, IMAX = 100e-6, 190e-6


def table(kind, length, corner="tt"):
    with open(TABLES / f"gmid_{corner}_{kind}_l{length}.csv") as handle:
        rows = list(csv.DictReader(handle))
    return [{key: float(value) for key, value in row.items()} for row in rows]


def at_density(kind, length, id_per_um, corner="tt"):
    """Table row whose current density is closest to id_per_um."""
    return min(table(kind, length, corner), key=lambda row: abs(math.log(row["id_per_um"] / id_per_um)))


def current_mismatch(kind, w_um, l_um, gm_over_id):
    area = w_um * l_um
    return math.hypot(gm_over_id * AVT[kind], ABETA[kind]) / math.sqrt(area)


def fingers(w_um):
    return max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))


def junctions(w_um, ng):
    """Source and drain areas and perimeters as the kit computes them for ng fingers."""
    wf = w_um / ng
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perim = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perim, perim
    source_area = wf * (2 * Z1 + (ng - 2) / 2 * Z2)
    drain_area = wf * Z2 / 2 * ng
    source_perim = 2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2)
    drain_perim = (wf + Z2) * ng
    return source_area, drain_area, source_perim, drain_perim


def device(name, d, g, s, b, kind, w_um, l_um):
    ng = fingers(w_um)
    as_, ad, ps, pd = junctions(w_um, ng)
    model = f"sg13_lv_{kind}mos"
    return (f"x{name} {d} {g} {s} {b} {model} w={w_um:g}u l={l_um:g}u ng={ng} "
            f"as={as_:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u")


def cmim_side_um(c_ff):
    """Side of a square cmim of c_ff, core area plus edge."""
    a, p = CMIM_AREA * 1e15, CMIM_PERIMETER * 1e15
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * c_ff)) / (2 * a)
    return round(side, 2)


def mirror():
    """Stage starving current against the DAC sink current."""
    ratio_p = STARVE["p"] / DIODE_P_UM
    ratio_n = MIRROR_P_UM / DIODE_P_UM * STARVE["n"] / DIODE_N_UM
    return ratio_p, ratio_n


def band_steps():
    """Capacitance switched onto mid in each band: the two bits decode into three thermometer steps."""
    c1, c2, c3 = BAND_CAP_FF["c1"], BAND_CAP_FF["c2"], BAND_CAP_FF["c3"]
    return {0: 0.0, 1: c1, 2: c1 + c2, 3: c1 + c2 + c3}


def starving_mismatch(corner="tt"):
    ratio_p, ratio_n = mirror()
    out = {}
    for kind, ratio in (("p", ratio_p), ("n", ratio_n)):
        w = STARVE[kind]
        length = STARVE_L_UM[kind]
        # nearest tabulated length for the bias point
        row = at_density(kind, 0.5 if length < 0.75 else 1.0, ratio * IMIN * length / 0.5 / w, corner)
        out[kind] = (row["vgs"], row["gm_over_id"], current_mismatch(kind, w, length, row["gm_over_id"]))
    return out


def main():
    ratio_p, ratio_n = mirror()
    print(f"starving current per device = {ratio_p:g} x ibias (p), {ratio_n:g} x ibias (n)")
    print(f"nbias branch = {MIRROR_P_UM / DIODE_P_UM:g} x ibias")
    for kind, (vgs, gmid, sigma) in starving_mismatch().items():
        print(f"starve {kind}: w={STARVE[kind]:g}u l={STARVE_L_UM[kind]}u at Imin vgs={vgs:.2f} gm/id={gmid:.1f} sigma(dI/I)={sigma * 100:.2f}%")
    for name, c_ff in BAND_CAP_FF.items():
        print(f"band cap {name}: {c_ff:g} fF -> cmim {cmim_side_um(c_ff)}u x {cmim_side_um(c_ff)}u")
    for band, c_ff in band_steps().items():
        print(f"band {band}: {c_ff:g} fF on mid")
    lines = [
        device("sp", "vp", "pbias", "vdd", "vdd", "p", STARVE["p"], STARVE_L_UM["p"]),
        device("ip", "mid", "in", "vp", "vdd", "p", INV1["p"], 0.13),
        device("in", "mid", "in", "vn", "vss", "n", INV1["n"], 0.13),
        device("sn", "vn", "nbias", "vss", "vss", "n", STARVE["n"], STARVE_L_UM["n"]),
        device("op", "out", "mid", "vdd", "vdd", "p", INV2["p"], 0.13),
        device("on", "out", "mid", "vss", "vss", "n", INV2["n"], 0.13),
        device("n1a", "plate1", "b0", "vss", "vss", "n", SWITCH_UM, 0.13),
        device("n3a", "plate3", "b1", "series3", "vss", "n", 2 * SWITCH_UM, 0.13),
        device("p1a", "mid", "b0", "short1", "vdd", "p", SHORT_UM, 0.13),
        device("dp", "ibias", "ibias", "vdd", "vdd", "p", DIODE_P_UM, STARVE_L_UM["p"]),
        device("mp", "nbias", "ibias", "vdd", "vdd", "p", MIRROR_P_UM, STARVE_L_UM["p"]),
        device("dn", "nbias", "nbias", "vss", "vss", "n", DIODE_N_UM, STARVE_L_UM["n"]),
        device("cp", "vdd", "ibias", "vdd", "vdd", "p", *DECAP_UM["p"]),
        device("cn", "vss", "nbias", "vss", "vss", "n", *DECAP_UM["n"]),
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
