# Hold bled by its dump

With nmos switches (the hold's switch gated by s, its dump by sb) the hold's source was connected to both at the end of its charge, because sb leads s by a gate: for that overlap the hold was tied to vss through switch and dump and lost 4 mV at -20 C and 34 mV at 85 C, and drva's lag drifted 3 ns between the ends (timing bench at tt, schematic). Pmos switches gated the other way round open the hold's switch on sb before the dump closes on s, which is break before make on the edge that ends the charge.
