"""Reading ngspice wrdata files and checking their time axis."""

import math

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a file from `wrdata` with wr_singlescale and wr_vecnames set.

    Returns the time axis and one array per requested vector name.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0].split()
    if header[0] != "time":
        raise MeasurementError(f"{path}: the first column is {header[0]!r}, not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number ({error})") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    return time, [data[:, header.index(name)] for name in names]


def uniform_step(time):
    """The sample step of a uniformly sampled axis, or an error."""
    if len(time) < 2:
        raise MeasurementError("fewer than two samples")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0:
        raise MeasurementError("time does not increase")
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("the waveform is not evenly sampled; linearize it first")
    return step


def whole_periods(time, f0, periods, end=None):
    """Index range of the last `periods` periods of f0 ending at `end` (default: the last sample)."""
    step = uniform_step(time)
    samples = period_samples(step, f0)
    last = len(time) if end is None else int(np.searchsorted(time, end - step / 2)) + 1
    first = last - samples * periods
    if first < 0:
        covered = (last - 1) * step * f0
        raise MeasurementError(f"the waveform covers {covered:.2f} periods of f0 before its end, "
                               f"{periods} are needed")
    return first, last


def period_samples(step, f0):
    samples = 1.0 / (f0 * step)
    rounded = round(samples)
    if rounded < 8 or abs(samples - rounded) > 1e-3 * samples:
        raise MeasurementError(f"a period of f0 is {samples:.4f} samples; it must be a whole number of "
                               "at least 8")
    return int(rounded)


def harmonics(values, orders):
    """Peak amplitudes of the given harmonic orders of a record of whole periods of f0.

    The record must hold exactly a whole number of periods, so each harmonic falls on a bin.
    """
    count = len(values)
    if count == 0:
        raise MeasurementError("empty record")
    phase = 2 * math.pi * np.arange(count) / count
    return {order: float(2 * abs(np.dot(values, np.exp(-1j * order * phase))) / count)
            for order in orders}
