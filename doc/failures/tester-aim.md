# Trim stopped at its first landing within 1 degree

The first tester sequence stopped as soon as every detector spacing read within 1 degree of 90 on the model. On four mismatch samples at tt the transistor runs that verified the landed codes then read 0.68 to 1.89 degrees (trim bench, extracted), because the ring's rising-edge spacings differ from the detector's two-edge average by up to 0.8 degree with unequal inductors, and the model's step of one LSB was about 25% larger than the transistors' on the sample checked. The sequence now aims for 0.5 degree and otherwise keeps searching until four reads bring nothing better, then lands on the best code it read. On the same four samples the model then lands within 0.09 to 0.36 degree in three reads.
