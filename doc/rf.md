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
is estimated from the drawn geometry by layout/loop.py at 7.2 pH (method and segments in
doc/layout.md). It enters spice/portis.sp as lloop_tx and lloop_rx in series with each throw,
so the sparam bench and the line-end figures see it on top of the extracted core.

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

## Line ends

Each line is one pi section (159 pH, 64 fF at each end). At the throw, the end capacitor and
the idle arm are in parallel, so the end capacitor is what the section holds less the idle
arm's capacitance at its throw. The sparam bench measures that capacitance at 50 GHz through
the loop inductor with the arm's feed held low by the steering stage, as in use
(idle_arm_sel0_ff and idle_arm_sel1_ff). On the extracted core it is 87.0 fF at typ, 91.3 fF at
slow and 83.1 fF at fast, more than the 64 fF that the section holds, so the throw ends carry
no capacitor. The idle_arm_tx and idle_arm_rx rows of signoff/portis.toml hold the 64 fF and
stay unmet (signoff/pending). The layout attempts and what is left are in doc/layout.md.

The excess of the idle arm over the section detunes the selected path only mildly. On the
extracted core (`signoff sim signoff/portis.toml sparam --corner typ,slow,fast`, 7.2 pH loop),
with the throw-end capacitor at 64 fF less an assumed arm capacitance:

| throw-end capacitor (fF) | insertion loss typ / slow / fast (dB) | return loss typ / slow / fast (dB) |
|---|---|---|
| 64, none taken out | 3.30 / 3.52 / 3.14 | 5.11 / 5.08 / 5.20 |
| 24, the first circuit's | 2.33 at slow | 7.47 at slow |
| 10 | 1.83 / 2.00 / 1.72 | 9.02 / 8.68 / 9.39 |
| none | 1.66 / 1.81 / 1.56 | 9.93 / 9.58 / 10.27 |

The first row is the planted fault tests/faults/line_end_uncorrected.patch, which return loss
catches.
