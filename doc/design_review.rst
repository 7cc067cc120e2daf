Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and with small numerical models and reported eleven faults,
R1 to R11. The plan was fixed as the Fix column says, and no requirement was eased. Each finding has a
bench or run that must show the fault absent in the finished design. The figures below come from the
first transistor cut on the schematic netlists, from ``make review`` (``bench/review.sh``, each bench
through ``signoff sim signoff/crossldo.toml``) and from ``signoff run signoff/crossldo.toml``, both run on
2026-12-24 on commit 6c3ba9e (the circuits last changed in dbc118a). A finding whose figure misses
its target is open.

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
     - Open. 1.2 mA after 35.9 ns at tt, 34.2 ns at slow_cold, 39.1 ns at slow_hot (24 ns budget).
       fast_path never reaches 150 uA after 10 mV (peak 8.8 uA at tt, 5.9 to 11.2 uA over the corners).
       Undershoot 281 mV at tt, 252 mV at slow_cold, 363 mV at slow_hot. Pass gate 10.0 pF at
       slow_hot, 10.9 pF at tt (bench pass_gate), below the 12 to 15 pF estimate.
   * - R2
     - high
     - 50 mA at tt and the fast corners: a fast-path Gm of 1.2 to 1.5 mS at rest puts the crossover at
       25 to 40 MHz, beyond the gain stage's pole, with -25 to +19 deg of margin.
     - Transconductor idling at 2 uA with a dead band, Gm at rest at most 0.1 mS referred to FB.
       Crossover at 50 mA budgeted at 10 MHz or less.
     - Bench loop at 0, 1 and 50 mA at every corner, crossover printed beside the margin. Bench
       load_step_small, 45 to 50 mA, for ringing.
     - Met. Crossover at 50 mA 212 kHz at tt, 288 kHz at fast_cold, 211 kHz at fast_hot, margin 69.6
       to 82.0 deg at 50 mA and 60.1 deg or more everywhere. Fast-path Gm at rest 0.05 to 0.53 uS
       (fast_path). The 45 to 50 mA step rings neither at tt nor at fast_hot: 17.7 and 23.9 mV, back
       in 1.2 and 1.4 us. A dead band of 1.15 instead of 1.3 had cut the margin at fast_cold, 0 mA, to
       18 deg.
   * - R3
     - high
     - slow_cold 1.5 V: the coupling carries the gain stage's start-up step onto the transconductor,
       and a saturated gain stage charges it after a 50 to 0 mA edge, so PG is driven the wrong way
       for microseconds.
     - Swing clamp on the gain stage's output, coupling time constant from a written residue budget,
       restore switch until the gain stage has settled after EN.
     - Bench load_step_after_startup (step 2 us after the slowest start-up) and bench load_train
       (0, 50, 0, 50 mA with 3 us dwell), at slow_cold and fast_hot.
     - Met for the nominal devices, open under mismatch. After start-up the step matches the lone step
       (undershoot 280 mV at tt, 251 mV at slow_cold, 323 mV at fast_hot, against 281, 252 and 320 mV).
       Train, second rising edge: 257 mV at tt, 257 mV at slow_cold, 318 mV at fast_hot. The coupling
       is 1 us, the restore lasts about 8 us, and NMOS followers clamp the gain stage's low side. Over
       10 mismatch samples at slow_cold the unequal swing of the two outputs leaves a residue on the
       coupling that keeps one sample in a limit cycle at 0 mA (see R4 and ``doc/failures.rst``).
   * - R4
     - medium
     - slow_cold, 50 to 0 mA: with 10 uA in the divider the overshoot takes 3 us to reach the band,
       then VOUT dips 25 to 30 mV below 1.2 V.
     - Divider at 30 kohm (40 uA at tt). Recovery budgeted at 2.4 us.
     - Bench load_step at slow_cold prints overshoot height and time, recovery, and the dip below the
       band after the peak.
     - Open. slow_cold: 159 mV at 1.23 us after the edge start, recovery 6.5 us, and VOUT dips 127 mV
       below the band after the peak on nominal devices (71 to 127 mV at the other corners). Over 10
       mismatch samples the dip is 98 to 136 mV; 8 samples recover in 4.0 to 12.0 us and 2 do not
       settle within 12 us, one of them in a limit cycle of about 670 kHz between 1.10 and 1.28 V.
   * - R5
     - medium
     - slow_cold 1.5 V: the two output devices need 1.6 to 1.75 V together, so joining their gates
       near rest leaves both off. 2.0 V: joining near mid-supply shoots through.
     - The adaptive switch conducts only when the first stage has left its rest by about a threshold,
       so the joined gates sit near a rail.
     - Bench error_amp_step: +-100 mV steps at FB into the pass gate at slow_cold, fast_cold,
       fast_hot (and tt), PG slew both ways and peak VIN current.
     - Met for shoot-through, open for slew. PG slews up/down at 2.07/0.60 V/us (tt), 2.18/0.45
       (slow_cold), 1.09/0.61 (slow_hot), 3.58/0.54 (fast_cold), 1.67/0.72 (fast_hot); the peak VIN
       current is 59 to 131 uA. The first switch joined the gates to a node one PMOS threshold below
       VIN, which at slow_cold held the pull-down off and hung start-up; it now lifts them toward VIN
       through 1 uA sources.
   * - R6
     - medium
     - fast_hot 2.0 V at 0 mA: the pass device leaks 80 to 200 uA at 0.35 V of source-gate voltage,
       so a PG top of VIN - 0.35 V lets VOUT rise.
     - PG reaches VIN - 0.25 V at fast_hot with the pull-ups saturated.
     - Bench load_step at fast_hot prints VIN - PG at 0 mA (pg_headroom_v); bench loop at 0 mA.
     - Met. VIN - PG = 0.283 V at fast_hot and 0 mA with VOUT settled 3.6 mV high; 0.484 V at tt.
       Loop at fast_hot, 0 mA: 63.3 deg, 83.0 dB.
   * - R7
     - medium
     - slow_cold with mismatch: a linear window of +-10 mV against 4 mV sigma of resting input leaves
       about 1% of parts with a saturated gain stage.
     - The gain stage's rest point does not depend on offset: cross-coupling closed through cap_cmim,
       rhigh from each gate to its own drain.
     - Bench gain_stage_offset over 10 mismatch samples at slow_cold; bench load_step at slow_cold
       over the same 10 samples.
     - Met where measured. Rest-point offset 0.005 to 1.15 mV against a linear window of 42 to 55 mV
       (all 10 samples). The 10-sample load step at slow_cold gives undershoot 248 to 257 mV and
       settled error 0.7 to 73.7 mV, the latter from the divider and amplifier mismatch (see the
       output_error row); its recovery is under R4.
   * - R8
     - medium
     - tt and slow_hot: at 12 uA the gain stage reaches only 12 to 23 MHz at a gain of 12.
     - 30 uA for the gain stage, gain 6 to 8 at 40 MHz, divider capacitor for a feedback factor near 1.
     - Bench gain_stage_ac loaded by the coupling and transconductor at tt, slow_cold, slow_hot (and
       the fast corners).
     - Open. Gain 4.79 at 31.5 MHz (tt), 6.90 at 24.8 MHz (slow_cold), 5.87 at 20.6 MHz (slow_hot),
       4.58 at 38.2 MHz (fast_cold), 4.76 at 27.3 MHz (fast_hot). On the drawn gain stage
       (``make review`` on commit cf30bc3): 4.35 at 21.1 MHz (tt), 6.19 at 16.5 MHz (slow_cold), 5.17 at
       14.0 MHz (slow_hot), 4.17 at 25.9 MHz (fast_cold), 4.26 at 17.8 MHz (fast_hot).
   * - R9
     - medium
     - Any corner: timing start-up or recovery to the first entry into the band passes a start-up that
       overshoots, one that rings and one that collapses.
     - Time to the last entry into the 1% band around the DC value; at least 10 us after each edge
       and 40 us after a start; a waveform that leaves the band again or ends outside fails.
     - tests/test_measure_load_step.py and tests/test_measure_startup.py on synthetic waveforms.
     - Met. The overshooting start-up gives the late time, ringing gives the last entry, and a
       collapse after settling fails (pytest, 100 tests in all pass).
   * - R10
     - medium
     - One CI run: about 60 whole-regulator transients at up to 3 minutes each fill 23 minutes of 8
       cores.
     - Load step within 1 minute at tt, at most 16 pass units, accuracy as a slow sweep.
     - CI prints each sign-off run's wall time and the load step's at tt.
     - Met. Load step at tt 23 s in one ngspice thread (``make bench-time``); the whole ``signoff run``
       79 s on 8 cores.
   * - R11
     - low
     - slow_cold with mismatch: 10 samples reach only about 1.5 sigma, so a ratio of 0.85 latches on
       0.7% of dies yet passes no_latch 93% of the time.
     - Loads sized for a ratio product below 0.72 at 3 sigma, by calculation from the kit's matching
       data.
     - Bench latch prints the ratio product of each sample beside its hysteresis.
     - Met. Nominal product 0.5625, calculated 0.68 at 3 sigma (Circuit description, Gain stage); 10
       samples at each corner give 0.51 to 0.61. The hysteresis at the 2 us sweep is 0.19 to 0.49 mV
       over the 50 samples, and 0.09 to 0.26 mV at the 4 us sweep; no sample latches. The gates of the
       cross-coupled pair return through MOS pseudo-resistors with a corner near 100 Hz.

Review of the first cut
-----------------------

The first transistor cut was reviewed as built, and the plan was changed (R12 to R30). The rework of
the fast path and the main path below was built on load-step transients at the five corners; it was
not put before a separate reviewer before it was built, and that review is still to be held. The
figures in the last column come from ``signoff run signoff/crossldo.toml`` on commit 6686463 and from
``make review`` (``bench/review.sh``) started on commit cf30bc3, both on 2026-12-24 with the gain
stage extracted from its layout and the other cells as schematics, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 22 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Figures and status
   * - R12
     - high
     - tt, 0 to 50 mA: the transconductor's remainder climbs on a 2 to 4 uA tail, 1.2 mA of pass current at 36 ns, 281 mV.
     - Tail grows from the signal, remainder nodes sized for speed.
     - load_step pass_1m2_ns at every corner; fast_path drive against FB error.
     - Open. Figures from ``make review`` on commit a8f7dc2 unless marked. pass_1m2_ns 30.2 to 37.4 ns over the corners; undershoot 206.4 mV at tt, 144.6 and 161.7 mV cold, 276.0 and 293.8 mV hot (signoff run on commit a7370ba). fast_path prints the drive into PG against the FB error beside the study's curve: for a 50 mV step 110 uA at tt, 491 uA at slow_cold, 67 uA at slow_hot, 219 uA at fast_cold and 2.5 uA at fast_hot, against 488 uA in the study. The dead band is a current ratio in weak inversion, so it widens with temperature.
   * - R13
     - high
     - tt and slow_hot, 50 to 0 mA: pull-down and pull-up fire in turn for 3 to 9 us.
     - Fire only in the direction of the error; PG top held where the pass device still conducts.
     - load_step and load_train firing counts each way, PG top, ripple 10 us after each edge.
     - Partly met (``make review`` on commit a8f7dc2). After the 50 to 0 mA edge the fast path fires only toward the error at every corner (load_step and load_train, 0 to 3 firings toward, none back). After the 0 to 50 mA edge it fires back once at slow_cold in load_step (108 uA peak) and twice on each rising edge of load_train. PG tops 0.17 to 0.25 V above its 0 mA level after the falling edge (1.49 V against 1.29 V at tt), where it was 0.25 to 0.38 V before MSTOPFAST. The ripple 10 us after each edge is 0.22 mV or less in load_step and load_train at every corner.
   * - R14
     - high
     - The loop bench shows only the main path; the fast path's stability is never shown.
     - Judged on transients; G and N printed as a diagnostic.
     - load_step and load_train firing counts; loop_fast.
     - Partly met. The transients settle at every corner with the nominal devices (ripple above). loop_fast (G with the loop broken at the transconductor's inputs, N from a growing sine at G's -180 deg frequency) gives a peak N G of 0.237 at slow_cold and 0 mA and 0.051 or less elsewhere (``make review`` on commit a8f7dc2; 0.167 and 0.035 on commit cf30bc3); unity is not reached at any corner or load. The break is at the cell's input ports, so the coupling network is in N.
   * - R15
     - high
     - slow_cold 1.5 V: the gain stage's swing-clamp bias collapses to VIN.
     - 0.2 V of headroom at slow_cold.
     - Operating-point print of CLAMP_BIAS and clamp currents.
     - Open. Not changed. A follower floor at the outputs' rest level needs two NMOS gate-source drops, about 1.5 V at slow_cold, so a shift level with 0.2 V of headroom there cannot keep the clamp level; a lower floor changes the fast path at tt, where the clamp conducts 0.54 uA at rest. Over 10 mismatch samples at slow_cold, gain_stage_offset found no output step in 2 samples on the drawn gain stage.
   * - R16
     - medium
     - slow_cold 1.5 V: the transconductor's input common mode tracks rhigh, 84 mV across the tail.
     - Common mode from a device tracking the PMOS threshold, 0.2 V across the tail.
     - Operating-point print of VIN minus CS.
     - Met. transconductor_rest prints VIN minus CS on the extracted transconductor: 0.333 V at slow_cold, 0.31 to 0.41 V over the corners (row tail_headroom of signoff/transconductor.toml, at least 0.2 V).
   * - R17
     - medium
     - tt, 20 samples: the untrimmed error was printed as a magnitude; one sample 24.8 mV off.
     - Signed error at 0 and 50 mA; larger divider units; find the systematic offset.
     - accuracy with 20 samples, signed.
     - Partly met. accuracy prints the signed error at 0 and 50 mA. The divider units are now 8 um by 57 um (half the ratio mismatch of the 4 um units). The 1.61 mV of systematic offset at FB (tt) comes from the output stage: at rest the pull-up and pull-down balance only with DRAIN_REF 11 mV above DRAIN_FB, and the first stage's gain of about 7 refers that to 1.6 mV. A 28 um pull-down instead of 32 um takes it to 0.1 mV at tt, 1.2 mV at slow_cold and 0.2 mV at fast_hot in a DC run, but it is not built. Tried in the load step on commit b75ae58 (the decks of ``signoff sim`` rerun with the width changed in a copy of the netlist): 28 um sets VOUT 1.2 mV high at tt in place of 5.3 mV, but the overshoot at slow_hot reaches 221.8 mV and recovery at fast_hot 4.8 us; 30 um gives 219.1 mV and 5.6 us. The boost-up bursts (doc/failures.rst) move with the output stage's balance, so the offset stays until they are gone. Over 20 samples at tt VOUT lies within 1.195 to 1.211 V at 50 mA and 1.196 to 1.212 V at 0 mA (signoff sim accuracy on commit c29226d), once ngspice's transient operating point was given 60 us; before, the sweep had landed on states from 1.123 to 1.237 V at 0 mA (doc/failures.rst).
   * - R18
     - medium
     - The settling time accepted a waveform that only passes through the band.
     - The band must hold over a final stretch.
     - pytest case with a constant ring ending on the DC value.
     - Met. The band must hold over the last 2 us of each window; the ring case fails as it must (tests/test_measure_waveform.py).
   * - R19
     - medium
     - Leaf schematics were grids typed out from Python tables.
     - The .sch files are the one source, drawn with wires.
     - Netlist of each redrawn cell equal to the previous one device for device.
     - Met. Bias, error amplifier, gain stage and baseline amplifier were redrawn and compared device for device with commit 95b3611 (all matched) before their circuits changed; the reworked transconductor was drawn from the start; draw.py and the tables are gone.
   * - R20
     - low
     - no_latch ran its samples at tt only.
     - The locked row runs at five corners.
     - signoff run, no_latch: 50 runs.
     - Met on the drawn gain stage. 0.41 to 0.9997 mV over the 50 runs (limit 1 mV), 0.18 to 0.46 mV at the slower sweep, so no sample latches; the margin at slow_hot is 0.3 uV.
   * - R21
     - high
     - A fast path that is off or fully on fires 39 to 69 times after the falling edge.
     - Proportional drive.
     - fast_path swept in error; firing count.
     - Partly met. fast_path is swept in error (see R12); after the falling edge the fast path fires at most 3 times, toward the error.
   * - R22
     - high
     - A DC offset deep in conduction tests nothing.
     - loop_fast replaces it.
     - loop_fast.
     - Met as a bench. loop_fast is built (see R14).
   * - R23
     - high
     - slow_cold mismatch: a transconductor offset outside the dead band holds its tail on.
     - Offset below 6 mV at 3 sigma at its gates; tail checked on every sample.
     - quiescent with 10 samples at slow_cold and fast_cold printing the tail current.
     - Open. The offset at the transconductor's gates is 4.4 mV sigma from the kit's matching data (13 mV at 3 sigma), written beside the devices; a DC run over 20 samples gave 3.4 mV sigma. Four larger sizings reached 1.6 to 2.4 mV sigma but cost undershoot, overshoot or recovery (doc/failures.rst). The tail at rest over 10 samples: 1.77 to 2.35 uA at slow_cold, 2.00 to 2.68 uA at fast_cold, against 2 uA or less (``make review`` on commit a8f7dc2).
   * - R24
     - medium
     - Three ceilings for the fast path's current.
     - One figure: 300 uA or more into PG.
     - fast_path.
     - Partly met. In the load step the pull-down reaches 286 to 345 uA at tt, slow_hot and fast_cold, 619 uA at slow_cold and 150 uA at fast_hot (``make review`` on commit a8f7dc2).
   * - R25
     - high
     - slow_cold, 50 to 0 mA: with PG at VIN the pass device must travel 0.38 V before it conducts.
     - Pull-up stops where the pass device still carries part of the divider current.
     - load_step at slow_cold and fast_hot printing PG top and the dip.
     - Open. The stop and clamp keep the pass device conducting, but PG tops 0.17 to 0.25 V above its 0 mA level after the falling edge, and VOUT dips 7 to 107 mV after its peak (dip_after_overshoot, the most at fast_hot; ``make review`` on commit a8f7dc2).
   * - R26
     - high
     - 0 and 1 mA: the fast path's own loop reaches -180 deg at a few MHz.
     - Characteristic chosen on a behavioural transient of the whole loop.
     - fast_path and loop_fast with the firing count.
     - Partly met. The behavioural study is in doc/fast_path_study.rst; the transistor fast path departs from its curve (R12), and loop_fast shows no sustained oscillation (R14).
   * - R27
     - high
     - The band of the first R26 table was set at N G = 1.
     - Table at 0.5; band from the whole-loop study.
     - loop_fast.
     - Met as a bench; see R14.
   * - R28
     - high
     - The gain stage's pole delays the coupled error, so timed fast-path rows cannot be met.
     - Timed rows removed; the specification's rows judge.
     - load_step pass_1m2_ns and undershoot at every corner.
     - As R12.
   * - R29
     - high
     - A path that senses only the rate does not fire on the falling edge.
     - Mix of rate and level chosen on a transient with both edges.
     - Own behavioural transient, then load_step and load_train.
     - Partly met. The transistor design keeps a 100 ns coupling with a tenth of the level, and the error amplifier's boost up handles the falling edge (overshoot 109 to 217 mV, signoff run on commit a7370ba), in bursts (doc/failures.rst). load_train (0, 50, 0, 50 mA) was run at the five corners; its worst undershoot is 145 to 296 mV, as in the lone step (``make review`` on commit a8f7dc2).
   * - R30
     - medium
     - loop_fast took N from a DC sweep.
     - N from a sine at G's -180 deg frequency.
     - loop_fast.
     - Met as a bench; see R14.
   * - R31
     - low
     - tt, exactly 2 uA into IBIAS: 150.99 uA against 150 uA; the bench had fed 1.96 uA.
     - Bench feeds 2 uA; two reference diodes at half current.
     - quiescent at tt.
     - Met, 149.05 uA (``signoff sim`` on commit 4eb540f).
   * - R32
     - medium
     - Overshoot called met and recovery unmet at two corners, but on the extracted core both miss at 125 C; RESTORE stays low on a 200 us VIN ramp.
     - Text corrected.
     - load_step, all cells extracted.
     - Open, misses listed.
   * - R33
     - medium
     - Extracted core: overshoot named as missing only from 90 C at tt, 1.8 V; recovery said to move by tenths of a us, not microseconds.
     - Text corrected.
     - load_step, all cells extracted.
     - Open, misses listed.

Review runs
-----------

These runs sit outside CI, with the gain stage extracted and the other cells as schematics.

Load step with 10 mismatch samples, rerun with ``signoff sim signoff/crossldo.toml load_step
--corner slow_cold,fast_cold --samples 10`` on commit f817d1e, after the operating point was
settled (``doc/failures.rst``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot
     - Overshoot
     - Recovery
     - Settled error
     - Firings back, rising edge
     - Ripple 10 us after the falling edge
   * - slow_cold
     - 142.0 to 150.6 mV
     - 110.3 to 129.4 mV
     - 1.71 to 3.43 us, 7 of 10 samples above 3 us
     - 0.5 to 17.3 mV
     - 1 to 3
     - 0.02 to 0.07 mV
   * - fast_cold
     - 157.5 to 177.6 mV
     - 102.6 to 141.8 mV
     - 1.16 to 3.27 us, 1 of 10 samples above 3 us
     - 3.8 to 13.4 mV
     - 0
     - 0.05 to 0.22 mV

Every sample now prints a recovery time; in the run on commit cf30bc3 no sample at slow_cold did,
because the DC sweep that gives the band had landed away from regulation at 0 mA. No sample kept a
ripple above 1 mV 10 us after an edge, so none shows a limit cycle in the record. The recovery misses
are those of the pending recovery row. At slow_cold the fast path still fires back after the rising
edge in every sample.

The runs below sit outside CI and come from ``make review`` (``bench/review.sh``) started on commit
cf30bc3 on 2026-12-24, with the gain stage extracted and the other cells as schematics; they were
not rerun after the later changes.

Crossings of the specification's ranges outside the five corners, each block's shortest bench once
(``bench/crossings.toml``, ``make crossings`` on commit 1a47349, whose circuits are those of
a7370ba):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 1.5 V, -40 C, best-case passives
     - ff, 1.5 V, 125 C
     - ff, 2.0 V, -40 C, worst-case passives
   * - quiescent_blocks (error amplifier, gain stage, transconductor)
     - 22.0, 28.8, 9.2 uA
     - 22.9, 32.5, 10.1 uA
     - 23.2, 33.1, 10.6 uA
   * - error_amp_step, PG slew up
     - 3.86 V/us
     - 4.56 V/us
     - 6.35 V/us
   * - gain_stage_ac
     - 5.96 at 17.0 MHz
     - 4.34 at 17.4 MHz
     - 4.29 at 25.2 MHz
   * - transconductor_rest, VIN minus CS
     - 0.218 V
     - 0.307 V
     - 0.551 V
   * - pass_gate, current and gate
     - 57.3 mA, 10.0 pF
     - 71.7 mA, 11.0 pF
     - 154.8 mA, 11.5 pF
   * - loop at 0 mA, margin and gain
     - 64.1 deg, 97.0 dB
     - 66.4 deg, 74.1 dB
     - 70.4 deg, 96.9 dB
   * - load_step, undershoot, overshoot and recovery
     - 152.7 mV, 111.0 mV, 2.36 us
     - 287.9 mV, 208.9 mV, 2.50 us
     - 152.6 mV, 141.7 mV, 2.99 us

Every block works at the three crossings. The load step misses the undershoot limit at ff, 1.5 V,
125 C, as at fast_hot; that case stands in ``signoff/pending``. In the run on commit cf30bc3, before
the operating point was settled and before the Miller capacitors and MSTOPFAST changed, recovery took
5.35, 3.13 and 3.02 us at the three crossings.
