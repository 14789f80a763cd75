PORTIS bias power, both states, full-scale code, trim idle
.include spice/portis.sp

vdd vdd 0 {vdd}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis

* sel rises at 100 ns, 100 ps edge, through 1 kohm
vsel sel_src 0 pwl(0 0 100n 0 100.1n {vdd})
xrsel sel_src sel 0 rppd w=1u l=3.7u
vcode code_src 0 {vdd}
xrc3 code_src code3 0 rppd w=1u l=3.7u
xrc2 code_src code2 0 rppd w=1u l=3.7u
xrc1 code_src code1 0 rppd w=1u l=3.7u
xrc0 code_src code0 0 rppd w=1u l=3.7u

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
.endc
.end
