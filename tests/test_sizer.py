"""gm/ID sizer tests"""

import io
import math
from pathlib import Path

import pytest

from nukiva import sizer

CASES = Path(__file__).resolve().parent / "cases"
RISING = CASES / "sizer_rising.csv"
FALLING = CASES / "sizer_falling.csv"


def report(message):
    print(f"sizer test: {message}", flush=True)


# Two-stage Miller procedure

def test_worked_example_for_4_pf():
    load = 4e-12

    cc = sizer.miller_cc(load, step_f=1e-12)
    report(f"Cc = {cc * 1e12:.2f} pF for CL = 4 pF")
    assert 0.22 * load == pytest.approx(0.88e-12)
    assert cc == pytest.approx(1e-12)
    assert sizer.miller_cc(load, step_f=0.1e-12) == pytest.approx(0.9e-12)

    gm1 = sizer.gm1_for_gbw(22e6, cc)
    report(f"gm1 = {gm1 * 1e6:.2f} uS for 22 MHz")
    assert round(gm1 * 1e6, 1) == 138.2

    gm6 = sizer.gm6_for_phase_margin(138.2e-6, load, cc)
    report(f"gm6 = {gm6 * 1e6:.2f} uS")
    assert gm6 * 1e6 == pytest.approx(1216.16, abs=0.01)


# Lookup on the synthetic tables

def test_lookup_on_a_table_length():
    table = sizer.load_table(RISING)
    gm_gds, id_w = table.at(18, 1.0)
    report(f"gm/gds = {gm_gds:.3f}, ID/W = {id_w:.4e} A/um at gm/ID = 18, L = 1 um")
    assert gm_gds == pytest.approx(65.0, rel=1e-4)
    assert id_w == pytest.approx(4.8e-7, rel=1e-4)


def test_lookup_between_lengths():
    table = sizer.load_table(RISING)
    gm_gds, id_w = table.at(18, math.sqrt(2))
    report(f"gm/gds = {gm_gds:.3f}, ID/W = {id_w:.4e} A/um at L = 1.41 um")
    assert gm_gds == pytest.approx(75.0, rel=1e-4)
    assert id_w == pytest.approx(4.2e-7, rel=1e-4)


def test_lookup_out_of_range_fails():
    table = sizer.load_table(RISING)
    with pytest.raises(sizer.TableError, match="out of range"):
        table.at(29, 1.0)
    with pytest.raises(sizer.TableError, match="outside"):
        table.at(18, 5.0)


# Shortest-L choice

@pytest.mark.parametrize("path, bound, length, width", [
    (RISING, 60, 1.0, 2.5),
    (RISING, 75, 2.0, 3.34),
    (RISING, 110, 4.0, 5.0),
    (FALLING, 60, 0.5, 2.0),
    (FALLING, 100, 0.5, 2.0),
])
def test_shortest_length_meeting_the_bound(path, bound, length, width):
    table = sizer.load_table(path)
    sizing = sizer.size_transistor(table, 1e-6, 20, bound)
    report(f"{path.name}, gm/gds >= {bound}: L = {sizing.l_um} um, "
           f"W = {sizing.w_um} um")
    assert sizing.l_um == length
    assert sizing.w_um == pytest.approx(width, abs=1e-9)
    assert sizing.gm_gds >= bound
    assert sizing.meets_gain


@pytest.mark.parametrize("path", [RISING, FALLING])
def test_no_length_meets_the_bound(path):
    table = sizer.load_table(path)
    with pytest.raises(sizer.SizingError, match="no L up to 4 um"):
        sizer.size_transistor(table, 1e-6, 20, 111)


@pytest.mark.parametrize("path, length", [(RISING, 4.0), (FALLING, 0.5)])
def test_best_gain_fallback(path, length):
    sizing = sizer.size_for_best_gain(sizer.load_table(path), 1e-6, 20)
    report(f"{path.name}: best gm/gds {sizing.gm_gds:.1f} at L = {sizing.l_um} um")
    assert sizing.l_um == length
    assert sizing.gm_gds == pytest.approx(110.0, rel=1e-4)
    assert not sizing.meets_gain


def test_width_for_area():
    assert sizer.fingers_for_area(700, 10.0) == (70.0, 7)
    assert sizer.fingers_for_area(400, 3.0) == (133.42, 14)
    assert sizer.fingers(9.99) == 1
    assert sizer.fingers(10.01) == 2


def test_stage_gains():
    def device(name, current, gm_id, gm_gds):
        sizing = sizer.Sizing("sg13_lv_nmos", current, gm_id, 1.0, 1.0, gm_gds, 1e-7)
        return (None, sizing, None)

    # Give each device of a stage different gm/gds to catch a swapped term
    results = {
        "M1/M2": device("M1/M2", 0.5e-6, 25, 80),
        "M6": device("M6", 1.5e-6, 25, 50),
        "M7": device("M7", 1.5e-6, 10, 20),
    }
    first, second = sizer.stage_gains(results)
    report(f"stage gains {first:.2f} and {second:.2f}")
    assert first == pytest.approx(80)
    assert second == pytest.approx(37.5e-6 / (37.5e-6 / 50 + 6 * 15e-6 / 20))


def test_ota_table_names_the_short_device():
    table = sizer.load_table(RISING)
    out = io.StringIO()
    short = sizer.print_ota({device: table for device in sizer.DEVICES}, out=out)
    text = out.getvalue()
    report(f"devices short of their bound: {short}")
    assert short == ["M5"]
    assert "M5: no L up to 4 um meets gm/gds >= 100" in text
    assert "first stage gm1/gds2" in text


# Bad tables

def write_variant(tmp_path, edit):
    lines = RISING.read_text().splitlines()
    path = tmp_path / "sg13_lv_nmos.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_missing_table(tmp_path):
    with pytest.raises(sizer.TableError, match="not found"):
        sizer.load_table(tmp_path / "sg13_lv_nmos.csv")
    with pytest.raises(sizer.TableError, match="not found"):
        sizer.load_tables(tmp_path)


def test_empty_table(tmp_path):
    path = tmp_path / "sg13_lv_nmos.csv"
    path.write_text("")
    with pytest.raises(sizer.TableError, match="empty"):
        sizer.load_table(path)


def test_garbled_table(tmp_path):
    def garble(lines):
        lines[5] = lines[5].replace(",", ";x", 3)
        return lines

    with pytest.raises(sizer.TableError, match=r"sg13_lv_nmos.csv:6"):
        sizer.load_table(write_variant(tmp_path, garble))


def test_non_numeric_value(tmp_path):
    def spoil(lines):
        cells = lines[4].split(",")
        cells[6] = "n/a"
        lines[4] = ",".join(cells)
        return lines

    with pytest.raises(sizer.TableError, match="not a number"):
        sizer.load_table(write_variant(tmp_path, spoil))


def test_missing_column(tmp_path):
    def drop_gain(lines):
        return [",".join(line.split(",")[:6] + line.split(",")[7:])
                if not line.startswith("#") else line for line in lines]

    with pytest.raises(sizer.TableError, match="missing column.*gm_gds"):
        sizer.load_table(write_variant(tmp_path, drop_gain))


def test_length_axis_out_of_order(tmp_path):
    def swap_lengths(lines):
        header, rows = lines[:2], lines[2:]
        return header + rows[7:14] + rows[:7] + rows[14:]

    with pytest.raises(sizer.TableError, match="L axis is not increasing"):
        sizer.load_table(write_variant(tmp_path, swap_lengths))


def test_gm_id_axis_out_of_order(tmp_path):
    def swap_rows(lines):
        lines[3], lines[4] = lines[4], lines[3]
        return lines

    with pytest.raises(sizer.TableError, match="not increasing|not decreasing"):
        sizer.load_table(write_variant(tmp_path, swap_rows))


# Real table from ngspice

def test_ngspice_table_is_sane(tmp_path):
    lengths = (0.5, 2.0)
    path = sizer.build_table("sg13_lv_nmos", tmp_path, lengths=lengths,
                             run_dir=tmp_path / "run")
    table = sizer.load_table(path)
    assert table.lengths == list(lengths)

    for curve in table.curves:
        report(f"L = {curve.l_um} um: gm/ID {curve.gm_id.max():.1f} to "
               f"{curve.gm_id.min():.2f} /V, ID/W up to {curve.id_w.max() * 1e6:.1f} uA/um")
        assert 20 < curve.gm_id.max() < 35
        assert (curve.id_w[1:] > curve.id_w[:-1]).all()

    # Check the moderate-inversion rows against hand limits
    rows = [line.split(",") for line in path.read_text().splitlines()
            if line and not line.startswith(("#", "l_um"))]
    moderate = [row for row in rows if float(row[1]) <= 0.6]
    assert len(moderate) > 50
    for row in moderate:
        gm_id = float(row[5])
        assert 2 < gm_id < 35
        assert gm_id == pytest.approx(float(row[3]) / float(row[2]), rel=1e-4)
        assert float(row[7]) == pytest.approx(float(row[2]) / 10, rel=1e-4)

    # Compare gm with the slope of ID against VGS
    for curve_rows in ([row for row in moderate if float(row[0]) == length]
                       for length in lengths):
        vgs = [float(row[1]) for row in curve_rows]
        drain = [float(row[2]) for row in curve_rows]
        for k in range(1, len(curve_rows) - 1):
            slope = (drain[k + 1] - drain[k - 1]) / (vgs[k + 1] - vgs[k - 1])
            assert float(curve_rows[k][3]) == pytest.approx(slope, rel=0.01)

    # Check that the longer device has the higher intrinsic gain
    short, long = (table.at(15, length)[0] for length in lengths)
    report(f"gm/gds at gm/ID = 15: {short:.1f} at 0.5 um, {long:.1f} at 2 um")
    assert 10 < short < long < 200
