6 dB tee attenuator with a series capacitor, as a two-port for the s-parameter reader
* ideal elements: this is a test case with an answer known in closed form, not part of the macro

vin in 0 dc 0 ac 1 portnum 1 z0 50
vout out 0 dc 0 ac 0 portnum 2 z0 50

rseries1 in mid 16.61
rshunt mid 0 66.93
rseries2 mid cap 16.61
cseries cap out 100f

.control
set wr_singlescale
set wr_vecnames
sp lin 81 30e9 70e9
wrdata attenuator.txt s_1_1 s_2_1
.endc
.end
