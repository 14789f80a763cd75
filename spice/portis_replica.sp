* portis_replica: arm slice with a gated test current, for the sort trim

.subckt portis_replica vdd vss trim_en code3 code2 code1 code0 iref col vth

* slice device, as in the arm
xq col base vss vss npn13G2 Nx=10 selft=0

* base feed and array scaled down so the test current stays at a few mA; an arm device takes
* 24.7 times the replica's base current at typ and sort (trim bench, replica_ratio)
xrb feed base vss rppd w=0.5u l=76u
xm0 feed g_n0 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm1a feed g_n1 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm1b feed g_n1 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm2a feed g_n2 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm2b feed g_n2 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm2c feed g_n2 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm2d feed g_n2 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3a feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3b feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3c feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3d feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3e feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3f feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3g feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u
xm3h feed g_n3 vdd vdd sg13_lv_pmos w=0.15u l=2.3u

* code gating, array off at trim_en = 0
xn3 g_n3 code3 trim_en vdd vss portis_replica_nand2
xn2 g_n2 code2 trim_en vdd vss portis_replica_nand2
xn1 g_n1 code1 trim_en vdd vss portis_replica_nand2
xn0 g_n0 code0 trim_en vdd vss portis_replica_nand2

* test current mirror, It = 28 iref
xmref iref iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmout col iref vdd vdd sg13_lv_pmos w=112u l=0.5u ng=56
xmoff iref trim_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* idle collector held at vss, so the comparator input never floats
xinv trim_n trim_en vdd vss portis_replica_inv
xmcol col trim_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* threshold, iref into 3.5 kohm
xmvth vth iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xrvth vth vss vss rppd w=1u l=13u
* comparator kickback bypass
xcvth vth vss cap_cmim w=26u l=26u

.ends portis_replica

.subckt portis_replica_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna y a mid vss sg13_lv_nmos w=0.5u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends portis_replica_nand2

.subckt portis_replica_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends portis_replica_inv
