# The bias bench hid the stage gates' coupling capacitors

The first bias bench hung four bare stage pairs on the bias lines, each gate through its 250 kOhm, but without the 1.9 pF coupling capacitor and its 40 kOhm that sit on every gate in the core. It showed the stage current within 5% in about 0.5 us. Run on the whole core (drains and phases held at mid-rail), the same design took 4.2 us at tt on the schematic: each gate is a 250 kOhm by 2.1 pF pole (0.6 us), and the lines had to charge eight such gates, about 8 pF each line, from 2.8 uA. The bench now instantiates the whole core and reads one pmos and one nmos through drains held at the rails. The design gained a fast settle: for about 1 us after en rises, switches tie the stage gates to the lines, and the lines carry four times their former current (20 uW more at rest at tt). The stage current then settles within 5% in 0.67 / 0.93 / 0.64 us at tt / slow_cold / fast_hot on the schematic.
