import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from figures import FigureError  # noqa: E402
from netlist import arm_devices, device_paths, leaves  # noqa: E402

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


class ArmDevices(unittest.TestCase):
    def test_schematic_collector_through_the_hierarchy(self):
        text = (CASES / "core_schematic.sp").read_text()
        self.assertEqual(arm_devices(text, "core", "xdut.xcore", "tx"), [("xdut.xcore.xarm_tx.xq1", "xdut.xcore.xarm_tx.c1")])
        self.assertEqual(arm_devices(text, "core", "xdut.xcore", "rx"), [("xdut.xcore.xarm_rx.xq1", "xdut.xcore.xarm_rx.c1")])

    def test_extracted_collector(self):
        text = (CASES / "core_extracted.sp").read_text()
        self.assertEqual(arm_devices(text, "core", "xdut.xcore", "TX"), [("xdut.xcore.x54", "xdut.xcore.net_31_075_51_98")])

    def test_arm_without_block_fails(self):
        with self.assertRaises(FigureError):
            arm_devices((CASES / "core_extracted.sp").read_text(), "core", "x", "rx")

    def test_ports_map_to_the_parent_nets(self):
        text = (CASES / "core_schematic.sp").read_text()
        found = {path: nets for path, _, nets in leaves(text, "core", "x")}
        self.assertEqual(found["x.xarm_rx.xrb1"], ["frx", "x.xarm_rx.b1", "vss"])

    def test_port_count_mismatch_fails(self):
        text = (CASES / "core_schematic.sp").read_text().replace("xarm_rx rx frx vss arm", "xarm_rx rx frx arm")
        with self.assertRaises(FigureError):
            leaves(text, "core", "x")


if __name__ == "__main__":
    unittest.main()
