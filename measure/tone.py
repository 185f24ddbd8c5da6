"""Post script of the tone bench: HRR and power at 3f0 with their drift, and the operating point."""

import numpy as np

from measure.bench import main, run_file
from measure.spectrum import analyse
from measure.waveform import MeasurementError, harmonics, read_wrdata, whole_periods

PERIODS = 16
DRIFT_SECONDS = 4e-9
COLUMNS = ["outp", "outn", "d1p", "d1n", "vb1", "vb2", "b1", "b2", "b3", "b4", "c3p", "c3n",
           "core_tail", "input_tail", "sink_emitter", "sink_base", "output_tail", "f0"]

# collectors and emitter of each HBT group
GROUPS = {
    "input": (("d1p", "d1n"), "input_tail"),
    "core": (("c3p", "c3n"), "core_tail"),
    "output": (("outp", "outn"), "output_tail"),
}


def line(values, order):
    """Peak amplitude of harmonic `order` of a record of whole periods."""
    return harmonics(values, [order * PERIODS])[order * PERIODS]


def phasor(values, order):
    """Complex amplitude of harmonic `order` of a record of whole periods."""
    phase = 2 * np.pi * order * PERIODS * np.arange(len(values)) / len(values)
    return 2 * np.mean(values * np.exp(-1j * phase))


def collector_emitter(signals, collectors, emitter):
    """Average and peak VCE of a group: the larger average of its devices and the largest peak."""
    voltages = [signals[name] - signals[emitter] for name in collectors]
    return max(float(np.mean(v)) for v in voltages), max(float(np.max(v)) for v in voltages)


def operating_point(signals):
    """Vos, drive, 2f0 disturbances and device voltages over one record of whole periods."""
    s = signals
    figures = {
        "vos_mv": float(np.mean(s["vb1"] - s["vb2"])) * 1e3,
        "a_d1_v": line(s["d1p"] - s["d1n"], 1),
        "cm2_d1_mv": line((s["d1p"] + s["d1n"]) / 2, 2) * 1e3,
        "vos_ripple_mv": line((s["b3"] + s["b4"] - s["b1"] - s["b2"]) / 2, 2) * 1e3,
    }
    drive = phasor(s["d1p"] - s["d1n"], 1)
    if abs(drive) == 0:
        raise MeasurementError("there is no drive at D1")
    residue = phasor(s["c3p"] - s["c3n"], 1) * np.conj(drive) / abs(drive)
    figures["c3_f0_mv"] = abs(residue) * 1e3
    figures["c3_f0_deg"] = float(np.degrees(np.angle(residue)))

    # the chain from the core's collectors to the load
    c3 = s["c3p"] - s["c3n"]
    third = line(c3, 3)
    if third < 1e-6:
        raise MeasurementError("there is no 3f0 at C3")
    figures["c3_2f0_mv"] = line(c3, 2) * 1e3
    figures["c3_3f0_mv"] = third * 1e3
    figures["out_over_c3"] = line(s["outp"] - s["outn"], 3) / third
    averages, peaks = [], []
    for group, (collectors, emitter) in GROUPS.items():
        average, peak = collector_emitter(s, collectors, emitter)
        figures[f"vce_avg_{group}_v"] = average
        figures[f"vce_peak_{group}_v"] = peak
        averages.append(average)
        peaks.append(peak)
    figures["vce_avg_max_v"] = max(averages)
    figures["vce_peak_max_v"] = max(peaks)
    figures["vce_min_sink_v"] = float(np.min(s["input_tail"] - s["sink_emitter"]))
    figures["vbc_max_sink_v"] = float(np.max(s["sink_base"] - s["input_tail"]))
    return figures


def measure(path=None):
    time, columns = read_wrdata(path or run_file("tone.txt"), COLUMNS)
    signals = dict(zip(COLUMNS, columns))
    f0 = signals["f0"]
    if np.ptp(f0) != 0:
        raise MeasurementError("the f0 column is not constant")
    first, last = whole_periods(time, f0[0], PERIODS)
    earlier = whole_periods(time, f0[0], PERIODS, end=time[last - 1] - DRIFT_SECONDS)
    output = signals["outp"] - signals["outn"]
    result = analyse(output[first:last], PERIODS)
    before = analyse(output[earlier[0]:earlier[1]], PERIODS)

    figures = {"hrr_db": result["hrr_db"], "p3f0_dbm": result["p3f0_dbm"],
               "harmonic": result["harmonic"], "hrr_worst_order": result["worst"],
               "hrr_drift_db": abs(result["hrr_db"] - before["hrr_db"]),
               "p3f0_drift_db": abs(result["p3f0_dbm"] - before["p3f0_dbm"])}
    for order, amplitude in result["lines"].items():
        figures[f"line{order}_mv"] = amplitude * 1e3
    window = {name: values[first:last] for name, values in signals.items()}
    figures.update(operating_point(window))
    figures["vos_drift_mv"] = abs(figures["vos_mv"] - 1e3 * float(np.mean(
        signals["vb1"][earlier[0]:earlier[1]] - signals["vb2"][earlier[0]:earlier[1]])))
    return figures


if __name__ == "__main__":
    main(measure)
