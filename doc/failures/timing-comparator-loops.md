# Comparators that cut their own tail

To save bias, a trial cut each comparator's tail with its own output once it had tripped, and latched the output with a feedback device. Cut directly by the output, the tail formed a negative loop at the trip point, and the transient stopped with "timestep too small" as the first comparator switched (timing bench at tt, cold end); delaying the cut by two inverters and a nand let it run, but the gates added cost more than the tail saved (1.1 uW for one half set's two comparators at tt, 0.16 uW of it tail). Stopping a ramp with its own comparator's output was a loop of the same kind and failed the same way at ff. The block keeps comparators whose tail runs for their whole half and ramps that run to the end of it.

The bench still stops with "timestep too small" for some small changes of the block, always while a comparator's output is switching: the trial with the bootstrap's nodes given a 10 nA path to vss failed one of the nine runs of the timing bench at fast_hot, and a lower-power trial (slicer output through a small inverter, smaller drivers and pump caps) one at slow_cold. The failure is not tied to one node: a 1e14 ohm shunt on any of several groups of nodes, or gmin raised to 1e-10, lets the same run finish, and raising itl4 does not. At slow_cold the operating point also fails every stepping method, as it does with the earlier block, and the transient starts from ngspice's fallback; 10 nA from the bootstrap's pump nodes and top plate removes that, but was left out because the run then stopped later at fast_hot.
