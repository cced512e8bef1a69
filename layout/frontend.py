import os
import sys

tech = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path += [tech, tech + '/pycell4klayout-api/source/python']

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev


# SIZES
# One entry per device row, in um. Fingers keep the schematic's finger width (w / ng).
TIA = {
    'pair': (320, 0.5, 16), 'tail': (250, 2, 10), 'mirror': (10, 1), 'out': (60, 1, 6),
    'nbias': (5, 2), 'off': (1, 0.45),
    'source': (145, 2, 8), 'cascode': (20, 0.5), 'load': (120, 2, 8), 'pref': (5, 2),
    'pcas': (1, 8),
    'rf': (1, 934, 20), 'rz': (2, 15.5, 1), 'cc': 40.8, 'cf': 10.0,
}
INTEGRATOR = {
    'pair': (160, 0.5, 8), 'tail': (80, 2, 4), 'mirror': (5, 1), 'out': (30, 1, 3),
    'nbias': (5, 2), 'off': (1, 0.45),
    'source': (50, 2, 4), 'cascode': (10, 0.5), 'load': (60, 2, 4), 'pref': (5, 2),
    'pcas': (1, 8),
    'cc': (66.67, 3),
}
INT1_ZERO = (2, 77.12, 2)
INT2_ZERO = (2, 15.5, 1)
BIAS = {
    'pref': (5, 2), 'nbias': (5, 2), 'sink_int2': (5, 2), 'sink_int1': (1, 4), 'sink_red1': (1.2, 4), 'sink_red2': (2, 2),
    'off': (1, 0.45), 'park_switch': (1, 0.45),
}
REDUCER_AMP = {'tail': (4, 8), 'pair': (10, 2), 'load': (2, 10), 'cgate': 26}
REDUCER_CORE = {
    'follow': (10, 1), 'cascode': (2, 2), 'off': (1, 0.45), 'rin': (0.5, 1970, 40),
}
# piece: diode fingers drawn between two substrate ties, so that no part is 20 um from one (LU.b)
RED1 = {'ratio': 10, 'fingers': 10, 'piece': 1, 'unit': (4, 20), 'mirror': (6, 24), 'bias': (4, 16)}
RED2 = {'ratio': 100, 'fingers': 20, 'piece': 2, 'unit': (2, 10), 'mirror': (2, 10), 'bias': (4, 4)}
PARK = {'pair': (2, 2), 'tail': (1, 4), 'mirror': (2, 10), 'rdeg': (0.5, 1353, 30)}
FRONT_RES = {'rdc': (2, 76.6, 2), 'track1': (1, 194, 4), 'track2': (1, 77.6, 2)}
FRONT_CAPS = {'c1fast': 28.28, 'c1park': (69.28, 4), 'c2fast': 51.64, 'c2park': (73.03, 12),
              'czfast': 12.65, 'czpark': 61.97}
SWITCHES = [  # name, a, b, on, onb, wn, wp
    ('sw1out', 'INT1', 'TRACK1', 'FSLB_H', 'FSL_H', 2, 4),
    ('sw2out', 'INT2', 'TRACK2', 'FSLB_H', 'FSL_H', 20, 40),
    ('sw1sum', 'PARK1', 'SUM1', 'FSLB_H', 'FSL_H', 2, 4),
    ('sw2sum', 'PARK2', 'SUM2', 'FSLB_H', 'FSL_H', 20, 40),
    ('swzsum', 'PARKZ', 'SUM2', 'FSLB_H', 'FSL_H', 2, 4),
    ('sw1ref', 'PARK1', 'VREFB', 'FSL_H', 'FSLB_H', 2, 4),
    ('sw2ref', 'PARK2', 'VREFB', 'FSL_H', 'FSLB_H', 4, 8),
    ('swzref', 'PARKZ', 'VREFB', 'FSL_H', 'FSLB_H', 2, 4),
    ('reset', 'SUM1', 'INT1', 'FSR_H', 'FSRB_H', 2, 4),
    ('swpark', 'PARK', 'SUM2', 'FSR_H', 'FSRB_H', 2, 4),
    ('swparkoff', 'PARK_D', 'VREFB', 'FSRB_H', 'FSR_H', 1, 2),
]
DUMMIES = [  # name, a, on, onb, wn, wp
    ('dum1sum', 'SUM1', 'FSLB_H', 'FSL_H', 1, 2),
    ('dum2sum', 'SUM2', 'FSLB_H', 'FSL_H', 10, 20),
    ('dumzsum', 'SUM2', 'FSLB_H', 'FSL_H', 1, 2),
    ('dumreset', 'SUM1', 'FSR_H', 'FSRB_H', 1, 2),
    ('dumpark', 'SUM2', 'FSR_H', 'FSRB_H', 1, 2),
]
SWITCH_L = 0.45
DUMMY_CAP = 8
SWITCH_FINGER = 10

PORTS = ('IIN VTIA VTIA_D RED1_IN INT1 INT1_D INT2 INT2_D PARK PARK_D GATE1 GATE1_D GATE2 GATE2_D '
         'VREF VREFB IB_TIA IB_DCL FSL_H FSLB_H FSR_H FSRB_H PD_H PDB_H VDDA VSSA').split()


# LAYERS
LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'via1': (19, 0), 'm2': (10, 0),
    'via2': (29, 0), 'm3': (30, 0), 'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0),
    'topvia1': (125, 0), 'tm1': (126, 0), 'nwell': (31, 0), 'm3pin': (30, 2),
}
TRACK = 0.8      # channel and spine pitch
WIRE = 0.3
SLOT_GAP = 2.0   # keeps wells of different nets 1.8 um apart
ROW_GAP = 3.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('frontend')
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, half):
    x, y = snap(x), snap(y)
    box(cell, layer, x - half, y - half, x + half, y + half)


VIA_BELOW = {'via1': 'm1', 'via2': 'm2', 'via3': 'm3', 'via4': 'm4'}
VIA_ABOVE = {'via1': 'm2', 'via2': 'm3', 'via3': 'm4', 'via4': 'm5'}


VERTICAL = ('m3', 'm5')


def pad(cell, layer, x, y):
    # pads run along their layer's wires and keep the 0.144 um2 minimum area
    x, y = snap(x), snap(y)
    if layer in VERTICAL:
        box(cell, layer, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    else:
        box(cell, layer, x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def via(cell, name, x, y):
    x, y = snap(x), snap(y)
    square(cell, name, x, y, 0.095)
    pad(cell, VIA_BELOW[name], x, y)
    pad(cell, VIA_ABOVE[name], x, y)


def stack(cell, x, y, bottom):
    vias = ['via1', 'via2']
    for name in vias[['m1', 'm2'].index(bottom):]:
        via(cell, name, x, y)


def pcell(name, params):
    return layout.create_cell(name, 'SG13_dev', params)


def shapes_of(cell, layer):
    return sorted((shape.dbbox() for shape in cell.shapes(index[layer]).each()), key=lambda b: b.left)


def place(cell, device, x, y):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))


# ROWS
# A row holds slots left to right on one baseline. Every pin of a slot is a point on Metal3
# (or Metal5 for capacitors) that is dropped straight down to its own net's track in the
# channel under the row, and nets that leave the row continue on a vertical Metal3 spine.
class Row:
    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell('row_' + name)
        self.x = 0.0
        self.pins = []   # (net, x, y, layer)

    def pin(self, net, x, y, layer='m3'):
        self.pins.append((net, snap(x), snap(y), layer))

    def space(self, width):
        self.x += width


def mos(row, kind, w, l, ng, d, g, s, b):
    cell = row.cell
    device = pcell('nmosHV' if kind == 'n' else 'pmosHV', {'w': f'{w:.4f}u', 'l': f'{l}u', 'ng': str(ng)})
    activ = max(shapes_of(device, 'activ'), key=lambda a: a.area())
    height, width = activ.height(), activ.width()
    # a device wider than 8 um gets a body tie on its left too, and an NMOS's ties run its full
    # height, so every part of its active lies within 20 um of a tie (LU.a for P+, LU.b for N+)
    both_sides = width > 8.0
    ox = snap(row.x + (3.8 if both_sides else 1.2))
    place(cell, device, ox, 0)
    strips = [st for st in shapes_of(device, 'm1') if abs(st.height() - height) < 1e-3]
    gates = shapes_of(device, 'poly')

    # source bar under the device
    x_s = ox - 0.6
    sources = strips[0::2]
    for st in sources:
        box(cell, 'm1', ox + st.left, -0.6, ox + st.right, 0)
    box(cell, 'm1', x_s - 0.145, -0.9, ox + sources[-1].right, -0.6)
    stack(cell, x_s, -0.75, 'm1')
    row.pin(s, x_s, -0.75)

    # drain strap on Metal2
    x_d = ox + width + 0.6
    for st in strips[1::2]:
        xc = ox + st.center().x
        square(cell, 'via1', xc, height / 2, 0.095)
        square(cell, 'm1', xc, height / 2, 0.145)
    box(cell, 'm2', ox + strips[1].center().x - 0.25, height / 2 - 0.15, x_d + 0.25, height / 2 + 0.15)
    via(cell, 'via2', x_d, height / 2)
    row.pin(d, x_d, height / 2)

    # gate bar over the device
    x_g = ox + width / 2
    box(cell, 'poly', ox + gates[0].left, height + 0.15, ox + gates[-1].right, height + 0.55)
    for gate in gates:
        square(cell, 'cont', ox + gate.center().x, height + 0.35, 0.08)
    box(cell, 'm1', min(ox + gates[0].center().x - 0.15, x_g - 0.145), height + 0.2,
        max(ox + gates[-1].center().x + 0.15, x_g + 0.145), height + 0.5)
    stack(cell, x_g, height + 0.35, 'm1')
    row.pin(g, x_g, height + 0.35)

    # body tap beside the device
    tx = ox + width + 1.4
    taps = [tx, ox - 2.4] if both_sides else [tx]
    tie_height = max(1.0, int(height * 100) / 100) if kind == 'n' else 1.0
    for x in taps:
        place(cell, pcell('ptap1' if kind == 'n' else 'ntap1', {'w': '1u', 'l': f'{tie_height:.2f}u'}), x, 0)
        stack(cell, x + 0.5, 0.5, 'm1')
        row.pin(b, x + 0.5, 0.5)
    if kind == 'p':
        box(cell, 'nwell', min(taps) - 0.62 if both_sides else ox - 0.62, -0.62, tx + 1.4,
            max(height + 0.62, 1.4))
    row.x = tx + 1.0 + 0.62 + SLOT_GAP


def nmos(row, w, l, d, g, s, ng=1):
    mos(row, 'n', w, l, ng, d, g, s, 'VSSA')


def pmos(row, w, l, d, g, s, ng=1, b='VDDA'):
    mos(row, 'p', w, l, ng, d, g, s, b)


def dummy(row, kind, w, l, ng=1):
    rail = 'VSSA' if kind == 'n' else 'VDDA'
    mos(row, kind, w, l, ng, rail, rail, rail, rail)


def rppd(row, w, length, segments, a, b, kind='rppd'):
    cell = row.cell
    unit = length / segments
    device = pcell(kind, {'w': f'{w}u', 'l': f'{unit:.4f}u', 'b': '0'})
    pitch = w + 1.0
    x0 = row.x + 0.5
    for i in range(segments):
        place(cell, device, x0 + i * pitch, 0)
    for i in range(segments - 1):
        y = (unit + 0.13, unit + 0.43) if i % 2 == 0 else (-0.43, -0.13)
        box(cell, 'm1', x0 + i * pitch + 0.02, y[0], x0 + (i + 1) * pitch + w - 0.02, y[1])
    stack(cell, x0 + w / 2, -0.28, 'm1')
    row.pin(a, x0 + w / 2, -0.28)
    # the far end is brought out sideways, so its drop clears the near end of a single segment
    last = segments - 1
    right = x0 + last * pitch + w
    y_end = unit + 0.28 if last % 2 == 0 else -0.28
    box(cell, 'm1', right - 0.5, y_end - 0.15, right + 1.05, y_end + 0.15)
    stack(cell, right + 0.8, y_end, 'm1')
    row.pin(b, right + 0.8, y_end)
    tx = right + 1.8
    place(cell, pcell('ptap1', {'w': '1u', 'l': '1u'}), tx, 0)
    stack(cell, tx + 0.5, 0.5, 'm1')
    row.pin('VSSA', tx + 0.5, 0.5)
    row.x = tx + 1.0 + SLOT_GAP


def cmim(row, side, top_plate, bottom_plate, width=None):
    cell = row.cell
    width = width or side
    cx = row.x + 0.6
    place(cell, pcell('cmim', {'w': f'{width}u', 'l': f'{side}u'}), cx, 0)
    row.pin(bottom_plate, cx + 1.0, -0.3, 'm5')
    box(cell, 'tm1', cx + width - 4.0, -4.2, cx + width - 1.0, 0.5)
    box(cell, 'm5', cx + width - 3.6, -4.0, cx + width - 1.4, -2.0)
    square(cell, 'topvia1', cx + width - 2.5, -3.0, 0.21)
    row.pin(top_plate, cx + width - 2.5, -3.0, 'm5')
    row.x = cx + width + 0.6 + 3.0


def cap_array(row, side, count, top_plate, bottom_plate):
    """Unit capacitors between two dummy strips of the same height, both plates on VSSA."""
    cmim(row, side, 'VSSA', 'VSSA', width=DUMMY_CAP)
    for _ in range(count):
        cmim(row, side, top_plate, bottom_plate)
    cmim(row, side, 'VSSA', 'VSSA', width=DUMMY_CAP)


def interleave(row, pattern, units, ends):
    """Draw units in the order of pattern (a string of unit keys) between two end dummies."""
    ends()
    for key in pattern:
        units[key]()
    ends()


# BLOCKS
def folded_pmos(row, sizes, ib, fold1, fold2, out, mirror, first, pcas, nbias):
    w, l, ng = sizes['source']
    finger = w / ng
    interleave(row, 'ABBA' * (ng // 4), {
        'A': lambda: pmos(row, 2 * finger, l, fold1, ib, 'VDDA', ng=2),
        'B': lambda: pmos(row, 2 * finger, l, fold2, ib, 'VDDA', ng=2),
    }, lambda: dummy(row, 'p', finger, l))
    w, l, ng = sizes['load']
    pmos(row, w, l, out, ib, 'VDDA', ng=ng)
    w, l = sizes['cascode']
    pmos(row, w, l, mirror, pcas, fold1, b=fold1)
    pmos(row, w, l, first, pcas, fold2, b=fold2)
    w, l = sizes['pref']
    pmos(row, w, l, ib, ib, 'VDDA')
    pmos(row, w, l, nbias, ib, 'VDDA')
    pmos(row, w, l, pcas, ib, 'VDDA')
    w, l = sizes['off']
    pmos(row, w, l, ib, 'PDB_H', 'VDDA')


def tia_rows(rows):
    p = 'tia.'
    vref, iin, out, ib = 'VREF', 'IIN', 'VTIA_D', 'IB_TIA'
    nbias, pcas, tail, fold1, fold2 = p + 'nbias', p + 'pcas', p + 'tail', p + 'fold1', p + 'fold2'
    mirror, first, comp = p + 'mirror', p + 'first', p + 'comp'

    row = Row('tia_pair')
    w, l, ng = TIA['pair']
    finger = w / ng
    interleave(row, 'ABBA' * (ng // 4), {
        'A': lambda: nmos(row, 2 * finger, l, fold1, iin, tail, ng=2),
        'B': lambda: nmos(row, 2 * finger, l, fold2, vref, tail, ng=2),
    }, lambda: dummy(row, 'n', finger, l))
    w, l, ng = TIA['tail']
    nmos(row, w, l, tail, nbias, 'VSSA', ng=ng)
    rows.append(row)

    row = Row('tia_nmos')
    w, l, ng = TIA['out']
    nmos(row, w, l, out, first, 'VSSA', ng=ng)
    w, l = TIA['mirror']
    dummy(row, 'n', w, l)
    nmos(row, w, l, mirror, mirror, 'VSSA')
    nmos(row, w, l, first, mirror, 'VSSA')
    dummy(row, 'n', w, l)
    w, l = TIA['nbias']
    nmos(row, w, l, nbias, nbias, 'VSSA')
    w, l = TIA['pcas']
    nmos(row, w, l, pcas, pcas, 'VSSA')
    w, l = TIA['off']
    nmos(row, w, l, nbias, 'PD_H', 'VSSA')
    nmos(row, w, l, first, 'PD_H', 'VSSA')
    nmos(row, w, l, pcas, 'PD_H', 'VSSA')
    rows.append(row)

    row = Row('tia_pmos')
    folded_pmos(row, TIA, ib, fold1, fold2, out, mirror, first, pcas, nbias)
    rows.append(row)

    row = Row('tia_res')
    w, length, segments = TIA['rf']
    rppd(row, w, length, segments, iin, 'VTIA')
    w, length, segments = FRONT_RES['rdc']
    rppd(row, w, length, segments, iin, 'INT2')
    w, length, segments = TIA['rz']
    rppd(row, w, length, segments, comp, first)
    rows.append(row)
    return [(TIA['cc'], out, comp), (TIA['cf'], iin, 'VTIA')]


def integrator_rows(rows, name, inn, out, ib, zero):
    p = name + '.'
    vref = 'VREF'
    nbias, pcas, tail, fold1, fold2 = p + 'nbias', p + 'pcas', p + 'tail', p + 'fold1', p + 'fold2'
    mirror, first, comp = p + 'mirror', p + 'first', p + 'comp'

    row = Row(name + '_nmos')
    w, l, ng = INTEGRATOR['pair']
    finger = w / ng
    interleave(row, 'ABBA' * (ng // 4), {
        'A': lambda: nmos(row, 2 * finger, l, fold1, inn, tail, ng=2),
        'B': lambda: nmos(row, 2 * finger, l, fold2, vref, tail, ng=2),
    }, lambda: dummy(row, 'n', finger, l))
    w, l, ng = INTEGRATOR['tail']
    nmos(row, w, l, tail, nbias, 'VSSA', ng=ng)
    w, l, ng = INTEGRATOR['out']
    nmos(row, w, l, out, first, 'VSSA', ng=ng)
    w, l = INTEGRATOR['mirror']
    nmos(row, w, l, mirror, mirror, 'VSSA')
    nmos(row, w, l, first, mirror, 'VSSA')
    w, l = INTEGRATOR['nbias']
    nmos(row, w, l, nbias, nbias, 'VSSA')
    w, l = INTEGRATOR['pcas']
    nmos(row, w, l, pcas, pcas, 'VSSA')
    w, l = INTEGRATOR['off']
    nmos(row, w, l, nbias, 'PD_H', 'VSSA')
    nmos(row, w, l, first, 'PD_H', 'VSSA')
    nmos(row, w, l, pcas, 'PD_H', 'VSSA')
    rows.append(row)

    row = Row(name + '_pmos')
    folded_pmos(row, INTEGRATOR, ib, fold1, fold2, out, mirror, first, pcas, nbias)
    w, length, segments = zero
    rppd(row, w, length, segments, comp, first)
    rows.append(row)
    side, count = INTEGRATOR['cc']
    return [(side, out, comp)] * count


def bias_row(rows):
    row = Row('bias')
    w, l = BIAS['pref']
    pmos(row, w, l, 'IB_DCL', 'IB_DCL', 'VDDA')
    pmos(row, w, l, 'nbias', 'IB_DCL', 'VDDA')
    w, l = BIAS['off']
    pmos(row, w, l, 'IB_DCL', 'PDB_H', 'VDDA')
    row.space(2.0)
    w, l = BIAS['nbias']
    dummy(row, 'n', w, l)
    nmos(row, w, l, 'nbias', 'nbias', 'VSSA')
    w, l = BIAS['sink_int2']
    nmos(row, w, l, 'ib_int2', 'nbias', 'VSSA')
    w, l = BIAS['sink_red1']
    nmos(row, w, l, 'ib_red1', 'nbias', 'VSSA')
    w, l = BIAS['sink_red2']
    nmos(row, w, l, 'ib_red2', 'nbias', 'VSSA')
    w, l = BIAS['sink_int1']
    nmos(row, w, l, 'ib_int1', 'nbias', 'VSSA')
    w, l = BIAS['nbias']
    dummy(row, 'n', w, l)
    w, l = BIAS['off']
    nmos(row, w, l, 'nbias', 'PD_H', 'VSSA')
    w, l = BIAS['park_switch']
    nmos(row, w, l, 'parkn', 'FSR_H', 'nbias')
    nmos(row, w, l, 'parkn', 'FSRB_H', 'VSSA')
    rows.append(row)


def switch_rows(rows):
    for kind in 'np':
        row = Row('switch_' + kind)
        for name, a, b, on, onb, wn, wp in SWITCHES:
            w = wn if kind == 'n' else wp
            ng = max(1, round(w / SWITCH_FINGER))
            mos(row, kind, w, SWITCH_L, ng, a, on if kind == 'n' else onb, b,
                'VSSA' if kind == 'n' else 'VDDA')
        for name, a, on, onb, wn, wp in DUMMIES:
            w = wn if kind == 'n' else wp
            ng = max(1, round(w / SWITCH_FINGER))
            mos(row, kind, w, SWITCH_L, ng, a, onb if kind == 'n' else on, a,
                'VSSA' if kind == 'n' else 'VDDA')
        rows.append(row)
    row = Row('track_res')
    w, length, segments = FRONT_RES['track1']
    rppd(row, w, length, segments, 'INT1', 'TRACK1')
    w, length, segments = FRONT_RES['track2']
    rppd(row, w, length, segments, 'INT2', 'TRACK2')
    rows.append(row)


def reducer_rows(rows, name, red_in, out, ib, gate, gate_d, sizes):
    p = name + '.'
    vref, hold, holdrep = 'VREF', p + 'hold', p + 'holdrep'
    tail, load = p + 'amp.tail', p + 'amp.load'
    sum_, divide, copy = p + 'sum', p + 'divide', p + 'copy'
    replica, cancel = p + 'replica', p + 'cancel'
    ratio, fingers = sizes['ratio'], sizes['fingers']
    uw, ul = sizes['unit']

    # amplifier and bias sources
    row = Row(name + '_pmos')
    w, l = REDUCER_AMP['tail']
    pmos(row, w, l, tail, ib, 'VDDA')
    w, l = REDUCER_AMP['pair']
    interleave(row, 'ABBA', {
        'A': lambda: pmos(row, w / 2, l, load, vref, tail, b=tail),
        'B': lambda: pmos(row, w / 2, l, gate_d, hold, tail, b=tail),
    }, lambda: dummy(row, 'p', w / 2, l))
    w, l = sizes['bias']
    interleave(row, 'ABRRBA', {
        'A': lambda: pmos(row, w / 2, l, hold, ib, 'VDDA'),
        'B': lambda: pmos(row, w / 2, l, holdrep, ib, 'VDDA'),
        'R': lambda: pmos(row, w / 2, l, ib, ib, 'VDDA'),
    }, lambda: dummy(row, 'p', w / 2, l))
    w, l = REDUCER_CORE['follow']
    pmos(row, w, l, sum_, gate, hold, b=hold)
    pmos(row, w, l, replica, gate, holdrep, b=holdrep)
    w, l = sizes['mirror']
    pmos(row, w, l, copy, copy, 'VDDA')
    pmos(row, w, l, out, copy, 'VDDA')
    w, l = REDUCER_CORE['off']
    pmos(row, w, l, ib, 'PDB_H', 'VDDA')
    pmos(row, w, l, copy, 'PDB_H', 'VDDA')
    pmos(row, w, l, gate, 'PDB_H', hold)
    rows.append(row)

    # divide unit inside the diode, cancel unit inside the replica; each half of the diode is
    # drawn in pieces of sizes['piece'] fingers with ties between them
    finger = uw * ratio / fingers
    half, piece = fingers // 2, sizes['piece']
    assert half % piece == 0 and (fingers - half) % piece == 0
    for part, drain, unit_drain, cascode_out, cascode_node in (
            ('divide', sum_, divide, copy, divide), ('cancel', replica, cancel, out, cancel)):
        row = Row(f'{name}_{part}')
        dummy(row, 'n', finger, ul)
        for _ in range(half // piece):
            nmos(row, finger * piece, ul, drain, drain, 'VSSA', ng=piece)
        nmos(row, uw, ul, unit_drain, drain, 'VSSA')
        for _ in range((fingers - half) // piece):
            nmos(row, finger * piece, ul, drain, drain, 'VSSA', ng=piece)
        dummy(row, 'n', finger, ul)
        w, l = REDUCER_CORE['cascode']
        nmos(row, w, l, cascode_out, vref, cascode_node)
        rows.append(row)
    row = Row(name + '_nmos')
    w, l = REDUCER_AMP['load']
    nmos(row, w, l, load, load, 'VSSA')
    nmos(row, w, l, gate_d, load, 'VSSA')
    w, l = REDUCER_CORE['off']
    nmos(row, w, l, replica, 'PD_H', 'VSSA')
    nmos(row, w, l, sum_, 'PD_H', 'VSSA')
    nmos(row, w, l, gate, 'PD_H', hold)
    rows.append(row)

    return [(REDUCER_AMP['cgate'], gate_d, 'VSSA')], (red_in, hold)


def park_rows(rows):
    p = 'park.'
    lefta, leftb, srca, srcb, down = p + 'lefta', p + 'leftb', p + 'srca', p + 'srcb', p + 'down'
    row = Row('park')
    w, l = PARK['pair']
    interleave(row, 'AB', {
        'A': lambda: nmos(row, w, l, lefta, 'VREF', srca),
        'B': lambda: nmos(row, w, l, leftb, 'VTIA', srcb),
    }, lambda: dummy(row, 'n', w, l))
    w, l = PARK['tail']
    nmos(row, w, l, srca, 'parkn', 'VSSA')
    nmos(row, w, l, srcb, 'parkn', 'VSSA')
    w, l = PARK['mirror']
    nmos(row, w, l, down, down, 'VSSA')
    nmos(row, w, l, 'PARK_D', down, 'VSSA')
    row.space(2.0)
    pmos(row, w, l, lefta, lefta, 'VDDA')
    pmos(row, w, l, 'PARK_D', lefta, 'VDDA')
    pmos(row, w, l, leftb, leftb, 'VDDA')
    pmos(row, w, l, down, leftb, 'VDDA')
    w, l = BIAS['park_switch']
    pmos(row, w, l, lefta, 'FSR_H', 'VDDA')
    pmos(row, w, l, leftb, 'FSR_H', 'VDDA')
    nmos(row, w, l, down, 'FSRB_H', 'VSSA')
    rows.append(row)
    return srca, srcb


def resistor_rows(rows, red1, red2, park):
    w, length, segments = REDUCER_CORE['rin']
    row = Row('reducer_res')
    rppd(row, w, length, segments, *red1)
    rppd(row, w, length, segments, *red2)
    rows.append(row)
    row = Row('park_res')
    w, length, segments = PARK['rdeg']
    rppd(row, w, length, segments, *park, kind='rhigh')
    rows.append(row)


def cap_rows(caps):
    rows = []
    side, count = FRONT_CAPS['c2park']
    for part in range(3):
        row = Row(f'c2park{part}')
        cap_array(row, side, count // 3, 'PARK2', 'TRACK2')
        rows.append(row)
    row = Row('c1park')
    side, count = FRONT_CAPS['c1park']
    cap_array(row, side, count, 'PARK1', 'TRACK1')
    rows.append(row)
    compensation = [cap for cap in caps if cap[0] == INTEGRATOR['cc'][0]]
    for part in range(2):
        row = Row(f'compensation{part}')
        for side, top_plate, bottom_plate in compensation[part * 3:part * 3 + 3]:
            cmim(row, side, top_plate, bottom_plate)
        if part == 1:
            cmim(row, FRONT_CAPS['czpark'], 'PARKZ', 'TRACK1')
        rows.append(row)
    row = Row('small_caps')
    cmim(row, FRONT_CAPS['c2fast'], 'SUM2', 'INT2')
    cmim(row, FRONT_CAPS['c1fast'], 'SUM1', 'INT1')
    cmim(row, FRONT_CAPS['czfast'], 'SUM2', 'INT1')
    for side, top_plate, bottom_plate in caps:
        if side != INTEGRATOR['cc'][0]:
            cmim(row, side, top_plate, bottom_plate)
    rows.append(row)
    return rows


# ASSEMBLY
def stack_column(rows, x0, y_top, avoid=()):
    """Place rows top-down from y_top, each with its channel of net tracks underneath.

    Tracks of both columns meet the spine from opposite sides, so a channel is moved down
    until it shares no height with a channel of the other column (avoid).
    """
    placed = []
    y = y_top
    for row in rows:
        bbox = row.cell.dbbox()
        nets = sorted({pin[0] for pin in row.pins})
        while True:
            base = round((y - bbox.top) / 0.005) * 0.005
            first = base + bbox.bottom - 1.5
            band = (first - len(nets) * TRACK, first + TRACK)
            if not any(band[0] < high and low < band[1] for low, high in avoid):
                break
            y -= 1.0
        top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(x0, base)))
        tracks = {net: first - i * TRACK for i, net in enumerate(nets)}
        placed.append((row, x0, base, tracks, band))
        y = first - len(nets) * TRACK - ROW_GAP
    return placed, y


def route(placed, spine):
    spans = {}
    for row, x0, base, tracks, _ in placed:
        for net, x, y, layer in row.pins:
            x, y = x0 + x, base + y
            ty = tracks[net]
            if layer == 'm3':
                box(top, 'm3', x - WIRE / 2, ty - 0.2, x + WIRE / 2, y)
                via(top, 'via3', x, ty)
            else:
                box(top, 'm5', x - 0.3, ty - 0.2, x + 0.3, y)
                via(top, 'via4', x, ty)
        for net, ty in tracks.items():
            xs = [x0 + pin[1] for pin in row.pins if pin[0] == net]
            if net in spine:
                xs.append(spine[net])
                via(top, 'via3', spine[net], ty)
                spans.setdefault(net, []).append(ty)
            box(top, 'm4', min(xs) - 0.2, ty - WIRE / 2, max(xs) + 0.2, ty + WIRE / 2)
    for net, ys in spans.items():
        x = spine[net]
        box(top, 'm3', x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)
        if net in PORTS:
            box(top, 'm3pin', x - WIRE / 2, max(ys) - 0.15, x + WIRE / 2, max(ys) + 0.15)
            top.shapes(index['m3pin']).insert(pya.DText(net, x, max(ys) - 0.15))


def build(path):
    left = []
    caps = tia_rows(left)
    caps += integrator_rows(left, 'int1', 'SUM1', 'INT1_D', 'ib_int1', INT1_ZERO)
    caps += integrator_rows(left, 'int2', 'SUM2', 'INT2_D', 'ib_int2', INT2_ZERO)
    bias_row(left)
    switch_rows(left)
    gate_cap, red1 = reducer_rows(left, 'red1', 'RED1_IN', 'SUM1', 'ib_red1', 'GATE1', 'GATE1_D', RED1)
    caps += gate_cap
    gate_cap, red2 = reducer_rows(left, 'red2', 'INT1', 'SUM2', 'ib_red2', 'GATE2', 'GATE2_D', RED2)
    caps += gate_cap
    park = park_rows(left)
    resistor_rows(left, red1, red2, park)
    right = cap_rows(caps)

    # nets that leave their row get a spine between the two columns
    rows_of = {}
    for row in left + right:
        for pin in row.pins:
            rows_of.setdefault(pin[0], set()).add(row.name)
    global_nets = sorted(net for net, names in rows_of.items() if len(names) > 1 or net in PORTS)
    width = max(row.cell.dbbox().right for row in left)
    spine_x0 = width + 5.0
    spine = {net: spine_x0 + i * TRACK for i, net in enumerate(global_nets)}
    right_x0 = spine_x0 + len(global_nets) * TRACK + 5.0

    placed_left, _ = stack_column(left, 0.0, 0.0)
    placed_right, _ = stack_column(right, right_x0, 0.0, [entry[4] for entry in placed_left])
    route(placed_left + placed_right, spine)
    blocks = [(row.name, row.cell.dbbox().moved(x0, base)) for row, x0, base, _, _ in placed_left + placed_right]
    top.flatten(1, True)
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    layout.write(path)
    print(f'{path}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')
    return blocks


if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else 'build/layout/frontend.gds')
