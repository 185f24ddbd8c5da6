"""Post script of the quiet bench: the strongest output line with no input."""

from measure.bench import main, run_file
from measure.spectrum import strongest_line
from measure.waveform import read_wrdata

LOWEST_HZ = 2e9


def measure(path=None):
    time, (outp, outn) = read_wrdata(path or run_file("quiet.txt"), ["outp", "outn"])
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
