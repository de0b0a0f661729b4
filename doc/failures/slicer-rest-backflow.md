# Slicer pulled down at rest drew 18 uA

With the bias off at rest, the pair drive's slicer output was pulled to vss so that its inverter would not sit at mid-rail. The pull-down gave the pmos mirror's diode a path: 18 uA ran from vdd through the diode, the input pair and, backwards, the other input device into the pull-down, 37 uA for the two blocks; the ring drew 74.5 uA before en instead of 0.26 uA (ring at tt, schematic, drive wired in). The output is now pulled up at rest, which leaves the diode no path to vss.
