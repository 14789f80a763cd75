PORTIS bias power, both states, at full-scale code and at code 3, trim idle
.include spice/portis.sp

.param cpad=61f
vdd vdd 0 {vdd}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis cpad={cpad}
cpadant ant 0 {cpad}

* sel rises at 100 ns, 100 ps edge, through 1 kohm
vsel sel_src 0 pwl(0 0 100n 0 100.1n {vdd})
xrsel sel_src sel 0 rppd w=1u l=3.7u
.param set3=1 set2=1 set1=1 set0=1
vcode3 code3_src 0 {set3*vdd}
vcode2 code2_src 0 {set2*vdd}
vcode1 code1_src 0 {set1*vdd}
vcode0 code0_src 0 {set0*vdd}
xrc3 code3_src code3 0 rppd w=1u l=3.7u
xrc2 code2_src code2 0 rppd w=1u l=3.7u
xrc1 code1_src code1 0 rppd w=1u l=3.7u
xrc0 code0_src code0 0 rppd w=1u l=3.7u

* trim circuits idle
vtrim trim_src 0 0
xrtrim trim_src trim_en 0 rppd w=1u l=3.7u
vclk clk_src 0 0
xrclk clk_src clk 0 rppd w=1u l=3.7u
iref iref 0 0
xload sat satb vdd 0 bench_inverter

* rf ports in 50 ohm
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_inverter

.control
tran 0.1n 200n
let supply_mw = -v(vdd) * i(vdd) * 1e3
meas tran bias_sel0_mw avg supply_mw from=60n to=100n
meas tran bias_sel1_mw avg supply_mw from=160n to=200n
print bias_sel0_mw bias_sel1_mw

* full scale again at half the step, since a saturated arm drifts in transient at finer steps
reset
tran 0.05n 200n
let supply_mw = -v(vdd) * i(vdd) * 1e3
meas tran bias_half_sel0_mw avg supply_mw from=60n to=100n
meas tran bias_half_sel1_mw avg supply_mw from=160n to=200n
print bias_half_sel0_mw bias_half_sel1_mw

* code 3, which the trim bench's search gives at typ
alterparam set3=0
alterparam set2=0
reset
tran 0.1n 200n
let supply_mw = -v(vdd) * i(vdd) * 1e3
meas tran bias_code3_sel0_mw avg supply_mw from=60n to=100n
meas tran bias_code3_sel1_mw avg supply_mw from=160n to=200n
print bias_code3_sel0_mw bias_code3_sel1_mw
.endc
.end
