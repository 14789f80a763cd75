portis_comparator: 10 mV decisions at both ends of the common mode, idle current, clock to sat
.include spice/portis_comparator.sp

.param vdd=1.2
.param cm_low=0.2
.param cm_high=0.5
.param step=0.01

* supplies, one per comparator so that each current is its own
vsupply_low vdd_low 0 {vdd}
vsupply_high vdd_high 0 {vdd}
vbench vbench 0 {vdd}

* 50 MHz clock through 1 kohm, low phase evaluates
vclock clock_src 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
xrclock clock_src clk 0 rppd w=1u l=3.6u

* trim_en falls in the reset phase after the seventh decision, then the clock keeps running
vtrim trim_src 0 pwl(0 0 3n 0 3.1n {vdd} 145n {vdd} 145.1n 0)
xrtrim trim_src trim_en 0 rppd w=1u l=3.6u

* inp steps in the reset phases, 10 mV below, below, above, above, below, above, below
vinp_low inp_low_src 0 pwl(0 {cm_low-step} 43n {cm_low-step} 43.1n {cm_low+step} 83n {cm_low+step}
+ 83.1n {cm_low-step} 103n {cm_low-step} 103.1n {cm_low+step} 123n {cm_low+step} 123.1n {cm_low-step})
vinp_high inp_high_src 0 pwl(0 {cm_high-step} 43n {cm_high-step} 43.1n {cm_high+step} 83n {cm_high+step}
+ 83.1n {cm_high-step} 103n {cm_high-step} 103.1n {cm_high+step} 123n {cm_high+step} 123.1n {cm_high-step})

* collector as a stiff 164 ohm source with no capacitance, the worst case for kick on inp
xrinp_low inp_low_src inp_low 0 rppd w=2u l=1u
xrinp_high inp_high_src inp_high 0 rppd w=2u l=1u

* threshold through 10 kohm, with the 1.0 pF bypass that the replica holds
vinn_low inn_low_src 0 {cm_low}
vinn_high inn_high_src 0 {cm_high}
xrinn_low inn_low_src inn_low 0 rppd w=0.5u l=19.4u
xrinn_high inn_high_src inn_high 0 rppd w=0.5u l=19.4u
xcinn_low inn_low 0 cap_cmim w=26u l=26u
xcinn_high inn_high 0 cap_cmim w=26u l=26u

xcmp_low vdd_low 0 trim_en clk inp_low inn_low sat_low portis_comparator
xcmp_high vdd_high 0 trim_en clk inp_high inn_high sat_high portis_comparator

* sat loads, one logic input each
xload_low_p sat_low_n sat_low vbench vbench sg13_lv_pmos w=1u l=0.13u
xload_low_n sat_low_n sat_low 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_high_p sat_high_n sat_high vbench vbench sg13_lv_pmos w=1u l=0.13u
xload_high_n sat_high_n sat_high 0 0 sg13_lv_nmos w=0.5u l=0.13u

.options method=gear reltol=1e-4

.control
save clk sat_low sat_high inn_low inn_high vbench i(vsupply_low) i(vsupply_high)
tran 5p 270n 0 10p

meas tran supply find v(vbench) at=1n
let half = supply/2

* decisions, read at the rising clock edges as the logic reads them
let decision_errors = 0
let sat_below_cm200_v = supply
let sat_below_cm500_v = supply
let sat_above_cm200_v = 0 - supply
let sat_above_cm500_v = 0 - supply
foreach edge 1 2 5 7
  meas tran below_cm200_edge$edge find v(sat_low) when v(clk)=$&half rise=$edge
  meas tran below_cm500_edge$edge find v(sat_high) when v(clk)=$&half rise=$edge
  let sat_below_cm200_v = min(sat_below_cm200_v, below_cm200_edge$edge)
  let sat_below_cm500_v = min(sat_below_cm500_v, below_cm500_edge$edge)
  let decision_errors = decision_errors + (below_cm200_edge$edge lt half) + (below_cm500_edge$edge lt half)
end
foreach edge 3 4 6
  meas tran above_cm200_edge$edge find v(sat_low) when v(clk)=$&half rise=$edge
  meas tran above_cm500_edge$edge find v(sat_high) when v(clk)=$&half rise=$edge
  let sat_above_cm200_v = max(sat_above_cm200_v, above_cm200_edge$edge)
  let sat_above_cm500_v = max(sat_above_cm500_v, above_cm500_edge$edge)
  let decision_errors = decision_errors + (above_cm200_edge$edge gt half) + (above_cm500_edge$edge gt half)
end

* clock fall to sat, first rising and first falling decision
meas tran rise_cm200 trig v(clk) val=$&half fall=1 targ v(sat_low) val=$&half rise=1
meas tran fall_cm200 trig v(clk) val=$&half fall=3 targ v(sat_low) val=$&half fall=1
meas tran rise_cm500 trig v(clk) val=$&half fall=1 targ v(sat_high) val=$&half rise=1
meas tran fall_cm500 trig v(clk) val=$&half fall=3 targ v(sat_high) val=$&half fall=1
let delay_rise_cm200_ps = rise_cm200*1e12
let delay_fall_cm200_ps = fall_cm200*1e12
let delay_rise_cm500_ps = rise_cm500*1e12
let delay_fall_cm500_ps = fall_cm500*1e12
let clk_to_sat_ps = max(max(delay_rise_cm200_ps, delay_fall_cm200_ps), max(delay_rise_cm500_ps, delay_fall_cm500_ps))

* threshold disturbance while the trim runs
meas tran inn_cm200_max max v(inn_low) from=10n to=140n
meas tran inn_cm200_min min v(inn_low) from=10n to=140n
meas tran inn_cm500_max max v(inn_high) from=10n to=140n
meas tran inn_cm500_min min v(inn_high) from=10n to=140n
let inn_kick_cm200_mv = 1e3*max(inn_cm200_max - 0.2, 0.2 - inn_cm200_min)
let inn_kick_cm500_mv = 1e3*max(inn_cm500_max - 0.5, 0.5 - inn_cm500_min)

* supply current, trimming and at trim_en = 0
meas tran active_cm200 avg i(vsupply_low) from=10n to=140n
meas tran active_cm500 avg i(vsupply_high) from=10n to=140n
meas tran idle_cm200 avg i(vsupply_low) from=170n to=270n
meas tran idle_cm500 avg i(vsupply_high) from=170n to=270n
meas tran sat_idle_cm200 max v(sat_low) from=170n to=270n
meas tran sat_idle_cm500 max v(sat_high) from=170n to=270n
let active_current_ua = -1e6*min(active_cm200, active_cm500)
let idle_current_na = -1e9*min(idle_cm200, idle_cm500)
let sat_idle_v = max(sat_idle_cm200, sat_idle_cm500)

print sat_below_cm200_v sat_above_cm200_v sat_below_cm500_v sat_above_cm500_v decision_errors
print delay_rise_cm200_ps delay_fall_cm200_ps delay_rise_cm500_ps delay_fall_cm500_ps clk_to_sat_ps
print inn_kick_cm200_mv inn_kick_cm500_mv
print active_current_ua idle_current_na sat_idle_v
.endc

.end
