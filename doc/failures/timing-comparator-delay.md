# Window comparators 10 to 14 ns late

The pair drive's first window comparators, a single pmos-input stage of 0.35 uA, turned their outputs 6 and 11 ns after the ramps crossed their hold, so that the window came out 61 degrees wide where 48 were set, centred 9 ns late, and the ring ran at 6.59 MHz with its phases at 110% of vdd (ring and timing bench at tt, schematic). Two more things moved the edges: the comparators' tails hung on the ramps' bias line and kicked it as they switched, and each ramp's current source rose to vdd while its switch was open and dumped about 50 mV on the ramp as it closed. The comparators now have a second gain stage and a bias line of their own, each ramp's current is steered to vss while it rests, and the ratios were set early by the measured delay of the chain: 51.1 and 46.2 degrees, centred 0.7 ns late and 2.6 ns early (timing bench at tt). The delays are still about 10 ns, which leaves their drift with supply and temperature over the 0.4 ns that the held codes can absorb (signoff/pending).
