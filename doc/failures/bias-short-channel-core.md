# Constant-gm core built from 0.13 um devices

The first constant-gm reference used the stage replicas themselves as its diode devices (1 um nmos, 2 um pmos, L = 0.13 um), with a four-times nmos over the rppd resistor. Its stage gm spread 2.1 times between slow_cold and fast_hot (0.84 mS against 1.74 mS, schematic), wider than the plain rppd reference. At fast_hot the wide nmos sat at 0.55 V more drain voltage than the diode, and at 0.13 um the drain-induced barrier lowering added more to its gate-source difference than the resistor did, so the core current followed the supply and the process instead of 1/R.

The core now uses 2 um devices in weak inversion with a ratio of 16, and a cascode on the wide device, so the two core drains stay within about 0.1 V of each other. The 0.13 um replicas are fed from the core by mirrors. The stage gm spread fell to 1.49 times (1.04 mS at slow_cold, 1.55 mS at fast_hot). What is left comes from the rppd corners and temperature coefficient (1.2 times on their own), the slope factor of the core rising with temperature, and the stage's own drain at mid-rail against the replica's at one Vgs.
