#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota.py  OTA core layout from circuits/ota.sp
# ----------------------------------------------------------------------------
import json
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "ota.sp"
OUTPUT = ROOT / "build" / "gds" / "ota.gds"
FINGERS = ROOT / "build" / "gds" / "ota_fingers.json"

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "dnwell": (64, 18), "nwell":  (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":   (66, 20), "licon":  (66, 44), "li":    (67, 20), "mcon":  (67, 44),
    "met1":   (68, 20), "via1":   (68, 44), "met2":  (69, 20), "via2":  (69, 44),
    "met3":   (70, 20), "via3":   (70, 44), "met4":  (71, 20), "capm":  (89, 44),
    "nsdm":   (93, 44), "psdm":   (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
    "m3label": (70, 5), "m3pin":  (70, 16),
}

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

GRID        = 0.005
CUT         = 0.17    # licon and mcon
STRIP       = 0.29    # contacted diffusion between gates
LICON_PITCH = 0.34
MCON_PITCH  = 0.36
CUT_END     = 0.12    # first cut from the diffusion end
HEAD_Y      = -0.35   # gate contact centre below the diffusion
POLY_END    = 0.13    # poly past the diffusion, top side
STRAP       = 0.32    # met1 strap width
TRACK       = 0.40    # met2 track and met3 spine width
TRACK_PITCH = 0.70
SPINE_PITCH = 0.80
VIA1        = 0.15
VIA2        = 0.20
VIA3        = 0.20
RING_SIDE   = 0.60    # ring centre to the devices, sides and top
RING_BOTTOM = 1.20    # ring centre below the diffusion
TAP         = 0.29
WELL_MARGIN = 0.35    # ring centre to the well or p-well edge
ITEM_GAP    = 1.50    # between wells, p-wells and guard rings in a band
SEGMENT_GAP = 0.60    # between diffusions in one block
TRACK_GAP   = 0.80    # ring centre to the first track
BAND_GAP    = 2.00
DNW_MARGIN  = 2.00    # deep n-well past its p-wells
DNW_GAP     = 5.00    # deep n-well to other wells
CAP_GAP     = 2.00
CAP_TAB     = 2.00    # bottom plate beyond the MIM for its via2


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model = name, nets, model
        self.w, self.l = params["w"], params["l"]

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]


def read_netlist(path, subcircuit):
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    ports, devices, inside = None, {}, False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == subcircuit:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = Device(words[0], plain[:-1], plain[-1].split("__")[-1],
                                       {key: float(value) for key, value in params.items()})
    if ports is None:
        sys.exit(f"{path}: no subcircuit {subcircuit}")
    return ports, devices


PORTS, DEVICES = read_netlist(NETLIST, "ota")


def units(pattern):
    """Instances whose names match pattern, in netlist order."""
    found = [name for name in DEVICES if re.fullmatch(pattern, name)]
    if not found:
        sys.exit(f"no instance matches {pattern} in {NETLIST}")
    return found


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts_along(start, stop, size, pitch):
    """Centres of cuts of one size filling [start, stop], centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + i * pitch) for i in range(count)]


def via1(cell, x, y):
    square(cell, "via1", x, y, VIA1)


# ----------------------------------------------------------------------------
# Fingers and diffusion chains
# ----------------------------------------------------------------------------

class Finger:
    def __init__(self, name, width):
        self.device = DEVICES[name]
        self.name, self.w, self.l = name, snap(width), self.device.l


def split(name, count):
    """count fingers of one instance, its width shared equally."""
    return [Finger(name, DEVICES[name].w / count) for _ in range(count)]


def folded(name, target):
    """An instance folded into fingers of about target um."""
    return split(name, max(1, round(DEVICES[name].w / target)))


def chain(fingers):
    """Orient fingers so that neighbours share a diffusion strip where they can.

    Returns segments as (strip nets, fingers); a new diffusion starts where two
    neighbours have no net in common or differ in width.
    """
    segments, start = [], 0
    while start < len(fingers):
        best = None
        for first in ((fingers[start].device.source, fingers[start].device.drain),
                      (fingers[start].device.drain, fingers[start].device.source)):
            strips, end = list(first), start + 1
            while end < len(fingers):
                terminals = (fingers[end].device.source, fingers[end].device.drain)
                if fingers[end].w != fingers[start].w or strips[-1] not in terminals:
                    break
                strips.append(terminals[1] if terminals[0] == strips[-1] else terminals[0])
                end += 1
            if best is None or end > best[1]:
                best = (strips, end)
        strips, end = best
        segments.append((strips, fingers[start:end]))
        start = end
    return segments


# ----------------------------------------------------------------------------
# Blocks: diffusions with their ring, implants and well
# ----------------------------------------------------------------------------

class Block:
    """Fingers in one well (or on the substrate), with a tap ring on bulk.

    kind is "p" or "n", well is "nwell", "pwell" (isolated, in deep n-well) or
    "sub". Local origin: x at the left diffusion edge, y at the diffusion bottom.
    """

    def __init__(self, name, kind, well, bulk, fingers, lvt=True):
        self.name, self.kind, self.well, self.bulk, self.lvt = name, kind, well, bulk, lvt
        self.segments = chain(fingers)
        self.width = sum(STRIP * len(strips) + sum(f.l for f in row) for strips, row in self.segments)
        self.width += SEGMENT_GAP * (len(self.segments) - 1)
        self.height = max(row[0].w for _, row in self.segments)
        self.ring = (-RING_SIDE, -RING_BOTTOM, self.width + RING_SIDE, self.height + RING_SIDE)
        margin = TAP / 2 if well == "sub" else WELL_MARGIN
        self.outer = (self.ring[0] - margin, self.ring[1] - margin, self.ring[2] + margin, self.ring[3] + margin)

    def draw(self, cell, x0, pins):
        implant, ring_implant = ("psdm", "nsdm") if self.kind == "p" else ("nsdm", "psdm")
        x = x0
        self.placed = []
        for strips, fingers in self.segments:
            w = fingers[0].w
            start, end = x, x + STRIP * len(strips) + sum(f.l for f in fingers)
            box(cell, "diff", start, 0, end, w)
            for i, net in enumerate(strips):
                centre = x + STRIP / 2
                self.contact_strip(cell, centre, w)
                pins.append((net, centre, CUT_END - 0.06, "up"))
                x += STRIP
                if i < len(fingers):
                    finger = fingers[i]
                    gate = x + finger.l / 2
                    self.gate(cell, gate, finger.l, w)
                    self.placed.append((finger, gate, x - start, end - x - finger.l))
                    pins.append((finger.device.gate, gate, HEAD_Y + CUT / 2 + 0.06, "down"))
                    x += finger.l
            x += SEGMENT_GAP

        # implants, threshold and nitride cut
        box(cell, implant, x0 - 0.125, -0.125, x0 + self.width + 0.125, self.height + 0.125)
        box(cell, "npc", x0, HEAD_Y - 0.19, x0 + self.width, HEAD_Y + 0.185)
        if self.lvt:
            box(cell, "lvtn", x0 - 0.2, HEAD_Y - 0.35, x0 + self.width + 0.2, self.height + POLY_END + 0.2)

        # tap ring on the bulk
        left, bottom, right, top_ = (x0 + self.ring[0], self.ring[1], x0 + self.ring[2], self.ring[3])
        tap_ring(cell, left, bottom, right, top_, ring_implant)
        square(cell, "mcon", left, top_, CUT)
        pins.append((self.bulk, left, top_ - CUT / 2 - 0.06, "up"))

        outer = (x0 + self.outer[0], self.outer[1], x0 + self.outer[2], self.outer[3])
        if self.well == "nwell":
            box(cell, "nwell", *outer)
        self.drawn = outer
        return outer

    @staticmethod
    def contact_strip(cell, x, w):
        licons = cuts_along(CUT_END, w - CUT_END, CUT, LICON_PITCH)
        for y in licons:
            square(cell, "licon", x, y, CUT)
        box(cell, "li", x - CUT / 2, CUT_END - 0.08, x + CUT / 2, w - CUT_END + 0.08)
        for y in cuts_along(CUT_END, w - CUT_END, CUT, MCON_PITCH):
            square(cell, "mcon", x, y, CUT)

    @staticmethod
    def gate(cell, x, length, w):
        box(cell, "poly", x - length / 2, HEAD_Y - CUT / 2 - 0.085, x + length / 2, w + POLY_END)
        square(cell, "licon", x, HEAD_Y, CUT)
        square(cell, "li", x, HEAD_Y, 0.33)
        square(cell, "mcon", x, HEAD_Y, CUT)


def tap_ring(cell, left, bottom, right, top_, implant):
    """A contacted tap ring on the centre line given, with its li."""
    half = TAP / 2
    for x1, y1, x2, y2 in ((left, bottom, right, bottom), (left, top_, right, top_),
                           (left, bottom, left, top_), (right, bottom, right, top_)):
        box(cell, "tap", x1 - half, y1 - half, x2 + half, y2 + half)
        box(cell, implant, x1 - half - 0.125, y1 - half - 0.125, x2 + half + 0.125, y2 + half + 0.125)
        box(cell, "li", x1 - CUT / 2, y1 - CUT / 2, x2 + CUT / 2, y2 + CUT / 2)
        if y1 == y2:
            for x in cuts_along(x1 + 0.3, x2 - 0.3, CUT, 0.5):
                square(cell, "licon", x, y1, CUT)
        else:
            for y in cuts_along(y1 + 0.3, y2 - 0.3, CUT, 0.5):
                square(cell, "licon", x1, y, CUT)


class Guard:
    """Blocks side by side inside a substrate tap ring on net."""

    def __init__(self, net, blocks):
        self.net, self.blocks = net, blocks
        self.width = sum(b.outer[2] - b.outer[0] for b in blocks) + ITEM_GAP * (len(blocks) - 1)
        inner_bottom = min(b.outer[1] for b in blocks)
        inner_top = max(b.outer[3] for b in blocks)
        self.ring = (-0.5 - TAP / 2, inner_bottom - 0.5 - TAP / 2, self.width + 0.5 + TAP / 2,
                     inner_top + 0.5 + TAP / 2)
        self.outer = tuple(v + d * TAP / 2 for v, d in zip(self.ring, (-1, -1, 1, 1)))

    def draw(self, cell, x0, pins):
        x = x0
        for block in self.blocks:
            block.draw(cell, x - block.outer[0], pins)
            x += block.outer[2] - block.outer[0] + ITEM_GAP
        left, bottom, right, top_ = (x0 + self.ring[0], self.ring[1], x0 + self.ring[2], self.ring[3])
        tap_ring(cell, left, bottom, right, top_, "psdm")
        square(cell, "mcon", left, top_, CUT)
        pins.append((self.net, left, top_ - CUT / 2 - 0.06, "up"))
        return (x0 + self.outer[0], self.outer[1], x0 + self.outer[2], self.outer[3])


# ----------------------------------------------------------------------------
# Bands: items in a row, source and drain tracks above, gate tracks below
# ----------------------------------------------------------------------------

class Band:
    def __init__(self, name, items):
        self.name, self.items = name, items
        self.cell = layout.create_cell(name)
        self.pins, self.outers = [], []
        x = 0.0
        for item in items:
            self.outers.append(item.draw(self.cell, x - item.outer[0], self.pins))
            x += item.outer[2] - item.outer[0] + ITEM_GAP
        self.width = x - ITEM_GAP
        self.top_edge = max(o[3] for o in self.outers)
        self.bottom_edge = min(o[1] for o in self.outers)

    def nets(self, side):
        return sorted({net for net, _, _, d in self.pins if d == side})

    def route(self, wanted):
        """Tracks for the nets that wanted(net) keeps, and straps up or down to them."""
        self.tracks = {}
        up = [n for n in self.nets("up") if wanted(n)]
        down = [n for n in self.nets("down") if wanted(n)]
        for i, net in enumerate(up):
            self.tracks[(net, "up")] = snap(self.top_edge + TRACK_GAP + i * TRACK_PITCH)
        for i, net in enumerate(down):
            self.tracks[(net, "down")] = snap(self.bottom_edge - TRACK_GAP - i * TRACK_PITCH)
        for net, x, y, side in self.pins:
            if (net, side) not in self.tracks:
                continue
            ty = self.tracks[(net, side)]
            if side == "up":
                box(self.cell, "met1", x - STRAP / 2, y, x + STRAP / 2, ty + 0.16)
            else:
                box(self.cell, "met1", x - STRAP / 2, ty - 0.16, x + STRAP / 2, y)
            via1(self.cell, x, ty)
        ys = list(self.tracks.values())
        self.extent = (min([self.bottom_edge] + ys) - TRACK / 2, max([self.top_edge] + ys) + TRACK / 2)

    def track_span(self, net, side):
        xs = [x for n, x, _, s in self.pins if n == net and s == side]
        return min(xs), max(xs)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def centroid_order(first, second):
    """Units of two devices as A B B A, repeated."""
    order, a, b = [], list(first), list(second)
    while a or b:
        for pick in (a, b, b, a):
            if pick:
                order.append(pick.pop(0))
    return order


def fingers(order):
    return [finger for unit in order for finger in unit]


def singles(pattern):
    return [split(name, 1) for name in units(pattern)]


def halves(pattern_a, pattern_b):
    """A B B A in one diffusion.

    A's drains sit at the ends and B's in the middle, in the reference well as
    at the outputs, so each mirror side keeps its ratio of drain junctions.
    """
    return fingers(centroid_order(singles(pattern_a), singles(pattern_b)))


def mirror_tops(patterns, first, second, middle):
    """Folded tops: the repeated output units at both ends, the others between."""
    folded_units = {key: [folded(name, TOP_FINGER) for name in units(p)] for key, p in patterns.items()}
    outer = centroid_order(folded_units[first], folded_units[second])
    inner = [unit for key in middle for unit in folded_units[key]]
    return fingers(outer[:len(outer) // 2] + inner + outer[len(outer) // 2:])


TOP_FINGER = 16
PAIR_FINGER = 10

# NMOS mirror tops on the substrate
nmos_tops = Band("nmos_tops", [Block("nmos_tops", "n", "sub", "vss", mirror_tops(
    {"3": "xm3t", "5": "xm5t", "6": "xm6t", "8": "xm8t", "4": r"xm4t\d+", "7": r"xm7t\d+"},
    "4", "7", ("3", "5", "8", "6")))])

# NMOS CMFB halves, one isolated p-well per bulk net
nmos_vcm = Band("nmos_halves_vcm", [Block("nmos_vcm", "n", "pwell", "vcm",
                                          halves("xm3[ab]", "xm5[ab]") + halves("xm6[ab]", "xm8[ab]"))])
nmos_sense = Band("nmos_halves_sense", [
    Block(f"nmos_{net}", "n", "pwell", net, halves(rf"xm4{side}\d+", rf"xm7{side}\d+"))
    for side, net in (("a", "senp"), ("b", "senn"))])

# PMOS CMFB halves, one n-well per bulk net
pmos_halves = Band("pmos_halves", [
    Block("pmos_vcm", "p", "nwell", "vcm", halves("xm13[ab]", "xm15[ab]")),
    *[Block(f"pmos_{net}", "p", "nwell", net, halves(rf"xm14{side}\d+", rf"xm16{side}\d+"))
      for side, net in (("a", "senp"), ("b", "senn"))]])

# Pair current sources: each self-cascode split in halves, M9 and M10 common-centroid
stacks = (("xm9t", "xm9b", "xm10b", "xm10t"), ("xmbt", "xmbb", "xmbb", "xmbt"), ("xm10t", "xm10b", "xm9b", "xm9t"))
pmos_sources = Band("pmos_sources", [Block("pmos_sources", "p", "nwell", "vdd",
                                           [Finger(name, DEVICES[name].w / 2) for stack in stacks for name in stack])])

# PMOS mirror tops
pmos_tops = Band("pmos_tops", [Block("pmos_tops", "p", "nwell", "vdd", mirror_tops(
    {"13": "xm13t", "15": "xm15t", "14": r"xm14t\d+", "16": r"xm16t\d+"}, "14", "16", ("13", "15")))])

# Input pair in bn, bp, bp and bn islands, main and auxiliary pairs common-centroid
main_n = folded("xm1a", PAIR_FINGER) + folded("xm1b", PAIR_FINGER)
main_p = folded("xm2a", PAIR_FINGER) + folded("xm2b", PAIR_FINGER)
aux_n, aux_p = folded("xm11", PAIR_FINGER), folded("xm12", PAIR_FINGER)
pair_islands = [
    Block("pair_bn_left", "p", "nwell", "bn", aux_n[:len(aux_n) // 2] + main_n[:len(main_n) // 2]),
    Block("pair_bp_left", "p", "nwell", "bp", aux_p[:len(aux_p) // 2] + main_p[:len(main_p) // 2]),
    Block("pair_bp_right", "p", "nwell", "bp", main_p[len(main_p) // 2:] + aux_p[len(aux_p) // 2:]),
    Block("pair_bn_right", "p", "nwell", "bn", main_n[len(main_n) // 2:] + aux_n[len(aux_n) // 2:]),
]

# Pseudo-resistors, one n-well each. A leg is one finger, so that its p+
# junctions, which set the resistance, stay as the schematic sizes them.
pseudo = [Block(f"pseudo_r{k}", "p", "nwell", f"r{k}", [Finger(f"xpr{k}{leg}", DEVICES[f"xpr{k}{leg}"].w)
                                                         for leg in "ab"], lvt=False)
          for k in range(1, 5)]
pair = Band("pair", [Guard("vss", pair_islands), *pseudo])

BANDS = [nmos_tops, nmos_vcm, nmos_sense, pmos_halves, pmos_sources, pmos_tops, pair]

# ----------------------------------------------------------------------------
# Nets: a track where a net has two pins, a spine where it has two tracks
# ----------------------------------------------------------------------------

CAPS = {name: device for name, device in DEVICES.items() if device.model == "cap_mim_m3_1"}
CAP_NETS = sorted({d.nets[0] for d in CAPS.values()}) + sorted({d.nets[1] for d in CAPS.values()})

pin_count, groups = {}, {}
for band in BANDS:
    for net, _, _, side in band.pins:
        pin_count[net] = pin_count.get(net, 0) + 1
        groups.setdefault(net, set()).add((band.name, side))


def wanted(net):
    return net in PORTS or net in CAP_NETS or pin_count[net] > 1


SPINES = [net for net in CAP_NETS]
SPINES += [net for net in PORTS if net not in SPINES]
SPINES += sorted(net for net in groups if net not in SPINES and len(groups[net]) > 1)

for band in BANDS:
    band.route(wanted)

# ----------------------------------------------------------------------------
# Placement: capacitors, spine channel, bands stacked upwards
# ----------------------------------------------------------------------------

spine_x0 = max(d.w for d in CAPS.values()) + 0.3 + CAP_TAB + 3.0
spine_x = {net: snap(spine_x0 + i * SPINE_PITCH) for i, net in enumerate(SPINES)}
bands_x0 = snap(spine_x0 + len(SPINES) * SPINE_PITCH + 4.0)

# The deep n-well reaches DNW_MARGIN past the p-wells and must clear the
# bands around it by DNW_GAP, which the two bands inside it reserve.
band_y, y = {}, 0.0
for band in BANDS:
    low, high = band.extent
    gap = BAND_GAP
    if band is nmos_vcm:
        low = min(low, min(o[1] for o in band.outers) - DNW_MARGIN - 0.4 - DNW_GAP)
    if band is nmos_sense:
        high = max(high, max(o[3] for o in band.outers) + DNW_MARGIN + 0.4 + DNW_GAP)
        gap = 3.0
    band_y[band.name] = snap(y + (gap if band_y else 0) - low)
    y = band_y[band.name] + high
    top.insert(db.DCellInstArray(band.cell.cell_index(), db.DTrans(bands_x0, band_y[band.name])))

# ----------------------------------------------------------------------------
# Tracks into the spine channel
# ----------------------------------------------------------------------------

spine_reach = {net: [] for net in SPINES}
for band in BANDS:
    dy = band_y[band.name]
    for (net, side), ty in band.tracks.items():
        low, high = band.track_span(net, side)
        x_low = bands_x0 + low - 0.3
        if net in spine_x:
            x_low = spine_x[net] - 0.3
            square(top, "via2", spine_x[net], dy + ty, VIA2)
            spine_reach[net].append(dy + ty)
        box(top, "met2", x_low, dy + ty - TRACK / 2, bands_x0 + high + 0.3, dy + ty + TRACK / 2)

# ----------------------------------------------------------------------------
# Deep n-well around the NMOS halves' p-wells, tied to vdd
# ----------------------------------------------------------------------------

holes = [db.DBox(bands_x0 + o[0], band_y[b.name] + o[1], bands_x0 + o[2], band_y[b.name] + o[3])
         for b in (nmos_vcm, nmos_sense) for o in b.outers]
hull = holes[0]
for hole in holes[1:]:
    hull += hole
dnw = hull.enlarged(DNW_MARGIN, DNW_MARGIN)
box(top, "dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
nwell_ring = db.Region(dnw.enlarged(0.4, 0.4).to_itype(layout.dbu))
for hole in holes:
    nwell_ring -= db.Region(hole.to_itype(layout.dbu))
top.shapes(index["nwell"]).insert(nwell_ring)
ring = dnw.enlarged(-RING_SIDE, -RING_SIDE)
tap_ring(top, ring.left, ring.bottom, ring.right, ring.top, "nsdm")

# The ring's vdd tie runs in the gap between the two bands of p-wells.
tie_y = snap((band_y[nmos_vcm.name] + nmos_vcm.extent[1] + band_y[nmos_sense.name] + nmos_sense.extent[0]) / 2)
square(top, "mcon", ring.left, tie_y, CUT)
box(top, "met1", ring.left - STRAP / 2, tie_y - 0.2, ring.left + STRAP / 2, tie_y + 0.2)
via1(top, ring.left, tie_y)
box(top, "met2", spine_x["vdd"] - 0.3, tie_y - TRACK / 2, ring.left + 0.3, tie_y + TRACK / 2)
square(top, "via2", spine_x["vdd"], tie_y, VIA2)
spine_reach["vdd"].append(tie_y)

# ----------------------------------------------------------------------------
# Input capacitors in one column, bottom plates out to the right
# ----------------------------------------------------------------------------

y2 = band_y[pair.name] + pair.extent[1]
plates = {}
for name, device in CAPS.items():
    x1, x2, y1 = 0.3, 0.3 + device.w, y2 - device.l
    box(top, "capm", x1, y1, x2, y2)
    box(top, "met3", x1 - 0.3, y1 - 0.3, x2 + CAP_TAB, y2 + 0.3)
    for vx in cuts_along(x1 + 1, x2 - 1, VIA3, 2.0):
        for vy in cuts_along(y1 + 1, y2 - 1, VIA3, 2.0):
            square(top, "via3", vx, vy, VIA3)
    plates.setdefault(device.nets[0], []).append((x1, y1, x2, y2))

    # bottom plate to its spine in met2
    bottom, jy = device.nets[1], snap((y1 + y2) / 2)
    for vx in (x2 + CAP_TAB - 1.0, x2 + CAP_TAB - 0.5):
        square(top, "via2", vx, jy, VIA2)
    box(top, "met2", x2 + CAP_TAB - 1.3, jy - TRACK / 2, spine_x[bottom] + 0.3, jy + TRACK / 2)
    square(top, "via2", spine_x[bottom], jy, VIA2)
    spine_reach[bottom].append(jy)
    y2 = y1 - 0.3 - CAP_GAP - 0.3

# top plates in met4, one sheet for each pair of capacitors
for net, boxes in plates.items():
    low, high = min(b[1] for b in boxes) - 0.2, max(b[3] for b in boxes) + 0.2
    box(top, "met4", min(b[0] for b in boxes) - 0.2, low, spine_x[net] + 0.3, high)
    drop = snap((low + high) / 2)
    square(top, "via3", spine_x[net], drop, VIA3)
    spine_reach[net].append(drop)

# ----------------------------------------------------------------------------
# Spines and port labels
# ----------------------------------------------------------------------------

for net, ys in spine_reach.items():
    if not ys:
        sys.exit(f"spine {net} reaches nothing")
    x = spine_x[net]
    box(top, "met3", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)
    if net in PORTS:
        label_y = max(ys)
        box(top, "m3pin", x - TRACK / 2, label_y - 0.2, x + TRACK / 2, label_y + 0.2)
        top.shapes(index["m3label"]).insert(db.DText(net, x, label_y))

# ----------------------------------------------------------------------------
# Floating wells, for ota_wells in circuits/wells.sp
# ----------------------------------------------------------------------------

def well_figures():
    figures = {}
    for band in BANDS:
        for item in band.items:
            for block in (item.blocks if isinstance(item, Guard) else [item]):
                if block.bulk in ("vdd", "vss"):
                    continue
                x1, y1, x2, y2 = block.drawn
                kind = "pw2dn" if block.well == "pwell" else "ps2nw"
                area, perimeter = figures.get((kind, block.bulk), (0.0, 0.0))
                figures[(kind, block.bulk)] = (area + (x2 - x1) * (y2 - y1), perimeter + 2 * (x2 - x1 + y2 - y1))
    figures[("ps2dn", "vdd")] = (dnw.width() * dnw.height(), 2 * (dnw.width() + dnw.height()))
    return figures


def wells_netlist():
    """The diodes of ota_wells: (kind, well net) -> (area, pj)."""
    figures = {}
    for line in (ROOT / "circuits" / "wells.sp").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("d"):
            continue
        anode, cathode, model = fields[1:4]
        kind = model.split("diode_")[1].split("_")[0]
        net = cathode if kind != "pw2dn" else anode
        params = dict(field.split("=") for field in fields[4:])
        figures[(kind, net)] = (float(params["area"]), float(params["pj"]))
    return figures


# The well diodes are sized from the drawing, so a drawing that no longer
# matches circuits/wells.sp stops the build.
drawn_wells, netlist_wells = well_figures(), wells_netlist()
print(f"{'diode':8} {'well':6} {'area um2':>10} {'pj um':>8}  circuits/wells.sp")
stale = []
for key in sorted(set(drawn_wells) | set(netlist_wells)):
    area, perimeter = drawn_wells.get(key, (float("nan"), float("nan")))
    listed = netlist_wells.get(key)
    same = listed is not None and abs(listed[0] - area) < 0.1 and abs(listed[1] - perimeter) < 0.1
    print(f"{key[0]:8} {key[1]:6} {area:10.1f} {perimeter:8.1f}  {'same' if same else 'differs: ' + str(listed)}")
    if not same:
        stale.append(key)
if stale:
    sys.exit(f"error: circuits/wells.sp does not match the drawn wells {stale}")

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Every finger with its gate centre and diffusion-end distances (sa, sb), for
# the stress review run
drawn_fingers = []
for band in BANDS:
    for item in band.items:
        for block in (item.blocks if isinstance(item, Guard) else [item]):
            for finger, gate, sa, sb in block.placed:
                drawn_fingers.append({"device": finger.name, "w": finger.w, "l": finger.l,
                                      "x": round(bands_x0 + gate, 4),
                                      "y": round(band_y[band.name] + finger.w / 2, 4),
                                      "sa": round(sa, 4), "sb": round(sb, 4)})

top.flatten(True)
bbox = top.dbbox()
print(f"ota: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
FINGERS.write_text(json.dumps(drawn_fingers, indent=1) + "\n")
