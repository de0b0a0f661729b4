# Detector settling with a loaded second section

The first filter took C2 = C1/10 = 1 pF on chip with the 0.2 pF tester pad on top of it. The second section loads the first (R1 C2 is a tenth of the section time constant, which splits the two poles to 0.22 and 0.46 us), and with the pad the slow_cold reading settled in 4.17 us against the 4 us limit.

The pad is now counted in the second capacitor (0.8 pF on chip plus 0.2 pF pad, a tenth of C1), which gives 3.77 us at slow_cold and 3.19 us at tt.

With a tester on the pins (30 pF in parallel with 1 MOhm), the 330 kOhm output of the second section alone gives a 10 us time constant, far past the limit. Each output now has a single-stage buffer that drives the tester, so the second capacitor no longer counts the pad, and the first capacitor is 8 pF (0.24 us). The readings settle in 2.78 us at tt, 3.28 us at slow_cold and 2.29 us at fast_hot (detector bench with the tester load, schematic).
