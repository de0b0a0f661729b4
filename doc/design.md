# hyaquad design notes

## Frequency plan

The first whole-ring transient (40 uH, 10 MHz gate pole) ran at 6.1 MHz, 0.87 of the LC resonance, because the clamped flat tops add dwell and the gate pole adds lag. With the gate pole at 20 MHz the ring ran at about 0.92 of the resonance; the present lag network (Stage gate, below) holds it at about 0.91.

No E12 value near 40 uH lands 7 MHz at code 1000 with a 10 pF load: 39 uH and 40 uH would need less capacitance than the node already carries. We use 33 uH. The drawn core adds about 0.55 pF of wiring to each phase (Magic's extraction: about 0.26 pF of it to vss, the bank's bottom-plate nets, the clamp gates and the neighbouring shields), so the fixed cap is 0.15 pF per phase, where the schematic alone had 1.25 pF. Code 1000 then runs at 6.98 MHz at tt (ring bench, CI run, extracted), and the trim stays on 1000. One step of all four banks moves the frequency by about 0.48%, so the bank spans 7.3% from 0000 to 1111 (7.284 to 6.773 MHz, model sweep at tt). At 27 C and 1.2 V the ring at code 1000 spreads 5.1% over the processes, from 6.79 MHz for ss to 7.14 MHz for ff (ring bench, extracted, outside CI), and the trim lands the ss process on 0010 and the ff process on 1100 (trim bench, CI run). The inductors' 3% adds about three common codes at either end: with all four 3% high the ss process lands on 0000, and with all four 3% low the ff process on 1111. Neither reaches 7 MHz exactly at 27 C, but both hold within 2% at their corner (6.950 and 6.913 MHz, trim bench, CI run).

### Held over supply and temperature

The codes are trimmed at 27 C and 1.2 V and held wherever the part runs. Besides the tank, two things set where the ring settles: the lag of each stage's gate network (Stage gate, below), and the lead of its drain's edge ahead of the gate's crossing. The drain switches once the device that holds it can no longer carry the inductor current, at about 0.14 V past the gate's bias point at either supply end (stage 0 probed at tt, schematic), so the lead in time shrinks as the gate's slope grows with vdd. In the first drawn core these moved the ring 2.8% from 1.08 to 1.32 V and 3.6% from -20 to 85 C (doc/failures/frequency-supply-temperature.md). The gate network is now rppd, whose value holds over temperature, and the bias lines lower the rest current as vdd rises (Bias, below), so that the drain's edge keeps its place in the period. Held codes then read:

| process, codes | 1.08 V, -20 C | 1.08 V, 85 C | 1.32 V, -20 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt, 1000 | 6.986 MHz | 7.042 MHz | 6.921 MHz | 6.901 MHz |
| ss, 0010 | 6.963 MHz | 7.059 MHz | 6.942 MHz | 7.009 MHz |
| ff, 1100 | 7.089 MHz | 7.087 MHz | 6.946 MHz | 6.895 MHz |

Trim bench, CI run, extracted core, nominal inductors. Four of the cells are not trim runs but ring transients of the extracted core at the same codes, outside CI: tt at 1.08 V, -20 C and at 1.32 V, 85 C, ss at 1.32 V, 85 C and ff at 1.08 V, -20 C. Trimmed at 27 C and 1.2 V the three parts read 6.985, 7.001 and 7.024 MHz, so the held band is -1.8% to +0.9% of the trimmed figure.

| figure | value | run |
|---|---|---|
| inductor | 33 uH, Q = 30 at 7 MHz (48.4 Ohm) | fixture |
| fixed cap | 0.15 pF per phase | hyaquad_bank |
| ring frequency at code 1000 | 6.75 / 6.98 / 7.00 MHz at slow_cold / tt / fast_hot | ring, CI run, extracted |
| LC resonance on ph0 | 7.65 MHz (13.1 pF at the quadrature point) at tt | loopgain, CI run, extracted |
| bank 0, one LSB | 148.8 / 165.4 / 134.0 fF at tt / slow_cold / fast_hot | bank bench (signoff/hyaquad_core.toml), extracted |
| bank 0, one LSB | s01 -0.50 deg, the other three +0.17, frequency -0.116% | model at tt (model bench parameters, extracted core) |

## Stage gate

Each stage gate takes its phase through a 1.9 pF cap_cmim, and a 250 kOhm rhigh to its bias line sets its rest point (a high-pass near 300 kHz). Between the coupling cap and the gate sits a lag network of rppd and cap_cmim: 37 kOhm into the gate, and on the gate 0.18 pF behind 7 kOhm beside about 40 fF of nmos gate; on the pmos side 32 kOhm, and 0.2 pF behind 7 kOhm beside about 120 fF of gate. At 7 MHz it lags the gate by 14 to 17 degrees, which holds the large-signal ring at about 0.91 of the LC resonance (6.98 against 7.65 MHz at tt). The 7 kOhm puts a zero near 125 MHz, so above 7 MHz the lag grows more slowly than that of a plain pole with the same lag at 7 MHz, and at 20 MHz the network passes 5% (nmos) and 14% (pmos) less than the plain 40 kOhm pole of the first drawn core. The in-phase mode needs the stage's own phase to come round to zero, and with less lag above 7 MHz it gets there higher, at 20 to 22 MHz instead of about 19 MHz, where the series tank passes less of the drain's swing. At the codes that each part lands on, the in-phase gain is at most 0.89 (the ss part with all four inductors 3% high, at 1.08 V and 85 C), where the plain pole gave 1.09, and the quadrature gain at code 1000 is 2.19 / 2.41 / 2.06 at tt / slow_cold / fast_hot (trim and loopgain benches, CI run, extracted; doc/failures/inphase-landed-codes.md).

## Model

model/hyaquad.sv is the real-number model for the chip's simulations. It has hyaquad's pins (en, det_en, the sixteen trim bits, ph0 to ph3 and det01 to det30 as reals) and steps its phases in time with one always loop, so Icarus runs it with `iverilog -g2012`. Each stage is an inverter that switches its drain rail to rail, a delay tau_k from its input to its drain, and the board inductor into the phase node, whose admittance is G_k + jwC_k with C_k = C0_k plus the bank bits that are set. The common frequency is the root of the ring's phase condition, the four stage phases pi - w tau_k + arg H_LC,k(w) adding to 2 pi, and each spacing is its stage's phase at that frequency. The phase is a sine clipped at the clamp levels whose fundamental is |H_LC,k| times the drain's. Efficiency is the load power over the drain power into the board, less the share the clamps hand back to the rails, plus the drivers' and bias' own draw. The detector outputs are vdd x spacing / 180 plus an offset through two first-order sections.

Its parameters come from block runs at the corner, not from a fit to the ring. The model bench (tools/model_bench.py) runs an AC analysis of the phase nodes with the ring off for the step of each bank bit, then the ring opened at ph1. A source holds ph1, first as a clipped sine near the ring's frequency and then, in a second run at the frequency that the model gave from the first, with ph0's own shape a quarter period later. In that second run, stages 0, 3 and 2 see phases of the ring's own shape, so their drain-to-input phase gives tau and their drain-to-phase ratio through the known inductor gives the node's large-signal G and C. The large-signal C is 1.0 to 1.5 pF above the small-signal one, because the clamps and junctions hold the phase past the rails for part of each cycle, and G is about 2.6 times the load's 200 uS. The chain runs for 7 us, because at slow_cold the stage gates are still settling at 4 us (doc/failures/model-chain-settling.md). The bench then runs the model at code 1000 in Icarus, sweeps the common code from 0000 to 1111, and runs one transistor ring of its own at code 1000, against which it prints freq_err_pct.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| stage delay tau, stages 0, 2, 3 | 3.41 to 3.48 ns | 5.34 to 5.47 ns | 3.10 to 3.20 ns | model bench, extracted core |
| node G, large signal | 529 to 531 uS | 498 to 505 uS | 551 to 553 uS | model bench, extracted core |
| node C, large signal / small signal, code 1000 | 14.12 to 14.21 / 12.91 to 12.92 pF | 14.04 to 14.44 / 13.04 to 13.06 pF | 14.14 to 14.21 / 12.77 to 12.79 pF | model bench, extracted core |
| bank 0 bits | 149.5, 309.8, 614.9, 1241.3 fF | 166.0, 339.5, 675.1, 1357.7 fF | 134.7, 279.8, 554.8, 1122.5 fF | model bench AC, extracted core |
| drivers and bias, PINT | 162 uW | 104 uW | 230 uW | model bench, extracted core |
| clamp levels past vdd / below vss | 0.223 / 0.253 V | 0.254 / 0.280 V | 0.193 / 0.246 V | model bench, extracted core |
| model frequency / transistor ring, code 1000 | 6.9962 / 6.9851 MHz | 6.7687 / 6.7631 MHz | 7.0219 / 7.0037 MHz | model bench, extracted core |

## Trim

The trim is a tester sequence (model/trim_tester.sv) that runs on the model of each sample. The trim bench first characterises the sample with one transistor run at code 1000 and 27 C and 1.2 V for the corner's process, with the detector on: the fundamentals of each stage's input, drain and phase give that stage's delay and node admittance with the sample's own inductors, an AC run of the same sample gives the bank steps, and the detector readings against the phases' own spacings give the detector offsets. The sequence then reads the model's pins as a tester reads the part: it raises en, waits 10 us, raises det_en, and for each read waits one detector settling (4 us), averages the four outputs, turns them into spacings s_k = 360 d_k / sum(d), and counts the frequency on ph0 over 16 cycles. It solves a step of the four codes from a sensitivity matrix that starts from nominal figures and is refitted from each step's measured effect, goes back to the best code and halves the step when a read comes out worse, and ends when every spacing is within 0.5 degree and the frequency within 0.5%, or after four reads without a better one. A code outside 0000 to 1111 is printed as a miss and not applied. The landed code is verified in one transistor run at 27 C and 1.2 V, and held at the corner's supply and temperature in another, which gives the corner's figures. The nominal run of each corner also holds its codes at the two other pairings of the supply and temperature ends, 1.08 V with 85 C and 1.32 V with -20 C, and the ss and ff runs trim the same die again on a board whose four inductors are 3% high (ss) or low (ff), with the die's own model and the board's inductors, and hold that code at the corner.

## Start-up and shut-down

With en low the bias lines sit at the rails, every gate is pulled off and nothing draws current. When en rises the reference starts from its kick, and until the shut-down delay line has run out (1.1 us at tt, 1.8 us at slow_cold, bias bench, extracted) switches tie each stage gate to its bias line (fast in hyaquad_core, xfastn and xfastp in hyaquad_driver), so that the gates do not have to charge through their 250 kOhm resistors: each gate carries about 2.1 pF of coupling, a 0.6 us pole. The signals that open the switches change slowly (fast falls over 70 to 100 ns and fastb rises over 210 to 250 ns at tt and slow_cold, bias bench, extracted), so the switches' charge goes back into the lines. About 1 us after en, once the gates are biased, the preset pulls drv0 down and drv2 up for a quarter period. While the switches hold the gates, the two-phase pattern (ph0 and ph2 against ph1 and ph3) can still grow from the imbalance of en's edge: at slow_cold and code 1000 ph0 and ph2 reach 0.74 V and ph1 and ph3 0.33 V before the preset turns it into the rotating mode (ring transient, extracted, outside CI). With the ss part's landed code 0010 at slow_cold it latches in the two-phase pattern first and leaves it as the coupling caps discharge, and the ring is in order 3.6 us after en (trim bench, CI run), against 1.9 us at code 1000 (ring bench). ring_two_phase covers the way out of that pattern. When en falls, hold rises and, on the same edge, pulls each pmos gate to vdd and each nmos gate to vdd, so that the tanks ring down into the loads for about 1 us; a weak switch then turns the nmos off over about 0.5 us.

## Bias

The stages rest at a current set by a constant-gm reference: a beta multiplier of 2 um devices in weak inversion with a ratio of 16 over a 140 kOhm rppd resistor, whose gm follows 1/R. A kick device, charged while en is low, pulls the core out of its zero-current state when en rises, and a device on the nmos line empties the kick once the line rises. The cascode of the wide core device has a gate line of its own, because on vbn the charging of the stage gates starved it at slow_cold (doc/failures).

Each bias line is a loop around a replica of the stage device whose gate is the line. A feed of 16 core currents (about 11 uA at tt) flows into the line, and four copies of the replica's current flow out of it, so the loop holds the replica at a quarter of the feed. The replica's drain is not at its gate, as in a diode, but one short-channel Vsg below vdd (the pmos line's replica: one Vgs above vss), and the first mirror that copies its current is short too. Both copies grow with vdd, so the loop lowers the line as the supply rises. A stage at mid-rail rests at 54 / 48 / 42 uA (nmos) at 1.08 / 1.2 / 1.32 V at tt (rest bench, schematic, outside CI), where the diode replicas of the first drawn core let it rise from 39 to 46 uA over the same range. Each line also carries a 380 kOhm rppd to its rail, which takes about a tenth of the feed. The line sits higher at the slow process, so the slow part rests a little lower and the fast one higher, which keeps the quadrature gain above 2 at fast_hot and the in-phase gain under 1 at slow_cold. A 1.5 pF cap_cmim on each line is its loop's dominant pole. While the core's fast settle ties the four stage gates (about 8 pF) to the lines, the feed charges them within 1 us of en at every corner.

The bias bench runs the whole core with its phases held at mid-rail, drain 1 on vss and drain 3 on vdd, so that the sources on those drains carry the pmos of stage 1 and the nmos of stage 3 alone at a full-rail Vds (which is why these currents are larger than the mid-rail rest current).

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| stage 1 pmos, Vsd = vdd | 88.1 uA | 78.1 uA | 99.8 uA | bias, CI run, extracted |
| stage 3 nmos, Vds = vdd | 77.5 uA | 73.2 uA | 88.6 uA | bias, CI run, extracted |
| start-up from en, both within 5% | 0.88 us | 0.87 us | 0.77 us | bias, CI run, extracted |
| core supply at rest, drains 0 and 2 at mid-rail, 1 on vss, 3 on vdd | 270 uW | 202 uW | 360 uW | bias, CI run, extracted |
| stage rest current at mid-rail, nmos / pmos | 47.7 / 51.6 uA | 46.3 / 43.1 uA | 54.6 / 62.1 uA | rest, schematic, outside CI |
| phase margin of the nmos / pmos line's loop | 81.0 / 57.2 deg | 84.0 / 61.2 deg | 77.1 / 55.8 deg | bias_line, CI run, schematic of the bias |

The quadrature gain spreads 1.17 times over the corners (2.19 / 2.41 / 2.06) and the in-phase gain stays at 0.76 / 0.76 / 0.80 at code 1000 (loopgain, CI run, extracted) and at most 0.89 at the landed codes (trim bench, CI run), so both loop-gain rows are met at the corners. At some crossings of the ranges they are not (doc/design_review.rst, "Crossings").

## Detector outputs

Each detector output has a single-stage buffer (an nmos pair of 40 um by 2 um into a pmos mirror, 20 uA of tail) whose dominant pole is the tester's 30 pF. The buffer gain of about 0.96 is common to the four outputs and cancels in the spacings. fout is slicer 0 through a NAND with the enable and three inverters; slicers 1 to 3 carry an identical NAND, so that all four see the same load. With det_en low the tails and the bias are off and the pins are pulled low, which leaves leakage only. A pmos header gated by disable cuts each buffer's mirror from vdd, whose leakage through the input pair made most of the 4.4 uA that the detector drew off at fast_hot (doc/failures/detector-buffer-leakage.md): off it now draws 0.025 uA at tt, 0.016 uA at slow_cold and 0.32 uA at fast_hot (detector bench supply_off_ua, schematic, outside CI).

## Three-level drain

The drain is still two-level. A three-level drain, with short pulses to the rails and a freewheel switch between drv[k] and drv[k+2], was first studied on ideal switches (study/three_level.py, doc/study.txt, a study). The window of the plan, centred on the stage's own phase, leaves the phase between the two stage pairs free (38 and 141 degrees with inductors 3% apart). A window timed by the ring holds them: a slicer of ph[k+1] against ph[k+3] drives a slow RC, whose triangle crosses its own mean at the peak of ph[k+1] whatever the RC, and the window is a band around that crossing (69% at 30 degrees, spacings within 3.2 degrees of 90 before trim, in the study).

That window was first built on kit devices as a trial (RC integrators with offset copies), which reached 56 to 58% at tt on the schematic but whose angle followed the integrator's RC and whose comparators set the frequency. It was replaced by the pair drive of the second revision, cells/hyaquad_timing.spice, in the IP as a block with its own bench: a differential slicer of ph[k+1] against ph[k+3], and in each half period two ramps started from zero at the slicer edge and compared with a hold cap charged over the previous half, so that the window opens and closes at ratios of whole numbers of matched 1 um by 4 um mirror fingers and 2.5 um unit caps over the half period; 16 um / 56 um pulse switches; a 16 um freewheel nmos whose bootstrap cap sits on the drains; and a charge-pump count that arms the windows once the slicer has toggled for four to six periods. The timing bench (benches/timing.sp) gives windows of 46 to 52 degrees, a freewheel of 79 to 94 Ohm and pulse switches of 28 to 47 Ohm over the corners, and drva's window centre moves at most 0.13 ns between the supply and temperature ends (drvb's about 0.6 ns). The comparators' 10 um feed makes their current fall about 5% from cold to hot, which cancels the drift of the slicer and the gates. The block's logic still draws 12.2 uW at tt and 18.7 uW at fast_hot, against 10 and 15. Wired into a copy of the core (study/three_level_kit/drive.patch, `make trial`), an earlier revision ran the ring at tt at 57.3% with the phases at 104 to 105% and -4 to -5% of vdd; the block as it stands stops the ring with "timestep too small", and the armed ring costs about 66 s of CPU per simulated microsecond, so it is not yet in the signed-off core (doc/design_review.rst, "Second revision: the pair drive on kit devices").
