#!/usr/bin/env python3
"""Model bench of PORTIS: block runs of the core and the steering stage at the corner, the real-number
model (model/portis_model.sv) on their figures, and the transistors of the whole circuit beside it."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import (FREQUENCY, SELECTED, STATES, FigureError, at, feed_constants, loss_db, printed,  # noqa: E402
                     read_table, resample, series_fit, settle_time, sparam_figures, spice_number, tone_amplitude)
from netlist import arm_devices  # noqa: E402
from simulation import simulate  # noqa: E402

CODES = range(1, 16)
FIT_POINTS = 3
BAND_POINTS = 17
BAND = (42e9, 58e9)
# biased and idle arm port in each state: sel = 0 biases rx and routes to tx
BIASED = {0: "rx", 1: "tx"}
IDLE = {0: "tx", 1: "rx"}
FEED_STEP = 10e-12
SEL_EDGES = (2e-9, 22e-9)
FEED_STOP = 42e-9
TONE_STEP = 0.5e-12
TONE_PRINT = 10e-12
# the idle collector's peak Vce then reaches about 1.9 V, just past BVceo, where the clamp is read
TONE_SOURCE = 3.2
TONE_RAMP = 0.2e-9
TONE_STOP = 0.8e-9
TONE_FIT = 0.3e-9
BASE = "@q.{path}.qnpn13g2[ib]"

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
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis""") + """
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


def sel_steps(vdd):
    rise, fall = SEL_EDGES
    return f"pwl(0 0 {rise:g} 0 {rise + 0.2e-9:g} {vdd:g} {fall:g} {vdd:g} {fall + 0.2e-9:g} 0)"


def sel_edges(folder, name, title, template, ports, feeds, fields, vdd, step):
    """Transient of both sel edges at full-scale code: sel and the two feeds, on a uniform grid of the step."""
    probes = " ".join(["v(sel)"] + [f"v({feed})" for feed in feeds])
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {step:g} {FEED_STOP:g} 0 {step:g}",
               f"linearize {probes}", f"wrdata {name}.txt {probes}"]
    simulate(folder, name, deck(title, template, control, sel_source=sel_steps(vdd), ports=ports, **fields))
    table = read_table(folder / f"{name}.txt")
    return table["scale"], table["v(sel)"], *(table[f"v({feed})"] for feed in feeds)


def feed_steps(folder, fields, vdd, step):
    """Both feeds of the steering stage and core after a sel edge each way, full-scale code."""
    waves = sel_edges(folder, f"feed_{step * 1e12:g}ps", "PORTIS model bench: feed time constants", BLOCKS,
                      "* arm ports\nrtx tx 0 50\nrrx rx 0 50", ("ftx", "frx"), fields, vdd, step)
    params = {}
    for edge in feed_constants(*waves, vdd / 2):
        state = 1 if edge["sel_rising"] else 0
        for name in ("delay_on", "tau_on", "delay_off", "tau_off"):
            params[(name, state, 0)] = edge[name]
        params[("v_feed", state, 0)] = edge["level_on"]
    if len({key[1] for key in params}) != 2:
        raise FigureError("the feed run holds no edge in one of the states")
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


def whole_settle(folder, fields, vdd, step):
    waves = sel_edges(folder, f"whole_settle_{step * 1e12:g}ps", "PORTIS model bench: whole circuit settling", WHOLE,
                      "* rf ports\nrant ant 0 50\nrtx tx 0 50\nrrx rx 0 50", ("xdut.ftx", "xdut.frx"), fields, vdd, step)
    return settle_time(*waves, vdd / 2)


def run_model(folder, root, params):
    lines = [f"{name} {state} {code} {value:.9g}" for (name, state, code), value in sorted(params.items())]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "portis_model.vvp"), str(root / "model" / "portis_model.sv")],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise FigureError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-N", str(folder / "portis_model.vvp"), "+params=model_params.txt"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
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
    params.update(feed_steps(folder, fields, vdd, FEED_STEP))
    half = feed_steps(folder, fields, vdd, FEED_STEP / 2)
    power = clamp(folder, fields, devices, TONE_STEP)
    power_half = clamp(folder, fields, devices, TONE_STEP / 2)
    params.update({key: value for key, value in power.items() if key[0] in ("v_clamp", "swing_ratio")})

    # model and transistors
    model = run_model(folder, root, params)
    whole = transistors(folder, fields, vdd)
    settle = whole_settle(folder, fields, vdd, FEED_STEP)
    settle_half = whole_settle(folder, fields, vdd, FEED_STEP / 2)

    errors = [abs(printed(model, f"il_sel{state}_code15_db") - whole[f"il_sel{state}_code15_db"]) for state in STATES]
    errors_code1 = [abs(printed(model, f"il_sel{state}_code1_db") - whole[f"il_sel{state}_code1_db"]) for state in STATES]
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
        "transistor_settle_ns": settle * 1e9,
        "transistor_settle_half_step_ns": settle_half * 1e9,
        "model_pbv_min_dbm": printed(model, "pbv_min_dbm"),
        "model_pbv_target_dbm": printed(model, "pbv_target_dbm"),
        "clamp_v": max(power[("v_clamp", state, 0)] for state in STATES),
        "clamp_half_step_v": max(power_half[("v_clamp", state, 0)] for state in STATES),
        "swing_ratio": max(power[("swing_ratio", state, 0)] for state in STATES),
        "clamp_peak_vce_v": max(power[("peak_vce", state, 0)] for state in STATES),
        "tau_on_ns": max(params[("tau_on", state, 0)] for state in STATES) * 1e9,
        "tau_on_half_step_ns": max(half[("tau_on", state, 0)] for state in STATES) * 1e9,
        "tau_off_ns": max(params[("tau_off", state, 0)] for state in STATES) * 1e9,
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
