"""Phase margins of the common-mode loops and the bias loop from the stability bench's loop gains."""

import sys

import numpy as np

from . import measure, waves
from .measure import MeasurementError

LOOPS = {"pm_cmfb1_deg": "cmfb1", "pm_cmfb2_deg": "cmfb2", "pm_bias_deg": "bias"}


def figures(record):
    found, errors = {}, []
    for figure, loop in LOOPS.items():
        gain = record[f"{loop}_re"] + 1j * record[f"{loop}_im"]
        try:
            found[figure] = measure.phase_margin(record["frequency"], gain)
        except MeasurementError as error:
            errors.append(f"{loop}: {error}")
        found[f"{loop}_dc_db"] = float(20 * np.log10(abs(gain[0])))
    return found, errors


def main():
    names = [f"{loop}_{part}" for loop in LOOPS.values() for part in ("re", "im")]
    try:
        found, errors = figures(waves.load("stability.txt", names, scale="frequency"))
    except MeasurementError as error:
        print(f"error: stability: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"error: stability: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
