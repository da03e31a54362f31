import numpy as np

from apatrim import blocks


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
