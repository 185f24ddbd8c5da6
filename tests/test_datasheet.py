import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import InputError  # noqa: E402

SPECS = [
    {"name": "gain", "figure": "tone.hrr_db", "min": 25, "unit": "dB", "about": "gain over the input range"},
    {"name": "leak", "figure": "pd.i_vdd_ua", "max": 1, "unit": "uA", "corners": ["tt", "fast"],
     "about": "leakage from the rail"},
    {"name": "model_agreement", "figure": "model.hrr_f0_error_db", "max": 3, "unit": "dB",
     "about": "model against transistors"},
    {"name": "model_range", "figure": "model.hrr_range_db", "min": 35, "unit": "dB", "stretch": True,
     "corners": ["tt"], "about": "worst HRR of the model"},
    {"name": "quiet", "figure": "quiet.p_out_dbm", "max": -60, "unit": "dBm", "about": "quiet output"},
]


def table(values="datasheet_values.csv"):
    rows = datasheet.read_values(CASES / values)
    status = datasheet.read_statuses(CASES / "datasheet_table.md")
    return {line["name"]: line for line in datasheet.result_rows(SPECS, rows, status, "extracted")}


class Results(unittest.TestCase):
    def test_worst_of_a_min_row_in_either_order(self):
        # the lower value comes second at tt and first at slow
        self.assertEqual(table()["gain"]["cells"], ["28.25", "27", "not run"])

    def test_worst_of_a_max_row_in_either_order(self):
        self.assertEqual(table()["leak"]["cells"], ["0.75", "not held", "1.5"])

    def test_limit_status_and_view(self):
        lines = table()
        self.assertEqual(lines["gain"]["limit"], "at least 25")
        self.assertEqual(lines["leak"]["limit"], "at most 1")
        self.assertEqual(lines["gain"]["status"], "met")
        self.assertEqual(lines["leak"]["status"], "missed")
        self.assertEqual(lines["model_range"]["status"], "met (stretch)")
        self.assertTrue(lines["model_range"]["stretch"])
        self.assertEqual(lines["gain"]["view"], "extracted")
        self.assertEqual(lines["model_agreement"]["view"], "model against extracted")
        self.assertEqual(lines["model_range"]["view"], "model")
        self.assertEqual(lines["quiet"]["view"], "none")
        self.assertEqual(lines["quiet"]["cells"], ["not run"] * 3)

    def test_values_of_no_row_fail(self):
        with self.assertRaisesRegex(InputError, "holds values of spur"):
            table("datasheet_values_stray.csv")

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(InputError, "corner 'typical'"):
            datasheet.read_values(CASES / "datasheet_values_corner.csv")

    def test_row_without_status_fails(self):
        rows = datasheet.read_values(CASES / "datasheet_values.csv")
        with self.assertRaisesRegex(InputError, "no line for row gain"):
            datasheet.result_rows(SPECS, rows, {}, "extracted")


class Sweeps(unittest.TestCase):
    def test_reads_and_sorts_each_corner(self):
        sweep = datasheet.read_sweep_table(CASES / "datasheet_sweep.csv", "pin_dbm")
        self.assertEqual(sorted(sweep), sorted(datasheet.CORNERS))
        self.assertEqual(list(sweep["tt"]["pin_dbm"]), [0.0, 1.0])
        self.assertEqual(list(sweep["tt"]["hrr_db"]), [35.0, 36.0])

    def test_bad_sweeps_fail_plainly(self):
        expected = {
            "datasheet_absent.csv": "cannot read",
            "datasheet_sweep_no_hrr.csv": "no column hrr_db",
            "datasheet_sweep_garbled.csv": ":5: p3f0_dbm is '-5.2o', not a number",
            "datasheet_sweep_no_fast.csv": "no rows for corner fast",
        }
        for name, message in expected.items():
            with self.subTest(name=name), self.assertRaisesRegex(InputError, message):
                datasheet.read_sweep_table(CASES / name, "pin_dbm")

    def test_folder_without_run_record_fails(self):
        with self.assertRaisesRegex(InputError, "cannot read .*run.json"):
            datasheet.read_sweep(CASES)

    def test_largest_difference_against_the_model(self):
        model = datasheet.read_sweep_table(CASES / "datasheet_sweep.csv", "pin_dbm")
        points = {corner: {"pin_dbm": np.array([0.5]), "hrr_db": np.array([35.5])}
                  for corner in datasheet.CORNERS}
        points["fast"]["hrr_db"] = np.array([31.0])
        largest = datasheet.largest_difference(model, points, "pin_dbm", "hrr_db")
        self.assertEqual((largest["corner"], largest["at"]), ("fast", 0.5))
        self.assertAlmostEqual(largest["predicted"], 33.5)
        self.assertAlmostEqual(largest["difference"], -2.5)
        points["tt"]["pin_dbm"] = np.array([2.5])
        with self.assertRaisesRegex(InputError, "does not reach pin_dbm 2.5"):
            datasheet.largest_difference(model, points, "pin_dbm", "hrr_db")


class Pending(unittest.TestCase):
    def test_every_row_is_kept(self):
        rows = datasheet.read_pending(CASES / "datasheet_pending.txt")
        self.assertEqual([key for key, _ in rows],
                         ["addit:spec:gain", "addit:spec:leak", "model", "make_model_sweep"])
        self.assertEqual(rows[1][1], "1.5 uA at fast against 1 uA (tab after the key)")
        self.assertEqual(rows[2][1], "the model is not built,  nor its bench")

    def test_section_lists_each_row_or_says_none(self):
        rows = datasheet.read_pending(CASES / "datasheet_pending.txt")
        section = "\n".join(datasheet.pending_section(rows))
        self.assertIn("``make_model_sweep``", section)
        self.assertNotIn("lists no row", section)
        self.assertIn("lists no row", "\n".join(datasheet.pending_section([])))

    def test_row_without_reason_fails(self):
        with self.assertRaisesRegex(InputError, ":2: model has no reason"):
            datasheet.read_pending(CASES / "datasheet_pending_no_reason.txt")


if __name__ == "__main__":
    unittest.main()
