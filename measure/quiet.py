"""Post script of the quiet bench: the strongest output line with no input."""

from measure.bench import main, run_file
from measure.spectrum import strongest_line
from measure.waveform import MeasurementError, read_wrdata

LOWEST_HZ = 2e9
WINDOW = (15e-9, 20e-9)


def measure(path=None):
    time, (outp, outn) = read_wrdata(path or run_file("quiet.txt"), ["outp", "outn"])
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1] * (1 - 1e-6):
        raise MeasurementError(f"the record spans {time[0]:.3g} to {time[-1]:.3g} s, "
                               f"not the window {WINDOW[0]:g} to {WINDOW[1]:g} s")
    keep = time >= WINDOW[0]
    time, outp, outn = time[keep], outp[keep], outn[keep]
    lines = {
        "outp": strongest_line(time, outp, 50.0, LOWEST_HZ),
        "outn": strongest_line(time, outn, 50.0, LOWEST_HZ),
        "diff": strongest_line(time, outp - outn, 100.0, LOWEST_HZ),
    }
    figures = {"p_out_dbm": max(power for _, power in lines.values())}
    for name, (frequency, power) in lines.items():
        figures[f"p_{name}_dbm"] = power
        figures[f"f_{name}_ghz"] = frequency / 1e9
    return figures


if __name__ == "__main__":
    main(measure)
