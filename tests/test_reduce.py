import math

import pytest

from layout import reduce

NETLIST = """\
* int1, extracted by Magic
.subckt int1 a b c vss
X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=4u l=1u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X3 a vss cap_cmim l=4.09u w=4.09u
X4 a vss cap_cmim l=4.09u w=4.09u
X5 a vss cap_cmim l=4.09u w=4.09u
X6 a vss cap_cmim l=4.09u w=4.09u
X7 b vss cap_cmim l=4.09u w=4.09u
Cw0 a b 1.5e-15
.ends
"""


def merged(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def parameter(fields, name):
    return next(reduce.value(field.split("=")[1]) for field in fields if field.startswith(name + "="))


def test_parallel_units_keep_area_and_perimeter():
    text, before, after = reduce.reduce(NETLIST, "int1")
    assert (before, after) == (8, 4)
    caps = [fields for fields in merged(text) if "cap_cmim" in fields]
    four = next(fields for fields in caps if fields[1] == "a")
    width, length = parameter(four, "w"), parameter(four, "l")
    assert math.isclose(width * length, 4 * 4.09e-6 ** 2, rel_tol=1e-6)
    assert math.isclose(width + length, 4 * 2 * 4.09e-6, rel_tol=1e-6)
    single = next(fields for fields in caps if fields[1] == "b")
    assert math.isclose(parameter(single, "w"), 4.09e-6, rel_tol=1e-6)
    assert math.isclose(parameter(single, "l"), 4.09e-6, rel_tol=1e-6)


def test_fingers_with_swapped_ends_merge_and_lengths_stay_apart():
    text, _, _ = reduce.reduce(NETLIST, "int1")
    mos = [fields for fields in merged(text) if "sg13_lv_nmos" in fields]
    assert len(mos) == 2
    long = next(fields for fields in mos if math.isclose(parameter(fields, "l"), 1e-6))
    assert math.isclose(parameter(long, "w"), 8e-6)
    assert parameter(long, "ng") == 2
    assert math.isclose(parameter(long, "ad"), 4e-12)
    assert math.isclose(parameter(long, "as"), 3e-12)
    assert math.isclose(parameter(long, "ps"), 10e-6)


def test_wiring_capacitors_are_kept():
    text, _, _ = reduce.reduce(NETLIST, "int1")
    assert "Cw0 a b 1.5e-15" in text


def test_garbled_parameter_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(NETLIST.replace("w=4u l=0.5u", "w=4u l=half"), "int1")


def test_missing_cell_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(NETLIST, "int2")


def test_missing_file_fails(tmp_path):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
