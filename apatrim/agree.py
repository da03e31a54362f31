"""The agree bench: the model against the whole transistor circuit at one DC input, calibration bypassed."""

import json
import sys
from pathlib import Path

from . import blocks, measure, model, waves
from .measure import MeasurementError

WHOLE = {"agree": "benches/agree.sp"}
SETTLE = 16
RECORD = 256
FULL_SCALE = 10e-3
BITS = ["v(code2)", "v(code1)", "v(code0)"]


def transistor_codes(folder, vdd):
    """The transistor run's codes and its decision count from the reset release on."""
    record = waves.load("agree.txt", ["v(rst_n)", *BITS, *waves.DECISION_VECTORS], folder=folder)
    half = vdd / 2
    releases = waves.rising(record, "v(rst_n)", half)
    if releases.size != 1:
        raise MeasurementError(f"expected one reset release, found {releases.size}")
    instants = waves.window(waves.rising(record, "v(clk)", half), releases[0], SETTLE, RECORD)
    return waves.codes_at(record, instants, BITS, half), waves.decision_figures(record, vdd, [(releases[0], record["time"][-1])])


def main():
    # both run 32 cycles from reset and then 256; the transient has no device noise, so neither has the model,
    # and the override pins hold the trim at code 64, the code of the model's trim current
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        vdd = float(blocks.environment("SIGNOFF_VDD"))
        vin = float(blocks.environment("SIGNOFF_VIN_MV")) * 1e-3
        # thresholds without mismatch lie within 2.5 mV of the ladder's, so the ramps reach 10 mV
        parameters, _, figures = blocks.measure(folder, noisy=False, reach=10, codes=False, trims=False)
        accepted = blocks.accepted_points(blocks.run_all(WHOLE, folder)["agree"])
        codes, decisions = transistor_codes(folder, vdd)
        predicted = model.simulate(parameters, SETTLE + RECORD, dc=vin, noise=False)[SETTLE:]
    except (MeasurementError, ValueError) as error:
        print(f"error: agree: {error}")
        return 1
    # a code step is two sevenths of the DAC span at the input
    step = 2 * measure.SPAN_V / (measure.LEVELS - 1)
    difference = float(codes.mean() - predicted.mean())
    (folder / "agree.json").write_text(json.dumps({
        "vin_mv": vin * 1e3,
        "transistor_mean_code": float(codes.mean()),
        "model_mean_code": float(predicted.mean()),
        "transistor_codes": codes.tolist(),
        "model_codes": predicted.tolist(),
        "figures": figures,
        "parameters": blocks.as_dictionary(parameters),
    }, indent=1) + "\n")
    print(f"transistor_mean_code = {codes.mean():.6g}")
    print(f"model_mean_code = {predicted.mean():.6g}")
    print(f"err_pct = {abs(difference) * step / FULL_SCALE * 100:.6g}")
    for name, value in decisions.items():
        print(f"{name} = {value}")
    print(f"accepted_points = {accepted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
