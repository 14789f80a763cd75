# Mode changes

A sel edge moves the route from one throw to the other. The steering stage (spice/portis_steer.sp)
makes before it breaks: the arm that will be biased is enabled at once, and the arm that is to be
released stays biased until a timer of its own has run out. Every change therefore passes
through isolate, with both throws shorted, and the antenna is never shared by the two throws.

| figure, trimmed code, extracted core | typ | slow | fast |
|---|---|---|---|
| both throws 12 dB down before the new route opens (isolate_ns) | 0.28 ns | 0.42 ns | 0.22 ns |
| route made on the rf (settle_ns) | 0.90 ns | 1.14 ns | 0.78 ns |

## Circuit

Each arm has a select line, a release timer, a feed pull-down and a feed pre-charge. The select
lines rise fast and fall late: sel_tx comes from sel through two inverters and sel_rx through one,
each sized so that the newly selected arm's timer is cleared about one gate after the sel crossing
(0.12 to 0.13 ns at typ) while the old arm's timer starts to charge only after a slow edge, which
counts towards its hold. A timer is a capacitor (cap_cmim, 7 by 7 um) charged through a 3 um by
0.2 um PMOS once its arm is deselected and cleared by an 8 um NMOS while it is selected. Its arm's
keep falls when the timer crosses the threshold of the keep inverter (0.62 V at typ). A gate that
sensed the new feed could not prove that the new arm is saturated, since Vbe moves by about 70 mV
between 0 C and 85 C while a gate's threshold moves with vdd, so the release is timed. The timer
charges through a PMOS, not a resistor, so that the hold tracks the PMOS that turns the new arm on
over process, supply and temperature.

Each feed is held low by a 40 um NMOS from hold = !(selected | keep), and the arm's array is
enabled by the inverse of hold, so an arm is enabled only once its pull-down is off, and on release
the pull-down comes on one gate ahead of the enable.

The new arm's feed carries the array's 1 pF bypass, which the array at a low code would charge in
several nanoseconds (about 7 ns at code 1, 1.08 V and 0 C). An 80 um PMOS therefore pulls the new
feed to vdd for a while after its select edge, so that the arm saturates within about 0.4 ns at any
code, and the array then takes the feed to the code's level. The pre-charge is gated by a NOR of
desel (the inverse of the select line) and hold, with a low threshold on hold, so it starts only
once its own pull-down has let go (58 ps after hold passes 0.35 V at typ), and the two never
conduct together. It ends on a one-shot of its own arm, a copy of the release timer that charges
from the edge that selects the arm and is cleared through desel. A change that releases no arm,
as into an isolate mode, still ends the pre-charge, and in the SPDT, where the same edge starts
the other arm's timer, the pre-charge lasts as long as the old arm's hold.

At power-up both timers and both one-shots are held discharged by an RC of rhigh and cap_cmim
(about 8 ns) through NMOS clamps, so that a supply that comes up faster than that passes through
isolate before the deselected arm is released. The steer bench brings vdd up in 1 ns with sel low
and shows both feeds high 3 ns later (powerup_ftx, powerup_frx) and tx released 4.2 / 9.4 / 7.2 ns
after vdd passes half its value (powerup_release_ns, fast / slow / typ, schematic steering stage).
A slower supply comes up in the state that sel asks for, and below about 0.85 V neither arm can
be biased, so the transmitter must stay off until vdd is good (datasheet).

The stage draws no static current in either state beyond leakage (idd of 18 nA at typ, 1.25 nA
at slow and 0.96 uA at fast in the steer bench), since every timer sits at a rail when it has run
out.

### Repairs of the timer, the crowbar and the pre-charge

The first stage cleared each timer with a 1 um NMOS, no faster than its PMOS charged it, so the
new arm's timer was cleared only 0.35 to 0.59 ns after the crossing, about when the old arm's ran
out. Sel pulses of 250 ps to 500 ps then left the new arm's keep missing or a runt, and in a burst
of edges 400 ps apart at typ both enables sat below vdd/2 for 24 ps. Its pre-charge and pull-down
were driven by separate gates, and on every turn-on the 80 um PMOS and the 40 um NMOS conducted
together. The pre-charge ended with the other arm's keep, which a change that releases no arm
would never end. The steer benches (benches/steer.sp and benches/steer_pulse.sp, `signoff sim
signoff/portis.toml steer steer_pulse --corner typ,slow,fast`, schematic steering stage with both
arrays and arms as load, the first stage run through the same benches) give, first stage against
the present one:

| figure | typ | slow | fast |
|---|---|---|---|
| timer charge, tx on / rx on (ns) | 0.553 / 0.504, 0.538 / 0.524 | 0.845 / 0.767, 0.815 / 0.806 | 0.402 / 0.364, 0.405 / 0.381 |
| timer clear, tx on / rx on (ns) | 0.345 / 0.384, 0.125 / 0.120 | 0.531 / 0.591, 0.190 / 0.179 | 0.255 / 0.280, 0.083 / 0.080 |
| charge over clear | 1.60 / 1.31, 4.30 / 4.38 | 1.59 / 1.30, 4.30 / 4.51 | 1.58 / 1.30, 4.91 / 4.76 |
| pre-charge and pull-down on together (ps) | 130 / 124, 0 / 0 | 174 / 164, 0 / 0 | 114 / 110, 0 / 0 |
| pre-charge length (ns) | 0.552 / 0.457, 0.502 / 0.489 | 0.862 / 0.715, 0.759 / 0.755 | 0.391 / 0.322, 0.380 / 0.356 |
| hold, sel crossing to released feed below 0.3 V (ns) | 0.726, 0.720 | 1.141, 1.120 | 0.515, 0.527 |

The overlap counts the time during which the pre-charge gate is more than 0.35 V below vdd while
the same feed's pull-down gate is above 0.35 V, so it reads longer than a count at mid-rail. In
the pulse cases of steer_pulse (code 1, sel pulses high and low of 100 ps, 250 ps, 500 ps and
1 ns, and bursts of five edges 150 ps, 400 ps and 1 ns apart) no enable of the present stage ever
fell below vdd/2 together with the other, and every enable pulse had a full keep. In the 400 ps
bursts at typ a reselected arm's keep dips to about 0.82 V as its timer runs out, with no effect on
hold or enable, and at fast a 100 ps pulse now passes and leaves a short keep of 0.24 to 0.32 ns.

The repairs cost the sel pin about 27 um of gate (3 um before), raise the leakage of the stage
(18 nA against 10 nA at typ), and add 0.2 to 0.5 pC to the charge that a sel edge draws from the
supply, because the larger select drivers and the two one-shots switch with it while the crowbar
is gone.

## Bench

The system bench (benches/portis_bench.py) runs the trim search at the sort condition and then,
with the code held on the pins, two tone transients through a rising and a falling sel edge (1 ns
and 4 ns, 7 ns in all), each at 1 ps and 0.5 ps:

- a 50 GHz tone from 50 ohm on ant, tx and rx in 50 ohm, for the routes and the settling;
- the same tone on tx, ant and rx in 50 ohm, for the isolation between the throws.

sel is driven through 1 kohm from a smooth source with 200 ps edges, because a PWL source set a
breakpoint at which the 0.5 ps run stopped (doc/failures.md). The tone's amplitude is taken over
each cycle (figures.envelope). After each edge, insertion loss has settled once it stays within
0.1 dB of its mean over the last 0.5 ns before the next edge, isolation once it stays at 12 dB or
more, and the routing margin once it stays at 9 dB or more, each timed from the sel crossing at
the pin. settle_ns is the slowest of the three over both edges. isolate_ns is the shorter time,
over the edges, from the moment after which the new idle throw stays 12 dB or more down to the
moment after which the new route stays open, so it is the isolate state seen on the rf and is
negative where both throws were open. throw_isolation_db is the rx
amplitude below the tone's incident wave at its worst cycle of the whole run. arm_hold_ns is the
shorter time, over the two edges, for which both arms carry at least half their base current,
from the base currents of the arm devices averaged over tone cycles. The worse figure of the two
steps counts. `make transitions` runs the same transients at codes 1 and 15 without the search
(bench transition).

## Results

Whole circuit with the extracted core, the ESD stub in the lines and the pad at 61 fF at ant, from
the system bench of the sign-off run on a clean clone (`signoff run signoff/portis.toml`), trimmed
code from the search, worse of 1 ps and 0.5 ps:

| figure | typ | slow | fast |
|---|---|---|---|
| trimmed code | 3 | 12 | 2 |
| throw_isolation_db (own row, at least 12 dB) | 19.45 | 19.42 | 19.31 |
| route_margin_db in the three route windows | 16.84 | 16.37 | 17.47 |
| il_settle_ns | 0.90 | 1.14 | 0.78 |
| iso_settle_ns | 0.40 | 0.64 | 0.28 |
| margin_settle_ns | 0.70 | 1.10 | 0.54 |
| settle_ns (goal under 1 ns) | 0.90 | 1.14 | 0.78 |
| isolate_ns | 0.28 | 0.42 | 0.22 |
| arm_hold_ns | 0.38 | 0.60 | 0.28 |
| edge_peak_ma, supply current above its level before the edge | 10.96 | 7.28 | 14.70 |
| edge_charge_pc, over 2 ns from the edge | 2.96 | 2.84 | 3.23 |

The isolation between the throws never dips during a change: it rises from about 19 dB, with one
throw shorted, to about 33 dB while both are shorted, and returns to about 19 dB once the old arm
is released. The settling figures moved by at most 0.5 ps between the steps, and the throws'
isolation by at most 0.08 dB (fast, 19.38 dB at 1 ps and 19.31 dB at 0.5 ps).

The goal of settling under 1 ns is met at typ and fast and missed at slow by 0.14 ns. The slow
corner's figure is the hold, which must cover the turn-on at the fast corner with the same
timer, plus the release of the old arm's feed and stored charge (about 0.35 ns at slow). Three
sizings were tried on the whole circuit with the extracted core and the tone on ant, at code 15
unless stated (decks outside the project, read from the rf envelope at 1 ps):

| attempt | timer | pre-charge, pull-down | route made after the sel crossing, typ / slow / fast |
|---|---|---|---|
| 1 | 1.6 kohm rppd into 73 fF | 40 um, 10 um | 1.15 / 1.8 (code 1) / 0.85 ns |
| 2 | 1 um by 0.2 um PMOS into 73 fF | 80 um, 20 um | 1.35 / over 1.35 / 0.6 ns |
| 3 | 3 um by 0.2 um PMOS into 73 fF, larger sel buffers | 80 um, 40 um | 0.96 / 1.18 / 0.82 ns (system bench) |
| 4 | as 3, cleared by an 8 um NMOS from skewed select lines, pre-charge gated by the pull-down | 80 um, 40 um | 0.90 / 1.14 / 0.78 ns (system bench) |

In attempt 1 the hold followed the resistor's corner while the turn-on followed the PMOS, and in
attempt 2 the timer was too slow at every corner. The first cut before them, with a 2.6 kohm timer
and a 10 um pre-charge, made the route 1.15 ns after the crossing at typ and code 1.

The fourth row is the repaired stage (Circuit). Its faster clear and the pull-down that no longer
fights the pre-charge take 0.04 to 0.06 ns off settling at every corner and lengthen isolate by
0.06 to 0.08 ns. A shorter timer would bring slow under 1 ns only by taking the hold at fast under
about 0.15 ns, which leaves too little margin for mismatch and for the crossings, so the goal stays
missed at slow with 1.14 ns.

## Sel pulses and back-to-back edges

The bench pulses of signoff/portis.toml (`make pulses`) runs the search and then, at the trimmed
code, a 50 GHz tone from ant and from tx through each of these sel cases, at 1 ps and 0.5 ps:
pulses high of 100 ps, 250 ps, 500 ps and 1 ns, and runs of three edges (rise, fall, rise) 150 ps,
400 ps and 1 ns apart. The first edge is at 1 ns, and each run ends 2.5 ns after its last edge.
Edges are 50 ps from 10% to 90% where the edges are 400 ps apart or less, because 200 ps edges
would not reach the rails in a 100 ps pulse, and 200 ps otherwise, as in the system bench. For each case it prints the throws' isolation at every cycle from the tone on tx,
the routing margin over the last nanosecond from the tone on ant, and the least base current of
the better-biased arm over every cycle from 0.2 ns before the first edge (held_floor_ua). The
system bench runs the 250 ps pulse at every corner in CI, the case nearest the release timer
(0.54 / 0.82 / 0.41 ns of charge at typ / slow / fast in the steer bench), and its rows
pulse_isolation (at least 12 dB) and pulse_route (at least 9 dB) hold it.

`make pulses`, extracted core, worse of the two steps (throw isolation and routing margin, dB):

| case | typ (code 3) | slow (code 12) | fast (code 2) |
|---|---|---|---|
| pulse 100 ps | 19.44, 16.76 | 19.42, 16.45 | 19.46, 17.43 |
| pulse 250 ps | 19.41, 16.76 | 19.42, 16.44 | 19.74, 17.54 |
| pulse 500 ps | 19.45, 17.02 | 19.42, 16.52 | 19.83, 17.58 |
| pulse 1 ns | 19.45, 17.02 | 19.42, 16.53 | 19.83, 17.57 |
| edges 150 ps apart | 19.48, 16.96 | 19.42, 16.49 | 19.75, 17.55 |
| edges 400 ps apart | 19.48, 16.97 | 19.42, 16.49 | 19.74, 17.55 |
| edges 1 ns apart | 19.45, 17.04 | 19.42, 16.53 | 19.83, 17.59 |

The throws stay at least 19.4 dB apart at every cycle of every case, and every case ends on the
route that sel asks for with at least 16.4 dB of margin. The least base current of the
better-biased arm lies between 21 and 40 uA at typ and slow and between 58 and 79 uA at fast in
five of the seven cases. In the 500 ps pulse and the 400 ps edges at fast it reaches 0.7 uA and
-10.8 uA for one or two cycles, as the pre-charge of the newly selected rx arm ends while the tx
arm is being released. In those cycles rx stays about 19 dB below the tone (0.009 V against 0.080 V
on tx in the 500 ps pulse), so the rx arm is still saturated on its stored charge. As at the
crossings, base current is a poor probe of saturation just after the pre-charge, and the rf
figures are the ones to read. The pulses run used a first form of this probe, the time with both
arms under a tenth of their largest base current, which the pre-charge peak made meaningless; the
floor above was computed from the same waveforms by benches/figures.py held_floor. The run took
31 minutes with the three corners side by side.

## Codes 1 and 15

These runs were made on the steering stage before the repairs of its timer, crowbar and
pre-charge, and on the lines before the ESD stub and the pad, and have not been repeated since.

`make transitions` (bench transition of signoff/portis.toml, extracted core, worse of 1 ps and
0.5 ps, both edges at each code):

| corner, code | throw_isolation_db | route_margin_db | il / iso / margin settle (ns) | isolate_ns | arm_hold_ns |
|---|---|---|---|---|---|
| typ, 1 | 16.84 | 14.69 | 1.84 / 0.44 / 0.70 | 0.18 | 0.34 |
| slow, 1 | 14.43 | 12.50 | 2.30 / 0.70 / 1.06 | -0.02 | 0.54 |
| fast, 1 | 18.25 | 16.15 | 1.32 / 0.32 / 0.50 | 0.14 | 0.22 |
| typ, 15 | 20.68 | 18.40 | 0.78 / 0.44 / 0.74 | 0.24 | 0.34 |
| slow, 15 | 18.88 | 16.62 | 1.20 / 0.68 / 1.12 | 0.34 | 0.54 |
| fast, 15 | 19.89 | 19.04 | 0.62 / 0.32 / 0.56 | 0.18 | 0.22 |

The throws stay at least 14.4 dB apart through every change at both codes, so the row of 12 dB
holds there too. At code 1 the settling of insertion loss is long (up to 2.3 ns at slow),
because the pre-charged feed decays to the weak code's level through one array unit and the loss
follows it by more than 0.1 dB. At code 1 and slow the steady isolation of the weakly driven arm
is only about 14 dB, so the new idle throw passes 12 dB about when the old route opens and
isolate_ns reads -0.02 ns, while the isolation between the throws never falls below 14.4 dB.

## Crossings

These runs too predate the repairs and the antenna port. With the present design the steer and
steer_pulse benches were run at every crossing (doc/crossings.md), the system bench was not.

The system bench (and the steer bench) at the crossings of benches/crossings.toml, `make -j3
crossings CROSSINGS_BENCHES="system steer" CROSSINGS_DIR=build/crossings_system`, extracted core,
worse of 1 ps and 0.5 ps:

| crossing | search code | throw_isolation_db | route_margin_db | settle_ns | isolate_ns | arm_hold_ns |
|---|---|---|---|---|---|---|
| typical, cold, low supply | 3 | 18.34 | 15.92 | 1.28 | 0.24 | -0.52 |
| fast, hot, low supply | 2 | 18.19 | 15.85 | 1.30 | 0.18 | 0.32 |
| slow, hot, low supply | 12 | 19.04 | 16.18 | 1.22 | 0.36 | 0.54 |
| slow MOS, fast passives | 2 | 17.73 | 15.57 | 1.74 | 0.28 | -0.94 |
| fast MOS, slow passives | 11 | 20.17 | 17.84 | 0.64 | 0.18 | 0.26 |

Every crossing holds the isolation between the throws above 17.7 dB through both changes and
stays in isolate on the rf for at least 0.18 ns. arm_hold_ns is negative at two crossings where
the held code is low (2 and 3 at low supply and cold or slow MOS): when the pre-charge ends, the
new arm's base current dips below half its final value for a few hundred picoseconds while its
stored charge keeps it saturated (its throw stays about 19 dB down), so base current is a poor
probe of saturation at low codes and the rf figure isolate_ns is the one to read. Settling
exceeds 1 ns at four crossings, set by the insertion loss following the decay of the
pre-charged feed at the low codes. The steer bench found no steering error (truth_errors 0) at
any crossing.
