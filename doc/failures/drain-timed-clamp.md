# Clamps timed from the drain edge drove the phase

A series clamp, opened by the opposite phase and closed by the stage's own drain edge, was meant to release each phase before its inductor current reversed. The drain switches near the phase's own mid-rail crossing, not a quarter period later, so the clamp pulled the phase in step with the drain through most of each ramp. Efficiency fell to 28% at tt (schematic). The single clamp gated from the opposite phase was kept.
