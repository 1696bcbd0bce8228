#!/usr/bin/env python3
# imacol core layout

import argparse
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16

# SKY130 layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "polyres": (66, 13), "rpm": (86, 20),
    "lvtn": (125, 44),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Device rules, um
CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.34
SOURCE_DRAIN = 0.30     # gate edge to diffusion end, one contact column
GATE_CONTACT = 0.065    # contact to gate, above the 0.055 minimum
ENDCAP = 0.13
PAD_GAP = 0.25          # poly contact to diffusion, above the 0.235 p+ minimum
IMPLANT = 0.125
WELL = 0.2
TAP = 0.41

# Metal stacks: cut size and the metal pad drawn around it
CUTS = {"mcon": ("li", "met1", 0.17), "via": ("met1", "met2", 0.15), "via2": ("met2", "met3", 0.2), "via3": ("met3", "met4", 0.2)}
PAD = {"met1": 0.32, "met2": 0.32, "met3": 0.38, "met4": 0.38}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BETWEEN = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
WIDTH = {"li": 0.17, "met1": 0.32, "met2": 0.32, "met3": 0.38, "met4": 0.38}


class Device:
    def __init__(self, columns, gates, pads):
        self.columns = columns  # contact column centres, left to right
        self.gates = gates      # (left, right) of each gate
        self.pads = pads        # poly contact centres, one a gate


class Canvas:
    """Rectangles, labels and the few device and wiring helpers that every drawn cell uses."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(number, datatype)).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, datatype = TEXTS[layer]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(db.DText(text, x, y))

    def wire(self, layer, points, width=None):
        """A Manhattan path with square ends that reach past its end points by half its width."""
        half = (width or WIDTH[layer]) / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, x, y, bottom, top):
        """Cuts and pads from one conductor up to another at one point."""
        for layer in STACK[STACK.index(bottom):STACK.index(top)]:
            cut = CUT_BETWEEN[layer]
            lower, upper, size = CUTS[cut]
            self.square(cut, x, y, size)
            if lower != "li":
                self.square(lower, x, y, PAD[lower])
            self.square(upper, x, y, PAD[upper])

    def contact_column(self, x, y0, y1):
        """Diffusion contacts centred on x between y0 and y1, with their li strip."""
        count = max(1, int((y1 - y0 - 0.12 + CONTACT) / CONTACT_PITCH + 1e-6))
        span = count * CONTACT_PITCH - CONTACT
        start = (y0 + y1 - span) / 2
        for n in range(count):
            self.box("licon", x - CONTACT / 2, start + n * CONTACT_PITCH, x + CONTACT / 2, start + n * CONTACT_PITCH + CONTACT)
        self.box("li", x - CONTACT / 2, start - 0.085, x + CONTACT / 2, start + span + 0.085)
        return start - 0.085, start + span + 0.085

    def mos(self, x, y, w, l, kind, fingers=1, pad="bottom", spread=SOURCE_DRAIN):
        """A transistor with vertical gates from (x, y), the lower left corner of its diffusion.

        Each finger gets its own poly contact above or below the diffusion, and the caller joins them.
        A wider spread between gates leaves room for the poly contacts of short gates side by side.
        """
        columns, gates, pads = [], [], []
        length = spread + fingers * (l + spread)
        self.box("diff", x, y, x + length, y + w)
        for n in range(fingers + 1):
            columns.append(x + spread / 2 + n * (l + spread))
            self.contact_column(columns[-1], y, y + w)
        for n in range(fingers):
            left = x + spread + n * (l + spread)
            gates.append((left, left + l))
            centre = left + l / 2
            if pad == "bottom":
                cut = y - PAD_GAP - CONTACT
                self.box("poly", left, cut - 0.08, left + l, y + w + ENDCAP)
            else:
                cut = y + w + PAD_GAP
                self.box("poly", left, y - ENDCAP, left + l, cut + CONTACT + 0.08)
            half = max(l, CONTACT + 0.1) / 2
            self.box("poly", centre - half, cut - 0.08, centre + half, cut + CONTACT + 0.08)
            self.box("licon", centre - CONTACT / 2, cut, centre + CONTACT / 2, cut + CONTACT)
            self.box("npc", centre - CONTACT / 2 - 0.1, cut - 0.1, centre + CONTACT / 2 + 0.1, cut + CONTACT + 0.1)
            self.box("li", centre - CONTACT / 2 - 0.1, cut, centre + CONTACT / 2 + 0.1, cut + CONTACT)
            pads.append((centre, cut + CONTACT / 2))
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
        if kind == "p":
            self.box("nwell", x - WELL, y - WELL, x + length + WELL, y + w + WELL)
        return Device(columns, gates, pads)

    def tap(self, x, y, kind):
        """A substrate (p) or well (n) tap centred on (x, y), contacted up to li."""
        half = TAP / 2
        self.box("tap", x - half, y - half, x + half, y + half)
        self.square("licon", x, y, CONTACT)
        self.box("li", x - CONTACT / 2, y - CONTACT / 2 - 0.085, x + CONTACT / 2, y + CONTACT / 2 + 0.085)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x - half - IMPLANT, y - half - IMPLANT, x + half + IMPLANT, y + half + IMPLANT)
        if kind == "n":
            self.box("nwell", x - half - WELL, y - half - WELL, x + half + WELL, y + half + WELL)

    def mim(self, x0, y0, side, via_pitch=1.0):
        """cap_mim_m3_1 of side x side with its lower left corner at (x0, y0): capm on met3, met4 on top."""
        x1, y1 = x0 + side, y0 + side
        self.box("capm", x0, y0, x1, y1)
        self.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box("met4", x0, y0, x1, y1)
        count = int((side - 1.0) / via_pitch) + 1
        first = x0 + (side - (count - 1) * via_pitch) / 2
        for i in range(count):
            for j in range(count):
                self.square("via3", first + i * via_pitch, y0 + (first - x0) + j * via_pitch, 0.2)


# Bitcell: access, pull-down and pull-up of each half, sizes as spice/bitcell.sp
ACCESS = (2.0, 0.35)
PULL_DOWN = (0.6, 0.15)
PULL_UP = (0.42, 2.0)
PRECHARGE = (4.0, 0.15)
ROW_PITCH = 3.3
Q_TRACK, QB_TRACK, TAP_TRACK = 0.80, 1.30, 1.80


def bitcell_columns():
    """x of every column of the bitcell, from bl at the left edge to blb at the right."""
    access_length = 2 * SOURCE_DRAIN + ACCESS[1]
    down_left = access_length + 0.3
    down_length = 2 * SOURCE_DRAIN + PULL_DOWN[1]
    well_left = down_left + down_length + 0.36
    up_left = well_left + WELL
    up_length = SOURCE_DRAIN + 2 * (PULL_UP[1] + SOURCE_DRAIN)
    return {"access": 0.0, "down": down_left, "well": well_left, "up": up_left, "width": 2 * up_left + up_length}


def draw_bitcell(canvas):
    """One row, diffusion bottoms at y = 0; returns the x of the nets that run through the column."""
    place = bitcell_columns()
    width = place["width"]

    def mirror(x):
        return width - x

    # left half, then the right half mirrored about the middle
    access_left = canvas.mos(place["access"], 0, *ACCESS, "n", pad="top")
    down_left = canvas.mos(place["down"], 0, *PULL_DOWN, "n")
    pull_ups = canvas.mos(place["up"], 0, *PULL_UP, "p", fingers=2)
    access_right = canvas.mos(mirror(place["access"]) - (2 * SOURCE_DRAIN + ACCESS[1]), 0, *ACCESS, "n", pad="top")
    down_right = canvas.mos(mirror(place["down"]) - (2 * SOURCE_DRAIN + PULL_DOWN[1]), 0, *PULL_DOWN, "n")

    # join the n+ implant of each access device and its pull-down, which sit closer than the implant spacing
    access_length = 2 * SOURCE_DRAIN + ACCESS[1]
    for x in (access_length, mirror(place["down"])):
        canvas.box("nsdm", x, -IMPLANT, x + place["down"] - access_length, PULL_DOWN[0] + IMPLANT)

    bl_x, q_access = access_left.columns
    q_down, vss_left = down_left.columns
    q_up, vdd_x, qb_up = pull_ups.columns
    qb_access, blb_x = access_right.columns
    vss_right, qb_down = down_right.columns
    gap_left = (vss_left + q_up) / 2
    gap_right = mirror(gap_left)

    # wordline across both access gates
    wordline_y = access_left.pads[0][1]
    for centre, y in (access_left.pads[0], access_right.pads[0]):
        canvas.stack(centre, y, "li", "met1")
    canvas.wire("met1", [(-0.5, wordline_y), (width + 0.5, wordline_y)])

    # gates of each inverter, joined below the diffusion
    for down, up_pad in ((down_left, pull_ups.pads[0]), (down_right, pull_ups.pads[1])):
        canvas.wire("li", [down.pads[0], up_pad])

    # q: outputs of the left half over to the right inverter's gates, qb the mirror.
    # Each drops to its gates in li through the gap beside the n-well, under the other's met1 track.
    for track, outputs, gap, gate_y in ((Q_TRACK, (q_access, q_down, q_up), gap_right, down_right.pads[0][1]),
                                        (QB_TRACK, (qb_access, qb_down, qb_up), gap_left, down_left.pads[0][1])):
        for x in outputs:
            canvas.wire("li", [(x, 0.3), (x, track)])
            canvas.stack(x, track, "li", "met1")
        canvas.wire("li", [(gap, gate_y), (gap, track)])
        canvas.stack(gap, track, "li", "met1")
        canvas.wire("met1", [(min(*outputs, gap), track), (max(*outputs, gap), track)])

    # taps above the supply contacts, each up to its met2 line
    for x, kind in ((vss_left, "p"), (vss_right, "p"), (vdd_x, "n")):
        canvas.wire("li", [(x, 0.3), (x, TAP_TRACK)])
        canvas.tap(x, TAP_TRACK, kind)
        canvas.stack(x, TAP_TRACK, "li", "met2")

    # bitlines: one stack on each access device's outer column
    for x in (bl_x, blb_x):
        canvas.stack(x, TAP_TRACK, "li", "met2")

    return {"bl": bl_x, "blb": blb_x, "vdd": vdd_x, "vss": (vss_left, vss_right), "wordline_y": wordline_y,
            "q": (q_access, Q_TRACK), "qb": (qb_access, QB_TRACK), "well": (place["well"], mirror(place["well"])),
            "width": width}


def draw_column(layout):
    """16 bitcells, bl and blb precharge at the bottom, and the bitline capacitor over the array."""
    top = layout.create_cell("column")
    canvas = Canvas(layout, top)
    row = layout.create_cell("bitcell")
    nets = draw_bitcell(Canvas(layout, row))
    width = nets["width"]
    span_top = (ROWS - 1) * ROW_PITCH + ROW_PITCH - 0.6

    # rows, labelled with the storage nodes' extracted names
    for r in range(ROWS):
        y = r * ROW_PITCH
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(0, y))))
        canvas.label("met1", f"wl{r}", -0.3, y + nets["wordline_y"])
        canvas.label("met1", f"xc{r}_q", nets["q"][0], y + nets["q"][1])
        canvas.label("met1", f"xc{r}_qb", nets["qb"][0], y + nets["qb"][1])

    # n-well under every row's pull-ups, joined to the precharge well below
    pre_y = -5.0
    well_left, well_right = nets["well"]
    canvas.box("nwell", well_left, pre_y - 1.2, well_right, span_top)

    # precharge, one device under each bitline, source to vdd
    pre_length = 2 * SOURCE_DRAIN + PRECHARGE[1]
    pre_left = canvas.mos(0.0, pre_y, *PRECHARGE, "p")
    pre_right = canvas.mos(width - pre_length, pre_y, *PRECHARGE, "p")
    canvas.box("nwell", -WELL, pre_y - 1.2, width + WELL, pre_y + PRECHARGE[0] + WELL)
    supply_y = pre_y + PRECHARGE[0] / 2
    for device, name, edge in ((pre_left, "pre_b", -1.6), (pre_right, "preb_b", width + 1.6)):
        drain, source = device.columns if device is pre_left else device.columns[::-1]
        canvas.stack(drain, supply_y + 1.0, "li", "met2")
        canvas.stack(source, supply_y, "li", "met1")
        x, y = device.pads[0]
        canvas.stack(x, y, "li", "met1")
        canvas.wire("met1", [(x, y), (edge, y)])
        canvas.label("met1", name, edge, y)
    canvas.wire("met1", [(pre_left.columns[1], supply_y), (pre_right.columns[0], supply_y)])
    canvas.tap(nets["vdd"], supply_y - 1.0, "n")
    canvas.stack(nets["vdd"], supply_y - 1.0, "li", "met2")
    canvas.stack(nets["vdd"], supply_y, "met1", "met2")

    # met2 lines: bitlines and vdd from the precharge up, vss through the rows
    line_bottom = supply_y - 1.0
    for x, bottom in ((nets["bl"], line_bottom), (nets["blb"], line_bottom), (nets["vdd"], line_bottom),
                      (nets["vss"][0], 0.5), (nets["vss"][1], 0.5)):
        canvas.wire("met2", [(x, bottom), (x, span_top)])
    for name, x in (("bl", nets["bl"]), ("blb", nets["blb"]), ("vdd", nets["vdd"]), ("vss", nets["vss"][0])):
        canvas.label("met2", name, x, span_top - 0.3)

    # bitline capacitor over the lower rows: bottom plate on vss, top plate on bl.
    # The vss via2s sit on a strip of bottom plate below the capm, since none may lie under it, and the
    # top plate comes down to bl through a met3 island kept 1.34 um from the capm (Magic's capm.11).
    side = 13.5
    cap_x, cap_y = width / 2 - side / 2, 1.2
    canvas.mim(cap_x, cap_y, side)
    canvas.box("met3", cap_x - 0.2, cap_y - 0.8, cap_x + side + 0.2, cap_y)
    for x in nets["vss"]:
        canvas.stack(x, cap_y - 0.45, "met2", "met3")
    island_y = cap_y + side + 0.2 + 1.6
    canvas.stack(nets["bl"], island_y, "met2", "met4")
    canvas.square("met3", nets["bl"], island_y, 0.6)
    canvas.wire("met4", [(nets["bl"], cap_y + side - 0.5), (nets["bl"], island_y)], 0.6)
    return top


# Comparator devices, sizes as spice/comparator.sp (w of one finger, l)
PREAMP_PAIR = (1.5, 0.6)
PREAMP_TAIL = ((2.0, 1.0), (1.0, 1.0))
LATCH_TAIL = (1.5, 0.15)
LATCH_PAIR = (1.0, 0.15)
REGENERATE = (1.0, 0.15)
RESET = (0.5, 0.15)
EQUALIZE = (1.0, 0.35)
LOAD_LENGTH = 80.0
LOAD_WIDTH = 0.35
LOAD_STRIPS = 8
LOAD_PITCH = 0.83
TRACK = 0.5
SHORT_SPREAD = 0.39
PAIR_GAP = 0.4
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# Standard cell row, left to right: instance, kit cell, mirrored, {pin: (net, x, y)} in the cell's own um.
# The output inverters and the SR latch sit mirrored about x = 0, under the latch's two halves. The rdy gate
# comes next, so that clk reaches it over a short track, and the delay cells beyond it.
CELL_ROW = [
    ("tap_left", "tapvpwrvgnd_1", False, {}),
    ("xdly1", "buf_1", True, {"A": ("late0_b", 0.23, 1.19), "X": ("late_b", 1.14, 1.87)}),
    ("xdly0", "dlygate4sd3_1", True, {"A": ("done_b", 0.23, 1.19), "X": ("late0_b", 3.47, 1.87)}),
    ("xrdy", "and2b_1", False, {"A_N": ("late_b", 0.23, 1.19), "B": ("clk", 1.61, 1.87), "X": ("rdy", 2.53, 1.87)}),
    ("xsrm", "nor2_1", False, {"B": ("dec", 0.23, 1.19), "Y": ("dec_b", 0.69, 1.19), "A": ("outp_b", 1.15, 1.19)}),
    ("xbp", "inv_1", True, {"A": ("outp", 0.445, 1.19), "Y": ("outp_b", 0.905, 1.19)}),
    ("xdone", "nor2_1", True, {"B": ("outm_b", 0.23, 1.19), "Y": ("done_b", 0.69, 1.19), "A": ("outp_b", 1.15, 1.19)}),
    ("xbm", "inv_1", False, {"A": ("outm", 0.445, 1.19), "Y": ("outm_b", 0.905, 1.19)}),
    ("xsrp", "nor2_1", True, {"B": ("dec_b", 0.23, 1.19), "Y": ("dec", 0.69, 1.19), "A": ("outm_b", 1.15, 1.19)}),
    ("tap_right", "tapvpwrvgnd_1", False, {}),
]
CELL_WIDTH = {"tapvpwrvgnd_1": 0.46, "and2b_1": 2.76, "buf_1": 1.38, "dlygate4sd3_1": 3.68, "nor2_1": 1.38, "inv_1": 1.38}
CELL_HEIGHT = 2.72
CORE_CELLS = ("xsrm", "xbp", "xdone", "xbm", "xsrp")
CHANNEL_NETS = ["clk", "vdd", "outp", "outm"]

# The logic's own nets run under the row, from the row down, so the channel over it stays short.
# Keep dec and dec_b a track apart, since they move against each other while the SR latch flips.
LOGIC_NETS = [("outp_b", "outm_b", "late0_b", "rdy"), ("dec", "late_b"), None, "dec_b", "done_b"]


class Router:
    """Nets as met1 tracks across the channels between device rows, joined by met2 spines."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.points = {}

    def attach(self, net, x, y):
        self.points.setdefault((net, round(y, 3)), []).append(x)

    def strap(self, net, x, y0, y1):
        self.canvas.wire("li", [(x, y0), (x, y1)])
        self.canvas.stack(x, y1, "li", "met1")
        self.attach(net, x, y1)

    def spine(self, net, x, ys, extent=None):
        low, high = extent or (min(ys), max(ys))
        self.canvas.wire("met2", [(x, low), (x, high)], 0.26)
        for y in ys:
            self.canvas.stack(x, y, "met1", "met2")
            self.attach(net, x, y)

    def mirror(self, net, other, y, other_y):
        """Extend two tracks to the same span, mirrored about x = 0."""
        xs, other_xs = list(self.points[(net, round(y, 3))]), list(self.points[(other, round(other_y, 3))])
        for x in xs:
            self.attach(other, -x, other_y)
        for x in other_xs:
            self.attach(net, -x, y)

    def symmetric(self, net, skip):
        """Extend each of a net's tracks to its own mirror image about x = 0, leaving out its spine at skip."""
        for (name, y), xs in list(self.points.items()):
            if name == net:
                xs.extend([-x for x in xs if abs(x - skip) > 1e-6])

    def finish(self):
        for (net, y), xs in self.points.items():
            if len(xs) > 1:
                self.canvas.wire("met1", [(min(xs), y), (max(xs), y)], 0.26)

            # Fill between pads that nearly touch, since the narrower track leaves a notch there.
            xs = sorted(xs)
            for left, right in zip(xs, xs[1:]):
                if right - left < PAD["met1"] + 0.14:
                    self.canvas.box("met1", left, y - PAD["met1"] / 2, right, y + PAD["met1"] / 2)


class Channel:
    """Tracks above one device row for its drains and sources, then below the next row for its gates."""

    def __init__(self, bottom):
        self.next = bottom + TRACK
        self.tracks = {}

    def add(self, *nets):
        """One track a net, one shared track for a tuple of nets that do not overlap, or none left empty."""
        for group in nets:
            for net in group if isinstance(group, tuple) else (group,) if group else ():
                self.tracks[net] = self.next
            self.next += TRACK

    def top(self):
        return self.next + 0.55


def draw_row(router, below, above, x, y, w, l, kind, nets, gates, spread=SOURCE_DRAIN):
    """One diffusion with its contact columns strapped up to `above` and its gates down to `below`."""
    canvas = router.canvas
    device = canvas.mos(x, y, w, l, kind, fingers=len(gates), spread=spread)
    for column, net in zip(device.columns, nets):
        router.strap(net, column, y + w / 2, above.tracks[net])
    for (centre, pad_y), net in zip(device.pads, gates):
        router.strap(net, centre, pad_y, below.tracks[net])
    if len(gates) > 1:
        first, last = device.pads[0][0], device.pads[-1][0]
        pad_y = device.pads[0][1]
        canvas.box("npc", first - CONTACT / 2 - 0.1, pad_y - CONTACT / 2 - 0.1, last + CONTACT / 2 + 0.1, pad_y + CONTACT / 2 + 0.1)
    return device


def draw_pair(router, below, above, y, w, l, nets, gates, spread=SOURCE_DRAIN):
    """An ABBA pair as two mirrored diffusions, outer drain, shared source, inner drain, with poly dummies.

    Splitting the row at the centre gives each device two unshared drain ends, so the two drains carry
    the same junction. One diffusion would leave the outer device twice the inner one's drain area.
    """
    half = row_length(l, 2, spread)
    draw_row(router, below, above, -half - PAIR_GAP / 2, y, w, l, "n", list(nets), list(gates), spread)
    draw_row(router, below, above, PAIR_GAP / 2, y, w, l, "n", list(reversed(nets)), list(reversed(gates)), spread)
    router.canvas.box("nsdm", -PAIR_GAP / 2 - IMPLANT, y - IMPLANT, PAIR_GAP / 2 + IMPLANT, y + w + IMPLANT)
    dummies(router.canvas, -half - PAIR_GAP / 2, 2 * half + PAIR_GAP, y, w)


def row_length(l, fingers, spread=SOURCE_DRAIN):
    return spread + fingers * (l + spread)


def draw_load(canvas, x, y, mirror):
    """A res_high_po serpentine of LOAD_STRIPS strips from (x, y), its two heads at the bottom.

    The heads face the pair, so both ends of each load sit in the same row of contacts. Returns the
    contact centres, outer head first.
    """
    strip = LOAD_WIDTH
    head = 0.08 + 2.0 + 0.08

    # Size the strips from Magic's count of length: the outer strips from their contacts, and each
    # bend short by one width, so the extracted l is the schematic's.
    height = (LOAD_LENGTH + 2 * (head - 0.08) - (LOAD_STRIPS - 1) * (LOAD_PITCH - 2 * strip)) / LOAD_STRIPS
    height = round(height / 0.005) * 0.005
    bottom, top = y, y + height
    sign = -1 if mirror else 1
    lefts = [x + sign * n * LOAD_PITCH - (strip if mirror else 0) for n in range(LOAD_STRIPS)]
    for n, left in enumerate(lefts):
        canvas.box("poly", left, bottom, left + strip, top)
        if n in (0, LOAD_STRIPS - 1):
            canvas.box("polyres", left, bottom + head - 0.08, left + strip, top)
            canvas.box("licon", left + 0.08, bottom + 0.08, left + strip - 0.08, bottom + 2.08)
            canvas.box("li", left, bottom, left + strip, bottom + head)
        else:
            canvas.box("polyres", left, bottom, left + strip, top)
    for n in range(LOAD_STRIPS - 1):
        joined_y = top - strip if n % 2 == 0 else bottom
        low, high = sorted((lefts[n], lefts[n + 1]))
        canvas.box("poly", low, joined_y, high + strip, joined_y + strip)
        canvas.box("polyres", low, joined_y, high + strip, joined_y + strip)
    low, high = min(lefts), max(lefts) + strip
    canvas.box("npc", low - 0.095, bottom - 0.095, high + 0.095, top + 0.095)
    canvas.box("psdm", low - 0.11, bottom - 0.11, high + 0.11, top + 0.11)
    canvas.box("rpm", low - 0.2, bottom - 0.2, high + 0.2, top + 0.2)
    return [(lefts[0] + strip / 2, bottom + 1.08), (lefts[-1] + strip / 2, bottom + 1.08)], (low, high), top


def draw_comparator(layout):
    """The kit's cells for the output latch and rdy, the StrongARM latch over them, then the preamplifier and its loads."""
    top = layout.create_cell("comparator")
    canvas = Canvas(layout, top)
    router = Router(canvas)

    # standard cell row, its mirrored core centred on x = 0
    library = db.Layout()
    library.read(str(kit_root() / CELL_LIBRARY))
    core_width = sum(CELL_WIDTH[kind] for name, kind, _, _ in CELL_ROW if name in CORE_CELLS)
    names = [name for name, _, _, _ in CELL_ROW]
    x = -core_width / 2 - sum(CELL_WIDTH[kind] for _, kind, _, _ in CELL_ROW[:names.index(CORE_CELLS[0])])
    row_left = x
    channel = Channel(CELL_HEIGHT + 0.2)
    channel.add(*CHANNEL_NETS)
    tracks = dict(channel.tracks)
    for n, group in enumerate(LOGIC_NETS):
        for net in group if isinstance(group, tuple) else (group,) if group else ():
            tracks[net] = -0.6 - n * TRACK
    pins, pin_xs = {}, {}
    for name, kind, mirrored, cell_pins in CELL_ROW:
        source = library.cell(f"sky130_fd_sc_hd__{kind}")
        target = layout.cell(source.name)
        if target is None:
            target = layout.create_cell(source.name)
            target.copy_tree(source)
        width = CELL_WIDTH[kind]
        placement = db.DTrans(db.DTrans.M90, db.DVector(x + width, 0)) if mirrored else db.DTrans(db.DVector(x, 0))
        top.insert(db.DCellInstArray(target.cell_index(), placement))
        for net, px, py in cell_pins.values():
            pin_x = x + width - px if mirrored else x + px
            pins[net] = pin_x
            canvas.stack(pin_x, py, "li", "met2")
            track = tracks[net]
            canvas.wire("met2", [(pin_x, py), (pin_x, track)], 0.2)
            canvas.stack(pin_x, track, "met1", "met2")
            router.attach(net, pin_x, track)

            # Fill between pads of one net that nearly touch on met2 as well.
            for other_x in pin_xs.get(net, []):
                if abs(other_x - pin_x) < PAD["met2"] + 0.14:
                    canvas.box("met2", other_x, track - PAD["met2"] / 2, pin_x, track + PAD["met2"] / 2)
            pin_xs.setdefault(net, []).append(pin_x)
        x += width
    row_right = x

    # digital ports and rails
    canvas.label("met1", "vss", row_left + 0.3, 0.0)
    canvas.label("met1", "vdd", row_left + 0.3, CELL_HEIGHT)
    for net in ("dec", "rdy"):
        canvas.label("met1", net, pins[net], tracks[net])

    # Each channel holds one row's drains and sources, then the next row's gates. The latch outputs rise
    # straight from the inverter inputs, and clk runs up the centre line between the two halves.
    pair_source = PAIR_GAP / 2 + SHORT_SPREAD * 1.5 + LATCH_PAIR[1]
    spine_x = {"outp": pins["outp"], "outm": pins["outm"], "clk": 0.0, "dp": -2.2, "dm": 2.2, "tail": pair_source,
               "am": -3.0, "ap": 3.0, "atail": 0.0, "inp": -5.6, "inm": -5.0, "nb": -6.2, "done_b": -7.0,
               "vss": row_left - 0.6, "vdd": row_left - 1.2}
    spines = {net: [tracks[net]] for net in ("clk", "done_b", "outp", "outm")}

    mirrored = []

    def reach(net, y):
        spines.setdefault(net, []).append(y)

    # reset and cross-coupled PMOS in one row, mirrored: reset pair outside, regenerating device inside
    below = channel
    y = below.top() + 0.4
    above = Channel(y + REGENERATE[0])
    above.add(("dp", "dm"), ("outp", "outm"), "vdd")
    double = row_length(RESET[1], 2, SHORT_SPREAD)
    single = row_length(REGENERATE[1], 1)
    inner, gap = 0.6, 0.3
    draw_row(router, below, above, -inner - single - gap - double, y, *RESET, "p", ["dp", "vdd", "outp"], ["clk", "clk"], SHORT_SPREAD)
    draw_row(router, below, above, -inner - single, y, *REGENERATE, "p", ["vdd", "outp"], ["outm"])
    draw_row(router, below, above, inner, y, *REGENERATE, "p", ["outm", "vdd"], ["outp"])
    draw_row(router, below, above, inner + single + gap, y, *RESET, "p", ["outm", "vdd", "dm"], ["clk", "clk"], SHORT_SPREAD)
    outer = inner + single + gap + double
    for sign in (-1, 1):
        canvas.box("psdm", sign * (inner - IMPLANT), y - IMPLANT, sign * (outer + IMPLANT), y + REGENERATE[0] + IMPLANT)
        canvas.tap(sign * (outer + 0.7), y + 0.5, "n")
        router.strap("vdd", sign * (outer + 0.7), y + 0.5, above.tracks["vdd"])
    canvas.box("nwell", -outer - 1.2, y - 0.4, outer + 1.2, y + REGENERATE[0] + 0.4)
    for net in ("dp", "vdd", "outp", "outm", "dm"):
        reach(net, above.tracks[net])

    # Shield the latch's gate tracks from clk with a vdd track over the core only, fed from the row above
    # at both ends, since a long shield would load clk.
    for shield_x in (-2.7, 2.7):
        canvas.wire("met2", [(shield_x, channel.tracks["vdd"]), (shield_x, above.tracks["vdd"])], 0.26)
        for track in (channel.tracks["vdd"], above.tracks["vdd"]):
            canvas.stack(shield_x, track, "met1", "met2")
            router.attach("vdd", shield_x, track)

    # Give the NMOS gates tracks of their own above the PMOS drains, because their straps come down
    # between the drain straps of the same columns. Their order is the reverse of the PMOS gates' below,
    # so that each output has vdd under one of its two crossing tracks.
    above.add("outm", "outp")

    # cross-coupled NMOS, mirrored
    below = above
    for net in ("outp", "outm"):
        reach(net, below.tracks[net])
    y = below.top() + 0.4
    above = Channel(y + REGENERATE[0])
    above.add(("outp", "outm"), ("dp", "dm"))
    draw_row(router, below, above, -inner - single, y, *REGENERATE, "n", ["dp", "outp"], ["outm"])
    draw_row(router, below, above, inner, y, *REGENERATE, "n", ["outm", "dm"], ["outp"])
    for net in ("dp", "outp", "outm", "dm"):
        reach(net, above.tracks[net])

    # latch input pair, ABBA in two mirrored halves: xinp drains dp from ap, xinm drains dm from am
    above.add(None, "ap", "am")
    mirrored.append(("ap", "am", above))
    below = above
    for net in ("ap", "am"):
        reach(net, below.tracks[net])
    y = below.top() + 0.4
    above = Channel(y + LATCH_PAIR[0])
    above.add("dp", "tail", "dm", None, "clk")
    draw_pair(router, below, above, y, *LATCH_PAIR, ("dp", "tail", "dm"), ("ap", "am"), SHORT_SPREAD)
    for net in ("dp", "tail", "dm"):
        reach(net, above.tracks[net])

    # Run dm's track over the same span as dp's, mirrored, so the two latch sources carry the same metal.
    mirrored.append(("dp", "dm", above))

    # latch tail
    below = above
    reach("clk", below.tracks["clk"])
    y = below.top() + 0.4
    above = Channel(y + LATCH_TAIL[0])
    above.add("vss", "tail")
    latch_tail = row_length(LATCH_TAIL[1], 2, SHORT_SPREAD)
    draw_row(router, below, above, -latch_tail / 2, y, *LATCH_TAIL, "n", ["vss", "tail", "vss"], ["clk", "clk"], SHORT_SPREAD)
    for tap_x in (-4.4, 4.4):
        canvas.tap(tap_x, y + 0.5, "p")
        router.strap("vss", tap_x, y + 0.5, above.tracks["vss"])
    for net in ("vss", "tail"):
        reach(net, above.tracks[net])

    # equalizer, lvt, between ap and am, in a well of its own
    above.add("done_b")
    below = above
    reach("done_b", below.tracks["done_b"])

    # Carry done_b's track past ap's spine too, since it crosses am's on its way from the left.
    router.attach("done_b", -spine_x["am"] + 0.5, below.tracks["done_b"])
    y = below.top() + 0.6
    above = Channel(y + EQUALIZE[0])
    above.add("ap", "vdd", "am")
    mirrored.append(("ap", "am", above))
    single = row_length(EQUALIZE[1], 1)
    draw_row(router, below, above, -single / 2, y, *EQUALIZE, "p", ["ap", "am"], ["done_b"])
    canvas.box("lvtn", -single / 2 - 0.18, y - 0.18, single / 2 + 0.18, y + EQUALIZE[0] + 0.18)
    for net in ("ap", "vdd", "am"):
        reach(net, above.tracks[net])
    for tap_x in (-3.6, 3.6):
        canvas.tap(tap_x, y + 0.5, "n")
        router.strap("vdd", tap_x, y + 0.5, above.tracks["vdd"])
    canvas.box("nwell", -4.2, y - 0.4, 4.2, y + EQUALIZE[0] + 0.4)

    # preamplifier tail units, with substrate taps beside them
    above.add(None, "nb")
    below = above
    reach("nb", below.tracks["nb"])
    y = below.top() + 0.6
    above = Channel(y + PREAMP_TAIL[0][0])
    above.add("vss", "atail")
    tail_left = -5.2
    draw_row(router, below, above, tail_left, y, *PREAMP_TAIL[0], "n", ["vss", "atail"], ["nb"])
    draw_row(router, below, above, -tail_left - row_length(1.0, 1), y, *PREAMP_TAIL[1], "n", ["atail", "vss"], ["nb"])
    for tap_x in (tail_left - 0.8, -tail_left + 0.8):
        canvas.tap(tap_x, y + 0.5, "p")
        router.strap("vss", tap_x, y + 0.5, above.tracks["vss"])
    for net in ("vss", "atail"):
        reach(net, above.tracks[net])

    # preamplifier pair, ABBA in two mirrored halves: xap drains am from inp, xam drains ap from inm
    above.add("inp", "inm")
    mirrored.append(("inp", "inm", above))
    below = above
    for net in ("inp", "inm"):
        reach(net, below.tracks[net])
    y = below.top() + 0.4
    above = Channel(y + PREAMP_PAIR[0])
    above.add("am", "atail", "ap", None, "vdd")
    mirrored.append(("ap", "am", above))
    draw_pair(router, below, above, y, *PREAMP_PAIR, ("am", "atail", "ap"), ("inp", "inm"))
    for net in ("am", "atail", "ap", "vdd"):
        reach(net, above.tracks[net])

    # loads side by side, mirrored about the centre line
    load_y = above.top() + 1.2
    heads_left, span_left, load_top = draw_load(canvas, -0.625, load_y, mirror=True)
    heads_right, span_right, _ = draw_load(canvas, 0.625, load_y, mirror=False)
    canvas.box("rpm", span_left[1], load_y - 0.2, span_right[0], load_top + 0.2)
    for (outer, inner_head), net in ((heads_left, "am"), (heads_right, "ap")):
        router.strap("vdd", outer[0], outer[1], above.tracks["vdd"])
        router.strap(net, inner_head[0], inner_head[1], above.tracks[net])

    # join each net's tracks, each pair's spines over the same height
    pairs = {"ap": "am", "am": "ap", "dp": "dm", "dm": "dp", "outp": "outm", "outm": "outp"}
    for net, ys in spines.items():
        if net not in ("vss", "vdd"):
            both = ys + spines.get(pairs.get(net), [])
            router.spine(net, spine_x[net], sorted(set(ys)), (min(both), max(both)))

    # Join the latch tail over both of the pair's source columns, so that dp and dm see the same.
    router.spine("tail", -spine_x["tail"], sorted(set(spines["tail"])))

    # Give each pair of preamplifier and latch nets mirrored tracks, so that clk and the latch sources
    # kick ap and am alike at the strobe.
    for net, other, channel_of in mirrored:
        router.mirror(net, other, channel_of.tracks[net], channel_of.tracks[other])

    # take vss and vdd down to the row's rails
    for net, rail_y in (("vss", 0.0), ("vdd", CELL_HEIGHT)):
        ys = sorted(set(spines[net]))
        x_spine = spine_x[net]
        router.spine(net, x_spine, ys)
        canvas.wire("met2", [(x_spine, rail_y), (x_spine, ys[0])], 0.26)
        canvas.stack(x_spine, rail_y, "met1", "met2")
        canvas.box("met1", x_spine - 0.1, rail_y - 0.24, row_left + 0.1, rail_y + 0.24)

    # Mirror the supply and bias tracks as well, so that ap and am cross the same metal.
    for net in ("vss", "vdd", "atail", "nb"):
        router.symmetric(net, spine_x[net])

    # label ports and probes on their spines
    router.finish()
    for net in ("inp", "inm", "nb", "clk", "outp", "outm", "ap", "am"):
        canvas.label("met2", net, spine_x[net], max(spines[net]))
    return top


def dummies(canvas, x, length, y, w):
    """Poly stripes beside a row's end gates, so that every finger sees the same poly pitch."""
    for left in (x - 0.3 - 0.35, x + length + 0.3):
        canvas.box("poly", left, y - 0.13, left + 0.35, y + w + 0.13)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / CELL_LIBRARY).is_file():
        raise SystemExit("PDK_ROOT does not hold sky130A's standard cells")
    return Path(root)


def render(gds, png):
    """A plain picture of a drawn cell in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 480, 900)


# Each drawn cell goes to its own GDS, named as the cell
DRAWN = {"column": draw_column, "comparator": draw_comparator}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=list(DRAWN), help="cells to draw (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--png", type=Path, help="also render the first cell to this PNG")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = DRAWN[name](layout)
        path = args.out / f"{name}.gds"
        layout.write(str(path))
        box = cell.dbbox()
        print(f"wrote {path}: {name} {box.width():.2f} x {box.height():.2f} um")
    if args.png:
        render(args.out / f"{args.cells[0]}.gds", args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
