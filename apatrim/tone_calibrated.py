"""The calibrated tone bench: the logic calibrates at the reset release and the loop then converts a -1 dBFS
tone, with the model on the same record after the model's own calibration.

The block decks draw a sample's mismatch in their own device order, so their sample is another draw from the
same statistics as the whole circuit's; the model therefore calibrates itself, as the circuit does, and its
figures compare with the transistors' as another part from the same spread, not as the same part."""

import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks, measure, model, waves
from .measure import MeasurementError

WHOLE = {"tone_calibrated": "benches/tone_calibrated.sp"}
SAMPLE_RATE = 128e3
BAND = 4e3
TONE = 1.25e3
AMPLITUDE = 8.9e-3
# the tone starts LEAD periods after the release, half a clock before a rising edge
LEAD = 252
SETTLE = 8
RECORD = 512
MODEL_SETTLE = 64
# the samples' thresholds lie within 8.5 mV of their levels, so the ramps reach 15 mV
REACH = 15
CODE_BITS = ["v(code2)", "v(code1)", "v(code0)"]
TRIM_BITS = [f"v(xdut.s{bit})" for bit in range(6, -1, -1)]
NAMES = ["v(rst_n)", "v(cal_done)", *CODE_BITS, "v(xdut.x1p)", "v(xdut.x1n)", *TRIM_BITS]


def release(record, vdd):
    half = vdd / 2
    releases = waves.rising(record, "v(rst_n)", half)
    if releases.size != 1 or waves.falling(record, "v(rst_n)", half).size:
        raise MeasurementError(f"expected one reset release and no reset after it, found {releases.size} releases")
    return releases[0]


def figures(record, vdd):
    """The record's figures and its codes: SNDR and harmonics of the tone, the trim code held through the
    record, and the largest difference on node 1 over it."""
    half = vdd / 2
    start = release(record, vdd)
    done = waves.rising(record, "v(cal_done)", half)
    done = done[done > start]
    if done.size == 0:
        raise MeasurementError("CAL_DONE never rose after the reset release")
    # the first rising edge after the tone's start is edge LEAD after the release, counting from 0
    instants = waves.window(waves.rising(record, "v(clk)", half), start, LEAD + SETTLE, RECORD)
    if instants[0] <= done[0]:
        raise MeasurementError("the record starts before CAL_DONE")
    codes = waves.codes_at(record, instants, CODE_BITS, half)
    trim = waves.codes_at(record, instants, TRIM_BITS, half)
    if np.any(trim != trim[0]):
        raise MeasurementError("the trim code changed during the record")
    time = record["time"]
    inside = (time >= instants[0]) & (time <= instants[-1])
    node1 = record["v(xdut.x1p)"][inside] - record["v(xdut.x1n)"][inside]
    harmonics = measure.harmonics(codes, SAMPLE_RATE, BAND, TONE)
    return {
        "sndr_db": measure.sndr(codes, SAMPLE_RATE, BAND, TONE),
        "hd2_dbc": harmonics[2],
        "hd3_dbc": harmonics[3],
        "trim_code": int(trim[0]),
        "node1_peak_mv": float(np.max(np.abs(node1)) * 1e3),
        "mean_code": float(codes.mean()),
    }, codes


def model_codes(parameters):
    """The model on the bench's record: its tone has the phase that the transistors' tone has at the same
    sampling instant, and the model settles for MODEL_SETTLE clocks from reset before it."""
    phase = 2 * np.pi * TONE * model.PERIOD * (SETTLE + 0.5 - MODEL_SETTLE)
    return model.simulate(parameters, MODEL_SETTLE + RECORD, amplitude=AMPLITUDE, frequency=TONE, noise=False, phase=phase)[MODEL_SETTLE:]


def main():
    # the transient has no device noise, so neither has the model
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        vdd = float(blocks.environment("SIGNOFF_VDD"))
        parameters, trim_currents, block_figures = blocks.measure(folder, noisy=False, reach=REACH, codes=False)
        accepted = blocks.accepted_points(blocks.run_all(WHOLE, folder)["tone_calibrated"])
        record = waves.load("tone_calibrated.txt", NAMES + waves.DECISION_VECTORS, folder=folder)
        found, codes = figures(record, vdd)
        found.update(waves.decision_figures(record, vdd, [(release(record, vdd), record["time"][-1])]))
        found["model_trim_code"] = model.calibrate(parameters, trim_currents, noise=False)
        parameters = replace(parameters, trim=float(trim_currents[found["model_trim_code"]]))
        predicted = model_codes(parameters)
        harmonics = measure.harmonics(predicted, SAMPLE_RATE, BAND, TONE)
        found["model_sndr_db"] = measure.sndr(predicted, SAMPLE_RATE, BAND, TONE)
        found["model_hd2_dbc"] = harmonics[2]
        found["model_hd3_dbc"] = harmonics[3]
        found["accepted_points"] = accepted
    except (MeasurementError, ValueError, IndexError) as error:
        print(f"error: tone_calibrated: {error}")
        return 1
    found["model_difference_db"] = found["model_sndr_db"] - found["sndr_db"]
    (folder / "tone_calibrated.json").write_text(json.dumps({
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
