import numpy as np
import pytest

from lomeas import MeasureError
from lomeas.waves import crossings, differential_edges, read_wrdata


def tone(freq, delay=0.1e-9, stop=10e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * (time - delay))


def test_rising_crossings_of_a_known_tone():
    time, signal = tone(1e9)
    rises = crossings(time, signal, 0.0, 1)
    assert np.allclose(np.diff(rises), 1e-9, rtol=1e-4)
    assert rises[0] == pytest.approx(0.1e-9, abs=2e-12)


def test_falling_crossings_are_half_a_period_from_rising():
    time, signal = tone(1e9)
    falls = crossings(time, signal, 0.0, -1)
    assert falls[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_differential_edges_follow_the_sign():
    time, signal = tone(1e9)
    plus = differential_edges(time, signal, -signal, 1)
    minus = differential_edges(time, -signal, signal, 1)
    assert plus[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert minus[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_direction_must_be_a_sign():
    time, signal = tone(1e9)
    with pytest.raises(ValueError):
        crossings(time, signal, 0.0, 0)


def test_wrdata_column_count_is_checked(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ("a", "b", "c"))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ("a",))


def test_garbled_wrdata_fails():
    with pytest.raises(MeasureError):
        read_wrdata("tests/cases/garbled_waves.txt", ("a",))
