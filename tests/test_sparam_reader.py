import cmath
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from ngspice_case import run_case  # noqa: E402

Z0 = 50.0


def attenuator(frequency):
    """s11 and s21 of the case's tee attenuator and series capacitor, from its ABCD matrix."""
    def product(first, second):
        (a, b), (c, d) = first
        (e, f), (g, h) = second
        return ((a * e + b * g, a * f + b * h), (c * e + d * g, c * f + d * h))

    series = lambda z: ((1, z), (0, 1))
    shunt = lambda z: ((1, 0), (1 / z, 1))
    capacitor = 1 / (2j * math.pi * frequency * 100e-15)
    matrix = series(16.61)
    for stage in (shunt(66.93), series(16.61), series(capacitor)):
        matrix = product(matrix, stage)
    (a, b), (c, d) = matrix
    denominator = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / denominator, 2 / denominator


class ReaderOnNgspiceOutput(unittest.TestCase):
    """The reader on a file that ngspice itself writes, from a two-port with a known answer."""

    @classmethod
    def setUpClass(cls):
        cls.folder = run_case("attenuator_two_port.sp")
        cls.table = figures.read_table(Path(cls.folder.name) / "attenuator.txt")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_complex_columns_at_50_ghz(self):
        s11, s21 = attenuator(50e9)
        scale = self.table["scale"]
        for name, expected in (("s_1_1", s11), ("s_2_1", s21)):
            value = figures.at(scale, self.table[name], 50e9)
            self.assertAlmostEqual(abs(value), abs(expected), delta=1e-4)
            self.assertAlmostEqual(cmath.phase(value), cmath.phase(expected), delta=1e-3)

    def test_loss_at_every_point(self):
        for frequency, value in zip(self.table["scale"], self.table["s_2_1"]):
            self.assertAlmostEqual(figures.loss_db(value), figures.loss_db(attenuator(frequency)[1]), delta=1e-3)

    def test_known_answer_is_not_trivial(self):
        # the capacitor must bend both magnitude and phase, or a swapped or dropped column would still agree
        s11, s21 = attenuator(50e9)
        self.assertGreater(figures.loss_db(s21), 6.3)
        self.assertGreater(abs(cmath.phase(s21)), 0.25)
        self.assertGreater(abs(s21.imag), 0.2 * abs(s21.real))


if __name__ == "__main__":
    unittest.main()
