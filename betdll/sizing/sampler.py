"""Sizes of the two-pair StrongARM sampler, its input buffers and its NOR SR latch, from the gm/ID tables."""
import math

from betdll.tables import load as table, at, cgg_per_um

VDD = 1.2
GRID_UM = 0.1
WIRE_OUT_F = 10e-15
WIRE_STAGE_F = 5e-15
PAIR_UM = 1.0
PRECHARGE_UM = 0.3
PRECHARGE_COUNT = 4


def snap_down(width):
    return max(GRID_UM, math.floor(width / GRID_UM + 1e-9) * GRID_UM)


def snap_up(width):
    return math.ceil(width / GRID_UM - 1e-9) * GRID_UM


def switch_resistance(data, width_um=1.0):
    """Average resistance of a full-on switch over a rail-to-rail transition."""
    return 0.75 * VDD / (at(data, "id_per_um", VDD) * width_um)


def gate(nmos_um, pmos_um, nmos, pmos):
    return nmos_um * cgg_per_um(nmos, VDD / 2) + pmos_um * cgg_per_um(pmos, VDD / 2)


def inverter_for(load, delay, nmos):
    """PMOS twice the NMOS, so that tap and clock keep equal rise and fall edges."""
    wn = snap_up(math.log(2) * switch_resistance(nmos) * load / delay)
    return wn, 2 * wn


def tail_width():
    """As wide as the two signal devices together.

    The tail limits the current once di or ci is high. Both sides share it, so its drop
    moves the decision of neither.
    """
    return 2 * PAIR_UM


def nor_widths(nmos, load, delay):
    """NMOS for the delay and a two-high PMOS stack at twice its width.

    q is registered 1.5 periods after the sampled edge, so its rise need not match its fall.
    """
    wn = snap_up(math.log(2) * switch_resistance(nmos) * load / delay)
    return wn, 2 * wn


def sizes(buffer_delay=30e-12, nor_delay=50e-12):
    nmos = table("n")
    pmos = table("p")
    w_tail = tail_width()

    # di and ci each carry one pair gate, so the two buffers stay equal by construction
    pair_load = WIRE_STAGE_F + gate(PAIR_UM, 0, nmos, pmos)
    w_pair_n, w_pair_p = inverter_for(pair_load, buffer_delay, nmos)

    # ct carries the tail and the precharge gates and rises ahead of ci, so the tail is open when the pairs switch
    clock_load = WIRE_STAGE_F + gate(w_tail, PRECHARGE_COUNT * PRECHARGE_UM, nmos, pmos)
    w_clock_n, w_clock_p = inverter_for(clock_load, buffer_delay / 2, nmos)

    # pin inverter drives both second-stage inverters
    pin_load = WIRE_STAGE_F + gate(w_pair_n + w_clock_n, w_pair_p + w_clock_p, nmos, pmos)
    w_pin_n, w_pin_p = inverter_for(pin_load, 1.5 * buffer_delay, nmos)

    # nor latch output: wire, the other nor and the controller input
    nor_load = WIRE_OUT_F + 2 * gate(1.0, 1.0, nmos, pmos)
    w_nor_n, w_nor_p = nor_widths(nmos, nor_load, nor_delay)

    return {
        "pin_n": w_pin_n, "pin_p": w_pin_p, "pair_buffer_n": w_pair_n, "pair_buffer_p": w_pair_p,
        "clock_buffer_n": w_clock_n, "clock_buffer_p": w_clock_p,
        "pair": PAIR_UM, "tail": w_tail, "precharge": PRECHARGE_UM,
        "nor_n": w_nor_n, "nor_p": w_nor_p,
        "pin_load_ff": gate(w_pin_n, w_pin_p, nmos, pmos) * 1e15,
        "pair_load_ff": pair_load * 1e15, "clock_load_ff": clock_load * 1e15, "nor_load_ff": nor_load * 1e15,
    }


if __name__ == "__main__":
    for name, value in sizes().items():
        unit = "fF" if name.endswith("_ff") else "um"
        print(f"{name.removesuffix('_ff')} = {value:.2f} {unit}")
