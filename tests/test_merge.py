# ============================================================================
# test_merge.py    extracted fingers joined per device
# ============================================================================
import pytest

import merge

FINGERS = """* cell, extracted
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.7p ps=4u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=2u l=0.13u pre_layout=0
X3 a b g vss sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
C0 a vss 1.5e-15
.ends cell"""


def devices(text):
    return {line.split()[0]: line for line in text if line.startswith("X")}


def field(line, name):
    return dict(word.split("=", 1) for word in line.split()[6:])[name]


def test_fingers_of_one_device_join():
    lines = devices(merge.merge(FINGERS.splitlines()))
    assert sorted(lines) == ["X0", "X2", "X3"]
    assert field(lines["X0"], "w") == "4u"
    assert field(lines["X0"], "ng") == "2"


def test_reversed_finger_swaps_its_areas():
    line = devices(merge.merge(FINGERS.splitlines()))["X0"]
    # X1 runs from b to a, so its source area belongs to a (ad of X0)
    assert line.split()[1:4] == ["a", "g", "b"]
    assert field(line, "ad") == "1.2p"
    assert field(line, "as") == "0.4p"
    assert field(line, "pd") == "7u"
    assert field(line, "ps") == "3u"


def test_other_lengths_and_models_stay_apart():
    lines = devices(merge.merge(FINGERS.splitlines()))
    assert field(lines["X2"], "l") == "0.13u" and field(lines["X2"], "ng") == "1"
    assert "sg13_lv_pmos" in lines["X3"]


def test_capacitors_pass_unchanged():
    text = merge.merge(FINGERS.splitlines())
    assert "C0 a vss 1.5e-15" in text
    assert text[-1] == ".ends cell"


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge.merge(["X0 a g b vss sg13_lv_nmos ad=0.5q pd=3u as=0.3p ps=2u w=2u l=0.5u"])


def test_missing_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge.main(str(source), str(tmp_path / "out.spice"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge.main(str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"))
