# Window currents that moved with supply and temperature

The pair drive's ramp, hold and comparator currents are copies of the bias core's 4 um by 2 um diode. Copies with 2 um channels gained 80% of their current as their drain rose from 0.1 to 1.2 V, so the comparators ran faster at the hot end's 1.32 V, and a 1 um mirror finger against the 4 um diode moved 15% against it between -20 and 85 C (operating point of the mirror alone, tt). Both entered the window's timing, the second also its ratios. The lines are now fed through long channels (1 um by 4 um for the ramps, 2 um by 10 um for the comparators) into diodes of 1 um by 4 um fingers, and every hold and ramp source is a whole number of those fingers. The comparators' feed length then sets how their delay drifts: with a 4 um feed a comparator took 0.2 ns longer at the cold end than at the hot end, with 8 um up to 0.17 ns less (comparator alone on a ramp, all three processes), and the block's 10 um leaves drva's lag within 0.001 / 0.073 / 0.125 ns between the ends (timing bench at tt / slow_cold / fast_hot, schematic).
