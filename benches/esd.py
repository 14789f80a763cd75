#!/usr/bin/env python3
"""Human-body-model pulse into the antenna port of PORTIS."""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, crossing, printed, read_table  # noqa: E402
from netlist import arm_devices, leaves  # noqa: E402
from simulation import simulate  # noqa: E402

TEST_VOLTAGE = 2000.0
POLARITIES = {"pos": 1, "neg": -1}
SUPPLIES = {"vdd0": 0.0, "vdd12": 1.2}

# human-body network
# 2.5 uH with 100 pF and 1.5 kohm gives into a short 1.28 A, 3.2 ns of 10-90% rise and 150 ns
# of decay to 1/e.
# The fast end of the standard's 2 to 10 ns is taken because the figures here rise with di/dt,
# through the line and stub inductance and the high-pass of each dc block into its bleed.
HBM_CAPACITANCE = 100e-12
HBM_RESISTANCE = 1.5e3
HBM_INDUCTANCE = 2.5e-6
RISE_LIMITS_NS = (2.0, 10.0)
DECAY_LIMITS_NS = (130.0, 170.0)
PULSE_MATCH = 0.01

# run and step limit
# Three decay times. At half the step limit no figure moved by more than 0.3 mV (typ, pos_vdd0
# and pos_vdd12).
STOP = 500e-9
STEP = 25e-12
CHARGE_DELAY = 20e-12
CHARGE_EDGE = 2e-12
PAD = 61e-15
NPN = "npn13g2"
BLOCK = "cap_rfcmim"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
STUB_CURRENT = "i(l.xdut.xlines.lstub)"
PEAKS = ("iant_peak_a", "istub_peak_a", "vant_peak_v", "vtx_peak_v", "vrx_peak_v")

CIRCUIT = """\
PORTIS human-body pulse into ant
.include {header}
.include {netlist}
.include {root}/spice/portis.sp

vdd vdd 0 {supply}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis metal=1

* control pins low through 1 kohm: sel 0 (rx arm biased), code 0 (full scale), trim off
xrsel 0 sel 0 rppd w=1u l=3.7u
xrc3 0 code3 0 rppd w=1u l=3.7u
xrc2 0 code2 0 rppd w=1u l=3.7u
xrc1 0 code1 0 rppd w=1u l=3.7u
xrc0 0 code0 0 rppd w=1u l=3.7u
xrtrim 0 trim_en 0 rppd w=1u l=3.7u
xrclk 0 clk 0 rppd w=1u l=3.7u
xrref iref 0 0 rhigh w=0.5u l=370u

* pad at its nominal capacitance, outside the macro
cpad ant 0 {pad}

* throws
rtx tx 0 50
rrx rx 0 50

* human-body network
{charge}
rhbm hbm hbm_r {resistance}
lhbm hbm_r hbm_l {inductance}
vant hbm_l ant 0
.control
{control}
.endc
.end
"""


def node(net):
    return "0" if net in ("vss", "0") else f"v({net})"


def label(path):
    return path.removeprefix("xdut.").replace(".", "_")


class Probes:
    """The arms' npn13G2 and dc blocks and the MOS of the steering stage and the core, with their nets as ngspice nodes."""

    def __init__(self, netlist, portis):
        text = netlist + "\n" + portis
        devices = leaves(text, "portis", "xdut")
        nets = {path: nets for path, _, nets in devices}
        self.npn = []
        for arm in ("tx", "rx"):
            for path, _ in sorted(arm_devices(netlist, "portis_core", "xdut.xcore", arm)):
                collector, base, emitter = nets[path][:3]
                self.npn.append((f"{arm}_{label(path)}", collector, base, emitter))
        if len(self.npn) != 6:
            raise FigureError(f"found {len(self.npn)} npn13G2 in the arms, not 6")
        in_core = [path for path, model, _ in devices if model == NPN and path.startswith("xdut.xcore.")]
        if len(in_core) != len(self.npn):
            raise FigureError(f"{len(in_core)} npn13G2 in the core, {len(self.npn)} of them in its arms")

        self.blocks = [(label(path), nets[path][0], nets[path][1]) for path, model, _ in devices
                       if model == BLOCK and path.startswith("xdut.xcore.")]
        if len(self.blocks) != len(self.npn):
            raise FigureError(f"found {len(self.blocks)} dc blocks in the core for {len(self.npn)} npn13G2")

        self.mos = [(label(path), nets[path][:4]) for path, model, _ in devices
                    if model in MOS and path.startswith(("xdut.xsteer.", "xdut.xcore."))]
        if not any(name.startswith("xsteer_") for name, _ in self.mos) or not any(name.startswith("xcore_") for name, _ in self.mos):
            raise FigureError("no MOS found in the steering stage or in the core")

        # gate pairs shared by several devices are measured once
        self.pairs = {}
        for _, (drain, gate, source, bulk) in self.mos:
            for other in (drain, source, bulk):
                if other != gate:
                    self.pairs.setdefault(tuple(sorted((gate, other))), f"pair{len(self.pairs)}")

    def nodes(self):
        found = {"ant", "tx", "rx"}
        for _, collector, base, emitter in self.npn:
            found |= {collector, base, emitter}
        for _, rf, collector in self.blocks:
            found |= {rf, collector}
        for _, terminals in self.mos:
            found |= set(terminals)
        return sorted(node(net) for net in found if node(net) != "0")

    def control(self, step, stop, current, uic):
        saves = self.nodes()
        lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save i(vant) {STUB_CURRENT}"]
        lines += ["save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}" + (" uic" if uic else ""))

        # extremes, both signs
        extremes = {"iant": "i(vant)", "istub": STUB_CURRENT, "vant": "v(ant)", "vtx": "v(tx)", "vrx": "v(rx)"}
        for name, vector in extremes.items():
            lines += [f"let {name}_high = vecmax({vector})", f"let {name}_low = vecmin({vector})",
                      f"echo \"{name}_high = $&{name}_high\"", f"echo \"{name}_low = $&{name}_low\""]
        for name, collector, base, emitter in self.npn:
            lines += [f"let vce_{name} = vecmax({node(collector)} - {node(emitter)})",
                      f"let veb_{name} = vecmax({node(emitter)} - {node(base)})",
                      f"echo \"vce_{name} = $&vce_{name}\"", f"echo \"veb_{name} = $&veb_{name}\""]
        for name, rf, collector in self.blocks:
            lines += [f"let block_{name} = vecmax(abs({node(rf)} - {node(collector)}))", f"echo \"block_{name} = $&block_{name}\""]
        for (gate, other), name in self.pairs.items():
            lines += [f"let {name} = vecmax(abs({node(gate)} - {node(other)}))", f"echo \"{name} = $&{name}\""]

        lines += ["let current = i(vant)", f"wrdata {current} current"]
        return lines


def charged(voltage):
    """The capacitor charged to the test voltage at t = 0, for a run from uic."""
    return f"chbm hbm 0 {HBM_CAPACITANCE:g} ic={voltage:g}"


def stepped(voltage):
    """The same network from an operating point: the charge as a step in series with the capacitor."""
    # A pwl step of 1 ps stopped the biased arm on 'timestep too small' at 10 fs. A tanh step sets
    # no breakpoint and runs through.
    return (f"bcharge charge 0 v = {voltage / 2:g} * (1 + tanh((time - {CHARGE_DELAY:g}) / {CHARGE_EDGE:g}))\n"
            f"chbm charge hbm {HBM_CAPACITANCE:g}")


def deck(root, supply, network, control):
    return CIRCUIT.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
        supply=f"{supply:g}", pad=f"{PAD:g}", resistance=f"{HBM_RESISTANCE:g}", inductance=f"{HBM_INDUCTANCE:g}",
        charge=network, control="\n".join(control))


def extreme(text, name):
    high, low = printed(text, f"{name}_high"), printed(text, f"{name}_low")
    return high if abs(high) >= abs(low) else low


def pulse_times(path, sign):
    """10-90% rise of the current into ant, and its decay from the peak to 1/e of it, on its magnitude."""
    table = read_table(path)
    time = table["scale"]
    current = [sign * value for value in table["current"]]
    peak = max(range(len(current)), key=current.__getitem__)
    low = crossing(time, current, 0.1 * current[peak], 0, peak + 1, True)
    high = crossing(time, current, 0.9 * current[peak], 0, peak + 1, True)
    decayed = crossing(time, current, current[peak] / math.e, peak + 1, len(time), False)
    return high - low, decayed - time[peak]


def pulse(folder, root, probes, supply, polarity, name):
    """One pulse, as figures by name, and the device of the worst gate oxide."""
    # The charge is an initial condition where the circuit rests at zero. A powered circuit cannot
    # start from uic, because the PSP and r3_cmc devices take no .ic on their internal nodes: with
    # vdd at 1.2 V and no pulse at all, the start alone took sel to -0.42 V. A powered run starts
    # from its operating point with the charge as a step in series with the capacitor.
    current = folder / f"{name}_current.txt"
    voltage = polarity * TEST_VOLTAGE
    network = charged(voltage) if supply == 0 else stepped(voltage)
    control = probes.control(STEP, STOP, current.name, uic=supply == 0)
    text = simulate(folder, name, deck(root, supply, network, control))
    rise, decay = pulse_times(current, polarity)
    figures = {"iant_peak_a": extreme(text, "iant"), "iant_rise_ns": rise * 1e9, "iant_decay_ns": decay * 1e9}
    figures["istub_peak_a"] = extreme(text, "istub")
    for port in ("ant", "tx", "rx"):
        figures[f"v{port}_peak_v"] = extreme(text, f"v{port}")

    vce = {device: printed(text, f"vce_{device}") for device, *_ in probes.npn}
    veb = {device: printed(text, f"veb_{device}") for device, *_ in probes.npn}
    for device in vce:
        figures[f"vce_{device}_v"] = vce[device]
        figures[f"veb_{device}_v"] = veb[device]
    figures["vce_max_v"] = max(vce.values())
    figures["veb_max_v"] = max(veb.values())

    block = {device: printed(text, f"block_{device}") for device, *_ in probes.blocks}
    for device, value in block.items():
        figures[f"block_{device}_v"] = value
    figures["block_max_v"] = max(block.values())

    pairs = {name: printed(text, name) for name in probes.pairs.values()}
    gate = {}
    for device, (drain, gate_net, source, bulk) in probes.mos:
        across = [pairs[probes.pairs[tuple(sorted((gate_net, other)))]] for other in (drain, source, bulk) if other != gate_net]
        gate[device] = max(across, default=0.0)
        figures[f"gate_{device}_v"] = gate[device]
    worst = max(gate, key=gate.get)
    figures["gate_max_v"] = gate[worst]
    return figures, worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd().resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probes = Probes(netlist, (root / "spice" / "portis.sp").read_text())

    runs = {}
    for polarity_name, polarity in POLARITIES.items():
        for supply_name, supply in SUPPLIES.items():
            name = f"{polarity_name}_{supply_name}"
            figures, worst = pulse(folder, root, probes, supply, polarity, name)
            for figure, value in figures.items():
                print(f"{name}_{figure} = {value:.6g}")
            print(f"{name} worst gate oxide at {worst}")
            runs[name] = (figures, worst)

    # the charged and the stepped network must give the same pulse
    for polarity_name in POLARITIES:
        charged_run, stepped_run = (runs[f"{polarity_name}_{supply_name}"][0] for supply_name in SUPPLIES)
        for figure in ("iant_peak_a", "iant_rise_ns"):
            if abs(stepped_run[figure] - charged_run[figure]) > PULSE_MATCH * abs(charged_run[figure]):
                raise FigureError(f"{polarity_name}: {figure} is {charged_run[figure]:.4g} charged and {stepped_run[figure]:.4g} stepped")

    # worst over the runs, peaks by magnitude
    for figure in next(iter(runs.values()))[0]:
        if figure in ("iant_rise_ns", "iant_decay_ns"):
            continue
        values = {name: figures[figure] for name, (figures, _) in runs.items()}
        if figure in PEAKS:
            name = max(values, key=lambda run: abs(values[run]))
        else:
            name = max(values, key=values.get)
        print(f"worst_{figure} = {abs(values[name]) if figure in PEAKS else values[name]:.6g}")
        if figure in PEAKS + ("vce_max_v", "veb_max_v", "block_max_v"):
            print(f"worst {figure} in {name}")
        elif figure == "gate_max_v":
            print(f"worst {figure} in {name} at {runs[name][1]}")

    # the pulse against the standard's waveform
    for figure, (low, high) in (("rise", RISE_LIMITS_NS), ("decay", DECAY_LIMITS_NS)):
        times = [figures[f"iant_{figure}_ns"] for figures, _ in runs.values()]
        print(f"iant_{figure}_min_ns = {min(times):.6g}")
        print(f"iant_{figure}_max_ns = {max(times):.6g}")
        if not low <= min(times) <= max(times) <= high:
            raise FigureError(f"the current into ant takes {min(times):.4g} to {max(times):.4g} ns to {figure}, outside {low:g} to {high:g} ns")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
