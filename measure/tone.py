"""Post script of the tone bench: HRR, power at 3f0 and the strongest line."""

import numpy as np

from measure.bench import main, run_file
from measure.spectrum import analyse
from measure.waveform import MeasurementError, read_wrdata, whole_periods

PERIODS = 16


def measure(path=None):
    time, (outp, outn, f0) = read_wrdata(path or run_file("tone.txt"), ["outp", "outn", "f0"])
    if np.ptp(f0) != 0:
        raise MeasurementError("the f0 column is not constant")
    first, last = whole_periods(time, f0[0], PERIODS)
    result = analyse((outp - outn)[first:last], PERIODS)
    figures = {"hrr_db": result["hrr_db"], "p3f0_dbm": result["p3f0_dbm"],
               "harmonic": result["harmonic"], "hrr_worst_order": result["worst"]}
    for order, amplitude in result["lines"].items():
        figures[f"line{order}_mv"] = amplitude * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
