# Idle arm, attempt 1: vss plane and bus

The first drawing of the core put the rf bus over a full plane stack from Metal1 to TopMetal1, and
the idle tx arm extracted to 110.2 fF at slow with its 5.2 pH loop estimate (105.7 typ, 101.4
fast). The vss plane under the bus was cut down to Metal1 and Metal2, and the bus was narrowed
from 8 to 5 um. The bus to vss capacitance fell from 17.35 to 12.30 fF, the loop estimate rose to
7.01 pH, and the idle arm came to 106.4 fF at slow (101.8 typ, 97.4 fast), against the 64 fF
target. Each figure is idle_arm_sel0_ff of `signoff sim signoff/portis.toml sparam --corner
typ,slow,fast` on the extracted core of that drawing (doc/layout.md, Idle arm capacitance).
