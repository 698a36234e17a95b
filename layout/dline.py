"""Delay line layout, from the project root: python3 layout/dline.py [--out GDS] [--stage-only]."""
import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

GRID = 0.005

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
NWELL, TOPVIA1, TM1 = (31, 0), (125, 0), (126, 0)
PIN_TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

# terminal bars added to every transistor, relative to its active area (0 to the finger width)
BAR_GAP, BAR = 0.20, 0.26
POLY_BAR = (-1.00, -0.70)
GATE_BAR = (-0.98, -0.72)
CONT_SIZE = 0.16
VIA_SIZE = 0.19
M3_WIDTH = 0.20
M2_PAD = (0.20, 0.72)
DROP_PITCH = 0.45
DEVICE_GAP = 0.7
OVERHANG = 0.25
# Metal1 space beside a line over 0.3 um wide, over a run of more than 1 um (M1.e)
M1_WIDE_SPACE = 0.22

# stage rows
RAIL = 0.8
N_ORIGIN = 5.01
TRACK_FIRST, TRACK_PITCH = 6.6, 0.45
# n-row nets low and p-row nets high, so that drops from the two rows rarely cross; the p switches
# take their band bits from a second pair of tracks
TRACKS = ["nbias", "b0", "b1", "plate1", "plate2", "plate3", "sig", None, "mid", "b0p", "b1p", "pbias"]
P_ORIGIN = 13.1
VDD_RAIL = (17.55, 18.35)
NWELL_BOTTOM, HEIGHT = 12.55, 18.55

# stage devices: name, kind, w, l, ng, row order and the nets on the rail-side bar (a), the
# channel-side bar (b) and the gate (g)
STAGE_P = [
    ("xsp", "pmos", 32, 0.5, 8, {"a": "vdd", "b": "vp", "g": "pbias"}),
    ("xip", "pmos", 10, 0.13, 4, {"a": "mid", "b": "vp", "g": "in"}),
    ("xop", "pmos", 5.5, 0.13, 2, {"a": "vdd", "b": "out", "g": "mid"}),
    ("xp1a", "pmos", 0.5, 0.13, 1, {"a": "mid", "b": "short1", "g": "b0p"}),
    ("xp1b", "pmos", 0.5, 0.13, 1, {"a": "plate1", "b": "short1", "g": "b1p"}),
    ("xp2", "pmos", 0.5, 0.13, 1, {"a": "mid", "b": "plate2", "g": "b1p"}),
    ("xp3a", "pmos", 0.5, 0.13, 1, {"a": "mid", "b": "plate3", "g": "b0p"}),
    ("xp3b", "pmos", 0.5, 0.13, 1, {"a": "mid", "b": "plate3", "g": "b1p"}),
]
STAGE_N = [
    ("xsn", "nmos", 16, 0.5, 4, {"a": "vss", "b": "vn", "g": "nbias"}),
    ("xin", "nmos", 5, 0.13, 2, {"a": "mid", "b": "vn", "g": "in"}),
    ("xn1a", "nmos", 1, 0.13, 1, {"a": "vss", "b": "plate1", "g": "b0"}),
    ("xn1b", "nmos", 1, 0.13, 1, {"a": "vss", "b": "plate1", "g": "b1"}),
    ("xn2", "nmos", 1, 0.13, 1, {"a": "vss", "b": "plate2", "g": "b1"}),
    ("xn3b", "nmos", 2, 0.13, 1, {"a": "vss", "b": "series3", "g": "b0"}),
    ("xn3a", "nmos", 2, 0.13, 1, {"a": "plate3", "b": "series3", "g": "b1"}),
    ("xon", "nmos", 2.5, 0.13, 1, {"a": "vss", "b": "out", "g": "mid"}),
]
BIAS_P = [
    ("xdp", "pmos", 15, 0.5, 4, {"a": "vdd", "b": "pbias", "g": "pbias"}),
    ("xmp", "pmos", 15, 0.5, 4, {"a": "vdd", "b": "nbias", "g": "pbias"}),
    ("xpb0a", "pmos", 1, 0.13, 1, {"a": "vdd", "b": "b0n", "g": "b0x"}),
    ("xpb0b", "pmos", 2, 0.13, 1, {"a": "vdd", "b": "b0", "g": "b0n"}),
    ("xpb1a", "pmos", 1, 0.13, 1, {"a": "vdd", "b": "b1n", "g": "b1x"}),
    ("xpb1b", "pmos", 2, 0.13, 1, {"a": "vdd", "b": "b1", "g": "b1n"}),
]
BIAS_N = [
    ("xdn", "nmos", 7.5, 0.5, 2, {"a": "vss", "b": "nbias", "g": "nbias"}),
    ("xnb0a", "nmos", 0.5, 0.13, 1, {"a": "vss", "b": "b0n", "g": "b0x"}),
    ("xnb0b", "nmos", 1, 0.13, 1, {"a": "vss", "b": "b0", "g": "b0n"}),
    ("xnb1a", "nmos", 0.5, 0.13, 1, {"a": "vss", "b": "b1n", "g": "b1x"}),
    ("xnb1b", "nmos", 1, 0.13, 1, {"a": "vss", "b": "b1", "g": "b1n"}),
]
BIAS_PLAN = [
    (("xdp", "g"), "pbias"), (("xdp", "b"), "pbias"), (("xmp", "g"), "pbias"), (("xmp", "b"), "nbias"),
    (("xdn", "b"), "nbias"), (("xdn", "g"), "nbias"),
    (("xpb0a", "g"), "b0x"), (("xnb0a", "g"), "b0x"), (("xpb0a", "b"), "b0n"), (("xnb0a", "b"), "b0n"),
    (("xpb0b", "g"), "b0n"), (("xnb0b", "g"), "b0n"), (("xpb0b", "b"), "b0"), (("xnb0b", "b"), "b0"),
    (("xpb1a", "g"), "b1x"), (("xnb1a", "g"), "b1x"), (("xpb1a", "b"), "b1n"), (("xnb1a", "b"), "b1n"),
    (("xpb1b", "g"), "b1n"), (("xnb1b", "g"), "b1n"), (("xpb1b", "b"), "b1"), (("xnb1b", "b"), "b1"),
]
# long fingers keep the decoupling devices at the row's end: below the vss rail and above the vdd rail
BIAS_DECAPS = [
    ("xcn", "nmos", 160, 2, 10, "nbias"),
    ("xcp", "pmos", 80, 2, 5, "pbias"),
]
# p buffers right of the mirrors, n buffers right of them, so the drops of the two rows seldom share an x
BIAS_PLACE = {"xdp": 0.3, "xmp": 5.3, "xpb0a": 10.5, "xpb0b": 12.2, "xpb1a": 13.9, "xpb1b": 15.6,
              "xdn": 0.3, "xnb0a": 18.0, "xnb0b": 19.7, "xnb1a": 21.4, "xnb1b": 23.1}
BIAS_WIDTH = 26.0
CAPS = [("xc1", 3.11, "plate1"), ("xc2", 3.15, "plate2"), ("xc3", 3.3, "plate3")]
CAP_BOTTOM = 12.3
STAGE_WIDTH = 21.6


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# kit devices

def kit_cells(specs):
    """gdstk cells of the kit's PCells, one for each (kind, w, l, ng) or ('cmim', side)."""
    kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    names = {}
    for spec in specs:
        if spec[0] == "cmim":
            params = {"w": f"{spec[1]}u", "l": f"{spec[1]}u"}
        else:
            params = {"w": f"{spec[1]}u", "l": f"{spec[2]}u", "ng": str(spec[3])}
        pcell = layout.create_cell(spec[0], "SG13_dev", params)
        name = "_".join(str(part) for part in spec).replace(".", "p")
        wrapper = layout.create_cell(name)
        wrapper.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        wrapper.flatten(True)
        names[spec] = name
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "kit.gds"
        layout.write(str(path))
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {spec: cells[name] for spec, name in names.items()}


class Device:
    """A transistor with its source and drain columns joined into two bars and its gates into a third.

    The even columns join above the active area (bar a), the odd ones below (bar b), and the gate
    fingers below that (bar g), all in Metal1. mirror flips it so that bar g faces up.
    """

    def __init__(self, kit_cell, finger):
        self.cell = gdstk.Cell(kit_cell.name + "_bars")
        self.cell.add(gdstk.Reference(kit_cell))
        self.finger = finger
        columns = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in kit_cell.get_polygons(layer=M1[0], datatype=M1[1])})
        gates = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                        for p in kit_cell.get_polygons(layer=POLY[0], datatype=POLY[1])})
        active = [p.bounding_box() for p in kit_cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        self.width = max(box[1][0] for box in active)
        top = finger + BAR_GAP
        for index, (x0, x1) in enumerate(columns):
            if index % 2 == 0:
                rect(self.cell, M1, x0, finger, x1, top)
            else:
                rect(self.cell, M1, x0, -BAR_GAP, x1, 0)
        self.span = (-OVERHANG, self.width + OVERHANG)
        rect(self.cell, M1, self.span[0], top, self.span[1], top + BAR)
        rect(self.cell, M1, self.span[0], -BAR_GAP - BAR, self.span[1], -BAR_GAP)

        centres = [(x0 + x1) / 2 for x0, x1 in gates]
        for x0, x1 in gates:
            rect(self.cell, POLY, x0, POLY_BAR[0], x1, -0.18)
        rect(self.cell, POLY, min(min(g[0] for g in gates), centres[0] - 0.15), POLY_BAR[0],
             max(max(g[1] for g in gates), centres[-1] + 0.15), POLY_BAR[1])
        for centre in centres:
            square(self.cell, CONT, centre, sum(POLY_BAR) / 2, CONT_SIZE)
        self.gate_span = (min(centres[0] - 0.13, self.span[0]), max(centres[-1] + 0.13, self.span[1]))
        rect(self.cell, M1, self.gate_span[0], GATE_BAR[0], self.gate_span[1], GATE_BAR[1])

    def bars(self):
        """Centre heights and x spans of bars a, b and g in the device's own frame."""
        return {
            "a": (self.finger + BAR_GAP + BAR / 2, self.span),
            "b": (-BAR_GAP - BAR / 2, self.span),
            "g": (sum(GATE_BAR) / 2, self.gate_span),
        }


DEVICES = {}


def device_cell(kit, spec):
    """One barred cell for each device size, shared by every block that uses it."""
    if spec not in DEVICES:
        DEVICES[spec] = Device(kit[spec], spec[1] / spec[3])
    return DEVICES[spec]


class Block:
    """A row cell: vss rail at the bottom, n devices, Metal2 tracks, p devices, vdd rail at the top.

    Every device bar that a track serves is joined to it by a drop (Via1, Metal3, Via2). A drop may
    share its x with another only where their heights do not overlap.
    """

    def __init__(self, name, width):
        self.cell = gdstk.Cell(name)
        self.width = width
        self.drops = []
        self.m4_runs = []
        self.terminals = {}
        self.spans = {}

    def place(self, devices, kit, origin, sign, x=0.3, fixed=None):
        for name, kind, w, l, ng, nets in devices:
            device = device_cell(kit, (kind, w, l, ng))
            x = (fixed or {}).get(name, x)
            self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(origin)), x_reflection=sign < 0))
            for bar, (height, (x0, x1)) in device.bars().items():
                self.terminals[(name, bar)] = (nets[bar], x + x0, x + x1, origin + sign * height)
            x += device.width + DEVICE_GAP
        return x

    def rails(self):
        width = self.width
        rect(self.cell, M1, 0, 0, width, RAIL)
        rect(self.cell, M1, 0, VDD_RAIL[0], width, VDD_RAIL[1])

        # substrate and well ties under the rails
        for low, p_type in ((0.25, True), (VDD_RAIL[0] + 0.25, False)):
            rect(self.cell, ACTIV, 0.15, low, width - 0.15, low + 0.3)
            if p_type:
                rect(self.cell, PSD, 0, low - 0.1, width, low + 0.4)
            count = int((width - 0.5) / 0.34)
            for index in range(count):
                square(self.cell, CONT, 0.3 + index * 0.34, low + 0.15, CONT_SIZE)
        rect(self.cell, NWELL, 0, NWELL_BOTTOM, width, HEIGHT)

        # rail-side bars of rail nets strapped to their rail
        straps = {"vdd": [], "vss": []}
        for (name, bar), (net, x0, x1, y) in self.terminals.items():
            if bar == "a" and net == "vdd":
                rect(self.cell, M1, x0, y, x1, VDD_RAIL[0] + 0.1)
            if bar == "a" and net == "vss":
                rect(self.cell, M1, x0, RAIL - 0.1, x1, y)
            if bar == "a" and net in straps:
                straps[net].append((x0, x1, y))

        # neighbouring straps of one rail are joined across their gap: open, it would be a slot under
        # 0.22 um between two lines over 0.3 um wide, running more than 1 um (M1.e)
        for net, found in straps.items():
            found.sort()
            for (_, left, y_left), (right, _, y_right) in zip(found, found[1:]):
                if right - left >= M1_WIDE_SPACE:
                    continue
                if net == "vss":
                    rect(self.cell, M1, left, RAIL - 0.1, right, min(y_left, y_right) + BAR / 2)
                else:
                    rect(self.cell, M1, left, max(y_left, y_right) - BAR / 2, right, VDD_RAIL[0] + 0.1)

    def bridge(self, left, right):
        _, _, x0, y = self.terminals[(left, "b")]
        _, x1, _, _ = self.terminals[(right, "b")]
        rect(self.cell, M1, x0 - 0.05, y - BAR / 2, x1 + 0.05, y + BAR / 2)

    def track_y(self, net):
        return TRACK_FIRST + TRACKS.index(net) * TRACK_PITCH

    def use(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def free_x(self, x0, x1, prefer="middle", low=0.0, high=HEIGHT, m4=None):
        """An x for a Metal3 run from low to high, clear of every other run that overlaps it in height.

        m4 gives the height span of a Metal4 run at the same x, checked against the other Metal4 runs.
        """
        candidates = [snap(x0 + 0.145 + step * GRID) for step in range(int((x1 - x0 - 0.29) / GRID) + 1)]
        if prefer == "middle":
            middle = (x0 + x1) / 2
            candidates.sort(key=lambda value: abs(value - middle))
        elif prefer == "right":
            candidates.reverse()
        for x in candidates:
            clear = all(abs(x - other) >= DROP_PITCH or low > top + 0.21 or bottom > high + 0.21
                        for other, bottom, top in self.drops)
            if m4:
                clear = clear and all(abs(x - other) >= DROP_PITCH or m4[0] > top + 0.21 or bottom > m4[1] + 0.21
                                      for other, bottom, top in self.m4_runs)
            if clear:
                self.drops.append((x, low, high))
                if m4:
                    self.m4_runs.append((x, m4[0], m4[1]))
                return x
        raise RuntimeError(f"{self.cell.name}: no free drop between {x0} and {x1} from {low} to {high}")

    def drop(self, terminal, track, prefer="middle", net=None):
        """Via from a Metal1 bar up to Metal3 and along it to a Metal2 track."""
        _, x0, x1, y = self.terminals[terminal]
        ty = self.track_y(track)
        low, high = (ty - 0.15, y + 0.36) if y > ty else (y - 0.36, ty + 0.15)
        x = self.free_x(x0, x1, prefer, low, high)
        square(self.cell, VIA1, x, y, VIA_SIZE)
        rect(self.cell, M2, x - M2_PAD[0] / 2, y - M2_PAD[1] / 2, x + M2_PAD[0] / 2, y + M2_PAD[1] / 2)
        square(self.cell, VIA2, x, y, VIA_SIZE)
        low, high = min(y, ty) - 0.15, max(y, ty) + 0.15
        if high - low < 0.72:
            high = low + 0.72
        rect(self.cell, M3, x - M3_WIDTH / 2, low, x + M3_WIDTH / 2, high)
        square(self.cell, VIA2, x, ty, VIA_SIZE)
        self.use(net or track, x)
        return x

    def via_up(self, x, y):
        """Via2, a Metal3 pad and Via3 from a Metal2 track up to Metal4."""
        square(self.cell, VIA2, x, y, VIA_SIZE)
        rect(self.cell, M3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        square(self.cell, VIA3, x, y, VIA_SIZE)

    def stack(self, x, y, track_y):
        """Via4 from Metal5 to a Metal4 line running to the track, then Via3 and Via2 onto it."""
        square(self.cell, VIA4, x, y, VIA_SIZE)
        rect(self.cell, M4, x - 0.1, min(y, track_y) - 0.15, x + 0.1, max(y, track_y) + 0.15)
        self.via_up(x, track_y)

    def tracks(self, global_nets=("pbias", "nbias", "b0", "b1")):
        """Metal2 tracks: bias and band lines over the whole width, local nets over their drops."""
        for net in global_nets:
            y = self.track_y(net)
            rect(self.cell, M2, 0, y - 0.1, self.width, y + 0.1)
        for net, xs in self.spans.items():
            if net in global_nets:
                continue
            y = self.track_y(self.slots.get(net, net))
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if net == "in":
                x0 = 0
            if net == "out":
                x1 = self.width
            rect(self.cell, M2, x0, y - 0.1, x1, y + 0.1)


class Stage(Block):
    """One delay stage."""

    slots = {"in": "sig", "out": "sig"}

    def __init__(self, kit):
        super().__init__("stage", STAGE_WIDTH)
        self.place(STAGE_P, kit, P_ORIGIN, 1)
        self.place(STAGE_N, kit, N_ORIGIN, -1)
        self.rails()
        self._wire()
        self._caps(kit)
        self.tracks()

    def _wire(self):
        for left, right in (("xsp", "xip"), ("xsn", "xin"), ("xp1a", "xp1b"), ("xp3a", "xp3b"),
                            ("xn1a", "xn1b"), ("xn3b", "xn3a")):
            self.bridge(left, right)

        # input gates left, output bars right, so the shared signal track can break between them
        for terminal in (("xin", "g"), ("xip", "g")):
            self.drop(terminal, "sig", "left", "in")
        for terminal in (("xon", "b"), ("xop", "b")):
            self.drop(terminal, "sig", "right", "out")

        plan = [
            (("xsp", "g"), "pbias"), (("xsn", "g"), "nbias"),
            (("xip", "a"), "mid"), (("xin", "a"), "mid"), (("xop", "g"), "mid"), (("xon", "g"), "mid"),
            (("xp1a", "a"), "mid"), (("xp2", "a"), "mid"), (("xp3a", "a"), "mid"), (("xp3b", "a"), "mid"),
            (("xp1a", "g"), "b0p"), (("xp3a", "g"), "b0p"), (("xn1a", "g"), "b0"), (("xn3b", "g"), "b0"),
            (("xp1b", "g"), "b1p"), (("xp2", "g"), "b1p"), (("xp3b", "g"), "b1p"),
            (("xn1b", "g"), "b1"), (("xn2", "g"), "b1"), (("xn3a", "g"), "b1"),
            (("xp1b", "a"), "plate1"), (("xn1a", "b"), "plate1"),
            (("xp2", "b"), "plate2"), (("xn2", "b"), "plate2"),
            (("xp3a", "b"), "plate3"), (("xn3a", "a"), "plate3"),
        ]
        for terminal, net in plan:
            self.drop(terminal, net)

        # band bits for the p switches, joined to the n-side tracks over the starving devices
        for net in ("b0", "b1"):
            low, high = self.track_y(net), self.track_y(net + "p")
            x = self.free_x(1.0, 7.0, "left", low - 0.15, high + 0.15)
            square(self.cell, VIA2, x, low, VIA_SIZE)
            square(self.cell, VIA2, x, high, VIA_SIZE)
            rect(self.cell, M3, x - M3_WIDTH / 2, low - 0.15, x + M3_WIDTH / 2, high + 0.15)
            self.use(net + "p", x)

        # the tap leaves upwards on Metal4, which only the capacitor plates use below it
        sig = self.track_y("sig")
        out = max(self.spans["out"])
        self.exit_x = self.free_x(out - 1.0, self.width, "left", sig - 0.36, sig + 0.36, (sig - 0.15, HEIGHT))
        self.via_up(self.exit_x, sig)
        rect(self.cell, M4, self.exit_x - M3_WIDTH / 2, sig - 0.15, self.exit_x + M3_WIDTH / 2, HEIGHT)
        self.use("out", self.exit_x)

    def _caps(self, kit):
        x = 0.6
        centre_y = CAP_BOTTOM + 0.6 + max(side for _, side, _ in CAPS) / 2
        for name, side, net in CAPS:
            cap = kit[("cmim", side)]
            (bx0, by0), (bx1, by1) = cap.bounding_box()
            origin = (snap(x - bx0), snap(centre_y - side / 2))
            self.cell.add(gdstk.Reference(cap, origin))

            # plate tab below the bottom plate, clear of the MIM
            ty = self.track_y(net)
            tab_top = origin[1] + by0
            tab_x = self.free_x(x, x + (bx1 - bx0), "middle", ty - 0.36, ty + 0.36, (ty - 0.15, tab_top))
            rect(self.cell, M5, tab_x - 0.3, tab_top - 0.8, tab_x + 0.3, tab_top + 0.01)
            self.stack(tab_x, tab_top - 0.5, ty)
            self.use(net, tab_x)
            x += (bx1 - bx0) + 0.5

        # top plates joined on TopMetal1 and taken down beside the last capacitor
        pad_x = x + 0.82
        rect(self.cell, TM1, 0.6 + 0.9, centre_y - 0.82, pad_x + 0.82, centre_y + 0.82)
        square(self.cell, TOPVIA1, pad_x, centre_y, 0.42)
        ty = self.track_y("mid")
        mid_x = self.free_x(pad_x - 0.6, self.width - 0.2, "left", ty - 0.36, ty + 0.36, (ty - 0.15, centre_y + 0.15))
        rect(self.cell, M5, min(pad_x - 0.31, mid_x - 0.2), centre_y - 0.31, max(pad_x + 0.31, mid_x + 0.2), centre_y + 0.31)
        self.stack(mid_x, centre_y, ty)
        self.use("mid", mid_x)


class Bias(Block):
    """Bias mirrors, band bit buffers and the bias decoupling, at the row's end."""

    slots = {"b0x": "plate1", "b1x": "plate2", "b0n": "plate3", "b1n": "mid"}

    def __init__(self, kit):
        super().__init__("bias", BIAS_WIDTH)
        self.place(BIAS_P, kit, P_ORIGIN, 1, fixed=BIAS_PLACE)
        self.place(BIAS_N, kit, N_ORIGIN, -1, fixed=BIAS_PLACE)
        self.rails()
        for terminal, net in BIAS_PLAN:
            self.drop(terminal, self.slots.get(net, net), net=net)
        self._decoupling(kit)
        self.tracks()

        # the well reaches past the row's end, over the last well tie
        rect(self.cell, NWELL, self.width - 1, NWELL_BOTTOM, self.width + 0.5, HEIGHT)

    def _decoupling(self, kit):
        for name, kind, w, l, ng, net in BIAS_DECAPS:
            device = device_cell(kit, (kind, w, l, ng))
            finger = w / ng
            if kind == "nmos":
                origin, sign, rail_y = -0.3 - finger, 1, RAIL / 2
            else:
                origin, sign, rail_y = VDD_RAIL[1] + 0.3 + finger, -1, sum(VDD_RAIL) / 2
                rect(self.cell, NWELL, 0, HEIGHT - 1, self.width, origin + 1.3)
            x = 1.2
            self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(origin)), x_reflection=sign < 0))
            bars = {bar: (origin + sign * height, (x + x0, x + x1)) for bar, (height, (x0, x1)) in device.bars().items()}

            # both diffusion bars on the rail, joined at the left
            a_y, b_y = bars["a"][0], bars["b"][0]
            left = x - 0.85
            rect(self.cell, M1, left, min(a_y, b_y) - BAR / 2, left + 0.25, max(a_y, b_y) + BAR / 2)
            for y in (a_y, b_y):
                rect(self.cell, M1, left, y - BAR / 2, x, y + BAR / 2)
            rect(self.cell, M1, left, min(a_y, rail_y), left + 0.25, max(a_y, rail_y))
            span = bars["a"][1]
            rect(self.cell, M1, span[0], min(a_y, rail_y), span[1], max(a_y, rail_y))

            # gate to its bias track on Metal3
            self.terminals[(name, "g")] = (net, *bars["g"][1], bars["g"][0])
            self.drop((name, "g"), net)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN_TEXT[layer][0], texttype=PIN_TEXT[layer][1]))


def kit_specs():
    specs = {(kind, w, l, ng) for _, kind, w, l, ng, _ in STAGE_P + STAGE_N + BIAS_P + BIAS_N}
    specs |= {(kind, w, l, ng) for _, kind, w, l, ng, _ in BIAS_DECAPS}
    specs |= {("cmim", side) for _, side, _ in CAPS}
    return sorted(specs, key=str)


GAP = 1.2
LINE_STAGES = [("xrc", "clk_rep"), ("xsdc", None), ("xrl", "tap0")] + [(f"xs{n}", f"tap{n}") for n in range(1, 9)] + [("xsd", None)]


def gap_cell(name, port):
    """Spacer before a chain: rails, well and bias tracks run through, and the chain's input enters on Metal3."""
    cell = gdstk.Cell(name)
    rect(cell, M1, 0, 0, GAP, RAIL)
    rect(cell, M1, 0, VDD_RAIL[0], GAP, VDD_RAIL[1])
    rect(cell, NWELL, 0, NWELL_BOTTOM, GAP, HEIGHT)
    rect(cell, PSD, 0, 0.15, GAP, 0.65)
    for net in ("pbias", "nbias", "b0", "b1"):
        y = TRACK_FIRST + TRACKS.index(net) * TRACK_PITCH
        rect(cell, M2, 0, y - 0.1, GAP, y + 0.1)
    sig = TRACK_FIRST + TRACKS.index("sig") * TRACK_PITCH
    rect(cell, M2, 0.3, sig - 0.1, GAP, sig + 0.1)
    square(cell, VIA2, GAP / 2 + 0.15, sig, VIA_SIZE)
    rect(cell, M3, GAP / 2 + 0.05, 0, GAP / 2 + 0.25, sig + 0.15)
    return cell, (GAP / 2 + 0.15, 0.2)


def line_top(kit):
    stage = Stage(kit)
    bias = Bias(kit)
    top = gdstk.Cell("dline")
    labels = [(M1, "vss", 0.5, RAIL / 2), (M1, "vdd", 0.5, sum(VDD_RAIL) / 2)]
    x = 0.0
    cells = [stage.cell, bias.cell]
    for index, (name, out) in enumerate(LINE_STAGES):
        if name in ("xrc", "xrl"):
            port = "clk_in" if name == "xrc" else "line_in"
            gap, (px, py) = gap_cell(f"gap_{port}", port)
            cells.append(gap)
            top.add(gdstk.Reference(gap, (snap(x), 0)))
            labels.append((M3, port, x + px, py))
            x += GAP
        top.add(gdstk.Reference(stage.cell, (snap(x), 0)))
        if out:
            labels.append((M4, out, x + stage.exit_x, HEIGHT - 0.2))
        x += stage.width
    top.add(gdstk.Reference(bias.cell, (snap(x), 0)))
    labels.append((M2, "ibias", x + 0.3, stage.track_y("pbias")))
    for port, net in (("b0", "b0x"), ("b1", "b1x")):
        labels.append((M2, port, x + min(bias.spans[net]), stage.track_y(bias.slots[net])))
    for layer, text, lx, ly in labels:
        label(top, layer, text, lx, ly)
    library = gdstk.Library("betdll", unit=1e-6, precision=1e-9)
    for cell in cells:
        for child in cell.dependencies(True):
            if child.name not in [c.name for c in library.cells]:
                library.add(child)
    library.add(*cells, top)
    return library


def stage_top(kit):
    """The stage alone, with its ports labelled, for extracting one stage against circuits/stage.sp."""
    stage = Stage(kit)
    top = gdstk.Cell("stage_top")
    top.add(gdstk.Reference(stage.cell))
    labels = [(M1, "vss", 1.0, RAIL / 2), (M1, "vdd", 1.0, sum(VDD_RAIL) / 2),
              (M2, "in", 0.1, stage.track_y("sig")), (M2, "out", stage.width - 0.1, stage.track_y("sig"))]
    labels += [(M2, net, 0.1, stage.track_y(net)) for net in ("pbias", "nbias", "b0", "b1")]
    for layer, text, lx, ly in labels:
        label(top, layer, text, lx, ly)
    stage.cell.name = "stage_cell"
    library = gdstk.Library("betdll", unit=1e-6, precision=1e-9)
    library.add(*stage.cell.dependencies(True), stage.cell, top)
    top.name = "stage"
    return library


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/dline.gds")
    parser.add_argument("--stage-only", action="store_true")
    args = parser.parse_args(argv)
    kit = kit_cells(kit_specs())
    library = stage_top(kit) if args.stage_only else line_top(kit)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
