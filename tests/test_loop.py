import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import loop  # noqa: E402

# geometric mean distance of a square from itself, in units of its side (Grover, Inductance Calculations)
SQUARE_GMD = 0.44705


# two parallel filaments, one along [0, first], the other along [offset, offset + second] at distance d (pH, um)
def filaments(first, second, offset, distance):
    def g(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)
    return loop.MU0_OVER_4PI * (g(offset + second) - g(offset + second - first) - g(offset) + g(offset - first))


def kit_required(test):
    test.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, the kit's files cannot be read")


class ClosedForms(unittest.TestCase):
    def test_square_bar_is_a_filament_at_its_mean_distance(self):
        for length in (100.0, 1000.0):
            own = loop.bar_mutual((0, 1, 0, 1, 0, length), (0, 1, 0, 1, 0, length))
            expected = filaments(length, length, 0.0, SQUARE_GMD)
            self.assertAlmostEqual(own / expected, 1.0, delta=2e-4)

    def test_distant_bars_are_filaments(self):
        first = (0.0, 0.2, 0.0, 0.3, 0.0, 8.0)
        second = (30.0, 30.2, 40.0, 40.3, -5.0, 12.0)
        self.assertAlmostEqual(loop.bar_mutual(first, second) / filaments(8.0, 17.0, -5.0, 50.0), 1.0, delta=1e-4)

    def test_mutual_is_symmetric(self):
        first = (0.0, 0.3, 0.0, 0.5, 0.0, 7.0)
        second = (1.0, 2.0, 3.0, 3.4, -2.0, 4.0)
        self.assertAlmostEqual(loop.bar_mutual(first, second), loop.bar_mutual(second, first), places=9)

    def test_mutual_follows_the_pair_when_moved(self):
        first = (0.0, 0.3, 0.0, 0.5, 0.0, 7.0)
        second = (1.0, 2.0, 3.0, 3.4, -2.0, 4.0)
        shift = (5.0, 5.0, -3.0, -3.0, 11.0, 11.0)
        moved = [tuple(a + b for a, b in zip(bar, shift)) for bar in (first, second)]
        self.assertAlmostEqual(loop.bar_mutual(first, second), loop.bar_mutual(*moved), places=7)

    def test_flat_bar_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.bar_mutual((0, 1, 0, 0, 0, 5), (0, 1, 0, 1, 0, 5))


class Block(unittest.TestCase):
    def test_kit_equations_at_the_arm_size(self):
        kit_required(self)
        model = loop.read_block_model(10, 10, 3)
        # lplate = 0.353158 l + 0.485684 l/w, lfeed = 6.03468 + 0.0814268 w - 0.821243 ln(wfeed) / ln(1.55)
        self.assertAlmostEqual(model["lplate_val"] * 1e12, 4.0173, places=3)
        self.assertAlmostEqual(model["lfeed_val"] * 1e12, 4.7903, places=3)
        self.assertAlmostEqual(loop.block_inductance(model, 0), 13.598, places=2)
        self.assertAlmostEqual(loop.block_inductance(model, 50e9), 11.955, places=2)

    def test_model_without_feed_fails(self):
        text = ".subckt cap_rfcmim PLUS MINUS bn\n.param lplate_val = {1e-12}\n.ends cap_rfcmim\n"
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "capacitors.lib"
            path.write_text(text)
            with self.assertRaises(loop.LoopError):
                loop.read_block_model(10, 10, 3, path)


class Inputs(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.write_text(text)
        return path

    def test_missing_core_script_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.read_floorplan(ROOT / "layout" / "no_such_core.tcl")

    def test_garbled_floorplan_fails(self):
        text = (ROOT / "layout" / "portis_core.tcl").read_text().replace("set pitch 21.2", "set pitch 21.2um")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(loop.LoopError):
                loop.read_floorplan(self.write(folder, "core.tcl", text))

    def test_floorplan_without_device_place_fails(self):
        text = "\n".join(line for line in (ROOT / "layout" / "portis_core.tcl").read_text().splitlines()
                         if not line.startswith("set xd "))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(loop.LoopError):
                loop.read_floorplan(self.write(folder, "core.tcl", text))

    def test_cross_section_without_metal2_fails(self):
        kit_required(self)
        text = loop.kit_file(loop.CROSS_SECTION).read_text().replace("t_metal2", "t_metal2_gone")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(loop.LoopError):
                loop.read_stack(self.write(folder, "stack.xs", text))

    def test_script_without_kit_exits_nonzero(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "loop.py")], env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("PDK_ROOT", result.stderr)


class Arm(unittest.TestCase):
    def test_rows_and_arms(self):
        kit_required(self)
        plan = loop.read_floorplan()
        layers = loop.read_stack()
        self.assertAlmostEqual(layers["tm2"][0], 11.23, places=6)
        tx = loop.estimate(loop.arm_rows(plan, layers, 0.43))
        rx = loop.estimate(loop.arm_rows(plan, layers, 0.43, mirror=True))
        self.assertAlmostEqual(tx["arm"], rx["arm"], places=6)
        matrix = tx["matrix"]
        for a in loop.ROWS:
            for b in loop.ROWS:
                self.assertAlmostEqual(matrix[a, b], matrix[b, a], places=6)
        self.assertAlmostEqual(tx["arm"], sum(matrix.values()) / 9, places=9)
        self.assertLess(matrix["middle", "middle"], matrix["upper", "upper"])


if __name__ == "__main__":
    unittest.main()
