from fractions import Fraction

import pytest

from twirlq import health_cutoffs


def test_cutoffs_for_the_claimed_entropy():
    assert health_cutoffs.rct_cutoff() == 22
    assert health_cutoffs.apt_cutoff() == 593


def test_cutoffs_at_full_entropy():
    # NIST SP 800-90B, section 4.4.2: H = 1 and W = 1024 give a cutoff of 589
    assert health_cutoffs.rct_cutoff(Fraction(1)) == 21
    assert health_cutoffs.apt_cutoff(entropy=Fraction(1)) == 589


def test_critbinom_small_case():
    # B(10, 0.5): P(X > 8) = 11/1024 > 2^-7, P(X > 9) = 1/1024 <= 2^-7
    assert health_cutoffs.critbinom(10, 0.5, -7) == 9
    assert health_cutoffs.critbinom(10, 0.5, -6) == 8


@pytest.mark.parametrize("call", [
    lambda: health_cutoffs.rct_cutoff(Fraction(0)),
    lambda: health_cutoffs.rct_cutoff(alpha_log2=1),
    lambda: health_cutoffs.critbinom(10, 1.5, -20),
    lambda: health_cutoffs.apt_cutoff(window=1),
])
def test_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_committed_header_is_the_generators_output():
    assert health_cutoffs.HEADER.read_text() == health_cutoffs.header_text()
    assert health_cutoffs.main(["--check"]) == 0


def test_check_finds_a_changed_header(tmp_path):
    changed = tmp_path / "health_cutoffs.svh"
    changed.write_text(health_cutoffs.header_text().replace("593", "592"))
    assert health_cutoffs.main(["--check", "-o", str(changed)]) == 1
    assert health_cutoffs.main(["--check", "-o", str(tmp_path / "missing.svh")]) == 1
