* flat core as an extraction writes it, devices renumbered
.subckt core tx rx vdd vss ftx frx
X0 frx g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X54 net_31_075_51_98 well_30_985_48_53 vss vss npn13g2 nx=10
X2 tx net_31_075_51_98 vss cap_rfcmim l=10u w=10u wfeed=3u
X57 net_92_825_51_98 well_92_735_48_53 vss vss npn13g2 nx=10
C1 tx vss 1.2e-14
.ends core
