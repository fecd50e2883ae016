"""Loop-gain measurement tests"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "known_loop.spice"
PARAMETERS = ".param gm=1m feedback_c=1e-18"

# Known loop of the deck
OUTPUT_R = 1e6
OUTPUT_C = 1e-12
LOAD_R = 100e3
LOAD_C = 10e-12
FEEDBACK_R = 1e3


def report(message):
    print(f"loop gain test: {message}", flush=True)


def return_ratio(frequency, gm, feedback_c):
    """Return the transconductor's return ratio at each frequency."""
    s = 2j * np.pi * frequency
    node = 1 / (1 / OUTPUT_R + 1 / LOAD_R + s * (OUTPUT_C + LOAD_C))
    return gm * node / (1 + s * FEEDBACK_R * feedback_c)


def true_margin(gm, feedback_c):
    """Return the crossover in Hz and the phase margin in degrees by bisection."""
    low, high = 10.0, 100e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(return_ratio(middle, gm, feedback_c)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(np.angle(return_ratio(low, gm, feedback_c)))
    return low, 180 + phase


def run_deck(tmp_path, gm="1m", feedback_c="1e-18", drop=None):
    """Run the known loop, without the deck line that holds drop, and return the result and text."""
    text = DECK.read_text()
    assert text.count(PARAMETERS) == 1, f"the deck has no single '{PARAMETERS}' line"
    text = text.replace(PARAMETERS, f".param gm={gm} feedback_c={feedback_c}")
    if drop is not None:
        lines = text.splitlines()
        kept = [line for line in lines if drop not in line]
        assert len(kept) == len(lines) - 1, f"the deck has no single line with '{drop}'"
        text = "\n".join(kept) + "\n"
    deck = tmp_path / "known_loop.spice"
    deck.write_text(text)
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    return result, result.stdout + result.stderr


def read_figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert match, f"{name} not printed"
    return float(match[1])


# Known answers

@pytest.mark.parametrize("feedback_c, case", [(1e-18, "one pole"), (15.9e-12, "feedback pole at 10 MHz")])
def test_loop_gain_matches_the_return_ratio(tmp_path, feedback_c, case):
    result, text = run_deck(tmp_path, feedback_c=f"{feedback_c:g}")
    assert result.returncode == 0, text

    data = np.loadtxt(tmp_path / "loop_gain.txt")
    frequency = data[:, 0]
    measured = data[:, 1] + 1j * data[:, 2]
    expected = return_ratio(frequency, 1e-3, feedback_c)
    error = np.max(np.abs(measured / expected - 1))
    report(f"{case}: largest error against the return ratio {error:.2e} over {len(frequency)} points")
    assert error < 1e-4

    crossover, margin = true_margin(1e-3, feedback_c)
    read_crossover = read_figure(text, "loop_crossover_hz")
    read_margin = read_figure(text, "loop_margin")
    report(f"{case}: margin {read_margin:.2f} deg at {read_crossover / 1e6:.3f} MHz, "
           f"expected {margin:.2f} deg at {crossover / 1e6:.3f} MHz")
    assert read_crossover == pytest.approx(crossover, rel=5e-3)
    assert read_margin == pytest.approx(margin, abs=0.1)


# Inputs that must fail

def test_loop_without_crossover_fails(tmp_path):
    result, text = run_deck(tmp_path, gm="1u")
    report(f"loop gain of 0.09: exit {result.returncode}")
    assert result.returncode != 0
    assert "error: the loop has no crossover" in text


@pytest.mark.parametrize("drop", ["let loop_test_current", "set loop_voltage_plot"])
def test_missing_injection_fails(tmp_path, drop):
    result, text = run_deck(tmp_path, drop=drop)
    report(f"deck without '{drop}': exit {result.returncode}")
    assert result.returncode != 0
    assert "error:" in text
