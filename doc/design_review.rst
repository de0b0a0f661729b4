Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below names
the failing case, its severity, the fix or the reason for none, the test or run
that covers it, and what that run shows now. Each figure names its run and
corner and whether it comes from the schematic (kit transistors, estimated
wire loads, board fixture) or from the extracted core (hyaquad_core as drawn
by layout/hyaquad_core.py, extracted by Magic and reduced by tools/lump.py,
with the detector still a schematic). Figures from before the drawn core are
schematic; the section "Schematic against extracted" at the end compares the
two on the present sources.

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
     - The rest current is set by a constant-gm reference on rppd through
       replica loops: the stage-1 pmos reads 88.1 / 78.1 / 99.8 uA at a
       full-rail Vsd (bias bench on the extracted core, tt / slow_cold /
       fast_hot). Idle
       current with en low is 0.05 uA at tt and 1.8 uA at fast_hot (ring,
       extracted, leakage). The drivers lost 151 uW at tt and 188 uW at
       fast_hot in the loss split below (schematic, before the drawn core).
       Efficiency after trim is 46.0% (tt), 50.4% (slow_cold), 42.7%
       (fast_hot) (trim, CI run, extracted). Open, in signoff/pending.
   * - 2
     - Two-phase mode: the coupling high-pass gives a stage gain of 3 to 4 at
       0.5 to 2 MHz, which no single-stage filter removes.
     - high
     - Rotating-only preset and large-signal competition; the mode-selective
       cap from drv[k+2] stays in reserve.
     - ring_two_phase at every corner; loopgain antiphase_gain
     - The ring started in the two-phase pattern ends in the correct order at
       tt, slow_cold and fast_hot (ring_two_phase, CI run, extracted).
       antiphase_gain is 4.26 at 0.80 MHz (tt), 3.74 (slow_cold) and 4.68
       (fast_hot) (loopgain, CI run, extracted), so the mode is suppressed by
       competition alone. The mode-selective cap was
       tried for the in-phase mode and raised it (doc/failures).
   * - 3
     - A common preset is a pure in-phase kick, and a symmetric ring stays at
       rest in a noiseless transient.
     - high
     - The preset in hyaquad_core pulls drv0 down and drv2 up for a quarter
       period, a (1, 0, -1, 0) pattern. It now fires about 1 us after en, once
       the gates are biased (see doc/failures).
     - ring bench at every corner, no bench kick
     - Correct order from en at all three corners. Start-up is 1.32 us (tt),
       1.87 us (slow_cold) and 0.84 us (fast_hot) after trim (trim, CI run,
       extracted).
   * - 4
     - The trim could not see the frequency: the readings add to 2 vdd.
     - high
     - Spacings s_k = 360 d_k / sum(d); frequency counted on a phase; the
       tester's sequence steps the four codes on the sample's model and
       iterates on its readings, and one transistor run verifies the landed
       code.
     - trim bench at every corner and 20 samples; tests of the sequence on
       the model with known offsets
     - Every sample at tt lands in one to three reads of 4 us: worst spacing
       error 1.54 degree (sample 19), frequency 6.980 to 7.022 MHz, missed =
       0 in each (trim, CI run, extracted). The nominal runs land on 1000 x4
       at tt, 0000 x4 at slow_cold (the end of the bank) and 1101 x4 at
       fast_hot, held at 6.983 / 6.916 / 6.962 MHz.
   * - 5
     - The large-signal ring runs below the LC resonance.
     - medium
     - Ratio measured, then 33 uH and a 0.8 pF fixed cap chosen; per-LSB steps
       from a large-signal bank sweep.
     - ring freq_mhz; loopgain lc_freq_mhz; model bench
     - The ring runs at 6.98 MHz at code 1000 (ring, CI run, extracted)
       against an LC resonance of 7.63 MHz (13.2 pF at ph0, loopgain, CI
       run, extracted), a ratio of 0.91. The model bench explains it: in the
       running ring the clamps and junctions add 1.0 to 1.5 pF to each node
       and raise its conductance to about 530 uS at tt. One LSB of bank 0
       moves s01 by -0.50 degree and the frequency by -0.116% at tt (model,
       extracted). The bank covers the inductor's 3% and the process at tt
       and ff, and ss sits at its end (0000).
   * - 6
     - Detector settling: equal sections load each other.
     - medium
     - Sections of 0.24 and 0.3 us, the second at ten times the impedance,
       and a buffer on each output into the tester load.
     - detector bench at every corner; load_change_ff
     - With buffered outputs into a tester load of 30 pF and 1 MOhm,
       settle_us is 2.78 (tt), 3.28 (slow_cold), 2.29 (fast_hot); the ph load
       changes by 1.9 fF between det_en high and low (detector).
   * - 7
     - Losses budgeted from a sine current; a diode-like clamp drops a
       threshold.
     - high
     - Loss table from the trapezoid; clamps gated from the opposite phase.
     - trim eff_pct and power_uw; loss split
     - With a rail-to-rail square drain into a tank gain near 2.8, the phases
       would swing about 2 V; the clamps and junctions take the excess and
       lose 147 uW at tt. Clamps wide enough to carry it latch each phase with
       its opposite one. DC power is 704 uW at tt against 630 (trim, CI
       run, extracted). Open.
   * - 8
     - Shut-down with current in the inductors drives the drains a diode drop
       past the rails.
     - high
     - Each nmos is held on for about 1 us by an RC of kit devices, then
       turned off slowly through its bias resistor.
     - ring_shutdown at every corner
     - drv_excursion_mv is 145 (tt), 141 (slow_cold) and 24 (fast_hot)
       (ring_shutdown, CI run, extracted). On the extracted core the pmos
       once let go about 1 ns before the nmos was held, and drain 2 flew
       0.71 V below vss at tt; the pmos is now held off by the same edge
       that holds the nmos on (doc/failures/shutdown-hold-gap.md).
   * - 9
     - Loop-gain convention and the in-phase mode.
     - high
     - quad_gain read where the output leads by 90 degrees, in-phase and
       reverse reported; gate pole.
     - loopgain at every corner
     - With stages 0 and 2 both in the bench, driven in antiphase for the
       rotating modes and in phase for the even ones: quad_gain 2.02 at
       7.30 MHz (tt), 1.70 (slow_cold, a miss), 2.39 (fast_hot);
       inphase_gain 0.80 (tt), 0.53 (slow_cold), 1.07 (fast_hot, a miss)
       (loopgain, CI run, extracted). Open.

Loss split
----------

From ``make losses`` (tools/loss_split.py, output in doc/losses.txt), run before
the drawn core and not since (it splits the supplies of the schematic's blocks,
which the present fast settle and bias have changed), one ring
transient at each corner on the schematic, with the drivers, clamps and bias on
supplies of their own, the tt trim code 1001 on every bank and the detector
off. The clamps return more to their supply than they draw, so their loss is
what reaches the phases beyond the load, less what returns. The first column
of each corner is the first cut, the second the present circuit (constant-gm
bias, buffered detector). The drain is still two-level, so the split barely
moves; the detector line at fast_hot is the leakage of its output drivers.

.. list-table::
   :header-rows: 1

   * - uW
     - tt, first cut
     - tt, now (7.03 MHz)
     - fast_hot, first cut
     - fast_hot, now (7.22 MHz)
   * - load
     - 319
     - 318
     - 354
     - 353
   * - inductor series resistance
     - 55
     - 55
     - 64
     - 63
   * - drivers: channel, crossover and drain switching
     - 149
     - 151
     - 189
     - 188
   * - clamps and junctions at the phases
     - 147
     - 146
     - 165
     - 163
   * - bias reference
     - 8
     - 9
     - 17
     - 16
   * - leakage, detector off, banks and timing
     - 0.0
     - 0.2
     - 0.4
     - 5.9
   * - total / efficiency
     - 678 / 47.0%
     - 679 / 46.8%
     - 788 / 44.9%
     - 790 / 44.7%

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
drivers conducting over a narrower angle.

The three-level drain was then studied on ideal switches (``make study``,
study/three_level.py, figures in doc/study.txt; a study, not the IP). Each line
is one transient of the four stages with 33 uH inductors of Q = 30, switches
of 30 Ohm, a freewheel switch of 50 Ohm and clamps of 50 Ohm at the rails,
started by quadrature currents for the first microsecond.

.. list-table::
   :header-rows: 1

   * - window (study)
     - inductors
     - spacings (degrees)
     - efficiency
   * - ph[k+1] 0.25 V above mid-rail and ph[k] within 0.2 V of it, class-AB
       path off once the windows run
     - equal
     - 77.8, 102.2, 77.8, 102.2
     - 63.6%
   * - same
     - +3, -3, +1, -2%
     - 38.4, 141.4, 38.7, 141.5
     - 67.2%
   * - same, class-AB path left on (60 uA peak, which loses 110 uW into the
       drains at mid-rail; not counted in the efficiency)
     - equal
     - 90.0 each
     - 73.0%
   * - same, class-AB path left on
     - +3, -3, +1, -2%
     - 38.9, 141.0, 39.3, 140.9
     - 76.9%
   * - the peak of ph[k+1] alone (0.5 V above mid-rail)
     - +3, -3, +1, -2%
     - 88.2, 91.0, 89.7, 91.1
     - 27.7%
   * - starts past the peak of ph[k+1], ends as ph[k] leaves a 0.4 V band
     - +3, -3, +1, -2%
     - not in order (the slope of a clamped top chatters)
     - not measured

The three-level drive does what the plan expects of it: rail-to-rail phases at
the LC resonance with about 64% on ideal switches. A window centred on the
stage's own phase leaves the phase between the pairs (0, 2) and (1, 3) unset,
though, because ph[k+1] sits at its peak at that instant and enters only to
second order, and a class-AB path strong enough to hold it costs more than the
drive saves. A window centred on ph[k+1] holds the spacing but widens with the
amplitude, so the clamps set the swing. No kit-device version was built, and
the drain stays two-level (doc/failures/three-level-pairs-unlocked.md).

A ring-timed window does hold the pairs. A slicer of ph[k+1] against ph[k+3]
drives a slow RC, whose triangle crosses its own mean at the peak of ph[k+1],
and the window is a band around that crossing (``make study``, timing
``integrator``, a study on ideal switches):

.. list-table::
   :header-rows: 1

   * - window (study, inductors +3, -3, +1, -2%)
     - spacings (degrees)
     - swing high (%)
     - efficiency
   * - 30 degrees
     - 86.8, 92.9, 87.2, 93.1
     - 99.8 to 100.2
     - 69.2%
   * - 30 degrees, RC 20% low
     - 86.4, 93.3, 86.9, 93.4
     - 90.7 to 93.0
     - 67.1%
   * - 30 degrees, RC 25% high
     - 87.6, 91.7, 88.1, 92.6
     - 100.6 to 100.7
     - 59.3%
   * - 40 degrees
     - 87.8, 91.4, 88.5, 92.3
     - 100.7 to 100.8
     - 56.7%

The spacings stay within 3.6 degrees of 90 before trim, and the freewheel
is needed (without it the ring loses its order). The amplitude follows the
window's angle, and the angle follows the RC.

Three-level drive on kit devices (a trial)
------------------------------------------

The patch described in this section was replaced by the pair drive of the
second revision (next section); its figures are kept as the record of the
first trial, and ``make trial`` now applies the new patch.

The ring-timed window was then drawn in kit devices as a trial, kept out of
the IP as study/three_level_kit/drive.patch (``make trial`` applies it to a
copy and runs the ring benches there, doc/three_level_kit.txt). One block
serves each stage pair: long-channel slicers of ph[k+1] and ph[k+3], two RC
integrators with resistive offset copies, two nmos-pair comparators that open
and close the window on the same output edge, gate logic that fires the
switches of drv[k] and drv[k+2] only while the two slicers disagree, and a
10 um freewheel nmos whose gate is lifted above vdd through 0.5 pF. The
stage's class-AB pair stays as the start-up path and is cut off at its source
once the pulses run. Each line is a ring transient on the schematic at code
1000. The K1 to K3 figures come from a short script over 1 to 1.5 us of steady
state (K1 on the ring bench's own run, K2 and K3 on a copy of the ring deck with
the start-up path cut off earlier); K4 on are the ring bench's own figures
through ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - trial
     - corner
     - frequency
     - low / high level over the four phases (% of vdd)
     - efficiency
   * - K1: comparators on 2 uA, the window opened on one output edge and
       closed on the other (55 degrees, centred 7.5 ns late)
     - tt
     - 6.85 MHz
     - -9 / 108
     - 59.3%
   * - K2: both on the rising edge, 4 uA, window 32 / 36 / 40 degrees
     - tt
     - 6.98 to 6.89 MHz
     - 1 / 99, -4 / 103, -6 / 106
     - 54.4 / 56.6 / 58.6%
   * - K2 with 8 uA comparators, 32 / 36 degrees
     - tt
     - 7.16 / 7.11 MHz
     - -1 / 101, -4 / 104
     - 51.8 / 54.1%
   * - K3: 3 uA, 300 kOhm and 0.7 pF integrators, 32 / 36 / 40 degrees
     - tt
     - 6.62 to 6.65 MHz
     - -1 / 101, -4 / 103, -6 / 105
     - 55.5 / 58.2 / 59.1%
   * - K4: K3 at 36 degrees, start-up path cut 2 us after en
     - tt
     - 6.67 MHz
     - -3.2 to -2.7 / 102.8 to 103.4
     - 58.1%
   * - K4
     - slow_cold
     - not settled
     - not measured
     - not measured
   * - K4
     - fast_hot
     - 7.27 MHz
     - 4.3 to 4.8 / 97.8 to 98.2
     - 43.4%
   * - K5: triangles lifted to two thirds of vdd, run gated by rotation
       (the patch as kept)
     - tt
     - 6.80 MHz
     - -5.1 to -3.7 / 103.7 to 105.0
     - 56.2%
   * - K5
     - slow_cold
     - 6.23 MHz
     - -11.8 to -5.9 / 105.3 to 110.8
     - 61.5%
   * - K5
     - fast_hot
     - 7.41 MHz
     - 3.0 to 3.3 / 98.9 to 99.0
     - 40.3%
   * - K6: K5 with rppd integrators, longer slicers, clamps 4 um / 12 um
     - tt
     - 6.68 MHz
     - -0.1 to 2.3 / 98.6 to 100.8
     - 54.2%
   * - K6
     - slow_cold / fast_hot
     - wrong order / stopped (timestep)
     - not measured
     - not measured
   * - K7: K5 with comparators on 6 uA
     - tt
     - 6.95 MHz
     - -5.8 to -5.4 / 105.1 to 105.6
     - 53.6%
   * - K7
     - fast_hot
     - 7.50 MHz
     - 2.3 to 2.4 / 99.5 to 99.5
     - 38.9%
   * - K8: K5 with the integrator's cap halved and the offsets doubled,
       for more lead
     - tt
     - 7.11 MHz
     - -7.7 to -7.6 / 107.1 to 107.2
     - 57.2%
   * - K8
     - fast_hot
     - 7.78 MHz
     - 0.0 to 0.7 / 100.6 to 101.2
     - 44.0%
   * - K7 and K8
     - slow_cold
     - stopped (timestep too small)
     - not measured
     - not measured

K7 and K8 ran the ring bench of the sources before its shortening to 8 us
(14 us).

With supplies split at K2 (32 degrees, tt), the pulse blocks' own logic drew
41.6 uW, the clamps 10.9 uW and the bias 9.1 uW, and the rest of the 238 uW
(drain switches, drain edges, inductors and the load) 176 uW. At fast_hot
(K4) the logic drew 84 uW and the clamps 60 uW, because the narrower window
leaves the phases short of the rails, where the clamps drive them. Other
rows of the trial (K5, ``make trial``): ring_two_phase ends in the correct
order at all three corners (K4 stopped at tt,
doc/failures/pulse-run-before-rotation.md), ring_shutdown gives 23.7 and
17.2 mV at tt and slow_cold and stops with "timestep too small" at fast_hot,
and the loopgain bench with the source switches in the start-up path
gives 1.89 / 1.60 / 2.21 and in-phase 0.82 / 0.55 / 1.07 (tt / slow_cold /
fast_hot). One ring transient takes about 48 s of CPU per simulated
microsecond once the pulses run, eight times the two-level ring, because
every window edge passes through about ten gates.

The three-level drive lifts efficiency at tt from 47% to 56 to 59% with the
phases within the rails, and the ring-timed window holds the pairs. It was not
put into the IP, because two things move with the corner
(doc/failures/pulse-window-spread.md): the window's angle follows the
integrator's absolute RC, so the phases overshoot at slow_cold and stop short
at fast_hot, and the comparators' delay sets the frequency, which spreads 17%
at code 1000 against 6.6% of bank range, so the frequency and trim rows that
the two-level ring meets today would be lost. Efficiency at fast_hot (40 to
43%) is no better than the two-level ring's. The next step is a window whose
angle follows the phase amplitude (the offset taken from the phases' peak
rather than from vdd) and comparators whose delay is a small fixed share of
the period.

Second revision: the pair drive on kit devices
----------------------------------------------

The ring-timed trial above was replaced by the second revision's pair drive,
cells/hyaquad_timing.spice, one block a stage pair. Its window is timed by
dual slope rather than by a triangle: in each half period of the slicer
(ph[k+1] against ph[k+3], one nmos pair), a hold cap charged over the previous
half by 3 units of current is compared with two ramps started from zero at
the slicer edge, 9 units into a smaller cap (opening) and 5 units into
another (closing). The window's edges are thus fixed fractions of the half
period, set by ratios of matched mirror widths and cap_cmim areas, whatever
the bias, the caps, vdd or the frequency (review rows R11 and R22 by
construction), and every timing node is emptied once a period, so there is
no slow mean or depth node to precharge or settle from rest (R20). The
fractions are set early by the chain's measured delay. Inside the window the
16 um nmos and 56 um pmos pulse switches put drv[k] at vdd and drv[k+2] at
vss (or the other way in the other half), and outside it a 16 um nmos
freewheel shorts the two drains, its gate lifted by a 0.2 pF bootstrap cap
whose bottom plate sits on the drains, so that each oxide sees about vdd
(R14); a pulse waits for the freewheel command to be off for two gates and
the freewheel for both pulse commands. The block arms once its slicer has
toggled four to six periods (a charge-pump count), and the core arms when
both blocks have counted. The drive is not yet in the signed-off core (see
the end of this section).

Timing bench (benches/timing.sp, tools/timing_post.py; schematic of the
block at each corner, its input phases from sources, each drain into the
board fixture, the bias core's 0.7 uA from a source; the lag is the pulse's
centre behind the trough (drva) or peak (drvb) of ina - inb; drift is the lag
at 1.32 V, 85 C less the lag at 1.08 V, -20 C at the corner's process; one
``signoff sim ... timing`` run each, outside CI before the closing CI run):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - row
   * - window of drva / drvb (deg)
     - 51.3 / 47.5
     - 50.6 / 47.8
     - 50.1 / 45.7
     - pair_window, pair_window_b (36 to 54): met
   * - lag of drva / drvb (ns)
     - 3.59 / -0.07
     - 4.11 / 0.81
     - 3.32 / -0.89
     -
   * - lag drift, supply and temperature ends (ns)
     - 0.001
     - 0.073
     - 0.125
     - pair_lag_drift (at most 0.4): met
   * - freewheel, worst of the corner and its ends (ohm)
     - 86.6
     - 93.8
     - 79.1
     - pair_freewheel (at most 100): met
   * - pulse switch to vdd (ohm)
     - 36.6
     - 47.3
     - 28.0
     - pair_pulse_switch (at most 50): met
   * - timing logic of one pair, own supply (uW)
     - 12.2
     - 9.4
     - 18.7
     - pair_logic_power (10 at tt), pair_logic_power_fast (15 at fast_hot): missed
   * - pulse switches' supply (uW)
     - 163.1
     - 128.6
     - 188.2
     -

These are the block's second revision. The first (19.4 uW at tt, drift 2.22 /
2.90 / 1.35 ns, drvb's window 55.1 degrees at slow_cold) drifted because its
feeds had short channels, its mirror fingers were of unequal widths, its hold
was bled by its dump at the end of the charge and its reset pulse was too
short (doc/failures/timing-feed-drift.md, timing-hold-switch-order.md,
timing-hold-reset-short.md). Every hold and ramp source is now a whole number
of 1 um by 4 um fingers into 2.5 um unit caps, and the comparators' feed of
10 um makes their current fall about 5% from the cold to the hot end, which
cancels the drift of the slicer and the gates for drva. drvb's own lag still
moves about 0.6 ns between the ends, and no row judges it yet. Two ways of
saving the comparators' bias failed (timing-steering-comparator.md,
timing-comparator-loops.md). The logic power left is about 1.8 uW of switch
gates, 0.8 uW of bootstrap and 0.8 uW of the bench's own bias copy. Trims
that reached 10.7 / 15.5 uW each made one of the bench's nine runs stop
with "timestep too small", and the slow_cold operating point still converges
only through ngspice's transient fallback. The ring with this block has not
been run.

Ring with the drive wired in. study/three_level_kit/drive.patch wires the
two blocks into a copy of the core (class-AB path pulled off and its bias
lines stopped once armed) and ``make trial`` runs the ring bench there on the
schematic. The attempts, each one whole-ring transient at code 1000 on the
schematic of the patched copy:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result at tt
   * - D1
     - first cut: holds emptied after their window closed
     - armed at 2.6 us, the windows never opened and the ring stopped
       (doc/failures/timing-hold-reset.md); 74.5 uA drawn at rest
       (doc/failures/slicer-rest-backflow.md)
   * - D2
     - holds emptied at their slicer edge; window 40 degrees by ratio
     - 6.85 MHz, 58.4%, phases 109.0 to 109.6% and -10.1 to -10.8% of vdd
       over the last 10 cycles of a 5 us run (drive window 60 degrees,
       centred 9 ns late: doc/failures/timing-comparator-delay.md)
   * - D3
     - two-stage comparators, ramp currents steered while they rest,
       fractions set early by the measured delay
     - 8 us ring bench: correct order, start-up 1.10 us, 7.693 MHz,
       efficiency 57.3%, 294 uW from vdd, phases 103.9 to 104.8% and
       -3.9 to -5.0% of vdd, spacing error 0.24 degree before trim
       (ring bench, schematic); slow_cold stopped with "timestep too
       small", fast_hot did not end in the correct order
   * - D4
     - the present block: a diode from vdd on each bootstrap pump node and
       the comparators' tail node pulled to vss while off, both added for
       the timing bench's operating point at slow_cold
     - the ring stops with "timestep too small" on en at 3.05 us (tt),
       2.25 us (fast_hot) and at its operating point (slow_cold)
       (``make trial``, doc/three_level_kit.txt); without the tail
       pull-down the tt ring stops the same way at 3.99 us and the timing
       bench at slow_cold at 0.93 us

So the ring with the drive has run through once, at tt (D3), and the block
as it stands does not yet simulate through in the ring at any corner. It
also costs too much to simulate for CI: the armed ring takes about 840 time
points a period against about 150 for the two-level ring, about 66 s of CPU
per simulated microsecond on the schematic (tt, one thread), so one 8 us ring
transient takes about 8 minutes once start-up and arming are counted.
CI runs about 76 ring transients (ring cases, trim at three corners and 20
samples, model bench and its fault), which would need about 21,000 s of CPU
against 12,000. Loosening the step control (reltol 1e-3, trtol 20 or 60,
chgtol 1e-13 or 1e-12) and the KLU solver were tried on the same 5 us run:
each loosened run stopped with "timestep too small" and KLU saved 10%. The
drive therefore stays out of the signed-off core (signoff/pending,
three-level-core) until its comparators and logic switch fewer nodes, more
cleanly.

Ratio-window study with the kit's figures
-----------------------------------------

``study/ratio_window_kit.py`` repeats the ideal-element ratio-window study
(the plan's own study script, ratio_window.py) with what the kit version will have: 0.8 pF on each
drain (the drawn drain with its pad) instead of 0.5 pF; a window timed by dual slope,
opening at 0.375 and closing at 0.625 of the previous half period, both counted from
the slicer edge that starts the half (45 degrees, centred); a chain delay td from
slicer input to drain on both window edges, 6 ns unless stated; pulse switches of
50 Ohm, a freewheel of 100 Ohm and 0.3 ns of non-overlap between the freewheel and
the pulses. The rest is as in the original: 33 uH with inductor errors of +3, -3, +1
and -2 %, 12.9 pF a phase node, ideal clamps, the ring started two-level from a
snapshot of a forward, reverse or two-phase pattern and armed at 2 us. Every switch,
slicer, current source and comparator is ideal and the timing draws no power, so
every figure below is a study figure on ideal elements, not a circuit figure. Each
case is one ngspice run of 12 us on one thread. The figures come from the last 20
whole cycles of ph0; the frequency over the 20 cycles before them agrees within
0.003 % in every case, and the default run to 20 us gives the same figures.

In each stage pair and half period, three ramps start from zero at the slicer edge
(currents I, I/f_open and I/f_close into equal caps). The hold of a half tracks the
measuring ramp of the previous half and keeps its value through this one. The pulse
switch is on while the opening ramp is above the hold and the closing ramp below it.
The chain delay and the non-overlap enter as comparator offsets equal to the ramp's
slope times the time, which is exact on a linear ramp.

The original study as it stands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 ratio_window.py`` (ideal-element study, drain 0.5 pF, RC window,
r = 0.5, no chain delay)::

   freq_mhz=7.937 eff_pct=76.4 supply_uw=218.1 load_uw=166.7
   high_pct=100.6,100.8,100.6,100.7 low_pct=-0.6,-0.7,-0.6,-0.8
   lag_deg=87.8,92.0,87.9,92.3 correct_order=1

``python3 ratio_window.py --lind 40e-6`` (ideal-element study)::

   freq_mhz=7.289 eff_pct=77.8 supply_uw=209.0 load_uw=162.7
   high_pct=100.5,100.6,100.4,100.5 low_pct=-0.4,-0.5,-0.4,-0.6
   lag_deg=87.5,92.1,87.8,92.6 correct_order=1

The original averages power over the last 20/7 MHz of the run, 22.7 cycles at
7.94 MHz. With the end of the run moved by 30 to 100 ns, its efficiency reads 76.2 to
76.7 % at the same frequency. The kit script averages over whole cycles.

Cases with the kit's figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Options are those of ``python3 study/ratio_window_kit.py``; rows marked [extra] were
run in addition to the planned cases. Phase levels are the lowest minimum and the
highest maximum of the four phases; lags are those of ph[k+1] behind ph[k]; the
window is the time drv0 spends within 10 % of vdd (high pulse) and of vss (low pulse),
in degrees of the period; settle is the frequency over the 20 cycles before the judged
ones, against the judged ones.

.. list-table::
   :header-rows: 1

   * - case
     - options
     - frequency (MHz)
     - efficiency (%)
     - phase levels (% of vdd)
     - lags (deg)
     - window, high / low (deg)
     - correct order
     - settle (%)
     - basis
   * - default: 33 uH, inductors +3/-3/+1/-2 %, 12.9 pF, td 6 ns
     - ``(none)``
     - 7.045
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.8
     - 44.4 / 44.4
     - yes
     - 0.000
     - ideal-element study
   * - chain delay td 0
     - ``--td 0``
     - 7.521
     - 75.4
     - -0.9 to 100.9
     - 87.5 to 92.4
     - 44.3 / 44.3
     - yes
     - 0.001
     - ideal-element study
   * - chain delay td 6 ns (the default deck)
     - ``--td 6e-9``
     - 7.045
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.8
     - 44.4 / 44.4
     - yes
     - 0.000
     - ideal-element study
   * - chain delay td 10 ns
     - ``--td 10e-9``
     - 6.814
     - 77.1
     - -0.9 to 100.9
     - 86.7 to 93.2
     - 44.4 / 44.4
     - yes
     - -0.003
     - ideal-element study
   * - td 6 ns, fractions advanced by 6 ns converted at 7 MHz (-0.084)
     - ``--advance 6e-9 --fref 7e6``
     - 7.484
     - 75.5
     - -0.9 to 100.9
     - 87.5 to 92.4
     - 44.3 / 44.3
     - yes
     - -0.000
     - ideal-element study
   * - td 6 ns, fractions advanced by 6 ns converted at 7.521 MHz (-0.090) [extra]
     - ``--advance 6e-9 --fref 7.521e6``
     - 7.521
     - 75.4
     - -0.9 to 100.9
     - 87.5 to 92.4
     - 44.3 / 44.3
     - yes
     - 0.001
     - ideal-element study
   * - vdd 1.08 V
     - ``--vdd 1.08``
     - 7.038
     - 76.4
     - -1.0 to 101.0
     - 87.2 to 92.8
     - 44.4 / 44.4
     - yes
     - -0.001
     - ideal-element study
   * - vdd 1.32 V
     - ``--vdd 1.32``
     - 7.049
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.8
     - 44.4 / 44.4
     - yes
     - -0.000
     - ideal-element study
   * - slow: inductors all +3 %, node +10 % (14.19 pF)
     - ``--mis=3,3,3,3 --cnode 14.19e-12``
     - 6.629
     - 75.6
     - -1.0 to 101.0
     - 90.0 to 90.0
     - 44.4 / 44.4
     - yes
     - -0.001
     - ideal-element study
   * - fast: inductors all -3 %, node -10 % (11.61 pF)
     - ``--mis=-3,-3,-3,-3 --cnode 11.61e-12``
     - 7.503
     - 77.2
     - -0.9 to 100.9
     - 90.0 to 90.0
     - 44.3 / 44.4
     - yes
     - 0.000
     - ideal-element study
   * - slow at 39 uH [extra]
     - ``--lind 39e-6 --mis=3,3,3,3 --cnode 14.19e-12``
     - 6.152
     - 77.0
     - -0.8 to 100.8
     - 90.0 to 90.0
     - 44.5 / 44.5
     - yes
     - 0.000
     - ideal-element study
   * - fast at 39 uH [extra]
     - ``--lind 39e-6 --mis=-3,-3,-3,-3 --cnode 11.61e-12``
     - 6.966
     - 78.5
     - -0.7 to 100.7
     - 90.0 to 90.0
     - 44.5 / 44.5
     - yes
     - 0.000
     - ideal-element study
   * - reverse start
     - ``--init rev``
     - 7.045
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.7
     - 44.4 / 44.4
     - yes
     - -0.000
     - ideal-element study
   * - two-phase start
     - ``--init two``
     - 7.045
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.8
     - 44.4 / 44.3
     - yes
     - -0.000
     - ideal-element study
   * - forward, reverse, two-phase starts armed at 10 ns [extra]
     - ``--tarm 10e-9 / --init rev --tarm 10e-9 / --init two --tarm 10e-9``
     - 7.045
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.8
     - 44.4 / 44.4
     - yes
     - -0.001
     - ideal-element study
   * - 40 uH
     - ``--lind 40e-6``
     - 6.466
     - 78.0
     - -0.7 to 100.7
     - 87.3 to 92.6
     - 44.5 / 44.5
     - yes
     - -0.001
     - ideal-element study
   * - 39 uH
     - ``--lind 39e-6``
     - 6.539
     - 77.8
     - -0.8 to 100.8
     - 87.3 to 92.6
     - 44.5 / 44.5
     - yes
     - 0.001
     - ideal-element study
   * - freewheel 200 Ohm
     - ``--rfw 200``
     - 7.085
     - 73.4
     - -0.9 to 100.9
     - 87.3 to 92.7
     - 44.4 / 44.4
     - yes
     - -0.000
     - ideal-element study
   * - default run to 20 us (settling check) [extra]
     - ``--tstop 20e-6``
     - 7.045
     - 76.4
     - -0.9 to 100.9
     - 87.2 to 92.7
     - 44.4 / 44.4
     - yes
     - 0.000
     - ideal-element study

Frequency spread of the two worst cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slow case (inductors all +3 %, node +10 %: slow process and wcs MIM) runs at
6.629 MHz and the fast case (inductors all -3 %, node -10 %: fast process and bcs
MIM) at 7.503 MHz (ideal-element study). Fast is 13.2 % above slow, a span of 12.4 %
about their centre, or +-6.2 %. The 4-bit bank spans about 7 % of frequency, so it
covers a little over half of this span. At 39 uH the same pair runs at 6.152 and
6.966 MHz, again 13.2 %. The LC product alone would give 13.9 %; the fixed chain delay
narrows the span slightly. The span leaves out two things: the chain delay's own
process spread (td is 6 ns in both cases, and each ns moves the frequency by 0.8 to
1.1 %, so a slower chain in the slow case widens the span), and the part of the node
that is not MIM (here the whole 12.9 pF moves by 10 %).

Other results
~~~~~~~~~~~~~

All figures in this section are ideal-element study figures.

- Chain delay: td of 0, 6 and 10 ns gives 7.521, 7.045 and 6.814 MHz. That is -6.3 %
  for the first 6 ns and -3.3 % for the next 4, about -1.05 and -0.8 % a ns. Levels
  and lags hardly move; efficiency is 75.4, 76.4 and 77.1 %.
- Advance: moving both fractions earlier by 2 td f cancels the delay exactly when f
  is the ring's own frequency (7.521 MHz, the same as td 0). Converted at the plan's
  7 MHz while the ring runs at 7.5 MHz, it leaves 0.49 % of frequency. In the kit the
  advance is a fixed ratio, so it cancels the nominal delay at one frequency only, and
  the delay's drift stays.
- Supply: 1.08 and 1.32 V move the frequency by -0.10 and +0.06 %, with the levels
  within 1.0 % past the rails and the efficiency at 76.4 %. The ideal chain's delay
  does not follow vdd here.
- Freewheel of 200 Ohm: 73.4 % against 76.4 %, with the frequency 0.6 % higher.
- Window: 44.3 to 44.5 degrees on drv0 in every case, which is 45 degrees less the
  0.3 ns non-overlap (0.76 degree). An extra run with f_open = 0.3 and f_close = 0.7
  reads 71.4 degrees. On the waveform, the pulse opens 0.375 of the previous half plus
  6.3 ns after the slicer edge and closes at 0.625 of it plus 6 ns, within 0.02 ns.
- Starts: the forward, reverse and two-phase starts all end in the correct order
  with the same figures, whether armed at 2 us or at 10 ns.
- Equal inductors (slow and fast cases) give lags of 90.0 degrees. The mismatch set
  gives 87.2 to 92.8 degrees, against 87.8 to 92.3 in the original.

Failures met while building the study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The hold as a cap charged through its half and reset once its window had closed
  failed. When a half was shorter than f_close of the half before it, which happens
  during the start, the hold was never reset. It went on integrating over several
  halves, no window opened, and at arming the ring stopped with every phase at
  mid-rail. In the study the hold now tracks the previous half's ramp, which starts
  from zero at each edge, so nothing carries over from one period to the next. The
  kit's hold needs the same property: it must be cleared by the edge that starts its
  charging half, not by a comparator.
- Starting from the original's snapshot at wt = 0 failed. There the two-phase
  pattern puts every node at mid-rail, and the forward one puts ph0 and ph2 exactly on
  the threshold of the two-level drive. With the kit deck, the two-level ring latched
  into the static pattern ph0 = ph2 high, ph1 = ph3 low before arming at 1.08 V, at
  1.32 V and from the two-phase start, and it stopped at arming. With a 0.5 ns time
  step in place of 0.1 ns, the same deck started at both supplies but not from the
  two-phase start, so the outcome hangs on numerical detail. The study now takes the
  snapshot at wt = 30 degrees, where the three patterns differ and no node sits on a
  threshold.
  The latch belongs to the study's two-level start, an even ring of inverting stages
  whose inductors pass DC, and not to the window. The original script shows the same
  latch at 1.08 V with equal inductors when armed at 8 us.
- Two simulation faults had to be worked around. Ideal lossless lines used for td and
  the non-overlap shrank the time step until a 12 us run had not finished after
  15 minutes. Comparators written as jumps stopped ngspice with "timestep too small".
  The comparators now have a 1 mV tanh edge, and td and the non-overlap enter as
  comparator offsets. The script fails on an aborted transient, a NaN, a missing
  measurement, or a run too short for two windows of 20 cycles after arming.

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
   * - 20 MHz pole, rppd reference and clamp gates at the rails
     - 1.68
     - 1.27
   * - constant-gm reference on rppd, stage at 43 uA at tt, stages 0 and 2
       both in the bench (kept)
     - 1.69
     - 1.12
   * - same with replicas giving 2.5 times the current
     - 3.05
     - 1.65
   * - constant-gm, cross-coupling cap of 13.5 fF from drv[k+2] into both
       gates
     - 1.79
     - 1.31
   * - constant-gm, no gate pole (4.4 kOhm), cross-coupling 0.25 fF or 13.5 fF
     - 1.42 / 1.34 (at 11.6 MHz)
     - 0.81 / 0.83

The constant-gm reference narrowed the spread of the quadrature gain from
1.66 to 1.41 times between slow_cold and fast_hot (bias bench: gm 1.44 /
1.86 / 2.38 mS), but the in-phase gain at fast_hot stays near 0.47 of the
quadrature gain there, so a quadrature gain of 2 at slow_cold still puts it
near 1.33. The cross-coupling cap of the plan damps the drain resonance only
where the drain load is resistive. With the 20 MHz gate pole the in-phase mode
sits near 20 MHz, where the load is inductive, and the cap raised it. Without
the pole the quadrature point moves to 11.6 MHz and its gain falls.

Both rows are met at the corners since each bias line became a replica loop
(doc/design.md, "Bias") and each gate's lag network gained a zero
(doc/design.md, "Stage gate"). The rest current now falls from 1.08 to
1.32 V and leans toward the fast process, which narrows the quadrature gain's
spread to 1.17 times (2.19 / 2.41 / 2.06 at code 1000), and the zero moves
the in-phase point up to 20 to 22 MHz, where the tank passes less: 0.76 /
0.76 / 0.80 at code 1000 (loopgain, CI run, extracted) and at most 0.89 at
the codes that the trim lands on, inductor ends included (trim, CI run).
The loops were built for the held frequency
(doc/failures/frequency-supply-temperature.md), the zero for the landed
codes (doc/failures/inphase-landed-codes.md).


Review of the first cut
-----------------------

Findings from reading the landed first cut, with the test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 16 26

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
     - What it shows now
   * - R1
     - Phases beyond the rails: flat tops at 118% and -20% of vdd at tt.
     - high
     - Lock restored to within 5% of both rails; clamps that switch at the
       rails.
     - swing_high and swing_low for every phase at every corner (trim, and
       ring)
     - 118.7 / 123.3 / 114.7% and -20.8 / -25.3 / -18.6% (ring at code
       1000, tt / slow_cold / fast_hot, CI run, extracted). Open, in
       signoff/pending.
   * - R2
     - A two-level drain puts 0.76 V of fundamental into a tank gain near
       2.9.
     - high
     - Three-level drain.
     - efficiency at every corner; loss split before and after
     - The window of the plan leaves the two pairs unlocked (study). A
       ring-timed window built as a kit-device trial gives 56.2 / 61.5 /
       40.3% at code 1000 (K5, ring) but is not in the IP (attempts above).
       The IP's two-level ring gives 46.3 / 49.1 / 43.1% at code 1000
       (ring, CI run, extracted). Open.
   * - R3
     - In-phase ratio near 0.45 and a rest current that spreads 1.7 times.
     - high
     - Constant-gm reference; cross-coupling at the drains.
     - loopgain at every corner
     - Constant-gm built; cross-coupling tried and left out. The bias lines
       are replica loops whose rest current falls with vdd and tilts toward
       the fast process, and each gate's lag network has a zero: quadrature
       gain 2.19 / 2.41 / 2.06, in-phase gain 0.76 / 0.76 / 0.80 at code
       1000 (loopgain, CI run, extracted), in-phase at most 0.89 at the
       landed codes (trim). Met at the corners, not at every crossing
       ("Crossings").
   * - R4
     - The frequency at code 1000 spreads 7% over process; fast_hot asks for
       codes 16 and 17 (first cut).
     - high
     - A ring that follows the LC resonance.
     - ring freq_mhz at each process; trim missed at every corner
     - 6.75 / 6.98 / 7.00 MHz at code 1000 (ring, CI run, extracted),
       slow_cold / tt / fast_hot; 6.79 to 7.14 MHz over the processes at
       27 C and 1.2 V (ring, extracted, outside CI). The trim lands ss on 0010 and ff on 1100, and with
       all four inductors 3% off on 0000 and 1111, each held within 2%
       (trim, CI run, extracted). Met.
   * - R5
     - The bank drawn from scaled squares (10, 14.1, 20 and 28.3 um): the
       perimeter ratios break the binary weights, and no common centroid can
       hold four sizes.
     - high
     - 1, 2, 4 and 8 instances of one 10 um cap_cmim unit (151.6 fF), drawn
       as a 4 x 4 common-centroid array (15 units and one dummy) inside a
       ring of 20 dummies; bit lines on Metal4 under the columns.
     - bank_lsb on the extracted core at tt, slow_cold and fast_hot (bank
       bench, signoff/hyaquad_core.toml); the planted fault that leaves one
       via of each bit line out must fail LVS
     - LSB 148.8 / 165.4 / 134.0 fF (tt / slow_cold / fast_hot) against 120
       to 180 fF; bits 1, 2 and 3 weigh 2.1 to 4.7% more than 2, 4 and 8
       LSBs, because the LSB's bottom plate keeps part of its weight when off
       (bank bench, extracted). With the bottom-plate tracks 0.3 um apart in
       the switches' channel the LSB read 180.8 fF at slow_cold, 15 fF of it
       coupling to the tracks of bits 1 and 3; they are now 1.5 um apart. The
       centroid of bit 0 lies 0.7 unit pitch from the array's centre, since
       bit 0 and the inner dummy share the middle diagonal; bits 1, 2 and 3
       sit at the centre. The fault fails LVS (signoff run, faults).
   * - R6
     - "V(i1,c) voltage is greater than specified by vmax" on the rppd
       filter resistors.
     - low
     - None needed. res_rppd sets no vmax, so the model's default of
       9.9e9 V applies; the warning comes from a solver iterate before the
       initial transient solution, never in the transient, and the body
       terminal is tied to vss.
     - detector runs' logs
     - Seen in 6 of 21 detector runs at tt, always before the initial
       transient solution; the converged operating point holds the filter
       nodes at a few microvolts.
   * - R7
     - A freewheel switch gated from ph[k] closes late after a pulse.
     - high
     - Freewheel as the complement of the pulses, gate bootstrapped.
     - drv_excursion_mv in steady state at every corner
     - In the IP no freewheel is built, and the two-level drains go 149 /
       144 / 71 mV past the rails in steady state (ring, tt / slow_cold /
       fast_hot, CI run, extracted). In the kit-device trial (K5) the drains stay within the
       rails at tt and fast_hot (0 mV) and go 329 mV past them at
       slow_cold, where the late comparators let a pulse overlap the
       freewheel's release.
   * - R8
     - A cap-coupled gate cannot switch a 40 degree pulse.
     - high
     - Window from two phases through kit inverters.
     - conduction angle in the study and at tt
     - In the study the window of the plan conducts about 30 degrees at
       full swing and drives the phases rail to rail, but leaves the pairs
       unlocked. The kit-device trial drives its own switches (8 um nmos,
       24 um pmos, about 100 Ohm) from gate logic, and its window measured
       14 ns (35 degrees) at tt, 10.4 ns (26 degrees) at fast_hot and up to
       29 ns at slow_cold before the comparator fix (K2 to K4).
   * - R9
     - In-phase mode near the drain resonance once the gate pole goes.
     - high
     - Cross-coupling cap sized for Ab near 0.6 at 32 MHz.
     - inphase_gain with the cross-coupling in the opened loop
     - The loopgain bench now holds stages 0 and 2 and their
       cross-coupling. The cap raised the in-phase gain with the gate pole
       and left it near 0.83 without it (doc/failures). The gate pole stays.
   * - R10
     - A common bias rolled back by amplitude lets the two-phase mode win.
     - high
     - Roll back pair by pair from a rotating-only signal.
     - ring_two_phase at every corner
     - The IP has no roll-back, since the drain is two-level, and
       ring_two_phase ends in the correct order at every corner. The
       kit-device trial rolls back only while both pairs rotate (an AOI of
       each pair's slicers), and ends the two-phase start in the correct
       order at tt (K5).

Second review of the plan
-------------------------

Cases found by reading the plan, each checked with the shortest run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 22 22 24

   * - #
     - Failing case
     - Fix
     - Test or run
     - What it shows now
   * - S1
     - LVS of the leaves alone would pass a core whose script swaps ph1 and
       ph3 between stages, and the extracted runs would miss the wiring
       between the cells.
     - hyaquad_core becomes the drawn cell, with DRC and LVS on the whole
       core and the ring and trim benches on its extracted netlist.
     - signoff/hyaquad_core.toml (kind analog); signoff/hyaquad.toml on the
       extracted core
     - DRC and LVS pass on the whole core, phase and drain wiring between the
       stages included, and every bench of signoff/hyaquad.toml runs on its
       extracted netlist (signoff run, CI).
   * - S2
     - A counter or probe on a ph pad adds 10 pF to a 13 pF tank and moves
       the frequency and the spacings it measures.
     - fout: slicer 0 buffered by kit inverters, enabled by det_en.
     - detector fout_freq_mhz into 10 pF; the trim bench counts on fout
       loaded with 10.5 pF
     - fout reads 7.000 MHz at every corner, with 2.9 / 6.3 / 1.8 ns edges
       (detector).
   * - S3
     - Spacing under mismatch is judged only at 27 C and 1.2 V, so a drift
       with held codes goes unseen.
     - ``make held`` holds each landed sample's codes at 1.08 V, -20 C and
       at 1.32 V, 85 C and takes the worst spacing.
     - make held (20 samples), outside CI
     - Worst 1.70 degree over 20 samples (sample 5 at 1.08 V and -20 C,
       1.51 degree at 27 C and 1.2 V); no sample moved by more than 0.19
       degree (make held, doc/held.txt, 14 us transients). Not run in CI. The CI
       trim bench, now on 8 us transients, reads 1.78 degree for sample 5
       at 27 C and 1.2 V.
   * - S4
     - The filter's 330 kOhm output into a tester's 30 pF settles in about
       50 us.
     - Single-stage buffer per output into the stated tester load (30 pF
       in parallel with 1 MOhm).
     - detector settle_us with the tester load; detector_buffer phase margin
     - settle_us 2.78 / 3.28 / 2.29 us; phase margin 86.5 / 87.0 / 85.9
       degrees; offset sigma 0.072 to 0.089 degree (detector,
       detector_buffer).

Review of the three-level trial and the drawn core
--------------------------------------------------

Rows R11 to R23 of the plan's review and R24 and R25 of the drawn core's,
with the test or run of each and what it shows now. The pair drive is in the IP as a block with its own bench and
rows; it is not yet wired into the signed-off core, so the rows that need the
ring with the drive stand on the patched copy outside CI or are not yet run,
and signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 18 34

   * - #
     - Finding
     - Fix
     - Test or run
     - What it shows now
   * - R11
     - Window depth as an offset from vdd: the trial's angle followed the
       integrator's RC.
     - Dual-slope window: its edges are ratios of matched currents and caps
       of the half period.
     - timing bench at every corner and its supply and temperature ends;
       swing rows
     - The window is 50.1 to 51.3 degrees (drva) and 45.7 to 47.8 (drvb)
       over the corners and 50.2 to 51.4 (drva) between the ends at tt
       (timing bench, schematic). The swing rows on the signed-off core are
       still the two-level drain's (pending); on the patched copy at tt the
       phases reach 103.9 to 104.8% and -3.9 to -5.0% of vdd (D3).
   * - R12
     - Timing delay sets the frequency.
     - Delay's process spread into the frequency plan, drift under 0.4 ns.
     - timing bench: pair_lag_drift; trim missed at every corner
     - Drift 0.001 / 0.073 / 0.125 ns (tt / slow_cold / fast_hot), met
       for drva; drvb's lag still moves about 0.6 ns and no row judges it.
       The frequency plan is not yet made (pending frequency-plan).
   * - R13
     - Timing-logic power.
     - 20 / 30 uW for the ring at tt / fast_hot.
     - timing bench logic_uw on its own supply
     - 12.2 / 9.4 / 18.7 uW a pair, twice that for the ring: missed
       (pending).
   * - R14
     - Freewheel resistance.
     - Under 100 Ohm at slow_cold over its drain range.
     - timing bench freewheel_worst_ohm
     - 86.6 / 93.8 / 79.1 Ohm, worst of each corner and its ends: met.
       The bootstrap's bottom plate rides on the drains, so its gate sits
       0.9 to 1.1 V above them (fg 1.6 to 1.7 V with the drains near
       0.6 V, ring at tt, D2).
   * - R15
     - en raised again during the shut-down hold.
     - Enable sequence restarts from any point of the hold.
     - ring with en pulses, every corner
     - Not run with the drive (pending three-level-startup). The counts
       are emptied only at rest, so the windows stay armed through the hold.
   * - R16
     - Core area.
     - Coupling caps sized for a path that only starts the ring.
     - area of the analog configuration
     - 164,659 um2 for the signed-off core (two-level). The patched core
       draws to 288,870 um2 with the two blocks, but on the present sources
       its layout fails DRC and LVS (signoff run of hyaquad_core on the
       patched copy, outside CI; not mended). Not yet resized (pending
       core-area).
   * - R17
     - Held codes under mismatch not in CI.
     - Worst three samples held at both ends in CI.
     - trim bench
     - Every run whose spacing after trim is above 1 degree, half the
       row's limit, is held at 1.08 V, -20 C and at 1.32 V, 85 C, and its
       worst spacing is the figure that spacing_mismatch judges. Rather
       than a fixed list of three, the rule follows the design: at tt the
       samples above 1 degree were 4, 19 and 2 (1.72, 1.54 and 1.09
       degrees), the three largest. Held, they gave 1.62 and 1.63 (sample
       4), 1.55 and 1.32 (sample 19), 1.13 and 0.78 degrees (sample 2) at
       the cold and hot ends (trim bench run by hand on each sample's
       extracted netlist, tt). make held still holds all 20.
   * - R18
     - Window polarity in the plan's indices.
     - drv[k] to vdd where ph[k+1] < ph[k+3].
     - ring, ring_two_phase, reverse start
     - The block follows the rule (timing bench: drva's pulse straddles
       the trough of ina - inb, drvb's its peak); the ring ends in the
       correct order from en at tt on the patched copy (D3). Reverse and
       two-phase starts not yet run with the present block.
   * - R19
     - Power budget short.
     - Budget per corner; slower chain; class-AB path off once armed.
     - loss split
     - The patch stops the class-AB path and its bias lines once armed;
       294 uW from vdd at tt (D3). The loss split with the drive is not yet
       run.
   * - R20
     - Slow nodes from rest.
     - Precharge, preset depth, arming by count.
     - ring from en with no .ic
     - The dual-slope window has no slow node: each hold and ramp is
       emptied every period. Arming by count; start-up 1.10 us at tt (D3).
       slow_cold not yet run through (pending three-level-startup).
   * - R21
     - Frequency spread against the bank.
     - Linear timing, the whole chain counted, worst cases first.
     - study; trim at ss with inductors +3% and ff with -3%
     - Study with the kit's figures: the two worst cases are 6.629 and
       7.503 MHz, 13.2% apart against about 7% of bank range (below). Not
       yet solved (pending frequency-plan).
   * - R22
     - Offsets against the depth.
     - Depth as a ratio; inputs sized for the offset.
     - swing and efficiency for each mismatch sample
     - The window's edges are set by a hold near 0.26 V at tt against 1 um
       by 0.5 um comparator inputs (about 7 mV sigma, 3% of an edge). The trim
       bench does not yet print them per sample (pending
       trim-per-sample-swing).
   * - R23
     - Power-up with en tied to the supply.
     - Kick repeated until the ring rotates.
     - power-up with en high, every corner
     - Fails on the present core at slow_cold, so en must rise after the
       supply (datasheet, Pins). Not yet run with the three-level drive.
   * - R24
     - Codes held at the crossed supply and temperature ends, inductors 3% off.
     - Gate lag network on rppd; bias lines as replica loops.
     - trim: frequency_crossed, _inductors_high, _low
     - 6.913 to 7.087 MHz (CI run, extracted). Met.
   * - R25
     - In-phase gain above 1 at the landed codes (ss, code 0000, inductors
       3% high: 1.093 at 1.08 V, 85 C).
     - Lag network with a zero at each gate.
     - trim: inphase_landed, inphase_inductors_ends
     - At most 0.89 (CI run, extracted). Met.

Cost of a CI run
----------------

The clean-clone run of 1c09970 (``.ci/run``, empty HOME) took 1810 s on 8
cores and 11,943 s of CPU (user 11,895 and system 48, from ``times``),
against the 12,000 s that a 2-core machine allows; one small signoff run of
a patched copy shared the machine for part of it. The run of 9b9b9ed, whose
simulations are the same (its changes are to the trim tool's structure and
its tests), took 1763 s and 12,352 s of CPU on an otherwise idle machine:
the same work varies by about 3%, and the budget is missed.

By the timestamps of that run's decks and logs, the trim bench's 20
samples took 3,090 s in characterisation, 1,485 s in verify runs and
1,044 s in the held runs of the seven samples above 1 degree; the
detector bench's 20 samples 2,075 s; the planted faults 1,080 s (712 s of
it the model bench run again for bank_bits_swapped); the timing bench
392 s. Two cuts were tried and not kept, because they moved judged
figures:

* Verify and held runs of the samples ending at 6.1 us, like the
  characterisation (about 360 s): read on the same records cut short, the
  worst spacing moved by up to 0.16 degree and sample 13 fell under the
  1 degree that sends a sample to the held runs.
* The model bench's first chain run at 4.5 us instead of 7 (about 210 s):
  freq_err_pct at slow_cold rose from 0.08 to 0.37%.

The trim bench at tt, the nominal part and its 20 mismatch samples, takes
about half of it: 5,803 s of CPU in a separate ``signoff sim
signoff/hyaquad.toml trim --corner tt``. The detector costs about 13 s of CPU
per simulated microsecond on its own, in its bench and in the trim's
characterisation runs, where it rides on the ring. What has been cut so far
without dropping a sample, a corner or a row:

* The detector bench is one run of 9.2 us instead of two of 6.4 us. ph1
  moves 10 degrees later at 5.44 us, which still leaves the 4 us settling
  bound ahead of the final window, and tools/detector.py splits the run
  there. The readings after the shift must pass the same settling test as
  the first ones, or the bench fails. The maximum step is 2 ns; loosening
  the step control instead moved the offsets too much (trtol 20: 0.013
  degree; trtol 50: 0.055; chgtol 1e-13: 0.13), so it was not used.
* The trim bench raises en at 0.1 us and reads every figure from the last
  10 cycles. Its verify and held runs end at 7.1 us and its
  characterisation at 6.1 us. When the runs were first cut from 8 us to
  6.3 us (en then at 0.3 us, first drawn core), the detector spacings of
  the tt corner and 20 samples moved 0.009 degree at most, the frequency
  0.006% and the stage delays 0.15%; moving en and the ends 0.2 us earlier
  keeps the same time after en.
* tools/lump.py joins the segments of a resistor drawn in series, which
  takes the reduced netlist from 587 devices to 281.
* ring_two_phase runs 5 us. At every corner each 20-cycle window that ends
  after 3.5 us is already in the correct order (ring_two_phase on the core
  with the replica-loop bias, extracted, outside CI).

The loopgain deck at the landed codes adds 15 AC runs of a few seconds
each. A transient whose step collapses ("timestep too small") is run once
more with its step held under 1 ns, and the trim bench notes it; in this CI
run none was.

How settled the judged cycles are was checked on the spacing of 5-cycle
windows every 0.5 us. At tt (verify runs, the corner and 20 samples) the
spacings move under 0.05 degree in 0.5 us from 5.5 us after en on. At
slow_cold (process at 27 C and 1.2 V for verify, 1.08 V and -20 C for held)
they still move 0.08 to 0.11 degree in 0.5 us at the end of the run, toward
90 degrees, so the held spacing at slow_cold is a little pessimistic.
The 8 us runs of 20 cycles judged a window that started 1.4 us earlier and
so were less settled than these.

Crossings
---------

The shortest benches were run once outside CI at the crossings of the
specification's ranges that pit the passives against the transistors
(``make crossings``, study/crossings.toml, extracted core, detector on the
schematic). The crossings of supply and temperature alone are rows in CI: the
trim bench holds the landed codes of each process at 1.08 V, 85 C and at
1.32 V, -20 C (frequency_crossed), and trims the ss process with all four
inductors 3% high and the ff process with all four 3% low
(frequency_inductors_high and _low).

.. list-table::
   :header-rows: 1

   * - crossing
     - quad_gain
     - inphase_gain
     - bias start-up (us)
     - ring order
     - startup (us)
     - freq at 1000 (MHz)
     - efficiency
   * - ss, -20 C, 1.08 V, res and cap bcs
     - 2.66
     - 1.003
     - 0.82
     - 1
     - 1.02
     - 7.16
     - 47.8%
   * - ff, 85 C, 1.08 V, bcs
     - 2.35
     - 0.88
     - 0.86
     - 1
     - 0.86
     - 7.20
     - 42.6%
   * - ff, 85 C, 1.32 V, res and cap wcs
     - 1.84
     - 0.58
     - 1.47
     - 1
     - 1.71
     - 6.50
     - 44.6%
   * - ss, -20 C, 1.32 V, wcs
     - 2.08
     - 0.66
     - 1.90
     - 1
     - 2.00
     - 6.73
     - 48.5%

The ring starts and runs in order at every crossing. Three figures miss
there. The in-phase gain at code 1000 reaches 1.003 at ss, -20 C, 1.08 V with
bcs passives, where the bias lines rest the stages highest and the bcs tilt
resistors lift them further (a part there would land on a code above 1000,
with more bank capacitance; that was not run); the quadrature gain falls to 1.84 at ff,
85 C, 1.32 V with wcs passives, where they rest lowest; and at 1.32 V the
lines take 1.47 and 1.90 us to settle, against the 1 us that bias_startup
holds at the corners. All three follow from the supply slope of the rest
current that holds the frequency, and they stand in signoff/pending
(crossings). At the landed codes, the quadrature gain also falls under 2 at
1.32 V, -20 C: 1.93 for the tt part and 1.81 for the ff part (trim bench
notes, CI run), against 2.19 and 2.02 at their corners. The detector holds
no part of the core and its bench was not rerun: in the earlier run it
stopped with "timestep too small" in one of its 20 mismatch samples at ss,
-20 C, 1.32 V (sample 8), and its offsets sigma was 0.33 degree at most at
the other crossings.

Schematic against extracted
---------------------------

Every difference of more than 1% between the schematic and the extracted core
on the present sources, with its cause. Extracted figures come from the CI run
(signoff run signoff/hyaquad.toml on the reduced extraction, and
signoff/hyaquad_core.toml for the bank); schematic figures from ``signoff sim
signoff/hyaquad.toml ring ring_two_phase ring_shutdown loopgain bias
--schematic`` on the same sources, outside CI. The trimmed rows are not
compared here: the fixed tuning cap is sized for the drawn wiring, so the
schematic rings 3.6 to 4.3% fast and its bank would clip at 1111.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 38

   * - figure (bench)
     - schematic, tt / slow_cold / fast_hot
     - extracted, tt / slow_cold / fast_hot
     - cause
   * - ring frequency at code 1000 (ring)
     - 7.263 / 7.048 / 7.266 MHz
     - 6.984 / 6.745 / 7.004 MHz (-3.8 / -4.3 / -3.6%)
     - Two parts. The drawn wiring adds 0.54 to 0.56 pF to each phase (ph0
       537 fF, ph1 to ph3 555 to 558 fF): mostly to vss from the phase's
       shielded track in the shared channel and its spine, and the rest to
       vdd, the bank's bottom-plate nets, the clamp gate and the neighbouring
       phase. The node at the quadrature point grows from 12.37 to 13.12 pF
       at tt and the LC resonance falls 2.9%, from 7.879 to 7.648 MHz
       (loopgain). The rest is the stage: the gate nodes carry about 40 fF
       (gn) and 53 fF (gp) of wiring, which adds lag, and the ring falls
       from 0.922 to 0.913 of the LC resonance.
   * - quadrature gain and its frequency (loopgain)
     - 2.25 at 7.90 MHz / 2.47 at 7.31 / 2.11 at 8.65
     - 2.19 at 7.27 MHz / 2.41 at 6.74 / 2.06 at 7.95 (-2.7 / -2.4 / -2.6%)
     - The same gate wiring: the added lag puts the 90-degree point lower,
       where the tank's impedance is smaller, and the wiring of gn to vss
       takes a part of the coupled swing.
   * - in-phase gain (loopgain)
     - 0.78 / 0.78 / 0.82
     - 0.76 / 0.76 / 0.80 (-2.6 / -2.4 / -2.2%)
     - The same gate wiring on the gate network; a gain, not a loss, for the
       row.
   * - supply power at code 1000 (ring)
     - 677 / 586 / 816 uW
     - 716 / 621 / 850 uW (+5.7 / +6.0 / +4.2%)
     - The tank carries 6% more capacitance at nearly the same swing, so its
       reactive current, and the loss that it drives in the inductors and
       the drivers, rise; the bias lines are the same in both. Efficiency
       moves less than 1% of its figure (46.4 / 49.2 / 43.5% against 46.0 /
       49.0 / 43.3%). Not split further.
   * - start-up from en (ring)
     - 1.10 / 1.81 / 0.78 us
     - 1.36 / 1.94 / 0.87 us (+24 / +7 / +12%)
     - Not split into its causes: the quadrature gain is 3% lower, and the
       delay line that fires the preset (hold_rc) carries wiring to fast.
   * - drain excursion at shut-down (ring_shutdown)
     - 22 / 25 / 70 mV
     - 118 / 34 / 26 mV
     - The shut-down races en's falling edge against hold, and both carry
       a few hundred fF of wiring; the figure also depends on where in the
       period en falls. Before the pmos was held off by holdb the extracted
       figure was 714 mV at tt (doc/failures/shutdown-hold-gap.md); what is
       left is within the 300 mV limit and was not split further.
   * - steady-state drain excursion (ring)
     - 152 / 133 / 91 mV
     - 122 / 95 / 77 mV (-20 / -29 / -15%)
     - Not split into its causes. Each drain carries 71 to 82 fF of wiring
       against the drain's own junctions, which slows its edges.
   * - bias start-up (bias)
     - 0.81 / 0.71 / 0.88 us
     - 0.88 / 0.87 / 0.77 us (+9 / +23 / -12%)
     - vbn and vbp carry a few hundred fF of wiring on top of their four
       gates, and the kick node about 40 fF; the fast settle's edges, which
       end the bench's window, move with the delay line's wiring. Not split
       further.
   * - bank bit weights (bank)
     - +0.2 / +0.4 / +0.6% (bits 1, 2, 3, tt)
     - +4.1 / +3.4 / +4.3% (tt)
     - bit 0's bottom-plate net carries 43 fF of wiring, the most against its
       unit, so while off it keeps the largest share of its unit and its
       step is the smallest. The LSB itself is 150.0 fF on the schematic and
       148.8 fF extracted at tt.

Model against the transistors
-----------------------------

The model bench (tools/model_bench.py) takes each stage's driver delay and
large-signal node from the ring opened at ph1 and held by a source with the
ring's own shape, and the bank steps from an AC run, then compares the model
at code 1000 with a transistor ring of its own (model bench, CI run,
extracted core, tt / slow_cold / fast_hot).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - figure
     - model
     - transistor ring
     - note
   * - frequency
     - 6.9962 / 6.7687 / 7.0219 MHz
     - 6.9851 / 6.7631 / 7.0037 MHz
     - freq_err_pct 0.16 / 0.08 / 0.26 against 1
   * - efficiency
     - 47.3 / 50.5 / 45.0%
     - 46.0 / 49.0 / 43.3%
     - the clamps' share returned to the rails is estimated from their levels
   * - supply power
     - 698 / 609 / 822 uW
     - 716 / 621 / 850 uW
     -
   * - highest level of a phase
     - 118.6 / 123.5 / 114.6% of vdd
     - 118.7 / 123.4 / 114.7%
     -
   * - lowest level of a phase
     - -21.1 / -25.9 / -18.6% of vdd
     - -21.0 / -25.5 / -18.6%
     -
   * - start-up from en
     - 1.34 / 2.00 / 0.86 us
     - 1.36 / 1.94 / 0.87 us
     - the model takes the preset's delay from the opened ring and grows
       with the tank's 2C/G

Two things are known to be short in the model. Opened at ph1, the stages
read a driver delay about 0.06 ns shorter than in the closed ring (3.30 to
3.36 ns against 3.36 to 3.42 ns at tt, fundamentals of a ring bench run on
an earlier drawn core with the plain gate pole, extracted; not rerun on the
present one), which would be most of the model's 0.16% at tt. On the
mismatch samples the model's step of one LSB on its own spacing is about 25%
larger than the transistors' (sample 2 at tt: +1.07 against +0.86 degree
for two LSB on bank 2), because the bank steps come from a small-signal AC
run with the ring off. The tester's sequence iterates on the model's
readings, so this error, and the difference of up to 0.8 degree between the
rising-edge spacings of the row and the detector's two-edge average, are
what separate the model's landing (within 0.5 degree) from the verifying
run's (up to 1.54 degree, sample 19).

