# PORTIS

PORTIS is a single-pole double-throw transmit/receive switch macro for the antenna port of a 50 GHz transceiver in IHP SG13G2. The antenna meets two quarter-wave lines at a T-junction. Each line ends at a throw (tx, rx) that has a shunt arm of three npn13G2 devices to ground. A saturated arm shorts its throw, and the quarter wave turns that short into an open at the junction, so the signal takes the other line. Base current comes from a 4-bit binary-weighted PMOS array in triode through rppd feeds. Its code is found once at wafer sort by a successive-approximation search on a replica arm slice and a StrongARM comparator, and is then held on static pins.

```
                      +------------- portis_lines --------------+
   ant ---------------+ junction                                |
                      |   quarter wave ------------ tx ---------+---- tx
                      |   quarter wave ------------ rx ---------+---- rx
                      +-----------------------------|------|----+
                                          lloop_tx  |      |  lloop_rx (7.2 pH each)
   +------------------------ portis_core -----------|------|--------+
   |  portis_arm tx (3 x npn13G2, 0.15 pF cap_rfcmim blocks)       |
   |  portis_arm rx (3 x npn13G2, 0.15 pF cap_rfcmim blocks)       |
   |  portis_array tx, portis_array rx (15 unit PMOS, 2 dummies)    |
   +-------------^---------------------------^----------------------+
                 | gtx_n[3:0], ftx          | grx_n[3:0], frx
   sel, code --> portis_steer (inverters, NOR4 code-0 detect, OAI21 per bit, feed pull-downs)

   code, trim_en, iref --> portis_replica (slice, test current mirror, vth) --> col, vth
   clk, trim_en ---------> portis_comparator (StrongARM and SR latch) ------> sat
   sat, clk -------------> SAR (rtl/portis_sar.sv, at sort) ----------------> code
```

| sel | biased arm | route |
|---|---|---|
| 0 | rx | ant to tx |
| 1 | tx | ant to rx |

The ports of the top cell (spice/portis.sp) are ant, tx, rx, vdd, vss, sel, code3 to code0, trim_en, clk, iref and sat. The supply is 1.2 V (1.08 V to 1.32 V) over 0 C to 85 C.

Code 0 on the pins is read as full scale, so an unsorted die, or code pins that come up low, still routes with full drive.

The DC blocks carry the kit's RF model of the MIM capacitor (cap_rfcmim) in simulation and are drawn with the guard ring that makes the extraction name them so. At 50 GHz the plain cap_cmim card, an ideal capacitor, leaves out the plate and feed inductance and the substrate network, which together cost the return-loss row almost all of its margin (doc/rf.md). The feed bypass carries no 50 GHz current and stays on cap_cmim.

The core (portis_core, both arms and both arrays) is drawn in Magic by `make layout` and measures 142.4 by 63.7 um (9065 um2). Magic extracts capacitance only, so the arm loop inductance estimated from the drawing (layout/loop.py) stands in spice/portis.sp as lloop_tx and lloop_rx. The lines, the steering stage, the replica and the comparator are not drawn.

![core layout](doc/portis_core_layout.png)

## Results

Figures of the sign-off run of `.ci/run` (`signoff run signoff/portis.toml`) at the three corners of the specification: typ (tt, 1.2 V, 27 C), slow (ss with wcs passives and HBT, 1.08 V, 0 C) and fast (ff with bcs, 1.32 V, 85 C). Every figure comes from the schematic: transistors of the kit, estimated wire loads, and the lines as ideal lumped elements. Nothing is drawn or extracted yet, and the real-number model is not built. The trim search runs at the sort condition (1.2 V, 27 C) on the corner's process, and its code is then held at the corner's supply and temperature.

| row (specification limit) | typ | slow | fast | source | run |
|---|---|---|---|---|---|
| insertion loss at 50 GHz, worse state (at most 3.0 dB) | 1.50 dB | 1.65 dB | 1.41 dB | schematic | sparam |
| isolation at 50 GHz, worse state (at least 12 dB) | 23.5 dB | 21.7 dB | 25.3 dB | schematic | sparam |
| antenna return loss, 42 to 58 GHz (at least 8 dB) | 11.1 dB | 11.3 dB | 10.8 dB | schematic | sparam |
| insertion loss, stretch (at most 2.2 dB, typ) | 1.50 dB | | | schematic | sparam |
| isolation, stretch (at least 15 dB, typ) | 23.5 dB | | | schematic | sparam |
| routing margin through the control pins (at least 9 dB, typ) | 22.0 dB | | | schematic | sparam |
| routing margin, whole circuit after trim (at least 9 dB) | 19.9 dB | 19.5 dB | 21.0 dB | schematic | system |
| settling after a sel edge (no limit) | 2.29 ns | 1.58 ns | 1.88 ns | schematic | system |
| bias power at full scale (at most 2 mW, typ) | 0.729 mW | | | schematic | power |
| trim code against the exhaustive sweep (at most 1 code) | 0 | 0 | 0 | schematic | trim |
| trimmed code at sort (1.2 V, 27 C) | 3 | 12 | 2 | schematic | trim |
| insertion loss at the held code less full scale (at most 0.3 dB) | 0.027 dB | 0.003 dB | 0.037 dB | schematic | trim |
| arm base current, full scale (reported) | 607 uA | 305 uA | 1055 uA | schematic | trim |
| arm base current, trimmed (reported) | 282 uA | 284 uA | 380 uA | schematic | trim |
| trim yield, 40 mismatch samples (at least 0.95, slow) | | 1.00 | | schematic | trim_mc |
| base current spread over mismatch, full scale (sigma/mean, reported) | | 0.73% | | schematic | trim_mc |
| base current spread over mismatch, trimmed (sigma/mean, reported) | | 3.3% | | schematic | trim_mc |
| model insertion loss against the transistors (at most 0.3 dB) | not built | | | | model |
| logic bench, reset test and flow rows | not built | | | | sar_bench, sar_reset, sar_flow |

The sort trim equalises the forward-gain margin of the arm devices at the replica's test current, not the base current: it holds the lowest code at which the replica, sinking 2.8 mA at its collector, saturates. The held base current therefore still follows the devices' gain. Over the three corners it spans 282 to 380 uA (1.35 to 1, against 305 to 1056 uA at full scale), and over the crossings of the specification's ranges it spans 102 uA (slow MOS, fast passives and HBT) to 875 uA (fast MOS, slow passives and HBT), 8.6 to 1 (trim bench on the extracted core, doc/crossings.md). Two crossings leave the devices below the knee of Ron against base current, where insertion loss still moves by less than 0.05 dB from full scale.

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Use

Set up and run the whole circuit at typical (the trim search through d_cosim, then sel toggled with a 50 GHz tone, then the S-parameters):

    make typ

Run every test and the sign-off, as CI does:

    make test

`make test` builds the SAR's Verilator library and the core's layout from source, runs the tests of the project's own measurement code and the SAR in ngspice, runs `signoff run` on each configuration in signoff/, prints signoff/pending, and ends with a line that counts the tests. CI (.ci/run) installs what it needs and calls it.

Targets outside CI, whose results are recorded in doc/:

| target | runs | recorded in |
|---|---|---|
| `make layout-png` | renders doc/portis_core_layout.png from the core's GDS | doc/layout.md |
| `make block-sweep` | sparam on the schematic core for several DC block sizes | doc/rf.md |
| `make -j5 crossings` | the benches at the five crossings of the specification's ranges beyond its corners (CROSSINGS_BENCHES selects benches) | doc/crossings.md |

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Magic, KLayout, Python 3, GNU make, patch, a C++ compiler, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`. `signoff run` judges every row of the specification over the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one block a file |
| layout/ | the core's Magic script, the npn13G2 PCell script, the EXTBlock fix-up, the loop estimate and the PNG renderer |
| benches/ | ngspice decks, and the trim and system benches (benches/portis_bench.py) with their figure code (benches/figures.py) |
| rtl/ | the SAR and its d_cosim wrapper |
| signoff/ | the configuration, the copied limits file and the pending list |
| tests/ | tests of the measurement code, the SAR test in ngspice, cases/ and the planted faults in faults/ |
| doc/ | design review table (design_review.rst), RF design, core layout, trim procedure, crossings and design failures |

## CI time

A whole run of .ci/run on a clean clone took 1206 s (20 minutes) on 8 cores, most of it the 40 mismatch samples of trim_mc and the system bench at three corners.
