"""Offset trim procedure"""

import math
from dataclasses import dataclass, field

CODE_MIN = -127
CODE_MAX = 127
MAGNITUDE_BITS = 7
RAIL_MARGIN_V = 0.05


class TrimError(RuntimeError):
    """A reading or a result that the trim procedure cannot accept."""


@dataclass
class TrimResult:
    code: int
    reading: float
    log: list = field(default_factory=list)


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def trim(read, lsb_v=70e-6, gain=100.0, vref=0.6, vdd=1.2):
    """Trim one amplifier through read(code), which returns out - vref in volts."""
    log = []

    def take(code):
        value = read(code)
        if value is None:
            raise TrimError(f"no reading at code {code}")
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise TrimError(f"reading {value!r} at code {code} is not a number") from error
        if not math.isfinite(value):
            raise TrimError(f"reading {value} at code {code} is not finite")
        out = vref + value
        if out < RAIL_MARGIN_V or out > vdd - RAIL_MARGIN_V:
            raise TrimError(f"out = {out:.4f} V at code {code} is within "
                            f"{RAIL_MARGIN_V * 1e3:.0f} mV of a rail")
        log.append((code, value))
        return value

    # Choose the sign from code 0
    start = take(0)
    positive_start = start >= 0
    direction = -1 if positive_start else 1

    # Set the magnitude bits from the most significant
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        if (take(direction * trial) >= 0) == positive_start:
            magnitude = trial

    # Keep the smallest of the three neighbouring readings
    centre = direction * magnitude
    candidates = sorted({clamp(centre - 1), centre, clamp(centre + 1)})
    readings = {code: take(code) for code in candidates}
    code = min(candidates, key=lambda candidate: abs(readings[candidate]))
    final = readings[code]
    residual = abs(final)

    # Reject a residual above one LSB
    if residual > lsb_v * gain:
        raise TrimError(f"residual {residual * 1e3:.3f} mV at code {code} exceeds one LSB "
                        f"({lsb_v * gain * 1e3:.3f} mV at the output)")
    return TrimResult(code=code, reading=final, log=log)

