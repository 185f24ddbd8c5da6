#!/usr/bin/env python3
"""Input-power and band sweeps and a wake-up of the fitted model at every corner, with transistor
points beside them; writes build/model-sweep/*.csv, run.json and doc/model-sweep.rst."""

import concurrent.futures
import csv
import datetime
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.model_bench import Runner, tone_figures  # noqa: E402
from measure.settle import WINDOW_PERIODS, crossing  # noqa: E402
from measure.spectrum import analyse  # noqa: E402
from measure.waveform import MeasurementError, period_samples, read_wrdata, uniform_step  # noqa: E402
from measure import wake  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build/model-sweep"
REPORT = ROOT / "doc/model-sweep.rst"
CORNERS = ("tt", "slow", "fast")
POWERS = [float(p) for p in range(-10, 9)]
BANDS = [round(11.0 + 0.1 * k, 1) for k in range(31)]
POWER_POINTS = (-5.0, 0.0, 5.0)
BAND_POINTS = (11.7, 12.5, 13.3)
COLUMNS = ["corner", "pin_dbm", "fin_ghz", "p3f0_dbm", "hrr_db", "worst_order", "line1_dbc", "line2_dbc",
           "line4_dbc", "line5_dbc", "hrr_drift_db"]
COMMAND = "make model-sweep"


def run(command):
    print("+", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    return done.returncode


def tone_row(corner, pin, fin, figures):
    third = figures["line3_mv"]
    row = {"corner": corner, "pin_dbm": pin, "fin_ghz": fin, "p3f0_dbm": figures["p3f0_dbm"],
           "hrr_db": figures["hrr_db"], "worst_order": int(figures["hrr_worst_order"]),
           "hrr_drift_db": figures["hrr_drift_db"]}
    for order in (1, 2, 4, 5):
        row[f"line{order}_dbc"] = 20 * math.log10(max(figures[f"line{order}_mv"], 1e-12) / third)
    return row


def wake_rows(corner, folder, f0):
    """3f0 output and HRR in windows of eight periods stepping by one, from EN's 50% point."""
    names = ["outp", "outn", "en"]
    time, (outp, outn, enable) = read_wrdata(folder / "wake.txt", names)
    start = crossing(time, enable, (enable.max() + enable.min()) / 2, rising=True)
    period = period_samples(uniform_step(time), f0)
    width = WINDOW_PERIODS * period
    first = int(np.searchsorted(time, start))
    rows = []
    for index in range(first, len(time) - width + 1, period):
        window = analyse((outp - outn)[index:index + width], WINDOW_PERIODS, silent_ok=True)
        rows.append({"corner": corner, "time_ns": (time[index + width - 1] - start) * 1e9,
                     "p3f0_dbm": window["p3f0_dbm"], "hrr_db": window["hrr_db"]})
    settled = wake.measure(folder / "wake.txt", f0)
    return rows, settled["t_wake_ns"]


def corner_jobs(corner, fit_folder):
    header = fit_folder / "header.spice"
    cards = fit_folder / "addit_model_params.spice"
    netlist = fit_folder / "cells.spice"
    for path in (header, cards, netlist):
        if not path.exists():
            raise MeasurementError(f"{path} is missing; the model fit at {corner} did not finish")
    runner = Runner(OUT / "runs" / corner, header, netlist)
    jobs = []
    for pin in POWERS:
        jobs.append(("power", corner, pin, 12.5, runner, cards))
    for fin in BANDS:
        jobs.append(("band", corner, 0.0, fin, runner, cards))
    for pin in POWER_POINTS:
        jobs.append(("power_transistor", corner, pin, 12.5, runner, None))
    for fin in BAND_POINTS:
        if fin != 12.5:
            jobs.append(("band_transistor", corner, 0.0, fin, runner, None))
    jobs.append(("wake", corner, 0.0, 12.5, runner, cards))
    return jobs


def execute(job):
    kind, corner, pin, fin, runner, cards = job
    view = "transistor" if cards is None else "model"
    if kind == "wake":
        folder = runner.run("model/wake", "wake.sp", cards)
        return kind, corner, wake_rows(corner, folder, fin * 1e9)
    name = f"{view}/tone_{pin:+g}dbm_{fin:g}ghz"
    folder = runner.run(name, "tone.sp", cards, {"pin_dbm": f"{pin:g}", "fin_ghz": f"{fin:g}"})
    return kind, corner, tone_row(corner, pin, fin, tone_figures(folder))


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def near(rows, key, value):
    return min(rows, key=lambda row: abs(row[key] - value))


def record_ns():
    """Length of the tone testbench's record, from its parameter line."""
    match = re.search(r"^\.param .*\btone_ns=([0-9.]+)", (ROOT / "benches/tone.sp").read_text(), re.MULTILINE)
    if not match:
        raise SystemExit("benches/tone.sp sets no tone_ns")
    return float(match.group(1))


def report(results, t_wake, commit, made, cpu, failures):
    lines = [
        ".. Generated by scripts/model_sweep.py (make model-sweep); edit the script, not this file.",
        "",
        "Model sweeps",
        "============",
        "",
        f"The Verilog-A model was fitted at each corner by the model testbench and then swept, on commit "
        f"{commit} by ``{COMMAND}`` ({made}). The input power runs from -10 to +8 dBm in 1 dB steps at "
        "12.5 GHz and the input frequency from 11 to 14 GHz in 100 MHz steps at 0 dBm. Each point is a "
        f"{record_ns():g} ns tone record read over its last 16 periods, as in the tone testbench. The transistor "
        "points beside the model are tone runs of the transistor macro (every block extracted) "
        f"made by the same command. The sweep took {cpu['fit'] / 60:.1f} CPU minutes for the three fits, "
        f"{cpu['transistor'] / 60:.1f} for the transistor points and {cpu['model'] / 60:.1f} for the "
        "model runs. The fit holds drives from -5 to +5 dBm at 12.5 GHz; outside them the detector's "
        "curve and the core's current scale are extrapolated, and away from 12.5 GHz the model's "
        "tanks carry the band.",
        "",
    ]
    for sweep, key, unit, points in (("power", "pin_dbm", "dBm", POWER_POINTS),
                                     ("band", "fin_ghz", "GHz", BAND_POINTS)):
        title = "Input power" if sweep == "power" else "Input frequency"
        lines += [title, "-" * len(title), ""]
        table = [f"   * - Corner\n     - {'Input power (dBm)' if sweep == 'power' else 'Input frequency (GHz)'}\n"
                 "     - HRR model (dB)\n     - HRR transistors (dB)\n     - P3f0 model (dBm)\n"
                 "     - P3f0 transistors (dBm)"]
        for corner in CORNERS:
            model_rows = results[sweep][corner]
            transistor_rows = results[f"{sweep}_transistor"][corner]
            for point in points:
                model = near(model_rows, key, point)
                transistor = near(transistor_rows, key, point)
                table.append(f"   * - {corner}\n     - {point:g}\n     - {model['hrr_db']:.1f}\n"
                             f"     - {transistor['hrr_db']:.1f}\n     - {model['p3f0_dbm']:.2f}\n"
                             f"     - {transistor['p3f0_dbm']:.2f}")
        lines += [f".. list-table:: {title}, model against transistors", "   :header-rows: 1", ""]
        lines += table + [""]
        summary = []
        for corner in CORNERS:
            rows = results[sweep][corner]
            worst = min(rows, key=lambda row: row["hrr_db"])
            lowest = min(rows, key=lambda row: row["p3f0_dbm"])
            summary.append(f"At {corner} the model's HRR is lowest at {worst[key]:g} {unit} "
                           f"({worst['hrr_db']:.1f} dB, order {worst['worst_order']}) and its P3f0 at "
                           f"{lowest[key]:g} {unit} ({lowest['p3f0_dbm']:.2f} dBm).")
            if sweep == "power":
                under = [row[key] for row in rows if row["hrr_db"] < 25 and -5 <= row[key] <= 5]
                if under:
                    summary.append(f"Inside -5 to +5 dBm the model's HRR falls under the specification's "
                                   f"25 dB at {', '.join(f'{p:g}' for p in under)} dBm.")
            else:
                under = [row[key] for row in rows if row["p3f0_dbm"] < -6 and 11.7 <= row[key] <= 13.3]
                if under:
                    summary.append(f"Inside 11.7 to 13.3 GHz the model's P3f0 falls under the "
                                   f"specification's -6 dBm at {', '.join(f'{f:g}' for f in under)} GHz.")
        lines += [" ".join(summary), ""]
    lines += ["Wake-up", "-------", "",
              "The model's wake-up is read as in the wake testbench, from the 50% point of EN to the end "
              "of the last window of eight periods whose 3f0 line is more than 1 dB from settled or whose "
              "HRR is under 30 dB.", "",
              ".. list-table:: Wake-up of the model", "   :header-rows: 1", "",
              "   * - Corner\n     - Wake-up (ns)"]
    for corner in CORNERS:
        lines.append(f"   * - {corner}\n     - {t_wake[corner]:.2f}")
    lines += ["", "Failures", "--------", ""]
    if failures:
        lines += [f"- {failure}" for failure in failures]
    else:
        lines += ["Every run of the sweep finished."]
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    jobs_allowed = os.cpu_count() or 2
    if len(sys.argv) == 3 and sys.argv[1] == "--jobs" and sys.argv[2].isdigit() and int(sys.argv[2]) > 0:
        jobs_allowed = int(sys.argv[2])
    elif len(sys.argv) != 1:
        sys.exit("usage: model_sweep.py [--jobs N]")
    OUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    failures = []

    # the fit at every corner, by the model testbench itself
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    fit = OUT / "fit"
    status = run(["signoff", "sim", "signoff/addit.toml", "model", "--corner", ",".join(CORNERS),
                  "--samples", "0", "--out", str(fit)])
    if status != 0:
        failures.append(f"signoff sim of the model testbench exited with {status}")
    after_fit = resource.getrusage(resource.RUSAGE_CHILDREN)

    jobs = []
    for corner in CORNERS:
        try:
            jobs += corner_jobs(corner, fit / "spec/model" / corner)
        except MeasurementError as error:
            failures.append(str(error))
    results = {kind: {corner: [] for corner in CORNERS}
               for kind in ("power", "band", "power_transistor", "band_transistor")}
    wake_table, t_wake = [], {}

    # transistor points first and model runs after, so that each part's CPU time is its own
    cpu = {"fit": seconds(after_fit) - seconds(start)}
    for part, chosen in (("transistor", [job for job in jobs if job[5] is None]),
                         ("model", [job for job in jobs if job[5] is not None])):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
            futures = {pool.submit(execute, job): job for job in chosen}
            for future in concurrent.futures.as_completed(futures):
                kind, corner, pin, fin = futures[future][:4]
                try:
                    kind, corner, result = future.result()
                except MeasurementError as error:
                    failures.append(f"{kind} at {corner}, {pin:g} dBm, {fin:g} GHz: {error}")
                    continue
                if kind == "wake":
                    wake_table += result[0]
                    t_wake[corner] = result[1]
                else:
                    results[kind][corner].append(result)
        cpu[part] = seconds(resource.getrusage(resource.RUSAGE_CHILDREN)) - seconds(before)

    # the band's transistor points share the 0 dBm point of the power sweep
    for corner in CORNERS:
        results["band_transistor"][corner] += [row for row in results["power_transistor"][corner]
                                               if row["pin_dbm"] == 0.0]
        for kind in results:
            results[kind][corner].sort(key=lambda row: (row["pin_dbm"], row["fin_ghz"]))
    for kind in results:
        write_csv(OUT / f"{kind}.csv", [row for corner in CORNERS for row in results[kind][corner]], COLUMNS)
    write_csv(OUT / "wake.csv", wake_table, ["corner", "time_ns", "p3f0_dbm", "hrr_db"])
    made = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (OUT / "run.json").write_text(json.dumps(
        {"commit": commit, "command": COMMAND, "made": made, "t_wake_ns": t_wake,
         "cpu_seconds": round(sum(cpu.values())), "cpu_seconds_by_part": {k: round(v) for k, v in cpu.items()},
         "failures": failures}, indent=1))

    complete = all(results[kind][corner] for kind in results for corner in CORNERS) and len(t_wake) == 3
    if complete:
        report(results, t_wake, commit, made, cpu, failures)
    for failure in failures:
        print(f"model-sweep: {failure}", file=sys.stderr)
    if failures or not complete:
        sys.exit(1)


def seconds(usage):
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    main()
