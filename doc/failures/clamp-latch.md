# Wide clamps latch each phase with its opposite one

With clamps of 10 um (nmos) and 30 um (pmos), gated from the opposite phase, the ring ran at 3.8 MHz with square phases and 41% efficiency (ring transient at tt, 40 uH, schematic). Each clamp holds its phase at a rail until the opposite phase moves, and the opposite phase is held by its own clamp, so the pair behaves as a latch that only the inductor current can flip. The clamps were cut to 1 um and 3 um (6.1 MHz, 50% in the same set-up). At 4 um and 12 um the ring still slowed to 5.1 MHz. Later the clamp gates were made to rest at the rails instead of the driver bias, which narrows the window in which they conduct and allows 2 um and 6 um.
