#!/usr/bin/env python3
"""Power sweep of both routes of the whole macro in a 50 GHz tone transient, on the extracted core."""

import csv
import math
import os
import queue
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, read_table  # noqa: E402
from netlist import arm_devices, cells, leaves  # noqa: E402
from simulation import simulate  # noqa: E402

FREQUENCY = 50e9
SOURCE_OHMS = 50.0
FULL_SCALE = 15
# codes found by the trim bench's search at the sort condition (1.2 V, 27 C) on each corner's process
# in `signoff run signoff/portis.toml`, unless POWER_SWEEP_TRIM_CODE is set
TRIM_CODES = {"typ": 3, "slow": 12, "fast": 2}
STEP = 0.5e-12
JOBS = 1

# coarse grid, refined to 1 dB around the rating's limits
POWERS_DBM = [-10.0, 0.0, 5.0] + [float(power) for power in range(10, 25, 2)]
FINE_DB = 1.0
BEYOND_P1DB_DB = 2.0
HIGHEST_DBM = 28.0

# npn13G2 in the kit's process specification
BV_CEO_MIN = 1.4
BV_CEO_TARGET = 1.6
BV_EBO_MIN = 1.0
BV_EBO_TARGET = 1.6

# sel: through port (its arm idle), other port (its arm biased)
ROUTES = {0: ("tx", "rx"), 1: ("rx", "tx")}

RAMP_START = 0.1e-9
RAMP_END = 0.3e-9
FIT_START = 1.5e-9
FIT_CYCLES = 50
LEAST_CYCLES = 40

BENCH_PORTS = {"ant": "ant", "tx": "tx", "rx": "rx", "vdd": "vdd", "vss": "0", "sel": "sel", "code3": "code3",
               "code2": "code2", "code1": "code1", "code0": "code0", "trim_en": "trim_en", "clk": "clk",
               "iref": "iref", "sat": "sat"}

LIMITS = {"p1db_in_dbm": "P1dB", "pbv_min_dbm": "BVceo", "pbe_min_dbm": "BVebo"}

DECK = """\
PORTIS power sweep, sel {sel}, {label} code {code}, {power_dbm:+.1f} dBm available, {step_ps:g} ps step
.include {header}
.include {netlist}
.include {root}/spice/portis.sp

.param cpad=61f
vdd vdd 0 {{vdd}}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis cpad={{cpad}}

* the pad at ant, outside the macro, at the nominal that the macro gives up
cpadant ant 0 {{cpad}}

* trim circuits idle
vtrim trim_src 0 0
xrtrim trim_src trim_en 0 rppd w=1u l=3.7u
xrref iref 0 0 rhigh w=0.5u l=370u
vclk clk_src 0 0
xrclk clk_src clk 0 rppd w=1u l=3.7u
xsatload sat satb vdd 0 bench_inverter

* code held through 1 kohm
vcode3 hold3 0 {{{bit3}*vdd}}
vcode2 hold2 0 {{{bit2}*vdd}}
vcode1 hold1 0 {{{bit1}*vdd}}
vcode0 hold0 0 {{{bit0}*vdd}}
xrc3 hold3 code3 0 rppd w=1u l=3.7u
xrc2 hold2 code2 0 rppd w=1u l=3.7u
xrc1 hold1 code1 0 rppd w=1u l=3.7u
xrc0 hold0 code0 0 rppd w=1u l=3.7u

* sel held through 1 kohm
vsel sel_src 0 {{{sel}*vdd}}
xrsel sel_src sel 0 rppd w=1u l=3.7u

* tone from 50 ohm
* the raised-cosine ramp is a behavioural expression because a pwl breakpoint at the ramp's start
* stopped the typ transient at 0.25 ps with 'timestep too small' in the biased arm
benvelope envelope 0 v = {amplitude:.8g} * (time < {ramp_start:.6g} ? 0 : (time < {ramp_end:.6g} ?
+ 0.5 - 0.5 * cos(pi * (time - {ramp_start:.6g}) / {ramp_width:.6g}) : 1))
btone tone_src 0 v = v(envelope) * sin(2 * pi * {frequency:g} * time)
rant tone_src ant {source_ohms:g}
rtx tx 0 50
rrx rx 0 50

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_inverter

* gear stops on 'timestep too small' in the saturated arm, and trap does so at the default gmin
* (doc/failures.md), so this transient runs with trap and gmin at 1e-10 as the system bench does
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap gmin=1e-10
save {saved}
tran {step:.6g} {stop:.6g} {save_from:.6g} {step:.6g}
wrdata {name}.txt {saved}
.endc
.end
"""


def probe_nets(netlist_text, portis_text, idle_port, biased_port):
    """Collector, base and emitter nets of the idle and the biased arm in the simulated netlist, where
    each arm's devices sit behind the DC blocks on its port of the core."""
    top = cells(portis_text)["portis"]
    core = [nets for _, target, nets in top["instances"] if target == "portis_core"]
    if len(core) != 1:
        raise FigureError(f"portis holds {len(core)} instances of portis_core")
    netlist_cells = cells(netlist_text)
    if "portis_core" not in netlist_cells:
        raise FigureError("portis_core is not in the netlist")
    inside_portis = dict(zip(netlist_cells["portis_core"]["ports"], core[0]))

    def bench_net(net):
        if net in inside_portis:
            outer = inside_portis[net]
            return BENCH_PORTS[outer] if outer in BENCH_PORTS else f"xdut.{outer}"
        return net

    terminals = {path: nets for path, target, nets in leaves(netlist_text, "portis_core", "xdut.xcore")}
    arms = {}
    for arm, port in (("idle", idle_port), ("biased", biased_port)):
        devices = arm_devices(netlist_text, "portis_core", "xdut.xcore", port)
        if len(devices) != 3:
            raise FigureError(f"{len(devices)} npn13G2 behind the blocks on {port}, where the arm has 3")
        arms[arm] = [(path, *(bench_net(net) for net in terminals[path][:3])) for path, _ in devices]
    if {device[0] for device in arms["idle"]} & {device[0] for device in arms["biased"]}:
        raise FigureError("a device sits behind the blocks of both ports")
    return arms


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def tone_phasor(time, values, start, stop, frequency=FREQUENCY, harmonics=7):
    """Complex amplitude of one frequency over [start, stop], by least squares on the samples together
    with a mean and the first harmonics. The time points are uneven, and a plain Fourier sum over them,
    or over their linear interpolation, reads a 50 GHz tone 0.2% low at a 0.5 ps step."""
    omega = 2 * math.pi * frequency
    picked = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    size = 2 * harmonics + 1
    if len(picked) < 4 * size:
        raise FigureError(f"too few samples between {start:g} and {stop:g} s")
    normal = [[0.0] * (size + 1) for _ in range(size)]
    for t, v in picked:
        basis = [1.0]
        for order in range(1, harmonics + 1):
            basis += [math.cos(order * omega * t), math.sin(order * omega * t)]
        for row in range(size):
            for col in range(size):
                normal[row][col] += basis[row] * basis[col]
            normal[row][size] += basis[row] * v
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(normal[row][pivot]))
        normal[pivot], normal[best] = normal[best], normal[pivot]
        if abs(normal[pivot][pivot]) < 1e-12 * len(picked):
            raise FigureError("the tone fit is singular")
        for row in range(size):
            if row != pivot:
                share = normal[row][pivot] / normal[pivot][pivot]
                normal[row] = [a - share * b for a, b in zip(normal[row], normal[pivot])]
    cosine, sine = (normal[index][size] / normal[index][index] for index in (1, 2))
    return complex(cosine, -sine)


def window(time):
    """Whole cycles from the first cycle boundary at or after the first saved point."""
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FigureError("the saved time points do not rise")
    period = 1 / FREQUENCY
    start = math.ceil(time[0] / period - 1e-6) * period
    cycles = min(FIT_CYCLES, int((time[-1] - start) / period + 1e-6))
    if cycles < LEAST_CYCLES:
        raise FigureError(f"only {cycles} whole cycles were saved, fewer than {LEAST_CYCLES}")
    return start, start + cycles * period


def point_figures(table, amplitude, arms, through, other):
    time = table["scale"]
    start, stop = window(time)
    middle = start + (stop - start) / 2
    inside = [index for index, t in enumerate(time) if start <= t <= stop]
    unread = [name for name, values in table.items() if not all(math.isfinite(value) for value in values)]
    if unread:
        raise FigureError(f"{', '.join(unread)} not finite in the waveform")

    def column(net):
        if net == "0":
            return [0.0] * len(time)
        name = f"v({net})"
        if name not in table:
            raise FigureError(f"{name} is missing from the waveform")
        return table[name]

    def gain(net, first, last):
        magnitude = abs(tone_phasor(time, column(net), first, last))
        if not magnitude > 0:
            raise FigureError(f"no tone on {net}")
        return 20 * math.log10(2 * magnitude / amplitude)

    def extreme(arm, pick, function):
        found = []
        for _, collector, base, emitter in arms[arm]:
            c, b, e = column(collector), column(base), column(emitter)
            found.append(pick(function(c[i], b[i], e[i]) for i in inside))
        return pick(found)

    figures = {
        "gain_db": gain(through, start, stop),
        "isolation_db": -gain(other, start, stop),
        "gain_drift_db": gain(through, middle, stop) - gain(through, start, middle),
        "idle_vce_peak_v": extreme("idle", max, lambda c, b, e: c - e),
        "idle_collector_min_v": extreme("idle", min, lambda c, b, e: c),
        "idle_vbc_peak_v": extreme("idle", max, lambda c, b, e: b - c),
        "idle_veb_peak_v": extreme("idle", max, lambda c, b, e: e - b),
        "biased_vce_peak_v": extreme("biased", max, lambda c, b, e: c - e),
        "biased_vbc_min_v": extreme("biased", min, lambda c, b, e: b - c),
        "biased_vbe_min_v": extreme("biased", min, lambda c, b, e: b - e),
    }
    bases = [column(base) for _, _, base, _ in arms["biased"]]
    figures["biased_base_mean_v"] = sum(sum(base[i] for i in inside) for base in bases) / (len(bases) * len(inside))
    unread = [name for name, value in figures.items() if not math.isfinite(value)]
    if unread:
        raise FigureError(f"{', '.join(unread)} not finite")
    figures["biased_saturated"] = int(min(figures["biased_vbc_min_v"], figures["biased_vbe_min_v"]) > 0)
    return figures


def amplitude_of(power_dbm):
    """Open-circuit amplitude of a 50 ohm source whose available power is power_dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def run_point(folder, root, arms, sel, label, code, kind, step, power_dbm):
    through, other = ROUTES[sel]
    amplitude = amplitude_of(power_dbm)
    name = f"sel{sel}_{label}_{kind}_{power_dbm:+05.1f}dbm".replace("+", "p").replace("-", "m").replace(".", "_")
    nets = sorted({net for devices in arms.values() for device in devices for net in device[1:] if net != "0"})
    saved = " ".join(voltage(net) for net in [through, other] + nets)
    period = 1 / FREQUENCY
    text = DECK.format(
        sel=sel, label=label, code=code, power_dbm=power_dbm, step_ps=step * 1e12,
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
        **{f"bit{bit}": (code >> bit) & 1 for bit in range(4)}, ramp_start=RAMP_START, ramp_end=RAMP_END,
        ramp_width=RAMP_END - RAMP_START, amplitude=amplitude, frequency=FREQUENCY, source_ohms=SOURCE_OHMS,
        saved=saved, step=step, stop=FIT_START + (FIT_CYCLES + 0.5) * period, save_from=FIT_START - 2 * step,
        name=name)
    simulate(folder, name, text)
    table = read_table(folder / f"{name}.txt")
    return {"power_dbm": power_dbm, "amplitude_v": amplitude, **point_figures(table, amplitude, arms, through, other)}


def first_crossing(rows, key, level, falling=False):
    """Input power where key first crosses level, by linear interpolation between points; None if it never does."""
    for low, high in zip(rows, rows[1:]):
        a, b = low[key], high[key]
        if (falling and a > level >= b) or (not falling and a < level <= b):
            return low["power_dbm"] + (level - a) * (high["power_dbm"] - low["power_dbm"]) / (b - a)
    return None


def interpolate(rows, key, power):
    for low, high in zip(rows, rows[1:]):
        if low["power_dbm"] <= power <= high["power_dbm"]:
            share = (power - low["power_dbm"]) / (high["power_dbm"] - low["power_dbm"])
            return low[key] + share * (high[key] - low[key])
    raise FigureError(f"{power:g} dBm lies outside the sweep")


def saturation_margin(row):
    return min(row["biased_vbc_min_v"], row["biased_vbe_min_v"])


def sweep_figures(rows):
    """Figures of one sweep; a figure that the sweep does not reach is None."""
    small = rows[0]
    for row in rows:
        row["saturation_margin_v"] = saturation_margin(row)
    if small["saturation_margin_v"] <= 0:
        raise FigureError(f"the biased arm is out of saturation already at {small['power_dbm']:g} dBm")
    figures = {"gain_ss_db": small["gain_db"], "isolation_ss_db": small["isolation_db"],
               "p1db_in_dbm": first_crossing(rows, "gain_db", small["gain_db"] - 1, falling=True),
               "pbv_min_dbm": first_crossing(rows, "idle_vce_peak_v", BV_CEO_MIN),
               "pbv_target_dbm": first_crossing(rows, "idle_vce_peak_v", BV_CEO_TARGET),
               "pbe_min_dbm": first_crossing(rows, "idle_veb_peak_v", BV_EBO_MIN),
               "pbe_target_dbm": first_crossing(rows, "idle_veb_peak_v", BV_EBO_TARGET),
               "sat_limit_dbm": first_crossing(rows, "saturation_margin_v", 0.0, falling=True)}
    for bound in ("min", "target"):
        power = figures[f"pbv_{bound}_dbm"]
        figures[f"clamp_at_pbv_{bound}_v"] = None if power is None else interpolate(rows, "idle_collector_min_v", power)
    figures["rating_dbm"], figures["rating_limit"] = rating(figures)
    return figures


def rating(figures):
    """Lowest of the limits that the sweep reaches. A breakdown limit above the highest point lies above
    P1dB as well, so it cannot set the rating; without P1dB there is no rating."""
    if figures["p1db_in_dbm"] is None:
        return None, None
    reached = {name: figures[name] for name in LIMITS if figures[name] is not None}
    lowest = min(reached, key=reached.get)
    return reached[lowest], LIMITS[lowest]


def further_powers(rows, figures):
    """Points that a sweep still needs: one inside every bracket wider than FINE_DB around a limit of the
    rating, and higher points until the sweep reaches BEYOND_P1DB_DB past P1dB."""
    powers = [row["power_dbm"] for row in rows]
    needed = set()
    for name in LIMITS:
        power = figures[name]
        if power is None:
            continue
        high = min(point for point in powers if point >= power)
        low = max(point for point in powers if point < power)
        if high - low > FINE_DB:
            needed.add(float(math.floor((low + high) / 2)))
    highest = powers[-1]
    if figures["p1db_in_dbm"] is None or highest < figures["p1db_in_dbm"] + BEYOND_P1DB_DB:
        if highest < HIGHEST_DBM:
            needed.add(min(highest + 2, HIGHEST_DBM))
    return sorted(needed - set(powers))


def settings():
    corner = os.environ["SIGNOFF_CORNER"]
    trim = os.environ.get("POWER_SWEEP_TRIM_CODE")
    if trim is None:
        if corner not in TRIM_CODES:
            raise FigureError(f"no trimmed code is known at corner {corner}; set POWER_SWEEP_TRIM_CODE")
        trim = TRIM_CODES[corner]
    trim = int(trim)
    if not 0 <= trim <= 15:
        raise FigureError(f"trimmed code {trim} is not a 4-bit code")
    step = float(os.environ.get("POWER_SWEEP_STEP_PS", STEP * 1e12)) * 1e-12
    jobs = int(os.environ.get("POWER_SWEEP_JOBS", JOBS))
    if jobs < 1:
        raise FigureError("POWER_SWEEP_JOBS must be at least 1")
    return corner, {"fs": FULL_SCALE, "trim": trim}, {"step": step, "half": step / 2}, jobs


def run_sweeps(folder, root, arms, codes, steps, jobs):
    """Every sweep of one corner, as {(sel, label, kind): rows}, and the points that failed."""
    keys = [(sel, label, kind) for sel in ROUTES for label in codes for kind in steps]
    sweeps = {key: [] for key in keys}
    pending = {key: list(POWERS_DBM) for key in keys}
    failures = {}

    # each worker keeps its own run folder
    folders = queue.Queue()
    for worker in range(jobs):
        (folder / f"worker{worker}").mkdir(exist_ok=True)
        folders.put(folder / f"worker{worker}")

    def point(key, power):
        sel, label, kind = key
        place = folders.get()
        try:
            return run_point(place, root, arms[sel], sel, label, codes[label], kind, steps[kind], power)
        except subprocess.TimeoutExpired as error:
            raise FigureError(f"ngspice ran past {error.timeout:g} s in {place}") from None
        finally:
            folders.put(place)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while any(pending.values()):
            futures = {(key, power): pool.submit(point, key, power) for key, powers in pending.items()
                       for power in powers}
            for (key, power), future in futures.items():
                try:
                    sweeps[key].append(future.result())
                except FigureError as error:
                    failures.setdefault(key, []).append(f"{power:+.1f} dBm: {error}")
            for key in keys:
                sweeps[key].sort(key=lambda row: row["power_dbm"])
                pending[key] = []
                if key in failures:
                    continue
                try:
                    pending[key] = further_powers(sweeps[key], sweep_figures(sweeps[key]))
                except FigureError as error:
                    failures.setdefault(key, []).append(str(error))
    return sweeps, failures


def write_table(path, corner, codes, steps, sweeps):
    columns = ["corner", "sel", "code", "step_ps", "power_dbm", "amplitude_v", "gain_db", "isolation_db",
               "gain_drift_db", "idle_vce_peak_v", "idle_collector_min_v", "idle_vbc_peak_v", "idle_veb_peak_v",
               "biased_vce_peak_v", "biased_vbc_min_v", "biased_vbe_min_v", "saturation_margin_v",
               "biased_saturated", "biased_base_mean_v"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for (sel, label, kind), rows in sweeps.items():
            for row in rows:
                row.setdefault("saturation_margin_v", saturation_margin(row))
                fields = {"corner": corner, "sel": sel, "code": codes[label], "step_ps": f"{steps[kind] * 1e12:g}",
                          **row}
                writer.writerow([fields[name] if isinstance(fields[name], (str, int)) else f"{fields[name]:.6g}"
                                 for name in columns])


def report(codes, steps, sweeps, failures):
    """Prints every figure at the step and at half of it, and the corner's rating; returns the problems."""
    problems = [f"sel {key[0]} {key[1]} {key[2]}: {text}" for key, texts in failures.items() for text in texts]
    print(f"step_ps = {steps['step'] * 1e12:g}")
    print(f"half_step_ps = {steps['half'] * 1e12:g}")
    for label, code in codes.items():
        print(f"{label}_code = {code}")
    ratings = []
    for sel in ROUTES:
        for label in codes:
            if any((sel, label, kind) in failures for kind in steps):
                continue
            prefix = f"sel{sel}_{label}"
            found = {kind: sweep_figures(sweeps[(sel, label, kind)]) for kind in steps}
            for kind in steps:
                highest = sweeps[(sel, label, kind)][-1]["power_dbm"]
                if found[kind]["rating_dbm"] is None:
                    problems.append(f"{prefix} {kind}: no P1dB up to {highest:g} dBm")
                    continue
                ratings.append((found[kind]["rating_dbm"], found[kind]["rating_limit"], sel, codes[label],
                                steps[kind]))
            for name, step_value in found["step"].items():
                if name == "rating_limit":
                    continue
                half_value = found["half"][name]
                for kind, value in (("step", step_value), ("half", half_value)):
                    if value is None:
                        highest = sweeps[(sel, label, kind)][-1]["power_dbm"]
                        print(f"{prefix}_{name} at {kind}: not reached up to {highest:g} dBm")
                if step_value is not None:
                    print(f"{prefix}_{name} = {step_value:.4g}")
                if half_value is not None:
                    print(f"{prefix}_{name}_half = {half_value:.4g}")
                if step_value is not None and half_value is not None:
                    print(f"{prefix}_{name}_shift = {half_value - step_value:.3g}")
            for kind in steps:
                print(f"{prefix} {kind} rating set by {found[kind]['rating_limit']}")
    if ratings:
        lowest = min(ratings)
        print(f"rating_dbm = {lowest[0]:.4g}")
        print(f"rating set by {lowest[1]} at sel {lowest[2]}, code {lowest[3]}, {lowest[4] * 1e12:g} ps")
    return problems


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd().resolve()
    corner, codes, steps, jobs = settings()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    portis = (root / "spice/portis.sp").read_text()
    arms = {sel: probe_nets(netlist, portis, *ROUTES[sel]) for sel in ROUTES}

    sweeps, failures = run_sweeps(folder, root, arms, codes, steps, jobs)
    write_table(folder / "power_sweep.csv", corner, codes, steps, sweeps)
    problems = report(codes, steps, sweeps, failures)
    if problems:
        raise FigureError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (FigureError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
