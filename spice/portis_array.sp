* portis_array: 4-bit binary-weighted pmos base-current switch

.subckt portis_array vdd out g_n3 g_n2 g_n1 g_n0

* full scale (15 units of 1u/0.13u) gives 305 uA into the arm at slow (trim bench, ib_fs_ua),
* so the array takes about 56 mV, a third of the 0.17 V left above Vbe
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

* end dummies of the drawn row, all terminals at vdd
xmd1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmd2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

* feed-top bypass, 1.0 pF, so the rppd feed alone terminates the bases at rf
xcbp out vdd cap_cmim w=26u l=26u

.ends portis_array
