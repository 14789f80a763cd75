# Power handling of the through path

With sel low the rx arm is biased and shorts its throw, and the tone passes from ant to tx. The tx arm is then idle, with its feed pulled to vss, and its three npn13G2 devices see the full swing at tx through their DC blocks. On the negative half-cycle each idle collector is pulled down until its base-collector junction conducts, which charges the DC block and lifts the collector's mean above vss. The positive peak of Vce therefore grows with the swing and reaches BVceo well before the path compresses. The 1 kohm base feed does not hold the idle base at 50 GHz, so the base swings with the collector and the collector falls well below -0.8 V (at slow with full-scale code, Vbc peaks at 0.74 V at 15 dBm while the collector reaches -1.29 V). The biased rx arm carries the current of the shorted rx line, and at high power its junctions leave forward bias for part of each cycle, which lets power through to rx.

The kit's VBIC card of npn13G2 models only weak avalanche of a conducting device, so no transient shows the idle arm breaking down. The breakdown limit is taken from the idle devices' peak Vce against the kit's BVceo of 1.4 V (minimum) and 1.6 V (target).

## Bench

`make power-sweep` runs benches/power_sweep.sh, which calls `signoff sim benches/power_sweep.toml power_sweep` at the slow corner (ss, wcs passives and HBT, 1.08 V, 0 C) and then at the fast corner (ff, bcs, 1.32 V, 85 C), and gathers the per-point tables into doc/power_sweep.csv. The target is not part of CI. The core (both arms and both arrays) is simulated extracted, with selft=0 put back (`make extract`), and the lines, steering stage, replica and comparator from their netlists, as in the sign-off.

benches/power_sweep.py simulates the whole macro with sel held low through 1 kohm, the code held on the code pins through 1 kohm, trim_en and clk held low through 1 kohm, and iref tied to vss through an rhigh resistor. A 50 GHz tone from a smooth behavioural source behind 50 ohm drives ant, and tx and rx end in 50 ohm. The tone is ramped in from 0.1 ns to 0.3 ns, and every figure is taken over the 50 whole cycles from 1.5 ns to 2.5 ns. The transient runs with trap integration and gmin at 1e-10, as the system bench does (doc/failures.md). Each point is one ngspice run on one thread, and three run at a time.

Each sweep runs at -10 dBm and from 0 dBm to 26 dBm in 1 dB steps, and is extended by the script until it reaches 3 dB beyond its P1dB (none needed extending). It is repeated at two codes and at a maximum step of 0.5 ps and of 0.25 ps. The codes are full scale (15) and the trimmed code of the corner (12 at slow, 2 at fast), which is the trim bench's search result at the sort condition in `signoff run signoff/portis.toml`. POWER_SWEEP_TRIM_CODE, POWER_SWEEP_STEP_PS and POWER_SWEEP_JOBS override the trimmed code, the step and the number of ngspice runs at a time. The whole sweep takes about 40 minutes on three cores.

The devices of each arm are found in the netlist that is simulated. An npn13G2 belongs to the tx or the rx arm when its collector is the other plate of a cap_rfcmim whose one plate is that port of the core.

| figure | definition |
|---|---|
| available power | V^2 / (8 x 50 ohm) for a source of open-circuit amplitude V |
| gain | 20 log(2 abs(V(tx)) / V), with the 50 GHz component of V(tx) fitted over the window by least squares together with the mean and the first seven harmonics |
| isolation | -20 log(2 abs(V(rx)) / V) |
| small-signal gain and isolation | at -10 dBm |
| P1dB | input power at which gain is 1 dB below small signal, interpolated between points |
| BVceo-limited power | input power at which the largest peak Vce of the three idle devices reaches 1.4 V (1.6 V for the target), interpolated |
| clamp | lowest collector voltage of the idle devices, interpolated to the BVceo-limited power |
| biased arm saturated | both junctions of all three rx devices forward (Vbc > 0 and Vbe > 0) at every time point of the window |
| saturation limit | input power at which the smaller of the two junction voltages first reaches 0 V, interpolated |

Both junctions are tested because the collector of the biased arm swings to both sides of vss. Below vss the base-collector junction is driven further forward and the base-emitter junction is the one that can turn off.

## Results

Figures from `make power-sweep` on the extracted core, at both steps.

| corner | code | step | gain (dB) | isolation (dB) | P1dB (dBm) | 1.4 V at (dBm) | 1.6 V at (dBm) | clamp at 1.4 V and 1.6 V (V) | saturated up to (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| slow | 15 | 0.5 ps | -1.916 | 18.18 | 21.05 | 15.22 | 16.13 | -1.310, -1.400 | 22.94 |
| slow | 15 | 0.25 ps | -1.997 | 17.06 | 20.91 | 15.50 | 16.45 | -1.307, -1.399 | 21.73 |
| slow | 12 | 0.5 ps | -1.926 | 18.04 | 21.01 | 15.24 | 16.16 | -1.309, -1.400 | 22.67 |
| slow | 12 | 0.25 ps | -2.012 | 16.87 | 20.80 | 15.57 | 16.52 | -1.307, -1.399 | 21.31 |
| fast | 15 | 0.5 ps | -1.593 | 19.60 | 19.63 | 14.81 | 15.74 | -1.227, -1.322 | 25.23 |
| fast | 15 | 0.25 ps | -1.625 | 19.22 | 19.80 | 14.84 | 15.77 | -1.226, -1.321 | 24.33 |
| fast | 2 | 0.5 ps | -1.680 | 18.57 | 19.46 | 14.93 | 15.87 | -1.227, -1.322 | 21.87 |
| fast | 2 | 0.25 ps | -1.755 | 17.65 | 19.24 | 15.11 | 16.08 | -1.227, -1.322 | 20.77 |

The change from 0.5 ps to 0.25 ps (the figure at 0.25 ps less that at 0.5 ps):

| corner | code | gain (dB) | isolation (dB) | P1dB (dB) | 1.4 V at (dB) | 1.6 V at (dB) | clamp (mV) | saturated up to (dB) |
|---|---|---|---|---|---|---|---|---|
| slow | 15 | -0.081 | -1.12 | -0.15 | +0.28 | +0.32 | +2, +1 | -1.21 |
| slow | 12 | -0.086 | -1.17 | -0.21 | +0.33 | +0.36 | +2, +1 | -1.36 |
| fast | 15 | -0.032 | -0.38 | +0.17 | +0.03 | +0.03 | 0, +1 | -0.90 |
| fast | 2 | -0.075 | -0.91 | -0.22 | +0.17 | +0.21 | 0, 0 | -1.10 |

The peak Vce of the idle arm passes 1.4 V 4.1 to 5.8 dB below P1dB at both corners, codes and steps. The clamp at a given peak Vce moves by 2 mV at most between the steps. At fast with full-scale code the path compresses about 5 dB below the biased arm's saturation limit, with 0.70 V of junction margin left at 19 dBm (0.5 ps), so compression there does not come from the biased arm leaving saturation.

doc/power_sweep.csv holds every point of every sweep, with the columns below.

| column | meaning |
|---|---|
| corner, code, step_ps | corner, code on the pins, maximum time step |
| power_dbm, amplitude_v | available input power and the source's open-circuit amplitude |
| gain_db, isolation_db | as defined above |
| gain_drift_db | gain over the second half of the window less that over the first half |
| idle_vce_peak_v, idle_collector_min_v, idle_vbc_peak_v | largest Vce, lowest collector voltage and largest forward Vbc of the idle tx devices |
| biased_vce_peak_v, biased_vbc_min_v, biased_vbe_min_v | largest Vce and smallest Vbc and Vbe of the biased rx devices |
| saturation_margin_v, biased_saturated | smaller of the two junction minima, and 1 while it is above 0 V |
| biased_base_mean_v | mean base voltage of the biased devices over the window |

## Rating

The input power rating is the lower of P1dB and the power at which the idle arm's peak Vce reaches the minimum BVceo of 1.4 V. The table takes the lower of the two codes and the two steps at each corner.

| corner | P1dB (dBm) | peak Vce of 1.4 V at (dBm) | rating (dBm) | set by |
|---|---|---|---|---|
| slow | 20.80 | 15.22 | 15.2 | BVceo |
| fast | 19.24 | 14.81 | 14.8 | BVceo |

The through path is therefore rated at 14.8 dBm of available input power over the two corners, set by breakdown of the idle arm and not by compression. With the 1.6 V target in place of the minimum, the limit would be 15.7 dBm.

At the trimmed code at slow and cold (code 12), the biased arm stays saturated up to 22.67 dBm at 0.5 ps and 21.31 dBm at 0.25 ps, 6.1 dB or more above the slow rating of 15.2 dBm. At 15 dBm the smaller of its junction voltages is still 0.72 V (0.5 ps) and 0.61 V (0.25 ps). The trimmed code at fast (code 2) keeps saturation up to 20.77 dBm at the smaller figure, also well above the rating.

## Step dependence

The figures of the biased arm move with the time step, and they do not converge as the step shrinks. A saturated npn13G2 fed through 1 kohm settles in transient away from its DC operating point even with no signal, at a lower base voltage and a higher base current the finer the step. In these sweeps the biased base's mean at -10 dBm and slow full scale is 0.873 V at 0.5 ps and 0.856 V at 0.25 ps. Isolation, which depends on the biased arm's resistance, moves most (up to 1.2 dB at small signal and more at high power), and the saturation limit moves by 0.9 to 1.4 dB. The BVceo-limited powers move by 0.4 dB or less, about as much as the gain at those powers.

The drift is reproduced by a single npn13G2 (Nx = 10, selft=0) biased from 1.0 V through a plain 1 kohm resistor, with its collector to vss through 5.2 kohm, at the slow corner's models (a deck run by hand with ngspice, not kept in the project). Its base sits at 0.909 V and draws 91 uA at DC. In a transient with no signal it settles at 0.873 V (127 uA) at 0.5 ps and 0.858 V (142 uA) at 0.25 ps, and the transient stops with 'timestep too small' at 0.1 ps. In a copy of the kit's card with the quasi-saturation parameter gamm set to zero, the DC point is the same to 0.02 uA, and the transient holds it exactly at 0.5, 0.25 and 0.1 ps. The drift thus points to ngspice's transient treatment of the card's quasi-saturation (epitaxial charge) model, and neither step gives the physical value. The S-parameter bench has no time step and is not affected.

## Settling

The window starts 1.2 ns after the tone reaches full amplitude. gain_drift_db stays within 0.002 dB at every point below 20 dBm except at the trimmed code at fast, where the biased base still discharges slowly (-0.017 dB at 19 dBm at 0.25 ps, and at most -0.04 dB at higher power). Three points at fast and 0.25 ps were run again by hand with the window moved to 4.5 to 5.5 ns. Gain changed by 0.000 dB (fast, code 15, 19 dBm), -0.023 dB (code 2, 19 dBm) and -0.035 dB (code 2, 21 dBm), so the P1dB at the trimmed code at fast may read up to about 0.1 dB high. The BVceo-limited powers are not affected.

## Not run

The typical corner, the other route (sel high, ant to rx), mismatch samples and the schematic core were not swept. The lines are ideal lumped sections (spice/portis_lines.sp), so their own loss and any compression in them are not included.
