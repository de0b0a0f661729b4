# No start with en tied to the supply

Powered up from 0 V over 5 us with en tied to the supply, the ring at slow_cold stays at rest (ph0 at 0.54 V 9 us after the supply had settled; a deck on the extracted core, outside CI). Two start-up circuits rely on en rising after the supply. The bias reference's kick node is charged only while en is low, so it is never charged, and the reference drifts toward its zero-current state (vbn falling from 0.41 V). The preset is a single pulse when the shut-down delay line runs out after en rises, and with en following the supply it fires during the ramp at 0.15 V, where it cannot kick anything.

A fix was tried and is not in the core. A weak pull-up (0.5 um by 10 um, on an inverter of en) held the kick node high, and a watchdog timed how long ph0 had not risen above ph2 and re-armed the preset after 3 to 4 us at rest. With it the ring started on power-up at every corner (ring_powerup on the extracted core: 0.72, 0.14 and 0.33 us after the supply reached 1.08 V at tt, slow_cold and fast_hot) and bias_startup improved to 0.95 us at slow_cold. In the clean-clone CI run, though, the characterisation of mismatch sample 18 stopped at 1.61 us with "timestep too small" on en, near the preset's edge, and the loopgain bench's operating point at slow_cold failed the same way (doc/failures/en-timestep.md). The watchdog's NAND on hold_x and its slow inverter sit on the same edge, which needs a cleaner logic edge before the fix can go back in.
