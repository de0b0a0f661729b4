# Cross-coupling from the opposite drain raised the in-phase gain

A cap_cmim from drv[k+2] into both gates of stage k was meant to damp the in-phase mode near the drain resonance. The loop-gain bench, with stages 0 and 2 driven in phase for the even modes, showed the opposite. With the 20 MHz gate pole the in-phase mode sits near 20 MHz, where the drain load is inductive, and 13.5 fF raised the in-phase gain at fast_hot from 1.14 to 1.31. Without the gate pole the mode moves to 32 MHz and stays near 0.85 with or without the cap, but the quadrature point moves to 11.6 MHz and its gain at slow_cold falls to 1.34 to 1.42. Caps of 36 fF and more pushed the rotating response past the point where it reaches -90 degrees at all. The cross-coupling was left out.
