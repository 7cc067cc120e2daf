Layout
======

The gain stage, the error amplifier and the transconductor are drawn. ``layout/gain_stage.tcl``,
``layout/error_amp.tcl`` and ``layout/transconductor.tcl`` draw them in Magic, one batch run each,
from the kit's own generators: every transistor is an ``sg13g2::sg13_hv_nmos`` or ``sg13_hv_pmos``
instance, every capacitor an ``sg13g2::cap_cmim`` and every resistor an ``sg13g2::rhigh``. The
scripts add only wiring, taps, wells, the guard ring and the port labels. ``make layout`` runs them
and writes ``build/gds/CELL.gds``, with the ``.mag`` files in ``build/mag/`` and Magic's log beside
them. Magic writes rhigh without its nSD and EXTBlock layers, so ``layout/rhigh_layers.py`` adds them
to the GDS after Magic, by Magic's own output rule for both (the resistor's poly grown by 0.18 um).
It stops if an rhigh lies partly outside pSD, and leaves a GDS with no rhigh as it is.

.. figure:: layout_gain_stage.png
   :width: 60%

   gain_stage as built from ``layout/gain_stage.tcl`` of commit f0ef2ed, drawn by ``make picture``
   (``doc/layout_picture.py``) from ``build/gds/gain_stage.gds``. The PNG carries the same note.

Gain stage floor plan
---------------------

The devices sit in seven rows under the two capacitors. From the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Well
     - Devices
   * - A
     - substrate
     - sink mirror (MSINKREFERENCE, MSINKP) and the NMOS pseudo-resistor string of XP
   * - B
     - substrate
     - NMOS pseudo-resistor string of XN, MSINKN, clamp bias (MCLAMPSHIFT, MCLAMPREST), MRESTOREINVN
   * - C
     - substrate
     - NMOS replicas, clamps, restore switches and the load block M5 to M8
   * - D, E
     - VIN
     - input pair in two rows, M1 and M2, M9 and M10, MCLAMPSOURCE, the sources of the bias strings
       (MSINKSOURCE, MSOURCEP, MSOURCEN) and MRESTOREINVP
   * - F
     - OUTN
     - PMOS pseudo-resistor string, replica and restore switch of the N side
   * - G
     - OUTP
     - the same for the P side

The input pair and the load block are centred under the capacitors, so that OUTP, OUTN, XP and XN
climb to them on short spines near the middle of the cell. C2 (OUTP over XN) is on the left and C1
(OUTN over XP) on the right. Both capacitors are the same generator cell in the same orientation,
with their leads at the same place on each.

Gain stage matching
-------------------

M3 (FB) and M4 (VREF) are 32 fingers of 4 um by 0.45 um, drawn as two rows of 18 fingers. Each
unit is two fingers around a shared drain, and the units run ABBAABBA in row D and BAABBAAB in row E,
so both devices share one centroid in x and in y. Every row ends in a dummy finger whose gate, source
and drain are all on CS.

M5 to M8 share one diffusion of 16 fingers of 2.5 um by 1 um. The drain stripes alternate between
OUTP and OUTN, with M5 and M6 on fingers mirrored about the centre, and M7 and M8 likewise. The end
fingers are dummies shorted to the drain beside them. LVS dropped the end fingers only once their
gates joined that drain; with the gate on a rail, each counted as an extra device.

Wiring
------

Each row has a channel below it for its source and drain stripes and a channel above it for its
gates. A stripe drops on Metal2 to its net's Metal3 track, and a gate rises to its track. Nets that
leave a channel climb on a Metal4 spine. The channels are listed in the script as slots, bottom up;
nets in one slot share a track side by side, and the script stops if they overlap. It also stops if
two spines collide or a generator cell's first stripe is not where its label says. Magic's log lists
every track with its span, which is what a change to the slots starts from.

Every port is labelled on its Metal4 spine in the top cell, with the schematic's names and order.

Taps and ring
-------------

A P+ guard ring on VSS surrounds the cell. With the P+ taps in rows A to C it keeps every N+ area
within 20 um of a substrate tie, as ``make rules`` measures. Each N-well has N+ taps at both ends of
its long devices.

Generator traps
---------------

The Magic generators have these traps, and the scripts work around them.

- Joined gates (``conn_gates 1``) put their Metal2 bar 0.15 um from the drain stripes. Each finger's
  gate is wired on its own instead, except in MPULLDOWN of the transconductor, which sets
  ``viagate 0`` as well. The generator then draws only the Metal1 bar, and the script adds its own
  Via1 where the bar has to climb.
- For a one-finger device, ``viadrn 0`` takes the vias off the first stripe and ``viasrc 0`` off the
  second, whatever the script calls them. On more fingers the even stripes follow ``viadrn``.
- The contacts of a 0.3 um wide device are below the minimum Metal1 and Metal2 areas. The script
  widens each one downwards, away from its gate contact.
- The cap_cmim generator clamps w and l to 30 um. ``layout/error_amp.tcl`` raises its ``wmax`` and
  ``lmax`` to 75 um for the 70 um Miller capacitors, which the kit's DRC deck accepts.
- Magic writes rhigh without the nSD and EXTBlock layers, and without them the resistor is no device
  to the extraction. After every Magic run, ``make layout`` copies each rhigh cell's pSD shape (its
  poly grown by 0.18 um) onto both layers with ``layout/rhigh_layers.py``.
- A snake rhigh from the generator extracted with both ends on one net and a wrong length, so the
  long resistors are straight segments in series, which LVS merges.

Gain stage results
------------------

From ``signoff run signoff/gain_stage.toml`` on commit ff2e9f9 (31 s of wall time on the shared
8 cores) and ``make rules``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (antennas and density not run)
   * - LVS, Magic and netgen
     - 45 devices and 8 ports match
   * - Area, including the thick-oxide marker around the ring
     - 63.0 um by 99.3 um, 6259 um2
   * - Wiring capacitance (Magic, capacitance only)
     - 436 fF in all, 88.0 fF on OUTP and 82.5 fF on OUTN
   * - no_latch on the extracted gain stage with the transconductor's schematic
     - 0.32 mV (fast_cold) to 0.66 mV (slow_hot), limit 1 mV, no mismatch samples
   * - LU.b and wide-metal spacing, ``layout/rules.py``
     - no violation; TopMetal2 is not used, so its rule had nothing to measure

The row's deck is ``bench/latch_drawn.sp``, the latch deck without the cross-coupled ratio, since an
extracted netlist has none of the device names that the ratio probes. Its bench loads the gain stage
with the transconductor, and since the transconductor is drawn too, signoff judges the row on both
extracted cells, and CI runs ``signoff run signoff/gain_stage.toml``.

The wiring costs bandwidth. ``signoff sim signoff/gain_stage.toml gain_stage_ac --corner tt`` gives a
gain of 4.51 with a -3 dB point at 21.5 MHz on the extracted gain stage, against 4.79 and 31.5 MHz on
the schematic (``signoff sim signoff/crossldo.toml gain_stage_ac --corner tt``). A copy of the
extracted run's deck with its wiring capacitors deleted, run in ngspice outside signoff, reached
30.0 MHz, so the wiring alone takes about 28% of the bandwidth. Deleting only the wiring on OUTP and
OUTN gave 27.3 MHz. The gain stage's share of the estimated wire loads in the schematic view is 5 fF
on each output.

Error amplifier
---------------

``layout/error_amp.tcl`` draws the error amplifier with the same rows, channels and spines as the
gain stage. ``make layout`` writes ``build/gds/error_amp.gds``. The cell is 162.9 um by 124.4 um
(20,276 um2 including the thick-oxide marker). A first draft with the capacitors in a band of their
own above the rows took 40,196 um2.

.. figure:: layout_error_amp.png
   :width: 80%

   error_amp as built from ``layout/error_amp.tcl`` of commit 4eb540f, drawn by ``make picture``
   (``doc/layout_picture.py``) from ``build/gds/error_amp.gds``. The PNG carries the same note.

From the bottom, the four rhigh resistors lie as six horizontal lines, with RHOLDDOWN and RHOLDUP
each in two segments joined at their right ends. Above them are three NMOS rows, each over a P+
strip that joins the guard ring: the loads and their copies, then the sink, bleed and injection
mirrors, then the clamp sink, the joining switches, the stop pair, MPULLDOWN and the remainder
devices. Two PMOS rows follow, each over an N+ strip tied to VIN. The lower one holds the input pair
with the IB mirrors, the replica and then the pull-up, boost-up and down-copy devices, and the upper
one the injection mirror, the holds and the clamp. The input pair has its own N-well on TAIL, which is its body in the schematic.

The eight capacitors are placed over the rows, so nothing above Metal4 is used under them. The small
ones cover the resistors and the NMOS rows, with CHOLDUP stacked on CHOLDDOWN, and the two Miller
capacitors cover the PMOS rows. The bottom plates (Metal5) face the wiring. The three VSS plates and
the two VOUT plates are joined on Metal5, and the two Miller top plates (PG) on TopMetal1, so that
each joined group needs one lead.

Every finger keeps the width of its schematic device. A first draft that drew each mirror in one
finger width (1 um fingers for MBOOSTUP and MSTOPGATE, for example) matched in LVS, because LVS
compares only the total width, but its extracted step response moved far from the schematic's: the
PG slew up rose by 58% and the settled PG high level by 0.29 V at fast_cold. Devices of one finger
width and length share a diffusion, and those of different widths sit side by side.

The matched groups are drawn as follows.

- MINREF and MINFB are four fingers each of 10 um by 1 um, as ABBA units of two fingers around a
  shared drain, with a dummy shorted to TAIL at each end. The row is one line, so the two devices
  share a centroid in x only.
- MDIODEREF, MCROSSREF, MCROSSFB and MDIODEFB share one diffusion of fingers of 8 um by 4 um, with
  the drains alternating DRAIN_REF and DRAIN_FB. Seven fingers a side cannot pair up around shared
  drains, so each side has one finger at an end, beside a dummy shorted to that drain. The fingers
  are assigned so that the centroids of MDIODEREF and MDIODEFB are a quarter of a finger pitch
  (1.1 um) apart and those of MCROSSREF and MCROSSFB coincide.
- MMIRROR, MSUBTRACTUP, MSENSEDOWN and MSUBTRACTDOWN copy the loads in the same row with fingers of
  the same size. MMIRROR and MSENSEDOWN take the ends of four MSUBTRACTUP fingers, and the fifth
  MSUBTRACTUP finger sits between them and MSUBTRACTDOWN.
- MBIAS and MBIASTOP, two fingers in series with a dummy beside MBIAS, and MINJECTRETURN take the
  ends of four MTAIL fingers, and the fifth MTAIL finger shares a
  second diffusion with MBLEEDSOURCE. MINJECTDIODE is centred in the 16 fingers of MINJECT, with a
  dummy on VIN at each end.
- MSTOPREF and MSTOPPG are ABBA single fingers, with dummies on VIN. MSINKDIODE and MINJECTSINK,
  and MINJECTCOPYDIODE and MINJECTMIRROR, are ABBA single fingers too.

Every dummy has its gate, source and drain on one net, so that LVS drops it.

REM_UP, REM_DOWN and BOOST_UP_BIAS are gate nodes of the boost paths in weak inversion, fed with
well under 1 uA, so their wiring capacitance sets how quickly the boosts start and stop. In the load
step of the whole regulator the wiring on REM_UP shows directly in the overshoot after the falling
edge (see below), so we keep these nets short. The devices of each net are placed in one column
under its spine, from MSUBTRACTUP in row A through MREMUPDIODE, MBOOSTUPMIRROR and MHOLDDOWNSENSE at
the right end of row C to MCOPYUP in row D, with MSTOPBOOST, MBOOSTUP and MBOOSTUPDIODE beside it.
REM_DOWN has its own column to the right, so the two nets do not run side by side. The drain stripes
of MSUBTRACTUP, MSUBTRACTDOWN and the two remainder diodes climb on Metal3 straight over the gate
pads to the first track of the gate channel above their row, because Metal2 has no room between the
pads. The script stops if a climbing net is not in that first slot, since the climb would cross the
tracks below it.

The extraction (``signoff extract signoff/error_amp.toml error_amp``) gives these totals of wiring
capacitance, summed over every capacitor that touches the net:

.. list-table::
   :header-rows: 1

   * - Net
     - Earlier placement (commit c57f6ee)
     - This placement
   * - REM_UP
     - 80.9 fF
     - 23.6 fF
   * - REM_DOWN
     - 87.1 fF
     - 24.6 fF
   * - BOOST_UP_BIAS
     - 62.3 fF
     - 21.1 fF
   * - PG
     - 142.5 fF
     - 130.9 fF
   * - VOUT
     - 309.8 fF
     - 295.7 fF
   * - DRAIN_FB
     - 187.0 fF
     - 181.4 fF
   * - DRAIN_REF
     - 148.0 fF
     - 148.4 fF

REM_UP and REM_DOWN now share 0.05 fF, against 22.6 fF before. The moves lengthened PULLUP_GATE
from 70.0 to 75.8 fF and VSTOP from 64.5 to 66.3 fF, and shortened the hold, clamp and stop nets.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (antennas and density not run)
   * - LVS, Magic and netgen
     - 70 devices and 10 ports match
   * - Wiring capacitance (Magic, capacitance only)
     - 1623 fF in all, 136.4 fF on PG and 290.1 fF on VOUT
   * - LU.b and wide-metal spacing, ``layout/rules.py``
     - no violation
   * - pg_low on the extracted error amplifier, PG loaded by the pass array's gate capacitance
     - 0.2 nV (slow_cold) to 0.44 mV (fast_hot), limit 0.15 V, no mismatch samples

The checks come from ``signoff run signoff/error_amp.toml`` on commit 4eb540f, with the Miller
capacitors at 66.5 by 70 um, MSTOPFAST beside MREMUPDIODE and MBIAS as two fingers in series, and
from ``make rules``. The pg_low row holds PG's settled level after FB steps 100
mV below VREF to the PG low limit of the headroom budget, at every corner. Its bench
(``bench/error_amp_step.sp``) loads PG with 11 pF, the pass array's gate capacitance (bench
pass_gate), so the row runs on the drawn cell alone and signoff judges it.

The step bench run on the extracted cell (``signoff sim signoff/error_amp.toml error_amp_step``) and
on the schematic (``signoff sim signoff/crossldo.toml error_amp_step --schematic``), both on commit
fc575ef, agrees within 6% at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - PG slew up (V/us), schematic / extracted
     - PG slew down (V/us), schematic / extracted
     - PG high (V), both
     - Peak VIN current (uA), schematic / extracted
   * - tt
     - 5.31 / 5.03
     - 0.545 / 0.538
     - 1.440
     - 195 / 189
   * - slow_cold
     - 3.43 / 3.30
     - 0.398 / 0.387
     - 0.962
     - 146 / 143
   * - slow_hot
     - 3.73 / 3.58
     - 0.524 / 0.523
     - 1.260
     - 151 / 147
   * - fast_cold
     - 6.46 / 6.09
     - 0.510 / 0.502
     - 1.622
     - 226 / 219
   * - fast_hot
     - 5.46 / 5.26
     - 0.665 / 0.662
     - 1.885
     - 196 / 190

The load step of the whole regulator on the three extracted cells (``signoff sim
signoff/crossldo.toml load_step --corner CORNER``, with the error amplifier of commit c57f6ee and of
commit fc575ef) does not simply improve with the shorter REM_UP. At tt the overshoot after the 50 to
0 mA edge falls from 254 mV to 141 mV, against 178 mV on the schematics, but the regulator then does
not settle. VOUT stays about 72 mV high until the run ends at 28 us, with REM_UP resting between 0.3
and 0.7 V and both veto outputs partly asserted (read from a copy of the deck that saves those
nodes). At slow_cold the shorter REM_UP helps, and at fast_cold both placements fail to settle. The
final commit fbfd344 adds one VIN tap to the layout of fc575ef and was not run in the load step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Placement
     - function_typical (mV, at most 24)
     - Undershoot (mV, at most 200)
     - Overshoot (mV, at most 220)
     - Recovery (us, at most 3)
   * - tt
     - earlier
     - 5.8
     - 253
     - 254
     - 2.3
   * - tt
     - this
     - 71.1
     - 253
     - 141
     - no value
   * - slow_cold
     - earlier
     - 28.6
     - 448
     - 119
     - no value
   * - slow_cold
     - this
     - 6.8
     - 168
     - 175
     - 6.5
   * - fast_cold
     - earlier
     - 88.5
     - 167
     - 205
     - no value
   * - fast_cold
     - this
     - 102.3
     - 586
     - 118
     - no value

Copies of the tt deck of this placement with a capacitor added from REM_UP to VSS, run in ngspice
outside signoff, settled with 15 fF (overshoot 213 mV, recovery 4.1 us), 30 fF (281 mV, 2.7 us) and
57 fF (275 mV, 2.6 us), so none of them meets both the overshoot and the recovery limit. Adding 54
fF on HOLD_DOWN_BIAS and 57 fF on HOLD_UP_BIAS instead left VOUT high. Whether the regulator settles
therefore turns on tens of femtofarads at REM_UP, which is a question for the circuit rather than
the layout. The layout keeps the short REM_UP. The load step was not run at slow_hot and fast_hot.

Transconductor
--------------

.. figure:: layout_transconductor.png
   :width: 40%

   transconductor as built from ``layout/transconductor.tcl`` of commit 4eb540f, drawn by
   ``make picture`` (``doc/layout_picture.py``) from ``build/gds/transconductor.gds``. The PNG
   carries the same note.

The transconductor is 70.5 um by 136.9 um (9657 um2, with the thick-oxide marker around the ring).
Its devices sit in five rows, with the coupling resistors above them and the three capacitors on
top. The P side (PREM, GP, CINP) is left of a centre line at x = 34.4 um and the N side right of it.
From the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Well
     - Devices
   * - A
     - substrate
     - MRESTOREP and MRESTOREN at either end, the sink mirror (MSINKDIODE, MVCMSINK, MTAILSINK),
       MENABLEN and the keeper bias (MKEEPDIODE, MKEEPREPLICA)
   * - B
     - substrate
     - copy diodes and subtract devices, interdigitated
   * - C
     - substrate
     - MPULLDOWN (30 fingers) in the middle, with the P side's veto, keeper, enable, remainder diode
       and boost sink on its left, and on its right the N side's boost sink, MPULLUPMIRROR, then the
       N side's remainder diode, veto, enable and keeper
   * - D
     - VIN
     - input pair
   * - E
     - VIN
     - MBIAS, MSINKSOURCE, MKEEPBIAS, MTAILDIODE, MTAIL, MBOOST, MVCMREPLICA, MENABLEP, MOFFBOOST,
       MBOOSTDIODE, MOFFPULLUP, MPULLUPDIODE and MPULLUP
   * - resistors
     - substrate
     - RLEVELP and RGP, RTAIL and RVCM, RLEVELN and RGN
   * - capacitors
     - none
     - CINP, CTAIL and CINN

Transconductor matching
-----------------------

Every unit of the input pair is 4 um by 1 um with its own diffusion, one generator cell of one finger.
Row D holds the ten units in the order PREM, NREM, PREM, NREM, PCOPY, NCOPY, NREM, PREM, NREM, PREM,
with a dummy at each end whose gate, source and drain are on VIN. MPREM and MNREM therefore share one
centroid, the middle of the row. MPCOPY and MNCOPY are single units, so they cannot sit on that
centroid themselves. They take the two middle places, one unit pitch (2.92 um) apart and symmetric
about it. All sources face CS.

MPSUBTRACT and MNSUBTRACT are four fingers of 6 um by 2 um each, drawn as two cells of two fingers
around a shared drain. Row B runs NSUBTRACT, PSUBTRACT, NCOPYDIODE, PCOPYDIODE, PSUBTRACT,
NSUBTRACT, so both subtract devices are centred on the centre line with their diodes beside it, and a
dummy shorted to VSS ends the row on each side. MPSUBTRACT takes the inner places because PREM is the
node we keep shortest (see below). As in the schematic, a copy diode is one 2 um finger
against the 6 um fingers of its subtract device.

CINP and CINN are the same 18 um generator cell. Each sits above its own level and gate-return
resistors, and the N side's capacitor, resistors and spines are the P side's moved 47.16 um to the
right, so both inputs have the same leads. VIN's track runs between GP and GN in the gate channel of
row D. The extraction gives 28.2 fF of wiring on GP and 29.5 fF on GN, of which 0.5 fF lies between
them.

Remainder nodes
---------------

PREM drives the 30 gates of MPULLDOWN and NREM the gates of MBOOSTUP and MPULLUPMIRROR. Their
wiring capacitance slows the fast path's answer to a load edge, so we keep both nodes short and away
from other tracks. The layout aims at no more than 25 fF of wiring on PREM, with less than 2 fF of
it to each of NREM, CS and PG.

- MPULLDOWN's gates are joined by the generator's own Metal1 bar. PREM climbs from finger 22 of the
  bar straight to its Metal4 spine, placed so that the nearest spine beside it over the rows is
  3 um away.
  MVETODOWN, MKEEPDOWN, MOFFDOWN and MPREMDIODE reach the bar at finger 0 from a short track of
  their own just below row C.
- MPREMDIODE's gate, its drain and the gate of MBOOSTDOWN meet on a Metal2 strap just above the two
  devices, so PREM's gate track ends at the pull-down. MNREMDIODE does the same with MBOOSTUP and
  MPULLUPMIRROR, which sits between them, so NREM has no track in row C's gate channel.
- The pair's PREM drains drop to the top track of row C's gate channel, below every other track of
  their own channel, so that the CS drops never cross PREM.
- The subtract drains rise to PREM and NREM at the top of row B's gate channel. No remainder track
  runs under row B.
- The drain stripes on PREM and NREM in the pair, the subtract devices, the vetoes and the keepers
  have no Metal2 from the generator. A single via at the end of each stripe meets its drop. In the
  pair this cut PREM's coupling to CS from 2.8 fF to 1.9 fF.
- Empty slots keep PREM and NREM apart from each other and from KEEP_BIAS and the veto tracks.

The wiring capacitance of the main nets, summed over the capacitors of
``signoff extract signoff/transconductor.toml transconductor`` that touch each net, before this
arrangement (commit c57f6ee) and with it (commit 7a42a17):

.. list-table::
   :header-rows: 1

   * - Net
     - c57f6ee (fF)
     - 7a42a17 (fF)
     - Largest shares on 7a42a17 (fF)
   * - PREM
     - 57.3
     - 24.9
     - VSS 13.2, CS 1.9, PG 1.8, NCOPY 1.6, NREM 1.2
   * - NREM
     - 33.4
     - 18.8
     - VSS 7.7, VIN 2.1, CS 1.9, PCOPY 1.6, PREM 1.2
   * - CS
     - 39.7
     - 33.7
     - VIN 13.5, VSS 4.1, TAIL_GATE 2.7
   * - GP
     - 28.1
     - 28.2
     - VSS 11.0, VIN 10.2
   * - GN
     - 29.4
     - 29.5
     - VSS 12.2, VIN 10.0
   * - PG
     - 19.3
     - 23.2
     - VSS 9.5, VIN 7.6, PULLUP_BIAS 2.3

About 9 fF of PREM's total is MPULLDOWN's own gate poly and Metal1 bar, which no placement removes
(from a Magic extraction of a copy of the script with the bar left unconnected, run on an earlier
step of this arrangement). PG gains 4 fF,
because its drops in row C now pass the slot of PREM and NREM. Against the 10 to 11.5 pF of the pass
array's gate that is negligible.

The load step of the whole regulator at tt
(``signoff sim signoff/crossldo.toml load_step --corner tt``, with the drawn gain stage, error
amplifier and transconductor) shows what this buys:

.. list-table::
   :header-rows: 1

   * - Transconductor layout
     - Undershoot
     - Overshoot
     - Peak fast-path current toward the step
   * - c57f6ee
     - 253.4 mV
     - 253.5 mV
     - 92.6 uA
   * - d0c4b5d
     - 244.7 mV
     - 251.4 mV
     - 104.0 uA

Commit d0c4b5d draws exactly what 7a42a17 draws (the later commit changes comments and code layout
only, and its extraction is identical). The gain stage and the error amplifier were the same in
both runs. The run has not been repeated at the other corners.

Resistors
---------

A straight 735 um rhigh would make the cell about 750 um tall. Each long resistor is drawn as
straight legs of one generator cell, 0.5 um wide, joined in series on Metal2 at alternate ends:

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic length
     - Legs
   * - RLEVELP, RLEVELN, RTAIL
     - 735 um
     - 18 of 40.835 um
   * - RGP, RGN
     - 81.6 um
     - 2 of 40.8 um
   * - RVCM
     - 110 um
     - 4 of 27.5 um

netgen merges the series legs into one resistor, so LVS matches the schematic's single rhigh of
each. The extracted netlist keeps the legs, and each leg adds its own end resistance in the kit's
model. For 18 legs this reads 2.386 Mohm against 2.380 Mohm for one 735 um resistor at the typical
corner (0.23%), from an ngspice operating point of the two forms run outside signoff.

Transconductor results
----------------------

From ``signoff run signoff/transconductor.toml`` on commit 4eb540f, with MBIAS 2 um wide, and
``make rules``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (antennas and density not run)
   * - LVS, Magic and netgen
     - 50 devices and 10 ports match
   * - Area, including the thick-oxide marker around the ring
     - 70.5 um by 136.9 um, 9657 um2
   * - Wiring capacitance (Magic, capacitance only)
     - 620 fF in all, 24.9 fF on PREM and 18.8 fF on NREM (table under Remainder nodes)
   * - LU.b and wide-metal spacing, ``layout/rules.py``
     - no violation; TopMetal2 is not used, so its rule had nothing to measure
   * - Planted fault ``tests/faults/pair_unit_swapped.patch``
     - caught by LVS (MPREM 12 um and MNREM 20 um wide in the layout)

The row ``tail_headroom`` runs ``bench/transconductor_rest.sp``, the transconductor alone at rest with
1.07 uA drawn from IB, both inputs at 0.7 V and PG held at VIN - 0.6 V through 100 kohm. It reads the
source-drain voltage of the tail (VIN - CS), averaged from 7 to 9 us after RESTORE falls. The limit of 0.2 V is the
architecture's budget for VIN at 1.5 V at slow_cold, and the row holds it at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail headroom
   * - tt
     - 0.391 V
   * - slow_cold
     - 0.341 V
   * - slow_hot
     - 0.324 V
   * - fast_cold
     - 0.412 V
   * - fast_hot
     - 0.406 V

The same bench prints the cell's supply current at rest, including the current that IB draws through
MBIAS. It reads 9.9 uA at tt and 9.1 to 10.7 uA over the corners on the extracted cell. That is above the 5 uA that the architecture's current budget
gives the transconductor with its coupling bias. No row judges it here.

Own rule checks
---------------

``layout/rules.py`` measures two of the kit's rules again on every drawn GDS, with the kit's layer
map (``sg13g2.lyp``) for the layer numbers:

- LU.b: every part of an N+ area outside an N-well lies within 20 um of a substrate tie. An N+ area is
  Activ outside pSD and nSD:block, and a substrate tie is Activ under pSD outside any N-well.
- Wide-metal spacing, over a parallel run above the given length:

.. list-table::
   :header-rows: 1

   * - Layers
     - Beside a line wider than
     - Run above
     - Space
   * - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TopMetal2
     - 5 um
     - 50 um
     - 5 um

It prints each violation with its place and exits 1, and exits 2 on a file that is missing, cannot be
read or holds no cell, or on a layer map without a layer that it needs. ``make rules`` runs it on every
GDS that ``make layout`` builds, and ``make test`` runs that. Its tests in
``tests/test_layout_rules.py`` build small layouts from ``tests/cases/layout_rules/`` with a clean and a
violating case for each rule, and cases just under each width and run threshold.
