import pytest

from newsa import results

LIMITS = """
[[spec]]
name = "gain"
figure = "b.gain"
min = 11.7
max = 12.3
unit = "dB"

[[spec]]
name = "power"
figure = "b.power"
max = 4
unit = "mW"
"""


def run(tmp_path, lines):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return results.table(tmp_path / "values.csv", [tmp_path / "limits.toml"], "trial")


def test_worst_value_in_either_order(tmp_path):
    first = run(tmp_path, ["gain,typical,12.2,dB,schematic", "gain,typical,11.75,dB,schematic"])
    second = run(tmp_path, ["gain,typical,11.75,dB,schematic", "gain,typical,12.2,dB,schematic"])
    assert "| 11.75 |" in first and "| 11.75 |" in second


def test_missed_row_is_not_met(tmp_path):
    text = run(tmp_path, ["power,slow_cold sample 2,4.5,mW,schematic", "gain,typical,12.0,dB,schematic"])
    assert "| power | at most 4 | mW |  |  | 4.5 |  | schematic | no |" in text
    assert "| gain | 11.7 to 12.3 | dB | 12 |" in text


def test_own_rows_join_the_locked_ones(tmp_path):
    (tmp_path / "own.toml").write_text('[[spec]]\nname = "spread"\nfigure = "b.spread"\nmax = 0.05\n')
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nspread,slow_cold,0.07,,schematic\n")
    text = results.table(tmp_path / "values.csv", [tmp_path / "limits.toml", tmp_path / "own.toml"], "trial")
    assert "| spread | at most 0.05 |  |  |  | 0.07 |  | schematic | no |" in text
    assert "| gain | 11.7 to 12.3 | dB |  |  |  |  |  | not run |" in text


def test_row_defined_twice_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        results.table(tmp_path / "values.csv", [tmp_path / "limits.toml", tmp_path / "limits.toml"], "trial")


def test_rows_of_a_drawn_bench_say_extracted(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS.replace("b.power", "c.power"))
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,typical,12.0,dB,schematic\npower,typical,2.0,mW,schematic\n")
    text = results.table(tmp_path / "values.csv", [tmp_path / "limits.toml"], "trial", {"b"})
    assert "| gain | 11.7 to 12.3 | dB | 12 |  |  |  | extracted unit | yes |" in text
    assert "| power | at most 4 | mW | 2 |  |  |  | schematic | yes |" in text


def test_drawn_benches_from_the_configuration(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "whole.sp").write_text("whole\n.include ../netlist/unit.spice\n")
    (tmp_path / "benches" / "block.sp").write_text("block\n.include four.spice\n")
    config = tmp_path / "signoff" / "x.toml"
    config.write_text('[[cell]]\nname = "unit"\nlayout = "u.gds"\n'
                      '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
                      '[[bench]]\nname = "block"\ndeck = "benches/block.sp"\n')
    assert results.drawn_benches(config) == {"whole"}
    (tmp_path / "benches" / "whole.sp").unlink()
    with pytest.raises(FileNotFoundError):
        results.drawn_benches(config)
