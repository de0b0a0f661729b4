# Window holds that were never emptied

The first pair drive emptied each hold cap only once its window had closed, ready to charge over the next half period. At rest the slicer's output sits high, so one hold charged to vdd through its current source; once the ring ran, no ramp could climb past a hold at vdd, its window never closed, the hold was never emptied and the windows never opened. Armed, the ring lost its drive and stopped within 1 us (ring at tt, schematic, with the drive wired in by study/three_level_kit/drive.patch). The ideal-element study met the same trap whenever a half period was shorter than 0.625 of the one before. Each hold is now emptied by a short pulse at the slicer edge that starts its charge. The first pulse came from a long-channel inverter whose one slow edge held a hold in reset for 9 ns of its 71 ns half; the delay is now two 0.5 um inverters, equal on both edges.
