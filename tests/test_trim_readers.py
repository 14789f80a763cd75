import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402
import portis_bench  # noqa: E402


def window_log(codes, vdd=1.2, low=0.0):
    lines = []
    for window, code in enumerate(codes):
        for bit in range(4):
            level = vdd if (code >> bit) & 1 else low
            lines.append(f"tone_code{bit}_w{window}           =  {level:.6e}")
    return "\n".join(lines) + "\n"


class PinCodes(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(portis_bench.pin_codes(window_log([5, 12, 15]), 3, 1.2), [5, 12, 15])

    def test_each_window_on_its_own(self):
        for first, second in ((3, 9), (9, 3)):
            self.assertEqual(portis_bench.pin_codes(window_log([first, second]), 2, 1.2), [first, second])

    def test_corner_supply(self):
        text = window_log([6], vdd=1.08, low=0.01)
        self.assertEqual(portis_bench.pin_codes(text, 1, 1.08), [6])

    def test_missing_window_fails(self):
        with self.assertRaises(figures.FigureError):
            portis_bench.pin_codes(window_log([5, 12]), 3, 1.2)

    def test_undecided_level_fails(self):
        text = window_log([5]).replace("tone_code2_w0           =  1.200000e+00", "tone_code2_w0 = 6.1e-01")
        with self.assertRaises(figures.FigureError):
            portis_bench.pin_codes(text, 1, 1.2)

    def test_garbled_value_fails(self):
        text = window_log([5]).replace("1.200000e+00", "1.2e+0x", 1)
        with self.assertRaises(figures.FigureError):
            portis_bench.pin_codes(text, 1, 1.2)


class ExhaustiveCode(unittest.TestCase):
    def test_threshold_per_code(self):
        col = {code: 0.30 for code in portis_bench.CODES}
        vth = {code: (0.25 if code < 9 else 0.35) for code in portis_bench.CODES}
        self.assertEqual(portis_bench.exhaustive_code(col, vth), 9)


if __name__ == "__main__":
    unittest.main()
