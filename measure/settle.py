"""Wake-up settling of the tripler output and of the bias nodes."""

import numpy as np

from measure.spectrum import analyse
from measure.waveform import MeasurementError, period_samples, uniform_step

WINDOW_PERIODS = 8
LEVEL_DB = 1.0
HRR_DB = 30.0


def crossing(time, values, level, rising=True):
    """Time of the first crossing of `level` in the given direction, interpolated."""
    values = np.asarray(values, dtype=float)
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else \
        np.flatnonzero(above[:-1] & ~above[1:])
    if len(edges) == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def wake_time(time, output, start, f0):
    """Settling time of the 3f0 line after `start` (the 50% point of EN).

    Windows of eight periods of f0 step by one period from `start`. A window fails while its 3f0
    line is more than 1 dB from that of the last window or its HRR is under 30 dB. The result is
    the end of the last failing window, counted from `start`, and at least the first window's end.
    """
    step = uniform_step(time)
    period = period_samples(step, f0)
    width = WINDOW_PERIODS * period
    first = int(np.searchsorted(time, start))
    count = (len(time) - first - width) // period + 1
    if count < 2:
        raise MeasurementError(f"fewer than two windows of {WINDOW_PERIODS} periods after {start:g} s")

    output = np.asarray(output, dtype=float)
    windows = [analyse(output[first + k * period:first + k * period + width], WINDOW_PERIODS,
                       silent_ok=True)
               for k in range(count)]
    settled = windows[-1]["lines"][3]
    if settled <= 0:
        raise MeasurementError("the output has no line at 3f0 at the end of the record")
    last_failing = 0
    for k, window in enumerate(windows):
        level = 20 * np.log10(max(window["lines"][3], 1e-30) / settled)
        if abs(level) > LEVEL_DB or window["hrr_db"] < HRR_DB:
            last_failing = k
    end = first + last_failing * period + width - 1
    return float(time[end] - start), windows[-1], drift(windows)


def drift(windows):
    """Change of the 3f0 line and of HRR, in dB, between the last two windows that do not overlap."""
    if len(windows) <= WINDOW_PERIODS:
        raise MeasurementError(f"fewer than two separate windows of {WINDOW_PERIODS} periods")
    last, before = windows[-1], windows[-1 - WINDOW_PERIODS]
    level = 20 * np.log10(max(last["lines"][3], 1e-30) / max(before["lines"][3], 1e-30))
    return {"level_db": abs(float(level)), "hrr_db": abs(last["hrr_db"] - before["hrr_db"])}


def node_settling(time, values, start, fraction=0.02):
    """When a node last leaves `fraction` of its step around its final value, after `start`.

    Returns that time and whether the node has settled: one still outside the band in the last
    tenth of the record has not, and its time is then only a lower bound.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    first = int(np.searchsorted(time, start))
    if first >= len(time) - 1:
        raise MeasurementError("the record ends before the start")
    final = values[-1]
    step = final - values[first]
    if step == 0:
        return 0.0, True
    outside = np.flatnonzero(np.abs(values[first:] - final) > fraction * abs(step))
    if len(outside) == 0:
        return 0.0, True
    last = first + outside[-1]
    settled = last < first + 0.9 * (len(time) - first)
    return float(time[min(last + 1, len(time) - 1)] - start), settled
