# Power handling

With sel low the rx arm is biased and shorts its throw, and the tone passes from ant to tx. The tx arm is then idle, with its feed pulled to vss, and its three npn13G2 devices see the full swing at tx through their DC blocks. With sel high the roles of the two arms are exchanged. On the negative half-cycle each idle collector is pulled down until its base-collector junction conducts, which charges the DC block and lifts the collector's mean above vss. The positive peak of Vce therefore grows with the swing and reaches BVceo well before the path compresses. The 1 kohm base feed does not hold the idle base at 50 GHz, so the base follows the collector down through the base-collector capacitance, and on the negative half-cycle the base falls below the emitter. The emitter-base junction is then reverse biased by 0.40 to 0.45 times the collector's amplitude (half its peak-to-peak swing) from 0 to 16 dBm, and by 0.43 to 0.55 times at the points where the peak Veb lies between 0.95 and 1.3 V. The biased arm carries the current of the shorted line, and at high power its junctions leave forward bias for part of each cycle, which lets power through to the other throw.

The kit's VBIC card of npn13G2 models only weak avalanche of a conducting device, so no transient shows the idle arm breaking down. The breakdown limits are taken from the idle devices' waveforms against the kit's process specification.

| junction | figure | minimum | target |
|---|---|---|---|
| collector-emitter | peak Vce | BVceo 1.4 V | 1.6 V |
| emitter-base, reverse | peak Veb (emitter less base) | BVebo 1.0 V | 1.6 V |

## Bench

`make power-sweep` runs benches/power_sweep.sh, which calls `signoff sim benches/power_sweep.toml power_sweep` at typ (tt, 1.2 V, 27 C), slow (ss, wcs passives and HBT, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 85 C) side by side, and gathers the per-point tables into doc/power_sweep.csv. The target is not part of CI. Each corner runs one ngspice run at a time, in its own worker folder and on one thread, so the sweep holds three runs at most. The core (both arms and both arrays) is simulated extracted, with selft=0 put back (`make extract`), and the lines, steering stage, replica and comparator from their netlists, as in the sign-off. The lines are the 34 ohm junction section and the 33 ohm throw lines with their throw-end capacitors (spice/portis_lines.sp), each arm has its 10.4 pH loop (spice/portis.sp), and the steering stage makes before it breaks (spice/portis_steer.sp).

benches/power_sweep.py simulates the whole macro with sel held low or high through 1 kohm, the code held on the code pins through 1 kohm, trim_en and clk held low through 1 kohm, and iref tied to vss through an rhigh resistor. A 50 GHz tone from a behavioural source behind 50 ohm drives ant, and tx and rx end in 50 ohm. The tone is ramped in with a raised cosine from 0.1 ns to 0.3 ns, and every figure is taken over the 50 whole cycles from 1.5 ns to 2.5 ns. The ramp is written as an expression of time because the breakpoint of a PWL ramp at 0.1 ns stopped the typ transient at 0.25 ps with 'timestep too small' in the biased arm. The transient runs with trap integration and gmin at 1e-10, as the system bench does (doc/failures.md).

Each corner is swept at both routes (sel 0 and 1), at two codes and at a maximum step of 0.5 ps and of 0.25 ps, which makes 8 sweeps a corner and 24 in all. The codes are full scale (15) and the trimmed code of the corner (3 at typ, 12 at slow, 2 at fast), which is the trim bench's search result at the sort condition in `signoff run signoff/portis.toml`. POWER_SWEEP_TRIM_CODE, POWER_SWEEP_STEP_PS and POWER_SWEEP_JOBS override the trimmed code, the step and the number of ngspice runs at a time within a corner.

The power grid is coarse away from the limits, so that the 24 sweeps fit in about 40 to 55 minutes. Each sweep starts at -10, 0 and 5 dBm and from 10 dBm to 24 dBm in 2 dB steps. A point is then added inside every interval wider than 1 dB that holds P1dB, the BVceo limit or the BVebo limit, and points are added in 2 dB steps up to 28 dBm until the sweep reaches 2 dB beyond its P1dB (none needed extending). The limits of the rating are therefore interpolated between points 1 dB apart. The 1.6 V targets and the saturation limit are interpolated over whichever interval holds them, which can be 2 dB wide.

The devices of each arm are found in the netlist that is simulated (benches/netlist.py, arm_devices), because the extracted core is flat and renumbered. An npn13G2 belongs to the tx or the rx arm when its collector is the other plate of a cap_rfcmim whose one plate is that port of the core. The emitters of both arms are on vss.

| figure | definition |
|---|---|
| available power | V^2 / (8 x 50 ohm) for a source of open-circuit amplitude V |
| gain | 20 log(2 abs(V(through)) / V), with the 50 GHz component of the through port's voltage fitted over the window by least squares together with the mean and the first seven harmonics |
| isolation | -20 log(2 abs(V(other)) / V), at the throw of the biased arm |
| small-signal gain and isolation | at -10 dBm |
| P1dB | input power at which gain is 1 dB below small signal, interpolated between points |
| BVceo-limited power | input power at which the largest peak Vce of the three idle devices reaches 1.4 V (1.6 V for the target), interpolated |
| BVebo-limited power | input power at which the largest peak Veb of the three idle devices reaches 1.0 V (1.6 V for the target), interpolated |
| clamp | lowest collector voltage of the idle devices, interpolated to the BVceo-limited power |
| biased arm saturated | both junctions of all three biased devices forward (Vbc > 0 and Vbe > 0) at every time point of the window |
| saturation limit | input power at which the smaller of the two junction voltages first reaches 0 V, interpolated |

Both junctions of the biased arm are tested because its collector swings to both sides of vss. Below vss the base-collector junction is driven further forward and the base-emitter junction is the one that can turn off.

## Results

Figures from one run of `make power-sweep` on the extracted core, with the lines (the junction section retuned around the ESD stub), the pad at 61 fF at ant, the loops and the steering stage described above. Every figure comes from the transistors of the extracted core in transient. The run took 55 min 29 s of wall time and 164 minutes of CPU time for 322 points, on cores shared with other runs, with no failed point. Each cell gives the figure at the 0.5 ps step and then at 0.25 ps.

| corner | sel | code | P1dB (dBm) | peak Vce 1.4 V at (dBm) | peak Veb 1.0 V at (dBm) | lowest (dBm) |
|---|---|---|---|---|---|---|
| typ | 0 | 15 | 20.60 / 20.64 | 15.03 / 15.10 | 20.39 / 20.43 | 15.03 / 15.10 |
| typ | 0 | 3 | 20.30 / 19.85 | 15.17 / 15.50 | 20.87 / 21.22 | 15.17 / 15.50 |
| typ | 1 | 15 | 20.60 / 20.64 | 15.03 / 15.10 | 20.39 / 20.43 | 15.03 / 15.10 |
| typ | 1 | 3 | 20.30 / 19.86 | 15.17 / 15.50 | 20.86 / 21.22 | 15.17 / 15.50 |
| slow | 0 | 15 | 21.00 / 20.84 | 15.19 / 15.43 | 20.86 / 21.08 | 15.19 / 15.43 |
| slow | 0 | 12 | 20.97 / 20.75 | 15.20 / 15.50 | 20.91 / 21.16 | 15.20 / 15.50 |
| slow | 1 | 15 | 21.01 / 20.85 | 15.19 / 15.43 | 20.86 / 21.08 | 15.19 / 15.43 |
| slow | 1 | 12 | 20.96 / 20.75 | 15.20 / 15.50 | 20.92 / 21.16 | 15.20 / 15.50 |
| fast | 0 | 15 | 19.65 / 19.81 | 14.87 / 14.91 | 20.12 / 20.02 | 14.87 / 14.91 |
| fast | 0 | 2 | 19.52 / 19.30 | 15.01 / 15.17 | 20.45 / 20.73 | 15.01 / 15.17 |
| fast | 1 | 15 | 19.65 / 19.81 | 14.87 / 14.91 | 20.12 / 20.02 | 14.87 / 14.91 |
| fast | 1 | 2 | 19.52 / 19.30 | 15.01 / 15.17 | 20.45 / 20.73 | 15.01 / 15.17 |

| corner | sel | code | gain (dB) | isolation (dB) | peak Vce 1.6 V at (dBm) | clamp at 1.4 V (V) | saturated up to (dBm) |
|---|---|---|---|---|---|---|---|
| typ | 0 | 15 | -1.992 / -2.042 | 20.92 / 20.04 | 15.91 / 16.01 | -1.290 / -1.289 | above 24 / 23.45 |
| typ | 0 | 3 | -2.077 / -2.170 | 19.54 / 18.16 | 16.09 / 16.44 | -1.288 / -1.283 | 22.19 / 20.69 |
| typ | 1 | 15 | -1.992 / -2.042 | 20.92 / 20.04 | 15.91 / 16.01 | -1.290 / -1.289 | above 24 / 23.44 |
| typ | 1 | 3 | -2.076 / -2.170 | 19.54 / 18.16 | 16.09 / 16.44 | -1.288 / -1.283 | 22.19 / 20.69 |
| slow | 0 | 15 | -2.148 / -2.229 | 19.41 / 18.18 | 16.10 / 16.36 | -1.310 / -1.308 | 23.32 / 22.06 |
| slow | 0 | 12 | -2.158 / -2.244 | 19.26 / 17.97 | 16.11 / 16.42 | -1.310 / -1.307 | 23.08 / 21.64 |
| slow | 1 | 15 | -2.148 / -2.229 | 19.41 / 18.18 | 16.09 / 16.36 | -1.310 / -1.308 | 23.32 / 22.06 |
| slow | 1 | 12 | -2.158 / -2.244 | 19.26 / 17.97 | 16.11 / 16.42 | -1.310 / -1.307 | 23.09 / 21.64 |
| fast | 0 | 15 | -1.903 / -1.936 | 21.33 / 20.81 | 15.80 / 15.84 | -1.227 / -1.226 | above 24 / above 24 |
| fast | 0 | 2 | -1.996 / -2.074 | 19.98 / 18.86 | 15.95 / 16.16 | -1.226 / -1.227 | 22.23 / 21.07 |
| fast | 1 | 15 | -1.903 / -1.936 | 21.33 / 20.81 | 15.80 / 15.84 | -1.227 / -1.226 | above 24 / above 24 |
| fast | 1 | 2 | -1.996 / -2.074 | 19.98 / 18.86 | 15.95 / 16.16 | -1.226 / -1.227 | 22.23 / 21.07 |

The two routes agree to within 0.01 dB in every limit of the rating, 0.05 dB in the saturation limit and 0.006 dB in gain at every point, as the two arms and the two throw lines are mirror images. No sweep reached a peak Veb of 1.6 V, the BVebo target, up to its highest point of 24 dBm. The biased arm's base-emitter junction is reverse biased by 0.65 V at most (fast, code 2, 24 dBm, 0.25 ps), below BVebo.

The peak Vce of the idle arm passes 1.4 V 4.1 to 5.8 dB below P1dB. The peak Veb passes 1.0 V 5.1 dB or more above the BVceo limit of the same sweep, and lies below P1dB at typ with full scale (by 0.21 dB at both steps) and at slow at 0.5 ps (by 0.14 to 0.15 dB at full scale and 0.04 to 0.06 dB at code 12). The clamp at a given peak Vce moves by 5 mV at most between the steps.

doc/power_sweep.csv holds every point of every sweep, with the columns below.

| column | meaning |
|---|---|
| corner, sel, code, step_ps | corner, route, code on the pins, maximum time step |
| power_dbm, amplitude_v | available input power and the source's open-circuit amplitude |
| gain_db, isolation_db | as defined above |
| gain_drift_db | gain over the second half of the window less that over the first half |
| idle_vce_peak_v, idle_collector_min_v, idle_vbc_peak_v | largest Vce, lowest collector voltage and largest forward Vbc of the idle devices |
| idle_veb_peak_v | largest reverse emitter-base voltage (emitter less base) of the idle devices |
| biased_vce_peak_v, biased_vbc_min_v, biased_vbe_min_v | largest Vce and smallest Vbc and Vbe of the biased devices |
| saturation_margin_v, biased_saturated | smaller of the two junction minima, and 1 while it is above 0 V |
| biased_base_mean_v | mean base voltage of the biased devices over the window |

## Rating

The input power rating is the lowest of P1dB, the power at which the idle arm's peak Vce reaches the minimum BVceo of 1.4 V, and the power at which its peak Veb reaches the minimum BVebo of 1.0 V, over every corner, code, route and step. The table gives the lowest of each at every corner, with the code and step where it occurs (both routes give the same figure).

| corner | P1dB (dBm) | BVceo limit (dBm) | BVebo limit (dBm) | rating (dBm) | set by |
|---|---|---|---|---|---|
| typ | 19.85 (code 3, 0.25 ps) | 15.03 (code 15, 0.5 ps) | 20.39 (code 15, 0.5 ps) | 15.0 | BVceo |
| slow | 20.75 (code 12, 0.25 ps) | 15.19 (code 15, 0.5 ps) | 20.86 (code 15, 0.5 ps) | 15.2 | BVceo |
| fast | 19.30 (code 2, 0.25 ps) | 14.87 (code 15, 0.5 ps) | 20.02 (code 15, 0.25 ps) | 14.8 | BVceo |

Both routes are therefore rated at 14.8 dBm of available input power (14.87 dBm, rounded down), set by the collector-emitter breakdown of the idle arm at fast with full-scale code. BVebo is the second limit, 5.1 dB above the rating, and compression comes at 19.30 dBm or above. With the 1.6 V BVceo target in place of the minimum, the BVceo limit would be 15.80 dBm and would still set the rating.

At the trimmed code at slow and cold (code 12), the biased arm stays saturated up to 23.08 dBm at 0.5 ps and 21.64 dBm at 0.25 ps, 6.4 dB or more above the slow rating of 15.2 dBm. At typ (code 3) and at fast (code 2) it stays saturated up to 20.69 dBm and 21.07 dBm at the smaller figure.

## Step dependence

The figures of the biased arm move with the time step, and they do not converge as the step shrinks. A saturated npn13G2 fed through 1 kohm settles in transient away from its DC operating point even with no signal, at a lower base voltage and a higher base current the finer the step. In this run the biased base's mean at -10 dBm and slow full scale is 0.873 V at 0.5 ps and 0.856 V at 0.25 ps. Isolation, which depends on the biased arm's resistance, moves most (up to 1.4 dB at small signal and more at high power), and the saturation limit moves by 1.1 to 1.5 dB. The BVceo-limited powers move by 0.33 dB or less and the BVebo-limited powers by 0.36 dB or less, the finer step reading higher except for the BVebo limit at fast full scale (0.10 dB lower). P1dB moves by up to 0.45 dB, most at the trimmed code at typ, where the gain at 14 dBm is -2.145 dB at 0.5 ps and -2.414 dB at 0.25 ps. The rating is taken at the step that gives the lower figure.

The drift is reproduced by a single npn13G2 (Nx = 10, selft=0) biased from 1.0 V through a plain 1 kohm resistor, with its collector to vss through 5.2 kohm, at the slow corner's models (a deck run by hand with ngspice, not kept in the project). Its base sits at 0.909 V and draws 91 uA at DC. In a transient with no signal it settles at 0.873 V (127 uA) at 0.5 ps and 0.858 V (142 uA) at 0.25 ps, and the transient stops with 'timestep too small' at 0.1 ps. In a copy of the kit's card with the quasi-saturation parameter gamm set to zero, the DC point is the same to 0.02 uA, and the transient holds it exactly at 0.5, 0.25 and 0.1 ps. The drift thus points to ngspice's transient treatment of the card's quasi-saturation (epitaxial charge) model, and neither step gives the physical value. The S-parameter bench has no time step and is not affected.

## Settling

The window starts 1.2 ns after the tone reaches full amplitude. gain_drift_db stays within 0.0003 dB at every point below 20 dBm at full scale and within 0.0012 dB at the trimmed code at slow. At the trimmed codes at typ and fast the biased base still discharges slowly over the window: below 20 dBm the drift reaches -0.010 dB (typ) and -0.004 dB (fast) at 0.5 ps, and -0.032 dB (typ) and -0.016 dB (fast) at 0.25 ps, and at most -0.037 dB at higher power. The gain at the end of the window is therefore lower than its mean, so the P1dB at these codes may read a little high. The breakdown limits come from the idle arm and are not affected.

## Not run

Mismatch samples, the schematic core and steps finer than 0.25 ps were not swept, nor the supply and temperature crossings beyond the three corners (doc/crossings.md). No sel edge was applied under power, so switching with the tone present is not covered. The lines are ideal lumped sections (spice/portis_lines.sp), so their own loss and any compression in them are not included. The BVebo target of 1.6 V and, at full scale at typ (0.5 ps) and fast (both steps), the saturation limit were not reached up to 24 dBm, the highest point of those sweeps. The real-number model (model/portis_model.sv) estimates the BVceo limit only and gives no BVebo limit.
