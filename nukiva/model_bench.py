"""Model bench: block runs, the model's parameters and its offset against the transistors"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from nukiva.model import (CODE_MAX, CODE_MIN, CODES, MAGNITUDE_BITS, ModelError, TrimLaw, cmrr_db,
                          code_steps, finite, largest_error, law_span, nulled_offset, stage_response, step_faults)
from nukiva.ngspice_session import FAILURE_PATTERN, SessionError
from nukiva.trim_bench import (TRIM_PINS, VREF_V, BenchError, TrimBench, buffer_cell, code_levels, deck_lines,
                               direct_operating_point, parse_environment, parse_number)

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/difference_stage.spice", "spice/nukiva.spice"]
OSDI = "build/model/nukiva.osdi"
SPREAD = "doc/records/model_spread.csv"
DRAWS = 1000

WORKERS = 4
RUN_SECONDS = 1200
STEP_LIMIT_V = 100e-6
NULL_LIMIT_V = 0.25
NULL_RESIDUAL_V = 0.2e-6
NULL_STEP_V = 4e-3
NULL_TRIES = 8
VCM_V = 0.3
AC_START_HZ = 1.0
AC_STOP_HZ = 1e6
AC_POINTS_PER_DECADE = 20
CMRR_HZ = 50.0

# Power-down current: pd rises at 10 us and the current is averaged once the macro has discharged
PD_RISE_S = 10e-6
PD_EDGE_S = 100e-9
PD_SETTLED_S = 300e-6
PD_STOP_S = 400e-6
PD_STEP_S = 2e-6

INJECTED_A = (55e-9, 110e-9)
VALUE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


# Child processes, ended if the bench stops early
CHILDREN = []


def end_children():
    for process in CHILDREN:
        if process.poll() is None:
            process.kill()
            process.wait()


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def printed_values(lines):
    """Collect 'name = number' lines; a name printed twice keeps its last value."""
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def take(values, name, where):
    if name not in values:
        raise BenchError(f"{where}: ngspice printed no value for {name}")
    return finite(f"{where}: {name}", values[name])


class Batch:
    """One ngspice process on one deck, one thread.

    Printed values are read from stdout alone, because ngspice's notes on stderr
    can land inside a value line when both go to one file.
    """

    def __init__(self, work, name, lines):
        self.name = name
        self.deck = work / f"{name}.spice"
        self.log = work / f"{name}.log"
        self.errors = work / f"{name}.err"
        self.deck.write_text("\n".join(lines) + "\n")
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.handles = (open(self.log, "w"), open(self.errors, "w"))
        self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=work, stdout=self.handles[0],
                                        stderr=self.handles[1], env=environment)
        CHILDREN.append(self.process)

    def values(self):
        try:
            status = self.process.wait(timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
            raise BenchError(f"{self.name}: ngspice ran past {RUN_SECONDS} s")
        finally:
            for handle in self.handles:
                handle.close()
        lines = self.log.read_text(errors="replace").splitlines()
        errors = self.errors.read_text(errors="replace").splitlines()
        problems = [line for line in lines + errors if FAILURE_PATTERN.search(line)]
        if status != 0 or problems:
            raise BenchError(f"{self.name}: ngspice exit {status}: " + " | ".join(problems[:3]))
        direct_operating_point(lines + errors, self.name)
        return printed_values(lines)


def control(lines):
    return [".control", "set num_threads=1", "set numdgt=12"] + lines + [".endc", ".end"]


def include_lines(settings, title):
    netlist_text = settings.netlist.read_text()
    return [title, f".include {settings.header}", f".include {settings.netlist}", buffer_cell(netlist_text)]


def bias_lines():
    """Supply, ground and a bias copy with pd held low through a kit buffer."""
    return [
        "vsupply vdd 0 dc {vdd}",
        "vground vss 0 dc 0",
        "vpd_source pd_source 0 dc 0",
        "xbuffer_pd pd pd_source vdd vss sg13g2_buf_1",
        "xbias vdd vss pd vbp vbpc bias",
    ]


def pin_commands(code, vdd):
    return [f"alter v{pin}_source dc = {level:.6g}" for pin, level in code_levels(code, vdd).items()]


def imbalance_commands(volts):
    """Split a bridge imbalance over the two series sources, as the trim bench does."""
    return [f"alter vimbalance_p dc = {volts / 2:.12g}", f"alter vimbalance_n dc = {-volts / 2:.12g}"]


# Block runs

def response_deck(settings):
    """Closed-loop response of each stage, CMRR at 50 Hz and the power-down current, at code 0."""
    lines = deck_lines(settings, [str(ROOT / level) for level in LEVELS], "Nukiva model bench: stage responses")

    # Raise pd inside a transient from the running macro
    # An operating point with everything off can fail on a mere reordering of
    # the netlist, so the power-down current is read at the end of a transient.
    pd_source = "vpd_source pd_source 0 dc 0"
    if pd_source not in lines:
        raise BenchError("the bench deck has no pd source")
    lines[lines.index(pd_source)] = (f"{pd_source} pwl 0 0 {PD_RISE_S:g} 0 {PD_RISE_S + PD_EDGE_S:g} "
                                     f"{settings.vdd:.6g}")
    return lines + control([
        "op",
        "let supply_on = -i(vsupply)",
        "print supply_on",
        "alter @vimbalance_p[acmag] = 0.5",
        "alter @vimbalance_n[acmag] = 0.5",
        "alter @vimbalance_n[acphase] = 180",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let first = mag(v(xdut.o1) - v(xdut.o2))",
        "let overall = mag(v(out))",
        "wrdata stage_response.txt first overall",
        "alter @vimbalance_n[acphase] = 0",
        "alter @vimbalance_p[acmag] = 1",
        "alter @vimbalance_n[acmag] = 1",
        f"ac lin 1 {CMRR_HZ:g} {CMRR_HZ:g}",
        "let common_gain = mag(v(out))",
        "print common_gain",
        "alter @vimbalance_p[acmag] = 0.5",
        "alter @vimbalance_n[acmag] = 0.5",
        "alter @vimbalance_n[acphase] = 180",
        f"ac lin 1 {CMRR_HZ:g} {CMRR_HZ:g}",
        "let differential_gain = mag(v(out))",
        "print differential_gain",
        f"tran {PD_STEP_S:g} {PD_STOP_S:g}",
        f"meas tran supply_a avg i(vsupply) from={PD_SETTLED_S:g} to={PD_STOP_S:g}",
        "let supply_off = -supply_a",
        "print supply_off",
    ])


def read_response(path):
    """Read wrdata's columns: frequency, |o1 - o2|, frequency, |out|."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    frequencies, first, overall = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise BenchError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
        frequencies.append(float(fields[0]))
        first.append(float(fields[1]))
        overall.append(float(fields[3]))
    second = [total / stage for total, stage in zip(overall, first)]
    return frequencies, first, second


def pair_deck(settings):
    """A1 alone as a follower at the bridge's common mode, with current injected at each load node."""
    lines = include_lines(settings, "Nukiva model bench: input pair") + bias_lines()
    lines += [
        f"vcommon common 0 dc {VCM_V}",
        "xamplifier vdd vss common out out vbp vbpc ld lo ota",
        "cload out vss 2p",
        "iup 0 ld dc 0",
        "idown 0 lo dc 0",
    ]
    commands = ["op"]
    for device in ("xm1a", "xm1b", "xm2a", "xm2b"):
        commands.append(f"let gm_{device} = abs(@n.xamplifier.{device}.nsg13_lv_pmos[gm])")
        commands.append(f"let id_{device} = abs(@n.xamplifier.{device}.nsg13_lv_pmos[ids])")
    commands += [
        "let pair_gm_id = (gm_xm1a + gm_xm1b + gm_xm2a + gm_xm2b) / (id_xm1a + id_xm1b + id_xm2a + id_xm2b)",
        "let pair_tail = id_xm1a + id_xm1b + id_xm2a + id_xm2b",
        "let follower_zero = v(out) - v(common)",
        "print pair_gm_id pair_tail follower_zero",
    ]
    for side in ("up", "down"):
        for index, current in enumerate(INJECTED_A):
            commands += [f"alter i{side} dc = {current:.6g}", "op",
                         f"let follower_{side}{index} = v(out) - v(common)", f"print follower_{side}{index}"]
        commands.append(f"alter i{side} dc = 0")
    return lines + control(commands)


def pair_figures(values):
    """Return gm/ID, the tail current and the law's span on each side from the pair run."""
    gm_id = take(values, "pair_gm_id", "pair run")
    tail = take(values, "pair_tail", "pair run")
    zero = take(values, "follower_zero", "pair run")
    spans = {}
    for side in ("up", "down"):
        first, second = (take(values, f"follower_{side}{index}", "pair run") - zero for index in range(2))
        if first == 0:
            raise BenchError(f"pair run: the {side} injection moves no offset")
        spans[side] = law_span(INJECTED_A[0] / tail, INJECTED_A[1] / tail, second / first)
    return gm_id, tail, spans


def dac_deck(settings, up_volts, down_volts):
    """The DAC with its outputs held at A1's load nodes: one bit at a time, each sign."""
    lines = include_lines(settings, "Nukiva model bench: trim DAC bit currents") + bias_lines()
    pins = ["sign"] + [f"mag{bit}" for bit in range(MAGNITUDE_BITS - 1, -1, -1)]
    for pin in pins:
        lines += [f"v{pin}_source {pin}_source 0 dc 0", f"xbuffer_{pin} {pin} {pin}_source vdd vss sg13g2_buf_1"]
    lines += [
        f"xdac vdd vss vbp pd {' '.join(pins)} up down trim_dac",
        f"vup up 0 dc {up_volts:.9g}",
        f"vdown down 0 dc {down_volts:.9g}",
    ]
    commands = []
    full = (1 << MAGNITUDE_BITS) - 1
    for sign, side in ((0, "up"), (1, "down")):
        commands.append(f"alter vsign_source dc = {sign * settings.vdd:.6g}")
        states = [("zero", 0), ("full", full)]
        states += [(f"bit{bit}", 1 << bit) for bit in range(MAGNITUDE_BITS)]
        states += [(f"without{bit}", full ^ 1 << bit) for bit in range(MAGNITUDE_BITS)]
        for label, magnitude in states:
            for bit in range(MAGNITUDE_BITS):
                level = settings.vdd if magnitude >> bit & 1 else 0.0
                commands.append(f"alter vmag{bit}_source dc = {level:.6g}")
            commands += ["op", f"let {side}_{label} = i(v{side})", f"print {side}_{label}"]
    return lines + control(commands)


def bit_currents(values):
    """Return the seven bit currents of each side.

    A bit's current depends a little on the dump node, which moves with the
    dumped current, so each bit is the mean of its step up from magnitude 0 and
    its step up to magnitude 127. The top carry is a small difference of large
    currents, and either step alone misses it by about 0.1 LSB.
    """
    currents = {}
    for side in ("up", "down"):
        zero = take(values, f"{side}_zero", "DAC run")
        full = take(values, f"{side}_full", "DAC run")
        currents[side] = tuple(
            (take(values, f"{side}_bit{bit}", "DAC run") - zero + full - take(values, f"{side}_without{bit}", "DAC run")) / 2
            for bit in range(MAGNITUDE_BITS))
    return currents


# Transistor offsets

def null(bench, code, gain, guess, log):
    """Find the transistor offset at one code by readings at its null, starting from a guess."""
    offset = guess
    for _ in range(NULL_TRIES):
        bench.set_code(code)
        bench.set_imbalance(-offset)
        reading = bench.reading()
        if abs(reading) < NULL_LIMIT_V:
            updated = nulled_offset(offset, reading, gain, NULL_LIMIT_V)
            log.write(f"code {code:+d}: imbalance {-offset * 1e6:+.3f} uV, out - vref {reading * 1e3:+.4f} mV\n")
            if abs(updated - offset) < NULL_RESIDUAL_V:
                return updated
            offset = updated
        else:
            offset += math.copysign(NULL_STEP_V, reading)
    raise BenchError(f"no null at code {code:+d} after {NULL_TRIES} readings")


def sweep_deck(settings, codes, predictions):
    lines = deck_lines(settings, [str(ROOT / level) for level in LEVELS], "Nukiva model bench: offset at each code")
    commands = []
    for code in codes:
        name = code_name(code)
        commands += pin_commands(code, settings.vdd) + imbalance_commands(-predictions[code])
        commands += ["op", f"let reading_{name} = v(out) - v(vref)", f"let supply_{name} = -i(vsupply)",
                     f"print reading_{name} supply_{name}"]
    return lines + control(commands)


def model_card(law, gains, poles, cmrr, supplies):
    parameters = {
        "gain1": gains[0], "gain2": gains[1], "pole1_hz": poles[0], "pole2_hz": poles[1],
        "cmrr_db": cmrr, "vcm_nominal": VCM_V, "supply_on": supplies[0], "supply_off": supplies[1],
        "vos0": law.vos0, "gm_id": law.gm_id, "tail": law.tail,
        "span_up": law.span_up, "span_down": law.span_down,
        "scale_up": law.scale_up, "scale_down": law.scale_down,
    }
    for bit in range(MAGNITUDE_BITS):
        parameters[f"up{bit}"] = law.up[bit]
        parameters[f"down{bit}"] = law.down[bit]
    body = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model nukiva_model nukiva {body}"


def model_circuit(title, card, vdd):
    """The Verilog-A model with its supply, reference, inputs at the bridge's common mode and load."""
    lines = [
        title,
        card,
        f"vsupply vdd 0 dc {vdd:.6g}",
        "vground vss 0 dc 0",
        f"vreference vref 0 dc {VREF_V}",
        "vpd_source pd 0 dc 0",
        f"vcommon common 0 dc {VCM_V}",
        "vimbalance_p inp common dc 0",
        "vimbalance_n inn common dc 0",
    ]
    lines += [f"v{pin}_source {pin} 0 dc 0" for pin in TRIM_PINS]
    lines += [f"nmacro vdd vss inp inn vref out pd {' '.join(TRIM_PINS)} nukiva_model", "cload out vss 2p"]
    return lines


def model_deck(settings, card, osdi, predictions):
    """The Verilog-A model at every code, read at the same predicted nulls."""
    lines = model_circuit("Nukiva model bench: Verilog-A model", card, settings.vdd)

    commands = [f"pre_osdi {osdi}"]
    for label, imbalance in (("plus", 1e-3), ("minus", -1e-3)):
        commands += imbalance_commands(imbalance) + ["op", f"let gain_{label} = v(out) - v(vref)", f"print gain_{label}"]
    for code in CODES:
        name = code_name(code)
        commands += pin_commands(code, settings.vdd) + imbalance_commands(-predictions[code])
        commands += ["op", f"let model_{name} = v(out) - v(vref)", f"print model_{name}"]
    return lines + control(commands)


def prepare(settings):
    """Check the netlist and put the kit's ngspice start-up file in the work folder for the batch runs."""
    if not re.search(r"^\s*\.subckt\s+input_stage\s", settings.netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise BenchError("the netlist holds no input_stage cell")
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"missing {spiceinit}")
    shutil.copy(spiceinit, settings.work / ".spiceinit")


def open_macro(settings):
    """Load the macro in a session of its own and read its gain and A1's load nodes at code 0."""
    bench = TrimBench(settings, [str(ROOT / level) for level in LEVELS])
    bench.set_temperature(parse_number("SIGNOFF_TEMP", os.environ.get("SIGNOFF_TEMP", "27")))
    gain = bench.gain(0)
    bench.read_code(0)
    up_volts = bench.session.value("v(xdut.trim_up)")
    down_volts = bench.session.value("v(xdut.trim_down)")
    print(f"gain {gain:.4f} at code 0, load nodes {up_volts * 1e3:.2f} and {down_volts * 1e3:.2f} mV")
    return bench, gain, up_volts, down_volts


def split(codes, parts):
    return [codes[index::parts] for index in range(parts)]


def montecarlo_run(settings, osdi, spread, draws):
    """Start the trim Monte Carlo on the model just built, in a process of its own."""
    work = settings.work
    command = [sys.executable, "-m", "nukiva.model_records", "montecarlo", "--card", str(work / "nukiva_model.spice"),
               "--spread", str(spread), "--draws", str(draws), "--seed", "1", "--osdi", str(osdi),
               "--vdd", f"{settings.vdd:g}", "--work", str(work / "montecarlo"), "--record", str(work / "montecarlo.txt")]
    log = open(work / "montecarlo.log", "w")
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    CHILDREN.append(process)
    return process, log


def montecarlo_result(montecarlo, record):
    process, log = montecarlo
    try:
        status = process.wait(timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"the trim Monte Carlo ran past {RUN_SECONDS} s")
    finally:
        log.close()
    if status != 0 or not record.is_file():
        raise BenchError(f"the trim Monte Carlo failed, see {log.name}")
    return take(printed_values(record.read_text().splitlines()), "converged_pct", str(record))


def run(settings, osdi, workers, spread, draws):
    started = time.monotonic()
    work = settings.work
    prepare(settings)
    print(f"model bench at corner {settings.corner or '?'}, vdd {settings.vdd:g} V")

    # Start the block runs that need nothing else
    response = Batch(work, "response", response_deck(settings))
    pair = Batch(work, "pair", pair_deck(settings))

    # Read the macro at code 0
    bench, gain, up_volts, down_volts = open_macro(settings)
    dac = Batch(work, "dac", dac_deck(settings, up_volts, down_volts))

    # Collect the block figures
    gm_id, tail, spans = pair_figures(pair.values())
    currents = bit_currents(dac.values())
    print(f"pair gm/ID {gm_id:.3f} /V, tail {tail * 1e9:.2f} nA, law span {spans['up']:.4f} up and {spans['down']:.4f} down")
    for side in ("up", "down"):
        print(f"{side} bit currents (nA): " + " ".join(f"{value * 1e9:.4f}" for value in currents[side]))
    law = TrimLaw(vos0=0.0, gm_id=gm_id, tail=tail, up=currents["up"], down=currents["down"],
                  span_up=spans["up"], span_down=spans["down"])

    # Fit the law's offset and scales from nulled transistor runs at 0 and +-127
    nulls = work / "nulls.log"
    with open(nulls, "w") as log:
        offsets = {code: null(bench, code, gain, law.offset(code), log) for code in (0, CODE_MAX, CODE_MIN)}
    bench.session.close()
    readings = bench.operating_points + len(CODES)
    law = law.fitted(offsets)
    print(f"offset {law.vos0 * 1e6:+.2f} uV at code 0, scales {law.scale_up:.4f} up and {law.scale_down:.4f} down")
    predictions = {code: law.offset(code) for code in CODES}

    # Read every code once at its predicted null, spread over single-thread sessions
    sweeps = [Batch(work, f"sweep{index}", sweep_deck(settings, codes, predictions))
              for index, codes in enumerate(split(list(CODES), workers))]
    values = response.values()
    frequencies, first, second = read_response(work / "stage_response.txt")
    gain1, pole1 = stage_response(frequencies, first)
    gain2, pole2 = stage_response(frequencies, second)
    cmrr = cmrr_db(take(values, "differential_gain", "response run"), take(values, "common_gain", "response run"))
    supplies = (take(values, "supply_on", "response run"), take(values, "supply_off", "response run"))
    print(f"input stage {gain1:.3f} to {pole1 / 1e3:.2f} kHz, difference stage {gain2:.4f} to {pole2 / 1e3:.2f} kHz, "
          f"CMRR {cmrr:.1f} dB, supply {supplies[0] * 1e6:.3f} uA on and {supplies[1] * 1e9:.3f} nA off")

    # Run the model on the same nulls, and trim model samples drawn from the recorded spread
    card = model_card(law, (gain1, gain2), (pole1, pole2), cmrr, supplies)
    (work / "nukiva_model.spice").write_text(card + "\n")
    montecarlo = montecarlo_run(settings, osdi, spread, draws)
    model_values = Batch(work, "model", model_deck(settings, card, osdi, predictions)).values()
    model_gain = (take(model_values, "gain_plus", "model run") - take(model_values, "gain_minus", "model run")) / 2e-3
    model = {code: nulled_offset(predictions[code], take(model_values, f"model_{code_name(code)}", "model run"),
                                 model_gain, NULL_LIMIT_V) for code in CODES}
    print(f"model gain {model_gain:.4f}")

    # Refer each transistor reading to the input
    transistor = {}
    for sweep in sweeps:
        values = sweep.values()
        for name in values:
            if name.startswith("supply_") and values[name] < 1e-6:
                raise BenchError(f"{sweep.name}: {name} = {values[name]:.3g} A shows no bias")
        for code in CODES:
            key = f"reading_{code_name(code)}"
            if key in values:
                transistor[code] = nulled_offset(predictions[code], values[key], gain, NULL_LIMIT_V)
    missing = [code for code in CODES if code not in transistor]
    if missing:
        raise BenchError(f"{len(missing)} codes were not read, first {missing[0]:+d}")

    # Compare and check the steps
    with open(work / "model_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "transistor_uv", "model_uv"])
        for code in CODES:
            writer.writerow([code, f"{transistor[code] * 1e6:.4f}", f"{model[code] * 1e6:.4f}"])
    worst_code, error = largest_error(transistor, model)
    steps = code_steps(transistor)
    print(f"largest difference {error * 1e6:.3f} uV at code {worst_code:+d}")
    print(f"one-code steps from {min(steps.values()) * 1e6:.2f} to {max(steps.values()) * 1e6:.2f} uV")
    print(f"{readings} transistor operating points in {time.monotonic() - started:.0f} s")
    converged = montecarlo_result(montecarlo, work / "montecarlo.txt")
    print(f"trim converged on {converged:.2f} % of {draws} model samples")

    # List the steps that the step rows will refuse
    faults = step_faults(steps, STEP_LIMIT_V)
    print(f"{len(faults)} one-code steps are not between 0 and {STEP_LIMIT_V * 1e6:.0f} uV")
    for line in faults[:10]:
        print(f"  {line}")
    return {
        "error_uv": error * 1e6,
        "step_min_uv": min(steps.values()) * 1e6,
        "step_max_uv": max(steps.values()) * 1e6,
        "converged_pct": converged,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Build the Nukiva model's parameters and compare it with the transistors")
    parser.add_argument("--osdi", default=OSDI, help="compiled Verilog-A model")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice sessions for the code sweep")
    parser.add_argument("--spread", default=SPREAD, help="transistor spread for the trim Monte Carlo")
    parser.add_argument("--draws", type=int, default=DRAWS, help="model samples of the trim Monte Carlo")
    options = parser.parse_args(arguments)

    try:
        osdi = Path(options.osdi) if Path(options.osdi).is_absolute() else ROOT / options.osdi
        if not osdi.is_file():
            raise BenchError(f"missing compiled model {osdi}")
        if options.workers < 1 or options.draws < 1:
            raise BenchError("at least one worker and one model sample are needed")
        spread = Path(options.spread) if Path(options.spread).is_absolute() else ROOT / options.spread
        if not spread.is_file():
            raise BenchError(f"missing transistor spread {spread}")
        settings = parse_environment(os.environ)
        settings.work.mkdir(parents=True, exist_ok=True)
        figures = run(settings, osdi, options.workers, spread, options.draws)
    except (BenchError, ModelError, SessionError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        end_children()

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
