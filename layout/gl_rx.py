#------------------------------------------------------------------------------
# gl_rx.py   Drawn receiver: StrongArm, latch, trim decode and loads
#------------------------------------------------------------------------------
import os
import re
import pya

SCHEMATIC = "ip/gl_rx.spice"
OUTPUT    = "build/layout/gl_rx.gds"

#----- device sizes from the schematic -----------------------------------------
# name: kind, w (um), l (um), ng
SIZES = {}
for line in open(SCHEMATIC):
    fields = line.split()
    if fields and fields[0][0] == "X" and len(fields) > 6:
        values = dict(f.split("=") for f in fields[6:] if "=" in f)
        SIZES[fields[0]] = (fields[5].split("_")[-1], float(values["w"].rstrip("u")),
                            float(values["l"].rstrip("u")), int(values["ng"]))

# matched pairs, drawn in halves
HALVES = ("XM1", "XM2")
BITS   = (0, 1, 2, 3, 4, "h")

#----- pitches and clearances (um) ---------------------------------------------
TRACK      = 0.48      # Metal2 track pitch: via pads of two nets one track apart clear Metal1
CLEAR      = 0.33      # device edge to the nearest track
GAP        = 0.24      # Activ to Activ in a row
AXIS_GAP   = 0.15      # half the gap at the axis
CROSS_GAP  = 0.215     # the same for the cross-coupled pairs
PMOS_GAP   = 0.25      # and for the PMOS row
CONFLICT   = 0.39      # Metal1 stubs closer than this in x must not overlap in y
PAD        = 0.30      # poly contact pad
STRIP      = 0.16
VIA_LONG   = 0.29      # via pad along its wire
VIA_SHORT  = 0.21      # Metal1 via pad across
WIRE       = 0.20      # Metal2 and Metal3 width
UNIT_RISE  = 1.40      # trim capacitor above its switch
COLUMN     = 1.05      # decode and latch column

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gl_rx")

POLY    = layout.layer(5, 0)
CONT    = layout.layer(6, 0)
METAL1  = layout.layer(8, 0)
VIA1    = layout.layer(19, 0)
METAL2  = layout.layer(10, 0)
VIA2    = layout.layer(29, 0)
METAL3  = layout.layer(30, 0)
PSD     = layout.layer(14, 0)
NWELL   = layout.layer(31, 0)
PIN     = {METAL2: layout.layer(10, 2), METAL3: layout.layer(30, 2)}
TEXT    = {METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                      snap(max(x1, x2)), snap(max(y1, y2))))


def centred(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


#----- kit devices -------------------------------------------------------------
# one PCell variant in its own frame
class Shape:

    def __init__(self, cell, tie=False):
        self.cell = cell
        self.strips = sorted({self.box(b) for b in self.boxes(8)})
        if tie:
            self.strips = [(min(s[0] for s in self.strips), min(s[1] for s in self.strips),
                            max(s[2] for s in self.strips), max(s[3] for s in self.strips))]
        self.fingers = sorted({self.box(b) for b in self.boxes(5)})
        activ = [self.box(b) for b in self.boxes(1)]
        self.width = max(b[2] for b in activ)
        self.height = max(b[3] for b in activ)
        self.nwell = [self.box(b) for b in self.boxes(31)]
        self.psd = [self.box(b) for b in self.boxes(14)]

    def boxes(self, number):
        index = layout.find_layer(number, 0)
        found = []
        if index is None:
            return found
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return found

    @staticmethod
    def box(b):
        return (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))


VARIANTS = {}


def variant(kind, size):
    key = (kind,) + tuple(size)
    if key not in VARIANTS:
        if kind in ("ptap1", "ntap1"):
            params = {"w": "1u", "l": "0.6u"}
        else:
            w, l, ng = size
            params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        VARIANTS[key] = Shape(layout.create_cell(kind, "SG13_dev", params),
                              kind in ("ptap1", "ntap1"))
    return VARIANTS[key]


class Pin:
    def __init__(self, x, y, net, direction):
        self.x, self.y, self.net, self.direction = snap(x), y, net, direction


# A device in a tier. Each strip and the gate pad name a net and a direction:
# 'u' or 'd' leads it into the channel above or below, an upper-case gate side
# is a pad that no channel reaches, None leaves a strip alone.
class Device:

    def __init__(self, tier, name, kind, size, x, strips, gate=None, mirror=False, dy=0.0,
                 contact=True):
        self.tier, self.name, self.kind, self.size = tier, name, kind, size
        self.shape = variant(kind, size)
        self.x, self.mirror, self.dy, self.contact = x, mirror, dy, contact
        self.strips, self.gate = strips, gate
        tier.devices.append(self)

    def layout_x(self, x):
        return self.x + (self.shape.width - x if self.mirror else x)

    def layout_y(self, y):
        return self.tier.y + self.dy + y

    def strip_x(self, index):
        strip = self.shape.strips[index]
        return snap(self.layout_x((strip[0] + strip[2]) / 2))

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.shape.width

    # gate contact centre, own frame
    def pad(self):
        net, side, where = self.gate
        strips = self.shape.strips
        if where == "L":
            pad_x = (strips[0][0] + strips[0][2]) / 2 - 0.51
        elif where == "R":
            pad_x = (strips[-1][0] + strips[-1][2]) / 2 + 0.51
        else:
            pad_x = (strips[where][0] + strips[where][2]) / 2
        if side in "uU":
            end = max(f[3] for f in self.shape.fingers)
            pad_y = max(end + PAD / 2, max(s[3] for s in strips) + 0.18 + 0.13)
        else:
            end = min(f[1] for f in self.shape.fingers)
            pad_y = min(end - PAD / 2, min(s[1] for s in strips) - 0.18 - 0.13)
        return pad_x, pad_y

    def reach(self):
        low, high = min(s[1] for s in self.shape.strips), max(s[3] for s in self.shape.strips)
        low, high = min(low, 0), max(high, self.shape.height)
        if self.gate:
            _, pad_y = self.pad()
            low, high = min(low, pad_y - PAD / 2), max(high, pad_y + PAD / 2)
        return self.dy + low, self.dy + high

    def pins(self):
        found = []
        for index, (net, direction) in enumerate(self.strips):
            if direction in ("u", "d"):
                strip = self.shape.strips[index]
                y = strip[3] if direction == "u" else strip[1]
                found.append(Pin(self.strip_x(index), self.layout_y(y), net, direction))
        if self.gate and self.gate[1] in ("u", "d"):
            pad_x, pad_y = self.pad()
            net, direction = self.gate[:2]
            found.append(Pin(self.layout_x(pad_x), self.layout_y(pad_y), net, direction))
        return found

    def draw(self):
        rotation = pya.DTrans.M90 if self.mirror else pya.DTrans.R0
        shift = self.x + self.shape.width if self.mirror else self.x
        top.insert(pya.DCellInstArray(self.shape.cell.cell_index(),
                                      pya.DTrans(rotation, pya.DVector(shift, self.layout_y(0)))))
        if not self.gate:
            return

        # poly bar out to the contact
        pad_x, pad_y = self.pad()
        fingers = self.shape.fingers
        x1 = min(min(f[0] for f in fingers), pad_x - PAD / 2)
        x2 = max(max(f[2] for f in fingers), pad_x + PAD / 2)
        if self.gate[1] in "uU":
            y1, y2 = max(f[3] for f in fingers), pad_y + PAD / 2
        else:
            y1, y2 = pad_y - PAD / 2, min(f[1] for f in fingers)
        rect(POLY, self.layout_x(x1), self.layout_y(y1), self.layout_x(x2), self.layout_y(y2))
        if not self.contact:
            return
        centred(CONT, self.layout_x(pad_x), self.layout_y(pad_y), 0.16, 0.16)
        centred(METAL1, self.layout_x(pad_x), self.layout_y(pad_y), STRIP, 0.26)


# mirror image about x = 0, nets swapped
def twin(device, name):
    strips = [(swap(net), direction) for net, direction in device.strips]
    gate = (swap(device.gate[0]),) + tuple(device.gate[1:]) if device.gate else None
    return Device(device.tier, name, device.kind, device.size, -device.x - device.shape.width,
                  strips, gate, not device.mirror, device.dy, device.contact)


PAIRS = {"xp": "xn", "yp": "yn", "ip": "in", "sb": "s", "ypb": "ynb", "rx_out": "rb"}
PAIRS.update({b: a for a, b in PAIRS.items()})


def swap(net):
    if "#" in net:
        # one side's piece of a net
        base, tag = net.split("#")
        return swap(base) + "#" + tag[:-1] + {"L": "R", "R": "L"}[tag[-1]]
    if net in PAIRS:
        return PAIRS[net]
    match = re.fullmatch(r"(a|o|en|c)([pn])(\w+)", net)
    if match:
        return match.group(1) + ("n" if match.group(2) == "p" else "p") + match.group(3)
    return net


#----- tiers and channels ------------------------------------------------------
# kept off neighbouring tracks
APART = {frozenset(pair) for pair in (("rx_out", "rb"), ("yp", "ypb"), ("yn", "ynb"),
                                      ("yp", "xp"), ("yp", "xn"), ("yn", "xp"), ("yn", "xn"),
                                      ("yp", "clk_sa"), ("yn", "clk_sa"), ("yp", "enb"),
                                      ("yn", "enb"), ("yp", "clk_en"), ("yn", "clk_en"),
                                      ("yp", "rx_out"), ("yn", "rx_out"), ("yp", "rb"),
                                      ("yn", "rb"))}
APART |= {frozenset((f"en{side}{bit}", f"x{side}#{row}{'L' if side == 'p' else 'R'}"))
          for side in "pn" for bit in BITS for row in "AB"}


class Tier:
    def __init__(self, name):
        self.name, self.devices, self.y = name, [], 0.0

    def reach(self):
        spans = [d.reach() for d in self.devices]
        return min(s[0] for s in spans), max(s[1] for s in spans)


class Channel:
    def __init__(self, below, above, minimum=0.9):
        self.below, self.above, self.minimum = below, above, minimum
        self.rank = {}
        self.apart = set()
        self.name = f"{below.name if below else 'edge'}/{above.name if above else 'edge'}"
        self.links, self.bridges = {}, {}
        self.tracks, self.direct, self.track_of = [], [], {}

    def pins(self):
        found = []
        if self.below:
            found += [p for d in self.below.devices for p in d.pins() if p.direction == "u"]
        if self.above:
            found += [p for d in self.above.devices for p in d.pins() if p.direction == "d"]
        return found

    def route(self):
        nets = {}
        for pin in self.pins():
            nets.setdefault(pin.net, []).append(pin)
        for net in list(self.links) + list(self.bridges):
            nets.setdefault(net, [])

        # placement check
        pins = self.pins()
        for a in pins:
            for b in pins:
                if a is not b and a.direction == b.direction and a.net != b.net \
                        and abs(a.x - b.x) < CONFLICT:
                    raise ValueError(f"{self.name}: {a.net} and {b.net} crowd at x={a.x}")

        # straight wires
        for net, members in list(nets.items()):
            if net not in self.links and len(members) == 2 and members[0].x == members[1].x \
                    and members[0].direction != members[1].direction:
                self.direct.append(members)
                del nets[net]

        spans = {}
        for net, members in nets.items():
            xs = [p.x for p in members] + self.links.get(net, []) + self.bridges.get(net, [])
            left, right = min(xs) - VIA_LONG / 2, max(xs) + VIA_LONG / 2
            if right - left < 0.75:
                middle = (left + right) / 2
                left, right = middle - 0.375, middle + 0.375
            spans[net] = (left, right)

        # vertical constraints
        below = {}
        for up in [p for p in pins if p.direction == "u"]:
            for down in [p for p in pins if p.direction == "d"]:
                if up.net != down.net and abs(up.x - down.x) < CONFLICT:
                    if up.net not in nets or down.net not in nets:
                        raise ValueError(f"{self.name}: straight {up.net}/{down.net} at x={up.x}")
                    below.setdefault(down.net, set()).add(up.net)

        # left-edge packing
        def beside(net, previous):
            return any(frozenset((net, other)) in APART | self.apart
                       and spans[net][0] < spans[other][1]
                       and spans[other][0] < spans[net][1] for other in previous)

        def fits(net, track):
            return all(spans[net][0] >= spans[other][1] + 0.23 or
                       spans[other][0] >= spans[net][1] + 0.23 for other in track)

        waiting, previous = set(nets), []
        while waiting:
            # lower ranks first
            lowest = min(self.rank.get(n, 1) for n in waiting)
            # by name on a tie: waiting is a set, whose order changes from run to run
            ready = sorted((n for n in waiting if self.rank.get(n, 1) == lowest
                            and not (below.get(n, set()) & waiting)),
                           key=lambda n: (spans[n][0], n))
            if not ready:
                raise ValueError(f"{self.name}: cyclic constraint among {sorted(waiting)}")
            track = []
            if lowest > 1 and any(beside(n, previous) for n in ready):
                # last rank behind a spacer
                ready = []
            for net in ready:
                if not beside(net, previous) and fits(net, track):
                    track.append(net)
            # an empty track is a spacer
            for net in track:
                self.track_of[net] = len(self.tracks)
            self.tracks.append([(net, spans[net]) for net in track])
            waiting -= set(track)
            previous = track

    def height(self):
        if not self.tracks:
            return self.minimum
        return max(self.minimum, 2 * CLEAR + (len(self.tracks) - 1) * TRACK)

    def track_y(self, net):
        return self.y_low + CLEAR + self.track_of[net] * TRACK

    def draw(self):
        straight = {members[0].net for members in self.direct}
        for net in straight:
            low, high = sorted((p for p in self.pins() if p.net == net), key=lambda p: p.y)
            rect(METAL1, low.x - STRIP / 2, low.y, low.x + STRIP / 2, high.y)
        for index, track in enumerate(self.tracks):
            y = self.y_low + CLEAR + index * TRACK
            for net, (left, right) in track:
                rect(METAL2, left, y - WIRE / 2, right, y + WIRE / 2)
        vias = {}
        for pin in sorted(self.pins(), key=lambda p: p.x):
            if pin.net not in self.track_of:
                continue
            y = self.track_y(pin.net)
            rect(METAL1, pin.x - STRIP / 2, pin.y, pin.x + STRIP / 2, y)
            centred(METAL1, pin.x, y, VIA_SHORT, VIA_LONG)
            last = vias.get(pin.net)
            if last is not None and pin.x - last < 0.41:
                # shared via
                rect(METAL1, last, y - VIA_LONG / 2, pin.x, y + VIA_LONG / 2)
                continue
            centred(VIA1, pin.x, y, 0.19, 0.19)
            vias[pin.net] = pin.x
        for net, xs in self.bridges.items():
            for x in xs:
                y = self.track_y(net)
                centred(POLY, x, y, PAD, PAD)
                centred(CONT, x, y, 0.16, 0.16)
                # alone, so at least the minimum Metal1 area
                centred(METAL1, x, y, 0.31, 0.31)
                centred(VIA1, x, y, 0.19, 0.19)


#----- links between channels on Metal3 ----------------------------------------
LINKS = []


# stops: channels, or (channel, piece) pairs; edge runs the riser out for a
# port, or up to a device's gate pad
def link(net, x, channels, edge=None):
    stops = [c if isinstance(c, tuple) else (c, net) for c in channels]
    for channel, segment in stops:
        channel.links.setdefault(segment, []).append(snap(x))
    LINKS.append((net, snap(x), stops, edge))


def draw_links(bottom, top_edge):
    placed = []
    for net, x, stops, edge in LINKS:
        ys = [c.track_y(segment) for c, segment in stops]
        for y in ys:
            centred(VIA2, x, y, 0.19, 0.19)
        y1, y2 = min(ys) - VIA_LONG / 2, max(ys) + VIA_LONG / 2
        if edge == "bottom":
            y1 = bottom
        elif edge == "top":
            y2 = top_edge
        elif edge:
            # up to a gate pad: Metal1 to Metal3 on the pad
            pad_y = edge.layout_y(edge.pad()[1])
            y2 = pad_y + VIA_LONG / 2
            centred(METAL1, x, pad_y, 0.36, 0.26)
            centred(VIA1, x, pad_y, 0.19, 0.19)
            centred(METAL2, x, pad_y, 0.30, 0.50)
            centred(VIA2, x, pad_y, 0.19, 0.19)
        for other, ox, oy1, oy2 in placed:
            if other != net and abs(ox - x) < WIRE + 0.21 and oy1 < y2 and y1 < oy2:
                raise ValueError(f"risers {net} and {other} collide at x={x}")
        placed.append((net, x, y1, y2))
        rect(METAL3, x - WIRE / 2, y1, x + WIRE / 2, y2)


# port label
def port(net, x, y, layer=METAL3):
    centred(PIN[layer], x, y, WIRE, WIRE)
    top.shapes(TEXT[layer]).insert(pya.DText(net, snap(x), snap(y)))


#----- floor plan --------------------------------------------------------------
# Mirrored about x = 0, the ip half on the left. The trim weights stand beside
# the input pair, the decode below the tail in two row pairs, the latch above.
TIERS = [Tier(name) for name in ("decode_n1", "decode_p1", "decode_n2", "decode_p2", "tail",
                                 "input_1", "input_2", "cross", "pmos",
                                 "latch_n", "latch_p")]
TIER = {t.name: t for t in TIERS}
CHANNELS = [Channel(None, TIERS[0])] + [Channel(a, b) for a, b in zip(TIERS, TIERS[1:])] \
    + [Channel(TIERS[-1], None)]


def above(name):
    return CHANNELS[TIERS.index(TIER[name]) + 1]


def below(name):
    return CHANNELS[TIERS.index(TIER[name])]


def size(name, halves=False):
    kind, w, l, ng = SIZES[name]
    return kind, ((w / 2, l, ng // 2) if halves else (w, l, ng))


def width(name, halves=False):
    return variant(*size(name, halves)).width


def finger(name, halves=False):
    return variant(*size(name, halves)).height


# left device and its twin
def matched(tier, name, other, strips, gate, x=None, gap=AXIS_GAP, mirror=False, dy=0.0,
            contact=True):
    kind, dimensions = size(name, name in HALVES)
    if x is None:
        x = -gap - variant(kind, dimensions).width
    device = Device(TIER[tier], name, kind, dimensions, x, strips, gate, mirror, dy, contact)
    twin(device, other)
    return device


#----- StrongArm ---------------------------------------------------------------
Device(TIER["tail"], "XM0", *size("XM0"), -width("XM0") / 2,
       [("vss", "d"), ("tail", "u")] * 3 + [("vss", "d")], ("clk_sa", "d", 3))

# input pair in mirrored halves
# Each input device is split into halves stacked on its own side, so that xp
# never crosses the axis. Crossed over (common centroid), xp and xn ran side by
# side across it in two channels, 1.4 fF between them.
matched("input_1", "XM1", "XM2", [("tail", "d"), ("xp#BL", "u")] * 2, ("ip", "d", 1))
matched("input_2", "XM1", "XM2", [("tail", "d"), ("xp", "u")] * 2, ("ip", "d", 1))

# cross-coupled NMOS in one row, sources down to xp, drains and the gate
# contacted at the inner source up into the channel below the PMOS row
XM3 = matched("cross", "XM3", "XM4", [("xp", "d"), ("yp", "u"), ("xp", "d")], ("yn", "U", 2),
              gap=CROSS_GAP, contact=False)
XM4 = TIER["cross"].devices[-1]

# PMOS reset and loads, with the latch's yp-gated PMOS
# The set PMOS and the yp inverter's PMOS stand between XM5 and XM7, and the
# inverter's NMOS below them in the cross pair's row, so that yp runs only in
# the channel between the two rows.
x = -PMOS_GAP - width("XM5")
XM5 = matched("pmos", "XM5", "XM6", [("yp", "d"), ("vdd", "u")], ("yn", "D", 1), x,
              contact=False)
XM6 = TIER["pmos"].devices[-1]
x -= GAP + width("XO5")
matched("pmos", "XO5", "XO7", [("rx_out", "u"), ("vdd", "u")], ("yp", "d", 0), x, mirror=True)
x -= GAP + width("XO2")
XO2 = matched("pmos", "XO2", "XO4", [("vdd", "u"), ("ypb", "d")], ("yp", "d", 0), x)
x -= GAP + width("XM7")
matched("pmos", "XM7", "XM8", [("vdd", "u"), ("yp", "d"), ("vdd", "u")], ("clk_sa#L", "d", 0), x)
x -= GAP + width("XM9")
XM9 = matched("pmos", "XM9", "XM10", [("vdd", "u"), ("xp", "d"), ("vdd", "u")],
              ("clk_sa#L", "d", 2), x)
PMOS_END = -x

# yp inverter's NMOS at the top of the cross pair's row, under XO2
strip = variant(*size("XO1")).strips[1]
x = XO2.strip_x(1) - (strip[0] + strip[2]) / 2
XO1 = matched("cross", "XO1", "XO3", [("vss#L", "d"), ("ypb", "u")], ("yp", "u", 0), x)
XO1.dy = TIER["cross"].reach()[1] - XO1.reach()[1]
TIER["cross"].devices[-1].dy = XO1.dy


# XM3 and XM5 share one poly gate across the channel, contacted only at yn's
# track. On Metal1 beside the yp drains, the gate risers were 1.25 fF of yp
# to yn.
BRIDGES = []


def bridge(lower, upper):
    x = snap(lower.layout_x(lower.pad()[0]))
    above(lower.tier.name).bridges.setdefault(lower.gate[0], []).append(x)
    BRIDGES.append((x, lower, upper))


def draw_bridges():
    for x, lower, upper in BRIDGES:
        rect(POLY, x - STRIP / 2, lower.layout_y(lower.pad()[1]), x + STRIP / 2,
             upper.layout_y(upper.pad()[1]))


bridge(XM3, XM5)
bridge(XM4, XM6)


#----- trim loads --------------------------------------------------------------
# Each weight is one switch and one capacitor, drawn on the in side and
# mirrored. Row A at the foot of input_2 holds weight 4, row B at the top of
# input_1 the rest; both face the channel between them, where xn is one track.
# The switch gates are contacted on the far side and reached from below on
# Metal3, so that no enable line runs in that channel.
TRIM_START = 2.65
ROW_A      = (4,)
ROW_B      = (3, 2, 1, 0, "h")
PAD_INDEX  = {4: 6, 3: 4, 2: 2, 1: 2, 0: 0, "h": 0}
STRAPS     = []
RISER      = {}


def weight(tier, x, bit, switch_dy, facing, row):
    away = "u" if facing == "d" else "d"
    rise = UNIT_RISE if facing == "d" else -UNIT_RISE
    kind, w, l, ng = SIZES[f"XSn{bit}"]
    if bit != "h":
        # the capacitor is the wider, centred on its switch
        x += (variant(*size(f"XCn{bit}")).width - variant(*size(f"XSn{bit}")).width) / 2
    strips = [(f"xn#{row}R" if k % 2 == 0 else f"cn{bit}", facing if k % 2 == 0 else None)
              for k in range(ng + 1)]
    switch = Device(tier, f"XSn{bit}", kind, (w, l, ng), x, strips,
                    (f"enn{bit}", away.upper(), PAD_INDEX[bit]), dy=switch_dy)
    devices = [switch]
    if bit != "h":
        kind, w, l, ng = SIZES[f"XCn{bit}"]
        shape = variant(kind, (w, l, ng))
        capacitor = Device(tier, f"XCn{bit}", kind, (w, l, ng),
                           x + (switch.shape.width - shape.width) / 2,
                           [("vss#R", away)] * (ng + 1), (f"cn{bit}", "D" if facing == "d" else "U", 1),
                           dy=switch_dy + rise)
        devices.append(capacitor)
    pair = [(d, twin(d, d.name.replace("n", "p", 1))) for d in devices]
    STRAPS.append([side for side in zip(*pair)])
    RISER[bit] = switch
    return max(d.right for d in devices)


# the capacitor's gate bar over the switch's far strips, or Metal1 on an open drain
def draw_straps():
    for sides in STRAPS:
        for parts in sides:
            switch = parts[0]
            far = switch.shape.strips[1]
            if len(parts) == 1:
                up = switch.gate[1] == "U"
                y1, y2 = (far[1], far[3] + 0.35) if up else (far[1] - 0.35, far[3])
                x = switch.strip_x(1)
                rect(METAL1, x - STRIP / 2, switch.layout_y(y1), x + STRIP / 2,
                     switch.layout_y(y2))
                continue
            capacitor = parts[1]
            pad_x, pad_y = capacitor.pad()
            bar_y = capacitor.layout_y(pad_y)
            up = capacitor.dy > switch.dy
            xs = [switch.strip_x(k) for k in range(1, len(switch.strips), 2)]
            xs.append(capacitor.layout_x(pad_x))
            rect(METAL1, min(xs) - STRIP / 2, bar_y - 0.13, max(xs) + STRIP / 2, bar_y + 0.13)
            for k in range(1, len(switch.strips), 2):
                strip = switch.shape.strips[k]
                end = switch.layout_y(strip[3] if up else strip[1])
                x = switch.strip_x(k)
                rect(METAL1, x - STRIP / 2, end, x + STRIP / 2, bar_y)


RISE_B = finger("XM1", halves=True) - variant("pmos", SIZES["XSn0"][1:]).height
rows = []
for tier_name, bits, switch_dy, facing, row in (("input_2", ROW_A, 0.0, "d", "A"),
                                                ("input_1", ROW_B, RISE_B, "u", "B")):
    x = TRIM_START
    for bit in bits:
        x = weight(TIER[tier_name], x, bit, switch_dy, facing, row) + GAP
    rows.append(x)
TRIM_END = max(rows)

# row end taps
for tier_name, tie_dy, well_dy, facing, end in (
        ("input_2", UNIT_RISE, 0.0, "d", rows[0]),
        ("input_1", RISE_B - UNIT_RISE - 0.3, RISE_B - 0.3, "u", rows[1])):
    away = "u" if facing == "d" else "d"
    twin(Device(TIER[tier_name], "ntap", "ntap1", (), end + 0.3, [("vdd#outerR", facing)],
                dy=well_dy), "ntap")
    twin(Device(TIER[tier_name], "ptap", "ptap1", (), TRIM_END + 0.3, [("vss#R", away)],
                dy=tie_dy), "ptap")

# A well 3 um tall or more grows a buried layer 1 um inside its edge, which
# must not meet a tie's own in a notch: ties are centred on their tier's well.
def well_centre(tier):
    ys = [d.dy + b[k] for d in tier.devices if d.kind == "pmos" for b in d.shape.nwell
          for k in (1, 3)]
    return (min(ys) + max(ys)) / 2


# StrongArm taps
for tier_name, x, kind, net, facing in (("tail", 2.3, "ptap1", "vss", "d"),
                                        ("cross", 3.5, "ptap1", "vss#R", "d"),
                                        ("pmos", PMOS_END + 0.52, "ntap1", "vdd", "u")):
    dy = well_centre(TIER[tier_name]) - 0.3 if kind == "ntap1" else 0.0
    twin(Device(TIER[tier_name], "tap", kind, (), x, [(net, facing)], dy=dy), "tap")

link("tail", 0.0, [below("input_1"), below("input_2")])
link("ip", -0.6, [below("input_1"), below("input_2")])
link("in", 0.6, [below("input_1"), below("input_2")])
# xp pieces on one riser, over the XM9 drain
for side, net in ((-1, "xp"), (1, "xn")):
    tag = "L" if side < 0 else "R"
    link(net, side * -XM9.strip_x(1), [(below("input_2"), f"{net}#B{tag}"),
                                       (below("input_2"), f"{net}#A{tag}"),
                                       below("cross"), below("pmos")])
    link("clk_sa", side * 4.5, [below("tail"), (below("pmos"), f"clk_sa#{tag}")])


#----- output latch ------------------------------------------------------------
# Each half holds the gates driven by one side, so that yp and ypb stay short.
def gate_column(x, n_name, p_name, n_strips, p_strips, n_gate, p_gate, n_tier, p_tier,
                n_size=None, p_size=None, p_x=None, mirror=False):
    n = Device(TIER[n_tier], n_name, *(n_size or size(n_name)), x, n_strips, n_gate, mirror)
    p = Device(TIER[p_tier], p_name, *(p_size or size(p_name)), x if p_x is None else p_x,
               p_strips, p_gate, mirror)
    return n, p


def inverter(x, n_name, p_name, source, drain, n_tier, p_tier, mirror=False):
    return gate_column(x, n_name, p_name, [("vss", "d"), (drain, "u")],
                       [("vdd", "u"), (drain, "d")], (source, "u", 0), (source, "d", 0),
                       n_tier, p_tier, mirror=mirror)


# enable gates at the axis, each drain beside the keeper drain of its own net
x = -width("XO15") / 2
Device(TIER["latch_n"], "XO15", *size("XO15"), x, [("vss", "d"), ("rx_out", "u")],
       ("enb", "u", 0), mirror=True)
Device(TIER["latch_p"], "XO16", *size("XO16"), x, [("vdd", "u"), ("rb", "d")],
       ("clk_en", "d", 0))
x -= GAP + width("XO11")
for device in inverter(x, "XO11", "XO12", "rb", "rx_out", "latch_n", "latch_p"):
    twin(device, {"XO11": "XO9", "XO12": "XO10"}[device.name])

# set NMOS; the set PMOS and the yp inverter stand in the StrongArm's rows
x -= GAP + width("XO8")
twin(Device(TIER["latch_n"], "XO8", *size("XO8"), x, [("vss", "d"), ("rb", "u"), ("vss", "d")],
            ("ypb", "u", 0)), "XO6")

# enable inverter near XO8, so that the latch's wells meet over one tie a side
x -= GAP + width("XO13") + 0.1
inverter(x, "XO13", "XO14", "clk_en", "enb", "latch_n", "latch_p")
LATCH_END = -x
for tier_name, kind, net, facing in (("latch_n", "ptap1", "vss", "d"),
                                     ("latch_p", "ntap1", "vdd", "u")):
    dy = well_centre(TIER[tier_name]) - 0.3 if kind == "ntap1" else 0.0
    for left in (-LATCH_END - 1.6, LATCH_END - GAP - width("XO13") + 0.6):
        Device(TIER[tier_name], "tap", kind, (), left, [(net, facing)], dy=dy)

# the latch's inputs and outputs up to it over the PMOS row
for side in (-1, 1):
    yp, ypb, rx_out = ("yp", "ypb", "rx_out") if side < 0 else ("yn", "ynb", "rb")
    link(ypb, side * 2.42, [below("pmos"), above("latch_n")])
    link(rx_out, side * 1.7, [above("pmos"), above("latch_n")])
link("rx_out", 0.6, [above("latch_n")], "top")
link("clk_en", -LATCH_END - 0.45, [above("latch_n")], "top")


#----- trim decode -------------------------------------------------------------
# The p side's gates on the left, the n side's mirrored on the right; the
# inverters at the axis and bits 0 to 2 in the lower row pair, bits 3, 4 and
# the half unit in the upper one.
def decode_x(column):
    return AXIS_GAP + column * COLUMN


def decode_inverter(x, name, source, drain, pair, mirror=False):
    n_name, p_name = name
    return gate_column(x, n_name, p_name, [("vss", "d"), (drain, "u")],
                       [("vdd", "u"), (drain, "d")], (source, "u", 0), (source, "d", 0),
                       f"decode_n{pair}", f"decode_p{pair}", mirror=mirror)


# NMOS in parallel, PMOS in series through middle
def nor(x, bit, inputs, pair):
    devices = []
    output, middle = f"an{bit}", f"on{bit}"
    for k, source in enumerate(inputs):
        p_strips = [("vdd", "u"), (middle, "u")] if k == 0 else [(middle, "u"), (output, "d")]
        devices += gate_column(x + k * COLUMN, f"XD{bit}n{k + 1}", f"XD{bit}n{k + 3}",
                               [("vss", "d"), (output, "u")], p_strips,
                               (source, "u", 0), (source, "d", 0),
                               f"decode_n{pair}", f"decode_p{pair}")
    return devices


INPUTS, OUTPUTS = {}, {}
for column, (names, source, drain, side) in enumerate(((("XD3", "XD4"), "sb", "s", 1),
                                                       (("XD1", "XD2"), "trim5", "sb", -1),
                                                       (("XD0i1", "XD0i2"), "trim0", "tb0", 1),
                                                       (("XD1i1", "XD1i2"), "trim1", "tb1", -1),
                                                       (("XD2i1", "XD2i2"), "trim2", "tb2", 1),
                                                       (("XD3i1", "XD3i2"), "trim3", "tb3", -1),
                                                       (("XD4i1", "XD4i2"), "trim4", "tb4", 1),
                                                       (("XDhi1", "XDhi2"), "trim_h", "thb", -1))):
    x = decode_x(column // 2)
    if side < 0:
        x = -x - width(names[0])
    n, p = decode_inverter(x, names, source, drain, 1, mirror=side < 0)
    if source.startswith("trim"):
        INPUTS[source] = n.strip_x(0) - side * 0.3
    # output risers halfway between the input risers
    OUTPUTS[drain] = side * (decode_x(column // 2) + 0.35)

# per bit: NOR, then the gate line driver
PLACE = {0: (1, 4), 1: (1, 7), 2: (1, 10), 3: (2, 0), 4: (2, 3), "h": (2, 6)}
for bit in BITS:
    pair, column = PLACE[bit]
    complement, sign = ("thb", "sb") if bit == "h" else (f"tb{bit}", "s")
    devices = nor(decode_x(column), bit, (complement, sign), pair)
    devices += decode_inverter(decode_x(column + 2), (f"XD{bit}n5", f"XD{bit}n6"), f"an{bit}",
                               f"enn{bit}", pair)
    for device in devices:
        twin(device, device.name.replace(f"XD{bit}n", f"XD{bit}p"))

# decode taps
for pair, column in ((1, 13), (2, 9)):
    for tier_name, kind, net, facing in ((f"decode_n{pair}", "ptap1", "vss", "d"),
                                         (f"decode_p{pair}", "ntap1", "vdd", "u")):
        twin(Device(TIER[tier_name], "tap", kind, (), decode_x(column) + 0.3,
                    [(net, facing)]), "tap")

for net, x in INPUTS.items():
    link(net, x, [above("decode_n1")], "bottom")
for net in ("s", "sb", "tb3", "tb4", "thb"):
    link(net, OUTPUTS[net], [above("decode_n1"), above("decode_n2")])
for bit, switch in RISER.items():
    pair = PLACE[bit][0]
    x = switch.layout_x(switch.pad()[0])
    for side, net in ((1, f"enn{bit}"), (-1, f"enp{bit}")):
        link(net, side * x, [above(f"decode_n{pair}")], switch)


#----- supplies ----------------------------------------------------------------
EDGE = max(d.right for t in TIERS for d in t.devices) + 1.2
for side, tag in ((-1, "L"), (1, "R")):
    link("vss", side * (EDGE - 0.3), [below("decode_n1"), below("decode_n2"), below("tail"),
                                      (below("input_1"), "vss#" + tag),
                                      (above("input_2"), "vss#" + tag), above("pmos")])
    link("vdd", side * (EDGE - 0.9), [above("decode_p1"), above("decode_p2"),
                                      (above("input_1"), "vdd#outer" + tag),
                                      above("pmos"), above("latch_p")])


#----- channels and heights ----------------------------------------------------
# yp and yn cross the axis once each, a spacer apart, and stay a track away
# from xp, xn, clk_sa and the latch's own nets: a switching neighbour beside
# one of them alone skews every decision.
above("cross").rank = {"clk_sa#L": 0, "clk_sa#R": 0, "xp": 0.2, "xn": 0.2, "ypb": 0.4,
                       "ynb": 0.4, "yp": 0.8, "yn": 0.9}
above("cross").apart = {frozenset(("yp", "yn"))}
above("input_1").rank = {"xp#BL": 0, "xn#BR": 0, "xp#AL": 2, "xn#AR": 2}
for channel in CHANNELS:
    channel.route()

y = 0.0
for channel, tier in zip(CHANNELS, TIERS + [None]):
    channel.y_low = y
    y += channel.height()
    if tier:
        low, high = tier.reach()
        tier.y = y - low
        y = tier.y + high
HEIGHT = y


#----- wells and implant -------------------------------------------------------
def clusters(devices, reach=2.5):
    groups = []
    for device in sorted(devices, key=lambda d: d.left):
        if groups and device.left - groups[-1][-1].right < reach:
            groups[-1].append(device)
        else:
            groups.append([device])
    return groups


def cover(layer, devices, boxes):
    xs, ys = [], []
    for device in devices:
        for b in boxes(device.shape):
            xs += [device.layout_x(b[0]), device.layout_x(b[2])]
            ys += [device.layout_y(b[1]), device.layout_y(b[3])]
    if xs:
        rect(layer, min(xs), min(ys), max(xs), max(ys))


for tier in TIERS:
    wells = [d for d in tier.devices if d.kind in ("pmos", "ntap1")]
    for group in clusters(wells):
        cover(NWELL, group, lambda s: s.nwell)
    # implant clear of ties
    for group in clusters([d for d in wells if d.kind == "pmos"]):
        cover(PSD, group, lambda s: s.psd)


#----- drawing -----------------------------------------------------------------
for tier in TIERS:
    for device in tier.devices:
        device.draw()
for channel in CHANNELS:
    channel.draw()
draw_links(0.0, HEIGHT)
draw_straps()
draw_bridges()

#----- ports -------------------------------------------------------------------
port("clk_sa", -4.5, below("tail").track_y("clk_sa"))
port("ip", -0.6, below("input_1").track_y("ip"))
port("in", 0.6, below("input_1").track_y("in"))
port("rx_out", 0.6, HEIGHT - 0.2)
port("clk_en", -LATCH_END - 0.45, HEIGHT - 0.2)
for net, x in INPUTS.items():
    port(net, x, 0.2)
for side in (-1, 1):
    port("vss", side * (EDGE - 0.3), below("decode_n1").track_y("vss"))
    port("vdd", side * (EDGE - 0.9), above("latch_p").track_y("vdd"))

#----- output ------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
