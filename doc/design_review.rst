Design review findings
======================

Each finding of the reviews of the PORTIS plan and of its first circuit is listed with its failing
case, its severity, the fix, the test or run that covers it, and its state. "signoff run" means
``signoff run signoff/portis.toml`` (or ``signoff/portis_core.toml`` where named), and "signoff sim
B --corner C" means one bench at one corner. Figures come from the schematic unless a row says
extracted.

Severity is high where a row of the specification would be missed or judged wrongly, medium where a
figure would be wrong but no row would move, and low for records and wording.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - The npn13G2 card has forward and reverse gain in the hundreds, so a saturated arm is ohmic
       and Ron barely moves with base current. A trim threshold of a few thermal voltages on Vce
       returns nosat at every corner, or needs more accuracy than the comparator has.
     - high
     - Drive is sized to the knee of Ron(Ib). The replica carries a test current from a mirror,
       and vth lies between the saturated and the unsaturated collector level.
     - arm bench (Ron, Vbe, Coff); trim at every corner (code_error, il_delta_db); replica sweep
       in doc/trim.md
     - closed
   * - R2
     - The test current had no compliance, so an unsaturated replica drove its collector towards
       avalanche and could void a run.
     - high
     - A PMOS mirror gated by trim_en sources the test current, so col stays below vdd and nothing
       flows when idle. The sweep covers codes 1 to 15 and reports 15 where none saturates.
     - trim prints col_max_v; system prints col_max_v and vth_max_v
     - closed
   * - R3
     - Every new analysis restarts the d_cosim instance with its outputs at zero, so an .sp after
       the search saw code 0.
     - high
     - The bench reads the search result after the transient and sets bench sources in series
       with the code pins to it, in the same ngspice run.
     - trim and trim_mc print sar_code and arms_code and exit non-zero where they differ
     - closed
   * - R4
     - Three pi sections left 16.7 fF at the throw against the off arm, and a base feed near
       190 ohm made Cbc a lossy shunt.
     - high
     - One pi section per line, and a 1.0 kohm base resistor per device.
     - sparam at every corner; arm bench coff_ff
     - closed
   * - R5
     - Vbe at 1.08 V, 0 C and slow is higher than 0.85 V, and resistive drive spreads the
       full-scale current over corners, so a large full scale fails the power row.
     - high
     - Full scale at the Ron knee, about 0.1 mA a device at slow, with a 0.8 mW budget at typical.
     - power at typical; arm bench Vbe at slow; crossings (doc/crossings.md)
     - closed
   * - R6
     - A base feed ten times too long trips no row, since Ron is ohmic.
     - medium
     - The model fault is arm devices at Nx=1.
     - the [[fault]] tests/faults/arm_nx1.patch on the isolation row; doc/model.md
     - closed; with Nx=1 drawn and extracted, isolation was 9.94 dB at typ and the model's insertion
       loss moved from 1.67 to 2.35 dB (doc/model.md); with the present lines the faults check reads
       9.35 to 11.03 dB of isolation over the corners
   * - R7
     - Power handling from breakdown alone is optimistic, because the off arm's collector clamps
       through the base-collector junction.
     - medium
     - A transistor transient of the through throw at 0 C and 85 C gives clamp, compression and
       breakdown margin for the model and the datasheet.
     - make power-sweep (doc/power_handling.md); the model's clamp run
     - closed; the idle collector clamps at -1.23 to -1.40 V near breakdown, compression lies 4.1
       to 5.8 dB above the BVceo-limited power, and the model's breakdown-limited power comes from
       a clamp run at the same level (doc/model.md)
   * - R8
     - A 50 GHz tone through the whole system transient needs 1 ps steps for over 100 ns.
     - medium
     - The search runs with no tone, and the tone runs only in 2 ns windows after each settling.
     - system bench; CI time in the README
     - closed
   * - S1
     - Each bench searched again at the corner's own supply and temperature, while the product
       keeps one code from wafer sort.
     - high
     - trim, trim_mc and system search at 1.2 V and 27 C on the corner's process, hold the code,
       and measure at the corner's supply and temperature.
     - trim, trim_mc and system at every corner
     - closed
   * - S2
     - The RF rows must hold on the extracted core, but the models configuration simulated the
       schematic.
     - high
     - The core is drawn and carries its layout key with parasitics "c" in signoff/portis.toml.
     - sparam on the extracted core at three corners
     - closed

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R9
     - ngspice 45 names each complex vector twice with wr_vecnames, and the reader took the
       imaginary part as the whole S-parameter (typ, full scale: printed 1.50 / 23.5 / 11.1 dB,
       true 1.475 / 23.37 / 10.41 dB).
     - high
     - benches/figures.py pairs equal adjacent names into one complex column and fails on a split
       pair.
     - tests/test_sparam_reader.py runs ngspice on tests/cases/attenuator_two_port.sp and compares
       magnitude and phase with the closed form; the old reader fails it
     - closed
   * - R10
     - cap_cmim is 55 mohm and an ideal capacitor. With the kit's RF model of the same capacitor
       the return-loss row kept 0.08 dB at slow.
     - high
     - The DC blocks are cap_rfcmim, drawn with the guard ring, and sized with the loop.
     - sparam on the extracted core at three corners
     - closed; extracted sparam at typ, slow and fast: insertion loss 1.66 / 1.81 / 1.56 dB, return loss 9.93 / 9.58 / 10.27 dB
   * - R11
     - Code 0 left the selected arm without array and pull-down (typ: 4.3 dB loss, 4.4 dB
       isolation).
     - high
     - The steering stage reads code 0 as full scale (a NOR4 of the code bits into an OAI21 per
       bit and arm).
     - sparam prints code0_* figures, row routing_code0 at every corner
     - closed
   * - R12
     - trim_mc could not see a wrong search, since code 1 already meets the loss row.
     - high
     - trim_mc keeps the replica sweep and prints code_error and il_delta_db for every sample.
     - own rows trim_mc_code and trim_mc_il_delta, 40 samples at slow
     - closed; rows trim_mc_code and trim_mc_il_delta of signoff/portis.toml
   * - R13
     - The lines' end capacitance left 74 to 78 fF at the throw against 64 fF, and Coff was
       measured with a floating feed.
     - high
     - The idle arm is measured at its throw through the loop, feed held low, and the line ends
       are set from it.
     - sparam prints idle_arm_sel0_ff and idle_arm_sel1_ff; arm bench coff_ff with the feed held
     - closed; the extracted idle arm (91.3 fF at slow) exceeds the section, so the line end is zero (doc/rf.md), see R22
   * - R14
     - The benches' 50 ohm ports were rppd of 58 to 78 ohm.
     - medium
     - Plain 50 ohm port resistors in system, power and steer.
     - system, power, steer
     - closed
   * - R15
     - The trimmed base-current spread was given for three corners only, and the crossing runs
       could not be repeated.
     - low
     - The README states what the trim equalises and the spread over the ranges. The crossing
       configuration is committed with a make target.
     - make crossings (doc/crossings.md)
     - closed; the README gives the spread over the crossings, and make crossings repeats the runs
   * - R16
     - Every sparam, trim and trim_mc log holds hundreds of r3_cmc vmax warnings.
     - low
     - The step that makes them is found and the final operating point shown (doc/failures.md).
     - doc/failures.md
     - closed
   * - R17
     - Power handling is set by the idle arm's base-collector junction, and its peak Vce passes
       BVceo about 4 dB below P1dB.
     - medium
     - The datasheet rates power by the lower of P1dB and the breakdown limit.
     - power transient at 0 C and 85 C (make power-sweep)
     - closed; rated at 14.8 dBm, set by BVceo at fast, below P1dB of 19.2 dBm (doc/datasheet.md,
       doc/power_handling.md)
   * - R18
     - A saturated npn13G2 fed through 1 kohm drifts off its operating point in transient, more
       at finer steps, and transient isolation moves with it.
     - medium
     - Every transient figure of a saturated arm states its step and is checked at half the step.
     - system bench at two steps; doc/failures.md
     - closed; the system bench's margin at 1 ps and 0.5 ps (16.23 and 16.12 dB at typ, the worse
       counts), the power bench, model bench and power sweep at two steps; the drift comes from the
       card's quasi-saturation charge in transient (doc/power_handling.md)
   * - R19
     - A row of three devices with rf entering at its centre makes about 40 pH of loop, which
       fails isolation and return loss at slow.
     - high
     - Each arm is a column along its own edge with the port at its midpoint and the vss plane
       under the rf bus.
     - layout/portis_core.tcl; doc/layout.md
     - closed; loop estimate 10.4 pH per arm, with the rows' mutuals and via stacks (doc/layout.md, R32)
   * - R20
     - Capacitance-only extraction never sees the arm loop, so the RF rows would pass a core that
       fails.
     - high
     - The loop inductance is estimated from the drawn geometry and enters spice/portis.sp as
       lloop_tx and lloop_rx.
     - sparam with those inductors on the extracted core
     - closed; lloop_tx and lloop_rx of 10.4 pH from layout/loop.py on the extracted core
   * - R21
     - A block tuned to its own series resonance leaves the loop in the biased arm (return loss
       8.2 dB, isolation 16.6 dB with a 25 pH loop).
     - high
     - Each block is sized so that block, its share of the loop and the device resonate near
       50 GHz.
     - sparam at three corners; block size sweep (make block-sweep) in doc/rf.md
     - closed; the resonance falls at 14 um with the 7.2 pH loop, and the blocks stay at 10 um to hold down the idle arm (doc/rf.md)
   * - R22
     - Three 0.5 pF rfcmim add about 17 fF of substrate network, so the idle arm exceeds what one
       pi section holds.
     - high
     - The idle arm is held at 64 fF or less at slow, with substrate networks, loop and wiring.
     - own rows idle_arm_tx and idle_arm_rx (sparam idle_arm figures, 64 fF at most)
     - open, out of reach as the arm's off capacitance; 94.0 fF at slow with the 10.4 pH loop
       (91.3 fF with 7.2 pH) after three recorded layout attempts, and the blocks and devices alone
       extract to 79 fF (doc/layout.md); rows idle_arm_tx and idle_arm_rx carry out_of_reach and
       stay in signoff/pending; the 33 ohm lines now hold the arm (R26)
   * - R23
     - With code 0 read as full scale, a code lost between the search and the tone run no longer
       shows in any RF figure.
     - high
     - The system bench prints the code on the pins during the tone windows and exits non-zero
       where it differs from the search result.
     - system
     - closed; system prints the code on the pins in each tone window at both of its steps
       (tone_code_0_1ps to tone_code_2_0p5ps)
   * - R24
     - About 1 in 20 trim searches on held-out draws at typ stopped with 'timestep too small'.
     - high
     - Find the cause and fix it without weakening the design.
     - held-out samples at typ and slow, once (doc/trim.md)
     - fixed in the bench; the stop came back on sample 16 of the sign-off's 40 at slow after the
       lines and steering stage changed, was reproduced by hand, and runs through with trap
       integration, gmin at 1e-10 and a 1 ns step limit, which the search now uses (trap at 2 ns
       stopped the nominal slow search instead) (doc/failures.md); make trim-heldout was not rerun
   * - R25
     - The comparator decided 50 ns after a code step, while the replica needs about 100 ns to
       settle, so half the searches at slow ended one code high.
     - high
     - Each decision gets the settling that it needs (doc/trim.md).
     - count of samples matching the sweep exactly, in doc/trim.md
     - closed; 2 MHz clock with a 20 ns low phase, 7 of 8 held-out samples at slow equal to the sweep against 4 of the same 8 before (doc/trim.md)

Third review: the signed-off design and the plan past it
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R26
     - Return loss set the band at its upper edge at every corner (9.58 dB at slow at 58 GHz), and
       one 50 ohm section holds 64 fF against an idle arm of 83 to 91 fF.
     - medium
     - A 34 ohm quarter-wave junction section and 33 ohm throw lines whose throw end holds the
       idle arm (doc/rf.md).
     - sparam at three corners on the extracted core (rl_db, band_low_ghz, band_high_ghz); own rows
       return_loss_held (12 dB), return_loss_goal (15 dB, stretch), throw_end_tx and throw_end_rx;
       the line-end fault
     - closed; return loss 19.21 / 19.27 / 19.33 dB (typ / slow / fast) against 9.93 / 9.58 / 10.27 dB,
       band 33.5-61.5 / 33.5-60.5 / 35-62 GHz, insertion loss 1.88 / 1.99 / 1.81 dB (doc/rf.md)
   * - R27
     - Every sel edge left both arms released for about 1.5 ns, with ant reaching both throws and
       tx seeing rx at about -6 dB.
     - high
     - Make before break: the new arm is enabled at once with a feed pre-charge, the old arm is
       released by a timer from kit devices, and the stage powers up into isolate
       (doc/transitions.md).
     - system: throw_isolation_db (own row throw_isolation, 12 dB) through both edges at the
       trimmed code at three corners, and arm_hold_ns; make transitions at codes 1 and 15; make
       crossings; steer bench power-up
     - closed; the throws stay 19.1 to 19.6 dB apart through both edges at the trimmed code, at
       least 14.4 dB at codes 1 and 15 and 17.7 dB at the crossings (doc/transitions.md)
   * - R28
     - Settling was reported from the feed while the rf settled later.
     - medium
     - Settling is measured on the rf after each sel edge.
     - system: il_settle_ns, iso_settle_ns, margin_settle_ns and settle_ns at 1 ps and 0.5 ps;
       stretch row settle_goal (1 ns)
     - closed for the measure; the goal of 1 ns is met at typ (0.96 ns) and fast (0.82 ns) and
       missed at slow (1.18 ns) after three recorded sizings (doc/transitions.md)
   * - R29
     - The model had the lines built in and its settling scaled the feed by the base-current
       ratio.
     - medium
     - The model takes the lines from a block run of portis_lines at the corner and its settling
       from feed runs at every code.
     - model bench; a copy with the line resistance doubled (doc/model.md)
     - closed; il_error_db 0.00057 / 0.00063 / 0.00056 dB, and 0.00059 dB at typ with the line
       resistance doubled, where the loss moves from 1.88 to 2.94 dB (doc/model.md)
   * - R30
     - A comparator stuck at 1 made the SAR return code 1 unflagged, and trim_en dropped for one
       period returned a neighbouring code unflagged.
     - high
     - The SAR flags a comparator that reads saturated at the start edge, where the replica's
       array is off (code 0), and leaves code 0 (full scale) with fault asserted.
     - sar_bench cases for sat stuck at 1 and 0 and trim_en dropped; tests/test_sar_cosim.sh in
       ngspice; the trim and system benches fail on a flagged search
     - closed for stuck at 1 and stuck at 0 (nosat); trim_en dropped mid-search and a comparator
       that sticks after a good result without a reset stay silent, listed in doc/logic.md
   * - R31
     - The documents put the replica at 1/40 of an arm device's drive; measured, the ratio is
       about 25 to 27.
     - medium
     - The trim bench prints the ratio and the collector current at which an arm device stands at
       the replica's edge, and the documents take their statements from it.
     - trim: replica_ratio, device_edge_ma, ib_device_trim_ua (reported rows)
     - closed; 24.7 / 27.1 / 26.9 (typ / slow / fast), 70 / 76 / 77 mA, and 95 uA a device at
       slow against 173 uA at sort (doc/trim.md, doc/datasheet.md)
   * - R32
     - The loop estimate reached 7.2 pH by cancelling errors.
     - medium
     - Row mutuals, via stacks and the block's own inductance from the cap_rfcmim card are in the
       estimate, and spice/portis.sp follows it.
     - layout/loop.py, tests/test_loop.py, doc/layout.md
     - closed; 10.4 pH per arm, above an independent solution's 7.3 to 7.4 pH, and the difference
       is analysed in doc/layout.md; every RF figure is now made with 10.4 pH
   * - R33
     - The power rating checked only BVceo of the idle arm, at slow and fast and one route.
     - medium
     - The rating holds BVebo too; typ and sel=1 are swept; every point at half its step.
     - make power-sweep (doc/power_handling.md)
     - closed for the rating; 14.8 dBm, set by BVceo at fast on both routes, with the BVebo limit
       5.1 dB higher and typ and sel=1 swept, every point at 0.5 ps and 0.25 ps
       (doc/power_handling.md); the real-number model still limits on BVceo alone (doc/model.md)
   * - R34
     - Magic extracts each block's Metal5 bottom plate to substrate, which cap_rfcmim already
       models, so the idle arm is counted high.
     - low
     - Kept, as a conservative figure, and stated in the pending row.
     - none
     - open by choice; stated in signoff/pending
   * - R35
     - A gate sensing the new feed cannot prove saturation, so make before break must be timed.
     - high
     - The release is timed by a PMOS-charged capacitor, combinational with sel, and the turn-on is
       made fast by a feed pre-charge at every code.
     - system and make transitions (throw_isolation_db, arm_hold_ns) at codes 1, 15 and trimmed,
       three corners; make crossings
     - closed; isolate_ns 0.22 / 0.34 / 0.14 ns at the trimmed code, at least 0.14 ns at codes 1
       and 15 but -0.02 ns at code 1 and slow, where the throws still stay 14.4 dB apart, and at
       least 0.18 ns at the crossings (doc/transitions.md)
   * - R36
     - portis3 in isolate mode at full scale draws over 2 mW.
     - high
     - A drive limit in isolate.
     - portis3 power bench
     - not built yet; portis3 is listed in signoff/pending
   * - R37
     - Every mode change at three corners and two steps would add about 12 minutes to CI.
     - medium
     - CI runs the trimmed code through both edges at each corner; make transitions runs codes 1
       and 15.
     - CI time in the README
     - closed; the system bench runs 7 ns of tone at two steps in place of 42 ns; CI time in the
       README
   * - R38
     - Isolation within 0.1 dB of final cannot be measured in transient, since the saturated arm
       drifts with the step.
     - medium
     - Insertion loss within 0.1 dB of the same run's last window, isolation crossing 12 dB and the
       margin crossing 9 dB, at two steps.
     - system
     - closed; the three figures are printed at 1 ps and 0.5 ps and the worse counts
   * - R39
     - The SPDT's impedances give three throws only 12 to 15 dB of return loss.
     - high
     - portis3 gets impedances of its own.
     - portis3 sparam
     - not built yet; portis3 is listed in signoff/pending

Fourth review: the antenna port and the steering stage
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R40
     - The antenna port had no allowance for its pad: 40 fF at ant took return loss to about
       8.3 dB at typ, and insertion loss to 2.37 dB.
     - high
     - portis and portis_lines take the pad's nominal capacitance cpad (default 61 fF, the kit's
       80 um bond pad extracted by Magic), which the antenna end of the junction section gives up.
     - sparam at three corners with the pad at ant (rows of the specification, return_loss_held,
       return_loss_goal); make pad-sweep (doc/rf.md)
     - closed; with the 61 fF pad return loss is 17.67 / 17.34 / 17.30 dB (typ / slow / fast, worst
       of the pad's spread) against 4.79 / 4.96 / 4.64 dB had the macro not given it up
   * - R41
     - ant, tx and rx had no DC path to vss, so a discharge into the antenna had nowhere to go.
     - high
     - A shorted quarter-wave stub of 85 ohm at the T-junction, with the junction section retuned
       to 33 ohm.
     - dc_path bench, row esd_path (1.63 ohm against 5 ohm); make esd (doc/esd.md)
     - closed; the stub takes 0.077 to 0.079 dB at 50 GHz (stub_loss, goal 0.1 dB)
   * - R42
     - Each release timer was cleared no faster than it charged, so sel pulses of 250 to 575 ps
       left the new arm's keep missing or a runt.
     - high
     - An 8 um clearing NMOS and select lines that rise fast and fall late; the timer clears 4.3 to
       4.9 times faster than it charges.
     - steer and steer_pulse at three corners (doc/transitions.md); system (pulse_isolation,
       pulse_route) in CI; make pulses
     - closed; no enable pulse without its full keep in any pulse case of steer_pulse
   * - R43
     - On every turn-on the pre-charge PMOS and the pull-down NMOS of the new feed conducted
       together.
     - medium
     - The pre-charge is gated by the pull-down's own gate through a low-threshold NOR, and the
       arm's enable is the inverse of hold.
     - steer (overlap 0 ps at three corners); system prints edge_peak_ma and edge_charge_pc
     - closed; the overlap is gone, while the supply charge of an edge rose by 0.2 to 0.5 pC
       through the larger drivers (doc/transitions.md)
   * - R44
     - From 7.3 to 14 pH of loop every row holds, but at 14 pH and slow the throw end overfills.
     - low
     - No RF wire at the macro level.
     - the loop estimate of the drawn macro
     - not built yet; belongs to the drawing of the macro (portis_macro in signoff/pending)
   * - R45
     - The DC blocks' comment said that block, loop and device resonate near 50 GHz; the biased
       arm is still capacitive there.
     - low
     - The comment and doc/rf.md state the measured impedance.
     - core_ron prints xon_ohm (-5.79 ohm at typ, extracted)
     - closed
   * - R46
     - A stub at ant cannot be retuned out, since its susceptance adds straight onto the port.
     - high
     - The stub sits at the T-junction, behind the junction section, which is retuned around it.
     - sparam at three corners with the stub and the pad
     - closed; return loss before and after in doc/rf.md
   * - R47
     - The pre-charge ended when the other arm's hold ended, which a change into isolate (portis3)
       would never do.
     - high
     - Each arm's pre-charge ends on its own one-shot, a copy of the release timer started by its
       own select edge; the power-on hold clamps it.
     - steer (pre-charge length 0.49 to 0.50 ns at typ, as before within 0.05 ns)
     - closed for the SPDT; portis3's isolate mode is not built yet
   * - R48
     - Nothing checks RF wiring added at the macro level.
     - medium
     - The core's RF ports are the macro's; the loop estimate runs on the macro drawing.
     - loop estimate of the macro; throw-end rows
     - not built yet; belongs to the drawing of the macro (portis_macro in signoff/pending)
   * - R49
     - Benches that put cpad at ant and a macro that gives up the same cpad cancel exactly, so the
       pad's spread was never run.
     - high
     - The sparam bench runs the pad at 15% under and over the macro's cpad, and every RF figure is
       the worst of the three.
     - sparam; make pad-sweep
     - closed; the rows hold for a cpad of 0 to 96 fF with the pad within 15% of it (doc/rf.md)
   * - R50
     - A 2 kV pulse switched in with no rise time rings the pad at tens of volts, an artefact.
     - medium
     - The bench uses the standard network (100 pF, 1.5 kohm, 2.5 uH for a 3.2 ns rise), both
       polarities, vdd at 0 and 1.2 V, and the lines' DC resistance from their metal.
     - make esd (benches/esd.py, doc/esd.md)
     - closed; peak Vce 0.44 V against 1.4 V, reverse Veb 0.07 V against 1.0 V, gate oxide 1.20 V
       against 1.6 V, at the worst corner
   * - S3
     - sat had no stated load. Picofarads on it delay each decision past the edge that reads it,
       and the search fails.
     - high
     - Datasheet and trim note: sat drives the on-chip SAR only, buffered before any pad.
     - documents only
     - closed
