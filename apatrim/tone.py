"""The tone bench: SNDR of a -1 dBFS tone and the supply power while converting, with the model on the same record."""

import json
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, waves
from .measure import MeasurementError

WHOLE = {"tone": "benches/tone.sp"}
SAMPLE_RATE = 128e3
BAND = 4e3
TONE = 1e3
AMPLITUDE = 8.9e-3
SETTLE = 16
RECORD = 512
NAMES = ["v(clk)", "v(rst_n)", "v(code2)", "v(code1)", "v(code0)", "v(vdd)", "v(refp)", "v(refn)", "i(vsupply)", "i(vrefp)", "i(vrefn)"]


def recorded_codes(record, vdd):
    """The record's sampling instants and codes, SETTLE clocks after the reset release."""
    half = vdd / 2
    clock = waves.rising(record, "v(clk)", half)
    releases = waves.rising(record, "v(rst_n)", half)
    if releases.size != 1:
        raise MeasurementError(f"expected one reset release, found {releases.size}")
    instants = waves.window(clock, releases[0], SETTLE, RECORD)
    return instants, waves.codes_at(record, instants, ["v(code2)", "v(code1)", "v(code0)"], half)


def figures(record, vdd):
    instants, codes = recorded_codes(record, vdd)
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


def model_codes(parameters):
    """The model on the bench's record: the tone starts at the reset release, half a clock before the loop's
    first decision, and the record is the same SETTLE and RECORD clocks after it."""
    phase = 2 * np.pi * TONE * model.PERIOD / 2
    return model.simulate(parameters, SETTLE + RECORD, amplitude=AMPLITUDE, frequency=TONE, noise=False, phase=phase)[SETTLE:]


def main():
    # the transient has no device noise and holds the trim at code 64, and so does the model
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        vdd = float(blocks.environment("SIGNOFF_VDD"))
        parameters, _, block_figures = blocks.measure(folder, noisy=False, reach=10, codes=False, trims=False)
        accepted = blocks.accepted_points(blocks.run_all(WHOLE, folder)["tone"])
        record = waves.load("tone.txt", NAMES + waves.DECISION_VECTORS, folder=folder)
        found = figures(record, vdd)
        releases = waves.rising(record, "v(rst_n)", vdd / 2)
        if releases.size != 1:
            raise MeasurementError(f"expected one reset release, found {releases.size}")
        found.update(waves.decision_figures(record, vdd, [(releases[0], record["time"][-1])]))
        codes = recorded_codes(record, vdd)[1]
        predicted = model_codes(parameters)
        found["model_sndr_db"] = measure.sndr(predicted, SAMPLE_RATE, BAND, TONE)
        found["accepted_points"] = accepted
    except (MeasurementError, ValueError) as error:
        print(f"error: tone: {error}")
        return 1
    found["model_mean_code"] = float(predicted.mean())
    found["model_difference_db"] = found["model_sndr_db"] - found["sndr_db"]
    (folder / "tone.json").write_text(json.dumps({
        **found,
        "transistor_codes": codes.tolist(),
        "model_codes": predicted.tolist(),
        "figures": block_figures,
        "parameters": blocks.as_dictionary(parameters),
    }, indent=1) + "\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
