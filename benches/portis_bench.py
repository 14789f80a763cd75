#!/usr/bin/env python3
"""Trim and system benches of PORTIS: the SAR search through d_cosim at the sort condition, then
the arms at the corner with the code held. The trim benches do both in one ngspice run, so that one
mismatch draw serves both."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, STATES, printed, read_table, system_figures  # noqa: E402
from netlist import device_paths  # noqa: E402
from simulation import simulate  # noqa: E402

SORT_VDD = 1.2
SORT_TEMP = 27
IREF = 100e-6
CLOCK_PERIOD = 500e-9
CLOCK_LOW = 20e-9
START = CLOCK_PERIOD
TRIM_OFF = START + 6 * CLOCK_PERIOD
IL_LIMIT = 3.0
CODES = range(1, 16)
TONE_FREQUENCY = 50e9
TONE_AMPLITUDE = 0.2
TONE_WINDOW = 2e-9
TONE_RAMP = 0.2e-9
SETTLE_ALLOWANCE = 8e-9
SEL_EDGES = (10e-9, 30e-9)
SAMPLE = 1e-12

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/portis.sp

.param trim=1 sel=0 set3=0 set2=0 set1=0 set0=0 run=1
vdd vdd 0 {{vdd}}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis

* sort controls through 1 kohm, 200 ps edges
* the comparator decides only in the clock's short low phase at the end of each period,
* so the replica collector has {settle} to settle after each code step
vtrim trim_src 0 pwl(0 {{trim*vdd}} {trim_off} {{trim*vdd}} {trim_off_end} 0)
xrtrim trim_src trim_en 0 rppd w=1u l=3.7u
iref iref 0 pwl(0 {{trim*{iref}}} {trim_off} {{trim*{iref}}} {iref_off_end} 0)
xrref iref 0 0 rhigh w=0.5u l=370u
vclk clk_src 0 pulse(0 {{run*vdd}} 0 200p 200p {high} {period})
xrclk clk_src clk 0 rppd w=1u l=3.7u
vrst rst_src 0 pwl(0 0 {reset} 0 {reset_end} {{run*vdd}})
vstart start_src 0 pwl(0 0 {start} 0 {start_rise} {{run*vdd}} {start_high} {{run*vdd}} {start_fall} 0)

* sar through d_cosim
asar_in [clk_src rst_src start_src sat] [dclk drst dstart dsat] to_sar
asar [dclk drst dstart dsat] [dcode3 dcode2 dcode1 dcode0 ddone dnosat] sar
asar_out [dcode3 dcode2 dcode1 dcode0 ddone dnosat] [sar3 sar2 sar1 sar0 done nosat] from_sar
.model to_sar adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p
.model from_sar dac_bridge out_low=0 out_high={sort_vdd} out_undef=0.6 input_load=1f t_rise=100p t_fall=100p
.model sar d_cosim simulation="{library}" delay=10p
xsatload sat satb vdd 0 bench_inverter

* code pins: sar output in series with a held setting, then 1 kohm
vset3 hold3 sar3 {{set3*vdd}}
vset2 hold2 sar2 {{set2*vdd}}
vset1 hold1 sar1 {{set1*vdd}}
vset0 hold0 sar0 {{set0*vdd}}
xrc3 hold3 code3 0 rppd w=1u l=3.7u
xrc2 hold2 code2 0 rppd w=1u l=3.7u
xrc1 hold1 code1 0 rppd w=1u l=3.7u
xrc0 hold0 code0 0 rppd w=1u l=3.7u

* sel, 200 ps edges through 1 kohm
vsel sel_src 0 {sel_source}
xrsel sel_src sel 0 rppd w=1u l=3.7u

* rf ports
{rf}

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_inverter
"""

SPARAM_PORTS = """\
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50"""

TONE_PORTS = """\
* 50 GHz tone from 50 ohm, on only in the windows; a smooth source, so that it sets no breakpoints
venvelope envelope 0 pwl({envelope})
btone tone_src 0 v = v(envelope) * sin(2 * pi * {frequency:g} * time)
rant tone_src ant 50
rtx tx 0 50
rrx rx 0 50"""

ARM_BASE = "@q.{path}.qnpn13g2[ib]"


def sort_search(sweep=True):
    """Control lines: the SAR at the sort condition, then an exhaustive sweep of the replica there."""
    lines = [
        f"alterparam vdd={SORT_VDD}", "alterparam trim=1", "alterparam run=1", "reset", f"option temp={SORT_TEMP}",
        f"tran 0.2n {TRIM_OFF + 20e-9:.4g} 0 2n",
        f"meas tran sar_code3 find v(code3) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_code2 find v(code2) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_code1 find v(code1) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_code0 find v(code0) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_done find v(done) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_nosat find v(nosat) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        "meas tran col_max max v(xdut.col)",
        "meas tran vth_max max v(xdut.vth)",
        *sum(([f"let held = sar_code{bit} gt {SORT_VDD / 2}", f"set held{bit} = \"$&held\""] for bit in range(4)), []),
        "destroy all",
        "alterparam run=0",
    ]
    for code in CODES if sweep else ():
        lines += set_code(code) + ["reset", f"option temp={SORT_TEMP}", "op",
                                   f"let sweep_col = v(xdut.col)", f"let sweep_vth = v(xdut.vth)",
                                   f"echo \"sweep_col_{code} = $&sweep_col\"", f"echo \"sweep_vth_{code} = $&sweep_vth\"",
                                   "destroy all"]
    return lines


def set_code(code):
    return [f"alterparam set{bit}={(code >> bit) & 1}" for bit in range(4)]


def core_base_current():
    """Sum of the base currents of every npn13G2 in the core. The extracted core is flat and
    renumbered, so the devices are found in the netlist. The idle arm's bases sit at vss, so the
    sum is the biased arm's base current."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return " + ".join(ARM_BASE.format(path=path) for path in device_paths(netlist, "portis_core", "npn13g2", "xdut.xcore"))


def corner_sparam(code, label, vdd, temp, base_current):
    """Control lines: both states at the corner with the code held (None: the search result), base current and insertion loss at 50 GHz."""
    held = [f"alterparam set{bit}=$held{bit}" for bit in range(4)]
    lines = (held if code is None else set_code(code)) + [f"alterparam vdd={vdd}", "alterparam trim=0", "alterparam run=0"]
    for state in STATES:
        lines += [f"alterparam sel={state}", "reset", f"option temp={temp}", "op",
                  "let seen = " + " + ".join(f"(v(code{bit}) gt {vdd / 2})*{1 << bit}" for bit in range(4)),
                  f"echo \"{label}_seen_sel{state} = $&seen\"",
                  f"let base = {base_current}",
                  f"echo \"{label}_ib_sel{state} = $&base\"",
                  "destroy all", "reset", f"option temp={temp}",
                  "sp lin 1 50e9 50e9",
                  f"let transmission = {'s_2_1' if state == 0 else 's_3_1'}",
                  "let loss = -db(transmission)",
                  f"echo \"{label}_il_sel{state} = $&loss\"", "destroy all"]
    return lines


def exhaustive_code(col, vth):
    """Smallest code whose collector lies below the threshold; 15 where none does."""
    for code in CODES:
        if code not in col or code not in vth:
            raise FigureError(f"code {code} is missing from the sweep")
        if col[code] < vth[code]:
            return code
    return 15


def sar_result(text, vdd):
    bits = [printed(text, f"sar_code{bit}") > vdd / 2 for bit in range(4)]
    if printed(text, "sar_done") < vdd / 2:
        raise FigureError("the search never finished")
    return sum(bit << index for index, bit in enumerate(bits)), printed(text, "sar_nosat") > vdd / 2


def arm_figures(text, label):
    """Worse-state insertion loss and the smaller biased-arm base current, and the code that the arms saw."""
    loss = max(printed(text, f"{label}_il_sel{state}") for state in STATES)
    base = min(printed(text, f"{label}_ib_sel{state}") for state in STATES)
    seen = {int(round(printed(text, f"{label}_seen_sel{state}"))) for state in STATES}
    return loss, base * 1e6, seen


def deck(root, control, rf, sel_source, vdd):
    high = CLOCK_PERIOD - CLOCK_LOW - 200e-12
    times = {"high": high, "period": CLOCK_PERIOD, "reset": 20e-9, "reset_end": 20.2e-9,
             "start": START - CLOCK_PERIOD / 4, "start_rise": START - CLOCK_PERIOD / 4 + 0.2e-9,
             "start_high": START + CLOCK_PERIOD / 4, "start_fall": START + CLOCK_PERIOD / 4 + 0.2e-9,
             "trim_off": TRIM_OFF, "trim_off_end": TRIM_OFF + 0.2e-9, "iref_off_end": TRIM_OFF + 1e-9}
    circuit = CIRCUIT.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root, iref=IREF,
        settle=f"{(CLOCK_PERIOD - CLOCK_LOW) * 1e9:.0f} ns", sort_vdd=SORT_VDD,
        library=f"{root}/build/cosim/portis_sar_cosim.so", sel_source=sel_source, rf=rf,
        **{name: f"{value:.6g}" for name, value in times.items()})
    return "PORTIS trim search and arms at the corner\n" + circuit + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def trim(folder, root, vdd, temp):
    control = ["set num_threads=1"] + sort_search()
    base_current = core_base_current()
    control += corner_sparam(None, "trim", vdd, temp, base_current) + corner_sparam(15, "full", vdd, temp, base_current)
    text = simulate(folder, "bench", deck(root, control, SPARAM_PORTS, "{sel*vdd}", vdd))
    code, nosat = sar_result(text, SORT_VDD)
    il_trim, ib_trim, seen = arm_figures(text, "trim")
    il_full, ib_full, _ = arm_figures(text, "full")
    print(f"sar_code = {code}")
    print(f"sar_nosat = {int(nosat)}")
    print(f"arms_code = {' '.join(map(str, sorted(seen)))}")
    if seen != {code}:
        raise FigureError(f"the arms saw code {sorted(seen)} where the search gave {code}")
    print(f"ib_fs_ua = {ib_full:.6g}")
    print(f"ib_trim_ua = {ib_trim:.6g}")
    print(f"il_trim_db = {il_trim:.6g}")
    print(f"il_pass = {int(il_trim <= IL_LIMIT)}")
    print(f"il_delta_db = {il_trim - il_full:.6g}")

    collector = {c: printed(text, f"sweep_col_{c}") for c in CODES}
    threshold = {c: printed(text, f"sweep_vth_{c}") for c in CODES}
    sweep = exhaustive_code(collector, threshold)
    print(f"sweep_code = {sweep}")
    print(f"code_error = {abs(code - sweep)}")
    for code_swept in CODES:
        print(f"sweep_col_{code_swept} = {collector[code_swept]:.6g}")
    print(f"sweep_vth = {threshold[15]:.6g}")
    print(f"col_sweep_max_v = {max(collector.values()):.6g}")
    print(f"col_max_v = {printed(text, 'col_max'):.6g}")


def pin_codes(text, count, vdd):
    """Code on the pins in each tone window, from the tone_code<bit>_w<window> measures."""
    codes = []
    for window in range(count):
        code = 0
        for bit in range(4):
            level = printed(text, f"tone_code{bit}_w{window}")
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise FigureError(f"code{bit} sits at {level:.3g} V in tone window {window}, no logic level")
            code |= (level > vdd / 2) << bit
        codes.append(code)
    return codes


def tone_envelope(windows):
    """PWL points of the tone's amplitude: on inside each window, with TONE_RAMP ramps at both ends."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.6g} 0", f"{start + TONE_RAMP:.6g} {TONE_AMPLITUDE}", f"{stop:.6g} {TONE_AMPLITUDE}",
                   f"{stop + TONE_RAMP:.6g} 0"]
    return " ".join(points)


def system(folder, root, vdd, temp):
    windows = [(edge + SETTLE_ALLOWANCE, edge + SETTLE_ALLOWANCE + TONE_WINDOW) for edge in (0, *SEL_EDGES)]
    sel = " ".join(f"{edge:.4g} {level * vdd} {edge + 0.2e-9:.4g} {(1 - level) * vdd}" for edge, level in zip(SEL_EDGES, (0, 1)))
    rf = TONE_PORTS.format(envelope=tone_envelope(windows), frequency=TONE_FREQUENCY)
    silent = TONE_PORTS.format(envelope="0 0", frequency=TONE_FREQUENCY)

    # search at the sort condition, with the tone off
    control = ["set num_threads=1"] + sort_search(sweep=False)
    text = simulate(folder, "search", deck(root, control, silent, f"pwl(0 0 {sel})", vdd))
    code, nosat = sar_result(text, SORT_VDD)

    # The tone transient is a second ngspice run with the code held on the pins, as after sort.
    # It stopped on 'timestep too small' in the saturated arm with gear, and with trap at the
    # default gmin; trap with gmin at 1e-10 runs through. A saturated arm drifts in transient by
    # more at finer steps, so the tone runs at two steps and the worse margin counts.
    results = {}
    for step in (SAMPLE, SAMPLE / 2):
        label = f"{step * 1e12:g}ps".replace(".", "p")
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "alterparam run=0"] + set_code(code)
        control += [f"alterparam vdd={vdd}", "alterparam trim=0", "reset", f"option temp={temp}",
                    "option method=trap gmin=1e-10", f"tran {step:.4g} {windows[-1][1] + 1e-9:.4g} 0 {step:.4g}",
                    *(f"meas tran tone_code{bit}_w{index} find v(code{bit}) at={(start + stop) / 2:.6g}"
                      for index, (start, stop) in enumerate(windows) for bit in range(4)),
                    "linearize v(sel) v(xdut.ftx) v(xdut.frx) v(tx) v(rx)",
                    f"wrdata system_wave_{label}.txt v(sel) v(xdut.ftx) v(xdut.frx) v(tx) v(rx)"]
        tone = simulate(folder, f"tone_{label}", deck(root, control, rf, f"pwl(0 0 {sel})", vdd))
        held = pin_codes(tone, len(windows), vdd)
        if any(pins != code for pins in held):
            raise FigureError(f"the pins held code {held} in the tone windows at {label} where the search gave {code}")
        measured = [(start + 0.5e-9, stop, *(("tx", "rx") if index % 2 == 0 else ("rx", "tx"))) for index, (start, stop) in enumerate(windows)]
        results[label] = (held, system_figures(read_table(folder / f"system_wave_{label}.txt"), measured, vdd / 2))
    print(f"sar_code = {code}")
    print(f"sar_nosat = {int(nosat)}")
    print(f"col_max_v = {printed(text, 'col_max'):.6g}")
    print(f"vth_max_v = {printed(text, 'vth_max'):.6g}")
    for label, (held, figures) in results.items():
        for index, pins in enumerate(held):
            print(f"tone_code_{index}_{label} = {pins}")
        for name, value in figures.items():
            base, unit = name.rsplit("_", 1)
            print(f"{base}_{label}_{unit} = {value:.6g}")
    for name in ("route_margin_db", "settle_ns"):
        worse = min if name == "route_margin_db" else max
        print(f"{name} = {worse(figures[name] for _, figures in results.values()):.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "trim_mc", "system"):
        raise FigureError("usage: portis_bench.py trim|trim_mc|system")
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd().resolve()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if argv[1] == "system":
        system(folder, root, vdd, temp)
    else:
        trim(folder, root, vdd, temp)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FigureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
