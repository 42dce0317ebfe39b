from pathlib import Path

import pytest

from anstil.saturation import PHOTOCURRENTS, devices, least, margins
from anstil.spice import NetlistError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def found():
    return devices(read("saturation_cells.spice"), read("saturation_top.spice"), read("saturation_bench.spice"))


def log(rows):
    lines = []
    for point in range(len(PHOTOCURRENTS)):
        lines.append(f"point {point}")
        lines += [f"{name} = {value}" for name, value in rows]
    return "\n".join(lines)


def test_devices_below_checked_cells_with_flattened_gate_nets():
    # xdummy has its drain and source on vss, so it is left out.
    assert found() == [
        ("@n.xdut.xbias.xdiode.nsg13_lv_nmos", "xdut.nbias"),
        ("@n.xdut.xcore.xopamp.xm1.nsg13_lv_nmos", "in"),
        ("@n.xdut.xcore.xopamp.xtail.nsg13_lv_nmos", "xdut.nbias"),
        ("@n.xdut.xdac.xswitch.nsg13_lv_nmos", "vdd"),
        ("@n.xdut.xdac.xunit.nsg13_lv_nmos", "xdut.dbias"),
    ]


def rows(tail_vds):
    return [
        ("@n.xdut.xbias.xdiode.nsg13_lv_nmos[vds]", 0.30), ("@n.xdut.xbias.xdiode.nsg13_lv_nmos[vdss]", 0.13),
        ("v(xdut.nbias)", 0.30),
        ("@n.xdut.xcore.xopamp.xm1.nsg13_lv_nmos[vds]", 0.50), ("@n.xdut.xcore.xopamp.xm1.nsg13_lv_nmos[vdss]", 0.12),
        ("v(in)", 0.60),
        ("@n.xdut.xcore.xopamp.xtail.nsg13_lv_nmos[vds]", tail_vds), ("@n.xdut.xcore.xopamp.xtail.nsg13_lv_nmos[vdss]", 0.13),
        ("@n.xdut.xcore.xopamp.xdummy.nsg13_lv_nmos[vds]", 0.0), ("@n.xdut.xcore.xopamp.xdummy.nsg13_lv_nmos[vdss]", 0.1),
        ("v(vss)", 0.0),
        ("@n.xdut.xdac.xswitch.nsg13_lv_nmos[vds]", 0.002), ("@n.xdut.xdac.xswitch.nsg13_lv_nmos[vdss]", 0.1),
        ("v(vdd)", 1.08),
        ("@n.xdut.xdac.xunit.nsg13_lv_nmos[vds]", 0.45), ("@n.xdut.xdac.xunit.nsg13_lv_nmos[vdss]", -0.11),
        ("v(xdut.dbias)", 0.35),
    ]


def test_known_margins_and_switches_left_out():
    measured = margins(log(rows(0.10)), found(), 1.08)
    assert len(measured) == 4 * len(PHOTOCURRENTS)
    worst = least(measured)
    assert worst[1] == "@n.xdut.xcore.xopamp.xtail.nsg13_lv_nmos"
    assert worst[0] == pytest.approx(-0.03)
    assert least(margins(log(rows(0.20)), found(), 1.08))[0] == pytest.approx(0.07)


def test_sign_of_vdss_does_not_matter():
    measured = {probe: margin for margin, probe, _ in margins(log(rows(0.2)), found(), 1.08)}
    assert measured["@n.xdut.xdac.xunit.nsg13_lv_nmos"] == pytest.approx(0.34)


def test_least_in_both_orders():
    low, high = (-0.01, "a", 10e-6), (0.03, "b", 50e-6)
    assert least([low, high]) == low
    assert least([high, low]) == low


def test_missing_value_fails():
    broken = [row for row in rows(0.2) if not row[0].endswith("xtail.nsg13_lv_nmos[vdss]")]
    with pytest.raises(NetlistError, match="xtail"):
        margins(log(broken), found(), 1.08)


def test_garbled_value_fails():
    garbled = [(name, "nan(") if name == "v(in)" else (name, value) for name, value in rows(0.2)]
    with pytest.raises(NetlistError, match="unreadable"):
        margins(log(garbled), found(), 1.08)


def test_unknown_subcircuit_fails():
    cells = read("saturation_cells.spice").replace(".subckt tia_feedback ", ".subckt tia_feedback_renamed ")
    with pytest.raises(NetlistError, match="tia_feedback, which no file defines"):
        devices(cells, read("saturation_top.spice"), read("saturation_bench.spice"))


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit anstil_analog"):
        devices(read("saturation_cells.spice"), "", read("saturation_bench.spice"))


def test_bench_without_the_front_end_fails():
    with pytest.raises(NetlistError, match="0 instances"):
        devices(read("saturation_cells.spice"), read("saturation_top.spice"), "vsupply vdd 0 1.08\n")
