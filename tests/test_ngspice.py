import shutil

import pytest

from twirlq import ngspice
from twirlq.ngspice import SimulationError


def test_fatal_lines_are_found():
    text = "ok\nError: no such vector v(x)\nWarning: fine\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(ngspice.fatal_lines(text)) == 2
    assert ngspice.fatal_lines("meas ok\nt1 = 1e-9\n") == []


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")


@needs_ngspice
def test_batch_run_and_its_failure(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("rc\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in ngspice.run_batch(good, tmp_path)
    bad = tmp_path / "bad.sp"
    bad.write_text("rc\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nothere)\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        ngspice.run_batch(bad, tmp_path)


@needs_ngspice
def test_session_keeps_state_across_runs(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\n.param rv=1k\nR1 a b {rv}\nC1 b 0 1p\n"
                    "V1 a 0 pwl(0 0 1n 0 1.01n 1)\n.end\n")
    with ngspice.Session(deck, tmp_path, timeout=60) as session:
        first = session.command(["tran 10p 5n", "meas tran t1 when v(b)=0.5 rise=1"])
        second = session.command(["alterparam rv=2k", "reset", "tran 10p 5n",
                                  "meas tran t2 when v(b)=0.5 rise=1"])
    assert "t1" in first and "t2" in second


@needs_ngspice
def test_session_without_a_circuit_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.Session(tmp_path / "none.sp", tmp_path, timeout=60)
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\nx1 a 0 nothere\nR1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError):
        with ngspice.Session(broken, tmp_path, timeout=60) as session:
            session.command(["tran 1n 2n"])
