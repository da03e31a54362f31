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
    time = np.arange(cycles * STEPS) * PERIOD / STEPS
    phase = (np.arange(time.size) % STEPS) / STEPS
    clock = np.where(phase < 0.5, VDD, 0.0)
    return time, clock


def code_columns(time, codes):
    """Code pins that change at each falling clock edge, so the rising edge that follows reads them."""
    per_step = np.repeat(np.asarray(codes), STEPS)[: time.size]
    shifted = np.concatenate([np.zeros(STEPS // 2, dtype=int), per_step])[: time.size]
    return {f"v(code{bit})": np.where((shifted >> bit) & 1, VDD, 0.0) for bit in (2, 1, 0)}


def convert_record(offset, residual, gain, node2_peak, calibration_cycles=248, trim_code=64):
    span = 12.6e-3
    timeline = []
    timeline += [3] * 20
    release1 = len(timeline)
    timeline += first_order_codes((offset - (trim_code - 63.5) * 126e-6) / span, 76)
    assert2 = len(timeline)
    timeline += [3] * 4
    release2 = len(timeline)
    timeline += [3] * calibration_cycles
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

    record["v(rst_n)"] = level(release1) - level(assert2) + level(release2)
    record["v(cal_done)"] = level(done + 0.1)
    applied = np.where(time > step * PERIOD, 8.9e-3, np.where(time > zero * PERIOD, 0.0, np.where(time > assert2 * PERIOD, 8.9e-3, 0.0)))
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
    """The record with comparator outputs that hold one code and pulse outputs that carry it while the clock is low."""
    low = record["v(clk)"] < VDD / 2
    found = dict(record)
    for bit in range(7):
        level = VDD if code > bit else 0.0
        found[f"v(xdut.t{bit})"] = np.full(record["time"].size, level)
        found[f"v(xdut.p{bit})"] = np.where(low, level, 0.0)
    return found
