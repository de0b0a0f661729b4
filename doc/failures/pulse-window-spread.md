# Window angle and delay follow the corner

The trial of the three-level drive on kit devices (study/three_level_kit/drive.patch, make trial) sets the window's angle with an RC integrator and two resistive offsets, and opens and closes it with two nmos-pair comparators. At tt the ring runs with the phases within the rails at 56 to 58% (ring bench, code 1000). Over the corners two things move that the ideal study held still.

- The angle scales with the integrator's absolute RC. rhigh spreads from 1020 to 1700 Ohm per square across the resistor corners, so the window was about 26 degrees at fast_hot, where the phases stop near 99% of vdd, and wide enough at slow_cold to push them 5 to 11% past the rails.
- The comparators' delay (about 5 ns at tt on 3 uA, several times more at slow_cold) puts the pulse behind the peak of ph[k+1]. The ring then settles where the tank supplies the missing phase, so code 1000 ran at 6.23 / 6.80 / 7.41 MHz (slow_cold / tt / fast_hot), a spread of 17% against the bank's 6.6%.

rppd in the integrator (10% spread) with longer slicers and clamps of twice the width gave 54% at tt and lost the order at slow_cold, so it was not kept. The drive stays out of the IP until the window's angle follows the phase amplitude rather than an absolute RC, and its delay is a small and fixed share of the period.
