import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from selft import with_selft  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Selft(unittest.TestCase):
    def test_every_npn_gets_selft(self):
        text, count = with_selft((CASES / "core_extracted.sp").read_text())
        self.assertEqual(count, 2)
        npn = [line for line in text.splitlines() if " npn13g2 " in line]
        self.assertEqual(len(npn), 2)
        self.assertTrue(all(line.endswith(" selft=0") for line in npn))
        self.assertIn("X2 tx net_31_075_51_98 vss cap_rfcmim l=10u w=10u wfeed=3u\n", text)

    def test_present_selft_is_kept(self):
        text, count = with_selft("X1 c b e e npn13g2 nx=10 selft=1\nX2 c b e e npn13g2 nx=10\n")
        self.assertEqual(count, 1)
        self.assertIn("X1 c b e e npn13g2 nx=10 selft=1\n", text)

    def test_no_npn_fails(self):
        with self.assertRaises(SystemExit):
            with_selft("X0 a b c d sg13_lv_pmos w=1u l=0.13u\n")


if __name__ == "__main__":
    unittest.main()
