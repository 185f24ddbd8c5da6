"""Post script of the detector testbench: Vos before and after a step of the input power."""

import numpy as np

from measure.bench import main, run_file
from measure.waveform import MeasurementError, harmonics, period_samples, read_wrdata, uniform_step

STEP_SECONDS = 6e-9
PERIODS = 16
BAND_MV = 1.0


def settling(time, vos, f0, start):
    """Per-period Vos, its final value, when it last leaves 1 mV of that value after `start`, and
    the change of the final value against the 16 periods before it."""
    period = period_samples(uniform_step(time), f0)
    first = int(np.searchsorted(time, start - 1e-15))
    count = (len(time) - first) // period
    if count < 2 * PERIODS:
        raise MeasurementError(f"{count} periods after the step, {2 * PERIODS} are needed")
    means = vos[first:first + count * period].reshape(count, period).mean(axis=1)
    final = means[-PERIODS:].mean()
    outside = np.flatnonzero(np.abs(means - final) > BAND_MV * 1e-3)
    settled = 0 if len(outside) == 0 else outside[-1] + 1
    if settled > count - PERIODS:
        raise MeasurementError("Vos has not settled within 1 mV before the end of the record")
    drift = abs(final - means[-2 * PERIODS:-PERIODS].mean())
    return means, final, settled / f0, drift


def measure(path=None):
    names = ["d1p", "d1n", "vb1", "vb2", "f0"]
    time, columns = read_wrdata(path or run_file("detector.txt"), names)
    signals = dict(zip(names, columns))
    f0 = signals["f0"][0]
    if np.ptp(signals["f0"]) != 0:
        raise MeasurementError("the f0 column is not constant")
    period = period_samples(uniform_step(time), f0)
    before = int(np.searchsorted(time, STEP_SECONDS - 1e-15))
    if before < PERIODS * period:
        raise MeasurementError("the record holds too little before the step")
    vos = signals["vb1"] - signals["vb2"]
    drive = signals["d1p"] - signals["d1n"]
    low = slice(before - PERIODS * period, before)
    high = slice(len(time) - PERIODS * period, len(time))
    _, final, settle, drift = settling(time, vos, f0, STEP_SECONDS)
    amplitude = {name: harmonics(drive[part], [PERIODS])[PERIODS] for name, part in
                 (("low", low), ("high", high))}
    return {
        "vos_low_mv": float(np.mean(vos[low])) * 1e3,
        "vos_high_mv": final * 1e3,
        "vos_high_drift_mv": drift * 1e3,
        "a_low_v": amplitude["low"],
        "a_high_v": amplitude["high"],
        "vos_slope_mv_per_v": (final - np.mean(vos[low])) / (amplitude["high"] - amplitude["low"]) * 1e3,
        "vos_settle_ns": settle * 1e9,
    }


if __name__ == "__main__":
    main(measure)
