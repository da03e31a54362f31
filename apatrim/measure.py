"""Figures of the converter from its code stream and its bench waveforms."""

from dataclasses import dataclass

import numpy as np

LEVELS = 8
SPAN_V = 12.6e-3
TRIM_STEP_V = 126e-6
# the logic's HALF_STEP, half a trim step in counts of the triangular sum
HALF_STEP_COUNTS = 10


class MeasurementError(ValueError):
    """The input cannot give the figure."""


def _finite(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name} needs at least {least} values in one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def triangular_weights(count):
    if count < 2 or count % 2:
        raise MeasurementError(f"triangular weights need an even count of 2 or more, got {count}")
    rising = np.arange(1, count // 2 + 1, dtype=float)
    return np.concatenate([rising, rising[::-1]])


def codes_to_levels(codes):
    codes = _finite("codes", codes)
    if np.any((codes < 0) | (codes > LEVELS - 1) | (codes != np.round(codes))):
        raise MeasurementError("a code is not a whole number from 0 to 7")
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1)


def triangular_mean(codes, span=SPAN_V):
    """Input-referred mean of a window of codes, weighted 1, 2, ... N/2, N/2, ... 1 (a sinc-squared filter)."""
    levels = codes_to_levels(codes)
    weights = triangular_weights(levels.size)
    return float(np.dot(weights, levels) / weights.sum() * span)


def search_keeps(codes, half_step=HALF_STEP_COUNTS):
    """The calibration logic's decision on one window: it keeps the bit under test while the triangularly
    weighted sum of 2 code - 7 exceeds minus half a trim step in counts."""
    levels = codes_to_levels(codes) * (LEVELS - 1)
    return bool(np.dot(triangular_weights(levels.size), levels) > -half_step)


def offset_before(codes, trim_code=64, span=SPAN_V, step=TRIM_STEP_V):
    """Input offset with the trim held at trim_code, its nominal value removed."""
    correction = (trim_code - 63.5) * step
    return triangular_mean(codes, span) + correction


def gain_error(codes_at_zero, codes_at_input, applied, span=SPAN_V):
    """Fractional gain error of the offset-corrected reading at the applied input."""
    if applied == 0:
        raise MeasurementError("the applied input must not be zero")
    reading = triangular_mean(codes_at_input, span) - triangular_mean(codes_at_zero, span)
    return reading / applied - 1


def sndr(codes, sample_rate, band, tone):
    """SNDR in dB of a coherent tone in a record of codes."""
    return sndr_of_levels(codes_to_levels(codes), sample_rate, band, tone)


def sndr_of_levels(levels, sample_rate, band, tone):
    """SNDR in dB of a coherent tone, Hann window, noise read from the clean in-band bins."""
    levels = _finite("levels", levels)
    count = levels.size
    if count < 64:
        raise MeasurementError(f"an SNDR record needs 64 codes or more, got {count}")
    resolution = sample_rate / count
    tone_bin = tone / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise MeasurementError(f"the tone at {tone} Hz is not on a bin of {resolution} Hz")
    tone_bin, band_bins = int(round(tone_bin)), int(np.floor(band / resolution))
    if not 3 <= tone_bin <= band_bins - 2:
        raise MeasurementError("the tone must lie at least 3 bins above DC and 2 below the band edge")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    signal_bins = range(tone_bin - 1, tone_bin + 2)
    # dc leaks into bin 1 through the window, so the band's noise is scaled up from the bins clear of dc and tone
    noise_bins = [k for k in range(2, band_bins + 1) if k not in signal_bins]
    signal = power[list(signal_bins)].sum()
    noise = power[noise_bins].mean() * band_bins
    if signal <= 0 or noise <= 0:
        raise MeasurementError("the record has no tone or no noise")
    return float(10 * np.log10(signal / noise))


def harmonics(codes, sample_rate, band, tone, orders=(2, 3)):
    """Each harmonic of a coherent tone in dB below the tone, from the same Hann-windowed spectrum as sndr:
    the power of the three bins about the harmonic over that of the three about the tone. Noise in those
    bins counts as harmonic, so a figure near the noise floor bounds the harmonic from above."""
    levels = codes_to_levels(codes)
    count = levels.size
    resolution = sample_rate / count
    tone_bin = tone / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise MeasurementError(f"the tone at {tone} Hz is not on a bin of {resolution} Hz")
    tone_bin, band_bins = int(round(tone_bin)), int(np.floor(band / resolution))
    if tone_bin < 3 or max(orders) * tone_bin + 1 > band_bins:
        raise MeasurementError(f"harmonic {max(orders)} of bin {tone_bin} does not lie in the band of {band_bins} bins")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    if signal <= 0:
        raise MeasurementError("the record has no tone")
    found = {}
    for order in orders:
        centre = order * tone_bin
        found[order] = float(10 * np.log10(power[centre - 1:centre + 2].sum() / signal))
    return found


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing, with the phase taken from 0 at DC for
    negative feedback and from -180 for positive feedback, so a positive-feedback loop reads at most 0."""
    frequency = _finite("frequency", frequency, 2)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("the loop gain needs one finite value for each frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so there is no crossing to judge")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain never falls to unity in the swept range")
    upper = below[0]
    reference = -np.pi if loop_gain[0].real < 0 else 0.0
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round((phase[0] - reference) / (2 * np.pi))
    ratio = np.log(magnitude[upper - 1]) / (np.log(magnitude[upper - 1]) - np.log(magnitude[upper]))
    crossing = phase[upper - 1] + ratio * (phase[upper] - phase[upper - 1])
    return float(180 + np.degrees(crossing))


def average_power(time, currents, volts):
    """Mean power delivered by supplies over a record: currents out of each source's positive terminal, in A."""
    time = _finite("time", time, 2)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the times must rise")
    if len(currents) != len(volts) or not currents:
        raise MeasurementError("give one current record for each supply voltage")
    total = np.zeros_like(time)
    for current, level in zip(currents, volts):
        current = _finite("current", current, 2)
        if current.shape != time.shape:
            raise MeasurementError("each current record needs one value for each time")
        total += current * level
    return float(np.trapezoid(total, time) / (time[-1] - time[0]))


def edges(time, wave, threshold, rising=True):
    """Times at which the wave crosses the threshold, linearly interpolated."""
    time, wave = _finite("time", time, 2), _finite("wave", wave, 2)
    if time.shape != wave.shape:
        raise MeasurementError("the wave needs one value for each time")
    above = wave > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    part = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + part * (time[index + 1] - time[index])


def sample(time, wave, instants):
    time, wave = _finite("time", time, 2), _finite("wave", wave, 2)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, wave)


@dataclass(frozen=True)
class Decisions:
    """Decision errors of a record, each kind counted as decisions() says."""

    wrong_way: int
    bubbles: int
    stale: int
    stepped_edges: int

    @property
    def total(self):
        return self.wrong_way + self.bubbles + self.stale + self.stepped_edges


def stepped_transitions(time, clock, low, high):
    """Times at which the clock crosses midway between low and high, rising or falling, with no sample
    strictly between low and high in that transition: the solver stepped over it."""
    time, clock = _finite("time", time, 2), _finite("clock", clock, 2)
    if clock.shape != time.shape:
        raise MeasurementError("the clock needs one value for each time")
    if not low < high:
        raise MeasurementError(f"the band's low level ({low}) must lie below its high level ({high})")
    middle = (low + high) / 2
    index = np.nonzero((clock[1:] > middle) != (clock[:-1] > middle))[0]
    before, after = clock[index], clock[index + 1]
    over = np.where(after > before, (before <= low) & (after >= high), (before >= high) & (after <= low))
    index = index[over]
    part = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + part * (time[index + 1] - time[index])


def decisions(time, clock, decided, held, preamplifiers, vdd, period, windows, margin):
    """Decision errors at the rising clock edges within the windows. decided lists the comparator outputs
    from the highest threshold to the lowest, held the drivers' pulse outputs in the same order, and
    preamplifiers the (OP, ON) pair ahead of each latch, whose bit is high for OP above ON. wrong_way counts
    bits, read 0.45 of a period after the edge, that OP - ON at the edge contradicts by more than the margin;
    bubbles, edges whose code is no thermometer code; stale, edges at which a pulse output at three quarters
    of a period differs from its bit or either lies between vdd/4 and 3 vdd/4; stepped_edges, clock
    transitions from each counted edge to its pulse without a sample between 0.1 and 0.9 vdd."""
    time, clock = _finite("time", time, 2), _finite("clock", clock, 2)
    if clock.shape != time.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the clock needs one value for each rising time")
    count = len(decided)
    if not count or len(held) != count or len(preamplifiers) != count:
        raise MeasurementError(f"give one pulse output and one preamplifier for each comparator output, got {count}, {len(held)} and {len(preamplifiers)}")
    if any(len(pair) != 2 for pair in preamplifiers):
        raise MeasurementError("each preamplifier needs its OP and its ON")
    if not (np.isfinite(margin) and margin >= 0 and np.isfinite(period) and period > 0 and np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"the margin ({margin}) must be finite and not negative, the period ({period}) and vdd ({vdd}) finite and positive")
    bits = [_finite("bit", wave, 2) for wave in [*decided, *held]]
    outputs = [_finite("preamplifier output", wave, 2) for pair in preamplifiers for wave in pair]
    if any(wave.shape != time.shape for wave in [*bits, *outputs]):
        raise MeasurementError("each bit and each preamplifier output needs one value for each time")
    if not windows or any(len(window) != 2 or not window[0] < window[1] for window in windows):
        raise MeasurementError(f"each window needs a start before its stop, got {windows}")
    rising = edges(time, clock, vdd / 2, rising=True)
    inside = np.zeros(rising.size, dtype=bool)
    for start, stop in windows:
        inside |= (rising > start) & (rising + 0.75 * period <= min(stop, time[-1]))
    rising = rising[inside]
    if rising.size == 0:
        raise MeasurementError("no rising clock edge lies within the windows")
    # read the decision as late as the clock allows: a latch that resolves late but before the pulse
    # feeds the right code back, and one that turns on the falling edge does not
    decision, pulse = rising + 0.45 * period, rising + 0.75 * period
    if np.any(sample(time, clock, decision) < 0.75 * vdd) or np.any(sample(time, clock, pulse) > 0.25 * vdd):
        raise MeasurementError("the clock is not high 0.45 of a period after its rising edges and low at three quarters")
    levels = np.array([sample(time, wave, decision) for wave in bits[:count]] + [sample(time, wave, pulse) for wave in bits[count:]])
    high = levels > vdd / 2
    difference = np.array([sample(time, outputs[2 * bit], rising) - sample(time, outputs[2 * bit + 1], rising) for bit in range(count)])
    wrong = (high[:count] & (difference < -margin)) | (~high[:count] & (difference > margin))
    # comparator 1 has the highest threshold, so a high bit needs every later bit high
    bubble = np.any(high[:count - 1] & ~high[1:count], axis=0)
    # a bit between the logic levels is no decision, so its edge counts against the latches
    undecided = np.any(np.abs(levels - vdd / 2) < vdd / 4, axis=0)
    differs = np.any(high[:count] != high[count:], axis=0)
    over = stepped_transitions(time, clock, 0.1 * vdd, 0.9 * vdd)
    # the rising edge itself is found by the same interpolation, so a small slack keeps it
    latest = np.searchsorted(rising - period / 100, over, side="right") - 1
    counted = (latest >= 0) & (over <= rising[np.maximum(latest, 0)] + 0.75 * period)
    return Decisions(int(np.count_nonzero(wrong)), int(np.count_nonzero(bubble)), int(np.count_nonzero(differs | undecided)), int(np.count_nonzero(counted)))
