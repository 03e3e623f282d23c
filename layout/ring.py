"""Draws lt_ring from analog/lt_ring.sp into build/layout/lt_ring.gds (python3 layout/ring.py [--spans]).

The placement and the track plans below are written by hand; every device's size and nets are read from the
schematic.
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
MET2_PIN, MET2_LABEL = (69, 16), (69, 5)

PORTS = "vctrl ibias band3 band2 band1 band0 en out vdd vss".split()

# lower row, left to right: bias, then the ring's starvers, resets and switches with the three stages
# side by side in each group, then the output stage; "|" starts a new well group
LOWER = """
  rtap xrf rtap xrt rtap xrsd rtap xrsf rtap xrc rtap |
  ptap xmd ptap xmf/5 ptap xmen ptap xmbyp ptap xmtn1 xmtn2 ptap xmbn1 xmbn2 ptap xmc ptap xmcen ptap
  xmnc xmnc2 ptap xmnb ptap xmein xmoffn ptap |
  ntap xmpd ntap xmpm ntap xmtp1 xmtp2 ntap xmbp1 xmbp2 ntap xmpc ntap xmpc2 ntap xmeip xmoffp ntap |
  ptap xmbn ptap xmns1 xmns2 xmns3 ptap xmln1 xmln2 ptap xmrn1 xmrn2 xmrn3 xmon1 xmon2 ptap xmni1 xmni2 xmni3
  xmon3 xmgn1 xmgn2 ptap |
  ntap xmgp1 xmgp2 xmop3 xmpi1 xmpi2 xmpi3 ntap xmop1 xmop2 xmrp1 xmrp2 xmrp3 ntap xmlp1 xmlp2 ntap
  xmps1 xmps2 xmps3 ntap xmbp ntap
"""

# channel tracks, each from its row upward; nets on one line share a track and must not overlap
LOWER_TRACKS = """
  n1
  -
  n2
  -
  n3
  vss
  sd cs s1
  sf cd s2
  cr cn s3
  sum bpa p1
  ibf tedb p2
  ted p3
  gm
  byp1 d1
  byp d2
  vdd
  nbias
  vss
  pbias
  vdd
  enb o
  og
  vss
  out
  vdd
  en
  vctrl ibias
  vss
"""

# the bank tiles' channel, between their switches below and their holders above
TILE_TRACKS = """
  vss
  band0
  band1
  band2
  band3
  vss
  n1 n2 n3
  vdd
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
        self.straps = []      # (x, y, net, side): side +1 for a row below its channel, -1 above it
        self.drops = []       # (x, y, net, x1, x2): metal-3 drops from the capacitors above
        self.plates = []      # (x, y, net): via stacks on bank plate stripes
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


def column(span, size, space, margin):
    """Centres of a row of cuts along a span, as many as fit."""
    lo, hi = span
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
        if re.fullmatch(r"c\d\d", net):
            # a bank plate: a via stack up to the plate's own metal-3 drop, no strap
            yc = vy(cuts[len(cuts) // 2])
            d.box(MET1, xc - 0.16, vy(cuts[0] - 0.145), xc + 0.16, vy(cuts[-1] + 0.145))
            d.square(VIA1, xc, yc, 0.15)
            d.square(MET2, xc, yc, 0.4)
            d.square(VIA2, xc, yc, 0.2)
            d.plates.append((snap(xc + d.dx), yc + d.dy, net))
            continue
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
        """Places one row of elements from x0, top edge on y = 0; returns each device's x and the end."""
        x = x0
        where = {}
        for gi, group in enumerate(g.split() for g in spec.split("|")):
            if gi:
                x += 1.2
            start = x
            for k, name in enumerate(group):
                if name.endswith("tap"):
                    near = [group[j].split("/")[0] for j in (k - 1, k + 1) if 0 <= j < len(group)]
                    h = max([finger(n) for n in near if n in devices] + [0.0]) or 2.0
                    width = draw_tap(d, x, "ntap" if name == "ntap" else "ptap", h, 1)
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
                else:
                    model, nodes, p = devices[name]
                    used.add(name)
                    where[name] = x + d.dx
                    if "fet" in model:
                        width, wf = draw_fet(d, x, model, nodes, p, 1)
                    else:
                        width, yb = draw_resistor(d, x, nodes, p)
                x = snap(x + width + GAP)
            if group[0] == "ntap":
                deepest = max(0.63 + max(finger(n) for n in group if n in devices) + 0.18, 0.45 + 0.84)
                d.box(NWELL, start - 0.18, -0.45, x - GAP + 0.18, -deepest)
        return where, x

    def tracks(text, ybase):
        rows = [line.split() for line in text.strip().splitlines()]
        at = {}
        for i, row in enumerate(rows):
            for net in row:
                if net != "-":
                    at.setdefault(net, []).append(snap(ybase + i * PITCH))
        return rows, at, snap(ybase + (len(rows) - 1) * PITCH)

    # lower tier: the row and its channel
    where, xend = place_row(LOWER, 0.0)
    lower_straps, d.straps = d.straps, []
    lower_rows, lower_at, lower_top = tracks(LOWER_TRACKS, 1.0)

    # bank tiles over the ring: stage 2's over the switches, stage 1's to its left and stage 3's to its right
    bank = {k: [devices[f"xc{k}{bit}"][2] for bit in range(4)] for k in (1, 2, 3)}
    tile_width = sum(p["w"] for p in bank[1]) + 3 * 1.6
    xmid = (where["xmni1"] + where["xmpi3"] + 2.85) / 2
    tiles = {2: snap(xmid - tile_width / 2)}
    tiles[1] = snap(tiles[2] - tile_width - 4.4)
    tiles[3] = snap(tiles[2] + tile_width + 4.4)
    switch_depth = 0.63 + max(finger(f"xms{k}{b}") for k in (1, 2, 3) for b in range(4)) + 0.13
    holder_depth = 0.63 + max(finger(f"xmh{k}{b}") for k in (1, 2, 3) for b in range(4)) + 0.13
    ysw = snap(lower_top + 1.2 + switch_depth)              # top of the switch row
    tile_rows, tile_at, tile_top = tracks(TILE_TRACKS, ysw + 1.0)
    yho = snap(tile_top + 1.0)                               # bottom of the holder row
    ycap = snap(yho + holder_depth + 3.2)                    # bottom edge of the capacitors
    ybus = snap(yho + holder_depth + 0.9)                    # metal-4 bus of the top plates
    lanes = {}
    tile_straps = []
    for k, tx in tiles.items():
        caps = []
        x = tx
        for bit, p in enumerate(bank[k]):
            caps.append((x, p))
            x = snap(x + p["w"] + 1.6)
        # each plate drops at one end, straight onto its switch and holder; the lane of the top plates'
        # drop is outside the bank for stages 1 and 3 and between bits 2 and 3 for stage 2
        drops = [cx + p["w"] - 0.35 for cx, p in caps]
        if k == 1:
            lanes[k] = snap(caps[3][0] + caps[3][1]["w"] + 1.9)
        elif k == 3:
            lanes[k] = snap(caps[0][0] - 1.9)
        else:
            drops[2] = caps[2][0] + 0.35
            lanes[k] = snap(caps[3][0] - 0.8)
        for bit, ((cx, p), xd) in enumerate(zip(caps, drops)):
            name = f"xc{k}{bit}"
            used.add(name)
            d.box(CAPM, cx, ycap, cx + p["w"], ycap + p["l"])
            d.box(MET3, cx - 0.2, ycap - 0.2, cx + p["w"] + 0.2, ycap + p["l"] + 0.2)
            for vx in column((0, p["w"]), 0.2, 0.2, 0.3):
                for vy in column((0, p["l"]), 0.2, 0.2, 0.3):
                    d.square(VIA3, cx + vx, ycap + vy, 0.2)
            d.box(MET4, cx + 0.2, ycap + 0.2, cx + p["w"] - 0.2, ycap + p["l"] - 0.2)
            xs = snap(cx + p["w"] / 2) if p["w"] < 1.0 else snap(min(max(cx + 0.5, xd), cx + p["w"] - 0.5))
            d.box(MET4, xs - 0.3, ybus, xs + 0.3, ycap + 0.4)
            # the switch and the holder of this bit, their drains under the drop
            for name, yrow, sign in ((f"xms{k}{bit}", ysw, 1), (f"xmh{k}{bit}", yho, -1)):
                model, nodes, dp = devices[name]
                used.add(name)
                x0 = snap(xd - 0.645)
                d.dx, d.dy = x0, yrow
                draw_fet(d, 0.0, model, nodes, dp, sign)
                d.dx = d.dy = 0.0
            ylow = min(y for (x, y, n) in d.plates if n == f"c{k}{bit}")
            d.box(MET3, xd - 0.25, ylow - 0.25, xd + 0.25, ycap)
        xl = min(cx for cx, _ in caps) - 0.2
        xr = max(cx + p["w"] for cx, p in caps) + 0.2
        d.box(MET4, min(xl, lanes[k] - 0.3), ybus, max(xr, lanes[k] + 0.3), ybus + 0.6)
        # taps at both ends of both rows and under the widest capacitor, and the holders' well
        for xt in (xl - 1.0, caps[3][0] + 1.0, xr + 0.5):
            d.dx, d.dy = xt, ysw
            draw_tap(d, 0.0, "ptap", max(finger(f"xms{k}{b}") for b in range(4)), 1)
            d.dx, d.dy = xt, yho
            draw_tap(d, 0.0, "ntap", max(finger(f"xmh{k}{b}") for b in range(4)), -1)
            d.dx = d.dy = 0.0
        d.box(NWELL, xl - 1.0 - 0.18, yho + 0.45, xr + 0.5 + 0.29 + 0.18,
              yho + max(0.63 + max(finger(f"xmh{k}{b}") for b in range(4)) + 0.18, 0.45 + 0.84))
    tile_straps, d.straps = d.straps, []

    # filter and timer capacitors over the bias part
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

    # jumpers on metal 3 from the lower channel up: the ring nodes in their lanes, the supplies left of
    # the banks
    xs = tiles[1] - 3.0
    jumpers = [(lanes[k], f"n{k}") for k in (1, 2, 3)] + [(snap(xs), "vss"), (snap(xs - 1.0), "vdd")]
    metal3 = []
    rows_base = {"lower": 1.0, "tile": snap(ysw + 1.0)}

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
        for net in set(spans) ^ set(at):
            sys.exit(f"ring.py: {name} channel: net {net} has a strap but no track, or a track but no strap")
        if "--spans" in sys.argv:
            for net in sorted(spans, key=lambda n: min(spans[n])):
                print(f"{name:6s} {net:8s} {min(spans[net]):8.2f} {max(spans[net]):8.2f}")
        extent = {}
        xj = {}
        left = min(min(v) for v in spans.values())
        for net, ys in sorted(at.items()):
            lo, hi = min(spans[net]), max(spans[net])
            if len(ys) > 1:
                # a net with several tracks is tied on metal 3 at the channel's left end
                xj[net] = snap(left - 1.0 - 0.8 * len(xj))
                lo = xj[net]
            for yt in ys:
                extent[(net, yt)] = (lo, hi)
        for i, row in enumerate(rows):
            yrow = snap(rows_base[name] + i * PITCH)
            got = sorted(extent[(n, yrow)] + (n,) for n in row if n != "-")
            for (a1, b1, n1), (a2, b2, n2) in zip(got, got[1:]):
                if a2 < b1 + 1.0:
                    sys.exit(f"ring.py: {name} channel: tracks {n1} and {n2} overlap at y = {yrow}")
        for (net, yt), (a, b) in extent.items():
            d.box(MET2, a - 0.2, yt - TRACK_W / 2, b + 0.2, yt + TRACK_W / 2)
        for net, xc in xj.items():
            for yt in at[net]:
                d.square(VIA2, xc, yt, 0.2)
            d.box(MET3, xc - 0.2, min(at[net]) - 0.2, xc + 0.2, max(at[net]) + 0.2)
            metal3.append((xc - 0.2, xc + 0.2, min(at[net]) - 0.2, max(at[net]) + 0.2, net))
        lows, highs = [], []
        for (x, y, net, sign) in straps:
            yt = min(at[net]) if sign > 0 else max(at[net])
            d.box(MET1, x - 0.13, min(y, yt), x + 0.13, max(y, yt))
            d.square(MET1, x, yt, 0.32)
            d.square(VIA1, x, yt, 0.15)
            (lows if sign > 0 else highs).append((x, yt, net))
        clash = [f"{na} at x = {xa:.2f} and {nb} at x = {xb:.2f}" for (xa, ya, na) in lows
                 for (xb, yb, nb) in highs if na != nb and abs(xa - xb) < 0.46 and yb < ya + 0.46]
        if clash:
            sys.exit(f"ring.py: {name} channel: straps collide: " + "; ".join(clash))
        for (x, y, net, x1, x2) in drops:
            yt = max(at[net])
            d.box(MET3, x1, yt - 0.2, x2, y)
            d.square(VIA2, (x1 + x2) / 2, yt, 0.2)
            metal3.append((x1, x2, yt - 0.2, y, net))
        return extent

    lower_extent = route(lower_rows, lower_at, lower_straps, bias_drops, jumpers, "lower")
    tile_extent = route(tile_rows, tile_at, tile_straps, [], jumpers, "tile")

    for (x, net) in jumpers:
        ya = max(lower_at[net])
        top = ybus + 0.3 if net.startswith("n") else min(tile_at[net])
        d.square(VIA2, x, ya, 0.2)
        d.square(VIA2, x, min(tile_at[net]), 0.2)
        d.box(MET3, x - 0.25, ya - 0.25, x + 0.25, top + 0.25)
        if net.startswith("n"):
            d.square(VIA3, x, top, 0.2)
        metal3.append((x - 0.25, x + 0.25, ya - 0.25, top + 0.25, net))
    for (x, y, net) in d.plates:
        metal3.append((x - 0.25, x + 0.25, y - 0.25, ycap, net))
    for i, (a1, b1, c1, e1, n1) in enumerate(metal3):
        for (a2, b2, c2, e2, n2) in metal3[i + 1:]:
            near = 1.2 if (n1[0] == "c" or n2[0] == "c") and n1 != n2 else 0.3
            if n1 != n2 and a1 < b2 + near and a2 < b1 + near and c1 < e2 + near and c2 < e1 + near:
                sys.exit(f"ring.py: metal 3 of {n1} and {n2} meet near x = {a1:.2f}, y = {c1:.2f}")

    # the three ring nodes are drawn equally long in the lower channel
    ring = {n: lower_extent[(n, lower_at[n][0])] for n in ("n1", "n2", "n3")}
    longest = max(b - a for a, b in ring.values())
    for n, (a, b) in ring.items():
        if b - a < longest:
            yt = lower_at[n][0]
            d.box(MET2, b, yt - TRACK_W / 2, a + longest + 0.2, yt + TRACK_W / 2)

    # ports, labelled at the left end of a track
    for net in PORTS:
        at, extent = (lower_at, lower_extent) if net in lower_at else (tile_at, tile_extent)
        yt = max(at[net])
        a, b = extent[(net, yt)]
        d.box(MET2_PIN, a - 0.2, yt - TRACK_W / 2, a + 0.4, yt + TRACK_W / 2)
        d.text(MET2_LABEL, a + 0.1, yt, net)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(OUT))
    box = d.top.dbbox()
    print(f"ring.py: {len(used)} devices, {len(lower_rows)} + {len(tile_rows)} tracks, "
          f"{box.width():.1f} x {box.height():.1f} um, wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
