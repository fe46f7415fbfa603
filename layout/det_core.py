import os

import klayout.db as db

OUTPUT = "build/layout/det_core.gds"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# WIRE SIZES
STUB = 0.3             # Metal2 from a pin up or down to its track
TRACK = 0.5            # Metal3 along a channel
TRUNK = 0.5            # Metal4 between channels
PAD = 0.39             # landing of a 0.19 um via, 0.1 um all round
WIDE = {"vdd": 1.2, "vss": 1.2, "vdet": 0.8}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("det_core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(level, x, y, lower=PAD, upper=PAD):
    """A via from Metal{level} to the metal above, with its landings."""
    square(f"Via{level}", x, y, 0.19)
    if lower:
        square(METALS[level - 1], x, y, lower)
    if upper:
        square(METALS[level], x, y, upper)


def vias(level, x1, y1, x2, y2):
    """As many vias as fit in a box that both metals already cover."""
    columns = max(1, int((x2 - x1 - 0.1 + 0.29) // 0.48))
    rows = max(1, int((y2 - y1 - 0.1 + 0.29) // 0.48))
    for column in range(columns):
        for row in range(rows):
            x = (x1 + x2) / 2 + (column - (columns - 1) / 2) * 0.48
            y = (y1 + y2) / 2 + (row - (rows - 1) / 2) * 0.48
            via(level, x, y, None, None)


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                 for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell, db.DVector(snap(x), snap(y))


def shapes_of(cell, offset, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(offset) for polygon in region.each()),
                  key=lambda shape: (shape.left, shape.bottom))


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    square_box = db.DBox(snap(x) - 0.2, snap(y) - 0.2, snap(x) + 0.2, snap(y) + 0.2)
    top.shapes(layout.layer(number, 2)).insert(square_box)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


# CHANNELS
# Each row of devices hands its pins to the channel above it (or, for the resistor row's lower ends, below it).
# A pin reaches its net's Metal3 track by a straight Metal2 stub, and the tracks of one net in several channels
# are joined by Metal4 trunks at the left edge and, for the resistor row, between the rows and the resistors.

class Channel:
    def __init__(self, name, direction=1):
        self.name, self.direction = name, direction
        self.pins, self.drops, self.tracks = [], [], {}

    def pin(self, net, x, y, width=STUB, landed=True):
        """A pin whose Metal2 landing is at (x, y); landed is False where the pin is on Metal1 still."""
        self.pins.append((net, snap(x), snap(y), width, landed))

    def drop(self, net, x, kind):
        """A capacitor plate that comes down to its track from above."""
        self.drops.append((net, snap(x), kind))

    def lay(self, base, order):
        """Give each net a track from base on (upwards, or downwards for direction -1). Returns the far edge."""
        nets = [net for net in order if any(pin[0] == net for pin in self.pins + self.drops)]
        missing = {pin[0] for pin in self.pins + self.drops} - set(nets)
        if missing:
            raise SystemExit(f"channel {self.name} has no track order for {sorted(missing)}")
        edge = base + 0.8 * self.direction
        for net in nets:
            width = WIDE.get(net, TRACK)
            centre = edge + self.direction * width / 2
            self.tracks[net] = snap(centre)
            edge += self.direction * (width + 0.7)
        for net, x, y, width, landed in self.pins:
            if not landed:
                via(1, x, y)
            track = self.tracks[net]
            half = WIDE.get(net, TRACK) / 2
            box("Metal2", x - width / 2, y - self.direction * 0.195, x + width / 2, track + self.direction * half)
            vias(2, x - width / 2, track - half, x + width / 2, track + half)
        return snap(edge)

    def spans(self):
        found = {}
        for net, x, *_ in self.pins + self.drops:
            low, high = found.get(net, (x, x))
            found[net] = (min(low, x), max(high, x))
        return found


def draw_tracks(channels, trunks, ports):
    """Tracks reach every trunk of their net that passes their channel; each trunk is a list (net, x, channels)."""
    for channel in channels:
        for net, (low, high) in channel.spans().items():
            crossing = [x for trunk_net, x, joined in trunks if trunk_net == net and channel in joined]
            low, high = min([low, *crossing]), max([high, *crossing])
            y, half = channel.tracks[net], WIDE.get(net, TRACK) / 2
            box("Metal3", low - 0.6, y - half, max(high, low + 1.5) + 0.6, y + half)
            for x in crossing:
                via(3, x, y, None, None)
            if net in ports:
                label(net, "Metal3", low - 0.3, y)
                ports.remove(net)
    for net, x, joined in trunks:
        ys = [channel.tracks[net] for channel in joined]
        width = WIDE.get(net, TRUNK)
        box("Metal4", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)


# DEVICES

def mos(kind, channel, x, y, w, l, drain, gate, source, ng=1, strap=STUB):
    """A MOS with its gate strapped above the active area and its source and drain strapped below it.
    Returns the x of its right-hand edge, and the lowest Metal1."""
    cell, at = place(kind, x, y, w=w, l=l, ng=ng)
    active = shapes_of(cell, at, "Activ")[0]
    strips = shapes_of(cell, at, "Metal1")
    gates = shapes_of(cell, at, "GatPoly")

    # GATE CONTACTS
    top_y = active.top
    left = min(gates[0].left, gates[0].center().x - 0.15)
    right = max(gates[-1].right, gates[-1].center().x + 0.15)
    box("GatPoly", left, top_y + 0.18, right, top_y + 0.48)
    for finger in gates:
        square("Cont", finger.center().x, top_y + 0.33, 0.16)
    box("Metal1", min(left, active.left + 0.1), top_y + 0.2, max(right, active.right - 0.1), top_y + 0.6)
    gate_x = snap(active.center().x)
    via(1, gate_x, top_y + 0.4, None)
    channel.pin(gate, gate_x, top_y + 0.4)

    # SOURCE AND DRAIN STRAPS
    source_y = active.bottom - 0.55 - strap / 2
    drain_y = source_y - strap - 0.35
    sources, drains = strips[0::2], strips[1::2]
    for strip, y_strap in [(strip, source_y) for strip in sources] + [(strip, drain_y) for strip in drains]:
        box("Metal1", strip.left, y_strap - strap / 2 - 0.1, strip.right, active.bottom + 0.1)
        landing = max(strap, PAD)
        box("Metal1", strip.center().x - PAD / 2, y_strap - landing / 2, strip.center().x + PAD / 2, y_strap + landing / 2)
        vias(1, strip.center().x - 0.15, y_strap - strap / 2 + 0.05, strip.center().x + 0.15, y_strap + strap / 2 - 0.05)
    source_x = active.left - 0.6 - strap / 2
    drain_x = active.right + 0.6 + strap / 2
    box("Metal2", source_x - strap / 2, source_y - strap / 2, sources[-1].center().x + PAD / 2, source_y + strap / 2)
    box("Metal2", drains[0].center().x - PAD / 2, drain_y - strap / 2, drain_x + strap / 2, drain_y + strap / 2)
    channel.pin(source, source_x, source_y, strap)
    channel.pin(drain, drain_x, drain_y, strap)
    return drain_x + strap / 2, drain_y - strap / 2 - 0.1


def tap_bar(kind, x1, x2, y):
    """A substrate or well tie from x1 to x2 with its lower edge at y. Returns its Metal1 centre line."""
    # 1 um high, because ntap1 draws nBuLay under its whole area and NBL.a wants 1 um.
    place(kind, x1, y, w=x2 - x1, l=1.0)
    return y + 0.5


def rppd(x, y, w, l):
    cell, at = place("rppd", x, y, w=w, l=l, b=0)
    pads = shapes_of(cell, at, "Metal1")
    return pads[0], pads[-1]


def cmim(x, y, size):
    place("cmim", x, y, w=size, l=size)
    return db.DBox(snap(x), snap(y), snap(x + size), snap(y + size))


def npn(channel, x, y, collector, base, emitter):
    """npn13G2 with Nx = 2: collector bar above, base bar below, emitters on Metal2 in between."""
    cell, at = place("npn13G2", x, y, Nx=2)
    bars = [shape for shape in shapes_of(cell, at, "Metal1") if shape.width() > 3]
    base_bar, collector_bar = sorted(bars, key=lambda shape: shape.bottom)
    emitter_metal = shapes_of(cell, at, "Metal2")[0]
    outline = cell.dbbox().moved(at)

    via(1, collector_bar.center().x, collector_bar.center().y, None)
    channel.pin(collector, collector_bar.center().x, collector_bar.center().y)

    base_x = outline.left - 0.5
    box("Metal1", base_x - 0.3, base_bar.bottom, base_bar.left + 0.1, base_bar.top)
    box("Metal1", base_x - 0.2, base_bar.center().y - 0.2, base_x + 0.2, base_bar.center().y + 0.2)
    via(1, base_x, base_bar.center().y, None)
    channel.pin(base, base_x, base_bar.center().y)

    emitter_x = outline.right + 0.5
    box("Metal2", emitter_metal.right - 0.1, emitter_metal.center().y - 0.3, emitter_x + 0.3,
        emitter_metal.center().y + 0.3)
    channel.pin(emitter, emitter_x, emitter_metal.center().y, 0.6)
    return outline


def link(first, second):
    """Join two resistor ends: Metal1 between neighbours, Metal3 over a unit in between."""
    a, b = sorted([first, second], key=lambda shape: shape.left)
    if b.left - a.right < PITCH_R:
        box("Metal1", a.right - 0.1, a.bottom, b.left + 0.1, a.top)
        return
    for end in (a, b):
        via(1, end.center().x, end.center().y)
        via(2, end.center().x, end.center().y)
    box("Metal3", a.center().x, a.center().y - 0.25, b.center().x, a.center().y + 0.25)


def cap_group(x, y, columns, rows, size):
    """Parallel MIM units on one Metal5 bottom plate, their top plates joined on TopMetal1."""
    plates = [cmim(x + column * (size + SPACE), y + row * (size + SPACE), size)
              for row in range(rows) for column in range(columns)]
    width, height = columns * size + (columns - 1) * SPACE, rows * size + (rows - 1) * SPACE
    box("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    for plate in plates:
        for other in plates:
            if other.bottom == plate.bottom and 0 < other.left - plate.right <= SPACE:
                box("TopMetal1", plate.right - 1.0, plate.bottom + 1.0, other.left + 1.0, plate.bottom + 3.0)
            if other.left == plate.left and 0 < other.bottom - plate.top <= SPACE:
                box("TopMetal1", plate.left + 1.0, plate.top - 1.0, plate.left + 3.0, other.bottom + 1.0)
    return db.DBox(x, y, x + width, y + height)


def drop(channel, net, x, group, kind):
    """Bring a top plate (TopMetal1) or a bottom plate (Metal5) down to its Metal3 track."""
    y = channel.tracks[net]
    if kind == "top":
        box("TopMetal1", x - 1.0, y - 1.0, x + 1.0, group.bottom + 3.0)
        square("TopVia1", x, y, 0.42)
        square("Metal5", x, y, 1.0)
    else:
        box("Metal5", x - 0.6, y - 0.6, x + 0.6, group.bottom)
    via(4, x, y, None, 0.6)
    square("Metal4", x, y, 0.6)
    via(3, x, y, None, None)


# ---------------------------------------------------------------------------------------------------------------
# NMOS ROW

GAP = 2.4
channel_n = Channel("above nmos")
y_n = 4.0
x = 2.0
for name, w, l, drain, gate, source in [
    ("xidet_n", 0.5, 0.13, "det_b", "det", "vss"),
    ("xion_n", 0.5, 0.13, "det_on", "det_b", "vss"),
    ("xiamp_n", 0.5, 0.13, "amp_b", "amp", "vss"),
    ("xitrk_n", 0.5, 0.13, "trk_b", "trk", "vss"),
    ("xntrack_a", 0.5, 0.13, "track", "det_b", "vss"),
    ("xntrack_b", 0.5, 0.13, "track", "trk_b", "vss"),
    ("xnhold_a", 0.5, 0.13, "hold", "det_b", "vss"),
    ("xnhold_b", 0.5, 0.13, "hold", "trk", "vss"),
    ("xihold_n", 0.5, 0.13, "hold_b", "hold", "vss"),
    ("xmsel_off_a", 1.0, 0.13, "base_feed", "det_b", "base_off"),
    ("xmsel_off_b", 1.0, 0.13, "base_off", "amp_b", "vss"),
    ("xmrep_switch", 1.0, 0.13, "vrep", "det_on", "rep_sink"),
    ("xmrep_sink1", 1.0, 2.0, "rep_sink", "vbn", "vss"),
    ("xmrep_sink2", 1.0, 2.0, "rep_sink", "vbn", "vss"),
]:
    x, low = mos("nmos", channel_n, x, y_n, w, l, drain, gate, source)
    x += GAP
channel_n.pin("vss", 0.6, tap_bar("ptap1", 0.0, x, low - 2.0), landed=False)
stack_right = x
row_top = channel_n.lay(y_n + 2.0, ["vss", "det", "det_b", "det_on", "amp", "amp_b", "trk", "trk_b", "track",
                                     "hold", "hold_b", "base_feed", "base_off", "vrep", "rep_sink", "vbn"])

# ---------------------------------------------------------------------------------------------------------------
# PMOS ROW

channel_p = Channel("above pmos")
y_p = row_top + 5.5
x, lowest = 2.0, y_p
for name, w, l, drain, gate, source, ng, strap in [
    ("xidet_p", 1.0, 0.13, "det_b", "det", "vdd", 1, STUB),
    ("xion_p", 1.0, 0.13, "det_on", "det_b", "vdd", 1, STUB),
    ("xiamp_p", 1.0, 0.13, "amp_b", "amp", "vdd", 1, STUB),
    ("xitrk_p", 1.0, 0.13, "trk_b", "trk", "vdd", 1, STUB),
    ("xptrack_a", 2.0, 0.13, "ptrack", "det_b", "vdd", 1, STUB),
    ("xptrack_b", 2.0, 0.13, "track", "trk_b", "ptrack", 1, STUB),
    ("xphold_a", 2.0, 0.13, "phold", "det_b", "vdd", 1, STUB),
    ("xphold_b", 2.0, 0.13, "hold", "trk", "phold", 1, STUB),
    ("xihold_p", 1.0, 0.13, "hold_b", "hold", "vdd", 1, STUB),
    ("xmsel_amp", 4.0, 0.13, "base_feed", "amp_b", "vb_lna", 1, STUB),
    ("xmsel_det", 20.0, 0.13, "base_feed", "det_b", "vbase", 4, STUB),
    *[(f"xmfollow_src{n}", 2.0, 2.0, "follow_src", "vbp", "vdd", 1, STUB) for n in range(1, 9)],
    ("xmfollow_en", 2.0, 0.13, "vbase", "det_b", "follow_src", 1, STUB),
    ("xmswitch", 100.0, 0.13, "vdet", "amp_b", "vdd", 20, 1.0),
]:
    x, low = mos("pmos", channel_p, x, y_p, w, l, drain, gate, source, ng, strap)
    x += GAP
    lowest = min(lowest, low)
box("NWell", -0.5, lowest - 2.4, x, y_p + 6.0)
channel_p.pin("vdd", 0.6, tap_bar("ntap1", 0.0, x - 0.5, lowest - 2.0), landed=False)
stack_right = max(stack_right, x)
row_top = channel_p.lay(y_p + 6.5, ["vdd", "det", "det_b", "det_on", "amp", "amp_b", "trk", "trk_b", "track",
                                     "ptrack", "hold", "phold", "hold_b", "base_feed", "vb_lna", "vbase", "vbp",
                                     "follow_src", "vdet"])

# ---------------------------------------------------------------------------------------------------------------
# HOLD ROW
# The detector, its base resistor, and inside a ring of substrate tie the hold T-switch and the follower, whose
# well is its own source.

channel_h = Channel("above hold")
y_h = row_top + 7.0
outline = npn(channel_h, 6.0, y_h + 3.5, "c", "b", "vss")
lower, upper = rppd(outline.right + 3.0, y_h, 1.0, 7.46)
channel_h.pin("b", upper.center().x, upper.center().y, landed=False)
leg_x = lower.left - 1.0
box("Metal1", leg_x - 0.2, lower.bottom, lower.left + 0.1, lower.top)
box("Metal1", leg_x - 0.2, lower.center().y - 0.2, leg_x + 0.2, lower.center().y + 0.2)
channel_h.pin("base_feed", leg_x, lower.center().y, landed=False)
channel_h.pin("vss", 0.6, tap_bar("ptap1", 0.0, outline.right + 6.0, y_h - 3.6), landed=False)

ring_left = upper.right + 3.0
x = ring_left + 3.0
for name, drain, gate, source in [
    ("xmouter", "vint", "track", "hold_mid"),
    ("xmguard", "hold_mid", "hold", "vguard"),
    ("xmclear", "hold_mid", "det_b", "vss"),
    ("xminner", "vhold", "hold_b", "hold_mid"),
    ("xmbase_clear", "vbase", "det_b", "vss"),
]:
    x = mos("nmos", channel_h, x, y_h, 1.0, 0.13, drain, gate, source)[0] + GAP
well_left = x
follower_x = well_left + 2.5
well_right = mos("pmos", channel_h, follower_x, y_h, 60.0, 1.0, "vss", "vhold", "vbase", 6)[0] + 1.0
box("NWell", well_left, y_h - 4.0, well_right, y_h + 10.8)
channel_h.pin("vbase", well_left + 0.8, tap_bar("ntap1", well_left + 0.4, well_right - 0.4, y_h - 3.6), landed=False)
ring_right = well_right + 2.0
ring_bottom, ring_top = y_h - 6.2, y_h + 12.0
tap_bar("ptap1", ring_left, ring_right, ring_bottom)
tap_bar("ptap1", ring_left, ring_right, ring_top)
for x_side in (ring_left, ring_right - 1.0):
    place("ptap1", x_side, ring_bottom + 1.4, w=1.0, l=ring_top - ring_bottom - 2.8)
    box("Metal1", x_side + 0.08, ring_bottom + 0.5, x_side + 0.92, ring_top + 0.5)
channel_h.pin("vss", ring_left + 0.5, ring_top + 0.5, landed=False)
stack_right = max(stack_right, ring_right)

# ---------------------------------------------------------------------------------------------------------------
# RESISTOR ROW
# Right of the rows. Order from the left: dummy, R_rep 1-5, R_sh 1, R_rep 6-15, R_sh 2, R_rep 16-20, dummy, so that
# both resistors share one centroid. The replica runs as a serpentine with links between neighbours at alternate
# ends. Its four supply and output nets reach the rows' channels by trunks in the gap on its left.

PITCH_R = 3.0
right_trunks = {"vss": stack_right + 2.0, "vdd": stack_right + 4.2, "vrep": stack_right + 6.2,
                "vdet": stack_right + 7.9}
reaches = {"vss": "above hold", "vdd": "above pmos", "vrep": "above nmos", "vdet": "above pmos"}
bank_x = stack_right + 11.0
below_r, above_r = Channel("below resistors", -1), Channel("above resistors")
order = ["dummy"] + [f"rep{n}" for n in range(1, 6)] + ["sh1"] + [f"rep{n}" for n in range(6, 16)] + ["sh2"] \
    + [f"rep{n}" for n in range(16, 21)] + ["dummy"]
ends = {}
for slot, unit in enumerate(order):
    ends.setdefault(unit, []).append(rppd(bank_x + slot * PITCH_R, y_n, 2.0, 57.8))

for lower, upper in ends["dummy"]:
    above_r.pin("vss", upper.center().x, upper.center().y, landed=False)
    below_r.pin("vss", lower.center().x, lower.center().y, landed=False)
chain = [ends[f"rep{n}"][0] for n in range(1, 21)]
for n in range(19):
    side = 1 if n % 2 == 0 else 0
    link(chain[n][side], chain[n + 1][side])
(shunt1_lower, shunt1_upper), = ends["sh1"]
(shunt2_lower, shunt2_upper), = ends["sh2"]
for channel, net, end in [(below_r, "vdd", chain[0][0]), (below_r, "vrep", chain[19][0]),
                          (below_r, "vdd", shunt1_lower), (above_r, "shunt_mid", shunt1_upper),
                          (above_r, "shunt_mid", shunt2_upper), (below_r, "vdet", shunt2_lower)]:
    channel.pin(net, end.center().x, end.center().y, landed=False)
UNIT, SPACE = 58.0, 2.0
replica_x, replica_y = bank_x + len(order) * PITCH_R + 2.0, y_n
decouple_x, decouple_y = replica_x + 14.0, replica_y + 36.0 + 2.5
below_r.drop("vrep", replica_x + 6.0, "top")
below_r.drop("vss", replica_x + 3.0, "bottom")
below_r.drop("vdet", replica_x + 39.0, "top")
below_r.lay(chain[0][0].bottom, ["vss", "vdd", "vrep", "vdet"])
replica = cap_group(replica_x, replica_y, 1, 1, 36.0)
decouple = cap_group(decouple_x, decouple_y, 1, 1, 26.0)
box("Metal5", decouple_x, replica.top, decouple_x + 16.0, decouple.bottom)
drop(below_r, "vrep", replica_x + 6.0, replica, "top")
drop(below_r, "vss", replica_x + 3.0, replica, "bottom")
drop(below_r, "vdet", replica_x + 39.0, decouple, "top")
if above_r.lay(chain[0][1].top, ["shunt_mid", "vss"]) > y_h + 13.0:
    raise SystemExit("the resistor row reaches the channel above the hold row")

# ---------------------------------------------------------------------------------------------------------------
# CAPACITORS
# Units of 58 um stay under the kit's 5625 um2 a MIM device. The four hold units sit together above the ring, and
# each group comes down to the channel below at one place for its top plate and one for its bottom plate. The
# replica and decoupling capacitors sit right of the resistor row, the smaller one above, and come down to the
# channel below the resistors.

hold_x = ring_left
base_x = hold_x + 2 * UNIT + SPACE + 4.0
plans = [  # x, columns, rows, size, net, top-plate drop, bottom-plate drop
    (hold_x, 2, 2, UNIT, "vhold", well_right - 6.0, hold_x + 3.0),
    (base_x, 1, 2, UNIT, "vbase", base_x + 6.0, base_x + 3.0),
]
for x_group, columns, rows, size, net, top_x, bottom_x in plans:
    channel_h.drop(net, top_x, "top")
    channel_h.drop("vss", bottom_x, "bottom")
row_top = channel_h.lay(y_h + 13.5, ["c", "b", "vss", "base_feed", "vint", "track", "hold_mid", "hold", "vguard",
                                     "det_b", "hold_b", "vhold", "vbase", "vrep", "vdet"])
y_c = row_top + 4.0
for x_group, columns, rows, size, net, top_x, bottom_x in plans:
    group = cap_group(x_group, y_c, columns, rows, size)
    drop(channel_h, net, top_x, group, "top")
    drop(channel_h, "vss", bottom_x, group, "bottom")

# ---------------------------------------------------------------------------------------------------------------
# TRUNKS AND PORTS

PORTS = "c b vdet vrep vint vguard vhold vbase vb_lna det amp trk vbn vbp vdd vss".split()
stack = [channel_n, channel_p, channel_h]
trunks, x_trunk = [], -1.5
for channel in stack:
    for net in channel.tracks:
        joined = [other for other in stack if net in other.tracks]
        if len(joined) > 1 and net not in [trunk[0] for trunk in trunks]:
            width = WIDE.get(net, TRUNK)
            trunks.append((net, x_trunk - width / 2, joined))
            x_trunk -= width + 0.8
for net, x in right_trunks.items():
    joined = [channel for channel in (below_r, above_r) if net in channel.tracks]
    trunks.append((net, x, joined + [channel for channel in stack if channel.name == reaches[net]]))
channels = [below_r, above_r, *stack]
unlabelled = list(PORTS)
draw_tracks(channels, trunks, unlabelled)
if unlabelled:
    raise SystemExit(f"ports with no track: {unlabelled}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
