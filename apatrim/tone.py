"""Figures of the tone bench: SNDR of a -1 dBFS tone and the supply power while converting."""

import sys

from . import measure, waves
from .measure import MeasurementError

SAMPLE_RATE = 128e3
BAND = 4e3
TONE = 1e3
SETTLE = 32
RECORD = 512


def figures(record, vdd):
    half = vdd / 2
    clock = waves.rising(record, "v(clk)", half)
    releases = waves.rising(record, "v(rst_n)", half)
    if releases.size != 1:
        raise MeasurementError(f"expected one reset release, found {releases.size}")
    instants = waves.window(clock, releases[0], SETTLE, RECORD)
    codes = waves.codes_at(record, instants, ["v(code2)", "v(code1)", "v(code0)"], half)
    time = record["time"]
    inside = (time >= instants[0]) & (time <= instants[-1])
    # currents are into each source's positive terminal, so delivered power is minus v times i
    currents = [-record[name][inside] for name in ("i(vsupply)", "i(vrefp)", "i(vrefn)")]
    volts = [float(record[name][inside].mean()) for name in ("v(vdd)", "v(refp)", "v(refn)")]
    return {
        "sndr_db": measure.sndr(codes, SAMPLE_RATE, BAND, TONE),
        "p_uw": measure.average_power(time[inside], currents, volts) * 1e6,
        "mean_code": float(codes.mean()),
    }


def main():
    names = ["v(clk)", "v(rst_n)", "v(code2)", "v(code1)", "v(code0)", "v(vdd)", "v(refp)", "v(refn)", "i(vsupply)", "i(vrefp)", "i(vrefn)"]
    try:
        record, vdd = waves.load("tone.txt", names + waves.DECIDED + waves.HELD), waves.supply()
        found = figures(record, vdd)
        found["latch_flips"] = waves.flips(record, vdd, [(waves.rising(record, "v(rst_n)", vdd / 2)[0], record["time"][-1])])
    except MeasurementError as error:
        print(f"error: tone: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
