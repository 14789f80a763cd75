PORTIS core alone: biased arm resistance and idle arm capacitance at 50 GHz, full-scale code

.param txon=1
vdd vdd 0 {vdd}
xdut tx rx vdd 0 gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_core

* the biased arm's gates low (active low), the idle arm's high with its feed held low
vgtx3 gtx_n3 0 {(1 - txon)*vdd}
vgtx2 gtx_n2 0 {(1 - txon)*vdd}
vgtx1 gtx_n1 0 {(1 - txon)*vdd}
vgtx0 gtx_n0 0 {(1 - txon)*vdd}
vgrx3 grx_n3 0 {txon*vdd}
vgrx2 grx_n2 0 {txon*vdd}
vgrx1 grx_n1 0 {txon*vdd}
vgrx0 grx_n0 0 {txon*vdd}

* feed pull-downs as in portis_steer
vholdtx hold_tx 0 {(1 - txon)*vdd}
vholdrx hold_rx 0 {txon*vdd}
xpdtx ftx hold_tx 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xpdrx frx hold_rx 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

* rf ports
vtx tx 0 dc 0 ac 1 portnum 1 z0 50
vrx rx 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* tx biased
sp lin 1 50e9 50e9
let impedance = 50*(1 + s_1_1)/(1 - s_1_1)
let ron = real(impedance)
let xon = imag(impedance)
echo "ron_ohm = $&ron"
echo "xon_ohm = $&xon"
destroy all

* tx idle, seen at its throw
alterparam txon=0
reset
sp lin 1 50e9 50e9
let admittance = (1 - s_1_1)/(50*(1 + s_1_1))
let idle_ff = imag(admittance)/(2*pi*50e9)*1e15
echo "idle_ff = $&idle_ff"
.endc
.end
