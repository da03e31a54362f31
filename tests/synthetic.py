"""Bench records with known answers, built as a deck would write them."""

import numpy as np

PERIOD = 7.8125e-6
STEPS = 16
VDD = 1.8


def first_order_codes(value, count, start=0.3):
    state, codes = start, []
    for _ in range(count):
        level = int(np.clip(np.round((state * 7 + 7) / 2), 0, 7))
        codes.append(level)
        state += value - (2 * level - 7) / 7
    return codes


def clock_record(cycles):
    """A clock that rises at each period's start and falls at its middle, with one sample at mid-rail on each
    edge so that the solver is seen to have taken it."""
    time = np.arange(cycles * STEPS) * PERIOD / STEPS
    phase = (np.arange(time.size) % STEPS) / STEPS
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[(phase == 0) | (phase == 0.5)] = VDD / 2
    return time, clock


def code_columns(time, codes):
    """Code pins that change at each falling clock edge, so the rising edge that follows reads them."""
    per_step = np.repeat(np.asarray(codes), STEPS)[: time.size]
    shifted = np.concatenate([np.zeros(STEPS // 2, dtype=int), per_step])[: time.size]
    return {f"v(code{bit})": np.where((shifted >> bit) & 1, VDD, 0.0) for bit in (2, 1, 0)}


def convert_record(offset, residual, gain, node2_peak, calibration_cycles=248, trim_code=64):
    """A convert run: one reset release, the search's first window 12 clocks later reading the offset at the
    trim code, the top trim bit set as the logic sets it from that window, then zero and full input."""
    from apatrim import measure
    from tests_support import second_order_codes

    span = 12.6e-3
    timeline = [3] * 20
    release = len(timeline)
    # a second-order loop, as the converter's, reads within a few uV over the 32-code window
    timeline += list(second_order_codes(np.full(calibration_cycles, (offset - (trim_code - 63.5) * 126e-6) / span)))
    done = len(timeline)
    timeline += [3] * 8
    zero = len(timeline)
    timeline += first_order_codes(residual / span, 72)
    step = len(timeline)
    timeline += first_order_codes((residual + gain * 8.9e-3) / span, 80)
    time, clock = clock_record(len(timeline) + 1)
    timeline += [3]
    record = {"time": time, "v(clk)": clock}
    record |= code_columns(time, timeline)

    def level(start):
        return np.where(time > start * PERIOD + PERIOD / 4, VDD, 0.0)

    record["v(rst_n)"] = level(release)
    record["v(cal_done)"] = level(done + 0.1)
    kept = measure.search_keeps(timeline[release + 12:release + 44])
    record["v(xdut.s6)"] = np.where(time < (release + 45) * PERIOD, VDD, VDD if kept else 0.0)
    applied = np.where(time > step * PERIOD, 8.9e-3, np.where(time > zero * PERIOD, 0.0, 8.9e-3))
    record["v(sp)"] = 0.9 + applied / 2
    record["v(sn)"] = 0.9 - applied / 2
    swing = 0.5 * node2_peak * np.sin(2 * np.pi * time / (5.3 * PERIOD))
    record["v(xdut.x2p)"] = 0.9 + swing
    record["v(xdut.x2n)"] = 0.9 - swing
    return record


def write(record, path):
    names = list(record)
    data = np.column_stack([record[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data, fmt="%.9e")


def with_latch_bits(record, code=4):
    """The record with comparator outputs that hold one code, pulse outputs that carry it while the clock is
    low, and preamplifier outputs 0.3 V apart the way of each bit; comparator 1 (t0) has the highest threshold."""
    low = record["v(clk)"] < VDD / 2
    found = dict(record)
    for bit in range(7):
        high = code > 6 - bit
        level = VDD if high else 0.0
        found[f"v(xdut.t{bit})"] = np.full(record["time"].size, level)
        found[f"v(xdut.p{bit})"] = np.where(low, level, 0.0)
        found[f"v(xdut.xcmp{bit + 1}.op)"] = np.full(record["time"].size, 0.9 + (0.15 if high else -0.15))
        found[f"v(xdut.xcmp{bit + 1}.on)"] = np.full(record["time"].size, 0.9 - (0.15 if high else -0.15))
    return found


def thermometer(codes):
    """Bits of comparators 1 to 7 for each code: code n sets the n comparators of the lowest thresholds."""
    return np.array([[code > 6 - bit for bit in range(7)] for code in codes])


def decision_record(decided, held=None, difference=None, steps=64):
    """Comparator outputs that take each cycle's bits 1/16 of a period after its rising edge, pulse outputs that
    carry the held bits while the clock is low, and preamplifier outputs whose difference OP - ON is given for
    each cycle and comparator (0.3 V the way of the bit unless given). The clock rises over 3 samples from
    each period's start and falls likewise from its middle."""
    decided = np.asarray(decided, dtype=bool)
    held = decided if held is None else np.asarray(held, dtype=bool)
    difference = np.where(decided, 0.3, -0.3) if difference is None else np.asarray(difference, dtype=float)
    time = np.arange(len(decided) * steps) * PERIOD / steps
    cycle, phase = np.arange(time.size) // steps, (np.arange(time.size) % steps) / steps
    rise = np.clip(phase * steps / 3, 0, 1)
    fall = np.clip((phase - 0.5) * steps / 3, 0, 1)
    found = {"time": time, "v(clk)": VDD * (rise - fall)}
    earlier = np.concatenate([decided[:1], decided[:-1]])
    for bit in range(decided.shape[1]):
        settled = np.where(phase >= 1 / 16, decided[cycle, bit], earlier[cycle, bit])
        found[f"v(xdut.t{bit})"] = VDD * settled
        found[f"v(xdut.p{bit})"] = VDD * np.where(phase >= 0.5, held[cycle, bit], False)
        found[f"v(xdut.xcmp{bit + 1}.op)"] = 0.9 + difference[cycle, bit] / 2
        found[f"v(xdut.xcmp{bit + 1}.on)"] = 0.9 - difference[cycle, bit] / 2
    return found


def step_edge(record, instant):
    """The record with the clock edge that starts at instant (a sample) turned into a step, as a solver that
    took no time point inside it."""
    found = dict(record)
    clock = found["v(clk)"].copy()
    start = int(np.searchsorted(record["time"], instant))
    before, after = clock[start], clock[start + 3]
    clock[start + 1], clock[start + 2] = before, after
    found["v(clk)"] = clock
    return found


def calibrated_tone_record(trim_code=46, amplitude=0.5, third=0.0, node1_peak=0.12, lead=252, settle=8, record=512, done_at=247):
    """A calibrated tone run: one reset release, CAL_DONE done_at clocks later with the trim bits at trim_code,
    then from lead clocks after the release a tone on bin 5 of the record (1.25 kHz) with an added third
    harmonic, converted by a second-order loop, and node 1 swinging to node1_peak."""
    from tests_support import second_order_codes

    timeline = [3] * 20
    release = len(timeline)
    timeline += [3] * lead
    time_index = np.arange(settle + record + 4)
    phase = 2 * np.pi * 1.25e3 * PERIOD * (time_index + 0.5)
    timeline += list(second_order_codes(amplitude * np.sin(phase) + amplitude * third * np.sin(3 * phase)))
    time, clock = clock_record(len(timeline) + 1)
    timeline += [3]
    found = {"time": time, "v(clk)": clock}
    found |= code_columns(time, timeline)
    found["v(rst_n)"] = np.where(time > release * PERIOD - PERIOD / 4, VDD, 0.0)
    found["v(cal_done)"] = np.where(time > (release + done_at) * PERIOD + PERIOD / 4, VDD, 0.0)
    searching = time < (release + done_at) * PERIOD
    for bit in range(7):
        found[f"v(xdut.s{bit})"] = np.where(searching, VDD * (bit == 6), VDD * ((trim_code >> bit) & 1))
    swing = 0.5 * node1_peak * np.sin(2 * np.pi * time / (7.3 * PERIOD))
    found["v(xdut.x1p)"] = 0.85 + swing
    found["v(xdut.x1n)"] = 0.85 - swing
    return found
