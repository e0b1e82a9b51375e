# ----------------------------------------------------------------------------
# wide_spacing.py   metal space beside wide lines in a GDS (M1.e, Mn.e)
# ----------------------------------------------------------------------------
# The kit's KLayout deck, which the sign-off runs, checks these rules as a
# separation between the metal and its own wide part. That passed two wide
# lines 0.235 um apart (the core's base and emitter strips, and a drawn test
# pair), and a narrow finger 0.2 um from a wide line of the same merged
# polygon (the tuning drawing); it reported a narrow line 0.235 um from a
# wide one of another polygon. This script checks the rules as the kit's layout
# rules state them (SG13G2 Layout Rules, 5.16 and 5.17): a space under the
# limit over a parallel run of more than 1.0 um, where at least one of the two
# lines is wider than the width given. It stands in for the deck on those two
# rules only. Exit 0 when nothing is found, 1 otherwise.
#
# Usage: wide_spacing.py LAYOUT.gds [TOPCELL]

import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

# rule, GDS layer, a line wider than this is wide (um), least space (um),
# parallel run over which the space applies (um)
RULES = [
    ("M1.e", (8, 0),  0.30, 0.22, 1.0),
    ("M2.e", (10, 0), 0.39, 0.24, 1.0),
    ("M3.e", (30, 0), 0.39, 0.24, 1.0),
    ("M4.e", (50, 0), 0.39, 0.24, 1.0),
    ("M5.e", (67, 0), 0.39, 0.24, 1.0),
]


def violations(layout, top, layer, width, space, run):
    """Edge pairs closer than space over more than run, beside a wide line."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    dbu = layout.dbu
    metal = pya.Region(top.begin_shapes_rec(index)).merged()
    half = int(round(width / 2.0 / dbu))
    # a line of exactly the width shrinks to nothing, as 'wider than' asks
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    near = metal.space_check(int(round(space / dbu)), False, pya.Metrics.Euclidian,
                             None, int(round(run / dbu)) + 1, None)
    beside = wide.sized(1)
    found = []
    for pair in near.each():
        on_wide = [not pya.Edges([edge]).inside_part(beside).is_empty()
                   for edge in (pair.first, pair.second)]
        if any(on_wide):
            found.append(pair)
    return found


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: wide_spacing.py LAYOUT.gds [TOPCELL]")
    layout = pya.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        sys.exit(f"wide_spacing.py: cannot read {argv[1]}: {error}")
    if len(argv) == 3:
        top = layout.cell(argv[2])
        if top is None:
            sys.exit(f"wide_spacing.py: no cell {argv[2]} in {argv[1]}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"wide_spacing.py: {len(tops)} top cells in {argv[1]}, name one")
        top = tops[0]
    if all(layout.find_layer(*layer) is None for _, layer, _, _, _ in RULES):
        sys.exit(f"wide_spacing.py: no Metal1 to Metal5 in {argv[1]}")

    total = 0
    for rule, layer, width, space, run in RULES:
        found = violations(layout, top, layer, width, space, run)
        total += len(found)
        print(f"wide_spacing.py: {top.name} {rule}: {len(found)} below {space} um "
              f"beside a line wider than {width} um over more than {run} um")
        for pair in found:
            centre = pair.bbox().center()
            print(f"    at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}), "
                  f"{pair.distance() * layout.dbu:.3f} um apart")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
