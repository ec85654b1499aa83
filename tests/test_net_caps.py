import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("net_caps", Path(__file__).parents[1] / "layout" / "net_caps.py")
net_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_caps)


def test_sums_each_net_over_both_ends(tmp_path):
    netlist = tmp_path / "unit.spice"
    netlist.write_text(
        "* extracted\n"
        "C0 intp vss 12.5f\n"
        "C1 intn intp 0.002p\n"
        "c2 vss intn 3e-15\n"
        "R0 intp a 100\n"
        "C3 a vss 400a\n"
    )
    totals = net_caps.net_caps(netlist)
    assert totals["intp"] == pytest.approx(14.5)
    assert totals["intn"] == pytest.approx(5.0)
    assert totals["vss"] == pytest.approx(15.9)
    assert totals["a"] == pytest.approx(0.4)


def test_garbled_value_or_missing_file_fails(tmp_path):
    netlist = tmp_path / "unit.spice"
    netlist.write_text("C0 intp vss twelve\n")
    with pytest.raises(ValueError):
        net_caps.net_caps(netlist)
    with pytest.raises(FileNotFoundError):
        net_caps.net_caps(tmp_path / "none.spice")
