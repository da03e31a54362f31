from pathlib import Path

import numpy as np
import pytest

import synthetic
from apatrim import measure, waves
from apatrim.measure import Decisions, MeasurementError

PERIOD = synthetic.PERIOD
VDD = synthetic.VDD
STEPS = 64
CODES = [3, 4, 5, 2, 7, 0, 1, 6] * 3


def count(found, windows=None, margin=0.1):
    return waves.decision_errors(found, VDD, windows if windows is not None else [(0, found["time"][-1])], margin)


def parts(found, margin=0.1):
    return (found["time"], found["v(clk)"], [found[name] for name in waves.DECIDED], [found[name] for name in waves.HELD],
            [(found[plus], found[minus]) for plus, minus in waves.PREAMPLIFIERS], VDD, PERIOD, [(0, found["time"][-1])], margin)


def test_a_clean_record_counts_nothing():
    assert count(synthetic.decision_record(synthetic.thermometer(CODES))) == Decisions(0, 0, 0, 0)


def test_the_total_adds_the_kinds():
    assert Decisions(1, 2, 3, 4).total == 10


def test_a_bubble_counts_once_per_edge():
    decided = synthetic.thermometer(CODES)
    # two low bits below a high one still make one bubble code
    decided[5] = [False, False, False, True, False, False, True]
    found = count(synthetic.decision_record(decided))
    assert found == Decisions(0, 1, 0, 0)


def test_the_highest_threshold_is_comparator_one():
    decided = synthetic.thermometer(CODES)[:, ::-1]
    assert count(synthetic.decision_record(decided)).bubbles == sum(0 < code < 7 for code in CODES)


@pytest.mark.parametrize("high", [True, False])
def test_a_wrong_way_bit_counts_in_either_sign(high):
    code = 4 if high else 3
    decided = synthetic.thermometer([code] * 12)
    difference = np.where(decided, 0.3, -0.3)
    # comparator 4 (t3) is high for code 4 and low for code 3; its preamplifier leans the other way
    difference[6, 3] = -0.3 if high else 0.3
    assert count(synthetic.decision_record(decided, difference=difference)) == Decisions(1, 0, 0, 0)


@pytest.mark.parametrize("high", [True, False])
def test_a_bit_within_the_margin_is_not_wrong_way(high):
    decided = synthetic.thermometer([4 if high else 3] * 12)
    sign = -1 if high else 1
    for lean, counted in [(0.7, 0), (1.4, 1)]:
        difference = np.where(decided, 0.3, -0.3)
        difference[6, 3] = sign * lean * 0.1
        assert count(synthetic.decision_record(decided, difference=difference), margin=0.1).wrong_way == counted


def test_the_preamplifier_is_read_at_the_rising_edge():
    decided = synthetic.thermometer([4] * 12)
    found = synthetic.decision_record(decided)
    # comparator 4 leans the wrong way only from a quarter period after edge 6 to its end
    phase = (np.arange(found["time"].size) % STEPS) / STEPS
    late = (np.arange(found["time"].size) // STEPS == 6) & (phase >= 0.25)
    found["v(xdut.xcmp4.op)"] = np.where(late, 0.75, found["v(xdut.xcmp4.op)"])
    found["v(xdut.xcmp4.on)"] = np.where(late, 1.05, found["v(xdut.xcmp4.on)"])
    assert count(found) == Decisions(0, 0, 0, 0)
    early = (np.arange(found["time"].size) // STEPS == 6) & (phase < 0.25)
    found["v(xdut.xcmp4.op)"] = np.where(early, 0.75, found["v(xdut.xcmp4.op)"])
    found["v(xdut.xcmp4.on)"] = np.where(early, 1.05, found["v(xdut.xcmp4.on)"])
    assert count(found) == Decisions(1, 0, 0, 0)


def test_a_stale_code_counts_once_per_edge():
    decided = synthetic.thermometer(CODES)
    held = decided.copy()
    held[7] = synthetic.thermometer([0])[0]
    held[11, 2] = not held[11, 2]
    assert count(synthetic.decision_record(decided, held=held)) == Decisions(0, 0, 2, 0)


@pytest.mark.parametrize("name, start", [("v(xdut.p5)", 0.5), ("v(xdut.t3)", 0.4)])
def test_an_undecided_bit_is_stale(name, start):
    # high, and so agreeing with its partner, but not by a quarter of vdd
    found = synthetic.decision_record(synthetic.thermometer([4] * 12))
    phase = (np.arange(found["time"].size) % STEPS) / STEPS
    middle = (np.arange(found["time"].size) // STEPS == 6) & (phase >= start) & (phase < start + 0.4)
    found[name] = np.where(middle, 0.6 * VDD, found[name])
    assert count(found) == Decisions(0, 0, 1, 0)


def test_a_late_decision_before_the_pulse_counts_nothing():
    found = synthetic.decision_record(synthetic.thermometer([4] * 5 + [3] * 7))
    phase = (np.arange(found["time"].size) % STEPS) / STEPS
    late = (np.arange(found["time"].size) // STEPS == 5) & (phase < 0.4)
    found["v(xdut.t3)"] = np.where(late, VDD, found["v(xdut.t3)"])
    assert count(found) == Decisions(0, 0, 0, 0)


@pytest.mark.parametrize("offset", [0, 0.5])
def test_a_stepped_clock_edge_counts_rising_or_falling(offset):
    found = synthetic.step_edge(synthetic.decision_record(synthetic.thermometer(CODES)), (9 + offset) * PERIOD)
    assert count(found) == Decisions(0, 0, 0, 1)


def test_only_edges_within_the_windows_count():
    decided = synthetic.thermometer([4] * 30)
    held = decided.copy()
    held[[3, 20]] = synthetic.thermometer([0])[0]
    found = synthetic.step_edge(synthetic.decision_record(decided, held=held), 25.5 * PERIOD)
    assert count(found, [(10 * PERIOD, found["time"][-1])]) == Decisions(0, 0, 1, 1)
    assert count(found, [(0, 10 * PERIOD), (15 * PERIOD, 24 * PERIOD)]) == Decisions(0, 0, 2, 0)


def test_unequal_errors_count_alike_in_either_order():
    decided = synthetic.thermometer(CODES)
    counts = []
    for first, second in [(3, 17), (17, 3)]:
        bits, difference = decided.copy(), np.where(decided, 0.3, -0.3)
        bits[first] = [False, True, False, True, True, True, True]
        difference[first] = np.where(bits[first], 0.3, -0.3)
        difference[second, 6] = -0.5 if bits[second, 6] else 0.5
        counts.append(count(synthetic.decision_record(bits, difference=difference)))
    assert counts[0] == counts[1] == Decisions(1, 1, 0, 0)


def test_a_missing_vector_raises():
    found = synthetic.decision_record(synthetic.thermometer([4] * 12))
    del found["v(xdut.xcmp7.on)"]
    with pytest.raises(MeasurementError):
        count(found)
    found = synthetic.decision_record(synthetic.thermometer([4] * 12))
    time, clock, decided, held, preamplifiers, *rest = parts(found)
    for short in [(decided, held[:-1], preamplifiers), (decided, held, preamplifiers[:-1]), ([], [], []),
                  (decided, held, [(plus,) for plus, _ in preamplifiers])]:
        with pytest.raises(MeasurementError):
            measure.decisions(time, clock, *short, *rest)


def test_a_garbled_input_raises():
    for name in ["v(xdut.t2)", "v(xdut.xcmp3.op)"]:
        found = synthetic.decision_record(synthetic.thermometer([4] * 12))
        found[name] = found[name].copy()
        found[name][40] = np.nan
        with pytest.raises(MeasurementError):
            count(found)
    found = synthetic.decision_record(synthetic.thermometer([4] * 12))
    found["v(xdut.xcmp5.on)"] = found["v(xdut.xcmp5.on)"][:-3]
    with pytest.raises(MeasurementError):
        count(found)
    with pytest.raises(MeasurementError):
        count(synthetic.decision_record(synthetic.thermometer([4] * 12)), margin=-0.1)


def test_a_clock_of_another_period_raises():
    time, clock, decided, held, preamplifiers, vdd, _, windows, margin = parts(synthetic.decision_record(synthetic.thermometer([4] * 12)))
    with pytest.raises(MeasurementError):
        measure.decisions(time, clock, decided, held, preamplifiers, vdd, 2 * PERIOD, windows, margin)


def test_no_edge_within_the_windows_raises():
    found = synthetic.decision_record(synthetic.thermometer([4] * 12))
    with pytest.raises(MeasurementError):
        count(found, [(1.0, 2.0)])
    with pytest.raises(MeasurementError):
        count(found, [])


def test_stepped_transitions_of_a_known_clock():
    time = np.arange(8.0)
    clock = np.array([0, 0, 1.8, 1.8, 0.9, 0, 0.1, 1.5])
    # the rise at 1.5 has no sample inside the band; the fall through 0.9 has one, and the last rise ends inside it
    assert measure.stepped_transitions(time, clock, 0.18, 1.62) == pytest.approx([1.5])
    assert measure.stepped_transitions(time, clock[::-1], 0.18, 1.62) == pytest.approx([5.5])


def test_the_bubble_of_a_convert_run():
    # cut from the convert deck at tt, mismatch sample 1: its edge at 498.28 us, with the pulse clock the decks had then
    record = waves.load("bubble_498us.txt", waves.DECISION_VECTORS, folder=Path(__file__).parent / "cases")
    edge = waves.rising(record, "v(clk)", VDD / 2)[0]
    assert edge == pytest.approx(498.28e-6, abs=0.01e-6)
    code = waves.codes_at(record, [edge + 0.45 * PERIOD], waves.DECIDED, VDD / 2)[0]
    assert code == 0b0001001
    # comparators 5 and 6 settled low with OP - ON at +0.73 and +0.87 V, and the solver stepped over the edge
    whole = [(record["time"][0], record["time"][-1])]
    assert waves.decision_errors(record, VDD, whole) == Decisions(2, 1, 0, 1)
    assert waves.decision_errors(record, VDD, whole, margin=0.7).wrong_way == 2
    assert waves.decision_errors(record, VDD, whole, margin=0.9).wrong_way == 0
    assert waves.decision_errors(record, VDD, [(edge + PERIOD / 2, record["time"][-1])]) == Decisions(0, 0, 0, 0)


def test_the_benches_margin_counts_a_bit_80_mv_the_wrong_way_and_not_one_50_mv():
    decided = synthetic.thermometer([4] * 12)
    for lean, counted in [(0.08, 1), (0.05, 0)]:
        difference = np.where(decided, 0.3, -0.3)
        difference[6, 3] = -lean
        record = synthetic.decision_record(decided, difference=difference)
        assert waves.decision_errors(record, VDD, [(0, record["time"][-1])]).wrong_way == counted
