import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import pytest

import plots
from plots import GarbledInput, MissingInput

CASES = ROOT / "tests" / "cases" / "plots"
POWER = ["power_vdd_uw", "power_vddhv_uw", "power_uw"]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", folder)
    return folder


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    return folder


# reading

def test_reads_printed_figures():
    figures = plots.read_figures(CASES / "signoff/twirlq/spec/channel/tt/command.log", POWER)
    assert figures == {"power_vdd_uw": 120.5, "power_vddhv_uw": 179.5, "power_uw": 300.0}


def test_similar_names_kept_apart():
    figures = plots.read_figures(CASES / "trim_command.log", ["skew_code1_ps", "skew_code10_ps"])
    assert figures == {"skew_code1_ps": 52.0, "skew_code10_ps": -20.0}


def test_repeated_measure_lines_of_other_names_ignored():
    log = CASES / "signoff/twirlq/spec/dead_time/ss_cold/run.log"
    assert plots.read_figures(log, ["dead_time_single_ns"]) == {"dead_time_single_ns": 6.1}


def test_missing_figure():
    with pytest.raises(MissingInput, match="power_vddhv_uw"):
        plots.read_figures(CASES / "channel_no_vddhv.log", POWER)


def test_garbled_line_names_file_and_line():
    with pytest.raises(GarbledInput, match=r"channel_garbled\.log:3: '179\.5\.8' is not a number"):
        plots.read_figures(CASES / "channel_garbled.log", POWER)


def test_name_without_value_is_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_vdd_uw 120.5\n")
    with pytest.raises(GarbledInput, match="is not 'power_vdd_uw = number'"):
        plots.read_figures(log, ["power_vdd_uw"])


def test_figure_printed_twice_with_other_values():
    with pytest.raises(GarbledInput, match="power_uw printed again"):
        plots.read_figures(CASES / "channel_twice.log", POWER)


def test_values_table():
    values = plots.read_row(CASES / "signoff/twirlq/spec/values.csv", "dead_time", ["tt", "fs"])
    assert values == {"tt": 6.5, "fs": 6.7}


def test_garbled_values_table():
    with pytest.raises(GarbledInput, match=r"values_garbled\.csv:3: 'six' is not a number"):
        plots.read_row(CASES / "values_garbled.csv", "dead_time", ["tt", "ss_cold"])


def test_missing_corner_in_values_table():
    with pytest.raises(MissingInput, match="no core_dead_time at sf"):
        plots.read_row(CASES / "signoff/twirlq_core/spec/values.csv", "core_dead_time",
                       ["tt", "sf"])


def test_missing_run_folder(tmp_path):
    with pytest.raises(MissingInput, match="no run folder"):
        plots.bench_log(tmp_path / "channel" / "tt")


# the script

def test_missing_signoff_folder(tmp_path, out, capsys):
    assert plots.main([str(tmp_path / "absent"), "-o", str(out)]) == 1
    assert "no sign-off folder" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_missing_run_fails_and_writes_nothing(run, out, capsys):
    assert plots.main([str(run), "-o", str(out)]) == 1
    error = capsys.readouterr().err
    assert "skew_codes" in error and "trim" in error
    assert list(out.iterdir()) == []


def test_skip_missing_makes_the_rest(run, out, capsys):
    assert plots.main([str(run), "-o", str(out), "--skip-missing"]) == 0
    printed = capsys.readouterr().out
    assert "skipped skew_codes" in printed
    assert sorted(path.name for path in out.iterdir()) == [
        "bias_rate.png", "dead_time.png", "power_rails.png"]


def test_garbled_input_is_never_skipped(run, out, capsys):
    shutil.copy(CASES / "channel_garbled.log", run / "twirlq/spec/channel/tt/command.log")
    assert plots.main([str(run), "-o", str(out), "--skip-missing"]) == 1
    assert "179.5.8" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_power_not_the_sum_of_its_rails(run, out, capsys):
    log = run / "twirlq/spec/channel/tt/command.log"
    log.write_text(log.read_text().replace("power_uw = 300.0", "power_uw = 200.0"))
    assert plots.main([str(run), "-o", str(out), "--skip-missing"]) == 1
    assert "not the sum of the rails" in capsys.readouterr().err
