Circuit description
===================

crossldo is built from a few leaf cells, wired together in ``netlist/crossldo_core.spice``. The bias
cell turns IBIAS and EN into the bias currents and the enable and restore signals. The error amplifier
drives PG for the DC accuracy and the loop gain. The gain stage and the transconductor form the fast
path that dumps current into PG on load steps. The pass array and the divider complete the regulator,
and the baseline amplifier is a class-A stand-in for the error amplifier, used only to measure how
much the class-AB design gains on the undershoot.

The four sheets described here are drawn the same way: VIN on top, VSS at the bottom, inputs at the
left and outputs at the right. Only the rails and the lines that cross a sheet (bias lines, enable and
restore) are joined by label. Where a size needs a reason, the reason is written beside the device, so
the sections below explain how each circuit works and give the calculations that do not fit on a
sheet. The transconductor is still typed out from its device table in ``xschem/cells/``, which keeps
its notes, and is not described here.

Bias
----

IBIAS flows into MREFERENCE, a 4u/4u NMOS diode, and three copies draw the IB currents of the other
cells: MOUTGS, 1:1, takes 2 uA from the gain stage, MOUTEA 1.03 uA from the error amplifier and MOUTTC
1.07 uA from the transconductor. Each of those cells has its own PMOS reference diode on VIN, so it
mirrors the current that the bias cell draws. The diodes of the error amplifier and the transconductor
run at about half the current of their mirrors' units, which saves 2 uA of quiescent current. In the
error amplifier the diode is two 8u/2u units in series (MBIAS and MBIASTOP), which at 1.03 uA sets the
gate voltage of one unit at 2 uA. In the transconductor it is 2 um wide, 1:1 with MSINKSOURCE, and
at 1.07 uA it gives the sink line the 1.07 uA that the cell was sized for. The two odd currents come
from operating points at tt, so that every mirror in both cells keeps its current.

EN is inverted and buffered on VIN into ENA_N and ENA. While EN is low, MPOWERDOWN grounds the mirror
gate line, so the copies draw no current, and the error amplifier clamps PG to VIN.

RESTORE is high from EN until about 8 us later. ENA charges CDELAY (5.4 pF) through RDELAY (about
2 Mohm), and the MRESTOREP/MRESTOREN inverter switches when DELAY crosses mid-supply, by which time VOUT
has settled. The inverter devices are 4 um long to limit the crowbar current on this slow edge.
MDELAYRESET empties CDELAY at once when EN falls. With EN tied to VIN and a slow VIN ramp (200 us),
DELAY follows ENA and RESTORE does not rise, so the gain stage and the transconductor keep the state
that the ramp leaves on their gates.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     -
   * - IBIAS
     - input
     - 2 uA into the pin
   * - EN
     - input
     - static enable, high to run
   * - ENA, ENA_N
     - output
     - buffered enable and its complement
   * - RESTORE
     - output
     - high for about 8 us after EN rises with VIN already up
   * - IB_EA, IB_GS, IB_TC
     - output
     - 1.03, 2 and 1.07 uA drawn out of each block's IB pin

Error amplifier
---------------

The first stage is a PMOS pair (MINFB, MINREF) on a 10 uA tail, biased in weak inversion so that its
source-gate voltage stays under 0.85 V at slow_cold. Each drain has a diode of four 8u/4u units and a
cross-coupled device of three units, so the cross-coupled device cancels three quarters of the diode's
conductance and the stage gain is about four times that of a plain diode load. The ratio is 0.75 and
must never reach 1, where the stage would latch.

The output stage is class AB. MMIRROR, one unit of the REF diode, carries 0.7 uA at rest into
MPULLUPDIODE, which is the same size as MPULLUP, so the pull-up idles at 0.7 uA. MPULLDOWN is 16 um
long to keep its output resistance with PG at 0.22 V, the slow_hot case at 50 mA. Both output gates
float on rhigh and are driven across through cap_cmim:

* PULLUP_GATE follows PULLUP_BIAS through RPULLUP (about 300 kohm) below about 0.5 MHz and DRAIN_FB
  through CPULLUP (1 pF) above it.
* PULLDOWN_GATE follows DRAIN_FB through RPULLDOWN (about 200 kohm) and PULLUP_BIAS through CPULLDOWN
  (2.6 pF against 1.4 pF of gate).

On an error both first-stage nodes move the same way for both gates. For example, VOUT high makes
DRAIN_FB fall and PULLUP_BIAS fall, so both gates fall, the pull-up turns on harder, the pull-down
turns off and PG rises. CMILLER1 and CMILLER2 (2 x 7.0 pF from PG to VOUT, 66.5 by 70 um) make PG the dominant pole.

Two class-B boosts help PG slew on large errors. Each mirrors a remainder, a quarter of one
first-stage diode current less a share of the other:

* Boost down: MSENSEDOWN copies a quarter of the FB diode current, MSUBTRACTDOWN takes half of the
  REF diode current away, and what is left flows into MREMDOWNDIODE. MBOOSTDOWN pulls 8 times that
  out of PG.
* Boost up: MCOPYUP copies a quarter of the REF diode current through the pull-up mirror, MSUBTRACTUP
  takes 4.5 quarters of the FB diode current away, and the remainder is mirrored 4 times by
  MBOOSTUPMIRROR and 10 times again by MBOOSTUP into PG.

The boost down starts once the FB diode carries twice the REF diode current, and the boost up once the
REF diode carries 4.5 times the FB diode current, so the loop at rest does not see the boosts. The
boost up is the stronger one (40 times its remainder against 8) because it takes PG back up after the
50 to 0 mA edge, and the PG stop below keeps it from driving the pass device fully off. The first cut
had no PG stop, subtracted three quarters on both sides and gave 8 times the remainder both ways.
Stronger boosts than that drove PG in turns after the load edges and during start-up. At four times
that strength, start-up from a VIN ramp took 21 us at tt, and at twice that strength, start-up from
EN took 35 us at slow_cold once the gain stage held its offset on pseudo-resistors.

MJOINLOW1 and MJOINLOW2 are an adaptive switch for large overshoots. Their gates sit on DRAIN_REF and
their sources on DRAIN_FB, so they turn on only when DRAIN_FB falls a threshold below DRAIN_REF. They
then join both output gates to DRAIN_FB, which has collapsed near VSS: the pull-up is fully on and the
pull-down off. They stay off at rest at every corner.

The supply injection improves PSRR at 10 kHz. MINJECTDIODE carries 0.25 uA from MINJECTSINK, and
CINJECT (2.3 pF) holds its gate to VSS. Below the pole of the diode and CINJECT, near 400 kHz at tt,
the gate follows VIN and the current that charges CINJECT flows through the diode. MINJECT, 8 times
the diode, copies that current, so it acts like 8 x 2.3 pF from VIN. MINJECTCOPYDIODE and
MINJECTMIRROR pass it into PULLUP_BIAS and through the pull-up mirror into PG, so PG follows VIN at
10 kHz. MINJECTRETURN supplies the 2 uA of DC that MINJECTMIRROR draws, so only the injected signal
reaches the mirror. 2.0 and 2.8 pF for CINJECT both gave less at 10 kHz.

MCLAMP holds PG at VIN, and the pass device off, while ENA is low.

Four groups at the right and bottom of the sheet shape the recovery after a load edge. They take
PULLUP_GATE, BOOST_UP_BIAS, REM_UP and REM_DOWN by label, because those lines are far away on the
sheet. Their sizes were chosen on load-step transients at the five corners.

* PG stop: after the 50 to 0 mA edge the pull-up and the boost up would take PG to VIN and turn the
  pass device fully off. The stop turns both off once PG is about 50 mV above its rest level. MREPLICA
  is a diode-connected replica of the pass device (40 um at L 0.45) on 60 nA from MREPLICASINK, so
  VSTOP tracks the pass device's threshold over the corners, and CSTOP holds it to VIN. MSTOPPG and
  MSTOPREF compare PG with VSTOP on a tail of four sink-diode units (MSTOPTAIL, 1 uA). MSTOPOFFSET
  feeds 0.5 uA into STOP_DIODE, so nothing passes into MSTOPDIODE until MSTOPPG takes more than
  that, and the stop is silent at rest. Above the stop, MSTOPGATE and MSTOPBOOST mirror MSTOPDIODE
  and pull PULLUP_GATE and BOOST_UP_BIAS to VIN. MSTOPFAST (1u/2u, gate REM_UP) adds half the
  boost-up remainder's current to the tail while the boost is on, so the stop swings within tens of
  ns instead of about 100 ns (its output falls 0.3 V 26 ns after PG crosses VSTOP at fast_hot, and PG
  peaks 57 mV past VSTOP, in the load step on commit a7370ba); at rest REM_UP is off and MSTOPFAST carries nothing. Without it PG ran
  100 to 300 mV past VSTOP and the regulator could cycle at 0 mA (``doc/failures.rst``).
* PG clamp: MCLAMPMIRROR copies twice the MSTOPDIODE current into MCLAMPDIODE, and MCLAMPSINK, 60
  times that diode, pulls PG back down once it is above the stop.
* Bleed: MBLEEDSOURCE takes 2 uA from the IB reference into MBLEEDDIODE, and MBLEED, twenty diode
  units, draws 40 uA from VOUT. This raises the pass device's idle current, so its gate has less
  distance to travel before it answers a load step.
* Blanking holds: while the boost up runs (VOUT high), MHOLDDOWNSENSE draws 4 times the REM_UP
  remainder through MHOLDDOWNDIODE, and MHOLDDOWN charges VETO_DN with twice that current. RHOLDDOWN
  and CHOLDDOWN (about 0.5 pF) keep VETO_DN up for about 0.4 us after the remainder ends, and during
  that time MVETODOWN in the transconductor keeps its pull-down from firing. VETO_UP is the same from
  REM_DOWN and blocks the pull-up after VOUT was low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     -
   * - VREF, FB
     - input
     - reference and divider tap
   * - PG
     - output
     - pass gate
   * - VOUT
     - input
     - Miller capacitors and the 40 uA bleed
   * - IB
     - bias
     - 1.03 uA drawn out of the pin
   * - ENA
     - input
     - low clamps PG to VIN
   * - VETO_DN
     - output
     - high for about 0.4 us after the boost up ran, blocks the transconductor's pull-down
   * - VETO_UP
     - output
     - high for about 0.4 us after the boost down ran, blocks the transconductor's pull-up

Gain stage
----------

The gain stage is a PMOS pair (M3 at FB, M4 at VREF) with a 26 uA tail. It amplifies the error over a
wide band and drives the transconductor, through its AC coupling, from OUTP and OUTN. Each output has
a diode load (M5, M6) and a cross-coupled device (M7, M8) with 3 of the diode's 4 fingers. M7's gate
XP is driven from OUTN through C1 and M8's gate XN from OUTP through C2, each 1 pF against about 30 fF
of gate, so at signal frequencies the cross-coupled devices cancel three quarters of each load's
conductance.

At DC each gate returns to its own drain, so every load is a diode and the stage has a gain of about
1. An input offset then moves the rest point of the outputs by about 1 mV per mV only. The return is a
chain of three PMOS and three NMOS pseudo-resistors in series, above 1 Gohm in all. With 1 pF the
corner sits near 100 Hz, so the 2 us sweep of the latch bench sees the full positive feedback and
shows no hysteresis loop.

Each pseudo-resistor has its gate set by a replica diode at 15 nA whose source is the same drain, so
the bias of the chain moves with the output. MSOURCEP feeds the NMOS replica MREPLICANP, and MSINKP
draws 15 nA out of the PMOS replica MREPLICAPP, whose well also sits on the drain. The N side is the
same with its own devices. In series, each half limits the current in the direction in which its
source is the drain, so a large swing moves only a few pA and leaves no residue. The two halves in
parallel conducted exponentially and stored the swing.

Because the gates hold their charge for seconds, RESTORE joins each gate to its drain until about 8 us
after EN, through a transmission gate per side. A local inverter (2 um long against crowbar current)
makes RESTORE_N. Both switch halves are weak at slow_cold, with 0.7 V of gate drive at 1.5 V, so they
are 10 um wide. A PMOS switch with its well on VIN leaked more than the pseudo-resistors pass at
fast_hot, pulled both gates to 0.98 V and held both outputs at 0.15 V. Its well now sits on the drain.

A swing clamp holds each output within about 0.15 V of its rest level. Without it the low side
collapsed by 0.4 V on every large error and the fast path cycled at 2 MHz around 0 mA. M9 and M10 keep
1 uA in each side. MCLAMPREST, one load finger at 2 uA, sets REST to the rest level of the outputs,
and MCLAMPSHIFT, four times the size of a follower, adds the follower's gate-source drop. The NMOS
followers MCLAMPP and MCLAMPN then idle at 0.5 uA with their sources at the rest level, and pull an
output up as soon as it falls below it.

The cross-coupled ratio is set from the kit's matching data, with the NMOS delvto of 7 mV um and a
factuo of 0.5 % um. Each cross-coupled device and its diode share the gate and drain voltage at DC, so
the ratio r is 3/4 by fingers, and the product of the two sides' ratios is 0.5625. Its spread is
worked out as follows:

#. sigma(dVt) = 7 mV x sqrt(1/10 + 1/7.5) = 3.4 mV, from the 10 um2 diode and the 7.5 um2
   cross-coupled device.
#. With gm/Id of 13 at tt to 15 at the cold corners, sigma(r)/r = 4.4 to 5.1 %.
#. The two ratios are independent, so sigma(r1 r2) = 6.2 to 7.2 %.
#. At 3 sigma the product is 0.5625 x 1.22 = 0.68, below the 0.72 set for finding R11 of the design
   review.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     -
   * - FB, VREF
     - input
     - divider tap and reference
   * - OUTP, OUTN
     - output
     - to the transconductor, OUTP rises with FB
   * - IB
     - bias
     - 2 uA drawn out of the pin
   * - RESTORE
     - input
     - high joins each cross-coupled gate to its drain

Baseline amplifier
------------------

The baseline amplifier is a plain two-stage class-A amplifier with the same ports and the same input
pair as the error amplifier. It takes the error amplifier's place in ``netlist/baseline.spice``, and
the undershoot of that regulator is the reference for the stretch row that compares the two.

The first stage has diode loads, so that PG is the only slow node. A mirror-loaded first stage would
add a second integrator inside the Miller loop from PG to VOUT, which is why the first attempt was
unstable. MSHIFT adds 16 uA to the FB side, and MSECOND, 1:1 with MDIODEFB and long for gain, drives
PG against the 20 uA of MSOURCE. CMILLER (7.4 pF) puts the crossover near 200 kHz at 0 mA, and MCLAMP
holds PG at VIN while ENA is low.

Schematics
----------

The bias, error amplifier, gain stage and baseline amplifier sheets are drawn with wires and replace
sheets that ``xschem/draw.py`` typed out of device tables. The netlists of the four were compared,
device line for device line and port for port, with those of the typed-out sheets on commit 95b3611,
and all four matched.
