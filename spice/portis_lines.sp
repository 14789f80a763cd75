* portis_lines: junction section and two throw lines, quarter wave each, lumped

* Thin-film line at 50 GHz, one pi section per quarter wave: L = Z/w with r = wL/Q = Z/Q for
* Q = 20, and C = 1/(w Z) at each end. The kit has no line model and the lines are not drawn,
* so these are the only ideal elements of the macro.

.subckt portis_lines ant tx rx vss
* w0 is 2 pi 50 GHz, written out because the parameter parser has no pi
.param w0=314.1592654e9 q=20

* throw lines at 33 ohm, so that their throw end (96.5 fF) holds the idle arm at every corner
* (89.5 fF typ, 94.0 fF slow, extracted with its 10.4 pH loop); 50 ohm held only 64 fF
.param zline=33
* junction section at 34 ohm takes the 16.5 ohm junction back to 50 ohm; 34 ohm gave the best
* worst-case return loss over 42 to 58 GHz at the three corners (doc/rf.md)
.param zjunc=34
* idle arm taken out of the throw-end capacitor; 2.5 fF under the typ arm gave the best worst
* case, because the arm's effective capacitance rises across the band with its loop
.param cidle=87f

* antenna to the junction
cant ant vss {1/(w0*zjunc)}
ljunc ant njunc {zjunc/w0}
rjunc njunc junction {zjunc/q}
cjunction junction vss {1/(w0*zjunc) + 2/(w0*zline)}

* junction to tx
ltx junction ntx {zline/w0}
rtx ntx tx {zline/q}
ctx tx vss {1/(w0*zline) - cidle}

* junction to rx
lrx junction nrx {zline/w0}
rrx nrx rx {zline/q}
crx rx vss {1/(w0*zline) - cidle}
.ends portis_lines
