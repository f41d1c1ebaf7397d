"""Reading ngspice wrdata files into named waveforms."""

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, empty or malformed."""


def read_wrdata(path, names):
    """Read a file written by `wrdata` with the vectors `names`, in that order.

    ngspice writes a time column before every vector, so a file of n vectors
    has 2n columns. Every time column must agree with the first one.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two rows")
    width = 2 * len(names)
    for number, row in enumerate(rows):
        if len(row) != width:
            raise WaveError(f"{path} row {number + 1} has {len(row)} columns, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(data[:, column], time, rtol=0, atol=1e-18):
            raise WaveError(f"{path} has time columns that disagree")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path} has time running backwards")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, waves


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
