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
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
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

    def mos(self, x, y, w, l, kind, fingers=1, pad="bottom"):
        """A transistor with vertical gates from (x, y), the lower left corner of its diffusion.

        Each finger gets its own poly contact above or below the diffusion, and the caller joins them.
        """
        columns, gates, pads = [], [], []
        length = SOURCE_DRAIN + fingers * (l + SOURCE_DRAIN)
        self.box("diff", x, y, x + length, y + w)
        for n in range(fingers + 1):
            columns.append(x + GATE_CONTACT + CONTACT / 2 + n * (l + SOURCE_DRAIN))
            self.contact_column(columns[-1], y, y + w)
        for n in range(fingers):
            left = x + SOURCE_DRAIN + n * (l + SOURCE_DRAIN)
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
DRAWN = {"column": draw_column}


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
