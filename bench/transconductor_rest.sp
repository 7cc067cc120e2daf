transconductor alone at rest: tail headroom and supply current
.param vdd=1.8

Vin vin 0 {vdd}
Vmeter vin vin_tc 0
Iib ib 0 1.07u
Rib ib 0 20Meg
Vena ena_src 0 {vdd}
Rena ena_src ena 10k
Vrestore restore_src 0 pwl 0 {vdd} 1u {vdd} 1.02u 0
Rrestore restore_src restore 10k

* both inputs at the gain stage's output level; the coupling blocks their DC
Vinp inp 0 0.7
Vinn inn 0 0.7

* a weak source holds the gate where the error amplifier would
Vpg pg_hold 0 {vdd-0.6}
Rpg pg_hold pg 100k

xtc vin_tc 0 inp inn pg ib restore ena 0 0 transconductor

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 10u
meas tran cs_v avg v(xtc.cs) from=8u to=10u
meas tran vin_v avg v(vin) from=8u to=10u
meas tran supply_a avg i(vmeter) from=8u to=10u
let tail_headroom_v = vin_v - cs_v
let idle_ua = supply_a*1e6
echo "tail_headroom_v = $&tail_headroom_v"
echo "idle_ua = $&idle_ua"
.endc
.end
