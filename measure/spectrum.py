"""Harmonic rejection and output power of the tripler's differential output."""

import math

import numpy as np

from measure.waveform import MeasurementError, harmonics

UNWANTED = (1, 2, 4, 5)
LOAD_OHM = 100.0


def analyse(values, periods, silent_ok=False):
    """HRR, power at 3f0 and the strongest line of a record of exactly `periods` periods of f0.

    Harmonic k of f0 sits in bin k * periods of the record. A record with no line at 3f0 is an
    error unless `silent_ok`, when its HRR is minus infinity.
    """
    if periods < 1:
        raise MeasurementError("a record needs at least one period")
    values = np.asarray(values, dtype=float)
    if len(values) % periods:
        raise MeasurementError(f"{len(values)} samples do not split into {periods} periods")
    bins = harmonics(values, [order * periods for order in range(1, 6)])
    lines = {order: bins[order * periods] for order in range(1, 6)}
    if lines[3] <= 0:
        if not silent_ok:
            raise MeasurementError("the output has no line at 3f0")
        return {"lines": lines, "hrr_db": -math.inf, "worst": 1, "p3f0_dbm": -math.inf,
                "harmonic": max(lines, key=lines.get)}
    worst = min(UNWANTED, key=lambda order: lines[3] / max(lines[order], 1e-30))
    return {
        "lines": lines,
        "hrr_db": 20 * math.log10(lines[3] / max(lines[worst], 1e-30)),
        "worst": worst,
        "p3f0_dbm": power_dbm(lines[3], LOAD_OHM),
        "harmonic": max(lines, key=lines.get),
    }


def power_dbm(peak_volts, resistance):
    """Power of a sine of the given peak voltage into a resistance, in dBm."""
    if peak_volts <= 0:
        return -math.inf
    return 10 * math.log10(peak_volts ** 2 / (2 * resistance) / 1e-3)


def strongest_line(time, values, resistance, lowest):
    """Frequency and power (dBm into `resistance`) of the strongest line above `lowest` Hz.

    A flat-top window keeps the amplitude of a line that falls between bins within 0.1 dB.
    """
    from measure.waveform import uniform_step

    step = uniform_step(time)
    values = np.asarray(values, dtype=float)
    if len(values) < 64:
        raise MeasurementError(f"{len(values)} samples are too few for a spectrum")
    index = np.arange(len(values))
    values = values - np.polyval(np.polyfit(index, values, 1), index)
    coefficients = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    phase = 2 * math.pi * index / (len(values) - 1)
    window = sum((-1) ** k * c * np.cos(k * phase) for k, c in enumerate(coefficients))
    spectrum = np.abs(np.fft.rfft(values * window)) * 2 / np.sum(window)
    frequency = np.fft.rfftfreq(len(values), step)
    allowed = frequency >= lowest
    if not np.any(allowed):
        raise MeasurementError(f"the record resolves nothing above {lowest:g} Hz")
    k = int(np.argmax(np.where(allowed, spectrum, -1)))
    return float(frequency[k]), power_dbm(float(spectrum[k]), resistance)
