# Comparators that ran on the ramp's own current

To save the comparators' bias, a trial steered each ramp's source current from its cap into a small output node through a pmos pair whose other gate was the hold. The pair steers over several thermal voltages, so the output node filled from the exponential tail of the steering before the ramp reached the hold: the trip point moved with kT/q, and the closing edge came 2.2 ns earlier at 85 C than at -20 C, drva's lag drifting 2 ns (timing bench at tt, schematic). The pair's tail also rose to vdd once it had tripped and lifted the shared hold by 60 to 90 mV through the gate cap of the other comparator's input, which delayed the closing edge by several ns. The block went back to comparators with a tail of their own, switched per half, whose inputs are only gates.
