# hyaquad design notes

## Frequency plan

The first whole-ring transient (40 uH, 10 MHz gate pole) ran at 6.1 MHz, 0.87 of the LC resonance, because the clamped flat tops add dwell and the gate pole adds lag. With the gate pole at 20 MHz the ring runs at 0.93 of the resonance: the ring bench gives 7.03 MHz at code 1000 at tt, and the loopgain bench gives 13.4 pF on ph0 at the quadrature frequency, so the LC resonance with 33 uH is 7.58 MHz (both on the schematic, in the CI run).

No E12 value near 40 uH lands 7 MHz at code 1000 with a 10 pF load: 39 uH and 40 uH would need less capacitance than the node already carries. We use 33 uH and a 1.25 pF fixed cap per phase. Code 1000 then sits 0.4% above 7 MHz and the trim lands on 1001 at tt. One LSB on every bank moves the frequency by about 31 kHz (0.44%), so the eight codes on each side span about 3.5%, more than the inductor's 3%, but not the cap_cmim corners on top of it: at fast_hot the trim asks for codes 16 and 17.

| figure | value | run |
|---|---|---|
| inductor | 33 uH, Q = 30 at 7 MHz (48.4 Ohm) | fixture |
| fixed cap | 1.25 pF per phase | hyaquad_bank |
| ring frequency at code 1000 | 7.03 MHz | ring, tt, schematic |
| LC resonance on ph0 | 7.58 MHz (13.4 pF) | loopgain, tt, schematic |
| ratio | 0.93 | |
| bank 0, one LSB | s01 -0.40 deg, s12 +0.14, s23 +0.11, f -7.7 kHz | make sweep, tt, schematic |

## Trim

The trim bench runs the ring at code 1000 with the detector on, at 27 C and 1.2 V for the corner's process. The three spacings come from the detector readings, s_k = 360 d_k / sum(d), and the frequency from the ph0 waveform. The sensitivity matrix is built from the bank-0 sweep by the ring's rotational symmetry (benches/trim_steps.json, written by `make sweep`). The solver rounds the solution and tries each code one step either way, then a verify run checks the landed code from the waveforms. At slow_cold and fast_hot a third run holds the code at the corner's supply and temperature, and that run gives the corner's figures. A code outside 0000 to 1111 is printed with the solver's answer and counts as a miss.

## Start-up and shut-down

With en low the bias lines sit at the rails, every gate is pulled off and nothing draws current. When en rises the bias settles in about 0.2 us and the gates follow through their 250 kOhm resistors. About 1 us after en, once the gates are biased, the preset pulls drv0 down and drv2 up for a quarter period. When en falls the pmos gates are pulled off at once, the nmos gates are pulled to vdd for about 1 us so that the tanks ring down into the loads, and a weak switch then turns them off over about 0.5 us.
