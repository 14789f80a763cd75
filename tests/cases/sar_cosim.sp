PORTIS SAR search through d_cosim with a digital saturation model

* clock, reset and start
vclk clk_a 0 pulse(0 1.2 10n 50p 50p 9.95n 20n)
vrst rst_a 0 pwl(0 0 25n 0 25.05n 1.2 1692n 1.2 1692.05n 0 1702n 0 1702.05n 1.2)
vstart start_a 0 pulse(0 1.2 125n 50p 50p 39.95n 200n)

* case select, one case per 200 ns window from 100 ns
vsel0 sel0_a 0 pulse(0 1.2 305n 50p 50p 199.95n 400n)
vsel1 sel1_a 0 pulse(0 1.2 505n 50p 50p 399.95n 800n)
vsel2 sel2_a 0 pwl(0 0 905n 0 905.05n 1.2)

* comparator stuck at 1 in the ninth window, which a reset opens
vstuck stuck_a 0 pwl(0 0 1692n 0 1692.05n 1.2)

aadc [clk_a rst_a start_a sel0_a sel1_a sel2_a stuck_a] [clk rst_n start sel0 sel1 sel2 stuck] adc
.model adc adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p

* logic under test
adut [clk rst_n start sat] [code3 code2 code1 code0 done nosat fault] dut
.model dut d_cosim simulation="./portis_sar_cosim.so" delay=10p

* saturation model, sat = 1 for code >= threshold of the selected case
* d_lut reads its first input as the lsb, so each group of 16 characters is one
* case. The thresholds (1 6 16 15 8 9 2 12) are listed again in the foreach below
* and in tests/test_sar_cosim.sh, where threshold 0 stands for the stuck case.
alut [code0 code1 code2 code3 sel0 sel1 sel2] compare lut
.model lut d_lut rise_delay=10p fall_delay=10p
+ table_values="01111111111111110000001111111111000000000000000000000000000000010000000011111111000000000111111100111111111111110000000000001111"

astuck [compare stuck] decision stuck_or
.model stuck_or d_or rise_delay=10p fall_delay=10p

* comparator decides while clk is low and holds sat until the next fall
alatch decision ~clk null null sat null latch
.model latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* readout
adac [code3 code2 code1 code0 done nosat fault] [q3 q2 q1 q0 qdone qnosat qfault] dac
.model dac dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
bcode qcode 0 v=8*u(v(q3)-0.6)+4*u(v(q2)-0.6)+2*u(v(q1)-0.6)+u(v(q0)-0.6)

.control
set num_threads=1
tran 20p 1.9u

let case = 0
foreach threshold 1 6 16 15 8 9 2 12 0
  let window = 100n + 200n*case
  let start_edge = window + 30n
  let read_time = window + 185n

  * presets show any measure that did not run
  let code_read = -1
  let done_read = -1
  let nosat_read = -1
  let fault_read = -1
  let done_time = -1
  meas tran code_read find v(qcode) at=$&read_time
  meas tran done_read find v(qdone) at=$&read_time
  meas tran nosat_read find v(qnosat) at=$&read_time
  meas tran fault_read find v(qfault) at=$&read_time
  meas tran done_time when v(qdone)=0.6 rise=1 td=$&window

  let code_value = floor(code_read + 0.5)
  let done_value = floor(done_read/1.2 + 0.5)
  let nosat_value = floor(nosat_read/1.2 + 0.5)
  let fault_value = floor(fault_read/1.2 + 0.5)
  let edges = floor((done_time - start_edge)/20n + 0.5) + 1
  echo thr{$threshold}_code = $&code_value
  echo thr{$threshold}_done = $&done_value
  echo thr{$threshold}_nosat = $&nosat_value
  echo thr{$threshold}_fault = $&fault_value
  echo thr{$threshold}_edges = $&edges
  let case = case + 1
end
.endc
.end
