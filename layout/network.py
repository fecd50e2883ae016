# Input stage gain network
import math
import sys

import gdstk

from kit import METAL1, METAL2, METAL3, METAL4, METAL5, PIN, ROOT, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4, draw_devices

# Unit array
PITCH = 3.0
UNIT_LENGTH = 60.5
COLUMNS = 50
GAIN_COLUMN = 26
DUMMIES = 2
HEAD_NEAR = 0.15
HEAD_FAR = 0.41
UNIT_SIDE = 0.2

# Routing grid
WIRE = 0.3
TRACKS = 2
TRACK_FIRST = 0.45
TRACK_PITCH = 0.6
TRACK_GAP = 0.5
MIDDLE = 0.8

# Substrate ring and caps
STRAP = 2.0
TAP = 1.0
OUTER_PATH = 0.65
RING_GAP = 1.45
CAP_PLATE = 27.0
EDGE_MARGIN = 0.6

CENTRE = (COLUMNS - 1) / 2


def column_x(column):
    return (column - CENTRE) * PITCH


# Vertical plan, symmetric about the channel centre at y = 0
ZONE_DEPTH = TRACK_FIRST + TRACK_PITCH * (TRACKS - 1) + WIRE / 2
INNER_EDGE = MIDDLE + 0.55 + ZONE_DEPTH
ROW2_BASE = INNER_EDGE + HEAD_FAR
ROW1_BASE = -ROW2_BASE - UNIT_LENGTH
OUTER_EDGE = ROW2_BASE + UNIT_LENGTH + HEAD_FAR
EXIT_Y = OUTER_EDGE + ZONE_DEPTH + 0.45
RING_Y0 = EXIT_Y + 0.2 + 0.6
RING_Y1 = RING_Y0 + STRAP
ISLAND_Y = RING_Y1 + 1.2
PLATE_Y0 = ISLAND_Y + 0.5 + 0.8
TOP = PLATE_Y0 + CAP_PLATE + EDGE_MARGIN

# Horizontal plan, symmetric about x = 0
ARRAY_LEFT = column_x(-DUMMIES) - 1.05 - UNIT_SIDE
OUTER_X = ARRAY_LEFT - OUTER_PATH
RING_X1 = ARRAY_LEFT - RING_GAP
RING_X0 = RING_X1 - STRAP
RIGHT = -RING_X0

ROW_TAP = round(2 * RIGHT - 1.0, 2)
SIDE_TAP = round(2 * (RING_Y0 + STRAP / 2) - 2 * TAP - 1.0, 2)

DEVICES = [
    {"name": "network_unit", "pcell": "rhigh", "params": {"w": "2.1u", "l": "60.5u", "b": "0"}},
    {"name": "network_cap", "pcell": "cmim", "params": {"w": "25.8u", "l": "25.8u"}},
    {"name": "network_tap_row", "pcell": "ptap1", "params": {"w": f"{ROW_TAP}u", "l": "1u"}},
    {"name": "network_tap_side", "pcell": "ptap1", "params": {"w": "1u", "l": f"{SIDE_TAP}u"}},
]

ROWS = (1, 2)
OTHER = {"A": "B", "B": "A", "G1": "G2", "G2": "G1"}


def row_base(row):
    return ROW1_BASE if row == 1 else ROW2_BASE


def head_edge(row, side):
    if side == "top":
        return row_base(row) + UNIT_LENGTH + HEAD_FAR
    return row_base(row) - HEAD_FAR


def head_inner(row, side):
    if side == "top":
        return row_base(row) + UNIT_LENGTH + HEAD_NEAR
    return row_base(row) - HEAD_NEAR


def outward(side):
    return 1 if side == "top" else -1


def track_y(row, side, track):
    return head_edge(row, side) + outward(side) * (TRACK_FIRST + TRACK_PITCH * track)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row_two():
    # Alternate R1b and R1a around G1
    order = []
    for column in range(COLUMNS):
        if column == GAIN_COLUMN:
            order.append("G1")
            continue
        place = column if column < GAIN_COLUMN else column - 1
        order.append("B" if place % 2 == 0 else "A")
    return order


def arrangement():
    # Turn row 2 by 180 degrees and swap R1a and R1b for row 1
    upper = row_two()
    lower = [OTHER[upper[COLUMNS - 1 - column]] for column in range(COLUMNS)]
    return {1: lower, 2: upper}


def rotate(unit):
    row, column = unit
    return (3 - row, COLUMNS - 1 - column)


def chain_a(rows):
    # Run R1a out from the centre of row 2, along row 1, and back into row 2
    upper = [c for c in range(COLUMNS) if rows[2][c] == "A"]
    lower = [c for c in range(COLUMNS) if rows[1][c] == "A"]
    left = [c for c in upper if c < GAIN_COLUMN]
    right = [c for c in upper if c > GAIN_COLUMN]
    return ([(2, c) for c in reversed(left)] + [(1, c) for c in lower]
            + [(2, c) for c in reversed(right)])


def flip(side):
    return "bottom" if side == "top" else "top"


def walk(units, first_side):
    # List the heads in chain order, entering each new row from the channel
    heads = []
    side = first_side
    for index, unit in enumerate(units):
        if index and unit[0] != units[index - 1][0]:
            side = "top" if unit[0] == 1 else "bottom"
        heads.append(((unit[0], unit[1], side), (unit[0], unit[1], flip(side))))
        side = flip(side)
    return heads


def netlist():
    # Join the heads into the schematic's nets
    rows = arrangement()
    units_a = chain_a(rows)
    units_b = [rotate(u) for u in units_a]
    heads_a = walk(units_a, "top")
    heads_b = walk(units_b, "bottom")
    gain1 = (2, rows[2].index("G1"))
    gain2 = (1, rows[1].index("G2"))

    nets = {"o1": [heads_a[0][0]], "o2": [heads_b[0][0]]}
    for name, heads in (("a", heads_a), ("b", heads_b)):
        for index in range(len(heads) - 1):
            nets[f"r1{name}{index + 1}"] = [heads[index][1], heads[index + 1][0]]
    nets["fb1"] = [heads_a[-1][1], (*gain1, "top")]
    nets["rgm"] = [(*gain1, "bottom"), (*gain2, "top")]
    nets["fb2"] = [heads_b[-1][1], (*gain2, "bottom")]

    if heads_a[-1][1][2] != "top" or heads_b[-1][1][2] != "bottom":
        raise RuntimeError("network: the chains do not end beside the Rg units")
    return rows, nets


def channel_side(head):
    row, _, side = head
    return (row == 1 and side == "top") or (row == 2 and side == "bottom")


def classify(nets):
    # Sort nets into links beside one row end, channel crossings and detours round a row end
    links, crossings, detours = {}, [], []
    for name, heads in nets.items():
        zones = {(h[0], h[2]) for h in heads}
        if len(zones) == 1:
            links[name] = heads
        elif all(channel_side(h) for h in heads):
            crossings.append((name, heads))
        else:
            detours.append((name, heads))
    return links, crossings, detours


def assign_tracks(spans, reverse):
    # Pack spans onto tracks greedily from one end of the row
    ends = []
    tracks = {}
    sign = -1 if reverse else 1
    order = sorted(spans.items(), key=lambda item: sign * item[1][1 if reverse else 0])
    for name, (x0, x1) in order:
        near, far = (x1, x0) if reverse else (x0, x1)
        for index, end in enumerate(ends):
            if sign * (near - end) > TRACK_GAP:
                ends[index] = far
                tracks[name] = index
                break
        else:
            tracks[name] = len(ends)
            ends.append(far)
    if len(ends) > TRACKS:
        raise RuntimeError(f"network: {len(ends)} tracks needed, {TRACKS} drawn")
    return tracks


def stub(cell, row, column, side, y):
    # Run Metal1 from a head out to a Via1 at y
    x = column_x(column)
    box(cell, METAL1, x - WIRE / 2, head_inner(row, side), x + WIRE / 2, y + outward(side) * 0.2)
    square(cell, VIA1, x, y, VIA)


def draw_links(cell, links, detours):
    # Collect the Metal2 spans of each row end
    zones = {}
    for name, heads in links.items():
        if len(heads) < 2:
            continue
        zone = (heads[0][0], heads[0][2])
        xs = [column_x(h[1]) for h in heads]
        zones.setdefault(zone, {})[name] = (min(xs) - 0.2, max(xs) + 0.2)
    for name, heads in detours:
        start = next(h for h in heads if not channel_side(h))
        x = column_x(start[1])
        far = OUTER_X if x < 0 else -OUTER_X
        zones.setdefault((start[0], start[2]), {})[name] = (min(x, far) - 0.2, max(x, far) + 0.2)

    # Fill row 1 from the right, so that its tracks are those of row 2 turned by 180 degrees
    placed = {}
    for (row, side), spans in zones.items():
        for name, track in assign_tracks(spans, reverse=row == 1).items():
            y = track_y(row, side, track)
            x0, x1 = spans[name]
            box(cell, METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2)
            placed[name] = y

    # Drop Metal1 stubs from the tracks to the heads
    for name, heads in links.items():
        if name in placed:
            for row, column, side in heads:
                stub(cell, row, column, side, placed[name])
    return placed


def draw_crossings(cell, crossings):
    # Cross the channel in Metal1, jogging on the level that the detour at that end leaves free
    for name, heads in crossings:
        upper = next(h for h in heads if h[0] == 2)
        lower = next(h for h in heads if h[0] == 1)
        xu, xl = column_x(upper[1]), column_x(lower[1])
        if name == "rgm":
            level = 0.0
        else:
            level = MIDDLE if xu < 0 else -MIDDLE
        box(cell, METAL1, xu - WIRE / 2, head_inner(*upper[::2]), xu + WIRE / 2, level - WIRE / 2)
        x0, x1 = sorted((xu, xl))
        box(cell, METAL1, x0 - WIRE / 2, level - WIRE / 2, x1 + WIRE / 2, level + WIRE / 2)
        box(cell, METAL1, xl - WIRE / 2, level + WIRE / 2, xl + WIRE / 2, head_inner(*lower[::2]))


def draw_detours(cell, detours, placed):
    # Run Metal2 past the dummies into the channel, then Metal1 to the head
    for name, heads in detours:
        start = next(h for h in heads if not channel_side(h))
        end = next(h for h in heads if channel_side(h))
        stub(cell, start[0], start[1], start[2], placed[name])
        x = column_x(start[1])
        far = OUTER_X if x < 0 else -OUTER_X
        level = -MIDDLE if end[0] == 1 else MIDDLE
        y0, y1 = sorted((placed[name], level))
        box(cell, METAL2, far - WIRE / 2, y0 - WIRE / 2, far + WIRE / 2, y1 + WIRE / 2)
        xe = column_x(end[1])
        x0, x1 = sorted((far, xe))
        box(cell, METAL2, x0 - 0.2, level - WIRE / 2, x1 + 0.2, level + WIRE / 2)
        stub(cell, end[0], end[1], end[2], level)


def draw_dummies(cell):
    # Tie both heads of every dummy to the ring
    for column in [*range(-DUMMIES, 0), *range(COLUMNS, COLUMNS + DUMMIES)]:
        x = column_x(column)
        box(cell, METAL1, x - 0.5, head_inner(2, "top"), x + 0.5, RING_Y0 + 0.5)
        box(cell, METAL1, x - 0.5, head_inner(1, "bottom"), x + 0.5, -RING_Y0 - 0.5)
    for row, side in ((2, "bottom"), (1, "top")):
        y0, y1 = sorted((head_inner(row, side), head_edge(row, side) + outward(side) * 0.1))
        inner = column_x(-1) + 1.03
        box(cell, METAL1, RING_X1 - 0.5, y0, inner, y1)
        box(cell, METAL1, -inner, y0, -RING_X1 + 0.5, y1)


def via_row(cell, layer, x0, y0, x1, y1, pitch=0.5):
    # Fill a strap with two lines of vias
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.6) / pitch) + 1
    start = (length - (count - 1) * pitch) / 2
    for index in range(count):
        for offset in (-0.45, 0.45):
            if horizontal:
                square(cell, layer, x0 + start + index * pitch, (y0 + y1) / 2 + offset, VIA)
            else:
                square(cell, layer, (x0 + x1) / 2 + offset, y0 + start + index * pitch, VIA)


def draw_ring(cell, cells):
    # Surround the array with substrate ties under Metal1 and Metal2, with Metal3 on the sides
    for y in (RING_Y0, -RING_Y1):
        cell.add(gdstk.Reference(cells["network_tap_row"], (RING_X0 + 0.5, y + (STRAP - TAP) / 2)))
        box(cell, METAL1, RING_X0, y, RIGHT, y + STRAP)
        box(cell, METAL2, RING_X0, y, RIGHT, y + STRAP)
        via_row(cell, VIA1, RING_X0 + 0.3, y, RIGHT - 0.3, y + STRAP)
    for x in (RING_X0, -RING_X1):
        cell.add(gdstk.Reference(cells["network_tap_side"], (x + (STRAP - TAP) / 2, -SIDE_TAP / 2)))
        box(cell, METAL1, x, -RING_Y0, x + STRAP, RING_Y0)
        box(cell, METAL2, x, -RING_Y0, x + STRAP, RING_Y0)
        box(cell, METAL3, x, -RING_Y1, x + STRAP, RING_Y1)
        via_row(cell, VIA1, x, -RING_Y0 + 0.3, x + STRAP, RING_Y0 - 0.3)
        via_row(cell, VIA2, x, -RING_Y1 + 0.3, x + STRAP, RING_Y1 - 0.3)


def draw_cap_side(cells, top_plate, bottom_plate):
    # Take o1 and fb1 up to Metal3 and on to the top edge
    x_top, x_bottom = column_x(top_plate), column_x(bottom_plate)
    shapes = gdstk.Cell("side")

    for x in (x_top, x_bottom):
        square(shapes, METAL2, x, EXIT_Y, 0.4)
        square(shapes, VIA2, x, EXIT_Y, VIA)
        box(shapes, METAL3, x - WIRE / 2, EXIT_Y - 0.2, x + WIRE / 2, TOP)
        box(shapes, METAL3, x - PIN / 2, TOP - PIN, x + PIN / 2, TOP)

    # Reach the top plate (o1) through a Metal5 island and TopVia1
    square(shapes, VIA3, x_top, ISLAND_Y, VIA)
    square(shapes, METAL4, x_top, ISLAND_Y, 0.4)
    square(shapes, VIA4, x_top, ISLAND_Y, VIA)
    square(shapes, METAL5, x_top, ISLAND_Y, 1.0)
    square(shapes, TOPVIA1, x_top, ISLAND_Y, 0.42)
    plate_x0 = -CAP_PLATE / 2 + 0.6
    mim_y0 = PLATE_Y0 + 0.6
    box(shapes, TOPMETAL1, x_top - 1.0, ISLAND_Y - 0.75, x_top + 1.0, mim_y0 + 1.3)

    # Reach the bottom plate (fb1) from below
    square(shapes, VIA3, x_bottom, PLATE_Y0 + 1.5, VIA)
    square(shapes, METAL4, x_bottom, PLATE_Y0 + 1.5, 0.4)
    square(shapes, VIA4, x_bottom, PLATE_Y0 + 1.5, VIA)

    shapes.add(gdstk.Reference(cells["network_cap"], (plate_x0, mim_y0)))
    return shapes


def draw(cells):
    # Drop the kit's labels, because they would name nets in every parent
    for device in cells.values():
        device.remove(*device.labels)

    rows, nets = netlist()
    cell = gdstk.Cell("input_network")

    # Place the units and dummies
    for row in ROWS:
        for column in range(-DUMMIES, COLUMNS + DUMMIES):
            origin = (column_x(column) - 1.05, row_base(row))
            cell.add(gdstk.Reference(cells["network_unit"], origin))

    # Route the chains
    links, crossings, detours = classify(nets)
    placed = draw_links(cell, links, detours)
    draw_crossings(cell, crossings)
    draw_detours(cell, detours, placed)
    draw_dummies(cell)
    draw_ring(cell, cells)

    # Lead o1 and fb1 to Cf1 above row 2, and o2 and fb2 to Cf2 below row 1
    o1 = nets["o1"][0]
    fb1 = next(h for h in nets["fb1"] if rows[2][h[1]] == "G1")
    for head in (o1, fb1):
        stub(cell, head[0], head[1], head[2], EXIT_Y)
    for head in (nets["o2"][0], next(h for h in nets["fb2"] if rows[1][h[1]] == "G2")):
        stub(cell, head[0], head[1], head[2], -EXIT_Y)
    upper = draw_cap_side(cells, o1[1], fb1[1])
    for item in upper.polygons:
        cell.add(item.copy(), item.copy().rotate(math.pi))
    for reference in upper.references:
        cell.add(gdstk.Reference(reference.cell, reference.origin))
        cell.add(gdstk.Reference(reference.cell, (-reference.origin[0], -reference.origin[1]),
                                 rotation=math.pi))

    # Move the lower-left corner to the origin
    shift = (RIGHT, TOP)
    for item in cell.polygons:
        item.translate(shift)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + shift[0], reference.origin[1] + shift[1])

    def pin(x, y0, y1):
        return ((x - PIN / 2 + RIGHT, y0 + TOP), (x + PIN / 2 + RIGHT, y1 + TOP))

    def side_pin(x0):
        return ((x0 + RIGHT, -PIN / 2 + TOP), (x0 + STRAP + RIGHT, PIN / 2 + TOP))

    ports = {
        "vss": [side_pin(RING_X0), side_pin(-RING_X1)],
        "o1": [pin(column_x(o1[1]), TOP - PIN, TOP)],
        "fb1": [pin(column_x(fb1[1]), TOP - PIN, TOP)],
        "fb2": [pin(-column_x(fb1[1]), -TOP, -TOP + PIN)],
        "o2": [pin(-column_x(o1[1]), -TOP, -TOP + PIN)],
    }
    return cell, ports


def draw_order():
    # Name every unit for the printout
    rows = arrangement()
    names = {}
    for index, unit in enumerate(chain_a(rows)):
        names[unit] = f"a{index + 1}"
        names[rotate(unit)] = f"b{index + 1}"
    text = {}
    for row in ROWS:
        line = ["D"] * DUMMIES
        for column in range(COLUMNS):
            line.append(names.get((row, column), rows[row][column].lower()))
        text[row] = " ".join(line + ["D"] * DUMMIES)
    return text


def main():
    build = ROOT / "build/layout"
    build.mkdir(parents=True, exist_ok=True)
    out = build / "network.gds"

    # Generate and read the devices
    print(f"network: drawing {len(DEVICES)} devices with the kit's PCells", flush=True)
    cells = draw_devices(DEVICES, build, "network")

    print("network: drawing the array, the ring and the caps", flush=True)
    cell, ports = draw(cells)

    # Label one pin of each port on Metal3
    for name, rectangles in ports.items():
        (x0, y0), (x1, y1) = rectangles[0]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=30, datatype=2))
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=30, texttype=25))

    # Write the cell with its devices
    result = gdstk.Library("network", unit=1e-6, precision=1e-9)
    result.add(cell, *cell.dependencies(True))
    result.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"network: {out.relative_to(ROOT)} written, {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)
    for row, line in sorted(draw_order().items(), reverse=True):
        print(f"network: row {row}: {line}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
