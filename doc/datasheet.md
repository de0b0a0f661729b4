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
| efficiency, trimmed | at least 60% (stretch 70% at tt) | 46.3% | 51.2% | 42.4% | trim bench, extracted, missed |
| frequency, trimmed | 7 MHz within 2% | 6.983 MHz | 6.916 MHz | 6.962 MHz | trim bench, extracted |
| worst adjacent spacing error, trimmed | at most 2 deg | 0.28 | 0.64 | 0.18 | trim bench, extracted |
| worst spacing error over 20 mismatch samples, trimmed | at most 2 deg | 1.54 | | | trim bench, extracted |
| worst spacing error over 20 samples before trim | reported | 2.94 | | | trim bench, extracted |
| highest level of each phase | 95 to 105% of vdd | 118.7% | 122.4% | 115.0% | trim bench, extracted, missed |
| lowest level of each phase | -5 to 5% of vdd | -20.8% | -24.4% | -18.9% | trim bench, extracted, missed |
| start-up from en | at most 10 us | 1.33 us | 1.87 us | 0.84 us | trim bench, extracted |
| DC power | at most 630 uW at tt | 707 uW | 585 uW | 865 uW | trim bench, extracted, missed at tt |
| quadrature loop gain | at least 2 | 2.02 | 1.70 | 2.39 | loopgain bench, extracted, missed at slow_cold |
| in-phase loop gain | at most 1 | 0.80 | 0.53 | 1.07 | loopgain bench, extracted, missed at fast_hot |
| detector offset sigma, 20 samples | at most 0.5 deg | 0.072 to 0.089 | | | detector bench, schematic |
| detector settling | at most 4 us | 2.78 us | 3.28 us | 2.29 us | detector bench, schematic |
| model frequency against the transistors | within 1% | 0.16% | 0.32% | 0.15% | model bench, extracted |

## Efficiency

Efficiency is the power in the four 5 kOhm loads over the power from vdd, over the last 10 cycles of the trim bench's verify run. It misses the specification's 60% at every corner, because the two-level drain drives a tank gain near 2.9 and the phases overshoot the rails by about 0.22 V, where the clamps and junctions take the excess. Against supply at tt, code 1000 (ring bench with `--at vdd`, extracted core, outside CI):

| vdd | frequency | efficiency | supply power |
|---|---|---|---|
| 1.08 V | 7.076 MHz | 46.1% | 604 uW |
| 1.20 V | 6.983 MHz | 46.3% | 707 uW |
| 1.32 V | 6.878 MHz | 46.7% | 819 uW |

## Trim

### Range

A higher code adds capacitance and lowers the frequency. One LSB on one bank lowers that bank's own spacing (the lag of ph[k+1] behind ph[k]) by 0.50 degree at tt (0.54 at slow_cold, 0.45 at fast_hot), raises the other three by a third of that, and lowers the frequency by 0.116% (model at code 1000, model bench parameters, extracted core). One step of all four banks together moves the frequency by about 0.48%, so the bank spans about 7% from 0000 to 1111 (model sweep: 7.253 to 6.748 MHz at tt). The inductors' 3% moves the frequency by up to 1.5% when all four move together, about three common codes, and a single inductor 3% off moves its stage's spacing by about 2 degrees, about four codes on its bank. The ring at code 1000 spreads from 6.64 MHz at slow_cold to 7.10 MHz at fast_hot. Every process trims within the bank (below), but the ss process lands on the bottom code with none to spare, so an ss part whose inductors are 3% high would need a code below 0000.

| process (trimmed at 27 C, 1.2 V) | ring at code 1000 | landed codes, bank 0 first | reads | frequency held at the corner |
|---|---|---|---|---|
| tt | 6.983 MHz | 1000 1000 1000 1000 | 1 | 6.983 MHz at 1.2 V, 27 C |
| ss | 6.64 MHz at 1.08 V, -20 C | 0000 0000 0000 0000 | 2 | 6.916 MHz at 1.08 V, -20 C |
| ff | 7.10 MHz at 1.32 V, 85 C | 1101 1101 1101 1101 | 2 | 6.962 MHz at 1.32 V, 85 C |

Trim bench, nominal inductors, extracted core, CI run; the ring at code 1000 from the model bench's own transistor ring at the corner.

### Procedure

The tester runs this sequence on each part. On the model it is model/trim_tester.sv, and the trim bench runs it on each mismatch sample's model.
1. Set every bank to 1000, raise en and wait 10 us for start-up.
2. Raise det_en and wait one detector settling, 4 us.
3. Read the four detector outputs, averaged over one period, and turn them into spacings, s_k = 360 d_k / (d01 + d12 + d23 + d30). This cancels vdd and the detector gain.
4. Count the frequency on fout (or ph0 on the model) over 16 cycles.
5. If every spacing is within 0.5 degree of 90 and the frequency within 0.5% of 7 MHz, stop.
6. Otherwise solve a step of the four codes from the sensitivities above and the errors read, apply it and go to step 2. After each step the sensitivities are refitted from the step's measured effect. A read that comes out worse sends the codes back to the best read so far with half the step. A code outside 0000 to 1111 is a miss: it is printed and not applied.
7. After four reads without a better one, land on the best code read. The part passes when every spacing is within 2 degrees and the frequency within 2%.

Each read costs one detector settling, so the test time is 10 us of start-up plus 4 us a read. Over the 20 mismatch samples at tt and the three nominal runs, the sequence took one to three reads (zero to two steps), 14 to 22 us of test time (trim bench, CI run).

### After trim

Over 20 mismatch samples at tt, each with its own inductors drawn within 3%, every sample landed (missed = 0). The verifying transistor runs at 27 C and 1.2 V read 6.980 to 7.022 MHz and a worst adjacent spacing error of 0.43 to 1.54 degrees (sample 19), against 2.94 degrees at worst before trim (trim bench, extracted core, CI run). On the model the sequence lands within 0.5 degree; the rest is the model's step of one LSB, about 25% larger than the transistors', and the difference of up to 0.8 degree between the rising-edge spacings that the row measures and the detector's two-edge average. The landed codes of each sample are in doc/datasheet_tables.md.

## Start-up

From en rising, the bias reaches its rest current within 1 us (bias_startup: 0.74 / 0.97 / 0.73 us at tt / slow_cold / fast_hot, bias bench, extracted), the preset kicks the ring once the gates are biased, and the phases reach full amplitude in the correct order within 1.33 / 1.87 / 0.84 us (trim bench, held codes, extracted) against 10 us. A ring started in the two-phase pattern also ends in the correct order at every corner (ring_two_phase, extracted). Powered up with en already high, the ring failed to start at slow_cold (supply ramped over 5 us, extracted core, outside CI). When en falls, the drains stay within 145 / 141 / 24 mV of the rails (ring_shutdown, extracted).

## DC power

The supply power after trim is 707 uW at tt (585 uW at slow_cold, 865 uW at fast_hot), against 630 uW at tt (trim bench, extracted core, CI run). The drivers and bias draw about 164 uW of it at tt and the clamps lose about 154 uW net, of 544 uW that they take from the phases (model bench at code 1000, extracted core). With en low the macro draws 0.24 uA at tt (ring bench, extracted).

## Detector

The XOR average is vdd x spacing / 180 degrees, 6.67 mV a degree at 1.2 V, and the buffers' common gain of about 0.96 cancels in the spacings. Offset sigma over 20 mismatch samples at tt is 0.072, 0.088, 0.089 and 0.088 degree for det01 to det30 (detector bench, schematic), and each output settles to 0.1 degree within 2.78 / 3.28 / 2.29 us at tt / slow_cold / fast_hot into the tester's 30 pF and 1 MOhm. Off, it draws 0.025 uA at tt and 0.32 uA at fast_hot (detector bench supply_off_ua, schematic, outside CI).

## Model

model/hyaquad.sv is a real-number SystemVerilog model for the chip's simulations (Icarus, `iverilog -g2012`). Its frequency and spacings come from the ring's phase condition on each stage's driver delay and node admittance, its phases are sines clipped at the clamp levels, and its detector outputs settle through two sections. Its parameters come from block runs at each corner (doc/design.md). Against a transistor ring of its own at code 1000 (model bench, extracted core, CI run):

| figure | model | transistor ring |
|---|---|---|
| frequency, tt / slow_cold / fast_hot | 6.9945 / 6.6645 / 7.1114 MHz | 6.9833 / 6.6432 / 7.1009 MHz |
| freq_err_pct | 0.16 / 0.32 / 0.15% (at most 1%) | |
| efficiency | 47.1 / 50.2 / 44.7% | 46.3 / 49.1 / 43.1% |
| supply power | 700 / 618 / 819 uW | 707 / 618 / 845 uW |
| highest level of a phase | 118.6 / 123.3 / 114.6% of vdd | 118.7 / 123.3 / 114.7% |
| lowest level of a phase | -20.9 / -25.6 / -18.6% of vdd | -20.8 / -25.3 / -18.6% |
| start-up from en | 1.30 / 1.95 / 0.83 us | 1.33 / 1.87 / 0.83 us |
| worst step of the common code against the mean step | 0.13 / 0.12 / 0.13 LSB (at most 0.5) | |

## Area

The drawn core (hyaquad_core) is 573.6 by 265.8 um, 152,476 um2 (signoff hyaquad_core.area_um2). The detector is not drawn yet.

## Plots

![phases at tt](ring_phases.png)

The four phases at tt, code 1000 (`make sim`, ring bench, extracted core).

![hyaquad_core](hyaquad_core.png)

The drawn core (`make png`).
