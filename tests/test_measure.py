import numpy as np
import pytest

from apatrim import measure


def first_order_codes(value, count, start=0.0):
    """3-bit first-order delta-sigma codes of a constant input, as a fraction of the span."""
    state, codes = start, []
    for _ in range(count):
        level = np.clip(np.round((state * 7 + 7) / 2), 0, 7)
        codes.append(int(level))
        state += value - (2 * level - 7) / 7
    return np.array(codes)


def second_order_codes(signal):
    first, second, codes = 0.0, 0.0, []
    for value in signal:
        level = np.clip(np.round((second * 7 + 7) / 2), 0, 7)
        feedback = (2 * level - 7) / 7
        first += value - feedback
        second += first - feedback
        codes.append(int(level))
    return np.array(codes)


@pytest.mark.parametrize("offset", [-2.051e-3, 150e-6, 3.7e-3])
def test_triangular_mean_reads_a_known_offset(offset):
    codes = first_order_codes(offset / measure.SPAN_V, 64, start=0.3)
    assert measure.triangular_mean(codes) == pytest.approx(offset, abs=12e-6)


def test_triangular_mean_sign_and_scale():
    codes = first_order_codes(-0.25, 64)
    reading = measure.triangular_mean(codes)
    assert reading < 0
    assert reading == pytest.approx(-0.25 * measure.SPAN_V, rel=0.02)


def test_triangular_weights_peak_in_the_middle():
    weights = measure.triangular_weights(32)
    assert list(weights[:3]) == [1, 2, 3] and weights[15] == weights[16] == 16 and weights[-1] == 1
    assert weights.sum() == 272


def test_offset_before_removes_the_trim_at_mid_scale():
    codes = first_order_codes(0.0, 64)
    assert measure.offset_before(codes, 64) == pytest.approx(63e-6, abs=1e-6)
    assert measure.offset_before(codes, 63) == pytest.approx(-63e-6, abs=1e-6)


def test_gain_error_of_a_converter_reading_ten_percent_low():
    zero = first_order_codes(0.001, 64)
    applied = 8.9e-3
    high = first_order_codes(0.001 + 0.9 * applied / measure.SPAN_V, 64)
    assert measure.gain_error(zero, high, applied) == pytest.approx(-0.1, abs=0.005)
    assert measure.gain_error(zero, high, -applied) == pytest.approx(-1.9, abs=0.01)


def test_sndr_of_an_ideal_second_order_loop():
    count, rate = 512, 128e3
    time = np.arange(32 + count) / rate
    codes = second_order_codes(0.5 * np.sin(2 * np.pi * 1e3 * time))[32:]
    value = measure.sndr(codes, rate, 4e3, 1e3)
    assert 45 < value < 75


def test_sndr_reads_added_noise():
    rate, count = 128e3, 512
    time = np.arange(count) / rate
    tone = 3 + 3.4 * np.sin(2 * np.pi * 1e3 * time)
    random = np.random.default_rng(7)
    clean = measure.sndr(np.clip(np.round(tone), 0, 7), rate, 4e3, 1e3)
    noisy = np.clip(np.round(tone + random.choice([-1, 0, 1], count, p=[0.25, 0.5, 0.25])), 0, 7)
    assert measure.sndr(noisy, rate, 4e3, 1e3) < clean - 3


def test_sndr_of_a_tone_with_white_noise_matches_theory():
    rate, count = 128e3, 4096
    random = np.random.default_rng(3)
    time = np.arange(count) / rate
    amplitude, sigma = 0.5, 0.01
    levels = amplitude * np.sin(2 * np.pi * 1e3 * time) + random.normal(0, sigma, count)
    # the band is a sixteenth of the nyquist range
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 / 16))
    value = measure.sndr_of_levels(levels, rate, 4e3, 1e3)
    assert value == pytest.approx(expected, abs=1.0)
    halved = measure.sndr_of_levels(levels / 2, rate, 4e3, 1e3)
    assert halved == pytest.approx(value, abs=0.01)
    doubled_noise = amplitude * np.sin(2 * np.pi * 1e3 * time) + random.normal(0, 2 * sigma, count)
    assert measure.sndr_of_levels(doubled_noise, rate, 4e3, 1e3) == pytest.approx(expected - 6.02, abs=1.0)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 8, 4001)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e4)))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    expected = 180 + np.degrees(np.angle(gain[crossing]))
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.5)
    assert 45 < measure.phase_margin(frequency, gain) < 60


def test_phase_margin_of_positive_feedback_is_negative():
    frequency = np.logspace(0, 6, 601)
    single = 100 / (1 + 1j * frequency / 10)
    assert measure.phase_margin(frequency, single) == pytest.approx(90.6, abs=0.5)
    assert measure.phase_margin(frequency, -single) == pytest.approx(-89.4, abs=0.5)


def test_phase_margin_refuses_no_crossing():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 10))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e9))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency[::-1], 100 / (1 + 1j * frequency / 10))


def test_average_power_of_two_supplies():
    time = np.linspace(0, 1e-3, 101)
    current = np.where(time < 0.5e-3, 10e-6, 30e-6)
    assert measure.average_power(time, [current, np.full_like(time, 4e-6)], [1.8, 1.025]) == pytest.approx(1.8 * 20e-6 + 1.025 * 4e-6, rel=0.01)


def test_edges_find_rising_and_falling_crossings():
    time = np.linspace(0, 4, 401)
    wave = np.where((time % 2) < 1, 0.0, 1.8)
    wave = np.convolve(wave, np.ones(5) / 5, mode="same")
    rising = measure.edges(time, wave, 0.9, rising=True)
    falling = measure.edges(time, wave, 0.9, rising=False)
    assert rising[0] == pytest.approx(1.0, abs=0.02)
    assert falling[0] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("codes", [[], [1, 2, 3], [0, 8] * 32, [1.5] * 64, [float("nan")] * 64, [[1, 2], [3, 4]]])
def test_garbled_codes_fail(codes):
    with pytest.raises(measure.MeasurementError):
        measure.triangular_mean(codes)


def test_off_bin_tone_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sndr(np.zeros(512, dtype=int) + 3, 128e3, 4e3, 1.1e3)


@pytest.mark.parametrize("second, third", [(0.03, 0.01), (0.004, 0.05)])
def test_harmonics_of_a_distorted_tone(second, third):
    """A second-order loop of 4096 codes at 1.25 kHz (bin 40) with the harmonics added at the input, each read
    to within half a dB of its ratio to the tone."""
    rate, count = 128e3, 4096
    time = np.arange(64 + count) / rate
    phase = 2 * np.pi * 1.25e3 * time
    signal = 0.5 * np.sin(phase) + 0.5 * second * np.sin(2 * phase) + 0.5 * third * np.sin(3 * phase)
    found = measure.harmonics(second_order_codes(signal)[64:], rate, 4e3, 1.25e3)
    assert found[2] == pytest.approx(20 * np.log10(second), abs=0.5)
    assert found[3] == pytest.approx(20 * np.log10(third), abs=0.5)


def test_harmonics_refuse_an_order_beyond_the_band_and_a_tone_off_its_bin():
    rate, count = 128e3, 512
    time = np.arange(count) / rate
    codes = second_order_codes(0.5 * np.sin(2 * np.pi * 1.25e3 * time))
    with pytest.raises(measure.MeasurementError):
        measure.harmonics(codes, rate, 4e3, 1.25e3, orders=(2, 3, 4))
    with pytest.raises(measure.MeasurementError):
        measure.harmonics(codes, rate, 4e3, 1.3e3)
    assert set(measure.harmonics(codes, rate, 4e3, 1.25e3)) == {2, 3}
