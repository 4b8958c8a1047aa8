#!/usr/bin/env python3
"""Preamplifier core of the LADE channel, drawn with klayout.db."""
import argparse

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "capm": (89, 44), "via3": (70, 44),
    "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}

PORTS = ["in", "vref", "out", "vdd", "vss", "iptat", "b_ota", "init", "short"]

# contact and wire sizes
CONTACT = 0.17
SD = 0.30          # source and drain strip between gates
PIN = 0.29         # met1 pin strip, 0.06 around its mcon
TRACK = 0.32       # met2 track
TRACK_PITCH = 0.62
TILE_GAP = 1.4     # covers nwell spacing between tiles

# element: finger length, uncontacted strips, off gates beside the x-side outer strips
ELEMENT_L = 1.0
FLOAT_SD = 0.25
GUARD_L = 0.5

# MIM units
UNIT = 22.36
UNIT_PITCH = 24.2    # leaves 1.2 um between C_B's plate and the sheet


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class Tile:
    """One device or group drawn in its own cell, with pins on its top edge."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.top = 0.0
        self.layers = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def region(self, layer, region):
        self.cell.shapes(self.layers[layer]).insert(region)

    def contacts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with a centred array of square cuts."""
        columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
        y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def pin(self, net, x, y):
        """A met1 pin strip centred at x from y up to the tile's top."""
        self.pins.append((net, x, y))

    def finish(self, top):
        self.top = top
        for net, x, y in self.pins:
            self.rect("met1", x - PIN / 2, y, x + PIN / 2, top)
        bbox = self.cell.bbox()
        self.left = bbox.left / 1000
        self.right = bbox.right / 1000


def snap(value):
    return round(value / 0.005) * 0.005


def mcon_pin(tile, net, x, y):
    """mcon on li at (x, y) with the pin strip starting just below it."""
    tile.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    tile.pin(net, x, y - 0.145)


def tap_strip(tile, kind, x1, y1, x2, y2):
    """Tap diffusion with its implant, contacts and li; 0.3 um across."""
    tile.rect("tap", x1, y1, x2, y2)
    implant = "nsdm" if kind == "p" else "psdm"
    tile.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 > y2 - y1:
        tile.contacts("licon", x1 + 0.12, y1 + 0.065, x2 - 0.12, y2 - 0.065, CONTACT, 0.17)
        tile.rect("li", x1 - 0.05, y1 - 0.015, x2 - 0.04, y2 + 0.015)
    else:
        tile.contacts("licon", x1 + 0.065, y1 + 0.12, x2 - 0.065, y2 - 0.12, CONTACT, 0.17)
        tile.rect("li", x1 - 0.015, y1 + 0.04, x2 + 0.015, y2 - 0.04)


def body_tap(tile, kind, net, x, y1, y2):
    """Well or substrate tap strip with its own pin, at x (left edge)."""
    height = max(y2 - y1, 0.6)
    tap_strip(tile, kind, x, y1, x + 0.3, y1 + height)
    mcon_pin(tile, net, x + 0.15, snap(y1 + height / 2))


def mos(layout, name, kind, w, l, nf, d, g, s, b, lvt=False):
    """Multi-finger MOS: gates joined below, sources above, drains below.

    Pins from left to right: body, source, gate, drain.
    """
    tile = Tile(layout, name)
    wf = snap(w / nf)
    length = nf * l + (nf + 1) * SD
    implant = "psdm" if kind == "p" else "nsdm"

    tile.rect("diff", 0, 0, length, wf)
    tile.rect(implant, -0.125, -0.125, length + 0.125, wf + 0.125)
    if lvt:
        tile.rect("lvtn", -0.18, -0.18, length + 0.18, wf + 0.18)

    # gates and their bar
    for i in range(nf):
        x = SD + i * (l + SD)
        tile.rect("poly", x, -0.48, x + l, wf + 0.13)
    tile.rect("poly", -0.75, -0.48, SD + (nf - 1) * (l + SD) + l, -0.15)
    poly_contact(tile, g, -0.515, -0.315)

    # source and drain strips
    top = wf + 0.3
    drains = []
    sources = []
    for j in range(nf + 1):
        x = j * (l + SD)
        licon_x = x + (SD - CONTACT) / 2
        tile.contacts("licon", licon_x, 0.06, licon_x + CONTACT, wf - 0.06, CONTACT, 0.17)
        if j % 2 == 0:
            tile.rect("li", licon_x - 0.08, -0.05, licon_x + CONTACT, top + 0.3)
            sources.append(x)
        else:
            tile.rect("li", licon_x - 0.08, -0.95, licon_x + CONTACT, wf + 0.05)
            drains.append(x)

    # source bar above, pin at its left end
    tile.rect("li", -1.4, top, sources[-1] + SD - 0.065, top + 0.3)
    mcon_pin(tile, s, -1.23, top + 0.15)

    # drain bar below, pin at its right end
    tile.rect("li", drains[0] + 0.065 - 0.08, -0.95, length + 0.73, -0.65)
    mcon_pin(tile, d, length + 0.52, -0.8)

    # body: taps left, below and above, so every diffusion is near one; a tall,
    # wide tile closes the ring on the right too (latch-up distance, LU.3)
    right = length
    if wf > 28 and length > 10:
        right = length + 1.5
        tap_strip(tile, kind, length + 1.2, -1.3, right, wf + 0.85)
        tile.rect("li", length + 1.185, -1.3, right + 0.015, wf + 0.85)
    body_tap(tile, kind, b, -2.25, -1.6, wf + 1.15)
    tap_strip(tile, kind, -1.95, -1.6, right, -1.3)
    tap_strip(tile, kind, -1.95, wf + 0.85, right, wf + 1.15)
    if kind == "p":
        tile.rect("nwell", -2.45, -1.8, right + 0.2, wf + 1.35)
    tile.finish(wf + 1.55)
    return tile


def element(layout, name, width, dummy_l, inner, outer, gate, dummy_gate, well, guard=False):
    """Pseudo-resistor device in two fingers with its charge dummy between them.

    Left to right: outer strip, finger, inner strip, dummy, uncontacted strip,
    finger, outer strip. The inner strip touches trench only at its two ends.
    The uncontacted strip joins the inner one through the dummy, which is on
    in use, so the dummy's source and drain are two nodes and neither strip
    has a contact beside the dummy's gate. Every gate is a rectangle: the kit
    forbids bent gates (poly.11), so no gate encloses a diffusion.

    With guard, each outer strip gets an off gate (on vdd) and a strip on the
    well's net beyond it, so that its long edge faces a gate and not trench.
    """
    tile = Tile(layout, name)
    kinds = ["outer", "finger", "inner", "dummy", "float", "finger", "outer"]
    if guard:
        kinds = ["well", "guard"] + kinds + ["guard", "well"]
    widths = {"outer": SD, "inner": SD, "well": SD, "finger": ELEMENT_L, "dummy": dummy_l,
              "float": FLOAT_SD, "guard": GUARD_L}
    segments = []
    x = 0.0
    for kind in kinds:
        right = snap(x + widths[kind])
        segments.append((kind, x, right))
        x = right
    length = x
    top = width

    def edges(kind):
        return [(left, right) for k, left, right in segments if k == kind]

    tile.rect("diff", 0, 0, length, top)
    tile.rect("psdm", -0.125, -0.125, length + 0.125, top + 0.125)

    # finger gates, joined by a bar below the other gates' end caps
    fingers = edges("finger")
    for left, right in fingers:
        tile.rect("poly", left, -0.98, right, top + 0.13)
    tile.rect("poly", -0.75, -0.98, fingers[-1][1], -0.65)
    poly_contact(tile, gate, -0.515, -0.815)

    # dummy gate, contacted above the second finger, its pin halfway between
    # the inner pin and the right outer pin so that their vias keep apart
    (dummy_left, dummy_right), = edges("dummy")
    (inner_left, _), = edges("inner")
    outer_right = edges("outer")[-1][0]
    pin = snap((inner_left + outer_right + SD) / 2)
    tile.rect("poly", dummy_left, -0.13, dummy_right, top + 0.8)
    tile.rect("poly", dummy_left, top + 0.34, pin + 0.25, top + 0.8)
    poly_contact(tile, dummy_gate, pin, top + 0.57)

    # guard gates, contacted beyond each end of the diffusion
    if guard:
        (left_guard, right_guard) = edges("guard")
        for (left, right), pad, contact in ((left_guard, (-1.5, left_guard[1]), -1.25),
                                            (right_guard, (right_guard[0], length + 1.0), length + 0.75)):
            tile.rect("poly", left, -0.13, right, top + 0.8)
            tile.rect("poly", pad[0], top + 0.34, pad[1], top + 0.8)
            poly_contact(tile, "vdd", snap(contact), top + 0.57)

    # contacted strips: outer, inner, outer, and the guards' well strips
    strips = list(zip(edges("outer") + edges("inner"), (outer, outer, inner)))
    strips += [(edge, well) for edge in edges("well")]
    for (left, _), net in strips:
        column = left + (SD - CONTACT) / 2
        tile.contacts("licon", column, 0.06, column + CONTACT, top - 0.06, CONTACT, 0.17)
        tile.rect("li", column - 0.08, -0.05, column + CONTACT, top + 0.565)
        mcon_pin(tile, net, column + 0.085, top + 0.4)

    body_tap(tile, "p", well, -2.25, -2.1, top + 1.35)
    tap_strip(tile, "p", -1.95, -2.1, length, -1.8)
    tap_strip(tile, "p", -1.95, top + 1.05, length, top + 1.35)
    tile.rect("nwell", -2.45, -2.3, length + 0.2, top + 1.55)
    tile.finish(top + 1.75)
    return tile


def poly_contact(tile, net, x, y):
    """licon on a poly pad with its npc, li and a pin."""
    tile.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    tile.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    tile.rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    mcon_pin(tile, net, x, y)


def via_stack(tile, x, y, low, high):
    """Square pads with one cut each between two metal levels (1 = met1)."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
    for level in range(low, high + 1):
        pad = 0.25 if order[level - 1] == "met3" else 0.225
        tile.rect(order[level - 1], x - pad, y - pad, x + pad, y + pad)
        if level < high:
            cut, size = cuts[order[level - 1]]
            tile.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mim_plate(tile, x, y, via_rows=4):
    """One MIM unit with its lower left capm corner at (x, y); met3 not drawn."""
    tile.rect("capm", x, y, x + UNIT, y + UNIT)
    tile.rect("met4", x + 0.5, y + 0.5, x + UNIT - 0.5, y + UNIT - 0.5)
    step = (UNIT - 2.0) / (via_rows - 1)
    for i in range(via_rows):
        for j in range(via_rows):
            cx = snap(x + 1.0 + i * step)
            cy = snap(y + 1.0 + j * step)
            tile.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def mim(layout, name, top, bottom):
    """Single 1 pF unit with both plates brought to pins on its top edge."""
    tile = Tile(layout, name)
    tile.rect("met3", -0.14, -0.14, UNIT + 0.14, UNIT + 0.14)
    mim_plate(tile, 0, 0)
    # bottom plate: met3 tab up to a stack
    tile.rect("met3", 2.0, UNIT, 2.45, UNIT + 2.0)
    via_stack(tile, 2.225, UNIT + 1.8, 1, 3)
    tile.pin(bottom, 2.225, UNIT + 1.8)
    # top plate: met4 tab up to a stack clear of the plate
    tile.rect("met4", 6.0, UNIT - 0.5, 6.45, UNIT + 2.0)
    via_stack(tile, 6.225, UNIT + 1.8, 1, 4)
    tile.pin(top, 6.225, UNIT + 1.8)
    tile.finish(UNIT + 2.5)
    return tile


def is_dummy(column, row):
    """Outer ring, and five units in each corner of the 11 x 11 core."""
    if column in (0, 12) or row in (0, 12):
        return True
    a, b = column - 1, row - 1
    a, b = min(a, 10 - a), min(b, 10 - b)
    return a + b <= 2 and min(a, b) == 0


def capacitor_array(layout):
    """C_A (100 units) around C_B (the centre unit), in a ring of dummies.

    Every bottom plate but C_B's is one met3 sheet on plate. Dummies have
    their capm tied to that sheet. The top plates of C_A and C_B are joined
    by met4 straps between neighbours; C_B's bottom plate leaves on met2.
    """
    tile = Tile(layout, "capacitor_array")
    span = 12 * UNIT_PITCH + UNIT
    centre = 6 * UNIT_PITCH
    sheet = db.Region(box(-1.5, -1.5, span + 1.5, span + 1.5))
    sheet -= db.Region(box(centre - 1.62, centre - 1.36, centre + UNIT + 1.36, centre + UNIT + 1.36))
    tile.region("met3", sheet)
    tile.rect("met3", centre - 0.42, centre - 0.14, centre + UNIT + 0.14, centre + UNIT + 0.14)

    gap = (UNIT_PITCH - UNIT) / 2
    for column in range(13):
        for row in range(13):
            x, y = column * UNIT_PITCH, row * UNIT_PITCH
            if is_dummy(column, row):
                tile.rect("capm", x, y, x + UNIT, y + UNIT)
                tile.rect("met4", x + 0.5, y + 0.5, x + UNIT + gap + 0.165, y + 1.5)
                for i in range(4):
                    cx = x + 1.0 + i * 6.0
                    tile.rect("via3", cx - 0.1, y + 0.9, cx + 0.1, y + 1.1)
                tile.rect("via3", x + UNIT + gap - 0.1, y + 0.9, x + UNIT + gap + 0.1, y + 1.1)
                continue
            mim_plate(tile, x, y)
            if column < 12 and not is_dummy(column + 1, row):
                tile.rect("met4", x + UNIT - 0.5, y + 10.0, x + UNIT_PITCH + 0.5, y + 12.0)
            if row < 12 and not is_dummy(column, row + 1):
                tile.rect("met4", x + 10.0, y + UNIT - 0.5, x + 12.0, y + UNIT_PITCH + 0.5)

    # C_B's bottom plate down to met2, on a lip left of its capm
    for j in range(3):
        cy = centre + 10.4 + j * 0.6
        tile.rect("via2", centre - 0.35, cy - 0.1, centre - 0.15, cy + 0.1)
    tile.rect("met2", centre - 0.5, centre + 10.0, centre, centre + 12.2)
    tile.finish(span + 1.5)
    return tile


class Floor:
    """Two rows of tiles around a channel of met2 tracks."""

    def __init__(self, layout, top_cell):
        self.layout = layout
        self.top = top_cell
        self.layers = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
        self.rows = {"bottom": [], "top": []}
        self.pins = []          # (net, x, row)
        self.drops = []         # (net, x, y, level): a connection outside the rows

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def add(self, row, tile, gap=TILE_GAP):
        self.rows[row].append((tile, gap))

    def place(self, row_bottom, row_top):
        """Place both rows: the bottom row's tops at row_bottom, the top row
        mirrored with its pins ending at row_top."""
        for row, edge in (("bottom", row_bottom), ("top", row_top)):
            x = 0.0
            for tile, gap in self.rows[row]:
                x += -tile.left
                if row == "bottom":
                    trans = db.Trans(0, False, nm(x), nm(edge - tile.top))
                else:
                    trans = db.Trans(0, True, nm(x), nm(edge + tile.top))
                self.top.insert(db.CellInstArray(tile.cell.cell_index(), trans))
                for net, px, _ in tile.pins:
                    self.pins.append((net, snap(x + px), row))
                x += tile.right + gap
            setattr(self, row + "_end", x)

    def route(self, row_bottom, row_top):
        """One met2 track a net; met1 up from the bottom row, met3 down from the top row."""
        # x lowest, beside quiet tracks. The switched lines go at the top, next
        # to the row that uses them, so their pins run beside x and mid for a
        # track or two only. A gxd pin along x's pin over the whole channel put
        # 1.3 fF between them and moved init_step by 0.7 mV.
        switched = ["mid", "gx", "go", "nor_mid", "run", "runb", "init", "initb",
                    "short", "shortb", "gxe", "goe", "gxd", "god"]
        nets = ["x", "vss", "vref"]
        for net, x, _ in sorted(self.pins, key=lambda pin: pin[1]):
            if net not in nets and net not in switched:
                nets.append(net)
        for net, *_ in self.drops:
            if net not in nets:
                nets.append(net)
        nets += switched
        first = row_bottom + 1.0
        self.track_y = {net: snap(first + i * TRACK_PITCH) for i, net in enumerate(nets)}
        assert first + len(nets) * TRACK_PITCH <= row_top - 0.5, "channel too narrow"
        for net in nets:
            xs = [x for n, x, _ in self.pins if n == net] + [x for n, x, *_ in self.drops if n == net]
            y = self.track_y[net]
            self.rect("met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            if net in PORTS:
                self.top.shapes(self.layers["met2_label"]).insert(
                    db.Text(net, db.Trans(nm(min(xs) - 0.15), nm(y))))
        for net, x, row in self.pins:
            y = self.track_y[net]
            if row == "bottom":
                self.rect("met1", x - PIN / 2, row_bottom - 0.01, x + PIN / 2, y + 0.16)
                self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            else:
                stack = row_top + 0.225
                self.rect("via", x - 0.075, stack - 0.075, x + 0.075, stack + 0.075)
                self.rect("met2", x - 0.225, stack - 0.225, x + 0.225, stack + 0.225)
                self.rect("via2", x - 0.1, stack - 0.1, x + 0.1, stack + 0.1)
                self.rect("met3", x - 0.165, y - 0.165, x + 0.165, stack + 0.225)
                self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for net, x, y, level in self.drops:
            track = self.track_y[net]
            self.rect("met1", x - 0.225, min(track, y) - 0.225, x + 0.225, max(track, y) + 0.225)
            self.rect("via", x - 0.075, track - 0.075, x + 0.075, track + 0.075)
            via_stack(self, x, y, 1, level)


def ota_row(layout, floor):
    """Bias, input pair and fold sinks in ABBA order, cascodes and mirror."""
    def add(*args, **kwargs):
        floor.add("bottom", mos(layout, *args, **kwargs))

    add("p_bias", "p", 8, 4, 1, "b_ota", "b_ota", "vdd", "vdd", lvt=True)
    add("p_tail", "p", 32, 4, 2, "tail", "b_ota", "vdd", "vdd", lvt=True)
    add("p_bn", "p", 2, 4, 1, "vbn", "b_ota", "vdd", "vdd", lvt=True)
    add("p_bc", "p", 2, 4, 1, "vcn", "b_ota", "vdd", "vdd", lvt=True)
    add("p_bp", "p", 0.5, 8, 1, "vcp", "vcp", "vdd", "vdd", lvt=True)
    add("n_bn", "n", 2, 20, 1, "vbn", "vbn", "bn_mid", "vss")
    add("n_bn2", "n", 2, 20, 1, "bn_mid", "vbn", "vss", "vss")
    add("n_bc", "n", 0.65, 20, 1, "vcn", "vcn", "vcn_mid", "vss")
    add("n_bc2", "n", 0.65, 20, 1, "vcn_mid", "vcn", "vss", "vss")
    add("n_bp", "n", 1.33, 16, 1, "vcp", "vbn", "vss", "vss")

    for name, drain, gate in (("p_inp_a", "fold_l", "vref"), ("p_inn_a", "fold_r", "x"),
                              ("p_inn_b", "fold_r", "x"), ("p_inp_b", "fold_l", "vref")):
        add(name, "p", 240, 4, 4, drain, gate, "tail", "tail", lvt=True)
    for name, drain, source in (("n_sl_a", "fold_l", "sl_mid"), ("n_sr_a", "fold_r", "sr_mid"),
                                ("n_sr_b", "fold_r", "sr_mid"), ("n_sl_b", "fold_l", "sl_mid"),
                                ("n_sl2_a", "sl_mid", "vss"), ("n_sr2_a", "sr_mid", "vss"),
                                ("n_sr2_b", "sr_mid", "vss"), ("n_sl2_b", "sl_mid", "vss")):
        add(name, "n", 8, 20, 1, drain, "vbn", source, "vss")

    add("n_cl", "n", 16, 4, 1, "mir", "vcn", "fold_l", "vss")
    add("n_cr", "n", 16, 4, 1, "out", "vcn", "fold_r", "vss")
    add("p_sl", "p", 8, 16, 1, "top_l", "mir", "vdd", "vdd", lvt=True)
    add("p_sr", "p", 8, 16, 1, "top_r", "mir", "vdd", "vdd", lvt=True)
    add("p_cl", "p", 16, 2, 1, "mir", "vcp", "top_l", "vdd", lvt=True)
    add("p_cr", "p", 16, 2, 1, "out", "vcp", "top_r", "vdd", lvt=True)

    floor.add("bottom", mim(layout, "c_gx", "gx", "vref"))
    floor.add("bottom", mim(layout, "c_go", "go", "out"))


def element_row(layout, floor, dummy_x, dummy_out):
    """Replica currents, both level shifts, the element, its switches and the input switch."""
    def add(*args, **kwargs):
        floor.add("top", mos(layout, *args, **kwargs))

    add("n_pt", "n", 20, 8, 20, "iptat", "iptat", "vss", "vss")
    add("n_pts", "n", 10, 8, 10, "ptp", "iptat", "vss", "vss")
    add("p_pt", "p", 2, 2, 1, "ptp", "ptp", "vdd", "vdd")

    for side, reference, first, last, replica, fingers in (("x", "vref", "xs", "gx", 110, 2),
                                                          ("o", "out", "os", "go", 55, 1)):
        add(f"p_{side}sr", "p", replica, 1, fingers, f"{first}1", f"{first}1", reference, reference)
        add(f"n_{side}sr", "n", 2, 8, 2, f"{first}1", "iptat", "vss", "vss")
        for stage in range(3):
            low = f"{first}{2 * stage + 1}"
            well = f"{first}{2 * stage + 2}"
            high = last if stage == 2 else f"{first}{2 * stage + 3}"
            add(f"p_{side}ss{stage}", "p", 4, 2, 1, well, "ptp", "vdd", "vdd")
            add(f"p_{side}su{stage}", "p", 50, 1, 1, "vss", low, well, well)
            add(f"p_{side}sd{stage}", "p", 50, 1, 1, high, high, well, well)
            add(f"n_{side}sd{stage}", "n", 1, 8, 1, high, "iptat", "vss", "vss")

    floor.add("top", element(layout, "element_x", 19.23, dummy_x, "x", "mid", "gxe", "gxd", "vref", guard=True))
    floor.add("top", element(layout, "element_out", 10.175, dummy_out, "mid", "out", "goe", "god", "out"))

    # init and short logic
    add("p_ii", "p", 1, 0.15, 1, "initb", "init", "vdd", "vdd")
    add("n_ii", "n", 0.5, 0.15, 1, "initb", "init", "vss", "vss")
    add("p_no1", "p", 1, 0.15, 1, "nor_mid", "init", "vdd", "vdd")
    add("p_no2", "p", 1, 0.15, 1, "run", "short", "nor_mid", "vdd")
    add("n_no1", "n", 0.5, 0.15, 1, "run", "init", "vss", "vss")
    add("n_no2", "n", 0.5, 0.15, 1, "run", "short", "vss", "vss")
    add("p_ri", "p", 1, 0.15, 1, "runb", "run", "vdd", "vdd")
    add("n_ri", "n", 0.5, 0.15, 1, "runb", "run", "vss", "vss")
    add("p_shi", "p", 1, 0.15, 1, "shortb", "short", "vdd", "vdd")
    add("n_shi", "n", 0.5, 0.15, 1, "shortb", "short", "vss", "vss")

    # element and dummy gate switches
    add("n_tx", "n", 0.5, 0.15, 1, "gx", "initb", "gxe", "vss")
    add("p_tx", "p", 0.5, 0.15, 1, "gx", "init", "gxe", "vdd")
    add("n_ix", "n", 0.5, 0.15, 1, "gxe", "init", "vss", "vss")
    add("n_dx", "n", 0.5, 0.15, 1, "gx", "init", "gxd", "vss")
    add("p_dx", "p", 0.5, 0.15, 1, "gx", "initb", "gxd", "vdd")
    add("n_ex", "n", 0.5, 0.15, 1, "gxd", "initb", "vss", "vss")
    add("n_to", "n", 0.5, 0.15, 1, "go", "run", "goe", "vss")
    add("p_to", "p", 0.5, 0.15, 1, "go", "runb", "goe", "vdd")
    add("n_io", "n", 0.5, 0.15, 1, "goe", "runb", "vss", "vss")
    add("n_do", "n", 0.5, 0.15, 1, "go", "runb", "god", "vss")
    add("p_do", "p", 0.5, 0.15, 1, "go", "run", "god", "vdd")
    add("n_eo", "n", 0.5, 0.15, 1, "god", "run", "vss", "vss")

    # electrode switch and plate hold
    add("n_ser", "n", 4, 0.15, 1, "in", "shortb", "plate", "vss", lvt=True)
    add("p_ser", "p", 4, 0.35, 1, "in", "short", "plate", "vdd", lvt=True)
    add("n_hold", "n", 1, 0.15, 1, "plate", "short", "vref", "vss")
    add("p_hold", "p", 1, 0.15, 1, "plate", "shortb", "vref", "vdd")


def build(path, dummy_x=1.075, dummy_out=0.76):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lade_preamp")
    floor = Floor(layout, top)
    ota_row(layout, floor)
    element_row(layout, floor, dummy_x, dummy_out)

    # channel just tall enough, so that no pin runs past empty tracks
    row_bottom = 0.0
    nets = {net for row in floor.rows.values() for tile, _ in row for net, *_ in tile.pins}
    nets |= {"x", "plate", "out"}
    row_top = snap(row_bottom + 1.0 + len(nets) * TRACK_PITCH + 0.5)
    floor.place(row_bottom, row_top)

    # capacitor array right of the rows, its centre well above the channel
    array = capacitor_array(layout)
    array_x = snap(max(floor.bottom_end, floor.top_end) + 12.0)
    array_y = -40.0
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(nm(array_x), nm(array_y))))
    centre = 6 * UNIT_PITCH
    exit_y = snap(array_y + 6 * UNIT_PITCH + UNIT + (UNIT_PITCH - UNIT) / 2)
    floor.rect("met4", array_x - 4.225, exit_y - 0.225, array_x + UNIT_PITCH + 11.0, exit_y + 0.225)
    floor.drops.append(("x", array_x - 4.0, exit_y, 4))
    floor.drops.append(("plate", array_x - 1.0, array_y + 2 * UNIT_PITCH, 3))
    out_y = snap(array_y + centre + 11.1)
    floor.rect("met2", array_x - 2.725, out_y - 0.225, array_x + centre, out_y + 0.225)
    floor.drops.append(("out", array_x - 2.5, out_y, 2))

    floor.route(row_bottom, row_top)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="output GDS")
    args = parser.parse_args()
    build(args.gds)


if __name__ == "__main__":
    main()
