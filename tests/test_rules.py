"""Latch-up and wide-metal spacing check tests"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

BOX = re.compile(r"\((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\) um")


def report(message):
    print(f"rules test: {message}", flush=True)


def rectangle(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def tie(cell, x1, y1, x2, y2):
    rectangle(cell, ACTIV, x1, y1, x2, y2)
    rectangle(cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def write(tmp_path, library, name="case.gds"):
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def flat(tmp_path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    for layer, *box in shapes:
        rectangle(cell, layer, *box)
    return write(tmp_path, library)


def run(path, *options):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options],
        capture_output=True, text=True, timeout=60)
    report(f"{Path(path).name} {' '.join(options)}: exit {result.returncode}")
    return result


def violations(result):
    lines = [line for line in result.stdout.splitlines() if not line.startswith("rules:")]
    found = []
    for line in lines:
        rule = line.split()[0]
        box = tuple(float(value) for value in BOX.search(line).groups())
        found.append((rule, box))
    return found


def rules(result):
    return sorted(rule for rule, _ in violations(result))


# LU.b

def test_latchup_passes_within_reach(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    tie(cell, -2, 0, -1, 2)
    rectangle(cell, ACTIV, 0, 0, 18, 2)

    # Place a PMOS and an n-well tap far away, which need no tie
    rectangle(cell, NWELL, 100, -5, 110, 5)
    rectangle(cell, ACTIV, 102, 0, 104, 2)
    rectangle(cell, PSD, 101.9, -0.1, 104.1, 2.1)
    rectangle(cell, ACTIV, 106, 0, 108, 2)

    result = run(write(tmp_path, library))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clean" in result.stdout


def test_latchup_reports_the_far_part(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    tie(cell, -2, 0, -1, 2)
    rectangle(cell, ACTIV, 0, 0, 30, 2)

    result = run(write(tmp_path, library))
    assert result.returncode == 1
    [(rule, box)] = violations(result)
    assert rule == "LU.b"
    assert box == pytest.approx((19.0, 0.0, 30.0, 2.0), abs=0.01)


@pytest.mark.parametrize("corner, expected", [(14, 0), (15, 1)])
def test_latchup_distance_is_euclidean(tmp_path, corner, expected):
    # Far corner at 19.8 um or 21.2 um from the tie, within 20 um on each axis
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    tie(cell, 0, 0, 1, 1)
    rectangle(cell, ACTIV, corner, corner, corner + 1, corner + 1)

    result = run(write(tmp_path, library))
    assert result.returncode == expected
    assert rules(result) == ["LU.b"] * expected


def test_latchup_ignores_pplus_inside_nwell(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    rectangle(cell, ACTIV, 0, 0, 2, 2)
    rectangle(cell, NWELL, 3, -2, 9, 4)
    rectangle(cell, ACTIV, 4, 0, 6, 2)
    rectangle(cell, PSD, 3.9, -0.1, 6.1, 2.1)
    tie(cell, 40, 0, 41, 2)

    result = run(write(tmp_path, library))
    assert result.returncode == 1
    assert rules(result) == ["LU.b"]


def test_latchup_without_psd_cannot_be_judged(tmp_path):
    path = flat(tmp_path, [(ACTIV, 0, 0, 2, 2)])
    result = run(path)
    assert result.returncode == 2
    assert "pSD" in result.stderr


# Wide-metal spacing

PASSING = {
    "metal1 line of 0.3 um is not wide": [
        (METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 0.7)],
    "metal2 at the limit and short runs": [
        (METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.74, 5, 0.94),
        (METAL2, 10, 0, 11, 0.5), (METAL2, 8, 0.72, 14, 0.92),
        (METAL2, 20, 0, 21, 0.2), (METAL2, 20, 0.41, 21, 0.61)],
    "metal2 wide and long at 0.6 um": [
        (METAL2, 0, 0, 20, 11), (METAL2, 0, 11.6, 20, 22.6)],
    "topmetal2 run of 50 um": [
        (TOPMETAL2, 0, 0, 50, 6), (TOPMETAL2, 0, 8, 50, 10)],
    "topmetal2 inside an inductor": [
        (TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 8, 60, 10), (IND, -1, -1, 61, 6.5)],
}

FAILING = {
    "metal1 line of 0.31 um": (
        [(METAL1, 0, 0, 5, 0.31), (METAL1, 0, 0.52, 5, 0.72)], ["M1.e"]),
    "metal2 narrow beside wide": (
        [(METAL2, 0, 0, 2, 0.4), (METAL2, 0, 0.63, 2, 0.83)], ["M2.e"]),
    "metal2 two wide lines": (
        [(METAL2, 0, 0, 2, 0.5), (METAL2, 0, 0.72, 2, 1.22)], ["M2.e"]),
    "metal2 wide and long": (
        [(METAL2, 0, 0, 20, 11), (METAL2, 0, 11.5, 20, 22.5)], ["M2.f"]),
    "topmetal2 wide and long": (
        [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)], ["TM2.bR"]),
}


@pytest.mark.parametrize("name", PASSING)
def test_spacing_passes(tmp_path, name):
    result = run(flat(tmp_path, PASSING[name]))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name", FAILING)
def test_spacing_fails(tmp_path, name):
    shapes, expected = FAILING[name]
    result = run(flat(tmp_path, shapes))
    assert result.returncode == 1
    assert rules(result) == expected


def test_spacing_place_is_the_gap(tmp_path):
    result = run(flat(tmp_path, FAILING["metal2 narrow beside wide"][0]))
    [(_, box)] = violations(result)
    assert box == pytest.approx((0.0, 0.4, 2.0, 0.63), abs=0.001)


# Hierarchy

def test_rotated_reference_is_flattened(tmp_path):
    library = gdstk.Library()
    line = library.new_cell("WIDE")
    rectangle(line, METAL2, 0, 1, 5, 2)
    top = library.new_cell("TOP")
    rectangle(top, METAL2, -2.4, 0, -2.2, 5)

    # Rotated by 90 degrees, the wide line lands at x from -2 to -1
    top.add(gdstk.Reference(line, (0, 0), rotation=1.5707963267948966))

    result = run(write(tmp_path, library))
    assert result.returncode == 1
    [(rule, box)] = violations(result)
    assert rule == "M2.e"
    assert box == pytest.approx((-2.2, 0.0, -2.0, 5.0), abs=0.001)


def test_mirrored_array_is_flattened(tmp_path):
    library = gdstk.Library()
    device = library.new_cell("NMOS")
    rectangle(device, ACTIV, 0, 1, 2, 3)
    top = library.new_cell("TOP")
    tie(top, -2, -3, -1, -1)

    # Mirrored about x, the rows land below the axis, and the fourth column is out of reach
    top.add(gdstk.Reference(device, (0, 0), x_reflection=True, columns=4, rows=1, spacing=(6, 0)))

    result = run(write(tmp_path, library))
    assert result.returncode == 1
    [(rule, box)] = violations(result)
    assert rule == "LU.b"
    assert box[2] == pytest.approx(20.0, abs=0.01)
    assert box[1] == pytest.approx(-3.0, abs=0.01)


# Inputs that cannot be checked

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2


def test_truncated_file(tmp_path):
    path = flat(tmp_path, FAILING["metal2 narrow beside wide"][0])
    path.write_bytes(path.read_bytes()[:-40])
    result = run(path)
    assert result.returncode == 2


def test_several_top_cells_need_a_choice(tmp_path):
    library = gdstk.Library()
    clean = library.new_cell("CLEAN")
    rectangle(clean, METAL2, 0, 0, 2, 0.2)
    faulty = library.new_cell("FAULTY")
    for box in FAILING["metal2 narrow beside wide"][0]:
        rectangle(faulty, *box)
    path = write(tmp_path, library)

    assert run(path).returncode == 2
    assert run(path, "--cell", "CLEAN").returncode == 0
    assert run(path, "--cell", "FAULTY").returncode == 1
    assert run(path, "--cell", "ABSENT").returncode == 2


def test_empty_cell(tmp_path):
    library = gdstk.Library()
    library.new_cell("TOP")
    result = run(write(tmp_path, library))
    assert result.returncode == 2
