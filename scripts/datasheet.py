#!/usr/bin/env python3
"""Writes the datasheet, doc/datasheet.rst, and its plots from a signoff run and the model sweeps."""

import argparse
import csv
import datetime
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the measure package, for the wake records
sys.path.insert(0, str(ROOT))

from results_table import COMPARED, limit_text, statuses, worst  # noqa: E402

GENERATOR = "scripts/datasheet.py"
CORNERS = ("tt", "slow", "fast")
DRAWN_BLOCKS = ("addit_input", "addit_core", "addit_detector", "addit_output")
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
NOMINAL = {"pin_dbm": 0.0, "fin_ghz": 12.5}
F0 = 12.5e9
SWEEP_COLUMNS = ("corner", "pin_dbm", "fin_ghz", "p3f0_dbm", "hrr_db", "worst_order", "line1_dbc",
                 "line2_dbc", "line4_dbc", "line5_dbc", "hrr_drift_db")
WAKE_COLUMNS = ("corner", "time_ns", "p3f0_dbm", "hrr_db")
RUN_KEYS = ("commit", "command", "made", "t_wake_ns", "failures")
LAYOUTS = tuple(block + "_layout.png" for block in DRAWN_BLOCKS)
LABELS = {"pin_dbm": "input power (dBm)", "fin_ghz": "input frequency (GHz)", "hrr_db": "HRR (dB)",
          "p3f0_dbm": "3f0 output (dBm)"}
UNITS = {"pin_dbm": "dBm", "fin_ghz": "GHz", "hrr_db": "dB", "p3f0_dbm": "dBm"}
NAMES = {"hrr_db": "HRR", "p3f0_dbm": "3f0 output"}


class InputError(Exception):
    pass


# readers

def number_of(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where} is {text!r}, not a finite number")
    return value


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from error


def read_csv(path, columns, numbers=()):
    rows = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in columns if column not in (reader.fieldnames or [])]
            if missing:
                raise InputError(f"{path}: no column {', '.join(missing)}")
            for line, row in enumerate(reader, start=2):
                for column in numbers:
                    row[column] = number_of(row[column], f"{path}:{line}: {column}")
                rows.append(row)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from error
    if not rows:
        raise InputError(f"{path} holds no rows")
    return rows


def read_values(path):
    rows = read_csv(path, ("row", "where", "value", "unit"), numbers=("value",))
    for line, row in enumerate(rows, start=2):
        corner = row["where"].split()[0] if row["where"] and row["where"].split() else ""
        if corner not in CORNERS:
            raise InputError(f"{path}:{line}: corner {corner!r} is none of {', '.join(CORNERS)}")
        row["corner"] = corner
    return rows


def read_statuses(path):
    return {about: status.replace(" on the schematic", "")
            for about, status in statuses(read_text(path)).items()}


def read_json(path, keys):
    try:
        found = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON: {error}") from error
    missing = [key for key in keys if not isinstance(found, dict) or key not in found]
    if missing:
        raise InputError(f"{path} has no {', '.join(missing)}")
    return found


def read_post(path, names):
    figures = {}
    for line in read_text(path).splitlines():
        name, equals, value = line.partition("=")
        if equals:
            figures[name.strip()] = value.strip()
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path} has no {', '.join(missing)}")
    return {name: number_of(figures[name], f"{name} in {path}") for name in names}


def read_pending(path):
    rows = []
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) < 2:
            raise InputError(f"{path}:{line}: {fields[0]} has no reason")
        rows.append((fields[0], fields[1]))
    return rows


def read_sweep_table(path, axis, columns=SWEEP_COLUMNS):
    """Rows of one sweep file, as arrays per corner sorted along `axis`."""
    numbers = [column for column in columns if column != "corner"]
    rows = read_csv(path, columns, numbers)
    found = {}
    for line, row in enumerate(rows, start=2):
        if row["corner"] not in CORNERS:
            raise InputError(f"{path}:{line}: corner {row['corner']!r} is none of {', '.join(CORNERS)}")
        found.setdefault(row["corner"], []).append(row)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise InputError(f"{path} has no rows for corner {', '.join(missing)}")

    table = {}
    for corner, mine in found.items():
        mine.sort(key=lambda row: row[axis])
        arrays = {column: np.array([row[column] for row in mine]) for column in numbers}
        if len(mine) < 2 or np.any(np.diff(arrays[axis]) <= 0):
            raise InputError(f"{path}: {axis} at {corner} needs at least two distinct values, "
                             "none repeated")
        table[corner] = arrays
    return table


def read_sweep(folder):
    folder = pathlib.Path(folder)
    run = read_json(folder / "run.json", RUN_KEYS)
    wake = run["t_wake_ns"]
    if not isinstance(wake, dict):
        raise InputError(f"{folder / 'run.json'}: t_wake_ns is not a table of corners")
    missing = [corner for corner in CORNERS if corner not in wake]
    if missing:
        raise InputError(f"{folder / 'run.json'}: t_wake_ns has no {', '.join(missing)}")
    run["t_wake_ns"] = {corner: number_of(wake[corner], f"t_wake_ns of {corner} in {folder / 'run.json'}")
                        for corner in CORNERS}
    return {
        "power": read_sweep_table(folder / "power.csv", "pin_dbm"),
        "band": read_sweep_table(folder / "band.csv", "fin_ghz"),
        "power_points": read_sweep_table(folder / "power_transistor.csv", "pin_dbm"),
        "band_points": read_sweep_table(folder / "band_transistor.csv", "fin_ghz"),
        "wake": read_sweep_table(folder / "wake.csv", "time_ns", WAKE_COLUMNS),
        "run": run,
    }


def read_config(name):
    """The configuration's rows: the specification's (from its include) and its own."""
    config = tomllib.loads(read_text(ROOT / f"signoff/{name}.toml"))
    included = tomllib.loads(read_text(ROOT / config["include"])) if "include" in config else {}
    return included.get("spec", []), config.get("spec", [])


def transistor_view(run):
    """'extracted' when any block of the run is simulated from its layout, else 'schematic'."""
    netlists = sorted((run / "netlists").glob("*.spice"))
    if not netlists:
        raise InputError(f"{run / 'netlists'} holds no netlists")
    drawn = [path.name.split(".")[0] for path in netlists if ".schematic." not in path.name]
    schematic = [path.name.split(".")[0] for path in netlists if ".schematic." in path.name]
    return ("extracted" if drawn else "schematic"), drawn, schematic


def commit_of(folder):
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode or not result.stdout.strip():
        raise InputError(f"{folder} is in no git repository, so its run has no commit")
    return result.stdout.strip()


# tables

def held_corners(spec):
    return spec.get("corners", ("tt",) if "samples" in spec else CORNERS)


def view_of(spec, view):
    bench = spec["figure"].split(".")[0]
    if bench != "model":
        return view
    return f"model against {view}" if spec["name"] in COMPARED else "model"


def result_rows(specs, values, status, view, folder=None):
    """One line per row: its limit, worst figure per corner, view and status."""
    names = {spec["name"] for spec in specs}
    strays = sorted({row["row"] for row in values} - names)
    if strays:
        raise InputError(f"{folder / 'spec/values.csv' if folder else 'the run'} holds values of "
                         f"{', '.join(strays)}, which no row of the configuration names")

    lines = []
    for spec in specs:
        mine = [row for row in values if row["row"] == spec["name"]]
        cells = []
        for corner in CORNERS:
            found = [row["value"] for row in mine if row["corner"] == corner]
            if found:
                cells.append(f"{worst(spec, found):.4g}")
            elif corner not in held_corners(spec):
                cells.append("not held")
            else:
                cells.append("not run")
        if spec["about"] not in status:
            raise InputError(f"{folder / 'spec/table.md' if folder else 'the status table'} has no line "
                             f"for row {spec['name']}")
        lines.append({
            "name": spec["name"],
            "stretch": bool(spec.get("stretch")),
            "about": spec["about"],
            "limit": limit_text(spec),
            "unit": spec.get("unit", ""),
            "cells": cells,
            "view": view_of(spec, view) if mine else "none",
            "status": status[spec["about"]],
        })
    return lines


def find_spec(specs, name):
    for spec in specs:
        if spec["name"] == name:
            return spec
    raise InputError(f"no row {name} in the specification")


# transistor points

def wake_envelope(path):
    """3f0 output of the wake record in windows stepped as the wake row reads them."""
    from measure.settle import WINDOW_PERIODS, crossing
    from measure.spectrum import analyse
    from measure.waveform import MeasurementError, period_samples, read_wrdata, uniform_step

    try:
        time, (outp, outn, enable) = read_wrdata(path, ["outp", "outn", "en"])
        start = crossing(time, enable, (enable.max() + enable.min()) / 2, rising=True)
        period = period_samples(uniform_step(time), F0)
        width = WINDOW_PERIODS * period
        first = int(np.searchsorted(time, start))
        output = outp - outn
        ends, levels = [], []
        for begin in range(first, len(time) - width + 1, period):
            window = analyse(output[begin:begin + width], WINDOW_PERIODS, silent_ok=True)
            ends.append(time[begin + width - 1] - start)
            levels.append(window["p3f0_dbm"])
    except MeasurementError as error:
        raise InputError(f"{path}: {error}") from error
    if len(ends) < 2:
        raise InputError(f"{path} holds fewer than two windows after EN rises")
    return {"time_ns": np.array(ends) * 1e9, "p3f0_dbm": np.array(levels)}


def wake_points(run):
    points = {}
    for corner in CORNERS:
        folder = run / "spec/wake" / corner
        points[corner] = wake_envelope(folder / "wake.txt")
        points[corner]["t_wake_ns"] = read_post(folder / "post.log", ("t_wake_ns",))["t_wake_ns"]
    return points


def largest_difference(model, points, axis, figure):
    """The transistor point farthest from the model line, read between the model's steps."""
    largest = None
    for corner in CORNERS:
        line = model[corner]
        for at, measured in zip(points[corner][axis], points[corner][figure]):
            if not line[axis][0] <= at <= line[axis][-1]:
                raise InputError(f"the model sweep of {figure} at {corner} does not reach {axis} {at:g}")
            predicted = float(np.interp(at, line[axis], line[figure]))
            if largest is None or abs(measured - predicted) > abs(largest["difference"]):
                largest = {"difference": float(measured) - predicted, "corner": corner, "at": float(at),
                           "measured": float(measured), "predicted": predicted}
    return largest


# plots

def png(figure, description):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100,
                   metadata={"Software": GENERATOR, "Description": description})
    return buffer.getvalue()


def new_axes():
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    axes.grid(True, color="0.9")
    return figure, axes


def outside_legend(axes):
    # beside the axes, because inside it hides points at the band edges
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)


def sweep_plot(model, points, axis, quantity, limits, description):
    figure, axes = new_axes()
    for corner in CORNERS:
        axes.plot(model[corner][axis], model[corner][quantity], color=COLOURS[corner],
                  label=f"{corner}, model")
        axes.plot(points[corner][axis], points[corner][quantity], "o", color=COLOURS[corner],
                  label=f"{corner}, extracted")
    for value, start, stop, text in limits:
        axes.hlines(value, start, stop, colors="black", linestyles="dashed", linewidth=1)
        axes.annotate(text, (start, value), textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_xlabel(LABELS[axis])
    axes.set_ylabel(LABELS[quantity])
    outside_legend(axes)
    figure.tight_layout()
    return png(figure, description)


def wake_plot(model, points, limit, description):
    figure, axes = new_axes()
    top = max(max(np.max(model[corner]["p3f0_dbm"]), np.max(points[corner]["p3f0_dbm"]))
              for corner in CORNERS) + 3
    for corner in CORNERS:
        axes.plot(model[corner]["time_ns"], model[corner]["p3f0_dbm"], color=COLOURS[corner],
                  label=f"{corner}, model")
        shown = np.isfinite(points[corner]["p3f0_dbm"])
        axes.plot(points[corner]["time_ns"][shown][::4], points[corner]["p3f0_dbm"][shown][::4], "o",
                  markersize=3, color=COLOURS[corner], label=f"{corner}, extracted")
        axes.axvline(points[corner]["t_wake_ns"], color=COLOURS[corner], linestyle="dashed", linewidth=1)
    axes.axvline(limit, color="black", linestyle="dashed", linewidth=1)
    axes.annotate(f"wake limit, {limit:g} ns", (limit, top - 30), textcoords="offset points",
                  xytext=(4, 4), fontsize=8)
    axes.set_ylim(top - 40, top)
    axes.set_xlim(left=0)
    axes.set_xlabel("time after EN rises (ns)")
    axes.set_ylabel("3f0 output (dBm)")
    outside_legend(axes)
    figure.tight_layout()
    return png(figure, description)


# document

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def pending_section(pending):
    if not pending:
        return paragraph("signoff/pending lists no row: every row is met and every part is built.")
    return (paragraph("The rows below are not met yet, name a part that is not built yet, or name a planted",
                      "fault that its row no longer catches.",
                      "Each stands in signoff/pending with its reason.")
            + list_table("Pending", ["Key", "Reason"],
                         [[f"``{key}``", escape(reason)] for key, reason in pending], [25, 75]))


def figure_block(name, title, caption):
    return [f".. figure:: {name}", f"   :alt: {title}", "", f"   {title}. {caption}".rstrip(), ""]


def shown_path(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def difference_sentence(largest, quantity, axis):
    unit = UNITS[quantity]
    direction = "lower" if largest["difference"] > 0 else "higher"
    return (f"The extracted {NAMES[quantity]} lies within {abs(largest['difference']):.2f} dB of the model, "
            f"which reads {direction} by that much at {largest['corner']} and {largest['at']:g} {UNITS[axis]} "
            f"({largest['predicted']:.2f} {unit} against {largest['measured']:.2f} {unit} extracted).")


def characteristics(specification, sweep, power_points, band_points, wake, runs, description):
    """The plots, as PNG bytes keyed by name, and their section of the document."""
    hrr = find_spec(specification, "hrr")["min"]
    hrr_range = find_spec(specification, "hrr_input_range")
    p3f0 = find_spec(specification, "p3f0")["min"]
    p3f0_band = find_spec(specification, "p3f0_band")
    wake_limit = find_spec(specification, "wake")["max"]
    lowest, highest = min(hrr_range["at"]["pin_dbm"]), max(hrr_range["at"]["pin_dbm"])
    band_low, band_high = min(p3f0_band["at"]["fin_ghz"]), max(p3f0_band["at"]["fin_ghz"])
    power, band, model_run = sweep["power"], sweep["band"], sweep["run"]
    swept = (power["tt"]["pin_dbm"][0], power["tt"]["pin_dbm"][-1])

    figures = [
        ("datasheet_hrr_power.png", "HRR against input power at 12.5 GHz", power, power_points, "pin_dbm",
         "hrr_db", [(hrr, *swept, f"hrr limit at 0 dBm, {hrr:g} dB"),
                    (hrr_range["min"], lowest, highest, f"hrr_input_range limit, {hrr_range['min']:g} dB")],
         f"The dashed lines are the specification's limits of {hrr:g} dB at 0 dBm and {hrr_range['min']:g} dB "
         f"from {lowest:g} to {highest:g} dBm."),
        ("datasheet_p3f0_power.png", "Output at 3f0 against input power at 12.5 GHz", power, power_points,
         "pin_dbm", "p3f0_dbm", [(p3f0, *swept, f"p3f0 limit, {p3f0:g} dBm")],
         f"The output is read into 100 ohm differential. The dashed line is the specification's limit of "
         f"{p3f0:g} dBm."),
        ("datasheet_hrr_band.png", "HRR against input frequency at 0 dBm", band, band_points, "fin_ghz",
         "hrr_db", [], "The specification holds HRR at 12.5 GHz alone, so no limit is drawn."),
        ("datasheet_p3f0_band.png", "Output at 3f0 against input frequency at 0 dBm", band, band_points,
         "fin_ghz", "p3f0_dbm",
         [(p3f0_band["min"], band_low, band_high, f"p3f0_band limit, {p3f0_band['min']:g} dBm")],
         f"The dashed line is the specification's limit of {p3f0_band['min']:g} dBm from {band_low:g} to "
         f"{band_high:g} GHz."),
    ]
    plots, text = {}, []
    for name, title, model, points, axis, quantity, limits, remark in figures:
        plots[name] = sweep_plot(model, points, axis, quantity, limits, f"{title}. {description}")
        text += figure_block(name, title, f"{remark} {runs} Generated by {GENERATOR}.")
        text += paragraph(difference_sentence(largest_difference(model, points, axis, quantity), quantity, axis))

    title = "Output at 3f0 after EN rises"
    plots["datasheet_wake.png"] = wake_plot(sweep["wake"], wake, wake_limit, f"{title}. {description}")
    text += figure_block("datasheet_wake.png", title, (
        "Each point is a window of eight periods of f0, placed at its end and counted from the 50% point "
        "of EN. The markers show every fourth window of the extracted wake records. The dashed verticals "
        "are the extracted wake time of each corner and, in black, the specification's limit of "
        f"{wake_limit:g} ns. {runs} Generated by {GENERATOR}."))
    gaps = {corner: model_run["t_wake_ns"][corner] - wake[corner]["t_wake_ns"] for corner in CORNERS}
    widest = max(CORNERS, key=lambda corner: abs(gaps[corner]))
    text += paragraph(
        "The extracted wake times are " + ", ".join(
            f"{wake[corner]['t_wake_ns']:.2f} ns at {corner}" for corner in CORNERS[:-1])
        + f" and {wake[CORNERS[-1]]['t_wake_ns']:.2f} ns at {CORNERS[-1]}.",
        f"The model's wake time differs most at {widest}, where it is {abs(gaps[widest]):.2f} ns "
        + ("later" if gaps[widest] > 0 else "earlier") + f" ({model_run['t_wake_ns'][widest]:.2f} ns).")
    return plots, text


def build(run_folder, sweep_folder, out):
    """Every file of the datasheet as bytes, keyed by name; nothing is written here."""
    run_folder = pathlib.Path(run_folder)
    addit = run_folder / "addit"
    specification, own = read_config("addit")
    values = read_values(addit / "spec/values.csv")
    status = read_statuses(addit / "spec/table.md")
    verdicts = {"addit": read_json(addit / "report.json", ("verdict",))["verdict"]}
    view, drawn, schematic = transistor_view(addit)
    lines = result_rows(specification + own, values, status, view, addit)

    blocks = []
    checks = {}
    for block in DRAWN_BLOCKS:
        folder = run_folder / block
        report = read_json(folder / "report.json", ("verdict", "checks"))
        verdicts[block] = report["verdict"]
        try:
            checks[block] = {check: report["checks"][check]["status"] for check in ("drc", "lvs")}
        except (KeyError, TypeError):
            raise InputError(f"{folder / 'report.json'} has no DRC or LVS status") from None
        block_spec, block_own = read_config(block)
        block_rows = result_rows(block_spec + block_own, read_values(folder / "spec/values.csv"),
                                 read_statuses(folder / "spec/table.md"), transistor_view(folder)[0], folder)
        blocks += [(block, line) for line in block_rows]
    pending = read_pending(ROOT / "signoff/pending")
    corners = tomllib.loads(read_text(ROOT / "signoff/addit.limits.toml")).get("corner", [])

    sweep = read_sweep(sweep_folder)
    power_points, band_points = sweep["power_points"], sweep["band_points"]
    wake = wake_points(addit)
    layouts = [ROOT / "doc" / name for name in LAYOUTS]
    for path in layouts:
        if not path.exists():
            raise InputError(f"{path} is missing; make pictures draws it")

    # runs named in the document
    commit = commit_of(run_folder)
    stamp = datetime.datetime.fromtimestamp((addit / "spec/values.csv").stat().st_mtime, datetime.timezone.utc)
    made = f"{stamp:%Y-%m-%d %H:%M} UTC"
    model_run = sweep["run"]
    runs = (f"Model curves and transistor markers from ``{model_run['command']}`` on commit {model_run['commit']}, "
            f"made {model_run['made']}; wake markers from ``signoff run signoff/addit.toml`` on commit {commit}, "
            f"values written {made}.")
    source = f"from the signoff run in {shown_path(run_folder)} and the model sweeps in {shown_path(sweep_folder)}"
    description = (f"Generated by {GENERATOR} {source}. Model and transistor points: {model_run['command']} on "
                   f"commit {model_run['commit']}, made {model_run['made']}. Wake records: signoff run on commit "
                   f"{commit}, values written {made}.")
    plots, plot_text = characteristics(specification, sweep, power_points, band_points, wake, runs, description)

    text = [f".. Generated by {GENERATOR} {source}.",
            "   Edit the script and run it again rather than editing this file.", ""]
    text += heading("ADDIT frequency tripler", "=")
    text += paragraph(
        "ADDIT is a hard macro in IHP SG13G2 that triples a differential 12.5 GHz reference to 37.5 GHz.",
        "Its core is a quad of npn13G2 pairs shaped to a cubic trans-characteristic, after the tripler of",
        "Pirbazari and Mazzanti, \"E-band Frequency Sextupler with >35dB Harmonics Rejection over 20GHz",
        "Bandwidth in 55nm BiCMOS\", Section IV. An envelope detector sets the offset between the core",
        "pairs from the drive amplitude, which keeps f0 suppressed across input power.",
        "An input pair with an f0 tank drives the core, an output pair on a resistor-defined tail with a",
        "3f0 tank drives the load, and EN low puts the macro to sleep.")

    text += heading("Pins", "-")
    text += list_table("Pins", ["Pin", "Direction", "Level"], [
        ["VDD, VSS", "supply", "1.5 V plus or minus 5%"],
        ["INP, INN", "input", "12.5 GHz (11.7 to 13.3 GHz), -5 to +5 dBm from 50 ohm through a balun, "
                              "100 ohm differential, AC-coupled inside"],
        ["OUTP, OUTN", "output", "37.5 GHz into 100 ohm differential, DC at VDD through the output tank"],
        ["EN", "input", "1.5 V CMOS, active high. Low puts the macro to sleep."],
        ["IREF", "input", "Sinks 100 uA from the user's reference, which must stay live in sleep. "
                          "A reference switched on with EN fails the wake-up time."],
    ], [14, 12, 74])

    text += heading("Operating conditions", "-")
    text += list_table("Operating conditions", ["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [
        ["Supply, VDD", "1.425", "1.5", "1.575", "V"],
        ["Temperature", "-20", "27", "85", "C"],
        ["Input frequency", "11.7", "12.5", "13.3", "GHz"],
        ["Input power, from 50 ohm through a balun", "-5", "0", "+5", "dBm"],
        ["Load, differential", "", "100", "", "ohm"],
        ["Reference current, IREF", "", "100", "", "uA"],
    ], [40, 15, 15, 15, 15])
    text += paragraph("The band-edge output of -6 dBm holds at 0 dBm. With -5 dBm at the input it holds at the",
                      "specification's corners (-4.57 dBm or more) but fails with slow transistors hot, where it",
                      "falls to -8.14 dBm (``signoff sim`` of the tone testbench with crossings/addit_crossings.toml",
                      "on commit 194f6e0).")
    text += paragraph("Every figure below is simulated at the three corners of the specification.")
    text += list_table("Corners", ["Corner", "Transistors", "Passives", "HBT", "VDD", "Temperature"], [
        [corner["name"], corner["process"], corner.get("res", "typical"), corner.get("hbt", "typical"),
         f"{corner['vdd']:g} V", f"{corner['temp']:g} C"] for corner in corners
    ], [15, 15, 15, 15, 20, 20])

    text += heading("Results", "-")
    text += paragraph(
        "The figures come from ``signoff run`` of signoff/addit.toml and of the configurations of the drawn",
        f"blocks ({', '.join(f'signoff/{block}.toml' for block in DRAWN_BLOCKS)}) on commit {commit},",
        f"and the values of addit were written {made}.",
        "Each is the worst over the row's input levels, band edges or mismatch samples at that corner.",
        "A row reads not held at a corner that it does not name, and not run where its bench has not run.",
        "The runs ended " + ", ".join(f"SIGNOFF {verdicts[name]} for {name}" for name in ("addit",) + DRAWN_BLOCKS[:-1])
        + f" and SIGNOFF {verdicts[DRAWN_BLOCKS[-1]]} for {DRAWN_BLOCKS[-1]}.")
    header = ["Row", "Condition", "Limit", "tt", "slow", "fast", "Unit", "View", "Status"]
    widths = [12, 30, 10, 7, 7, 7, 5, 12, 10]

    def cells(line):
        name = f"``{line['name']}``" + (" (stretch)" if line["stretch"] else "")
        return [name, escape(line["about"]), line["limit"], *line["cells"], line["unit"], line["view"],
                line["status"]]

    text += list_table("Rows of the specification", header,
                       [cells(line) for line in lines[:len(specification)]], widths)
    text += list_table("Rows of the project", header, [cells(line) for line in lines[len(specification):]], widths)
    if drawn and schematic:
        text += paragraph(
            f"Extracted figures simulate {' and '.join(drawn)} from their layout extraction and",
            f"{' and '.join(schematic)} from their schematics.",
            "The tables of signoff label such a mixed run schematic.")
    elif drawn:
        text += paragraph("Extracted figures simulate every block from its layout extraction, with the lumped",
                          "inductors, traps and wire loads between the blocks from the schematic.")
    text += list_table("Rows of the drawn blocks", ["Block", *header],
                       [[block, *cells(line)] for block, line in blocks], [10, 12, 26, 9, 7, 7, 7, 5, 8, 9])
    if all(status == "pass" for check in checks.values() for status in check.values()):
        text += paragraph(f"{', '.join(DRAWN_BLOCKS[:-1])} and {DRAWN_BLOCKS[-1]} pass DRC and LVS in their own "
                          "configurations.")
    else:
        text += paragraph("In their own configurations, " + ", and ".join(
            f"{block} reads {checks[block]['drc']} in DRC and {checks[block]['lvs']} in LVS"
            for block in DRAWN_BLOCKS) + ".")

    text += heading("Pending", "-")
    text += pending_section(pending)

    text += heading("Characteristics", "-")
    text += paragraph(
        "In each plot the lines are the model and the markers the extracted transistors, in the colour of",
        "their corner. Where the two are compared, the model is read between its steps by linear",
        "interpolation. The model is the band and drive fit of make model-sweep, which fits its tanks and",
        "drive network to the transistors at 11.7 and 13.3 GHz and at -5 and +5 dBm beside 12.5 GHz and",
        "0 dBm; the markers at 12.1 and 12.9 GHz and at -10 and +8 dBm are points that no fit reads",
        f"(doc/model-sweep.rst). The curves and the band and power markers come from the model sweep on commit",
        f"{model_run['commit']}; the wake markers come from the sign-off run named above.")
    if model_run["failures"]:
        text += paragraph("The model sweep reported these failures:")
        text += [f"- {escape(failure)}" for failure in model_run["failures"]] + [""]
    text += plot_text

    text += heading("Layout", "-")
    text += paragraph("The drawn blocks are shown as ``make pictures`` draws them from their layout scripts.")
    for block, path in zip(DRAWN_BLOCKS, layouts):
        text += figure_block(os.path.relpath(path, out), f"{block} as drawn", "")

    files = {"datasheet.rst": ("\n".join(text).rstrip() + "\n").encode()}
    files.update(plots)
    return files


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet and its plots.")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff", type=pathlib.Path,
                        help="folder of the last signoff run (default build/signoff)")
    parser.add_argument("sweep", nargs="?", default=ROOT / "build/model-sweep", type=pathlib.Path,
                        help="folder of the model sweeps (default build/model-sweep)")
    parser.add_argument("--out", default=ROOT / "doc", type=pathlib.Path,
                        help="folder for datasheet.rst and its plots (default doc)")
    arguments = parser.parse_args()
    try:
        import matplotlib
    except ImportError:
        sys.exit("datasheet: matplotlib is not installed; the plots need it")
    matplotlib.use("Agg")
    try:
        files = build(arguments.run, arguments.sweep, arguments.out.resolve())
    except InputError as error:
        sys.exit(f"datasheet: {error}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (arguments.out / name).write_bytes(content)
    print(f"datasheet: wrote {', '.join(sorted(files))} in {shown_path(arguments.out)}")


if __name__ == "__main__":
    main()
