import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import model  # noqa: E402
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

    def test_feed_fit(self):
        edges = model.feed_fit(self.feeds["scale"], self.feeds["v(sel)"], self.feeds["v(ftx)"], self.feeds["v(frx)"], 0.6)
        self.assertEqual([edge["sel_rising"] for edge in edges], [True, False])
        for edge in edges:
            # through 10% and 90% on, through 10% and 0.3 V off: both the 0.5 ns of the rc
            for name in ("on", "off"):
                self.assertAlmostEqual(edge[f"tau_{name}"] / 0.5e-9, 1.0, delta=0.01)
                self.assertLess(abs(edge[f"delay_{name}"]), 5e-12)
            self.assertAlmostEqual(edge["level_on"], 1.2, places=3)


Z0 = 50.0
# lines of tests/cases/model_lines.sp
SERIES_R, SERIES_L, THROUGH_R, THROUGH_C, ANT_C, TX_R = 4.0, 150e-12, 20.0, 60e-15, 100e-15, 200.0
# arms of tests/cases/model_network.sp
IDLE = (10.0, 20e-12, 87e-15)
BIASED = (3.5, 30e-12, 0.5e-12)
LOOPS = (7.2e-12, 8e-12)


def lines_by_hand(frequency):
    w = 2 * math.pi * frequency
    series = 1 / complex(SERIES_R, w * SERIES_L)
    through = 1 / complex(THROUGH_R, -1 / (w * THROUGH_C))
    return [[series + through + 1j * w * ANT_C, -series, -through],
            [-series, series + 1 / TX_R, 0],
            [-through, 0, through]]


def feed(state, code):
    """Feed figures that differ with state and code, so that a mix-up moves the settling."""
    return {"delay_on": (0.2 + 0.01 * code + 0.05 * state) * 1e-9, "tau_on": (0.1 + 0.03 * (16 - code)) * 1e-9,
            "delay_off": (0.9 - 0.02 * code) * 1e-9, "tau_off": (0.15 + 0.01 * state) * 1e-9,
            "v_feed": 0.8 + 0.02 * code + 0.1 * state}


def settling_by_hand(code):
    worst = 0.0
    for state in (0, 1):
        on, off = feed(state, code), feed(1 - state, code)
        rise = on["delay_on"] + on["tau_on"] * math.log(10)
        fall = on["delay_off"] + on["tau_off"] * math.log(off["v_feed"] / 0.3)
        worst = max(worst, rise, fall)
    return worst


def model_params():
    params = {}
    for state in (0, 1):
        for code in range(1, 16):
            params[("ib", state, code)] = code * 1e-5
            params[("r_on", state, code)] = BIASED[0]
            for name, value in feed(state, code).items():
                params[(name, state, code)] = value
        params[("l_on", state, 0)], params[("c_on", state, 0)] = BIASED[1:]
        params[("r_off", state, 0)], params[("l_off", state, 0)], params[("c_off", state, 0)] = IDLE
        params[("l_loop", state, 0)] = LOOPS[state]
        params[("v_clamp", state, 0)] = 1.4
        params[("swing_ratio", state, 0)] = 0.9
    return params


class LinesOnNgspiceOutput(unittest.TestCase):
    """The lines reader on a three-port that ngspice writes, and the model on it against ngspice with arms."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("Icarus Verilog is not on PATH")
        cls.lines_folder = run_case("model_lines.sp")
        cls.network_folder = run_case("model_network.sp")
        cls.path = Path(cls.lines_folder.name) / "lines.txt"
        cls.network = model.lines_network(cls.path)
        cls.model_folder = tempfile.TemporaryDirectory()
        cls.log = model.run_model(Path(cls.model_folder.name), ROOT, model_params(), cls.network)

    @classmethod
    def tearDownClass(cls):
        cls.lines_folder.cleanup()
        cls.network_folder.cleanup()
        cls.model_folder.cleanup()

    def test_admittances_by_hand(self):
        self.assertEqual(len(self.network), 17)
        for frequency, matrix in self.network.items():
            expected = lines_by_hand(frequency)
            for row in range(3):
                for column in range(3):
                    value, known = matrix[row][column], expected[row][column]
                    self.assertLess(abs(value - known), 1e-6 * abs(expected[0][0]), f"y_{row + 1}_{column + 1}")

    def test_known_answer_is_not_trivial(self):
        # every element that is not zero by hand is complex and the ports differ, so a swap shows
        matrix = lines_by_hand(50e9)
        for row, column in ((0, 0), (0, 1), (0, 2), (1, 1), (2, 2)):
            value = matrix[row][column]
            self.assertGreater(min(abs(value.real), abs(value.imag)), 1e-4, f"y_{row + 1}_{column + 1}")
        self.assertGreater(abs(matrix[1][1] - matrix[2][2]), 0.5 * abs(matrix[2][2]))

    def test_model_against_ngspice(self):
        folder = Path(self.network_folder.name)
        for state, (selected, idle) in ((0, ("s_2_1", "s_3_1")), (1, ("s_3_1", "s_2_1"))):
            table = figures.read_table(folder / f"network_sel{state}.txt")
            scale = table["scale"]
            self.assertAlmostEqual(figures.printed(self.log, f"il_sel{state}_code15_db"),
                                   figures.loss_db(figures.at(scale, table[selected], 50e9)), delta=1e-4)
            self.assertAlmostEqual(figures.printed(self.log, f"iso_sel{state}_code15_db"),
                                   figures.loss_db(figures.at(scale, table[idle], 50e9)), delta=1e-4)
            self.assertAlmostEqual(figures.printed(self.log, f"rl_sel{state}_db"),
                                   min(figures.loss_db(value) for value in table["s_1_1"]), delta=1e-4)

    def test_arms_move_the_answer(self):
        # both states differ by more than the tolerance, so arms or loops at the wrong throw fail
        losses = []
        for state, name in ((0, "s_2_1"), (1, "s_3_1")):
            table = figures.read_table(Path(self.network_folder.name) / f"network_sel{state}.txt")
            losses.append(figures.loss_db(figures.at(table["scale"], table[name], 50e9)))
        self.assertGreater(abs(losses[0] - losses[1]), 0.1)

    def test_settling_at_each_code(self):
        for code in (0, 1, 7, 15):
            self.assertAlmostEqual(figures.printed(self.log, f"settle_code{code}_ns"),
                                   settling_by_hand(code if code else 15) * 1e9, delta=1e-4)

    def rewritten(self, folder, change):
        """A copy of the ngspice file with its lines changed by change(header, rows)."""
        lines = [line.split() for line in self.path.read_text().splitlines() if line.strip()]
        header, rows = change(lines[0], lines[1:])
        path = Path(folder) / "lines.txt"
        path.write_text("\n".join(" ".join(line) for line in [header] + rows) + "\n")
        return path

    def test_bad_files_fail(self):
        changes = {
            "garbled number": lambda header, rows: (header, [rows[0][:3] + ["1.2.3e-3"] + rows[0][4:]] + rows[1:]),
            "short row": lambda header, rows: (header, rows[:5] + [rows[5][:-2]] + rows[6:]),
            "missing element": lambda header, rows: (header[:-2], [row[:-2] for row in rows]),
            "real element": lambda header, rows: (header[:-1], [row[:-1] for row in rows]),
            "no 50 GHz": lambda header, rows: (header, rows[:8] + rows[9:]),
            "narrow band": lambda header, rows: (header, rows[1:]),
            "not a number": lambda header, rows: (header, rows[:3] + [rows[3][:5] + ["nan"] + rows[3][6:]] + rows[4:]),
            "empty": lambda header, rows: (header, []),
        }
        for name, change in changes.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(FigureError):
                    model.lines_network(self.rewritten(folder, change))
        with self.assertRaises(FigureError):
            model.lines_network(Path(self.lines_folder.name) / "missing.txt")

    def test_model_refuses_bad_lines(self):
        for name, change in (("missing element", lambda rows: rows[:-1]),
                             ("missing point", lambda rows: [row for row in rows if not row.startswith("5e+10 ")]),
                             ("garbled", lambda rows: rows[:4] + ["5e+10 2 x 0.1 0.2"] + rows[4:]),
                             ("twice", lambda rows: rows + rows[-1:])):
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                folder = Path(folder)
                model.write_params(folder / "bad_params.txt", model_params())
                model.write_lines(folder / "bad_lines.txt", self.network)
                rows = (folder / "bad_lines.txt").read_text().splitlines()
                bad = change(rows)
                self.assertNotEqual(bad, rows)
                (folder / "bad_lines.txt").write_text("\n".join(bad) + "\n")
                with self.assertRaises(FigureError):
                    model.model_log(folder, ROOT, "bad")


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
            model.feed_fit(time, sel, flat, flat, 0.6)

    def test_swapped_feeds_fail(self):
        time = [i * 1e-11 for i in range(400)]
        sel = [0 if t < 1e-9 else 1.2 for t in time]
        rising = [0 if t < 1e-9 else 0.9 * (1 - math.exp(-(t - 1e-9) / 3e-10)) for t in time]
        falling = [0.9 - value for value in rising]
        model.feed_fit(time, sel, rising, falling, 0.6)
        with self.assertRaises(FigureError):
            model.feed_fit(time, sel, falling, rising, 0.6)

    def test_feed_still_moving_fails(self):
        time = [i * 1e-11 for i in range(400)]
        sel = [0 if t < 1e-9 else 1.2 for t in time]
        slow = [0 if t < 1e-9 else 0.9 * (1 - math.exp(-(t - 1e-9) / 2e-9)) for t in time]
        fast = [0 if t < 1e-9 else 0.9 * (1 - math.exp(-(t - 1e-9) / 2e-10)) for t in time]
        model.feed_fit(time, sel, fast, [0.9 - value for value in fast], 0.6)
        with self.assertRaises(FigureError):
            model.feed_fit(time, sel, slow, [0.9 - value for value in fast], 0.6)

    def test_last_crossing(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(model.last_crossing(time, [0.0, 1.0, 0.5, 1.0, 1.0], 0.8, 1, 5, True), 2.6)
        self.assertAlmostEqual(model.last_crossing(time, [1.0, 0.0, 0.5, 0.0, 0.0], 0.3, 1, 5, False), 2.4)
        with self.assertRaises(FigureError):
            model.last_crossing(time, [0.0, 0.1, 0.2, 0.3, 0.4], 0.8, 1, 5, True)

    def test_feed_that_dips_back_settles_late(self):
        # the on feed passes 90% at 1.3 ns, dips to 0.5 and passes 90% again at 2.2 ns
        time = [i * 1e-11 for i in range(1000)]
        sel = [0 if t < 1e-9 else 1.2 for t in time]
        on = [figures.at([0, 1e-9, 1.4e-9, 1.8e-9, 2.3e-9, 10e-9], [0, 0, 1.2, 0.5, 1.0, 1.0], t) for t in time]
        off = [1.0 - min(1.0, max(0.0, (t - 1e-9) / 0.2e-9)) for t in time]
        edge = model.feed_fit(time, sel, on, off, 0.6)[0]
        cross = figures.crossing(time, sel, 0.6, 100, 1000, True)
        self.assertAlmostEqual((edge["delay_on"] + edge["tau_on"] * math.log(10) + cross) / 1e-9, 2.2, delta=1e-3)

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
