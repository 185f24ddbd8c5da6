"""Post script of the quiet bench: two kicks, their ring-downs, then the strongest output line."""

import math

import numpy as np

from measure.bench import main, run_file
from measure.spectrum import strongest_line
from measure.waveform import MeasurementError, read_wrdata

LOWEST_HZ = 2e9
DIFFERENTIAL_KICK = 1e-9
SUPPLY_KICK = 3e-9
WINDOW = (10e-9, 15e-9)
SETTLED = 0.5e-9
SPAN = 1e-9
SLICE = 0.3e-9
EDGE = 50e-12


def ring_down(time, values, start, stop):
    """Peak of a kick's ring-down between `start` and `stop`, and its decay in dB/ns.

    The ring-down is taken about the level of the last 0.5 ns before `stop`, where the kick has
    died out. The decay compares the largest swing in the 0.3 ns from 50 ps after the kick, past
    its edge, with that 1 ns later, so a growing mode reads negative.
    """
    inside = (time >= start) & (time < stop)
    if not np.any(inside) or time[inside][-1] - start < EDGE + SPAN + SLICE + SETTLED:
        raise MeasurementError(f"the record does not cover the ring-down from {start:g} to {stop:g} s")
    time, values = time[inside], values[inside]
    swing = np.abs(values - np.mean(values[time >= stop - SETTLED]))
    first = start + EDGE
    near = swing[(time >= first) & (time < first + SLICE)].max()
    later = swing[(time >= first + SPAN) & (time < first + SPAN + SLICE)].max()
    decay = 20 * math.log10(max(near, 1e-30) / max(later, 1e-30)) / (SPAN * 1e9)
    return float(swing.max()), decay


def strongest_lines(time, outp, outn, start, stop):
    """Strongest line of each output and of their difference between `start` and `stop`."""
    keep = (time >= start) & (time < stop)
    time, outp, outn = time[keep], outp[keep], outn[keep]
    return {
        "outp": strongest_line(time, outp, 50.0, LOWEST_HZ),
        "outn": strongest_line(time, outn, 50.0, LOWEST_HZ),
        "diff": strongest_line(time, outp - outn, 100.0, LOWEST_HZ),
    }


def measure(path=None):
    time, (outp, outn) = read_wrdata(path or run_file("quiet.txt"), ["outp", "outn"])
    if time[0] > 0 or time[-1] < WINDOW[1] * (1 - 1e-6):
        raise MeasurementError(f"the record spans {time[0]:.3g} to {time[-1]:.3g} s, "
                               f"not 0 to {WINDOW[1]:g} s")
    figures = {}
    peak, decay = ring_down(time, outp - outn, DIFFERENTIAL_KICK, SUPPLY_KICK)
    figures["kick_differential_mv"] = peak * 1e3
    figures["decay_differential_db_per_ns"] = decay
    peak, decay = ring_down(time, outp, SUPPLY_KICK, WINDOW[0])
    figures["kick_supply_mv"] = peak * 1e3
    figures["decay_supply_db_per_ns"] = decay

    lines = strongest_lines(time, outp, outn, WINDOW[0], math.inf)
    figures["p_out_dbm"] = max(power for _, power in lines.values())
    for name, (frequency, power) in lines.items():
        figures[f"p_{name}_dbm"] = power
        figures[f"f_{name}_ghz"] = frequency / 1e9

    # a mode still growing after the ring-downs shows as more power in the second half
    middle = sum(WINDOW) / 2
    halves = [max(power for _, power in strongest_lines(time, outp, outn, start, stop).values())
              for start, stop in ((WINDOW[0], middle), (middle, math.inf))]
    figures["p_out_growth_pw"] = (10 ** (halves[1] / 10) - 10 ** (halves[0] / 10)) * 1e9
    return figures


if __name__ == "__main__":
    main(measure)
