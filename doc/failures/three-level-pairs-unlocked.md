# A window timed by the stage's own phase leaves the two pairs unlocked

A study on ideal switches (study/three_level.py, not part of the IP) built the three-level drain with the window of the plan: the nmos of stage k on while ph[k+1] is 0.25 V above mid-rail and ph[k] is within 0.2 V of mid-rail, the pmos mirrored, and a freewheel switch between drv[k] and drv[k+2]. The drive itself works: the phases run rail to rail at 7.64 MHz, which is the LC resonance, and the study gives 63.7% (ideal switches of 30 Ohm, inductors with Q = 30).

The phase between the pairs (0, 2) and (1, 3) is not held, though. The window's centre is the crossing of ph[k] itself, and near that instant ph[k+1] sits at its peak, so its timing enters only to second order. With four equal stages the spacings came out 77.7 and 102.3 degrees, and with inductors of +3, -3, +1 and -2% they came out 38 and 141 degrees. Keeping the class-AB path on at full swing holds the pairs at 90.0 degrees with equal stages, but its current (60 uA peak) then loses about 110 uW into the drains at mid-rail, which is more than the drive saves. A window centred on the peak of ph[k+1] instead locks the ring (88 to 91 degrees with the same inductors) but widens as the amplitude grows, so the clamps set the swing and the study gives 27 to 30%.

A window centred on the mean crossing of an integrated slicer of ph[k+1] (a triangle from a slow RC) follows ph[k+1] and has a fixed angle, and on ideal switches it locks the pairs (86.8 to 93.1 degrees with the same inductors, 69% at 30 degrees). That window was then built on kit devices as a trial (doc/failures/pulse-window-spread.md).
