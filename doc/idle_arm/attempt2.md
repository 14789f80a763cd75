# Idle arm, attempt 2: collector and emitter metal

The Metal5 strip and the Via1 to Via4 stack along each device were removed, each collector bar
was fed from its near end, the Metal3 and Metal4 emitter plane was removed, and the emitter rail
was carried on in Metal2 to the guard ring. Each collector's capacitance to vss fell from 13.3 to
7.6 fF, and the idle arm went from 106.4 to 91.6 fF at slow (87.3 typ, 83.3 fast) with the
7.16 pH loop estimate of that drawing, against the 64 fF target. Each figure is
idle_arm_sel0_ff of `signoff sim signoff/portis.toml sparam --corner typ,slow,fast` on the
extracted core of that drawing (doc/layout.md, Idle arm capacitance).
