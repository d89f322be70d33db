import os
import sys

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout')
sys.path[:0] = [KIT + '/python', KIT + '/python/pycell4klayout-api/source/python']

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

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


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


def rect(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def place(pcell, params, x, y):
    key = (pcell, tuple(sorted(params.items())))
    if key not in kit_cells:
        kit_cells[key] = layout.create_cell(pcell, 'SG13_dev', params)
    top.insert(db.CellInstArray(kit_cells[key].cell_index(), db.Trans(um(x), um(y))))


def text(name, label, x, y):
    top.shapes(layer[name]).insert(db.Text(label, db.Trans(um(x), um(y))))


# vias

def via1(x, y):
    rect('Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect('Metal1', x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    rect('Via2', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    rect('Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# channels of metal2 tracks above and below a band

WIDE = {'VDD': 1.2, 'VSS': 1.2, 'VP': 0.9, 'src_pp': 0.2, 'src_pn': 0.2, 'src_ip': 0.2, 'src_in': 0.2}

# every femtofarad on a steering source node takes charge from a pulse, so these tracks lie
# next to the devices with room to their neighbours
QUIET = {'src_pp', 'src_pn', 'src_ip', 'src_in'}

# the detector drives these lines, and load on them moves the pulse edges that the integral pump
# turns into charge, so they take the shortest place in every channel and in the spine
EDGES = ('UP', 'UPB', 'DN', 'DNB')


class Band:
    def __init__(self, kind, y, top_nets, bottom_nets, height):
        self.kind = kind
        self.tracks = {}
        self.drops = {}
        self.gaps = []
        self.ring = None
        y_track = y
        previous = None
        for net in reversed(bottom_nets):
            width = WIDE.get(net, 0.3)
            if net in EDGES and previous not in EDGES:
                y_track += 0.9
            y_track += width / 2
            self.tracks[('bottom', net)] = (y_track, width)
            y_track += width / 2 + 0.3 + (0.6 if net in EDGES else 0.0)
            previous = net
        self.y_low = y - 1.0
        self.y_device = y_track + 0.7
        y_track = self.y_device + height + 0.6
        for net in top_nets:
            width = WIDE.get(net, 0.3)
            y_track += width / 2
            self.tracks[('top', net)] = (y_track, width)
            y_track += width / 2 + 0.3 + (2.0 if net in QUIET else 0.0)
        self.y_high = y_track + 0.7
        self.x_low = None
        self.x_high = None

    def drop(self, side, net, x, y):
        y_track, width = self.tracks[(side, net)]
        rect('Metal1', x - 0.08, y, x + 0.08, y_track)
        via1(x, y_track)
        self.drops.setdefault((side, net), []).append(x)

    def span(self, x0, x1):
        self.x_low = x0 if self.x_low is None else min(self.x_low, x0)
        self.x_high = x1 if self.x_high is None else max(self.x_high, x1)


# transistor fingers: a list of (left, gate, right) nets, joined where neighbours share a net

def pair(drain, gate, source):
    return [(drain, gate, source), (source, gate, drain)]


def one(drain, gate, source):
    return [(drain, gate, source)]


BREAK = [None]


def fingers(band, x, kind, width, length, plan):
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


def poly_gate(band, x, length, y_pad, y_top, net):
    pad = max(length, 0.3)
    rect('GatPoly', x - length / 2, y_pad, x + length / 2, y_top)
    rect('GatPoly', x - pad / 2, y_pad - 0.15, x + pad / 2, y_pad + 0.15)
    contact(x, y_pad)
    rect('Metal1', x - 0.08, y_pad - 0.13, x + 0.08, y_pad + 0.13)
    band.drop('bottom', net, x, y_pad)


# resistors in series, joined alternately at the top and the bottom

def resistors(band, x, pcell, length, count, first, last):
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


# mim capacitors beside the bands, each plate taken by a via stack to a metal2 track of its own net

def capacitor(bands, x, y, size, top_net, bottom_net):
    place('cmim', {'w': f'{size:.2f}u', 'l': f'{size:.2f}u'}, x, y)
    x_top, x_bottom = x - 3.0, x - 1.6
    y_top = reach_track(bands, top_net, x_top, y + 1.2, y + size - 1.2)
    y_bottom = reach_track(bands, bottom_net, x_bottom, y + 0.5, y + size - 0.5)
    small_stack(x_bottom, y_bottom)
    rect('Metal5', x_bottom - 0.3, y_bottom - 0.3, x, y_bottom + 0.3)
    small_stack(x_top, y_top)
    rect('TopVia1', x_top - 0.21, y_top - 0.21, x_top + 0.21, y_top + 0.21)
    rect('TopMetal1', x_top - 0.85, y_top - 0.85, x + 1.0, y_top + 0.85)


def reach_track(bands, net, x, low, high):
    for band in bands:
        for side in ('bottom', 'top'):
            y_track = band.tracks.get((side, net), (None,))[0]
            if y_track is not None and low <= y_track <= high:
                band.drops.setdefault((side, net), []).append(x)
                return y_track
    raise ValueError(f'no {net} track between {low:.1f} and {high:.1f} um')


def small_stack(x, y):
    via2(x, y)
    rect('Metal3', x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect('Via3', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect('Metal4', x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect('Via4', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect('Metal5', x - 0.31, y - 0.31, x + 0.31, y + 0.31)


# guard rings and tracks out to the spine

def guard(band, x0, x1, height):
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


def ring(band, net):
    x0, x1 = band.x_low - 1.2, band.x_high + 1.2
    y0, y1 = band.y_low, band.y_high
    band.ring = (x0, y0, x1, y1, net)
    width = 0.4
    for xa, ya, xb, yb in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                           (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect('Activ', xa, ya, xb, yb)
        rect('Metal1', xa, ya, xb, yb)
        if band.kind == 'n':
            rect('pSD', xa - 0.1, ya - 0.1, xb + 0.1, yb + 0.1)
        along_x = (xb - xa) > (yb - ya)
        start, stop = (xa, xb) if along_x else (ya, yb)
        steps = int((stop - start - 0.4) / 0.5)
        for step in range(steps + 1):
            t = start + 0.2 + (stop - start - 0.4) * step / max(steps, 1)
            if along_x:
                contact(t, (ya + yb) / 2)
            else:
                contact((xa + xb) / 2, t)
    if band.kind == 'p':
        rect('NWell', x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


SPINE_WIDE = {'VDD': 3.0, 'VSS': 3.0, 'VP': 1.5}

# spine lines kept further from their neighbours: the detector lines, the steering source nodes
# and the integral pump's high-impedance nodes, which take charge straight into VI
SPACED = EDGES + tuple(QUIET) + ('VI', 'gate_pi', 'replica_i', 'dummy_i')


def finish(bands, first=EDGES + ('VSS', 'VP', 'VDD', 'VI')):
    count = {}
    for band in bands:
        for side, net in band.drops:
            count[net] = count.get(net, 0) + 1
    shared = [net for net in first if net in count]
    shared += [net for band in bands for side, net in band.drops if count[net] > 1 and net not in shared]
    shared = list(dict.fromkeys(shared))
    spine = {}
    x = min(band.x_low for band in bands) - 3.0
    for net in shared:
        width = SPINE_WIDE.get(net, 0.3)
        x -= width / 2
        spine[net] = (x, width)
        x -= width / 2 + (1.0 if net in SPACED else 0.4)
    reach = {}
    for band in bands:
        for (side, net), xs in band.drops.items():
            y_track, width = band.tracks[(side, net)]
            x0, x1 = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45)
            if net in spine:
                x_spine, spine_width = spine[net]
                x0 = x_spine - spine_width / 2
                for dx in vias_across(spine_width):
                    for dy in vias_across(width):
                        via2(x_spine + dx, y_track + dy)
                low, high = reach.get(net, (y_track, y_track))
                reach[net] = (min(low, y_track - width / 2), max(high, y_track + width / 2))
            rect('Metal2', x0, y_track - width / 2, x1, y_track + width / 2)
        if band.ring:
            x_ring, net = band.ring[0], band.ring[4]
            for side in ('bottom', 'top'):
                if (side, net) in band.drops:
                    y_track, width = band.tracks[(side, net)]
                    for dy in vias_across(width):
                        via1(x_ring + 0.2, y_track + dy)
    for net, (low, high) in reach.items():
        x_spine, width = spine[net]
        rect('Metal3', x_spine - width / 2, low, x_spine + width / 2, high)
    return spine, reach


def label(net, spine, reach, bands):
    if net in spine:
        x_spine, width = spine[net]
        high = reach[net][1]
        rect('Metal3.pin', x_spine - width / 2, high - 0.3, x_spine + width / 2, high)
        text('Metal3.pin', net, x_spine, high - 0.15)
        return
    for band in bands:
        for (side, name), xs in band.drops.items():
            if name == net:
                y_track, width = band.tracks[(side, name)]
                rect('Metal2.pin', min(xs) - 0.15, y_track - width / 2, min(xs) + 0.15, y_track + width / 2)
                text('Metal2.pin', net, min(xs), y_track)
                return


def vias_across(width):
    count = max(1, int((width - 0.1) / 0.5))
    return [(index - (count - 1) / 2) * 0.5 for index in range(count)]


# finger orders

def centroid(units):
    keyed = []
    for unit, count in units:
        keyed += [((index + 0.5) / count, unit) for index in range(count)]
    return [unit for key, unit in sorted(keyed, key=lambda item: item[0])]


def flat(units):
    return [finger for unit in units for finger in unit]


def inputs(out_a, gate_a, tail, out_b, gate_b):
    return one(out_a, gate_a, tail) + one(tail, gate_b, out_b) + one(out_b, gate_b, tail) + one(tail, gate_a, out_a)


# reference core and start-up

bits = ['fixed', 'b4', 'b3', 'b2', 'b1', 'b0']
GAP = 2.5

core_n = Band('n', 0.0, ['core_gate_n', 'core_gate_p', 'core_degen', 'start', 'enb', 'VSS'],
              ['VSS', 'core_gate_n', 'start', 'enb', 'EN', 'gate_pi', 'replica_i'], 4.0)
plan = pair('core_degen', 'core_gate_n', 'core_gate_p') * 4
plan += pair('VSS', 'core_gate_n', 'core_gate_n') + pair('core_degen', 'core_gate_n', 'core_gate_p') * 4
plan += pair('VSS', 'core_gate_n', 'start')
x = fingers(core_n, 0.0, 'n', 4.0, 0.5, plan)
x = fingers(core_n, x + 1.0, 'n', 0.5, 0.5, one('core_gate_p', 'start', 'VSS'))
plan = one('start', 'enb', 'VSS') + one('VSS', 'enb', 'core_gate_n') + one('enb', 'EN', 'VSS')
x = fingers(core_n, x + 1.0, 'n', 0.5, 0.13, plan)
ring(core_n, 'VSS')

core_p = Band('p', core_n.y_high + GAP,
              ['core_gate_n', 'core_gate_p', 'iref_cp', 'gate_in', 'start_mid', 'start', 'enb', 'VDD', 'core_gate_pf'],
              ['VDD', 'core_gate_p', 'core_gate_pf', 'enb', 'EN', 'gate_pn'], 2.0)
plan = pair('VDD', 'core_gate_pf', 'gate_in') + pair('VDD', 'core_gate_pf', 'iref_cp')
plan += pair('VDD', 'core_gate_p', 'core_gate_n') + pair('VDD', 'core_gate_p', 'core_gate_p')
plan += pair('VDD', 'core_gate_pf', 'iref_cp') + pair('VDD', 'core_gate_pf', 'gate_in')
x = fingers(core_p, 0.0, 'p', 2.0, 0.5, plan)
x = fingers(core_p, x + 1.0, 'p', 0.15, 0.5, one('VDD', 'enb', 'start_mid') + one('start_mid', 'enb', 'start'))
plan = one('core_gate_p', 'EN', 'VDD') + one('VDD', 'EN', 'enb')
x = fingers(core_p, x + 1.0, 'p', 1.0, 0.13, plan)
ring(core_p, 'VDD')

# series resistors

res = Band('n', core_p.y_high + GAP, ['gate_pn', 'VSS', 'iref_cp', 'gate_pi'],
           ['VSS', 'core_degen', 'core_gate_p', 'core_gate_pf', 'iref_cp', 'amp_out_i', 'VDD', 'gate_pp'], 42.0)
x = resistors(res, 0.0, 'rsil', 41.5, 16, 'core_degen', 'VSS')
x = resistors(res, x + 2.0, 'rppd', 38.5, 2, 'core_gate_p', 'core_gate_pf')
x = resistors(res, x + 2.0, 'rppd', 40.0, 1, 'iref_cp', 'gate_pn')
x = resistors(res, x + 2.0, 'rppd', 19.0, 1, 'amp_out_i', 'gate_pi')
ring(res, 'VSS')

# replica amplifier and dummy buffer of the proportional pump, nmos side

amps_n = Band('n', res.y_high + GAP,
              ['otap_an', 'otap_tn', 'dummy_p', 'otap_ap', 'otarp_an', 'otarp_tn', 'gate_pp', 'otarp_ap', 'VSS'],
              ['VSS', 'VP', 'dummy_p', 'otap_ap', 'replica_p', 'otarp_ap', 'VDD', 'gate_pp'], 1.0)
plan = inputs('otap_an', 'VP', 'otap_tn', 'dummy_p', 'dummy_p')
mirror = pair('VSS', 'otap_ap', 'otap_ap') + pair('VSS', 'otap_ap', 'dummy_p')
plan += mirror * 2 + BREAK + mirror * 2
plan += inputs('otarp_an', 'replica_p', 'otarp_tn', 'gate_pp', 'VP')
plan += pair('VSS', 'otarp_ap', 'otarp_ap') + pair('VSS', 'otarp_ap', 'gate_pp')
x_group = 1.6
x = fingers(amps_n, x_group, 'n', 1.0, 0.5, plan)
guard(amps_n, x_group, x - 0.8, 1.0)
x += 1.6
ring(amps_n, 'VSS')

# control inverters and calibration legs

controls = [('ptrim_b4', 'PTRIM4'), ('ptrim_b3', 'PTRIM3'), ('ptrim_b2', 'PTRIM2'), ('ptrim_b1', 'PTRIM1'),
            ('ptrim_b0', 'PTRIM0'), ('itrim_b4', 'ITRIM4'), ('itrim_b3', 'ITRIM3'), ('itrim_b2', 'ITRIM2'),
            ('itrim_b1', 'ITRIM1'), ('itrim_b0', 'ITRIM0'), ('calp_up_b', 'CALP_UP'), ('cali_up_b', 'CALI_UP')]
outs = [out for out, _ in controls]
ins = [name for _, name in controls]
logic_n = Band('n', amps_n.y_high + GAP, outs + ['gate_nc', 'calp_dn_s', 'VP', 'VSS'],
               ['VSS'] + ins + ['gate_nc', 'CALP_DN', 'dummy_p', 'dummy_i'], 2.75)
logic_p = Band('p', logic_n.y_high + GAP,
               outs + ['gate_pc', 'gate_nc', 'calp_up_s', 'VP', 'VDD', 'VI', 'cali_up_s', 'gate_pci', 'gate_pp'],
               ['VDD'] + ins + ['gate_pc', 'gate_pci', 'calp_up_b', 'cali_up_b', 'VSS', 'gate_in'], 2.0)
for band, rail, width in ((logic_n, 'VSS', 0.5), (logic_p, 'VDD', 1.0)):
    plan = []
    for (out_a, in_a), (out_b, in_b) in zip(controls[0::2], controls[1::2]):
        plan += one(out_a, in_a, rail) + one(rail, in_b, out_b)
    x = fingers(band, 0.0, band.kind, width, 0.13, plan)
    band.x_controls = x

plan = pair('VSS', 'gate_nc', 'gate_nc') * 3 + one('VSS', 'gate_nc', 'calp_dn_s')
x = fingers(logic_n, logic_n.x_controls + 2.0, 'n', 2.75, 0.5, plan)
x = fingers(logic_n, x, 'n', 1.0, 0.13, one('VP', 'CALP_DN', 'calp_dn_s'))
ring(logic_n, 'VSS')

plan = (pair('VDD', 'gate_pc', 'gate_pc') + pair('VDD', 'gate_pc', 'gate_nc')) * 2 + one('VDD', 'gate_pc', 'gate_pc')
plan += one('gate_nc', 'gate_pc', 'VDD') + one('VDD', 'gate_pc', 'calp_up_s')
x = fingers(logic_p, logic_p.x_controls + 2.0, 'p', 2.0, 0.5, plan)
plan = pair('VDD', 'gate_pci', 'gate_pci') * 2 + one('VDD', 'gate_pci', 'gate_pci')
plan += one('VDD', 'gate_pci', 'cali_up_s')
x = fingers(logic_p, x, 'p', 1.0, 0.5, plan)
x = fingers(logic_p, x, 'p', 1.0, 0.13, one('VP', 'calp_up_b', 'calp_up_s') + one('VI', 'cali_up_b', 'cali_up_s'))
ring(logic_p, 'VDD')

# reference diode among the dummy buffer tails

tails = Band('n', logic_p.y_high + GAP,
             ['otap_tn', 'iref_cp', 'gate_pt', 'otarp_tn', 'gate_pci', 'gate_pc', 'VSS'], ['VSS', 'iref_cp'], 2.6)
tail = pair('VSS', 'iref_cp', 'otap_tn')
ref = pair('VSS', 'iref_cp', 'iref_cp')
plan = tail * 4 + ref + tail * 8 + ref + tail * 8 + ref + tail * 8 + ref + tail * 8 + ref + tail * 4
x = fingers(tails, 0.0, 'n', 0.5, 0.5, plan)
plan = one('gate_pci', 'iref_cp', 'VSS') + pair('VSS', 'iref_cp', 'gate_pt') + one('VSS', 'iref_cp', 'otarp_tn')
x = fingers(tails, x, 'n', 0.5, 0.5, plan)
x = fingers(tails, x, 'n', 2.6, 0.5, pair('VSS', 'iref_cp', 'gate_pc'))
ring(tails, 'VSS')

# replica amplifier and dummy buffer of the proportional pump, pmos side

amps_p = Band('p', tails.y_high + GAP,
              ['otap_tp', 'otarp_tp', 'gate_pt', 'otap_ap', 'dummy_p', 'otap_an', 'otarp_ap', 'gate_pp', 'otarp_an',
               'VDD'],
              ['VDD', 'gate_pt', 'VP', 'dummy_p', 'otap_an', 'replica_p', 'otarp_an'], 2.0)
tail = pair('VDD', 'gate_pt', 'otap_tp')
plan = tail * 20 + pair('VDD', 'gate_pt', 'gate_pt') + tail * 20 + one('VDD', 'gate_pt', 'otarp_tp')
x = fingers(amps_p, 0.0, 'p', 1.0, 0.5, plan)
plan = inputs('otap_ap', 'VP', 'otap_tp', 'dummy_p', 'dummy_p')
mirror = pair('VDD', 'otap_an', 'otap_an') + pair('VDD', 'otap_an', 'dummy_p')
plan += mirror * 2 + BREAK + mirror * 2
plan += inputs('otarp_ap', 'replica_p', 'otarp_tp', 'gate_pp', 'VP')
plan += pair('VDD', 'otarp_an', 'otarp_an') + pair('VDD', 'otarp_an', 'gate_pp')
x_group = x + 1.6
x = fingers(amps_p, x_group, 'p', 2.0, 0.5, plan)
guard(amps_p, x_group, x - 0.8, 2.0)
x += 1.6
ring(amps_p, 'VDD')

# replica amplifier and dummy buffer of the integral pump, nmos side

integral_amps_n = Band('n', amps_p.y_high + GAP,
                       ['otai_an', 'otai_tn', 'dummy_i', 'otai_ap', 'otari_an', 'otari_tn', 'amp_out_i', 'otari_ap',
                        'VSS'],
                       ['VSS', 'VI', 'dummy_i', 'otai_ap', 'replica_i', 'otari_ap'], 1.0)
pair_inputs = inputs('otai_an', 'VI', 'otai_tn', 'dummy_i', 'dummy_i')
x_group = 1.6
x = fingers(integral_amps_n, x_group, 'n', 1.0, 1.0, (pair_inputs + BREAK) * 8)
mirror = pair('VSS', 'otai_ap', 'otai_ap') + pair('VSS', 'otai_ap', 'dummy_i')
plan = mirror + BREAK + mirror + BREAK + mirror + inputs('otari_an', 'replica_i', 'otari_tn', 'amp_out_i', 'VI')
x = fingers(integral_amps_n, x, 'n', 1.0, 0.5, plan)
x = fingers(integral_amps_n, x, 'n', 0.5, 2.0, one('otari_ap', 'otari_ap', 'VSS') + one('VSS', 'otari_ap', 'amp_out_i'))
guard(integral_amps_n, x_group, x - 0.8, 1.0)
ring(integral_amps_n, 'VSS')

# integral nmos dac in two rows, each with replica units at its ends and diode units at its centre

dac_top = ['src_in', 'rep_in'] + [f'in_{bit}_s' for bit in bits + ['rep']] + ['gate_in', 'VSS']


def dac_n(*counts):
    return flat(centroid([(pair('src_in', 'gate_in', f'in_{bit}_s'), count) for bit, count in counts]))


replica = pair('rep_in', 'gate_in', 'in_rep_s')
diode = pair('VSS', 'gate_in', 'gate_in')
dac_n_b = Band('n', integral_amps_n.y_high + GAP, dac_top, ['gate_in', 'VSS'], 1.0)
plan = replica * 8 + dac_n(('fixed', 2), ('b4', 2), ('b3', 1)) + one('src_in', 'gate_in', 'in_b0_s') + diode * 2
plan += dac_n(('fixed', 2), ('b4', 2), ('b3', 1), ('b2', 1)) + replica * 8
fingers(dac_n_b, 1.6, 'n', 1.0, 1.0, plan)
ring(dac_n_b, 'VSS')
dac_n_a = Band('n', dac_n_b.y_high + GAP, dac_top, ['gate_in', 'VSS'], 1.0)
plan = replica * 8 + dac_n(('fixed', 2), ('b4', 2), ('b3', 1), ('b2', 1)) + diode * 3
plan += dac_n(('fixed', 2), ('b4', 2), ('b3', 1), ('b1', 1)) + replica * 8
fingers(dac_n_a, 1.6, 'n', 1.0, 1.0, plan)
ring(dac_n_a, 'VSS')

# integral pump, nmos steering and trim switches, replica switch and buffer tails

integral_n = Band('n', dac_n_a.y_high + GAP,
                  ['src_in', 'VI', 'rep_in'] + [f'in_{bit}_s' for bit in bits + ['rep']]
                  + ['VSS', 'dummy_i', 'replica_i', 'otai_tn', 'otari_tn'],
                  ['DN', 'DNB', 'VSS', 'VDD', 'iref_cp', 'ITRIM4', 'ITRIM3', 'ITRIM2', 'ITRIM1', 'ITRIM0'], 0.5)
steer = one('VI', 'DN', 'src_in') + one('src_in', 'DNB', 'dummy_i') + one('dummy_i', 'DNB', 'src_in')
steer += one('src_in', 'DN', 'VI')
x_group = 1.6
x = fingers(integral_n, x_group, 'n', 0.5, 0.13, steer * 4)
guard(integral_n, x_group, x - 0.8, 0.5)
x += 1.6
x = fingers(integral_n, x, 'n', 0.5, 0.13, pair('rep_in', 'VDD', 'replica_i') * 8)
plan = one('in_b0_s', 'ITRIM0', 'VSS') + pair('VSS', 'ITRIM1', 'in_b1_s') + pair('VSS', 'ITRIM2', 'in_b2_s') * 2
plan += pair('VSS', 'ITRIM3', 'in_b3_s') * 4 + pair('VSS', 'ITRIM4', 'in_b4_s') * 8
plan += pair('VSS', 'VDD', 'in_fixed_s') * 8 + pair('VSS', 'VDD', 'in_rep_s') * 32
x = fingers(integral_n, x, 'n', 0.5, 0.13, plan)
plan = pair('VSS', 'iref_cp', 'otai_tn') * 5 + pair('VSS', 'iref_cp', 'otari_tn')
x = fingers(integral_n, x + 2.0, 'n', 0.5, 0.5, plan)
ring(integral_n, 'VSS')

# proportional pump, nmos half

prop_n = Band('n', integral_n.y_high + GAP,
              ['src_pn', 'VP', 'dummy_p', 'rep_pn', 'replica_p'] + [f'pn_{bit}_s' for bit in bits + ['rep']] + ['VSS'],
              ['DN', 'DNB', 'VSS', 'VDD', 'gate_pn', 'PTRIM4', 'PTRIM3', 'PTRIM2', 'PTRIM1', 'PTRIM0'], 2.6)
steer = one('VP', 'DN', 'src_pn') + one('src_pn', 'DNB', 'dummy_p') + one('dummy_p', 'DNB', 'src_pn')
steer += one('src_pn', 'DN', 'VP')
x_group = 1.6
x = fingers(prop_n, x_group, 'n', 1.5, 0.13, steer * 4)
guard(prop_n, x_group, x - 0.8, 1.5)
x += 1.6
half = centroid([(pair('src_pn', 'gate_pn', f'pn_{bit}_s'), count)
                 for bit, count in (('fixed', 8), ('b4', 8), ('b3', 4), ('b2', 2), ('b1', 1))])
plan = flat(half) + pair('src_pn', 'gate_pn', 'pn_b0_s') + pair('rep_pn', 'gate_pn', 'pn_rep_s') + flat(half[::-1])
x = fingers(prop_n, x, 'n', 2.6, 0.5, plan)
x = fingers(prop_n, x, 'n', 0.4, 0.13, one('replica_p', 'VDD', 'rep_pn'))
plan = one('pn_b0_s', 'PTRIM0', 'VSS') + pair('VSS', 'PTRIM1', 'pn_b1_s') + pair('VSS', 'PTRIM2', 'pn_b2_s') * 2
plan += pair('VSS', 'PTRIM3', 'pn_b3_s') * 4 + pair('VSS', 'PTRIM4', 'pn_b4_s') * 8
plan += pair('VSS', 'VDD', 'pn_fixed_s') * 8 + one('VSS', 'VDD', 'pn_rep_s')
x = fingers(prop_n, x, 'n', 2.6, 0.13, plan)
ring(prop_n, 'VSS')

# proportional pump, pmos half

prop_p = Band('p', prop_n.y_high + GAP,
              ['src_pp', 'VP', 'dummy_p', 'rep_pp', 'replica_p'] + [f'pp_{bit}_s' for bit in bits + ['rep']] + ['VDD'],
              ['UP', 'UPB', 'VDD', 'VSS', 'gate_pp'] + [f'ptrim_b{bit}' for bit in range(4, -1, -1)], 3.0)
steer = one('VP', 'UPB', 'src_pp') + one('src_pp', 'UP', 'dummy_p') + one('dummy_p', 'UP', 'src_pp')
steer += one('src_pp', 'UPB', 'VP')
x_group = 1.6
x = fingers(prop_p, x_group, 'p', 3.0, 0.13, steer * 3 + BREAK + steer * 3)
guard(prop_p, x_group, x - 0.8, 3.0)
x += 1.6
half = centroid([(pair('src_pp', 'gate_pp', f'pp_{bit}_s'), count)
                 for bit, count in (('fixed', 4), ('b4', 4), ('b3', 2), ('b2', 1))])
plan = flat(half) + pair('src_pp', 'gate_pp', 'pp_b1_s') + one('src_pp', 'gate_pp', 'pp_b0_s')
plan += one('pp_rep_s', 'gate_pp', 'rep_pp') + flat(half[::-1])
x = fingers(prop_p, x, 'p', 2.4, 0.3, plan)
x = fingers(prop_p, x, 'p', 1.2, 0.13, one('replica_p', 'VSS', 'rep_pp'))
plan = one('pp_b0_s', 'ptrim_b0', 'VDD') + pair('VDD', 'ptrim_b1', 'pp_b1_s') + pair('VDD', 'ptrim_b2', 'pp_b2_s') * 2
plan += pair('VDD', 'ptrim_b3', 'pp_b3_s') * 4 + pair('VDD', 'ptrim_b4', 'pp_b4_s') * 8
plan += pair('VDD', 'VSS', 'pp_fixed_s') * 8 + one('VDD', 'VSS', 'pp_rep_s')
x = fingers(prop_p, x, 'p', 2.0, 0.13, plan)
ring(prop_p, 'VDD')

# integral pump, pmos steering and trim switches, replica switch and buffer tails

integral_p = Band('p', prop_p.y_high + GAP,
                  ['src_ip', 'VI', 'rep_ip'] + [f'ip_{bit}_s' for bit in bits + ['rep']]
                  + ['VDD', 'dummy_i', 'otai_tp', 'otari_tp', 'replica_i'],
                  ['UP', 'UPB', 'VDD', 'VSS', 'gate_pt'] + [f'itrim_b{bit}' for bit in range(4, -1, -1)], 1.0)
steer = one('VI', 'UPB', 'src_ip') + one('src_ip', 'UP', 'dummy_i') + one('dummy_i', 'UP', 'src_ip')
steer += one('src_ip', 'UPB', 'VI')
x_group = 1.6
x = fingers(integral_p, x_group, 'p', 1.0, 0.13, steer * 4)
guard(integral_p, x_group, x - 0.8, 1.0)
x += 1.6
x = fingers(integral_p, x, 'p', 1.0, 0.13, pair('rep_ip', 'VSS', 'replica_i') * 8)
plan = one('ip_b0_s', 'itrim_b0', 'VDD') + pair('VDD', 'itrim_b1', 'ip_b1_s') + pair('VDD', 'itrim_b2', 'ip_b2_s') * 2
plan += pair('VDD', 'itrim_b3', 'ip_b3_s') * 4 + pair('VDD', 'itrim_b4', 'ip_b4_s') * 8
plan += pair('VDD', 'VSS', 'ip_fixed_s') * 8 + pair('VDD', 'VSS', 'ip_rep_s') * 32
x = fingers(integral_p, x, 'p', 1.0, 0.13, plan)
plan = pair('VDD', 'gate_pt', 'otai_tp') * 5 + pair('VDD', 'gate_pt', 'otari_tp')
x = fingers(integral_p, x + 2.0, 'p', 1.0, 0.5, plan)
ring(integral_p, 'VDD')

# integral pmos dac in two rows, each with replica units at its ends
# The b0 unit has narrower fingers, so it sits in a diffusion of its own at the centre of the second row.

dac_top = ['src_ip', 'rep_ip'] + [f'ip_{bit}_s' for bit in bits + ['rep']] + ['VDD']


def dac_p(*counts):
    return flat(centroid([(pair('src_ip', 'gate_pi', f'ip_{bit}_s'), count) for bit, count in counts]))


replica = pair('rep_ip', 'gate_pi', 'ip_rep_s')
dac_p_a = Band('p', integral_p.y_high + GAP, dac_top, ['gate_pi', 'VDD'], 1.0)
plan = replica * 12 + dac_p(('fixed', 6), ('b4', 6), ('b3', 3), ('b2', 2), ('b1', 1)) + replica * 12
fingers(dac_p_a, 1.6, 'p', 1.0, 0.5, plan)
ring(dac_p_a, 'VDD')
dac_p_b = Band('p', dac_p_a.y_high + GAP, dac_top, ['gate_pi', 'VDD'], 1.0)
plan = replica * 12 + dac_p(('fixed', 3), ('b4', 3), ('b3', 2)) + one('src_ip', 'gate_pi', 'ip_b1_s')
x = fingers(dac_p_b, 1.6, 'p', 1.0, 0.5, plan)
x = fingers(dac_p_b, x, 'p', 0.75, 0.5, pair('src_ip', 'gate_pi', 'ip_b0_s'))
x = fingers(dac_p_b, x, 'p', 1.0, 0.5, dac_p(('fixed', 3), ('b4', 3), ('b3', 1), ('b2', 1)) + replica * 12)
ring(dac_p_b, 'VDD')

# replica amplifier and dummy buffer of the integral pump, pmos side

integral_amps = Band('p', dac_p_b.y_high + GAP,
                     ['otai_tp', 'otari_tp', 'otai_ap', 'otai_an', 'otari_ap', 'amp_out_i', 'otari_an', 'dummy_i',
                      'VDD'],
                     ['VDD', 'VI', 'gate_pt', 'dummy_i', 'otai_an', 'replica_i', 'otari_an'], 2.0)
pair_inputs = inputs('otai_ap', 'VI', 'otai_tp', 'dummy_i', 'dummy_i')
x_group = 1.6
x = fingers(integral_amps, x_group, 'p', 2.0, 1.0, (pair_inputs + BREAK) * 4)
mirror = pair('VDD', 'otai_an', 'otai_an') + pair('VDD', 'otai_an', 'dummy_i')
plan = (mirror * 2 + BREAK) * 10 + inputs('otari_ap', 'replica_i', 'otari_tp', 'amp_out_i', 'VI')
plan += pair('VDD', 'otari_an', 'otari_an') + pair('VDD', 'otari_an', 'amp_out_i')
x = fingers(integral_amps, x, 'p', 2.0, 0.5, plan)
guard(integral_amps, x_group, x - 0.8, 2.0)
ring(integral_amps, 'VDD')

# capacitors beside the short bands

bands = [core_n, core_p, res, amps_n, logic_n, logic_p, tails, amps_p, integral_amps_n, dac_n_b, dac_n_a, integral_n,
         prop_n, prop_p, integral_p, dac_p_a, dac_p_b, integral_amps]
x_caps = max(band.x_high for band in (core_n, core_p, res, amps_n, logic_n, logic_p)) + 6.0
capacitor(bands, x_caps, core_n.y_low, 30.0, 'gate_pn', 'VSS')
capacitor(bands, x_caps, res.y_low - 1.0, 52.0, 'gate_pp', 'VDD')
capacitor(bands, x_caps, amps_n.y_low, 58.0, 'dummy_p', 'VSS')
x_caps += 64.0
capacitor(bands, x_caps, core_n.y_low, 26.0, 'gate_pi', 'replica_i')
capacitor(bands, x_caps, core_p.y_low + 10.0, 26.0, 'core_gate_pf', 'VDD')
capacitor(bands, x_caps, res.y_high - 20.0, 20.0, 'iref_cp', 'VSS')
capacitor(bands, x_caps, logic_n.y_low - 1.0, 18.0, 'dummy_i', 'VSS')
capacitor(bands, x_caps, logic_p.y_low - 2.0, 20.0, 'gate_in', 'VSS')

spine, reach = finish(bands)
PORTS = ('VDD VSS EN UP UPB DN DNB VP VI PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0 '
         'PUMP_EN CALP_UP CALP_DN CALI_UP').split()
for net in PORTS:
    if net != 'PUMP_EN':
        label(net, spine, reach, bands)

# PUMP_EN reaches no device, so it ends in a labelled stub
y_stub = logic_p.y_high + GAP / 2
rect('Metal2', -2.5, y_stub - 0.25, -1.5, y_stub + 0.25)
rect('Metal2.pin', -2.5, y_stub - 0.25, -1.5, y_stub + 0.25)
text('Metal2.pin', 'PUMP_EN', -2.0, y_stub)
out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/pumps.gds'
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
