# First integrator layout

import os
import sys

import gdstk

# Coordinates are integer nanometres, which keeps every edge on the 5 nm grid.
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}

PORTS = ("vdd vss inp inn x1p x1n sump sumn vrefp vrefn vcm vcmo p1 p1d p2 en enb fbp fbn "
         "vbp1 vbpc1 vbnc1 vbn1").split()

SD = 290            # source and drain length
TRACK_PITCH = 700   # channel tracks on metal 3
TRACK_WIDTH = 400
MIM = 13550         # Cs1, Ci1 and common-mode unit
MIM_SMALL = 6900    # cmfb unit
MIM_LOAD = 18000    # OTA1's differential load
RES_PITCH = 830     # high-resistance poly, 0.35 um wide
RES_LENGTH = 10000
MIM_GAP = 3000
MIM_PITCH = MIM + MIM_GAP


class Pin:
    def __init__(self, net, x, y, layer, width):
        self.net, self.x, self.y, self.layer, self.width = net, x, y, layer, width


class Block:
    """Shapes of one row or array, drawn at the origin, with the pins that leave it."""

    def __init__(self):
        self.shapes = []
        self.down = []   # pins whose wires run down into the channel below
        self.up = []     # pins whose wires run up into the channel above
        self.wells = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, size, x0, y0, x1, y1, pitch):
        """Centred array of square cuts inside a box."""
        nx = max(1, (x1 - x0 - size) // pitch + 1)
        ny = max(1, (y1 - y0 - size) // pitch + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) // 10 * 5
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return sx, sy, sx + (nx - 1) * pitch + size, sy + (ny - 1) * pitch + size

    def bbox(self):
        return (min(s[1] for s in self.shapes), min(s[2] for s in self.shapes),
                max(s[3] for s in self.shapes), max(s[4] for s in self.shapes))


def mos(block, x, kind, wf, l, regions, gates, well=None):
    """One diffusion strip of fingers: regions[i] and regions[i+1] are the ends of gates[i].

    Drains and sources leave downwards over the body tap, gates upwards from poly pads
    stacked one level per gate net.
    """
    assert len(regions) == len(gates) + 1
    pitch = SD + l
    width = len(regions) * SD + len(gates) * l
    block.rect("diff", x, 0, x + width, wf)
    block.rect("nsdm" if kind == "n" else "psdm", x - 125, -125, x + width + 125, wf + 125)

    # contact the sources and drains
    for i, net in enumerate(regions):
        xc = x + i * pitch + SD // 2
        low, high = block.cuts("licon", 170, xc - 85, 60, xc + 85, wf - 60, 340)[1::2]
        block.rect("li", xc - 85, low - 80, xc + 85, high + 80)
        top = block.cuts("mcon", 170, xc - 85, low, xc + 85, high, 360)[3]
        block.down.append(Pin(net, xc, top + 60, "m1", 230))

    # draw the gate fingers, one pad level for each gate net
    levels = list(dict.fromkeys(gates))
    pads = {net: [] for net in levels}
    for i, net in enumerate(gates):
        fx = x + SD + i * pitch
        cx = fx + l // 2
        y0 = wf + 300 + 550 * levels.index(net)
        half = max(l, 270) // 2
        block.rect("poly", fx, -130, fx + l, y0 + 330)
        block.rect("poly", cx - half, y0, cx + half, y0 + 330)
        block.rect("licon", cx - 85, y0 + 80, cx + 85, y0 + 250)
        if i and gates[i - 1] == net:
            block.rect("poly", cx - pitch, y0, cx, y0 + 330)
        pads[net].append((cx, y0))
    top_pad = wf + 300 + 550 * (len(levels) - 1) + 330
    block.rect("npc", x + SD - 160, wf + 280, x + width - SD + 160, top_pad + 20)
    for net, places in pads.items():
        y0 = places[0][1]
        block.rect("li", places[0][0] - 165, y0, places[-1][0] + 165, y0 + 330)
        last = None
        for cx, _ in places:
            if last is None or cx - last > 10000 or cx == places[-1][0]:
                block.rect("mcon", cx - 85, y0 + 80, cx + 85, y0 + 250)
                block.up.append(Pin(net, cx, y0 + 20, "m1", 230))
                last = cx

    # tap the body under the strip and contact it beyond the right end
    tx0, tx1 = x - 200, x + width + 1000
    block.rect("tap", tx0, -930, tx1, -400)
    block.rect("psdm" if kind == "n" else "nsdm", tx0 - 125, -1055, tx1 + 125, -275)
    block.cuts("licon", 170, tx0 + 120, -750, tx1 - 120, -580, 340)
    block.rect("li", tx0 + 40, -830, tx1 - 40, -500)
    xt = x + width + 650
    block.rect("mcon", xt - 85, -750, xt + 85, -580)
    block.down.append(Pin("vss" if kind == "n" else well, xt, -520, "m1", 230))
    if kind == "p":
        block.wells.append((well, tx0 - 180, -1110, tx1 + 180, wf + 180))
    return x + width + 1000


def mim(block, x, top, bottom, size=MIM_SMALL):
    """MIM whose bottom plate starts at x, with its plate wires leaving downwards."""
    x, y = x + 1140, 1000
    block.rect("capm", x, y, x + size, y + size)
    block.rect("m3", x - 1140, y - 140, x + size + 140, y + size + 140)
    block.rect("m4", x + 300, y + 300, x + size - 300, y + size - 300)
    block.cuts("via3", 200, x + 500, y + 500, x + size - 500, y + size - 500, 1000)
    block.rect("m4", x - 1040, y, x - 240, y + size)
    block.cuts("via3", 200, x - 740, y, x - 540, y + size, 1000)
    block.down.append(Pin(top, x + size // 2, y + 400, "m4", 1900))
    block.down.append(Pin(bottom, x - 640, y + 200, "m4", 800))
    return x + size + 140


def resistors(block, x, order, top):
    """High-resistance poly bars side by side, as the kit's generator draws them.

    Each bar's lower head leaves downwards on its own net from order, and the upper heads are
    strapped to top. A bar named "dummy" has both heads on the substrate tap below.
    """
    # Start the bars 0.3 um up, so that their heads keep the resistor's spacing to the tap.
    y = 300
    x0 = x + 460
    x1 = x0 + (len(order) - 1) * RES_PITCH + 350
    block.rect("rpm", x0 - 460, y - 200, x1 + 460, y + RES_LENGTH + 4360)
    block.rect("psdm", x0 - 110, y - 110, x1 + 110, y + RES_LENGTH + 4270)
    active = []
    for i, net in enumerate(order):
        xc = x0 + 175 + i * RES_PITCH
        block.rect("poly", xc - 175, y, xc + 175, y + RES_LENGTH + 4160)
        block.rect("polyres", xc - 175, y + 2080, xc + 175, y + RES_LENGTH + 2080)
        block.rect("npc", xc - 270, y - 95, xc + 270, y + RES_LENGTH + 4255)
        for head in (y, y + RES_LENGTH + 2000):
            block.rect("licon", xc - 95, head + 80, xc + 95, head + 2080)
            block.rect("li", xc - 175, head, xc + 175, head + 2160)
            block.cuts("mcon", 170, xc - 85, head + 80, xc + 85, head + 2080, 360)
            block.rect("m1", xc - 125, head + 25, xc + 125, head + 2130)
        if net == "dummy":
            block.rect("m1", xc - 125, y + 25, xc + 125, y + RES_LENGTH + 4130)
            block.rect("li", xc - 175, -830, xc + 175, y)
        else:
            block.down.append(Pin(net, xc, y + 2130, "m1", 230))
            active.append(xc)

    # strap the upper heads
    head = y + RES_LENGTH + 2000
    block.rect("m1", active[0] - 125, head + 1500, active[-1] + 125, head + 2130)
    for xc in active[::len(active) // 3]:
        block.up.append(Pin(top, xc, head + 1520, "m1", 230))

    # tap the substrate under the bars
    tx0, tx1 = x, x1 + 1460
    block.rect("tap", tx0, -930, tx1, -400)
    block.rect("psdm", tx0 - 125, -1055, tx1 + 125, -275)
    block.cuts("licon", 170, tx0 + 120, -750, tx1 - 120, -580, 340)
    block.rect("li", tx0 + 40, -830, tx1 - 40, -500)
    xt = x1 + 1110
    block.rect("mcon", xt - 85, -750, xt + 85, -580)
    block.down.append(Pin("vss", xt, -520, "m1", 230))
    return tx1


def place_row(block, items):
    """Lay islands side by side. A change of well and a capacitor plate take wider gaps."""
    x, last = 0, None
    for item in items:
        if last:
            x += 2400 if item.get("well") != last.get("well") else 2000 if "mim" in last else 1200
        if "mim" in item:
            x = mim(block, x, *item["mim"])
        elif "resistors" in item:
            x = resistors(block, x, *item["resistors"])
        else:
            x = mos(block, x + 200, item["kind"], item["wf"], item["l"], item["regions"], item["gates"],
                    item.get("well"))
        last = item
    return block


def sink_island(drain, source, units):
    """Degenerated sink fingers between shared sources, with a shorted dummy at each source end."""
    regions, gates = [source, source], [source]
    for i in range(units):
        regions.append(drain if i % 2 == 0 else source)
        gates.append("vbn1")
    if regions[-1] == source:
        regions.append(source)
        gates.append(source)
    return dict(kind="n", wf=8000, l=2000, regions=regions, gates=gates)


# Floorplan

def capacitor_array():
    """Cs1, Ci1 and common-mode units, four rows of 14 columns in a ring of dummies.

    The right half is the mirror image of the left with P and N swapped, drawn mirrored
    too, so every P plate has exactly the neighbours of its N twin. Each side of Cs1 and
    of Ci1 has its centroid at the array centre, and the two common-mode units sit side by
    side in the second row. Every plate leaves upwards on metal 4: the lower half
    of a column on a lane at its outer side and a strip over the inner edge of the upper
    units, the upper half on a lane at its inner side and a strip over its middle.
    """
    block = Block()
    # Lower and upper half of each column in the left half. In the pure Ci1 columns each
    # summing-node strip passes over its own units, and one mixed column centres both sides.
    left = [("cip", "cin"), ("cin", "cin"), ("cip", "cip"), ("cip", "cip"), ("cin", "cin"),
            ("csp", "csn"), ("cmn", "dummy")]
    swap = {"cip": "cin", "cin": "cip", "csp": "csn", "csn": "csp", "cmp": "cmn", "cmn": "cmp",
            "dummy": "dummy"}
    plates = {"cip": ("sumn", "x1p"), "cin": ("sump", "x1n"), "csp": ("rp", "lp"), "csn": ("rn", "ln"),
              "cmp": ("cmp", "vcm"), "cmn": ("cmn", "vcm"), "dummy": ("vss", "vss")}
    halves = left + [(swap[lower], swap[upper]) for lower, upper in reversed(left)]
    columns = len(halves)
    units = {}
    for c, pair in enumerate(halves):
        for half, kind in enumerate(pair):
            units[2 * half, c] = "dummy" if kind in ("cmp", "cmn") else kind
            units[2 * half + 1, c] = kind

    xs = [c * MIM_PITCH for c in range(columns + 2)]
    ys = [r * MIM_PITCH for r in range(6)]
    right, top = xs[-1] + MIM, ys[-1] + MIM

    def place(c, u):
        """x of a point u in from the left edge of unit column c, or from its right edge in the right half."""
        return xs[c] + (MIM - u if c > columns // 2 else u)

    def rect(layer, c, u0, y0, u1, y1):
        block.rect(layer, place(c, u0), y0, place(c, u1), y1)

    def cuts(layer, size, c, u0, y0, u1, y1, pitch):
        x0, x1 = sorted((place(c, u0), place(c, u1)))
        block.cuts(layer, size, x0, y0, x1, y1, pitch)

    # short the plates of every dummy to the vss ring
    block.rect("m3", -140, -1140, right + 140, MIM + 140)
    block.rect("m3", -140, ys[-1] - 140, right + 140, top + 1140)
    block.rect("m3", -1140, -1140, MIM + 140, top + 1140)
    block.rect("m3", xs[-1] - 140, -1140, right + 1140, top + 1140)
    dummies = [(c, r) for c in range(columns + 2) for r in range(6) if c in (0, columns + 1) or r in (0, 5)]
    dummies += [(c + 1, r + 1) for (r, c), kind in units.items() if kind == "dummy"]
    for c, r in dummies:
        x, y = xs[c], ys[r]
        block.rect("capm", x, y, x + MIM, y + MIM)
        block.rect("m3", x - 140, y - 140, x + MIM + 140, y + MIM + 140)
        if r >= 4 or (r == 3 and (c, 4) in dummies):
            inside, outside = (9150, y + 12500), (9150, y + MIM + 600)
            block.rect("m3", x - 140, y + MIM, x + MIM + 140, y + MIM_PITCH)
        elif r <= 1:
            inside, outside = (9150, y + 1050), (9150, y - 600)
            block.rect("m3", x - 140, y - MIM_GAP, x + MIM + 140, y)
        else:
            inside, outside = (1050, y + 9150), (-600, y + 9150)
        for u, cy in (inside, outside):
            cuts("via3", 200, c, u - 100, cy - 100, u + 100, cy + 100, 1000)
        rect("m4", c, min(inside[0], outside[0]) - 850, min(inside[1], outside[1]) - 850,
             max(inside[0], outside[0]) + 850, max(inside[1], outside[1]) + 850)
    block.up.append(Pin("vss", 9150, top + 800, "m4", 1700))

    # draw the active units, with one lane and one strip for each half column
    for c in range(columns):
        for half in (0, 1):
            rows = [r for r in (2 * half, 2 * half + 1) if units[r, c] != "dummy"]
            if not rows:
                continue
            lane = 14190 if half else -640
            strip = 5750 if half else 12550
            for r in rows:
                y = ys[r + 1]
                rect("capm", c + 1, 0, y, MIM, y + MIM)
                rect("m3", c + 1, min(-140, lane - 500), y - 140, max(MIM + 140, lane + 500), y + MIM + 140)
                cuts("via3", 200, c + 1, lane - 100, y, lane + 100, y + MIM, 1000)
                rect("m4", c + 1, 300, y + 300, MIM - 300 if half == 0 else 11750, y + MIM - 300)
                cuts("via3", 200, c + 1, 300, y + 300, 11750, y + MIM - 300, 1215)
            if len(rows) == 2:
                y = ys[rows[0] + 1]
                rect("m3", c + 1, min(-140, lane - 500), y + MIM, max(MIM + 140, lane + 500), y + MIM_PITCH)
                rect("m4", c + 1, 4500, y + MIM - 300, 7000, y + MIM_PITCH + 300)
            low, high = ys[rows[0] + 1], ys[rows[-1] + 1] + MIM
            rect("m4", c + 1, lane - 400, low, lane + 400, ys[5])
            rect("m4", c + 1, strip - 400, high - 300, strip + 400, ys[5])
            top_net, bottom_net = plates[units[rows[0], c]]
            block.up.append(Pin(bottom_net, place(c + 1, lane), ys[5], "m4", 800))
            block.up.append(Pin(top_net, place(c + 1, strip), ys[5], "m4", 800))
    return block


def nmos_row():
    # Sinks in the order A B | B A around their resistors. With 15 units a side the islands
    # hold 8 and 7, and the odd ones end in a drain, which gets no dummy to keep its
    # folding node light. The resistors repeat A B B A, with a dummy at each end.
    resistors = ["dummy"] + ["degn", "degp", "degp", "degn"] * 7 + ["degn", "degp", "dummy"]
    switch = dict(kind="n", l=150)
    return place_row(Block(), [
        dict(mim=("vsense", "x1p")), dict(mim=("vsense", "x1n")),
        dict(mim=("tp", "bp")), dict(mim=("tn", "bn")),
        dict(switch, wf=840, regions=["x1p", "tp", "vcmo", "tn", "x1n"], gates=["p2", "p1", "p1", "p2"]),
        dict(switch, wf=840, regions=["vsense", "bp", "vcm", "bn", "vsense"], gates=["p2", "p1", "p1", "p2"]),
        dict(switch, wf=4000, regions=["x1p", "vcmo", "x1n"], gates=["p1d", "p1d"]),
        dict(switch, wf=4000, regions=["inp", "lp", "vrefp", "ln", "inn"], gates=["p1d", "fbp", "fbn", "p1d"]),
        dict(switch, wf=4000, regions=["lp", "vrefn", "ln"], gates=["fbn", "fbp"]),
        dict(kind="n", wf=10000, l=500, regions=["foldn", "x1n", "foldn", "x1n"], gates=["vbnc1"] * 3),
        sink_island("foldn", "degn", 8),
        sink_island("foldp", "degp", 8),
        dict(resistors=(resistors, "nfoot")),
        sink_island("foldp", "degp", 7),
        sink_island("foldn", "degn", 7),
        dict(kind="n", wf=10000, l=500, regions=["x1p", "foldp", "x1p", "foldp"], gates=["vbnc1"] * 3),
        dict(kind="n", wf=10000, l=150, regions=["vss", "nfoot", "vss", "nfoot", "vss"], gates=["en"] * 4),
        dict(kind="n", wf=10000, l=2000, regions=["en"] * 9, gates=["vbn1"] * 8),
        dict(switch, wf=4000, regions=["sumn", "rp", "rn", "sump"], gates=["p2", "p1", "p2"]),
        dict(switch, wf=1000, regions=["sumn", "cmp", "vcm", "cmn", "sump"], gates=["p2", "p1", "p1", "p2"]),
    ])


def input_row():
    # AA BB BB AA repeated, each pair of fingers sharing its drain
    regions, gates = ["tail", "tail"], ["tail"]
    for side in "nppn" * 9:
        drain, gate = ("foldn", "sump") if side == "n" else ("foldp", "sumn")
        regions += [drain, "tail"]
        gates += [gate, gate]
    regions.append("tail")
    gates.append("tail")
    return place_row(Block(), [
        dict(kind="p", wf=5000, l=1000, regions=["enb"] * 7, gates=["vbp1"] * 6, well="enb"),
        dict(kind="p", wf=8000, l=500, regions=["enb"] * 4, gates=["vsense"] * 3, well="enb"),
        dict(kind="p", wf=10000, l=500, regions=regions, gates=gates, well="tail"),
        dict(kind="p", wf=8000, l=500, regions=["foldn", "cmtail", "foldp", "cmtail", "foldn", "cmtail", "foldp"],
             gates=["vsense"] * 6, well="cmtail"),
        dict(kind="p", wf=8000, l=500, regions=["vss", "cmtail"] * 3 + ["vss"], gates=["vcm"] * 6, well="cmtail"),
    ])


def load_row():
    # Drains of the 5 uA units, the right half the mirror image of the left with topn and topp
    # swapped. The end ones take a single finger, so the dummies beyond them sit on topn and
    # topp with their gates tied there too (fully shorted, and off). The centroids of topn and
    # topp are 0.2 finger apart and tail is centred.
    drains = ["topn", "tail", "topp", "tail", "tail", "topn", "tail", "tail", "topp", "tail", "tail",
              "topn", "tail", "topp"]
    regions, gates = [drains[0], drains[0]], [drains[0]]
    for drain in drains[1:]:
        regions += ["vddo", drain]
        gates += ["vbp1", "vbp1"]
    regions.append(drains[-1])
    gates.append(drains[-1])

    # The common-mode tail takes its own strip, with a shorted dummy at each end.
    cmtail = ["cmtail", "cmtail"] + ["vddo", "cmtail"] * 3 + ["cmtail"]
    return place_row(Block(), [
        dict(mim=("x1p", "x1n", MIM_LOAD)),
        dict(kind="p", wf=5000, l=1000, regions=cmtail, gates=["cmtail"] + ["vbp1"] * 6 + ["cmtail"], well="vddo"),
        dict(kind="p", wf=8335, l=500, regions=["topn", "x1n", "topn", "x1n"], gates=["vbpc1"] * 3, well="vddo"),
        dict(kind="p", wf=5000, l=1000, regions=regions, gates=gates, well="vddo"),
        dict(kind="p", wf=8335, l=500, regions=["x1p", "topp", "x1p", "topp"], gates=["vbpc1"] * 3, well="vddo"),
        dict(kind="p", wf=10000, l=150, regions=["vdd", "vddo"] * 3 + ["vdd"], gates=["enb"] * 6, well="vdd"),
    ])


# Channels and spines

# Nets named here get the lowest tracks of their channel, in this order. Along the array each
# summing node runs beside the output that its Ci1 already ties it to, so their coupling only
# adds to Ci1. The array channel reads the same upwards as downwards with P and N swapped, so
# each Cs1 and common-mode plate has the neighbours of its twin. Above the NMOS row the bias
# lines and vss part the clock tracks from the folding nodes.
TRACK_ORDER = {
    0: ["x1n", "sump", "cmn", "rn", "ln", "vss", "lp", "rp", "cmp", "sumn", "x1p"],
    1: ["p1", "p2", "p1d", "fbp", "fbn", "en", "nfoot", "degn", "degp", "vbnc1", "vbn1", "vss", "foldn", "foldp",
        "tail", "cmtail", "enb"],
    2: ["sump", "sumn", "vsense", "vcm"],
}

# Rows are centred on the array, less these offsets. The NMOS row's x1n sense plate wire
# runs down to the lowest track, so it must fall between two of the array's plate wires.
NUDGE = {1: -2500}

# The array-long buses get wider gaps, which roughly halves their coupling.
WIDE = {"sump", "sumn", "x1p", "x1n"}
SPACE = {"m1": 140, "m2": 140, "m4": 300}

# Cs1 and common-mode tracks also span the mirror image of their pins. Their switches sit off
# centre, so the tracks of twins would otherwise overlap their neighbours by different lengths.
MIRRORED = {"rp", "rn", "lp", "ln", "cmp", "cmn"}


def track_plan(channel, below, above):
    """Nets from the block below take the lower tracks, so wires from the two sides never meet."""
    below = list(dict.fromkeys(p.net for p in below))
    above = list(dict.fromkeys(p.net for p in above))
    both = [n for n in below if n in above]
    order = [n for n in below if n not in both] + both + [n for n in above if n not in both]
    first = [n for n in TRACK_ORDER.get(channel, []) if n in order]
    return first + [n for n in order if n not in first]


def shifted(pins, dx, dy):
    return [Pin(p.net, p.x + dx, p.y + dy, p.layer, p.width) for p in pins]


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


class Router:
    def __init__(self, top):
        self.top = top
        self.wires = {"m1": [], "m2": [], "m4": []}
        self.landed = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.rect(layer, *box)
        if layer in self.wires:
            self.wires[layer].append((box, net))

    def stub(self, pin, y):
        """Wire from a pin to its track at height y, with the vias onto metal 3."""
        half = pin.width // 2
        end = y - 200 if pin.y > y else y + 200
        self.rect(pin.layer, pin.x - half, pin.y, pin.x + half, end, pin.net)

        # join a stub that lands beside one of its own net instead of leaving a gap under the
        # spacing rule, and let the vias of the first serve both
        near = [x for net, track, layer, x in self.landed
                if (net, track, layer) == (pin.net, y, pin.layer) and abs(x - pin.x) < pin.width + 400]
        self.landed.append((pin.net, y, pin.layer, pin.x))
        if near:
            self.rect(pin.layer, min(near[0], pin.x) - half, y - 200, max(near[0], pin.x) + half, y + 200, pin.net)
            return

        if pin.layer == "m1":
            self.rect("m1", pin.x - 130, y - 160, pin.x + 130, y + 160, pin.net)
            self.top.rect("via1", pin.x - 75, y - 75, pin.x + 75, y + 75)
            self.top.rect("via2", pin.x - 100, y - 100, pin.x + 100, y + 100)
        else:
            self.top.cuts("via3", 200, pin.x - half + 65, y - 100, pin.x + half - 65, y + 100, 400)

    def check(self):
        for layer, wires in self.wires.items():
            for i, (a, net_a) in enumerate(wires):
                for b, net_b in wires[i + 1:]:
                    if net_a != net_b and overlaps(a, b, SPACE[layer]):
                        raise SystemExit(f"integrator1: {layer} of {net_a} and {net_b} collide at {a} {b}")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"
    print("integrator1: drawing the capacitor array and the device rows")
    blocks = [capacitor_array(), nmos_row(), input_row(), load_row()]

    # stack the blocks with a channel of metal 3 tracks above each
    array_box = blocks[0].bbox()
    centre = (array_box[0] + array_box[2]) // 10 * 5
    placed = [(0, 0)]
    channels = []
    for k, block in enumerate(blocks):
        dx, dy = placed[k]
        below = shifted(block.up, dx, dy)
        upper = blocks[k + 1] if k + 1 < len(blocks) else None
        nets = track_plan(k, below, upper.down if upper else [])
        tracks, y = {}, dy + block.bbox()[3] + 400 + TRACK_PITCH // 2
        for net in nets:
            wide = 700 if net in WIDE and k == 0 else 0
            tracks[net] = y + wide
            y += TRACK_PITCH + 2 * wide
        above = []
        if upper:
            box = upper.bbox()
            placed.append((centre - (box[0] + box[2]) // 10 * 5 + NUDGE.get(k + 1, 0), y + 50 - box[1]))
            above = shifted(upper.down, *placed[-1])
        channels.append((tracks, below, above))

    # copy the blocks into the top cell
    top = Block()
    for block, (dx, dy) in zip(blocks, placed):
        for layer, x0, y0, x1, y1 in block.shapes:
            top.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    wells = {}
    for block, (dx, dy) in zip(blocks, placed):
        for net, x0, y0, x1, y1 in block.wells:
            wells.setdefault((net, dy), []).append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    for boxes in wells.values():
        top.rect("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes),
                 max(b[2] for b in boxes), max(b[3] for b in boxes))

    # run a wire from every pin to its track
    router = Router(top)
    blocked = [(s[1:], None) for s in top.shapes if s[0] == "m4"]
    for tracks, below, above in channels:
        for pin in below + above:
            router.stub(pin, tracks[pin.net])

    # join the tracks of one net in different channels by a spine on metal 4
    spans = {}
    for tracks, _, _ in channels:
        for net, y in tracks.items():
            spans.setdefault(net, []).append(y)
    spines = {}
    for net, ys in sorted(spans.items(), key=lambda item: -len(item[1])):
        if len(ys) < 2:
            continue
        xs = sorted(p.x for _, below, above in channels for p in below + above if p.net == net)
        want = xs[len(xs) // 2] // 5 * 5
        for step in range(4000):
            x = want + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
            box = (x - 200, min(ys) - 200, x + 200, max(ys) + 200)
            if not any(overlaps(box, other, SPACE["m4"]) for other, _ in blocked + router.wires["m4"]):
                break
        else:
            raise SystemExit(f"integrator1: no room for the spine of {net}")
        router.rect("m4", *box, net)
        for y in ys:
            top.rect("via3", x - 100, y - 100, x + 100, y + 100)
        spines[net] = x

    # draw the tracks, with metal 2 under each group of vias
    for tracks, below, above in channels:
        for net, y in tracks.items():
            pins = [p for p in below + above if p.net == net]
            xs = [p.x - p.width // 2 - 100 for p in pins] + [p.x + p.width // 2 + 100 for p in pins]
            if net in spines:
                xs += [spines[net] - 300, spines[net] + 300]
            x0, x1 = min(xs) - 200, max(xs) + 200
            if net in MIRRORED:
                x0, x1 = min(x0, 2 * centre - x1), max(x1, 2 * centre - x0)
            router.rect("m3", x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2, net)
            vias = sorted(p.x for p in pins if p.layer == "m1")
            group = vias[:1]
            for x in vias[1:] + [None]:
                if x is not None and x - group[-1] < 800:
                    group.append(x)
                    continue
                if group:
                    router.rect("m2", group[0] - 185, y - 185, group[-1] + 185, y + 185, net)
                group = [x]
    router.check()

    # label every port on its lowest track
    labels = []
    for net in PORTS:
        for tracks, below, above in channels:
            if net in tracks:
                pin = next(p for p in below + above if p.net == net)
                labels.append(gdstk.Label(net, (pin.x / 1000, tracks[net] / 1000), layer=70, texttype=5))
                break
        else:
            raise SystemExit(f"integrator1: port {net} has no wire")

    # write the flat cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("integrator1")
    for layer, x0, y0, x1, y1 in top.shapes:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    cell.add(*labels)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
    x0, y0, x1, y1 = top.bbox()
    print(f"integrator1: wrote {out}, {(x1 - x0) / 1000:.2f} x {(y1 - y0) / 1000:.2f} um, "
          f"{len(top.shapes)} shapes")


if __name__ == "__main__":
    main()
