import pytest

from anstil.extend_saturation import POINTS, deck, margins
from anstil.saturation import devices, least
from anstil.spice import NetlistError

FOUND = [
    ("@n.xdut.xblocks.xcore.xm6.nsg13_lv_pmos", "xdut.xblocks.x2"),
    ("@n.xdut.xblocks.xcancel.xmn_sense.nsg13_lv_nmos", "out"),
    ("@n.xdut.xblocks.xcancel.xsw_tail.nsg13_lv_nmos", "xdut.xblocks.cancel_on"),
]


def log(crest_sense_vds, trough_sense_vds=0.40, skip=None, garble=None):
    """Measures as ngspice prints them: M6 at 0.3 V over 0.2 V, the switch's gate on vdd."""
    rows = {
        "device0_crest_vds": -0.30, "device0_crest_vdss": -0.20, "device0_crest_gate": 0.45,
        "device0_trough_vds": -0.60, "device0_trough_vdss": -0.21, "device0_trough_gate": 0.44,
        "device1_crest_vds": crest_sense_vds, "device1_crest_vdss": 0.08, "device1_crest_gate": 0.84,
        "device1_trough_vds": trough_sense_vds, "device1_trough_vdss": 0.08, "device1_trough_gate": 0.42,
        "device2_crest_vds": 0.0, "device2_crest_vdss": 0.1, "device2_crest_gate": 1.08,
        "device2_trough_vds": 0.0, "device2_trough_vdss": 0.1, "device2_trough_gate": 1.08,
    }
    lines = []
    for name, value in rows.items():
        if name == skip:
            continue
        lines.append(f"{name:<20}=  {'1.2.3' if name == garble else value}")
    return "\n".join(lines)


def test_known_margins_and_switch_left_out():
    measured = margins(log(0.10), FOUND, 1.08)
    assert len(measured) == 2 * len(POINTS)
    worst = least(measured)
    assert worst[1] == "@n.xdut.xblocks.xcancel.xmn_sense.nsg13_lv_nmos"
    assert worst[2] == "crest"
    assert worst[0] == pytest.approx(0.02)


def test_triode_is_negative():
    assert least(margins(log(0.05), FOUND, 1.08))[0] == pytest.approx(-0.03)


def test_worst_point_in_both_orders():
    assert least(margins(log(0.30, trough_sense_vds=0.09), FOUND, 1.08))[2] == "trough"
    assert least(margins(log(0.09, trough_sense_vds=0.30), FOUND, 1.08))[2] == "crest"


def test_missing_value_fails():
    with pytest.raises(NetlistError, match="device1_trough_vdss"):
        margins(log(0.10, skip="device1_trough_vdss"), FOUND, 1.08)


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        margins(log(0.10, garble="device0_crest_gate"), FOUND, 1.08)


def test_only_switches_fails():
    switch_only = log(0.10).replace("device2_", "switch_").replace("device0_", "first_").replace("switch_", "device0_")
    with pytest.raises(NetlistError, match="switch"):
        margins(switch_only, FOUND[2:], 1.08)


def test_deck_reads_each_device_50_ns_after_each_step():
    text = deck("header.spice", "cells.spice", "top.spice", "front.spice", FOUND)
    assert "meas tran device1_crest_vds find @n.xdut.xblocks.xcancel.xmn_sense.nsg13_lv_nmos[vds] at=1.5e-07" in text
    assert "meas tran device1_trough_gate find v(out) at=3e-07" in text
    assert "pwl(0 6e-05 1e-07 6e-05 1.01e-07 0.0001" in text
    assert "+ 2.51e-07 2e-05)" in text


def test_shorted_dummy_left_out_of_mean_cancel():
    cells = (".subckt mean_cancel in sense ref nbias on rssi vdd vss\n"
             "xmn_sense sense_drain sense common vss sg13_lv_nmos w=4u l=2u\n"
             "xdummy sense_drain sense_drain sense_drain vss sg13_lv_nmos w=2u l=2u\n.ends\n"
             ".subckt tia_core in ref out fb nbias en vdd vss\n.ends\n")
    top = (".subckt anstil_analog in out ref cancel_on rssi vdd vss\n"
           "xcore in ref out out nbias cancel_on vdd vss tia_core\n"
           "xcancel in out ref nbias cancel_on rssi vdd vss mean_cancel\n.ends\n")
    bench = "xdut in out ref cancel_on rssi vdd vss anstil_analog\n"
    assert devices(cells, top, bench, ("tia_core", "mean_cancel")) == [
        ("@n.xdut.xcancel.xmn_sense.nsg13_lv_nmos", "out")]
