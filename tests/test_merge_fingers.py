# ---------------------------------------------------------------------------
# test_merge_fingers.py  joining the extracted core's fingers into units
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402


def lines(name):
    return (CASES / name).read_text().splitlines()


def transistors(netlist):
    found = {}
    for line in netlist:
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5].startswith("sg13_"):
            params = dict(f.split("=", 1) for f in fields[6:])
            found.setdefault(tuple(fields[1:5]), []).append(params)
    return found


def merged(schematic="fingers_schematic.spice"):
    count, _ = merge_fingers.units(lines(schematic), "pair")
    return merge_fingers.merge(lines("fingers.spice"), count)


def test_schematic_units_flatten_through_the_hierarchy():
    count, _ = merge_fingers.units(lines("fingers_schematic.spice"), "pair")
    assert count[merge_fingers.group_key("sg13_lv_nmos", "a", "g", "b", "vss", "0.13u")] == 2
    assert count[merge_fingers.group_key("sg13_lv_nmos", "a", "b", "vss", "vss", "0.13u")] == 1


def test_fingers_split_into_the_schematic_units():
    netlist, before, after = merged()
    assert (before, after) == (5, 3)
    units = transistors(netlist)[("a", "g", "b", "vss")]
    assert len(units) == 2
    for unit in units:
        assert (unit["ng"], unit["w"]) == ("2", "5u")
        # X1 is drawn b to a, so its source side counts as drain
        assert float(unit["ad"].rstrip("p")) == pytest.approx((0.85 + 0.3 + 0.475 + 0.475) / 2)
        assert float(unit["as"].rstrip("p")) == pytest.approx((0.475 + 0.5 + 0.85 + 0.475) / 2)
        assert float(unit["pd"].rstrip("u")) == pytest.approx((5.68 + 2.4 + 2.88 + 2.88) / 2)
        assert float(unit["ps"].rstrip("u")) == pytest.approx((2.88 + 3.1 + 5.68 + 2.88) / 2)


def test_lone_transistor_and_other_lines_kept():
    netlist, _, _ = merged()
    lone, = transistors(netlist)[("a", "b", "vss", "vss")]
    assert (lone["ng"], lone["w"]) == ("1", "1u")
    assert "C0 a vss 12.5f" in netlist
    assert "X4 a vss cap_cmim l=10.8u w=10.8u" in netlist


def test_group_missing_from_the_schematic_is_one_instance():
    netlist, _, after = merge_fingers.merge(lines("fingers.spice"), {})
    assert after == 2
    pair, = transistors(netlist)[("a", "g", "b", "vss")]
    assert (pair["ng"], pair["w"]) == ("4", "10u")


def test_inner_nets_get_their_schematic_paths():
    _, paths = merge_fingers.units(lines("fingers_schematic.spice"), "pair")
    assert paths == {}
    netlist, _, _ = merge_fingers.merge(["X0 xh1_n g b vss sg13_lv_nmos w=1u l=0.13u",
                                         "C0 xh1_n vss 1f"], {}, {"xh1_n": "xh1.n"})
    assert netlist[0].split()[1:5] == ["b", "g", "xh1.n", "vss"]
    assert netlist[1] == "C0 xh1.n vss 1f"


def test_fingers_that_do_not_split_fail():
    three = [l for l in lines("fingers.spice") if not l.startswith("X5")]
    count, _ = merge_fingers.units(lines("fingers_schematic.spice"), "pair")
    with pytest.raises(ValueError):
        merge_fingers.merge(three, count)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(lines("fingers_garbled.spice"), {})


def test_fingered_input_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=5u l=0.13u ng=2"], {})


def test_missing_top_cell_fails():
    with pytest.raises(ValueError):
        merge_fingers.units(lines("fingers_schematic.spice"), "absent")
