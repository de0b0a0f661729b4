# hyaquad design notes

## Frequency plan

The first whole-ring transient (40 uH, 10 MHz gate pole) ran at 6.1 MHz, 0.87 of the LC resonance, because the clamped flat tops add dwell and the gate pole adds lag. With the gate pole at 20 MHz the ring runs at 0.93 of the resonance: the ring bench gives 7.06 MHz at code 1000 at tt with the constant-gm bias (7.03 MHz with the first bias), and the loopgain bench gives 13.4 pF on ph0 at the quadrature frequency, so the LC resonance with 33 uH is 7.58 MHz (both on the schematic).

No E12 value near 40 uH lands 7 MHz at code 1000 with a 10 pF load: 39 uH and 40 uH would need less capacitance than the node already carries. We use 33 uH and a 1.25 pF fixed cap per phase. Code 1000 then sits 0.9% above 7 MHz and the trim lands on 1010 at tt (CI run, counted on fout). One LSB on every bank moves the frequency by about 31 kHz (0.44%), so the eight codes on each side span about 3.5%, more than the inductor's 3%, but not the cap_cmim corners on top of it: at fast_hot the trim asks for codes 17 and 18.

| figure | value | run |
|---|---|---|
| inductor | 33 uH, Q = 30 at 7 MHz (48.4 Ohm) | fixture |
| fixed cap | 1.25 pF per phase | hyaquad_bank |
| ring frequency at code 1000 | 7.06 MHz | ring, tt, schematic |
| LC resonance on ph0 | 7.58 MHz (13.4 pF) | loopgain, tt, schematic |
| ratio | 0.93 | |
| bank 0, one LSB | s01 -0.40 deg, s12 +0.14, s23 +0.11, f -7.7 kHz | make sweep, tt, schematic |

## Trim

The trim bench runs the ring at code 1000 with the detector on, at 27 C and 1.2 V for the corner's process. The three spacings come from the detector readings, s_k = 360 d_k / sum(d), and the frequency from fout, which the tester's counter reads with 10 pF on it. A probe on a ph pad would add its capacitance to the tank it measures, so no ph node is counted. The sensitivity matrix is built from the bank-0 sweep by the ring's rotational symmetry (benches/trim_steps.json, written by `make sweep`). The solver rounds the solution and tries each code one step either way, then a verify run checks the landed code from the waveforms. At slow_cold and fast_hot a third run holds the code at the corner's supply and temperature, and that run gives the corner's figures. A code outside 0000 to 1111 is printed with the solver's answer and counts as a miss.

## Start-up and shut-down

With en low the bias lines sit at the rails, every gate is pulled off and nothing draws current. When en rises the bias settles in about 0.2 us and the gates follow through their 250 kOhm resistors. About 1 us after en, once the gates are biased, the preset pulls drv0 down and drv2 up for a quarter period. When en falls the pmos gates are pulled off at once, the nmos gates are pulled to vdd for about 1 us so that the tanks ring down into the loads, and a weak switch then turns them off over about 0.5 us.

## Bias

The stages rest at a current set by a constant-gm reference: a beta multiplier of 2 um devices in weak inversion with a ratio of 16 over a 140 kOhm rppd resistor, whose gm follows 1/R. Its current is mirrored into diode-connected 1/10 replicas of the output pair, and the stage gates take vbn and vbp through their 250 kOhm resistors. A kick device, charged while en is low, pulls the core out of its zero-current state when en rises and then draws nothing. The cascode of the wide core device has a gate line of its own, because on vbn the charging of the stage gates starved it at slow_cold (doc/failures).

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| stage rest current, nmos | 43 uA | 29 uA | 65 uA | bias, schematic |
| stage gm, nmos and pmos | 1.86 mS | 1.44 mS | 2.38 mS | bias, schematic |
| start-up from en | 0.30 us | 0.34 us | 0.27 us | bias, schematic |
| reference power | 9.1 uW | 5.6 uW | 14.5 uW | bias, schematic |

The gm still spreads 1.65 times, mostly from the rppd corners (1.2 times on their own), so the loop-gain rows stay open (doc/design_review.rst).

## Detector outputs

Each detector output has a single-stage buffer (an nmos pair of 40 um by 2 um into a pmos mirror, 20 uA of tail) whose dominant pole is the tester's 30 pF. The buffer gain of about 0.96 is common to the four outputs and cancels in the spacings. fout is slicer 0 through a NAND with the enable and three inverters; slicers 1 to 3 carry an identical NAND, so that all four see the same load. With det_en low the tails and the bias are off and the pins are pulled low, which leaves leakage only (0.2 uA at tt, 4.4 uA at fast_hot, most of it in the fout driver).

## Three-level drain

The drain is still two-level. A three-level drain, with short pulses to the rails and a freewheel switch between drv[k] and drv[k+2], was first studied on ideal switches (study/three_level.py, doc/study.txt, a study). The window of the plan, centred on the stage's own phase, leaves the phase between the two stage pairs free (38 and 141 degrees with inductors 3% apart). A window timed by the ring holds them: a slicer of ph[k+1] against ph[k+3] drives a slow RC, whose triangle crosses its own mean at the peak of ph[k+1] whatever the RC, and the window is a band around that crossing (69% at 30 degrees, spacings within 3.2 degrees of 90 before trim, in the study).

That window was then built on kit devices as a trial outside the IP (study/three_level_kit/drive.patch, `make trial`). At tt it gives 56 to 58% with the phases within the rails (ring bench, schematic, code 1000), against 47% for the two-level ring. It stays out of the IP because the window's angle follows the integrator's absolute RC and the comparators' delay sets the frequency, so code 1000 runs at 6.23 to 7.41 MHz over the corners, which the bank cannot trim, and the phases overshoot at slow_cold. The trial's figures and the next step are in doc/design_review.rst.
