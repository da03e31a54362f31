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


def write_loop_filter(folder, node1_reach=0.2, bend=(0.0, 0.0, 0.1e-6, -0.8e-6), bend2=(0.0, 0.0, 0.0, -8e-9)):
    """The files of the loop filter deck for a node 1 of 20 nS and a node 2 of 1 nS with the given bends, a 25 uS
    Gm1 and a 3 uS Gm2."""
    (folder / "supply.txt").write_text("".join(f"{name}_ua = 1.0\n" for name in blocks.SUPPLIES))
    (folder / "capacitance.txt").write_text("c1_pf = 32.7\nc2_pf = 10.6\n")
    vin = np.arange(-15.5e-3, 15.6e-3, 1e-3)
    np.savetxt(folder / "input_sweep.txt", np.column_stack([vin, 25e-6 * vin, np.full(vin.size, -1.4e-9)]), header="v-sweep gm1 trim", comments="")
    v1 = np.linspace(-node1_reach, node1_reach, 41)
    load = -20e-9 * v1 + np.polynomial.polynomial.polyval(v1, bend)
    zero = np.zeros(v1.size)
    np.savetxt(folder / "node1_sweep.txt", np.column_stack([v1, load, zero, zero, zero, 3e-6 * v1]), header="v-sweep gm1 c1 gm3 trim gm2", comments="")
    v2 = np.linspace(-0.6, 0.6, 25)
    load2 = -1e-9 * v2 + np.polynomial.polynomial.polyval(v2, bend2)
    np.savetxt(folder / "node2_sweep.txt", np.column_stack([v2, load2, 0 * v2, -25e-9 * v2]), header="v-sweep gm2 c2 gm3", comments="")
    codes = np.arange(128.0)
    np.savetxt(folder / "trim_sweep.txt", np.column_stack([codes, 200e-9 - 3.15e-9 * codes]), header="v-sweep trim", comments="")


def test_loop_filter_reads_node_1_as_a_line_and_its_bend(tmp_path):
    write_loop_filter(tmp_path)
    found, _ = blocks.loop_filter(tmp_path)
    assert found["g1"] == pytest.approx(20e-9, rel=1e-6)
    assert found["bend1"][:4] == pytest.approx([0.0, 0.0, 0.1e-6, -0.8e-6], rel=1e-6, abs=1e-15)
    assert found["g2"] == pytest.approx(1e-9, rel=1e-6)
    assert found["bend2"][:4] == pytest.approx([0.0, 0.0, 0.0, -8e-9], rel=1e-6, abs=1e-17)
    # within +-0.15 V the line's best fit leaves the cubic's and the square's departure
    v1 = np.linspace(-0.15, 0.15, 31)
    curve = 0.1e-6 * v1**2 - 0.8e-6 * v1**3
    slope, intercept = np.polyfit(v1, curve, 1)
    assert found["node1_bend_na"] == pytest.approx(np.abs(curve - slope * v1 - intercept).max() * 1e9, rel=1e-3)


def test_loop_filter_bend_keeps_its_sign(tmp_path):
    write_loop_filter(tmp_path, bend=(0.0, 0.0, 0.0, 1.2e-6), bend2=(0.0, 0.0, 0.0, 5e-9))
    found, _ = blocks.loop_filter(tmp_path)
    assert found["bend1"][3] == pytest.approx(1.2e-6, rel=1e-6)
    assert found["bend2"][3] == pytest.approx(5e-9, rel=1e-6)
    assert found["g1"] == pytest.approx(20e-9, rel=1e-6)


def test_loop_filter_fails_on_a_short_node_1_sweep(tmp_path):
    write_loop_filter(tmp_path, node1_reach=0.12)
    with pytest.raises(MeasurementError):
        blocks.loop_filter(tmp_path)


def test_loop_filter_without_the_trim_sweep_reads_no_trim_table(tmp_path):
    write_loop_filter(tmp_path)
    (tmp_path / "trim_sweep.txt").unlink()
    found, _ = blocks.loop_filter(tmp_path, trims=False)
    assert found["trim_table"] is None
    assert found["g1"] == pytest.approx(20e-9, rel=1e-6)
    with pytest.raises(MeasurementError):
        blocks.loop_filter(tmp_path)
