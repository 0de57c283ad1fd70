# ===========================================================================
# test_measure.py  Known-answer tests of the measurement code
# ===========================================================================
import math

import numpy as np
import pytest

from bamvik import measure


def quantized_sine(count=64, cycles=7, amplitude=500.0, offset=511.5, phase=0.3):
    n = np.arange(count)
    return np.round(offset + amplitude * np.sin(2 * math.pi * cycles * n / count + phase))


# ---------------------------------------------------------------------------
# sine fit and code error
# ---------------------------------------------------------------------------
def test_fit_recovers_amplitude_and_offset():
    codes = quantized_sine(amplitude=400.0, offset=520.0)
    _, amplitude, offset = measure.sine_fit(codes, 7)
    assert amplitude == pytest.approx(400.0, abs=0.2)
    assert offset == pytest.approx(520.0, abs=0.2)


def test_code_error_of_clean_codes_is_quantization():
    assert measure.code_error(quantized_sine(), 7) <= 0.55


def test_code_error_sees_one_wrong_code_in_either_place():
    for where in (3, 40):
        codes = quantized_sine()
        codes[where] += 6
        error = measure.code_error(codes, 7)
        # the fit absorbs a small share of the step
        assert 5.0 < error < 6.5


def test_phase_of_a_known_sine_in_either_sign():
    for phase in (0.3, -1.2):
        assert measure.sine_phase(quantized_sine(phase=phase), 7) == pytest.approx(phase, abs=0.01)
    shifted = np.roll(quantized_sine(phase=0.3), 1)
    assert measure.sine_phase(shifted, 7) == pytest.approx(0.3 - 2 * math.pi * 7 / 64, abs=0.01)


def test_code_error_rejects_wrong_cycles_and_garbage():
    with pytest.raises(measure.MeasureError):
        measure.code_error(quantized_sine(), 40)
    codes = quantized_sine()
    codes[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.code_error(codes, 7)
    with pytest.raises(measure.MeasureError):
        measure.code_error([], 7)


# ---------------------------------------------------------------------------
# gain slope
# ---------------------------------------------------------------------------
def test_gain_slope_reads_80_db_in_either_order():
    gain = 10 ** (80 / 20)
    verr = np.array([2.5e-6, -4.0e-6])
    vout = gain * verr + 1e-4
    assert measure.to_db(measure.gain_slope(vout, verr)) == pytest.approx(80, abs=0.01)
    assert measure.to_db(measure.gain_slope(vout[::-1], verr[::-1])) == pytest.approx(80, abs=0.01)


def test_gain_slope_catches_a_swapped_sign():
    verr = np.array([2.5e-6, -4.0e-6])
    vout = -1e4 * verr
    with pytest.raises(measure.MeasureError):
        measure.to_db(measure.gain_slope(vout, verr))


def test_gain_slope_rejects_missing_points():
    with pytest.raises(measure.MeasureError):
        measure.gain_slope([0.1], [1e-6])
    with pytest.raises(measure.MeasureError):
        measure.gain_slope([0.1, 0.2], [1e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        measure.gain_slope([0.1, float("nan")], [1e-6, 2e-6])


# ---------------------------------------------------------------------------
# phase margin
# ---------------------------------------------------------------------------
def two_pole_loop(frequency, dc=1e4, pole1=1e4, pole2=200e6):
    return dc / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 801)
    margin, crossing = measure.phase_margin(frequency, two_pole_loop(frequency))
    # analytic: |T| = 1 where f^2 (1 + f^2/p2^2) = (dc p1)^2
    p2, gbw = 200e6, 1e8
    f = math.sqrt((-p2**2 + math.sqrt(p2**4 + 4 * gbw**2 * p2**2)) / 2)
    expected = 180 - math.degrees(math.atan(f / 1e4) + math.atan(f / p2))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(f, rel=0.01)


def test_phase_margin_orders_two_loops_either_way():
    frequency = np.logspace(2, 10, 801)
    wide = measure.phase_margin(frequency, two_pole_loop(frequency, pole2=400e6))[0]
    narrow = measure.phase_margin(frequency, two_pole_loop(frequency, pole2=100e6))[0]
    assert wide > narrow + 10
    assert min(narrow, wide) == narrow and min(wide, narrow) == narrow


def test_phase_margin_rejects_inverted_or_missing_loop():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(frequency))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency)[:-1])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 * np.ones(frequency.size))


def test_gain_at_low_frequency_of_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    gain = two_pole_loop(frequency)
    # 80 dB less the first pole's 3.01 dB at its own frequency
    assert measure.gain_db_at(frequency, gain, 1e3) == pytest.approx(80 - 10 * math.log10(1.01), abs=1e-6)
    assert measure.gain_db_at(frequency, gain, 1e4) == pytest.approx(80 - 10 * math.log10(2), abs=0.01)
    assert measure.gain_db_at(frequency, 1e-6 * gain, 1e3) == pytest.approx(-40.04, abs=0.01)


def test_gain_at_outside_sweep_or_of_garbage_fails():
    frequency = np.logspace(3, 10, 281)
    gain = two_pole_loop(frequency)
    with pytest.raises(measure.MeasureError):
        measure.gain_db_at(frequency, gain, 100)
    with pytest.raises(measure.MeasureError):
        measure.gain_db_at(frequency, gain[:-1], 1e3)
    broken = gain.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.gain_db_at(frequency, broken, 1e3)


# ---------------------------------------------------------------------------
# settling and worst case
# ---------------------------------------------------------------------------
def test_settling_error_of_exponential():
    time = np.linspace(0, 30e-9, 3001)
    tau = 3e-9
    value = 0.5 * (1 - np.exp(-time / tau))
    error = measure.settling_error(time, value, 30e-9, 0.5)
    assert error == pytest.approx(-0.5 * math.exp(-10), rel=1e-3)


def test_settling_error_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_error([0, 1e-9], [0, 1], 2e-9, 1)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([0.1, -0.3, 0.2]) == -0.3
    assert measure.worst([0.2, -0.3, 0.1][::-1]) == -0.3
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ---------------------------------------------------------------------------
# Middlebrook double injection
# ---------------------------------------------------------------------------
def test_middlebrook_recovers_loop_gain_with_both_impedances_finite():
    from bamvik import loop
    frequency = np.logspace(3, 10, 200)
    s = 2j * math.pi * frequency
    gain = 1e3 / (1 + s / (2 * math.pi * 1e5))          # driver's open-circuit gain
    source = 2e3 / (1 + s * 2e3 * 50e-15)               # driver's output impedance
    load = 1 / (s * 200e-15) + 5e3                       # the loop input's impedance
    true = gain * load / (source + load)
    tv = gain + source / load
    ti = (1 + gain) * load / source
    assert np.allclose(loop.middlebrook(tv, ti), true, rtol=1e-9)


def test_middlebrook_swapped_ratios_give_another_answer():
    from bamvik import loop
    tv, ti = 50.0 + 0j, 3.0 + 0j
    assert not np.isclose(loop.middlebrook(tv, ti), loop.middlebrook(1 / tv, ti))


# ---------------------------------------------------------------------------
# words, edges and decisions
# ---------------------------------------------------------------------------
def bit_waves(codes, period=1.0, supply=1.2):
    time = np.arange(len(codes) * 10 + 1) * period / 10
    slot = np.minimum((time / period).astype(int), len(codes) - 1)
    bits = np.array([[(codes[s] >> b) & 1 for b in range(10)] for s in slot], dtype=float)
    return time, bits * supply


def test_read_words_weighs_lsb_first():
    from bamvik import words
    codes = [1, 512, 1023, 300]
    time, bits = bit_waves(codes)
    read = words.read_words(time, bits, 0.5, 1.0, len(codes), 1.2)
    assert read.tolist() == codes


def test_read_words_rejects_mid_level_and_short_record():
    from bamvik import words
    time, bits = bit_waves([5, 6])
    bits[:, 3] = 0.6
    with pytest.raises(measure.MeasureError):
        words.read_words(time, bits, 0.5, 1.0, 2, 1.2)
    time, bits = bit_waves([5, 6])
    with pytest.raises(measure.MeasureError):
        words.read_words(time, bits, 0.5, 1.0, 3, 1.2)


def test_crossings_find_the_right_edges():
    time = np.linspace(0, 4, 401)
    clock = np.where((time % 2) < 1, 0.0, 1.2)
    rising = measure.crossings(time, clock, 0.6, rising=True)
    falling = measure.crossings(time, clock, 0.6, rising=False)
    assert rising == pytest.approx([0.995, 2.995], abs=1e-6)
    assert falling == pytest.approx([1.995, 3.995], abs=1e-6)
    assert measure.next_edge(rising, 1.5) == pytest.approx(2.995, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.next_edge(rising, 3.5)


def test_decision_decodes_the_illegal_pattern_as_zero():
    assert measure.decision(True, True) == 1
    assert measure.decision(False, False) == -1
    assert measure.decision(False, True) == 0
    assert measure.decision(True, False) == 0


# ---------------------------------------------------------------------------
# bench output files
# ---------------------------------------------------------------------------
def test_figures_take_the_last_value_and_need_fails_on_missing(tmp_path):
    from bamvik import results
    log = tmp_path / "run.log"
    log.write_text("gain = 1\nnoise line\nvout_1 = 2.5e-2\ngain = 3\ncodes: 1 2 3\n")
    found = results.figures(log)
    assert found["gain"] == 3 and found["vout_1"] == 0.025
    with pytest.raises(measure.MeasureError):
        results.need(found, "verr_1")
    with pytest.raises(measure.MeasureError):
        results.figures(tmp_path / "missing.log")


def test_wrdata_rejects_wrong_columns_and_garbage(tmp_path):
    from bamvik import results
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    time, values = results.wrdata(good, 2)
    assert values.tolist() == [[1, 2], [3, 4]]
    with pytest.raises(measure.MeasureError):
        results.wrdata(good, 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 x\n")
    with pytest.raises(measure.MeasureError):
        results.wrdata(bad, 2)


# ---------------------------------------------------------------------------
# final state
# ---------------------------------------------------------------------------
def test_still_passes_a_settled_series():
    values = 0.55 - 0.08 * 0.5 ** np.arange(30)
    assert measure.still(values, 0.5e-3) < 0.5e-3


def test_still_fails_a_series_that_is_still_settling():
    # ratio 0.8 a period, 3.6 mV a period at the end, as the backend common mode did
    values = 0.55 - 0.0144 * 0.8 ** np.arange(-16, 0)[::-1]
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.still(values, 0.5e-3)


def test_still_fails_a_slow_drift_under_the_step_bound():
    values = 0.55 + 0.4e-3 * np.arange(20)
    with pytest.raises(measure.MeasureError, match="residual slope"):
        measure.still(values, 0.5e-3)
