# Constant-gm core starved by the stage gates at slow_cold

The first constant-gm reference took the gate of its cascode from vbn. In the ring at slow_cold, vbn also charges the eight stage gates through their 250 kOhm resistors and 2 pF coupling caps after en rises. That charge pulled vbn down, the cascode starved the core, and the core fell back to its zero-current state: vbn settled at 0.13 V, the kick of the preset died out and the ring only grew from a residue 11 us later (correct_order 0, ring bench at slow_cold, schematic). The bias bench had not shown it, because its stage replicas had no coupling caps.

The cascode gate now comes from a branch of its own (one more core-current mirror into a long diode-connected nmos), which nothing outside the cell loads. vbn settles at 0.49 V at slow_cold and the ring starts in 1.71 us.
