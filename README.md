# PORTIS

PORTIS is a single-pole double-throw transmit/receive switch macro for the antenna port of a 50 GHz transceiver in IHP SG13G2. The antenna reaches a T-junction through a quarter-wave junction section, and two quarter-wave lines leave the junction. Each line ends at a throw (tx, rx) that has a shunt arm of three npn13G2 devices to ground. A saturated arm shorts its throw, and the quarter wave turns that short into an open at the junction, so the signal takes the other line. The throw lines (33 ohm) are lower in impedance than the ports, so that the end of each line holds the idle arm's capacitance, and the junction section (33 ohm) takes the junction back to 50 ohm. ant is placed directly on its pad: the antenna end of the junction section gives up the pad's nominal capacitance (parameter cpad, 61 fF by default), and a shorted quarter-wave stub of 85 ohm at the junction gives ant, tx and rx their DC path to vss for ESD while it stands open at 50 GHz. Base current comes from a 4-bit binary-weighted PMOS array in triode through rppd feeds. Its code is found once at wafer sort by a successive-approximation search on a replica arm slice and a StrongARM comparator, and is then held on static pins. A sel edge makes before it breaks: the new arm is saturated before the old one is released, so the antenna is never shared by the throws.

```
                      +--------------------- portis_lines ---------------------+
   pad -- ant -- junction section (33 ohm, less cpad) --+ junction             |
                                         |   esd stub (85 ohm, shorted) -- vss |
                                         |   quarter wave (33 ohm) -- tx ------+---- tx
                                         |   quarter wave (33 ohm) -- rx ------+---- rx
                      +------------------------------------------|------|------+
                                                       lloop_tx  |      |  lloop_rx (10.4 pH each)
   +------------------------ portis_core ------------------------|------|------+
   |  portis_arm tx (3 x npn13G2, 0.15 pF cap_rfcmim blocks)                    |
   |  portis_arm rx (3 x npn13G2, 0.15 pF cap_rfcmim blocks)                    |
   |  portis_array tx, portis_array rx (15 unit PMOS, 2 dummies)                 |
   +-------------^---------------------------^-----------------------------------+
                 | gtx_n[3:0], ftx          | grx_n[3:0], frx
   sel, code --> portis_steer (make-before-break timers, pre-charge one-shots, feed
                 pull-downs, power-on hold, NOR4 code-0 detect, OAI21 per bit)

   code, trim_en, iref --> portis_replica (slice, test current mirror, vth) --> col, vth
   clk, trim_en ---------> portis_comparator (StrongARM and SR latch) ------> sat
   sat, clk -------------> SAR (rtl/portis_sar.sv, at sort) ----------------> code, fault
```

| sel | biased arm | route |
|---|---|---|
| 0 | rx | ant to tx |
| 1 | tx | ant to rx |

The ports of the top cell (spice/portis.sp) are ant, tx, rx, vdd, vss, sel, code3 to code0, trim_en, clk, iref and sat. The supply is 1.2 V (1.08 V to 1.32 V) over 0 C to 85 C.

Code 0 on the pins is read as full scale, so an unsorted die, or code pins that come up low, still routes with full drive. The SAR flags a comparator that reads saturated while the replica's array is off, and a flagged die is left at code 0 (doc/logic.md).

Every sel edge passes through isolate, with both throws shorted, for a hold set by a timer of kit devices, and a supply that comes up faster than about 8 ns passes through isolate too. Below about 0.85 V of vdd neither arm can be biased, so the transmitter must stay off until vdd is good (doc/transitions.md).

The DC blocks carry the kit's RF model of the MIM capacitor (cap_rfcmim) in simulation and are drawn with the guard ring that makes the extraction name them so. At 50 GHz the plain cap_cmim card, an ideal capacitor, leaves out the plate and feed inductance and the substrate network, which together cost the return-loss row almost all of its margin (doc/rf.md). The feed bypass carries no 50 GHz current and stays on cap_cmim.

The datasheet (doc/datasheet.md) gives the ports, operating conditions, results, trim procedure and power rating. A real-number model in SystemVerilog (model/portis_model.sv, doc/model.md) computes insertion loss, isolation, return loss, settling and the breakdown-limited power at every code and state from block runs at each corner.

The core (portis_core, both arms and both arrays) is drawn in Magic by `make layout` and measures 142.4 by 63.7 um (9065 um2). Magic extracts capacitance only, so the arm loop inductance estimated from the drawing (layout/loop.py, 10.4 pH with the rows' mutual inductance and the via stacks) stands in spice/portis.sp as lloop_tx and lloop_rx. The lines, the steering stage, the replica and the comparator are not drawn.

![core layout](doc/portis_core_layout.png)

## Results

Figures of the sign-off run that `.ci/run` makes on a clean clone (`signoff run signoff/portis.toml` and `signoff run signoff/portis_core.toml`), at the three corners of the specification: typ (tt, 1.2 V, 27 C), slow (ss with wcs passives and HBT, 1.08 V, 0 C) and fast (ff with bcs, 1.32 V, 85 C). In the source column, "extracted" means that the core (both arms and both arrays) is simulated from its drawn layout, extracted by Magic with capacitance (with selft=0 put back on its npn13G2 devices) and with the 10.4 pH loop estimate of each arm in series, while the steering stage, the replica, the comparator and the ideal lumped lines are simulated from their SPICE netlists. Every RF bench places the pad at ant outside the macro: the S-parameter bench at the macro's cpad of 61 fF and 15% either side, with the worst of the three given, and the tone benches at 61 fF. The trim search runs at the sort condition (1.2 V, 27 C) on the corner's process, and its code is then held at the corner's supply and temperature.

| row (limit) | typ | slow | fast | source | run |
|---|---|---|---|---|---|
| insertion loss at 50 GHz, worse state and pad (at most 3.0 dB) | 1.97 dB | 2.10 dB | 1.90 dB | extracted | sparam |
| isolation at 50 GHz, worse state and pad (at least 12 dB) | 21.9 dB | 21.2 dB | 21.8 dB | extracted | sparam |
| antenna return loss, 42 to 58 GHz, pad within 15% of cpad (at least 8 dB) | 17.67 dB | 17.34 dB | 17.30 dB | extracted | sparam |
| return loss held (own row, at least 12 dB) and its goal (15 dB) | 17.67 dB | 17.34 dB | 17.30 dB | extracted | sparam |
| band in which loss, isolation and return loss all meet the specification, every pad (reported) | 34.0 to 60.0 GHz | 34.0 to 59.5 GHz | 35.0 to 60.5 GHz | extracted | sparam |
| insertion loss, stretch (at most 2.2 dB, typ) | 1.97 dB | | | extracted | sparam |
| isolation, stretch (at least 15 dB, typ) | 21.9 dB | | | extracted | sparam |
| routing margin through the control pins (at least 9 dB, typ) | 20.0 dB | | | extracted | sparam |
| routing margin with every code pin low (own row, at least 9 dB) | 20.0 dB | 19.1 dB | 19.9 dB | extracted | sparam |
| throw end of each line less the idle arm (own rows, at least 0 fF) | 7.0 fF | 2.5 fF | 11.2 fF | extracted | sparam |
| idle arm's off capacitance at its throw (own row, at most 64 fF) | 89.5 fF | 94.0 fF | 85.3 fF | extracted | sparam, unmet (signoff/pending) |
| loss of the ESD stub at 50 GHz, nominal pad (own goal, at most 0.1 dB) | 0.077 dB | 0.079 dB | 0.077 dB | extracted | sparam |
| ant to vss at DC with vdd off (own row, at most 5 ohm) | 1.63 ohm | 1.63 ohm | 1.63 ohm | metal estimate of the lines | dc_path |
| routing margin, whole circuit after trim, worse of 1 ps and 0.5 ps steps (at least 9 dB) | 16.84 dB | 16.37 dB | 17.47 dB | extracted | system |
| isolation between the throws through both sel edges, every cycle (own row, at least 12 dB) | 19.45 dB | 19.42 dB | 19.31 dB | extracted | system |
| isolation between the throws through a 250 ps sel pulse, every cycle (own row, at least 12 dB) | 19.41 dB | 19.42 dB | 19.74 dB | extracted | system |
| route after the 250 ps sel pulse (own row, at least 9 dB) | 16.76 dB | 16.44 dB | 17.54 dB | extracted | system |
| least base current of the better-biased arm through the pulse (reported) | 21.5 uA | 28.7 uA | 79.0 uA | extracted | system |
| settling on the rf after a sel edge at the trimmed code (goal under 1 ns) | 0.90 ns | 1.14 ns | 0.78 ns | extracted | system |
| isolate time through a sel edge, both throws 12 dB down (reported) | 0.28 ns | 0.42 ns | 0.22 ns | extracted | system |
| supply current through a sel edge, peak and charge (reported) | 11.0 mA, 2.96 pC | 7.3 mA, 2.84 pC | 14.7 mA, 3.23 pC | extracted | system |
| bias power at full scale (at most 2 mW, typ) | 0.729 mW | | | extracted | power |
| trim code against the exhaustive sweep (at most 1 code) | 0 | 0 | 0 | extracted | trim |
| trimmed code at sort (1.2 V, 27 C) | 3 | 12 | 2 | extracted | trim |
| insertion loss at the held code less full scale (at most 0.3 dB) | 0.029 dB | 0.003 dB | 0.040 dB | extracted | trim |
| arm device over replica base current at sort (reported) | 24.7 | 27.1 | 26.9 | extracted | trim |
| collector current at which an arm device stands at the replica's edge at sort (reported) | 70 mA | 76 mA | 77 mA | extracted | trim |
| arm base current, full scale (reported) | 607 uA | 305 uA | 1055 uA | extracted | trim |
| arm base current, trimmed (reported) | 282 uA | 284 uA | 380 uA | extracted | trim |
| trim yield, 40 mismatch samples (at least 0.95, slow) | | 1.00 | | extracted | trim_mc |
| code error of every mismatch sample (own row, at most 1) | | 0 in all 40 | | extracted | trim_mc |
| loss at the held code less full scale, every sample (own row, at most 0.3 dB) | | 0.0045 dB at most | | extracted | trim_mc |
| base current spread over mismatch, full scale (sigma/mean, reported) | | 0.67% | | extracted | trim_mc |
| base current spread over mismatch, trimmed (sigma/mean, reported) | | 2.3% | | extracted | trim_mc |
| input power rating, lowest of P1dB, the BVceo of 1.4 V and the BVebo of 1.0 V, both routes (reported) | 15.03 dBm | 15.19 dBm | 14.87 dBm | extracted | make power-sweep (doc/power_handling.md) |
| biased arm resistance at 50 GHz (own row, at most 7 ohm) | 3.48 ohm | 4.38 ohm | 2.80 ohm | extracted | core_ron (portis_core) |
| core DRC (kit deck) and LVS | 0 errors, match | | | layout | portis_core |
| core area | 142.4 by 63.7 um, 9065 um2 | | | layout | portis_core |
| model insertion loss against the transistors, worse state (at most 0.3 dB) | 0.0006 dB | 0.0006 dB | 0.0006 dB | model and extracted | model |
| SAR testbench failures (at most 0) | 0 | | | logic around the model | sar_bench |
| unknown SAR outputs after reset (at most 0) | 0 | | | logic in Icarus | sar_reset |
| SAR route violations (at most 0) | 0 | | | routed layout | sar_flow |
| SAR setup slack, slow, 5% derate, worse of the flow's and the kit's maximum RC (at least 0) | 14.63 ns | | | routed layout | sar_flow |
| SAR hold slack, fast, 5% derate, worse of the flow's and the kit's minimum RC (at least 0) | 0.187 ns | | | routed layout | sar_flow |

The trimmed codes of the 40 mismatch samples at slow are 11 (12 samples), 12 (17), 13 (9) and 14 (2), with no nosat and no flagged comparator, and every sample equals its exhaustive sweep. The planted faults are entered in the configurations and caught: an uncorrected line end (tests/faults/line_end_uncorrected.patch) fails return loss, arm devices drawn and simulated at Nx=1 (tests/faults/arm_nx1.patch) fail isolation and move the model's insertion loss (doc/model.md), a missing emitter via in the core (tests/faults/missing_emitter_via.patch) fails LVS, and an inverted comparison in the SAR (tests/faults/inverted_comparison.patch) fails the SAR's testbench.

The only rows not met are the project's own idle_arm_tx and idle_arm_rx, the arm's off capacitance against the 64 fF of a 50 ohm section, which three recorded layout attempts (doc/idle_arm/) and the analysis in doc/layout.md show out of reach with these blocks and devices. They carry out_of_reach and stand in signoff/pending, which CI prints; the 33 ohm lines hold the same arm (throw_end_tx and throw_end_rx). The goal of settling under 1 ns after a sel edge is missed at slow (1.14 ns) and is printed as a stretch row (doc/transitions.md). The human-body pulse into ant (make esd) keeps every arm device and gate oxide inside its limit at the three corners (doc/esd.md), and every sel pulse and run of back-to-back edges of make pulses keeps the throws at least 19.4 dB apart (doc/transitions.md). portis_macro (the drawn steering stage, replica, comparator and macro cell) and portis3 are listed in signoff/pending as not built yet.

## Use

Set up and run the whole circuit at typical (the trim search through d_cosim, then sel toggled both ways with a 50 GHz tone on ant and on tx, then the S-parameters):

    make typ

It builds the SAR's library and the core's extraction, then runs on one core for about 10 minutes of system bench at typ (the search, the tone through both sel edges and through a 250 ps sel pulse, in the sign-off run) and the S-parameters; make typ itself was not timed again after the sel pulse was added, and prints each figure and each row of the two benches with its state. Rows that are not met are marked missed and are followed by signoff/pending, which gives the reason of each. It exits with 0 where the circuit ran, and with signoff's own status where a bench did not run.

Run every test and the sign-off, as CI does:

    make test

`make test` builds the SAR's Verilator library and the core's layout and extracted netlist from source, runs the tests of the project's own measurement code and the SAR in ngspice, runs `signoff run` on each configuration in signoff/, prints signoff/pending, and ends with a line that counts the tests. CI (.ci/run) installs what it needs and calls it.

Targets outside CI, whose results are recorded in doc/:

| target | runs | recorded in |
|---|---|---|
| `make layout-png` | renders doc/portis_core_layout.png from the core's GDS | doc/layout.md |
| `make block-sweep` | sparam on the schematic core for several DC block sizes | doc/rf.md |
| `make -j5 crossings` | the benches at the five crossings of the specification's ranges beyond its corners (CROSSINGS_BENCHES selects benches) | doc/crossings.md, doc/transitions.md |
| `make transitions` | the mode changes of the system bench at codes 1 and 15 at the three corners | doc/transitions.md |
| `make pad-sweep` | sparam with the macro set for pads of 0 to 110 fF, each with the pad 15% either side | doc/rf.md |
| `make pad-cap` | the kit's 80 um bond pad drawn by its generator and extracted by Magic, the default of cpad | doc/rf.md |
| `make esd` | a 2 kV human-body pulse into ant, both polarities, vdd at 0 and 1.2 V, three corners | doc/esd.md |
| `make pulses` | sel pulses of 100 ps to 1 ns and runs of back-to-back edges 150 ps to 1 ns apart at the trimmed code, three corners | doc/transitions.md |
| `make power-sweep` | the through path's transient from -10 dBm to 24 dBm at typ, slow and fast, both routes, full scale and trimmed code, at two steps | doc/power_handling.md, doc/power_sweep.csv |
| `make -j2 trim-heldout` | trim_mc on 40 held-out mismatch draws at typ and 40 at slow | doc/trim.md |
| `make plots` | the datasheet's plots from the last `make signoff` and doc/power_sweep.csv (installs matplotlib from PyPI into build/venv) | doc/datasheet.md |

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts (in $FLOW_HOME, else /opt/orfs/flow), Magic, KLayout, Python 3, GNU make, patch, a C++ compiler, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`. `make plots` alone also needs matplotlib, which it installs from PyPI. `signoff run` judges every row of the specification over the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one block a file |
| layout/ | the core's Magic script, the npn13G2 PCell script, the EXTBlock fix-up, the loop estimate and the PNG renderer |
| benches/ | ngspice decks, the trim and system benches (benches/portis_bench.py), the model bench (benches/model.py), the power sweep, the SAR's testbench and reset test, the plots, and the figure code (benches/figures.py) |
| rtl/ | the SAR and its d_cosim wrapper |
| model/ | the real-number model of the switch, and of the replica and comparator for the SAR's testbench |
| flow/ | the SAR's OpenROAD flow script, config and constraints |
| signoff/ | the configuration, the copied limits file and the pending list |
| tests/ | tests of the measurement code, the SAR test in ngspice, cases/ and the planted faults in faults/ |
| doc/ | datasheet and its plots, design review table (design_review.rst), RF design, core layout, model, trim procedure, trim logic, power handling, crossings and design failures |

## CI time

A whole run of .ci/run on a clean clone of the present code took 931 s (15.5 minutes) on 8 cores, within the 30 minutes aimed at, while three other ngspice runs shared the machine for its first few minutes. The system bench now adds a 250 ps sel pulse at two steps to its two sel edges, which takes it to about 10 minutes at each corner. The trim search runs with trap integration at a 1 ns step limit (doc/failures.md), which takes each of the 40 mismatch searches of trim_mc under a minute. The previous design's runs took 692 s and 730 s, and earlier ones 1427 s to 1973 s.
