# hyaquad design notes

## Frequency plan

The first whole-ring transient (40 uH, 10 MHz gate pole) ran at 6.1 MHz, 0.87 of the LC resonance, because the clamped flat tops add dwell and the gate pole adds lag. With the gate pole at 20 MHz the ring runs at about 0.92 of the resonance.

No E12 value near 40 uH lands 7 MHz at code 1000 with a 10 pF load: 39 uH and 40 uH would need less capacitance than the node already carries. We use 33 uH. The drawn core adds about 0.55 pF of wiring to each phase (Magic's extraction: about 0.26 pF of it to vss, the bank's bottom-plate nets, the clamp gates and the neighbouring shields), so the fixed cap is 0.32 pF per phase, where the schematic alone had 1.25 pF. Code 1000 then runs at 6.98 MHz at tt (ring, CI run, extracted) and the trim lands on 1000 0111 0111 0111. One LSB on every bank moves the frequency by about 0.55%, so the bank spans about 8.4% from 0000 to 1111, but the ring at code 1000 spreads 7% over the corners, most of it the MIM spread, which moves the tank and the bank together: the trim asks for -1 at slow_cold and 14 at fast_hot (trim, CI run, extracted, nominal runs). The fixed cap puts those two about equally far past the bank's ends.

| figure | value | run |
|---|---|---|
| inductor | 33 uH, Q = 30 at 7 MHz (48.4 Ohm) | fixture |
| fixed cap | 0.32 pF per phase | hyaquad_bank |
| ring frequency at code 1000 | 6.64 / 6.98 / 7.10 MHz at slow_cold / tt / fast_hot | ring, CI run, extracted |
| LC resonance on ph0 | 7.63 MHz (13.2 pF at the quadrature point) at tt | loopgain, CI run, extracted |
| bank 0, one LSB | 148.8 / 165.4 / 134.0 fF at tt / slow_cold / fast_hot | bank bench (signoff/hyaquad_core.toml), extracted |
| bank 0, one LSB | s01 -0.40 deg, s12 +0.14, s23 +0.11, f -7.7 kHz | make sweep, tt, schematic (benches/trim_steps.json, before the layout) |

## Trim

The trim bench runs the ring at code 1000 with the detector on, at 27 C and 1.2 V for the corner's process. The three spacings come from the detector readings, s_k = 360 d_k / sum(d), and the frequency from fout, which the tester's counter reads with 10 pF on it. A probe on a ph pad would add its capacitance to the tank it measures, so no ph node is counted. The sensitivity matrix is built from the bank-0 sweep by the ring's rotational symmetry (benches/trim_steps.json, written by `make sweep`). The solver rounds the solution and tries each code one step either way, then a verify run checks the landed code from the waveforms. At slow_cold and fast_hot a third run holds the code at the corner's supply and temperature, and that run gives the corner's figures. A code outside 0000 to 1111 is printed with the solver's answer and counts as a miss.

## Start-up and shut-down

With en low the bias lines sit at the rails, every gate is pulled off and nothing draws current. When en rises the reference starts from its kick, and until the shut-down delay line has run out (1.1 us at tt, 1.8 us at slow_cold, bias bench, extracted) switches tie each stage gate to its bias line (fast in hyaquad_core, xfastn and xfastp in hyaquad_driver), so that the gates do not have to charge through their 250 kOhm resistors: each gate carries about 2.1 pF of coupling, a 0.6 us pole. The signals that open the switches change slowly (fast falls over 70 to 100 ns and fastb rises over 210 to 250 ns at tt and slow_cold, bias bench, extracted), so the switches' charge goes back into the lines. About 1 us after en, once the gates are biased, the preset pulls drv0 down and drv2 up for a quarter period. When en falls, hold rises and, on the same edge, pulls each pmos gate to vdd and each nmos gate to vdd, so that the tanks ring down into the loads for about 1 us; a weak switch then turns the nmos off over about 0.5 us.

## Bias

The stages rest at a current set by a constant-gm reference: a beta multiplier of 2 um devices in weak inversion with a ratio of 16 over a 140 kOhm rppd resistor, whose gm follows 1/R. Its current is mirrored, 16 times, into diode-connected replicas of 2/5 of the output pair, and the stage gates take vbn and vbp through their 250 kOhm resistors. The lines carry four times the current of the first design (about 11 uA each at tt, 20 uW more at rest) so that, with the gates tied to them, they settle within 1 us at every corner. A kick device, charged while en is low, pulls the core out of its zero-current state when en rises; a device on the nmos line empties the kick once the line rises. The cascode of the wide core device has a gate line of its own, because on vbn the charging of the stage gates starved it at slow_cold (doc/failures).

The bias bench runs the whole core with its phases held at mid-rail, drain 1 on vss and drain 3 on vdd, so that the sources on those drains carry the pmos of stage 1 and the nmos of stage 3 alone at a full-rail Vds (which is why these currents are larger than the mid-rail rest current).

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| stage 1 pmos, Vsd = vdd | 76.8 uA | 46.7 uA | 117.3 uA | bias, CI run, extracted |
| stage 3 nmos, Vds = vdd | 69.4 uA | 46.9 uA | 103.5 uA | bias, CI run, extracted |
| start-up from en, both within 5% | 0.74 us | 0.97 us | 0.73 us | bias, CI run, extracted |
| start-up from en, both within 5% | 0.67 us | 0.93 us | 0.64 us | bias, schematic |
| core supply at rest, drains 0 and 2 at mid-rail, 1 on vss, 3 on vdd | 229 uW | 122 uW | 396 uW | bias, CI run, extracted |

The quadrature gain still spreads 1.41 times over the corners (2.02 / 1.70 / 2.39, loopgain, CI run, extracted), so the loop-gain rows stay open (doc/design_review.rst).

## Detector outputs

Each detector output has a single-stage buffer (an nmos pair of 40 um by 2 um into a pmos mirror, 20 uA of tail) whose dominant pole is the tester's 30 pF. The buffer gain of about 0.96 is common to the four outputs and cancels in the spacings. fout is slicer 0 through a NAND with the enable and three inverters; slicers 1 to 3 carry an identical NAND, so that all four see the same load. With det_en low the tails and the bias are off and the pins are pulled low, which leaves leakage only (0.2 uA at tt, 4.4 uA at fast_hot, most of it in the fout driver).

## Three-level drain

The drain is still two-level. A three-level drain, with short pulses to the rails and a freewheel switch between drv[k] and drv[k+2], was first studied on ideal switches (study/three_level.py, doc/study.txt, a study). The window of the plan, centred on the stage's own phase, leaves the phase between the two stage pairs free (38 and 141 degrees with inductors 3% apart). A window timed by the ring holds them: a slicer of ph[k+1] against ph[k+3] drives a slow RC, whose triangle crosses its own mean at the peak of ph[k+1] whatever the RC, and the window is a band around that crossing (69% at 30 degrees, spacings within 3.2 degrees of 90 before trim, in the study).

That window was then built on kit devices as a trial outside the IP (study/three_level_kit/drive.patch, `make trial`). The patch was written against the sources before the fast settle changed the ports of hyaquad_driver and hyaquad_bias and the bias bench; it no longer applies to the present sources, and `make trial` stops at the patch. Its records (doc/three_level_kit.txt) are from the schematic of that earlier tree. At tt it gives 56 to 58% with the phases within the rails (ring bench, schematic, code 1000), against 47% for the two-level ring. It stays out of the IP because the window's angle follows the integrator's absolute RC and the comparators' delay sets the frequency, so code 1000 runs at 6.23 to 7.41 MHz over the corners, which the bank cannot trim, and the phases overshoot at slow_cold. The trial's figures and the next step are in doc/design_review.rst.
