import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from ngspice_case import run_case  # noqa: E402


class OnNgspiceOutput(unittest.TestCase):
    """The model bench's fits on files that ngspice itself writes from elements with known values."""

    @classmethod
    def setUpClass(cls):
        cls.folder = run_case("model_blocks.sp")
        folder = Path(cls.folder.name)
        cls.rlc = figures.read_table(folder / "series_rlc.txt")
        cls.feeds = figures.read_table(folder / "feeds.txt")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_series_fit(self):
        resistance, inductance, capacitance = figures.series_fit(self.rlc["scale"], self.rlc["z"])
        self.assertAlmostEqual(resistance, 3.0, places=6)
        self.assertAlmostEqual(inductance / 20e-12, 1.0, places=6)
        self.assertAlmostEqual(capacitance / 0.4e-12, 1.0, places=6)

    def test_feed_constants(self):
        edges = figures.feed_constants(self.feeds["scale"], self.feeds["v(sel)"], self.feeds["v(ftx)"],
                                       self.feeds["v(frx)"], 0.6)
        self.assertEqual([edge["sel_rising"] for edge in edges], [True, False])
        for edge in edges:
            # a 1 ps step into an rc of 0.5 ns, with no delay after the midpoint of the edge
            for name in ("on", "off"):
                self.assertAlmostEqual(edge[f"tau_{name}"] / 0.5e-9, 1.0, delta=0.01)
                self.assertLess(abs(edge[f"delay_{name}"]), 5e-12)
            self.assertAlmostEqual(edge["level_on"], 1.2, places=3)


class Fits(unittest.TestCase):
    def test_spice_numbers(self):
        self.assertEqual(figures.spice_number("7.2p"), 7.2e-12)
        self.assertEqual(figures.spice_number("1.5MEG"), 1.5e6)
        self.assertEqual(figures.spice_number("64fF"), 64e-15)
        self.assertEqual(figures.spice_number("2.5"), 2.5)
        with self.assertRaises(FigureError):
            figures.spice_number("p7")

    def test_series_fit_against_a_lone_inductor_fails(self):
        frequencies = [42e9, 50e9, 58e9]
        impedances = [complex(1, 2 * math.pi * f * 50e-12) for f in frequencies]
        with self.assertRaises(FigureError):
            figures.series_fit(frequencies, impedances)

    def test_series_fit_needs_two_points(self):
        with self.assertRaises(FigureError):
            figures.series_fit([50e9], [complex(1, -5)])

    def test_feed_that_never_moves_fails(self):
        time = [i * 1e-11 for i in range(400)]
        sel = [0 if t < 1e-9 else 1.2 for t in time]
        flat = [0.5] * len(time)
        with self.assertRaises(FigureError):
            figures.feed_constants(time, sel, flat, flat, 0.6)

    def test_swapped_feeds_fail(self):
        time = [i * 1e-11 for i in range(400)]
        sel = [0 if t < 1e-9 else 1.2 for t in time]
        rising = [0 if t < 1e-9 else 0.9 * (1 - math.exp(-(t - 1e-9) / 3e-10)) for t in time]
        falling = [0.9 - value for value in rising]
        figures.feed_constants(time, sel, rising, falling, 0.6)
        with self.assertRaises(FigureError):
            figures.feed_constants(time, sel, falling, rising, 0.6)

    def test_one_point_sweep(self):
        self.assertEqual(figures.at([50e9], [complex(0.5, -0.1)], 50e9), complex(0.5, -0.1))
        with self.assertRaises(FigureError):
            figures.at([50e9], [0.5], 42e9)

    def test_resample(self):
        grid, values = figures.resample([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 0.5)
        self.assertEqual(grid, [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
        self.assertEqual(values, [0.0, 1.0, 2.0, 1.5, 1.0, 0.5, 0.0])
        with self.assertRaises(FigureError):
            figures.resample([0.0, 0.0, 1.0], [1.0, 2.0, 3.0], 0.5)


if __name__ == "__main__":
    unittest.main()
