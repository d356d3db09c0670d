import math
import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ.setdefault('KLAYOUT_PATH', kit)
sys.path += [os.path.join(kit, 'python'), os.path.join(kit, 'python', 'pycell4klayout-api', 'source', 'python')]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# device sizes (w, l) in um, as in spice/abord_core.spice and spice/abord_mirror.spice
SIZES = {
    'unit_source': (3.2, 3.75), 'unit_cascode': (3.2, 1.0),
    'trim_source': (1.2, 7.5), 'trim_cascode': (1.2, 1.0),
    'half_source': (0.8, 15.0), 'half_cascode': (0.8, 1.0),
    'switch4': (3.0, 0.13), 'switch5': (6.0, 0.13), 'switch6': (12.0, 0.13), 'switch7': (24.0, 0.13),
    'buffer_p': (0.6, 0.13), 'buffer_n': (0.3, 0.13), 'driver_p': (1.0, 0.13), 'driver_n': (0.3, 0.5),
    'nor_p': (1.2, 0.13), 'nor_n': (0.3, 0.13),
    'steer_switch': (1.0, 0.13), 'steer_p': (0.6, 0.13), 'steer_n': (0.3, 0.13),
    'mirror_main': (250.0, 7.5), 'mirror_cascode': (2000.0, 1.0),
    'amp_tail': (3.2, 3.75), 'amp_inn_wide': (8.0, 16.0), 'amp_inn': (4.0, 16.0), 'amp_inp': (4.0, 16.0),
    'amp_load': (8.0, 2.0), 'amp_drive': (64.0, 2.0), 'amp_sink': (12.8, 3.75), 'amp_comp': (36.0, 36.0),
    'reset_buffer_p': (1.0, 0.13), 'reset_buffer_n': (0.5, 0.13), 'reset_p': (8.0, 0.13), 'reset_n': (4.0, 0.13),
    'join_buffer_p': (2.0, 0.13), 'join_buffer_n': (1.0, 0.13), 'join_driver_p': (8.0, 0.13), 'join_driver_n': (4.0, 0.13),
    'join_p': (40.0, 0.13), 'join_n': (160.0, 0.13),
    'bleed': (51.2, 3.75), 'bleed_cascode': (51.2, 1.0), 'bleed_on_p': (16.0, 0.5), 'bleed_on_n': (8.0, 0.5),
    'bleed_off': (4.0, 0.13),
}
SWITCH_FINGERS = {'4': 1, '5': 1, '6': 2, '7': 4}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'm2': (10, 0), 'via1': (19, 0), 'via2': (29, 0),
    'm3': (30, 0), 'nwell': (31, 0), 'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0),
    'topvia1': (125, 0), 'tm1': (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

PITCH = 0.56
TRACK = 0.3
GAP = 0.8


# drawing

def snap(value):
    return round(value * 200) / 200


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via(cell, x, y, low, high, pad=0.29):
    for metal in range(low, high + 1):
        size = pad if low < metal < high else 0.29
        rect(cell, f'm{metal}', x - size / 2, y - 0.145, x + size / 2, y + 0.145)
        if metal < high:
            rect(cell, f'via{metal}', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, metal, x, y, text):
    rect(cell, metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, snap(x), snap(y)))


def pcell(cell, name, x, y, **params):
    variant = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(snap(x), snap(y))))


def um(value):
    return f'{value:.6g}u'


# devices

class Mos:
    def __init__(self, kind, size, s, g, d, ng=1, well='VDD'):
        self.kind, self.ng, self.nets, self.well = kind, ng, (s, g, d), well
        self.w, self.l = size
        self.finger = self.w / ng
        self.step = self.l + 0.38
        self.length = ng * self.step + 0.3
        self.short = self.l < 0.62
        self.width = self.length + (0.67 if self.short else 0)

    def draw(self, cell, x, y, up):
        pcell(cell, self.kind, x, y - self.finger if up else y, w=um(self.w), l=um(self.l), ng=self.ng)
        s, g, d = self.nets
        stubs = [(x + 0.15 + i * self.step, d if i % 2 else s) for i in range(self.ng + 1)]

        # a short gate has no room for its contact between source and drain, so it is taken beyond the drain
        gate = x + self.length + 0.37 if self.short else x + 0.34 + self.l / 2
        left = x + 0.34 if self.ng > 1 or self.short else gate - 0.15
        right = gate + 0.15 if self.short else (x + self.length - 0.34 if self.ng > 1 else gate + 0.15)
        side = 1 if up else -1
        rect(cell, 'poly', left, y + side * 0.1, right, y + side * 0.4)
        rect(cell, 'cont', gate - 0.08, y + side * 0.17, gate + 0.08, y + side * 0.33)
        rect(cell, 'm1', gate - 0.145, y + side * 0.105, gate + 0.145, y + side * 0.395)
        return stubs + [(gate, g)]


class Tap:
    def __init__(self, kind, net):
        self.kind, self.nets, self.well = kind, (net,), net
        self.width, self.finger = (0.78, 0.78) if kind == 'ptap1' else (1.0, 0.78)

    def draw(self, cell, x, y, up):
        pcell(cell, self.kind, x, y - self.finger if up else y, w=um(self.width), l=um(self.finger))
        centre = x + self.width / 2
        half = 0.08 if up else 0.145
        rect(cell, 'm1', centre - half, y - 0.1 if up else y - 0.25, centre + half, y if up else y + 0.1)
        return [(centre, self.nets[0])]


class Tile:
    # s is None for a trim element or half-step that shares its source node with no other tile
    def __init__(self, kind, vbn, s, vbc, c):
        self.source, self.cascode = SIZES[f'{kind}_source'], SIZES[f'{kind}_cascode']
        self.kind, self.finger, self.s = 'tile', self.source[0], s
        self.nets = ('VSS', vbn, vbc, c) + ((s,) if s else ())
        self.shared = self.source[0] == self.cascode[0]
        self.span = self.source[1] + 0.68
        self.offset = self.span - 0.3 if self.shared else self.span + 0.3
        self.width = self.offset + self.cascode[1] + 0.68

    def draw(self, cell, x, y, up):
        vss, vbn, vbc, c = self.nets[:4]
        cascode = x + self.offset
        stubs = Mos('nmos', self.source, vss, vbn, self.s).draw(cell, x, y, up)
        stubs += Mos('nmos', self.cascode, self.s, vbc, c).draw(cell, cascode, y, up)
        if not self.shared:
            rect(cell, 'm1', x + self.span - 0.23, y, cascode + 0.23, y + (-1 if up else 1) * self.cascode[0])
        return [stub for n, stub in enumerate(stubs) if n != 3 and stub[1]]


def dummy(kind='unit'):
    # every terminal on VSS, so that LVS drops it
    return Tile(kind, 'VSS', 'VSS', 'VSS', 'VSS')


# rows and channels

def packed(devices, x=0.0):
    placed = []
    for device in devices:
        placed.append((x, device))
        x += device.width + GAP
    return placed


SUPPLIES = ['VSS', 'VDD', 'VBN', 'VBC']


def band(cell, y, bottom, top, reach=None):
    """Two rows of devices facing a channel that holds a metal2 track for each net. The bottom row reaches its
    tracks on metal1 and the top row on metal3, so the two rows can put stubs at the same x."""
    reach = reach or {}
    nets = {net for row in (bottom, top) for _, device in row for net in device.nets}
    tracks = [net for net in SUPPLIES if net in nets] + sorted(nets - set(SUPPLIES))
    depth = [max((device.finger for _, device in row), default=0) for row in (bottom, top)]
    base = y + depth[0]
    level = {net: base + 0.8 + PITCH * i for i, net in enumerate(tracks)}
    upper = base + 0.8 + PITCH * (len(tracks) - 1) + 0.9
    ends = {net: list(reach.get(net, ())) for net in tracks}

    for row, at, up, deep in ((bottom, base, True, depth[0]), (top, upper, False, depth[1])):
        stubs = []
        for x, device in row:
            stubs += device.draw(cell, x, at, up)
        xs = sorted(x for x, _ in stubs)
        assert all(b - a > 0.499 for a, b in zip(xs, xs[1:])), f'stubs too close in {cell.name} at {at}'
        for x, net in stubs:
            ends[net].append(x)
            if up:
                rect(cell, 'm1', x - 0.08, at, x + 0.08, level[net])
                via(cell, x, level[net], 1, 2)
            else:
                via(cell, x, at - 0.25, 1, 3)
                rect(cell, 'm1', x - 0.145, at - 0.25, x + 0.145, at)
                rect(cell, 'm2', x - 0.145, at - 0.5, x + 0.145, at)
                rect(cell, 'm3', x - 0.1, at - 0.25, x + 0.1, level[net])
                via(cell, x, level[net], 2, 3)

        wells = {}
        for x, device in row:
            if device.kind in ('pmos', 'ntap1'):
                wells.setdefault(device.well, []).append((x - 0.31, x + device.width + 0.31))
        for spans in wells.values():
            x1, x2 = min(a for a, _ in spans), max(b for _, b in spans)
            rect(cell, 'nwell', x1, at + (0.31 if up else -0.31), x2, at - deep - 0.5 if up else at + deep + 0.5)

    for net, xs in ends.items():
        rect(cell, 'm2', min(xs) - 0.2, level[net] - TRACK / 2, max(xs) + 0.2, level[net] + TRACK / 2)
    return level, upper + depth[1]


def strip(cell, kind, x1, x2, y, reach=()):
    # an ntap1 draws nBuLay, which must stay inside the nBuLay that the DRC deck derives from a large well (NBL.b)
    height, inset = (0.78, 0.0) if kind == 'ptap1' else (1.0, 1.2)
    pcell(cell, kind, x1 + inset, y + 0.45, w=um(x2 - x1 - 2 * inset), l=um(height))
    middle = y + 0.45 + height / 2
    ends = [x1, x2] + list(reach)
    rect(cell, 'm2', min(ends), middle - 0.25, max(ends), middle + 0.25)
    for i in range(int(x2 - x1 - 2 * inset - 1) + 1):
        x = x1 + inset + 0.5 + i
        rect(cell, 'via1', x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    return middle, y + 0.9 + height


def spine(cell, x, points, links=(), width=0.3):
    for y in points:
        via(cell, x, y, 2, 3)
    for y in links:
        via(cell, x, y, 3, 4)
    ys = list(points) + list(links)
    rect(cell, 'm3', x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)


def channel_edges(level):
    return min(level.values()) - 0.8, max(level.values()) + 0.9


# unit array

# msb units by cell, top row first, with dots for dummies
UNITS = [
    '..67756577777..',
    '.6776767767677.',
    '567776677766457',
    '677556567577574',
    '777777775666676',
    '774777677667746',
    '676777765467757',
    '567777577654777',
    '777456764777765',
    '757764567777676',
    '647766776777477',
    '676666577777777',
    '475775765655776',
    '754667776677765',
    '.7767677676776.',
    '..77777565776..',
]

# trim elements (t, cell, bit), half-steps (h, cell) and dummies (d) between the two halves of the units,
# top row first. The rows under the centre four repeat these turned about the array's centre.
TRIMS = [
    't72 t62 t62 t72', 't74 t64 t64 t74', 't74 t64 t64 t74', 't54 t44 t44 t54', 't54 t44 t44 t54',
    't73 t63 t63 t73', 't73 t63 t63 t73', 't74 t64 t64 t74', 't74 t64 t64 t74', 't54 t44 t44 t54',
    't54 t44 t44 t54', 't53 t43 t43 t53', 't53 t43 t43 t53', 't52 t42 t42 t52', 't71 t61 t51 t41',
]
CENTRE = ['t40 h4 h4 t50', 'd h5 h5 d', 'd h6 h6 d', 't60 h7 h7 t70']
# a multiple of 0.04 um, so that the trim pitch, 15/4 of it, stays on the 5 nm grid
UNIT_PITCH = math.ceil((Tile('unit', 'VBN', 's', 'VBC', 'c').width + 1.4) / 0.04 - 1e-6) * 0.04
TRIM_PITCH = UNIT_PITCH * 15 / 4


def array_rows():
    unit_rows = []
    for digits in UNITS:
        tiles = [dummy() if digit == '.' else Tile('unit', 'VBN', f's{digit}', 'VBC', f'c{digit}') for digit in digits]
        unit_rows.append([(UNIT_PITCH * i, tile) for i, tile in enumerate([dummy()] + tiles + [dummy()])])

    trims = [row.split() for row in TRIMS]
    trim_rows = []
    for tokens in trims + [row.split() for row in CENTRE] + [row[::-1] for row in trims[::-1]]:
        row = [(0.0, dummy()), (UNIT_PITCH + 4 * TRIM_PITCH, dummy())]
        for i, token in enumerate(tokens):
            x = UNIT_PITCH + i * TRIM_PITCH
            if token == 'd':
                row.append((x, dummy('trim')))
            elif token[0] == 'h' and tokens[i - 1:i] != [token]:
                row.append((x, Tile('half', 'VBN', None, 'VBC', f'hc{token[1]}')))
            elif token[0] == 't':
                cell, bit = token[1:]
                row.append((x, Tile('trim', 'VBN', f's{cell}{bit}' if bit != '0' else None, 'VBC', f'd{cell}{bit}')))
        trim_rows.append(sorted(row, key=lambda placed: placed[0]))

    edge = [(UNIT_PITCH * i, dummy()) for i in range(17)]
    return ([edge] + unit_rows[:8] + trim_rows + unit_rows[8:] + [edge])[::-1]


def array_block(bus):
    cell = layout.create_cell('unit_array')
    rows = array_rows()
    length = UNIT_PITCH * 16 + Tile('unit', 'VBN', 's', 'VBC', 'c').width
    left = [f's{c}' for c in '4567'] + [f's{c}{b}' for c in '4567' for b in '1234']
    right = [f'c{c}' for c in '4567'] + [f'd{c}{b}' for c in '4567' for b in '01234'] + [f'hc{c}' for c in '4567']
    spines = {net: -1.5 - PITCH * i for i, net in enumerate(left)}
    spines.update({net: length + 1.5 + PITCH * i for i, net in enumerate(right)})
    reach = {net: [x] for net, x in list(spines.items()) + list(bus.items())}
    points = {net: [] for net in list(spines) + list(bus)}

    # a substrate tie along the back of every row
    middle, y = strip(cell, 'ptap1', 0, length, 0.0, reach['VSS'])
    points['VSS'].append(middle)
    for n in range(0, len(rows), 2):
        level, y = band(cell, y, rows[n], rows[n + 1], reach)
        for net, at in level.items():
            points[net].append(at)
        middle, y = strip(cell, 'ptap1', 0, length, y, reach['VSS'])
        points['VSS'].append(middle)

    for net, x in spines.items():
        spine(cell, x, points[net])
    return cell, {net: spines[net] for net in right}, points, y


# summing mirror

def mirror_block(bus):
    # rows alternate the two halves, and each cascode is split between opposite corners
    cell = layout.create_cell('mirror')

    # fingers of 50 um as in the schematic (narrower fingers get less Vsg from the kit, see spice/abord_mirror.spice).
    # Each device is a piece of 2 and a piece of 3 fingers with a well tie column beside every piece, so that
    # every point lies within 20 um of a tie (LU.a); four rows of five devices, the halves alternating.
    finger = SIZES['mirror_main'][0] / 5

    def main_device(half, order):
        return [Mos('pmos', (finger * n, SIZES['mirror_main'][1]), 'VDD', 'IN', f'd{half}', ng=n) for n in order]

    def tie_column():
        tie = Tap('ntap1', 'VDD')
        tie.finger = finger
        return tie

    w, l = SIZES['mirror_cascode']
    cascode = {'in': Mos('pmos', (w / 2, l), 'din', 'cin', 'IN', ng=64, well='din'),
               'out': Mos('pmos', (w / 2, l), 'dout', 'cout', 'ERR', ng=64, well='dout')}
    main_rows = []
    for r in range(4):
        devices = [tie_column()]
        for c in range(5):
            half = ('in', 'out')[(r in (0, 3)) == (c % 2 == 1)]
            for piece in main_device(half, (2, 3) if c < 2 else (3, 2)):
                devices += [piece, tie_column()]
        # the end columns lie 1.6 um inside the ends of the tie strips, as the inner ones do (NBL.b, nmosi.d)
        main_rows.append(packed(devices, 1.6))
    length = max(x + device.width for x, device in main_rows[0]) + 1.6
    piece = cascode['in'].width
    corners = ((length - 2 * piece - 3.0) / 2, (length + 3.0) / 2)
    ends = [('out', 'in'), ('in', 'out')]
    rows = [[(x, cascode[half]) for x, half in zip(corners, ends[0])]] + main_rows
    rows.append([(x, cascode[half]) for x, half in zip(corners, ends[1])])

    left = {'dout': -1.5, 'din': -1.5 - PITCH}
    right = {net: length + 1.5 + PITCH * i for i, net in enumerate(['din', 'dout', 'cin', 'cout'])}
    reach = {net: [x] for net, x in list(right.items()) + list(bus.items())}
    for net, x in left.items():
        reach[net].append(x)
    points = {net: [] for net in list(right) + list(bus)}
    left_points = {net: [] for net in left}

    # each cascode half's own well, tied to its source
    def well_ties(y, halves):
        for x, half in zip(corners, halves):
            net = f'd{half}'
            middle, top = strip(cell, 'ntap1', x, x + piece, y, [(left if x == corners[0] else right)[net]])
            (left_points if x == corners[0] else points)[net].append(middle)
        return top

    y = well_ties(0.0, ends[0])
    channels = []
    for n in range(0, len(rows), 2):
        if n:
            middle, y = strip(cell, 'ntap1', 0, length, y, reach['VDD'])
            points['VDD'].append(middle)
        level, y = band(cell, y, rows[n], rows[n + 1], reach)
        channels.append(channel_edges(level))
        for net, at in level.items():
            points[net].append(at)
            if net in left:
                left_points[net].append(at)
    top = well_ties(y, ends[1])

    bottom, upper = channels[0][1] - 0.31, channels[-1][0] + 0.31
    rect(cell, 'nwell', -0.31, bottom, length + 0.31, upper)
    for x in corners:
        rect(cell, 'nwell', x - 0.31, 0.21, x + piece + 0.31, bottom - 3.0)
        rect(cell, 'nwell', x - 0.31, upper + 3.0, x + piece + 0.31, top - 0.21)

    for net, x in left.items():
        spine(cell, x, left_points[net])
    for net, x in right.items():
        spine(cell, x, points[net])
    return cell, right, points, top


# drivers, steering, amplifiers and switches

class Block:
    def __init__(self, cell, level, width, height, edge):
        self.cell, self.level, self.width, self.height, self.edge = cell, level, width, height, edge


def logic_block(name, bottom, top, ports):
    cell = layout.create_cell(name)
    bottom = packed([Tap('ptap1', 'VSS')] + bottom + [Tap('ptap1', 'VSS')], 0.5)
    top = packed([Tap('ntap1', 'VDD')] + top + [Tap('ntap1', 'VDD')], 0.5)
    width = max(x + device.width for x, device in bottom + top) + 0.5
    level, height = band(cell, 0.5, bottom, top, {net: [-1.0, width + 1.0] for net in ports})
    return Block(cell, level, width, height + 0.5, -0.8)


def strapped_block(name, bottom, top, ports, right=0.0):
    cell = layout.create_cell(name)
    bottom, top = packed(bottom, 0.5), packed(top, 0.5)
    width = max(x + device.width for x, device in bottom + top) + 0.5
    ties = {'VSS': -1.0, 'VDD': -1.6}
    reach = {net: [-3.0, width + right] for net in ports}
    for net, x in ties.items():
        reach[net].append(x)
    low, y = strip(cell, 'ptap1', 0, width, 0.0, [ties['VSS']])
    level, y = band(cell, y, bottom, top, reach)
    high, height = strip(cell, 'ntap1', 0, width, y, [ties['VDD']])
    rect(cell, 'nwell', -0.31, channel_edges(level)[1] - 0.31, width + 0.31, height - 0.21)
    spine(cell, ties['VSS'], [low, level['VSS']])
    spine(cell, ties['VDD'], [high, level['VDD']])
    return Block(cell, level, width, height, -2.8)


def steer_block():
    size = SIZES
    bottom = [Mos('nmos', size['steer_switch'], 'drain', 'on', 'CELL'), Mos('nmos', size['steer_switch'], 'drain', 'off', 'VDD'),
              Mos('nmos', size['steer_n'], 'VSS', 'T', 'off'), Mos('nmos', size['steer_n'], 'VSS', 'off', 'on')]
    top = [Mos('pmos', size['steer_p'], 'VDD', 'T', 'off'), Mos('pmos', size['steer_p'], 'VDD', 'off', 'on')]
    return logic_block('steer', bottom, top, ['T', 'CELL', 'drain', 'VDD', 'VSS'])


def driver_block(k):
    size = SIZES
    # fingers of 6 um at most, as spice/abord_core.spice gives them
    ng = SWITCH_FINGERS[k]
    bottom = [Mos('nmos', size[f'switch{k}'], 'c', 'gl', 'LOAD', ng=ng), Mos('nmos', size[f'switch{k}'], 'c', 'ga', 'IN', ng=ng),
              Mos('nmos', size[f'switch{k}'], 'c', 'gs', 'ERR', ng=ng),
              Mos('nmos', size['buffer_n'], 'VSS', 'ML', 'mlb'), Mos('nmos', size['driver_n'], 'VSS', 'mlb', 'gl'),
              Mos('nmos', size['buffer_n'], 'VSS', 'MS', 'msb'), Mos('nmos', size['driver_n'], 'VSS', 'msb', 'gs'),
              Mos('nmos', size['nor_n'], 'VSS', 'ML', 'nadd'), Mos('nmos', size['nor_n'], 'VSS', 'MS', 'nadd'),
              Mos('nmos', size['buffer_n'], 'VSS', 'nadd', 'naddb'), Mos('nmos', size['driver_n'], 'VSS', 'naddb', 'ga')]
    top = [Mos('pmos', size['buffer_p'], 'VDD', 'ML', 'mlb'), Mos('pmos', size['driver_p'], 'VDD', 'mlb', 'gl'),
           Mos('pmos', size['buffer_p'], 'VDD', 'MS', 'msb'), Mos('pmos', size['driver_p'], 'VDD', 'msb', 'gs'),
           Mos('pmos', size['nor_p'], 'VDD', 'ML', 'no1'), Mos('pmos', size['nor_p'], 'no1', 'MS', 'nadd'),
           Mos('pmos', size['buffer_p'], 'VDD', 'nadd', 'naddb'), Mos('pmos', size['driver_p'], 'VDD', 'naddb', 'ga')]
    return logic_block(f'driver{k}', bottom, top, ['ML', 'MS', 'c', 'LOAD', 'IN', 'ERR', 'VDD', 'VSS'])


def amp_block(name, inn):
    size = SIZES
    bottom = [Mos('nmos', size['amp_tail'], 'VSS', 'VBN', 'src'), Mos('nmos', size[inn], 'src', 'INN', 'fb'),
              Mos('nmos', size['amp_inp'], 'src', 'INP', 'first'), Mos('nmos', size['amp_sink'], 'VSS', 'VBN', 'OUT', ng=4)]
    top = [Mos('pmos', size['amp_load'], 'VDD', 'fb', 'fb'), Mos('pmos', size['amp_load'], 'VDD', 'fb', 'first'),
           Mos('pmos', size['amp_drive'], 'VDD', 'first', 'OUT', ng=8)]
    block = strapped_block(name, bottom, top, ['INP', 'INN', 'OUT', 'VBN', 'VDD', 'VSS', 'first'], right=4.0)
    cell, level, width = block.cell, block.level, block.width

    # compensation capacitor above, OUT on its metal5 bottom plate and first on its topmetal1 top plate
    side, _ = size['amp_comp']
    bottom_plate, top_plate = width + 1.0, width + 3.5
    x, y = bottom_plate - side / 2, block.height + 1.5
    pcell(cell, 'cmim', x, y, w=um(side), l=um(side))
    via(cell, bottom_plate, level['OUT'], 2, 5, pad=0.5)
    rect(cell, 'm5', bottom_plate - 0.5, level['OUT'] - 0.145, bottom_plate + 0.5, y)
    via(cell, top_plate, level['first'], 2, 5, pad=0.5)
    rect(cell, 'm5', top_plate - 0.5, level['first'] - 0.5, top_plate + 0.5, level['first'] + 0.5)
    rect(cell, 'topvia1', top_plate - 0.21, level['first'] - 0.21, top_plate + 0.21, level['first'] + 0.21)
    rect(cell, 'tm1', top_plate - 1.0, level['first'] - 1.0, top_plate + 1.0, y + 1.0)
    block.width, block.height = max(width + 4.5, x + side + 0.6), y + side + 0.6
    return block


def switch_block():
    size = SIZES
    bottom = [Mos('nmos', size['reset_buffer_n'], 'VSS', 'RESET', 'rb'), Mos('nmos', size['reset_buffer_n'], 'VSS', 'rb', 'r'),
              Mos('nmos', size['reset_n'], 'ERR', 'r', 'IN'),
              Mos('nmos', size['join_buffer_n'], 'VSS', 'JOIN', 'jb'), Mos('nmos', size['join_driver_n'], 'VSS', 'jb', 'j'),
              Mos('nmos', size['join_n'], 'ERR', 'j', 'IN', ng=16),
              Mos('nmos', size['bleed_on_n'], 'IN', 'j', 'btop', ng=2), Mos('nmos', size['bleed_off'], 'VDD', 'jb', 'btop'),
              Mos('nmos', size['bleed_cascode'], 'btop', 'VBC', 'bmid', ng=8), Mos('nmos', size['bleed'], 'VSS', 'VBN', 'bmid', ng=8)]
    top = [Mos('pmos', size['reset_buffer_p'], 'VDD', 'RESET', 'rb'), Mos('pmos', size['reset_buffer_p'], 'VDD', 'rb', 'r'),
           Mos('pmos', size['reset_p'], 'ERR', 'rb', 'IN'),
           Mos('pmos', size['join_buffer_p'], 'VDD', 'JOIN', 'jb'), Mos('pmos', size['join_driver_p'], 'VDD', 'jb', 'j', ng=2),
           Mos('pmos', size['join_p'], 'ERR', 'jb', 'IN', ng=4), Mos('pmos', size['bleed_on_p'], 'IN', 'jb', 'btop', ng=2)]
    return strapped_block('switches', bottom, top, ['RESET', 'JOIN', 'ERR', 'IN', 'VBN', 'VBC', 'VDD', 'VSS'])


# top level

PORTS = ('VDD VSS VBN VBC VREFD LOAD IN ERR MSB_LOAD3 MSB_LOAD2 MSB_LOAD1 MSB_LOAD0 MSB_SUB3 MSB_SUB2 MSB_SUB1 '
         'MSB_SUB0 HALF3 HALF2 HALF1 HALF0 RESET JOIN').split() + [f'TRIM{k}_{b}' for k in '7654' for b in '43210']
BUSES = ['VDD', 'VSS', 'IN', 'ERR', 'VBN', 'VBC', 'LOAD']


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def link(top, start, end, y):
    via(top, start, y, 2, 4, pad=0.5)
    via(top, end, y, 3, 4)
    rect(top, 'm4', min(start, end) - 0.145, y - 0.15, max(start, end) + 0.145, y + 0.15)


def core():
    top = layout.create_cell('abord_core')
    bus = {net: 262.0 + 2.0 * i for i, net in enumerate(BUSES)}
    taps = {net: [] for net in BUSES}
    links = {net: [] for net in BUSES}
    labels = []

    mirror, mirror_spines, mirror_points, mirror_height = mirror_block({net: bus[net] for net in ('VDD', 'IN', 'ERR')})
    place(top, mirror, 0.0, 0.0)
    base = snap(mirror_height + 8.0)
    array, array_spines, array_points, _ = array_block({net: bus[net] for net in ('VSS', 'VBN', 'VBC')})
    place(top, array, 0.0, base)
    for net in ('VDD', 'IN', 'ERR'):
        taps[net] += mirror_points[net]
    for net in ('VSS', 'VBN', 'VBC'):
        taps[net] += [base + y for y in array_points[net]]
    spines = {net: (x, 0.0, mirror_points[net], []) for net, x in mirror_spines.items()}
    spines.update({net: (x, base, array_points[net], []) for net, x in array_spines.items()})

    def hook(block, x, y, net, target):
        at = y + block.level[net]
        if target in BUSES:
            link(top, x + block.edge, bus[target], at)
            links[target].append(at)
        else:
            link(top, x + block.edge, spines[target][0], at)
            spines[target][3].append(at)

    def port(x, y, text):
        label(top, 'm2', x, y, text)
        labels.append(text)

    # drivers and trim steering beside the array
    steer = steer_block()
    x, y = 282.0, base + 2.0
    for index, k in enumerate('4567'):
        driver = driver_block(k)
        place(top, driver.cell, x, y)
        for net in ('LOAD', 'IN', 'ERR', 'VDD', 'VSS'):
            hook(driver, x, y, net, net)
        hook(driver, x, y, 'c', f'c{k}')
        port(x + driver.width + 0.8, y + driver.level['ML'], f'MSB_LOAD{index}')
        port(x + driver.width + 0.8, y + driver.level['MS'], f'MSB_SUB{index}')
        y += driver.height + 1.0
        for bit in '43210h':
            place(top, steer.cell, x, y)
            hook(steer, x, y, 'VDD', 'VDD')
            hook(steer, x, y, 'VSS', 'VSS')
            if bit == 'h':
                hook(steer, x, y, 'CELL', 'ERR')
                hook(steer, x, y, 'drain', f'hc{k}')
                port(x + steer.width + 0.8, y + steer.level['T'], f'HALF{index}')
            else:
                hook(steer, x, y, 'CELL', f'c{k}')
                hook(steer, x, y, 'drain', f'd{k}{bit}')
                port(x + steer.width + 0.8, y + steer.level['T'], f'TRIM{k}_{bit}')
            y += steer.height + 1.0

    # regulation amplifiers and switches beside the mirror
    x, y = 284.0, 2.0
    for name, inn, nets in (('amp_in', 'amp_inn_wide', {'INN': 'din', 'OUT': 'cin'}),
                            ('amp_out', 'amp_inn', {'INP': 'din', 'INN': 'dout', 'OUT': 'cout'})):
        amp = amp_block(name, inn)
        place(top, amp.cell, x, y)
        for net in ('VDD', 'VSS', 'VBN'):
            hook(amp, x, y, net, net)
        for net, target in nets.items():
            hook(amp, x, y, net, target)
        if name == 'amp_in':
            port(x - 2.6, y + amp.level['INP'], 'VREFD')
        y += amp.height + 2.0
    switches = switch_block()
    place(top, switches.cell, x, y)
    for net in ('VDD', 'VSS', 'VBN', 'VBC', 'IN', 'ERR'):
        hook(switches, x, y, net, net)
    for net in ('RESET', 'JOIN'):
        port(x + switches.width - 0.3, y + switches.level[net], net)

    # buses, and the spines of the array and the mirror drawn on to their links
    for net, x in bus.items():
        spine(top, x, taps[net], links[net], width=1.0)
        label(top, 'm3', x, max(taps[net] + links[net]), net)
        labels.append(net)
    for x, offset, points, ys in spines.values():
        if ys:
            ys = ys + [offset + y for y in points]
            rect(top, 'm3', x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
    assert sorted(labels) == sorted(PORTS), 'a port is not labelled'
    return top


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config('text-visible', 'false')
    view.set_config('background-color', '#ffffff')
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 1100)


if __name__ == '__main__':
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, 'build', 'abord_core.gds')
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    core()
    layout.write(gds)
    picture(gds, os.path.join(root, 'layout', 'abord_core.png'))
