import numpy as np


class WaveformError(ValueError):
    pass


def read_columns(path):
    """Time and value from ngspice's wrdata file: pairs of columns, of which the first pair is taken."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()[:2]])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number pair: {line.strip()!r}") from None
        if len(rows[-1]) != 2:
            raise WaveformError(f"{path}:{number}: one column only")
    if len(rows) < 16:
        raise WaveformError(f"{path}: {len(rows)} samples, too few for a spectrum")
    time, value = np.array(rows).T
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, value
