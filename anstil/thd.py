import argparse
import sys

import numpy as np

from anstil.waveform import WaveformError, read_columns

SAMPLES_PER_PERIOD = 256
HARMONICS = 9


def harmonics(time, value, frequency, periods):
    """Amplitudes of the fundamental and its harmonics over the last whole periods, resampled evenly."""
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-15:
        raise WaveformError(f"the record holds {(time[-1] - time[0]) / period:.2f} periods, {periods} needed")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * period / SAMPLES_PER_PERIOD
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / count
    return np.abs(spectrum[[periods * n for n in range(1, HARMONICS + 1)]])


def thd_db(amplitudes):
    if amplitudes[0] <= 0:
        raise WaveformError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a wrdata record")
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, default=10e6)
    parser.add_argument("--periods", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        amplitudes = harmonics(*read_columns(args.record), args.frequency, args.periods)
        print(f"fundamental_mv = {amplitudes[0] * 1e3:.4f}")
        print(f"thd_db = {thd_db(amplitudes):.3f}")
    except WaveformError as error:
        sys.exit(f"thd: {error}")


if __name__ == "__main__":
    main()
