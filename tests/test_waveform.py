import numpy as np
import pytest

from twirlq.waveform import WaveformError, crossings, hysteresis_edges, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) i(vdd)\n 0 0 -1e-6\n 1e-9 1.2 -2e-6\n")
    waves = read_wrdata(path)
    np.testing.assert_allclose(waves["V(A)"], [0, 1.2])
    np.testing.assert_allclose(waves["i(vdd)"], [-1e-6, -2e-6])
    assert waves.at("v(a)", 0.5e-9) == pytest.approx(0.6)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(a) time\n0 0\n1 1\n", "starting with time"),
    ("time v(a)\n0 0\n1\n", "values for"),
    ("time v(a)\n0 0\n1 x\n", "not a number"),
    ("time v(a)\n0 0\n", "fewer than two"),
    ("time v(a)\n0 0\n1 nan\n", "not finite"),
])
def test_read_wrdata_rejects_garbled(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write(tmp_path / "w.txt", text))


def test_read_wrdata_missing_file_and_vector(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "none.txt")
    waves = read_wrdata(write(tmp_path / "w.txt", "time v(a)\n0 0\n1 1\n"))
    with pytest.raises(WaveformError, match="no vector"):
        waves["v(b)"]


def test_crossings_known_answer_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(time, value, 0.25, "fall"), [1.75, 3.75])
    with pytest.raises(WaveformError):
        crossings(time, value, 0.5, "up")


def test_crossings_count_a_touch_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 0.5, 1.0])
    assert crossings(time, value, 0.5, "rise").size == 1


def test_hysteresis_edges_skip_a_runt_and_count_a_glitch():
    time = np.arange(12) * 1.0
    value = np.array([0, 0, 1.2, 1.2, 0.7, 1.2, 1.2, 0.0, 1.2, 0.0, 0, 0])
    times, signs = hysteresis_edges(time, value, 0.36, 0.84)
    # the dip to 0.7 is a runt, the pulse at 8 is a real pair of toggles
    np.testing.assert_array_equal(signs, [1, -1, 1, -1])
    np.testing.assert_allclose(times[0], 1.5)
    np.testing.assert_allclose(times[1], 6.5)
