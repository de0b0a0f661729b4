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

Figures from `signoff run signoff/hyaquad.toml` in CI (`.ci/run` on a clean clone), all on the schematic (kit transistors with estimated wire loads and the board fixture). No layout has been drawn or extracted yet, and the behavioural model does not exist yet. Binding rows use codes trimmed at 27 C and 1.2 V for the corner's process and held at the corner's supply and temperature. Samples are 20 mismatch draws at tt, each with its own inductor values within 3%.

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| function_typical, function (correct order from en) | at least 1 | 1 | 1 | 1 | ring | met |
| function_two_phase (own row) | at least 1 | 1 | 1 | 1 | ring_two_phase | met |
| shutdown_excursion (own row) | at most 300 mV | 145 | 29 | 141 | ring_shutdown | met |
| bias_startup (own row) | at most 1 us | 0.30 | 0.34 | 0.27 | bias | met |
| detector_buffer_phase_margin (own row) | at least 45 deg | 86.5 | 87.0 | 85.9 | detector_buffer | met |
| detector_fout_frequency (own row) | 6.99 to 7.01 MHz | 7.000 | 7.000 | 7.000 | detector | met |
| loop_gain | at least 2 | 2.01 | 1.69 | 2.38 | loopgain | pending |
| inphase_mode | at most 1 | 0.87 | 0.59 | 1.12 | loopgain | pending |
| efficiency | at least 60% | 46.5 | 50.5 | 43.7 | trim | pending |
| efficiency_stretch | at least 70% at tt | 46.5 | | | trim | stretch, missed |
| frequency | 6.86 to 7.14 MHz | 7.004 | 6.958 | 7.045 | trim | met |
| spacing | at most 2 deg | 0.05 | 0.57 | 0.03 | trim | met |
| spacing_mismatch (20 samples at tt) | at most 2 deg | worst 1.78 | | | trim | met |
| trim_landed (20 samples at tt) | at most 0 | 0 in every sample | | | trim | met |
| spread_before_trim (20 samples at tt) | at most 2 deg | worst 2.63 | | | trim | stretch, missed |
| swing_high (each phase) | 95 to 105% | 118.0 | 121.8 | 114.5 | trim | pending |
| swing_low (each phase) | -5 to 5% | -19.7 | -23.2 | -18.1 | trim | pending |
| startup | at most 10 us | 1.10 | 1.71 | 0.66 | trim | met |
| dc_power | at most 630 uW at tt | 683 | | | trim | pending |
| detector_offset_01 ... _30 (sigma, 20 samples at tt) | at most 0.5 deg | 0.072, 0.088, 0.089, 0.088 | | | detector | met |
| detector_settle (tester load) | at most 4 us | 2.78 | 3.28 | 2.29 | detector | met |
| model_frequency | at most 1% | | | | model | pending, no model yet |

The ring and trim transients run for 8 us and judge the last 20 cycles. With that length the worst mismatch sample (sample 5) reads 1.78 degrees after trim, against 1.51 degrees with the 14 us transients of the previous run, so the margin of spacing_mismatch is now 0.22 degree; doc/held.txt still comes from 14 us transients. The phases overshoot the rails by about 0.22 V, because the two-level drain drives a tank gain near 2.9, and the swing rows, which now bound both sides, miss at every corner. At slow_cold and fast_hot the trim bench holds the code found at 27 C and 1.2 V for that process. At fast_hot the solver asks for codes 17 and 18, outside the bank, so the bank is clipped at 1111 and the run prints missed = 1 (codes: 1010 at tt, 0001 to 0010 at slow_cold). The trim range covers the inductor's 3% but not the capacitor corners as well. A three-level drive, timed by the ring, was studied on ideal switches and then built on kit devices as a trial outside the IP: 56 to 58% at tt with the phases within the rails, but its frequency at code 1000 spreads 17% over the corners and its phases overshoot at slow_cold, so it is not in the IP yet (doc/design.md, doc/design_review.rst).

A row marked pending is listed in `signoff/pending` with its figure and reason. `doc/design_review.rst` holds the review findings, the loss split and the attempts on each missed row, and `doc/design.md` the frequency plan and trim.

## Blocks

| cell | contents |
|---|---|
| hyaquad_driver | split-gate pair (20 um / 60 um), coupling caps, gate pole near 20 MHz, bias resistors, gate pull-off and hold switches |
| hyaquad_bias | constant-gm reference on rppd with its start-up, 1/10 replicas of the pair, decoupling, enable |
| hyaquad_clamp | nmos and pmos clamps gated from the opposite phase through cap_cmim, gates resting at the rails |
| hyaquad_bank | binary cap_cmim bank of 150 fF units with bottom-plate switches, and the fixed tuning cap |
| hyaquad_detector | inverter slicers, XOR gates, two-section rppd/cap_cmim low-pass filters, a single-stage buffer on each output and the fout counter output, power-gated by det_en |
| hyaquad_core | the ring, the bias, the preset and the shut-down timing |
| hyaquad | core, detector and estimated wire loads (hyaquad_wires.spice) |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | ring enable, active high |
| det_en | input | detector enable, active high, low for every efficiency figure |
| trim0_0 ... trim3_3 | input | bank code of each phase, bit 0 first, mid code 1000 |
| drv0 ... drv3 | output | drains, to the inductors through pads |
| ph0 ... ph3 | inout | phase nodes, inductor return pads and the core's power clock |
| det01, det12, det23, det30 | output | detector readings, about vdd/2 at 90 degrees, buffered for a tester load of 30 pF in parallel with 1 MOhm |
| fout | output | ph0 squared and buffered for the tester's frequency counter (10 pF), low while det_en is low |

## Verification

The specification asks for no synthesised logic (enable and trim are static pins), so there is no logic bench and no planted logic fault. The planted circuit fault (`tests/faults/filter_cap_typo.patch`) draws the first detector filter capacitor at ten times its area and must fail the detector settling row.

| bench | kind | prints |
|---|---|---|
| ring | deck, en rising from rest, code 1000 | correct_order, startup_us, freq_mhz, idle_ua, efficiency figures, swing for each phase, drv_excursion_mv (steady state) |
| ring_two_phase | deck, started in the two-phase pattern by .ic | correct_order |
| ring_shutdown | deck, en falling in steady state | drv_excursion_mv, vds_max_v |
| loopgain | deck, AC, stages 0 and 2 with their ring loads, driven in antiphase (rotating modes) and in phase (even modes) | quad_gain, reverse_gain, inphase_gain, antiphase_gain with their frequencies, node_pf, lc_freq_mhz |
| detector | deck, trapezoids from 1.7 kOhm at exactly 90 degrees, tester loads on the outputs and 10 pF on fout | offset01_deg ... offset30_deg, settle_us, gain_mv_per_deg, load_change_ff, fout_freq_mhz |
| detector_buffer | deck, AC, one output buffer with the tester load | buffer_pm_deg |
| bias | deck, en rising, four stage pairs on the lines | bias_start_us, stage_current_ua, stage_gm_ms, bias_power_uw |
| trim | command (tools/trim_bench.py): characterisation at code 1000 with the detector on and the frequency counted on fout, solved codes, a verifying run, the codes held at the corner | freq_mhz, spacing_err_deg, spread_deg, eff_pct, power_uw, swing_high_pct and swing_low_pct for each phase, startup_us, missed |

The measurement scripts in `tools/` (numpy) have pytest tests in `tests/` on signals with known answers.

## Running

The project needs `signoff`, the sign-off command of this workplace, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run ends `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.

Set-up:

```
apt-get update && apt-get install -y make patch
python3 -m pip install numpy scipy pytest matplotlib
```

Test command (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

A whole CI run (`.ci/run`) took 1273 s on 8 cores.

Other targets: `make sim` runs the whole ring at tt and writes `doc/ring_phases.png`, `make sweep` rewrites the trim's per-LSB steps (`benches/trim_steps.json`), and `make losses` rewrites the loss split (`doc/losses.txt`). `make crossings` runs the short benches at the crossings of the supply, temperature and passive ranges, `make held` holds every mismatch sample's landed codes at both supply and temperature ends (`doc/held.txt`), `make study` reruns the three-level drain study on ideal switches (`doc/study.txt`, a study outside the IP), and `make trial` applies the kit-device trial of the three-level drive (`study/three_level_kit/drive.patch`) to a copy of the sources and runs the ring, two-phase, shut-down and loop-gain benches there (`doc/three_level_kit.txt`).
