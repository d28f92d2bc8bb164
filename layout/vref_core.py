"""Draws vref_core from cells/vref_core.spice: python3 layout/vref_core.py OUT.gds"""
import math
import os
import re
import sys

import klayout.db as db

# SCHEMATIC
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCH = open(os.path.join(ROOT, 'cells', 'vref_core.spice')).read()
PORTS = re.search(r'^\.subckt vref_core (.*)$', SCH, re.M).group(1).split()
DEV = {}
for line in SCH.splitlines():
    t = line.split('$')[0].split()
    if t and t[0].startswith('x'):
        pars = dict(p.split('=') for p in t if '=' in p)
        nodes = [n for n in t[1:] if '=' not in n]
        DEV[t[0]] = (nodes[:-1], nodes[-1], {k: float(v) for k, v in pars.items()})

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('vref_core')
LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), pres=(66, 13), licon=(66, 44),
             li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
             m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
             npc=(95, 20), rpm=(86, 20))
CUT = dict(licon=(0.17, 0.17), mcon=(0.17, 0.19), via1=(0.15, 0.17), via2=(0.2, 0.2), via3=(0.2, 0.2))


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LAYER[layer])).insert(db.DBox(x0, y0, x1, y1))


def ring(layer, x0, y0, x1, y1, w):
    outer = db.Region(db.DBox(x0 - w, y0 - w, x1 + w, y1 + w).to_itype(ly.dbu))
    top.shapes(ly.layer(*LAYER[layer])).insert(outer - db.Region(db.DBox(x0, y0, x1, y1).to_itype(ly.dbu)))


def cuts(layer, x0, y0, x1, y1, ix, iy=None):
    size, space = CUT[layer]
    x0, y0, x1, y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
    n = [int((b - a - 2 * i + space) / (size + space) + 1e-6)
         for a, b, i in ((x0, x1, ix), (y0, y1, ix if iy is None else iy))]
    off = [math.floor(((b - a) - k * size - (k - 1) * space) / 2 / 0.005 + 1e-6) * 0.005
           for (a, b), k in zip(((x0, x1), (y0, y1)), n)]
    for i in range(n[0]):
        for j in range(n[1]):
            x, y = x0 + off[0] + i * (size + space), y0 + off[1] + j * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(x, y, lo, hi, h=0.35):
    for k in range(lo, hi):
        box('m%d' % k, x - h, y - h, x + h, y + h)
        cuts('via%d' % k, x - h, y - h, x + h, y + h, 0.09)
    box('m%d' % hi, x - h, y - h, x + h, y + h)


def label(layer, name, x, y):
    top.shapes(ly.layer(LAYER[layer][0], 5)).insert(db.DText(name, db.DTrans(db.DPoint(x, y))))


# RESISTORS
W = float(DEV['xr1_1'][1].split('_')[-1].replace('p', '.'))
P = W + 0.48
groups = {}
for name, (nodes, model, par) in DEV.items():
    if name.startswith('xr'):
        groups.setdefault(name.rsplit('_', 1)[0], []).append(dict(n1=nodes[0], n2=nodes[1], l=par['l']))


def units(chain, single_first):
    k = len(chain) % 2 if single_first else 0
    return ([chain[:k]] if k else []) + [chain[i:i + 2] for i in range(k, len(chain), 2)]


def interleave(x, y):
    options = []
    for firsts in ((True, False), (False, True), (True, True), (False, False)):
        keyed = []
        for tie, (c, first) in enumerate(zip((x, y), firsts)):
            done = 0
            for u in units(c, first):
                keyed.append(((done + len(u) / 2) / len(c), tie, u))
                done += len(u)
        order = [(tie, u) for _, tie, u in sorted(keyed, key=lambda k: k[:2])]
        pos, i = [[], []], 0
        for tie, u in order:
            pos[tie] += range(i, i + len(u))
            i += len(u)
        options.append((abs(sum(pos[0]) / len(pos[0]) - sum(pos[1]) / len(pos[1])), order))
    row = []
    for k, (tie, u) in enumerate(min(options, key=lambda o: o[0])[1]):
        for s in u:
            s.update(role='xy'[tie], unit=k)
            row.append(s)
    return row


chains = [sum((groups[g] for g in c), []) for c in
          (['xr1'], ['xr4t', 'xr4b'], ['xr2at', 'xr2am', 'xr2ab'], ['xr2bt', 'xr2bm', 'xr2bb'])]
row = interleave(chains[0], chains[1]) + interleave(chains[2], chains[3])
end_strip = dict(n1='VSSA', n2='VSSA', role='d')  # dummies
row = [dict(row[0], **end_strip)] + row + [dict(row[-1], **end_strip)]
for i, s in enumerate(row):
    s.update(x=i * P, used=set())
LMAX = max(s['l'] for s in row)
Q1, Q2 = DEV['xq1'][0][2], DEV['xq2a'][0][2]
EXITS = set(PORTS) | {Q2}


def head(s, end):
    e = s['l'] / 2
    return (e + 0.025, e + 2.05) if end == 'top' else (-e - 2.05, -e - 0.025)


exits = []
for s in row:
    e = s['l'] / 2
    box('poly', s['x'], -e - 2.08, s['x'] + W, e + 2.08)
    box('pres', s['x'], -e, s['x'] + W, e)
    for y0, y1 in ((e, e + 2.0), (-e, -e - 2.0)):
        box('licon', s['x'] + W / 2 - 0.095, y0, s['x'] + W / 2 + 0.095, y1)
    for y0, y1 in ((e - 0.08, e + 2.08), (-e + 0.08, -e - 2.08)):
        box('li', s['x'], y0, s['x'] + W, y1)
    for end in ('top', 'bot'):
        y0, y1 = head(s, end)
        box('m1', s['x'] + 0.05, y0, s['x'] + W - 0.05, y1)
        cuts('mcon', s['x'] + 0.05, y0, s['x'] + W - 0.05, y1, 0.03, 0.06)
    if s['role'] == 'd':
        exits += [(s, 'top', 'VSSA'), (s, 'bot', 'VSSA')]
for c in chains:  # links within a pair at the short end, between units at the long end
    short, long_ = ('bot', 'top') if c[0]['role'] == 'x' else ('top', 'bot')
    for a, b in zip(c, c[1:]):
        end = short if a['unit'] == b['unit'] else long_
        a['used'].add(end)
        b['used'].add(end)
        (ya0, ya1), (yb0, yb1) = head(a, end), head(b, end)
        y0, y1 = max(ya0, yb0), min(ya1, yb1)
        if abs(b['x'] - a['x'] - P) < 1e-6:  # neighbours
            box('m1', a['x'] + 0.05, y0, b['x'] + W - 0.05, y1)
        else:  # over the other chain's heads
            box('m2', a['x'] + 0.05, y0, b['x'] + W - 0.05, y1)
            for s in (a, b):
                cuts('via1', s['x'] + 0.05, y0, s['x'] + W - 0.05, y1, 0.085)
        if a['n2'] in EXITS:
            exits.append((a, end, a['n2']))
    for s, net in ((c[0], c[0]['n1']), (c[-1], c[-1]['n2'])):
        end = next(e for e in ('top', 'bot') if e not in s['used'])
        s['used'].add(end)
        exits.append((s, end, net))
X1 = row[-1]['x'] + W
YH = LMAX / 2 + 2.08
box('npc', -0.095, -YH - 0.095, X1 + 0.095, YH + 0.095)
box('rpm', -0.29, -YH - 0.2, X1 + 0.29, YH + 0.2)
GX0, GY0, GX1, GY1 = -0.48, -YH - 0.48, X1 + 0.48, YH + 0.48
ring('tap', GX0, GY0, GX1, GY1, 0.3)
ring('li', GX0, GY0, GX1, GY1, 0.3)
box('psdm', GX0 - 0.425, GY0 - 0.425, GX1 + 0.425, GY1 + 0.425)
for x0, y0, x1, y1 in ((GX0, GY0 - 0.3, GX1, GY0), (GX0, GY1, GX1, GY1 + 0.3),
                       (GX0 - 0.3, GY0, GX0, GY1), (GX1, GY0, GX1 + 0.3, GY1)):
    cuts('licon', x0, y0, x1, y1, 0.065)

# BUSES ABOVE AND BELOW THE STRIPS
side_nets = {e: sorted({n for _, end, n in exits if end == e}) for e in ('top', 'bot')}
bus_y = {}
for e, sign in (('top', 1), ('bot', -1)):
    for k, n in enumerate(side_nets[e]):
        y = sign * (YH + 0.6 + k * 1.0)
        bus_y[n, e] = (min(y, y + sign * 0.5), max(y, y + sign * 0.5))
YT = YH + 0.6 + len(side_nets['top']) * 1.0
bus_x = {}
for s, end, n in exits:
    y0, y1 = head(s, end)
    b0, b1 = bus_y[n, end]
    box('m1', s['x'] + 0.05, min(y0, b0), s['x'] + W - 0.05, max(y1, b1))
    cuts('via1', s['x'] + 0.05, b0, s['x'] + W - 0.05, b1, 0.085)
    bus_x.setdefault((n, end), []).extend([s['x'], s['x'] + W])

for x in (GX0 - 0.15, GX1 + 0.15):  # substrate ring to both VSSA buses
    y0, y1 = bus_y['VSSA', 'bot'][0], bus_y['VSSA', 'top'][1]
    box('m1', x - 0.2, y0, x + 0.2, y1)
    cuts('mcon', x - 0.2, GY0, x + 0.2, GY1, 0.06)
    for e in ('top', 'bot'):
        cuts('via1', x - 0.2, bus_y['VSSA', e][0], x + 0.2, bus_y['VSSA', e][1], 0.085)
        bus_x['VSSA', e].extend([x - 0.2, x + 0.2])

# PNP ARRAY
PNP = 'sky130_fd_pr__pnp_05v5_W3p40L3p40'
ly.read(os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp',
                     PNP + '.gds'))
PP = 6.44
XP, YP = 0.0, YT + 2.5
emitter = {}
for i in range(5):
    for j in range(5):
        x, y = XP + i * PP, YP + j * PP
        top.insert(db.DCellInstArray(ly.cell(PNP).cell_index(), db.DTrans(db.DPoint(x, y))))
        for bx0, by0 in ((0.4, 3.0), (5.5, 3.0), (3.0, 0.4), (3.0, 5.5)):  # base to collector
            box('li', x + bx0, y + by0, x + bx0 + 0.8, y + by0 + 0.7)
        net = Q1 if (i, j) == (2, 2) else Q2 if max(abs(i - 2), abs(j - 2)) == 1 else 'VSSA'
        emitter[i, j] = (x + 3.35, y + 3.35)
        if net == 'VSSA':  # dummy emitter to its collector
            box('m1', x + 0.2, y + 3.0, x + 1.9, y + 3.7)
            cuts('mcon', x + 0.2, y + 3.0, x + 0.6, y + 3.7, 0.06)
        elif net == Q2:
            cuts('via1', x + 1.825, y + 1.825, x + 4.875, y + 4.875, 0.3)
(x0, y0), (x1, y1) = emitter[1, 1], emitter[3, 3]
ring('m2', x0 + 1.525, y0 + 1.525, x1 - 1.525, y1 - 1.525, 3.05)  # Q2 emitters
stack(*emitter[2, 2], 1, 4)
stack(*emitter[0, 0], 1, 3)
stack(*emitter[1, 1], 2, 3)  # risers' ends

# INPUT PAIR
mpa, mpd = DEV['xmpa'][2], DEV['xmpd1'][2]
K = max(1, round(mpa['w'] / 40))
WF, LG, SD = mpa['w'] / (4 * K), mpa['l'], 0.29
ND = max(1, round(mpd['w'] / WF))
NG = 2 * ND + 8 * K
PM = LG + SD
XM, YM = XP + 5 * PP + 3.5, YP + 1.5
DW = NG * PM + SD


def gate(g):
    return 'S' if g < ND or g >= NG - ND else 'ABBA'[(g - ND) // 2 % 4]


def strip(d):
    f = d - ND
    if d <= ND or d >= NG - ND or f % 2 == 0:
        return 'S'
    return {'A': 'DA', 'B': 'X'}[gate(d)]


box('diff', XM, YM, XM + DW, YM + WF)
box('psdm', XM - 0.125, YM - 0.125, XM + DW + 0.125, YM + WF + 0.125)
BUS = {n: YM + round(WF * k / 6 / 0.005) * 0.005 for n, k in (('X', 1), ('S', 3), ('DA', 5))}
HB = round(min(0.8, WF / 6 - 0.3) / 0.005) * 0.005
for g in range(NG):
    x0 = XM + SD + g * PM
    up = gate(g) != 'B'
    box('poly', x0, YM - (0.13 if up else 0.485), x0 + LG, YM + WF + (0.485 if up else 0.13))
    hy = YM + WF + 0.235 if up else YM - 0.405
    cuts('licon', x0 + 0.135, hy, x0 + LG - 0.135, hy + 0.17, 0.1, 0)
    box('li', x0, hy, x0 + LG, hy + 0.17)
    if gate(g) != 'S':
        cuts('mcon', x0 + 0.135, hy, x0 + LG - 0.135, hy + 0.17, 0.06, 0)
for d in range(NG + 1):
    x0 = XM + d * PM
    dummy = d < ND or d > NG - ND
    box('li', x0 + 0.06, YM + 0.02, x0 + 0.23, YM + WF + (0.405 if dummy else -0.02))
    cuts('licon', x0 + 0.06, YM + 0.02, x0 + 0.23, YM + WF - 0.02, 0, 0.08)
    box('m1', x0 - 0.015, YM, x0 + 0.305, YM + WF)
    cuts('mcon', x0 - 0.015, YM, x0 + 0.305, YM + WF, 0.06)
    cuts('via1', x0 - 0.015, BUS[strip(d)] - HB, x0 + 0.305, BUS[strip(d)] + HB, 0.085)
for x0, x1 in ((XM + 0.06, XM + ND * PM), (XM + (NG - ND) * PM + SD, XM + DW - 0.06)):  # dummy gates to S
    box('li', x0, YM + WF + 0.235, x1, YM + WF + 0.405)
box('npc', XM + SD + 0.135, YM + WF + 0.135, XM + DW - SD - 0.135, YM + WF + 0.505)
box('npc', XM + SD + 0.135, YM - 0.505, XM + DW - SD - 0.135, YM - 0.135)
GA = XM + SD + ND * PM, XM + (NG - ND) * PM
GB = GA[0] + 2 * PM, GA[1] - 2 * PM
box('m1', GA[0], YM + WF + 0.205, GA[1], YM + WF + 0.6)  # TA gates
box('m1', GB[0], YM - 0.6, GB[1], YM - 0.205)  # TB gates
for n, y in BUS.items():
    box('m2', XM - 0.8, y - HB, XM + DW + (0.8 if n == 'S' else 2.5), y + HB)
    label('m2', n, XM + DW + 0.5, y)
RX0, RY0, RX1, RY1 = XM - 0.34, YM - 0.745, XM + DW + 0.34, YM + WF + 0.745
ring('tap', RX0, RY0, RX1, RY1, 0.17)
ring('li', RX0, RY0, RX1, RY1, 0.17)
ring('nsdm', RX0 + 0.125, RY0 + 0.125, RX1 - 0.125, RY1 - 0.125, 0.42)
box('nwell', RX0 - 0.35, RY0 - 0.35, RX1 + 0.35, RY1 + 0.35)
for x0, y0, x1, y1 in ((RX0 + 0.3, RY0 - 0.17, RX1 - 0.3, RY0), (RX0 + 0.3, RY1, RX1 - 0.3, RY1 + 0.17),
                       (RX0 - 0.17, RY0 + 0.3, RX0, RY1 - 0.3), (RX1, RY0 + 0.3, RX1 + 0.17, RY1 - 0.3)):
    cuts('licon', x0, y0, x1, y1, 0.0)
for x in (RX0 - 0.085, RX1 + 0.085):  # well tie to S
    box('m1', x - 0.175, RY0 + 0.3, x + 0.175, RY1 - 0.3)
    cuts('mcon', x - 0.085, RY0 + 0.3, x + 0.085, RY1 - 0.3, 0.0)
    cuts('via1', x - 0.175, BUS['S'] - HB, x + 0.175, BUS['S'] + HB, 0.085)

# MIM CAPACITORS
cw, cl = DEV['xc2a'][2]['w'], DEV['xc2a'][2]['l']
YC = RY1 + 0.17 + 2.5
XCA = XM + 5.0
XCB = XCA + cw + 2.5
for xc in (XCA, XCB):
    box('capm', xc, YC, xc + cw, YC + cl)
    box('m3', xc - 0.2, YC - 0.2, xc + cw + 0.2, YC + cl + 0.2)
    box('m4', xc + 0.195, YC + 0.195, xc + cw - 0.195, YC + cl - 0.195)
    cuts('via3', xc + 0.3, YC + 0.3, xc + cw - 0.3, YC + cl - 0.3, 0.0)

# RISERS FROM THE BUSES
target = {'VSSA': emitter[0, 0], Q2: emitter[1, 1], Q1: emitter[2, 2],
          'TA': (XCA + 3, YC + 0.5), 'TB': (XCB + 3, YC + 0.5), 'B': (XCB + cw + 2.5, YC + cl / 2)}
for n, (x, y) in target.items():
    ys = [bus_y[n, e] for e in ('top', 'bot') if (n, e) in bus_y]
    box('m3', x - 0.35, min(y0 for y0, _ in ys), x + 0.35, y)
    for e in ('top', 'bot'):
        if (n, e) in bus_y:
            stack(x, sum(bus_y[n, e]) / 2, 2, 3)
            bus_x[n, e].extend([x - 0.35, x + 0.35])
stack(target['TA'][0], YM + WF + 0.6, 1, 3)
stack(target['TB'][0], YM - 0.6, 1, 3)
stack(*target['B'], 3, 4)
box('m4', XCB + cw - 1, YC + cl / 2 - 0.4, target['B'][0] + 0.35, YC + cl / 2 + 0.4)
xa, ya = emitter[2, 2]  # A to its top plate
box('m4', xa - 0.35, ya, xa + 0.35, YC + cl / 2 + 0.4)
box('m4', xa - 0.35, YC + cl / 2 - 0.4, XCA + 1, YC + cl / 2 + 0.4)
labelled = set(BUS)
for (n, e), xs in sorted(bus_x.items(), key=lambda k: k[0][1] != 'top'):
    y0, y1 = bus_y[n, e]
    box('m2', min(xs) - 0.3, y0, max(xs) + 0.3, y1)
    if n in PORTS and n not in labelled:
        label('m2', n, min(xs), (y0 + y1) / 2)
        labelled.add(n)

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
ly.write(sys.argv[1])
