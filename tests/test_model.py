import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from anstil import model
from anstil import model_bench
from anstil.model_bench import (BenchError, extract, figure, fit_comparator, fit_dac, fit_feedback, fit_noise,
                                fit_open_loop, fit_output_impedance, fit_transfer, main, prepare, read_table, simulate)

CASES = Path(__file__).parent / "cases"
KELVIN_300 = 300 - model.KELVIN
THREE_DB = 10 ** 0.3


def front_end(**changes):
    p = model.Parameters(
        gain=270, pole1=2.5e6, pole2=3e9, zero=-400e6, output_resistance=1300, output_zero=19e6,
        feedback_resistance=5000, feedback_capacitance=200e-15, input_capacitance=470e-15,
        voltage_noise=9e-9, voltage_noise_corner=4e6, current_noise=1.6e-12, current_noise_corner=0.05e6,
        temperature=27, transfer=(200, -1.6e4, -6.4e6), output_mean=0.745, output_high=0.99,
        dac_step=200e-9, fixed_source=7e-6, offset=0.8e-3)
    return replace(p, **changes)


def one_pole(**changes):
    """An op-amp of one pole and no output impedance."""
    return front_end(pole2=math.inf, zero=math.inf, output_resistance=0.0, **changes)


# TRANSIMPEDANCE AND BANDWIDTH
def test_one_pole_without_capacitance_is_a_single_pole():
    # Zt = A0 Rf / (1 + A0) / (1 + s / (p1 (1 + A0))), and the edge lies 3 dB below the 10 MHz value.
    p = one_pole(gain=1000, pole1=0.2e6, feedback_capacitance=0.0, input_capacitance=0.0)
    pole = 0.2e6 * 1001
    edge = pole * math.sqrt(THREE_DB * (1 + (10e6 / pole) ** 2) - 1)
    assert model.bandwidth(p) == pytest.approx(edge, rel=1e-6)
    assert edge / 1e6 == pytest.approx(200.22, abs=0.01)
    assert abs(model.transimpedance(p, 0.0)) == pytest.approx(5000 * 1000 / 1001, rel=1e-9)


def test_one_pole_with_input_capacitance_is_butterworth():
    # With A = wu / s and Cf = 0, Zt = Rf / (1 + s / wu + s^2 Rf Cin / wu), maximally flat for wu = 1 / (2 Rf Cin),
    # with its edge at f0 = sqrt(2) fu below the low-frequency value.
    resistance, capacitance = 5000, 500e-15
    unity = 1 / (2 * resistance * capacitance) / (2 * math.pi)
    p = one_pole(gain=1e7, pole1=unity / 1e7, feedback_resistance=resistance, feedback_capacitance=0.0,
                 input_capacitance=capacitance)
    natural = math.sqrt(2) * unity
    edge = natural * (THREE_DB * (1 + (10e6 / natural) ** 4) - 1) ** 0.25
    assert model.bandwidth(p) == pytest.approx(edge, rel=1e-4)
    assert natural / 1e6 == pytest.approx(45.02, abs=0.01)


def test_output_resistance_lowers_the_low_frequency_transimpedance():
    p = front_end(output_resistance=2000.0)
    assert abs(model.transimpedance(p, 1.0)) == pytest.approx((270 * 5000 - 2000) / 271, rel=1e-6)


def test_feedback_capacitance_narrows_the_band():
    assert model.bandwidth(front_end(feedback_capacitance=250e-15)) < model.bandwidth(front_end())


# NOISE
def test_rf_thermal_noise():
    p = front_end(voltage_noise=0.0, current_noise=0.0, temperature=KELVIN_300)
    assert model.input_noise(p, 10e6) == pytest.approx(1.82e-12, rel=2e-3)
    assert model.input_noise_rms(p) == pytest.approx(1.8198e-12 * math.sqrt(119e6), rel=1e-3)


def test_voltage_noise_across_the_input_capacitance():
    # With Rf out of the way, en sees 2 pi f (Cin + Cf): 8 nV/rtHz and 700 fF give 3.52 pA/rtHz at 100 MHz.
    p = front_end(feedback_resistance=1e15, voltage_noise=8e-9, voltage_noise_corner=0.0, current_noise=0.0,
                  input_capacitance=500e-15)
    assert model.input_noise(p, 100e6) == pytest.approx(3.519e-12, rel=1e-3)


def test_noise_corner():
    p = front_end()
    assert model.voltage_noise(p, 4e6) == pytest.approx(math.sqrt(2) * 9e-9)
    assert model.current_noise(p, 1e9) == pytest.approx(1.6e-12, rel=1e-4)


# DISTORTION
def test_pure_cubic_open_loop_against_textbook():
    a1, a3, amplitude = 200.0, -6e6, 0.5e-3
    second, third = model.harmonics((a1, 0.0, a3), a1 * amplitude, 0.0)
    assert second == 0
    assert third == pytest.approx(abs(a3) * amplitude ** 2 / (4 * a1))


def test_pure_square_open_loop_against_textbook():
    a1, a2, amplitude = 200.0, -1.6e4, 0.5e-3
    second, _ = model.harmonics((a1, a2, 0.0), a1 * amplitude, 0.0)
    assert second == pytest.approx(abs(a2) * amplitude / (2 * a1))


def closed_loop_spectrum(transfer, feedback, swing, points=256):
    """Harmonic ratios of the output of y = a1 e + a2 e^2 + a3 e^3, e = x - f y, solved by Newton at each sample."""
    a1, a2, a3 = transfer
    gain = a1 / (1 + a1 * feedback)
    phase = 2 * np.pi * np.arange(points) / points
    drive = swing / gain * np.cos(phase)
    output = gain * drive
    for _ in range(50):
        error = drive - feedback * output
        residual = a1 * error + a2 * error ** 2 + a3 * error ** 3 - output
        slope = -feedback * (a1 + 2 * a2 * error + 3 * a3 * error ** 2) - 1
        output = output - residual / slope
    spectrum = np.abs(np.fft.rfft(output)) * 2 / points
    return spectrum[2] / spectrum[1], spectrum[3] / spectrum[1]


@pytest.mark.parametrize("transfer", [(200.0, -1.6e4, -6.4e6), (200.0, 1.6e4, 6.4e6), (200.0, -4e4, 2e6)])
def test_closed_loop_harmonics_against_a_solved_loop(transfer):
    feedback, swing = 0.3, 0.02
    second, third = model.harmonics(transfer, swing, transfer[0] * feedback)
    solved_second, solved_third = closed_loop_spectrum(transfer, feedback, swing)
    assert second == pytest.approx(solved_second, rel=0.01)
    assert third == pytest.approx(solved_third, rel=0.01)


def test_distortion_scales_with_amplitude():
    p = front_end()
    small, large = model.distortion(p, 20e-6), model.distortion(p, 40e-6)
    assert large[0] - small[0] == pytest.approx(6.02, abs=0.01)
    assert large[1] - small[1] == pytest.approx(12.04, abs=0.01)
    assert large[2] > small[2]


def test_distortion_falls_with_loop_gain():
    assert model.distortion(front_end(gain=540, pole1=2.5e6))[0] < model.distortion(front_end())[0] - 5


def test_headroom():
    assert model.headroom(front_end()) == pytest.approx(2 * 0.245 / 5000)


# CALIBRATION
def test_search_finds_the_last_code_below_the_reference():
    # 200 nA steps against 7 uA: 35 steps leave out 0 mV below ref, 36 put it above.
    p = front_end(offset=0.0)
    assert model.search(p, 0.0) == 35
    assert model.search(p, 2e-6) == 25
    assert model.search(front_end(offset=0.5e-3), 0.0) == 34


def test_residue_within_one_step_and_the_comparator_offset():
    for comparator in (-3e-3, 0.0, 0.4e-3, 3e-3):
        for offset in np.linspace(-20e-3, 20e-3, 41):
            p = front_end(offset=offset, comparator_offset=comparator)
            for dark in np.linspace(0, 2e-6, 21):
                assert abs(model.residue(p, dark)) <= p.feedback_resistance * p.dac_step + abs(comparator) + 1e-12


def test_residue_sign_follows_the_comparator_offset():
    step = 5000 * 200e-9
    for dark in np.linspace(0, 2e-6, 11):
        assert model.residue(front_end(comparator_offset=3 * step), dark) > 0
        assert model.residue(front_end(comparator_offset=-3 * step), dark) < 0
        assert model.residue(front_end(comparator_offset=0.0), dark) <= 0


def test_residue_sign_follows_vos_beyond_the_trim_range():
    assert model.search(front_end(offset=60e-3), 0.0) == 0
    assert model.residue(front_end(offset=60e-3), 0.0) > 0
    assert model.search(front_end(offset=-60e-3), 0.0) == 63
    assert model.residue(front_end(offset=-60e-3), 0.0) < 0


def test_parameters_survive_json_with_an_infinite_pole():
    p = one_pole()
    text = json.dumps(p.to_dict())
    assert "Infinity" not in text
    assert model.Parameters.from_dict(json.loads(text)) == p


# FIGURES FROM NGSPICE OUTPUT
def test_figure_from_saved_ac_log():
    log = (CASES / "model_ac.log").read_text()
    assert figure(log, "bw_mhz") == pytest.approx(203.603)
    assert figure(log, "zt_db") == pytest.approx(73.94412)


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="unreadable"):
        figure((CASES / "model_ac_garbled.log").read_text(), "bw_mhz")


def test_missing_figure_fails():
    log = (CASES / "model_ac.log").read_text().replace("bw_mhz", "bandwidth")
    with pytest.raises(BenchError, match="no bw_mhz"):
        figure(log, "bw_mhz")


def test_dac_step_from_saved_sweep():
    code, (current,) = read_table(CASES / "model_dac_transfer.txt", 1, False)
    step, source = fit_dac(code, current)
    assert step == pytest.approx(209.356e-9, rel=1e-5)
    assert source == pytest.approx(7.6821e-6, rel=1e-5)


def test_cut_table_fails():
    with pytest.raises(BenchError, match="columns"):
        read_table(CASES / "model_dac_transfer_cut.txt", 1, False)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_table(tmp_path / "open_in.txt", 3, True)


def test_table_of_another_width_fails():
    with pytest.raises(BenchError, match="columns"):
        read_table(CASES / "model_dac_transfer.txt", 2, False)


def test_short_dac_sweep_fails():
    code, (current,) = read_table(CASES / "model_dac_transfer.txt", 1, False)
    with pytest.raises(BenchError, match="codes 0 to 63"):
        fit_dac(code[:32], current[:32])


# FITS ON KNOWN ANSWERS
FREQUENCY = np.geomspace(1e3, 10e9, 351)


@pytest.mark.parametrize("zero", [-400e6, 2.6e9])
def test_open_loop_fit_recovers_a_two_pole_gain(zero):
    gain = model.two_pole_gain(FREQUENCY, 270, 2.5e6, 3e9, zero)
    gain0, pole1, pole2, fitted_zero = fit_open_loop(FREQUENCY, gain, 2e9)
    assert (gain0, pole1, pole2, fitted_zero) == pytest.approx((270, 2.5e6, 3e9, zero), rel=1e-4)


def test_open_loop_fit_puts_p2_out_of_reach():
    # One pole and a right-half-plane zero, as the fit reads the op-amp at every corner.
    gain = model.two_pole_gain(FREQUENCY, 270, 2.5e6, math.inf, 2.6e9)
    gain0, pole1, pole2, zero = fit_open_loop(FREQUENCY, gain, 2e9)
    assert (gain0, pole1, zero) == pytest.approx((270, 2.5e6, 2.6e9), rel=1e-6)
    assert pole2 == math.inf


def test_open_loop_fit_holds_p2_at_the_crossover():
    gain = model.two_pole_gain(FREQUENCY, 270, 2.5e6, 1e9, 2.6e9)
    _, _, pole2, _ = fit_open_loop(FREQUENCY, gain, 2e9)
    assert pole2 == pytest.approx(2e9, rel=1e-12)


def test_open_loop_fit_finds_the_doublet_at_the_crossover():
    # A gain shaped as under the Cf fault at cold: p2 out of reach and p2 at the crossover are two minima, and the
    # second, with a left-half-plane zero just below it, is the deeper.
    s = model.laplace(FREQUENCY)
    gain = (250 * (1 + s / (2 * math.pi * 280e6)) * (1 - s / (2 * math.pi * 1.8e9))
            / ((1 + s / (2 * math.pi * 2.7e6)) * (1 + s / (2 * math.pi * 700e6)) ** 2))
    gain0, _, pole2, zero = fit_open_loop(FREQUENCY, gain, 220e6)
    assert gain0 == pytest.approx(250, rel=1e-3)
    assert pole2 == pytest.approx(220e6, rel=1e-12)
    assert zero == pytest.approx(-210.5e6, rel=1e-3)


def test_open_loop_fit_on_too_few_points_fails():
    with pytest.raises(BenchError, match="too few"):
        fit_open_loop(FREQUENCY, model.two_pole_gain(FREQUENCY, 270, 2.5e6, 3e9, 2.6e9), 1.1e3)


def test_open_loop_fit_on_a_garbled_gain_fails():
    gain = model.two_pole_gain(FREQUENCY, 270, 2.5e6, 3e9, 2.6e9)
    gain[40] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        fit_open_loop(FREQUENCY, gain, 2e9)


def test_fit_that_runs_out_of_evaluations_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "FIT_EVALUATIONS", 2)
    with pytest.raises(BenchError, match="did not converge"):
        fit_open_loop(FREQUENCY, model.two_pole_gain(FREQUENCY, 270, 2.5e6, 3e9, 2.6e9), 2e9)


def test_fit_that_cannot_start_fails():
    with pytest.raises(BenchError, match="cannot start"):
        model_bench.least_squares(lambda theta: np.array([math.nan, theta[0]]), np.zeros(1))


def test_output_impedance_fit():
    impedance = model.two_pole_gain(FREQUENCY, 1300, 2.5e6, 3e9, -19e6)
    resistance, zero = fit_output_impedance(FREQUENCY, impedance, 2.5e6, 3e9, 2e9)
    assert resistance == pytest.approx(1300, rel=1e-6)
    assert zero == pytest.approx(19e6, rel=1e-6)


def test_feedback_fit():
    s = model.laplace(FREQUENCY)
    resistance, capacitance = fit_feedback(FREQUENCY, 1 / 5000 + s * 200e-15)
    assert resistance == pytest.approx(5000)
    assert capacitance == pytest.approx(200e-15)


def test_noise_fit():
    frequency = np.geomspace(1e5, 1e9, 81)
    white, corner = fit_noise(frequency, 9e-9 * np.sqrt(1 + 4e6 / frequency))
    assert white == pytest.approx(9e-9)
    assert corner == pytest.approx(4e6)


def synthetic_transfer(slope=200.0, saturation=0.4, center=0.75, shift=-0.2e-3, resistance=5000.0):
    """A tanh output stage: a1 = slope, a2 = 0, a3 = -slope^3 / (3 Vs^2), gain halves at 0.7071 Vs above center."""
    level = np.linspace(-0.995, 0.995, 1201)
    output = center + saturation * level
    error = shift + np.arctanh(level) * saturation / slope
    reference = np.full_like(output, 0.6)
    current = (output - 0.6) / resistance
    return current, reference - error, output, reference


def test_transfer_fit_on_a_tanh_stage():
    current, inverting, output, reference = synthetic_transfer()
    transfer, mean, high, offset = fit_transfer(current, inverting, output, reference, mean_current=(0.75 - 0.6) / 5000)
    assert transfer[0] == pytest.approx(200, rel=1e-4)
    assert abs(transfer[1]) < 1e-3 * 200 ** 2
    assert transfer[2] == pytest.approx(-200 ** 3 / (3 * 0.4 ** 2), rel=0.01)
    assert mean == pytest.approx(0.75)
    assert high == pytest.approx(0.75 + 0.4 * math.sqrt(0.5), abs=1e-3)
    assert offset == pytest.approx(-(-0.2e-3 + math.atanh(-0.15 / 0.4) * 0.4 / 200), rel=1e-4)


def test_transfer_without_its_mean_fails():
    current, inverting, output, reference = synthetic_transfer()
    with pytest.raises(BenchError, match="mean"):
        fit_transfer(current, inverting, output, reference, mean_current=1.0)


def test_comparator_balance():
    difference = np.linspace(-5e-3, 5e-3, 201)
    assert fit_comparator(difference, 0.8 + 4 * (difference - 0.3e-3), np.full(201, 0.8)) == pytest.approx(0.3e-3)
    assert fit_comparator(difference, np.full(201, 0.8), 0.8 + 4 * (difference + 0.3e-3)) == pytest.approx(-0.3e-3)
    with pytest.raises(BenchError, match="0 times"):
        fit_comparator(difference, np.full(201, 0.9), np.full(201, 0.8))


# EXTRACTION OF A KNOWN CIRCUIT
def write_table(path, scale, vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector.real, vector.imag] if np.iscomplexobj(vector) else [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def known_folder(folder, p):
    """The tables that the block decks would write for a linear front end of parameters p."""
    s = model.laplace(FREQUENCY)
    gain = model.open_loop_gain(p, FREQUENCY)
    feedback = 1 / model.feedback_impedance(p, FREQUENCY)
    admittance = feedback + s * p.input_capacitance
    zero = np.zeros_like(s)
    write_table(folder / "open_in.txt", FREQUENCY, [-1 / admittance, gain / admittance, zero])
    write_table(folder / "open_fb.txt", FREQUENCY, [feedback / admittance, zero + 1])
    write_table(folder / "open_out.txt", FREQUENCY, [zero, model.output_impedance(p, FREQUENCY), zero])
    noise = np.geomspace(1e5, 1e9, 81)
    write_table(folder / "open_noise.txt", noise, [model.voltage_noise(p, noise)])
    write_table(folder / "dac_noise.txt", noise, [model.current_noise(p, noise)])
    current, inverting, output, reference = synthetic_transfer()
    keep = current >= -10e-6
    write_table(folder / "transfer.txt", current[keep], [inverting[keep], output[keep], reference[keep]])
    code = np.arange(64.0)
    write_table(folder / "dac_transfer.txt", code, [p.fixed_source - code * p.dac_step])
    difference = np.linspace(-5e-3, 5e-3, 201)
    write_table(folder / "comparator.txt", difference, [0.8 + 4 * difference, np.full(201, 0.8)])


def test_extraction_of_a_known_front_end(tmp_path):
    p = front_end()
    known_folder(tmp_path, p)
    found = extract(tmp_path, 27.0)
    for name in ("gain", "pole1", "pole2", "zero", "output_resistance", "output_zero", "feedback_resistance",
                 "feedback_capacitance", "input_capacitance", "voltage_noise", "voltage_noise_corner", "current_noise",
                 "current_noise_corner", "dac_step", "fixed_source"):
        assert getattr(found, name) == pytest.approx(getattr(p, name), rel=2e-3), name
    assert found.comparator_offset == pytest.approx(0, abs=1e-9)
    assert model.bandwidth(found) == pytest.approx(model.bandwidth(p), rel=0.01)


def test_extraction_with_a_missing_table_fails(tmp_path):
    known_folder(tmp_path, front_end())
    (tmp_path / "open_fb.txt").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        extract(tmp_path, 27.0)


# DECKS AND RUNS
def test_prepare_adds_the_corner_and_makes_includes_absolute(tmp_path):
    text = prepare(Path("benches/model/open_loop.sp"), tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert text[0].startswith("op-amp open loop")
    assert text[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    assert f'.include "{Path("benches/supply.spice").resolve()}"' in text


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\nop\nprint v(b)\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        simulate(deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        main()
    assert "model:" in str(stop.value)
