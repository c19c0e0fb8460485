# ============================================================================
# test_merge.py  merging of extracted MOS fingers
# ============================================================================

import pytest

from julquad.merge import NetlistError, main, merge, value

FINGERS = """\
* pair, extracted by Magic
.subckt pair a b g vss
C0 a vss 1.5e-15
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X4 a b vss rppd w=1u l=9u m=1 b=0
.ends
"""


def devices(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            rows[fields[0]] = (fields[1:6], {k: value(v) for k, v in parameters.items()})
    return rows


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    rows = devices(merge(FINGERS))
    assert sorted(rows) == ["X0", "X3", "X4"]
    nodes, parameters = rows["X0"]
    assert nodes == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == pytest.approx(6e-6)
    assert parameters["ng"] == 3
    assert parameters["l"] == pytest.approx(0.13e-6)


def test_turned_finger_keeps_its_junctions_on_their_nets():
    # X1 has b as its drain, so its source area (0.5p) belongs to a.
    _, parameters = devices(merge(FINGERS))["X0"]
    assert parameters["ad"] == pytest.approx(0.38e-12 + 0.5e-12 + 0.38e-12)
    assert parameters["as"] == pytest.approx(0.5e-12 + 0.38e-12 + 0.5e-12)
    assert parameters["pd"] == pytest.approx((2.38 + 3 + 2.38) * 1e-6)


def test_other_length_stays_apart_and_capacitors_stay():
    text = merge(FINGERS)
    _, parameters = devices(text)["X3"]
    assert parameters["ng"] == 1
    assert parameters["l"] == pytest.approx(0.5e-6)
    assert "C0 a vss 1.5e-15" in text
    assert "X4 a b vss rppd w=1u l=9u m=1 b=0" in text
    assert text.index("X3") < text.index(".ends")


def test_suffixes():
    assert value("0.1399n") == pytest.approx(1.399e-10)
    assert value("0.84932m") == pytest.approx(8.4932e-4)
    assert value("2MEG") == pytest.approx(2e6)
    assert value("3e-15") == pytest.approx(3e-15)


# ----------------------------------------------------------------------------
# Refused netlists
# ----------------------------------------------------------------------------

def test_garbled_device_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace("w=2u l=0.5u", "w=2x l=0.5u"))


def test_missing_terminal_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace("X3 a g b vss", "X3 a g vss"))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos w=2u l=0.13u\n")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
