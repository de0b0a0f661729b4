# Stage gain read through the opened ring

The first loop-gain bench drove stage 0 from the source and left the other three stages in the ring. The clamps couple each phase to its opposite one, so ph0 also saw its own signal back through two stages at four times the rotating mode's amplitude, and the bench read a quadrature gain of 0.53 at 4.9 MHz. The bench now drives stage 0 alone, with replicas of the loads that the ring puts on drv0 and ph0, and reads 2.19 at 7.9 MHz at tt. The clamps' help to the rotating mode is left out, which errs low.
