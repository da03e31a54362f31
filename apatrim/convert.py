"""Figures of the convert bench: offsets before and after calibration, calibration time, gain and quantiser peak."""

import sys

import numpy as np

from . import measure, waves
from .measure import MeasurementError

QUANTISER_LSB = 0.0625
FULL_INPUT = 8.9e-3
SETTLE = 8
RECORD = 64
# the logic's synchroniser, settle and skip clocks, then its 32-code window
FIRST_WINDOW_SKIP = 12
WINDOW = 32


def figures(record, vdd):
    half = vdd / 2
    bits = ["v(code2)", "v(code1)", "v(code0)"]
    clock = waves.rising(record, "v(clk)", half)
    releases = waves.rising(record, "v(rst_n)", half)
    if releases.size != 1 or waves.falling(record, "v(rst_n)", half).size:
        raise MeasurementError(f"expected one reset release and no reset after it, found {releases.size} releases")

    # the search's first window holds the trim at code 64 with the input shorted
    first = waves.window(clock, releases[0], FIRST_WINDOW_SKIP, WINDOW)
    codes_before = waves.codes_at(record, first, bits, half)
    offset_before = measure.offset_before(codes_before)
    kept = measure.search_keeps(codes_before)
    msb = measure.sample(record["time"], record["v(xdut.s6)"], first[-1:] + 2 * waves.PERIOD)[0] > half
    if msb != kept:
        raise MeasurementError(f"the first window's codes keep the top trim bit {kept}, but the logic set it {msb}: the window is not the search's")

    done = waves.rising(record, "v(cal_done)", half)
    done = done[done > releases[0]]
    if done.size == 0:
        raise MeasurementError("CAL_DONE never rose after the reset release")
    cycles = int(np.count_nonzero((clock > releases[0]) & (clock <= done[0])))

    difference = record["v(sp)"] - record["v(sn)"]
    time = record["time"]
    held = time > done[0]
    zero = time[held & (np.abs(difference) < 1e-5)]
    if zero.size == 0:
        raise MeasurementError("the input never returned to zero after calibration")
    stepped = time[(time > zero[0]) & (difference > 0.99 * FULL_INPUT)]
    if stepped.size == 0:
        raise MeasurementError("the input never stepped to full input after calibration")
    after = waves.window(clock, zero[0], SETTLE, RECORD)
    if after[0] <= done[0]:
        raise MeasurementError("the offset_after window starts before CAL_DONE")
    if after[-1] >= stepped[0]:
        raise MeasurementError("the offset_after window runs into the input step")
    full = waves.window(clock, stepped[0], SETTLE, RECORD)

    codes_after = waves.codes_at(record, after, bits, half)
    codes_full = waves.codes_at(record, full, bits, half)
    node2 = measure.sample(time, record["v(xdut.x2p)"] - record["v(xdut.x2n)"], full)
    return {
        "offset_before_uv": abs(offset_before) * 1e6,
        "offset_after_uv": abs(measure.triangular_mean(codes_after)) * 1e6,
        "cal_cycles": cycles,
        "gain_err_pct": abs(measure.gain_error(codes_after, codes_full, FULL_INPUT)) * 100,
        "q_peak_lsb": float(np.max(np.abs(node2)) / QUANTISER_LSB),
        "signed_offset_before_uv": offset_before * 1e6,
        "signed_offset_after_uv": measure.triangular_mean(codes_after) * 1e6,
    }


def decisions(record, vdd):
    """Decision errors while the loop runs: from the reset release to the end."""
    releases = waves.rising(record, "v(rst_n)", vdd / 2)
    if releases.size != 1:
        raise MeasurementError(f"expected one reset release, found {releases.size}")
    return waves.decision_figures(record, vdd, [(releases[0], record["time"][-1])])


def main():
    names = ["v(rst_n)", "v(cal_done)", "v(code2)", "v(code1)", "v(code0)", "v(xdut.x2p)", "v(xdut.x2n)", "v(sp)", "v(sn)", "v(xdut.s6)"]
    try:
        record, vdd = waves.load("convert.txt", names + waves.DECISION_VECTORS), waves.supply()
        found = figures(record, vdd)
        found.update(decisions(record, vdd))
    except MeasurementError as error:
        print(f"error: convert: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
