import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from apatrim.measure import MeasurementError

spec = importlib.util.spec_from_file_location("plots", Path(__file__).parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_agree(folder, corner, vin, transistor, model):
    run = folder / "spec" / "agree" / f"{corner}_vin_mv_{vin}"
    run.mkdir(parents=True)
    (run / "agree.json").write_text(json.dumps({"vin_mv": vin, "transistor_mean_code": transistor, "model_mean_code": model}))


def write_model(folder, count=4096, resolution=None):
    run = folder / "spec" / "model_sndr" / "ss_sample_1"
    run.mkdir(parents=True)
    codes = np.round(3.5 + 3 * np.sin(2 * np.pi * 32 * np.arange(count) / count)).astype(int)
    np.savetxt(run / "model_codes.txt", codes, fmt="%d")
    found = {"tone_hz": 32 * 128e3 / count, "resolution_hz": resolution or 128e3 / count, "sndr_db": 40.0}
    (run / "model.json").write_text(json.dumps(found))


def draw(monkeypatch, folder, out, *names):
    monkeypatch.setattr(sys, "argv", ["plots.py", str(folder), "--out", str(out), "--only", *names])
    return plots.main()


def test_dc_transfer_and_spectrum_are_drawn(tmp_path, monkeypatch):
    for corner in ("tt", "ss_sample_1"):
        for vin in (-8.0, 0.0, 8.0):
            write_agree(tmp_path, corner, vin, 3.5 + vin / 12.6 * 3.5, 3.5 + vin / 12.6 * 3.5 + 0.01)
    write_model(tmp_path)
    assert draw(monkeypatch, tmp_path, tmp_path, "dc_transfer", "model_spectrum") == 0
    assert (tmp_path / "dc_transfer.png").stat().st_size > 1000
    assert (tmp_path / "model_spectrum.png").stat().st_size > 1000


def test_a_missing_run_fails_with_its_path(tmp_path, monkeypatch, capsys):
    assert draw(monkeypatch, tmp_path, tmp_path, "dc_transfer", "trim_transfer", "calibration_trace", "model_spectrum") == 1
    printed = capsys.readouterr().out
    for name in ("agree", "trim_transfer", "convert", "model_sndr"):
        assert f"spec/{name}" in printed
    assert not list(tmp_path.glob("*.png"))


def test_a_json_without_its_keys_fails(tmp_path):
    run = tmp_path / "spec" / "agree" / "tt_vin_mv_0.0"
    run.mkdir(parents=True)
    (run / "agree.json").write_text(json.dumps({"vin_mv": 0.0, "transistor_mean_code": 3.5}))
    with pytest.raises(MeasurementError, match="model_mean_code"):
        plots.dc_transfer(tmp_path)


def test_an_input_that_disagrees_with_its_folder_fails(tmp_path):
    write_agree(tmp_path, "tt", 8.0, 5.7, 5.7)
    (tmp_path / "spec" / "agree" / "tt_vin_mv_8.0").rename(tmp_path / "spec" / "agree" / "tt_vin_mv_-8.0")
    with pytest.raises(MeasurementError, match="folder"):
        plots.dc_transfer(tmp_path)


def test_a_spectrum_with_other_bins_than_its_json_fails(tmp_path):
    write_model(tmp_path, resolution=1.0)
    with pytest.raises(MeasurementError, match="bins"):
        plots.model_spectrum(tmp_path)


def test_a_garbled_code_file_fails(tmp_path):
    write_model(tmp_path)
    path = tmp_path / "spec" / "model_sndr" / "ss_sample_1" / "model_codes.txt"
    path.write_text(path.read_text().replace("3\n", "8\n", 1))
    with pytest.raises(MeasurementError, match="code"):
        plots.model_spectrum(tmp_path)


def write_calibrated_tone(folder, corner, count=512):
    run = folder / "spec" / "tone_calibrated" / f"{corner}_sample_1"
    run.mkdir(parents=True)
    codes = np.round(3.5 + 3 * np.sin(2 * np.pi * 5 * np.arange(count) / count)).astype(int).tolist()
    (run / "tone_calibrated.json").write_text(json.dumps({"transistor_codes": codes, "model_codes": codes, "sndr_db": 55.0, "model_sndr_db": 56.0}))


def test_calibrated_tone_is_drawn_at_both_corners(tmp_path, monkeypatch):
    for corner in ("ss", "tt"):
        write_calibrated_tone(tmp_path, corner)
    assert draw(monkeypatch, tmp_path, tmp_path, "calibrated_tone") == 0
    assert (tmp_path / "calibrated_tone.png").stat().st_size > 1000


def test_calibrated_tone_fails_without_the_typical_run(tmp_path, monkeypatch, capsys):
    write_calibrated_tone(tmp_path, "ss")
    assert draw(monkeypatch, tmp_path, tmp_path, "calibrated_tone") == 1
    assert "spec/tone_calibrated/tt_sample_1" in capsys.readouterr().out
