from pathlib import Path

import numpy as np


class BadRecord(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time and value for each vector), checked and named."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise BadRecord(f"{path}:{number}: not a row of numbers")
        if len(values) != 2 * len(names):
            raise BadRecord(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise BadRecord(f"{path}: holds no waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadRecord(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not all(np.array_equal(time, table[:, 2 * k]) for k in range(len(names))):
        raise BadRecord(f"{path}: its time columns are not one rising axis")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resample(time, value, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)
