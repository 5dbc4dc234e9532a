import pytest

from twirlq.corner import Corner, CornerError


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_VDDHV": "3.3", "SIGNOFF_SEED": ""}
    values.update(changes)
    return {k: v for k, v in values.items() if v is not None}


def test_corner_from_environment(tmp_path):
    corner = Corner.from_env(environment(tmp_path, SIGNOFF_SEED="3"))
    assert (corner.name, corner.vdd, corner.vddhv, corner.seed) == ("tt", 1.2, 3.3, 3)
    assert Corner.from_env(environment(tmp_path)).seed is None


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_HEADER", None, "not set"),
    ("SIGNOFF_VDD", "one", "not a number"),
    ("SIGNOFF_SEED", "x", "not an integer"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "missing"),
])
def test_corner_errors(tmp_path, key, value, message):
    with pytest.raises(CornerError, match=message):
        Corner.from_env(environment(tmp_path, **{key: value}))
