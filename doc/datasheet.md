# PORTIS datasheet

PORTIS is a single-pole double-throw switch for the antenna port of a 50 GHz transceiver in IHP
SG13G2. The antenna (ant) reaches a T-junction through a quarter-wave junction section of 33 ohm,
and two quarter-wave lines of 33 ohm leave the junction, with a shorted quarter-wave stub of 85 ohm
from the junction to vss as the ports' ESD path. Each line ends at a throw (tx, rx) with a
shunt arm of three npn13G2 devices (Nx = 10) to ground. The arm of the throw that is not in use is
driven into saturation and shorts its throw. Its quarter-wave line turns that short into an open
at the junction, so the signal passes along the other line. The arm at the throw in use has its
base held low and loads the throw only with its off capacitance, which the end of its 33 ohm line
holds. A change of sel makes before it breaks, so the two throws are never joined.

Each arm device reaches its throw through its own MIM DC block (0.15 pF, cap_rfcmim) and takes
its base current through its own 1 kohm rppd feed from a 4-bit binary-weighted PMOS array in
triode. The array code sets the base drive. It is found once at wafer sort by a
successive-approximation search on a replica of one arm device, with a StrongARM comparator,
and is then held on static pins. The search finds the least drive that keeps the replica
saturated at a test current tied to the arm's rated RF current.

The macro contains the core (both arms and both arrays, drawn and extracted), the steering stage,
the replica, the comparator and the two lines. The lines are a lumped model of thin-film line
with Q = 20 and are not drawn. The SAR is synthesisable SystemVerilog, placed on chip beside the
macro. The sort program starts it and reads its result.

![core layout](portis_core_layout.png)

## Pins

| pin | type | function |
|---|---|---|
| ant | RF | antenna port, 50 ohm, placed directly on its pad; the macro gives up the pad's nominal capacitance cpad (see Antenna port); held at vss at DC through the ESD stub |
| tx, rx | RF | throws, 50 ohm, held at vss at DC through the lines and the ESD stub |
| vdd, vss | supply | bias supply, 1.2 V nominal |
| sel | digital in | 0 routes ant to tx, 1 routes ant to rx |
| code3 to code0 | digital in | base drive code, static after sort; 0 is read as 15 |
| trim_en | digital in | 1 powers the replica and the comparator for the sort trim, 0 in use |
| clk | digital in | comparator clock at sort |
| iref | analog in | reference current sunk at sort, 100 uA |
| sat | digital out | comparator output at sort, 1 where the replica is saturated. It drives one on-chip logic input (the SAR's) over a short route and must be buffered before it reaches a pad or a tester |

| sel | biased arm | signal path | throw in use |
|---|---|---|---|
| 0 | rx | ant to tx | tx |
| 1 | tx | ant to rx | rx |

## Antenna port

ant is placed directly on the chip's pad, with no wiring between them. The antenna end of the
junction section gives up the pad's nominal capacitance to substrate, set by the parameter cpad
of portis (default 61 fF, the kit's 80 um bond pad of TopMetal2 over TopMetal1 and Metal5 rings as
its generator draws it, extracted by Magic). cpad may be set from 0 to 96 fF, and the rows of
Results hold with the real pad within 15% of cpad, that is within 14.4 fF at 96 fF (`make
pad-sweep`, doc/rf.md). Past 96.5 fF the section has nothing left to give up.

The ESD path of ant, tx and rx is a shorted quarter-wave stub of 85 ohm at the T-junction inside
the macro, an open at 50 GHz and a short at DC: 1.6 ohm from ant to vss with the lines at the DC
resistance of their TopMetal2 (dc_path bench). It takes 0.08 dB of the through path's power at
50 GHz (stub_loss_db of the sparam bench). The chip needs no ESD diode at ant, and must not add one:
the kit's 2 kV diodes add about 30 fF each and conduct near 0.7 V below vss or above vdd, which
the 50 ohm port reaches at about 7 dBm of available power, so they would clip the swing 8 dB
below the rated 14.8 dBm (1.74 V of peak). The human-body pulse into ant is recorded in doc/esd.md.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | 0 | 27 | 85 | C |
| frequency band | 42 | 50 | 58 | GHz |
| source and load impedance | | 50 | | ohm |
| iref at sort | | 100 | | uA |
| clk at sort: period, low phase at the end of each period | 500, 20 | | | ns |
| available input power, through path | | | see Power handling | dBm |
| transmitter power while vdd is below 1.08 V, at power-up | | | off | |

## Results

The three corners are typ (tt, 1.2 V, 27 C), slow (ss MOS with wcs passives and HBT, 1.08 V,
0 C) and fast (ff with bcs, 1.32 V, 85 C). "Extracted" means that the core comes from its drawn
layout, extracted by Magic with capacitance and with the 10.4 pH loop estimate of each arm in
series, while the steering stage, replica, comparator and lines are simulated from their SPICE
netlists. "Model" means the real-number model on block figures of that extracted core
(doc/model.md). The runs are the benches of `signoff run signoff/portis.toml` named in the last
column, from the run of .ci/run on a clean clone, except core_ron, which is in
signoff/portis_core.toml, and the power sweep, which is `make power-sweep` outside CI. The RF
benches place the pad at ant outside the macro, the S-parameter bench at the macro's cpad (61 fF)
and 15% either side, the others at cpad. "Metal estimate" means that the lines have the DC
resistance of the TopMetal2 strips that would draw them.

| figure (limit) | typ | slow | fast | source | run |
|---|---|---|---|---|---|
| insertion loss at 50 GHz, worse state and pad, full scale (at most 3.0 dB) | 1.97 dB | 2.10 dB | 1.90 dB | extracted | sparam |
| isolation at 50 GHz, worse state and pad, full scale (at least 12 dB) | 21.9 dB | 21.2 dB | 21.8 dB | extracted | sparam |
| antenna return loss, 42 to 58 GHz, pad within 15% of cpad (at least 8 dB, held at 12 dB) | 17.67 dB | 17.34 dB | 17.30 dB | extracted | sparam |
| antenna return loss, 42 to 58 GHz, pad at cpad | 21.10 dB | 21.38 dB | 20.15 dB | extracted | sparam |
| band in which all three rows above are met, every pad | 34.0 to 60.0 GHz | 34.0 to 59.5 GHz | 35.0 to 60.5 GHz | extracted | sparam |
| routing margin, selected over idle throw (at least 9 dB) | 20.0 dB | 19.1 dB | 19.9 dB | extracted | sparam |
| loss of the ESD stub at 50 GHz (goal at most 0.1 dB) | 0.077 dB | 0.079 dB | 0.077 dB | extracted | sparam |
| ant to vss at DC, vdd off (at most 5 ohm) | 1.63 ohm | 1.63 ohm | 1.63 ohm | metal estimate | dc_path |
| routing margin, whole circuit after trim, worse of 1 ps and 0.5 ps (at least 9 dB) | 16.84 dB | 16.37 dB | 17.47 dB | extracted | system |
| isolation between the throws through both sel edges (at least 12 dB) | 19.45 dB | 19.42 dB | 19.31 dB | extracted | system |
| isolation between the throws through a 250 ps sel pulse (at least 12 dB) | 19.41 dB | 19.42 dB | 19.74 dB | extracted | system |
| settling on the rf after a sel edge at the trimmed code (goal under 1 ns) | 0.90 ns (code 3) | 1.14 ns (code 12) | 0.78 ns (code 2) | extracted | system |
| supply current through a sel edge, peak and charge above the level before it | 11.0 mA, 2.96 pC | 7.3 mA, 2.84 pC | 14.7 mA, 3.23 pC | extracted | system |
| insertion loss, model against transistors (at most 0.3 dB) | 0.0006 dB | 0.0006 dB | 0.0006 dB | model | model |
| biased arm impedance at 50 GHz, full scale, without the loop | 3.48 - j5.79 ohm | 4.38 ohm | 2.80 ohm | extracted | core_ron |
| idle arm's off capacitance at its throw (project target 64 fF, unmet) | 89.5 fF | 94.0 fF | 85.3 fF | extracted | sparam |
| bias power, full scale (at most 2 mW) | 0.729 mW | | | extracted | power |
| trimmed code at sort, search against sweep | 3, 0 codes off | 12, 0 codes off | 2, 0 codes off | extracted | trim |
| insertion loss at the held code less full scale (at most 0.3 dB) | 0.029 dB | 0.003 dB | 0.040 dB | extracted | trim |
| trim yield, 40 mismatch samples (at least 0.95) | | 1.00 | | extracted | trim_mc |
| input power rating, lowest of P1dB, BVceo and BVebo, both routes | 15.03 dBm | 15.19 dBm | 14.87 dBm | extracted | make power-sweep |
| SAR bench failures, reset unknowns, route violations | 0, 0, 0 | | | model, logic | sar_bench, sar_reset, sar_flow |
| SAR setup slack (slow), hold slack (fast), 5% derate, worse of two RC extractions | 14.63 ns | | 0.187 ns | routed layout | sar_flow |

## Mode changes

A sel edge enables the new arm at once and pulls its feed to vdd, while the old arm stays biased
until a timer in the steering stage has run out. Both throws are shorted for that time (isolate),
and the new route opens once the old arm is released. Through both edges at the trimmed code the
throws stay more than 19 dB apart at every corner (throw_isolation_db of the system bench), and
the route is made on the rf, with insertion loss within 0.1 dB of its final value, isolation at
12 dB or more and the routing margin at 9 dB or more, 0.90, 1.14 and 0.78 ns after the sel crossing
at typ, slow and fast (settle_ns, doc/transitions.md). A sel pulse as short as 100 ps, or a run of
edges 150 ps apart, leaves the throws at least 19.4 dB apart and the route that sel asks for
(`make pulses`). Each sel edge draws 2.8 to 3.2 pC from vdd above its steady level, with a peak of
7 to 15 mA (system bench), mostly to charge the new arm's feed bypass of 1 pF.

At power-up both timers and both pre-charge one-shots are held for about 8 ns by an RC from vdd, so a supply that rises faster
than that passes through isolate. Below about 0.85 V neither arm can be biased at all, so both
throws are open to ant and to each other while vdd rises. The transmitter must therefore stay off
until vdd is good (1.08 V or more).

## Trim procedure

The code is set once at wafer sort, at 1.2 V and 27 C.

1. Apply vdd, set trim_en to 1 and sink 100 uA from iref. The replica sources 28 times iref
   (2.8 mA) into its device. At the same code one arm device takes 24.7 / 27.1 / 26.9 times the
   replica's base current (typ / slow / fast process at the sort condition, replica_ratio of the
   trim bench).
2. Hold the SAR in reset through the high phase of the period that ends at the start edge, so that
   the start edge sees a decision made on code 0.
3. Run clk with a period of 500 ns or longer and a low phase of 20 ns at the end of each period.
   Release the reset and assert start for one rising edge.
4. After five rising edges the SAR asserts done. Read code, nosat and fault.
5. Set trim_en to 0, stop iref, and set the code pins to the result. A nosat die is set to 15.
   A die with fault is left at code 0, which the macro reads as full scale, and is recorded as a
   trim failure, since its comparator read saturated with the replica's array off.

The result is the least code at which the replica is saturated, so at the sort condition each
arm device stands at the replica's saturation edge at 70 / 76 / 77 mA of collector current
(device_edge_ma of the trim bench, typ / slow / fast process). The held code does not hold the
base current over supply and temperature: at slow, 1.08 V and 0 C it gives 95 uA a device
against 173 uA at sort (ib_device_trim_ua and ib_device_sort_ua). Over 40
mismatch samples at slow, the search agreed with an exhaustive sweep of the replica on every
sample, and the insertion loss at the held code lay within 0.005 dB of full scale (trim_mc). Where
the trim is skipped, code 0 on the pins gives full scale. doc/trim.md and doc/logic.md hold the
details.

## Power handling

The input power is rated at 14.8 dBm of available power at the antenna (14.87 dBm, rounded down),
on both routes and over the three corners. The rating is the lowest of the input 1 dB compression point, the power at
which the idle arm's peak Vce reaches the kit's minimum BVceo of 1.4 V, and the power at which
its peak reverse emitter-base voltage reaches the kit's minimum BVebo of 1.0 V. BVceo sets it at
every corner, at fast with full-scale code. BVebo is reached 5.1 dB above the rating, and
compression at 19.30 dBm or above. With the 1.6 V target of BVceo the limit would be 15.80 dBm.

On the through path the idle arm sees the full swing at its throw. Each idle collector is pulled
down on the negative half-cycle until its base-collector junction conducts, which charges its DC
block and lifts the collector's mean, so its positive peak Vce grows with the swing. The 1 kohm
feed does not hold the idle base at 50 GHz, and the base follows the collector below the emitter,
which reverse biases the emitter-base junction. The kit's VBIC card models only weak avalanche of
a conducting device, so no simulation shows the idle arm breaking down. The limits are the idle
devices' peak Vce and peak Veb in the transient against BVceo (1.4 V minimum, 1.6 V target) and
BVebo (1.0 V minimum, 1.6 V target) from the kit's process specification.

| corner | code | small-signal gain (dB) | P1dB (dBm) | peak Vce 1.4 V at (dBm) | peak Veb 1.0 V at (dBm) | biased arm saturated up to (dBm) |
|---|---|---|---|---|---|---|
| typ | 15 | -1.99 / -2.04 | 20.60 / 20.64 | 15.03 / 15.10 | 20.39 / 20.43 | above 24 / 23.45 |
| typ | 3 (trimmed) | -2.08 / -2.17 | 20.30 / 19.85 | 15.17 / 15.50 | 20.87 / 21.22 | 22.19 / 20.69 |
| slow | 15 | -2.15 / -2.23 | 21.00 / 20.84 | 15.19 / 15.43 | 20.86 / 21.08 | 23.32 / 22.06 |
| slow | 12 (trimmed) | -2.16 / -2.24 | 20.97 / 20.75 | 15.20 / 15.50 | 20.91 / 21.16 | 23.08 / 21.64 |
| fast | 15 | -1.90 / -1.94 | 19.65 / 19.81 | 14.87 / 14.91 | 20.12 / 20.02 | above 24 / above 24 |
| fast | 2 (trimmed) | -2.00 / -2.07 | 19.52 / 19.30 | 15.01 / 15.17 | 20.45 / 20.73 | 22.23 / 21.07 |

Each cell gives the figure of a transient at a 0.5 ps step and at 0.25 ps, from the transistors
of the extracted core, in one run of `make power-sweep` (doc/power_handling.md, which holds
isolation, the clamp, the 1.6 V targets and every point in doc/power_sweep.csv). The table gives
the route to tx (sel = 0). The route to rx gives the same limits to within 0.01 dB. The sweep ran with the pad at 61 fF at
ant and the ESD stub in the lines. In transient
a saturated npn13G2 drifts off its operating point by more at finer steps, so the biased arm's
figures move with the step (doc/failures.md). Mismatch and the schematic core were not swept.

The model estimates the breakdown-limited power from a clamp run on the steering stage and core
at each corner (model bench, extracted core): 15.5, 15.5 and 15.5 dBm at 1.4 V and 16.1, 16.1 and 16.1 dBm at 1.6 V at typ, slow and fast.
At 1.4 V it lies 0.3 dB above the transient at slow (0.5 ps) and 0.6 dB above it at fast, so the
rating is taken from the transient.

The trim's test current is tied to this rating. At the trimmed code at slow and cold, the biased
arm stays saturated (both junctions forward at every time point) up to 21.6 dBm, 6.4 dB above
the slow rating of 15.2 dBm, and up to 20.7 dBm and 21.1 dBm at the trimmed codes at typ and
fast.

## Bias power

Supply power in use, with trim_en at 0 and the sort circuits idle, from the power bench at typ
(1.2 V, 27 C, extracted core, both sel states, worse state): 0.729 mW at full scale and 0.339 mW
at code 3, the code that the trim gives at typ. The same at half the transient step gives
0.729 mW. Only the biased arm draws current, so the power is vdd times its base current plus
leakage, and it scales with the code through the array. The power bench does not run at slow or
fast, and the specification's bias row is set at typ only.

## Line loss

The junction section, the throw lines and the ESD stub are one lumped pi section each (the stub
shorted at its far end), with the series resistance of Q = 20 at 50 GHz (Z / 20: 1.65 ohm for the
33 ohm sections and 4.25 ohm for the stub). Their loss follows from that Q and
is part of every RF figure above. The through path crosses two of them, the junction section and
its throw line, which costs about 0.2 dB more than the one 50 ohm section of the earlier lines
(doc/rf.md). A line drawn with another Q changes insertion loss and isolation accordingly, and
the model takes the lines from a block run, so it follows such a change (doc/model.md).

## Stability and start-up

PORTIS contains no feedback amplifier and no self-biased block. The comparator is a clocked
latch that is reset in every cycle, and every bias comes from the code or from the bench's
reference current. The steering stage starts with both release timers and both pre-charge
one-shots held discharged by its power-on RC, so it comes up in isolate, and its steer bench shows
both feeds high 3 ns after a 1 ns supply ramp and the deselected arm released 4 to 10 ns after vdd
passes half its value, at the corners and the crossings (powerup_release_ns, schematic steering
stage).

## Limitations

- The idle arm's off capacitance at its throw is 94.0 fF at slow (89.5 at typ, 85.3 at fast),
  over the 64 fF that a 50 ohm pi section holds. The 33 ohm throw lines hold it, with 2.5 fF to
  spare at slow. The project's row of 64 fF stays listed as unmet in signoff/pending
  (doc/layout.md).
- Settling after a sel edge is 1.14 ns at slow, over the goal of 1 ns, and up to 2.3 ns at
  code 1, where the loss follows the pre-charged feed down to the weak code's level, as measured
  before the steering stage's repairs (doc/transitions.md).
- cpad may be set up to 96 fF. The pad's capacitance is an extraction of the kit's generator, and
  the kit's bondpad card for ngspice is empty, so the pad is an ideal capacitor in every bench.
- The ESD stub's 1.21 A for about 150 ns in 7 um of TopMetal2 is not judged, since the kit gives
  only lifetime DC current densities and no pulse rating for its metals (doc/esd.md).
- The kit states its npn13G2 card for Vce from 0.4 to 2.0 V. A saturated arm works below that
  range, so its resistance is the card's extrapolation.
- The kit's VBIC card models only weak avalanche of a conducting device, so breakdown of the idle
  arm is judged from its peak Vce against BVceo and its peak reverse Veb against BVebo, not
  simulated.
- The lines are ideal lumped elements, and the only ideal elements in the macro. Every other
  resistor and capacitor is the kit's.
- The comparator's noise is not characterised, by .noise or otherwise. Its threshold lies at
  least 0.15 V from both levels of the replica's collector at every corner (doc/trim.md), so
  only a replica whose collector lies within the comparator's offset and noise of vth at the edge
  code can move the result, by one code.
- The SAR starts a new search on every rising edge with start high once a search has ended, so
  start must be held for one edge only.

## Plots

`make plots` draws these from the last `make signoff` run and from doc/power_sweep.csv.

![S-parameters](sparam.png)

![insertion loss and isolation against code](code.png)

![gain and isolation against input power](power.png)
