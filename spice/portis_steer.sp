* portis_steer: arm enables, array gates with code 0 read as full scale, and feed pull-downs

.subckt portis_steer vdd vss sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0
+ grx_n3 grx_n2 grx_n1 grx_n0 ftx frx

* arm enables
xsel sel sel_n vdd vss portis_steer_inv wn=0.3u wp=0.6u $ one small load on sel
xentx sel_n en_tx vdd vss portis_steer_inv wn=1u wp=2u
xenrx en_tx en_rx vdd vss portis_steer_inv wn=1u wp=2u

* code 0 reads as full scale
* unsorted dies and code pins that come up low still route with full drive
xzero code3 code2 code1 code0 zero vdd vss portis_steer_nor4

* tx array gates, g_n = !((code | zero) & en)
* the array units are 1u/0.13u, so the gates carry 8, 4, 2 and 1 um of pmos gate
xgtx3 code3 zero en_tx gtx_n3 vdd vss portis_steer_oai21 wn=2u wp=4u
xgtx2 code2 zero en_tx gtx_n2 vdd vss portis_steer_oai21 wn=1u wp=2u
xgtx1 code1 zero en_tx gtx_n1 vdd vss portis_steer_oai21 wn=1u wp=1u
xgtx0 code0 zero en_tx gtx_n0 vdd vss portis_steer_oai21 wn=1u wp=1u

* rx array gates
xgrx3 code3 zero en_rx grx_n3 vdd vss portis_steer_oai21 wn=2u wp=4u
xgrx2 code2 zero en_rx grx_n2 vdd vss portis_steer_oai21 wn=1u wp=2u
xgrx1 code1 zero en_rx grx_n1 vdd vss portis_steer_oai21 wn=1u wp=1u
xgrx0 code0 zero en_rx grx_n0 vdd vss portis_steer_oai21 wn=1u wp=1u

* feed holds
* each pull-down gate has its own inverter from the arm enable, so it switches together with
* that arm's array gates and never holds the feed against an array that is fully on
xholdtx en_tx hold_tx vdd vss portis_steer_inv wn=1u wp=2u
xholdrx en_rx hold_rx vdd vss portis_steer_inv wn=1u wp=2u
xpdtx ftx hold_tx vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xpdrx frx hold_rx vss vss sg13_lv_nmos w=10u l=0.13u ng=4

.ends portis_steer

.subckt portis_steer_inv a y vdd vss wn=0.5u wp=1u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends portis_steer_inv

* y = !((a | b) & c); c is the enable and alone pulls y up, so the arm turns off through one device
.subckt portis_steer_oai21 a b c y vdd vss wn=1u wp=1u
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpa y a mid_p vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb mid_p b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmna y a mid_n vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb y b mid_n vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnc mid_n c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends portis_steer_oai21

* static code pins only, so the four-high pmos stack may be slow
.subckt portis_steer_nor4 a b c d y vdd vss
xmpa p1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpb p2 b p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpc p3 c p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpd y d p3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnd y d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends portis_steer_nor4
