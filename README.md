# crossldo

crossldo is a capacitor-less low-dropout regulator hard block for IHP SG13G2. It takes a 1.5 to 2.0 V
rail (VIN) and delivers 1.2 V at up to 50 mA into 100 pF of on-chip load, with no external capacitor.
Two paths drive the gate (PG) of a PMOS pass array. The main path is a two-stage class-AB error
amplifier that sets the DC accuracy and the loop gain. The fast path is a wideband gain stage followed
by a push-pull transconductor with a dead band: it is silent at rest and dumps current into the gate
when VOUT jumps. Every device is sg13_hv MOS, rhigh or cap_cmim.

```
 VIN ──┬──────────────────────────────┬──────────────┐
       │                              │S             │
 IBIAS─┤ bias ── bias lines ──►all    pass_array ────┼── VOUT ──► load (0-50 mA, 100 pF)
 EN ───┤ (enable, restore, PG clamp)  │G=PG          │
       │                              │              │
 VREF ─┼─(2 pF)─► error_amp ─────────►PG         divider
       │   │         ▲FB              ▲              │ (rhigh 30 kohm, cap_cmim)
       │   └──► gain_stage ─► AC coupling ─► transconductor
       │             ▲FB                             │
       └─────────────┴────────────────────── FB ◄────┘
```

## Results

Figures from `signoff sim signoff/crossldo.toml`, one bench and corner at a time, on commit 4eb540f
(2026-12-25); the load step and the baseline ratio at tt are from commit b15eaf8, whose load-step
benches start from the DC rest at tt (the other corners read as before). The gain stage is extracted
from its layout; the error amplifier, transconductor, bias, pass array and divider are schematic
netlists with estimated wire loads. Each row is judged at the five corners of the specification (tt
1.8 V 27 C; ss 1.5 V -40 and 125 C; ff 2.0 V -40 and 125 C) unless it names fewer. The verdict is
SIGNOFF OPEN: every unmet row stands in `signoff/pending` with its reason.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| function_typical (VOUT error, settled) | at most 24 mV | 5.3 mV | tt | gain stage extracted | met |
| function | at most 24 mV | 9.2 mV | slow_hot | gain stage extracted | met |
| undershoot, 0 to 50 mA in 1 us | at most 200 mV | 294.5 mV | fast_hot | gain stage extracted | unmet (206.5 mV at tt, 144.4 at slow_cold, 162.1 at fast_cold, 275.4 at slow_hot) |
| overshoot, 50 to 0 mA | at most 220 mV | 216.3 mV | slow_hot | gain stage extracted | met with the error amplifier and transconductor as schematics (109 to 192 mV at the other corners); unmet on the extracted core (see known limitations in the datasheet) |
| recovery to 1% | at most 3 us | 3.37 us | fast_hot | gain stage extracted | unmet (3.01 us at slow_cold, 1.70 to 2.38 us at the other corners); on the extracted core it also misses at tt and slow_hot; of the five corners only fast_cold meets it there |
| phase margin at 0, 1, 50 mA | at least 45 deg | 63.6 deg | fast_cold, 0 mA | gain stage extracted | met |
| loop gain at 0, 1, 50 mA | at least 50 dB | 50.9 dB | slow_hot, 50 mA | gain stage extracted | met |
| load regulation, 0 to 50 mA | at most 12 mV | 0.41 mV | slow_cold | gain stage extracted | met |
| quiescent current, 2 uA into IBIAS | at most 150 uA | 149.05 uA | tt | gain stage extracted | met |
| PSRR at 10 kHz, 50 mA | at least 40 dB | 41.0 dB | slow_hot | gain stage extracted | met (41.4 to 43.2 dB elsewhere) |
| start-up from EN | at most 20 us | 14.4 us | slow_hot | gain stage extracted | met |
| start-up from a VIN ramp | at most 20 us | 14.1 us | slow_hot | gain stage extracted | met |
| gain-stage hysteresis, 10 samples a corner | at most 1 mV | 0.99989 mV | slow_hot | gain stage extracted | met, with 0.1 uV to spare |
| model agreement | at most 15 % | | | | not built |
| stretch: undershoot against the class-A baseline | at most 0.6 | 0.265 | fast_cold | gain stage extracted | met, 0.209 to 0.265 |
| stretch: PSRR at 100 kHz | at least 25 dB | 9.8 dB | slow_hot | gain stage extracted | unmet (13.0 to 20.0 dB elsewhere) |
| stretch: untrimmed output error, 20 samples | reported | -8.0 to 19.1 mV (3 sigma about the mean) | tt | gain stage extracted | reported |

The load step at tt took 44 and 43 s in one ngspice thread in two runs of `make bench-time` on
commit b15eaf8 (budget 1 minute).

Drawn cells, each from its own configuration (`doc/layout.rst`):

| Cell | Size | Area | Configuration | Verdict |
|---|---|---|---|---|
| gain_stage | 63.0 um x 99.3 um | 6259 um2 | `signoff/gain_stage.toml` | SIGNOFF PASS |
| error_amp | 162.9 um x 124.4 um | 20,276 um2 | `signoff/error_amp.toml` | SIGNOFF PASS |
| transconductor | 70.5 um x 136.9 um | 9657 um2 | `signoff/transconductor.toml` | SIGNOFF PASS |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` is its
manual). It judges what the project builds and builds nothing itself. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. `signoff/crossldo.limits.toml` is an exact copy of the locked
limits and is never edited here.

`signoff/crossldo.toml` judges the whole regulator. Its rows simulate the gain stage's extraction and
the schematics of the other cells. The error amplifier and the transconductor are drawn too, but on
their extraction the regulator does not yet settle at every corner, so they stand in
`signoff/pending`. Each drawn cell has its own configuration of kind analog:
`signoff/gain_stage.toml` checks the gain stage's DRC and LVS and holds its extracted netlist, loaded
by the extracted transconductor, to the latch row. `signoff/error_amp.toml` does the same for the
error amplifier with the pg_low row on its step bench, and `signoff/transconductor.toml` for the
transconductor with its tail headroom row (see `doc/layout.rst`). `make signoff` runs every
configuration in `signoff/` and prints the wall time of each.

## Getting started

Two commands, from the top of a clone:

```
make bench     # netlists the schematics and runs the load step at tt
make test      # netlists, draws the layout, runs the tests and the rule checks, prints signoff/pending
               # and runs every sign-off configuration
```

`make review` runs the design-review benches (about 5 minutes on 8 cores) and keeps their output in
`build/review/`. `make layout` draws the gain stage, the error amplifier and the transconductor into
`build/gds/`, `make rules` runs the project's own LU.b and wide-metal spacing checks on them, and
`make picture` redraws their pictures in `doc/`.

| Tool | Version used | Where |
|---|---|---|
| ngspice | 45 | on PATH |
| xschem | 3.4.7 | on PATH |
| signoff | 1.6c | on PATH |
| IHP SG13G2 PDK | 0.3.0 | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| Magic | 8.3.629 | on PATH |
| KLayout | 0.30.8, Python module 0.30.12 | on PATH; `pip install klayout` where `import klayout.db` fails |
| netgen | 1.5.321 | on PATH, for signoff's LVS |
| Python | 3.11 with numpy and pytest | `python3` |

## Design records

Block figures from `make review` (`bench/review.sh`) started on commit cf30bc3, 2026-12-24, unless a
row names another run, with the gain stage extracted and the other cells as schematics.

| Record | Value | Run |
|---|---|---|
| pass array | 16 units of sg13_hv_pmos, W 320 um (32 fingers), L 0.45 um; 5120 um in all | `netlist/pass_array.spice` |
| pass current at 0.25 V across, PG at 0.15 V | 52.8 mA at slow_hot, 57.3 mA at slow_cold | `make review`, bench pass_gate |
| pass gate capacitance at that point | 10.0 pF at slow_hot, 10.9 pF at tt, 11.5 pF at fast_cold | `make review`, bench pass_gate |
| gain stage gain and bandwidth, loaded, drawn | 4.35 at 21.1 MHz at tt; 4.17 to 6.19 at 14.0 to 25.9 MHz over the corners | `make review`, bench gain_stage_ac |
| fast path drive into the real gate for a 50 mV step at FB | 110 uA at tt; 5 uA at fast_hot to 491 uA at slow_cold | `make review`, bench fast_path |
| pass current 1.2 mA after the load edge starts | 34.5 ns at tt, 30.1 to 37.4 ns over the corners | `signoff sim` on commit b15eaf8 (tt) and 4eb540f, bench load_step |
| loop crossover at 50 mA | 222 kHz at tt, 78 to 300 kHz over the corners | `signoff sim` on commit 4eb540f, bench loop |
| quiescent current by block at tt | error amplifier 22.3 uA, gain stage 33.3 uA, transconductor 9.3 uA, bias below 1 nA, pass device and divider 82.2 uA, IBIAS 2.00 uA | `signoff sim` on commit 4eb540f, bench quiescent_blocks |
| load step run time at tt, one ngspice thread | 44 and 43 s (budget 1 minute) | `make bench-time` on commit b15eaf8, wall time |

## Folders

| Folder | Content |
|---|---|
| xschem/ | leaf schematics |
| netlist/ | hand-written SPICE above the leaves, estimated wire loads, the pass array and its generator |
| bench/ | ngspice decks, one a bench, and the review script |
| measure/ | waveform measurements in Python and the post scripts of the benches |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| layout/ | Magic scripts of the drawn cells, the rhigh layer step and the project's own layout rule checks |
| tests/ | pytest tests of the measurements and of the rule checks, with their cases and planted faults |
| doc/ | circuit description, design review, design failures, datasheet, layout |

The leaf schematics are drawn with wires and edited in xschem, and the circuit description in `doc/`
explains them. The reason for a device's size is written beside the device, and `make netlist` stops
on the first sheet that xschem does not netlist with exit code 0.
