import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402
import portis_bench  # noqa: E402


def write_sparam(folder, state, selected_db, idle_db, return_db):
    """A flat response: selected and idle transmission and s11 at the given losses over 30 to 70 GHz."""
    lines = ["frequency s_1_1 s_1_1 s_2_1 s_2_1 s_3_1 s_3_1"]
    s11 = 10 ** (-return_db / 20)
    selected = 10 ** (-selected_db / 20)
    idle = 10 ** (-idle_db / 20)
    s21, s31 = (selected, idle) if state == 0 else (idle, selected)
    for step in range(81):
        frequency = 30e9 + step * 0.5e9
        lines.append(f"{frequency:.6e} {s11:.9e} 0 {s21:.9e} 0 {s31:.9e} 0")
    path = Path(folder) / f"sparam_sel{state}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def tables(folder):
    return {state: figures.read_table(Path(folder) / f"sparam_sel{state}.txt") for state in figures.STATES}


class SparamFigures(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sparam(folder, 0, 1.5, 20.0, 10.0)
            write_sparam(folder, 1, 1.5, 20.0, 10.0)
            result = figures.sparam_figures(tables(folder))
        self.assertAlmostEqual(result["il_db"], 1.5, places=6)
        self.assertAlmostEqual(result["iso_db"], 20.0, places=6)
        self.assertAlmostEqual(result["rl_db"], 10.0, places=6)
        self.assertAlmostEqual(result["route_margin_db"], 18.5, places=6)

    def test_imaginary_part_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_sparam(folder, 0, 1.0, 20.0, 10.0)
            rows = [line.split() for line in path.read_text().splitlines()]
            for row in rows[1:]:
                row[3], row[4] = "0.3", "0.6"
            path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
            write_sparam(folder, 1, 1.0, 20.0, 10.0)
            result = figures.sparam_figures(tables(folder))
        self.assertAlmostEqual(result["il_db"], -20 * math.log10(math.hypot(0.3, 0.6)), places=6)

    def test_worse_state_in_both_orders(self):
        for better, worse in ((0, 1), (1, 0)):
            with tempfile.TemporaryDirectory() as folder:
                write_sparam(folder, better, 1.2, 25.0, 12.0)
                write_sparam(folder, worse, 2.4, 14.0, 9.0)
                result = figures.sparam_figures(tables(folder))
            self.assertAlmostEqual(result["il_db"], 2.4, places=6)
            self.assertAlmostEqual(result["iso_db"], 14.0, places=6)
            self.assertAlmostEqual(result["rl_db"], 9.0, places=6)
            self.assertAlmostEqual(result["route_margin_db"], 11.6, places=6)

    def test_swapped_ports_show_as_no_margin(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sparam(folder, 0, 1.5, 20.0, 10.0)
            write_sparam(folder, 1, 20.0, 1.5, 10.0)
            result = figures.sparam_figures(tables(folder))
        self.assertLess(result["route_margin_db"], 0)

    def test_missing_state_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sparam(folder, 0, 1.5, 20.0, 10.0)
            with self.assertRaises(figures.FigureError):
                tables(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_sparam(folder, 0, 1.5, 20.0, 10.0)
            write_sparam(folder, 1, 1.5, 20.0, 10.0)
            path.write_text(path.read_text().replace("e+10", "e+1O", 3))
            with self.assertRaises(figures.FigureError):
                tables(folder)

    def test_split_pair_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_sparam(folder, 0, 1.5, 20.0, 10.0)
            write_sparam(folder, 1, 1.5, 20.0, 10.0)
            lines = path.read_text().splitlines()
            lines[0] = "frequency s_1_1 s_2_1 s_1_1 s_2_1 s_3_1 s_3_1"
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(figures.FigureError):
                tables(folder)

    def test_short_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for state in figures.STATES:
                path = write_sparam(folder, state, 1.5, 20.0, 10.0)
                lines = path.read_text().splitlines()
                path.write_text("\n".join(lines[:50]) + "\n")
            with self.assertRaises(figures.FigureError):
                figures.sparam_figures(tables(folder))


class PowerFigures(unittest.TestCase):
    def test_worse_state_in_both_orders(self):
        for first, second in ((0.7, 0.9), (0.9, 0.7)):
            text = (f"bias_sel0_mw = {first}\nbias_sel1_mw = {second}\n"
                    f"bias_half_sel0_mw = {second}\nbias_half_sel1_mw = {first}\n"
                    f"bias_code3_sel0_mw = {second / 2}\nbias_code3_sel1_mw = {first / 2}\n")
            found = figures.power_figures(text)
            self.assertEqual(found["bias_mw"], 0.9)
            self.assertEqual(found["bias_half_step_mw"], 0.9)
            self.assertEqual(found["bias_code3_mw"], 0.45)

    def test_missing_state_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.power_figures("bias_sel0_mw = 0.7\nbias_code3_sel0_mw = 0.3\nbias_code3_sel1_mw = 0.3\n")
        with self.assertRaises(figures.FigureError):
            figures.power_figures("bias_sel0_mw = 0.7\nbias_sel1_mw = 0.7\nbias_half_sel0_mw = 0.7\n"
                                  "bias_half_sel1_mw = 0.7\nbias_code3_sel1_mw = 0.3\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.power_figures("bias_sel0_mw = 0.7\nbias_sel1_mw = nan\nbias_half_sel0_mw = 0.7\nbias_half_sel1_mw = 0.7\n"
                                  "bias_code3_sel0_mw = 0.3\nbias_code3_sel1_mw = 0.3\n")


class SettleTime(unittest.TestCase):
    def waveform(self, delay_on, delay_off):
        """sel rises at 10 ns; the biased feed steps up delay_on later, the idle one falls delay_off later."""
        time = [step * 0.1e-9 for step in range(400)]
        sel = [1.2 if t >= 10e-9 else 0.0 for t in time]
        tx = [0.95 if t >= 10e-9 + delay_on else 0.0 for t in time]
        rx = [0.0 if t >= 10e-9 + delay_off else 0.95 for t in time]
        return time, sel, tx, rx

    def test_known_answer(self):
        time, sel, tx, rx = self.waveform(2e-9, 1e-9)
        self.assertAlmostEqual(figures.settle_time(time, sel, tx, rx, 0.6) * 1e9, 2.05, places=2)

    def test_slower_of_the_two_feeds_in_both_orders(self):
        time, sel, tx, rx = self.waveform(1e-9, 4e-9)
        self.assertAlmostEqual(figures.settle_time(time, sel, tx, rx, 0.6) * 1e9, 4.05, places=2)
        time, sel, tx, rx = self.waveform(4e-9, 1e-9)
        self.assertAlmostEqual(figures.settle_time(time, sel, tx, rx, 0.6) * 1e9, 4.05, places=2)

    def test_swapped_feeds_fail(self):
        time, sel, tx, rx = self.waveform(2e-9, 1e-9)
        with self.assertRaises(figures.FigureError):
            figures.settle_time(time, sel, rx, tx, 0.6)

    def test_no_edge_fails(self):
        time, _, tx, rx = self.waveform(2e-9, 1e-9)
        with self.assertRaises(figures.FigureError):
            figures.settle_time(time, [0.0] * len(time), tx, rx, 0.6)


def tone_table(tx_amplitude, rx_amplitude, offset=0.0):
    """50 GHz tones on tx and rx over a slow offset."""
    time = [step * 1e-12 for step in range(30000)]
    drift = [offset * (1 - math.exp(-t / 5e-9)) for t in time]
    tone = [math.sin(2 * math.pi * 50e9 * t + 0.3) for t in time]
    return {"scale": time,
            "v(tx)": [tx_amplitude * w + d for w, d in zip(tone, drift)],
            "v(rx)": [rx_amplitude * w - d for w, d in zip(tone, drift)]}


class SystemFigures(unittest.TestCase):
    def test_tone_amplitude_known_answer_over_drift(self):
        table = tone_table(0.2, 0.02, offset=0.05)
        self.assertAlmostEqual(figures.tone_amplitude(table["scale"], table["v(tx)"], 2e-9, 4e-9), 0.2, delta=0.004)
        self.assertAlmostEqual(figures.tone_amplitude(table["scale"], table["v(rx)"], 2e-9, 4e-9), 0.02, delta=0.004)

    def test_route_margin_is_the_worst_window_in_both_orders(self):
        table = tone_table(0.2, 0.02)
        windows = [(2e-9, 4e-9, "tx", "rx"), (20e-9, 22e-9, "tx", "rx")]
        self.assertAlmostEqual(figures.system_figures(table, windows)["route_margin_db"], 20.0, delta=0.05)
        for order in ((windows[0], (20e-9, 22e-9, "rx", "tx")), ((20e-9, 22e-9, "rx", "tx"), windows[0])):
            self.assertAlmostEqual(figures.system_figures(table, list(order))["route_margin_db"], -20.0, delta=0.05)

    def test_missing_trace_or_window_fails(self):
        table = tone_table(0.2, 0.02)
        del table["v(rx)"]
        with self.assertRaises(figures.FigureError):
            figures.system_figures(table, [(2e-9, 4e-9, "tx", "rx")])
        with self.assertRaises(figures.FigureError):
            figures.system_figures(tone_table(0.2, 0.02), [])

    def test_silent_window_fails(self):
        table = tone_table(0.2, 0.0)
        with self.assertRaises(figures.FigureError):
            figures.system_figures(table, [(2e-9, 4e-9, "tx", "rx")])

    def test_short_window_fails(self):
        table = tone_table(0.2, 0.02)
        with self.assertRaises(figures.FigureError):
            figures.tone_amplitude(table["scale"], table["v(tx)"], 2e-9, 2.01e-9)


INCIDENT = 0.1


def switching(edges, isolated, opened, gap_db=30.0, on_db=2.0, tail_db=0.0, tail=0.0, step=1e-12, stop=12e-9):
    """A tone from ant through sel edges at the given times (the first rises, each a 100 ps ramp centred
    on its time), and one from tx. After each edge the new idle throw falls from on_db to gap_db of loss
    at isolated seconds (one figure, or one per edge), and the new route's throw rises from gap_db to
    on_db at opened seconds, with tail_db more that decays over tail seconds. Across, rx sits gap_db
    below the tone, except where both routes are open, where it is at on_db + 4 dB."""
    isolated = list(isolated) if isinstance(isolated, (list, tuple)) else [isolated] * len(edges)
    time = [index * step for index in range(int(stop / step) + 1)]
    sel, tx, rx, across = [], [], [], []
    for moment in time:
        state, since, held = 0, None, None
        for index, edge in enumerate(edges):
            if moment >= edge:
                state, since, held = 1 - index % 2, moment - edge, isolated[index]
        level = 1.2 * state
        for index, edge in enumerate(edges):
            if abs(moment - edge) < 0.05e-9:
                share = (moment - edge) / 0.1e-9 + 0.5
                level = 1.2 * (share if index % 2 == 0 else 1 - share)
        sel.append(level)
        new, old = ("rx", "tx") if state else ("tx", "rx")
        loss = {new: gap_db, old: gap_db}
        if since is None or since >= opened:
            loss[new] = on_db + (tail_db * math.exp(-(since - opened) / tail) if since is not None and tail else 0.0)
        if since is not None and since < held:
            loss[old] = on_db
        phase = math.sin(2 * math.pi * 50e9 * moment)
        tx.append(INCIDENT * 10 ** (-loss["tx"] / 20) * phase)
        rx.append(INCIDENT * 10 ** (-loss["rx"] / 20) * phase)
        both_open = since is not None and opened <= since < held
        across.append(INCIDENT * 10 ** (-((on_db + 4) if both_open else gap_db) / 20) * phase)
    through = {"scale": time, "v(sel)": sel, "v(tx)": tx, "v(rx)": rx}
    return through, {"scale": time, "v(sel)": sel, "v(rx)": across}


class TransitionFigures(unittest.TestCase):
    def test_make_before_break_known_answer(self):
        through, across = switching((1e-9, 6e-9), isolated=0.2e-9, opened=0.6e-9)
        result = figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)
        self.assertAlmostEqual(result["iso_settle_ns"], 0.2, delta=0.03)
        self.assertAlmostEqual(result["margin_settle_ns"], 0.6, delta=0.03)
        self.assertAlmostEqual(result["il_settle_ns"], 0.6, delta=0.03)
        self.assertAlmostEqual(result["settle_ns"], 0.6, delta=0.03)
        self.assertAlmostEqual(result["isolate_ns"], 0.4, delta=0.03)
        self.assertAlmostEqual(result["throw_isolation_db"], 30.0, delta=0.05)

    def test_break_before_make_shows_in_the_throw_isolation(self):
        through, across = switching((1e-9, 6e-9), isolated=0.8e-9, opened=0.3e-9)
        result = figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)
        self.assertAlmostEqual(result["throw_isolation_db"], 6.0, delta=0.05)
        self.assertAlmostEqual(result["isolate_ns"], -0.5, delta=0.03)
        self.assertAlmostEqual(result["iso_settle_ns"], 0.8, delta=0.03)

    def test_loss_settles_within_a_tenth_of_a_decibel(self):
        # 1 dB decaying over 0.5 ns falls to 0.1 dB after 0.5 ln 10 ns
        through, across = switching((1e-9, 6e-9), isolated=0.1e-9, opened=0.2e-9, tail_db=1.0, tail=0.5e-9)
        result = figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)
        self.assertAlmostEqual(result["il_settle_ns"], 0.2 + 0.5 * math.log(10), delta=0.03)

    def test_slower_edge_counts_in_both_orders(self):
        for isolated in ((0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)):
            through, across = switching((1e-9, 6e-9), isolated=isolated, opened=0.8e-9)
            result = figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)
            self.assertAlmostEqual(result["iso_settle_ns"], 0.7, delta=0.03)
            self.assertAlmostEqual(result["isolate_ns"], 0.1, delta=0.03)

    def test_unsettled_route_fails(self):
        through, across = switching((1e-9, 6e-9), isolated=0.2e-9, opened=0.6e-9, on_db=25.0)
        with self.assertRaises(figures.FigureError):
            figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)

    def test_missing_trace_or_edge_fails(self):
        through, across = switching((1e-9, 6e-9), isolated=0.2e-9, opened=0.6e-9)
        del across["v(rx)"]
        with self.assertRaises(figures.FigureError):
            figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)
        through, across = switching((), isolated=0.2e-9, opened=0.6e-9)
        with self.assertRaises(figures.FigureError):
            figures.transition_figures(through, across, INCIDENT, 0.6, 0.1e-9)

    def test_arm_hold_known_answer_and_sign(self):
        time = [index * 1e-12 for index in range(4001)]
        sel = [1.2 if t >= 1e-9 else 0.0 for t in time]
        tone = [60e-6 * math.sin(2 * math.pi * 50e9 * t) for t in time]
        for made, broken in ((1.2e-9, 1.6e-9), (1.6e-9, 1.2e-9)):
            table = {"scale": time, "v(sel)": sel,
                     "ib_tx": [(3e-4 if t >= made else 0.0) + w for t, w in zip(time, tone)],
                     "ib_rx": [(0.0 if t >= broken else 2e-4) - w for t, w in zip(time, tone)]}
            self.assertAlmostEqual(portis_bench.arm_hold(table, 0.6), broken - made, delta=25e-12)


class PulseFigures(unittest.TestCase):
    def test_throw_isolation_is_the_worst_cycle(self):
        through, across = switching((1e-9, 6e-9), isolated=0.8e-9, opened=0.3e-9)
        self.assertAlmostEqual(figures.throw_isolation(across, INCIDENT, 0.1e-9), 6.0, delta=0.05)
        through, across = switching((1e-9, 6e-9), isolated=0.2e-9, opened=0.6e-9)
        self.assertAlmostEqual(figures.throw_isolation(across, INCIDENT, 0.1e-9), 30.0, delta=0.05)

    def test_throw_isolation_missing_trace_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.throw_isolation({"scale": [0.0, 1e-12]}, INCIDENT, 0.0)

    @staticmethod
    def bases(tx_off, rx_on, stop=4e-9):
        """tx biased until tx_off, rx from rx_on, each with a tone on its base current."""
        time = [index * 1e-12 for index in range(int(stop / 1e-12) + 1)]
        tone = [60e-6 * math.sin(2 * math.pi * 50e9 * t) for t in time]
        return {"scale": time,
                "ib_tx": [(3e-4 if t < tx_off else 1e-6) + w for t, w in zip(time, tone)],
                "ib_rx": [(2e-4 if t >= rx_on else 1e-6) - w for t, w in zip(time, tone)]}

    def test_held_floor_known_answer_and_gap(self):
        self.assertAlmostEqual(figures.held_floor(self.bases(1e-9, 1.5e-9), 0.0), 1e-6, delta=0.05e-6)
        self.assertAlmostEqual(figures.held_floor(self.bases(1.5e-9, 1e-9), 0.0), 2e-4, delta=1e-6)

    def test_held_floor_counts_from_start(self):
        table = self.bases(1.5e-9, 1e-9)
        table["ib_rx"][:100] = [0.0] * 100
        table["ib_tx"][:100] = [0.0] * 100
        self.assertAlmostEqual(figures.held_floor(table, 0.2e-9), 2e-4, delta=1e-6)
        self.assertAlmostEqual(figures.held_floor(table, 0.0), 0.0, delta=1e-6)

    def test_held_floor_missing_trace_fails(self):
        table = self.bases(1e-9, 1.5e-9)
        del table["ib_rx"]
        with self.assertRaises(figures.FigureError):
            figures.held_floor(table, 0.0)


class SupplyEdges(unittest.TestCase):
    @staticmethod
    def table(pulses, stop=6e-9, step=1e-12, steady=0.6e-3):
        """sel rising at 1 ns and falling at 4 ns; after each edge a square pulse of current (height, width)."""
        time = [index * step for index in range(int(stop / step) + 1)]
        sel = [1.2 if 1e-9 <= moment < 4e-9 else 0.0 for moment in time]
        current = []
        for moment in time:
            value = steady
            for edge, (height, width) in zip((1e-9, 4e-9), pulses):
                if edge <= moment < edge + width:
                    value += height
            current.append(value)
        return {"scale": time, "v(sel)": sel, "supply": current}

    def test_known_peak_and_charge(self):
        peak, charge = figures.supply_edges(self.table(((10e-3, 0.1e-9), (10e-3, 0.1e-9))), 0.6)
        self.assertAlmostEqual(peak, 10e-3, places=9)
        self.assertAlmostEqual(charge, 1e-12, delta=0.02e-12)

    def test_larger_edge_counts_in_both_orders(self):
        for pulses in (((20e-3, 0.1e-9), (5e-3, 0.1e-9)), ((5e-3, 0.1e-9), (20e-3, 0.1e-9))):
            peak, charge = figures.supply_edges(self.table(pulses), 0.6)
            self.assertAlmostEqual(peak, 20e-3, places=9)
            self.assertAlmostEqual(charge, 2e-12, delta=0.04e-12)

    def test_missing_current_or_edge_fails(self):
        table = self.table(((10e-3, 0.1e-9), (10e-3, 0.1e-9)))
        del table["supply"]
        with self.assertRaises(figures.FigureError):
            figures.supply_edges(table, 0.6)
        table = self.table(((10e-3, 0.1e-9), (10e-3, 0.1e-9)))
        table["v(sel)"] = [0.0] * len(table["scale"])
        with self.assertRaises(figures.FigureError):
            figures.supply_edges(table, 0.6)


class SelSource(unittest.TestCase):
    @staticmethod
    def level(source, moment):
        expression = source.split("v = ", 1)[1].replace("tanh", "math.tanh").replace("time", repr(moment))
        return eval(expression, {"math": math})

    def test_pulse_returns_low_and_edges_end_high(self):
        pulse = portis_bench.sel_source(1.2, portis_bench.pulse_edges(("pulse", 250e-12)), 50e-12)
        self.assertAlmostEqual(self.level(pulse, 0.0), 0.0, places=6)
        self.assertAlmostEqual(self.level(pulse, 1.125e-9), 1.2, delta=0.01)
        self.assertAlmostEqual(self.level(pulse, 3e-9), 0.0, places=6)
        edges = portis_bench.sel_source(1.2, portis_bench.pulse_edges(("edges", 400e-12)), 50e-12)
        self.assertAlmostEqual(self.level(edges, 1.2e-9), 1.2, delta=0.01)
        self.assertAlmostEqual(self.level(edges, 1.6e-9), 0.0, delta=0.01)
        self.assertAlmostEqual(self.level(edges, 3e-9), 1.2, places=6)

    def test_edge_crosses_half_at_its_centre(self):
        source = portis_bench.sel_source(1.2, (1e-9,), 200e-12)
        self.assertAlmostEqual(self.level(source, 1.1e-9), 0.6, places=6)
        rising = [self.level(source, 1.1e-9 + sign * 100e-12) for sign in (-1, 1)]
        self.assertAlmostEqual(rising[0], 0.12, delta=0.01)
        self.assertAlmostEqual(rising[1], 1.08, delta=0.01)


class PadSpread(unittest.TestCase):
    def test_worst_over_the_spread_in_both_orders(self):
        good = {"il_db": 1.9, "iso_db": 22.0, "rl_db": 20.0, "route_margin_db": 20.1, "band_low_ghz": 34.0, "band_high_ghz": 61.0}
        bad = {"il_db": 2.1, "iso_db": 21.0, "rl_db": 16.0, "route_margin_db": 18.9, "band_low_ghz": 35.0, "band_high_ghz": 59.0}
        for spreads in ({"low": good, "high": bad}, {"low": bad, "high": good}):
            worst = figures.worst_spread(spreads)
            self.assertEqual(worst, {"il_db": 2.1, "iso_db": 21.0, "rl_db": 16.0, "route_margin_db": 18.9,
                                     "band_low_ghz": 35.0, "band_high_ghz": 59.0})

    def test_band_missing_at_one_spread_drops_it(self):
        good = {"il_db": 1.9, "iso_db": 22.0, "rl_db": 20.0, "route_margin_db": 20.1, "band_low_ghz": 34.0, "band_high_ghz": 61.0}
        worst = figures.worst_spread({"low": good, "high": {"il_db": 3.2, "iso_db": 22.0, "rl_db": 6.0, "route_margin_db": 18.8}})
        self.assertNotIn("band_low_ghz", worst)
        self.assertEqual(worst["rl_db"], 6.0)

    def test_no_spread_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.worst_spread({})


class Passband(unittest.TestCase):
    @staticmethod
    def tables(edges):
        """Both states swept from 20 to 80 GHz; every row met inside edges, return loss 5 dB outside."""
        found = {}
        for state in figures.STATES:
            scale = [20e9 + step * 0.5e9 for step in range(121)]
            inside = [edges[0] <= f <= edges[1] for f in scale]
            s11 = [10 ** (-(12.0 if good else 5.0) / 20) for good in inside]
            selected = [10 ** (-1.5 / 20)] * len(scale)
            idle = [10 ** (-20.0 / 20)] * len(scale)
            s21, s31 = (selected, idle) if state == 0 else (idle, selected)
            found[state] = {"scale": scale, "s_1_1": s11, "s_2_1": s21, "s_3_1": s31}
        return found

    def test_known_band(self):
        self.assertEqual(figures.passband(self.tables((34e9, 61.5e9))), (34e9, 61.5e9))

    def test_one_state_failing_narrows_the_band_in_both_orders(self):
        for state in figures.STATES:
            tables = self.tables((34e9, 61.5e9))
            narrow = self.tables((40e9, 55e9))
            tables[state] = narrow[state]
            self.assertEqual(figures.passband(tables), (40e9, 55e9))

    def test_isolation_counts(self):
        tables = self.tables((34e9, 61.5e9))
        tables[1]["s_2_1"] = [10 ** (-(20.0 if f <= 58e9 else 11.0) / 20) for f in tables[1]["scale"]]
        self.assertEqual(figures.passband(tables), (34e9, 58e9))

    def test_band_at_the_sweep_end_fails_and_none_without_50_ghz(self):
        with self.assertRaises(figures.FigureError):
            figures.passband(self.tables((20e9, 61.5e9)))
        self.assertIsNone(figures.passband(self.tables((52e9, 61.5e9))))

    def test_section_capacitance(self):
        text = "* lines\n.subckt portis_lines ant tx rx vss\n.param zline=34\n.ends\n"
        self.assertAlmostEqual(figures.section_capacitance(text), 1 / (2 * math.pi * 50e9 * 34), delta=1e-18)
        for garbled in ("* none\n", ".param zline=34\n.param zline=36\n", ".param zline=abc\n"):
            with self.assertRaises(figures.FigureError):
                figures.section_capacitance(garbled)


class TrimFigures(unittest.TestCase):
    def test_exhaustive_code_known_answer(self):
        vth = {code: 0.35 for code in portis_bench.CODES}
        col = {code: (1.0 if code < 6 else 0.08) for code in portis_bench.CODES}
        self.assertEqual(portis_bench.exhaustive_code(col, vth), 6)

    def test_exhaustive_code_none_saturates(self):
        vth = {code: 0.35 for code in portis_bench.CODES}
        self.assertEqual(portis_bench.exhaustive_code({code: 1.0 for code in portis_bench.CODES}, vth), 15)

    def test_exhaustive_code_sign(self):
        vth = {code: 0.35 for code in portis_bench.CODES}
        col = {code: (0.08 if code < 6 else 1.0) for code in portis_bench.CODES}
        self.assertEqual(portis_bench.exhaustive_code(col, vth), 1)

    def test_exhaustive_code_missing_fails(self):
        vth = {code: 0.35 for code in portis_bench.CODES}
        col = {code: 1.0 for code in range(1, 10)}
        with self.assertRaises(figures.FigureError):
            portis_bench.exhaustive_code(col, vth)

    def test_sar_result_bits(self):
        text = "sar_code3 = 0.01\nsar_code2 = 1.19\nsar_code1 = 1.2\nsar_code0 = 0\nsar_done = 1.2\nsar_nosat = 0\nsar_fault = 0\n"
        self.assertEqual(portis_bench.sar_result(text, 1.2), (6, False))

    def test_sar_result_flagged_or_unread_fault_fails(self):
        text = "sar_code3 = 0\nsar_code2 = 0\nsar_code1 = 0\nsar_code0 = 0\nsar_done = 1.2\nsar_nosat = 0\n"
        for tail in ("sar_fault = 1.2\n", ""):
            with self.assertRaises(figures.FigureError):
                portis_bench.sar_result(text + tail, 1.2)

    def test_sar_result_unfinished_fails(self):
        text = "sar_code3 = 0\nsar_code2 = 1.2\nsar_code1 = 1.2\nsar_code0 = 0\nsar_done = 0\nsar_nosat = 0\nsar_fault = 0\n"
        with self.assertRaises(figures.FigureError):
            portis_bench.sar_result(text, 1.2)

    def test_arm_figures_worse_state_in_both_orders(self):
        for first, second in ((1.4, 1.7), (1.7, 1.4)):
            text = (f"trim_il_sel0 = {first}\ntrim_il_sel1 = {second}\ntrim_ib_sel0 = 3e-4\ntrim_ib_sel1 = 2e-4\n"
                    "trim_seen_sel0 = 6\ntrim_seen_sel1 = 6\n")
            loss, base, seen = portis_bench.arm_figures(text, "trim")
            self.assertEqual(loss, 1.7)
            self.assertAlmostEqual(base, 200.0)
            self.assertEqual(seen, {6})

    def test_arm_figures_missing_fails(self):
        with self.assertRaises(figures.FigureError):
            portis_bench.arm_figures("trim_il_sel0 = 1.4\n", "trim")

    def test_tone_envelope_ramps_once_and_stays_on(self):
        words = portis_bench.tone_envelope(9e-9).split()
        times, values = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
        self.assertEqual(times, [0.0, portis_bench.TONE_RAMP, 9e-9])
        self.assertEqual(values, [0.0, portis_bench.TONE_AMPLITUDE, portis_bench.TONE_AMPLITUDE])

    def test_route_windows_follow_sel(self):
        windows = portis_bench.route_windows()
        self.assertEqual([window[2:] for window in windows], [("tx", "rx"), ("rx", "tx"), ("tx", "rx")])
        self.assertEqual([window[1] for window in windows], [*portis_bench.SEL_EDGES, portis_bench.TONE_STOP])


if __name__ == "__main__":
    unittest.main()
