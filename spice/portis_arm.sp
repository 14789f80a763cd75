* portis_arm: shunt npn13G2 switch at one throw

.subckt portis_arm rf feed vss

* three devices: 3.8 ohm at typ and 4.4 ohm at slow with 100 uA each (arm bench, ron_300u)
* selft=0: at zero bias the self-heating node returns NaN and stalls the op; a biased arm
* dissipates under 0.3 mW, about 0.4 K across rth, so the electrothermal loop is left out
xq1 c1 b1 vss vss npn13G2 Nx=10 selft=0
xq2 c2 b2 vss vss npn13G2 Nx=10 selft=0
xq3 c3 b3 vss vss npn13G2 Nx=10 selft=0

* dc blocks on the rf model, 0.15 pF each; the biased arm stays capacitive at 50 GHz (3.48 -
* j5.79 ohm at typ, extracted, core_ron; -j2.52 with the 10.4 pH loop), so block, loop and device
* resonate above the band, because larger blocks would add to the idle arm (doc/rf.md)
xcb1 rf c1 vss cap_rfcmim w=10u l=10u wfeed=3u
xcb2 rf c2 vss cap_rfcmim w=10u l=10u wfeed=3u
xcb3 rf c3 vss cap_rfcmim w=10u l=10u wfeed=3u

* base feeds, 1.0 kohm each, so Cbe floats the base at 50 GHz
xrb1 feed b1 vss rppd w=1u l=3.7u
xrb2 feed b2 vss rppd w=1u l=3.7u
xrb3 feed b3 vss rppd w=1u l=3.7u

* collector bleeds, 5.2 kohm, hold the blocked collector at vss when off
xrc1 c1 vss vss rppd w=0.5u l=10u
xrc2 c2 vss vss rppd w=0.5u l=10u
xrc3 c3 vss vss rppd w=0.5u l=10u

.ends portis_arm
