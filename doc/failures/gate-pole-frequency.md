# A 10 MHz gate pole put the ring too far below the LC resonance

With the gate pole at 10 MHz the ring ran at 0.87 of the LC resonance (6.1 MHz with 40 uH, 6.75 MHz with 33 uH and no fixed cap, schematic at tt). No E12 inductor near 40 uH then reaches 7 MHz at code 1000 with the 10 pF load. The pole was moved to 20 MHz (40 kOhm), which raised the ratio to 0.91 and left room for a 0.8 pF fixed cap. The in-phase gain at tt is 0.95 with this pole.
