# hyaquad

hyaquad is a hard macro on IHP SG13G2 that makes the four-phase trapezoidal power clock of an adiabatic logic core at 7 MHz. It is a ring of four LC stages. Each stage is a split-gate complementary sg13_lv pair in class AB whose drain drives an off-chip inductor (33 uH) into its phase node, and each phase feeds the next stage's gates through cap_cmim coupling capacitors, so the ring cannot latch at DC. Every phase carries a 4-bit MIM trim bank, a fixed tuning cap and two MOS clamps, and an XOR quadrature detector gives the tester a DC reading for each adjacent pair.

```
 ph1 -> [stage 0] -> drv0 -> L (off chip) -> ph0 -> [stage 3] -> ph3 -> [stage 2] -> ph2 -> [stage 1] -> ph1
          gates: cap_cmim from ph1,          ph0: load, bank, fixed cap,
          rhigh to vbn / vbp                      clamps gated from ph2, pad
 hyaquad_bias -> vbn, vbp        preset and shut-down timing (en)
 ph0..ph3 -> hyaquad_detector -> det01 det12 det23 det30 (buffered), fout
```

The signal travels round the ring against the clock order: stage k drives ph[k] from ph[k+1] with a quarter period of lag, so ph0, ph1, ph2 and ph3 follow each other 90 degrees apart.

## Results

Figures from `signoff run signoff/hyaquad.toml` in CI (`.ci/run` on a clean clone). hyaquad_core is the drawn layout (layout/hyaquad_core.py), extracted by Magic through `signoff extract` and reduced by tools/lump.py; every row below runs on that extracted core. The detector (hyaquad_detector) and the wiring to the pads (hyaquad_wires.spice) are still schematics, which is why signoff labels the rows of benches that hold them "on the schematic". The real-number model (model/hyaquad.sv) takes its parameters from block runs on the extracted core at each corner and is compared with a transistor ring of its own; its column gives its figures at code 1000. Binding rows use codes trimmed at 27 C and 1.2 V for the corner's process and held at the corner's supply and temperature. A run whose spacing after trim is above 1 degree is also held at 1.08 V, -20 C and at 1.32 V, 85 C, and spacing and spacing_mismatch judge its worst. Samples are 20 mismatch draws at tt, each with its own inductor values within 3%. The schematic column comes from `signoff sim ... --schematic` on the same sources, outside CI.

| row | limit | tt | slow_cold | fast_hot | schematic (tt / slow_cold / fast_hot) | model (tt / slow_cold / fast_hot, code 1000) | bench | status |
|---|---|---|---|---|---|---|---|---|
| function_typical, function (correct order from en) | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 | | ring | met |
| function_two_phase (own row) | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 | | ring_two_phase | met |
| shutdown_excursion (own row) | at most 300 mV | 118 | 34 | 26 | 22 / 25 / 70 | | ring_shutdown | met |
| bias_startup (own row) | at most 1 us | 0.88 | 0.87 | 0.77 | 0.81 / 0.71 / 0.88 | | bias | met |
| bias_line_phase_margin (own row, worse of the two lines) | at least 45 deg | 57.2 | 61.2 | 55.8 | the bench holds the bias cell alone | | bias_line | met |
| detector_buffer_phase_margin (own row) | at least 45 deg | 86.4 | 86.9 | 85.8 | detector is schematic in both | | detector_buffer | met |
| detector_fout_frequency (own row) | 6.99 to 7.01 MHz | 7.000 | 7.000 | 7.000 | detector is schematic in both | | detector | met |
| loop_gain (code 1000) | at least 2 | 2.19 | 2.41 | 2.06 | 2.25 / 2.47 / 2.11 | | loopgain | met |
| inphase_mode (code 1000) | at most 1 | 0.76 | 0.76 | 0.80 | 0.78 / 0.78 / 0.82 | | loopgain | met |
| inphase_landed (own row; the corner, 1.08 V, 85 C and 1.32 V, -20 C) | at most 1 | 0.84 | 0.86 | 0.85 | * | | trim (loopgain deck) | met |
| inphase_inductors_ends (own row; ss 3% high, ff 3% low) | at most 1 | | 0.89 | 0.83 | * | | trim (loopgain deck) | met |
| efficiency | at least 60% | 46.0 | 50.4 | 42.7 | * | 47.3 / 50.5 / 45.0 | trim; model | pending |
| efficiency_stretch | at least 70% at tt | 46.0 | | | * | | trim | stretch, missed |
| frequency | 6.86 to 7.14 MHz | 6.985 | 6.963 | 6.895 | * | 6.996 / 6.769 / 7.022 | trim; model | met |
| frequency_crossed (own row; 1.08 V, 85 C / 1.32 V, -20 C) | 6.86 to 7.14 MHz | 7.042 / 6.921 | 7.059 / 6.942 | 7.087 / 6.946 | * | | trim | met |
| frequency_inductors_high, _low (own rows) | 6.86 to 7.14 MHz | | 6.950 (3% high) | 6.913 (3% low) | * | | trim | met |
| spacing | at most 2 deg | 0.26 | 0.35 | 0.21 | * | 0.04 / 0.04 / 0.04 | trim; model | met |
| spacing_mismatch (20 samples at tt) | at most 2 deg | worst 1.75 (sample 5, held at 1.32 V, 85 C) | | | * | | trim | met |
| trim_landed (20 samples at tt) | at most 0 | 0 in every sample | | | * | | trim | met |
| spread_before_trim (20 samples at tt) | at most 2 deg | worst 2.40 (sample 10) | | | | | trim | stretch, missed |
| swing_high (each phase) | 95 to 105% | 118.7 | 122.8 | 114.9 | 117.2 / 121.8 / 113.5 | 118.6 / 123.5 / 114.6 | trim; model | pending |
| swing_low (each phase) | -5 to 5% | -21.0 | -24.8 | -18.9 | -19.0 / -23.3 / -16.8 | -21.1 / -25.9 / -18.6 | trim; model | pending |
| startup | at most 10 us | 1.36 | 3.57 | 0.87 | 1.10 / 1.81 / 0.78 | 1.34 / 2.00 / 0.86 | trim; model | met |
| dc_power | at most 630 uW at tt | 716 | | | * | 698 | trim; model | pending |
| detector_offset_01 ... _30 (sigma, 20 samples at tt) | at most 0.5 deg | 0.084, 0.073, 0.085, 0.097 | | | detector is schematic in both | | detector | met |
| detector_settle (tester load) | at most 4 us | 2.77 | 3.25 | 2.28 | detector is schematic in both | | detector | met |
| model_frequency | at most 1% | 0.16 | 0.08 | 0.26 | | | model | met |
| model_code_steps (own row) | at most 0.5 LSB | 0.13 | 0.12 | 0.13 | | | model | met |
| bank_lsb (signoff/hyaquad_core.toml, own row) | 120 to 180 fF | 148.8 | 165.4 | 134.0 | 150.0 at tt | | bank | met |
| pair_window, pair_window_b (own rows) | 36 to 54 deg | 51.3 / 47.5 | 50.6 / 47.8 | 50.1 / 45.7 | the block is a schematic | | timing | met |
| pair_lag_drift (own row) | at most 0.4 ns | 0.001 | 0.073 | 0.125 | the block is a schematic | | timing | met |
| pair_freewheel (own row) | at most 100 ohm | 86.6 | 93.8 | 79.1 | the block is a schematic | | timing | met |
| pair_pulse_switch (own row) | at most 50 ohm | 36.6 | 47.3 | 28.0 | the block is a schematic | | timing | met |
| pair_logic_power, _fast (own rows) | at most 10 uW at tt, 15 at fast_hot | 12.2 | | 18.7 | the block is a schematic | | timing | pending |

\* The trim rows were not run on the schematic: the fixed tuning cap is sized for the drawn wiring, which the schematic lacks, so the schematic rings 3.6 to 4.3% faster at code 1000 and its bank would clip at 1111. The schematic runs of the other rows are `signoff sim signoff/hyaquad.toml ring ring_two_phase ring_shutdown loopgain bias --schematic` and the bank bench at tt, outside CI; the schematic's swing and start-up figures come from its ring bench at code 1000.

The model's column is the model bench at code 1000 with nominal inductors, beside a transistor ring at code 1000 (6.985 / 6.763 / 7.004 MHz, 46.0 / 49.0 / 43.3%, 716 / 621 / 850 uW), while the trim rows hold trimmed codes. The model's spacing error is that of its own four stages, which the opened ring characterises as equal.

The ring bench runs for 8 us and judges the last 20 cycles. The trim bench raises en at 0.1 us and judges the last 10 cycles: its verify and held runs end at 7.1 us and its characterisation at 6.1 us. The phases overshoot the rails by about 0.22 V, because the two-level drain drives a tank gain near 2.9, and the swing rows miss at every corner; efficiency and DC power miss for the same reason. The bias lines are replica loops whose rest current falls as vdd rises, so that the trimmed frequency holds over supply and temperature, and they carry enough current to settle the stage gates within 1 us of en (bias_startup), which costs about 20 uW at rest at tt. Each stage gate's lag network has a zero, which keeps the in-phase gain under 1 at every code that the trim lands on (doc/design.md, "Stage gate"). The trim lands on 1000 x4 at tt, on 0010 x4 at slow_cold and on 1100 x4 at fast_hot; with all four inductors 3% high the ss process lands on 0000, and with all four 3% low the ff process on 1111, and both hold within 2% at their corner. The bank spans 7.3% of frequency from 0000 to 1111, and the ring at code 1000 spreads 5.1% over the processes at 27 C and 1.2 V. At the crossings of the passives against the transistors, outside CI, the in-phase gain and the quadrature gain miss at one crossing each and the bias start-up at two (signoff/pending, crossings). The three-level drive of the architecture's second revision is in the IP as a block, hyaquad_timing (one a stage pair: slicer, dual-slope window, pulse switches, bootstrapped freewheel, arming count), with its own bench and rows (timing, the rows pair_* above, figures from the timing bench on the block's schematic). It is not yet wired into the signed-off core: `make trial` wires it into a copy of the core with study/three_level_kit/drive.patch and runs the ring there on the schematic, where at tt one revision of the block ran at 57.3% with the phases at 103.9 to 104.8% and -3.9 to -5.0% of vdd and 294 uW from vdd; but the block as it stands stops the ring with "timestep too small" at every corner, and one 8 us ring transient costs about 8 minutes of CPU, more than CI can carry over its 76 ring transients (doc/design_review.rst, "Second revision: the pair drive on kit devices"; signoff/pending).

A row marked pending is listed in `signoff/pending` with its figure and reason. `doc/design_review.rst` holds the review findings, the loss split, the attempts on each missed row and the differences between the schematic and the extracted core, and `doc/design.md` the frequency plan, model, trim and bias. The datasheet is `doc/datasheet.md`.

## Layout

![hyaquad_core](doc/hyaquad_core.png)

hyaquad_core is one cell drawn by one klayout.db script, `layout/hyaquad_core.py`, from the kit's PCells (`make layout` writes build/gds/hyaquad_core.gds; the GDS is not committed). It reads the schematic for each device's size and nets, places the devices in rows and wires them on Metal3 drops and Metal4 tracks; it has no general router. signoff/hyaquad_core.toml judges it as a configuration of kind analog at tt, slow_cold and fast_hot: zero DRC errors in the kit's deck, an LVS match, capacitance-only extraction, and one row of its own from a short AC bench (bank_lsb, the step of one bank-0 LSB at ph0: 148.8 / 165.4 / 134.0 fF against 120 to 180 fF). Its planted fault (tests/faults/bank_unit_open.patch) leaves out the via that joins the lowest unit of each bit line, and fails LVS.

Area: 616.7 by 267.0 um, 164,659 um2 (hyaquad_core.area_um2 = 1.6466e+05, signoff run). The architecture's budget for the core is 0.06 mm2; the drawn core is 2.7 times that and misses it. Most of it is MIM: each stage holds 36 bank units of 10 um, two 36 um coupling caps and two 26 um clamp caps, and the rows are not folded around them.

Floorplan, left to right: the four stages side by side at a pitch of about 117.5 um, drawn by the same code, so that each is a translated copy of the others but for the preset's kick devices in stages 0 and 2 (which make those 0.7 um wider), then the control block, about 143 um wide (bias reference and lines, enable, fast settle, preset and shut-down timing). Each stage stacks, from the bottom: its transistor row (output pair, gate control, fast-settle switches, clamps and, in stages 0 and 2, the preset devices), its resistor row (the gate lag networks' resistors and caps, the gate bias resistors, clamp gate resistors and the fixed tuning cap), the two gate coupling caps, the two clamp coupling caps, and the bank: a 6 by 6 array of 10 um cap_cmim units whose inner 4 by 4 is the common-centroid array (15 units and one dummy) inside a ring of 20 dummies, with its eight switches beside it. Each row has a channel of Metal4 tracks above it, and nets that leave a stage climb Metal3 spines at its left edge. Under all blocks runs the shared channel of full-width tracks: the ports, the control nets, and each phase, each drain and each bias line between two vss shields, so that each phase sees the same neighbours. The extracted wiring on the phases is 537 / 558 / 558 / 555 fF (ph0 to ph3), on the drains 71 to 82 fF (Magic's netlist, summed by net).

`make lumped` runs `signoff extract` and then tools/lump.py, which merges parallel fingers into one device with m, grounds couplings under 1 fF on vss on both nets, drops the resistor bodies, whose capacitance the kit's resistor model holds, and joins the segments of a resistor drawn in series into one (587 devices to 281, 2899 capacitors to 460, 9.87 pF to 9.43 pF). signoff/hyaquad.toml simulates that netlist (`extracted = "build/lumped/hyaquad_core.spice"`); signoff/hyaquad_core.toml simulates Magic's netlist as it is. On an earlier drawn core, before the series segments were joined, the reduced netlist ran the ring at tt at 6.970 MHz against 6.968 MHz on Magic's netlist, in 78 s against 193 s; this was not rerun. One 8 us ring transient at tt on the present reduced netlist takes 68 s of CPU (user and system time of `signoff sim signoff/hyaquad.toml ring --corner tt`, its post script included).

## Blocks

| cell | contents |
|---|---|
| hyaquad_driver | split-gate pair (20 um / 60 um), coupling caps, gate lag networks of rppd and cap_cmim with a zero near 125 MHz, bias resistors, fast-settle switches to the bias lines, gate pull-off and hold switches |
| hyaquad_bias | constant-gm reference on rppd with its start-up (hyaquad_bias_ref), and one replica loop for each bias line (hyaquad_bias_line_n, _p): a feed of 16 core currents, a replica of the stage device whose copy flows back through short mirrors, an rppd tilt to the rail and the line's decoupling |
| hyaquad_clamp | nmos and pmos clamps gated from the opposite phase through cap_cmim, gates resting at the rails |
| hyaquad_bank | binary cap_cmim bank of 150 fF units with bottom-plate switches, and the fixed tuning cap |
| hyaquad_detector | inverter slicers, XOR gates, two-section rppd/cap_cmim low-pass filters, a single-stage buffer on each output and the fout counter output, power-gated by det_en |
| hyaquad_core | the ring, the bias, the fast settle, the preset and the shut-down timing; the drawn cell (layout/hyaquad_core.py) |
| hyaquad_timing | the three-level drive of one stage pair: differential slicer of its input phases, dual-slope window (holds and ramps on matched mirrors and cap_cmim, two-stage comparators), 16 um / 56 um pulse switches with their gate drivers, 16 um freewheel nmos with a bootstrap referred to the drains, arming count; not yet wired into the core |
| hyaquad | core, detector and estimated wire loads (hyaquad_wires.spice) |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | ring enable, active high; hold it low while vdd rises and raise it once vdd is within 1.08 to 1.32 V |
| det_en | input | detector enable, active high, low for every efficiency figure |
| trim0_0 ... trim3_3 | input | bank code of each phase, bit 0 first, mid code 1000 |
| drv0 ... drv3 | output | drains, to the inductors through pads |
| ph0 ... ph3 | inout | phase nodes, inductor return pads and the core's power clock |
| det01, det12, det23, det30 | output | detector readings, about vdd/2 at 90 degrees, buffered for a tester load of 30 pF in parallel with 1 MOhm |
| fout | output | ph0 squared and buffered for the tester's frequency counter (10 pF), low while det_en is low |

## Verification

The specification asks for no synthesised logic: enable and trim are static pins, so there is no logic bench, no logic flow and no planted logic fault. The planted circuit faults are two. `tests/faults/filter_cap_typo.patch` draws the first detector filter capacitor at ten times its area and must fail the detector settling row. `tests/faults/bank_bits_swapped.patch` swaps the ports of bank bits 1 and 2 in the bank's header, a slip that the layout script draws faithfully (it reads the schematic), so LVS still matches. The model bench then measures the swapped bit steps on the extracted core, the model's frequency no longer falls monotonically with the common code, and the row model_code_steps fails (4.1 LSB against 0.5). The planted layout fault (`tests/faults/bank_unit_open.patch`, in signoff/hyaquad_core.toml) leaves out, in the layout script, the via that joins the lowest unit of each bank bit line, and must fail LVS. All three are caught (CI run).

| bench | kind | prints |
|---|---|---|
| ring | deck, en rising from rest, code 1000 | correct_order, startup_us, freq_mhz, idle_ua, efficiency figures, swing for each phase, rail_high_pct and rail_low_pct (share of the period within 5% of vdd and of vss) for each phase, drv_excursion_mv (steady state) |
| ring_two_phase | deck, started in the two-phase pattern by .ic | correct_order |
| ring_shutdown | deck, en falling in steady state | drv_excursion_mv, vds_max_v |
| loopgain | deck, AC, stages 0 and 2 with their ring loads, driven in antiphase (rotating modes) and in phase (even modes) | quad_gain, reverse_gain, inphase_gain, antiphase_gain with their frequencies, node_pf, lc_freq_mhz |
| detector | deck, trapezoids from 1.7 kOhm at exactly 90 degrees, tester loads on the outputs and 10 pF on fout; one run, with ph1 moved 10 degrees later at 5.44 us for the gain | offset01_deg ... offset30_deg, settle_us, gain_mv_per_deg, load_change_ff, fout_freq_mhz |
| detector_buffer | deck, AC, one output buffer with the tester load | buffer_pm_deg |
| bias | deck, the whole core with en rising, phases at mid-rail, drain 1 on vss and drain 3 on vdd | bias_start_us, stage_pmos_ua, stage_nmos_ua, drain_imbalance_ua, rest_power_uw, off_nw |
| bias_line | deck, AC, each bias line's replica loop broken at the replica's gate, the four stages' gates on the line | line_pm_deg (nmos line, then pmos), line_ugf_mhz, line_dc_gain_db |
| rest | deck, one stage pair at rest with its drain at mid-rail, from the bias lines; no row, so `signoff run` does not run it (`signoff sim ... rest`) | rest_nmos_ua, rest_pmos_ua |
| model | command (tools/model_bench.py): AC of the phase nodes for the bank steps, the ring opened at ph1 twice for each stage's delay and large-signal node, the model in Icarus at code 1000 and swept over the common code, a transistor ring of its own | freq_err_pct, step_dnl_lsb, and the model's frequency, spacing error, amplitude, swing, efficiency, supply power and start-up beside the transistor ring's (unlocked) |
| timing | deck, one hyaquad_timing driving two board fixtures from quadrature phase sources, at the corner and at 1.08 V, -20 C and 1.32 V, 85 C | window_deg, window_b_deg, lag_ns, lag_b_ns, lag_drift_ns, freewheel_ohm, freewheel_worst_ohm, pulse_ohm, logic_uw, drive_uw |
| bank (signoff/hyaquad_core.toml) | deck, AC at 7 MHz on five cores, one code of bank 0 each, ring off | lsb_ff, bit1_ff ... bit3_ff, weight errors, node_pf |
| trim | command (tools/trim_bench.py): AC of the sample's banks, characterisation at code 1000 with the detector on, the tester's sequence on the sample's model in Icarus, a verifying run, the codes held at the corner, and at 1.08 V, -20 C and 1.32 V, 85 C where the spacing after trim is above 1 degree. Nominal parts also hold their codes at 1.08 V, 85 C and 1.32 V, -20 C, run the loopgain deck at their codes at the corner and at those two pairings, and (ss and ff) are trimmed again on a board with all four inductors 3% high or low | freq_mhz, spacing_err_deg, spread_deg, eff_pct, power_uw, swing_high_pct and swing_low_pct for each phase, startup_us, reads, steps, missed; freq_cross_mhz, inphase_landed_gain, freq_inductors_high_mhz or _low_mhz, inphase_inductors_end_gain |

The model's own testbench (model/hyaquad_tb.sv) checks its figures against its waveforms and its detector settling, the tester's sequence (model/trim_tester.sv) prints every read and step, and pytest runs both in Icarus on parameter sets with known answers: equal stages at the LC resonance, known offsets of both signs in both orders, sensitivities three times off the nominal, a bank offset beyond the range, and garbled detector readings. The measurement scripts in `tools/` (numpy) and the netlist reduction (tools/lump.py) have pytest tests in `tests/` on inputs with known answers.

## Running

The project needs `signoff`, the sign-off command of this workplace, together with ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run ends `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.

Set-up:

```
apt-get update && apt-get install -y make patch iverilog
python3 -m pip install numpy scipy pytest matplotlib
```

Icarus Verilog runs the model (`iverilog -g2012`). Test command (pytest, then the layout and its reduced extraction, then `signoff run` on every configuration in `signoff/`):

```
make test
```

A whole CI run (`.ci/run` on a clean clone of 1c09970, empty HOME) took 1810 s on 8 cores and 11,943 s of CPU (user and system, from `times`). The run of 9b9b9ed, whose simulations are the same, took 1763 s and 12,352 s of CPU, over the 12,000 s that a 2-core machine allows: the budget is not met with margin, and the cuts tried so far moved judged figures (doc/design_review.rst, "Cost of a CI run"). About half of the CPU is the trim bench at tt with its 20 mismatch samples. In that run the trim's held samples (spacing above 1 degree after trim: 5, 9, 10, 13, 16, 17 and 18) gave at most 1.75 degrees, so spacing_mismatch stays met.

Other targets: `make layout` draws the core, `make lumped` draws, extracts and reduces it, `make png` rewrites `doc/hyaquad_core.png` (tools/layout_png.py), `make sim` runs the whole ring at tt and writes `doc/ring_phases.png`, `make model` runs the model bench at tt, `make datasheet` rewrites doc/datasheet_tables.md from the last `signoff run`, and `make losses` rewrites the loss split (`doc/losses.txt`). `make crossings` runs the short benches at the crossings of the supply, temperature and passive ranges, `make held` holds every mismatch sample's landed codes at both supply and temperature ends (`doc/held.txt`); it ends with make's error, because `signoff sim` at tt alone reports the rows kept to slow_cold and fast_hot (frequency_inductors_high, _low and inphase_inductors_ends) as not measured, but the file is written in full, `make study` reruns the three-level drain study on ideal switches (`doc/study.txt`, a study outside the IP), and `make trial` wires the pair drive into a copy of the sources (`study/three_level_kit/drive.patch`, which also carries the layout script that draws the two blocks beside their drains) and runs the ring bench there on the schematic (`doc/three_level_kit.txt`). `study/ratio_window_kit.py` is the ideal-element ratio-window study with the kit's figures (a study). `make losses` runs schematic blocks and was not rerun since the drawn core.
