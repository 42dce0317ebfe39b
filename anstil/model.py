import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TONE_FREQUENCY = 10e6
TONE_MEAN = 30e-6
TONE_AMPLITUDE = 40e-6  # peak to peak
NOISE_BAND = (1e6, 120e6)
REFERENCE_FREQUENCY = 10e6  # the band edge is 3 dB below the transimpedance here
BITS = 6


@dataclass
class Parameters:
    # OP-AMP: A(s) = A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)), frequencies in Hz
    gain: float
    pole1: float
    pole2: float
    zero: float  # right half plane when positive, left when negative
    # Zo(s) = Ro (1 + s/zo) / ((1 + s/p1)(1 + s/p2)), with the real loads on out
    output_resistance: float
    output_zero: float

    # FEEDBACK AND INPUT NODE
    feedback_resistance: float
    feedback_capacitance: float
    input_capacitance: float  # diode, op-amp input, DAC, wiring

    # NOISE: density^2 = white^2 (1 + corner / f)
    voltage_noise: float  # op-amp input, V/rtHz
    voltage_noise_corner: float
    current_noise: float  # trim DAC and fixed source, A/rtHz
    current_noise_corner: float
    temperature: float  # C

    # STATIC TRANSFER: out - output_mean = a1 e + a2 e^2 + a3 e^3, e the op-amp's input difference
    transfer: tuple
    output_mean: float  # V, at the tone's mean photocurrent
    output_high: float  # V, where the incremental gain has fallen to half

    # CALIBRATION
    dac_step: float  # A
    fixed_source: float  # A
    offset: float  # V, out - ref with no net input current
    comparator_offset: float = 0.0  # V, decision 1 when out - ref is above it

    # JSON has no infinity, so a pole or zero out of reach is written as null.
    def to_dict(self):
        record = {name: (None if isinstance(value, float) and math.isinf(value) else value)
                  for name, value in asdict(self).items()}
        record["transfer"] = list(self.transfer)
        return record

    @classmethod
    def from_dict(cls, record):
        record = {name: (math.inf if value is None else value) for name, value in record.items()}
        record["transfer"] = tuple(record["transfer"])
        return cls(**record)


def load(path):
    """Parameters from the model_parameters.json that the model bench writes for a corner."""
    return Parameters.from_dict(json.loads(Path(path).read_text())["parameters"])


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def two_pole_gain(frequency, gain, pole1, pole2, zero):
    s = laplace(frequency)
    return gain * (1 - s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def open_loop_gain(p, frequency):
    return two_pole_gain(frequency, p.gain, p.pole1, p.pole2, p.zero)


def output_impedance(p, frequency):
    s = laplace(frequency)
    return (p.output_resistance * (1 + s / (2 * np.pi * p.output_zero))
            / ((1 + s / (2 * np.pi * p.pole1)) * (1 + s / (2 * np.pi * p.pole2))))


def feedback_impedance(p, frequency):
    s = laplace(frequency)
    return p.feedback_resistance / (1 + s * p.feedback_resistance * p.feedback_capacitance)


# TRANSIMPEDANCE
# Node equation at in with the op-amp as A and Zo: out rises by Zt for each ampere drawn from in.
def transimpedance(p, frequency):
    s = laplace(frequency)
    gain, feedback = open_loop_gain(p, frequency), feedback_impedance(p, frequency)
    output = output_impedance(p, frequency)
    return (gain * feedback - output) / (1 + gain + s * p.input_capacitance * (feedback + output))


def loop_gain(p, frequency):
    s = laplace(frequency)
    series = feedback_impedance(p, frequency) + output_impedance(p, frequency)
    return open_loop_gain(p, frequency) / (1 + s * p.input_capacitance * series)


def transimpedance_db(p, frequency=REFERENCE_FREQUENCY):
    return 20 * math.log10(abs(transimpedance(p, frequency)))


def bandwidth(p, start=REFERENCE_FREQUENCY, stop=100e9):
    """First frequency above start where |Zt| is 3 dB below its value at start."""
    level = transimpedance_db(p, start) - 3
    grid = np.geomspace(start, stop, 4001)
    below = np.nonzero(20 * np.log10(np.abs(transimpedance(p, grid))) < level)[0]
    if not len(below):
        raise ValueError(f"|Zt| stays within 3 dB up to {stop:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if transimpedance_db(p, middle) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# NOISE
def voltage_noise(p, frequency):
    return p.voltage_noise * np.sqrt(1 + p.voltage_noise_corner / np.asarray(frequency, dtype=float))


def current_noise(p, frequency):
    return p.current_noise * np.sqrt(1 + p.current_noise_corner / np.asarray(frequency, dtype=float))


def input_noise(p, frequency):
    """Input-referred noise current density in A/rtHz: Rf, the op-amp's en across 1/Zf + s Cin, the DAC and source."""
    s = laplace(frequency)
    thermal = 4 * BOLTZMANN * (p.temperature + KELVIN) / p.feedback_resistance
    admittance = 1 / feedback_impedance(p, frequency) + s * p.input_capacitance
    return np.sqrt(thermal + (voltage_noise(p, frequency) * np.abs(admittance)) ** 2 + current_noise(p, frequency) ** 2)


def input_noise_rms(p, band=NOISE_BAND, points=4001):
    frequency = np.geomspace(*band, points)
    power = input_noise(p, frequency) ** 2
    return math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


# DISTORTION
def harmonics(transfer, swing, loop):
    """HD2 and HD3 (ratios) at an output peak swing for the transfer (a1, a2, a3) inside a loop gain T.

    Closed-loop coefficients of y = a1 e + a2 e^2 + a3 e^3 with e = x - f y and T = a1 f, at equal output swing:
    HD2 = a2 Y / (2 a1^2 (1 + T)), HD3 = (a3 - 2 a2^2 T / (a1 (1 + T))) Y^2 / (4 a1^3 (1 + T)).
    """
    a1, a2, a3 = transfer
    second = a2 * swing / (2 * a1 ** 2) / (1 + loop)
    third = (a3 - 2 * a2 ** 2 * loop / (a1 * (1 + loop))) * swing ** 2 / (4 * a1 ** 3) / (1 + loop)
    return abs(second), abs(third)


def decibels(ratio):
    return 20 * math.log10(ratio)


def distortion(p, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY):
    """HD2, HD3 and THD in dBc for a tone of the given peak-to-peak photocurrent on the tone's mean."""
    swing = amplitude / 2 * abs(transimpedance(p, frequency))
    second, third = harmonics(p.transfer, swing, loop_gain(p, frequency))
    return decibels(second), decibels(third), decibels(math.hypot(second, third))


def headroom(p):
    """Peak-to-peak photocurrent at which the output's upper peak reaches output_high."""
    return 2 * (p.output_high - p.output_mean) / p.feedback_resistance


# CALIBRATION
def output_offset(p, dark, code):
    """out - ref = Rf (Idark + Idac(code) - Isource) + Vos."""
    return p.feedback_resistance * (dark + code * p.dac_step - p.fixed_source) + p.offset


def search(p, dark):
    """Trim code after the successive approximation, in which a decision of 1 (out above ref) clears the trial bit."""
    code = trial = 1 << (BITS - 1)
    while trial:
        decision = output_offset(p, dark, code) > p.comparator_offset
        code = (code & ~trial if decision else code) | (trial >> 1)
        trial >>= 1
    return code


def residue(p, dark):
    """Output offset after trim, V."""
    return output_offset(p, dark, search(p, dark))
