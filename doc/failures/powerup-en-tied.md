# No start with en tied to the supply

Powered up from 0 V over 5 us with en tied to the supply, the ring at slow_cold stayed at rest (ph0 at 0.54 V 9 us after the supply had settled, a deck on the extracted core outside CI). Two start-up circuits relied on en rising after the supply. The bias reference's kick node is charged only while en is low, so it was never charged, and the reference drifted toward its zero-current state (vbn falling from 0.41 V). The preset is a single pulse when the shut-down delay line runs out after en rises, and with en following the supply it fired during the ramp at 0.15 V, where it could not kick anything. The kick node now has a weak pull-up (0.5 um by 20 um, gated by enb) that keeps it high while the reference is off and en is high. A watchdog now times how long ph0 has not risen above ph2 and, after about 2 to 4 us at rest, re-arms the preset, so that the drains are kicked again until the ring rotates. On the schematic the ring then rotates 2.5 us after the supply reaches 1.08 V at slow_cold and before it reaches 1.32 V at fast_hot.
