# Window comparators starved at slow_cold

The first kit-device trial of the three-level drive compared the two integrator triangles, which sit at mid-rail, with nmos pairs on a 3 uA tail. At ss, -20 C and 1.08 V the inputs' common mode is 0.54 V and the pair's Vgs near 0.45 V, which left the tail under 0.1 V. The comparators then took 16 to 18 ns to switch instead of about 5 ns, each window ended after the slicers had already changed state, and the ring never settled (ring bench, slow_cold).

A 600 kOhm pull-up from each triangle to vdd lifts both means to about two thirds of vdd, so the tail keeps about 0.25 V at 1.08 V. The pull-up acts on both triangles alike, so their crossing does not move. With it the ring settles at slow_cold (61.5%, but with the phases 5 to 11% beyond the rails, doc/failures/pulse-window-spread.md).
