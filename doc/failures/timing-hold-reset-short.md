# Hold reset pulse too short

The pulse that empties each hold at the start of its charge lasted about 0.5 ns, made of two inverters of 0.13 um channels, and the hold's source had floated to vdd while its switch was off. The pulse ended before the source's drain had discharged through the switch, so the hold started its charge from 40 mV at -20 C and 19 mV at 85 C instead of 0 V; the window's ratios then moved with temperature and drva's lag drifted 1.9 ns between the ends (timing bench at tt, schematic). The source now rests on its dump, the reset device is 1 um wide, and the pulse comes from inverters of 1 um channels (0.84 ns at tt), the same for both holds: set 1's pulse had been a single gate long.
