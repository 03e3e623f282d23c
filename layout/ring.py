"""Draws lt_ring from analog/lt_ring.sp into build/layout/lt_ring.gds.

Devices stand in one lower row, the bank's switches and holders in an upper row, and every net runs on
a horizontal metal-2 track in the channel between them. The placement and the track plan below are drawn
by hand; the sizes and the connections are read from the schematic, device for device.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "lt_ring.sp"
OUT = ROOT / "build" / "layout" / "lt_ring.gds"

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, RPM, NSDM, PSDM, LVTN = (89, 44), (86, 20), (93, 44), (94, 20), (125, 44)
PIN_LABEL = {MET2: ((69, 16), (69, 5))}

PORTS = "vctrl ibias band3 band2 band1 band0 en out vdd vss".split()

# lower row, left to right: bias, then the three stages as 1, 3, 2 so that no ring node spans more
# than two slices, then the output stage; "|" starts a new well group
LOWER = """
  rtap xrf rtap xrt rtap xrsd rtap xrsf rtap xrc rtap |
  ptap xmd ptap xmf/5 ptap xmen ptap xmbyp ptap xmtn1 xmtn2 ptap xmbn1 xmbn2 ptap xmc ptap xmcen ptap
  xmnc xmnc2 ptap xmnb ptap xmein xmoffn ptap |
  ntap xmpd ntap xmpm ntap xmtp1 xmtp2 ntap xmbp1 xmbp2 ntap xmpc ntap xmpc2 ntap xmeip xmoffp ntap |
  ptap xmns1 xmni1 ptap xmrn1 xmon1 xmln1 ptap | ntap xmlp1 xmop1 xmrp1 ntap xmpi1 xmps1 ntap |
  ptap xmns3 xmni3 ptap xmrn3 xmon3 ptap | ntap xmop3 xmrp3 ntap xmpi3 xmps3 ntap |
  gap3 ptap xmns2 xmni2 ptap xmrn2 xmon2 xmln2 ptap | ntap xmlp2 xmop2 xmrp2 ntap xmpi2 xmps2 ntap |
  ptap xmgn1 xmgn2 ptap xmbn ptap | ntap xmgp1 xmgp2 ntap xmbp ntap
"""

# upper row, the bank's switches and holders over each slice, with its own channel
UPPER = {1: "ptap xms10 xms11 xms12 xms13 ptap | ntap xmh10 xmh11 xmh12 xmh13 ntap",
         3: "ptap xms30 xms31 xms32 xms33 ptap | ntap xmh30 xmh31 xmh32 xmh33 ntap",
         2: "ptap xms20 xms21 xms22 xms23 ptap | ntap xmh20 xmh21 xmh22 xmh23 ntap"}

# channel tracks, each from its row upward; nets on one line share a track and must not overlap
LOWER_TRACKS = """
  n1
  n3
  n2
  vss
  sd cs s1 p1 s3 p3 s2 p2 gm
  sf cd d1 o
  cr cn d2
  sum bpa og
  ibf tedb
  vdd
  nbias
  vss
  pbias
  vdd
  ted
  byp1
  byp
  enb
  en
  vctrl
  ibias
  out
  vss
"""
UPPER_TRACKS = """
  vss
  n1
  n3
  n2
  c10 c30 c20
  c11 c31 c21
  c12 c32 c22
  c13 c33 c23
  vdd
  band0
  band1
  band2
  band3
"""

GRID = 0.005
GAP = 0.4
PITCH = 0.6
TRACK_W = 0.32


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lt_ring")
        self.layers = {}
        self.straps = []      # (x, net, side): side +1 below the channel, -1 above it
        self.drops = []       # (x, y, net, x1, x2): metal-3 drops from the capacitors above
        self.dx = self.dy = 0.0

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(
            db.Box(round((min(x1, x2) + self.dx) * 1000), round((min(y1, y2) + self.dy) * 1000),
                   round((max(x1, x2) + self.dx) * 1000), round((max(y1, y2) + self.dy) * 1000)))

    def strap(self, x, net, sign):
        self.straps.append((snap(x + self.dx), self.dy, net, sign))

    def text(self, layer, x, y, name):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.Text(name, round(x * 1000), round(y * 1000)))

    def square(self, layer, xc, yc, size):
        self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def column(count_span, size, space, margin):
    """Centres of a row of cuts along a span, as many as fit."""
    lo, hi = count_span
    n = max(1, int((hi - lo - 2 * margin + space) // (size + space)))
    used = n * size + (n - 1) * space
    start = snap(lo + (hi - lo - used) / 2 + size / 2)
    return [round(start + i * (size + space), 3) for i in range(n)]


# devices

def read_schematic():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        model = next(w for w in words[1:] if w.startswith("sky130_fd_pr__"))
        nodes = words[1:words.index(model)]
        devices[words[0]] = (model, nodes, {k: float(v) for k, v in params.items()})
    return devices


def draw_fet(d, x0, model, nodes, p, sign):
    """A multi-finger fet whose channel-side edge lies on y = 0; returns its width and finger width."""
    drain, gate, source, _ = nodes
    nf = int(p.get("nf", 1))
    wf, length = snap(p["w"] / nf), p["l"]
    sdw = 0.33
    pitch = length + sdw
    dlen = nf * length + (nf + 1) * sdw
    dtop = 0.63

    def vy(depth):
        return -sign * depth

    d.box(DIFF, x0, vy(dtop), x0 + dlen, vy(dtop + wf))
    for i in range(nf):
        gx = x0 + sdw + i * pitch
        d.box(POLY, gx, vy(0.10), gx + length, vy(dtop + wf + 0.13))
    xpad = snap(x0 + dlen + 0.27)
    d.box(POLY, x0 + sdw, vy(0.10), xpad + 0.33, vy(0.43))
    xg, yg = xpad + 0.165, vy(0.265)
    d.square(LICON, xg, yg, 0.17)
    d.square(NPC, xg, yg, 0.37)
    d.box(LI, xg - 0.165, yg - 0.085, xg + 0.165, yg + 0.085)
    d.square(MCON, xg, yg, 0.17)
    d.box(MET1, xg - 0.13, vy(0.41), xg + 0.13, 0)
    d.strap(xg, gate, sign)

    cuts = column((dtop + 0.06, dtop + wf - 0.06), 0.17, 0.19, 0.0)
    for j in range(nf + 1):
        xc = x0 + sdw / 2 + j * pitch
        net = source if j % 2 == 0 else drain
        for c in cuts:
            d.square(LICON, xc, vy(c), 0.17)
            d.square(MCON, xc, vy(c), 0.17)
        d.box(LI, xc - 0.085, vy(cuts[0] - 0.165), xc + 0.085, vy(cuts[-1] + 0.165))
        d.box(MET1, xc - 0.13, vy(cuts[-1] + 0.145), xc + 0.13, 0)
        d.strap(xc, net, sign)

    d.box(PSDM if "pfet" in model else NSDM, x0 - GAP / 2, vy(dtop - 0.125), xpad + 0.33 + GAP / 2,
          vy(dtop + wf + 0.125))
    if "lvt" in model:
        d.box(LVTN, x0 - 0.18, vy(dtop - 0.18), x0 + dlen + 0.18, vy(dtop + wf + 0.18))
    return xpad + 0.33 - x0, wf


def draw_tap(d, x0, kind, height, sign):
    """A tap column as tall as its neighbours, strapped to its supply."""
    dtop = 0.63
    width = 0.29
    d.box(TAP, x0, -sign * dtop, x0 + width, -sign * (dtop + height))
    xc = x0 + width / 2
    cuts = column((dtop + 0.12, dtop + height - 0.12), 0.17, 0.19, 0.0)
    for c in cuts:
        d.square(LICON, xc, -sign * c, 0.17)
        d.square(MCON, xc, -sign * c, 0.17)
    d.box(LI, xc - 0.085, -sign * (cuts[0] - 0.165), xc + 0.085, -sign * (cuts[-1] + 0.165))
    d.box(MET1, xc - 0.13, -sign * (cuts[-1] + 0.145), xc + 0.13, 0)
    d.strap(xc, "vdd" if kind == "ntap" else "vss", sign)
    d.box(NSDM if kind == "ntap" else PSDM, x0 - GAP / 2, -sign * (dtop - 0.125), x0 + width + GAP / 2,
          -sign * (dtop + height + 0.125))
    return width


def draw_resistor(d, x0, nodes, p):
    """A res_high_po, straight for the short ones and folded for the long ones; returns width and depth."""
    a, b, _ = nodes
    w, length = p["w"], p["l"]
    head, top, space, margin = 2.08, 0.63, 0.5, 0.6
    legs = 1 if length <= 40 else 50
    leg = length if legs == 1 else snap((length - (legs - 1) * (w + space)) / legs)
    xs = [snap(x0 + margin + i * (w + space)) for i in range(legs)]
    ybody, ybot = top + head, top + head + leg
    xright = xs[-1] + w

    for i, xl in enumerate(xs):
        outer = i in (0, legs - 1)
        y1 = top if outer else ybody - w
        y2 = ybot + head if legs == 1 else ybot + w
        d.box(POLY, xl, -y1, xl + w, -y2)
        d.box(POLYRES, xl, -(ybody if outer else ybody - w), xl + w, -(ybot if legs == 1 else ybot + w))
        if i < legs - 1:
            # neighbouring legs join at the bottom and the top in turn
            yj = (ybot, ybot + w) if i % 2 == 0 else (ybody - w, ybody)
            d.box(POLY, xl + w, -yj[0], xs[i + 1], -yj[1])
            d.box(POLYRES, xl + w, -yj[0], xs[i + 1], -yj[1])

    # the heads, 2 um slot contacts beyond each end of the body
    ends = [(xs[0], top, a), (xs[-1], top, b)] if legs > 1 else [(xs[0], top, a), (xs[0], ybot, b)]
    slots = column((0, w), 0.19, 0.52, 0.08)
    mx = column((0, w), 0.17, 0.19, 0.0)
    xstrap = xright + 0.6
    for k, (xl, yh, net) in enumerate(ends):
        y1, y2 = yh + 0.04, yh + 2.04
        for sx in slots:
            d.box(LICON, xl + sx - 0.095, -y1, xl + sx + 0.095, -y2)
        d.box(LI, xl, -(y1 - 0.04), xl + w, -(y2 + 0.04))
        cy = column((y1, y2), 0.17, 0.19, 0.0)
        for yc in cy:
            for xc in mx:
                d.square(MCON, xl + xc, -yc, 0.17)
        x2 = xl + max(w, 0.26)
        if yh == top:
            d.box(MET1, xl, -(cy[-1] + 0.145), x2, 0)
            d.strap(xl + max(w, 0.26) / 2, net, 1)
        else:
            # the far end of a straight resistor is strapped up beside its body
            d.box(MET1, xl, -(cy[-1] + 0.145), xstrap + 0.13, -(cy[0] - 0.145))
            d.box(MET1, xstrap - 0.13, -(cy[-1] + 0.145), xstrap + 0.13, 0)
            d.strap(xstrap, net, 1)

    yend = ybot + head if legs == 1 else ybot + w
    width = (xstrap + 0.13 if legs == 1 else xright) + margin - x0
    d.box(RPM, xs[0] - 0.2, -(top - 0.2), xright + 0.2, -(yend + 0.2))
    d.box(PSDM, x0 - GAP / 2, -(top - 0.11), x0 + width + GAP / 2, -(yend + 0.11))
    d.box(NPC, xs[0] - 0.095, -(top - 0.095), xright + 0.095, -(yend + 0.095))
    return width, yend


def draw_mim(d, x0, y0, nodes, p, xtop):
    """A cap_mim_m3_1 with its plate's corner at (x0, y0); its top plate goes on metal 4 to x = xtop and its
    bottom plate drops on metal 3 from its lower right corner."""
    top_net, bottom_net = nodes
    w, length = p["w"], p["l"]
    d.box(CAPM, x0, y0, x0 + w, y0 + length)
    d.box(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + length + 0.2)
    for cx in column((0, w), 0.2, 0.2, 0.3):
        for cy in column((0, length), 0.2, 0.2, 0.3):
            d.square(VIA3, x0 + cx, y0 + cy, 0.2)
    d.box(MET4, xtop - 0.3, y0 + 0.2, x0 + w - 0.2, y0 + length - 0.2)
    d.drops.append((x0 + w - 0.05, y0 - 0.2, bottom_net, x0 + w - 0.3, x0 + w + 0.2))


def top_drop(d, xtop, y1, y2, net):
    """The top plates' metal-4 spine at x = xtop, down to a metal-3 drop at its foot."""
    d.box(MET4, xtop - 0.3, y1, xtop + 0.3, y2)
    d.square(VIA3, xtop, y1 + 0.3, 0.2)
    d.box(MET3, xtop - 0.25, y1, xtop + 0.25, y1 + 0.6)
    d.drops.append((xtop, y1 + 0.6, net, xtop - 0.25, xtop + 0.25))


def main():
    devices = read_schematic()
    d = Drawing()
    used = set()

    def finger(name):
        model, _, p = devices[name]
        return snap(p["w"] / int(p.get("nf", 1))) if "fet" in model else 0.0

    def place_row(spec, x0):
        """Places one row of elements from x0, top edge on y = 0; returns each device's x, end and depth."""
        x = x0
        where = {}
        depth = 0.0
        for gi, group in enumerate(g.split() for g in spec.split("|")):
            if gi:
                x += 1.2
            start = x
            for k, name in enumerate(group):
                if name.startswith("gap"):
                    x = snap(x + float(name[3:]))
                    start = x
                    continue
                if name.endswith("tap"):
                    near = [group[j].split("/")[0] for j in (k - 1, k + 1) if 0 <= j < len(group)]
                    h = max([finger(n) for n in near if n in devices] + [0.0]) or 2.0
                    width = draw_tap(d, x, "ntap" if name == "ntap" else "ptap", h, 1)
                    depth = max(depth, 0.63 + h)
                elif "/" in name:
                    # a wide device drawn in parts with a tap between them, for latch-up
                    name, parts = name.split("/")
                    model, nodes, p = devices[name]
                    used.add(name)
                    where[name] = x + d.dx
                    part = dict(p, w=p["w"] / int(parts), nf=int(p["nf"]) // int(parts))
                    for i in range(int(parts)):
                        if i:
                            width = draw_tap(d, x, "ptap", finger(name), 1)
                            x = snap(x + width + GAP)
                        width, wf = draw_fet(d, x, model, nodes, part, 1)
                        if i < int(parts) - 1:
                            x = snap(x + width + GAP)
                    depth = max(depth, 0.63 + wf + 0.13)
                else:
                    model, nodes, p = devices[name]
                    used.add(name)
                    where[name] = x + d.dx
                    if "fet" in model:
                        width, wf = draw_fet(d, x, model, nodes, p, 1)
                        depth = max(depth, 0.63 + wf + 0.13)
                    else:
                        width, yb = draw_resistor(d, x, nodes, p)
                        depth = max(depth, yb)
                x = snap(x + width + GAP)
            if group[0] == "ntap":
                deepest = max(0.63 + max(finger(n) for n in group if n in devices) + 0.18, 0.45 + 0.84)
                d.box(NWELL, start - 0.18, -0.45, x - GAP + 0.18, -deepest)
        return where, x, depth

    def tracks(text, ybase):
        rows = [line.split() for line in text.strip().splitlines()]
        at = {}
        for i, row in enumerate(rows):
            for net in row:
                at.setdefault(net, []).append(snap(ybase + i * PITCH))
        return rows, at, snap(ybase + (len(rows) - 1) * PITCH)

    # lower tier: the row and its channel
    where, xend, _ = place_row(LOWER, 0.0)
    lower_straps, d.straps = d.straps, []
    lower_rows, lower_at, lower_top = tracks(LOWER_TRACKS, 1.0)

    # upper tier over each slice
    upper_depth = 0.63 + max(finger(n) for spec in UPPER.values() for n in spec.split() if n in devices) + 0.3
    yu = snap(lower_top + 1.0 + upper_depth)
    for stage, spec in UPPER.items():
        d.dx, d.dy = where[f"xmns{stage}"], yu
        got, _, _ = place_row(spec, 0.0)
        where.update(got)
    d.dx = d.dy = 0.0
    upper_straps, d.straps = d.straps, []
    upper_rows, upper_at, upper_top = tracks(UPPER_TRACKS, yu + 1.0)

    # capacitors: each bank over its slice, narrowest lowest, top plates joined on a metal-4 spine at the
    # left; filter and timer over the bias part
    ycap = snap(upper_top + 2.0)
    for stage in (1, 3, 2):
        x0 = where[f"xmns{stage}"]
        xtop = snap(x0 - 1.9)
        y = ycap
        for bit in range(4):
            name = f"xc{stage}{bit}"
            model, nodes, p = devices[name]
            used.add(name)
            draw_mim(d, x0, y, nodes, p, xtop)
            y = snap(y + p["l"] + 2.0)
        top_drop(d, xtop, ycap - 0.2, y - 2.0 - 0.2 + 0.0 + 0.6, f"n{stage}")
    bank_drops, d.drops = d.drops, []
    x = where["xmd"]
    for name in ("xcf", "xct"):
        model, nodes, p = devices[name]
        used.add(name)
        xtop = snap(x - 1.9)
        draw_mim(d, x, ycap, nodes, p, xtop)
        top_drop(d, xtop, ycap - 0.2, ycap + p["l"] - 0.2, nodes[0])
        x = snap(x + p["w"] + 5.0)
    bias_drops = d.drops

    missing = set(devices) - used
    if missing:
        sys.exit(f"ring.py: not placed: {' '.join(sorted(missing))}")

    # jumpers on metal 3 between the two channels: each ring node in its slice, the supplies left of the
    # ring, and nets with two tracks in one channel at the channel's left end
    xring = where["xmns1"] - 1.2
    jumpers = [(snap(where[f"xmns{k}"] + 2.6), f"n{k}") for k in (1, 2, 3)]
    jumpers += [(snap(xring - 3.4), "vss"), (snap(xring - 4.2), "vdd")]

    def route(rows, at, straps, drops, ends, name):
        """Draws one channel: tracks over their straps, vias, and the metal-3 drops that land on it."""
        spans = {}
        for (x, y, net, sign) in straps:
            spans.setdefault(net, []).append(x)
        for (x, y, net, x1, x2) in drops:
            spans.setdefault(net, []).append(x)
        for (x, net) in ends:
            if net in at:
                spans.setdefault(net, []).append(x)
        if name == "lower":
            ring = [x for n in ("n1", "n2", "n3") for x in spans[n]]
            for n in ("n1", "n2", "n3"):
                spans[n] += [min(ring), max(ring)]
            for net in PORTS:
                if net in at:
                    spans.setdefault(net, []).append(-2.5)
        for net in set(spans) ^ set(at):
            sys.exit(f"ring.py: {name} channel: net {net} has a strap but no track, or a track but no strap")
        if "--spans" in sys.argv:
            for net in sorted(spans, key=lambda n: min(spans[n])):
                print(f"{name:6s} {net:8s} {min(spans[net]):8.2f} {max(spans[net]):8.2f}")
        extent = {}
        xj = {}
        for net, ys in at.items():
            lo, hi = min(spans[net]), max(spans[net])
            if len(ys) > 1:
                xj[net] = snap(min(spans[net]) - 1.0 - 0.8 * len(xj))
                lo = xj[net]
            for yt in ys:
                extent[(net, yt)] = (lo, hi)
        for i, row in enumerate(rows):
            yrow = snap(rows_base[name] + i * PITCH)
            got = sorted(extent[(n, yrow)] + (n,) for n in row)
            for (a1, b1, n1), (a2, b2, n2) in zip(got, got[1:]):
                if a2 < b1 + 1.0:
                    sys.exit(f"ring.py: {name} channel: tracks {n1} and {n2} overlap at y = {yrow}")
        for (net, yt), (a, b) in extent.items():
            d.box(MET2, a - 0.2, yt - TRACK_W / 2, b + 0.2, yt + TRACK_W / 2)
        for net, xc in xj.items():
            for yt in at[net]:
                d.square(VIA2, xc, yt, 0.2)
            d.box(MET3, xc - 0.2, min(at[net]) - 0.2, xc + 0.2, max(at[net]) + 0.2)
        for (x, y, net, sign) in straps:
            yt = min(at[net])
            d.box(MET1, x - 0.13, y, x + 0.13, yt)
            d.square(MET1, x, yt, 0.32)
            d.square(VIA1, x, yt, 0.15)
        for (x, y, net, x1, x2) in drops:
            yt = max(at[net])
            d.box(MET3, x1, yt - 0.2, x2, y)
            d.square(VIA2, (x1 + x2) / 2, yt, 0.2)
            metal3.append((x1, x2, yt - 0.2, y, net))
        for net, xc in xj.items():
            metal3.append((xc - 0.2, xc + 0.2, min(at[net]) - 0.2, max(at[net]) + 0.2, net))
        return extent

    rows_base = {"lower": 1.0, "upper": snap(yu + 1.0)}
    metal3 = []
    lower_extent = route(lower_rows, lower_at, lower_straps, bias_drops, jumpers, "lower")
    upper_extent = route(upper_rows, upper_at, upper_straps, bank_drops, jumpers, "upper")

    for (x, net) in jumpers:
        ya, yb = max(lower_at[net]), min(upper_at[net])
        d.square(VIA2, x, ya, 0.2)
        d.square(VIA2, x, yb, 0.2)
        d.box(MET3, x - 0.2, ya - 0.2, x + 0.2, yb + 0.2)
        metal3.append((x - 0.2, x + 0.2, ya - 0.2, yb + 0.2, net))
    for i, (a1, b1, c1, e1, n1) in enumerate(metal3):
        for (a2, b2, c2, e2, n2) in metal3[i + 1:]:
            if n1 != n2 and a1 < b2 + 0.3 and a2 < b1 + 0.3 and c1 < e2 + 0.3 and c2 < e1 + 0.3:
                sys.exit(f"ring.py: metal 3 of {n1} and {n2} meet near x = {a1:.2f}")

    # ports, labelled at the left end of a track
    for net in PORTS:
        at, extent = (lower_at, lower_extent) if net in lower_at else (upper_at, upper_extent)
        yt = max(at[net])
        a, b = extent[(net, yt)]
        d.box((69, 16), a - 0.2, yt - TRACK_W / 2, a + 0.4, yt + TRACK_W / 2)
        d.text((69, 5), a + 0.1, yt, net)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(OUT))
    box = d.top.dbbox()
    print(f"ring.py: {len(used)} devices, {len(lower_rows)} + {len(upper_rows)} tracks, "
          f"{box.width():.1f} x {box.height():.1f} um, wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
