model bench readers: a series rlc one-port and two rc feeds steered by one step
* ideal elements with known answers, no kit models

* series r, l and c: 3 ohm, 20 pH, 0.4 pF, seen through a 50 ohm port
* .sp needs two ports; the second hangs off the first through 1 Tohm
vport port 0 dc 0 ac 1 portnum 1 z0 50
vfar far 0 dc 0 ac 0 portnum 2 z0 50
rfar port far 1e12
rs port a 3
ls a b 20p
cs b 0 0.4p

* sel steps up at 2 ns and down at 22 ns with 1 ps edges; feed tx follows it and feed rx its
* complement, each through 1 kohm into 0.5 pF (tau 0.5 ns)
vsel sel 0 pwl(0 0 2n 0 2.001n 1.2 22n 1.2 22.001n 0)
vselb selb 0 pwl(0 1.2 2n 1.2 2.001n 0 22n 0 22.001n 1.2)
rtx sel ftx 1k
ctx ftx 0 0.5p
rrx selb frx 1k
crx frx 0 0.5p

.control
set wr_singlescale
set wr_vecnames
sp lin 3 42e9 58e9
let z = 50*(1 + s_1_1)/(1 - s_1_1)
wrdata series_rlc.txt z
destroy all
tran 1p 40n 0 1p
wrdata feeds.txt v(sel) v(ftx) v(frx)
.endc
.end
