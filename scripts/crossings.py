#!/usr/bin/env python3
"""Corner crossings"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"
RECORDS = "CMRR with mismatch samples\n"

# Benches run at every crossing, in the order of the table's columns
BENCHES = [
    "bias_block",
    "trim_dac_block",
    "open_loop",
    "margin",
    "stability",
    "trim_range",
    "cmrr",
    "bandwidth",
    "gain",
]

ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+) (?P<unit>\S*)\s*\((?P<bound>[^)]*)\)")


class CrossingError(Exception):
    pass


def report(message):
    print(f"crossings: {message}", flush=True)


def read_config():
    """Return the crossings and the rows of the listed benches from the configuration."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = config.get("corner", [])
    if not corners:
        raise CrossingError(f"{CONFIG} holds no corner")

    benches = {bench["name"] for bench in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise CrossingError(f"{CONFIG} lacks the benches {', '.join(missing)}")

    rows = {name: [] for name in BENCHES}
    for row in config.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench in rows:
            rows[bench].append(dict(row, bench=bench, short=figure))
    empty = [name for name, listed in rows.items() if not listed]
    if empty:
        raise CrossingError(f"{CONFIG} has no row on the benches {', '.join(empty)}")
    return corners, rows


def parse_summary(bench, corner, text):
    """Return the figures of the line 'BENCH CORNER: name=value..value, ...'."""
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            figures = {}
            for item in line[len(prefix):].split(","):
                name, _, values = item.strip().partition("=")
                if name:
                    figures[name] = values
            return figures
    return None


def parse_rows(text):
    """Return each row line's status, worst value, unit and bound by row name."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match["row"]] = match.groupdict()
    return rows


def judge(bench, corner, rows, text):
    """Check one run's output and return its rows' results."""
    figures = parse_summary(bench, corner, text)
    if figures is None:
        raise CrossingError("no summary line")
    printed = parse_rows(text)

    results = {}
    for row in rows:
        if row["short"] not in figures:
            raise CrossingError(f"figure {row['short']} missing from the summary line")
        line = printed.get(row["name"])
        if line is None:
            raise CrossingError(f"no row line for {row['name']}")
        status = line["status"].split()[0]
        if status not in ("met", "missed"):
            raise CrossingError(f"row {row['name']} reads '{line['status']}'")
        try:
            float(line["value"])
        except ValueError:
            raise CrossingError(f"row {row['name']} has no value ({line['value']})") from None
        results[row["name"]] = dict(line, met=status == "met")
    return results


def simulate(bench, corner, rows):
    """Run one bench at one crossing and return its results, or raise."""
    folder = f"{OUT}/{corner}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder, "-j", "1"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = ROOT / OUT / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)

    # Expect code 1 only with a missed row, which signoff sim reports that way
    seconds = time.monotonic() - start
    try:
        if result.returncode not in (0, 1):
            raise CrossingError(f"signoff sim stopped with code {result.returncode}")
        results = judge(bench, corner, rows, text)
        missed = [name for name, row in results.items() if not row["met"]]
        if result.returncode == 1 and not missed:
            raise CrossingError("signoff sim stopped with code 1 and no missed row")
    except CrossingError as error:
        raise CrossingError(f"{error}, see {log.relative_to(ROOT)}") from None
    note = f", missed {', '.join(missed)}" if missed else ""
    report(f"{bench} at {corner} done in {seconds:.0f} s{note}")
    return results


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.rstrip("\n")


def describe_commit():
    """Return the commit, and say so when files other than the table differ from it."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line[3:] != DOC]
    if changed:
        return f"{commit} with uncommitted changes to {', '.join(changed)}"
    return commit


def corner_text(corner):
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", res, cap]


def list_table(header, lines, widths=None):
    """Return an RST list-table."""
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for cells in [header, *lines]:
        for index, cell in enumerate(cells):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return text


def figure_text(line):
    value = f"{float(line['value']):.4g}"
    return value if line["met"] else f"**{value}, missed**"


def write_doc(corners, rows, results, command, commit, minutes):
    columns = [row for bench in BENCHES for row in rows[bench]]
    missed = sum(not line["met"] for run in results.values() for line in run.values())

    # Crossings and their settings
    definitions = list_table(
        ["crossing", "MOS", "vdd (V)", "temp (C)", "rhigh", "MIM"],
        [corner_text(corner) for corner in corners])

    # Worst figure of each run
    header = ["crossing"]
    for row in columns:
        bound = results[corners[0]["name"], row["bench"]][row["name"]]["bound"]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        header.append(f"{row['bench']} {row['short']}{unit}, {bound}")
    lines = []
    for corner in corners:
        cells = [corner["name"]]
        for row in columns:
            cells.append(figure_text(results[corner["name"], row["bench"]][row["name"]]))
        lines.append(cells)
    figures = list_table(header, lines)

    text = [
        "Corner crossings",
        "================",
        "",
        "The sign-off judges the macro at tt, slow and fast. The specification's",
        "process, supply and temperature ranges also allow the crossings below, at",
        "which the shortest bench of each block is run once, outside CI. Each",
        "crossing is a corner of ``benches/crossings.toml``, whose rows carry the",
        "bounds of the sign-off rows. The cmrr bench runs there without mismatch",
        "samples. A resistor or capacitor corner that is not named is the kit's",
        "typical model.",
        "",
        *definitions,
        "",
        "Results",
        "-------",
        "",
        "Each figure is the worst value of its run. The input stage is simulated",
        "from its extracted layout, the other blocks from their schematics. They",
        f"were made by ``{command}`` on commit {commit} in {minutes:.0f} minutes,",
        "which ran",
        f"``signoff sim {CONFIG} BENCH --corner CROSSING --out {OUT}/CROSSING/BENCH``",
        "for every bench and crossing. A figure in bold misses the bound named in",
        f"its column ({missed} of {len(columns) * len(corners)} figures).",
        "",
        *figures,
        "",
        "To run the crossings again after a change to the blocks, use",
        "``make crossings`` (``JOBS=N`` sets the number of simulations at once).",
        "The logs of the last run are in ``build/crossings``.",
        "",
    ]

    # Keep the records typed in below the generated part
    kept = ""
    if (ROOT / DOC).is_file():
        old = (ROOT / DOC).read_text()
        if RECORDS in old:
            kept = old[old.index(RECORDS):]
    (ROOT / DOC).write_text("\n".join(text) + kept)


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the corner crossings and tabulate the figures")
    parser.add_argument("-j", dest="jobs", type=int, default=4, help="simulations at once (default 4)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        corners, rows = read_config()
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    commit = describe_commit()
    command = " ".join(["python3", "scripts/crossings.py", "-j", str(arguments.jobs)])

    # Run every bench at every crossing
    runs = [(bench, corner["name"]) for corner in corners for bench in BENCHES]
    report(f"{len(runs)} runs on {arguments.jobs} workers, commit {commit}")
    start = time.monotonic()
    failures = []
    results = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {run: pool.submit(simulate, *run, rows[run[0]]) for run in runs}
        for (bench, corner), future in futures.items():
            try:
                results[corner, bench] = future.result()
            except CrossingError as error:
                failures.append(f"{bench} at {corner}: {error}")
                report(f"{bench} at {corner} FAILED: {error}")
    minutes = (time.monotonic() - start) / 60

    if failures:
        report(f"{len(failures)} of {len(runs)} runs failed, {DOC} left as it was")
        for failure in failures:
            print(f"  {failure}")
        sys.exit(1)

    write_doc(corners, rows, results, command, commit, minutes)
    missed = sum(not line["met"] for run in results.values() for line in run.values())
    report(f"{len(runs)} runs in {minutes:.1f} min, {missed} figures missed, table in {DOC}")


if __name__ == "__main__":
    main()
