* portis_lines: antenna junction and two quarter-wave lines, lumped

* Thin-film 50 ohm line at 50 GHz, one pi section per quarter wave:
* L = Z0/w = 159 pH with r = wL/Q = 2.5 ohm for Q = 20, and C = 1/(w Z0) = 64 fF
* at each end. The kit has no line model and the lines are not drawn, so these
* are the only ideal elements of the macro.

.subckt portis_lines ant tx rx vss
.param cline=64f lline=159p rline=2.5
* off arm at the throw, 45 fF at typ and 49 fF at slow (arm bench); 40 fF is taken
* out of the end capacitor so that wiring still fits
.param coff=40f

* junction, both line ends
cant ant vss {2*cline}

* antenna to tx
ltx ant ntx {lline}
rtx ntx tx {rline}
ctx tx vss {cline-coff}

* antenna to rx
lrx ant nrx {lline}
rrx nrx rx {rline}
crx rx vss {cline-coff}
.ends portis_lines
