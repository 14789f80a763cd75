# Trim

## Procedure at sort

The code is found once at wafer sort, at 1.2 V and 27 C, and then held on the code pins.

1. Apply vdd, hold trim_en at 1 and sink the reference current of 100 uA from iref. The replica and the comparator are powered only while trim_en is 1.
2. Run the clock on clk at 10 MHz or slower, with rst_n released and start asserted over one rising edge.
3. The SAR tries 8, then each lower bit, reading sat at each rising edge. After five rising edges it drives the result and asserts done.
4. Read the code and nosat, release trim_en and iref, and set the code pins to the result.

The result is one above the largest code whose replica is not saturated. Where code 15 is still not saturated, the result is 15 and nosat is asserted. A nosat die runs at full scale.

The clock is slow because the replica base is fed through 40 kohm into a saturated device, which takes tens of nanoseconds to settle after a code step. At 25 MHz the search read one code high at typical (doc/failures.md).

## Replica and threshold

The replica is one arm device (npn13G2, Nx=10) with a base feed and a switch array scaled to about 1/40 of the drive of one arm device, so that its saturation threshold is a few milliamperes. A PMOS mirror gated by trim_en sources 28 times iref (2.8 mA) into its collector (col), so col never rises above vdd by more than the coupling of a clock edge (col_max_v, at most 1.2009 V at 1.2 V in the trim and system benches). An NMOS holds col at vss while trim_en is low. A second mirror branch sources iref into 3.5 kohm of rppd to make vth, which is bypassed by 1.0 pF against the comparator's kickback. sat is 1 when col is below vth.

The collector against code at the sort condition, from the trim bench (`signoff run`, sweep_col_N and sweep_vth, schematic):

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

Each corner bench of the trim runs the search at the sort condition on the corner's process and then measures the arms at the corner's own supply and temperature with that code held. il_delta_db is the insertion loss at the held code less that at full scale, and stays under 0.3 dB at every corner because the held code puts every arm device above the knee of Ron against base current (about 60 uA a device, arm bench).
