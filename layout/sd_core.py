import os
import sys

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path[:0] = [os.path.join(KIT, 'python'), os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

NETLIST, OUT = sys.argv[1], sys.argv[2]

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0),
    'Metal4': (50, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0),
}
LABEL = (50, 25)    # Metal4 text

# At 0.6 um the complementary reset drives coupled 66 fF on their tracks and moved the reset
# switch's injection by 7 mV at the output.
PITCH = 1.2         # track pitch
SPINE_PITCH = 0.8
TRACK = 0.3         # track and spine width
STUB = 0.2          # Metal2 and Metal4 drops


# NETLIST
def read_netlist(path):
    subckts, name = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith('*'):
                continue
            if words[0].lower() == '.subckt':
                name = words[1]
                subckts[name] = {'ports': words[2:], 'items': []}
            elif words[0].lower() == '.ends':
                name = None
            elif name and words[0][0] in 'Xx':
                nodes = [w for w in words[1:] if '=' not in w]
                params = dict(w.split('=', 1) for w in words[1:] if '=' in w)
                subckts[name]['items'].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, cell, prefix, netmap, devices):
    for inst, nodes, model, params in subckts[cell]['items']:
        nets = [netmap.get(n, prefix + n) for n in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]['ports'], nets))
            flatten(subckts, model, prefix + inst + '.', inner, devices)
        else:
            devices[prefix + inst] = (model, nets, params)


SUBCKTS = read_netlist(NETLIST)
TOP = SUBCKTS['sd_core']
DEVICES = {}
flatten(SUBCKTS, 'sd_core', '', {p: p for p in TOP['ports']}, DEVICES)


def um(text):
    return float(text.rstrip('u'))


# LAYOUT AND PCELLS
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('sd_core')
kit = pya.Library.library_by_name('SG13_dev')
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        decl = kit.layout().pcell_declaration(name)
        variants[key] = layout.cell(layout.add_pcell_variant(kit, decl.id(), params))
    return variants[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def via(bottom, top_layer, x, y, n=1):
    place(pcell('via_stack', b_layer=bottom, t_layer=top_layer, vn_columns=n, vn_rows=n), x, y)


def extent(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


# DEVICES
# A part is one PCell of a schematic device split into equal parallel pieces, so that the
# pieces of a matched pair can alternate; LVS merges them back.
def mos_part(key, parts=1, flip=False):
    model, nets, params = DEVICES[key]
    w, ng = um(params['w']) / parts, int(params['ng']) // parts
    if flip:
        nets = [nets[2], nets[1], nets[0], nets[3]]
    return model, nets, '%gu' % w, params['l'], ng


def dummy(model, w, l, rail=None):
    rail = rail or ('VDD' if 'pmos' in model else 'VSS')
    return model, [rail] * 4, w, l, 1


def draw_mos(part, x, y):
    """Place one MOS part with its Activ corner at (x, y); return its width and terminals."""
    model, (drain, gate, source, _), w, l, ng = part
    cell = pcell('pmosHV' if 'pmos' in model else 'nmosHV', w=w, l=l, ng=str(ng))
    place(cell, x, y)
    strips = sorted(b.center().x for b in extent(cell, 'Metal1'))
    polys = sorted(extent(cell, 'GatPoly'), key=lambda b: b.left)
    finger = um(w) / ng
    terminals = []
    for index, strip in enumerate(strips):
        net = drain if index % 2 == 0 else source
        via('Metal1', 'Metal2', x + strip, y + 0.2)

        # FB steps outwards before it drops, away from the FG drop beside it
        if net == 'FB':
            rect('Metal2', x + strip, y + 0.1, x + strip + 3.1, y + 0.3)
            strip += 3.0
        terminals.append(('down', x + strip, y + 0.2, net))

    # gate bar over the poly ends, one contact in the middle finger
    top_y = y + max(b.top for b in polys)
    middle = polys[len(polys) // 2].center().x + x
    left = min(polys[0].left + x, middle - 0.3)
    right = max(polys[-1].right + x, middle + 0.3)
    rect('GatPoly', left, top_y - 0.02, right, top_y + 0.44)
    via('GatPoly', 'Metal2', middle, top_y + 0.21)
    rect('Metal1', middle - 0.145, top_y + 0.05, middle + 0.145, top_y + 0.37)
    terminals.append(('up', middle, top_y + 0.21, gate))
    width = max(b.right for b in extent(cell, 'Activ'))
    return width, finger + 0.62, terminals


def draw_cap(key, x, y):
    """Place one MIM with its MIM corner at (x, y); bottom plate drops, top plate rises."""
    _, (plus, minus), params = DEVICES[key]
    side = um(params['w'])
    place(pcell('cmim', w=params['w'], l=params['l']), x, y)
    middle = x + side / 2
    rect('Metal5', middle - 1, y - 0.6, middle + 1, y - 3)
    via('Metal2', 'Metal5', middle, y - 2.3, 2)
    rect('TopMetal1', middle - 1, y + side - 2, middle + 1, y + side + 4)
    via('Metal2', 'TopMetal1', middle, y + side + 3.2, 2)
    return side, side + 4, [('down', middle, y - 2.3, minus), ('up', middle, y + side + 3.2, plus)]


# ROWS
# Each row has a channel of Metal3 tracks below for sources and drains and one above for gates
# and ties. Every terminal drops straight to its own net's track; nets used in several channels
# meet on a Metal4 spine right of the rows.
channels = []       # (track ys by net, drops as (x, y, net, layer))
row_right = [0.0]
thick = []          # y span of the rows under one ThickGateOx
ties = {'nmos': [], 'pmos': []}
device_right = []   # right edges of the device rows, wells included


SHIELDED = ['VCM', None, 'FG', None, 'VCM']


def track_nets(nets, row_above):
    nets = list(dict.fromkeys(nets))
    if 'FG' not in nets:
        return nets

    # FG lies near its row, to keep its drops short, between VCM shields one empty track
    # away. FB, whose coupling to FG adds to Co, takes the track next to the row, so that its
    # drop, right of every FG drop, crosses no FG track.
    others = [n for n in nets if n not in ('FG', 'VCM', 'FB')]
    fb = ['FB'] if 'FB' in nets else []
    if row_above:
        return others + SHIELDED + fb
    return SHIELDED + others + fb


def channel(y, drops, row_above):
    tracks = {}
    nets = track_nets((net for _, _, net, _ in drops), row_above)
    for index, net in enumerate(nets):
        if net:
            tracks.setdefault(net, []).append(y + PITCH * (index + 1))
    channels.append((tracks, drops))
    return y + PITCH * (len(nets) + 1)


def part_width(part):
    if part[0] == 'space':
        return part[1]
    if part[0] == 'cap':
        return um(DEVICES[part[1]][2]['w'])
    model, _, w, l, ng = part
    cell = pcell('pmosHV' if 'pmos' in model else 'nmosHV', w=w, l=l, ng=str(ng))
    return max(b.right for b in extent(cell, 'Activ'))


def tie_ring(tie, x1, y1, x2, y2):
    """A ring of 1 um tie strips with outer corners (x1, y1) and (x2, y2)."""
    for y in (y1, y2 - 1):
        place(pcell(tie, w='%gu' % (x2 - x1), l='1u'), x1, y)
    # long strips come in pieces, because the PCell spaces its contacts too closely past about 200 um
    total = snap(y2 - y1 - 2)
    pieces = int(total // 40) + 1
    lengths = [snap(total / pieces)] * (pieces - 1)
    lengths.append(snap(total - sum(lengths)))
    for x in (x1, x2 - 1):
        start = y1 + 1
        for length in lengths:
            place(pcell(tie, w='1u', l='%gu' % length), x, start)
            start += length

        # the strips' own Metal1 stops short of their ends
        rect('Metal1', x + 0.08, y1 + 0.03, x + 0.92, y2 - 0.03)


def row(parts, y, kind, gap=1.0, ring=False, well=None):
    """Place a row of parts between its two channels; return the y above its upper channel."""
    spots, x, lower = [], 0.0, []
    for part in parts:
        spots.append(x)
        x += part_width(part) + gap
        if part[0] == 'cap':
            lower.append(DEVICES[part[1]][1][1])
        elif part[0] != 'space':
            lower += [part[1][0], part[1][2]]
    right = x - gap
    row_right.append(right)
    base = y + PITCH * (len(track_nets(lower, True)) + 1) + (4 if kind == 'cap' else 3.0 if ring else 1.4)

    height, up, down = 0.0, [], []
    for x, part in zip(spots, parts):
        if part[0] == 'space':
            continue
        _, h, terms = draw_cap(part[1], x, base) if part[0] == 'cap' else draw_mos(part, x, base)
        height = max(height, h)
        for direction, tx, ty, net in terms:
            (up if direction == 'up' else down).append((tx, ty, net, 'Metal2'))
    channel(y, down, True)
    top_y = base + height

    # substrate or well tie along the row, joined to its rail in the upper channel
    if kind in ('nmos', 'pmos'):
        rail = well or ('VDD' if kind == 'pmos' else 'VSS')
        tie_y = top_y + 0.4
        tie = 'ntap1' if kind == 'pmos' else 'ptap1'
        far = right + 2.0 if ring else right
        if ring:
            tie_ring(tie, -3, base - 2.0, far, tie_y + 1.0)
        else:
            place(pcell(tie, w='%gu' % (far + 3), l='1u'), -3, tie_y)
        via('Metal1', 'Metal2', -2.5, tie_y + 0.5)
        up.append((-2.5, tie_y + 0.5, rail, 'Metal2'))
        ties[kind].append(tie_y)
        top_y = tie_y + 1.0
        edge = base - 1.0

        if ring:
            edge = base - 2.8
        if kind == 'pmos':
            rect('NWell', -3.8, edge, far + 1.0, top_y + 0.8)
        thick.extend([edge - 0.5, top_y + 1.5])
        device_right.append(far + 1.0)
    return up, top_y + 0.8


# FLOORPLAN
def split(first, second, parts, pattern, flip=False):
    """Alternate the parts of two matched devices in the given order (A and B)."""
    a, b = mos_part(first, parts, flip), mos_part(second, parts, flip)
    return [a if c == 'A' else b for c in pattern]


FC, AB, BIAS, CAP = 'xamp.xfc.', 'xamp.xab.', 'xamp.xbias.', 'xcap.'
TAIL = FC + 'tail'
PD = dummy('sg13_hv_pmos', '10u', '1u', TAIL)
PDS = dummy('sg13_hv_pmos', '8u', '4u')
ND = dummy('sg13_hv_nmos', '8u', '8u')


def capnet(kind):
    model = 'sg13_hv_pmos' if kind == 'pmos' else 'sg13_hv_nmos'
    keys = [k for k, d in DEVICES.items() if k.startswith(CAP) and d[0] == model]
    # The reset switch goes last, nearest the spines, to keep the FG and FB tracks short, with its
    # FB side outwards so that FB is beside no other FG drop. Its drivers sit just before it, so
    # that their complementary tracks are short, and 5 um keeps the plate drivers' drops, which
    # switch in amplify, away from the reset group.
    drivers = [CAP + 'XM%d' % n for n in ((5, 7, 9) if kind == 'nmos' else (6, 8, 10))]
    reset = [CAP + 'XM3', CAP + 'XM1'] if kind == 'nmos' else [CAP + 'XM4', CAP + 'XM2']
    keys = sorted((k for k in keys if k not in reset + drivers), key=lambda k: int(k[len(CAP) + 2:]))
    return ([mos_part(k) for k in keys] + [('space', 5.0)] + [mos_part(k) for k in drivers]
            + [('space', 2.0), mos_part(reset[0]), mos_part(reset[1], flip=kind == 'pmos')])


ROWS = [
    ('cap', [('cap', AB + n) for n in ('XCX1', 'XCX2')]),
    ('cap', [('cap', AB + n) for n in ('XCM1', 'XCM2')]),
    ('nmos', capnet('nmos')),
    ('pmos', capnet('pmos')),
    ('nmos', [mos_part(AB + n) for n in ('XMNO', 'XMAN', 'XMSPF', 'XMSN1', 'XMSN2', 'XSX1', 'XSX3', 'XSH1', 'XSH3',
                                          'XMCN', 'XMCA')]
     + [mos_part(BIAS + n) for n in ('XMN0', 'XMN1', 'XMN2', 'XMN3', 'XMN4', 'XMN5')]),
    ('pmos', [mos_part(AB + n) for n in ('XMPO', 'XMAP', 'XMSNF', 'XMSP1', 'XMSP2', 'XSX2', 'XSX4', 'XSH2', 'XSH4',
                                          'XMCP', 'XMCB')]
     + [mos_part(BIAS + n) for n in ('XMP0', 'XMP1', 'XMP2', 'XMP3', 'XMP4')]),
    # sinks and cascodes alternate ABBA with dummies at the ends, for matching
    ('nmos', [ND] + split(FC + 'XM3', FC + 'XM4', 2, 'ABBA') + [ND]
     + split(FC + 'XM5', FC + 'XM6', 1, 'AB')),
    ('pmos', [PDS] + split(FC + 'XM7', FC + 'XM8', 2, 'ABBA') + [PDS]
     + split(FC + 'XM9', FC + 'XM10', 2, 'ABBA') + [mos_part(FC + 'XMT')]),
    # input pair ABBAABBA with dummies at both ends, common-centroid along the row, in a well of
    # its own on the tail; the tail takes the outer strips, which leaves less diffusion on f1 and f2
    ('pmos ring', [PD] + split(FC + 'XM1', FC + 'XM2', 4, 'ABBAABBA', flip=True) + [PD]),
    # the supply compensation sits last, so that its FG plate joins the array's FG track
    ('cap', [('cap', CAP + 'XCS1')]),
]

y = 0.0
pending = []
for kind, parts in ROWS:
    if pending:
        y = channel(y, pending, False) + 2.0
    ring = 'ring' in kind
    pending, y = row(parts, y, kind.split()[0], gap=4.0 if kind == 'cap' else 1.0, ring=ring,
                     well=TAIL if ring else None)

# SUBSTRATE RING
# A p+ ring round all the devices, joined to the ties of the NMOS rows on Metal1
inner = max(device_right) + 3.0
low, high = min(thick) - 1.0, max(thick)
tie_ring('ptap1', -8, low, inner + 1, high + 1)
for tie_y in ties['nmos']:
    rect('Metal1', -7.5, tie_y + 0.03, -2.5, tie_y + 0.97)

# CAPACITOR ARRAY
# A 5 x 5 grid of units with Co in the centre, A and B left and right of it and the two C units
# below and above it, so that each group is centred on Co's axes; dummies fill the grid, so
# that no active unit lies at the edge of the array.
UNITS = {(2, 2): 'XC1', (1, 2): 'XC2', (3, 2): 'XC3', (2, 1): 'XC4', (2, 3): 'XC5'}
SIDE = 16.28
GRID = SIDE + 1.2 + 5.0     # 5 um between bottom plates leaves room for the Metal4 plate lines

ARRAY_NETS = [DEVICES[CAP + name][1][1] for name in UNITS.values()] + ['FG', 'VCM']
bottom = y + PITCH * (len(track_nets([d[2] for d in pending] + ARRAY_NETS, False)) + 1) + 8.0


def corner(i, j):
    return i * GRID, bottom + j * GRID


for i in range(5):
    for j in range(5):
        place(pcell('cmim', w='%gu' % SIDE, l='%gu' % SIDE), *corner(i, j))


def middle(i, j):
    x, y0 = corner(i, j)
    return x + SIDE / 2, y0 + SIDE / 2


def strap(layer, a, b, width=2.0):
    (xa, ya), (xb, yb) = middle(*a), middle(*b)
    if ya == yb:
        rect(layer, xa, ya - width / 2, xb, ya + width / 2)
    else:
        rect(layer, xa - width / 2, ya, xa + width / 2, yb)


# dummies: both plates strapped to their neighbours and shorted in every gap
dummies = [(i, j) for i in range(5) for j in range(5) if (i, j) not in UNITS]
for i, j in dummies:
    for other in ((i + 1, j), (i, j + 1)):
        if other in dummies:
            strap('Metal5', (i, j), other)
            strap('TopMetal1', (i, j), other)
            (xa, ya), (xb, yb) = middle(i, j), middle(*other)
            via('Metal5', 'TopMetal1', (xa + xb) / 2, (ya + yb) / 2)

# FG: one cross of TopMetal1 over the five units
for unit in ((1, 2), (3, 2), (2, 1), (2, 3)):
    strap('TopMetal1', (2, 2), unit)

# Every FG strap couples its top plate to the bottom plate edge it crosses, and Co is crossed on
# all four sides. Dead-end straps give each input unit the same four crossings, so that this
# coupling stays in the ratio of the units instead of adding to Co alone.
# Co also couples 0.6 fF to FG through the reset switch's own strips, its FB drops and
# tracks, so the dead-end straps are widened until each input unit's coupling equals Co's.
# The widths come from the extracted netlist and must be found again after any change to FB.
TRIM = {(1, 2): 11.7, (3, 2): 12.7, (2, 1): 12.0, (2, 3): 12.0}     # dead-end strap width
crossed = {(1, 2): [(1, 0)], (3, 2): [(-1, 0)], (2, 1): [(0, 1), (0, -1)], (2, 3): [(0, -1)]}
for (i, j), real in crossed.items():
    cx, cy = middle(i, j)
    half = TRIM[(i, j)] / 2
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if (dx, dy) not in real:
            reach = SIDE / 2 + 0.05 + 1.5
            if dx:
                rect('TopMetal1', cx, cy - half, cx + dx * reach, cy + half)
            else:
                rect('TopMetal1', cx - half, cy, cx + half, cy + dy * reach)

# bottom plates leave by a Metal5 tab into a side gap, then down that gap on Metal4
drops = []
# near a corner, clear of the FG straps at the middle of each side
for (i, j), side in (((1, 2), -1), ((2, 2), -1), ((3, 2), 1), ((2, 1), 1), ((2, 3), 1)):
    x0, y0 = corner(i, j)
    edge = x0 - 0.6 if side < 0 else x0 + SIDE + 0.6
    gap = edge + side * 2.5
    rect('Metal5', edge, y0 + 1, gap + side * 0.6, y0 + 3)
    via('Metal4', 'Metal5', gap, y0 + 2, 2)
    drops.append((gap, y0 + 2, DEVICES[CAP + UNITS[(i, j)]][1][1], 'Metal4'))

# A Metal5 roof tied to the dummies at VCM covers the FB line below its tab, which would
# otherwise see the FG top plates beside the gap and add to Co
x0, y0 = corner(2, 2)
line_x = x0 - 0.6 - 2.5
rect('Metal5', line_x - 0.8, corner(0, 0)[1] - 0.6, line_x + 0.8, y0 + 0.5)
rect('Metal5', line_x - 2.6, corner(1, 1)[1], line_x + 0.8, corner(1, 1)[1] + SIDE)

# FG leaves below the lower C unit and runs down under the dummy below it, whose plates are at VCM
x0, y0 = corner(2, 1)
exit_y = y0 - 3.1
rect('TopMetal1', x0 + SIDE / 2 - 1, y0, x0 + SIDE / 2 + 1, exit_y)
via('Metal4', 'TopMetal1', x0 + SIDE / 2, exit_y, 2)
drops.append((x0 + SIDE / 2, exit_y, 'FG', 'Metal4'))

# dummy ring to VCM from the lower left unit
x0, y0 = corner(0, 0)
rect('Metal5', x0 + SIDE / 2 - 1, y0 - 0.6, x0 + SIDE / 2 + 1, y0 - 3)
via('Metal4', 'Metal5', x0 + SIDE / 2, y0 - 2.3, 2)
drops.append((x0 + SIDE / 2, y0 - 2.3, 'VCM', 'Metal4'))

# The top plates' edges saw the substrate through the gaps between bottom plates, 12 fF in all.
# A Metal3 mesh on VCM under every gap, and one lane below the array, takes that coupling.
via('Metal3', 'Metal4', x0 + SIDE / 2, y0 - 2.3)
low_y, high_y = y0 - 3.0, corner(0, 4)[1] + SIDE + 0.6
for k in range(1, 5):
    lane = k * GRID - 0.6 - (GRID - SIDE - 1.2) / 2
    rect('Metal3', lane - 3.0, low_y, lane + 3.0, high_y)
    rect('Metal3', x0 - 0.6, bottom + lane - 3.0, corner(4, 0)[0] + SIDE + 0.6, bottom + lane + 3.0)
rect('Metal3', x0 - 0.6, low_y, corner(4, 0)[0] + SIDE + 0.6, y0 - 1.6)

# one ThickGateOx over all devices avoids its spacing rule between rows
rect('ThickGateOx', -8.5, low - 0.5, inner + 1.5, high + 1.5)

channel(y, pending + drops, False)
row_right.append(5 * GRID)

# SPINES
ports = TOP['ports']
uses = {}
for tracks, _ in channels:
    for net in tracks:
        uses[net] = uses.get(net, 0) + 1
# FG and its shields come first, nearest the rows, to keep the FG tracks short. Every other
# spine lies between two supply spines, so that a plate, which floats while its switches
# change over, picks up little from the spine of a switching drive.
signals = [n for n in uses if (uses[n] > 1 or n in ports) and n not in ('FG', 'VCM', 'VSS', 'VDD')]
spine_nets = SHIELDED + ['VSS']
for index, net in enumerate(signals):
    spine_nets += [net, 'VDD' if index % 2 else 'VSS']
spine_x0 = max(row_right) + 4.0
spines = {}
for index, net in enumerate(spine_nets):
    if net:
        spines.setdefault(net, []).append(spine_x0 + SPINE_PITCH * index)

for tracks, drops in channels:
    reach = {}
    for x, _, net, _ in drops:
        reach.setdefault(net, []).append(x)
    if 'FG' in tracks:
        reach.setdefault('VCM', []).extend(reach.get('FG', []))
    for net, ys in tracks.items():
        xs = reach.get(net, []) + spines.get(net, [])
        for ty in ys:
            rect('Metal3', min(xs) - 0.3, ty - TRACK / 2, max(xs) + 0.3, ty + TRACK / 2)
    for x, ty, net, layer in drops:
        track = tracks[net][0]
        if layer == 'Metal2':
            rect('Metal2', x - STUB / 2, ty, x + STUB / 2, track)
            via('Metal2', 'Metal3', x, track)
        else:
            rect('Metal4', x - 0.25, ty, x + 0.25, track)
            via('Metal3', 'Metal4', x, track)

every_y = [ty for tracks, _ in channels for ys in tracks.values() for ty in ys]
for net, xs in spines.items():
    ys = [ty for tracks, _ in channels for ty in tracks.get(net, [])]
    span = (min(every_y), max(every_y)) if net in ('VSS', 'VDD') else (min(ys), max(ys))
    for x in xs:
        rect('Metal4', x - TRACK / 2, span[0] - 0.3, x + TRACK / 2, span[1] + 0.3)
        for ty in ys:
            via('Metal3', 'Metal4', x, ty)

# FG SHIELDS
# The substrate stays at VSS while VCM follows VDD/2, so FG's coupling to it moved the held output
# with VDD. Metal1 under the FG tracks and Metal2 under the FG spine, both on VCM, take that
# coupling. The Metal1 stops either side of the p+ ring.
fg_spine = spines['FG'][0]
for tracks, drops in channels:
    if 'FG' not in tracks:
        continue
    fg = tracks['FG'][0]
    others = [ty for net, ys in tracks.items() if net not in ('FG', 'VCM') for ty in ys]
    side = 1 if any(ty > fg for ty in others) else -1
    vcm = fg + side * 2 * PITCH
    start = min(x for x, _, net, _ in drops if net == 'FG') - 0.6
    for x1, x2 in ((start, inner - 0.6), (inner + 1.6, fg_spine)):
        if x2 - x1 > 2.0:
            rect('Metal1', x1, fg - side * 1.5, x2, vcm + side * 0.3)
            via('Metal1', 'Metal3', x2 - 0.5, vcm)
            rect('Metal2', x2 - 0.75, vcm - 0.25, x2 - 0.25, vcm + 0.25)    # M2.d area

fg_ys = [ty for tracks, _ in channels for ty in tracks.get('FG', [])]
rect('Metal2', spines['VCM'][0] - 0.15, min(fg_ys) - 1.5, spines['VCM'][-1] + 0.15, max(fg_ys) + 1.5)
for ty in (ty for tracks, _ in channels for ty in tracks.get('VCM', []) if min(fg_ys) < ty < max(fg_ys)):
    via('Metal2', 'Metal3', spines['VCM'][0], ty)

# PORT LABELS
for net in ports:
    x = spines[net][0]
    ys = [ty for tracks, _ in channels for ty in tracks.get(net, [])]
    top.shapes(layout.layer(*LABEL)).insert(pya.DText(net, x, max(ys)))

layout.write(OUT)
