#!/usr/bin/env python3
"""Model bench of PORTIS: block runs of the lines, the core and the steering stage at the corner, the
real-number model (model/portis_model.sv) on their figures, and the transistors of the whole circuit beside it."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import (FREQUENCY, SELECTED, STATES, FigureError, at, crossing, loss_db, printed, read_table,  # noqa: E402
                     resample, series_fit, settle_time, sparam_figures, spice_number, tone_amplitude)
from netlist import arm_devices  # noqa: E402
from simulation import simulate  # noqa: E402

CODES = range(1, 16)
FIT_POINTS = 3
BAND_POINTS = 17
BAND = (42e9, 58e9)
# biased and idle arm port in each state: sel = 0 biases rx and routes to tx
BIASED = {0: "rx", 1: "tx"}
IDLE = {0: "tx", 1: "rx"}
# feed runs at full scale: the step limit, and the time from each sel edge to the next; both stretch
# by 15/code, since fewer array units charge the same feed. Every code is written on one grid.
FEED_STEP = 20e-12
FEED_GRID = 5e-12
FEED_WINDOW = 5e-9
FEED_LEAD = 1e-9
SEL_EDGE = 0.2e-9
FEED_LOW = 0.3
# a feed that still moves by more than this share of its swing over the last fifth of its window
# has not settled, and its window is too short
FEED_DRIFT = 0.01
TONE_STEP = 0.5e-12
TONE_PRINT = 10e-12
# the idle collector's peak Vce then reaches about 1.9 V, just past BVceo, where the clamp is read
TONE_SOURCE = 3.2
TONE_RAMP = 0.2e-9
TONE_STOP = 0.8e-9
TONE_FIT = 0.3e-9
BASE = "@q.{path}.qnpn13g2[ib]"
# lines matrix, ports ant, tx, rx
ADMITTANCES = [f"y_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]

CONTROL = """\
.include {header}
.include {netlist}
.param sel=0 set3=1 set2=1 set1=1 set0=1
vdd vdd 0 {{vdd}}
{dut}

* control pins through 1 kohm
vsel sel_src 0 {sel_source}
xrsel sel_src sel 0 rppd w=1u l=3.7u
vset3 code3_src 0 {{set3*vdd}}
vset2 code2_src 0 {{set2*vdd}}
vset1 code1_src 0 {{set1*vdd}}
vset0 code0_src 0 {{set0*vdd}}
xrc3 code3_src code3 0 rppd w=1u l=3.7u
xrc2 code2_src code2 0 rppd w=1u l=3.7u
xrc1 code1_src code1 0 rppd w=1u l=3.7u
xrc0 code0_src code0 0 rppd w=1u l=3.7u
"""

BLOCKS = CONTROL.replace("{dut}", """\
xsteer vdd 0 sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_steer
xcore tx rx vdd 0 gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_core""") + """
{ports}
"""

WHOLE = CONTROL.replace("{dut}", """\
.include {root}/spice/portis.sp
.param cpad=61f
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis cpad={{cpad}}""") + """
* the pad at ant, outside the macro, at the nominal that the macro gives up
cpadant ant 0 {{cpad}}

* trim circuits idle
vtrim trim_src 0 0
xrtrim trim_src trim_en 0 rppd w=1u l=3.7u
vclk clk_src 0 0
xrclk clk_src clk 0 rppd w=1u l=3.7u
iref iref 0 0
xsatload sat satb vdd 0 bench_inverter

{ports}

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_inverter
"""


LINES = """\
.include {header}
.include {netlist}
.param cpad=61f
xlines ant tx rx 0 portis_lines cpad={{cpad}}

* the pad at ant, as in the whole circuit's runs, so that the network is the one that they see
cpadant ant 0 {{cpad}}

* ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50
"""


def set_code(code):
    return [f"alterparam set{bit}={(code >> bit) & 1}" for bit in range(4)]


def deck(title, template, control, **fields):
    return f"{title}\n" + template.format(**fields) + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"


def loop_inductance(root):
    """The arm loops that spice/portis.sp carries from the layout estimate, tx then rx."""
    text = (root / "spice" / "portis.sp").read_text()
    found = {}
    for arm in ("tx", "rx"):
        match = re.search(rf"(?im)^lloop_{arm}\s+\S+\s+\S+\s+(\S+)", text)
        if not match:
            raise FigureError(f"spice/portis.sp has no lloop_{arm}")
        found[arm] = spice_number(match.group(1))
    return found


def lines_network(path):
    """Admittance matrix of the lines at each frequency of a wrdata file of y_1_1 to y_3_3 (ports ant, tx, rx),
    as rows of complex numbers; the sweep must hold 50 GHz and cover the band."""
    table = read_table(path)
    for name in ADMITTANCES:
        if name not in table:
            raise FigureError(f"{path}: {name} is missing")
        if not all(isinstance(value, complex) for value in table[name]):
            raise FigureError(f"{path}: {name} is not complex")
    scale = table["scale"]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise FigureError(f"{path}: the frequencies do not rise")
    if not any(abs(frequency - FREQUENCY) <= 1e-6 * FREQUENCY for frequency in scale):
        raise FigureError(f"{path}: no point at {FREQUENCY:g} Hz")
    if scale[0] > BAND[0] * (1 + 1e-6) or scale[-1] < BAND[1] * (1 - 1e-6):
        raise FigureError(f"{path}: the sweep does not cover {BAND[0]:g} to {BAND[1]:g} Hz")
    network = {}
    for index, frequency in enumerate(scale):
        matrix = [[table[f"y_{row}_{column}"][index] for column in (1, 2, 3)] for row in (1, 2, 3)]
        if not all(cmath.isfinite(value) for row in matrix for value in row):
            raise FigureError(f"{path}: no finite matrix at {frequency:g} Hz")
        network[frequency] = matrix
    return network


def lines_block(folder, fields):
    """The lines alone, whatever their inside, as a three-port at the band points."""
    control = ["set wr_singlescale", "set wr_vecnames", f"sp lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}",
               f"wrdata lines.txt {' '.join(ADMITTANCES)}"]
    simulate(folder, "lines", deck("PORTIS model bench: lines network", LINES, control, **fields))
    return lines_network(folder / "lines.txt")


def arm_blocks(folder, fields, devices):
    """Base current and impedance of both arms of the core, driven by the steering stage, at each code and state."""
    ports = ("* arm ports\nvtx tx 0 dc 0 ac 1 portnum 1 z0 50\nvrx rx 0 dc 0 ac 0 portnum 2 z0 50")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for state in STATES:
        base = " + ".join(BASE.format(path=path) for path, _ in devices[BIASED[state]])
        for code in CODES:
            control += [f"alterparam sel={state}", *set_code(code), "reset", "op",
                        f"let base = {base}", f"echo \"ib_sel{state}_code{code} = $&base\"", "destroy all", "reset",
                        f"sp lin {FIT_POINTS} {BAND[0]:g} {BAND[1]:g}",
                        "let z_tx = 50*(1 + s_1_1)/(1 - s_1_1)", "let z_rx = 50*(1 + s_2_2)/(1 - s_2_2)",
                        f"wrdata arm_sel{state}_code{code}.txt z_tx z_rx", "destroy all"]
    text = simulate(folder, "arms", deck("PORTIS model bench: arms at each code", BLOCKS, control,
                                         sel_source="{sel*vdd}", ports=ports, **fields))
    params = {}
    for state in STATES:
        for code in CODES:
            table = read_table(folder / f"arm_sel{state}_code{code}.txt")
            biased = table[f"z_{BIASED[state]}"]
            params[("ib", state, code)] = printed(text, f"ib_sel{state}_code{code}")
            params[("r_on", state, code)] = at(table["scale"], [z.real for z in biased], FREQUENCY)
            if code == 15:
                _, params[("l_on", state, 0)], params[("c_on", state, 0)] = series_fit(table["scale"], biased)
                r_off, l_off, c_off = series_fit(table["scale"], table[f"z_{IDLE[state]}"])
                params[("r_off", state, 0)], params[("l_off", state, 0)], params[("c_off", state, 0)] = r_off, l_off, c_off
    if any(params[("ib", state, code)] <= 0 for state in STATES for code in CODES):
        raise FigureError("a biased arm draws no base current")
    return params


def sel_runs(folder, name, title, template, ports, feeds, fields, vdd, step, codes):
    """Both sel edges at each code, one transient a code with window and step limit stretched by 15/code: sel
    and the feeds on the grid, by code."""
    probes = " ".join(["v(sel)"] + [f"v({feed})" for feed in feeds])
    sel = (f"pwl(0 0 {FEED_LEAD:g} 0 {FEED_LEAD + SEL_EDGE:g} {vdd:g} {{{FEED_LEAD:g} + window}} {vdd:g} "
           f"{{{FEED_LEAD + SEL_EDGE:g} + window}} 0)")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        stretch = 15 / code
        control += [*set_code(code), f"alterparam window={FEED_WINDOW * stretch:g}", "reset",
                    f"tran {FEED_GRID:g} {FEED_LEAD + 2 * FEED_WINDOW * stretch:g} 0 {step * stretch:g}",
                    f"linearize {probes}", f"wrdata {name}_code{code}.txt {probes}", "destroy all"]
    simulate(folder, name, deck(title, template, control, sel_source=sel,
                                ports=f".param window={FEED_WINDOW:g}\n{ports}", **fields))
    waves = {}
    for code in codes:
        table = read_table(folder / f"{name}_code{code}.txt")
        waves[code] = (table["scale"], table["v(sel)"], *(table[f"v({feed})"] for feed in feeds))
    return waves


def last_crossing(time, values, level, start, stop, rising):
    """Time of the last crossing of level between index start and stop, interpolated: from then on the values
    stay past it."""
    for index in range(stop - 1, max(start, 1) - 1, -1):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    raise FigureError(f"no crossing of {level:g} after {time[start]:g} s")


def exponential(time, feed, start, stop, cross, up, share):
    """Delay from the sel crossing and time constant of an exponential through the first crossing of 10% of
    the feed's swing and the last crossing of the given share of it."""
    first, last = feed[start - 1], feed[stop - 1]
    if not 0.1 < share < 1:
        raise FigureError(f"a share of {share:g} of the feed's swing lies outside the fit")
    ten = crossing(time, feed, first + 0.1 * (last - first), start, stop, up)
    late = last_crossing(time, feed, first + share * (last - first), start, stop, up)
    tau = (late - ten) / (math.log(1 / (1 - share)) - math.log(1 / 0.9))
    return ten - cross - tau * math.log(1 / 0.9), tau


def feed_fit(time, sel, tx_feed, rx_feed, threshold):
    """Delay and time constant of the feed that turns on and of the feed that turns off after each sel edge,
    and the level that the feed turning on reaches. Each feed is an exponential through its 10% point and
    the point at which settling is judged: 90% of the swing on, FEED_LOW off. One dict per edge, with the
    sense of the edge."""
    edges = [index for index in range(1, len(time)) if (sel[index - 1] - threshold) * (sel[index] - threshold) < 0]
    if not edges:
        raise FigureError("sel never crosses its threshold")
    bounds = edges + [len(time)]
    found = []
    for start, stop in zip(bounds, bounds[1:]):
        rising = sel[start] > threshold
        cross = crossing(time, sel, threshold, start, stop, rising)
        # sel high biases the tx arm
        on, off = (tx_feed, rx_feed) if rising else (rx_feed, tx_feed)
        edge = {"sel_rising": rising}
        for name, feed, up in (("on", on, True), ("off", off, False)):
            first, last = feed[start - 1], feed[stop - 1]
            if (last > first) != up or abs(last - first) < 1e-3:
                raise FigureError(f"the {name} feed does not move after the edge at {cross:g} s")
            if abs(last - feed[start + 4 * (stop - start) // 5]) > FEED_DRIFT * abs(last - first):
                raise FigureError(f"the {name} feed has not settled by {time[stop - 1]:g} s")
        edge["delay_on"], edge["tau_on"] = exponential(time, on, start, stop, cross, True, 0.9)
        share = (off[start - 1] - FEED_LOW) / (off[start - 1] - off[stop - 1])
        edge["delay_off"], edge["tau_off"] = exponential(time, off, start, stop, cross, False, share)
        edge["level_on"] = on[stop - 1]
        found.append(edge)
    return found


def feed_steps(folder, fields, vdd, step):
    """Both feeds of the steering stage and core after a sel edge each way, at every code."""
    waves = sel_runs(folder, f"feed_{step * 1e12:g}ps", "PORTIS model bench: feeds at each code", BLOCKS,
                     "* arm ports\nrtx tx 0 50\nrrx rx 0 50", ("ftx", "frx"), fields, vdd, step, CODES)
    params = {}
    for code, wave in waves.items():
        edges = feed_fit(*wave, vdd / 2)
        if sorted(edge["sel_rising"] for edge in edges) != [False, True]:
            raise FigureError(f"the feed run at code {code} holds {len(edges)} edges, not one each way")
        for edge in edges:
            state = 1 if edge["sel_rising"] else 0
            for name in ("delay_on", "tau_on", "delay_off", "tau_off"):
                params[(name, state, code)] = edge[name]
            params[("v_feed", state, code)] = edge["level_on"]
    return params


def clamp(folder, fields, devices, step):
    """Idle arm under a large 50 GHz tone from 50 ohm at its port: the lowest collector voltage and the
    collector over port amplitude, worst device, in each state."""
    params = {}
    for state in STATES:
        port, other = IDLE[state], BIASED[state]
        collectors = [net for _, net in devices[port]]
        ports = (f"* tone into the idle arm from 50 ohm, smooth so that it sets no breakpoints\n"
                 f"venvelope envelope 0 pwl(0 0 {TONE_RAMP:g} {TONE_SOURCE:g})\n"
                 f"btone tone_src 0 v = v(envelope) * sin(2 * pi * {FREQUENCY:g} * time)\n"
                 f"rsource tone_src {port} 50\nrload {other} 0 50")
        probes = " ".join([f"v({port})"] + [f"v({net})" for net in collectors])
        name = f"clamp_sel{state}_{step * 1e12:g}ps"
        # The print step is coarse and the time points are resampled here: a sub-picosecond print
        # step makes the first time step so small that a heavily saturated arm stops the run.
        control = ["set wr_singlescale", "set wr_vecnames", f"alterparam sel={state}", "reset",
                   "option method=trap gmin=1e-10", f"tran {TONE_PRINT:g} {TONE_STOP:g} 0 {step:g}",
                   f"wrdata {name}.txt {probes}"]
        simulate(folder, name, deck("PORTIS model bench: idle arm clamp", BLOCKS, control,
                                    sel_source="{sel*vdd}", ports=ports, **fields))
        table = read_table(folder / f"{name}.txt")
        time, port_wave = resample(table["scale"], table[f"v({port})"], step)
        start = TONE_STOP - TONE_FIT
        pin = tone_amplitude(time, port_wave, start, TONE_STOP)
        lows, ratios, peaks = [], [], []
        for net in collectors:
            _, values = resample(table["scale"], table[f"v({net})"], step)
            window = [v for t, v in zip(time, values) if t >= start]
            lows.append(-min(window))
            peaks.append(max(window))
            ratios.append(tone_amplitude(time, values, start, TONE_STOP) / pin)
        params[("v_clamp", state, 0)] = max(lows)
        params[("swing_ratio", state, 0)] = max(ratios)
        params[("peak_vce", state, 0)] = max(peaks)
    return params


def transistors(folder, fields, vdd):
    """S-parameters of the whole circuit at full scale over the band, and insertion loss at code 1."""
    ports = ("* rf ports\nvant ant 0 dc 0 ac 1 portnum 1 z0 50\n"
             "vtx tx 0 dc 0 ac 0 portnum 2 z0 50\nvrx rx 0 dc 0 ac 0 portnum 3 z0 50")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code, points in ((15, BAND_POINTS), (1, 1)):
        low, high = (BAND if points > 1 else (FREQUENCY, FREQUENCY))
        for state in STATES:
            control += [f"alterparam sel={state}", *set_code(code), "reset", f"sp lin {points} {low:g} {high:g}",
                        f"wrdata whole_sel{state}_code{code}.txt s_1_1 s_2_1 s_3_1", "destroy all"]
    simulate(folder, "whole", deck("PORTIS model bench: whole circuit S-parameters", WHOLE, control,
                                   sel_source="{sel*vdd}", ports=ports, **fields))
    tables = {state: read_table(folder / f"whole_sel{state}_code15.txt") for state in STATES}
    figures = sparam_figures(tables)
    for code in (15, 1):
        for state in STATES:
            table = tables[state] if code == 15 else read_table(folder / f"whole_sel{state}_code{code}.txt")
            figures[f"il_sel{state}_code{code}_db"] = loss_db(at(table["scale"], table[SELECTED[state]], FREQUENCY))
    return figures


def whole_settle(folder, fields, vdd, step, codes):
    waves = sel_runs(folder, f"whole_settle_{step * 1e12:g}ps", "PORTIS model bench: whole circuit settling", WHOLE,
                     "* rf ports\nrant ant 0 50\nrtx tx 0 50\nrrx rx 0 50", ("xdut.ftx", "xdut.frx"), fields, vdd,
                     step, codes)
    return {code: settle_time(*wave, vdd / 2) for code, wave in waves.items()}


def write_lines(path, network):
    rows = []
    for frequency, matrix in sorted(network.items()):
        for row in range(3):
            for column in range(3):
                value = matrix[row][column]
                rows.append(f"{frequency:.9g} {row + 1} {column + 1} {value.real:.9g} {value.imag:.9g}")
    path.write_text("\n".join(rows) + "\n")


def write_params(path, params):
    lines = [f"{key} {state} {code} {value:.9g}" for (key, state, code), value in sorted(params.items())]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, root, params, network, name="model"):
    """The model on the block figures and the lines network; returns its log."""
    write_params(folder / f"{name}_params.txt", params)
    write_lines(folder / f"{name}_lines.txt", network)
    return model_log(folder, root, name)


def model_log(folder, root, name):
    """The model on name_params.txt and name_lines.txt in folder."""
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "portis_model.vvp"), str(root / "model" / "portis_model.sv")],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise FigureError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-N", str(folder / "portis_model.vvp"), f"+params={name}_params.txt",
                           f"+lines={name}_lines.txt"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", log):
        raise FigureError(f"the model failed: {log.strip()[-300:]}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd().resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist, "root": root, "vdd": vdd}
    text = netlist.read_text()
    devices = {port: arm_devices(text, "portis_core", "xcore", port) for port in ("tx", "rx")}

    # block runs
    params = arm_blocks(folder, fields, devices)
    loops = loop_inductance(root)
    params[("l_loop", 0, 0)], params[("l_loop", 1, 0)] = loops["tx"], loops["rx"]
    network = lines_block(folder, fields)
    feeds = feed_steps(folder, fields, vdd, FEED_STEP)
    half = feed_steps(folder, fields, vdd, FEED_STEP / 2)
    params.update(feeds)
    power = clamp(folder, fields, devices, TONE_STEP)
    power_half = clamp(folder, fields, devices, TONE_STEP / 2)
    params.update({key: value for key, value in power.items() if key[0] in ("v_clamp", "swing_ratio")})

    # model and transistors
    model = run_model(folder, root, params, network)
    model_half = run_model(folder, root, {**params, **half}, network, "model_half_step")
    whole = transistors(folder, fields, vdd)
    settle = whole_settle(folder, fields, vdd, FEED_STEP, (15, 1))
    settle_half = whole_settle(folder, fields, vdd, FEED_STEP / 2, (15, 1))

    errors = [abs(printed(model, f"il_sel{state}_code15_db") - whole[f"il_sel{state}_code15_db"]) for state in STATES]
    errors_code1 = [abs(printed(model, f"il_sel{state}_code1_db") - whole[f"il_sel{state}_code1_db"]) for state in STATES]
    step_change = [abs(printed(model_half, f"settle_code{code}_ns") / printed(model, f"settle_code{code}_ns") - 1)
                   for code in CODES]
    figures = {
        "il_error_db": max(errors),
        "il_error_code1_db": max(errors_code1),
        "transistor_il_code1_db": max(whole[f"il_sel{state}_code1_db"] for state in STATES),
        "model_il_db": printed(model, "il_code15_db"),
        "transistor_il_db": whole["il_db"],
        "model_iso_db": printed(model, "iso_code15_db"),
        "transistor_iso_db": whole["iso_db"],
        "model_rl_db": printed(model, "rl_db"),
        "transistor_rl_db": whole["rl_db"],
        "model_settle_ns": printed(model, "settle_code15_ns"),
        "model_settle_half_step_ns": printed(model_half, "settle_code15_ns"),
        "model_settle_step_change_pct": max(step_change) * 100,
        "transistor_settle_ns": settle[15] * 1e9,
        "transistor_settle_half_step_ns": settle_half[15] * 1e9,
        "transistor_settle_code1_ns": settle[1] * 1e9,
        "transistor_settle_code1_half_step_ns": settle_half[1] * 1e9,
        "model_pbv_min_dbm": printed(model, "pbv_min_dbm"),
        "model_pbv_target_dbm": printed(model, "pbv_target_dbm"),
        "clamp_v": max(power[("v_clamp", state, 0)] for state in STATES),
        "clamp_half_step_v": max(power_half[("v_clamp", state, 0)] for state in STATES),
        "swing_ratio": max(power[("swing_ratio", state, 0)] for state in STATES),
        "clamp_peak_vce_v": max(power[("peak_vce", state, 0)] for state in STATES),
        "tau_on_ns": max(feeds[("tau_on", state, 15)] for state in STATES) * 1e9,
        "tau_on_half_step_ns": max(half[("tau_on", state, 15)] for state in STATES) * 1e9,
        "tau_on_code1_ns": max(feeds[("tau_on", state, 1)] for state in STATES) * 1e9,
        "tau_off_ns": max(feeds[("tau_off", state, 15)] for state in STATES) * 1e9,
        "ron_fs_ohm": max(params[("r_on", state, 15)] for state in STATES),
        "ib_fs_ua": min(params[("ib", state, 15)] for state in STATES) * 1e6,
    }
    for code in range(0, 16):
        for name in ("il", "iso"):
            figures[f"model_{name}_code{code}_db"] = printed(model, f"{name}_code{code}_db")
        figures[f"model_settle_code{code}_ns"] = printed(model, f"settle_code{code}_ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
