"""Trim procedure tests"""

import math

import pytest

from nukiva.trim import TrimError, trim

LSB = 70e-6
GAIN = 100.0
VREF = 0.6
VDD = 1.2


def amplifier(offset_lsb, step_lsb=1.0, low=None, high=None):
    """Return a reading callback for out - vref = gain * (offset + code * step)."""
    codes = []

    def read(code):
        assert -127 <= code <= 127, f"code {code} outside -127..127"
        codes.append(code)
        reading = GAIN * LSB * (offset_lsb + code * step_lsb)
        if low is not None:
            reading = max(low - VREF, min(high - VREF, reading))
        return reading

    read.codes = codes
    return read


def run(read, **options):
    settings = dict(lsb_v=LSB, gain=GAIN, vref=VREF, vdd=VDD)
    settings.update(options)
    return trim(read, **settings)


@pytest.mark.parametrize("offset_lsb, code", [
    (0.0, 0),
    (0.9, -1),
    (-0.9, 1),
    (3.3, -3),
    (-3.3, 3),
    (50.3, -50),
    (-50.3, 50),
    (63.6, -64),
    (-63.6, 64),
])
def test_linear_amplifier(offset_lsb, code):
    print(f"offset {offset_lsb:+.1f} LSB should trim to code {code:+d}")
    read = amplifier(offset_lsb)
    result = run(read)

    assert result.code == code
    expected = GAIN * LSB * (offset_lsb + code)
    assert result.reading == pytest.approx(expected, abs=1e-12)
    assert abs(result.reading) <= 0.5 * LSB * GAIN
    assert result.log[0][0] == 0
    assert len(result.log) == len(read.codes) <= 11


def test_sub_lsb_offset_ends_within_half_lsb():
    for offset_lsb in (0.9, -0.9, 0.6, -0.6):
        result = run(amplifier(offset_lsb))
        residual_lsb = abs(result.reading) / (GAIN * LSB)
        print(f"offset {offset_lsb:+.1f} LSB leaves {residual_lsb:.2f} LSB at code {result.code:+d}")
        assert residual_lsb <= 0.5


def test_sign_follows_code_zero():
    assert run(amplifier(10.2)).code < 0
    assert run(amplifier(-10.2)).code > 0


@pytest.mark.parametrize("offset_lsb, code", [(126.8, -127), (-126.8, 127)])
def test_full_range_does_not_wrap(offset_lsb, code):
    # Clip the output 150 mV inside the rails, as a real output stage does
    read = amplifier(offset_lsb, low=0.15, high=1.05)
    result = run(read)

    print(f"offset {offset_lsb:+.1f} LSB trims to {result.code:+d} with codes {sorted(set(read.codes))}")
    assert result.code == code
    assert max(abs(value) for value in read.codes) <= 127
    assert result.reading == pytest.approx(GAIN * LSB * (offset_lsb + code), abs=1e-12)


@pytest.mark.parametrize("offset_lsb", [140.0, -140.0])
def test_offset_beyond_range_fails(offset_lsb):
    read = amplifier(offset_lsb, low=0.15, high=1.05)
    with pytest.raises(TrimError, match="exceeds one LSB"):
        run(read)
    assert max(abs(value) for value in read.codes) <= 127


def test_residual_limit_is_one_lsb():
    # Use a step of 1.8 LSB so that the best residual is 0.9 LSB, then 1.2 LSB
    assert abs(run(amplifier(0.9, step_lsb=1.8, low=0.15, high=1.05)).reading) == pytest.approx(0.9 * GAIN * LSB)
    with pytest.raises(TrimError, match="exceeds one LSB"):
        run(amplifier(1.2, step_lsb=2.4, low=0.15, high=1.05))


@pytest.mark.parametrize("stuck_v", [0.0, 1.2, 0.03, 1.17])
def test_railed_amplifier_fails(stuck_v):
    with pytest.raises(TrimError, match="rail"):
        run(lambda code: stuck_v - VREF)


@pytest.mark.parametrize("stuck_v, message", [
    (0.04, "rail"), (0.06, "exceeds one LSB"), (1.16, "rail"), (1.14, "exceeds one LSB"),
])
def test_rail_margin_is_50_mv(stuck_v, message):
    # A stuck output 60 mV inside a rail passes the rail test and fails on its residual
    with pytest.raises(TrimError, match=message):
        run(lambda code: stuck_v - VREF)


@pytest.mark.parametrize("garbled", [None, math.nan, math.inf, -math.inf, "garbled"])
def test_garbled_reading_fails(garbled):
    def read(code):
        return garbled if code == -64 else GAIN * LSB * (3.3 + code)

    with pytest.raises(TrimError):
        run(read)


def test_missing_first_reading_fails():
    with pytest.raises(TrimError, match="no reading"):
        run(lambda code: None)
