Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below names
the failing case, its severity, the fix or the reason for none, the test or run
that covers it, and what that run shows now. Every figure here comes from the
schematic (kit transistors, estimated wire loads, board fixture) in the run
named, at the corner named. Nothing here has been extracted from a layout yet.

.. list-table::
   :header-rows: 1
   :widths: 3 18 8 20 16 35

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
     - What it shows now
   * - 1
     - Crossover of a self-biased inverter: at fast_hot it rests 5 to 20 times
       higher than at slow_cold and costs 180 to 480 uW.
     - high
     - Split-gate class-AB pair, each gate on its own cap_cmim and rhigh to
       vbn or vbp from hyaquad_bias (rhigh reference, 1/10 replicas).
     - trim bench eff_pct at every corner; ring bench idle_ua; loss split
       (make losses)
     - The rest current is set by design (rppd reference), and idle current
       with en low is 0.01 uA at tt and 0.87 uA at fast_hot (ring). The
       drivers still lose 149 uW at tt and 189 uW at fast_hot (channel,
       crossover and drain switching together, loss split below).
       Efficiency misses at every corner: 47.0% (tt), 51.1% (slow_cold),
       43.9% (fast_hot) (trim). Open, in signoff/pending.
   * - 2
     - Two-phase mode: the coupling high-pass gives a stage gain of 3 to 4 at
       0.5 to 2 MHz, which no single-stage filter removes.
     - high
     - Rotating-only preset and large-signal competition; the mode-selective
       cap from drv[k+2] stays in reserve.
     - ring_two_phase at every corner; loopgain antiphase_gain
     - The ring started in the two-phase pattern ends in the correct order at
       tt, slow_cold and fast_hot. antiphase_gain is 4.7 at 0.83 MHz (tt),
       3.8 (slow_cold) and 5.4 (fast_hot), so the mode is suppressed by
       competition alone. The mode-selective cap was not needed.
   * - 3
     - A common preset is a pure in-phase kick, and a symmetric ring stays at
       rest in a noiseless transient.
     - high
     - The preset in hyaquad_core pulls drv0 down and drv2 up for a quarter
       period, a (1, 0, -1, 0) pattern. It now fires about 1 us after en, once
       the gates are biased (see doc/failures).
     - ring bench at every corner, no bench kick
     - Correct order from en at all three corners. Start-up is 1.10 us (tt),
       5.87 us (slow_cold) and 0.66 us (fast_hot) (trim). At slow_cold the
       kick decays and the ring grows from what is left.
   * - 4
     - The trim could not see the frequency: the readings add to 2 vdd.
     - high
     - Spacings s_k = 360 d_k / sum(d); frequency from the waveform; three
       spacings and the frequency solved for four codes.
     - trim bench at every corner and 20 samples; tests of the solver
     - The trim lands every sample at tt: worst spacing error 1.14 degree
       over 20 samples, missed = 0 in each. At tt the frequency is
       7.000 MHz. Held at slow_cold and fast_hot it is 6.949 and 7.018 MHz,
       but at fast_hot the solver asks for codes 16 and 17, outside the bank.
   * - 5
     - The large-signal ring runs below the LC resonance.
     - medium
     - Ratio measured, then 33 uH and a 0.8 pF fixed cap chosen; per-LSB steps
       from a large-signal bank sweep.
     - ring freq_mhz; loopgain lc_freq_mhz; make sweep
     - The ring runs at 7.03 MHz at code 1000 against an LC resonance of
       7.58 MHz (13.4 pF at ph0), a ratio of 0.93. One LSB of bank 0 moves
       s01 by -0.40 degree and the frequency by -7.7 kHz. The bank covers
       the inductor's 3% but not the cap_cmim corners as well.
   * - 6
     - Detector settling: equal sections load each other.
     - medium
     - 0.3 us sections, the second at ten times the impedance, with the pad
       counted in the second capacitor.
     - detector bench at every corner; load_change_ff
     - settle_us 3.19 (tt), 3.77 (slow_cold), 2.66 (fast_hot); ph load
       changes by 1.9 fF between det_en high and low.
   * - 7
     - Losses budgeted from a sine current; a diode-like clamp drops a
       threshold.
     - high
     - Loss table from the trapezoid; clamps gated from the opposite phase.
     - trim eff_pct and power_uw; loss split
     - With a rail-to-rail square drain into a tank gain near 2.8, the phases
       would swing about 2 V; the clamps and junctions take the excess and
       lose 147 uW at tt. Clamps wide enough to carry it latch each phase with
       its opposite one. DC power is 678 uW at tt against 630. Open.
   * - 8
     - Shut-down with current in the inductors drives the drains a diode drop
       past the rails.
     - high
     - Each nmos is held on for about 1 us by an RC of kit devices, then
       turned off slowly through its bias resistor.
     - ring_shutdown at every corner
     - drv_excursion_mv is 22 (tt), 28 (slow_cold) and 84 (fast_hot).
   * - 9
     - Loop-gain convention and the in-phase mode.
     - high
     - quad_gain read where the output leads by 90 degrees, in-phase and
       reverse reported; gate pole.
     - loopgain at every corner
     - quad_gain 2.22 at 7.8 MHz (tt), 1.68 (slow_cold, a miss), 2.79
       (fast_hot). inphase_gain 0.95 (tt), 0.57 (slow_cold), 1.27 (fast_hot,
       a miss). Open.

Loss split
----------

From ``make losses`` (tools/loss_split.py, output in doc/losses.txt), one ring
transient at each corner on the schematic, with the drivers, clamps and bias on
supplies of their own, the tt trim code 1001 on every bank and the detector
off. The clamps return more to their supply than they draw, so their loss is
what reaches the phases beyond the load, less what returns.

.. list-table::
   :header-rows: 1

   * - uW
     - tt (7.00 MHz)
     - fast_hot (7.19 MHz)
   * - load
     - 319
     - 354
   * - inductor series resistance
     - 55
     - 64
   * - drivers: channel, crossover and drain switching
     - 149
     - 189
   * - clamps and junctions at the phases
     - 147
     - 165
   * - bias reference
     - 8
     - 17
   * - leakage, detector off, banks and timing
     - 0.0
     - 0.4
   * - total / efficiency
     - 678 / 47.0%
     - 788 / 44.9%

Attempts on efficiency and DC power
-----------------------------------

Each line is a whole-ring transient at tt on the schematic. The first seven
used 40 uH and the 10 MHz gate pole. All of them used the earlier start-up
circuit (2 pF bias decoupling, the preset right at en) and the rhigh
reference.

.. list-table::
   :header-rows: 1

   * - variant
     - frequency
     - efficiency
     - vdd power
   * - clamps 10 um / 30 um
     - 3.8 MHz
     - 41%
     - 686 uW
   * - clamps 4 um / 12 um
     - 5.1 MHz
     - 47%
     - 598 uW
   * - clamps 1 um / 3 um
     - 6.1 MHz
     - 50%
     - 650 uW
   * - clamps 1 um / 3 um, drivers half width
     - 6.8 MHz
     - 44%
     - 677 uW
   * - clamps 1 um / 3 um, coupling caps a tenth
     - 7.3 MHz
     - 39%
     - 729 uW
   * - clamps 1 um / 3 um, drivers double width
     - 5.6 MHz
     - 50%
     - 681 uW
   * - series clamps timed from the drain edge
     - 5.9 MHz
     - 28%
     - 1008 uW
   * - 33 uH, 20 MHz pole, clamps 1 um / 3 um gated around vbn and vbp, trimmed
     - 7.00 MHz
     - 47%
     - 712 uW
   * - same at code 1000, rest current halved (15 uA)
     - 7.19 MHz
     - 47%
     - 703 uW
   * - same, rest current doubled (60 uA)
     - 6.91 MHz
     - 47%
     - 712 uW
   * - same, gate series resistor halved
     - 7.40 MHz
     - 47%
     - 689 uW
   * - same, gate bias resistor a fifth
     - 8.10 MHz
     - 38%
     - 766 uW
   * - same, clamp gates resting at the rails, 1 um / 3 um
     - 7.19 MHz
     - 51%
     - 752 uW
   * - same, clamp gates at the rails, 2 um / 6 um (kept)
     - 7.14 MHz
     - 48%
     - 661 uW
   * - same, clamp gates at the rails, 10 um / 30 um
     - 6.90 MHz
     - 45%
     - 554 uW
   * - no clamps (not a design: the ring falls into the two-phase mode)
     - 1.84 MHz
     - 84%
     - 260 uW

Stronger clamps lower the vdd power, but they also cut the overshoot that
the load power counts, so efficiency stays between 44% and 51% in every
variant that keeps the rotating mode. A square drain into a tank gain near 2.8
leaves about 0.7 mA peak in each inductor where a rail-to-rail phase needs
0.36 mA, and the difference circulates through the pmos, the inductor and the
clamp. Reaching 60% needs a lower drain fundamental rather than better clamps,
for example a three-level drain: a switch between drv[k] and drv[k+2], whose
inductor currents are opposite, closed near the phase peaks, with the main
drivers conducting over a narrower angle. That has not been tried yet.

Attempts on the loop-gain rows
------------------------------

loopgain bench on the schematic. The in-phase gain over the quadrature gain
stays near 0.45 at fast_hot whatever the gate pole, and the bias current
spreads about 2.3 times from slow_cold to fast_hot, so no single scale of the
rest current meets both rows.

.. list-table::
   :header-rows: 1

   * - variant
     - quad_gain slow_cold
     - inphase_gain fast_hot
   * - gate pole 10 MHz (80 kOhm)
     - 1.40
     - 1.41
   * - gate pole 20 MHz (40 kOhm), chosen
     - 1.42
     - 1.45
   * - 20 MHz pole, clamp 0 fed the opposite phase as each mode makes it
       (a bench variant with an ideal inverter, not kept)
     - not run
     - 1.31
   * - 20 MHz pole, rppd reference and clamp gates at the rails (kept)
     - 1.68
     - 1.27
