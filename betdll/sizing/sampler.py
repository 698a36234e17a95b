"""Sizes of the StrongARM sampler and its NAND SR latch, from the gm/ID tables."""
import math

from betdll.tables import load as table, at, cgg_per_um

VDD = 1.2
VREF = 0.6
GRID_UM = 0.1
WIRE_OUT_F = 10e-15
WIRE_STAGE_F = 5e-15


def snap_down(width):
    return max(GRID_UM, math.floor(width / GRID_UM + 1e-9) * GRID_UM)


def snap_up(width):
    return math.ceil(width / GRID_UM - 1e-9) * GRID_UM


def switch_resistance(data, width_um=1.0):
    """Average resistance of a full-on switch over a rail-to-rail transition."""
    return 0.75 * VDD / (at(data, "id_per_um", VDD) * width_um)


def input_width(nmos, share=0.1):
    """Widest input device whose gate stays under a tenth of a 10 fF wire."""
    return snap_down(share * WIRE_OUT_F / cgg_per_um(nmos, VREF))


def tail_width(nmos, input_um, drop=0.05):
    """Tail switch that carries the balanced pair current with a small drop."""
    current = 2 * input_um * at(nmos, "id_per_um", VREF)
    overdrive = VDD - at(nmos, "vth", VDD)
    x = drop / overdrive
    per_um = at(nmos, "id_per_um", VDD) * (2 * x - x * x)
    return snap_up(current / per_um)


def nand_widths(nmos, pmos, load, delay):
    """Two-high NMOS stack and single PMOS that switch the load in the given delay."""
    wn = snap_up(2 * math.log(2) * switch_resistance(nmos) * load / delay)
    wp = snap_up(math.log(2) * switch_resistance(pmos) * load / delay)
    return wn, wp


def inverter_widths(nmos, pmos, wn=0.3):
    """Input inverter with its trip point at vdd/2; kept small because its delay offsets the latch aperture."""
    ratio = at(nmos, "id_per_um", VREF) / at(pmos, "id_per_um", VREF)
    return wn, round(wn * ratio / 0.05) * 0.05


def precharge_width(pmos, load, time):
    """Smallest reset PMOS that restores its node within five time constants."""
    return max(0.3, snap_up(5 * switch_resistance(pmos) * load / time))


def sizes(nand_delay=50e-12, precharge_time=1e-9):
    nmos = table("n")
    pmos = table("p")
    w_inv_n, w_inv_p = inverter_widths(nmos, pmos)
    w_in = input_width(nmos)
    w_tail = tail_width(nmos, w_in)

    # the latch commits on charge, so its own devices stay small
    w_cross_n = 1.0
    w_cross_p = 0.5

    # output load of the q and qb nands
    nand_load = WIRE_OUT_F + 2 * (cgg_per_um(nmos, VDD / 2) + cgg_per_um(pmos, VDD / 2))
    w_nand_n, w_nand_p = nand_widths(nmos, pmos, nand_load, nand_delay)

    # latch node: stage wire, one nand input, own drains
    latch_load = WIRE_STAGE_F + (w_nand_n + w_nand_p) * cgg_per_um(nmos, VDD / 2) + 2e-15
    w_pre = precharge_width(pmos, latch_load, precharge_time)

    return {
        "inverter_n": w_inv_n, "inverter_p": w_inv_p, "input": w_in, "tail": w_tail,
        "cross_n": w_cross_n, "cross_p": w_cross_p,
        "precharge": w_pre, "nand_n": w_nand_n, "nand_p": w_nand_p,
        "latch_load_ff": latch_load * 1e15, "nand_load_ff": nand_load * 1e15,
        "d_load_ff": (w_inv_n * cgg_per_um(nmos, VDD / 2) + w_inv_p * cgg_per_um(pmos, VDD / 2)) * 1e15,
        "clk_load_ff": (w_tail * cgg_per_um(nmos, VDD / 2) + 2 * w_pre * cgg_per_um(pmos, VDD / 2)) * 1e15,
    }


if __name__ == "__main__":
    for name, value in sizes().items():
        unit = "fF" if name.endswith("_ff") else "um"
        print(f"{name.removesuffix('_ff')} = {value:.2f} {unit}")
