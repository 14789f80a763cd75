# Trim logic

The successive-approximation search (rtl/portis_sar.sv, module portis_sar) finds the smallest
code that saturates the replica at the test current. It is used only at wafer sort, and its
result is then held on the code pins. In the circuit it runs through d_cosim and Verilator
(rtl/portis_sar_cosim.sv), and the trim, trim_mc and system benches use it there (doc/trim.md).

| port | direction | function |
|---|---|---|
| clk | in | sort clock, rising edge; the comparator decides in the low phase that ends each period |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a search on a rising edge while the SAR is idle |
| sat | in | comparator output, 1 where the replica is saturated |
| code[3:0] | out | code under trial, then the result |
| done | out | 1 once a search has ended, until the next start |
| nosat | out | 1 where code 15 is still not saturated; code is then 15 |
| fault | out | 1 where the comparator read saturated on code 0 before the start edge; code is then 0 |

A search takes five rising edges after start. The first sets code 8. Each of the next four keeps
the bit under trial where sat is 0, clears it where sat is 1, and sets the next lower bit. The
fifth adds one to the largest code that did not saturate and asserts done. Where that sum
overflows, the result is 15 with nosat. The SAR starts again on the edge after a result while
start is still high, so the sort program must hold start for one edge only. done, nosat and fault
hold with the result and are cleared by the next start and by reset.

ngspice's Verilator shim (verilator_shim.cpp, part of ngspice) keeps the outputs of a d_cosim
instance in one static array for each library, so two instances of the SAR in one deck would
overwrite each other's outputs. Every bench holds one instance, and the trim and system benches
check the code that the arms see against the search result. The wrapper's output vector is
[code3 code2 code1 code0 done nosat fault]. tests/test_sar_cosim.sh runs it in ngspice on eight
thresholds and on a comparator stuck at 1 after a reset.

## Comparator check

The start edge also samples a comparator decision, made in the clock-low phase that ends at that
edge on the code held through the period. After reset that code is 0. The replica takes the raw
code, and code 0 turns its array off, so the replica cannot saturate and sat must read 0. Where it
reads 1, the search still takes its five edges, so the timing that the analog benches rely on is
unchanged, and then ends with done, fault and code 0 instead of its result (nosat is low). The
macro reads code 0 as full scale, the safe drive, and a start from a flagged result is checked
again, because the code is still 0.

The check is valid only where the replica has settled on code 0 before the decision, so rst_n must
be asserted before the high phase of the period that ends at the start edge. The benches assert it
from 0 to 20 ns and start on the edge at 500 ns. A start from a held result (code 1 to 15) samples
the comparator on that code and is not checked.

The faults below are run in the testbench at the test current that puts the threshold at code 6.

| case | code | nosat | fault |
|---|---|---|---|
| sat stuck at 1 from reset | 0 | 0 | 1 |
| sat stuck at 1, started again from the flagged result | 0 | 0 | 1 |
| sat stuck at 1 after a result of 6, started again without reset | 1 | 0 | 0 |
| sat stuck at 0 from reset | 15 | 1 | 0 |
| trim_en low over the decision on code 8 | 9 | 0 | 0 |
| trim_en low over the decision on code 6 | 7 | 0 | 0 |
| trim_en low over the decision on code 0, 4 or 5 | 6 | 0 | 0 |

The following are not flagged by fault:

- A comparator that sticks at 1 after a search and is started again without reset. It returns
  code 1, the weakest drive.
- A comparator stuck at 0. It returns code 15 with nosat, which is full scale.
- A decision lost while trim_en is low for a clock period, since the comparator then reads 0. A
  decision read as 0 can only raise the result, toward more drive (9 or 7 where 6 is right).
- A single decision read as 1 where the replica is not saturated. It lowers the result, and no
  case of the testbench covers it.

## Testbench

benches/sar_bench.sv checks the SAR around the real-number model of the replica and comparator
(model/portis_sense.sv). The replica's base current follows the switch array in series with its
feed, (vdd - Vbe) / (R_feed + R_unit / code), and it is saturated where beta times that current
reaches the test current. Saturated, col is the test current in the slice's ohmic resistance
plus the Ebers-Moll Vce(sat) at that forced gain. Not saturated, the mirror drops into triode and
col sits near vdd. The comparator decides on the falling clock edge, sat = (vth - col) > offset,
and holds the result until the next decision. With the bench's values (R_feed 40 kohm, R_unit
260 kohm, beta 1000, r_sat 10 ohm, vth 0.35 V), the test current of 2.8 mA gives code 3, as the
replica does at typ.

The bench sets the test current so that the threshold falls at each code from 1 to 15 in turn,
and beyond 15 (nosat). At each threshold it also places the edge code's collector 5 mV on either
side of vth and runs comparator offsets of 0 and +-10 mV, with the expected code taken from the
model's own exhaustive sweep at that offset, so an offset moves the result by one code as it
should. It also asserts reset during a search and after a nosat result, holds start high through
several searches, and pulses start during a search, across the last search edge, and through a
whole search. Every result must come exactly four edges after the start edge and hold for three
edges more, and done, nosat and fault must be low after the start edge. The comparator faults of
the table above are forced on sat (stuck at 1 or 0) or applied through trim_en, one decision at a
time from the start edge to the last search edge. It prints failures (1779 checks, none failed,
`bash benches/logic.sh bench`).

benches/sar_reset.sv holds rst_n low from time 0, once with clk, start and sat unknown and once
at defined levels, and checks every output bit for X or Z while the clock runs in reset, and one
and four edges after release. It prints unknown_outputs (0, `bash benches/logic.sh reset`).

The planted fault tests/faults/inverted_comparison.patch makes the SAR keep a bit where the
replica is saturated. With it applied to a copy of the project, sar_bench counted 491 failures
and sar_reset still passed. It is entered as a fault on the row logic_bench.

## Flow

flow/sar_flow.sh runs the kit's stock OpenROAD flow (ihp-sg13g2, from $FLOW_HOME or
/opt/orfs/flow) on the SAR to final, with flow/config.mk and flow/constraint.sdc. The clock is
20 ns (the sort clock is 500 ns, and the bench may run it at up to 50 MHz), the inputs and
outputs carry 4 ns of delay, inputs are driven by a sg13g2_buf_4 and outputs load 40 fF, and the
SDC derates cell and net delays by 5% (late up, early down). The flow repairs at the slow and the
fast corner (CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns). The script counts the detailed
router's violations from its report, checked against the count in its log, and then times the
routed database in four OpenROAD sessions, each with only one corner's Liberty loaded. Each corner
is timed once on the flow's own parasitics (6_final.spef) and once on an extraction made again
with the kit's OpenRCX rule set for that corner (ihp-sg13g2.max.magic.rules at slow,
ihp-sg13g2.min.magic.rules at fast, in $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx).

The flow's own extraction uses the platform's rcx_patterns.rules, which is the kit's
IHP_rcx_patterns.rules, made with a reference extractor. The maximum and minimum sets were made
with open-source tools together with a nominal set of their own, and they bracket that nominal
set only. On this layout the flow's rules give 0.287 pF of net capacitance in all, while the
minimum, nominal and maximum magic sets give 0.603, 0.690 and 0.769 pF. The minimum set is
therefore no best case against the flow's rules, and at fast it loads the worst hold path (the
nosat register's loop through two gates) more than they do and gives more hold slack. Each row
takes the worse of the two extractions at its corner.

| figure | flow's extraction | corner set | row |
|---|---|---|---|
| setup slack at slow, 5% derate | 14.82 ns | 14.63 ns (maximum) | logic_setup_slack, 14.63 ns, at least 0 |
| hold slack at fast, 5% derate | 0.187 ns | 0.194 ns (minimum) | logic_hold_slack, 0.187 ns, at least 0 |

These come from `bash flow/sar_flow.sh` (202 s), which prints the rows as setup_slack_ns and
hold_slack_ns and the four slacks beside them as setup_slack_nominal_rc_ns,
setup_slack_max_rc_ns, hold_slack_nominal_rc_ns and hold_slack_min_rc_ns. It also prints
route_violations (0, row logic_route, at most 0). The same script on the SAR before the fault
output was added gave 14.93 and 14.79 ns of setup slack and 0.197 and 0.206 ns of hold slack (the
flow's extraction, then the corner set). The first and third are the figures recorded before, when
only the flow's extraction was timed.

Two further extractions were run by hand on the present layout, from build/flow, with
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=../../flow/config.mk run
RUN_SCRIPT=../../flow/corner_slack.tcl SLACK_CORNER=slow SLACK_RC=check SLACK_RC_RULES=FILE`
(and the same at fast). With the magic nominal set the slack is 14.66 ns at slow and 0.197 ns
at fast. With IHP_rcx_patterns.rules it is 14.82 ns and 0.187 ns, the same as on 6_final.spef.

The die is 92.16 by 95.76 um, set by the stock power grid, for about 1321 um2 of cells (1081 um2
before the fault output). The flow's `make lvs` fails as installed and is not run, and neither is
its KLayout DRC, so its own routing checks stand for the layout.
