* hierarchical core as the schematic writes it
.subckt arm rf feed vss
xq1 c1 b1 vss vss npn13G2 Nx=10 selft=0
xq2 c2 b2 vss vss npn13G2 Nx=10
+ selft=0
xrb1 feed b1 vss rppd w=1u l=3.7u
xcb1 rf c1 vss cap_rfcmim w=10u l=10u
* xq9 c9 b9 vss vss npn13G2 Nx=10
.ends arm

.subckt core tx rx vdd vss ftx frx
xarm_tx tx ftx vss arm
xarm_rx rx frx vss arm $ mirror of the tx arm
xm1 ftx g vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends core

.subckt other a b
xq5 a b 0 0 npn13G2 Nx=1
.ends other
