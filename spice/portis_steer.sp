* portis_steer: make-before-break arm enables, feed pre-charge and pull-downs, power-on hold, array gates with code 0 read as full scale

.subckt portis_steer vdd vss sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0
+ grx_n3 grx_n2 grx_n1 grx_n0 ftx frx

* selected arm
xsel sel sel_n vdd vss portis_steer_inv wn=1u wp=2u $ one small load on sel
xseltx sel_n sel_tx vdd vss portis_steer_inv wn=4u wp=8u
xselrx sel_tx sel_rx vdd vss portis_steer_inv wn=4u wp=8u

* make before break
* An arm turns on at once when it is selected and is released only when its own release timer
* has run out after it is deselected, so every change passes through isolate (both arms biased)
* and the antenna is never shared. Both timers start discharged, so the stage powers up into
* isolate. A gate sensing the feed is not used, because it cannot tell that an HBT is saturated.
xtimertx sel_tx timer_tx vdd vss portis_steer_timer
xtimerrx sel_rx timer_rx vdd vss portis_steer_timer

* power-on hold, about 8 ns: both timers are held discharged until the rc from vdd has charged,
* so that a supply that comes up faster than that passes through isolate; a slower supply
* comes up in the state that sel asks for
xrpor vdd por vss rhigh w=0.5u l=20u
xcpor por vss cap_cmim w=10u l=10u
xporn por por_n vdd vss portis_steer_inv wn=0.5u wp=1u
xclamptx timer_tx por_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclamprx timer_rx por_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkeeptx timer_tx keep_tx vdd vss portis_steer_inv wn=1u wp=1u
xkeeprx timer_rx keep_rx vdd vss portis_steer_inv wn=1u wp=1u
xdonetx keep_tx done_tx vdd vss portis_steer_inv wn=0.5u wp=1u
xdonerx keep_rx done_rx vdd vss portis_steer_inv wn=0.5u wp=1u

* arm enables, en = selected | keep
xentx sel_rx done_tx en_tx vdd vss portis_steer_nand2 wn=2u wp=2u
xenrx sel_tx done_rx en_rx vdd vss portis_steer_nand2 wn=2u wp=2u

* feed pre-charge
* the newly selected feed is pulled to vdd while the other arm is still held, so the arm
* saturates in a fraction of the hold at any code; its array then takes it to the code's level
xpregtx sel_tx keep_rx pre_tx_n vdd vss portis_steer_nand2 wn=8u wp=4u
xpregrx sel_rx keep_tx pre_rx_n vdd vss portis_steer_nand2 wn=8u wp=4u
xpretx ftx pre_tx_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
xprerx frx pre_rx_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16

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

* feed holds, hold = !(selected | keep)
* each pull-down switches in the same gate delay as its arm's enable, so it never holds the
* feed against an array that is fully on for longer than an edge
xholdtx sel_tx keep_tx hold_tx vdd vss portis_steer_nor2 wn=2u wp=12u
xholdrx sel_rx keep_rx hold_rx vdd vss portis_steer_nor2 wn=2u wp=12u
xpdtx ftx hold_tx vss vss sg13_lv_nmos w=40u l=0.13u ng=16
xpdrx frx hold_rx vss vss sg13_lv_nmos w=40u l=0.13u ng=16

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

* release timer: the output is charged by a long pmos while the input is low and cleared at
* once while it is high; the pmos, not a resistor, sets the time, so that the hold tracks the
* pre-charge pmos over process, supply and temperature
.subckt portis_steer_timer a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc y vss cap_cmim w=7u l=7u
.ends portis_steer_timer

.subckt portis_steer_nand2 a b y vdd vss wn=1u wp=1u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends portis_steer_nand2

.subckt portis_steer_nor2 a b y vdd vss wn=1u wp=2u
xmpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends portis_steer_nor2
