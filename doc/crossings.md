# Crossings

The shortest bench of each block was run once, outside CI, at the crossings that the specification's ranges allow beyond its three corners. Each run is `signoff sim` of the bench on the schematic with a configuration that adds the crossing as a corner. These runs are not part of CI and are not repeated by it.

| crossing | MOS | passives and HBT | vdd | temp |
|---|---|---|---|---|
| typical, cold, low supply | tt | typ | 1.08 V | 0 C |
| fast, hot, low supply | ff | bcs | 1.08 V | 85 C |
| slow, hot, low supply | ss | wcs | 1.08 V | 85 C |
| slow MOS, fast passives | ss | bcs | 1.08 V | 0 C |
| fast MOS, slow passives | ff | wcs | 1.32 V | 85 C |

## Results

| crossing | il_db | iso_db | rl_db | trim code (sweep) | il_delta_db | ib_trim_ua | comparator errors, clk to sat | steer errors, feed hold | arm Ron at 120 uA, Coff |
|---|---|---|---|---|---|---|---|---|---|
| typical, cold, low supply | 1.50 | 23.3 | 11.1 | 3 (3) | 0.029 | 158 | 0, 1.38 ns | 0, 0.71 ns | 4.18 ohm, 44.7 fF |
| fast, hot, low supply | 1.43 | 24.4 | 10.9 | 2 (2) | 0.053 | 183 | 0, 0.86 ns | 0, 0.55 ns | 4.24 ohm, 41.6 fF |
| slow, hot, low supply | 1.73 | 21.0 | 11.4 | 12 (12) | 0.005 | 385 | 0, 1.67 ns | 0, 0.87 ns | 6.49 ohm, 50.0 fF |
| slow MOS, fast passives | 1.39 | 25.0 | 10.8 | 2 (2) | 0.044 | 102 | 0, 2.10 ns | 0, 0.85 ns | 3.35 ohm, 40.5 fF |
| fast MOS, slow passives | 1.69 | 21.9 | 11.3 | 10 (11) | 0.004 | 851 | 0, 0.49 ns | 0, 0.44 ns | 6.49 ohm, 50.0 fF |

Every block works at every crossing, and every row that its bench reads is met. Two cases are close to a limit and are watched:

- With fast MOS and a slow HBT the search returned 10 where the exhaustive sweep gave 11, an error of one code, which is the limit of the trim_code row. The replica leaves saturation gradually there (col of 0.41 V at code 10 against a threshold of 0.37 V), so the comparator's decision falls inside the transition.
- With slow MOS and a fast HBT the held code gives 34 uA a device, below the knee of Ron. The loss still moves by only 0.044 dB.

The system, power and trim_mc benches were not run at the crossings.
