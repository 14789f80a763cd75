#!/usr/bin/env python3
"""Trim and system benches of PORTIS: the SAR search through d_cosim at the sort condition, then
the arms at the corner with the code held. The trim benches do both in one ngspice run, so that one
mismatch draw serves both."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import (FigureError, STATES, edge_times, held_floor, printed, read_table, supply_edges,  # noqa: E402
                     system_figures, throw_isolation, transition_figures)
from netlist import arm_devices, device_paths  # noqa: E402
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
TONE_RAMP = 0.2e-9
# sel rises at the first edge and falls at the second; each route is judged over the last
# nanosecond before the next edge, or before the end
SEL_EDGES = (1e-9, 4e-9)
SEL_EDGE = 0.2e-9
TONE_STOP = 7e-9
ROUTE_WINDOW = 1e-9
SAMPLE = 1e-12
TRANSITION_CODES = (1, 15)
# sel pulses and runs of three back-to-back edges, each (kind, width or spacing), with faster edges
# where 200 ps would not reach the rails; the route is judged over the last nanosecond
PULSE_CASES = (("pulse", 100e-12), ("pulse", 250e-12), ("pulse", 500e-12), ("pulse", 1e-9),
               ("edges", 150e-12), ("edges", 400e-12), ("edges", 1e-9))
PULSE_EDGE = 50e-12
PULSE_START = 1e-9
PULSE_LEAD = 0.2e-9
PULSE_SETTLE = 2.5e-9
SYSTEM_PULSE = ("pulse", 250e-12)

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/portis.sp

.param trim=1 sel=0 set3=0 set2=0 set1=0 set0=0 run=1 cpad=61f
vdd vdd 0 {{vdd}}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis cpad={{cpad}}

* the pad at ant, outside the macro, at the nominal that the macro gives up
cpadant ant 0 {{cpad}}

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
asar [dclk drst dstart dsat] [dcode3 dcode2 dcode1 dcode0 ddone dnosat dfault] sar
asar_out [dcode3 dcode2 dcode1 dcode0 ddone dnosat dfault] [sar3 sar2 sar1 sar0 done nosat fault] from_sar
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
{sel_source}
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
* 50 GHz tone from 50 ohm on {port}; a smooth source, so that it sets no breakpoints
venvelope envelope 0 pwl({envelope})
btone tone_src 0 v = v(envelope) * sin(2 * pi * {frequency:g} * time)
{ports}"""


def tone_ports(port, envelope):
    """The tone from 50 ohm on one rf port, the other two in 50 ohm."""
    ports = [f"r{name} tone_src {name} 50" if name == port else f"r{name} {name} 0 50" for name in ("ant", "tx", "rx")]
    return TONE_PORTS.format(port=port, envelope=envelope, frequency=TONE_FREQUENCY, ports="\n".join(ports))

ARM_BASE = "@q.{path}.qnpn13g2[ib]"
REPLICA = "@q.xdut.xreplica.xq.qnpn13g2[{value}]"
ARM_DEVICES = 3


def sort_search(sweep=True):
    """Control lines: the SAR at the sort condition, then an exhaustive sweep of the replica there."""
    # The search stopped on 'timestep too small' in the biased arm just after a code step: with gear
    # and a 2 ns step limit on one mismatch draw at slow, and with trap at 2 ns on the nominal slow
    # corner. Trap with gmin at 1e-10, as in the tone runs, and a 1 ns step limit runs both through,
    # to code 11 on that draw (as gear at 1 ns) and 12 at slow (as gear at 2 ns), in a fraction of the time.
    lines = [
        f"alterparam vdd={SORT_VDD}", "alterparam trim=1", "alterparam run=1", "reset", f"option temp={SORT_TEMP}",
        "option method=trap gmin=1e-10",
        f"tran 0.2n {TRIM_OFF + 20e-9:.4g} 0 1n",
        f"meas tran sar_code3 find v(code3) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_code2 find v(code2) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_code1 find v(code1) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_code0 find v(code0) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_done find v(done) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_nosat find v(nosat) at={START + 5.5 * CLOCK_PERIOD:.4g}",
        f"meas tran sar_fault find v(fault) at={START + 5.5 * CLOCK_PERIOD:.4g}",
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


def sort_ratio(base_current):
    """Control lines: the held code at the sort condition with trim on, the biased arm's and the replica's
    base current and the replica's collector current."""
    return [f"alterparam set{bit}=$held{bit}" for bit in range(4)] + [
        f"alterparam vdd={SORT_VDD}", "alterparam trim=1", "alterparam run=0", "alterparam sel=0", "reset",
        f"option temp={SORT_TEMP}", "op",
        f"let base = {base_current}", f"let replica = {REPLICA.format(value='ib')}",
        f"let replica_collector = {REPLICA.format(value='ic')}",
        "echo \"sort_arm_ib = $&base\"", "echo \"sort_replica_ib = $&replica\"",
        "echo \"sort_replica_ic = $&replica_collector\"", "destroy all"]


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
    if printed(text, "sar_fault") > vdd / 2:
        raise FigureError("the search flagged its comparator, which read saturated with the replica's array off")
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
    control += sort_ratio(base_current)
    control += corner_sparam(None, "trim", vdd, temp, base_current) + corner_sparam(15, "full", vdd, temp, base_current)
    text = simulate(folder, "bench", deck(root, control, SPARAM_PORTS, "vsel sel_src 0 {sel*vdd}", vdd))
    code, nosat = sar_result(text, SORT_VDD)
    il_trim, ib_trim, seen = arm_figures(text, "trim")
    il_full, ib_full, _ = arm_figures(text, "full")
    print(f"sar_code = {code}")
    print(f"sar_nosat = {int(nosat)}")
    print(f"arms_code = {' '.join(map(str, sorted(seen)))}")
    if seen != {code}:
        raise FigureError(f"the arms saw code {sorted(seen)} where the search gave {code}")
    # one arm device against the replica at sort, and the collector current at which that device
    # stands where the replica stands at the test current
    device_sort = printed(text, "sort_arm_ib") / ARM_DEVICES
    ratio = device_sort / printed(text, "sort_replica_ib")
    print(f"replica_ratio = {ratio:.6g}")
    print(f"device_edge_ma = {ratio * printed(text, 'sort_replica_ic') * 1e3:.6g}")
    print(f"ib_device_sort_ua = {device_sort * 1e6:.6g}")
    print(f"ib_device_trim_ua = {ib_trim / ARM_DEVICES:.6g}")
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


def tone_envelope(stop):
    """PWL points of the tone's amplitude: a TONE_RAMP ramp from zero, then on until stop."""
    return f"0 0 {TONE_RAMP:.6g} {TONE_AMPLITUDE} {stop:.6g} {TONE_AMPLITUDE}"


def route_windows():
    """Tone windows, each (start, stop, selected throw, idle throw): the last ROUTE_WINDOW before each sel edge and before the end."""
    stops = (*SEL_EDGES, TONE_STOP)
    return [(stop - ROUTE_WINDOW, stop, *(("tx", "rx") if index % 2 == 0 else ("rx", "tx"))) for index, stop in enumerate(stops)]


def sel_source(vdd, edges=SEL_EDGES, edge=SEL_EDGE):
    """sel low, then through each edge in turn (rising first), as tanh edges of edge from 10% to 90%.
    A smooth source sets no breakpoints, at which the saturated arm stopped with 'timestep too small' at
    the half step."""
    width = edge / 2.2
    terms = "".join(f" {'+' if index % 2 == 0 else '-'} tanh((time - {moment + edge / 2:.6g}) / {width:.6g})"
                    for index, moment in enumerate(edges))
    return f"bsel sel_src 0 v = {vdd} * 0.5 * ({len(edges) % 2}{terms})"


def arm_base(netlist, port):
    """ngspice vectors of the base currents of the arm devices at one throw of the core."""
    return [ARM_BASE.format(path=path) for path, _ in arm_devices(netlist, "portis_core", "xdut.xcore", port)]


def arm_hold(table, threshold, share=0.5, frequency=TONE_FREQUENCY, span=5):
    """Shortest time, over the sel edges, for which both arms carry base current: from the moment after
    which the newly biased arm stays above share of its final base current to the moment after which the
    released arm stays below share of its base current before the edge. Each current is averaged over
    whole tone cycles and then over span cycles, and the span of cycles next to each edge is left out
    of the levels, since the control edges kick the bases for a cycle or two. Where it is negative,
    neither arm was biased for that long."""
    time, sel = table["scale"], table["v(sel)"]
    per_cycle = round(1 / (frequency * (time[1] - time[0])))
    count = len(time) // per_cycle
    moments = [time[(cycle + 1) * per_cycle - 1] for cycle in range(count)]
    smooth = {}
    for arm in ("tx", "rx"):
        cycles = [sum(table[f"ib_{arm}"][cycle * per_cycle:(cycle + 1) * per_cycle]) / per_cycle for cycle in range(count)]
        smooth[arm] = [sum(cycles[max(0, cycle - span // 2):cycle + span // 2 + 1])
                       / len(cycles[max(0, cycle - span // 2):cycle + span // 2 + 1]) for cycle in range(count)]
    edges = edge_times(time, sel, threshold)
    bounds = [next(cycle for cycle in range(count) if moments[cycle] >= moment) for moment, _ in edges] + [count]
    shortest = None
    for (moment, rising), start, stop in zip(edges, bounds, bounds[1:]):
        if start < 2 * span or stop - start < 4 * span:
            raise FigureError(f"too few tone cycles around the edge at {moment:g} s")
        on, off = (smooth["tx"], smooth["rx"]) if rising else (smooth["rx"], smooth["tx"])
        end = stop - span
        final = sum(on[end - span:end]) / span
        before = sum(off[start - 2 * span:start - span]) / span
        made = next((moments[cycle] for cycle in range(start, end) if all(value >= share * final for value in on[cycle:end])), None)
        broken = next((moments[cycle] for cycle in range(start, end) if all(value <= share * before for value in off[cycle:end])), None)
        if made is None or broken is None:
            raise FigureError(f"an arm does not settle after the edge at {moment:g} s")
        shortest = broken - made if shortest is None else min(shortest, broken - made)
    return shortest


def tone_runs(folder, root, vdd, temp, code, name, edges, stop, windows, step, base):
    """The tone from ant and from tx through the given sel edges at one step, with the code held, as tables
    of v(sel), v(tx), v(rx) and both arms' base current; the pins must hold the code in every window."""
    step_label = f"{step * 1e12:g}ps".replace(".", "p")
    edge = SEL_EDGE if min((later - earlier for earlier, later in zip(edges, edges[1:])), default=1) > 2 * SEL_EDGE else PULSE_EDGE
    tables = {}
    for port in ("ant", "tx"):
        run = f"{name}{port}_{step_label}"
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "alterparam run=0"] + set_code(code)
        control += [f"alterparam vdd={vdd}", "alterparam trim=0", "reset", f"option temp={temp}",
                    "option method=trap gmin=1e-10",
                    "save v(sel) v(tx) v(rx) v(code3) v(code2) v(code1) v(code0) i(vdd) " + " ".join(base["tx"] + base["rx"]),
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    *(f"meas tran tone_code{bit}_w{index} find v(code{bit}) at={(start + end) / 2:.6g}"
                      for index, (start, end, _, _) in enumerate(windows) for bit in range(4)),
                    f"let ib_tx = {' + '.join(base['tx'])}", f"let ib_rx = {' + '.join(base['rx'])}",
                    "let supply = -i(vdd)",
                    "linearize v(sel) v(tx) v(rx) ib_tx ib_rx supply",
                    f"wrdata {run}.txt v(sel) v(tx) v(rx) ib_tx ib_rx supply"]
        tone = simulate(folder, run, deck(root, control, tone_ports(port, tone_envelope(stop)), sel_source(vdd, edges, edge), vdd))
        held = pin_codes(tone, len(windows), vdd)
        if any(pins != code for pins in held):
            raise FigureError(f"the pins held code {held} in {run} where {code} was set")
        tables[port] = read_table(folder / f"{run}.txt")
    return step_label, tables


def arm_bases(netlist):
    return {arm: arm_base(netlist, arm) for arm in ("tx", "rx")}


def print_steps(label, results, lowest=("arm_hold_ns", "isolate_ns")):
    """Each step's figures, then the worse over the steps: the lower of a figure in dB or of those named
    in lowest, the higher of the others."""
    for step_label, figures in results.items():
        for name, value in figures.items():
            base_name, unit = name.rsplit("_", 1)
            print(f"{label}{base_name}_{step_label}_{unit} = {value:.6g}")
    worse = {name: (min if name.endswith("_db") or name in lowest else max)(figures[name] for figures in results.values())
             for name in next(iter(results.values()))}
    for name, value in worse.items():
        print(f"{label}{name} = {value:.6g}")
    return worse


def transition(folder, root, vdd, temp, code, label):
    """The tone through both sel edges at the held code, at two steps: once from ant, for the routes and
    settling, and once from tx, for the isolation between the throws. Figures of the worse step."""
    base = arm_bases(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    windows = route_windows()
    results = {}
    for step in (SAMPLE, SAMPLE / 2):
        step_label, tables = tone_runs(folder, root, vdd, temp, code, label, SEL_EDGES, TONE_STOP, windows, step, base)
        figures = system_figures(tables["ant"], windows)
        figures.update(transition_figures(tables["ant"], tables["tx"], TONE_AMPLITUDE / 2, vdd / 2, TONE_RAMP))
        figures["arm_hold_ns"] = arm_hold(tables["ant"], vdd / 2) * 1e9
        peak, charge = supply_edges(tables["ant"], vdd / 2)
        figures["edge_peak_ma"], figures["edge_charge_pc"] = peak * 1e3, charge * 1e12
        results[step_label] = figures
    print_steps(label, results)


def pulse_edges(case):
    """sel edges of a case: a pulse of the given width, or three edges that far apart."""
    kind, width = case
    return tuple(PULSE_START + index * width for index in range(2 if kind == "pulse" else 3))


def pulse(folder, root, vdd, temp, code, case):
    """The tone through one sel pulse or one run of back-to-back edges at the held code, from ant and from tx,
    at two steps: the isolation between the throws at every cycle, the route at the end, and the least
    base current of the better-biased arm."""
    kind, width = case
    label = f"{kind}{width * 1e12:.0f}ps_"
    base = arm_bases(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    edges = pulse_edges(case)
    stop = edges[-1] + PULSE_SETTLE
    selected, idle = ("rx", "tx") if len(edges) % 2 else ("tx", "rx")
    windows = [(stop - ROUTE_WINDOW, stop, selected, idle)]
    results = {}
    for step in (SAMPLE, SAMPLE / 2):
        step_label, tables = tone_runs(folder, root, vdd, temp, code, label, edges, stop, windows, step, base)
        figures = system_figures(tables["ant"], windows)
        figures["throw_isolation_db"] = throw_isolation(tables["tx"], TONE_AMPLITUDE / 2, TONE_RAMP)
        # the bases kick as the tone ramps in after the operating point, so the floor is taken from
        # PULSE_LEAD before the first edge
        figures["held_floor_ua"] = held_floor(tables["ant"], edges[0] - PULSE_LEAD) * 1e6
        results[step_label] = figures
    return print_steps(label, results, lowest=("held_floor_ua",))


def search(folder, root, vdd):
    """The search at the sort condition with the tone off; the code that it found."""
    control = ["set num_threads=1"] + sort_search(sweep=False)
    text = simulate(folder, "search", deck(root, control, tone_ports("ant", "0 0"), "vsel sel_src 0 0", vdd))
    code, nosat = sar_result(text, SORT_VDD)
    print(f"sar_code = {code}")
    print(f"sar_nosat = {int(nosat)}")
    print(f"col_max_v = {printed(text, 'col_max'):.6g}")
    print(f"vth_max_v = {printed(text, 'vth_max'):.6g}")
    return code


def system(folder, root, vdd, temp):
    code = search(folder, root, vdd)

    # The tone transients are further ngspice runs with the code held on the pins, as after sort.
    # They stopped on 'timestep too small' in the saturated arm with gear, and with trap at the
    # default gmin; trap with gmin at 1e-10 runs through. A saturated arm drifts in transient by
    # more at finer steps, so the tone runs at two steps and the worse figure counts.
    transition(folder, root, vdd, temp, code, "")

    # the sel pulse nearest the release timer
    figures = pulse(folder, root, vdd, temp, code, SYSTEM_PULSE)
    print(f"pulse_isolation_db = {figures['throw_isolation_db']:.6g}")
    print(f"pulse_route_margin_db = {figures['route_margin_db']:.6g}")
    print(f"pulse_held_floor_ua = {figures['held_floor_ua']:.6g}")


def transitions(folder, root, vdd, temp):
    for code in TRANSITION_CODES:
        transition(folder, root, vdd, temp, code, f"code{code}_")


def pulses(folder, root, vdd, temp):
    """Every sel pulse and back-to-back case at the trimmed code, after the search."""
    code = search(folder, root, vdd)
    worst = [pulse(folder, root, vdd, temp, code, case) for case in PULSE_CASES]
    print(f"pulse_isolation_db = {min(figures['throw_isolation_db'] for figures in worst):.6g}")
    print(f"pulse_route_margin_db = {min(figures['route_margin_db'] for figures in worst):.6g}")
    print(f"pulse_held_floor_ua = {min(figures['held_floor_ua'] for figures in worst):.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "trim_mc", "system", "transition", "pulses"):
        raise FigureError("usage: portis_bench.py trim|trim_mc|system|transition|pulses")
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd().resolve()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if argv[1] == "system":
        system(folder, root, vdd, temp)
    elif argv[1] == "transition":
        transitions(folder, root, vdd, temp)
    elif argv[1] == "pulses":
        pulses(folder, root, vdd, temp)
    else:
        trim(folder, root, vdd, temp)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FigureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
