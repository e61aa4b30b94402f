# tisel ring core layout

import os
import sys
from collections import defaultdict

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, 'cells', 'tisel_rings.sp')
GDS = os.path.join(ROOT, 'build', 'gds', 'tisel_rings.gds')

# load the kit's PCells
KIT_PYTHON = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, 'pycell4klayout-api', 'source', 'python')]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
              m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0))
TEXT = dict(m1=(8, 25), m2=(10, 25), m3=(30, 25), m4=(50, 25))

GRID = 0.005
PITCH = 0.42        # Metal2 track pitch in channels and the bus
COLUMN = 1.3        # device column pitch
RING_COLUMN = 1.26  # ring column pitch, room for a grounded Metal2 line between pins
NWELL_GAP = 1.8     # NW.b1, n-wells on different nets


def snap(value):
    return round(value / GRID) * GRID


# read the schematic
def read_subcircuits(path):
    subcircuits, current = {}, None
    lines = []
    for raw in open(path):
        line = raw.split('$')[0].strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if words[0] == '.subckt':
            current = subcircuits[words[1]] = dict(ports=words[2:], elements=[])
        elif words[0] == '.ends':
            current = None
        elif current is not None:
            nets = [w for w in words[1:] if '=' not in w]
            params = dict(w.split('=') for w in words[1:] if '=' in w)
            current['elements'].append(dict(name=words[0], nets=nets[:-1], model=nets[-1], **params))
    return subcircuits


SUBCIRCUITS = read_subcircuits(SCHEMATIC)


def size(subcircuit, name):
    e = next(e for e in SUBCIRCUITS[subcircuit]['elements'] if e['name'] == name)
    return e['w'], e['l']


# set up the layout
layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
LAYER.update({'text_' + name: layout.layer(*spec) for name, spec in TEXT.items()})
PCELLS = {}


def pcell(kind, w, l, ng=1):
    key = (kind, w, l, ng)
    if key not in PCELLS:
        cell = layout.create_cell(kind, 'SG13_dev', dict(w=w, l=l, ng=str(ng)))
        shapes = {}
        for name in ('activ', 'poly', 'm1'):
            region = db.Region(cell.begin_shapes_rec(LAYER[name])).merged()
            shapes[name] = sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()),
                                  key=lambda b: b.left)
        PCELLS[key] = (cell, shapes)
    return PCELLS[key]


class Mos:
    """A kit transistor placed with the left edge of its first gate at x."""

    def __init__(self, sheet, kind, w, l, x, edge, up, ng=1):
        cell, shapes = pcell(kind, w, l, ng)
        activ = shapes['activ'][0]
        dx = snap(x - shapes['poly'][0].left)
        dy = snap(edge - (activ.bottom if up else activ.top))
        sheet.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        self.activ = activ.moved(dx, dy)
        self.gates = [p.moved(dx, dy) for p in shapes['poly']]
        self.straps = [m.moved(dx, dy) for m in shapes['m1']]


class Sheet:
    """One layout cell, with the drawn length of each net's wires above Metal1."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.wire = defaultdict(float)

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(LAYER[layer]).insert(db.DBox(x1, y1, x2, y2))
        if net and layer in ('m2', 'm3', 'm4'):
            self.wire[net] += max(x2 - x1, y2 - y1)

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square('via1', x, y, 0.19)

    def via2(self, x, y):
        self.square('via2', x, y, 0.19)

    def via3(self, x, y):
        self.square('via3', x, y, 0.19)

    def stack(self, x, y, top=2):
        self.via1(x, y)
        for level in range(2, top + 1):
            self.square('m%d' % level, x, y, 0.4)
            getattr(self, 'via%d' % level)(x, y)

    def label(self, layer, net, x, y):
        self.cell.shapes(LAYER['text_' + layer]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def place(self, child, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))


class Channel:
    """Horizontal tracks, one per net, with the points that join them."""

    def __init__(self, y0, nets, pitch=PITCH):
        self.y = {net: snap(y0 + pitch * i) for i, net in enumerate(nets) if net}
        self.points = defaultdict(list)

    def join(self, net, x):
        self.points[net].append(x)
        return self.y[net]

    def span(self, net):
        return min(self.points[net]) - 0.15, max(self.points[net]) + 0.15

    def draw(self, sheet, nets=None, layer='m2'):
        for net in nets or self.points:
            lo, hi = self.span(net)
            sheet.box(layer, lo, self.y[net] - 0.1, hi, self.y[net] + 0.1, net)


def tap_rail(sheet, x1, x2, y, p_type):
    """A substrate or well tie under a Metal1 rail."""
    sheet.box('activ', x1, y - 0.15, x2, y + 0.15)
    sheet.box('m1', x1, y - 0.15, x2, y + 0.15)
    if p_type:
        sheet.box('psd', x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
    count = int((x2 - x1 - 0.3) / 0.36) + 1
    start = (x1 + x2) / 2 - 0.36 * (count - 1) / 2
    for i in range(count):
        sheet.square('cont', start + 0.36 * i, y, 0.16)


def gate_pad(sheet, x, y, gate):
    """Poly contact with a Via1 landing at (x, y), joined to the gate poly."""
    sheet.box('poly', min(x - 0.15, gate.left), y - 0.15, max(x + 0.15, gate.right), y + 0.15)
    sheet.square('cont', x, y, 0.16)
    sheet.box('m1', x - 0.12, y - 0.19, x + 0.12, y + 0.19)
    sheet.via1(x, y)


def tie_gate(sheet, mos, rail_y, up):
    """Tie a dummy's gate to the rail between its source and drain straps."""
    edge = mos.activ.top if up else mos.activ.bottom
    sign = 1 if up else -1
    gate = mos.gates[0]
    centre = gate.center().x
    y = edge + sign * 0.23
    sheet.box('poly', gate.left, edge, gate.right, y + sign * 0.15)
    sheet.box('poly', centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
    sheet.square('cont', centre, y, 0.16)
    left, right = mos.straps[0], mos.straps[-1]
    sheet.box('m1', left.left, edge, right.right, rail_y)


def column(sheet, x, nmos, pmos, rows, channel):
    """A logic column: an nmos below the channel and a pmos above it, either may be absent.

    Each device is (w, l, left net, gate net, right net). A terminal on its row's
    rail is strapped to the rail, any other one to its channel track.
    """
    halves = []
    if nmos:
        halves.append((Mos(sheet, 'nmos', nmos[0], nmos[1], x, rows['ntop'], up=False), nmos, rows['nrail'], rows['nrail_y'], True))
    if pmos:
        halves.append((Mos(sheet, 'pmos', pmos[0], pmos[1], x, rows['pbot'], up=True), pmos, rows['prail'], rows['prail_y'], False))

    # strap terminals to rails or tracks
    inward = defaultdict(list)
    for mos, spec, rail, rail_y, lower in halves:
        for side, strap, net in (('left', mos.straps[0], spec[2]), ('right', mos.straps[-1], spec[4])):
            if net == rail:
                sheet.box('m1', strap.left, strap.center().y, strap.right, rail_y)
            else:
                inward[side].append((net, strap, lower))
    edges = defaultdict(list)
    for side, straps in inward.items():
        if len(straps) == 2 and straps[0][0] == straps[1][0]:
            net = straps[0][0]
            left, right = min(s.left for _, s, _ in straps), max(s.right for _, s, _ in straps)
            centre, half = (left + right) / 2, max(0.115, (right - left) / 2)
            pieces = [(net, centre, half, halves[0][0].activ.top - 0.1, halves[1][0].activ.bottom + 0.1)]
        else:
            pieces = []
            for net, strap, lower in straps:
                y = channel.y[net]
                ends = (strap.top - 0.1, y + 0.145) if lower else (strap.bottom + 0.1, y - 0.145)
                pieces.append((net, strap.center().x, 0.115) + ends)
        for net, centre, half, y1, y2 in pieces:
            sheet.box('m1', centre - half, y1, centre + half, y2)
            sheet.via1(centre, channel.join(net, centre))
            edges[side].append((min(y1, y2), max(y1, y2), centre - half, centre + half))

    # join the gates and contact them
    gate_nets = {spec[3] for _, spec, _, _, _ in halves}
    net = gate_nets.pop()
    if not gate_nets and net in channel.y:
        y = channel.y[net]
        gates = [mos.gates[0] for mos, _, _, _, _ in halves]
        bottom = gates[0].top - 0.01 if nmos else y
        top = gates[-1].bottom + 0.01 if pmos else y
        bar = db.DBox(max(g.left for g in gates), bottom, min(g.right for g in gates), top)
        sheet.box('poly', bar.left, bar.bottom, bar.right, bar.top)
        blocked = [e for e in edges['right'] if e[0] < y + 0.4 and e[1] > y - 0.4]
        if blocked:
            pad_x = min(e[2] for e in blocked) - 0.3
        else:
            pad_x = max([e[3] + 0.3 for e in edges['left']] + [bar.left])
        gate_pad(sheet, pad_x, y, bar)
        channel.join(net, pad_x)
    else:
        for mos, spec, rail, rail_y, lower in halves:
            assert spec[3] == rail, 'a gate that is neither shared nor on the rail'
            tie_gate(sheet, mos, rail_y, up=not lower)


def merged(intervals):
    """Overlapping intervals joined, in order."""
    result = []
    for left, right in sorted(intervals):
        if result and left <= result[-1][1]:
            result[-1][1] = max(result[-1][1], right)
        else:
            result.append([left, right])
    return result


def terminals(e):
    return {e['nets'][0], e['nets'][2]}


def logic_columns(devices):
    """Pair nmos and pmos devices on one gate into columns, in schematic order."""
    columns = []
    for gate in dict.fromkeys(e['nets'][1] for e in devices):
        nmos = [e for e in devices if e['nets'][1] == gate and e['model'] == 'sg13_lv_nmos']
        pmos = [e for e in devices if e['nets'][1] == gate and e['model'] == 'sg13_lv_pmos']
        while nmos or pmos:
            n = nmos.pop(0) if nmos else None
            p = next((e for e in pmos if n and terminals(e) & terminals(n)), pmos[0] if pmos else None)
            if p:
                pmos.remove(p)
            shared = terminals(n) & terminals(p) if n and p else set()
            columns.append((orient(n, shared), orient(p, shared)))
    return columns


def orient(e, shared):
    """(w, l, left, gate, right) with a net shared across the column, or else the rail, placed right."""
    if e is None:
        return None
    drain, gate, source = e['nets'][:3]
    rail = 'vss' if e['model'] == 'sg13_lv_nmos' else 'vdda'
    right = drain if drain in shared or source == rail else source
    left = source if right == drain else drain
    return (e['w'], e['l'], left, gate, right)


def device_height(e):
    return pcell('nmos' if e['model'] == 'sg13_lv_nmos' else 'pmos', e['w'], e['l'])[1]['activ'][0].height()


def draw_logic(name, devices, tracks, outside):
    """Rows of logic on vdda with a channel between them, centred on y = 0."""
    sheet = Sheet(name)
    channel = Channel(-PITCH * (len(tracks) - 1) / 2, tracks)
    ntop = snap(min(channel.y.values()) - 0.6)
    pbot = snap(max(channel.y.values()) + 0.6)
    height_n = max(device_height(e) for e in devices if e['model'] == 'sg13_lv_nmos')
    height_p = max(device_height(e) for e in devices if e['model'] == 'sg13_lv_pmos')
    vss_y = snap(ntop - height_n - 0.9)
    vdda_y = snap(pbot + height_p + 0.9)
    rows = dict(ntop=ntop, pbot=pbot, nrail='vss', nrail_y=vss_y, prail='vdda', prail_y=vdda_y)
    dummy = (('0.3u', '0.13u', 'vss', 'vss', 'vss'), ('0.3u', '0.13u', 'vdda', 'vdda', 'vdda'))
    columns = [dummy] + logic_columns(devices) + [dummy]
    x = 1.0
    for n, p in columns:
        column(sheet, x, n, p, rows, channel)
        widths = [pcell(kind, d[0], d[1])[1]['activ'][0].width() for kind, d in (('nmos', n), ('pmos', p)) if d]
        x += max(COLUMN, max(widths) + 0.6)
    right = x - COLUMN + 1.0
    tap_rail(sheet, 0.3, right, vss_y, p_type=True)
    tap_rail(sheet, 0.3, right, vdda_y, p_type=False)
    sheet.box('psd', 0.5, pbot - 0.3, right - 0.1, pbot + height_p + 0.3)
    sheet.box('nwell', 0.06, pbot - 0.31, right + 0.25, vdda_y + 0.4)
    channel.draw(sheet, [net for net in channel.points if net not in outside])
    return sheet, dict(channel=channel, right=right, vss_y=vss_y, vdda_y=vdda_y)


def flatten(subcircuit):
    """The MOS devices of a subcircuit, with its inverter instances opened."""
    found = []
    for e in SUBCIRCUITS[subcircuit]['elements']:
        if e['model'] in ('sg13_lv_nmos', 'sg13_lv_pmos'):
            found.append(e)
        elif e['model'] == 'tisel_rings_inv':
            inverter = SUBCIRCUITS['tisel_rings_inv']
            ports = dict(zip(inverter['ports'], e['nets']))
            for inner in inverter['elements']:
                found.append(dict(inner, name=e['name'] + '.' + inner['name'],
                                  nets=[ports.get(n, n) for n in inner['nets']]))
    return found


# read the ring sizes from the schematic
STAGE_N = size('tisel_rings_stage', 'xn')
STAGE_P = size('tisel_rings_stage', 'xp')
LATCH_N = size('tisel_rings_latch', 'xn1')
LATCH_P = size('tisel_rings_latch', 'xp1')
VCO_PORTS = SUBCIRCUITS['tisel_rings_vco']['ports']
RAIL_NETS = {'vss', 'vr', 'vdda', 'tail'}
NODES = ['a%d' % k for k in range(5)] + ['b%d' % k for k in range(5)]

# Slice k holds stage k of both rings and their latch pair, in the column order
# A B X Y, mirrored in every other slice. The folded slice order keeps every
# ring wire within eight columns.
SLICE_ORDER = [0, 4, 1, 3, 2]

# Ring tracks in lanes counted from the gap between the rows, positive over the
# nmos row. Nodes that share a lane do not overlap. Each column has its drain
# and gate on opposite sides except stage A1 and B1, because an odd ring
# cannot alternate all the way round.
TRACK_SLOTS = dict(a1=1, a0=2, b2=2, a3=3, b4=3, b0=-1, b1=-2, a4=-2, a2=-3, b3=-3)
TRACK_PITCH = 0.9

# Node risers run up to the start row between every second column pair, and
# their order puts nodes close in phase next to each other.
RISER_ORDER = ['a0', 'b4', 'b0', 'a4', 'b3', 'a1', 'a3', 'b2', 'b1', 'a2']

# Trim plates, Metal3 over a grounded Metal2 plate, as heights in um. They were
# set on the ring_alone bench, from one run per node with 0.5 fF added, to null
# the steps of both VCOs. Set them again after any change to the ring wiring,
# because a node's load moves its steps by about 6% per fF.
TRIM = {'a0': 2.61, 'a1': 3.17, 'a2': 3.89, 'a3': 3.23, 'a4': 3.86, 'b0': 1.95, 'b1': 2.22, 'b2': 4.05, 'b3': 0.4, 'b4': 1.99}
TRIM_WIDTH = 1.8
TRIM_STRIP = 4.6

# split the VCO's own devices into cut switch, park and seed rows and start detector
VCO_DEVICES = flatten('tisel_rings_vco')
CUT = next(e for e in VCO_DEVICES if e['nets'][3] == 'tail')
PARK = {e['nets'][0]: e for e in VCO_DEVICES if e['nets'][0] in NODES}
SEED = {e['nets'][1]: e for e in VCO_DEVICES if e['nets'][1] in NODES}
DETECTOR = [e for e in VCO_DEVICES if e is not CUT and e not in PARK.values() and e not in SEED.values()]
START_HEIGHT = max(pcell('nmos', e['w'], e['l'])[1]['activ'][0].height() for e in list(PARK.values()) + list(SEED.values()))
assert set(PARK) == set(SEED) == set(NODES), 'every node needs one park and one seed device'

# Channel order of the logic blocks; a column's inward straps and gate contact
# must not meet, so some nets keep a free track between them.
CONTROL_TRACKS = ['en', 'd1', 'd2', 'd3', 'delayed', 'clamp', None, 'clampm']
DETECTOR_TRACKS = ['clamp', None, 'en', 'vr', 'seed', 'sense', None, 'hold']


def ring_column(sheet, x, pmos, nmos, rows, tracks):
    """A ring inverter, pmos below and nmos above, whose output strap and gate contact meet in the gap.

    Returns the pin stubs as (x, track y).
    """
    lower = Mos(sheet, 'pmos', pmos[0], pmos[1], x, rows['ptop'], up=False)
    upper = Mos(sheet, 'nmos', nmos[0], nmos[1], x, rows['nbot'], up=True)
    for mos, spec, rail_y in ((lower, pmos, rows['vr_y']), (upper, nmos, rows['vss_y'])):
        for strap, net in ((mos.straps[0], spec[2]), (mos.straps[-1], spec[4])):
            if net in RAIL_NETS:
                sheet.box('m1', strap.left, strap.center().y, strap.right, rail_y)
    if nmos[3] in RAIL_NETS:
        tie_gate(sheet, lower, rows['vr_y'], up=False)
        tie_gate(sheet, upper, rows['vss_y'], up=True)
        return []
    assert nmos[3:] == pmos[3:], 'a ring column is one inverter'

    # join the drains across the gap
    drains = (lower.straps[-1], upper.straps[-1])
    left, right = min(d.left for d in drains), max(d.right for d in drains)
    centre, half = (left + right) / 2, max(0.115, (right - left) / 2)
    sheet.box('m1', centre - half, lower.activ.top - 0.1, centre + half, upper.activ.bottom + 0.1)

    # join the gates and contact them beside the drain strap
    p_gate, n_gate = lower.gates[0], upper.gates[0]
    bar = db.DBox(max(n_gate.left, p_gate.left), p_gate.top - 0.01, min(n_gate.right, p_gate.right), n_gate.bottom + 0.01)
    sheet.box('poly', bar.left, bar.bottom, bar.right, bar.top)
    pad_x = centre - half - 0.31
    gate_pad(sheet, pad_x, rows['gap'], bar)
    sheet.via1(centre, rows['gap'])

    # take both pins to their tracks
    stubs = []
    for net, pin_x in ((nmos[4], centre), (nmos[3], pad_x)):
        y = tracks.join(net, pin_x)
        sheet.box('m2', pin_x - 0.1, min(y, rows['gap']) - 0.145, pin_x + 0.1, max(y, rows['gap']) + 0.145, net)
        sheet.via2(pin_x, y)
        stubs.append((pin_x, y))
    return stubs


def start_unit(sheet, x, node, rows):
    """The park and seed devices of one node, which meet at a via stack at (x, rows['node_y'])."""
    park, seed = PARK[node], SEED[node]
    bottom, node_y = rows['start_bottom'], rows['node_y']

    # park device, source to the rail and gate to the enb lane
    mos = Mos(sheet, 'nmos', park['w'], park['l'], x - 0.48, bottom, up=True)
    source, drain = mos.straps[0], mos.straps[-1]
    sheet.box('m1', source.left, rows['vss_y'], source.right, source.top)
    sheet.box('m1', drain.left, node_y - 0.15, drain.right, drain.top)
    gate = mos.gates[0]
    lane_y = rows['lanes'][park['nets'][1]]
    sheet.box('poly', gate.left, gate.top - 0.01, gate.right, lane_y)
    gate_pad(sheet, gate.center().x, lane_y, gate)

    # seed device, gate down to the node and both plates up to the plate lanes
    mos = Mos(sheet, 'nmos', seed['w'], seed['l'], x + 0.62, bottom, up=True)
    gate = mos.gates[0]
    pad_x = gate.center().x
    sheet.box('poly', gate.left, node_y, gate.right, gate.bottom + 0.01)
    gate_pad(sheet, pad_x, node_y, gate)
    loop = mos.activ.top + 0.2
    for strap in (mos.straps[0], mos.straps[-1]):
        sheet.box('m1', strap.left, strap.bottom, strap.right, loop + 0.16)
    sheet.box('m1', mos.straps[0].left, loop, mos.straps[-1].right, loop + 0.16)
    plate_top = max(rows['lanes'].values())
    sheet.box('m1', pad_x - 0.12, loop, pad_x + 0.12, plate_top + 0.15)
    sheet.via1(pad_x, rows['lanes'][seed['nets'][0]])

    # node bar and stack
    sheet.box('m1', drain.left, node_y - 0.15, pad_x, node_y + 0.15)
    sheet.stack(x, node_y, top=3)
    sheet.box('m2', x - 0.2, node_y - 0.2, pad_x + 0.2, node_y + 0.2)


def start_dummy(sheet, x, rows):
    mos = Mos(sheet, 'nmos', '0.15u', '0.13u', x, rows['start_bottom'], up=True)
    for strap in (mos.straps[0], mos.straps[-1]):
        sheet.box('m1', strap.left, rows['vss_y'], strap.right, strap.center().y)
    tie_gate(sheet, mos, rows['vss_y'], up=False)


def draw_vco():
    """One VCO, with the shield side at y = 0 and its taps leaving at the top edge."""
    sheet = Sheet('tisel_rings_vco')
    detector_nets = {'en', 'vdda', 'clamp'} if DETECTOR else set()
    bus_nets = sorted({'vss', 'enb', 'vdda', CUT['nets'][1]} | detector_nets)
    bus = Channel(0.5, bus_nets)

    # stack the rows: ring supply, pmos, gap, nmos, vss, start row, start lanes
    vr_y = snap(max(bus.y.values()) + 1.9)
    pbot = snap(vr_y + 0.9)
    ptop = snap(pbot + float(STAGE_P[0][:-1]))
    gap = snap(ptop + 0.45)
    nbot = snap(ptop + 0.9)
    ntop = snap(nbot + float(STAGE_N[0][:-1]))
    vss_y = snap(ntop + 0.9)
    start_bottom = snap(vss_y + 0.95)
    node_y = snap(vss_y + 0.55)
    lane_names = ['enb', 'vdda', 'seed']
    lanes = {net: snap(start_bottom + START_HEIGHT + 0.5 + PITCH * i) for i, net in enumerate(lane_names)}
    strip = snap(max(lanes.values()) + 0.6)
    top = snap(strip + TRIM_STRIP + 0.5)
    rows = dict(vr_y=vr_y, pbot=pbot, ptop=ptop, gap=gap, nbot=nbot, ntop=ntop, vss_y=vss_y,
                start_bottom=start_bottom, node_y=node_y, lanes=lanes)
    tracks = Channel(0, [])
    for net, slot in TRACK_SLOTS.items():
        tracks.y[net] = snap(gap + (0.45 + TRACK_PITCH * (abs(slot) - 1)) * (1 if slot > 0 else -1))

    # place the slices between dummy columns
    x0 = 3.0
    dummy = ((STAGE_P + ('vr', 'vr', 'vr')), (STAGE_N + ('vss', 'vss', 'vss')))
    columns = [dummy]
    for position, k in enumerate(SLICE_ORDER):
        a, b = 'a%d' % k, 'b%d' % k
        a_in, b_in = 'a%d' % ((k - 1) % 5), 'b%d' % ((k - 1) % 5)
        slice_columns = [
            ((STAGE_P + ('vr', a_in, a)), (STAGE_N + ('vss', a_in, a))),
            ((STAGE_P + ('vr', b_in, b)), (STAGE_N + ('vss', b_in, b))),
            ((LATCH_P + ('vr', b, a)), (LATCH_N + ('vss', b, a))),
            ((LATCH_P + ('vr', a, b)), (LATCH_N + ('vss', a, b))),
        ]
        columns += slice_columns[::-1] if position % 2 else slice_columns
    columns.append(dummy)
    stubs = []
    for i, (p, n) in enumerate(columns):
        stubs += ring_column(sheet, x0 + RING_COLUMN * i, p, n, rows, tracks)
    ring_left = x0 - 0.5
    ring_right = x0 + RING_COLUMN * (len(columns) - 1) + 1.0

    # place the start units on the node risers, with dummies at both ends
    boundaries = [snap(x0 + RING_COLUMN * i + (RING_COLUMN + 0.285) / 2) for i in range(len(columns) - 1)]
    risers = {net: boundaries[1 + 2 * i] for i, net in enumerate(RISER_ORDER)}
    for net, x in risers.items():
        start_unit(sheet, x, net, rows)
    start_left = min(risers.values()) - 0.85
    start_right = max(risers.values()) + 1.12
    start_dummy(sheet, start_left - 0.8, rows)
    start_dummy(sheet, start_right + 0.6, rows)

    # draw the rails and wells of the ring rows
    right = ring_right
    tap_rail(sheet, 0.1, right, vss_y, p_type=True)
    tap_rail(sheet, ring_left, ring_right, vr_y, p_type=False)
    sheet.box('psd', ring_left + 0.1, pbot - 0.3, ring_right - 0.1, ptop + 0.3)
    well_right = ring_right + 0.25
    sheet.box('nwell', ring_left - 0.25, vr_y - 0.4, well_right, ptop + 0.31)

    # cut the tail at the right end, in a well of its own
    fingers = int(CUT.get('ng', 1))
    cut_x = well_right + NWELL_GAP + 0.31 + 0.34
    cut_height = pcell('pmos', CUT['w'], CUT['l'], fingers)[1]['activ'][0].height()
    cut = Mos(sheet, 'pmos', CUT['w'], CUT['l'], cut_x, vr_y - cut_height / 2, up=True, ng=fingers)
    tail_y = snap(cut.activ.top + 0.55)
    tap_rail(sheet, cut.activ.left, cut.activ.right, tail_y, p_type=False)
    for i, strap in enumerate(cut.straps):
        if i % 2 == 0:
            sheet.box('m1', strap.left, strap.center().y, strap.right, tail_y)
        else:
            sheet.box('m1', strap.center().x - 0.125, vr_y - 0.15, strap.center().x + 0.125, vr_y + 0.15)
            sheet.via1(strap.center().x, vr_y)
    join_x = well_right + 0.6
    sheet.box('m1', ring_right - 0.1, vr_y - 0.15, join_x + 0.2, vr_y + 0.15)
    sheet.via1(join_x, vr_y)
    sheet.box('m2', join_x - 0.15, vr_y - 0.2, cut.straps[-2].right + 0.1, vr_y + 0.2)
    gate_y = cut.activ.bottom - 0.35
    sheet.box('poly', cut.gates[0].left, gate_y - 0.15, cut.gates[-1].right, cut.gates[0].bottom + 0.01)
    sheet.box('m1', cut.gates[0].left, gate_y - 0.15, cut.gates[-1].right, gate_y + 0.15)
    for gate in cut.gates[::2]:
        sheet.square('cont', gate.right + 0.02, gate_y, 0.16)
    gate_x = cut.activ.center().x
    sheet.stack(gate_x, gate_y)
    y = bus.join(CUT['nets'][1], gate_x)
    sheet.box('m3', gate_x - 0.1, y - 0.15, gate_x + 0.1, gate_y + 0.15)
    sheet.via2(gate_x, y)
    sheet.box('nwell', cut.activ.left - 0.31, cut.activ.bottom - 0.31, cut.activ.right + 0.31, tail_y + 0.4)
    width = cut.activ.right + 0.6

    # hang the start detector and the clamp from the vss rail beyond the cut switch
    seed_x = None
    if DETECTOR:
        outside = ['en', 'seed', 'vr', 'clamp']
        detector, info = draw_logic('tisel_rings_detector', DETECTOR, DETECTOR_TRACKS, outside)
        det_x = snap(cut.activ.right + 0.31 + NWELL_GAP)
        det_y = snap(vss_y + info['vss_y'])
        sheet.place(detector, det_x, det_y, mirror=True)
        sheet.box('m1', right - 0.1, vss_y - 0.15, det_x + 0.5, vss_y + 0.15)
        xs = {net: det_x + info['right'] + 0.6 + 0.5 * i for i, net in enumerate(outside + ['vdda'])}
        channel = info['channel']
        for net in outside:
            x, y = xs[net], det_y - channel.y[net]
            lo, hi = channel.span(net)
            sheet.box('m2', det_x + lo, y - 0.1, x + 0.15, y + 0.1)
            sheet.via2(x, y)
            if net == 'seed':
                end = lanes['seed']
                seed_x = x
            else:
                end = vr_y if net == 'vr' else bus.join(net, x)
            sheet.box('m3', x - 0.1, min(y, end) - 0.15, x + 0.1, max(y, end) + 0.15)
            sheet.via2(x, end)
        x, y = xs['vdda'], det_y - info['vdda_y']
        sheet.box('m1', det_x + info['right'] - 0.2, y - 0.15, x + 0.2, y + 0.15)
        sheet.stack(x, y)
        end = bus.join('vdda', x)
        sheet.box('m3', x - 0.1, min(end, y) - 0.15, x + 0.1, max(end, y) + 0.15)
        sheet.via2(x, end)
        sheet.box('m2', cut.straps[-2].right, vr_y - 0.2, xs['vr'] + 0.15, vr_y + 0.2)
        width = xs['vdda'] + 0.6

    # feed the start lanes from the bus at the left end, and the seed lane from the detector
    feeds = {'vdda': 1.0, 'enb': 1.5}
    for net, x in feeds.items():
        y = bus.join(net, x)
        sheet.box('m3', x - 0.1, y - 0.15, x + 0.1, lanes[net] + 0.15)
        sheet.via2(x, y)
        sheet.via2(x, lanes[net])
    ends = {'vdda': (feeds['vdda'], start_right), 'enb': (feeds['enb'], start_right),
            'seed': (start_left, seed_x if seed_x is not None else start_right)}
    for net, (lo, hi) in ends.items():
        sheet.box('m2', lo - 0.15, lanes[net] - 0.1, hi + 0.15, lanes[net] + 0.1)

    # run each node up from its track through its start unit to the top edge
    exits = {}
    for net in NODES:
        x = risers[net]
        tracks.join(net, x)
        sheet.box('m4', x - 0.1, tracks.y[net] - 0.145, x + 0.1, top, net)
        sheet.via3(x, tracks.y[net])
        exits[net] = (x, top - 0.2)
        if TRIM.get(net):
            sheet.box('m3', x - TRIM_WIDTH / 2, strip + 0.2, x + TRIM_WIDTH / 2, strip + 0.2 + max(0.4, TRIM[net]))
            sheet.via3(x, strip + 0.4)
    tap = {net: top - node_y for net in NODES}
    tracks.draw(sheet, NODES, layer='m3')

    # Ring wires see each other only through grounded metal. A coupling moves a
    # step by what the other node does during the edge, which no fixed load can
    # stand in for, while a load to ground is the same at every phase.

    # shield the tracks along the gap, and between lanes where two tracks overlap
    shield_left, shield_right = ring_left - 0.3, ring_right - 0.3
    sheet.box('m3', shield_left - 0.1, gap - 0.1, shield_right + 0.1, gap + 0.1)
    for x in (shield_left, shield_right):
        sheet.box('m3', x - 0.1, gap - 0.1, x + 0.1, vss_y + 0.2)
        sheet.stack(x, vss_y)
    lanes_y = sorted(set(tracks.y.values()))
    lane_nets = {y: [net for net in NODES if tracks.y[net] == y] for y in lanes_y}
    segments = []
    for low, high in zip(lanes_y, lanes_y[1:]):
        if low < gap < high:
            continue
        overlaps = []
        for lower in lane_nets[low]:
            for upper in lane_nets[high]:
                left = max(tracks.span(lower)[0], tracks.span(upper)[0]) - 0.3
                right = min(tracks.span(lower)[1], tracks.span(upper)[1]) + 0.3
                if right > left + 1.2:
                    overlaps.append([left, right])
        for left, right in merged(overlaps):
            segments.append(((low + high) / 2, max(left, shield_left), min(right, shield_right)))
    for y, left, right in segments:
        sheet.box('m3', left, y - 0.1, right, y + 0.1)

    # shield pin stubs that run side by side with grounded Metal2 from the gap
    reach = defaultdict(lambda: [0.0, 0.0])
    for x in boundaries:
        left = max((stub for stub in stubs if stub[0] < x), default=None)
        right = min((stub for stub in stubs if stub[0] > x), default=None)
        if left and right and (left[1] > gap) == (right[1] > gap):
            side = int(left[1] > gap)
            reach[x][side] = min(abs(left[1] - gap), abs(right[1] - gap)) + 0.3

    # ground each Metal3 segment through a Metal2 post to the gap shield
    for y, left, right in segments:
        x = min((b for b in boundaries if left + 0.3 < b < right - 0.3), key=lambda b: abs(b - (left + right) / 2))
        side = int(y > gap)
        reach[x][side] = max(reach[x][side], abs(y - gap) + 0.2)
    for x, (down, up) in sorted(reach.items()):
        sheet.box('m2', x - 0.1, gap - max(down, 0.2), x + 0.1, gap + max(up, 0.2))
        sheet.via2(x, gap)
        for y, left, right in segments:
            if left + 0.2 < x < right - 0.2 and gap - down < y < gap + up:
                sheet.via2(x, y)

    # shield the risers from each other above the lanes with grounded Metal4
    xs = sorted(risers.values())
    pitch = xs[1] - xs[0]
    riser_shields = [xs[0] - pitch / 2] + [(left + right) / 2 for left, right in zip(xs, xs[1:])] + [xs[-1] + pitch / 2]
    for x in riser_shields:
        sheet.box('m4', x - 0.1, vss_y - 0.4, x + 0.1, top)
        sheet.via3(x, strip + TRIM_STRIP - 0.3)

    # join the vss rail to the bus and to the plate under the trims
    y = bus.join('vss', 0.3)
    sheet.box('m1', 0.18, y - 0.2, 0.42, strip + 0.4)
    sheet.via1(0.3, y)
    sheet.via1(0.3, strip + 0.2)
    sheet.box('m2', 0.1, strip, start_right + 0.5, strip + TRIM_STRIP)

    # shield the trims from each other
    for x in riser_shields:
        sheet.box('m3', x - 0.1, strip + 0.1, x + 0.1, strip + TRIM_STRIP - 0.1)
        sheet.via2(x, strip + 0.3)

    bus.draw(sheet)
    for net in set(bus.y) & set(VCO_PORTS):
        lo, hi = bus.span(net)
        sheet.box('m2', 0, bus.y[net] - 0.1, lo + 0.01, bus.y[net] + 0.1)
    pins = dict(vr=(ring_left + 0.5, vr_y, 'm1'), tail=(cut.activ.center().x, tail_y, 'm1'))
    return sheet, dict(exits=exits, bus=bus.y, pins=pins, width=width, top=top,
                       tap=tap, wire={net: sheet.wire[net] for net in NODES})


def draw_top():
    top = Sheet('tisel_rings')
    print('drawing one VCO from %s' % os.path.relpath(SCHEMATIC, ROOT))
    vco, vco_info = draw_vco()
    print('drawing the control block and the top cell')
    outside = ['en', 'clamp']
    control, control_info = draw_logic('tisel_rings_control', flatten('tisel_rings'), CONTROL_TRACKS, outside)
    ports = SUBCIRCUITS['tisel_rings']['elements']
    instances = {e['name']: dict(zip(VCO_PORTS, e['nets'])) for e in ports if e['model'] == 'tisel_rings_vco'}

    # place the control block, then the two VCOs mirrored about the shield
    top.place(control, 0, 0)
    channel = control_info['channel']
    risers = {'vdda': control_info['right'] + 1.1}
    x = risers['vdda'] + 0.8
    for net in outside:
        risers[net] = x
        x += 0.5
    shield_left = x
    for net in ('vss', 'enb'):
        risers[net] = x + 0.3
        x += 0.5
    vco_x = snap(x + 0.5)
    offset = 2.4
    top.place(vco, vco_x, offset)
    top.place(vco, vco_x, -offset, mirror=True)
    right = vco_x + vco_info['width']

    # run the control nets and vdda into both buses
    for net, x in risers.items():
        bus_y = vco_info['bus'][net] + offset
        top.box('m3', x - 0.1, -bus_y - 0.15, x + 0.1, bus_y + 0.15)
        for y in (bus_y, -bus_y):
            top.box('m2', x - 0.15, y - 0.1, vco_x + 0.01, y + 0.1)
            top.via2(x, y)
        if net in channel.y:
            y = channel.y[net]
            lo, hi = channel.span(net)
            top.box('m2', min(lo, 0.2), y - 0.1, x + 0.15, y + 0.1)
            top.via2(x, y)
    y = control_info['vdda_y']
    top.box('m1', control_info['right'] - 0.2, y - 0.15, risers['vdda'] + 0.2, y + 0.15)
    top.stack(risers['vdda'], y)

    # ground the shield between the VCOs, and the control block through it
    half = offset - 0.35
    y = control_info['vss_y']
    top.box('m1', control_info['right'] - 0.2, y - 0.15, control_info['right'] + 0.6, y + 0.15)
    top.box('m1', control_info['right'] + 0.3, y, control_info['right'] + 0.6, 0.4)
    top.box('m1', control_info['right'] + 0.3, -0.4, right, 0.4)
    tap_rail(top, shield_left + 0.3, right, 0, p_type=True)
    top.box('m1', shield_left, -half, right, half)
    top.box('m2', shield_left, -half, right, half)
    top.box('m3', risers['enb'] + 0.4, -half, right, half)
    for x in range(int(shield_left) + 1, int(right), 2):
        for y in (-half + 0.3, half - 0.3):
            top.via1(x, y)
            if x > risers['enb'] + 0.8:
                top.via2(x, y)
    top.via2(risers['vss'], half - 0.3)

    # label the ports
    for name, nets in instances.items():
        sign = -1 if name == 'xvn' else 1
        for local, (x, y) in vco_info['exits'].items():
            top.label('m4', nets[local], vco_x + x, sign * (offset + y))
        for local, (x, y, layer) in vco_info['pins'].items():
            top.label(layer, nets[local], vco_x + x, sign * (offset + y))
    top.label('m2', 'en', 0.4, channel.y['en'])
    top.label('m3', 'enb', risers['enb'], 0)
    top.label('m1', 'vdda', 1.0, control_info['vdda_y'])
    top.label('m2', 'vss', right - 1.0, 0)
    return top, vco_info


def main():
    top, vco = draw_top()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print('wrote %s' % os.path.relpath(GDS, ROOT))
    box = top.cell.dbbox()
    print('cell %.2f x %.2f um, area %.0f um2' % (box.width(), box.height(), box.width() * box.height()))
    print('tap wire, node to port: ' + ', '.join('%s %.2f' % item for item in sorted(vco['tap'].items())))
    print('ring wire, all metal above Metal1: ' + ', '.join('%s %.2f' % item for item in sorted(vco['wire'].items())))


if __name__ == '__main__':
    main()
