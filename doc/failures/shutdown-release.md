# Drains flew below vss at the end of the shut-down hold

The nmos of each stage is held on for about 0.7 us after en falls, so that the tank decays into the load. While it is held, the load still draws 0.12 mA from the mid-rail source through the inductor into the drain, and the strong gate pull-off released it at once: every drain fell to -0.39 V (ring_shutdown at tt, schematic). The pull-off switch was made weak (0.15 um by 5 um), so the gate discharges through its bias resistor over about 0.5 us and the current dies out before the drain is free. The excursion is now 21 mV.
