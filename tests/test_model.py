from dataclasses import replace

import numpy as np
import pytest
from numpy.polynomial import polynomial
from scipy.integrate import solve_ivp

from apatrim import measure, model

X2_UNIT = 3.5 * model.LSB
X1_UNIT = 0.1


def impaired():
    """A loop with every term of the equations at work: compressive gm1 with an offset, finite gains,
    offsets, trim, element and threshold spread, a late and stretched pulse and input noise."""
    rng = np.random.default_rng(7)
    base = model.ideal(1.1)
    return replace(
        base,
        g1=0.4e-9,
        g2=1.5e-9,
        gm1=np.array([30e-9, 25e-6, 3e-6, -1.1e-3, 0.05, -5.0]),
        gm2_offset=-4e-9,
        gm3_offset=2e-9,
        trim=-25e-9,
        dac1_step=base.dac1_step * (1 + 0.003 * rng.standard_normal(7)),
        dac1_off=0.4e-9,
        dac2_step=base.dac2_step * (1 + 0.003 * rng.standard_normal(7)),
        dac2_off=-0.3e-9,
        pulse_on=0.53 * base.period,
        pulse_off=0.04 * base.period,
        thresholds=base.thresholds + 4e-3 * rng.standard_normal(7),
        noise_white=4e-15,
        noise_corner=300.0,
    )


def reference(params, clocks, dc, amplitude, frequency, start):
    """Codes and sampled nodes from solve_ivp run between the events, the bits decided from its own node 2."""

    def currents(time, nodes, high1, high2):
        u = dc + amplitude * np.sin(2 * np.pi * frequency * time)
        v1, v2, vq = nodes
        bend1 = polynomial.polyval(np.clip(v1, -params.bend1_reach, params.bend1_reach), params.bend1)
        bend2 = polynomial.polyval(np.clip(v2, -params.bend2_reach, params.bend2_reach), params.bend2)
        i1 = polynomial.polyval(u, params.gm1) + params.gm3_offset + params.gm3 * v2 - params.g1 * v1 + bend1 + params.trim + high1
        i2 = params.gm2_offset + params.gm2 * v1 - params.g2 * v2 + bend2 + high2
        return [i1 / params.c1, i2 / params.c2, (v2 - vq) / params.lag if params.lag > 0 else 0.0]

    nodes, codes, sampled = np.array([*start, start[1]], dtype=float), [], []
    earlier = (params.dac1_off, params.dac2_off)
    for n in range(clocks):
        if params.lag == 0:
            nodes[2] = nodes[1]
        sampled.append(nodes.copy())
        bits = nodes[2] > params.thresholds
        codes.append(int(bits.sum()))
        present = (params.dac1_idle + params.dac1_step[bits].sum(), params.dac2_idle + params.dac2_step[bits].sum())
        off = (params.dac1_off, params.dac2_off)
        start_time = n * params.period
        if params.pulse_off >= 0:
            pieces = ((0, params.pulse_off, earlier), (params.pulse_off, params.pulse_on, off), (params.pulse_on, params.period, present))
        else:
            ending = params.period + params.pulse_off
            pieces = ((0, params.pulse_on, off), (params.pulse_on, ending, present), (ending, params.period, off))
        for begin, end, dac in pieces:
            solution = solve_ivp(currents, (start_time + begin, start_time + end), nodes, method="DOP853", rtol=1e-12, atol=1e-15, args=dac)
            nodes = solution.y[:, -1]
        earlier = present
    return np.array(codes), np.array(sampled)


def test_ideal_loop_has_the_plan_normalised_coefficients():
    params = model.ideal()
    period = params.period
    unit1, unit2 = -params.dac1_step[0] / 2, -params.dac2_step[0] / 2
    k1 = period * params.gm1[1] * measure.SPAN_V / (params.c1 * X1_UNIT)
    assert k1 == pytest.approx(0.786, rel=1e-3)
    assert period * -params.gm3 * X2_UNIT / (params.c1 * X1_UNIT) == pytest.approx(0.01285, rel=0.005)
    assert period * params.gm2 * X1_UNIT / (params.c2 * X2_UNIT) == pytest.approx(1.0, rel=1e-3)
    assert model.ELEMENTS * unit1 / (2 * params.gm1[1] * measure.SPAN_V) == pytest.approx(0.98, abs=0.005)
    assert model.ELEMENTS * period * unit2 / (2 * params.c2 * X2_UNIT) == pytest.approx(1.394, rel=0.005)
    assert params.dac1_idle + params.dac1_step.sum() < 0 < params.dac1_idle
    assert params.dac2_idle + params.dac2_step.sum() < 0 < params.dac2_idle


@pytest.mark.parametrize("rc", [1.0, 1.27])
def test_ntf_zeros_of_the_ideal_loop(rc):
    zeros = model.ntf_zeros(model.ideal(rc))
    assert np.abs(zeros.real).max() < 1e-9
    assert sorted(zeros.imag) == pytest.approx([-2309 / rc, 2309 / rc], rel=0.01)


@pytest.mark.parametrize("vin", [5e-3, -8e-3])
def test_mean_code_of_a_dc_input(vin):
    """Averaged over a clock in steady state the node currents balance. Node 2: gm2 <v1> = -<idac2> = -I2 / 2,
    with I2 = -7 L 112 nA the pulse current at the mean level L. Node 2 keeps rising by gm2 v1 T / (2 c2) after
    the sampling instant and the pulse then takes I2 T / (2 c2) off it linearly, so its clock mean is
    <v2> = v2(t_n) + (T / c2) (gm2 <v1> / 2 + I2 / 8) = v2(t_n) - I2 T / (8 c2); the ramp of v1 within the clock
    cancels out of this to first order. The sampled v2 averages to L 218.75 mV when the quantisation error
    does. Node 1 then gives Gm1 vin = L (7 88 nA / 2 + |Gm3| (218.75 mV + 7 112 nA T / (8 c2))), so the
    reading L 12.6 mV is vin / (d + g (1 + k2 / 4) / k1) = 1.0002 vin."""
    params = model.ideal()
    unit1, unit2 = -params.dac1_step[0] / 2, -params.dac2_step[0] / 2
    node2 = X2_UNIT + model.ELEMENTS * unit2 * params.period / (8 * params.c2)
    level = params.gm1[1] * vin / (model.ELEMENTS * unit1 / 2 - params.gm3 * node2)
    code = model.mean_code(params, vin, settle=32, count=4096)
    assert (2 * code - 7) / 7 * measure.SPAN_V == pytest.approx(level * measure.SPAN_V, abs=20e-6)
    assert level * measure.SPAN_V == pytest.approx(vin, rel=1e-3)


@pytest.mark.parametrize("rc, planned", [(1.0, 64.5), (1.27, 59.5)])
def test_sqnr_of_the_ideal_loop_against_the_plan(rc, planned):
    """The plan's table came from its own record and tone; one tone's SQNR in a 3-bit second-order loop moves
    by about a dB with the tone's frequency, amplitude and record, so the window is 2 dB."""
    sndr, tone, resolution, codes = model.tone_sndr(model.ideal(rc), noise=False)
    assert tone == pytest.approx(257 * 128e3 / 2**15)
    assert resolution == pytest.approx(3.90625)
    assert codes.size == 2**15
    assert sndr == pytest.approx(planned, abs=2)


def test_fast_corner_keeps_node_2_within_five_lsb():
    params = model.ideal(0.76)
    tone = model.tone_bin(2**15) / (2**15 * params.period)
    found = model.run(params, model.SETTLE + 2**15, amplitude=model.TONE_AMPLITUDE, frequency=tone, noise=False)
    assert np.abs(found.node2).max() < 5 * model.LSB
    assert measure.sndr(found.codes[model.SETTLE :], 1 / params.period, model.BAND, tone) > 64


def test_event_solution_matches_solve_ivp():
    params = impaired()
    arguments = dict(dc=1.5e-3, amplitude=9e-3, frequency=2.5e3, start=(0.06, 0.15))
    found = model.run(params, 12, noise=False, **arguments)
    codes, nodes = reference(params, 12, **arguments)
    assert len(set(codes)) >= 3
    assert list(found.codes) == list(codes)
    assert found.node1 == pytest.approx(nodes[:, 0], abs=1e-10)
    assert found.node2 == pytest.approx(nodes[:, 1], abs=1e-10)


def test_lagged_quantiser_matches_solve_ivp():
    params = replace(impaired(), lag=0.9e-6)
    arguments = dict(dc=1.5e-3, amplitude=9e-3, frequency=2.5e3, start=(0.06, 0.15))
    found = model.run(params, 12, noise=False, **arguments)
    codes, nodes = reference(params, 12, **arguments)
    assert len(set(codes)) >= 3
    assert list(found.codes) == list(codes)
    assert found.node2 == pytest.approx(nodes[:, 1], abs=1e-10)
    assert found.quantiser == pytest.approx(nodes[:, 2], abs=1e-10)
    assert np.abs(found.quantiser - found.node2).max() > 5e-3


@pytest.mark.parametrize("lag, slope", [(1e-6, 30e3), (0.4e-6, -50e3)])
def test_quantiser_lags_a_ramp_by_the_lag(lag, slope):
    """Node 2 ramps at slope from zero with no DAC and no coupling, so vq = slope (t - lag (1 - exp(-t / lag)))
    and after a few lags the quantiser reads the ramp as it was lag earlier."""
    base = model.ideal()
    params = replace(base, lag=lag, gm2=0.0, gm3=0.0, gm2_offset=slope * base.c2, dac2_idle=0.0, dac2_step=np.zeros(model.ELEMENTS))
    found = model.run(params, 6, noise=False)
    time = np.arange(6) * params.period
    assert found.node2 == pytest.approx(slope * time, rel=1e-9, abs=1e-12)
    assert found.quantiser == pytest.approx(slope * (time - lag * (1 - np.exp(-time / lag))), rel=1e-9, abs=1e-12)
    assert found.node2[-1] - found.quantiser[-1] == pytest.approx(slope * lag, rel=1e-6)


def test_bent_nodes_match_solve_ivp():
    """Node 1's bend is a few times the cubic found at the slow corner, about 8 nA at 0.12 V, and node 2's a
    cubic of 20 nA/V^3, so that over the record node 1 departs from the lines' run by about 20 mV and node 2 by
    75 mV; Heun's steps of an eighth of a clock follow the exact solution to about a seventh of a percent of that."""
    params = replace(impaired(), bend1=np.array([0.0, 0.0, -0.3e-6, -2e-6]), bend2=np.array([0.0, 0.0, 1e-9, -20e-9]), lag=0.9e-6)
    arguments = dict(dc=1.5e-3, amplitude=9e-3, frequency=2.5e3, start=(0.12, 0.15))
    found = model.run(params, 12, noise=False, **arguments)
    straight = model.run(replace(params, bend1=np.zeros(1), bend2=np.zeros(1)), 12, noise=False, **arguments)
    codes, nodes = reference(params, 12, **arguments)
    assert list(found.codes) == list(codes)
    assert found.node1 == pytest.approx(nodes[:, 0], abs=20e-6)
    assert found.node2 == pytest.approx(nodes[:, 1], abs=200e-6)
    assert np.abs(straight.node1 - nodes[:, 0]).max() > 15e-3
    assert np.abs(straight.node2 - nodes[:, 1]).max() > 50e-3


def test_a_vanishing_bend_steps_as_the_exact_clock_does():
    params = replace(impaired(), lag=0.7e-6)
    arguments = dict(clocks=64, amplitude=8e-3, frequency=1.5e3, seed=2)
    exact = model.run(params, **arguments)
    stepped = model.run(replace(params, bend1=np.array([0.0, 0.0, 0.0, 1e-30])), **arguments)
    assert np.array_equal(exact.codes, stepped.codes)
    assert stepped.node1 == pytest.approx(exact.node1, abs=1e-12)
    assert stepped.quantiser == pytest.approx(exact.quantiser, abs=1e-12)


def test_the_bend_is_held_beyond_its_reach():
    params = replace(model.ideal(), bend1=np.array([0.0, 0.0, 0.0, -3e-6]), bend1_reach=0.05)
    wider = replace(params, bend1_reach=0.5)
    start = (0.3, 0.0)
    held = model.run(params, 1, noise=False, start=start)
    moved = model.run(params, 2, noise=False, start=start)
    free = model.run(wider, 2, noise=False, start=start)
    # beyond the reach the bend is -3e-6 0.05^3 at most, and within it the free cubic is 216 times larger
    assert abs(moved.node1[1] - free.node1[1]) > 100 * 3e-6 * 0.05**3 * model.PERIOD / params.c1
    assert held.node1[0] == pytest.approx(0.3)


def test_a_pulse_that_ends_before_the_sampling_instant_matches_solve_ivp():
    params = replace(impaired(), pulse_on=0.45 * model.PERIOD, pulse_off=-0.05 * model.PERIOD)
    arguments = dict(dc=-2e-3, amplitude=0.0, frequency=0.0, start=(-0.03, -0.1))
    found = model.run(params, 8, noise=False, **arguments)
    codes, nodes = reference(params, 8, **arguments)
    assert list(found.codes) == list(codes)
    assert found.node2 == pytest.approx(nodes[:, 1], abs=1e-10)


def test_noise_off_is_deterministic_and_a_seed_repeats():
    params = impaired()
    arguments = dict(clocks=512, amplitude=8e-3, frequency=1e3)
    quiet = model.simulate(params, **arguments, noise=False)
    assert np.array_equal(quiet, model.simulate(params, **arguments, noise=False, seed=5))
    assert np.array_equal(quiet, model.simulate(replace(params, noise_white=0.0), **arguments, seed=5))
    first = model.simulate(params, **arguments, seed=3)
    assert np.array_equal(first, model.simulate(params, **arguments, seed=3))
    assert not np.array_equal(first, model.simulate(params, **arguments, seed=4))
    assert not np.array_equal(first, quiet)


def test_white_input_noise_reads_back_in_band():
    """20 uV rms in the 4 kHz band added in power to the quantisation noise of the same tone."""
    quiet = model.ideal()
    noisy = replace(quiet, noise_white=(20e-6) ** 2 / model.BAND)
    floor = model.TONE_AMPLITUDE / np.sqrt(2) * 10 ** (-model.tone_sndr(quiet, 2**14, noise=False)[0] / 20)
    total = model.TONE_AMPLITUDE / np.sqrt(2) * 10 ** (-model.tone_sndr(noisy, 2**14, seed=2)[0] / 20)
    assert np.sqrt(total**2 - floor**2) == pytest.approx(20e-6, rel=0.1)


def test_flicker_shapes_the_input_noise():
    params = replace(model.ideal(), noise_white=1e-14, noise_corner=1e3)
    halves = 2**18
    series = model._input_noise(params, halves, seed=1)
    frequency = np.fft.rfftfreq(halves, params.period / 2)
    density = 2 * np.abs(np.fft.rfft(series)) ** 2 * (params.period / 2) / halves

    def band(low, high):
        return density[(frequency >= low) & (frequency < high)].mean()

    assert band(20e3, 60e3) == pytest.approx(params.noise_white * (1 + 1e3 / 40e3), rel=0.05)
    assert band(90, 110) == pytest.approx(params.noise_white * 11, rel=0.2)


def test_a_larger_dac1_element_lowers_the_mean_code():
    """Element 0 is high in nearly every clock at +5 mV, so 1 % more current in it needs 1 % of a code less
    on average for the same mean DAC1 current."""
    params = model.ideal()
    stronger = params.dac1_step.copy()
    stronger[0] *= 1.01
    base = model.simulate(params, 32 + 8192, dc=5e-3)[32:]
    moved = model.mean_code(replace(params, dac1_step=stronger), 5e-3, count=8192)
    assert moved - base.mean() == pytest.approx(-0.01 * np.mean(base > 0), abs=0.003)


def test_budget_puts_a_nonlinear_gm1_in_its_own_row():
    params = replace(model.ideal(), gm1=np.array([0.0, 25e-6, 0.0, -25e-6 * 0.03 / 15e-3**2]))
    found = model.budget(params, clocks=2**13)
    assert found["gm1"]["added_v"] > 10e-6
    # each case is its own loop, and a last-digit difference in a parameter takes it down another code
    # path, so cases with the same impairments agree only within a path's spread
    assert found["all"]["sndr_db"] == pytest.approx(found["gm1"]["sndr_db"], abs=0.5)
    for name in ("noise", "dac", "comparators"):
        assert found[name]["sndr_db"] == pytest.approx(found["quantisation"]["sndr_db"], abs=1.5)
        assert found[name]["added_v"] < 0.5 * found["quantisation"]["rms_v"]


def test_budget_puts_a_bent_node_1_in_its_own_row():
    params = replace(model.ideal(1.27), bend1=np.array([0.0, 0.0, 0.0, -3e-6]))
    found = model.budget(params, clocks=2**13)
    assert found["nodes"]["added_v"] > 5e-6
    assert found["all"]["sndr_db"] == pytest.approx(found["nodes"]["sndr_db"], abs=0.5)
    assert found["gm1"]["added_v"] < 0.5 * found["quantisation"]["rms_v"]


def test_parameters_refuse_a_bend_with_a_constant_or_linear_term():
    with pytest.raises(ValueError):
        replace(model.ideal(), bend1=np.array([0.0, 1e-9, 1e-6]))
    with pytest.raises(ValueError):
        replace(model.ideal(), bend2=np.array([1e-9, 0.0, 1e-6]))
    with pytest.raises(ValueError):
        replace(model.ideal(), bend2_reach=0.0)


def test_spectrum_holds_the_tone_power():
    codes = model.tone_sndr(model.ideal(), 2**13, noise=False)[3]
    frequency, density = model.spectrum(codes)
    assert frequency[1] == pytest.approx(128e3 / 2**13)
    levels = measure.codes_to_levels(codes) * measure.SPAN_V
    assert density.sum() * frequency[1] == pytest.approx(levels.var(), rel=0.03)


def test_hysteresis_keeps_the_dc_reading_and_costs_little_sqnr():
    plain = model.ideal()
    sticky = replace(plain, hysteresis=np.full(model.ELEMENTS, 8e-3))
    levels = measure.codes_to_levels(model.simulate(sticky, 32 + 4096, dc=5e-3, noise=False)[32:])
    assert abs(levels.mean() * measure.SPAN_V - 5e-3) < 30e-6
    assert model.tone_sndr(sticky, noise=False)[0] > model.tone_sndr(plain, noise=False)[0] - 3


def test_a_tone_half_a_turn_on_is_the_negated_tone():
    params = replace(model.ideal(), gm1=np.array([0.0, 25e-6, 0.0, -2e-3]), lag=1e-6)
    frequency = model.tone_bin(256) / (256 * model.PERIOD)
    shifted = model.simulate(params, 256, amplitude=8e-3, frequency=frequency, noise=False, phase=np.pi)
    negated = model.simulate(params, 256, amplitude=-8e-3, frequency=frequency, noise=False)
    unshifted = model.simulate(params, 256, amplitude=8e-3, frequency=frequency, noise=False)
    assert np.array_equal(shifted, negated)
    assert not np.array_equal(shifted, unshifted)
