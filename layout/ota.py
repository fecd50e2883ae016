# Two-stage Miller OTA
import math
import sys

import gdstk

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PIN, ROOT, TOPMETAL1, TOPVIA1,
                 VIA, VIA1, VIA2, VIA3, VIA4, VIA_PITCH, draw_devices)

PSD = (14, 0)
VIAS = (VIA1, VIA2, VIA3, VIA4)

GRID = 0.005

# Device heads, measured outward from the channel-side edge of the active
POLY_BAR = (0.18, 0.48)
CONT_BAR = (0.25, 0.41)
METAL1_BAR = (0.20, 0.46)
GATE_VIA = 0.33
CONT_SIZE = 0.16
CONT_PITCH = 0.36
STRIPE = 0.26
VIA_END = VIA / 2 + 0.05

# Routing grid
TRACK = 0.36
TRACK_FIRST = 0.9
TRACK_PITCH = 0.9
TRUNK_PITCH = 1.0
PIN_ROOM = 0.8
REGION_MARGIN = 1.2

# Rows, ties and wells
GAP = 0.6
BLOCK_GAP = 2.0
TAP_GAP = 1.0
TAP = 1.0
TAP_SEGMENT = 10.0
TAP_SPACE = 0.4
STRAP = 2.4
WELL_MARGIN = 0.8
WELL_SIDE = 1.0
PSD_NOTCH = 1.0
RESISTOR_GAP = 1.4

# Miller capacitor drops
PLATE_LIFT = 1.6
TOP_STRIP = 1.8
FO_DROP = 20.0


def pmos(name, w, l, ng=1):
    return {"name": name, "pcell": "pmos", "params": {"model": "sg13_lv_pmos", "w": w, "l": l, "ng": str(ng)}}


def nmos(name, w, l, ng=1):
    return {"name": name, "pcell": "nmos", "params": {"model": "sg13_lv_nmos", "w": w, "l": l, "ng": str(ng)}}


DEVICES = [
    pmos("ota_pair", "35u", "10u", 5),
    pmos("ota_pair_dummy", "7u", "10u"),
    pmos("ota_pair_cascode", "100u", "1u", 10),
    pmos("ota_pair_cascode_dummy", "10u", "1u"),
    pmos("ota_unit", "2u", "5u"),
    pmos("ota_tail_cascode", "8u", "1u"),
    nmos("ota_load", "15u", "30u", 3),
    nmos("ota_load_dummy", "5u", "30u"),
    nmos("ota_load_cascode", "10u", "5u", 4),
    nmos("ota_replica_cascode", "7.5u", "6u", 3),
    nmos("ota_driver", "5.5u", "7.5u"),
    {"name": "ota_zero", "pcell": "rhigh", "params": {"w": "1u", "l": "240u", "b": "0"}},
    {"name": "ota_miller", "pcell": "cmim", "params": {"w": "31u", "l": "31u"}},
    {"name": "ota_ptap", "pcell": "ptap1", "params": {"w": f"{TAP_SEGMENT:g}u", "l": f"{TAP:g}u"}},
    {"name": "ota_ntap", "pcell": "ntap1", "params": {"w": f"{TAP_SEGMENT:g}u", "l": f"{TAP:g}u"}},
]

# Trunk columns beside the device region, innermost first
TRUNKS = {
    "left": ["vss", "ld", "inp", "m1d", "fo", "vcn"],
    "right": ["out", "lo", "inn", "m2d", "tail", "vdd"],
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


# Active, gate fingers and source/drain stripes of a MOS PCell
class Footprint:
    def __init__(self, cell):
        area = lambda box: (box[2] - box[0]) * (box[3] - box[1])
        self.x0, self.y0, self.x1, self.y1 = max(boxes(cell, ACTIV), key=area)
        self.fingers = sorted({(b[0], b[2]) for b in boxes(cell, GATPOLY) if b[1] < self.y0 and b[3] > self.y1})
        self.stripes = sorted({round((b[0] + b[2]) / 2, 4) for b in boxes(cell, METAL1)
                               if abs(b[1] - self.y0) < 1e-3 and abs(b[3] - self.y1) < 1e-3})
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0), (x1, y1)

    def square(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, layers, size=0.8):
        for layer in layers:
            if layer in VIAS:
                self.square(layer, x, y)
            else:
                self.square(layer, x, y, size)

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


# Metal3 tracks in channels, fed by Metal2 stubs and joined by Metal2 trunks at the sides
class Router:
    def __init__(self, canvas, trunk_x, width):
        self.canvas = canvas
        self.trunk_x = trunk_x
        self.trunk_y = {net: [] for net in trunk_x}
        self.width = width
        self.tracks = []
        self.ports = {}

    def channel(self, edge, side, nets):
        tracks = {}
        for index, net in enumerate(nets):
            y = snap(edge + side * (TRACK_FIRST + index * TRACK_PITCH))
            tracks[net] = {"net": net, "y": y, "xs": [], "pin": None}
            self.tracks.append(tracks[net])
        return tracks

    def stub(self, tracks, net, x, y_from):
        track = tracks[net]
        y = track["y"]
        self.canvas.rect(METAL2, x - STRIPE / 2, y_from, x + STRIPE / 2, y + (VIA_END if y > y_from else -VIA_END))
        self.canvas.square(VIA2, x, y)
        track["xs"].append(x)

    def port(self, tracks, net, side):
        track = tracks[net]
        y = track["y"]
        x0, x1 = (0.0, PIN) if side == "left" else (self.width - PIN, self.width)
        track["xs"].append(x0 if side == "left" else x1)
        track["pin"] = side
        self.ports.setdefault(net, []).append(self.canvas.rect(METAL3, x0, y - PIN / 2, x1, y + PIN / 2))

    def to_trunk(self, net, y):
        self.canvas.square(VIA2, self.trunk_x[net], y)
        self.trunk_y[net].append(y)

    def finish(self):
        # Join each track to its trunk, then draw tracks and trunks
        end = VIA / 2 + 0.055
        for track in self.tracks:
            net, y = track["net"], track["y"]
            if net in self.trunk_x:
                track["xs"].append(self.trunk_x[net])
                self.to_trunk(net, y)
            low = min(track["xs"]) - (0 if track["pin"] == "left" else end)
            high = max(track["xs"]) + (0 if track["pin"] == "right" else end)
            self.canvas.rect(METAL3, low, y - TRACK / 2, high, y + TRACK / 2)
        for net, ys in self.trunk_y.items():
            if len(ys) < 2:
                raise SystemExit(f"ota: the {net} trunk has {len(ys)} connection")
            x = self.trunk_x[net]
            self.canvas.rect(METAL2, x - TRACK / 2, min(ys) - end, x + TRACK / 2, max(ys) + end)


# Devices side by side, their heads and stubs on the channel side of the row
class Row:
    def __init__(self, canvas, cells, x, edge, side):
        self.canvas = canvas
        self.cells = cells
        self.x = x
        self.edge = edge
        self.side = side
        self.placed = []

    def add(self, name, nets, gate, gap=GAP):
        footprint = Footprint(self.cells[name])
        if len(nets) != len(footprint.stripes):
            raise SystemExit(f"ota: {name} has {len(footprint.stripes)} stripes, not {len(nets)}")
        x_origin = self.x - footprint.x0
        y_origin = self.edge - (footprint.y1 if self.side > 0 else footprint.y0)
        self.canvas.place(self.cells[name], x_origin, y_origin)
        self.placed.append((footprint, x_origin, list(nets), gate))
        self.x += footprint.width + gap

    def extent(self):
        x0 = min(x + footprint.x0 for footprint, x, *_ in self.placed)
        x1 = max(x + footprint.x1 for footprint, x, *_ in self.placed)
        return x0, x1

    def join_implant(self):
        # Fill the pSD notches between close PMOS devices (pSD.b)
        for (before, x_before, *_), (after, x_after, *_) in zip(self.placed, self.placed[1:]):
            x0, x1 = x_before + before.x1, x_after + after.x0
            if x1 - x0 < PSD_NOTCH:
                depth = min(before.height, after.height)
                self.canvas.rect(PSD, x0, self.edge + self.side * 0.3, x1, self.edge - self.side * (depth + 0.3))

    def route(self, router, tracks):
        canvas, edge, side = self.canvas, self.edge, self.side
        for footprint, x_origin, nets, gate in self.placed:
            # Tie the finger heads with a poly bar under a Metal1 bar
            first = x_origin + footprint.fingers[0][0]
            last = x_origin + footprint.fingers[-1][1]
            canvas.rect(GATPOLY, first, edge + side * POLY_BAR[0], last, edge + side * POLY_BAR[1])
            canvas.rect(METAL1, first, edge + side * METAL1_BAR[0], last, edge + side * METAL1_BAR[1])
            for finger_x0, finger_x1 in footprint.fingers:
                low, high = x_origin + finger_x0 + 0.07, x_origin + finger_x1 - 0.07
                count = max(1, int((high - low + CONT_PITCH - CONT_SIZE) / CONT_PITCH))
                start = (low + high) / 2 - (count * CONT_PITCH - (CONT_PITCH - CONT_SIZE)) / 2
                for index in range(count):
                    x = start + index * CONT_PITCH
                    canvas.rect(CONT, x, edge + side * CONT_BAR[0], x + CONT_SIZE, edge + side * CONT_BAR[1])
                centre = x_origin + (finger_x0 + finger_x1) / 2
                canvas.square(VIA1, centre, edge + side * GATE_VIA)
                router.stub(tracks, gate, centre, edge + side * (GATE_VIA - VIA_END))

            # Lift every source and drain stripe to Metal2
            far = edge - side * footprint.height
            count = int((footprint.height - 0.2 - VIA) / VIA_PITCH) + 1
            span = (count - 1) * VIA_PITCH
            middle = (far + edge) / 2
            for stripe, net in zip(footprint.stripes, nets):
                x = x_origin + stripe
                canvas.rect(METAL1, x - STRIPE / 2, far, x + STRIPE / 2, edge)
                for index in range(count):
                    canvas.square(VIA1, x, middle - span / 2 + index * VIA_PITCH)
                router.stub(tracks, net, x, middle - side * (span / 2 + VIA_END))


def tap_row(canvas, cells, name, x0, x1, y):
    # Segments of the kit's tie under one Metal1 strap
    count = max(1, int((x1 - x0 + TAP_SPACE) / (TAP_SEGMENT + TAP_SPACE)))
    length = count * TAP_SEGMENT + (count - 1) * TAP_SPACE
    start = snap((x0 + x1) / 2 - length / 2)
    for index in range(count):
        canvas.place(cells[name], start + index * (TAP_SEGMENT + TAP_SPACE), y)
    canvas.rect(METAL1, start, y, start + length, y + TAP)
    return start, start + length


def tap_to_strap(canvas, x0, x1, y):
    # Drop Via1 and Via2 pairs every 2 um from the strap onto the tie row
    for index in range(int((x1 - x0 - 1.0) / 2.0) + 1):
        canvas.stack(x0 + 0.5 + index * 2.0, y, [VIA1, METAL2, VIA2], 0.6)


def tap_to_trunk(canvas, router, net, x_end, y):
    # Run the tie's Metal1 under the other trunks to a Via1 on its own
    x = router.trunk_x[net]
    canvas.rect(METAL1, x_end, y - TAP / 2, x + (0.3 if x > x_end else -0.3), y + TAP / 2)
    canvas.square(VIA1, x, y)
    router.trunk_y[net].append(y)


def next_edge(tracks, side, count):
    # Edge of a row whose channel of count tracks follows tracks at the same pitch
    ys = [track["y"] for track in tracks.values()]
    outer = max(ys) if side < 0 else min(ys)
    return snap(outer - side * (TRACK_PITCH * count + TRACK_FIRST))


def draw(cells):
    cell = gdstk.Cell("ota")
    canvas = Canvas(cell)
    footprints = {device["name"]: Footprint(cells[device["name"]])
                  for device in DEVICES if device["pcell"] in ("pmos", "nmos")}

    # Size the device region by the load rows, with trunks and pins beside it
    region = 2 * footprints["ota_load"].width + 2 * footprints["ota_load_dummy"].width + 3 * GAP
    left = snap(PIN + PIN_ROOM + len(TRUNKS["left"]) * TRUNK_PITCH + REGION_MARGIN)
    right = snap(left + region)
    width = snap(right + REGION_MARGIN + len(TRUNKS["right"]) * TRUNK_PITCH + PIN_ROOM + PIN)
    middle = (left + right) / 2
    trunk_x = {}
    for index, net in enumerate(TRUNKS["left"]):
        trunk_x[net] = snap(left - REGION_MARGIN - index * TRUNK_PITCH)
    for index, net in enumerate(TRUNKS["right"]):
        trunk_x[net] = snap(right + REGION_MARGIN + index * TRUNK_PITCH)
    router = Router(canvas, trunk_x, width)

    # Ground strap over the bottom substrate ties
    router.ports["vss"] = [canvas.rect(METAL3, 0, 0, width, STRAP)]
    start, end = tap_row(canvas, cells, "ota_ptap", left, right, (STRAP - TAP) / 2)
    tap_to_strap(canvas, start, end, STRAP / 2)
    router.to_trunk("vss", STRAP / 2)

    # Turn the Miller resistor along x, a quarter turn maps (x, y) to (-y, x)
    zero = cells["ota_zero"]
    (zero_x0, zero_y0), (zero_x1, zero_y1) = zero.bounding_box()
    bar_x = snap(middle + (zero_y0 + zero_y1) / 2)
    bar_y = snap(STRAP + RESISTOR_GAP - zero_x0)
    canvas.place(zero, bar_x, bar_y, rotation=math.pi / 2)
    heads = sorted({(snap(bar_x - (b[1] + b[3]) / 2), snap(bar_y + (b[0] + b[2]) / 2)) for b in boxes(zero, CONT)})
    (nz_x, head_y), (out_x, _) = heads
    for x in (nz_x, out_x):
        for y in (head_y - 0.25, head_y + 0.25):
            canvas.square(VIA1, x, y)
        canvas.rect(METAL2, x - 0.3, head_y - 0.5, x + 0.3, head_y + 0.5)
        canvas.stack(x, head_y, [VIA2, METAL3])
    canvas.rect(METAL3, out_x, head_y - 0.2, trunk_x["out"] + 0.3, head_y + 0.2)
    router.to_trunk("out", head_y)

    # Second stage and replica row
    names = ["ota_load", "ota_replica_cascode", "ota_load_cascode", "ota_driver"]
    depth = max(footprints[name].height for name in names)
    row = Row(canvas, cells, left, snap(bar_y + zero_x1 + RESISTOR_GAP + depth), +1)
    row.add("ota_load", alternate("vss", "rs", 4), "rs", gap=BLOCK_GAP)
    row.add("ota_replica_cascode", alternate("rs", "vcn", 4), "vcn", gap=BLOCK_GAP)
    row.add("ota_load_cascode", alternate("lo", "fo", 5), "vcn", gap=BLOCK_GAP)
    row.add("ota_driver", ["vss", "out"], "fo")
    second = router.channel(row.edge, +1, ["vss", "rs", "vcn", "lo", "fo", "out"])
    row.route(router, second)
    router.port(second, "out", "right")

    # Mirror load quad, 3a 4a over 4b 3b, with a substrate tie row between
    dummy = ("ota_load_dummy", ["vss", "vss"], "vss")
    lower = Row(canvas, cells, left, next_edge(second, -1, 3), -1)
    lower.add(*dummy)
    lower.add("ota_load", alternate("vss", "ld", 4), "ld")
    lower.add("ota_load", alternate("lo", "vss", 4), "ld")
    lower.add(*dummy)
    channel = router.channel(lower.edge, -1, ["vss", "ld", "lo"])
    lower.route(router, channel)
    x0, x1 = lower.extent()
    tap_y = snap(lower.edge + footprints["ota_load"].height + TAP_GAP)
    start, end = tap_row(canvas, cells, "ota_ptap", x0, x1, tap_y)
    tap_to_trunk(canvas, router, "vss", start, tap_y + TAP / 2)
    upper = Row(canvas, cells, left, snap(tap_y + TAP + TAP_GAP + footprints["ota_load"].height), +1)
    upper.add(*dummy)
    upper.add("ota_load", alternate("vss", "lo", 4), "ld")
    upper.add("ota_load", alternate("ld", "vss", 4), "ld")
    upper.add(*dummy)
    load = router.channel(upper.edge, +1, ["vss", "ld", "lo"])
    upper.route(router, load)
    router.port(load, "ld", "left")
    router.port(load, "lo", "right")

    # Input pair and cascode quads in the tail well, 1a 2a over 2b 1b
    halves = ["ota_pair", "ota_pair_dummy", "ota_pair_cascode", "ota_pair_cascode_dummy"]
    block = 2 * sum(footprints[name].width for name in halves) + 6 * GAP + BLOCK_GAP
    start_x = snap(middle - block / 2)
    depth = max(footprints[name].height for name in halves)
    pair_nets = ["tail", "m1d", "m2d", "inp", "inn", "fo", "ld"]
    cascode_drain = {"m1d": "fo", "m2d": "ld"}

    def tail_row(edge, side, order):
        row = Row(canvas, cells, start_x, edge, side)
        row.add("ota_pair_dummy", ["tail", "tail"], "tail")
        for index, (drain, gate) in enumerate(order):
            nets = alternate("tail", drain, 6)
            row.add("ota_pair", nets if index == 0 else nets[::-1], gate)
        row.add("ota_pair_dummy", ["tail", "tail"], "tail", gap=BLOCK_GAP)
        row.add("ota_pair_cascode_dummy", ["tail", "tail"], "tail")
        for drain, gate in order:
            row.add("ota_pair_cascode", alternate(drain, cascode_drain[drain], 11), gate)
        row.add("ota_pair_cascode_dummy", ["tail", "tail"], "tail")
        return row

    lower = tail_row(next_edge(load, -1, len(pair_nets)), -1, [("m1d", "inp"), ("m2d", "inn")])
    channel = router.channel(lower.edge, -1, pair_nets)
    lower.route(router, channel)
    lower.join_implant()
    router.port(channel, "inp", "left")
    router.port(channel, "inn", "right")
    well_x0, well_x1 = lower.extent()
    tap_y = snap(lower.edge + depth + TAP_GAP)
    start, end = tap_row(canvas, cells, "ota_ntap", well_x0, well_x1, tap_y)
    tap_to_trunk(canvas, router, "tail", end, tap_y + TAP / 2)
    upper = tail_row(snap(tap_y + TAP + TAP_GAP + depth), +1, [("m2d", "inn"), ("m1d", "inp")])
    tail = router.channel(upper.edge, +1, pair_nets)
    upper.route(router, tail)
    upper.join_implant()
    canvas.rect(NWELL, well_x0 - WELL_SIDE, lower.edge - WELL_MARGIN, well_x1 + WELL_SIDE, upper.edge + WELL_MARGIN)

    # Current units D L L T L L T R T L L T L L D, then the tail cascode
    units = "LLTLLTRTLLTLL"
    drains = {"L": "out", "T": "tc", "R": "vcn"}
    cascode = footprints["ota_tail_cascode"]
    block = (len(units) + 2) * footprints["ota_unit"].width + (len(units) + 1) * GAP + BLOCK_GAP + cascode.width
    bias_nets = ["vdd", "vbp", "out", "tc", "vcn", "vbpc", "tail"]
    row = Row(canvas, cells, snap(middle - block / 2), next_edge(tail, -1, len(bias_nets)), -1)
    row.add("ota_unit", ["vdd", "vdd"], "vdd")
    for index, kind in enumerate(units):
        nets = ["vdd", drains[kind]]
        row.add("ota_unit", nets if index < len(units) // 2 else nets[::-1], "vbp")
    row.add("ota_unit", ["vdd", "vdd"], "vdd", gap=BLOCK_GAP)
    row.add("ota_tail_cascode", ["tc", "tail"], "vbpc")
    bias = router.channel(row.edge, -1, bias_nets)
    row.route(router, bias)
    row.join_implant()
    router.port(bias, "vbp", "left")
    router.port(bias, "vbpc", "right")

    # Supply strap over the vdd well's tie row
    x0, x1 = row.extent()
    tap_y = snap(row.edge + cascode.height + TAP_GAP)
    start, end = tap_row(canvas, cells, "ota_ntap", x0, x1, tap_y)
    canvas.rect(NWELL, x0 - WELL_SIDE, row.edge - WELL_MARGIN, x1 + WELL_SIDE, tap_y + TAP + 0.5)
    strap_y = snap(tap_y + TAP / 2 - STRAP / 2)
    router.ports["vdd"] = [canvas.rect(METAL3, 0, strap_y, width, strap_y + STRAP)]
    tap_to_strap(canvas, start, end, tap_y + TAP / 2)
    router.to_trunk("vdd", tap_y + TAP / 2)

    # Miller capacitor above the load quad's left end
    cap_x = snap(nz_x - TOP_STRIP / 2 - 0.6)
    cap_y = snap(max(track["y"] for track in second.values()) + PLATE_LIFT)
    canvas.place(cells["ota_miller"], cap_x, cap_y)

    # Bring the top plate (nz) down to the resistor's left head on TopMetal1
    canvas.rect(TOPMETAL1, nz_x - TOP_STRIP / 2, head_y - 0.9, nz_x + TOP_STRIP / 2, cap_y + 2.0)
    canvas.square(TOPVIA1, nz_x, head_y, 0.42)
    canvas.square(METAL5, nz_x, head_y, 1.0)
    canvas.stack(nz_x, head_y, [VIA3, METAL4, VIA4])

    # Drop the bottom plate (fo) from a Metal5 tab onto the second stage's fo track
    fo = second["fo"]
    drop_x = snap(cap_x + FO_DROP)
    canvas.rect(METAL5, drop_x - 0.6, fo["y"] - 0.6, drop_x + 0.6, cap_y)
    canvas.rect(METAL4, drop_x - 0.6, fo["y"] - 0.3, drop_x + 0.6, fo["y"] + 0.3)
    for x in (drop_x - 0.25, drop_x + 0.25):
        canvas.square(VIA3, x, fo["y"])
        canvas.square(VIA4, x, fo["y"])
    fo["xs"] += [drop_x - 0.5, drop_x + 0.5]

    router.finish()
    return cell, router.ports


def render(gds, png):
    # Picture of the drawing layers, skipped where KLayout has no viewer module
    try:
        import klayout.lay as lay
    except ImportError:
        print("ota: no klayout.lay, no picture", flush=True)
        return
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    shown = {ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, METAL5, TOPMETAL1, (128, 0)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) not in shown:
            hidden = properties.dup()
            hidden.visible = False
            view.set_layer_properties(layer, hidden)
        layer.next()
    view.zoom_fit()
    view.save_image(str(png), 1600, 600)
    print(f"ota: wrote {png.relative_to(ROOT)}", flush=True)


def main():
    out_dir = ROOT / "build" / "layout"
    print("ota: drawing the kit's devices", flush=True)
    cells = draw_devices(DEVICES, out_dir, "ota")
    print("ota: placing and routing", flush=True)
    cell, ports = draw(cells)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"ota: cell is {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)

    # Label one pin of each port in a standalone copy
    top = cell.copy("ota")
    for net, pins in sorted(ports.items()):
        (px0, py0), (px1, py1) = pins[0]
        top.add(gdstk.rectangle((px0, py0), (px1, py1), layer=METAL3[0], datatype=2))
        top.add(gdstk.Label(net, ((px0 + px1) / 2, (py0 + py1) / 2), layer=METAL3[0], texttype=25))
    library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = out_dir / "ota.gds"
    library.write_gds(str(path))
    print(f"ota: wrote {path.relative_to(ROOT)} with ports {', '.join(sorted(ports))}", flush=True)
    render(path, out_dir / "ota.png")


if __name__ == "__main__":
    sys.exit(main())
