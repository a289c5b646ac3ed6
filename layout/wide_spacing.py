"""Spacing between two wide lines, for the kit's wide-line rules that its KLayout deck leaves open.

The kit's deck writes each of these rules as a separation check of the layer against its own wide
part (the layer opened by half the rule's width). KLayout reports nothing there when both facing
lines are wide, so two wide supply straps too close together pass it. This script checks that
case alone, as a space check of the wide part with the rule's least parallel run; a narrow line
beside a wide one is left to the kit's deck, which finds it.

    python layout/wide_spacing.py LAYOUT.gds [TOPCELL]

Prints one line a rule, 'RULE: N pairs', then each pair's centre in um, and exits 1 if any pair
is found. Needs the klayout module ($PYTHON_EXE).
"""
import sys

import klayout.db as db

# rule, GDS layer, least space, width above which a line is wide, least parallel run, all um
# (the kit's rule table for KLayout: M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5, TM2.bR)
RULES = [("M1.e", 8, 0.22, 0.3, 1.0), ("M1.f", 8, 0.6, 10.0, 10.0)]
for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{n}.e", layer, 0.24, 0.39, 1.0), (f"M{n}.f", layer, 0.6, 10.0, 10.0)]
RULES.append(("TM2.bR", 134, 5.0, 5.0, 50.0))


def wide_pairs(top, layer, space, width, run):
    layout = top.layout()
    dbu = layout.dbu
    metal = db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))
    metal.merge()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    # a run of more than the rule's length, as the kit's projection limit reads it
    pairs = wide.space_check(round(space / dbu), False, db.Metrics.Euclidian, None,
                             round(run / dbu) + 1, None)
    return [((p.bbox().center().x * dbu), (p.bbox().center().y * dbu)) for p in pairs.each()]


def main(gds, topcell=None):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(topcell) if topcell else layout.top_cell()
    if top is None:
        print(f"no cell {topcell} in {gds}")
        return 2
    found = 0
    for name, layer, space, width, run in RULES:
        pairs = wide_pairs(top, layer, space, width, run)
        print(f"{name}: {len(pairs)} pairs")
        for x, y in pairs:
            print(f"  at ({x:.3f}, {y:.3f}): two lines wider than {width} um closer than {space} um "
                  f"over more than {run} um")
        found += len(pairs)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
