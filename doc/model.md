# Real-number model

The model (model/portis_model.sv) computes the S-parameters of the switch at each code and state
from a handful of block figures, and from them insertion loss, isolation, return loss, switching
settling and the breakdown-limited input power. It is plain SystemVerilog with real arithmetic and
runs in Icarus. The replica and comparator of the trim search have a model of their own
(model/portis_sense.sv), which the logic's testbench wraps (doc/logic.md).

## Equations

Each quarter-wave line is one pi section at f0 = 50 GHz with Z0 = 50 ohm: L = Z0 / (2 pi f0),
C = 1 / (2 pi f0 Z0) at the junction end, and a series resistance of 2 pi f0 L / Q with Q = 20, so
its chain matrix is

    line = shunt(j w C) . series(R + j w L) . shunt(j w C_throw),   C_throw = 0

The throw-end capacitor is zero because the idle arm takes the whole section's end capacitance
(doc/rf.md). Each arm is a series R, L and C seen at its throw through the drawn loop Lloop:

    Z_biased(code) = R_on(Ib(code)) + j (w L_on - 1 / (w C_on)) + j w Lloop
    Z_idle         = R_off + j (w L_off - 1 / (w C_off)) + j w Lloop

R_on is the biased arm's resistance against its base current, interpolated linearly in 1/Ib
between the block figures at codes 1 to 15. L_on and C_on are the DC blocks with the saturated
devices' reactance, and R_off, L_off and C_off the idle arm, each fitted by least squares over
42, 50 and 58 GHz. Code 0 is full scale, as the steering stage reads it.

Each throw is loaded by its arm in parallel with its 50 ohm port. With the line's chain matrix
(A, B, C, D) and the load Z_L, the branch input impedance is (A Z_L + B) / (C Z_L + D) and its
voltage ratio Z_L / (A Z_L + B). The two branches meet in parallel at the antenna, so

    Z_ant = Z_in,tx || Z_in,rx
    S11   = (Z_ant - Z0) / (Z_ant + Z0)
    S21   = 2 Z_ant / (Z_ant + Z0) . Z_L,tx / (A Z_L,tx + B)       (S31 alike for rx)

Insertion loss and isolation are taken at 50 GHz, and return loss as the worst of 17 points from
42 to 58 GHz.

Settling after a sel edge is the later of the newly biased feed reaching 90% of its swing and the
newly idle feed falling below 0.3 V, with each feed an exponential after a delay:

    t_on(code) = delay_on + tau_on . Ib(15) / Ib(code) . ln 10
    t_off      = delay_off + tau_off . ln(V_feed / 0.3 V)

The drive of the switch array, and with it the charging current of the feed, scales with the base
current, so tau_on is scaled by Ib(15) / Ib(code).

Power handling is set by the idle arm on the through path. Its collector swings about the charge
of its DC block between -V_clamp, where the base-collector junction clamps, and 2 A - V_clamp,
where A is the collector amplitude. With A = k |V_core| (k the collector over core-pin amplitude)
and the throw amplitude |V_throw| = |V_core| |Z_idle| / |Z_idle - j w Lloop|, the input power at
which the peak Vce reaches a breakdown voltage BV is

    A    = (BV + V_clamp) / 2
    P_bv = (2 |V_throw| / |S21|)^2 / (8 Z0)

with BVceo of 1.4 V (minimum) and 1.6 V (target) from the kit's process specification. The kit's
VBIC card models only weak avalanche of a conducting device, so no simulation shows the idle arm
breaking down, and the limit is this comparison of peak Vce with BVceo.

## Parameters from block runs

The model bench (benches/model.py, bench model of signoff/portis.toml) runs at each corner on the
netlists that the sign-off gives it, so the core is its extraction with the 7.2 pH loop estimate.
Its block runs are:

| run | circuit | figures |
|---|---|---|
| arms | steering stage and core, code and sel through 1 kohm, .op and .sp at 42, 50 and 58 GHz at each code and state | Ib(code), R_on(code), L_on, C_on, R_off, L_off, C_off |
| feeds | steering stage and core, sel stepped both ways with 200 ps edges, 10 ps step and again at 5 ps | delay_on, tau_on, delay_off, tau_off, V_feed |
| clamp | steering stage and core, a 50 GHz tone of 3.2 V from 50 ohm into the idle arm's port (peak Vce near 1.9 V), 0.5 ps step and again at 0.25 ps | V_clamp, k |

Lloop is read from spice/portis.sp (lloop_tx, lloop_rx). The bench then runs the whole circuit
from its transistors in the same command: .sp from 42 to 58 GHz at full scale and at 50 GHz at
code 1 in both states, and a transient of the sel edges at full scale at 10 ps and 5 ps for the
settling. The model's figures are printed beside the transistors', and il_error_db, the larger
difference in insertion loss of the two states at full scale, is the row model_agreement (at most
0.3 dB).

## Agreement

From the model bench in the `signoff run signoff/portis.toml` of .ci/run on a clean clone, on the
extracted core:

| figure | typ model / transistors | slow | fast |
|---|---|---|---|
| insertion loss, full scale (dB) | 1.668 / 1.662 | 1.821 / 1.815 | 1.567 / 1.562 |
| il_error_db | 0.0056 | 0.0062 | 0.0051 |
| insertion loss at code 1 (dB) | 1.735 / 1.738 | 1.912 / 1.922 | 1.629 / 1.630 |
| isolation, full scale (dB) | 20.21 / 20.21 | 19.71 / 19.71 | 19.92 / 19.92 |
| return loss, 42 to 58 GHz (dB) | 9.85 / 9.93 | 9.53 / 9.58 | 10.16 / 10.27 |
| settling after a sel edge, full scale (ns) | 1.04 / 0.90 | 1.72 / 1.45 | 0.69 / 0.61 |
| settling at half the step (ns) | / 0.89 | / 1.44 | / 0.61 |
| breakdown-limited input power, BVceo 1.4 V / 1.6 V (dBm) | 15.46 / 16.04 | 15.50 / 16.09 | 15.43 / 16.02 |
| clamp V_clamp, at 0.5 ps and 0.25 ps (V) | 1.470 / 1.471 | 1.467 / 1.474 | 1.454 / 1.459 |
| peak Vce of the clamp run (V) | 1.81 | 1.75 | 1.84 |

Insertion loss agrees to within 0.01 dB at every corner. The breakdown-limited power lies 0.3 dB
above the transient sweep's at slow (15.22 dBm at 0.5 ps, 15.50 dBm at 0.25 ps) and 0.6 dB above
it at fast (14.81 and 14.84 dBm, doc/power_handling.md), so the datasheet rates power from the
transient. Return loss is 0.05 to 0.11 dB
optimistic, because the series R, L and C of each arm holds exactly only at the fit's three
frequencies in the least-squares sense. The settling model is 14 to 19% slower than the
transistors at full scale, because the feed's rise is not a single exponential, and the one
fitted between 10% and 63% of the swing overestimates the tail to 90%.

The system bench measures settling at the trimmed code in the whole circuit (2.37, 1.63 and
1.96 ns at codes 3, 12 and 2). The model gives 1.81, 1.81 and 1.43 ns at those codes, so its
1/Ib scaling of tau_on is 24 to 27% fast at the low codes of typ and fast, and 11% slow at code 12
of slow. Settling carries no limit, and the datasheet gives the transistors' figure.

## The planted arm fault

tests/faults/arm_nx1.patch draws and simulates the arm devices at Nx=1 instead of 10. The sign-off
enters it as a fault on the isolation row. Run once at typ, with the patch applied and the core
drawn and extracted again (`signoff sim signoff/portis.toml sparam --corner typ` and `... model
--corner typ` in a patched copy):

| figure | Nx=10 | Nx=1 |
|---|---|---|
| isolation, transistors (dB) | 20.21 | 9.94 (fails 12) |
| insertion loss, transistors (dB) | 1.66 | 2.36 |
| insertion loss, model (dB) | 1.668 | 2.348 |
| isolation, model (dB) | 20.21 | 9.95 |
| il_error_db | 0.0056 | 0.0087 |
| biased arm resistance at 50 GHz (ohm) | 3.48 | 23.7 |

The model's insertion loss moves by 0.68 dB with the fault and still follows the transistors,
since it takes the faulted arm from its block run. In that copy the clamp run at 0.25 ps stopped
with 'timestep too small' at the initial time point in a biased Nx=1 device, so the model figures
above come from a run with the half-step clamp left out (doc/failures.md).
