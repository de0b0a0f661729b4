# In-phase gain above 1 at the codes the trim lands on

The loopgain bench holds code 1000 at every corner. At the slow process that is more bank capacitance than any part lands on, and less capacitance raises the in-phase gain. Run at the landed codes, the ss part (code 0010) read 1.000 at slow_cold and 1.057 at 1.08 V, 85 C, and with all four inductors 3% high (code 0000) 1.036 and 1.093, against at most 1 (trim bench at slow_cold, extracted core, before the fix). The quadrature gain there was 2.54 to 2.74, and the ring started in order in every transient.

Cause: the in-phase point sits near 19 MHz, where the single gate pole of 40 kOhm into 0.2 pF (near 20 MHz) had grown its lag to about 45 degrees. That lag is what lets the in-phase mode find its zero-phase point so close to the LC resonance, where the tank (33 uH into about 13 pF) still passes about a fifth of the drain's swing. Since the bias lines became replica loops (more rest current as vdd falls) and the pole's resistor became rppd (no longer slower in the cold), the in-phase gain at slow_cold and code 1000 rose from 0.53 to 0.95 over the first drawn core; the two changes were not separated.

Fix: each gate's resistor and cap are a lag network with a zero. The series resistor is 37 kOhm (nmos) and 32 kOhm (pmos) of rppd, and the gate cap, 0.18 pF and 0.2 pF of cap_cmim, sits behind 7 kOhm of rppd. At 7 MHz the lag is about the same as the plain pole's. Above it the lag grows more slowly and the network passes 5 to 14% less at 20 MHz, so the in-phase point moves up to 20 to 22 MHz, where the tank passes less. The fixed tuning cap went from 0.32 to 0.15 pF a phase, to win back most of a small fall in frequency; with it the ring at code 1000 runs within 0.4% of its former frequency at the three corners and at 27 C and 1.2 V for each process (ring transients, extracted).

At ss, 1.08 V, 85 C, code 0000 and inductors 3% high, the in-phase gain is 0.89 where it was 1.09. The quadrature gain at fast_hot, code 1000, is 2.06 where it was 2.08 (loopgain deck, extracted core).

Tried and left out (loopgain deck and ring transients outside CI, extracted core, the network edited in the netlist):
- A plain pole of 60 kOhm: in-phase 0.97, but the quadrature point at tt fell from 7.41 to 6.55 MHz, and the ring's frequency would have left the bank's reach.
- 30 kOhm into 0.3 pF behind 20 kOhm: in-phase 0.70, but the quadrature gain fell to 1.86 at fast_hot, under 2.
- The chosen network with the bias replicas 4% narrower (about 4% more rest current): in-phase 0.93 and quadrature 2.13 at fast_hot. But at slow_cold the ring fell into the two-phase pattern while the fast settle held the gates on the bias lines. It latched there, and started in order only 3.7 us after en, against 2.0 us. Even in the kept core the two-phase pattern grows during the fast settle at slow_cold (ph0 and ph2 reach 0.74 V and ph1 and ph3 0.33 V before the preset), and the preset turns it into the rotating mode. With more gain it wins the race.
