PORTIS dc path from ant to vss with vdd off, lines at the dc resistance of their metal
.include spice/portis.sp

* supply off
vdd vdd 0 0
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis metal=1

* control pins and trim circuits at vss through 1 kohm
vpins pins 0 0
xrsel pins sel 0 rppd w=1u l=3.7u
xrc3 pins code3 0 rppd w=1u l=3.7u
xrc2 pins code2 0 rppd w=1u l=3.7u
xrc1 pins code1 0 rppd w=1u l=3.7u
xrc0 pins code0 0 rppd w=1u l=3.7u
xrtrim pins trim_en 0 rppd w=1u l=3.7u
xrclk pins clk 0 rppd w=1u l=3.7u
xrref pins iref 0 rppd w=1u l=3.7u

* about 1 ma into ant from 1 v through 1 kohm; the throws open
vtest test 0 1
xrtest test ant 0 rppd w=1u l=3.7u

.control
set num_threads=1
op
let ant_ma = -i(vtest)*1e3
let stub_ma = i(l.xdut.xlines.lstub)*1e3
let ant_dc_ohm = v(ant)/(-i(vtest))
let tx_mv = v(tx)*1e3
let rx_mv = v(rx)*1e3
let ant_mv = v(ant)*1e3
print ant_mv tx_mv rx_mv
echo "ant_ma = $&ant_ma"
echo "stub_ma = $&stub_ma"
echo "ant_dc_ohm = $&ant_dc_ohm"
.endc
.end
