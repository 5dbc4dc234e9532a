import pytest

from twirlq import health_bench
from twirlq.health_bench import BenchError, VERILATOR_FINISH, parse_figures, read_bit_file

FINISH = "- tb/health_tb.sv:306: Verilog $finish"


def bench_output(**changes):
    values = {"failures": 0, "stuck_flagged": 1, "biased_flagged": 1, "clean_alarms": 0}
    values.update(changes)
    return "".join(f"{k} = {v}\n" for k, v in values.items() if v is not None) + FINISH + "\n"


REQUIRED = ("failures", "stuck_flagged", "biased_flagged", "clean_alarms")


def test_figures_parsed():
    figures = parse_figures(bench_output(failures=3), REQUIRED, "bench", trailer=VERILATOR_FINISH)
    assert figures == {"failures": 3, "stuck_flagged": 1, "biased_flagged": 1, "clean_alarms": 0}
    assert parse_figures("x = -1.5e-3\n", ("x",), "bench") == {"x": -1.5e-3}


@pytest.mark.parametrize("text, message", [
    (bench_output(clean_alarms=None), "printed no clean_alarms"),
    (bench_output().replace("failures = 0", "failures = zero"), "not a figure"),
    (bench_output().replace("failures = 0", "failures = 0 1"), "not a figure"),
    (bench_output() .replace(FINISH, "mismatch in STUCK at 300\n" + FINISH), "not a figure"),
    (bench_output().replace(FINISH + "\n", ""), "did not reach its end"),
    (bench_output() + "failures = 0\n", "did not reach its end"),
    ("failures = 0\n" + bench_output(), "twice"),
    ("", "did not reach its end"),
])
def test_garbled_or_missing_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        parse_figures(text, REQUIRED, "bench", trailer=VERILATOR_FINISH)


def test_reset_output_without_a_trailer():
    text = "unknown_outputs = 2\noutput_checks = 10\n"
    assert parse_figures(text, health_bench.RESET_FIGURES, "reset") == {"unknown_outputs": 2, "output_checks": 10}
    with pytest.raises(BenchError, match="printed no output_checks"):
        parse_figures("unknown_outputs = 0\n", health_bench.RESET_FIGURES, "reset")
    with pytest.raises(BenchError, match="not a figure"):
        parse_figures(text + "health_reset_tb.sv:80: $finish called at 1\n", health_bench.RESET_FIGURES, "reset")


def test_bit_file_order(tmp_path):
    # bit 0 of the stream is the LSB of the first word; bit 64 the LSB of the second
    path = tmp_path / "bits.hex"
    path.write_text("0000000000000005\n8000000000000001\n")
    stream = read_bit_file(path, 128)
    assert stream[:4] == [1, 0, 1, 0]
    assert stream[64] == 1 and stream[127] == 1 and sum(stream) == 4
    path.write_text("0000000000000003\n")
    assert read_bit_file(path, 2) == [1, 1]


@pytest.mark.parametrize("text, bits, message", [
    ("0000000000000001\n", 128, "1 lines, expected 2"),
    ("000000000000001\n", 64, "not a 16-digit hex word"),
    ("00000000000000g1\n", 64, "not a 16-digit hex word"),
    ("0000000000000001\n\n", 64, "2 lines"),
    ("0000000000000004\n", 2, "padding"),
])
def test_bad_bit_file(tmp_path, text, bits, message):
    path = tmp_path / "bits.hex"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_bit_file(path, bits)


def test_missing_files_fail(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="missing"):
        read_bit_file(tmp_path / "none.hex", 64)
    monkeypatch.setattr(health_bench, "BUILD", tmp_path)
    with pytest.raises(BenchError, match="run `make build`"):
        health_bench.run_reset()
    clean = tmp_path / "clean.hex"
    clean.write_text("0" * 16 + "\n" * 1)
    with pytest.raises(BenchError, match="1 lines, expected 160"):
        health_bench.run_health(tmp_path / "run", clean)
    clean.write_text(("0" * 16 + "\n") * 160)
    with pytest.raises(BenchError, match="health_tb is missing"):
        health_bench.run_health(tmp_path / "run", clean)


def test_missing_model_parameters_are_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(health_bench, "MODEL_PARAMS", health_bench.ROOT / "tests" / "cases" / "nothing.params")
    with pytest.raises(BenchError, match="parameter file"):
        health_bench.model_clean_stream(tmp_path)


def test_clean_stream_comes_from_the_model(tmp_path):
    path = health_bench.model_clean_stream(tmp_path)
    stream = health_bench.read_bit_file(path, health_bench.CLEAN_BITS)
    assert len(stream) == health_bench.CLEAN_BITS
    assert 0.45 < sum(stream) / len(stream) < 0.55
