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
# the pad at ant at 15% under its nominal, at it and 15% over (benches/sparam.sp)
PAD_SPREADS = {"low": "0.85", "nominal": "1", "high": "1.15"}
# the specification's rows at every frequency of the printed band
LIMITS = {"il_db": 3.0, "iso_db": 12.0, "rl_db": 8.0}
# routing margin by which a route counts as made
MARGIN_DB = 9.0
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


def worst_spread(spreads):
    """Worst of each figure over the pad's spread: the highest loss and the lowest of the others, and the
    narrowest band, which is missing where any spread has none."""
    if not spreads:
        raise FigureError("no pad spread was run")
    worst = {"il_db": max(figures["il_db"] for figures in spreads.values())}
    for name in ("iso_db", "rl_db", "route_margin_db"):
        worst[name] = min(figures[name] for figures in spreads.values())
    if all("band_low_ghz" in figures for figures in spreads.values()):
        worst["band_low_ghz"] = max(figures["band_low_ghz"] for figures in spreads.values())
        worst["band_high_ghz"] = min(figures["band_high_ghz"] for figures in spreads.values())
    return worst


def passband(tables):
    """Lowest and highest frequency of the run of sweep points around 50 GHz at which both states meet the
    specification's insertion loss, isolation and return loss; None where they are not met at 50 GHz."""
    scale = None
    for state in STATES:
        if state not in tables:
            raise FigureError(f"state sel={state} is missing")
        if scale is None:
            scale = tables[state]["scale"]
        elif list(tables[state]["scale"]) != list(scale):
            raise FigureError("the states were swept at different points")
    met = []
    for index in range(len(scale)):
        met.append(all(loss_db(tables[state][SELECTED[state]][index]) <= LIMITS["il_db"]
                       and loss_db(tables[state][IDLE[state]][index]) >= LIMITS["iso_db"]
                       and loss_db(tables[state]["s_1_1"][index]) >= LIMITS["rl_db"] for state in STATES))
    centre = min(range(len(scale)), key=lambda index: abs(scale[index] - FREQUENCY))
    if abs(scale[centre] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise FigureError("the sweep has no point at 50 GHz")
    if not met[centre]:
        return None
    low = high = centre
    while low > 0 and met[low - 1]:
        low -= 1
    while high < len(scale) - 1 and met[high + 1]:
        high += 1
    if low == 0 or high == len(scale) - 1:
        raise FigureError(f"the band reaches the end of the sweep ({scale[0]:g} to {scale[-1]:g} Hz)")
    return scale[low], scale[high]


def section_capacitance(text):
    """Throw-end capacitance of a throw line's pi section at 50 GHz, 1/(w Z), from zline in portis_lines."""
    found = re.findall(r"(?im)^\s*\.param\b[^\n]*?\bzline\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise FigureError(f"portis_lines gives zline {len(found)} times, not once")
    impedance = spice_number(found[0])
    if not impedance > 0:
        raise FigureError(f"zline = {found[0]}")
    return 1 / (2 * math.pi * FREQUENCY * impedance)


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


def system_figures(table, windows):
    """Worst routing margin over the tone windows, each (start, stop, selected throw, idle throw)."""
    for name in ("v(tx)", "v(rx)"):
        if name not in table:
            raise FigureError(f"{name} is missing from the waveform")
    if not windows:
        raise FigureError("no tone window")
    time = table["scale"]
    margin = min(20 * math.log10(tone_amplitude(time, table[f"v({selected})"], start, stop)
                                 / tone_amplitude(time, table[f"v({idle})"], start, stop))
                 for start, stop, selected, idle in windows)
    return {"route_margin_db": margin}


def envelope(time, values, start, stop, frequency=FREQUENCY):
    """Tone amplitude over each whole cycle from start to stop, as (end of the cycle, amplitude) pairs,
    from samples on a uniform grid with a whole number of samples a cycle."""
    step = time[1] - time[0]
    per_cycle = round(1 / (frequency * step))
    if per_cycle < 8 or abs(per_cycle * step * frequency - 1) > 1e-6:
        raise FigureError(f"a step of {step:g} s puts no whole number of samples of eight or more in a cycle")
    first = max(0, math.ceil((start - time[0]) / step - 1e-6))
    count = int((min(stop, time[-1]) - time[first]) / (per_cycle * step) + 1e-6)
    if count < 1:
        raise FigureError(f"no whole cycle between {start:g} and {stop:g} s")
    found = []
    for cycle in range(count):
        picked = values[first + cycle * per_cycle:first + (cycle + 1) * per_cycle]
        mean = sum(picked) / per_cycle
        real = sum((value - mean) * math.cos(2 * math.pi * index / per_cycle) for index, value in enumerate(picked))
        imaginary = sum((value - mean) * math.sin(2 * math.pi * index / per_cycle) for index, value in enumerate(picked))
        amplitude = 2 * math.hypot(real, imaginary) / per_cycle
        if not amplitude > 0:
            raise FigureError(f"no tone in the cycle from {time[first + cycle * per_cycle]:g} s")
        found.append((time[first + cycle * per_cycle] + per_cycle * step, amplitude))
    return found


def edge_times(time, sel, threshold):
    """Times at which sel crosses the threshold, interpolated, each with True where it rises."""
    found = []
    for index in range(1, len(time)):
        before, after = sel[index - 1], sel[index]
        if (before < threshold) != (after < threshold):
            found.append((time[index - 1] + (threshold - before) * (time[index] - time[index - 1]) / (after - before),
                          after >= threshold))
    if not found:
        raise FigureError("sel never crosses its threshold")
    return found


def settled_after(cycles, good, start):
    """End of the last cycle that fails good, or start where none does."""
    failing = [moment for moment, value in cycles if not good(value)]
    return failing[-1] if failing else start


def transition_figures(through, across, incident, threshold, start, last=0.5e-9, settled_db=0.1):
    """Settling on the rf after each sel edge, from a run with the tone on ant (through: v(sel), v(tx),
    v(rx)), and the throw-to-throw isolation at every cycle of a run with the tone on tx (across: v(sel),
    v(rx)), from start on. incident is the tone's incident amplitude at its port. After an edge that raises sel the
    route is to rx, after one that lowers it to tx. Insertion loss has settled once it stays within
    settled_db of its mean over the last stretch before the next edge, isolation once it stays at
    12 dB or more, and the routing margin once it stays at 9 dB or more. isolate_ns is the shorter time,
    over the edges, from the new idle throw staying 12 dB down to the new route staying open, negative
    where both throws were open."""
    for table, names in ((through, ("v(sel)", "v(tx)", "v(rx)")), (across, ("v(sel)", "v(rx)"))):
        for name in names:
            if name not in table:
                raise FigureError(f"{name} is missing from the waveform")
    time = through["scale"]
    edges = edge_times(time, through["v(sel)"], threshold)
    ends = [moment for moment, _ in edges[1:]] + [time[-1]]
    figures = {"il_settle_ns": 0.0, "iso_settle_ns": 0.0, "margin_settle_ns": 0.0}
    for (edge, rising), end in zip(edges, ends):
        if end - edge < 4 * last:
            raise FigureError(f"the edge at {edge:g} s leaves too little time before the next")
        selected, idle = ("v(rx)", "v(tx)") if rising else ("v(tx)", "v(rx)")
        on = envelope(time, through[selected], edge, end)
        off = envelope(time, through[idle], edge, end)
        loss = [(moment, 20 * math.log10(incident / amplitude)) for moment, amplitude in on]
        isolation = [(moment, 20 * math.log10(incident / amplitude)) for moment, amplitude in off]
        margin = [(moment, b - a) for (moment, a), (_, b) in zip(loss, isolation)]
        final = [value for moment, value in loss if moment > end - last]
        if not final:
            raise FigureError(f"no whole cycle in the last {last:g} s before {end:g} s")
        final = sum(final) / len(final)
        settled = {}
        for name, cycles, good in (("il_settle_ns", loss, lambda value: abs(value - final) <= settled_db),
                                   ("iso_settle_ns", isolation, lambda value: value >= LIMITS["iso_db"]),
                                   ("margin_settle_ns", margin, lambda value: value >= MARGIN_DB)):
            if not good(cycles[-1][1]):
                raise FigureError(f"{name[:-10]} has not settled before {end:g} s")
            settled[name] = settled_after(cycles, good, edge)
            figures[name] = max(figures[name], (settled[name] - edge) * 1e9)

        # isolate: the new idle throw is held 12 dB down before the new route opens
        opened = settled_after(loss, lambda value: value < LIMITS["iso_db"], edge)
        hold = (opened - settled["iso_settle_ns"]) * 1e9
        figures["isolate_ns"] = hold if "isolate_ns" not in figures else min(figures["isolate_ns"], hold)
    figures["settle_ns"] = max(figures["il_settle_ns"], figures["iso_settle_ns"], figures["margin_settle_ns"])

    figures["throw_isolation_db"] = throw_isolation(across, incident, start)
    if len(edge_times(across["scale"], across["v(sel)"], threshold)) != len(edges):
        raise FigureError("the two runs do not hold the same sel edges")
    return figures


def throw_isolation(across, incident, start):
    """rx below the incident tone on tx at the worst whole cycle from start on, from a run with the tone on
    tx (across: v(rx))."""
    if "v(rx)" not in across:
        raise FigureError("v(rx) is missing from the waveform")
    cycles = envelope(across["scale"], across["v(rx)"], start, across["scale"][-1])
    return min(20 * math.log10(incident / amplitude) for _, amplitude in cycles)


def supply_edges(table, threshold, before=0.3e-9, lead=0.05e-9, span=2e-9):
    """Supply current drawn through each sel edge above its mean over the before seconds that end lead
    before the crossing: the highest peak and the largest charge over span from lead before the crossing
    (or to the next edge), over the edges. From v(sel) and supply, the current out of the supply."""
    for name in ("v(sel)", "supply"):
        if name not in table:
            raise FigureError(f"{name} is missing from the waveform")
    time, current = table["scale"], table["supply"]
    edges = [moment for moment, _ in edge_times(time, table["v(sel)"], threshold)]
    peak, charge = None, None
    for index, edge in enumerate(edges):
        stop = min(edge + span, edges[index + 1] - lead if index + 1 < len(edges) else time[-1])
        quiet = [value for moment, value in zip(time, current) if edge - lead - before <= moment < edge - lead]
        if len(quiet) < 2 or time[0] > edge - lead - before:
            raise FigureError(f"too little time before the edge at {edge:g} s")
        steady = sum(quiet) / len(quiet)
        points = [(moment, value - steady) for moment, value in zip(time, current) if edge - lead <= moment <= stop]
        if len(points) < 2:
            raise FigureError(f"no samples after the edge at {edge:g} s")
        area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
        highest = max(value for _, value in points)
        peak = highest if peak is None else max(peak, highest)
        charge = area if charge is None else max(charge, area)
    return peak, charge


def held_floor(table, start, frequency=FREQUENCY):
    """Lowest, over the whole tone cycles from start on, of the larger of the two arms' cycle-averaged
    base currents (ib_tx, ib_rx), from uniform samples; near zero where both arms were released at once."""
    for name in ("ib_tx", "ib_rx"):
        if name not in table:
            raise FigureError(f"{name} is missing from the waveform")
    time = table["scale"]
    per_cycle = round(1 / (frequency * (time[1] - time[0])))
    first = max(0, math.ceil((start - time[0]) / (time[1] - time[0]) - 1e-6))
    count = (len(time) - first) // per_cycle
    if count < 1:
        raise FigureError("no whole tone cycle")
    return min(max(sum(table[name][first + cycle * per_cycle:first + (cycle + 1) * per_cycle]) / per_cycle
                   for name in ("ib_tx", "ib_rx")) for cycle in range(count))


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
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        figures = {}
        spreads = {}
        for spread, scale in PAD_SPREADS.items():
            tables = {state: read_table(folder / f"sparam_pad{scale}_sel{state}.txt") for state in STATES}
            spreads[spread] = sparam_figures(tables)
            band = passband(tables)
            if band is None:
                print(f"note: with the pad {spread}, the rows are not all met at 50 GHz, so no band is printed", file=sys.stderr)
            else:
                spreads[spread].update({"band_low_ghz": band[0] / 1e9, "band_high_ghz": band[1] / 1e9})
            for name, value in spreads[spread].items():
                base, unit = name.rsplit("_", 1)
                figures[f"{base}_pad_{spread}_{unit}"] = value
        figures.update(worst_spread(spreads))
        unsorted = sparam_figures({state: read_table(folder / f"sparam_code0_sel{state}.txt") for state in STATES})
        figures.update({f"code0_{name}": value for name, value in unsorted.items()})
        figures["stub_loss_db"] = max(printed(log, f"stub_loss_sel{state}_db") for state in STATES)

        # what the throw end of its section holds, against the idle arm that the deck measured
        held = section_capacitance(Path("spice/portis_lines.sp").read_text()) * 1e15
        figures["throw_end_ff"] = held
        for state in STATES:
            figures[f"throw_end_spare_sel{state}_ff"] = held - printed(log, f"idle_arm_sel{state}_ff")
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
