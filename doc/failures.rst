Design failures
===============

Each entry gives what went wrong, why, and what was changed. They are kept so that the same mistake is
not made twice.

The figures in an entry come from the bench or run that it names, on the commit of the time when
the failure was found, and were not rerun on later commits. Current figures are in the README and
the datasheet, with their runs.

Benches and measurement
-----------------------

DC sweep of the load did nothing
   The first load-step deck swept its PWL load source in a ``dc`` analysis to get VOUT at 0 and 50 mA,
   and both points came back equal. A PWL source keeps its own time-zero value in DC, so the sweep
   never moved it. Every load deck now has a separate DC current source (``iload_dc``, zero in the
   transient) that the sweep moves.

A failed recovery hid the static error
   When the recovery measurement failed (VOUT ended outside the 1% band), the post script exited
   non-zero and the sign-off dropped every figure of that run, including ``vout_error_mv``. The post
   scripts now print each measurement on its own and leave out only the one that failed, with the
   reason on stderr. The sign-off reads the missing figure as an unmet row.

Swapped edge times were accepted
   In the load-step timing check, ``not`` bound only to the first comparison, so edges given in the
   wrong order or outside the record passed. The swapped-edge test caught it, and the whole condition
   is now evaluated before it is negated.

The block bench for the latch fed IB the wrong way
   The first latch deck pushed its 2 uA into the IB pins, which must sink current out of the cells,
   so the gain stage had no tail and its output did not move. The sources now draw the current out of
   the pins, as in the other block benches.

The step after start-up took its DC values with EN low
   The DC sweep ran at time zero, where the EN source is still low, so the band for the recovery was
   centred on -33 V. The deck now runs the DC sweep with EN high and the transient from EN low.

The review script stopped at the first missed row
   ``signoff sim`` exits non-zero when a row is missed, and the script ran under ``set -e``. It now
   writes each run's exit status beside its figures and goes on.

The small step took its band from 90 mA
   The 45 to 50 mA deck swept its DC source from 45 to 50 mA on top of the PWL sink, which holds its
   own 45 mA in DC, so the band for the recovery was centred on VOUT at 90 and 95 mA: 0.976 V at
   slow_hot, where the recovery was then never found. The sweep now adds 0 to 5 mA to the sink.

The start-up DC sweep stopped converging at tt
   With the reference diodes at half current, the start-up bench's DC sweep at tt failed every
   Newton, gmin and source step, and its transient fallback stopped with a time step too small,
   while an ``op`` of the same circuit converged. The cause inside ngspice was not found: the same
   sweep also converged with no nodeset at all. With ``v(vin)={vdd}`` added to the nodeset the sweep
   converges at the five corners, and where both versions had converged the start-up times agree
   within 1 ns.

The load step at tt started from a 60 us transient, not from rest
   Since the reference diodes went to half current, Newton, gmin and source stepping failed at tt in
   the load step's DC sweep and in its transient's operating point, and both took the 60 us
   transient fallback. The error amplifier's boost-up diode carries almost no current at rest, so
   its node floats a few mV below VIN; the fallback left it at 1.557 V after its 60 us, where the
   DC solution gives 1.798 V. From that start the step at tt read 209.3 mV of
   undershoot and 184.2 mV of overshoot, and took 70 and 72 s in ``make bench-time`` against its 1
   minute budget (commit 14b8418; 48 s on commit e5b60c8, before the bias change). The load-step
   decks now start that node 2 mV below VIN (a start at VIN itself still failed at tt). The
   operating point converges at the five corners, and the step at tt reads 206.47 mV of undershoot
   (206.45 on commit e5b60c8) and 191.7 mV of overshoot, and takes 43 and 44 s (commit b15eaf8). The
   circuit is unchanged, so how long the regulator has rested still moves its step at tt by a few
   mV; a keeper that holds the node at VIN at rest has not been tried. The accuracy and PSRR decks
   still take the fallback in some samples and corners, as they did before the bias change; with the
   same start they fell back in more runs, so they keep their nodeset.

Whole regulator
---------------

The operating point did not converge
   With the fast path in place, ngspice's DC solution failed and its transient fallback left VOUT at
   VIN. A ``.nodeset`` of VOUT, FB and PG near regulation in each regulator bench lets Newton converge
   in a few iterations.

Quiescent current 1 uA over the limit at the stated bias
   The quiescent bench fed IBIAS from a 2 uA Norton source whose 20 Mohm shunt took 39 nA at the
   pin, so 1.96 uA reached the bias cell and every current derived from it ran 2% low. Fed with
   exactly 2 uA (``bench/bias_pin.inc``), the regulator drew 148.99 uA from VIN at tt, 150.99 uA
   with the bias, against 150 uA. The budget had left about 1 uA. Three ways of taking out 2 uA or
   more were run through the load step at the five corners on the sign-off view (gain stage
   drawn), with the error amplifier extracted, and with all three drawn cells extracted
   (``signoff sim`` on commit fabf8ec, each change made in the netlists):

   * A 33 kohm divider (36.4 uA) gave 146.5 uA, and on the sign-off view every load-step figure
     held or improved. With the error amplifier extracted, though, the overshoot at fast_hot rose
     from 281.7 to 296.7 mV and the recovery from 2.31 to 5.62 us, and at slow_hot the recovery
     rose from 3.95 to 7.66 us (3.97 to 6.64 us with all three cells extracted). The divider and the
     bleed are what pull VOUT down after the falling edge. At 31.5 and 36 kohm the overshoot at
     fast_hot was 289.6 and 302.9 mV, where changing only the divider's capacitor by 5% in area
     moved it by 7 mV either way, and at 31.5 kohm the regulator cycled at 0 mA at slow_hot (17 mV
     of ripple). The start-up bench's DC sweep at fast_cold also failed to converge. Not kept.
   * The reference diodes of the error amplifier and the transconductor at half size and half
     current, with the bias cell's copies halved, gave 146.5 uA. The series stack and the narrower
     diode do not mirror exactly, so the error amplifier's currents fell by 3% (the bleed by 1.2 uA)
     and the transconductor's by 7%. On the sign-off view the overshoot at slow_hot reached 221.2
     mV, past its limit, and the recovery at fast_hot 5.97 us. Not kept.
   * The same diodes with the bias cell's copies sized so that every mirror keeps its current
     (1.03 uA into the error amplifier's stack, 1.07 uA into the transconductor's 2 um diode) gave
     149.05 uA at tt. Every load-step figure that misses its limit moved by 7% or less in all three
     views. At fast_cold, where the rows hold, the overshoot rose by up to 9%, and with all three
     cells extracted the recovery rose from 2.11 to 2.46 us. This is the design now (commit
     4eb540f).

Error amplifier
---------------

Low loop gain at slow_hot and 50 mA
   The pass stage gives a gain of only 1.3 there and the pull-down lost its output resistance with PG
   at 0.22 V, leaving 36 to 46 dB. Cross-coupled first-stage loads at a ratio of 0.75, a 0.7 uA output
   stage and a 16 um long pull-down brought it to 53 dB.

The adaptive switch hung start-up at slow_cold
   The switch for large undershoots joined both output gates to the pull-up mirror node, one PMOS
   threshold below VIN. At 1.5 V that node sits near 0.6 V, so it held the pull-down gate below the
   NMOS threshold and PG stayed at VIN with VOUT near 0. The switch now lifts both gates toward VIN
   through 1 uA sources, small enough that the current fed back into the comparator's node cannot hold
   it tripped.

Both output devices on after a large signal
   The pull-down gate stayed high for several microseconds behind 1 Mohm. Both gates are now joined at
   once, and the gate resistors are about 200 and 300 kohm, at a cost of 5 deg of margin at 0 mA.

The main path slewed PG too slowly for the load edge
   With 0.7 uA output devices, PG fell at about 0.6 V/us during the 1 us edge, so VOUT sat 130 mV
   low through it and recovery took 4.6 to 7.4 us. Two class-B boosts were added, each mirroring a
   remainder (one first-stage diode current less three times the other), which stay off at rest and
   give about 40 uA on large errors.

Strong boosts took turns
   At 30 times their remainders, the two boosts drove PG alternately after the edges and during
   start-up, and start-up from a VIN ramp at tt grew to 21 us. Half the strength settles (19.6 us).
   With both join switches present as well, they took turns at about 1.5 MHz at slow_cold, so the
   switch that lifted the gates on undershoots was removed and the one for overshoots kept.

The supply injection slowed the pull-up mirror
   The first supply injection put its capacitor on the pull-up mirror's own diode, which then took
   4 us to recover after an undershoot. The capacitor now sits on a diode of its own, mirrored in.

The injection returned its DC at PG
   Taking the injected DC back out of PG with an NMOS cut the loop gain at slow_hot and 50 mA (PG at
   0.22 V) to 43 dB. The DC is now returned at the pull-up mirror's diode, where the return device has
   0.6 V across it (53 dB).

Mismatched injection mirrors set VOUT off
   Injection mirrors built from units of different widths left 150 nA at PG and VOUT settled 12 mV
   high. Every mirror pair now uses the same unit.

Baseline amplifier with a high-impedance first stage was unstable
   A mirror-loaded first stage put a second integrator inside the PG to VOUT Miller loop (-29 deg at
   0 mA). Diode loads on the first stage leave PG as the only slow node.

Fast path
---------

A regenerative adaptive tail latched the operating point
   The first transconductor boosted its tail from the output mirrors with a gain of 40. The DC
   solution latched with the pull-down on and VOUT at VIN, and the load step swung VOUT by 1 V. The
   tail boost now comes from remainder currents that are zero inside the dead band, with a loop gain
   of 0.5.

Too much gain in the fast path rang in the loop
   Outputs of 60 times with a tail-boost gain of 0.9 gave a 15 MHz limit cycle during the load edge
   (VOUT between 0.75 and 1.25 V). Outputs of 30 times with a boost of 0.5 settle.

A narrow dead band cut the margin at fast_cold
   With 1.15 times the other half subtracted, the remainder diodes idled on at fast_cold and the
   margin at 0 mA fell to 18 deg. The subtraction is now 1.3 times (62 deg there).

Coupling residue held PG the wrong way after start-up
   With a 10 us coupling and the restore released 2 us after EN, the gain stage was still moving at
   release. A 25 mV residue then drove PG the wrong way for 20 us (start-up 27 us at fast_hot, and
   fast_cold never settled). The coupling is now 1 us and the restore lasts about 8 us.

The cross-coupling corner showed as hysteresis
   With 2 Mohm rhigh from each cross-coupled gate to its drain, the gain stage's positive feedback
   acted only above 160 kHz, and the 2 us triangle of the latch bench read 18 to 23 mV of loop at a
   ratio product of 0.56. The gates now return through MOS pseudo-resistors (corner near 100 Hz), and
   the loop reads 0.25 to 0.30 mV over 10 samples.

Parallel pseudo-resistors stored large swings
   NMOS and PMOS pseudo-resistors in parallel each conduct exponentially in one direction, so a
   saturation pumped charge onto the gates, and with NMOS alone the stage latched in the sweep. In
   series, each half limits the direction in which it would conduct, so a large swing leaves no
   residue.

The gain stage cycled after the large edges
   With the corner near 100 Hz, the low side of the gain stage collapsed by about 0.4 V on each large
   error, and after the 50 to 0 mA edge VOUT cycled at 2 MHz between 1.15 and 1.29 V. NMOS followers
   from VIN, biased from a replica of the output rest level, now clamp the low side.

Weak restore switches in the gain stage
   With 2 um switches and the PMOS well on VIN, the restore left the gates 64 mV off their drains at
   slow_cold and start-up from EN took 20.9 us; at 125 C the PMOS switch leaked more than the
   pseudo-resistors pass and held both outputs low. The switches are 10 um wide with the PMOS well on
   the drain.

The dead band of the transconductor closed under mismatch
   Small weak-inversion halves and mirrors gave about 14% of current sigma against the 26% margin of
   the 1.3 subtraction, so in 2 of 20 samples at tt the pull-down remainder conducted with equal
   inputs, the fast path pulled PG against the error amplifier, and VOUT settled 82 and 89 mV high.
   The halves and mirrors were then sized for 4 sigma from the kit's matching data (the calculation
   was kept in the transconductor's device table, which went away when the reworked cell was drawn),
   and the 20 samples settled within 15 mV. The longer mirrors were slower, and the undershoot at tt
   grew from 245 to 281 mV.

A limit cycle at 0 mA under mismatch (open)
   Over 10 mismatch samples of the load step at slow_cold, 2 did not settle within 12 us of the 50 to
   0 mA edge, and one (sample 7) kept a limit cycle of about 670 kHz with VOUT between 1.10 and 1.28 V,
   read from a 40 us rerun of that sample with the internal nodes saved. Each large error drives the
   gain stage's outputs unequally (0.48 to 0.86 V on one side, 0.54 to 0.86 V on the other), the 1 us
   coupling charges to the difference, and between swings its residue (about 70 mV across the
   transconductor's inputs) holds one remainder on and drives PG; at 0 mA only the divider's 40 uA
   discharges VOUT, so the next swing starts before the residue has decayed. Not fixed in this cut:
   a symmetric swing clamp on the gain stage and a residue budget that includes mismatch are the
   candidates.

Fast-path rework
----------------

The entries below come from load-step transients of the whole regulator run outside the sign-off on
2026-12-24, with the kit's models and the schematic netlists of the time at the five corners of the
specification, unless an entry names another run. Those decks and waveforms were not kept; the
figures were read from them when each change was judged. Together they are the attempts behind the
undershoot and recovery rows that are still open.

The fast path answered 40 ns late from a 2 uA tail
   With the first cut's remainder structure and the plan's idle tail of 2 uA, the pull-down
   remainder started from 0.02 V and needed 30 to 40 ns to reach the threshold of its 30 times
   mirror (undershoot 285 mV at tt). Each remainder node is now held just below threshold by an NMOS
   follower (the keeper), and the tail's gate is coupled to its common source through 0.4 pF, so the
   tail grows as the pair switches and the common source falls. The undershoot at tt fell to 202 mV,
   with no change in the main path.

Rate sensing fired on the decay after an overshoot
   With a 40 uA bleed at VOUT, VOUT falls at about 0.7 mV/ns once the pass device is off after the
   50 to 0 mA edge, and the 100 ns coupling turns that slope into an error larger than the dead band.
   At slow_cold the pull-down fired while VOUT was still 50 to 100 mV high, VOUT jumped to 1.45 V, and
   the regulator kept a 2 MHz relaxation cycle between 1.24 and 1.53 V. A 30 ns coupling and a wider
   dead band only moved the cycle to other corners. The error amplifier now holds VETO_DN for about
   0.4 us after its boost-up remainder was on, and VETO_UP likewise after its boost-down remainder, and
   each pulls the opposite remainder of the transconductor to VSS, so the fast path never fires
   against the error the error amplifier sees.

The PG stop did not hold against the Miller push
   A comparator that only turned the error amplifier's pull-ups off at the pass device's rest level
   plus 100 mV let PG rise another 100 to 200 mV, because VOUT's overshoot couples into PG through the
   Miller capacitance. The pass device then turned fully off and VOUT dipped 100 to 150 mV below the
   band on the way back. The same comparator now also drives a sink at PG (about 55 uA at tt in a DC sweep), and
   its reference sits about 50 mV above the rest level (a 40 um replica of the pass device at 60 nA),
   so PG has less to travel back.

Strong error-amplifier boosts took turns again
   A boost-up of 32 times the first-stage remainder kept overshoot within 220 mV, but with the
   remainder's dead band of a few mV it acted as a switch. At tt VOUT cycled between 1.06 and 1.29 V
   with a 0.9 us period after the falling edge, and after a VIN ramp at fast_hot the regulator kept a
   10 us cycle between 1.04 and 1.30 V. The boost-up remainder now subtracts five times the FB side
   instead of three, so it starts later, with a gain of 40. The boost-down subtracts twice the
   reference side, so it starts earlier, because the last 20 mV of the recovery rest on it.

The drawn gain stage raised the overshoot past the limit
   With the gain stage's extraction in the regulator's rows, the overshoot at slow_hot rose from
   219.7 to 220.3 mV. During the 1 us falling ramp the transconductor hardly fires, because its
   100 ns coupling sees little of a slow ramp, and the error amplifier's boost up works in bursts. A
   boost of 48 times instead of 40 gave 199 mV there, but 216 mV at tt (186 before) and 8.2 us of
   recovery at slow_cold. A subtraction of 4 times the FB side instead of 5 gave 214 mV, but 4.7 us
   of recovery at fast_hot. A subtraction of 4.5 times gives 216.6 mV at slow_hot and 3.01 us of
   recovery at fast_hot, and is kept (load-step runs of 2026-12-24 on the extracted gain stage).

A boost pair beyond 30 mV at FB came too late
   A separate PMOS pair with remainders beyond about 30 mV at FB (80 uA up, 30 uA down), as in the
   behavioural study, gave 236 to 323 mV of undershoot and 319 to 416 mV of overshoot. During a 1 us
   ramp FB carries about a third of the VOUT error, so 30 mV at FB is about 90 mV at VOUT. It was not
   kept.

A keeper near threshold cost DC accuracy and loop gain
   Raising the keeper level four times cut the undershoot at the hot corners to 219 to 231 mV, but
   the pull-down then idled at several uA, and the error amplifier, whose output stage idles at
   0.7 uA, held it off only with 20 to 38 mV of error at VOUT. Even the kept level cost loop gain: at
   slow_hot and 50 mA, where PG sits near 0.2 V, the pull-down's idle conductance took the loop gain
   from 51.9 to 48.6 dB. The pull-down keeper is now half the width of its replica (50.9 dB there).

Kit passives cost 10 to 28 mV of undershoot
   The transient search used plain resistors and capacitors in the coupling, the tail bootstrap and
   the holds. With rhigh and cap_cmim in their place the undershoot rose from 181 to 195 mV at tt and
   from 250 and 258 mV to 261 and 280 mV at slow_hot and fast_hot. The long rhigh returns add
   capacitance at the transconductor's gates and at the tail gate. Shorter returns were not tried.

Larger transconductor copies cost recovery (open)
   The offset at the transconductor's gates is 4.4 mV sigma by the kit's matching data, and a DC
   sweep of the cell alone over 20 mismatch samples at tt gave 3.4 mV sigma (the dead band's centre,
   read where the drive reaches 1 uA each way). The aim is 6 mV at 3 sigma. Four sizings were tried
   in the load step and the same sweep. Copy halves of 12u/3u with mirrors of L = 8 um gave 1.6 mV
   sigma, but 277.6 mV of undershoot and 221.7 mV of overshoot at slow_hot. Copy halves of 8u/2u
   with copy diodes of 4u/4u and subtract devices of 48u/4u gave 2.0 mV sigma, but the longer NMOS
   mirror slowed the subtraction and the overshoot at slow_hot rose from 219.7 to 221.8 mV, past the
   limit. The PMOS copies alone (8u/2u) gave 3.2 mV sigma and 3.42 us of recovery at slow_cold. Copy
   halves as large as the remainders (16u/1u, copy diodes 8u/2u) gave 2.4 mV sigma, 273.8 mV of
   undershoot at fast_hot instead of 280, but 3.03 us of recovery at slow_cold. The cell keeps its
   first sizes, and the offset stays above the aim.

A lower idle tail cost undershoot (open)
   At rest the transconductor's tail reads 1.56 to 2.34 uA over 10 mismatch samples at slow_cold
   (2.04 uA nominal), so some samples exceed the 2 uA that the design review sets for a fast path at
   rest. The spread, 11% sigma, comes from the small devices of the tail's bias chain. Longer NMOS
   sink devices (2u/8u and 1u/8u in place of 1u/4u and 0.5u/4u) set the nominal tail to 1.74 uA and
   the samples to 1.29 to 1.99 uA, but the undershoot rose from 195 to 197.4 mV at tt and from 280
   to 282.6 mV at fast_hot, and the overshoot at slow_hot reached 219.8 mV. A tail sink of 0.8u/8u
   (1.36 uA) cost 6 mV of undershoot at tt, and a larger bootstrap capacitor (0.5 pF) did not win it
   back. The first sizes are kept.

A narrower dead band cost loop gain (open)
   At the hot corners the fast path hardly fires: at fast_hot the gain stage gives about 4 times the
   FB error (0.15 to 0.2 V between its outputs for 40 to 60 mV at FB), the coupling passes part of
   it, and the transconductor's dead band, a current ratio of 3 in weak inversion, is about 49 mV at
   its gates at 125 C against 37 mV at 27 C. A ratio of 2 (subtract devices of 16 um in place of
   24 um) gave 179.8 mV of undershoot at tt, 247.7 at slow_hot and 251.0 at fast_hot, but the
   remainders' idle conductance at PG took the loop gain at slow_hot and 50 mA to 48.4 dB, below
   its 50 dB limit, and recovery at slow_cold to 3.25 us (``signoff run`` in a separate worktree,
   2026-12-24, schematic transconductor). A ratio of 2.5 (20 um) gave 193.4, 262.3 and 272.2 mV and
   50.02 dB; 22 um gave 50.52 dB. The hot corners stay far from 200 mV with any of them, so the
   24 um devices are kept. A dead band set by a voltage rather than a current ratio, or a gain stage
   whose gain rises with temperature, would be needed.

More level in the transconductor's coupling moved recovery to slow_cold (open)
   The coupling passes a tenth of the gain stage's level (RLEVEL 735 um against RG 82 um), so on a
   1 us ramp the fast path sees little. With RLEVEL at 500, 300 and 200 um (about 13, 20 and 27% of
   the level) the undershoot fell by 2 to 9 mV (201.9 mV at tt, 271.2 at slow_hot and 286.8 at
   fast_hot for 300 um) and the overshoot at slow_hot to 215.5, 212.5 and 208.0 mV, with the loop
   gain at slow_hot and 50 mA unchanged at 50.9 dB. Recovery at fast_hot fell to 3.04, 2.81 and
   2.26 us, but at slow_cold it rose to 3.12, 3.23 and 3.30 us, and at tt 200 um gave 3.23 us (load
   steps on commit eba4c24 with the change in a copy of the netlist). The recovery row stays missed
   at one corner or another, so RLEVEL stays 735 um.

The drawn error amplifier and transconductor slowed both edges
   With all three drawn cells extracted into the load step, the undershoot at tt rose from 204.8 mV
   (gain stage drawn, the other two schematic) to 253.9 mV and the overshoot from 168.5 to 253.7 mV,
   past the limit. We removed the wiring capacitors of one net or group at a time from the extracted
   netlist and reran the step at tt. Without the error amplifier's wiring the overshoot fell to 141
   mV, and without REM_UP's 81 fF alone to 143 mV; REM_UP is the boost-up gate, a weak-inversion
   node well under 1 uA. Removing parts of REM_UP's wiring (its 23 fF to REM_DOWN, its 26 fF to VSS,
   or its couplings to VOUT, PG and VIN) gave 278 to 292 mV instead, so the overshoot depends on the
   phase of the boost's bursts at the end of the ramp rather than smoothly on one capacitance.
   Without the transconductor's wiring the undershoot fell to 221 mV, and without PREM's 57 fF alone
   to 234 mV.

DC sweeps on the extracted cells hung
   On the extracted cells, two of the 20 mismatch samples of the accuracy sweep failed every Newton
   step, fell back to ngspice's transient operating point at each of the 51 points, and were still
   running after 25 minutes. A 1 Tohm shunt on every node (the ngspice option rshunt) let the same
   sample finish in 4 s, but it moved the DC state itself: at fast_cold and 0 mA the sweep gave
   1.135 V with the shunt and 1.218 V without it, while the transient settled at 1.200 V. At -40 C
   the leakage that defines some nodes is far below 1 pA, so 1 pS to ground is not small there. The
   shunt is not used. The regulator's rows simulate the error amplifier and the transconductor as
   schematics again, and with only the gain stage drawn the 20 samples at tt finish in 7 minutes.

DC states away from regulation at 0 mA
   Over 20 mismatch samples at tt (gain stage drawn, accuracy bench), VOUT at 50 mA lay between
   1.195 and 1.211 V, but at 0 mA between 1.123 and 1.237 V, and the PSRR bench at slow_cold read
   12.1 dB at 10 kHz from an operating point with VOUT at 1.062 V. In both, Newton, gmin stepping and
   source stepping failed and ngspice took the operating point from its transient fallback, which by
   default runs 10 us. The regulator is not settled by then: a transient from zero at slow_cold and
   50 mA reaches 1.2038 V by 20 us, with PG at 0.564 V, where the fallback had left PG at 0.568 V and
   VOUT 142 mV low. The regulator benches now give the fallback 60 us (``optran``). The same 20
   samples then lie between 1.1958 and 1.2118 V at 0 mA, the sweep takes 54 s in place of about 7
   minutes, and PSRR at slow_cold reads 40.4 dB (``signoff sim`` runs of 2026-12-24, commit c29226d).
   The load step in which VOUT stayed 72 mV high on the drawn error amplifier is a different failure:
   it came from the transient, not the DC sweep (see the boost-up entry below).

Supply rejection 0.2 dB short at slow_hot
   With the operating point settled, PSRR at 10 kHz and 50 mA read 39.8 dB at slow_hot against
   40 dB, and 41.2 to 42.2 dB elsewhere. Loop gain at 10 kHz sets it, and the Miller capacitors set
   the loop's crossover. Both were made 66.5 by 70 um in place of 70 by 70 um (7.0 pF each), which
   gives 41.1 to 43.2 dB and keeps 63.7 degrees of margin. At 63 um the margin was 62.8 degrees but
   recovery at slow_cold rose to 3.50 us, so 66.5 um was kept (the PSRR, loop and load-step decks of
   ``signoff sim`` rerun on 2026-12-24 with the capacitor changed in a copy of the netlist).

A cycle at 0 mA: the stop acted 100 ns late
   On the error amplifier's extraction the load step at tt kept a relaxation cycle after the 50 to
   0 mA edge, 1 us a period, with VOUT between 1.10 and 1.29 V; fast_hot, slow_cold and fast_cold
   cycled likewise (201 to 351 mV of ripple 10 us after the edge). With the 66.5 um Miller
   capacitors the schematic did the same after a VIN ramp at fast_hot (VOUT between 1.03 and 1.31 V,
   about 16 us a period, no start-up time). In each cycle the boost up drove PG 100 to 300 mV past
   VSTOP, because the stop comparator runs on a tail of about 1 uA and its output needed about 100 ns
   to swing; the pass device then turned fully off, the bleed pulled VOUT 130 mV low, the boost down
   pulled PG back to its rest level and VOUT rose past the band again. MSTOPFAST (1u/2u, gate
   REM_UP) now adds half the boost-up remainder's current to the comparator's tail, so the stop is
   fast while the boost is on and costs nothing at rest. The cycles stopped at all five corners on the
   extraction (0.06 to 0.33 mV of ripple) and in the VIN-ramp start-up (10.9 us at fast_hot). A
   device of 1u/1u, the whole remainder current, left a cycle in the load step at fast_hot and made
   the start-up's DC sweep fail at three corners; it was not kept. The comparator's threshold now
   moves down as its tail grows, so the stop holds PG lower while the boost is strong.

The boost up works in bursts through the first stage's pole (open)
   During the 1 us fall from 50 to 0 mA, PG must rise about 0.7 V while the load still flows, and the
   25 to 40 uA that this takes can only come from the boost-up remainder. On the schematic at
   fast_hot VOUT swings between 1.19 and 1.36 V with a period of about 350 ns during the ramp: each
   burst pulls PG up, VOUT falls fast because the load is still large, the remainder turns off, and
   VOUT rises again. The overshoot is set by where the last burst falls at the end of the ramp, which
   is why it and the recovery time jump with small changes. The boost reaches PG from the first
   stage, whose cross-coupled load (24 over 32) leaves about a quarter of a diode's conductance on
   DRAIN_FB and DRAIN_REF, about 1 pF each: a pole near 2 MHz. Through the Miller capacitors the boost
   integrates onto VOUT, and a boost that gives the ramp's 30 uA for 40 mV at FB crosses over near
   5 MHz, above that pole. Tried on the error amplifier's extraction at fast_hot and slow_hot, each
   with MSTOPFAST, in copies of the run's netlist (2026-12-24):

   * boost up of 28 and 20 times in place of 40: overshoot 247 to 275 mV at fast_hot, 245 and
     264 mV at slow_hot;
   * the same with the boost-up remainder subtracting 3.6 or 3.15 times the FB side: 247 to 306 mV
     at fast_hot, recovery up to 9.4 us;
   * 2, 5 and 10 kohm in the source of MBOOSTUP: 196 to 314 mV at fast_hot, 250 to 285 mV at
     slow_hot;
   * 50 to 400 fF from VOUT to REM_UP, a lead on the boost: 197 to 422 mV at fast_hot, 171 to
     284 mV at slow_hot, with no trend;
   * the pull-up's AC coupling made two and three times slower, or CPULLUP twice as large: 280 to
     291 mV at fast_hot;
   * removing the extraction's wiring capacitors of the error amplifier a group at a time (REM_UP,
     the first-stage drains, BOOST_UP_BIAS, the pull-up gate, the stop, REM_DOWN, the tail): 290 to
     315 mV; removing all of them: 147 mV.

   The overshoot at fast_hot is 184 mV on the schematic and 282 mV on the extraction (load step on
   commit a7370ba), so the regulator's rows keep the schematic. A stable boost needs sensing faster
   than the first stage, for example from the gain stage's outputs, or a first stage whose pole rises
   with the signal. Neither is built.

Schematics and netlists
-----------------------

NMOS drain and source swapped in the first placement table
   The NMOS pin offsets used to place the first schematics were mirrored against
   ``sg13_hv_nmos.sym``, whose drain is at (20,-30). xschem still exited 0, and the swap was found by
   reading the netlist. ``xschem/draw.py`` was corrected to the symbol's own offsets and was retired
   with the last typed-out sheet.

Build output in the first commits
   The first commits carried files from build/, a waveform among them. They were removed from the
   history and build/ is ignored.
