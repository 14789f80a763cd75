* portis_lines: antenna junction and two quarter-wave lines, lumped

* Thin-film 50 ohm line at 50 GHz, one pi section per quarter wave:
* L = Z0/w = 159 pH with r = wL/Q = 2.5 ohm for Q = 20, and C = 1/(w Z0) = 64 fF
* at each end. The kit has no line model and the lines are not drawn, so these
* are the only ideal elements of the macro.

.subckt portis_lines ant tx rx vss
.param cline=64f lline=159p rline=2.5

* junction, both line ends
cant ant vss {2*cline}

* No capacitor at the throws. The idle arm there, extracted with its loop and blocks, is 87 fF
* at typ and 91 fF at slow (sparam idle_arm figures), more than the section's 64 fF, so it takes
* the whole throw-end capacitor. A zero-valued capacitor left in place tripled the time points of
* the trim search transient.

* antenna to tx
ltx ant ntx {lline}
rtx ntx tx {rline}

* antenna to rx
lrx ant nrx {lline}
rrx nrx rx {rline}
.ends portis_lines
