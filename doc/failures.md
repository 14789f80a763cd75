# Design failures

Each failure met while building PORTIS, with its cause and fix.

## Search read one code high at a 25 MHz clock

At typical the search returned code 4 where the exhaustive sweep of the replica gave 3 (trim bench, 40 ns clock period). The replica base is fed through 40 kohm into a saturated device, whose stored charge takes tens of nanoseconds to settle after a code step, so the comparator judged code 3 before the collector had fallen. The sort clock was lowered to 10 MHz (100 ns period, 50 ns of settling before each decision), after which the search and the sweep agree at every corner.

## Tone transient stopped in the saturated arm

The system bench stopped with 'timestep too small' in the biased arm's npn13G2 a few picoseconds into a tone window. With gear integration it failed at every step limit tried (1 ps to 20 ps), and with trap it failed at typical, slow and fast once the tone was ramped in, both after the search in the same session and alone. Of the options tried on the typical deck (gmin, rshunt, xmu, reltol, abstol with chgtol, itl4), only gmin raised from 1e-12 to 1e-10 ran through. The tone transient now runs with trap and gmin at 1e-10, in a second ngspice run with the searched code held on the code pins as it is after sort. The search itself still runs in the whole circuit through d_cosim.

## Trim at the slow corner is steep in test current

At 1.2 V and 27 C on a slow die the replica leaves saturation gradually, and the trimmed code moves from 12 to beyond 15 (nosat) when the test current rises by 10% (replica sweep, iref of 100, 110 and 120 uA). The base current of the replica rises by only 1.6 times from code 4 to code 15, because the array carries about 30% of the feed drop at full scale, while forward gain falls by about 1.5 times from typical to slow. The test current stays at 2.8 mA (iref of 100 uA), which puts the slow die at code 12. A slow die with a high mismatch draw can therefore reach nosat, which still leaves it at full scale.

## Comparisons in ngspice control lines

An ngspice control line with '>' is read as an output redirect, so a comparison written that way silently produced files and no value. The benches use 'gt'.
