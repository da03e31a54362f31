"""Reading the waveforms that a bench wrote with wrdata."""

import os
from pathlib import Path

import numpy as np

from .measure import MeasurementError, decisions, edges, sample

PERIOD = 7.8125e-6
DECIDED = [f"v(xdut.t{bit})" for bit in range(7)]
HELD = [f"v(xdut.p{bit})" for bit in range(7)]
PREAMPLIFIERS = [(f"v(xdut.xcmp{k}.op)", f"v(xdut.xcmp{k}.on)") for k in range(1, 8)]
# every vector that decision_errors reads
DECISION_VECTORS = ["v(clk)", *DECIDED, *HELD, *(name for pair in PREAMPLIFIERS for name in pair)]
# the strongarm's offset at OP - ON is 10.4 mV sigma at ff, its worst corner: about 7 sigma (design notes)
MARGIN = 0.07


def load(name, wanted, scale="time", folder=None):
    """Columns of folder/name (default $SIGNOFF_DIR) by vector name (wr_singlescale, wr_vecnames), with the scale first."""
    folder = Path(folder if folder is not None else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck wrote no waveforms")
    with open(path) as stream:
        header = stream.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from None
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    columns = {word.lower(): data[:, index] for index, word in enumerate(header)}
    missing = [vector for vector in [scale, *wanted] if vector.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    keep = np.concatenate([[True], np.diff(columns[scale]) > 0])
    return {vector: columns[vector.lower()][keep] for vector in [scale, *wanted]}


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    return float(value)


def codes_at(waves, instants, bits, threshold):
    code = np.zeros(len(instants), dtype=int)
    for bit in bits:
        code = 2 * code + (sample(waves["time"], waves[bit], instants) > threshold)
    return code


def window(instants, start, skip, count):
    """count instants after skipping skip of those after start."""
    later = instants[instants > start]
    if later.size < skip + count:
        raise MeasurementError(f"only {later.size} clock edges follow {start * 1e6:.2f} us, and {skip + count} are needed")
    return later[skip:skip + count]


def rising(waves, name, threshold):
    return edges(waves["time"], waves[name], threshold, rising=True)


def falling(waves, name, threshold):
    return edges(waves["time"], waves[name], threshold, rising=False)


def decision_errors(record, vdd, windows, margin=MARGIN):
    """Decision errors of a whole-circuit record (measure.decisions) at the rising clock edges within the windows."""
    missing = [name for name in ["time", *DECISION_VECTORS] if name not in record]
    if missing:
        raise MeasurementError(f"the record lacks {', '.join(missing)}")
    return decisions(record["time"], record["v(clk)"], [record[name] for name in DECIDED], [record[name] for name in HELD],
                     [(record[plus], record[minus]) for plus, minus in PREAMPLIFIERS], vdd, PERIOD, windows, margin)


def decision_figures(record, vdd, windows):
    """The decision count of a record as a bench prints it: the total and each kind."""
    found = decision_errors(record, vdd, windows)
    return {
        "decision_errors": found.total,
        "wrong_way_bits": found.wrong_way,
        "bubble_codes": found.bubbles,
        "stale_codes": found.stale,
        "stepped_edges": found.stepped_edges,
    }
