# Latch-up and wide-metal spacing checks
import argparse
import math
import sys
import traceback
from pathlib import Path

import klayout.db as db

# Front-end layers, as the kit's deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 256

# Wide-metal rules: name, layer, GDS layer, width above, parallel run above, space
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report(message):
    print(f"rules: {message}", flush=True)


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")

    # Check the GDS header first, because KLayout would also read other formats
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise InputError(f"{path}: unreadable ({error})") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    # Collect every shape of the hierarchy in top-cell coordinates
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return round(value / dbu)


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def circle(radius):
    # Keep the vertices on the circle, so the grown ties fall short of the exact
    # distance by less than 2 nm rather than reach beyond it
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_layers(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)
    digisub = flat_region(layout, cell, DIGISUB)

    # Derive PWell
    digisub_rim = digisub - digisub.sized(-1)
    outside_pwell = nwell + pwell_block + digisub_rim

    # Split Activ into N+ and ties
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    nplus = (nactiv - outside_pwell).merged()
    ties = (pactiv - outside_pwell).merged()
    return activ, psd, nplus, ties


# The layers follow nact_fet and ptap of the kit's deck. The deck passes a whole
# N+ shape once any part of it meets the grown ties, whereas every part beyond
# 20 um is reported here, and the ties grow by a circle instead of 0.5 um octagon steps.
def check_latchup(layout, cell):
    dbu = layout.dbu
    activ, psd, nplus, ties = latchup_layers(layout, cell)
    if nplus.is_empty():
        return [], "no N+ Activ outside NWell"
    if psd.is_empty():
        raise InputError("N+ Activ outside NWell is drawn but pSD (14/0) is not, "
                         "so no tie can be found and LU.b cannot be judged")

    # Grow the ties and keep the N+ left over
    reach = db.Region()
    if not ties.is_empty():
        reach = ties.minkowski_sum(circle(um(LATCHUP_DISTANCE, dbu)))
    far = (nplus - reach).merged()
    violations = []
    for polygon in far.each():
        box = polygon.bbox()
        violations.append(("LU.b", "Activ",
                           f"N+ beyond {LATCHUP_DISTANCE:g} um of a tie, {box_text(box, dbu)}"))
    return violations, f"{count(nplus.count(), 'N+ shape')}, {count(ties.count(), 'tie')}"


def wide_part(region, width, dbu):
    # Opening by half the width keeps only the parts wider than the width
    half = um(width / 2, dbu)
    return region.sized(-half).sized(half)


def check_spacing(layout, cell):
    dbu = layout.dbu
    ind = flat_region(layout, cell, IND)
    violations = []
    drawn = []
    for name, layer_name, layer, width, run, space in SPACING_RULES:
        metal = flat_region(layout, cell, layer)
        if metal.is_empty():
            continue
        if layer_name not in drawn:
            drawn.append(layer_name)

        # Exempt TopMetal2 inside an inductor, as the kit's deck does
        candidates = metal - ind if name == "TM2.bR" else metal
        wide = wide_part(candidates, width, dbu)
        if wide.is_empty():
            continue

        # Measure with shielding off, because a wide line's own edge lies on its
        # metal edge and would hide the space between two wide lines. The run
        # must exceed the limit, so the projection starts one grid step above it.
        pairs = metal.separation_check(
            wide, um(space, dbu), False, db.Region.Projection, None,
            um(run, dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            violations.append((name, layer_name,
                               f"space {pair.distance() * dbu:.3f} um below {space:g} um, "
                               f"{box_text(box, dbu)}"))
    note = ", ".join(drawn) if drawn else "no Metal1 to Metal5 or TopMetal2"
    return violations, note


def has_checked_layers(layout, cell):
    layers = [ACTIV] + [rule[2] for rule in SPACING_RULES]
    return any(not flat_region(layout, cell, layer).is_empty() for layer in layers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        report(f"checking {cell.name} in {args.gds}")
        if not has_checked_layers(layout, cell):
            raise InputError(f"{cell.name} contains neither Activ nor metal, so nothing can be checked")

        latchup, latchup_note = check_latchup(layout, cell)
        report(f"LU.b done ({latchup_note}), {count(len(latchup), 'violation')}")
        spacing, spacing_note = check_spacing(layout, cell)
        report(f"wide-metal spacing done ({spacing_note}), {count(len(spacing), 'violation')}")
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr, flush=True)
        return 2

    # Treat a crash as a check that did not run, never as a violation count
    except Exception:
        traceback.print_exc()
        print("rules: error: the check stopped before it finished", file=sys.stderr, flush=True)
        return 2

    # Print violations and summary
    violations = latchup + spacing
    for rule, layer_name, text in violations:
        print(f"{rule} {layer_name}: {text}")
    per_rule = {}
    for rule, _, _ in violations:
        per_rule[rule] = per_rule.get(rule, 0) + 1
    if violations:
        detail = ", ".join(f"{rule} {number}" for rule, number in per_rule.items())
        print(f"rules: {cell.name} FAILED with {count(len(violations), 'violation')} ({detail})")
        return 1
    print(f"rules: {cell.name} clean in LU.b and wide-metal spacing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
