# Design failures

Each failure met while building PORTIS, with its cause and fix.

## Search read one code high at a 25 MHz clock

At typical the search returned code 4 where the exhaustive sweep of the replica gave 3 (trim bench, 40 ns clock period). The replica base is fed through 40 kohm into a saturated device, whose stored charge takes tens of nanoseconds to settle after a code step, so the comparator judged code 3 before the collector had fallen. The sort clock was first lowered to 10 MHz at 50% duty (50 ns of settling before each decision), which still left held-out mismatch samples one code off the sweep, and then set to 2 MHz with a 20 ns low phase at the end of each period (480 ns of settling, doc/trim.md).

## Tone transient stopped in the saturated arm

The system bench stopped with 'timestep too small' in the biased arm's npn13G2 a few picoseconds into a tone window. With gear integration it failed at every step limit tried (1 ps to 20 ps), and with trap it failed at typical, slow and fast once the tone was ramped in, both after the search in the same session and alone. Of the options tried on the typical deck (gmin, rshunt, xmu, reltol, abstol with chgtol, itl4), only gmin raised from 1e-12 to 1e-10 ran through. The tone transient now runs with trap and gmin at 1e-10, in a second ngspice run with the searched code held on the code pins as it is after sort. The search itself still runs in the whole circuit through d_cosim.

## Trim at the slow corner is steep in test current

At 1.2 V and 27 C on a slow die the replica leaves saturation gradually, and the trimmed code moves from 12 to beyond 15 (nosat) when the test current rises by 10% (replica sweep, iref of 100, 110 and 120 uA). The base current of the replica rises by only 1.6 times from code 4 to code 15, because the array carries about 30% of the feed drop at full scale, while forward gain falls by about 1.5 times from typical to slow. The test current stays at 2.8 mA (iref of 100 uA), which puts the slow die at code 12. A slow die with a high mismatch draw can therefore reach nosat, which still leaves it at full scale.

## Comparisons in ngspice control lines

An ngspice control line with '>' is read as an output redirect, so a comparison written that way silently produced files and no value. The benches use 'gt'.

## rppd vmax warnings during the operating point

The rppd instances print 'V(i2,c) voltage is greater than specified by vmax' in the sparam, power and trim logs (25 lines in sparam and 36 in trim at typical) and in the steer log at fast. The kit's res_rppd card leaves vmax at the r3_cmc default of 9.9e9 V, and the model tests it on every evaluation, so each line marks one Newton iterate with a node near 1e10 V. The warning names the resistor terminal on the high-impedance side, which is a base of the arm that is off (xarm_rx.xrb1 to xrb3 with sel high) or a code pin that drives only gates (the benches' 1 kohm input resistors).

No node of the circuit reaches such a voltage. Each operating point in these benches, including the one at the start of a transient, first tries plain Newton iteration from zero for 100 iterations, does not converge, and is then solved by dynamic gmin stepping. Every warning comes from that first attempt. The lines appear before 'Starting dynamic gmin stepping' in a log that merges stdout and stderr. With `option noopiter` after each reset, which skips the attempt, no warning is printed and each operating point takes exactly 100 fewer iterations. With itl1 raised to 200 or 1000 the attempt still fails and prints no further warnings, so they come from early iterates. ngspice raises any itl1 below 100 to 100, so the iterate cannot be narrowed further.

The operating point that gmin stepping reaches is sane. The values below are from the schematic at typical with full-scale code. They come from the netlist that `signoff sim signoff/portis.toml sparam --corner typ` writes (build/signoff/portis.sim.sparam/spec/sparam/typ/run.sp), with its control section replaced by an `op` in each sel state followed by `rusage totiter`, run with `ngspice -b` on one thread.

| node or count | sel low | sel high |
|---|---|---|
| ftx | 56 nV | 1.118 V |
| frx | 1.118 V | 56 nV |
| tx arm bases (b1 to b3) | 56 nV | 0.912 V |
| rx arm bases (b1 to b3) | 0.912 V | 56 nV |
| gtx_n3 | 1.200 V | 0.3 uV |
| grx_n3 | 0.3 uV | 1.200 V |
| supply current | 606.9 uA | 606.9 uA |
| iterations | 318 | 212 |
| iterations with noopiter | 218 | 112 |

The failed attempt does not change the results. The same sparam deck run with and without noopiter writes S-parameters that differ by at most 1e-11, the last written digit, and equal idle arm figures. The trim search deck (build/signoff/portis.sim.trim/spec/trim/typ/bench.sp after `signoff sim signoff/portis.toml trim --corner typ`) prints 36 warnings as written and none with noopiter. Its figures agree except for the analog extremes of the search transient (vth_max of 0.38750 V against 0.38758 V), which move slightly because gmin stepping then starts from another point.

The design was not changed. A vmax line in these logs only means that the direct Newton attempt failed, and the figures are judged as usual.

## S-parameter figures read from the imaginary part

With wr_vecnames, ngspice 45 writes each complex vector's name over both its real and its imaginary column. The reader of benches/figures.py mapped names to columns, so the second column of each pair (the imaginary part) replaced the first, and every S-parameter was read as its imaginary part alone. At typical with full-scale code the printed figures were 1.50 dB of insertion loss, 23.5 dB of isolation and 11.1 dB of return loss, where |S| gives 1.475, 23.37 and 10.41 dB. The reader now pairs two equal adjacent names into one complex column and fails on a name that appears once where a pair is expected. tests/test_sparam_reader.py has ngspice simulate an attenuator with a series capacitor (tests/cases/attenuator_two_port.sp) and compares magnitude and phase with the closed form, which the old reader fails.

## DC blocks simulated as ideal capacitors

The arms' DC blocks were cap_cmim, which the kit models as an ideal capacitor with 55 mohm in series. At 50 GHz the capacitor's plate and feed inductance (about 23 pH at 26 by 26 um, series resonance near 33 GHz) and its substrate network matter. With the kit's RF model cap_rfcmim in place of the blocks, the return-loss row kept only 0.08 dB at slow. The blocks are now cap_rfcmim of 10 by 10 um (0.15 pF), sized with the arm loop for series resonance near 50 GHz, and drawn with the guard ring that makes Magic extract them as cap_rfcmim (doc/rf.md).

## Code 0 left the switch unbiased

The steering stage enabled an arm's array from the code bits alone, so with code 0 the selected arm had neither its array nor its pull-down, and its feed floated near 0.39 V. At typical the switch then gave 4.3 dB of loss and 4.4 dB of isolation, so an unsorted die or code pins that come up at zero would pass transmit power to the receive throw. The steering stage now reads code 0 as full scale (a NOR4 of the code bits into one OAI21 per bit and arm), and the sparam bench runs code 0 in both states, which the routing_code0 row of signoff/portis.toml holds at 9 dB of margin.

## Idle arm over the line's end capacitance

One pi section of each line holds 64 fF at its throw, and the idle arm must fit in it. The schematic core gives 55.7 fF at slow with the 7.2 pH loop, but the extracted core of the first drawing gave 110 fF, because the rf bus over a full plane stack and the collector straps over the emitter planes added about 17 fF on each throw and 13 fF on each collector. Three recorded layout changes brought it to 91.3 fF at slow (doc/layout.md), and with no wiring at all the blocks and devices alone extract to 79 fF, so the limit is not reached with three npn13G2 of Nx = 10 and 10 um blocks. The throw-end capacitor of the lines was removed, which keeps return loss at 9.58 dB at slow on the extracted core (doc/rf.md), and the own rows idle_arm_tx and idle_arm_rx stay unmet in signoff/pending.

## Zero-valued line-end capacitor slowed the search transient

With the throw-end capacitor set to cline less coff, a coff equal to cline left a capacitor of 0 F at each throw. The first 600 ns of the trim search transient at slow then took 23,049 time points, against 12,030 with the capacitor removed and 7,181 with the former 24 fF (one mismatch sample's deck run alone with `ngspice -b` on one thread). The capacitors are now removed from spice/portis_lines.sp.

## Base-current probes on the extracted core

The trim benches summed the arm base currents through device probes named by the schematic hierarchy (@q.xdut.xcore.xarm_tx.xq1.qnpn13g2[ib]). Once the core was simulated extracted, its devices are flat and renumbered, and every trim_mc run at the crossings stopped with 'no such device'. The benches now find every npn13G2 under portis_core in the netlist that they include (benches/netlist.py, tests/test_netlist.py) and sum all six base currents, which equals the biased arm's because the idle arm's bases sit at vss.

## Extracted core lost selft=0

The arm devices carry selft=0 in spice/portis_arm.sp, because the self-heating node of the kit's npn13G2 returns NaN at zero bias. The extracted netlist carries only what is drawn, so its six npn13G2 came back with the kit's default of selft=1. At the slow, hot, low-supply crossing the trim bench's operating point with the code held (85 C) then failed with 'timestep too small' in an idle arm device, and every node read NaN. The netlist that the sign-off simulates is now the extraction with selft=0 put back on each npn13G2 (layout/selft.py, `make extract`, the extracted key of the core in signoff/portis.toml), and the same operating point converges.

## Model clamp run stopped at its first time point

The model bench's clamp run (a 50 GHz tone into the idle arm of the steering stage and core) ran its transient with a print step equal to its 0.5 ps step limit. With the planted fault of Nx=1 arm devices (tests/faults/arm_nx1.patch), each biased device carries about 160 uA of base current, and the run stopped with 'timestep too small; initial timepoint' in a biased device at every integration method and gmin tried, with the tone at zero as well. The same deck with a print step of 10 ps and the same 0.5 ps step limit ran through, since ngspice sizes its first step from the print step. The clamp run now prints at 10 ps with the step limit unchanged, and the bench resamples the waveform onto a 0.5 ps grid itself (figures.resample, tests/test_model_readers.py). The nominal core gives the same clamp voltage either way (1.0119 V at typ). With Nx=1 devices the run at 0.5 ps now goes through, while the check at 0.25 ps still stops at the first time point, so the fault's model figures in doc/model.md come from a run without the half-step clamp. The planted fault is judged on isolation, which the S-parameters give without a transient.

## Model bench fit of the feed time constants

The rise of each arm's feed after a sel edge is not one exponential. The model's settling at full scale, built from the delay and time constant fitted between 10% and 63% of the swing and scaled to other codes by the base-current ratio, was 14 to 19% longer than the transistors' 90% settling, and 20 to 25% short at code 3. The model now takes a feed run at every code and fits each feed through its 10% point and the last crossing of its settling level, which brings it within 4 ps of the transistors at full scale and at code 1 (doc/model.md).

## Saturated arm drifts in transient

In ngspice's transient a saturated npn13G2 fed through 1 kohm leaves its DC operating point with no signal, and by more at finer steps. At the slow corner one arm device biased from 1.0 V through 1 kohm sits at 0.909 V on its base at DC, settles at 0.873 V at 0.5 ps and 0.858 V at 0.25 ps, and stops with 'timestep too small' at 0.1 ps. With the quasi-saturation parameter gamm of the kit's card set to zero in a copy of the card, the transient holds the DC point at every step, so the drift comes from the transient treatment of the card's epitaxial charge, and no step gives the physical value (doc/power_handling.md). Transient isolation moves with the biased arm's resistance. The RF rows are therefore judged on .sp, which has no step, and every transient figure of a saturated arm is given at its step and at half of it: the system bench's routing margin at 1 ps and 0.5 ps (the worse counts), the model bench's feed and clamp runs, the power bench, and the power sweep.

## Both arms released through every sel edge

The steering stage released the old arm within 50 ps of a sel edge and turned the new one on through its 1 pF feed bypass, charged by the array at the held code (about 1.2 ns of time constant at the typical trimmed code). For about 1.5 ns neither arm was biased, ant reached both throws at about -4.4 dB and tx saw rx at about -6 dB. The stage now makes before it breaks: the new arm is enabled at once and its feed is pulled to vdd by a pre-charge PMOS while the old arm is held, and the old arm is released by a timer from kit devices (doc/transitions.md).

## First make-before-break timer tracked the resistor

The first release timer charged 73 fF through 2.6 kohm of rppd, and the feed pre-charge was a 10 um PMOS. The new arm then saturated about 0.65 ns after the sel crossing at typ and the route was made only after about 1.15 ns, and the hold tracked the resistor's corner while the turn-on tracked the PMOS. The timer now charges its capacitor through a PMOS (3 um by 0.2 um), so that the hold tracks the pre-charge device over process, supply and temperature, and the pre-charge PMOS is 80 um with a 40 um feed pull-down (doc/transitions.md).

## Tone run stopped at the half step on the sel breakpoint

With sel driven by a PWL source, the tone transient at 0.5 ps stopped with 'timestep too small' in a device of the held arm at the end of the sel ramp (1.2 ns) at the slow corner, while the run at 1 ps went through. The tone benches now drive sel from a smooth source (two tanh edges of 200 ps from 10% to 90%), which sets no breakpoint, and the same deck then ran through at 0.5 ps.

## Base-current probe kicked by the control edges

The first measure of how long both arms carry base current through a change read -1.9 ns at slow, while the waveform showed the old arm holding for about 0.6 ns after the new one was on. The 50 GHz tone and the gate edges couple into the bases, so single tone cycles of base current jumped by tens of microamperes around each edge. The figure (arm_hold_ns) now averages the base current over each tone cycle and then over five cycles, and takes the moment after which each arm stays past half its level. At low held codes it still reads negative (-0.52 ns and -0.94 ns at two crossings), because the new arm's base current dips below half its final value when the pre-charge ends while the arm's stored charge keeps it saturated. The isolate state is therefore also read on the rf (isolate_ns, doc/transitions.md), which is positive at every corner and crossing at the trimmed code.

## 34 ohm lines no longer held the slow arm

The throw lines were first chosen at 34 ohm with the 7.2 pH loop estimate, where the throw end (93.6 fF) held the idle arm at every corner (91.3 fF at slow). With the loop estimate at 10.4 pH the idle arm at slow became 94.0 fF, and throw_end_tx and throw_end_rx failed by 0.37 fF. The lines are now 33 ohm (96.5 fF), with a 34 ohm junction section (doc/rf.md).

## Band figure failed the whole bench when the rows missed at 50 GHz

The sparam post script raised an error where the rows were not all met at 50 GHz, so under the planted line-end fault every row of the bench came out as not measured, not as missed. The band is now left out of the printed figures where there is none, with a note, and the other figures are printed, so the fault is caught as a missed return-loss row.

## Trim search stopped on one mismatch draw

In the sign-off's trim_mc at slow, sample 16 stopped with 'timestep too small' at 2.0002 us, just after the clock edge that steps the code, in a device of the biased rx arm (gear integration, default gmin), which voided the sample and failed the yield row. The same deck, rerun by hand, stopped at the same point. With trap integration and gmin at 1e-10, as the tone runs already use, and separately with gear at a 1 ns step limit in place of 2 ns, it ran through, and both gave code 11 and the same insertion loss (1.9716 dB trimmed, 1.9671 dB at full scale). The first fix, trap and gmin at 1e-10 at the same 2 ns step limit, stopped the search of the nominal slow corner in the system bench at 1.00017 us, again just after a code step in the biased arm. With trap, gmin at 1e-10 and a 1 ns step limit both decks ran through, to code 12 at the nominal slow corner and code 11 on sample 16, and each search took under a minute where gear took several. The search now runs so. This is the stop of R24 (doc/trim.md); its cause is the integration of the saturated arm across the code step, not the circuit.

## A pad at ant that the macro did not give up

With the kit's 80 um bond pad (61 fF to substrate, extracted by Magic) at ant and the lines as
they were, insertion loss rose to 3.16 / 3.33 / 3.04 dB (typ / slow / fast, pad 15% either side,
extracted core), past the specification's 3.0 dB, and return loss fell under 5 dB. The pad sits
straight on the 50 ohm port. The antenna end of the junction section now gives up the pad's nominal
capacitance (cpad), which brings return loss back to 17.3 dB or more with the pad 15% off (doc/rf.md).

## Release timer cleared no faster than it charged

The steering stage cleared each release timer with a 1 um NMOS, so the new arm's timer was not
clear until about when the old arm's ran out. Sel pulses of 250 to 500 ps left the new arm's keep
missing or a runt, and a burst of edges 400 ps apart at typ brought both enables below vdd/2 for
24 ps. The same stage turned on each feed's 80 um pre-charge while its 40 um pull-down was still on.
An 8 um clearing NMOS behind select lines that rise fast and fall late, and a pre-charge gated by the
pull-down's own gate, removed both (doc/transitions.md).

## Pre-charge one-shot that fired on the released arm

A first one-shot for each feed's pre-charge was cleared from a line other than the one that closes
the pre-charge gate. On deselection the one-shot re-armed before the gate had closed, and the
released arm got a pre-charge pulse. The one-shot is now cleared through desel, the same line that
closes the gate first.

## Both arms judged released by their base current

The first probe of the sel-pulse bench counted the time with both arms under a tenth of their
largest cycle-averaged base current. The largest value is the pre-charge peak (about 0.85 mA at
typ, against 40 to 50 uA of a saturated arm in transient), so the probe read up to 2.1 ns of both
arms released at fast while rx stayed 19 dB below the tone, and it also counted the bases' kick as
the tone ramps in. The bench now prints the least base current of the better-biased arm from 0.2 ns
before the first edge, and the rows judge the pulse on the rf (doc/transitions.md).

## Pulse counts read as zero

The steer_pulse deck counted keep and enable pulses as the mean of a crossing vector times its
length, which can fall a few ulp short of a whole number, so a loop up to that count skipped the
only pulse, and at fast MOS with slow passives every count read 0. The counts are rounded to whole
numbers.

## A powered circuit started from initial conditions

The human-body pulse bench first started every run from a charged 100 pF (uic). With vdd at 1.2 V
that start alone, with no pulse, took sel to -0.42 V and put 1.6 V across a gate, because the
kit's PSP and r3_cmc devices take no initial condition on their internal nodes. The powered runs
now start from their operating point and charge the network through a smooth step of the test
voltage, which the bench checks against the charged-capacitor form (doc/esd.md).
