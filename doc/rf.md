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
resonator. The block is sized so that this whole path resonates near 50 GHz, where the biased
arm's impedance is lowest, rather than against the block's own inductance alone.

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
third for 0.2 dB of return loss.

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
whole 96.5 fF, as though the idle arm added nothing. Return loss then falls to 7.74 / 7.80 /
7.73 dB and insertion loss rises to 3.49 / 3.71 / 3.32 dB, so the return-loss row catches it.
