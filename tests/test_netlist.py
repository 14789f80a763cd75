import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from figures import FigureError  # noqa: E402
from netlist import device_paths  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class DevicePaths(unittest.TestCase):
    def test_schematic_hierarchy(self):
        text = (CASES / "core_schematic.sp").read_text()
        self.assertEqual(device_paths(text, "core", "npn13G2", "xdut.xcore"),
                         ["xdut.xcore.xarm_tx.xq1", "xdut.xcore.xarm_tx.xq2",
                          "xdut.xcore.xarm_rx.xq1", "xdut.xcore.xarm_rx.xq2"])

    def test_extracted_flat(self):
        text = (CASES / "core_extracted.sp").read_text()
        self.assertEqual(device_paths(text, "core", "npn13g2", "xdut.xcore"), ["xdut.xcore.x54", "xdut.xcore.x57"])

    def test_other_model(self):
        text = (CASES / "core_schematic.sp").read_text()
        self.assertEqual(device_paths(text, "arm", "rppd", "x"), ["x.xrb1"])

    def test_missing_top_fails(self):
        with self.assertRaises(FigureError):
            device_paths((CASES / "core_schematic.sp").read_text(), "portis_core", "npn13g2", "x")

    def test_no_device_fails(self):
        with self.assertRaises(FigureError):
            device_paths((CASES / "core_extracted.sp").read_text(), "core", "npn13g2_x", "x")

    def test_unclosed_subcircuit_fails(self):
        text = (CASES / "core_extracted.sp").read_text().replace(".ends core", "")
        with self.assertRaises(FigureError):
            device_paths(text, "core", "npn13g2", "x")


if __name__ == "__main__":
    unittest.main()
