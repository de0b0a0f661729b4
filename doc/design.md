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
| bank 0, one LSB | s01 -0.50 deg, the other three +0.17, frequency -0.116% | model at tt (model bench parameters, extracted core) |

## Model

model/hyaquad.sv is the real-number model for the chip's simulations. It has hyaquad's pins (en, det_en, the sixteen trim bits, ph0 to ph3 and det01 to det30 as reals) and steps its phases in time with one always loop, so Icarus runs it with `iverilog -g2012`. Each stage is an inverter that switches its drain rail to rail, a delay tau_k from its input to its drain, and the board inductor into the phase node, whose admittance is G_k + jwC_k with C_k = C0_k plus the bank bits that are set. The common frequency is the root of the ring's phase condition, the four stage phases pi - w tau_k + arg H_LC,k(w) adding to 2 pi, and each spacing is its stage's phase at that frequency. The phase is a sine clipped at the clamp levels whose fundamental is |H_LC,k| times the drain's. Efficiency is the load power over the drain power into the board, less the share the clamps hand back to the rails, plus the drivers' and bias' own draw. The detector outputs are vdd x spacing / 180 plus an offset through two first-order sections.

Its parameters come from block runs at the corner, not from a fit to the ring. The model bench (tools/model_bench.py) runs an AC analysis of the phase nodes with the ring off for the step of each bank bit, then the ring opened at ph1. A source holds ph1, first as a clipped sine near the ring's frequency and then, in a second run at the frequency that the model gave from the first, with ph0's own shape a quarter period later. In that second run, stages 0, 3 and 2 see phases of the ring's own shape, so their drain-to-input phase gives tau and their drain-to-phase ratio through the known inductor gives the node's large-signal G and C. The large-signal C is 1.0 to 1.5 pF above the small-signal one, because the clamps and junctions hold the phase past the rails for part of each cycle, and G is about 2.6 times the load's 200 uS. The chain runs for 7 us, because at slow_cold the stage gates are still settling at 4 us (doc/failures/model-chain-settling.md). The bench then runs the model at code 1000 in Icarus, sweeps the common code from 0000 to 1111, and runs one transistor ring of its own at code 1000, against which it prints freq_err_pct.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| stage delay tau, stages 0, 2, 3 | 3.30 to 3.36 ns | 6.13 to 6.35 ns | 2.30 to 2.34 ns | model bench, extracted core |
| node G, large signal | 530 to 533 uS | 498 to 506 uS | 551 to 553 uS | model bench, extracted core |
| node C, large signal / small signal, code 1000 | 14.20 to 14.28 / 12.97 pF | 14.07 to 14.54 / 13.09 pF | 14.22 to 14.28 / 12.86 pF | model bench, extracted core |
| bank 0 bits | 149.5, 309.8, 614.9, 1241.3 fF | 166.0, 339.5, 675.1, 1357.7 fF | 134.7, 279.8, 554.8, 1122.5 fF | model bench AC, extracted core |
| drivers and bias, PINT | 164 uW | 110 uW | 232 uW | model bench, extracted core |
| clamp levels past vdd / below vss | 0.223 / 0.251 V | 0.252 / 0.276 V | 0.193 / 0.246 V | model bench, extracted core |
| model frequency / transistor ring, code 1000 | 6.9945 / 6.9833 MHz | 6.6645 / 6.6432 MHz | 7.1114 / 7.1009 MHz | model bench, extracted core |

## Trim

The trim is a tester sequence (model/trim_tester.sv) that runs on the model of each sample. The trim bench first characterises the sample with one transistor run at code 1000 and 27 C and 1.2 V for the corner's process, with the detector on: the fundamentals of each stage's input, drain and phase give that stage's delay and node admittance with the sample's own inductors, an AC run of the same sample gives the bank steps, and the detector readings against the phases' own spacings give the detector offsets. The sequence then reads the model's pins as a tester reads the part: it raises en, waits 10 us, raises det_en, and for each read waits one detector settling (4 us), averages the four outputs, turns them into spacings s_k = 360 d_k / sum(d), and counts the frequency on ph0 over 16 cycles. It solves a step of the four codes from a sensitivity matrix that starts from nominal figures and is refitted from each step's measured effect, goes back to the best code and halves the step when a read comes out worse, and ends when every spacing is within 0.5 degree and the frequency within 0.5%, or after four reads without a better one. A code outside 0000 to 1111 is printed as a miss and not applied. The landed code is verified in one transistor run at 27 C and 1.2 V, and held at the corner's supply and temperature in another, which gives the corner's figures.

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

Each detector output has a single-stage buffer (an nmos pair of 40 um by 2 um into a pmos mirror, 20 uA of tail) whose dominant pole is the tester's 30 pF. The buffer gain of about 0.96 is common to the four outputs and cancels in the spacings. fout is slicer 0 through a NAND with the enable and three inverters; slicers 1 to 3 carry an identical NAND, so that all four see the same load. With det_en low the tails and the bias are off and the pins are pulled low, which leaves leakage only. A pmos header gated by disable cuts each buffer's mirror from vdd, whose leakage through the input pair made most of the 4.4 uA that the detector drew off at fast_hot (doc/failures/detector-buffer-leakage.md): off it now draws 0.025 uA at tt, 0.016 uA at slow_cold and 0.32 uA at fast_hot (detector bench supply_off_ua, schematic, outside CI).

## Three-level drain

The drain is still two-level. A three-level drain, with short pulses to the rails and a freewheel switch between drv[k] and drv[k+2], was first studied on ideal switches (study/three_level.py, doc/study.txt, a study). The window of the plan, centred on the stage's own phase, leaves the phase between the two stage pairs free (38 and 141 degrees with inductors 3% apart). A window timed by the ring holds them: a slicer of ph[k+1] against ph[k+3] drives a slow RC, whose triangle crosses its own mean at the peak of ph[k+1] whatever the RC, and the window is a band around that crossing (69% at 30 degrees, spacings within 3.2 degrees of 90 before trim, in the study).

That window was first built on kit devices as a trial (RC integrators with offset copies), which reached 56 to 58% at tt on the schematic but whose angle followed the integrator's RC and whose comparators set the frequency. It was replaced by the pair drive of the second revision, cells/hyaquad_timing.spice, in the IP as a block with its own bench: a differential slicer of ph[k+1] against ph[k+3], and in each half period two ramps started from zero at the slicer edge and compared with a hold cap charged over the previous half, so that the window opens and closes at ratios of whole numbers of matched 1 um by 4 um mirror fingers and 2.5 um unit caps over the half period; 16 um / 56 um pulse switches; a 16 um freewheel nmos whose bootstrap cap sits on the drains; and a charge-pump count that arms the windows once the slicer has toggled for four to six periods. The timing bench (benches/timing.sp) gives windows of 46 to 52 degrees, a freewheel of 79 to 94 Ohm and pulse switches of 28 to 47 Ohm over the corners, and drva's window centre moves at most 0.13 ns between the supply and temperature ends (drvb's about 0.6 ns). The comparators' 10 um feed makes their current fall about 5% from cold to hot, which cancels the drift of the slicer and the gates. The block's logic still draws 12.2 uW at tt and 18.7 uW at fast_hot, against 10 and 15. Wired into a copy of the core (study/three_level_kit/drive.patch, `make trial`), an earlier revision ran the ring at tt at 57.3% with the phases at 104 to 105% and -4 to -5% of vdd; the block as it stands stops the ring with "timestep too small", and the armed ring costs about 66 s of CPU per simulated microsecond, so it is not yet in the signed-off core (doc/design_review.rst, "Second revision: the pair drive on kit devices").
