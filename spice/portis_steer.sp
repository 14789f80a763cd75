* portis_steer: make-before-break arm enables, feed pre-charge and pull-downs, power-on hold, array gates with code 0 read as full scale

.subckt portis_steer vdd vss sel code3 code2 code1 code0 gtx_n3 gtx_n2 gtx_n1 gtx_n0
+ grx_n3 grx_n2 grx_n1 grx_n0 ftx frx

* selected arm
* Each select line rises fast and falls late. The newly selected arm's timer is then cleared
* about one gate after the sel crossing, and the old arm's timer starts charging only after a
* slow edge, which is part of its hold. sel carries about 27 um of gate.
xseltxa sel sel_tx_n vdd vss portis_steer_inv wn=8u wp=2.8u $ low threshold for the clear, weak pull-up for the late fall
xseltx sel_tx_n sel_tx vdd vss portis_steer_inv wn=10u wp=16u $ tx timer cleared 0.13 ns after the crossing (steer, typ)
xselrx sel sel_rx vdd vss portis_steer_inv wn=1.7u wp=14u $ rx timer cleared 0.12 ns after the crossing (steer, typ)
xdeseltx sel_tx desel_tx vdd vss portis_steer_inv wn=6u wp=4u $ falls ahead of hold, so that hold alone sets when the pre-charge starts
xdeselrx sel_rx desel_rx vdd vss portis_steer_inv wn=6u wp=4u

* make before break
* An arm turns on at once when it is selected and is released only when its own release timer
* has run out after it is deselected, so every change passes through isolate (both arms biased)
* and the antenna is never shared. Both timers start discharged, so the stage powers up into
* isolate. A gate sensing the feed is not used, because it cannot tell that an HBT is saturated.
xtimertx sel_tx sel_tx timer_tx vdd vss portis_steer_timer $ keep falls 0.52 to 0.54 ns after the crossing (steer, typ)
xtimerrx sel_rx sel_rx timer_rx vdd vss portis_steer_timer
xkeeptx timer_tx keep_tx vdd vss portis_steer_inv wn=3u wp=8u $ 0.62 V threshold at typ, above mid-rail, so a clear crosses it early
xkeeprx timer_rx keep_rx vdd vss portis_steer_inv wn=3u wp=8u

* pre-charge one-shots
* A one-shot is a copy of the release timer. It charges from the edge that selects its arm,
* which in the SPDT also starts the other arm's timer, so the pre-charge ends with the other
* arm's hold. It is cleared through desel, which closes the pre-charge gate first, so that a
* one-shot re-armed on deselection cannot reopen the gate.
xshottx sel_rx desel_tx shot_tx vdd vss portis_steer_timer $ pre-charge 0.49 to 0.50 ns (steer, typ)
xshotrx sel_tx desel_rx shot_rx vdd vss portis_steer_timer
xruntx shot_tx run_tx vdd vss portis_steer_inv wn=3u wp=8u $ the keep inverter's threshold, so the lengths match
xrunrx shot_rx run_rx vdd vss portis_steer_inv wn=3u wp=8u

* power-on hold
* Both timers and both one-shots are held discharged for about 8 ns, until the rc from vdd has
* charged, so that a supply that comes up faster than that passes through isolate. A slower
* supply comes up in the state that sel asks for.
xrpor vdd por vss rhigh w=0.5u l=20u
xcpor por vss cap_cmim w=10u l=10u
xporn por por_n vdd vss portis_steer_inv wn=0.5u wp=1u
xclamptx timer_tx por_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclamprx timer_rx por_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclampshottx shot_tx por_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the timer clamps, tx released 7.2 ns after vdd (steer, typ)
xclampshotrx shot_rx por_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* feed holds, hold = !(selected | keep), and arm enables, en = !hold
* an arm is enabled only after its pull-down is off, and on release the pull-down comes on one
* gate ahead of the enable
xholdtx sel_tx keep_tx hold_tx vdd vss portis_steer_nor2 wn=6u wp=16u $ released feed below 0.3 V 0.71 to 0.72 ns after the crossing (steer, typ)
xholdrx sel_rx keep_rx hold_rx vdd vss portis_steer_nor2 wn=6u wp=16u
xpdtx ftx hold_tx vss vss sg13_lv_nmos w=40u l=0.13u ng=16
xpdrx frx hold_rx vss vss sg13_lv_nmos w=40u l=0.13u ng=16
xentx hold_tx en_tx vdd vss portis_steer_inv wn=3u wp=6u $ 13 um of enable gate in the array gates
xenrx hold_rx en_rx vdd vss portis_steer_inv wn=3u wp=6u

* feed pre-charge, pre = !desel & !hold & run
* The newly selected feed is pulled to vdd while the other arm is still held, so the arm
* saturates in a fraction of the hold at any code; its array then takes it to the code's level.
* The nor has a low threshold on hold, so the pre-charge starts only once its own pull-down is
* off, and the two never conduct together.
xpregtx desel_tx hold_tx pre_tx vdd vss portis_steer_nor2 wn=4u wp=12u $ series pmos against 4 um nmos, no overlap at any corner (steer)
xpregrx desel_rx hold_rx pre_rx vdd vss portis_steer_nor2 wn=4u wp=12u
xpredtx pre_tx run_tx pre_tx_n vdd vss portis_steer_nand2 wn=16u wp=4u $ 80 um gate 0.35 V down 58 ps after hold passes 0.35 V (steer, typ)
xpredrx pre_rx run_rx pre_rx_n vdd vss portis_steer_nand2 wn=16u wp=4u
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

* release timer
* The output is charged by a long pmos while charge_n is low and cleared by a wide nmos while
* clear is high. The pmos, not a resistor, sets the time, so that the hold tracks the pre-charge
* pmos over process, supply and temperature.
.subckt portis_steer_timer charge_n clear y vdd vss
xmp y charge_n vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1
xmn y clear vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ clears 4.3 to 4.9 times faster than the pmos charges (steer, three corners)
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
