# ----------------------------------------------------------------------------
# core.py    Layout of schald_core
# ----------------------------------------------------------------------------
#
# Devices are the kit's PCells (devices.py). Each device sits in a slot of a
# row and collects its terminals on Metal2 bars; every terminal drops on
# Metal3 into the channel below its row, where each net has one Metal2 track.
# A net that reaches more than one channel, or that carries a label, has one
# Metal3 trunk right of the rows. Nothing is searched: every wire follows from
# the slot and the net's track.

import argparse
import json
import os

import gdstk

import plan

# ============================================================================
# Layers and rules
# ============================================================================

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (44, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
SUBSTRATE = (40, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

VIA         = 0.19    # Via1 to Via4
VIA_GAP     = 0.22
CUT         = 0.16    # Cont
WIRE        = 0.30    # signal Metal2 and Metal3
GAP         = 0.40    # every Metal2 and Metal3 space, above the wide-line rules
PAD         = 0.31    # Metal1 under a Via1
SLOT_GAP    = 0.8     # between slots in one well
WELL_GAP    = 2.2     # between NWells of different nets, over NW.b1
CHANNEL_GAP = 1.5     # row edge to the nearest track
TRUNK_GAP   = 3.0     # widest row to the first trunk

# Nets that carry supply current, the load current's copies or the gate
# drive get wider metal.
WIDTH = {"VIN": 1.2, "VSS": 1.2, "VG": 0.8, "VOUT": 0.8, "D8": 0.6, "ISNS": 0.4, "ISNS2": 0.4}


def width(net):
    return WIDTH.get(net, WIRE)


def labelled(net):
    return "." not in net


class Row:
    """Shapes of one row in its own coordinates, with its drops."""

    def __init__(self):
        self.polygons, self.references, self.drops = [], [], []
        self.right, self.top, self.bottom = 0.0, 0.0, -1.3
        self.offset, self.label, self.units = 0.0, "", []


class Core:
    def __init__(self, devices_gds):
        self.library = gdstk.Library("schald", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("schald_core")
        source = gdstk.read_gds(devices_gds)
        self.shapes = {cell.name: cell for cell in source.cells}
        for cell in source.cells:
            self.library.add(cell)
        self.rows = []
        self.row = None

    # ------------------------------------------------------------------------
    # Primitives
    # ------------------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1):
        shape = gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                layer=layer[0], datatype=layer[1])
        if self.row:
            self.row.polygons.append(shape)
        else:
            self.cell.add(shape)

    def cuts(self, layer, x0, y0, x1, y1, size=VIA, gap=VIA_GAP, margin=0.05):
        """Square cuts centred in a box, at least margin inside its edges."""
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        nx = max(1, int((x1 - x0 + gap) // (size + gap)))
        ny = max(1, int((y1 - y0 + gap) // (size + gap)))
        sx = (x0 + x1 - nx * size - (nx - 1) * gap) / 2
        sy = (y0 + y1 - ny * size - (ny - 1) * gap) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + gap), sy + j * (size + gap)
                self.rect(layer, x, y, x + size, y + size)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, x, y):
        self.row.references.append(gdstk.Reference(self.shapes[name], (x, y)))

    def boxes(self, name, layer):
        return sorted(p.bounding_box() for p in self.shapes[name].polygons
                      if (p.layer, p.datatype) == layer)

    def drop(self, net, x, y, bar=True):
        """Metal3 from a Metal2 bar (or a via stack) at height y down to the net's track."""
        self.row.drops.append((net, x, y, bar))

    # ------------------------------------------------------------------------
    # MOS rows
    # ------------------------------------------------------------------------

    def mos_slot(self, x, shape, nets, tie_y):
        """One MOS unit at x with its bars; returns the slot's right edge."""
        name = plan.cell_name(shape)
        drain, gate, source, body = nets
        finger = shape[1] / shape[3] * 1e6
        stripes = [b for b in self.boxes(name, METAL1) if b[0][1] > -0.01 and b[1][0] - b[0][0] < 0.2]
        stripes.sort(key=lambda b: b[0][0])
        polys = self.boxes(name, GATPOLY)
        left = x + 0.7
        self.place(name, left, 0)

        # bars above the active, drain below source
        y_drain = finger + 0.5 + width(drain) / 2
        y_source = y_drain + width(drain) / 2 + GAP + width(source) / 2
        bars = {"G": (gate, -0.33), "S": (source, y_source), "D": (drain, y_drain), "B": (body, tie_y)}

        # gate strap below the active
        g0, g1 = left + polys[0][0][0], left + polys[-1][1][0]
        self.rect(GATPOLY, g0, -0.48, g1, -0.18)
        self.rect(METAL1, g0, -0.48, g1, -0.18)
        for poly in polys:
            self.square(CONT, left + (poly[0][0] + poly[1][0]) / 2, -0.33, CUT)
        self.square(VIA1, g0 + 0.16, -0.33, VIA)

        # source and drain stripes up to their bars
        for index, stripe in enumerate(stripes):
            x0, x1 = left + stripe[0][0], left + stripe[1][0]
            y = y_source if index % 2 == 0 else y_drain
            self.rect(METAL1, x0, finger, x1, y)
            self.square(METAL1, (x0 + x1) / 2, y, PAD)
            self.square(VIA1, (x0 + x1) / 2, y, VIA)

        # one drop for each terminal
        cursor = x + 0.4
        for key in ("G", "S", "D", "B"):
            net, y = bars[key]
            cursor += width(net) / 2
            self.drop(net, cursor, y)
            cursor += width(net) / 2 + GAP
        right = max(left + stripes[-1][1][0] + 0.7, cursor)
        for key in ("G", "S", "D"):
            net, y = bars[key]
            self.rect(METAL2, x, y - width(net) / 2, right, y + width(net) / 2)
        return right, y_source + width(source) / 2

    def mos_row(self, kind, items):
        self.row = row = Row()
        finger = max(shape[1] / shape[3] * 1e6 for shape, _, _ in items)
        tie_y = finger + 0.5 + 2 * max(width(n) for _, nets, _ in items for n in nets) + GAP + 1.3

        x, wells = 0.0, []
        for shape, nets, tag in items:
            body = nets[3]
            if kind == "pmos" and wells and wells[-1][0] != body:
                x += WELL_GAP
            start = x
            x, top = self.mos_slot(x, shape, nets, tie_y)
            row.units.append((tag, start, x))
            assert top + 0.5 < tie_y - 0.4, "bars reach the tie"
            if kind == "pmos" and wells and wells[-1][0] == body:
                wells[-1][2] = x
            elif kind == "pmos":
                wells.append([body, start, x])
            x += SLOT_GAP
        row.right = x - SLOT_GAP

        # ties, each under a Metal2 bar that the slots' body drops reach
        spans = wells if kind == "pmos" else [["VSS", 0.0, row.right]]
        for body, x0, x1 in spans:
            inset = 0.3 if kind == "nmos" else 0.7
            self.rect(ACTIV, x0 + inset, tie_y - 0.4, x1 - inset, tie_y + 0.4)
            if kind == "nmos":
                self.rect(PSD, x0 + 0.2, tie_y - 0.5, x1 - 0.2, tie_y + 0.5)
                self.rect(SUBSTRATE, x0 + 0.3, tie_y - 0.4, x1 - 0.3, tie_y + 0.4)
            else:
                self.rect(NWELL, x0, -1.1, x1, tie_y + 1.1)
            self.rect(METAL1, x0 + inset, tie_y - 0.3, x1 - inset, tie_y + 0.3)
            self.cuts(CONT, x0 + inset + 0.1, tie_y - 0.2, x1 - inset - 0.1, tie_y + 0.2, size=CUT, gap=0.34, margin=0)
            self.cuts(VIA1, x0 + inset + 0.1, tie_y - 0.2, x1 - inset - 0.1, tie_y + 0.2, gap=0.6, margin=0)
            self.rect(METAL2, x0, tie_y - width(body) / 2, x1, tie_y + width(body) / 2)
        self.rect(TGO, -0.4, -1.3, row.right + 0.4, tie_y + 1.4)
        row.top = tie_y + 1.4
        self.rows.append(row)
        self.row = None

    # ------------------------------------------------------------------------
    # Resistor rows
    # ------------------------------------------------------------------------

    def resistor_row(self, items):
        """rhigh bodies side by side, each end on a Metal2 pad with its drop."""
        self.row = row = Row()
        x, top = 0.0, 0.0
        for shape, nets, _ in items:
            name = plan.cell_name(shape)
            pads = self.boxes(name, METAL1)
            body = self.boxes(name, (128, 0))[0]
            self.place(name, x + 0.2, 0)
            cursor = x + 0.2 + body[1][0] + 0.2 + GAP
            for net, pad in zip(nets[:2], (pads[0], pads[-1])):
                y = (pad[0][1] + pad[1][1]) / 2
                cx = x + 0.2 + (pad[0][0] + pad[1][0]) / 2
                self.square(VIA1, cx, y, VIA)
                cursor += width(net) / 2
                self.rect(METAL2, cx - 0.2, y - width(net) / 2 - 0.05, cursor + width(net) / 2,
                          y + width(net) / 2 + 0.05)
                self.drop(net, cursor, y)
                cursor += width(net) / 2 + GAP
            top = max(top, pads[-1][1][1])
            x = cursor + 0.6
        row.right, row.top, row.bottom = x, top + 1.0, -1.0
        self.rows.append(row)
        self.row = None

    # ------------------------------------------------------------------------
    # MIM rows
    # ------------------------------------------------------------------------

    def stack(self, x, y, top_layer):
        """Vias from Metal3 up to Metal5 (and TopMetal1) on a 1.2 um pad."""
        for metal in (METAL3, METAL4, METAL5):
            self.square(metal, x, y, 1.2)
        self.cuts(VIA3, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        self.cuts(VIA4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        if top_layer == TOPMETAL1:
            self.rect(METAL5, x - 0.9, y - 0.9, x + 0.9, y + 0.9)
            self.square(TOPVIA1, x, y, 0.42)
            self.rect(TOPMETAL1, x - 1.2, y - 1.2, x + 1.2, y + 1.2)

    def mim_row(self, items):
        """Plates side by side; the top plate drops through a TopMetal1 strap."""
        self.row = row = Row()
        x = 0.0
        for shape, nets, tag in items:
            name = plan.cell_name(shape)
            size = shape[1] * 1e6
            row.units.append((tag, x, x + size + 1.2))
            self.place(name, x + 0.6, 5.0)
            plate_top, plate_bottom = nets[0], nets[1]

            # bottom plate: Metal5 tab down to a via stack
            bx = x + 2.0
            self.rect(METAL5, bx - 0.6, 1.5, bx + 0.6, 4.4)
            self.stack(bx, 1.5, METAL5)
            self.drop(plate_bottom, bx, 1.5, bar=False)

            # top plate: TopMetal1 strap down past the bottom plate
            tx = x + 0.6 + size / 2
            self.rect(TOPMETAL1, tx - 1.2, 1.5, tx + 1.2, 5.0 + 0.34 + 2.0)
            self.stack(tx, 1.5, TOPMETAL1)
            self.drop(plate_top, tx, 1.5, bar=False)
            x += size + 1.2 + 2.4
        row.right, row.bottom = x - 2.4, 0.0
        row.top = 5.0 + max(shape[1] for shape, _, _ in items) * 1e6 + 0.6
        self.rows.append(row)
        self.row = None

    # ------------------------------------------------------------------------
    # Channels, trunks and labels
    # ------------------------------------------------------------------------

    def assemble(self, ports):
        """Stack channels and rows, then draw tracks, drops and trunks."""
        channels = []
        for row in self.rows:
            nets = {}
            for net, x, _, _ in row.drops:
                nets.setdefault(net, [x, x])
                nets[net] = [min(nets[net][0], x), max(nets[net][1], x)]
            channels.append(nets)
        count = {}
        for nets in channels:
            for net in nets:
                count[net] = count.get(net, 0) + 1
        trunk_nets = sorted(n for n in count if count[n] > 1 or labelled(n))
        x_trunk, trunks = max(r.right for r in self.rows) + TRUNK_GAP, {}
        for net in trunk_nets:
            x_trunk += width(net) / 2
            trunks[net] = [x_trunk, []]
            x_trunk += width(net) / 2 + GAP

        y = 0.0
        for row, nets in zip(self.rows, channels):
            # tracks, the first one CHANNEL_GAP below the row
            y_track = {}
            for net in sorted(nets, key=lambda n: nets[n][0]):
                y += width(net) / 2
                y_track[net] = y
                y += width(net) / 2 + GAP
            y += CHANNEL_GAP - GAP
            offset = y - row.bottom
            row.offset = offset
            for net, track in y_track.items():
                x0, x1 = nets[net]
                if net in trunks:
                    x1 = trunks[net][0]
                    trunks[net][1].append(track)
                h = width(net) / 2
                self.rect(METAL2, x0 - h, track - h, x1 + h, track + h)

            # the row itself
            for polygon in row.polygons:
                self.cell.add(polygon.translate(0, offset))
            for reference in row.references:
                reference.origin = (reference.origin[0], reference.origin[1] + offset)
                self.cell.add(reference)
            for net, x, y_bar, bar in row.drops:
                h = width(net) / 2
                track = y_track[net]
                self.rect(METAL3, x - h, track - h, x + h, y_bar + offset + h)
                self.cuts(VIA2, x - h, track - h, x + h, track + h)
                if bar:
                    self.cuts(VIA2, x - h, y_bar + offset - h, x + h, y_bar + offset + h)
            y = offset + row.top + 1.0

        # trunks, with a via onto each track and a label at the top
        for net, (x, tracks) in trunks.items():
            h = width(net) / 2
            high = max(tracks) + 2.0
            self.rect(METAL3, x - h, min(tracks) - h, x + h, high)
            for track in tracks:
                self.cuts(VIA2, x - h, track - h, x + h, track + h)
            layer = METAL3_PIN if net in ports else METAL3_TEXT
            if net in ports:
                self.rect(METAL3_PIN, x - h, high - 1.5, x + h, high)
            self.cell.add(gdstk.Label(net, (x, high - 0.75), layer=layer[0], texttype=layer[1]))
        return trunks


# ============================================================================
# Floor plan
# ============================================================================

def items_of(band, table):
    """Drawn units of a band's entries, in order: (shape, nets), and the devices drawn."""
    items, names = [], []
    for entry in band:
        if entry in plan.GROUPS:
            items += plan.group_units(entry, table)
            names += [f"{entry}:{name}" for name in plan.GROUPS[entry]["units"].values()]
        elif entry.endswith("*"):
            for name in sorted((n for n in table if n.startswith(entry[:-1])),
                               key=lambda n: (len(n), n)):
                items += [(shape, nets, name) for shape, nets in plan.units(name, table[name])]
                names.append(name)
        else:
            items += [(shape, nets, entry) for shape, nets in plan.units(entry, table[entry])]
            names.append(entry)
    return items, names


def wrap(items, limit):
    """Splits items into rows no wider than limit, by the shapes' widths."""
    rows, current, used = [], [], 0.0
    for shape, nets, tag in items:
        kind, w, l, ng = shape
        size = (l * 1e6 + 0.4) * ng + 2.0 if kind in ("nmos", "pmos") else w * 1e6 + 3.0
        size = max(size, 4 * 0.7 + 1.0)
        if current and used + size > limit:
            rows.append(current)
            current, used = [], 0.0
        current.append((shape, nets, tag))
        used += size
    return rows + [current] if current else rows


def build(devices_gds, out):
    core = Core(devices_gds)
    table = plan.devices()
    drawn = []
    for kind, band in plan.BANDS:
        items, names = items_of(band, table)
        drawn += names
        for row in wrap(items, plan.ROW_WIDTH):
            if kind in ("nmos", "pmos"):
                core.mos_row(kind, row)
            elif kind == "rhigh":
                core.resistor_row(row)
            else:
                core.mim_row(row)
            core.rows[-1].label = band[0] if len(band) == 1 else ""
    missing = sorted(set(table) - {name.split(":")[-1] for name in drawn})
    twice = sorted({name for name in drawn if drawn.count(name) > 1})
    if missing or twice:
        raise SystemExit(f"devices not drawn: {missing}; drawn twice: {twice}")

    _, ports = plan.netlist.core_devices()
    core.assemble(set(ports))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    core.library.write_gds(out)
    boxes = {}
    for row in (row for row in core.rows if row.label):
        box = [0.0, row.offset + row.bottom, row.right, row.offset + row.top]
        old = boxes.get(row.label, {"box": box, "units": []})
        old["box"] = [min(old["box"][0], box[0]), min(old["box"][1], box[1]),
                      max(old["box"][2], box[2]), max(old["box"][3], box[3])]
        old["units"] += [[tag, x0, row.offset + row.bottom, x1, row.offset + row.top]
                         for tag, x0, x1 in row.units]
        boxes[row.label] = old
    with open(os.path.splitext(out)[0] + ".rows.json", "w") as rows:
        json.dump(boxes, rows, indent=1)


def main():
    parser = argparse.ArgumentParser(description="draws schald_core")
    parser.add_argument("--devices", default="build/gds/devices.gds")
    parser.add_argument("--out", default="build/gds/schald_core.gds")
    args = parser.parse_args()
    build(args.devices, args.out)


if __name__ == "__main__":
    main()
