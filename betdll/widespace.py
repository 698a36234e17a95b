"""Wide-line metal space (the kit's M1.e, M1.f, Mn.e and Mn.f), with slots inside one polygon.

python3 -m betdll.widespace GDS CELL prints the markers of each rule and exits 1 on any.

The IHP SG13G2 layout rules (sections 5.16 Metal1 and 5.17 Metaln) set a larger space beside a
line wider than w where the two edges run side by side for more than a length: Metal1 0.22 um beside
0.3 um over 1 um, Metal2 to Metal5 0.24 um beside 0.39 um over 1 um, and every metal 0.6 um beside
10 um over 10 um. The kit's KLayout deck measures them as a separation between the metal and its
wide part; run on the line, that form marks no slot inside one merged polygon, such as a gap between
two straps that meet at a rail. This check measures the merged metal's own edges against the edges
of its wide part that lie on the metal's outline, so a slot counts as a space.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple
    width: float  # um: a line wider than this is wide
    space: float  # um: least space beside it
    run: float  # um: the rule holds where the edges run side by side for more than this


LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
RULES = [Rule("M1.e", LAYERS["Metal1"], 0.30, 0.22, 1.0), Rule("M1.f", LAYERS["Metal1"], 10.0, 0.60, 10.0)]
for _n in range(2, 6):
    RULES += [Rule(f"M{_n}.e", LAYERS[f"Metal{_n}"], 0.39, 0.24, 1.0),
              Rule(f"M{_n}.f", LAYERS[f"Metal{_n}"], 10.0, 0.60, 10.0)]


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


def markers(region, rule):
    """Each place where the merged region breaks the rule, as (x0, y0, x1, y1) in um, once a place."""
    import klayout.db as db

    metal = region.merged()
    half = nm(rule.width) // 2
    # a part wider than w survives shrinking by w/2 and growing back; a line of exactly w does not
    wide = metal.sized(-half).sized(half)
    outline = wide.edges() & metal.edges()
    pairs = metal.edges().separation_check(outline, nm(rule.space), False, db.Metrics.Projection,
                                           None, nm(rule.run) + 1, None)
    found = {}
    for pair in pairs.each():
        key = tuple(sorted((str(pair.first), str(pair.second))))
        box = pair.bbox()
        found[key] = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return sorted(found.values())


def check(gds, cell, rules=RULES):
    """{rule name: markers} for the cell's whole hierarchy."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: not read: {error}") from error
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds}: no cell {cell}")
    result = {}
    for rule in rules:
        index = layout.find_layer(*rule.layer)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        result[rule.name] = markers(region, rule)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"widespace: {error}")
        return 2
    total = 0
    for name, found in result.items():
        total += len(found)
        places = ", ".join(f"({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})" for x0, y0, x1, y1 in found[:3])
        more = f" and {len(found) - 3} more" if len(found) > 3 else ""
        print(f"{args.cell} {name}: {len(found)}" + (f" at {places}{more}" if found else ""))
    print(f"widespace: {total} markers in {args.cell}" + (" FAIL" if total else " pass"))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
