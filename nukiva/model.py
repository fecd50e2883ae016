"""Trim law of the Verilog-A model and the model bench's measurements"""

import math
from dataclasses import dataclass, replace

MAGNITUDE_BITS = 7
CODE_MIN = -127
CODE_MAX = 127
CODES = range(CODE_MIN, CODE_MAX + 1)


class ModelError(ValueError):
    """A parameter or a reading that the model bench cannot use."""


def finite(name, value):
    """Return value as a float, or fail on a missing or non-finite one."""
    if value is None:
        raise ModelError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}={value!r} is not a number") from error
    if not math.isfinite(number):
        raise ModelError(f"{name}={value!r} is not finite")
    return number


def decode(code):
    """Split a two's complement code into the DAC's sign and magnitude, -128 saturated."""
    if isinstance(code, bool) or not isinstance(code, int) or not -128 <= code <= 127:
        raise ModelError(f"code {code!r} is not an integer from -128 to 127")
    return code < 0, min(abs(code), CODE_MAX)


@dataclass(frozen=True)
class TrimLaw:
    """Input-referred offset of the macro against the trim code."""

    vos0: float
    gm_id: float
    tail: float
    up: tuple
    down: tuple
    span_up: float = 1.0
    span_down: float = 1.0
    scale_up: float = 1.0
    scale_down: float = 1.0

    def __post_init__(self):
        finite("vos0", self.vos0)
        for name in ("gm_id", "tail", "span_up", "span_down", "scale_up", "scale_down"):
            if finite(name, getattr(self, name)) <= 0:
                raise ModelError(f"{name}={getattr(self, name)} is not positive")
        for side in ("up", "down"):
            currents = getattr(self, side)
            if len(currents) != MAGNITUDE_BITS:
                raise ModelError(f"{side} holds {len(currents)} bit currents, not {MAGNITUDE_BITS}")
            for bit, current in enumerate(currents):
                if finite(f"{side}{bit}", current) <= 0:
                    raise ModelError(f"{side}{bit}={current} is not a positive current")

    def dac_current(self, code):
        negative, magnitude = decode(code)
        bits = self.down if negative else self.up
        return sum(current for bit, current in enumerate(bits) if magnitude >> bit & 1)

    def pair_law(self, code):
        """Return (2 / (gm/ID)) m atanh(I_dac / (m I_T)), unsigned and unscaled."""
        negative, _ = decode(code)
        span = self.span_down if negative else self.span_up
        ratio = self.dac_current(code) / (span * self.tail)
        if ratio >= 1:
            raise ModelError(f"DAC current at code {code} exceeds the law's span of the tail current")
        return 2 / self.gm_id * span * math.atanh(ratio)

    def offset(self, code):
        negative, _ = decode(code)
        if negative:
            return self.vos0 - self.scale_down * self.pair_law(code)
        return self.vos0 + self.scale_up * self.pair_law(code)

    def fitted(self, offsets):
        """Return the law with vos0 and both scales taken from offsets at 0, +127 and -127."""
        for code in (0, CODE_MAX, CODE_MIN):
            if code not in offsets:
                raise ModelError(f"no transistor offset at code {code:+d}")
        zero = finite("offset at code 0", offsets[0])
        scale_up = (finite("offset at +127", offsets[CODE_MAX]) - zero) / self.pair_law(CODE_MAX)
        scale_down = (zero - finite("offset at -127", offsets[CODE_MIN])) / self.pair_law(CODE_MIN)
        if scale_up <= 0 or scale_down <= 0:
            raise ModelError(f"the offset moves the wrong way with the code: scales {scale_up:.3f} "
                             f"and {scale_down:.3f}")
        return replace(self, vos0=zero, scale_up=scale_up, scale_down=scale_down)


def law_span(first, second, ratio):
    """Find m for which atanh(second / m) / atanh(first / m) equals a measured ratio.

    first and second are two injected currents over the tail current, and ratio
    is the offset at the second over the offset at the first. m is 1 for a pair
    in weak inversion and grows toward strong inversion, where the law bends less,
    so a bend beyond the weak-inversion law is refused.
    """
    first = finite("first current ratio", first)
    second = finite("second current ratio", second)
    ratio = finite("offset ratio", ratio)
    if not 0 < first < second < 1:
        raise ModelError(f"current ratios {first} and {second} must rise between 0 and 1")

    def bent(span):
        return math.atanh(second / span) / math.atanh(first / span)

    low, high = 1.0, 1e4
    if not bent(high) < ratio <= bent(low):
        raise ModelError(f"offset ratio {ratio:.6f} is outside the law's range "
                         f"{bent(high):.6f} to {bent(low):.6f}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if bent(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def nulled_offset(prediction, reading, gain, limit=0.25):
    """Return the input-referred offset from one reading at the predicted null."""
    prediction = finite("prediction", prediction)
    reading = finite("reading", reading)
    gain = finite("gain", gain)
    if gain <= 0:
        raise ModelError(f"gain {gain} is not positive")
    if abs(reading) > limit:
        raise ModelError(f"reading {reading * 1e3:+.1f} mV is outside +-{limit * 1e3:.0f} mV "
                         "of the null, so the output may have railed")
    return prediction + reading / gain


def stage_response(frequencies, magnitudes):
    """Return the low-frequency gain and the -3 dB frequency of one response."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 3:
        raise ModelError(f"response has {len(frequencies)} frequencies and {len(magnitudes)} magnitudes")
    points = [(finite("frequency", f), finite("magnitude", m)) for f, m in zip(frequencies, magnitudes)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])) or points[0][0] <= 0:
        raise ModelError("response frequencies are not positive and rising")
    gain = points[0][1]
    if gain <= 0:
        raise ModelError(f"low-frequency gain {gain} is not positive")

    # Interpolate the -3 dB crossing on log axes
    level = gain / math.sqrt(2)
    for (f1, m1), (f2, m2) in zip(points, points[1:]):
        if m1 >= level > m2:
            share = math.log(m1 / level) / math.log(m1 / m2)
            return gain, f1 * (f2 / f1) ** share
    raise ModelError("response never falls 3 dB below its low-frequency gain")


def cmrr_db(differential_gain, common_gain):
    differential_gain = abs(finite("differential gain", differential_gain))
    common_gain = abs(finite("common-mode gain", common_gain))
    if differential_gain == 0 or common_gain == 0:
        raise ModelError("a gain of zero gives no CMRR")
    return 20 * math.log10(differential_gain / common_gain)


def largest_error(transistor, model):
    """Return the code and the size of the largest difference between two offset tables."""
    if not transistor or set(transistor) != set(model):
        raise ModelError("the transistor and model tables cover different codes")
    errors = {code: abs(finite(f"transistor offset at {code}", transistor[code])
                        - finite(f"model offset at {code}", model[code])) for code in transistor}
    code = max(errors, key=errors.get)
    return code, errors[code]


def code_steps(offsets):
    """Return the one-code steps of an offset table over -127..+127 as {lower code: step}."""
    missing = [code for code in CODES if code not in offsets]
    if missing:
        raise ModelError(f"{len(missing)} codes have no offset, first {missing[0]:+d}")
    return {code: finite(f"offset at {code + 1}", offsets[code + 1]) - finite(f"offset at {code}", offsets[code])
            for code in CODES if code < CODE_MAX}


def step_faults(steps, largest):
    """Return a line for every step that is not positive or not below largest."""
    return [f"step {code:+d} to {code + 1:+d} is {step * 1e6:+.2f} uV"
            for code, step in sorted(steps.items()) if not 0 < step < largest]
