# ============================================================================
# test_stress.py    terminal-pair voltages of the switch devices
# ============================================================================
import re

import numpy as np
import pytest

import frames
import measure
import stress


def table(**nodes):
    time = np.linspace(0.0, 10e-9, 11)
    result = {"time": time}
    for name, values in nodes.items():
        result[f"v({name})"] = np.asarray(values, dtype=float)
    return result


def ramp(*points):
    return np.interp(np.linspace(0.0, 10.0, 11), [0, 5, 10], points)


def test_known_answer():
    data = table(g=ramp(0.0, 2.0, 0.0), s=ramp(0.0, 0.5, 0.0), d=ramp(0.0, 0.7, 0.0))
    devices = {"x.xs_top_p": {"d": "d", "g": "g", "s": "s", "b": "0"}}
    worst = stress.pair_stress(data, devices, 0.0, 10e-9)
    assert worst["vgs"] == (pytest.approx(1.5), "x.xs_top_p")
    assert worst["vgd"][0] == pytest.approx(1.3)
    assert worst["vds"][0] == pytest.approx(0.2)
    assert worst["vgb"][0] == pytest.approx(2.0)
    figures = stress.figures(worst)
    assert figures["stress_v"] == pytest.approx(1.5)
    assert figures["switch_vgb_v"] == pytest.approx(2.0)


def test_sign_does_not_matter():
    data = table(g=ramp(0.0, -1.4, 0.0), s=ramp(0.0, 0.1, 0.0), d=ramp(0.0, 0.1, 0.0))
    devices = {"x.xk_reset": {"d": "d", "g": "g", "s": "s", "b": "0"}}
    worst = stress.pair_stress(data, devices, 0.0, 10e-9)
    assert worst["vgs"][0] == pytest.approx(1.5)
    assert "vgb" not in worst


def test_worst_device_in_both_orders():
    data = table(g1=ramp(0.0, 1.1, 0.0), g2=ramp(0.0, 1.6, 0.0), n=np.zeros(11))
    low = ("x.xa", {"d": "n", "g": "g1", "s": "0", "b": "0"})
    high = ("x.xb", {"d": "n", "g": "g2", "s": "0", "b": "0"})
    for devices in (dict([low, high]), dict([high, low])):
        worst = stress.pair_stress(data, devices, 0.0, 10e-9)
        assert worst["vgs"] == (pytest.approx(1.6), "x.xb")
        assert stress.figures({**worst, "vgb": (0.0, "")})["stress_v"] == pytest.approx(1.6)


def test_largest_kind_in_both_orders():
    data = table(g=ramp(0.0, 1.0, 0.0), d=ramp(0.0, 2.5, 0.0), s=np.zeros(11))
    devices = {"x.xs_reset": {"d": "d", "g": "g", "s": "s", "b": "0"}}
    worst = stress.pair_stress(data, devices, 0.0, 10e-9)
    assert stress.figures(worst)["stress_v"] == pytest.approx(2.5)
    data = table(g=ramp(0.0, 2.5, 0.0), d=ramp(0.0, 1.0, 0.0), s=np.zeros(11))
    worst = stress.pair_stress(data, devices, 0.0, 10e-9)
    assert stress.figures(worst)["stress_v"] == pytest.approx(2.5)


def test_window_limits_the_search():
    data = table(g=ramp(3.0, 0.5, 0.5), s=np.zeros(11), d=np.zeros(11))
    devices = {"x.xa": {"d": "d", "g": "g", "s": "s", "b": "0"}}
    assert stress.pair_stress(data, devices, 5e-9, 10e-9)["vgs"][0] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        stress.pair_stress(data, devices, 5e-9, 20e-9)


def test_missing_vector_fails():
    data = table(g=np.ones(11), s=np.zeros(11))
    devices = {"x.xa": {"d": "d", "g": "g", "s": "s", "b": "0"}}
    with pytest.raises(measure.MeasureError):
        stress.pair_stress(data, devices, 0.0, 10e-9)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "stress.dat"
    path.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.read_wrdata(path, ["v(a)"])
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_netlist_continuations_and_ports():
    top = "xtop n1 n2 0 cell\n"
    cell = (".subckt cell a b vss\n"
            "* comment\n"
            "xm a g\n"
            "+ b vss sg13_lv_nmos w=1u l=0.13u $ trailing\n"
            ".ends cell\n")
    subcircuits, instances = stress.read_netlist([top, cell])
    nets, prefix, children = stress.flat_nets(subcircuits, instances, ("xtop",))
    nodes, model = children["xm"]
    assert model == "sg13_lv_nmos"
    assert [stress.flat_net(nets, prefix, node) for node in nodes] == ["n1", "xtop.g", "n2", "0"]


def test_switch_devices_of_the_channel():
    devices = stress.switch_devices()
    assert devices["xch.xcore.xarray.xs_top_p"] == {
        "d": "xch.out", "g": "xch.xcore.xarray.g_top_p", "s": "xch.xcore.xarray.tp", "b": "0"}
    assert devices["xch.xcsa.xrs"] == {"d": "pad", "g": "xch.xcsa.gate", "s": "xch.x", "b": "0"}
    for switch in stress.CAPARRAY_SWITCHES:
        names = [label for label in devices if label.endswith("_" + switch)]
        assert len(names) >= 8, switch


def test_deck_saves_every_vector():
    deck = (frames.ROOT / "benches" / "stress.sp").read_text().replace("\n+", " ")
    needed = set(stress.needed_vectors(stress.switch_devices()))
    saved = re.search(r"^\.save (.*)$", deck, flags=re.M).group(1).split()
    written = re.search(r"^wrdata stress\.dat (.*)$", deck, flags=re.M).group(1).split()
    assert set(saved) == needed
    assert set(written) == needed
