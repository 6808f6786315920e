# ==============================================================================
# waves.py   reading ngspice wrdata files and finding crossings
# ==============================================================================

import math


class WaveError(ValueError):
    pass


def read_wrdata(path, needed=()):
    """Columns of a file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveError(f"{path} is empty")

    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: not finite: {line.strip()}")
        for name, value in zip(names, values):
            columns[name].append(value)

    if len(columns[names[0]]) < 2:
        raise WaveError(f"{path} holds fewer than two points")
    missing = [name for name in needed if name not in columns]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at one instant inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def average(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
