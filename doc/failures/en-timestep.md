# Timestep too small on the en pin

One mismatch sample of the trim bench stopped at 7.2 us with "timestep too small" on the en node, which carried only the gates behind its 1 kOhm source resistance and no capacitance of its own. The benches now put the 0.5 pF of a pad on en and det_en, as on every other pin, and the sample runs through.
