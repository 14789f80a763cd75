portis_steer: truth table, feed hold and idle current
.include spice/portis_steer.sp
.include spice/portis_array.sp
.include spice/portis_arm.sp
.param vdd=1.2

* supply up in 1 ns, faster than the power-on hold
vsup vdd 0 pwl(0 0 1n {vdd})
vsense vdd vdd_steer dc 0

* control inputs through 1 kohm, 100 ps edges, 5 us per state
vsel sel_src 0 pwl(0 0 10u 0 10.0001u {vdd} 20u {vdd} 20.0001u 0 30u 0 30.0001u {vdd} 35u {vdd} 35.0001u 0)
vcode3 code3_src 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0 15u 0 15.0001u {vdd} 25u {vdd} 25.0001u 0)
vcode2 code2_src 0 pwl(0 0 5u 0 5.0001u {vdd} 15u {vdd} 15.0001u 0)
vcode1 code1_src 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0 15u 0 15.0001u {vdd} 25u {vdd} 25.0001u 0)
vcode0 code0_src 0 pwl(0 0 5u 0 5.0001u {vdd} 15u {vdd} 15.0001u 0)
xrsel sel_src sel 0 rppd w=1u l=3.6u $ 1.0 kohm at typical
xrcode3 code3_src code3 0 rppd w=1u l=3.6u
xrcode2 code2_src code2 0 rppd w=1u l=3.6u
xrcode1 code1_src code1 0 rppd w=1u l=3.6u
xrcode0 code0_src code0 0 rppd w=1u l=3.6u

xdut vdd_steer 0 sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0
+ grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_steer

* the core as the load: both arrays with their feed bypass, and both arms
xarray_tx vdd ftx gtx_n3 gtx_n2 gtx_n1 gtx_n0 portis_array
xarray_rx vdd frx grx_n3 grx_n2 grx_n1 grx_n0 portis_array
xarm_tx tx ftx 0 portis_arm
xarm_rx rx frx 0 portis_arm

* throws in 50 ohm
rtx tx 0 50
rrx rx 0 50

.control
save vdd sel ftx frx gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 vsense#branch vsup#branch
tran 1n 40u 0 20n

let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]

* power-up: sel is low, so tx is released once the hold has run out
meas tran powerup_ftx find v(ftx) at=4n
meas tran powerup_frx find v(frx) at=4n
meas tran powerup_release trig v(vdd) val=$&vhalf rise=1 targ v(ftx) val=0.3 fall=1
let powerup_release_ns = powerup_release*1e9
print powerup_ftx powerup_frx powerup_release_ns

* gate and feed levels in each state
foreach node gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx
  meas tran sel0_code1010_$node find v($node) at=4.9u
  meas tran sel0_code0101_$node find v($node) at=9.9u
  meas tran sel1_code0101_$node find v($node) at=14.9u
  meas tran sel1_code1010_$node find v($node) at=19.9u
  meas tran sel0_code0000_$node find v($node) at=29.9u
  meas tran sel1_code0000_$node find v($node) at=34.9u
end

* logic check against nand(code | zero, enable), code 0 as full scale
let truth_errors = 0
foreach bit 3 2 1 0
  let odd = $bit - 2*floor($bit/2)
  let truth_errors = truth_errors + abs((sel0_code1010_gtx_n$bit gt vhalf) - 1) + abs((sel0_code1010_grx_n$bit gt vhalf) - (1 - odd))
  let truth_errors = truth_errors + abs((sel0_code0101_gtx_n$bit gt vhalf) - 1) + abs((sel0_code0101_grx_n$bit gt vhalf) - odd)
  let truth_errors = truth_errors + abs((sel1_code0101_gtx_n$bit gt vhalf) - odd) + abs((sel1_code0101_grx_n$bit gt vhalf) - 1)
  let truth_errors = truth_errors + abs((sel1_code1010_gtx_n$bit gt vhalf) - (1 - odd)) + abs((sel1_code1010_grx_n$bit gt vhalf) - 1)
  let truth_errors = truth_errors + abs((sel0_code0000_gtx_n$bit gt vhalf) - 1) + abs((sel0_code0000_grx_n$bit gt vhalf) - 0)
  let truth_errors = truth_errors + abs((sel1_code0000_gtx_n$bit gt vhalf) - 0) + abs((sel1_code0000_grx_n$bit gt vhalf) - 1)
end
print truth_errors

* feed hold: rx falls at 10 us, tx at 20 us
meas tran frx_fall trig v(frx) val=0.8 fall=1 td=9.9u targ v(frx) val=0.3 fall=1 td=9.9u
meas tran ftx_fall trig v(ftx) val=0.8 fall=1 td=19.9u targ v(ftx) val=0.3 fall=1 td=19.9u
meas tran frx_hold trig v(sel) val=$&vhalf rise=1 td=9.9u targ v(frx) val=0.3 fall=1 td=9.9u
meas tran ftx_hold trig v(sel) val=$&vhalf fall=1 td=19.9u targ v(ftx) val=0.3 fall=1 td=19.9u
let frx_fall_ns = frx_fall*1e9
let ftx_fall_ns = ftx_fall*1e9
let frx_hold_ns = frx_hold*1e9
let ftx_hold_ns = ftx_hold*1e9
print frx_fall_ns ftx_fall_ns frx_hold_ns ftx_hold_ns

* feed hold from full scale at code 0: rx falls at 30 us, tx at 35 us
meas tran frx_fall_fs trig v(frx) val=0.8 fall=1 td=29.9u targ v(frx) val=0.3 fall=1 td=29.9u
meas tran ftx_fall_fs trig v(ftx) val=0.8 fall=1 td=34.9u targ v(ftx) val=0.3 fall=1 td=34.9u
meas tran frx_hold_fs trig v(sel) val=$&vhalf rise=1 td=29.9u targ v(frx) val=0.3 fall=1 td=29.9u
meas tran ftx_hold_fs trig v(sel) val=$&vhalf fall=1 td=34.9u targ v(ftx) val=0.3 fall=1 td=34.9u
let frx_fall_fs_ns = frx_fall_fs*1e9
let ftx_fall_fs_ns = ftx_fall_fs*1e9
let frx_hold_fs_ns = frx_hold_fs*1e9
let ftx_hold_fs_ns = ftx_hold_fs*1e9
print frx_fall_fs_ns ftx_fall_fs_ns frx_hold_fs_ns ftx_hold_fs_ns

* idle current of the block, and all supply current for reference
meas tran idd_sel0 avg i(vsense) from=23u to=25u
meas tran idd_sel1 avg i(vsense) from=13u to=15u
meas tran isup_sel0 avg i(vsup) from=23u to=25u
meas tran isup_sel1 avg i(vsup) from=13u to=15u
let idd_sel0_na = idd_sel0*1e9
let idd_sel1_na = idd_sel1*1e9
let isup_sel0_ua = -isup_sel0*1e6
let isup_sel1_ua = -isup_sel1*1e6
print idd_sel0_na idd_sel1_na isup_sel0_ua isup_sel1_ua

* the same at code 0, where the zero detector output is high
meas tran idd_code0_sel0 avg i(vsense) from=38u to=40u
meas tran idd_code0_sel1 avg i(vsense) from=33u to=35u
meas tran isup_code0_sel0 avg i(vsup) from=38u to=40u
meas tran isup_code0_sel1 avg i(vsup) from=33u to=35u
let idd_code0_sel0_na = idd_code0_sel0*1e9
let idd_code0_sel1_na = idd_code0_sel1*1e9
let isup_code0_sel0_ua = -isup_code0_sel0*1e6
let isup_code0_sel1_ua = -isup_code0_sel1*1e6
print idd_code0_sel0_na idd_code0_sel1_na isup_code0_sel0_ua isup_code0_sel1_ua
.endc

.end
