# hyaquad datasheet

hyaquad is a hard macro on IHP SG13G2 that makes the four-phase trapezoidal power clock of an adiabatic logic core at 7 MHz. It is a ring of four LC stages: each stage is a split-gate complementary sg13_lv pair whose drain drives an off-chip 33 uH inductor into its phase node, and each phase feeds the next stage through cap_cmim coupling capacitors. Each phase carries a 4-bit MIM trim bank, a fixed tuning cap and MOS clamps at both rails, and an XOR quadrature detector gives the tester a DC reading for each adjacent pair.

Every figure below names its run and says whether it comes from the extracted core (hyaquad_core as drawn, extracted by Magic and reduced by tools/lump.py, with the detector still a schematic), from the schematic, or from the model. The CI run is `signoff run signoff/hyaquad.toml` in `.ci/run` on a clean clone, which ends SIGNOFF OPEN with only the rows of signoff/pending failing (signoff/hyaquad_core.toml ends SIGNOFF PASS). The table of every row at every corner, with its limit, figure and bench, is doc/datasheet_tables.md, which tools/datasheet.py writes from that run.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | ring enable, active high; hold it low while vdd rises and raise it once vdd is within 1.08 to 1.32 V |
| det_en | input | detector enable, active high; low for every efficiency figure |
| trim0_0 ... trim3_3 | input | bank code of each phase, bit 0 first, mid code 1000 |
| drv0 ... drv3 | output | drains, to the inductors through pads |
| ph0 ... ph3 | inout | phase nodes, inductor return pads and the core's power clock |
| det01, det12, det23, det30 | output | detector readings, about vdd x spacing / 180 degrees, buffered for 30 pF in parallel with 1 MOhm |
| fout | output | ph0 squared and buffered for the tester's counter (10 pF), low while det_en is low |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| inductors | 33 uH, Q = 30 at 7 MHz, within 3% |
| load on each phase | 10 pF in parallel with 5 kOhm to vdd/2 |
| pads | 0.5 pF on each drain and phase |
| corners | tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors and capacitors wcs), fast_hot (ff, 1.32 V, 85 C, bcs) |

Trimmed figures use codes trimmed at 27 C and 1.2 V for the corner's process and held at the corner's supply and temperature, with the detector off.

## Main figures

| figure | specification | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| efficiency, trimmed | at least 60% (stretch 70% at tt) | 46.0% | 50.4% | 42.7% | trim bench, extracted, missed |
| frequency, trimmed | 7 MHz within 2% | 6.985 MHz | 6.963 MHz | 6.895 MHz | trim bench, extracted |
| frequency, trimmed codes held at 1.08 V, 85 C / 1.32 V, -20 C | 7 MHz within 2% | 7.042 / 6.921 MHz | 7.059 / 6.942 MHz | 7.087 / 6.946 MHz | trim bench, extracted |
| frequency, trimmed with all four inductors 3% high (ss) or low (ff) | 7 MHz within 2% | | 6.950 MHz | 6.913 MHz | trim bench, extracted |
| worst adjacent spacing error, trimmed | at most 2 deg | 0.26 | 0.35 | 0.21 | trim bench, extracted |
| worst spacing error over 20 mismatch samples, trimmed | at most 2 deg | 1.75 | | | trim bench, extracted |
| worst spacing error over 20 samples before trim | reported | 2.40 | | | trim bench, extracted |
| highest level of each phase | 95 to 105% of vdd | 118.7% | 122.8% | 114.9% | trim bench, extracted, missed |
| lowest level of each phase | -5 to 5% of vdd | -21.0% | -24.8% | -18.9% | trim bench, extracted, missed |
| start-up from en | at most 10 us | 1.36 us | 3.57 us | 0.87 us | trim bench, extracted |
| DC power | at most 630 uW at tt | 716 uW | 596 uW | 866 uW | trim bench, extracted, missed at tt |
| quadrature loop gain, code 1000 | at least 2 | 2.19 | 2.41 | 2.06 | loopgain bench, extracted |
| in-phase loop gain, code 1000 | at most 1 | 0.76 | 0.76 | 0.80 | loopgain bench, extracted |
| in-phase loop gain, landed codes, at the corner and at 1.08 V, 85 C and 1.32 V, -20 C | at most 1 | 0.68 to 0.84 | 0.70 to 0.86 | 0.71 to 0.85 | trim bench (loopgain deck), extracted |
| in-phase loop gain, landed codes with all four inductors 3% high (ss) or low (ff), same conditions | at most 1 | | 0.73 to 0.89 | 0.69 to 0.83 | trim bench (loopgain deck), extracted |
| detector offset sigma, 20 samples | at most 0.5 deg | 0.073 to 0.097 | | | detector bench, schematic |
| detector settling | at most 4 us | 2.77 us | 3.25 us | 2.28 us | detector bench, schematic |
| model frequency against the transistors | within 1% | 0.16% | 0.08% | 0.26% | model bench, extracted |

## Efficiency

Efficiency is the power in the four 5 kOhm loads over the power from vdd, over the last 10 cycles of the trim bench's verify run. It misses the specification's 60% at every corner, because the two-level drain drives a tank gain near 2.9 and the phases overshoot the rails by about 0.22 V, where the clamps and junctions take the excess. Against supply at tt, code 1000 (ring bench with `--at vdd`, extracted core, outside CI):

| vdd | frequency | efficiency | supply power |
|---|---|---|---|
| 1.08 V | 7.014 MHz | 46.0% | 612 uW |
| 1.20 V | 6.984 MHz | 46.0% | 716 uW |
| 1.32 V | 6.923 MHz | 46.2% | 827 uW |

## Trim

### Range

A higher code adds capacitance and lowers the frequency. One LSB on one bank lowers that bank's own spacing (the lag of ph[k+1] behind ph[k]) by 0.50 degree at tt (0.54 at slow_cold, 0.45 at fast_hot), raises the other three by a third of that, and lowers the frequency by 0.116% (model at code 1000, model bench parameters, extracted core). One step of all four banks together moves the frequency by about 0.48%, so the bank spans 7.3% from 0000 to 1111 (model sweep: 7.284 to 6.773 MHz at tt). The inductors' 3% moves the frequency by up to 1.5% when all four move together, about three common codes, and a single inductor 3% off moves its stage's spacing by about 2 degrees, about four codes on its bank. At 27 C and 1.2 V the ring at code 1000 spreads from 6.79 MHz for the ss process to 7.14 MHz for ff (ring transients, extracted, outside CI). Every process trims within the bank, and so do the ss process with all four inductors 3% high, which lands on 0000, and the ff process with all four 3% low, which lands on 1111 (below).

| process (trimmed at 27 C, 1.2 V) | landed codes, bank 0 first | reads | verified at 27 C, 1.2 V | held at the corner | held at 1.08 V, 85 C | held at 1.32 V, -20 C |
|---|---|---|---|---|---|---|
| tt | 1000 1000 1000 1000 | 1 | 6.985 MHz | 6.985 MHz at 1.2 V, 27 C | 7.042 MHz | 6.921 MHz |
| ss | 0010 0010 0010 0010 | 2 | 7.001 MHz | 6.963 MHz at 1.08 V, -20 C | 7.059 MHz | 6.942 MHz |
| ff | 1100 1100 1100 1100 | 2 | 7.024 MHz | 6.895 MHz at 1.32 V, 85 C | 7.087 MHz | 6.946 MHz |
| ss, all four inductors 3% high | 0000 0000 0000 0000 | 9 | | 6.950 MHz at 1.08 V, -20 C | | |
| ff, all four inductors 3% low | 1111 1111 1111 1111 | 2 | | 6.913 MHz at 1.32 V, 85 C | | |

Trim bench, extracted core, CI run; nominal inductors but for the last two rows, which trim the same die's model with the board's inductors. With the inductors 3% high the ss part asks for codes below 0000 on its way; the sequence prints each such step as a miss, does not apply it, and lands on 0000, which holds within 2%.

### Procedure

The tester runs this sequence on each part. On the model it is model/trim_tester.sv, and the trim bench runs it on each mismatch sample's model.
1. Set every bank to 1000, raise en and wait 10 us for start-up.
2. Raise det_en and wait one detector settling, 4 us.
3. Read the four detector outputs, averaged over one period, and turn them into spacings, s_k = 360 d_k / (d01 + d12 + d23 + d30). This cancels vdd and the detector gain.
4. Count the frequency on fout (or ph0 on the model) over 16 cycles.
5. If every spacing is within 0.5 degree of 90 and the frequency within 0.5% of 7 MHz, stop.
6. Otherwise solve a step of the four codes from the sensitivities above and the errors read, apply it and go to step 2. After each step the sensitivities are refitted from the step's measured effect. A read that comes out worse sends the codes back to the best read so far with half the step. A code outside 0000 to 1111 is a miss: it is printed and not applied.
7. After four reads without a better one, land on the best code read. The part passes when every spacing is within 2 degrees and the frequency within 2%.

Each read costs one detector settling, so the test time is 10 us of start-up plus 4 us a read. Over the 20 mismatch samples at tt and the three nominal runs, the sequence took one to three reads (zero to two steps), 14 to 22 us of test time (trim bench, CI run); the ss part with all four inductors 3% high took nine reads, because its steps below 0000 are not applied.

### After trim

Over 20 mismatch samples at tt, each with its own inductors drawn within 3%, every sample landed (missed = 0). The verifying transistor runs at 27 C and 1.2 V read 6.989 to 7.033 MHz and a worst adjacent spacing error of 0.09 to 1.27 degrees (sample 10), against 2.40 degrees at worst before trim. The seven samples above 1 degree were also held at 1.08 V, -20 C and 1.32 V, 85 C, where the worst is 1.75 degrees (sample 5 at 1.32 V, 85 C) (trim bench, extracted core, CI run). On the model the sequence lands within 0.5 degree; the rest is the model's step of one LSB, about 25% larger than the transistors', and the difference of up to 0.8 degree between the rising-edge spacings that the row measures and the detector's two-edge average. The landed codes of each sample are in doc/datasheet_tables.md.

## Start-up

From en rising, the bias reaches its rest current within 1 us (bias_startup: 0.88 / 0.87 / 0.77 us at tt / slow_cold / fast_hot, bias bench, extracted), the preset kicks the ring once the gates are biased, and the phases reach full amplitude in the correct order within 1.36 / 3.57 / 0.87 us (trim bench, held codes, extracted) against 10 us. At slow_cold the ss part on its code 0010 first latches in the two-phase pattern (ph0 and ph2 against ph1 and ph3) while the gates are held on the bias lines, and leaves it as the coupling caps discharge; at code 1000 it starts in 1.94 us (ring bench). A ring started in the two-phase pattern ends in the correct order at every corner (ring_two_phase, extracted). Powered up with en already high, the ring failed to start at slow_cold (supply ramped over 5 us, extracted core, outside CI, before the present bias lines), so en must rise after the supply. When en falls, the drains stay within 118 / 34 / 26 mV of the rails (ring_shutdown, extracted).

## DC power

The supply power after trim is 716 uW at tt (596 uW at slow_cold, 866 uW at fast_hot), against 630 uW at tt (trim bench, extracted core, CI run). The drivers and bias draw about 162 uW of it at tt (model bench at code 1000, extracted core). With en low the macro draws 0.05 uA at tt and 1.8 uA at fast_hot (ring bench idle_ua, extracted).

## Detector

The XOR average is vdd x spacing / 180 degrees, 6.67 mV a degree at 1.2 V, and the buffers' common gain of about 0.96 cancels in the spacings. Offset sigma over 20 mismatch samples at tt is 0.084, 0.073, 0.085 and 0.097 degree for det01 to det30 (detector bench, schematic, CI run), and each output settles to 0.1 degree within 2.77 / 3.25 / 2.28 us at tt / slow_cold / fast_hot into the tester's 30 pF and 1 MOhm. Off, it draws 0.025 uA at tt and 0.32 uA at fast_hot (detector bench supply_off_ua, schematic, outside CI).

## Model

model/hyaquad.sv is a real-number SystemVerilog model for the chip's simulations (Icarus, `iverilog -g2012`). Its frequency and spacings come from the ring's phase condition on each stage's driver delay and node admittance, its phases are sines clipped at the clamp levels, and its detector outputs settle through two sections. Its parameters come from block runs at each corner (doc/design.md). Against a transistor ring of its own at code 1000 (model bench, extracted core, CI run):

| figure | model | transistor ring |
|---|---|---|
| frequency, tt / slow_cold / fast_hot | 6.9962 / 6.7687 / 7.0219 MHz | 6.9851 / 6.7631 / 7.0037 MHz |
| freq_err_pct | 0.16 / 0.08 / 0.26% (at most 1%) | |
| efficiency | 47.3 / 50.5 / 45.0% | 46.0 / 49.0 / 43.3% |
| supply power | 698 / 609 / 822 uW | 716 / 621 / 850 uW |
| highest level of a phase | 118.6 / 123.5 / 114.6% of vdd | 118.7 / 123.4 / 114.7% |
| lowest level of a phase | -21.1 / -25.9 / -18.6% of vdd | -21.0 / -25.5 / -18.6% |
| start-up from en | 1.34 / 2.00 / 0.86 us | 1.36 / 1.94 / 0.87 us |
| worst step of the common code against the mean step | 0.13 / 0.12 / 0.13 LSB (at most 0.5) | |

## Area

The drawn core (hyaquad_core) is 616.7 by 267.0 um, 164,659 um2 (signoff hyaquad_core.area_um2). The detector is not drawn yet.

## Plots

![phases at tt](ring_phases.png)

The four phases at tt, code 1000 (`make sim`, ring bench, extracted core).

![hyaquad_core](hyaquad_core.png)

The drawn core (`make png`).
