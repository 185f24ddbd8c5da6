import math
import pathlib
import tempfile
import unittest

import numpy as np

from measure import detector, quiet, summary, tone, wake
from measure.settle import node_settling, wake_time
from measure.spectrum import analyse, power_dbm, strongest_line
from measure.waveform import MeasurementError, read_wrdata, whole_periods

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0 = 12.5e9
STEP = 0.25e-12
PERIOD = round(1 / (F0 * STEP))


def tones(levels, periods=16, phases=None):
    """A record of whole periods of f0 with the given peak amplitude at each harmonic order."""
    count = PERIOD * periods
    phase = 2 * math.pi * np.arange(count) / PERIOD
    phases = phases or {}
    return sum(amplitude * np.cos(order * phase + phases.get(order, 0.3 * order))
               for order, amplitude in levels.items())


def db(level):
    return 10 ** (level / 20)


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Spectrum(unittest.TestCase):
    def test_levels_and_power(self):
        result = analyse(tones({3: 0.3, 1: 0.3 * db(-35), 2: 0.3 * db(-50), 4: 0.3 * db(-45),
                                5: 0.3 * db(-40)}), 16)
        self.assertAlmostEqual(result["hrr_db"], 35.0, delta=0.02)
        self.assertEqual(result["worst"], 1)
        self.assertAlmostEqual(result["lines"][3], 0.3, delta=1e-4)
        self.assertAlmostEqual(result["p3f0_dbm"], 10 * math.log10(0.09 / 200 / 1e-3), delta=0.02)
        self.assertAlmostEqual(result["p3f0_dbm"], -3.468, delta=0.02)
        self.assertEqual(result["harmonic"], 3)

    def test_half_amplitude_is_six_db_less(self):
        full = analyse(tones({3: 0.2}), 16)["p3f0_dbm"]
        half = analyse(tones({3: 0.1}), 16)["p3f0_dbm"]
        self.assertAlmostEqual(full - half, 6.02, delta=0.01)

    def test_worst_spur_in_either_order(self):
        first = analyse(tones({3: 0.2, 1: 0.2 * db(-32), 5: 0.2 * db(-36)}), 16)
        second = analyse(tones({3: 0.2, 1: 0.2 * db(-36), 5: 0.2 * db(-32)}), 16)
        self.assertEqual((first["worst"], second["worst"]), (1, 5))
        self.assertAlmostEqual(first["hrr_db"], 32.0, delta=0.02)
        self.assertAlmostEqual(second["hrr_db"], 32.0, delta=0.02)
        even = analyse(tones({3: 0.2, 2: 0.2 * db(-31), 4: 0.2 * db(-33)}), 16)
        other = analyse(tones({3: 0.2, 2: 0.2 * db(-33), 4: 0.2 * db(-31)}), 16)
        self.assertEqual((even["worst"], other["worst"]), (2, 4))
        self.assertAlmostEqual(other["hrr_db"], 31.0, delta=0.02)

    def test_strongest_line_is_not_always_the_third(self):
        result = analyse(tones({3: 0.1, 1: 0.15, 5: 0.05}), 16)
        self.assertEqual(result["harmonic"], 1)
        self.assertLess(result["hrr_db"], 0)

    def test_record_must_split_into_periods(self):
        with self.assertRaisesRegex(MeasurementError, "periods"):
            analyse(tones({3: 0.1})[:-7], 16)
        with self.assertRaisesRegex(MeasurementError, "empty"):
            analyse(np.array([]), 16)

    def test_power_of_a_known_sine(self):
        self.assertAlmostEqual(power_dbm(math.sqrt(0.2), 100), 0.0, places=9)

    def test_strongest_line_between_bins(self):
        time = np.arange(20000) * STEP
        values = 1e-3 * np.sin(2 * math.pi * 37.13e9 * time) + 0.02 + 3e6 * time
        frequency, power = strongest_line(time, values, 50.0, 2e9)
        self.assertAlmostEqual(frequency / 1e9, 37.13, delta=0.25)
        self.assertAlmostEqual(power, -50.0, delta=0.1)


class Files(unittest.TestCase):
    def test_bad_files_fail_plainly(self):
        expected = {
            "wrdata_empty.txt": "empty",
            "wrdata_truncated.txt": "fields",
            "wrdata_garbled.txt": "not a number",
            "wrdata_no_outn.txt": "no column outn",
            "wrdata_no_time.txt": "not time",
        }
        for name, message in expected.items():
            with self.subTest(name=name), self.assertRaisesRegex(MeasurementError, message):
                read_wrdata(CASES / name, ["outp", "outn", "f0"])
        with self.assertRaisesRegex(MeasurementError, "cannot read"):
            read_wrdata(CASES / "absent.txt", ["outp"])

    def test_uneven_sampling_fails(self):
        time, (outp,) = read_wrdata(CASES / "wrdata_uneven.txt", ["outp"])
        with self.assertRaisesRegex(MeasurementError, "not evenly sampled"):
            whole_periods(time, F0, 1)

    def test_short_record_fails(self):
        time = np.arange(PERIOD * 10) * STEP
        with self.assertRaisesRegex(MeasurementError, "16 are needed"):
            whole_periods(time, F0, 16)

    def tone_record(self, levels_before, levels_after, switch, count=PERIOD * 80, **columns):
        time = np.arange(count) * STEP
        phase = 2 * math.pi * F0 * time
        before = sum(a * np.cos(k * phase) for k, a in levels_before.items())
        after = sum(a * np.cos(k * phase) for k, a in levels_after.items())
        output = np.where(time < switch, before, after)
        signals = {name: np.full(count, 1.0) for name in tone.COLUMNS}
        signals.update(outp=output / 2, outn=-output / 2, f0=np.full(count, F0),
                       d1p=1.4 + 0.3 * np.cos(phase), d1n=1.4 - 0.3 * np.cos(phase),
                       c3p=1.4 + 0.1 * np.cos(3 * phase), c3n=1.4 - 0.1 * np.cos(3 * phase))
        signals.update({name: make(time, phase) for name, make in columns.items()})
        return time, signals

    def run_tone(self, time, signals, names=None):
        names = names or tone.COLUMNS
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "tone.txt"
            write_columns(path, ["time"] + names, [time] + [signals[name] for name in names])
            return tone.measure(path)

    def test_tone_post_script(self):
        levels = {3: 0.3, 1: 0.004}
        figures = self.run_tone(*self.tone_record(levels, levels, 0))
        self.assertAlmostEqual(figures["hrr_db"], 20 * math.log10(0.3 / 0.004), delta=0.02)
        self.assertAlmostEqual(figures["p3f0_dbm"], power_dbm(0.3, 100), delta=0.02)
        self.assertEqual(figures["harmonic"], 3)
        self.assertLess(figures["hrr_drift_db"], 1e-6)
        self.assertLess(figures["p3f0_drift_db"], 1e-6)

    def test_tone_drift_over_four_nanoseconds(self):
        # the last 16 periods differ from the 16 ending 4 ns earlier by 5 dB of f0 and 1 dB of 3f0
        before = {3: 0.3, 5: 0.3 * db(-35)}
        after = {3: 0.3 * db(-1), 5: 0.3 * db(-41)}
        time, signals = self.tone_record(before, after, STEP * PERIOD * 60)
        figures = self.run_tone(time, signals)
        self.assertAlmostEqual(figures["hrr_drift_db"], 5.0, delta=0.02)
        self.assertAlmostEqual(figures["p3f0_drift_db"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["hrr_db"], 40.0, delta=0.02)

    def test_tone_operating_point(self):
        time, signals = self.tone_record({3: 0.3}, {3: 0.3}, 0,
                                         vb1=lambda t, p: 1.2 + 0 * t,
                                         vb2=lambda t, p: 0.95 + 0 * t,
                                         d1p=lambda t, p: 1.45 + 0.375 * np.cos(p) + 0.02 * np.cos(2 * p),
                                         d1n=lambda t, p: 1.45 - 0.375 * np.cos(p) + 0.02 * np.cos(2 * p),
                                         b3=lambda t, p: 1.2 + 0.003 * np.cos(2 * p))
        figures = self.run_tone(time, signals)
        self.assertAlmostEqual(figures["vos_mv"], 250.0, delta=1e-6)
        self.assertAlmostEqual(figures["a_d1_v"], 0.75, delta=1e-6)
        self.assertAlmostEqual(figures["cm2_d1_mv"], 20.0, delta=1e-6)
        self.assertAlmostEqual(figures["vos_ripple_mv"], 1.5, delta=1e-6)

    def chain_record(self, c3_levels):
        def c3(sign):
            return lambda t, p: 1.45 + sign * sum(a / 2 * np.cos(k * p + 0.4 * k) for k, a in c3_levels.items())
        return self.tone_record({3: 0.3}, {3: 0.3}, 0, c3p=c3(1), c3n=c3(-1))

    def test_tone_chain_from_c3_to_the_load(self):
        figures = self.run_tone(*self.chain_record({3: 0.25, 2: 0.012, 1: 0.004}))
        self.assertAlmostEqual(figures["c3_3f0_mv"], 250.0, delta=1e-6)
        self.assertAlmostEqual(figures["c3_2f0_mv"], 12.0, delta=1e-6)
        self.assertAlmostEqual(figures["out_over_c3"], 1.2, delta=1e-6)
        # the load's line is 0.3 V in both, so halving C3 doubles the ratio
        half = self.run_tone(*self.chain_record({3: 0.125, 2: 0.024}))
        self.assertAlmostEqual(half["out_over_c3"], 2.4, delta=1e-6)
        self.assertAlmostEqual(half["c3_2f0_mv"], 24.0, delta=1e-6)

    def test_tone_without_third_at_c3_fails(self):
        with self.assertRaisesRegex(MeasurementError, "no 3f0 at C3"):
            self.run_tone(*self.chain_record({1: 0.01}))

    def test_tone_device_voltages_in_either_order(self):
        def record(input_level, output_level):
            return self.tone_record({3: 0.3}, {3: 0.3}, 0,
                                    d1p=lambda t, p: input_level + 0.4 * np.cos(p),
                                    d1n=lambda t, p: input_level - 0.4 * np.cos(p),
                                    outp=lambda t, p: output_level + 0.15 * np.cos(3 * p),
                                    outn=lambda t, p: output_level - 0.15 * np.cos(3 * p),
                                    input_tail=lambda t, p: 0.2 + 0 * t,
                                    sink_emitter=lambda t, p: 0.05 + 0 * t,
                                    sink_base=lambda t, p: 0.7 + 0 * t,
                                    output_tail=lambda t, p: 0.3 + 0 * t)
        first = self.run_tone(*record(1.5, 1.45))
        second = self.run_tone(*record(1.35, 1.6))
        self.assertAlmostEqual(first["vce_avg_input_v"], 1.3, delta=1e-6)
        self.assertAlmostEqual(first["vce_peak_input_v"], 1.7, delta=1e-4)
        self.assertAlmostEqual(first["vce_avg_max_v"], 1.3, delta=1e-6)
        self.assertAlmostEqual(second["vce_avg_max_v"], 1.3, delta=1e-6)
        self.assertAlmostEqual(first["vce_peak_max_v"], 1.7, delta=1e-4)
        self.assertAlmostEqual(second["vce_peak_output_v"], 1.45, delta=1e-4)
        self.assertAlmostEqual(second["vce_peak_max_v"], 1.55, delta=1e-4)
        self.assertAlmostEqual(first["vce_min_sink_v"], 0.15, delta=1e-6)
        self.assertAlmostEqual(first["vbc_max_sink_v"], 0.5, delta=1e-6)

    def test_tone_missing_column_fails(self):
        time, signals = self.tone_record({3: 0.3}, {3: 0.3}, 0)
        with self.assertRaisesRegex(MeasurementError, "no column b4"):
            self.run_tone(time, signals, [name for name in tone.COLUMNS if name != "b4"])

    def test_tone_without_drive_fails(self):
        time, signals = self.tone_record({3: 0.3}, {3: 0.3}, 0, d1p=lambda t, p: 1.4 + 0 * t,
                                         d1n=lambda t, p: 1.4 + 0 * t)
        with self.assertRaisesRegex(MeasurementError, "no drive"):
            self.run_tone(time, signals)

    def test_tone_record_too_short_for_drift(self):
        time, signals = self.tone_record({3: 0.3}, {3: 0.3}, 0, count=PERIOD * 60)
        with self.assertRaisesRegex(MeasurementError, "periods"):
            self.run_tone(time, signals)

    def quiet_record(self, differential_db_per_ns=20.0, stop=15e-9):
        time = np.arange(0, stop + STEP / 2, STEP)
        ring = 2 * math.pi * 37.5e9

        def kick(at, amplitude, db_per_ns):
            later = np.clip(time - at, 0, None)
            decay = 10 ** (-db_per_ns * later * 1e9 / 20)
            return np.where(time >= at, amplitude * decay * np.sin(ring * later), 0.0)

        differential = kick(1e-9, 2e-3, differential_db_per_ns)
        supply = np.where(time >= 3.01e-9, 5e-3, 0.0) + kick(3.01e-9, 1e-3, 40.0)
        tail = np.where(time >= 10e-9, 1, 0)
        outp = differential / 2 + supply + tail * 1e-4 * np.sin(2 * math.pi * 30e9 * time)
        outn = -differential / 2 + supply + tail * 1e-3 * np.sin(2 * math.pi * 30e9 * time)
        return time, outp, outn

    def run_quiet(self, time, outp, outn):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "quiet.txt"
            write_columns(path, ["time", "outp", "outn"], [time, outp, outn])
            return quiet.measure(path)

    def test_quiet_post_script_takes_the_strongest(self):
        figures = self.run_quiet(*self.quiet_record())
        self.assertAlmostEqual(figures["p_outn_dbm"], -50.0, delta=0.1)
        self.assertAlmostEqual(figures["p_diff_dbm"], power_dbm(0.9e-3, 100), delta=0.1)
        self.assertEqual(figures["p_out_dbm"], figures["p_outn_dbm"])
        self.assertGreater(figures["p_out_dbm"], figures["p_diff_dbm"])

    def test_quiet_kicks_and_ring_downs(self):
        figures = self.run_quiet(*self.quiet_record())
        self.assertAlmostEqual(figures["kick_differential_mv"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["decay_differential_db_per_ns"], 20.0, delta=0.5)
        self.assertAlmostEqual(figures["kick_supply_mv"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["decay_supply_db_per_ns"], 40.0, delta=1.0)

    def test_quiet_growing_mode_reads_negative(self):
        figures = self.run_quiet(*self.quiet_record(differential_db_per_ns=-3.0))
        self.assertAlmostEqual(figures["decay_differential_db_per_ns"], -3.0, delta=0.5)

    def test_quiet_growth_after_the_ring_downs(self):
        steady = self.run_quiet(*self.quiet_record())
        growing = self.run_quiet(*self.quiet_record(differential_db_per_ns=-3.0))
        # the -50 dBm line of outn is the same in both halves of the window
        self.assertLess(abs(steady["p_out_growth_pw"]), 1.0)
        self.assertGreater(growing["p_out_growth_pw"], 1e6)

    def test_quiet_record_must_be_covered(self):
        with self.assertRaisesRegex(MeasurementError, "the record spans"):
            self.run_quiet(*self.quiet_record(stop=12e-9))


class Detector(unittest.TestCase):
    def record(self, tau=1e-9, stop=14e-9, names=("d1p", "d1n", "vb1", "vb2", "f0"), ramp=0.0):
        time = np.arange(0, stop, STEP)
        phase = 2 * math.pi * F0 * time
        later = np.clip(time - 6e-9, 0, None)
        amplitude = np.where(time < 6e-9, 0.6, 0.9)
        vos = np.where(time < 6e-9, 0.15, 0.25 - 0.1 * np.exp(-later / tau) + ramp * later)
        signals = {"d1p": 1.4 + amplitude / 2 * np.cos(phase), "d1n": 1.4 - amplitude / 2 * np.cos(phase),
                   "vb1": 1.2 + 0 * time, "vb2": 1.2 - vos, "f0": np.full(len(time), F0)}
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "detector.txt"
            write_columns(path, ["time"] + list(names), [time] + [signals[name] for name in names])
            return detector.measure(path)

    def test_step_of_the_drive(self):
        figures = self.record()
        self.assertAlmostEqual(figures["vos_low_mv"], 150.0, delta=1e-6)
        self.assertAlmostEqual(figures["vos_high_mv"], 250.0, delta=0.1)
        self.assertAlmostEqual(figures["a_low_v"], 0.6, delta=1e-6)
        self.assertAlmostEqual(figures["a_high_v"], 0.9, delta=1e-6)
        self.assertAlmostEqual(figures["vos_slope_mv_per_v"], 100 / 0.3, delta=0.5)
        # 100 mV falls to 1 mV after ln(100) time constants, read to a period of f0
        self.assertAlmostEqual(figures["vos_settle_ns"], math.log(100), delta=0.1)

    def test_drift_of_the_final_value(self):
        # a ramp of 0.1 mV/ns moves the mean of 16 periods by 0.128 mV against the 16 before
        self.assertAlmostEqual(self.record(tau=0.5e-9, ramp=1e5)["vos_high_drift_mv"], 0.128, delta=1e-3)
        self.assertLess(self.record(tau=0.5e-9)["vos_high_drift_mv"], 1e-3)

    def test_slower_detector_settles_later(self):
        self.assertAlmostEqual(self.record(tau=0.5e-9)["vos_settle_ns"], 0.5 * math.log(100), delta=0.1)

    def test_unsettled_record_fails(self):
        with self.assertRaisesRegex(MeasurementError, "has not settled"):
            self.record(tau=4e-9)

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(MeasurementError, "no column vb2"):
            self.record(names=("d1p", "d1n", "vb1", "f0"))


class Summary(unittest.TestCase):
    def test_view_of_the_run(self):
        mixed = "tone tt: hrr_db=35.5, p3f0_dbm=-3.1\nNot a sign-off. Schematic of addit_input, addit_output; runs in x"
        whole = "Not a sign-off. Schematic of addit_input, addit_core, addit_detector, addit_output; runs in x"
        self.assertEqual(summary.view(mixed), "extracted")
        self.assertEqual(summary.view(whole), "schematic")
        self.assertEqual(summary.figures(mixed, "tone"), {"hrr_db": 35.5, "p3f0_dbm": -3.1})

    def test_figures_of_another_bench_are_not_read(self):
        self.assertEqual(summary.figures("wake tt: t_wake_ns=14.6", "tone"), {})


class Settling(unittest.TestCase):
    def wake_record(self, turn_on, clean_from=None, count=PERIOD * 300):
        time = np.arange(count) * STEP
        phase = 2 * math.pi * F0 * time
        output = np.where(time >= turn_on, 0.2 * np.cos(3 * phase), 0.0)
        if clean_from is not None:
            output = output + np.where(time < clean_from, 0.2 * db(-25), 0.2 * db(-45)) * np.cos(phase)
        enable = np.where(time < 1e-9, 1.5, np.where(time < 2e-9, 0.0, 1.5))
        return time, output, enable

    def test_output_turning_on(self):
        time, output, _ = self.wake_record(7e-9)
        settling, _, _ = wake_time(time, output, 2e-9, F0)
        # the last window short by more than 1 dB ends 7.13 periods after the turn-on
        self.assertGreaterEqual(settling, 5e-9 + 6.5 / F0)
        self.assertLessEqual(settling, 5e-9 + 8.01 / F0)

    def test_leakage_holds_the_output_unsettled(self):
        time, output, _ = self.wake_record(3e-9, clean_from=12e-9)
        settling, last, _ = wake_time(time, output, 2e-9, F0)
        self.assertGreater(last["hrr_db"], 40)
        self.assertGreaterEqual(settling, 10e-9)
        self.assertLessEqual(settling, 10e-9 + 8.01 / F0)

    def test_rising_edge_of_enable(self):
        time, output, enable = self.wake_record(7e-9)
        count = len(time)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "wake.txt"
            flat = np.full(count, 1.0)
            write_columns(path, ["time", "outp", "outn", "en", "vb1", "vb2", "ibin", "ibc", "ibo"],
                          [time, output / 2, -output / 2, enable, flat, flat, flat, flat, flat])
            figures = wake.measure(path, F0)
        # counted from the rise at 2 ns, not from the fall at 1 ns
        self.assertLessEqual(figures["t_wake_ns"], 5 + 8.01 / F0 * 1e9)
        self.assertGreaterEqual(figures["t_wake_ns"], 5 + 6.5 / F0 * 1e9)

    def test_drift_between_the_last_two_windows(self):
        count = PERIOD * 300
        time = np.arange(count) * STEP
        phase = 2 * math.pi * F0 * time
        late = time >= time[count - 8 * PERIOD]
        third = np.where(late, 0.2 * db(0.5), 0.2)
        leak = np.where(late, 0.2 * db(-45), 0.2 * db(-40))
        output = np.where(time >= 3e-9, third * np.cos(3 * phase) + leak * np.cos(phase), 0.0)
        _, _, change = wake_time(time, output, 2e-9, F0)
        self.assertAlmostEqual(change["level_db"], 0.5, delta=0.01)
        self.assertAlmostEqual(change["hrr_db"], 5.5, delta=0.01)

    def test_too_short_after_enable(self):
        time, output, _ = self.wake_record(3e-9, count=PERIOD * 9)
        with self.assertRaisesRegex(MeasurementError, "fewer than two windows"):
            wake_time(time, output, 0.2e-9, F0)

    def test_node_settling_of_an_exponential(self):
        time = np.arange(0, 20e-9, 1e-12)
        values = 0.3 + 0.9 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 1e-9))
        settling, settled = node_settling(time, values, 2e-9)
        self.assertTrue(settled)
        self.assertAlmostEqual(settling * 1e9, math.log(50), delta=0.01)

    def test_falling_node(self):
        time = np.arange(0, 20e-9, 1e-12)
        values = 1.5 - 0.4 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.5e-9))
        settling, settled = node_settling(time, values, 2e-9)
        self.assertTrue(settled)
        self.assertAlmostEqual(settling * 1e9, 0.5 * math.log(50), delta=0.01)

    def test_unsettled_node_is_flagged(self):
        time = np.arange(0, 20e-9, 1e-12)
        settling, settled = node_settling(time, time * 1e8, 2e-9)
        self.assertFalse(settled)
        self.assertAlmostEqual(settling * 1e9, 0.98 * 18, delta=0.01)


if __name__ == "__main__":
    unittest.main()
