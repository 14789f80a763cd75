PORTIS arm alone: Ron against base current, Coff in its idle terminations, and Vbe
.include spice/portis_arm.sp

.param ib=300u idle=0
vdd vdd 0 {vdd}
xarm rf feed 0 portis_arm

* base current into the feed, with 1 Mohm of source resistance
ib 0 feed dc {ib}
rsource feed 0 1meg
vrf rf 0 dc 0 ac 1

* idle terminations of the core: the feed-top bypass to vdd and the steering pull-down
xbypass feed vdd cap_cmim w=26u l=26u
xpulldown feed hold 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
vhold hold 0 {idle*vdd}

.control
set num_threads=1
foreach current 30u 60u 120u 210u 300u 450u 600u 900u
  alterparam ib=$current
  reset
  op
  let vbe = v(xarm.b1)
  echo "vbe_$current = $&vbe"
  ac lin 1 50e9 50e9
  let impedance = -1/i(vrf)
  let ron = real(impedance)
  echo "ron_$current = $&ron"
  destroy all
end

* collector side open at dc, feed held low and bypassed as in the core
alterparam ib=0
alterparam idle=1
reset
ac lin 1 50e9 50e9
let admittance = -i(vrf)
let coff_ff = imag(admittance)/(2*pi*50e9)*1e15
let roff = 1/real(admittance)
echo "coff_ff = $&coff_ff"
echo "roff = $&roff"
.endc
.end
