portis_steer: short sel pulses and back-to-back sel edges, make before break and keep pulses
.include spice/portis_steer.sp
.include spice/portis_array.sp
.include spice/portis_arm.sp
.param vdd=1.2

* supply up in 1 ns, then 30 ns for the power-on hold to run out
vsup vdd 0 pwl(0 0 1n {vdd})
vsense vdd vdd_steer dc 0

* sel edges of 100 ps from 10 to 90%, from a smooth source through 1 kohm
* one case every 12 ns from 30 ns, with sel set high at 78 ns and low at 138 ns between the groups
.param tau=45.5p
.func up(t0) {0.5*(1 + tanh((time - t0)/tau))}
bsel sel_src 0 v = {vdd}*(
+ up(30n) - up(30.1n) + up(42n) - up(42.25n) + up(54n) - up(54.5n) + up(66n) - up(67n)
+ + up(78n)
+ - up(90n) + up(90.1n) - up(102n) + up(102.25n) - up(114n) + up(114.5n) - up(126n) + up(127n)
+ - up(138n)
+ + up(150n) - up(150.15n) + up(150.3n) - up(150.45n) + up(150.6n)
+ - up(162n) + up(162.15n) - up(162.3n) + up(162.45n) - up(162.6n)
+ + up(174n) - up(174.4n) + up(174.8n) - up(175.2n) + up(175.6n)
+ - up(186n) + up(186.4n) - up(186.8n) + up(187.2n) - up(187.6n)
+ + up(198n) - up(199n) + up(200n) - up(201n) + up(202n)
+ - up(210n) + up(211n) - up(212n) + up(213n) - up(214n))
xrsel sel_src sel 0 rppd w=1u l=3.6u $ 1.0 kohm at typical

* code 1, the weakest drive of a feed
vcode3 code3_src 0 dc 0
vcode2 code2_src 0 dc 0
vcode1 code1_src 0 dc 0
vcode0 code0_src 0 dc {vdd}
xrcode3 code3_src code3 0 rppd w=1u l=3.6u
xrcode2 code2_src code2 0 rppd w=1u l=3.6u
xrcode1 code1_src code1 0 rppd w=1u l=3.6u
xrcode0 code0_src code0 0 rppd w=1u l=3.6u

xdut vdd_steer 0 sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0
+ grx_n3 grx_n2 grx_n1 grx_n0 ftx frx portis_steer

* the core as the load
xarray_tx vdd ftx gtx_n3 gtx_n2 gtx_n1 gtx_n0 portis_array
xarray_rx vdd frx grx_n3 grx_n2 grx_n1 grx_n0 portis_array
xarm_tx tx ftx 0 portis_arm
xarm_rx rx frx 0 portis_arm
rtx tx 0 50
rrx rx 0 50

.control
set num_threads=1
save vdd sel ftx frx xdut.keep_tx xdut.keep_rx xdut.en_tx xdut.en_rx xdut.hold_tx xdut.hold_rx xdut.pre_tx_n xdut.pre_rx_n
tran 1p 222n 0 2p

let vdd_end = v(vdd)[length(v(vdd)) - 1]
let vhalf = 0.5*vdd_end
let pre_limit = vdd_end - 0.35
let points = length(time)
let step = time[1,points - 1] - time[0,points - 2]

* highN holds sel high for N ps from low and lowN holds it low for N ps from high
* riseN and fallN are five edges N ps apart that start with a rise or a fall
set cases = ( high100 high250 high500 high1000 low100 low250 low500 low1000 rise150 fall150 rise400 fall400 rise1000 fall1000 )
let starts = vector(14)
let starts[0] = 30n
let starts[1] = 42n
let starts[2] = 54n
let starts[3] = 66n
let starts[4] = 90n
let starts[5] = 102n
let starts[6] = 114n
let starts[7] = 126n
let starts[8] = 150n
let starts[9] = 162n
let starts[10] = 174n
let starts[11] = 186n
let starts[12] = 198n
let starts[13] = 210n

* both enables low together, with the lowest point of the higher enable and of the higher feed
let both_low = (v(xdut.en_tx) lt vhalf)*(v(xdut.en_rx) lt vhalf)
let enable_high = 0.5*(v(xdut.en_tx) + v(xdut.en_rx) + abs(v(xdut.en_tx) - v(xdut.en_rx)))
let feed_high = 0.5*(v(ftx) + v(frx) + abs(v(ftx) - v(frx)))

* pre-charge gate more than 0.35 V below vdd while the pull-down gate of the same feed is above 0.35 V
let crowbar = (v(xdut.pre_tx_n) lt pre_limit)*(v(xdut.hold_tx) gt 0.35) + (v(xdut.pre_rx_n) lt pre_limit)*(v(xdut.hold_rx) gt 0.35)

let index = 0
foreach case $cases
  let start = starts[index] - 0.5n
  let stop = start + 12n
  let window = (time ge start)*(time lt stop)
  let {$case}_both_low_ps = 1e12*mean(step*both_low[1,points - 1]*window[1,points - 1])*length(step)
  let {$case}_crowbar_ps = 1e12*mean(step*crowbar[1,points - 1]*window[1,points - 1])*length(step)
  let {$case}_enable_floor_v = vecmin(enable_high*window + 10*(1 - window))
  let {$case}_feed_floor_v = vecmin(feed_high*window + 10*(1 - window))
  print {$case}_both_low_ps {$case}_enable_floor_v {$case}_feed_floor_v {$case}_crowbar_ps

  * The shortest keep and enable pulses that both start and end in the window. A keep that
  * is high when the window opens or still high when it closes is a steady state, not a pulse.
  * A runt crosses 30% or 70% of vdd without crossing the other level.
  foreach kind keep en
    let shortest = 1
    let pulses = 0
    let runts = 0
    foreach arm tx rx
      let low_band = v(xdut.{$kind}_$arm) gt 0.3*vdd_end
      let high_band = v(xdut.{$kind}_$arm) gt 0.7*vdd_end
      let band_rises = (low_band[1,points - 1] gt low_band[0,points - 2]) - (high_band[1,points - 1] gt high_band[0,points - 2])
      let band_falls = (high_band[0,points - 2] gt high_band[1,points - 1]) - (low_band[0,points - 2] gt low_band[1,points - 1])
      let runts = runts + floor(abs(mean(band_rises*window[1,points - 1]))*(points - 1) + 0.5) + floor(abs(mean(band_falls*window[1,points - 1]))*(points - 1) + 0.5)
      let high = v(xdut.{$kind}_$arm) gt vhalf
      * a count taken as a mean times the length, rounded, since the product misses a whole number by a few ulp
      let rises = floor(mean((high[1,points - 1] gt high[0,points - 2])*window[1,points - 1])*(points - 1) + 0.5)
      let count = 1
      while count le rises
        meas tran rise_at when v(xdut.{$kind}_$arm)=$&vhalf rise=$&count from=$&start to=$&stop > /dev/null
        let falls = mean((high[0,points - 2] gt high[1,points - 1])*(time[1,points - 1] gt rise_at)*window[1,points - 1])
        if falls gt 0
          meas tran fall_at when v(xdut.{$kind}_$arm)=$&vhalf fall=1 from=$&rise_at to=$&stop > /dev/null
          let pulses = pulses + 1
          let shortest = (fall_at - rise_at)*(fall_at - rise_at lt shortest) + shortest*(fall_at - rise_at ge shortest)
        end
        let count = count + 1
      end
    end
    let {$case}_{$kind}_pulses = pulses
    let {$case}_{$kind}_runts = runts
    print {$case}_{$kind}_pulses {$case}_{$kind}_runts
    if pulses gt 0
      let {$case}_{$kind}_min_ns = 1e9*shortest
      print {$case}_{$kind}_min_ns
    end
  end
  let index = index + 1
end
.endc

.end
