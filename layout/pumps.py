import os
import sys

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout')
sys.path[:0] = [KIT + '/python', KIT + '/python/pycell4klayout-api/source/python']

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# finger width and length (um) and finger count of the devices in cells/pumps.spice, by name or by kind

DEVICES = {
    # reference core and start-up
    'mn_core1': (4.0, 0.5, 2), 'mn_core2': (4.0, 0.5, 16), 'mp_core1': (2.0, 0.5, 2), 'mp_core2': (2.0, 0.5, 2),
    'mn_start_sense': (4.0, 0.5, 2), 'mn_start_kick': (0.5, 0.5, 1), 'mp_start': (0.15, 0.5, 1),
    'mn_switch': (0.5, 0.13, 1), 'mp_switch': (1.0, 0.13, 1),
    'mp_iref': (2.0, 0.5, 4), 'mp_iref_in': (2.0, 0.5, 4),
    'mn_ref': (0.5, 0.5, 10), 'mn_pt_feed': (0.5, 0.5, 2), 'mp_pt': (1.0, 0.5, 2),

    # proportional pump
    'mp_pp': (2.4, 0.3, {'fixed': 16, 'b4': 16, 'b3': 8, 'b2': 4, 'b1': 2, 'b0': 1, 'rep': 1}),
    'mp_pp_sw': (2.0, 0.13, {'fixed': 16, 'b4': 16, 'b3': 8, 'b2': 4, 'b1': 2, 'b0': 1, 'rep': 1}),
    'mn_pn': (2.6, 0.5, {'fixed': 32, 'b4': 32, 'b3': 16, 'b2': 8, 'b1': 4, 'b0': 2, 'rep': 2}),
    'mn_pn_sw': (2.6, 0.13, {'fixed': 16, 'b4': 16, 'b3': 8, 'b2': 4, 'b1': 2, 'b0': 1, 'rep': 1}),
    'mp_up_p': (3.0, 0.13, 12), 'mn_dn_p': (1.5, 0.13, 8),
    'mp_rep_p': (1.2, 0.13, 1), 'mn_rep_p': (0.4, 0.13, 1),
    'mn_otarp_tail': (0.5, 0.5, 1), 'mn_otarp_in': (1.0, 0.5, 2), 'mp_otarp_load': (2.0, 0.5, 2),
    'mp_otarp_tail': (1.0, 0.5, 1), 'mp_otarp_in': (2.0, 0.5, 2), 'mn_otarp_load': (1.0, 0.5, 2),
    'mn_otap_tail': (0.5, 0.5, 80), 'mn_otap_in': (1.0, 0.5, 2), 'mp_otap_load': (2.0, 0.5, 8),
    'mp_otap_tail': (1.0, 0.5, 80), 'mp_otap_in': (2.0, 0.5, 2), 'mn_otap_load': (1.0, 0.5, 8),

    # integral pump
    'mn_in_ref': (1.0, 1.0, 10),
    'mp_ip': (1.0, 0.5, {'fixed': 24, 'b4': 24, 'b3': 12, 'b2': 6, 'b1': 3, 'rep': 96}),
    'mp_ip_b0': (0.75, 0.5, 2),
    'mp_ip_sw': (1.0, 0.13, {'fixed': 16, 'b4': 16, 'b3': 8, 'b2': 4, 'b1': 2, 'b0': 1, 'rep': 64}),
    'mn_in': (1.0, 1.0, {'fixed': 16, 'b4': 16, 'b3': 8, 'b2': 4, 'b1': 2, 'b0': 1, 'rep': 64}),
    'mn_in_sw': (0.5, 0.13, {'fixed': 16, 'b4': 16, 'b3': 8, 'b2': 4, 'b1': 2, 'b0': 1, 'rep': 64}),
    'mp_up_i': (1.0, 0.13, 8), 'mn_dn_i': (0.5, 0.13, 8),
    'mn_drv_up_i': (1.0, 0.13, 1), 'mp_drv_up_i': (1.5, 0.13, 2), 'mn_drv_upd_i': (1.0, 0.13, 1),
    'mp_drv_upd_i': (1.5, 0.13, 2), 'mn_drv_dn_i': (1.0, 0.13, 2), 'mp_drv_dn_i': (3.0, 0.13, 2),
    'mn_drv_dnd_i': (1.0, 0.13, 2), 'mp_drv_dnd_i': (3.0, 0.13, 2),
    'mp_rep_i': (1.0, 0.13, 16), 'mn_rep_i': (0.5, 0.13, 16),
    'mn_otari_tail': (0.5, 0.5, 2), 'mn_otari_in': (1.0, 0.5, 2), 'mp_otari_load': (2.0, 0.5, 2),
    'mp_otari_tail': (1.0, 0.5, 2), 'mp_otari_in': (2.0, 0.5, 2), 'mn_otari_load': (0.5, 2.0, 1),
    'mn_otai_tail': (0.5, 0.5, 10), 'mn_otai_in': (1.0, 1.0, 16), 'mp_otai_load': (2.0, 0.5, 40),
    'mp_otai_tail': (1.0, 0.5, 10), 'mp_otai_in': (2.0, 1.0, 8), 'mn_otai_load': (1.0, 0.5, 6),

    # calibration legs
    'mn_pc_feed': (2.6, 0.5, 2), 'mp_pc': (2.0, 0.5, 5), 'mp_nc_feed': (2.0, 0.5, 5), 'mn_nc': (2.75, 0.5, 6),
    'mn_pci_feed': (0.5, 0.5, 1), 'mp_pci': (1.0, 0.5, 5), 'mp_leg': (1.0, 0.13, 1),
}

# resistor segment lengths (um) and counts, capacitor sides (um)
RESISTORS = {'r_core_sil': ('rsil', 41.5, 16), 'r_core_filter': ('rppd', 38.5, 2), 'r_gate_pn': ('rppd', 40.0, 1),
             'r_comp_i': ('rppd', 19.0, 1)}
CAPACITORS = {'c_core_filter': 26.0, 'c_iref': 20.0, 'c_gate_pn': 30.0, 'c_comp_p': 52.0, 'c_dummy_p': 58.0,
              'c_comp_i': 26.0, 'c_dummy_i': 36.0, 'c_gate_in': 20.0}

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
    'pSD': (14, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'NWell': (31, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'Metal2.pin': (10, 2), 'Metal3.pin': (30, 2),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('pumps')
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
kit_cells = {}
canvas = top


def size(device):
    width, length, _ = DEVICES[device]
    return width, length


def count(device):
    return DEVICES[device][2]


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


def rect(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    canvas.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def place(pcell, params, x, y):
    key = (pcell, tuple(sorted(params.items())))
    if key not in kit_cells:
        kit_cells[key] = layout.create_cell(pcell, 'SG13_dev', params)
    canvas.insert(db.CellInstArray(kit_cells[key].cell_index(), db.Trans(um(x), um(y))))


def text(name, label, x, y):
    canvas.shapes(layer[name]).insert(db.Text(label, db.Trans(um(x), um(y))))


# vias

def via1(x, y):
    x, y = snap(x), snap(y)
    rect('Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect('Metal1', x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    x, y = snap(x), snap(y)
    rect('Via2', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    x, y = snap(x), snap(y)
    rect('Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# bands: a row of devices in a cell of its own, with metal2 tracks above for drains and sources
# and below for gates, placed and joined once every band is drawn

WIDE = {'VDD': 1.2, 'VSS': 1.2, 'VP': 0.9, 'src_pp': 0.2, 'src_pn': 0.2, 'src_ip': 0.2, 'src_in': 0.2}

# every femtofarad on a steering source node takes charge from a pulse, so these nets run on a
# metal3 track straight over their row's diffusion, with no riser and no neighbour, and the two
# rows of a DAC are joined by a short metal3 jumper
QUIET = ('src_pp', 'src_pn', 'src_ip', 'src_in')

# the detector drives these lines, and load on them moves the pulse edges that the integral pump
# turns into charge, so they keep room to their neighbours in every channel
EDGES = ('UP', 'UPB', 'DN', 'DNB')

# the integral switch gates swing in opposite directions in pairs, so their tracks keep apart too
SWITCH_GATES = ('gate_up_i', 'gate_upd_i', 'gate_dn_i', 'gate_dnd_i')
APART = EDGES + SWITCH_GATES

bands = []


class Band:
    def __init__(self, group, kind, top_nets, bottom_nets, height):
        global canvas
        self.group = group
        self.kind = kind
        self.height = height
        self.cell = layout.create_cell(f'{group}_{len(bands)}')
        canvas = self.cell
        bands.append(self)
        self.tracks = {}
        self.drops = {}
        self.gaps = []
        self.origin = None
        self.mirror = False
        y_track = 0.0
        previous = None
        for net in reversed(bottom_nets):
            width = WIDE.get(net, 0.3)
            if net in APART and previous not in APART:
                y_track += 0.9
            y_track += width / 2
            self.tracks[('bottom', net)] = (y_track, width)
            y_track += width / 2 + 0.3 + (1.5 if net in SWITCH_GATES else 0.6 if net in APART else 0.0)
            previous = net
        self.y_low = -1.0
        self.y_device = y_track + 0.7
        y_track = self.y_device + height + 1.1
        for net in top_nets:
            width = WIDE.get(net, 0.3)
            if net in QUIET:
                self.tracks[('top', net)] = (self.y_device + 0.25, width)
                continue
            y_track += width / 2
            self.tracks[('top', net)] = (y_track, width)
            y_track += width / 2 + 0.3 + (0.6 if net in APART else 0.0)
        self.y_high = y_track + 0.7
        self.x_low = None
        self.x_high = None

    def drop(self, side, net, x, y):
        y_track, width = self.tracks[(side, net)]
        rect('Metal1', x - 0.08, y, x + 0.08, y_track)
        via1(x, y_track)
        if net in QUIET:
            rect('Metal2', x - 0.145, y_track - 0.25, x + 0.145, y_track + 0.25)
            via2(x, y_track)
        self.drops.setdefault((side, net), []).append(x)

    def span(self, x0, x1):
        self.x_low = x0 if self.x_low is None else min(self.x_low, x0)
        self.x_high = x1 if self.x_high is None else max(self.x_high, x1)

    def place(self, x, y, mirror=False):
        self.origin = (snap(x), snap(y))
        self.mirror = mirror

    def insert(self):
        rotation = db.Trans.M0 if self.mirror else db.Trans.R0
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(rotation, um(self.origin[0]), um(self.origin[1]))))

    def gx(self, x):
        return self.origin[0] + x

    def gy(self, y):
        return self.origin[1] + (-y if self.mirror else y)

    def box(self):
        ya, yb = sorted((self.gy(self.y_low), self.gy(self.y_high)))
        return self.gx(self.x_low - 1.2), ya, self.gx(self.x_high + 1.2), yb


# transistor fingers: a list of (left, gate, right) nets, joined where neighbours share a net

def pair(drain, gate, source):
    return [(drain, gate, source), (source, gate, drain)]


def one(drain, gate, source):
    return [(drain, gate, source)]


BREAK = [None]


def fingers(band, x, kind, width, length, plan):
    global canvas
    canvas = band.cell
    pcell = {'n': 'nmos', 'p': 'pmos'}[kind]
    rail = {'n': 'VSS', 'p': 'VDD'}[kind]
    segments = []
    fresh = True
    for finger in plan:
        if finger is None:
            fresh = True
            continue
        last = None if fresh else segments[-1][-1][2]
        left, gate, right = finger
        if left == last:
            segments[-1].append(finger)
        elif right == last:
            segments[-1].append((right, gate, left))
        else:
            segments.append([finger])
        fresh = False

    spacing = 0.14 if width < 0.3 else 0.11
    pitch = 0.16 + 2 * spacing + length
    shift = max(0.0, (0.3 - width) / 2)
    y_pad = band.y_device - 0.43
    y_dummy = band.y_device + max(width, 0.3) + 0.18
    for segment in segments:
        band.span(x, x)

        # dummy gates at both ends of every diffusion
        poly_gate(band, x + 0.15 + length / 2, length, y_pad, y_dummy, rail)
        x += 0.3 + length
        count = len(segment)
        place(pcell, {'w': f'{width * count:.3f}u', 'l': f'{length:.3f}u', 'ng': count}, x, band.y_device)
        active_top = band.y_device + max(width, 0.3)
        columns = [segment[0][0]] + [finger[2] for finger in segment]
        for index, net in enumerate(columns):
            band.drop('top', net, x + 0.15 + index * pitch, active_top - 0.05)
        for index, finger in enumerate(segment):
            x_gate = x + 0.15 + 0.08 + spacing + length / 2 + index * pitch
            poly_gate(band, x_gate, length, y_pad, band.y_device - 0.17 + shift, finger[1])
            if index and segment[index - 1][1] == finger[1]:
                rect('GatPoly', x_gate - pitch, y_pad - 0.15, x_gate, y_pad + 0.15)
        x += 0.3 + count * pitch
        poly_gate(band, x + 0.15 + length / 2, length, y_pad, y_dummy, rail)
        x += 0.3 + length
        band.span(x, x)
        band.gaps.append(x + 0.4)
        x += 0.8
    return x


def device(band, x, name, plan, kind=None):
    width, length = size(name)
    return fingers(band, x, kind or name[1], width, length, plan)


def poly_gate(band, x, length, y_pad, y_top, net):
    pad = max(length, 0.3)
    rect('GatPoly', x - length / 2, y_pad, x + length / 2, y_top)
    rect('GatPoly', x - pad / 2, y_pad - 0.15, x + pad / 2, y_pad + 0.15)
    contact(x, y_pad)
    rect('Metal1', x - 0.08, y_pad - 0.13, x + 0.08, y_pad + 0.13)
    band.drop('bottom', net, x, y_pad)


# resistors in series, joined alternately at the top and the bottom

def resistors(band, x, name, first, last):
    global canvas
    canvas = band.cell
    pcell, length, count = RESISTORS[name]
    heads = {'rppd': (0.13, 0.43), 'rsil': (0.07, 0.33)}[pcell]
    y0 = band.y_device
    for index in range(count):
        place(pcell, {'w': '0.5u', 'l': f'{length:.3f}u'}, x + index * 1.5, y0)
    for index in range(count - 1):
        if index % 2 == 0:
            ya, yb = y0 + length + heads[0], y0 + length + heads[1]
        else:
            ya, yb = y0 - heads[1], y0 - heads[0]
        rect('Metal1', x + index * 1.5 + 0.02, ya, x + index * 1.5 + 1.98, yb)
    band.drop('bottom', first, x + 0.25, y0 - heads[0] - 0.05)
    x_last = x + (count - 1) * 1.5 + 0.25
    if count % 2:
        band.drop('top', last, x_last, y0 + length + heads[0] + 0.05)
    else:
        band.drop('bottom', last, x_last, y0 - heads[0] - 0.05)
    band.span(x, x + (count - 1) * 1.5 + 0.5)
    return x + count * 1.5 + 1.0


# guard rings inside a band, and the tap ring around a band or a pair of bands

def guard(band, x0, x1, height):
    global canvas
    canvas = band.cell
    rail = {'n': 'VSS', 'p': 'VDD'}[band.kind]
    xa, xb = x0 - 1.0, x1 + 1.0
    ya, yb = band.y_device - 1.4, band.y_device + height + 0.9
    for side in ((xa, ya, xb, ya + 0.4), (xa, yb - 0.4, xb, yb), (xa, ya, xa + 0.4, yb), (xb - 0.4, ya, xb, yb)):
        rect('Activ', *side)
        if band.kind == 'n':
            rect('pSD', side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    for x in (xa + 0.2, xb - 0.2):
        rect('Metal1', x - 0.2, ya, x + 0.2, yb)
        steps = int((yb - ya - 0.4) / 0.5)
        for step in range(steps + 1):
            contact(x, ya + 0.2 + (yb - ya - 0.4) * step / steps)
        band.drop('top', rail, x, yb - 0.2)

    # risers and gate stubs cross the top and the bottom, which take contacts only in the gaps between diffusions
    for x in band.gaps:
        if x0 + 1.0 < x < x1 - 1.0:
            for y in (ya + 0.2, yb - 0.2):
                contact(x, y)
                rect('Metal1', x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    band.span(xa, xb)


def guarded(band, x, name, plan):
    x_group = x + 1.6
    x = device(band, x_group, name, plan)
    guard(band, x_group, x - 0.8, size(name)[0])
    return x + 1.6


def ring(members):
    kind = members[0].kind
    net = {'n': 'VSS', 'p': 'VDD'}[kind]
    boxes = [member.box() for member in members]
    x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    for member in members:
        member.ring = (x0, y0, x1, y1, net)
    width = 0.4
    for xa, ya, xb, yb in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                           (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect('Activ', xa, ya, xb, yb)
        rect('Metal1', xa, ya, xb, yb)
        if kind == 'n':
            rect('pSD', xa - 0.1, ya - 0.1, xb + 0.1, yb + 0.1)
        along_x = (xb - xa) > (yb - ya)

        # the long sides take the corners' contacts
        start, stop = (xa, xb) if along_x else (ya + 0.5, yb - 0.5)
        steps = int((stop - start - 0.4) / 0.5)
        for step in range(steps + 1):
            t = start + 0.2 + (stop - start - 0.4) * step / max(steps, 1)
            if along_x:
                contact(t, (ya + yb) / 2)
            else:
                contact((xa + xb) / 2, t)
    if kind == 'p':
        rect('NWell', x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


# finger orders

def centroid(units):
    keyed = []
    for unit, number in units:
        keyed += [((index + 0.5) / number, unit) for index in range(number)]
    return [unit for key, unit in sorted(keyed, key=lambda item: item[0])]


def flat(units):
    return [finger for unit in units for finger in unit]


def inputs(out_a, gate_a, tail, out_b, gate_b):
    return one(out_a, gate_a, tail) + one(tail, gate_b, out_b) + one(out_b, gate_b, tail) + one(tail, gate_a, out_a)


def split_dac(counts):
    """Units of each bit over two rows, a quarter at each end of each row and the rest in the centres."""
    rows = [dict(side={}, centre=[]) for _ in range(2)]
    for bit, number in counts.items():
        pairs, single = divmod(number, 2)
        quarter, extra = divmod(pairs, 4)
        for row in rows:
            row['side'][bit] = quarter
        if extra >= 2:
            row = min(rows, key=lambda row: sum(row['side'].values()))
            row['side'][bit] += 1
            extra -= 2
        for _ in range(extra):
            min(rows, key=lambda row: len(row['centre']))['centre'].append((bit, 2))
        if single:
            min(rows, key=lambda row: len(row['centre']))['centre'].append((bit, 1))
    return rows


def dac_half(row, drain, gate, source):
    units = [(pair(drain, gate, source(bit)), number) for bit, number in row['side'].items() if number]
    return centroid(units)


def dac_centre(row, drain, gate, source):
    plan = []
    for bit, number in row['centre']:
        plan += (pair if number == 2 else one)(drain, gate, source(bit))
    return plan


def steering(out, on, off, source, dummy, number):
    """A steering pair with number fingers on each side in common-centroid order: the main switch
    in two halves around its dummy-side twin, each in a diffusion of its own, so that the two
    gates meet only at the diffusion breaks."""
    def side(left, gate, fingers):
        plan = []
        for _ in range(fingers):
            plan += one(left, gate, source) if len(plan) % 2 == 0 else one(source, gate, left)
        return plan
    return side(out, on, number // 2) + BREAK + side(dummy, off, number) + BREAK + side(out, on, number - number // 2)


bits = ['fixed', 'b4', 'b3', 'b2', 'b1', 'b0']


# integral pump: amplifier nmos, switches, nmos dac pair, pmos dac pair, switches, amplifier pmos

i_amps_n = Band('integral', 'n',
                ['otai_an', 'otai_tn', 'dummy_i', 'otai_ap', 'otari_an', 'otari_tn', 'amp_out_i', 'otari_ap', 'VSS'],
                ['VI', 'VSS', 'dummy_i', 'otai_ap', 'replica_i', 'otari_ap'], 1.0)
pair_inputs = inputs('otai_an', 'VI', 'otai_tn', 'dummy_i', 'dummy_i')
x = 1.6
x = device(i_amps_n, x, 'mn_otai_in', (pair_inputs + BREAK) * (count('mn_otai_in') // 2))
mirror = pair('VSS', 'otai_ap', 'otai_ap') + pair('VSS', 'otai_ap', 'dummy_i')
plan = mirror + BREAK + mirror + BREAK + mirror + inputs('otari_an', 'replica_i', 'otari_tn', 'amp_out_i', 'VI')
x = device(i_amps_n, x, 'mn_otai_load', plan)
x = device(i_amps_n, x, 'mn_otari_load', one('otari_ap', 'otari_ap', 'VSS') + one('VSS', 'otari_ap', 'amp_out_i'))
guard(i_amps_n, 1.6, x - 0.8, 1.0)

i_switch_n = Band('integral', 'n',
                  ['rep_in', 'replica_i', 'VSS'] + [f'in_{bit}_s' for bit in bits + ['rep']] + ['otai_tn', 'otari_tn'],
                  ['VSS', 'VDD', 'iref_cp', 'ITRIM4', 'ITRIM3', 'ITRIM2', 'ITRIM1', 'ITRIM0'], 0.5)
x = device(i_switch_n, 0.0, 'mn_rep_i', pair('rep_in', 'VDD', 'replica_i') * (count('mn_rep_i') // 2))
plan = []
for bit, number in count('mn_in_sw').items():
    gate = 'VDD' if bit in ('fixed', 'rep') else f'ITRIM{bit[1:]}'
    plan += one(f'in_{bit}_s', gate, 'VSS') if number == 1 else pair('VSS', gate, f'in_{bit}_s') * (number // 2)
x = device(i_switch_n, x, 'mn_in_sw', plan)
plan = pair('VSS', 'iref_cp', 'otai_tn') * (count('mn_otai_tail') // 2) + pair('VSS', 'iref_cp', 'otari_tn')
x = device(i_switch_n, x + 2.0, 'mn_otai_tail', plan)


def dac_pair(group, kind, unit, counts, top_nets, bottom_nets, drain, gate, source, height, rows):
    """Two rows of DAC units with their halves in common-centroid order, aligned one above the
    other; each row has its centre units between the halves and its own parts before and after."""
    split = split_dac(counts)
    bands_of_pair = [Band(group, kind, row.get('top', top_nets), row.get('bottom', bottom_nets), height) for row in rows]
    starts = []
    for band, row in zip(bands_of_pair, rows):
        x = 1.6
        for part in row.get('before', []):
            x = part(band, x)
        starts.append(x)
    for band, row, half_row in zip(bands_of_pair, rows, split):
        half = dac_half(half_row, drain, gate, source)
        x = device(band, max(starts), unit, flat(half) + dac_centre(half_row, drain, gate, source) + row.get('centre', []))
        for part in row.get('centre_parts', []):
            x = part(band, x)
        x = device(band, x, unit, flat(half[::-1]))
        for part in row.get('after', []):
            x = part(band, x)
    return bands_of_pair


def units(name, plan):
    return lambda band, x: device(band, x, name, plan)


def steered(name, plan):
    return lambda band, x: guarded(band, x, name, plan)


def diode_split(unit, total):
    pairs = total // 2
    return [unit * (pairs // 2), unit * (pairs - pairs // 2)]


# inverters of the integral switch gates, beside the steering pairs: their nmos halves in the
# nmos steering row and their pmos halves in the pmos one, which stands next to it

DRIVERS = (('dn', 'gate_dn_i', 'DNB'), ('dnd', 'gate_dnd_i', 'DN'), ('up', 'gate_up_i', 'UP'),
           ('upd', 'gate_upd_i', 'UPB'))


def segment_length(name):
    width, length = size(name)
    pitch = 0.16 + 2 * (0.14 if width < 0.3 else 0.11) + length
    return 2 * (0.3 + length) + 0.3 + count(name) * pitch + 0.8


DRIVER_PITCH = 1.0 + max(segment_length(f'm{kind}_drv_{name}_i') for kind in 'np' for name, out, gate in DRIVERS)


def drivers(kind):
    rail = {'n': 'VSS', 'p': 'VDD'}[kind]

    # each inverter in a slot of its own at the same pitch in both rows, so that its drain lies
    # right above or below its other half and the four gate jumpers stand apart
    def draw(band, x):
        for index, (name, out, gate) in enumerate(DRIVERS):
            device_name = f'm{kind}_drv_{name}_i'
            plan = []
            for _ in range(count(device_name)):
                plan += one(out, gate, rail) if len(plan) % 2 == 0 else one(rail, gate, out)
            device(band, x + index * DRIVER_PITCH, device_name, plan)
        return x + len(DRIVERS) * DRIVER_PITCH
    return draw


# the left column's rows end at the channel on their right, so the steering pair and its drivers
# sit at the right end of the first row, beyond the replica units at both ends of each row

replica = units('mn_in', pair('rep_in', 'gate_in', 'in_rep_s') * (count('mn_in')['rep'] // 8))
dac_counts = {bit: number for bit, number in count('mn_in').items() if bit != 'rep'}
switch_gates = list(SWITCH_GATES)
top_nets = (['src_in', 'dummy_i', 'VSS', 'VI', 'gate_in', 'rep_in'] + [f'in_{bit}_s' for bit in bits + ['rep']]
            + switch_gates)
diodes = diode_split(pair('VSS', 'gate_in', 'gate_in'), count('mn_in_ref'))
steer = steered('mn_dn_i', steering('VI', 'gate_dn_i', 'gate_dnd_i', 'src_in', 'dummy_i', count('mn_dn_i')))
dac_n = dac_pair('integral', 'n', 'mn_in', dac_counts, top_nets,
                 ['gate_dn_i', 'gate_dnd_i', 'UP', 'UPB', 'DN', 'DNB', 'gate_in', 'VSS'],
                 'src_in', 'gate_in', lambda bit: f'in_{bit}_s', max(size('mn_in')[0], size('mn_dn_i')[0]),
                 [dict(before=[replica], centre=diodes[0], after=[replica, steer, drivers('n')]),
                  dict(before=[replica], centre=diodes[1], after=[replica], top=[net for net in top_nets if net not in switch_gates + ['VI', 'dummy_i']],
                       bottom=['gate_in', 'VSS'])])


# the b0 unit has narrower fingers, so it sits in a diffusion of its own
def narrow_b0(band, x):
    return device(band, x, 'mp_ip_b0', pair('src_ip', 'gate_pi', 'ip_b0_s') * (count('mp_ip_b0') // 2))


replica = units('mp_ip', pair('rep_ip', 'gate_pi', 'ip_rep_s') * (count('mp_ip')['rep'] // 8))
dac_counts = {bit: number for bit, number in count('mp_ip').items() if bit != 'rep'}
top_nets = (['src_ip', 'dummy_i', 'VDD', 'VI', 'rep_ip'] + [f'ip_{bit}_s' for bit in bits + ['rep']]
            + switch_gates)
steer = steered('mp_up_i', steering('VI', 'gate_up_i', 'gate_upd_i', 'src_ip', 'dummy_i', count('mp_up_i')))
dac_p = dac_pair('integral', 'p', 'mp_ip', dac_counts, top_nets,
                 ['gate_up_i', 'gate_upd_i', 'UP', 'UPB', 'DN', 'DNB', 'gate_pi', 'VDD'],
                 'src_ip', 'gate_pi', lambda bit: f'ip_{bit}_s', max(size('mp_ip')[0], size('mp_up_i')[0]),
                 [dict(before=[replica], after=[replica, steer, drivers('p')]),
                  dict(before=[replica], centre_parts=[narrow_b0], after=[replica], top=[net for net in top_nets if net not in switch_gates + ['VI', 'dummy_i']],
                       bottom=['gate_pi', 'VDD'])])

i_switch_p = Band('integral', 'p',
                  ['rep_ip', 'VDD'] + [f'ip_{bit}_s' for bit in bits + ['rep']] + ['otai_tp', 'otari_tp', 'replica_i'],
                  ['VDD', 'VSS', 'gate_pt'] + [f'itrim_b{bit}' for bit in range(4, -1, -1)], 1.0)
x = device(i_switch_p, 0.0, 'mp_rep_i', pair('rep_ip', 'VSS', 'replica_i') * (count('mp_rep_i') // 2))
plan = []
for bit, number in count('mp_ip_sw').items():
    gate = 'VSS' if bit in ('fixed', 'rep') else f'itrim_b{bit[1:]}'
    plan += one(f'ip_{bit}_s', gate, 'VDD') if number == 1 else pair('VDD', gate, f'ip_{bit}_s') * (number // 2)
x = device(i_switch_p, x, 'mp_ip_sw', plan)
plan = pair('VDD', 'gate_pt', 'otai_tp') * (count('mp_otai_tail') // 2) + pair('VDD', 'gate_pt', 'otari_tp')
x = device(i_switch_p, x + 2.0, 'mp_otai_tail', plan)

# the pmos half of the dummy buffer and the replica amplifier in two bands, each about as wide as
# the DAC rows
amps_top = ['otai_tp', 'otari_tp', 'otai_ap', 'otai_an', 'otari_ap', 'amp_out_i', 'otari_an', 'dummy_i', 'VDD']
amps_bottom = ['VDD', 'VI', 'gate_pt', 'dummy_i', 'otai_an', 'replica_i', 'otari_an']
mirror = pair('VDD', 'otai_an', 'otai_an') + pair('VDD', 'otai_an', 'dummy_i')
groups_of_mirror = count('mp_otai_load') // 4
i_amps_p = Band('integral', 'p', amps_top, amps_bottom, 2.0)
pair_inputs = inputs('otai_ap', 'VI', 'otai_tp', 'dummy_i', 'dummy_i')
x = device(i_amps_p, 1.6, 'mp_otai_in', (pair_inputs + BREAK) * (count('mp_otai_in') // 2))
x = device(i_amps_p, x, 'mp_otai_load', (mirror * 2 + BREAK) * (groups_of_mirror // 2))
guard(i_amps_p, 1.6, x - 0.8, 2.0)
i_amps_p2 = Band('integral', 'p', amps_top, amps_bottom, 2.0)
plan = (mirror * 2 + BREAK) * (groups_of_mirror - groups_of_mirror // 2)
plan += inputs('otari_ap', 'replica_i', 'otari_tp', 'amp_out_i', 'VI')
plan += pair('VDD', 'otari_an', 'otari_an') + pair('VDD', 'otari_an', 'amp_out_i')
x = device(i_amps_p2, 1.6, 'mp_otai_load', plan)
guard(i_amps_p2, 1.6, x - 0.8, 2.0)


# proportional pump: amplifiers and tails, nmos dac pair, pmos dac pair

p_amps_n = Band('proportional', 'n',
                ['otap_an', 'otap_tn', 'dummy_p', 'otap_ap', 'otarp_an', 'otarp_tn', 'gate_pp', 'otarp_ap', 'VSS'],
                ['VP', 'VSS', 'dummy_p', 'otap_ap', 'replica_p', 'otarp_ap', 'VDD', 'gate_pp'], 1.0)
plan = inputs('otap_an', 'VP', 'otap_tn', 'dummy_p', 'dummy_p')
mirror = pair('VSS', 'otap_ap', 'otap_ap') + pair('VSS', 'otap_ap', 'dummy_p')
plan += mirror * 2 + BREAK + mirror * 2
plan += inputs('otarp_an', 'replica_p', 'otarp_tn', 'gate_pp', 'VP')
plan += pair('VSS', 'otarp_ap', 'otarp_ap') + pair('VSS', 'otarp_ap', 'gate_pp')
x = device(p_amps_n, 1.6, 'mn_otap_load', plan)
guard(p_amps_n, 1.6, x - 0.8, 1.0)

# reference diode among the dummy buffer tails
p_tails = Band('proportional', 'n',
               ['otap_tn', 'iref_cp', 'gate_pt', 'otarp_tn', 'gate_pci', 'gate_pc', 'VSS'], ['VSS', 'iref_cp'], 2.6)
tail = pair('VSS', 'iref_cp', 'otap_tn')
ref = pair('VSS', 'iref_cp', 'iref_cp')
blocks = count('mn_ref') // 2
per_block = count('mn_otap_tail') // 2 // blocks
plan = tail * (per_block // 2) + (ref + tail * per_block) * (blocks - 1) + ref + tail * (per_block - per_block // 2)
x = device(p_tails, 0.0, 'mn_ref', plan)
plan = one('gate_pci', 'iref_cp', 'VSS') + pair('VSS', 'iref_cp', 'gate_pt') + one('VSS', 'iref_cp', 'otarp_tn')
x = device(p_tails, x, 'mn_ref', plan)
x = device(p_tails, x, 'mn_pc_feed', pair('VSS', 'iref_cp', 'gate_pc'))

p_tails_p = Band('proportional', 'p', ['otap_tp', 'otarp_tp', 'gate_pt', 'VDD'], ['VDD', 'gate_pt'], 1.0)
tail = pair('VDD', 'gate_pt', 'otap_tp')
half = count('mp_otap_tail') // 4
plan = tail * half + pair('VDD', 'gate_pt', 'gate_pt') + tail * half + one('VDD', 'gate_pt', 'otarp_tp')
x = device(p_tails_p, 0.0, 'mp_otap_tail', plan)

p_amps_p = Band('proportional', 'p',
                ['otap_tp', 'otarp_tp', 'otap_ap', 'dummy_p', 'otap_an', 'otarp_ap', 'gate_pp', 'otarp_an', 'VDD'],
                ['VP', 'VDD', 'dummy_p', 'otap_an', 'replica_p', 'otarp_an'], 2.0)
plan = inputs('otap_ap', 'VP', 'otap_tp', 'dummy_p', 'dummy_p')
mirror = pair('VDD', 'otap_an', 'otap_an') + pair('VDD', 'otap_an', 'dummy_p')
plan += mirror * 2 + BREAK + mirror * 2
plan += inputs('otarp_ap', 'replica_p', 'otarp_tp', 'gate_pp', 'VP')
plan += pair('VDD', 'otarp_an', 'otarp_an') + pair('VDD', 'otarp_an', 'gate_pp')
x = device(p_amps_p, 1.6, 'mp_otap_load', plan)
guard(p_amps_p, 1.6, x - 0.8, 2.0)


def trim_switches(name, rail, on, gate_of, source):
    plan = []
    for bit, number in count(name).items():
        gate = on if bit in ('fixed', 'rep') else gate_of(bit)
        plan += one(source(bit), gate, rail) if number == 1 else pair(rail, gate, source(bit)) * (number // 2)
    return plan


def rep_unit(drain, gate, source, number):
    return (pair if number == 2 else one)(drain, gate, source)


# the right column's rows start at the channel on their left, so the steering pair leads the
# first row and the switches trail the second

dac_counts = {bit: number for bit, number in count('mn_pn').items() if bit != 'rep'}
top_nets = ['src_pn', 'dummy_p', 'VSS', 'VP', 'rep_pn', 'replica_p'] + [f'pn_{bit}_s' for bit in bits + ['rep']]
steer = steered('mn_dn_p', steering('VP', 'DN', 'DNB', 'src_pn', 'dummy_p', count('mn_dn_p')))
switches = units('mn_pn_sw', trim_switches('mn_pn_sw', 'VSS', 'VDD', lambda bit: f'PTRIM{bit[1:]}', lambda bit: f'pn_{bit}_s'))
prop_n = dac_pair('proportional', 'n', 'mn_pn', dac_counts, top_nets,
                  ['DN', 'DNB', 'gate_pn', 'VSS', 'VDD'] + [f'PTRIM{bit}' for bit in range(4, -1, -1)],
                  'src_pn', 'gate_pn', lambda bit: f'pn_{bit}_s', max(size('mn_pn')[0], size('mn_dn_p')[0]),
                  [dict(before=[steer]),
                   dict(centre=rep_unit('rep_pn', 'gate_pn', 'pn_rep_s', count('mn_pn')['rep']),
                        after=[lambda band, x: device(band, x + 2.0, 'mn_rep_p', one('replica_p', 'VDD', 'rep_pn')),
                               switches])])

dac_counts = {bit: number for bit, number in count('mp_pp').items() if bit != 'rep'}
top_nets = ['src_pp', 'dummy_p', 'VDD', 'VP', 'rep_pp', 'replica_p'] + [f'pp_{bit}_s' for bit in bits + ['rep']]
steer = steered('mp_up_p', steering('VP', 'UPB', 'UP', 'src_pp', 'dummy_p', count('mp_up_p')))
switches = units('mp_pp_sw', trim_switches('mp_pp_sw', 'VDD', 'VSS', lambda bit: f'ptrim_b{bit[1:]}', lambda bit: f'pp_{bit}_s'))
prop_p = dac_pair('proportional', 'p', 'mp_pp', dac_counts, top_nets,
                  ['UP', 'UPB', 'gate_pp', 'VDD', 'VSS'] + [f'ptrim_b{bit}' for bit in range(4, -1, -1)],
                  'src_pp', 'gate_pp', lambda bit: f'pp_{bit}_s', max(size('mp_pp')[0], size('mp_up_p')[0]),
                  [dict(before=[steer]),
                   dict(centre=rep_unit('pp_rep_s', 'gate_pp', 'rep_pp', count('mp_pp')['rep']),
                        after=[lambda band, x: device(band, x + 2.0, 'mp_rep_p', one('replica_p', 'VSS', 'rep_pp')),
                               switches])])


# reference core, start-up, series resistors, control inverters and calibration legs

core_n = Band('bias', 'n', ['core_gate_n', 'core_gate_p', 'core_degen', 'start', 'enb', 'VSS'],
              ['VSS', 'core_gate_n', 'start', 'enb', 'EN'], 4.0)
plan = pair('core_degen', 'core_gate_n', 'core_gate_p') * 4
plan += pair('VSS', 'core_gate_n', 'core_gate_n') + pair('core_degen', 'core_gate_n', 'core_gate_p') * 4
plan += pair('VSS', 'core_gate_n', 'start')
x = device(core_n, 0.0, 'mn_core2', plan)
x = device(core_n, x + 1.0, 'mn_start_kick', one('core_gate_p', 'start', 'VSS'))
plan = one('start', 'enb', 'VSS') + one('VSS', 'enb', 'core_gate_n') + one('enb', 'EN', 'VSS')
x = device(core_n, x + 1.0, 'mn_switch', plan)

core_p = Band('bias', 'p',
              ['core_gate_n', 'core_gate_p', 'iref_cp', 'gate_in', 'start_mid', 'start', 'enb', 'VDD', 'core_gate_pf'],
              ['VDD', 'core_gate_p', 'core_gate_pf', 'enb', 'EN'], 2.0)
plan = pair('VDD', 'core_gate_pf', 'gate_in') + pair('VDD', 'core_gate_pf', 'iref_cp')
plan += pair('VDD', 'core_gate_p', 'core_gate_n') + pair('VDD', 'core_gate_p', 'core_gate_p')
plan += pair('VDD', 'core_gate_pf', 'iref_cp') + pair('VDD', 'core_gate_pf', 'gate_in')
x = device(core_p, 0.0, 'mp_iref', plan)
x = device(core_p, x + 1.0, 'mp_start', one('VDD', 'enb', 'start_mid') + one('start_mid', 'enb', 'start'))
plan = one('core_gate_p', 'EN', 'VDD') + one('VDD', 'EN', 'enb')
x = device(core_p, x + 1.0, 'mp_switch', plan)

res = Band('bias', 'n', ['gate_pn', 'VSS', 'iref_cp', 'gate_pi'],
           ['VSS', 'core_degen', 'core_gate_p', 'core_gate_pf', 'iref_cp', 'amp_out_i', 'VDD', 'gate_pp'], 42.0)
x = resistors(res, 0.0, 'r_core_sil', 'core_degen', 'VSS')
x = resistors(res, x + 2.0, 'r_core_filter', 'core_gate_p', 'core_gate_pf')
x = resistors(res, x + 2.0, 'r_gate_pn', 'iref_cp', 'gate_pn')
x = resistors(res, x + 2.0, 'r_comp_i', 'amp_out_i', 'gate_pi')

controls = [('ptrim_b4', 'PTRIM4'), ('ptrim_b3', 'PTRIM3'), ('ptrim_b2', 'PTRIM2'), ('ptrim_b1', 'PTRIM1'),
            ('ptrim_b0', 'PTRIM0'), ('itrim_b4', 'ITRIM4'), ('itrim_b3', 'ITRIM3'), ('itrim_b2', 'ITRIM2'),
            ('itrim_b1', 'ITRIM1'), ('itrim_b0', 'ITRIM0'), ('calp_up_b', 'CALP_UP'), ('cali_up_b', 'CALI_UP')]
outs = [out for out, _ in controls]
ins = [name for _, name in controls]
logic_n = Band('bias', 'n', outs + ['gate_nc', 'calp_dn_s', 'VP', 'VSS'],
               ['VSS'] + ins + ['gate_nc', 'CALP_DN'], 2.75)
logic_p = Band('bias', 'p',
               outs + ['gate_pc', 'gate_nc', 'calp_up_s', 'VP', 'VDD', 'VI', 'cali_up_s', 'gate_pci'],
               ['VDD'] + ins + ['gate_pc', 'gate_pci', 'calp_up_b', 'cali_up_b', 'VSS'], 2.0)
for band, rail, name in ((logic_n, 'VSS', 'mn_switch'), (logic_p, 'VDD', 'mp_switch')):
    plan = []
    for (out_a, in_a), (out_b, in_b) in zip(controls[0::2], controls[1::2]):
        plan += one(out_a, in_a, rail) + one(rail, in_b, out_b)
    band.x_controls = device(band, 0.0, name, plan)

plan = pair('VSS', 'gate_nc', 'gate_nc') * 3 + one('VSS', 'gate_nc', 'calp_dn_s')
x = device(logic_n, logic_n.x_controls + 2.0, 'mn_nc', plan)
x = fingers(logic_n, x, 'n', 1.0, 0.13, one('VP', 'CALP_DN', 'calp_dn_s'))

plan = (pair('VDD', 'gate_pc', 'gate_pc') + pair('VDD', 'gate_pc', 'gate_nc')) * 2 + one('VDD', 'gate_pc', 'gate_pc')
plan += one('gate_nc', 'gate_pc', 'VDD') + one('VDD', 'gate_pc', 'calp_up_s')
x = device(logic_p, logic_p.x_controls + 2.0, 'mp_pc', plan)
plan = pair('VDD', 'gate_pci', 'gate_pci') * 2 + one('VDD', 'gate_pci', 'gate_pci')
plan += one('VDD', 'gate_pci', 'cali_up_s')
x = device(logic_p, x, 'mp_pci', plan)
x = device(logic_p, x, 'mp_leg', one('VP', 'calp_up_b', 'calp_up_s') + one('VI', 'cali_up_b', 'cali_up_s'))


# floorplan: the integral pump and the reference core left of the channel, the proportional pump
# and the control inverters right of it, each column's bands stacked from the bottom

GAP = 2.5
canvas = top

COLUMNS = {
    'left': [i_amps_n, i_switch_n, dac_n[::-1], dac_p, i_switch_p, i_amps_p, i_amps_p2, core_n, core_p, res],
    'right': [p_amps_n, p_tails, prop_n[::-1], prop_p, p_amps_p, p_tails_p, logic_n, logic_p],
}

# the steering rows of the two DACs of each pump face each other, each proportional pair stands
# level with the integral one, and the pmos switch band turns its drains towards its DAC rows
LEVEL = {id(prop_n[1]): dac_n[1], id(prop_p[0]): dac_p[0]}
MIRRORED = {id(i_switch_p)}
JUMPED = {id(band): net for rows, net in ((dac_n, 'src_in'), (dac_p, 'src_ip'), (prop_n, 'src_pn'), (prop_p, 'src_pp'))
          for band in rows}


def stack(items):
    y = 0.0
    for item in items:
        if isinstance(item, list):
            lower, upper = item
            if id(lower) in LEVEL:
                partner = LEVEL[id(lower)]
                y = max(y, partner.box()[1])
            lower.place(0.0, y + lower.y_high, mirror=True)
            upper.place(0.0, lower.gy(lower.y_low) + 0.5 - upper.y_low)
            y = upper.gy(upper.y_high) + GAP
        elif id(item) in MIRRORED:
            item.place(0.0, y + item.y_high, mirror=True)
            y = item.gy(item.y_low) + GAP
        else:
            item.place(0.0, y - item.y_low)
            y = item.gy(item.y_high) + GAP


for items in COLUMNS.values():
    stack(items)


# tracks by net and height; every net with more than one track takes a metal3 line in the channel
# between the columns, over the span of its tracks if it stays in one group and over all of them if not

tracks = {}
for band in bands:
    for (side, net), xs in band.drops.items():
        y_local, width = band.tracks[(side, net)]
        entry = tracks.setdefault((net, round(band.gy(y_local), 3)), dict(width=width, drops=[], group=band.group))
        entry['drops'].append((band, xs))

for side, items in COLUMNS.items():
    for item in items:
        for band in (item if isinstance(item, list) else [item]):
            band.side = side
for entry in tracks.values():
    entry['side'] = entry['drops'][0][0].side

LINE_WIDE = {'VDD': 3.0, 'VSS': 3.0, 'VP': 1.5}

# lines kept further from their neighbours: the detector lines, the steering source nodes and
# the integral pump's high-impedance nodes, which take charge straight into VI
SPACED = EDGES + tuple(QUIET) + ('VI', 'gate_pi', 'replica_i', 'dummy_i')

# VI and VP stand between the supply lines at the left of the middle, away from their dummies
SHIELDED = ('VSS', 'VI', 'VDD', 'VP')

groups = {}
for (net, y), entry in tracks.items():
    groups.setdefault(net, {}).setdefault(entry['group'], []).append((y, entry['width'], entry['side']))
spans = []
for net, by_group in groups.items():
    if len(by_group) > 1:
        parts = [(None, [track for group_tracks in by_group.values() for track in group_tracks])]
    else:
        parts = list(by_group.items())
    for group, group_tracks in parts:
        if len(group_tracks) > 1 and net not in QUIET + tuple(switch_gates):
            low = min(y - width / 2 for y, width, side in group_tracks)
            high = max(y + width / 2 for y, width, side in group_tracks)
            sides = {side for y, width, side in group_tracks}
            middle = len(sides) > 1 or net in SHIELDED
            spans.append((low, high, net, group, 1 if middle else {'left': 0, 'right': 2}[sides.pop()]))

# left-edge packing: lines of the left column's nets nearest it, those of both columns in the
# middle, and a line shares a slot with earlier lines of its width and side that end below it
slots = []
line_of = {}
def rank(span):
    low, high, net, group, order = span
    return order, SHIELDED.index(net) if net in SHIELDED else len(SHIELDED), net not in EDGES, low


for low, high, net, group, order in sorted(spans, key=rank):
    width = LINE_WIDE.get(net, 0.3)
    for slot in slots:
        if slot['width'] == width and slot['order'] == order and slot['high'] + 1.0 < low:
            break
    else:
        slot = dict(width=width, order=order, high=None, spaced=False, lines=[])
        slots.append(slot)
    slot['high'] = high
    slot['spaced'] |= net in SPACED
    slot['lines'].append((net, group, low, high))

x_left = -1.5
x = x_left + 1.5
spaced = False
for slot in slots:
    x += (1.0 if slot['spaced'] or spaced else 0.4) + slot['width'] / 2
    spaced = slot['spaced']
    for net, group, low, high in slot['lines']:
        line_of[(net, group)] = (x, slot['width'], low, high)
    x += slot['width'] / 2
x_right = x + 1.5


def line(net, group):
    return line_of.get((net, None)) or line_of.get((net, group))


for side, items in COLUMNS.items():
    for item in items:
        members = item if isinstance(item, list) else [item]
        if side == 'left':
            x = x_left - 1.5 - max(member.x_high + 1.2 for member in members)
        else:
            x = x_right + 1.5 - min(member.x_low - 1.2 for member in members)
        for member in members:
            member.place(x, member.origin[1], member.mirror)
            member.insert()
        ring(members)

for entry in tracks.values():
    entry['xs'] = [band.gx(x) for band, xs in entry['drops'] for x in xs]


# source-node jumpers between the rows of each DAC, at the middle of the units they share

def via3(x, y):
    x, y = snap(x), snap(y)
    rect('Via3', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


for items in COLUMNS.values():
    for item in items:
        if isinstance(item, list):
            net = JUMPED[id(item[0])]
            ends = []
            for member in item:
                y_local, width = member.tracks[('top', net)]
                ends.append((member.gy(y_local), sorted(member.gx(x) for x in member.drops[('top', net)])))
            common = sorted(set(ends[0][1]) & set(ends[1][1]))
            middle = common[len(common) // 2]
            rect('Metal3', middle - 0.1, ends[0][0], middle + 0.1, ends[1][0])


# the integral switch gates take a metal3 jumper each at their drivers' drains, beyond the steering
# pairs and their source-node tracks, in place of a channel line

for net in switch_gates:
    found = [(y, entry) for (name, y), entry in tracks.items() if name == net]
    drains = [band.gx(x) for y, entry in found for band, xs in entry['drops'] for x in band.drops.get(('top', net), [])]
    x_jump = min(drains)
    for y, entry in found:
        entry['xs'].append(x_jump)
        via2(x_jump, y)
    heights = [y for y, entry in found]
    rect('Metal3', x_jump - 0.1, min(heights) - 0.15, x_jump + 0.1, max(heights) + 0.15)


# mim capacitors over the columns' outer parts, each plate taken by a via stack to a metal2 track
# of its own net

placed = {'left': [], 'right': []}


def capacitor(name, side, y, top_net, bottom_net):
    extent = CAPACITORS[name]
    column = [band.box() for band in bands if band.side == side]
    overlapping = [box for box in placed[side] if box[1] < y + extent + 1.0 and box[3] > y - 1.0]
    if side == 'left':
        x = max([min(box[0] for box in column) + 1.0] + [box[2] + 1.0 for box in overlapping])
        x_plate, x_top, x_bottom = x + extent, x + extent + 3.0, x + extent + 1.6
        placed[side].append((x, y, x_top + 0.85, y + extent))
    else:
        x = min([max(box[2] for box in column) - 1.0] + [box[0] - 1.0 for box in overlapping]) - extent
        x_plate, x_top, x_bottom = x, x - 3.0, x - 1.6
        placed[side].append((x_top - 0.85, y, x + extent, y + extent))
    if x_top < x_right + 1.5 if side == 'right' else x_top > x_left - 1.5:
        raise ValueError(f'{name} finds no room beside the {side} column at {y:.1f} um')
    x_top, x_bottom = snap(x_top), snap(x_bottom)
    place('cmim', {'w': f'{extent:.2f}u', 'l': f'{extent:.2f}u'}, x, y)
    y_top = reach_track(top_net, side, x_top, y + 1.2, y + extent - 1.2)
    y_bottom = reach_track(bottom_net, side, x_bottom, y + 0.5, y + extent - 0.5)
    small_stack(x_bottom, y_bottom)
    rect('Metal5', x_bottom - 0.3, y_bottom - 0.3, x_plate, y_bottom + 0.3)
    small_stack(x_top, y_top)
    rect('TopVia1', x_top - 0.21, y_top - 0.21, x_top + 0.21, y_top + 0.21)
    if side == 'left':
        rect('TopMetal1', x_plate - 1.0, y_top - 0.85, x_top + 0.85, y_top + 0.85)
    else:
        rect('TopMetal1', x_top - 0.85, y_top - 0.85, x_plate + 1.0, y_top + 0.85)


def reach_track(net, side, x, low, high):
    for (name, y), entry in sorted(tracks.items(), key=lambda item: item[0][1]):
        if name == net and low <= y <= high and entry['side'] == side:
            entry['xs'].append(x)
            return y
    raise ValueError(f'no {net} track between {low:.1f} and {high:.1f} um')


def small_stack(x, y):
    x, y = snap(x), snap(y)
    via2(x, y)
    rect('Metal3', x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect('Via3', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect('Metal4', x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect('Via4', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect('Metal5', x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def facing(side, near, extent, top_net, bottom_net):
    """Lowest edge for a capacitor with a track of each plate's net in the column's bands within
    its side, clear of the capacitors placed on that side where it can be, and nearest the height
    given."""
    heights = {net: [y for (name, y), entry in tracks.items() if name == net and entry['side'] == side]
               for net in (top_net, bottom_net)}
    options = []
    for y_top in heights[top_net]:
        for y_bottom in heights[bottom_net]:
            for y in (y_top - 1.3, y_top - extent + 1.3, y_bottom - 0.6, y_bottom - extent + 0.6):
                if y + 1.2 <= y_top <= y + extent - 1.2 and y + 0.5 <= y_bottom <= y + extent - 0.5:
                    options.append(y)

    def crowded(y):
        return any(box[1] < y + extent + 1.0 and box[3] > y - 1.0 for box in placed[side])
    return min(options, key=lambda y: (crowded(y), abs(y + extent / 2 - near)))


def capacitor_near(name, band, top_net, bottom_net):
    y = facing(band.side, (band.box()[1] + band.box()[3]) / 2, CAPACITORS[name], top_net, bottom_net)
    capacitor(name, band.side, y, top_net, bottom_net)


capacitor_near('c_comp_i', dac_p[1], 'gate_pi', 'replica_i')
capacitor_near('c_dummy_i', i_switch_n, 'dummy_i', 'VSS')
capacitor_near('c_gate_in', dac_n[0], 'gate_in', 'VSS')
capacitor_near('c_dummy_p', p_tails, 'dummy_p', 'VSS')
capacitor_near('c_comp_p', p_amps_p, 'gate_pp', 'VDD')
capacitor_near('c_gate_pn', prop_n[1], 'gate_pn', 'VSS')
capacitor_near('c_core_filter', core_p, 'core_gate_pf', 'VDD')
capacitor_near('c_iref', res, 'iref_cp', 'VSS')


# tracks, vias to the lines and to the rings; the right column's tracks cross the channel on
# metal4, so that they never meet the left column's metal2 tracks there

def vias_across(width):
    number = max(1, int((width - 0.1) / 0.5))
    return [(index - (number - 1) / 2) * 0.5 for index in range(number)]


for band in bands:
    x0, y0, x1, y1, net = band.ring
    x_ring = x1 - 0.2 if band.side == 'left' else x0 + 0.2
    for side in ('bottom', 'top'):
        if (side, net) in band.drops:
            y_track, width = band.tracks[(side, net)]
            y_track = band.gy(y_track)
            for dy in vias_across(width):
                via1(x_ring, y_track + dy)
            tracks[(net, round(y_track, 3))]['xs'].append(x_ring)


x_turn = x_right + 0.5
for (net, y_track), entry in tracks.items():
    width, xs = entry['width'], entry['xs']
    x0, x1 = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45)
    found = line(net, entry['group'])
    if found and entry['side'] == 'left':
        x_line, line_width = found[:2]
        x1 = max(x1, x_line + line_width / 2)
        for dx in vias_across(line_width):
            for dy in vias_across(width):
                via2(x_line + dx, y_track + dy)
    elif found:
        x_line, line_width = found[:2]
        x0 = min(x0, x_turn - 0.3)
        rect('Metal3', x_turn - 0.3, y_track - width / 2, x_turn + 0.3, y_track + width / 2)
        rect('Metal4', x_line - line_width / 2, y_track - width / 2, x_turn + 0.3, y_track + width / 2)
        for dy in vias_across(width):
            via2(x_turn, y_track + dy)
            via3(x_turn, y_track + dy)
            for dx in vias_across(line_width):
                via3(x_line + dx, y_track + dy)
    rect('Metal3' if net in QUIET else 'Metal2', x0, y_track - width / 2, x1, y_track + width / 2)

for (net, group), (x_line, width, low, high) in line_of.items():
    rect('Metal3', x_line - width / 2, low, x_line + width / 2, high)


# ports

def label(net):
    for (name, group), (x_line, width, low, high) in line_of.items():
        if name == net:
            rect('Metal3.pin', x_line - width / 2, high - 0.3, x_line + width / 2, high)
            text('Metal3.pin', net, x_line, high - 0.15)
            return
    for (name, y_track), entry in tracks.items():
        if name == net:
            x = min(entry['xs'])
            rect('Metal2.pin', x - 0.15, y_track - entry['width'] / 2, x + 0.15, y_track + entry['width'] / 2)
            text('Metal2.pin', net, x, y_track)
            return
    raise ValueError(f'port {net} reaches no track')


PORTS = ('VDD VSS EN UP UPB DN DNB VP VI PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0 '
         'PUMP_EN CALP_UP CALP_DN CALI_UP').split()
for net in PORTS:
    if net != 'PUMP_EN':
        label(net)

# PUMP_EN reaches no device, so it ends in a labelled stub below the channel
x_stub = (x_left + x_right) / 2
y_stub = min(low for x_line, width, low, high in line_of.values()) - 2.0
rect('Metal2', x_stub - 0.5, y_stub - 0.25, x_stub + 0.5, y_stub + 0.25)
rect('Metal2.pin', x_stub - 0.5, y_stub - 0.25, x_stub + 0.5, y_stub + 0.25)
text('Metal2.pin', 'PUMP_EN', x_stub, y_stub)

out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/pumps.gds'
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
box = top.dbbox()
print(f'{box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():,.0f} um2')
