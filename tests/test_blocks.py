import numpy as np
import pytest

from apatrim import blocks
from apatrim.measure import MeasurementError


def test_charge_keeps_a_spike_narrower_than_any_grid():
    # a 100 na pulse over 4 us and a 50 ua spike 0.4 ns wide at its start
    time = np.array([0.0, 0.9e-6, 1e-6, 1e-6 + 0.2e-9, 1e-6 + 0.4e-9, 5e-6, 5e-6 + 1e-9, 8e-6])
    wave = np.array([0.0, 0.0, 100e-9, 50e-6, 100e-9, 100e-9, 0.0, 0.0])
    exact = np.sum((wave[1:] + wave[:-1]) * np.diff(time)) / 2
    for start in (0.1e-6, 0.1e-6 + 1.3e-9):
        assert abs(blocks.charge(time, wave, start, 7e-6) - exact) < 1e-6 * exact


def test_charge_interpolates_its_ends():
    time = np.array([0.0, 2.0, 4.0])
    wave = np.array([0.0, 2.0, 0.0])
    assert np.isclose(blocks.charge(time, wave, 1.0, 3.0), 1.5 + 1.5)


def header_and_netlist(tmp_path, monkeypatch, vin_mv, vdd):
    header = tmp_path / f"header_{vin_mv}_{vdd}.spice"
    header.write_text(f"* tt vin_mv={vin_mv}\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd={vdd}\n.param vin_mv={vin_mv}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gm1 a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VIN_MV", str(vin_mv))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))


def test_shared_key_leaves_out_only_an_unread_sweep(tmp_path, monkeypatch):
    keys = {}
    for vin_mv, vdd in ((-8.0, 1.8), (8.0, 1.8), (8.0, 1.62)):
        header_and_netlist(tmp_path, monkeypatch, vin_mv, vdd)
        keys[vin_mv, vdd] = blocks.shared_key(False, 20)
    assert keys[-8.0, 1.8] == keys[8.0, 1.8]
    assert keys[8.0, 1.8] != keys[8.0, 1.62]
    assert blocks.shared_key(False, 20) != blocks.shared_key(False, 40)
    assert blocks.shared_key(False, 20) != blocks.shared_key(True, 20)


def test_shared_key_follows_an_included_file(tmp_path, monkeypatch):
    header_and_netlist(tmp_path, monkeypatch, 8.0, 1.8)
    card = tmp_path / "card.spice"
    card.write_text(".param mult = 1\n")
    header = tmp_path / "header_8.0_1.8.spice"
    header.write_text(header.read_text() + f'.include "{card}"\n')
    before = blocks.shared_key(False, 20)
    card.write_text(".param mult = 0.98\n")
    assert blocks.shared_key(False, 20) != before
    card.unlink()
    with pytest.raises(MeasurementError):
        blocks.shared_key(False, 20)


def test_shared_measure_measures_once_and_returns_the_same(tmp_path, monkeypatch):
    from dataclasses import replace

    from apatrim import model

    def parameters_for_test():
        base = model.ideal(1.1)
        return replace(base, thresholds=base.thresholds + 1e-3 * np.arange(7), gm1=np.array([1e-9, 25e-6, 0.0, -1e-3]))

    calls = []

    def measured(folder, noisy, reach):
        calls.append(folder)
        return parameters_for_test(), np.linspace(1e-9, -1e-9, 128), {"gm1_us": 24.97}

    monkeypatch.setattr(blocks, "STORE", tmp_path / "store")
    monkeypatch.setattr(blocks, "measure", measured)
    found = []
    for vin_mv in (-8.0, 0.0, 8.0):
        header_and_netlist(tmp_path, monkeypatch, vin_mv, 1.8)
        folder = tmp_path / f"run_{vin_mv}"
        folder.mkdir()
        found.append(blocks.shared_measure(folder, noisy=False, reach=20))
        assert (folder / "blocks.json").is_file()
    assert calls == [tmp_path / "run_-8.0"]
    reference = parameters_for_test()
    for parameters, table, figures in found:
        assert np.allclose(parameters.thresholds, reference.thresholds)
        assert np.allclose(parameters.gm1, reference.gm1)
        assert parameters.c1 == reference.c1
        assert table.shape == (128,) and figures == {"gm1_us": 24.97}
