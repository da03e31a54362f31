import numpy as np
import pytest

from apatrim import convert, measure, waves
from apatrim.measure import MeasurementError

PERIOD = 7.8125e-6
STEPS = 64
VDD = 1.8


def record(codes, flips=(), undecided=()):
    """Comparator outputs that settle after each rising edge and pulse outputs that carry them while the
    clock is low; an edge in flips has its bits inverted from the falling edge on, as a latch that settles
    the wrong way, and an edge in undecided has bit 3 at mid-rail through the pulse."""
    time = np.arange(len(codes) * STEPS) * PERIOD / STEPS
    cycle, phase = np.arange(time.size) // STEPS, (np.arange(time.size) % STEPS) / STEPS
    clock = np.where(phase < 0.5, VDD, 0.0)
    found = {"time": time, "v(clk)": clock}
    for bit in range(7):
        level = (np.asarray(codes)[cycle] > bit).astype(float)
        settled = phase >= 1 / 16
        decided = np.where(settled, level, 1 - level)
        wrong = np.isin(cycle, flips) & (phase >= 0.5)
        decided = np.where(wrong, 1 - decided, decided)
        held = np.where(phase >= 0.5, decided, 0.0)
        if bit == 3:
            held = np.where(np.isin(cycle, undecided) & (phase >= 0.5), 0.5, held)
        found[f"v(xdut.t{bit})"] = VDD * decided
        found[f"v(xdut.p{bit})"] = VDD * held
    return found


def count(found, windows=None):
    return waves.flips(found, VDD, windows if windows is not None else [(0, found["time"][-1])])


def test_a_clean_record_has_no_flips():
    assert count(record([3, 4, 5, 2, 7, 0, 1] * 6)) == 0


def test_injected_flips_are_counted():
    codes = [3, 4, 5, 2, 7, 0, 1] * 6
    assert count(record(codes, flips=[2, 9, 30])) == 3


@pytest.mark.parametrize("flip", [1, len([4] * 20) - 2])
def test_a_flip_counts_at_the_first_and_the_last_edge(flip):
    assert count(record([4] * 20, flips=[flip])) == 1


@pytest.mark.parametrize("code", [0, 7])
def test_a_flip_counts_either_way(code):
    # all bits low turn high, and all high turn low
    assert count(record([code] * 12, flips=[5])) == 1


def test_bit_order_does_not_change_the_count():
    found = record([1, 6, 3, 3, 5, 2] * 5, flips=[4, 17])
    decided = [found[name] for name in waves.DECIDED]
    held = [found[name] for name in waves.HELD]
    forward = measure.latch_flips(found["time"], found["v(clk)"], decided, held, VDD, PERIOD, [(0, 1)])
    backward = measure.latch_flips(found["time"], found["v(clk)"], decided[::-1], held[::-1], VDD, PERIOD, [(0, 1)])
    assert forward == backward == 2


def test_an_undecided_bit_counts_as_a_flip():
    assert count(record([4] * 12, undecided=[6])) == 1


def test_only_edges_within_the_windows_count():
    found = record([4] * 30, flips=[3, 20])
    assert count(found, [(10 * PERIOD, found["time"][-1])]) == 1
    assert count(found, [(0, 10 * PERIOD), (15 * PERIOD, found["time"][-1])]) == 2


def test_a_missing_bit_raises():
    found = record([4] * 12)
    decided = [found[name] for name in waves.DECIDED]
    held = [found[name] for name in waves.HELD]
    with pytest.raises(MeasurementError):
        measure.latch_flips(found["time"], found["v(clk)"], decided, held[:-1], VDD, PERIOD, [(0, 1)])
    with pytest.raises(MeasurementError):
        measure.latch_flips(found["time"], found["v(clk)"], [], [], VDD, PERIOD, [(0, 1)])


def test_a_garbled_bit_raises():
    found = record([4] * 12)
    found["v(xdut.t2)"] = found["v(xdut.t2)"].copy()
    found["v(xdut.t2)"][40] = np.nan
    with pytest.raises(MeasurementError):
        count(found)
    found = record([4] * 12)
    found["v(xdut.p5)"] = found["v(xdut.p5)"][:-3]
    with pytest.raises(MeasurementError):
        count(found)


def test_a_clock_of_another_period_raises():
    found = record([4] * 12)
    with pytest.raises(MeasurementError):
        measure.latch_flips(found["time"], found["v(clk)"], [found[name] for name in waves.DECIDED], [found[name] for name in waves.HELD], VDD, 2 * PERIOD, [(0, 1)])


def test_no_edge_within_the_windows_raises():
    found = record([4] * 12)
    with pytest.raises(MeasurementError):
        count(found, [(1.0, 2.0)])


def test_convert_counts_between_resets():
    found = record([4] * 40, flips=[5, 18, 30])
    reset = np.full(found["time"].size, VDD)
    reset[found["time"] < 2.2 * PERIOD] = 0
    reset[(found["time"] > 15.2 * PERIOD) & (found["time"] < 20.2 * PERIOD)] = 0
    found["v(rst_n)"] = reset
    assert convert.latch_flips(found, VDD) == 2


def test_line_deviation_of_a_bent_sweep():
    from apatrim import blocks
    x = np.linspace(-0.6, 0.6, 25)
    y = 2e-8 * x + 1e-9 * (np.abs(x) > 0.3) * (np.abs(x) - 0.3) * np.sign(x) / 0.3
    slope, intercept = blocks.fit_line(x, y, 0.3)
    assert slope == pytest.approx(2e-8)
    assert blocks.line_deviation(x, y, slope, intercept) == pytest.approx(1e-9 / (2e-8 * 0.6) * 100)


def test_a_late_decision_before_the_pulse_is_not_a_flip():
    # edge 5 keeps code 4's bit 3 until 0.4 of the period, as a latch that resolves late, then settles on code 3
    found = record([4] * 5 + [3] * 7)
    time = found["time"]
    phase = (np.arange(time.size) % STEPS) / STEPS
    late = (np.arange(time.size) // STEPS == 5) & (phase < 0.4)
    found["v(xdut.t3)"] = np.where(late, VDD, found["v(xdut.t3)"])
    assert count(found) == 0
