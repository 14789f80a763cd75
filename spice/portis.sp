* portis: 50 GHz spdt antenna switch macro

.subckt portis ant tx rx vdd vss sel code3 code2 code1 code0 trim_en clk iref sat cpad=61f metal=0
* cpad: the nominal capacitance of the pad that ant meets, given up by the antenna end of the lines;
* metal=1: the lines' dc resistance in place of their 50 GHz loss, for pulse benches
xlines ant tx rx vss portis_lines cpad={cpad} metal={metal}
xcore tx_arm rx_arm vdd vss gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_core
xsteer vdd vss sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_steer
xreplica vdd vss trim_en code3 code2 code1 code0 iref col vth portis_replica
xcomparator vdd vss trim_en clk col vth sat portis_comparator

* arm loops, rf port through block and device back to the vss plane (layout loop estimate);
* the core's vss is one net, so each loop stands whole on its port side
lloop_tx tx tx_arm 10.4p $ layout/loop.py
lloop_rx rx rx_arm 10.4p $ layout/loop.py

* estimated wire loads of the blocks not yet drawn; the core's own come from its extraction
cwire_ftx ftx vss 4f
cwire_frx frx vss 4f
cwire_gtx3 gtx_n3 vss 3f
cwire_gtx2 gtx_n2 vss 3f
cwire_gtx1 gtx_n1 vss 3f
cwire_gtx0 gtx_n0 vss 3f
cwire_grx3 grx_n3 vss 3f
cwire_grx2 grx_n2 vss 3f
cwire_grx1 grx_n1 vss 3f
cwire_grx0 grx_n0 vss 3f
cwire_col col vss 3f
cwire_vth vth vss 3f
.ends portis
