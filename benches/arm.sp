PORTIS arm alone: Ron against base current, Coff, and Vbe
.include spice/portis_arm.sp

.param ib=300u
xarm rf feed 0 portis_arm

* base current into the feed, with 1 Mohm of source resistance
ib 0 feed dc {ib}
rsource feed 0 1meg
vrf rf 0 dc 0 ac 1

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

* collector side open at dc, base at vss through the feed
alterparam ib=0
reset
ac lin 1 50e9 50e9
let admittance = -i(vrf)
let coff_ff = imag(admittance)/(2*pi*50e9)*1e15
let roff = 1/real(admittance)
echo "coff_ff = $&coff_ff"
echo "roff = $&roff"
.endc
.end
