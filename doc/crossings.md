# Crossings

The shortest bench of each block was run once, outside CI, at the crossings that the specification's ranges allow beyond its three corners. Each run is `signoff sim` of the bench with benches/crossings.toml, which declares the crossings as corners and simulates the core extracted (with selft=0 put back, `make extract`), as signoff/portis.toml does. `make -j5 crossings` runs every bench at every crossing, and CROSSINGS_BENCHES, CROSSINGS_SAMPLES and CROSSINGS_DIR select benches, trim_mc samples and the output folder. These runs are not part of CI.

| crossing | MOS | passives and HBT | vdd | temp |
|---|---|---|---|---|
| typical, cold, low supply | tt | typ | 1.08 V | 0 C |
| fast, hot, low supply | ff | bcs | 1.08 V | 85 C |
| slow, hot, low supply | ss | wcs | 1.08 V | 85 C |
| slow MOS, fast passives | ss | bcs | 1.08 V | 0 C |
| fast MOS, slow passives | ff | wcs | 1.32 V | 85 C |

## Results with the antenna port and the repaired steering stage

The S-parameters with the pad at 61 fF and 15% either side, the 85 ohm ESD stub and the 33 ohm
junction section, the DC path, and the steering stage's block benches, from `make -j3 crossings
CROSSINGS_BENCHES="sparam steer steer_pulse dc_path" CROSSINGS_DIR=build/crossings_port` (extracted
core for sparam and dc_path, schematic steering stage with both arrays and arms as load for steer
and steer_pulse). RF figures are the worst of the pad's spread.

| crossing | il_db | iso_db | rl_db (at cpad) | band (GHz) | stub loss (dB) | throw end less idle arm (fF) | ant to vss (ohm) |
|---|---|---|---|---|---|---|---|
| typical, cold, low supply | 1.98 | 21.8 | 17.56 (20.96) | 34-60 | 0.077 | 7.3 | 1.63 |
| fast, hot, low supply | 1.93 | 21.4 | 17.14 (20.02) | 35-60.5 | 0.077 | 11.2 | 1.63 |
| slow, hot, low supply | 2.16 | 20.5 | 17.02 (21.63) | 34.5-59 | 0.080 | 1.2 | 1.63 |
| slow MOS, fast passives | 1.89 | 21.7 | 16.86 (19.60) | 35-60.5 | 0.076 | 12.3 | 1.63 |
| fast MOS, slow passives | 2.12 | 21.3 | 16.99 (21.89) | 34-59 | 0.080 | 1.2 | 1.63 |

| crossing | timer charge over clear, tx on / rx on | crowbar (ps) | truth_errors | powerup_release_ns | supply charge of a turn-on (pC) | both enables low in any pulse case (ps) |
|---|---|---|---|---|---|---|
| typical, cold, low supply | 4.26 / 4.44 | 0 | 0 | 7.78 | 2.44 | 0 |
| fast, hot, low supply | 4.54 / 4.63 | 0 | 0 | 4.36 | 2.42 | 0 |
| slow, hot, low supply | 4.43 / 4.67 | 0 | 0 | 8.44 | 2.61 | 0 |
| slow MOS, fast passives | 4.12 / 4.40 | 0 | 0 | 5.56 | 2.31 | 0 |
| fast MOS, slow passives | 5.12 / 4.91 | 0 | 0 | 7.89 | 3.30 | 0 |

Every crossing keeps the specification's rows, the own return-loss row of 12 dB and the goal of
15 dB with the pad 15% off, and the stub under 0.1 dB. The timer clears 4.1 times or more faster
than it charges, the pre-charge and pull-down never conduct together, and no pulse case brings
both enables low. At fast MOS with slow passives the steer_pulse run was made before its pulse
counts were rounded to whole numbers, so its keep and enable counts read 0 there; rerun with the
rounding, its keep and enable pulses are counted as at the corners (`signoff sim
benches/crossings.toml steer_pulse --corner ff_wcs`). The system, trim, trim_mc and power benches
were not rerun at the crossings with the present design.

## Results with the junction section and make before break

The S-parameters with the 34 ohm junction section, 33 ohm lines and 10.4 pH loops, from `make -j5
crossings CROSSINGS_BENCHES=sparam CROSSINGS_DIR=build/crossings_sparam` (extracted core):

| crossing | il_db | iso_db | rl_db | band (GHz) | idle arm (fF) | throw end less idle arm (fF) |
|---|---|---|---|---|---|---|
| typical, cold, low supply | 1.88 | 21.7 | 19.08 | 33.5-61.5 | 89.1 | 7.3 |
| fast, hot, low supply | 1.84 | 21.3 | 19.24 | 35-61.5 | 85.3 | 11.2 |
| slow, hot, low supply | 2.05 | 20.5 | 19.41 | 34-60 | 95.3 | 1.2 |
| slow MOS, fast passives | 1.80 | 21.6 | 19.00 | 35-62 | 84.2 | 12.3 |
| fast MOS, slow passives | 2.01 | 21.3 | 19.65 | 33.5-60.5 | 95.3 | 1.2 |

The 33 ohm throw end holds the idle arm at every crossing, with 1.2 fF to spare where the passives
and the HBT are slow and hot. The mode changes at the crossings (system and steer benches) are in
doc/transitions.md. The tables below were made before the junction section, the 10.4 pH loop
estimate and the make-before-break steering stage, and were not rerun except as stated.

## Results before the junction section

RF, power and the arm, from `make -j3 crossings CROSSINGS_BENCHES="sparam power"` and `make -j3 crossings CROSSINGS_BENCHES="arm comparator steer"`. sparam and power are on the extracted core, the arm bench on the schematic arm.

| crossing | il_db | iso_db | rl_db | idle arm (fF) | bias_mw | arm Ron at 120 uA, Coff |
|---|---|---|---|---|---|---|
| typical, cold, low supply | 1.66 | 20.1 | 9.99 | 86.7 | 0.358 | 4.36 ohm, 49.7 fF |
| fast, hot, low supply | 1.59 | 19.7 | 10.34 | 83.1 | 0.550 | 4.42 ohm, 46.6 fF |
| slow, hot, low supply | 1.89 | 19.2 | 9.53 | 92.5 | 0.450 | 6.65 ohm, 54.7 fF |
| slow MOS, fast passives | 1.54 | 19.9 | 10.40 | 82.0 | 0.349 | 3.54 ohm, 45.7 fF |
| fast MOS, slow passives | 1.85 | 19.8 | 9.41 | 92.5 | 1.245 | 6.66 ohm, 54.7 fF |

The comparator and steer benches, run in the same call, found no decision error and no steering error (truth_errors 0) at any crossing, with clk to sat at most 2.10 ns (slow MOS, fast passives) for a 10 mV input.

The whole circuit after trim, from `make -j4 crossings CROSSINGS_BENCHES=system CROSSINGS_DIR=build/crossings_system` (extracted core):

| crossing | search code | code on the pins in the three tone windows | route_margin_db | settle_ns |
|---|---|---|---|---|
| typical, cold, low supply | 3 | 3, 3, 3 | 15.41 | 3.07 |
| fast, hot, low supply | 2 | 2, 2, 2 | 15.36 | 2.91 |
| slow, hot, low supply | 12 | 12, 12, 12 | 15.60 | 1.62 |
| slow MOS, fast passives | 2 | 2, 2, 2 | 14.97 | 4.81 |
| fast MOS, slow passives | 11 | 11, 11, 11 | 17.04 | 0.80 |

Trim with the code held, from `make -j5 crossings CROSSINGS_BENCHES=trim CROSSINGS_DIR=build/crossings_trim` (extracted core):

| crossing | search (sweep) | il_delta_db | ib_fs_ua | ib_trim_ua |
|---|---|---|---|---|
| typical, cold, low supply | 3 (3) | 0.030 | 331 | 158 |
| fast, hot, low supply | 2 (2) | 0.054 | 508 | 184 |
| slow, hot, low supply | 12 (12) | 0.005 | 417 | 385 |
| slow MOS, fast passives | 2 (2) | 0.045 | 323 | 102 |
| fast MOS, slow passives | 11 (11) | 0.003 | 942 | 875 |

These trim runs, and the sparam, power and system runs above, were made before selft=0 was put back on the extracted devices (doc/failures.md). At the slow, hot, low-supply crossing the trim bench then failed in its operating point at 85 C, and its row is from a rerun with selft=0 (`make crossings-slow_hot_low CROSSINGS_BENCHES=trim CROSSINGS_DIR=build/crossings_trim2`). The other runs converged, with the kit's self-heating left on in the arm devices.

Trim under mismatch, two samples at each crossing, from `make -j5 crossings CROSSINGS_BENCHES=trim_mc CROSSINGS_SAMPLES=2 CROSSINGS_DIR=build/crossings_mc` (extracted core with selft=0). Two samples are far fewer than the sign-off's 40, so this shows only that the search and the held code work on mismatch draws there.

| crossing | trimmed codes | code_error | il_delta_db | ib_trim_ua | nosat |
|---|---|---|---|---|---|
| typical, cold, low supply | 3, 3 | 0, 0 | 0.030 | 155 to 157 | 0 |
| fast, hot, low supply | 2, 2 | 0, 0 | 0.054 to 0.055 | 181 to 184 | 0 |
| slow, hot, low supply | 11, 12 | 0, 0 | 0.005 to 0.007 | 370 to 382 | 0 |
| slow MOS, fast passives | 2, 2 | 0, 0 | 0.046 | 101 to 102 | 0 |
| fast MOS, slow passives | 10, 11 | 0, 0 | 0.003 to 0.004 | 846 to 869 | 0 |

Every row that these benches read is met at every crossing. The held code at slow MOS with fast passives gives 34 uA a device, and at typical, cold and low supply 53 uA, both below the knee of Ron against base current (about 60 uA), and the loss still moves by at most 0.05 dB from full scale. The idle arm exceeds the 64 fF of the line's pi section at every crossing, as at the corners (doc/rf.md).
