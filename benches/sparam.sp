PORTIS S-parameters, both states, with the pad at its nominal and 15% either side, at full-scale code and at code 0
.include spice/portis.sp

.param sel=0 coded=1 cpad=61f pad=1
vdd vdd 0 {vdd}
xdut ant tx rx vdd 0 sel code3 code2 code1 code0 trim_en clk iref sat portis cpad={cpad}

* the pad at ant, outside the macro, an ideal capacitor because the kit's bondpad card is empty;
* the macro gives up the nominal cpad, and the pad itself moves by pad about it
cpadant ant 0 {pad*cpad}

* control pins through 1 kohm
vsel sel_src 0 {sel*vdd}
xrsel sel_src sel 0 rppd w=1u l=3.7u
vcode code_src 0 {coded*vdd}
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

* rf ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_inverter

.control
set wr_singlescale
set wr_vecnames
foreach spread 0.85 1 1.15
  alterparam pad=$spread
  foreach state 0 1
    alterparam sel=$state
    reset
    sp lin 121 20e9 80e9
    wrdata sparam_pad{$spread}_sel{$state}.txt s_1_1 s_2_1 s_3_1
    destroy all
  end
end

* power taken by the esd stub against the power that reaches the selected throw, nominal pad
alterparam pad=1
foreach state 0 1
  alterparam sel=$state
  reset
  ac lin 1 50e9 50e9
  if $state eq 0
    let through = v(tx)
  else
    let through = v(rx)
  end
  let stub = 0.5*real(v(xdut.xlines.junction)*conj(i(l.xdut.xlines.lstub)))
  let delivered = 0.5*mag(through)^2/50
  let stub_loss = 10*log10(1 + stub/delivered)
  echo "stub_loss_sel{$state}_db = $&stub_loss"
  destroy all
end

* code pins all low, as on an unsorted die
alterparam coded=0
foreach state 0 1
  alterparam sel=$state
  reset
  sp lin 121 20e9 80e9
  wrdata sparam_code0_sel{$state}.txt s_1_1 s_2_1 s_3_1
  destroy all
end

* idle arm at its throw through the loop, feed held low as in use, against what the throw end holds
alterparam coded=1
foreach state 0 1
  alterparam sel=$state
  reset
  ac lin 1 50e9 50e9
  if $state eq 0
    let admittance = i(l.xdut.lloop_tx)/v(tx)
  else
    let admittance = i(l.xdut.lloop_rx)/v(rx)
  end
  let idle_ff = imag(admittance)/(2*pi*50e9)*1e15
  let idle_ohm = 1/real(admittance)
  echo "idle_arm_sel{$state}_ff = $&idle_ff"
  echo "idle_arm_sel{$state}_ohm = $&idle_ohm"
  destroy all
end
.endc
.end
