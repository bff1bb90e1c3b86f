"""rules — two of the kit's layout rules measured by the project's own code, on a GDS.

The specification asks that two rules of IHP SG13G2 be measured by a script of the project's own
as well as by the kit's deck:

  LU.b        every part of an N+ area outside a well lies within 20 um of a substrate tie.
              N+ area: Activ outside pSD and outside NWell; substrate tie: Activ inside pSD and
              outside NWell. Figure: lub_max_um, the largest distance from a point of an N+ area
              to the nearest tie (found by growing the ties until they cover every N+ area, by
              bisection to 0.01 um; the growth is KLayout's octagonal sizing, which is never
              farther than the Euclidean distance, so the figure errs high by at most ~8%).
  wide space  the space beside a wide line: on Metal1 at least 0.22 um beside a line wider than
              0.3 um, on Metal2 to Metal5 at least 0.24 um beside a line wider than 0.39 um, each
              over a parallel run above 1 um; 0.6 um where both width and run pass 10 um.
              Figures: wide_space_min_um (the least such space found on Metal1-5, in um, or
              none_found if no wide line has a neighbour within 1 um), wide_space_layer, and
              wide_space_violations (spaces below the rule's own number).

    python3 layout/rules.py GDS [CELL]     prints the figures as `name = value`

Run with a Python that has the klayout module. A missing or unreadable GDS, a missing cell, or
a layout with N+ areas and no substrate tie at all exits non-zero with the reason.
"""

import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
LUB_LIMIT_UM = 20.0
# layer: (wide above um, space um); every rule over a run above 1 um; 0.6 um past 10 um
WIDE = {"Metal1": (0.30, 0.22), "Metal2": (0.39, 0.24), "Metal3": (0.39, 0.24), "Metal4": (0.39, 0.24),
        "Metal5": (0.39, 0.24)}
RUN_UM, HUGE_UM, HUGE_SPACE_UM = 1.0, 10.0, 0.6
LOOK_UM = 1.0           # spaces up to this far are measured


def load(path, cell=None):
    """(layout, top cell); raises ValueError on a file or cell that is not there."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({error})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells; name the one to measure")
        return layout, tops[0]
    if not layout.has_cell(cell):
        raise ValueError(f"{path}: no cell {cell}")
    return layout, layout.cell(cell)


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lub_max_um(layout, top, resolution_um=0.01):
    """Largest distance from any point of an N+ area outside a well to a substrate tie, in um;
    0 if there is no such N+ area."""
    activ, psd, nwell = (region(layout, top, n) for n in ("Activ", "pSD", "NWell"))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise ValueError("N+ areas outside a well and no substrate tie at all")
    dbu = layout.dbu

    def covered(um):
        return (nplus - ties.sized(round(um / dbu))).is_empty()

    lo, hi = 0.0, 1.0
    while not covered(hi):
        lo, hi = hi, hi * 2
        if hi > 1e4:
            raise ValueError("an N+ area lies farther than 10 mm from every tie")
    while hi - lo > resolution_um:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    return hi


def wide_spaces(layout, top):
    """[(layer, space um, rule um)] for every space within LOOK_UM beside a wide line over a
    parallel run above 1 um (the rule's 0.6 um where width and run pass 10 um)."""
    dbu = layout.dbu
    found = []
    for name, (wide_um, space_um) in WIDE.items():
        metal = region(layout, top, name)
        if metal.is_empty():
            continue
        for width_um, run_um, rule_um in ((wide_um, RUN_UM, space_um), (HUGE_UM, HUGE_UM, HUGE_SPACE_UM)):
            half = round(width_um / dbu / 2) + 1
            wide = metal.sized(-half).sized(half) & metal        # the parts wider than width_um
            if wide.is_empty():
                continue
            pairs = metal.space_check(round(max(LOOK_UM, rule_um * 1.5) / dbu), False, db.Metrics.Projection,
                                      None, round(run_um / dbu), None)
            for pair in pairs.each():
                if wide.interacting(db.Edges([pair.first, pair.second])).is_empty():
                    continue
                found.append((name, pair.distance() * dbu, rule_um))
    return found


def main(argv):
    if not 1 <= len(argv) <= 2:
        print("usage: python3 layout/rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(*argv)
        lub = lub_max_um(layout, top)
        spaces = wide_spaces(layout, top)
    except ValueError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lub_max_um = {lub:.2f}")
    print(f"lub_limit_um = {LUB_LIMIT_UM:g}")
    if spaces:
        layer, space, rule = min(spaces, key=lambda s: s[1] - s[2])
        print(f"wide_space_min_um = {min(s[1] for s in spaces):.3f}")
        print(f"wide_space_margin_um = {space - rule:.3f}")
        print(f"wide_space_layer = {list(WIDE).index(layer) + 1}")
        print(f"wide_space_violations = {sum(1 for s in spaces if s[1] < s[2] - 1e-9)}")
    else:
        print("wide spaces: no wide line has a neighbour within 1 um over a run above 1 um")
        print("wide_space_violations = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
