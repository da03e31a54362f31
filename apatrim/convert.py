"""Figures of the convert bench: offsets before and after calibration, calibration time, gain and quantiser peak."""

import sys

import numpy as np

from . import measure, waves
from .measure import MeasurementError

QUANTISER_LSB = 0.0625
FULL_INPUT = 8.9e-3
SETTLE = 8
RECORD = 64
SYNC_AND_SETTLE = 10


def figures(record, vdd):
    half = vdd / 2
    bits = ["v(code2)", "v(code1)", "v(code0)"]
    clock = waves.rising(record, "v(clk)", half)
    releases = waves.rising(record, "v(rst_n)", half)
    asserts = waves.falling(record, "v(rst_n)", half)
    if releases.size != 2 or asserts.size != 1:
        raise MeasurementError(f"expected two reset releases and one reset between them, found {releases.size} and {asserts.size}")

    before = waves.window(clock, releases[0], SYNC_AND_SETTLE, RECORD)
    if before[-1] >= asserts[0]:
        raise MeasurementError("the offset_before window runs into the second reset")
    offset_before = measure.offset_before(waves.codes_at(record, before, bits, half))

    done = waves.rising(record, "v(cal_done)", half)
    done = done[done > releases[1]]
    if done.size == 0:
        raise MeasurementError("CAL_DONE never rose after the calibration reset")
    cycles = int(np.count_nonzero((clock > releases[1]) & (clock <= done[0])))

    difference = record["v(sp)"] - record["v(sn)"]
    time = record["time"]
    held = time > releases[1]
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


def latch_flips(record, vdd):
    """Latch flips while the integrators run: from each reset release to the next reset or the end."""
    releases = waves.rising(record, "v(rst_n)", vdd / 2)
    asserts = waves.falling(record, "v(rst_n)", vdd / 2)
    if releases.size != 2 or asserts.size != 1:
        raise MeasurementError(f"expected two reset releases and one reset between them, found {releases.size} and {asserts.size}")
    return waves.flips(record, vdd, [(releases[0], asserts[0]), (releases[1], record["time"][-1])])


def main():
    names = ["v(clk)", "v(rst_n)", "v(cal_done)", "v(code2)", "v(code1)", "v(code0)", "v(xdut.x2p)", "v(xdut.x2n)", "v(sp)", "v(sn)"]
    try:
        record, vdd = waves.load("convert.txt", names + waves.DECIDED + waves.HELD), waves.supply()
        found = figures(record, vdd)
        found["latch_flips"] = latch_flips(record, vdd)
    except MeasurementError as error:
        print(f"error: convert: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
