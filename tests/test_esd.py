import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import esd  # noqa: E402
import figures  # noqa: E402


def write_pulse(folder, sign, rise=3e-9, decay=150e-9, peak=1.3, step=0.05e-9, stop=600e-9):
    """A current that rises linearly from zero to its peak over rise/0.8, so that it takes rise from 10% to
    90%, then decays exponentially."""
    lines = ["time current"]
    ramp = rise / 0.8
    for index in range(int(stop / step) + 1):
        moment = index * step
        if moment < ramp:
            value = peak * moment / ramp
        else:
            value = peak * math.exp(-(moment - ramp) / decay)
        lines.append(f"{moment:.6e} {sign * value:.9e}")
    path = Path(folder) / "current.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


class PulseTimes(unittest.TestCase):
    def test_known_rise_and_decay_both_polarities(self):
        for sign in (1, -1):
            with tempfile.TemporaryDirectory() as folder:
                rise, decay = esd.pulse_times(write_pulse(folder, sign), sign)
            self.assertAlmostEqual(rise, 3e-9, delta=0.1e-9)
            self.assertAlmostEqual(decay, 150e-9, delta=1e-9)

    def test_wrong_polarity_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_pulse(folder, -1)
            with self.assertRaises(figures.FigureError):
                esd.pulse_times(path, 1)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(figures.FigureError):
                esd.pulse_times(Path(folder) / "current.txt", 1)
            path = Path(folder) / "current.txt"
            path.write_text("time current\n0 0\n1e-9 nan?\n")
            with self.assertRaises(figures.FigureError):
                esd.pulse_times(path, 1)


class Extreme(unittest.TestCase):
    def test_larger_magnitude_in_both_orders(self):
        self.assertEqual(esd.extreme("vant_high = 1.9\nvant_low = -0.2\n", "vant"), 1.9)
        self.assertEqual(esd.extreme("vant_high = 0.2\nvant_low = -1.9\n", "vant"), -1.9)

    def test_missing_value_fails(self):
        with self.assertRaises(figures.FigureError):
            esd.extreme("vant_high = 1.9\n", "vant")


if __name__ == "__main__":
    unittest.main()
