"""Shared plumbing of the post scripts: locating the run's data and printing figures."""

import os
import pathlib
import sys

from measure.waveform import MeasurementError


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder) / name


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
