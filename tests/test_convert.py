import numpy as np
import pytest

import synthetic
from apatrim import convert, tone, tone_calibrated, waves
from apatrim.measure import MeasurementError


def test_convert_figures_of_a_known_record():
    record = synthetic.convert_record(offset=1.5e-3, residual=-80e-6, gain=0.97, node2_peak=0.25)
    found = convert.figures(record, synthetic.VDD)
    assert found["offset_before_uv"] == pytest.approx(1500, abs=15)
    assert found["signed_offset_before_uv"] > 0
    assert found["offset_after_uv"] == pytest.approx(80, abs=12)
    assert found["signed_offset_after_uv"] < 0
    assert found["cal_cycles"] == 248
    assert found["gain_err_pct"] == pytest.approx(3, abs=0.3)
    assert found["q_peak_lsb"] == pytest.approx(0.25 / 0.0625, rel=0.05)


def test_convert_reads_a_negative_offset_and_a_high_gain():
    record = synthetic.convert_record(offset=-4.2e-3, residual=40e-6, gain=1.06, node2_peak=0.1)
    found = convert.figures(record, synthetic.VDD)
    assert found["signed_offset_before_uv"] == pytest.approx(-4200, abs=15)
    assert found["gain_err_pct"] == pytest.approx(6, abs=0.3)


def test_convert_peak_is_the_largest_magnitude_either_sign():
    record = synthetic.convert_record(offset=0, residual=0, gain=1, node2_peak=0.2)
    low = dict(record)
    difference = record["v(xdut.x2p)"] - record["v(xdut.x2n)"]
    for sign in (1, -1):
        low["v(xdut.x2p)"] = 0.9 + np.clip(sign * difference, -0.05, 0.2) / 2
        low["v(xdut.x2n)"] = 0.9 - np.clip(sign * difference, -0.05, 0.2) / 2
        assert convert.figures(low, synthetic.VDD)["q_peak_lsb"] == pytest.approx(0.2 / 0.0625, rel=0.05)


def test_convert_counts_a_slow_calibration():
    record = synthetic.convert_record(offset=0, residual=0, gain=1, node2_peak=0.1, calibration_cycles=300)
    assert convert.figures(record, synthetic.VDD)["cal_cycles"] == 300


def test_convert_fails_without_cal_done():
    record = synthetic.convert_record(offset=0, residual=0, gain=1, node2_peak=0.1)
    record["v(cal_done)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        convert.figures(record, synthetic.VDD)


def test_convert_fails_with_a_second_reset():
    record = synthetic.convert_record(offset=0, residual=0, gain=1, node2_peak=0.1)
    time = record["time"]
    record["v(rst_n)"] = np.where((time > 30 * synthetic.PERIOD) & (time < 34 * synthetic.PERIOD), 0.0, record["v(rst_n)"])
    with pytest.raises(MeasurementError):
        convert.figures(record, synthetic.VDD)


@pytest.mark.parametrize("offset", [1.5e-3, -4.2e-3])
def test_convert_fails_where_the_logic_decided_otherwise(offset):
    record = synthetic.convert_record(offset=offset, residual=0, gain=1, node2_peak=0.1)
    record["v(xdut.s6)"] = synthetic.VDD - record["v(xdut.s6)"]
    with pytest.raises(MeasurementError):
        convert.figures(record, synthetic.VDD)


def test_waves_load_rejects_missing_and_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        waves.load("convert.txt", ["v(clk)"])
    (tmp_path / "convert.txt").write_text("time v(clk)\n0 0\n1e-6 nonsense\n")
    with pytest.raises(MeasurementError):
        waves.load("convert.txt", ["v(clk)"])
    (tmp_path / "convert.txt").write_text("time v(clk)\n0 0\n1e-6 1.8\n")
    with pytest.raises(MeasurementError):
        waves.load("convert.txt", ["v(clk)", "v(rst_n)"])


def test_convert_main_round_trip(tmp_path, monkeypatch, capsys):
    record = synthetic.with_latch_bits(synthetic.convert_record(offset=2e-3, residual=30e-6, gain=0.98, node2_peak=0.2))
    synthetic.write(record, tmp_path / "convert.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert convert.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_before_uv"]) == pytest.approx(2000, abs=15)
    assert int(printed["cal_cycles"]) == 248
    assert int(printed["decision_errors"]) == 0
    assert int(printed["stepped_edges"]) == 0


def test_convert_main_fails_without_latch_bits(tmp_path, monkeypatch, capsys):
    record = synthetic.convert_record(offset=2e-3, residual=30e-6, gain=0.98, node2_peak=0.2)
    synthetic.write(record, tmp_path / "convert.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert convert.main() == 1
    assert "error:" in capsys.readouterr().out


def test_convert_main_fails_without_supply(tmp_path, monkeypatch, capsys):
    record = synthetic.convert_record(offset=2e-3, residual=30e-6, gain=0.98, node2_peak=0.2)
    synthetic.write(record, tmp_path / "convert.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert convert.main() == 1
    assert "error:" in capsys.readouterr().out


def tone_record(amplitude, supply_current):
    from tests_support import second_order_codes
    cycles = 16 + tone.SETTLE + 512 + 2
    time, clock = synthetic.clock_record(cycles)
    instants = np.arange(cycles) * synthetic.PERIOD
    codes = [3] * 16 + list(second_order_codes(amplitude * np.sin(2 * np.pi * 1e3 * (instants[16:] - instants[16]))))
    record = {"time": time, "v(clk)": clock} | synthetic.code_columns(time, codes)
    record["v(rst_n)"] = np.where(time > 15.25 * synthetic.PERIOD, synthetic.VDD, 0.0)
    record["v(vdd)"] = np.full_like(time, 1.8)
    record["v(refp)"] = np.full_like(time, 1.025)
    record["v(refn)"] = np.full_like(time, 0.775)
    record["i(vsupply)"] = np.full_like(time, -supply_current)
    record["i(vrefp)"] = np.full_like(time, -4e-6)
    record["i(vrefn)"] = np.full_like(time, 4e-6)
    return record


def test_tone_figures_of_a_known_record():
    record = tone_record(0.7, 60e-6)
    found = tone.figures(record, 1.8)
    assert found["p_uw"] == pytest.approx(1.8 * 60 + 1.025 * 4 - 0.775 * 4, rel=0.01)
    assert 50 < found["sndr_db"] < 80
    assert tone.figures(tone_record(0.35, 60e-6), 1.8)["sndr_db"] < found["sndr_db"] - 3


def test_calibrated_tone_figures_of_a_known_record():
    record = synthetic.calibrated_tone_record(trim_code=46, third=0.01, node1_peak=0.12)
    found, codes = tone_calibrated.figures(record, synthetic.VDD)
    assert found["trim_code"] == 46
    assert codes.size == 512
    assert found["hd3_dbc"] == pytest.approx(-40, abs=1.5)
    assert found["hd2_dbc"] < found["hd3_dbc"] - 10
    assert found["node1_peak_mv"] == pytest.approx(120, rel=0.01)
    assert found["sndr_db"] < 42


def test_calibrated_tone_reads_the_trim_code_bit_for_bit():
    for code in (1, 64, 93):
        record = synthetic.calibrated_tone_record(trim_code=code)
        assert tone_calibrated.figures(record, synthetic.VDD)[0]["trim_code"] == code


def test_calibrated_tone_fails_without_cal_done_and_before_it():
    record = synthetic.calibrated_tone_record()
    record["v(cal_done)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        tone_calibrated.figures(record, synthetic.VDD)
    with pytest.raises(MeasurementError):
        tone_calibrated.figures(synthetic.calibrated_tone_record(done_at=262), synthetic.VDD)


def test_calibrated_tone_fails_where_the_trim_moves_in_the_record():
    record = synthetic.calibrated_tone_record(trim_code=46)
    time = record["time"]
    record["v(xdut.s0)"] = np.where(time > 500 * synthetic.PERIOD, synthetic.VDD, record["v(xdut.s0)"])
    with pytest.raises(MeasurementError):
        tone_calibrated.figures(record, synthetic.VDD)


def test_calibrated_tone_fails_on_a_short_record():
    record = synthetic.calibrated_tone_record(record=400)
    with pytest.raises(MeasurementError):
        tone_calibrated.figures(record, synthetic.VDD)
