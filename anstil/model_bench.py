import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from anstil import model

DECKS = Path("benches/model")
BLOCK_DECKS = ("open_loop.sp", "transfer.sp", "trim_dac.sp", "comparator.sp")
FRONT_END_AC = Path("benches/ac.sp")
RESISTANCE_BAND = 100e3  # Rf is read below this frequency
CAPACITANCE_BAND = (10e6, 1e9)  # Cf and Cin are read here, about the band edge
NOISE_FIT_BAND = (1e6, 120e6)
TRANSFER_WINDOW = 0.12  # V either side of the tone's mean output
TRANSFER_ORDER = 5
FIT_TOLERANCE = 1e-12  # of the cost, the step and the gradient
FIT_EVALUATIONS = 1000  # trial points of one fit, finite differences aside
FIT_POINTS = 8  # least frequencies in a fit band, two a parameter
ZT_TRANSISTOR = "zt_transistor.txt"
ZT_MODEL = "zt_model.txt"


class BenchError(RuntimeError):
    pass


# DECKS
def prepare(deck, header, netlist, ending=()):
    """The deck with the corner's header and the cells' netlist after its title, and its own includes made absolute.

    ending, lines such as a wrdata, goes at the end of the deck's control block.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        include = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if include:
            line = f'.include "{(Path(deck).parent / include[1]).resolve()}"'
        if ending and line.strip().lower() == ".endc":
            text += list(ending)
            ending = ()
        text.append(line)
    if ending:
        raise BenchError(f"{deck} has no control block to end with {ending[0]!r}")
    return "\n".join(text) + "\n"


def failures(log):
    return [line.strip() for line in log.splitlines()
            if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line or "aborted" in line]


def simulate(deck, folder, header, netlist, ending=()):
    name = Path(deck).name
    (folder / name).write_text(prepare(deck, header, netlist, ending))
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    errors = failures(log)
    if run.returncode or errors:
        reason = errors[0] if errors else f"exit code {run.returncode}"
        raise BenchError(f"ngspice failed on {name} in {folder}: {reason}")
    return log


def figures(log):
    """The last value printed under each name as "name = number"."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"unreadable value in line {line.strip()!r}") from None
    return found


def figure(log, name):
    found = figures(log)
    if name not in found:
        raise BenchError(f"ngspice printed no {name}")
    return found[name]


def read_table(path, vectors, complex_values):
    """Scale and vectors of a wrdata file, which repeats the scale before each vector."""
    width = 3 if complex_values else 2
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != width * vectors:
            raise BenchError(f"{path}:{number}: {len(row)} columns, {width * vectors} expected")
        rows.append(row)
    if len(rows) < 8:
        raise BenchError(f"{path}: {len(rows)} rows, too few")
    table = np.array(rows)
    scale = table[:, 0]
    if np.any(table[:, ::width] != scale[:, None]):
        raise BenchError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise BenchError(f"{path}: the scale does not rise")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    if complex_values:
        values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    else:
        values = [table[:, 2 * k + 1] for k in range(vectors)]
    return scale, values


# FITS
def least_squares(residual, start, bounds=(-np.inf, np.inf)):
    """theta and cost of the least squares of a real residual vector over theta, held within bounds (lower, upper).

    The Jacobian is taken by finite differences, inwards at a bound. A fit that stops at its count of evaluations
    before it converges fails.
    """
    lower, upper = (np.broadcast_to(np.asarray(bound, dtype=float), np.shape(start)) for bound in bounds)
    try:
        fit = optimize.least_squares(residual, start, bounds=(lower, upper), method="trf", x_scale="jac",
                                     ftol=FIT_TOLERANCE, xtol=FIT_TOLERANCE, gtol=FIT_TOLERANCE,
                                     max_nfev=FIT_EVALUATIONS)
    except ValueError as error:
        raise BenchError(f"the fit cannot start: {error}") from None
    if not fit.success:
        raise BenchError(f"the fit did not converge: {fit.message}")
    # The solver stays strictly inside its bounds; a parameter that it holds at one is put on it.
    theta = np.where(fit.active_mask < 0, lower, np.where(fit.active_mask > 0, upper, fit.x))
    final = residual(theta)
    return theta, final @ final


def complex_log_residual(fitted, measured):
    ratio = np.log(fitted / measured)
    return np.concatenate([ratio.real, ratio.imag])


def fit_feedback(frequency, admittance):
    """Rf from the conductance at low frequency, Cf from the susceptance up to the band edge."""
    low = frequency <= RESISTANCE_BAND
    band = (frequency >= CAPACITANCE_BAND[0]) & (frequency <= CAPACITANCE_BAND[1])
    if not low.any() or not band.any():
        raise BenchError("the feedback admittance does not cover its fit bands")
    resistance = 1 / np.mean(admittance[low].real)
    capacitance = np.mean(admittance[band].imag / (2 * np.pi * frequency[band]))
    if not (resistance > 0 and capacitance > 0):
        raise BenchError(f"feedback fit gives Rf {resistance:g} ohm, Cf {capacitance:g} F")
    return resistance, capacitance


def fit_input_capacitance(frequency, admittance):
    """Cin from the susceptance about the band edge. Below a few MHz the pair's tail follows in, and Cin reads lower."""
    band = (frequency >= CAPACITANCE_BAND[0]) & (frequency <= CAPACITANCE_BAND[1])
    if not band.any():
        raise BenchError("the input admittance does not cover its fit band")
    capacitance = np.mean(admittance[band].imag / (2 * np.pi * frequency[band]))
    if not capacitance > 0:
        raise BenchError(f"input capacitance fit gives {capacitance:g} F")
    return capacitance


def two_pole(theta, upper):
    """(A0, p1, p2, z) from log A0, log p1, upper / p2 and 1 GHz / z, so that z passes through infinity."""
    gain, pole1 = np.exp(np.minimum(theta[:2], 700))
    # A reciprocal too small to invert stands for infinity, as zero does.
    with np.errstate(over="ignore"):
        pole2 = upper / theta[2] if theta[2] > 0 else math.inf
        zero = 1e9 / theta[3] if theta[3] else math.inf
    return gain, pole1, pole2, zero


def fit_open_loop(frequency, gain, upper):
    """A0, p1, p2 and z (Hz) of the two-pole gain, fitted in log magnitude and phase from low frequency to upper.

    p2 is held at or above upper, the loop's crossover, where the design puts it. Without that bound the fit
    spends p2 and z on a doublet in the band and leaves out the excess phase that sets the band edge. The fit
    starts with p2 at ten times upper and at upper, each with no zero and with a zero at upper in either half
    plane, and keeps the best: when the loop peaks, p2 out of reach and p2 at upper are two separate minima.
    """
    band = frequency <= upper
    if band.sum() < FIT_POINTS:
        raise BenchError(f"too few open-loop points below {upper:g} Hz")
    if not np.all(np.isfinite(gain) & (gain != 0)):
        raise BenchError("the open-loop gain holds a zero or a value that is not finite")

    def residual(theta):
        return complex_log_residual(model.two_pole_gain(frequency[band], *two_pole(theta, upper)), gain[band])

    low = [math.log(abs(gain[0])), math.log(first_pole_guess(frequency, gain))]
    reach = 1e9 / upper
    bounds = (np.array([-np.inf, -np.inf, 0.0, -np.inf]), np.array([np.inf, np.inf, 1.0, np.inf]))
    starts = [low + [upper / pole2, zero] for pole2 in (10 * upper, upper) for zero in (0.0, reach, -reach)]
    fits = [least_squares(residual, np.array(start), bounds) for start in starts]
    gain0, pole1, pole2, zero = two_pole(min(fits, key=lambda fit: fit[1])[0], upper)
    if not (gain0 > 1 and 0 < pole1 < upper):
        raise BenchError(f"open-loop fit gives A0 {gain0:g}, p1 {pole1:g} Hz")
    return gain0, pole1, pole2, zero


def first_pole_guess(frequency, gain):
    """Frequency where the phase passes -45 degrees."""
    phase = np.unwrap(np.angle(gain))
    below = np.nonzero(phase < -math.pi / 4)[0]
    if not len(below):
        raise BenchError("the open-loop phase never reaches -45 degrees")
    return frequency[below[0]]


def fit_output_impedance(frequency, impedance, pole1, pole2, upper):
    """Ro and zo of Zo = Ro (1 + s/zo) / ((1 + s/p1)(1 + s/p2)), fitted in log magnitude and phase up to upper."""
    band = frequency <= upper
    if band.sum() < FIT_POINTS:
        raise BenchError(f"too few output impedance points below {upper:g} Hz")
    if not np.all(np.isfinite(impedance[band]) & (impedance[band] != 0)):
        raise BenchError("the output impedance holds a zero or a value that is not finite")

    def fitted(theta):
        resistance = math.exp(min(theta[0], 700))
        zero = 1e9 / theta[1] if theta[1] else math.inf
        return model.two_pole_gain(frequency[band], resistance, pole1, pole2, -zero)

    start = np.array([math.log(abs(impedance[0])), 1e9 / (pole1 * abs(impedance[0]) / abs(impedance[band][-1]))])
    theta, _ = least_squares(lambda t: complex_log_residual(fitted(t), impedance[band]), start)
    resistance, zero = math.exp(theta[0]), 1e9 / theta[1] if theta[1] else math.inf
    if not (resistance > 0 and zero > 0):
        raise BenchError(f"output impedance fit gives Ro {resistance:g} ohm, zo {zero:g} Hz")
    return resistance, zero


def fit_noise(frequency, density, band=NOISE_FIT_BAND):
    """White level and corner of density^2 = white^2 (1 + corner / f), least squares in relative power."""
    select = (frequency >= band[0]) & (frequency <= band[1])
    if select.sum() < 4:
        raise BenchError("too few noise points in the fit band")
    power = density[select] ** 2
    columns = np.array([np.ones(select.sum()), 1 / frequency[select]]).T / power[:, None]
    white, flicker = np.linalg.lstsq(columns, np.ones(select.sum()), rcond=None)[0]
    if not white > 0:
        raise BenchError(f"noise fit gives a white power of {white:g}")
    return math.sqrt(white), max(flicker, 0.0) / white


def fit_transfer(current, inverting, output, reference, mean_current=model.TONE_MEAN):
    """(a1, a2, a3), the output at the mean, the output where the gain halves, and the offset at out = ref."""
    error = reference - inverting
    if not (current[0] <= mean_current <= current[-1]):
        raise BenchError("the transfer sweep does not hold the tone's mean")
    output_mean = np.interp(mean_current, current, output)
    error_mean = np.interp(mean_current, current, error)
    near = np.abs(output - output_mean) <= TRANSFER_WINDOW
    if near.sum() < 2 * TRANSFER_ORDER:
        raise BenchError("too few transfer points about the tone's mean")
    # The error is fitted against the output, whose inverse series is better conditioned, and then inverted.
    c = np.polynomial.polynomial.polyfit(output[near] - output_mean, error[near] - error_mean, TRANSFER_ORDER)
    if not c[1] > 0:
        raise BenchError(f"the transfer has a slope of {c[1]:g} V/V about the mean")
    a1 = 1 / c[1]
    a2 = -c[2] / c[1] ** 3
    a3 = (2 * c[2] ** 2 - c[1] * c[3]) / c[1] ** 5
    slope = np.gradient(output, error)
    above = np.nonzero((output > output_mean) & (slope < a1 / 2))[0]
    if not len(above):
        raise BenchError("the gain never halves above the tone's mean within the sweep")
    output_high = output[above[0]]
    gap = output - reference
    crossing = np.nonzero(np.diff(gap > 0))[0]
    if not len(crossing):
        raise BenchError("out never crosses ref in the transfer sweep")
    k = crossing[0]
    share = -gap[k] / (gap[k + 1] - gap[k])
    offset = -(error[k] + share * (error[k + 1] - error[k]))
    return (a1, a2, a3), output_mean, output_high, offset


def fit_dac(code, current):
    """LSB and fixed source from the current that the DAC delivers into its output at codes 0 to 63."""
    expected = np.arange(2 ** model.BITS)
    if len(code) != len(expected) or np.any(np.abs(code - expected) > 1e-6):
        raise BenchError("the DAC sweep does not hold codes 0 to 63")
    step = (current[0] - current[-1]) / expected[-1]
    if not step > 0:
        raise BenchError(f"the DAC step is {step:g} A")
    return step, current[0]


def fit_comparator(difference, plus, minus):
    """Input difference at which the preamplifier's outputs balance."""
    gap = plus - minus
    crossing = np.nonzero(np.diff(gap > 0))[0]
    if len(crossing) != 1:
        raise BenchError(f"the preamplifier's outputs cross {len(crossing)} times in the sweep, not once")
    k = crossing[0]
    return difference[k] - gap[k] * (difference[k + 1] - difference[k]) / (gap[k + 1] - gap[k])


def crossover(frequency, loop):
    below = np.nonzero(np.abs(loop) < 1)[0]
    if not len(below) or below[0] == 0:
        raise BenchError("the loop gain never crosses 0 dB")
    return frequency[below[0]]


# BENCH
def extract(folder, temperature):
    """Model parameters from the tables that the block decks wrote in folder."""
    frequency, (inverting, output, reference) = read_table(folder / "open_in.txt", 3, True)
    fb_frequency, (inverting_fb, feedback_node) = read_table(folder / "open_fb.txt", 2, True)
    out_frequency, (inverting_out, output_out, reference_out) = read_table(folder / "open_out.txt", 3, True)
    if not (np.array_equal(frequency, fb_frequency) and np.array_equal(frequency, out_frequency)):
        raise BenchError("the AC runs of the open loop differ in frequency")

    # OPEN LOOP
    # The gain is taken from in, where the loop drives the op-amp, because the mirror makes it differ from ref's.
    gain = output / (reference - inverting)
    input_admittance = -1 / inverting
    feedback_admittance = input_admittance * inverting_fb / feedback_node
    output_impedance = output_out - gain * (reference_out - inverting_out)
    resistance, capacitance = fit_feedback(frequency, feedback_admittance)
    input_capacitance = fit_input_capacitance(frequency, input_admittance - feedback_admittance)

    # The fit runs up to the crossover of the measured loop, above which the loop no longer sets the response.
    s = model.laplace(frequency)
    loop = gain / (1 + s * input_capacitance * (1 / feedback_admittance + output_impedance))
    upper = crossover(frequency, loop)
    gain0, pole1, pole2, zero = fit_open_loop(frequency, gain, upper)
    output_resistance, output_zero = fit_output_impedance(frequency, output_impedance, pole1, pole2, upper)

    # NOISE
    noise_frequency, (voltage_density,) = read_table(folder / "open_noise.txt", 1, False)
    voltage_noise, voltage_corner = fit_noise(noise_frequency, voltage_density)
    dac_frequency, (dac_density,) = read_table(folder / "dac_noise.txt", 1, False)
    current_noise, current_corner = fit_noise(dac_frequency, dac_density)

    # STATIC TRANSFER
    current, (inverting_dc, output_dc, reference_dc) = read_table(folder / "transfer.txt", 3, False)
    transfer, output_mean, output_high, offset = fit_transfer(current, inverting_dc, output_dc, reference_dc)

    # CALIBRATION
    code, (dac_current,) = read_table(folder / "dac_transfer.txt", 1, False)
    dac_step, fixed_source = fit_dac(code, dac_current)
    difference, (plus, minus) = read_table(folder / "comparator.txt", 2, False)
    comparator_offset = fit_comparator(difference, plus, minus)

    return model.Parameters(
        gain=gain0, pole1=pole1, pole2=pole2, zero=zero,
        output_resistance=output_resistance, output_zero=output_zero,
        feedback_resistance=resistance, feedback_capacitance=capacitance, input_capacitance=input_capacitance,
        voltage_noise=voltage_noise, voltage_noise_corner=voltage_corner,
        current_noise=current_noise, current_noise_corner=current_corner, temperature=temperature,
        transfer=transfer, output_mean=output_mean, output_high=output_high,
        dac_step=dac_step, fixed_source=fixed_source, offset=offset, comparator_offset=comparator_offset)


def summary(p):
    second_pole = "none in the fit band" if math.isinf(p.pole2) else f"{p.pole2 / 1e6:.1f} MHz"
    if math.isinf(p.zero):
        zero = "none"
    else:
        zero = f"{abs(p.zero) / 1e6:.1f} MHz ({'right' if p.zero > 0 else 'left'} half plane)"
    return [
        f"open loop: A0 {20 * math.log10(p.gain):.2f} dB, p1 {p.pole1 / 1e6:.4f} MHz, p2 {second_pole}, z {zero}",
        f"output impedance: Ro {p.output_resistance:.1f} ohm, zo {p.output_zero / 1e6:.3f} MHz",
        f"feedback: Rf {p.feedback_resistance:.1f} ohm, Cf {p.feedback_capacitance * 1e15:.2f} fF, "
        f"Cin {p.input_capacitance * 1e15:.2f} fF",
        f"noise: en {p.voltage_noise * 1e9:.3f} nV/rtHz (corner {p.voltage_noise_corner / 1e6:.3f} MHz), "
        f"DAC and source {p.current_noise * 1e12:.3f} pA/rtHz (corner {p.current_noise_corner / 1e6:.3f} MHz)",
        f"transfer at {p.output_mean:.4f} V: a1 {p.transfer[0]:.2f}, a2 {p.transfer[1]:.4g} /V, "
        f"a3 {p.transfer[2]:.4g} /V2, gain halved at {p.output_high:.4f} V",
        f"calibration: LSB {p.dac_step * 1e9:.2f} nA, source {p.fixed_source * 1e6:.4f} uA, "
        f"Vos {p.offset * 1e3:.4f} mV, comparator {p.comparator_offset * 1e3:.4f} mV",
    ]


# CURVES FOR THE RECORDS
def write_zt_model(folder, p):
    """The model's Zt at the frequencies of the transistor .ac, in the same columns as its wrdata."""
    frequency, _ = read_table(folder / ZT_TRANSISTOR, 1, True)
    zt = model.transimpedance(p, frequency)
    np.savetxt(folder / ZT_MODEL, np.column_stack([frequency, zt.real, zt.imag]), fmt="%.9e")


def model_figures(p, bandwidth):
    hd2, hd3, thd = model.distortion(p)
    return {
        "zt_db": round(model.transimpedance_db(p), 3),
        "bw_mhz": round(bandwidth / 1e6, 2),
        "noise_na": round(model.input_noise_rms(p) * 1e9, 3),
        "hd2_db": round(hd2, 2),
        "hd3_db": round(hd3, 2),
        "thd_db": round(thd, 2),
        "headroom_ua": round(model.headroom(p) * 1e6, 2),
        "residue_0ua_mv": round(model.residue(p, 0) * 1e3, 3),
        "residue_2ua_mv": round(model.residue(p, 2e-6) * 1e3, 3),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        logs = {deck: simulate(DECKS / deck, folder, header, netlist) for deck in BLOCK_DECKS}
        p = extract(folder, temperature)
        bandwidth = model.bandwidth(p)
        found = model_figures(p, bandwidth)
        # An estimate from the preamplifier's .noise, which the model does not use.
        found["comparator_noise_uv"] = round(figure(logs["comparator.sp"], "comparator_noise_uv"), 2)
        log = simulate(FRONT_END_AC, folder, header, netlist, [f"wrdata {ZT_TRANSISTOR} v(out)"])
        transistor_zt, transistor_bw = figure(log, "zt_db"), figure(log, "bw_mhz")
        write_zt_model(folder, p)
    except (BenchError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
    found["transistor_zt_db"] = round(transistor_zt, 3)
    found["transistor_bw_mhz"] = round(transistor_bw, 2)
    found["bw_error_pct"] = round(100 * abs(bandwidth / 1e6 - transistor_bw) / transistor_bw, 3)
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": os.environ.get("SIGNOFF_VDD"), "temp": temperature,
              "parameters": p.to_dict(), "figures": found}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    print("\n".join(summary(p)))
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
