#!/usr/bin/env python3
"""Figures of the PORTIS benches, from what their decks wrote in the run folder."""

import math
import os
import re
import sys
from pathlib import Path

FREQUENCY = 50e9
BAND = (42e9, 58e9)
STATES = (0, 1)
# port 1 is ant, 2 is tx, 3 is rx; sel = 0 routes to tx, 1 to rx
SELECTED = {0: "s_2_1", 1: "s_3_1"}
IDLE = {0: "s_3_1", 1: "s_2_1"}


class FigureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames. ngspice names a complex
    vector twice, over its real and its imaginary column, so two equal names in a row make one complex column."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise FigureError(f"{path}: {error}") from None
    width = len(header)
    if any(len(row) != width for row in values):
        raise FigureError(f"{path}: {width} names, but a row of another length")
    columns = list(zip(*values))
    table = {"scale": columns[0]}
    index = 1
    while index < width:
        name = header[index]
        if name in table:
            raise FigureError(f"{path}: {name} appears apart from its pair")
        if index + 1 < width and header[index + 1] == name:
            table[name] = [complex(re, im) for re, im in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            table[name] = columns[index]
            index += 1
    return table


def at(scale, values, point):
    """Linear interpolation of values at one point of the scale; a one-point sweep must sit at that point."""
    if len(scale) == 1 and scale[0] == point:
        return values[0]
    for index in range(len(scale) - 1):
        low, high = scale[index], scale[index + 1]
        if low <= point <= high:
            share = (point - low) / (high - low) if high > low else 0.0
            return values[index] + share * (values[index + 1] - values[index])
    raise FigureError(f"{point:g} lies outside {scale[0]:g} to {scale[-1]:g}")


def loss_db(value):
    magnitude = abs(value)
    if magnitude <= 0:
        raise FigureError("zero transmission")
    return -20 * math.log10(magnitude)


def sparam_figures(tables):
    """Worse state of insertion loss, isolation, return loss and routing margin."""
    il, iso, rl, margin = [], [], [], []
    for state in STATES:
        if state not in tables:
            raise FigureError(f"state sel={state} is missing")
        table = tables[state]
        for name in ("s_1_1", "s_2_1", "s_3_1"):
            if name not in table:
                raise FigureError(f"sel={state}: {name} is missing")
        scale = table["scale"]
        selected = loss_db(at(scale, table[SELECTED[state]], FREQUENCY))
        idle = loss_db(at(scale, table[IDLE[state]], FREQUENCY))
        band = [loss_db(s11) for f, s11 in zip(scale, table["s_1_1"]) if BAND[0] <= f <= BAND[1]]
        if not band or scale[0] > BAND[0] or scale[-1] < BAND[1]:
            raise FigureError(f"sel={state}: the sweep does not cover {BAND[0]:g} to {BAND[1]:g} Hz")
        il.append(selected)
        iso.append(idle)
        rl.append(min(band))
        margin.append(idle - selected)
    return {"il_db": max(il), "iso_db": min(iso), "rl_db": min(rl), "route_margin_db": min(margin)}


def printed(text, name):
    """The last value printed as 'name = value' in a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise FigureError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise FigureError(f"{name} = {found[-1]} is no number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} = {found[-1]}")
    return value


def power_figures(text):
    """Worse state of supply power, at full scale (also at half the step) and at code 3."""
    return {"bias_mw": max(printed(text, f"bias_sel{state}_mw") for state in STATES),
            "bias_half_step_mw": max(printed(text, f"bias_half_sel{state}_mw") for state in STATES),
            "bias_code3_mw": max(printed(text, f"bias_code3_sel{state}_mw") for state in STATES)}


def settle_time(time, sel, biased, idle, threshold, low=0.3, share=0.9):
    """Time from each sel edge until the newly biased feed is within 10% of its final swing and the
    newly idle feed is below low volts; the slowest edge."""
    edges = [index for index in range(1, len(time)) if (sel[index - 1] - threshold) * (sel[index] - threshold) < 0]
    if not edges:
        raise FigureError("sel never crosses its threshold")
    edges.append(len(time))
    slowest = 0.0
    for start, stop in zip(edges, edges[1:]):
        rising = sel[start] > threshold
        on, off = (biased, idle) if rising else (idle, biased)
        before, after = on[start - 1], on[stop - 1]
        target = before + share * (after - before)
        done = None
        for index in range(start, stop):
            if (on[index] - target) * (after - before) >= 0 and all(
                    (on[later] - target) * (after - before) >= 0 for later in range(index, stop)) and all(
                    off[later] < low for later in range(index, stop)):
                done = index
                break
        if done is None:
            raise FigureError(f"no settling after the edge at {time[start]:g} s")
        cross = time[start - 1] + (threshold - sel[start - 1]) * (time[start] - time[start - 1]) / (sel[start] - sel[start - 1])
        slowest = max(slowest, time[done] - cross)
    return slowest


def tone_amplitude(time, values, start, stop, frequency=FREQUENCY):
    """Amplitude of one frequency over the whole cycles between start and stop, from uniform samples."""
    picked = [(t, v) for t, v in zip(time, values) if start <= t < stop]
    cycles = int((stop - start) * frequency + 1e-6)
    picked = [(t, v) for t, v in picked if t < start + cycles / frequency]
    if cycles < 1 or len(picked) < 8 * cycles:
        raise FigureError(f"too few samples between {start:g} and {stop:g} s")
    mean = sum(v for _, v in picked) / len(picked)
    real = sum((v - mean) * math.cos(2 * math.pi * frequency * t) for t, v in picked)
    imaginary = sum((v - mean) * math.sin(2 * math.pi * frequency * t) for t, v in picked)
    amplitude = 2 * math.hypot(real, imaginary) / len(picked)
    if not amplitude > 0:
        raise FigureError(f"no tone between {start:g} and {stop:g} s")
    return amplitude


def system_figures(table, windows, threshold):
    """Worst routing margin over the tone windows, each (start, stop, selected throw, idle throw), and the
    slowest settling after a sel edge."""
    for name in ("v(sel)", "v(xdut.ftx)", "v(xdut.frx)", "v(tx)", "v(rx)"):
        if name not in table:
            raise FigureError(f"{name} is missing from the waveform")
    if not windows:
        raise FigureError("no tone window")
    time = table["scale"]
    margin = min(20 * math.log10(tone_amplitude(time, table[f"v({selected})"], start, stop)
                                 / tone_amplitude(time, table[f"v({idle})"], start, stop))
                 for start, stop, selected, idle in windows)
    settle = settle_time(time, table["v(sel)"], table["v(xdut.ftx)"], table["v(xdut.frx)"], threshold)
    return {"route_margin_db": margin, "settle_ns": settle * 1e9}


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value with its scale suffix (7.2p, 1.5meg, 64f)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not found:
        raise FigureError(f"{word!r} is no SPICE number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def series_fit(frequencies, impedances, frequency=FREQUENCY):
    """Series R, L and C of an impedance known at several frequencies: L and 1/C by least squares
    on the reactance, R as the resistance at the given frequency."""
    if len(frequencies) != len(impedances) or len(frequencies) < 2:
        raise FigureError("a series fit needs the impedance at two frequencies or more")
    rows = [(2 * math.pi * f, z.imag) for f, z in zip(frequencies, impedances)]
    # reactance = w L - (1/C) / w, linear in L and 1/C
    saa = sum(w * w for w, _ in rows)
    sab = sum(-1.0 for _ in rows)
    sbb = sum(1 / (w * w) for w, _ in rows)
    sax = sum(w * x for w, x in rows)
    sbx = sum(-x / w for w, x in rows)
    determinant = saa * sbb - sab * sab
    if abs(determinant) < 1e-30 * saa * sbb:
        raise FigureError("the fit frequencies are not distinct")
    inductance = (sax * sbb - sab * sbx) / determinant
    elastance = (saa * sbx - sab * sax) / determinant
    largest = max(abs(x) for _, x in rows)
    if elastance <= 1e-9 * largest * max(w for w, _ in rows):
        raise FigureError(f"the reactance fits no series capacitor (1/C = {elastance:g})")
    resistance = at(list(frequencies), [z.real for z in impedances], frequency)
    return resistance, inductance, 1 / elastance


def crossing(time, values, level, start, stop, rising):
    """First time after index start, before stop, at which values cross level, interpolated."""
    for index in range(max(start, 1), stop):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    raise FigureError(f"no crossing of {level:g} after {time[start]:g} s")


def feed_constants(time, sel, rising_feed, falling_feed, threshold):
    """Delay and time constant of the feed that turns on and of the feed that turns off after each sel
    edge, as exponentials: from the sel crossing, the feed covers 10% of its swing after
    delay + tau ln(1/0.9), and 63.2% after delay + tau. Returns one dict per edge, with the sense of the edge."""
    edges = [index for index in range(1, len(time)) if (sel[index - 1] - threshold) * (sel[index] - threshold) < 0]
    if not edges:
        raise FigureError("sel never crosses its threshold")
    bounds = edges + [len(time)]
    found = []
    for start, stop in zip(bounds, bounds[1:]):
        rising = sel[start] > threshold
        cross = crossing(time, sel, threshold, start, stop, rising)
        # sel high biases the tx arm, whose feed is the first of the pair
        on, off = (rising_feed, falling_feed) if rising else (falling_feed, rising_feed)
        edge = {"sel_rising": rising}
        for name, feed, up in (("on", on, True), ("off", off, False)):
            first, last = feed[start - 1], feed[stop - 1]
            if (last > first) != up or abs(last - first) < 1e-3:
                raise FigureError(f"the {name} feed does not move after the edge at {cross:g} s")
            ten = crossing(time, feed, first + 0.1 * (last - first), start, stop, up)
            sixty = crossing(time, feed, first + (1 - math.exp(-1)) * (last - first), start, stop, up)
            tau = (sixty - ten) / (1 - math.log(1 / 0.9))
            edge[f"delay_{name}"] = ten - cross - tau * math.log(1 / 0.9)
            edge[f"tau_{name}"] = tau
            edge[f"level_{name}"] = last if up else first
        found.append(edge)
    return found


def resample(time, values, step):
    """Values on a uniform grid of the given step from the first to the last time, by linear interpolation."""
    if len(time) != len(values) or len(time) < 2:
        raise FigureError("resampling needs two points or more")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FigureError("the time points do not rise")
    grid, picked, index = [], [], 1
    count = int((time[-1] - time[0]) / step + 1e-9) + 1
    for point in range(count):
        moment = time[0] + point * step
        while index < len(time) - 1 and time[index] < moment:
            index += 1
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        grid.append(moment)
        picked.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return grid, picked


def main(argv):
    if len(argv) != 2:
        raise FigureError("usage: figures.py sparam|power")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kind = argv[1]
    if kind == "sparam":
        figures = sparam_figures({state: read_table(folder / f"sparam_sel{state}.txt") for state in STATES})
        unsorted = sparam_figures({state: read_table(folder / f"sparam_code0_sel{state}.txt") for state in STATES})
        figures.update({f"code0_{name}": value for name, value in unsorted.items()})
    elif kind == "power":
        figures = power_figures((folder / "run.log").read_text() if (folder / "run.log").is_file() else "")
    else:
        raise FigureError(f"unknown bench {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
