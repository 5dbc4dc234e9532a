import pytest

from twirlq.core_bench import CHANNEL_OPTIONS, OPTIONS, PROBES, RETRY_OPTIONS, probe_names

SCHEMATIC = """* core
.subckt twirlq_core ANODE IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT VDDHV VDD VSS
xfe ANODE IBIAS ibq det VDDHV VSS twirlq_frontend
xlat q CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT ibq VDD VSS twirlq_latch
.ends
"""

EXTRACTED = """* extracted
.subckt twirlq_core ANODE IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT VDDHV VDD VSS
X0 xlat_vref xlat_clkb VSS VSS sg13_lv_nmos w=2u l=0.13u
C1 xlat_vref VSS 1.2f
.ends
"""


def test_schematic_keeps_the_hierarchical_name(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    assert probe_names(path)["vref"] == PROBES["vref"] == "v(xcore.xlat.vref)"
    assert probe_names(path)["xb"] == "v(xcore.xlat.xb)"


def test_extracted_core_uses_the_flat_name(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    names = probe_names(path)
    assert names["vref"] == "v(xcore.xlat_vref)"
    # the trim bench reads the latch's regenerating and integrating nodes
    assert names["xa"] == "v(xcore.xlat_xa)" and names["nb"] == "v(xcore.xlat_nb)"
    assert names["q"] == PROBES["q"]


def test_a_netlist_without_the_core_or_its_latch_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing\n.subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="no twirlq_core"):
        probe_names(path)
    path.write_text(EXTRACTED.replace("xlat_vref", "vref"))
    with pytest.raises(ValueError, match="neither"):
        probe_names(path)
    with pytest.raises(FileNotFoundError):
        probe_names(tmp_path / "missing.spice")


def test_bench_options_stay_on_sparse():
    # KLU voids the ss_cold runs with a singular-matrix warning at the operating point
    for options in (OPTIONS, CHANNEL_OPTIONS, RETRY_OPTIONS):
        assert "klu" not in options.lower().split()
