# ---------------------------------------------------------------------------
# test_merge.py    Tests of the finger merge of an extraction
# ---------------------------------------------------------------------------

import pytest

from gemlin.merge import merge, number

HEAD = ".subckt line a b c vdd vss\n"
TAIL = "Cw0 a b 1.5e-16\nCw1 a vss 2e-17\n.ends line\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_number_suffixes():
    assert number("2.72p") == pytest.approx(2.72e-12)
    assert number("16.68u") == pytest.approx(16.68e-6)
    assert number("3meg") == pytest.approx(3e6)
    assert number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        number("2.7x")


def test_fingers_with_swapped_ends_merge():
    text = (HEAD
            + "X0 a c b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0\n"
            + "X1 b c a vss sg13_lv_nmos ad=3p pd=6u as=5p ps=10u w=2u l=0.5u pre_layout=0\n"
            + TAIL)
    merged, counts = merge(text)
    assert counts == dict(mos_before=2, mos_after=1)
    (fields,) = devices(merged)
    assert fields[1:6] == ["a", "c", "b", "vss", "sg13_lv_nmos"]
    values = parameters(fields)
    assert number(values["w"]) == pytest.approx(2e-6)
    assert values["m"] == "2"
    # the second finger's source is on a, so its source area joins the drain's
    assert number(values["ad"]) == pytest.approx(3e-12)
    assert number(values["as"]) == pytest.approx(2.5e-12)
    assert number(values["pd"]) == pytest.approx(7e-6)
    assert number(values["ps"]) == pytest.approx(7e-6)
    assert values["pre_layout"] == "0"


def test_single_device_keeps_its_figures():
    merged, counts = merge(HEAD + "X0 a c b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u\n" + TAIL)
    assert counts == dict(mos_before=1, mos_after=1)
    values = parameters(devices(merged)[0])
    assert "m" not in values
    assert number(values["ad"]) == pytest.approx(1e-12) and number(values["ps"]) == pytest.approx(8e-6)


def test_other_width_length_or_gate_stays_apart():
    text = (HEAD
            + "X0 a c b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
            + "X1 a c b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u\n"
            + "X2 a c b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n"
            + "X3 a vdd b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
            + "X4 a c b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
            + "X5 a c b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u ng=2\n"
            + TAIL)
    merged, counts = merge(text)
    assert counts == dict(mos_before=6, mos_after=6)
    assert sorted(number(parameters(fields)["w"]) for fields in devices(merged)) == \
        pytest.approx([2e-6, 2e-6, 2e-6, 2e-6, 2e-6, 3e-6])


def test_fingers_with_a_multiplier_fail():
    text = (HEAD + "X0 a c b vss sg13_lv_nmos w=2u l=0.5u m=2\n" + "X1 a c b vss sg13_lv_nmos w=2u l=0.5u m=2\n"
            + TAIL)
    with pytest.raises(ValueError, match="already carries m"):
        merge(text)


def test_capacitors_and_other_devices_kept():
    text = HEAD + "X7 a c cap_cmim l=3u w=3u\nR1 a b 1e15\n" + TAIL
    merged, counts = merge(text)
    assert counts == dict(mos_before=0, mos_after=0)
    for line in ("X7 a c cap_cmim l=3u w=3u", "R1 a b 1e15", "Cw0 a b 1.5e-16", "Cw1 a vss 2e-17"):
        assert line in merged.splitlines()
    assert merged.splitlines()[-1] == ".ends line"


@pytest.mark.parametrize("text, message", [
    (HEAD + "X0 a c b vss sg13_lv_nmos w=2u l\n" + TAIL, "garbled parameter"),
    (HEAD + "X0 a c b vss sg13_lv_nmos l=0.5u\n" + TAIL, "has no w"),
    (HEAD + "X0 a c b vss sg13_lv_nmos w=2q l=0.5u\n" + TAIL, "not a SPICE number"),
    ("X0 a c b vss sg13_lv_nmos w=2u l=0.5u\n", "no single subcircuit"),
    (HEAD + "X0 a c b vss sg13_lv_nmos w=2u\n+ l=0.5u\n" + TAIL, "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        merge(text)
