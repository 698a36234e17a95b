"""Sizes of the bias DAC: current cells, reference, switches and retiming latches."""
import math

import numpy as np

from betdll.tables import load, at

VDD = 1.2

I_MIN = 100e-6
LSB_PER_MIN = 256
I_LSB = I_MIN / LSB_PER_MIN
REF_FINGERS = 64

CELL_W_UM = 0.3
CELL_L_UM = 4.0
SWITCH_W_UM = 0.3
LOAD_W_UM = 8.0

# kit mismatch model of sg13_lv_nmos: sigma(vth) and sigma(factuo) per root area, sigma(w)
AVT_V_UM = 3.9e-3
ABETA_UM = 5e-3
SIGMA_W_UM = 4e-3

RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6
RPPD_W_UM = 0.5

DNL_SIGMA_TARGET = 0.25

# the long finger needs about 25 mV less vgs than the 1 um table suggests, so the tt
# bench gave 7 % more current than planned and the resistor was lengthened by that much
REF_TRIM = 1.07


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


def reference(nmos, vdd=VDD):
    vgs = cell_bias(nmos)["vgs"]
    current = REF_FINGERS * I_LSB
    resistance = (vdd - vgs) / current
    heads = 2 * RPPD_HEAD / (RPPD_W_UM * 1e-6)
    length = (resistance - heads) / RPPD_SHEET * RPPD_W_UM * REF_TRIM
    return dict(current=current, resistance=resistance * REF_TRIM, length_um=round(length))


def load_node(pmos, vdd=VDD):
    """Output node of the line's PMOS diode at zero and full scale."""
    node = {}
    for name, current in (("zero", I_MIN), ("full", 2 * I_MIN)):
        node[name] = vdd - vgs_for_density(pmos, current / LOAD_W_UM)
    return node


def switch_drop(nmos, node_v, current=16 * I_LSB, stack=2):
    """Drop across the series switches of a unit cell, in triode with the gate at vdd."""
    overdrive = VDD - node_v - at(nmos, "vth", VDD)
    slope = at(nmos, "id_per_um", VDD) / (VDD - at(nmos, "vth", VDD)) ** 2 * 2
    resistance = 1 / (slope * overdrive * SWITCH_W_UM)
    return stack * current * resistance


def compression(early_v, node):
    """Share of current lost from zero to full scale as the output node falls."""
    return (node["zero"] - node["full"]) / early_v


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
        node=node,
        compression=compression(bias["early_v"], node),
        switch_drop=switch_drop(nmos_short, node["full"]),
        fingers=dict(unit=16, imin=LSB_PER_MIN, ref=REF_FINGERS),
        junctions={
            "unit": junction_text(16 * CELL_W_UM, 16),
            "imin": junction_text(LSB_PER_MIN * CELL_W_UM, LSB_PER_MIN),
            "ref": junction_text(REF_FINGERS * CELL_W_UM, REF_FINGERS),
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
    print(f"reference = {ref['current'] * 1e6:.1f} uA, r = {ref['resistance'] / 1e3:.1f} kohm, rppd l = {ref['length_um']} um")
    print(f"output node = {s['node']['zero']:.3f} V at zero, {s['node']['full']:.3f} V at full scale")
    print(f"compression from zero to full scale = {s['compression'] * 100:.2f} %")
    print(f"unit cell switch drop at full scale = {s['switch_drop'] * 1e3:.1f} mV")
    for name, text in s["junctions"].items():
        print(f"junction {name}: {text}")
