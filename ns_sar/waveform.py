# -----------------------------------------------------------------------------
# waveform.py              Read ngspice wrdata tables
# -----------------------------------------------------------------------------

import math


class WaveformError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = [_bare_name(name) for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {field}") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {field} in column {name}")
            columns[name].append(value)

    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def _bare_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name}; have {', '.join(table)}") from None


def value_at(time, values, instant):
    """Linear interpolation of a sampled waveform."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(time, values, threshold):
    """Times at which a waveform crosses the threshold upwards."""
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, values, threshold):
    return rising_edges(time, [-value for value in values], -threshold)


def average(time, values, start, stop):
    """Time average by the trapezoidal rule between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
