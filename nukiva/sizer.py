"""gm/ID sizer for sg13_lv devices"""

import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 7.5, 10.0)
COLUMNS = ("l_um", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id", "gm_gds", "id_w")

# Sweep at |VDS| = 0.3 V, a fair middle for a 1.2 V supply. VDSsat is about
# 2/(gm/ID), so rows below a gm/ID of about 7 /V are in triode.
VDS_V = 0.3
WIDTH_UM = 10.0
VGS_MAX_V = 1.2
VGS_STEP_V = 0.005
TEMP_C = 27
GRID_UM = 0.01
FINGER_MAX_UM = 10.0
RUN_TIMEOUT_S = 300


class SizerError(Exception):
    pass


class TableError(SizerError):
    pass


class SizingError(SizerError):
    pass


class BuildError(SizerError):
    pass


# Two-stage Miller procedure

def miller_cc(load_f, step_f=1e-12):
    """Smallest Cc of at least 0.22 CL on a grid of step_f."""
    minimum = 0.22 * load_f
    return math.ceil(minimum / step_f - 1e-9) * step_f


def gm1_for_gbw(gbw_hz, cc_f):
    return 2 * math.pi * gbw_hz * cc_f


def gm6_for_phase_margin(gm1_s, load_f, cc_f):
    return 2.2 * gm1_s * load_f / cc_f


# Tables

@dataclass
class Curve:
    l_um: float
    gm_id: np.ndarray
    gm_gds: np.ndarray
    id_w: np.ndarray

    def at(self, gm_id):
        """Values at gm_id, or None outside this length's range."""
        low, high = self.gm_id[-1], self.gm_id[0]
        if not low <= gm_id <= high:
            return None
        x = self.gm_id[::-1]
        return (float(np.interp(gm_id, x, self.gm_gds[::-1])),
                float(np.interp(gm_id, x, self.id_w[::-1])))

    def gm_id_at_density(self, id_w):
        """gm/ID at a current density, or None outside the range."""
        if not self.id_w[0] <= id_w <= self.id_w[-1]:
            return None
        return float(np.interp(id_w, self.id_w, self.gm_id))


class Table:
    def __init__(self, device, curves, source="table"):
        self.device = device
        self.curves = curves
        self.source = source

    @property
    def lengths(self):
        return [curve.l_um for curve in self.curves]

    def curve(self, l_um):
        for curve in self.curves:
            if math.isclose(curve.l_um, l_um, rel_tol=1e-6):
                return curve
        raise TableError(f"{self.source}: no length {l_um} um in the table")

    def at(self, gm_id, l_um):
        """gm/gds and ID/W (A/um) at gm_id and l_um.

        Between two table lengths both figures are interpolated linearly in log L.
        """
        lengths = self.lengths
        if not lengths[0] <= l_um <= lengths[-1]:
            raise TableError(f"{self.source}: L = {l_um} um lies outside "
                             f"{lengths[0]} to {lengths[-1]} um")
        upper = next(i for i, length in enumerate(lengths) if length >= l_um)
        lower = upper if math.isclose(lengths[upper], l_um) else upper - 1
        values = []
        for index in (lower, upper):
            point = self.curves[index].at(gm_id)
            if point is None:
                raise TableError(f"{self.source}: gm/ID = {gm_id} /V is out of "
                                 f"range at L = {lengths[index]} um")
            values.append(point)
        if lower == upper:
            return values[0]
        fraction = (math.log(l_um) - math.log(lengths[lower])) / (
            math.log(lengths[upper]) - math.log(lengths[lower]))
        return tuple(a + fraction * (b - a) for a, b in zip(*values))


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: unreadable table ({error})") from error

    # Split off comment lines
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TableError(f"{path}: table is empty")

    # Check the header
    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(lines) < 2:
        raise TableError(f"{path}: table has a header and no rows")

    # Parse the rows
    rows = []
    for number, line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(header):
            raise TableError(f"{path}:{number}: expected {len(header)} fields, "
                             f"found {len(cells)}")
        try:
            values = {name: float(cell) for name, cell in zip(header, cells)}
        except ValueError as error:
            raise TableError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(values[name]) for name in COLUMNS):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append((number, values))

    # Group rows by length
    groups = []
    for number, values in rows:
        if groups and values["l_um"] == groups[-1][0]:
            groups[-1][1].append((number, values))
        else:
            groups.append((values["l_um"], [(number, values)]))

    # Check that every axis is monotonic
    curves = []
    for index, (l_um, group) in enumerate(groups):
        if l_um <= 0 or (index and l_um <= groups[index - 1][0]):
            raise TableError(f"{path}:{group[0][0]}: L axis is not increasing "
                             f"at L = {l_um} um")
        if len(group) < 2:
            raise TableError(f"{path}:{group[0][0]}: L = {l_um} um has one row")
        for (_, previous), (number, values) in zip(group, group[1:]):
            if values["vgs_v"] <= previous["vgs_v"]:
                raise TableError(f"{path}:{number}: VGS axis is not increasing")
            if values["gm_id"] >= previous["gm_id"]:
                raise TableError(f"{path}:{number}: gm/ID is not decreasing "
                                 "with VGS")
            if values["id_w"] <= previous["id_w"]:
                raise TableError(f"{path}:{number}: ID/W is not increasing "
                                 "with VGS")
        curves.append(Curve(
            l_um,
            np.array([values["gm_id"] for _, values in group]),
            np.array([values["gm_gds"] for _, values in group]),
            np.array([values["id_w"] for _, values in group])))

    device = path.stem
    return Table(device, curves, source=str(path))


def load_tables(folder):
    return {device: load_table(Path(folder) / f"{device}.csv")
            for device in DEVICES}


# Sizing

@dataclass
class Sizing:
    device: str
    drain_current_a: float
    gm_id: float
    l_um: float
    w_um: float
    gm_gds: float
    id_w: float
    meets_gain: bool = True

    @property
    def gm_s(self):
        return self.gm_id * self.drain_current_a

    @property
    def gds_s(self):
        return self.gm_s / self.gm_gds


def round_up(value, grid=GRID_UM):
    return math.ceil(value / grid - 1e-6) * grid


def _sizing(table, curve, drain_current_a, gm_id, point, meets_gain=True):
    gm_gds, id_w = point
    width = round(round_up(drain_current_a / id_w), 2)
    return Sizing(table.device, drain_current_a, gm_id, curve.l_um, width,
                  gm_gds, id_w, meets_gain)


def size_transistor(table, drain_current_a, gm_id, min_gain):
    """Shortest table length whose gm/gds reaches min_gain at gm_id."""
    if drain_current_a <= 0:
        raise SizingError(f"drain current must be positive, got {drain_current_a}")
    for curve in table.curves:
        point = curve.at(gm_id)
        if point is not None and point[0] >= min_gain:
            return _sizing(table, curve, drain_current_a, gm_id, point)
    raise SizingError(f"{table.source}: no L up to {table.lengths[-1]:g} um gives "
                      f"gm/gds >= {min_gain:g} at gm/ID = {gm_id:g} /V")


def size_for_best_gain(table, drain_current_a, gm_id):
    """Table length with the highest gm/gds at gm_id, flagged as short of a bound."""
    candidates = [(curve.at(gm_id), curve) for curve in table.curves]
    candidates = [(point, curve) for point, curve in candidates if point]
    if not candidates:
        raise SizingError(f"{table.source}: gm/ID = {gm_id:g} /V is out of range "
                          "at every length")
    point, curve = max(candidates, key=lambda item: item[0][0])
    return _sizing(table, curve, drain_current_a, gm_id, point, meets_gain=False)


def fingers(w_um, finger_max=FINGER_MAX_UM):
    return max(1, math.ceil(w_um / finger_max - 1e-9))


def length_for_area(table, drain_current_a, gm_id, area_um2):
    """Shortest table length where the gm/ID width alone reaches area_um2."""
    for curve in table.curves:
        point = curve.at(gm_id)
        if point is None:
            continue
        sizing = _sizing(table, curve, drain_current_a, gm_id, point)

        # Accept 0.1% short, because a width on the 0.01 um grid can miss a round
        # area by one grid step times L.
        if sizing.w_um * sizing.l_um >= area_um2 * 0.999:
            return sizing
    return None


def fingers_for_area(area_um2, l_um, finger_max=FINGER_MAX_UM):
    """Width and finger count that reach area_um2 at l_um."""
    width = round_up(area_um2 / l_um)
    count = fingers(width, finger_max)
    finger = round_up(width / count)
    return round(finger * count, 2), count


# Table build

def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if (root / "libs.tech").is_dir():
        return root
    return root / "ihp-sg13g2"


def sweep_deck(device, lengths, data_name, vds=VDS_V):
    polarity = -1 if device.endswith("pmos") else 1
    models = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [
        f"sizer sweep of {device}",
        f".lib {models} mos_tt",
        f".temp {TEMP_C}",
        f"vd d 0 {polarity * vds}",
        "vg g 0 0",
    ]
    names = []
    for index, l_um in enumerate(lengths, 1):
        lines.append(f"x{index} d g 0 0 {device} w={WIDTH_UM}u l={l_um}u ng=1")
        instance = f"@n.x{index}.n{device}"
        names += [f"{instance}[ids]", f"{instance}[gm]", f"{instance}[gds]"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(names),
        f"dc vg 0 {polarity * VGS_MAX_V} {polarity * VGS_STEP_V}",
        f"wrdata {data_name} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, lengths, run_dir, vds=VDS_V):
    """Run one ngspice sweep and return rows per length."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BuildError("ngspice not found on PATH")
    spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BuildError(f"{spiceinit}: kit .spiceinit not found")

    # Prepare the run folder
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    data = run_dir / "sweep.dat"
    if data.exists():
        data.unlink()
    (run_dir / "sweep.cir").write_text(sweep_deck(device, lengths, data.name, vds))

    # Run ngspice
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    try:
        result = subprocess.run([ngspice, "-b", "sweep.cir"], cwd=run_dir, env=env,
                                capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"{device}: ngspice timed out after {RUN_TIMEOUT_S} s") \
            from error
    (run_dir / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.is_file():
        raise BuildError(f"{device}: ngspice failed (exit {result.returncode}), "
                         f"see {run_dir / 'sweep.log'}")
    return parse_sweep(data, device, lengths)


def parse_sweep(data, device, lengths):
    lines = Path(data).read_text().split("\n")
    header = lines[0].split()
    expected = 1 + 3 * len(lengths)
    if len(header) != expected:
        raise BuildError(f"{data}: expected {expected} columns, found {len(header)}")
    for index in range(len(lengths)):
        name = header[1 + 3 * index]
        if f"x{index + 1}.n{device}" not in name.lower():
            raise BuildError(f"{data}: unexpected column {name}")
    points = round(VGS_MAX_V / VGS_STEP_V) + 1
    values = np.array([[float(cell) for cell in line.split()]
                       for line in lines[1:] if line.strip()])
    if values.shape != (points, expected):
        raise BuildError(f"{data}: expected {points} sweep points, "
                         f"found {values.shape[0]}")

    curves = {}
    for index, l_um in enumerate(lengths):
        vgs = np.abs(values[:, 0])
        ids = np.abs(values[:, 1 + 3 * index])
        gm = values[:, 2 + 3 * index]
        gds = values[:, 3 + 3 * index]
        curves[l_um] = trim_curve(vgs, ids, gm, gds)
        if len(curves[l_um]) < 10:
            raise BuildError(f"{device}: L = {l_um} um left fewer than 10 "
                             "usable points")
    return curves


def trim_curve(vgs, ids, gm, gds):
    """Keep the rows from the gm/ID peak upward.

    Leakage bends gm/ID down again near VGS = 0, so the weak-inversion tail below
    the peak would make the gm/ID axis double-valued.
    """
    gm_id = gm / ids
    start = int(np.argmax(gm_id))
    rows = []
    for k in range(start, len(vgs)):
        if gds[k] <= 0 or gm[k] <= 0:
            break
        row = (vgs[k], ids[k], gm[k], gds[k], gm_id[k], gm[k] / gds[k],
               ids[k] / WIDTH_UM)
        if rows and not (row[4] < rows[-1][4] and row[6] > rows[-1][6]):
            break
        rows.append(row)
    return rows


def write_table(path, device, curves, vds=VDS_V):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by nukiva.sizer build: {device}, mos_tt, "
                     f"{TEMP_C} C, |VDS| = {vds:g} V, VSB = 0, W = {WIDTH_UM:g} um, ng = 1\n")
        handle.write("# id_w is in A per um of width\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for l_um in sorted(curves):
            for row in curves[l_um]:
                writer.writerow([f"{l_um:g}"] + [f"{value:.6e}" for value in row])
    return path


def build_table(device, out_dir, lengths=LENGTHS_UM, run_dir=None, vds=VDS_V):
    out_dir = Path(out_dir)
    run_dir = Path(run_dir) if run_dir else out_dir / f"run_{device}"
    print(f"sizer: sweeping {device} over {len(lengths)} length(s) at "
          f"|VDS| = {vds:g} V", flush=True)
    curves = run_sweep(device, list(lengths), run_dir, vds)
    path = write_table(out_dir / f"{device}.csv", device, curves, vds)
    print(f"sizer: wrote {path}", flush=True)
    return path


def build_tables(out_dir, lengths=LENGTHS_UM, vds=VDS_V):
    # Run at most two ngspice processes at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(build_table, device, out_dir, lengths, None, vds)
                for device in DEVICES]
        return [job.result() for job in jobs]


# Project OTA

@dataclass
class Target:
    name: str
    role: str
    device: str
    drain_current_a: float
    gm_id: float
    min_gain: float
    min_area_um2: float = 0.0


OTA_TARGETS = (
    Target("M1/M2", "input pair", "sg13_lv_pmos", 0.5e-6, 25, 60, 700),
    Target("M3c/M4c", "load cascode", "sg13_lv_nmos", 0.5e-6, 25, 40),
    Target("M5", "tail unit", "sg13_lv_pmos", 0.25e-6, 10, 100),
    Target("M6", "second stage", "sg13_lv_nmos", 1.5e-6, 14, 40),
    Target("M7", "load unit", "sg13_lv_pmos", 0.25e-6, 10, 40),
)

# Six load units in parallel carry the second-stage current
LOAD_UNITS = 6


def size_ota(tables, targets=OTA_TARGETS):
    results = {}
    for target in targets:
        table = tables[target.device]
        try:
            sizing = size_transistor(table, target.drain_current_a, target.gm_id,
                                     target.min_gain)
        except SizingError:
            sizing = size_for_best_gain(table, target.drain_current_a, target.gm_id)
        area = None
        if target.min_area_um2 and sizing.w_um * sizing.l_um < target.min_area_um2:
            area = fingers_for_area(target.min_area_um2, sizing.l_um)
        results[target.name] = (target, sizing, area)
    return results


def stage_gains(results):
    """First stage against the pair's own gds (the cascoded load is taken as
    ideal), second stage against M6 and the six load units."""
    pair = results["M1/M2"][1]
    driver = results["M6"][1]
    unit = results["M7"][1]
    first = pair.gm_s / pair.gds_s
    second = driver.gm_s / (driver.gds_s + LOAD_UNITS * unit.gds_s)
    return first, second


def print_ota(tables, out=sys.stdout):
    """Print the OTA sizes and return the names whose gain bound is not met."""
    results = size_ota(tables)
    header = (f"{'device':<9}{'role':<19}{'type':<6}{'ID uA':>7}{'gm/ID':>7}"
              f"{'L um':>7}{'W um':>8}{'ng':>4}{'gm/gds':>8}{'bound':>7}"
              f"{'ID/W uA/um':>12}{'area W um':>11}{'ng':>4}")
    print(header, file=out)
    print("-" * len(header), file=out)
    for name, (target, sizing, area) in results.items():
        kind = "pmos" if target.device.endswith("pmos") else "nmos"
        area_w, area_ng = (f"{area[0]:.2f}", str(area[1])) if area else ("-", "-")
        bound = f"{target.min_gain:g}" + ("" if sizing.meets_gain else "!")
        print(f"{name:<9}{target.role:<19}{kind:<6}"
              f"{sizing.drain_current_a * 1e6:>7.2f}{sizing.gm_id:>7.1f}"
              f"{sizing.l_um:>7.2f}{sizing.w_um:>8.2f}{fingers(sizing.w_um):>4}"
              f"{sizing.gm_gds:>8.1f}"
              f"{bound:>7}{sizing.id_w * 1e6:>12.4f}{area_w:>11}{area_ng:>4}",
              file=out)

    # Print the area notes
    print(file=out)
    for name, (target, sizing, area) in results.items():
        if area:
            curve = tables[target.device].curve(sizing.l_um)
            gm_id = curve.gm_id_at_density(target.drain_current_a / area[0])
            moved = f"{gm_id:.1f} /V" if gm_id else "beyond the weak-inversion end of the table"
            print(f"{name}: W*L >= {target.min_area_um2:g} um2 gives W = "
                  f"{area[0]:.2f} um in {area[1]} finger(s) at L = {sizing.l_um:g} um, "
                  f"where gm/ID becomes {moved}", file=out)
            longer = length_for_area(tables[target.device], target.drain_current_a,
                                     target.gm_id, target.min_area_um2)
            if longer:
                print(f"{name}: at gm/ID = {target.gm_id:g} /V the area is reached from "
                      f"L = {longer.l_um:g} um (W = {longer.w_um:.2f} um, "
                      f"gm/gds = {longer.gm_gds:.1f})", file=out)
            else:
                curve = tables[target.device].curves[-1]
                width, count = fingers_for_area(target.min_area_um2, curve.l_um)
                gm_id = curve.gm_id_at_density(target.drain_current_a / width)
                moved = f"{gm_id:.1f} /V" if gm_id else "beyond the table"
                print(f"{name}: at gm/ID = {target.gm_id:g} /V no table length up to "
                      f"{curve.l_um:g} um reaches the area. At L = {curve.l_um:g} um "
                      f"the area needs W = {width:.2f} um in {count} finger(s), "
                      f"where gm/ID becomes {moved}", file=out)

    # Print the gain estimate
    first, second = stage_gains(results)
    print(f"first stage gm1/gds2 = {first:.1f} ({20 * math.log10(first):.1f} dB)",
          file=out)
    print(f"second stage gm6/(gds6+{LOAD_UNITS}*gds7) = {second:.1f} "
          f"({20 * math.log10(second):.1f} dB)", file=out)
    print(f"open-loop gain = {20 * math.log10(first * second):.1f} dB", file=out)

    # Repeat the first stage with the pair at the length its area sets
    target, pair, _ = results["M1/M2"]
    longer = length_for_area(tables[target.device], target.drain_current_a,
                             target.gm_id, target.min_area_um2)
    if longer and longer.l_um != pair.l_um:
        first = longer.gm_s / longer.gds_s
        print(f"first stage with M1/M2 at L = {longer.l_um:g} um = {first:.1f} "
              f"({20 * math.log10(first):.1f} dB), open-loop gain = "
              f"{20 * math.log10(first * second):.1f} dB", file=out)

    # Name every device short of its bound
    short = [name for name, (_, sizing, _) in results.items() if not sizing.meets_gain]
    for name in short:
        target, sizing, _ = results[name]
        print(f"{name}: no L up to {tables[target.device].lengths[-1]:g} um meets "
              f"gm/gds >= {target.min_gain:g} at gm/ID = {target.gm_id:g} /V. "
              f"The row shows the best length (gm/gds = {sizing.gm_gds:.1f}).",
              file=out)
    return short


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nukiva.sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="sweep the kit devices into tables")
    build.add_argument("--out", default="build/sizer")
    build.add_argument("--vds", type=float, default=VDS_V,
                       help=f"drain-source voltage magnitude (default {VDS_V} V)")
    ota = commands.add_parser("ota", help="print the OTA device sizes")
    ota.add_argument("--tables", default="build/sizer")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            build_tables(args.out, vds=args.vds)
        elif print_ota(load_tables(args.tables)):
            return 1
    except SizerError as error:
        print(f"sizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
