#!/usr/bin/env python3
"""Band and drive fit of the Verilog-A model at every corner, its input-power and band sweeps and
wake-up, and the transistor macro at the fitted and held-out points beside it; writes
build/model-sweep/*.csv, run.json and doc/model-sweep.rst."""

import concurrent.futures
import csv
import datetime
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import model_bench  # noqa: E402
from measure.model_bench import EDGES, Runner, tone_figures  # noqa: E402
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
# transistor points: the model testbench's own fit point, the points of the band and drive fit,
# and the points that no fit reads
POINTS = [(0.0, 12.5, "fitted"), (-5.0, 12.5, "fitted"), (5.0, 12.5, "fitted"), (0.0, 11.7, "fitted"),
          (0.0, 13.3, "fitted"), (-10.0, 12.5, "held out"), (8.0, 12.5, "held out"), (0.0, 12.1, "held out"),
          (0.0, 12.9, "held out")]
# the bounds between the model and the transistors at the held-out points
P3F0_BOUND_DB, HRR_BOUND_DB = 1.0, 3.0
COLUMNS = ["corner", "pin_dbm", "fin_ghz", "p3f0_dbm", "hrr_db", "worst_order", "line1_dbc", "line2_dbc",
           "line4_dbc", "line5_dbc", "hrr_drift_db"]
COMPARISON = ["corner", "pin_dbm", "fin_ghz", "kind", "hrr_model_db", "hrr_transistor_db", "hrr_error_db",
              "p3f0_model_dbm", "p3f0_transistor_dbm", "p3f0_error_db", "hrr_drift_db", "p3f0_drift_db",
              "hrr_centre_fit_db", "p3f0_centre_fit_dbm", "within"]
COMMAND = "make model-sweep"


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
    time_axis, (outp, outn, enable) = read_wrdata(folder / "wake.txt", names)
    start = crossing(time_axis, enable, (enable.max() + enable.min()) / 2, rising=True)
    period = period_samples(uniform_step(time_axis), f0)
    width = WINDOW_PERIODS * period
    first = int(np.searchsorted(time_axis, start))
    rows = []
    for index in range(first, len(time_axis) - width + 1, period):
        window = analyse((outp - outn)[index:index + width], WINDOW_PERIODS, silent_ok=True)
        rows.append({"corner": corner, "time_ns": (time_axis[index + width - 1] - start) * 1e9,
                     "p3f0_dbm": window["p3f0_dbm"], "hrr_db": window["hrr_db"]})
    settled = wake.measure(folder / "wake.txt", f0)
    return rows, settled["t_wake_ns"]


def supply_of(header):
    """The corner's supply from the header that signoff wrote for the model testbench."""
    match = re.search(r"^\.param\s+vdd=([0-9.]+)\s*$", header.read_text(), re.MULTILINE)
    if not match:
        raise MeasurementError(f"{header} sets no vdd")
    return float(match.group(1))


def tone(runner, name, cards, pin, fin):
    folder = runner.run(f"{name}/tone_{pin:+g}dbm_{fin:g}ghz", "tone.sp", cards,
                        {"pin_dbm": f"{pin:g}", "fin_ghz": f"{fin:g}"})
    return tone_figures(folder)


def refit(corner, fit_folder):
    """The band and drive fit of one corner: the model testbench's transistor runs and the core
    testbench at the band's edges and the drive's ends, all read again, and the fit of
    measure.model_bench with those edges."""
    header, netlist = fit_folder / "header.spice", fit_folder / "cells.spice"
    runner = Runner(OUT / "refit" / corner, header, netlist, reuse=True)
    for name in ("core_block", "detector_block", "bias_block"):
        target = runner.folder / "transistor" / name
        if not target.exists():
            shutil.copytree(fit_folder / "transistor" / name, target)
    core, transistor, step, tau_envelope, start = model_bench.transistor_targets(runner, edges=True)
    # it starts from the centre fit of the same corner, which the model testbench wrote beside its runs
    try:
        begin = json.loads((fit_folder / "fit.json").read_text())["parameters"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasurementError(f"{fit_folder / 'fit.json'}: no parameters of the centre fit ({error})") from error
    parameters, constants, fitted, residual, count = model_bench.fit(runner, core, step, tau_envelope, start,
                                                                     begin)
    model_bench.finish(runner, parameters, constants, transistor, core, step, tau_envelope, start, fitted,
                       residual, count, (0,), supply_of(header))
    return {"residual": residual, "worst_figure": fitted["worst_figure"], "runs": count}


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def record_ns():
    """Length of the tone testbench's record, from its parameter line."""
    match = re.search(r"^\.param .*\btone_ns=([0-9.]+)", (ROOT / "benches/tone.sp").read_text(), re.MULTILINE)
    if not match:
        raise SystemExit("benches/tone.sp sets no tone_ns")
    return float(match.group(1))


def pool_run(jobs, workers, failures):
    """Runs (label, function, arguments) jobs on a pool and returns {label: result}."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): label for label, function, arguments in jobs}
        for future in concurrent.futures.as_completed(futures):
            label = futures[future]
            try:
                results[label] = future.result()
            except MeasurementError as error:
                failures.append(f"{' '.join(str(part) for part in label)}: {error}")
    return results


def compare(corner, points, transistors, models, centre_models):
    rows = []
    for pin, fin, kind in points:
        key = (corner, pin, fin)
        if key not in transistors or key not in models:
            continue
        transistor, model = transistors[key], models[key]
        hrr_error = model["hrr_db"] - transistor["hrr_db"]
        p3f0_error = model["p3f0_dbm"] - transistor["p3f0_dbm"]
        centre = centre_models.get(key)
        rows.append({"corner": corner, "pin_dbm": pin, "fin_ghz": fin, "kind": kind,
                     "hrr_model_db": model["hrr_db"], "hrr_transistor_db": transistor["hrr_db"],
                     "hrr_error_db": hrr_error, "p3f0_model_dbm": model["p3f0_dbm"],
                     "p3f0_transistor_dbm": transistor["p3f0_dbm"], "p3f0_error_db": p3f0_error,
                     # change over the last 4 ns of the record, the larger of the model's and the transistors'
                     "hrr_drift_db": max(model["hrr_drift_db"], transistor["hrr_drift_db"]),
                     "p3f0_drift_db": max(model["p3f0_drift_db"], transistor["p3f0_drift_db"]),
                     "hrr_centre_fit_db": centre["hrr_db"] if centre else float("nan"),
                     "p3f0_centre_fit_dbm": centre["p3f0_dbm"] if centre else float("nan"),
                     "within": "yes" if abs(hrr_error) <= HRR_BOUND_DB and abs(p3f0_error) <= P3F0_BOUND_DB
                     else "no"})
    return rows


def point_name(row):
    if row["fin_ghz"] == 12.5 and row["pin_dbm"] != 0:
        return f"{row['pin_dbm']:+g} dBm"
    if row["pin_dbm"] == 0 and row["fin_ghz"] != 12.5:
        return f"{row['fin_ghz']:g} GHz"
    return "0 dBm, 12.5 GHz"


def report(run, comparison, fits, sweeps, t_wake, failures):
    lines = [
        ".. Generated by scripts/model_sweep.py (make model-sweep); edit the script, not this file.",
        "",
        "Model sweeps",
        "============",
        "",
        f"Every figure on this page comes from one run of ``{COMMAND}`` on commit {run['commit']}, started "
        f"{run['started']} and finished {run['made']}, on {run['jobs']} cores: {run['wall_minutes']:.1f} minutes "
        f"wall and {run['cpu_minutes']:.1f} CPU minutes ({run['cpu_by_part']['fit+transistor']:.1f} for the model "
        "testbench's fit at 12.5 GHz and 0 dBm and the transistor runs, "
        f"{run['cpu_by_part']['refit']:.1f} for the band and drive fit and {run['cpu_by_part']['model']:.1f} for "
        "the model's sweeps).",
        "",
        "Fits",
        "----",
        "",
        "The model testbench first fits each corner at 12.5 GHz and 0 dBm, as in make check (the centre fit). The "
        "band and drive fit then fits it again from the same transistor runs and from the core testbench run on "
        "the transistors at 11.7 and 13.3 GHz (0 dBm) and at -5 and +5 dBm (12.5 GHz): the f0 tank's "
        "capacitance and width follow the drive at D1 at the band's edges, nu follows the move of the f0 null "
        "between -5 and +5 dBm, and the 5f0 current's rise with the drive has a power of its own "
        "(doc/model.rst, Fit). The sweeps below use the cards of the band and drive fit.",
        "",
        ".. list-table:: Band and drive fit",
        "   :header-rows: 1",
        "",
        "   * - Corner\n     - Residual\n     - Worst figure\n     - Model runs",
    ]
    for corner in CORNERS:
        fit = fits.get(corner)
        if fit:
            lines.append(f"   * - {corner}\n     - {fit['residual']:.2f}\n     - {fit['worst_figure']}\n"
                         f"     - {fit['runs']}")
        else:
            lines.append(f"   * - {corner}\n     - failed\n     - \n     - ")
    lines += ["", "Comparison", "----------", "",
              "The transistor macro (every block extracted) runs the tone testbench at every point of the table. "
              "Fitted points are read by a fit (the model testbench's at 0 dBm and 12.5 GHz, the band and drive "
              "fit's at the band's edges and the drive's ends); held-out points, 12.1 and 12.9 GHz and -10 and "
              "+8 dBm, are read by no fit. The model is the band and drive fit's; the last two columns give the "
              f"centre fit's figures at the same point, and the drift column the larger of the two records' change "
              "over their last 4 ns. A point is within when the model's HRR is within "
              f"{HRR_BOUND_DB:g} dB of the transistors' and its P3f0 within {P3F0_BOUND_DB:g} dB.", "",
              ".. list-table:: Model against transistors",
              "   :header-rows: 1", "",
              "   * - Corner\n     - Point\n     - Kind\n     - HRR model (dB)\n     - HRR transistors (dB)\n"
              "     - P3f0 model (dBm)\n     - P3f0 transistors (dBm)\n     - Drift HRR, P3f0 (dB)\n     - Within\n"
              "     - HRR centre fit (dB)\n     - P3f0 centre fit (dBm)"]
    for row in comparison:
        lines.append(f"   * - {row['corner']}\n     - {point_name(row)}\n     - {row['kind']}\n"
                     f"     - {row['hrr_model_db']:.1f}\n     - {row['hrr_transistor_db']:.1f}\n"
                     f"     - {row['p3f0_model_dbm']:.2f}\n     - {row['p3f0_transistor_dbm']:.2f}\n"
                     f"     - {row['hrr_drift_db']:.2f}, {row['p3f0_drift_db']:.3f}\n"
                     f"     - {row['within']}\n     - {row['hrr_centre_fit_db']:.1f}\n"
                     f"     - {row['p3f0_centre_fit_dbm']:.2f}")
    lines.append("")
    misses = [row for row in comparison if row["kind"] == "held out" and row["within"] == "no"]
    held = [row for row in comparison if row["kind"] == "held out"]
    lines += ["Misses", "------", ""]
    if misses:
        lines.append(f"{len(misses)} of the {len(held)} held-out points miss, each a listed miss:")
        lines.append("")
        for row in misses:
            parts = []
            if abs(row["hrr_error_db"]) > HRR_BOUND_DB:
                parts.append(f"HRR {row['hrr_model_db']:.1f} dB against {row['hrr_transistor_db']:.1f} dB "
                             f"({row['hrr_error_db']:+.1f} dB)")
            if abs(row["p3f0_error_db"]) > P3F0_BOUND_DB:
                parts.append(f"P3f0 {row['p3f0_model_dbm']:.2f} dBm against {row['p3f0_transistor_dbm']:.2f} dBm "
                             f"({row['p3f0_error_db']:+.2f} dB)")
            lines.append(f"- {row['corner']}, {point_name(row)}: {'; '.join(parts)}")
        lines.append("")
    else:
        lines += [f"Every one of the {len(held)} held-out points is within.", ""]
    fitted_misses = [row for row in comparison if row["kind"] == "fitted" and row["within"] == "no"]
    if fitted_misses:
        lines.append("Fitted points outside the same bounds: " + "; ".join(
            f"{row['corner']}, {point_name(row)} (HRR {row['hrr_error_db']:+.1f} dB, P3f0 "
            f"{row['p3f0_error_db']:+.2f} dB)" for row in fitted_misses) + ".")
        lines.append("")

    lines += ["Sweeps", "------", "",
              f"The model's input power runs from -10 to +8 dBm in 1 dB steps at 12.5 GHz and its input frequency "
              f"from 11 to 14 GHz in 100 MHz steps at 0 dBm; each point is a {record_ns():g} ns tone record read over "
              "its last 16 periods, as in the tone testbench. The sweeps are in build/model-sweep/power.csv and "
              "band.csv, the transistor points in power_transistor.csv and band_transistor.csv, and the table "
              "above in comparison.csv.", ""]
    summary = []
    for corner in CORNERS:
        for sweep, key, unit in (("power", "pin_dbm", "dBm"), ("band", "fin_ghz", "GHz")):
            rows = sweeps[sweep].get(corner)
            if not rows:
                continue
            worst = min(rows, key=lambda row: row["hrr_db"])
            lowest = min(rows, key=lambda row: row["p3f0_dbm"])
            summary.append(f"At {corner} over the {'input power' if sweep == 'power' else 'band'} the model's "
                           f"HRR is lowest at {worst[key]:g} {unit} ({worst['hrr_db']:.1f} dB, order "
                           f"{worst['worst_order']}) and its P3f0 at {lowest[key]:g} {unit} "
                           f"({lowest['p3f0_dbm']:.2f} dBm).")
    lines += [" ".join(summary), ""]
    lines += ["Wake-up", "-------", "",
              "The model's wake-up is read as in the wake testbench, from the 50% point of EN to the end "
              "of the last window of eight periods whose 3f0 line is more than 1 dB from settled or whose "
              "HRR is under 30 dB.", "",
              ".. list-table:: Wake-up of the model", "   :header-rows: 1", "",
              "   * - Corner\n     - Wake-up (ns)"]
    for corner in CORNERS:
        value = t_wake.get(corner)
        lines.append(f"   * - {corner}\n     - {value:.2f}" if value is not None else f"   * - {corner}\n     - failed")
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
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    failures = []
    cpu = {}

    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    # the centre fit at every corner, by the model testbench itself, one core a corner
    before = children()
    fit = OUT / "fit"
    fit_cores = min(len(CORNERS), jobs_allowed)
    command = ["signoff", "sim", "signoff/addit.toml", "model", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(fit_cores), "--out", str(fit)]
    print("+", " ".join(command), flush=True)
    fitting = subprocess.Popen(command, cwd=ROOT)
    folders = {corner: fit / "spec/model" / corner for corner in CORNERS}
    while fitting.poll() is None and not all((folders[c] / "cells.spice").exists() and
                                             (folders[c] / "header.spice").exists() for c in CORNERS):
        time.sleep(2)
    runners = {}
    for corner in CORNERS:
        if (folders[corner] / "cells.spice").exists() and (folders[corner] / "header.spice").exists():
            runners[corner] = Runner(OUT / "runs" / corner, folders[corner] / "header.spice",
                                     folders[corner] / "cells.spice")
        else:
            failures.append(f"signoff wrote no header or cells for the model testbench at {corner}")

    # transistor points and the core testbench at the band's edges and the drive's ends
    jobs = []
    for corner, runner in runners.items():
        edge_runner = Runner(OUT / "refit" / corner, runner.header, runner.netlist)
        for pin, fin, _ in POINTS:
            jobs.append((("transistor", corner, pin, fin), tone, (runner, "transistor", None, pin, fin)))
        for name, parameters in EDGES.items():
            jobs.append((("edge", corner, name), edge_runner.run, (f"transistor/core_{name}", "core_block.sp",
                                                                    None, parameters)))
    # signoff stops a testbench command after 30 minutes, so the centre fit runs alone on its cores
    # before the transistor runs start
    status = fitting.wait()
    if status != 0:
        failures.append(f"signoff sim of the model testbench exited with {status}")
    transistor_results = pool_run(jobs, jobs_allowed, failures)
    cpu["fit+transistor"] = children() - before

    # the band and drive fit, one corner a core
    before = children()
    fits = pool_run([((corner,), refit, (corner, folders[corner])) for corner in runners
                     if (folders[corner] / "addit_model_params.spice").exists()], len(CORNERS), failures)
    fits = {label[0]: result for label, result in fits.items()}
    cpu["refit"] = children() - before

    # the model's sweeps with the band and drive fit's cards, and the centre fit's cards at the
    # transistor points
    before = children()
    jobs = []
    for corner in fits:
        cards = OUT / "refit" / corner / "addit_model_params.spice"
        runner = runners[corner]
        for pin in POWERS:
            jobs.append((("power", corner, pin, 12.5), tone, (runner, "model", cards, pin, 12.5)))
        # the band's 12.5 GHz point is the input-power sweep's 0 dBm run
        for fin in BANDS:
            if fin != 12.5:
                jobs.append((("band", corner, 0.0, fin), tone, (runner, "model", cards, 0.0, fin)))
        for pin, fin, _ in POINTS:
            if not ((fin == 12.5 and pin in POWERS) or (pin == 0.0 and fin in BANDS)):
                jobs.append((("point", corner, pin, fin), tone, (runner, "model", cards, pin, fin)))
        jobs.append((("wake", corner), runner.run, ("model/wake", "wake.sp", cards)))
    for corner, runner in runners.items():
        cards = folders[corner] / "addit_model_params.spice"
        if cards.exists():
            for pin, fin, _ in POINTS:
                jobs.append((("centre", corner, pin, fin), tone, (runner, "centre", cards, pin, fin)))
    model_results = pool_run(jobs, jobs_allowed, failures)
    cpu["model"] = children() - before

    # tables
    transistors = {label[1:]: result for label, result in transistor_results.items() if label[0] == "transistor"}
    models, centres = {}, {}
    sweeps = {"power": {}, "band": {}}
    t_wake, wake_table = {}, []
    for label, result in model_results.items():
        kind, corner = label[0], label[1]
        if kind == "wake":
            try:
                rows, settled = wake_rows(corner, result, 12.5e9)
            except MeasurementError as error:
                failures.append(f"wake at {corner}: {error}")
                continue
            wake_table += rows
            t_wake[corner] = settled
            continue
        pin, fin = label[2], label[3]
        if kind == "centre":
            centres[(corner, pin, fin)] = result
            continue
        models[(corner, pin, fin)] = result
        if kind in sweeps:
            sweeps[kind].setdefault(corner, []).append(tone_row(corner, pin, fin, result))
        if kind == "power" and pin == 0.0:
            sweeps["band"].setdefault(corner, []).append(tone_row(corner, pin, fin, result))
    comparison = []
    for corner in CORNERS:
        comparison += compare(corner, POINTS, transistors, models, centres)
        for kind in sweeps:
            sweeps[kind].get(corner, []).sort(key=lambda row: (row["pin_dbm"], row["fin_ghz"]))
    write_csv(OUT / "power.csv", [row for c in CORNERS for row in sweeps["power"].get(c, [])], COLUMNS)
    write_csv(OUT / "band.csv", [row for c in CORNERS for row in sweeps["band"].get(c, [])], COLUMNS)
    for kind, axis in (("power", "fin_ghz"), ("band", "pin_dbm")):
        rows = [tone_row(corner, pin, fin, transistors[(corner, pin, fin)]) for corner in CORNERS
                for pin, fin, _ in POINTS if (corner, pin, fin) in transistors
                and (fin == 12.5 if kind == "power" else pin == 0.0)]
        write_csv(OUT / f"{kind}_transistor.csv", rows, COLUMNS)
    write_csv(OUT / "wake.csv", wake_table, ["corner", "time_ns", "p3f0_dbm", "hrr_db"])
    write_csv(OUT / "comparison.csv", comparison, COMPARISON)

    made = datetime.datetime.now(datetime.timezone.utc)
    cpu_minutes = {part: seconds / 60 for part, seconds in cpu.items()}
    run = {"commit": commit, "command": COMMAND, "jobs": jobs_allowed,
           "started": started.strftime("%Y-%m-%d %H:%M UTC"), "made": made.strftime("%Y-%m-%d %H:%M UTC"),
           "wall_minutes": (time.monotonic() - clock) / 60, "cpu_minutes": sum(cpu.values()) / 60,
           "cpu_by_part": cpu_minutes, "fits": fits, "t_wake_ns": t_wake, "failures": failures}
    (OUT / "run.json").write_text(json.dumps(run, indent=1))

    complete = (len(fits) == len(CORNERS) and len(t_wake) == len(CORNERS)
                and len(comparison) == len(CORNERS) * len(POINTS))
    report(run, comparison, fits, sweeps, t_wake, failures)
    for failure in failures:
        print(f"model-sweep: {failure}", file=sys.stderr)
    if failures or not complete:
        sys.exit(1)


if __name__ == "__main__":
    main()
