import math
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from twirlq import arrivals, model, stats
from twirlq.model import EdgeShape, ModelError, ModelParams

TT = Path(__file__).resolve().parent / "cases" / "model_tt.params"


@pytest.fixture
def tt():
    return ModelParams.read(TT)


def test_crossing_delays_known_answers():
    params = ModelParams(vdd=1.2, dead_time=6e-9, arrival_rate=150e6, rise=EdgeShape(1e-9, 0.3, 1e9),
                         fall=EdgeShape(1.1e-9, 0.2, 2e9), eta=0.5)
    assert params.tau(1) == pytest.approx(1.3e-9)
    assert params.tau(-1) == pytest.approx(1.3e-9)
    assert params.skew() == pytest.approx(0, abs=1e-18)
    # eta 0.4: tau_r 1.18 ns, tau_f 1.36 ns
    assert params.tau(1, 0.4) == pytest.approx(1.18e-9)
    assert params.tau(-1, 0.4) == pytest.approx(1.36e-9)
    assert params.skew(0.4) == pytest.approx(180e-12)
    assert params.eta_from_rise(1.18e-9) == pytest.approx(0.4)
    # below the 0.3 V step the linear form still holds
    assert params.tau(1, 0.2) == pytest.approx(0.94e-9)
    with pytest.raises(ModelError):
        params.tau(0)


def test_skew_follows_equation_1_for_plain_ramps():
    # no step and no delay: skew = t_f - eta (t_r + t_f) with t_r, t_f the full swings
    rise_time, fall_time = 0.7e-9, 0.3e-9
    params = ModelParams(vdd=1.2, dead_time=6e-9, arrival_rate=150e6,
                         rise=EdgeShape(0, 0, 1.2 / rise_time), fall=EdgeShape(0, 0, 1.2 / fall_time),
                         eta=0.45)
    assert params.skew() == pytest.approx(fall_time - 0.45 * (rise_time + fall_time))


def test_params_round_trip(tmp_path, tt):
    tt.write(tmp_path / "copy.params")
    assert ModelParams.read(tmp_path / "copy.params") == tt
    assert (tmp_path / "copy.params").read_text().startswith("# twirlq model parameters")
    assert abs(tt.skew()) < 0.1e-12
    # values straight from NumPy are written as plain numbers
    numpy_values = replace(tt, vdd=np.float64(1.2), rise=EdgeShape(np.float64(1.25e-9), 0.37, 1.6e9))
    numpy_values.write(tmp_path / "numpy.params")
    assert ModelParams.read(tmp_path / "numpy.params") == tt


def bad_files(folder):
    text = TT.read_text()
    cases = {
        "missing": text.replace("eta = 0.5052\n", ""),
        "unknown": text + "gain = 2\n",
        "garbled": text.replace("eta = 0.5052", "eta = 0.5x"),
        "empty_value": text.replace("eta = 0.5052", "eta ="),
        "twice": text + "eta = 0.5\n",
        "no_equals": text + "eta 0.5\n",
        "eta_range": text.replace("eta = 0.5052", "eta = 1.5"),
        "slow_edge": text.replace("rise_slope = 1.6e9", "rise_slope = 3e7"),
    }
    paths = {}
    for name, content in cases.items():
        paths[name] = folder / f"{name}.params"
        paths[name].write_text(content)
    return paths


def test_bad_parameter_files_fail_in_python(tmp_path):
    for name, path in bad_files(tmp_path).items():
        with pytest.raises(ModelError):
            ModelParams.read(path)
    with pytest.raises(ModelError, match="missing"):
        ModelParams.read(tmp_path / "nothing.params")


def test_bad_parameter_files_fail_in_the_binary(tmp_path):
    expected = {"missing": "missing", "unknown": "unknown", "garbled": "not a number",
                "empty_value": "not a number", "twice": "twice", "no_equals": "expected name",
                "eta_range": "eta", "slow_edge": "dead time"}
    for name, path in bad_files(tmp_path).items():
        result = subprocess.run([str(model.BINARY), f"+params={path}", "+seed=1", "+bits=10",
                                 f"+out={tmp_path / 'bits.hex'}"], capture_output=True, text=True)
        assert result.returncode != 0, name
        assert expected[name] in result.stderr, (name, result.stderr)
        assert "arrivals =" not in result.stdout


def test_missing_binary_says_how_to_build(tmp_path, tt, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "Vtwirlq_model")
    with pytest.raises(ModelError, match="run make build"):
        model.run_model(tt, tmp_path, seed=1, bits=10)


def test_dead_time_on_a_hand_made_file(tmp_path, tt):
    # 6.5 ns dead time: 7.4 and 13.9 ns come 0.1 and 0.2 ns before a dead time ends, and
    # 7.6 ns comes 0.1 ns after one. A dead time 10 % short or long changes the count.
    times = np.array([1.0, 7.4, 7.6, 13.9, 20.0, 30.0]) * 1e-9
    kept = arrivals.detected(times, tt.dead_time)
    np.testing.assert_allclose(kept, np.array([1.0, 7.6, 20.0, 30.0]) * 1e-9)
    assert arrivals.detected(times, 0.9 * tt.dead_time).size == 5
    assert arrivals.detected(times, 1.1 * tt.dead_time).size == 3
    result = model.run_model(tt, tmp_path, seed=0, arrivals=times, start=0.0, stop=100e-9)
    assert (result.arrivals, result.detections, result.toggles) == (6, 4, 4)

    # window from 5 to 21 ns: detections at 7.6 and 20.0 ns, but the second one's
    # rising crossing comes 1.4 ns later, past the window
    result = model.run_model(tt, tmp_path, seed=0, arrivals=times, start=5e-9, stop=21e-9)
    assert (result.arrivals, result.detections, result.toggles) == (4, 2, 1)
    assert result.simulated_s == pytest.approx(16e-9)


def test_detections_match_the_python_detector_on_a_poisson_file(tmp_path, tt):
    times = arrivals.poisson_arrivals(tt.arrival_rate, 0.0, 20e-6, seed=4)
    arrivals.write_arrivals(tmp_path / "arrivals.txt", times)
    result = model.run_model(tt, tmp_path, seed=0, arrivals=tmp_path / "arrivals.txt",
                             start=0.0, stop=20e-6)
    kept = arrivals.detected(arrivals.read_arrivals(tmp_path / "arrivals.txt"), tt.dead_time)
    assert result.arrivals == times.size
    assert result.detections == kept.size


def test_garbled_arrival_file_fails(tmp_path, tt):
    (tmp_path / "bad.txt").write_text("1e-9\nsoon\n")
    with pytest.raises(ModelError, match="not a time"):
        model.run_model(tt, tmp_path, seed=0, arrivals=tmp_path / "bad.txt", start=0.0, stop=1e-6)
    (tmp_path / "back.txt").write_text("2e-9\n1e-9\n")
    with pytest.raises(ModelError, match="increase"):
        model.run_model(tt, tmp_path, seed=0, arrivals=tmp_path / "back.txt", start=0.0, stop=1e-6)
    with pytest.raises(ModelError, match="stop"):
        model.run_model(tt, tmp_path, seed=0, arrivals=[1e-9], start=0.0)


def test_detected_rate_of_the_generator(tmp_path, tt):
    result = model.run_model(tt, tmp_path, seed=5, bits=200_000)
    expected = tt.arrival_rate / (1 + tt.arrival_rate * tt.dead_time)
    assert expected == pytest.approx(80e6, rel=1e-6)
    assert result.simulated_s == pytest.approx(200_000 * 200e-9)
    # some 6.7e6 arrivals and 3.2e6 detections, so 0.2 % is over 4 sigma
    assert result.arrivals / result.simulated_s == pytest.approx(tt.arrival_rate, rel=2e-3)
    assert result.detected_rate == pytest.approx(expected, rel=2e-3)
    assert result.toggles in (result.detections, result.detections - 1)


@pytest.mark.parametrize("skew", [250e-12, -250e-12])
def test_known_skew_gives_its_bias(tmp_path, tt, skew):
    # skew is linear in eta, so two points give the eta for this skew
    slope = tt.skew(1.0) - tt.skew(0.0)
    params = replace(tt, eta=(skew - tt.skew(0.0)) / slope)
    assert params.skew() == pytest.approx(skew)
    count = 400_000
    result = model.run_model(params, tmp_path, seed=6, bits=count)
    bits = model.read_bits(result.bits_path, count)
    assert int(bits.sum()) == result.ones
    expected = skew * result.detected_rate / 2
    assert abs(stats.bias(bits) - expected) < 4 * stats.bias_sigma(count)


def test_zero_skew_gives_no_bias(tmp_path, tt):
    count = 400_000
    result = model.run_model(tt, tmp_path, seed=7, bits=count)
    bits = model.read_bits(result.bits_path, count)
    assert abs(stats.bias(bits)) < 4 * stats.bias_sigma(count)
    assert abs(stats.serial_correlation(bits, 1)) < 4 / math.sqrt(count)


def test_same_seed_same_bits(tmp_path, tt):
    first = model.run_model(tt, tmp_path / "a", seed=8, bits=1000)
    again = model.run_model(tt, tmp_path / "b", seed=8, bits=1000)
    other = model.run_model(tt, tmp_path / "c", seed=9, bits=1000)
    assert first.bits_path.read_text() == again.bits_path.read_text()
    assert first.bits_path.read_text() != other.bits_path.read_text()
    # a shorter run draws the same arrivals, so its bits open the longer stream
    short = model.run_model(tt, tmp_path / "d", seed=8, bits=100)
    np.testing.assert_array_equal(model.read_bits(short.bits_path, 100),
                                  model.read_bits(first.bits_path, 1000)[:100])


def test_hold_instant_equals_earlier_edges(tmp_path, tt):
    # holding q 80 ps after the edge is the same as edges 80 ps earlier
    hold = 80e-12
    held = replace(tt, hold=hold)
    shifted = replace(tt, rise=replace(tt.rise, delay=tt.rise.delay - hold),
                      fall=replace(tt.fall, delay=tt.fall.delay - hold))
    first = model.run_model(held, tmp_path / "held", seed=11, bits=20_000)
    second = model.run_model(shifted, tmp_path / "shifted", seed=11, bits=20_000)
    plain = model.run_model(tt, tmp_path / "plain", seed=11, bits=20_000)
    bits = model.read_bits(first.bits_path, first.bits)
    assert np.array_equal(bits, model.read_bits(second.bits_path, second.bits))
    assert not np.array_equal(bits, model.read_bits(plain.bits_path, plain.bits))
    with pytest.raises(ModelError):
        replace(tt, hold=150e-9)


def test_bits_file_format(tmp_path, tt):
    result = model.run_model(tt, tmp_path, seed=10, bits=100)
    lines = result.bits_path.read_text().splitlines()
    assert len(lines) == 2 and all(len(line) == 16 for line in lines)
    # bits 100 to 127 are padding
    assert int(lines[1], 16) >> 36 == 0
    bits = model.read_bits(result.bits_path, 100)
    assert bits.dtype == np.uint8 and bits.size == 100
    assert int(bits.sum()) == result.ones
    word = int(lines[0], 16)
    np.testing.assert_array_equal(bits[:64], [(word >> i) & 1 for i in range(64)])


def test_read_bits_rejects_short_or_garbled_files(tmp_path):
    path = tmp_path / "bits.hex"
    path.write_text("0123456789abcdef\n")
    assert model.read_bits(path, 64).size == 64
    with pytest.raises(ModelError, match="needed"):
        model.read_bits(path, 65)
    path.write_text("0123456789abcdeg\n")
    with pytest.raises(ModelError, match="hex"):
        model.read_bits(path, 10)
    path.write_text("0123456789abcde\n")
    with pytest.raises(ModelError, match="hex"):
        model.read_bits(path, 10)
    with pytest.raises(ModelError, match="missing"):
        model.read_bits(tmp_path / "none.hex", 10)


def test_step_below_zero_is_a_slow_start(tmp_path, tt):
    # a slightly negative step is an edge that starts slower than its mid-rail slope
    slow = replace(tt, rise=replace(tt.rise, step=-0.02), eta=0.55)
    result = model.run_model(slow, tmp_path, seed=12, bits=1000)
    assert result.bits == 1000
    with pytest.raises(ModelError):
        replace(tt, fall=replace(tt.fall, step=-1.2))
