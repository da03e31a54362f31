"""The model_sndr bench: block benches at this corner and mismatch sample, then the model's SNDR of a -1 dBFS tone."""

import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks, measure, model
from .measure import MeasurementError

CLOCKS = 2**15


def main():
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        # the samples' thresholds lie within 8.5 mV of their levels, so the ramps reach 20 mV
        measured, trim_currents, figures = blocks.measure(folder, reach=20)
        # the specification's sndr is the calibrated converter's, so the model calibrates first
        code = model.calibrate(measured, trim_currents, seed=seed)
        parameters = replace(measured, trim=float(trim_currents[code]))
        sndr, tone, resolution, codes = model.tone_sndr(parameters, clocks=CLOCKS, seed=seed)
        contributions = model.budget(parameters, seed=seed, clocks=CLOCKS)
        figures["trim_code"] = code
        # the calibrated model's residual offset, its mean over 2048 clocks at zero input
        levels = measure.codes_to_levels(model.simulate(parameters, 32 + 2048, seed=seed)[32:])
        figures["residual_uv"] = float(levels.mean() * measure.SPAN_V * 1e6)
    except (MeasurementError, ValueError) as error:
        print(f"error: model_sndr: {error}")
        return 1
    np.savetxt(folder / "model_codes.txt", codes, fmt="%d")
    record = {
        "sndr_db": sndr,
        "tone_hz": tone,
        "resolution_hz": resolution,
        "clocks": CLOCKS,
        "seed": seed,
        "budget": contributions,
        "figures": figures,
        "parameters": blocks.as_dictionary(parameters),
        "trim_currents": trim_currents.tolist(),
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"tone_hz = {tone:.6g}")
    print(f"resolution_hz = {resolution:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_db = {sndr:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
