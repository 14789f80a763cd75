* portis_array: 4-bit binary-weighted pmos base-current switch

.subckt portis_array vdd out g_n3 g_n2 g_n1 g_n0

* unit 1u/0.13u is 2.0 kohm in triode at typ and 2.7 kohm at slow, so full scale
* (15 units) is 180 ohm at slow, about 30% of the feed drop at 0.3 mA
xm0 out g_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u

xm1a out g_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm1b out g_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u

xm2a out g_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2b out g_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2c out g_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2d out g_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u

xm3a out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3b out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3c out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3d out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3e out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3f out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3g out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3h out g_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* feed-top bypass, 1.0 pF, so the rppd feed alone terminates the bases at rf
xcbp out vdd cap_cmim w=26u l=26u

.ends portis_array
