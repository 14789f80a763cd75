.subckt portis_steer_inv a y vdd vss wn=0.5u wp=1u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends portis_steer_inv

.subckt portis_steer_nand2 a b y vdd vss wn=1u wp=1u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends portis_steer_nand2

.subckt portis_steer vdd vss sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0
+ grx_n3 grx_n2 grx_n1 grx_n0 ftx frx

* arm enables
xsel sel sel_n vdd vss portis_steer_inv wn=0.3u wp=0.6u $ one small load on sel
xentx sel_n en_tx vdd vss portis_steer_inv wn=1u wp=2u $ sel to en_tx 0.20 ns at slow
xenrx en_tx en_rx vdd vss portis_steer_inv wn=1u wp=2u

* tx array gates
xgtx3 code3 en_tx gtx_n3 vdd vss portis_steer_nand2 wn=2u wp=4u $ 48 um of gate, rises in 0.22 ns at slow
xgtx2 code2 en_tx gtx_n2 vdd vss portis_steer_nand2 wn=1u wp=2u $ 24 um, 0.21 ns
xgtx1 code1 en_tx gtx_n1 vdd vss portis_steer_nand2 wn=1u wp=1u $ 12 um, 0.23 ns
xgtx0 code0 en_tx gtx_n0 vdd vss portis_steer_nand2 wn=1u wp=1u $ 6 um, 0.14 ns

* rx array gates
xgrx3 code3 en_rx grx_n3 vdd vss portis_steer_nand2 wn=2u wp=4u
xgrx2 code2 en_rx grx_n2 vdd vss portis_steer_nand2 wn=1u wp=2u
xgrx1 code1 en_rx grx_n1 vdd vss portis_steer_nand2 wn=1u wp=1u
xgrx0 code0 en_rx grx_n0 vdd vss portis_steer_nand2 wn=1u wp=1u

* feed holds
* each pull-down gate has its own inverter from the arm enable, so it switches together with
* that arm's array gates and never holds the feed against an array that is fully on
xholdtx en_tx hold_tx vdd vss portis_steer_inv wn=1u wp=2u
xholdrx en_rx hold_rx vdd vss portis_steer_inv wn=1u wp=2u
xpdtx ftx hold_tx vss vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 1.0 to 0.3 V in 0.70 ns at slow, 1.25 ns from sel
xpdrx frx hold_rx vss vss sg13_lv_nmos w=10u l=0.13u ng=4

.ends portis_steer
