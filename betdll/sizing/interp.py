"""Sizes of the phase interpolator: pair-select trees, current units, integrating node, squarer."""
import math

from betdll.tables import load as table, at, cgg_per_um

VDD = 1.2
PERIOD = 2.5e-9
SPACING = PERIOD / 8
UNITS = 8
GRID_UM = 0.05
WIRE_STAGE_F = 5e-15
WIRE_OUT_F = 10e-15
CMIM_F_PER_UM2 = 1.5e-15

# junction plus overlap of a 0.13 um device, per um of width
DIFFUSION_F_PER_UM = 1.0e-15

# outbuf input stage (0.15 um nmos, 0.45 um pmos)
OUTBUF_GATE_UM = 0.6

UNIT_NAMES = {"um": "um", "ua": "uA", "ps": "ps", "ff": "fF"}


def snap_up(width):
    return round(math.ceil(width / GRID_UM - 1e-9) * GRID_UM, 3)


def switch_resistance(data, width_um):
    return 0.75 * VDD / (at(data, "id_per_um", VDD) * width_um)


def unit_widths(share=0.6):
    """Minimum nmos unit and a pmos unit at a fixed share of its current.

    Each unit is a two-high stack (input and enable), taken as one device of twice the length.
    """
    nmos, pmos = table("n", 0.26), table("p", 0.26)
    wn = 0.15
    current = wn * at(nmos, "id_per_um", VDD)
    wp = snap_up(share * current / at(pmos, "id_per_um", VDD))
    return wn, wp, current


def gate_load(wn, wp):
    return wn * cgg_per_um(table("n"), VDD / 2) + wp * cgg_per_um(table("p"), VDD / 2)


def tg_ratio():
    """p:n width that matches the two halves of a switch at mid-rail."""
    nmos, pmos = table("n"), table("p")
    return at(nmos, "id_per_um", VDD / 2) / at(pmos, "id_per_um", VDD / 2)


def tree_delay(wn, unit_n, unit_p):
    """Elmore delay of three switches from a tap to the unit inputs."""
    wp = snap_up(wn * tg_ratio())
    resistance = 1 / (1 / switch_resistance(table("n"), wn) + 1 / switch_resistance(table("p"), wp))
    diffusion = (wn + wp) * DIFFUSION_F_PER_UM
    inner = WIRE_STAGE_F + 3 * diffusion
    end = WIRE_STAGE_F + 2 * diffusion + UNITS * gate_load(unit_n, unit_p)
    return resistance * (inner + 2 * inner + 3 * end), wp


def tg_widths(unit_n, unit_p, target=SPACING / 2, margin=3):
    """Narrowest switch whose tree meets the target at tt, widened by the margin.

    At the slow corner the narrowest switch left the fine range 18 ps short on buffered taps,
    and the interp bench met the range within 3 ps with three times that width.
    """
    wn = 0.15
    while tree_delay(wn, unit_n, unit_p)[0] > target:
        wn = round(wn + 0.15, 3)
    wn = round(margin * wn, 3)
    delay, wp = tree_delay(wn, unit_n, unit_p)
    return wn, wp, delay


def squarer_widths(delay=40e-12):
    load = WIRE_OUT_F + OUTBUF_GATE_UM * cgg_per_um(table("n"), VDD / 2)
    wn = snap_up(math.log(2) * switch_resistance(table("n"), 1.0) * (load + 2e-15) / delay)
    return wn, 2 * wn, load


def mix_capacitor(current, unit_n, unit_p, squarer_n, squarer_p, ramp=SPACING / 2):
    """MIM side that, with the node parasitics, brings all units to mid-rail in the ramp time.

    The tree output is itself a slow ramp, so the units turn on gradually and the integration
    window stretches to about a full tap spacing. The ramp fraction was checked against the
    bench at 5, 6.5, 7.5 and 8 um sides.
    """
    total = UNITS * current * ramp / (VDD / 2)
    drains = (2 * UNITS - 1) * (unit_n + unit_p) * DIFFUSION_F_PER_UM
    parasitic = WIRE_STAGE_F + drains + gate_load(squarer_n, squarer_p)
    side = math.sqrt((total - parasitic) / CMIM_F_PER_UM2)
    return math.ceil(side * 2) / 2, total, parasitic


def sizes():
    unit_n, unit_p, current = unit_widths()
    tg_n, tg_p, tree = tg_widths(unit_n, unit_p)
    squarer_n, squarer_p, out_load = squarer_widths()
    side, total, parasitic = mix_capacitor(current, unit_n, unit_p, squarer_n, squarer_p)
    return {
        "unit_n_um": unit_n, "unit_p_um": unit_p, "unit_current_ua": current * 1e6,
        "tg_n_um": tg_n, "tg_p_um": tg_p, "tree_delay_ps": tree * 1e12,
        "squarer_n_um": squarer_n, "squarer_p_um": squarer_p, "out_load_ff": out_load * 1e15,
        "mix_total_ff": total * 1e15, "mix_parasitic_ff": parasitic * 1e15, "cmim_side_um": side,
    }


if __name__ == "__main__":
    for name, value in sizes().items():
        label, unit = name.rsplit("_", 1)
        print(f"{label} = {value:.3g} {UNIT_NAMES[unit]}")
