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

A search takes five rising edges after start. The first sets code 8. Each of the next four keeps
the bit under trial where sat is 0, clears it where sat is 1, and sets the next lower bit. The
fifth adds one to the largest code that did not saturate and asserts done. Where that sum
overflows, the result is 15 with nosat. The SAR starts again on the edge after a result while
start is still high, so the sort program must hold start for one edge only.

ngspice's Verilator shim (verilator_shim.cpp, part of ngspice) keeps the outputs of a d_cosim
instance in one static array for each library, so two instances of the SAR in one deck would
overwrite each other's outputs. Every bench holds one instance, and the trim and system benches
check the code that the arms see against the search result.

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
edges more. It prints failures (1692 checks, none failed, `signoff sim signoff/portis.toml
sar_bench`).

benches/sar_reset.sv holds rst_n low from time 0, once with clk, start and sat unknown and once
at defined levels, and checks every output bit for X or Z while the clock runs in reset, and one
and four edges after release. It prints unknown_outputs (0).

The planted fault tests/faults/inverted_comparison.patch makes the SAR keep a bit where the
replica is saturated. With it, sar_bench counted 459 failures, every result being wrong, and
sar_reset still passed. It is entered as a fault on the row logic_bench.

## Flow

flow/sar_flow.sh runs the kit's stock OpenROAD flow (ihp-sg13g2, from $FLOW_HOME or
/opt/orfs/flow) on the SAR to final, with flow/config.mk and flow/constraint.sdc. The clock is
20 ns (the sort clock is 500 ns, and the bench may run it at up to 50 MHz), the inputs and
outputs carry 4 ns of delay, inputs are driven by a sg13g2_buf_4 and outputs load 40 fF, and the
SDC derates cell and net delays by 5% (late up, early down). The flow repairs at the slow and the
fast corner (CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns). The script then times each corner
in its own OpenROAD session with only that corner's Liberty loaded, on the routed database and
its parasitics, and counts the detailed router's violations from its report, checked against the
count in its log.

| figure | value | row |
|---|---|---|
| route_violations | 0 | logic_route, at most 0 |
| setup_slack_ns at slow, 5% derate | 14.93 | logic_setup_slack, at least 0 |
| hold_slack_ns at fast, 5% derate | 0.197 | logic_hold_slack, at least 0 |

These come from `signoff sim signoff/portis.toml sar_flow` on the routed layout (82 s). The die is
92.16 by 95.76 um, set by the stock power grid, for about 1081 um2 of cells. Both corners are
timed on the flow's one nominal extraction, not on a worst and a best RC pair. The flow's
`make lvs` fails as installed and is not run, and neither is its KLayout DRC, so its own
routing checks stand for the layout.
