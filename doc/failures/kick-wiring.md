# The start-up kick lingered on the drawn wiring

The bias reference starts by a kick node, charged while en is low, that pulls pg down once en rises and is emptied by a device sensing ng. In the drawing, before the bias lines were shielded, the kick node carried 60 fF, 41 fF of it to vbp (now 41 fF, 24 fF to vbp). At slow_cold ng settles near 0.28 V, where the 0.5 um sense device hardly conducts, so on the extracted core kick stayed near 0.4 V for microseconds and held pg down: the stage current rose to three times its final value and took 6 us to come back (bias bench, slow_cold, extracted). The sense device now sits on the nmos line, as a 2 um quarter of its replica, and empties the kick within tens of ns at every corner.
