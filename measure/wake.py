"""Post script of the wake bench: settling of the output and of each bias node after EN rises."""

from measure.bench import main, run_file
from measure.settle import crossing, node_settling, wake_time
from measure.waveform import MeasurementError, read_wrdata

BIAS_NODES = ["vb1", "vb2", "ibin", "ibc", "ibo"]


def measure(path=None, f0=12.5e9):
    path = path or run_file("wake.txt")
    names = ["outp", "outn", "en"] + BIAS_NODES
    time, columns = read_wrdata(path, names)
    outp, outn, enable = columns[:3]
    high = enable.max()
    if high - enable.min() < 0.5:
        raise MeasurementError("EN does not switch")
    start = crossing(time, enable, (high + enable.min()) / 2, rising=True)
    settling, last, change = wake_time(time, outp - outn, start, f0)
    figures = {"t_wake_ns": settling * 1e9, "hrr_settled_db": last["hrr_db"],
               "settled_drift_db": change["level_db"], "settled_hrr_drift_db": change["hrr_db"]}
    for name, values in zip(BIAS_NODES, columns[3:]):
        settling, settled = node_settling(time, values, start)
        figures[f"t_{name}_ns"] = settling * 1e9
        figures[f"{name}_settled"] = int(settled)
    return figures


if __name__ == "__main__":
    main(measure)
