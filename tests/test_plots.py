"""Datasheet plot readers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VALUES = """row,where,value,unit,netlist
cmrr,tt sample 1,114.5,dB,schematic
cmrr,slow sample 2,87.75,dB,schematic
offset_sigma,"tt, sigma of 30 samples",311.0,uV,schematic
decoder_bench,tt,0.0,,configured
"""


def report(message):
    print(f"plots test: {message}", flush=True)


# values.csv

def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = plots.read_values(path)
    assert [row["row"] for row in rows] == ["cmrr", "cmrr", "offset_sigma", "decoder_bench"]
    assert rows[1]["where"] == "slow sample 2" and rows[1]["value"] == 87.75
    assert rows[2]["where"] == "tt, sigma of 30 samples" and rows[2]["value"] == 311.0
    assert rows[3]["unit"] == "" and rows[3]["netlist"] == "configured"
    report(f"{len(rows)} rows read")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ncmrr,tt,1,dB\n",
    VALUES.replace("114.5", "abc"),
    VALUES.replace("87.75", "nan"),
    VALUES.replace(",dB,schematic\ncmrr", ",dB\ncmrr"),
    VALUES.splitlines()[0] + "\n",
], ids=["empty", "header", "text", "nan", "short_line", "no_rows"])
def test_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.read_values(path)
    report("garbled values.csv refused")


def test_values_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="values.csv is missing"):
        plots.read_values(tmp_path / "values.csv")


# wrdata columns

def test_columns_known_answer(tmp_path):
    path = tmp_path / "startup_waveforms.txt"
    path.write_text(" 0.0 0.17 0.0 0.6 0.0 1e-7\n 1e-6 0.18 1e-6 0.6 1e-6 -6e-8\n")
    time, (output, reference, current) = plots.read_columns(path, 3)
    assert list(time) == [0.0, 1e-6]
    assert list(output) == [0.17, 0.18]
    assert list(reference) == [0.6, 0.6]
    assert list(current) == [1e-7, -6e-8]
    report("three x/y pairs read")


@pytest.mark.parametrize("text, pairs", [
    ("", 1),
    ("1 2 3\n", 1),
    ("1 2\n2 x\n", 1),
    ("1 2\n2 inf\n", 1),
    ("1 2 1 3\n2 2 3 3\n", 2),
    ("2 1\n1 1\n", 1),
], ids=["empty", "odd_columns", "text", "infinite", "other_x", "falling_x"])
def test_columns_garbled_fails(tmp_path, text, pairs):
    path = tmp_path / "bandwidth_response.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="bandwidth_response.txt"):
        plots.read_columns(path, pairs)
    report("garbled wrdata file refused")


def test_columns_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="noise_code_0.txt is missing"):
        plots.read_columns(tmp_path / "noise_code_0.txt", 1)


# Model codes and run labels

def test_model_codes_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="model_codes.csv is missing"):
        plots.read_model_codes(tmp_path / "model_codes.csv")


def test_model_codes_known_answer(tmp_path):
    path = tmp_path / "model_codes.csv"
    path.write_text("code,transistor_uv,model_uv\n-1,-70.5,-71\n0,1.25,1\n1,72,73.5\n")
    code, transistor, model = plots.read_model_codes(path)
    assert list(code) == [-1, 0, 1]
    assert list(transistor) == [-70.5, 1.25, 72]
    assert list(model) == [-71, 1, 73.5]


def test_netlist_from_cell_headers(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench bandwidth\n* input_stage, extracted by Magic\n.subckt input_stage a b\n.ends\n"
        "* bias\n.subckt bias a b\n.ends\n")
    assert plots.read_netlist(tmp_path) == "input_stage extracted (Magic), other cells schematic"
    assert plots.label("slow_temp_70") == "slow, 70 C"
    assert plots.label("tt_sample_3") == "tt, sample 3"


def test_missing_input_fails_without_picture(tmp_path):
    (tmp_path / "spec").mkdir()
    status = plots.main(["--from", str(tmp_path / "spec"), "--out", str(tmp_path / "plots"), "cmrr"])
    assert status == 1
    assert not (tmp_path / "plots").exists()
    report("missing values.csv stops the cmrr plot")
