# Idle arm, attempt 3: collector stack on a Metal1 pad

The collector stack was moved onto a Metal1 pad, 0.9 um further from the emitter rail. A move of
the device 1.5 um towards its block, with the two guard rings merged, was refused by the kit's
DRC deck (npnG2.c) and dropped. Each collector's capacitance to vss fell from 7.6 to 7.5 fF, and
the idle arm went from 91.6 to 91.3 fF at slow (87.0 typ, 83.1 fast) with a 7.20 pH loop
estimate, against the 64 fF target. With the loop estimate since raised to 10.4 pH the same
drawing gives 94.0 fF at slow. With no wiring at all, the blocks and devices alone extract to
79.0 fF at slow, so the target is not reached with three npn13G2 of Nx = 10 and 10 um blocks
(doc/layout.md, Idle arm capacitance).
