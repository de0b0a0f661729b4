# Pulses armed before the ring rotates

In the trial of the three-level drive the start-up path was switched off a fixed 2 us after en. Started from the two-phase pattern (ring_two_phase), the ring was still in that pattern at 2 us. The pulse logic never fires there, because the slicers of ph[k+1] and ph[k+3] agree, and with the start-up path off the ring decayed to rest and stayed there.

Each pair now reports rotation: an AOI gate is high while its two slicers agree, and its output through 1 MOhm and 1 pF stays low only while the ring rotates. The run signal needs en, the 2 us delay and rotation in both pairs, so a ring that leaves rotation falls back to the start-up path. With this the two-phase start ends in the correct order at tt.
