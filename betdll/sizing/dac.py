"""Sizes of the bias DAC: current cells, constant-gm reference, cascode bias and steering switches."""
import math

import numpy as np

from betdll.tables import load, at

VDD = 1.2

I_MIN = 100e-6
LSB_PER_MIN = 256
I_LSB = I_MIN / LSB_PER_MIN
REF_FINGERS = 32
REF_RATIO = 4
UNIT_FINGERS = 16

CELL_W_UM = 0.3
CELL_L_UM = 4.0
SWITCH_W_UM = 0.3
LOAD_W_UM = 16.0
CELL_DRAIN_V = 0.12

# every cascode and its replica run at one current density, so every cell drain sits at the
# replica's resistor voltage; the fixed part's cascode is twice as long for a higher output
# resistance, since it carries two thirds of the current
CASCODE_A_PER_SQUARE = 0.78e-6
CASCODE_L_UM = 1.0
FIXED_CASCODE_L_UM = 2.0

# kit mismatch model of sg13_lv_nmos: sigma(vth) and sigma(factuo) per root area, sigma(w)
AVT_V_UM = 3.9e-3
ABETA_UM = 5e-3
SIGMA_W_UM = 4e-3

RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6
RPPD_W_UM = 0.5

DNL_SIGMA_TARGET = 0.25

# the 1 um table puts 108 mV between the diode and its twin, more than the 4 um fingers show,
# and the cells sit at 0.12 V under their cascodes; the dac bench gave 100 uA at code 0 at tt
# with 13.5 um of rppd, 0.825 of the table's resistance
REF_TRIM = 0.825


def table(kind, length=1.0, corner="tt"):
    return load(kind, length, corner)


def vgs_for_density(data, per_um):
    return float(np.interp(per_um, data["id_per_um"], data["vgs"]))


def junction(width_um, fingers=1):
    """Source and drain areas and perimeters as the kit computes them for ng fingers."""
    finger = width_um / fingers
    z1, z2 = 0.34, 0.38
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perim = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return dict(as_=area, ad=area, ps=perim, pd=perim)
    source = finger * (2 * z1 + (fingers - 2) / 2 * z2)
    drain = finger * z2 / 2 * fingers
    ps = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * z1 + (fingers - 2) / 2 * z2)
    pd = (finger + z2) * fingers
    return dict(as_=source, ad=drain, ps=ps, pd=pd)


def junction_text(width_um, fingers=1):
    j = junction(width_um, fingers)
    return f"as={j['as_']:.4g}p ad={j['ad']:.4g}p ps={j['ps']:.4g}u pd={j['pd']:.4g}u"


def cell_bias(nmos):
    """Bias of one LSB finger, read from the 1 um table at the same current per square.

    Current per square is nearly independent of length in a long channel, so the 4 um
    finger is looked up at its density times L, and gm/gds is taken to grow with L.
    """
    per_um_equiv = I_LSB / CELL_W_UM * CELL_L_UM
    vgs = vgs_for_density(nmos, per_um_equiv)
    gm_id = at(nmos, "gm_over_id", vgs)
    gm_gds = at(nmos, "gm_over_gds", vgs) * CELL_L_UM
    return dict(vgs=vgs, gm_over_id=gm_id, early_v=gm_gds / gm_id)


def finger_sigma(gm_over_id, fingers):
    """Relative current sigma of a cell made of identical fingers."""
    area = CELL_W_UM * CELL_L_UM * fingers
    vth_part = gm_over_id * AVT_V_UM / math.sqrt(area)
    beta_part = ABETA_UM / math.sqrt(area)
    width_part = SIGMA_W_UM / (CELL_W_UM * fingers)
    return math.sqrt(vth_part ** 2 + beta_part ** 2 + width_part ** 2)


def major_dnl_sigma(gm_over_id):
    """Sigma in LSB of the step where a 16 LSB unit replaces the 15 LSB binary part."""
    parts = [16 * finger_sigma(gm_over_id, 16)]
    parts += [n * finger_sigma(gm_over_id, n) for n in (8, 4, 2, 1)]
    return math.sqrt(sum(p ** 2 for p in parts))


def reference(nmos):
    """Constant-gm core: the diode of REF_FINGERS cell fingers and a REF_RATIO times wider twin on the resistor.

    Both run at the core current, so the resistor drops the difference of their gate voltages.
    """
    current = REF_FINGERS * I_LSB
    per_um = current / (REF_FINGERS * CELL_W_UM) * CELL_L_UM
    drop = vgs_for_density(nmos, per_um) - vgs_for_density(nmos, per_um / REF_RATIO)
    resistance = drop / current * REF_TRIM
    return dict(current=current, drop=drop, resistance=resistance, length_um=rppd_length(resistance))


def rppd_length(resistance):
    heads = 2 * RPPD_HEAD / (RPPD_W_UM * 1e-6)
    return round((resistance - heads) / RPPD_SHEET * RPPD_W_UM, 1)


def cascode_bias():
    """Resistor under the cascode replica, which sets the drain of every cell."""
    current = REF_FINGERS * I_LSB
    resistance = CELL_DRAIN_V / current
    return dict(current=current, resistance=resistance, length_um=rppd_length(resistance))


def cascodes():
    """Width of each cascode at CASCODE_A_PER_SQUARE, by the current it carries."""
    widths = {}
    for name, fingers, length in (("replica", 2 * UNIT_FINGERS, CASCODE_L_UM),
                                  ("fixed", LSB_PER_MIN, FIXED_CASCODE_L_UM),
                                  ("unit", UNIT_FINGERS, CASCODE_L_UM),
                                  ("b8", 8, CASCODE_L_UM), ("b4", 4, CASCODE_L_UM),
                                  ("b2", 2, CASCODE_L_UM), ("b1", 1, CASCODE_L_UM)):
        widths[name] = (fingers * I_LSB / CASCODE_A_PER_SQUARE * length, length)
    return widths


def load_node(pmos, vdd=VDD):
    """Output node of the line's PMOS diode at zero and full scale."""
    node = {}
    for name, current in (("zero", I_MIN), ("full", 2 * I_MIN)):
        node[name] = vdd - vgs_for_density(pmos, current / LOAD_W_UM)
    return node


def switch_drop(nmos, node_v, current=UNIT_FINGERS * I_LSB):
    """Drop across a steering switch of a unit cell, in triode with the gate at vdd."""
    overdrive = VDD - node_v - at(nmos, "vth", VDD)
    slope = at(nmos, "id_per_um", VDD) / (VDD - at(nmos, "vth", VDD)) ** 2 * 2
    resistance = 1 / (slope * overdrive * SWITCH_W_UM)
    return current * resistance


def sizes():
    nmos = table("n", 1.0)
    nmos_short = table("n", 0.13)
    pmos = table("p", 0.5)
    bias = cell_bias(nmos)
    node = load_node(pmos)
    return dict(
        i_lsb=I_LSB,
        cell=bias,
        lsb_sigma=finger_sigma(bias["gm_over_id"], 1),
        unit_sigma=finger_sigma(bias["gm_over_id"], 16),
        major_dnl_sigma=major_dnl_sigma(bias["gm_over_id"]),
        reference=reference(nmos),
        cascode=cascode_bias(),
        cascodes=cascodes(),
        node=node,
        switch_drop=switch_drop(nmos_short, node["full"]),
        fingers=dict(unit=UNIT_FINGERS, imin=LSB_PER_MIN, ref=REF_FINGERS, twin=REF_FINGERS * REF_RATIO),
        junctions={
            "unit": junction_text(16 * CELL_W_UM, 16),
            "imin": junction_text(LSB_PER_MIN * CELL_W_UM, LSB_PER_MIN),
            "ref": junction_text(REF_FINGERS * CELL_W_UM, REF_FINGERS),
            "twin": junction_text(REF_FINGERS * REF_RATIO * CELL_W_UM, REF_FINGERS * REF_RATIO),
            "b8": junction_text(8 * CELL_W_UM, 8),
            "b4": junction_text(4 * CELL_W_UM, 4),
            "b2": junction_text(2 * CELL_W_UM, 2),
            "b1": junction_text(CELL_W_UM, 1),
            "w0.15": junction_text(0.15),
            "w0.3": junction_text(0.3),
            "w0.4": junction_text(0.4),
            "w0.6": junction_text(0.6),
            "w0.8": junction_text(0.8),
        },
    )


if __name__ == "__main__":
    s = sizes()
    cell = s["cell"]
    print(f"i_lsb = {s['i_lsb'] * 1e6:.4f} uA")
    print(f"cell finger w = {CELL_W_UM} um, l = {CELL_L_UM} um")
    print(f"cell vgs = {cell['vgs']:.3f} V, gm/id = {cell['gm_over_id']:.1f}, early voltage = {cell['early_v']:.1f} V")
    print(f"sigma lsb finger = {s['lsb_sigma'] * 100:.2f} %, unit cell = {s['unit_sigma'] * 100:.2f} %")
    print(f"sigma dnl at major step = {s['major_dnl_sigma']:.3f} lsb (target {DNL_SIGMA_TARGET})")
    ref = s["reference"]
    print(f"core = {ref['current'] * 1e6:.1f} uA a side, drop {ref['drop'] * 1e3:.0f} mV, "
          f"r = {ref['resistance'] / 1e3:.2f} kohm, rppd l = {ref['length_um']} um")
    cas = s["cascode"]
    print(f"cascode bias r = {cas['resistance'] / 1e3:.1f} kohm, rppd l = {cas['length_um']} um")
    for name, (width, length) in s["cascodes"].items():
        print(f"cascode {name}: w = {width:.2f} um, l = {length} um")
    print(f"output node = {s['node']['zero']:.3f} V at zero, {s['node']['full']:.3f} V at full scale")
    print(f"unit cell switch drop at full scale = {s['switch_drop'] * 1e3:.1f} mV")
    for name, text in s["junctions"].items():
        print(f"junction {name}: {text}")
