Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and with small numerical models and reported eleven faults,
R1 to R11. The plan was fixed as the Fix column says, and no requirement was eased. Each finding has a
bench or run that must show the fault absent in the finished design. The figures below come from the
first transistor cut on the schematic netlists, from ``make review`` (``bench/review.sh``, each bench
through ``signoff sim signoff/crossldo.toml``) and from ``signoff run signoff/crossldo.toml``, both on
commit 8b40d80 with the bench corrections that followed it. A finding whose figure misses its target
is open.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 22 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - First-cut figures and status
   * - R1
     - high
     - 0 to 50 mA at every corner: the droop of the 50 mA/us ramp into 100 pF reaches 150 mV at 24.5 ns
       and 200 mV at 28 ns, so a fast path that answers 30 ns after a 20 mV error gives 200 to 360 mV.
     - Budget from the edge start: 1.2 mA of pass current within 24 ns, 150 uA into PG within 15 ns.
       cap_cmim across the divider's upper leg. Divider at 40 uA. Gate 12 to 15 pF.
     - Bench load_step at tt, slow_cold, slow_hot prints pass_1m2_ns (VIN current 1.2 mA above its
       idle value). Bench fast_path: a 10 mV step at FB into the real pass gate, every corner.
     - Open. 1.2 mA after 35.4 ns at tt, 33.7 ns at slow_cold, 38.9 ns at slow_hot (24 ns budget).
       fast_path never reaches 150 uA after 10 mV (peak 13 uA at tt, 7.6 to 17.8 uA over the corners).
       Undershoot 245 mV at tt, 219 mV at slow_cold, 335 mV at slow_hot. Pass gate 10.0 pF at
       slow_hot, 10.9 pF at tt (bench pass_gate), below the 12 to 15 pF estimate.
   * - R2
     - high
     - 50 mA at tt and the fast corners: a fast-path Gm of 1.2 to 1.5 mS at rest puts the crossover at
       25 to 40 MHz, beyond the gain stage's pole, with -25 to +19 deg of margin.
     - Transconductor idling at 2 uA with a dead band, Gm at rest at most 0.1 mS referred to FB.
       Crossover at 50 mA budgeted at 10 MHz or less.
     - Bench loop at 0, 1 and 50 mA at every corner, crossover printed beside the margin. Bench
       load_step_small, 45 to 50 mA, for ringing.
     - Met. Crossover at 50 mA 216 kHz at tt, 297 kHz at fast_cold, 213 kHz at fast_hot, margin 72.6
       to 83.2 deg at 50 mA and 62.4 deg or more everywhere. Fast-path Gm at rest 0.9 to 9.7 uS
       (fast_path). The 45 to 50 mA step rings neither at tt nor at fast_hot: 18.7 and 27.6 mV,
       back in 1.3 and 1.5 us. A dead band of 1.15 instead of 1.3 had cut the margin at fast_cold,
       0 mA, to 18 deg.
   * - R3
     - high
     - slow_cold 1.5 V: the coupling carries the gain stage's start-up step onto the transconductor,
       and a saturated gain stage charges it after a 50 to 0 mA edge, so PG is driven the wrong way
       for microseconds.
     - Swing clamp on the gain stage's output, coupling time constant from a written residue budget,
       restore switch until the gain stage has settled after EN.
     - Bench load_step_after_startup (step 2 us after the slowest start-up) and bench load_train
       (0, 50, 0, 50 mA with 3 us dwell), at slow_cold and fast_hot.
     - Partly met. After start-up the step matches the lone step (undershoot 244 mV at tt, 193 mV at
       slow_cold, 280 mV at fast_hot). Train, second rising edge: 203 mV at tt, 190 mV at slow_cold,
       254 mV at fast_hot, against the 200 mV row. The coupling is 1 us and the restore lasts about
       8 us. The swing clamp is still only a 1 uA current into each output, so this stays open.
   * - R4
     - medium
     - slow_cold, 50 to 0 mA: with 10 uA in the divider the overshoot takes 3 us to reach the band,
       then VOUT dips 25 to 30 mV below 1.2 V.
     - Divider at 30 kohm (40 uA at tt). Recovery budgeted at 2.4 us.
     - Bench load_step at slow_cold prints overshoot height and time, recovery, and the dip below the
       band after the peak.
     - Open. slow_cold: 188 mV at 1.20 us after the edge start, recovery 7.1 us, no dip on nominal
       devices; over 10 mismatch samples the dip reaches 47.9 mV. At tt recovery is 6.2 us: PG rings
       at about 2 MHz after the falling edge.
   * - R5
     - medium
     - slow_cold 1.5 V: the two output devices need 1.6 to 1.75 V together, so joining their gates
       near rest leaves both off. 2.0 V: joining near mid-supply shoots through.
     - The adaptive switch conducts only when the first stage has left its rest by about a threshold,
       so the joined gates sit near a rail.
     - Bench error_amp_step: +-100 mV steps at FB into the pass gate at slow_cold, fast_cold,
       fast_hot (and tt), PG slew both ways and peak VIN current.
     - Met for shoot-through, open for slew. PG slews up/down at 1.75/0.57 V/us (tt), 1.68/0.79
       (slow_cold), 0.40/0.38 (slow_hot), 4.77/0.70 (fast_cold), 0.65/0.30 (fast_hot); the peak VIN
       current is 24 to 133 uA. The first switch joined the gates to a node one PMOS threshold below
       VIN, which at slow_cold held the pull-down off and hung start-up; it now lifts them toward VIN
       through 1 uA sources.
   * - R6
     - medium
     - fast_hot 2.0 V at 0 mA: the pass device leaks 80 to 200 uA at 0.35 V of source-gate voltage,
       so a PG top of VIN - 0.35 V lets VOUT rise.
     - PG reaches VIN - 0.25 V at fast_hot with the pull-ups saturated.
     - Bench load_step at fast_hot prints VIN - PG at 0 mA (pg_headroom_v); bench loop at 0 mA.
     - Met. VIN - PG = 0.280 V at fast_hot and 0 mA with VOUT settled at 1.206 V; 0.48 V at tt.
       Loop at fast_hot, 0 mA: 65.9 deg, 83.3 dB.
   * - R7
     - medium
     - slow_cold with mismatch: a linear window of +-10 mV against 4 mV sigma of resting input leaves
       about 1% of parts with a saturated gain stage.
     - The gain stage's rest point does not depend on offset: cross-coupling closed through cap_cmim,
       rhigh from each gate to its own drain.
     - Bench gain_stage_offset over 10 mismatch samples at slow_cold; bench load_step at slow_cold
       over the same 10 samples.
     - Met where measured. Rest-point offset 0.02 to 1.3 mV against a window of 15 mV or more; in 2 of
       the 10 samples the bench found no edge of the window inside its ramp (gs_linear_mv not printed),
       which is a bench limit, listed as a miss. The 10-sample load step at slow_cold gives undershoot
       161 to 250 mV and settled error 7.9 to 98 mV, the latter from the divider and amplifier
       mismatch (see the output_error row).
   * - R8
     - medium
     - tt and slow_hot: at 12 uA the gain stage reaches only 12 to 23 MHz at a gain of 12.
     - 30 uA for the gain stage, gain 6 to 8 at 40 MHz, divider capacitor for a feedback factor near 1.
     - Bench gain_stage_ac loaded by the coupling and transconductor at tt, slow_cold, slow_hot (and
       the fast corners).
     - Open. Gain 5.29 at 37.5 MHz (tt), 5.54 at 39.1 MHz (slow_cold), 5.38 at 29.2 MHz (slow_hot),
       5.05 at 46.7 MHz (fast_cold), 4.74 at 37.8 MHz (fast_hot). Not yet run after extraction.
   * - R9
     - medium
     - Any corner: timing start-up or recovery to the first entry into the band passes a start-up that
       overshoots, one that rings and one that collapses.
     - Time to the last entry into the 1% band around the DC value; at least 10 us after each edge
       and 40 us after a start; a waveform that leaves the band again or ends outside fails.
     - tests/test_measure_load_step.py and tests/test_measure_startup.py on synthetic waveforms.
     - Met. The overshooting start-up gives the late time, ringing gives the last entry, and a
       collapse after settling fails (pytest, 105 tests in all pass).
   * - R10
     - medium
     - One CI run: about 60 whole-regulator transients at up to 3 minutes each fill 23 minutes of 8
       cores.
     - Load step within 1 minute at tt, at most 16 pass units, accuracy as a slow sweep.
     - CI prints each sign-off run's wall time and the load step's at tt.
     - Met. Load step at tt 18 s in one ngspice thread; the whole ``signoff run`` 66 s on 8 cores.
   * - R11
     - low
     - slow_cold with mismatch: 10 samples reach only about 1.5 sigma, so a ratio of 0.85 latches on
       0.7% of dies yet passes no_latch 93% of the time.
     - Loads sized for a ratio product below 0.72 at 3 sigma, by calculation from the kit's matching
       data.
     - Bench latch prints the ratio product of each sample beside its hysteresis.
     - Met for the ratio, open for the row. Nominal product 0.5625, calculated 0.68 at 3 sigma (in
       the gain stage's device table); 10 samples at each corner give 0.51 to 0.61. The hysteresis at
       the 2 us sweep is 18 to 23 mV at every corner. At 4 us it shrinks to 17 to 19 mV (tt), 18 to
       20 (slow_hot), 15 to 16 (fast_cold) and 10 to 11 mV (fast_hot), the mark of the 160 kHz
       coupling corner's own response, but at slow_cold it grows to 22 to 24 mV, so a latched part
       cannot be ruled out there. The no_latch row is unmet.
