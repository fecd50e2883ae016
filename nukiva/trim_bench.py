"""Trim bench on the transistors"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nukiva.ngspice_session import Session, SessionError
from nukiva.trim import TrimError, trim

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/input_stage.spice", "spice/difference_stage.spice", "spice/nukiva.spice"]
TRIM_PINS = [f"trim{bit}" for bit in range(7, -1, -1)]

VREF_V = 0.6
VREF_OHM = 100
BRIDGE_OHM = 5e3
EXCITATION_V = 0.6
LOAD_F = 2e-12
LSB_V = 70e-6
NOMINAL_GAIN = 100.0
GAIN_RANGE = (50.0, 200.0)
GAIN_STEP_V = 1e-3
TRIM_TEMP = 27.0
DRIFT_TEMPS = (0.0, 27.0, 70.0)
MIN_SUPPLY_A = 1e-6
MIN_STEP_FRACTION = 0.5
LOGIC_MARGIN = 0.1

# Bench thermometer: 1 mA through 1 kOhm with tc1 = 0.01/K reads 1 V at 27 C
SENSOR_A = 1e-3
SENSOR_OHM = 1e3
SENSOR_TC1 = 0.01
SENSOR_TNOM = 27.0
TEMPERATURE_TOLERANCE = 0.1

ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


class BenchError(RuntimeError):
    """A reading that the trim bench cannot trust."""


@dataclass
class Settings:
    header: Path
    netlist: Path
    work: Path
    vdd: float
    corner: str
    seed: str


def parse_number(name, text):
    """Read a finite number from an environment value."""
    if text is None or not str(text).strip():
        raise BenchError(f"{name} is missing")
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{name}={text!r} is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{name}={text!r} is not finite")
    return value


def parse_environment(environment):
    """Collect the sign-off settings of one run."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        text = environment.get(name)
        if not text:
            raise BenchError(f"{name} is missing")
        paths[name] = Path(text)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    vdd = parse_number("SIGNOFF_VDD", environment.get("SIGNOFF_VDD"))
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD={vdd} is outside 0.5 to 2 V")
    return Settings(header=paths["SIGNOFF_HEADER"], netlist=paths["SIGNOFF_NETLIST"],
                    work=paths["SIGNOFF_DIR"], vdd=vdd,
                    corner=environment.get("SIGNOFF_CORNER", ""),
                    seed=environment.get("SIGNOFF_SEED", ""))


def code_levels(code, vdd):
    """Return the source voltage of each trim pin for a two's complement code."""
    if not -128 <= code <= 127:
        raise BenchError(f"code {code} is outside -128..127")
    pattern = code & 0xFF
    return {pin: vdd if pattern >> bit & 1 else 0.0
            for pin, bit in zip(TRIM_PINS, range(7, -1, -1))}


def measured_gain(plus, minus, step):
    """Return the gain from readings at +step and -step of bridge imbalance."""
    for value in (plus, minus):
        if value is None or not math.isfinite(value):
            raise BenchError(f"gain reading {value!r} is not a number")
    gain = (plus - minus) / (2 * step)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise BenchError(f"measured gain {gain:.2f} is outside {GAIN_RANGE[0]:.0f} to {GAIN_RANGE[1]:.0f}")
    return gain


def input_referred(reading, gain):
    """Refer an output reading (out - vref, V) to the input in volts."""
    if reading is None or not math.isfinite(reading):
        raise BenchError(f"reading {reading!r} is not a number")
    if gain is None or not math.isfinite(gain) or gain <= 0:
        raise BenchError(f"gain {gain!r} is not a positive number")
    return reading / gain


def worst_offset(offsets):
    """Return the temperature and the offset of largest magnitude."""
    if not offsets:
        raise BenchError("no offsets to compare")
    for temperature, offset in offsets.items():
        if offset is None or not math.isfinite(offset):
            raise BenchError(f"offset {offset!r} at {temperature} C is not a number")
    temperature = max(offsets, key=lambda key: abs(offsets[key]))
    return temperature, offsets[temperature]


def check_trim_step(log, lsb_v=LSB_V, gain=NOMINAL_GAIN):
    """Fail unless the first magnitude step (code 0 to +-64) moves out by at least half its nominal size."""
    readings = dict(log)
    steps = [code for code in (64, -64) if code in readings]
    if 0 not in readings or not steps:
        raise BenchError("the trim log holds no readings at code 0 and +-64")
    code = steps[0]
    moved = (readings[code] - readings[0]) * (1 if code > 0 else -1)
    expected = 64 * lsb_v * gain
    if not math.isfinite(moved) or moved < MIN_STEP_FRACTION * expected:
        raise BenchError(f"code {code:+d} moves out by {moved * 1e3:+.1f} mV from code 0, "
                         f"expected about {expected * 1e3:+.0f} mV: the trim DAC is not acting")
    return moved


def sensor_temperature(volts):
    """Convert the bench thermometer's voltage to degrees C."""
    if volts is None or not math.isfinite(volts):
        raise BenchError(f"thermometer reading {volts!r} is not a number")
    return SENSOR_TNOM + (volts / (SENSOR_A * SENSOR_OHM) - 1) / SENSOR_TC1


def direct_operating_point(lines, where="ngspice"):
    """Fail if ngspice reached an operating point by its transient fallback."""
    if any("transient op" in line.lower() for line in lines):
        raise BenchError(f"{where} reached an operating point only by ngspice's transient fallback")


def analysis_temperature(lines):
    """Return the temperature that ngspice printed for the last analysis."""
    found = [float(match.group(1)) for line in lines for match in [ANALYSIS_TEMPERATURE.search(line)] if match]
    if not found:
        raise BenchError("ngspice printed no analysis temperature")
    return found[-1]


def defines(netlist_text, cell):
    """Tell whether a netlist holds the subcircuit of a cell."""
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", netlist_text, re.IGNORECASE | re.MULTILINE) is not None


def buffer_cell(netlist_text):
    """Return the kit's sg13g2_buf_1 subcircuit unless the netlist has it."""
    if defines(netlist_text, "sg13g2_buf_1"):
        return ""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for kit in (pdk_root / "ihp-sg13g2", pdk_root):
        library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        if library.is_file():
            match = re.search(r"^\.subckt\s+sg13g2_buf_1\s.*?^\.ends\b.*?$", library.read_text(),
                              re.IGNORECASE | re.MULTILINE | re.DOTALL)
            if match:
                return match.group(0) + "\n"
    raise BenchError(f"no sg13g2_buf_1 in the kit under {pdk_root}")


def deck_lines(settings, levels, title="Nukiva trim bench"):
    """Return the lines of the macro bench deck, without its .end.

    A level file is left out when the netlist already holds its cell, as it
    holds the extracted input stage.
    """
    netlist_text = settings.netlist.read_text()
    lines = [
        title,
        f".include {settings.header}",
        f".include {settings.netlist}",
    ]
    for level in levels:
        path = Path(level) if Path(level).is_absolute() else ROOT / level
        if not path.is_file():
            raise BenchError(f"missing level file {level}")
        if defines(netlist_text, path.stem):
            continue
        lines.append(f".include {path}")
    lines.append(buffer_cell(netlist_text))

    lines += [
        "* Supply and reference",
        "vsupply vdd 0 dc {vdd}",
        "vground vss 0 dc 0",
        f"vreference vref_source 0 dc {VREF_V}",
        f"rreference vref_source vref {VREF_OHM}",
        "",
        "* Bridge with its imbalance split over both arms",
        f"vexcitation excitation 0 dc {EXCITATION_V}",
        f"rtop_p excitation bridge_p {BRIDGE_OHM:g}",
        f"rbottom_p bridge_p 0 {BRIDGE_OHM:g}",
        f"rtop_n excitation bridge_n {BRIDGE_OHM:g}",
        f"rbottom_n bridge_n 0 {BRIDGE_OHM:g}",
        "vimbalance_p inp bridge_p dc 0 ac 0",
        "vimbalance_n inn bridge_n dc 0 ac 0",
        "",
        "* Digital pins through kit buffers",
        "vpd_source pd_source 0 dc 0",
        "xbuffer_pd pd pd_source vdd vss sg13g2_buf_1",
    ]
    for pin in TRIM_PINS:
        lines.append(f"v{pin}_source {pin}_source 0 dc 0")
        lines.append(f"xbuffer_{pin} {pin} {pin}_source vdd vss sg13g2_buf_1")

    lines += [
        "",
        "* Macro and its sampling load",
        f"xdut vdd vss inp inn vref out pd {' '.join(TRIM_PINS)} nukiva",
        f"cload out vss {LOAD_F:g}",
        "",
        "* Thermometer",
        f"isensor 0 sensor dc {SENSOR_A:g}",
        f"rsensor sensor 0 {SENSOR_OHM:g} tc1={SENSOR_TC1:g}",
        "",
    ]
    return lines


def build_deck(settings, levels):
    """Write the bench deck and return its path."""
    deck = settings.work / "trim_bench.spice"
    deck.write_text("\n".join(deck_lines(settings, levels) + [".end"]) + "\n")
    return deck


class TrimBench:
    """One mismatch sample, kept in one ngspice session."""

    def __init__(self, settings, levels):
        self.settings = settings
        self.deck = build_deck(settings, levels)
        self.session = Session(settings.work / "ngspice.log")
        self.session.load(self.deck)
        self.code = None
        self.temperature = None
        self.operating_points = 0

    def set_code(self, code):
        if code == self.code:
            return
        for pin, level in code_levels(code, self.settings.vdd).items():
            self.session.command(f"alter v{pin}_source dc = {level:.6g}")
        self.code = code

    def set_imbalance(self, volts):
        self.session.command(f"alter vimbalance_p dc = {volts / 2:.9g}")
        self.session.command(f"alter vimbalance_n dc = {-volts / 2:.9g}")

    def set_temperature(self, celsius):
        self.session.command(f"option temp={celsius:g}")
        self.temperature = celsius

    def reading(self):
        """Run op and return out - vref after checking supply, pins and temperature."""
        session = self.session
        start = len(session.output)
        session.operating_point()
        self.operating_points += 1
        direct_operating_point(session.output[start:])

        # Check the temperature twice
        printed = analysis_temperature(session.output[start:])
        measured = sensor_temperature(session.value("v(sensor)"))
        for label, value in (("ngspice", printed), ("thermometer", measured)):
            if abs(value - self.temperature) > TEMPERATURE_TOLERANCE:
                raise BenchError(f"{label} reads {value:.2f} C, expected {self.temperature:g} C")

        # Check the bias by its supply current
        supply = -session.value("i(vsupply)")
        if not math.isfinite(supply) or supply < MIN_SUPPLY_A:
            raise BenchError(f"supply current {supply * 1e6:.3f} uA shows no bias")

        # Check the buffered pins
        expected = code_levels(self.code, self.settings.vdd)
        expected["pd"] = 0.0
        for pin, level in expected.items():
            if abs(session.value(f"v({pin})") - level) > LOGIC_MARGIN * self.settings.vdd:
                raise BenchError(f"pin {pin} reads {session.value(f'v({pin})'):.3f} V, expected {level:g} V")

        value = session.value("v(out)") - session.value("v(vref)")
        if not math.isfinite(value):
            raise BenchError(f"out - vref is {value}")
        return value

    def read_code(self, code):
        self.set_code(code)
        self.set_imbalance(0.0)
        value = self.reading()
        print(f"  code {code:+4d}: out - vref {value * 1e3:+9.4f} mV")
        return value

    def gain(self, code):
        self.set_code(code)
        self.set_imbalance(GAIN_STEP_V)
        plus = self.reading()
        self.set_imbalance(-GAIN_STEP_V)
        minus = self.reading()
        self.set_imbalance(0.0)
        return measured_gain(plus, minus, GAIN_STEP_V)

    def offset(self, code):
        """Return the input-referred offset and the gain at one code."""
        gain = self.gain(code)
        return input_referred(self.read_code(code), gain), gain


def run(settings, levels):
    bench = TrimBench(settings, levels)
    print(f"trim bench at corner {settings.corner or '?'}, vdd {settings.vdd:g} V, seed {settings.seed or 'none'}")

    # Trim at 27 C
    # The search asks for some codes twice, and each is simulated once.
    bench.set_temperature(TRIM_TEMP)
    print(f"trimming at {TRIM_TEMP:g} C")
    readings = {}

    def read_once(code):
        if code not in readings:
            readings[code] = bench.read_code(code)
        return readings[code]

    result = trim(read_once, lsb_v=LSB_V, gain=NOMINAL_GAIN, vref=VREF_V, vdd=settings.vdd)
    print(f"trimmed code {result.code:+d} after {len(result.log)} readings")
    moved = check_trim_step(result.log)
    print(f"first magnitude step moves out by {moved * 1e3:.1f} mV")

    # Refer the trimmed and untrimmed readings to the input
    gain = bench.gain(result.code)
    untrimmed = input_referred(result.log[0][1], gain)
    trimmed = input_referred(result.reading, gain)
    print(f"gain {gain:.3f} at code {result.code:+d}")

    # Hold the code over temperature
    # The trimming temperature keeps the readings that it already has.
    offsets = {}
    for celsius in DRIFT_TEMPS:
        if celsius == TRIM_TEMP:
            offsets[celsius], drift_gain = trimmed, gain
        else:
            bench.set_temperature(celsius)
            offsets[celsius], drift_gain = bench.offset(result.code)
        print(f"at {celsius:g} C: offset {offsets[celsius] * 1e6:+.2f} uV, gain {drift_gain:.3f}")
    worst_temperature, worst = worst_offset(offsets)
    print(f"largest offset at {worst_temperature:g} C after {bench.operating_points} operating points")

    bench.session.close()
    return {
        "offset_uv": abs(trimmed) * 1e6,
        "untrimmed_uv": untrimmed * 1e6,
        "drift_uv": abs(worst) * 1e6,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim one Nukiva sample on the transistors")
    parser.add_argument("--level", action="append", help="level file to include, in place of the macro's own")
    options = parser.parse_args(arguments)

    try:
        settings = parse_environment(os.environ)
        settings.work.mkdir(parents=True, exist_ok=True)
        figures = run(settings, options.level or LEVELS)
    except (BenchError, SessionError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
