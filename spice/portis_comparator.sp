* portis_comparator: pmos-input strongarm latch and sr latch for the replica sense

.subckt portis_comparator vdd vss trim_en clk inp inn sat

* phase logic, tail_g = clk | !trim_en
* the clock only reaches a nor input, so a running clock at trim_en = 0 draws no supply current
xen_inv trim_en en_n vdd vss portis_comparator_inv
xeval clk en_n eval vdd vss portis_comparator_nor2
xtail_inv eval tail_g vdd vss portis_comparator_inv

* tail and input pair
* inn takes about 5 fC per evaluation, so the threshold needs its own cap_cmim to vss, 1.0 pF
* (26u x 26u) with 5 to 20 kohm behind it. There the trip stays within 7 mV of zero at every
* corner, and 2 pF gives the same. At 0.12 pF the kick moves the trip to +10 mV.
* a 1u tail cuts the kick on inp (trip -2.8 mV against -6.2 mV with 4u, 0.2 V, 164 ohm source),
* at a cost of 2.1 ns from clk to sat for 10 mV at slow and 0.5 V
xtail tail tail_g vdd vdd sg13_lv_pmos w=1u l=0.13u
* 2u/0.26u, offset sigma near 5 mV over 8 mismatch samples
xin_p dp inp tail vdd sg13_lv_pmos w=2u l=0.26u ng=2
xin_n dn inn tail vdd sg13_lv_pmos w=2u l=0.26u ng=2

* regeneration, minimum length for speed
* 0.26u lengths here left the offset sigma at 5 mV, since the input pair dominates it
xcp_p outp outn dp vdd sg13_lv_pmos w=1.5u l=0.13u
xcp_n outn outp dn vdd sg13_lv_pmos w=1.5u l=0.13u
xcn_p outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xcn_n outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset to vss, every node within 10 mV of vss 0.28 ns after clk rises at slow
xrs_dp dp tail_g vss vss sg13_lv_nmos w=0.5u l=0.13u
xrs_dn dn tail_g vss vss sg13_lv_nmos w=0.5u l=0.13u
xrs_op outp tail_g vss vss sg13_lv_nmos w=0.5u l=0.13u
xrs_on outn tail_g vss vss sg13_lv_nmos w=0.5u l=0.13u

* sr latch, cleared while trim_en is low
* outp and outn see the same input device, so the load adds no offset
xset outp hold hold_n vdd vss portis_comparator_nor2
xclr outn en_n hold_n hold vdd vss portis_comparator_nor3
xout hold_n sat vdd vss portis_comparator_inv

.ends portis_comparator

.subckt portis_comparator_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends portis_comparator_inv

.subckt portis_comparator_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends portis_comparator_nor2

.subckt portis_comparator_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb mid2 b mid1 vdd sg13_lv_pmos w=1u l=0.13u
xpc y c mid2 vdd sg13_lv_pmos w=1u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends portis_comparator_nor3
