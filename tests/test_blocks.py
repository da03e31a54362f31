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


def test_accepted_points_are_read_from_the_log():
    log = "Transient timepoints = 12283\nAccepted timepoints = 9628\nRejected timepoints = 2654\n"
    assert blocks.accepted_points(log) == 9628


def test_accepted_points_fail_without_rusage():
    with pytest.raises(MeasurementError):
        blocks.accepted_points("Transient timepoints = 12283\n")


def test_line_deviation_of_a_bent_sweep():
    x = np.linspace(-0.6, 0.6, 25)
    y = 2e-8 * x + 1e-9 * (np.abs(x) > 0.3) * (np.abs(x) - 0.3) * np.sign(x) / 0.3
    slope, intercept = blocks.fit_line(x, y, 0.3)
    assert slope == pytest.approx(2e-8)
    assert blocks.line_deviation(x, y, slope, intercept) == pytest.approx(1e-9 / (2e-8 * 0.6) * 100)

