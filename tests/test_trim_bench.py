"""Trim bench measurement tests"""

import math
from pathlib import Path

import pytest

from nukiva import trim_bench
from nukiva.trim_bench import (BenchError, Settings, analysis_temperature, check_trim_step, code_levels,
                               deck_lines, direct_operating_point, input_referred, measured_gain,
                               parse_environment, parse_number, sensor_temperature, worst_offset)


def test_code_levels_are_twos_complement():
    print("checking pin levels for codes +1, -1, -128 and +85")
    assert code_levels(1, 1.2) == {**{f"trim{bit}": 0.0 for bit in range(1, 8)}, "trim0": 1.2}
    assert set(code_levels(-1, 1.2).values()) == {1.2}
    levels = code_levels(-128, 1.08)
    assert levels["trim7"] == 1.08 and sum(levels.values()) == pytest.approx(1.08)
    levels = code_levels(85, 1.0)
    assert [levels[f"trim{bit}"] for bit in range(7, -1, -1)] == [0, 1, 0, 1, 0, 1, 0, 1]
    with pytest.raises(BenchError):
        code_levels(128, 1.2)


def test_gain_from_two_readings():
    assert measured_gain(0.1, -0.1, 1e-3) == pytest.approx(100.0)
    assert measured_gain(0.1 + 0.02, -0.1 + 0.02, 1e-3) == pytest.approx(100.0)
    assert measured_gain(0.099, -0.095, 1e-3) == pytest.approx(97.0)


@pytest.mark.parametrize("plus, minus", [(-0.1, 0.1), (0.02, -0.02), (0.5, -0.5), (None, 0.1), (math.nan, 0.1)])
def test_gain_rejects_swapped_or_garbled_readings(plus, minus):
    with pytest.raises(BenchError):
        measured_gain(plus, minus, 1e-3)


def test_input_referred_offset():
    assert input_referred(4.2e-3, 100.0) == pytest.approx(42e-6)
    assert input_referred(-4.2e-3, 105.0) == pytest.approx(-40e-6)
    for reading, gain in [(None, 100.0), (math.nan, 100.0), (1e-3, 0.0), (1e-3, -100.0), (1e-3, None)]:
        with pytest.raises(BenchError):
            input_referred(reading, gain)


def test_worst_offset_in_both_orders():
    offsets = {0.0: -120e-6, 27.0: 20e-6, 70.0: 90e-6}
    assert worst_offset(offsets) == (0.0, -120e-6)
    assert worst_offset(dict(reversed(list(offsets.items())))) == (0.0, -120e-6)
    offsets = {0.0: 30e-6, 27.0: -10e-6, 70.0: -150e-6}
    assert worst_offset(offsets) == (70.0, -150e-6)
    assert worst_offset(dict(reversed(list(offsets.items())))) == (70.0, -150e-6)


def test_worst_offset_rejects_missing_values():
    with pytest.raises(BenchError):
        worst_offset({})
    with pytest.raises(BenchError):
        worst_offset({0.0: 1e-6, 70.0: None})
    with pytest.raises(BenchError):
        worst_offset({0.0: 1e-6, 70.0: math.nan})


def test_thermometer():
    assert sensor_temperature(1.0) == pytest.approx(27.0)
    assert sensor_temperature(1.43) == pytest.approx(70.0)
    assert sensor_temperature(0.73) == pytest.approx(0.0)
    with pytest.raises(BenchError):
        sensor_temperature(math.nan)


def test_analysis_temperature_parse():
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "Note: Starting dynamic gmin stepping",
             "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000"]
    assert analysis_temperature(lines) == 70.0
    with pytest.raises(BenchError):
        analysis_temperature(["No. of Data Rows : 1"])


def test_parse_number():
    assert parse_number("SIGNOFF_VDD", "1.08") == 1.08
    for text in (None, "", "  ", "1.2V", "nan", "inf"):
        with pytest.raises(BenchError):
            parse_number("SIGNOFF_VDD", text)


def test_parse_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.32", "SIGNOFF_CORNER": "fast"}
    settings = parse_environment(environment)
    assert settings.vdd == 1.32 and settings.corner == "fast"

    for name, value in [("SIGNOFF_VDD", "garbled"), ("SIGNOFF_VDD", "12"), ("SIGNOFF_HEADER", ""),
                        ("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))]:
        with pytest.raises(BenchError):
            parse_environment({**environment, name: value})
    with pytest.raises(BenchError):
        parse_environment({key: value for key, value in environment.items() if key != "SIGNOFF_DIR"})


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_trim_step_check():
    # Expect 64 LSB of 70 uV at a gain of 100, 448 mV, and accept half of it
    assert check_trim_step([(0, 0.01), (-64, -0.438)]) == pytest.approx(0.448)
    assert check_trim_step([(0, -0.2), (64, 0.1)]) == pytest.approx(0.3)
    for log in ([(0, 0.01), (-64, 0.0)], [(0, 0.01), (-64, 0.3)], [(0, -0.2), (64, -0.3)],
                [(0, 0.0), (64, 0.2)], [(0, 0.01)], [(-64, 0.1)], [(0, 0.0), (64, math.nan)]):
        with pytest.raises(BenchError):
            check_trim_step(log)


def test_operating_point_by_gmin_stepping_is_accepted():
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed"]
    assert direct_operating_point(lines) is None


def test_operating_point_by_transient_fallback_is_refused():
    print("checking that a transient operating point stops the bench")
    lines = ["Warning: source stepping failed",
             "Note: Transient op started",
             "Note: Transient op finished successfully"]
    with pytest.raises(BenchError, match="transient"):
        direct_operating_point(lines)


def test_deck_leaves_out_a_level_that_the_netlist_holds(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    buffer = ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
    settings = Settings(header=header, netlist=netlist, work=tmp_path, vdd=1.2, corner="tt", seed="")
    levels = ["spice/input_stage.spice", "spice/nukiva.spice"]

    netlist.write_text(buffer)
    included = [line for line in deck_lines(settings, levels) if line.startswith(".include")]
    assert [Path(line.split()[1]).name for line in included[2:]] == ["input_stage.spice", "nukiva.spice"]

    print("checking that an extracted input_stage replaces the schematic one")
    netlist.write_text(".SUBCKT input_stage vdd vss\n.ends\n" + buffer)
    included = [line for line in deck_lines(settings, levels) if line.startswith(".include")]
    assert [Path(line.split()[1]).name for line in included[2:]] == ["nukiva.spice"]
