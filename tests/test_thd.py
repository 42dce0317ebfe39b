from pathlib import Path

import numpy as np
import pytest

from anstil.thd import harmonics, main, thd_db
from anstil.waveform import WaveformError, read_columns

CASES = Path(__file__).parent / "cases"
FREQUENCY = 10e6


def tone(second, third, phase=0.0, end=600e-9, step=50e-12):
    time = np.arange(0, end, step)
    angle = 2 * np.pi * FREQUENCY * time
    return time, 0.6 + 0.1 * np.sin(angle) + second * np.sin(2 * angle + phase) + third * np.sin(3 * angle)


def test_known_distortion():
    amplitudes = harmonics(*tone(1e-3, 0.5e-3), FREQUENCY, 4)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    expected = 20 * np.log10(np.hypot(1e-3, 0.5e-3) / 0.1)
    assert thd_db(amplitudes) == pytest.approx(expected, abs=0.05)


def test_factor_of_two_shows():
    assert thd_db(harmonics(*tone(2e-3, 0), FREQUENCY, 4)) - thd_db(harmonics(*tone(1e-3, 0), FREQUENCY, 4)) == pytest.approx(6.02, abs=0.05)


def test_pure_tone_is_clean():
    assert thd_db(harmonics(*tone(0, 0), FREQUENCY, 4)) < -80


def test_uneven_time_steps():
    time, value = tone(1e-3, 0, phase=0.7)
    keep = np.sort(np.random.default_rng(seed=20261221).choice(len(time), len(time) // 3, replace=False))
    assert thd_db(harmonics(time[keep], value[keep], FREQUENCY, 4)) == pytest.approx(-40, abs=0.2)


def test_short_record_fails():
    with pytest.raises(WaveformError, match="periods"):
        harmonics(*tone(1e-3, 0, end=250e-9), FREQUENCY, 4)


def test_garbled_record_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_columns(CASES / "garbled_record.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.txt")])
    assert "cannot read" in str(stop.value)


def test_prints_figure(tmp_path, capsys):
    time, value = tone(1e-3, 0)
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, value]))
    main([str(tmp_path / "thd.txt")])
    assert "thd_db = -40.0" in capsys.readouterr().out
