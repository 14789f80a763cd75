model bench network: the lines of model_lines.sp with a series rlc arm and its loop at each throw
* ideal elements, no kit models; sel = 0 leaves the tx arm idle and biases the rx arm, sel = 1 the reverse

vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50
xlines ant tx rx 0 lines

* idle arm 10 ohm, 20 pH and 87 fF; biased arm 3.5 ohm, 30 pH and 0.5 pF; loops 7.2 pH (tx) and 8 pH (rx)
.param rtx=10 ltx=20p ctx=87f rrx=3.5 lrx=30p crx=0.5p
rarmtx tx atx1 {rtx}
larmtx atx1 atx2 {ltx}
carmtx atx2 atx3 {ctx}
lloop_tx atx3 0 7.2p
rarmrx rx arx1 {rrx}
larmrx arx1 arx2 {lrx}
carmrx arx2 arx3 {crx}
lloop_rx arx3 0 8p

.subckt lines ant tx rx vss
rseries ant mid 4
lseries mid tx 150p
rthrough ant mid2 20
cthrough mid2 rx 60f
cant ant vss 100f
rtx tx vss 200
.ends lines

.control
set wr_singlescale
set wr_vecnames
sp lin 17 42e9 58e9
wrdata network_sel0.txt s_1_1 s_2_1 s_3_1
alterparam rtx=3.5
alterparam ltx=30p
alterparam ctx=0.5p
alterparam rrx=10
alterparam lrx=20p
alterparam crx=87f
reset
sp lin 17 42e9 58e9
wrdata network_sel1.txt s_1_1 s_2_1 s_3_1
.endc
.end
