import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import latchup  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(shapes, folder):
    """A one-cell GDS of boxes given as (layer, x0, y0, x1, y1) in um, in folder; returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for (number, datatype), x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))
    path = str(pathlib.Path(folder) / f"case{len(list(pathlib.Path(folder).iterdir()))}.gds")
    layout.write(path)
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


class Latchup(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def test_far_end_of_a_long_active_fails(self):
        # one part within 20 um and the far end 51 um away: the kit's deck passes such a shape
        path = write([(ACTIV, 0, 0, 50, 1)] + tie(-2, 0, -1, 1), self.folder)
        name, shapes, distance, far = latchup.judge(path)
        self.assertEqual((name, shapes), ("case", 1))
        self.assertAlmostEqual(distance, 51.0, delta=0.05)
        self.assertEqual(len(far), 1)
        self.assertAlmostEqual(far[0][0], 19.0, delta=0.01)
        self.assertEqual(far[0][2], 50.0)

    def test_strip_tie_along_the_active_passes(self):
        path = write([(ACTIV, 0, 0, 50, 1)] + tie(0, 2, 50, 3), self.folder)
        _, _, distance, far = latchup.judge(path)
        self.assertEqual(far, [])
        self.assertAlmostEqual(distance, 2.0, delta=0.02)

    def test_distance_is_round_not_square(self):
        # 15 um off in x and in y is 21.2 um away, though within 20 um along each axis
        path = write([(ACTIV, 15, 15, 16, 16)] + tie(-1, -1, 0, 0), self.folder)
        _, _, distance, far = latchup.judge(path)
        self.assertEqual(len(far), 1)
        self.assertAlmostEqual(distance, 16 * 2 ** 0.5, delta=0.05)

    def test_active_in_nwell_is_not_judged(self):
        shapes = [(ACTIV, 0, 0, 50, 1), (NWELL, -1, -1, 51, 2), (ACTIV, 60, 0, 61, 1)] + tie(62, 0, 63, 1)
        path = write(shapes, self.folder)
        _, shapes, distance, far = latchup.judge(path)
        self.assertEqual((shapes, far), (1, []))
        self.assertAlmostEqual(distance, 2.0, delta=0.02)

    def test_refuses_layout_without_n_active(self):
        path = write(tie(0, 0, 1, 1), self.folder)
        with self.assertRaises(latchup.LayoutError):
            latchup.judge(path)

    def test_refuses_layout_without_tie(self):
        path = write([(ACTIV, 0, 0, 5, 1)], self.folder)
        with self.assertRaises(latchup.LayoutError):
            latchup.judge(path)

    def test_refuses_missing_file(self):
        with self.assertRaises(latchup.LayoutError):
            latchup.judge("/nonexistent/case.gds")

    def test_exit_status(self):
        good = write([(ACTIV, 0, 0, 10, 1)] + tie(0, 2, 10, 3), self.folder)
        bad = write([(ACTIV, 0, 0, 50, 1)] + tie(-2, 0, -1, 1), self.folder)
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(latchup.main([good]), 0)
            self.assertEqual(latchup.main([good, bad]), 1)
            self.assertEqual(latchup.main(["/nonexistent/case.gds"]), 1)
            self.assertEqual(latchup.main([]), 1)
        self.assertIn("FAIL case", out.getvalue())


if __name__ == "__main__":
    unittest.main()
