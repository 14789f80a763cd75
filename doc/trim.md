# Trim

## Procedure at sort

The code is found once at wafer sort, at 1.2 V and 27 C, and then held on the code pins.

1. Apply vdd, hold trim_en at 1 and sink the reference current of 100 uA from iref. The replica and the comparator are powered only while trim_en is 1.
2. Run the clock on clk with a period of 500 ns or longer and a low phase of 20 ns at the end of each period (2 MHz, high for 480 ns, a duty of 96%). Release rst_n and assert start over one rising edge.
3. The SAR tries 8, then each lower bit. It steps the code on each rising edge, the comparator evaluates in the low phase that ends the period, and the SAR reads sat at the next rising edge. sat must not be probed or taken to a pad directly, because with picofarads on sat the decision arrives after the edge that reads it and the search fails. After five rising edges the SAR drives the result and asserts done.
4. Read the code and nosat, release trim_en and iref, and set the code pins to the result.

The result is one above the largest code whose replica is not saturated. Where code 15 is still not saturated, the result is 15 and nosat is asserted. A nosat die runs at full scale.

The comparator is held in reset while clk is high and decides while it is low, so the high phase is the time that the replica has to settle after a code step. The replica base is fed through 40 kohm into a device that saturates, and near the edge of saturation its collector settles over a few hundred nanoseconds. A decision taken early can go wrong in either direction. A collector that is still falling reads as not saturated, and one still rising from a saturated code reads as saturated. The low phase only has to cover the comparator's decision, which takes 2.1 ns for a 10 mV input at slow (clk_to_sat_ps from `signoff sim signoff/portis.toml comparator --corner slow --schematic`). The clock edges are 200 ps in the benches.

## Replica and threshold

The replica is one arm device (npn13G2, Nx=10) with a base feed and a switch array scaled down from one arm device's, so that its saturation threshold is a few milliamperes. At the trimmed code and the sort condition one arm device takes 24.7, 27.1 and 26.9 times the replica's base current on the typ, slow and fast process (replica_ratio, trim bench on the extracted core), so an arm device stands at the replica's saturation edge at 70, 76 and 77 mA of collector current (device_edge_ma). At the corner's own supply and temperature the held code gives 94, 95 and 127 uA of base current a device (ib_device_trim_ua); at slow, 1.08 V and 0 C that is about half the 173 uA that the same code gives at sort (ib_device_sort_ua). A PMOS mirror gated by trim_en sources 28 times iref (2.8 mA) into its collector (col), so col never rises above vdd by more than the coupling of a clock edge (col_max_v). An NMOS holds col at vss while trim_en is low. A second mirror branch sources iref into 3.5 kohm of rppd to make vth, which is bypassed by 1.0 pF against the comparator's kickback. sat is 1 when col is below vth.

The collector against code at the sort condition, from the trim bench on the schematic (`signoff sim signoff/portis.toml trim --corner typ,slow,fast --schematic`, sweep_col_N and sweep_vth):

| code | col typ (V) | col slow (V) | col fast (V) |
|---|---|---|---|
| 1 | 1.057 | 1.132 | 0.719 |
| 2 | 0.887 | 1.075 | 0.082 |
| 3 | 0.142 | 1.025 | 0.069 |
| 4 | 0.103 | 0.981 | 0.064 |
| 5 | 0.091 | 0.938 | 0.061 |
| 6 | 0.085 | 0.896 | 0.059 |
| 7 | 0.082 | 0.851 | 0.057 |
| 8 | 0.079 | 0.799 | 0.056 |
| 9 | 0.077 | 0.730 | 0.055 |
| 10 | 0.076 | 0.625 | 0.055 |
| 11 | 0.075 | 0.441 | 0.054 |
| 12 | 0.074 | 0.216 | 0.054 |
| 13 | 0.073 | 0.170 | 0.054 |
| 14 | 0.072 | 0.154 | 0.053 |
| 15 | 0.072 | 0.144 | 0.053 |
| vth | 0.341 | 0.372 | 0.309 |
| result | 3 | 12 | 2 |

Saturated, col sits at 0.05 V to 0.22 V, and unsaturated above 0.7 V, so vth lies at least 0.15 V from both levels at every corner. At slow the replica leaves saturation gradually, and codes 10 and 11 lie between the two levels (0.63 V and 0.44 V), so the result there is sensitive to the test current (doc/failures.md). The comparator's offset, a few millivolts, moves the result by at most one code in that region.

## Holding the code

Each corner bench of the trim runs the search at the sort condition on the corner's process and then measures the arms at the corner's own supply and temperature with that code held. il_delta_db is the insertion loss at the held code less that at full scale. At the three corners it stays under 0.3 dB because the held code puts every arm device above the knee of Ron against base current (about 60 uA a device, arm bench). The trim equalises the replica's forward-gain margin at the test current, not the base current, so at two crossings of the specification's ranges the held code leaves the devices below that knee (34 uA a device with slow MOS and fast passives, 53 uA at typical, cold and low supply), and il_delta_db there is still 0.045 and 0.030 dB (doc/crossings.md).

| corner | search | sweep | code_error | il_delta_db (dB) | col_max_v (V) |
|---|---|---|---|---|---|
| typ | 3 | 3 | 0 | 0.0296 | 1.2009 |
| slow | 12 | 12 | 0 | 0.0030 | 1.2008 |
| fast | 2 | 2 | 0 | 0.0375 | 1.2010 |

Typ and slow are from `signoff sim signoff/portis.toml trim --corner typ,slow,fast --schematic` on the schematic, and fast from the same command on the extracted core (typ and slow agree there to within 0.002 dB in il_delta_db), since the schematic run at fast once passed its time limit (see Failures). The system bench at typ (`signoff sim signoff/portis.toml system --corner typ --schematic`) found code 3, read code 3 on the pins in each of its three tone windows (tone_code_0 to tone_code_2), and gave col_max_v of 1.2009 V and a route margin of 16.34 dB.

## Mismatch

trim_mc runs the same search, replica sweep and arm measurements on each mismatch sample at slow, so code_error and il_delta_db are judged on every sample (rows trim_mc_code and trim_mc_il_delta of signoff/portis.toml). The trimmed codes over the sign-off's 40 samples at slow, from the `signoff run signoff/portis.toml` of `.ci/run` with the core extracted, are given below.

| trimmed code | samples |
|---|---|
| 11 | 14 |
| 12 | 20 |
| 13 | 6 |

No sample asserted nosat or fault, and il_delta_db was at most 0.0047 dB. 39 samples matched their sweep, and sample 24 ended one code high (12 against a sweep of 11), which the row (at most one code) allows. In the previous sign-off run, with gear integration at a 2 ns step limit in the search and before the junction section and the make-before-break steering stage, every sample matched its sweep (codes 11 to 14). Whether the one-code difference comes from the integration method or from the changed circuit was not separated.

## Failures

### Search one code off the sweep at a 10 MHz clock

With a 10 MHz clock at 50% duty, each decision fell 50 ns after the code step, before the replica collector had settled. On held-out mismatch samples the search ended one code away from the exhaustive sweep of the replica, above it where the collector was still falling and below it where it was still rising from a saturated code. The clock was changed to the 2 MHz clock with a 20 ns low phase described above, so that each decision falls 480 ns after the code step.

The table counts held-out mismatch samples at slow whose search result equals the exhaustive sweep, on the schematic. The sweep is the same for both clocks on every sample, because it is a DC sweep of the replica alone.

| clock | samples | equal to the sweep | one code above | one code below |
|---|---|---|---|---|
| 10 MHz, 50% duty | 80001 to 80018 | 11 | 5 | 2 |
| 10 MHz, 50% duty | 80001 to 80008 | 4 | 2 | 2 |
| 2 MHz, 20 ns low | 80001 to 80008 | 7 | 1 | 0 |

The 10 MHz rows come from `signoff sim signoff/portis.toml trim_mc --corner slow --samples 44 --seed 8 --schematic` with the former clock, stopped after 18 samples. The 2 MHz row comes from `signoff sim signoff/portis.toml trim_mc --corner slow --samples 10 --seed 8 --schematic`, stopped after 8 samples. At typ the former clock gave the sweep's code on 55 of 60 held-out samples and one code above on the other 5 (`signoff sim signoff/portis.toml trim_mc --corner typ --samples 60 --seed 7 --schematic`, samples 70001 to 70060). A sample whose collector lies within the comparator's offset of vth at the edge code can still differ from the sweep by one code at any clock. Sample 80008 is such a sample. Its collector lies 11 mV below vth at code 11, and the search ends at 12 with both clocks.

### Timestep stop in the search

A search that stops with 'timestep too small' voids its sample. Such stops were seen on about 1 in 20 held-out draws at typ on the schematic, with the former 10 MHz clock and line-end capacitors of 24 fF at each throw. No stop has been met on the current design. `make trim-heldout` runs trim_mc on 40 held-out draws at typ (seed 21, samples 210001 to 210040) and 40 at slow (seed 22, samples 220001 to 220040) on the extracted core, beside the sign-off's 40 at slow. Every one of the 80 searches ran through, and each matched its exhaustive sweep (code_error 0).

| corner | held-out samples | stopped | code_error | trimmed codes | il_delta_db (dB) |
|---|---|---|---|---|---|
| typ | 40 | 0 | 0 in all | 3 (40) | 0.0271 to 0.0295 |
| slow | 40 | 0 | 0 in all | 10 (1), 11 (14), 12 (19), 13 (5), 15 (1) | 0 to 0.0058 |

The sample at code 15 at slow is saturated at 15 (nosat 0). A stop of this kind came back on sample 16 of the sign-off's own 40 at slow after the junction section and the make-before-break steering stage were added. It was reproduced by hand at 2.0002 us, just after a code step, in the biased arm, and the search now runs with trap integration, gmin at 1e-10 and a 1 ns step limit, with which that draw and the nominal slow corner run through (doc/failures.md). The held-out draws below were run before that change and were not rerun. The cause of the earlier stops was not found. With a stop rate of 1 in 20, 40 clean draws at typ would still occur about once in eight, so the runs show the stop to be rare on the current design, not absent. Neither the bench nor the design carries a change for it. A stop of the same kind did occur on the extracted core at the slow, hot, low-supply crossing, in the operating point with the code held at 85 C, because the extraction had lost the arm devices' selft=0. That one is fixed (doc/failures.md), but it cannot explain stops on the schematic, which always carried selft=0.

### Trim bench at fast over its time limit

The trim bench at fast once stopped when its ngspice run passed the bench's limit of 1500 s (`signoff sim signoff/portis.toml trim --corner typ,slow,fast --schematic`, on a loaded machine). At that time each throw carried a line-end capacitor of 0 F, which tripled the time points of the search transient (doc/failures.md). With those capacitors removed, `signoff sim signoff/portis.toml trim --corner typ,slow,fast` on the extracted core ran all three corners in 385 s. Whether the zero capacitors alone caused the time-out was not isolated.
