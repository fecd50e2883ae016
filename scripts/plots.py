#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "build/signoff/nukiva/spec"
OUT = "doc/plots"
LIMITS = "signoff/nukiva.limits.toml"
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CELL_LINE = re.compile(r"^\* (?P<cell>\w+)(, extracted by (?P<tool>\w+))?\s*$")
NOISE_FILE = re.compile(r"^noise_code_(?P<code>-?\d+)\.txt$")


class PlotError(Exception):
    pass


def report(message):
    print(f"plots: {message}", flush=True)


def shown(path):
    """Return a path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Readers

def read_values(path):
    """Return the rows of a sign-off values.csv as dicts with a float value."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{shown(path)} does not start with the header {','.join(VALUES_HEADER)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{shown(path)} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise PlotError(f"{shown(path)} line {number} has the value {row['value']!r}") from None
        if not math.isfinite(row["value"]):
            raise PlotError(f"{shown(path)} line {number} has the value {row['value']}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{shown(path)} holds no values")
    return rows


def read_columns(path, pairs):
    """Return the shared x and the y columns of a wrdata file of x/y pairs."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{shown(path)} is empty")

    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2 * pairs:
            raise PlotError(f"{shown(path)} line {number} has {len(fields)} columns, not {2 * pairs}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise PlotError(f"{shown(path)} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{shown(path)} holds a value that is not finite")

    # Every pair must share its x column with the first
    x = table[:, 0]
    for pair in range(1, pairs):
        if not np.array_equal(table[:, 2 * pair], x):
            raise PlotError(f"{shown(path)} pair {pair + 1} has another x column")
    if len(x) > 1 and not np.all(np.diff(x) > 0):
        raise PlotError(f"{shown(path)} x column does not rise")
    return x, [table[:, 2 * pair + 1] for pair in range(pairs)]


def read_model_codes(path):
    """Return code, transistor offset and model offset from model_codes.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing (the model bench has not run)")
    header = ["code", "transistor_uv", "model_uv"]
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != header:
        raise PlotError(f"{shown(path)} does not start with the header {','.join(header)}")
    if len(lines) < 2:
        raise PlotError(f"{shown(path)} holds no codes")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"{shown(path)} line {number} has {len(fields)} fields, not {len(header)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise PlotError(f"{shown(path)} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{shown(path)} holds a value that is not finite")
    return table[:, 0], table[:, 1], table[:, 2]


def read_netlist(folder):
    """Describe the netlist of a run from the cell headers of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing, so the run's netlist is unknown")
    extracted, schematic = [], []
    lines = path.read_text().splitlines()
    for line, following in zip(lines, lines[1:]):
        match = CELL_LINE.match(line)
        if match and following.lower().startswith(".subckt"):
            if match["tool"]:
                extracted.append(f"{match['cell']} extracted ({match['tool']})")
            else:
                schematic.append(match["cell"])
    if not extracted and not schematic:
        raise PlotError(f"{shown(path)} names no cell")
    if not extracted:
        return "schematic netlists"
    if not schematic:
        return ", ".join(extracted)
    return ", ".join(extracted) + ", other cells schematic"


def read_limit(row, key):
    """Return one bound of a row of the specification's limits."""
    path = ROOT / LIMITS
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS} cannot be read: {error}") from None
    for spec in limits.get("spec", []):
        if spec.get("name") == row and key in spec:
            return spec[key]
    raise PlotError(f"{LIMITS} has no {key} for the row {row}")


# Run folders

def label(name):
    """Turn a run folder name such as slow_temp_70 into 'slow, 70 C'."""
    corner, *rest = name.split("_")
    words = []
    while rest:
        key = rest.pop(0)
        value = rest.pop(0) if rest else ""
        if key == "temp":
            words.append(f"{value} C")
        else:
            words.append(f"{key} {value}".strip())
    return ", ".join([corner] + words)


def corner_runs(source, bench):
    """Return the tt, slow and fast run folders of a bench."""
    folders = {}
    for corner in CORNERS:
        folder = Path(source) / bench / corner
        if not folder.is_dir():
            raise PlotError(f"{shown(folder)} is missing")
        folders[corner] = folder
    return folders


def every_run(source, bench):
    """Return every run folder of a bench, ordered tt, slow, fast."""
    base = Path(source) / bench
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise PlotError(f"{shown(base)} holds no run")
    rank = {corner: index for index, corner in enumerate(CORNERS)}
    return sorted(folders, key=lambda path: (rank.get(path.name.split("_")[0], len(CORNERS)), path.name))


def common_netlist(folders):
    """Return the one netlist description shared by several runs."""
    netlists = {read_netlist(folder) for folder in folders}
    if len(netlists) != 1:
        raise PlotError(f"runs under {shown(Path(folders[0]).parent)} differ in netlist: {'; '.join(sorted(netlists))}")
    return netlists.pop()


# Figure frame

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, out, name, source, netlist):
    """Write a figure with its provenance in the picture and in its metadata."""
    note = f"Generated by scripts/plots.py from {shown(source)}"
    figure.text(0.01, 0.055, f"Netlist: {netlist}", fontsize=6.5, color="0.3")
    figure.text(0.01, 0.015, note, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path = Path(out) / f"{name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Description": note, "Comment": f"Netlist: {netlist}"})
    plt.close(figure)
    report(f"wrote {shown(path)}")


# Plots

def plot_response(source, out):
    folders = corner_runs(source, "bandwidth")
    curves = {}
    for corner, folder in folders.items():
        frequency, (gain,) = read_columns(folder / "bandwidth_response.txt", 1)
        curves[corner] = (frequency, gain)
    netlist = common_netlist(list(folders.values()))

    figure, (axis,) = new_figure()
    for corner, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Closed-loop response, bridge to out, 2 pF load")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out, "response", Path(source) / "bandwidth", netlist)


def plot_noise(source, out):
    folders = every_run(source, "noise")
    spectra = []
    for folder in folders:
        codes = sorted((int(match["code"]), path) for path in folder.iterdir()
                       if (match := NOISE_FILE.match(path.name)))
        if not codes:
            raise PlotError(f"{shown(folder)} holds no noise_code_CODE.txt")
        for code, path in codes:
            frequency, (density,) = read_columns(path, 1)
            spectra.append((folder.name, code, frequency, density))
    netlist = common_netlist(folders)

    figure, (axis,) = new_figure()
    styles = ["-", "--", ":"]
    codes = sorted({code for _, code, _, _ in spectra})
    for run, code, frequency, density in spectra:
        colour = COLOURS.get(run.split("_")[0], "0.4")
        style = styles[codes.index(code) % len(styles)]
        axis.loglog(frequency, density * 1e9, color=colour, linestyle=style, label=f"{label(run)}, code {code:+d}" if code else f"{label(run)}, code 0")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/√Hz)")
    axis.set_title("Input-referred noise density, nulled at each trim code")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "noise", Path(source) / "noise", netlist)


def plot_model(source, out):
    folder = Path(source) / "model" / "tt"
    code, transistor, model = read_model_codes(folder / "model_codes.csv")
    netlist = read_netlist(folder) + " (transistors) and Verilog-A model"
    bound = read_limit("model_agreement", "max")

    figure, (offset_axis, error_axis) = new_figure(rows=2)
    offset_axis.plot(code, transistor / 1000, color="tab:blue", label="transistors")
    offset_axis.plot(code, model / 1000, color="tab:orange", linestyle="--", label="model")
    offset_axis.set_ylabel("offset (mV)")
    offset_axis.set_title("Input-referred offset against trim code, tt")
    offset_axis.grid(True, alpha=0.3)
    offset_axis.legend(fontsize=7)
    error_axis.plot(code, model - transistor, color="tab:purple")
    for level in (-bound, bound):
        error_axis.axhline(level, color="0.5", linestyle=":")
    error_axis.set_xlabel("trim code")
    error_axis.set_ylabel("model - transistors (uV)")
    error_axis.grid(True, alpha=0.3)
    save(figure, out, "offset_model", folder / "model_codes.csv", netlist)


def plot_cmrr(source, out):
    path = Path(source) / "values.csv"
    values = [row for row in read_values(path) if row["row"] == "cmrr"]
    by_corner = {corner: [row["value"] for row in values if row["where"].split()[0] == corner] for corner in CORNERS}
    missing = [corner for corner, found in by_corner.items() if not found]
    if missing:
        raise PlotError(f"{shown(path)} has no cmrr row at {', '.join(missing)}")
    netlist = common_netlist(every_run(source, "cmrr"))
    bound = read_limit("cmrr", "min")

    figure, (axis,) = new_figure()
    spread = np.random.default_rng(1)
    for index, corner in enumerate(CORNERS):
        found = np.array(by_corner[corner])
        x = index + spread.uniform(-0.15, 0.15, len(found))
        axis.plot(x, found, "o", markersize=3, alpha=0.6, color=COLOURS[corner])
        axis.plot([index - 0.25, index + 0.25], [found.min()] * 2, color=COLOURS[corner])
    axis.axhline(bound, color="0.5", linestyle=":", label=f"limit {bound:g} dB")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("CMRR at 50 Hz (dB)")
    counts = ", ".join(f"{len(by_corner[corner])} at {corner}" for corner in CORNERS)
    axis.set_title(f"CMRR over mismatch samples and codes 0, +127, -127 ({counts})", fontsize=9)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "cmrr", path, netlist)


def plot_startup(source, out):
    folders = corner_runs(source, "startup")
    waves = {}
    for corner, folder in folders.items():
        time, (output, reference, current) = read_columns(folder / "startup_waveforms.txt", 3)
        waves[corner] = (time, output, reference, current)
    netlist = common_netlist(list(folders.values()))

    figure, (output_axis, current_axis) = new_figure(rows=2)
    for corner, (time, output, reference, current) in waves.items():
        output_axis.plot(time * 1e3, output, color=COLOURS[corner], label=corner)
        supply = -current * 1e6
        current_axis.semilogy(time * 1e3, np.where(supply > 0, supply, np.nan), color=COLOURS[corner])
    output_axis.plot(time * 1e3, reference, color="0.5", linestyle=":", label="vref")
    output_axis.set_ylabel("out (V)")
    output_axis.set_title("Start-up from the supply ramp and from pd, bridge at +2 mV")
    output_axis.grid(True, alpha=0.3)
    output_axis.legend(fontsize=7)

    # Supply current in place of the supply voltage, which the deck does not save
    current_axis.set_xlabel("time (ms)")
    current_axis.set_ylabel("vdd current (uA)")
    current_axis.grid(True, which="both", alpha=0.3)
    save(figure, out, "startup", Path(source) / "startup", netlist)


PLOTS = {
    "response": plot_response,
    "noise": plot_noise,
    "offset_model": plot_model,
    "cmrr": plot_cmrr,
    "startup": plot_startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off output folder.")
    parser.add_argument("--from", dest="source", default=SOURCE, help=f"sign-off spec folder (default {SOURCE})")
    parser.add_argument("--out", default=OUT, help=f"folder for the PNGs (default {OUT})")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"of {', '.join(PLOTS)} (default all)")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    source = Path(arguments.source)
    if not source.is_absolute():
        source = ROOT / source
    out = Path(arguments.out)
    if not out.is_absolute():
        out = ROOT / out
    if not source.is_dir():
        report(f"error: {shown(source)} is missing")
        return 1

    # Draw each plot, and keep going so that every fault is reported
    failed = []
    for name in arguments.plots or list(PLOTS):
        report(f"drawing {name} from {shown(source)}")
        try:
            PLOTS[name](source, out)
        except PlotError as error:
            report(f"error: {name}: {error}")
            failed.append(name)
    if failed:
        report(f"failed: {', '.join(failed)}")
        return 1
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
