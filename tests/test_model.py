import math
import pathlib
import tempfile
import unittest

import numpy as np

from measure.model import (Knob, bias_start, calibrate, detector_line, line_before_and_after,
                           envelope_time_constant, read_figures)
from measure.waveform import MeasurementError

F0 = 12.5e9
STEP = 0.5e-12
PERIOD = round(1 / (F0 * STEP))


def vos_step(tau, before=0.157, after=0.245, step_time=6e-9, stop=24e-9, ripple=2e-3):
    time = np.arange(round(stop / STEP) + 1) * STEP
    vos = np.where(time < step_time, before,
                   after + (before - after) * np.exp(-(time - step_time) / tau))
    return time, vos + ripple * np.cos(2 * 2 * math.pi * F0 * time)


class ReadFigures(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_named_figures(self):
        path = self.write("Note: x\nvos_mv = 215.7\na_d1_v = 7.5e-01\nother = 3\n")
        self.assertEqual(read_figures(path, ["vos_mv", "a_d1_v"]), {"vos_mv": 215.7, "a_d1_v": 0.75})

    def test_refuses_missing_figure(self):
        path = self.write("vos_mv = 215.7\n")
        with self.assertRaises(MeasurementError):
            read_figures(path, ["vos_mv", "a_d1_v"])

    def test_refuses_garbled_figure(self):
        path = self.write("vos_mv = 21x5\na_d1_v = 0.75\n")
        with self.assertRaises(MeasurementError):
            read_figures(path, ["vos_mv", "a_d1_v"])

    def test_refuses_missing_file(self):
        with self.assertRaises(MeasurementError):
            read_figures(pathlib.Path(tempfile.gettempdir()) / "no_such_run.log", ["vos_mv"])


class Records(unittest.TestCase):
    def test_envelope_time_constant(self):
        for tau in (0.8e-9, 1.5e-9, 2.5e-9):
            time, vos = vos_step(tau)
            found, step = envelope_time_constant(time, vos, F0, 6e-9)
            self.assertAlmostEqual(found / tau, 1, delta=0.03)
            self.assertAlmostEqual(step, 0.088, delta=0.001)

    def test_envelope_step_down_and_truncated(self):
        time, vos = vos_step(1.2e-9, before=0.245, after=0.157)
        found, step = envelope_time_constant(time, vos, F0, 6e-9)
        self.assertAlmostEqual(found / 1.2e-9, 1, delta=0.03)
        self.assertLess(step, 0)
        with self.assertRaises(MeasurementError):
            envelope_time_constant(time[:round(8e-9 / STEP)], vos[:round(8e-9 / STEP)], F0, 6e-9)

    def test_bias_start(self):
        for tau, seed in ((0.9e-9, 2e-3), (0.4e-9, 0.05)):
            time = np.arange(2001) * 10e-12
            enable = np.where(time < 1e-9, 0.0, 1.5)
            grown = seed * np.exp((1 + seed) * np.clip(time - 1e-9, 0, None) / tau)
            share = (grown - seed) / (1 + grown)
            supply = 1e-6 + 22e-3 * share * np.exp(-np.clip(time - 12e-9, 0, None) / 3e-9)
            found, found_seed = bias_start(time, enable, supply)
            self.assertAlmostEqual(found / tau, 1, delta=0.03)
            self.assertAlmostEqual(math.log(found_seed / seed), 0, delta=0.1)

    def test_bias_refuses_rising_or_no_enable(self):
        time = np.arange(2001) * 10e-12
        enable = np.where(time < 1e-9, 0.0, 1.5)
        with self.assertRaises(MeasurementError):
            bias_start(time, enable, 1e-3 * time / time[-1])
        with self.assertRaises(MeasurementError):
            bias_start(time, np.zeros_like(time), 1e-3 * np.ones_like(time))

    def test_line_before_and_after_a_step(self):
        time = np.arange(round(24e-9 / STEP) + 1) * STEP
        level = np.where(time < 6e-9, 0.195, 0.351)
        c3 = level * np.cos(3 * 2 * math.pi * F0 * time + 0.7) + 0.02 * np.cos(2 * math.pi * F0 * time)
        low, high = line_before_and_after(time, c3, F0, 3, 6e-9)
        self.assertAlmostEqual(low, 0.195, delta=1e-6)
        self.assertAlmostEqual(high, 0.351, delta=1e-6)
        with self.assertRaises(MeasurementError):
            line_before_and_after(time, c3, F0, 3, 1e-9)


class Detector(unittest.TestCase):
    def test_line_through_three_points(self):
        def vos(a):
            return 0.2155 + 0.338 * (a - 0.75) + 0.09 * (a - 0.75) ** 2
        points = [(0.585, vos(0.585)), (0.75, vos(0.75)), (0.846, vos(0.846))]
        for order in (points, points[::-1]):
            line = detector_line(order)
            self.assertAlmostEqual(line["a_zero"], 0.75)
            self.assertAlmostEqual(line["vos_zero"], 0.2155, places=9)
            self.assertAlmostEqual(line["vos_slope"], 0.338, places=9)
            self.assertAlmostEqual(line["vos_curve"], 0.09, places=8)

    def test_line_refuses_repeated_drive(self):
        with self.assertRaises(MeasurementError):
            detector_line([(0.75, 0.2), (0.75, 0.21), (0.85, 0.24)])


class Calibration(unittest.TestCase):
    def test_recovers_known_coefficients(self):
        # a stand-in for the model: a power law, a cross-coupled power law and a straight line
        truth = {"gain": 3.2e-3, "knee": 0.07, "cap": 120e-15}

        def simulate(values):
            return {"third": 150 * values["gain"] ** 1.1 * (values["knee"] / 0.07) ** 0.2,
                    "ratio": 2.0 * (values["knee"] / 0.1) ** 0.4,
                    "phase": 40 - 2.5e14 * values["cap"]}

        target = simulate(truth)
        knobs = {"third": Knob("gain", 1e-3, target["third"]),
                 "ratio": Knob("knee", 0.2, target["ratio"], slope=0.5),
                 "phase": Knob("cap", 50e-15, target["phase"], kind="linear", slope=-1e14)}
        tolerance = {"third": 1e-4, "ratio": 1e-4, "phase": 1e-3}
        values, figures, residual, count = calibrate(knobs, simulate, tolerance, iterations=20)
        self.assertLessEqual(residual, 1)
        for name in truth:
            self.assertAlmostEqual(values[name] / truth[name], 1, delta=2e-3)

    def test_unreachable_target_reports_residual(self):
        knobs = {"level": Knob("gain", 1.0, 5.0, low=0.5, high=2.0)}
        values, _, residual, count = calibrate(knobs, lambda v: {"level": v["gain"]}, {"level": 0.01},
                                               iterations=4)
        self.assertGreater(residual, 1)
        self.assertEqual(values["gain"], 2.0)
        self.assertEqual(count, 4)

    def test_refuses_missing_model_figure(self):
        knobs = {"level": Knob("gain", 1.0, 2.0)}
        with self.assertRaises(MeasurementError):
            calibrate(knobs, lambda v: {"other": 1.0}, {"level": 0.01}, iterations=3)

    def test_refuses_garbled_model_figure(self):
        for coupled in (False, True):
            knobs = {"level": Knob("gain", 1.0, 2.0), "phase": Knob("cap", 1e-13, 10, kind="angle", slope=1e14)}
            with self.assertRaises(MeasurementError):
                calibrate(knobs, lambda v: {"level": math.nan, "phase": 5.0}, {"level": 0.01, "phase": 1},
                          iterations=5, coupled=coupled)


def phase_near_half_turn(values):
    # a phase that crosses -180 degrees as the capacitance grows, read as the bench prints it
    return {"phase": (-172.8 - 0.7e15 * (values["cap"] - 145e-15) + 180) % 360 - 180}


def output_pair(values):
    # a stand-in for the output pair: the 3f0 gain follows all three knobs, the f0 ratio the
    # width and the delay, and the 5f0 ratio the delay and the width
    gain, width, delay = values["current"], values["width"], values["delay"]
    return {"level": 100 * gain * (0.2 / width) ** 0.8 * math.exp(-4e10 * delay),
            "ratio": 0.3 * (width / 0.2) ** 0.6 * math.exp(4e10 * delay),
            "fifth": -3 - 6e11 * delay + 4 * math.log(width / 0.2)}


class Coupled(unittest.TestCase):
    def test_angle_error_wraps(self):
        knob = Knob("cap", 145e-15, -179, kind="angle", slope=-2e14)
        self.assertAlmostEqual(knob.error(179), 2)
        self.assertAlmostEqual(knob.error(-175), -4)
        self.assertAlmostEqual(Knob("cap", 145e-15, 170, kind="angle").error(-170), -20)

    def test_angle_knob_crosses_half_turn(self):
        # the first step overshoots past -180 degrees, where the phase reads about +170
        target = phase_near_half_turn({"cap": 152e-15})["phase"]
        self.assertAlmostEqual(target, -177.7, delta=0.01)
        for kind in ("angle", "linear"):
            knob = Knob("cap", 145e-15, target, kind=kind, slope=-2e14, low=0, high=1e-12, largest=50e-15)
            values, _, residual, _ = calibrate({"phase": knob}, phase_near_half_turn, {"phase": 0.1},
                                               iterations=8)
            if kind == "angle":
                self.assertLessEqual(residual, 1)
                self.assertAlmostEqual(values["cap"] / 152e-15, 1, delta=1e-3)
            else:
                self.assertGreater(residual, 10)

    def test_recovers_cross_coupled_coefficients(self):
        truth = {"current": 12e-3, "width": 0.17, "delay": 3.8e-12}
        target = output_pair(truth)
        tolerance = {"level": 0.001, "ratio": 0.001, "fifth": 0.01}

        def knobs(current, width, delay):
            return {"level": Knob("current", current, target["level"]),
                    "ratio": Knob("width", width, target["ratio"], slope=0.3, low=0.02, high=5.0,
                                  largest=math.log(1.5)),
                    "fifth": Knob("delay", delay, target["fifth"], kind="linear", slope=-7e11, low=0,
                                  high=20e-12, largest=3e-12)}

        for start in ((14e-3, 0.21, 4e-12), (20e-3, 0.3, 7e-12)):
            values, figures, residual, count = calibrate(knobs(*start), output_pair, tolerance, iterations=10,
                                                         coupled=True)
            self.assertLessEqual(residual, 1)
            self.assertLessEqual(count, 7)
            for name in truth:
                self.assertAlmostEqual(values[name] / truth[name], 1, delta=5e-3)

    def test_probe_turns_back_at_a_bound(self):
        truth = {"current": 12e-3, "width": 0.17, "delay": 0.5e-12}
        target = output_pair(truth)
        knobs = {"level": Knob("current", 14e-3, target["level"]),
                 "ratio": Knob("width", 0.21, target["ratio"], slope=0.3, low=0.02, high=0.21),
                 "fifth": Knob("delay", 0.0, target["fifth"], kind="linear", slope=-7e11, low=0,
                               high=20e-12, largest=3e-12)}
        values, _, residual, _ = calibrate(knobs, output_pair, {"level": 0.001, "ratio": 0.001, "fifth": 0.01},
                                           iterations=12, coupled=True)
        self.assertLessEqual(residual, 1)
        self.assertAlmostEqual(values["width"] / 0.17, 1, delta=5e-3)
        self.assertAlmostEqual(values["delay"] / 0.5e-12, 1, delta=0.05)

    def test_too_few_runs_to_probe(self):
        knobs = {"level": Knob("current", 14e-3, 2.0), "ratio": Knob("width", 0.21, 0.3, slope=0.3)}
        values, _, residual, count = calibrate(knobs, lambda v: output_pair({**v, "delay": 0}), {"level": 0.01,
                                               "ratio": 0.01}, iterations=2, coupled=True)
        self.assertEqual(count, 1)
        self.assertGreater(residual, 1)
        self.assertEqual(values, {"current": 14e-3, "width": 0.21})


if __name__ == "__main__":
    unittest.main()


class Edges(unittest.TestCase):
    """The figures of the band and drive fit (measure.model_bench)."""

    def test_base_ratio_of_a_record(self):
        from measure.model_bench import base_ratio
        from tests.test_measure import write_columns
        time = np.arange(40 * PERIOD) * STEP
        phase = 2 * math.pi * F0 * time
        c3 = 0.15 * np.cos(3 * phase) + 0.002 * np.cos(phase)
        bases = 0.12 * np.cos(3 * phase - 0.3) + 0.004 * np.cos(5 * phase)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "core_tone.txt"
            write_columns(path, ["time", "c3p", "c3n", "bp", "bn", "f0"],
                          [time, c3 / 2, -c3 / 2, bases / 2, -bases / 2, np.full(len(time), F0)])
            self.assertAlmostEqual(base_ratio(path), 0.8, places=4)
            write_columns(path, ["time", "c3p", "c3n", "f0"], [time, c3 / 2, -c3 / 2, np.full(len(time), F0)])
            with self.assertRaisesRegex(MeasurementError, "no column bp, bn"):
                base_ratio(path)

    def test_edge_figures(self):
        from measure.model_bench import edge_figures
        centre = {"a_d1_v": 0.9}
        edges = {"lo": {"a_d1_v": 0.7, "c3_f3_mv": 200.0, "out_f3_gain_db": 1.0},
                 "hi": {"a_d1_v": 1.05, "c3_f3_mv": 300.0, "out_f3_gain_db": 2.5},
                 "weak": {"core_null_mv": 200.0, "c3_f5_mv": 6.0, "out_f3_gain_db": 4.0},
                 "strong": {"core_null_mv": 310.0, "c3_f5_mv": 9.0, "out_f3_gain_db": 1.5}}
        found = edge_figures(centre, edges)
        self.assertAlmostEqual(found["a_band"], 1.5)
        self.assertAlmostEqual(found["a_edges"], math.sqrt(0.7 * 1.05) / 0.9)
        self.assertAlmostEqual(found["c3_band"], 1.5)
        self.assertAlmostEqual(found["out_band_db"], 1.5)
        self.assertAlmostEqual(found["null_ratio"], 1.55)
        self.assertAlmostEqual(found["fifth_ratio"], 1.5)
        self.assertAlmostEqual(found["out_drive_db"], 2.5)
