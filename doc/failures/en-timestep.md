# Timestep too small on the en pin

One mismatch sample of the trim bench stopped at 7.2 us with "timestep too small" on the en node, which carried only the gates behind its 1 kOhm source resistance and no capacitance of its own. The benches now put the 0.5 pF of a pad on en and det_en, as on every other pin, and the sample runs through.

With the constant-gm bias and the buffered detector, the characterisation run of the trim bench at tt (detector on) stopped the same way at 8.16 us, again on en. A pad of 2 pF on en, which still holds the pad, its protection and the tester's wiring, or a 100 Ohm source both ran through; the benches now put 2 pF on en.
