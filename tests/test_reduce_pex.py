import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("reduce_pex", Path(__file__).parents[1] / "layout" / "reduce_pex.py")
reduce_pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_pex)

NETLIST = """* NGSPICE file created from unit.ext - technology: ihp-sg13g2

.subckt unit vdd vss a b
+ c
X0 a mid vss rppd l=24u w=0.5u
X1 c b vss rppd l=6u w=0.5u
X2 vss a b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
C0 a_10_20# vss 2.0f
C1 a_10_20# vdd 0.4f
C2 a_10_20# b 0.8f
C3 a_10_20# mid 0.1f
C4 a vss 3e-15
C5 b c 0.05f $ **FLOATING
C6 mid vss 1f
C7 a mid 0
.ends
"""

EXT = """tech ihp-sg13g2
equiv "mid" "a_30_20#"
device rsubckt rppd 10 20 11 21 w=200 l=1520 "vss" "a_10_20#" 0 0 "a" 200 17200,572 "a_30_20#" 200 17200,572
device rsubckt rppd 50 20 51 21 w=200 l=1520 "vss" "a_50_20#" 0 0 "c" 200 17200,572 "b" 200 17200,572
"""


def write_pair(folder, netlist=NETLIST, ext=EXT):
    (folder / "unit.spice").write_text(netlist)
    (folder / "unit.ext").write_text(ext)
    return folder / "unit.spice", folder / "unit.ext"


def caps_of(caps):
    return {tuple(sorted((first, second))): value for first, second, value in caps}


def test_body_folds_into_both_ends_of_its_own_resistor(tmp_path):
    netlist, ext = write_pair(tmp_path)
    cell, ports, devices, caps, summary = reduce_pex.reduce(netlist, ext)
    assert cell == "unit"
    assert ports == ["vdd", "vss", "a", "b", "c"]
    assert len(devices) == 3
    assert devices[2][0].endswith("w=1u l=1u pre_layout=0")
    assert "pre_layout" not in devices[0][0]
    found = caps_of(caps)

    # bulk part left to the model, couplings halved, the half to its own end gone
    assert ("a_10_20#", "vss") not in found
    assert found[("a", "vdd")] == pytest.approx(0.2)
    assert found[("mid", "vdd")] == pytest.approx(0.2)
    assert found[("a", "b")] == pytest.approx(0.4)
    assert found[("b", "mid")] == pytest.approx(0.4)
    assert found[("a", "mid")] == pytest.approx(0.05)
    assert found[("a", "vss")] == pytest.approx(3.0)
    assert found[("mid", "vss")] == pytest.approx(1.0)
    assert found[("b", "c")] == pytest.approx(0.05)
    assert {pair for pair in found if "c" in pair} == {("b", "c")}

    totals = reduce_pex.net_totals(caps)
    assert totals["a"] == pytest.approx(3.65)
    assert totals["mid"] == pytest.approx(1.65)
    assert totals["b"] == pytest.approx(0.85)
    assert summary["bodies"] == 1
    assert summary["bulk_fF"] == pytest.approx(2.0)
    assert summary["own_fF"] == pytest.approx(0.05)
    assert summary["magic_fF"] == pytest.approx(7.35)


def test_small_couplings_go_to_ground_and_keep_each_total(tmp_path):
    netlist, ext = write_pair(tmp_path)
    *_, kept, _ = reduce_pex.reduce(netlist, ext)
    *_, lumped, _ = reduce_pex.reduce(netlist, ext, limit=0.3)
    found = caps_of(lumped)
    assert found[("a", "b")] == pytest.approx(0.4)
    assert ("b", "c") not in found
    assert found[("c", "vss")] == pytest.approx(0.05)
    assert found[("a", "vss")] == pytest.approx(3.25)
    assert found[("vdd", "vss")] == pytest.approx(0.4)
    before, after = reduce_pex.net_totals(kept), reduce_pex.net_totals(lumped)
    for net in ("a", "b", "c", "mid", "vdd"):
        assert after[net] == pytest.approx(before[net])


def test_written_netlist_reads_back(tmp_path):
    netlist, ext = write_pair(tmp_path)
    target = tmp_path / "reduced.spice"
    reduce_pex.main([str(netlist), str(ext), str(target), "--cell", "phase_unit", "--lump", "0.3"])
    cell, ports, devices, caps = reduce_pex.read_netlist(target)
    assert cell == "phase_unit"
    assert ports == ["vdd", "vss", "a", "b", "c"]
    assert len(devices) == 3
    assert sum(value for *_, value in caps) == pytest.approx(
        sum(value for *_, value in reduce_pex.reduce(netlist, ext, limit=0.3)[3]))


def test_node_left_floating_fails(tmp_path):
    netlist, ext = write_pair(tmp_path, NETLIST.replace("C6 mid vss 1f", "C6 island vss 1f"))
    with pytest.raises(reduce_pex.ReduceError, match="island"):
        reduce_pex.reduce(netlist, ext)


@pytest.mark.parametrize("netlist, ext", [
    (NETLIST.replace("0.4f", "0.4 f"), EXT),
    (NETLIST.replace("0.8f", "eight"), EXT),
    (NETLIST.replace(".ends\n", ""), EXT),
    ("", EXT),
    (NETLIST, EXT.replace('"a" 200 17200,572 ', "")),
    (NETLIST, EXT.replace('"a_10_20#"', '"a_99_99#"')),
])
def test_garbled_input_fails(tmp_path, netlist, ext):
    netlist, ext = write_pair(tmp_path, netlist, ext)
    with pytest.raises(reduce_pex.ReduceError):
        reduce_pex.reduce(netlist, ext)


def test_missing_input_fails(tmp_path):
    netlist, ext = write_pair(tmp_path)
    with pytest.raises(FileNotFoundError):
        reduce_pex.reduce(tmp_path / "none.spice", ext)
    with pytest.raises(FileNotFoundError):
        reduce_pex.reduce(netlist, tmp_path / "none.ext")
    with pytest.raises(SystemExit):
        reduce_pex.main([str(netlist), str(tmp_path / "none.ext"), str(tmp_path / "out.spice")])


def test_parallel_fingers_become_one_device():
    devices = [
        ("X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=1u pre_layout=0", ["d", "g", "s", "vss"]),
        ("X1 s g d vss sg13_lv_nmos ad=0.6p pd=3u as=0.8p ps=4u w=1u l=1u pre_layout=0", ["s", "g", "d", "vss"]),
        ("X2 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=1u pre_layout=0", ["d", "g", "s", "vss"]),
        ("X3 d g s vss rppd l=6u w=0.5u", ["d", "g", "s"]),
        ("X4 d g s vss rppd l=6u w=0.5u", ["d", "g", "s"]),
    ]
    merged = reduce_pex.merge_fingers(devices)
    assert len(merged) == 4
    words = merged[0][0].split()
    assert words[:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    params = dict(word.split("=") for word in words[6:])
    assert params["m"] == "2"
    assert params["pre_layout"] == "0"
    assert params["w"] == "1u"
    assert reduce_pex.number(params["ad"]) == pytest.approx(0.6e-12)
    assert reduce_pex.number(params["as"]) == pytest.approx(0.4e-12)
    assert reduce_pex.number(params["pd"]) == pytest.approx(3e-6)
    assert reduce_pex.number(params["ps"]) == pytest.approx(2e-6)
    assert merged[1][0].startswith("X2 ")



CHAIN = """* NGSPICE file created from chain.ext - technology: ihp-sg13g2

.subckt chain vdd vss a b
X0 a n1 vss rppd l=10u w=0.5u
X1 n1 n2 vss rppd l=30u w=0.5u
X2 b n2 vss rppd l=20u w=0.5u
X3 vss a b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
C0 n1 vss 6f
C1 n2 vdd 3f
C2 n1 n2 9f
C3 a vss 2f
.ends
"""


def write_chain(folder, netlist=CHAIN):
    return write_pair(folder, netlist, "tech ihp-sg13g2\n")


def resistors(devices):
    return [line.split() for line, _ in devices if " rppd " in line]


def test_chain_joins_into_one_resistor_with_caps_by_place(tmp_path):
    netlist, ext = write_chain(tmp_path)
    *_, devices, caps, summary = reduce_pex.reduce(netlist, ext, join=True)
    [joined] = resistors(devices)
    assert joined[:5] == ["X0", "a", "b", "vss", "rppd"]
    assert reduce_pex.number(joined[5][2:]) == pytest.approx(60e-6)
    assert joined[6] == "w=0.5u"

    # n1 lies 1/6 and n2 2/3 of the way from a to b
    found = caps_of(caps)
    assert found[("a", "vss")] == pytest.approx(2 + 5)
    assert found[("b", "vss")] == pytest.approx(1)
    assert found[("a", "vdd")] == pytest.approx(1)
    assert found[("b", "vdd")] == pytest.approx(2)
    assert found[("a", "b")] == pytest.approx(9 * 0.5 ** 2)
    assert not {node for pair in found for node in pair} & {"n1", "n2"}
    assert summary["segments"] == 3
    assert summary["resistors"] == 1
    assert summary["joined_fF"] == pytest.approx(9 - 2.25)


def test_node_on_a_third_device_is_not_joined(tmp_path):
    netlist, ext = write_chain(tmp_path, CHAIN.replace("X3 vss a b vss", "X3 vss a n2 vss"))
    *_, devices, caps, summary = reduce_pex.reduce(netlist, ext, join=True)
    lengths = {(words[1], words[2]): reduce_pex.number(words[5][2:]) for words in resistors(devices)}
    assert lengths == {("a", "n2"): pytest.approx(40e-6), ("b", "n2"): pytest.approx(20e-6)}

    # n1 lies a quarter of the way from a to n2
    found = caps_of(caps)
    assert found[("a", "vss")] == pytest.approx(2 + 4.5)
    assert found[("n2", "vss")] == pytest.approx(1.5)
    assert found[("n2", "vdd")] == pytest.approx(3)
    assert found[("a", "n2")] == pytest.approx(9 * 0.75 ** 2)
    assert summary["resistors"] == 2


@pytest.mark.parametrize("change", [
    ("X1 n1 n2 vss rppd l=30u w=0.5u", "X1 n1 n2 vss rppd l=30u w=1u"),
    ("X1 n1 n2 vss rppd", "X1 n1 n2 vdd rppd"),
    ("X1 n1 n2 vss rppd l=30u w=0.5u", "X1 n1 n2 vss rppd l=30u w=0.5u m=2"),
    (".subckt chain vdd vss a b", ".subckt chain vdd vss a b n1 n2"),
])
def test_segments_that_differ_or_show_stay_apart(tmp_path, change):
    netlist, ext = write_chain(tmp_path, CHAIN.replace(*change))
    *_, devices, _, summary = reduce_pex.reduce(netlist, ext, join=True)
    assert len(resistors(devices)) == 3
    assert summary["resistors"] == 3


def test_kept_net_keeps_its_segments(tmp_path):
    netlist, ext = write_chain(tmp_path)
    *_, devices, caps, _ = reduce_pex.reduce(netlist, ext, join=True, keep=["b"])
    assert len(resistors(devices)) == 3
    assert caps_of(caps)[("n1", "vss")] == pytest.approx(6)
    *_, devices, _, _ = reduce_pex.reduce(netlist, ext, join=True, keep=["vdd"])
    assert len(resistors(devices)) == 1


def test_lumped_coupling_of_a_joined_node_lands_on_both_ends(tmp_path):
    netlist, ext = write_chain(tmp_path)
    *_, joined, _ = reduce_pex.reduce(netlist, ext, join=True)
    *_, lumped, _ = reduce_pex.reduce(netlist, ext, limit=1.5, join=True)
    found = caps_of(lumped)
    assert ("a", "vdd") not in found
    assert found[("b", "vdd")] == pytest.approx(2)
    assert found[("a", "vss")] == pytest.approx(7 + 1)
    assert found[("vdd", "vss")] == pytest.approx(1)
    before, after = reduce_pex.net_totals(joined), reduce_pex.net_totals(lumped)
    for net in ("a", "b", "vdd"):
        assert after[net] == pytest.approx(before[net])


def test_joined_netlist_reads_back(tmp_path):
    netlist, ext = write_chain(tmp_path)
    target = tmp_path / "joined.spice"
    reduce_pex.main([str(netlist), str(ext), str(target), "--join", "--keep", "vdd", "--lump", "0.5"])
    text = target.read_text()
    assert "* 3 rppd segments joined into 1 resistors, segments kept on vdd," in text
    _, _, devices, caps = reduce_pex.read_netlist(target)
    assert len(resistors(devices)) == 1
    assert sum(value for *_, value in caps) == pytest.approx(2 + 6 + 3 + 2.25)


@pytest.mark.parametrize("change", [
    ("l=30u", "l=3O0u"),
    ("l=30u", "l=30 u"),
    ("C1 n2 vdd 3f", "C1 n2 vdd 3 f"),
])
def test_garbled_chain_fails(tmp_path, change):
    netlist, ext = write_chain(tmp_path, CHAIN.replace(*change))
    with pytest.raises(reduce_pex.ReduceError):
        reduce_pex.reduce(netlist, ext, join=True)


def test_missing_chain_input_fails(tmp_path):
    netlist, ext = write_chain(tmp_path)
    with pytest.raises(SystemExit):
        reduce_pex.main([str(tmp_path / "none.spice"), str(ext), str(tmp_path / "out.spice"), "--join"])


def test_kept_net_in_sections(tmp_path):
    netlist, ext = write_chain(tmp_path, """.subckt four vdd vss a c
X0 a n1 vss rppd l=10u w=0.5u
X1 n1 n2 vss rppd l=30u w=0.5u
X2 n3 n2 vss rppd l=20u w=0.5u
X3 n3 c vss rppd l=40u w=0.5u
C0 n1 vss 6f
C1 n2 vss 3f
C2 n3 vdd 3f
C3 n1 n3 4f
.ends
""")
    *_, devices, caps, summary = reduce_pex.reduce(netlist, ext, join=True, keep=["c"], sections=2)
    lengths = {(words[1], words[2]): reduce_pex.number(words[5][2:]) for words in resistors(devices)}
    assert lengths == {("a", "n2"): pytest.approx(40e-6), ("n2", "c"): pytest.approx(60e-6)}

    # n1 a quarter of the way from a to n2, n3 a third of the way from n2 to c
    found = caps_of(caps)
    assert found[("a", "vss")] == pytest.approx(4.5)
    assert found[("n2", "vss")] == pytest.approx(1.5 + 3)
    assert found[("n2", "vdd")] == pytest.approx(2)
    assert found[("c", "vdd")] == pytest.approx(1)
    assert found[("a", "n2")] == pytest.approx(4 * 0.75 * 2 / 3)
    assert found[("a", "c")] == pytest.approx(4 * 0.75 / 3)
    assert found[("c", "n2")] == pytest.approx(4 * 0.25 / 3)
    assert summary["resistors"] == 2
    *_, devices, _, _ = reduce_pex.reduce(netlist, ext, join=True, keep=["c"])
    assert len(resistors(devices)) == 4
    *_, devices, _, _ = reduce_pex.reduce(netlist, ext, join=True)
    assert len(resistors(devices)) == 1


def test_merged_sum_does_not_depend_on_order():
    caps = [("a", "b", 0.1), ("b", "a", 0.2), ("a", "b", 0.3)]
    forward = reduce_pex.merge(caps)
    backward = reduce_pex.merge(caps[::-1])
    assert forward == backward == [("a", "b", 0.6)]
