# RF design of the arms and lines

## DC blocks on the RF model

Each arm device has its own MIM DC block from the throw to its collector. At 50 GHz the block is
not an ideal capacitor. The kit's cap_cmim card is an ideal capacitor with 55 mohm in series,
while its RF card of the same capacitor, cap_rfcmim, adds the plate and feed inductance (about
23 pH at 26 by 26 um, series resonance near 33 GHz) and a substrate network from the bottom
plate (Cox, then Csub in parallel with Rsub to the substrate pin). Every MIM capacitor in the rf
path is therefore simulated with cap_rfcmim and drawn with the guard ring (Magic's `guard 1`),
which makes the extraction name it cap_rfcmim too. The top plate is at the throw, and the bottom
plate, with its substrate network, is at the collector.

A block in series with the saturated device and its share of the arm loop forms a series
resonator. At the 10 um blocks of the drawn core this path still resonates above the band: the
biased tx arm of the extracted core is 3.48 - j5.79 ohm at 50 GHz at typ (core_ron of
signoff/portis_core.toml, xon_ohm), and 3.48 - j2.52 ohm with the 10.4 pH loop. Larger blocks would
bring the resonance down to 50 GHz at the cost of the idle arm's capacitance (Block size).

## Feed bypass

The bypass capacitor of each switch array (26 by 26 um, from the feed to vdd) stays on the
cap_cmim card. The feed is separated from the bases by the 1 kohm base resistors, so it carries
no 50 GHz current. With the bypass on cap_rfcmim (substrate pin at vss, the array given a vss
pin in a copy of the netlist) the schematic S-parameters moved by at most 0.002 dB at every
corner (`signoff sim signoff/portis.toml sparam --schematic --corner typ,slow,fast`, both
netlists, 15 pH loop).

| corner | insertion loss cap_cmim / cap_rfcmim (dB) | isolation (dB) | return loss (dB) |
|---|---|---|---|
| typ | 1.5359 / 1.5358 | 22.917 / 22.917 | 9.928 / 9.929 |
| slow | 1.6739 / 1.6737 | 21.465 / 21.465 | 9.730 / 9.731 |
| fast | 1.4514 / 1.4513 | 23.512 / 23.512 | 10.060 / 10.060 |

## Arm loop

The loop of each arm (port, bus, blocks, devices and the vss plane back to the port's vss label)
is estimated from the drawn geometry by layout/loop.py at 10.4 pH, with the rows' mutual
inductance and the vertical via stacks (method and segments in doc/layout.md). It enters
spice/portis.sp as lloop_tx and lloop_rx in series with each throw, so the sparam bench and the
idle-arm figures see it on top of the extracted core. The estimate was 7.2 pH before the rows'
coupling and the via stacks were added. The block size sweep below was made with 7.2 pH.

## Block size

With the 7.2 pH loop, the block size was swept on the schematic core (`make block-sweep`,
benches/block_sweep.sh, which runs `signoff sim signoff/portis.toml sparam --schematic --corner
typ,slow,fast` on a copy for each side; lines with coff = 64 fF).

| block side (um) | isolation typ / slow / fast (dB) | insertion loss slow (dB) | return loss slow (dB) | idle arm slow (fF) |
|---|---|---|---|---|
| 8 | 15.2 / 16.0 / 14.1 | 1.61 | 9.91 | 51.1 |
| 10 | 20.0 / 19.8 / 19.5 | 1.54 | 9.70 | 55.7 |
| 12 | 22.7 / 21.4 / 23.3 | 1.54 | 9.64 | 59.3 |
| 14 | 23.4 / 21.7 / 24.9 | 1.55 | 9.62 | 62.6 |
| 16 | 23.3 / 21.6 / 24.9 | 1.57 | 9.60 | 65.6 |

Block, loop share and saturated device resonate near 50 GHz at about 14 um, where isolation
peaks. The blocks stay at 10 um (0.15 pF), below that resonance, because the idle arm is the
figure that the drawn core misses (below), and each step of 2 um adds about 3.5 fF to it. At
10 um the isolation on the extracted core still exceeds its stretch goal of 15 dB by more than
4 dB at every corner. With the 15 pH loop of the plan, the same sweep put the isolation peak
at 11 um.

## Lines and junction

Each throw line is one lumped pi section of a quarter wave at Q 20 (L = Z/w, C = 1/(w Z) at each
end), and a quarter-wave junction section of the same kind joins ant to the T-junction
(spice/portis_lines.sp). With the route to tx, the biased rx arm shorts the end of its line, whose
quarter wave puts an open at the junction, and the through line takes the 50 ohm throw to
Zl^2/50 at the junction. The junction section takes that back to 50 ohm at ant, which sets it near
Zl. The pair is a second-order match, and the idle line's stub flattens it across the band.

The throw impedance is set by the idle arm. The throw end of a section holds 1/(w Zl), and the idle
arm at its throw (89.5 fF typ, 94.0 fF slow, 85.3 fF fast, extracted, with its 10.4 pH loop,
idle_arm_sel0_ff) takes its share of it. A 50 ohm section holds only 64 fF. At 33 ohm the throw
end holds 96.5 fF, which leaves a positive throw-end capacitor at every corner. The rows
throw_end_tx and throw_end_rx of signoff/portis.toml hold what the section holds less the idle
arm at zero or more at every corner. The capacitor placed at each throw is 1/(w Zl) less 87 fF,
2.5 fF under the typ arm, because that gave the best worst-case return loss over the corners.

The impedances were chosen on the extracted core by `signoff sim signoff/portis.toml sparam
--corner typ,slow,fast` over a grid of throw and junction impedance and throw-end capacitor,
first with the 7.2 pH loop (best worst case 21.6 dB at 34.5 and 35 ohm) and again with the 10.4 pH
loop, for which 34 ohm no longer holds the slow arm (93.6 fF against 94.0 fF).

| Zl, junction (ohm) | arm taken out (fF) | return loss typ / slow / fast (dB) | insertion loss typ / slow / fast (dB) |
|---|---|---|---|
| 33, 34 | 89.5 | 18.69 / 18.79 / 18.77 | 1.872 / 1.980 / 1.811 |
| 33, 34 | 87 | 19.21 / 19.27 / 19.33 | 1.876 / 1.988 / 1.811 |
| 33, 34 | 86 | 19.42 / 19.45 / 19.56 | 1.878 / 1.992 / 1.812 |
| 33, 33 | 89.5 | 17.67 / 18.01 / 17.56 | 1.870 / 1.977 / 1.811 |
| 33, 34.5 | 88 | 19.38 / 19.30 / 19.63 | 1.878 / 1.988 / 1.814 |

The second row was taken, which keeps 1 to 2 fF more of the typ arm in the capacitor than the
third for 0.2 dB of return loss. The junction section was later retuned to 33 ohm around the ESD stub, with the pad at
ant (Antenna port); the figures of this section are those of the lines before that.

### Before and after

Extracted core at the corners, `signoff sim signoff/portis.toml sparam --corner typ,slow,fast`.
The band is the run of 0.5 GHz points around 50 GHz of a 20 to 80 GHz sweep at which insertion
loss, isolation and return loss all meet the specification in both states (band_low_ghz,
band_high_ghz).

| lines, loop | insertion loss (dB) | isolation (dB) | return loss 42 to 58 GHz (dB) | band (GHz) |
|---|---|---|---|---|
| one 50 ohm section, 7.2 pH | 1.66 / 1.81 / 1.56 | 20.2 / 19.7 / 19.9 | 9.93 / 9.58 / 10.27 | 35.5-59.5 / 36-59 / 36-59.5 |
| one 50 ohm section, 10.4 pH | 1.69 / 1.85 / 1.58 | 21.5 / 20.6 / 21.5 | 9.37 / 9.00 / 9.74 | 35.5-59 / 35.5-58.5 / 35.5-59 |
| 34 ohm junction, 33 ohm lines, 10.4 pH | 1.88 / 1.99 / 1.81 | 21.9 / 21.1 / 21.7 | 19.21 / 19.27 / 19.33 | 33.5-61.5 / 33.5-60.5 / 35-62 |

Figures are typ / slow / fast. Return loss gains about 10 dB at every corner for 0.13 to 0.25 dB of
insertion loss, the second quarter wave of line in the through path. The stretch row of 2.2 dB at
typ keeps 0.32 dB. The row return_loss_held holds return loss at 12 dB at every corner, so the gain
cannot slip back unseen, and return_loss_goal prints it against 15 dB.

The planted fault tests/faults/line_end_uncorrected.patch leaves the throw-end capacitor at the
whole 96.5 fF, as though the idle arm added nothing. Before the antenna port, return loss then
fell to 7.74 / 7.80 / 7.73 dB and insertion loss rose to 3.49 / 3.71 / 3.32 dB. With the pad and the
stub in place, the faults check of the sign-off run on a clean clone reads 6.80 to 6.85 dB of return
loss over the three corners, so the return-loss row still catches it.

## Antenna port

### Pad

ant meets the chip's pad, whose capacitance to substrate sits straight on the 50 ohm port. The
antenna end of the junction section holds 1/(w Zj), 96.5 fF at 33 ohm, so portis_lines gives up
the pad's nominal capacitance there (parameter cpad of portis and portis_lines, never below zero).
The default, 61 fF, is the kit's bond pad as its Magic generator draws it (80 um octagon of
TopMetal2 over TopMetal1 and Metal5 rings, `sg13g2::bondpad` with depth 3), extracted with Magic's
rules by layout/pad.tcl (`make pad-cap`, 60.8 fF). The kit's bondpad card for ngspice is an empty
placeholder, so the pad is an ideal capacitor in the benches, placed at ant outside the macro.

A real pad is not its nominal value. The sparam bench runs each state with the pad at cpad and at
15% either side of it while the macro stays set for cpad, and every RF figure is the worst of the
three (the rows' il_db, iso_db, rl_db and route_margin_db, and the narrowest band). The tone benches
(trim, system, model, power sweep) put the pad at its nominal.

`make pad-sweep` sets the macro for pads of 0 to 110 fF, each run with the pad itself 15% either
side (extracted core, `signoff sim signoff/portis.toml sparam --corner typ,slow,fast --at cpad=...`).
Worst return loss from 42 to 58 GHz over the three pads, and worst insertion loss:

| cpad (fF) | pad error (fF) | return loss typ / slow / fast (dB) | insertion loss typ / slow / fast (dB) |
|---|---|---|---|
| 0 | 0 | 21.10 / 21.38 / 20.15 | 1.931 / 2.043 / 1.867 |
| 20 | 3 | 19.94 / 19.95 / 19.67 | 1.941 / 2.056 / 1.874 |
| 40 | 6 | 18.80 / 18.66 / 18.63 | 1.955 / 2.073 / 1.885 |
| 61 | 9.2 | 17.67 / 17.34 / 17.30 | 1.975 / 2.096 / 1.902 |
| 80 | 12 | 16.68 / 16.06 / 16.07 | 1.997 / 2.121 / 1.921 |
| 96 | 14.4 | 15.60 / 15.11 / 15.10 | 2.018 / 2.146 / 1.941 |
| 110 | 16.5 | 10.67 / 10.74 / 10.28 | 2.226 / 2.369 / 2.134 |

With the pad at its nominal, return loss is the same for every cpad up to 96 fF (21.10 / 21.38 /
20.15 dB), since the section absorbs it exactly. What is lost comes from the pad's error, about
0.4 dB of return loss for each femtofarad of error. The specification's rows, the own row
of 12 dB and the goal of 15 dB therefore hold at every corner for a cpad of 0 to 96 fF with the pad
within 15% of it, that is within 14.4 fF. Past 96.5 fF the section has nothing left to give up,
and at 110 fF the pad 15% high leaves 10.3 dB at fast, under the own row.

### ESD stub

ant, tx and rx are joined at DC through the lines' inductors and would float otherwise, since every
arm sits behind its DC blocks. A shorted quarter-wave stub at the T-junction is their DC path to
vss. In the lumped form of the lines it is a Q 20 inductor Zs/w to vss with 1/(w Zs) added to the
junction's capacitor, a short at DC and an open at 50 GHz. It sits at the junction and not at ant,
because at ant its susceptance adds straight onto the 50 ohm port, while behind the quarter-wave
junction section its slope is inverted and a retuned section absorbs it. Its loss is the
resonator's conductance 1/(Q Zs), so a higher Zs costs less at 50 GHz but needs narrower metal,
with more DC resistance in the discharge path.

Zs and the junction impedance were chosen on the extracted core at the three corners with the
pad at 61 fF and 15% either side, by the sparam bench on copies of spice/portis_lines.sp (Zs of 50,
70, 85 and 100 ohm against a junction section of 31 to 34 ohm, and the throw-end allowance of 85 to
89.5 fF at the choice). The sparam bench prints the stub's share (stub_loss_db): the power taken by
the stub over the power that reaches the selected throw, at the nominal pad.

| Zs, junction (ohm) | worst return loss typ / slow / fast (dB) | stub loss (dB) |
|---|---|---|
| 50, 31.5 | 17.12 / 17.04 / 16.97 | 0.130 to 0.134 |
| 70, 32.5 | 17.80 / 17.36 / 17.48 | 0.093 to 0.096 |
| 85, 33 | 17.67 / 17.34 / 17.30 | 0.077 to 0.079 |
| 100, 33 | 17.36 / 17.18 / 17.55 | 0.065 to 0.067 |

85 ohm with a 33 ohm junction section was taken. It keeps the stub's loss under the goal of 0.1 dB
by 0.02 dB at every corner, where 70 ohm keeps 0.004 dB, and its strip (7 um of TopMetal2) is twice
as wide as that of 100 ohm, for the discharge current. The throw-end allowance stays at 87 fF.

### Before and after

Extracted core, `signoff sim signoff/portis.toml sparam --corner typ,slow,fast`, pad at 61 fF and
15% either side, worst of the three:

| antenna port | insertion loss (dB) | isolation (dB) | return loss 42 to 58 GHz (dB) |
|---|---|---|---|
| before: pad not given up, no stub (34 ohm junction) | 3.16 / 3.33 / 3.04 | 22.7 / 21.9 / 22.5 | 4.79 / 4.96 / 4.64 |
| pad given up, no stub (34 ohm junction) | 1.92 / 2.04 / 1.85 | 21.9 / 21.1 / 21.7 | 16.06 / 15.87 / 16.39 |
| pad given up, 85 ohm stub, junction not retuned (34 ohm) | 1.98 / 2.10 / 1.91 | 21.9 / 21.2 / 21.8 | 16.76 / 17.31 / 15.84 |
| pad given up, 85 ohm stub, 33 ohm junction (built) | 1.97 / 2.10 / 1.90 | 21.9 / 21.2 / 21.8 | 17.67 / 17.34 / 17.30 |

Figures are typ / slow / fast. A 61 fF pad that the macro did not give up would fail the
specification's insertion loss at typ and slow and leave return loss under 5 dB. With the pad
given up, the stub adds 0.05 to 0.06 dB of insertion loss and, with its junction section retuned,
takes return loss at its worst corner from 15.87 to 17.30 dB. At the nominal pad the built port
gives 21.10 / 21.38 / 20.15 dB of return loss and 1.931 / 2.043 / 1.867 dB of insertion loss, against
19.21 / 19.27 / 19.33 dB and 1.876 / 1.988 / 1.811 dB before the stub with no pad.

The DC path is held by the row esd_path of signoff/portis.toml: the dc_path bench drives about
1 mA into ant with vdd at 0 and the lines at the DC resistance of their metal, and reads 1.63 ohm
from ant to vss at every corner, against 5 ohm. With 1.63 ohm the human-body pulse takes the throws
to 1.67 V and the collectors to 0.44 V of Vce at worst (doc/esd.md). The throws' voltage follows the
path's resistance, so at 5 ohm they would reach about three times that, and the collectors, which
follow the throws through their blocks, would come near BVceo (1.4 V), which sets the row's limit. The human-body pulse into ant is recorded in doc/esd.md.
