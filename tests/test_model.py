"""Model law and model bench measurement tests"""

import math

import numpy
import pytest

from nukiva import model_bench, model_records
from nukiva.model import (CODES, ModelError, TrimLaw, cmrr_db, code_steps, decode, largest_error, law_span,
                          nulled_offset, stage_response, step_faults)
from nukiva.trim_bench import BenchError

BINARY = tuple(1e-9 * 2 ** bit for bit in range(7))


def law(**changes):
    values = dict(vos0=0.0, gm_id=25.0, tail=1e-6, up=BINARY, down=BINARY)
    values.update(changes)
    return TrimLaw(**values)


def test_decode_saturates_minus_128():
    print("decoding +5, -5, 0, +127 and -128")
    assert decode(5) == (False, 5)
    assert decode(-5) == (True, 5)
    assert decode(0) == (False, 0)
    assert decode(127) == (False, 127)
    assert decode(-128) == (True, 127)
    for code in (128, -129, 1.5, None, True):
        with pytest.raises(ModelError):
            decode(code)


def test_dac_current_sums_the_bits_of_the_active_side():
    down = tuple(2 * current for current in BINARY)
    trim = law(down=down)
    assert trim.dac_current(0) == 0
    assert trim.dac_current(5) == pytest.approx(5e-9)
    assert trim.dac_current(-5) == pytest.approx(10e-9)
    assert trim.dac_current(127) == pytest.approx(127e-9)


def test_offset_follows_the_atanh_law():
    # 127 nA of a 1 uA tail at gm/ID 25: (2 / 25) atanh(0.127) = 10.2151 mV
    trim = law(vos0=20e-6)
    assert trim.offset(127) == pytest.approx(20e-6 + 0.08 * math.atanh(0.127), rel=1e-12)
    assert trim.offset(127) == pytest.approx(10.2351e-3, abs=1e-7)
    assert trim.offset(-127) == pytest.approx(20e-6 - 0.08 * math.atanh(0.127), rel=1e-12)
    assert trim.offset(0) == pytest.approx(20e-6)


def test_span_flattens_the_law_and_keeps_its_slope():
    weak = law()
    flat = law(span_up=2.0)
    assert flat.offset(1) == pytest.approx(weak.offset(1), rel=1e-5)
    assert flat.offset(127) < weak.offset(127)
    assert flat.offset(127) == pytest.approx(0.08 * 2 * math.atanh(0.0635), rel=1e-12)


def test_fit_recovers_offset_and_scales():
    truth = law(vos0=-7e-6, scale_up=0.97, scale_down=1.01)
    offsets = {code: truth.offset(code) for code in (0, 127, -127)}
    fitted = law().fitted(offsets)
    assert fitted.vos0 == pytest.approx(-7e-6)
    assert fitted.scale_up == pytest.approx(0.97)
    assert fitted.scale_down == pytest.approx(1.01)
    for code in (-100, -3, 45):
        assert fitted.offset(code) == pytest.approx(truth.offset(code), abs=1e-12)


def test_fit_rejects_a_law_that_runs_backwards_or_a_missing_code():
    truth = law()
    swapped = {0: 0.0, 127: truth.offset(-127), -127: truth.offset(127)}
    with pytest.raises(ModelError):
        law().fitted(swapped)
    with pytest.raises(ModelError):
        law().fitted({0: 0.0, 127: 1e-3})
    with pytest.raises(ModelError):
        law().fitted({0: 0.0, 127: math.nan, -127: -1e-3})


@pytest.mark.parametrize("changes", [dict(gm_id=0.0), dict(tail=-1e-6), dict(up=BINARY[:6]),
                                     dict(down=BINARY[:6] + (math.nan,)), dict(up=BINARY[:6] + (-1e-9,)),
                                     dict(span_down=0.0)])
def test_law_rejects_bad_parameters(changes):
    with pytest.raises(ModelError):
        law(**changes)


def test_law_span_inverts_a_known_bend():
    first, second = 0.055, 0.11
    for span in (1.0, 1.25, 1.6, 3.0):
        ratio = math.atanh(second / span) / math.atanh(first / span)
        assert law_span(first, second, ratio) == pytest.approx(span, rel=1e-6)


@pytest.mark.parametrize("first, second, ratio", [(0.11, 0.055, 2.0), (0.055, 0.11, 1.9), (0.055, 0.11, 2.5),
                                                  (0.055, 0.11, math.nan), (0.055, None, 2.0)])
def test_law_span_rejects_a_ratio_outside_the_law(first, second, ratio):
    with pytest.raises(ModelError):
        law_span(first, second, ratio)


def test_nulled_offset_adds_the_referred_reading():
    assert nulled_offset(1e-3, 2e-3, 100.0) == pytest.approx(1.02e-3)
    assert nulled_offset(-1e-3, 2e-3, 100.0) == pytest.approx(-0.98e-3)
    assert nulled_offset(0.0, -5e-3, 50.0) == pytest.approx(-100e-6)


@pytest.mark.parametrize("prediction, reading, gain", [(0.0, 0.3, 100.0), (0.0, -0.3, 100.0), (0.0, 1e-3, -100.0),
                                                       (0.0, 1e-3, 0.0), (0.0, None, 100.0), (math.inf, 0.0, 100.0)])
def test_nulled_offset_rejects_railed_or_garbled_readings(prediction, reading, gain):
    with pytest.raises(ModelError):
        nulled_offset(prediction, reading, gain)


def single_pole(gain, pole_hz, frequencies):
    return [gain / math.hypot(1, f / pole_hz) for f in frequencies]


def test_stage_response_finds_gain_and_pole():
    frequencies = [10 ** (index / 20) for index in range(0, 121)]
    gain, pole = stage_response(frequencies, single_pole(50.0, 20e3, frequencies))
    assert gain == pytest.approx(50.0, rel=1e-6)
    assert pole == pytest.approx(20e3, rel=2e-3)
    gain, pole = stage_response(frequencies, single_pole(2.0, 130e3, frequencies))
    assert pole == pytest.approx(130e3, rel=2e-3)


def test_stage_response_rejects_garbled_curves():
    frequencies = [1.0, 10.0, 100.0, 1000.0]
    with pytest.raises(ModelError):
        stage_response(frequencies, [1.0, 1.0, 1.0, 1.0])
    with pytest.raises(ModelError):
        stage_response(frequencies[::-1], [1.0, 0.9, 0.5, 0.1])
    with pytest.raises(ModelError):
        stage_response(frequencies, [1.0, 0.9, 0.5])
    with pytest.raises(ModelError):
        stage_response(frequencies, [1.0, math.nan, 0.5, 0.1])


def test_cmrr():
    assert cmrr_db(100.0, 1e-3) == pytest.approx(100.0)
    assert cmrr_db(-100.0, 1e-4) == pytest.approx(120.0)
    for differential, common in ((100.0, 0.0), (None, 1e-3), (100.0, math.nan)):
        with pytest.raises(ModelError):
            cmrr_db(differential, common)


def test_largest_error_picks_the_worst_in_both_orders():
    transistor = {0: 0.0, 1: 70e-6, 2: 140e-6}
    model = {0: 1e-6, 1: 73e-6, 2: 138e-6}
    assert largest_error(transistor, model) == (1, pytest.approx(3e-6))
    model = {0: 3e-6, 1: 71e-6, 2: 138e-6}
    assert largest_error(transistor, model) == (0, pytest.approx(3e-6))
    assert largest_error(model, transistor) == (0, pytest.approx(3e-6))
    with pytest.raises(ModelError):
        largest_error(transistor, {0: 0.0, 1: 70e-6})
    with pytest.raises(ModelError):
        largest_error(transistor, {0: 0.0, 1: math.nan, 2: 0.0})
    with pytest.raises(ModelError):
        largest_error({}, {})


def test_code_steps_flag_a_swap_of_upper_bits():
    good = law()
    offsets = {code: good.offset(code) for code in CODES}
    steps = code_steps(offsets)
    assert len(steps) == 254
    assert step_faults(steps, 100e-6) == []

    # Bits 5 and 6 swapped between decoder and DAC
    swapped = law(up=BINARY[:5] + (BINARY[6], BINARY[5]), down=BINARY[:5] + (BINARY[6], BINARY[5]))
    faults = step_faults(code_steps({code: swapped.offset(code) for code in CODES}), 100e-6)
    assert faults and any("+31 to +32" in line for line in faults)

    # A step of exactly zero and one at the limit both fail
    offsets[10] = offsets[9]
    offsets[-50] = offsets[-51] + 100e-6
    offsets[-49] = offsets[-50] + 10e-6
    faults = step_faults(code_steps(offsets), 100e-6)
    assert any("+9 to +10" in line for line in faults)
    assert any("-51 to -50" in line for line in faults)


def test_code_steps_need_every_code():
    offsets = {code: code * 70e-6 for code in CODES}
    del offsets[33]
    with pytest.raises(ModelError):
        code_steps(offsets)


def test_printed_values_and_missing_names():
    lines = ["reading_m127 = -1.234500000000e-04", "Note: gmin stepping", "supply_p3 = 1.05e-05",
             "reading_p0 = nan"]
    values = model_bench.printed_values(lines)
    assert values["reading_m127"] == pytest.approx(-1.2345e-4)
    assert values["supply_p3"] == pytest.approx(1.05e-5)
    with pytest.raises(ModelError):
        model_bench.take(values, "reading_p0", "test")
    with pytest.raises(BenchError):
        model_bench.take(values, "reading_p1", "test")


def test_bit_currents_average_both_steps():
    values = {"up_zero": 1e-12, "up_full": 127e-9 + 1e-12, "down_zero": 0.0, "down_full": 254e-9}
    for bit in range(7):
        values[f"up_bit{bit}"] = 1e-12 + 1.01 * BINARY[bit]
        values[f"up_without{bit}"] = values["up_full"] - 0.99 * BINARY[bit]
        values[f"down_bit{bit}"] = 2 * BINARY[bit]
        values[f"down_without{bit}"] = 254e-9 - 2 * BINARY[bit]
    currents = model_bench.bit_currents(values)
    assert currents["up"] == pytest.approx(BINARY, rel=1e-9)
    assert currents["down"] == pytest.approx(tuple(2 * current for current in BINARY), rel=1e-9)
    del values["down_without3"]
    with pytest.raises(BenchError):
        model_bench.bit_currents(values)


def test_read_response_rejects_a_short_row(tmp_path):
    path = tmp_path / "stage_response.txt"
    path.write_text("1 50 1 100\n10 50 10 100\n100 49\n")
    with pytest.raises(BenchError):
        model_bench.read_response(path)
    path.write_text("1 50 1 100\n10 50 10 100\n")
    frequencies, first, second = model_bench.read_response(path)
    assert frequencies == [1.0, 10.0] and first == [50.0, 50.0] and second == [2.0, 2.0]
    with pytest.raises(BenchError):
        model_bench.read_response(tmp_path / "missing.txt")


def test_card_reader(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model nukiva_model nukiva gain1=49.9 vos0=-5.2e-06 up6=5.49e-08\n")
    name, parameters = model_records.read_card(card)
    assert name == "nukiva_model"
    assert parameters == {"gain1": pytest.approx(49.9), "vos0": pytest.approx(-5.2e-6), "up6": pytest.approx(5.49e-8)}
    for text in (".model nukiva_model nukiva gain1\n", ".model other psp103 gain1=1\n", "",
                 ".model nukiva_model nukiva gain1=abc\n"):
        card.write_text(text)
        with pytest.raises((model_records.RecordError, ModelError)):
            model_records.read_card(card)
    with pytest.raises(model_records.RecordError):
        model_records.read_card(tmp_path / "missing.spice")


def test_spread_table_round_trip_and_garbled_rows(tmp_path):
    table = tmp_path / "spread.csv"
    samples = [[10.0 * row + column for column in range(len(model_records.SPREAD_NAMES))] for row in range(3)]
    model_records.write_spread(samples, table, "test")
    assert model_records.read_spread_file(table).tolist() == samples
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1] + ["1,2,3"]) + "\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_spread_file(table)
    table.write_text("\n".join(lines[:-1] + [lines[-1].replace("20", "nan", 1)]) + "\n")
    with pytest.raises(ModelError):
        model_records.read_spread_file(table)
    table.write_text("vos0_uv,up0_na\n1,2\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_spread_file(table)
    with pytest.raises(model_records.RecordError):
        model_records.read_spread_file(tmp_path / "missing.csv")


def test_draws_keep_mean_and_need_enough_samples():
    generator = numpy.random.default_rng(5)
    samples = generator.normal([100.0, 50.0], [10.0, 1.0], size=(400, 2))
    drawn = model_records.draw(samples, 4000, seed=1)
    assert drawn.shape == (4000, 2)
    assert drawn.mean(axis=0) == pytest.approx([100.0, 50.0], abs=0.6)
    assert drawn.std(axis=0) == pytest.approx([10.0, 1.0], rel=0.08)
    with pytest.raises(model_records.RecordError):
        model_records.draw(samples[:3], 10, seed=1)


def test_converged_percent():
    assert model_records.converged_percent([10e-6, -59e-6, 61e-6, None]) == pytest.approx(50.0)
    assert model_records.converged_percent([-61e-6, 0.0]) == pytest.approx(50.0)
    assert model_records.converged_percent([0.0] * 99 + [70e-6]) == pytest.approx(99.0)
    with pytest.raises(model_records.RecordError):
        model_records.converged_percent([])
    with pytest.raises(ModelError):
        model_records.converged_percent([math.nan])


def test_law_from_card_matches_the_law_and_needs_every_parameter():
    truth = law(vos0=3e-6, span_up=1.2, scale_down=0.98)
    parameters = {"vos0": 3e-6, "gm_id": 25.0, "tail": 1e-6, "span_up": 1.2, "span_down": 1.0,
                  "scale_up": 1.0, "scale_down": 0.98, "gain1": 50.0}
    for bit in range(7):
        parameters[f"up{bit}"] = BINARY[bit]
        parameters[f"down{bit}"] = BINARY[bit]
    rebuilt = model_records.law_from_card(parameters)
    for code in (-127, -64, 0, 63, 127):
        assert rebuilt.offset(code) == pytest.approx(truth.offset(code), abs=1e-15)
    del parameters["down3"]
    with pytest.raises(model_records.RecordError):
        model_records.law_from_card(parameters)


def test_pair_figures_find_the_span_of_each_side():
    tail, gm_id = 1e-6, 25.0
    values = {"pair_gm_id": gm_id, "pair_tail": tail, "follower_zero": 12e-6}
    for side, span, sign in (("up", 1.25, -1.0), ("down", 1.6, 1.0)):
        for index, current in enumerate(model_bench.INJECTED_A):
            offset = 2 / gm_id * span * math.atanh(current / (span * tail))
            values[f"follower_{side}{index}"] = 12e-6 + sign * offset
    found_gm_id, found_tail, spans = model_bench.pair_figures(values)
    assert (found_gm_id, found_tail) == (gm_id, tail)
    assert spans["up"] == pytest.approx(1.25, rel=1e-6)
    assert spans["down"] == pytest.approx(1.6, rel=1e-6)
    values["follower_down0"] = values["follower_zero"]
    with pytest.raises(BenchError):
        model_bench.pair_figures(values)
    del values["follower_up1"]
    with pytest.raises(BenchError):
        model_bench.pair_figures(values)
