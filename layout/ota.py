#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota.py  OTA core layout from circuits/ota.sp
# ----------------------------------------------------------------------------
import json
import pathlib
import re
import sys
from collections import Counter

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
        self.nf = round(params.get("nf", 1))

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
    """Diffusions in one well (or on the substrate), with a tap ring on bulk.

    kind is "p" or "n", well is "nwell", "pwell" (isolated, in deep n-well) or
    "sub". Each entry of diffusions is a list of fingers that is chained on
    its own, so that two groups never share a strip by accident. Local origin:
    x at the left diffusion edge, y at the diffusion bottom.
    """

    def __init__(self, name, kind, well, bulk, diffusions, lvt=True):
        self.name, self.kind, self.well, self.bulk, self.lvt = name, kind, well, bulk, lvt
        self.segments = [segment for group in diffusions for segment in chain(group)]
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
                pins.append((net, centre, CUT_END - 0.06, "up", False))
                x += STRIP
                if i < len(fingers):
                    finger = fingers[i]
                    gate = x + finger.l / 2
                    self.gate(cell, gate, finger.l, w)
                    self.placed.append((finger, gate, x - start, end - x - finger.l))
                    pins.append((finger.device.gate, gate, HEAD_Y + CUT / 2 + 0.06, "down", False))
                    x += finger.l
            x += SEGMENT_GAP

        # implants, threshold and nitride cut
        box(cell, implant, x0 - 0.125, -0.125, x0 + self.width + 0.125, self.height + 0.125)
        box(cell, "npc", x0, HEAD_Y - 0.19, x0 + self.width, HEAD_Y + 0.185)
        if self.lvt:
            box(cell, "lvtn", x0 - 0.2, HEAD_Y - 0.35, x0 + self.width + 0.2, self.height + POLY_END + 0.2)

        # tap ring on the bulk
        left, bottom, right, top_ = (x0 + self.ring[0], self.ring[1], x0 + self.ring[2], self.ring[3])
        tap_ring(cell, left, bottom, right, top_, ring_implant, self.bulk, pins)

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


def tap_ring(cell, left, bottom, right, top_, implant, net=None, pins=None):
    """A contacted tap ring on the centre line given, with its li.

    The two sides carry a row of mcon under a met1 strap. Each strap is tied
    at the top corner, so the ring reaches its net through two ties.
    """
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

    # met1 straps along the sides; the top and bottom sides stay li, because
    # the strip and gate straps cross them
    for x in (left, right):
        box(cell, "met1", x - STRAP / 2, bottom - 0.2, x + STRAP / 2, top_ + 0.2)
        for y in cuts_along(bottom + 0.1, top_ - 0.1, CUT, MCON_PITCH):
            square(cell, "mcon", x, y, CUT)
        if pins is not None:
            pins.append((net, x, top_, "up", True))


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
        tap_ring(cell, left, bottom, right, top_, "psdm", self.net, pins)
        return (x0 + self.outer[0], self.outer[1], x0 + self.outer[2], self.outer[3])


# ----------------------------------------------------------------------------
# Bands: items in a row, source and drain tracks above, gate tracks below
# ----------------------------------------------------------------------------

class Band:
    def __init__(self, name, items, levels=None):
        self.name, self.items, self.levels = name, items, levels or {}
        self.cell = layout.create_cell(name)
        self.pins, self.outers = [], []
        x = 0.0
        for item in items:
            self.outers.append(item.draw(self.cell, x - item.outer[0], self.pins))
            x += item.outer[2] - item.outer[0] + ITEM_GAP
        self.width = x - ITEM_GAP
        self.top_edge = max(o[3] for o in self.outers)
        self.bottom_edge = min(o[1] for o in self.outers)

    def blocks(self):
        return [block for item in self.items for block in (item.blocks if isinstance(item, Guard) else [item])]

    def nets(self, side):
        return sorted({pin[0] for pin in self.pins if pin[3] == side})

    def route(self, wanted):
        """Tracks for the nets that wanted(net) keeps, and straps up or down to them.

        A band with written levels gets its tracks in that order, nets of one
        level sharing a height; any other band takes its nets alphabetically.
        """
        self.tracks = {}
        for side, sign, edge in (("up", 1, self.top_edge), ("down", -1, self.bottom_edge)):
            nets = [n for n in self.nets(side) if wanted(n)]
            levels = self.levels.get(side, [(n,) for n in nets])
            listed = [n for level in levels for n in level]
            if sorted(listed) != sorted(nets):
                sys.exit(f"{self.name}: written {side} levels {listed} differ from its nets {nets}")
            for i, level in enumerate(levels):
                for net in level:
                    self.tracks[(net, side)] = snap(edge + sign * (TRACK_GAP + i * TRACK_PITCH))
        for net, x, y, side, tie in self.pins:
            if (net, side) not in self.tracks:
                continue
            ty = self.tracks[(net, side)]
            if side == "up":
                box(self.cell, "met1", x - STRAP / 2, y, x + STRAP / 2, ty + 0.16)
            else:
                box(self.cell, "met1", x - STRAP / 2, ty - 0.16, x + STRAP / 2, y)
            if tie:
                # two vias where a ring ties to its track
                box(self.cell, "met1", x - 0.3, ty - 0.16, x + 0.3, ty + 0.16)
                via1(self.cell, x - 0.16, ty)
                via1(self.cell, x + 0.16, ty)
            else:
                via1(self.cell, x, ty)
        ys = list(self.tracks.values())
        self.extent = (min([self.bottom_edge] + ys) - TRACK / 2, max([self.top_edge] + ys) + TRACK / 2)

    def track_span(self, net, side):
        """Left and right ends of a track's pins, a tie's wider landing included."""
        pins = [pin for pin in self.pins if pin[0] == net and pin[3] == side]
        reach = 0.3 if any(tie for *_, tie in pins) else 0.0
        return min(pin[1] for pin in pins) - reach, max(pin[1] for pin in pins) + reach


# ----------------------------------------------------------------------------
# Arrangements
# ----------------------------------------------------------------------------

def singles(pattern):
    return [Finger(name, DEVICES[name].w) for name in units(pattern)]


def twins(first, second):
    """Halves of two twin mirror sides, equal in count."""
    a, b = singles(first), singles(second)
    if len(a) != len(b):
        sys.exit(f"{first} and {second} differ in count; no equal end shares")
    return a, b


def source_ended(*pairs):
    """Rows of vcm halves, each half two fingers on its own inner drain strip.

    A row holds one half of each twin of a pair, so it reads S f D f S f D f S
    and ends in source strips on both sides. The rows run first halves A B
    pair by pair, then second halves B A in the reverse order, so every twin's
    centroid is the middle of the rows and each twin ends one diffusion.
    """
    first, second = [], []
    for one, other in pairs:
        a, b = twins(one, other)
        if len(a) != 2:
            sys.exit(f"{one} and {other}: two halves a side expected")
        first.append(split(a[0].name, 2) + split(b[0].name, 2))
        second.append(split(b[1].name, 2) + split(a[1].name, 2))
    return first + second[::-1]


def own_ends(own, other):
    """Halves of one sense well in one diffusion, own output's mirror first.

    The order is own, then other and own by twos (own, other, other, own, own,
    ...). The drain strips of the mirror on the well's own output end the
    diffusion: the junction current that the well drives into them lowers
    that output's mirror current by about what the output gives to the well.
    An even count puts them at both ends and an odd count at one. The other
    sense well takes the same order with the roles exchanged, so over the two
    wells both mirrors see the same end shares and, with the wells placed as
    mirror images, the same centroid.
    """
    a, b = twins(own, other)
    order, picks = [a.pop(0)], (b, a)
    while a or b:
        for pick in picks:
            for _ in range(min(2, len(pick))):
                order.append(pick.pop(0))
    return order


def two_rows(first, second):
    """Tops of two mirror sides in two rows, every finger a diffusion of its own.

    Each unit is folded into an even number of fingers, half in each row. The
    lower row is the upper row reversed, so every unit is centred on the middle
    of the pair of rows, and every finger has both diffusion ends alike.
    """
    upper, lower = [], []
    units_a = [name for pattern in first for name in units(pattern)]
    units_b = [name for pattern in second for name in units(pattern)]
    order = [name for pair in zip(units_a, units_b) for name in pair]
    order += units_a[len(units_b):] + units_b[len(units_a):]
    for name in order:
        per_row = max(1, round(DEVICES[name].w / 2 / TOP_FINGER))
        for k in range(per_row):
            upper.append([Finger(name, DEVICES[name].w / 2 / per_row)])
            lower.append([Finger(name, DEVICES[name].w / 2 / per_row)])
    return upper, lower[::-1]


TOP_FINGER = 16
PAIR_FINGER = 10

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------

# NMOS mirror tops on the substrate, two rows
rows = two_rows(("xm3t", "xm6t", r"xm4t\d+"), ("xm5t", "xm8t", r"xm7t\d+"))
nmos_tops = [Band(f"nmos_tops_{row}", [Block(f"nmos_tops_{row}", "n", "sub", "vss", diffusions)])
             for row, diffusions in zip(("upper", "lower"), rows)]

# NMOS CMFB halves in isolated p-wells. A vcm diffusion of four 20 um gates
# is as wide as the cell, so each takes a band and a p-well of its own.
nmos_vcm = [Band(f"nmos_halves_vcm_{row}", [Block(f"nmos_vcm_{row}", "n", "pwell", "vcm", [diffusion])])
            for row, diffusion in enumerate(source_ended(("xm3[ab]", "xm5[ab]"), ("xm6[ab]", "xm8[ab]")), 1)]
nmos_sense = Band("nmos_halves_sense", [
    Block(f"nmos_{net}", "n", "pwell", net, [own_ends(rf"xm{own}{side}\d+", rf"xm{other}{side}\d+")])
    for side, net, own, other in (("a", "senp", 7, 4), ("b", "senn", 4, 7))])

# PMOS CMFB halves, one n-well per bulk net, vcm between the sense wells
pmos_sense = {net: Block(f"pmos_{net}", "p", "nwell", net, [own_ends(rf"xm{own}{side}\d+", rf"xm{other}{side}\d+")])
              for side, net, own, other in (("a", "senp", 14, 16), ("b", "senn", 16, 14))}
pmos_halves = Band("pmos_halves", [
    pmos_sense["senp"],
    Block("pmos_vcm", "p", "nwell", "vcm", source_ended(("xm13[ab]", "xm15[ab]"))),
    pmos_sense["senn"]])

# Pair current sources: each self-cascode split in halves, M9 and M10
# common-centroid, every top at a diffusion end and every bottom inside
stacks = (("xm9t", "xm9b", "xm10b", "xm10t"), ("xmbt", "xmbb", "xmbb", "xmbt"), ("xm10t", "xm10b", "xm9b", "xm9t"))
pmos_sources = Band("pmos_sources", [Block("pmos_sources", "p", "nwell", "vdd",
                                           [[Finger(name, DEVICES[name].w / 2) for name in stack]
                                            for stack in stacks])])

# PMOS mirror tops, two rows
rows = two_rows(("xm13t", r"xm14t\d+"), ("xm15t", r"xm16t\d+"))
# outputs nearest the devices and vdd outermost, away from the pair above
pmos_levels = {"up": [("outn",), ("outp",), ("m13",), ("m14",), ("m15",), ("m16",), ("t1",), ("t2",), ("vdd",)]}
pmos_tops = [Band(f"pmos_tops_{row}", [Block(f"pmos_tops_{row}", "p", "nwell", "vdd", diffusions)], pmos_levels)
             for row, diffusions in zip(("lower", "upper"), rows[::-1])]

# Input pair as a 2 x 2 quad of islands: bp and bn above, bn and bp below,
# each island one diffusion with the auxiliary finger at its outer end.
main_n = folded("xm1a", PAIR_FINGER) + folded("xm1b", PAIR_FINGER)
main_p = folded("xm2a", PAIR_FINGER) + folded("xm2b", PAIR_FINGER)
aux_n, aux_p = folded("xm11", PAIR_FINGER), folded("xm12", PAIR_FINGER)
half_n, half_p = len(main_n) // 2, len(main_p) // 2
island = {
    "bp_upper": Block("pair_bp_upper", "p", "nwell", "bp", [aux_p[:len(aux_p) // 2] + main_p[:half_p]]),
    "bn_upper": Block("pair_bn_upper", "p", "nwell", "bn", [main_n[:half_n] + aux_n[:len(aux_n) // 2]]),
    "bn_lower": Block("pair_bn_lower", "p", "nwell", "bn", [aux_n[len(aux_n) // 2:] + main_n[half_n:]]),
    "bp_lower": Block("pair_bp_lower", "p", "nwell", "bp", [main_p[half_p:] + aux_p[len(aux_p) // 2:]]),
}

# Pseudo-resistors, one n-well each, beside the upper islands inside their
# guard ring. A leg is one finger, so that its p+ junctions, which set the
# resistance, stay as the schematic sizes them.
pseudo = {k: Block(f"pseudo_r{k}", "p", "nwell", f"r{k}", [[Finger(f"xpr{k}{leg}", DEVICES[f"xpr{k}{leg}"].w)
                                                              for leg in "ab"]], lvt=False)
          for k in range(1, 5)}

# Track levels of the pair's bands, written so that bp and bn are mirror
# images: a level holds a net and its counterpart where their tracks do not
# meet, and vss lies between the two bulks where they do.
pair_upper = Band("pair_upper", [Guard("vss", [pseudo[1], pseudo[2], island["bp_upper"],
                                                island["bn_upper"], pseudo[4], pseudo[3]])], {
    "up": [("r1", "r3"), ("r2", "r4"), ("d2", "d1"), ("s1",), ("s2",), ("bp", "bn"), ("vss",),
           ("inp2", "inn2"), ("inp1", "inn1")],
    "down": [("inp1", "inn1"), ("inp2", "inn2"), ("bp", "bn"), ("vbg",)],
})
pair_lower = Band("pair_lower", [Guard("vss", [island["bn_lower"], island["bp_lower"]])], {
    "up": [("d1",), ("d2",), ("s1",), ("s2",), ("bn",), ("vss",), ("bp",)],
    "down": [("vbg",)],
})

BANDS = [*nmos_tops[::-1], *nmos_vcm, nmos_sense, pmos_halves, pmos_sources, *pmos_tops, pair_lower, pair_upper]
DEEP = (*nmos_vcm, nmos_sense)

# ----------------------------------------------------------------------------
# Nets: a track where a net has two pins, a spine where it has two tracks
# ----------------------------------------------------------------------------

CAPS = {name: device for name, device in DEVICES.items() if device.model == "cap_mim_m3_1"}
CAP_NETS = sorted({d.nets[0] for d in CAPS.values()}) + sorted({d.nets[1] for d in CAPS.values()})

pin_count, groups = {}, {}
for band in BANDS:
    for net, _, _, side, _ in band.pins:
        pin_count[net] = pin_count.get(net, 0) + 1
        groups.setdefault(net, set()).add((band.name, side))


def wanted(net):
    return net in PORTS or net in CAP_NETS or pin_count[net] > 1


for band in BANDS:
    band.route(wanted)

# Spines in a written order, mirrored about vss with bp's side on the left.
# Every net of that side has its counterpart at the same distance right.
COUNTERPART = dict(pair.split("/") for pair in (
    "bp/bn inp1/inn1 inp2/inn2 s2/s1 d2/d1 t2/t1 m8/m6 m7/m4 m5/m3 m16/m14 m15/m13 "
    "r2/r4 r1/r3 outp/outn senp/senn").split())
COUNTERPART.update({right: left for left, right in COUNTERPART.items()})
LEFT = "senp outp r1 r2 m15 m16 m5 m7 m8 t2 d2 s2 inp1 inp2 bp".split()
SPINE_ORDER = ["ib", "vcm"] + LEFT + ["vss"] + [COUNTERPART[net] for net in LEFT[::-1]] + ["vbg", "vdd"]
MIDDLE = SPINE_ORDER.index("vss")

needed = set(CAP_NETS) | set(PORTS) | {net for net in groups if len(groups[net]) > 1}
unplaced = sorted(needed - set(SPINE_ORDER))
if unplaced:
    sys.exit(f"no place in SPINE_ORDER for {unplaced}")
SPINES = [net for net in SPINE_ORDER if net in needed]

# ----------------------------------------------------------------------------
# Placement: bands stacked upwards about one axis, capacitors on top
# ----------------------------------------------------------------------------

AXIS = 0.0
spine_x = {net: snap(AXIS + (SPINE_ORDER.index(net) - MIDDLE) * SPINE_PITCH) for net in SPINES}

# The deep n-well reaches DNW_MARGIN past the p-wells and must clear the
# bands around it by DNW_GAP, which its first and last bands reserve. The
# vdd tie runs in a wider gap below the last band.
band_y, band_x, y = {}, {}, 0.0
for band in BANDS:
    low, high = band.extent
    gap = BAND_GAP
    if band is DEEP[0]:
        low = min(low, min(o[1] for o in band.outers) - DNW_MARGIN - 0.4 - DNW_GAP)
    if band is DEEP[-1]:
        high = max(high, max(o[3] for o in band.outers) + DNW_MARGIN + 0.4 + DNW_GAP)
        gap = 3.0
    band_y[band.name] = snap(y + (gap if band_y else 0) - low)
    band_x[band.name] = snap(AXIS - band.width / 2)
    y = band_y[band.name] + high
    top.insert(db.DCellInstArray(band.cell.cell_index(), db.DTrans(band_x[band.name], band_y[band.name])))

# ----------------------------------------------------------------------------
# Tracks out to the spines
# ----------------------------------------------------------------------------

spine_reach = {net: [] for net in SPINES}
for band in BANDS:
    dx, dy = band_x[band.name], band_y[band.name]
    for (net, side), ty in band.tracks.items():
        low, high = band.track_span(net, side)
        x_low, x_high = dx + low - 0.3, dx + high + 0.3
        if net in spine_x:
            x_low, x_high = min(x_low, spine_x[net] - 0.3), max(x_high, spine_x[net] + 0.3)
            square(top, "via2", spine_x[net], dy + ty, VIA2)
            spine_reach[net].append(dy + ty)
        box(top, "met2", x_low, dy + ty - TRACK / 2, x_high, dy + ty + TRACK / 2)

# Two tracks of one level must not meet.
for band in BANDS:
    for side, levels in band.levels.items():
        for level in levels:
            spans = []
            for net in level:
                low, high = band.track_span(net, side)
                low, high = band_x[band.name] + low - 0.3, band_x[band.name] + high + 0.3
                if net in spine_x:
                    low, high = min(low, spine_x[net] - 0.3), max(high, spine_x[net] + 0.3)
                spans.append((low, high, net))
            spans.sort()
            for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
                if low - high < 0.3:
                    sys.exit(f"{band.name}: tracks {net} and {other} meet on one level")

# ----------------------------------------------------------------------------
# Deep n-well around the NMOS halves' p-wells, tied to vdd
# ----------------------------------------------------------------------------

holes = [db.DBox(band_x[b.name] + o[0], band_y[b.name] + o[1], band_x[b.name] + o[2], band_y[b.name] + o[3])
         for b in DEEP for o in b.outers]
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

# Both sides of the ring tie to vdd in the gap below the sense p-wells, two
# vias at each tie.
tie_y = snap((band_y[DEEP[-2].name] + DEEP[-2].extent[1] + band_y[DEEP[-1].name] + DEEP[-1].extent[0]) / 2)
for x in (ring.left, ring.right):
    box(top, "met1", x - 0.3, tie_y - 0.2, x + 0.3, tie_y + 0.2)
    via1(top, x - 0.16, tie_y)
    via1(top, x + 0.16, tie_y)
box(top, "met2", min(ring.left, spine_x["vdd"]) - 0.5, tie_y - TRACK / 2,
    max(ring.right, spine_x["vdd"]) + 0.5, tie_y + TRACK / 2)
square(top, "via2", spine_x["vdd"], tie_y, VIA2)
spine_reach["vdd"].append(tie_y)

# ----------------------------------------------------------------------------
# Input capacitors: 2 x 2 common-centroid array about the spines
# ----------------------------------------------------------------------------

# bp's capacitors on one diagonal, bn's on the other; the left column is the
# mirror image of the right one with bp and bn exchanged.
by_top = {}
for name, device in CAPS.items():
    by_top.setdefault(device.nets[0], []).append(name)
if sorted(by_top) != ["bn", "bp"] or any(len(names) != 2 for names in by_top.values()):
    sys.exit("the 2 x 2 array needs two capacitors on each of bp and bn")
ARRAY = {("left", "upper"): by_top["bp"][0], ("right", "upper"): by_top["bn"][0],
         ("left", "lower"): by_top["bn"][1], ("right", "lower"): by_top["bp"][1]}

centre_half = max(abs(spine_x[net]) for net in CAP_NETS + ["vss"]) + TRACK / 2
inner = snap(centre_half + 0.3 + CAP_TAB + 0.3 + 0.3)   # axis to the MIM's inner edge
array_bottom = y + BAND_GAP + 1.0
row_pitch = max(d.l for d in CAPS.values()) + 0.6 + CAP_GAP
for (column, row), name in ARRAY.items():
    device = CAPS[name]
    sign = -1 if column == "left" else 1
    y1 = array_bottom + (row_pitch if row == "upper" else 0)
    y2 = y1 + device.l
    x_inner, x_outer = AXIS + sign * inner, AXIS + sign * (inner + device.w)
    x1, x2 = sorted((x_inner, x_outer))
    box(top, "capm", x1, y1, x2, y2)
    box(top, "met3", min(x1 - 0.3, x_inner - sign * CAP_TAB), y1 - 0.3, max(x2 + 0.3, x_inner - sign * CAP_TAB), y2 + 0.3)
    for vx in cuts_along(x1 + 1, x2 - 1, VIA3, 2.0):
        for vy in cuts_along(y1 + 1, y2 - 1, VIA3, 2.0):
            square(top, "via3", vx, vy, VIA3)

    # bottom plate: tab on the inner side, met2 to its spine. The lower
    # row's two nets cross the middle, so they run at different heights.
    bottom_net = device.nets[1]
    shift = {("left", "lower"): -3.0, ("right", "lower"): 3.0}.get((column, row), 0.0)
    jy = snap((y1 + y2) / 2 + shift)
    tab = x_inner - sign * (CAP_TAB - 0.7)
    for vy in (jy - 0.25, jy + 0.25):
        square(top, "via2", tab, vy, VIA2)
    box(top, "met2", min(tab, spine_x[bottom_net]) - 0.3, jy - 0.4, max(tab, spine_x[bottom_net]) + 0.3, jy + 0.4)
    square(top, "via2", spine_x[bottom_net], jy, VIA2)
    spine_reach[bottom_net].append(jy)

    # top plate: met4 sheet and a strap to its spine, upper row at the
    # middle of the plate, lower row offset as for the bottom plates
    top_net = device.nets[0]
    sy = snap((y1 + y2) / 2 - 6.0 - shift)
    box(top, "met4", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box(top, "met4", min(x_inner, spine_x[top_net]) - 0.3, sy - 0.4, max(x_inner, spine_x[top_net]) + 0.3, sy + 0.4)
    square(top, "via3", spine_x[top_net], sy, VIA3)
    spine_reach[top_net].append(sy)

# Mirrored spines get one length, and the vss shield runs as far as the
# two bulks' spines.
for net in SPINES:
    other = COUNTERPART.get(net)
    if other in spine_reach:
        spine_reach[net] += [min(spine_reach[other]), max(spine_reach[other])]
spine_reach["vss"] += [max(spine_reach["bp"] + spine_reach["bn"])]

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
# Centroids of every pair and mirror
# ----------------------------------------------------------------------------

CENTROID_TOLERANCE = 0.05   # um
MATCHED = {
    "input pair":         (r"xm1[ab]", r"xm2[ab]"),
    "auxiliary pair":     (r"xm11", r"xm12"),
    "pair sources":       (r"xm9[tb]", r"xm10[tb]", r"xmb[tb]"),
    "NMOS mirror at d1":  (r"xm3t", r"xm6t", r"xm4t\d+"),
    "NMOS mirror at d2":  (r"xm5t", r"xm8t", r"xm7t\d+"),
    "NMOS output sides":  (r"xm4t\d+", r"xm7t\d+"),
    "PMOS mirror at t1":  (r"xm13t", r"xm14t\d+"),
    "PMOS mirror at t2":  (r"xm15t", r"xm16t\d+"),
    "PMOS output sides":  (r"xm14t\d+", r"xm16t\d+"),
    "NMOS diode halves":  (r"xm3[ab]", r"xm5[ab]"),
    "NMOS sink halves":   (r"xm6[ab]", r"xm8[ab]"),
    "NMOS output halves": (r"xm4[ab]\d+", r"xm7[ab]\d+"),
    "NMOS senp halves":   (r"xm4a\d+", r"xm7a\d+"),
    "NMOS senn halves":   (r"xm4b\d+", r"xm7b\d+"),
    "PMOS diode halves":  (r"xm13[ab]", r"xm15[ab]"),
    "PMOS output halves": (r"xm14[ab]\d+", r"xm16[ab]\d+"),
}

# In one NMOS sense well the own output's mirror ends the diffusion, so its
# end shares differ from the other mirror's there; the other well balances them.
OWN_ENDS = {"NMOS senp halves", "NMOS senn halves"}

# One well per sense net, so a mirror's senp and senn halves lie on either
# side of the axis; and with one half a side, the two mirrors of a PMOS sense
# well sit one gate pitch apart, in opposite order in the two wells. These
# groups are printed, not checked.
APART = {
    "NMOS xm4 sense":     (r"xm4a\d+", r"xm4b\d+"),
    "NMOS xm7 sense":     (r"xm7a\d+", r"xm7b\d+"),
    "PMOS xm14 sense":    (r"xm14a\d+", r"xm14b\d+"),
    "PMOS xm16 sense":    (r"xm16a\d+", r"xm16b\d+"),
    "PMOS senp halves":   (r"xm14a\d+", r"xm16a\d+"),
    "PMOS senn halves":   (r"xm14b\d+", r"xm16b\d+"),
}

placed = []
for band in BANDS:
    for block in band.blocks():
        for finger, gate, sa, sb in block.placed:
            placed.append((finger, band_x[band.name] + gate, band_y[band.name] + finger.w / 2, sa, sb))

# The kit's models do not scale with W alone, so the schematic must give
# every instance the number of fingers it is drawn in as nf.
drawn = Counter(finger.name for finger, *_ in placed)
unequal_nf = [f"{name} (nf={device.nf}, {drawn[name]} drawn)" for name, device in DEVICES.items()
              if name in drawn and drawn[name] != device.nf]
if unequal_nf:
    sys.exit(f"error: instances drawn in another number of fingers than their nf: {', '.join(unequal_nf)}")
print("fingers: every instance is drawn in its nf")


def centroid(pattern):
    hits = [(f.w * f.l, x, y) for f, x, y, _, _ in placed if re.fullmatch(pattern, f.name)]
    if not hits:
        sys.exit(f"no drawn finger matches {pattern}")
    area = sum(a for a, _, _ in hits)
    return sum(a * x for a, x, _ in hits) / area, sum(a * y for a, _, y in hits) / area


def end_shares(pattern):
    """Fraction of a side's width at each pair of diffusion-end distances."""
    shares, total = {}, 0.0
    for f, _, _, sa, sb in placed:
        if re.fullmatch(pattern, f.name):
            key = (round(min(sa, sb), 3), round(max(sa, sb), 3), f.l)
            shares[key] = shares.get(key, 0.0) + f.w
            total += f.w
    return {key: round(width / total, 4) for key, width in shares.items()}


def spread(points):
    return max(max(abs(p[0] - q[0]), abs(p[1] - q[1])) for p in points for q in points)


print(f"{'group':20} {'side':12} {'x um':>9} {'y um':>9}")
off_centre, unequal_ends = [], []
for group, patterns in MATCHED.items():
    points = [centroid(pattern) for pattern in patterns]
    for pattern, (cx, cy) in zip(patterns, points):
        print(f"{group:20} {pattern:12} {cx:9.3f} {cy:9.3f}")
    if spread(points) > CENTROID_TOLERANCE:
        off_centre.append(f"{group} ({spread(points):.3f} um)")
    if group not in OWN_ENDS and any(end_shares(p) != end_shares(patterns[0]) for p in patterns[1:]):
        unequal_ends.append(group)

print(f"{'apart by design':20} {'side':12} {'x um':>9} {'y um':>9} {'apart um':>9}")
for group, patterns in APART.items():
    points = [centroid(pattern) for pattern in patterns]
    for pattern, (cx, cy) in zip(patterns, points):
        print(f"{group:20} {pattern:12} {cx:9.3f} {cy:9.3f} {spread(points):9.3f}")
if off_centre:
    sys.exit(f"error: centroids apart by more than {CENTROID_TOLERANCE} um: {', '.join(off_centre)}")
if unequal_ends:
    sys.exit(f"error: sides with different diffusion-end shares: {', '.join(unequal_ends)}")
print("diffusion ends: every group's sides have the same shares")

# The vcm wells forward bias every n+ strip in them at 70 C. A drain strip at
# a diffusion end has three sidewalls in the well and would carry its junction
# current into the mirror node, so every vcm diffusion must end in sources.
drain_ends = []
for band in BANDS:
    for block in band.blocks():
        if block.bulk != "vcm":
            continue
        for strips, fingers in block.segments:
            sources = {finger.device.source for finger in fingers}
            if strips[0] not in sources or strips[-1] not in sources:
                drain_ends.append(f"{block.name} ({' '.join(strips)})")
if drain_ends:
    sys.exit(f"error: vcm diffusions ending in a drain strip: {', '.join(drain_ends)}")
print("vcm diffusions: every end is a source strip")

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
                                      "x": round(band_x[band.name] + gate, 4),
                                      "y": round(band_y[band.name] + finger.w / 2, 4),
                                      "sa": round(sa, 4), "sb": round(sb, 4)})

top.flatten(True)
bbox = top.dbbox()
print(f"ota: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
FINGERS.write_text(json.dumps(drawn_fingers, indent=1) + "\n")
