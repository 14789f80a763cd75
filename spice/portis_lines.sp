* portis_lines: junction section, esd stub and two throw lines, quarter wave each, lumped

* Thin-film line at 50 GHz, one pi section per quarter wave: L = Z/w with r = wL/Q = Z/Q for
* Q = 20, and C = 1/(w Z) at each end. The kit has no line model and the lines are not drawn,
* so these are the only ideal elements of the macro.

.subckt portis_lines ant tx rx vss cpad=61f metal=0
* w0 is 2 pi 50 GHz, written out because the parameter parser has no pi
.param w0=314.1592654e9 q=20

* metal=1 puts the dc resistance of the TopMetal2 microstrip that would draw each section in
* place of its 50 GHz loss Z/Q, for pulse benches far below 50 GHz: 11 mohm/sq over a Metal1
* plane 9.7 um below at er 4.1, by Hammerstad, 33 ohm 37 um wide and 825 um long, 85 ohm 7 um
* wide and 880 um long
.param rsheet=0.011

* throw lines at 33 ohm, so that their throw end (96.5 fF) holds the idle arm at every corner
* (89.5 fF typ, 94.0 fF slow, extracted with its 10.4 pH loop); 50 ohm held only 64 fF
.param zline=33
* junction section, retuned around the stub at the junction (doc/rf.md)
.param zjunc=33
* shorted quarter-wave stub at the junction: a dc path from ant, tx and rx to vss for esd, and
* an open at 50 GHz; at ant its susceptance would add straight onto the port
.param zstub=85
* idle arm taken out of the throw-end capacitor; 2.5 fF under the typ arm gave the best worst
* case, because the arm's effective capacitance rises across the band with its loop
.param cidle=87f

* antenna end, less the pad's nominal capacitance, which sits outside the macro
cant ant vss {max(1/(w0*zjunc) - cpad, 0)}

* antenna to the junction
ljunc ant njunc {zjunc/w0}
rjunc njunc junction {metal ? rsheet*825/37 : zjunc/q}
cjunction junction vss {1/(w0*zjunc) + 2/(w0*zline) + 1/(w0*zstub)}

* esd stub to vss
lstub junction nstub {zstub/w0}
rstub nstub vss {metal ? rsheet*880/7 : zstub/q}

* junction to tx
ltx junction ntx {zline/w0}
rtx ntx tx {metal ? rsheet*825/37 : zline/q}
ctx tx vss {1/(w0*zline) - cidle}

* junction to rx
lrx junction nrx {zline/w0}
rrx nrx rx {metal ? rsheet*825/37 : zline/q}
crx rx vss {1/(w0*zline) - cidle}
.ends portis_lines
