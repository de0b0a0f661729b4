# Fingers folded into one device moved the ring's frequency

The first reduction of Magic's netlist (tools/lump.py) folded the parallel fingers of each transistor into one device of the summed width with ng equal to the number of fingers, keeping the summed junction areas and perimeters. The node capacitance stayed within 0.2%, but the loop-gain bench at tt put the 90-degree point at 7.434 MHz against 7.276 MHz on Magic's own netlist (2.2%), and the ring fell 1.2% in frequency. The kit's model, given explicit areas, does not simulate one device with ng fingers as it simulates the same fingers drawn apart. The fix keeps each finger's width and gives the group m equal to the number of fingers, with the mean of its junction areas: the loop-gain bench then lands at 7.280 MHz and the ring at tt at 6.970 MHz against 6.968 MHz on Magic's netlist, in 78 s of CPU against 193 s.
