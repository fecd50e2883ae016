# Input stage layout
import argparse
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import network  # noqa: E402
import ota  # noqa: E402
from kit import METAL3, METAL4, PIN, ROOT, VIA, VIA3, VIA_PITCH, draw_devices  # noqa: E402

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

VIA_MARGIN = 0.2

# Floorplan: A2 mirrored at the bottom, the network, A1 on top
CHANNEL = 8.0
EDGE_LEFT = -10.0
EDGE_RIGHT_ROOM = 10.0
TRUNK = 2.0
STRAP = 2.0


class Placed:
    """A block's pins moved to where the block sits in the top cell."""

    def __init__(self, ports, origin, mirrored=False, height=0.0):
        self.ports = ports
        self.origin = origin
        self.mirrored = mirrored
        self.height = height

    def pin(self, name, index=0):
        (x0, y0), (x1, y1) = self.ports[name][index]
        if self.mirrored:
            y0, y1 = self.height - y1, self.height - y0
        ox, oy = self.origin
        return (x0 + ox, y0 + oy), (x1 + ox, y1 + oy)


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, x0, y0, x1, y1):
    # Fill an overlap of Metal3 and Metal4 with Via3 squares
    x0, x1 = min(x0, x1) + VIA_MARGIN, max(x0, x1) - VIA_MARGIN
    y0, y1 = min(y0, y1) + VIA_MARGIN, max(y0, y1) - VIA_MARGIN
    columns = max(1, int((x1 - x0 - VIA) / VIA_PITCH) + 1)
    rows = max(1, int((y1 - y0 - VIA) / VIA_PITCH) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2 - VIA / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2 - VIA / 2
    for column in range(columns):
        for row in range(rows):
            x = round(left + column * VIA_PITCH, 3)
            y = round(bottom + row * VIA_PITCH, 3)
            rectangle(cell, VIA3, x, y, x + VIA, y + VIA)


def label(cell, layer, name, x0, y0, x1, y1):
    rectangle(cell, (layer[0], PIN_DATATYPE), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT_DATATYPE))


def stub(cell, pin, x_end):
    # Continue a side pin on Metal3 to x_end
    (x0, y0), (x1, y1) = pin
    rectangle(cell, METAL3, min(x0, x_end), y0, max(x1, x_end), y1)
    return y0, y1


def assemble(ota_cell, ota_ports, network_cell, network_ports):
    top = gdstk.Cell("input_stage")
    (_, _), (ota_width, ota_height) = ota_cell.bounding_box()
    (_, _), (network_width, network_height) = network_cell.bounding_box()

    # Place the blocks
    network_x = round((ota_width - network_width) / 2, 2)
    network_y = ota_height + CHANNEL
    a1_y = network_y + network_height + CHANNEL
    top.add(gdstk.Reference(ota_cell, (0, ota_height), x_reflection=True))
    top.add(gdstk.Reference(network_cell, (network_x, network_y)))
    top.add(gdstk.Reference(ota_cell, (0, a1_y)))
    a1 = Placed(ota_ports, (0, a1_y))
    a2 = Placed(ota_ports, (0, 0), mirrored=True, height=ota_height)
    gain = Placed(network_ports, (network_x, network_y))
    right = ota_width + EDGE_RIGHT_ROOM

    # Bring the amplifiers' own pins to the cell's sides
    for name, block, pin, x_end in [
        ("inp", a1, "inp", EDGE_LEFT), ("trim_up", a1, "ld", EDGE_LEFT), ("inn", a2, "inp", EDGE_LEFT),
        ("a1_inn", a1, "inn", right), ("trim_down", a1, "lo", right), ("a1_out", a1, "out", right),
        ("a2_inn", a2, "inn", right), ("a2_out", a2, "out", right),
    ]:
        y0, y1 = stub(top, block.pin(pin), x_end)
        edge = x_end if x_end < 0 else x_end - PIN
        label(top, METAL3, name, edge, y0, edge + PIN, y1)

    # Join the bias pins of A1 and A2 on Metal4 trunks outside the amplifiers
    for name, x_trunk in [("vbp", EDGE_LEFT / 2), ("vbpc", ota_width + EDGE_RIGHT_ROOM / 2)]:
        x0, x1 = x_trunk - TRUNK / 2, x_trunk + TRUNK / 2
        ends = []
        for block in (a1, a2):
            y0, y1 = stub(top, block.pin(name), x0 if x_trunk < 0 else x1)
            vias(top, x0, y0, x1, y1)
            ends += [y0, y1]
        rectangle(top, METAL4, x0, min(ends), x1, max(ends))
        middle = (min(ends) + max(ends)) / 2
        label(top, METAL4, name, x0, middle - 1, x1, middle + 1)

    # Join the vdd straps of A1 (top) and A2 (bottom) on a Metal4 trunk beside the network
    (vx0, vy0), (vx1, vy1) = a2.pin("vdd")
    (wx0, wy0), (wx1, wy1) = a1.pin("vdd")
    trunk_x = network_x - 2 * TRUNK
    rectangle(top, METAL4, trunk_x - TRUNK / 2, vy0, trunk_x + TRUNK / 2, wy1)
    vias(top, trunk_x - TRUNK / 2, vy0, trunk_x + TRUNK / 2, vy1)
    vias(top, trunk_x - TRUNK / 2, wy0, trunk_x + TRUNK / 2, wy1)
    label(top, METAL3, "vdd", wx0 + 2, wy0, wx0 + 6, wy1)

    # Join the vss straps and the network's ring on Metal3 on both sides of the network
    (_, sy0), (_, sy1) = a2.pin("vss")
    (_, ty0), (_, ty1) = a1.pin("vss")
    for index, x_column in [(0, network_x / 2), (1, network_x + network_width + network_x / 2)]:
        rectangle(top, METAL3, x_column - STRAP / 2, sy0, x_column + STRAP / 2, ty1)
        (px0, py0), (px1, py1) = gain.pin("vss", index)
        rectangle(top, METAL3, min(px0, x_column), py0, max(px1, x_column), py1)
    label(top, METAL3, "vss", 2, ty0, 6, ty1)

    # Lead the network's nodes out through the channels to the right side
    lanes = {"fb1": 2.5, "o1": 5.0, "fb2": 2.5, "o2": 5.0}
    for name, upward in [("o1", True), ("fb1", True), ("o2", False), ("fb2", False)]:
        (px0, py0), (px1, py1) = gain.pin(name)
        lane = (py1 + lanes[name]) if upward else (py0 - lanes[name])
        lane0, lane1 = lane - 0.8, lane + 0.8
        rectangle(top, METAL3, px0, min(py0, lane0), px1, max(py1, lane1))
        vias(top, px0, lane0, px1, lane1)
        rectangle(top, METAL4, px0, lane0, ota_width, lane1)
        label(top, METAL4, name, ota_width - PIN, lane0, ota_width, lane1)

    return top


def render(gds, png):
    # Picture of the drawing layers at a small size
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 900)


def main():
    parser = argparse.ArgumentParser(description="Draw the input stage")
    parser.add_argument("--out", default="build/layout/input_stage.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    out = ROOT / args.out
    build = out.parent
    build.mkdir(parents=True, exist_ok=True)

    print(f"input_stage: drawing {len(ota.DEVICES) + len(network.DEVICES)} devices with the kit's PCells", flush=True)
    cells = draw_devices(ota.DEVICES + network.DEVICES, build, "input_stage")

    print("input_stage: drawing the OTA and the gain network", flush=True)
    ota_cell, ota_ports = ota.draw(cells)
    network_cell, network_ports = network.draw(cells)

    print("input_stage: placing A2, the network and A1, and joining them", flush=True)
    top = assemble(ota_cell, ota_ports, network_cell, network_ports)
    library = gdstk.Library("input_stage", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"input_stage: wrote {out.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)

    if args.png:
        render(out, ROOT / args.png)
        print(f"input_stage: wrote {args.png}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
