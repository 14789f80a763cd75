model bench lines reader: a three-port of known admittances
* ideal elements with an answer known by hand, no kit models
* ports ant (1), tx (2) and rx (3)

vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50
xlines ant tx rx 0 lines

* ant to tx through 4 ohm and 150 pH, ant to rx through 20 ohm and 60 fF, 100 fF at ant and 200 ohm at tx
.subckt lines ant tx rx vss
rseries ant mid 4
lseries mid tx 150p
rthrough ant mid2 20
cthrough mid2 rx 60f
cant ant vss 100f
rtx tx vss 200
.ends lines

.control
set wr_singlescale
set wr_vecnames
sp lin 17 42e9 58e9
wrdata lines.txt y_1_1 y_1_2 y_1_3 y_2_1 y_2_2 y_2_3 y_3_1 y_3_2 y_3_3
.endc
.end
