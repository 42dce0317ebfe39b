import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from anstil import model, records
from anstil.model_bench import BenchError, prepare, read_table, write_zt_model
from anstil.records import RecordError

CASES = Path(__file__).parent / "cases"


def front_end(**changes):
    p = model.Parameters(
        gain=270, pole1=2.5e6, pole2=math.inf, zero=2.6e9, output_resistance=1300, output_zero=19e6,
        feedback_resistance=5000, feedback_capacitance=200e-15, input_capacitance=470e-15,
        voltage_noise=9e-9, voltage_noise_corner=4e6, current_noise=1.6e-12, current_noise_corner=0.05e6,
        temperature=27, transfer=(200, -1.6e4, -6.4e6), output_mean=0.75, output_high=0.99,
        dac_step=200e-9, fixed_source=7e-6, offset=0.8e-3)
    return replace(p, **changes)


# NUMBERS AND RUN DECKS
@pytest.mark.parametrize("text, value", [("40u", 40e-6), ("1meg", 1e6), ("2.5m", 2.5e-3), ("1e-05", 1e-5),
                                         ("-20.0", -20.0), ("30uA", 30e-6), ("100f", 100e-15), ("2e-06", 2e-6)])
def test_spice_numbers(text, value):
    assert records.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "{mean}"])
def test_garbled_number_fails(text):
    with pytest.raises(RecordError, match="not a SPICE number"):
        records.spice_number(text)


def test_run_deck_settings_take_the_last_parameter():
    settings = records.run_settings(CASES / "records_run.sp")
    assert settings["process"] == "ss"
    assert settings["vdd"] == pytest.approx(1.08)
    assert settings["temp"] == pytest.approx(-20.0)
    assert settings["parameters"]["swing"] == pytest.approx(80e-6)
    assert settings["parameters"]["mean"] == pytest.approx(40e-6)
    assert "peak" not in settings["parameters"]


def test_run_deck_without_its_title_fails():
    with pytest.raises(RecordError, match="title"):
        records.run_settings(CASES / "records_run_untitled.sp")


def test_missing_run_deck_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.run_settings(tmp_path / "run.sp")


def test_corner_of_a_run_folder():
    assert records.corner_of(Path("cold_mean_3e-05_swing_1e-05_temp_-20.0_vdd_1.08"), ("tt", "cold")) == "cold"
    assert records.corner_of(Path("tt"), ("tt", "cold")) == "tt"
    with pytest.raises(RecordError, match="none of the corners"):
        records.corner_of(Path("ttx_swing_1e-05"), ("tt", "cold"))


# PRINTED FIGURES
def test_cal_log_figures():
    found = records.printed((CASES / "records_cal_run.log").read_text(), ("offset_mv", "untrimmed_mv", "trim_code"))
    assert found == {"offset_mv": 3.68151, "untrimmed_mv": -1.55464, "trim_code": 37.0}


def test_garbled_figure_fails():
    with pytest.raises(RecordError, match="unreadable value"):
        records.printed((CASES / "records_cal_garbled.log").read_text(), ("offset_mv",))


def test_stopped_run_fails():
    with pytest.raises(RecordError, match="ngspice failed"):
        records.printed((CASES / "records_cal_stopped.log").read_text(), ("offset_mv",))


def test_missing_figure_fails():
    with pytest.raises(RecordError, match="printed no done_code"):
        records.printed((CASES / "records_cal_run.log").read_text(), ("offset_mv", "done_code"))


def test_a_figure_printed_twice_must_agree():
    text = (CASES / "records_cal_run.log").read_text().replace("offset_mv           =  3.68151e+00\n", "", 1)
    assert records.printed(text, ("offset_mv",))["offset_mv"] == 3.68151
    with pytest.raises(RecordError, match="printed as"):
        records.printed(text + "offset_mv = -3.68151\n", ("offset_mv",))


def test_missing_cal_log_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.cal_point(tmp_path)


# THD OF A RUN FOLDER
def thd_folder(folder, second, third):
    time = np.arange(0, 600e-9, 50e-12)
    angle = 2 * np.pi * 10e6 * time
    value = 0.75 + 0.1 * np.sin(angle) + second * np.sin(2 * angle) + third * np.sin(3 * angle)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "thd.txt", np.column_stack([time, value]))
    shutil.copy(CASES / "records_run.sp", folder / "run.sp")
    (folder / "run.log").write_text("swing_mv = 2.0e+02\n")
    return folder


@pytest.mark.parametrize("second, third", [(1e-3, 0.1e-3), (0.1e-3, 1e-3)])
def test_thd_of_a_known_tone(tmp_path, second, third):
    hd2, hd3, thd = records.thd_point(thd_folder(tmp_path / "run", second, third))
    assert hd2 == pytest.approx(20 * math.log10(second / 0.1), abs=0.05)
    assert hd3 == pytest.approx(20 * math.log10(third / 0.1), abs=0.05)
    assert thd == pytest.approx(20 * math.log10(math.hypot(second, third) / 0.1), abs=0.05)


def test_garbled_waveform_fails(tmp_path):
    folder = thd_folder(tmp_path / "run", 1e-3, 0)
    shutil.copy(CASES / "garbled_record.txt", folder / "thd.txt")
    with pytest.raises(RecordError, match="not a number"):
        records.thd_point(folder)


def test_thd_run_that_stopped_fails(tmp_path):
    folder = thd_folder(tmp_path / "run", 1e-3, 0)
    shutil.copy(CASES / "records_cal_stopped.log", folder / "run.log")
    with pytest.raises(RecordError, match="Timestep too small"):
        records.thd_point(folder)


# MODEL RANGE AND DISTORTION
@pytest.mark.parametrize("swing, mean", [(10e-6, 30e-6), (60e-6, 30e-6), (80e-6, 40e-6), (100e-6, 50e-6)])
def test_mean_follows_a_large_swing(swing, mean):
    assert records.tone_mean(swing) == pytest.approx(mean)


def test_range_end_with_the_mean_following():
    # 0.24 V of headroom on 5 kohm is 96 uA p-p at 30 uA; past 60 uA the upper peak is the swing itself.
    assert records.range_end(front_end()) == pytest.approx(30e-6 + 48e-6)
    assert records.range_end(front_end(output_high=0.85)) == pytest.approx(40e-6)


def tanh_table(slope=200.0, saturation=0.4, center=0.75, resistance=5000.0):
    level = np.linspace(-0.995, 0.995, 1201)
    output = center + saturation * level
    error = np.arctanh(level) * saturation / slope
    reference = np.full_like(output, 0.6)
    return (output - 0.6) / resistance, (reference - error, output, reference)


def test_model_at_the_tone_mean_is_the_fitted_one():
    p = front_end()
    assert records.at_mean(p, tanh_table(), model.TONE_MEAN) is p


def test_model_about_a_higher_mean():
    # At 40 uA the tanh stage sits at 0.8 V, t = 0.05 / 0.4 along its swing: a1 = 200 (1 - t^2), a2 = -a1 200 t / Vs.
    p = front_end()
    moved = records.at_mean(p, tanh_table(), 40e-6)
    t = 0.05 / 0.4
    assert moved.output_mean == pytest.approx(0.8, abs=1e-6)
    assert moved.transfer[0] == pytest.approx(200 * (1 - t ** 2), rel=1e-3)
    assert moved.transfer[1] == pytest.approx(-200 ** 2 / 0.4 * t * (1 - t ** 2), rel=1e-2)
    assert moved.gain == pytest.approx(270 * (1 - t ** 2), rel=1e-3)


def test_model_distortion_grows_with_swing():
    p, table = front_end(), tanh_table()
    small, large = records.model_distortion(p, table, 20e-6), records.model_distortion(p, table, 40e-6)
    assert large[0] - small[0] == pytest.approx(6.02, abs=0.01)
    assert records.model_distortion(p, table, 80e-6)[2] > large[2]


def test_crossing_in_log_swing():
    swings, levels = [10e-6, 20e-6, 40e-6], [-60.0, -50.0, -40.0]
    assert records.crossing(swings, levels, -45) == pytest.approx(math.sqrt(20e-6 * 40e-6))
    assert records.crossing(swings, levels, -50) == pytest.approx(20e-6)
    assert records.crossing(swings, levels, -30) is None
    assert records.crossing([10e-6, 20e-6], [-40.0, -60.0], -50) is None


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0], -3.0), ([1.0, -3.0], -3.0),
                                           ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_largest_residue_in_both_orders(values, worst):
    assert records.largest(values) == worst


def test_largest_of_nothing_fails():
    with pytest.raises(RecordError):
        records.largest([])


# RECORD FILES
def test_record_round_trip(tmp_path):
    header = records.header_lines("calibration", ["model: fitted"], ["signoff sim x"], ["one note"])
    rows = [dict(corner="tt", offset_mv="0.5", status="ok"), records.failed("no run", corner="cold")]
    count = records.write_record(tmp_path / "record.csv", header, ["corner", "offset_mv", "status", "reason"], rows)
    assert count == 1
    found, body = records.read_record(tmp_path / "record.csv")
    assert found["made by"] == ["make calibration"]
    assert found["ran"] == ["signoff sim x"]
    assert body[1] == {"corner": "cold", "offset_mv": "", "status": "failed", "reason": "no run"}


def test_record_without_header_fails(tmp_path):
    (tmp_path / "record.csv").write_text("corner,status\ntt,ok\n")
    with pytest.raises(RecordError, match="made by"):
        records.read_record(tmp_path / "record.csv")


# SIGN-OFF SAMPLES
def test_signoff_samples():
    samples = records.signoff_samples(CASES / "records_values.csv")
    assert samples == {("tt", 0.0, 1): -1.55464, ("tt", 0.0, 2): -1.65453, ("tt", 2e-6, 1): 8.44167,
                       ("tt", 2e-6, 2): 8.35997}


def test_garbled_signoff_samples_fail():
    with pytest.raises(RecordError, match="unreadable place"):
        records.signoff_samples(CASES / "records_values_garbled.csv")


def signoff_folder(folder):
    (folder / "spec" / "cal" / "tt_idark_0_sample_1").mkdir(parents=True)
    shutil.copy(CASES / "records_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "records_cal_run.log", folder / "spec" / "cal" / "tt_idark_0_sample_1" / "run.log")
    (folder / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN", "inputs": {}}))
    return folder


def test_signoff_values_keep_the_missing_samples(tmp_path):
    folder = signoff_folder(tmp_path / "anstil")
    assert records.signoff_values(folder, tmp_path / "values.csv") == 3
    header, rows = records.read_record(tmp_path / "values.csv")
    assert header["made by"] == ["make signoff_record"]
    assert "verdict OPEN" in header["ran"][0]
    first = rows[0]
    assert (first["untrimmed_mv"], first["trimmed_mv"], first["code"], first["status"]) == ("-1.5546", "3.6815", "37", "ok")
    assert [row["status"] for row in rows[1:]] == ["failed"] * 3
    assert "cannot read" in rows[1]["reason"]


def test_signoff_log_of_another_run_fails(tmp_path):
    folder = signoff_folder(tmp_path / "anstil")
    log = folder / "spec" / "cal" / "tt_idark_0_sample_1" / "run.log"
    log.write_text(log.read_text().replace("-1.55464e+00", "-2.55464e+00"))
    records.signoff_values(folder, tmp_path / "values.csv")
    _, rows = records.read_record(tmp_path / "values.csv")
    assert rows[0]["status"] == "failed" and "another run" in rows[0]["reason"]


def test_signoff_values_without_a_run_fail(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.signoff_values(tmp_path, tmp_path / "values.csv")


# WHOLE RECORDS FROM RUN FOLDERS
def model_folder(records_folder, corner, p, vdd=1.2, temp=27.0, name=None, out="model"):
    folder = records_folder / out / "spec" / "model" / (name or corner)
    folder.mkdir(parents=True)
    record = {"corner": corner, "vdd": str(vdd), "temp": temp, "parameters": p.to_dict(), "figures": {}}
    (folder / "model_parameters.json").write_text(json.dumps(record))
    current, (inverting, output, reference) = tanh_table()
    np.savetxt(folder / "transfer.txt", np.column_stack([current, inverting, current, output, current, reference]))
    return folder


def test_calibration_record(tmp_path):
    p = front_end()
    model_folder(tmp_path, "tt", p)
    run = tmp_path / "cal" / "spec" / "cal" / "tt_idark_0"
    run.mkdir(parents=True)
    shutil.copy(CASES / "records_cal_run.log", run / "run.log")
    (run / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.param idark=0\n")
    assert records.calibration(tmp_path, tmp_path / "calibration.csv", ["signoff sim"]) == 3 + 4
    _, rows = records.read_record(tmp_path / "calibration.csv")
    fitted = [row for row in rows if row["view"] == "model" and row["status"] == "ok"]
    assert len(fitted) == records.MODEL_DARK_POINTS
    assert float(fitted[-1]["dark_ua"]) == pytest.approx(2.0)
    assert float(fitted[0]["offset_mv"]) == pytest.approx(model.residue(p, 0) * 1e3, abs=1e-4)
    measured = [row for row in rows if row["view"] == "extracted with the logic" and row["status"] == "ok"]
    assert len(measured) == 1
    assert float(measured[0]["offset_mv"]) == pytest.approx(3.68151, abs=1e-4)
    assert float(measured[0]["offset_difference_mv"]) == pytest.approx(3.68151 - model.residue(p, 0) * 1e3, abs=1e-3)
    missing = [row for row in rows if row["view"] == "extracted with the logic" and row["status"] == "failed"]
    assert sorted(row["dark_ua"] for row in missing) == ["0.500", "1.000", "1.500", "2.000"]


def test_dynamic_range_record(tmp_path):
    p = front_end()
    model_folder(tmp_path, "tt", p)
    model_folder(tmp_path, "tt", p, vdd=1.08, temp=-20.0, name="tt_temp_-20.0_vdd_1.08", out="model_low")
    run = thd_folder(tmp_path / "thd_mean_40u" / "spec" / "thd" / "tt_mean_4e-05_swing_8e-05_temp_-20.0_vdd_1.08",
                     1e-3, 0.1e-3)
    count = records.dynamic_range(tmp_path, tmp_path / "dynamic_range.csv", [])
    _, rows = records.read_record(tmp_path / "dynamic_range.csv")
    lines = [row for row in rows if row["view"] == "model" and row["status"] == "ok"]
    assert {(row["vdd_v"], row["temp_c"]) for row in lines} == {("1.2", "27.0"), ("1.08", "-20.0")}
    assert float(lines[0]["swing_ua"]) == pytest.approx(1.0)
    assert max(float(row["swing_ua"]) for row in lines) == pytest.approx(78.0, abs=1e-3)
    point = [row for row in rows if row["run"] == str(run)][0]
    assert point["status"] == "ok" and point["headroom"] == "beyond"
    assert float(point["mean_ua"]) == pytest.approx(40.0)
    assert float(point["thd_dbc"]) == pytest.approx(20 * math.log10(math.hypot(1e-3, 0.1e-3) / 0.1), abs=0.05)
    assert float(point["model_thd_dbc"]) == pytest.approx(records.model_distortion(p, tanh_table(), 80e-6)[2], abs=0.01)
    # slow, cold and fast have no model, and 14 of the 15 transistor points (tt, slow, cold) have no run
    assert count == 3 + 14


def test_zt_curves_and_model_curve(tmp_path):
    p = front_end()
    folder = model_folder(tmp_path, "tt", p)
    frequency = np.geomspace(1e5, 2e9, 431)
    zt = model.transimpedance(p, frequency) * 1.01
    np.savetxt(folder / "zt_transistor.txt", np.column_stack([frequency, zt.real, zt.imag]))
    write_zt_model(folder, p)
    written, (fitted,) = read_table(folder / "zt_model.txt", 1, True)
    assert np.allclose(fitted, zt / 1.01, rtol=1e-6)
    assert records.zt_curves(tmp_path, tmp_path / "zt.csv", []) == 3
    _, rows = records.read_record(tmp_path / "zt.csv")
    ok = [row for row in rows if row["status"] == "ok"]
    assert 80 <= len(ok) <= 90
    assert float(ok[0]["transistor_zt_dbohm"]) - float(ok[0]["model_zt_dbohm"]) == pytest.approx(0.086, abs=0.001)


# DECK ENDINGS FOR THE CURVES
def test_deck_ending_goes_before_endc(tmp_path):
    text = prepare(Path("benches/ac.sp"), tmp_path / "header.spice", tmp_path / "cells.spice",
                   ["wrdata zt_transistor.txt v(out)"]).splitlines()
    assert text[text.index(".endc") - 1] == "wrdata zt_transistor.txt v(out)"
    assert text.count("wrdata zt_transistor.txt v(out)") == 1


def test_deck_without_control_block_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(BenchError, match="no control block"):
        prepare(deck, tmp_path / "header.spice", tmp_path / "cells.spice", ["wrdata x v(a)"])


# NOISE SPLIT
FLAT_CORE = """.subckt tia_core in ref out fb nbias vdd vss
X3 n2 fb vss rppd l=6.18u w=2u
X9 vss vss vss rppd l=6.18u w=2u
X1 n1 in vss rppd l=6.18u w=2u
X4 miller x2 vss rppd l=15u w=0.5u
X7 n1 n2 vss rppd l=6.18u w=2u
.ends
"""
DRAWN_DAC = """.subckt trim_dac out code0 pbias dbias vdd vss
xunit out dbias vss trim_unit
.ends trim_dac
"""


def test_feedback_strips_run_from_in_to_fb():
    assert records.feedback_strips(FLAT_CORE) == [f"n.xdut.xblocks.xcore.{name}.nr1" for name in ("x1", "x7", "x3")]


def test_feedback_strips_below_the_schematic_levels():
    text = (".subckt tia_core in ref out fb nbias vdd vss\nxopamp in ref out nbias vdd vss tia_opamp\n"
            "xfeedback in fb vss tia_feedback\n.ends\n" + Path("cells/tia_feedback.spice").read_text())
    strips = records.feedback_strips(text)
    assert strips[0] == "n.xdut.xblocks.xcore.xfeedback.xr1.nr1" and len(strips) == 6


def test_broken_feedback_chain_fails():
    with pytest.raises(records.NetlistError, match="strips of Rf at n2"):
        records.feedback_strips(FLAT_CORE.replace("X3 n2 fb", "X3 n5 fb"))


def test_noiseless_dac_takes_the_ports():
    text = records.with_dac(DRAWN_DAC, "idac out vss dc 1u")
    assert ".subckt trim_dac_source out code0 pbias dbias vdd vss" in text and ".ends trim_dac_source" in text
    assert text.endswith(".subckt trim_dac out code0 pbias dbias vdd vss\nidac out vss dc 1u\n.ends\n")


# COMMAND LINE
def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        records.main(["signoff_values", str(tmp_path / "absent"), "--out", str(tmp_path / "values.csv")])
    assert "records:" in str(stop.value)


def test_failed_rows_fail_the_command(tmp_path):
    with pytest.raises(SystemExit) as stop:
        records.main(["calibration", str(tmp_path), "--out", str(tmp_path / "calibration.csv")])
    assert "failed rows" in str(stop.value)
    assert (tmp_path / "calibration.csv").exists()


def test_curves_need_two_files(tmp_path):
    with pytest.raises(SystemExit) as stop:
        records.main(["curves", str(tmp_path), "--out", str(tmp_path / "zt.csv")])
    assert stop.value.code != 0


# MODEL RUNS
def test_model_run_reads_its_parameters(tmp_path):
    folder = model_folder(tmp_path, "cold", front_end(gain=300.0), vdd=1.08, temp=-20.0)
    p, record = records.model_run(folder)
    assert p.gain == 300.0 and math.isinf(p.pole2)
    assert (record["corner"], record["vdd"]) == ("cold", "1.08")


def test_model_run_without_parameters_gives_its_reason(tmp_path):
    (tmp_path / "command.log").write_text("open loop: A0 48.69 dB\nmodel: ngspice failed on transfer.sp\n")
    with pytest.raises(RecordError, match="ngspice failed on transfer.sp"):
        records.model_run(tmp_path)


def test_garbled_model_parameters_fail(tmp_path):
    (tmp_path / "model_parameters.json").write_text('{"corner": "tt", "parameters": {"gain": 270}}')
    with pytest.raises(RecordError, match="unreadable parameters"):
        records.model_run(tmp_path)


# RANGE MODE CURVE
def mode_run(tmp_path, corner, text):
    folder = tmp_path / "mode_curve" / "spec" / "mode_curve" / corner
    folder.mkdir(parents=True)
    (folder / "mode_curve.txt").write_text(text)


def mode_sweep(rssi_per_amp=0.1):
    lines = []
    for k in range(41):
        current = k * 2.5e-6
        lines.append(f" {current:.6e}  {rssi_per_amp * current:.6e}  {current:.6e}  {0.028 if k else -0.002:.6e}")
    return "\n".join(lines) + "\n"


def test_mode_curve_known_rows(tmp_path):
    from anstil.records import MODE_CORNERS, mode_curve, read_record
    for corner in MODE_CORNERS:
        mode_run(tmp_path, corner, mode_sweep())
    out = tmp_path / "mode_curve.csv"
    assert mode_curve(tmp_path, out, ["signoff sim ..."]) == 0
    header, rows = read_record(out)
    last = [row for row in rows if row["corner"] == "cold"][-1]
    assert (last["mean_ua"], last["rssi_ua"], last["out_above_ref_mv"]) == ("100.00", "10.0000", "28.000")
    assert [row for row in rows if row["corner"] == "tt"][0]["out_above_ref_mv"] == "-2.000"


def test_mode_curve_missing_run_fails_its_corner(tmp_path):
    from anstil.records import mode_curve, read_record
    for corner in ("tt", "slow", "cold"):
        mode_run(tmp_path, corner, mode_sweep())
    out = tmp_path / "mode_curve.csv"
    assert mode_curve(tmp_path, out, []) == 1
    _, rows = read_record(out)
    assert [row["corner"] for row in rows if row["status"] == "failed"] == ["fast"]


def test_mode_curve_garbled_or_short_sweep_fails(tmp_path):
    from anstil.records import mode_curve
    mode_run(tmp_path, "tt", mode_sweep().replace("2.500000e-06", "2.5e-0x", 1))
    mode_run(tmp_path, "slow", "\n".join(mode_sweep().splitlines()[:20]) + "\n")
    mode_run(tmp_path, "cold", mode_sweep())
    mode_run(tmp_path, "fast", mode_sweep())
    assert mode_curve(tmp_path, tmp_path / "mode_curve.csv", []) == 2
