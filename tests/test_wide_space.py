import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

spec = importlib.util.spec_from_file_location("wide_space", Path(__file__).parents[1] / "layout" / "wide_space.py")
wide_space = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_space)

# the kit's values: M1.e 0.22 beside lines wider than 0.3 over 1.0, M1.f and Mn.f 0.6 beside
# lines wider than 10 over 10, Mn.e 0.24 beside lines wider than 0.39 over 1.0 (um)
TABLE = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
         "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
METAL5 = (67, 0)
METAL2 = (10, 0)


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": TABLE}))
    return wide_space.rule_values(path)


def gds(tmp_path, rects, layer=METAL5):
    """a one-cell GDS of rectangles (x1, y1, x2, y2) in um on one layer"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")
    index = layout.layer(*layer)
    for x1, y1, x2, y2 in rects:
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / "unit.gds"
    layout.write(str(path))
    return path


def test_two_wide_plates_half_a_micron_apart_break_m5f_once(tmp_path, values):
    # two plates of the size of the balance's larger mim capacitors, 11.2 by 11.6 um, 0.5 um apart
    path = gds(tmp_path, [(0, 0, 11.2, 11.6), (11.7, 0, 22.9, 11.6)])
    cell, broken = wide_space.check(path, values)
    assert cell == "unit"
    assert list(broken) == ["M5.f"]
    assert len(broken["M5.f"]) == 1
    (x, y), = broken["M5.f"]
    assert x == pytest.approx(11.45)
    assert y == pytest.approx(5.8)


def test_the_same_plates_at_the_rule_space_are_clean(tmp_path, values):
    path = gds(tmp_path, [(0, 0, 11.2, 11.6), (11.8, 0, 23.0, 11.6)])
    assert wide_space.check(path, values)[1] == {}


@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_a_narrow_line_beside_one_wide_plate_breaks_it_in_either_order(tmp_path, values, order):
    # a 0.4 um line 0.5 um beside an 11.2 um plate along 11.6 um
    plate, line = (0, 0, 11.2, 11.6), (11.7, 0, 12.1, 11.6)
    if order == "wide right":
        plate, line = (0.9, 0, 12.1, 11.6), (0, 0, 0.4, 11.6)
    broken = wide_space.check(gds(tmp_path, [plate, line]), values)[1]
    assert list(broken) == ["M5.f"]
    assert len(broken["M5.f"]) == 1


def test_narrower_plates_or_a_short_run_are_clean(tmp_path, values):
    # 9.4 um wide plates 0.5 um apart over 11.6 um: no line is wider than 10 um
    assert wide_space.check(gds(tmp_path, [(0, 0, 9.4, 11.6), (9.9, 0, 19.3, 11.6)]), values)[1] == {}
    # 11.2 um wide, 0.5 um apart, but side by side over 9.5 um only
    assert wide_space.check(gds(tmp_path, [(0, 0, 11.2, 9.5), (11.7, 0, 22.9, 9.5)]), values)[1] == {}


def test_metal2_beside_a_wide_line_takes_mn_e(tmp_path, values):
    # a 0.5 um line and a 0.2 um line 0.22 um apart over 2 um: under the 0.24 of M2.e
    broken = wide_space.check(gds(tmp_path, [(0, 0, 0.5, 2), (0.72, 0, 0.92, 2)], METAL2), values)[1]
    assert list(broken) == ["M2.e"]
    # at 0.24 um, or with both lines 0.3 um wide, it is clean
    assert wide_space.check(gds(tmp_path, [(0, 0, 0.5, 2), (0.74, 0, 0.94, 2)], METAL2), values)[1] == {}
    assert wide_space.check(gds(tmp_path, [(0, 0, 0.3, 2), (0.52, 0, 0.82, 2)], METAL2), values)[1] == {}


def test_the_kits_table_gives_the_rules_values():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    values = wide_space.rule_values()
    assert values["M5.f"] == (0.6, 10.0, 10.0)
    assert values["M1.e"] == (0.22, 0.3, 1.0)
    assert values["M3.e"] == (0.24, 0.39, 1.0)


def test_missing_or_garbled_input_fails(tmp_path, values):
    with pytest.raises(FileNotFoundError):
        wide_space.check(tmp_path / "none.gds", values)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        wide_space.check(garbled, values)
    table = tmp_path / "short.json"
    table.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    with pytest.raises(KeyError):
        wide_space.rule_values(table)
    assert wide_space.main([]) == 2


def test_planted_capacitor_gap_is_caught(tmp_path, values):
    # the patch applies to a copy of layout/, which draws phase_balance there in Magic
    root = Path(__file__).parents[1]
    shutil.copytree(root / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i",
                    str(root / "tests" / "faults" / "capacitor_gap.patch")], check=True)
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "layout/build.tcl"],
                   cwd=tmp_path, env={**os.environ, "LAYOUT_CELL": "phase_balance"},
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
    cell, broken = wide_space.check(tmp_path / "build/layout/phase_balance/phase_balance.magic.gds", values)
    assert cell == "phase_balance"
    assert list(broken) == ["M5.f"]
    assert len(broken["M5.f"]) == 3
