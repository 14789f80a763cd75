# Real-number model

The model (model/portis_model.sv) computes the S-parameters of the switch at each code and state
from block figures, and from them insertion loss, isolation, return loss, switching settling and
the breakdown-limited input power. It is plain SystemVerilog with real arithmetic and runs in
Icarus. The replica and comparator of the trim search have a model of their own
(model/portis_sense.sv), which the logic's testbench wraps (doc/logic.md).

## Equations

The lines (portis_lines, with the junction section, the ESD stub at the junction and both throw
lines) enter as their port admittance matrix Y, 3 by 3 with the ports ant, tx and rx, at each of
the 17 points from 42 to 58 GHz, with the pad at ant at the macro's nominal cpad as in the whole
circuit's runs. The model makes no assumption about what is inside them.

Each arm is a series R, L and C seen at its throw through the drawn loop Lloop:

    Z_biased(code) = R_on(Ib(code)) + j (w L_on - 1 / (w C_on)) + j w Lloop
    Z_idle         = R_off + j (w L_off - 1 / (w C_off)) + j w Lloop

R_on is the biased arm's resistance against its base current, interpolated linearly in 1/Ib
between the block figures at codes 1 to 15. L_on and C_on are the DC blocks with the saturated
devices' reactance, and R_off, L_off and C_off the idle arm, each fitted by least squares over
42, 50 and 58 GHz. Code 0 is full scale, as the steering stage reads it.

The arms are shunt elements at tx and rx, so their admittances add to the diagonal of Y. With
every port at Z0 = 50 ohm and a source of 2 V behind Z0 at ant, the port voltages v solve

    (I + Z0 Y') v = (2, 0, 0),   Y' = Y + diag(0, 1 / Z_arm,tx, 1 / Z_arm,rx)

and S11 = v1 - 1, S21 = v2, S31 = v3. The model solves this by the cofactors of the first row.
Insertion loss and isolation are taken at 50 GHz, and return loss as the worst of the 17 points.

Settling after a sel edge is the later of the newly biased feed reaching 90% of its swing and the
newly idle feed falling below 0.3 V. Each feed is an exponential after a delay, with its own delay
and time constant at every code and for each direction of the edge:

    t_on(code)  = delay_on(code) + tau_on(code) ln 10
    t_off(code) = delay_off(code) + tau_off(code) ln(V_feed(code) / 0.3 V)

V_feed is the level from which the newly idle feed falls, which is the level that the other state
holds at the same code. Each exponential is drawn through the first crossing of 10% of the feed's
swing and the last crossing of the level at which settling is judged (90% of the swing for the
feed that turns on, 0.3 V for the one that turns off). The model therefore reproduces the block
run's own settling whatever the shape of the feed, whether it is charged by the array alone or
pre-charged and then pulled back to the code's level.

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
netlists that the sign-off gives it, so the core is its extraction with the loop estimate of
spice/portis.sp. Its block runs are:

| run | circuit | figures |
|---|---|---|
| lines | portis_lines alone with the pad at ant, ports ant (1), tx (2) and rx (3) at 50 ohm, .sp at 17 points from 42 to 58 GHz | Y at each point |
| arms | steering stage and core, code and sel through 1 kohm, .op and .sp at 42, 50 and 58 GHz at each code and state | Ib(code), R_on(code), L_on, C_on, R_off, L_off, C_off |
| feeds | steering stage and core, one transient at each code from 1 to 15 with sel stepped both ways (200 ps edges) | delay_on, tau_on, delay_off, tau_off and V_feed at each code |
| clamp | steering stage and core, a 50 GHz tone of 3.2 V from 50 ohm into the idle arm's port (peak Vce near 1.9 V), 0.5 ps step and again at 0.25 ps | V_clamp, k |

At full scale the feed run allows 5 ns after each sel edge with a step limit of 20 ps. At code N
both are stretched by 15/N, since fewer array units charge the same feed, and every code is
written on a 5 ps grid. A feed that still moves by more than 1% of its swing over the last fifth
of its window fails the run, so a window too short for a slower feed stops the bench rather than
give a wrong figure. The whole feed run is repeated at half the step limit, and the model is run
again on those figures.

Lloop is read from spice/portis.sp (lloop_tx, lloop_rx). The model reads two files, which the
bench writes into its run folder:

| file | plusarg | each line |
|---|---|---|
| model_params.txt | +params | name, state, code (0 for a figure without code), value |
| model_lines.txt | +lines | frequency, row, column (1 to 3), real and imaginary part of Y |

The model stops with an error on a missing, unknown, repeated or unreadable entry, and on a lines
file that lacks any of the 17 points.

The bench then runs the whole circuit from its transistors in the same command: .sp from 42 to
58 GHz at full scale and at 50 GHz at code 1 in both states, and the transient of the sel edges
at full scale and at code 1 with the feed run's windows and steps, again at half the step. The
model's figures are printed beside the transistors', and il_error_db, the larger difference in
insertion loss of the two states at full scale, is the row model_agreement (at most 0.3 dB).
model_settle_step_change_pct is the largest change of the model's settling at any code between
the two steps.

## Agreement

From the model bench of the sign-off run on a clean clone (`signoff run signoff/portis.toml`, the
run behind the README), model against the whole circuit with the extracted core, the ESD stub in the
lines and the pad at its nominal 61 fF at ant (model / transistors):

| figure | typ | slow | fast |
|---|---|---|---|
| insertion loss, full scale (dB) | 1.932 / 1.931 | 2.043 / 2.043 | 1.868 / 1.867 |
| il_error_db | 0.00059 | 0.00064 | 0.00057 |
| insertion loss at code 1 (dB) | 2.005 / 2.010 | 2.141 / 2.152 | 1.938 / 1.941 |
| isolation, full scale (dB) | 21.93 / 21.93 | 21.17 / 21.18 | 21.78 / 21.78 |
| return loss, 42 to 58 GHz (dB) | 20.71 / 21.10 | 20.93 / 21.38 | 19.83 / 20.15 |
| settling after a sel edge, full scale (ns) | 0.747 / 0.748 | 1.152 / 1.154 | 0.551 / 0.556 |
| settling after a sel edge, code 1 (ns) | 0.722 / 0.723 | 1.122 / 1.124 | 0.528 / 0.531 |
| settling at full scale, at half the step (ns) | 0.747 / 0.748 | 1.152 / 1.154 | 0.551 / 0.556 |
| largest change of the model's settling at half the step (%) | 0.02 | 0.04 | 0.03 |
| breakdown-limited input power, BVceo 1.4 V / 1.6 V (dBm) | 15.48 / 16.06 | 15.47 / 16.06 | 15.50 / 16.09 |
| clamp V_clamp, at 0.5 ps and 0.25 ps (V) | 1.470 / 1.471 | 1.468 / 1.474 | 1.456 / 1.459 |
| peak Vce of the clamp run (V) | 1.81 | 1.75 | 1.84 |

Insertion loss agrees to within 0.001 dB at full scale and 0.012 dB at code 1. The lines are
taken at every band point, so the return loss, which the model gives 0.32 to 0.45 dB low, differs
through the arms, which the model holds as series R, L and C fitted at three frequencies. The model's
settling is up to 5 ps (0.9%) shorter than the transistors' at full scale and at code 1. The
transistors' figure is the first point of the 5 ps grid at which both feeds have settled, while
the model's crossings are interpolated between grid points, and the feed block run itself gives
the whole circuit's settling to within 0.1 ps. The model prints settling at every code
(model_settle_codeN_ns). Settling carries no limit, and the datasheet gives the transistors'
figure.

## Lines changed in a copy

The model takes the lines from their block run alone, so a change inside portis_lines reaches it.
In a copy of the project under /tmp, every resistor of portis_lines (all are in series) was
doubled, which halves the line Q from 20 to 10:

    sed -i -E '/^\.subckt portis_lines/,/^\.ends/ s/^(r[^ ]* +[^ ]+ +[^ ]+ +)\{?([^ }]+)\}?/\1{2*(\2)}/' spice/portis_lines.sp

`signoff sim signoff/portis.toml model --corner typ` was run in the copy before and after the
change, on the extracted core, with the lines of the 34 ohm junction section and 33 ohm throw
lines and the 10.4 pH arm loops:

| figure | lines as drawn | line resistance doubled |
|---|---|---|
| insertion loss, full scale, model (dB) | 1.877 | 2.943 |
| insertion loss, full scale, transistors (dB) | 1.876 | 2.943 |
| il_error_db | 0.00057 | 0.00059 |
| insertion loss at code 1, model / transistors (dB) | 1.952 / 1.958 | 3.018 / 3.023 |
| isolation, model / transistors (dB) | 21.88 / 21.88 | 22.46 / 22.46 |
| return loss, model / transistors (dB) | 18.84 / 19.21 | 19.58 / 19.75 |

The model moves by 1.067 dB with the transistors and stays within 0.001 dB of them.

## The planted arm fault

tests/faults/arm_nx1.patch draws and simulates the arm devices at Nx=1 instead of 10. The sign-off
enters it as a fault on the isolation row. Run once at typ, with the patch applied and the core
drawn and extracted again (`signoff sim signoff/portis.toml sparam --corner typ` and `... model
--corner typ` in a patched copy), with the model that still had the lines built in as one 50 ohm
pi section each:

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

## Breakdown limit

The model's breakdown-limited power holds the idle arm's peak Vce against BVceo only. The idle
emitter-base junction against BVebo is held by the transistor power sweep (doc/power_handling.md),
where it lies 5.1 dB above the BVceo limit at every corner. The model would need the ratio of peak
Veb to collector swing from a clamp run near 20 dBm to give it too, and that run is not made.
