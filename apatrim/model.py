"""Behavioural model of the loop: the two Gm-C nodes solved exactly between the clock's events."""

import bisect
from dataclasses import dataclass, field, replace
from typing import NamedTuple

import numpy as np
from numpy.polynomial import polynomial
from scipy.linalg import expm

from . import measure

PERIOD = 7.8125e-6
BAND = 4e3
TONE = 1e3
FULL_SCALE = 10e-3
TONE_AMPLITUDE = FULL_SCALE * 10 ** (-1 / 20)
LSB = 62.5e-3
ELEMENTS = measure.LEVELS - 1
SETTLE = 64

PRESENT, PREVIOUS, OFF = range(3)
NO_CODE = measure.LEVELS


@dataclass
class Parameters:
    """The loop in differential quantities, v = vP - vN and i = (iP - iN)/2 into a node whose capacitance is
    C + Cg/2 for a floating C and Cg from each side to ground:

        c1 dv1/dt = gm1(u) + gm3_offset + gm3 v2 - g1 v1 + bend1(v1) + trim + idac1 + inoise
        c2 dv2/dt = gm2_offset + gm2 v1 - g2 v2 + bend2(v2) + idac2

    gm1 holds ascending polynomial coefficients in u (A, A/V, A/V^2 ...), and bend1 and bend2 those of each
    node's own current beyond its line -g v, with no constant or linear term; each bend is read within its reach
    and held at its end values beyond it. The quantiser sees node 2 through the
    comparators' preamplifier lag,

        lag dvq/dt = v2 - vq            (vq = v2 when lag is 0)

    and bit k is high when vq > thresholds[k] at a sampling instant, with thresholds[k] raised by hysteresis[k] while bit k was low at the instant before
    and lowered by it while it was high; the code is the count of high bits. The code's pulse runs from pulse_on after its
    sampling instant to pulse_off after the next one; during it idac = idle + the sum of step[k] over the high
    bits, and outside it idac = off. The input noise has the one-sided density noise_white (1 + noise_corner / f).
    """

    period: float
    c1: float
    c2: float
    g1: float
    g2: float
    gm1: np.ndarray
    gm2: float
    gm2_offset: float
    gm3: float
    gm3_offset: float
    trim: float
    dac1_idle: float
    dac1_step: np.ndarray
    dac1_off: float
    dac2_idle: float
    dac2_step: np.ndarray
    dac2_off: float
    pulse_on: float
    pulse_off: float
    thresholds: np.ndarray
    noise_white: float
    noise_corner: float
    hysteresis: np.ndarray = field(default_factory=lambda: np.zeros(ELEMENTS))
    lag: float = 0.0
    bend1: np.ndarray = field(default_factory=lambda: np.zeros(1))
    bend1_reach: float = 0.2
    bend2: np.ndarray = field(default_factory=lambda: np.zeros(1))
    bend2_reach: float = 0.6

    def __post_init__(self):
        self.gm1 = np.array(self.gm1, dtype=float)
        self.dac1_step = np.array(self.dac1_step, dtype=float)
        self.dac2_step = np.array(self.dac2_step, dtype=float)
        self.thresholds = np.array(self.thresholds, dtype=float)
        self.hysteresis = np.array(self.hysteresis, dtype=float)
        self.bend1 = np.array(self.bend1, dtype=float)
        self.bend2 = np.array(self.bend2, dtype=float)
        if self.gm1.ndim != 1 or not 1 <= self.gm1.size <= 6:
            raise ValueError(f"gm1 needs 1 to 6 coefficients, got shape {self.gm1.shape}")
        for name in ("bend1", "bend2"):
            bend = getattr(self, name)
            if bend.ndim != 1 or not 1 <= bend.size <= 8 or np.any(bend[:2] != 0):
                raise ValueError(f"{name} needs 1 to 8 coefficients with no constant or linear term, got {bend}")
        if not (self.bend1_reach > 0 and self.bend2_reach > 0):
            raise ValueError("each bend's reach must be positive")
        for name in ("dac1_step", "dac2_step", "thresholds", "hysteresis"):
            if getattr(self, name).shape != (ELEMENTS,):
                raise ValueError(f"{name} needs {ELEMENTS} values, got shape {getattr(self, name).shape}")
        if min(self.period, self.c1, self.c2) <= 0:
            raise ValueError("the period and the capacitances must be positive")
        if not 0 < self.pulse_on < self.period or not self.pulse_on - self.period < self.pulse_off < self.pulse_on:
            raise ValueError("the pulse must start inside the clock and end after it starts and before the next one starts")
        if np.any(self.hysteresis < 0) or np.any(np.diff(np.sort(self.thresholds)) <= 2 * self.hysteresis.max()):
            raise ValueError("each hysteresis must be positive or zero, and less than half the gap between thresholds")
        if self.lag < 0:
            raise ValueError("the lag must not be negative")
        if self.noise_white < 0 or self.noise_corner < 0:
            raise ValueError("the noise density and corner must not be negative")


class Run(NamedTuple):
    """Codes, node voltages v1, v2 and the quantiser's input vq at the sampling instants."""

    codes: np.ndarray
    node1: np.ndarray
    node2: np.ndarray
    quantiser: np.ndarray


def ideal(rc=1.0):
    """The plan's ideal loop, every capacitance scaled by rc.

    In the plan's normalised loop time is in clock periods T, x1 = v1 / 0.1 V, x2 = v2 / 218.75 V (x2 = 1 at the
    outer level, 3.5 LSB), u = vin / 12.6 mV and the DAC level v = (2 code - 7) / 7. Dividing the node equations
    by the node's capacitance and scale gives

        k1 = T Gm1 12.6 mV / (C1 0.1 V)            = 0.786
        g  = T |Gm3| 218.75 mV / (C1 0.1 V)        = 0.01283   (plan 0.01285, NTF zeros 2.308 kHz)
        1  = T Gm2 0.1 V / (C2 218.75 mV)          = 1.000
        2 k1 d = 7 T I1 / (C1 0.1 V), d = 7 I1 / (2 Gm1 12.6 mV) = 0.978
        2 k2   = 7 T I2 / (C2 218.75 mV)           k2 = 1.400   (plan 1.394)

    with I1 = 88 nA and I2 = 112 nA the unit currents. A unit steered up gives -I into the node and down +I,
    so a high code pulls node 1 and node 2 down: DAC1 opposes the input and DAC2 the node-2 level, and with
    Gm3 negative the Gm2-Gm3 pair is a resonator rather than a positive-feedback pair.
    """
    return Parameters(
        period=PERIOD,
        c1=31.3e-12 * rc,
        c2=10e-12 * rc,
        g1=0.0,
        g2=0.0,
        gm1=np.array([0.0, 25e-6]),
        gm2=2.8e-6,
        gm2_offset=0.0,
        gm3=-23.5e-9,
        gm3_offset=0.0,
        trim=0.0,
        dac1_idle=ELEMENTS * 88e-9,
        dac1_step=np.full(ELEMENTS, -2 * 88e-9),
        dac1_off=0.0,
        dac2_idle=ELEMENTS * 112e-9,
        dac2_step=np.full(ELEMENTS, -2 * 112e-9),
        dac2_off=0.0,
        pulse_on=PERIOD / 2,
        pulse_off=0.0,
        thresholds=(np.arange(ELEMENTS) - 3) * LSB,
        noise_white=0.0,
        noise_corner=0.0,
    )


def ntf_zeros(params):
    """NTF zeros of the linearised loop in Hz (s / 2 pi): the poles of the loop filter, eigenvalues of
    [[-g1/c1, gm3/c1], [gm2/c2, -g2/c2]], which are +-j sqrt(gm2 |gm3| / (c1 c2)) with g1 = g2 = 0."""
    return np.linalg.eigvals(_loop_matrix(params)) / (2 * np.pi)


def _loop_matrix(params):
    return np.array([[-params.g1 / params.c1, params.gm3 / params.c1], [params.gm2 / params.c2, -params.g2 / params.c2]])


def _harmonics(gm1, dc, amplitude):
    """gm1(dc + a sin p) = c0 + sum over m of cosine[m-1] cos(m p) + sine[m-1] sin(m p), m up to the degree;
    exact from 16 samples of p for a degree under 8."""
    order = gm1.size - 1
    count = 16
    samples = polynomial.polyval(dc + amplitude * np.sin(2 * np.pi * np.arange(count) / count), gm1)
    spectrum = np.fft.rfft(samples) / count
    return spectrum[0].real, 2 * spectrum[1 : order + 1].real, -2 * spectrum[1 : order + 1].imag


def _segments(params):
    """The intervals of one clock from its sampling instant as (start, end, DAC source, noise half)."""
    period = params.period
    edges = sorted({0.0, period / 2, params.pulse_on, params.pulse_off % period, period})
    found = []
    for start, end in zip(edges, edges[1:]):
        middle = (start + end) / 2
        if params.pulse_on <= middle < period + min(params.pulse_off, 0.0):
            source = PRESENT
        elif middle < params.pulse_off:
            source = PREVIOUS
        else:
            source = OFF
        found.append((start, end, source, int(middle >= period / 2)))
    return found


def _propagator(a, b, length, scale):
    """x(t + h) = Phi x(t) + Gamma i for a constant input i over h: expm([[A, B], [0, 0]] h) = [[Phi, Gamma], [0, 1]].
    B is scaled to order one for the exponential and the scale taken out of Gamma."""
    size, inputs = b.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a * length
    augmented[:size, size:] = b * scale * length
    exponential = expm(augmented)
    return exponential[:size, :size], exponential[:size, size:] / scale


def _dac_currents(idle, step, off, order):
    """Pulse current for each code, then the off current for the time out of the pulse and for the clock
    before the first decision. The bits high at code c are those of the c lowest thresholds, in any order."""
    high = np.concatenate([[0.0], np.cumsum(step[order])])
    return np.append(idle + high, off)


def _system(params, frequency, cosine, sine):
    """dx/dt = a x + b [i1, i2] with x = [v1, v2, vq, cos(w t), sin(w t), ... cos(m w t), sin(m w t)] (vq only with
    a lag), the tone's harmonics through gm1 as oscillator states, and the scale that brings b to order one."""
    harmonics = cosine.size if frequency > 0 else 0
    first = _first_harmonic(params)
    size = first + 2 * harmonics
    a = np.zeros((size, size))
    a[:2, :2] = _loop_matrix(params)
    if params.lag > 0:
        a[2, 1], a[2, 2] = 1 / params.lag, -1 / params.lag
    for m in range(harmonics):
        row = first + 2 * m
        a[0, row : row + 2] = cosine[m] / params.c1, sine[m] / params.c1
        a[row, row + 1] = -2 * np.pi * (m + 1) * frequency
        a[row + 1, row] = 2 * np.pi * (m + 1) * frequency
    b = np.zeros((size, 2))
    b[0, 0], b[1, 1] = 1 / params.c1, 1 / params.c2
    return a, b, min(params.c1, params.c2) / params.period


def _node_currents(params, constant):
    """The constant currents into node 1 and node 2 for each DAC source, previous code and code: shape
    (sources, previous, code, 2)."""
    order = np.argsort(params.thresholds, kind="stable")
    dac1 = _dac_currents(params.dac1_idle, params.dac1_step, params.dac1_off, order)
    dac2 = _dac_currents(params.dac2_idle, params.dac2_step, params.dac2_off, order)
    previous, present = np.indices((measure.LEVELS + 1, measure.LEVELS))
    sources = {PRESENT: present, PREVIOUS: previous, OFF: np.full(present.shape, NO_CODE)}
    fixed1 = constant + params.gm3_offset + params.trim
    return {source: np.stack([fixed1 + dac1[index], params.gm2_offset + dac2[index]], axis=-1) for source, index in sources.items()}


def _clock_map(params, frequency, cosine, sine, constant):
    """One clock as x(t_n+1) = M x(t_n) + drive[previous code, code] + noise[0] w(2n) + noise[1] w(2n+1),
    with x as in _system and w the input noise voltage of each half clock. The system is linear and
    autonomous between events, so M, drive and noise are exact products of matrix exponentials."""
    a, b, scale = _system(params, frequency, cosine, sine)
    size = a.shape[0]
    currents = _node_currents(params, constant)
    slope = polynomial.polyval(0.0, polynomial.polyder(params.gm1))

    propagators = {}
    after = np.eye(size)
    drive = np.zeros((measure.LEVELS + 1, measure.LEVELS, size))
    noise = np.zeros((2, size))
    for start, end, source, half in reversed(_segments(params)):
        length = end - start
        if length not in propagators:
            propagators[length] = _propagator(a, b, length, scale)
        step, gain = propagators[length]
        gain = after @ gain
        drive += currents[source] @ gain.T
        noise[half] += gain[:, 0] * slope
        after = after @ step
    return after, drive, noise


def _substeps(params, frequency, cosine, sine, constant, pieces=4):
    """One clock as a sequence of short steps x <- step x + drive[previous code, code] + columns [i1, i2], where
    i1 and i2 are currents into node 1 and node 2 held over the step, and half is the half clock that the step
    lies in; each segment of _segments is cut into steps of at most an eighth of a clock."""
    a, b, scale = _system(params, frequency, cosine, sine)
    currents = _node_currents(params, constant)
    propagators, found = {}, []
    for start, end, source, half in _segments(params):
        count = max(1, int(np.ceil((end - start) / (params.period / (2 * pieces)) - 1e-9)))
        length = (end - start) / count
        if length not in propagators:
            propagators[length] = _propagator(a, b, length, scale)
        step, gain = propagators[length]
        found += [(step, currents[source] @ gain.T, gain, half)] * count
    return found


def _bent_clock(state, substeps, previous, code, params, noise_current):
    """One clock with the nodes' bends, each step taken by Heun's rule: the bends at the step's start, then the
    mean of those and the bends at the predicted end. noise_current is the input noise's current into node 1 in
    each half clock."""

    def bends(nodes):
        return np.array([
            polynomial.polyval(min(max(nodes[0], -params.bend1_reach), params.bend1_reach), params.bend1),
            polynomial.polyval(min(max(nodes[1], -params.bend2_reach), params.bend2_reach), params.bend2),
        ])

    for step, drive, columns, half in substeps:
        linear = step @ state + drive[previous, code] + columns[:, 0] * noise_current[half]
        early = bends(state)
        predicted = linear + columns @ early
        state = linear + columns @ (early + bends(predicted)) / 2
    return state


def _first_harmonic(params):
    return 3 if params.lag > 0 else 2


def _input_noise(params, halves, seed):
    """Input noise voltage held over each half clock.

    A value of variance S_white / T held over T/2 has the one-sided density S_white sinc^2(f T/2) (-0.003 dB at
    4 kHz) and gives node 1 the exact variance of its charge over each half clock; what differs is the noise
    above 128 kHz inside a half clock, which the loop shapes out of the band. The flicker term is applied to the
    white series as sqrt(1 + corner / f) over the record's FFT, so the series is periodic over the record and
    holds no flicker below its resolution."""
    generator = np.random.default_rng(seed)
    series = generator.standard_normal(halves) * np.sqrt(params.noise_white / params.period)
    if params.noise_corner > 0:
        spectrum = np.fft.rfft(series)
        frequency = np.fft.rfftfreq(halves, params.period / 2)
        spectrum[1:] *= np.sqrt(1 + params.noise_corner / frequency[1:])
        series = np.fft.irfft(spectrum, halves)
    return series


def run(params, clocks, dc=0.0, amplitude=0.0, frequency=0.0, seed=None, noise=True, start=None, phase=0.0):
    """Codes and node voltages at the sampling instants t_n = n T for u(t) = dc + amplitude sin(2 pi frequency t + phase),
    from [v1, v2] or [v1, v2, vq] = start (zeros after reset; vq = v2 if not given) at t = 0, with no DAC pulse
    before the first decision."""
    if clocks < 1:
        raise ValueError("run at least one clock")
    if frequency <= 0:
        amplitude = 0.0
    constant, cosine, sine = _harmonics(params.gm1, dc, amplitude)
    step, drive, noise_gain = _clock_map(params, frequency, cosine, sine, constant)
    bent = bool(np.any(params.bend1 != 0) or np.any(params.bend2 != 0))
    substeps = _substeps(params, frequency, cosine, sine, constant) if bent else None
    slope = polynomial.polyval(0.0, polynomial.polyder(params.gm1))
    first = _first_harmonic(params)
    state = np.zeros(step.shape[0])
    begin = (0.0, 0.0) if start is None else tuple(start)
    state[:2] = begin[:2]
    if first == 3:
        state[2] = begin[2] if len(begin) > 2 else begin[1]
    harmonics = np.arange(1, (state.size - first) // 2 + 1)
    state[first::2] = np.cos(harmonics * phase)
    state[first + 1::2] = np.sin(harmonics * phase)
    quantiser = 2 if first == 3 else 1
    if noise and params.noise_white > 0:
        series = _input_noise(params, 2 * clocks, seed).reshape(clocks, 2)
    else:
        series = np.zeros((clocks, 2))
    kicks = series[:, :1] * noise_gain[0] + series[:, 1:] * noise_gain[1]
    order = np.argsort(params.thresholds, kind="stable")
    # the thresholds in force after each code: the bits of the code's lowest thresholds were high
    rank = np.arange(ELEMENTS)
    shifted = {
        previous: sorted((params.thresholds[order] + params.hysteresis[order] * np.where(rank < min(previous, ELEMENTS), -1, 1)).tolist())
        for previous in range(measure.LEVELS)
    }
    shifted[NO_CODE] = sorted(params.thresholds.tolist())
    codes = np.empty(clocks, dtype=int)
    nodes = np.empty((clocks, 3))
    previous = NO_CODE
    for n in range(clocks):
        nodes[n] = state[0], state[1], state[quantiser]
        code = bisect.bisect_left(shifted[previous], state[quantiser])
        codes[n] = code
        if bent:
            state = _bent_clock(state, substeps, previous, code, params, series[n] * slope)
        else:
            state = step @ state + drive[previous, code] + kicks[n]
        previous = code
    return Run(codes, nodes[:, 0], nodes[:, 1], nodes[:, 2])


def simulate(params, clocks, dc=0.0, amplitude=0.0, frequency=0.0, seed=None, noise=True, start=None, phase=0.0):
    """Codes 0 to 7 at the sampling instants; see run."""
    return run(params, clocks, dc, amplitude, frequency, seed, noise, start, phase).codes


def mean_code(params, vin, settle=32, count=256, seed=None, noise=True):
    return float(simulate(params, settle + count, dc=vin, seed=seed, noise=noise)[settle:].mean())


def calibrate(params, trim_currents, seed=None, noise=True, settle=8, skip=2, count=32, half_step=10):
    """The calibration logic's search run on the model: the input shorted, the trim at code 64 for settle clocks,
    then each bit from the MSB down tried for skip + count clocks and kept while the triangular sum of
    (2 code - 7) over the last count codes stays above -half_step. trim_currents[code] is the trim DAC's current
    into node 1. Returns the code found."""
    weights = measure.triangular_weights(count)
    code, start = 0, None
    segments = [(64, settle)] + [(None, skip + count)] * 7
    for index, (fixed, clocks) in enumerate(segments):
        bit = 7 - index
        trial = fixed if fixed is not None else code | 1 << bit
        segment_seed = None if seed is None else seed + index
        found = run(replace(params, trim=float(trim_currents[trial])), clocks, seed=segment_seed, noise=noise, start=start)
        start = (found.node1[-1], found.node2[-1], found.quantiser[-1])
        if fixed is None and np.dot(weights, 2 * found.codes[skip:] - ELEMENTS) > -half_step:
            code = trial
    return code


def _is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, int(number**0.5) + 1))


def tone_bin(clocks, period=PERIOD):
    """The odd prime bin nearest to 1 kHz in a record of clocks, so the tone is coherent and its codes do not repeat."""
    resolution = 1 / (clocks * period)
    target = TONE / resolution
    candidates = [k for k in range(3, int(BAND / resolution) - 1) if k % 2 and _is_prime(k)]
    if not candidates:
        raise ValueError(f"a record of {clocks} clocks has no prime bin in the band")
    return min(candidates, key=lambda k: abs(k - target))


def tone_sndr(params, clocks=2**15, seed=1, noise=True):
    """SNDR in dB of a -1 dBFS coherent tone over the 4 kHz band, from the clocks after SETTLE clocks from reset,
    with the tone, the resolution in Hz and the codes."""
    resolution = 1 / (clocks * params.period)
    tone = tone_bin(clocks, params.period) * resolution
    codes = simulate(params, SETTLE + clocks, amplitude=TONE_AMPLITUDE, frequency=tone, seed=seed, noise=noise)[SETTLE:]
    sndr = measure.sndr_of_levels(measure.codes_to_levels(codes), 1 / params.period, BAND, tone)
    return sndr, tone, resolution, codes


def idealised(params, keep=()):
    """The loop without the impairments not named in keep: "gm1" (the terms above the slope at u = 0),
    "nodes" (the nodes' bends), "dac" (the spread of the element currents about their mean), "comparators" (the
    thresholds' spread about their straight line, and their hysteresis), "noise" (the input noise). Timing,
    finite gain, offsets and RC stay."""
    changes = {}
    if "gm1" not in keep:
        changes["gm1"] = np.pad(params.gm1, (0, 1))[:2]
    if "nodes" not in keep:
        changes["bend1"] = np.zeros(1)
        changes["bend2"] = np.zeros(1)
    if "dac" not in keep:
        changes["dac1_step"] = np.full(ELEMENTS, params.dac1_step.mean())
        changes["dac2_step"] = np.full(ELEMENTS, params.dac2_step.mean())
    if "comparators" not in keep:
        line = np.polynomial.Polynomial.fit(np.arange(ELEMENTS), params.thresholds, 1)
        changes["thresholds"] = line(np.arange(ELEMENTS))
        changes["hysteresis"] = np.zeros(ELEMENTS)
    if "noise" not in keep:
        changes["noise_white"] = 0.0
    return replace(params, **changes)


def budget(params, seed=1, clocks=2**15):
    """In-band noise plus distortion of the -1 dBFS tone with one impairment at a time.

    For each case: sndr_db, rms_v = the input-referred noise plus distortion, (8.9 mV / sqrt 2) 10^(-SNDR/20),
    and added_v = sqrt(rms_v^2 - rms_v(quantisation)^2), zero when negative. A change to the loop moves the
    quantisation noise by a few tenths of a dB on its own, so an added term well under the quantisation noise
    is not resolved."""
    cases = {
        "quantisation": idealised(params),
        "noise": idealised(params, ("noise",)),
        "gm1": idealised(params, ("gm1",)),
        "nodes": idealised(params, ("nodes",)),
        "dac": idealised(params, ("dac",)),
        "comparators": idealised(params, ("comparators",)),
        "all": params,
    }
    found = {}
    for name, case in cases.items():
        sndr = tone_sndr(case, clocks, seed)[0]
        found[name] = {"sndr_db": sndr, "rms_v": TONE_AMPLITUDE / np.sqrt(2) * 10 ** (-sndr / 20)}
    floor = found["quantisation"]["rms_v"]
    for figures in found.values():
        figures["added_v"] = float(np.sqrt(max(figures["rms_v"] ** 2 - floor**2, 0.0)))
    return found


def spectrum(codes, period=PERIOD, span=measure.SPAN_V):
    """One-sided power spectral density of the input-referred levels (2 code - 7) / 7 span in V^2/Hz, Hann window,
    with its frequencies."""
    levels = measure.codes_to_levels(codes) * span
    count = levels.size
    window = np.hanning(count + 1)[:count]
    density = 2 * period * np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2 / np.sum(window**2)
    density[0] /= 2
    if count % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(count, period), density
