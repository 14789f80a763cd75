portis_steer: truth table, feed hold, idle current, release timers, pre-charge and supply current through sel edges
.include spice/portis_steer.sp
.include spice/portis_array.sp
.include spice/portis_arm.sp
.param vdd=1.2

* supply up in 1 ns, faster than the power-on hold
vsup vdd 0 pwl(0 0 1n {vdd})
vsense vdd vdd_steer dc 0

* control inputs through 1 kohm, 100 ps edges, 5 us per state
* sel also rises at 25 ns and falls at 40 ns, with 200 ps edges, for the edge figures
vsel sel_src 0 pwl(0 0 25n 0 25.2n {vdd} 40n {vdd} 40.2n 0 10u 0 10.0001u {vdd} 20u {vdd} 20.0001u 0 30u 0 30.0001u {vdd} 35u {vdd} 35.0001u 0)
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

* switching threshold of the keep inverter, from a self-biased copy of the same size on its own supply
vthreshold vdd_threshold 0 {vdd}
xthreshold threshold threshold vdd_threshold 0 portis_steer_inv wn=3u wp=8u

.control
set num_threads=1
save vdd sel ftx frx gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 vsense#branch vsup#branch threshold
+ xdut.timer_tx xdut.timer_rx xdut.keep_tx xdut.keep_rx xdut.hold_tx xdut.hold_rx xdut.pre_tx_n xdut.pre_rx_n

* power-up and the two sel edges, at 2 ps steps at most
tran 1p 55n 0 2p

let vdd_end = v(vdd)[length(v(vdd)) - 1]
let vhalf = 0.5*vdd_end
meas tran keep_threshold find v(threshold) at=20n > /dev/null
let keep_threshold_v = keep_threshold
print keep_threshold_v

* The crowbar is the time during which a pre-charge gate is more than 0.35 V below vdd while the
* pull-down gate of the same feed is above 0.35 V, summed over both feeds and taken on the
* simulator's own time points.
let points = length(time)
let step = time[1,points - 1] - time[0,points - 2]
let pre_limit = vdd_end - 0.35
let crowbar = (v(xdut.pre_tx_n) lt pre_limit)*(v(xdut.hold_tx) gt 0.35) + (v(xdut.pre_rx_n) lt pre_limit)*(v(xdut.hold_rx) gt 0.35)

* tx turns on at the rising edge, rx at the falling one
foreach edge tx_on rx_on
  strcmp first "$edge" "tx_on"
  if $first = 0
    set new = tx
    set old = rx
    set dir = rise
    let start = 24.9n
  else
    set new = rx
    set old = tx
    set dir = fall
    let start = 39.9n
  end
  let stop = start + 10n

  * timer clear and charge, from the sel crossing at the pin
  meas tran {$edge}_clear trig v(sel) val=$&vhalf $dir=1 td=$&start targ v(xdut.timer_$new) val=$&keep_threshold fall=1 td=$&start > /dev/null
  meas tran {$edge}_charge trig v(sel) val=$&vhalf $dir=1 td=$&start targ v(xdut.keep_$old) val=$&vhalf fall=1 td=$&start > /dev/null
  let {$edge}_timer_clear_ns = 1e9*{$edge}_clear
  let {$edge}_timer_charge_ns = 1e9*{$edge}_charge
  let {$edge}_timer_ratio = {$edge}_charge/{$edge}_clear
  print {$edge}_timer_charge_ns {$edge}_timer_clear_ns {$edge}_timer_ratio

  * pre-charge length, and how long the pull-down has been off when it starts
  meas tran {$edge}_pre trig v(xdut.pre_{$new}_n) val=$&vhalf fall=1 td=$&start targ v(xdut.pre_{$new}_n) val=$&vhalf rise=1 td=$&start > /dev/null
  meas tran {$edge}_lead trig v(xdut.hold_$new) val=0.35 fall=1 td=$&start targ v(xdut.pre_{$new}_n) val=$&pre_limit fall=1 td=$&start > /dev/null
  let window = (time ge start)*(time lt stop)
  let {$edge}_precharge_ns = 1e9*{$edge}_pre
  let {$edge}_interlock_ps = 1e12*{$edge}_lead
  let {$edge}_crowbar_ps = 1e12*mean(step*crowbar[1,points - 1]*window[1,points - 1])*length(step)
  print {$edge}_precharge_ns {$edge}_interlock_ps {$edge}_crowbar_ps

  * block supply current through the edge, over the steady level in the 2 ns before it
  let before = start - 2n
  meas tran {$edge}_idd_before avg i(vsense) from=$&before to=$&start > /dev/null
  meas tran {$edge}_idd_max max i(vsense) from=$&start to=$&stop > /dev/null
  meas tran {$edge}_idd_integral integ i(vsense) from=$&start to=$&stop > /dev/null
  let {$edge}_idd_peak_ma = 1e3*{$edge}_idd_max
  let {$edge}_idd_charge_pc = 1e12*({$edge}_idd_integral - {$edge}_idd_before*(stop - start))
  print {$edge}_idd_peak_ma {$edge}_idd_charge_pc
end

* states, holds and idle current on the long run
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
