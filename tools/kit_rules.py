import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
USAGE = 'usage: kit_rules.py LAYOUT.gds [CELL]'
TIE_REACH = 20.0    # um from a substrate tie to any part of an N+ area outside a well

# (rule, layer, wider than, space, run above), all in um
WIDE_RULES = [('M1.wide', (8, 0), 0.3, 0.22, 1.0)]
WIDE_RULES += [('M%d.wide' % n, layer, 0.39, 0.24, 1.0) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)),
                                                                         (5, (67, 0)))]
WIDE_RULES += [('M%d.wide10' % n, layer, 10.0, 0.6, 10.0) for n, layer in ((1, (8, 0)), (2, (10, 0)), (3, (30, 0)),
                                                                           (4, (50, 0)), (5, (67, 0)))]
WIDE_RULES += [('TM2.wide', (134, 0), 5.0, 5.0, 50.0)]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f'{path}: no such file')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f'{path}: unreadable ({error})') from None
    tops = [layout.cell(cell_name)] if cell_name else list(layout.top_cells())
    if len(tops) != 1 or tops[0] is None:
        raise RuleError(f'{path}: expected one top cell, found {len(tops)}')
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latch_up(layout, cell):
    """Parts of N+ areas outside a well that lie farther than TIE_REACH from every substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = int(round(TIE_REACH / layout.dbu))

    # a 64-gon inside the circle, so the reach is never overstated
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / 64)),
                                  round(reach * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    covered = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return nplus - covered


def wide_spacing(layout, cell, layer, wider, space, run):
    """Edge pairs closer than space over a parallel run above run, where one side is wider than wider."""
    metal = region(layout, cell, layer)
    half = int(round(wider / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
                              int(round(run / layout.dbu)))
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        if any(not wide_edges.interacting(db.Edges([edge])).is_empty() for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    layers = [ACTIV] + [rule[1] for rule in WIDE_RULES]
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        raise RuleError(f'{path}: {cell.name} has no Activ and no metal')
    figures = {'LU.b': latch_up(layout, cell).count()}
    for name, layer, wider, space, run in WIDE_RULES:
        figures[name] = len(wide_spacing(layout, cell, layer, wider, space, run))
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        figures = measure(*argv[1:])
    except RuleError as error:
        print(f'kit_rules: {error}', file=sys.stderr)
        return 1
    for name, count in figures.items():
        print(f'{name} violations = {count}')
    return 1 if any(figures.values()) else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
