"""Sizes of the clocking cells (refrx, gate, div4, outbuf) from the gm/ID and FO4 tables."""
import csv
import math

from betdll.corners import ROOT
from betdll.tables import load as table, at

TABLES = ROOT / "build" / "tables"
CORNERS = ("tt", "slow", "fast")
VDD = 1.2
GRID_UM = 0.05
WMIN_UM = 0.15
WIRE_OUT_F = 10e-15
WIRE_STAGE_F = 5e-15
STAGE_INPUT_F = 4e-15
TREE_F = 0.4e-12


def fo4_delay(corner="tt"):
    with open(TABLES / f"fo4_{corner}.csv", newline="") as handle:
        row = next(csv.DictReader(handle))
    return 0.5 * (float(row["tphl_ps"]) + float(row["tplh_ps"])) * 1e-12


def snap(width):
    return max(WMIN_UM, round(width / GRID_UM) * GRID_UM)


def threshold_ratio(corner="tt"):
    """Wp/Wn that puts an inverter's switching point at vdd/2 (both devices at vgs = vds = vdd/2)."""
    return at(table("n", corner=corner), "id_per_um", VDD / 2) / at(table("p", corner=corner), "id_per_um", VDD / 2)


def drive_ratio(corner="tt"):
    """Wp/Wn for equal rise and fall drive."""
    return at(table("n", corner=corner), "id_per_um", VDD) / at(table("p", corner=corner), "id_per_um", VDD)


def switch_resistance(data, width_um=1.0):
    return 0.75 * VDD / (at(data, "id_per_um", VDD) * width_um)


def input_cap_per_um(corner="tt"):
    """Switching gate capacitance per um of gate width, backed out of the FO4 inverter.

    The FO4 stage (wn = 1 um, wp = 2 um) drives four copies of itself plus its own
    drains, taken as one more input.  The table cgg alone leaves out overlap and Miller
    charge and comes out about four times low.
    """
    resistance = 0.5 * (switch_resistance(table("n", corner=corner), 1.0) + switch_resistance(table("p", corner=corner), 2.0))
    return fo4_delay(corner) / (math.log(2) * resistance * 5 * 3.0)


def stage_delay(fanout, corner="tt", parasitic=1.0):
    return fo4_delay(corner) * (fanout + parasitic) / (4 + parasitic)


def inverter(load, fanout, ratio):
    """Widths of an inverter that drives load at the given electrical fanout."""
    total = load / (fanout * input_cap_per_um())
    wn = snap(total / (1 + ratio))
    return wn, snap(ratio * wn)


def nand2(load, fanout, ratio):
    """Two-high NMOS stack and parallel PMOS with the drive of an inverter at this fanout."""
    unit = load / (fanout * (1 + ratio) * input_cap_per_um())
    return snap(2 * unit), snap(ratio * unit)


def cap(*widths):
    return sum(widths) * input_cap_per_um()


def gate_sizes():
    ratio = drive_ratio()
    inv = inverter(STAGE_INPUT_F + WIRE_OUT_F, 3, ratio)
    nand = nand2(cap(*inv) + WIRE_STAGE_F, 3, ratio)
    return {"nand_n": nand[0], "nand_p": nand[1], "inv_n": inv[0], "inv_p": inv[1],
            "in_load_ff": cap(*nand) * 1e15}


def div4_sizes():
    """Static jam-latch counter; the keepers are narrow and long so every tg path overturns them."""
    sizes = {
        "tg_n": 0.8, "tg_p": 0.8,
        "nand_n": 0.8, "nand_p": 1.0,
        "nor_n": 0.8, "nor_p": 2.0,
        "keeper_n": WMIN_UM, "keeper_p": WMIN_UM, "keeper_l": 0.5,
        "clock_inv_n": 0.8, "clock_inv_p": 1.2,
        "reset_inv_n": 0.3, "reset_inv_p": 0.6,
        "upd_inv_n": 0.8, "upd_inv_p": 1.6,
        "en_nand_n": 0.8, "en_nand_p": 1.0,
        "en_inv_n": 0.6, "en_inv_p": 1.2,
    }
    tg_gates = 2 * sizes["tg_n"] + 2 * sizes["tg_p"]
    sizes["clk_load_ff"] = (cap(sizes["clock_inv_n"], sizes["clock_inv_p"]) + 0.5 * cap(tg_gates)) * 1e15
    return sizes


def jam_margin(sizes, corner):
    """Least ratio of writer current, through the tg, to the keeper device it must overturn."""
    n13, p13 = table("n", 0.13, corner), table("p", 0.13, corner)
    nk, pk = table("n", sizes["keeper_l"], corner), table("p", sizes["keeper_l"], corner)
    hold_n = sizes["keeper_n"] * at(nk, "id_per_um", VDD)
    hold_p = sizes["keeper_p"] * at(pk, "id_per_um", VDD)
    i_n = at(n13, "id_per_um", VDD)
    i_p = at(p13, "id_per_um", VDD)

    # writers are the nand, the nor and the clk_upd inverter; a tg passes its weak level at half strength
    tg_up = sizes["tg_p"] * i_p + 0.5 * sizes["tg_n"] * i_n
    tg_down = sizes["tg_n"] * i_n + 0.5 * sizes["tg_p"] * i_p
    up = min(sizes["nand_p"], 0.5 * sizes["nor_p"], sizes["upd_inv_p"]) * i_p
    down = min(0.5 * sizes["nand_n"], sizes["nor_n"], sizes["upd_inv_n"]) * i_n

    def series(a, b):
        return a * b / (a + b)

    return min(series(up, tg_up) / hold_n, series(down, tg_down) / hold_p)


def refrx_sizes(gate=None, div4=None):
    gate = gate or gate_sizes()
    div4 = div4 or div4_sizes()
    ratio = threshold_ratio()
    load = (2 * gate["in_load_ff"] + div4["clk_load_ff"]) * 1e-15 + WIRE_OUT_F
    second = inverter(load, 3, ratio)
    first = inverter(cap(*second) + WIRE_STAGE_F, 3, ratio)
    delay = stage_delay((cap(*second) + WIRE_STAGE_F) / cap(*first)) + stage_delay(load / cap(*second))
    return {"first_n": first[0], "first_p": first[1], "second_n": second[0], "second_p": second[1],
            "load_ff": load * 1e15, "delay_ps": delay * 1e12}


def outbuf_sizes(first_n=WMIN_UM, stages=4, skew=(3.0, 2.75, 2.3, 2.3)):
    """Tapered chain from a minimum inverter into the tree, equal fanout per stage.

    The PMOS is wider than the drive ratio: at 2.03 the bench showed the rising output
    of the small stages 55 ps slower than the falling one and the near-end rise at
    90 ps, so each stage carries its own p/n skew.
    """
    load = TREE_F + WIRE_OUT_F
    first = cap(first_n, drive_ratio() * first_n)
    fanout = (load / first) ** (1 / stages)
    chain = []
    wn = first_n
    for stage in range(stages):
        chain.append((snap(wn), snap(skew[stage] * snap(wn))))
        wn *= fanout
    return {"fanout": fanout, "chain": chain, "last_fanout": load / cap(*chain[-1])}


def fingers(width_um, finger_um=5.0):
    return max(1, math.ceil(width_um / finger_um - 1e-9))


def junctions(width_um, ng=1, z1=0.34, z2=0.38):
    """Junction areas and perimeters as the kit computes them for ng fingers."""
    wf = max(width_um / ng, WMIN_UM)
    if ng % 2:
        area = wf * (z1 + (ng - 1) / 2 * z2)
        perim = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return area, area, perim, perim
    area_s = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    area_d = wf * z2 / 2 * ng
    perim_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    perim_d = 2 * (wf * ng / 2 + ng / 2 * z2)
    return area_s, area_d, perim_s, perim_d


def device(name, drain, gate, source, kind, width_um, length_um=0.13, ng=None):
    ng = ng or fingers(width_um)
    bulk = "vdd" if kind == "p" else "vss"
    model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    area_s, area_d, perim_s, perim_d = junctions(width_um, ng)
    fields = f"w={width_um:.4g}u l={length_um:.4g}u"
    if ng > 1:
        fields += f" ng={ng}"
    fields += f" as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u"
    return f"{name} {drain} {gate} {source} {bulk} {model} {fields}"


def report():
    lines = [f"input cap = {input_cap_per_um() * 1e15:.2f} fF/um",
             f"threshold ratio = {threshold_ratio():.2f}",
             f"drive ratio = {drive_ratio():.2f}"]
    gate = gate_sizes()
    div4 = div4_sizes()
    for block, sizes in (("gate", gate), ("div4", div4), ("refrx", refrx_sizes(gate, div4))):
        for key, value in sizes.items():
            lines.append(f"{block}.{key} = {value:.3g}")
    for corner in CORNERS:
        lines.append(f"div4.jam_margin_{corner} = {jam_margin(div4, corner):.2f}")
    out = outbuf_sizes()
    lines.append(f"outbuf.fanout = {out['fanout']:.2f}")
    for i, (wn, wp) in enumerate(out["chain"]):
        lines.append(f"outbuf.stage{i + 1} = {wn:.3g} / {wp:.3g}")
    lines.append(f"outbuf.last_fanout = {out['last_fanout']:.2f}")
    return lines


if __name__ == "__main__":
    print("\n".join(report()))
