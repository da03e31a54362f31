"""Curves of the datasheet, drawn from the output folder of a sign-off run."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from apatrim import measure, waves
from apatrim.measure import MeasurementError

SAMPLE_RATE = 128e3
BAND = 4e3
FULL_SCALE_V = 10e-3
SIZE = (5, 3)
DPI = 100
TRACE_WINDOW = 32
CODE_BITS = ["v(code2)", "v(code1)", "v(code0)"]
TRIM_BITS = [f"v(xdut.s{bit})" for bit in range(6, -1, -1)]

plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7, "legend.fontsize": 6, "lines.linewidth": 0.9})


def run_folder(folder, bench, run):
    path = folder / "spec" / bench / run
    if not path.is_dir():
        raise MeasurementError(f"{path} is missing: run the {bench} bench at that corner first")
    return path


def read_json(path, keys):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def calibration_trace(folder):
    record = waves.load("convert.txt", ["v(clk)", "v(rst_n)", "v(cal_done)", *CODE_BITS, *TRIM_BITS, "v(sp)", "v(sn)"],
                        folder=run_folder(folder, "convert", "tt_sample_1"))
    # the record holds no supply, so the logic threshold is half the clock's high level
    half = record["v(clk)"].max() / 2
    clock = waves.rising(record, "v(clk)", half)
    releases = waves.rising(record, "v(rst_n)", half)
    if releases.size == 0:
        raise MeasurementError("RST_N never rises in the record")
    codes = waves.codes_at(record, clock, CODE_BITS, half)
    trim = waves.codes_at(record, clock, TRIM_BITS, half)
    done = measure.sample(record["time"], record["v(cal_done)"], clock) > half

    # the mean is drawn only where its window lies within one release, because CODE is held at 0 in reset
    weights = measure.triangular_weights(TRACE_WINDOW)
    mean = np.convolve(measure.codes_to_levels(codes), weights[::-1], mode="valid") / weights.sum() * measure.SPAN_V
    released = measure.sample(record["time"], record["v(rst_n)"], clock) > half
    segment = np.searchsorted(releases, clock)
    whole = np.convolve(released, np.ones(TRACE_WINDOW), mode="valid") == TRACE_WINDOW
    whole &= segment[TRACE_WINDOW - 1:] == segment[:1 - TRACE_WINDOW]
    mean[~whole] = np.nan
    milliseconds = clock * 1e3
    bridge = (record["v(sp)"] - record["v(sn)"]) * 1e3

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, height_ratios=[3, 2])
    upper.step(milliseconds, measure.codes_to_levels(codes) * measure.SPAN_V * 1e3, where="post", color="0.85", linewidth=0.4, label="code")
    upper.plot(milliseconds[TRACE_WINDOW - 1:], mean * 1e3, color="C0", label=f"triangular mean of {TRACE_WINDOW} codes")
    upper.plot(record["time"] * 1e3, bridge, color="C3", linestyle="--", label="bridge input")
    upper.set_ylim(-1.2 * measure.SPAN_V * 1e3, 1.2 * measure.SPAN_V * 1e3)
    upper.set_ylabel("input-referred (mV)")
    upper.legend(loc="lower right", ncol=3, frameon=False)

    lower.step(milliseconds, trim, where="post", color="C2", label="trim code")
    lower.set_ylim(-5, 132)
    lower.set_yticks([0, 32, 64, 96, 127])
    lower.set_ylabel("trim code")
    lower.set_xlabel("time (ms)")
    flag = lower.twinx()
    flag.step(milliseconds, done.astype(int), where="post", color="C1", label="CAL_DONE")
    flag.set_ylim(-0.05, 1.6)
    flag.set_yticks([0, 1])
    flag.set_ylabel("CAL_DONE")
    for release in releases:
        for axis in (upper, lower):
            axis.axvline(release * 1e3, color="k", linestyle=":", linewidth=0.7)
        upper.text(release * 1e3, upper.get_ylim()[1], " RST_N rises", va="top", fontsize=6)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    lower.legend(handles=[*lower.get_lines()[:1], *flag.get_lines()], loc="upper left", ncol=2, frameon=False)
    return figure


def trim_transfer(folder):
    bench = folder / "spec" / "trim_transfer"
    runs = [path for path in bench.glob("tt*") if re.fullmatch(r"tt(_sample_\d+)?", path.name)] if bench.is_dir() else []
    runs.sort(key=lambda path: int(path.name.rpartition("_")[2]) if "_sample_" in path.name else 0)
    if not runs:
        raise MeasurementError(f"{bench} holds no run at tt: run the trim_transfer bench at tt first")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, height_ratios=[3, 2])
    for run in runs:
        record = waves.load("trim_transfer.txt", ["volts"], scale="v-sweep", folder=run)
        code, volts = record["v-sweep"], record["volts"]
        if code.size != 128 or np.any(code != np.arange(128)):
            raise MeasurementError(f"{run / 'trim_transfer.txt'} does not hold codes 0 to 127 in order")
        step = (volts[-1] - volts[0]) / 127
        label = run.name.replace("_sample_", " sample ")
        upper.plot(code, volts * 1e3, label=label)
        lower.plot(code[1:] - 0.5, np.diff(volts) / step, ".", markersize=2, label=label)
    upper.set_ylabel("input-referred trim (mV)")
    upper.legend(loc="upper left", frameon=False)
    lower.axhline(1, color="k", linewidth=0.5)
    lower.set_ylabel("step (mean steps)")
    lower.set_xlabel("trim code")
    lower.set_xlim(0, 127)
    lower.set_xticks([0, 16, 32, 48, 64, 80, 96, 112, 127])
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    return figure


def model_spectrum(folder):
    run = run_folder(folder, "model_sndr", "ss_sample_1")
    found = read_json(run / "model.json", ["tone_hz", "resolution_hz", "sndr_db"])
    path = run / "model_codes.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        codes = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not a code: {error}") from None
    levels = measure.codes_to_levels(codes)
    resolution = SAMPLE_RATE / levels.size
    if abs(resolution - float(found["resolution_hz"])) > 1e-6 * resolution:
        raise MeasurementError(f"{levels.size} codes at {SAMPLE_RATE:g} Hz give {resolution:g} Hz bins, and model.json says {found['resolution_hz']}")

    # a full-scale sine on a bin reads 0 dBFS
    window = np.hanning(levels.size + 1)[:levels.size]
    amplitude = 2 * np.abs(np.fft.rfft((levels - levels.mean()) * window)) / window.sum()
    frequency = np.arange(amplitude.size) * resolution
    dbfs = 20 * np.log10(np.maximum(amplitude * measure.SPAN_V / FULL_SCALE_V, 1e-12))

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.semilogx(frequency[1:], dbfs[1:], color="C0", linewidth=0.5)
    axis.axvspan(frequency[1], BAND, color="C2", alpha=0.12, label="4 kHz band")
    axis.axvline(float(found["tone_hz"]), color="C3", linestyle=":", linewidth=0.7, label=f"tone, SNDR {float(found['sndr_db']):.1f} dB")
    axis.set_xlim(frequency[1], SAMPLE_RATE / 2)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(f"dBFS in {resolution:.3g} Hz bins")
    axis.legend(loc="upper left", frameon=False)
    axis.grid(alpha=0.3, which="both")
    return figure


def spectrum_dbfs(codes):
    """Amplitude spectrum of a record of codes in dBFS against 10 mV, Hann window, with its frequencies."""
    levels = measure.codes_to_levels(codes)
    window = np.hanning(levels.size + 1)[:levels.size]
    amplitude = 2 * np.abs(np.fft.rfft((levels - levels.mean()) * window)) / window.sum()
    frequency = np.arange(amplitude.size) * SAMPLE_RATE / levels.size
    return frequency, 20 * np.log10(np.maximum(amplitude * measure.SPAN_V / FULL_SCALE_V, 1e-12))


def calibrated_tone(folder):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.3), dpi=DPI)
    for axis, corner in zip(axes, ("ss", "tt")):
        run = run_folder(folder, "tone_calibrated", f"{corner}_sample_1")
        found = read_json(run / "tone_calibrated.json", ["transistor_codes", "model_codes", "sndr_db", "model_sndr_db"])
        transistor, model = (np.asarray(found[key], dtype=float) for key in ("transistor_codes", "model_codes"))
        if transistor.size != model.size or transistor.size < 64:
            raise MeasurementError(f"{run / 'tone_calibrated.json'} holds records of {transistor.size} and {model.size} codes")
        for codes, colour, label in ((transistor, "C0", f"transistors, {float(found['sndr_db']):.1f} dB"), (model, "C1", f"model, {float(found['model_sndr_db']):.1f} dB")):
            frequency, dbfs = spectrum_dbfs(codes)
            inside = (frequency > 0) & (frequency <= 2 * BAND)
            axis.plot(frequency[inside] / 1e3, dbfs[inside], "o-", color=colour, markersize=2, label=label)
        axis.axvline(BAND / 1e3, color="C2", linestyle="--", linewidth=0.7)
        axis.set_ylim(-110, 5)
        axis.set_ylabel(f"{corner}, sample 1\ndBFS a bin")
        axis.legend(loc="upper right", frameon=False)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("frequency (kHz)")
    return figure


def dc_transfer(folder):
    bench = folder / "spec" / "agree"
    runs = sorted(bench.glob("*_vin_mv_*")) if bench.is_dir() else []
    if not runs:
        raise MeasurementError(f"{bench} holds no run: run the agree bench first")
    corners = {}
    for run in runs:
        match = re.fullmatch(r"(.+)_vin_mv_(-?\d+(?:\.\d+)?)", run.name)
        if not match:
            raise MeasurementError(f"{run} is not named CORNER_vin_mv_VALUE")
        found = read_json(run / "agree.json", ["vin_mv", "transistor_mean_code", "model_mean_code"])
        if abs(float(found["vin_mv"]) - float(match.group(2))) > 1e-9:
            raise MeasurementError(f"{run / 'agree.json'} is at {found['vin_mv']} mV, its folder at {match.group(2)} mV")
        corners.setdefault(match.group(1), []).append(
            (float(found["vin_mv"]), float(found["transistor_mean_code"]), float(found["model_mean_code"])))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, height_ratios=[3, 2])
    for index, (corner, points) in enumerate(sorted(corners.items())):
        vin, transistor, model = np.array(sorted(points)).T
        colour = f"C{index}"
        upper.plot(vin, transistor, "o", color=colour, markersize=3, label=f"{corner}, transistors")
        upper.plot(vin, model, "-", color=colour, label=f"{corner}, model")
        # a mean code converts to input through the level of each code and the DAC span
        difference = (model - transistor) * 2 / 7 * measure.SPAN_V / FULL_SCALE_V * 100
        lower.plot(vin, difference, "o-", color=colour, markersize=3)
    upper.set_ylabel("mean code")
    upper.legend(loc="upper left", ncol=2, frameon=False)
    for limit in (-0.5, 0.5):
        lower.axhline(limit, color="C3", linestyle="--", linewidth=0.7)
    lower.set_ylabel("model - transistors\n(% of 10 mV)")
    lower.set_xlabel("differential input (mV)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    return figure


PLOTS = {
    "calibration_trace": calibration_trace,
    "trim_transfer": trim_transfer,
    "model_spectrum": model_spectrum,
    "dc_transfer": dc_transfer,
    "calibrated_tone": calibrated_tone,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run's output folder.")
    parser.add_argument("folder", nargs="?", default="build/signoff/apatrim", type=Path,
                        help="the run's output folder, holding spec/BENCH/RUN (default build/signoff/apatrim)")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), metavar="PLOT",
                        help=f"draw only these: {', '.join(PLOTS)}")
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for the PNGs (default doc/)")
    arguments = parser.parse_args()

    if not arguments.folder.is_dir():
        print(f"error: plots: {arguments.folder} is not a folder")
        return 1
    failed = False
    for name in arguments.only or PLOTS:
        try:
            figure = PLOTS[name](arguments.folder)
        except MeasurementError as error:
            print(f"error: plots: {name}: {error}")
            failed = True
            continue
        figure.tight_layout()
        path = arguments.out / f"{name}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
