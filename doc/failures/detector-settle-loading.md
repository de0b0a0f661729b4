# Detector settling with a loaded second section

The first filter took C2 = C1/10 = 1 pF on chip with the 0.2 pF tester pad on top of it. The second section loads the first (R1 C2 is a tenth of the section time constant, which splits the two poles to 0.22 and 0.46 us), and with the pad the slow_cold reading settled in 4.17 us against the 4 us limit.

The pad is now counted in the second capacitor (0.8 pF on chip plus 0.2 pF pad, a tenth of C1), which gives 3.77 us at slow_cold and 3.19 us at tt.
