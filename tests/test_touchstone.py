import numpy as np
import pytest

from chroma_span import MeasurementError, touchstone
from writers import write_touchstone

S = np.array([[0.1, 0.01], [3.0, 0.2]])


@pytest.mark.parametrize("frequency", [
    [1e9, 2e9, 2e9, 3e9],
    [1e9, 2e9, 3e9, 3e9],
    [1e9, 1e9, 2e9, 3e9],
])
def test_repeated_frequency_refused(tmp_path, frequency):
    path = write_touchstone(tmp_path / "band.s2p", frequency, S)
    with pytest.raises(MeasurementError, match="frequency not increasing"):
        touchstone.parse(path)
    with pytest.raises(MeasurementError, match="frequency not increasing"):
        touchstone.load(path)


def test_falling_frequency_refused(tmp_path):
    path = write_touchstone(tmp_path / "band.s2p", [1e9, 3e9, 2e9, 4e9], S)
    with pytest.raises(MeasurementError, match="not increasing at 2e\\+09 Hz"):
        touchstone.load(path)


def test_rising_frequency_read_in_port_order(tmp_path):
    frequency = [1e9, 2e9, 3e9]
    path = write_touchstone(tmp_path / "band.s2p", frequency, S)
    network = touchstone.load(path)
    assert np.allclose(network.f, frequency)
    assert np.allclose(network.s[:, 1, 0], 3.0)
    assert np.allclose(network.s[:, 0, 1], 0.01)


def test_repeated_option_line_refused(tmp_path):
    path = write_touchstone(tmp_path / "band.s2p", [1e9, 2e9, 3e9], S, option="# Hz S RI R 50\n# Hz S RI R 50")
    with pytest.raises(MeasurementError, match=r"band.s2p:5: option line out of place"):
        touchstone.parse(path)
    with pytest.raises(MeasurementError, match="option line out of place"):
        touchstone.load(path)
