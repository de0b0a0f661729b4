# Timing bench with its slicer balanced at the operating point

The timing bench's input phases first started at their crossing, so that the slicer's inputs were equal at the operating point and the whole block sat between its states: the operating point failed at slow_cold and the transient stopped with "timestep too small" at fast_hot, both naming the input node. The phases now start 57 degrees into the cycle. The bootstrap's pump nodes also gained a diode from vdd each, which holds them near vdd before the pump runs.
