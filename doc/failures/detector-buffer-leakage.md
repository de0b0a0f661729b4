# Detector output buffers leaked with det_en low

With det_en low the detector drew 4.4 uA at fast_hot, 1 uA in each output buffer and not, as first thought, in the fout driver (0.06 uA): at ff and 85 C the buffer's 2 um long nmos pair has a threshold near 0.08 V, so its pmos mirror leaked through the pair, and its output pmos leaked into the pulled-down output (a deck with a supply for each subcircuit, det_en low). A 4 um by 0.13 um pmos header gated by disable now cuts the mirror from vdd: 0.32 uA off at fast_hot, 0.025 uA at tt (detector bench supply_off_ua), with the detector rows unchanged.
