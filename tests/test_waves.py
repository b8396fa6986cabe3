import numpy as np
import pytest

from benches import waves


def test_crossings_of_a_sine():
    # 1 GHz sine from 0: rising crossings at 0, 1, 2 ns (the sample at 0 counts as below); falling at 0.5, 1.5 ns
    time = np.linspace(0, 2.2e-9, 2201)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = waves.crossings(time, value, 0.0, rising=True)
    falling = waves.crossings(time, value, 0.0, rising=False)
    assert np.allclose(rising, [0, 1e-9, 2e-9], atol=1e-13)
    assert np.allclose(falling, [0.5e-9, 1.5e-9], atol=1e-13)


def test_phase_error_sign():
    # fb 30 ps after ref is +30 ps; 20 ps before is -20 ps, in either order of the two lists
    reference = np.array([5e-9, 10e-9])
    feedback = np.array([5.03e-9, 9.98e-9])
    errors = waves.phase_errors(reference, feedback, 5e-9)
    assert np.allclose(errors[:, 1], [30e-12, -20e-12], atol=1e-15)
    swapped = waves.phase_errors(feedback, reference, 5e-9)
    assert np.allclose(swapped[:, 1], [-30e-12, 20e-12], atol=1e-15)


def test_read_rejects_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(waves.WaveError):
        waves.read(path, ["v(a)"])
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt", ["v(a)"])
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(waves.WaveError):
        waves.read(path, ["v(b)"])
    assert waves.read(path, ["v(a)"])[1]["v(a)"].tolist() == [1, 2]


def test_no_edges_raises():
    with pytest.raises(waves.WaveError):
        waves.phase_errors([], [1e-9], 5e-9)
