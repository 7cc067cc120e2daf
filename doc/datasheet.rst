crossldo datasheet
==================

crossldo is a capacitor-less low-dropout regulator for IHP SG13G2. It regulates a 1.5 to 2.0 V rail
down to 1.2 V and supplies 0 to 50 mA into up to 100 pF of on-chip load. A class-AB error amplifier
sets the DC accuracy, and a feed-forward path (a wideband gain stage and a push-pull transconductor
with a dead band) drives the pass gate on fast load steps. The block needs a 0.4 V reference and a
2 uA bias current, and has a static enable.

This edition describes the first transistor cut. The figures come from the gain stage's extracted
netlist and the schematic netlists of the other cells with estimated wire loads. The error amplifier
and the transconductor are drawn too (see Area), but their extracted netlists are not in these
figures (see Known limitations). Figures marked unmet miss the specification and are listed in
``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - VIN
     - supply
     - 1.5 to 2.0 V
     - characterised behind 0.1 ohm
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - VOUT
     - output
     - 1.2 V, 0 to 50 mA
     - up to 100 pF, no external capacitor
   * - VREF
     - input
     - 0.4 V
     - 2 pF to VSS inside; characterised behind 10 kohm
   * - IBIAS
     - input
     - 2 uA into the pin
     - characterised from a Norton source of 20 Mohm and 0.5 pF
   * - EN
     - input
     - 0 V (off) or VIN (on), static
     - buffered on VIN; PG is clamped to VIN while EN is low

Characteristics
---------------

Corners: tt (1.8 V, 27 C), slow_cold and slow_hot (ss, 1.5 V, -40 and 125 C, worst-case passives),
fast_cold and fast_hot (ff, 2.0 V, -40 and 125 C, best-case passives). Load steps are 0 to 50 mA and
back with 1 us edges into 100 pF. Source: ``signoff sim signoff/crossldo.toml``, one bench and
corner at a time, on commit 4eb540f (2026-12-25), with the gain stage extracted from its layout and
the other cells as schematic netlists with estimated wire loads; the load step and the baseline
ratio at tt are from commit b15eaf8, whose load-step benches start from the DC rest at tt. The
quiescent bench feeds exactly 2 uA into IBIAS; the other benches feed it from the same Norton source
set to 2 uA, of which about 1.96 uA reaches the pin.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Range over corners
     - Specification
     - Status
   * - VOUT, settled at 0 and 50 mA
     - 5.3 mV high
     - 2.7 to 9.2 mV high
     - within 24 mV
     - met
   * - Undershoot, 0 to 50 mA
     - 206.5 mV
     - 144.4 to 294.5 mV
     - at most 200 mV
     - unmet at tt, slow_hot, fast_hot
   * - Overshoot, 50 to 0 mA
     - 191.7 mV
     - 109.3 to 216.3 mV
     - at most 220 mV
     - met with the error amplifier and transconductor as schematics; unmet on the extracted core
       (see known limitations)
   * - Recovery to 1%
     - 2.17 us
     - 1.70 to 3.37 us
     - at most 3 us
     - unmet at fast_hot and slow_cold; on the extracted core it also misses at tt and slow_hot; of the five corners only fast_cold meets it there
   * - Phase margin, 0 / 1 / 50 mA
     - 66.5 / 71.7 / 73.0 deg
     - 63.6 to 81.9 deg
     - at least 45 deg
     - met
   * - Loop gain, 0 / 1 / 50 mA
     - 92.9 / 102.2 / 87.8 dB
     - 50.9 to 104.2 dB
     - at least 50 dB
     - met
   * - Load regulation, 0 to 50 mA
     -
     - 0.41 mV at slow_cold, 1.5 V
     - at most 12 mV
     - met
   * - Quiescent current, no load, 2 uA into IBIAS
     - 149.05 uA
     -
     - at most 150 uA at tt
     - met
   * - PSRR at 10 kHz, 50 mA, 1.8 V
     - 42.0 dB
     - 41.0 to 43.2 dB
     - at least 40 dB
     - met
   * - PSRR at 100 kHz, 50 mA, 1.8 V
     - 15.1 dB
     - 9.8 to 20.0 dB
     - 25 dB (stretch)
     - unmet
   * - Start-up from EN
     - 9.1 us
     - 7.6 to 14.4 us
     - at most 20 us
     - met
   * - Start-up from a VIN ramp of 10 us
     - 12.3 us
     - 10.9 to 14.1 us
     - at most 20 us
     - met
   * - Gain-stage hysteresis, 10 mismatch samples a corner
     -
     - 0.41 to 0.99989 mV
     - at most 1 mV
     - met
   * - Undershoot over that of the class-A baseline
     - 0.258
     - 0.209 to 0.265
     - below 0.6 (stretch)
     - met
   * - Untrimmed output error, 20 mismatch samples
     - -8.0 to 19.1 mV at 3 sigma
     -
     - reported
     -

Quiescent current by block at tt, with 2.00 uA into IBIAS, from bench quiescent_blocks (``signoff
sim`` on commit 4eb540f): error amplifier 22.3 uA, gain stage 33.3 uA, transconductor 9.3 uA, bias
below 1 nA from VIN, pass device and divider 82.2 uA (the divider's 40 uA and the pass device's idle
current, which the error amplifier's 40 uA bleed at VOUT raises), and 2.00 uA through IBIAS. That
leaves 0.95 uA to the limit.

Known limitations, from the same runs:

* Undershoot is above the 200 mV limit at tt and at the hot corners. The transconductor's dead band
  widens with temperature, and its drive for a 50 mV step at FB falls from 491 uA at slow_cold to
  2.5 uA at fast_hot (fast_path, ``make review`` on commit a8f7dc2).
* Recovery takes 3.37 us at fast_hot and 3.01 us at slow_cold. During the 1 us fall the error
  amplifier's boost up works in bursts, so the figure moves by microseconds with small changes of
  bias or temperature, and on the extracted core the bursts last longer at some temperatures between
  the corners than at the corners (``doc/failures.rst``).
* The error amplifier and the transconductor are drawn, but the rows above use their schematics: on
  the error amplifier's extraction the overshoot at fast_hot is 285.9 mV, past the limit, and the
  recovery 3.5 to 4.2 us at tt, slow_cold and slow_hot (load step on commit 4eb540f,
  ``doc/failures.rst``). On the extracted core the overshoot also misses at 125 C for tt at 1.8 and
  2.0 V, ss at 2.0 V and ff at 1.8 and 2.0 V, and at tt and 1.8 V from a temperature between 27 and
  90 C upward (load step with all three drawn cells extracted, on commit 4eb540f).
* The transconductor's offset is 13 mV at 3 sigma from the kit's matching data, and its tail at rest
  reaches 2.66 uA in one of 10 samples at fast_cold.

Pass device
-----------

The pass device is 16 units of sg13_hv_pmos with L = 0.45 um and W = 320 um in 32 fingers, 5120 um
in all. With 0.25 V across it and PG at 0.15 V it carries 52.8 mA at slow_hot and 57.3 mA at
slow_cold, and its gate presents 10.0 to 11.5 pF (bench pass_gate, ``make review`` on commit cf30bc3).

Area
----

The gain stage, the error amplifier and the transconductor are drawn (``doc/layout.rst``). The gain
stage is 63.0 um by 99.3 um, 6259 um2 with its guard ring, from ``signoff run signoff/gain_stage.toml``
on commit ff2e9f9. The error amplifier is 162.9 um by 124.4 um, 20,276 um2 with its guard ring, from
``signoff run signoff/error_amp.toml`` on commit 4eb540f, with its capacitors over the device rows.
The transconductor with its coupling is 70.5 um by 136.9 um, 9657 um2 with its guard ring, from
``signoff run signoff/transconductor.toml`` on commit 4eb540f. The other cells are not drawn yet. The
device area, summed from the netlists by ``doc/area.py`` (gate W x L, MIM plate and rhigh body) on
commit 4eb540f, is a lower bound for the drawn area.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS gate (um2)
     - cap_cmim (um2)
     - rhigh (um2)
   * - error_amp
     - 2213
     - 14319
     - 341
   * - gain_stage
     - 407
     - 1331
     - 0
   * - transconductor
     - 252
     - 904
     - 1239
   * - bias
     - 66
     - 3600
     - 340
   * - divider
     - 0
     - 1600
     - 1373
   * - pass array (16 units)
     - 2304
     - 0
     - 0

Curves
------

.. image:: load_step_tt.png

.. image:: loop_tt.png

Both plots are written by ``doc/plots.py`` from the run folders of ``signoff run
signoff/crossldo.toml`` at tt, on commit 6c3ba9e (2026-12-24).
